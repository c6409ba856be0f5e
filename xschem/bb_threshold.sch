v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_threshold.sch    replica zero level and stacked threshold generator} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=VZERO}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VTH_HI}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VTH_LO}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=IN_THR}
T {replica of M1} 0 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one finger of M1 at 5 uA, one eighth of its current} 40 -460 0 0 0.15 0.15 {}
T {stack currents} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} -20 -240 0 0 {name=l6 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {bias diode, 5 uA} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=MPA2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -210 0 1 {name=l9 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 220 -240 0 0 {name=l10 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 260 -270 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {I_A near 0.37 uA keeps the stack in weak inversion} 280 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=MPB2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 1 {name=l13 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 460 -240 0 0 {name=l14 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 500 -270 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {I_B near 2.6 uA, about 7 x I_A} 520 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=MPA1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -210 0 1 {name=l17 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 700 -240 0 0 {name=l18 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 740 -270 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -240 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {I_A of the inner stage} 760 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -240 0 0 {name=MPB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l21 sig_type=std_logic lab=MU1}
C {lab_pin.sym} 940 -240 0 0 {name=l22 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 980 -270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -240 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {I_B of the inner stage} 1000 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MPC1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l25 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 1180 -240 0 0 {name=l26 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {I_A of the lower inner stage} 1240 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -240 0 0 {name=MPC2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -210 0 1 {name=l29 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 1420 -240 0 0 {name=l30 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 1460 -270 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -240 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {I_A of the lower outer stage} 1480 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -240 0 0 {name=MPN l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -210 0 1 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1660 -240 0 0 {name=l34 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 1700 -270 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -240 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {5 uA into the nmos sink diode} 1720 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNB l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -40 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -10 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wide, low Vdsat so VTH_LO keeps its sink saturated} 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MNS2 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l41 sig_type=std_logic lab=VTH_LO}
C {lab_pin.sym} 220 -40 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 260 -10 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {I_A + I_B, so the lower outer stage mirrors the upper one} 280 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -40 0 0 {name=MNS1 l=2u w=13.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=l45 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 460 -40 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 -10 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -40 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2 I_A + I_B, so the lower inner stage mirrors the upper one} 520 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -40 0 0 {name=MNZ l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -70 0 1 {name=l49 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 700 -40 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 -10 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {takes back the I_A that the lower stack puts into VZERO} 760 0 0 0 0.15 0.15 {}
T {upper stack on VZERO} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=SB1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l53 sig_type=std_logic lab=MU1}
C {lab_pin.sym} -20 220 0 0 {name=l54 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 20 250 0 1 {name=l55 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 20 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {weak inversion, sets 90 mV with XSA1} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=SA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=l57 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 220 220 0 0 {name=l58 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 260 250 0 1 {name=l59 sig_type=std_logic lab=MU1}
C {lab_pin.sym} 260 220 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {equal size, the current ratio alone sets the step} 280 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=SB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l61 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 460 220 0 0 {name=l62 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 500 250 0 1 {name=l63 sig_type=std_logic lab=MU1}
C {lab_pin.sym} 500 220 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {outer stage, second 90 mV} 520 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=SA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l65 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 700 220 0 0 {name=l66 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 740 250 0 1 {name=l67 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 740 220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as XSA1} 760 260 0 0 0.15 0.15 {}
T {lower stack under VZERO} 0 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=LB1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l69 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} -20 480 0 0 {name=l70 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 20 510 0 1 {name=l71 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 20 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same device as the upper stack so both steps match} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=LA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l73 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 220 480 0 0 {name=l74 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 260 510 0 1 {name=l75 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 260 480 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as XSA1} 280 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=LB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l77 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 460 480 0 0 {name=l78 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 500 510 0 1 {name=l79 sig_type=std_logic lab=VTH_LO}
C {lab_pin.sym} 500 480 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {outer stage} 520 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=LA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l81 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 700 480 0 0 {name=l82 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 740 510 0 1 {name=l83 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 740 480 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as XSA2} 760 520 0 0 0.15 0.15 {}
T {comparator kickback filter} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 740 0 0 {name=CFH model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 710 0 1 {name=l85 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 0 770 0 1 {name=l86 sig_type=std_logic lab=VZERO}
T {0.3 pF, to VZERO so the threshold follows it} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 740 0 0 {name=CFL model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 240 710 0 1 {name=l87 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 240 770 0 1 {name=l88 sig_type=std_logic lab=VTH_LO}
T {as XCFH} 280 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 740 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 710 0 1 {name=l89 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 480 770 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 740 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l91 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 720 770 0 1 {name=l92 sig_type=std_logic lab=VSS}
