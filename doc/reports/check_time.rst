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
stim_sg13g2 dnl              15      200 (5 corners, 40 samples)
stim_sky130 dnl              8       200
stim_sg13g2 charge, stress   7       25 (5 corners, codes 1, 31 and 0, 1, 31)
stim_sky130 charge, stress   4       25
stim_KIT fs, both kits       6       410 (5 corners and 200 samples a kit)
unit, drop, noise            3       120
startup, both kits           4       20 (5 corners, both supply orders)
loops and faults, both kits  20      40 (5 corners, codes 1 and 31, and again
                                     under each kit's fault)
prims benches, both kits     5       mirror, diffpair (40 samples at tt),
                                     pcellmatch
prims, both kits             2       drc, lvs and pex only
make test                    5
make rtl-test, proofs        1
make kit-lvs                 4
make analysis                3       10 opcheck runs, 2 charge reruns
===========================  ======  ======================================

The startup and loops benches and the loop faults came after the first
budget, which held 79 of the 90 core-minutes. They take 25: 16 from the
items with the most room in the run of commit 5712f2b (SKY130 dnl, both
kits' charge and stress, make test and make analysis) and 9 of the 11 that
were not given out, so the budget held 88. The primitives' benches and the
larger device sweep came next, and the budget was laid out again from the
two-core run of commit f3e7ecd below; it now holds 87.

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
commit 5712f2b with an empty HOME are given in the following table: one
held to two cores (``taskset -c 0,1``) with nothing else running, and one
on all eight cores of the same machine. The sign-off rows are core-minutes
summed over the run folders, the make rows minutes of wall time, and the
budget is that of section 1.

=================================  ======  =======  =======  ======
Item                               Runs    2 cores  8 cores  Budget
=================================  ======  =======  =======  ======
stim_sg13g2 dnl                    200     16.36    18.27    16
stim_sky130 dnl                    200     7.30     7.35     12
stim_sg13g2 charge, stress         25      6.48     6.77     12
stim_sky130 charge, stress         25      2.89     3.09     8
fs, both kits                      410     6.00     5.95     6
unit, drop, noise, both kits       120     2.86     2.92     4
opcheck, both kits (signoff sim)   10      0.77     0.73
make test                                  2.71     2.79     8
make rtl-test, proofs                      0.27     0.31     1
make kit-lvs                               0.60     0.16     2
make analysis                              1.16     0.93     8
total of the table                 990     47.41    49.26    79
=================================  ======  =======  =======  ======

The two-core run ended green in 1418 s (23.6 minutes), with
stim_sg13g2's sign-off at 816 s and stim_sky130's at 467 s, and the
eight-core run in 437 s. In both, the dnl rows agree with the record of the
DC sweep within 4.4e-5 LSB (SG13G2, inl_max_lsb at ss_cold sample 17) and
1.8e-6 LSB (SKY130, dnl_min_lsb at ss_hot sample 39), and the opcheck bench
holds the held currents to fresh operating points and to the fs runs
within 1.5e-5 LSB on SG13G2 and 9.5e-7 LSB on SKY130.

The two-core run of commit 09389e0, made earlier on another machine beside
a six-core run of the same commit, took 3074 s (51.2 minutes), with 41.09
core-minutes of SG13G2 dnl runs and 9.58 minutes of tests. That machine
took about twice as long for the same work. The SG13G2 DC sweep of tt
sample 1 took 15.0 s and 17.5 s of user time there and 7.33 s and 7.44 s
here, and a two-core run of commit e0392c6 here, beside scratch runs on
other cores, ended after its sign-off runs in 1300 s, with 16.78
core-minutes of SG13G2 dnl runs summed the same way (its lock check failed,
as the lock had gained a row, so make analysis did not run).

One dnl run, the deck of tt sample 1 alone on one idle core twice each,
took the following user time of ngspice on this machine: 7.33 s and 7.44 s
with the DC sweep of commit 9d894b2 against 3.68 s and 3.70 s with the code
steps on SG13G2, and 7.28 s and 7.15 s against 1.72 s and 1.66 s on SKY130.
Reading the SG13G2 deck and its models alone takes 0.6 s. A charge or
stress run took 3.2 to 4.0 times less than before on both kits, with the
clock stepped on one breakpoint a cycle (doc/reports/schematic.rst,
section 2).

The loop study, the startup bench and the loop faults came with commit
5a4d818. The core-time table of the two-core run of ``bash .ci/run`` on a
clean clone of commit a0379ee, with an empty HOME and nothing else
running, is given in the following table, in the same form; the budget is
that of section 1.

=================================  ======  =======  ======
Item                               Runs    2 cores  Budget
=================================  ======  =======  ======
stim_sg13g2 dnl                    200     14.81    16
stim_sky130 dnl                    200     6.95     9
stim_sg13g2 charge, stress         25      5.60     9
stim_sky130 charge, stress         25      3.89     5
fs, both kits                      410     5.50     6
unit, drop, noise, both kits       120     3.23     4
startup, both kits                 20      3.55     5
loops and faults, both kits        40      18.04    20
opcheck, both kits (signoff sim)   10      1.02
make test                                  3.08     5
make rtl-test, proofs                      0.42     1
make kit-lvs                               0.56     2
make analysis                              1.52     4
total of the table                 1050    68.19    88
=================================  ======  =======  ======

That run ended green in 2042 s (34.0 minutes), with stim_sg13g2's sign-off
at 1075 s and stim_sky130's at 813 s. The eight-core CI run of commit
5a4d818, whose loop deck swept the drop edge in 0.05 V steps, ended green
in 587 s with 60.77 core-minutes in its table. A loops run costs 25 s to
27 s in the two-core run. Run alone at tt and code 31, Middlebrook's deck
took a fifth of a run on SKY130 (3.4 s of 16.3 s) and a third on SG13G2
(6.8 s of 20.9 s). Every [[fault]] reruns its row's bench at every
corner and code.

The primitive library's devices, arrays, mirror and pair came with commits
40c85cb to f3e7ecd. The two-core run of ``bash .ci/run`` on a clean clone of
commit f3e7ecd, with an empty HOME and nothing else running, ended green in
2122 s (35.4 minutes), with 69.42 core-minutes in its table. Its items
against the budget of section 1 are listed in the following table.

=================================  ======  =======  ======
Item                               Runs    2 cores  Budget
=================================  ======  =======  ======
stim_sg13g2 dnl                    200     13.89    15
stim_sky130 dnl                    200     6.18     8
stim_sg13g2 charge, stress         25      5.99     7
stim_sky130 charge, stress         25      2.66     4
fs, both kits                      410     5.19     6
unit, drop, noise, both kits       120     2.60     3
startup, both kits                 20      3.39     4
loops and faults, both kits        40      16.52    20
prims benches, both kits           97      4.44     5
opcheck, both kits (signoff sim)   10      0.70
make test                                  3.53     5
make rtl-test, proofs                      0.35     1
make kit-lvs                               2.75     4
make analysis                              1.21     3
total of the table                 1147    69.42    87
=================================  ======  =======  ======

The grid router came with commit 8fc34f6. It adds two router test cells to
each prims configuration, two cells to make kit-lvs, the shield check to
make analysis and 55 tests, and changes no bench deck. The two-core
run of ``bash .ci/run`` on a clean clone of commit 622c99a, in the same
way, ended green in 2496 s (41.6 minutes), with 81.02 core-minutes in its
table, listed in the following table against the budget of section 1.

=================================  ======  =======  ======
Item                               Runs    2 cores  Budget
=================================  ======  =======  ======
stim_sg13g2 dnl                    200     14.57    15
stim_sky130 dnl                    200     9.51     8
stim_sg13g2 charge, stress         25      6.89     7
stim_sky130 charge, stress         25      3.18     4
fs, both kits                      410     6.38     6
unit, drop, noise, both kits       120     3.12     3
startup, both kits                 20      4.14     4
loops and faults, both kits        40      19.25    20
prims benches, both kits           97      4.09     5
opcheck, both kits (signoff sim)   10      0.75
make test                                  4.47     5
make rtl-test, proofs                      0.26     1
make kit-lvs                               3.17     4
make analysis                              1.22     3
total of the table                 1147    81.02    87
=================================  ======  =======  ======

Every stim row runs the schematic benches of decks that this change does
not touch, and they took 5 % (SG13G2 dnl) to 54 % (SKY130 dnl) longer than
in the run of f3e7ecd on the same machine; the machine's other load during
the run was not recorded. Four of those rows are over their budget: SKY130
dnl (9.51 of 8), fs (6.38 of 6), unit, drop and noise (3.12 of 3), and
startup (4.14 of 4).

The MiM units and arrays came with commit 42afb7c: four cells and the mim
bench in the prims configurations, a capacitor pair in the pcellmatch bench
and the MiM check in make analysis. The two-core run of commit 56e5dd5, in
the same way, ended green in 2417 s (40.3 minutes), with 78.21
core-minutes in its table, listed in the following table against the
budget of section 1.

=================================  ======  =======  ======
Item                               Runs    2 cores  Budget
=================================  ======  =======  ======
stim_sg13g2 dnl                    200     15.91    15
stim_sky130 dnl                    200     7.32     8
stim_sg13g2 charge, stress         25      6.38     7
stim_sky130 charge, stress         25      2.89     4
fs, both kits                      410     5.91     6
unit, drop, noise, both kits       120     2.71     3
startup, both kits                 20      3.47     4
loops and faults, both kits        40      19.03    20
prims benches, both kits           107     4.21     5
opcheck, both kits (signoff sim)   10      1.01
make test                                  4.23     5
make rtl-test, proofs                      0.27     1
make kit-lvs                               3.39     4
make analysis                              1.53     3
total of the table                 1157    78.21    87
=================================  ======  =======  ======

The mim benches took 0.11 core-minutes of it. Only the SG13G2 dnl runs are
over their budget in this run, by 0.91.

4 Misses and weaknesses
=======================

- **Budget met on one machine only.** The two-core run of commit 5712f2b
  took 23.6 minutes here, that of commit a0379ee, with the loops and
  startup benches, 34.0 minutes, that of commit f3e7ecd, with the
  primitive library, 35.4 minutes, that of commit 622c99a, with the grid
  router, 41.6 minutes, and that of commit 56e5dd5, with the MiM arrays,
  40.3 minutes, against a budget of 45; but the work of
  5712f2b took 51.2 minutes on the machine of the run of commit 09389e0,
  and the largest step of 40 us saves about a tenth of the dnl
  iterations only. On a machine as slow as that one the check would now be
  well over 45 minutes and near the 60 of CI. The SG13G2 dnl runs were at
  16.4 core-minutes in the run of 5712f2b, over their budget of 16, and at
  14.8 in that of a0379ee.
- **dnl run at half, not a quarter, on SG13G2.** On SKY130 a dnl run costs
  23 % of the DC sweep's (1.7 s against 7.2 s, tt sample 1); on SG13G2
  50 % (3.7 s against 7.4 s). A quarter leaves 1.25 s for the transient
  after the 0.6 s read of the deck, about 10 time points a code against 25.
  After each 1 ns edge the step grows from about 0.06 ns and at most
  doubles at each time point, so 20 of a code's 25 points lie on that
  growth. Four ways round it were tried on the tt run of sample 1
  (doc/reports/schematic.rst, section 2): slower edges (10 ns to 10 us),
  which stop runs because on SG13G2 no retry after a failed Newton solve
  converges; the code stepped at one breakpoint a code, which stopped or
  took 983 time points against 946; a fresh operating point at each code
  from the nodesets, which fell back to gmin stepping and took 24861
  iterations against 2563; and the largest step of 40 us, in use, which
  took 10 % fewer iterations on SG13G2 and 12 % fewer on SKY130 (20 runs a
  kit).
- **Whole-code DC sweep not mended.** The causes of the DC sweep's gmin
  stepping were found (doc/reports/schematic.rst, section 2), but neither
  is mended in the circuit, so the bench no longer uses a DC sweep. The
  SKY130 drop bench is still a DC sweep, with gmin stepping at every point
  (24 s a run in the two-core run above).
- **Wall time taken as core time.** Each run's wall time is counted as one
  core, which holds only while no more processes than cores run. The
  SG13G2 dnl runs took 4.9 s each in the two-core run, against 3.7 s alone,
  and the tests ran beside the first sign-off runs.
- **Make items as wall time.** The tests, the kit's LVS deck and make
  analysis run more than one process at a time, and their rows give wall
  time, so the total of the table is neither the core time nor the wall
  time of the run.
- **Tests that run ngspice.** ``make test`` was not made shorter. It took
  2.7 minutes of wall time in the two-core run, beside the sign-off runs.
