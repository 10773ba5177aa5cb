# ----------------------------------------------------------------------------
# analysis/shield.py    shield wires beside every shielded net's tracks
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import klayout.db as db

from .. import kits
from . import AnalysisError, read_json
from .ring import read_cell

KEYS = {"cell", "kit", "dbu", "pitch", "vertical", "horizontal", "via", "shield_net", "nets"}
NET_KEYS = {"shielded", "segments", "vias"}
SEGMENT_KEYS = {"layer", "from", "to"}


@dataclass(frozen=True)
class Segment:
    layer: str
    start: tuple                # (x, y), dbu
    end: tuple                  # (x, y), dbu

    @property
    def vertical(self):
        return self.start[0] == self.end[0]

    @property
    def across(self):
        """Track position: x of a vertical segment, y of a horizontal one."""
        return self.start[0] if self.vertical else self.start[1]

    @property
    def span(self):
        """Lowest and highest coordinate along the track."""
        axis = 1 if self.vertical else 0
        return tuple(sorted((self.start[axis], self.end[axis])))


@dataclass(frozen=True)
class Route:
    cell: str
    kit: kits.Kit
    dbu: float
    pitch: int
    vertical: str
    horizontal: str
    via: str
    shield: str
    nets: dict                  # name -> (shielded, [Segment])

    def shielded(self):
        return {name: segments for name, (shielded, segments) in self.nets.items() if shielded}


@dataclass(frozen=True)
class Side:
    net: str
    segment: Segment
    name: str                   # left, right, below or above
    across: int                 # side line position, dbu
    span: tuple                 # along the line, dbu


# ============================================================================
# Route file
# ============================================================================

def whole(value):
    return isinstance(value, Integral) and not isinstance(value, bool)


def point(value):
    return isinstance(value, list) and len(value) == 2 and all(whole(item) for item in value)


def read_route(path):
    """The route file's cell, kit, metals and nets, every field checked."""
    path = Path(path)
    found = read_json(path, "route file")
    if not isinstance(found, dict):
        raise AnalysisError(f"{path}: not a JSON route file (no object at the top)")
    missing, unknown = KEYS - set(found), set(found) - KEYS
    if missing or unknown:
        raise AnalysisError(f"{path}: a route file holds exactly {', '.join(sorted(KEYS))}; "
                            f"missing {sorted(missing)}, unknown {sorted(unknown)}")

    # cell, kit and grid
    cell, shield = found["cell"], found["shield_net"]
    if not isinstance(cell, str) or not cell:
        raise AnalysisError(f"{path}: cell is not a name")
    if not isinstance(shield, str) or not shield:
        raise AnalysisError(f"{path}: shield_net is not a name")
    if not isinstance(found["kit"], str):
        raise AnalysisError(f"{path}: kit is not a name")
    try:
        kit = kits.get(found["kit"])
    except kits.KitError as error:
        raise AnalysisError(f"{path}: {error}") from None
    dbu = found["dbu"]
    if isinstance(dbu, bool) or not isinstance(dbu, Real) or not dbu > 0:
        raise AnalysisError(f"{path}: dbu {dbu!r} is not a positive number")
    pitch = found["pitch"]
    if not whole(pitch) or pitch <= 0:
        raise AnalysisError(f"{path}: pitch {pitch!r} is not a positive whole number of dbu")

    # metals and the cut between them
    vertical, horizontal, via = found["vertical"], found["horizontal"], found["via"]
    for key, metal in (("vertical", vertical), ("horizontal", horizontal)):
        if not isinstance(metal, str) or metal not in kit.labels:
            raise AnalysisError(f"{path}: {key} metal {metal!r} is not a labelled metal of kit "
                                f"{kit.name} ({', '.join(kit.labels)})")
    if vertical == horizontal:
        raise AnalysisError(f"{path}: vertical and horizontal are both {vertical}")
    cut = kit.vias.get((vertical, horizontal)) or kit.vias.get((horizontal, vertical))
    if cut is None:
        raise AnalysisError(f"{path}: kit {kit.name} has no cut between {vertical} and "
                            f"{horizontal}")
    if via != cut:
        raise AnalysisError(f"{path}: via {via!r} is not {cut}, the cut between {vertical} "
                            f"and {horizontal}")

    # nets
    if not isinstance(found["nets"], dict):
        raise AnalysisError(f"{path}: nets is not an object of nets")
    nets = {}
    for name, entry in found["nets"].items():
        where = f"{path}: net {name}"
        if not isinstance(entry, dict) or set(entry) != NET_KEYS:
            raise AnalysisError(f"{where} holds exactly {', '.join(sorted(NET_KEYS))}")
        if not isinstance(entry["shielded"], bool):
            raise AnalysisError(f"{where}: shielded is not true or false")
        if not isinstance(entry["vias"], list) or not all(point(item) for item in entry["vias"]):
            raise AnalysisError(f"{where}: vias is not a list of [x, y] in whole dbu")
        if not isinstance(entry["segments"], list):
            raise AnalysisError(f"{where}: segments is not a list")
        segments = [read_segment(f"{where}, segment {index}", item, vertical, horizontal)
                    for index, item in enumerate(entry["segments"])]
        if entry["shielded"] and name == shield:
            raise AnalysisError(f"{where} is the shield net and cannot be shielded")
        if entry["shielded"] and not segments:
            raise AnalysisError(f"{where} is shielded but has no segment")
        nets[name] = (entry["shielded"], segments)

    return Route(cell, kit, float(dbu), pitch, vertical, horizontal, via, shield, nets)


def read_segment(where, item, vertical, horizontal):
    if not isinstance(item, dict) or set(item) != SEGMENT_KEYS:
        raise AnalysisError(f"{where} holds exactly from, layer and to")
    if not point(item["from"]) or not point(item["to"]):
        raise AnalysisError(f"{where}: from and to are not [x, y] in whole dbu")
    segment = Segment(item["layer"], tuple(item["from"]), tuple(item["to"]))
    if segment.start == segment.end:
        raise AnalysisError(f"{where}: from and to are the same point {list(segment.start)}")
    if segment.start[0] != segment.end[0] and segment.start[1] != segment.end[1]:
        raise AnalysisError(f"{where}: {item['from']} to {item['to']} is not axis-aligned")
    metal = vertical if segment.vertical else horizontal
    if segment.layer != metal:
        direction = "vertical" if segment.vertical else "horizontal"
        raise AnalysisError(f"{where}: a {direction} segment on {segment.layer!r}, "
                            f"not on {metal}")
    return segment


# ============================================================================
# Layout and nets
# ============================================================================

class Nets:
    """Nets of the two routing metals and their cut, from flat merged shapes."""

    def __init__(self, name, dbu, shapes, pairs, labels):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        top = self.layout.create_cell(name)
        indices = {}
        for number, (layer, region) in enumerate(shapes.items()):
            indices[layer] = self.layout.layer(number + 1, 0)
            top.shapes(indices[layer]).insert(region)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.layers = {layer: self.l2n.make_layer(index, layer)
                       for layer, index in indices.items()}
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for lower, upper in pairs:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        # labels tie their nets
        self.tied = {}
        for metal, position in labels:
            net = self.l2n.probe_net(self.layers[metal], db.Point(*position))
            if net is not None:
                self.tied.setdefault(net.cluster_id, (net, position))

    def on_shield(self, layer, position):
        net = self.l2n.probe_net(self.layers[layer], db.Point(*position))
        return net is not None and net.cluster_id in self.tied

    def other(self, layer, position):
        """Whether metal of a net without a shield label lies at the position."""
        net = self.l2n.probe_net(self.layers[layer], db.Point(*position))
        return net is not None and net.cluster_id not in self.tied

    def shield(self, layer):
        """Merged shapes of the labelled nets on one layer."""
        region = db.Region()
        for net, _ in self.tied.values():
            region += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.merged()


def layout_shapes(layout, cell, kit, names):
    shapes = {}
    for name in names:
        index = layout.find_layer(*kit.layer(name))
        shapes[name] = (db.Region() if index is None
                        else db.Region(cell.begin_shapes_rec(index)).merged())
    return shapes


def shield_labels(layout, cell, route):
    """(metal, position) of every label of the shield net on the routing metals."""
    labels = []
    for metal in (route.vertical, route.horizontal):
        index = layout.find_layer(*route.kit.layer(route.kit.labels[metal]))
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            if text.string == route.shield:
                labels.append((metal, (text.x, text.y)))
    return labels


# ============================================================================
# Side lines
# ============================================================================

def box(vertical, along, across):
    """A box from ranges along and across a track."""
    if vertical:
        return db.Box(across[0], along[0], across[1], along[1])
    return db.Box(along[0], across[0], along[1], across[1])


def place(vertical, along, across):
    return (across, along) if vertical else (along, across)


def sides(route):
    """Side lines of every shielded segment; at a turn the inner one stops a pitch short,
    where the net's next segment runs."""
    found = []
    for net, segments in route.shielded().items():
        for segment in segments:
            names = ("left", "right") if segment.vertical else ("below", "above")
            low, high = segment.span
            for name, sign in zip(names, (-1, 1)):
                start, end = low, high
                for other in segments:
                    if other is segment or other.vertical == segment.vertical:
                        continue
                    for point in (segment.start, segment.end):
                        if point not in (other.start, other.end):
                            continue
                        far = other.end if point == other.start else other.start
                        turn = far[0] - point[0] if segment.vertical else far[1] - point[1]
                        if turn * sign <= 0:
                            continue
                        along = point[1] if segment.vertical else point[0]
                        if along == low:
                            start = low + route.pitch
                        else:
                            end = high - route.pitch
                if end > start:
                    found.append(Side(net, segment, name, segment.across + sign * route.pitch,
                                      (start, end)))
    return found


def sections(region, side, reach):
    """(start, end, low, high) of each stretch of the side line between the region's
    corners; low and high bound the piece across the line, None where none is."""
    vertical = side.segment.vertical
    start, end = side.span
    window = box(vertical, (start, end), (side.across - reach, side.across + reach))
    clipped = (region & db.Region(window)).merged()
    stops = {start, end}
    for edge in clipped.edges().each():
        for corner in (edge.p1, edge.p2):
            along = corner.y if vertical else corner.x
            if start < along < end:
                stops.add(along)
    stops = sorted(stops)

    found = []
    for low_end, high_end in zip(stops, stops[1:]):
        slab = clipped & db.Region(box(vertical, (low_end, high_end),
                                       (side.across - reach, side.across + reach)))
        held = None
        for piece in slab.merged().each():
            bounds = piece.bbox()
            low, high = (bounds.left, bounds.right) if vertical else (bounds.bottom, bounds.top)
            if low < side.across < high:
                held = (low, high)
        found.append((low_end, high_end) + (held or (None, None)))
    return found


def stretches(found):
    """Runs along the line where no piece holds it, joined."""
    runs = []
    for start, end, low, _ in found:
        if low is not None:
            continue
        if runs and runs[-1][1] == start:
            runs[-1][1] = end
        else:
            runs.append([start, end])
    return runs


# ============================================================================
# Checks
# ============================================================================

def check(gds, route_json):
    """Checks the shield wires of every shielded segment; returns a summary.

    A side line lies one pitch from the segment on its metal. Shield net
    metal must hold it over the whole length, centred where the wire is
    narrowest, and both halves must still reach a shield label once the
    wire is cut at the middle. Anything else raises AnalysisError.
    """
    route = read_route(route_json)
    shielded = route.shielded()
    if not shielded:
        raise AnalysisError(f"{route_json}: no shielded net among "
                            f"{', '.join(route.nets) or 'no nets'}")
    layout, cell = read_cell(gds, route.cell)
    if abs(layout.dbu - route.dbu) > 1e-9:
        raise AnalysisError(f"{route_json}: dbu {route.dbu:g} is not the layout's "
                            f"{layout.dbu:g}")
    kit, name, pitch = route.kit, route.cell, route.pitch

    def um(value):
        return f"{value * layout.dbu:g}"

    def at(position):
        return f"({um(position[0])}, {um(position[1])}) um"

    def named(side):
        segment = side.segment
        return (f"{name}: net {side.net}, segment on {segment.layer} from {at(segment.start)} "
                f"to {at(segment.end)}, {side.name} side")

    # labels and nets
    labels = shield_labels(layout, cell, route)
    if not labels:
        layers = " or ".join(f"{kit.labels[metal]} {kit.layer(kit.labels[metal])[0]}/"
                             f"{kit.layer(kit.labels[metal])[1]}"
                             for metal in (route.vertical, route.horizontal))
        raise AnalysisError(f"{name}: no label {route.shield} on {layers}")
    shapes = layout_shapes(layout, cell, kit, (route.vertical, route.horizontal, route.via))
    pairs = ((route.vertical, route.via), (route.horizontal, route.via))

    def extract(changed=None):
        return Nets(name, layout.dbu, {**shapes, **(changed or {})}, pairs, labels)

    nets = extract()
    if not nets.tied:
        places = ", ".join(at(position) for _, position in labels[:3])
        raise AnalysisError(f"{name}: no {route.vertical} or {route.horizontal} under any "
                            f"{route.shield} label, at {places}")
    if len(nets.tied) > 1:
        places = ", ".join(at(position) for _, position in list(nets.tied.values())[:3])
        raise AnalysisError(f"{name}: the {route.shield} labels lie on {len(nets.tied)} "
                            f"unconnected nets, at {places}")

    # every segment drawn, and none on the shield net
    for net, segments in shielded.items():
        for segment in segments:
            middle = tuple((first + second) // 2
                           for first, second in zip(segment.start, segment.end))
            if nets.on_shield(segment.layer, middle):
                raise AnalysisError(f"{name}: net {net}, segment on {segment.layer} at "
                                    f"{at(middle)} lies on {route.shield}")
            if not nets.other(segment.layer, middle):
                raise AnalysisError(f"{name}: net {net}, segment on {segment.layer}: no "
                                    f"{segment.layer} at its middle {at(middle)}")

    # shield wire over every side line
    lines = sides(route)
    shield = {metal: nets.shield(metal) for metal in (route.vertical, route.horizontal)}
    for side in lines:
        layer = side.segment.layer
        found = sections(shield[layer], side, pitch - 1)
        vertical = side.segment.vertical
        axis = "x" if vertical else "y"
        runs = stretches(found)
        if runs:
            spans = ", ".join(f"{um(start)} to {um(end)} um" for start, end in runs[:3])
            along = "y" if vertical else "x"
            text = (f"{named(side)}: no {route.shield} {layer} over the line at {axis} = "
                    f"{um(side.across)} um, {along} from {spans}")
            start, end = runs[0]
            if nets.other(layer, place(vertical, (start + end) // 2, side.across)):
                text += f" (the {layer} there is on a net other than {route.shield})"
            raise AnalysisError(text)
        width = min(high - low for _, _, low, high in found)
        half = min(min(side.across - low, high - side.across) for _, _, low, high in found)
        if width - 2 * half > 1:
            raise AnalysisError(f"{named(side)}: the {route.shield} wire on {layer} is not "
                                f"centred on the line at {axis} = {um(side.across)} um, one "
                                f"pitch ({um(pitch)} um) away: a {um(width)} um wire off by "
                                f"{um((width - 2 * half) / 2)} um")

    # tied at both ends
    for side in lines:
        layer, vertical = side.segment.layer, side.segment.vertical
        start, end = side.span
        middle = (start + end) // 2
        gap = max(1, min(pitch // 2, (end - start) // 8))
        window = db.Region(box(vertical, (middle - gap, middle + gap),
                               (side.across - pitch + 1, side.across + pitch - 1)))
        line = db.Edges(db.Edge(db.Point(*place(vertical, middle - gap, side.across)),
                                db.Point(*place(vertical, middle + gap, side.across))))
        cut = (shield[layer] & window).merged().interacting(line)
        after = extract({layer: shapes[layer] - cut})
        ends = [place(vertical, start + (end - start) // 4, side.across),
                place(vertical, start + 3 * (end - start) // 4, side.across)]
        floating = [position for position in ends if not after.on_shield(layer, position)]
        if len(floating) == 2:
            raise AnalysisError(f"{named(side)}: the shield is tied to {route.shield} at "
                                f"neither end, both halves float once cut at "
                                f"{at(place(vertical, middle, side.across))}")
        if floating:
            raise AnalysisError(f"{named(side)}: the shield is tied to {route.shield} at one "
                                f"end only, cut at {at(place(vertical, middle, side.across))} "
                                f"the half through {at(floating[0])} floats")

    return {"cell": name, "kit": kit.name, "nets": len(shielded),
            "segments": sum(len(segments) for segments in shielded.values()),
            "sides": len(lines)}
