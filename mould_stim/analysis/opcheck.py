# ----------------------------------------------------------------------------
# analysis/opcheck.py    held code currents against fresh operating points
# ----------------------------------------------------------------------------

from pathlib import Path

from . import AnalysisError
from .log import printed

CODES = (1, 16, 31)
AGREEMENT = 1e-3                # LSB, held current against operating point


def run(folder):
    """Held current and fresh operating point at each code, apart in LSB."""
    log = Path(folder) / "run.log"
    lsb = printed(log, "lsb_amps")
    if not lsb > 0:
        raise AnalysisError(f"{log}: lsb_amps = {lsb:.6g}, the code steps do not rise")
    apart = {}
    for code in CODES:
        held = printed(log, f"held_code{code}")
        fresh = printed(log, f"op_code{code}")
        apart[code] = {"held": held, "op": fresh, "lsb": (held - fresh) / lsb}
    return {"folder": Path(folder), "lsb": lsb, "codes": apart}


def config(root, name, corners):
    """Every corner's run of signoff sim, and the sign-off's fs run at code 31;
    the worst code, which must agree."""
    base = Path(root) / "build" / "signoff"
    spec = base / f"{name}.sim.opcheck" / "spec" / "opcheck"
    if not corners:
        raise AnalysisError("no corner to check")
    checked = []
    for corner in corners:
        folder = spec / corner
        if not folder.is_dir():
            raise AnalysisError(f"no folder {folder}")
        found = run(folder)

        # the fs bench's own operating point, without mismatch
        log = base / name / "spec" / "fs" / corner / "run.log"
        full_scale = 1e-6 * printed(log, "iout_ua")
        held = found["codes"][31]["held"]
        found["fs"] = {"held": held, "op": full_scale, "lsb": (held - full_scale) / found["lsb"]}
        checked.append(found)

    worst = None
    for found in checked:
        pairs = [(f"code {code}", pair) for code, pair in found["codes"].items()]
        for where, pair in pairs + [("fs", found["fs"])]:
            if worst is None or abs(pair["lsb"]) > abs(worst[2]):
                worst = (found["folder"].name, where, pair["lsb"])
    corner, where, apart = worst
    if abs(apart) > AGREEMENT:
        raise AnalysisError(f"{spec / corner}: at {where} the held current and the "
                            f"operating point are {apart:+.3g} LSB apart, beyond "
                            f"{AGREEMENT:g} LSB")
    return {"checked": checked, "worst": worst}
