=====================================
Check time of make check, both kits
=====================================

1 Budget
========

CI must end within 60 minutes on a machine of two cores. Before layout the
whole of ``make check`` is held to 45 minutes there, which leaves 15
minutes for the core's extraction, its re-simulation and the layout faults.
Every ngspice run is one thread, so two cores give 90 core-minutes in 45
minutes of wall time. The budget of each item is given in the following
table, in core-minutes for the benches and in minutes of wall time for the
make items.

===========================  ======  ======================================
Item                         Budget  Runs
===========================  ======  ======================================
stim_sg13g2 dnl              16      200 (5 corners, 40 samples)
stim_sky130 dnl              12      200
stim_sg13g2 charge, stress   12      25 (5 corners, codes 1, 31 and 0, 1, 31)
stim_sky130 charge, stress   8       25
stim_KIT fs, both kits       6       410 (5 corners and 200 samples a kit)
unit, drop, noise            4       120
prims, both kits             2       drc, lvs and pex only
make test                    8
make rtl-test, proofs        1
make kit-lvs                 2
make analysis                8       10 opcheck runs, 2 charge reruns
===========================  ======  ======================================

2 Measurement
=============

.ci/run prints the core-time table after signoff/pending. ``make check``
writes the wall time of each make item to build/time/ITEM.txt, and ``python
-m mould_stim.coretime`` sums the wall time of every run folder of
``signoff run`` (from the deck's write to the log's last write) per
configuration and bench. The opcheck bench, which no row uses, is read from
the folders of its ``signoff sim`` runs in ``make analysis``, so its time is
counted twice in the total, once on its own and once in make analysis. A
run folder without its deck or log, a bench with no run folder, or a
missing time file fails the table. A run's wall time is its core time only
while no more runs than cores are under way; the make items overlap with
the sign-off runs, and the tests, the kit's LVS deck and make analysis run
more than one process at a time.

3 Results
=========

The core-time tables of two runs of ``bash .ci/run`` on clean clones of
commit 09389e0 with an empty HOME are given in the following table: one
held to two cores (``taskset -c 0,1``), and one on the other six cores of
the same machine, started ten minutes later. The sign-off rows are
core-minutes summed over the run folders, the make rows minutes of wall
time, and the budget is that of section 1.

=================================  ======  =======  =======  ======
Item                               Runs    2 cores  6 cores  Budget
=================================  ======  =======  =======  ======
stim_sg13g2 dnl                    200     41.09    40.50    16
stim_sky130 dnl                    200     14.80    17.66    12
stim_sg13g2 charge, stress         25      13.07    14.51    12
stim_sky130 charge, stress         25      6.11     7.11     8
fs, both kits                      410     10.93    11.54    6
unit, drop, noise, both kits       120     5.56     5.76     4
opcheck, both kits (signoff sim)   10      1.68     1.62
make test                                  9.58     6.10     8
make rtl-test, proofs                      1.83     0.59     1
make kit-lvs                               1.00     0.29     2
make analysis                              2.59     2.13     8
total of the table                 990     108.24   107.82   79
=================================  ======  =======  =======  ======

The two-core run ended green in 3074 s (51.2 minutes), with
stim_sg13g2's sign-off at 1852 s and stim_sky130's at 932 s; the six-core
run ended green in 1204 s. The dnl rows of both runs agree with the record
of the DC sweep within 4.4e-5 LSB (SG13G2, inl_max_lsb at ss_cold sample
17) and 1.1e-8 LSB (SKY130), and the opcheck bench holds the held currents
to fresh operating points and to the fs runs within 1.5e-5 LSB on SG13G2
and 6.2e-7 LSB on SKY130.

One dnl run, the deck of tt sample 1 alone on one idle core twice each,
took the following user time of ngspice: 15.0 s and 17.5 s with the DC
sweep of commit 9d894b2 against 7.7 s and 10.1 s with the code steps on
SG13G2, and 14.2 s and 17.8 s against 3.9 s and 4.2 s on SKY130. A charge
or stress run took 3.2 to 4.0 times less than before on both kits, with
the clock stepped on one breakpoint a cycle (doc/reports/schematic.rst,
section 2).

4 Misses and weaknesses
=======================

- **Two-core run over its budget.** The two-core run took 51.2 minutes,
  over the 45 of the budget, though inside the 58 that .ci/run allows
  ``make check``. The SG13G2 dnl runs alone take 41 core-minutes of the 108,
  against a budget of 16.
- **dnl run at half, not a quarter, on SG13G2.** On SKY130 a dnl run
  costs about a quarter of the DC sweep's (3.9 s against 14.2 s, tt sample
  1); on SG13G2 about half (7.7 s against 15.0 s). The transient's time
  points are bound by the growth of the time step after each edge, at most
  doubling a step, from well under 1 ns to the 10 us maximum, and SG13G2's
  slower edges (10 ns and more) stopped runs on a time step too small at
  IREF's node (doc/reports/schematic.rst, section 5). A maximum step of 40
  us with a trtol of 200 took 11 % fewer iterations on the 13 SG13G2 runs
  that had stopped, and is not in use because it was not tried on all 400.
- **Whole-code DC sweep not mended.** The causes of the DC sweep's gmin
  stepping were found (doc/reports/schematic.rst, section 2), but neither
  is mended in the circuit, so the bench no longer uses a DC sweep. The
  SKY130 drop bench is still a DC sweep, with gmin stepping at every point
  (46 s a run).
- **Wall time taken as core time.** Each run's wall time is counted as one
  core, which holds only while no more processes than cores run. The
  SG13G2 dnl runs took 12.3 s each in both CI runs, against 7.7 s to 10.1 s
  alone, and the tests ran beside the first sign-off runs.
- **Make items as wall time.** The tests, the kit's LVS deck and make
  analysis run more than one process at a time, and their rows give wall
  time, so the total of the table is neither the core time nor the wall
  time of the run.
