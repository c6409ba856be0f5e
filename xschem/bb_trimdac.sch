v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bb_trimdac.sch    7-bit cascoded PMOS bias trim DAC
------------------------------------------------------------} -600 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -700 -860 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -700 -820 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -700 -780 0 0 {name=p3 lab=VBP sim_pinnumber=3}
C {ipin.sym} -700 -740 0 0 {name=p4 lab=VBPC sim_pinnumber=4}
C {opin.sym} -700 -700 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {opin.sym} -700 -660 0 0 {name=p6 lab=DUMP sim_pinnumber=6}
C {ipin.sym} -700 -620 0 0 {name=p7 lab=B6 sim_pinnumber=7}
C {ipin.sym} -700 -580 0 0 {name=p8 lab=B5 sim_pinnumber=8}
C {ipin.sym} -700 -540 0 0 {name=p9 lab=B4 sim_pinnumber=9}
C {ipin.sym} -700 -500 0 0 {name=p10 lab=B3 sim_pinnumber=10}
C {ipin.sym} -700 -460 0 0 {name=p11 lab=B2 sim_pinnumber=11}
C {ipin.sym} -700 -420 0 0 {name=p12 lab=B1 sim_pinnumber=12}
C {ipin.sym} -700 -380 0 0 {name=p13 lab=B0 sim_pinnumber=13}
T {FIXED SOURCE} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MS l=6u w=1318u ng=293 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=cm}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2636 units of 37 nA at the bit density, short L keeps VBP light} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MC l=0.5u w=2636u ng=2636 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l5 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 -350 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 -320 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -350 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RDEG w=6u l=48u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -770 0 1 {name=l244 sig_type=std_logic lab=sd}
T {about 2 kOhm at 0.21 V, large area for low flicker noise} 40 -820 0 0 0.2 0.2 {}
T {BINARY BITS} 400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MS0 l=20.7u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l9 sig_type=std_logic lab=sd}
C {lab_pin.sym} 380 -500 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one unit, 37 nA, L matched to the main source current} 460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MC0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l13 sig_type=std_logic lab=s0}
C {lab_pin.sym} 380 -350 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 -320 0 1 {name=l15 sig_type=std_logic lab=c0}
C {lab_pin.sym} 420 -350 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cascode} 460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MO0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 sig_type=std_logic lab=c0}
C {lab_pin.sym} 280 -200 0 0 {name=l18 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 -170 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 -200 0 1 {name=l20 sig_type=std_logic lab=c0}
T {to OUT when set, long L against hot leakage} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MD0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l21 sig_type=std_logic lab=c0}
C {lab_pin.sym} 480 -200 0 0 {name=l22 sig_type=std_logic lab=p0}
C {lab_pin.sym} 520 -170 0 1 {name=l23 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=c0}
T {to DUMP when clear, long L against hot leakage} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MIA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=B0}
C {lab_pin.sym} 320 30 0 1 {name=l27 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=NIA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l29 sig_type=std_logic lab=n0}
C {lab_pin.sym} 280 100 0 0 {name=l30 sig_type=std_logic lab=B0}
C {lab_pin.sym} 320 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MIB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=p0}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=NIB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l37 sig_type=std_logic lab=p0}
C {lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MS1 l=20.7u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l41 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1080 -500 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 -470 0 1 {name=l43 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 -500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {2 unit fingers in one instance} 1160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -350 0 0 {name=MC1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 1 {name=l45 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1080 -350 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 -320 0 1 {name=l47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1120 -350 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {cascode} 1160 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MO1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l49 sig_type=std_logic lab=c1}
C {lab_pin.sym} 980 -200 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 -170 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MD1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l53 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MIA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l58 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 30 0 1 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=NIA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 100 0 0 {name=l62 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 130 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MIB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 30 0 1 {name=l67 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=NIB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l69 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 100 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MS2 l=20.7u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l73 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1780 -500 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -470 0 1 {name=l75 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 -500 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {4 unit fingers in one instance} 1860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -350 0 0 {name=MC2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 -350 0 0 {name=l78 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 -320 0 1 {name=l79 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1820 -350 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {cascode} 1860 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MO2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l81 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1680 -200 0 0 {name=l82 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 -170 0 1 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 -200 0 1 {name=l84 sig_type=std_logic lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MD2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l85 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1880 -200 0 0 {name=l86 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1920 -170 0 1 {name=l87 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1920 -200 0 1 {name=l88 sig_type=std_logic lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MIA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l90 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1720 30 0 1 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=NIA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l93 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1680 100 0 0 {name=l94 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1720 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MIB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l98 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2020 30 0 1 {name=l99 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=NIB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l101 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1980 100 0 0 {name=l102 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2020 130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=MS3 l=20.7u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l105 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2480 -500 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2520 -470 0 1 {name=l107 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2520 -500 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {8 unit fingers in one instance} 2560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -350 0 0 {name=MC3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -380 0 1 {name=l109 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2480 -350 0 0 {name=l110 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2520 -320 0 1 {name=l111 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2520 -350 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {cascode} 2560 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MO3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l113 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2380 -200 0 0 {name=l114 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2420 -170 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2420 -200 0 1 {name=l116 sig_type=std_logic lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MD3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l117 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2580 -200 0 0 {name=l118 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2620 -170 0 1 {name=l119 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2620 -200 0 1 {name=l120 sig_type=std_logic lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l122 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2420 30 0 1 {name=l123 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2420 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=NIA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l125 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2380 100 0 0 {name=l126 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2420 130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MIB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l130 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2720 30 0 1 {name=l131 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2720 0 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=NIB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l133 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2680 100 0 0 {name=l134 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2720 130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 100 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 0 {name=MS4 l=20.7u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -530 0 1 {name=l137 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3180 -500 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3220 -470 0 1 {name=l139 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3220 -500 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {16 unit fingers in one instance} 3260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -350 0 0 {name=MC4 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -380 0 1 {name=l141 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3180 -350 0 0 {name=l142 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3220 -320 0 1 {name=l143 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3220 -350 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {cascode} 3260 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -200 0 0 {name=MO4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 1 {name=l145 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3080 -200 0 0 {name=l146 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3120 -170 0 1 {name=l147 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3120 -200 0 1 {name=l148 sig_type=std_logic lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=MD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l149 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3280 -200 0 0 {name=l150 sig_type=std_logic lab=p4}
C {lab_pin.sym} 3320 -170 0 1 {name=l151 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 3320 -200 0 1 {name=l152 sig_type=std_logic lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MIA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 0 0 0 {name=l154 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3120 30 0 1 {name=l155 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3120 0 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=NIA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=l157 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3080 100 0 0 {name=l158 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3120 130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 100 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MIB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l162 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3420 30 0 1 {name=l163 sig_type=std_logic lab=p4}
C {lab_pin.sym} 3420 0 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=NIB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l165 sig_type=std_logic lab=p4}
C {lab_pin.sym} 3380 100 0 0 {name=l166 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3420 130 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 100 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=MS5 l=20.7u w=48u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -530 0 1 {name=l169 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3880 -500 0 0 {name=l170 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3920 -470 0 1 {name=l171 sig_type=std_logic lab=s5}
C {lab_pin.sym} 3920 -500 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {32 unit fingers in one instance} 3960 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -350 0 0 {name=MC5 l=0.5u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -380 0 1 {name=l173 sig_type=std_logic lab=s5}
C {lab_pin.sym} 3880 -350 0 0 {name=l174 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3920 -320 0 1 {name=l175 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3920 -350 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {cascode} 3960 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -200 0 0 {name=MO5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l177 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3780 -200 0 0 {name=l178 sig_type=std_logic lab=n5}
C {lab_pin.sym} 3820 -170 0 1 {name=l179 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3820 -200 0 1 {name=l180 sig_type=std_logic lab=c5}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -200 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l181 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3980 -200 0 0 {name=l182 sig_type=std_logic lab=p5}
C {lab_pin.sym} 4020 -170 0 1 {name=l183 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 4020 -200 0 1 {name=l184 sig_type=std_logic lab=c5}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MIA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=l186 sig_type=std_logic lab=B5}
C {lab_pin.sym} 3820 30 0 1 {name=l187 sig_type=std_logic lab=n5}
C {lab_pin.sym} 3820 0 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 100 0 0 {name=NIA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l189 sig_type=std_logic lab=n5}
C {lab_pin.sym} 3780 100 0 0 {name=l190 sig_type=std_logic lab=B5}
C {lab_pin.sym} 3820 130 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 0 0 0 {name=MIB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 0 0 0 {name=l194 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4120 30 0 1 {name=l195 sig_type=std_logic lab=p5}
C {lab_pin.sym} 4120 0 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 100 0 0 {name=NIB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 70 0 1 {name=l197 sig_type=std_logic lab=p5}
C {lab_pin.sym} 4080 100 0 0 {name=l198 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4120 130 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 100 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -500 0 0 {name=MS6 l=20.7u w=96u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -530 0 1 {name=l201 sig_type=std_logic lab=sd}
C {lab_pin.sym} 4580 -500 0 0 {name=l202 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4620 -470 0 1 {name=l203 sig_type=std_logic lab=s6}
C {lab_pin.sym} 4620 -500 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {64 unit fingers in one instance} 4660 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -350 0 0 {name=MC6 l=0.5u w=64u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -380 0 1 {name=l205 sig_type=std_logic lab=s6}
C {lab_pin.sym} 4580 -350 0 0 {name=l206 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4620 -320 0 1 {name=l207 sig_type=std_logic lab=c6}
C {lab_pin.sym} 4620 -350 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {cascode} 4660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -200 0 0 {name=MO6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l209 sig_type=std_logic lab=c6}
C {lab_pin.sym} 4480 -200 0 0 {name=l210 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4520 -170 0 1 {name=l211 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4520 -200 0 1 {name=l212 sig_type=std_logic lab=c6}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -200 0 0 {name=MD6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -230 0 1 {name=l213 sig_type=std_logic lab=c6}
C {lab_pin.sym} 4680 -200 0 0 {name=l214 sig_type=std_logic lab=p6}
C {lab_pin.sym} 4720 -170 0 1 {name=l215 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 4720 -200 0 1 {name=l216 sig_type=std_logic lab=c6}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MIA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l218 sig_type=std_logic lab=B6}
C {lab_pin.sym} 4520 30 0 1 {name=l219 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4520 0 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=NIA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l221 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4480 100 0 0 {name=l222 sig_type=std_logic lab=B6}
C {lab_pin.sym} 4520 130 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 100 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MIB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 0 0 0 {name=l226 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4820 30 0 1 {name=l227 sig_type=std_logic lab=p6}
C {lab_pin.sym} 4820 0 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 0 {name=NIB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 70 0 1 {name=l229 sig_type=std_logic lab=p6}
C {lab_pin.sym} 4780 100 0 0 {name=l230 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4820 130 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 100 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {WIRE LOADS} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CWOUT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l233 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 480 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 450 0 0 {name=CWDUMP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 420 0 1 {name=l235 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 200 480 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=CWVBP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 420 0 1 {name=l237 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 480 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=CWVBPC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l239 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 600 480 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 450 0 0 {name=CWCM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 420 0 1 {name=l241 sig_type=std_logic lab=cm}
C {lab_pin.sym} 800 480 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=CWSD model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l245 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1000 480 0 1 {name=l246 sig_type=std_logic lab=VSS}
