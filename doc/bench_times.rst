.. ---------------------------------------------------------------------------
.. bench_times.rst    wall time of each bench in the sign-off run
.. ---------------------------------------------------------------------------

1 Bench times
=============

The times below come from the CI run of commit 9243e74 on 8 cores, as printed by bobbridge/bench_times.py, in which the spec group of ``signoff run`` took 1249 s and the whole job about 22 minutes. Each run's time is taken from its run folder, as the time from the command file's creation to the last file written, so it is an estimate to a few seconds. Runs that stopped with an error end early and read short.

The table lists each bench with its runs over corners, samples and supply and temperature points.

============ ===== ============ ==============
bench        runs  total (min)  longest (min)
============ ===== ============ ==============
cmrr         90    24.5         0.7
convert      3     47.0         16.0
current      1     3.3          3.3
linearity    3     24.5         8.3
noise        3     0.5          0.2
sensitivity  12    29.3         3.5
stability    3     1.1          0.4
startup      3     1.9          0.7
trim         90    14.5         0.4
============ ===== ============ ==============

The convert bench runs its two signs side by side and the linearity bench its three runs, so their minutes are those of two or three processes. At one corner the convert bench is still over the 10 minutes a bench may take, which is on the pending list. In the CI run of commit c889ace, before the step tolerances of design note 44, the trim bench of note 49 and the sensitivity runs of note 50, convert took 24.1 min at its longest corner, trim 45.1 min in all and sensitivity 51.9 min in all.
