# ----------------------------------------------------------------------------
# test_analysis_raw.py    ngspice raw files against ngspice's own prints
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mould_stim.analysis import AnalysisError, raw

CASES = Path(__file__).parent / "cases" / "analysis"

FILES = {"binary": "ladder.raw", "ascii": "ladder_ascii.raw"}


def ngspice(deck, folder):
    shutil.copy(CASES / deck, folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def value(text):
    if "," in text:
        real, imag = text.split(",")
        return complex(float(real), float(imag))
    return float(text)


def printed(log):
    """Scalars and tables of ngspice's print lines, tables in print order."""
    scalars = {name: float(text) for name, text in re.findall(r"^(\S+) = (\S+)$", log, re.M)}
    tables = []
    lines = log.splitlines()
    for i, text in enumerate(lines):
        if text.startswith("Index "):
            rows = []
            for row in lines[i + 2:]:
                fields = row.replace(",\t", ",").split()
                if not fields or not fields[0].isdigit():
                    break
                rows.append(fields)
            tables.append({name: np.array([value(row[j]) for row in rows])
                           for j, name in enumerate(text.split())})
    return scalars, tables


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder")
    return folder, printed(ngspice("ladder.sp", folder))


# ============================================================================
# Both forms against the prints
# ============================================================================


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_plots_hold_what_ngspice_printed(ladder, form):
    folder, (scalars, tables) = ladder
    op, dc, ac = raw.read(folder / FILES[form])
    assert [plot.name for plot in (op, dc, ac)] == ["Operating Point",
                                                   "DC transfer characteristic", "AC Analysis"]
    assert [plot.flags for plot in (op, dc, ac)] == ["real", "real", "complex"]
    assert [plot.points for plot in (op, dc, ac)] == [1, 5, 7]
    assert op.title.startswith("* ladder:")
    assert op.variables == [("v(in)", "voltage"), ("v(mid)", "voltage"),
                            ("v(tap)", "voltage"), ("i(v1)", "current")]
    assert dc.variables[0] == ("v(v-sweep)", "voltage")

    for name in ("v(in)", "v(mid)", "v(tap)", "i(v1)"):
        assert op.vector(name)[0] == pytest.approx(scalars[name], rel=1e-5, abs=1e-15)
    swept, vmid, vi = tables
    assert dc.vector("v(v-sweep)") == pytest.approx(swept["v-sweep"], rel=1e-5, abs=1e-15)
    for name in ("v(mid)", "i(v1)"):
        assert dc.vector(name) == pytest.approx(swept[name], rel=1e-5, abs=1e-15)
    assert ac.vector("frequency").dtype == np.complex128
    assert ac.vector("frequency").real == pytest.approx(vmid["frequency"], rel=1e-5)
    assert ac.vector("v(mid)") == pytest.approx(vmid["v(mid)"], rel=1e-5)
    assert ac.vector("i(v1)") == pytest.approx(vi["i(v1)"], rel=1e-5)


def test_binary_and_ascii_agree(ladder):
    folder, _ = ladder
    plots = zip(raw.read(folder / FILES["binary"]), raw.read(folder / FILES["ascii"]))
    for binary, ascii_ in plots:
        assert binary.variables == ascii_.variables
        for name in binary.names():
            assert binary.vector(name) == pytest.approx(ascii_.vector(name), rel=1e-14)


def test_unknown_vector_fails(ladder):
    folder, _ = ladder
    with pytest.raises(AnalysisError, match="no vector 'v\\(out\\)'"):
        raw.read(folder / FILES["binary"])[0].vector("v(out)")


def test_name_held_twice_with_other_values_fails(ladder, tmp_path):
    folder, _ = ladder
    data = (folder / FILES["ascii"]).read_bytes()
    (tmp_path / "twice.raw").write_bytes(data.replace(b"\tv(tap)\t", b"\tv(mid)\t", 1))
    op = raw.read(tmp_path / "twice.raw")[0]
    assert op.vector("v(in)")[0] == 2.0
    with pytest.raises(AnalysisError, match="2 different vectors named 'v\\(mid\\)'"):
        op.vector("v(mid)")


# ============================================================================
# Garbled files, made from the ngspice ones
# ============================================================================


def drop_line(data, start):
    begin = data.index(start)
    return data[:begin] + data[data.index(b"\n", begin) + 1:]


def drop_last_value(data):
    body = data.rstrip()
    return body[:body.rindex(b"\n") + 1]


GARBLED = [
    ("binary", lambda data: data[:-8], "cut short"),
    ("ascii", drop_last_value, "cut short"),
    ("binary", lambda data: data.replace(b"No. Points: 7", b"No. Points: 8"), "cut short"),
    ("binary", lambda data: data.replace(b"No. Points: 5", b"No. Points: 4"), "unreadable"),
    ("ascii", lambda data: data.replace(b"No. Points: 5", b"No. Points: 4"), "more values"),
    ("binary", lambda data: drop_line(data, b"No. Points:"), "no 'No. Points:'"),
    ("ascii", lambda data: drop_line(data, b"No. Variables:"), "no 'No. Variables:'"),
    ("binary", lambda data: drop_line(data, b"Flags:"), "no 'Flags:'"),
    ("ascii", lambda data: drop_line(data, b"Variables:\n"), "unreadable header line"),
    ("binary", lambda data: data.replace(b"Flags: real", b"Flags: double", 1), "unknown flags"),
    ("ascii", lambda data: drop_line(data, b"\t2\tv(tap)"), "variable line"),
    ("binary", lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 3"),
     "the header declares 3"),
    ("ascii", lambda data: data.replace(b"1.500000000000000e+00", b"one.point.five", 1),
     "not a number"),
    ("ascii", lambda data: data.replace(b"\n 1\t", b"\n 7\t", 1), "numbered '7'"),
]


@pytest.mark.parametrize("form, garble, message", GARBLED)
def test_garbled_file_fails(ladder, tmp_path, form, garble, message):
    folder, _ = ladder
    data = (folder / FILES[form]).read_bytes()
    made = garble(data)
    assert made != data
    (tmp_path / "garbled.raw").write_bytes(made)
    with pytest.raises(AnalysisError, match=re.escape(message)):
        raw.read(tmp_path / "garbled.raw")


def test_missing_empty_and_plotless_files_fail(ladder, tmp_path):
    folder, _ = ladder
    with pytest.raises(AnalysisError, match="no raw file"):
        raw.read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(AnalysisError, match="is empty"):
        raw.read(tmp_path / "empty.raw")
    shutil.copy(folder / "ladder.sp", tmp_path / "deck.raw")
    with pytest.raises(AnalysisError, match="holds no plot"):
        raw.read(tmp_path / "deck.raw")
