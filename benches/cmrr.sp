bobbridge common-mode rejection after trim
* ----------------------------------------------------------------------------
* cmrr.sp    bridge-return rejection at the nearest-null code
* ----------------------------------------------------------------------------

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

* both legs return to VRET, which carries the common-mode step
VRET   ret     0       0
RSENS  sens    ret     {5k*(1+mismatch)}
RREF   ref     ret     5k

* ----------------------------------------------------------------------------
* Trim codes and INIT through 1 kOhm
* ----------------------------------------------------------------------------

VS0    cs0     0       0
VS1    cs1     0       0
VS2    cs2     0       0
VS3    cs3     0       0
VS4    cs4     0       0
VS5    cs5     0       0
VS6    cs6     0       0
RS0    cs0     ts0     1k
RS1    cs1     ts1     1k
RS2    cs2     ts2     1k
RS3    cs3     ts3     1k
RS4    cs4     ts4     1k
RS5    cs5     ts5     1k
RS6    cs6     ts6     1k

* reference leg at mid code 64
RR0    0       tr0     1k
RR1    0       tr1     1k
RR2    0       tr2     1k
RR3    0       tr3     1k
RR4    0       tr4     1k
RR5    0       tr5     1k
RR6    vdd     tr6     1k

RINIT  vdd     init    1k

* ----------------------------------------------------------------------------
* Channel blocks, OTA output through an ammeter
* ----------------------------------------------------------------------------

XBIAS  vdd 0 iref iptat vbp vbpc itail ip_ota in_ota in_int ip_cmp in_cmp
+      vzero in_thr in_dly bb_bias

XTRIMS vdd 0 vbp vbpc sens 0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 bb_trimdac
XTRIMR vdd 0 vbp vbpc ref  0 tr6 tr5 tr4 tr3 tr2 tr1 tr0 bb_trimdac

XOTA   vdd 0 sens ref xota vzero itail ip_ota in_ota bb_ota
VAMM   xota    x       0
XINT   vdd 0 x vint init in_int bb_integrator

* The OTA replica output and a bias leg end in the threshold generator, so it
* stays. The comparators and bb_resetcap carry no DC current from X, VINT or
* VZERO, and their bias legs are separate output devices of bb_bias.
XTHR   vdd 0 vzero vth_hi vth_lo in_thr bb_threshold

* ----------------------------------------------------------------------------
* Trim search, then the common-mode and scaling steps
* ----------------------------------------------------------------------------

.control
* Newton alone never settles the translinear loop from zero, so go straight
* to gmin stepping. The rejection rests on differences of a few nA, so the
* operating points are solved well below the sign-off's reltol.
option noopiter
option reltol=1e-6
* When gmin and source stepping both fail, ngspice falls back on a transient
* operating point that ends at 10 us by default, while VBP settles with about
* 2.4 us at ff_hot and still sits 11 mV off there. 200 us lets it settle.
optran 0 1 1 100n 200u 0
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot
let high = @vdd[dc]

* nearest-null code of the sensor leg, by bisection on the sign of the OTA's
* output current, which falls monotonically with the code
foreach end 0 127
  foreach bit 0 1 2 3 4 5 6
    let level = high * (floor($end / 2^$bit) - 2 * floor($end / 2^($bit + 1)))
    alter vs$bit dc = level
  end
  op
  set point = $curplot
  setplot $work
  let i_end_$end = {$point}.i(vamm)
  destroy $point
end
let code_low = 0
let code_high = 127
let i_low = i_end_0
let i_high = i_end_127
echo "OTA output at codes 0 and 127 (A):" $&i_low $&i_high
if i_low <= 0
  echo "error: the OTA output does not fall through zero over the trim range"
  quit 1
end
if i_high >= 0
  echo "error: the OTA output does not fall through zero over the trim range"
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
  let i_mid = {$point}.i(vamm)
  destroy $point
  if i_mid > 0
    let code_low = k
    let i_low = i_mid
  else
    let code_high = k
    let i_high = i_mid
  end
end

let code = code_high
if abs(i_low) < abs(i_high)
  let code = code_low
end
foreach bit 0 1 2 3 4 5 6
  let level = high * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
  alter vs$bit dc = level
end

* residual output at that code
op
set point = $curplot
setplot $work
let i_zero = {$point}.i(vamm)
let v_sens = {$point}.v(sens)
let vd_zero = v_sens - {$point}.v(ref)
destroy $point
let r_sens = @rsens[resistance]
let r_ref = @rref[resistance]

* transconductance from +-0.5 mV on the sensor
foreach polarity 1 -1
  let r_run = r_sens * (1 + $polarity * 0.5m / v_sens)
  alter rsens = $&r_run
  op
  set point = $curplot
  setplot $work
  let i_run = {$point}.i(vamm)
  let vd_run = {$point}.v(sens) - {$point}.v(ref)
  destroy $point
  if $polarity > 0
    let i_pos = i_run
    let vd_pos = vd_run
  else
    let i_neg = i_run
    let vd_neg = vd_run
  end
end
alter rsens = $&r_sens

* bridge return moved by 50 mV
let common_v = 50m
alter vret dc = $&common_v
op
set point = $curplot
setplot $work
let i_common = {$point}.i(vamm)
let vd_common = {$point}.v(sens) - {$point}.v(ref)
destroy $point
alter vret dc = 0

* both legs scaled by 10 %
let r_run = 1.1 * r_sens
alter rsens = $&r_run
let r_run = 1.1 * r_ref
alter rref = $&r_run
op
set point = $curplot
setplot $work
let i_scale = {$point}.i(vamm)
destroy $point

echo "trim code:" $&code "  OTA output at codes" $&code_low "and" $&code_high "(A):" $&i_low $&i_high

* one row for the post script, with the code as its scale
set curplot = new
let code = {$work}.code
setscale code
let i_zero = {$work}.i_zero
let i_pos = {$work}.i_pos
let i_neg = {$work}.i_neg
let vd_pos = {$work}.vd_pos
let vd_neg = {$work}.vd_neg
let common_v = {$work}.common_v
let i_common = {$work}.i_common
let vd_zero = {$work}.vd_zero
let vd_common = {$work}.vd_common
let i_scale = {$work}.i_scale
wrdata cmrr.dat i_zero i_pos i_neg vd_pos vd_neg vd_zero common_v i_common vd_common i_scale
.endc

.end
