# ----------------------------------------------------------------------------
# test_mim_bench.py    the MiM ratio bench's arithmetic on known capacitors
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest
from ngspice_batch import run_deck

DECK = Path(__file__).resolve().parent.parent / "benches" / "mim.sp"

# each group's capacitor in fF in place of the arrays
IDEAL = {"a": 100.0, "b": 201.0, "c": 398.0, "g": 1000.0, "h": 1002.0}


def run(tmp_path, values):
    text = DECK.read_text()
    arrays = {"XSET": ["CA ta bot {a}f", "CB tb bot {b}f", "CC tc bot {c}f"],
              "XHOLD": ["CG tg hold {g}f", "CH th hold {h}f"]}
    for name, lines in arrays.items():
        line = re.search(rf"^{name} .*$", text, re.MULTILINE).group(0)
        text = text.replace(line, "\n".join(item.format(**values) for item in lines))
    found, _ = run_deck(tmp_path, text, "vdd = 1.8")
    return found


@pytest.fixture(autouse=True)
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def test_capacitances_and_ratios_against_hand_values(tmp_path):
    found = run(tmp_path, IDEAL)
    caps = {name: float(value) for name, value in found if name.startswith("cap_")}
    assert caps == pytest.approx({"cap_a_ff": 100.0, "cap_b_ff": 201.0, "cap_c_ff": 398.0,
                                  "cap_g_ff": 1000.0, "cap_h_ff": 1002.0}, rel=1e-9)
    ratios = [float(value) for name, value in found if name == "ratio_err_pct"]
    # 201 / 200, 398 / 400 and 1002 / 1000
    assert ratios == pytest.approx([0.5, -0.5, 0.2], abs=1e-5)


def test_swapped_hold_groups_change_the_sign(tmp_path):
    found = run(tmp_path, dict(IDEAL, g=1002.0, h=1000.0))
    ratios = [float(value) for name, value in found if name == "ratio_err_pct"]
    assert ratios[2] == pytest.approx(100 * (1000 / 1002 - 1), abs=1e-5)
