==========================================================
Guard rings and common-centroid arrays, both kits
==========================================================

1 Structures
============

The library places matched groups of one device on a two-dimensional
common-centroid grid, surrounds them with a full ring of dummy units and
closes a guard ring around the dummies. The three parts are listed in the
following table.

========================  ====================================================
Module                    Contents
========================  ====================================================
mould_stim/devices/       closed tap rings of any inner size: a p-tap ring for
guard.py                  NMOS, an n-tap ring in n-well for PMOS and the HV
                          variants of both, with contacts on a pitch along all
                          four sides and the first metal over the whole loop
mould_stim/arrays/        the common-centroid pattern of any list of group
centroid.py               unit counts, in pure Python
mould_stim/arrays/        the placed array of one device kind and size, its
unit.py                   dummy ring, its guard ring and its wiring, and the
                          group map of the built cell
========================  ====================================================

The pattern holds each group, and the dummies, as sets of cells that are
centred by themselves: a cell and its mirror about the centre, the centre
cell of a grid with odd rows and columns, or a triple of cells whose offsets
sum to zero with its mirror triple. Every group's centroid is therefore the
array centre exactly, reckoned in half pitches with integers. The grid is
near square (rows at most columns at most twice rows), and a group with fewer
units than the grid less one row fills no whole row or column. An odd count
needs odd rows and columns, so only one group can hold a single unit; where
counts make an exact centroid impossible the pattern adds a unit to the
earliest groups and says so, or raises an error with ``pad=False``. It never
returns an off-centre grid.

The array places the unit device (devices/mos.py; the PCell on SG13G2) on
the pattern's grid inside one extra row and column of dummies on every side,
all in one orientation. The rows stand apart by one routing pitch more than
the nets of a row's drains, sources and B and of the next row's gates and
B, and the grid router (doc/reports/route.rst) routes every terminal, the
drains, sources and bodies leaving below and the gates above, inside the
guard ring, with B also reaching the ring's bottom side. Every dummy's D,
G, S and B and every unit's B are on B. Each
group g has the ports Dg, Gg and Sg, and the cell B. The build writes the
cell's group map, build/KIT/gds/CELL.map.json, with each unit's box and
group (dummies as dummy).

2 Test cells
============

The test cells are listed in the following table, the same on both kits.
The unit is 1/0.5 um with one finger, from devices/mos.py on SKY130 and the
kit's PCell on SG13G2.

===================  =======  ==================  ============  =====  =======
Cell                 Role     Groups              Grid with     Units  Dummies
                                                  dummy ring
===================  =======  ==================  ============  =====  =======
arr_nfet_lv_1x4      nfet_lv  a 1, b 4            5 x 5         5      20
arr_nfet_lv_4groups  nfet_lv  a 1, b 2, c 4, d 8  5 x 7         15     20
arr_nfet_lv_pair     nfet_lv  a 2, b 2            4 x 4         4      12
arr_pfet_lv_pair     pfet_lv  a 2, b 2            4 x 4         4      12
===================  =======  ==================  ============  =====  =======

No cell needed padding. The 1:4 pattern is 3 x 3 with four dummies inside it
besides the ring. In the CI run of commit 6803db0 every test cell passed
drc, lvs and pex in ``signoff run signoff/prims_KIT.toml`` on both kits and
matched in the SG13G2 kit's LVS deck, and ``python -m mould_stim.analysis
arrays KIT`` found every group of every cell within 0 dbu of its array's
centre and one closed ring around each.

The SPICE views list every dummy, as drawn, with D, G, S and B on B, and
signoff's LVS matches all of them (25, 35, 16 and 16 devices). signoff also
matched scratch views that left the dummies out, as it drops shorted dummies
on the layout side, but the listed view keeps their load on B for
extraction and simulation. The kit's KLayout deck keeps only the merged
active devices of the layout, so the SG13G2 CDL view leaves the dummies out
and says so in its title line.

3 Mirror and differential pair
==============================

mould_stim/arrays/primitives.py builds the two matched primitives on the
array. The array takes a net map that puts each group's drain, gate and
source on a named net, and the router joins each net's terminals. The cells, the same
on both kits, are listed in the following table.

====================  ===========  ============================  ==========  ============
Cell                  Unit         Groups                        Grid with   Ports
                                                                 dummy ring
====================  ===========  ============================  ==========  ============
arr_mirror_nfet_lv    nfet_lv 2/1  a 1 (input diode), b 4        5 x 5       IN, OUT, S,
                                   (output)                                  B
arr_diffpair_nfet_lv  nfet_lv 4/2  a 4, b 4 (the pair, cross     5 x 6       DP, DN, INP,
                                   coupled), t 2 (tail)                      INN, VBN, S,
                                                                             B
====================  ===========  ============================  ==========  ============

The schematic templates (mould_stim/netlist.py) list the dummies on B, as
for the other arrays. A ratio or count that the pattern would have to pad
is refused, since padding would change the ratio, and the optional cascode
row raises NotImplementedError: it is not drawn yet.

benches/mirror.sp drives 2 uA into IN and holds OUT at exactly V(IN), and
prints ratio_err_pct = 100 (I_OUT / 4 I_IN - 1). benches/diffpair.sp holds
both drains at VDDL - 0.3 V, sets the tail to 8 uA through VBN, and sweeps
INP about INN at VDDL / 2; vos_mv is the difference where the drain currents
are equal. The locked rows mirror_ratio (within 1 % at every corner) and
diffpair_offset (within 5 mV over 40 fixed-seed samples at tt) judge them on
the extracted netlists. The figures of ``signoff run
signoff/prims_KIT.toml`` in the CI run of commit 8fc34f6, on the cells as
the grid router draws them, are listed in the following table, and those of
make analysis below come from the same run.

===============================  =====================  =====================
Figure                           SKY130                 SG13G2
===============================  =====================  =====================
mirror_ratio, worst (limit 1 %)  -2.5e-10 % (tt)        -3.9e-4 % (ff_hot)
diffpair_offset, worst of 40     +2.79 mV (sample 18)   +2.60 mV (sample 12)
(limit 5 mV)
offset sigma over 40 samples     0.882 mV               0.828 mV
===============================  =====================  =====================

``make analysis`` checks both figures a second way at tt
(mould_stim/analysis/primitives.py). benches/mirror_slope.sp holds OUT 0.2 V
above IN and prints the ratio error and the output units' conductance; the
hand value 100 gds dV / I_OUT must lie within 25 % of it: 2.249 % against
2.242 % on SKY130 (gds 0.897 uS at 8 uA) and 13.91 % against 13.91 % on
SG13G2 (5.56 uS). The offset sigma of the 40 samples must lie within 0.6 to
1.6 times the sizing code's Pelgrom prediction, sqrt(A_VT^2 / (W L n)) for
n units a side, with the pair coefficient A_VT of design/KIT/tables
(5.128 mV um on SKY130 and 5.369 mV um on SG13G2, fitted at l = 16 um): 0.973
and 0.872. In the CI run of commit c99a350, with the channel router, the
ratios were 0.955 and 1.25 and the worst offsets +1.84 and -2.78 mV. The
samples keep their seeds, and why the SG13G2 sigma moved with the routing
was not studied; a new device order in the extracted netlist, which would
give each device other draws, is one possible cause.

4 Checks
========

``make analysis`` runs ``python -m mould_stim.analysis arrays KIT`` on every
array cell (arr_) of prims_KIT, the mirror, the pair and the MiM arrays
(doc/reports/mim.rst) included, from its built GDS and map; a MiM array's
map names its device, and its dielectric (capm, MIM) stands for the gate:

- **centroid** (mould_stim/analysis/centroid.py): each group's gate-area
  centroid (poly over diff, GatPoly over Activ), its gates assigned to the
  unit boxes that hold them, against the centre of all unit boxes, within
  one database unit in x and in y. A gate outside every box or in two, a box
  without a gate, or a missing or garbled GDS or map fails.
- **ring** (mould_stim/analysis/ring.py): the tap shapes outside the unit
  boxes merge into exactly one polygon with one hole that holds every unit
  box, and every dummy box holds a gate.

tests/test_analysis_centroid.py checks the reader on a hand-placed array of
known centroids, and a one-unit swap, a gate moved by 2 dbu (1 dbu passes)
and a gate outside every unit fail. tests/test_analysis_ring.py fails a ring
with one gap, a second loop and an array with one dummy row removed, and
tests/test_analysis_arrays.py fails a listed array without its build and an
open ring in either order of the cells.

5 Misses and weaknesses
=======================

- **Unit boxes centred on the gate.** Each unit's tie sits on its left, so
  the gate lies off the device cell's centre, and the map's boxes are
  widened to centre on the gate area (0.52 um in x and 0.33 um in y on
  SKY130). The centroid check then judges where the units are placed, not
  the device's own asymmetry, and a generator of another unit must do the
  same.
- **Padding changes a ratio.** The fewest padded units turn 1:1 into 2:1 on
  3 x 3 rather than 2:2 on 2 x 2; a caller that must keep the ratio passes
  ``pad=False``. Dummies inside the pattern are spread, not gathered on an
  edge, and the 2:1 grid limit takes 5 x 5 for 1:16 where 3 x 7 would need
  fewer.
- **A weak spread rule.** It forbids whole rows and columns only, and a group
  of nearly every cell (31 of 35 for the DAC) fills whole rows.
- **Rings.** A ring's clearance assumes any layer may reach the inner box's
  edge, so it is never smaller than the worst case (0.505 um on SKY130).
  Only the inside is spaced; the spacing from the ring's well or oxide to a
  neighbour is the caller's. Wells and thick oxide are solid over the ring
  and everything inside it. The ring is tied to B at one point, and its
  latch-up reach over a large inner box is not ensured.
- **Arrays.** Only one-finger units are in the library; HV pairs, a pfet_lv
  four-group array and a padded 1:1 array passed drc, lvs and pex in a
  scratch run, and nf > 1 units were not tried. Every row gap is set by the
  fullest row.
- **SG13G2 CDL without dummies.** The kit's deck notices a dummy only when it
  is wired wrong and shows up as an extra device.
- **Mirror and pair.** The mirror row is met almost trivially: with both
  drains at one voltage and no source or wiring resistance in the extracted
  netlist, the only error left is numerical. The pair's routing is not
  symmetric, as the router takes each net's cheapest path, and only
  gate-area centroids are matched. The Pelgrom coefficient is fitted at
  l = 16 um and applied at l = 2 um, which may explain part of the SG13G2
  ratio's distance from 1 (1.25 with the channel router, 0.872 now), and a
  40-sample sigma carries about 11 % of spread of its own. The pair's tail
  is held at 8 uA by an ideal servo, and its headroom was not printed. An
  offset past the sweep's 50 mV voids the run. The cascode row is not
  drawn.
