# DFFR_X1
from gravel.cell import Device, scaled
from gravel.wiring import track_middle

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
# MN8, MN9, MP8, MP9 in the slave). Outside the overlap of CN and CP, the feedback is off
# while its transmission gate writes, so the write meets no opposing driver and its margin
# does not shrink with the supply. For about one inverter delay at each clock edge, longer
# at a slow CLK edge, CN and CP overlap and a transmission gate and the feedback behind it
# conduct together, so that write is ratioed (design review G6). The feedback only has to
# beat the leakage of a transmission gate that is off, so it takes the minimum width of
# 0.15 um, which keeps the load on CN and CP least. The slave feedback's PMOS are the
# exception, given under Reset. An earlier circuit held both latches with unclocked weak
# keepers instead (0.15 um wide, L 0.13 to 0.50 um), and in the design review's run (G1)
# no keeper length passed every corner below 1.08 V and none passed at 0.45 or 0.40 V, so
# it was dropped.
#
# Reset: MN4 and MP4 take the logic width, because MB drives the slave gate and with it S.
# While RESET_B is low, MN10 cuts the slave feedback's pull-down and MP10 pulls S high, and
# no driver opposes either: the slave gate is off or passes the high MB that the master
# NAND holds. MN10 only has to cut, so it takes 0.15 um. MP10 alone raises S while CLK is
# low. In the design review's run (F3), at 0.15 um RESET_B to Q with CLK low took 2.85
# times CLK to Q at fs, 0.40 V and -40 C, and at 0.30 um on the extracted netlist it took
# 506 against 431 ns, 1.17 times. The slave feedback's PMOS share MP10's stack and its
# 0.30 um. The slave inverter drives only the feedback, so it is 0.15 um.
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
    wires = cell.wiring
    wn, wp, wq = scaled(WN, scale), scaled(WP, scale), scaled(WQ, scale)
    nmos_track, cn_track, middle_track, cp_track, pmos_track = wires.middle_tracks(5, max(wn, WK), max(wp, WK))

    def pair(x0, nmos, pmos, offset=0.0):
        return cell.rail_pair(x0, nmos, pmos, l, offset)

    # An NMOS-only gate that reaches a track above a PMOS-only gate's track sits this far from it
    apart = cell.offset_past_pad(l)

    # A gate contact that leans by this much keeps its pad within the gate on one side
    lean = cell.pad_overhang(l)

    # Room beside a poly line's contacts: a gate with a pad on the neighbouring track must clear
    # it corner to corner, a gate without one only by the poly space. CP's line has the CN gate
    # beside it, whose pads lean away, flush with the gate.
    to_padded_gate = cell.room_to_gate_with_pad(l, wn, wp)
    to_gate = cell.room_to_gate(wn, wp)

    # Stacks, left to right: clock phases, master gate, master feedback, NAND, slave gate,
    # slave feedback, slave inverter, output inverter
    clock = pair(cell.activ_edge, ([("CN",), ("gate", "CLK"), ("VSS",), ("gate", "CN"), ("CP", to_gate, 0)], wn),
                 ([("CN",), ("gate", "CLK"), ("VDD",), ("gate", "CN"), ("CP", to_gate, 0)], wp))
    master = pair(clock.after, ([("D", 0, to_padded_gate), ("gate", "CN"), ("M", to_padded_gate, 0)], wn),
                  ([("D", 0, to_padded_gate), ("gate", "CP"), ("M", to_padded_gate, 0)], wp))

    # The feedback's CP gate rises past the track where the CN gate above it ends, so the PMOS
    # stack moves right and the MB gates meet again in one column
    feedback = cell.shared_past_pad(l)
    master_hold = pair(master.after,
                       ([("M",), ("gate", "CP"), (None, round(feedback + apart, 6)), ("gate", "MB"), ("VSS",)], WK),
                       ([("M",), ("gate", "CN"), (None, feedback), ("gate", "MB"), ("VDD",)], WK), offset=apart)
    nand = pair(master_hold.after,
                ([("MB", 0, to_gate), ("gate", "M"), (None, cell.inline_length(wn, wp)), ("gate", "RESET_B"),
                  ("VSS",)], wn),
                ([("MB", 0, to_gate), ("gate", "M"), ("VDD",), ("gate", "RESET_B"), ("MB",)], wp))
    slave = pair(nand.after, ([("MB",), ("gate", "CP"), ("S",)], wn),
                 ([("MB",), ("gate", "CN"), ("S",)], wp), offset=apart)
    slave_room = cell.room_to_gate_with_pad(l, WK, WR)
    between_pads = cell.shared_between_pads(l)
    slave_hold = pair(slave.after,
                      ([("S", 0, slave_room), ("gate", "CN"), (None, between_pads), ("gate", "SB"),
                        (None, cell.inline_length(WK, WR)), ("gate", "RESET_B"), ("VSS",)], WK),
                      ([("S", 0, slave_room), ("gate", "CP"), (None, between_pads), ("gate", "SB"),
                        ("VDD",), ("gate", "RESET_B"), ("S",)], WR))

    # SB's strap keeps the Metal1 space from the S contact beside it
    sb_room = cell.room_to_leaning_contact(l, WK)
    inverter = pair(slave_hold.after, ([("VSS",), ("gate", "S"), ("SB", sb_room, 0)], WK),
                    ([("VDD",), ("gate", "S"), ("SB", sb_room, 0)], WK))

    # The RESET_B pin lands between the slave inverter's SB and the Q wire, on the first pin
    # track with room for it, and the output inverter's Q contact starts past it
    sb_strap = inverter.pmos.straps("SB")[0].strap
    reset_landing = wires.first_landing_after("RESET_B", wires.clear_between(left=sb_strap[2])[0])
    q_start = wires.clear_between(left=reset_landing[1])[0]
    output = pair(max(inverter.after, cell.start_for_far_contact(q_start, l, wn, wq)),
                  ([("VSS",), ("gate", "S"), ("Q",)], wn),
                  ([("VDD",), ("gate", "S"), ("Q",)], wq))
    wires.to_rails()

    def strap(stack, net, index=0):
        return stack.straps(net)[index]

    def gate(stack, net, index=0):
        return [g for g in stack.gates if g.net == net][index]

    def centre(column):
        return (column.strap[0] + column.strap[2]) / 2

    # Clock phases: CN through the CN gate's poly, CP through a poly line beside its straps
    clk_nmos, clk_pmos = gate(clock.nmos, "CLK"), gate(clock.pmos, "CLK")
    cn_nmos, cn_pmos = gate(clock.nmos, "CN"), gate(clock.pmos, "CN")
    wires.straight(clk_nmos, clk_pmos)
    wires.straight(cn_nmos, cn_pmos)
    clk = wires.gate_contact(clk_pmos, middle_track, shift=-lean)
    for column, track, cn_gate in ((strap(clock.nmos, "CN"), nmos_track, cn_nmos),
                                   (strap(clock.pmos, "CN"), pmos_track, cn_pmos)):
        wires.strap_to(column, track)
        wires.wire("CN", track, column.strap[0], centre(column))
        end = wires.gate_contact(cn_gate, track, shift=-lean)
        wires.wire("CN", track, centre(column), end[2])
    cn_start = wires.gate_contact(cn_nmos, cn_track, shift=-lean)
    cp_column = strap(clock.nmos, "CP")
    wires.strap_to(cp_column, nmos_track)
    wires.strap_to(strap(clock.pmos, "CP"), pmos_track)
    cp_pads = wires.jumper("CP", centre(cp_column), (nmos_track, cp_track, pmos_track))
    cp_start = cp_pads[1]

    # Master transmission gate, with D and M through poly under the clock wires
    d_column, m_column = strap(master.nmos, "D"), strap(master.nmos, "M")
    for column, upper in ((d_column, strap(master.pmos, "D")), (m_column, strap(master.pmos, "M"))):
        wires.strap_to(column, nmos_track)
        wires.strap_to(upper, pmos_track)
    wires.jumper("D", centre(d_column), (nmos_track, pmos_track))

    # M, the master latch's inner node, joins its NMOS and PMOS sides and the NAND's input in poly
    m_start = wires.jumper("M", centre(m_column), (nmos_track, middle_track, pmos_track))[1]
    wires.gate_contact(gate(master.nmos, "CN"), cn_track)
    wires.gate_contact(gate(master.pmos, "CP"), cp_track)

    # Master feedback, its M joined to the gate's M along the band edges
    wires.bridge(strap(master.nmos, "M"), strap(master_hold.nmos, "M"))
    wires.bridge(strap(master.pmos, "M"), strap(master_hold.pmos, "M"))
    wires.gate_contact(gate(master_hold.nmos, "CP"), cp_track)
    wires.gate_contact(gate(master_hold.pmos, "CN"), cn_track)
    wires.straight(gate(master_hold.nmos, "MB"), gate(master_hold.pmos, "MB"))
    mb_feedback = wires.gate_contact(gate(master_hold.pmos, "MB"), pmos_track)

    # NAND, MB through poly at its left end
    mb_column = strap(nand.nmos, "MB")
    wires.strap_to(mb_column, nmos_track)
    wires.strap_to(strap(nand.pmos, "MB"), pmos_track)
    mb_pads = wires.jumper("MB", centre(mb_column), (nmos_track, pmos_track))
    wires.straight(gate(nand.nmos, "M"), gate(nand.pmos, "M"))
    wires.straight(gate(nand.nmos, "RESET_B"), gate(nand.pmos, "RESET_B"))
    m_end = wires.gate_contact(gate(nand.nmos, "M"), middle_track)
    wires.wire("M", middle_track, m_start[0], m_end[2])
    rb_start = wires.gate_contact(gate(nand.nmos, "RESET_B"), middle_track)
    wires.strap_to(strap(nand.pmos, "MB", 1), pmos_track)

    # Slave transmission gate
    wires.strap_to(strap(slave.nmos, "MB"), nmos_track)
    wires.wire("MB", nmos_track, mb_pads[0][0], strap(slave.nmos, "MB").strap[2])
    wires.strap_to(strap(slave.pmos, "MB"), pmos_track)
    wires.wire("MB", pmos_track, mb_feedback[0], strap(slave.pmos, "MB").strap[2])
    wires.gate_contact(gate(slave.nmos, "CP"), cp_track)
    wires.gate_contact(gate(slave.pmos, "CN"), cn_track)

    # Slave feedback, S through poly at its left end, where the clock wires end
    wires.bridge(strap(slave.nmos, "S"), strap(slave_hold.nmos, "S"))
    wires.bridge(strap(slave.pmos, "S"), strap(slave_hold.pmos, "S"))
    s_column = strap(slave_hold.nmos, "S")
    wires.strap_to(s_column, nmos_track)
    wires.strap_to(strap(slave_hold.pmos, "S"), pmos_track)
    s_pads = wires.jumper("S", centre(s_column), (nmos_track, pmos_track))
    cp_end = wires.gate_contact(gate(slave_hold.pmos, "CP"), cp_track)
    cn_end = wires.gate_contact(gate(slave_hold.nmos, "CN"), cn_track)
    wires.wire("CP", cp_track, cp_start[0], cp_end[2])
    wires.wire("CN", cn_track, cn_start[0], cn_end[2])
    wires.straight(gate(slave_hold.nmos, "SB"), gate(slave_hold.pmos, "SB"))
    wires.straight(gate(slave_hold.nmos, "RESET_B"), gate(slave_hold.pmos, "RESET_B"))
    sb_low = wires.gate_contact(gate(slave_hold.nmos, "SB"), nmos_track)
    sb_high = wires.gate_contact(gate(slave_hold.pmos, "SB"), cp_track)
    wires.gate_contact(gate(slave_hold.nmos, "RESET_B"), middle_track)
    wires.strap_to(strap(slave_hold.pmos, "S", 1), pmos_track)

    # Slave inverter, S along the PMOS side and SB back to the feedback
    wires.straight(gate(inverter.nmos, "S"), gate(inverter.pmos, "S"))
    s_end = wires.gate_contact(gate(inverter.pmos, "S"), pmos_track, shift=-lean)
    wires.wire("S", pmos_track, s_pads[1][0], s_end[2])
    for column, track, end in ((strap(inverter.nmos, "SB"), nmos_track, sb_low),
                               (strap(inverter.pmos, "SB"), cp_track, sb_high)):
        wires.strap_to(column, track)
        wires.wire("SB", track, end[0], column.strap[2])

    # Output inverter, S over from the slave inverter's gate in poly, Q at the right edge
    wires.straight(gate(output.nmos, "S"), gate(output.pmos, "S"))
    wires.gate_bridge(gate(inverter.nmos, "S"), gate(output.nmos, "S"), middle_track)
    q_low, q_high = strap(output.nmos, "Q"), strap(output.pmos, "Q")
    q = wires.metal1("Q", q_low.strap[0], q_low.strap[1], q_low.strap[2], q_high.strap[3])
    cell.pin("Q", q)

    # Pins, each a Via1 landing on a pin track, clear of the other nets' Metal1 beside it
    middle_y = track_middle(middle_track)
    wires.landing("CLK", middle_y, clk[::2], wires.clear_between(right=cn_start[0]))
    wires.landing("D", cell.template.pin_track_y(2), strap(master.nmos, "D").strap[::2],
                  wires.clear_between(cp_pads[0][2], strap(master.nmos, "M").strap[0]))
    window = wires.clear_between(sb_strap[2], q[0])
    rb = wires.landing("RESET_B", middle_y, window, window, whole=False)
    wires.wire("RESET_B", middle_track, rb_start[0], rb[2])
    wires.landing("Q", cell.template.pin_track_y(5), q[::2], wires.clear_between(left=rb[2]))

    wires.check_poly()
    wires.check_metal1()
