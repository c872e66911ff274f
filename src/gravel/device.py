# MOS devices and stacks
from dataclasses import dataclass, field
from typing import NamedTuple

from gravel.geometry import fix, grid_floor, on_grid

KINDS = ("nmos", "pmos")


class DeviceError(ValueError):
    pass


class Step(NamedTuple):
    step: str
    x: float
    contacts: int = 0
    extra: float = 0.0
    length: float = 0.0


def contact_count(w, rules):
    """Contacts in one column of an NMOS, at least one."""
    count = fix((w - 2 * rules.activ_over_cont + rules.cont_space)
                / (rules.cont_size + rules.cont_space) + rules.epsilon)
    return max(count, 1)


def pmos_contact_count(w, rules):
    """Contacts in one column of a PMOS, with both Metal1 endcaps taken off the contact length."""
    length = w - 2 * rules.activ_over_cont
    count = fix((length + rules.cont_space - 2 * metal1_endcap(rules))
                / (rules.cont_size + rules.cont_space) + rules.epsilon)
    return max(count, 1)


def metal1_endcap(rules):
    return max(rules.metal1_endcap, rules.metal1_over_cont)


def contact_minimum(rules):
    """Activ width of one contact with its enclosures."""
    return 2 * rules.activ_over_cont + rules.cont_size


def narrow_offset(w, rules):
    """Shift of a narrow channel inside the contact Activ."""
    if w < contact_minimum(rules):
        return grid_floor((contact_minimum(rules) - w) / 2, rules.grid, rules.epsilon)
    return 0.0


def gate_to_contact(w, rules):
    if w < contact_minimum(rules) - rules.epsilon:
        return rules.narrow_gate_to_cont
    return rules.gate_to_cont


def contact_array(xl, yl, xh, yh, ox, oy, size, space, rules):
    """Contact boxes spread over a rectangle, as the kit's contactArray places them."""
    snap = lambda v: grid_floor(v, rules.grid, rules.epsilon)
    width, height = xh - xl, yh - yl
    nx = fix((width - 2 * ox + space) / (size + space) + rules.epsilon)
    ny = fix((height - 2 * oy + space) / (size + space) + rules.epsilon)
    if nx <= 0 or ny <= 0:
        return []
    dx = 0 if nx == 1 else (width - 2 * ox - size * nx) / (nx - 1)
    dy = 0 if ny == 1 else (height - 2 * oy - size * ny) / (ny - 1)
    boxes = []
    x = (width - size) / 2 if nx == 1 else ox
    for _ in range(nx):
        y = (height - size) / 2 if ny == 1 else oy
        for _ in range(ny):
            boxes.append((snap(xl + x), snap(yl + y), snap(xl + x + size), snap(yl + y + size)))
            y += size + dy
        x += size + dx
    return boxes


def width_fault(w, rules):
    """Why a channel w wide cannot be drawn, or None."""
    if w < rules.activ_width - rules.epsilon:
        return f"below the minimum {rules.activ_width:g} um"
    if w < contact_minimum(rules) - rules.epsilon and not on_grid(w, 2 * rules.grid):
        return (f"below {contact_minimum(rules):g} um and off the {2 * rules.grid:g} um step, "
                "so its diffusion would hold no contact")
    return None


def check_size(kind, w, l, rules):
    if kind not in KINDS:
        raise DeviceError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
    if w < rules.activ_width - rules.epsilon:
        raise DeviceError(f"W {w:g} um is below the minimum {rules.activ_width:g} um")
    if l < rules.poly_width - rules.epsilon:
        raise DeviceError(f"L {l:g} um is below the minimum {rules.poly_width:g} um")


@dataclass
class Column:
    """One contacted source or drain column."""
    net: str
    x: float
    strap: tuple


@dataclass
class Gate:
    net: str
    x: float
    poly: tuple


@dataclass
class Stack:
    kind: str
    w: float
    l: float
    activ: tuple
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    log: list = field(default_factory=list)

    def straps(self, net):
        return [column for column in self.columns if column.net == net]


class Builder:
    """Places one MOS stack left to right, source contacts, gate, drain contacts."""

    def __init__(self, drawing, rules, kind, w, l, x0=0.0, y0=0.0):
        check_size(kind, w, l, rules)
        self.drawing = drawing
        self.rules = rules
        self.kind = kind
        self.w = grid_floor(w, rules.grid, rules.epsilon)
        self.l = grid_floor(l, rules.grid, rules.epsilon)

        # A narrow channel centres in the contact Activ, which only works on a double grid step.
        # The kit's PCell draws such a device without contacts.
        fault = width_fault(self.w, rules)
        if fault:
            raise DeviceError(f"W {self.w:g} um is {fault}")
        self.x0 = x0
        self.y0 = y0
        self.offset = narrow_offset(self.w, rules)
        self.gate_space = gate_to_contact(self.w, rules)
        if kind == "pmos":
            self.count = pmos_contact_count(self.w, rules)
        else:
            self.count = contact_count(self.w, rules)

        # Strap extent, from the count and both endcaps, never short of the Activ
        r = rules
        spread = grid_floor((self.w - 2 * r.activ_over_cont - self.count * r.cont_size
                             - (self.count - 1) * r.cont_space) / 2, r.grid, r.epsilon)
        first = r.activ_over_cont + self.offset + spread
        endcap = metal1_endcap(r)
        low = min(first - endcap, self.offset)
        high = max(first + r.cont_size + (self.count - 1) * (r.cont_size + r.cont_space) + endcap,
                   self.w + self.offset)
        self.strap_y = (y0 + low, y0 + high)

        self.x = x0
        self.stack = Stack(kind, self.w, self.l, activ=None)

    def contact(self, step, net, space=(0.0, 0.0)):
        r = self.rules
        before, after = space
        x = self.x + (self.gate_space if self.stack.gates else r.activ_over_cont) + before
        strap = (x - r.metal1_over_cont, self.strap_y[0], x + r.cont_size + r.metal1_over_cont, self.strap_y[1])
        self.drawing.rect("Metal1", *strap)
        for contact in contact_array(x, self.y0, x + r.cont_size, self.y0 + self.w + 2 * self.offset,
                                     0, r.activ_over_cont, r.cont_size, r.cont_space, r):
            self.drawing.rect("Cont", *contact)

        # Contact Activ, taller than a narrow channel
        self.drawing.rect("Activ", x - r.activ_over_cont, self.y0, x + r.cont_size + r.activ_over_cont,
                          self.y0 + r.cont_size + 2 * r.activ_over_cont)
        self.stack.log.append(Step(step, round(x, 6), self.count, round(before + after, 6)))
        self.stack.columns.append(Column(net, round(x, 6), strap))
        self.x = x + r.cont_size + after
        return strap

    def gate(self, net, shared=None, l=None):
        """A gate after a contact, or after a shared diffusion of `shared` extra length."""
        r = self.rules
        l = self.l if l is None else grid_floor(l, r.grid, r.epsilon)
        x = self.x + (self.gate_space if shared is None else r.poly_space + shared)
        poly = (x, self.y0 - r.poly_endcap + self.offset, x + l, self.y0 + self.w + r.poly_endcap + self.offset)
        self.drawing.rect("GatPoly", *poly)
        self.stack.log.append(Step("gate", round(x, 6), length=l))
        self.stack.gates.append(Gate(net, round(x, 6), poly))
        self.x = x + l
        return poly

    def shared(self, extra=0.0):
        self.stack.log.append(Step("shared", round(self.x, 6), extra=extra))

    def finish(self):
        r = self.rules
        end = self.x + r.activ_over_cont
        self.stack.activ = (self.x0, self.y0 + self.offset, end, self.y0 + self.w + self.offset)
        self.drawing.rect("Activ", *self.stack.activ)
        return self.stack


def is_length(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0


def check_grid(what, value, rules):
    if not on_grid(value, rules.grid):
        raise DeviceError(f"{what} um is off the {rules.grid:g} um grid")


def build_stack(drawing, rules, kind, w, l, order, x0=0.0, y0=0.0):
    """Draw a stack from its order of diffusions and gates.

    `order` alternates diffusions and gates, for example
    [("VSS",), ("gate", "A"), (None,), ("gate", "B"), ("Y",)],
    where a diffusion named None is shared and left without contacts. A gate may carry
    its own length, as in ("gate", "A", 0.5); the others take the stack's L. A contacted
    diffusion may carry extra room for wiring beside it, as in ("M", 0.14) on both sides or
    ("M", 0, 0.14) on its right, and a shared one extra length, as in (None, 0.2), to keep
    its gates in line with another stack.
    """
    if len(order) < 3 or len(order) % 2 == 0 or not all(isinstance(item, tuple) and item for item in order):
        raise DeviceError(f"stack order {order!r} is not a diffusion followed by gate and diffusion pairs")
    builder = Builder(drawing, rules, kind, w, l, x0, y0)
    last = len(order) - 1
    shared = None
    for index, item in enumerate(order):
        if index % 2:
            if item[0] != "gate" or len(item) not in (2, 3):
                raise DeviceError(f"item {index} of the stack must be a gate, not {item!r}")
            length = item[2] if len(item) == 3 else None
            if length is not None:
                check_size(kind, w, length, rules)
                check_grid(f"gate length {length!r}", length, rules)
            builder.gate(item[1], shared, length)
            continue
        if item[0] == "gate":
            raise DeviceError(f"item {index} of the stack must be a diffusion, not a gate")
        net = item[0]
        if net is None:
            if index in (0, last):
                raise DeviceError("a stack must start and end with contacted diffusion")
            shared = item[1] if len(item) == 2 else 0.0
            if len(item) > 2 or not is_length(shared):
                raise DeviceError(f"item {index} of the stack must be a shared diffusion and its extra "
                                  f"length, not {item!r}")
            check_grid(f"extra length {shared!r}", shared, rules)
            builder.shared(shared)
            continue
        step = "source" if index == 0 else ("drain" if index == last else "contact")
        room = item[1:] if len(item) > 1 else (0.0,)
        if len(room) > 2 or not all(is_length(v) for v in room):
            raise DeviceError(f"item {index} of the stack must be a net and its extra room, not {item!r}")
        for value in room:
            check_grid(f"extra room {value!r}", value, rules)
        builder.contact(step, net, (room[0], room[-1]))
        shared = None
    return builder.finish()


def draw_implant_and_well(drawing, rules, stack):
    """pSD and NWell over a lone PMOS stack, as the kit's PCell draws them; nothing for an NMOS."""
    if stack.kind != "pmos":
        return
    r = rules
    x1, y1, x2, y2 = stack.activ
    poly = stack.gates[-1].poly
    drawing.rect("pSD", x1 - r.psd_over_pactiv, poly[1] - r.psd_over_pgate + r.poly_endcap,
                 x2 + r.psd_over_pactiv, poly[3] + r.psd_over_pgate - r.poly_endcap)

    # Widen the well by the narrow offset, so it still encloses the taller contact Activ
    well = max(0.0, grid_floor((contact_minimum(r) - stack.w) / 2, r.grid, r.epsilon))
    drawing.rect("NWell", x1 - r.nwell_over_pactiv, y1 - r.nwell_over_pactiv - well,
                 x2 + r.nwell_over_pactiv, y2 + r.nwell_over_pactiv + well)


def build_device(drawing, rules, kind, w, l, ng=1):
    """One device as the kit's PCell draws it, pins and markers included."""
    check_size(kind, w, l, rules)
    if ng < 1:
        raise DeviceError(f"ng {ng} must be at least 1")
    r = rules
    finger = grid_floor(w / ng, r.grid, r.epsilon)
    fault = width_fault(finger, r)
    if fault:
        raise DeviceError(f"W {w:g} um with ng {ng} gives a finger width of {finger:g} um, {fault}")
    nets = ["S"] + ["D" if index % 2 else "S" for index in range(1, ng + 1)]
    order = [(nets[0],)]
    for index in range(1, ng + 1):
        order += [("gate", "G"), (nets[index],)]
    stack = build_stack(drawing, rules, kind, finger, l, order)

    # Kit markers: thermal layer on every gate, pins on the first finger
    for gate in stack.gates:
        drawing.rect("HeatTrans", *gate.poly)
    pin_layer = "Metal1.pin" if kind == "nmos" else "Metal1"
    drawing.rect(pin_layer, *stack.columns[0].strap)
    drawing.rect(pin_layer, *stack.columns[1].strap)
    drawing.rect("GatPoly.pin" if kind == "nmos" else "GatPoly", *stack.gates[0].poly)

    draw_implant_and_well(drawing, rules, stack)
    if kind == "pmos":
        last = stack.columns[-1].x
        drawing.rect("Substrate", last - r.activ_over_cont, 0, last + r.cont_size + r.activ_over_cont,
                     r.cont_size + 2 * r.activ_over_cont)
    return stack
