======================================
MiM capacitors and arrays, both kits
======================================

1 Units
=======

mould_stim/devices/mim.py draws a MiM unit capacitor of any plate within
the kit's rules, from the least plate (1 um on SKY130, 1.3 um² of MIM on
SG13G2) to the generators' own largest of 30 um a side. The dielectric
box is exactly w x l, w along x, which is what extraction and LVS read.
Both plates come down the via stack to the router's vertical metal, each
ending in an access strip at the foot of the cell for a pin that leaves
below. The two drawings are listed in the following table.

======  ==================  =========================================================
Kit     Model               Drawing
======  ==================  =========================================================
SKY130  cap_mim_m3_1        mould_stim/devices/mim_sky130.py: met3 bottom plate around
                            capm by 0.14 um, via3 over the capm 0.14 um in from its
                            edges under met4; the top plate goes down through a met3
                            island 1.34 um left of the capm. Access strips 0.38 x 0.78
                            um on met1
SG13G2  cap_cmim            mould_stim/devices/mim_sg13g2.py: Metal5 bottom plate
                            around the MIM by 0.6 um, Vmim array under TopMetal1; the
                            top plate goes down through TopVia1 and a Metal5 island
                            below the plate. Access strips 0.29 x 0.80 um on Metal2
======  ==================  =========================================================

Each via level of a plate's stack holds two cuts. The rules the drawings
use are in the kits' rule tables with the kit's rule name beside each; the
SKY130 capm to met3 space of 1.34 um and the SG13G2 MIM to Via4 and TopVia1
spaces of 0.81 and 1.17 um are Magic's, wider than the KLayout decks ask.
SG13G2 refuses a plate under the 1.3 um² of MIM.f, so 1.14 x 1.14 um, the
kit's least width on both sides, is refused too.

On SG13G2 ``mim(..., pcell=True)`` places the kit's SG13_dev cmim PCell of
the same plate and brings its plates down to the same strips. The cells
mim_w26_l26 (own) and mim_pcell_w26_l26 (PCell), at the overshoot
capacitors' plate, sit in prims_sg13g2, and the pcellmatch bench drives
their bottom plates together and compares the top plates' currents at
100 kHz. The configuration's own row mim_pcell_match holds the difference
within 1 % at every corner, as pcell_match holds the MOS pairs.

2 Arrays
========

mould_stim/arrays/mim.py places MiM units on the pattern of
arrays.centroid inside a ring of dummy units and a p-tap guard ring, all
units in one orientation, 2 um apart. Each group's top plates join on its
own net (TA for group a), every bottom plate is on BOT, and both plates of
every dummy and the guard ring are on VSS. The grid router routes every
plate from its strip, each row's pins below it. The build writes the
group map with device mim, and the boxes are centred on the plates, so
``make analysis`` runs the centroid and ring checks on every MiM array,
with the dielectric (capm, MIM) in place of the gate. The cells are listed
in the following table, on both kits.

============  =====================  ==============  ==========  =====  =======
Cell          Unit plate (um)        Groups          Grid with   Units  Dummies
                                                     dummy ring
============  =====================  ==============  ==========  =====  =======
arr_mim_124   10 x 10                a 1, b 2, c 4   5 x 5       7      18
arr_mim_hold  11.25 x 11.25 (SKY130) g 4, c 4        4 x 6       8      16
              13 x 13 (SG13G2)
============  =====================  ==============  ==========  =====  =======

arr_mim_hold holds the overshoot capacitors, mirror.hold_gate (g) and
mirror.hold_cascode (c) of design/KIT/sizes.toml, each as four units of a
quarter of its plate; both must be of one size, or the array raises an
error. Four quarter plates give the sized area with twice the edge.

3 Ratio
=======

benches/mim.sp holds every top plate at ground, drives BOT at the supply
with 1 V of AC at 100 kHz, and prints each group's capacitance and
ratio_err_pct = 100 (C_g / (n_g C_a) - 1) for b and c of arr_mim_124 and
C_c / C_g - 1 for arr_mim_hold. The locked row mim_ratio holds every value
within 0.5 % on the extracted netlists. ``signoff run
signoff/prims_KIT.toml`` in the CI run of commit 42afb7c gave the figures
in the following table, the same as a run with ``--only spec`` on its tree
before the commit.

=============================  =====================  =====================
Figure                         SKY130                 SG13G2
=============================  =====================  =====================
mim_ratio, worst (limit 0.5 %)  +0.171 % (ff_hot)      +0.240 % (ff_cold)
C of group a at tt             214.96 fF              152.78 fF
C of group c at tt             860.90 fF              612.42 fF
hold groups g and c at tt      1086.7 and 1088.0 fF   1029.8 and 1030.0 fF
mim_pcell_match, worst         --                     +0.059 % (ff_cold)
=============================  =====================  =====================

Every ratio error is positive: group a, alone on its track, gathers less
wiring capacitance to BOT than a unit of the larger groups.

``make analysis`` then runs ``python -m mould_stim.analysis mim KIT``,
which takes group c of arr_mim_124 from the tt run and sets it against the
kit's area capacitance times the drawn plate area plus its fringe
capacitance times the plate edge, read from the GDS (2.0 fF/um² and
0.19 fF/um on SKY130, 1.5 fF/um² and 0.04 fF/um on SG13G2). The two must
agree within 15 %. In that CI run it gave 860.9 against 830.4 fF (1.037)
on SKY130 and 612.4 against 606.4 fF (1.010) on SG13G2. Its tests take a
hand-drawn array, pass 14 % either way and fail 16 % either way and a
factor of 2, and fail a missing or garbled log, layout or map.

4 Misses and weaknesses
=======================

- **SKY130 plate-to-plate wiring.** Magic's tech file reads met4 over the
  capm as met4 over met3 and adds about 4 % between the plates (8.8 fF on
  a 10 x 10 unit), which the SKY130 hand check's 1.037 shows. Ratios
  survive it, absolute values read high.
- **LVS compares area only.** signoff's LVS passed a SKY130 schematic with
  w and l swapped; the SG13G2 deck reports them apart.
- **Quarter plates.** arr_mim_hold's groups carry twice the sized plate's
  edge, 17.1 fF or 1.7 % more on SKY130 than one plate would give.
- **Capacitance only.** pex extracts no wire resistance here, and the via
  stacks have two cuts a level; no plate's series resistance was studied.
- **The hold array sits apart.** arr_mim_hold is a library cell; the
  mirror's netlist still holds one plate per capacitor until the core is
  laid out.
