.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures with cause and fix
.. ---------------------------------------------------------------------------

1 Design notes
==============

Each failure met while the channel was built is listed below with its cause and fix.

1. A reverse-parallel dump lost half the dump time to dead time. The bottom plate of C_r now sits on VSS, and the top plate alone tracks VINT and dumps onto X.
2. The operating point of the convert bench failed with the relaxation loop running at DC. The bench holds INIT for the first 100 ns, so the integrator is reset at the operating point.
3. The convert trim fixture without the threshold block nulled the OTA at about +16 mV. The threshold replica sets VZERO and with it the OTA's null, so the fixture keeps the threshold block.
4. In the ngspice control language a ``>`` inside ``let`` is taken as an output redirection, so the signed count was written to a file. The comparisons now use ``gt``.
5. The convert bench with a full duplicate fixture ran 18 minutes for each 68 us transient. The fixture now shares the bridge nodes and carries no trim DAC or comparator.
6. Linearity, sensitivity and current runs stop with a time step too small at node IREF after about 8 us. Every bias node is flat up to the failure, which comes when a comparator fires and VTH_HI is kicked by about 1.6 mV, so it is numerical. Degenerating the trim legs cut the gate charge on the IREF and VBP net to a third and moved the failure from 8.3 to 27 us at tt, with method gear. The cause is not yet removed.
7. The T^2 tail loop of the bias had 30 degrees of phase margin, because a second pole at TS, set by the well and gate capacitance of MT2 and MT4, sat near the 1 MHz crossover. A series zero resistor and a larger CT give at least 74 degrees at the three corners.
8. The 0.13 um bit switches of the trim legs leak at 105 C, and the leakage changes with the leg's output voltage. That alone moved the input by up to 41 uV for 50 mV of common mode. The switches are now longer, and wider only on the upper bits so that they still conduct at ss_cold.
9. The split cascodes that fed the threshold replica shared a fold node with the OTA output, so each cascode's flicker current flowed through the other into X (4 uVrms each). The replica copy now has its own input unit, fold sink, cascodes and PMOS unit.
10. The OTA's fold sinks and mirror gave 6 and 4.7 uVrms each, because of small gates and no degeneration. 70 mV of rppd degeneration, long-channel units and a 6,000 um2 input pair bring the OTA to 1.45 to 1.65 uVrms.
11. Multiplying the gains of two ideally driven loop copies ignored the coupling both ways through C_int and C_gd. Each loop is now broken once, in a checked copy of its cell, and measured by double injection.
12. The threshold stacks put a net current into VZERO that changes with temperature, so V_zero sits 7 mV below X when hot and 3.8 mV above it when cold. The stack currents into VZERO must cancel by construction. This is still open.
13. A transmission gate at X (about 0.5 V) on a 1.08 V supply at ss and -40 C has 40 kOhm, so the dump cannot settle and the track lag differs by 2 ns between the thresholds. The switches need a boosted gate drive rather than more width. This is still open.
14. A wrdata name of the form ``name_$var.dat`` is read as the variable ``var.dat``. The benches write ``{$var}``.
15. The conversion bench computed its count in the transient's plot, where the supply level vector did not exist, so every count failed and the run went on. The count now reads the level from the working plot, and the bench is a command that fails on any ngspice error.
16. With XSPICE devices in the circuit ngspice lowers trtol to 1. Raising it back to 7 (``set xtrtol``) let the reset loop fire spurious events 76 ns after a real one, and so did reltol 1e-3. The conversion bench keeps reltol 1e-4 and the lowered trtol, and takes its speed from a clock without breakpoints and from a trim search outside the transient.
17. The whole-channel transients that stop with a time step too small do so because the solution fills with NaN. Inside one 1 ns step a comparator regenerates and the event path starts to switch, its nodes a few fF against about 100 uS, and the kit's PSP103 and r3_cmc models have no Newton step limiting, so one overshooting iterate returns NaN. Every retry at a smaller step then starts from it, so ngspice names the first node of its list (IREF) and the stop moves with node order, step size, method or a 1 pA change elsewhere (the +0.25 mV linearity run at tt stops at 15.03 us, while +0.246, +0.248, +0.252 and +0.254 mV pass). A fix has to keep each step short against the regeneration, and it is judged by how many runs stop over a set of perturbed inputs, never by one run passing. This is still open.
18. The reference diode of the bias was fed only through a cascode whose gate came from VN, and VN came back through a cascode gated by the same line. That loop had a near-zero-current state, so the operating point failed at ss_cold and start-up took 34 to 44 us. With MREF as a plain diode and MVN driving VN directly, start-up took 15.3 us at tt, 21.7 us at ss_cold and 10.3 us at ff_hot, but the conversion transient at tt then stopped with a time step too small (note 17), so the change was taken back until that cause is found.
19. A DC sweep point that falls back to gmin stepping settled on a false solution 22 % above its neighbours in one trim seed. The trim bench sweeps the codes both ways and solves each code where the two sweeps disagree as its own operating point.
20. Dynamic bias on the comparators' input-pair tail kicked the threshold node by about 4 mV through the pair's gate capacitance, which undid the decision and made the comparator oscillate with a period of about 40 ns. Dynamic bias belongs on the stages after the first. The comparators are not yet redesigned.
21. The integration and reset capacitors of 22.5 um squares are 0.763 pF, not the 1.0 pF of the plan, and the gain reads 4.4 % high at tt. Squares of 23 um (0.797 pF) would centre it, but with them the conversion transient at tt stopped with a time step too small (note 17), so the 22.5 um squares stay for now.
22. Note 17 left the cause of the NaN step open. ngspice judges a step by the charge error of each capacitor against chgtol, 1e-14 C by default, which lets a 1 fF logic net move by 10 V in one step unnoticed. So the steps never shortened at an event, and each latch in the reset block regenerated inside one step. With chgtol at 1e-16 C the steps shorten at every event by themselves. Over eight perturbed 20 us runs at tt on the netlists of commit 6d09e4a (+-1, +-0.5, +0.7, -0.7, +0.246 and +0.254 mV) none stopped with a 10 ns limit, where one of eight stopped at the default with a 1 ns limit, and the 1 mV event period agrees with a 1 ns run at 1e-18 C within 0.005 %. Wire loads of 1 fF on the reset block's nets alone did not help (one of nine stopped).
23. With the plain reference diode, start-up at ss_cold still took 21.7 us, because VBPC was set by 1 uA into about 27 pF of cascode gates in the trim legs, and as VBPC fell the legs' gate charge pulled IREF low. MCB and NCB now carry 4 uA, and MCB has its own degeneration resistor so that RREF keeps the legs' current ratio. Start-up reads 9.3, 14.7 and 9.4 us at tt, ss_cold and ff_hot.
24. The T^2 tail stops cancelling G_m / V_q at ff and 105 C, because the translinear loop reads 9.2 % above its ideal product there against 5.2 to 5.7 % at 27 C. A law shared by the three processes cannot absorb that, so the tail law is unchanged until the cause (moderate inversion in the densest devices, or leakage) is found.
25. A control-language loop variable called ``temp`` sets the simulator option of that name as a word, which ngspice reports as a bad type. The gain-law bench loops over ``celsius``.
26. A first redesign of the comparators did not reach 2 ns within 15 uA. After the input pair, each stage runs at about 1 to 1.5 uA into 3 to 5 fF, about 1 GHz a stage, and a mirror chain ending in an inverter rests one PMOS gate voltage below the supply instead of at the inverter's threshold, which leaves 0.3 to 1.2 mV of systematic offset. A PMOS gain stage loaded by a current source mirrored from the bias cut the offset to 0.1 to 0.2 mV at 5.2 ns. Reaching 2 ns needs about twice the current in the later stages or a regenerative stage. That redesign was not committed.
27. In the first rebuilt threshold block only the lower stack's current passed through an NMOS sink, whose reference sat at another drain voltage, and the PMOS feeds change their current by about 2 %/V of drain voltage. The sink ran 0.4 % above the two lower feeds, so V_q- sat 0.5 to 2 mV above V_q+ (window bench, commit 28c1f86). Cascoding every feed and the sink reference from one gate equalised the units to 0.006 % and cut the difference to -0.09 to -0.29 mV at tt and -0.03 to -0.15 mV at ff_hot, but at ss_cold and 1.08 V the upper cascodes fall into triode (up to -1.42 mV left).
28. A stack diode of 12 by 1 um at 0.5 uA has 0.266 V of V_gs at ss and -40 C but 0.054 V at ff and 105 C. No one density gives both 0.2 V of source margin at ss_cold and 1.08 V and a diode in saturation at ff_hot, where V_q flattens near 214 mV and G_m / V_q drifts by 6.8 %. The diodes need a drain voltage that does not follow their gate voltage. This is still open.
29. A boosted NMOS dump switch in place of the transmission gate settles C_r to 0.034 mV of X at every corner (12.6 mV at ss_cold before), but dumping 0.14 pC through about 1 kOhm drives X 40 to 150 mV away from its level, faster than the integrator's loop follows, and the down events at ff_hot lose 11 to 12.5 fC each (a dump block bench on the first rebuilt block). A 20 kOhm series resistor halved the excursion but left 0.39 mV of residue at ss_cold and 10 fC of loss on the down events at ff_hot. An exponential dump moves X by about V_q 7.6 C_r / (T g_m1), so holding X within 10 mV needs a dump at nearly constant current. Neither rebuilt block nor the dump bench is committed, because the bench's operating point fails with the committed block.
30. The kick of the boosted gate must not be fired by sensing the gate. A kick fired from an inverter on the gate turned the precharge device off before the gate reached VDD, which then settled at 0.89 V at ss_cold. A separate timer fed like the dump timer fixes it.
31. The event latch and the dump timer have a stable operating point at mid levels (at tt QU 0.62 V, DL 0.62 V, DQ 0.59 V), in which the block holds EV_UP high and the track switch open until the first comparator crossing, 0.7 us after INIT at tt and 1.8 us at ss_cold. Schmitt inputs on the timer nodes would remove that point. This is still open.
32. The dump block bench first counted the integration between the freeze and the switch's gate edge as injected charge, about 6 fC with a slow gate ramp. Injection is measured against VINT on the ramp just before the freeze.
33. A current comparison whose load is mirrored from the bias leaves 0.1 to 0.4 mV of offset, because the last stage's trip point follows a current ratio that shifts with the corner. The comparators of commit 2eba2ba took the gain stage's load from a replica of the gain device at the mirror diode's level, so the stage tripped where its input equalled the diode voltage. The offsets were 0.03 mV or less at tt, ss_cold and ff_hot (comparator bench, commit 2eba2ba), with 5.1 to 5.9 ns at 0.29 mV/ns against the 2 ns of the plan and up to 0.66 ns of delay difference between the two cells at ff_hot. They were taken back with the rest (note 40).
34. The comparator bench read delay times ramp as offset on its slow ramp (2.9 uV/ns gives about 0.06 mV). The offset is taken from a DC sweep from the untripped side, over +-8 mV because gate leakage through the 100 MOhm input returns moves VINT by about 3 mV at ff_hot.
35. The shared cascode gate of the threshold feeds was first biased by a sink on a node that was itself fed through a cascode on that gate, so the block had a zero-current state. The gain-law bench at tt, -40 C and 1.08 V fell into it and read G_m as 167 uS. The cascode gate has its own diode fed from IN_THR.
36. The lower threshold stack's sink copies a stack device at a lower drain voltage, so DN sits 2.5 mV below VTH_LO at 27 C. A 5 % wider copy device centres it at tt and 27 C only, because the offset runs from -7.3 mV at ss and -40 C to +1.5 mV at ff and 27 C. A cascoded sink has no headroom at VTH_LO when hot (asymmetry up to 37 mV at ff and 105 C) and was taken back.
37. The whole channel's operating point also filled with NaN, at ss_cold for one sign of the conversion and at tt for the linearity deck once the comparators and thresholds were rebuilt, because the first Newton step from zero overshoots just as a transient step across a regeneration does. Node sets from the trim fixture alone did not cure it. The conversion bench now solves the channel's operating point in its own deck, trying a fixed list of five inputs until one converges, and starts both conversions from all of its node voltages; the other whole-channel decks shunt each node with 10 GOhm. The conversion at ss_cold then read 6.80 % (commit b4de0e7).
38. A sensitivity run read a node of an earlier operating point through a plot-prefixed name (``{$point}.v(sens)``), which failed after another plot had been destroyed, and it solved the reference point with the sensor resistor of the last run. The deck now carries each value out of the operating point's plot as a word and restores the sensor resistor first.
39. The linearity bench runs at mid code without trim, so at ff_hot the offset of about -270 uV leaves the +0.25 mV run without a single event in 20 us and the bench gives no figure. At ss_cold it reads 7.86 %. The bench must null the offset before its runs, as the conversion bench does. This is still open.
40. The CI run of commit df74922 failed. With the rebuilt threshold block (commit 28c1f86 on) the noise deck's operating point put the reset block's latch at its mid-level point (QU 0.62 V, dump held on, note 31) and the stability deck's operating point failed at tt; with the bias of commit 58217d0 alone both passed, but cmrr at ff_hot fell to 61.6 to 62.0 dB over 30 seeds (two to five seeds under 70 dB, with and without the node shunt), against 83.5 dB with the bias of commit 6d09e4a. The trim rows lost one ss_cold seed to a failed operating point. The circuits were taken back to the schematic of commit 6d09e4a, which last passed those rows, and the rebuilt bias, thresholds, comparators and capacitors wait for these faults to be mended: the latch's mid-level point, the threshold block's operating point in the small decks, and the trim legs' cascode-gate drive at ff and 105 C.
41. The noise and stability decks first kept the reset block's latch at its mid-level point with the rebuilt thresholds (note 40). Node sets on the latch nodes did not help. ngspice reported each one on a node that joins only the kit's MOS instances as a node set on a non-existent node and ignored it, and the down latch then settled at 0.62 V. The two decks now hold the track and dump switch gates in their track levels with sources, as the phase generator holds them between events, and the stability deck's dump copy holds them in their dump levels as before. Noise then read 2.87, 2.89 and 2.86 uVrms and the worst loop 83.7, 92.5 and 74.1 degrees at tt, ss_cold and ff_hot (commit 43377b8).
42. INIT did not reach the reset block, so after power-up its event latch and dump timer could stay at their mid-level point, with EV_UP high and the track switch open, until the first comparator crossing (note 31). INIT now clears both latches through a third series PMOS and a parallel NMOS in each latch's reset gate, and the series pull-up devices of both latches are 1.5 um wide against 1 um before, for the set edge with three in series.
43. With the bias of commit 58217d0 back, start-up reads 8.18, 12.66 and 9.75 us at tt, ss_cold and ff_hot, but cmrr at ff_hot read 60.4 dB worst, six of 30 seeds under 70 dB. The bias does not move with the common mode; the bridge moves the input by -0.73 to +0.88 uV over the 50 mV in every seed. In each failing seed an operating point failed Newton, gmin and source stepping, and ngspice took the end of its default 10 us transient operating point instead, while VBP still settled with about 2.4 us (10 uA into the legs' gates through about 31 kOhm) and sat 11.5 mV off. Seed 4 read 87 dB from a DC sweep of the bridge return, and the six seeds read 84.9 to 88.1 dB with a 200 us transient operating point. The cmrr deck now runs its transient operating point for 200 us, and cmrr at ff_hot reads 83.65 dB worst over 30 seeds (commit 19ed00b). The bias of commit 6d09e4a starts more slowly still, so a fallback in one of the two operating points that set the figure would have given it a false point too. Its CI run read 83.5 dB worst; which of its operating points fell back was not looked at.
44. With chgtol at 1e-16 C and the trtol of 1 that the XSPICE devices set, each event of the conversion took about 1,500 time steps of 1 to 4 ps (tt, +0.7 mV, 10 us): 634 at the comparator-to-latch edge, 441 at the end of the dump, where DL crosses its inverter, and 139 on the DT timer, with 27 % of the time points rejected for truncation error and 84 of 92 s in device evaluation. chgtol 1e-15 C with a trtol of 3 cut it to 678 steps an event, and eight perturbed 20 us runs at tt on the netlists of commit 8672b5f (+-1, +-0.5, +-0.7, +0.246 and +0.254 mV) all finished with no event of the wrong polarity. The 1 mV period agrees with a 1 ns, 1e-18 C run within 0.0003 %. chgtol 1e-14 C stopped with a time step too small at 6.4 us, and a trtol of 7 fired a second event 101 ns after a real one. The conversion and linearity decks take 1e-15 C and a trtol of 3; one conversion sign at tt then took 9.2 minutes against 24 before. On the netlists of commit 6d09e4a, 1e-15 C with a trtol of 1 had stopped one run and put one period 5 % off (note 22), so the perturbed set holds for the rebuilt blocks only and is to be repeated after each change of the event path.
45. Trapezoidal integration at the same tolerances stopped four of the eight perturbed runs with a time step too small and fired EV_UP and EV_DN at the same instant at +0.246 mV, so the benches keep gear.
46. The linearity bench now finds the nearest-null code with the conversion bench's own trim search before its three runs, which run side by side. At ff_hot it read 0.485 % with a trimmed offset of -26.9 uV (runs on the netlists of commit 8672b5f outside the sign-off), where before it gave no figure (note 39).
47. The gain-law bench on commit 19ed00b reads a worst drift of 1.17 % at tt, 3.01 % at ss and 6.82 % at ff, all at 105 C, with every -40 C and 27 C point within 0.41 %. Against ss at 105 C, ff's tail runs 4.3 % higher and its V_q 5.6 % lower. The tail's diode MT2 (1800/3 um) has 0.090 V of V_sg at ff and 105 C and leaves saturation, so the loop reads 3.2 to 3.35 % above its ideal product there (-0.15 % at tt, -0.55 % at ss), and the NPS/NP mirror, with its drains at 0.36 and 0.9 V, puts I2 2 % above PTAT at -40 C and 1.9 % below it at 105 C at every process. The stack diodes have 0.056, 0.091 and 0.131 V of V_gs at 105 C at ff, tt and ss, so V_q falls 8.7, 4.6 and 3.3 % short of PTAT there.
48. A level shift between MT2's drain and gate, built as a PTAT current through rppd, was tried twice and taken back. At 214 kOhm (0.33 uA from a new PMOS on IPTAT) the gain-law operating point failed gmin stepping at the deck's reltol of 1e-6, with or without the current; at 100 kOhm and 0.67 uA the ff drift fell to 5.19 %, but tt read 15.5 % with 14 gmin failures and ss_cold gave no figure, because MT2 then carried NPS minus the shift current, which multiplies NPS's drain-voltage error by 1.6. A diagnosis copy with ideal drain shifts on MT2 and on the stack diodes (not a design) brought the three processes within 0.5 % of each other at 105 C, but left the law about -3.5 % there: its curvature in ln T (-0.325, of which G_m / I_T gives -0.17, V_q -0.085 and the tail -0.07) needs a convex term that neither the bias nor the threshold block has. At ss, -40 C and 1.08 V the upper feeds keep only 0.137 V, so a fixed drain shift of the upper stack diodes does not fit either.
49. A trim code step that turns off bit 3, 4 or 5 defeated Newton from the previous code, and each such point fell back to gmin stepping from zero (about 340 to 450 iterations, 21 a seed at tt and up to 61 at ss_cold over the two sweeps), so the trim bench took 45 CPU minutes in CI. It now sweeps once with itl2 at 20 and a gmin factor of 3 (about 150 iterations a fallback), and in place of the second sweep it fits all 128 codes as a sum of bit weights and solves again from scratch every code more than 1e-5 of the bias off that fit, in up to eight passes, failing if any stays off. In the 30 seeds at each of the three corners 8 seeds held false solutions, up to 84 % of the bias at codes 96 to 104 of ss_cold seed 9 and 1.3 % at code 44 of ff_hot seed 6, and each was solved again. On seeds 1 to 6 at tt and ss_cold every figure agrees with the old deck within 3.3e-5 % of the bias, and the 90 runs took 9.2 CPU minutes (runs on the netlists of commit 8672b5f).
50. Each sensitivity run now pauses on the event line's edges and ends on a count of events: at least two periods, and up to twelve while the longest and shortest period differ by more than 0.05 % of their mean. A half-against-half period test was first fooled by paired events and stopped a run after three periods, which read 77.9 % at tt, -40 C and 1.08 V; the test now uses the longest less the shortest period. At tt, 105 C and 1.08 V two periods read 1.7676 % against 1.7708 % for twelve and 1.7712 % for the old 8 us deck, and the twelve runs of the three corners take about 18 CPU minutes against 52.
51. At -40 C and 1.08 V the sensitivity runs on the netlists of commit 8672b5f saw EV_UP and EV_DN rise together for about 70 ns some 95 ns after each up event at tt, and 107 ns after each down event at ss_cold, with both comparator outputs low and VINT between the thresholds, so the reset block fired the second event. The drift then read 14.8, 19.4 and 8.2 % at tt, ss_cold and ff_hot. The conversion runs of commit 43377b8, made before INIT reached the reset block, show no coincident events at any corner in either sign.
52. The linearity bench with the offset nulled reads 0.883 % at tt (commit 0a85e2e: rates 2.0573, 1.9594 and 0.55554 MHz at +1, -1 and +0.25 mV, no doubled events). Each event removes C_r (V_q + s t_d), and the carried comparators' delay fits t_d = t0 + V / s with t0 about 4.2 ns and V about 0.41 mV (comparator bench at tt: 5.09, 5.63 and 7.50 ns for the n cell at 0.47, 0.29 and 0.07 mV/ns, 0.42 ns between the cells). The V / s part acts as a slightly larger V_q, but s t0 differs by about 1.2 mV between the 1 mV ramp (0.385 mV/ns) and the 0.25 mV ramp, 0.65 % of V_q. Five continuous-time redesigns of the n cell were tried on the comparator bench at tt (diode and cross-coupled loads after the pair, four such stages with a replica decision, the same with doubled branches, a feedback pull-down on the gain node, a gain node straight after the pair): all were slower at equal current (5.3 to 10.5 ns at 9 to 17 uA), and only the doubled branches reached 3.75 ns, at 24 uA. A stage with diode and cross-coupled loads gains 1 / (1 - r) but slows by the same factor, about 0.2 ns per factor of e at 2 uA into 1 fF of wire, and the decision node then swings 0.3 V from the rail on about 3 fF from a current of twice the branch current times the chain's relative imbalance, so a 2 ns cell needs about fifteen times the current-gain product at that node. A cross pair drawn below 0.15 um width latched through narrow-width effects and took 19 ns. None of the candidates was committed.
53. The second event of note 51 is a step of the simulator, not of the circuit. In the sensitivity run at ss, -40 C and 1.08 V (+0.5 mV, mid code, commit 0a85e2e) every latch and timer node had settled 9 ns after the dump, with both comparators low; the run then took steps of 3.6, 3.7 and 6.7 ns while DT ramped, and the step that ended as DT crossed its inverter's threshold came back with the up latch set (QU 0.94 V) and the timer reset, 23 ns after the dump. The same deck with the steps held to 2 ns ran its first two periods without a second event. The sensitivity deck now holds its steps to 2 ns; the conversion and linearity decks keep 10 ns, and their runs at the three corners of commit 0a85e2e show no coincident or repeated events.
54. With the 2 ns steps the sensitivity runs at ss_cold read 7.73 % at -40 C and 1.08 V, 0.26 % at -40 C and 1.32 V, 2.99 % at 105 C and 1.08 V and 3.36 % at 105 C and 1.32 V, with no stray event (commit 0a85e2e with the 2 ns deck). The gain-law bench puts G_m / V_q within 0.16 % of its reference at ss, -40 C and 1.08 V, so the 7.7 % comes from the reset path: in the run of note 53 the top plate of C_r still sat 13 mV from X at the end of each dump, with V_q at 156 mV, so each event removed about 8 % too little charge. This is the switch drive of the dump transmission gate at 1.08 V and -40 C (note 13), and widening the gate is limited by its charge injection, which differs between the two thresholds.
55. The crossing runs of ``make crossings`` (doc/records.rst) kept stability, noise and start-up within their rows at ff, 105 C and 1.08 V and with the passives swapped, but the stability deck's operating point fails at ss, -40 C and 1.08 V with bcs passives: gmin stepping, source stepping and the transient operating point all return NaN, first on the track copy's IREF, while the same deck solves at ss_cold with wcs passives. The cause is not yet found.
56. At ss_cold X sits at 0.52 to 0.53 V, where the PMOS halves of the track and dump gates, with their bulks on VDD, are held off by back bias (48 kOhm at 0.55 V), so the dump left 10.8 mV on up events and 7.2 mV on down events. With both PMOS bulks on A the dump gate has 11 kOhm there, the residue fell to about 0.5 mV, and sensitivity at ss, -40 C and 1.08 V read 0.86 % against 7.73 % and linearity at ss_cold 0.951 % against 8.47 %, but linearity at ff_hot rose from 0.485 % to 0.805 %, and to 1.864 % with the dump PMOS widened to 8 um. The dump PMOS's well then swings with A against X by up to V_q, through a junction capacitance and a diffusion that is forward biased whenever A sits below X; which of the two moves the ff_hot figure was not separated.
57. The step on A at the freeze has the same sign in both polarities, about 2.4 mV (1.9 fC) from the track gate's overlap and channel charge. Half-size dummies on A cut it to 0.4 mV and brought linearity at tt to 0.412 % (against 0.883 %), but the dump gate's dummies, on while A tracks, added a voltage-dependent capacitance to C_r and moved the reference rate by 1.9 %; only track dummies would be kept. A 5 kOhm rppd resistor between the dump gate and X made linearity at ff_hot 7.04 % with clean event periods and was taken back, cause not looked at. At ss_cold X ends each dump about 5 mV from its level before the event, which shrinks each packet by about 3 % of V_q; this belongs to the integrator and is not yet looked at.
58. With the track PMOS's bulk on A and the dump PMOS's bulk on X instead, sensitivity at ss, -40 C and 1.08 V read 0.71 %, but linearity read 2.28 % at tt, 2.10 % at ss_cold and 1.14 % at ff_hot (runs on commit 616bf22 with that change). The dump PMOS's A-side diffusion is then forward biased against its well by up to V_q whenever A tracks above X, and a current through it into X would grow with the time A spends there, so it would be larger per event at the slow 0.25 mV ramp; the junction currents were not read to confirm it. A dump PMOS whose well sits on either of its terminals is forward biased by up to V_q in one polarity, so the dump gate needs its bulk on VDD with a gate boost, or a well switched away from A and X. Neither bulk change is committed.
59. At +-5 and +-10 mV the loop runs at its top rate (117 ns a period at ss_cold) and COUNT reads +-133 at ss_cold and +-151 or +-152 at ff_hot in 256 clock periods, with OVF low in all eight runs (make overrange on commit 616bf22). Every event is a fresh pulse, so bb_control's rule of an event held high at four clock edges never fires. A repeat flag from the reset block into OVF, or a count limit per window, is needed (overload_ovf).
60. In the same runs the dump leaves 5.8 to 13.7 % of A - X on C_r at ss_cold and 0.5 to 3.9 % at ff_hot against 1e-4, and the charge per dump doubles from 5 to 10 mV, because VINT runs past the threshold during each dump at the top rate. Each over-range run takes 10 to 16 minutes, about 620 steps an event over 140 to 160 events, and a corner 24 to 28 minutes, because OVF can only be read once DONE rises after the 66-period INIT and the 256-period window.
61. At tt, V_zero - X at each release reads -1.08 mV at +1 mV and -2.01 mV at +0.25 mV after the trim (make overrange, release bench, commit 616bf22), against DR3's 0.03 mV; X sits 4.5 to 8 mV below V_zero between dumps and the difference jumps by about 6.6 mV within 10 ns of each release, which points at the dump switch's charge. This was read from the run data once and not followed further.
62. The dump block bench first read X and the plate at the middle of the dump gate's fall. The fall kicks X by 2 to 3 mV, so every charge error read about 1 % off. The bench now reads both 1 ns before the gate leaves 90 % of its top level. C_r is the plate's small-signal capacitance at 1 MHz in a copy of bb_resetcap with both switches open and the track dummy on (808 fF at tt, of which 783 fF is the MIM capacitor). The capacitance drawn from VINT while the plate tracks reads about 0.4 % higher, because it holds the track switch's channel, and is printed beside it. The probe in series with the cell's X port also feeds the port's own 12 to 14 fF as X moves over an event (up to 17 mV at ff_hot), which read as up to 0.15 % of lost charge, so the bench adds that charge back.
63. The first split cells (commit 101c050) boosted NMOS track and dump gates by 0.11 to 0.12 VDD, with a 2 um dump switch and 4.2 kOhm of rppd between the switch and X. The dump settled (residue under 0.14 % of the step at every corner), but the switch's channel and overlap charge left the plate 1.7, 2.6 and 3.9 mV below X at ss_cold, tt and ff_hot, and the charge errors read +1.06 and -1.19 %, +1.24 and -1.49 %, +1.71 and -2.05 % (up and down, dump bench with the readings of note 62 before its port correction). X moved by 17 to 82 mV during the dump. Fixed in part by note 66.
64. Opening the track switch during INIT, so that its boost would be charged when INIT ends, left the plate floating for the whole of INIT. When the switch closed again the plate's charge kicked VINT across a threshold, and the dump bench saw events at 207 and 316 ns, just after INIT. During INIT the dump switch is now closed as well, so the plate sits at X, and both boosts are charged at the end of INIT.
65. A weak 0.3/4 um pull-down meant to slow the dump gate's fall did the opposite. Its own channel charge, about 8 fC, pulled the gate from 1.3 to 0.6 V within 0.5 ns (dump bench at tt, uncommitted). The pull-down is now a minimum switch in series with an always-on 0.3/24 um device, whose channel charge does not move.
66. With the series resistor on the X side, the plate side of the switch saw the lower impedance at the end of the dump and took most of the turn-off charge. A PMOS beside the dump NMOS cancels it only at one corner. With a 4 um NMOS and an 8 um PMOS the plate ended -0.08 mV from X at tt but +0.92 mV at ss_cold and -0.83 mV at ff_hot, and the charge errors read +0.07 and -0.36 % at tt, -0.65 and +0.44 % at ss_cold and +0.63 and -1.06 % at ff_hot (uncommitted, before the port correction of note 62). Moving the 6.5 kOhm resistor to the plate side shrank the NMOS's share, and a 2 um NMOS with a 1 um and a 4 um PMOS gave -0.90 to -0.70 mV and +0.84 to +1.91 mV over the three corners. With a 2.2 um PMOS (commit 5a228b9, dump bench of commit fd14577) the charge errors read +0.03 and -0.17 % at tt, +0.12 and -0.24 % at ss_cold and 0.00 and -0.15 % at ff_hot, with the plate ending within 0.03, 0.21 and 0.38 mV of X. This misses the 0.1 % target in the down events at every corner, after the three attempts of notes 63 and 66. Part of the remainder is the same in both polarities (-0.06 to -0.08 %), and part follows the PMOS's channel, which is off at ss and -40 C and on at ff and 105 C, so no single width cancels the NMOS's charge at every corner. A compensation that tracks the NMOS, or a dump gate whose charge does not reach the plate, is needed. This is still open.
67. In the first dump drive the gate and the kick of each boost were timed by two inverters, which the kick inverter's load on CB made too short. At ss_cold the dump gate began to fall before the kick, and the rail of the boost fell to 0.99 V, 90 mV below VDD, which forward biased the precharge PMOS's VDD diffusion (uncommitted, dump bench). Four stages hold the order, but the rails still dip 73, 85 and 116 mV below VDD for a few hundred ps at ss_cold, tt and ff_hot, and the switch gates undershoot VSS by 52, 35 and 20 mV as their pull-downs open (dump bench of commit 147e56c on the cells of commit 5a228b9). The dips come at the rising edge, where the gate draws its charge from the rail faster than the precharge switch refills it. A drive that raises the gate through a weak 0.5/0.5 um PMOS while the precharge switch, now timed by its own gate, stays closed until the gate is up, lets the kick fall over a few ns with that switch closed, and holds each gate at VSS until it has risen, cut the dips to 30 mV and the undershoot to 33 to 38 mV with charge errors of +0.05 and -0.14 %, +0.16 and -0.23 % and +0.12 and -0.15 % at tt, ss_cold and ff_hot (dump bench, uncommitted). It was not committed, because it raised the dump rail to 1.593 V at ff_hot, 7 mV under the kit's limit, and moved the freeze step to -0.4 to -0.7 mV. Neither junction carries a measurable current, but both are forward biased. This is still open.
68. The first repeat flag (commit 101c050) was set when the dump timer ended with a comparator still tripped, and REP followed the flag and the dump phase. The timer node is reset hard once the latch clears, so its inverter rose again while the dump phase was still high, and at tt and ff_hot REP gave a sub-ns pulse at the end of every dump of the burst run (dump bench, 15 mV input). The flag is now set only after the dump phase has fallen, while the track timer still runs, so REP rises with the dump gate of a repeated dump and falls with it. The burst run of commit fd14577 then reads one clean pulse for each repeated dump at tt, ss_cold and ff_hot. A comparator that trips within about 12 ns of the end of INIT also flags the first dump, which takes an input of roughly forty times full scale.
69. At ff_hot the down ramp ends at VTH_LO, about 0.22 V, where M1 is close to triode, and X rises 12 mV while VINT falls 70 mV before a down event (dump bench, commit 5a228b9). After the event the down ramp runs 22 % faster for several hundred ns. This belongs to the integrator's headroom and is not yet looked at.
70. With the switches of commit 5a228b9, sensitivity at ss, -40 C and 1.08 V reads 1.45 % against 7.73 % before, and 0.17 % at -40 C and 1.32 V, 2.20 % at 105 C and 1.08 V and 3.34 % at 105 C and 1.32 V (sensitivity bench at ss_cold). The row still misses at 105 C and 1.32 V, which the switches did not move (notes 24, 47 and 48).
71. X moves by 29 to 30 mV at ss_cold, 49 to 51 mV at tt and 69 mV at ff_hot during each dump (dump bench, commit fd14577). The 6.5 kOhm resistor sets an exponential dump whose first current, 29 uA at tt, is about nine times the mean, and a larger resistor would leave residue at ss_cold within the 80 ns dump. Holding X within about 10 mV needs a dump current shaped toward a constant, for example a gate ramped over the first half of the dump. This is still open.
72. The kit's model file limits every terminal pair of sg13_lv_nmos and sg13_lv_pmos (VGS, VGD, VGB, VDS, VDB and VSB) to 1.6 V. A boost of a whole supply, as in a classic bootstrapped switch, would put the gates near 2.5 V at 1.32 V, so each boost is a capacitive kick of 0.18 to 0.19 VDD from CB against CL and the rail's parasitics. The rails peak at 1.29, 1.43 and 1.56 V at ss_cold, tt and ff_hot (dump bench, commit fd14577), which leaves 40 mV at 1.32 V. The kick ratio is set by two MIM capacitors and holds over the capacitor corners, but a larger CB would cross the limit at 1.32 V.

73. With the boosted switches of commit 5a228b9 the noise deck's operating point failed at tt, with NaN at IREF after gmin and source stepping, because each boost rail and kick node of bb_resetcap is held at DC only by MIM capacitors and closed switches. The deck now shunts every node with 10 GOhm, as the whole-channel transient decks do, and reads 2.874, 2.888 and 2.870 uVrms at tt, ss_cold and ff_hot (commit 147e56c), against 2.87, 2.89 and 2.87 uVrms before the change of cells. The stability deck, which drives bb_resetcap's phases with sources, solved at tt without it (83.7 degrees).

74. The window stores are placed by a passive precharge and not by a loop, because the threshold block's outputs are weak. An AC injection into the window bench's operating point at tt (commit 7b58fe8) reads 24 kOhm at VZERO and 145 kOhm at VTH_HI. Any loop that moves a window store while its capacitor's bottom plate sits on one of those nodes draws C_w times the store's slope through that impedance, and the plate node settles back only after the loop has stopped: a ramp of 0.1 mV/ns on 5 pF is 0.5 uA, 12 mV at VZERO and 72 mV at VTH_HI, and even a 1 nA bang-bang pump is 0.15 mV at VTH_HI. So each store is precharged to X with its plate on the node that it leaves at the end of PRE, and the comparator offset is removed by a separate correction pair on its own store, which returns its ramp current to VSS.

75. In the first correction scheme each comparator auto-zeroed at the common mode of X, with its VINT-side input on X and the window store on X, and the window step came after. Over six seeds at tt on the cells alone (scratch copy of the hold bench, cells of commit f85fc0d with the Kelvin input on X) the residual offsets reached -1.89 mV in the n cell, about 3 % of the 65 mV that the correction store carried. The correction pair injects a fixed current into the first stage, and the input pair turns it into a voltage through a transconductance that changes with the common mode, which moves by V_q between auto-zero and decision. The comparators now auto-zero at their trip level: after PRE the VINT-side input is shorted to the stepped window store, so both inputs sit at X + V_q (n cell) or X - V_q (p cell). This also gives the p cell its operating headroom during the auto-zero.

76. With one coarse ramp of about 70 uV/ns on the correction store, stopped by the comparator itself, the centring bench read 0.106 mV at tt and -0.196 to +0.437 mV over 30 seeds at tt, with a sigma of 0.166 mV and eight seeds outside 0.2 mV (commit f85fc0d). The p cell's threshold spread most, from -0.50 to -0.99 mV below V_q. The ramp reaches the input through the correction pair's transconductance, which depends on where the pair sits on its tanh, so each seed stopped at its own input slope and carried its own decision overdrive, slope times delay. On the cells alone a ramp four times slower brought six seeds within -0.10 to +0.18 mV where the fast ramp gave up to 1.38 mV, but a slow ramp over the whole range does not fit into INIT. The ramp now runs coarse until the first trip, steps back about 6 mV on the store, and runs fine at 1/28 of the coarse slope until the second trip.

77. The correction pair first sank 6 uA from the p cell's NMOS load diodes, which carry 3.1 uA each, and the cell's later stages then never switched, even with 187 mV across its inputs. Two PMOS sources of 3 uA now return that current to the loads. In the same rework the fine-ramp latch was first named Q, which is also the comparator's current-comparison node, and shorted the two.

78. With the coarse and fine ramps, a 6 mV step back and a blanking delay of about 50 ns before the fine ramp's latch can be set, the centring bench read -0.058 mV at tt and -0.225 to +4.85 mV over 30 seeds at tt, 27 of them within 0.2 mV and most between -0.15 and +0.02 mV (commit 7b58fe8, bench with a 5 ns step limit). In the worst seed (sample 4) the n cell's correction store ended 4.5 mV short.

79. In that seed a larger step back did not help: after the coarse trip the n cell stayed tripped with its correction store stepped back by 9, 15 and 30 mV, so the fine ramp never ran and the residual grew with the step (+4.5, +10.4 and +21.7 mV on the centring bench, netlists of commit 8298f65 with CB and MPF resized). The cell untrips once its input returns to VINT, so in this seed the auto-zero state has a hysteresis of more than 30 mV at the correction store, whose level sits 27 mV above its twin. The correction pair's drains sit on the first-stage loads, which swing by about half a volt at a decision, so cascoded drains are the first suspect. This is still open.

80. A latch armed only once the output had been low after PRE, in place of the blanking delay, gave 26 of 30 seeds within 0.2 mV at tt (-0.168 to +0.034 mV), but three p-cell seeds ended 3 to 25 mV off and one gave no down event (commit 8298f65). The p cell arms from its gain node R, which is not a rail-to-rail logic level, and the failures were not traced further. The blanking delay of commit 7b58fe8 is kept.

81. The window stores leak far faster than a conversion lasts at ff_hot. Over a 1 ms hold after INIT the upper threshold rose by 1.73 mV and the lower one fell by 7.38 mV, so the asymmetry moved by 9.1 mV and held within 0.05 mV for only 6.8 us (centring hold bench, ff_hot, nominal, commit c8bed4a); at tt the figures are -0.06 and -0.62 mV and 81 us. The p store sits near 0.2 V at 105 C and draws about 37 pA: of which about 7 pA is gate current of its 4 um PMOS input; the rest flows through the switches on the store (the precharge gate and the gate that shorts the inputs during AZ, which holds up to V_q when off), and the shares were not separated. The stores need long or stacked switches whose inner node follows the store, and an NMOS or thick-oxide device on the p store. This is still open.
82. With the auto-zeroed comparators and the boosted reset switches together, the channel draws 240.21 uA at tt against the specification's 240 uA (current bench on merge commit 5024866), 18 uA more than the corners landing. Each block alone was measured under the limit in its own branch (239.56 uA with the comparators and the old reset block), so the sum was first seen after the merge. With INIT and AZ held, PRE ended and no event, the channel draws 234.24 uA less the bridge (current bench at tt on commit 802d758, mean from 1.5 to 3.5 us of its transient, event lines below 1 uV), so 234 uA are drawn at rest and the conversion adds about 6 uA. The lower threshold stack is not unused: the p comparator precharges its window store from VTH_LO, and the stack's gate line biases the mirror cascodes of the NMOS side, so it cannot simply be removed. This is still open.
83. Linearity at ff_hot reads 1.38 % against 0.485 % before the window centring, while tt improved from 0.883 % to 0.284 % (sign-off run of commit fa2f383). The window reads +0.38 mV on nominal devices at ff_hot and its stores droop by up to 7.4 mV a millisecond there (note 81), but no run has yet separated the two. This is still open.
84. The first over-range record with three inputs a corner more (the bursts) stopped at the sign-off's 30-minute limit at both corners, because six conversions of 10 to 16 minutes ran two at a time. The bench now runs three at a time and may take 60 minutes a corner. No complete record has been made since.
85. The dump bench and the centring bench were written in two branches, each against the other's old ports, so after the merge the dump bench drove the comparators without their precharge and auto-zero phases and the centring bench's channel lacked REP. The dump bench now gives the comparators their INIT phases as the conversion control does (its runs end 3.7 us later), and the centring bench carries REP.
86. The centring bench over 30 seeds at three corners and the dump bench at three corners, both in the sign-off configuration, would have kept CI from ending within its time. One centring seed took 4.7 min at tt (about 17 000 time points and 50 000 Newton iterations at about 5 ms each), so 90 runs cost about six processor-hours, and the dump bench took 18 processor-minutes a corner (runs at tt on commit b5b5a15). A larger step limit in the centring deck saved only 13 % (10 ns against 2 ns, asymmetry -0.076 against -0.066 mV in sample 1). The window row now sits in benches/seeds.toml and runs through make centring, and the dump rows in benches/records.toml and run through make dump; the locked rows stay in CI. The conversion decks take about 780 accepted steps an event, some 330 of them within 10 ns of a comparator or latch edge and about 300 at the end of the dump (profile of a 14 us copy of the convert deck at tt), and a reltol of 1e-3 in place of 1e-4 stopped that copy with a time step too small at 7.75 us and doubled an event, so the convert and linearity benches keep their tolerances and get 75 minutes a corner. This is still open (bench_times).
87. In the run of .ci/run on commit b8bcf59 the noise bench's operating point failed at tt and ss_cold: gmin stepping, source stepping and the transient fallback all ran into NaN, though 10 GOhm hung from each node. Without ngspice's first Newton pass skipped it converged at tt, but the AC analysis's own operating point then failed, and at ss_cold no option tried (more gmin and source steps, 1 GOhm from each node, a larger gmin, node sets on the logic nodes of bb_phase and bb_resetcap) converged. The boost rails of bb_resetcap are set at DC only by leakage, and the noise deck now holds them at VDD and starts from the node sets of the conversion bench's trim fixture at the same corner, as a command bench; it then reads 2.87, 2.89 and 2.87 uVrms at tt, ss_cold and ff_hot (commit 8a1b1b4).
88. In the same run two sensitivity runs at tt, at -40 C and 105 C with 1.32 V, failed at the operating point of their reference point (27 C, 1.2 V), which Newton started from the last transient's state at the other temperature and supply. Newton from zero at 27 C and 1.2 V failed as well, first with the INIT, AZ and PRE sources still at the point's 1.32 V, then with them at 1.2 V. The deck now sets the supply parameter to 1.2 V and rebuilds the circuit with reset, so supply and control levels agree, and sends the reference point's operating point straight to gmin stepping; that converged at all twelve points of the three corners, each started from its own point's solution (operating points alone, run by hand on the decks of commit b8bcf59's CI run). With it all twelve runs of the sensitivity bench gave a figure (commit 0009383): 1.89 % worst at tt, and at ss_cold and ff_hot within 0.001 % of the CI run's.
89. The run of .ci/run on commit b8bcf59 took 76 minutes, with convert at 65.5 minutes at its longest corner, against the 30 minutes that a clean clone's CI should take and the 10 minutes a bench may take at one corner. The conversion benches spend about 30 processor-seconds an event, three quarters of it in loading the device models, so the new comparators and boosted switches made each event about 2.5 times dearer than before them; the cost is listed under bench_times. The run on commit 378efeb, with the noise and sensitivity benches mended, took 70 minutes, convert 58.9 minutes at its longest corner.
90. The linearity bench over mismatch seeds 1 to 3 at tt reads 0.804, 0.356 and 1.158 % against 0.5 %, each seed nulled by its own trim search (codes 36, 38 and 37), and 0.284 % on nominal devices (make seeds on commit b803671). Before the comparators auto-zeroed at INIT the same bench read 4.46, 30.5 and 4.42 % over seeds and one seed stopped with a time step too small; none stopped this time. The +1 mV rate spreads from 1.93 to 2.17 MHz over the seeds, so the gain moves by about 6 % with mismatch, but no run has yet separated the linearity misses of seeds 1 and 3 between the window's asymmetry, which the window row over 30 seeds shows at up to 4.8 mV in single seeds, and the dump's charge per event. This is still open.
91. The linearity row at tt is met only in the bench's bridge state, a 1 % sensor trimmed to its nearest-null code. With a matched bridge at mid code (trim code 64) the same runs read 1.40 % against 0.5 % (rates 1.8476, 2.2004 and 0.32259 events per us; linearity command at tt with the trim code forced, run by hand on the netlists of commit 13c6bbc, uncommitted, nominal devices only). From its +-1 mV pair the mid-code channel keeps an offset of about -0.09 mV, some 9 % of full scale, against +0.03 mV in the trimmed state, and a trimmed channel may keep any offset within half a trim step; the two states point at the residual offset, but no run has separated it from the coarse rate of the +0.25 mV run, which carries only a few events in its 20 us. No fix is made; the row stays open, and it binds at ss_cold and ff_hot in any case.
92. The start-up row times the two thresholds alone, and the rest of the channel starts later. In a copy of the start-up deck that also saved the OTA tail transistor's current and V(SENS)/5 kOhm (run by hand at tt and ss_cold on the netlists of commit 13c6bbc, uncommitted), the tail current reached 1 % of its final value 25.2 us after the start of the supply ramp at tt and 35.7 us at ss_cold, and the sensor bias 13.4 and 26.0 us; at ss_cold the tail carried 0.245 of its final 14.0 uA at 20 us. No requirement sets a time on it, so the fix is in the documents: START must wait until the tail current has settled. A faster tail start is not built; the project's start-up bench does not yet read the tail current.
