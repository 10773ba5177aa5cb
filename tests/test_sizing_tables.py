# ----------------------------------------------------------------------------
# test_sizing_tables.py    device tables: sweeps, files and look-up
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from mould_stim import kits
from mould_stim.sizing import SizingError, spice, tables

CASES = Path(__file__).parent / "cases" / "sizing"


def handmade():
    return tables.Table(kits.get("sky130"), "nfet_lv", root=CASES / "handmade")


# ============================================================================
# Look-up, against the hand-made table
# ============================================================================


def test_density_and_body_bias_interpolate_by_hand():
    point = handmade().at("tt", 1.0, 10 ** -6.5, vsb=0.5)
    # halfway between decades in both curves, halfway between the curves
    assert point["vgs"] == pytest.approx(0.5)
    assert point["vth"] == pytest.approx(0.55)
    assert point["gm_id"] == pytest.approx(15.0)
    assert point["vdsat"] == pytest.approx(0.15)


def test_density_at_a_gate_voltage_by_hand():
    table = handmade()
    assert table.density("tt", 1.0, 0.45) == pytest.approx(10 ** -6.5)
    assert table.density("tt", 1.0, 0.55, vsb=1.0) == pytest.approx(10 ** -6.5)


def test_on_resistance_by_hand():
    table = handmade()
    assert table.ron("tt", 0.15, 1.5) == pytest.approx(2500.0)
    assert table.ron("tt", 0.15, 1.5, vsb=0.325) == pytest.approx(0.5 * 2500.0 + 0.5 * 3750.0)


@pytest.mark.parametrize("call", [
    lambda t: t.at("tt", 1.0, 2e-5),
    lambda t: t.at("tt", 1.0, 5e-8),
    lambda t: t.at("tt", 1.0, 1e-6, vsb=1.01),
    lambda t: t.at("tt", 1.0, 1e-6, vsb=-0.1),
    lambda t: t.at("ss_cold", 1.0, 1e-6),
    lambda t: t.at("tt", 2.0, 1e-6),
    lambda t: t.density("tt", 1.0, 0.39),
    lambda t: t.density("tt", 1.0, 0.61),
    lambda t: t.ron("tt", 0.15, 2.01),
    lambda t: t.ron("tt", 0.15, 1.5, vsb=0.7),
    lambda t: t.ron("tt", 0.15, 1.5, vds=0.05),
    lambda t: t.ron("tt", 0.5, 1.5),
    lambda t: t.ron("ss_cold", 0.15, 1.5),
])
def test_outside_the_table_fails(call):
    with pytest.raises(SizingError):
        call(handmade())


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="no table"):
        tables.Table(kits.get("sky130"), "nfet_lv", root=tmp_path)


@pytest.mark.parametrize("case, message", [
    ("columns", "columns"),
    ("text", "not numeric"),
    ("notfinite", "not finite"),
    ("short", "fields"),
    ("falling", "does not rise"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(SizingError, match=message):
        tables.Table(kits.get("sky130"), "nfet_lv", root=CASES / case)


# ============================================================================
# Reduction of a sweep, against an exponential by hand
# ============================================================================


def exponential_sweep(sign):
    vgs = np.arange(-0.3, 1.0, 0.005)
    slope = 0.04
    current = 1e-13 * tables.WIDTH * np.exp(vgs / slope) + 1e-16
    gm = (current - 1e-16) / slope
    flat = np.full_like(vgs, 0.5)
    return sign * vgs, sign * current, gm, gm * 0.01, flat, flat


@pytest.mark.parametrize("sign", [1, -1])
def test_reduce_on_an_exponential(sign):
    rows = tables.reduce(*exponential_sweep(sign))
    grid = [row for row in rows if row[0] in tables.DENSITIES]
    assert len(grid) > 10
    for density, vgs, vth, gm_id, gds_id, vdsat in grid:
        assert vgs == pytest.approx(0.04 * math.log(density / 1e-13), abs=2e-4)
        assert gm_id == pytest.approx(25.0, rel=1e-3)
        assert gds_id == pytest.approx(0.25, rel=1e-3)
    # the sweep's own end closes the table
    assert rows[-1][1] == pytest.approx(0.995, abs=1e-9)


def test_reduce_refuses_a_current_that_falls():
    vgs, current, gm, gds, vth, vdsat = exponential_sweep(1)
    current = current.copy()
    current[200] = current[190]
    with pytest.raises(SizingError, match="does not rise"):
        tables.reduce(vgs, current, gm, gds, vth, vdsat)


def test_read_columns_refuses_a_short_line(tmp_path):
    output = tmp_path / "out.txt"
    output.write_text(" 0.0 1.0 0.0 2.0\n 0.1 1.0 0.1\n")
    with pytest.raises(SizingError, match="3 fields"):
        spice.read_columns(output, 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(SizingError, match="no output"):
        spice.read_columns(tmp_path / "absent.txt", 2)


# ============================================================================
# Corners and the committed tables
# ============================================================================


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_corners_come_from_the_specification(name):
    found = spice.corners(kits.get(name))
    assert [c.name for c in found] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert all(c.vddh > c.vddl > 1.0 for c in found)


def test_a_corner_without_vddh_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "stim_sky130.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n')
    with pytest.raises(SizingError, match="incomplete"):
        spice.corners(kits.get("sky130"), tmp_path)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_tables_read_for_every_role(name):
    kit = kits.get(name)
    for role in tables.SWEEPS[name]:
        table = tables.Table(kit, role)
        assert table.lengths == sorted(tables.SWEEPS[name][role].lengths)
        assert table.corners == sorted(c.name for c in spice.corners(kit))


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_table_equals_a_fresh_sweep(name, tmp_path):
    kit = kits.get(name)
    corner = spice.corners(kit)[0]
    rows, triode = tables.sweep_corner(kit, "nfet_lv", corner, tmp_path)
    committed = [row for row in tables.read_csv(tables.folder(kit) / "nfet_lv.csv",
                                                tables.COLUMNS) if row[0] == corner.name]
    assert len(rows) == len(committed)
    for fresh, kept in zip(rows, committed):
        assert fresh[0] == kept[0]
        assert np.allclose(fresh[1:], kept[1:], rtol=1e-4, atol=1e-9)
    kept_triode = [row for row in tables.read_csv(tables.folder(kit) / "nfet_lv_triode.csv",
                                                  tables.TRIODE_COLUMNS) if row[0] == corner.name]
    assert len(triode) == len(kept_triode)
    for fresh, kept in zip(triode, kept_triode):
        assert np.allclose(fresh[1:], kept[1:], rtol=1e-4)


def test_a_missing_curve_fails(tmp_path):
    base = tmp_path / "design" / "sky130" / "tables"
    base.mkdir(parents=True)
    text = (CASES / "handmade/design/sky130/tables/nfet_lv.csv").read_text()
    (base / "nfet_lv.csv").write_text(text + "ss_cold,1,0,1e-07,0.5,0.6,20,0.1,0.1\n"
                                             "ss_cold,1,0,1e-06,0.6,0.6,10,0.1,0.2\n")
    (base / "nfet_lv_triode.csv").write_text(
        (CASES / "handmade/design/sky130/tables/nfet_lv_triode.csv").read_text())
    with pytest.raises(SizingError, match="no curve at ss_cold"):
        tables.Table(kits.get("sky130"), "nfet_lv", root=tmp_path)


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="not on the path"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_models_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT"):
        spice.model_lines(kits.get("sky130"), "tt")
