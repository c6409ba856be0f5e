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

The table below gives the state of every row of the specification. Each figure comes from the `signoff run` that CI runs, made on commit 9243e74 in a clean clone, on the schematic (transistor level with estimated wire loads). Rows that are not met are also listed, with their reasons, in `signoff/pending`. CI ran once more on commit 9766f5a, whose circuits are those of 9243e74, in a clean clone with an empty HOME: 355 tests passed, every row read the same figure, and the sign-off ended SIGNOFF OPEN with every failing item on the pending list, after a spec group of 1215 s and a whole job of about 21 minutes on 8 cores.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical (gain error at +-0.7 mV) | 5 % | 2.25 % | | | met |
| function | 20 % | 2.25 % | 6.80 % | 16.08 % | met |
| linearity | 0.5 % | 0.883 % | 8.47 % | 0.485 % | open |
| sensitivity (worst of four points) | 3 % | 1.87 % | 7.73 % | 6.30 % | open |
| trim_span_up, 30 seeds | 2 % | met | 2.237 % worst | met | met |
| trim_span_down, 30 seeds | 2 % | met | 2.272 % worst | met | met |
| trim_monotonic, 30 seeds | 0 % | met | 0.0297 % worst | met | met |
| trim_step, 30 seeds | 0.05 % | met | 0.0410 % worst | met | met |
| cmrr, 30 seeds | 70 dB | met | met | 83.65 dB worst | met |
| noise (.noise estimate) | 4 uVrms | 2.87 | 2.89 | 2.87 | met |
| noise_stretch | 2 uVrms | 2.87 | 2.89 | 2.87 | stretch, missed |
| current | 240 uA | 222.2 uA | | | met |
| stability (worst loop) | 60 deg | 83.7 deg | 92.4 deg | 74.2 deg | met |
| startup | 20 us | 8.18 us | 12.66 us | 9.75 us | met |
| model, model_inl | 1 %, 0.05 % FS | | | | not built |
| logic, logic_reset, flow rows | 0 | | | | not built |

At tt the convert bench counts 91 and -85 events after the trim search chose code 37, at ss_cold 97 and -75 with code 36, and at ff_hot 100 and -108 with code 38. Linearity at tt is set by the comparators' delay, which does not fall with the ramp (doc/design_notes.rst, note 52), and at ss_cold, like sensitivity there at -40 C and 1.08 V, by the dump switch, which leaves about 8 % of the threshold step on C_r at 1.08 V and -40 C (notes 54 and 56 to 58). Sensitivity at ff_hot is set by the tail law and the threshold stacks at 105 C (notes 47 and 48). The block benches, the crossings of the specification's ranges and the over-range runs are recorded in doc/records.rst.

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
| doc/ | design review, design notes, bench times and the records of the block benches |

The tools used are ngspice with d_cosim, Verilator, xschem and the IHP SG13G2 kit under `PDK_ROOT`, all from the machine image, and numpy, scipy, matplotlib and pytest from PyPI.
