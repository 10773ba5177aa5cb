# ----------------------------------------------------------------------------
# kits/sg13g2.py    IHP SG13G2 (ihp-sg13g2) description
# ----------------------------------------------------------------------------

from . import Kit

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "nSD":          (7, 0),
    "pSD":          (14, 0),
    "NWell":        (31, 0),
    "PWell":        (46, 0),
    "ThickGateOx":  (44, 0),
    "HeatTrans":    (51, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.label": (8, 25),
    "Via1":         (19, 0),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.label": (10, 25),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Metal3.pin":   (30, 2),
    "Metal3.label": (30, 25),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Via4":         (66, 0),
    "Metal5":       (67, 0),
    "MIM":          (36, 0),
    "Vmim":         (129, 0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "TEXT":         (63, 0),
    "prBoundary":   (189, 4),
}

# ============================================================================
# Rules the generators use, um
# ============================================================================

RULES = {
    "Act.width":                0.15,       # Act.a
    "Act.space":                0.21,       # Act.b
    "Gat.width":                0.13,       # Gat.a
    "Gat.space":                0.18,       # Gat.b
    "Cnt.size":                 0.16,       # Cnt.a
    "Cnt.space":                0.18,       # Cnt.b
    "Via1.size":                0.19,
    "Via1.space":               0.22,
    "Via2.size":                0.19,
    "Via2.space":               0.22,
    "Gat.activ_space":          0.07,       # Gat.d
    "Gat.endcap":               0.18,       # Gat.c
    "Cnt.activ_enclosure":      0.07,       # Cnt.c
    "Cnt.gate_enclosure":       0.07,       # Cnt.d
    "Cnt.gate_activ_space":     0.14,       # Cnt.e
    "Cnt.gate_space":           0.11,       # Cnt.f
    "pSD.width":                0.31,       # pSD.a
    "pSD.enclosure":            0.03,       # pSD.c1
    "pSD.nwell_enclosure":      0.18,       # pSD.c
    "pSD.nactiv_space":         0.18,       # pSD.d
    "pSD.nwell_nactiv_space":   0.03,       # pSD.d1
    "pSD.pgate_enclosure":      0.30,       # pSD.i
    "pSD.hv_pgate_enclosure":   0.40,       # pSD.i1, PFET gate inside ThickGateOx
    "pSD.ngate_space":          0.30,       # pSD.j
    "pSD.hv_ngate_space":       0.40,       # pSD.j1, NFET gate inside ThickGateOx
    "NW.width":                 0.62,       # NW.a
    "NW.pactiv_enclosure":      0.31,       # NW.c
    "NW.nactiv_space":          0.31,       # NW.d
    "NW.tie_enclosure":         0.24,       # NW.e
    "NW.ptie_space":            0.24,       # NW.f
    "NW.hv_pactiv_enclosure":   0.62,       # NW.c1, P+Activ inside ThickGateOx
    "NW.hv_tie_enclosure":      0.62,       # NW.e1, N+Activ tie inside ThickGateOx
    "TGO.activ_extension":      0.27,       # TGO.a
    "TGO.gate_extension":       0.34,       # TGO.c
    "LU.tie_distance":          20.0,       # LU.a, LU.b
    # cuts and metals: enclosure below and above, on the sides and ends
    "Via1.enc_below":           0.01,
    "Via1.enc_below_end":       0.05,
    "Via1.enc_above":           0.005,
    "Via1.enc_above_end":       0.05,
    "Via2.enc_below":           0.005,
    "Via2.enc_below_end":       0.05,
    "Via2.enc_above":           0.005,
    "Via2.enc_above_end":       0.05,
    "Metal1.width":             0.16,
    "Metal1.space":             0.18,
    "Metal1.area":              0.09,
    "Metal2.width":             0.20,
    "Metal2.space":             0.21,
    "Metal2.area":              0.144,
    "Metal3.width":             0.20,
    "Metal3.space":             0.21,
    "Metal3.area":              0.144,
    # device rows
    "row.gap":                  0.40,
    "nfet_lv.wmin":             0.15,       # Act.a, SG13_dev nmos minW
    "nfet_lv.lmin":             0.13,       # Gat.a1
    "nfet_lv.lmax":             20.0,       # held to the SKY130 models' longest bin
    "nfet_lv.finger_max":       20.0,       # own limit, the kit sets none
    "pfet_lv.wmin":             0.15,       # Act.a, SG13_dev pmos minW
    "pfet_lv.lmin":             0.13,       # Gat.a2
    "pfet_lv.finger_max":       20.0,       # own limit, the kit sets none
    "nfet_hv.wmin":             0.30,       # SG13_dev nmosHV minW
    "nfet_hv.lmin":             0.45,       # Gat.a3
    "nfet_hv.finger_max":       20.0,       # own limit, the kit sets none
    "pfet_hv.wmin":             0.30,       # SG13_dev pmosHV minW
    "pfet_hv.lmin":             0.40,       # Gat.a4
    "pfet_hv.finger_max":       20.0,       # own limit, the kit sets none
    "mim.density_ff_um2":       1.5,        # cap_carea of the kit's models
    "mim.fringe_ff_um":         0.04,       # CJSW of the kit's cap_cmim model, per um of edge
    "mim.wmin":                 1.14,
    "mim.wmax":                 30.0,       # largest single plate the generators draw
    "res_poly.sheet_ohm":       260.0,      # rppd, res_typ of the kit's models
    "res_poly.wmin":            0.5,
    "res_poly.width_bias":      0.006,      # weff - w of the kit's subcircuit
    "res_poly.model_width":     0.006,      # the model's xw, added to weff again
    "res_poly.end_ohm_um":      35.0,       # each end's contact, over w
    "res_poly.bend_kappa":      1.85,       # a bend adds 2 weff / kappa + bend_space
    "res_poly.bend_space":      0.18,
    "res_poly.strip_max":       40.0,       # longest strip the generators draw
    # guard rings
    "pSD.space":                0.31,       # pSD.b
    "Cnt.psd_space":            0.09,       # Cnt.g1, pSD to Cont on N+Activ
    "Cnt.metal1_endcap":        0.05,       # M1.c1
    # upper cuts and metals
    "Via3.size":                0.19,       # V3.a
    "Via3.space":               0.22,       # V3.b
    "Via3.enc_below":           0.005,      # V3.c
    "Via3.enc_below_end":       0.05,       # V3.c1
    "Via3.enc_above":           0.005,      # M4.c
    "Via3.enc_above_end":       0.05,       # M4.c1
    "Via4.size":                0.19,       # V4.a
    "Via4.space":               0.22,       # V4.b
    "Via4.enc_below":           0.005,      # V4.c
    "Via4.enc_below_end":       0.05,       # V4.c1
    "Via4.enc_above":           0.005,      # M5.c
    "Via4.enc_above_end":       0.05,       # M5.c1
    "Metal4.width":             0.20,       # M4.a
    "Metal4.space":             0.21,       # M4.b
    "Metal4.area":              0.144,      # M4.d
    "Metal5.width":             0.20,       # M5.a
    "Metal5.space":             0.21,       # M5.b
    "Metal5.wide_space":        0.24,       # M5.e
    "Metal5.area":              0.144,      # M5.d
    "TopVia1.size":             0.42,       # TV1.a
    "TopVia1.space":            0.42,       # TV1.b
    "TopVia1.enc_below":        0.10,       # TV1.c
    "TopVia1.enc_above":        0.42,       # TV1.d
    "TopMetal1.width":          1.64,       # TM1.a
    "TopMetal1.space":          1.64,       # TM1.b
    # MiM capacitor
    "MIM.width":                1.14,       # MIM.a
    "MIM.space":                0.60,       # MIM.b
    "MIM.metal5_enclosure":     0.60,       # MIM.c
    "MIM.via_enclosure":        0.36,       # MIM.d, Vmim as TopVia1
    "MIM.topmetal1_space":      0.60,       # MIM.e
    "MIM.area":                 1.30,       # MIM.f
    "MIM.via4_space":           0.81,       # MIM.i of the kit's Magic rules
    "MIM.topvia1_space":        1.17,       # Magic's MIM.c + MIM.d + M5.b
    "Vmim.size":                0.42,       # TV1.a, as SG13_dev cmim draws it
    "Vmim.space":               0.84,       # SG13_dev cmim
    "Vmim.topmetal1_enclosure": 0.42,       # TV1.d, as SG13_dev cmim draws it
}

# ============================================================================
# Kit
# ============================================================================

KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    pdk="ihp-sg13g2",
    technology="sg13g2",
    grid=0.005,
    dbu=0.001,
    layers=LAYERS,
    labels={"Metal1": "Metal1.label", "Metal2": "Metal2.label",
            "Metal3": "Metal3.label"},
    pins={"Metal1": "Metal1.pin", "Metal2": "Metal2.pin",
          "Metal3": "Metal3.pin"},
    metals=("Metal1", "Metal2", "Metal3"),
    vias={("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"},
    rules=RULES,
    devices={
        "nfet_lv": "sg13_lv_nmos",
        "pfet_lv": "sg13_lv_pmos",
        "nfet_hv": "sg13_hv_nmos",
        "pfet_hv": "sg13_hv_pmos",
        "mim":     "cap_cmim",
        "res_poly": "rppd",
    },
    supplies={"vddl": 1.20, "vddh": 3.30},
)
