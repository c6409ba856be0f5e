bobbridge loop gain of the CTIA and the bias loops
* ----------------------------------------------------------------------------
* stability.sp    return ratios of the CTIA and bias loops
* ----------------------------------------------------------------------------

.include spice/bb_channel.spice


* ----------------------------------------------------------------------------
* Channel with its bench sources, INIT through 1 kOhm from level
* ----------------------------------------------------------------------------

.subckt loop_channel vdd level

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

VRET   ret     0       0
RSENS  sens    ret     5k
RREF   ref     ret     5k

* mid code 64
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

RINIT  level   init    1k

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn bb_channel

.ends loop_channel

* ----------------------------------------------------------------------------
* Supply and test signal
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}
VAC    drive   0       dc 0 ac 1

* ----------------------------------------------------------------------------
* CTIA loop, two copies per state
* ----------------------------------------------------------------------------

* The loop X -> M1 -> VINT -> CINT -> X cannot be cut, so each state gets two
* identical channels. One has X driven and gives A = v(vint)/v(x), the other
* has VINT driven and gives beta = v(x)/v(vint), and T = -A*beta. This is
* exact when X and VINT are coupled only through CINT, the gm and Cgd of M1
* and the INIT switch, with every other block loading one node or the other.
* The inductor holds VINT at X for DC, as INIT would, and the 1 F capacitor
* carries the drive without moving the operating point.

XTRACKX vdd 0   loop_channel
XTRACKV vdd 0   loop_channel
XDUMPX  vdd 0   loop_channel
XDUMPV  vdd 0   loop_channel
XINITX  vdd vdd loop_channel
XINITV  vdd vdd loop_channel

LTRACKX xtrackx.xdut.vint xtrackx.xdut.x    1e12
CTRACKX drive             xtrackx.xdut.x    1
LTRACKV xtrackv.xdut.vint xtrackv.xdut.x    1e12
CTRACKV drive             xtrackv.xdut.vint 1
LDUMPX  xdumpx.xdut.vint  xdumpx.xdut.x     1e12
CDUMPX  drive             xdumpx.xdut.x     1
LDUMPV  xdumpv.xdut.vint  xdumpv.xdut.x     1e12
CDUMPV  drive             xdumpv.xdut.vint  1
LINITX  xinitx.xdut.vint  xinitx.xdut.x     1e12
CINITX  drive             xinitx.xdut.x     1
LINITV  xinitv.xdut.vint  xinitv.xdut.x     1e12
CINITV  drive             xinitv.xdut.vint  1

* Dump state: bb_resetcap holds its switches in track at DC, so C_r is placed
* on X by the bench through a transmission gate sized as the dump switch.
XDXN    xdumpx.xdut.x vdd  dumpx_a 0   sg13_lv_nmos w=2u l=0.13u ng=1
XDXP    xdumpx.xdut.x 0    dumpx_a vdd sg13_lv_pmos w=4u l=0.13u ng=1
XDXC    dumpx_a 0          cap_cmim w=22.5u l=22.5u
XDVN    xdumpv.xdut.x vdd  dumpv_a 0   sg13_lv_nmos w=2u l=0.13u ng=1
XDVP    xdumpv.xdut.x 0    dumpv_a vdd sg13_lv_pmos w=4u l=0.13u ng=1
XDVC    dumpv_a 0          cap_cmim w=22.5u l=22.5u

* ----------------------------------------------------------------------------
* Bias loops, INIT asserted
* ----------------------------------------------------------------------------

* bb_bias holds these loops, each taken between one pair of nodes:
*   tail      td -> MT5 -> ts -> MT4 -> td (translinear T^2 tail)
*   diode     IREF -> MREF -> nref -> MREFC -> IREF (cascoded diode)
*   cascode   VBPC -> MVNC -> VN -> NCB -> VBPC (cascode gate bias)
*   mirror    IREF -> MVN -> VN -> NCB -> VBPC -> MREFC -> IREF
* The diode and cascode loops are measured with VBPC and IREF held at AC
* ground, and the mirror loop with both of them closed, so the three return
* ratios factor the determinant of the reference branch. Every other
* feedback in the block is a single diode-connected device.

XTAILD  vdd vdd loop_channel
XTAILS  vdd vdd loop_channel
XDIODEI vdd vdd loop_channel
XDIODEN vdd vdd loop_channel
XCASCB  vdd vdd loop_channel
XCASCN  vdd vdd loop_channel
XMIRRI  vdd vdd loop_channel
XMIRRB  vdd vdd loop_channel

CTAILD  drive xtaild.xdut.xbias.td   1
CTAILS  drive xtails.xdut.xbias.ts   1
CDIODEI drive xdiodei.iref           1
CDIODEN drive xdioden.xdut.xbias.nref 1
CCASCB  drive xcascb.xdut.vbpc       1
CCASCN  drive xcascn.xdut.xbias.vn   1
CMIRRI  drive xmirri.iref            1
CMIRRB  drive xmirrb.xdut.vbpc       1

CKDIODEI xdiodei.xdut.vbpc 0 1
CKDIODEN xdioden.xdut.vbpc 0 1
CKCASCB  xcascb.iref       0 1
CKCASCN  xcascn.iref       0 1

* ----------------------------------------------------------------------------
* Operating point check, then the sweep
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]

op
let bad = 0
foreach copy xtrackx xtrackv xdumpx xdumpv
  let cmp_up = v({$copy}.xdut.cmp_up)
  let cmp_dn = v({$copy}.xdut.cmp_dn)
  let track = v({$copy}.xdut.xrst.trk)
  let dump = v({$copy}.xdut.xrst.dmp)
  if cmp_up > high/2 | cmp_dn > high/2 | track < high/2 | dump > high/2
    echo "error: $copy is not in its quiescent track state"
    let bad = 1
  end
end
foreach copy xtrackx xtrackv xdumpx xdumpv xinitx xinitv xtaild xtails xdiodei xdioden xcascb xcascn xmirri xmirrb
  let level_x = v({$copy}.xdut.x)
  let level_vint = v({$copy}.xdut.vint)
  if abs(level_x - level_vint) > 1m | level_x < 0.2 | level_x > high - 0.2
    echo "error: $copy has X at" $&level_x "and VINT at" $&level_vint
    let bad = 1
  end
end
let level_x = v(xtrackx.xdut.x)
let level_hi = v(xtrackx.xdut.vth_hi)
let level_lo = v(xtrackx.xdut.vth_lo)
echo "X at" $&level_x "  VTH_HI at" $&level_hi "  VTH_LO at" $&level_lo
if bad > 0
  quit 1
end
destroy

ac dec 20 1 10g
if length(frequency) < 200
  echo "error: the AC sweep stopped early"
  quit 1
end

let t_track = -v(xtrackx.xdut.vint)/v(xtrackx.xdut.x) * v(xtrackv.xdut.x)/v(xtrackv.xdut.vint)
let t_dump  = -v(xdumpx.xdut.vint)/v(xdumpx.xdut.x) * v(xdumpv.xdut.x)/v(xdumpv.xdut.vint)
let t_init  = -v(xinitx.xdut.vint)/v(xinitx.xdut.x) * v(xinitv.xdut.x)/v(xinitv.xdut.vint)
let t_tail  = -v(xtaild.xdut.xbias.ts)/v(xtaild.xdut.xbias.td) * v(xtails.xdut.xbias.td)/v(xtails.xdut.xbias.ts)
let t_diode = -v(xdiodei.xdut.xbias.nref)/v(xdiodei.iref) * v(xdioden.iref)/v(xdioden.xdut.xbias.nref)
let t_cascode = -v(xcascb.xdut.xbias.vn)/v(xcascb.xdut.vbpc) * v(xcascn.xdut.vbpc)/v(xcascn.xdut.xbias.vn)
let t_mirror = -v(xmirri.xdut.vbpc)/v(xmirri.iref) * v(xmirrb.iref)/v(xmirrb.xdut.vbpc)

let track_re   = real(t_track)
let track_im   = imag(t_track)
let dump_re    = real(t_dump)
let dump_im    = imag(t_dump)
let init_re    = real(t_init)
let init_im    = imag(t_init)
let tail_re    = real(t_tail)
let tail_im    = imag(t_tail)
let diode_re   = real(t_diode)
let diode_im   = imag(t_diode)
let cascode_re = real(t_cascode)
let cascode_im = imag(t_cascode)
let mirror_re  = real(t_mirror)
let mirror_im  = imag(t_mirror)
wrdata stability.dat track_re track_im dump_re dump_im init_re init_im tail_re tail_im diode_re diode_im cascode_re cascode_im mirror_re mirror_im
.endc

.end
