* stress_cells: a switch inside a driver, SKY130 device names

* two LV devices in series, one written over two lines
.subckt switch IN OUT G VSS
XN IN G mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP mid G OUT VSS sky130_fd_pr__nfet_01v8
+ w = 1 l = 0.15 m=2
CMID mid VSS 1f
.ends switch

* an HV pull-up and pull-down around the switch
.subckt driver EA EB VDDH VSS G
XSW EA EB G VSS switch
XH EA G VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XL EB gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
RGL G gl 1k
.ends driver
