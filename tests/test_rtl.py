# ----------------------------------------------------------------------------
# test_rtl.py    bridge_ctrl testbench and proofs, clean and planted bugs
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
TOOLS  = ("git", "iverilog", "vvp", "sby", "yosys", "yosys-abc", "yosys-smtbmc", "yices-smt2")

# planted bug and the properties that may name it; the testbench fails on each
PLANTED = {
    "bridge_ctrl_dump_early":  {"dump_at_close", "dump_at_open", "dump_opens"},
    "bridge_ctrl_code_in_gap": {"code_held"},
    "bridge_ctrl_bottom_late": {"anodic_pair", "anodic_one_edge", "cathodic_pair", "cathodic_one_edge"},
}

COVERS  = {"cover_idle", "cover_anodic", "cover_gap", "cover_cathodic", "cover_discharge",
           "cover_round"}
FAILED  = re.compile(r"Assert failed in bridge_ctrl_formal: (\w+)")
REACHED = re.compile(r"Reached cover statement in step \d+ at bridge_ctrl_formal: (\w+)")


# ============================================================================
# Runs on a copy
# ============================================================================


def copy(folder, patch=None):
    folder.mkdir(parents=True)
    for name in ("rtl", "tb"):
        shutil.copytree(ROOT / name, folder / name)
    if patch is not None:
        subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True,
                       capture_output=True, text=True, timeout=30)
    return folder


def simulate(folder):
    subprocess.run(["iverilog", "-g2005", "-o", "tb.vvp", "rtl/bridge_ctrl.v", "tb/bridge_ctrl_tb.v"],
                   cwd=folder, check=True, capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True,
                         timeout=60)
    lines = run.stdout.strip().splitlines()
    assert lines, f"testbench printed nothing\n{run.stderr}"
    assert lines[-1] in ("TB PASS", "TB FAIL"), f"testbench ended on {lines[-1]!r}\n{run.stderr}"
    return lines


def proof(folder, *tasks):
    run = subprocess.run(["sby", "-f", "--prefix", "formal/bridge_ctrl", "tb/bridge_ctrl.sby", *tasks],
                         cwd=folder, capture_output=True, text=True, timeout=900)
    statuses = {}
    for task in tasks:
        status = folder / "formal" / f"bridge_ctrl_{task}" / "status"
        statuses[task] = status.read_text().split()[0] if status.exists() else "missing"
    return statuses, set(FAILED.findall(run.stdout)), set(REACHED.findall(run.stdout)), run.stdout


def clean_run(folder):
    copy(folder)
    return simulate(folder), proof(folder, "prove", "cover")


def planted_run(folder, name):
    copy(folder, FAULTS / f"{name}.patch")
    return simulate(folder), proof(folder, "prove")


# The proof of the clean copy takes tens of seconds, so every copy runs at
# once and the tests read the results.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    assert not missing, f"tools not on PATH: {', '.join(missing)}"
    base = tmp_path_factory.mktemp("rtl")
    with ThreadPoolExecutor(max_workers=len(PLANTED) + 1) as pool:
        clean = pool.submit(clean_run, base / "clean")
        planted = {name: pool.submit(planted_run, base / name, name) for name in PLANTED}
        return {"clean": clean.result(), **{name: job.result() for name, job in planted.items()}}


# ============================================================================
# Clean copy
# ============================================================================


def test_clean_testbench_passes(runs):
    lines, _ = runs["clean"]
    assert lines[-1] == "TB PASS", "\n".join(lines)
    cases = [line for line in lines if line.startswith("case ")]
    assert cases and all(line.endswith(": pass") for line in cases), "\n".join(lines)


def test_clean_proof_and_covers_pass(runs):
    _, (statuses, failed, reached, log) = runs["clean"]
    assert statuses == {"prove": "PASS", "cover": "PASS"}, log
    assert not failed
    assert reached == COVERS, log


# ============================================================================
# Planted bugs
# ============================================================================


def test_every_patch_is_planted():
    assert {patch.stem for patch in FAULTS.glob("bridge_ctrl_*.patch")} == set(PLANTED)


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_fails(runs, name):
    lines, (statuses, failed, _, log) = runs[name]
    assert statuses == {"prove": "FAIL"}, log
    assert failed and failed <= PLANTED[name], f"named {sorted(failed)}\n{log}"
    assert lines[-1] == "TB FAIL", "\n".join(lines)
