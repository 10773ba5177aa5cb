# ----------------------------------------------------------------------------
# test_kits.py    kit lookup and grid arithmetic
# ----------------------------------------------------------------------------

import pytest

from mould_stim import kits


def test_both_kits_by_every_name():
    assert kits.names() == ["sg13g2", "sky130"]
    assert kits.get("ihp-sg13g2") is kits.get("sg13g2")
    assert kits.get("sky130A") is kits.get("sky130")


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")


def test_unknown_layer_rule_and_role_are_refused():
    kit = kits.get("sky130")
    with pytest.raises(kits.KitError, match="no layer"):
        kit.layer("nolayer")
    with pytest.raises(kits.KitError, match="no rule"):
        kit.rule("norule")
    with pytest.raises(kits.KitError, match="no device"):
        kit.model("norole")


def test_grid_snapping():
    kit = kits.get("sky130")
    assert kit.snap(0.4213) == 0.42
    assert kit.snap(0.4226) == 0.425
    assert kit.to_dbu(0.4213) == 420
    assert kit.to_dbu(-0.1274) == -125
    assert kit.snap_up(0.4201) == 0.425
    assert kit.snap_up(0.42) == 0.42


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_description_is_complete(name):
    kit = kits.get(name)
    for metal in kit.metals[:3]:
        assert kit.layer(metal)
    for metal in kit.metals[1:3]:
        assert kit.layer(kit.labels[metal]) and kit.layer(kit.pins[metal])
    for (lower, upper), cut in kit.vias.items():
        assert kit.layer(cut) and kit.rule(f"{cut}.size") > 0
    for role in ("nfet_lv", "pfet_lv", "nfet_hv", "pfet_hv", "mim"):
        assert kit.model(role)


def test_build_refuses_an_unknown_kit(capsys):
    from mould_stim import build
    assert build.main(["nokit", "--spice", "unused"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
