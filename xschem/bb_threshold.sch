v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_threshold.sch    replica zero level and mirrored threshold stacks} -400 -700 0 0 0.4 0.4 {}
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
T {feed cascodes} 480 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -500 0 0 {name=CU1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=LAB_CU1s sig_type=std_logic lab=QU1}
C {lab_pin.sym} 460 -500 0 0 {name=LAB_CU1g sig_type=std_logic lab=KC}
C {lab_pin.sym} 500 -470 0 1 {name=LAB_CU1d sig_type=std_logic lab=GU1}
C {lab_pin.sym} 500 -500 0 1 {name=LAB_CU1b sig_type=std_logic lab=VDD}
T {holds every unit at one V_ds} 520 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -500 0 0 {name=CU2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -530 0 1 {name=LAB_CU2s sig_type=std_logic lab=QU2}
C {lab_pin.sym} 700 -500 0 0 {name=LAB_CU2g sig_type=std_logic lab=KC}
C {lab_pin.sym} 740 -470 0 1 {name=LAB_CU2d sig_type=std_logic lab=GU2}
C {lab_pin.sym} 740 -500 0 1 {name=LAB_CU2b sig_type=std_logic lab=VDD}
T {as XCU1} 760 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -500 0 0 {name=CL1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -530 0 1 {name=LAB_CL1s sig_type=std_logic lab=QL1}
C {lab_pin.sym} 940 -500 0 0 {name=LAB_CL1g sig_type=std_logic lab=KC}
C {lab_pin.sym} 980 -470 0 1 {name=LAB_CL1d sig_type=std_logic lab=GL1}
C {lab_pin.sym} 980 -500 0 1 {name=LAB_CL1b sig_type=std_logic lab=VDD}
T {as XCU1} 1000 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=CL2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=LAB_CL2s sig_type=std_logic lab=QL2}
C {lab_pin.sym} 1180 -500 0 0 {name=LAB_CL2g sig_type=std_logic lab=KC}
C {lab_pin.sym} 1220 -470 0 1 {name=LAB_CL2d sig_type=std_logic lab=GL2}
C {lab_pin.sym} 1220 -500 0 1 {name=LAB_CL2b sig_type=std_logic lab=VDD}
T {as XCU1} 1240 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -500 0 0 {name=CR l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -530 0 1 {name=LAB_CRs sig_type=std_logic lab=QR}
C {lab_pin.sym} 1420 -500 0 0 {name=LAB_CRg sig_type=std_logic lab=KC}
C {lab_pin.sym} 1460 -470 0 1 {name=LAB_CRd sig_type=std_logic lab=NG}
C {lab_pin.sym} 1460 -500 0 1 {name=LAB_CRb sig_type=std_logic lab=VDD}
T {two units, as XCU1} 1480 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -500 0 0 {name=PK l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -530 0 1 {name=LAB_PKs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -500 0 0 {name=LAB_PKg sig_type=std_logic lab=KC}
C {lab_pin.sym} 1700 -470 0 1 {name=LAB_PKd sig_type=std_logic lab=KC}
C {lab_pin.sym} 1700 -500 0 1 {name=LAB_PKb sig_type=std_logic lab=VDD}
T {dense, leaves the feeds 0.1 V of V_ds} 1720 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -500 0 0 {name=NKD l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -530 0 1 {name=LAB_NKDd sig_type=std_logic lab=KC}
C {lab_pin.sym} 1900 -500 0 0 {name=LAB_NKDg sig_type=std_logic lab=NKG}
C {lab_pin.sym} 1940 -470 0 1 {name=LAB_NKDs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -500 0 1 {name=LAB_NKDb sig_type=std_logic lab=VSS}
T {as XNKG, feeds XPK} 1960 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -500 0 0 {name=NKG l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -530 0 1 {name=LAB_NKGd sig_type=std_logic lab=NKG}
C {lab_pin.sym} 2140 -500 0 0 {name=LAB_NKGg sig_type=std_logic lab=NKG}
C {lab_pin.sym} 2180 -470 0 1 {name=LAB_NKGs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -500 0 1 {name=LAB_NKGb sig_type=std_logic lab=VSS}
T {own diode, so KC and NG cannot both rest at zero} 2200 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=PKF l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=LAB_PKFs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -500 0 0 {name=LAB_PKFg sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 2420 -470 0 1 {name=LAB_PKFd sig_type=std_logic lab=NKG}
C {lab_pin.sym} 2420 -500 0 1 {name=LAB_PKFb sig_type=std_logic lab=VDD}
T {one unit, as XPU1} 2440 -460 0 0 0.15 0.15 {}
T {stack currents} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MD l=8u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l6 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 20 -210 0 1 {name=l7 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {reference diode, ten units for the bias sink} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=PU1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -240 0 0 {name=l10 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 260 -210 0 1 {name=l11 sig_type=std_logic lab=QU1}
C {lab_pin.sym} 260 -240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one unit, wide so it saturates 0.2 V below VDD} 280 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=PU2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -240 0 0 {name=l14 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 500 -210 0 1 {name=l15 sig_type=std_logic lab=QU2}
C {lab_pin.sym} 500 -240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {as XPU1} 520 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=PL1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -240 0 0 {name=l18 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 740 -210 0 1 {name=l19 sig_type=std_logic lab=QL1}
C {lab_pin.sym} 740 -240 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {as XPU1, same unit for both polarities} 760 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -240 0 0 {name=PL2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -240 0 0 {name=l22 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 980 -210 0 1 {name=l23 sig_type=std_logic lab=QL2}
C {lab_pin.sym} 980 -240 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {as XPU1} 1000 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=PR l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -240 0 0 {name=l26 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 1220 -210 0 1 {name=l27 sig_type=std_logic lab=QR}
C {lab_pin.sym} 1220 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {two units feed the sink reference} 1240 -200 0 0 0.15 0.15 {}
T {sink of the lower stack} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=N0C l=2u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l29 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 40 0 0 {name=l30 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 20 70 0 1 {name=l31 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 40 0 1 {name=l32 sig_type=std_logic lab=DN}
T {XLB1 made 5 % wider for its lower V_ds, so DN meets VTH_LO} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=N0 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l33 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 40 0 0 {name=l34 sig_type=std_logic lab=NG}
C {lab_pin.sym} 260 70 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 40 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {long, carries the two units of XPR} 280 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=NK l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l37 sig_type=std_logic lab=VTH_LO}
C {lab_pin.sym} 460 40 0 0 {name=l38 sig_type=std_logic lab=NG}
C {lab_pin.sym} 500 70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as XN0, same drain voltage} 520 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=NZC l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 10 0 1 {name=l41 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 700 40 0 0 {name=l42 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 740 70 0 1 {name=l43 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 740 40 0 1 {name=l44 sig_type=std_logic lab=DZ}
T {as XN0C} 760 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 40 0 0 {name=NZ l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 10 0 1 {name=l45 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 940 40 0 0 {name=l46 sig_type=std_logic lab=NG}
C {lab_pin.sym} 980 70 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 40 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {takes back the two units the stacks put into VZERO} 1000 80 0 0 0.15 0.15 {}
T {upper stack on VZERO, own p-wells} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=SB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l49 sig_type=std_logic lab=MU}
C {lab_pin.sym} -20 280 0 0 {name=l50 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 20 310 0 1 {name=l51 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 20 280 0 1 {name=l52 sig_type=std_logic lab=VZERO}
T {two units, carries both stages} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 280 0 0 {name=SA1 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 1 {name=l53 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 220 280 0 0 {name=l54 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 260 310 0 1 {name=l55 sig_type=std_logic lab=MU}
C {lab_pin.sym} 260 280 0 1 {name=l56 sig_type=std_logic lab=MU}
T {12 times the density step of XSB2} 280 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=SB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l57 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 460 280 0 0 {name=l58 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 500 310 0 1 {name=l59 sig_type=std_logic lab=MU}
C {lab_pin.sym} 500 280 0 1 {name=l60 sig_type=std_logic lab=MU}
T {unit, moderate inversion bends V_q to G_m} 520 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 280 0 0 {name=SA2 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l61 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 700 280 0 0 {name=l62 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 740 310 0 1 {name=l63 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 740 280 0 1 {name=l64 sig_type=std_logic lab=VTH_HI}
T {as XSA1} 760 320 0 0 0.15 0.15 {}
T {lower stack, the upper one moved down by V_q} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=LB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l65 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 540 0 0 {name=l66 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=VTH_LO}
C {lab_pin.sym} 20 540 0 1 {name=l68 sig_type=std_logic lab=VTH_LO}
T {as XSB1} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 540 0 0 {name=LA1 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=l69 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 220 540 0 0 {name=l70 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 260 570 0 1 {name=l71 sig_type=std_logic lab=ML}
C {lab_pin.sym} 260 540 0 1 {name=l72 sig_type=std_logic lab=ML}
T {as XSA1} 280 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 540 0 0 {name=LB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l73 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 460 540 0 0 {name=l74 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 500 570 0 1 {name=l75 sig_type=std_logic lab=ML}
C {lab_pin.sym} 500 540 0 1 {name=l76 sig_type=std_logic lab=ML}
T {as XSB2} 520 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=LA2 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l77 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 700 540 0 0 {name=l78 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 740 570 0 1 {name=l79 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 740 540 0 1 {name=l80 sig_type=std_logic lab=VZERO}
T {as XSA1} 760 580 0 0 0.15 0.15 {}
T {comparator kickback filter} 0 690 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CFH model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l81 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 0 810 0 1 {name=l82 sig_type=std_logic lab=VZERO}
T {0.3 pF, to VZERO so the threshold follows it} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 780 0 0 {name=CFL model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l83 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 240 810 0 1 {name=l84 sig_type=std_logic lab=VTH_LO}
T {as XCFH} 280 820 0 0 0.15 0.15 {}
T {wire loads} 0 930 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1020 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 990 0 1 {name=l85 sig_type=std_logic lab=VZERO}
C {lab_pin.sym} 0 1050 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1020 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 990 0 1 {name=l87 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 240 1050 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1020 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 990 0 1 {name=l89 sig_type=std_logic lab=VTH_HI}
C {lab_pin.sym} 480 1050 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1020 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l91 sig_type=std_logic lab=VTH_LO}
C {lab_pin.sym} 720 1050 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1020 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 990 0 1 {name=l93 sig_type=std_logic lab=GU1}
C {lab_pin.sym} 960 1050 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1020 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 990 0 1 {name=l95 sig_type=std_logic lab=GU2}
C {lab_pin.sym} 1200 1050 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1020 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 990 0 1 {name=l97 sig_type=std_logic lab=MU}
C {lab_pin.sym} 1440 1050 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1020 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1680 990 0 1 {name=l99 sig_type=std_logic lab=GL1}
C {lab_pin.sym} 1680 1050 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 1020 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 990 0 1 {name=l101 sig_type=std_logic lab=GL2}
C {lab_pin.sym} 1920 1050 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 1020 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 990 0 1 {name=l103 sig_type=std_logic lab=ML}
C {lab_pin.sym} 2160 1050 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1020 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 990 0 1 {name=l105 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2400 1050 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 1020 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2640 990 0 1 {name=l107 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2640 1050 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2880 1020 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2880 990 0 1 {name=l109 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 2880 1050 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3120 1020 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 990 0 1 {name=LAB_CW14t sig_type=std_logic lab=KC}
C {lab_pin.sym} 3120 1050 0 1 {name=LAB_CW14b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3360 1020 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3360 990 0 1 {name=LAB_CW15t sig_type=std_logic lab=QU1}
C {lab_pin.sym} 3360 1050 0 1 {name=LAB_CW15b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 1020 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 990 0 1 {name=LAB_CW16t sig_type=std_logic lab=QU2}
C {lab_pin.sym} 3600 1050 0 1 {name=LAB_CW16b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3840 1020 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3840 990 0 1 {name=LAB_CW17t sig_type=std_logic lab=QL1}
C {lab_pin.sym} 3840 1050 0 1 {name=LAB_CW17b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4080 1020 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4080 990 0 1 {name=LAB_CW18t sig_type=std_logic lab=QL2}
C {lab_pin.sym} 4080 1050 0 1 {name=LAB_CW18b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4320 1020 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4320 990 0 1 {name=LAB_CW19t sig_type=std_logic lab=QR}
C {lab_pin.sym} 4320 1050 0 1 {name=LAB_CW19b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4560 1020 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4560 990 0 1 {name=LAB_CW20t sig_type=std_logic lab=NKG}
C {lab_pin.sym} 4560 1050 0 1 {name=LAB_CW20b sig_type=std_logic lab=VSS}
