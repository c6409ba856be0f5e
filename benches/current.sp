bobbridge channel supply current while converting
* ----------------------------------------------------------------------------
* current.sp    supply current of a converting channel
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice

.param tclk = {1/16.384e6}

* Newton from zero can overshoot into NaN in the kit's MOS model, and every
* fallback of the operating point then starts from it. 10 GOhm from each node
* lets it converge, and leaks about 50 pA at X, 0.17 uV of input offset.
.option rshunt = 1e10


* ----------------------------------------------------------------------------
* Supply, reference currents and matched bridge at mid code
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

RSENS  sens    0       {5k*(1+0.7m/0.5)}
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
* Converting at about +0.7 mV
* ----------------------------------------------------------------------------

.control
save vdd#branch v(sens) v(ref) ev_up ev_dn
tran 10n 30u 0 10n
let n_last = length(time) - 1
let t_last = time[n_last]
if t_last < 29.99u
  echo "error: the run ended at" $&t_last
  quit 1
end

meas tran third_up when v(ev_up)=0.6 rise=3
let supply = -i(vdd)
let bridge = v(sens) / @rsens[resistance] + v(ref) / @rref[resistance]
meas tran supply_avg avg supply from=2u to=30u
meas tran bridge_avg avg bridge from=2u to=30u
let idd = 1e6 * (supply_avg - bridge_avg)
let bridge_ua = 1e6 * bridge_avg
echo "idd_ua = $&idd"
echo "bridge_ua = $&bridge_ua"

* Idle current from the transient while INIT and AZ are held and PRE has
* ended (1.5 to 3.5 us), since a failed operating point can silently become a
* transient one; the event lines must stay low while INIT is held.
meas tran supply_init avg supply from=1.5u to=3.5u
meas tran bridge_init avg bridge from=1.5u to=3.5u
meas tran up_init max v(ev_up) from=1.5u to=3.5u
meas tran dn_init max v(ev_dn) from=1.5u to=3.5u
let idd_init = 1e6 * (supply_init - bridge_init)
let events_init = (up_init + dn_init + abs(up_init - dn_init)) / 2
echo "idd_init_ua = $&idd_init"
echo "event_init_v = $&events_init"
.endc

.end
