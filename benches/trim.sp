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

VS0    cs0     vss     0
VS1    cs1     vss     0
VS2    cs2     vss     0
VS3    cs3     vss     0
VS4    cs4     vss     0
VS5    cs5     vss     0
VS6    cs6     vss     0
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
* to gmin stepping and save about a quarter of the run time
option noopiter
set wr_singlescale
set wr_vecnames

set curplot = new
set sweep = $curplot
let code = vector(128)
setscale code
let i_sens = vector(128) * 0 - 1
let high = @vdd[dc]

let k = 0
while k < 128
  foreach bit 0 1 2 3 4 5 6
    let level = high * (floor(k / 2^$bit) - 2 * floor(k / 2^($bit + 1)))
    alter vs$bit dc = level
  end
  op
  set point = $curplot
  setplot $sweep
  * a point that did not converge leaves no vector, so its -1 stays in place
  let i_sens[k] = {$point}.i(visens)
  if k = 64
    let iptat_ua = 1e6 * {$point}.i(vptat)
    echo "IPTAT sink at this temperature (uA):" $&iptat_ua
  end
  destroy $point
  let k = k + 1
end

* one failed point voids the run, so no table is written
let worst = vecmin(i_sens)
if worst <= 0
  echo "error: an operating point of the code sweep failed"
  quit 1
end
wrdata trim.dat i_sens
.endc

.end
