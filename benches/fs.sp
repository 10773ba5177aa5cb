* fs: electrode current and VDDL current at code 31, with the bias points of the review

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

* load: RS alone, returned through NB
VSENSE ea ers 0
RS ers eb 4.7k

* start of the operating point
.include nodeset_code31.inc
.control
op
let iout_ua = 1e6 * i(vsense)
let ivddl_ua = -1e6 * i(vddl)
print iout_ua ivddl_ua
* mirror input and output VSD
let vsd_in_v = v(vddh) - v(xdut.xmir.nin)
let vsd_out_v = v(vddh) - v(xdut.xmir.nout)
print vsd_in_v vsd_out_v
* bias diode VDS against VX and a unit's VDS
let vx_v = v(xdut.xdac.x)
let diode_vds_v = v(xdut.xdac.xarray.xbias.diode)
let unit_vds_v = v(xdut.xdac.xarray.xu0.tail)
let diode_unit_mv = 1000 * (diode_vds_v - unit_vds_v)
print vx_v diode_vds_v unit_vds_v diode_unit_mv
* shield source, VSH and the LV cascode's VDS
let shield_source_v = v(xdut.top)
let vsh_v = v(xdut.xmir.vsh)
let cascode_vds_v = v(xdut.top) - v(xdut.xdac.x)
print shield_source_v vsh_v cascode_vds_v
.endc
.end
