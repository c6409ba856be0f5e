// ----------------------------------------------------------------------------
// bb_control.sv    conversion control and up/down event counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bb_control (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CONT,
    input  logic [1:0]  TINT_SEL,
    input  logic        EV_UP,
    input  logic        EV_DN,
    input  logic        REP,
    output logic        INIT,
    output logic        AZ,
    output logic        PRE,
    output logic        BUSY,
    output logic        DONE,
    output logic        FRESH,
    output logic [11:0] COUNT,
    output logic        OVF
);

    // The accumulator holds 15 events in each of 16384 cycles without
    // wrapping, whatever the inputs do.
    localparam int ACC_W    = 19;
    localparam int CYC_W    = 14;
    localparam int INIT_CYC = 64;
    localparam int SYNC_LAT = 2;

    // The comparators precharge their window stores over the first PRE_CYC
    // cycles of INIT and stop their auto-zero AZ_LEAD cycles before INIT
    // falls, so that no comparator is still settling when the latches open.
    localparam int PRE_CYC  = 16;
    localparam int AZ_LEAD  = 2;

    // The window centring stores its levels at INIT, so continuous conversion
    // repeats INIT before the hold since the last one exceeds HOLD_CYC cycles.
    parameter int HOLD_CYC = 16384;

    // ------------------------------------------------------------------------
    // Gray code
    // ------------------------------------------------------------------------

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        b[2] = b[3] ^ g[2];
        b[1] = b[2] ^ g[1];
        b[0] = b[1] ^ g[0];
        gray2bin = b;
    endfunction

    function automatic logic [3:0] bin2gray(input logic [3:0] b);
        bin2gray = b ^ (b >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Event counters
    // ------------------------------------------------------------------------

    // Each event clocks its own Gray counter, so one bit changes per event and
    // a sample taken in the CLK domain is always either the old or the new count.

    logic [3:0] gray_up, gray_dn;

    always_ff @(posedge EV_UP or negedge RST_N) begin
        if (!RST_N) gray_up <= 4'd0;
        else        gray_up <= bin2gray(gray2bin(gray_up) + 4'd1);
    end

    always_ff @(posedge EV_DN or negedge RST_N) begin
        if (!RST_N) gray_dn <= 4'd0;
        else        gray_dn <= bin2gray(gray2bin(gray_dn) + 4'd1);
    end

    // A repeated dump toggles its own flip-flop, so a pulse of any width is
    // seen once in the CLK domain.
    logic rep_tog;

    always_ff @(posedge REP or negedge RST_N) begin
        if (!RST_N) rep_tog <= 1'b0;
        else        rep_tog <= ~rep_tog;
    end

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [3:0] gup_s1, gup_s2, gdn_s1, gdn_s2;
    logic [1:0] lvl_s1, lvl_s2;     // EV_UP, EV_DN
    logic [1:0] req_s1, req_s2;     // START, CONT
    logic       rep_s1, rep_s2, rep_prev;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            gup_s1 <= 4'd0;
            gup_s2 <= 4'd0;
            gdn_s1 <= 4'd0;
            gdn_s2 <= 4'd0;
            lvl_s1 <= 2'b00;
            lvl_s2 <= 2'b00;
            req_s1 <= 2'b00;
            req_s2 <= 2'b00;
            rep_s1 <= 1'b0;
            rep_s2 <= 1'b0;
            rep_prev <= 1'b0;
        end else begin
            gup_s1 <= gray_up;
            gup_s2 <= gup_s1;
            gdn_s1 <= gray_dn;
            gdn_s2 <= gdn_s1;
            lvl_s1 <= {EV_UP, EV_DN};
            lvl_s2 <= lvl_s1;
            req_s1 <= {START, CONT};
            req_s2 <= req_s1;
            rep_s1 <= rep_tog;
            rep_s2 <= rep_s1;
            rep_prev <= rep_s2;
        end
    end

    wire start_s = req_s2[1];
    wire cont_s  = req_s2[0];
    wire rep_now = rep_s2 ^ rep_prev;

    // ------------------------------------------------------------------------
    // New events per clock period
    // ------------------------------------------------------------------------

    // The difference modulo 16 counts up to 15 events per period.  The
    // baseline follows the samples at all times, so events outside a window
    // are dropped rather than carried into it.
    logic [3:0] bup_prev, bdn_prev;
    wire  [3:0] bup_now = gray2bin(gup_s2);
    wire  [3:0] bdn_now = gray2bin(gdn_s2);
    wire  [3:0] n_up    = bup_now - bup_prev;
    wire  [3:0] n_dn    = bdn_now - bdn_prev;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            bup_prev <= 4'd0;
            bdn_prev <= 4'd0;
        end else begin
            bup_prev <= bup_now;
            bdn_prev <= bdn_now;
        end
    end

    // ------------------------------------------------------------------------
    // Stuck event inputs
    // ------------------------------------------------------------------------

    // An input is stuck when one pulse is sampled high at four edges in a row.
    // A sample that brings new events restarts the run, because back-to-back
    // events at the loop's top rate can hide their 30 ns low gap between two
    // edges.  Level and Gray samples have the same synchroniser depth, and a
    // disagreement near an edge can only shorten the run.
    logic [1:0] run_up, run_dn;     // high samples of the pulse so far

    function automatic logic [1:0] run_next(input logic lvl, input logic fresh,
                                            input logic [1:0] run);
        if (!lvl)               run_next = 2'd0;
        else if (fresh)         run_next = 2'd1;
        else if (run != 2'd3)   run_next = run + 2'd1;
        else                    run_next = run;
    endfunction

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            run_up <= 2'd0;
            run_dn <= 2'd0;
        end else begin
            run_up <= run_next(lvl_s2[1], n_up != 4'd0, run_up);
            run_dn <= run_next(lvl_s2[0], n_dn != 4'd0, run_dn);
        end
    end

    wire stuck_now = (lvl_s2[1] && n_up == 4'd0 && run_up == 2'd3)
                  || (lvl_s2[0] && n_dn == 4'd0 && run_dn == 2'd3);

    // ------------------------------------------------------------------------
    // Sequencer and accumulator
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        S_IDLE = 2'd0,
        S_INIT = 2'd1,
        S_CNT  = 2'd2
    } state_t;

    state_t           state;
    logic [CYC_W-1:0] cyc;          // cycles left, minus one
    logic [ACC_W-1:0] acc;
    logic             stuck;
    logic             over;         // window full scale passed
    logic             repeated;     // a dump was repeated
    logic             fresh_win;    // this window follows an INIT
    logic [CYC_W+2:0] held;         // cycles counted since the last INIT

    // Window length minus one
    logic [CYC_W-1:0] tint_last;
    always_comb begin
        case (TINT_SEL)
            2'd0:    tint_last = CYC_W'(16384 - 1);
            2'd1:    tint_last = CYC_W'(4096 - 1);
            2'd2:    tint_last = CYC_W'(1024 - 1);
            default: tint_last = CYC_W'(256 - 1);
        endcase
    end

    // Full scale is 2048 counts a millisecond, one count per 8 cycles
    wire signed [ACC_W-1:0] full_scale = ACC_W'((ACC_W'(tint_last) + 1'b1) >> 3);

    // Running sum and saturation
    wire signed [ACC_W-1:0] sum = $signed(acc)
                                + $signed({{(ACC_W-4){1'b0}}, n_up})
                                - $signed({{(ACC_W-4){1'b0}}, n_dn});
    localparam logic signed [ACC_W-1:0] COUNT_MAX = ACC_W'(2047);
    localparam logic signed [ACC_W-1:0] COUNT_MIN = ACC_W'(-2048);
    wire sat_hi = sum > COUNT_MAX;
    wire sat_lo = sum < COUNT_MIN;
    wire [11:0] sum_sat = sat_hi ? 12'h7FF : (sat_lo ? 12'h800 : sum[11:0]);

    // An input beyond full scale keeps the loop at its top rate of about four
    // times full scale, so the count passes the window's full scale.
    wire over_now = (sum > full_scale) || (sum < -full_scale);

    wire last = (cyc == '0);

    // Continuous conversion keeps going while the next window still ends
    // within HOLD_CYC cycles of the last INIT.
    wire [CYC_W+2:0] held_next = held + (CYC_W+3)'(tint_last) + 1'b1;
    wire [CYC_W+2:0] held_more = held_next + (CYC_W+3)'(tint_last) + 1'b1;
    wire             hold_ok   = held_more <= (CYC_W+3)'(HOLD_CYC);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= S_IDLE;
            cyc       <= '0;
            acc       <= '0;
            stuck     <= 1'b0;
            over      <= 1'b0;
            repeated  <= 1'b0;
            fresh_win <= 1'b0;
            held      <= '0;
            INIT      <= 1'b1;
            AZ        <= 1'b0;
            PRE       <= 1'b0;
            BUSY      <= 1'b0;
            DONE      <= 1'b0;
            FRESH     <= 1'b0;
            COUNT     <= 12'd0;
            OVF       <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin
                    INIT <= 1'b0;
                    AZ   <= 1'b0;
                    PRE  <= 1'b0;
                    if (start_s || cont_s) begin
                        state <= S_INIT;
                        cyc   <= CYC_W'(INIT_CYC + SYNC_LAT - 1);
                        INIT  <= 1'b1;
                        AZ    <= 1'b1;
                        PRE   <= 1'b1;
                        BUSY  <= 1'b1;
                        DONE  <= 1'b0;
                    end
                end

                S_INIT: begin
                    // The sums lag the inputs by SYNC_LAT edges, so counting
                    // starts that much after INIT falls.  The window then
                    // holds exactly the events of the T_int periods after INIT.
                    DONE <= 1'b0;
                    if (cyc == CYC_W'(INIT_CYC + SYNC_LAT - PRE_CYC)) PRE <= 1'b0;
                    if (cyc == CYC_W'(SYNC_LAT + AZ_LEAD))            AZ  <= 1'b0;
                    if (cyc == CYC_W'(SYNC_LAT))                      INIT <= 1'b0;
                    if (last) begin
                        state     <= S_CNT;
                        cyc       <= tint_last;
                        acc       <= '0;
                        stuck     <= 1'b0;
                        over      <= 1'b0;
                        repeated  <= 1'b0;
                        fresh_win <= 1'b1;
                        held      <= '0;
                    end else begin
                        cyc <= cyc - 1'b1;
                    end
                end

                S_CNT: begin
                    // In continuous mode DONE is a one-cycle strobe
                    DONE <= 1'b0;
                    if (last) begin
                        COUNT     <= sum_sat;
                        OVF       <= sat_hi || sat_lo || stuck || stuck_now
                                  || over || over_now || repeated || rep_now;
                        FRESH     <= fresh_win;
                        DONE      <= 1'b1;
                        acc       <= '0;
                        stuck     <= 1'b0;
                        over      <= 1'b0;
                        repeated  <= 1'b0;
                        fresh_win <= 1'b0;
                        held      <= held_next;
                        if (cont_s && hold_ok) begin
                            // Back-to-back windows keep the integrator's residue
                            cyc <= tint_last;
                        end else if (cont_s) begin
                            // The stored levels are due, so INIT comes again
                            state <= S_INIT;
                            cyc   <= CYC_W'(INIT_CYC + SYNC_LAT - 1);
                            INIT  <= 1'b1;
                            AZ    <= 1'b1;
                            PRE   <= 1'b1;
                        end else begin
                            state <= S_IDLE;
                            BUSY  <= 1'b0;
                        end
                    end else begin
                        acc      <= sum;
                        stuck    <= stuck || stuck_now;
                        over     <= over || over_now;
                        repeated <= repeated || rep_now;
                        cyc      <= cyc - 1'b1;
                    end
                end

                default: begin
                    state <= S_IDLE;
                    INIT  <= 1'b0;
                    AZ    <= 1'b0;
                    PRE   <= 1'b0;
                    BUSY  <= 1'b0;
                end
            endcase
        end
    end

endmodule
