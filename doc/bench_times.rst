.. ---------------------------------------------------------------------------
.. bench_times.rst    wall time of each bench in the sign-off run
.. ---------------------------------------------------------------------------

1 Bench times
=============

The times below come from the CI run of commit 777e936 on 8 cores, in which the spec group of ``signoff run`` took 1090 s. Each run's time is taken from its run folder, as the time from the command file's creation to the last file written, so it is an estimate to a few seconds. Runs that stopped with an error end early and read short.

The table lists each bench with its runs over corners, samples and supply and temperature points.

============ ===== ============ ============== =====================================
bench        runs  total (min)  longest (min)  note
============ ===== ============ ============== =====================================
cmrr         90    18.7         0.4
convert      3     26.7         14.1           ss_cold stops in its operating point
current      1     2.7          2.7
linearity    3     12.5         5.6            every run stops early
noise        3     0.3          0.1
sensitivity  12    37.1         4.5            every run stops early
stability    3     0.5          0.2
startup      3     1.4          0.5
trim         90    28.8         0.8
============ ===== ============ ============== =====================================

The whole spec group adds up to about 128 core-minutes, about 16 minutes on 8 cores and 64 on 2. The convert bench at one corner is over the 10 minutes a bench may take, and is on the pending list. Linearity and sensitivity will take longer once their transients run to the end.
