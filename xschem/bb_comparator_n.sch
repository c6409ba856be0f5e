v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_comparator_n.sch    NMOS-input comparator, replica-referenced trip} -400 -700 0 0 0.4 0.4 {}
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
T {bias diode, long L against supply steps} 40 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -500 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -530 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -500 0 0 {name=l6 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 260 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {static tail, same size as MB for 5.3 uA} 280 -460 0 0 0.15 0.15 {}
T {input pair with positive-feedback loads} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -270 0 0 {name=M1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l9 sig_type=std_logic lab=A1}
C {lab_pin.sym} -20 -270 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -240 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -270 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {weak inversion for gm, INP is VINT} 40 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -270 0 0 {name=M2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -300 0 1 {name=l13 sig_type=std_logic lab=A2}
C {lab_pin.sym} 220 -270 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 -240 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 -270 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to M1, INN is VTH_HI} 280 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -270 0 0 {name=MD1 l=0.2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -270 0 0 {name=l18 sig_type=std_logic lab=A1}
C {lab_pin.sym} 500 -240 0 1 {name=l19 sig_type=std_logic lab=A1}
C {lab_pin.sym} 500 -270 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {load diode} 520 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -270 0 0 {name=MD2 l=0.2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -270 0 0 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 740 -240 0 1 {name=l23 sig_type=std_logic lab=A2}
C {lab_pin.sym} 740 -270 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {load diode} 760 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=MX1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -140 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -110 0 0 {name=l26 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 -80 0 1 {name=l27 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 -110 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cross pair at 1/3 of the diode, gain 1.5x} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -110 0 0 {name=MX2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -140 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -110 0 0 {name=l30 sig_type=std_logic lab=A1}
C {lab_pin.sym} 260 -80 0 1 {name=l31 sig_type=std_logic lab=A2}
C {lab_pin.sym} 260 -110 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {cross pair, below 1 so no hysteresis} 280 -70 0 0 0.15 0.15 {}
T {second differential stage} 0 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l34 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 150 0 1 {name=l35 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 120 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {mirrors half of the branch, 1.3 uA} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 120 0 0 {name=MP2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 120 0 0 {name=l38 sig_type=std_logic lab=A2}
C {lab_pin.sym} 260 150 0 1 {name=l39 sig_type=std_logic lab=B2}
C {lab_pin.sym} 260 120 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matched to MP1} 280 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MN1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l41 sig_type=std_logic lab=B1}
C {lab_pin.sym} 460 120 0 0 {name=l42 sig_type=std_logic lab=B1}
C {lab_pin.sym} 500 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {load diode} 520 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MN2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 90 0 1 {name=l45 sig_type=std_logic lab=B2}
C {lab_pin.sym} 700 120 0 0 {name=l46 sig_type=std_logic lab=B2}
C {lab_pin.sym} 740 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {load diode} 760 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MY1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l49 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 280 0 0 {name=l50 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 310 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {cross pair at half the diode} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 280 0 0 {name=MY2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 1 {name=l53 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 280 0 0 {name=l54 sig_type=std_logic lab=B1}
C {lab_pin.sym} 260 310 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 280 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {cross pair at half the diode} 280 320 0 0 0.15 0.15 {}
T {current comparison at Q} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=MQ1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l57 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 510 0 0 {name=l58 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 540 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {pulls Q down as VINT rises} 40 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 510 0 0 {name=MQ2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 480 0 1 {name=l61 sig_type=std_logic lab=C}
C {lab_pin.sym} 220 510 0 0 {name=l62 sig_type=std_logic lab=B2}
C {lab_pin.sym} 260 540 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 510 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {matched to MQ1} 280 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 510 0 0 {name=MC1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 510 0 0 {name=l66 sig_type=std_logic lab=C}
C {lab_pin.sym} 500 540 0 1 {name=l67 sig_type=std_logic lab=C}
C {lab_pin.sym} 500 510 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {mirror diode, sets the trip level of Q} 520 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 510 0 0 {name=MC2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 480 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 510 0 0 {name=l70 sig_type=std_logic lab=C}
C {lab_pin.sym} 740 540 0 1 {name=l71 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 510 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {mirror output} 760 550 0 0 0.15 0.15 {}
T {replica-referenced gain stage} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MR l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 740 0 0 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 770 0 1 {name=l75 sig_type=std_logic lab=R}
C {lab_pin.sym} 20 740 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {off at rest, trips where Q equals C} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 740 0 0 {name=MRR l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 710 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 740 0 0 {name=l78 sig_type=std_logic lab=C}
C {lab_pin.sym} 260 770 0 1 {name=l79 sig_type=std_logic lab=D}
C {lab_pin.sym} 260 740 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {replica of MR at the diode level} 280 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 740 0 0 {name=MSD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 710 0 1 {name=l81 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 740 0 0 {name=l82 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 770 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 740 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {replica current diode} 520 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 740 0 0 {name=MS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 710 0 1 {name=l85 sig_type=std_logic lab=R}
C {lab_pin.sym} 700 740 0 0 {name=l86 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 770 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 740 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {load equal to MR at Q = C} 760 780 0 0 0.15 0.15 {}
T {output inverters} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 940 0 1 {name=l89 sig_type=std_logic lab=RB}
C {lab_pin.sym} -20 970 0 0 {name=l90 sig_type=std_logic lab=R}
C {lab_pin.sym} 20 1000 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 970 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {small, keeps R fast} 40 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 970 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 940 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 970 0 0 {name=l94 sig_type=std_logic lab=R}
C {lab_pin.sym} 260 1000 0 1 {name=l95 sig_type=std_logic lab=RB}
C {lab_pin.sym} 260 970 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {small, keeps R fast} 280 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 970 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 940 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 970 0 0 {name=l98 sig_type=std_logic lab=RB}
C {lab_pin.sym} 500 1000 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 970 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {drives the event latch set input} 520 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 970 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 940 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 970 0 0 {name=l102 sig_type=std_logic lab=RB}
C {lab_pin.sym} 740 1000 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 970 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {drives the event latch set input} 760 1010 0 0 0.15 0.15 {}
T {estimated wire loads} 0 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l105 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 0 1230 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1200 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l107 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 1230 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=l109 sig_type=std_logic lab=A1}
C {lab_pin.sym} 240 1230 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1200 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l111 sig_type=std_logic lab=A2}
C {lab_pin.sym} 360 1230 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l113 sig_type=std_logic lab=B1}
C {lab_pin.sym} 480 1230 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l115 sig_type=std_logic lab=B2}
C {lab_pin.sym} 600 1230 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l117 sig_type=std_logic lab=C}
C {lab_pin.sym} 720 1230 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1200 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l119 sig_type=std_logic lab=Q}
C {lab_pin.sym} 840 1230 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l121 sig_type=std_logic lab=D}
C {lab_pin.sym} 960 1230 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 1200 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 1170 0 1 {name=l123 sig_type=std_logic lab=R}
C {lab_pin.sym} 1080 1230 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l125 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1200 1230 0 1 {name=l126 sig_type=std_logic lab=VSS}
