# mould-stim

mould-stim is a Python library of klayout.db layout generators and the
biphasic current stimulator front end drawn with it, on SKY130 (sky130A) and
IHP SG13G2 (ihp-sg13g2). A 5-bit thermometric DAC sinks 0.5 uA to 15.5 uA
from a 1:16 regulated-cascode mirror, which drives an H-bridge into the
electrode pair. Every layout, schematic netlist and bench of both kits comes
from this repository in one build.

## 1 Set-up

On a machine with the tools of section 2, these two commands are the whole
set-up and test:

    make
    make check

`make` creates a Python venv in build/venv (it sees the machine's klayout
and numpy and adds pytest), then writes every layout of both kits to
build/KIT/gds and every schematic netlist to build/KIT/spice, with a CDL
view of each SG13G2 netlist in build/sg13g2/cdl. `make check`
runs the tests, the bridge controller's Icarus testbench (`make rtl-test`)
and its SymbiYosys proofs (`make proofs`), then the SG13G2 kit's KLayout
LVS deck on every SG13G2 cell (`make kit-lvs`), then `signoff run` on every
configuration in signoff/, and fails if any run ends in SIGNOFF FAIL or
SIGNOFF ERROR. The transient benches load the controller through ngspice's
d_cosim from build/rtl/bridge_ctrl.vvp (`make rtl`). `make check` ends with
`make analysis`, the project's own cross-checks of those runs: DNL and INL
are recomputed with numpy from the raw file of each of the 200 dnl runs per
kit and held to report.json and, within 0.01 LSB, to the record in
tests/fixtures/dnl_before, every code of the dnl bench's steps must have
settled within 1e-3 LSB, the held currents of codes 1, 16 and 31 are held
to fresh operating points and to the fs runs at every corner within 1e-3
LSB (the opcheck bench, run by `signoff sim`), every noise contribution of
the noise bench
must be finite and not negative and the bottom switch's noise must lie
within a factor of 2 of 4kT gds, and every round's charge is recomputed with
numpy and the code-1 rounds rerun at reltol 1e-6 and half the maximum step.
A failure that mould_stim/analysis/misses.toml lists is printed as a listed
miss, and that miss must occur. CI runs `bash .ci/run`, which calls
`make check` and prints signoff/pending, then the core-time table of
`python -m mould_stim.coretime`: the runs and summed core-seconds of every
bench of every configuration, read from signoff's run folders, and the wall
time of the tests, testbench, proofs, kit LVS deck and `make analysis`. An
unreadable run folder or time file fails CI. doc/reports/check_time.rst
holds the measured table against a budget per item. `make nodesets` writes
the nodesets that the dnl, opcheck, fs and noise benches start their
operating points from (benches/nodeset_code0.inc and nodeset_code31.inc),
from fresh operating points of both kits at tt, ss_cold and ff_cold.

The loops bench of both stim configurations is a command of the project,
`python -m mould_stim.loops bench`: it breaks every feedback loop of the
core in a copy of the netlist that signoff supplies, runs the loop decks of
doc/studies (Tian's method, and Middlebrook's double injection as a second
method that must agree), and prints each loop's gain, unity-gain frequency
and margins; the rows loop_phase_margin and loop_gain_margin judge the
least of them. `make loop-tables` writes doc/studies/loops_KIT.rst from the
sign-off runs of that bench. benches/startup.sp ramps both supplies up from
0 V in either order for the locked row startup.

The two-core and the eight-core runs of `bash .ci/run` on a clean clone
of commit 5712f2b, the two-core runs of commits a0379ee (34.0 minutes, with
the loops and startup benches), f3e7ecd (35.4 minutes, with the primitive
library), 622c99a (41.6 minutes, with the grid router) and 56e5dd5 (40.3
minutes, with the MiM arrays), and their core-time tables, are given in
doc/reports/check_time.rst. .ci/run bounds `make check` at 58 minutes.

The schematic netlists under cells/KIT/ are generated files, committed so
that a reader sees them. `make cells` rewrites them, and the rebuilt check
of `signoff run` compares them with the copies in build/.

Every device size comes from the sizing code in mould_stim.sizing, in two
steps whose outputs are committed. `make tables` sweeps the eight devices of
both kits in ngspice and runs their Pelgrom and noise studies, writing
design/KIT/tables/ (minutes, so not part of `make check`). `make sizes`
applies the sizing rules to those tables and to design/targets.toml, and
writes design/KIT/sizes.toml and the budget report doc/sizing/KIT.rst; run
`make cells` after it. The tests rerun `make sizes` into a scratch folder
and compare both files with the committed ones. doc/sizing.rst describes
the rules.

The MOS generators draw the four kinds of each kit (on SG13G2 also through
the kit's SG13_dev PCells), and the prims configurations sign off a sweep
of them from design/KIT/sweep.toml, with the pcellmatch bench comparing own
drawn SG13G2 devices with the PCells; doc/reports/devices.rst describes
both. Guard rings, the common-centroid pattern and the placed arrays with
their dummy rings, with the ratioed mirror and the differential pair built
on them and their benches, are described in doc/reports/arrays.rst; make
analysis checks every built array's group centroids and guard ring from its
GDS, and the mirror's ratio error and the pair's offset sigma against hand
values.

Every layout is routed by the two-metal grid router of mould_stim/route.py,
which routes by maze search with rip-up and draws VSS shields on both sides
of a shielded net; the build writes each cell's routed net list beside its
GDS, and make analysis runs the shield check on every cell with a shielded
net. doc/reports/route.rst describes the router, its test cells rt_shield
and rt_ripup, and doc/studies/route_bench.py, its benchmark.

The own drawn MiM unit capacitors of both kits, the SG13G2 cmim PCell
beside them, and the common-centroid MiM arrays with their capacitance
bench (the mim_ratio row) are described in doc/reports/mim.rst; make
analysis checks a group's capacitance against the plates' area and edge.

## 2 Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff help`) |
| KLayout, Magic, netgen, ngspice | run by signoff |
| Icarus Verilog 13, with ngspice's ivlng.so and ivlng.vpi | the controller's testbench, and its co-simulation in the transient benches |
| SymbiYosys, Yosys, ABC, Yices | the controller's proofs |
| Python 3.11 or newer, with klayout and numpy | the generators |
| sky130A and ihp-sg13g2 under PDK_ROOT | the process kits |

`signoff run signoff/NAME.toml` judges a configuration, and its last line is
the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which lists
every row, cell and fault not yet met or built.

The sign-off route per kit is given in the following table.

| Kit | DRC | Extraction | LVS |
|---|---|---|---|
| SKY130 | the kit's KLayout deck (sky130A_mr.drc) and Magic's full rules | Magic | netgen |
| SG13G2 | the kit's KLayout deck, main and extra rules | Magic | netgen inside `signoff`, and the kit's KLayout LVS deck by `make kit-lvs` |

`signoff` matches SG13G2 layouts by Magic and netgen only, while the
specification names the kit's KLayout LVS deck for that kit. `make kit-lvs`
therefore runs the deck (run_lvs.py under
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs) on every SG13G2 cell with a
layout in the stim and prims configurations, one run folder a cell under
build/kit_lvs. The deck is given the CDL view, because it reads the kit's
transistors and MiM plates as M and C elements, not as X lines. The target
prints one line per cell with the deck's verdict and run time, and fails
unless every cell ends in the deck's match verdict with no error. The item
stays open in signoff/pending as a tool row.

## 3 Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| mould_stim/ | the library: kits, devices, router, blocks, netlist templates, build, sizing, analysis |
| design/ | targets of the sizing rules; per kit, device tables, the generated sizing file and the device-sweep file |
| cells/KIT/ | schematic netlists, generated from the templates |
| rtl/, tb/ | the bridge controller, its testbench and its proofs |
| benches/ | ngspice decks, shared by both kits: unit, dnl, opcheck, fs, drop, noise, charge, stress; the code steps and the nodesets they include |
| signoff/ | configurations, the copied locked limits, pending |
| tests/ | pytest, with tests/cases/ for own inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for planted bugs |
| doc/ | design review, sizing, reports and studies |

## 4 Status

The sizing code sizes every part of the core on both kits (doc/sizing.rst).
The DAC unit source (dac_unit) and the bias diode (dac_bias) are drawn on
both kits at those sizes, and pass drc, lvs and pex in
`signoff run signoff/stim_sky130.toml` and
`signoff run signoff/stim_sg13g2.toml`. Their rows and figures are in
doc/reports/unit.rst. The schematic of the whole core (DAC, bias tree,
mirror and shield cascode, H-bridge, dump path and level shifters) meets
every binding row at all five corners on both kits, except the charge row,
which is met only from legs at VSS and on SKY130 fails at code 1 for a
round after the bridge has idled. The charge and stress rounds are driven
by the controller in rtl/ (doc/reports/schematic.rst). On
SKY130 the own noise check refuses every corner's noise run, a listed miss
that the noise row's reason gives. Those rows stay open until stim_core is
laid out. The controller's testbench and proofs pass.

Every structure of the layout library is built on both kits: the LV and HV
MOS devices (on SG13G2 both the own drawing and the kit's PCells), guard
rings, common-centroid arrays with dummy and guard rings, the ratioed
mirror and the differential pair, MiM units and arrays, and the grid router
with shielded nets. The centroid check and the ring and dummy rule run on
every array in make analysis. In the CI run of commit 42afb7c both prims
configurations ended in SIGNOFF PASS.

signoff/pending holds the rest, listed in the following table. The five
planted faults of the specification wait for stim_core's layout. signoff
fails a pending row under which nothing fails, so a fault that has no
[[fault]] entry yet cannot stand in a row of its own; each is named once
for each kit, in the reason of the row that it will gate.

| Rows | Waiting for |
|---|---|
| stim_KIT:spec, every binding row | stim_core's layout |
| weak unit (in dnl_low), short mirror (in full_scale), open route, electrode short and missing ring (in drop) | the DAC array's, the mirror's and the bridge's layouts, as [[fault]] entries |
| views:verilog_a, views:datasheet | the core's model and datasheet |
| crossings:* | the crossing runs outside CI |
| monitor_KIT:*, hcvc_KIT:*, pump_KIT:* | the later blocks |
| kit_lvs:sg13g2 | a tool row: make kit-lvs runs the kit's deck in its place |

doc/design_review.rst says what covers each finding of the plan's review.
