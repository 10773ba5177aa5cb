# ----------------------------------------------------------------------------
# route.py    two-metal grid router with shielded nets
# ----------------------------------------------------------------------------

import heapq
import json
import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .geometry import Painter

VERTICAL, HORIZONTAL = "V", "H"
SIDES = {"below": -1, "above": 1}
MAX_RIPS = 3                    # rip-ups of one net
MAX_RETRIES = 24                # searches of one connection that meets itself
SHIELD_NET = "VSS"
ROUTED = []                     # routers of the cells built since the last take()


class RouteError(RuntimeError):
    pass


# ============================================================================
# Rules
# ============================================================================

class Stack:
    """Widths, ends and pitch of the routing grid, in database units."""

    def __init__(self, kit):
        self.kit = kit
        self.device, self.vertical, self.horizontal = kit.metals[:3]
        self.lower = kit.vias[(self.device, self.vertical)]
        self.upper = kit.vias[(self.vertical, self.horizontal)]
        rule = kit.rule
        to = kit.to_dbu
        self.grid = to(kit.grid)

        self.lower_size = to(rule(f"{self.lower}.size"))
        self.lower_space = to(rule(f"{self.lower}.space"))
        self.cut = to(rule(f"{self.upper}.size"))
        self.cut_space = to(rule(f"{self.upper}.space"))

        # wires hold a cut with its side enclosure
        self.v_width = self.up(max(
            to(rule(f"{self.vertical}.width")),
            self.cut + 2 * to(rule(f"{self.upper}.enc_below")),
            self.lower_size + 2 * to(rule(f"{self.lower}.enc_above"))))
        self.h_width = self.up(max(
            to(rule(f"{self.horizontal}.width")),
            self.cut + 2 * to(rule(f"{self.upper}.enc_above"))))
        self.v_space = to(rule(f"{self.vertical}.space"))
        self.h_space = to(rule(f"{self.horizontal}.space"))

        # a wire end reaches past its node by half a cut and the end enclosure
        self.v_end = self.up(self.cut / 2 + to(rule(f"{self.upper}.enc_below_end")))
        self.h_end = self.up(self.cut / 2 + to(rule(f"{self.upper}.enc_above_end")))
        self.pitch = self.up(max(self.v_width + self.v_space,
                                 self.h_width + self.h_space,
                                 self.cut + self.cut_space))

        # the shortest piece between two cuts, grown to the metal's least area
        self.v_area = rule(f"{self.vertical}.area") / kit.dbu ** 2
        self.h_area = rule(f"{self.horizontal}.area") / kit.dbu ** 2
        shortest = self.cut + self.cut_space
        self.v_grow = self.up(max(0, (self.v_area / self.v_width - shortest) / 2 - self.v_end))
        self.h_grow = self.up(max(0, (self.h_area / self.h_width - shortest) / 2 - self.h_end))
        self.v_reach = self.v_end + self.v_grow
        self.h_reach = self.h_end + self.h_grow

        # node pads cover an edge but for less than twice the space
        if self.pitch - 2 * self.v_reach >= 2 * self.v_space or \
                self.pitch - 2 * self.h_reach >= 2 * self.h_space:
            raise RouteError(f"{kit.name}: grid pitch {self.pitch} dbu leaves edges "
                             f"uncovered by their nodes")

    def up(self, value):
        """A length in dbu rounded up to the manufacturing grid."""
        steps = -(-int(round(value * 1000)) // (self.grid * 1000))
        return int(steps * self.grid)

    def half_up(self, value):
        return self.up(value / 2)


# ============================================================================
# Pins
# ============================================================================

@dataclass
class Pin:
    """One terminal of a net: an escape from a device metal, or a grid node."""
    net: str
    x: int                      # column, dbu
    side: int = 0               # escape direction, -1 below, +1 above; 0 on a node
    y: int = 0                  # node row, dbu (grid pins)
    layer: str = ""             # VERTICAL or HORIZONTAL (grid pins)
    start: int = 0              # escape: near end of the stub, dbu
    clear: int = 0              # escape: least distance from start to the first row
    shapes: list = field(default_factory=list)   # (metal, db.Box) drawn with the net
    owner: object = None        # the terminal's box, database units
    metal: str = ""             # the terminal's metal
    base: int = -1              # row index of the escape's first node


@dataclass
class Result:
    """What one route drew: shapes, runs and cuts of every net, and the totals."""
    nets: dict                  # net -> {"segments": [...], "vias": [...], "shielded": bool}
    shapes: dict                # net -> [(metal, db.Box)]
    pitch: int
    rips: list                  # (net, net it ripped up), in order
    vias: int
    wire: float                 # um of grid track
    edges: int                  # grid edges used

    def ports(self, stack):
        """The longest piece of the horizontal metal of each net."""
        found = {}
        for net, shapes in self.shapes.items():
            pieces = [box for metal, box in shapes if metal == stack.horizontal]
            if pieces:
                found[net] = max(pieces, key=lambda box: (box.width(), -box.left, -box.bottom))
        return found


# ============================================================================
# Router
# ============================================================================

class Router:
    """Pins of one cell's nets, then one route of them all on a grid."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.stack = Stack(kit)
        self.paint = Painter(layout, cell, kit)
        self.pins = {}
        self.shielded = []
        self.result = None

    # -- pins ---------------------------------------------------------------

    def add(self, net, access, side):
        """A device terminal (devices.Access) of net, escaping below or above it."""
        if side not in SIDES:
            raise RouteError(f"net {net}: unknown escape side '{side}'")
        stack = self.stack
        if access.metal not in (stack.device, stack.vertical):
            raise RouteError(f"pin of {net} on {access.metal}, not on {stack.device} "
                             f"or {stack.vertical}")
        pin = escape(stack, net, access, SIDES[side])
        self.pins.setdefault(net, []).append(pin)
        return pin

    def add_node(self, net, x, y, metal):
        """A pin on a grid node at (x, y) um of a routing metal; its pad is drawn."""
        stack = self.stack
        layers = {stack.vertical: VERTICAL, stack.horizontal: HORIZONTAL}
        if metal not in layers:
            raise RouteError(f"pin of {net} on {metal}, not on {stack.vertical} or "
                             f"{stack.horizontal}")
        to = self.kit.to_dbu
        pin = Pin(net, to(x), y=to(y), layer=layers[metal])
        pin.exact = (x, y)
        self.pins.setdefault(net, []).append(pin)
        return pin

    def shield(self, net):
        """Route net between VSS tracks on both sides."""
        if net not in self.shielded:
            self.shielded.append(net)

    # -- route --------------------------------------------------------------

    def route(self, region, order=None, shield_net=SHIELD_NET):
        """Routes every net inside region (x1, y1, x2, y2 um of track centres).

        Nets go in order (default: as their pins were added), shielded nets
        first. Nothing is drawn unless every net is routed.
        """
        if self.result is not None:
            raise RouteError("this router has routed its cell already")
        nets = list(order) if order is not None else list(self.pins)
        missing = sorted(set(self.pins) - set(nets))
        if missing:
            raise RouteError(f"nets {missing} have pins but no place in the order")
        for net in nets:
            if not self.pins.get(net):
                raise RouteError(f"net {net} has no pin")
        for net in self.shielded:
            if net not in nets:
                raise RouteError(f"shielded net {net} has no pin")
            if len(self.pins[net]) != 2:
                raise RouteError(f"shielded net {net} has {len(self.pins[net])} pins; "
                                 f"a shielded net joins exactly two")
            if shield_net not in nets:
                raise RouteError(f"shielded net {net} needs its shield net {shield_net} "
                                 f"among the nets")
        grid = Grid(self, region)
        plan = Plan(grid, nets, self.shielded, shield_net)
        plan.run()
        self.shield_net = shield_net
        self.result = plan.draw(self.paint)
        ROUTED.append(self)
        return self.result

    def label(self, ports):
        """Port labels on each net's longest piece of the horizontal metal."""
        if self.result is None:
            raise RouteError("label before route")
        found = self.result.ports(self.stack)
        metal = self.stack.horizontal
        for port in ports:
            if port not in found:
                raise RouteError(f"port {port} has no piece of {metal} to label")
            box = found[port]
            centre = box.center()
            self.paint.label(metal, port, centre.x * self.kit.dbu, centre.y * self.kit.dbu,
                             pin_box=box)

    def write(self, path, name=None):
        """The routed net list beside the layout, read by the shield check."""
        if self.result is None:
            raise RouteError("write before route")
        stack = self.stack
        found = {
            "cell": name or self.cell.name,
            "kit": self.kit.name,
            "dbu": self.kit.dbu,
            "pitch": self.result.pitch,
            "vertical": stack.vertical,
            "horizontal": stack.horizontal,
            "via": stack.upper,
            "shield_net": self.shield_net,
            "nets": self.result.nets,
        }
        path = Path(path)
        path.write_text(json.dumps(found, indent=1) + "\n")
        return path


def taken():
    """The routers that routed since the last call, for their net lists."""
    found = list(ROUTED)
    ROUTED.clear()
    return found


def region(kit, box, below, above, sides):
    """Track centres around a box (x1, y1, x2, y2 um): so many tracks each way."""
    pitch = Stack(kit).pitch * kit.dbu
    x1, y1, x2, y2 = box
    return (kit.snap(x1 - sides * pitch), kit.snap(y1 - below * pitch),
            kit.snap(x2 + sides * pitch), kit.snap(y2 + above * pitch))


# ============================================================================
# Escapes
# ============================================================================

def stub_x(stack, access):
    """The stub's centre on a pin, in dbu: the box's centre or one of its ends."""
    kit = stack.kit
    box = access.box
    half = stack.v_width // 2
    if access.metal == stack.device:
        half = max(half, stack.lower_size // 2 +
                   kit.to_dbu(kit.rule(f"{stack.lower}.enc_below_end")))
    if access.align == "left":
        return box.left + half
    if access.align == "right":
        return box.right - half
    if access.align == "centre":
        return snap(stack, (box.left + box.right) / 2)
    raise RouteError(f"unknown pin alignment '{access.align}'")


def snap(stack, value):
    return int(round(value / stack.grid)) * stack.grid


def escape(stack, net, access, side):
    """A pin leaving its terminal on the vertical metal toward side (-1 or +1).

    On the device metal the pin gets a pad at its end nearest the side, with
    a cut onto the vertical metal. The stub starts over that cut, or over
    the whole pin on the vertical metal.
    """
    kit = stack.kit
    to = kit.to_dbu
    box = access.box
    x = stub_x(stack, access)
    pin = Pin(net, x, side=side, owner=box, metal=access.metal)
    if access.metal == stack.device:
        size = stack.lower_size
        edge = to(kit.rule(f"{stack.lower}.enc_below"))
        end = to(kit.rule(f"{stack.lower}.enc_below_end"))
        if box.height() >= box.width():
            width, height = size + 2 * edge, size + 2 * end
        else:
            width, height = size + 2 * end, size + 2 * edge
        # a pad taller than its pin grows toward the side, not into the device
        if box.height() >= height:
            pad_y = box.bottom if side < 0 else box.top - height
        else:
            pad_y = box.top - height if side < 0 else box.bottom
        pad_x = snap(stack, x - width / 2)
        pad = db.Box(pad_x, pad_y, pad_x + width, pad_y + height)
        cut_x = snap(stack, x - size / 2)
        cut_y = snap(stack, pad_y + (height - size) / 2)
        cut = db.Box(cut_x, cut_y, cut_x + size, cut_y + size)
        pin.shapes += [(stack.device, pad), (stack.lower, cut)]
        enc = to(kit.rule(f"{stack.lower}.enc_above_end"))
        pin.start = cut.top + enc if side < 0 else cut.bottom - enc
        # the upper cut lies wholly past the lower one
        pin.clear = stack.lower_size + stack.cut // 2 + enc
    else:
        pin.start = box.top if side < 0 else box.bottom
        pin.clear = abs(box.top - box.bottom)
    return pin


# ============================================================================
# Grid
# ============================================================================

class Grid:
    """Columns and rows of one route, what blocks them, and the pins on them."""

    def __init__(self, router, region):
        self.router = router
        self.kit = router.kit
        self.stack = stack = router.stack
        to = self.kit.to_dbu
        try:
            x1, y1, x2, y2 = (to(value) for value in region)
        except (TypeError, ValueError):
            raise RouteError(f"region {region!r} is not four lengths in um") from None
        if x2 <= x1 or y2 <= y1:
            raise RouteError(f"region {region!r} is empty")
        pitch = stack.pitch
        self.x0, self.y0 = x1, y1
        self.columns = [x1 + index * pitch for index in range((x2 - x1) // pitch + 1)]
        self.rows = [y1 + index * pitch for index in range((y2 - y1) // pitch + 1)]
        self.pitch = pitch
        self.region = (x1, y1, x2, y2)

        # pins: escapes add their own columns
        self.pins = router.pins
        extra = {pin.x for pins in self.pins.values() for pin in pins if pin.side}
        for net, pins in self.pins.items():
            for pin in pins:
                self.place(pin)
        self.xs = sorted(set(self.columns) | extra)
        self.index = {x: position for position, x in enumerate(self.xs)}
        self.grid_column = {self.index[x] for x in self.columns}

        # escape columns: net and rows of each
        self.escapes = {}
        for net, pins in self.pins.items():
            for pin in pins:
                if not pin.side:
                    continue
                column = self.index[pin.x]
                rows = range(pin.base, -1, -1) if pin.side < 0 else \
                    range(pin.base, len(self.rows))
                for row in rows:
                    self.escapes.setdefault((column, row), set()).add(net)

        # neighbours that conflict
        self.h_near = self.near(2 * stack.h_reach + stack.h_space)
        self.v_near = self.near(stack.v_width + stack.v_space)
        self.via_near = self.near(stack.cut + stack.cut_space)
        self.v_rows = 1 if pitch - 2 * stack.v_reach < stack.v_space else 0

        self.blocked = set()
        self.static = {}
        self.obstacles()

    def place(self, pin):
        """Row of a grid pin or the first row of an escape; off the grid raises."""
        stack = self.stack
        x1, y1, x2, y2 = self.region
        if not pin.side:
            on_grid = (pin.x - self.x0) % self.pitch == 0 and (pin.y - self.y0) % self.pitch == 0
            inside = x1 <= pin.x <= x2 and y1 <= pin.y <= y2
            if not on_grid or not inside:
                x, y = pin.exact
                raise RouteError(f"pin of {pin.net} at ({x:g}, {y:g}) um is off the "
                                 f"{self.pitch * self.kit.dbu:g} um grid from "
                                 f"({self.x0 * self.kit.dbu:g}, {self.y0 * self.kit.dbu:g}) um")
            pin.base = self.rows.index(pin.y)
            return
        if not x1 <= pin.x <= x2:
            raise RouteError(f"pin of {pin.net} at x = {pin.x * self.kit.dbu:g} um lies "
                             f"outside the region")
        least = max(pin.clear, math.ceil(stack.v_area / stack.v_width) - stack.v_end)
        rows = self.rows if pin.side > 0 else self.rows[::-1]
        for y in rows:
            if pin.side * (y - pin.start) >= least:
                pin.base = self.rows.index(y)
                return
        raise RouteError(f"pin of {pin.net} at x = {pin.x * self.kit.dbu:g} um has no "
                         f"row {'below' if pin.side < 0 else 'above'} it in the region")

    def near(self, reach):
        """Positions within reach of each position, itself left out."""
        found = []
        for x in self.xs:
            low = bisect_right(self.xs, x - reach)
            high = bisect_left(self.xs, x + reach)
            found.append([other for other in range(low, high) if self.xs[other] != x])
        return found

    # -- elements -----------------------------------------------------------

    def exists(self, layer, column, row, net):
        if layer == HORIZONTAL:
            return True
        if column in self.grid_column:
            return True
        return net in self.escapes.get((column, row), ())

    def shape(self, layer, column, row):
        """A node's pad as (x1, y1, x2, y2) dbu."""
        stack = self.stack
        x, y = self.xs[column], self.rows[row]
        if layer == VERTICAL:
            return (x - stack.v_width // 2, y - stack.v_reach,
                    x + stack.v_width // 2, y + stack.v_reach)
        return (x - stack.h_reach, y - stack.h_width // 2,
                x + stack.h_reach, y + stack.h_width // 2)

    # -- obstacles ----------------------------------------------------------

    def obstacles(self):
        """Marks nodes near the cell's shapes and the pins' own shapes."""
        stack = self.stack
        layout, cell = self.router.layout, self.router.cell
        found = {}
        self.merged = {}
        for metal in (stack.device, stack.lower, stack.vertical, stack.upper,
                      stack.horizontal):
            index = layout.find_layer(*self.kit.layer(metal))
            boxes = []
            if index is not None:
                merged = db.Region(cell.begin_shapes_rec(index)).merged()
                polygons = []
                for number, polygon in enumerate(merged.each()):
                    boxes += [(box, number) for box in boxes_of(polygon)]
                    polygons.append((polygon.bbox(), number, polygon))
                self.merged[metal] = polygons
            found[metal] = boxes

        # every pin's shapes against the cell and the other pins
        own = {}
        for net, pins in self.pins.items():
            for pin in pins:
                self.claim_escape(pin, found, own)

        # cell shapes block every net, and a pin's own terminal the others
        owned = {}
        for net, pins in self.pins.items():
            for pin in pins:
                if pin.side and pin.metal == stack.vertical:
                    for number in self.own_polygons(stack.vertical, pin):
                        owned.setdefault(number, (net, pin.x))
        for box, number in found[stack.vertical]:
            self.mark(VERTICAL, box, *owned.get(number, (None,)))
        for box, _ in found[stack.horizontal]:
            self.mark(HORIZONTAL, box, None)
        for box, _ in found[stack.upper]:
            self.mark_cut(box)

        # pin shapes block the other nets
        for net, pins in self.pins.items():
            for pin in pins:
                for metal, box in pin.shapes:
                    if metal == stack.vertical:
                        self.mark(VERTICAL, box, net, pin.x)
                    elif metal == stack.horizontal:
                        self.mark(HORIZONTAL, box, net, pin.y)

    def claim_escape(self, pin, found, own):
        """The stub of an escape, checked against the cell and earlier pins."""
        stack = self.stack
        kit = self.kit
        if not pin.side:
            # a grid pin's pad, long enough for the metal's area
            layer = pin.layer
            metal = stack.vertical if layer == VERTICAL else stack.horizontal
            if layer == VERTICAL:
                half = max(stack.v_end, stack.half_up(stack.v_area / stack.v_width))
                box = db.Box(pin.x - stack.v_width // 2, pin.y - half,
                             pin.x + stack.v_width // 2, pin.y + half)
            else:
                half = max(stack.h_end, stack.half_up(stack.h_area / stack.h_width))
                box = db.Box(pin.x - half, pin.y - stack.h_width // 2,
                             pin.x + half, pin.y + stack.h_width // 2)
            pin.shapes.append((metal, box))
        else:
            y = self.rows[pin.base]
            end = y + pin.side * stack.v_end
            stub = db.Box(pin.x - stack.v_width // 2, min(pin.start, end),
                          pin.x + stack.v_width // 2, max(pin.start, end))
            pin.shapes.append((stack.vertical, stub))

        # against the cell, leaving out the pin's own metal
        for metal, box in pin.shapes:
            space = spacing(stack, metal)
            mine = self.own_polygons(metal, pin) if pin.owner is not None else set()
            for other, polygon in found.get(metal, []):
                if metal in (stack.lower, stack.upper):
                    if other == box:
                        continue
                elif polygon in mine:
                    continue
                if clash(box, other, space):
                    raise RouteError(f"pin of {pin.net} at x = {pin.x * kit.dbu:g} um: its "
                                     f"{metal} at {um(box, kit)} um is closer than "
                                     f"{space * kit.dbu:g} um to {um(other, kit)} um")

        # against the pins before it
        for metal, box in pin.shapes:
            space = spacing(stack, metal)
            for net, other in own.get(metal, []):
                if net == pin.net and metal not in (stack.lower, stack.upper):
                    joined = box.overlaps(other) or box.touches(other)
                    if joined or not clash(box, other, space):
                        continue
                    raise RouteError(f"pins of {net} at {um(other, kit)} and "
                                     f"{um(box, kit)} um leave a notch on {metal}")
                if clash(box, other, space):
                    raise RouteError(f"pins of {net} at {um(other, kit)} and {pin.net} at "
                                     f"{um(box, kit)} um are closer than "
                                     f"{space * kit.dbu:g} um on {metal}")
            own.setdefault(metal, []).append((pin.net, box))

    def own_polygons(self, metal, pin):
        """Numbers of the merged polygons of a metal that the pin's terminal touches."""
        polygons = self.merged.get(metal)
        if polygons is None or metal != pin.metal:
            return set()
        probe = db.Region(pin.owner)
        return {number for bbox, number, polygon in polygons
                if (bbox.overlaps(pin.owner) or bbox.touches(pin.owner)) and
                db.Region(polygon).interacting(probe).count()}

    def mark(self, layer, box, net, line=None):
        """Nodes near a box: blocked, or kept for net on its own line."""
        stack = self.stack
        if layer == VERTICAL:
            reach_x = stack.v_width // 2 + stack.v_space
            reach_y = stack.v_reach + stack.v_space
            space = stack.v_space
        else:
            reach_x = stack.h_reach + stack.h_space
            reach_y = stack.h_width // 2 + stack.h_space
            space = stack.h_space
        for column, row in self.around(box, reach_x, reach_y):
            if not clash(db.Box(*self.shape(layer, column, row)), box, space):
                continue
            key = (layer, column, row)
            same_line = net is not None and (
                self.xs[column] == line if layer == VERTICAL else self.rows[row] == line)
            if same_line and self.static.get(key, net) == net:
                self.static[key] = net
            else:
                self.blocked.add(key)

    def mark_cut(self, box):
        stack = self.stack
        reach = stack.cut // 2 + stack.cut_space
        for column, row in self.around(box, reach, reach):
            self.blocked.add(("C", column, row))

    def around(self, box, reach_x, reach_y):
        """Nodes nearer a box than the reaches, as (column, row)."""
        low = bisect_right(self.xs, box.left - reach_x)
        high = bisect_left(self.xs, box.right + reach_x)
        first = bisect_right(self.rows, box.bottom - reach_y)
        last = bisect_left(self.rows, box.top + reach_y)
        return [(column, row) for column in range(low, high) for row in range(first, last)]


def boxes_of(polygon):
    """The polygon as boxes."""
    if polygon.is_box():
        return [polygon.bbox()]
    return [piece.bbox() for piece in
            db.Region(polygon).decompose_trapezoids_to_region().each()]


def spacing(stack, metal):
    kit = stack.kit
    return kit.to_dbu(kit.rule(f"{metal}.space"))


def clash(box, other, space):
    """Closer than space in both axes: overlapping, touching or too near."""
    gap_x = max(other.left - box.right, box.left - other.right)
    gap_y = max(other.bottom - box.top, box.bottom - other.top)
    return gap_x < space and gap_y < space


def um(box, kit):
    return tuple(round(value * kit.dbu, 6)
                 for value in (box.left, box.bottom, box.right, box.top))


# ============================================================================
# Search
# ============================================================================

class Blocked(Exception):
    pass


class Plan:
    """Ownership of the grid's nodes and cuts while the nets are routed."""

    def __init__(self, grid, nets, shielded, shield_net):
        self.grid = grid
        self.stack = grid.stack
        self.nets = nets
        self.shielded = [net for net in nets if net in shielded]
        self.shield_net = shield_net
        self.owner = {}             # (layer, column, row) -> net; layer "C" for cuts
        self.fixed = set()          # keys that rip-up keeps: shielded nets and shields
        self.body = set()           # shield keys that VSS may not run along
        self.edges = {}             # net -> {(layer, a, b)}: keys a and b joined
        self.keys = {}              # net -> set of keys
        self.terminals = {}         # net -> [set of states]
        self.rips = 0
        self.log = []               # (net, net it ripped up)
        self.forbidden = {}         # net -> keys it may not take
        self.shield_ends = []       # shield nodes that VSS ties, each a terminal
        self.pad_runs = {}          # lone pin's pad state -> the nodes its pad takes
        for net in nets:
            self.terminals[net] = [self.states(pin) for pin in grid.pins[net]]

    def states(self, pin):
        column = self.grid.index[pin.x]
        layer = pin.layer if not pin.side else VERTICAL
        return {(layer, column, pin.base)}

    # -- availability -------------------------------------------------------

    def free(self, key, net, soft=None):
        """Whether net may hold key; soft collects other nets in the way instead."""
        grid = self.grid
        layer, column, row = key
        if key in self.forbidden.get(net, ()):
            return False
        if layer != "C" and not grid.exists(layer, column, row, net):
            return False
        if key in grid.blocked:
            return False
        static = grid.static.get(key)
        if static is not None and static != net:
            return False
        found = []

        def meet(other, exclusive):
            holder = self.owner.get(other)
            if holder is not None and (exclusive or holder != net):
                found.append((holder, other))

        meet(key, False)
        if layer == HORIZONTAL:
            for other in grid.h_near[column]:
                meet((HORIZONTAL, other, row), False)
        elif layer == VERTICAL:
            for step in range(-grid.v_rows, grid.v_rows + 1):
                if step:
                    meet((VERTICAL, column, row + step), False)
            for other in grid.v_near[column]:
                for step in range(-grid.v_rows, grid.v_rows + 1):
                    meet((VERTICAL, other, row + step), True)
        else:
            for other in grid.via_near[column]:
                meet(("C", other, row), True)
        if not found:
            return True
        if soft is None:
            return False
        if any(holder == net or other in self.fixed for holder, other in found):
            return False
        soft.update(holder for holder, _ in found)
        return True

    def shield_free(self, key):
        if key in self.body and self.owner.get(key) == self.shield_net:
            return True
        return self.free(key, self.shield_net)

    # -- one connection -----------------------------------------------------

    def search(self, net, sources, targets, shielded=False, soft=False, forbidden=()):
        """Cheapest path of states from any source to any target, or None.

        The search is A* toward the box round the targets, whose distance
        never overestimates the track still to run.
        """
        grid = self.grid
        pitch = grid.pitch
        via_cost = (12 if shielded else 2) * pitch
        penalty = 8 * pitch
        xs = [grid.xs[state[1]] for state in targets]
        ys = [grid.rows[state[2]] for state in targets]
        if not xs:
            return None
        left, right, bottom, top = min(xs), max(xs), min(ys), max(ys)

        def ahead(state):
            x, y = grid.xs[state[1]], grid.rows[state[2]]
            return max(0, left - x, x - right) + max(0, bottom - y, y - top)

        best = {state: 0 for state in sources}
        before = {}
        heap = [(ahead(state), 0, state) for state in sources]
        heapq.heapify(heap)
        columns, rows = len(grid.xs), len(grid.rows)

        def admit(state, cost, previous):
            if cost < best.get(state, float("inf")):
                best[state] = cost
                before[state] = previous
                heapq.heappush(heap, (cost + ahead(state), cost, state))

        def usable(key):
            if key in forbidden:
                return None
            if net == self.shield_net and key in self.body and key not in targets:
                return None
            if soft:
                others = set()
                return others if self.free(key, net, others) else None
            return set() if self.free(key, net) else None

        while heap:
            _, cost, state = heapq.heappop(heap)
            if cost > best.get(state, float("inf")):
                continue
            if state in targets:
                path = [state]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            layer, column, row = state
            moves = []
            if layer == HORIZONTAL:
                for step in (-1, 1):
                    other = column + step
                    if 0 <= other < columns:
                        moves.append(((HORIZONTAL, other, row),
                                      abs(grid.xs[other] - grid.xs[column])))
            else:
                for step in (-1, 1):
                    other = row + step
                    if 0 <= other < rows:
                        moves.append(((VERTICAL, column, other), pitch))
            flipped = (HORIZONTAL if layer == VERTICAL else VERTICAL, column, row)
            moves.append((flipped, via_cost))

            for target, step_cost in moves:
                found = usable(target)
                if found is None:
                    continue
                if target[0] != layer:
                    cut = usable(("C", column, row))
                    if cut is None:
                        continue
                    found |= cut
                    if shielded and column not in grid.grid_column and \
                            state not in sources and target not in targets:
                        continue
                elif shielded and not self.guarded(state, target):
                    continue
                extra = penalty * len(found) if soft else 0
                admit(target, cost + step_cost + extra, state)
        return None

    def guarded(self, state, target):
        """Room for the shield on both sides of a step of a shielded net."""
        grid = self.grid
        layer, column, row = state
        _, other_column, other_row = target
        if layer == HORIZONTAL:
            for side in (-1, 1):
                line = row + side
                if not 0 <= line < len(grid.rows):
                    return False
                for position in (column, other_column):
                    if not self.shield_free((HORIZONTAL, position, line)):
                        return False
            return True
        if column not in grid.grid_column:
            return False
        for side in (-1, 1):
            x = grid.xs[column] + side * grid.pitch
            position = grid.index.get(x)
            if position is None or position not in grid.grid_column:
                return False
            for line in (row, other_row):
                if not self.shield_free((VERTICAL, position, line)):
                    return False
        return True

    # -- claims -------------------------------------------------------------

    def keys_of(self, path):
        """Node and cut keys of a path, and the edges it runs along."""
        keys, edges = [], set()
        for previous, state in zip([None] + path[:-1], path):
            keys.append(state)
            if previous is None:
                continue
            if previous[0] != state[0]:
                keys.append(("C", state[1], state[2]))
            else:
                edges.add((state[0], previous[1:], state[1:]))
        return keys, edges

    def self_clash(self, net, keys):
        """The first key of a path that meets an earlier one of the same net."""
        grid = self.grid
        seen = set(self.keys.get(net, ()))
        for key in keys:
            layer, column, row = key
            if layer == VERTICAL:
                for other in grid.v_near[column]:
                    for step in range(-grid.v_rows, grid.v_rows + 1):
                        if (VERTICAL, other, row + step) in seen:
                            return key
            elif layer == "C":
                for other in grid.via_near[column]:
                    if ("C", other, row) in seen:
                        return key
            seen.add(key)
        return None

    def take(self, net, keys, edges, fixed=False):
        for key in keys:
            self.owner[key] = net
            self.keys.setdefault(net, set()).add(key)
            if fixed:
                self.fixed.add(key)
        self.edges.setdefault(net, set()).update(edges)

    def release(self, net):
        for key in self.keys.pop(net, set()):
            if key not in self.fixed and self.owner.get(key) == net:
                del self.owner[key]
        kept = {key for key in self.fixed if self.owner.get(key) == net}
        if kept:
            self.keys[net] = kept
        self.edges[net] = {edge for edge in self.edges.get(net, set())
                           if (edge[0],) + edge[1] in kept and (edge[0],) + edge[2] in kept}

    def connect(self, net, tree, targets, shielded=False, soft=False):
        """A path from tree to one of targets, free of clashes with itself."""
        forbidden = set()
        for _ in range(MAX_RETRIES):
            path = self.search(net, tree, targets, shielded, soft, forbidden)
            if path is None:
                return None
            keys, edges = self.keys_of(path)
            meets = self.self_clash(net, keys)
            if meets is None:
                return path, keys, edges
            forbidden.add(meets)
        return None

    # -- nets ---------------------------------------------------------------

    def route_net(self, net, soft=False):
        """Every terminal of net joined into one tree; returns the nets in the way."""
        terminals = [set(states) for states in self.terminals[net]]
        shielded = net in self.shielded
        tree = set(terminals.pop(0))
        in_way = set()
        for state in tree:
            if not self.free(state, net, in_way if soft else None):
                raise Blocked(net)
        for other in in_way:
            self.release(other)
        self.take(net, list(tree), set(), fixed=shielded)
        if net == self.shield_net:
            self.add_shield_ends(terminals)
        lone = not terminals
        if lone:
            # a lone pin gets a pad on the horizontal metal over its column
            pads = self.pads(net)
            terminals = [pads] if pads else []
            if not pads and self.grid.pins[net][0].side:
                raise Blocked(net)
        while terminals:
            targets = set().union(*terminals)
            found = self.connect(net, tree, targets, shielded, soft)
            if found is None:
                raise Blocked(net)
            path, keys, edges = found
            if soft:
                for key in keys:
                    others = set()
                    self.free(key, net, others)
                    in_way |= others
                for other in in_way:
                    self.release(other)
            self.take(net, keys, edges, fixed=shielded)
            reached = next(index for index, states in enumerate(terminals)
                           if path[-1] in states)
            run = self.pad_runs.get(path[-1]) if lone else None
            if run:
                self.take(net, run, {(HORIZONTAL, a[1:], b[1:]) for a, b in zip(run, run[1:])})
            tree |= set(path) | terminals.pop(reached)
            tree = {state for state in tree if state[0] != "C"}
        return in_way

    def pads(self, net):
        """States of the horizontal metal over a lone pin's column with room for a pad."""
        grid, stack = self.grid, self.stack
        pin = grid.pins[net][0]
        column = grid.index[pin.x]
        if not pin.side:
            return set() if pin.layer == HORIZONTAL else {(HORIZONTAL, column, pin.base)}
        half = max(0, stack.half_up(stack.h_area / stack.h_width) - stack.h_end - stack.h_grow)
        low = bisect_right(grid.xs, pin.x - half) - 1
        high = bisect_left(grid.xs, pin.x + half) + 1
        found = set()
        self.pad_runs = {}
        for row in range(len(grid.rows)):
            if pin.side * (row - pin.base) < 0:
                continue
            keys = [(HORIZONTAL, position, row) for position in range(low, high)]
            if low < 0 or high > len(grid.xs) or not all(self.free(key, net) for key in keys):
                continue
            found.add((HORIZONTAL, column, row))
            self.pad_runs[(HORIZONTAL, column, row)] = keys
        return found

    def add_shield_ends(self, terminals):
        for end in self.shield_ends:
            terminals.append({end})

    def run(self):
        """Shielded nets and their shields first, then the rest with rip-up."""
        for net in self.shielded:
            self.route_shielded(net)
        queue = [net for net in self.nets if net not in self.shielded]
        ripped = {}
        limit = MAX_RIPS * max(1, len(queue))
        while queue:
            net = queue.pop(0)
            try:
                self.route_net(net)
                continue
            except Blocked:
                self.release(net)
            try:
                in_way = self.route_net(net, soft=True)
            except Blocked:
                self.release(net)
                raise RouteError(f"net {net} cannot be routed: its pins are boxed in "
                                 f"by the cell and the shielded nets") from None
            for other in sorted(in_way):
                ripped[other] = ripped.get(other, 0) + 1
                self.rips += 1
                self.log.append((net, other))
                if ripped[other] > MAX_RIPS or self.rips > limit:
                    raise RouteError(f"net {net} cannot be routed: {other} was ripped up "
                                     f"{ripped[other]} times") from None
                queue.append(other)

    def route_shielded(self, net):
        """A shielded net, then its shields as fixed VSS with ends to tie."""
        for _ in range(MAX_RETRIES):
            try:
                self.route_net(net)
            except Blocked:
                self.release_fixed(net)
                raise RouteError(f"shielded net {net} cannot be routed with a shield on "
                                 f"both sides") from None
            path = self.path_of(net)
            shield, failed = self.shield_of(net, path)
            if failed is None:
                break
            self.release_fixed(net)
            self.forbidden.setdefault(net, set()).add(failed)
        else:
            raise RouteError(f"shielded net {net} cannot be routed with a shield on both "
                             f"sides")
        keys, edges, ends = shield
        self.take(self.shield_net, keys, edges, fixed=True)
        self.body |= {key for key in keys if key[0] != "C"}
        self.shield_ends += ends

    def release_fixed(self, net):
        for key in self.keys.pop(net, set()):
            if self.owner.get(key) == net:
                del self.owner[key]
                self.fixed.discard(key)
        self.edges.pop(net, None)

    def path_of(self, net):
        """The states of a two-pin net in order from its first pin to its second."""
        keys = {key for key in self.keys[net] if key[0] != "C"}
        edges = self.edges[net]
        links = {}
        for layer, a, b in edges:
            links.setdefault((layer,) + a, set()).add((layer,) + b)
            links.setdefault((layer,) + b, set()).add((layer,) + a)
        for key in keys:
            flipped = (HORIZONTAL if key[0] == VERTICAL else VERTICAL,) + key[1:]
            if flipped in keys and ("C",) + key[1:] in self.keys[net]:
                links.setdefault(key, set()).add(flipped)
        start = next(iter(self.terminals[net][0]))
        path, seen = [start], {start}
        while True:
            step = [key for key in links.get(path[-1], ()) if key not in seen]
            if not step:
                return path
            path.append(step[0])
            seen.add(step[0])

    def shield_of(self, net, path):
        """Shield keys, edges and end nodes along a path; or a cut to forbid."""
        grid = self.grid
        pitch = grid.pitch
        rows = {y: row for row, y in enumerate(grid.rows)}
        keys, edges = [], set()

        def line(layer, start, stop):
            """Nodes from one point to another on one line, or None off the grid."""
            (x1, y1), (x2, y2) = start, stop
            if x1 not in grid.index or x2 not in grid.index or y1 not in rows or \
                    y2 not in rows:
                return None
            if layer == HORIZONTAL:
                low, high = sorted((grid.index[x1], grid.index[x2]))
                nodes = [(HORIZONTAL, column, rows[y1]) for column in range(low, high + 1)]
            else:
                if grid.index[x1] not in grid.grid_column:
                    return None
                low, high = sorted((rows[y1], rows[y2]))
                nodes = [(VERTICAL, grid.index[x1], row) for row in range(low, high + 1)]
            for a, b in zip(nodes, nodes[1:]):
                edges.add((layer, a[1:], b[1:]))
            keys.extend(nodes)
            return nodes

        runs = runs_of(path)
        if not runs:
            return None, ("C",) + path[0][1:]
        trims = inner_sides(grid, runs)
        ends = []
        for number, (layer, states) in enumerate(runs):
            first, last = states[0], states[-1]
            a = (grid.xs[first[1]], grid.rows[first[2]])
            b = (grid.xs[last[1]], grid.rows[last[2]])
            axis = 0 if layer == HORIZONTAL else 1
            step = pitch if b[axis] > a[axis] else -pitch
            for side in (-1, 1):
                shift = (0, side * pitch) if layer == HORIZONTAL else (side * pitch, 0)
                start = [a[0] + shift[0], a[1] + shift[1]]
                stop = [b[0] + shift[0], b[1] + shift[1]]
                # the inner side of a turn stops a pitch short, where the shields cross
                if trims[number][0] == side:
                    start[axis] += step
                if trims[number][1] == side:
                    stop[axis] -= step
                if (stop[axis] - start[axis]) * step < 0:
                    return None, ("C",) + last[1:]
                start, stop = tuple(start), tuple(stop)
                nodes = line(layer, start, stop)
                if nodes is None:
                    return None, ("C",) + first[1:]
                if number == 0:
                    ends.append(nodes[0] if nodes[0][1:] == self.at(start) else nodes[-1])
                if number == len(runs) - 1:
                    ends.append(nodes[-1] if nodes[-1][1:] == self.at(stop) else nodes[0])

        # corners: the outer shields run on to meet, the inner ones cross
        for (first, run_a), (_, run_b) in zip(runs, runs[1:]):
            corner = run_a[-1]
            x, y = grid.xs[corner[1]], grid.rows[corner[2]]
            before, after = run_a[0], run_b[-1]
            if first == HORIZONTAL:
                along = 1 if grid.xs[before[1]] > x else -1
                leave = 1 if grid.rows[after[2]] > y else -1
                outer = (x - along * pitch, y - leave * pitch)
                inner = (x + along * pitch, y + leave * pitch)
            else:
                along = 1 if grid.rows[before[2]] > y else -1
                leave = 1 if grid.xs[after[1]] > x else -1
                outer = (x - leave * pitch, y - along * pitch)
                inner = (x + leave * pitch, y + along * pitch)
            legs = [line(HORIZONTAL, (x, outer[1]), outer),
                    line(VERTICAL, (outer[0], y), outer)]
            if None in legs:
                return None, ("C",) + corner[1:]
            for point in (outer, inner):
                where = self.at(point)
                if where is None or (VERTICAL,) + where not in keys or \
                        (HORIZONTAL,) + where not in keys:
                    return None, ("C",) + corner[1:]
                keys.append(("C",) + where)

        keys = list(dict.fromkeys(keys))
        for key in keys:
            if key[0] == "C":
                if not self.free(key, self.shield_net):
                    return None, key
            elif not self.shield_free(key) or self.owner.get(key) == net:
                return None, ("C",) + key[1:]
        return (keys, edges, ends), None

    def at(self, point):
        """Column and row of a point of the grid, or None."""
        grid = self.grid
        x, y = point
        if x not in grid.index or y not in grid.rows:
            return None
        return grid.index[x], grid.rows.index(y)

    # -- drawing ------------------------------------------------------------

    def draw(self, paint):
        grid, stack = self.grid, self.stack
        kit = grid.kit
        shapes, nets = {}, {}
        vias = wire = edges_used = 0
        self.grow()
        for net in self.nets + ([self.shield_net] if self.shield_net not in self.nets else []):
            keys = self.keys.get(net, set())
            if not keys and net not in grid.pins:
                continue
            drawn = []
            for pin in grid.pins.get(net, []):
                drawn += pin.shapes
            segments, cuts = [], []
            for layer, pieces in self.pieces(net).items():
                metal = stack.vertical if layer == VERTICAL else stack.horizontal
                for low, high, fixed in pieces:
                    if layer == VERTICAL:
                        x = fixed
                        end = stack.v_end + self.extension(layer, low, high)
                        box = db.Box(x - stack.v_width // 2, low - end,
                                     x + stack.v_width // 2, high + end)
                        area_ok = box.area() >= stack.v_area - 1e-6
                        if high > low:
                            segments.append({"layer": metal, "from": [x, low], "to": [x, high]})
                    else:
                        y = fixed
                        end = stack.h_end + self.extension(layer, low, high)
                        box = db.Box(low - end, y - stack.h_width // 2,
                                     high + end, y + stack.h_width // 2)
                        area_ok = box.area() >= stack.h_area - 1e-6
                        if high > low:
                            segments.append({"layer": metal, "from": [low, y], "to": [high, y]})
                    if not area_ok and not self.anchored(net, layer, low, high, fixed):
                        raise RouteError(f"net {net}: a piece of {metal} at "
                                         f"{um(box, kit)} um is under the least area")
                    drawn.append((metal, box))
                    wire += (high - low) * kit.dbu
            for key in sorted(keys):
                if key[0] == "C":
                    x, y = grid.xs[key[1]], grid.rows[key[2]]
                    half = stack.cut // 2
                    drawn.append((stack.upper, db.Box(x - half, y - half, x + half, y + half)))
                    cuts.append([x, y])
                    vias += 1
            edges_used += len(self.edges.get(net, ()))
            segments = [segment for segment in segments
                        if not self.on_escape(net, segment)]
            shapes[net] = drawn
            nets[net] = {"shielded": net in self.shielded, "segments": segments,
                         "vias": cuts}
        for net, drawn in shapes.items():
            for metal, box in drawn:
                paint.cell.shapes(paint.index(metal)).insert(box)
        return Result(nets, shapes, grid.pitch, list(self.log), vias, round(wire, 3), edges_used)

    def on_escape(self, net, segment):
        """A vertical run on an escape column, which no grid track is."""
        grid = self.grid
        x = segment["from"][0]
        return segment["from"][0] == segment["to"][0] and \
            grid.index.get(x) not in grid.grid_column

    def pieces(self, net):
        """Maximal runs of each layer: (low, high, line) in dbu, same-net gaps closed."""
        grid, stack = self.grid, self.stack
        keys = self.keys.get(net, set())
        found = {VERTICAL: [], HORIZONTAL: []}
        lines = {}
        for layer, column, row in keys:
            if layer == VERTICAL:
                lines.setdefault((VERTICAL, grid.xs[column]), []).append(grid.rows[row])
            elif layer == HORIZONTAL:
                lines.setdefault((HORIZONTAL, grid.rows[row]), []).append(grid.xs[column])
        joined = self.edges.get(net, set())
        for (layer, fixed), points in sorted(lines.items()):
            points = sorted(set(points))
            reach = 2 * (stack.v_reach if layer == VERTICAL else stack.h_reach) + \
                (stack.v_space if layer == VERTICAL else stack.h_space)
            low = high = points[0]
            for point in points[1:]:
                if point - high < reach or self.joined(joined, layer, fixed, high, point):
                    high = point
                    continue
                found[layer].append((low, high, fixed))
                low = high = point
            found[layer].append((low, high, fixed))
        return found

    def anchored(self, net, layer, low, high, fixed):
        """A piece that holds a pin's own stub or pad, which meets the area."""
        grid = self.grid
        for pin in grid.pins.get(net, []):
            y = grid.rows[pin.base]
            if pin.side:
                if layer == VERTICAL and pin.x == fixed and low <= y <= high:
                    return True
            elif pin.layer == layer:
                along, line = (pin.y, pin.x) if layer == VERTICAL else (pin.x, pin.y)
                if line == fixed and low <= along <= high:
                    return True
        return False

    def joined(self, edges, layer, fixed, a, b):
        grid = self.grid
        if layer == VERTICAL:
            column = grid.index[fixed]
            return (layer, (column, grid.rows.index(a)), (column, grid.rows.index(b))) in edges
        row = grid.rows.index(fixed)
        return (layer, (grid.index[a], row), (grid.index[b], row)) in edges

    def extension(self, layer, low, high):
        """How far a piece's ends reach past their pads to meet the area, within the margin."""
        stack = self.stack
        if layer == VERTICAL:
            width, end, area, most = stack.v_width, stack.v_end, stack.v_area, stack.v_grow
        else:
            width, end, area, most = stack.h_width, stack.h_end, stack.h_area, stack.h_grow
        short = area / width - (high - low + 2 * end)
        return min(most, stack.half_up(short)) if short > 0 else 0

    def grow(self):
        """Pieces under the least area take the next free node on either end."""
        grid, stack = self.grid, self.stack
        for net in list(self.keys):
            for _ in range(64):
                short = None
                for layer, pieces in self.pieces(net).items():
                    width = stack.v_width if layer == VERTICAL else stack.h_width
                    end = stack.v_end if layer == VERTICAL else stack.h_end
                    area = stack.v_area if layer == VERTICAL else stack.h_area
                    end += stack.v_grow if layer == VERTICAL else stack.h_grow
                    for low, high, fixed in pieces:
                        if (high - low + 2 * end) * width < area - 1e-6 and \
                                not self.anchored(net, layer, low, high, fixed):
                            short = (layer, low, high, fixed)
                            break
                    if short:
                        break
                if short is None:
                    break
                layer, low, high, fixed = short
                grown = False
                for point in (high, low):
                    if layer == VERTICAL:
                        column, row = grid.index[fixed], grid.rows.index(point)
                        options = [(VERTICAL, column, row + 1), (VERTICAL, column, row - 1)]
                    else:
                        column, row = grid.index[point], grid.rows.index(fixed)
                        options = [(HORIZONTAL, column + 1, row), (HORIZONTAL, column - 1, row)]
                    for key in options:
                        inside = 0 <= key[1] < len(grid.xs) and 0 <= key[2] < len(grid.rows)
                        if inside and key not in self.keys.get(net, set()) and \
                                self.free(key, net):
                            self.take(net, [key], {(layer, (column, row), key[1:])})
                            grown = True
                            break
                    if grown:
                        break
                if not grown:
                    raise RouteError(f"net {net}: a piece too short for the least area "
                                     f"has no free node to grow onto")


def inner_sides(grid, runs):
    """For each run, the side (-1, +1) that a turn at its start and at its end lies on."""
    found = []
    for number, (layer, states) in enumerate(runs):
        axis = 1 if layer == HORIZONTAL else 0
        corner_start, corner_end = states[0], states[-1]

        def coordinate(state):
            return grid.rows[state[2]] if axis else grid.xs[state[1]]

        start = end = 0
        if number > 0:
            other = runs[number - 1][1][0]
            start = 1 if coordinate(other) > coordinate(corner_start) else -1
        if number < len(runs) - 1:
            other = runs[number + 1][1][-1]
            end = 1 if coordinate(other) > coordinate(corner_end) else -1
        found.append((start, end))
    return found


def runs_of(path):
    """Straight runs of a path: (layer, states), cuts left out."""
    runs = []
    for state in path:
        if runs and runs[-1][0] == state[0]:
            runs[-1][1].append(state)
        else:
            runs.append((state[0], [state]))
    return [(layer, states) for layer, states in runs if len(states) > 1]
