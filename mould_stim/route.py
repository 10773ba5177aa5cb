# ----------------------------------------------------------------------------
# route.py    channel routing on the two routing metals
# ----------------------------------------------------------------------------

from .geometry import Painter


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


def channel(layout, cell, kit, pins, side, edge, order=None, reach=None):
    """Route each net of pins onto its own horizontal track beside a row.

    pins maps a net to a list of devices.Access points, in the cell's
    coordinates. Tracks lie below the row (side "below") or above it
    ("above"), the first one a track space away from edge (um). Each pin gets
    a vertical stub on the first routing metal, with a cut from the device
    metal where the pin lies on it, and a cut onto its track.
    reach maps a net to x positions (um) its track must also cover.
    Returns the track box of each net, in database units.
    """
    if side not in ("below", "above"):
        raise RouteError(f"unknown channel side '{side}'")
    stack = Stack(kit)
    paint = Painter(layout, cell, kit)
    direction = -1 if side == "below" else 1
    nets = list(order) if order else list(pins)
    missing = set(pins) - set(nets)
    if missing:
        raise RouteError(f"nets without a track: {sorted(missing)}")

    # stubs and their spacing
    stubs = []
    for net in nets:
        for point in pins.get(net, []):
            if point.metal not in (stack.device, stack.stub):
                raise RouteError(f"pin of {net} on {point.metal}, not on "
                                 f"{stack.device} or {stack.stub}")
            stubs.append((stub_x(stack, point), net, point))
    stubs.sort(key=lambda item: item[0])
    for (x1, net1, _), (x2, net2, _) in zip(stubs, stubs[1:]):
        gap = x2 - x1 - stack.stub_width
        if net1 != net2 and gap < stack.stub_space - 1e-9:
            raise RouteError(f"stubs of {net1} and {net2} at {x1} and {x2} um "
                             f"are closer than {stack.stub_width + stack.stub_space} um")
        if net1 == net2 and 1e-9 < gap < stack.stub_space - 1e-9:
            raise RouteError(f"stubs of {net1} at {x1} and {x2} um leave a notch")

    tracks = {}
    for index, net in enumerate(nets):
        near = edge + direction * (stack.track_space + index * stack.pitch)
        far = near + direction * stack.track_width
        y1, y2 = sorted((near, far))
        xs = [x for x, name, _ in stubs if name == net]
        if not xs:
            raise RouteError(f"net {net} has no pin")
        xs += list((reach or {}).get(net, []))
        left = min(xs) - stack.track_end
        right = max(max(xs) + stack.track_end, left + stack.min_track)
        tracks[net] = paint.box(stack.track, left, y1, right, y2)

        for x, name, point in stubs:
            if name == net:
                _stub(paint, stack, point, x, (y1 + y2) / 2, direction)
    return tracks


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


def _stub(paint, stack, point, x, track_y, direction):
    kit = stack.kit
    dbu = kit.dbu
    box = point.box
    half = stack.stub_width / 2
    size = stack.lower_size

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
        paint.box(stack.device, pad_x, pad_y, pad_x + pad_width, pad_y + pad_height)
        cut_x = kit.snap(x - size / 2)
        cut_y = kit.snap(pad_y + (pad_height - size) / 2)
        paint.box(stack.lower, cut_x, cut_y, cut_x + size, cut_y + size)
        enc = kit.rule(f"{stack.lower}.enc_above_end")
        start = cut_y + size + enc if direction < 0 else cut_y - enc
    else:
        start = (box.top if direction < 0 else box.bottom) * dbu

    # stub to the track, with the cut onto it
    enc = kit.rule(f"{stack.upper}.enc_below_end")
    reach = track_y + direction * (stack.upper_size / 2 + enc)
    paint.box(stack.stub, x - half, start, x + half, reach)
    via_x = kit.snap(x - stack.upper_size / 2)
    via_y = kit.snap(track_y - stack.upper_size / 2)
    paint.box(stack.upper, via_x, via_y, via_x + stack.upper_size, via_y + stack.upper_size)


def join(layout, cell, kit, box_a, box_b, x):
    """A vertical stub at x (um) joining two tracks of one net."""
    stack = Stack(kit)
    paint = Painter(layout, cell, kit)
    dbu = kit.dbu
    centres = sorted(((box_a.top + box_a.bottom) / 2 * dbu, (box_b.top + box_b.bottom) / 2 * dbu))
    enc = kit.rule(f"{stack.upper}.enc_below_end")
    half = stack.stub_width / 2
    paint.box(stack.stub, x - half, centres[0] - stack.upper_size / 2 - enc,
              x + half, centres[1] + stack.upper_size / 2 + enc)
    for centre in centres:
        via_x = kit.snap(x - stack.upper_size / 2)
        via_y = kit.snap(centre - stack.upper_size / 2)
        paint.box(stack.upper, via_x, via_y, via_x + stack.upper_size, via_y + stack.upper_size)
