.. ---------------------------------------------------------------------------
.. bench_times.rst    wall time of each bench in the sign-off run
.. ---------------------------------------------------------------------------

1 Bench times
=============

The times below come from the run of .ci/run on commit 378efeb in a clean clone on 8 cores, as printed by bobbridge/bench_times.py, in which the spec group of ``signoff run`` took 4065 s and the whole job 4174 s (70 minutes). Each run's time is taken from its run folder, as the time from the command file's creation to the last file written, so it is an estimate to a few seconds.

The table lists each bench with its runs over corners, samples and supply and temperature points.

============ ===== ============ ==============
bench        runs  total (min)  longest (min)
============ ===== ============ ==============
cmrr         90    28.6         0.7
convert      3     167.7        58.9
current      1     13.0         13.0
linearity    3     87.8         30.7
noise        3     3.1          1.3
sensitivity  12    143.8        15.7
stability    3     1.2          0.5
startup      3     4.0          1.4
trim         90    13.7         0.3
============ ===== ============ ==============

The run on commit b8bcf59 before it took 76 minutes, with convert at 65.5 minutes at its longest corner, linearity 33.9 and sensitivity 23.0; in it the noise bench and two sensitivity runs stopped at their operating points (design notes 87 and 88).

The convert bench runs its two signs side by side and the linearity bench its three runs, so their minutes are those of two or three processes. With eight benches started at once on eight cores, up to 17 ngspice processes shared the cores in the first 45 minutes, so a convert sign got about half a core: at 49 minutes each sign had used 29 processor-minutes. A profile of the convert deck at tt on commit 075d1ad read 11 878 accepted and 4 970 rejected time points in the first 10 us, 57 335 Newton iterations and 160 of its 179 seconds in loading the device models (about 3 ms an iteration), with bursts of 200 to 500 time points at each INIT, AZ and PRE edge and about 850 a conversion event; between events the 10 ns step limit sets 10 points a 100 ns.

In the CI run of commit 9243e74, before the comparators auto-zeroed and the reset switches were boosted, the spec group took 1249 s, convert 16.0 min at its longest corner and linearity 8.3 min.
