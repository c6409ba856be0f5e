// ----------------------------------------------------------------------------
// bb_control_tb.sv    over-range and refresh cases of bb_control
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bb_control_tb;

    localparam real TCLK = 1000.0 / 16.384;

    logic        clk = 1'b0, rst_n = 1'b1, start = 1'b0, cont = 1'b0;
    logic [1:0]  tint_sel = 2'd3;
    logic        ev_up = 1'b0, ev_dn = 1'b0, rep = 1'b0;
    logic        init, az, pre, busy, done, fresh, ovf;
    logic [11:0] count;
    int          failures = 0;

    // A short hold, so that continuous conversion at 256 cycles a window
    // repeats INIT after every fourth window
    bb_control #(.HOLD_CYC(1024)) dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .CONT(cont), .TINT_SEL(tint_sel),
        .EV_UP(ev_up), .EV_DN(ev_dn), .REP(rep), .INIT(init), .AZ(az), .PRE(pre), .BUSY(busy),
        .DONE(done), .FRESH(fresh), .COUNT(count), .OVF(ovf)
    );

    always #(TCLK / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic pulse_up(input int n, input real gap_ns);
        repeat (n) begin
            ev_up = 1'b1; #80; ev_up = 1'b0; #(gap_ns);
        end
    endtask

    task automatic pulse_dn(input int n, input real gap_ns);
        repeat (n) begin
            ev_dn = 1'b1; #80; ev_dn = 1'b0; #(gap_ns);
        end
    endtask

    task automatic convert_start;
        start = 1'b1; #150; start = 1'b0;
        wait (init === 1'b1);
        wait (init === 1'b0);
        #200;
    endtask

    task automatic window_result(input string name, input int want_count, input int want_ovf);
        wait (done === 1'b1); #30;
        check({"count_", name}, $signed(count), want_count);
        check({"ovf_", name}, ovf, want_ovf);
    endtask

    task automatic check(input string name, input int got, input int want);
        if (got !== want) begin
            failures++;
            $display("miss: %s = %0d, expected %0d", name, got, want);
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int windows, inits, fresh_seen, fresh_expected;

    initial begin
        // a falling edge, so the flip-flops clocked by the events reset too
        #10  rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #300;

        // 32 counts is full scale at 256 cycles, so it reads in range
        convert_start;
        pulse_up(32, 300);
        window_result("at_full_scale", 32, 0);
        check("fresh_single", fresh, 1);

        // one count past full scale, down
        convert_start;
        pulse_dn(33, 300);
        window_result("past_full_scale", -33, 1);

        // a burst passes full scale and is cancelled again within the window
        convert_start;
        pulse_up(40, 120);
        pulse_dn(30, 120);
        window_result("burst_cancelled", 10, 1);

        // one repeated dump of 15 ns with the count in range
        convert_start;
        pulse_up(5, 300);
        rep = 1'b1; #15; rep = 1'b0;
        pulse_up(5, 300);
        window_result("repeat", 10, 1);

        // the next window is clear again
        convert_start;
        pulse_up(7, 300);
        pulse_dn(3, 300);
        window_result("clear", 4, 0);

        // continuous conversion: INIT before every fourth window, which is
        // marked, and the fourth INIT rises with the twelfth DONE
        windows = 0; inits = 0; fresh_seen = 0; fresh_expected = 0;
        cont = 1'b1;
        fork
            begin
                repeat (12) begin
                    @(posedge done);
                    #30;
                    windows++;
                    if (fresh) fresh_seen++;
                    if (windows % 4 == 1) fresh_expected++;
                    if (fresh !== (windows % 4 == 1)) begin
                        failures++;
                        $display("miss: fresh in window %0d = %0d", windows, fresh);
                    end
                end
            end
            begin
                forever begin
                    @(posedge init);
                    inits++;
                end
            end
        join_any
        disable fork;
        cont = 1'b0;
        check("cont_windows", windows, 12);
        check("cont_inits", inits, 4);
        check("cont_fresh", fresh_seen, fresh_expected);

        $display("logic_cases.failures = %0d", failures);
        $finish;
    end

    // a hang is a failure, never a pass
    initial begin
        #2ms;
        $display("logic_cases.failures = %0d", failures + 1000);
        $display("miss: time-out");
        $finish;
    end

endmodule
