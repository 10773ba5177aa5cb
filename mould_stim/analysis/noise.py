# ----------------------------------------------------------------------------
# analysis/noise.py    integrated noise contributions of the noise bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from . import AnalysisError, raw
from .log import printed

INTEGRATED = "Integrated Noise - V^2 or A^2"
TOTAL = "onoise_total"
ABOVE = 1e-9                    # relative, a contribution over the total
TOLERANCE = 1e-6                # relative, against the bench's own print
LARGEST = 5

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# the closed bottom switch of the noise bench, and its channel thermal
# generators in each kit's names
SWITCH = "xdut.xbr.xnb."
THERMAL = (".id", "_idid", "_ididedge")


# ============================================================================
# Contributions
# ============================================================================


def contributions(path):
    """Integrated output noise power and every device's and generator's share."""
    path = Path(path)
    plots = [plot for plot in raw.read(path) if plot.name.startswith("Integrated Noise")]
    if not plots:
        raise AnalysisError(f"{path} holds no integrated-noise plot")
    if len(plots) > 1:
        raise AnalysisError(f"{path} holds {len(plots)} integrated-noise plots")
    plot = plots[0]

    # without sqrnoise the plot is "Integrated Noise" and holds square roots, which do not add
    if plot.name != INTEGRATED:
        raise AnalysisError(f"{path}: plot '{plot.name}' is not '{INTEGRATED}'; "
                            f"the bench sets sqrnoise")
    if plot.flags != "real" or plot.points != 1:
        raise AnalysisError(f"{path}: the integrated plot holds {plot.points} {plot.flags} "
                            f"points, not one real point")

    total = float(plot.vector(TOTAL)[0])
    if not math.isfinite(total) or total <= 0:
        raise AnalysisError(f"{path}: {TOTAL} = {total} is not a positive number")

    # NaN fails every comparison, so the guards ask for what passes
    # the SG13G2 models give two generators of one device the same name, so
    # each column is taken by its place and a repeat is numbered
    found = {}
    for index, (name, _) in enumerate(plot.variables):
        if not name.startswith(TOTAL) or name == TOTAL:
            continue
        repeat = 2
        while name in found:
            name = f"{name.split('#')[0]}#{repeat}"
            repeat += 1
        value = float(plot.column(index)[0])
        if not (math.isfinite(value) and value >= 0):
            raise AnalysisError(f"{path}: {name} = {value} is not a finite, non-negative power")
        if not value <= total * (1 + ABOVE):
            raise AnalysisError(f"{path}: {name} = {value:.9g} is above {TOTAL} = {total:.9g}")
        found[name] = value
    if not found:
        raise AnalysisError(f"{path}: no contribution besides {TOTAL}")
    return total, found


def devices(found):
    """The device totals among contributions, without their generators."""
    def generator(name):
        return any(name != other and name.startswith(other) and name[len(other)] in "._"
                   for other in found)
    return {name: value for name, value in found.items() if not generator(name)}


def thermal(measured_a2, gds_s, temp_c, band_hz, gain=1.0):
    """Ratio of a switch's noise to 4kT gds over the band; held within a factor of 2."""
    for label, value in (("noise", measured_a2), ("gds", gds_s), ("temperature", temp_c),
                         ("band", band_hz), ("gain", gain)):
        if not math.isfinite(value):
            raise AnalysisError(f"switch {label} {value} is not finite")
    if gds_s <= 0 or band_hz <= 0 or gain == 0:
        raise AnalysisError(f"switch gds {gds_s} S, band {band_hz} Hz and gain {gain} "
                            f"leave no thermal noise to compare with")


    hand = 4 * BOLTZMANN * (temp_c + KELVIN) * gds_s * band_hz * gain ** 2
    ratio = measured_a2 / hand
    if not 0.5 <= ratio <= 2:
        raise AnalysisError(f"switch noise {measured_a2:.6g} A^2 is {ratio:.4g} times "
                            f"4kT gds ({hand:.6g} A^2), beyond a factor of 2")
    return ratio


# ============================================================================
# Bench runs
# ============================================================================


def switch_thermal(found):
    """Channel thermal noise of the bottom switch at the output, over its generators."""
    held = [name for name in found
            if SWITCH in name and any(name.split("#")[0].endswith(end) for end in THERMAL)]
    if not held:
        raise AnalysisError(f"no channel thermal generator of {SWITCH.strip('.')} among the "
                            f"contributions")
    return sum(found[name] for name in held)


def temperature(deck):
    """The run's .temp line, degrees C."""
    deck = Path(deck)
    try:
        lines = [line.split() for line in deck.read_text(errors="replace").splitlines()
                 if line.lower().startswith(".temp")]
    except FileNotFoundError:
        raise AnalysisError(f"no deck {deck}") from None
    if len(lines) != 1 or len(lines[0]) != 2:
        raise AnalysisError(f"{deck}: {len(lines)} .temp lines, not one with a value")
    try:
        return float(lines[0][1])
    except ValueError:
        raise AnalysisError(f"{deck}: .temp {lines[0][1]} is not a number") from None


def run(folder, switch=True):
    """Contributions of one bench run, the total held to the printed irms_na, and
    the bottom switch held to its hand thermal noise (a deck without the bridge
    leaves that out by switch=False)."""
    folder = Path(folder)
    total, found = contributions(folder / "noise.raw")
    irms_na = math.sqrt(total) * 1e9

    # the bench's own total
    log = folder / "run.log"
    value = printed(log, "irms_na")
    if abs(value - irms_na) > TOLERANCE * irms_na:
        raise AnalysisError(f"{log}: irms_na = {value:.9g}, the raw file gives {irms_na:.9g} nA")


    # bottom switch against 4kT gds, through the squared gain that the bench
    # integrated over the band
    ratio = None
    if switch:
        gain2_hz = printed(log, "nb_gain2_hz")
        gds_s = printed(log, "nb_gds_ms") * 1e-3
        ratio = thermal(switch_thermal(found), gds_s, temperature(folder / "run.sp"), gain2_hz)

    # largest devices
    largest = sorted(devices(found).items(), key=lambda item: item[1], reverse=True)[:LARGEST]
    return {"folder": folder, "total_a2": total, "irms_na": irms_na, "largest": largest,
            "switch_ratio": ratio}


def holds_run(folder):
    return folder.is_dir() and any((folder / name).exists()
                                   for name in ("run.sp", "run.log", "noise.raw"))


def config(root, name, runs, listed=()):
    """Every corner's noise run of a configuration.

    A run that fails with a message holding one of the listed texts is a listed
    miss; every listed text must be met at least once, and any other failure
    fails.
    """
    spec = Path(root) / "build" / "signoff" / name / "spec" / "noise"
    if not spec.is_dir():
        raise AnalysisError(f"no folder {spec}")
    folders = sorted(path for path in spec.iterdir() if holds_run(path))
    if len(folders) != runs:
        raise AnalysisError(f"{spec} holds {len(folders)} runs, not {runs}")

    checked, missed, failed = [], [], []
    for folder in folders:
        try:
            checked.append(run(folder))
        except AnalysisError as error:
            text = str(error)
            match = next((listed_text for listed_text in listed if listed_text in text), None)
            (missed if match else failed).append((folder, text))
    if failed:
        raise AnalysisError("; ".join(text for _, text in failed))
    unseen = [text for text in listed if not any(text in message for _, message in missed)]
    if unseen:
        raise AnalysisError(f"listed misses no longer seen: {', '.join(unseen)}")

    worst = max(checked, key=lambda summary: summary["irms_na"]) if checked else None
    return {"runs": len(folders), "worst": (worst["irms_na"], worst["folder"]) if worst else None,
            "checked": checked, "missed": missed}
