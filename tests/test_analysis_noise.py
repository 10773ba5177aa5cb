# ----------------------------------------------------------------------------
# test_analysis_noise.py    noise contributions and the switch's thermal floor
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mould_stim.analysis import AnalysisError, noise
from mould_stim.analysis.__main__ import main

CASES = Path(__file__).parent / "cases" / "analysis"

INTEGRATED = "Integrated Noise - V^2 or A^2"
DEVICE = "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8"


def write_raw(path, columns, name=INTEGRATED):
    pairs = list(columns.items()) if isinstance(columns, dict) else list(columns)
    columns = [column for column, _ in pairs]
    values = np.array([[value for _, value in pairs]], dtype=np.float64)
    header = ["Title: * noise: made by the test", f"Plotname: {name}", "Flags: real",
              f"No. Variables: {len(columns)}", "No. Points: 1", "Variables:"]
    header += [f"\t{i}\t{column}\tvoltage^2" for i, column in enumerate(columns)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())


def plot(total, **shares):
    columns = {"inoise_total": total * 1e6, "onoise_total": total}
    for name, value in shares.items():
        columns[f"onoise_total_{name}"] = value
    return columns


# the bottom switch of the bench at its hand value: 2 mS, 5e-9 Hz of squared gain
SWITCH = "onoise_total.m.xdut.xbr.xnb.msky130_fd_pr__nfet_g5v0d10v5.id"
SWITCH_HAND = 4 * 1.380649e-23 * 300.15 * 2e-3 * 5e-9


def make_run(folder, columns, shift=0.0, switch=SWITCH_HAND, prints=None):
    folder.mkdir(parents=True)
    columns = dict(columns)
    if switch is not None:
        columns[SWITCH] = switch
    write_raw(folder / "noise.raw", columns)
    irms_na = math.sqrt(columns["onoise_total"]) * 1e9 * (1 + shift)
    lines = {"irms_na": f"{irms_na:.17g}", "nb_gain2_hz": "5e-09", "nb_gds_ms": "2"}
    lines.update(prints or {})
    (folder / "run.log").write_text("No. of Data Rows : 31\n" + "".join(
        f"{name} = {value}\n" for name, value in lines.items() if value is not None))
    (folder / "run.sp").write_text("* noise\n.temp 27\n.end\n")


# ============================================================================
# An ngspice run of two resistors
# ============================================================================


def test_resistors_against_4kt_over_r(tmp_path):
    shutil.copy(CASES / "resistors_noise.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "resistors_noise.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "run.log").write_text(result.stdout)

    summary = noise.run(tmp_path, switch=False)
    assert [name for name, _ in summary["largest"]] == ["onoise_total_r1", "onoise_total_r2"]
    total, found = noise.contributions(tmp_path / "noise.raw")
    assert set(found) == {f"onoise_total_{device}{generator}" for device in ("r1", "r2")
                          for generator in ("", "_thermal", "_1overf")}
    for device, ohms in (("r1", 10e3), ("r2", 40e3)):
        ratio = noise.thermal(found[f"onoise_total_{device}"], 1 / ohms, 27, 10e3 - 10)
        assert ratio == pytest.approx(1, 1e-3)
    assert total == pytest.approx(4 * 1.380649e-23 * 300.15 * (1 / 10e3 + 1 / 40e3) * 9990, 1e-3)


# ============================================================================
# Contributions
# ============================================================================


def test_devices_without_their_generators(tmp_path):
    shares = {"r1": 1e-20, "r1_thermal": 1e-20, "r10": 3e-20, "r10_thermal": 3e-20,
              "r2": 2e-20, "r3": 0.5e-20, "r4": 4e-20, "r5": 0.0}
    columns = plot(14e-20, **shares)
    columns[DEVICE] = 3.5e-20
    columns[DEVICE + ".1overf"] = 3.4e-20
    make_run(tmp_path / "tt", columns)
    summary = noise.run(tmp_path / "tt")
    assert summary["largest"] == [("onoise_total_r4", 4e-20), (DEVICE, 3.5e-20),
                                  ("onoise_total_r10", 3e-20), ("onoise_total_r2", 2e-20),
                                  ("onoise_total_r1", 1e-20)]
    assert summary["irms_na"] == pytest.approx(math.sqrt(14e-20) * 1e9)


@pytest.mark.parametrize("share", [0.0, 1e-30, 1e-20 * (1 + 0.5e-9)])
def test_contribution_just_inside_its_limits_passes(tmp_path, share):
    write_raw(tmp_path / "noise.raw", plot(1e-20, r1=share))
    assert noise.contributions(tmp_path / "noise.raw")[1] == {"onoise_total_r1": share}


@pytest.mark.parametrize("columns, message", [
    (plot(1e-20, r1=float("nan")), "onoise_total_r1 = nan is not a finite, non-negative"),
    (plot(1e-20, r1=-1e-30), "onoise_total_r1 = -1e-30 is not a finite, non-negative"),
    (plot(1e-20, r1=float("inf")), "onoise_total_r1 = inf is not a finite, non-negative"),
    (plot(1e-20, r1=1e-20 * (1 + 2e-9)), "is above onoise_total"),
    (plot(float("nan"), r1=1e-21), "onoise_total = nan is not a positive"),
    (plot(0.0, r1=0.0), "onoise_total = 0.0 is not a positive"),
    (plot(-1e-20, r1=0.0), "onoise_total = -1e-20 is not a positive"),
    (plot(1e-20), "no contribution"),
])
def test_bad_contribution_fails(tmp_path, columns, message):
    write_raw(tmp_path / "noise.raw", columns)
    with pytest.raises(AnalysisError, match=message):
        noise.contributions(tmp_path / "noise.raw")


@pytest.mark.parametrize("second", [2e-21, -2e-21])
def test_generators_of_one_name_are_each_held(tmp_path, second):
    columns = [("onoise_total", 1e-20), ("onoise_total_n.x1.flicker", 1e-21),
               ("onoise_total_n.x1.flicker", second)]
    write_raw(tmp_path / "noise.raw", columns)
    if second < 0:
        with pytest.raises(AnalysisError, match="flicker#2 = -2e-21 is not a finite"):
            noise.contributions(tmp_path / "noise.raw")
    else:
        _, found = noise.contributions(tmp_path / "noise.raw")
        assert found == {"onoise_total_n.x1.flicker": 1e-21,
                         "onoise_total_n.x1.flicker#2": 2e-21}


@pytest.mark.parametrize("name, message", [("Noise Spectral Density Curves", "no integrated"),
                                           ("Integrated Noise", "sets sqrnoise")])
def test_plot_other_than_integrated_power_fails(tmp_path, name, message):
    write_raw(tmp_path / "noise.raw", plot(1e-20, r1=1e-20), name)
    with pytest.raises(AnalysisError, match=message):
        noise.contributions(tmp_path / "noise.raw")


# ============================================================================
# The switch's thermal floor, 4kT gds
# ============================================================================

HAND = 4 * 1.380649e-23 * (85 + 273.15) * 2e-3 * 9990 * 2.0 ** 2


@pytest.mark.parametrize("ratio", [0.501, 1.0, 1.999])
def test_switch_just_inside_a_factor_of_2_passes(ratio):
    assert noise.thermal(HAND * ratio, 2e-3, 85, 9990, 2.0) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.499, 2.001, -1.0, float("nan")])
def test_switch_just_past_a_factor_of_2_fails(ratio):
    with pytest.raises(AnalysisError):
        noise.thermal(HAND * ratio, 2e-3, 85, 9990, 2.0)


@pytest.mark.parametrize("gds, band", [(float("nan"), 9990), (0.0, 9990), (2e-3, 0.0)])
def test_switch_without_a_floor_fails(gds, band):
    with pytest.raises(AnalysisError):
        noise.thermal(HAND, gds, 85, band, 2.0)


# ============================================================================
# Bench runs and a sign-off configuration
# ============================================================================


@pytest.mark.parametrize("shift", [0.9e-6, -0.9e-6])
def test_print_just_inside_the_tolerance_passes(tmp_path, shift):
    make_run(tmp_path / "tt", plot(4e-14, r1=4e-14), shift)
    noise.run(tmp_path / "tt")


@pytest.mark.parametrize("shift", [1.1e-6, -1.1e-6])
def test_print_just_past_the_tolerance_fails(tmp_path, shift):
    make_run(tmp_path / "tt", plot(4e-14, r1=4e-14), shift)
    with pytest.raises(AnalysisError, match="irms_na = "):
        noise.run(tmp_path / "tt")


def test_missing_log_or_raw_fails(tmp_path):
    make_run(tmp_path / "log", plot(4e-14, r1=4e-14))
    (tmp_path / "log" / "run.log").write_text("No. of Data Rows : 31\n")
    with pytest.raises(AnalysisError, match="prints no irms_na"):
        noise.run(tmp_path / "log")
    make_run(tmp_path / "raw", plot(4e-14, r1=4e-14))
    (tmp_path / "raw" / "noise.raw").unlink()
    with pytest.raises(AnalysisError, match="no raw file"):
        noise.run(tmp_path / "raw")


def make_config(root, runs):
    spec = root / "build" / "signoff" / "stim_test" / "spec" / "noise"
    for folder, total in runs.items():
        make_run(spec / folder, plot(total, r1=total))
    return spec


@pytest.mark.parametrize("totals, worst", [((9e-14, 4e-14), "ff_cold"),
                                           ((4e-14, 9e-14), "ss_hot")])
def test_worst_of_two_corners_in_either_order(tmp_path, totals, worst):
    make_config(tmp_path, dict(zip(("ff_cold", "ss_hot"), totals)))
    summary = noise.config(tmp_path, "stim_test", 2)
    assert summary["runs"] == 2
    assert summary["worst"][0] == pytest.approx(300.0)
    assert summary["worst"][1].name == worst


def test_wrong_count_of_corners_fails(tmp_path):
    spec = make_config(tmp_path, {"tt": 4e-14, "ss_hot": 9e-14})
    (spec / "notes").mkdir()
    assert noise.config(tmp_path, "stim_test", 2)["runs"] == 2
    with pytest.raises(AnalysisError, match="holds 2 runs, not 3"):
        noise.config(tmp_path, "stim_test", 3)
    (spec / "ff_cold").mkdir()
    (spec / "ff_cold" / "run.sp").write_text("* noise\n")
    with pytest.raises(AnalysisError, match="no raw file"):
        noise.config(tmp_path, "stim_test", 3)
    with pytest.raises(AnalysisError, match="no folder"):
        noise.config(tmp_path, "stim_other", 3)


def test_command_line(tmp_path, capsys):
    make_config(tmp_path, {"tt": 4e-14, "ss_hot": 9e-14})
    assert main(["noise", "stim_test", "--runs", "2", "--root", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("ss_hot: 300 nA, largest onoise_total_r1 at 100.0 %, bottom switch at "
                        "1 times 4kT gds")
    assert lines[-1] == ("noise stim_test: 2 of 2 runs agree with their logs: 300 nA at worst, "
                         "at ss_hot, 0 listed misses")
    assert main(["noise", "stim_test", "--root", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")


# ============================================================================
# Listed misses
# ============================================================================


def make_trap(root):
    """Two corners, one with a negative switch contribution."""
    spec = make_config(root, {"tt": 4e-14})
    make_run(spec / "ff_cold", plot(9e-14, r1=9e-14, xnb_id=-3e-30))
    return spec


# ============================================================================
# The bottom switch against 4kT gds
# ============================================================================


@pytest.mark.parametrize("factor", [0.51, 1.0, 1.99])
def test_switch_within_a_factor_of_two_passes(tmp_path, factor):
    make_run(tmp_path / "tt", plot(1e-20, r1=1e-20), switch=factor * SWITCH_HAND)
    assert noise.run(tmp_path / "tt")["switch_ratio"] == pytest.approx(factor, 1e-9)


@pytest.mark.parametrize("factor", [0.49, 2.01])
def test_switch_just_past_a_factor_of_two_fails(tmp_path, factor):
    make_run(tmp_path / "tt", plot(1e-20, r1=1e-20), switch=factor * SWITCH_HAND)
    with pytest.raises(AnalysisError, match="beyond a factor of 2"):
        noise.run(tmp_path / "tt")


def test_switch_at_another_temperature_moves_its_hand_value(tmp_path):
    make_run(tmp_path / "hot", plot(1e-20, r1=1e-20), switch=SWITCH_HAND * 398.15 / 300.15)
    (tmp_path / "hot" / "run.sp").write_text("* noise\n.temp 125\n.end\n")
    assert noise.run(tmp_path / "hot")["switch_ratio"] == pytest.approx(1, 1e-9)


def test_switch_generators_of_sg13g2_add(tmp_path):
    columns = plot(1e-20, r1=1e-20)
    columns["onoise_total_n.xdut.xbr.xnb.nsg13_hv_nmos_idid"] = 0.75 * SWITCH_HAND
    columns["onoise_total_n.xdut.xbr.xnb.nsg13_hv_nmos_ididedge"] = 0.25 * SWITCH_HAND
    columns["onoise_total_n.xdut.xbr.xnb.nsg13_hv_nmos_flicker"] = 9 * SWITCH_HAND
    make_run(tmp_path / "tt", columns, switch=None)
    assert noise.run(tmp_path / "tt")["switch_ratio"] == pytest.approx(1, 1e-9)


@pytest.mark.parametrize("switch, prints, deck, message", [
    (None, None, None, "no channel thermal generator of xdut.xbr.xnb"),
    (SWITCH_HAND, {"nb_gain2_hz": None}, None, "prints no nb_gain2_hz"),
    (SWITCH_HAND, {"nb_gds_ms": None}, None, "prints no nb_gds_ms"),
    (SWITCH_HAND, {"nb_gds_ms": "two"}, None, "nb_gds_ms"),
    (SWITCH_HAND, {"nb_gds_ms": "-2"}, None, "gds -0.002 S"),
    (SWITCH_HAND, None, "* noise\n.end\n", "0 .temp lines"),
    (SWITCH_HAND, None, "* noise\n.temp hot\n.end\n", "is not a number"),
])
def test_switch_without_its_inputs_fails(tmp_path, switch, prints, deck, message):
    make_run(tmp_path / "tt", plot(1e-20, r1=1e-20), switch=switch, prints=prints)
    if deck:
        (tmp_path / "tt" / "run.sp").write_text(deck)
    with pytest.raises(AnalysisError, match=message):
        noise.run(tmp_path / "tt")


def test_listed_miss_is_reported_and_passes(tmp_path):
    make_trap(tmp_path)
    summary = noise.config(tmp_path, "stim_test", 2, ["xnb_id"])
    assert [folder.name for folder, _ in summary["missed"]] == ["ff_cold"]
    assert [found["folder"].name for found in summary["checked"]] == ["tt"]
    assert summary["worst"][1].name == "tt"


def test_unlisted_failure_still_fails(tmp_path):
    make_trap(tmp_path)
    with pytest.raises(AnalysisError, match="xnb_id = -3e-30"):
        noise.config(tmp_path, "stim_test", 2)
    with pytest.raises(AnalysisError, match="xnb_id"):
        noise.config(tmp_path, "stim_test", 2, ["xna_id"])


def test_listed_miss_that_no_longer_occurs_fails(tmp_path):
    make_config(tmp_path, {"tt": 4e-14, "ff_cold": 9e-14})
    with pytest.raises(AnalysisError, match="no longer seen: xnb_id"):
        noise.config(tmp_path, "stim_test", 2, ["xnb_id"])


def test_misses_file_is_read_strictly(tmp_path):
    from mould_stim.analysis.__main__ import listed
    good = tmp_path / "good.toml"
    good.write_text('[[miss]]\ncheck = "noise"\nconfig = "stim_test"\nmatch = "xnb_id"\n'
                    'reason = "a kit model trap"\n')
    assert listed("noise", "stim_test", good) == ["xnb_id"]
    assert listed("noise", "stim_other", good) == []
    assert listed("dnl", "stim_test", good) == []
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[miss]]\ncheck = "noise"\nconfig = "stim_test"\nmatch = \n')
    with pytest.raises(AnalysisError):
        listed("noise", "stim_test", garbled)
    reasonless = tmp_path / "reasonless.toml"
    reasonless.write_text('[[miss]]\ncheck = "noise"\nconfig = "stim_test"\nmatch = "xnb_id"\n')
    with pytest.raises(AnalysisError, match="needs check, config, match and reason"):
        listed("noise", "stim_test", reasonless)
    with pytest.raises(AnalysisError):
        listed("noise", "stim_test", tmp_path / "missing.toml")


def test_committed_misses_file_reads():
    from mould_stim.analysis.__main__ import listed
    assert listed("noise", "stim_sky130") == [
        "onoise_total.m.xdut.xbr.xnb.msky130_fd_pr__nfet_g5v0d10v5"]
    assert listed("noise", "stim_sg13g2") == []
