# ----------------------------------------------------------------------------
# analysis/charge.py    charge balance of the charge bench
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import kits
from . import AnalysisError, raw
from .log import printed

# against the bench's prints
ABSOLUTE = 1e-15                # C
RELATIVE = 1e-6                 # of |q_anodic|
IMBALANCE = 1e-6                # %, absolute

AGREEMENT_FC = 20.0             # fC, net charge of the tighter rerun
DEFAULT_RELTOL = 1e-3           # ngspice's default
TIGHT_RELTOL = 1e-6             # the rerun's loosest reltol
TIMEOUT = 1800                  # s, a guard; running into it fails

# ngspice 45 writes the branch as i(vsense), its internal name is vsense#branch
CURRENT = ("i(vsense)", "vsense#branch")
# the state machine that a bench loads, copied into its run folder
SIM_ARGS = re.compile(r"sim_args\s*=\s*\[([^\]]*)\]", re.IGNORECASE)

PRINTS = ("q_anodic_pc", "q_net_fc", "imbalance_pct", "t_split_us", "t_end_us")

RUN = re.compile(r"(.+)_code_(\d+)")
OPTION = re.compile(r"\s*\.?opt(ion)?s?\s", re.IGNORECASE)
RELTOL = re.compile(r"\breltol\s*=\s*(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
CONTROL = re.compile(r"\s*\.control\b", re.IGNORECASE)
TRAN = re.compile(r"\s*\.?tran\b", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                          re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ============================================================================
# Integration
# ============================================================================


def integrate(time, current, start, stop):
    """Trapezoid integral of the current from start to stop, ends interpolated."""
    time = np.asarray(time, dtype=np.float64)
    current = np.asarray(current, dtype=np.float64)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise AnalysisError(f"{time.size} times and {current.size} currents, "
                            f"not two equal rows of at least 2")
    for label, values in (("time", time), ("current", current)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise AnalysisError(f"{label} at point {bad[0]} is {values[bad[0]]}, not finite")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        raise AnalysisError(f"time does not increase at point {steps[0] + 1} "
                            f"({time[steps[0]]:.9g} then {time[steps[0] + 1]:.9g} s)")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise AnalysisError(f"window {start:.9g} to {stop:.9g} s is not a finite, rising span")
    if start < time[0] or stop > time[-1]:
        raise AnalysisError(f"window {start:.9g} to {stop:.9g} s lies outside the data, "
                            f"{time[0]:.9g} to {time[-1]:.9g} s")

    # interior samples, with both ends interpolated
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    currents = np.concatenate(([np.interp(start, time, current)], current[inside],
                               [np.interp(stop, time, current)]))
    return float(np.trapezoid(currents, times))


# ============================================================================
# One bench run
# ============================================================================


def value(log, name):
    """A printed 'name = number' line, with nothing after the number."""
    found = printed(log, name)
    for line in Path(log).read_text(errors="replace").splitlines():
        if re.match(rf"\s*{re.escape(name)}\s*=", line) and len(line.split("=", 1)[1].split()) != 1:
            raise AnalysisError(f"{log}: unreadable line '{line.strip()[:60]}'")
    return found


def waveform(folder):
    """Time and the VSENSE current of a run's charge.raw."""
    source = Path(folder) / "charge.raw"
    plots = raw.read(source)
    if len(plots) != 1:
        raise AnalysisError(f"{source} holds {len(plots)} plots, the charge bench writes one")
    plot = plots[0]
    if plot.flags != "real":
        raise AnalysisError(f"{source}: plot '{plot.name}' is {plot.flags}, not real")
    held = [name for name in CURRENT if name in plot.names()]
    if len(held) != 1:
        raise AnalysisError(f"{source}: plot '{plot.name}' holds "
                            f"{' and '.join(held) or 'none'} of {', '.join(CURRENT)}")
    return plot.vector("time"), plot.vector(held[0])


def check_run(folder):
    """Charges of one run from its raw file, held to the values it printed."""
    folder = Path(folder)
    time, current = waveform(folder)
    log = folder / "run.log"
    found = {name: value(log, name) for name in PRINTS}

    # windows
    split, end = 1e-6 * found["t_split_us"], 1e-6 * found["t_end_us"]
    if not 0 < split < end:
        raise AnalysisError(f"{log}: t_split_us = {found['t_split_us']:.9g} and t_end_us = "
                            f"{found['t_end_us']:.9g} are not two rising times after 0")
    try:
        anodic = integrate(time, current, 0.0, split)
        net = integrate(time, current, 0.0, end)
    except AnalysisError as error:
        raise AnalysisError(f"{folder / 'charge.raw'}: {error}") from None
    if anodic == 0:
        raise AnalysisError(f"{folder / 'charge.raw'}: no anodic charge, so no imbalance")
    imbalance = 100 * net / anodic

    # against the prints
    limit = ABSOLUTE + RELATIVE * abs(anodic)
    charge_off = 0.0
    for name, computed, scale in (("q_anodic_pc", anodic, 1e-12), ("q_net_fc", net, 1e-15)):
        off = abs(found[name] * scale - computed)
        if not off <= limit:
            raise AnalysisError(f"{log}: {name} = {found[name]:.9g}, the raw file gives "
                                f"{computed / scale:.9g}, apart by more than "
                                f"{limit / scale:.6g}")
        charge_off = max(charge_off, off)
    imbalance_off = abs(found["imbalance_pct"] - imbalance)
    if not imbalance_off <= IMBALANCE:
        raise AnalysisError(f"{log}: imbalance_pct = {found['imbalance_pct']:.9g}, the raw file "
                            f"gives {imbalance:.9g} %, apart by more than {IMBALANCE:g} %")

    return {"folder": folder, "q_anodic_pc": anodic * 1e12, "q_net_fc": net * 1e15,
            "imbalance_pct": imbalance, "charge_off_fc": charge_off * 1e15,
            "charge_limit_fc": limit * 1e15, "imbalance_off_pct": imbalance_off}


# ============================================================================
# Solver check, tighter
# ============================================================================


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix]


def compact(value):
    """A value as ngspice reads it, with no padded exponent (1e-5)."""
    mantissa, exponent = f"{value:.6e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(line)
    return lines


def includes(path, folder, seen=None):
    """Files a deck includes by a relative path found in its folder, nested ones too."""
    seen = [] if seen is None else seen
    for line in logical_lines(path.read_text(errors="replace")):
        match = INCLUDE.match(line)
        if not match:
            continue
        name = Path(match[2].strip("\"'"))
        if name.is_absolute() or not (folder / name).is_file():
            continue
        if ".." in name.parts:
            raise AnalysisError(f"{path}: include '{name}' reaches outside {folder}")
        if name not in seen:
            seen.append(name)
            includes(folder / name, folder, seen)
    return seen


def cosimulations(path, folder):
    """Files that d_cosim models of a deck load by a relative path found in its folder."""
    found = []
    for line in logical_lines(path.read_text(errors="replace")):
        for arguments in SIM_ARGS.findall(line):
            for argument in re.findall(r'"([^"]*)"', arguments):
                name = Path(argument)
                if name.is_absolute() or not (folder / name).is_file():
                    continue
                if ".." in name.parts:
                    raise AnalysisError(f"{path}: d_cosim file '{name}' reaches outside {folder}")
                found.append(name)
    return found


def reltol_settings(text, where, folder, depth=0):
    """The reltol values a deck's text sets, in order, its includes read in place."""
    if depth > 20:
        raise AnalysisError(f"{where}: includes nested over 20 deep")
    settings = []
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if match:
            name = Path(match[2].strip("\"'"))
            if not name.is_absolute() and (folder / name).is_file():
                included = folder / name
                settings += reltol_settings(included.read_text(errors="replace"), included,
                                            folder, depth + 1)
            continue
        if OPTION.match(line):
            for text in RELTOL.findall(line):
                found = spice_number(text)
                if found is None or not math.isfinite(found) or found <= 0:
                    raise AnalysisError(f"{where}: reltol={text} is not a positive number")
                settings.append(found)
    return settings


def run_reltol(deck, spice):
    """The reltol a run was made at, and the place of its .control line.

    The deck's last setting holds, else the last of the .spiceinit that
    signoff ran with, else ngspice's 1e-3.
    """
    folder = deck.parent
    lines = deck.read_text(errors="replace").splitlines()
    controls = [i for i, line in enumerate(lines) if CONTROL.match(line)]
    if len(controls) != 1:
        raise AnalysisError(f"{deck} holds {len(controls)} .control lines, not one")
    control = controls[0]

    # a setting from .control on would override one placed ahead of it
    if reltol_settings("\n".join(lines[control:]), deck, folder):
        raise AnalysisError(f"{deck} sets reltol after its .control line, so a tighter "
                            f"setting ahead of that line would not hold")

    found = reltol_settings("\n".join(lines), deck, folder)
    init = spice / ".spiceinit"
    if not found and init.is_file():
        found = reltol_settings(init.read_text(errors="replace"), init, folder)
    return (found[-1] if found else DEFAULT_RELTOL), control


def halve_max_step(lines, deck):
    """The deck's one tran command with its maximum step halved, and both steps.

    ngspice reads 'tran TSTEP TSTOP TSTART TMAX [uic]'; a command without
    TMAX leaves the step to ngspice, so there is nothing to halve.
    """
    found = [i for i, line in enumerate(lines) if TRAN.match(line)]
    if len(found) != 1:
        raise AnalysisError(f"{deck} holds {len(found)} tran commands, not one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise AnalysisError(f"{deck}: the tran command runs on past its line")
    words = lines[index].split()
    if len(words) < 5:
        raise AnalysisError(f"{deck}: '{lines[index].strip()}' gives no maximum step")
    step = spice_number(words[4])
    if step is None or not math.isfinite(step) or step <= 0:
        raise AnalysisError(f"{deck}: maximum step {words[4]} is not a positive number")
    words[4] = compact(step / 2)
    indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
    changed = list(lines)
    changed[index] = indent + " ".join(words)
    return changed, step, step / 2


def kit_of(name):
    """The kit of a configuration name such as stim_sky130 or stim_sky130.sim.charge."""
    try:
        return kits.get(name.split(".")[0].rsplit("_", 1)[-1])
    except kits.KitError as error:
        raise AnalysisError(f"configuration {name}: {error}") from None


def rerun(root, name, folder, out):
    """A run again at a tighter reltol and half its maximum step; both net charges."""
    root, folder, out = Path(root), Path(folder), Path(out)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise AnalysisError(f"no deck {deck}")
    spice = (root / "build" / "signoff" / name / "spice").resolve()
    if not spice.is_dir():
        raise AnalysisError(f"no folder {spice} for SPICE_USERINIT_DIR")
    kit = kit_of(name)
    if out.resolve() == folder.resolve():
        raise AnalysisError(f"{out} is the run folder itself")
    original = value(folder / "run.log", "q_net_fc")
    reltol, control = run_reltol(deck, spice)
    tight = min(reltol / 10, TIGHT_RELTOL)
    lines, max_step, tight_max_step = halve_max_step(
        deck.read_text(errors="replace").splitlines(), deck)

    # a fresh copy, the tighter setting ahead of .control
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    copied = includes(deck, folder)
    copied += [name for name in cosimulations(deck, folder) if name not in copied]
    if (folder / "cells.spice").is_file() and Path("cells.spice") not in copied:
        copied.append(Path("cells.spice"))
    for included in copied:
        (out / included).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / included, out / included)
    lines.insert(control, f".options reltol={compact(tight)}")
    copy = out / "run.sp"
    copy.write_text("\n".join(lines) + "\n")

    # ngspice, as signoff runs it
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice), PDK=kit.pdk)
    log = out / "run.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", str(copy.resolve())], cwd=out,
                                    env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
    except FileNotFoundError:
        raise AnalysisError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AnalysisError(f"{copy}: ngspice ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        raise AnalysisError(f"{copy}: ngspice exited with {result.returncode}, see {log}")

    return {"folder": folder, "out": out, "reltol": reltol, "tight_reltol": tight,
            "max_step": max_step, "tight_max_step": tight_max_step,
            "q_net_fc": original, "tight_q_net_fc": value(log, "q_net_fc")}


def agreement(original_fc, tight_fc):
    """Difference of the two net charges, held to AGREEMENT_FC."""
    difference = tight_fc - original_fc
    if not abs(difference) <= AGREEMENT_FC:
        raise AnalysisError(f"net charge {original_fc:.6g} fC, {tight_fc:.6g} fC in the "
                            f"tighter rerun, apart by more than {AGREEMENT_FC:g} fC")
    return difference


# ============================================================================
# A sign-off configuration
# ============================================================================


def run_key(folder):
    match = RUN.fullmatch(folder.name)
    if not match:
        raise AnalysisError(f"{folder} is not named corner_code_N")
    return match[1], int(match[2])


def holds_run(folder):
    return folder.is_dir() and any((folder / name).exists()
                                   for name in ("run.sp", "run.log", "charge.raw"))


def rerun_one(root, name, folder):
    out = Path(root) / "build" / "analysis" / name / "charge_tight" / folder.name
    try:
        found = rerun(root, name, folder, out)
        found["difference_fc"] = agreement(found["q_net_fc"], found["tight_q_net_fc"])
        return found, None
    except AnalysisError as error:
        return None, f"{folder.name}: {error}"


def config(root, name, runs, corners_for_rerun):
    """The charge runs of a configuration, and code 1 of some corners rerun tighter."""
    spec = Path(root) / "build" / "signoff" / name / "spec" / "charge"
    if not spec.is_dir():
        raise AnalysisError(f"no folder {spec}")
    folders = sorted((path for path in spec.iterdir() if holds_run(path)), key=run_key)
    if len(folders) != runs:
        raise AnalysisError(f"{spec} holds {len(folders)} runs, not {runs}")
    checked = [check_run(folder) for folder in folders]

    # code 1 of each corner asked for
    corners = list(dict.fromkeys(corners_for_rerun))
    if not corners:
        raise AnalysisError("no corner to rerun")
    chosen = []
    for corner in corners:
        folder = spec / f"{corner}_code_1"
        if folder not in folders:
            raise AnalysisError(f"no run {folder} to rerun")
        chosen.append(folder)

    # one ngspice process a corner
    workers = min(len(chosen), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda folder: rerun_one(root, name, folder), chosen))
    failures = [failure for _, failure in results if failure]
    if failures:
        raise AnalysisError(f"{len(failures)} of {len(chosen)} reruns fail: "
                            + "; ".join(failures))

    return {"runs": len(checked), "checked": checked,
            "reruns": [found for found, _ in results]}
