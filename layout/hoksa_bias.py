"""hoksa_bias layout"""
# Writes build/gds/hoksa_bias.gds, top cell hoksa_bias, from the devices of cells/hoksa_bias.spice.
# Each row of devices has its gate tracks (met2) below the diffusion and its source/drain tracks
# above; every track runs left to its net's vertical met1 spine, where the ports are labelled.
# Layers: the kit's klayout/tech/sky130A.lyp; rules: sky130A_mr.drc and the Magic tech file.
import os

import gdstk

NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
NSDM, PSDM, LICON, LI, MCON = (93, 44), (94, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
MET1_PIN, MET1_LABEL = (68, 16), (68, 5)

GRID = 0.005   # manufacturing grid, um
TRACK = 0.5    # pitch of the met2 tracks
GAP = 0.6      # space between diffusion islands in a row
RING = 0.29    # width of a tap ring
SPINES = ["VSS", "NBIAS", "IBIAS", "EN", "enb", "NCAS", "PCAS", "pmid", "qmid", "VDD"]
SPINE_X = {net: 0.3 + 0.6 * i for i, net in enumerate(SPINES)}
PORTS = ["VDD", "VSS", "IBIAS", "EN", "NBIAS", "NCAS", "PCAS"]

cell = gdstk.Cell("hoksa_bias")
reach = {net: [] for net in SPINES}  # y of every via on each spine


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    """Add a rectangle on the grid."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    """Add a square of the given size centred on (x, y), centre snapped first."""
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def centred(low, high, size, pitch):
    """Centres of as many cuts of size at pitch as fit between low and high."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    return [(low + high) / 2 + (i - (count - 1) / 2) * pitch for i in range(count)]


def cuts(layer, size, space, x0, y0, x1, y1):
    """Fill a box with square cuts."""
    for x in centred(x0, x1, size, size + space):
        for y in centred(y0, y1, size, size + space):
            square(layer, x, y, size)


def via1(x, y):
    """met1 to met2, 0.32 um pads on both."""
    square(VIA1, x, y, 0.15)
    square(MET1, x, y, 0.32)
    square(MET2, x, y, 0.32)


def track(net, y, xs):
    """A met2 track at y through vias at xs, run left to the net's spine (a net with no spine stays local)."""
    left = SPINE_X[net] if net in SPINE_X else min(xs)
    box(MET2, left - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
    for x in xs:
        via1(x, y)
    if net in SPINE_X:
        via1(left, y)
        reach[net].append(y)


def mos(x, y, L, W, cols, gates, gate_y, sd_y, vias):
    """One diffusion island of fingers from x, bottom edge at y: source/drain columns (nets cols)
    between gates (nets gates). A gate named None is a dummy tied to its outer column.
    Records the via places by net in vias; returns the island's right edge."""
    pitch = L + 0.33  # gate plus 0.08 clearance, 0.17 contact, 0.08 clearance
    column_x = [snap(x + 0.145 + i * pitch) for i in range(len(cols))]
    gate_x = [snap(c + pitch / 2) for c in column_x[:-1]]
    right = column_x[-1] + 0.145
    box(DIFF, x, y, right, y + W)
    # contact the columns: licons, li strip, mcons, met1 strip up to the net's track
    licons = [snap(v) for v in centred(y + 0.06, y + W - 0.06, 0.17, 0.34)]
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    mcons = [snap(v) for v in centred(li_low, li_high, 0.17, 0.36)]
    for c, net in zip(column_x, cols):
        for v in licons:
            square(LICON, c, v, 0.17)
        for v in mcons:
            square(MCON, c, v, 0.17)
        box(LI, c - 0.085, li_low, c + 0.085, li_high)
        box(MET1, c - 0.13, mcons[0] - 0.145, c + 0.13, sd_y[net])
        vias.setdefault(("sd", net), []).append(c)
    # draw the gates; active ones are joined by a poly bar and contacted on their track
    contacts = []
    for i, (g, net) in enumerate(zip(gate_x, gates)):
        level = y - 0.45 if net is None else gate_y[net]
        box(POLY, g - L / 2, level - 0.165 if L >= 0.27 else level, g + L / 2, y + W + 0.13)
        square(LICON, g, level, 0.17)
        contacts.append((g, level))
        if net is None:
            # tie a dummy's gate to its outer column in li
            c = column_x[0] if i == 0 else column_x[-1]
            box(LI, min(c - 0.085, g - 0.165), level - 0.115, max(c + 0.085, g + 0.165), level + 0.115)
            box(LI, c - 0.085, level, c + 0.085, li_low)
            continue
        square(MCON, g, level, 0.17)
        vias.setdefault(("gate", net), []).append(g)
    # join the active gates below the diffusion: poly bar, li and met1 over their contacts
    active = [(g, level) for (g, level), net in zip(contacts, gates) if net is not None]
    low, high, level = active[0][0], active[-1][0], active[0][1]
    assert all(v == level for _, v in active), "one gate net an island"
    box(POLY, low - max(L / 2, 0.165), level - 0.165, high + max(L / 2, 0.165), level + 0.165)
    box(LI, low - 0.165, level - 0.115, high + 0.165, level + 0.115)
    box(MET1, low - 0.16, level - 0.16, high + 0.16, level + 0.16)
    # cover every poly contact with npc
    box(NPC, min(g for g, _ in contacts) - 0.185, min(v for _, v in contacts) - 0.185,
        max(g for g, _ in contacts) + 0.185, max(v for _, v in contacts) + 0.185)
    return right


def row(x, bottom, nmos, islands):
    """A row of islands from x above bottom, with one met2 track a net below (gates) and above
    (sources and drains); returns the row's top and right edge."""
    gate_nets = list(dict.fromkeys(g for island in islands for g in island["gates"] if g))
    sd_nets = list(dict.fromkeys(c for island in islands for c in island["cols"]))
    height = max(island["W"] for island in islands)
    y = bottom + 0.45 + (len(gate_nets) - 1) * TRACK + 0.2
    gate_y = {net: y - 0.45 - i * TRACK for i, net in enumerate(gate_nets)}
    sd_y = {net: y + height + 0.45 + i * TRACK for i, net in enumerate(sd_nets)}
    # place the islands left to right, then the implant over them all
    vias, left = {}, x
    for island in islands:
        x = mos(x, y, island["L"], island["W"], island["cols"], island["gates"], gate_y, sd_y, vias) + GAP
    right = x - GAP
    box(NSDM if nmos else PSDM, left - 0.125, y - 0.125, right + 0.125, y + height + 0.125)
    # run the tracks through the vias to the spines
    for (kind, net), xs in vias.items():
        track(net, (gate_y if kind == "gate" else sd_y)[net], xs)
    return max(sd_y.values()) + 0.2, right


def ring(x0, y0, x1, y1, nwell):
    """Tap ring (tap, li, met1) around the box x0 y0 x1 y1: a p-tap to VSS, or an n-tap in an n-well to VDD.
    Tied to its spine at the lower left corner."""
    w = RING
    # draw four sides; contacts keep 0.12 um of tap past each corner (licon.7, li.5)
    sides = [(x0 - w, y0 - w, x1 + w, y0, True), (x0 - w, y1, x1 + w, y1 + w, True),
             (x0 - w, y0, x0, y1, False), (x1, y0, x1 + w, y1, False)]
    for left, low, right, high, along_x in sides:
        for layer in (TAP, LI, MET1):
            box(layer, left, low, right, high)
        box(NSDM if nwell else PSDM, left - 0.125, low - 0.125, right + 0.125, high + 0.125)
        end, side = (w + 0.12, 0.06) if along_x else (0.06, 0.2)
        cuts(LICON, 0.17, 0.17, left + end, low + side, right - end, high - side)
        cuts(MCON, 0.17, 0.19, left + end, low + side, right - end, high - side)
    if nwell:
        box(NWELL, x0 - w - 0.4, y0 - w - 0.4, x1 + w + 0.4, y1 + w + 0.4)
    track("VDD" if nwell else "VSS", y0 - w / 2, [x0 - w / 2])


def mim_pair(x, y):
    """The two NBIAS decoupling MIMs (22.21 um squares) on one met3 bottom plate (VSS); their top
    plates (capm, via3, met4) joined on met4 and brought to a met3 island by the NBIAS spine.
    Returns the top of the drawing."""
    side, space = 22.21, 1.2
    caps = [x + 1.0, x + 1.0 + side + space]
    plate_top = y + side + 0.6
    box(MET3, x, y, caps[1] + side + 0.3, plate_top)
    for left in caps:
        box(CAPM, left, y + 0.3, left + side, y + 0.3 + side)
        box(MET4, left + 0.2, y + 0.5, left + side - 0.2, y + 0.1 + side)
        cuts(VIA3, 0.2, 0.8, left + 0.5, y + 0.8, left + side - 0.5, y + side - 0.2)
    box(MET4, caps[0] + side - 0.2, y + side / 2 - 1, caps[1] + 0.2, y + side / 2 + 1)
    # bottom plate to the VSS spine: via2 left of the capacitors, via1 on it
    vss = SPINE_X["VSS"]
    square(VIA2, vss, plate_top - 0.5, 0.2)
    square(MET2, vss, plate_top - 0.5, 0.4)
    via1(vss, plate_top - 0.5)
    reach["VSS"].append(plate_top - 0.5)
    # top plates to the NBIAS spine: met4 up past the plate, then via3, via2 and via1 stacked on a met3 island
    nbias, island = SPINE_X["NBIAS"], plate_top + 1.4
    box(MET4, nbias - 0.5, island, caps[0] + 2.5, island + 1.0)
    box(MET4, caps[0] + 1.5, y + side - 1, caps[0] + 2.5, island + 1.0)
    box(MET3, nbias - 0.5, island, nbias + 0.5, island + 1.0)
    square(VIA3, nbias, island + 0.5, 0.2)
    square(VIA2, nbias, island + 0.5, 0.2)
    square(MET2, nbias, island + 0.5, 0.4)
    via1(nbias, island + 0.5)
    reach["NBIAS"].append(island + 0.5)
    return island + 1.0


# NMOS row: the bias mirror of 2.5/1 units, xmb1 (two) beside xmb2 (one) with a dummy at each end;
# the NMOS self-cascode xmn_b, xmn_a; the switches xmd2, xmd1 + xmd4, xms, xmi1
NMOS = [
    dict(L=1, W=2.5, cols=["VSS", "VSS", "NBIAS", "VSS", "PCAS", "PCAS"],
         gates=[None, "NBIAS", "NBIAS", "NBIAS", None]),
    dict(L=4, W=1.1, cols=["VSS", "nmid"], gates=["NCAS"]),
    dict(L=1, W=5.7, cols=["nmid", "NCAS"], gates=["NCAS"]),
    dict(L=0.15, W=1, cols=["VSS", "NCAS"], gates=["enb"]),
    dict(L=0.15, W=1, cols=["IBIAS", "VSS", "NBIAS"], gates=["enb", "enb"]),
    dict(L=0.15, W=2, cols=["NBIAS", "IBIAS"], gates=["EN"]),
    dict(L=0.15, W=0.42, cols=["VSS", "enb"], gates=["EN"]),
]
# PMOS row: the lower self-cascode devices xmp_b (P) and xmq_b (Q), 4/4 each, side by side on a
# shared VDD source between dummies; the upper ones xmp_a and xmq_a, two 5.7/1 fingers each, in
# islands A BB A (they share no diffusion net), every finger between two gates; the switches xmd3, xmi2
PMOS = [
    dict(L=4, W=4, cols=["pmid", "pmid", "VDD", "qmid", "qmid"], gates=[None, "PCAS", "PCAS", None]),
    dict(L=1, W=5.7, cols=["pmid", "pmid", "PCAS", "PCAS"], gates=[None, "PCAS", None]),
    dict(L=1, W=5.7, cols=["qmid", "qmid", "NCAS", "qmid", "qmid"], gates=[None, "PCAS", "PCAS", None]),
    dict(L=1, W=5.7, cols=["PCAS", "PCAS", "pmid", "pmid"], gates=[None, "PCAS", None]),
    dict(L=0.15, W=1, cols=["PCAS", "VDD"], gates=["EN"]),
    dict(L=0.15, W=0.84, cols=["enb", "VDD"], gates=["EN"]),
]


def main():
    # place the capacitors at the bottom, then the NMOS row in its p-tap ring, the PMOS row in its n-well
    top = mim_pair(0, 0)
    inner = SPINE_X[SPINES[-1]] + 1.3 + RING  # inner left edge of the rings
    x = inner + 0.5
    bottom = top + 1.0 + RING
    height, right = row(x, bottom + 0.4, True, NMOS)
    ring(inner, bottom, right + 0.5, height + 0.2, nwell=False)
    bottom = height + 0.2 + RING + 1.6 + RING
    height, right = row(x, bottom + 0.4, False, PMOS)
    ring(inner, bottom, right + 0.5, height + 0.2, nwell=True)
    # draw the spines and label the ports at their tops
    for net, ys in reach.items():
        x = SPINE_X[net]
        box(MET1, x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
        if net in PORTS:
            box(MET1_PIN, x - 0.13, max(ys) - 0.16, x + 0.13, max(ys) + 0.16)
            cell.add(gdstk.Label(net, (x, snap(max(ys))), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    # write the library
    library = gdstk.Library("hoksa_bias", unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs("build/gds", exist_ok=True)
    library.write_gds("build/gds/hoksa_bias.gds")


if __name__ == "__main__":
    main()
