bobbridge recovery of the reset loop from an overload
* ----------------------------------------------------------------------------
* overload.sp    reset loop recovery after an input overload
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice

* Newton from zero can overshoot into NaN in the kit's MOS model, and every
* fallback of the operating point then starts from it. 10 GOhm from each node
* lets it converge, and leaks about 50 pA at X, 0.17 uV of input offset.
.option rshunt = 1e10

.param trelease   = {64/16.384e6}
.param tstep      = 4.2u
.param tend       = 14.5u
.param treference = 8.5u

.csparam trelease   = {trelease}
.csparam tstep      = {tstep}
.csparam tend       = {tend}
.csparam treference = {treference}

* ----------------------------------------------------------------------------
* Supply, reference currents and matched bridge
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

RSENS  sens    0       5k
RREF   ref     0       5k

* ----------------------------------------------------------------------------
* Trim codes through 1 kOhm
* ----------------------------------------------------------------------------

* The sensor code steps from 0 to 64 at tstep. The control block rewrites
* VS6 to a constant level for the operating points and the reference run.
VS0    cs0     0       0
VS1    cs1     0       0
VS2    cs2     0       0
VS3    cs3     0       0
VS4    cs4     0       0
VS5    cs5     0       0
VS6    cs6     0       pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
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

* INIT once at the start and never again
VINIT  inits   0       pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
VAZ    azs     0       pwl(0 {vdd} {trelease-2/16.384e6} {vdd} {trelease-2/16.384e6+1n} 0)
VPRE   pres    0       pwl(0 {vdd} {trelease-48/16.384e6} {vdd} {trelease-48/16.384e6+1n} 0)
RINIT  inits   init    1k
RAZ    azs     az      1k
RPRE   pres    pre     1k

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* ----------------------------------------------------------------------------
* Operating points, overload run, reference run
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot
let high = @vdd[dc]
let step_wave = @vs6[pwl]
let t_release = trelease
let t_step = tstep
let t_end = tend
let t_reference = treference

* bridge voltages at codes 64 and 0
* A failed operating point leaves no vectors, so the sentinels below stay
* and stop the run.
let v_sens = 0
let v_ref = 0
let v_overload = 0
alter @vs6[pwl] = [ 0 $&high 1 $&high ]
op
set point = $curplot
setplot $work
let v_sens = {$point}.v(sens)
let v_ref = {$point}.v(ref)
alter @vs6[pwl] = [ 0 0 1 0 ]
op
set point = $curplot
setplot $work
let v_overload = {$point}.v(sens) - {$point}.v(ref)
if v_sens < 0.3 | v_sens > 0.7 | v_ref < 0.3 | v_ref > 0.7
  echo "error: the operating point at code 64 failed or is out of range"
  quit 1
end
if v_overload > -5m | v_overload < -20m
  echo "error: the operating point at code 0 failed or is out of range"
  quit 1
end

* +0.5 mV on the sensor at code 64, from V = I R on its leg
let r_zero = @rsens[resistance]
let r_signal = r_zero * (1 + 0.5m / v_sens)
let input_signal = v_sens * (r_signal / r_zero) - v_ref

* overload at code 0, then code 64 and +0.5 mV from tstep on
* RSENS takes its signal value at the step, so the run stops there, the
* resistor is altered and the run resumes. The stop is deleted first,
* otherwise it fires again at once.
alter @vs6[pwl] = [ $&step_wave ]
alter rsens = $&r_zero
let t_stopped = 0
let t_last = 0
save ev_up ev_dn xdut.vint xdut.x
stop when time > $&t_step
tran 10n $&t_end 0 10n
set point = $curplot
setplot $work
let t_stopped = {$point}.time[length({$point}.time) - 1]
if t_stopped < t_step | t_stopped > t_step + 2n
  echo "error: the overload run stopped at" $&t_stopped "instead of the step"
  quit 1
end
alter rsens = $&r_signal
delete all
resume
setplot $work
let t_last = {$point}.time[length({$point}.time) - 1]
if t_last < t_end - 1n
  echo "error: the overload run ended at" $&t_last
  quit 1
end
setplot $point
wrdata overload.dat v(ev_up) v(ev_dn) v(xdut.vint) v(xdut.x)
setplot $work
destroy $point

* reference: +0.5 mV from INIT
alter @vs6[pwl] = [ 0 $&high 1 $&high ]
alter rsens = $&r_signal
let t_last = 0
save ev_up ev_dn xdut.vint xdut.x
tran 10n $&t_reference 0 10n
set point = $curplot
setplot $work
let t_last = {$point}.time[length({$point}.time) - 1]
if t_last < t_reference - 1n
  echo "error: the reference run ended at" $&t_last
  quit 1
end
setplot $point
wrdata overload_reference.dat v(ev_up) v(ev_dn) v(xdut.vint) v(xdut.x)
setplot $work
destroy $point

* one row for the post script, with a scale of its own so that wrdata
* does not print the first figure twice
set curplot = new
let row = 0
setscale row
let vdd_v = {$work}.high
let release_s = {$work}.t_release
let step_s = {$work}.t_step
let overload_input_v = {$work}.v_overload
let signal_input_v = {$work}.input_signal
wrdata overload_timing.dat vdd_v release_s step_s overload_input_v signal_input_v
.endc

.end
