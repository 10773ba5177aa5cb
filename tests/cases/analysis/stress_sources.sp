* stress_sources: the stress case's nets driven by PWL sources, in its hierarchy
*
* xdut.xsw.xn sees ea - g = 1.45 - (-0.5) = 1.95 V at 40 us, every other LV
* pair stays at or below 1.45 V; xdut.xh sees g - vddh = 5.5 V at 40 us and
* ea - vddh = 5 V at 0

.subckt switch IN OUT G VSS
VMID mid VSS 0.7
.ends switch

.subckt driver EA EB VDDH VSS G
XSW EA EB G VSS switch
VGL gl VSS PWL(0 0 20u 0 30u 3.3 50u 3.3 60u 0)
.ends driver

VEA ea 0 PWL(0 0 20u 0 40u 1.45 60u 0)
VEB eb 0 0.2
VH vddh 0 5
VG g 0 PWL(0 0 20u 0 40u -0.5 60u 0)
XDUT ea eb vddh 0 g driver

.control
set num_threads=1
tran 0.5u 100u
write stress.raw
.endc
.end
