bobbridge whole-channel conversion at +0.7 and -0.7 mV
* ----------------------------------------------------------------------------
* convert.sp    signed count of the whole channel with its logic
* ----------------------------------------------------------------------------

.param tclk = {1/16.384e6}

* At ss_cold the operating point of one sign filled with NaN in every fallback.
* Node sets from the trim fixture, which the bench script adds, and 10 GOhm
* from each node let it converge, and leak 53 pA at X, 0.17 uV of input offset.
.option rshunt = 1e10

* Steps are judged against 1e-15 C and a trtol of 3, in place of the sign-off's
* 1e-16 C and the trtol of 1 that the XSPICE devices set, because those spent
* about 1,500 steps on each event and took 24 minutes a sign.  1e-14 C stops
* with a time step too small (the NaN of a regeneration inside one step), and a
* trtol of 7 fires a second event about 100 ns after a real one.
.option chgtol = 1e-15

* ----------------------------------------------------------------------------
* Supply, reference currents and bridge
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

* the sensor carries the mismatch and the signal
RSENS  sens    0       {r_zero * (1 + signal_v / v_sens)}
RREF   ref     0       5k

* ----------------------------------------------------------------------------
* Trim codes through 1 kOhm
* ----------------------------------------------------------------------------

VS0    cs0     0       {vdd * (floor(trim_code / 1)  - 2 * floor(trim_code / 2))}
VS1    cs1     0       {vdd * (floor(trim_code / 2)  - 2 * floor(trim_code / 4))}
VS2    cs2     0       {vdd * (floor(trim_code / 4)  - 2 * floor(trim_code / 8))}
VS3    cs3     0       {vdd * (floor(trim_code / 8)  - 2 * floor(trim_code / 16))}
VS4    cs4     0       {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
VS5    cs5     0       {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
VS6    cs6     0       {vdd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}
RS0    cs0     ts0     1k
RS1    cs1     ts1     1k
RS2    cs2     ts2     1k
RS3    cs3     ts3     1k
RS4    cs4     ts4     1k
RS5    cs5     ts5     1k
RS6    cs6     ts6     1k
RR0    0       tr0     1k
RR1    0       tr1     1k
RR2    0       tr2     1k
RR3    0       tr3     1k
RR4    0       tr4     1k
RR5    0       tr5     1k
RR6    vdd     tr6     1k

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* ----------------------------------------------------------------------------
* Conversion control in d_cosim
* ----------------------------------------------------------------------------

.model bb_adc_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bb_ctl_cosim d_cosim    simulation="$ROOT/build/logic/bb_control.so" delay=100p
.model bb_dac_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

a_in  [clkp rst_n start cont tsel1 tsel0 ev_up ev_dn rep]
+     [d_clk d_rst_n d_start d_cont d_tsel1 d_tsel0 d_ev_up d_ev_dn d_rep] bb_adc_in
a_ctl [d_clk d_rst_n d_start d_cont d_tsel1 d_tsel0 d_ev_up d_ev_dn d_rep]
+     [d_init d_az d_pre d_busy d_done d_ovf d_fresh d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     bb_ctl_cosim
a_out [d_init d_az d_pre d_busy d_done d_ovf d_fresh d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     [init_l az_l pre_l busy done ovf fresh q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] bb_dac_out

* INIT is also held by the bench until 100 ns, so that the integrator is reset
* at the operating point and no event loop runs there.
VHOLD  hold    0       pwl(0 {vdd} 100n {vdd} 101n 0)
BINIT  init_b  0       v = max(v(init_l), v(hold))
RINIT  init_b  init    1k

* the comparators' precharge and auto-zero phases from the conversion control
BPRE   pre_b   0       v = max(v(pre_l), v(hold))
BAZ    az_b    0       v = max(v(az_l), v(hold))
RPRE   pre_b   pre     1k
RAZ    az_b    az      1k

* The clock has tanh edges of about 1 ns (10 to 90 %) in place of a pulse
* source, whose four breakpoints a period took a third of all time steps.
BCLK   clks    0       v = {vdd} / 2 * (1 - tanh(20 * cos(2 * pi * time / tclk)))
RCLK   clks    clkp    50

* control levels through 1 kOhm
VRST   rsts    0       pwl(0 0 200n 0 201n {vdd})
RRST   rsts    rst_n   1k
VSTART starts  0       pwl(0 0 300n 0 301n {vdd} 450n {vdd} 451n 0)
RSTART starts  start   1k
VCONT  cont    0       0
VTSEL1 tsel1   0       {vdd}
VTSEL0 tsel0   0       0

* ----------------------------------------------------------------------------
* INIT, then 1024 clock periods at TINT_SEL = 2
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]
set xtrtol = 3
save ev_up ev_dn done ovf q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
tran 10n 68u 0 10n

let n_last = length(time) - 1
let t_last = time[n_last]
let count = -2048 * (v(q11)[n_last] gt high / 2)
let weight = 1024
foreach bit 10 9 8 7 6 5 4 3 2 1 0
  let count = count + weight * (v(q$bit)[n_last] gt high / 2)
  let weight = weight / 2
end
let done_last = v(done)[n_last]
let ovf_last = v(ovf)[n_last]
wrdata convert_events.dat v(ev_up) v(ev_dn)

set point = $curplot
set curplot = new
let count = {$point}.count
let done = {$point}.done_last
let ovf = {$point}.ovf_last
let end = {$point}.t_last
let row = 0
setscale row
wrdata convert.dat count done ovf end
.endc

.end
