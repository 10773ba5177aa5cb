# ----------------------------------------------------------------------------
# test_analysis_linearity.py    DNL and INL against the bench and the report
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mould_stim.analysis import AnalysisError, linearity
from mould_stim.analysis.__main__ import main

CASES = Path(__file__).parent / "cases" / "analysis"

NAMES = ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb")
ROWS = {"dnl_max_lsb": "dnl_high", "dnl_min_lsb": "dnl_low",
        "inl_max_lsb": "inl_high", "inl_min_lsb": "inl_low"}


def ramp(*steps):
    currents = [k * 1e-6 for k in range(32)]
    for code, shift in steps:
        currents[code] += shift * 1e-6
    return currents


def write_raw(path, columns):
    values = np.column_stack([np.asarray(column, dtype=np.float64) for column in columns.values()])
    header = ["Title: * dnl: made by the test", "Plotname: DC transfer characteristic",
              "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {len(values)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tnotype" for i, name in enumerate(columns)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())


def make_run(folder, currents, codes=tuple(range(32)), shift=None, skip=None, settle=1e-5):
    folder.mkdir(parents=True)
    write_raw(folder / "dnl.raw", {"v(v-sweep)": codes, "v(code)": codes,
                                   "i(iout)": [currents[code] for code in codes]})
    found = linearity.figures(currents)
    shift = shift or {}
    lines = [f"{name} = {found[name] + shift.get(name, 0.0):.17g}" for name in NAMES
             if name != skip]
    if skip != "settle_lsb":
        lines.append(f"settle_lsb = {settle:.17g}")
    (folder / "run.log").write_text("No. of Data Rows : 32\n" + "\n".join(lines) + "\n")
    return found


# ============================================================================
# Figures, by hand
# ============================================================================


def test_one_raised_code_by_hand():
    found = linearity.figures(ramp((10, 0.25)))
    slope = 1 - 0.25 * 5.5 / 2728
    assert found["dnl"][9] == pytest.approx(0.25)
    assert found["dnl"][10] == pytest.approx(-0.25)
    assert found["dnl_max_lsb"] == pytest.approx(0.25)
    assert found["dnl_min_lsb"] == pytest.approx(-0.25)
    assert found["inl_max_lsb"] == pytest.approx(0.25 * (1 - 1 / 32 - 5.5 * 5.5 / 2728) / slope)
    assert found["inl_min_lsb"] == pytest.approx(-0.25 * (1 / 32 + 5.5 * 15.5 / 2728) / slope)
    assert (np.argmax(found["inl"]), np.argmin(found["inl"])) == (10, 0)
    assert (len(found["dnl"]), len(found["inl"])) == (31, 32)


def test_one_lowered_code_by_hand():
    found = linearity.figures(ramp((25, -0.25)))
    slope = 1 - 0.25 * 9.5 / 2728
    assert found["dnl_min_lsb"] == pytest.approx(-0.25)
    assert found["dnl_max_lsb"] == pytest.approx(0.25)
    assert (np.argmin(found["dnl"]) + 1, np.argmax(found["dnl"]) + 1) == (25, 26)
    assert found["inl_min_lsb"] == pytest.approx(-0.25 * (1 - 1 / 32 - 9.5 * 9.5 / 2728) / slope)
    assert found["inl_max_lsb"] == pytest.approx(0.25 * (1 / 32 + 15.5 * 9.5 / 2728) / slope)
    assert (np.argmin(found["inl"]), np.argmax(found["inl"])) == (25, 31)


def test_end_points_just_rising_pass():
    found = linearity.figures([1e-6] * 31 + [1e-6 + 1e-12])
    assert found["dnl_max_lsb"] == pytest.approx(30.0)


@pytest.mark.parametrize("currents", [
    ramp()[:31], ramp() + [32e-6], ramp()[:31] + [float("nan")], [float("inf")] + ramp()[1:],
    [1e-6] * 32, ramp()[::-1], [0.0] + [(31 - k) * 1e-6 for k in range(1, 31)] + [1e-6],
])
def test_figures_refuse_what_has_no_step(currents):
    with pytest.raises(AnalysisError):
        linearity.figures(currents)


# ============================================================================
# One bench run
# ============================================================================


def test_run_of_ngspice_against_its_own_prints(tmp_path):
    shutil.copy(CASES / "ramp_dnl.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "ramp_dnl.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "run.log").write_text(result.stdout)
    found = linearity.run(tmp_path)
    assert found["dnl_min_lsb"] == pytest.approx(-0.25)
    assert found["inl_min_lsb"] == pytest.approx(-0.25 * (1 / 32 + 5.5 * 15.5 / 2728)
                                                 / (1 - 0.25 * 5.5 / 2728))


@pytest.mark.parametrize("codes", [tuple(range(32)), tuple(range(31, -1, -1))])
def test_run_sorts_by_code(tmp_path, codes):
    made = make_run(tmp_path / "tt_sample_1", ramp((10, 0.25)), codes)
    found = linearity.run(tmp_path / "tt_sample_1")
    assert found["inl"] == pytest.approx(made["inl"])
    assert found["dnl_max_lsb"] == pytest.approx(0.25)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("shift", [0.9e-6, -0.9e-6])
def test_print_just_inside_the_tolerance_passes(tmp_path, name, shift):
    make_run(tmp_path / "run", ramp((10, 0.25)), shift={name: shift})
    linearity.run(tmp_path / "run")


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("shift", [1.1e-6, -1.1e-6])
def test_print_just_past_the_tolerance_fails(tmp_path, name, shift):
    make_run(tmp_path / "run", ramp((10, 0.25)), shift={name: shift})
    with pytest.raises(AnalysisError, match=f"run.log: {name} = "):
        linearity.run(tmp_path / "run")


@pytest.mark.parametrize("codes", [(0,) + tuple(range(32))[:-1] + (30,),
                                   tuple(range(1, 32)) + (31.5,), tuple(range(31))])
def test_codes_other_than_0_to_31_fail(tmp_path, codes):
    folder = tmp_path / "run"
    folder.mkdir()
    write_raw(folder / "dnl.raw", {"code": codes, "iout": [1e-6 * k for k in range(len(codes))]})
    (folder / "run.log").write_text("dnl_max_lsb = 0\n")
    with pytest.raises(AnalysisError, match="dnl.raw"):
        linearity.run(folder)


def test_code_under_both_names_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    codes = list(range(32))
    write_raw(folder / "dnl.raw", {"code": codes, "v(code)": codes, "iout": ramp()})
    with pytest.raises(AnalysisError, match="holds code and v\\(code\\)"):
        linearity.run(folder)


@pytest.mark.parametrize("settle", [0.0, 0.9e-3])
def test_settled_codes_pass(tmp_path, settle):
    make_run(tmp_path / "run", ramp(), settle=settle)
    assert linearity.run(tmp_path / "run")["settle_lsb"] == settle


@pytest.mark.parametrize("settle", [1.1e-3, -1e-9])
def test_code_still_moving_fails(tmp_path, settle):
    make_run(tmp_path / "run", ramp(), settle=settle)
    with pytest.raises(AnalysisError, match="settle_lsb"):
        linearity.run(tmp_path / "run")


def test_missing_settle_print_fails(tmp_path):
    make_run(tmp_path / "run", ramp(), skip="settle_lsb")
    with pytest.raises(AnalysisError, match="prints no settle_lsb"):
        linearity.run(tmp_path / "run")
    assert linearity.read(tmp_path / "run")["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_missing_print_log_or_raw_fails(tmp_path):
    make_run(tmp_path / "skip", ramp(), skip="inl_min_lsb")
    with pytest.raises(AnalysisError, match="prints no inl_min_lsb"):
        linearity.run(tmp_path / "skip")
    make_run(tmp_path / "log", ramp())
    (tmp_path / "log" / "run.log").unlink()
    with pytest.raises(AnalysisError, match="no run log"):
        linearity.run(tmp_path / "log")
    make_run(tmp_path / "raw", ramp())
    (tmp_path / "raw" / "dnl.raw").unlink()
    with pytest.raises(AnalysisError, match="no raw file"):
        linearity.run(tmp_path / "raw")
    make_run(tmp_path / "nan", ramp())
    (tmp_path / "nan" / "run.log").write_text("dnl_max_lsb = nan\n")
    with pytest.raises(AnalysisError, match="not a finite number"):
        linearity.run(tmp_path / "nan")


# ============================================================================
# A sign-off configuration
# ============================================================================

# first: greatest DNL and INL; second: least DNL and INL
FIRST = ramp((10, 0.3))
SECOND = ramp((20, 0.2), (21, -0.2))


def make_config(root, runs, shift=0.0, place=None, drop=None, suffix=""):
    base = root / "build" / "signoff" / "stim_test"
    made = {}
    for folder, currents in runs.items():
        made[folder] = make_run(base / "spec" / "dnl" / folder, currents)
    worst = {}
    for name in NAMES:
        pick = max if name.endswith("max_lsb") else min
        worst[name] = pick(found[name] for found in made.values())

    figures = {f"spec.{ROWS[name]}{suffix}": value for name, value in worst.items()}
    checks = {key: {"value": value, "recorded": False, "scale": None}
              for key, value in figures.items()}
    if place == "figures":
        figures[f"spec.dnl_low{suffix}"] += shift
    if place == "checks":
        checks[f"spec.dnl_low{suffix}"]["value"] += shift
    if drop:
        del figures[drop]
    report = {"figures": figures, "checks": {"spec": {"status": "pass", "figures": checks}}}
    (base / "report.json").write_text(json.dumps(report))
    return worst


@pytest.mark.parametrize("order", [("tt_sample_1", "tt_sample_2"),
                                   ("tt_sample_2", "tt_sample_1")])
def test_worst_of_two_runs_in_either_order(tmp_path, order):
    worst = make_config(tmp_path, dict(zip(order, (FIRST, SECOND))))
    summary = linearity.config(tmp_path, "stim_test", 2)
    assert summary["runs"] == 2
    assert [folder.name for folder, _ in summary["checked"]] == ["tt_sample_1", "tt_sample_2"]
    for name in NAMES:
        assert summary["worst"][name][0] == worst[name]
    found = {name: folder.name for name, (_, folder) in summary["worst"].items()}
    assert found == {"dnl_max_lsb": order[0], "inl_max_lsb": order[0],
                     "dnl_min_lsb": order[1], "inl_min_lsb": order[1]}
    assert worst["dnl_max_lsb"] == pytest.approx(0.3)
    assert worst["dnl_min_lsb"] == pytest.approx(-0.4)


@pytest.mark.parametrize("place", ["figures", "checks"])
def test_report_just_inside_the_tolerance_passes(tmp_path, place):
    make_config(tmp_path, {"tt_sample_1": FIRST, "ss_hot_sample_40": SECOND}, 0.9e-6, place)
    linearity.config(tmp_path, "stim_test", 2)


@pytest.mark.parametrize("place", ["figures", "checks"])
def test_report_just_past_the_tolerance_fails(tmp_path, place):
    make_config(tmp_path, {"tt_sample_1": FIRST, "ss_hot_sample_40": SECOND}, -1.1e-6, place)
    with pytest.raises(AnalysisError, match=f"report.json: {place}.* spec.dnl_low"):
        linearity.config(tmp_path, "stim_test", 2)


def test_rows_held_on_the_schematic(tmp_path):
    make_config(tmp_path / "met", {"tt_sample_1": FIRST}, suffix=".schematic")
    assert linearity.config(tmp_path / "met", "stim_test", 1)["runs"] == 1
    make_config(tmp_path / "off", {"tt_sample_1": FIRST}, 1.1e-6, "checks", suffix=".schematic")
    with pytest.raises(AnalysisError, match="spec.dnl_low.schematic"):
        linearity.config(tmp_path / "off", "stim_test", 1)


def test_both_forms_of_a_figure_fail(tmp_path):
    make_config(tmp_path, {"tt_sample_1": FIRST})
    source = tmp_path / "build" / "signoff" / "stim_test" / "report.json"
    report = json.loads(source.read_text())
    report["figures"]["spec.dnl_high.schematic"] = report["figures"]["spec.dnl_high"]
    source.write_text(json.dumps(report))
    with pytest.raises(AnalysisError, match="holds spec.dnl_high and spec.dnl_high.schematic"):
        linearity.config(tmp_path, "stim_test", 1)


@pytest.mark.parametrize("runs", [1, 3])
def test_wrong_count_of_runs_fails(tmp_path, runs):
    make_config(tmp_path, {"tt_sample_1": FIRST, "tt_sample_2": SECOND})
    with pytest.raises(AnalysisError, match=f"holds 2 sample folders, not {runs}"):
        linearity.config(tmp_path, "stim_test", runs)


def test_missing_report_figure_or_folder_fails(tmp_path):
    make_config(tmp_path, {"tt_sample_1": FIRST}, drop="spec.inl_high")
    with pytest.raises(AnalysisError, match="no figure spec.inl_high"):
        linearity.config(tmp_path, "stim_test", 1)
    (tmp_path / "build" / "signoff" / "stim_test" / "report.json").unlink()
    with pytest.raises(AnalysisError, match="no sign-off report"):
        linearity.config(tmp_path, "stim_test", 1)
    with pytest.raises(AnalysisError, match="no folder"):
        linearity.config(tmp_path, "stim_other", 1)


def test_command_line(tmp_path, capsys):
    make_config(tmp_path, {"tt_sample_1": FIRST, "tt_sample_2": SECOND})
    assert main(["dnl", "stim_test", "--runs", "2", "--root", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0].endswith("settled within 1e-05 LSB")
    assert lines[-1] == ("dnl stim_test: 2 runs agree with report.json: "
                         "dnl 0.3 / -0.4 LSB, inl 0.287 / -0.2 LSB")
    assert main(["dnl", "stim_test", "--root", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")


# ============================================================================
# Figures recorded before a change of the bench
# ============================================================================


def make_record(tmp_path, runs):
    spec = tmp_path / "record"
    for folder, currents in runs.items():
        make_run(spec / folder, currents)
    path = tmp_path / "record.csv"
    path.write_text("# made by the test\n" + "\n".join(linearity.table(spec, len(runs))) + "\n")
    return path


def checked_runs(tmp_path, runs):
    spec = tmp_path / "now"
    for folder, currents in runs.items():
        make_run(spec / folder, currents)
    return [(folder, linearity.run(folder)) for folder in linearity.sample_folders(spec, len(runs))]


def test_record_of_the_same_runs_agrees(tmp_path):
    runs = {"tt_sample_1": FIRST, "ss_hot_sample_2": SECOND}
    record = linearity.recorded(make_record(tmp_path, runs))
    assert record["tt_sample_1"]["dnl_max_lsb"] == pytest.approx(0.3)
    assert linearity.against(checked_runs(tmp_path, runs), record)[0] < 1e-8


@pytest.mark.parametrize("raised", [0.0099, 0.0101])
def test_change_at_the_limit(tmp_path, raised):
    record = linearity.recorded(make_record(tmp_path, {"tt_sample_1": FIRST}))
    checked = checked_runs(tmp_path, {"tt_sample_1": ramp((10, 0.3 + raised))})
    if raised < linearity.BEFORE:
        change, folder, name = linearity.against(checked, record)
        assert folder == "tt_sample_1" and name in ("dnl_max_lsb", "dnl_min_lsb")
        assert change == pytest.approx(raised, abs=1e-4)
    else:
        with pytest.raises(AnalysisError, match="from the recorded"):
            linearity.against(checked, record)


@pytest.mark.parametrize("order", [(0.004, 0.002), (0.002, 0.004)])
def test_largest_change_in_either_order(tmp_path, order):
    record = linearity.recorded(make_record(tmp_path, {"tt_sample_1": FIRST,
                                                       "tt_sample_2": FIRST}))
    checked = checked_runs(tmp_path, {"tt_sample_1": ramp((10, 0.3 + order[0])),
                                      "tt_sample_2": ramp((10, 0.3 + order[1]))})
    change, folder, _ = linearity.against(checked, record)
    assert change == pytest.approx(0.004, abs=1e-6)
    assert folder == ("tt_sample_1" if order[0] > order[1] else "tt_sample_2")


def test_runs_missing_from_either_side_fail(tmp_path):
    record = linearity.recorded(make_record(tmp_path, {"tt_sample_1": FIRST,
                                                       "tt_sample_2": SECOND}))
    with pytest.raises(AnalysisError, match="not run .'tt_sample_2'."):
        linearity.against(checked_runs(tmp_path / "one", {"tt_sample_1": FIRST}), record)
    with pytest.raises(AnalysisError, match="not recorded .'tt_sample_3'."):
        linearity.against(checked_runs(tmp_path / "three", {"tt_sample_1": FIRST,
                                                            "tt_sample_2": SECOND,
                                                            "tt_sample_3": FIRST}), record)


@pytest.mark.parametrize("text", [
    "",
    "run,dnl_max_lsb,dnl_min_lsb,inl_max_lsb\ntt_sample_1,0,0,0\n",
    "run,dnl_max_lsb,dnl_min_lsb,inl_max_lsb,inl_min_lsb\ntt_sample_1,0,0,0\n",
    "run,dnl_max_lsb,dnl_min_lsb,inl_max_lsb,inl_min_lsb\ntt_sample_1,0,0,0,x\n",
    "run,dnl_max_lsb,dnl_min_lsb,inl_max_lsb,inl_min_lsb\ntt_sample_1,0,0,0,nan\n",
    "run,dnl_max_lsb,dnl_min_lsb,inl_max_lsb,inl_min_lsb\ntt,0,0,0,0\n",
    "run,dnl_max_lsb,dnl_min_lsb,inl_max_lsb,inl_min_lsb\ntt_sample_1,0,0,0,0\ntt_sample_1,0,0,0,0\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(AnalysisError, match="record.csv"):
        linearity.recorded(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(AnalysisError, match="record.csv"):
        linearity.recorded(tmp_path / "record.csv")


def test_committed_records_read():
    for kit in ("sky130", "sg13g2"):
        path = Path(__file__).parent / "fixtures" / "dnl_before" / f"stim_{kit}.csv"
        assert len(linearity.recorded(path)) == 200
