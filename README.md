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
                              +---- bb_resetcap (C_r: track, freeze, dump) <------+
```

## 1 Results

The table below gives the state of every row of the specification. Each figure comes from the `signoff run` that CI runs, made on commit c889ace in a clean clone, on the schematic (transistor level with estimated wire loads). That commit carries the circuits of commit 6d09e4a with the benches and sign-off options of this round. Rows that are not met are also listed, with their reasons, in `signoff/pending`. The sign-off's verdict was SIGNOFF OPEN, with 9 of 19 rows met and every other row on the pending list. The spec group of that run took 1747 s on 8 cores, and the whole CI job 29.3 minutes.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical (gain error at +-0.7 mV) | 5 % | 4.42 % | | | met |
| function | 20 % | 4.42 % | 11.65 % | 27.87 % | open |
| linearity | 0.5 % | no figure | no figure | no figure | open |
| sensitivity | 3 % | no figure | no figure | no figure | open |
| trim_span_up, 30 seeds | 2 % | met | 2.232 % worst | met | met |
| trim_span_down, 30 seeds | 2 % | met | 2.271 % worst | met | met |
| trim_monotonic, 30 seeds | 0 % | met | 0.0317 % worst | met | met |
| trim_step, 30 seeds | 0.05 % | met | 0.0416 % worst | met | met |
| cmrr, 30 seeds | 70 dB | met | met | 83.5 dB worst | met |
| noise (.noise estimate) | 4 uVrms | met | 2.89 worst | met | met |
| noise_stretch | 2 uVrms | | 2.89 | 2.86 to 2.89 over the corners | stretch, missed |
| current | 240 uA | 225.7 uA | | | met |
| stability (worst loop) | 60 deg | met | met | 74.1 deg worst | met |
| startup | 20 us | | still moving | | open, no row figure |
| model, model_inl | 1 %, 0.05 % FS | | | | not built |
| logic, logic_reset, flow rows | 0 | | | | not built |

Where the table names one worst figure for a row, the other corners met the row with more margin. At ss_cold the convert bench now reaches a figure, because it starts each conversion from the channel's own operating point. Linearity and sensitivity stop in their operating points, and startup still moves in its last 50 us at ss_cold, as the pending list says. At tt the convert bench counts 97 and -90 events after the trim search chose code 37, and at ss_cold 88 and -75 with code 36. Rebuilt bias, threshold and comparator blocks met function at all three corners and linearity at tt in single-bench runs, but made other rows fail in CI and were taken back (doc/design_notes.rst, note 40).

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
| doc/ | design review, design notes and bench times |

The tools used are ngspice with d_cosim, Verilator, xschem and the IHP SG13G2 kit under `PDK_ROOT`, all from the machine image, and numpy, scipy, matplotlib and pytest from PyPI.
