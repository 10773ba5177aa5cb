* warm_start_sky130: DC sweep of a source that changes nothing, through the ICB line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param vddh = 5.0

* supplies and the bias of the unit copies
VDDL  vddl 0 {vdd}
VDDH  vddh 0 {vddh}
VB    vb   0 0.8087

* ICB line of stim_bias: eleven unit copies under an HV cascode into the
* HV PMOS diode of the mirror's cascode bias
XSCB  scb  vb   0    0    sky130_fd_pr__nfet_01v8 w=1.05 l=16 nf=1 m=11
XSCBC icb  vddl scb  0    sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 m=11
XCB   icb  icb  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4.05 l=4 nf=1

* a source that no element uses
VNONE none 0 0
RNONE none 0 1k

.control
option num_threads = 1
dc VNONE 0 0.004 0.0005
rusage totiter
print v(icb) v(scb)
.endc
.end
