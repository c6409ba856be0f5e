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

The table below gives the state of every row of the specification. Each figure is from the schematic (transistor level with estimated wire loads) and names the `signoff` run that made it. Rows that are not met are also listed, with their reasons, in `signoff/pending`.

Each figure below comes from one `signoff sim` run of the named bench at commit 13d8c97 or its parent, on the schematic, as the sign-off reads it. Figures at other corners come from the same runs where they are named.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical (gain error at +-0.7 mV) | 5 % | 4.42 % | | | met |
| function | 20 % | 4.42 % | not read | not read | open |
| linearity | 0.5 % | no figure | not run | not run | open, transients stop at node iref |
| sensitivity | 3 % | no figure | no figure | not run | open, transients stop at node iref |
| trim_span_up, over 30 seeds | 2 % | 2.25 % | not run | not run | met at tt |
| trim_span_down, over 30 seeds | 2 % | 2.29 % | not run | not run | met at tt |
| trim_monotonic, over 30 seeds | 0 % | -0.141 % | not run | not run | open, one seed |
| trim_step, over 30 seeds | 0.05 % | 0.215 % | not run | not run | open, one seed |
| cmrr, over 30 seeds | 70 dB | not run | not run | not run | open |
| noise (.noise estimate) | 4 uVrms | 2.87 | 2.89 | 2.86 | met |
| noise_stretch | 2 uVrms | 2.87 | 2.89 | 2.86 | stretch, missed |
| current | 240 uA | no figure | | | open, transient stops at node iref |
| stability (worst loop) | 60 deg | 83.7 | 92.5 | 74.1 | met |
| startup | 20 us | 34.3 us | not run | not run | open |
| model, model_inl | 1 %, 0.05 % FS | | | | not built |
| logic, logic_reset, flow rows | 0 | | | | not built |

The convert run took 766 s at tt. The noise and stability figures at ss_cold and ff_hot come from their own `signoff sim` runs at those corners on the same schematics.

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
| doc/ | design review and design notes |

The tools used are ngspice with d_cosim, Verilator, xschem and the IHP SG13G2 kit under `PDK_ROOT`, all from the machine image, and numpy, scipy, matplotlib and pytest from PyPI.
