* drop: smallest VDDH - V(EA) at code 31 that keeps the current within 1 %

.param iref = 0.5u

* supplies and reference
VDDL vddl 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref {iref}

* every thermometer line high
VT t 0 {vdd}
* bridge held in the anodic phase: PA and NB closed
VON on 0 {vdd}
XDUT vddl vddh 0 iref t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t on 0 0 on 0 ea eb stim_core

* a swept source in place of the load, returned through NB
VLOAD ea eb 0

.control
set numdgt = 12
op
let top = v(vddh)
set vtop = "$&top"
dc VLOAD 0.1 $vtop 0.05
let iload = i(vload)
let ilow = iload[0]
let floor = 0.99 * ilow
meas dc vea_edge find v(ea) when iload = $&floor fall = 1
let vdrop_v = $vtop - vea_edge
let ilow_ua = 1e6 * ilow
print vdrop_v ilow_ua
.endc
.end
