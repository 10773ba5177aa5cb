* pcellmatch: own drawn devices against SG13_dev PCells of the same size

* supplies and gate drives, every device in saturation
VDL  vdl  0 {vdd}
VDH  vdh  0 {vddh}
VGL  vgl  0 0.8
VGH  vgh  0 1.5
VGLP vglp 0 {vdd - 0.8}
VGHP vghp 0 {vddh - 1.5}

* pairs at sizes the core uses, each drain through its own sense source
VNLP vdl  dnlp 0
XNLP dnlp vgl  0    0    mos_nfet_lv_w2p05_l16
VNLO vdl  dnlo 0
XNLO dnlo vgl  0    0    mos_nfet_lv_own_w2p05_l16
VPLP dplp 0    0
XPLP dplp vglp vdl  vdl  mos_pfet_lv_w4_l1
VPLO dplo 0    0
XPLO dplo vglp vdl  vdl  mos_pfet_lv_own_w4_l1
VNHP vdh  dnhp 0
XNHP dnhp vgh  0    0    mos_nfet_hv_w10_l1
VNHO vdh  dnho 0
XNHO dnho vgh  0    0    mos_nfet_hv_own_w10_l1
VPHP dphp 0    0
XPHP dphp vghp vdh  vdh  mos_pfet_hv_w16p5_l1
VPHO dpho 0    0
XPHO dpho vghp vdh  vdh  mos_pfet_hv_own_w16p5_l1

* cmim pair at the overshoot plate, bottom plates driven, each top plate sensed
VCB  cbot  0 dc 0 ac 1
VCO  ctopo 0 0
XCO  ctopo cbot mim_w26_l26
VCP  ctopp 0 0
XCP  ctopp cbot mim_pcell_w26_l26

.control
set numdgt = 12
op
let err_nfet_lv_pct = 100 * (i(vnlo) / i(vnlp) - 1)
let err_pfet_lv_pct = 100 * (i(vplo) / i(vplp) - 1)
let err_nfet_hv_pct = 100 * (i(vnho) / i(vnhp) - 1)
let err_pfet_hv_pct = 100 * (i(vpho) / i(vphp) - 1)
print err_nfet_lv_pct err_pfet_lv_pct err_nfet_hv_pct err_pfet_hv_pct

* the pair furthest from its PCell, sign kept
let id_err_pct = err_nfet_lv_pct
if abs(err_pfet_lv_pct) > abs(id_err_pct)
  let id_err_pct = err_pfet_lv_pct
end
if abs(err_nfet_hv_pct) > abs(id_err_pct)
  let id_err_pct = err_nfet_hv_pct
end
if abs(err_pfet_hv_pct) > abs(id_err_pct)
  let id_err_pct = err_pfet_hv_pct
end
print id_err_pct

* capacitance of the own cmim against the PCell's
ac lin 1 100k 100k
let cap_err_pct = 100 * (mag(i(vco)) / mag(i(vcp)) - 1)
print cap_err_pct
.endc
.end
