===========================================
DAC unit source and bias diode, first cells
===========================================

1 Design
========

dac_unit is one 0.5 uA unit source of the thermometric DAC. An LV NMOS
source, biased from the gate line VB, feeds a steering pair. The pair sends
the current to the DAC output OUT when T is high, and to VDDL through the
dump switch when T is low, so the source never stops. A local inverter makes
the dump switch's gate from T.

dac_bias is the reference diode that sets VB. Its drain is brought out as XD
through a replica of the output switch, so that the replica regulated
cascode of the DAC (not drawn yet) can hold it at VX, the voltage at which
the DAC's own regulated cascode holds every unit's output. Unit and diode
then see the same drain voltage at every corner.

The ports are listed in the following table.

==========  ========  =====================================================
Cell        Port      Function
==========  ========  =====================================================
dac_unit    OUT       DAC output, held at VX by the regulated cascode
dac_unit    T         thermometer line, high steers the unit to OUT
dac_unit    VB        gate line from dac_bias
dac_bias    VB        gate line to the units
dac_bias    XD        diode drain, held at VX by the replica cascode
both        VDDL      LV supply, dump node of the steering pair
both        VSS       ground and substrate
==========  ========  =====================================================

2 Sizes
=======

The sizes come from design/KIT/sizes.toml, which ``make sizes`` writes from
the device tables (doc/sizing.rst). The unit and the diode share one
geometry, set by matching, by the full-scale spread and by noise at a length
of 16 um. The SKY130 unit is 1.05 um wide, the least for which a copy cut to
40 % of its width is still a legal device. The sizes are listed in the
following table (W/L in um, one finger each).

==================  ==============  ==============
Device              SKY130          SG13G2
==================  ==============  ==============
unit source         1.05/16         2.05/16
bias diode          1.05/16         2.05/16
steering switches   0.45/0.5        1.15/0.5
inverter NMOS       0.42/0.15       0.60/0.13
inverter PMOS       0.84/0.15       1.20/0.13
==================  ==============  ==============

3 Bench and rows
================

The bench benches/unit.sp feeds 0.5 uA into XD, and an ideal amplifier in
the bench drives VB until XD sits at VX, which stands in for the replica
regulated cascode. One unit with T high and one with T low have their
outputs held at VX by sources. The bench prints the unit's error against the
diode current (err_pct) and the current left on the output by the unit
steered away (off_pct). VX is swept across the range that section 3.6 of the
mould-stim architecture gives for each kit: 0.30 V and 0.60 V on SKY130,
0.25 V and 0.45 V on SG13G2.

The project's rows are listed in the following table.

==========  ===============  ======================  =========================
Row         Figure           Limit                   Condition
==========  ===============  ======================  =========================
unit_ratio  unit.err_pct     -1 % to 1 %             every corner, both VX
unit_off    unit.off_pct     at most 0.1 %           every corner, both VX
unit_match  unit.err_pct     sigma at most 4.24 %    40 samples at tt
==========  ===============  ======================  =========================

The limit of unit_match is the sizing target of 3 % per device, for the two
devices whose ratio the bench measures.

4 Results
=========

The figures below come from ``signoff run signoff/stim_sky130.toml -v`` and
``signoff run signoff/stim_sg13g2.toml -v`` on the extracted netlists, with
build/signoff/NAME/spec/values.csv for the value at each corner. Both cells
pass drc, lvs and pex on both kits in the same runs. On SG13G2 both also
match in the kit's KLayout LVS deck (``make kit-lvs``), which reads the CDL
view in build/sg13g2/cdl.

The worst values are listed in the following table.

==========  ==========================  ==========================
Row         SKY130                      SG13G2
==========  ==========================  ==========================
unit_ratio  0.0077 % (ff_hot, 0.30 V)   0.0079 % (ff_cold, 0.25 V)
unit_off    0.0016 % (ss_hot, 0.60 V)   0.0032 % (ff_hot, 0.25 V)
unit_match  0.99 %                      1.27 %
==========  ==========================  ==========================

The ratio error is the ideal amplifier's own offset at XD, so it shows only
that the drawn unit and diode are alike after extraction. The off current at
125 C is junction leakage of the output switch's drain, which the extracted
diffusion areas bring in.

A sigma estimated from 40 samples spreads by about 11 %, so the mismatch
figure was also taken from 300 samples on the schematic, with the commands
below. Extraction renumbers the devices, so the extracted and schematic runs
draw different samples. The sizing rule's own estimate is the unit's current
sigma at tt from doc/sizing.rst, times the square root of 2 for the unit
against the diode. The mismatch figures are listed in the following table.

=================================  ==========  ==========
Run                                SKY130      SG13G2
=================================  ==========  ==========
extracted, 40 samples (the row)    0.99 %      1.27 %
schematic, 300 samples             1.08 %      1.20 %
sizing rule, from the tables       0.95 %      1.20 %
=================================  ==========  ==========

The schematic runs were ``signoff sim signoff/stim_sky130.toml unit
--schematic --samples 300 --corner tt --at vx=0.45`` and ``signoff sim
signoff/stim_sg13g2.toml unit --schematic --samples 300 --corner tt --at
vx=0.35``. On SKY130 the rule reads 13 % under the 300-sample figure. Its
coefficient comes from pairs at 0.9 V of drain voltage, where the unit bench
holds the drains at VX.

The cell areas from the same runs are 131.66 um2 (dac_unit) and 74.56 um2
(dac_bias) on SKY130, and 160.02 um2 and 95.82 um2 on SG13G2.
