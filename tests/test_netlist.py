# ----------------------------------------------------------------------------
# test_netlist.py    schematic templates
# ----------------------------------------------------------------------------

import re

import pytest

from mould_stim import kits, netlist, sizes
from mould_stim.blocks import dac


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    return tuple(match.group(1).split())


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", netlist.CELLS)
def test_template_ports_match_the_layout_ports(name, cell):
    text = netlist.render(kits.get(name), cell)
    assert subckt_ports(text, cell) == dac.PORTS[cell]


def test_sizes_reach_the_netlist_in_each_kits_form():
    sky_unit = sizes.load(kits.get("sky130"))["dac.unit"]
    sky = netlist.render(kits.get("sky130"), "dac_unit")
    assert (f"XSRC  tail  VB   VSS   VSS   sky130_fd_pr__nfet_01v8 "
            f"w={sky_unit['w']:g} l={sky_unit['l']:g} nf=1") in sky
    ihp_unit = sizes.load(kits.get("sg13g2"))["dac.unit"]
    ihp = netlist.render(kits.get("sg13g2"), "dac_unit")
    assert (f"XSRC  tail  VB   VSS   VSS   sg13_lv_nmos "
            f"w={ihp_unit['w']:g}u l={ihp_unit['l']:g}u ng=1") in ihp


def test_unit_and_bias_share_their_switch():
    kit = kits.get("sky130")
    unit = netlist.render(kit, "dac_unit")
    bias = netlist.render(kit, "dac_bias")
    switch = netlist.size_text(kit, sizes.load(kit)["dac.switch"])
    assert unit.count(switch) == 2 and bias.count(switch) == 1


def test_missing_size_fails():
    kit = kits.get("sky130")
    parts = sizes.load(kit)
    del parts["dac.switch"]
    with pytest.raises(ValueError, match="dac_switch"):
        netlist.render(kit, "dac_unit", parts)
