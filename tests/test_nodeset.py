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


def test_lines_choose_each_kit_by_vddh():
    text = nodeset.lines({"sky130": {"xdut.top": 1.2476, "xdut.xdac.x": 0.45778},
                          "sg13g2": {"xdut.top": 0.82004, "xdut.xdac.x": 0.333,
                                     "xdut.xdac.vr": 0.3331}}, "made by the test")
    assert text[0] == "* made by the test"
    assert text[2:] == [".nodeset v(xdut.top) = {vddh > 4 ? 1.248 : 0.82}",
                        ".nodeset v(xdut.xdac.vr) = 0.3331",
                        ".nodeset v(xdut.xdac.x) = {vddh > 4 ? 0.4578 : 0.333}"]


def test_command_line_writes_the_file(tmp_path):
    sky = write_raw(tmp_path / "sky.raw", SKY130)
    sg = write_raw(tmp_path / "sg.raw", SG13G2)
    out = tmp_path / "nodeset.inc"
    assert nodeset.main(["the core at code 0", str(sky), str(sg), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* the core at code 0"
    assert len(lines) == 5


def test_missing_garbled_or_empty_operating_point_fails(tmp_path, capsys):
    with pytest.raises(AnalysisError):
        nodeset.voltages(tmp_path / "none.raw")
    with pytest.raises(AnalysisError, match="not one operating point"):
        nodeset.voltages(write_raw(tmp_path / "two.raw", SKY130, points=2))
    with pytest.raises(AnalysisError, match="no node of the core"):
        nodeset.voltages(write_raw(tmp_path / "bare.raw", {"v(vddh)": 5.0}))
    (tmp_path / "bad.raw").write_text("Title: nothing\n")
    sg = write_raw(tmp_path / "sg.raw", SG13G2)
    out = tmp_path / "nodeset.inc"
    assert nodeset.main(["t", str(tmp_path / "bad.raw"), str(sg), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not out.exists()
