=========================================
DAC and mirror on the schematic, both kits
=========================================

1 Design
========

stim_core holds the signal path from IREF to the electrode: the DAC with its
regulated cascode, the bias tree, and the 1:16 regulated-cascode mirror with
the shield cascode. Every cell is a template of mould_stim.netlist filled
from design/KIT/sizes.toml, and ``make cells`` writes the netlists to
cells/KIT/. The bridge, the dump path and the level shifters are not built
yet, so the mirror output is EA and EB is only a port. stim_core has no
layout, and ``signoff run`` holds its rows on the schematic (item
ROW/schematic) until it has one.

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
stim_core      dac, stim_bias and mirror, with the ports VDDL, VDDH, VSS,
               IREF, T0 to T30, EA and EB
=============  ==============================================================

Four changes to the plan came out of the first runs, and the sizing code
carries them (doc/sizing.rst, sections 4.4 and 4.5).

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

2 Benches
=========

Each bench is a plain ngspice deck under benches/, shared by both kits, that
instantiates stim_core and feeds it from {vdd} and {vddh}. IREF is an ideal
0.5 uA source. The DC benches load EA with RS (4.7 kOhm) alone, and a 0 V
source returns EB to VSS until the bridge exists.

The benches are listed in the following table.

=====  ====================================================  ==================
Bench  Run                                                   Figures
=====  ====================================================  ==================
dnl    DC sweep of the code from 0 to 31, 32 currents to     dnl_max_lsb,
       dnl.raw                                               dnl_min_lsb,
                                                             inl_max_lsb,
                                                             inl_min_lsb
fs     operating point at code 31                            iout_ua, ivddl_ua
drop   DC sweep of a source in place of the load, 0.1 V to   vdrop_v
       VDDH, at code 31
noise  ``.noise`` at code 31, 10 Hz to 10 kHz, per-device    irms_na
       contributions to noise.raw
=====  ====================================================  ==================

The dnl bench ramps thermometer line k from code k to k + 1. On SG13G2 a
whole code per step moves a unit's current from the dump node to the output
in one Newton solve, which fell back to gmin stepping at every code and took
80 s a run. With 32 sub-steps a code it takes 12 s. SKY130, run in the kit's
HSPICE mode, needed gmin stepping at every point whatever the step, so it
takes whole codes (7 s a run). The deck tells the kits apart by VDDH. The
times are of ``signoff sim signoff/stim_KIT.toml dnl --corner tt --schematic
--samples 0``.

The fs bench also prints the bias points of the review: the input and output
VSD of the mirror units (finding 1), the bias diode's VDS against a unit's
VDS and VX (finding 2), and the shield's source, VSH and the LV cascode's
VDS (finding 5, second review case 3). The dnl bench prints the shield's
source at code 0.

3 Results
=========

The figures below come from ``signoff run signoff/stim_sky130.toml -v`` and
``signoff run signoff/stim_sg13g2.toml -v`` on the schematic, at the five
corners, with 40 fixed-seed mismatch samples at each corner for the DNL,
INL and full_scale_mismatch rows (200 runs each). The spec check took 898 s
on SKY130 and 732 s on SG13G2 on 8 cores. Each cell gives the worst value,
its corner and sample, or the range over the corners or samples. The
results are listed in the following table.

====================  ==============  ====================  ====================
Row                   Limit           SKY130                SG13G2
====================  ==============  ====================  ====================
dnl_high              0.5 LSB         0.043 (ff_cold, 36)   0.038 (ff_cold, 20)
dnl_low               -0.5 LSB        -0.037 (ff_cold, 10)  -0.037 (ff_cold, 3)
inl_high              0.5 LSB         0.074 (ff_cold, 11)   0.057 (ff_cold, 15)
inl_low               -0.5 LSB        -0.139 (ff_cold, 16)  -0.056 (ff_cold, 33)
full_scale            235.6 to        249.3 to 251.3        248.6 to 250.5
                      260.4 uA
full_scale_mismatch   235.6 to        242.7 to 254.3        241.8 to 255.9
                      260.4 uA
drop                  1.0 V           4.92 (ff_cold),       0.25 (ss_hot)
                                      missed; 0.20 to
                                      0.37 elsewhere
noise                 248 nA          44.9 (ss_cold)        29.1 (ss_cold)
lv_supply_current     20 uA           5.38 (ff_hot)         4.18 (ff_hot)
(stretch)
====================  ==============  ====================  ====================

Full scale includes the bleed, 16 x 0.1 uA at the electrode. The bias
diode gives about 95 % of the noise on SKY130 and about 80 % on SG13G2, and
the sizing rules had predicted 43 nA and 30 nA at the worst corner
(doc/sizing.rst, section 5). Without the bridge the drop figure holds only
the mirror's output and its cascode.

``make analysis`` (part of ``make check``) reads every sample's dnl.raw under
build/signoff/stim_KIT/spec/dnl, recomputes DNL and INL with numpy, holds
each run to the figures its log printed within 1e-6 LSB, and holds the worst
of the 200 runs to report.json within the same bound. It reads every
corner's noise.raw and fails on a non-finite or negative contribution, and
holds irms_na to the integrated total. Both agreed on both kits for the runs
above (``build/venv/bin/python -m mould_stim.analysis dnl stim_KIT`` and
``... noise stim_KIT``). The SG13G2 models give two noise generators of one
device the same name in noise.raw, and each is checked.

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

- **Drop on SKY130 at ff_cold.** The figure is 4.92 V against 1.0 V. With
  0.1 V on the load the electrode current is 253.6 uA, of which the 16
  output cascodes' substrate current (impact ionisation in the kit's
  models at 5.2 V source-drain, read as isub of one cascode, 0.23 uA) is
  3.7 uA. The current falls back by 1 % at V(EA) = 0.58 V, while the other
  corners hold it to within 1 % up to 0.20 V to 0.37 V under VDDH. Three
  other cascode lengths were run at ff_cold, by rerunning the drop deck of
  that sign-off run with the output cascodes' W and L edited in its netlist
  (the fs deck at ss_hot for 2 um): 0.5 um (5.17 V) and 4 um
  (4.87 V) missed as well, and 2 um met the row there (0.20 V) but its
  substrate current of 1.5 uA per cascode raised full scale to 273 uA at
  ss_hot. The cascode stays at 1 um, the row stays in signoff/pending
  (drop/schematic) with this figure, and splitting the voltage over two
  cascodes in series is the next attempt.
- **INL bow on SKY130 at ff_cold.** The worst INL, -0.139 LSB, is a smooth
  bow (DNL from +0.04 LSB at low codes to -0.03 LSB at high codes) rather
  than unit mismatch. The same substrate current, which grows with the
  current, is the likely cause and was not checked.
- **Spurious DC points.** The clamp removed the 123 V points of IREF's
  node that the solver found, but nothing in the benches proves that every
  point is the circuit's own. The numpy recomputation reads the same
  currents, so it cannot tell either.
- **Stability.** The regulation loops have no compensation. A transient of
  the SG13G2 dnl bench failed with a time step too small at IREF's node one
  code after its start, before the follower was added. Loop gain and phase
  are not measured. The charge and stress benches need them.
- **Weak-unit fault.** It patches the DAC array and reruns the dnl bench
  (200 runs a kit), and comes with the array's layout. It is listed in
  signoff/pending.
- **Kits told apart by VDDH.** The dnl bench chooses its step from VDDH. A
  kit with a high supply under 4 V would take sub-steps.
- **Follower and clamp.** The SG13G2 follower and the clamp are sized as
  the weakest tabled device, not by a rule with checks at every corner.
