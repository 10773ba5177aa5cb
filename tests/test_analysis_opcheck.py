# ----------------------------------------------------------------------------
# test_analysis_opcheck.py    held code currents against fresh operating points
# ----------------------------------------------------------------------------

import pytest

from mould_stim.analysis import AnalysisError, opcheck
from mould_stim.analysis.__main__ import main

CORNERS = ("tt", "ss_hot")
LSB = 8e-6


def write_log(folder, apart=None, lsb=LSB, skip=None, text=None):
    """A run log whose held currents lie the given LSB off the operating points."""
    apart = apart or {}
    folder.mkdir(parents=True)
    lines = [f"lsb_amps = {lsb:.17g}"]
    for code in opcheck.CODES:
        fresh = 1.5e-6 + code * LSB
        lines.append(f"held_code{code} = {fresh + apart.get(code, 0.0) * LSB:.17g}")
        lines.append(f"op_code{code} = {fresh:.17g}")
    lines = [line for line in lines if not skip or not line.startswith(skip + " ")]
    (folder / "run.log").write_text(text if text is not None else "\n".join(lines) + "\n")


def make_config(root, corners, fs=None):
    """Opcheck runs, and fs runs lying fs[corner] LSB below the held code 31."""
    base = root / "build" / "signoff"
    spec = base / "stim_test.sim.opcheck" / "spec" / "opcheck"
    fs = fs or {}
    for corner, apart in corners.items():
        write_log(spec / corner, apart)
        folder = base / "stim_test" / "spec" / "fs" / corner
        folder.mkdir(parents=True)
        held = 1.5e-6 + 31 * LSB + apart.get(31, 0.0) * LSB
        (folder / "run.log").write_text(f"iout_ua = {1e6 * (held - fs.get(corner, 0.0) * LSB):.17g}\n"
                                        f"ivddl_ua = 3.1\n")
    return spec


def test_apart_by_hand(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log").write_text("lsb_amps = 8e-6\nheld_code1 = 9.5622e-6\n"
                                    "op_code1 = 9.5522e-6\nheld_code16 = 1.2957e-4\n"
                                    "op_code16 = 1.2957e-4\nheld_code31 = 2.4954e-4\n"
                                    "op_code31 = 2.49541e-4\n")
    found = opcheck.run(folder)
    assert found["codes"][1]["lsb"] == pytest.approx(0.00125)
    assert found["codes"][16]["lsb"] == 0
    assert found["codes"][31]["lsb"] == pytest.approx(-0.000125)


@pytest.mark.parametrize("apart", [0.0009, -0.0009])
def test_just_inside_passes(tmp_path, apart):
    make_config(tmp_path, {"tt": {16: apart}, "ss_hot": {}})
    corner, where, found = opcheck.config(tmp_path, "stim_test", CORNERS)["worst"]
    assert (corner, where) == ("tt", "code 16")
    assert found == pytest.approx(apart, rel=1e-6)


@pytest.mark.parametrize("apart", [0.0011, -0.0011])
def test_just_past_fails(tmp_path, apart):
    make_config(tmp_path, {"tt": {}, "ss_hot": {31: apart}})
    with pytest.raises(AnalysisError, match="ss_hot: at code 31 .* LSB apart"):
        opcheck.config(tmp_path, "stim_test", CORNERS)


@pytest.mark.parametrize("order", [(0.0004, -0.0007), (-0.0007, 0.0004)])
def test_worst_corner_in_either_order(tmp_path, order):
    make_config(tmp_path, {"tt": {1: order[0]}, "ss_hot": {1: order[1]}})
    corner, where, found = opcheck.config(tmp_path, "stim_test", CORNERS)["worst"]
    assert corner == ("tt" if abs(order[0]) > abs(order[1]) else "ss_hot")
    assert (where, found) == ("code 1", pytest.approx(-0.0007, rel=1e-6))


@pytest.mark.parametrize("apart", [0.0009, 0.0011])
def test_fs_at_the_limit(tmp_path, apart):
    make_config(tmp_path, {"tt": {}, "ss_hot": {}}, fs={"ss_hot": apart})
    if apart < opcheck.AGREEMENT:
        corner, where, found = opcheck.config(tmp_path, "stim_test", CORNERS)["worst"]
        assert (corner, where, found) == ("ss_hot", "fs", pytest.approx(apart, rel=1e-6))
    else:
        with pytest.raises(AnalysisError, match="ss_hot: at fs .* LSB apart"):
            opcheck.config(tmp_path, "stim_test", CORNERS)


def test_missing_fs_run_fails(tmp_path):
    make_config(tmp_path, {"tt": {}, "ss_hot": {}})
    (tmp_path / "build" / "signoff" / "stim_test" / "spec" / "fs" / "tt" / "run.log").unlink()
    with pytest.raises(AnalysisError, match="no run log .*fs/tt/run.log"):
        opcheck.config(tmp_path, "stim_test", CORNERS)


def test_missing_corner_print_or_log_fails(tmp_path):
    spec = make_config(tmp_path, {"tt": {}})
    with pytest.raises(AnalysisError, match="no folder .*ss_hot"):
        opcheck.config(tmp_path, "stim_test", CORNERS)
    with pytest.raises(AnalysisError, match="no corner"):
        opcheck.config(tmp_path, "stim_test", [])
    write_log(tmp_path / "skip", skip="op_code16")
    with pytest.raises(AnalysisError, match="prints no op_code16"):
        opcheck.run(tmp_path / "skip")
    (spec / "tt" / "run.log").unlink()
    with pytest.raises(AnalysisError, match="no run log"):
        opcheck.run(spec / "tt")


@pytest.mark.parametrize("text", ["lsb_amps = x\n", "lsb_amps = 8e-6\nlsb_amps = 8e-6\n",
                                  "lsb_amps = nan\n"])
def test_garbled_log_fails(tmp_path, text):
    write_log(tmp_path / "run", text=text)
    with pytest.raises(AnalysisError, match="lsb_amps"):
        opcheck.run(tmp_path / "run")


@pytest.mark.parametrize("lsb", [0.0, -LSB])
def test_steps_that_do_not_rise_fail(tmp_path, lsb):
    write_log(tmp_path / "run", lsb=lsb)
    with pytest.raises(AnalysisError, match="do not rise"):
        opcheck.run(tmp_path / "run")


def test_command_line(tmp_path, capsys):
    make_config(tmp_path, {"tt": {31: 0.0002}, "ss_hot": {}})
    assert main(["opcheck", "stim_test", "--root", str(tmp_path), "--corners", "tt,ss_hot"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[-1] == ("opcheck stim_test: 2 corners agree within 0.001 LSB, "
                         "worst +0.0002 LSB at tt code 31")
    assert lines[0].endswith("against fs +0")
    assert main(["opcheck", "stim_test", "--root", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
