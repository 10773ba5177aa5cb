# ----------------------------------------------------------------------------
# geometry.py    shape helpers in um on a kit's grid
# ----------------------------------------------------------------------------

import klayout.db as db


class Painter:
    """Draws boxes, cut arrays and labels into one cell, in um."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        """A rectangle on the named layer; corners in um, snapped to the grid."""
        to = self.kit.to_dbu
        shape = db.Box(to(min(x1, x2)), to(min(y1, y2)),
                       to(max(x1, x2)), to(max(y1, y2)))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty box on {name}: {x1}, {y1}, {x2}, {y2}")
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def cuts(self, name, x1, y1, x2, y2, size, space, enclosure=0.0):
        """As many square cuts as fit in the box less the enclosure, centred."""
        left, right = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        bottom, top = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        columns = fit(right - left, size, space)
        rows = fit(top - bottom, size, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} cut fits in {x1}, {y1}, {x2}, {y2}")
        pitch = size + space
        x0 = self.kit.snap((left + right) / 2 - (columns * pitch - space) / 2)
        y0 = self.kit.snap((bottom + top) / 2 - (rows * pitch - space) / 2)
        placed = []
        for row in range(rows):
            for column in range(columns):
                x = x0 + column * pitch
                y = y0 + row * pitch
                placed.append(self.box(name, x, y, x + size, y + size))
        return placed

    def label(self, metal, text, x, y, pin_box=None):
        """A port label on a metal, with the pin shape where the kit wants one."""
        to = self.kit.to_dbu
        label_layer = self.index(self.kit.labels[metal])
        self.cell.shapes(label_layer).insert(
            db.Text(text, db.Trans(db.Vector(to(x), to(y)))))
        if pin_box is not None:
            self.cell.shapes(self.index(self.kit.pins[metal])).insert(pin_box)


def fit(span, size, space):
    """How many cuts of a size and spacing fit in a span."""
    slack = 1e-6
    if span < size - slack:
        return 0
    return int((span - size + slack) // (size + space)) + 1


def um(box, kit):
    """A database box as a tuple of um."""
    return tuple(round(value * kit.dbu, 6)
                 for value in (box.left, box.bottom, box.right, box.top))
