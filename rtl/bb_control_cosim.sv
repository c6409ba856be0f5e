// ----------------------------------------------------------------------------
// bb_control_cosim.sv    bb_control with one vector each way
// ----------------------------------------------------------------------------

// vlnggen lists a Verilated top's ports in an order of its own, so d_cosim
// gets exactly one input and one output vector.  d_cosim maps each node list
// most significant bit first, so the first node drives d_in[7] and the first
// output node is d_out[15]:
//
//   input node list    bit        output node list    bit
//   CLK                d_in[7]    INIT                d_out[15]
//   RST_N              d_in[6]    BUSY                d_out[14]
//   START              d_in[5]    DONE                d_out[13]
//   CONT               d_in[4]    OVF                 d_out[12]
//   TINT_SEL[1]        d_in[3]    COUNT[11]           d_out[11]
//   TINT_SEL[0]        d_in[2]    ...                 ...
//   EV_UP              d_in[1]    COUNT[0]            d_out[0]
//   EV_DN              d_in[0]

`timescale 1ns / 1ps

module bb_control_cosim (
    input  wire [7:0]  d_in,
    output wire [15:0] d_out
);

    bb_control control (
        .CLK      (d_in[7]),
        .RST_N    (d_in[6]),
        .START    (d_in[5]),
        .CONT     (d_in[4]),
        .TINT_SEL (d_in[3:2]),
        .EV_UP    (d_in[1]),
        .EV_DN    (d_in[0]),
        .INIT     (d_out[15]),
        .BUSY     (d_out[14]),
        .DONE     (d_out[13]),
        .OVF      (d_out[12]),
        .COUNT    (d_out[11:0])
    );

endmodule
