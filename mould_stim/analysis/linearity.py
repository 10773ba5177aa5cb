# ----------------------------------------------------------------------------
# analysis/linearity.py    DNL and INL of the DAC from the dnl bench
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np

from . import AnalysisError, raw
from .log import printed

CODES = 32
TOLERANCE = 1e-6                # LSB, against the bench's own print
SETTLE = 1e-3                   # LSB, drift of a held code over its last 10 us
BEFORE = 0.01                   # LSB, a run's figures against the recorded ones

# figure -> sign-off row, and whether its worst is the greatest
FIGURES = {
    "dnl_max_lsb": ("dnl_high", max),
    "dnl_min_lsb": ("dnl_low", min),
    "inl_max_lsb": ("inl_high", max),
    "inl_min_lsb": ("inl_low", min),
}

SAMPLE = re.compile(r"(.+)_sample_(\d+)")

# ngspice 45 writes a let vector of type voltage as v(name), of type current as i(name)
VECTORS = {"code": ("code", "v(code)"), "iout": ("iout", "i(iout)")}


# ============================================================================
# Figures of one run
# ============================================================================


def figures(currents):
    """DNL against the end-point step and INL against the least-squares line."""
    currents = np.asarray(currents, dtype=np.float64)
    if currents.shape != (CODES,):
        raise AnalysisError(f"{currents.size} currents, DNL and INL take one per code 0 to 31")

    bad = np.flatnonzero(~np.isfinite(currents))
    if bad.size:
        raise AnalysisError(f"the current at code {bad[0]} is {currents[bad[0]]}, not finite")

    # end-point LSB and DNL
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise AnalysisError(f"code 31 ({currents[-1]:.6g} A) is not above code 0 "
                            f"({currents[0]:.6g} A), so the step is not positive")

    dnl = np.diff(currents) / lsb - 1

    # INL against the least-squares line
    codes = np.arange(CODES, dtype=np.float64)
    slope, intercept = np.polyfit(codes, currents, 1)
    if not slope > 0:
        raise AnalysisError(f"the least-squares line falls ({slope:.6g} A per code)")
    inl = (currents - (slope * codes + intercept)) / slope

    return {"dnl_max_lsb": float(dnl.max()), "dnl_min_lsb": float(dnl.min()),
            "inl_max_lsb": float(inl.max()), "inl_min_lsb": float(inl.min()),
            "dnl": dnl, "inl": inl}


def bench_vector(source, plot, name):
    held = [form for form in VECTORS[name] if form in plot.names()]
    if len(held) != 1:
        raise AnalysisError(f"{source}: plot '{plot.name}' holds "
                            f"{' and '.join(held) or 'none'} of {', '.join(VECTORS[name])}")
    return plot.vector(held[0])


def read(folder):
    """Figures of one bench run, held to the values the bench printed."""
    folder = Path(folder)
    source = folder / "dnl.raw"
    plots = raw.read(source)
    if len(plots) != 1:
        raise AnalysisError(f"{source} holds {len(plots)} plots, the dnl bench writes one")
    plot = plots[0]
    if plot.flags != "real":
        raise AnalysisError(f"{source}: plot '{plot.name}' is {plot.flags}, not real")
    if plot.points != CODES:
        raise AnalysisError(f"{source}: {plot.points} points, not one per code 0 to 31")

    # a swept code may come back as 2.9999999999999996
    codes = bench_vector(source, plot, "code")
    whole = np.rint(codes)
    if (np.max(np.abs(codes - whole)) > 1e-6
            or not np.array_equal(np.sort(whole), np.arange(CODES))):
        raise AnalysisError(f"{source}: the codes are not 0 to 31, each once")
    try:
        found = figures(bench_vector(source, plot, "iout")[np.argsort(whole)])
    except AnalysisError as error:
        raise AnalysisError(f"{source}: {error}") from None

    # the bench's own figures
    log = folder / "run.log"
    for name in FIGURES:
        value = printed(log, name)
        if abs(value - found[name]) > TOLERANCE:
            raise AnalysisError(f"{log}: {name} = {value:.9g}, the raw file gives "
                                f"{found[name]:.9g} LSB")
    return found


def run(folder):
    """Figures of one run of the code steps, whose every code has settled."""
    found = read(folder)
    log = Path(folder) / "run.log"
    settle = printed(log, "settle_lsb")
    if not 0 <= settle <= SETTLE:
        raise AnalysisError(f"{log}: settle_lsb = {settle:.6g}, a held code moves by more than "
                            f"{SETTLE:g} LSB over its last 10 us")
    found["settle_lsb"] = settle
    return found


# ============================================================================
# A sign-off configuration
# ============================================================================


def sample_key(folder):
    match = SAMPLE.fullmatch(folder.name)
    if not match:
        raise AnalysisError(f"{folder} is not named corner_sample_N")
    return match[1], int(match[2])


def report_values(source, report, row):
    """A row's figure at both places where the sign-off report holds it.

    Until stim_core is laid out, the row is held on the schematic and its
    figure is spec.ROW.schematic; a report holding both forms is refused,
    because the dnl folders then hold runs of two netlists.
    """
    keys = [key for key in (f"spec.{row}", f"spec.{row}.schematic")
            if key in (report.get("figures") or {})]
    if len(keys) != 1:
        found = " and ".join(keys) or "neither"
        raise AnalysisError(f"{source} holds {found} of spec.{row} and spec.{row}.schematic "
                            f"under figures, so no figure {f'spec.{row}'} to compare")
    key = keys[0]
    try:
        values = {"figures": report["figures"][key],
                  "checks.spec.figures": report["checks"]["spec"]["figures"][key]["value"]}
    except (KeyError, TypeError):
        raise AnalysisError(f"{source} holds no figure {key} under figures and "
                            f"checks.spec.figures") from None
    for where, value in values.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise AnalysisError(f"{source}: {where} {key} = {value!r} is not a finite number")
    return key, values


def sample_folders(spec, runs):
    """The corner_sample_N folders of the dnl bench, in corner and sample order."""
    spec = Path(spec)
    if not spec.is_dir():
        raise AnalysisError(f"no folder {spec}")
    folders = sorted((path for path in spec.glob("*_sample_*") if path.is_dir()), key=sample_key)
    if len(folders) != runs:
        raise AnalysisError(f"{spec} holds {len(folders)} sample folders, not {runs}")
    return folders


def config(root, name, runs):
    """Every corner and sample of a configuration, the worst held to report.json."""
    base = Path(root) / "build" / "signoff" / name
    folders = sample_folders(base / "spec" / "dnl", runs)

    # worst over corners and samples
    checked = [(folder, run(folder)) for folder in folders]
    worst = {}
    for figure, (_, pick) in FIGURES.items():
        folder, found = pick(checked, key=lambda item: item[1][figure])
        worst[figure] = (found[figure], folder)

    # against the sign-off report
    source = base / "report.json"
    try:
        report = json.loads(source.read_text())
    except FileNotFoundError:
        raise AnalysisError(f"no sign-off report {source}") from None
    except json.JSONDecodeError as error:
        raise AnalysisError(f"{source}: {error}") from None
    for figure, (row, _) in FIGURES.items():
        value, folder = worst[figure]
        key, values = report_values(source, report, row)
        for where, recorded in values.items():
            if abs(recorded - value) > TOLERANCE:
                raise AnalysisError(f"{source}: {where} {key} = {recorded:.9g}, the runs "
                                    f"give {value:.9g} LSB at {folder.name}")

    return {"runs": len(checked), "worst": worst, "checked": checked}


# ============================================================================
# Figures recorded before a change of the bench
# ============================================================================


def table(spec, runs):
    """CSV lines of every sample run's four figures, for a record."""
    lines = ["run," + ",".join(FIGURES)]
    for folder in sample_folders(spec, runs):
        found = read(folder)
        lines.append(folder.name + "," + ",".join(f"{found[name]:.9g}" for name in FIGURES))
    return lines


def recorded(path):
    """Run name -> the four figures of a record written by table."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror}") from None
    header = "run," + ",".join(FIGURES)
    if not lines or lines[0] != header:
        raise AnalysisError(f"{path}: the first line is not '{header}'")
    record = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        values = [raw.number(field) for field in fields[1:]]
        if (len(fields) != len(FIGURES) + 1 or not SAMPLE.fullmatch(fields[0])
                or any(value is None or not math.isfinite(value) for value in values)):
            raise AnalysisError(f"{path}:{number}: unreadable line '{line}'")
        if fields[0] in record:
            raise AnalysisError(f"{path}:{number}: {fields[0]} again")
        record[fields[0]] = dict(zip(FIGURES, values))
    return record


def against(checked, record, tolerance=BEFORE):
    """The largest change of any figure of any run from its record."""
    runs = {folder.name for folder, _ in checked}
    if runs != set(record):
        missing = sorted(set(record) - runs)
        extra = sorted(runs - set(record))
        raise AnalysisError(f"the runs and the record differ: not run {missing[:3]}, "
                            f"not recorded {extra[:3]}")
    largest = (0.0, None, None)
    for folder, found in checked:
        for name in FIGURES:
            change = abs(found[name] - record[folder.name][name])
            if change > tolerance:
                raise AnalysisError(f"{folder.name}: {name} = {found[name]:.6g} LSB, "
                                    f"{change:.3g} LSB from the recorded "
                                    f"{record[folder.name][name]:.6g}")
            if change > largest[0] or largest[1] is None:
                largest = (change, folder.name, name)
    return largest
