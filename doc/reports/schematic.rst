=============================================
Stimulator core on the schematic, both kits
=============================================

1 Design
========

stim_core holds the signal path from IREF to the electrode: the DAC with its
regulated cascode, the bias tree, the 1:16 regulated-cascode mirror with the
shield cascode, and the H-bridge with its dump path and level shifters.
Every cell is a template of mould_stim.netlist filled from
design/KIT/sizes.toml, and ``make cells`` writes the netlists to
cells/KIT/. The bridge is switched by the state machine rtl/bridge_ctrl.v
(section 6). stim_core has no layout, and ``signoff run`` holds its rows on
the schematic (item ROW/schematic) until it has one.

The cells are listed in the following table.

=============  ==============================================================
Cell           Contents
=============  ==============================================================
dac_array      31 dac_unit and the bias diode dac_bias
dac_regulator  SKY130: weak-inversion common-source amplifier with an LV
               PMOS load. SG13G2: two-stage OTA, PMOS pair on an NMOS
               mirror and an NMOS common-source output stage
dac            the array, the LV cascode of the output (node x held at VX),
               the replica regulated cascode of the bias diode, the bleed,
               and on SG13G2 the VX reference diode and the gate follower
stim_bias      unit copies of IREF into the LV PMOS, HV PMOS and HV NMOS
               bias lines, and the sink of the mirror's cascode bias
mirror         17 HV PMOS units with one cascode each, the wide-swing bias
               of the input cascode, the OTA with two followers that holds
               the outputs' drain at the input's, the shield cascode and the
               VSH chain
shifter        LV inverter, cross-coupled HV PMOS pull-ups on HV NMOS
               pull-downs, and a 0.4 pF plate on each output
bridge         top switches PA and PB (HV PMOS), bottom switches NA and NB
               (HV NMOS), the two legs alike; the dump switch (HV PMOS) into
               an HV NMOS diode; 2 pF plates on EA, EB and the dump node
stim_core      dac, stim_bias, mirror, bridge and one shifter for each of
               PA, PB, NA, NB and DUMP, with the ports VDDL, VDDH, VSS,
               IREF, T0 to T30, PA, PB, NA, NB, DUMP, EA and EB
=============  ==============================================================

The top and dump switches close on a low gate and take the shifter's
inverted output, and the bottom switches take its true output. A logic 1 on
PA, PB, NA, NB or DUMP closes that switch.

Seven changes to the plan came out of the first runs, and the sizing code
carries them (doc/sizing.rst, sections 4.4 to 4.7). The last three came
with the bridge.

- On SG13G2 the bias diode's VGS lies within a few millivolts of VX, so a
  replica cascode whose drain is the gate line had no drain-source voltage,
  its amplifier sat at VDDL and the diode drain stood 7 mV to 13 mV off the
  units' drain. IREF now enters the gate of an LV NMOS follower whose source
  is the gate line. An amplifier that drove the gate line directly was tried
  first. It is biased from that same line: without a start device ngspice
  found the state with no current at tt, and with one it found 594 uA at
  ss_cold and no operating point at ff_cold.
- The bleed sinks from x beside the units, not from the shield's source. At
  code 0 the LV cascode then carries it too, and no node of the regulated
  cascode floats.
- The SKY130 bleed (0.42/32 um) is longer than the models' longest bin
  (20 um) and failed to load. It is a stack of two 0.42/16 um devices.
- IREF's node is held only by the replica loop. In a first sign-off run,
  SKY130 sample 32 at ss_hot solved three codes with that node at 123 V
  (read by rerunning that sample's deck with the node printed),
  where the replica cascode carries IREF by drain-induced leakage, and those
  codes read 3.4 uA low at the electrode (DNL of +0.47 and -0.48 LSB, INL of
  -0.40 LSB). A rerun at reltol 1e-4 and 1e-5 gave the same points. An LV
  NMOS diode from that node to VDDL (dac.clamp), off in operation, now
  bounds it a threshold above VDDL, as the pad's protection would, and the
  same sample gives DNL within 0.017 LSB and INL within 0.044 LSB.
- The first transient of the whole core oscillated on both kits once the
  code stepped, in the DAC's regulated cascodes and, on SG13G2, in the
  follower loop at IREF's node. The SKY130 regulators take a 1 pF plate on
  their output, and IREF's node on SG13G2 a 5 pF plate (doc/sizing.rst,
  section 4.7). The SG13G2 regulators took a 1 pF Miller plate, which the
  loop study later found at 13 to 24 degrees of phase margin; they now take
  2 pF in series with a 200 kOhm poly resistor (section 7).
- The level shifters' outputs overshot: while one output swings, the other
  floats and the pull-up's gate-channel capacitance took it 0.61 V below
  VSS on SKY130 (5.61 V gate to source on a pull-up at tt, past the
  5.60 V row). A 0.4 pF plate on each output holds it.
- Between phases the electrode floats, and a switch's gate edge pulled it
  0.31 V below VSS on SG13G2 at the start of a round and 0.21 V on SKY130
  when the discharge switches opened. The dump node, idle through a phase,
  went 0.19 V below VSS when DUMP closed. A 2 pF plate holds each of EA, EB
  and the dump node.

2 Benches
=========

Each bench is a plain ngspice deck under benches/, shared by both kits, that
instantiates stim_core and feeds it from {vdd} and {vddh}. IREF is an ideal
0.5 uA source. The DC benches hold the bridge in the anodic phase (PA and NB
closed) and load EA with RS (4.7 kOhm) alone, returned to VSS through NB.
The transient benches load the electrode with the full model (RS in series
with CDL = 330 nF, shunted by RCT = 40 MOhm), discharged, with both legs at
VSS at the start (an .ic), which the open bridge does not hold in IDLE. They
take every switch and thermometer line from the state machine through
ngspice's d_cosim (Icarus Verilog), clocked at 1 MHz through an adc_bridge.
The clock is a behavioural source that steps up 1 ps ahead of 0.5 us and of
every 1 us after, and a PWL source with a corner at each of those times puts
a breakpoint, and so a time point, on every rising edge. The adc_bridge thus
sees each edge at its exact time, for one breakpoint a cycle. The clock is
high for 250 ns of each cycle, so that no step up to 750 ns can pass over the
low part and lose an edge. XSPICE lets a code model's analog input move at
most 0.1 V an iteration, which cost every clock step eight Newton
iterations, and the benches lift that limit (``option convabsstep``) because
the adc_bridge inputs are ideal sources.

The earlier clock, a pulse source with 50 ns ramps, put four breakpoints in
every cycle, and after each the time step grew again from a few
nanoseconds. A charge round on SG13G2 at tt and code 1 took 13158 time
points and 32906 Newton iterations with it, against 3572 and 7886 now. At tt
a charge run takes 35 s against 126 s before on SG13G2 and 17 s against
59 s on SKY130, and a stress run 39 s against 154 s and 20 s against 69 s
(code 1 and code 0, each pair run side by side on a shared machine). Over
the five corners and all codes the imbalance moved by at most 4.4e-5 % and
the stress peaks by at most 1.6 mV.
A digital clock (d_osc) made a round 2.5 times faster for the same charge
(within 0.2 fC at code 1 on both kits at tt), but in the CI run of commit
b533a76 two of the 15 SG13G2 stress runs stopped with "time reversal in
Icarus Shim VPI", a time step rejected after the co-simulator had moved on.

The benches are listed in the following table.

=======  ====================================================  ==================
Bench    Run                                                   Figures
=======  ====================================================  ==================
dnl      transient of the code stepped from 0 to 31, 80 us a   dnl_max_lsb,
         code with 1 us (SKY130) or 1 ns edges; the 32 held    dnl_min_lsb,
         currents to dnl.raw                                   inl_max_lsb,
                                                               inl_min_lsb,
                                                               settle_lsb
opcheck  the dnl bench's steps, then fresh operating           held_codeK,
         points at codes 1, 16, 31 and 0; no row, run by       op_codeK,
         ``make analysis``                                     lsb_amps
fs       operating point at code 31                            iout_ua, ivddl_ua
drop     DC sweep of a source in place of the load, 0.1 V to   vdrop_v
         VDDH, at code 31
noise    ``.noise`` at code 31, 10 Hz to 10 kHz, per-device    irms_na
         contributions to noise.raw; an AC run of a test
         current across NB for its hand thermal noise
charge   one round at {code}: 20.5 us of settling, 200 us      imbalance_pct
         anodic, 100 us gap, 200 us cathodic, 50 us of rest
         without discharge; i(vsense) to charge.raw
stress   the same round, one open cycle, 50 us of discharge    lv_peak_v,
         and 100 us of rest at {code}; every node to           hv_gate_peak_v,
         stress.raw, read by the post command                  hv_drain_peak_v
=======  ====================================================  ==================

The dnl bench steps the code in a transient, one whole code every 80 us
with edges of 1 us on SKY130 and 1 ns on SG13G2, and reads the electrode current at the last time point
before each edge (benches/code_steps.inc holds the stimulus that dnl and
opcheck share). Every code starts from the settled state of the one
before, so no point needs an operating point of its own. A DC sweep of
whole codes failed its first Newton attempt at every point on both kits
and fell back to gmin stepping from scratch at each, for two causes found
on scratch copies of the tt decks:

- SKY130, in the kit's HSPICE mode (``ngbehavior=hsa``, as signoff runs
  it), fails the warm start of a DC sweep even when the swept source
  changes nothing. The smallest circuit found is the ICB line of stim_bias:
  eleven long LV sinks under the HV NMOS cascode into the HV PMOS diode
  (doc/studies/warm_start_sky130.sp, 9 of 9 points fall back to gmin
  stepping, 1 of 9 without the HSPICE mode). The same pattern sits in the
  mirror's input (XIN under XINC) and the OTA's tail branch. Either device
  taken as an LV device, the sink taken as an ideal source, or the count of
  11 taken as 1, and the sweep converges. Breaking the replica loop, the
  main regulated cascode or the mirror's OTA loop did not.
- SG13G2 converges from the previous point for steps of 0.5 mcode, but
  not across a unit's switch: the unit's current moves from the dump path
  into X in one Newton solve, with X held by the two-stage regulator. The
  DAC alone with its output on a source fails 3 of 4 whole codes
  (doc/studies/whole_codes_sg13g2.sp); one unit with X on a source, or an
  ideal 0.5 uA step into X, converges. itl2 = 1000 did not help.

The transient integrates by backward Euler (Gear of order 1) with a trtol
of 50 and a largest step of 40 us. The trapezoidal rule rings at the long
steps of a hold and left the held current up to 7e-3 LSB off the operating
point on SG13G2 (1e-3 LSB with reltol 1e-5). With 10 ns edges 1 of 200
SG13G2 runs (Gear of order 2) and 12 of 200 (backward Euler) stopped inside
an edge on a time step too small at IREF's node; with 1 ns edges the 13
runs that had stopped passed. SKY130 shows no such stop, and its 1 us edges
take about a third fewer iterations than 1 ns ones (tt, 1794 against 2587).

Such a stop follows the first Newton solve of the transient that fails.
ngspice then retries a shorter step from the failed solve's last iterate,
not from the last accepted point, and the kit's PSP devices, which ngspice
loads through OSDI, are evaluated at that iterate, where ngspice's own
device models predict their voltages from the accepted points instead
(read in the public source of ngspice's transient and OSDI load routines).
No retry then converges, down to steps of 1e-17 s. The study deck
doc/studies/retry_sg13g2.sp shows it on the whole core at tt. The code is
stepped 1 ps before a breakpoint, so that the solve on the breakpoint takes
a whole code, and the run stops at 70.49 us although every retry after the
point accepted there still lies at code 0. A longer edge lets the step
inside it grow until a solve fails. On scratch copies of the SG13G2 tt
decks, with edges of 1 us or 2 us every run tried stopped in its first or
second edge (as had 13 runs tried before with edges of 2 us or 10 us,
each while a unit was half switched), and with the code
stepped at one breakpoint a code, reached from breakpoints 1 us, 100 ns or
10 ns before it, the tt run of sample 1 stopped at its first step, stopped
at its seventh, or passed with 983 time points against 946 for the 1 ns
edges (10 us largest step). With the 1 ns edges no SG13G2 run stopped in
either CI run of commit 5712f2b (200 dnl runs each).
After each edge the step grows again from about 0.06 ns, at most doubling
from one time point to the next, and 20 of the 25 time points of a code
lie on that growth, which reaches about 30 us before the next edge.
The largest step of 40 us took 10 % fewer iterations than 10 us on
SG13G2 and 12 % fewer on SKY130 (scratch copies of 20 runs a kit, the
first four samples at each corner), and in the CI runs of commit 5712f2b
moved no figure of the 400 runs by more than 4.4e-5 LSB from the record of
the DC sweep.
The bench prints settle_lsb,
the largest change of a held current over the last 10 us or more of its
code. The transient's first operating point starts from the nodesets of
benches/nodeset_code0.inc, and the fs and noise benches' from
benches/nodeset_code31.inc. ``make nodesets`` writes both from fresh
operating points of both kits at tt, ss_cold and ff_cold, found with no
nodesets, each node's value chosen by VDDH, which tells the kits and their
process corners apart. The hot and cold corners of a process share VDDH
and take the cold values. A node of one kit only takes its tt value as a
plain number, because ngspice stops on a nodeset expression for a node that
it lacks. With these files the nominal operating points of dnl and fs
converged in 10 to 20 iterations at tt, ss_cold and ff_cold on SKY130 and
at every corner but ss_cold on SG13G2, and fell back to gmin stepping at
the others (about 500 iterations on SKY130 and 1000 on SG13G2). A nodeset
cannot depend on the temperature.

The drop bench sweeps a source in place of the load in 50 mV steps and reads
V(EA) where the current has fallen by 1 %, interpolated between steps; the
5 mV steps of the first version took over 14 minutes of CPU a run through
the bridge on SKY130, where every DC point needs gmin stepping.

The charge bench integrates i(vsense) with ``meas tran ... integ`` from 0 to
the middle of the gap (anodic charge) and to the end of the rest (net
charge), and imbalance_pct is 100 times their ratio. The stress bench's post
command (``python -m mould_stim.analysis stress``) flattens run.sp and
cells.spice to every MOS device's terminal nets, reads them from stress.raw,
prints the three peaks with the device, pair and time of each, and deletes
the raw file, which is 30 MB to 45 MB a run. The state machine's outputs
read 0 until its first clock edge, so both decks hold DUMP closed for the
first 0.6 us, as the reset holds it.

The fs bench also prints the bias points of the review: the input and output
VSD of the mirror units (finding 1), the bias diode's VDS against a unit's
VDS and VX (finding 2), and the shield's source, VSH and the LV cascode's
VDS (finding 5, second review case 3). The dnl bench prints the shield's
source at code 0.

3 Results
=========

The figures below come from ``signoff run signoff/stim_sky130.toml -v`` and
``signoff run signoff/stim_sg13g2.toml -v`` in the CI run of commit 5a4d818
(``bash .ci/run`` on a clean clone, eight cores), on the schematic, at the
five corners, with 40 fixed-seed mismatch samples at each corner for the
DNL, INL and full_scale_mismatch rows (200 runs each), and the drop row at
50 mV steps. Each cell gives the worst value, its corner and sample or code,
or the range over the corners. The results are listed in the following
table.

====================  ==============  ====================  ====================
Row                   Limit           SKY130                SG13G2
====================  ==============  ====================  ====================
dnl_high              0.5 LSB         0.032 (ff_cold, 31)   0.032 (ff_cold, 22)
dnl_low               -0.5 LSB        -0.036 (ss_cold, 1)   -0.039 (ff_cold, 3)
inl_high              0.5 LSB         0.070 (ss_cold, 4)    0.061 (ss_cold, 29)
inl_low               -0.5 LSB        -0.103 (ss_cold, 38)  -0.064 (ss_cold, 8)
full_scale            235.6 to        249.3 to 251.2        248.6 to 250.5
                      260.4 uA
full_scale_mismatch   235.6 to        244.2 to 256.0        243.5 to 258.1
                      260.4 uA
drop                  1.0 V           0.42 (ss_hot)         0.37 (ss_hot)
charge_imbalance      -0.12 to        -0.0109 (ff_hot, 31)  -0.0072 (ff_hot, 31)
                      0.12 %
noise                 248 nA          44.9 (ss_cold)        29.1 (ss_cold)
lv_stress             2.05 V, 1.75 V  1.976 (ff_cold, 0)    1.325 (ff_hot, 1)
hv_gate_stress        5.60 V, 3.70 V  5.514 (ff_cold, 0)    3.614 (ff_cold, 0)
hv_drain_stress       10.60 V,        5.514 (ff_cold, 0)    3.614 (ff_cold, 0)
                      3.70 V
startup               235.6 to        249.3 to 251.2        248.6 to 250.5
                      260.4 uA
loop_phase_margin     45 deg          85.0 (ff_cold, 31)    71.6 (ff_cold, 1)
loop_gain_margin      10 dB           32.2 (ff_cold, 1)     15.3 (ss_cold, 1)
lv_supply_current     20 uA           5.66 (ff_hot)         4.23 (ff_hot)
(stretch)
====================  ==============  ====================  ====================

The MiM plates draw mismatch of their own, so every device's draw moved
from the runs before the bridge, and the DNL, INL and full_scale_mismatch
figures with them; the worst values stay within 0.04 LSB and 2 uA of the
earlier ones. Full scale includes the bleed, 16 x 0.1 uA at the electrode.
The bias diode gives about 95 % of the noise on SKY130 and about 80 % on
SG13G2.

The drop row is now met on SKY130 at ff_cold too (0.21 V to 0.42 V over
the corners). The top switch's drop sits between the load and the mirror,
so with 0.1 V on the load the output cascodes see about 0.9 V less than
before and their substrate current no longer lifts the low-drop current
(the row missed there with 4.92 V before the bridge). The bench now reads
V(EA) at the 1 % point rather than the swept source, which leaves out NB's
drop.

These rounds start from legs at VSS. On SKY130 a round at code 1 after the
bridge has idled fails the charge row, because leakage of the open bridge
lifts the floating legs and EA's 2 pF plate then empties through the
electrode in the anodic phase.

The charge and stress figures per corner are listed in the following
table: imbalance_pct at codes 1 and 31, and the three stress peaks, the
worst of codes 0, 1 and 31.

==============  =======  =======  ======  ======  ======
Corner          charge   charge   lv      hv      hv
                code 1   code 31  peak    gate    drain
                (%)      (%)      (V)     (V)     (V)
==============  =======  =======  ======  ======  ======
SKY130 tt       -0.0031  -0.0101  1.837   5.012   5.012
SKY130 ss_hot   -0.0032  -0.0103  1.644   4.509   4.509
SKY130 ss_cold  -0.0031  -0.0098  1.638   4.511   4.510
SKY130 ff_hot   -0.0027  -0.0109  1.957   5.514   5.514
SKY130 ff_cold  -0.0031  -0.0104  1.976   5.514   5.514
SG13G2 tt       -0.0030  -0.0066  1.229   3.310   3.310
SG13G2 ss_hot   -0.0039  -0.0067  1.315   3.007   3.007
SG13G2 ss_cold  -0.0032  -0.0066  1.215   3.008   3.008
SG13G2 ff_hot   -0.0042  -0.0072  1.325   3.614   3.614
SG13G2 ff_cold  -0.0029  -0.0063  1.323   3.614   3.614
==============  =======  =======  ======  ======  ======

The net charge of a round is -53 fC to -89 fC at code 1 on both kits, and
-4.9 pC to -5.4 pC (SKY130) and -3.2 pC to -3.6 pC (SG13G2) at code 31,
against budgets of 1.9 pC and 59.5 pC. Every HV peak is in a level shifter,
a pull-up's gate or drain to its source or a pull-down's gate to its drain,
7 mV to 14 mV above VDDH; the
margin to the rows is 86 mV on both kits at the fast corners. The LV peaks
are the shifters' input inverters and the DAC's steering switches, 7 mV to
44 mV above VDDL on SKY130 and 2 mV to 29 mV on SG13G2, and on SG13G2 at
ss_hot and ss_cold the replica cascode's drain, which is IREF's node at
1.21 V to 1.32 V, a VGS above the gate line. The SG13G2 regulators' nulling
resistor took the fast corners' LV peak from 1.344 V to 1.325 V.

``make analysis`` (part of ``make check``) reads every sample's dnl.raw under
build/signoff/stim_KIT/spec/dnl, recomputes DNL and INL with numpy, holds
each run to the figures its log printed within 1e-6 LSB, and holds the worst
of the 200 runs to report.json within the same bound. Every run's
settle_lsb must be at most 1e-3 LSB, and every run's four figures must lie
within 0.01 LSB of the record in tests/fixtures/dnl_before, made from the
200 runs of each kit's DC sweep at commit 9d894b2 (for SG13G2 that bench
was run again on the cells with the nulling resistor, section 7). It runs the opcheck
bench at the five corners with ``signoff sim CONFIG opcheck --schematic
--samples 0`` and holds the held currents of codes 1, 16 and 31 to fresh
operating points of the same codes, and the held current of code 31 to the
sign-off's own fs run at that corner, all within 1e-3 LSB. It reads every
corner's noise.raw, fails on a non-finite or negative contribution, holds
irms_na to the integrated total, and holds the bottom switch NB's channel
noise to 4kT gds times its squared gain integrated over the band, within a
factor of 2 (section 5 for SKY130). It recomputes every charge run's
anodic and net charge and imbalance with numpy from charge.raw and holds
them to the printed figures (1 fC plus 1e-6 of the anodic charge, and
1e-6 %), and reruns the code-1 round at tt with reltol a decade tighter
and at most 1e-6 (1e-6 from the benches' default of 1e-3) and the maximum
step halved (250 ns), whose net charge must agree within 20 fC. The
numpy charges agreed with the logs within 2.8 fC in the CI run of commit
a6c42a6. On that run's folders the code-1 rounds of all five corners were
rerun once with ``build/venv/bin/python -m mould_stim.analysis charge
stim_KIT --runs 10 --rerun-corners tt,ss_hot,ss_cold,ff_hot,ff_cold``,
and the tighter reruns moved the code-1 net charge by at most 0.38 fC on
SKY130 (ff_cold, -60.75 fC against -60.37 fC) and 0.28 fC on SG13G2
(ss_hot, -72.26 fC against -72.55 fC). The dnl check agreed on all 200
runs of each kit. The noise check's bottom
switch figures are from the CI run of commit 56423c8 (section 5), because
these runs predate the test current.

4 Bias points of the review
===========================

The nominal fs runs of the same sign-off at code 31 gave the bias points in
the following table: the mirror's input and output VSD (finding 1), VX, the
bias diode's VDS and its difference from a unit's (finding 2, in mV), and
the shield's source, VSH and the LV cascode's VDS (finding 5 and second
review case 3), all in V.

==============  ======  ======  ======  ======  ======  ======  ======  ======
Corner          VSD in  VSD     VX      diode   diode   shield  VSH     LV
                        out             VDS     - unit  source          cascode
                                                (mV)                    VDS
==============  ======  ======  ======  ======  ======  ======  ======  ======
SKY130 tt       0.271   0.269   0.456   0.452   0.27    1.045   2.226   0.589
SKY130 ss_hot   0.334   0.331   0.370   0.362   0.25    0.877   1.946   0.507
SKY130 ss_cold  0.222   0.221   0.539   0.531   0.20    1.228   2.558   0.689
SKY130 ff_hot   0.332   0.330   0.342   0.339   0.54    0.800   1.777   0.458
SKY130 ff_cold  0.224   0.222   0.510   0.508   0.33    1.149   2.390   0.639
SG13G2 tt       0.278   0.274   0.333   0.329   0.01    0.655   1.508   0.322
SG13G2 ss_hot   0.332   0.327   0.332   0.323   0.02    0.652   1.494   0.320
SG13G2 ss_cold  0.234   0.230   0.380   0.372   0.00    0.738   1.701   0.359
SG13G2 ff_hot   0.337   0.333   0.275   0.271   0.07    0.543   1.249   0.268
SG13G2 ff_cold  0.243   0.240   0.323   0.320   0.01    0.630   1.456   0.308
==============  ======  ======  ======  ======  ======  ======  ======  ======

The input and output units sit within 5 mV of each other at every corner,
and the bias diode's VDS within 0.6 mV of a unit's. At code 0 the shield's
source ranged from 1.04 V to 1.41 V on SKY130 and from 0.72 V to 0.92 V on
SG13G2 over the 200 dnl runs, under the LV ratings of 1.95 V and 1.65 V.

5 Misses and weaknesses
=======================

- **Charge row from an idle bridge.** These rounds start from legs at VSS.
  On SKY130 a round at code 1 after the bridge has idled fails the charge
  row, because leakage of the open bridge lifts the floating legs and EA's
  2 pF plate then empties through the electrode in the anodic phase.
- **SKY130 noise runs refused by the own check.** The kit's
  nfet_g5v0d10v5 model gives the closed bottom switch NB a negative channel
  noise at every corner (-3.7e-27 A^2 from its thermal generator at tt, and
  a negative device total of -2.9e-27 A^2 at ff_cold, with tnoimod = 1 in
  deep triode), and the noise check refuses a negative contribution, so it
  cannot cross-check SKY130's irms_na. The switch's hand value, 4kT gds
  times its squared gain over the band, is 5.1e-28 A^2 at tt against a
  total of 1.7e-15 A^2, so the row's figure is not moved by it. The miss is
  listed in mould_stim/analysis/misses.toml, which the check requires to
  occur, and any other failure still fails. On SG13G2 the check holds NB
  to its hand value at 1.02 to 1.09 times 4kT gds over the five corners.
  The figures are from the CI run of commit 56423c8.
- **Loops at two points each.** The loops bench measures every loop at
  codes 1 and 31 in the anodic phase, without mismatch. The dump phase,
  the codes between and the moment a code steps are not measured, and the
  mirror's OTA does not regulate at the drop sweep's 1 % edge (section 7).
- **Loop breaks by instance name.** The bench breaks each loop by the
  schematic's instance names and pins. An extracted netlist names its
  devices otherwise, so the bench will fail there, loudly, until the break
  is found by labelled nets. The far side's name assumes that the deck
  joins stim_core's ports to nets of the same names, which holds for
  anodic.inc.
- **Second method on the same break.** Middlebrook's runs share the break
  and the operating point with Tian's, so they catch a wrong sign, a wrong
  combination or a misread run, but not a break in the wrong place. The
  cross-check skips points where the loop gain is below 1e-6, where both
  are differences of numbers near 1. A kit whose loops all stayed below
  unity would fail the bench without figures.
- **Gain margin of the SG13G2 regulators.** At 15.3 dB it is the least
  margin of either kit. Past the nulling zero the loop gain's magnitude
  flattens, and the phase reaches -180 degrees about a decade above the
  crossing.
- **Poly resistor not laid out.** dac.nulling is the first rppd of the
  project. Its CDL form (an R element without its body node) has not been
  read by the kit's LVS deck, because dac_regulator has no layout yet, and
  the library has no resistor generator yet.
- **Mismatch draws moved.** Each rppd draws its own mismatch, so every
  later device's draw moved, and the greatest full-scale current under
  mismatch rose from 254.2 uA to 258.1 uA (ff_cold, sample 12), 2.3 uA
  under the row.
- **Second DC solutions.** On SG13G2 a fresh operating point at code 0 by
  source stepping alone (``option noopiter gminsteps = 0``, tt) lands on a
  state with 4.9 nA at the electrode instead of 1.65 uA, so the core has a
  second, off state. The benches reach the working state by gmin stepping
  or from the nodesets, and the opcheck bench holds codes 1, 16 and 31 of
  the code steps to fresh operating points at every corner, but only
  without mismatch and only at those codes. The startup bench reaches the
  working state from zero supplies in both orders at every corner, without
  mismatch, at one ramp time (10 us), at code 31 and with IREF ramped as
  an ideal source with VDDL.
- **Run time.** The drop bench is still a DC sweep, and every point of it
  on SKY130 falls back to gmin stepping (24 s a run in the two-core run of
  commit 5712f2b), so it steps 50 mV. The dnl, charge and stress runs and
  the check's run time are given in doc/reports/check_time.rst. The
  two-core run of commit 5712f2b took 23.6 minutes there, within the 45 of
  the budget, but 51 minutes on the slower machine of the run of commit
  09389e0; with the loops and startup benches the two-core run of commit
  a0379ee took 34.0 minutes. The loops bench also sweeps the drop edge on
  SKY130, in 0.1 V steps.
- **Fixed offset of the net charge.** The net charge at code 1 is about
  -60 fC whatever the corner. Most of it comes from the 2 pF holding plates
  on EA and EB. With both plates taken out of a scratch copy of
  cells/sky130/bridge.spice, ``signoff sim signoff/stim_sky130.toml charge
  --corner tt --schematic --samples 0 --at code=1`` moved the net charge
  from -58.2 fC to -15.0 fC, and at code 31 from -5.02 pC to -3.91 pC. The
  plates' share is close to half the charge of one plate at the voltage
  across RS (45 fC and 1.18 pC by hand). The remaining -15 fC at code 1 was
  not traced.
- **Weak-unit fault.** It patches the DAC array and reruns the dnl bench
  (200 runs a kit), and comes with the array's layout. It is listed in
  signoff/pending.
- **Failed Newton solves on SG13G2.** ngspice's retry after a failed solve
  converged in no SG13G2 run seen (section 2), and none of the options tried
  changed that (itl4, gmin, rshunt, reltol, chgtol, pivtol, pivrel, the
  KLU solver, the trapezoidal rule). One failed solve therefore stops any
  SG13G2 transient, the charge, stress and opcheck runs too, and such a run
  fails rather than passes. What makes the first solve fail inside a slow
  edge was not traced. The startup bench steps at most 25 ns: on scratch
  copies of its ten SG13G2 runs, at 100 ns the run at ff_cold with VDDH
  first stopped at 31.7 us, as the loops closed, and at 50 ns all ten
  passed.
- **Corners told apart by VDDH.** The nodeset files choose each node's
  value by VDDH, which differs between the kits and their process corners
  but not between the hot and cold corners. A node of one kit only is set
  on both, and the other kit's ngspice ignores it with a warning (26 such
  lines in every SKY130 run of dnl, opcheck, fs and noise, one in every
  SG13G2 run). A stale nodeset file only costs the operating point its gmin
  stepping, but nothing checks that the committed files match ``make
  nodesets``.
- **Follower and clamp.** The SG13G2 follower and the clamp are sized as
  the weakest tabled device, not by a rule with checks at every corner.
- **Reset release.** The state machine's reset is asynchronous in both
  edges, and its release is not synchronised to the clock. The proofs
  assume that it changes between edges.
- **Co-simulation rollback.** ngspice's Icarus shim cannot take back a
  clock edge when the analog solver rejects a step behind it. The analog
  clock avoided that in every run made, but nothing in the benches rules it
  out, and such a run fails rather than passes.
- **Operating point of the transient benches.** The state machine's outputs
  read 0 until its first edge, and the benches hold DUMP closed by a
  behavioural source for the first 0.6 us so that the operating point has a
  path for the mirror.

6 State machine
===============

rtl/bridge_ctrl.v is the Mealy machine of the plan with the states IDLE,
ANODIC, GAP, CATHODIC and DISCHARGE. Each edge's outputs belong to the
transition it takes, from the state and inputs before the edge, and are
registered, so the level shifters see one change per edge. The ports are
listed in the following table.

==============  =========  ====================================================
Port            Direction  Function
==============  =========  ====================================================
clk             in         1 MHz clock
rst_n           in         asynchronous reset, low: IDLE, bridge open, DUMP
                           closed, code 0
start           in         starts a round when seen in IDLE
code[4:0]       in         binary code, followed in IDLE and captured when a
                           round starts. It must be steady for at least 18
                           cycles before the edge that sees start, as in
                           the charge bench; a code changed in the start
                           cycle settles inside the anodic phase and fails
                           the charge row.
phase_len[7:0]  in         cycles of each phase, captured at the start
gap_len[7:0]    in         cycles of the gap, captured at the start
discharge_len   in         cycles of NA and NB closed after a round, 0 for
[7:0]                      none, captured at the start
pa, pb, na, nb  out        bridge switches, 1 closed
dump            out        dump switch, 1 closed
therm[30:0]     out        thermometer code, therm[i] = (i < code)
busy            out        a round is under way
==============  =========  ====================================================

A phase pair closes and opens on one edge. DUMP stays closed in the first
and last cycle of each phase, so it closes one cycle before the pair opens
and opens one cycle after it closes. The gap is at least one cycle, and
DISCHARGE begins with one cycle with the whole bridge open before NA and NB
close. A length of 0 counts as one cycle.

``make rtl-test`` runs tb/bridge_ctrl_tb.v in Icarus Verilog against a
timeline model of the round, every cycle, in 12 cases (reset, reset in the
anodic phase, two 200/100/200 rounds with and without discharge, code 1
written in the gap of a code-31 round, start held high, lengths 0, 1, 2, 3
and 255, all 32 codes). ``make proofs`` runs tb/bridge_ctrl.sby: the prove
task (abc pdr) proves no leg shoot-through, break-before-make within a leg
and between the pairs, each pair changing on one edge, a path for the mirror
in every cycle with DUMP's overlap, the reset state, a thermometer held
through the round, and equal anodic and cathodic on-times, over any inputs;
the cover task reaches every state and a whole round with discharge. A
status other than PASS fails the target. tests/test_rtl.py applies three
planted bugs from tests/faults/ to copies (DUMP opening one edge early, the
code followed during the gap, a bottom switch closing one edge late); the
proof and the testbench fail on each.


7 Loops and start-up
====================

Every feedback loop of the core is broken where its amplifier's output
leaves the amplifier, and its loop gain is measured by Tian's method: two AC
runs, 1 V in a series source at the break and then 1 A into the amplifier's
side, combined exactly into the return ratio (mould_stim/loops/tian.py). The
loops are listed in the following table.

=========  ===============================  ==================================
Loop       SKY130 break                     SG13G2 break
=========  ===============================  ==================================
cascode    the common-source regulator's    the two-stage regulator's output,
           output g, from XCAS's gate       g, from XCAS's gate
replica    the replica regulator's output   the replica regulator's output
           grep, from XREPC's gate          grep, from XREPC's gate
iref       XREPC's drain from IREF's node,  the follower XFOL's source (with
           which is the gate line           its sink XFOLS) from the gate
                                            line VB
mirror     the OTA's output vco (XPO and    the same
           XLD2) from the 16 output
           cascodes' gates and XHC
input      the input cascode XINC's drain   the same
           from the mirror's gate line
=========  ===============================  ==================================

The review's SG13G2 VX loop is the hold of x and of the bias diode's drain
on VR by the two regulators, so it is measured as the cascode and replica
loops; VR itself is a diode-connected device. The mirror's loop is measured
a second and a third time with the electrode as a source and RS shorted: at
0.1 V, the drop sweep's first point, and at the sweep's 1 % edge, which the
deck finds as the drop bench does, in steps of 0.1 V. The diodes of stim_bias and the
level shifters' latches are not measured: a diode is a loop of one pole, and
the latch is meant to switch.

doc/studies/loops.sp holds the circuit of anodic.inc (code {code}, the
anodic phase into RS) and the two runs per loop, from 1 mHz to 10 GHz at 20
points a decade. It runs as the bench loops of both stim configurations,
whose command (``python -m mould_stim.loops bench``) breaks the loops in a
copy of the netlist that signoff supplies, so that the same bench will run
on the extracted netlist, runs ngspice, and prints each loop's DC gain,
unity-gain frequency, phase margin and gain margin. The rows
loop_phase_margin (at least 45 degrees) and loop_gain_margin (at least
10 dB) take the least over the loops at codes 1 and 31 and every corner.
The gain margin is the least attenuation at a -180 degree crossing or at
10 GHz, which bounds a crossing beyond the sweep. A loop whose gain stays
below unity over the sweep has no phase margin and is stable by the small
gain theorem.

The second method is Middlebrook's double injection at the same breaks
(doc/studies/middlebrook.sp): a zero-volt sense on each side of the series
source gives each side's voltage and current directly, and Tv and Ti are
combined by Middlebrook's formula. The loops bench runs it beside Tian's
runs at every corner and code and fails unless the two loop gains agree
within 0.1 dB and 1 degree at every point of the sweep where the gain is
above 1e-6. They agree within 3e-6 dB on SKY130 and 2e-4 dB on SG13G2
(column apart of doc/studies/loops_KIT.rst), the largest differences in the
loops of highest DC gain (the SG13G2 input loop at ss_cold, 121 dB).
An overshoot of a closed-loop step was not used: every loop of the design
has more than 71 degrees of margin, where a second-order step does not
overshoot, so it could not tell a factor of 2 in the loop gain.

The least margins of each loop are listed in the following tables, from
``signoff run signoff/stim_KIT.toml`` in the two-core CI run of commit
a0379ee, with the corner and code where they fall. doc/studies/loops_sky130.rst
and doc/studies/loops_sg13g2.rst give every loop at every corner and code
(``make loop-tables`` writes them from a sign-off run). The mirror_low and
mirror_edge rows are the mirror's loop with the electrode at 0.1 V and at
the 1 % edge. SKY130:

===========  ==============  =============  ==================  ==================
loop         gain dB         UGF kHz        least PM deg        least GM dB
===========  ==============  =============  ==================  ==================
cascode      34.8 to 42.8    587 to 1455    86.4 (ff_cold, 1)   32.2 (ff_cold, 31)
replica      36.6 to 42.8    613.8 to 1476  85.0 (ff_cold, 31)  32.2 (ff_cold, 1)
iref         106.6 to 122.2  105 to 159.7   89.2 (ss_hot, 31)   40.3 (ff_hot, 1)
mirror       41.0 to 44.3    1520 to 3101   85.2 (ff_cold, 1)   35.7 (ff_cold, 1)
input        52.9 to 95.6    116.1 to 1985  88.3 (ff_cold, 31)  34.7 (ff_cold, 31)
mirror_low   41.0 to 44.3    1525 to 3101   85.2 (ff_cold, 1)   35.7 (ff_cold, 1)
mirror_edge  -89.2 to -12.5  --             --                  52.2 (ff_cold, 1)
===========  ==============  =============  ==================  ==================

SG13G2:

===========  ===============  ==============  ==================  ==================
loop         gain dB          UGF kHz         least PM deg        least GM dB
===========  ===============  ==============  ==================  ==================
cascode      62.9 to 74.8     256.6 to 425.2  72.5 (ff_hot, 1)    15.3 (ss_cold, 1)
replica      63.9 to 74.7     270 to 427.9    72.1 (ff_hot, 1)    15.3 (ss_cold, 1)
iref         31.8 to 83.8     25.27 to 51.88  71.6 (ff_cold, 1)   50.6 (ff_hot, 31)
mirror       36.1 to 37.1     1007 to 2051    86.7 (ff_hot, 1)    42.1 (ff_cold, 1)
input        59.1 to 121.4    266.5 to 3138   88.2 (ff_cold, 31)  34.5 (ff_cold, 31)
mirror_low   36.1 to 37.1     1007 to 2051    86.7 (ff_hot, 1)    42.1 (ff_cold, 1)
mirror_edge  -109.2 to -47.0  --              --                  50.7 (ff_cold, 1)
===========  ===============  ==============  ==================  ==================

At the 1 % edge the mirror's loop gain is at most -12.5 dB (SKY130) and
-47.0 dB (SG13G2). The current still holds within 1 % there, but the OTA
no longer holds the units' drain; what limits it at that point was not
traced. The figure moves steeply with the point: with the edge found in
0.05 V steps (CI run of commit 5a4d818) it was at most -19.7 dB and
-50.3 dB.

The SG13G2 regulators missed by far with the 1 pF Miller plate of the
first transients: the same bench on the cells of commit ea7c7ee gave 13.2
to 23.9 degrees of phase margin and 1.5 dB to 2.6 dB of gain margin over
the corners. At tt and code 31 the cascode loop's phase fell from -122 to
-174 degrees between 316 kHz and 1 MHz while its magnitude flattened, as a
right-half-plane zero does; the output stage's NMOS runs at 1 uA on a 16 um
length, so the Miller plate's zero lies low. A 200 kOhm rppd resistor in
series with a 2 pF plate now puts a left-half-plane zero under the crossing
(dac.nulling and dac.compensation, sized by mould_stim.sizing.rules from
design/targets.toml). The values come from a sweep of an ideal resistor in
scratch copies of the ten corner and code runs' probed netlists. With 1 pF
the least margins over the ten runs were 50.4 degrees and 10.5 dB at
150 kOhm, 60.4 degrees and 13.9 dB at 200 kOhm, and 69.6 degrees and
12.0 dB at 250 kOhm. With 2 pF they were at least 67.5 degrees and 12.6 dB
from 160 kOhm to 240 kOhm, a window wider than the rppd's spread over the
corners (234 to 286 Ohm a square, +170 ppm/K). With the rppd itself the
bench gives the tables above. rhigh, smaller on the chip, spreads -42 % to
+44 % over the corners with its -2300 ppm/K and was not taken. At tt a 4 pF
plate alone gave 38 degrees and 3.1 dB, and four times the output stage's
current left the loop unstable (-23 degrees).

The start-up bench benches/startup.sp ramps VDDH and VDDL from 0 V in
10 us, the first from 1 us and the second 5 us after the first ends; IREF
ramps with VDDL as a bias source on that supply would, and the thermometer
and bridge lines follow VDDL. At code 31 in the anodic phase into RS it
prints iout_ua 100 us after the first ramp starts and start_us, the time
from then to the last rise through 90 % of that current. From ``signoff run
signoff/stim_KIT.toml`` in the CI run of commit 5a4d818 the results are
listed in the following table.

=========  ==================  ==================  ==================
Kit        iout_ua             start_us, VDDL      start_us, VDDH
                               first               first
=========  ==================  ==================  ==================
SKY130     249.3 to 251.2      18.7 to 20.9        26.4 to 27.8
SG13G2     248.6 to 250.5      19.6 to 21.6        31.1 to 36.5
=========  ==================  ==================  ==================

With VDDL first the current follows VDDH up its ramp, 15 us to 25 us
after the first ramp starts. With VDDH first it reaches 90 % 1.4 us to
2.8 us after VDDL's ramp ends on SKY130 and 6.1 us to 11.5 us after on
SG13G2, where IREF's 0.5 uA charges the 5 pF plate on IREF's node up to
1.2 V first. Both orders end at the same
current within 0.1 nA.
