v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_comparator_n.sch    NMOS-input comparator with dynamic bias} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=IP_CMP}
T {bias} 0 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 5 uA} 40 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -500 0 0 {name=MT l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -530 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -500 0 0 {name=l6 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 260 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {15 uA static tail} 280 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -500 0 0 {name=MTD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 -500 0 0 {name=l10 sig_type=std_logic lab=O2}
C {lab_pin.sym} 500 -470 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {dynamic bias, turned on by the tripping output} 520 -460 0 0 0.15 0.15 {}
T {input pair and mirror} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M1 l=0.2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 sig_type=std_logic lab=O1}
C {lab_pin.sym} -20 -240 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -210 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {short L for speed, INP is VINT} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -240 0 0 {name=M2 l=0.2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -240 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 -210 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 -240 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched to M1, INN is VTH_HI} 280 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=M3 l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 1 {name=l21 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 -240 0 0 {name=l22 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 -270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -240 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {mirror diode} 520 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=M4 l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -210 0 1 {name=l25 sig_type=std_logic lab=O1}
C {lab_pin.sym} 700 -240 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_pin.sym} 740 -270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {mirror output} 760 -200 0 0 0.15 0.15 {}
T {second stage} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l29 sig_type=std_logic lab=O2}
C {lab_pin.sym} -20 20 0 0 {name=l30 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 -10 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 20 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same current density as M4, so O1 rests at D1 and offset stays zero} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 20 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -10 0 1 {name=l33 sig_type=std_logic lab=O2}
C {lab_pin.sym} 220 20 0 0 {name=l34 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 260 50 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 20 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {5 uA load} 280 60 0 0 0.15 0.15 {}
T {output inverters} 0 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l37 sig_type=std_logic lab=O3}
C {lab_pin.sym} -20 280 0 0 {name=l38 sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 280 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 1 {name=l41 sig_type=std_logic lab=O3}
C {lab_pin.sym} 220 280 0 0 {name=l42 sig_type=std_logic lab=O2}
C {lab_pin.sym} 260 250 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 280 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 280 0 0 {name=l46 sig_type=std_logic lab=O3}
C {lab_pin.sym} 500 310 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 280 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 280 0 0 {name=l50 sig_type=std_logic lab=O3}
C {lab_pin.sym} 740 250 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 280 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 960 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l53 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 960 310 0 1 {name=l54 sig_type=std_logic lab=VSS}
