# ----------------------------------------------------------------------------
# test_sizing_studies.py    Pelgrom and noise coefficients
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from mould_stim import kits
from mould_stim.sizing import SizingError, rules, spice, studies, tables

CASES = Path(__file__).parent / "cases" / "sizing" / "studies"


# ============================================================================
# The two-term fit, by hand
# ============================================================================


def test_fit_through_two_areas_by_hand():
    assert studies.fit_pair((1.0, 2.0), (4.0, 1.0)) == pytest.approx((4.0, 0.0))
    fit = studies.fit_pair((1.0, math.sqrt(5)), (4.0, math.sqrt(2)))
    assert fit == pytest.approx((4.0, 1.0))
    assert studies.predict(fit, 2.0) == pytest.approx(math.sqrt(3))


def test_fit_holds_a_negative_floor_at_zero_by_hand():
    a2, b2 = studies.fit_pair((1.0, 2.0), (4.0, 0.9))
    assert b2 == 0.0
    assert a2 == pytest.approx((4.0 * 1.0 + 0.81 * 0.25) / (1.0 + 0.0625))


@pytest.mark.parametrize("small, large", [((1.0, 1.0), (4.0, 2.0)), ((1.0, 1.0), (1.0, 2.0)),
                                          ((0.0, 1.0), (4.0, 0.5)), ((1.0, 0.0), (4.0, 0.5))])
def test_fit_refuses_points_that_make_no_fit(small, large):
    with pytest.raises(SizingError):
        studies.fit_pair(small, large)


def rows(check_sigma):
    # fit at area 1 and 4 gives A^2 = 4, B^2 = 0, so the check at area 2 predicts sqrt(2)
    return [("nfet_lv", "tt", "fit", 1.0, 1.0, 1e-7, 200, 11, 2.0),
            ("nfet_lv", "tt", "wide", 4.0, 1.0, 1e-7, 200, 12, 1.0),
            ("nfet_lv", "tt", "check", 2.0, 1.0, 1e-7, 200, 13, check_sigma)]


@pytest.mark.parametrize("ratio", [0.81, 1.19])
def test_check_just_inside_the_tolerance_passes(ratio):
    found = studies.check_rows(rows(math.sqrt(2) * ratio), 8)
    assert found[0][3] == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("ratio", [0.79, 1.21])
def test_check_just_past_the_tolerance_fails(ratio):
    with pytest.raises(SizingError, match="beyond 20%"):
        studies.check_rows(rows(math.sqrt(2) * ratio), 8)


def test_check_without_its_fit_fails():
    with pytest.raises(SizingError):
        studies.check_rows(rows(1.4)[1:], 8)
    with pytest.raises(SizingError, match="no check row"):
        studies.check_rows(rows(1.4)[:2], 8)


# ============================================================================
# Pair figures and the noise integral
# ============================================================================


def test_pair_figures_by_hand():
    diodes = [1.000, 0.990, 1.000, 1.010]
    currents = [1.01e-6, 0.99e-6, 0.99e-6, 1.01e-6]
    row = studies.pelgrom_figures("nfet_lv", "tt", "fit", 2.0, 8.0, 2.5e-7, diodes, currents, 11)
    assert row[6] == 2
    assert row[8] == pytest.approx(1000 * math.sqrt(2) * 0.01)
    assert row[9] == pytest.approx(row[8] * 4.0)
    assert row[10] == pytest.approx(100 * math.sqrt(2) * 0.02)


@pytest.mark.parametrize("diodes, currents", [
    ([1.0, 0.99, 1.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 0.99, 1.0, float("nan")], [1e-6] * 4),
    ([1.0, 0.99, 1.0, 1.01], [1e-6, 0.0, 1e-6, 1e-6]),
    ([1.0, 1.0, 1.0, 1.0], [1e-6] * 4),
])
def test_pair_figures_refuse_garbled_runs(diodes, currents):
    with pytest.raises(SizingError):
        studies.pelgrom_figures("nfet_lv", "tt", "fit", 2.0, 8.0, 2.5e-7, diodes, currents, 11)


def test_noise_integral_read_by_hand():
    log = (CASES / "noise_log_ok.txt").read_text()
    row = studies.noise_row("nfet_lv", "tt", "fit", 2.0, 8.0, 2.5e-7, log)
    assert row[6] == pytest.approx(25.84857)
    assert row[7] == pytest.approx(25.84857 * 4.0)


@pytest.mark.parametrize("case", ["missing", "nan", "negative", "garbled"])
def test_noise_integral_refuses_a_bad_log(case):
    log = (CASES / f"noise_log_{case}.txt").read_text()
    with pytest.raises(SizingError):
        studies.noise_row("nfet_lv", "tt", "fit", 2.0, 8.0, 2.5e-7, log)


@pytest.mark.parametrize("case", ["header", "negative", "short", "text"])
def test_garbled_pelgrom_file_fails(case):
    with pytest.raises(SizingError):
        studies.read(CASES / f"{case}.csv", studies.PELGROM_COLUMNS)


def test_missing_pelgrom_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no table"):
        studies.read(tmp_path / "pelgrom.csv", studies.PELGROM_COLUMNS)


# ============================================================================
# Committed coefficients, and a second Monte Carlo run at the sized unit
# ============================================================================


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_coefficients_cover_every_role_and_corner(name):
    kit = kits.get(name)
    coefficients = studies.Coefficients(kit)
    corners = {c.name for c in spice.corners(kit)}
    for fitted in (coefficients.voltage, coefficients.current, coefficients.flicker):
        assert set(fitted) == {(role, corner) for role in studies.STUDIES[name]
                               for corner in corners}
    for found in coefficients.checks.values():
        assert {(row[0], row[1]) for row in found} == {(role, "tt")
                                                       for role in studies.STUDIES[name]}


def test_a_row_of_another_kind_fails(tmp_path):
    base = tmp_path / "design" / "sky130" / "tables"
    base.mkdir(parents=True)
    source = tables.folder(kits.get("sky130"))
    for name in ("pelgrom.csv", "noise.csv"):
        (base / name).write_text((source / name).read_text().replace(",check,", ",chek,"))
    with pytest.raises(SizingError, match="kind 'chek'"):
        studies.Coefficients(kits.get("sky130"), tmp_path)


def test_a_row_of_another_geometry_fails(tmp_path):
    base = tmp_path / "design" / "sky130" / "tables"
    base.mkdir(parents=True)
    source = tables.folder(kits.get("sky130"))
    (base / "noise.csv").write_text((source / "noise.csv").read_text())
    text = (source / "pelgrom.csv").read_text().replace("nfet_lv,tt,fit,2,16,", "nfet_lv,tt,fit,2,8,")
    (base / "pelgrom.csv").write_text(text)
    with pytest.raises(SizingError, match="not the study's"):
        studies.Coefficients(kits.get("sky130"), tmp_path)


def test_coefficients_refuse_another_length():
    coefficients = studies.Coefficients(kits.get("sky130"))
    with pytest.raises(SizingError, match="known at l"):
        coefficients.sigma_current("nfet_lv", "tt", 2.0, 1.0)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_sized_unit_against_a_second_monte_carlo_run(name, tmp_path):
    """The rule's current sigma at the DAC unit, against 100 fresh pairs of that unit."""
    kit = kits.get(name)
    design = rules.size(kit)
    unit = design.parts["dac.unit"]
    corner = spice.corners(kit)[0]
    density = 0.5e-6 / unit.w
    deck = studies.pelgrom_deck(kit, "nfet_lv", corner, unit.w, unit.l, density, seed=21,
                                pairs=100, title="second run at the sized unit")
    spice.run(deck, tmp_path)
    diodes, currents = studies.pelgrom_run(tmp_path, pairs=100)
    row = studies.pelgrom_figures("nfet_lv", corner.name, "check", unit.w, unit.l, density,
                                  diodes, currents, 21)
    measured = row[10] / math.sqrt(2)
    predicted = rules.sigma_current(design.context, "nfet_lv", corner.name, unit.w, unit.l,
                                    density)
    # 100 pairs estimate a sigma within about 7 %, so 25 % still catches a factor of 2
    assert measured == pytest.approx(predicted, rel=0.25)
