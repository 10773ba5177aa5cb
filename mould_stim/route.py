# ----------------------------------------------------------------------------
# route.py    channel routing on the two routing metals
# ----------------------------------------------------------------------------

import klayout.db as db

from .geometry import Painter, um


class RouteError(RuntimeError):
    pass


class Stack:
    """Cut and metal sizes for the device metal and the two routing metals."""

    def __init__(self, kit):
        self.kit = kit
        self.device, self.stub, self.track = kit.metals[:3]
        self.lower = kit.vias[(self.device, self.stub)]
        self.upper = kit.vias[(self.stub, self.track)]
        rule = kit.rule
        self.lower_size = rule(f"{self.lower}.size")
        self.upper_size = rule(f"{self.upper}.size")
        self.stub_width = kit.snap(max(
            self.lower_size + 2 * rule(f"{self.lower}.enc_above"),
            self.upper_size + 2 * rule(f"{self.upper}.enc_below"),
            rule(f"{self.stub}.width")))
        self.track_width = kit.snap(max(
            self.upper_size + 2 * rule(f"{self.upper}.enc_above"),
            rule(f"{self.track}.width")))
        self.stub_space = rule(f"{self.stub}.space")
        self.track_space = rule(f"{self.track}.space")
        self.track_end = kit.snap(max(
            self.stub_width / 2,
            self.upper_size / 2 + rule(f"{self.upper}.enc_above_end")))
        self.pitch = kit.snap(self.track_width + self.track_space)
        self.min_track = max(1.0, rule(f"{self.track}.area") / self.track_width)


class Router:
    """Channels and joins of one cell; keeps every stub it draws, with its net."""

    def __init__(self, layout, cell, kit):
        self.kit = kit
        self.stack = Stack(kit)
        self.paint = Painter(layout, cell, kit)
        self.stubs = []

    def channel(self, pins, side, edge, order=None, reach=None):
        """Route each net of pins onto its own horizontal track beside a row.

        pins maps a net to a list of devices.Access points, in the cell's
        coordinates. Tracks lie below the row (side "below") or above it
        ("above"), the first one a track space away from edge (um). Each pin
        gets a vertical stub on the first routing metal, with a cut from the
        device metal where the pin lies on it, and a cut onto its track.
        reach maps a net to x positions (um) its track must also cover.
        Nothing is drawn if a stub would meet a stub of another net.
        Returns the track box of each net, in database units.
        """
        if side not in ("below", "above"):
            raise RouteError(f"unknown channel side '{side}'")
        stack = self.stack
        direction = -1 if side == "below" else 1
        nets = list(order) if order else list(pins)
        missing = set(pins) - set(nets)
        if missing:
            raise RouteError(f"nets without a track: {sorted(missing)}")

        # stub centres
        centres = []
        for net in nets:
            for point in pins.get(net, []):
                if point.metal not in (stack.device, stack.stub):
                    raise RouteError(f"pin of {net} on {point.metal}, not on "
                                     f"{stack.device} or {stack.stub}")
                centres.append((net, stub_x(stack, point), point))

        # tracks and the shapes of their stubs
        planned = []
        for index, net in enumerate(nets):
            near = edge + direction * (stack.track_space + index * stack.pitch)
            far = near + direction * stack.track_width
            y1, y2 = sorted((near, far))
            xs = [x for name, x, _ in centres if name == net]
            if not xs:
                raise RouteError(f"net {net} has no pin")
            xs += list((reach or {}).get(net, []))
            left = min(xs) - stack.track_end
            right = max(max(xs) + stack.track_end, left + stack.min_track)
            shapes = []
            for name, x, point in centres:
                if name == net:
                    shapes += _stub(stack, point, x, (y1 + y2) / 2, direction)
            planned.append((net, (left, y1, right, y2), shapes))

        self._claim([(net, box) for net, _, shapes in planned
                     for metal, box in shapes if metal == stack.stub])
        tracks = {}
        for net, track, shapes in planned:
            tracks[net] = self.paint.box(stack.track, *track)
            for metal, box in shapes:
                self.paint.box(metal, *box)
        return tracks

    def join(self, net, box_a, box_b, x):
        """A vertical stub at x (um) joining two tracks of net."""
        stack = self.stack
        dbu = self.kit.dbu
        for box in (box_a, box_b):
            inside = (box.left * dbu - 1e-9 <= x - stack.track_end and
                      x + stack.track_end <= box.right * dbu + 1e-9)
            if not inside:
                raise RouteError(f"join of {net} at {x} um lies off the track "
                                 f"{um(box, self.kit)} um")
        centres = sorted(((box_a.top + box_a.bottom) / 2 * dbu,
                          (box_b.top + box_b.bottom) / 2 * dbu))
        enc = self.kit.rule(f"{stack.upper}.enc_below_end")
        half = stack.stub_width / 2
        stub = (x - half, centres[0] - stack.upper_size / 2 - enc,
                x + half, centres[1] + stack.upper_size / 2 + enc)
        self._claim([(net, stub)])
        self.paint.box(stack.stub, *stub)
        for centre in centres:
            via_x = self.kit.snap(x - stack.upper_size / 2)
            via_y = self.kit.snap(centre - stack.upper_size / 2)
            self.paint.box(stack.upper, via_x, via_y,
                           via_x + stack.upper_size, via_y + stack.upper_size)

    def _claim(self, stubs):
        """Refuse stubs that meet another net's or leave a notch, then keep them.

        stubs is a list of (net, box in um). Spacing is checked as a square:
        a gap at or past the space in x or in y clears a pair.
        """
        to = self.kit.to_dbu
        space = to(self.stack.stub_space)
        new = []
        for net, (x1, y1, x2, y2) in stubs:
            new.append((net, db.Box(to(min(x1, x2)), to(min(y1, y2)),
                                    to(max(x1, x2)), to(max(y1, y2)))))
        for index, (net, box) in enumerate(new):
            for other, drawn in self.stubs + new[:index]:
                gap_x = max(drawn.left - box.right, box.left - drawn.right)
                gap_y = max(drawn.bottom - box.top, box.bottom - drawn.top)
                if gap_x >= space or gap_y >= space:
                    continue
                where = (f"{other} at {um(drawn, self.kit)} and "
                         f"{net} at {um(box, self.kit)} um")
                if other != net:
                    raise RouteError(f"stubs of {where} are closer than "
                                     f"{self.stack.stub_space} um")
                # one piece: overlapping, or sharing an edge
                if max(gap_x, gap_y) <= 0 and min(gap_x, gap_y) < 0:
                    continue
                raise RouteError(f"stubs of {where} leave a notch")
        self.stubs += new


def stub_x(stack, point):
    """The stub's centre on a pin: the box's centre or one of its ends."""
    kit = stack.kit
    left, right = point.box.left * kit.dbu, point.box.right * kit.dbu
    half = stack.stub_width / 2
    if point.metal == stack.device:
        half = max(half, stack.lower_size / 2 + kit.rule(f"{stack.lower}.enc_below_end"))
    if point.align == "left":
        return kit.snap(left + half)
    if point.align == "right":
        return kit.snap(right - half)
    if point.align == "centre":
        return kit.snap((left + right) / 2)
    raise RouteError(f"unknown pin alignment '{point.align}'")


def _stub(stack, point, x, track_y, direction):
    """Shapes of one stub, in drawing order, as (layer, box in um)."""
    kit = stack.kit
    dbu = kit.dbu
    box = point.box
    half = stack.stub_width / 2
    size = stack.lower_size
    shapes = []

    # cut from the device metal at the pin's end nearest the channel
    if point.metal == stack.device:
        side = kit.rule(f"{stack.lower}.enc_below")
        end = kit.rule(f"{stack.lower}.enc_below_end")
        if box.height() >= box.width():
            pad_width, pad_height = size + 2 * side, size + 2 * end
        else:
            pad_width, pad_height = size + 2 * end, size + 2 * side
        # a pad taller than its pin grows toward the channel, not into the device
        if box.height() * dbu >= pad_height:
            pad_y = box.bottom * dbu if direction < 0 else box.top * dbu - pad_height
        else:
            pad_y = box.top * dbu - pad_height if direction < 0 else box.bottom * dbu
        pad_x = kit.snap(x - pad_width / 2)
        pad_y = kit.snap(pad_y)
        shapes.append((stack.device, (pad_x, pad_y, pad_x + pad_width, pad_y + pad_height)))
        cut_x = kit.snap(x - size / 2)
        cut_y = kit.snap(pad_y + (pad_height - size) / 2)
        shapes.append((stack.lower, (cut_x, cut_y, cut_x + size, cut_y + size)))
        enc = kit.rule(f"{stack.lower}.enc_above_end")
        start = cut_y + size + enc if direction < 0 else cut_y - enc
    else:
        start = (box.top if direction < 0 else box.bottom) * dbu

    # stub to the track, with the cut onto it
    enc = kit.rule(f"{stack.upper}.enc_below_end")
    reach = track_y + direction * (stack.upper_size / 2 + enc)
    shapes.append((stack.stub, (x - half, start, x + half, reach)))
    via_x = kit.snap(x - stack.upper_size / 2)
    via_y = kit.snap(track_y - stack.upper_size / 2)
    shapes.append((stack.upper, (via_x, via_y, via_x + stack.upper_size,
                                 via_y + stack.upper_size)))
    return shapes
