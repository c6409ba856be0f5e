bobbridge window centring after INIT, both thresholds measured from X
* ----------------------------------------------------------------------------
* centring.sp    effective thresholds of both comparators from X
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice

.param tclk  = {1/16.384e6}
.param tup   = {64 * tclk + 100n}
.param fast  = 0.37e6
.param slow  = 0.02e6
.param kff   = 2.7e-9
.param settle = 400n
.param knull = 5e6

* ----------------------------------------------------------------------------
* Supply, reference currents and trim at mid code
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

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

* ----------------------------------------------------------------------------
* INIT as the conversion control gives it, with its two centring phases
* ----------------------------------------------------------------------------

VINIT  inits   0       pwl(0 {vdd} {64*tclk} {vdd} {64*tclk+1n} 0)
VAZ    azs     0       pwl(0 {vdd} {62*tclk} {vdd} {62*tclk+1n} 0)
VPRE   pres    0       pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
RINIT  inits   init    1k
RAZ    azs     az      1k
RPRE   pres    pre     1k

* ----------------------------------------------------------------------------
* Bridge signal that ramps VINT fast, then slowly over the last millivolts
* ----------------------------------------------------------------------------

* The signal drives the sensor through its own 5 kOhm. During INIT an
* integral term nulls the current through the INIT switch, which is the OTA's
* offset, and then holds. After INIT the signal sets a slope that falls with
* the distance to the window, so that VINT approaches each threshold fast and
* crosses it at the floor slope; the input's own pole of about 200 ns never
* carries the fast slope into the crossing. After the first up event the
* signal waits 200 ns and then drives VINT down.
.func approach(distance) {kff * max(slow, min(fast, distance / settle))}

RSENS  sens    sb      5k
RREF   ref     0       5k

BFLAG  0       flag    i = 10u * (v(ev_up) > {vdd/2} ? 1 : 0) * (v(flag) < 1 ? 1 : 0)
CFLAG  flag    0       1p
RFLAG  flag    0       1t
BTURN  0       turn    i = 1u * (v(flag) > 0.5 ? 1 : 0)
CTURN  turn    0       1p
RTURN  turn    0       1t

* The INIT switch has about 40 times its resistance at -40 C, so the integral
* gain is cut there to keep the null loop stable.
BNULL  0       null    i = 1p * knull * (temper < 0 ? 0.03 : 1) * (time < {64 * tclk} ? 1 : 0)
+                          * (v(xdut.x) - v(xdut.vint))
CNULL  null    0       1p
RNULL  null    0       1t

BQ     q       0       v = v(xdut.vth_hi) - v(xdut.vzero)
BSIG   sb      0       v = v(null)
+                          + (v(flag) < 0.5 ? 1 : 0) * (time > {tup} ? 1 : 0)
+                            * approach(v(q) - v(xdut.vint) + v(xdut.x))
+                          - (v(flag) < 0.5 ? 0 : 1) * (v(turn) > 0.2 ? 1 : 0)
+                            * approach(v(q) + v(xdut.vint) - v(xdut.x))

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* ----------------------------------------------------------------------------
* INIT, one up event and one down event
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save xdut.vint xdut.x xdut.vth_hi xdut.vzero xdut.cmp_up xdut.cmp_dn ev_up ev_dn flag
tran 1n 10u 0 2n
let error = v(xdut.vint) - v(xdut.x)
let window = v(xdut.vth_hi) - v(xdut.vzero)
wrdata centring.dat error v(xdut.x) window v(xdut.cmp_up) v(xdut.cmp_dn)
.endc

.end
