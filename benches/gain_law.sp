bobbridge transconductance against threshold over temperature and supply
* ----------------------------------------------------------------------------
* gain_law.sp    OTA transconductance and threshold window, DC
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, reference currents and bridge at mid code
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

* the signal sits in series with the sensor, so it reaches the input whole
VSIG   sig     0       0
RSENS  sens    sig     5k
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

* INIT closes the integrator around M1, which holds X at its working level
RINIT  vdd     init    1k

* ----------------------------------------------------------------------------
* Bias, legs, OTA into the integrator, thresholds
* ----------------------------------------------------------------------------

XBIAS  vdd 0 iref iptat vbp vbpc itail_b ip_ota in_ota in_int ip_cmp in_cmp
+      vzero in_thr in_dly bb_bias
VTAIL  itail_b itail   0

XTRIMS vdd 0 vbp vbpc sens 0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 bb_trimdac
XTRIMR vdd 0 vbp vbpc ref  0 tr6 tr5 tr4 tr3 tr2 tr1 tr0 bb_trimdac

XOTA   vdd 0 sens ref xota vzero itail ip_ota in_ota bb_ota
VAMM   xota    x       0
XINT   vdd 0 x vint init in_int bb_integrator

* The comparators and bb_resetcap carry no DC current from X, VINT or VZERO,
* and their bias legs are separate output devices of bb_bias.
XTHR   vdd 0 vzero vth_hi vth_lo in_thr bb_threshold

* ----------------------------------------------------------------------------
* Nine points of temperature and supply, three signals each
* ----------------------------------------------------------------------------

.control
* Newton alone never settles the translinear loop from zero, so go straight
* to gmin stepping. G_m rests on differences of a fraction of a microampere.
option noopiter
option reltol=1e-6
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot

let temp_c = vector(9)
let supply_v = vector(9)
let probe_c = vector(9)
let i_pos_a = vector(9)
let i_neg_a = vector(9)
let i_zero_a = vector(9)
let vth_hi_v = vector(9)
let vzero_v = vector(9)
let vth_lo_v = vector(9)
let x_v = vector(9)
let itail_a = vector(9)
let ib_a = vector(9)

let k = 0
foreach celsius -40 27 105
  foreach supply 1.08 1.2 1.32
    * a loop variable called temp would set the option itself, as a word
    option temp = $celsius
    alter vdd dc = $supply
    let temp_c[k] = $celsius
    let supply_v[k] = $supply

    foreach signal 0 0.5m -0.5m
      alter vsig dc = $signal
      op
      set point = $curplot
      setplot $work
      let i_run = {$point}.i(vamm)
      if $signal eq 0
        let i_zero_a[k] = i_run
        let probe_c[k] = {$point}.v(tprobe)
        let vth_hi_v[k] = {$point}.v(vth_hi)
        let vzero_v[k] = {$point}.v(vzero)
        let vth_lo_v[k] = {$point}.v(vth_lo)
        let x_v[k] = {$point}.v(x)
        let itail_a[k] = {$point}.i(vtail)
        let ib_a[k] = ({$point}.v(sens) - {$point}.v(sig)) / 5k
      end
      if $signal eq 0.5m
        let i_pos_a[k] = i_run
      end
      if $signal eq -0.5m
        let i_neg_a[k] = i_run
      end
      destroy $point
    end
    alter vsig dc = 0
    let k = k + 1
  end
end

* one row a point, with the temperature as its scale
setscale temp_c
wrdata gain_law.dat supply_v probe_c i_pos_a i_neg_a i_zero_a vth_hi_v vzero_v vth_lo_v x_v itail_a ib_a
.endc

.end
