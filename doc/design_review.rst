=====================================
mould-stim design review, own table
=====================================

1 Findings of the plan review
=============================

The stimulator plan was read by three reviewers, each hunting one kind of
failure (ordinary operation, limits and mode changes, budgets). Their
findings are restated below with the failing case, the fix that the design
carries, and what covers it in this project today. A finding whose cover
comes with a later part says so in the last column, and that part brings
its test.

The findings and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 28 20 25

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Mirror input as a plain diode
     - high
     - A 10/2 um pfet_g5v0d10v5 input at VSD = VSG (1.26 V to 1.53 V)
       against outputs at 0.30 V puts full scale at 209 uA to 227 uA on
       SKY130, below 235.6 uA. Raising the outputs to the input's VSG
       instead costs 1.47 V of drop at SG13G2 ss_cold.
     - The input unit is cascoded and regulated to the outputs' VSD.
     - On the schematic. The mirror rule of mould_stim.sizing sizes the
       input unit's wide-swing cascode bias for 0.30 V at tt and the OTA
       that holds the outputs at the input's VSD (doc/sizing.rst, section
       4.3). The mirror template (cells/KIT/mirror.spice) carries them, the
       full_scale row is met on the schematic at all corners of both kits,
       and the fs bench prints the input and output VSD, which agree within
       5 mV at every corner (doc/reports/schematic.rst, sections 3 and 4).
       The row stays open until stim_core is laid out.
   * - 2
     - Bias diode drain not at VX
     - high
     - On SG13G2 the diode's VGS runs from 0.12 V (ff_hot) to 0.37 V
       (ss_cold) while the units sit at 0.30 V, so the unit-to-diode ratio
       spans 0.96 to 1.21.
     - A replica of the regulated cascode holds the diode drain at VX.
     - On the schematic. dac_bias brings the diode drain out through a
       replica of the unit's steering switch, and the dac template holds it
       at VX by a replica regulated cascode. On SG13G2 IREF enters through
       an LV NMOS follower, because the diode's VGS lies near VX there and
       left the replica cascode no VDS (doc/reports/schematic.rst, section
       1). The fs bench prints the diode's VDS against a unit's, which
       agree within 0.6 mV at every corner of both kits, and the full_scale
       and full_scale_mismatch rows are met on the schematic. Rows
       unit_ratio and unit_off still hold the unit against the diode at
       both ends of the VX range.
   * - 3
     - Break-before-make on every switch change
     - high
     - NA closing a cycle before PB at cathodic entry pulls EB to
       -0.15 V, so PB sees 5.65 V gate to drain on SKY130 at ff. DUMP
       opening a cycle early leaves 248 uA without a path for 1 us and
       kicks about 21 pC into the electrode.
     - Phase pairs change on one edge, DUMP is make-before-break, and
       break-before-make holds only within a leg and between phase pairs.
     - On the schematic and in the proofs. rtl/bridge_ctrl.v closes and
       opens each phase pair on one edge and keeps DUMP closed in the first
       and last cycle of each phase. tb/bridge_ctrl.sby proves, over any
       inputs, no leg shoot-through, break-before-make within a leg and
       between the pairs, each pair changing on one edge, and a path for the
       mirror in every cycle with DUMP's overlap; ``make proofs`` runs it in
       CI, and tests/test_rtl.py shows the proof failing on planted bugs
       (DUMP opening one edge early, a bottom switch closing one edge late).
       The charge and stress rows, driven by the same RTL through d_cosim,
       are met at all corners of both kits from legs at VSS, with PB's gate
       to drain at most 5.515 V on SKY130 and 3.614 V on SG13G2
       (doc/reports/schematic.rst, sections 3 and 6).
   * - 4
     - Stress limits equal to the fast supplies
     - high
     - A plain level shifter at ff_hot with 5 ns edges overshoots to
       5.64 V and -0.17 V on SKY130 and to 3.76 V on SG13G2.
     - Limits are device ratings plus 0.1 V, gate and drain apart, and
       the supply ranges are the kits' library corners.
     - On the schematic. The stress bench's post command
       (mould_stim.analysis.stress) takes the peaks from every MOS device's
       terminal nets, and tests/test_analysis_stress.py holds it to a
       hand-made case with one known peak, gate against drain peaks, and the
       worst of two devices in both orders. The first runs found the
       shifters' floating outputs 0.61 V past the rail and the floating
       electrode 0.31 V below VSS; plates on the shifter outputs, on EA, EB
       and the dump node bring every peak within 15 mV of the supplies, and
       the three rows are met at all corners of both kits with 85 mV of
       margin at the fast corners (doc/reports/schematic.rst, sections 1
       and 3).
   * - 5
     - Shield cascode window without body effect or code 0
     - high
     - SKY130 at ff_hot, code 0 and 1 pA through the shield leaves the
       top of the LV stack at 2.09 V with VSH = 2.5 V. At ss_cold and
       code 31, VSH = 2.0 V leaves the LV cascode 31 mV of VDS.
     - VSH from a replica chain that tracks the HV NMOS, a standing
       bleed current, windows recomputed with body effect, and code 0 in
       the stress bench.
     - On the schematic. The shield rule sizes the replica chain, the
       shield and the bleed so that the shield's source stays 0.1 V under
       the LV rating at code 0 and VSH lands in its window at every
       corner.
       test_lv_stack_top_ten_millivolts_either_side and
       test_bias_points_against_a_second_simulation in
       tests/test_sizing_rules.py cover it, the second against ngspice at
       every corner. On the schematic the fs bench prints the shield's
       source, VSH and the LV cascode's VDS at every corner, the dnl bench
       prints the shield's source at code 0 in all 200 runs, and the DNL
       and INL rows are met at ss_cold (doc/reports/schematic.rst, section
       4). The bleed sinks from VX beside the units, so the LV cascode
       carries it too. The stress bench runs code 0 through the bridge,
       and the three stress rows are met there at every corner of both
       kits (doc/reports/schematic.rst, section 3). The rows stay open
       until stim_core is laid out.
   * - 6
     - SKY130 regulator above its ceiling at ss_cold
     - medium
     - A common-source regulator at 1 uA puts VX at 0.66 V to 0.73 V,
       and the LV cascode then needs its gate at 1.48 V to 1.65 V against
       a ceiling of 1.47 V.
     - Weak-inversion regulator with a wide LV cascode, and the ceiling
       asserted in the sizing code.
     - Covered on the sizing. The regulator rule asserts the ceiling at
       every corner, and it binds at ss_cold on both kits.
       test_cascode_ceiling_ten_millivolts_either_side in
       tests/test_sizing_rules.py moves the ceiling 10 mV past and inside
       the cascode's gate at ss_cold, and
       test_bias_points_against_a_second_simulation checks VX and the
       cascode's gate against ngspice at every corner. The DNL and INL
       rows are met on the schematic at ss_cold on both kits
       (doc/reports/schematic.rst, section 3).
   * - 7
     - Noise guard lets NaN through
     - medium
     - A NaN contribution compares false against zero, and a low
       positive one passes, which are the two faces of the kit's noise
       trap with a fully-on nfet_g5v0d10v5.
     - Non-finite or negative contributions fail, and the bridge switch
       is held to 4kT gds within a factor of 2.
     - In part. mould_stim.analysis.noise fails a non-finite or negative
       contribution, a non-positive total and a contribution above the
       total, and ``make analysis`` runs it on every corner's noise.raw of
       both stim configurations. tests/test_analysis_noise.py covers a NaN,
       a negative and a low contribution, and holds two resistors' noise
       from ngspice to 4kT/R within 1e-3. The noise bench now measures the
       bottom switch NB's gds and its squared gain to the electrode over the
       band (an AC run of a test current across it), and the check holds
       NB's channel noise to 4kT gds times that gain within a factor of 2,
       with tests just inside and past both ends. On SG13G2 it holds (1.02
       to 1.09 over the corners). On SKY130 the kit's model gives NB a negative channel noise
       at every corner, the trap itself, and the check refuses those runs;
       the miss is listed in mould_stim/analysis/misses.toml and printed by
       ``make analysis`` (doc/reports/schematic.rst, section 5).
   * - 8
     - Weak-unit fault not drawable on SKY130
     - medium
     - A 2 um2 unit at 3 % is 0.5/4 um, and 40 % of 0.5 um is below the
       0.42 um minimum, so the fault crashes ngspice instead of failing
       DNL.
     - The SKY130 unit is at least 1.05 um wide.
     - In part. The DAC rule starts the unit's width at 1.05 um on SKY130,
       and test_sky130_unit_survives_the_weak_unit_fault in
       tests/test_sizing_rules.py holds 40 % of the sized width to the
       0.42 um minimum. The device sweep draws a 0.8/4.0 um nfet_01v8 and
       passes DRC, LVS and extraction with it (section 3). The fault
       itself, failing spec:dnl_low, comes with the DAC array's layout and
       is listed in signoff/pending.
   * - 9
     - Charge cross-check blind to solver error
     - medium
     - The .meas integral and the numpy integral agree within 0.04 fC at
       reltol 1e-3 and 1e-5, while the net charge itself moves by 4.6 fC
       between the two.
     - A code-1 rerun a decade tighter must agree within 20 fC.
     - ``make analysis`` recomputes every charge run with numpy against its
       .meas figures (within 1 fC plus 1e-6 of the anodic charge) and reruns
       the code-1 round at tt a decade tighter in reltol and at no more than
       1e-6 (1e-6 from the benches' 1e-3), at half the maximum step, whose
       net charge must agree within 20 fC (mould_stim.analysis.charge).
       tests/test_analysis_charge.py checks a hand-made pulse against both
       integrals, the tolerances either side, the reltol found in a deck
       either side of 1e-5, and the maximum step halved or missing. Rerun
       once at all five corners, the tighter runs moved the net charge by
       at most 0.38 fC on SKY130 and 0.28 fC on SG13G2, and the numpy and
       .meas charges agreed within 2.8 fC (doc/reports/schematic.rst,
       section 3).
   * - 10
     - Noise sets the unit area
     - medium
     - At 2 um2 per unit the output noise is about 273 nA, above the
       248 nA row, and the bias diode carries 96 % of the DAC's noise.
     - Units and bias diode of 8 um2 or more.
     - In part. The DAC rule sizes the unit and the bias diode from the
       fitted flicker-noise coefficient as well as from matching, and
       test_dac_unit_sigma_and_noise_by_hand in tests/test_sizing_rules.py
       recomputes the unit's sigma and the DAC's noise from the committed
       coefficient rows. The noise row is met on the schematic at all
       corners: 35 nA to 45 nA on SKY130 and 26 nA to 29 nA on SG13G2, the
       bias diode giving about 95 % on SKY130 (doc/reports/schematic.rst,
       section 3). The rules predicted 43 nA and 30 nA at the worst corner.

2 Cases from the second review
==============================

A second reading of the plan and the specification raised three more cases.
Each held for the plan as written. Each was run or worked as far as the
parts built so far allow, and its rule is given below for the part that
will carry it. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 40

   * - No.
     - Case
     - What was run
     - Rule and status
   * - 1
     - Full scale is never judged under mismatch
     - The bias diode's error scales all 31 units together, and DNL and
       INL are normalised to the measured step, so they cannot see it. The
       unit bench over 300 schematic samples at tt gives a unit-to-diode
       sigma of 3.40 % on SKY130 and 3.76 % on SG13G2 (doc/reports/unit.rst,
       section 4), so 2.40 % and 2.66 % per device. The DAC alone then
       spreads full scale by 2.44 % and 2.70 %, and the 5 % window is 2.05
       and 1.85 sigma, before the mirror input unit adds its own error.
     - Met on the schematic, and listed in signoff/pending under
       full_scale_mismatch until stim_core is laid out. Over 40 samples at
       each of the five corners full scale spans 242.7 uA to 254.3 uA on
       SKY130 and 241.8 uA to 255.9 uA on SG13G2 (doc/reports/schematic.rst,
       section 3). The sizing rules share a
       full-scale spread of 1.25 % sigma at every corner between the
       mirror and the DAC (doc/sizing.rst, section 4.1). A bias diode of
       3 x 3 units in series and parallel, the first rule for this case,
       missed the unit_ratio row by 2.8 % to 5.7 % on SKY130 and 5.8 % to
       18.7 % on SG13G2, because its channel-length modulation differs from
       a single unit's. The diode and the mirror input are therefore single
       units, and a 16 um unit length buys the matching.
   * - 2
     - Code and lengths are not held for a round
     - Writing code 1 during GAP of a code-31 round returns 1.6 nC against
       49.6 nC delivered, which leaves 97 % of the phase charge on the
       electrode. The testbench case runs it on bridge_ctrl.
     - Built. bridge_ctrl captures the code and the phase, gap and
       discharge lengths when a round leaves IDLE and holds them until it
       returns there. The proof shows the thermometer unchanged from the
       first anodic cycle to the end of the cathodic phase and equal anodic
       and cathodic on-times, the testbench writes code 1 during the gap of
       a code-31 round, and the planted bug that follows the code during
       the gap fails both.
   * - 3
     - The VSH replica leaves the LV cascode no VDS
     - The study deck doc/studies/vsh_replica.sp (``ngspice -b
       doc/studies/vsh_replica.sp``) stacks a 10/1 um nfet_g5v0d10v5 diode
       at 15.5 uA on a 0.55 V copy of VX at ss, -40 C, and draws 15.5 uA
       from an equal shield. VSH is 1.77 V, below the 2.2 V to 3.0 V
       window, and the LV cascode is left 3.9 mV of VDS. The hand value is
       0 V, because the shield and the replica drop the same VGS.
     - Met on the schematic. The fs bench prints the LV cascode's VDS at
       code 31, 0.46 V to 0.69 V on SKY130 and 0.27 V to 0.36 V on SG13G2,
       with the real LV cascode in stim_core (doc/reports/schematic.rst,
       section 4). The chain stands on a copy of the VX
       device and an LV NMOS allowance diode whose VGS clears the LV
       cascode's VDSAT by 50 mV at every corner; a replica of the LV
       cascode itself gave too little on SG13G2 at ff_hot, where its VGS
       fell 52 mV under its VDSAT. The window per corner and VSH are in
       doc/sizing.rst, section 5.

3 Cases from the third review
=============================

Measurements on a clean clone after the core's schematic landed raised four
more cases. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 40

   * - No.
     - Case
     - What was run
     - Rule and status
   * - 1
     - Check time over budget
     - A two-core run of ``.ci/run`` on a clean clone of commit 5712f2b,
       with the core-time table that CI prints
       (doc/reports/check_time.rst).
     - In part. The check is budgeted for two cores, and that run took
       23.6 minutes. The SG13G2 dnl runs still cost half of the old DC
       sweep, not a quarter. The loops and startup benches, added since,
       are not in that table.
   * - 2
     - Loop stability unmeasured
     - The loops bench breaks every loop of the core at its amplifier's
       output by Tian's method at all five corners and codes 1 and 31, and
       runs Middlebrook's double injection at the same breaks
       (doc/reports/schematic.rst, section 7).
     - Met on the schematic, held by the rows loop_phase_margin and
       loop_gain_margin: at least 85.0 degrees and 32.2 dB on SKY130 and
       71.6 degrees and 15.3 dB on SG13G2. The SG13G2 regulators gave 13 to
       24 degrees with their 1 pF Miller plate and now take 2 pF with a
       200 kOhm poly resistor in series, sized by the sizing code.
   * - 3
     - Start-up unproven
     - benches/startup.sp ramps both supplies from 0 V in 10 us in either
       order, code 31, anodic into RS, at all five corners.
     - Met on the schematic, held by the locked row startup: 249.3 uA to
       251.2 uA on SKY130 and 248.6 uA to 250.5 uA on SG13G2 100 us after
       the first ramp. After extraction it comes with stim_core's layout.
   * - 4
     - DC points not shown to be the circuit's own
     - The opcheck bench solves codes 1, 16 and 31 again from fresh
       operating points at every corner, run by ``make analysis``.
     - Built. The held currents agree with the fresh points and with the
       fs runs within 1e-3 LSB at every corner, without mismatch
       (doc/reports/schematic.rst, section 3).

4 Device sweep
==============

The primitive configurations prims_sky130 and prims_sg13g2 sign off one cell
per device of design/KIT/sweep.toml, routed to labelled tracks by the
library's grid router (doc/reports/route.rst). The sweep covers all four MOS kinds of each kit,
the HV ones included, at the minimum size, a long size, the core's sizes
(the mirror unit split into fingers, the bridge switches) and two or more
finger counts; on SG13G2 it holds the kit's PCells and the own drawn
devices side by side, and the pcell_match row compares four pairs of them
(doc/reports/devices.rst). Every cell passes drc, lvs and pex in ``signoff
run signoff/prims_KIT.toml``, and every SG13G2 cell also matches in the
kit's KLayout LVS deck (``make kit-lvs``). The 0.8/4.0 nfet is the weak
copy of the SKY130 unit.
