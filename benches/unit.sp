* unit: DAC unit current against the bias diode current, drains at VX

.param vx = 0.45
.param iref = 0.5u

* supplies and reference
VDDL vddl 0 {vdd}
IREF 0 xdm {iref}
VXD  xdm xd 0

* ideal stand-in for the replica regulated cascode: drives VB until XD sits at VX
BREG vb 0 V = {vdd} * (0.5 + 0.5 * tanh(2000 * (V(xd) - {vx})))

XBIAS vb xd vddl 0 dac_bias

* one unit steered to the output, one to the dump node
VON  on  0 {vx}
VOFF off 0 {vx}
VXR  vxr 0 {vx}
XON  on  vddl vb vddl 0 dac_unit
XOFF off 0    vb vddl 0 dac_unit

.control
op
let ibias = i(vxd)
let ion = -i(von)
let ioff = abs(i(voff))
let err_pct = 100 * (ion / ibias - 1)
let off_pct = 100 * ioff / ibias
let vb_v = v(vb)
let xd_err_mv = 1000 * (v(xd) - v(vxr))
print err_pct off_pct vb_v xd_err_mv
.endc
.end
