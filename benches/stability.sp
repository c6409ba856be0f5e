bobbridge return ratios of the CTIA and bias loops
* ----------------------------------------------------------------------------
* stability.sp    return ratios of the CTIA and bias loops
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Loop cells with one net split for the probe
* ----------------------------------------------------------------------------

* M1's gate and MT5's gate share a net with the rest of their loop inside the
* cell, so each loop is broken in a copy of its cell. The post script fails the
* run unless each copy matches the cell line for line apart from that gate.

.subckt ctia_split VDD VSS X VINT INIT IN_INT G
XM1 VINT G VSS VSS sg13_lv_nmos w=8u l=2u ng=8 m=1
XMPL PL IN_INT VDD VDD sg13_lv_pmos w=160u l=2u ng=16 m=1
XMPLC VINT IN_INT PL VDD sg13_lv_pmos w=40u l=2u ng=8 m=1
XMPB PB IN_INT VDD VDD sg13_lv_pmos w=20u l=2u ng=2 m=1
XMPBC IN_INT IN_INT PB VDD sg13_lv_pmos w=5u l=2u ng=1 m=1
XCINT X VINT cap_cmim w=22.5u l=22.5u m=1
XCPB VINT VSS cparasitic C=60f
XCPX X VSS cparasitic C=20f
XMIN X INIT VINT VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMIP X INITB VINT VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMII1 INITB INIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMII2 INITB INIT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCW1 IN_INT VSS cparasitic C=10f
.ends ctia_split

.subckt bias_split VDD VSS IREF IPTAT VBP VBPC ITAIL IP_OTA IN_OTA IN_INT IP_CMP IN_CMP IP_THR IN_THR IN_DLY TD TG
XRREF VDD sref VSS rppd w=2u l=102.3u m=1 b=0
XMREF nref IREF sref VDD sg13_lv_pmos w=135u l=6u ng=30 m=1
XMREFC IREF VBPC nref VDD sg13_lv_pmos w=270u l=0.5u ng=270 m=1
XRVBP IREF VBP VSS rppd w=5u l=2u m=1 b=0
XMCB VBPC VBPC sref VDD sg13_lv_pmos w=2.7u l=6u ng=1 m=1
XNCB VBPC VN VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMVN nvn IREF sref VDD sg13_lv_pmos w=67.5u l=6u ng=15 m=1
XMVNC VN VBPC nvn VDD sg13_lv_pmos w=135u l=0.5u ng=135 m=1
XNVN VN VN VSS VSS sg13_lv_nmos w=10u l=10u ng=5 m=1
XNINOTA IN_OTA VN VSS VSS sg13_lv_nmos w=10u l=10u ng=5 m=1
XNININT IN_INT VN VSS VSS sg13_lv_nmos w=10u l=10u ng=5 m=1
XNINCMP IN_CMP VN VSS VSS sg13_lv_nmos w=10u l=10u ng=5 m=1
XNINTHR IN_THR VN VSS VSS sg13_lv_nmos w=10u l=10u ng=5 m=1
XNINDLY IN_DLY VN VSS VSS sg13_lv_nmos w=10u l=10u ng=5 m=1
XNIP vip VN VSS VSS sg13_lv_nmos w=4u l=10u ng=2 m=1
XMIP vip vip VDD VDD sg13_lv_pmos w=8u l=6u ng=2 m=1
XMIPOTA IP_OTA vip VDD VDD sg13_lv_pmos w=20u l=6u ng=5 m=1
XMIPCMP IP_CMP vip VDD VDD sg13_lv_pmos w=20u l=6u ng=5 m=1
XMIPTHR IP_THR vip VDD VDD sg13_lv_pmos w=20u l=6u ng=5 m=1
XMP1 IPTAT IPTAT VDD VDD sg13_lv_pmos w=1200u l=3u ng=60 m=1
XMPC np IPTAT VDD VDD sg13_lv_pmos w=120u l=3u ng=6 m=1
XNP np np VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XNPS tc np VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMT5 ts tg VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XMT4 td IPTAT ts ts sg13_lv_pmos w=700u l=3u ng=35 m=1
XNT4 td VN VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMT2 tc tc ts ts sg13_lv_pmos w=1800u l=3u ng=90 m=1
XMTO ITAIL tc VDD VDD sg13_lv_pmos w=6480u l=3u ng=324 m=1
XCT VDD tdz cap_cmim w=63u l=63u m=1
XRZ tdz td VSS rppd w=0.5u l=80u m=1 b=0
XCWVBP VBP VSS cparasitic C=50f
XCWVBPC VBPC VSS cparasitic C=50f
XCWIREF IREF VSS cparasitic C=20f
XCWIPTAT IPTAT VSS cparasitic C=20f
XCWITAIL ITAIL VSS cparasitic C=20f
XCWVN VN VSS cparasitic C=20f
XCWVIP vip VSS cparasitic C=20f
.ends bias_split

* ----------------------------------------------------------------------------
* Supply and input common mode
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}
VCM    cm      0       0.5

* ----------------------------------------------------------------------------
* CTIA loop, probed between X and the gate of M1
* ----------------------------------------------------------------------------

* Every state has its own bias, OTA, reset capacitor, threshold and
* comparators as loads. The inductor holds VINT at X for DC, as the reset
* loop does on average, and opens above 1 mHz.

* track
IREF_track   iref_track   0   10u
RIREF_track  iref_track   0   10meg
CIREF_track  iref_track   0   1p
BPTAT_track  iptat_track  0   i = 10u*(temper+273.15)/300.15
RPTAT_track  iptat_track  0   10meg
CPTAT_track  iptat_track  0   1p
RSENS_track  sens_track   cm  5k
RREF_track   ref_track    cm  5k
RINIT_track  0      init_track 1k

XBIAS_track vdd 0 iref_track iptat_track vbp_track vbpc_track itail_track ipota_track inota_track inint_track
+ ipcmp_track incmp_track vzero_track inthr_track indly_track bb_bias
XOTA_track  vdd 0 sens_track ref_track x_track vzero_track itail_track ipota_track inota_track bb_ota
XINT_track  vdd 0 x_track vint_track init_track inint_track g_track ctia_split
XRST_track  vdd 0 x_track vint_track vzero_track up_track dn_track evup_track evdn_track indly_track bb_resetcap
XTHR_track  vdd 0 vzero_track vthhi_track vthlo_track inthr_track bb_threshold
XCMPN_track vdd 0 vint_track vthhi_track up_track ipcmp_track bb_comparator_n
XCMPP_track vdd 0 vthlo_track vint_track dn_track incmp_track bb_comparator_p

LHOLD_track vint_track x_track 1e12
VPRB_track  x_track g_track dc 0 ac 1
IINJ_track  0 g_track dc 0 ac 0

* dump
IREF_dump   iref_dump   0   10u
RIREF_dump  iref_dump   0   10meg
CIREF_dump  iref_dump   0   1p
BPTAT_dump  iptat_dump  0   i = 10u*(temper+273.15)/300.15
RPTAT_dump  iptat_dump  0   10meg
CPTAT_dump  iptat_dump  0   1p
RSENS_dump  sens_dump   cm  5k
RREF_dump   ref_dump    cm  5k
RINIT_dump  0      init_dump 1k

XBIAS_dump vdd 0 iref_dump iptat_dump vbp_dump vbpc_dump itail_dump ipota_dump inota_dump inint_dump
+ ipcmp_dump incmp_dump vzero_dump inthr_dump indly_dump bb_bias
XOTA_dump  vdd 0 sens_dump ref_dump x_dump vzero_dump itail_dump ipota_dump inota_dump bb_ota
XINT_dump  vdd 0 x_dump vint_dump init_dump inint_dump g_dump ctia_split
XRST_dump  vdd 0 x_dump vint_dump vzero_dump up_dump dn_dump evup_dump evdn_dump indly_dump bb_resetcap
XTHR_dump  vdd 0 vzero_dump vthhi_dump vthlo_dump inthr_dump bb_threshold
XCMPN_dump vdd 0 vint_dump vthhi_dump up_dump ipcmp_dump bb_comparator_n
XCMPP_dump vdd 0 vthlo_dump vint_dump dn_dump incmp_dump bb_comparator_p

LHOLD_dump vint_dump x_dump 1e12
VPRB_dump  x_dump g_dump dc 0 ac 1
IINJ_dump  0 g_dump dc 0 ac 0
* The switch gates are held by the bench in their dump levels, because the
* phase generator returns to track at DC.
VTRK_dump   xrst_dump.trk   0   0
VTRKB_dump  xrst_dump.trkb  0   {vdd}
VDMP_dump   xrst_dump.dmp   0   {vdd}
VDMPB_dump  xrst_dump.dmpb  0   0

* init
IREF_init   iref_init   0   10u
RIREF_init  iref_init   0   10meg
CIREF_init  iref_init   0   1p
BPTAT_init  iptat_init  0   i = 10u*(temper+273.15)/300.15
RPTAT_init  iptat_init  0   10meg
CPTAT_init  iptat_init  0   1p
RSENS_init  sens_init   cm  5k
RREF_init   ref_init    cm  5k
RINIT_init  vdd    init_init 1k

XBIAS_init vdd 0 iref_init iptat_init vbp_init vbpc_init itail_init ipota_init inota_init inint_init
+ ipcmp_init incmp_init vzero_init inthr_init indly_init bb_bias
XOTA_init  vdd 0 sens_init ref_init x_init vzero_init itail_init ipota_init inota_init bb_ota
XINT_init  vdd 0 x_init vint_init init_init inint_init g_init ctia_split
XRST_init  vdd 0 x_init vint_init vzero_init up_init dn_init evup_init evdn_init indly_init bb_resetcap
XTHR_init  vdd 0 vzero_init vthhi_init vthlo_init inthr_init bb_threshold
XCMPN_init vdd 0 vint_init vthhi_init up_init ipcmp_init bb_comparator_n
XCMPP_init vdd 0 vthlo_init vint_init dn_init incmp_init bb_comparator_p

LHOLD_init vint_init x_init 1e12
VPRB_init  x_init g_init dc 0 ac 1
IINJ_init  0 g_init dc 0 ac 0

* ----------------------------------------------------------------------------
* T^2 tail loop of the bias, probed at the gate of MT5
* ----------------------------------------------------------------------------

IREF_tail   iref_tail   0   10u
RIREF_tail  iref_tail   0   10meg
CIREF_tail  iref_tail   0   1p
BPTAT_tail  iptat_tail  0   i = 10u*(temper+273.15)/300.15
RPTAT_tail  iptat_tail  0   10meg
CPTAT_tail  iptat_tail  0   1p
RSENS_tail  sens_tail   cm  5k
RREF_tail   ref_tail    cm  5k
RINIT_tail  0           init_tail 1k

XBIAS_tail vdd 0 iref_tail iptat_tail vbp_tail vbpc_tail itail_tail ipota_tail inota_tail inint_tail
+ ipcmp_tail incmp_tail vzero_tail inthr_tail indly_tail td_tail tg_tail bias_split
XOTA_tail  vdd 0 sens_tail ref_tail x_tail vzero_tail itail_tail ipota_tail inota_tail bb_ota
XINT_tail  vdd 0 x_tail vint_tail init_tail inint_tail bb_integrator
XTHR_tail  vdd 0 vzero_tail vthhi_tail vthlo_tail inthr_tail bb_threshold
LHOLD_tail vint_tail x_tail 1e12

VPRB_tail  td_tail tg_tail dc 0 ac 1
IINJ_tail  0 tg_tail dc 0 ac 0

* ----------------------------------------------------------------------------
* Operating point, then voltage and current injection
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]

op
let bad = 0
foreach state track dump init tail
  let level_x = v(x_{$state})
  let level_vint = v(vint_{$state})
  echo "$state X at" $&level_x "VINT at" $&level_vint
  if abs(level_x - level_vint) > 1m | level_x < 0.2 | level_x > high - 0.2
    echo "error: $state has X outside its integrating range"
    let bad = 1
  end
end
if v(up_track) > high/2 | v(dn_track) > high/2 | v(xrst_track.trk) < high/2 | v(xrst_track.dmp) > high/2
  echo "error: the track state is not quiescent"
  let bad = 1
end
if bad > 0
  quit 1
end
destroy

* voltage injection
ac dec 20 1 10g
if length(frequency) < 200
  echo "error: the voltage-injection sweep stopped early"
  quit 1
end
foreach state track dump init
  let tv_{$state} = -v(x_{$state}) / v(g_{$state})
end
let tv_tail = -v(td_tail) / v(tg_tail)

* current injection
foreach state track dump init tail
  alter vprb_{$state} acmag = 0
  alter iinj_{$state} acmag = 1
end
ac dec 20 1 10g
if length(frequency) < 200
  echo "error: the current-injection sweep stopped early"
  quit 1
end
foreach state track dump init tail
  let ti_{$state} = -i(vprb_{$state}) / (i(vprb_{$state}) + 1)
  let tv_{$state} = ac1.tv_{$state}
  let {$state}_tv_re = real(tv_{$state})
  let {$state}_tv_im = imag(tv_{$state})
  let {$state}_ti_re = real(ti_{$state})
  let {$state}_ti_im = imag(ti_{$state})
end
wrdata stability.dat track_tv_re track_tv_im track_ti_re track_ti_im dump_tv_re dump_tv_im dump_ti_re dump_ti_im init_tv_re init_tv_im init_ti_re init_ti_im tail_tv_re tail_tv_im tail_ti_re tail_ti_im
.endc

.end
