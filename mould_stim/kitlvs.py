# ----------------------------------------------------------------------------
# kitlvs.py    the kit's KLayout LVS deck on every SG13G2 cell
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
MATCH = "Comparison mode: PASS (netlists match)."
FIELDS = ("Status", "Mode", "Outcome", "Top Cell", "Warnings", "Errors", "Run Time (s)")

# a hung deck fails instead of stalling the check; a cell takes about 10 s
TIMEOUT = 600


class KitLvsError(RuntimeError):
    pass


@dataclass
class Verdict:
    cell: str
    status: str
    outcome: str
    warnings: int
    errors: int
    seconds: float

    @property
    def match(self):
        return self.status == "PASS" and self.outcome == MATCH and self.errors == 0


# ============================================================================
# Deck log
# ============================================================================

ROW = re.compile(r"\|\s(.{1,16}?)\s*\|\s(.*?)\s*\|$")


def summary(text):
    """The rows of the deck's Important Summary table, as a dict."""
    lines = [line.split(" | ", 2)[-1] if line.count(" | ") >= 2 else line
             for line in text.splitlines()]
    try:
        start = lines.index("Important Summary")
    except ValueError:
        raise KitLvsError("the deck log has no summary") from None
    table = lines[start + 1:]
    if not table or not table[0].startswith("+-"):
        raise KitLvsError("the deck's summary has no table")
    rows = {}
    for number, line in enumerate(table[1:], start=start + 3):
        if line.startswith("+-"):
            break
        match = ROW.fullmatch(line)
        if not match:
            raise KitLvsError(f"unreadable summary line {number}: '{line}'")
        rows[match.group(1)] = match.group(2)
    else:
        raise KitLvsError("the deck's summary table is cut short")
    missing = [field for field in FIELDS if field not in rows]
    if missing:
        raise KitLvsError(f"the deck's summary lacks {', '.join(missing)}")
    return rows


def read(folder, cell):
    """The deck's verdict from its run folder."""
    logs = sorted(Path(folder).glob("lvs_run_*.log"))
    if len(logs) != 1:
        raise KitLvsError(f"{cell}: {len(logs)} deck logs in {folder}, not one")
    try:
        rows = summary(logs[0].read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise KitLvsError(f"{cell}: {error}") from None
    except KitLvsError as error:
        raise KitLvsError(f"{cell}: {error}") from None
    if rows["Top Cell"] != cell:
        raise KitLvsError(f"{cell}: the deck compared {rows['Top Cell']}")
    if rows["Mode"] != "COMPARE":
        raise KitLvsError(f"{cell}: the deck ran in mode {rows['Mode']}, not COMPARE")
    try:
        return Verdict(cell, rows["Status"], rows["Outcome"], int(rows["Warnings"]),
                       int(rows["Errors"]), float(rows["Run Time (s)"]))
    except ValueError as error:
        raise KitLvsError(f"{cell}: unreadable count or time: {error}") from None


# ============================================================================
# Cells
# ============================================================================


def cells(config):
    """Cell -> layout path of every cell of a signoff configuration with a layout."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitLvsError(f"{config}: {error}") from None
    library = data.get("library", {})
    default = library.get("layout", "")
    found = {name: default for name in library.get("cells", [])}
    for entry in data.get("cell", []):
        if "name" not in entry:
            raise KitLvsError(f"{config}: a [[cell]] without a name")
        found[entry["name"]] = entry.get("layout", found.get(entry["name"], default))
    return {name: path.replace("{cell}", name) for name, path in found.items() if path}


# ============================================================================
# Runs
# ============================================================================


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitLvsError("PDK_ROOT is not set")
    path = Path(root) / DECK
    if not path.is_file():
        raise KitLvsError(f"no LVS deck at {path}")
    return path


def run(cell, layout, netlist, folder, python, timeout=TIMEOUT):
    """One deck run in a fresh folder; its verdict, or KitLvsError."""
    for path, what in ((layout, "layout"), (netlist, "CDL view")):
        if not Path(path).is_file():
            raise KitLvsError(f"{cell}: no {what} at {path}")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(deck()), f"--layout={Path(layout).resolve()}",
               f"--netlist={Path(netlist).resolve()}", f"--run_dir={folder.resolve()}",
               f"--topcell={cell}"]
    with open(folder / "deck.txt", "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise KitLvsError(f"{cell}: the deck ran past {timeout} s") from None
    verdict = read(folder, cell)
    if status != 0:
        raise KitLvsError(f"{cell}: the deck exited with status {status} "
                          f"({verdict.outcome})")
    return verdict


def plan(configs):
    """(configuration, cell, layout) of every cell with a layout."""
    todo = [(Path(config).stem, cell, layout)
            for config in configs for cell, layout in cells(config).items()]
    if not todo:
        raise KitLvsError("no cell with a layout in " + ", ".join(map(str, configs)))
    return todo


def line(name, cell, verdict, wall):
    if isinstance(verdict, KitLvsError):
        return f"{name:<14s} {cell:<26s} FAIL  {verdict}"
    flag = "match" if verdict.match else "FAIL "
    return (f"{name:<14s} {cell:<26s} {flag} {verdict.outcome} {verdict.seconds:.1f} s "
            f"(wall {wall:.1f} s), {verdict.errors} errors, {verdict.warnings} warnings")


def check(todo, runner, jobs):
    """Runs every cell, prints its line as it ends; the number that match."""

    def one(item):
        name, cell, layout = item
        start = time.monotonic()
        try:
            verdict = runner(name, cell, layout)
        except KitLvsError as error:
            verdict = error
        print(line(name, cell, verdict, time.monotonic() - start), flush=True)
        return isinstance(verdict, Verdict) and verdict.match

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return sum(pool.map(one, todo))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mould_stim.kitlvs")
    parser.add_argument("configs", nargs="+", help="signoff configurations of SG13G2")
    parser.add_argument("--cdl", default="build/sg13g2/cdl", help="folder of the CDL views")
    parser.add_argument("--work", default="build/kit_lvs", help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", sys.executable),
                        help="python with the klayout module, for the deck's script")
    args = parser.parse_args(argv)

    def runner(name, cell, layout):
        return run(cell, layout, Path(args.cdl) / f"{cell}.cdl",
                   Path(args.work) / name / cell, args.python)

    try:
        todo = plan(args.configs)
    except KitLvsError as error:
        print(f"kit LVS: {error}")
        print("KIT LVS FAIL")
        return 1
    matched = check(todo, runner, args.jobs)
    if matched != len(todo):
        print(f"KIT LVS FAIL: {len(todo) - matched} of {len(todo)} cells do not match")
        return 1
    print(f"KIT LVS PASS: {len(todo)} of {len(todo)} cells match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
