# ----------------------------------------------------------------------------
# blocks/__init__.py    stimulator cells and the row placer they share
# ----------------------------------------------------------------------------

import klayout.db as db

from ..devices.mos import mos
from ..route import region


class Row:
    """Device cells placed left to right, bottoms aligned, a kit gap apart."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.x = 0
        self.placed = []
        self.drawn = {}

    def add(self, role, size, name=None):
        own = size.get("own", False)
        key = (role, size["w"], size["l"], size["nf"], own)
        if key not in self.drawn:
            self.drawn[key] = mos(self.layout, self.kit, role, size["w"], size["l"],
                                  size["nf"], name=name, own=own)
        device = self.drawn[key]
        box = device.cell.bbox()
        gap = self.kit.to_dbu(self.kit.rule("row.gap")) if self.placed else 0
        shift = db.Vector(self.x + gap - box.left, -box.bottom)
        self.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(shift)))
        self.x += gap + box.width()
        placed = Placed(device, shift)
        self.placed.append(placed)
        return placed

    def skip(self, width):
        """Room of width um before the next device."""
        self.x += self.kit.to_dbu(width)

    def bottom(self):
        return 0.0

    def top(self):
        return max(p.device.cell.bbox().height() for p in self.placed) * self.kit.dbu

    def right(self):
        return self.x * self.kit.dbu

    def region(self, below, above, sides):
        """Track centres around the row: so many tracks below, above and to each side."""
        return region(self.kit, (0.0, self.bottom(), self.right(), self.top()),
                      below, above, sides)


class Placed:
    """A device in its parent's coordinates."""

    def __init__(self, device, shift):
        self.device = device
        self.shift = shift

    def __getattr__(self, key):
        access = self.__dict__["device"].access
        if key not in access:
            raise AttributeError(key)
        return [access[key].moved(self.shift)]
