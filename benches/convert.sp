bobbridge whole-channel conversion at +0.7 and -0.7 mV
* ----------------------------------------------------------------------------
* convert.sp    signed count of the whole channel with its logic
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice

.param tclk     = {1/16.384e6}
.param mismatch = 0.01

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

* the sensor carries the mismatch and, by alter, the signal
RSENS  sens    0       {5k*(1+mismatch)}
RREF   ref     0       5k

* ----------------------------------------------------------------------------
* Trim codes through 1 kOhm
* ----------------------------------------------------------------------------

VS0 cs0 0 0
VS1 cs1 0 0
VS2 cs2 0 0
VS3 cs3 0 0
VS4 cs4 0 0
VS5 cs5 0 0
VS6 cs6 0 {vdd}
RS0 cs0 ts0 1k
RS1 cs1 ts1 1k
RS2 cs2 ts2 1k
RS3 cs3 ts3 1k
RS4 cs4 ts4 1k
RS5 cs5 ts5 1k
RS6 cs6 ts6 1k
RR0 0   tr0 1k
RR1 0   tr1 1k
RR2 0   tr2 1k
RR3 0   tr3 1k
RR4 0   tr4 1k
RR5 0   tr5 1k
RR6 vdd tr6 1k

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn bb_channel

* ----------------------------------------------------------------------------
* Trim fixture: a second bias, OTA and integrator on the same bridge nodes,
* with the OTA output current through an ammeter.  It carries no trim DAC or
* comparator of its own, so that it costs the transient little.  The threshold
* block stays, because its replica sets VZERO and with it the OTA's null.
* ----------------------------------------------------------------------------

IFREF  firef   0       10u
RFREF  firef   0       10meg
CFREF  firef   0       1p
BFPTAT fiptat  0       i = 10u*(temper+273.15)/300.15
RFPTAT fiptat  0       10meg
CFPTAT fiptat  0       1p

XFBIAS vdd 0 firef fiptat fvbp fvbpc fitail fip_ota fin_ota fin_int fip_cmp fin_cmp
+      fvzero fin_thr fin_dly bb_bias
XFOTA  vdd 0 sens ref fout fvzero fitail fip_ota fin_ota bb_ota
VFAMM  fout    fx      0
XFINT  vdd 0 fx fvint vdd fin_int bb_integrator
XFTHR  vdd 0 fvzero fvth_hi fvth_lo fin_thr bb_threshold

* unused bias outputs
VFCMP  fip_cmp fin_cmp 0
VFDLY  fin_dly vdd     0

* ----------------------------------------------------------------------------
* Conversion control in d_cosim
* ----------------------------------------------------------------------------

.model bb_adc_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bb_ctl_cosim d_cosim    simulation="$ROOT/build/logic/bb_control.so" delay=100p
.model bb_dac_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

a_in  [clkp rst_n start cont tsel1 tsel0 ev_up ev_dn]
+     [d_clk d_rst_n d_start d_cont d_tsel1 d_tsel0 d_ev_up d_ev_dn] bb_adc_in
a_ctl [d_clk d_rst_n d_start d_cont d_tsel1 d_tsel0 d_ev_up d_ev_dn]
+     [d_init d_busy d_done d_ovf d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     bb_ctl_cosim
a_out [d_init d_busy d_done d_ovf d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     [init_l busy done ovf q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] bb_dac_out
* INIT is also held by the bench until 100 ns, so that the operating point of
* the trim search has a settled integrator and no event loop running.
VHOLD  hold    0       pwl(0 {vdd} 100n {vdd} 101n 0)
BINIT  init_b  0       v = max(v(init_l), v(hold))
RINIT  init_b  init    1k

* clock through 50 Ohm with 1 ns edges, control levels through 1 kOhm
VCLK   clks    0       pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK   clks    clkp    50
VRST   rsts    0       pwl(0 0 200n 0 201n {vdd})
RRST   rsts    rst_n   1k
VSTART starts  0       pwl(0 0 300n 0 301n {vdd} 450n {vdd} 451n 0)
RSTART starts  start   1k
VCONT  cont    0       0
VTSEL1 tsel1   0       {vdd}
VTSEL0 tsel0   0       0

* ----------------------------------------------------------------------------
* Trim search, then one conversion for each sign
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot
let high = @vdd[dc]

* nearest-null code of the sensor leg, by bisection on the sign of the OTA's
* DC output current, which falls monotonically with the code
let code_low = 0
let code_high = 127
foreach end 0 127
  foreach bit 0 1 2 3 4 5 6
    let level = high * (floor($end / 2^$bit) - 2 * floor($end / 2^($bit + 1)))
    alter vs$bit dc = level
  end
  op
  set point = $curplot
  setplot $work
  let i_end_$end = {$point}.i(vfamm)
  destroy $point
end
let i_low = i_end_0
let i_high = i_end_127
if i_low * i_high >= 0
  echo "error: the trim range does not null the bridge"
  quit 1
end
while code_high - code_low > 1
  let k = floor((code_low + code_high) / 2)
  foreach bit 0 1 2 3 4 5 6
    let level = high * (floor(k / 2^$bit) - 2 * floor(k / 2^($bit + 1)))
    alter vs$bit dc = level
  end
  op
  set point = $curplot
  setplot $work
  let i_mid = {$point}.i(vfamm)
  destroy $point
  if i_mid * i_low > 0
    let code_low = k
    let i_low = i_mid
  else
    let code_high = k
    let i_high = i_mid
  end
end
let best = code_high
if abs(i_low) < abs(i_high)
  let best = code_low
end
foreach bit 0 1 2 3 4 5 6
  let level = high * (floor(best / 2^$bit) - 2 * floor(best / 2^($bit + 1)))
  alter vs$bit dc = level
end

* residual offset and transconductance at that code
op
set point = $curplot
setplot $work
let i_zero = {$point}.i(vfamm)
let v_sens = {$point}.v(sens)
destroy $point
let r_zero = @rsens[resistance]
let r_pos = r_zero * (1 + 0.7m / v_sens)
let r_neg = r_zero * (1 - 0.7m / v_sens)
foreach polarity 1 -1
  let r_run = r_pos
  if $polarity < 0
    let r_run = r_neg
  end
  alter rsens = $&r_run
  op
  set point = $curplot
  setplot $work
  let i_run = {$point}.i(vfamm)
  destroy $point
  if $polarity > 0
    let i_pos = i_run
  else
    let i_neg = i_run
  end
end
let gm = (i_neg - i_pos) / 1.4m
let offset_uv = -1e6 * i_zero / gm
echo "trim code:" $&best "  OTA Gm (S):" $&gm "  residual offset (uV):" $&offset_uv

* conversions: INIT, then 1024 clock periods at TINT_SEL = 2
foreach polarity 1 -1
  let r_run = r_pos
  if $polarity < 0
    let r_run = r_neg
  end
  alter rsens = $&r_run
  save ev_up ev_dn done ovf q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
  tran 1n 68u 0 1n
  set point = $curplot
  let n_last = length(time) - 1
  let count = -2048 * (v(q11)[n_last] gt high / 2)
  let weight = 1024
  foreach bit 10 9 8 7 6 5 4 3 2 1 0
    let count = count + weight * (v(q$bit)[n_last] gt high / 2)
    let weight = weight / 2
  end
  let done_last = v(done)[n_last]
  let ovf_last = v(ovf)[n_last]
  if $polarity > 0
    wrdata convert_events.dat v(ev_up) v(ev_dn)
  end
  setplot $work
  let count_run = {$point}.count
  let done_run = {$point}.done_last
  let ovf_run = {$point}.ovf_last
  destroy $point
  if done_run < high/2
    echo "error: conversion not done within the run"
    quit 1
  end
  if ovf_run > high/2
    echo "error: OVF set on an input inside the range"
    quit 1
  end
  if $polarity > 0
    let count_pos = count_run
  else
    let count_neg = count_run
  end
end

echo "count_pos = $&count_pos"
echo "count_neg = $&count_neg"
echo "offset_uv = $&offset_uv"
echo "trim_code = $&best"

* one row for the post script
set curplot = new
let count_pos = {$work}.count_pos
let count_neg = {$work}.count_neg
let offset_uv = {$work}.offset_uv
let window_ms = 1024 * 61.03515625e-6
setscale count_pos
wrdata convert.dat count_pos count_neg offset_uv window_ms
.endc

.end
