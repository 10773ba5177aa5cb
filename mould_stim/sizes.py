# ----------------------------------------------------------------------------
# sizes.py    reads a kit's committed sizing file
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SizesError(ValueError):
    pass


def path(kit):
    return ROOT / "design" / kit.name / "sizes.toml"


def load(kit, source=None):
    """The sizing table of a kit: part -> {w, l, nf}."""
    source = Path(source) if source else path(kit)
    try:
        table = tomllib.loads(source.read_text())
    except FileNotFoundError:
        raise SizesError(f"no sizing file {source}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{source}: {error}") from None
    if table.get("kit") != kit.name:
        raise SizesError(f"{source} is for kit '{table.get('kit')}', not '{kit.name}'")

    parts = {}
    for block, entries in table.items():
        if block == "kit":
            continue
        for part, size in entries.items():
            parts[f"{block}.{part}"] = _size(source, f"{block}.{part}", size)
    return parts


def _size(source, name, size):
    try:
        w, l, nf = float(size["w"]), float(size["l"]), int(size["nf"])
    except (KeyError, TypeError, ValueError):
        raise SizesError(f"{source}: {name} needs numeric w, l and nf") from None
    if w <= 0 or l <= 0 or nf < 1:
        raise SizesError(f"{source}: {name} has w={w}, l={l}, nf={nf}")
    return {"w": w, "l": l, "nf": nf}
