# ----------------------------------------------------------------------------
# blocks/dac.py    DAC unit source and bias diode cells
# ----------------------------------------------------------------------------

from ..geometry import Painter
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
    join_x = row.right() + 1.0
    reach = {"TB": [join_x]}
    router = Router(layout, cell, kit)
    lower = router.channel(below, "below", row.bottom(), reach=reach)
    upper = router.channel(above, "above", row.top(), reach=reach)
    router.join("TB", lower["TB"], upper["TB"], join_x)

    label_ports(layout, cell, kit, {**lower, **upper}, PORTS["dac_unit"])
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
    router = Router(layout, cell, kit)
    lower = router.channel(below, "below", row.bottom())
    upper = router.channel(above, "above", row.top())

    label_ports(layout, cell, kit, {**lower, **upper}, PORTS["dac_bias"])
    return cell


def label_ports(layout, cell, kit, tracks, ports):
    paint = Painter(layout, cell, kit)
    metal = kit.metals[2]
    for port in ports:
        box = tracks[port]
        centre = box.center()
        paint.label(metal, port, centre.x * kit.dbu, centre.y * kit.dbu, pin_box=box)


CELLS = {
    "dac_unit": dac_unit,
    "dac_bias": dac_bias,
}
