======================================
Grid router and shielded nets
======================================

1 Grid
======

mould_stim/route.py routes every cell of the library on two metals above
the device metal. One runs vertically, the other horizontally, and the
device metal stays with the devices. The pitch holds the wider of the two
wires, each a via cut with its side enclosure, and the spacing; it also
holds two cuts at their spacing. The rules of each kit give the figures in
the following table.

======  ========  ==========  ==========  =====  ========  =========
Kit     Device    Vertical    Horizontal  Pitch  Wire      Cut end
        metal     metal       metal       (um)   (um)      reach (um)
======  ========  ==========  ==========  =====  ========  =========
SKY130  li1       met1        met2        0.40   0.26      0.16
SG13G2  Metal1    Metal2      Metal3      0.41   0.20      0.145
======  ========  ==========  ==========  =====  ========  =========

A wire ends a cut's half width and end enclosure past its last node. On
SG13G2 the shortest piece between two cuts, 0.41 um of centre line, is
0.004 um² short of the 0.144 um² least area of Metal2 and Metal3, so every
node keeps 0.01 um more at each end for such a piece to grow into.

2 Pins
======

A device terminal (devices.Access) is added to a net with the side it
leaves toward, below or above. The router draws a pad on the device metal
at the terminal's end nearest that side, a cut onto the vertical metal and
a stub out to the first grid row past the cut that gives the stub its least
area. The stub's column is the terminal's own, off the grid; the net may go
on along it to any further row, and no other net may use it. A pin can
also be a node of the grid on either routing metal, with a pad of the
least area; a node pin off the grid, or outside the region, raises an error
naming the net and the point.

Each pin's pad, cut and stub are checked before any net is routed, against
the cell's own shapes on the same layer (the terminal's own polygon left
out) and against the pins before it. A stub nearer another net's shape than
the layer's spacing raises an error naming both; two stubs of one net that
neither touch nor keep the spacing raise a notch error.

3 Search and rip-up
===================

Every node of both metals and every cut site belongs to at most one net.
Shapes already in the cell block the nodes within the spacing of them, and a
pin's own stub keeps the nodes of its column for its net. Two nets may not
hold nodes of one metal whose pads come within the spacing (neighbours on a
track on both kits), and no two cuts may come within the cut spacing, of
one net or two. A net's nodes within the spacing along one track are drawn
as one piece.

A net is grown as a tree by A* search from the pins already joined to the
nearest pin not yet joined, with the distance to the box round the pins not
yet joined as the estimate of the track still to run. Track length costs its length, a cut two
pitches. A pin alone on its net gets a pad of the horizontal metal over its
column, on the first row with room for the pad's area. Nets are routed in
the order given (by default, the order of their pins), shielded nets first.
A net that finds no path is searched again with other nets' nodes allowed
at a cost of eight pitches each; the nets in the way of that path are ripped
up, the net is routed, and they go to the end of the queue. A net may be
ripped up three times. A net boxed in by the cell and the shielded nets, or
one that needs more rip-ups, raises an error naming it, and nothing is
drawn, as the router draws only once every net is routed.

After routing, a piece still short of its metal's area takes the next free
node at one of its ends, or the error names the net. The router keeps a
record of each net's tracks and cuts and the rip-ups made, and the build
writes it beside the layout as build/KIT/gds/CELL.route.json.

4 Shielded nets
===============

A net marked shielded joins exactly two pins and is routed before every
other net. Each step of its search needs the track one pitch away on both
sides, on the same metal, free for VSS, and it may change metal only on a
grid column, at a cost of twelve pitches. Once the net is routed, each
straight run gets a VSS wire on each side, one pitch away, over the run's
whole length. At a turn the two outer wires run on one node to meet on a
cut, and the two inner wires stop a pitch short of the corner, where they
cross on a cut, since the inner track of the last pitch is the net's own
next run. The four ends of the two shields are pins of VSS, routed with it,
each tied on its own; VSS may not run along a shield to reach its other end.
A shield that finds no room makes the search forbid the corner and try
again, 24 times at most, before the net raises an error. The shield stops at
the pins' stubs, which are not shielded.

5 Shield check
==============

``python -m mould_stim.analysis shield KIT`` reads every route file of the
kit's build that holds a shielded net, and its GDS, and fails if there is
none. It extracts the nets of the two routing metals and their cut from the
flattened layout and finds VSS by its label. For every track of every
shielded net it checks that VSS metal of the same layer holds the line one
pitch away on each side over its whole length, centred on the line, the
inner line at a turn a pitch short; that the track itself is drawn and
not on VSS; and, with the shield cut at the middle of the line, that both
halves still reach VSS, so that each shield is tied at both ends. ``make
analysis`` runs it on both kits.

Its tests draw shielded nets by hand (tests/cases/shield/), one straight
and one with a turn on SKY130 and one with a turn on SG13G2, and check that
they pass and that each of the following fails: a gap in a shield, a shield
on one side only, a shield 0.01 um off the pitch either way, a shield tied
at one end only or in the middle only, a floating shield, a track on VSS,
a track not drawn, an inner shield two pitches short at a turn, and a
missing or garbled layout or route file.

6 Cells
=======

Every routed cell of the library goes through this router: the sweep cells
(mos_*), the arrays (arr_*), dac_unit and dac_bias, and two router test
cells of the primitive configurations, listed in the following table. The
test cells use the 1/0.5 um nfet_lv of the arrays.

=========  ==========================================================
Cell       Routing
=========  ==========================================================
rt_shield  SIG, shielded, from M5's gate up through a channel of 12
           tracks to the drain of M6 above it; N1, N2 and N3 join the
           gates of three devices on the left to three on the right and
           each cross SIG once
rt_ripup   four devices whose net VSS, of five pins, routes only after
           it rips up one net (Z on SKY130, W on SG13G2)
=========  ==========================================================

The build in the CI run of commit 8fc34f6 gives the figures in the
following table (areas from its ``signoff run``, the rest from the router's
result for the same build), and the test cells' tests check the crossings
and the rip-up.

=========  ======  =====  ===========  ====  =======
Cell       Kit     Cuts   Track drawn  Rip-  Area
                          (um)         ups   (um²)
=========  ======  =====  ===========  ====  =======
rt_shield  SKY130  44     119.7        0     161.15
rt_shield  SG13G2  44     117.5        0     172.59
rt_ripup   SKY130  26     42.4         1     28.45
rt_ripup   SG13G2  28     49.3         1     37.15
=========  ======  =====  ===========  ====  =======

In the CI run of commit 8fc34f6 (``bash .ci/run`` on a clean clone, green
in 680 s on eight cores) every cell of both prims configurations and of
both stim configurations passed drc, lvs, pex and the rebuilt check in
``signoff run``; every SG13G2 cell, 61 of them, matched in ``make
kit-lvs``; ``python -m mould_stim.analysis arrays KIT`` found every group of
every array at its centre and one closed ring each; and the shield check
passed on rt_shield of both kits, 6 sides of 3 segments each.

7 Benchmark
===========

doc/studies/route_bench.py routes 30 nets of two to four pins, placed with
a fixed seed on nodes three apart, on a 100 x 100 grid of each kit. The run
on the development machine gave the figures in the following table. The
time is the process time of one core and is not a test; with the plain
Dijkstra search of commit 8fc34f6 it was 3.4 s on both kits, for the same
tracks and cuts.

======  ====  ===========  ==========  =====  =======  ========
Kit     Pins  Time (s)     Grid edges  Track  Cuts     Rip-ups
                                       (um)
======  ====  ===========  ==========  =====  =======  ========
SKY130  79    2.1          2774        1110   96       0
SG13G2  79    2.0          2774        1137   96       0
======  ====  ===========  ==========  =====  =======  ========

8 Weaknesses
============

- **Pins' stubs are not shielded.** A shielded net's shield starts and ends
  at the first row past its pins' stubs; the stubs, up to about 1 um each,
  run bare.
- **Shielded nets have two pins.** A shielded net of three pins raises an
  error, and shielded nets are never ripped up, so a later net that only a
  shielded net blocks fails.
- **Escapes go one way.** A pin leaves toward the side its caller names and
  stays on its own column to the grid; it never jogs on the device metal.
- **Rip-up is greedy.** The nets in the way of the cheapest path with
  penalties are ripped up, all of them at once, with no search over which
  to rip. The lone pin's pad is found without rip-up.
- **Spacing is reckoned as squares.** Two shapes clash when they come within
  the spacing in both axes, which is stricter than the kits' Euclidean
  corner rules and costs some room.
- **Fixed costs.** Cut and rip-up costs are fixed multiples of the pitch,
  not tuned, and the router does not weigh coupling between neighbouring
  tracks of different nets beyond the shields.
- **What the shield check does not see.** It trusts the route file for
  which nets are shielded and where their tracks run, and reads the cuts'
  list for its form only. A VSS label placed on a floating half of a shield
  counts as a tie. Only the two routing metals and their cut are extracted,
  so a tie through another layer fails, and a label on a pin layer alone is
  not found.
