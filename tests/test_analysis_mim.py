# ----------------------------------------------------------------------------
# test_analysis_mim.py    MiM capacitance against plate area and perimeter
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from mould_stim import kits
from mould_stim.analysis import AnalysisError, centroid, mim, ring

CASES = Path(__file__).parent / "cases" / "mim"
PLATE = 10.0                    # um, centred in each 12 um unit box


def draw(tmp_path, plates=True, skip=None):
    """The case's plates, one 10 x 10 um capm box centred in each unit, in a tap ring."""
    found = json.loads((CASES / "array_sky130.json").read_text())
    kit = kits.get(found["kit"])
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(found["cell"])
    margin = kit.to_dbu((12.0 - PLATE) / 2)
    for index, unit in enumerate(found["units"]):
        if plates and index != skip:
            box = db.Box(*unit["box"]).enlarged(-margin, -margin)
            cell.shapes(layout.layer(*kit.layer("capm"))).insert(box)
    ring_box = db.Region(db.Box(-2000, -2000, 38000, 38000)) - \
        db.Region(db.Box(-1000, -1000, 37000, 37000))
    cell.shapes(layout.layer(*kit.layer("tap"))).insert(ring_box)
    gds = tmp_path / "arr_mim_drawn.gds"
    layout.write(str(gds))
    group_map = tmp_path / "arr_mim_drawn.map.json"
    group_map.write_text(json.dumps(found))
    return kit, gds, group_map


def log(tmp_path, value):
    path = tmp_path / "run.log"
    path.write_text(f"cap_a_ff = 1.0e+02\ncap_c_ff = {value}\n")
    return path


def expected(kit):
    # four plates: 2 fF/um2 over 100 um2 and the fringe over 40 um each
    return 4 * (kit.rule("mim.density_ff_um2") * PLATE ** 2 +
                kit.rule("mim.fringe_ff_um") * 4 * PLATE)


def test_hand_value_from_the_plates(tmp_path):
    kit, gds, group_map = draw(tmp_path)
    _, found = mim.plates(gds, group_map, "c")
    assert found == [(100.0, 40.0)] * 4
    assert mim.hand(kit, found) == pytest.approx(expected(kit))


@pytest.mark.parametrize("scale", [1.0, 0.86, 1.14])
def test_measured_within_the_agreement_passes(tmp_path, scale):
    kit, gds, group_map = draw(tmp_path)
    found = mim.check(log(tmp_path, expected(kit) * scale), gds, group_map)
    assert found["ratio"] == pytest.approx(scale)


@pytest.mark.parametrize("scale", [0.84, 1.16, 0.5, 2.0])
def test_measured_past_the_agreement_fails(tmp_path, scale):
    kit, gds, group_map = draw(tmp_path)
    with pytest.raises(AnalysisError, match="beyond 15%"):
        mim.check(log(tmp_path, expected(kit) * scale), gds, group_map)


def test_missing_or_garbled_inputs_fail(tmp_path):
    kit, gds, group_map = draw(tmp_path)
    with pytest.raises(AnalysisError, match="no run log"):
        mim.check(tmp_path / "none.log", gds, group_map)
    with pytest.raises(AnalysisError, match="not a finite number"):
        mim.check(log(tmp_path, "nan"), gds, group_map)
    (tmp_path / "bare.log").write_text("cap_a_ff = 1\n")
    with pytest.raises(AnalysisError, match="prints no cap_c_ff"):
        mim.check(tmp_path / "bare.log", gds, group_map)
    with pytest.raises(AnalysisError, match="no GDS|no such layout"):
        mim.check(log(tmp_path, 1.0), tmp_path / "none.gds", group_map)
    with pytest.raises(AnalysisError, match="no unit of group x"):
        mim.check(log(tmp_path, 1.0), gds, group_map, group="x")


def test_unit_without_its_plate_fails(tmp_path):
    kit, gds, group_map = draw(tmp_path, skip=1)
    with pytest.raises(AnalysisError, match="holds 0 plates"):
        mim.plates(gds, group_map, "c")


def test_mim_map_passes_the_centroid_and_ring_checks(tmp_path):
    kit, gds, group_map = draw(tmp_path)
    found = centroid.check(gds, group_map)
    assert all(error == (0, 0) for error in found.errors.values())
    assert ring.check(gds, group_map)["dummies"] == 4


def test_dummy_without_its_plate_fails_the_ring_check(tmp_path):
    kit, gds, group_map = draw(tmp_path, skip=0)
    with pytest.raises(AnalysisError, match=r"1 of 4 dummy positions hold no plate \(capm\)"):
        ring.check(gds, group_map)


def test_unknown_device_in_the_map_fails(tmp_path):
    kit, gds, group_map = draw(tmp_path)
    found = json.loads(group_map.read_text())
    found["device"] = "nokind"
    group_map.write_text(json.dumps(found))
    with pytest.raises(AnalysisError, match="device 'nokind' is none of mos, mim"):
        centroid.check(gds, group_map)
