# ----------------------------------------------------------------------------
# ngspice_batch.py    one batch ngspice run of a deck for the bench tests
# ----------------------------------------------------------------------------

import re
import subprocess


def run_deck(folder, text, params):
    """The deck's text with a .param line after its title, run in folder on one
    thread; returns the 'name = value' pairs it printed, in order, and the run."""
    lines = text.splitlines()
    lines.insert(1, f".param {params}")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    return re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE), result
