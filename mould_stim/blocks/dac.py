# ----------------------------------------------------------------------------
# blocks/dac.py    DAC unit source and bias diode cells
# ----------------------------------------------------------------------------

from ..route import Router
from . import Row

PORTS = {
    "dac_unit": ("OUT", "T", "VB", "VDDL", "VSS"),
    "dac_bias": ("VB", "XD", "VDDL", "VSS"),
}


def dac_unit(layout, kit, parts):
    cell = layout.create_cell("dac_unit")
    row = Row(layout, cell, kit)
    source = row.add("nfet_lv", parts["dac.unit"], "dac_unit_source")
    on = row.add("nfet_lv", parts["dac.switch"], "dac_unit_switch")
    dump = row.add("nfet_lv", parts["dac.switch"], "dac_unit_switch")
    inverter_n = row.add("nfet_lv", parts["dac.inverter_n"], "dac_unit_inverter_n")
    inverter_p = row.add("pfet_lv", parts["dac.inverter_p"], "dac_unit_inverter_p")

    below = {
        "VSS":  source.b + source.s + on.b + dump.b + inverter_n.b + inverter_n.s,
        "tail": source.d + on.s + dump.s,
        "OUT":  on.d,
        "VDDL": dump.d + inverter_p.b + inverter_p.s,
        "TB":   inverter_n.d + inverter_p.d,
    }
    above = {
        "VB": source.g,
        "T":  on.g + inverter_n.g + inverter_p.g,
        "TB": dump.g,
    }
    router = pins(layout, cell, kit, below, above)
    router.route(row.region(below=len(below) + 2, above=len(above) + 2, sides=3),
                 order=["VSS", "tail", "OUT", "VDDL", "TB", "VB", "T"])
    router.label(PORTS["dac_unit"])
    return cell


def dac_bias(layout, kit, parts):
    cell = layout.create_cell("dac_bias")
    row = Row(layout, cell, kit)
    diode = row.add("nfet_lv", parts["dac.bias"], "dac_bias_diode")
    replica = row.add("nfet_lv", parts["dac.switch"], "dac_bias_replica")

    below = {
        "VSS":   diode.b + diode.s + replica.b,
        "diode": diode.d + replica.s,
        "XD":    replica.d,
    }
    above = {
        "VB":   diode.g,
        "VDDL": replica.g,
    }
    router = pins(layout, cell, kit, below, above)
    router.route(row.region(below=len(below) + 2, above=len(above) + 2, sides=3),
                 order=["VSS", "diode", "XD", "VB", "VDDL"])
    router.label(PORTS["dac_bias"])
    return cell


def pins(layout, cell, kit, below, above):
    """A router holding every device terminal, escaping toward its side."""
    router = Router(layout, cell, kit)
    for side, nets in (("below", below), ("above", above)):
        for net, points in nets.items():
            for point in points:
                router.add(net, point, side)
    return router


CELLS = {
    "dac_unit": dac_unit,
    "dac_bias": dac_bias,
}
