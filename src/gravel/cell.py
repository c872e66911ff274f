# Cell layer
import math
from dataclasses import dataclass

from gravel.device import build_stack, narrow_offset
from gravel.geometry import Drawing, grid_floor, new_layout, round_up
from gravel.rules import load_rules

SUPPLIES = ("VDD", "VSS")


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor of a cell's hand-written circuit."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def bulk(self):
        return "VSS" if self.kind == "nmos" else "VDD"


class CellLayout:
    """A row cell of whole sites on the template, drawn left to right."""

    def __init__(self, layout, name, sites, rules, template):
        self.rules = rules
        self.template = template
        self.name = name
        self.sites = sites
        self.width = round(sites * template.site_width, 6)
        self.height = template.height
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.stacks = []
        self.pins = {}

    # Edge clearance for the layers that stay inside the cell
    def edge(self, space):
        return round_up(space / 2, self.rules.grid)

    @property
    def activ_edge(self):
        return self.edge(self.rules.activ_space)

    def frame(self, wells=True):
        t = self.template
        half = t.rail_width / 2
        self.draw.rect("Metal1", 0, t.vss_y - half, self.width, t.vss_y + half)
        self.draw.rect("Metal1", 0, t.vdd_y - half, self.width, t.vdd_y + half)
        self.pin("VSS", (0, t.vss_y - half, self.width, t.vss_y + half))
        self.pin("VDD", (0, t.vdd_y - half, self.width, t.vdd_y + half))
        self.draw.rect("NWell", 0, t.well_edge, self.width, self.height)
        if wells:
            self.draw.rect("pSD", 0, t.well_edge, self.width, self.height)
        self.draw.rect("prBoundary", 0, 0, self.width, self.height)

    def stack(self, kind, order, w, l, x0):
        """A stack in its band, with its Activ against the gap so the output wire stays short."""
        # A narrow channel sits inside taller contact Activ
        extent = w + 2 * narrow_offset(w, self.rules)
        low, high = self.template.nmos_band if kind == "nmos" else self.template.pmos_band
        if extent > high - low + self.rules.epsilon:
            raise CellError(f"{self.name}: {kind} W {w} does not fit the band")
        y0 = high - extent if kind == "nmos" else low
        stack = build_stack(self.draw, self.rules, kind, w, l, order, x0, y0)
        x1, _, x2, _ = stack.activ
        if x1 < self.activ_edge - 1e-9 or x2 > self.width - self.activ_edge + 1e-9:
            raise CellError(f"{self.name}: {kind} stack from {x1:.3f} to {x2:.3f} leaves the cell")
        self.stacks.append(stack)
        return stack

    def stack_pair(self, nmos_order, pmos_order, wn, wp, l, align="right"):
        """NMOS and PMOS stacks whose gates share poly columns."""
        probe = self._stack_width(nmos_order, wn, l)
        if abs(probe - self._stack_width(pmos_order, wp, l)) > 1e-9:
            raise CellError(f"{self.name}: NMOS and PMOS stacks differ in width")
        if align == "right":
            x0 = self.width - self.activ_edge - probe
        else:
            x0 = self.activ_edge
        nmos = self.stack("nmos", nmos_order, wn, l, x0)
        pmos = self.stack("pmos", pmos_order, wp, l, x0)
        for lower, upper in zip(nmos.gates, pmos.gates):
            if lower.net != upper.net or abs(lower.x - upper.x) > 1e-9:
                raise CellError(f"{self.name}: gate {lower.net} does not line up with {upper.net}")
            self.draw.rect("GatPoly", lower.x, lower.poly[3], lower.x + nmos.l, upper.poly[1])
        return nmos, pmos

    def _stack_width(self, order, w, l):
        scratch = new_layout()
        stack = build_stack(Drawing(scratch, scratch.create_cell("probe")), self.rules, "nmos", w, l, order)
        return stack.activ[2] - stack.activ[0]

    def gate_pad(self, gate, side="left"):
        """Poly pad, contact and Metal1 pad of a gate column, centred on the gap track.

        The poly pad is flush with the gate edge on the far side, so the Metal1 pad keeps
        the gate-to-contact distance plus the poly enclosure from the next strap.
        """
        r, t = self.rules, self.template
        size = r.cont_size
        if side == "left":
            contact_x = gate.poly[2] - r.poly_over_cont - size
        elif side == "right":
            contact_x = gate.poly[0] + r.poly_over_cont
        else:
            raise CellError(f"{self.name}: gate pad side {side!r} is not left or right")
        contact = (contact_x, t.well_edge - size / 2, contact_x + size, t.well_edge + size / 2)
        self.draw.rect("Cont", *contact)
        self.draw.rect("GatPoly", contact[0] - r.poly_over_cont, contact[1] - r.poly_over_cont,
                       contact[2] + r.poly_over_cont, contact[3] + r.poly_over_cont)
        low, high = t.gap_metal1
        if side == "left":
            pad = (contact[2] - t.gate_pad_width, low, contact[2], high)
        else:
            pad = (contact[0], low, contact[0] + t.gate_pad_width, high)
        self.draw.rect("Metal1", *pad)
        return pad

    def to_rails(self):
        """Run every supply strap to its rail."""
        t = self.template
        for stack in self.stacks:
            for column in stack.columns:
                x1, y1, x2, y2 = column.strap
                if column.net == "VSS":
                    self.draw.rect("Metal1", x1, t.vss_y, x2, y1)
                    self.pin("VSS", (x1, t.vss_y, x2, y2))
                elif column.net == "VDD":
                    self.draw.rect("Metal1", x1, y2, x2, t.vdd_y)
                    self.pin("VDD", (x1, y1, x2, t.vdd_y))

    def join(self, net):
        """Join a net's NMOS and PMOS straps that share a column, across the gap."""
        nmos = [s for s in self.stacks if s.kind == "nmos"]
        pmos = [s for s in self.stacks if s.kind == "pmos"]
        shapes = []
        for lower in (c for s in nmos for c in s.straps(net)):
            for upper in (c for s in pmos for c in s.straps(net)):
                if abs(lower.x - upper.x) < 1e-9:
                    box = (lower.strap[0], lower.strap[1], lower.strap[2], upper.strap[3])
                    self.draw.rect("Metal1", *box)
                    shapes.append(box)
        if not shapes:
            raise CellError(f"{self.name}: net {net} has no NMOS and PMOS straps in one column")
        return shapes

    def pin(self, net, box):
        self.draw.rect("Metal1.pin", *box)
        if net not in self.pins:
            self.draw.label("Metal1.text", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.pins.setdefault(net, []).append(box)


def sites_for(width, template):
    return math.ceil(width / template.site_width - 1e-9)


def scaled(w, scale, rules=None):
    """A recipe width times a scale, floored to the kit grid."""
    rules = rules or load_rules()
    return grid_floor(w * scale, rules.grid, rules.epsilon)
