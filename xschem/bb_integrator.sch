v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bb_integrator.sch    single-transistor CTIA with init switch} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VINT}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=INIT}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=IN_INT}
T {ctia} 0 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M1 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VINT}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {40 uA at X near 0.48 V, eight unit fingers like the replica} 40 -460 0 0 0.15 0.15 {}
T {load, self-cascode, 8 x the bias} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPL l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=PL}
C {lab_pin.sym} -20 -240 0 0 {name=l6 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {8 x MPB, wide for a low Vsg at 1.08 V} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=MPLC l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -210 0 1 {name=l9 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 220 -240 0 0 {name=l10 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 260 -270 0 1 {name=l11 sig_type=std_logic lab=PL}
C {lab_pin.sym} 260 -240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {8 x MPBC, raises the load's output resistance} 280 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=MPB l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 460 -240 0 0 {name=l14 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 500 -270 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {bias diode, 5 uA} 520 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=MPBC l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -210 0 1 {name=l17 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 700 -240 0 0 {name=l18 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 740 -270 0 1 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 740 -240 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W/L ratio 4 to MPB keeps MPB near triode edge} 760 -200 0 0 0.15 0.15 {}
T {integration capacitor, top plate on X} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=CINT model=cap_cmim w=22.8u l=22.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 50 0 1 {name=l22 sig_type=std_logic lab=VINT}
T {0.78 pF, equal to C_r, sized to centre the gain between ss_cold and ff_hot} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 240 20 0 0 {name=CPB model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 240 -10 0 1 {name=l23 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 240 50 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of CINT} 280 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 20 0 0 {name=CPX model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 -10 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 50 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {wire load at the virtual ground} 520 60 0 0 0.15 0.15 {}
T {init switch} 0 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 280 0 0 {name=l28 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 20 310 0 1 {name=l29 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 20 280 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {resets CINT within INIT} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 280 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 280 0 0 {name=l32 sig_type=std_logic lab=INITB}
C {lab_pin.sym} 260 250 0 1 {name=l33 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 260 280 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {complementary half} 280 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=MII1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l35 sig_type=std_logic lab=INITB}
C {lab_pin.sym} 460 280 0 0 {name=l36 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 500 310 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 280 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {local inverter} 520 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=MII2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l39 sig_type=std_logic lab=INITB}
C {lab_pin.sym} 700 280 0 0 {name=l40 sig_type=std_logic lab=INIT}
C {lab_pin.sym} 740 250 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 280 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {local inverter} 760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l43 sig_type=std_logic lab=IN_INT}
C {lab_pin.sym} 960 310 0 1 {name=l44 sig_type=std_logic lab=VSS}
