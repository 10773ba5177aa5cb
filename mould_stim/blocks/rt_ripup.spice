* rt_ripup: four devices whose net VSS routes only after one rip-up
.subckt rt_ripup X Y Z W VSS
XM1 Z W Y   VSS ${nfet_lv} ${unit}
XM2 X VSS Y VSS ${nfet_lv} ${unit}
XM3 Y W X   VSS ${nfet_lv} ${unit}
XM4 Y Z X   VSS ${nfet_lv} ${unit}
.ends rt_ripup
