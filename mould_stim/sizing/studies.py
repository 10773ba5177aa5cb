# ----------------------------------------------------------------------------
# sizing/studies.py    Pelgrom and flicker-noise coefficients per device
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import SizingError, spice, tables

# ============================================================================
# Study plan
# ============================================================================


@dataclass(frozen=True)
class Study:
    fit: tuple                  # (w, l) um, the first geometry the coefficients come from
    wide: tuple                 # (w, l) um, the second, four times wider
    check: tuple                # (w, l) um, a third geometry between them that tests the fit
    density: float              # A/um, drain current per width at all three


# Every geometry of a role keeps one length. Pelgrom's area law fails across
# lengths here (a 1/1 um nfet_01v8 pair mismatches 24 % more than a 2/4 um
# fit predicts), so the rules size matched devices at the study length only,
# and the study lengths are those of the DAC unit and the mirror unit. The
# SKY130 HV PMOS mismatches too much for a 2 um mirror unit, so its study
# runs at 4 um.
# Across widths the kits' models add a term that does not average with the
# area (sg13g2 draws L with a fixed 3 nm sigma per instance), so the fit
# takes two widths: sigma^2 = A^2 / (W L) + B^2.
STUDIES = {
    "sky130": {
        "nfet_lv": Study((2.0, 16.0), (8.0, 16.0), (4.0, 16.0), 0.25e-6),
        "pfet_lv": Study((2.0, 4.0), (8.0, 4.0), (4.0, 4.0), 0.25e-6),
        "nfet_hv": Study((4.0, 2.0), (16.0, 2.0), (8.0, 2.0), 1.0e-6),
        "pfet_hv": Study((10.0, 4.0), (40.0, 4.0), (20.0, 4.0), 1.5e-6),
    },
    "sg13g2": {
        "nfet_lv": Study((2.0, 16.0), (8.0, 16.0), (4.0, 16.0), 0.25e-6),
        "pfet_lv": Study((2.0, 4.0), (8.0, 4.0), (4.0, 4.0), 0.25e-6),
        "nfet_hv": Study((4.0, 2.0), (16.0, 2.0), (8.0, 2.0), 1.0e-6),
        "pfet_hv": Study((10.0, 2.0), (40.0, 2.0), (20.0, 2.0), 1.5e-6),
    },
}
KINDS = ("fit", "wide", "check")

PAIRS = 200
SEEDS = {"fit": 11, "wide": 12, "check": 13}
TOLERANCE = 0.20                # the check geometry must land within 20 % of the fit
BAND = (10.0, 10e3)             # Hz, the noise row's band
CHUNK = 40                      # terms per control-language sum

PELGROM_COLUMNS = ("role", "corner", "kind", "w_um", "l_um", "density_a_um", "pairs",
                   "seed", "sigma_dvgs_mv", "avt_mv_um", "sigma_di_pct", "gm_id_1_v")
NOISE_COLUMNS = ("role", "corner", "kind", "w_um", "l_um", "density_a_um", "vn_uv",
                 "kn_uv_um")
SIGMA_V, SIGMA_I = 8, 10        # columns of the two mismatch figures
NOISE = 6                       # column of the noise figure
GENERATOR = "mould_stim.sizing.studies (make tables)"


# ============================================================================
# Pelgrom pairs
# ============================================================================


def study(kit, role):
    try:
        return STUDIES[kit.name][role]
    except KeyError:
        raise SizingError(f"no study plan for {role} on kit {kit.name}") from None


def pelgrom_deck(kit, role, corner, w, l, density, seed, pairs=PAIRS, title="Pelgrom study"):
    """Matched diode pairs at a current density, then the same devices' twins at a fixed gate."""
    sign = spice.ROLES[role]
    vds = tables.sweep_of(kit, role).vds
    current = density * w
    lines = [f"* {role} {w:g}/{l:g} um pairs at {corner.name}: {title}",
             *spice.model_lines(kit, corner.process, mismatch=True),
             f".temp {corner.temp:g}",
             ".option num_threads=1",
             f".option seed={seed}",
             "VGB gb 0 0"]
    count = 2 * pairs
    for k in range(count):
        source = f"I{k} 0 a{k} {current:g}" if sign > 0 else f"I{k} a{k} 0 {current:g}"
        lines += [source, spice.instance(kit, f"a{k}", f"a{k} a{k} 0 0", role, w, l),
                  f"VDB{k} db{k} 0 {sign * vds:g}",
                  spice.instance(kit, f"b{k}", f"db{k} gb 0 0", role, w, l)]
    lines += [".control", *spice.control_lines(kit), "op"]

    # mean diode voltage, summed in chunks to keep each line short
    parts = []
    for start in range(0, count, CHUNK):
        name = f"part{start // CHUNK}"
        terms = " + ".join(f"v(a{k})" for k in range(start, min(start + CHUNK, count)))
        lines.append(f"let {name} = {terms}")
        parts.append(name)
    lines += [f"let vmean = ({' + '.join(parts)}) / {count}",
              "alter VGB dc = vmean",
              "wrdata diodes.txt " + " ".join(f"v(a{k})" for k in range(count)),
              "op",
              "wrdata fixed.txt " + " ".join(f"i(VDB{k})" for k in range(count)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def pelgrom_run(folder, pairs=PAIRS):
    """Diode voltages and fixed-gate currents of a finished Pelgrom run, as magnitudes."""
    count = 2 * pairs
    diodes = np.abs(np.array(spice.read_columns(Path(folder) / "diodes.txt", count))[:, 0])
    currents = np.abs(np.array(spice.read_columns(Path(folder) / "fixed.txt", count))[:, 0])
    return diodes, currents


def pelgrom_figures(role, corner, kind, w, l, density, diodes, currents, seed):
    """One row of the Pelgrom table from the diode voltages and currents of the pairs."""
    diodes, currents = np.asarray(diodes, float), np.asarray(currents, float)
    if diodes.size != currents.size or diodes.size < 4 or diodes.size % 2:
        raise SizingError(f"{role} {corner} {kind}: {diodes.size} diodes and "
                          f"{currents.size} currents do not make pairs")
    if not (np.all(np.isfinite(diodes)) and np.all(np.isfinite(currents))):
        raise SizingError(f"{role} {corner} {kind}: a pair value is not finite")
    if np.any(currents <= 0):
        raise SizingError(f"{role} {corner} {kind}: a device carries no current")
    delta_v = diodes[0::2] - diodes[1::2]
    delta_i = (currents[0::2] - currents[1::2]) / (0.5 * (currents[0::2] + currents[1::2]))
    sigma_v = float(np.std(delta_v, ddof=1)) * 1e3
    sigma_i = float(np.std(delta_i, ddof=1)) * 100
    if sigma_v <= 0:
        raise SizingError(f"{role} {corner} {kind}: the pairs show no mismatch")
    return (role, corner, kind, w, l, density, diodes.size // 2, seed, sigma_v,
            sigma_v * math.sqrt(w * l), sigma_i, sigma_i / 100 / (sigma_v / 1e3))


# ============================================================================
# Flicker noise
# ============================================================================


def noise_deck(kit, role, corner, kind):
    """Gate-referred noise of one device at the study current, integrated over the band."""
    plan = study(kit, role)
    w, l = getattr(plan, kind)
    sign = spice.ROLES[role]
    vds = tables.sweep_of(kit, role).vds
    current = plan.density * w
    source = f"IR 0 dr {current:g}" if sign > 0 else f"IR dr 0 {current:g}"
    lines = [f"* {role} {kind} device at {corner.name}: gate-referred noise",
             *spice.model_lines(kit, corner.process),
             f".temp {corner.temp:g}",
             ".option num_threads=1",
             source,
             spice.instance(kit, "r", "dr dr 0 0", role, w, l),
             "VG g 0 dc 0 ac 1",
             f"VD d 0 {sign * vds:g}",
             spice.instance(kit, "n", "d g 0 0", role, w, l),
             "HS out 0 VD 1",
             ".control", *spice.control_lines(kit),
             "op",
             "let vgs = v(dr)",
             "alter VG dc = vgs",
             f"noise v(out) VG dec 20 {BAND[0]:g} {BAND[1]:g}",
             "print inoise_total",
             ".endc", ".end", ""]
    return "\n".join(lines)


def noise_row(role, corner, kind, w, l, density, log):
    """One row of the noise table from the run's printed integral."""
    value = None
    for line in log.splitlines():
        if line.strip().startswith("inoise_total"):
            try:
                value = float(line.split("=")[1])
            except (IndexError, ValueError):
                raise SizingError(f"{role} {corner} {kind}: unreadable noise line") from None
    if value is None:
        raise SizingError(f"{role} {corner} {kind}: the run printed no integrated noise")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{role} {corner} {kind}: integrated noise {value} is not a "
                          f"positive number")
    vn = value * 1e6
    return (role, corner, kind, w, l, density, vn, vn * math.sqrt(w * l))


# ============================================================================
# Fits and checks
# ============================================================================


def fit_pair(small, large):
    """(A^2, B^2) of sigma^2 = A^2 / area + B^2 through two (area, sigma) points.

    B^2 is held at zero where the two points would make it negative, and A^2
    then comes from a least-squares line through the origin.
    """
    (area1, sigma1), (area2, sigma2) = small, large
    if area1 <= 0 or area2 <= 0 or area1 == area2 or sigma1 <= 0 or sigma2 <= 0:
        raise SizingError("a fit needs two distinct areas with positive sigmas")
    x1, x2 = 1 / area1, 1 / area2
    a2 = (sigma1 ** 2 - sigma2 ** 2) / (x1 - x2)
    b2 = sigma1 ** 2 - a2 * x1
    if b2 < 0:
        a2 = (sigma1 ** 2 * x1 + sigma2 ** 2 * x2) / (x1 ** 2 + x2 ** 2)
        b2 = 0.0
    if a2 <= 0:
        raise SizingError("the larger device mismatches more than the smaller one")
    return a2, b2


def predict(fit, area):
    a2, b2 = fit
    return math.sqrt(a2 / area + b2)


def fits(rows, column):
    """The (A^2, B^2) fit of one column per (role, corner), from the fit and wide rows."""
    found = {}
    for row in rows:
        if row[2] in ("fit", "wide"):
            found.setdefault((row[0], row[1]), {})[row[2]] = row
    result = {}
    for key, pair in found.items():
        if set(pair) != {"fit", "wide"}:
            raise SizingError(f"{key[0]} {key[1]}: the fit needs both a fit and a wide row")
        small, large = pair["fit"], pair["wide"]
        try:
            result[key] = fit_pair((small[3] * small[4], small[column]),
                                   (large[3] * large[4], large[column]))
        except SizingError as error:
            raise SizingError(f"{key[0]} {key[1]}: {error}") from None
    return result


def check_rows(rows, column):
    """Each check row against the fit of its role and corner.

    Returns (role, corner, measured, predicted) per check, and fails beyond
    the tolerance or where a check has no fit.
    """
    fitted = fits(rows, column)
    results = []
    for row in rows:
        if row[2] != "check":
            continue
        fit = fitted.get((row[0], row[1]))
        if fit is None:
            raise SizingError(f"{row[0]} {row[1]}: a check row without its fit rows")
        predicted = predict(fit, row[3] * row[4])
        measured = row[column]
        if abs(measured / predicted - 1) > TOLERANCE:
            raise SizingError(f"{row[0]} {row[1]}: the check geometry {row[3]:g}/{row[4]:g} um "
                              f"gives {measured:.4g} against {predicted:.4g} from the fit, "
                              f"beyond {TOLERANCE:.0%}")
        results.append((row[0], row[1], measured, predicted))
    if not results:
        raise SizingError("no check row to test the fitted coefficients")
    return results


# ============================================================================
# Files
# ============================================================================


def generate(kit, work, roles=None, root=spice.ROOT):
    """Run every study of a kit and write pelgrom.csv and noise.csv."""
    roles = roles or list(STUDIES[kit.name])
    corners = spice.corners(kit, root)
    plan = []
    for role in roles:
        for corner in corners:
            for kind in KINDS:
                if kind == "check" and corner.process != "tt":
                    continue
                plan.append((role, corner, kind))
    jobs = []
    for role, corner, kind in plan:
        base = Path(work) / f"{role}_{corner.name}_{kind}"
        plan_of = study(kit, role)
        w, l = getattr(plan_of, kind)
        jobs.append((pelgrom_deck(kit, role, corner, w, l, plan_of.density, SEEDS[kind]),
                     base / "pelgrom"))
        jobs.append((noise_deck(kit, role, corner, kind), base / "noise"))
    logs = spice.run_all(jobs)

    pelgrom, noise = [], []
    for index, (role, corner, kind) in enumerate(plan):
        base = Path(work) / f"{role}_{corner.name}_{kind}"
        plan_of = study(kit, role)
        w, l = getattr(plan_of, kind)
        diodes, currents = pelgrom_run(base / "pelgrom")
        pelgrom.append(pelgrom_figures(role, corner.name, kind, w, l, plan_of.density,
                                       diodes, currents, SEEDS[kind]))
        noise.append(noise_row(role, corner.name, kind, w, l, plan_of.density,
                               logs[2 * index + 1]))
    check_rows(pelgrom, SIGMA_V)
    check_rows(pelgrom, SIGMA_I)
    check_rows(noise, NOISE)

    head = f"# generated by {GENERATOR} from the {kit.pdk} models; do not edit\n"
    target = tables.folder(kit, root)
    tables.write_csv(target / "pelgrom.csv", head + f"# {PAIRS} pairs a row, fixed seeds, "
                     "sigma of the pair difference\n", PELGROM_COLUMNS, pelgrom)
    tables.write_csv(target / "noise.csv", head + f"# gate-referred rms noise from "
                     f"{BAND[0]:g} Hz to {BAND[1]:g} Hz\n", NOISE_COLUMNS, noise)
    return [target / "pelgrom.csv", target / "noise.csv"]


def read(path, columns):
    """Rows of pelgrom.csv or noise.csv: three text fields, then numbers."""
    path = Path(path)
    if not path.exists():
        raise SizingError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != tuple(columns):
        raise SizingError(f"{path}: the column line is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise SizingError(f"{path}: row {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields[3:]]
        except ValueError:
            raise SizingError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizingError(f"{path}: row {number} holds a value that is not positive")
        if fields[2] not in KINDS:
            raise SizingError(f"{path}: row {number} is of kind '{fields[2]}', not one of "
                              f"{', '.join(KINDS)}")
        rows.append((*fields[:3], *values))
    if not rows:
        raise SizingError(f"{path} holds no rows")
    return rows


class Coefficients:
    """Fitted mismatch and noise of a kit, per role and corner, for one device."""

    def __init__(self, kit, root=spice.ROOT):
        self.kit = kit
        base = tables.folder(kit, root)
        self.pelgrom_rows = read(base / "pelgrom.csv", PELGROM_COLUMNS)
        self.noise_rows = read(base / "noise.csv", NOISE_COLUMNS)

        # every row must be of the geometry and density the plan gives its kind
        for row in self.pelgrom_rows + self.noise_rows:
            plan = study(kit, row[0])
            w, l = getattr(plan, row[2])
            if not (math.isclose(row[3], w) and math.isclose(row[4], l)
                    and math.isclose(row[5], plan.density)):
                raise SizingError(f"{row[0]} {row[1]} {row[2]}: {row[3]:g}/{row[4]:g} um at "
                                  f"{row[5]:g} A/um is not the study's {w:g}/{l:g} um at "
                                  f"{plan.density:g} A/um")
        self.checks = {}
        for name, rows, column in (("voltage", self.pelgrom_rows, SIGMA_V),
                                   ("current", self.pelgrom_rows, SIGMA_I),
                                   ("noise", self.noise_rows, NOISE)):
            self.checks[name] = check_rows(rows, column)
        self.voltage = fits(self.pelgrom_rows, SIGMA_V)
        self.current = fits(self.pelgrom_rows, SIGMA_I)
        self.flicker = fits(self.noise_rows, NOISE)

    def _get(self, fitted, role, corner):
        try:
            return fitted[(role, corner)]
        except KeyError:
            raise SizingError(f"no fitted coefficient for {role} at {corner}") from None

    def _study_length(self, role, length):
        known = study(self.kit, role).fit[1]
        if abs(length - known) > 1e-9:
            raise SizingError(f"{role} mismatch and noise are known at l = {known:g} um only, "
                              f"not {length:g} um")

    def sigma_current(self, role, corner, w, l):
        """%: current mismatch of one device at a shared gate, at the study density."""
        self._study_length(role, l)
        return predict(self._get(self.current, role, corner), w * l) / math.sqrt(2)

    def noise(self, role, corner, w, l):
        """uV rms: in-band gate-referred noise of one device, at the study density."""
        self._study_length(role, l)
        return predict(self._get(self.flicker, role, corner), w * l)
