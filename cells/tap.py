# TAP
from gravel.device import contact_array

NAME = "TAP"
SITES = 3
LEF_CLASS = "CORE WELLTAP"
PINS = {}
FUNCTION = {}

# The NWell tie sits in a notch of the pSD strip. pSD stays along both side edges and the
# top edge, so a neighbour's P+ Activ keeps its pSD enclosure and two TAPs in rows that
# share the VDD rail leave no pSD notch narrower than the pSD space.


def circuit(l=None, scale=1.0):
    return []


def draw(cell, l=None, scale=1.0):
    r, t = cell.rules, cell.template
    cell.frame(wells=False)
    width, edge = cell.width, cell.activ_edge

    # pSD side columns of the minimum pSD width, which covers a neighbour's P+ Activ
    side = r.psd_width
    top = t.pmos_band[1]
    cell.draw.rect("pSD", 0, t.well_edge, side, t.height)
    cell.draw.rect("pSD", width - side, t.well_edge, width, t.height)
    cell.draw.rect("pSD", 0, top, width, t.height)

    # NWell tie in the notch
    ntap = (side + r.psd_to_ntap, t.well_edge + r.nwell_over_ntap,
            width - side - r.psd_to_ntap, top - r.psd_to_ntap)
    tie(cell, ntap, "VDD")

    # Substrate tie above the VSS rail, in a pSD island that keeps half the pSD space from
    # every cell edge it does not share with the strip. Islands of TAPs in other rows or
    # beside each other then never meet in a narrow neck.
    margin = cell.edge(r.psd_space)
    inset = max(margin, r.psd_to_nactiv - edge)
    ptap_bottom = margin + r.psd_over_ptap
    ptap = (ntap[0], ptap_bottom, ntap[2], ptap_bottom + r.cont_size + 2 * r.activ_over_cont)
    island_top = max(ptap[3] + r.psd_over_ptap, margin + r.psd_width)
    cell.draw.rect("pSD", inset, margin, width - inset, island_top)
    tie(cell, ptap, "VSS")


def tie(cell, activ, net):
    r, t = cell.rules, cell.template
    cell.draw.rect("Activ", *activ)
    contacts = contact_array(*activ, r.activ_over_cont, r.activ_over_cont, r.cont_size, r.cont_space, r)
    for contact in contacts:
        cell.draw.rect("Cont", *contact)
    x1 = min(c[0] for c in contacts) - r.metal1_over_cont
    x2 = max(c[2] for c in contacts) + r.metal1_over_cont
    if net == "VDD":
        y1 = min(c[1] for c in contacts) - r.metal1_endcap
        cell.draw.rect("Metal1", x1, y1, x2, t.vdd_y)
    else:
        y2 = max(c[3] for c in contacts) + r.metal1_endcap
        cell.draw.rect("Metal1", x1, t.vss_y, x2, y2)
