# ----------------------------------------------------------------------------
# deck.py    stand-in for the kit's LVS script in the runner's tests
# ----------------------------------------------------------------------------

import os
import shutil
import sys
import time
from pathlib import Path

arguments = dict(argument[2:].split("=", 1) for argument in sys.argv[1:])
case = os.environ["KIT_LVS_CASE"]

# hangs past the runner's time-out
if case == "hang":
    time.sleep(60)

# ends without a log
elif case == "silent":
    sys.exit(0)

# writes a saved log and exits with an error status
elif case == "status":
    log = next(Path(os.environ["KIT_LVS_LOG"]).glob("lvs_run_*.log"))
    shutil.copy(log, Path(arguments["run_dir"]) / log.name)
    sys.exit(1)
