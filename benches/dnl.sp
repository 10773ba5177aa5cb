* dnl: DNL and INL at the electrode over codes 0 to 31 in one sweep

.param iref = 0.5u

* supplies and reference
VDDL vddl 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref {iref}

* thermometer code from the swept source: line k ramps from code k to k + 1.
* On SG13G2 a whole code at once moves a unit's 0.5 uA from the dump node to
* the output in one Newton solve, which fails and falls back to gmin stepping
* at every code (80 s a run); 32 sub-steps a code keep each solve small
* (12 s). SKY130, in the kit's HSPICE mode, needs gmin stepping at every
* point whatever the step, so it takes whole codes. Its VDDH of 4.5 V and
* more tells the kits apart.
.param substeps = {vddh > 4 ? 1 : 32}
VSUB nsub 0 {substeps}
VCODE code 0 0
BT0  t0  0 V = {vdd} * min(max(V(code) - 0, 0), 1)
BT1  t1  0 V = {vdd} * min(max(V(code) - 1, 0), 1)
BT2  t2  0 V = {vdd} * min(max(V(code) - 2, 0), 1)
BT3  t3  0 V = {vdd} * min(max(V(code) - 3, 0), 1)
BT4  t4  0 V = {vdd} * min(max(V(code) - 4, 0), 1)
BT5  t5  0 V = {vdd} * min(max(V(code) - 5, 0), 1)
BT6  t6  0 V = {vdd} * min(max(V(code) - 6, 0), 1)
BT7  t7  0 V = {vdd} * min(max(V(code) - 7, 0), 1)
BT8  t8  0 V = {vdd} * min(max(V(code) - 8, 0), 1)
BT9  t9  0 V = {vdd} * min(max(V(code) - 9, 0), 1)
BT10 t10 0 V = {vdd} * min(max(V(code) - 10, 0), 1)
BT11 t11 0 V = {vdd} * min(max(V(code) - 11, 0), 1)
BT12 t12 0 V = {vdd} * min(max(V(code) - 12, 0), 1)
BT13 t13 0 V = {vdd} * min(max(V(code) - 13, 0), 1)
BT14 t14 0 V = {vdd} * min(max(V(code) - 14, 0), 1)
BT15 t15 0 V = {vdd} * min(max(V(code) - 15, 0), 1)
BT16 t16 0 V = {vdd} * min(max(V(code) - 16, 0), 1)
BT17 t17 0 V = {vdd} * min(max(V(code) - 17, 0), 1)
BT18 t18 0 V = {vdd} * min(max(V(code) - 18, 0), 1)
BT19 t19 0 V = {vdd} * min(max(V(code) - 19, 0), 1)
BT20 t20 0 V = {vdd} * min(max(V(code) - 20, 0), 1)
BT21 t21 0 V = {vdd} * min(max(V(code) - 21, 0), 1)
BT22 t22 0 V = {vdd} * min(max(V(code) - 22, 0), 1)
BT23 t23 0 V = {vdd} * min(max(V(code) - 23, 0), 1)
BT24 t24 0 V = {vdd} * min(max(V(code) - 24, 0), 1)
BT25 t25 0 V = {vdd} * min(max(V(code) - 25, 0), 1)
BT26 t26 0 V = {vdd} * min(max(V(code) - 26, 0), 1)
BT27 t27 0 V = {vdd} * min(max(V(code) - 27, 0), 1)
BT28 t28 0 V = {vdd} * min(max(V(code) - 28, 0), 1)
BT29 t29 0 V = {vdd} * min(max(V(code) - 29, 0), 1)
BT30 t30 0 V = {vdd} * min(max(V(code) - 30, 0), 1)
* bridge held in the anodic phase: PA and NB closed
VON on 0 {vdd}
XDUT vddl vddh 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 on 0 0 on 0 ea eb stim_core

* load: RS alone, returned through NB
VSENSE ea ers 0
RS ers eb 4.7k

.control
set numdgt = 12
op
let step = 1 / v(nsub)
set substeps = "$&v(nsub)"
* whole codes fall back to gmin stepping at every point, so the first
* Newton attempt at each point is skipped there
if $substeps = 1
  option noopiter
end
dc VCODE 0 31 $&step
let isweep = i(vsense)
let top = v(xdut.top)
set sweep = $curplot

* the 32 whole codes
setplot new
let code = vector(32)
let iout = vector(32)
let k = 0
while k < 32
  let index = $substeps * k
  let iout[k] = {$sweep}.isweep[index]
  let k = k + 1
end
write dnl.raw code iout

* end-point LSB and DNL
let lsb = (iout[31] - iout[0]) / 31
let dnl = (iout[1,31] - iout[0,30]) / lsb - 1
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)

* INL against the least-squares line
let slope = mean((code - mean(code)) * (iout - mean(iout))) / mean((code - mean(code)) ^ 2)
let fit = mean(iout) + slope * (code - mean(code))
let inl = (iout - fit) / slope
let inl_max_lsb = vecmax(inl)
let inl_min_lsb = vecmin(inl)
print dnl_max_lsb dnl_min_lsb inl_max_lsb inl_min_lsb

* LSB at the electrode and the shield source at code 0
let lsb_na = 1e9 * lsb
let shield_source_code0_v = {$sweep}.top[0]
print lsb_na shield_source_code0_v
.endc
.end
