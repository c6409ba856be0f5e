// ----------------------------------------------------------------------------
// bb_control_cosim.sv    bb_control with one vector each way
// ----------------------------------------------------------------------------

// vlnggen lists a Verilated top's ports in an order of its own, so d_cosim
// gets exactly one input and one output vector.  d_cosim maps each node list
// most significant bit first, so the first node drives d_in[8] and the first
// output node is d_out[18]:
//
//   input node list    bit        output node list    bit
//   CLK                d_in[8]    INIT                d_out[18]
//   RST_N              d_in[7]    AZ                  d_out[17]
//   START              d_in[6]    PRE                 d_out[16]
//   CONT               d_in[5]    BUSY                d_out[15]
//   TINT_SEL[1]        d_in[4]    DONE                d_out[14]
//   TINT_SEL[0]        d_in[3]    OVF                 d_out[13]
//   EV_UP              d_in[2]    FRESH               d_out[12]
//   EV_DN              d_in[1]    COUNT[11]           d_out[11]
//   REP                d_in[0]    ...                 ...
//                                 COUNT[0]            d_out[0]

`timescale 1ns / 1ps

module bb_control_cosim (
    input  wire [8:0]  d_in,
    output wire [18:0] d_out
);

    bb_control control (
        .CLK      (d_in[8]),
        .RST_N    (d_in[7]),
        .START    (d_in[6]),
        .CONT     (d_in[5]),
        .TINT_SEL (d_in[4:3]),
        .EV_UP    (d_in[2]),
        .EV_DN    (d_in[1]),
        .REP      (d_in[0]),
        .INIT     (d_out[18]),
        .AZ       (d_out[17]),
        .PRE      (d_out[16]),
        .BUSY     (d_out[15]),
        .DONE     (d_out[14]),
        .OVF      (d_out[13]),
        .FRESH    (d_out[12]),
        .COUNT    (d_out[11:0])
    );

endmodule
