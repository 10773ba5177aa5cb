# ----------------------------------------------------------------------------
# analysis/raw.py    ngspice raw files, binary and ascii
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import AnalysisError

REQUIRED = ("Title", "Plotname", "Flags", "No. Variables", "No. Points", "Variables")

KEY = re.compile(r"([A-Za-z][A-Za-z. ]*):(.*)")

# float() would also take "1_0" and " 1 "
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)",
                    re.IGNORECASE)


def number(text):
    """A number as ngspice prints it, or None."""
    if not NUMBER.fullmatch(text):
        return None
    return float(text)


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    points: int
    values: np.ndarray = field(repr=False)
    source: Path = field(repr=False)

    def names(self):
        return [name for name, _ in self.variables]

    def column(self, index):
        """The vector at a place in the variable list, for names that come twice."""
        return self.values[:, index].copy()

    def vector(self, name):
        # write stores a let vector of type voltage as v(name), so a name may come twice
        held = [i for i, found in enumerate(self.names()) if found == name]
        if not held:
            raise AnalysisError(f"{self.source}: plot '{self.name}' has no vector '{name}'")
        first = self.values[:, held[0]]
        if any(not np.array_equal(first, self.values[:, i], equal_nan=True) for i in held[1:]):
            raise AnalysisError(f"{self.source}: plot '{self.name}' holds {len(held)} "
                                f"different vectors named '{name}'")
        return first.copy()


# ============================================================================
# Lines
# ============================================================================


def line(data, position):
    """The text of the line at a byte position, and the position after it."""
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def skip_blank(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def indented(text):
    return text[:1] in (" ", "\t")


# ============================================================================
# Header
# ============================================================================


def read_variables(where, data, position, first):
    """The variable lines after 'Variables:', as (name, type) in file order."""
    lines = [first] if first else []
    while position < len(data):
        text, after = line(data, position)
        if not indented(text):
            break
        if text.strip():
            lines.append(text)
        position = after

    # index, name, type, then options such as grid=3
    variables = []
    for i, text in enumerate(lines):
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(i):
            raise AnalysisError(f"{where}: variable line '{text.strip()}' is not '{i} name type'")
        variables.append((fields[1], fields[2]))
    return variables, position


def read_header(where, data, position, first):
    """Header fields of one plot, up to and including its data marker."""
    header = {}
    while True:
        if position >= len(data):
            if first and not header.keys() & set(REQUIRED):
                raise AnalysisError(f"{where.source} holds no plot")
            raise AnalysisError(f"{where}: header ends without 'Binary:' or 'Values:'")
        text, position = line(data, position)
        if not text.strip():
            continue
        match = KEY.fullmatch(text)
        if not match:
            if first and not header.keys() & set(REQUIRED):
                raise AnalysisError(f"{where.source} holds no plot; a line reads '{text[:40]}'")
            raise AnalysisError(f"{where}: unreadable header line '{text[:40]}'")
        key, value = match[1].strip(), match[2].strip()
        if key in ("Binary", "Values"):
            return header, key, position
        if key in REQUIRED and key in header:
            raise AnalysisError(f"{where}: a second '{key}:' line before the data")
        if key == "Variables":
            header[key], position = read_variables(where, data, position, value)
        else:
            header[key] = value


def count(where, header, key, least):
    try:
        found = int(header[key])
    except ValueError:
        raise AnalysisError(f"{where}: '{key}: {header[key]}' is not a whole number") from None
    if found < least:
        raise AnalysisError(f"{where}: '{key}: {found}' is below {least}")
    return found


# ============================================================================
# Data
# ============================================================================


def read_binary(where, data, position, points, variables, complex_):
    width = 2 if complex_ else 1
    needed = points * variables * width
    held = (len(data) - position) // 8
    if held < needed:
        raise AnalysisError(f"{where}: binary data cut short, {held} of {needed} values "
                            f"({points} points of {variables} variables)")
    values = np.frombuffer(data, dtype="<f8", count=needed, offset=position)
    values = values.reshape(points, variables, width).astype(np.float64)
    if complex_:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0]
    return values, position + 8 * needed


def ascii_value(where, text, complex_, point):
    parts = text.split(",")
    if len(parts) != (2 if complex_ else 1):
        raise AnalysisError(f"{where}: value '{text}' at point {point} is not "
                            f"{'re,im' if complex_ else 'a real number'}")
    found = [number(part) for part in parts]
    if None in found:
        raise AnalysisError(f"{where}: value '{text}' at point {point} is not a number")
    return complex(found[0], found[1]) if complex_ else found[0]


def read_ascii(where, data, position, points, variables, complex_):
    # each point is its index, then one value per variable
    needed = points * (variables + 1)
    tokens = []
    while len(tokens) < needed:
        text, after = line(data, position)
        if position >= len(data) or (text.strip() and not indented(text)):
            raise AnalysisError(f"{where}: ascii data cut short, {len(tokens)} of {needed} "
                                f"fields ({points} points of {variables} variables)")
        tokens += text.split()
        position = after
    if len(tokens) > needed:
        raise AnalysisError(f"{where}: more values than {points} points of {variables} variables")

    # nothing indented may follow before the next header
    rest = position
    while rest < len(data):
        text, rest = line(data, rest)
        if indented(text) and text.strip():
            raise AnalysisError(f"{where}: more values than {points} points of {variables} "
                                f"variables")
        if text.strip():
            break

    # point numbers and values
    values = np.zeros((points, variables), dtype=np.complex128 if complex_ else np.float64)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise AnalysisError(f"{where}: point {point} is numbered '{row[0]}'")
        values[point] = [ascii_value(where, text, complex_, point) for text in row[1:]]
    return values, position


# ============================================================================
# Plots
# ============================================================================


@dataclass
class Where:
    source: Path
    index: int

    def __str__(self):
        return f"{self.source}, plot {self.index + 1}"


def read_plot(where, data, position):
    header, form, position = read_header(where, data, position, where.index == 0)

    # header checks
    for key in REQUIRED:
        if key not in header:
            raise AnalysisError(f"{where}: no '{key}:' line in the header")
    variables = count(where, header, "No. Variables", 1)
    points = count(where, header, "No. Points", 0)
    if header["Flags"] not in ("real", "complex"):
        raise AnalysisError(f"{where}: unknown flags '{header['Flags']}'")
    if len(header["Variables"]) != variables:
        raise AnalysisError(f"{where}: {len(header['Variables'])} variables listed, "
                            f"the header declares {variables}")

    # data
    complex_ = header["Flags"] == "complex"
    reader = read_binary if form == "Binary" else read_ascii
    values, position = reader(where, data, position, points, variables, complex_)
    plot = Plot(header["Title"], header["Plotname"], header["Flags"], header["Variables"],
                points, values, where.source)
    return plot, position


def read(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise AnalysisError(f"no raw file {path}") from None
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror}") from None
    if not data.strip():
        raise AnalysisError(f"raw file {path} is empty")

    plots = []
    position = skip_blank(data, 0)
    while position < len(data):
        plot, position = read_plot(Where(path, len(plots)), data, position)
        plots.append(plot)
        position = skip_blank(data, position)
    return plots
