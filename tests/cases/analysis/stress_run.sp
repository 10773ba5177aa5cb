* stress_run: the stress case's netlist as a run deck holds it
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include stress_cells.spice
.param vddh=5.0
VH vddh 0 {vddh}
XDUT ea eb vddh 0 g driver
CEA ea 0 1p

.control
tran 0.5u 100u
write stress.raw
.endc
.end
