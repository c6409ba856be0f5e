# bobbridge-pdm

bobbridge-pdm is a single-channel readout IP for a piezo-resistive MEMS bridge on IHP SG13G2. Two trimmed PMOS current legs bias an active sensor and a dummy of 5 kOhm each. A weak-inversion folded-cascode OTA turns their difference into a current at the virtual ground of a single-transistor capacitive transimpedance integrator. A window comparator fires an event each time the integrator output crosses one of two thresholds. Each event freezes a reset capacitor that has tracked the integrator output and dumps it onto the virtual ground for a fixed time, so integration never stops. The conversion control counts the events into a signed 12-bit result, 2.048 counts per uV and ms, with a full scale of 1 mV.

```
  IREF  IPTAT
    |     |
 +--v-----v------------------------------------------+
 | bb_bias   flat mirror, PTAT mirrors, OTA tail     |
 +--+------------+--------------+--------------+-----+
    |            |              |              |
 TRIM_S[6:0]  TRIM_R[6:0]       |              |
    v            v              v              v
 bb_trimdac   bb_trimdac      bb_ota ----> bb_threshold (replica of X)
    |            |              |  X          |VTH_HI  |VTH_LO
   SENS         REF             v             v        v
    |(sensor)    |(dummy)   bb_integrator -- VINT --> bb_comparator_n --> EV_UP --+
    +------------+-> bb_ota  (C_int, INIT)       +--> bb_comparator_p --> EV_DN --+--> bb_control
                              ^                                                   |    COUNT, OVF
                              +---- bb_resetcap (C_r) <---- bb_phase (dump timer) +--> REP
```

## 1 Results

The table below gives the state of every row of the specification and of the project's own rows. Figures marked CI come from a run of .ci/run on commit 378efeb in a clean clone with an empty HOME, which ended with SIGNOFF OPEN in 70 minutes on 8 cores. The run on commit b8bcf59 before it gave the same figures, but ended with SIGNOFF FAIL, because the noise bench's operating point failed at tt and ss_cold and the reference point of two sensitivity runs at tt failed (design notes 87 and 88). Every figure is from the schematic (transistor level with estimated wire loads). Rows that are not met are also listed, with their reasons, in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| function_typical, function | 5 %, 20 % | 1.29 % | 9.28 % | 17.22 % | CI | met |
| linearity | 0.5 % | 0.284 % | 6.28 % | 1.38 % | CI | open |
| sensitivity (worst of four points) | 3 % | 1.89 % | 3.42 % | 6.17 % | CI | open |
| trim rows, cmrr, 30 seeds | | met | met | met | CI | met |
| noise (.noise estimate) | 4 uVrms | 2.87 | 2.89 | 2.87 | CI | met |
| current | 240 uA | 240.21 uA | | | CI | open |
| current with INIT and AZ held (own figure) | | 234.24 uA | | | current bench on commit 802d758 | read |
| stability (worst loop) | 60 deg | 83.7 deg | 92.4 deg | 74.2 deg | CI | met |
| startup (both thresholds within 1 %) | 20 us | 11.14 us | 13.14 us | 11.15 us | CI | met |
| window (own), 30 seeds | +-0.2 mV | 3 of 30 miss | 6 of 30 miss | +0.38 mV nominal | centring bench outside CI | open |
| linearity_seeds (own), seeds 1 to 3 | 0.5 % | 0.804, 0.356, 1.158 % | | | make seeds on commit b803671 | open |
| dump_charge_up, dump_charge_down (own) | 0.1 % | +0.04, -0.17 % | +0.12, -0.24 % | 0.00, -0.15 % | dump bench | open |
| model, logic, flow rows | | | | | | not built |

At tt the linearity row is met only with the bench's 1 % sensor trimmed to its nearest-null code; a matched bridge at mid code fails the 0.5 % limit at tt.

The comparators centre their own thresholds on X at every INIT. Each holds a 5.05 pF window store that is precharged to X and stepped by the one V_q of the threshold block, and removes its own offset at its trip level with a coarse and a fine single-slope correction. The cells, their phases and the centring figures are described in doc/centring.rst. The reset path is split into bb_resetcap, which holds C_r, its boosted track and dump switches and their dummies, and bb_phase, which holds the event latches, the dump timer and the repeat flag REP.

IREF sinks a flat 10 uA and IPTAT sinks 10 uA at 27 C, proportional to absolute temperature. Every figure in this document is taken with these currents, and the conversion gain follows both.

The conversion control bb_control drives the phases listed below, counted in clock periods from the start of INIT.

| output | high during | function |
|---|---|---|
| INIT | periods 0 to 63 | resets C_int and holds the event latches cleared |
| PRE | periods 0 to 15 | precharges the window stores |
| AZ | periods 0 to 61 | auto-zero of both comparators |
| FRESH | with DONE | the reported window followed an INIT |

OVF is set with a result when, at any time in its window, the count passed the window's full scale (2048 counts times T_int / 1 ms), the 12-bit range saturated, one event was held high at four clock edges, or bb_phase flagged a repeated dump on REP. REP toggles a flip-flop of its own, so a pulse of any width is seen. In continuous conversion bb_control repeats INIT once 16384 periods of counting (HOLD_CYC) have passed since the last one.

The startup figure times the threshold generator alone. The OTA tail current and the sensor bias settle later, and at ss_cold the tail current is still far below its final value 20 us after the start of the supply ramp, so START must wait until the tail current has settled.

## 2 Use

A fresh machine is set up and checked by the CI job, which installs the packages, builds the netlists and the logic, runs the tests and signs off:

```
bash .ci/run
```

One conversion at the typical corner, and the tests, run as follows:

```
make sim BENCH=convert CORNER=tt
make test
```

The block benches, the runs at the crossings of the specification's ranges and the over-range and release records run outside CI, and each writes its results into doc/records.rst together with the commit of its netlists:

```
make records crossings
make overrange
make seeds
make centring dump
```

`make centring` runs the project's window row over 30 mismatch seeds at the three corners (benches/seeds.toml, about six processor-hours) and `make dump` the dump block bench with its rows (benches/records.toml, about 18 processor-minutes a corner). Both stay out of CI for their cost, and their figures are quoted in `signoff/pending` with the commit that made them.

The project needs the `signoff` command, which simulates every bench at each corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## 3 Files

The project is laid out as shown below.

| folder | contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics |
| spice/ | the channel top bb_channel |
| rtl/ | conversion control bb_control in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks and their Python post-processing |
| bobbridge/ | measurement code shared by the benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | design review, design notes, window centring, bench times and the records of the block benches |

The tools used are ngspice with d_cosim, Verilator, Icarus Verilog (the logic cases of bb_control), xschem and the IHP SG13G2 kit under `PDK_ROOT`, all from the machine image, and numpy, scipy, matplotlib and pytest from PyPI.
