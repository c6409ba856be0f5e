bobbridge trim DAC code sweep
* ----------------------------------------------------------------------------
* trim.sp    sensor-leg current at every trim code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and reference currents
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}
VSS    vss     0       0

IREF   iref    vss     10u
RIREF  iref    vss     10meg
CIREF  iref    vss     1p

VPTAT  iptat   iptat_s 0
BPTAT  iptat_s vss     i = 10u*(temper+273.15)/300.15
RPTAT  iptat   vss     10meg
CPTAT  iptat   vss     1p

* ----------------------------------------------------------------------------
* Bias block and the stages it feeds
* ----------------------------------------------------------------------------

XBIAS  vdd vss iref iptat vbp vbpc itail ip_ota in_ota in_int ip_cmp in_cmp
+      ip_thr in_thr in_dly bb_bias

* OTA common source, NMOS diodes and PMOS diodes of the other blocks
VTAIL  itail   vss     0.85
VPOTA  ip_ota  vss     0.6
VPCMP  ip_cmp  vss     0.6
VPTHR  ip_thr  vss     0.6
VNOTA  in_ota  vss     0.6
VNINT  in_int  vss     0.6
VNCMP  in_cmp  vss     0.6
VNTHR  in_thr  vss     0.6
VNDLY  in_dly  vss     0.6

* ----------------------------------------------------------------------------
* Bridge legs
* ----------------------------------------------------------------------------

XSENS  vdd vss vbp vbpc sens vss bs6 bs5 bs4 bs3 bs2 bs1 bs0 bb_trimdac
XDUMMY vdd vss vbp vbpc ref  vss br6 br5 br4 br3 br2 br1 br0 bb_trimdac

VISENS sens    sens_r  0
RSENS  sens_r  vss     5k
RREF   ref     vss     5k

* ----------------------------------------------------------------------------
* Trim codes through 1 kOhm
* ----------------------------------------------------------------------------

* The code is one swept source, decoded into bit levels, so a single DC
* sweep steps through every code from the previous solution.
VCODE  code    vss     0
BS0    cs0     vss     v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
BS1    cs1     vss     v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BS2    cs2     vss     v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BS3    cs3     vss     v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BS4    cs4     vss     v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BS5    cs5     vss     v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BS6    cs6     vss     v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
RS0    cs0     bs0     1k
RS1    cs1     bs1     1k
RS2    cs2     bs2     1k
RS3    cs3     bs3     1k
RS4    cs4     bs4     1k
RS5    cs5     bs5     1k
RS6    cs6     bs6     1k

* dummy leg held at mid code 64
RR0    vss     br0     1k
RR1    vss     br1     1k
RR2    vss     br2     1k
RR3    vss     br3     1k
RR4    vss     br4     1k
RR5    vss     br5     1k
RR6    vdd     br6     1k

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

.control
* Newton alone never settles the translinear loop from zero, so go straight
* to gmin stepping for the first point
option noopiter
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot

op
let iptat_ua = 1e6 * i(vptat)
echo "IPTAT sink at this temperature (uA):" $&iptat_ua

* Codes swept up and down
dc vcode 0 127 1
set sweep_up = $curplot
dc vcode 127 0 -1
set sweep_down = $curplot
setplot $work

* a sweep that stops early leaves fewer than 128 points and voids the run
let points_up = length({$sweep_up}.i(visens))
let points_down = length({$sweep_down}.i(visens))
if points_up < 128
  echo "error: the upward code sweep stopped after" $&points_up "points"
  quit 1
end
if points_down < 128
  echo "error: the downward code sweep stopped after" $&points_down "points"
  quit 1
end

* A sweep point that needs gmin stepping can settle on a false solution, so
* every code where the two sweeps disagree is solved again from scratch.
let i_up = {$sweep_up}.i(visens)
let i_down = {$sweep_down}.i(visens)
let code = vector(128)
setscale code
let i_sens = i_up
let resolved = 0
let k = 0
while k < 128
  let i_back = i_down[127 - k]
  if abs(i_up[k] - i_back) > 1e-6 * abs(i_up[k])
    alter vcode dc = k
    op
    set point = $curplot
    setplot $work
    let i_sens[k] = {$point}.i(visens)
    destroy $point
    let resolved = resolved + 1
  end
  let k = k + 1
end
echo "codes solved again (sweeps disagreed):" $&resolved
wrdata trim.dat i_sens
.endc

.end
