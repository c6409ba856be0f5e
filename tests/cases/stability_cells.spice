.subckt bb_integrator VDD VSS X VINT INIT IN_INT
XM1 VINT X VSS VSS sg13_lv_nmos w=8u l=2u ng=8 m=1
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
.ends

.subckt bb_bias VDD VSS IREF IPTAT VBP VBPC ITAIL IP_OTA IN_OTA IN_INT IP_CMP IN_CMP IP_THR IN_THR IN_DLY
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
XMT5 ts td VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 m=1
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
.ends
