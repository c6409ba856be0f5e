bobbridge dump of the reset capacitor onto the integrator
* ----------------------------------------------------------------------------
* dump.sp    charge per event of the switched-capacitor reset
* ----------------------------------------------------------------------------

* The input is far above the OTA's offset at every corner, so each run fires
* its first event within about 2 us of the end of INIT (3.9 us). The last run drives 15 mV, about
* four times the loop's top rate.
.param signal_v = 0.6m
.param v_sens   = 0.5

* 10 GOhm from each node lets the operating point converge, as in the
* whole-channel decks.
.option rshunt = 1e10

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

RSENS  sens    0       {5k * (1 + signal_v / v_sens)}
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

* INIT with the comparators' precharge and auto-zero phases, as the
* conversion control gives them
.param tclk = {1/16.384e6}
VINIT  inits   0       pwl(0 {vdd} {64*tclk} {vdd} {64*tclk+1n} 0)
VAZ    azs     0       pwl(0 {vdd} {62*tclk} {vdd} {62*tclk+1n} 0)
VPRE   pres    0       pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
RINIT  inits   init    1k
RAZ    azs     az      1k
RPRE   pres    pre     1k

* ----------------------------------------------------------------------------
* Channel blocks, wired as in bb_channel
* ----------------------------------------------------------------------------

XBIAS  vdd 0 iref iptat vbp vbpc itail ip_ota in_ota in_int ip_cmp in_cmp
+      vzero in_thr in_dly bb_bias

XTRIMS vdd 0 vbp vbpc sens 0 ts6 ts5 ts4 ts3 ts2 ts1 ts0 bb_trimdac
XTRIMR vdd 0 vbp vbpc ref  0 tr6 tr5 tr4 tr3 tr2 tr1 tr0 bb_trimdac

XOTA   vdd 0 sens ref x vzero itail ip_ota in_ota bb_ota
XINT   vdd 0 x vint init_a in_int bb_integrator
XTHR   vdd 0 vzero vth_hi vth_lo in_thr bb_threshold
XCMPN  vdd 0 vint x cmp_up ip_cmp vzero vth_hi az_a pre_a bb_comparator_n
XCMPP  vdd 0 vint x cmp_dn in_cmp vzero vth_hi vth_lo az_a pre_a bb_comparator_p

* The probes carry every charge that bb_resetcap takes from VINT and puts
* into X.
VPROBE x    xr    0
VTRACK vint vintr 0
XRST   vdd 0 xr vintr trk tkd dmp bb_resetcap
XPHS   vdd 0 cmp_up cmp_dn in_dly init_a ev_up_a ev_dn_a rep_a trk tkd dmp bb_phase

* A copy of bb_resetcap with both switches open and the dummy on gives C_r,
* the capacitance that the plate holds through a dump, and the capacitance of
* its own X port, which the probe also feeds when X moves.
XRSTC  vdd 0 xc vc trkc tkdc dmpc bb_resetcap
VXC    xc      0       dc 0.5 ac 0
VVC    vc      0       0.5
VTRKC  trkc    0       0
VTKDC  tkdc    0       {vdd}
VDMPC  dmpc    0       0
RPLATE xrstc.a xc      1g
IPLATE 0       xrstc.a dc 0 ac 1u

XBUFI  init_a  init    vdd 0 sg13g2_buf_1
XBUFA  az_a    az      vdd 0 sg13g2_buf_1
XBUFP  pre_a   pre     vdd 0 sg13g2_buf_1
XBUFU  ev_up   ev_up_a vdd 0 sg13g2_buf_1
XBUFD  ev_dn   ev_dn_a vdd 0 sg13g2_buf_1
XBUFR  rep     rep_a   vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* One up event and one down event
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set columns = ( v(x) v(vint) v(xrst.a) v(xrst.gt) v(xrst.gd) v(dmp) v(trk) v(rep) i(vprobe) i(vtrack) v(xrst.gtd) v(xrst.vbt) v(xrst.vbtd) v(xrst.vbd) )

* plate and X-port capacitance at 1 MHz
save xrstc.a vxc#branch
ac lin 1 1e6 1e6
let c_plate = 1e-6 / (2 * pi * 1e6 * mag(v(xrstc.a)))
set c_plate = "$&c_plate"
destroy all
alter @iplate[acmag] = 0
alter @vxc[acmag] = 1
ac lin 1 1e6 1e6
let c_port = mag(i(vxc)) / (2 * pi * 1e6)
set c_port = "$&c_port"
destroy all

* up event
save x vint xrst.a xrst.gt xrst.gd xrst.vbt xrst.vbtd xrst.vbd dmp trk rep xrst.gtd vprobe#branch vtrack#branch
tran 0.1n 6.7u 0 0.5n
let t_last = time[length(time) - 1]
if t_last < 6.69u
  echo "error: the up run ended at" $&t_last
  quit 1
end
wrdata dump_up.dat $columns
let c_r = @c.xrst.xcr.c1[capacitance]
let c_int = @c.xint.xcint.c1[capacitance]
set c_r = "$&c_r"
set c_int = "$&c_int"
destroy all

* down event
alterparam signal_v = -0.6m
reset
save x vint xrst.a xrst.gt xrst.gd xrst.vbt xrst.vbtd xrst.vbd dmp trk rep xrst.gtd vprobe#branch vtrack#branch
tran 0.1n 6.7u 0 0.5n
let t_last = time[length(time) - 1]
if t_last < 6.69u
  echo "error: the down run ended at" $&t_last
  quit 1
end
wrdata dump_dn.dat $columns
destroy all

* burst far beyond the loop's top rate, so that dumps repeat
alterparam signal_v = 15m
reset
save dmp rep
tran 0.2n 4.9u 0 1n
let t_last = time[length(time) - 1]
if t_last < 4.89u
  echo "error: the burst run ended at" $&t_last
  quit 1
end
wrdata dump_burst.dat v(dmp) v(rep)
destroy all

set curplot = new
let c_r = $c_r
let c_int = $c_int
let c_plate = $c_plate
let c_port = $c_port
let row = 0
setscale row
wrdata dump_caps.dat c_r c_int c_plate c_port
.endc

.end
