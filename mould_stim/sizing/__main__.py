# ----------------------------------------------------------------------------
# sizing/__main__.py    make tables and make sizes
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .. import kits
from . import SizingError, studies, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mould_stim.sizing")
    parser.add_argument("step", choices=["tables", "sizes"])
    parser.add_argument("kit")
    parser.add_argument("--work", default="build/sizing", help="folder for the ngspice runs")
    parser.add_argument("--out", help="folder for the sizing file and its report "
                                      "(default: the committed places)")
    args = parser.parse_args(argv)
    try:
        kit = kits.get(args.kit)
        if args.step == "tables":
            work = Path(args.work) / kit.name
            written = tables.generate(kit, work / "tables")
            written += studies.generate(kit, work / "studies")
        else:
            from . import rules
            written = rules.write(kit, args.out)
    except (kits.KitError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
