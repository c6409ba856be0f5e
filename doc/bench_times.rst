.. ---------------------------------------------------------------------------
.. bench_times.rst    wall time of each bench in the sign-off run
.. ---------------------------------------------------------------------------

1 Bench times
=============

The times below come from the CI run of commit c889ace on 8 cores, as printed by bobbridge/bench_times.py, in which the spec group of ``signoff run`` took 1747 s and the whole job 29.3 minutes. Each run's time is taken from its run folder, as the time from the command file's creation to the last file written, so it is an estimate to a few seconds. Runs that stopped with an error end early and read short.

The table lists each bench with its runs over corners, samples and supply and temperature points.

============ ===== ============ ==============
bench        runs  total (min)  longest (min)
============ ===== ============ ==============
cmrr         90    19.3         0.6
convert      3     67.4         24.1
current      1     3.2          3.2
linearity    3     23.2         10.9
noise        3     0.3          0.1
sensitivity  12    51.9         5.6
stability    3     0.5          0.2
startup      3     1.7          0.6
trim         90    45.1         1.1
============ ===== ============ ==============

The convert bench runs its two signs side by side, so its minutes are those of two processes. At one corner it is over the 10 minutes a bench may take, and so is linearity, which is on the pending list.
