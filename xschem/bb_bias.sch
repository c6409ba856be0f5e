v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bb_bias.sch    reference mirrors and T^2 tail current
------------------------------------------------------------} -600 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -900 -860 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -900 -820 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -900 -780 0 0 {name=p3 lab=IREF sim_pinnumber=3}
C {iopin.sym} -900 -740 0 0 {name=p4 lab=IPTAT sim_pinnumber=4}
C {opin.sym} -900 -700 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {opin.sym} -900 -660 0 0 {name=p6 lab=VBPC sim_pinnumber=6}
C {opin.sym} -900 -620 0 0 {name=p7 lab=ITAIL sim_pinnumber=7}
C {opin.sym} -900 -580 0 0 {name=p8 lab=IP_OTA sim_pinnumber=8}
C {opin.sym} -900 -540 0 0 {name=p9 lab=IN_OTA sim_pinnumber=9}
C {opin.sym} -900 -500 0 0 {name=p10 lab=IN_INT sim_pinnumber=10}
C {opin.sym} -900 -460 0 0 {name=p11 lab=IP_CMP sim_pinnumber=11}
C {opin.sym} -900 -420 0 0 {name=p12 lab=IN_CMP sim_pinnumber=12}
C {opin.sym} -900 -380 0 0 {name=p13 lab=IP_THR sim_pinnumber=13}
C {opin.sym} -900 -340 0 0 {name=p14 lab=IN_THR sim_pinnumber=14}
C {opin.sym} -900 -300 0 0 {name=p15 lab=IN_DLY sim_pinnumber=15}
T {FLAT REFERENCE} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RREF w=2u l=109.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -770 0 1 {name=l124 sig_type=std_logic lab=sref}
T {15 uA at the drop of the trim legs' degeneration} 40 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MREF l=6u w=135u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=sref}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {270 DAC units at the main source density, 10 uA} 60 -520 0 0 0.2 0.2 {}
T {plain diode, so the reference never waits on VBPC} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RVBP w=5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -120 0 1 {name=l10 sig_type=std_logic lab=VBP}
T {about 100 Ohm, carries the DAC gate leakage} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MCB l=6u w=10.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l11 sig_type=std_logic lab=scb}
C {lab_pin.sym} 380 -500 0 0 {name=l12 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 -470 0 1 {name=l13 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 -500 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {4 uA at 5x unit density sets VBPC} 460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -800 0 0 {name=RCB w=0.5u l=102.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -830 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -770 0 1 {name=l128 sig_type=std_logic lab=scb}
T {same drop as RREF at 4 uA, keeps 15 uA in RREF} 440 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=NCB l=10u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l15 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 -300 0 0 {name=l16 sig_type=std_logic lab=VN}
C {lab_pin.sym} 420 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {4 uA slews the cascode gates of both legs} 460 -320 0 0 0.2 0.2 {}
T {FLAT OUTPUTS} 800 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MVN l=6u w=67.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l19 sig_type=std_logic lab=sref}
C {lab_pin.sym} 780 -500 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 -470 0 1 {name=l21 sig_type=std_logic lab=VN}
C {lab_pin.sym} 820 -500 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {5 uA, uncascoded so VN never waits on VBPC} 860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=NVN l=10u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l27 sig_type=std_logic lab=VN}
C {lab_pin.sym} 780 -200 0 0 {name=l28 sig_type=std_logic lab=VN}
C {lab_pin.sym} 820 -170 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {5 NMOS units, long L for output resistance} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=NINOTA l=10u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l31 sig_type=std_logic lab=IN_OTA}
C {lab_pin.sym} 1180 -200 0 0 {name=l32 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1220 -170 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {5 uA} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=NININT l=10u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l35 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 1480 -200 0 0 {name=l36 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1520 -170 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {5 uA} 1560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=NINCMP l=10u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l39 sig_type=std_logic lab=IN_CMP}
C {lab_pin.sym} 1780 -200 0 0 {name=l40 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1820 -170 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {5 uA} 1860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=NINTHR l=10u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l43 sig_type=std_logic lab=IN_THR}
C {lab_pin.sym} 2080 -200 0 0 {name=l44 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2120 -170 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {5 uA} 2160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=NINDLY l=10u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l47 sig_type=std_logic lab=IN_DLY}
C {lab_pin.sym} 2380 -200 0 0 {name=l48 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2420 -170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {5 uA} 2460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=NIP l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l51 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1180 -450 0 0 {name=l52 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1220 -420 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -450 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {2 uA} 1260 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MIP l=6u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l56 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1220 -570 0 1 {name=l57 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1220 -600 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {low Vov diode, outputs reach VDD - 0.3 V} 1260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MIPOTA l=6u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l60 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1520 -570 0 1 {name=l61 sig_type=std_logic lab=IP_OTA}
C {lab_pin.sym} 1520 -600 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {5 uA} 1560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MIPCMP l=6u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l64 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1820 -570 0 1 {name=l65 sig_type=std_logic lab=IP_CMP}
C {lab_pin.sym} 1820 -600 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {5 uA} 1860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MIPTHR l=6u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -600 0 0 {name=l68 sig_type=std_logic lab=vip}
C {lab_pin.sym} 2120 -570 0 1 {name=l69 sig_type=std_logic lab=IP_THR}
C {lab_pin.sym} 2120 -600 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {5 uA} 2160 -620 0 0 0.2 0.2 {}
T {PTAT INPUT} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=3u w=1200u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l72 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 20 330 0 1 {name=l73 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 20 300 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {weak inversion, IC near 0.05} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPC l=3u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l76 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 420 330 0 1 {name=l77 sig_type=std_logic lab=np}
C {lab_pin.sym} 420 300 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {1/10 of MP1} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=NP l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l79 sig_type=std_logic lab=np}
C {lab_pin.sym} 380 450 0 0 {name=l80 sig_type=std_logic lab=np}
C {lab_pin.sym} 420 480 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {1 uA PTAT} 460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=NPS l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l83 sig_type=std_logic lab=tc}
C {lab_pin.sym} 780 450 0 0 {name=l84 sig_type=std_logic lab=np}
C {lab_pin.sym} 820 480 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {1 uA PTAT} 860 430 0 0 0.2 0.2 {}
T {TRANSLINEAR LOOP} 1200 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MT5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l88 sig_type=std_logic lab=td}
C {lab_pin.sym} 1220 280 0 1 {name=l89 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1220 250 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {feeds the shared well, may run in triode} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MT4 l=3u w=700u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l91 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1180 400 0 0 {name=l92 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1220 430 0 1 {name=l93 sig_type=std_logic lab=td}
C {lab_pin.sym} 1220 400 0 1 {name=l94 sig_type=std_logic lab=ts}
T {own n-well at ts} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=NT4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l95 sig_type=std_logic lab=td}
C {lab_pin.sym} 1180 550 0 0 {name=l96 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1220 580 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {1 uA flat} 1260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MT2 l=3u w=1800u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l99 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1580 400 0 0 {name=l100 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1620 430 0 1 {name=l101 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1620 400 0 1 {name=l102 sig_type=std_logic lab=ts}
T {own n-well at ts} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MTO l=3u w=6480u ng=324 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 250 0 0 {name=l104 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2020 280 0 1 {name=l105 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 2020 250 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {sets 23 uA at 27 C} 2060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=CT model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 180 0 1 {name=l108 sig_type=std_logic lab=tdz}
C {sg13g2_pr/rppd.sym} 1800 150 0 0 {name=RZ w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 120 0 1 {name=l125 sig_type=std_logic lab=tdz}
C {lab_pin.sym} 1800 180 0 1 {name=l126 sig_type=std_logic lab=td}
T {zero near crossover, 60 deg at every corner} 1840 130 0 0 0.2 0.2 {}
T {loop compensation} 1640 130 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 850 0 0 {name=CWVBP model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 820 0 1 {name=l109 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 880 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 850 0 0 {name=CWVBPC model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 820 0 1 {name=l111 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 200 880 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 850 0 0 {name=CWIREF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 820 0 1 {name=l113 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 880 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 850 0 0 {name=CWIPTAT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 820 0 1 {name=l115 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 600 880 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 850 0 0 {name=CWITAIL model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 820 0 1 {name=l117 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 800 880 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=CWVN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 820 0 1 {name=l119 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1000 880 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 850 0 0 {name=CWVIP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 820 0 1 {name=l121 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1200 880 0 1 {name=l122 sig_type=std_logic lab=VSS}
