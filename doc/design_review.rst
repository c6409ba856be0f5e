.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan review and their coverage
.. ---------------------------------------------------------------------------

1 Design review
===============

The plan of the channel was read against the specification by reviewers who
had no part in it. They worked concrete cases by hand and simulated nothing.
A second reading later added four cases (R1 to R4). Each finding below was
fixed in the plan before design work started, or is still open, and names the
bench or run that covers it. Severity is high where a locked row fails, medium
where margin or a system figure is lost.

1.1 Findings of the first reading
---------------------------------

The table lists the first eleven findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At +0.5 mV the OTA pushed current into X, so COUNT read -64 instead of +64.
     - high
     - The sign chain is fixed: V_SENS above V_REF draws current out of X, VINT rises and EV_UP counts up.
     - convert bench (signed gain error and ``first_event_up`` at +0.7 mV); at tt it counts 97 and -90 with ``first_event_up`` 1
   * - DR2
     - X moves by I_eff/g_m1 during the ramp, an extra freeze delay of 2.7 to 6 ns.
     - high
     - The threshold replica carries a scaled copy of I_eff (``XMC2R``, ``XMPC2R`` in bb_ota), M1 at 40 uA, C_int = C_r = 1 pF.
     - linearity bench; a block bench of V_zero minus X at release is not built yet
   * - DR3
     - Block limits on centring, threshold split, injection and delay added up to 0.34 to 0.42 % of asymmetry.
     - high
     - One effective threshold per polarity, budget 0.03 mV, 0.03 mV, 0.02 fC and 0.1 ns.
     - linearity bench; the per-term block bench is not built yet
   * - DR4
     - With a T^2 tail, the pair's inversion drift took the 105 C sensitivity point to -4 %.
     - high
     - Pair W/L of at least 1500, tail law tuned from block simulations.
     - sensitivity bench at its twelve points
   * - DR5
     - A 10 uA comparator needs 4.5 ns to freeze at ss_cold, so linearity reached 0.49 %.
     - medium
     - Comparators with positive-feedback dynamic bias and a preamplifier.
     - linearity bench; the comparator ramp bench comes with the model
   * - DR6
     - At ff and 105 C VTH_LO left M1 out of saturation, at ss and -40 C the upper edge hit the load.
     - high
     - V_q of 180 mV at 27 C and X held between 0.41 V and 0.685 V.
     - sensitivity bench; the twelve-point window check is not built yet
   * - DR7
     - A crossing during a dump, or an untrimmed input, stopped the loop with COUNT in range.
     - high
     - Fixed transistor-level dump time, a crossing during the dump starts the next event, OVF on an event high at four clock edges.
     - overload bench (not yet a sign-off row); convert bench fails on OVF set in range
   * - DR8
     - The nearest-null code moves OTA offset into the bridge, 54 dB residue for 1 mV offset.
     - medium
     - The row keeps the standard definition, OTA offset sigma under 0.1 mV.
     - cmrr bench prints ``scale_residue_uv``
   * - DR9
     - A 5,000 um2 bias leg gives 3.9 uVrms, the channel 6 uVrms.
     - high
     - About 35,000 um2 of gate in each leg's main source (``XMS`` in bb_trimdac).
     - noise bench prints each block's share
   * - DR10
     - m= copies share one width draw, a 63-to-64 step of 0.087 %.
     - high
     - Each trim bit is one instance with 2^k fingers.
     - trim bench over 30 seeds
   * - DR11
     - At +-0.5 mV the 62.5 us window holds exactly 64 periods, so one polarity reads 63.
     - medium
     - The convert bench runs at +-0.7 mV (89.6 counts).
     - ``test_exact_event_train_reads_zero`` in the measurement tests

1.2 Findings of the second reading
----------------------------------

The table lists the four later cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An 80 ns event is sampled high at two clock edges, so a one-period rule sets OVF on every conversion.
     - high
     - bb_control raises OVF only for an event high at four consecutive CLK edges.
     - convert bench fails when OVF is set in range
   * - R2
     - 1 mV of mismatch between M1 and its replica makes the windows 181 and 179 mV, 1.7 % of linearity error.
     - high
     - Open. A static centring trim or an auto-zero in INIT is needed, then a linearity run over seeds.
     - listed in signoff/pending under the linearity row
   * - R3
     - At ss, -40 C and 1.08 V the track and dump switches at 0.55 V barely conduct.
     - medium
     - Open. The switches are complementary pairs; boosted drive is not built.
     - listed in signoff/pending under the linearity row
   * - R4
     - With TRIM_R at 0 the comparator stays high past the dump and the loop latches.
     - high
     - The set inputs of the event latches are level-sensitive, so the phase generator repeats freeze and dump while a comparator stays tripped.
     - overload bench, a step from -11.7 mV to +0.5 mV without INIT; it is not yet a row and stops with timestep too small at 1.44 us at tt

1.3 Review of the changed plan
------------------------------

The changes made after the first channel was simulated (degenerated trim legs, tail
loop compensation, the OTA for noise, the conversion bench) and the ones proposed
(boosted switch drive, centring of the thresholds, threshold stacks in isolated wells)
were read by one reviewer with only the specification and the changed plan. The
reviewer ran small operating-point and transient decks on the netlists of that day.
The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The dump leaves 8 to 28 mV on C_r at every corner, against a residue of 1e-4, and X dips 8 to 14 mV in each dump.
     - high
     - Open. Stronger switches within the device voltage limits and a stiffer hold of X.
     - linearity and sensitivity rows; a block bench of C_r minus X at the end of the dump is not built yet
   * - C2
     - The rate is 11 to 29 % below G_m / (C_r V_q) and the loss changes with the corner; at ff the 1 mV rate drifts -6.3 % from 27 to 105 C.
     - high
     - Open. Close C1 first, then re-centre C_r V_q on G_m with the settling term in the sensitivity budget.
     - sensitivity and convert benches
   * - C3
     - A bootstrapped gate at signal plus VDD reaches 1.78 to 1.97 V against the 1.6 V limit of sg13_lv devices.
     - high
     - The boost must be clipped near 1.55 V with a cascoded discharge device, or the switch placed in an isolated well with its bulk on its source. Not built.
     - listed in signoff/pending (switch_drive)
   * - C4
     - V_zero sits -14.4 to +4.3 mV from X over the fifteen supply, temperature and process points, and the replica's mismatch alone gives 2.8 mV sigma.
     - high
     - A closed loop that centres the window on X. Not built.
     - listed in signoff/pending (threshold_centring)
   * - C5
     - An auto-zero during INIT sees VINT held at X and so has no reference for the threshold error, and continuous conversions have no INIT.
     - high
     - Proposal A is dropped. A continuously running servo of the window centre, or a packet comparison of both polarities, is needed.
     - listed in signoff/pending (threshold_centring)
   * - C6
     - A static centring trim at 27 C drifts by 12.5 mV to 105 C at ss and its 0.26 mV step is coarse.
     - high
     - Proposal B is dropped.
     - none
   * - C7
     - The upper threshold stack's gate feed XMPA2 is in triode at ss, -40 C, 1.08 V, so V_q+ is 170.5 mV against V_q- 151.3 mV.
     - high
     - Keep every gate-feed source at least 0.2 V below VDD there. Not built.
     - sensitivity row
   * - C8
     - The channel draws 269 uA at tt with INIT held (bias 70, comparators 41, integrator 48, reset block 49, thresholds 17) against 240 uA.
     - high
     - Take idle current from a transient, then cut the bias block and the comparators.
     - current bench
   * - C9
     - A comparator held tripped now repeats the dump, so the stuck-input rule never fires and an overload reads in range with OVF low.
     - high
     - A repeat flag from bb_resetcap into OVF, or an OVF threshold at the full-scale count of each window. Not built.
     - DR7 runs at +-5 and +-10 mV, not built yet
   * - C10
     - Start-up takes 21.7 us at ss_cold, because VBP with the trim-leg gates rings before the other blocks' bias settles.
     - medium
     - Feed VN and IN_THR from IREF ahead of a filter resistor to the leg gates. Not built.
     - startup row
   * - C11
     - The stability bench's track and dump crossings at 1 to 3 kHz belong to its DC hold path, not to the M1 loop, which crosses in the tens of MHz.
     - medium
     - Open the loop at M1's gate with a hold that does not cross unity, and check against g_m1 beta / (2 pi C_VINT).
     - stability bench
   * - C12
     - The whole channel simulates at about 6.5 s per us, so convert takes 766 s at tt and the sign-off about 180 core-minutes against 115.
     - medium
     - Open. Fewer and slower digital stages in the reset loop's logic.
     - listed in signoff/pending (bench_times)

1.4 Faults of the first landing
-------------------------------

The first landing was reviewed by running each bench once on a fresh clone and
reading the netlists and the conversion deck's waveforms. It found three faults of
the benches (B1 to B3) and nine of the circuit (F1 to F9). The table gives each
fault, its fix and the run that shows it. The fixes of F3, F5, F6 and F7 were taken
back once together with the rebuilt blocks (design note 40) and are carried again
from commit 43377b8 on, with the reset block's latches cleared by INIT and the noise
and stability decks holding the switch gates (design notes 41 to 43). A run named by a commit was made on the
schematic of that commit with ``signoff sim`` at the corner given. "With chgtol"
means with the sign-off options of commit 28c1f86 (chgtol 1e-16 C, 10 ns step
limit).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - fault
     - fix
     - run
   * - B1
     - The conversion deck computed its count in the transient's plot, where the level vector did not exist, and went on after each error.
     - The count reads the level from the working plot, and the bench is a command that fails on any ngspice error (design note 15).
     - convert at tt, commit 2eba2ba: count 91 and -85, gain error 2.25 %
   * - B2
     - ``wrdata linearity_$signal.dat`` looked up a variable called signal.dat.
     - The decks write ``{$signal}`` (design note 14).
     - linearity at tt, commit 58217d0 with chgtol: three tables written, error 0.718 %
   * - B3
     - Every transient ran with a 1 ns step limit, the trim search ran inside the conversion transient, and the conversion bench passed the 30-minute limit.
     - chgtol of 1e-16 C shortens the steps at each event, so the event benches take a 10 ns limit (1 mV period within 0.005 % of a 1 ns run at 1e-18 C). The trim search is its own DC deck (8 s), and the two signs run side by side. The conversion and linearity decks then judge steps against 1e-15 C with a trtol of 3 (about 680 steps an event against 1,500, design note 44), the trim bench sweeps once and checks each code against a sum of bit weights (note 49), and the sensitivity runs end on a count of events (note 50). The bench times are kept in doc/bench_times.rst.
     - CI run of commit 9243e74: convert 16.0 min at its longest corner against 24.1, trim 14.5 min and sensitivity 29.3 min over all their runs against 45.1 and 51.9, the whole job about 22 minutes; convert stays over the 10 minutes a bench may take (pending, bench_times)
   * - F1
     - Transients stopped with a time step too small at node iref.
     - A 1 ns step crossed a latch's regeneration on fF nets, which the default chgtol never questions, and the kit's MOS model returned NaN (design notes 17 and 22). chgtol is 1e-16 C. The overload bench's 1 TOhm shunt and node sets are gone.
     - eight perturbed 20 us runs at tt on the netlists of 6d09e4a with none stopped; overload at tt, commit 58217d0 with chgtol, without shunts: recovery in 2.19 us to within 0.32 %
   * - F2
     - The stability bench multiplied the gains of two ideally driven copies.
     - Each loop is broken once in a checked copy of its cell and measured by double injection (design note 11).
     - stability at tt, commit 58217d0: 83.7 degrees worst loop; CI run of 6d09e4a: 74.1 degrees worst at ff_hot
   * - F3
     - Start-up took 43.8 us at tt and had not settled at ss_cold.
     - A plain reference diode, VN without cascode, and a 4 uA feed of the cascode gates (design notes 18 and 23).
     - startup, commit 58217d0: 9.28, 14.70 and 9.42 us at tt, ss_cold and ff_hot; with the rebuilt thresholds of commit 43377b8 and this bias: 8.18, 12.66 and 9.75 us
   * - F4
     - The OTA gave 97 % of 13.9 uVrms, all flicker.
     - Degenerated long-channel fold sources, an own replica branch and a 6,000 um2 input pair (design notes 9 and 10).
     - noise, CI run of 6d09e4a: 2.86 to 2.89 uVrms over the three corners
   * - F5
     - V_q+ and V_q- differed by 3.2 mV at tt.
     - Both threshold stacks built alike in their own wells, bulk on source, with every feed cascoded from one gate (design notes 27, 35 and 36).
     - window, make records on commit 3e1dd85: -0.16 to 0 mV at tt, -1.33 to -0.09 mV at ss_cold, -0.01 to +0.11 mV at ff_hot; open (threshold_centring)
   * - F6
     - V_q rose x1.44 from -40 to 105 C, so the T^2 tail did not flatten G_m / V_q.
     - The DC gain-law bench measures G_m / V_q at nine points; the threshold stacks now give V_q independent of the process at 27 C.
     - gain_law, commit 19ed00b: drift 1.17 % at tt, 3.01 % at ss and 6.82 % at ff against 1 %; sensitivity: 1.87 % worst at tt and 6.30 % at ff_hot (commit 0a85e2e), 7.73 % at ss_cold (commit 1113d9d); open (sensitivity, design notes 24, 28, 47, 48 and 54)
   * - F7
     - The gain sat near -5 % at tt.
     - The rebuilt threshold block raised V_q at tt from 182 to 187.5 mV and made it nearly independent of the process at 27 C. C_int and C_r grew to 22.8 um squares, which centres the gain between ss_cold and ff_hot. The dump does not yet settle at ss_cold (C1).
     - convert, commit 0a85e2e: 2.25 % at tt, 6.80 % at ss_cold and 16.08 % at ff_hot; met at the three corners
   * - F8
     - Switch drive at 1.08 V, ss and -40 C, overload recovery and the count boundary had no run.
     - The overload bench is in the configuration and runs without shunts. The count boundary has its measurement test (DR11). Switch drive is open: at ss, -40 C and 1.08 V the dump leaves 13 mV of the 156 mV V_q on C_r, which puts the rate 7.7 % high there (design note 54).
     - overload at tt as in F1; sensitivity at ss_cold, commit 1113d9d: 7.73 % at -40 C and 1.08 V; switch_drive and overload_row stay pending
   * - F9
     - CMRR at ff_hot was 61.8 dB, from the trim legs' leakage.
     - Longer bit switches, wider on the upper bits (design note 8).
     - cmrr, CI run of 6d09e4a: 83.5 dB worst over 30 seeds at ff_hot; with the bias of F3 and a 200 us transient operating point (design note 43), commit 19ed00b: 83.65 dB worst over 30 seeds at ff_hot

1.5 Findings of the corners review
----------------------------------

The corners landing was reviewed on its schematic at tt with fixed mismatch seeds.
The table lists its four findings and the five faults that the plan's own reading of
the window centring found (DR12 to DR16).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R5
     - The comparators' input offsets have sigmas of 9.3 and 10.1 mV over 20 seeds, V_q+ - V_q- 5.2 mV and V_zero - X 3.4 mV over 12, and linearity over 4 seeds read 4.46 %, 30.5 % and 4.42 % against 0.883 % on nominal devices.
     - high
     - Each comparator auto-zeros against its own threshold during INIT, sensing X, and both thresholds come from one V_q.
     - centring bench over 30 seeds (commits 7e455bc and c8bed4a): centred seeds within -0.17 to +0.16 mV at tt and ss_cold, but 3 and 6 of 30 miss with seed 4 at +4.84 and +4.59 mV; linearity at tt 0.284 % on nominal devices (merge commit 5024866); open (window row)
   * - R6
     - At ss, -40 C and 1.08 V the dump leaves about 8 % of V_q on C_r, so sensitivity reads 7.73 % and linearity 8.47 % at ss_cold.
     - high
     - Dump and track gates that keep their resistance at every corner with every junction reverse biased, and bb_phase split off from bb_resetcap.
     - dump bench (cells of commit 5a228b9): residue 0.04 to 0.10 % of the step, charge per event +0.03 to +0.12 % up and -0.15 to -0.24 % down; sensitivity at ss, -40 C and 1.08 V 1.45 % (design note 70); open (dump_charge_up, dump_charge_down)
   * - R7
     - At +-5 and +-10 mV COUNT reads +-133 to +-152 in 256 clock periods with OVF low.
     - high
     - OVF also rises when the count passes the window's full scale and when bb_phase repeats a dump.
     - logic cases (32 counts in range, 33 flagged, a burst past full scale and back flagged, a 15 ns REP flagged); make overrange on commit a1e344d: +-5 mV at ss_cold and -5 mV at ff_hot ended with OVF set, the other runs stopped at the time limit (overload_ovf)
   * - R8
     - One linearity run under mismatch stopped with a time step too small, so the step settings of design note 44 hold on nominal devices only.
     - medium
     - The step settings are judged over mismatch seeds as well as over perturbed inputs.
     - linearity_seeds row over seeds 1 to 3 at tt in the sign-off run
   * - DR12
     - An auto-zero against VINT stores I_eff R_on (0.37 mV at full scale through 1 kOhm, about 3 mV at ss_cold) as zero.
     - high
     - The auto-zero senses X through a Kelvin input.
     - each comparator's VINT-side input is shorted to its store during AZ, so it decides against X through its own store (doc/centring.rst); the linearity case with INIT at +1 and -1 mV is not run
   * - DR13
     - Each INIT freezes sqrt(kT/C) on every stored level for a whole conversion, 91 uV on 0.5 pF.
     - medium
     - Stores of about 5 pF or more, and a sampled-noise term in the asymmetry split.
     - doc/centring.rst states about 0.05 mV per cell and 0.07 mV of sigma between the thresholds at 105 C, above the 0.03 mV share; open (window_centring)
   * - DR14
     - Continuous conversion never repeats INIT, so stored levels are held without bound and drift with temperature and leakage.
     - high
     - bb_control repeats INIT in continuous conversion before the hold since the last one exceeds HOLD_CYC clock periods, and marks the window after it with FRESH.
     - logic cases in tests/cases/bb_control_tb.sv (INIT before every fourth window with a hold of 1024 periods at 256 periods a window); centring hold bench at ff_hot: a hold of 6.8 us to 0.05 mV, far below the 1 ms of HOLD_CYC; open (window_centring)
   * - DR15
     - +20 mV for 10 us then 0 V delivers the charge of 410 counts in a 62.5 us window, but the loop fires about 82 events, under the window's full scale of 128, with OVF clear.
     - high
     - bb_phase flags every repeated dump on REP, which toggles a flip-flop in bb_control, so OVF latches on any repeat in the window whatever the pulse width.
     - logic cases (a 15 ns REP pulse with the count in range sets OVF); dump bench burst at 15 mV: one clean REP pulse for each repeated dump at tt, ss_cold and ff_hot (commit fd14577); the over-range burst records are built but not yet run to the end
   * - DR16
     - A V_q capacitor on X sets its threshold at V_q C_q / (C_q + C_p), and the NMOS and PMOS reference nodes differ by about 2 fF, 0.36 mV on 1 pF.
     - high
     - Each comparator cell holds its own window capacitor, switches and balancing element.
     - the store's bottom plate is on a driven threshold node and no MOS dummy sits on the store (doc/centring.rst); ff_hot reads +0.38 mV on nominal devices, cause not found

1.6 Review of the centring change
---------------------------------

Before the window centring, the new reset switches and the wider over-range rule were
built, the changed plan and its circuit choices were read by one reviewer with only the
specification and the changed plan. The reviewer worked by hand with numbers from the
kit's model and mismatch files and simulated nothing. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - The window row allows 0.2 mV, but at ss, -40 C (V_q 139 mV) a seed at 0.19 mV, with the other terms of the split, takes linearity to 0.538 % while the same seed passes at tt.
     - high
     - The row keeps the bound of 0.2 mV, and linearity over seeds is to be run at ss_cold as well as at tt.
     - linearity over seeds runs at tt only (linearity_seeds); the run at ss_cold is not built
   * - R10
     - A p cell that auto-zeros at a common mode of X keeps 0.395 V for a PMOS pair and its tail at ss, -40 C and 1.08 V with X at 0.685 V, so its tail leaves saturation.
     - high
     - A complementary input or an auto-zero at the trip common mode.
     - both cells auto-zero at their trip level (design note 75); the 1.08 V runs with X forced to its limits are not run
   * - R11
     - A linear loop closed at a node of gain 20 keeps about 0.28 mV of that node's offset, and a charge pump stops anywhere inside its ripple and any hysteresis.
     - high
     - A coarse then fine pump, or a single-slope stop in the direction of operation.
     - coarse then fine single-slope correction (design notes 76 to 80); the run with offsets forced to 4.5 sigma is not made, and seed 4 shows the loop stopping short
   * - R12
     - MOS dummies on the stored node sit in different bias states in the two cells and move with V_q; their charge must match within about 0.15 fC.
     - medium
     - Parasitics tied to the bottom plate and cascoded input drains in place of MOS dummies.
     - no MOS dummy on the store; the input drains are not cascoded
   * - R13
     - Gate tunnelling at ff and 105 C, about 1.8 pA/um for PMOS, droops a 2 um PMOS gate on 5 pF by 0.74 mV a millisecond.
     - medium
     - NMOS or thick-oxide devices on every stored node, and a hold bound from the measured droop.
     - open: the p cell's store sits on a PMOS gate, droop at ff_hot +1.73 and -7.38 mV over 1 ms (design note 81)
   * - R14
     - The sampled noise of both cells, sqrt(2 kT / 5 pF), is 36 to 46 uV, above a 0.03 mV share at one sigma, and no transient row shows it.
     - medium
     - The term is stated for each store size and drawn at each INIT by the model.
     - stated in doc/centring.rst; the model that draws it is not built
   * - R15
     - If the loop stops, G1 and the plates switch and the latches are released on one edge, a comparator still tripped for 1 to 2 ns latches a false event, one count with no charge.
     - medium
     - The loop stops, then G1 and the plates switch, then INIT releases the latches at least two clock periods later.
     - bb_control drops AZ two clock periods before INIT (cosim smoke test: AZ 62, PRE 16 and INIT 64 periods)
   * - R16
     - A bootstrapped NMOS dump gate reaches 2.14 V above the substrate at ss, -40 C and 1.32 V, against a gate-to-bulk limit of 1.6 V.
     - medium
     - Every gate within the kit's limits against source, drain and bulk.
     - dump_boost row: boost peaks of 1.43, 1.29 and 1.56 V at tt, ss_cold and ff_hot against 1.6 V (dump bench, commit fd14577)
   * - R17
     - Charge per event within 0.1 % in each polarity accepts +0.1 % up and -0.1 % down, 0.2 % of asymmetry.
     - medium
     - The dump bench prints the difference between the up and down charge as well.
     - dump_charge_up and dump_charge_down rows; the up and down figures differ by 0.20, 0.36 and 0.15 % at tt, ss_cold and ff_hot; open
   * - R18
     - At 1 ms, +1 mV counts 2048, past +2047, so OVF rises at full scale, and a gain 3 % high sets it at 0.971 mV. A 60 ns REP can fall between two 61 ns clock edges.
     - medium
     - OVF keeps the count's own rule (the window's full scale, and the 12-bit range at 1 ms), because a count past it cannot be read as a value of the range. REP toggles a flip-flop that it clocks itself, so no pulse is missed.
     - logic cases (32 counts in range, 33 flagged, a burst past full scale and back flagged, a 15 ns REP flagged)
   * - R19
     - Slow ramps over the whole V_q cost about 5 core-minutes a seed, 440 core-minutes for 90 runs.
     - medium
     - Fast approach to each threshold and a slow ramp over its last few millivolts.
     - the centring bench approaches each threshold fast and crosses it at about 20 uV/ns, about 70 s a run at tt
