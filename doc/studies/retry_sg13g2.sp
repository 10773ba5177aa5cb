* retry_sg13g2: a failed Newton solve in a transient is not recovered on SG13G2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/sg13g2/stim_bias.spice
.include ../../cells/sg13g2/dac_unit.spice
.include ../../cells/sg13g2/dac_bias.spice
.include ../../cells/sg13g2/dac_array.spice
.include ../../cells/sg13g2/dac_regulator.spice
.include ../../cells/sg13g2/dac.spice
.include ../../cells/sg13g2/mirror.spice
.include ../../cells/sg13g2/shifter.spice
.include ../../cells/sg13g2/bridge.spice
.include ../../cells/sg13g2/stim_core.spice
.temp 27
.param vdd = 1.2
.param vddh = 3.3
.param iref = 0.5u

* supplies and reference
VDDL  vddl 0 {vdd}
VDDH  vddh 0 {vddh}
IREF  0 iref {iref}

* one code more every 80 us, stepped 1 ps before the breakpoint that VTICK
* puts there, so that the time point on the breakpoint takes a whole code
* in one solve
VTICK tick 0 PWL(0 0 80u 1) r = 0
BCODE code 0 V = floor((time + 1p) / 80u)
BT0  t0   0 V = {vdd} * min(max(V(code) - 0, 0), 1)
BT1  t1   0 V = {vdd} * min(max(V(code) - 1, 0), 1)
BT2  t2   0 V = {vdd} * min(max(V(code) - 2, 0), 1)
BT3  t3   0 V = {vdd} * min(max(V(code) - 3, 0), 1)
BT4  t4   0 V = {vdd} * min(max(V(code) - 4, 0), 1)
BT5  t5   0 V = {vdd} * min(max(V(code) - 5, 0), 1)
BT6  t6   0 V = {vdd} * min(max(V(code) - 6, 0), 1)
BT7  t7   0 V = {vdd} * min(max(V(code) - 7, 0), 1)
BT8  t8   0 V = {vdd} * min(max(V(code) - 8, 0), 1)
BT9  t9   0 V = {vdd} * min(max(V(code) - 9, 0), 1)
BT10 t10  0 V = {vdd} * min(max(V(code) - 10, 0), 1)
BT11 t11  0 V = {vdd} * min(max(V(code) - 11, 0), 1)
BT12 t12  0 V = {vdd} * min(max(V(code) - 12, 0), 1)
BT13 t13  0 V = {vdd} * min(max(V(code) - 13, 0), 1)
BT14 t14  0 V = {vdd} * min(max(V(code) - 14, 0), 1)
BT15 t15  0 V = {vdd} * min(max(V(code) - 15, 0), 1)
BT16 t16  0 V = {vdd} * min(max(V(code) - 16, 0), 1)
BT17 t17  0 V = {vdd} * min(max(V(code) - 17, 0), 1)
BT18 t18  0 V = {vdd} * min(max(V(code) - 18, 0), 1)
BT19 t19  0 V = {vdd} * min(max(V(code) - 19, 0), 1)
BT20 t20  0 V = {vdd} * min(max(V(code) - 20, 0), 1)
BT21 t21  0 V = {vdd} * min(max(V(code) - 21, 0), 1)
BT22 t22  0 V = {vdd} * min(max(V(code) - 22, 0), 1)
BT23 t23  0 V = {vdd} * min(max(V(code) - 23, 0), 1)
BT24 t24  0 V = {vdd} * min(max(V(code) - 24, 0), 1)
BT25 t25  0 V = {vdd} * min(max(V(code) - 25, 0), 1)
BT26 t26  0 V = {vdd} * min(max(V(code) - 26, 0), 1)
BT27 t27  0 V = {vdd} * min(max(V(code) - 27, 0), 1)
BT28 t28  0 V = {vdd} * min(max(V(code) - 28, 0), 1)
BT29 t29  0 V = {vdd} * min(max(V(code) - 29, 0), 1)
BT30 t30  0 V = {vdd} * min(max(V(code) - 30, 0), 1)

* bridge held in the anodic phase, RS alone returned through NB, and the
* dnl bench's start
VON   on 0 {vdd}
XDUT  vddl vddh 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 on 0 0 on 0 ea eb stim_core
VSENSE ea ers 0
RS    ers eb 4.7k
.include ../../benches/nodeset_code0.inc

.control
option num_threads = 1
option method = gear maxord = 1 trtol = 50
tran 1n 400u 0 10u
* the code at the last accepted point, which every retry after it shares
let last = length(time) - 1
let reached_us = 1e6 * time[last]
let code_reached = v(code)[last]
print reached_us code_reached
rusage traniter tranpoints
.endc
.end
