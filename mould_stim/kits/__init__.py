# ----------------------------------------------------------------------------
# kits/__init__.py    process kit descriptions and lookup
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field


class KitError(LookupError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str                   # project name, as in cells/NAME and design/NAME
    signoff_kit: str            # name that signoff and the configurations use
    pdk: str                    # folder under PDK_ROOT
    technology: str             # KLayout technology name
    grid: float                 # manufacturing grid, um
    dbu: float                  # layout database unit, um
    layers: dict                # name -> (layer, datatype)
    labels: dict                # metal -> text layer name
    pins: dict                  # metal -> pin layer name
    metals: tuple               # device metal first, then the routing metals
    vias: dict                  # (lower, upper) -> cut layer name
    rules: dict                 # rule name -> um
    devices: dict               # role -> SPICE model or subcircuit name
    supplies: dict = field(default_factory=dict)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def model(self, role):
        try:
            return self.devices[role]
        except KeyError:
            raise KitError(f"kit {self.name} has no device for '{role}'") from None

    def snap(self, value):
        """Round a length in um to the manufacturing grid."""
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def snap_up(self, value):
        """Round a length in um up to the manufacturing grid."""
        steps = math.ceil(value / self.grid - 1e-6)
        return round(steps * self.grid, 6)

    def to_dbu(self, value):
        """A length in um, on the manufacturing grid, as integer database units."""
        grid_dbu = round(self.grid / self.dbu)
        return int(round(value / self.dbu / grid_dbu)) * grid_dbu


def _registry():
    from . import sg13g2, sky130
    return {
        sky130.KIT.name: sky130.KIT,
        sg13g2.KIT.name: sg13g2.KIT,
    }


def names():
    return sorted(_registry())


def get(name):
    """The kit of a project or signoff name; an unknown name raises KitError."""
    for kit in _registry().values():
        if name in (kit.name, kit.signoff_kit, kit.pdk):
            return kit
    known = ", ".join(names())
    raise KitError(f"unknown kit '{name}' (known kits: {known})")
