bobbridge release of the reset capacitor in the whole channel
* ----------------------------------------------------------------------------
* release.sp    V_zero against X at each dump release
* ----------------------------------------------------------------------------

* Newton from zero can overshoot into NaN in the kit's MOS model, and every
* fallback of the operating point then starts from it. 10 GOhm from each node
* lets it converge, and leaks about 50 pA at X, 0.17 uV of input offset.
.option rshunt = 1e10

* Steps are judged against 1e-15 C and a trtol of 3, as in the conversion
* deck.  1e-14 C stops with a time step too small, and a trtol of 7 fires a
* second event about 100 ns after a real one.
.option chgtol = 1e-15 trtol = 3

* ----------------------------------------------------------------------------
* Supply, reference currents and bridge
* ----------------------------------------------------------------------------

.param tclk = {1/16.384e6}

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

* the sensor carries the mismatch and the signal
RSENS  sens    0       {r_zero * (1 + signal_v / v_sens)}
RREF   ref     0       5k

* ----------------------------------------------------------------------------
* Trim codes through 1 kOhm
* ----------------------------------------------------------------------------

VS0    cs0     0       {vdd * (floor(trim_code / 1)  - 2 * floor(trim_code / 2))}
VS1    cs1     0       {vdd * (floor(trim_code / 2)  - 2 * floor(trim_code / 4))}
VS2    cs2     0       {vdd * (floor(trim_code / 4)  - 2 * floor(trim_code / 8))}
VS3    cs3     0       {vdd * (floor(trim_code / 8)  - 2 * floor(trim_code / 16))}
VS4    cs4     0       {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
VS5    cs5     0       {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
VS6    cs6     0       {vdd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}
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

* ----------------------------------------------------------------------------
* Channel under test, INIT and its centring phases for the first 64 clock periods
* ----------------------------------------------------------------------------

VINIT  inits   0       pwl(0 {vdd} {64*tclk} {vdd} {64*tclk+1n} 0)
VAZ    azs     0       pwl(0 {vdd} {62*tclk} {vdd} {62*tclk+1n} 0)
VPRE   pres    0       pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
RINIT  inits   init    1k
RAZ    azs     az      1k
RPRE   pres    pre     1k

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* ----------------------------------------------------------------------------
* One 20 us run
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save ev_up ev_dn xdut.x xdut.vzero xdut.dmp
tran 10n 23.9u 0 10n

let n_last = length(time) - 1
let t_last = time[n_last]
if t_last < 20.19u
  echo "error: the run ended at" $&t_last
  quit 1
end
wrdata release.dat v(ev_up) v(ev_dn) v(xdut.dmp) v(xdut.vzero) v(xdut.x)
.endc

.end
