# ----------------------------------------------------------------------------
# analysis/log.py    values a bench printed into its run log
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import AnalysisError
from .raw import number


def printed(path, name):
    """The value of a 'name = value' line, printed exactly once."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise AnalysisError(f"no run log {path}") from None
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror}") from None

    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise AnalysisError(f"{path} prints no {name}")
    if len(found) > 1:
        raise AnalysisError(f"{path} prints {name} {len(found)} times")
    value = number(found[0])
    if value is None or not math.isfinite(value):
        raise AnalysisError(f"{path}: {name} = {found[0]} is not a finite number")
    return value
