# Grid and layer helpers
import math

import klayout.db as kdb

DBU = 0.001

# Kit layer numbers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}


def grid_floor(x, grid, epsilon):
    """The kit's GridFix: floor(x / grid + epsilon) * grid."""
    return round(math.floor(x / grid + epsilon) * grid, 6)


def fix(value):
    """The kit's fix(): floor for a float, unchanged otherwise."""
    return int(math.floor(value)) if isinstance(value, float) else value


def on_grid(x, grid):
    steps = x / grid
    return abs(steps - round(steps)) < 1e-6


def round_up(x, grid):
    return round(math.ceil(x / grid - 1e-9) * grid, 6)


def to_dbu(x):
    return int(round(x / DBU))


def box(x1, y1, x2, y2):
    return kdb.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)), to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


def boxes_region(boxes):
    """A region of boxes given in um, unmerged."""
    result = kdb.Region()
    for x1, y1, x2, y2 in boxes:
        result.insert(box(x1, y1, x2, y2))
    return result


class Drawing:
    """A cell with named kit layers, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def rect(self, name, x1, y1, x2, y2):
        if x1 == x2 or y1 == y2:
            return
        self.cell.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(kdb.Text(text, kdb.Trans(to_dbu(x), to_dbu(y))))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout
