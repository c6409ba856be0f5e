.. ---------------------------------------------------------------------------
.. centring.rst    window centring of the comparators
.. ---------------------------------------------------------------------------

1 Window centring
=================

Each event removes C_r times its own comparator's effective threshold measured
from X, so the two thresholds must agree far better than the comparators' raw
offsets (sigmas of 9.3 and 10.1 mV) or the threshold stacks (5.2 mV between
V_q+ and V_q-, 3.4 mV between V_zero and X) allow. Both comparators therefore
centre their own threshold on X at every INIT, from the single V_q between
VTH_HI and VZERO.

Each comparator cell holds a window store G2 on the input that faces VINT. Its
capacitor C_w (5.05 pF of cap_cmim) has its bottom plate on VZERO in the n cell
and on VTH_HI in the p cell while PRE is high, and G2 is precharged to X itself
through a transmission gate. When PRE falls the gate opens and both plates swap
between the same two nodes, so G2 steps to X + V_q in the n cell and X - V_q in
the p cell, and the charge that the two plates draw cancels. Because G2 is
precharged and not driven by a loop, no loop current flows through the weak
threshold nodes while a store is taken (design note 74).

The comparator's offset is removed after PRE, at its trip level. The VINT-side
input is shorted to G2, so both inputs sit where the comparator decides in
operation, and a correction pair on the first-stage loads is driven by a second
store G3 against a twin G3R that sees the same leakage. G3 is reset during PRE,
stepped down by about 115 mV as PRE falls, and then ramped up until the
comparator trips: coarse at about 150 uV/ns, then, after a step back of about
6 mV, fine at 1/28 of that slope. The fine stop leaves a decision overdrive of a
few microvolts, and the comparator's static offset, including its systematic
part, is removed with the rest. When AZ falls the VINT-side input returns to
VINT.

2 Ports and phases
==================

The comparator cells have the ports listed below.

============ ====================== ======================================================
port         cell                   function
============ ====================== ======================================================
VINT         both                   integrator output, the input in operation
X            both                   virtual ground, the reference of the window store
OUT          both                   CMP_UP (n cell) or CMP_DN (p cell)
IP_CMP       n                      NMOS bias line from the bias block
IN_CMP       p                      PMOS bias line from the bias block
VZERO        both                   lower end of the window step
VTH_HI       both                   upper end of the window step
VTH_LO       p                      precharge of the VINT-side input during PRE
AZ           both                   auto-zero, buffered in the channel (AZ_A)
PRE          both                   precharge, buffered in the channel (PRE_A)
============ ====================== ======================================================

The channel gains the ports AZ and PRE after REP. The conversion control drives
them as listed below, counted in periods of CLK from the rise of INIT, at the
start of a conversion and at each INIT that continuous conversion repeats. The
integrator and the reset block still take INIT alone.

====== ============= ==================================================================
signal high during   purpose
====== ============= ==================================================================
INIT   periods 0-63  resets C_int and holds the reset block's latches cleared
PRE    periods 0-15  precharges the window stores and resets the correction stores
AZ     periods 0-61  auto-zero of each comparator at its trip level
====== ============= ==================================================================

The order when INIT ends is fixed: each ramp has stopped on its own trip before
AZ falls, AZ then returns the inputs to VINT, and INIT releases the latches two
periods later, so a comparator still tripped from the auto-zero cannot set an
event. The stores on VTH_HI and the precharge through 145 kOhm settle with a
time constant of about 0.75 us, so the 16 periods of PRE suffice only when the
stores start near their last level. After reset the first INIT should hold PRE
for at least 8 us (128 periods); this was computed and not simulated, and the
conversion control does not yet do it. In continuous conversion the conversion
control repeats INIT once 16384 periods (1 ms) of counting have passed since the
last one (HOLD_CYC), which is far longer than the hold time of section 3 at
ff_hot.

3 Figures
=========

The figures below come from the centring bench (the whole channel at mid code,
INIT as above, then ramps of VINT that approach each threshold fast and cross
it at about 20 uV/ns) and from the centring hold bench (both comparators on
their bias and threshold blocks). Each threshold is read at its comparator's
output edge, from X as it rests with VINT on X.

The figures are listed below. The seed runs use a configuration outside
signoff/ with a row of 30 samples on centring.asymmetry_mv (limits -0.2 and
+0.2 mV).

============================================ ================== ====================================
figure                                       value              bench, corner, commit
============================================ ================== ====================================
asymmetry, nominal                           -0.048 mV          centring, tt, c8bed4a
asymmetry, nominal                           +0.087 mV          centring, ss_cold, c8bed4a
asymmetry, nominal                           +0.377 mV          centring, ff_hot, c8bed4a
asymmetry, 30 seeds                          -0.225 to +4.85 mV centring, tt, 7b58fe8 (5 ns steps)
                                             27 of 30 inside
asymmetry, 30 seeds                          -0.055 to +4.59 mV centring, ss_cold, c8bed4a
                                             24 of 30 inside
asymmetry, 30 seeds                          not run            ff_hot
droop over 1 ms, upper / lower threshold     +1.73 / -7.38 mV   centring_hold, ff_hot, c8bed4a
hold time to 0.05 mV                         6.8 us             centring_hold, ff_hot, c8bed4a
droop over 1 ms, upper / lower threshold     -0.06 / -0.62 mV   centring_hold, tt, c8bed4a
delay at 0.29 mV/ns, n / p cell              4.53 / 4.42 ns     centring_hold, tt, c8bed4a
channel current                              239.56 uA          current, tt, c8bed4a
============================================ ================== ====================================

The window row is not met. The spread of the seeds that centre is small
(-0.17 to +0.16 mV at tt and ss_cold), and the misses come from a few seeds
whose correction loop stops short (design notes 78 to 80). The hold time at
ff_hot is far below one conversion (design note 81), so INIT cannot yet be
repeated often enough for continuous conversion. The linearity bench was not
run on these cells.

The sampled noise of the stores is not in any transient figure, because ngspice
devices are silent there. Each cell freezes sqrt(kT/C) on its window store
(25, 29 and 32 uV at -40, 27 and 105 C on 5.05 pF) and on its correction store
and twin (about 27 uV each at 27 C on 5.6 pF, reaching the input through a
correction pair of about the input pair's transconductance). The estimate is
about 0.05 mV per cell and 0.07 mV of sigma between the two thresholds at
105 C, above the 0.03 mV share of the centring in the asymmetry split. The
comparators' own noise at the decision adds to it and has not been estimated.
