# ----------------------------------------------------------------------------
# analysis/__init__.py    checks of the sign-off benches' ngspice results
# ----------------------------------------------------------------------------

import json
from pathlib import Path


class AnalysisError(ValueError):
    pass


def read_json(path, what):
    """The JSON object of a file, named what in the errors."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise AnalysisError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AnalysisError(f"{path}: not a JSON {what} ({error})") from None
