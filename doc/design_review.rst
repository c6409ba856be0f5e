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
     - convert bench (signed gain error and ``first_event_up`` at +0.7 mV)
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
     - The phase generator repeats freeze and dump while a comparator stays tripped.
     - overload bench, a step from -11.7 mV to +0.5 mV without INIT
