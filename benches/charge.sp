* charge: net charge through EA over one biphasic round at {code}

.param iref = 0.5u

* supplies and reference
VDDL vddl 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref {iref}

* controller inputs: 1 MHz clock rising at 0.5 us and every 1 us after,
* reset released at 1.9 us, start seen by the edge at 20.5 us, which leaves
* the DAC and mirror 18 us to settle into the dump path at the code.
* The clock steps up 1 ps ahead of each corner of VTICK, whose breakpoint
* puts a time point there, so the adc_bridge sees every edge at its exact
* time. Ramps cost four breakpoints a cycle, and a digital d_osc clock failed
* on rejected steps ("time reversal" in the Icarus shim). The clock is high
* for a quarter cycle, so that no step up to 750 ns can pass over the low part.
VTICK tick  0 pwl(0 0 1u 1) r = 0 td = 0.5u
BCLK  clk   0 V = ((time - 0.5u + 1p) / 1u - floor((time - 0.5u + 1p) / 1u)) < 0.25 ? 1 : 0
VRST  rst   0 pwl(0 0 1.9u 0 1.901u 1)
VGO   go    0 pwl(0 0 19.9u 0 19.901u 1 20.9u 1 20.901u 0)
VHI   hi    0 1
VLO   lo    0 0
VC4   c4    0 {floor(code / 16) - 2 * floor(code / 32)}
VC3   c3    0 {floor(code / 8) - 2 * floor(code / 16)}
VC2   c2    0 {floor(code / 4) - 2 * floor(code / 8)}
VC1   c1    0 {floor(code / 2) - 2 * floor(code / 4)}
VC0   c0    0 {code - 2 * floor(code / 2)}
.model logic_in adc_bridge(in_low = 0.5 in_high = 0.5)
AIN [clk rst go c4 c3 c2 c1 c0 hi lo] [dclk drst dgo dc4 dc3 dc2 dc1 dc0 dhi dlo] logic_in

* XSPICE lets a code model's input move 0.1 V an iteration, which cost every
* clock step eight Newton iterations. These inputs are ideal sources.
.option convabsstep = 10

* the state machine, compiled from rtl/bridge_ctrl.v; lengths 200, 100 and
* no discharge, MSB first
.model ctrl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/bridge_ctrl.vvp"]
ACTRL [dclk drst dgo dc4 dc3 dc2 dc1 dc0
+      dhi dhi dlo dlo dhi dlo dlo dlo
+      dlo dhi dhi dlo dlo dhi dlo dlo
+      dlo dlo dlo dlo dlo dlo dlo dlo]
+     [dpa dpb dna dnb ddump
+      dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+      dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dbusy] ctrl

* VDDL logic levels into the core
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
AOUT [dpa dpb dna dnb ddump
+     dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+     dt16 dt17 dt18 dt19 dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dt30]
+    [pa pb na nb dctrl
+     t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30] logic_out

* The controller's outputs read 0 until its first clock edge, which would
* leave the mirror with no path in the operating point; DUMP is held closed
* for that first half cycle, as the reset holds it.
BDUMP dump 0 V = max(V(dctrl), (time < 0.6u) ? {vdd} : 0)

XDUT vddl vddh 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 pa pb na nb dump ea eb stim_core

* electrode, discharged at the start
VSENSE ea  ers 0
RS     ers cdl 4.7k
CDL    cdl eb  330n
RCT    cdl eb  40meg
.ic v(ea) = 0 v(eb) = 0 v(cdl) = 0

.control
set numdgt = 12
tran 20n 570.5u 0 500n
* anodic 20.5 us to 220.5 us, gap to 320.5 us, cathodic to 520.5 us, rest
* DUMP first opens a cycle into the round; a controller that did not load
* leaves no such edge, and the failed measure voids the run
meas tran anodic_start when v(dump) = 0.5 fall = 1 from = 1u
meas tran q_anodic integ i(vsense) from = 0 to = 270.5u
meas tran q_net integ i(vsense) from = 0 to = 570.5u
let t_split_us = 270.5
let t_end_us = 570.5
let anodic_start_us = 1e6 * anodic_start
let q_anodic_pc = 1e12 * q_anodic
let q_net_fc = 1e15 * q_net
let imbalance_pct = 100 * q_net / q_anodic
print anodic_start_us t_split_us t_end_us q_anodic_pc q_net_fc imbalance_pct
write charge.raw i(vsense)
.endc
.end
