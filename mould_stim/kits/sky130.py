# ----------------------------------------------------------------------------
# kits/sky130.py    SkyWater SKY130 (sky130A) description
# ----------------------------------------------------------------------------

from . import Kit

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "nwell":     (64, 20),
    "dnwell":    (64, 18),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "npc":       (95, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "hvi":       (75, 20),
    "hvntm":     (125, 20),
    "li1":       (67, 20),
    "li1.label": (67, 5),
    "li1.pin":   (67, 16),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "met1.label": (68, 5),
    "met1.pin":  (68, 16),
    "via":       (68, 44),
    "met2":      (69, 20),
    "met2.label": (69, 5),
    "met2.pin":  (69, 16),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "met3.label": (70, 5),
    "met3.pin":  (70, 16),
    "via3":      (70, 44),
    "met4":      (71, 20),
    "capm":      (89, 44),
    "areaid.sub": (81, 53),
    "boundary":  (235, 4),
}

# ============================================================================
# Rules the generators use, um
# ============================================================================

RULES = {
    "poly.width":               0.15,
    "poly.space":               0.21,
    "diff.width":               0.15,
    "diff.space":               0.27,
    "li1.width":                0.17,
    "li1.space":                0.17,
    "met1.width":               0.14,
    "met1.space":               0.14,
    "met2.width":               0.14,
    "met2.space":               0.14,
    "licon.size":               0.17,
    "licon.space":              0.17,
    "mcon.size":                0.17,
    "mcon.space":               0.19,
    "via.size":                 0.15,
    "via.space":                0.17,
    # device construction
    "poly.endcap":              0.13,
    "poly.diff_space":          0.075,
    "diff.poly_extension":      0.25,
    "tap.width":                0.15,
    "tap.diff_space":           0.27,
    "licon.diff_enclosure":     0.04,
    "licon.diff_end":           0.06,
    "licon.tap_end":            0.12,
    "licon.gate_space":         0.055,
    "licon.poly_enclosure":     0.05,
    "licon.poly_end":           0.08,
    "licon.poly_ndiff_space":   0.19,
    "licon.poly_pdiff_space":   0.235,
    "npc.licon_enclosure":      0.10,
    "npc.diff_space":           0.09,
    "li1.licon_end":            0.08,
    "li1.area":                 0.0561,
    "met1.area":                0.083,
    "implant.enclosure":        0.125,
    "implant.width":            0.38,
    "implant.space":            0.38,
    "nwell.width":              0.84,
    "nwell.space":              1.27,
    "nwell.pdiff_enclosure":    0.18,
    "nwell.ntap_enclosure":     0.18,
    "nwell.ndiff_space":        0.34,
    "nwell.ptap_space":         0.13,
    "nwell.stack_margin":       0.08,
    # thick-oxide devices
    "tap.hv_ndiff_space":       0.37,       # diff/tap.15b
    "tap.reach":                15.0,       # LU.2, LU.3
    "nwell.hv_pdiff_enclosure": 0.33,       # diff/tap.17
    "nwell.hv_ntap_enclosure":  0.33,       # diff/tap.19
    "hvi.width":                0.60,       # hvi.1
    "hvi.diff_enclosure":       0.18,       # diff/tap.22
    "hvntm.width":              0.70,       # hvntm.1
    "hvntm.diff_enclosure":     0.185,      # hvntm.3
    "hvntm.tap_space":          0.185,      # hvntm.6a
    # cuts: enclosure below and above, on the sides and ends
    "mcon.enc_below":           0.0,
    "mcon.enc_below_end":       0.0,
    "mcon.enc_above":           0.03,
    "mcon.enc_above_end":       0.06,
    "via.enc_below":            0.055,
    "via.enc_below_end":        0.085,
    "via.enc_above":            0.055,
    "via.enc_above_end":        0.085,
    "via2.size":                0.20,
    "via2.space":               0.20,
    "via2.enc_below":           0.04,
    "via2.enc_below_end":       0.085,
    "via2.enc_above":           0.065,
    "via2.enc_above_end":       0.065,
    "met2.area":                0.0676,
    "met3.width":               0.30,
    "met3.space":               0.30,
    "met3.area":                0.24,
    # device rows
    "row.gap":                  0.40,
    "nfet_lv.wmin":             0.42,
    "nfet_lv.lmin":             0.15,
    "nfet_lv.lmax":             20.0,       # longest channel the models bin
    "nfet_lv.finger_max":       20.0,       # own limit, the kit sets none
    "pfet_lv.wmin":             0.42,
    "pfet_lv.lmin":             0.15,
    "pfet_lv.finger_max":       20.0,       # own limit, the kit sets none
    "nfet_hv.wmin":             0.42,
    "nfet_hv.lmin":             0.50,       # poly.13
    "nfet_hv.finger_max":       20.0,       # widest bin of the 5 V models
    "pfet_hv.wmin":             0.42,
    "pfet_hv.lmin":             0.50,       # poly.13
    "pfet_hv.finger_max":       20.0,       # widest bin of the 5 V models
    "mim.density_ff_um2":       2.0,        # sw_cap_mim_ca of the kit's models
    "mim.fringe_ff_um":         0.19,       # cpmimc of the kit's models, per um of edge
    "mim.wmin":                 1.0,
    "mim.wmax":                 30.0,       # largest single plate the generators draw
    # MiM capacitor on met3, top plate on met4
    "via3.size":                0.20,       # via3.1
    "via3.space":               0.20,       # via3.2
    "via3.enc_below":           0.06,       # via3.4
    "via3.enc_below_end":       0.09,       # via3.5
    "via3.enc_above":           0.065,      # met4.3
    "via3.enc_above_end":       0.065,      # met4.3
    "met4.width":               0.30,       # met4.1
    "met4.space":               0.30,       # met4.2
    "met4.area":                0.24,       # met4.4a
    "capm.width":               1.0,        # capm.1
    "capm.space":               0.84,       # capm.2a
    "capm.plate_space":         1.2,        # capm.2b, bottom plate to met3 of another net
    "capm.met3_enclosure":      0.14,       # capm.3
    "capm.via3_enclosure":      0.14,       # capm.4
    "capm.via3_space":          0.14,       # capm.5
    "capm.via2_space":          0.14,       # capm.8
    "capm.met3_space":          1.34,       # capm.11 as Magic checks it, the deck asks 0.5
    # guard rings
    "poly.tap_space":           0.055,      # poly.5
}

# ============================================================================
# Kit
# ============================================================================

KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    pdk="sky130A",
    technology="sky130A",
    grid=0.005,
    dbu=0.001,
    layers=LAYERS,
    labels={"li1": "li1.label", "met1": "met1.label", "met2": "met2.label",
            "met3": "met3.label"},
    pins={"li1": "li1.pin", "met1": "met1.pin", "met2": "met2.pin",
          "met3": "met3.pin"},
    metals=("li1", "met1", "met2", "met3"),
    vias={("li1", "met1"): "mcon", ("met1", "met2"): "via",
          ("met2", "met3"): "via2"},
    rules=RULES,
    devices={
        "nfet_lv": "sky130_fd_pr__nfet_01v8",
        "pfet_lv": "sky130_fd_pr__pfet_01v8",
        "nfet_hv": "sky130_fd_pr__nfet_g5v0d10v5",
        "pfet_hv": "sky130_fd_pr__pfet_g5v0d10v5",
        "mim":     "sky130_fd_pr__cap_mim_m3_1",
    },
    supplies={"vddl": 1.80, "vddh": 5.00},
)
