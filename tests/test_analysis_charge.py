# ----------------------------------------------------------------------------
# test_analysis_charge.py    charge balance and the tighter rerun
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import transient_raw
from mould_stim.analysis import AnalysisError, charge
from mould_stim.analysis.__main__ import main

CASES = Path(__file__).parent / "cases" / "analysis"

NAME = "stim_sky130"

# the pulse_charge round as PWL corners, s and A
ROUND = [(0, 0), (1e-6, 10e-6), (200e-6, 10e-6), (201e-6, 0), (300e-6, 0), (301e-6, -10e-6),
         (499.9e-6, -10e-6), (500.9e-6, 0), (600e-6, 0)]

# equal edges cancel, so each phase carries its current times its start-to-start span
ANODIC = 10e-6 * (201e-6 - 1e-6)
NET = ANODIC - 10e-6 * (500.9e-6 - 301e-6)


def write_raw(path, columns):
    transient_raw.write_raw(path, columns, "current", "charge")


def make_run(folder, shift=None, current="i(vsense)", extra="", skip=None):
    """A run folder of the hand round, its prints moved by shift."""
    folder.mkdir(parents=True)
    time, amps = (np.array(column) for column in zip(*ROUND))
    write_raw(folder / "charge.raw", {"time": time, current: amps})
    shift = shift or {}
    values = {"q_anodic_pc": ANODIC * 1e12, "q_net_fc": NET * 1e15,
              "imbalance_pct": 100 * NET / ANODIC, "t_split_us": 300.0, "t_end_us": 600.0}
    lines = [f"{name} = {value + shift.get(name, 0.0):.12e}" for name, value in values.items()
             if name != skip]
    (folder / "run.log").write_text("No. of Data Rows : 9\n" + "\n".join(lines) + "\n" + extra)
    return folder


def signoff_run(folder):
    """The hand deck run in a sign-off folder, as signoff runs it."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "pulse_charge.sp", folder / "run.sp")
    shutil.copy(CASES / "electrode.spice", folder)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(folder / "run.sp")], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=60)
    assert result.returncode == 0, (folder / "run.log").read_text()
    return folder


def make_config(root, folders):
    base = root / "build" / "signoff" / NAME
    (base / "spice").mkdir(parents=True)
    (base / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for folder in folders:
        signoff_run(base / "spec" / "charge" / folder)
    return base / "spec" / "charge"


# ============================================================================
# Integration, by hand
# ============================================================================


def test_integrate_by_hand():
    time, current = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0]
    assert charge.integrate(time, current, 0.0, 3.0) == pytest.approx(4.0)
    assert charge.integrate(time, current, 1.0, 2.0) == pytest.approx(2.0)
    assert charge.integrate(time, current, 0.5, 2.5) == pytest.approx(0.75 + 2.0 + 0.75)
    assert charge.integrate(time, current, 0.25, 0.75) == pytest.approx(0.5)


@pytest.mark.parametrize("time, current, start, stop, message", [
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.0, 2.0, "current at point 1 is nan"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.0, 1.0, "does not increase at point 2"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.0, 1.0, "does not increase at point 2"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], -0.1, 2.0, "outside the data"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.0, 2.1, "outside the data"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.0, 1.0, "not a finite, rising span"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0, "not two equal rows"),
])
def test_integrate_refuses_bad_data_and_windows(time, current, start, stop, message):
    with pytest.raises(AnalysisError, match=message):
        charge.integrate(time, current, start, stop)


# ============================================================================
# One run
# ============================================================================


def test_ngspice_round_against_the_hand_values(tmp_path):
    folder = signoff_run(tmp_path / "tt_code_1")
    found = charge.check_run(folder)
    assert found["q_anodic_pc"] == pytest.approx(ANODIC * 1e12, abs=1e-3)
    assert found["q_net_fc"] == pytest.approx(NET * 1e15, abs=1e-3)
    assert NET == pytest.approx(1e-12)

    # ngspice's integ, as printed
    log = folder / "run.log"
    assert charge.value(log, "q_anodic_pc") == pytest.approx(ANODIC * 1e12, abs=1e-3)
    assert charge.value(log, "q_net_fc") == pytest.approx(NET * 1e15, abs=1e-3)
    assert charge.value(log, "imbalance_pct") == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("current", charge.CURRENT)
def test_both_names_of_the_branch_pass(tmp_path, current):
    found = charge.check_run(make_run(tmp_path / "run", current=current))
    assert found["imbalance_pct"] == pytest.approx(0.05)


LIMIT_FC = (charge.ABSOLUTE + charge.RELATIVE * ANODIC) * 1e15


@pytest.mark.parametrize("name, step", [("q_anodic_pc", LIMIT_FC / 1e3), ("q_net_fc", LIMIT_FC),
                                        ("imbalance_pct", charge.IMBALANCE)])
@pytest.mark.parametrize("sign", [1, -1])
def test_print_just_inside_its_tolerance_passes_and_just_past_fails(tmp_path, name, step, sign):
    charge.check_run(make_run(tmp_path / "inside", {name: sign * 0.99 * step}))
    with pytest.raises(AnalysisError, match=f"run.log: {name} = "):
        charge.check_run(make_run(tmp_path / "past", {name: sign * 1.01 * step}))


@pytest.mark.parametrize("kind, message", [
    ("garbled", "unreadable line 'q_net_fc = 1.0e+03 fC'"),
    ("not a number", "q_net_fc = 1.0e+0x is not a finite number"),
    ("duplicated", "prints q_net_fc 2 times"),
    ("missing print", "prints no t_end_us"),
    ("missing raw", "no raw file"),
    ("missing vector", "holds none of i(vsense), vsense#branch"),
    ("both vectors", "holds i(vsense) and vsense#branch"),
    ("nan", "current at point 3 is nan"),
])
def test_bad_input_fails(tmp_path, kind, message):
    folder = tmp_path / "run"
    extra = {"garbled": "q_net_fc = 1.0e+03 fC\n", "not a number": "q_net_fc = 1.0e+0x\n",
             "duplicated": "q_net_fc = 1.0e+03\n"}.get(kind, "")
    make_run(folder, current="v(ea)" if kind == "missing vector" else "i(vsense)",
             skip="q_net_fc" if extra else ("t_end_us" if kind == "missing print" else None),
             extra=extra)
    if kind == "duplicated":
        with open(folder / "run.log", "a") as log:
            log.write(f"q_net_fc = {NET * 1e15:.12e}\n")
    if kind == "missing raw":
        (folder / "charge.raw").unlink()
    time, amps = (np.array(column) for column in zip(*ROUND))
    if kind == "both vectors":
        write_raw(folder / "charge.raw", {"time": time, "i(vsense)": amps, "vsense#branch": amps})
    if kind == "nan":
        amps[3] = float("nan")
        write_raw(folder / "charge.raw", {"time": time, "i(vsense)": amps})
    with pytest.raises(AnalysisError, match=re.escape(message)):
        charge.check_run(folder)


# ============================================================================
# The tighter rerun
# ============================================================================


@pytest.mark.parametrize("deck, init, reltol, tight", [
    ("", "", 1e-3, "1e-6"),
    (".options reltol=1e-4\n", "", 1e-4, "1e-6"),
    (".OPTION abstol=1p\n+ RELTOL = 0.5m\n.option reltol=2e-4\n", "option reltol=1e-2\n",
     2e-4, "1e-6"),
    ("", "option reltol=1.1e-5\n", 1.1e-5, "1e-6"),
    ("", "option reltol=0.9e-5\n", 0.9e-5, "9e-7"),
])
def test_rerun_sets_reltol_a_decade_tighter_and_at_most_1e_6(tmp_path, deck, init, reltol,
                                                            tight):
    spec = make_config(tmp_path, ["tt_code_1"])
    folder = spec / "tt_code_1"
    text = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(text.replace(".include", deck + ".include", 1))
    (spec.parent.parent / "spice" / ".spiceinit").write_text("set num_threads=1\n" + init)
    out = tmp_path / "tight"

    found = charge.rerun(tmp_path, NAME, folder, out)
    assert found["reltol"] == pytest.approx(reltol)
    assert found["tight_reltol"] == pytest.approx(float(tight))
    assert found["max_step"] == pytest.approx(0.5e-6)
    assert found["tight_max_step"] == pytest.approx(0.25e-6)
    lines = (out / "run.sp").read_text().splitlines()
    assert lines[lines.index(".control") - 1] == f".options reltol={tight}"
    assert "tran 0.5u 600u 0 2.5e-7" in lines
    assert (out / "electrode.spice").is_file() and (out / "charge.raw").is_file()
    assert found["q_net_fc"] == pytest.approx(1000, abs=1e-3)
    assert found["tight_q_net_fc"] == pytest.approx(1000, abs=1e-3)


@pytest.mark.parametrize("line, halved, step", [
    ("tran 20n 570.5u 0 500n", "tran 20n 570.5u 0 2.5e-7", 500e-9),
    ("  .TRAN 1n 1u 0 10n uic", "  .TRAN 1n 1u 0 5e-9 uic", 10e-9),
])
def test_max_step_halved(line, halved, step):
    lines = ["* deck", ".control", line, "print x", ".endc"]
    changed, found, tight = charge.halve_max_step(lines, "run.sp")
    assert changed == lines[:2] + [halved] + lines[3:]
    assert (found, tight) == (pytest.approx(step), pytest.approx(step / 2))


@pytest.mark.parametrize("lines, message", [
    (["print x"], "holds 0 tran commands"),
    (["tran 1n 1u 0 1n", "tran 1n 2u 0 1n"], "holds 2 tran commands"),
    (["tran 1n 1u"], "gives no maximum step"),
    (["tran 1n 1u 0 fast"], "maximum step fast is not a positive number"),
    (["tran 1n 1u 0 -1n"], "maximum step -1n is not a positive number"),
    (["tran 1n 1u", "+ 0 1n"], "runs on past its line"),
])
def test_max_step_missing_or_garbled_fails(lines, message):
    with pytest.raises(AnalysisError, match=re.escape(message)):
        charge.halve_max_step(lines, "run.sp")


@pytest.mark.parametrize("original, tight", [(1000.0, 1019.9), (1000.0, 980.1),
                                             (-5.0, 14.9), (14.9, -5.0)])
def test_nets_just_within_20_fc_agree(original, tight):
    assert charge.agreement(original, tight) == pytest.approx(tight - original)


@pytest.mark.parametrize("original, tight", [(1000.0, 1020.1), (1000.0, 979.9),
                                             (-5.0, 15.1), (15.1, -5.0),
                                             (1000.0, float("nan"))])
def test_nets_just_past_20_fc_fail(original, tight):
    with pytest.raises(AnalysisError, match="apart by more than 20 fC"):
        charge.agreement(original, tight)


def test_failed_runs_fail(tmp_path, monkeypatch):
    spec = make_config(tmp_path, ["tt_code_1"])
    folder = spec / "tt_code_1"
    out = tmp_path / "tight"

    # reltol set where the tighter line would not hold
    text = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(text.replace(".endc", "option reltol=1e-4\n.endc"))
    with pytest.raises(AnalysisError, match="sets reltol after its .control line"):
        charge.rerun(tmp_path, NAME, folder, out)

    # a deck that prints nothing
    (folder / "run.sp").write_text(text.replace("print q_anodic_pc", "echo q_anodic_pc"))
    with pytest.raises(AnalysisError, match="tight/run.log prints no q_net_fc"):
        charge.rerun(tmp_path, NAME, folder, out)
    (folder / "run.sp").write_text(text)

    # a time-out and a missing ngspice
    def late(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    with monkeypatch.context() as patch:
        patch.setattr(charge.subprocess, "run", late)
        with pytest.raises(AnalysisError, match="ran past 1800 s"):
            charge.rerun(tmp_path, NAME, folder, out)
    with monkeypatch.context() as patch:
        patch.setenv("PATH", str(tmp_path / "nowhere"))
        with pytest.raises(AnalysisError, match="ngspice is not on PATH"):
            charge.rerun(tmp_path, NAME, folder, out)

    # no deck, no init folder, no kit
    with pytest.raises(AnalysisError, match="no deck"):
        charge.rerun(tmp_path, NAME, tmp_path / "empty", out)
    with pytest.raises(AnalysisError, match="SPICE_USERINIT_DIR"):
        charge.rerun(tmp_path, "stim_sg13g2", folder, out)
    (tmp_path / "build" / "signoff" / "stim_test" / "spice").mkdir(parents=True)
    with pytest.raises(AnalysisError, match="unknown kit 'test'"):
        charge.rerun(tmp_path, "stim_test", folder, out)


def test_kits_of_the_configurations():
    assert charge.kit_of("stim_sky130").pdk == "sky130A"
    assert charge.kit_of("stim_sg13g2").pdk == "ihp-sg13g2"
    assert charge.kit_of("stim_sg13g2.sim.charge").pdk == "ihp-sg13g2"


# ============================================================================
# A sign-off configuration
# ============================================================================


def test_configuration_and_command_line(tmp_path, capsys):
    spec = make_config(tmp_path, ["tt_code_1", "tt_code_31", "ss_hot_code_1"])
    summary = charge.config(tmp_path, NAME, 3, ["tt", "ss_hot"])
    assert [found["folder"].name for found in summary["checked"]] == [
        "ss_hot_code_1", "tt_code_1", "tt_code_31"]
    assert [found["out"] for found in summary["reruns"]] == [
        tmp_path / "build" / "analysis" / NAME / "charge_tight" / folder
        for folder in ("tt_code_1", "ss_hot_code_1")]

    assert main(["charge", NAME, "--runs", "3", "--rerun-corners", "tt,ss_hot",
                 "--root", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 + 2 + 1
    assert lines[1].startswith("tt_code_1: anodic 2000 pC, net 1000 fC, imbalance 0.05 %")
    assert lines[3].startswith("tt_code_1: reltol 1e-3 and 1e-6, maximum step 5e-7 and "
                               "2.5e-7 s, net 1000 and 1000 fC")
    assert lines[-1] == f"charge {NAME}: 3 runs agree with their logs, 2 reruns within 20 fC"

    # wrong count, a corner with no code-1 run, a misnamed folder
    assert main(["charge", NAME, "--rerun-corners", "tt", "--root", str(tmp_path)]) == 1
    assert "holds 3 runs, not 10" in capsys.readouterr().err
    with pytest.raises(AnalysisError, match="no run .*ff_cold_code_1 to rerun"):
        charge.config(tmp_path, NAME, 3, ["ff_cold"])
    with pytest.raises(AnalysisError, match="no corner to rerun"):
        charge.config(tmp_path, NAME, 3, [])
    (spec / "tt_sample_1").mkdir()
    (spec / "tt_sample_1" / "run.log").write_text("")
    with pytest.raises(AnalysisError, match="is not named corner_code_N"):
        charge.config(tmp_path, NAME, 4, ["tt"])


def test_rerun_past_the_limit_fails_the_configuration(tmp_path, monkeypatch):
    make_config(tmp_path, ["tt_code_1", "ss_hot_code_1"])
    monkeypatch.setattr(charge, "AGREEMENT_FC", -1.0)
    with pytest.raises(AnalysisError, match="2 of 2 reruns fail: tt_code_1: net charge"):
        charge.config(tmp_path, NAME, 2, ["tt", "ss_hot"])


# ============================================================================
# The state machine's file in a rerun
# ============================================================================


def test_cosimulation_files_are_found(tmp_path):
    deck = tmp_path / "run.sp"
    (tmp_path / "cosim12").write_text("compiled state machine\n")
    deck.write_text('* charge\n.model ctrl d_cosim simulation = "ivlng"\n'
                    '+ sim_args = ["./cosim12"]\n.end\n')
    assert charge.cosimulations(deck, tmp_path) == [Path("cosim12")]


def test_cosimulation_outside_the_folder_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "cosim12").write_text("compiled state machine\n")
    deck = folder / "run.sp"
    deck.write_text('* charge\n.model ctrl d_cosim simulation="ivlng" sim_args=["../cosim12"]\n')
    with pytest.raises(AnalysisError, match="reaches outside"):
        charge.cosimulations(deck, folder)


def test_cosimulation_by_absolute_path_is_left_in_place(tmp_path):
    target = tmp_path / "cosim12"
    target.write_text("compiled state machine\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f'* charge\n.model ctrl d_cosim simulation="ivlng" sim_args=["{target}"]\n')
    assert charge.cosimulations(deck, tmp_path) == []
