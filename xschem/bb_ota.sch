v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_ota.sch    weak-inversion folded-cascode OTA with replica copy} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=X}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=XREP}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=ITAIL}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=IP_OTA}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=IN_OTA}
T {input pair, bulk at source in one n-well} 0 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=2u w=3375u ng=225 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=ITAIL}
T {nine units, W/L 1688, 6750 um2 for flicker} 40 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -500 0 0 {name=M2 l=2u w=3000u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l5 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 300 -500 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 -470 0 1 {name=l7 sig_type=std_logic lab=F2}
C {lab_pin.sym} 340 -500 0 1 {name=l8 sig_type=std_logic lab=ITAIL}
T {eight units, W/L 1500 keeps IC near 0.02} 360 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=M2R l=2u w=375u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -530 0 1 {name=l9 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 620 -500 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 660 -470 0 1 {name=l11 sig_type=std_logic lab=F2R}
C {lab_pin.sym} 660 -500 0 1 {name=l12 sig_type=std_logic lab=ITAIL}
T {one unit, I_eff/8 for the replica} 680 -460 0 0 0.15 0.15 {}
T {SENS folds into the X side, so SENS up draws current out of X} 0 -420 0 0 0.15 0.15 {}
T {degenerated folding sinks} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MN1 l=10u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 -240 0 0 {name=l14 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 20 -210 0 1 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {nine units of 30u/10u, 24.5 uA} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -240 0 0 {name=MN2 l=10u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l17 sig_type=std_logic lab=F2}
C {lab_pin.sym} 300 -240 0 0 {name=l18 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 340 -210 0 1 {name=l19 sig_type=std_logic lab=S2}
C {lab_pin.sym} 340 -240 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {eight units} 360 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -240 0 0 {name=MN2R l=10u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l21 sig_type=std_logic lab=F2R}
C {lab_pin.sym} 620 -240 0 0 {name=l22 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 660 -210 0 1 {name=l23 sig_type=std_logic lab=S2R}
C {lab_pin.sym} 660 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one unit for the copy} 680 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -240 0 0 {name=MB1 l=10u w=55u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 940 -240 0 0 {name=l26 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 980 -210 0 1 {name=l27 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 -240 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {11/6 unit at the 5 uA of IP_OTA} 1000 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -110 0 0 {name=RN1 w=9u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -140 0 1 {name=l29 sig_type=std_logic lab=S1}
C {lab_pin.sym} 0 -80 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {70 mV, cuts sink flicker threefold} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 -110 0 0 {name=RN2 w=8u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -140 0 1 {name=l31 sig_type=std_logic lab=S2}
C {lab_pin.sym} 320 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {eight unit widths} 360 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 -110 0 0 {name=RN2R w=1u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -140 0 1 {name=l33 sig_type=std_logic lab=S2R}
C {lab_pin.sym} 640 -80 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {one unit width, 25 kOhm} 680 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -110 0 0 {name=RB1 w=1.83u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -140 0 1 {name=l35 sig_type=std_logic lab=SB}
C {lab_pin.sym} 960 -80 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {11/6 unit width} 1000 -70 0 0 0.15 0.15 {}
T {nmos cascodes} 0 10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MC1 l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l37 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 100 0 0 {name=l38 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 130 0 1 {name=l39 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {nine units, weak inversion} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MC2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 100 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 340 130 0 1 {name=l43 sig_type=std_logic lab=F2}
C {lab_pin.sym} 340 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {eight units into X} 360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MC2R l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l45 sig_type=std_logic lab=XREP}
C {lab_pin.sym} 620 100 0 0 {name=l46 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 660 130 0 1 {name=l47 sig_type=std_logic lab=F2R}
C {lab_pin.sym} 660 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {own fold node, no shared split} 680 140 0 0 0.15 0.15 {}
T {degenerated pmos mirror, low-voltage cascode} 0 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 290 0 0 {name=RP1 w=9u l=156u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 260 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 320 0 1 {name=l50 sig_type=std_logic lab=Q1}
T {70 mV at 13 uA} 40 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 290 0 0 {name=RP2 w=8u l=156u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 260 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 320 0 1 {name=l52 sig_type=std_logic lab=Q2}
T {eight unit widths} 360 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 290 0 0 {name=RP2R w=1u l=156u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 260 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 320 0 1 {name=l54 sig_type=std_logic lab=Q2R}
T {one unit width, 41 kOhm} 680 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MP1 l=8u w=108u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l55 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 420 0 0 {name=l56 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 450 0 1 {name=l57 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 420 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {W/L 1.5 keeps VSG between the ss and ff limits} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 420 0 0 {name=MP2 l=8u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l59 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 300 420 0 0 {name=l60 sig_type=std_logic lab=D1}
C {lab_pin.sym} 340 450 0 1 {name=l61 sig_type=std_logic lab=P2}
C {lab_pin.sym} 340 420 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {eight units} 360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=MP2R l=8u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l63 sig_type=std_logic lab=Q2R}
C {lab_pin.sym} 620 420 0 0 {name=l64 sig_type=std_logic lab=D1}
C {lab_pin.sym} 660 450 0 1 {name=l65 sig_type=std_logic lab=P2R}
C {lab_pin.sym} 660 420 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {one unit for the copy} 680 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPC1 l=0.5u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l67 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 560 0 0 {name=l68 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 20 590 0 1 {name=l69 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 560 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {nine units, weak inversion} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=MPC2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l71 sig_type=std_logic lab=P2}
C {lab_pin.sym} 300 560 0 0 {name=l72 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 340 590 0 1 {name=l73 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 560 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {eight units into X} 360 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=MPC2R l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l75 sig_type=std_logic lab=P2R}
C {lab_pin.sym} 620 560 0 0 {name=l76 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 660 590 0 1 {name=l77 sig_type=std_logic lab=XREP}
C {lab_pin.sym} 660 560 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {one unit into XREP} 680 600 0 0 0.15 0.15 {}
T {cascode bias} 0 670 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=RB2 w=0.5u l=104u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 780 0 1 {name=l80 sig_type=std_logic lab=QB2}
T {0.27 V sets the mirror VSD} 40 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 750 0 0 {name=RB5 w=0.5u l=104u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 720 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 780 0 1 {name=l82 sig_type=std_logic lab=QB5}
T {matched to RB2} 360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MB2 l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l83 sig_type=std_logic lab=QB2}
C {lab_pin.sym} -20 880 0 0 {name=l84 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 20 910 0 1 {name=l85 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 20 880 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {cascode density, 5 uA from IN_OTA} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 880 0 0 {name=MB5 l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l87 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 300 880 0 0 {name=l88 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 340 910 0 1 {name=l89 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 340 880 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {5 uA copy into the nmos cascode bias} 360 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=MB6 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l91 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 880 0 0 {name=l92 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 660 910 0 1 {name=l93 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 660 880 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {cascode density} 680 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=RX w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 850 0 1 {name=l95 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 960 910 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {0.25 V puts F1 and F2 near 0.25 V} 1000 920 0 0 0.15 0.15 {}
T {wire loads} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1090 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 1060 0 1 {name=l97 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 0 1120 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1090 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1060 0 1 {name=l99 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 1120 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1090 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 1060 0 1 {name=l101 sig_type=std_logic lab=XREP}
C {lab_pin.sym} 640 1120 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1090 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1060 0 1 {name=l103 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 960 1120 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 1090 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1060 0 1 {name=l105 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 1280 1120 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1090 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 1060 0 1 {name=l107 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1600 1120 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 1090 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 1060 0 1 {name=l109 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1920 1120 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 1090 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 1060 0 1 {name=l111 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2240 1120 0 1 {name=l112 sig_type=std_logic lab=VSS}
