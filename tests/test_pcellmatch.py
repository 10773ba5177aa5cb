# ----------------------------------------------------------------------------
# test_pcellmatch.py    the comparison bench's arithmetic on known currents
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from ngspice_batch import run_deck

DECK = Path(__file__).resolve().parent.parent / "benches" / "pcellmatch.sp"
KINDS = ("nfet_lv", "pfet_lv", "nfet_hv", "pfet_hv")
PAIRS = {"nfet_lv": ("XNLP", "XNLO"), "pfet_lv": ("XPLP", "XPLO"),
         "nfet_hv": ("XNHP", "XNHO"), "pfet_hv": ("XPHP", "XPHO")}
OHMS = 10e3


def resistor(line, ohms):
    """A device line as a resistor from its drain to the supply it draws from."""
    name, drain, _, source = line.split()[:4]
    if source == "0":
        return f"R{name[1:]} {drain} 0 {ohms:.9g}"
    return f"R{name[1:]} {source} {drain} {ohms:.9g}"


def run(tmp_path, errors, cap_error=0.0):
    """The bench with each own device a resistor drawing errors[kind] % more, and
    the own cmim a capacitor cap_error % above the PCell's 1 pF."""
    text = DECK.read_text()
    for kind, (pcell, own) in PAIRS.items():
        for name, ohms in ((pcell, OHMS), (own, OHMS / (1 + errors[kind] / 100))):
            line = re.search(rf"^{name} .*$", text, re.MULTILINE).group(0)
            text = text.replace(line, resistor(line, ohms))
    for name, farads in (("XCP", 1e-12), ("XCO", 1e-12 * (1 + cap_error / 100))):
        line = re.search(rf"^{name} .*$", text, re.MULTILINE).group(0)
        top, bottom = line.split()[1:3]
        text = text.replace(line, f"C{name[1:]} {top} {bottom} {farads:.12g}")
    found, result = run_deck(tmp_path, text, "vdd = 1.2 vddh = 3.3")
    figures = dict(found)
    return {name: float(value) for name, value in figures.items()}, result


@pytest.fixture(autouse=True)
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def test_each_pair_against_hand_values(tmp_path):
    errors = {"nfet_lv": 0.5, "pfet_lv": -0.25, "nfet_hv": 0.125, "pfet_hv": -0.0625}
    figures, _ = run(tmp_path, errors)
    for kind, error in errors.items():
        assert figures[f"err_{kind}_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("order", [KINDS, tuple(reversed(KINDS))])
def test_furthest_pair_in_either_order(tmp_path, order):
    values = dict(zip(order, (0.2, -0.9, 0.85, 0.1)))
    figures, _ = run(tmp_path, values)
    assert figures["id_err_pct"] == pytest.approx(-0.9, abs=1e-6)


def test_greatest_positive_error_keeps_its_sign(tmp_path):
    figures, _ = run(tmp_path, {"nfet_lv": -0.3, "pfet_lv": 0.2, "nfet_hv": -0.1, "pfet_hv": 1.5})
    assert figures["id_err_pct"] == pytest.approx(1.5, abs=1e-6)


def test_missing_cell_fails(tmp_path):
    text = DECK.read_text()
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "run.sp").write_text(text.replace("mos_nfet_hv_own_w10_l1", "mos_nokit_cell"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=broken, capture_output=True,
                            text=True, timeout=120)
    assert "id_err_pct =" not in result.stdout


@pytest.mark.parametrize("error", [0.4, -0.7])
def test_cmim_pair_against_a_hand_value(tmp_path, error):
    figures, _ = run(tmp_path, dict.fromkeys(KINDS, 0.0), cap_error=error)
    assert figures["cap_err_pct"] == pytest.approx(error, abs=1e-6)
