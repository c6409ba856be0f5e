cosim_smoke: bb_control alone in d_cosim, fed by ideal sources
* ----------------------------------------------------------------------------
* cosim_smoke.sp    bb_control in d_cosim with ideal stimuli
* ----------------------------------------------------------------------------

* $ROOT is put in by whoever runs the deck, because ngspice leaves it alone.
* CLK edges cross 0.6 V at k*tclk + 0.5 ns.  The first conversion (TINT_SEL=3)
* has INIT from edge 7 to edge 71, counts to edge 327 and sets DONE at edge
* 329 (20.08 us).  The second has INIT from edge 347 to 411 and DONE at 669.

.param vdd = 1.2
.param tclk = {1/16.384e6}

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------

* Bridge and d_cosim delays default to 1 ns.  The inputs switch at mid-supply
* after 10 ps, and the outputs get about a flip-flop's delay and real edges.
.model bb_adc_in    adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model bb_ctl_cosim d_cosim    simulation="$ROOT/build/logic/bb_control.so" delay=100p
.model bb_dac_out   dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

a_in  [clk rst_n start cont tsel1 tsel0 ev_up ev_dn rep]
+     [d_clk d_rst_n d_start d_cont d_tsel1 d_tsel0 d_ev_up d_ev_dn d_rep] bb_adc_in

* Both vectors most significant bit first, as in bb_control_cosim.sv
a_ctl [d_clk d_rst_n d_start d_cont d_tsel1 d_tsel0 d_ev_up d_ev_dn d_rep]
+     [d_init d_az d_pre d_busy d_done d_ovf d_fresh d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     bb_ctl_cosim

a_out [d_init d_az d_pre d_busy d_done d_ovf d_fresh d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     [init az pre busy done ovf fresh q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] bb_dac_out

* Signed COUNT
b_count count 0 v = -2048*u(v(q11)-0.6) + 1024*u(v(q10)-0.6) + 512*u(v(q9)-0.6)
+ + 256*u(v(q8)-0.6) + 128*u(v(q7)-0.6) + 64*u(v(q6)-0.6) + 32*u(v(q5)-0.6)
+ + 16*u(v(q4)-0.6) + 8*u(v(q3)-0.6) + 4*u(v(q2)-0.6) + 2*u(v(q1)-0.6) + u(v(q0)-0.6)

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------

v_clk   clk   0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
v_rst   rst_n 0 pwl(0 0 200n 0 201n {vdd})
v_tsel1 tsel1 0 {vdd}
v_tsel0 tsel0 0 {vdd}
v_cont  cont  0 0
v_rep   rep   0 0
v_start start 0 pwl(0 0 300n 0 301n {vdd} 450n {vdd} 451n 0
+                   21000n 0 21001n {vdd} 21150n {vdd} 21151n 0)

* EV_UP has one event during INIT, which is not counted, and 14 in the first
* window: five singles, pairs with 30, 30 and 40 ns low between them, and three
* 10 ns pulses 18 ns apart between edges 180 and 181.  At 8 us no edge falls
* in the gap, so the input is high at three edges in a row.  The second window
* gets one pulse held for 300 ns, which must count once and set OVF.
v_up ev_up 0 pwl(0 0
+  1000n 0  1001n {vdd}  1080n {vdd}  1081n 0
+  5000n 0  5001n {vdd}  5080n {vdd}  5081n 0
+  6000n 0  6001n {vdd}  6080n {vdd}  6081n 0
+  7000n 0  7001n {vdd}  7080n {vdd}  7081n 0
+  8000n 0  8001n {vdd}  8080n {vdd}  8081n 0
+  8110n 0  8111n {vdd}  8190n {vdd}  8191n 0
+  9000n 0  9001n {vdd}  9080n {vdd}  9081n 0
+  9110n 0  9111n {vdd}  9190n {vdd}  9191n 0
+ 10000n 0 10001n {vdd} 10080n {vdd} 10081n 0
+ 10120n 0 10121n {vdd} 10200n {vdd} 10201n 0
+ 11000n 0 11001n {vdd} 11010n {vdd} 11011n 0
+ 11018n 0 11019n {vdd} 11028n {vdd} 11029n 0
+ 11036n 0 11037n {vdd} 11046n {vdd} 11047n 0
+ 12000n 0 12001n {vdd} 12080n {vdd} 12081n 0
+ 13000n 0 13001n {vdd} 13080n {vdd} 13081n 0
+ 30000n 0 30001n {vdd} 30300n {vdd} 30301n 0)

* EV_DN has one event during INIT and five in the first window, so COUNT = 9
v_dn ev_dn 0 pwl(0 0
+  2000n 0  2001n {vdd}  2080n {vdd}  2081n 0
+ 14000n 0 14001n {vdd} 14080n {vdd} 14081n 0
+ 15000n 0 15001n {vdd} 15080n {vdd} 15081n 0
+ 16000n 0 16001n {vdd} 16080n {vdd} 16081n 0
+ 16110n 0 16111n {vdd} 16190n {vdd} 16191n 0
+ 17000n 0 17001n {vdd} 17080n {vdd} 17081n 0)

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
let tclk = 1/16.384e6
tran 1n 41.5u 0 2n

* Reset
meas tran init_rst_v find v(init) at=150n
meas tran busy_rst_v find v(busy) at=150n
meas tran done_rst_v find v(done) at=150n
let init_in_reset = init_rst_v gt 0.6
let busy_in_reset = busy_rst_v gt 0.6
let done_in_reset = done_rst_v gt 0.6

* Phase lengths in clock cycles
meas tran init_w trig v(init) val=0.6 rise=1 td=300n targ v(init) val=0.6 fall=1 td=300n
meas tran busy_w trig v(busy) val=0.6 rise=1 td=300n targ v(busy) val=0.6 fall=1 td=300n
meas tran init_done_w trig v(init) val=0.6 fall=1 td=300n targ v(done) val=0.6 rise=1
let init_cycles = init_w / tclk
let busy_cycles = busy_w / tclk
let init_to_done_cycles = init_done_w / tclk
meas tran az_w trig v(az) val=0.6 rise=1 td=300n targ v(az) val=0.6 fall=1 td=300n
meas tran pre_w trig v(pre) val=0.6 rise=1 td=300n targ v(pre) val=0.6 fall=1 td=300n
meas tran az_lead_w trig v(az) val=0.6 fall=1 td=300n targ v(init) val=0.6 fall=1 td=300n
let az_cycles = az_w / tclk
let pre_cycles = pre_w / tclk
let az_lead_cycles = az_lead_w / tclk

* First result, 30 ns after DONE
meas tran t_done1 when v(done)=0.6 rise=1
let t_s1 = t_done1 + 30n
meas tran count1 find v(count) at=$&t_s1
meas tran done1_v find v(done) at=$&t_s1
meas tran busy1_v find v(busy) at=$&t_s1
meas tran init1_v find v(init) at=$&t_s1
meas tran ovf1_v find v(ovf) at=$&t_s1
meas tran fresh1_v find v(fresh) at=$&t_s1
let done1 = done1_v gt 0.6
let busy1 = busy1_v gt 0.6
let init1 = init1_v gt 0.6
let ovf1 = ovf1_v gt 0.6
let fresh1 = fresh1_v gt 0.6

* Result held, then cleared by the second START
meas tran count1_held find v(count) at=20990n
meas tran done_2start_v find v(done) at=22u
meas tran busy_2start_v find v(busy) at=22u
meas tran init_2start_v find v(init) at=22u
let done_at_start2 = done_2start_v gt 0.6
let busy_at_start2 = busy_2start_v gt 0.6
let init_at_start2 = init_2start_v gt 0.6

* Second result, stuck EV_UP
meas tran t_done2 when v(done)=0.6 rise=2
let t_s2 = t_done2 + 30n
meas tran count2 find v(count) at=$&t_s2
meas tran ovf2_v find v(ovf) at=$&t_s2
meas tran done2_v find v(done) at=$&t_s2
let ovf2 = ovf2_v gt 0.6
let done2 = done2_v gt 0.6

echo "---- cosim_smoke results ----"
print init_in_reset busy_in_reset done_in_reset
print init_cycles busy_cycles init_to_done_cycles az_cycles pre_cycles az_lead_cycles
print t_done1 count1 done1 busy1 init1 ovf1 fresh1 count1_held
print done_at_start2 busy_at_start2 init_at_start2
print t_done2 count2 ovf2 done2
.endc

.end
