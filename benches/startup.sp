bobbridge start-up of the bias and thresholds from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    bias and threshold start-up from zero
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice

.param tramp = 10u

* ----------------------------------------------------------------------------
* Supply ramp, reference currents and bridge
* ----------------------------------------------------------------------------

VDD    vdd     0       pwl(0 0 {tramp} {vdd})

* An ideal sink would pull its node far below ground while VDD is still low,
* so each reference sink gets the compliance of a transistor sink (about
* 0.1 V). Above that it carries its full current.
BREF   iref    0       i = 10u*tanh(max(v(iref), 0)/25m)
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15*tanh(max(v(iptat), 0)/25m)
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

VRET   ret     0       0
RSENS  sens    ret     5k
RREF   ref     ret     5k

* ----------------------------------------------------------------------------
* Mid code 64 and INIT, AZ and PRE, through 1 kOhm from the ramped supply
* ----------------------------------------------------------------------------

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
RINIT  vdd     init    1k
RAZ    vdd     az      1k
RPRE   vdd     pre     1k

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* ----------------------------------------------------------------------------
* Ramp from every node at zero
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

save vdd xdut.vzero xdut.vth_hi xdut.vth_lo xdut.x xdut.itail vdd#branch
tran 10n 200u 0 20n uic
if length(time) < 100
  echo "error: the transient stopped early"
  quit 1
end
let n_last = length(time) - 1
let t_last = time[n_last]
if t_last < 199.9u
  echo "error: the transient ended at" $&t_last
  quit 1
end

let vq_hi = v(xdut.vth_hi) - v(xdut.vzero)
let vq_lo = v(xdut.vzero) - v(xdut.vth_lo)
let supply = -i(vdd)
let ramp = v(vdd)
wrdata startup.dat vq_hi vq_lo supply ramp
.endc

.end
