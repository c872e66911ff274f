# Cell wiring
from dataclasses import dataclass

import klayout.db as kdb

from gravel.device import narrow_offset
from gravel.geometry import grid_floor, on_grid, to_dbu
from gravel.geometry import box as geometry_box
from gravel.template import via1_landing


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Pad:
    """A gate pad in the gap row with its Via1 landing on pin track `track`.

    `jog` names the stack whose gate column bends over to the other stack's column,
    beside its own band, where the pad's poly cannot reach it in the gap.
    """
    net: str
    track: int
    jog: str = None


def pad_half(rules):
    """Half the width of the poly pad around a poly contact."""
    return rules.cont_size / 2 + rules.poly_over_cont


def track_middle(track):
    return (track[0] + track[1]) / 2


class Wiring:
    """Straps, tracks, landings, jumpers and bridges of one cell, drawn over its placed stacks."""

    def __init__(self, cell):
        self.cell = cell
        self.rules = cell.rules
        self.template = cell.template
        self.name = cell.name
        self.draw = cell.draw
        self.gap_wires = []
        self.channel = []
        self.gate_pad_ys = {}
        self.poly_contacts = []

    def poly_rect(self, net, x1, y1, x2, y2):
        self.draw.rect("GatPoly", x1, y1, x2, y2)
        self.cell.poly.setdefault(net, []).append((x1, y1, x2, y2))

    def metal1(self, net, x1, y1, x2, y2):
        box = (round(min(x1, x2), 6), round(min(y1, y2), 6), round(max(x1, x2), 6), round(max(y1, y2), 6))
        self.draw.rect("Metal1", *box)
        self.cell.metal.setdefault(net, []).append(box)
        return box

    # Gap row wiring, for cells whose stacks leave the gap between the bands free

    def gate_pads(self, *pads):
        """Gate contacts on the gap track, each in a Metal1 pad that holds a Via1 landing.

        A pad starts as the landing on its pin track and grows towards its gate column
        until the contact sits beside the column or a neighbour is one Metal1 space away.
        Call it after the wiring that crosses the gap.
        """
        cell, r, t = self.cell, self.rules, self.template
        space, size = r.metal1_space, r.cont_size
        landing = via1_landing(r)[1] / 2
        low, high = t.gap_metal1
        limit_left, limit_right = cell.edge(space), cell.width - cell.edge(space)

        # Landings first, so each pad sees where its neighbours will be
        spans = {}
        for pad in pads:
            x = cell.track_x(pad.track)
            spans[pad.net] = [round(x - landing, 6), round(x + landing, 6)]
        if len(spans) != len(pads):
            raise CellError(f"{self.name}: a gate has two pads")

        def limits(pad):
            span = spans[pad.net]
            blocked = [s for n, s in spans.items() if n != pad.net] + self.gap_wires
            middle = (span[0] + span[1]) / 2
            left = max([limit_left] + [b[1] + space for b in blocked if b[0] + b[1] < 2 * middle])
            right = min([limit_right] + [b[0] - space for b in blocked if b[0] + b[1] >= 2 * middle])
            if span[0] < left - 1e-9 or span[1] > right + 1e-9:
                raise CellError(f"{self.name}: the pad of {pad.net} on track {pad.track} is blocked")
            return left, right

        # Widen each landing to the minimum pad width, towards its column first
        columns = {}
        for pad in pads:
            anchor, others = self._columns(pad)
            columns[pad.net] = (anchor, others)
            span = spans[pad.net]
            left, right = limits(pad)
            short = t.gate_pad_width - (span[1] - span[0])
            rightwards = anchor.x + anchor.poly[2] > span[0] + span[1]
            for side in ((1, 0) if rightwards else (0, 1)):
                if short <= 1e-9:
                    break
                grow = min(short, right - span[1] if side else span[0] - left)
                span[side] = round(span[side] + (grow if side else -grow), 6)
                short -= grow
            if short > 1e-9:
                raise CellError(f"{self.name}: the pad of {pad.net} does not fit between its neighbours")

        # Grow each pad on towards its column, so the contact can sit beside it
        for pad in pads:
            anchor, _ = columns[pad.net]
            span = spans[pad.net]
            left, right = limits(pad)
            if anchor.poly[2] - r.poly_over_cont > span[1]:
                span[1] = max(span[1], min(right, round(anchor.poly[2] - r.poly_over_cont, 6)))
            elif anchor.x + r.poly_over_cont < span[0]:
                span[0] = min(span[0], max(left, round(anchor.x + r.poly_over_cont, 6)))

        boxes = {}
        for pad in pads:
            anchor, others = columns[pad.net]
            span = spans[pad.net]
            column = (anchor.x, anchor.poly[2])

            # Contact as near the column as the pad allows, and poly over both
            middle = (column[0] + column[1]) / 2
            x = min(max(middle - size / 2, span[0]), span[1] - size)
            x = grid_floor(x, r.grid, r.epsilon)
            contact = (x, t.well_edge - size / 2, x + size, t.well_edge + size / 2)
            self.draw.rect("Cont", *contact)
            poly = [contact[0] - r.poly_over_cont, contact[1] - r.poly_over_cont,
                    contact[2] + r.poly_over_cont, contact[3] + r.poly_over_cont]
            for gate in [anchor] + [g for g in others if pad.jog != cell.kind_of(g)]:
                poly[0] = min(poly[0], gate.x)
                poly[2] = max(poly[2], gate.poly[2])
            self.poly_rect(pad.net, *poly)
            for gate in [anchor] + others:
                self._column_to_pad(gate, anchor, poly, jog=pad.jog == cell.kind_of(gate))
            box = (span[0], low, span[1], high)
            self.draw.rect("Metal1", *box)
            boxes[pad.net] = box
        self.check_poly()
        return boxes

    def _columns(self, pad):
        """The gate that a pad's contact serves first, and the net's other gates."""
        gates = [g for s in self.cell.stacks for g in s.gates if g.net == pad.net]
        if not gates:
            raise CellError(f"{self.name}: no gate {pad.net} for its pad")
        if pad.jog not in (None, "nmos", "pmos"):
            raise CellError(f"{self.name}: jog {pad.jog!r} is not nmos or pmos")
        anchors = [g for g in gates if self.cell.kind_of(g) != pad.jog]
        if not anchors:
            raise CellError(f"{self.name}: gate {pad.net} jogs with nothing to jog to")
        return anchors[0], [g for g in gates if g is not anchors[0]]

    def _column_to_pad(self, gate, anchor, poly, jog):
        """Poly from a gate's endcap to the pad, bending to the anchor column beside the band."""
        length = gate.poly[2] - gate.poly[0]
        below = gate.poly[3] <= poly[1] + 1e-9
        end = gate.poly[3] if below else gate.poly[1]
        if not jog or abs(gate.x - anchor.x) < 1e-9:
            if below:
                self.poly_rect(gate.net, gate.poly[0], end, gate.poly[2], poly[1])
            else:
                self.poly_rect(gate.net, gate.poly[0], poly[3], gate.poly[2], end)
            return
        x1, x2 = min(gate.x, anchor.x), max(gate.x, anchor.x) + length
        if below:
            self.poly_rect(gate.net, gate.poly[0], end, gate.poly[2], end + length)
            self.poly_rect(gate.net, x1, end, x2, end + length)
            self.poly_rect(gate.net, anchor.x, end, anchor.x + length, poly[1])
        else:
            self.poly_rect(gate.net, gate.poly[0], end - length, gate.poly[2], end)
            self.poly_rect(gate.net, x1, end - length, x2, end)
            self.poly_rect(gate.net, anchor.x, poly[3], anchor.x + length, end)

    def zone(self, kind):
        """Metal1 room for one horizontal wire between a stack's straps and the gap row."""
        r, t = self.rules, self.template
        low, high = t.gap_metal1
        straps = [c.strap for s in self.cell.stacks if s.kind == kind for c in s.columns]
        if not straps:
            raise CellError(f"{self.name}: no {kind} stack for a wire zone")
        if kind == "nmos":
            bottom, top = max(b[3] for b in straps) + r.metal1_space, low - r.metal1_space
        else:
            bottom, top = high + r.metal1_space, min(b[1] for b in straps) - r.metal1_space
        if top - bottom < r.metal1_width - 1e-9:
            raise CellError(f"{self.name}: no room for a wire beside the {kind} straps")
        return round(bottom, 6), round(top, 6)

    def route(self, net, zone, track=None):
        """Join a net's straps with one wire in a zone, from the straps of both stacks.

        Straps of the zone's own stack reach the wire directly; straps of the other
        stack cross the gap row in their own column. `track` adds a Via1 landing on
        that pin track's x, in the wire where a pin track inside the zone holds one,
        else upright on one of the net's straps, clear of other nets' straps and rails.
        Returns every Metal1 box of the net, straps included.
        """
        r, t = self.rules, self.template
        bottom, top = self.zone(zone)

        # A wire a landing tall on a pin track inside the zone, else as high as the zone allows
        narrow, long = via1_landing(r)
        rows = [y for y in t.pin_track_ys if bottom <= y - narrow / 2 + 1e-9 and y + narrow / 2 <= top + 1e-9]
        columns = [(s.kind, c) for s in self.cell.stacks for c in s.straps(net)]
        strap_landing = None
        if track is not None and not rows:
            strap_landing = self.strap_landing(net, track, [c for _, c in columns])
            if strap_landing is None:
                raise CellError(f"{self.name}: no pin track in the {zone} zone holds a Via1 landing for {net}, "
                                f"and no {net} strap holds one on pin track {track}")
        if rows:
            y = rows[-1] if zone == "nmos" else rows[0]
            y1, y2 = y - narrow / 2, y + narrow / 2
        elif zone == "nmos":
            y1, y2 = top - r.metal1_width, top
        else:
            y1, y2 = bottom, bottom + r.metal1_width
        y1, y2 = round(y1, 6), round(y2, 6)

        if len(columns) < 2:
            raise CellError(f"{self.name}: net {net} has fewer than two straps to route")
        x1 = min(c.strap[0] for _, c in columns)
        x2 = max(c.strap[2] for _, c in columns)
        if track is not None and strap_landing is None:
            x = self.cell.track_x(track)
            x1, x2 = min(x1, round(x - long / 2, 6)), max(x2, round(x + long / 2, 6))
        shapes = [(x1, y1, x2, y2)]
        for kind, column in columns:
            sx1, sy1, sx2, sy2 = column.strap
            shapes.append((sx1, min(sy2, y1), sx2, max(sy1, y2)))
            if kind != zone:
                self.gap_wires.append((sx1, sx2))
        if strap_landing is not None:
            shapes.append(strap_landing)
        for box in shapes:
            self.draw.rect("Metal1", *box)
        return shapes + [column.strap for _, column in columns]

    def strap_landing(self, net, track, columns):
        """An upright Via1 landing on pin track `track`'s x inside a strap of the first column that
        holds one clear of other nets' Metal1, or None."""
        narrow, long = via1_landing(self.rules)
        x = self.cell.track_x(track)
        others = merged([b for n, boxes in self.cell.metal.items() if n != net for b in boxes])
        for column in columns:
            sx1, sy1, sx2, sy2 = column.strap
            for y in self.template.pin_track_ys:
                box = (round(x - narrow / 2, 6), round(y - long / 2, 6), round(x + narrow / 2, 6),
                       round(y + long / 2, 6))
                if box[2] <= sx1 or box[0] >= sx2 or box[1] < sy1 - 1e-9 or box[3] > sy2 + 1e-9:
                    continue
                landing = merged([box])
                if (landing & others).is_empty() and \
                        not landing.separation_check(others, to_dbu(self.rules.metal1_space)).count():
                    return box
        return None

    def to_rails(self):
        """Run every supply strap to its rail."""
        cell, t = self.cell, self.template
        for stack in cell.stacks:
            for column in stack.columns:
                x1, y1, x2, y2 = column.strap
                if column.net == "VSS":
                    self.draw.rect("Metal1", x1, t.vss_y, x2, y1)
                    cell.metal["VSS"].append((x1, t.vss_y, x2, y1))
                    cell.pin("VSS", (x1, t.vss_y, x2, y2))
                elif column.net == "VDD":
                    self.draw.rect("Metal1", x1, y2, x2, t.vdd_y)
                    cell.metal["VDD"].append((x1, y2, x2, t.vdd_y))
                    cell.pin("VDD", (x1, y1, x2, t.vdd_y))

    def join(self, net, track=None):
        """Join a net's NMOS and PMOS straps that share a column, across the gap.

        `track` widens the wire in the gap row to a Via1 landing on that pin track's x.
        """
        t = self.template
        nmos = [s for s in self.cell.stacks if s.kind == "nmos"]
        pmos = [s for s in self.cell.stacks if s.kind == "pmos"]
        shapes = []
        for lower in (c for s in nmos for c in s.straps(net)):
            for upper in (c for s in pmos for c in s.straps(net)):
                if abs(lower.x - upper.x) < 1e-9:
                    shapes.append((lower.strap[0], lower.strap[1], lower.strap[2], upper.strap[3]))
        if not shapes:
            raise CellError(f"{self.name}: net {net} has no NMOS and PMOS straps in one column")
        if track is not None:
            narrow, long = via1_landing(self.rules)
            x = self.cell.track_x(track)
            shapes.append((round(x - narrow / 2, 6), round(t.well_edge - long / 2, 6),
                           round(x + narrow / 2, 6), round(t.well_edge + long / 2, 6)))
        for box in shapes:
            self.draw.rect("Metal1", *box)
            self.gap_wires.append((box[0], box[2]))
        return shapes

    # Channel wiring, for cells whose stacks sit against their rails

    def channel_tracks(self, wn, wp):
        """Metal1 tracks between rail-side NMOS and PMOS straps of widths wn and wp, bottom to top.

        The tracks sit at the Metal1 pitch about the well edge, so the middle one is on pin track 4
        whatever the widths.
        """
        r, t = self.rules, self.template
        low = t.nmos_band[0] + wn + 2 * narrow_offset(wn, r) + r.metal1_space
        high = t.pmos_band[1] - wp - 2 * narrow_offset(wp, r) - r.metal1_space
        pitch = r.metal1_width + r.metal1_space
        half = r.metal1_width / 2
        tracks = []
        for step in range(-round(t.height / pitch), round(t.height / pitch) + 1):
            middle = t.well_edge + step * pitch
            if middle - half >= low - 1e-9 and middle + half <= high + 1e-9:
                tracks.append((round(middle - half, 6), round(middle + half, 6)))
        self.channel = tracks
        return tracks

    def middle_tracks(self, count, wn, wp):
        """The `count` channel tracks nearest the well edge, bottom to top."""
        tracks = self.channel_tracks(wn, wp)
        if len(tracks) < count:
            raise CellError(f"{self.name}: NMOS W {wn} and PMOS W {wp} leave {len(tracks)} channel tracks of the "
                            f"{count} that the wiring needs")
        centre = min(range(len(tracks)), key=lambda i: abs(track_middle(tracks[i]) - self.template.well_edge))
        first = centre - count // 2
        if first < 0 or first + count > len(tracks):
            raise CellError(f"{self.name}: the {count} channel tracks about the well edge run past the straps")
        return tracks[first:first + count]

    def contact(self, net, x, y):
        """A poly contact centred on (x, y) with its poly pad and a Metal1 pad along the track."""
        r = self.rules
        half = r.cont_size / 2
        box = (round(x - half, 6), round(y - half, 6), round(x + half, 6), round(y + half, 6))
        if not all(on_grid(v, r.grid) for v in box):
            raise CellError(f"{self.name}: contact of {net} at ({x:.4f}, {y:.4f}) is off the {r.grid:g} um grid")
        self.poly_contacts.append((net, box))
        self.draw.rect("Cont", *box)
        self.poly_rect(net, box[0] - r.poly_over_cont, box[1] - r.poly_over_cont,
                       box[2] + r.poly_over_cont, box[3] + r.poly_over_cont)
        end = max(r.metal1_endcap, r.metal1_over_cont)
        return self.metal1(net, box[0] - end, box[1], box[2] + end, box[3])

    def gate_contact(self, gate, track, shift=0.0):
        """A contact on a gate at a channel track, with the gate's poly run out to its pad.

        `shift` moves the contact off the gate's middle, to clear a neighbour on one side.
        """
        r = self.rules
        y = track_middle(track)
        pad = pad_half(r)
        length = gate.poly[2] - gate.poly[0]
        if abs(shift) > abs(pad - length / 2) + 1e-9:
            raise CellError(f"{self.name}: a shift of {shift:g} um takes the pad of {gate.net} off its gate, "
                            f"which allows {abs(pad - length / 2):.3f} um")
        x = round(grid_floor((gate.poly[0] + gate.poly[2]) / 2 + shift, r.grid, r.epsilon), 6)
        if self.cell.kind_of(gate) == "nmos":
            self.poly_rect(gate.net, gate.poly[0], gate.poly[3], gate.poly[2], y + pad)
        else:
            self.poly_rect(gate.net, gate.poly[0], y - pad, gate.poly[2], gate.poly[1])

        # A second pad on the gate closer than the poly space merges with the first
        pads = self.gate_pad_ys.setdefault(id(gate), [])
        for other_x, other_y in pads:
            if abs(other_y - y) - 2 * pad < r.poly_space - 1e-9:
                self.poly_rect(gate.net, min(x, other_x) - pad, min(y, other_y),
                               max(x, other_x) + pad, max(y, other_y))
        pads.append((x, y))
        return self.contact(gate.net, x, y)

    def straight(self, lower, upper):
        """Join an NMOS gate and the PMOS gate above it with a poly line across the channel."""
        if lower.net != upper.net or abs(lower.x - upper.x) > 1e-9:
            raise CellError(f"{self.name}: gates {lower.net} at {lower.x} and {upper.net} at {upper.x} "
                            "are not one column")
        middle = (max(lower.poly[0], upper.poly[0]) + min(lower.poly[2], upper.poly[2])) / 2
        half = self.rules.poly_width / 2
        self.poly_rect(lower.net, middle - half, lower.poly[3], middle + half, upper.poly[1])

    def gate_bridge(self, first, second, track):
        """Join two gates of one net with a poly line of the minimum width along the bottom of a track."""
        if first.net != second.net:
            raise CellError(f"{self.name}: a poly bridge from {first.net} to {second.net} joins two nets")
        self.poly_rect(first.net, first.poly[0], track[0], second.poly[2], track[0] + self.rules.poly_width)

    def jumper(self, net, x, tracks):
        """A poly line at x joining contacts on several tracks, where Metal1 cannot cross."""
        r = self.rules
        for track in tracks:
            if tuple(track) not in self.channel:
                raise CellError(f"{self.name}: the {net} jumper asks for {track}, which is no channel track")
        ys = sorted(track_middle(t) for t in tracks)
        half = r.poly_width / 2
        self.poly_rect(net, x - half, ys[0], x + half, ys[-1])

        # Pads closer than the poly space merge, so no notch is left between them
        pad = pad_half(r)
        for low, high in zip(ys, ys[1:]):
            if high - low - 2 * pad < r.poly_space - 1e-9:
                self.poly_rect(net, x - pad, low, x + pad, high)
        return [self.contact(net, x, y) for y in ys]

    def bridge(self, first, second):
        """Join two straps of one net along the outer edge of their band."""
        a, b = first.strap, second.strap
        y1, y2 = max(a[1], b[1]), min(a[3], b[3])
        if y2 <= self.template.well_edge:
            y2 = y1 + self.rules.metal1_width
        else:
            y1 = y2 - self.rules.metal1_width
        return self.metal1(first.net, min(a[0], b[0]), y1, max(a[2], b[2]), y2)

    def strap_to(self, column, track):
        """Run a source or drain strap on to a channel track."""
        x1, y1, x2, y2 = column.strap
        if y2 <= track[0]:
            return self.metal1(column.net, x1, y1, x2, track[1])
        return self.metal1(column.net, x1, track[0], x2, y2)

    def wire(self, net, track, x1, x2):
        return self.metal1(net, x1, track[0], x2, track[1])

    # Pins

    def clear_between(self, left=None, right=None):
        """The x range that keeps the Metal1 space from Metal1 ending at `left` and starting at `right`.

        None stands for the cell's edge, which keeps half the space.
        """
        space = self.rules.metal1_space
        return (self.cell.edge(space) if left is None else left + space,
                self.cell.width - self.cell.edge(space) if right is None else right - space)

    def first_landing_after(self, net, x):
        """The x range of the first pin track's landing, taken lengthwise, that starts at x or beyond."""
        long = via1_landing(self.rules)[1]
        cell = self.cell
        tracks = [n for n in range(-cell.track_shift, cell.sites) if cell.track_x(n) - long / 2 >= x]
        if not tracks:
            raise CellError(f"{self.name}: no pin track for {net} is left right of {x:.3f} um")
        middle = cell.track_x(tracks[0])
        return middle - long / 2, middle + long / 2

    def landing(self, net, y, wire, clear, whole=True):
        """A Via1 landing and pin at height y on the pin track nearest the middle of `wire`.

        Metal1 at the landing's height joins it to the wire's x range, over the whole of it
        unless `whole` is false, and must stay inside `clear`, the x range that other nets'
        Metal1 leaves free at that height.
        """
        cell, r = self.cell, self.rules
        narrow, long = via1_landing(r)
        if not any(abs(y - k) < 1e-9 for k in self.template.pin_track_ys):
            raise CellError(f"{self.name}: a landing for {net} at y {y:.3f} is on no pin track")
        clear = (max(clear[0], cell.edge(r.metal1_space)),
                 min(clear[1], cell.width - cell.edge(r.metal1_space)))
        middle = (wire[0] + wire[1]) / 2
        fits = []
        for n in range(-cell.track_shift - 1, cell.sites + 1):
            x = cell.track_x(n)
            box = (round(x - long / 2, 6), round(y - narrow / 2, 6), round(x + long / 2, 6), round(y + narrow / 2, 6))
            if box[2] < wire[0]:
                joined = (box[0], min(wire[1], wire[0] + r.metal1_width))
            elif box[0] > wire[1]:
                joined = (max(wire[0], wire[1] - r.metal1_width), box[2])
            elif whole:
                joined = (min(box[0], wire[0]), max(box[2], wire[1]))
            else:
                joined = (box[0], box[2])
            if joined[0] >= clear[0] - 1e-9 and joined[1] <= clear[1] + 1e-9:
                fits.append((abs(x - middle), box, joined))
        if not fits:
            raise CellError(f"{self.name}: no pin track holds a landing for {net} on its wire from "
                            f"{wire[0]:.3f} to {wire[1]:.3f} within {clear[0]:.3f} to {clear[1]:.3f}")
        _, box, joined = min(fits)
        self.metal1(net, joined[0], box[1], joined[1], box[3])
        cell.pin(net, box)
        return box

    # Refusals of shapes that the generator knows to be wrong

    def check_poly(self):
        """Refuse poly of two gate nets that touch or come closer than the poly space, and poly
        contacts closer to Activ than the gate-contact space."""
        keep_apart(self.name, "poly", self.cell.poly, self.rules.poly_space)
        activ = kdb.Region(self.cell.cell.begin_shapes_rec(self.draw.layer("Activ"))).merged()
        for net, box in self.poly_contacts:
            contact = kdb.Region(geometry_box(*box))
            if not (contact & activ).is_empty() or \
                    contact.separation_check(activ, to_dbu(self.rules.cont_poly_to_activ)).count():
                raise CellError(f"{self.name}: the poly contact of {net} at ({box[0]:.3f}, {box[1]:.3f}) is closer "
                                f"than {self.rules.cont_poly_to_activ:g} um to Activ")

    def check_metal1(self):
        """Refuse Metal1 of two nets that touch or come closer than the Metal1 space, and a piece
        of Metal1 smaller than the minimum area."""
        keep_apart(self.name, "Metal1", self.cell.metal, self.rules.metal1_space)
        least = round(self.rules.metal1_area * 1e6)
        for net, boxes in self.cell.metal.items():
            for polygon in merged(boxes).each():
                if polygon.area() < least:
                    corner = polygon.bbox()
                    raise CellError(f"{self.name}: Metal1 of {net} at ({corner.left / 1000:.3f}, "
                                    f"{corner.bottom / 1000:.3f}) covers {polygon.area() / 1e6:.4f} um2, "
                                    f"under the minimum of {self.rules.metal1_area:g}")


def merged(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(geometry_box(*box))
    return region.merged()


def keep_apart(name, layer, shapes, space):
    """Raise where the shapes of two nets on one layer touch or come closer than space."""
    regions = {net: merged(boxes) for net, boxes in shapes.items()}
    nets = sorted(regions)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            if not (regions[first] & regions[second]).is_empty():
                raise CellError(f"{name}: {layer} of {first} and {second} touch")
            pairs = regions[first].separation_check(regions[second], to_dbu(space))
            if pairs.count():
                edge = next(iter(pairs.each())).first
                raise CellError(f"{name}: {layer} of {first} and {second} is closer than {space:g} um near "
                                f"({edge.p1.x / 1000:.3f}, {edge.p1.y / 1000:.3f})")
