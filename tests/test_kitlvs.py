# ----------------------------------------------------------------------------
# test_kitlvs.py    kit LVS deck runner, its verdict reader and planted bug
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mould_stim import build, kits, kitlvs

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures" / "kit_lvs"
CASES    = Path(__file__).parent / "cases" / "kit_lvs"
FAULTS   = Path(__file__).parent / "faults"

PLANTED = ("dac_unit_no_dump",)


def saved(tmp_path, name):
    """A run folder holding the saved log of one deck run."""
    folder = tmp_path / name
    shutil.copytree(FIXTURES / name, folder)
    return folder


def edited(tmp_path, old, new, count=1):
    """The match log with one piece of text changed."""
    folder = saved(tmp_path, "match")
    log = next(folder.glob("lvs_run_*.log"))
    text = log.read_text()
    assert text.count(old) >= 1
    log.write_text(text.replace(old, new, count))
    return folder


# ============================================================================
# Verdict reader
# ============================================================================


def test_match_log_reads_as_a_match(tmp_path):
    verdict = kitlvs.read(saved(tmp_path, "match"), "dac_unit")
    assert verdict.match
    assert verdict.outcome == "Comparison mode: PASS (netlists match)."
    assert (verdict.errors, verdict.warnings, verdict.seconds) == (0, 0, 5.958)


def test_mismatch_log_reads_as_no_match(tmp_path):
    verdict = kitlvs.read(saved(tmp_path, "mismatch"), "dac_unit")
    assert not verdict.match
    assert verdict.status == "FAIL" and verdict.errors == 1
    assert verdict.outcome == "Comparison mode: FAIL (netlists do not match)."


def test_log_cut_short_fails(tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no summary"):
        kitlvs.read(saved(tmp_path, "cut_short"), "dac_unit")


def test_one_error_beside_a_pass_is_no_match(tmp_path):
    folder = edited(tmp_path, "| Errors           | 0 ", "| Errors           | 1 ")
    assert not kitlvs.read(folder, "dac_unit").match


def test_warnings_alone_keep_a_match(tmp_path):
    folder = edited(tmp_path, "| Warnings         | 0 ", "| Warnings         | 1 ")
    assert kitlvs.read(folder, "dac_unit").match


def test_summary_table_without_its_end_fails(tmp_path):
    folder = saved(tmp_path, "match")
    log = next(folder.glob("lvs_run_*.log"))
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(kitlvs.KitLvsError, match="cut short"):
        kitlvs.read(folder, "dac_unit")


@pytest.mark.parametrize("old, new, message", [
    ("| Status           | PASS ", "| Status           PASS ", "unreadable summary line"),
    ("| Errors           | 0 ", "| Faults           | 0 ", "lacks Errors"),
    ("| Errors           | 0 ", "| Errors           | none ", "unreadable count"),
    ("| Run Time (s)     | 5.958 ", "| Run Time (s)     | 5,958 ", "unreadable count or time"),
    ("| Top Cell         | dac_unit", "| Top Cell         | dac_bias", "compared dac_bias"),
    ("| Mode             | COMPARE", "| Mode             | NET_ONLY", "mode NET_ONLY"),
    ("Important Summary", "Summary", "no summary"),
])
def test_garbled_summary_fails(tmp_path, old, new, message):
    with pytest.raises(kitlvs.KitLvsError, match=message):
        kitlvs.read(edited(tmp_path, old, new), "dac_unit")


def test_no_log_or_two_logs_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(kitlvs.KitLvsError, match="0 deck logs"):
        kitlvs.read(empty, "dac_unit")
    folder = saved(tmp_path, "match")
    shutil.copy(next(FIXTURES.glob("mismatch/lvs_run_*.log")), folder)
    with pytest.raises(kitlvs.KitLvsError, match="2 deck logs"):
        kitlvs.read(folder, "dac_unit")


# ============================================================================
# Cells and the whole check
# ============================================================================


def test_cells_of_a_configuration(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text('[library]\ncells = ["a", "b"]\nlayout = "gds/{cell}.gds"\n'
                      '[[cell]]\nname = "b"\nlayout = ""\n'
                      '[[cell]]\nname = "c"\nlayout = "other/c.gds"\n'
                      '[[cell]]\nname = "d"\n')
    assert kitlvs.cells(config) == {"a": "gds/a.gds", "c": "other/c.gds", "d": "gds/d.gds"}


def test_project_configurations_hold_every_sg13g2_layout():
    todo = kitlvs.plan([ROOT / "signoff/stim_sg13g2.toml", ROOT / "signoff/prims_sg13g2.toml"])
    names = {cell for _, cell, _ in todo}
    assert {"dac_unit", "dac_bias"} <= names
    assert all(layout.startswith("build/sg13g2/gds/") for _, _, layout in todo)


def test_garbled_or_empty_configuration_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = [")
    with pytest.raises(kitlvs.KitLvsError):
        kitlvs.cells(garbled)
    nameless = tmp_path / "nameless.toml"
    nameless.write_text('[[cell]]\nlayout = "x.gds"\n')
    with pytest.raises(kitlvs.KitLvsError, match="without a name"):
        kitlvs.cells(nameless)
    empty = tmp_path / "empty.toml"
    empty.write_text('[library]\ncells = ["a"]\nlayout = ""\n')
    with pytest.raises(kitlvs.KitLvsError, match="no cell with a layout"):
        kitlvs.plan([empty])
    with pytest.raises(kitlvs.KitLvsError):
        kitlvs.cells(tmp_path / "missing.toml")


@pytest.mark.parametrize("first", ["match", "mismatch"])
def test_one_mismatch_in_either_order_fails_the_check(tmp_path, first, capsys):
    verdicts = {name: kitlvs.read(saved(tmp_path, name), "dac_unit")
                for name in ("match", "mismatch")}
    second = "mismatch" if first == "match" else "match"
    todo = [("stim", first, ""), ("stim", second, "")]
    assert kitlvs.check(todo, lambda name, cell, layout: verdicts[cell], 2) == 1
    flags = {line.split()[1]: line.split()[2] for line in capsys.readouterr().out.splitlines()}
    assert flags == {"match": "match", "mismatch": "FAIL"}


def test_a_run_that_raises_fails_the_check(capsys):
    def runner(name, cell, layout):
        raise kitlvs.KitLvsError(f"{cell}: no layout")

    assert kitlvs.check([("stim", "a", "")], runner, 1) == 0
    assert "FAIL  a: no layout" in capsys.readouterr().out


# ============================================================================
# Runs of a stand-in deck
# ============================================================================


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(kitlvs, "deck", lambda: CASES / "deck.py")
    monkeypatch.setenv("KIT_LVS_LOG", str(FIXTURES / "match"))
    layout = tmp_path / "cell.gds"
    netlist = tmp_path / "cell.cdl"
    layout.write_text("")
    netlist.write_text("")
    return layout, netlist


def test_missing_layout_or_cdl_fails(tmp_path, stand_in):
    layout, netlist = stand_in
    with pytest.raises(kitlvs.KitLvsError, match="no layout"):
        kitlvs.run("dac_unit", tmp_path / "none.gds", netlist, tmp_path / "run", sys.executable)
    with pytest.raises(kitlvs.KitLvsError, match="no CDL view"):
        kitlvs.run("dac_unit", layout, tmp_path / "none.cdl", tmp_path / "run", sys.executable)


@pytest.mark.parametrize("case, message", [
    ("hang", "ran past 2 s"),
    ("silent", "0 deck logs"),
    ("status", "exited with status 1"),
])
def test_deck_that_hangs_ends_silent_or_errs_fails(tmp_path, stand_in, monkeypatch, case, message):
    layout, netlist = stand_in
    monkeypatch.setenv("KIT_LVS_CASE", case)
    with pytest.raises(kitlvs.KitLvsError, match=message):
        kitlvs.run("dac_unit", layout, netlist, tmp_path / "run", sys.executable, timeout=2)


def test_stale_log_is_cleared_before_a_run(tmp_path, stand_in, monkeypatch):
    layout, netlist = stand_in
    folder = saved(tmp_path, "match")
    monkeypatch.setenv("KIT_LVS_CASE", "silent")
    with pytest.raises(kitlvs.KitLvsError, match="0 deck logs"):
        kitlvs.run("dac_unit", layout, netlist, folder, sys.executable)


# ============================================================================
# The kit's deck on dac_unit, clean and planted
# ============================================================================


def test_every_patch_is_planted():
    assert {patch.stem for patch in FAULTS.glob("dac_unit_*.patch")} == set(PLANTED)


def cdl_of_copy(folder, patch=None):
    """The SG13G2 CDL view of dac_unit from a copy of the package."""
    folder.mkdir(parents=True)
    for name in ("mould_stim", "design"):
        shutil.copytree(ROOT / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True,
                       capture_output=True, text=True, timeout=30)
    subprocess.run([sys.executable, "-m", "mould_stim.build", "sg13g2", "--cdl", "cdl"],
                   cwd=folder, check=True, capture_output=True, text=True, timeout=120)
    return folder / "cdl" / "dac_unit.cdl"


def test_kit_deck_matches_dac_unit_and_refuses_it_without_its_dump_switch(tmp_path):
    layout = build.layouts(kits.get("sg13g2"), tmp_path / "gds", ["dac_unit"])[0]
    clean = cdl_of_copy(tmp_path / "clean")
    planted = cdl_of_copy(tmp_path / "planted", FAULTS / "dac_unit_no_dump.patch")
    assert "MDUMP" in clean.read_text() and "MDUMP" not in planted.read_text()

    def deck(name, netlist):
        return name, kitlvs.run("dac_unit", layout, netlist, tmp_path / f"run_{name}",
                                sys.executable)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(pool.map(deck, ("clean", "planted"), (clean, planted)))
    assert runs["clean"].match
    assert not runs["planted"].match
    assert runs["planted"].outcome == "Comparison mode: FAIL (netlists do not match)."
