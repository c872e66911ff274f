# DFFR_X1
import math

from gravel.cell import CellError, Device, scaled
from gravel.geometry import round_up
from gravel.template import via1_landing

NAME = "DFFR_X1"
SITES = 27
LEF_CLASS = "CORE"
PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}
FUNCTION = {"Q": "IQ"}
STATE = {"name": "IQ", "inverted": "IQN", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}

# Sizes
# L stays at the 0.13 um minimum until the energy-versus-L sweep picks a length. The clock
# inverters, transmission gates and master NAND take INV_X1's NMOS width of 0.42 um, and
# their PMOS are no wider, so that stacks of both kinds against their rails leave five
# Metal1 tracks between the bands. Only the output PMOS, past the end of the tracks, takes
# INV_X1's 0.64 um.
#
# Feedback: both latches hold through clocked feedback (MN5, MN6, MP5, MP6 in the master,
# MN8, MN9, MP8, MP9 in the slave), which is off while its transmission gate writes. No
# write is ratioed against a keeper, so the write margin does not shrink with the supply.
# The feedback only has to beat the leakage of a transmission gate that is off, so it
# takes the minimum width of 0.15 um, which keeps the load on CN and CP
# least. An earlier draft with unclocked weak keepers (0.15 um wide, 0.2 to 0.5 um long)
# failed to capture at 0.8 V and below at -40 C in a schematic sweep, so it was dropped.
#
# Reset: MN4 and MP4 take the logic width, because MB drives the slave gate and with it S.
# While RESET_B is low, MN10 cuts the slave feedback's pull-down and MP10 pulls S high, and
# no driver opposes either: the slave gate is off or passes the high MB that the master
# NAND holds. MN10 only has to cut, so it takes 0.15 um. MP10 alone raises S while CLK is
# low, and at 0.15 um RESET_B to Q with CLK low took 2.85 times CLK to Q at fs, 0.40 V and
# -40 C (design review F3). At 0.30 um it takes 1.18 times (506 against 431 ns on the
# extracted netlist). The slave feedback's PMOS share its stack and width. The slave
# inverter drives only the feedback, so it is 0.15 um.
L = 0.13
WN = 0.42
WP = 0.42
WQ = 0.64
WK = 0.15
WR = 0.30


def circuit(l=L, scale=1.0):
    wn, wp, wq = scaled(WN, scale), scaled(WP, scale), scaled(WQ, scale)

    def n(name, drain, gate, source, w=wn):
        return Device(name, "nmos", drain=drain, gate=gate, source=source, w=w, l=l)

    def p(name, drain, gate, source, w=wp):
        return Device(name, "pmos", drain=drain, gate=gate, source=source, w=w, l=l)

    return [
        # Clock phases
        n("MN0", "CN", "CLK", "VSS"), p("MP0", "CN", "CLK", "VDD"),
        n("MN1", "CP", "CN", "VSS"), p("MP1", "CP", "CN", "VDD"),

        # Master: transmission gate, NAND and clocked feedback inverter
        n("MN2", "M", "CN", "D"), p("MP2", "M", "CP", "D"),
        n("MN3", "MB", "M", "X1"), n("MN4", "X1", "RESET_B", "VSS"),
        p("MP3", "MB", "M", "VDD"), p("MP4", "MB", "RESET_B", "VDD"),
        n("MN5", "M", "CP", "X2", WK), n("MN6", "X2", "MB", "VSS", WK),
        p("MP5", "M", "CN", "X3", WK), p("MP6", "X3", "MB", "VDD", WK),

        # Slave: transmission gate, clocked feedback NAND with its reset pull-up, inverter
        n("MN7", "S", "CP", "MB"), p("MP7", "S", "CN", "MB"),
        n("MN8", "S", "CN", "X4", WK), n("MN9", "X4", "SB", "X5", WK), n("MN10", "X5", "RESET_B", "VSS", WK),
        p("MP8", "S", "CP", "X6", WR), p("MP9", "X6", "SB", "VDD", WR), p("MP10", "S", "RESET_B", "VDD", WR),
        n("MN11", "SB", "S", "VSS", WK), p("MP11", "SB", "S", "VDD", WK),

        # Output
        n("MN12", "Q", "S", "VSS"), p("MP12", "Q", "S", "VDD", wq),
    ]


def draw(cell, l=L, scale=1.0):
    cell.frame()
    r = cell.rules
    wn, wp, wq = scaled(WN, scale), scaled(WP, scale), scaled(WQ, scale)
    tracks = cell.channel_tracks(max(wn, WK), max(wp, WK))
    if len(tracks) < 5:
        raise CellError(f"{NAME}: NMOS W {wn} and PMOS W {wp} leave {len(tracks)} channel tracks of the five "
                        "that the wiring needs")
    centre = min(range(len(tracks)), key=lambda i: abs(sum(tracks[i]) / 2 - cell.template.well_edge))
    t1, t2, t3, t4, t5 = tracks[centre - 2:centre + 3]
    pad = r.cont_size / 2 + r.poly_over_cont

    def pair(x0, nmos, pmos, offset=0.0):
        return cell.rail_pair(x0, nmos, pmos, l, offset)

    # An NMOS-only gate that reaches a track above a PMOS-only gate's track sits this far from it
    apart = round(pad + r.poly_space + l / 2, 6)

    # Room beside a poly line's contacts: a pad on the neighbouring track of a gate beside it
    # must clear it corner to corner, a gate without one only by the poly space
    lean = round(pad - l / 2, 6)
    pitch = r.metal1_width + r.metal1_space
    corner = math.sqrt(r.poly_space ** 2 - (pitch - 2 * pad) ** 2)

    def room(*widths):
        return round_up(corner + 2 * pad - r.cont_size / 2 - cell.gate_space(*widths) - l / 2, r.grid)

    def clear(*widths):
        return round_up(r.poly_space + pad - r.cont_size / 2 - cell.gate_space(*widths), r.grid)

    # CP's poly line keeps two pads' width and the poly space from the CN gate's pads, which lean
    # away from it, and SB's strap keeps the Metal1 space from the S contact beside it
    cp_room = round_up(2 * pad + r.poly_space - l / 2 - cell.gate_space(wn, wp) - r.cont_size / 2 - lean, r.grid)
    sb_room = max(0.0, round_up(r.metal1_space + r.cont_size / 2 + r.metal1_endcap - lean - l / 2
                                - cell.gate_space(WK), r.grid))

    # Stacks, left to right: clock phases, master gate, master feedback, NAND, slave gate,
    # slave feedback, slave inverter, output inverter
    x = cell.activ_edge
    n0, p0, x = pair(x, ([("CN",), ("gate", "CLK"), ("VSS",), ("gate", "CN"), ("CP", cp_room, 0)], wn),
                     ([("CN",), ("gate", "CLK"), ("VDD",), ("gate", "CN"), ("CP", cp_room, 0)], wp))
    n1, p1, x = pair(x, ([("D", 0, room(wn, wp)), ("gate", "CN"), ("M", room(wn, wp), 0)], wn),
                     ([("D", 0, room(wn, wp)), ("gate", "CP"), ("M", room(wn, wp), 0)], wp))

    # The feedback's CP gate rises past the track where the CN gate above it ends, so the PMOS
    # stack moves right and the MB gates meet again in one column
    feedback = apart - l - r.poly_space
    n2, p2, x = pair(x, ([("M",), ("gate", "CP"), (None, round(feedback + apart, 6)), ("gate", "MB"), ("VSS",)], WK),
                     ([("M",), ("gate", "CN"), (None, round(feedback, 6)), ("gate", "MB"), ("VDD",)], WK),
                     offset=apart)
    n3, p3, x = pair(x, ([("MB", 0, clear(wn, wp)), ("gate", "M"), (None, cell.inline_length(wn, wp)),
                          ("gate", "RESET_B"),
                          ("VSS",)], wn),
                     ([("MB", 0, clear(wn, wp)), ("gate", "M"), ("VDD",), ("gate", "RESET_B"), ("MB",)], wp))
    n4, p4, x = pair(x, ([("MB",), ("gate", "CP"), ("S",)], wn),
                     ([("MB",), ("gate", "CN"), ("S",)], wp), offset=apart)
    n5, p5, x = pair(x, ([("S", 0, room(WK, WR)), ("gate", "CN"), (None, 2 * pad - l), ("gate", "SB"),
                          (None, cell.inline_length(WK, WR)), ("gate", "RESET_B"), ("VSS",)], WK),
                     ([("S", 0, room(WK, WR)), ("gate", "CP"), (None, 2 * pad - l), ("gate", "SB"),
                       ("VDD",), ("gate", "RESET_B"), ("S",)], WR))
    n6, p6, x = pair(x, ([("VSS",), ("gate", "S"), ("SB", sb_room, 0)], WK),
                     ([("VDD",), ("gate", "S"), ("SB", sb_room, 0)], WK))

    # The RESET_B pin lands between the slave inverter's SB and the Q wire, on the first pin
    # track with room for it
    narrow, long = via1_landing(r)
    sb_edge = p6.straps("SB")[0].strap[2] + r.metal1_space
    tracks_after = [n for n in range(-cell.track_shift, cell.sites) if cell.track_x(n) - long / 2 >= sb_edge]
    if not tracks_after:
        raise CellError(f"{NAME}: no pin track for RESET_B is left right of {sb_edge:.3f} um")
    track = tracks_after[0]
    q_edge = cell.track_x(track) + long / 2 + r.metal1_space
    to_q = r.activ_over_cont + r.cont_size + 2 * cell.gate_space(wn, wq) + l
    n7, p7, x = pair(max(x, q_edge - to_q), ([("VSS",), ("gate", "S"), ("Q",)], wn),
                     ([("VDD",), ("gate", "S"), ("Q",)], wq))
    cell.to_rails()

    def strap(stack, net, index=0):
        return stack.straps(net)[index]

    def gate(stack, net, index=0):
        return [g for g in stack.gates if g.net == net][index]

    def middle(column):
        return (column.strap[0] + column.strap[2]) / 2

    # Clock phases: CN through the CN gate's poly, CP through a poly line beside its straps
    k1n, k1p = gate(n0, "CLK"), gate(p0, "CLK")
    k2n, k2p = gate(n0, "CN"), gate(p0, "CN")
    cell.straight(k1n, k1p)
    cell.straight(k2n, k2p)
    clk = cell.gate_contact(k1p, t3, shift=-lean)
    for column, track in ((strap(n0, "CN"), t1), (strap(p0, "CN"), t5)):
        cell.strap_to(column, track)
        cell.wire("CN", track, column.strap[0], middle(column))
        end = cell.gate_contact(k2n if track is t1 else k2p, track, shift=-lean)
        cell.wire("CN", track, middle(column), end[2])
    cn_start = cell.gate_contact(k2n, t2, shift=-lean)
    cp_column = strap(n0, "CP")
    cell.strap_to(cp_column, t1)
    cell.strap_to(strap(p0, "CP"), t5)
    cp_pads = cell.jumper("CP", middle(cp_column), (t1, t4, t5))
    cp_start = cp_pads[1]

    # Master transmission gate, with D and M through poly under the clock wires
    d_column, m_column = strap(n1, "D"), strap(n1, "M")
    for column, upper in ((d_column, strap(p1, "D")), (m_column, strap(p1, "M"))):
        cell.strap_to(column, t1)
        cell.strap_to(upper, t5)
    cell.jumper("D", middle(d_column), (t1, t5))

    # M, the master latch's inner node, joins its NMOS and PMOS sides and the NAND's input in poly
    m_start = cell.jumper("M", middle(m_column), (t1, t3, t5))[1]
    cell.gate_contact(gate(n1, "CN"), t2)
    cell.gate_contact(gate(p1, "CP"), t4)

    # Master feedback, its M joined to the gate's M along the band edges
    cell.bridge(strap(n1, "M"), strap(n2, "M"))
    cell.bridge(strap(p1, "M"), strap(p2, "M"))
    cell.gate_contact(gate(n2, "CP"), t4)
    cell.gate_contact(gate(p2, "CN"), t2)
    cell.straight(gate(n2, "MB"), gate(p2, "MB"))
    mb_feedback = cell.gate_contact(gate(p2, "MB"), t5)

    # NAND, MB through poly at its left end
    mb_column = strap(n3, "MB")
    cell.strap_to(mb_column, t1)
    cell.strap_to(strap(p3, "MB"), t5)
    mb_pads = cell.jumper("MB", middle(mb_column), (t1, t5))
    cell.straight(gate(n3, "M"), gate(p3, "M"))
    cell.straight(gate(n3, "RESET_B"), gate(p3, "RESET_B"))
    m_end = cell.gate_contact(gate(n3, "M"), t3)
    cell.wire("M", t3, m_start[0], m_end[2])
    rb_start = cell.gate_contact(gate(n3, "RESET_B"), t3)
    cell.strap_to(strap(p3, "MB", 1), t5)

    # Slave transmission gate
    cell.strap_to(strap(n4, "MB"), t1)
    cell.wire("MB", t1, mb_pads[0][0], strap(n4, "MB").strap[2])
    cell.strap_to(strap(p4, "MB"), t5)
    cell.wire("MB", t5, mb_feedback[0], strap(p4, "MB").strap[2])
    cell.gate_contact(gate(n4, "CP"), t4)
    cell.gate_contact(gate(p4, "CN"), t2)

    # Slave feedback, S through poly at its left end, where the clock wires end
    cell.bridge(strap(n4, "S"), strap(n5, "S"))
    cell.bridge(strap(p4, "S"), strap(p5, "S"))
    s_column = strap(n5, "S")
    cell.strap_to(s_column, t1)
    cell.strap_to(strap(p5, "S"), t5)
    s_pads = cell.jumper("S", middle(s_column), (t1, t5))
    cp_end = cell.gate_contact(gate(p5, "CP"), t4)
    cn_end = cell.gate_contact(gate(n5, "CN"), t2)
    cell.wire("CP", t4, cp_start[0], cp_end[2])
    cell.wire("CN", t2, cn_start[0], cn_end[2])
    cell.straight(gate(n5, "SB"), gate(p5, "SB"))
    cell.straight(gate(n5, "RESET_B"), gate(p5, "RESET_B"))
    sb_low = cell.gate_contact(gate(n5, "SB"), t1)
    sb_high = cell.gate_contact(gate(p5, "SB"), t4)
    cell.gate_contact(gate(n5, "RESET_B"), t3)
    s_right = strap(p5, "S", 1)
    cell.strap_to(s_right, t5)

    # Slave inverter, S along the PMOS side and SB back to the feedback
    cell.straight(gate(n6, "S"), gate(p6, "S"))
    s_end = cell.gate_contact(gate(p6, "S"), t5, shift=-lean)
    cell.wire("S", t5, s_pads[1][0], s_end[2])
    for column, track, end in ((strap(n6, "SB"), t1, sb_low), (strap(p6, "SB"), t4, sb_high)):
        cell.strap_to(column, track)
        cell.wire("SB", track, end[0], column.strap[2])

    # Output inverter, S over from the slave inverter's gate in poly, Q at the right edge
    cell.straight(gate(n7, "S"), gate(p7, "S"))
    inner, outer = gate(n6, "S"), gate(n7, "S")
    cell.poly_rect("S", inner.poly[0], t3[0], outer.poly[2], t3[0] + r.poly_width)
    q_low, q_high = strap(n7, "Q"), strap(p7, "Q")
    q = cell.metal1("Q", q_low.strap[0], q_low.strap[1], q_low.strap[2], q_high.strap[3])
    cell.pin("Q", q)

    # Pins, each a Via1 landing on a pin track, clear of the other nets' Metal1 beside it
    gap = r.metal1_space
    mid = (t3[0] + t3[1]) / 2
    cell.landing("CLK", mid, clk[::2], (cell.edge(gap), cn_start[0] - gap))
    cell.landing("D", cell.template.pin_track_y(2), strap(n1, "D").strap[::2],
                 (cp_pads[0][2] + gap, strap(n1, "M").strap[0] - gap))
    sb_strap = strap(p6, "SB").strap
    window = (sb_strap[2] + gap, q[0] - gap)
    rb = cell.landing("RESET_B", mid, window, window, whole=False)
    cell.wire("RESET_B", t3, rb_start[0], rb[2])
    cell.landing("Q", cell.template.pin_track_y(5), q[::2], (rb[2] + gap, cell.width - cell.edge(gap)))

    cell.check_poly()
    cell.check_metal1()
