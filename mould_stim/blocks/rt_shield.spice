* rt_shield: a shielded net from M5's gate up to M6's drain, across N1 to N3
.subckt rt_shield SIG N1 N2 N3 D VSS
XA1 D   N1  VSS VSS ${nfet_lv} ${unit}
XA2 D   N2  VSS VSS ${nfet_lv} ${unit}
XA3 D   N3  VSS VSS ${nfet_lv} ${unit}
XM5 D   SIG VSS VSS ${nfet_lv} ${unit}
XB1 D   N1  VSS VSS ${nfet_lv} ${unit}
XB2 D   N2  VSS VSS ${nfet_lv} ${unit}
XB3 D   N3  VSS VSS ${nfet_lv} ${unit}
XM6 SIG VSS VSS VSS ${nfet_lv} ${unit}
.ends rt_shield
