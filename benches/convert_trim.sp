bobbridge nearest-null trim code of the sensor leg
* ----------------------------------------------------------------------------
* convert_trim.sp    trim search for the conversion bench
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

RSENS  sens    0       {5k*(1+mismatch)}
RREF   ref     0       5k

* ----------------------------------------------------------------------------
* Trim codes through 1 kOhm
* ----------------------------------------------------------------------------

VS0    cs0     0       0
VS1    cs1     0       0
VS2    cs2     0       0
VS3    cs3     0       0
VS4    cs4     0       0
VS5    cs5     0       0
VS6    cs6     0       {vdd}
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
* Bias, legs, OTA and integrator held in INIT
* ----------------------------------------------------------------------------

* The threshold block stays because its replica sets VZERO and with it the
* OTA's null.  The OTA output current is read through VAMM.
XBIAS  vdd 0 iref iptat vbp vbpc itail ip_ota in_ota in_int ip_cmp in_cmp
+      vzero in_thr in_dly bb_bias
XTRIMS vdd 0 vbp vbpc sens 0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 bb_trimdac
XTRIMR vdd 0 vbp vbpc ref 0 tr6 tr5 tr4 tr3 tr2 tr1 tr0 bb_trimdac
XOTA   vdd 0 sens ref out vzero itail ip_ota in_ota bb_ota
VAMM   out     x       0
XINT   vdd 0 x vint vdd in_int bb_integrator
XTHR   vdd 0 vzero vth_hi vth_lo in_thr bb_threshold

VCMP   ip_cmp  in_cmp  0
VDLY   in_dly  vdd     0

* ----------------------------------------------------------------------------
* Bisection on the sign of the OTA output current
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot
let high = @vdd[dc]

* The output current falls monotonically with the sensor code.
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
  let i_end_$end = {$point}.i(vamm)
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
  let i_mid = {$point}.i(vamm)
  destroy $point
  if i_mid * i_low > 0
    let code_low = k
    let i_low = i_mid
  else
    let code_high = k
    let i_high = i_mid
  end
end

let trim_code = code_high
if abs(i_low) < abs(i_high)
  let trim_code = code_low
end
foreach bit 0 1 2 3 4 5 6
  let level = high * (floor(trim_code / 2^$bit) - 2 * floor(trim_code / 2^($bit + 1)))
  alter vs$bit dc = level
end

* ----------------------------------------------------------------------------
* Residual offset and transconductance at that code
* ----------------------------------------------------------------------------

* its node voltages seed the operating points of the conversion decks
op
set point = $curplot
print all > convert_nodes.txt
setplot $work
let i_zero = {$point}.i(vamm)
let v_sens = {$point}.v(sens)
destroy $point

let r_sens = @rsens[resistance]
let step = 0.5m

let r_run = r_sens * (1 + step / v_sens)
alter rsens = $&r_run
op
set point = $curplot
setplot $work
let i_pos = {$point}.i(vamm)
destroy $point

let r_run = r_sens * (1 - step / v_sens)
alter rsens = $&r_run
op
set point = $curplot
setplot $work
let i_neg = {$point}.i(vamm)
destroy $point

* current out of X is negative through VAMM, so a positive input draws it
let gm_s = (i_neg - i_pos) / (2 * step)
let offset_uv = -1e6 * i_zero / gm_s
let r_sens_ohm = r_sens
let row = 0
setscale row
wrdata convert_trim.dat trim_code offset_uv gm_s v_sens r_sens_ohm
.endc

.end
