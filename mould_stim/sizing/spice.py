# ----------------------------------------------------------------------------
# sizing/spice.py    ngspice decks and runs for the device studies
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..netlist import size_text
from . import SizingError

ROOT = Path(__file__).resolve().parent.parent.parent

# ============================================================================
# Kit simulation set-up
# ============================================================================

# role -> polarity
ROLES = {
    "nfet_lv": +1,
    "pfet_lv": -1,
    "nfet_hv": +1,
    "pfet_hv": -1,
}

TIMEOUT = 1800                  # s, one deck; a hung ngspice fails the step


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set; the kits' models are read from it")
    return Path(root)


def model_lines(kit, process, mismatch=False):
    """Netlist lines that load a kit's transistor models at a process corner."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SizingError(f"unknown process corner '{process}'")
    if kit.name == "sky130":
        section = f"{process}_mm" if mismatch else process
        lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        return [f".lib {lib} {section}"]
    if kit.name == "sg13g2":
        section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
        models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {models}/cornerMOSlv.lib {section}",
                f".lib {models}/cornerMOShv.lib {section}"]
    raise SizingError(f"no simulation set-up for kit {kit.name}")


def control_lines(kit):
    """Control lines that must run before the circuit is read."""
    if kit.name == "sg13g2":
        osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
        return [f"pre_osdi {osdi}"]
    return []


def instance(kit, name, nodes, role, w, l):
    """One single-finger transistor, in the form the schematic netlists use."""
    return f"X{name} {nodes} {kit.model(role)} {size_text(kit, {'w': w, 'l': l, 'nf': 1})}"


# operating-point names of each kit's compact model
OP_NAMES = {
    "sky130": {"gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdsat"},
    "sg13g2": {"gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdss"},
}


def op_vector(kit, name, role, quantity):
    """The ngspice vector of an operating-point quantity of instance X<name>."""
    model = kit.model(role)
    if kit.name == "sky130":
        device = f"m.x{name}.m{model}"
    elif kit.name == "sg13g2":
        device = f"n.x{name}.n{model}"
    else:
        raise SizingError(f"no device path for kit {kit.name}")
    return f"@{device}[{OP_NAMES[kit.name][quantity]}]"


# ============================================================================
# Corners and supplies, from the specification
# ============================================================================


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vddl: float
    vddh: float


def read_toml(source):
    """A TOML file; a missing or garbled one fails."""
    source = Path(source)
    try:
        return tomllib.loads(source.read_text())
    except FileNotFoundError:
        raise SizingError(f"no file {source}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{source}: {error}") from None


def corners(kit, root=ROOT):
    """The corners of a kit's stimulator specification, in their order."""
    source = Path(root) / "signoff" / f"stim_{kit.name}.limits.toml"
    spec = read_toml(source)
    found = []
    for entry in spec.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                float(entry["vdd"]), float(entry["params"]["vddh"])))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{source}: corner {entry.get('name', '?')} is incomplete") from None
    if not found:
        raise SizingError(f"{source} names no corner")
    return found


# ============================================================================
# Runs
# ============================================================================

FATAL = re.compile(r"^(Error|.*fatal|.*simulation interrupted|.*could not find a valid modelname"
                   r"|.*Unable to find definition|.*no simulations run|.*Timestep too small"
                   r"|.*gmin stepping failed|.*source stepping failed"
                   r"|.*is not available|.*no such vector)",
                   re.MULTILINE | re.IGNORECASE)


def run(deck, folder):
    """Run one deck in batch mode in its own folder; any error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    # one thread a run, as ngspice's own default takes more; the kit's model
    # checks are skipped, as in the sign-off's start-up file
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SizingError(f"ngspice exited with {result.returncode} in {folder}")
    fault = FATAL.search(log)
    if fault:
        raise SizingError(f"ngspice in {folder}: {fault.group(0).strip()}")
    return log


def run_all(jobs, workers=None):
    """Run (deck, folder) pairs over the cores, one ngspice thread each."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_columns(path, count):
    """The data of a wrdata file: every vector's values, checked for shape."""
    path = Path(path)
    if not path.exists():
        raise SizingError(f"no output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SizingError(f"{path}:{number}: unreadable line") from None
        if len(values) != 2 * count:
            raise SizingError(f"{path}:{number}: {len(values)} fields, expected {2 * count}")
        rows.append(values[1::2])
    if not rows:
        raise SizingError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]
