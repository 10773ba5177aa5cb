# ----------------------------------------------------------------------------
# test_nodeset.py    nodesets of the core from operating points of both kits
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mould_stim import nodeset
from mould_stim.analysis import AnalysisError


def write_raw(path, columns, points=1):
    names = list(columns)
    values = np.array([[columns[name]] * points for name in names], dtype=np.float64).T
    header = ["Title: * op: made by the test", "Plotname: Operating Point", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())
    return path


SKY130 = {"v(vddh)": 5.0, "v(xdut.top)": 1.2476, "v(xdut.xdac.x)": 0.45778,
          "v(xdut.xdac.xarray.xu0.tail)": 0.974,
          "v(m.xdut.xmir.xsh.msky130_fd_pr__nfet_g5v0d10v5#body)": 1e-9}
SG13G2 = {"v(vddh)": 3.3, "v(xdut.top)": 0.82004, "v(xdut.xdac.x)": 0.333,
          "v(xdut.xdac.vr)": 0.3331}


def test_voltages_keep_core_nodes_only(tmp_path):
    found = nodeset.voltages(write_raw(tmp_path / "op.raw", SKY130))
    assert found == {"xdut.top": 1.2476, "xdut.xdac.x": 0.45778}


def test_lines_choose_each_corner_by_vddh():
    points = {5.5: {"xdut.top": 1.1}, 5.0: {"xdut.top": 1.2476}, 4.5: {"xdut.top": 1.3},
              3.6: {"xdut.top": 0.7, "xdut.xdac.vr": 0.3},
              3.3: {"xdut.top": 0.82004, "xdut.xdac.vr": 0.3331},
              3.0: {"xdut.top": 0.9, "xdut.xdac.vr": 0.36}}
    text = nodeset.lines(points, "made by the test")
    assert text[0] == "* made by the test"
    assert text[2:] == [
        ".nodeset v(xdut.top) = {5.25 < vddh ? 1.1 : 4.75 < vddh ? 1.248 : 4.05 < vddh ? 1.3 : "
        "3.45 < vddh ? 0.7 : 3.15 < vddh ? 0.82 : 0.9}",
        ".nodeset v(xdut.xdac.vr) = 0.3331"]


@pytest.mark.parametrize("order", [(5.0, 3.3), (3.3, 5.0)])
def test_lines_sort_the_supplies_in_either_order(order):
    points = {vddh: {"xdut.top": vddh / 4} for vddh in order}
    assert nodeset.lines(points, "t")[2] == ".nodeset v(xdut.top) = {4.15 < vddh ? 1.25 : 0.825}"


def test_supplies_of_a_limits_file(tmp_path):
    path = tmp_path / "stim_test.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nparams = {vddh = 3.30}\n'
                    '[[corner]]\nname = "ss_cold"\nparams = {vddh = 3.00}\n')
    assert nodeset.supplies(path) == {"tt": 3.3, "ss_cold": 3.0}
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(AnalysisError, match="no VDDH"):
        nodeset.supplies(path)


def test_command_line_writes_the_file(tmp_path):
    for kit, vddh, columns in (("sky130", (5.0, 4.5, 5.5), SKY130), ("sg13g2", (3.3, 3.0, 3.6), SG13G2)):
        limits = tmp_path / "signoff" / f"stim_{kit}.limits.toml"
        limits.parent.mkdir(parents=True, exist_ok=True)
        limits.write_text("".join(f'[[corner]]\nname = "{corner}"\nparams = {{vddh = {value}}}\n'
                                  for corner, value in zip(nodeset.CORNERS, vddh)))
        for corner in nodeset.CORNERS:
            folder = tmp_path / "build/signoff" / f"stim_{kit}.sim.opcheck/spec/opcheck" / corner
            folder.mkdir(parents=True)
            write_raw(folder / "code0.raw", columns)
    out = tmp_path / "nodeset.inc"
    assert nodeset.main(["the core at code 0", "0", "--root", str(tmp_path), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* the core at code 0"
    assert lines[2] == (".nodeset v(xdut.top) = {5.25 < vddh ? 1.248 : 4.75 < vddh ? 1.248 : "
                        "4.05 < vddh ? 1.248 : 3.45 < vddh ? 0.82 : 3.15 < vddh ? 0.82 : 0.82}")
    assert len(lines) == 5

    # a missing operating point fails and writes nothing
    (tmp_path / "build/signoff/stim_sg13g2.sim.opcheck/spec/opcheck/ff_cold/code0.raw").unlink()
    out.unlink()
    assert nodeset.main(["t", "0", "--root", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_garbled_or_empty_operating_point_fails(tmp_path):
    with pytest.raises(AnalysisError):
        nodeset.voltages(tmp_path / "none.raw")
    with pytest.raises(AnalysisError, match="not one operating point"):
        nodeset.voltages(write_raw(tmp_path / "two.raw", SKY130, points=2))
    with pytest.raises(AnalysisError, match="no node of the core"):
        nodeset.voltages(write_raw(tmp_path / "bare.raw", {"v(vddh)": 5.0}))
    (tmp_path / "bad.raw").write_text("Title: nothing\n")
    with pytest.raises(AnalysisError):
        nodeset.voltages(tmp_path / "bad.raw")
