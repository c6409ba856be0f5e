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
T {input pair, bulk at source} 0 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=0.4u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=ITAIL}
T {W/L 1500 keeps IC under 0.03} 40 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -500 0 0 {name=M2 l=0.4u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -470 0 1 {name=l5 sig_type=std_logic lab=F2}
C {lab_pin.sym} 220 -500 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 260 -530 0 1 {name=l7 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 260 -500 0 1 {name=l8 sig_type=std_logic lab=ITAIL}
T {SENS folds into the X side, so SENS up draws current out of X} 280 -460 0 0 0.15 0.15 {}
T {folding sinks} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MN1 l=2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 -240 0 0 {name=l10 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 20 -210 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {5 x bias, 25 uA, low Vdsat keeps F near 0.2 V} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -240 0 0 {name=MN2 l=2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l13 sig_type=std_logic lab=F2}
C {lab_pin.sym} 220 -240 0 0 {name=l14 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 260 -210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to MN1} 280 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=MB1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l17 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 460 -240 0 0 {name=l18 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 500 -210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -240 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {one unit finger of the sinks} 520 -200 0 0 0.15 0.15 {}
T {nmos cascodes, output split 8 to 1} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MC1 l=0.5u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l21 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 20 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 50 0 1 {name=l23 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {nine unit fingers, equal to MC2 plus MC2R} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 20 0 0 {name=MC2 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -10 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 20 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 260 50 0 1 {name=l27 sig_type=std_logic lab=F2}
C {lab_pin.sym} 260 20 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {eight ninths of the output into X} 280 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 20 0 0 {name=MC2R l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -10 0 1 {name=l29 sig_type=std_logic lab=XREP}
C {lab_pin.sym} 460 20 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 500 50 0 1 {name=l31 sig_type=std_logic lab=F2}
C {lab_pin.sym} 500 20 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one ninth copy of I_eff for the replica} 520 60 0 0 0.15 0.15 {}
T {pmos mirror, low-voltage cascode} 0 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MP1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {long L for mirror accuracy} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 280 0 0 {name=MP2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 1 {name=l37 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 280 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 260 250 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 280 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matched to MP1} 280 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 280 0 0 {name=MPC1 l=0.5u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 280 0 0 {name=l42 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 500 250 0 1 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 500 280 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {nine unit fingers, as MPC2 plus MPC2R} 520 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=MPC2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 280 0 0 {name=l46 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 740 250 0 1 {name=l47 sig_type=std_logic lab=P2}
C {lab_pin.sym} 740 280 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {split 8 to 1 like the nmos side} 760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 280 0 0 {name=MPC2R l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 310 0 1 {name=l49 sig_type=std_logic lab=XREP}
C {lab_pin.sym} 940 280 0 0 {name=l50 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 980 250 0 1 {name=l51 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 280 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {copy branch} 1000 320 0 0 0.15 0.15 {}
T {cascode bias} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l53 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} -20 540 0 0 {name=l54 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 20 510 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {W/L 0.5 sets P1 and P2 about 0.3 V below VDD} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 540 0 0 {name=MB5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l57 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 540 0 0 {name=l58 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 260 510 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 540 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {5 uA copy into the nmos cascode diode} 280 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 540 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l61 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 460 540 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 500 570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {W/L 0.25 puts VCN near 0.56 V} 520 580 0 0 0.15 0.15 {}
T {wire loads} 0 710 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l65 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 0 830 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 240 830 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l69 sig_type=std_logic lab=XREP}
C {lab_pin.sym} 480 830 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l71 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 720 830 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=l73 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 960 830 0 1 {name=l74 sig_type=std_logic lab=VSS}
