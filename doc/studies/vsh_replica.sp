* vsh_replica: VSH chain stacked on a copy of VX against the shield at code 31
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option num_threads=1
.param vx = 0.55
.param ish = 15.5u

* replica: HV NMOS diode at the shield's density, source on a copy of VX
VXR   vxr 0 {vx}
IREP  vdd_h vsh {ish}
XREP  vsh vsh vxr 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
VDDH  vdd_h 0 4.5

* shield at code 31: 15.5 uA drawn out of its source by the LV stack
XSH   vdd_h vsh src 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
ISINK src 0 {ish}

.control
op
let vsh_v = v(vsh)
let shield_source_v = v(src)
let lv_cascode_vds_v = v(src) - v(vxr)
print vsh_v shield_source_v lv_cascode_vds_v
.endc
.end
