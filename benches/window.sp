bobbridge threshold window against the integrator's virtual ground, DC
* ----------------------------------------------------------------------------
* window.sp    threshold window and zero level, DC
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, reference currents and balanced bridge at mid code
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

BTEMP  tprobe  0       v = temper
RTEMP  tprobe  0       1meg

RSENS  sens    0       5k
RREF   ref     0       5k

RS6    vdd     ts6     1k
RS5    0       ts5     1k
RS4    0       ts4     1k
RS3    0       ts3     1k
RS2    0       ts2     1k
RS1    0       ts1     1k
RS0    0       ts0     1k
RR6    vdd     tr6     1k
RR5    0       tr5     1k
RR4    0       tr4     1k
RR3    0       tr3     1k
RR2    0       tr2     1k
RR1    0       tr1     1k
RR0    0       tr0     1k

* INIT closes C_int, so VINT rests at X as it does at each release
RINIT  vdd     init    1k

* ----------------------------------------------------------------------------
* Bias, legs, OTA into the integrator, thresholds
* ----------------------------------------------------------------------------

XBIAS  vdd 0 iref iptat vbp vbpc itail ip_ota in_ota in_int ip_cmp in_cmp
+      vzero in_thr in_dly bb_bias

XTRIMS vdd 0 vbp vbpc sens 0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 bb_trimdac
XTRIMR vdd 0 vbp vbpc ref  0 tr6 tr5 tr4 tr3 tr2 tr1 tr0 bb_trimdac

XOTA   vdd 0 sens ref x vzero itail ip_ota in_ota bb_ota
XINT   vdd 0 x vint init in_int bb_integrator

* The comparators and bb_resetcap draw no DC current from VINT, X, VZERO or
* the thresholds, so the window is complete without them.
XTHR   vdd 0 vzero vth_hi vth_lo in_thr bb_threshold

* ----------------------------------------------------------------------------
* Nine points of temperature and supply
* ----------------------------------------------------------------------------

.control
* Newton alone never settles the bias loop from zero, so go straight to gmin
* stepping. The asymmetry is read to a few microvolts.
option noopiter
option reltol=1e-6 vntol=1e-9
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot

let temp_c     = vector(9)
let supply_v   = vector(9)
let probe_c    = vector(9)
let vth_hi_v   = vector(9)
let vzero_v    = vector(9)
let vth_lo_v   = vector(9)
let x_v        = vector(9)
let vint_v     = vector(9)
let gate_top_v = vector(9)
let sink_low_v = vector(9)

let k = 0
* a loop variable called temp would set the option itself, as a word
foreach celsius -40 27 105
  foreach supply 1.08 1.2 1.32
    option temp = $celsius
    alter vdd dc = $supply
    let temp_c[k] = $celsius
    let supply_v[k] = $supply
    op
    set point = $curplot
    setplot $work
    let probe_c[k]  = {$point}.v(tprobe)
    let vth_hi_v[k] = {$point}.v(vth_hi)
    let vzero_v[k]  = {$point}.v(vzero)
    let vth_lo_v[k] = {$point}.v(vth_lo)
    let x_v[k]      = {$point}.v(x)
    let vint_v[k]   = {$point}.v(vint)

    * highest node fed by a PMOS source and lowest drain of an NMOS sink
    let gu1 = {$point}.v(xthr.gu1)
    let gu2 = {$point}.v(xthr.gu2)
    let gl1 = {$point}.v(xthr.gl1)
    let gl2 = {$point}.v(xthr.gl2)
    let ng  = {$point}.v(xthr.ng)
    let dn  = {$point}.v(xthr.dn)
    let dz  = {$point}.v(xthr.dz)
    let top = gu1
    if gu2 > top
      let top = gu2
    end
    if gl1 > top
      let top = gl1
    end
    if gl2 > top
      let top = gl2
    end
    if ng > top
      let top = ng
    end
    let gate_top_v[k] = top
    let low = vth_lo_v[k]
    if dn < low
      let low = dn
    end
    if dz < low
      let low = dz
    end
    let sink_low_v[k] = low
    destroy $point
    let k = k + 1
  end
end

* one row a point, with the temperature as its scale
setscale temp_c
wrdata window.dat supply_v probe_c vth_hi_v vzero_v vth_lo_v x_v vint_v gate_top_v sink_low_v
.endc

.end
