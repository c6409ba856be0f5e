bobbridge sensitivity drift against 27 C and 1.2 V
* ----------------------------------------------------------------------------
* sensitivity.sp    sensitivity at the point and at 27 C, 1.2 V
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice

* Newton from zero can overshoot into NaN in the kit's MOS model, and every
* fallback of the operating point then starts from it. 10 GOhm from each node
* lets it converge, and leaks about 50 pA at X, 0.17 uV of input offset.
.option rshunt = 1e10


* ----------------------------------------------------------------------------
* Supply, reference currents and matched bridge at mid code
* ----------------------------------------------------------------------------

.param tclk = {1/16.384e6}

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

* INIT and its centring phases for the first 64 clock periods of each run
VINIT  inits   0       pwl(0 {vdd} {64*tclk} {vdd} {64*tclk+1n} 0)
VAZ    azs     0       pwl(0 {vdd} {62*tclk} {vdd} {62*tclk+1n} 0)
VPRE   pres    0       pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
RINIT  inits   init    1k
RAZ    azs     az      1k
RPRE   pres    pre     1k

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* ----------------------------------------------------------------------------
* +-0.5 mV at the point, then at 27 C and 1.2 V
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set curplot = new
set work = $curplot
let r_zero = @rsens[resistance]
let vdd_point = @vdd[dc]

* Each run ends on a count of events after the first one, which sets the
* time origin.  It takes at least 2 periods, and up to 12 while its longest
* and shortest period differ by more than 0.05 % of their mean.  Edges while
* INIT is held are not events.
set least = 2
set most = 12
set spread_limit = 5e-4
set level = 0.6
set t_init = 3.907u
set t_bound = 44u

* values leave the operating point's plot as words, since a plot-prefixed
* vector read failed after an earlier plot was destroyed
op
set point = $curplot
let probe_here = v(tprobe)
set probe_word = "$&probe_here"
setplot $work
let temp_point = $probe_word
destroy $point

* place 1 is the point, place 2 the reference
foreach place 1 2
  if $place eq 2
    * Newton from the last transient's state, a point at another temperature
    * and supply, ran into NaN at tt at 1.32 V, and so did Newton from zero at
    * 27 C and 1.2 V. The reference point is built anew at 1.2 V, supply and
    * control levels alike, and its operating point goes straight to gmin
    * stepping, which converged at all twelve points of the three corners; the
    * temperature and the sensor are set again after the reset
    alterparam vdd = 1.2
    reset
    option temp = 27
    option noopiter
  end
  alter rsens = $&r_zero
  op
  set point = $curplot
  let sens_here = v(sens)
  set sens_word = "$&sens_here"
  setplot $work
  let v_sens = $sens_word
  destroy $point

  foreach signal 500 -500
    let r_run = r_zero * (1 + $signal * 1u / v_sens)
    alter rsens = $&r_run
    if $signal gt 0
      set event = ev_up
    else
      set event = ev_dn
    end
    save ev_up ev_dn

    * Event count
    * The run pauses on each rising edge of the event line and on the
    * falling edge after it, and the loop works in the run's own plot.  The
    * steps are held to 2 ns, because at ss, -40 C and 1.08 V a 6.7 ns step
    * that ended as the track timer's inverter switched set the up latch with
    * both comparators low.
    stop when v($event) > $level
    tran 2n $t_bound 0 2n
    set point = $curplot
    let stamps = vector($most + 1) * 0
    let count = 0
    let pauses = 0
    let running = 1
    while running gt 0
      let t_last = time[length(time) - 1]
      if t_last ge $t_bound * 0.999999
        echo "error: the run at $signal uV saw" $&count "events in" $t_bound "s"
        quit 1
      end
      if pauses gt $most + 2
        echo "error: the run at $signal uV paused" $&pauses "times for" $&count "events"
        quit 1
      end

      if t_last gt $t_init
        let stamps[count] = t_last
        if count ge $least
          let shortest = stamps[1] - stamps[0]
          let longest = shortest
          let k = 1
          while k lt count
            let gap = stamps[k + 1] - stamps[k]
            if gap lt shortest
              let shortest = gap
            end
            if gap gt longest
              let longest = gap
            end
            let k = k + 1
          end
          let spread = (longest - shortest) * count / (stamps[count] - stamps[0])
          if spread le $spread_limit
            let running = 0
          end
          if count ge $most
            let running = 0
          end
        end
        let count = count + 1
      end
      let pauses = pauses + 1

      if running gt 0
        delete all
        stop when v($event) < $level
        resume
        delete all
        stop when v($event) > $level
        resume
      end
    end
    delete all
    echo "run at $signal uV:" $&count "events"
    wrdata sensitivity_p{$place}.s{$signal}.dat v(ev_up) v(ev_dn)
    setplot $work
    destroy $point
  end
end

echo "point: temp" $&temp_point "C, vdd" $&vdd_point "V"
.endc

.end
