# Cell placement
import math
from dataclasses import dataclass
from typing import NamedTuple

from gravel.device import Stack, build_stack, contact_minimum, gate_to_contact, narrow_offset
from gravel.geometry import Drawing, grid_floor, new_layout, round_up
from gravel.rules import load_rules
from gravel.wiring import CellError, Wiring, pad_half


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


class RailPair(NamedTuple):
    """An NMOS and a PMOS stack against their rails, and the x where the next pair may start."""
    nmos: Stack
    pmos: Stack
    after: float


class CellLayout:
    """A row cell of whole sites on the template, placed left to right, with its wiring.

    `poly`, `metal` and `pins` hold the drawn shapes by net, for the wiring's refusals and the views.
    """

    def __init__(self, layout, name, sites, rules, template, track_shift=0):
        self.rules = rules
        self.track_shift = track_shift
        self.template = template
        self.name = name
        self.sites = sites
        self.width = round(sites * template.site_width, 6)
        self.height = template.height
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.stacks = []
        self.pins = {}
        self.poly = {}
        self.metal = {}
        self.wiring = Wiring(self)

    def track_x(self, n):
        """x of pin track n, moved by the sites that a wider variant adds on the left."""
        return self.template.pin_x(n + self.track_shift)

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
        self.metal.setdefault("VSS", []).append((0, t.vss_y - half, self.width, t.vss_y + half))
        self.metal.setdefault("VDD", []).append((0, t.vdd_y - half, self.width, t.vdd_y + half))
        self.pin("VSS", (0, t.vss_y - half, self.width, t.vss_y + half))
        self.pin("VDD", (0, t.vdd_y - half, self.width, t.vdd_y + half))
        self.draw.rect("NWell", 0, t.well_edge, self.width, self.height)
        if wells:
            self.draw.rect("pSD", 0, t.well_edge, self.width, self.height)
        self.draw.rect("prBoundary", 0, 0, self.width, self.height)

    def stack(self, kind, order, w, l, x0, side="gap"):
        """A stack in its band, with its Activ against the gap or against its rail."""
        # A narrow channel sits inside taller contact Activ
        extent = w + 2 * narrow_offset(w, self.rules)
        low, high = self.template.nmos_band if kind == "nmos" else self.template.pmos_band
        if extent > high - low + self.rules.epsilon:
            raise CellError(f"{self.name}: {kind} W {w} does not fit the band")
        if side not in ("gap", "rail"):
            raise CellError(f"{self.name}: stack side {side!r} is not gap or rail")
        at_top = (kind == "nmos") == (side == "gap")
        y0 = high - extent if at_top else low
        stack = build_stack(self.draw, self.rules, kind, w, l, order, x0, y0)
        x1, _, x2, _ = stack.activ
        if x1 < self.activ_edge - 1e-9 or x2 > self.width - self.activ_edge + 1e-9:
            raise CellError(f"{self.name}: {kind} stack from {x1:.3f} to {x2:.3f} leaves the cell")
        self.stacks.append(stack)
        for gate in stack.gates:
            self.poly.setdefault(gate.net, []).append(gate.poly)
        for column in stack.columns:
            self.metal.setdefault(column.net, []).append(column.strap)
        return stack

    def stack_pair(self, nmos_order, pmos_order, wn, wp, l, align="right", line_up=None,
                   nmos_side="gap", pmos_side="gap", in_line=False):
        """NMOS and PMOS stacks with the gate `line_up` (the last gate by default) in one column.

        A one-item tuple such as ("Y",) lines up that net's first diffusion column instead.
        `in_line` gives the stack with the shorter gate-to-contact distance the difference beside
        each contact, as rail_pair does, so gates that face each other across contacts stay in line.
        gate_pads joins every gate to its net's contact.
        """
        if in_line:
            n_space, p_space = gate_to_contact(wn, self.rules), gate_to_contact(wp, self.rules)
            nmos_order, pmos_order = widen(nmos_order, p_space - n_space), widen(pmos_order, n_space - p_space)
        nmos_probe = self._probe(nmos_order, wn, l)
        pmos_probe = self._probe(pmos_order, wp, l)
        line_up = line_up or nmos_order[-2][1]
        if isinstance(line_up, tuple):
            what, items = f"diffusion {line_up[0]}", ("columns", line_up[0])
        else:
            what, items = f"gate {line_up}", ("gates", line_up)
        try:
            shift = (next(i.x for i in getattr(pmos_probe, items[0]) if i.net == items[1])
                     - next(i.x for i in getattr(nmos_probe, items[0]) if i.net == items[1]))
        except StopIteration:
            raise CellError(f"{self.name}: {what} is not in both stacks") from None
        left = min(0.0, shift)
        right = max(pmos_probe.activ[2], shift + nmos_probe.activ[2])
        if align == "right":
            x0 = self.width - self.activ_edge - right
        elif align == "left":
            x0 = self.activ_edge - left
        else:
            raise CellError(f"{self.name}: align {align!r} is not left or right")
        nmos = self.stack("nmos", nmos_order, wn, l, round(x0 + shift, 6), nmos_side)
        pmos = self.stack("pmos", pmos_order, wp, l, round(x0, 6), pmos_side)
        return nmos, pmos

    def _probe(self, order, w, l):
        scratch = new_layout()
        return build_stack(Drawing(scratch, scratch.create_cell("probe")), self.rules, "nmos", w, l, order)

    def kind_of(self, gate):
        return next(s.kind for s in self.stacks if gate in s.gates)

    def gate_space(self, *widths):
        """Gate-to-contact distance of stacks side by side, the longer of theirs."""
        return max(gate_to_contact(w, self.rules) for w in widths)

    def inline_length(self, *widths):
        """Extra length of a shared diffusion that keeps its gates in line with a contacted one."""
        r = self.rules
        return round(2 * self.gate_space(*widths) + r.cont_size - r.poly_space, 6)

    # Room beside contacts and gates, for stacks whose gates carry contacts on channel tracks

    def pad_overhang(self, l):
        """How far a contact pad, centred on a gate of length l, reaches past each side of the gate.

        A contact shifted by this much puts its pad flush with one side of the gate.
        """
        return round(pad_half(self.rules) - l / 2, 6)

    def offset_past_pad(self, l):
        """Distance between two gates of length l where the second clears the first's contact pad
        by the poly space."""
        return round(pad_half(self.rules) + self.rules.poly_space + l / 2, 6)

    def shared_past_pad(self, l):
        """Extra length of a shared diffusion that puts its second gate `offset_past_pad` from the first."""
        return round(self.offset_past_pad(l) - l - self.rules.poly_space, 6)

    def shared_between_pads(self, l):
        """Extra length of a shared diffusion whose two gates both carry a pad on one track."""
        return 2 * pad_half(self.rules) - l

    def room_to_gate(self, *widths):
        """Extra room beside a jumper's contact, so its pad keeps the poly space from the next gate."""
        r = self.rules
        return round_up(r.poly_space + pad_half(r) - r.cont_size / 2 - self.gate_space(*widths), r.grid)

    def room_to_gate_with_pad(self, l, *widths):
        """Extra room beside a jumper's contact, so its pad clears the next gate's pad on the
        neighbouring channel track by the poly space, corner to corner."""
        r = self.rules
        pad = pad_half(r)
        pitch = r.metal1_width + r.metal1_space
        corner = math.sqrt(r.poly_space ** 2 - (pitch - 2 * pad) ** 2)
        return round_up(corner + 2 * pad - r.cont_size / 2 - self.gate_space(*widths) - l / 2, r.grid)

    def room_to_leaning_contact(self, l, *widths):
        """Extra room beside a strap, so it keeps the Metal1 space from the contact of the gate before
        it, shifted away by `pad_overhang`."""
        r = self.rules
        return max(0.0, round_up(r.metal1_space + r.cont_size / 2 + r.metal1_endcap - self.pad_overhang(l)
                                 - l / 2 - self.gate_space(*widths), r.grid))

    def start_for_far_contact(self, x, l, *widths):
        """The Activ edge of a one-gate stack whose far contact starts at x."""
        r = self.rules
        return x - (r.activ_over_cont + r.cont_size + 2 * self.gate_space(*widths) + l)

    def rail_pair(self, x0, nmos, pmos, l, offset=0.0):
        """An NMOS and a PMOS stack against their rails from x0, the PMOS moved right by offset.

        `nmos` and `pmos` are (order, width). Where one stack has the longer gate-to-contact
        distance, the other gets that much more room beside each contact, so their gates stay
        in line.
        """
        (n_order, n_width), (p_order, p_width) = nmos, pmos
        n_space, p_space = gate_to_contact(n_width, self.rules), gate_to_contact(p_width, self.rules)
        lower = self.stack("nmos", widen(n_order, p_space - n_space), n_width, l, round(x0, 6), side="rail")
        upper = self.stack("pmos", widen(p_order, n_space - p_space), p_width, l, round(x0 + offset, 6),
                           side="rail")
        return RailPair(lower, upper, max(lower.activ[2], upper.activ[2]) + self.rules.activ_space)

    def pin(self, net, box):
        self.draw.rect("Metal1.pin", *box)
        if net not in self.pins:
            self.draw.label("Metal1.text", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.pins.setdefault(net, []).append(box)


def widen(order, more):
    """A stack order with `more` room on the gate side of every contact."""
    if more <= 0:
        return order
    last = len(order) - 1
    result = []
    for index, item in enumerate(order):
        if index % 2 or item[0] is None:
            result.append(item)
            continue
        room = item[1:] if len(item) > 1 else (0.0,)
        before, after = room[0], room[-1]
        result.append((item[0], before + (more if index else 0), after + (more if index < last else 0)))
    return result


def scaled(w, scale, rules=None):
    """A recipe width times a scale, floored to the kit grid, or to two grid steps when narrow."""
    rules = rules or load_rules()
    width = grid_floor(w * scale, rules.grid, rules.epsilon)
    if width < contact_minimum(rules) - rules.epsilon:
        width = grid_floor(w * scale, 2 * rules.grid, rules.epsilon)
    return width
