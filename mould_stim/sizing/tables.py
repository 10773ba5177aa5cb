# ----------------------------------------------------------------------------
# sizing/tables.py    device tables from ngspice sweeps
# ----------------------------------------------------------------------------

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import RangeError, SizingError, spice

# ============================================================================
# Sweep plan
# ============================================================================


@dataclass(frozen=True)
class Sweep:
    lengths: tuple              # um
    vsb: tuple                  # V, magnitude
    vds: float                  # V, magnitude, the saturation point of the table
    vgs_max: float              # V, magnitude, end of the gate sweep


SWEEPS = {
    "sky130": {
        "nfet_lv": Sweep((0.5, 1.0, 16.0), (0.0, 0.3, 0.6, 0.9), 0.9, 1.95),
        "pfet_lv": Sweep((0.5, 1.0, 4.0), (0.0, 0.4, 0.8), 0.9, 1.95),
        "nfet_hv": Sweep((0.5, 1.0, 2.0), (0.0, 1.0, 2.5, 4.5), 2.5, 5.5),
        "pfet_hv": Sweep((0.5, 1.0, 4.0), (0.0, 0.5, 1.0), 2.5, 5.5),
    },
    "sg13g2": {
        "nfet_lv": Sweep((0.5, 1.0, 16.0), (0.0, 0.25, 0.5, 0.75), 0.6, 1.32),
        "pfet_lv": Sweep((0.5, 1.0, 4.0), (0.0, 0.3, 0.6), 0.6, 1.32),
        "nfet_hv": Sweep((0.5, 1.0, 2.0), (0.0, 0.8, 1.6, 2.8), 1.65, 3.6),
        "pfet_hv": Sweep((0.5, 1.0, 2.0), (0.0, 0.4, 0.8), 1.65, 3.6),
    },
}

WIDTH = 4.0                     # um, one finger, for every swept device
STEP = 0.005                    # V, gate sweep step
START = -0.3                    # V, start of the gate sweep, below zero for low-threshold devices
TRIODE_VDS = (0.05, 0.2)        # V, drain voltages of the on-resistance table: a steering
                                # switch's, and one near the bridge's drop shares
TRIODE_SWITCH_L = 0.5           # um, the DAC's steering switch, beside the shortest length
TRIODE_VSB = (0.0, 0.65)        # V, body biases of the on-resistance table; 0.65 V is a top
                                # switch's source below VDDH
DENSITIES = tuple(10.0 ** (-9 + k / 4) for k in range(25))     # A/um, 1 nA to 1 mA
TRIODE_VGS = 0.1                # V, spacing of the on-resistance table

COLUMNS = ("corner", "l_um", "vsb_v", "id_w_a_um", "vgs_v", "vth_v", "gm_id_1_v",
           "gds_id_1_v", "vdsat_v")
TRIODE_COLUMNS = ("corner", "l_um", "vsb_v", "vds_v", "vgs_v", "ron_w_ohm_um")
QUANTITIES = ("gm", "gds", "vth", "vdsat")
GENERATOR = "mould_stim.sizing.tables (make tables)"


def triode_points(kit, role):
    """(length, body bias, drain voltage) of each on-resistance instance."""
    lengths = sorted({kit.rule(f"{role}.lmin"), TRIODE_SWITCH_L})
    return [(l, vsb, vds) for l in lengths for vsb in TRIODE_VSB for vds in TRIODE_VDS]


def folder(kit, root=spice.ROOT):
    return Path(root) / "design" / kit.name / "tables"


def sweep_of(kit, role):
    try:
        return SWEEPS[kit.name][role]
    except KeyError:
        raise SizingError(f"no sweep plan for {role} on kit {kit.name}") from None


# ============================================================================
# Decks
# ============================================================================


def deck(kit, role, corner):
    """One gate sweep of every length and body bias of a role at one corner."""
    plan = sweep_of(kit, role)
    sign = spice.ROLES[role]
    lines = [f"* {role} at {corner.name}: gate sweep for the device table",
             *spice.model_lines(kit, corner.process),
             f".temp {corner.temp:g}",
             ".option num_threads=1",
             "VG g 0 0"]
    names = []
    for i, length in enumerate(plan.lengths):
        for j, vsb in enumerate(plan.vsb):
            name = f"m{i}{j}"
            names.append(name)
            lines += [f"VD{name} d{name} 0 {sign * plan.vds:g}",
                      f"VB{name} b{name} 0 {-sign * vsb:g}",
                      spice.instance(kit, name, f"d{name} g 0 b{name}", role, WIDTH, length)]
    for j, (length, vsb, vds) in enumerate(triode_points(kit, role)):
        lines += [f"VDtri{j} dtri{j} 0 {sign * vds:g}",
                  f"VBtri{j} btri{j} 0 {-sign * vsb:g}",
                  spice.instance(kit, f"tri{j}", f"dtri{j} g 0 btri{j}", role, WIDTH, length)]

    saved = []
    for name in names:
        saved += [f"i(VD{name})"] + [spice.op_vector(kit, name, role, q) for q in QUANTITIES]
    lines += [".control", *spice.control_lines(kit),
              "save v(g) " + " ".join(saved + [f"i(VDtri{j})" for j in range(len(triode_points(kit, role)))]),
              f"dc VG {sign * START:g} {sign * plan.vgs_max:g} {sign * STEP:g}"]
    for name in names:
        vectors = [f"i(VD{name})"] + [spice.op_vector(kit, name, role, q) for q in QUANTITIES]
        lines.append(f"wrdata {name}.txt v(g) " + " ".join(vectors))
    lines += ["wrdata tri.txt v(g) " + " ".join(f"i(VDtri{j})" for j in range(len(triode_points(kit, role)))),
              ".endc", ".end", ""]
    return "\n".join(lines), names


# ============================================================================
# Reduction to the density grid
# ============================================================================


def reduce(vgs, current, gm, gds, vth, vdsat, width=WIDTH):
    """Rows (id_w, vgs, vth, gm_id, gds_id, vdsat) at the grid densities the sweep reaches.

    vgs and current come as the sweep gives them; both polarities are turned
    into magnitudes from the sign of the gate sweep. The models report the
    threshold of either polarity as a positive magnitude, so vth is kept as is.
    """
    vgs, current = np.asarray(vgs, float), np.abs(current)
    if vgs[-1] < vgs[0]:
        vgs = -vgs
    gm, gds, vdsat = np.abs(gm), np.abs(gds), np.abs(vdsat)
    vth = np.asarray(vth, float)
    density = current / width

    # junction and gate leakage set a floor; only the rising part above it counts
    floor = 10 * density.min()
    keep = (density > floor) & (vgs > vgs[np.argmin(density)])
    if not np.all(np.diff(density[keep]) > 0):
        raise SizingError("drain current does not rise with the gate voltage")
    if keep.sum() < 4:
        raise SizingError("the sweep leaves fewer than four points above the leakage floor")
    x = np.log10(density[keep])
    rows = []
    for target in DENSITIES:
        point = math.log10(target)
        if point < x[0] or point > x[-1]:
            continue
        values = [np.interp(point, x, v[keep]) for v in
                  (vgs, vth, gm / current, gds / current, vdsat)]
        rows.append((target, *values))

    # the end of the sweep closes the table, so the top gate voltage is covered
    top = [v[keep][-1] for v in (vgs, vth, gm / current, gds / current, vdsat)]
    if not rows or density[keep][-1] > rows[-1][0] * 1.001:
        rows.append((float(density[keep][-1]), *top))
    return rows


def sweep_corner(kit, role, corner, work):
    """Table rows and on-resistance rows of one role at one corner (runs ngspice)."""
    text, names = deck(kit, role, corner)
    run_folder = Path(work) / f"{role}_{corner.name}"
    spice.run(text, run_folder)
    return rows_from(kit, role, corner, run_folder, names)


def rows_from(kit, role, corner, run_folder, names):
    plan = sweep_of(kit, role)
    rows = []
    index = 0
    for length in plan.lengths:
        for vsb in plan.vsb:
            name = names[index]
            index += 1
            vgs, current, gm, gds, vth, vdsat = spice.read_columns(
                Path(run_folder) / f"{name}.txt", 6)
            try:
                reduced = reduce(vgs, current, gm, gds, vth, vdsat)
            except SizingError as error:
                raise SizingError(f"{role} {corner.name} l={length} vsb={vsb}: {error}") from None
            rows += [(corner.name, length, vsb, *values) for values in reduced]

    columns = spice.read_columns(Path(run_folder) / "tri.txt", 1 + len(triode_points(kit, role)))
    vgs = np.array(columns[0]) * spice.ROLES[role]
    triode = []
    for (length, vsb, vds), current in zip(triode_points(kit, role), columns[1:]):
        current = np.abs(current)
        for target in np.arange(TRIODE_VGS * 5, plan.vgs_max + 1e-9, TRIODE_VGS):
            at = np.interp(target, vgs, current)
            if at <= 0:
                raise SizingError(f"{role} {corner.name}: no on-current at {target:.2f} V")
            triode.append((corner.name, length, vsb, vds, round(float(target), 3),
                           vds * WIDTH / at))
    return rows, triode


# ============================================================================
# Files
# ============================================================================


def header(kit, role, kind):
    plan = sweep_of(kit, role)
    text = (f"# generated by {GENERATOR} from the {kit.pdk} models; do not edit\n"
            f"# {role} {kit.model(role)}, one finger of {WIDTH:g} um, ")
    if kind == "table":
        text += f"|vds| {plan.vds:g} V, magnitudes throughout\n"
    else:
        text += "magnitudes throughout\n"
    return text


def write_csv(path, head, columns, rows):
    """Rows under a comment head; text fields as they are, numbers to five digits."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(head)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.5g}"
                             for value in row])


def generate(kit, work, roles=None, root=spice.ROOT):
    """Sweep every role at every corner and write the committed CSV files."""
    roles = roles or list(SWEEPS[kit.name])
    corners = spice.corners(kit, root)
    jobs = []
    for role in roles:
        for corner in corners:
            text, names = deck(kit, role, corner)
            jobs.append((role, corner, names, text, Path(work) / f"{role}_{corner.name}"))
    spice.run_all([(text, run_folder) for _, _, _, text, run_folder in jobs])

    written = []
    for role in roles:
        table, triode = [], []
        for job_role, corner, names, _, run_folder in jobs:
            if job_role == role:
                rows, on = rows_from(kit, role, corner, run_folder, names)
                table += rows
                triode += on
        target = folder(kit, root) / f"{role}.csv"
        write_csv(target, header(kit, role, "table"), COLUMNS, table)
        written.append(target)
        target = folder(kit, root) / f"{role}_triode.csv"
        write_csv(target, header(kit, role, "triode"), TRIODE_COLUMNS, triode)
        written.append(target)
    return written


def read_csv(path, columns):
    """The rows of a committed table, with every field checked."""
    path = Path(path)
    if not path.exists():
        raise SizingError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise SizingError(f"{path} is empty")
    reader = csv.reader(lines)
    head = tuple(next(reader))
    if head != tuple(columns):
        raise SizingError(f"{path}: columns {head}, expected {tuple(columns)}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(columns):
            raise SizingError(f"{path}: row {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SizingError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path}: row {number} holds a value that is not finite")
        rows.append((fields[0], *values))
    if not rows:
        raise SizingError(f"{path} holds no rows")
    return rows


# ============================================================================
# Look-up
# ============================================================================


class Table:
    """Saturation and on-resistance data of one role, interpolated on demand."""

    def __init__(self, kit, role, root=spice.ROOT):
        self.kit, self.role = kit, role
        base = folder(kit, root)
        self.rows = read_csv(base / f"{role}.csv", COLUMNS)
        self.triode = read_csv(base / f"{role}_triode.csv", TRIODE_COLUMNS)
        self.curves = {}
        for corner, length, vsb, *values in self.rows:
            self.curves.setdefault((corner, length, vsb), []).append(values)
        for key, values in self.curves.items():
            array = np.array(values)
            if np.any(np.diff(array[:, 0]) <= 0) or np.any(np.diff(array[:, 1]) <= 0):
                raise SizingError(f"{role} table: {key} does not rise with the density")
            self.curves[key] = array
        self.lengths = sorted({key[1] for key in self.curves})
        self.body = sorted({key[2] for key in self.curves})
        self.corners = sorted({key[0] for key in self.curves})
        for corner in self.corners:
            for length in self.lengths:
                for vsb in self.body:
                    if (corner, length, vsb) not in self.curves:
                        raise SizingError(f"{role} table has no curve at {corner}, "
                                          f"l={length:g}, vsb={vsb:g}")
        self.memo = {}

    def _curve(self, corner, length, vsb):
        if corner not in self.corners:
            raise SizingError(f"{self.role} table has no corner '{corner}'")
        if not any(abs(length - known) < 1e-9 for known in self.lengths):
            raise SizingError(f"{self.role} table has no length {length} um "
                              f"(lengths {self.lengths})")
        length = min(self.lengths, key=lambda known: abs(known - length))
        if vsb < -1e-9 or vsb > self.body[-1] + 1e-9:
            raise RangeError(f"{self.role} table covers vsb 0 to {self.body[-1]} V, not {vsb:.3f} V")
        upper = next(i for i, known in enumerate(self.body) if known >= vsb - 1e-9)
        lower = max(upper - 1, 0)
        low, high = self.body[lower], self.body[upper]
        share = 0.0 if high == low else (vsb - low) / (high - low)
        return self.curves[(corner, length, low)], self.curves[(corner, length, high)], share

    def at(self, corner, length, density, vsb=0.0):
        """vgs, vth, gm_id, gds_id and vdsat at a drain current density (A/um)."""
        key = (corner, length, density, vsb)
        if key not in self.memo:
            self.memo[key] = self._at(corner, length, density, vsb)
        return dict(self.memo[key])

    def _at(self, corner, length, density, vsb):
        low, high, share = self._curve(corner, length, vsb)
        point = math.log10(density)
        values = []
        for curve in (low, high):
            x = np.log10(curve[:, 0])
            if point < x[0] - 1e-9 or point > x[-1] + 1e-9:
                raise RangeError(f"{self.role} at {corner}, l={length}: density "
                                  f"{density:.3g} A/um is outside the table "
                                  f"({curve[0, 0]:.3g} to {curve[-1, 0]:.3g})")
            values.append([float(np.interp(point, x, curve[:, k])) for k in range(1, 6)])
        mixed = [(1 - share) * a + share * b for a, b in zip(*values)]
        return dict(zip(("vgs", "vth", "gm_id", "gds_id", "vdsat"), mixed))

    def density(self, corner, length, vgs, vsb=0.0):
        """Drain current density (A/um) at a gate-source voltage, in saturation."""
        low, high, share = self._curve(corner, length, vsb)
        found = []
        for curve in (low, high):
            if vgs < curve[0, 1] - 1e-9 or vgs > curve[-1, 1] + 1e-9:
                raise RangeError(f"{self.role} at {corner}, l={length}: vgs {vgs:.3f} V "
                                  f"is outside the table ({curve[0, 1]:.3f} to {curve[-1, 1]:.3f})")
            found.append(float(np.interp(vgs, curve[:, 1], np.log10(curve[:, 0]))))
        return 10 ** ((1 - share) * found[0] + share * found[1])

    def ron(self, corner, length, vgs, vsb=0.0, vds=TRIODE_VDS[-1]):
        """On-resistance times width (ohm um) at a gate drive and a body bias, at one of
        the tabled lengths and drain voltages."""
        rows = [row for row in self.triode if row[0] == corner and abs(row[1] - length) < 1e-9
                and abs(row[3] - vds) < 1e-9]
        if not rows:
            raise SizingError(f"{self.role} on-resistance table has no corner '{corner}' "
                              f"at l = {length:g} um and {vds:g} V of drain voltage")
        biases = sorted({row[2] for row in rows})
        if vsb < biases[0] - 1e-9 or vsb > biases[-1] + 1e-9:
            raise RangeError(f"{self.role} on-resistance table covers vsb {biases[0]} to "
                              f"{biases[-1]} V, not {vsb:.3f} V")
        upper = next(i for i, known in enumerate(biases) if known >= vsb - 1e-9)
        lower = max(upper - 1, 0)
        share = (0.0 if biases[upper] == biases[lower]
                 else (vsb - biases[lower]) / (biases[upper] - biases[lower]))
        found = []
        for bias in (biases[lower], biases[upper]):
            points = sorted((row[4], row[5]) for row in rows if row[2] == bias)
            drive = [p[0] for p in points]
            if vgs < drive[0] - 1e-9 or vgs > drive[-1] + 1e-9:
                raise RangeError(f"{self.role} on-resistance table covers {drive[0]} to "
                                  f"{drive[-1]} V of gate drive, not {vgs:.3f} V")
            found.append(float(np.interp(vgs, drive, [p[1] for p in points])))
        return (1 - share) * found[0] + share * found[1]

    def length_for(self, wanted):
        """The table length nearest a wanted one; the rules use only table lengths."""
        return min(self.lengths, key=lambda known: abs(known - wanted))
