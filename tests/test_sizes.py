# ----------------------------------------------------------------------------
# test_sizes.py    sizing file reader
# ----------------------------------------------------------------------------

import pytest

from mould_stim import kits, sizes


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_files_read(name):
    kit = kits.get(name)
    parts = sizes.load(kit)
    unit = parts["dac.unit"]
    assert unit["w"] * unit["l"] >= 8.0
    assert parts["dac.bias"] == unit
    assert sizes.currents(kit)["dac.unit"] == 0.5


def test_sky130_unit_survives_the_weak_unit_fault():
    kit = kits.get("sky130")
    unit = sizes.load(kit)["dac.unit"]
    assert 0.4 * unit["w"] / unit["nf"] >= kit.rule("nfet_lv.wmin")


def test_missing_or_garbled_currents_fail(tmp_path):
    kit = kits.get("sky130")
    bare = tmp_path / "bare.toml"
    bare.write_text('kit = "sky130"\n[dac.unit]\nw = 2\nl = 4\nnf = 1\n')
    with pytest.raises(sizes.SizesError, match="no \\[currents\\]"):
        sizes.currents(kit, bare)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130"\n[currents]\n"dac.unit" = "half"\n')
    with pytest.raises(sizes.SizesError, match="not a number"):
        sizes.currents(kit, garbled)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no sizing file"):
        sizes.load(kits.get("sky130"), tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text('kit = "sky130"\n[dac.unit\nw = 2\n')
    with pytest.raises(sizes.SizesError):
        sizes.load(kits.get("sky130"), garbled)


def test_wrong_kit_fails(tmp_path):
    other = tmp_path / "sizes.toml"
    other.write_text('kit = "nokit"\n[dac.unit]\nw = 2\nl = 4\nnf = 1\n')
    with pytest.raises(sizes.SizesError, match="not 'sky130'"):
        sizes.load(kits.get("sky130"), other)


@pytest.mark.parametrize("entry", ["w = 2\nl = 4", "w = 2\nl = 'x'\nnf = 1",
                                   "w = 0\nl = 4\nnf = 1", "w = 2\nl = 4\nnf = 0",
                                   "w = 2\nl = 4\nnf = 1.7",
                                   "w = 2\nl = 4\nnf = 1\nseries = 0",
                                   "w = 2\nl = 4\nnf = 1\nseries = 1.5"])
def test_bad_entry_fails(tmp_path, entry):
    bad = tmp_path / "sizes.toml"
    bad.write_text(f'kit = "sky130"\n[dac.unit]\n{entry}\n')
    with pytest.raises(sizes.SizesError, match="dac.unit"):
        sizes.load(kits.get("sky130"), bad)


def test_role_is_carried_for_the_netlist():
    kit = kits.get("sky130")
    parts = sizes.load(kit)
    assert parts["bridge.pin_hold"]["role"] == "mim"
    assert parts["bridge.top"]["role"] == "pfet_hv"
