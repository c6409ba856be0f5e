v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_resetcap.sch    switched-capacitor reset and phase generator} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VINT}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VZERO}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=CMP_UP}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=CMP_DN}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=EV_UP}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=EV_DN}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=IN_DLY}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=INIT}
T {reset capacitor, top plate A} 0 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CR model=cap_cmim w=22.8u l=22.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {equal to CINT, bottom plate on VSS keeps VZERO quiet} 40 -460 0 0 0.15 0.15 {}
T {track switch A-VINT and dump switch A-X} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=TAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -240 0 0 {name=l4 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {transmission gate, 2 kOhm settles 0.8 pF well inside the track and dump phases} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=TAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -210 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -240 0 0 {name=l8 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 260 -270 0 1 {name=l9 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 260 -240 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {twice the nmos width, so both halves inject alike} 280 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=DAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 -240 0 0 {name=l12 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 500 -210 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 -240 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {transmission gate, 2 kOhm settles 0.8 pF well inside the track and dump phases} 520 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=DAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -210 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 -240 0 0 {name=l16 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 740 -270 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 -240 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {twice the nmos width, so both halves inject alike} 760 -200 0 0 0.15 0.15 {}
T {event latches} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=LUP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l19 sig_type=std_logic lab=LU_m}
C {lab_pin.sym} -20 20 0 0 {name=l20 sig_type=std_logic lab=CMP_UP}
C {lab_pin.sym} 20 -10 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 20 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 20 0 0 {name=LUP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 50 0 1 {name=l23 sig_type=std_logic lab=LU_m}
C {lab_pin.sym} 220 20 0 0 {name=l24 sig_type=std_logic lab=TOK}
C {lab_pin.sym} 260 -10 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 20 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 20 0 0 {name=LUP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 50 0 1 {name=l27 sig_type=std_logic lab=LU_m}
C {lab_pin.sym} 460 20 0 0 {name=l28 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 500 -10 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 20 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 20 0 0 {name=LUP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 1 {name=l31 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 700 20 0 0 {name=l32 sig_type=std_logic lab=QU}
C {lab_pin.sym} 740 -10 0 1 {name=l33 sig_type=std_logic lab=LU_m}
C {lab_pin.sym} 740 20 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 20 0 0 {name=LUN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -10 0 1 {name=l35 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 940 20 0 0 {name=l36 sig_type=std_logic lab=CMP_UP}
C {lab_pin.sym} 980 50 0 1 {name=l37 sig_type=std_logic lab=LU_a}
C {lab_pin.sym} 980 20 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=LUN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 1 {name=l39 sig_type=std_logic lab=LU_a}
C {lab_pin.sym} 1180 20 0 0 {name=l40 sig_type=std_logic lab=TOK}
C {lab_pin.sym} 1220 50 0 1 {name=l41 sig_type=std_logic lab=LU_b}
C {lab_pin.sym} 1220 20 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 20 0 0 {name=LUN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -10 0 1 {name=l43 sig_type=std_logic lab=LU_b}
C {lab_pin.sym} 1420 20 0 0 {name=l44 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 1460 50 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 20 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 20 0 0 {name=LUN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -10 0 1 {name=l47 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 1660 20 0 0 {name=l48 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1700 50 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 20 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=RUPA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l51 sig_type=std_logic lab=RU_m}
C {lab_pin.sym} -20 220 0 0 {name=l52 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 20 190 0 1 {name=l53 sig_type=std_logic lab=RI_m}
C {lab_pin.sym} 20 220 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 220 0 0 {name=RUPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 1 {name=l55 sig_type=std_logic lab=QU}
C {lab_pin.sym} 220 220 0 0 {name=l56 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 260 190 0 1 {name=l57 sig_type=std_logic lab=RU_m}
C {lab_pin.sym} 260 220 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=RUNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l59 sig_type=std_logic lab=QU}
C {lab_pin.sym} 460 220 0 0 {name=l60 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 500 250 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 220 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=RUNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l63 sig_type=std_logic lab=QU}
C {lab_pin.sym} 700 220 0 0 {name=l64 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 740 250 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=LDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l67 sig_type=std_logic lab=LD_m}
C {lab_pin.sym} 940 220 0 0 {name=l68 sig_type=std_logic lab=CMP_DN}
C {lab_pin.sym} 980 190 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 220 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=LDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l71 sig_type=std_logic lab=LD_m}
C {lab_pin.sym} 1180 220 0 0 {name=l72 sig_type=std_logic lab=TOK}
C {lab_pin.sym} 1220 190 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=LDP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l75 sig_type=std_logic lab=LD_m}
C {lab_pin.sym} 1420 220 0 0 {name=l76 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 1460 190 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 220 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=LDP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l79 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 1660 220 0 0 {name=l80 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1700 190 0 1 {name=l81 sig_type=std_logic lab=LD_m}
C {lab_pin.sym} 1700 220 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=LDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l83 sig_type=std_logic lab=QBD}
C {lab_pin.sym} -20 420 0 0 {name=l84 sig_type=std_logic lab=CMP_DN}
C {lab_pin.sym} 20 450 0 1 {name=l85 sig_type=std_logic lab=LD_a}
C {lab_pin.sym} 20 420 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 0 {name=LDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l87 sig_type=std_logic lab=LD_a}
C {lab_pin.sym} 220 420 0 0 {name=l88 sig_type=std_logic lab=TOK}
C {lab_pin.sym} 260 450 0 1 {name=l89 sig_type=std_logic lab=LD_b}
C {lab_pin.sym} 260 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 420 0 0 {name=LDN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l91 sig_type=std_logic lab=LD_b}
C {lab_pin.sym} 460 420 0 0 {name=l92 sig_type=std_logic lab=QBU}
C {lab_pin.sym} 500 450 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 420 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 420 0 0 {name=LDN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l95 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 700 420 0 0 {name=l96 sig_type=std_logic lab=QD}
C {lab_pin.sym} 740 450 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 420 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 420 0 0 {name=RDPA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l99 sig_type=std_logic lab=RD_m}
C {lab_pin.sym} 940 420 0 0 {name=l100 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 980 390 0 1 {name=l101 sig_type=std_logic lab=DI_m}
C {lab_pin.sym} 980 420 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=RDPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l103 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1180 420 0 0 {name=l104 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 1220 390 0 1 {name=l105 sig_type=std_logic lab=RD_m}
C {lab_pin.sym} 1220 420 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 420 0 0 {name=RDNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l107 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1420 420 0 0 {name=l108 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 1460 450 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 420 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 420 0 0 {name=RDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 1 {name=l111 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1660 420 0 0 {name=l112 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 1700 450 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 420 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=QOPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l115 sig_type=std_logic lab=QO_m}
C {lab_pin.sym} -20 620 0 0 {name=l116 sig_type=std_logic lab=QU}
C {lab_pin.sym} 20 590 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 620 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 620 0 0 {name=QOPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 650 0 1 {name=l119 sig_type=std_logic lab=QN}
C {lab_pin.sym} 220 620 0 0 {name=l120 sig_type=std_logic lab=QD}
C {lab_pin.sym} 260 590 0 1 {name=l121 sig_type=std_logic lab=QO_m}
C {lab_pin.sym} 260 620 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 620 0 0 {name=QONA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l123 sig_type=std_logic lab=QN}
C {lab_pin.sym} 460 620 0 0 {name=l124 sig_type=std_logic lab=QU}
C {lab_pin.sym} 500 650 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 620 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 620 0 0 {name=QONB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l127 sig_type=std_logic lab=QN}
C {lab_pin.sym} 700 620 0 0 {name=l128 sig_type=std_logic lab=QD}
C {lab_pin.sym} 740 650 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 620 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=QIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 590 0 1 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 620 0 0 {name=l132 sig_type=std_logic lab=QN}
C {lab_pin.sym} 980 650 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 620 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 620 0 0 {name=QIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l135 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 620 0 0 {name=l136 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1220 590 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 620 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {break-before-make phases} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Q1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l139 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 880 0 0 {name=l140 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 910 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 880 0 0 {name=Q1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 910 0 1 {name=l143 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 220 880 0 0 {name=l144 sig_type=std_logic lab=Q}
C {lab_pin.sym} 260 850 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 880 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 880 0 0 {name=Q2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 850 0 1 {name=l147 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 460 880 0 0 {name=l148 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 500 910 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 880 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=Q2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 910 0 1 {name=l151 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 700 880 0 0 {name=l152 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 740 850 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 880 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=Q3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l155 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 940 880 0 0 {name=l156 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 980 910 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=Q3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l159 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1180 880 0 0 {name=l160 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1220 850 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 880 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 880 0 0 {name=Q4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l163 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1420 880 0 0 {name=l164 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1460 910 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 880 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=Q4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 910 0 1 {name=l167 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1660 880 0 0 {name=l168 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1700 850 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 880 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=DMA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l171 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} -20 1080 0 0 {name=l172 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1050 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1080 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1080 0 0 {name=DMB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1110 0 1 {name=l175 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 220 1080 0 0 {name=l176 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 260 1050 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 1080 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1080 0 0 {name=DMC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1050 0 1 {name=l179 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 460 1080 0 0 {name=l180 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 1110 0 1 {name=l181 sig_type=std_logic lab=DM_m}
C {lab_pin.sym} 500 1080 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1080 0 0 {name=DMD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1050 0 1 {name=l183 sig_type=std_logic lab=DM_m}
C {lab_pin.sym} 700 1080 0 0 {name=l184 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 740 1110 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1080 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1080 0 0 {name=DMIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1050 0 1 {name=l187 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 940 1080 0 0 {name=l188 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 980 1110 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1080 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1080 0 0 {name=DMIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 1 {name=l191 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 1180 1080 0 0 {name=l192 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 1220 1050 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1080 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1080 0 0 {name=TKPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1110 0 1 {name=l195 sig_type=std_logic lab=TK_m}
C {lab_pin.sym} 1420 1080 0 0 {name=l196 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1460 1050 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1080 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1080 0 0 {name=TKPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l199 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1660 1080 0 0 {name=l200 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 1700 1050 0 1 {name=l201 sig_type=std_logic lab=TK_m}
C {lab_pin.sym} 1700 1080 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=TKNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l203 sig_type=std_logic lab=TRK}
C {lab_pin.sym} -20 1280 0 0 {name=l204 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1310 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1280 0 0 {name=TKNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1250 0 1 {name=l207 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 220 1280 0 0 {name=l208 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 260 1310 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1280 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1280 0 0 {name=TKIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l211 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 460 1280 0 0 {name=l212 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 500 1310 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1280 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=TKIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1310 0 1 {name=l215 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 700 1280 0 0 {name=l216 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 740 1250 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1280 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {delay bias} 0 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=BD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l219 sig_type=std_logic lab=IN_DLY}
C {lab_pin.sym} -20 1540 0 0 {name=l220 sig_type=std_logic lab=IN_DLY}
C {lab_pin.sym} 20 1510 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {bias diode, 5 uA} 40 1580 0 0 0.15 0.15 {}
T {dump timer: slow charge while Q, hard reset otherwise} 0 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=DC1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l223 sig_type=std_logic lab=DL_s}
C {lab_pin.sym} -20 1800 0 0 {name=l224 sig_type=std_logic lab=IN_DLY}
C {lab_pin.sym} 20 1770 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {half of the 5 uA bias} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1800 0 0 {name=DC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1830 0 1 {name=l227 sig_type=std_logic lab=DL}
C {lab_pin.sym} 220 1800 0 0 {name=l228 sig_type=std_logic lab=QN}
C {lab_pin.sym} 260 1770 0 1 {name=l229 sig_type=std_logic lab=DL_s}
C {lab_pin.sym} 260 1800 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=DC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l231 sig_type=std_logic lab=DL}
C {lab_pin.sym} 460 1800 0 0 {name=l232 sig_type=std_logic lab=QN}
C {lab_pin.sym} 500 1830 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1800 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1800 0 0 {name=CDL model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l235 sig_type=std_logic lab=DL}
C {lab_pin.sym} 720 1830 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {0.34 pF at 2.5 uA gives about 75 ns of dump} 760 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=DL1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l237 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 940 1800 0 0 {name=l238 sig_type=std_logic lab=DL}
C {lab_pin.sym} 980 1830 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=DL1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l241 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 1180 1800 0 0 {name=l242 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1220 1770 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=DL2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l245 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 1420 1800 0 0 {name=l246 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 1460 1830 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1800 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1800 0 0 {name=DL2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 1 {name=l249 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 1660 1800 0 0 {name=l250 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 1700 1770 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1800 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {track timer: slow charge while not Q} 0 1910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=TC1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l253 sig_type=std_logic lab=DT_s}
C {lab_pin.sym} -20 2000 0 0 {name=l254 sig_type=std_logic lab=IN_DLY}
C {lab_pin.sym} 20 1970 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {half of the 5 uA bias} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2000 0 0 {name=TC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2030 0 1 {name=l257 sig_type=std_logic lab=DT}
C {lab_pin.sym} 220 2000 0 0 {name=l258 sig_type=std_logic lab=Q}
C {lab_pin.sym} 260 1970 0 1 {name=l259 sig_type=std_logic lab=DT_s}
C {lab_pin.sym} 260 2000 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2000 0 0 {name=TC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l261 sig_type=std_logic lab=DT}
C {lab_pin.sym} 460 2000 0 0 {name=l262 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 2030 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2000 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 2000 0 0 {name=CDT model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l265 sig_type=std_logic lab=DT}
C {lab_pin.sym} 720 2030 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {0.12 pF at 2.5 uA gives about 25 ns of track before a repeat} 760 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=DT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l267 sig_type=std_logic lab=TOKB}
C {lab_pin.sym} 940 2000 0 0 {name=l268 sig_type=std_logic lab=DT}
C {lab_pin.sym} 980 2030 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2000 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=DT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l271 sig_type=std_logic lab=TOKB}
C {lab_pin.sym} 1180 2000 0 0 {name=l272 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1220 1970 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2000 0 1 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=DT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l275 sig_type=std_logic lab=TOK}
C {lab_pin.sym} 1420 2000 0 0 {name=l276 sig_type=std_logic lab=TOKB}
C {lab_pin.sym} 1460 2030 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2000 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2000 0 0 {name=DT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2030 0 1 {name=l279 sig_type=std_logic lab=TOK}
C {lab_pin.sym} 1660 2000 0 0 {name=l280 sig_type=std_logic lab=TOKB}
C {lab_pin.sym} 1700 1970 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2000 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {event outputs} 0 2110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=EU1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l283 sig_type=std_logic lab=EUB}
C {lab_pin.sym} -20 2200 0 0 {name=l284 sig_type=std_logic lab=QU}
C {lab_pin.sym} 20 2230 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2200 0 0 {name=EU1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2230 0 1 {name=l287 sig_type=std_logic lab=EUB}
C {lab_pin.sym} 220 2200 0 0 {name=l288 sig_type=std_logic lab=QU}
C {lab_pin.sym} 260 2170 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 2200 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2200 0 0 {name=EU2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 1 {name=l291 sig_type=std_logic lab=EV_UP}
C {lab_pin.sym} 460 2200 0 0 {name=l292 sig_type=std_logic lab=EUB}
C {lab_pin.sym} 500 2230 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2200 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=EU2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2230 0 1 {name=l295 sig_type=std_logic lab=EV_UP}
C {lab_pin.sym} 700 2200 0 0 {name=l296 sig_type=std_logic lab=EUB}
C {lab_pin.sym} 740 2170 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 2200 0 1 {name=l298 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=ED1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l299 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 940 2200 0 0 {name=l300 sig_type=std_logic lab=QD}
C {lab_pin.sym} 980 2230 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2200 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=ED1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l303 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1180 2200 0 0 {name=l304 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1220 2170 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l306 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=ED2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l307 sig_type=std_logic lab=EV_DN}
C {lab_pin.sym} 1420 2200 0 0 {name=l308 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1460 2230 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2200 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2200 0 0 {name=ED2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2230 0 1 {name=l311 sig_type=std_logic lab=EV_DN}
C {lab_pin.sym} 1660 2200 0 0 {name=l312 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1700 2170 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2200 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l315 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 2430 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 2400 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 240 2370 0 1 {name=l317 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 2430 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {clear by INIT} 0 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=RUPI l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l401 sig_type=std_logic lab=RI_m}
C {lab_pin.sym} -20 2620 0 0 {name=l402 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 20 2590 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2620 0 1 {name=l404 sig_type=std_logic lab=VDD}
T {third series device, all three 1.5 um keep the set edge} 40 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2620 0 0 {name=RUNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2590 0 1 {name=l405 sig_type=std_logic lab=QU}
C {lab_pin.sym} 220 2620 0 0 {name=l406 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 260 2650 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 2620 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {as the reset device} 280 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2620 0 0 {name=RDPI l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2650 0 1 {name=l409 sig_type=std_logic lab=DI_m}
C {lab_pin.sym} 460 2620 0 0 {name=l410 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 500 2590 0 1 {name=l411 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2620 0 1 {name=l412 sig_type=std_logic lab=VDD}
T {as RUPI} 520 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2620 0 0 {name=RDNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2590 0 1 {name=l413 sig_type=std_logic lab=QD}
C {lab_pin.sym} 700 2620 0 0 {name=l414 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 740 2650 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2620 0 1 {name=l416 sig_type=std_logic lab=VSS}
T {as the reset device} 760 2680 0 0 0.15 0.15 {}
T {INIT clears both latches, because the latches and the dump timer also hold a mid-level state} 0 2730 0 0 0.15 0.15 {}
