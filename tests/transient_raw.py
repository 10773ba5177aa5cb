# ----------------------------------------------------------------------------
# transient_raw.py    binary transient raw files for the analysis tests
# ----------------------------------------------------------------------------

import numpy as np


def write_raw(path, columns, unit, title):
    """One real transient plot; every column but time carries the unit."""
    values = np.column_stack([np.asarray(column, dtype=np.float64)
                              for column in columns.values()])
    header = [f"Title: * {title}: made by the test", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {len(values)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if name == 'time' else unit}"
               for i, name in enumerate(columns)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())
