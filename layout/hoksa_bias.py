"""hoksa_bias layout"""
# Writes build/gds/hoksa_bias.gds, top cell hoksa_bias, from the devices of cells/hoksa_bias.spice,
# and build/layout/hoksa_bias_fingers.spice, one instance a drawn finger with its distances to its
# diffusion's ends (sa, sb), which the extraction does not carry; stops if the schematic's widths,
# finger counts or junction areas differ from the drawing.
# Each row of devices has its gate tracks (met2) below the diffusion and its source/drain tracks
# above; every track runs left to its net's vertical met1 spine, where the ports are labelled.
# Layers: the kit's klayout/tech/sky130A.lyp; rules: sky130A_mr.drc and the Magic tech file.
import os
import re
import sys

import gdstk

NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
NSDM, PSDM, LICON, LI, MCON = (93, 44), (94, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM, LVTN = (70, 44), (71, 20), (89, 44), (125, 44)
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
FINGERS = []  # every drawn finger, dummies too, in drawing order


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


def mos(x, y, island, gate_y, sd_y, vias, nmos):
    """One diffusion island of fingers from x, bottom edge at y: source/drain columns (nets cols)
    between gates (nets gates, lengths L, device names devs). A gate named None is a dummy tied to
    the column on its outer side. Records the via places by net in vias and each finger in FINGERS;
    returns the island's right edge."""
    W, lengths, cols, gates = island["W"], island["L"], island["cols"], island["gates"]
    # columns: 0.17 contact with 0.08 to each gate; the end columns reach 0.31 past the outer gates
    column_x = [snap(x + 0.145)]
    for L in lengths:
        column_x.append(snap(column_x[-1] + L + 0.33))
    gate_x = [snap(c + 0.165 + L / 2) for c, L in zip(column_x, lengths)]
    right = column_x[-1] + 0.145
    box(DIFF, x, y, right, y + W)
    if island.get("lvt"):
        box(LVTN, x - 0.18, y - 0.18, right + 0.18, y + W + 0.18)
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
    # record every finger: its distances to the island's ends and its share of each column
    # (a column's area and perimeter split between the gates beside it, as Magic extracts them)
    width = [0.31] + [0.33] * (len(cols) - 2) + [0.31]
    sharing = [1] + [2] * (len(cols) - 2) + [1]
    share = [(w * W / n, 2 * (w + W) / n) for w, n in zip(width, sharing)]
    for i, (g, L, net) in enumerate(zip(gate_x, lengths, gates)):
        FINGERS.append(dict(dev=island["devs"][i], nmos=nmos, lvt=bool(island.get("lvt")), gate=net,
                            left=cols[i], right=cols[i + 1], w=W, l=L,
                            sa=round(g - L / 2 - x, 3), sb=round(right - g - L / 2, 3),
                            left_share=share[i], right_share=share[i + 1]))
    # draw the gates; active ones are joined by a poly bar and contacted on their track
    active = [i for i, net in enumerate(gates) if net is not None]
    contacts = []
    for i, (g, L, net) in enumerate(zip(gate_x, lengths, gates)):
        level = y - 0.45 if net is None else gate_y[net]
        box(POLY, g - L / 2, level - 0.165 if L >= 0.27 else level, g + L / 2, y + W + 0.13)
        square(LICON, g, level, 0.17)
        contacts.append((g, level))
        if net is None:
            # tie a dummy's gate in li to the column on its outer side
            c = column_x[i] if i < active[0] else column_x[i + 1]
            box(LI, min(c - 0.085, g - 0.165), level - 0.115, max(c + 0.085, g + 0.165), level + 0.115)
            box(LI, c - 0.085, level, c + 0.085, li_low)
            continue
        square(MCON, g, level, 0.17)
        vias.setdefault(("gate", net), []).append(g)
    # join the active gates below the diffusion: poly bar, li and met1 over their contacts
    (low, level), high = contacts[active[0]], contacts[active[-1]][0]
    assert all(contacts[i][1] == level for i in active), "one gate net an island"
    half = max(max(lengths[i] for i in active) / 2, 0.165)
    box(POLY, low - half, level - 0.165, high + half, level + 0.165)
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
        x = mos(x, y, island, gate_y, sd_y, vias, nmos) + GAP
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


def unit(dev, gate, source, drain, W, L):
    """An island of one matched finger between two 1 um dummies on each side: the finger's gate
    edges sit 2.97 um from the diffusion's ends, next to the 3 um at which the kit's model has no
    stress shift (saref = sbref), so every unit drawn so matches the schematic and its partners."""
    return dict(W=W, L=[1, 1, L, 1, 1], cols=[source] * 3 + [drain] * 3,
                gates=[None, None, gate, None, None], devs=[None, None, dev, None, None])


def switch(devs, cols, gates, W, L=0.15, lvt=False):
    """An island of switch fingers, which match nothing."""
    return dict(W=W, L=[L] * len(gates), cols=cols, gates=gates, devs=devs, lvt=lvt)


# NMOS row: the bias mirror of 2.5/1 units A B A (xmb1, xmb2, xmb1); the NMOS self-cascode xmn_b,
# xmn_a; the switches xmd2 (0.5 um long), xmd1 + xmd4, xms (low threshold, in its LVTN), xmi1
NMOS = [
    unit("xmb1", "NBIAS", "VSS", "NBIAS", 2.5, 1),
    unit("xmb2", "NBIAS", "VSS", "PCAS", 2.5, 1),
    unit("xmb1", "NBIAS", "VSS", "NBIAS", 2.5, 1),
    unit("xmn_b", "NCAS", "VSS", "nmid", 1.1, 4),
    unit("xmn_a", "NCAS", "nmid", "NCAS", 5.7, 1),
    switch(["xmd2"], ["VSS", "NCAS"], ["enb"], 1, L=0.5),
    switch(["xmd1", "xmd4"], ["IBIAS", "VSS", "NBIAS"], ["enb", "enb"], 1),
    switch(["xms"], ["NBIAS", "IBIAS"], ["EN"], 2, lvt=True),
    switch(["xmi1"], ["VSS", "enb"], ["EN"], 0.42),
]
# PMOS row: the self-cascodes' upper 5.7/1 units P Q (xmp_a, xmq_a), their lower 4/4 devices
# xmp_b and xmq_b, then Q P again, so each branch's pair of upper units shares the row's centre;
# the switches xmd3 (0.5 um long), xmi2
PMOS = [
    unit("xmp_a", "PCAS", "pmid", "PCAS", 5.7, 1),
    unit("xmq_a", "PCAS", "qmid", "NCAS", 5.7, 1),
    unit("xmp_b", "PCAS", "VDD", "pmid", 4, 4),
    unit("xmq_b", "PCAS", "VDD", "qmid", 4, 4),
    unit("xmq_a", "PCAS", "qmid", "NCAS", 5.7, 1),
    unit("xmp_a", "PCAS", "pmid", "PCAS", 5.7, 1),
    switch(["xmd3"], ["PCAS", "VDD"], ["EN"], 1, L=0.5),
    switch(["xmi2"], ["enb", "VDD"], ["EN"], 0.84),
]


def schematic(path):
    """MOS devices of the schematic: name -> drain, gate, source, body, model and parameters."""
    devices = {}
    for line in open(path):
        field = line.split()
        if len(field) < 6 or not field[0].startswith("xm") or "fet" not in field[5]:
            continue
        params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
        devices[field[0]] = dict(d=field[1], g=field[2], s=field[3], b=field[4], model=field[5],
                                 **{k: float(v) for k, v in params.items()})
    return devices


def orient(finger, devices):
    """Drain and source nets of a drawn finger: a dummy's sides share one net, an active finger
    takes its device's drain on the side where the schematic has it."""
    if finger["dev"] is None:
        return finger["left"], finger["left"]
    d = devices[finger["dev"]]["d"]
    return (finger["right"], finger["left"]) if finger["right"] == d else (finger["left"], finger["right"])


def fingers_netlist(devices, path):
    """The bias as subckt hoksa_bias_fingers: one nf=1 instance a drawn finger with its w, l, sa,
    sb and column shares; the capacitors as in the schematic."""
    lines = ["* hoksa_bias_fingers: generated by layout/hoksa_bias.py from the drawing, one instance a",
             "* drawn finger (dummies too) with its distances to its diffusion's ends; do not edit",
             ".subckt hoksa_bias_fingers VDD VSS IBIAS EN NBIAS NCAS PCAS"]
    count = {}
    for f in FINGERS:
        d, s = orient(f, devices)
        area = {f["left"]: f["left_share"], f["right"]: f["right_share"]}
        if f["left"] == f["right"]:
            area = {f["left"]: f["left_share"]}
        ad, pd = f["right_share"] if d == f["right"] else f["left_share"]
        as_, ps = f["left_share"] if d == f["right"] else f["right_share"]
        name = f["dev"] or "xdum"
        count[name] = count.get(name, 0) + 1
        gate = f["gate"] or d
        body = "VSS" if f["nmos"] else "VDD"
        model = "sky130_fd_pr__%sfet_01v8%s" % ("n" if f["nmos"] else "p", "_lvt" if f["lvt"] else "")
        lines.append(f"{name}_{count[name]} {d} {gate} {s} {body} {model} w={f['w']:g} l={f['l']:g} "
                     f"sa={f['sa']:g} sb={f['sb']:g} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")
    for line in open("cells/hoksa_bias.spice"):
        if line.startswith("xcn"):
            lines.append(line.rstrip())
    lines.append(".ends hoksa_bias_fingers")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").write("\n".join(lines) + "\n")


def check_schematic(devices):
    """The schematic's w (over fingers), l, nf and junction areas against the drawing's; returns the
    differences."""
    drawn, errors = {}, []
    for f in FINGERS:
        if f["dev"] is None:
            continue
        d, s = orient(f, devices)
        t = drawn.setdefault(f["dev"], dict(w=0, l=f["l"], nf=0, ad=0, pd=0, **{"as": 0, "ps": 0}))
        model = "sky130_fd_pr__%sfet_01v8%s" % ("n" if f["nmos"] else "p", "_lvt" if f["lvt"] else "")
        if f["dev"] in devices and devices[f["dev"]]["model"] != model:
            errors.append(f"{f['dev']}: {devices[f['dev']]['model']} in the schematic, {model} drawn")
        t["w"] += f["w"]
        t["nf"] += 1
        for side, share in ((f["left"], f["left_share"]), (f["right"], f["right_share"])):
            key = ("ad", "pd") if side == d else ("as", "ps")
            t[key[0]] += share[0]
            t[key[1]] += share[1]
    for name in sorted(set(drawn) | set(devices)):
        if name not in drawn or name not in devices:
            errors.append(f"{name}: in {'the schematic' if name in devices else 'the drawing'} only")
            continue
        for key, value in drawn[name].items():
            have = devices[name].get(key, 1 if key == "nf" else None)
            if have is None or abs(have - value) > 0.006 + 0.001 * value:
                errors.append(f"{name}: {key} {have} in the schematic, {value:.4g} drawn")
    return errors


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
    devices = schematic("cells/hoksa_bias.spice")
    fingers_netlist(devices, "build/layout/hoksa_bias_fingers.spice")
    errors = check_schematic(devices)
    for error in errors:
        print("hoksa_bias: " + error, file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
