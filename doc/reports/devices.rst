======================================
Primitive MOS devices, both kits
======================================

1 Devices
=========

The layout library draws every MOS kind that the core uses on both kits.
Each device is one cell with its body tie on the left, its gate strap above
and, for more than one finger, a drain strap below and a source strap over
the diffusion, so that the router reaches the four terminals the same way
on every kind. The generators are listed in the following table.

==============  ==================  ===========================================
Kit             Kinds               Generator
==============  ==================  ===========================================
SKY130          nfet_lv, pfet_lv,   mould_stim/devices/mos.py, own drawing;
                nfet_hv, pfet_hv    the 5 V devices carry hvi, and the NMOS
                                    also hvntm over its diffusion
SG13G2          nfet_lv, pfet_lv,   mould_stim/devices/sg13.py, the kit's
                nfet_hv, pfet_hv    SG13_dev PCell with own tie and straps
SG13G2          the same four       mould_stim/devices/sg13_drawn.py, own
                                    drawing from the kit's layer and rule
                                    tables, chosen by ``own = true`` in the
                                    sweep
==============  ==================  ===========================================

Every rule value the generators use sits in the kit's RULES table
(mould_stim/kits/KIT.py) with the kit rule it comes from. A size the kit
forbids raises an error that names the rule: W, L or the finger width under
the minimum, nf not a whole number of at least 1, a size off the 5 nm grid,
a finger wider than finger_max (20 um, the widest bin of the SKY130 5 V
models and our own limit on the other kinds), and on SG13G2 a device whose
far end lies more than 20 um from its tie (LU.a, LU.b). split_fingers
(SKY130) and fingers (SG13G2) give the finger count that splits a wide
device under finger_max: the SKY130 mirror unit, 113/4 um, takes eight
fingers and the SG13G2 one, 72/2 um, four. A SKY130 thick-oxide diffusion
that reaches past the 15 um latch-up distance of its tie stripe gets tie
stripes above and below it as well.

2 Sweep
=======

prims_sky130 and prims_sg13g2 sign off one cell per entry of
design/KIT/sweep.toml: the device alone, routed to the labelled ports D, G,
S and B. The sizes are listed in the following table as W/L in um, with the
finger count where it is more than one.

=======  ===============================================================
Kind     SKY130 (own drawing)
=======  ===============================================================
nfet_lv  2/4, 0.8/4, 0.42/0.15, 1/0.5, 4/1 x4, 3/0.5 x3
pfet_lv  0.84/0.15, 2/1 x2
nfet_hv  0.42/0.5, 1/20, 3.5/0.5 (bridge bottom), 10/1 x2, 4/1 x4,
         33/1 x2 (dump load)
pfet_hv  0.42/0.5, 2/10, 113/4 x8 (mirror unit), 15/0.5 (bridge top),
         15/1 x2, 6/2 x3
=======  ===============================================================

On SG13G2 the sweep holds PCell cells and own drawn cells, the latter named
mos_KIND_own_SIZE. The sizes are listed in the following table.

=======  =================================  ================================
Kind     SG13G2 PCell                       SG13G2 own drawing
=======  =================================  ================================
nfet_lv  2/4, 0.8/4, 0.3/0.13, 1/0.5,       2.05/16, 0.15/0.13, 1/18,
         4/1 x4, 3/0.5 x3, 2.05/16 (unit)   24/1 x2, 4/1 x4, 0.4/0.13 x2,
                                            3/0.5 x3
pfet_lv  0.84/0.13, 2/1 x2, 4/1             4/1, 0.15/0.13, 1/18, 29/4 x2,
         (regulator pair)                   2/1 x2, 0.6/0.13 x3
nfet_hv  10/1 (mirror OTA pair), 0.3/0.45,  the same seven sizes
         1/18, 3/0.45 (bridge bottom),
         31/1 x2, 4/1 x2, 6/0.45 x3
pfet_hv  16.5/1 (mirror cascode), 0.3/0.4,  the same seven sizes
         1/18, 18/0.4 (bridge top),
         72/2 x4 (mirror unit), 4/1 x2,
         3/0.4 x3
=======  =================================  ================================

In the CI run of commit 40c85cb every one of the 20 SKY130 and 51 SG13G2
sweep cells passed drc, lvs and pex in ``signoff run
signoff/prims_KIT.toml``, and every SG13G2 sweep cell matched in the kit's
KLayout LVS deck (``make kit-lvs``, 53 of 53 cells with dac_unit and
dac_bias).

3 PCell match
=============

benches/pcellmatch.sp biases four pairs in saturation at sizes the core
uses, each an own drawn cell beside the PCell cell of the same size, both
from their extracted netlists: nfet_lv 2.05/16 and pfet_lv 4/1 at 0.8 V of
gate drive and VDDL across, nfet_hv 10/1 and pfet_hv 16.5/1 at 1.5 V and
VDDH. It prints each pair's drain-current error and id_err_pct, the error
of greatest magnitude with its sign, which the locked row pcell_match holds
within 1 %. tests/test_pcellmatch.py runs the deck with resistors of known
currents in place of the devices.

The row is met at every corner with errors under 4e-13 % (``signoff sim
signoff/prims_sg13g2.toml pcellmatch --samples 0``, and the same in the CI
run of commit 40c85cb). The extracted netlists of each pair are alike to
the last digit: w, l, ad, as, pd and ps (5.61 um2 of junction area and 33.68 um
of perimeter on the pfet_hv pair, for example), so the two currents differ
only by rounding.

4 Misses and weaknesses
=======================

- **What the match can see.** The models take W, L and the junction areas
  and perimeters from the extraction, and no layout-dependent DC effect, so
  the bench can only tell a different extracted size. A difference in well
  proximity or diffusion length around the gate would not show.
- **Latch-up on SKY130 hidden in the placed run.** signoff checks the sweep
  cells in one placed layout, where a neighbour's tap can hide LU.2 and
  LU.3. Without their extra tie stripes the 113/4 and 1/20 cells still
  passed there and failed in Magic's full rule run on each cell alone, which
  is how the stripes were checked. The LV devices have no such stripes; a
  long LV diffusion drawn alone would fail LU.2, and none is in the sweep.
- **Row gap for HV devices.** The row placer's 0.40 um gap is under hvi.2a
  (0.7 um) and the HV nwell spacing (2.0 um), so HV devices side by side in
  a row will need a wider gap or shared layers.
- **Core sizes above finger_max.** design/sky130/sizes.toml holds one
  finger for the mirror unit (113 um), the dump load (33 um), the shield
  (31 um) and the VX copy (50 um, nfet_lv), which the generators now refuse;
  the sizing code must split them before the core is laid out.
- **SG13G2 limits.** A one-finger device is at most 19.11 um long, as its far
  end must stay within 20 um of the one tie. fingers() gives ceil(w / 20),
  whose finger can be off the grid (41 um), and the grid check then refuses
  it. The own drawing copies the router's pad and via sizes to keep its
  clearances, and leaves out HeatTrans, which neither LVS reads.
- **PCell wrapper with narrow fingers.** With nf > 1 and fingers of about
  0.43 um or less, the drain stub comes within 0.155 um of the PCell cell's
  Metal2 source strap (0.21 um rule), as in 0.6/0.13 x2, 0.8/0.13 x2 and
  1.2/0.13 x3. The grid router refuses such a cell with an error naming the
  stub and the strap, and tests/test_route.py holds the 0.6/0.13 x2 case. No
  sweep cell is that narrow; the own drawing keeps the clearance.
