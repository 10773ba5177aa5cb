# ----------------------------------------------------------------------------
# devices/mim.py    MiM unit capacitors of both kits
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

PLATES = ("top", "bottom")


@dataclass
class Capacitor:
    cell: object                # klayout.db.Cell holding the plates and their stacks
    model: str                  # SPICE name from the kit
    w: float                    # plate width, um
    l: float                    # plate length, um
    plate: object               # klayout.db.Box of the dielectric layer, database units
    access: dict = field(default_factory=dict)  # top, bottom -> Access below the plate

    def params(self):
        return {"w": self.w, "l": self.l}


def check_size(kit, w, l):
    """A plate size the kit allows, on its grid; otherwise ValueError naming the bound."""
    low, high = kit.rule("mim.wmin"), kit.rule("mim.wmax")
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"mim: {label} = {value!r} is not a length in um")
        if abs(value - kit.snap(value)) > 1e-9:
            raise ValueError(f"mim: {label} = {value:g} um is off the {kit.grid} um grid")
        if value < low - 1e-9:
            raise ValueError(f"mim: {label} = {value:g} um is under the minimum of {low:g} um "
                             f"(mim.wmin)")
        if value > high + 1e-9:
            raise ValueError(f"mim: {label} = {value:g} um is over the maximum of {high:g} um "
                             f"(mim.wmax)")


def mim(layout, kit, w, l, name=None, pcell=False):
    """A MiM unit capacitor of plate w x l um in a new cell; returns a Capacitor.

    Both plates come down to the router's vertical metal, each as an access
    strip at the bottom of the cell for a pin that escapes below. pcell
    draws the kit's own PCell instead (SG13G2 only), for comparison.
    """
    check_size(kit, w, l)
    name = name or f"mim_w{kit.snap(w):g}_l{kit.snap(l):g}".replace(".", "p")
    if kit.name == "sky130":
        if pcell:
            raise ValueError("mim: no PCell comparison on sky130")
        from .mim_sky130 import draw
        return draw(layout, kit, w, l, name)
    if kit.name == "sg13g2":
        if pcell:
            from .sg13 import pcell_mim
            return pcell_mim(layout, kit, w, l, name)
        from .mim_sg13g2 import draw
        return draw(layout, kit, w, l, name)
    raise ValueError(f"mim: no MiM capacitor for kit '{kit.name}'")
