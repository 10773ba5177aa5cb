# ----------------------------------------------------------------------------
# test_blocks.py    DAC cells: ports and device sizes as drawn
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from mould_stim import build, kits, sizes
from mould_stim.blocks import dac


def drawn(kit_name, cell_name):
    kit = kits.get(kit_name)
    layout = build.new_layout(kit)
    top = dac.CELLS[cell_name](layout, kit, sizes.load(kit))
    return kit, layout, top


def labels(layout, cell, kit, metal):
    layer = layout.layer(*kit.layer(kit.labels[metal]))
    return [shape.text for shape in cell.shapes(layer).each() if shape.is_text()]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell_name", ["dac_unit", "dac_bias"])
def test_every_port_labelled_once_on_its_track(kit_name, cell_name):
    kit, layout, top = drawn(kit_name, cell_name)
    metal = kit.metals[2]
    texts = labels(layout, top, kit, metal)
    assert sorted(text.string for text in texts) == sorted(dac.PORTS[cell_name])
    tracks = db.Region(top.shapes(layout.layer(*kit.layer(metal))))
    for text in texts:
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (db.Region(point) & tracks).is_empty(), text.string


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_unit_and_bias_gate_area(kit_name):
    kit, layout, top = drawn(kit_name, "dac_bias")
    unit = sizes.load(kit)["dac.unit"]
    switch = sizes.load(kit)["dac.switch"]
    gate, active = {"sky130": ("poly", "diff"), "sg13g2": ("GatPoly", "Activ")}[kit_name]
    flat = layout.cell(layout.add_cell("flat"))
    flat.copy_tree(top)
    flat.flatten(True)
    channel = (db.Region(flat.shapes(layout.layer(*kit.layer(gate)))) &
               db.Region(flat.shapes(layout.layer(*kit.layer(active)))))
    area = channel.area() * kit.dbu ** 2
    expected = unit["w"] * unit["l"] + switch["w"] * switch["l"]
    assert area == pytest.approx(expected, abs=1e-6)
