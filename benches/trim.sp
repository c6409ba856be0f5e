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

* The dummy leg stays, because leaving it out moves the sensor bias by
* 0.07 % at tt.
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

* A code step that turns off bit 3, 4 or 5 leaves Newton wandering, and every
* such point falls back to gmin stepping from zero.  20 iterations before the
* fallback and gmin steps of 3 instead of 10 cut each fallback from about 340
* to 150 iterations.
option itl2 = 20 gminfactor = 3

set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot

op
let iptat_ua = 1e6 * i(vptat)
echo "IPTAT sink at this temperature (uA):" $&iptat_ua

dc vcode 0 127 1
set sweep = $curplot
setplot $work

* a sweep that stops early leaves fewer than 128 points and voids the run
let points = length({$sweep}.i(visens))
if points < 128
  echo "error: the code sweep stopped after" $&points "points"
  quit 1
end
let i_sens = {$sweep}.i(visens)
let code = vector(128)
setscale code

* Superposition check
* The bits add to within 1e-6 of the bias, so a code more than 1e-5 off the
* least-squares sum of bit weights is taken for a false solution and solved
* again from scratch.  A false code spreads up to a sixteenth of its error
* over the fit of the others, so each pass takes only the codes above a
* quarter of the worst misfit.
let mid = abs(i_sens[64])
let fresh = code * 0
let resolved = 0
let pass = 0
while pass < 9
  let fit = code * 0 + mean(i_sens)
  foreach weight 1 2 4 8 16 32 64
    let sign = 2 * (floor(code / $weight) - 2 * floor(code / (2 * $weight))) - 1
    let fit = fit + sign * mean(i_sens * sign)
  end
  let misfit = abs(i_sens - fit) / mid
  let worst = vecmax(misfit)
  let suspect = (misfit gt 1e-5) * (misfit gt worst / 4) * (fresh eq 0)
  if vecmax(suspect) eq 0
    break
  end
  if pass eq 8
    echo "error: codes still off the sum of bit weights after 8 passes"
    quit 1
  end

  let k = 0
  while k < 128
    if suspect[k] gt 0
      alter vcode dc = k
      op
      set point = $curplot
      let i_here = i(visens)
      setplot $work
      let i_sens[k] = {$point}.i_here
      let fresh[k] = 1
      let resolved = resolved + 1
    end
    let k = k + 1
  end
  let pass = pass + 1
end
let kept = 128 * mean((misfit gt 1e-5) * fresh)
echo "codes solved again (off the sum of bit weights):" $&resolved
echo "codes still off after solving again:" $&kept
wrdata trim.dat i_sens
.endc

.end
