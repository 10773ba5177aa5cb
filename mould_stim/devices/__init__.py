# ----------------------------------------------------------------------------
# devices/__init__.py    device record shared by the generators
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Access:
    """Where a router may reach a terminal: a box, its metal, and where along it."""
    box: object                 # klayout.db.Box, database units
    metal: str                  # device metal or first routing metal
    align: str = "centre"       # left, centre or right end of the box

    def moved(self, shift):
        return Access(self.box.moved(shift), self.metal, self.align)


@dataclass
class Device:
    cell: object                # klayout.db.Cell holding the device and its ties
    role: str                   # nfet_lv, pfet_lv, nfet_hv, pfet_hv
    model: str                  # SPICE name from the kit
    w: float                    # total width, um
    l: float                    # length, um
    nf: int                     # fingers
    terminals: dict = field(default_factory=dict)   # d g s b -> [db.Box] on the device metal
    access: dict = field(default_factory=dict)      # d g s b -> Access for the channel router

    def params(self):
        return {"w": self.w, "l": self.l, "nf": self.nf}
