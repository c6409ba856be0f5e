v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_resetcap.sch    reset capacitor with boosted track and dump switches} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VINT}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=TRK}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=TKD}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=DMP}
T {reset capacitor, top plate A} 0 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -140 0 0 {name=CR model=cap_cmim w=22.8u l=22.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -170 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 -110 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {equal to CINT, bottom plate on VSS keeps VZERO quiet} 40 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 240 -140 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 -170 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -110 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {wire from the switch to X} 280 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 -140 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 480 -170 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 480 -110 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {wire of the top plate} 520 -100 0 0 0.15 0.15 {}
T {track switch A-VINT with its dummy on A} 0 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=GT}
C {lab_pin.sym} 20 150 0 1 {name=l9 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 20 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {about 3 kOhm at ss, -40 C and 1.08 V with the boosted gate} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=TD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 120 0 0 {name=l12 sig_type=std_logic lab=GTD}
C {lab_pin.sym} 260 150 0 1 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {half of TN, takes back its channel charge on A} 280 160 0 0 0.15 0.15 {}
T {dump switch A-X with its series resistor} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=RD w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 350 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 410 0 1 {name=l16 sig_type=std_logic lab=DR}
T {6.5 kOhm sets the dump time constant and limits the current into X} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 380 0 0 {name=DN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 350 0 1 {name=l17 sig_type=std_logic lab=DR}
C {lab_pin.sym} 220 380 0 0 {name=l18 sig_type=std_logic lab=GD}
C {lab_pin.sym} 260 410 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 260 380 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {about 2 kOhm at ss, -40 C and 1.08 V, small against RD} 280 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 380 0 0 {name=DP l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 460 380 0 0 {name=l22 sig_type=std_logic lab=GDB}
C {lab_pin.sym} 500 410 0 1 {name=l23 sig_type=std_logic lab=DR}
C {lab_pin.sym} 500 380 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {its overlap and channel charge cancel those of DN on DR} 520 420 0 0 0.15 0.15 {}
T {track gate drive} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=GTE1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l25 sig_type=std_logic lab=GT_e1}
C {lab_pin.sym} -20 640 0 0 {name=l26 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum logic, four stages of delay} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 640 0 0 {name=GTE1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 640 0 0 {name=l30 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 260 670 0 1 {name=l31 sig_type=std_logic lab=GT_e1}
C {lab_pin.sym} 260 640 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=GTE2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l33 sig_type=std_logic lab=GT_e2}
C {lab_pin.sym} 460 640 0 0 {name=l34 sig_type=std_logic lab=GT_e1}
C {lab_pin.sym} 500 670 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=GTE2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 640 0 0 {name=l38 sig_type=std_logic lab=GT_e1}
C {lab_pin.sym} 740 670 0 1 {name=l39 sig_type=std_logic lab=GT_e2}
C {lab_pin.sym} 740 640 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 640 0 0 {name=GTE3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l41 sig_type=std_logic lab=GT_e3}
C {lab_pin.sym} 940 640 0 0 {name=l42 sig_type=std_logic lab=GT_e2}
C {lab_pin.sym} 980 670 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 640 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=GTE3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l46 sig_type=std_logic lab=GT_e2}
C {lab_pin.sym} 1220 670 0 1 {name=l47 sig_type=std_logic lab=GT_e3}
C {lab_pin.sym} 1220 640 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=GTE4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l49 sig_type=std_logic lab=GT_e4}
C {lab_pin.sym} 1420 640 0 0 {name=l50 sig_type=std_logic lab=GT_e3}
C {lab_pin.sym} 1460 670 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=GTE4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 640 0 0 {name=l54 sig_type=std_logic lab=GT_e3}
C {lab_pin.sym} 1700 670 0 1 {name=l55 sig_type=std_logic lab=GT_e4}
C {lab_pin.sym} 1700 640 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 640 0 0 {name=GTSPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 610 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 640 0 0 {name=l58 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1940 670 0 1 {name=l59 sig_type=std_logic lab=GTS_m}
C {lab_pin.sym} 1940 640 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {gate rises before the kick, falls after it} 1960 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 640 0 0 {name=GTSPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 610 0 1 {name=l61 sig_type=std_logic lab=GTS_m}
C {lab_pin.sym} 2140 640 0 0 {name=l62 sig_type=std_logic lab=GT_e4}
C {lab_pin.sym} 2180 670 0 1 {name=l63 sig_type=std_logic lab=GT_s}
C {lab_pin.sym} 2180 640 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=GTSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l65 sig_type=std_logic lab=GT_s}
C {lab_pin.sym} -20 840 0 0 {name=l66 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 870 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 840 0 0 {name=GTSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 810 0 1 {name=l69 sig_type=std_logic lab=GT_s}
C {lab_pin.sym} 220 840 0 0 {name=l70 sig_type=std_logic lab=GT_e4}
C {lab_pin.sym} 260 870 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 840 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 840 0 0 {name=GTKPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 840 0 0 {name=l74 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 500 870 0 1 {name=l75 sig_type=std_logic lab=GT_kb}
C {lab_pin.sym} 500 840 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {kick rises last and falls first} 520 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 840 0 0 {name=GTKPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 840 0 0 {name=l78 sig_type=std_logic lab=GT_e4}
C {lab_pin.sym} 740 870 0 1 {name=l79 sig_type=std_logic lab=GT_kb}
C {lab_pin.sym} 740 840 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=GTKNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l81 sig_type=std_logic lab=GT_kb}
C {lab_pin.sym} 940 840 0 0 {name=l82 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 980 870 0 1 {name=l83 sig_type=std_logic lab=GTK_m}
C {lab_pin.sym} 980 840 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=GTKNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l85 sig_type=std_logic lab=GTK_m}
C {lab_pin.sym} 1180 840 0 0 {name=l86 sig_type=std_logic lab=GT_e4}
C {lab_pin.sym} 1220 870 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 840 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 840 0 0 {name=GTKIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 1 {name=l89 sig_type=std_logic lab=GT_k}
C {lab_pin.sym} 1420 840 0 0 {name=l90 sig_type=std_logic lab=GT_kb}
C {lab_pin.sym} 1460 870 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 840 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {drives CB} 1480 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 840 0 0 {name=GTKIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 840 0 0 {name=l94 sig_type=std_logic lab=GT_kb}
C {lab_pin.sym} 1700 870 0 1 {name=l95 sig_type=std_logic lab=GT_k}
C {lab_pin.sym} 1700 840 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 840 0 0 {name=GTPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 810 0 1 {name=l97 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1900 840 0 0 {name=l98 sig_type=std_logic lab=GT_s}
C {lab_pin.sym} 1940 870 0 1 {name=l99 sig_type=std_logic lab=GT}
C {lab_pin.sym} 1940 840 0 1 {name=l100 sig_type=std_logic lab=VBT}
T {well on the boosted rail, never below its drain} 1960 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 840 0 0 {name=GTND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 810 0 1 {name=l101 sig_type=std_logic lab=GT}
C {lab_pin.sym} 2140 840 0 0 {name=l102 sig_type=std_logic lab=GT_s}
C {lab_pin.sym} 2180 870 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 840 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=GTPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l105 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 1040 0 0 {name=l106 sig_type=std_logic lab=GT}
C {lab_pin.sym} 20 1070 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l108 sig_type=std_logic lab=VBT}
T {recharges the rail to VDD while the switch is off} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1040 0 0 {name=GTCB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1010 0 1 {name=l109 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 240 1070 0 1 {name=l110 sig_type=std_logic lab=GT_k}
T {kick of about 0.18 VDD with CL and the parasitics} 280 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1040 0 0 {name=GTCL model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1010 0 1 {name=l111 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 480 1070 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {holds the rail under 1.6 V at 1.32 V} 520 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 1040 0 0 {name=GTCW model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l113 sig_type=std_logic lab=GT}
C {lab_pin.sym} 720 1070 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {wire to the switch gate} 760 1080 0 0 0.15 0.15 {}
T {track dummy gate drive} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=GTDE1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l115 sig_type=std_logic lab=GTD_e1}
C {lab_pin.sym} -20 1300 0 0 {name=l116 sig_type=std_logic lab=TKD}
C {lab_pin.sym} 20 1330 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {minimum logic, four stages of delay} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1300 0 0 {name=GTDE1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1300 0 0 {name=l120 sig_type=std_logic lab=TKD}
C {lab_pin.sym} 260 1330 0 1 {name=l121 sig_type=std_logic lab=GTD_e1}
C {lab_pin.sym} 260 1300 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1300 0 0 {name=GTDE2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l123 sig_type=std_logic lab=GTD_e2}
C {lab_pin.sym} 460 1300 0 0 {name=l124 sig_type=std_logic lab=GTD_e1}
C {lab_pin.sym} 500 1330 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1300 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=GTDE2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1300 0 0 {name=l128 sig_type=std_logic lab=GTD_e1}
C {lab_pin.sym} 740 1330 0 1 {name=l129 sig_type=std_logic lab=GTD_e2}
C {lab_pin.sym} 740 1300 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=GTDE3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l131 sig_type=std_logic lab=GTD_e3}
C {lab_pin.sym} 940 1300 0 0 {name=l132 sig_type=std_logic lab=GTD_e2}
C {lab_pin.sym} 980 1330 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=GTDE3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l136 sig_type=std_logic lab=GTD_e2}
C {lab_pin.sym} 1220 1330 0 1 {name=l137 sig_type=std_logic lab=GTD_e3}
C {lab_pin.sym} 1220 1300 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=GTDE4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l139 sig_type=std_logic lab=GTD_e4}
C {lab_pin.sym} 1420 1300 0 0 {name=l140 sig_type=std_logic lab=GTD_e3}
C {lab_pin.sym} 1460 1330 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1300 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=GTDE4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1300 0 0 {name=l144 sig_type=std_logic lab=GTD_e3}
C {lab_pin.sym} 1700 1330 0 1 {name=l145 sig_type=std_logic lab=GTD_e4}
C {lab_pin.sym} 1700 1300 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1300 0 0 {name=GTDSPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 1300 0 0 {name=l148 sig_type=std_logic lab=TKD}
C {lab_pin.sym} 1940 1330 0 1 {name=l149 sig_type=std_logic lab=GTDS_m}
C {lab_pin.sym} 1940 1300 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {gate rises before the kick, falls after it} 1960 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1300 0 0 {name=GTDSPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 1 {name=l151 sig_type=std_logic lab=GTDS_m}
C {lab_pin.sym} 2140 1300 0 0 {name=l152 sig_type=std_logic lab=GTD_e4}
C {lab_pin.sym} 2180 1330 0 1 {name=l153 sig_type=std_logic lab=GTD_s}
C {lab_pin.sym} 2180 1300 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=GTDSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l155 sig_type=std_logic lab=GTD_s}
C {lab_pin.sym} -20 1500 0 0 {name=l156 sig_type=std_logic lab=TKD}
C {lab_pin.sym} 20 1530 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1500 0 0 {name=GTDSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l159 sig_type=std_logic lab=GTD_s}
C {lab_pin.sym} 220 1500 0 0 {name=l160 sig_type=std_logic lab=GTD_e4}
C {lab_pin.sym} 260 1530 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1500 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1500 0 0 {name=GTDKPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1500 0 0 {name=l164 sig_type=std_logic lab=TKD}
C {lab_pin.sym} 500 1530 0 1 {name=l165 sig_type=std_logic lab=GTD_kb}
C {lab_pin.sym} 500 1500 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {kick rises last and falls first} 520 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=GTDKPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1500 0 0 {name=l168 sig_type=std_logic lab=GTD_e4}
C {lab_pin.sym} 740 1530 0 1 {name=l169 sig_type=std_logic lab=GTD_kb}
C {lab_pin.sym} 740 1500 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1500 0 0 {name=GTDKNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l171 sig_type=std_logic lab=GTD_kb}
C {lab_pin.sym} 940 1500 0 0 {name=l172 sig_type=std_logic lab=TKD}
C {lab_pin.sym} 980 1530 0 1 {name=l173 sig_type=std_logic lab=GTDK_m}
C {lab_pin.sym} 980 1500 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=GTDKNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l175 sig_type=std_logic lab=GTDK_m}
C {lab_pin.sym} 1180 1500 0 0 {name=l176 sig_type=std_logic lab=GTD_e4}
C {lab_pin.sym} 1220 1530 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=GTDKIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l179 sig_type=std_logic lab=GTD_k}
C {lab_pin.sym} 1420 1500 0 0 {name=l180 sig_type=std_logic lab=GTD_kb}
C {lab_pin.sym} 1460 1530 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1500 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {drives CB} 1480 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1500 0 0 {name=GTDKIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1500 0 0 {name=l184 sig_type=std_logic lab=GTD_kb}
C {lab_pin.sym} 1700 1530 0 1 {name=l185 sig_type=std_logic lab=GTD_k}
C {lab_pin.sym} 1700 1500 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1500 0 0 {name=GTDPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1470 0 1 {name=l187 sig_type=std_logic lab=VBTD}
C {lab_pin.sym} 1900 1500 0 0 {name=l188 sig_type=std_logic lab=GTD_s}
C {lab_pin.sym} 1940 1530 0 1 {name=l189 sig_type=std_logic lab=GTD}
C {lab_pin.sym} 1940 1500 0 1 {name=l190 sig_type=std_logic lab=VBTD}
T {well on the boosted rail, never below its drain} 1960 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1500 0 0 {name=GTDND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 1 {name=l191 sig_type=std_logic lab=GTD}
C {lab_pin.sym} 2140 1500 0 0 {name=l192 sig_type=std_logic lab=GTD_s}
C {lab_pin.sym} 2180 1530 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1500 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=GTDPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l195 sig_type=std_logic lab=VBTD}
C {lab_pin.sym} -20 1700 0 0 {name=l196 sig_type=std_logic lab=GTD}
C {lab_pin.sym} 20 1730 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1700 0 1 {name=l198 sig_type=std_logic lab=VBTD}
T {recharges the rail to VDD while the switch is off} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1700 0 0 {name=GTDCB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1670 0 1 {name=l199 sig_type=std_logic lab=VBTD}
C {lab_pin.sym} 240 1730 0 1 {name=l200 sig_type=std_logic lab=GTD_k}
T {kick of about 0.18 VDD with CL and the parasitics} 280 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1700 0 0 {name=GTDCL model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1670 0 1 {name=l201 sig_type=std_logic lab=VBTD}
C {lab_pin.sym} 480 1730 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {holds the rail under 1.6 V at 1.32 V} 520 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 1700 0 0 {name=GTDCW model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l203 sig_type=std_logic lab=GTD}
C {lab_pin.sym} 720 1730 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {wire to the switch gate} 760 1740 0 0 0.15 0.15 {}
T {dump gate drive} 0 1870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=GDE1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l205 sig_type=std_logic lab=GD_e1}
C {lab_pin.sym} -20 1960 0 0 {name=l206 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 20 1990 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1960 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {minimum logic, four stages of delay} 40 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1960 0 0 {name=GDE1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1930 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1960 0 0 {name=l210 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 260 1990 0 1 {name=l211 sig_type=std_logic lab=GD_e1}
C {lab_pin.sym} 260 1960 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1960 0 0 {name=GDE2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 1 {name=l213 sig_type=std_logic lab=GD_e2}
C {lab_pin.sym} 460 1960 0 0 {name=l214 sig_type=std_logic lab=GD_e1}
C {lab_pin.sym} 500 1990 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1960 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1960 0 0 {name=GDE2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1930 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1960 0 0 {name=l218 sig_type=std_logic lab=GD_e1}
C {lab_pin.sym} 740 1990 0 1 {name=l219 sig_type=std_logic lab=GD_e2}
C {lab_pin.sym} 740 1960 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1960 0 0 {name=GDE3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 1 {name=l221 sig_type=std_logic lab=GD_e3}
C {lab_pin.sym} 940 1960 0 0 {name=l222 sig_type=std_logic lab=GD_e2}
C {lab_pin.sym} 980 1990 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1960 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1960 0 0 {name=GDE3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1960 0 0 {name=l226 sig_type=std_logic lab=GD_e2}
C {lab_pin.sym} 1220 1990 0 1 {name=l227 sig_type=std_logic lab=GD_e3}
C {lab_pin.sym} 1220 1960 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1960 0 0 {name=GDE4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1930 0 1 {name=l229 sig_type=std_logic lab=GD_e4}
C {lab_pin.sym} 1420 1960 0 0 {name=l230 sig_type=std_logic lab=GD_e3}
C {lab_pin.sym} 1460 1990 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1960 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1960 0 0 {name=GDE4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1960 0 0 {name=l234 sig_type=std_logic lab=GD_e3}
C {lab_pin.sym} 1700 1990 0 1 {name=l235 sig_type=std_logic lab=GD_e4}
C {lab_pin.sym} 1700 1960 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1960 0 0 {name=GDSPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1930 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 1960 0 0 {name=l238 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 1940 1990 0 1 {name=l239 sig_type=std_logic lab=GDS_m}
C {lab_pin.sym} 1940 1960 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {gate rises before the kick, falls after it} 1960 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1960 0 0 {name=GDSPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1930 0 1 {name=l241 sig_type=std_logic lab=GDS_m}
C {lab_pin.sym} 2140 1960 0 0 {name=l242 sig_type=std_logic lab=GD_e4}
C {lab_pin.sym} 2180 1990 0 1 {name=l243 sig_type=std_logic lab=GD_s}
C {lab_pin.sym} 2180 1960 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=GDSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l245 sig_type=std_logic lab=GD_s}
C {lab_pin.sym} -20 2160 0 0 {name=l246 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 20 2190 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2160 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2160 0 0 {name=GDSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2130 0 1 {name=l249 sig_type=std_logic lab=GD_s}
C {lab_pin.sym} 220 2160 0 0 {name=l250 sig_type=std_logic lab=GD_e4}
C {lab_pin.sym} 260 2190 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 2160 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2160 0 0 {name=GDKPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2130 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2160 0 0 {name=l254 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 500 2190 0 1 {name=l255 sig_type=std_logic lab=GD_kb}
C {lab_pin.sym} 500 2160 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {kick rises last and falls first} 520 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2160 0 0 {name=GDKPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2160 0 0 {name=l258 sig_type=std_logic lab=GD_e4}
C {lab_pin.sym} 740 2190 0 1 {name=l259 sig_type=std_logic lab=GD_kb}
C {lab_pin.sym} 740 2160 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2160 0 0 {name=GDKNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 1 {name=l261 sig_type=std_logic lab=GD_kb}
C {lab_pin.sym} 940 2160 0 0 {name=l262 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 980 2190 0 1 {name=l263 sig_type=std_logic lab=GDK_m}
C {lab_pin.sym} 980 2160 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=GDKNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l265 sig_type=std_logic lab=GDK_m}
C {lab_pin.sym} 1180 2160 0 0 {name=l266 sig_type=std_logic lab=GD_e4}
C {lab_pin.sym} 1220 2190 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2160 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2160 0 0 {name=GDKIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2130 0 1 {name=l269 sig_type=std_logic lab=GD_k}
C {lab_pin.sym} 1420 2160 0 0 {name=l270 sig_type=std_logic lab=GD_kb}
C {lab_pin.sym} 1460 2190 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2160 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {drives CB} 1480 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2160 0 0 {name=GDKIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2160 0 0 {name=l274 sig_type=std_logic lab=GD_kb}
C {lab_pin.sym} 1700 2190 0 1 {name=l275 sig_type=std_logic lab=GD_k}
C {lab_pin.sym} 1700 2160 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2160 0 0 {name=GDPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2130 0 1 {name=l277 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1900 2160 0 0 {name=l278 sig_type=std_logic lab=GD_s}
C {lab_pin.sym} 1940 2190 0 1 {name=l279 sig_type=std_logic lab=GD}
C {lab_pin.sym} 1940 2160 0 1 {name=l280 sig_type=std_logic lab=VBD}
T {well on the boosted rail, never below its drain} 1960 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2160 0 0 {name=GDND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2130 0 1 {name=l281 sig_type=std_logic lab=GD}
C {lab_pin.sym} 2140 2160 0 0 {name=l282 sig_type=std_logic lab=GD_s}
C {lab_pin.sym} 2180 2190 0 1 {name=l283 sig_type=std_logic lab=GD_l}
C {lab_pin.sym} 2180 2160 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=GDNL l=24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l285 sig_type=std_logic lab=GD_l}
C {lab_pin.sym} -20 2360 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2390 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2360 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {always on, so the gate falls over several ns and DN's channel leaves into X} 40 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2360 0 0 {name=GDPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2330 0 1 {name=l289 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 2360 0 0 {name=l290 sig_type=std_logic lab=GD}
C {lab_pin.sym} 260 2390 0 1 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 2360 0 1 {name=l292 sig_type=std_logic lab=VBD}
T {recharges the rail to VDD while the switch is off} 280 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 2360 0 0 {name=GDCB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 480 2330 0 1 {name=l293 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 480 2390 0 1 {name=l294 sig_type=std_logic lab=GD_k}
T {kick of about 0.18 VDD with CL and the parasitics} 520 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 2360 0 0 {name=GDCL model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 720 2330 0 1 {name=l295 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 720 2390 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {holds the rail under 1.6 V at 1.32 V} 760 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 2360 0 0 {name=GDCW model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 2330 0 1 {name=l297 sig_type=std_logic lab=GD}
C {lab_pin.sym} 960 2390 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {wire to the switch gate} 1000 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2360 0 0 {name=GDIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2330 0 1 {name=l299 sig_type=std_logic lab=GDB}
C {lab_pin.sym} 1180 2360 0 0 {name=l300 sig_type=std_logic lab=GD}
C {lab_pin.sym} 1220 2390 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2360 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {minimum logic, PMOS gate follows GD} 1240 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2360 0 0 {name=GDIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2330 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2360 0 0 {name=l304 sig_type=std_logic lab=GD}
C {lab_pin.sym} 1460 2390 0 1 {name=l305 sig_type=std_logic lab=GDB}
C {lab_pin.sym} 1460 2360 0 1 {name=l306 sig_type=std_logic lab=VDD}
