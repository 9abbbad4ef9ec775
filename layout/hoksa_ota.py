"""hoksa_ota layout: the symmetrical cascode OTA drawn with gdstk."""

import pathlib
import sys

import gdstk

# SKY130 GDS layers (libs.tech/klayout/tech/sky130A.map)
NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules in um (sky130A_mr.drc, sky130A.tech): S/D region beside a gate, gate contact above the diffusion
SD = 0.29          # licon 0.17 with 0.06 to the gate and to the diffusion's end
BREAK = 0.27       # diffusion spacing
HEAD = 0.235       # poly licon from the diffusion (0.11 from psdm, which encloses by 0.125)
ENDCAP = 0.13      # poly past the diffusion where there is no contact
IMPLANT = 0.125    # nsdm and psdm around their diffusion
FAR = 0.5          # second line of gate contacts below a row, under the first

cell = gdstk.Cell("hoksa_ota")


def grid(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    """Add one rectangle on the 5 nm grid."""
    cell.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))), (grid(max(x0, x1)), grid(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Fill a rectangle with a centred column or row of square cuts."""
    nx, ny = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1), max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx, sy = grid((x0 + x1 - (nx - 1) * pitch - size) / 2), grid((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# each cut: (cut layer, its size, the pad below it, the pad above it); met3 pads hold met3's least area
VIAS = {LI: (MCON, 0.17, 0.17, 0.32), MET1: (VIA1, 0.15, 0.32, 0.32), MET2: (VIA2, 0.2, 0.37, 0.5)}


def stack(x, y, low, high):
    """Draw a via stack at (x, y) from li, met1 or met2 up to met1, met2 or met3, with its pads."""
    order = [LI, MET1, MET2, MET3]
    for n in range(order.index(low), order.index(high)):
        cut, size, below, above = VIAS[order[n]]
        square(cut, x, y, size)
        square(order[n], x, y, below)
        square(order[n + 1], x, y, above)


def wire(layer, x0, y0, x1, y1, width=0.4):
    """Draw a straight horizontal or vertical wire between two points."""
    half = width / 2
    box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(text, layer, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Row:
    """Where a drawn row's S/D regions, gate bars and diffusion lie."""

    def __init__(self, y0, w):
        self.y0, self.w, self.regions, self.bars = y0, w, [], {}

    def head_y(self, side):
        if side == "top":
            return self.y0 + self.w + HEAD + 0.085
        return self.y0 - HEAD - 0.085 - (FAR if side == "far" else 0)

    def xs(self, net):
        return [x for x, name in self.regions if name == net]


FINGERS = []   # every drawn finger: (name, drain, gate, source, body, model, w, l, sa, sb, ad, as, pd, ps)


def mos_row(kind, x0, y0, w, l, pattern, devices, dummy_side, dummy_name):
    """Draw a row of unit fingers W/L from its lower left corner.

    pattern has one letter a finger: a device of devices (instance name, gate, source, drain, side of its
    gate contact: top, bottom or far, a second line below bottom), upper case with its source on the left,
    lower case with its drain on the left; 'd' is a dummy, whose gate and sides all take the net of the
    diffusion it shares; '|' breaks the diffusion.
    """
    row, fingers, islands, start, x = Row(y0, w), [], [], x0, x0
    # Walk the pattern: S/D regions [x, net] left to right, fingers [x, gate, side, left, right, dummy,
    # name, island], islands
    for mark in pattern + "|":
        if mark == "|":
            islands.append((start, x + SD))
            start = x = x + SD + BREAK
            continue
        if x == start:
            row.regions.append([x + SD / 2, None])
        left, right = row.regions[-1], [x + SD + l + SD / 2, None]
        if mark == "d":
            fingers.append([x + SD + l / 2, None, dummy_side, left, right, True, dummy_name, len(islands)])
        else:
            name, gate, source, drain, side = devices[mark.lower()]
            nets = (source, drain) if mark.isupper() else (drain, source)
            if left[1] not in (None, nets[0]):
                sys.exit(f"pattern {pattern}: {mark} meets {left[1]} on its left")
            left[1], right[1] = nets
            fingers.append([x + SD + l / 2, gate, side, left, right, False, name, len(islands)])
        row.regions.append(right)
        x += SD + l
    # Give each dummy the net of the diffusion it shares, and its outer side the same
    for finger in fingers:
        if finger[1] is None:
            shared = finger[3] if finger[3][1] else finger[4]
            finger[3][1] = finger[4][1] = finger[1] = shared[1]
    # Record each finger as drawn: its distances to its island's edges, and half of a region it shares
    sharing = {}
    for finger in fingers:
        for region in finger[3:5]:
            sharing[id(region)] = sharing.get(id(region), 0) + 1
    for n, (xg, gate, side, left, right, dummy, name, island) in enumerate(fingers):
        upper = not dummy and pattern.replace("|", "")[n].isupper()
        source, drain = (left, right) if upper else (right, left)
        area = {id(r): SD * w / sharing[id(r)] for r in (left, right)}
        perimeter = {id(r): 2 * (SD + w) / sharing[id(r)] for r in (left, right)}
        FINGERS.append((f"{name}_{sum(f[0].startswith(name + '_') for f in FINGERS) + 1}", drain[1], gate, source[1],
                        "VSS" if kind == "n" else "VDD", f"sky130_fd_pr__{kind}fet_01v8", w, l,
                        xg - l / 2 - islands[island][0], islands[island][1] - xg - l / 2,
                        area[id(drain)], area[id(source)], perimeter[id(drain)], perimeter[id(source)]))
    # Draw the diffusion islands and the implant over the row
    for left, right in islands:
        box(DIFF, left, y0, right, y0 + w)
    end = islands[-1][1]
    box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, end + IMPLANT, y0 + w + IMPLANT)
    # Contact every S/D region: licon, li, mcon and a met1 strip
    for xr, _ in row.regions:
        cuts(LICON, 0.17, 0.34, xr - 0.085, y0 + 0.06, xr + 0.085, y0 + w - 0.06)
        box(LI, xr - 0.085, y0 + 0.02, xr + 0.085, y0 + w - 0.02)
        cuts(MCON, 0.17, 0.36, xr - 0.085, y0 + 0.16, xr + 0.085, y0 + w - 0.16)
        box(MET1, xr - 0.145, y0 + 0.1, xr + 0.145, y0 + w - 0.1)
    # Draw the gates with a poly contact on their side, and the npc over the contacts (over both lines
    # below the row where a gate reaches the far one)
    for xg, gate, side, left, right, dummy, _, _ in fingers:
        top, bottom = (HEAD + 0.25, ENDCAP) if side == "top" else (ENDCAP, HEAD + 0.25 + (FAR if side == "far" else 0))
        box(POLY, xg - l / 2, y0 - bottom, xg + l / 2, y0 + w + top)
        yc = row.head_y(side)
        box(LICON, xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
        box(LI, xg - 0.165, yc - 0.085, xg + 0.165, yc + 0.085)
        box(NPC, x0, yc - 0.185, end, (row.head_y("bottom") if side == "far" else yc) + 0.185)
        if dummy:
            # Tie a dummy's gate to both its sides with an li staple
            box(LI, left[0] - 0.085, yc - 0.085, right[0] + 0.085, yc + 0.085)
            for xr in (left[0], right[0]):
                box(LI, xr - 0.085, min(yc, y0 + w / 2), xr + 0.085, max(yc, y0 + w / 2))
    # Join each gate net's contacts on one side with an li bar
    for gate, side in {(finger[1], finger[2]) for finger in fingers if not finger[5]}:
        xs = [finger[0] for finger in fingers if finger[1:3] == [gate, side] and not finger[5]]
        yc = row.head_y(side)
        box(LI, min(xs) - 0.165, yc - 0.085, max(xs) + 0.165, yc + 0.085)
        row.bars[gate, side] = (min(xs), max(xs), yc)
    return row


def span(pattern, l):
    """Width of a row: its fingers, their S/D regions and its diffusion breaks."""
    fingers, islands = len(pattern.replace("|", "")), pattern.count("|") + 1
    return fingers * (l + SD) + islands * SD + (islands - 1) * BREAK


def track(rows, net, y, reach=()):
    """Join a net's S/D strips in one or more rows with a met2 track at y, out to the x values in reach."""
    xs = [xr for row in rows for xr in row.xs(net)]
    for xr in xs:
        square(VIA1, xr, y, 0.15)
    wire(MET2, min(xs + list(reach)) - 0.1, y, max(xs + list(reach)) + 0.1, y)


def trunk(x, y0, y1, taps=()):
    """Draw a vertical met3 trunk with via2 down onto met2 at each y in taps."""
    wire(MET3, x, y0, x, y1, 0.5)
    for y in taps:
        square(VIA2, x, y, 0.2)
        square(MET2, x, y, 0.4)


def tap_bar(kind, x0, y0, x1, y1, inset=(0, 0)):
    """Draw a strip of substrate or well tap with li and met1 over it, its contacts kept inset from the ends."""
    box(TAP, x0, y0, x1, y1)
    box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    box(LI, x0, y0, x1, y1)
    box(MET1, x0, y0, x1, y1)
    for layer, pitch in ((LICON, 0.34), (MCON, 0.36)):
        cuts(layer, 0.17, pitch, x0 + 0.12 + inset[0], y0 + 0.12 + inset[1], x1 - 0.12 - inset[0], y1 - 0.12 - inset[1])


def ring(kind, x0, y0, x1, y1, net, width=0.41):
    """Draw a tap ring and label it."""
    tap_bar(kind, x0, y0, x1, y0 + width, (0.5, 0))
    tap_bar(kind, x0, y1 - width, x1, y1, (0.5, 0))
    tap_bar(kind, x0, y0, x0 + width, y1, (0, 0.5))
    tap_bar(kind, x1 - width, y0, x1, y1, (0, 0.5))
    label(net, MET1, x0 + width / 2, (y0 + y1) / 2)


def mirrored(pattern):
    """The same row seen in a mirror: reversed, each finger's source on the other side."""
    return pattern[::-1].swapcase().replace("D", "d")


def main():
    print("hoksa_ota: drawing rows")
    # Draw the NMOS mirror xm7 (A) and xm8 (B), 6/3 units, as two cross-coupled rows, BAABBA under
    # ABBAAB, whose gate contacts meet on one line between them; dummies take s7 or s8. In each row
    # A and B see the same set of distances to the diffusion's ends
    n_mirror = {"a": ("xm7", "d5", "VSS", "s7", "top"), "b": ("xm8", "d5", "VSS", "s8", "top")}
    x_mirror = -span("dbAaBbAd", 3) / 2
    lower = mos_row("n", x_mirror, 2.6, 6, 3, "dbAaBbAd", n_mirror, "bottom", "xdn")
    n_mirror = {key: (*value[:4], "bottom") for key, value in n_mirror.items()}
    upper = mos_row("n", x_mirror, 2.6 + 6 + 2 * HEAD + 0.17, 6, 3, "daBbAaBd", n_mirror, "top", "xdn")
    # Draw the input pair xm1 (A, INN) and xm2 (B, INP), 11/0.7 units, common centroid ABBA BAAB with a
    # dummy at each end and at the break (they take d1 and d2), the right island the left one's mirror
    # image: in each island one input's gates are contacted on the line below the row and the other's on
    # the far line under it, the other way round in the other island, so INN and INP are drawn alike
    pair_devices = {"a": ("xm1", "INN", "tail", "d1", "bottom"), "b": ("xm2", "INP", "tail", "d2", "far"),
                    "p": ("xm1", "INN", "tail", "d1", "far"), "q": ("xm2", "INP", "tail", "d2", "bottom")}
    pair = mos_row("n", -span("daBbAd|dqPpQd", 0.7) / 2, 19.5, 11, 0.7, "daBbAd|dqPpQd", pair_devices, "top", "xdp")
    # Draw the tail xm0 beside the pair: four 5/1 units, the bias diode's size
    tail = mos_row("n", 7.0, 20.0, 5, 1, "dTtTtd", {"t": ("xm0", "NBIAS", "VSS", "tail", "bottom")}, "top", "xdt")
    # Draw the NMOS cascodes xm7c (left) and xm8c (right) above the pair's sides, twelve 4/1 units each
    cascode = "d" + "Cc" * 6 + "d"
    left_c = mos_row("n", -26.0, 26.5, 4, 1, mirrored(cascode), {"c": ("xm7c", "NCAS", "s7", "d5", "bottom")}, "top", "xdc")
    right_c = mos_row("n", 26.0 - span(cascode, 1), 26.5, 4, 1, cascode, {"c": ("xm8c", "NCAS", "s8", "OUT", "bottom")},
                      "top", "xdc")
    # Draw each PMOS side: the mirror row (A = xm3 or xm4, 2 units; B = xm5 or xm6, 4 units; 12/1) as
    # B B | A A | B B, each pair of units on an island of its own with a dummy at each end, so that every
    # unit sees the same distances to its diffusion's ends and both centroids sit on the row's centre;
    # the diode cascode beside it, the output cascode below on two islands, each the diode cascode's.
    # Each row is given as seen from the centre line looking out, and drawn mirrored on the left
    p_rows = {}
    sides = ((-1, "d1", "s3", "s5", "d5", "xm3", "xm5", "dBbd|dAad|dBbd"),
             (1, "d2", "s4", "s6", "OUT", "xm4", "xm6", "dBbd|dAad|dBbd"))
    for sign, d, s_in, s_out, drain, m_in, m_out, array in sides:
        def place(u0, pattern, devices, y0, w, dummy_side):
            x0 = u0 if sign > 0 else -u0 - span(pattern, 1)
            return mos_row("p", x0, y0, w, 1, pattern if sign > 0 else mirrored(pattern), devices, dummy_side, "xdq")
        mirror = {"a": (m_in, d, "VDD", s_in, "top"), "b": (m_out, d, "VDD", s_out, "top")}
        p_rows[sign, "outer"] = place(4.0, "dEeEeEed|dEeEeEed", {"e": (m_out + "c", "PCAS", s_out, drain, "bottom")},
                                      36.5, 8, "top")
        p_rows[sign, "inner"] = place(1.0, "dCcCcCcd", {"c": (m_in + "c", "PCAS", s_in, d, "bottom")}, 47.5, 8, "top")
        p_rows[sign, "mirror"] = place(12.61, array, mirror, 47.5, 12, "bottom")

    print("hoksa_ota: wells and rings")
    ring("p", -30.0, 0.0, 30.0, 33.0, "VSS")
    # Tie the substrate between the NMOS mirror and the pair too, so that no n diffusion lies 15 um from a tap
    tap_bar("p", -29.59, 16.1, 29.59, 16.51, (0.5, 0))
    box(NWELL, -31.6, 34.5, 31.6, 62.0)
    ring("n", -30.6, 35.0, 30.6, 61.5, "VDD")

    print("hoksa_ota: wiring")
    # Join the NMOS mirror's and the tail's sources to the ring
    track([lower], "VSS", 5.6, (-29.8, 29.8))
    track([upper], "VSS", 12.4, (-29.8, 29.8))
    track([tail], "VSS", 23.0, (29.8,))
    for x, y in ((-29.795, 5.6), (-29.795, 12.4), (29.795, 5.6), (29.795, 12.4), (29.795, 23.0)):
        square(VIA1, x, y, 0.15)
    # Take s7 and s8 from both mirror rows up to the NMOS cascodes' sources
    track([lower], "s8", 3.4, (11.0,))
    track([lower], "s7", 7.6, (-11.0,))
    track([upper], "s7", 10.4, (-11.0,))
    track([upper], "s8", 14.4, (11.0,))
    track([left_c], "s7", 27.4)
    track([right_c], "s8", 27.4)
    trunk(-11.0, 7.6, 27.4, (7.6, 10.4, 27.4))
    trunk(11.0, 3.4, 27.4, (3.4, 14.4, 27.4))
    # Join the tail's drains to the pair's sources
    track([pair, tail], "tail", 20.5)
    # Gather the pair's drains: d1 out to the left, d2 to the right, as mirror images
    track([pair], "d1", 24.7, (-4.7,))
    track([pair], "d2", 25.3, (4.7,))
    # Join each input's two gate lines under the pair: its line below the row in one island and its far
    # line in the other, drawn as mirror images; the inputs come up from the lower edge on met3 and cross
    # one another there, under the pair, away from d1 and d2
    for gate, sign, y_run in (("INN", -1, 18.1), ("INP", 1, 17.4)):
        near, far = pair.bars[gate, "bottom"], pair.bars[gate, "far"]
        x_near, x_far = near[1] if sign < 0 else near[0], (far[0] + far[1]) / 2
        for x, y in ((x_near, near[2]), (x_far, far[2])):
            stack(x, y, LI, MET1)
            wire(MET1, x, y, x, y_run, 0.32)
            stack(x, y_run, MET1, MET2)
        wire(MET2, x_near, y_run, x_far, y_run)
        stack(sign * 0.6, y_run, MET2, MET3)
        trunk(sign * 0.6, -1.0, y_run)
    # Join d5 (xm5c's and xm7c's drains, the NMOS mirror's gate line) on one trunk, and OUT on its image
    stack(-8.0, lower.head_y("top"), LI, MET3)
    track([left_c], "d5", 29.6, (-8.0,))
    track([right_c], "OUT", 29.6, (8.0,))
    for sign, d, s_in, s_out, drain, _, _, _ in sides:
        mirror, inner, outer = (p_rows[sign, name] for name in ("mirror", "inner", "outer"))
        track([outer], drain, 37.5, (sign * 8.0,))
        trunk(sign * 8.0, lower.head_y("top") if sign < 0 else -1.0, 37.5, (29.6, 37.5))
        # Join the mirror's sources to the ring, and its drains to the cascodes' sources
        track([mirror], "VDD", 50.5, (sign * 30.4,))
        square(VIA1, sign * 30.395, 50.5, 0.15)
        track([mirror, inner], s_in, 48.3)
        track([mirror], s_out, 52.5, (sign * 18.0,))
        track([outer], s_out, 43.0, (sign * 18.0,))
        trunk(sign * 18.0, 43.0, 52.5, (43.0, 52.5))
        # Join the mirror's gate line, the diode cascode's drains and the pair's drain on one trunk
        track([inner], d, 54.5, (sign * 4.7,))
        bar = mirror.bars[d, "top"]
        x_gate, y_gate = bar[1] if sign < 0 else bar[0], bar[2]
        stack(x_gate, y_gate, LI, MET2)
        wire(MET2, x_gate, y_gate, sign * 4.7, y_gate)
        y_pair = 24.7 if sign < 0 else 25.3
        trunk(sign * 4.7, y_pair, y_gate, (y_pair, 54.5, y_gate))
        # Join the cascodes' gate lines to PCAS
        for row in (inner, outer):
            stack(sign * 7.0, row.head_y("bottom"), LI, MET2)
        trunk(sign * 7.0, outer.head_y("bottom"), inner.head_y("bottom"), (outer.head_y("bottom"), inner.head_y("bottom")))
    y_pcas = p_rows[1, "outer"].head_y("bottom")
    wire(MET2, -7.0, y_pcas, 7.0, y_pcas)
    trunk(0.0, y_pcas, 62.5, (y_pcas,))
    # Join both NMOS cascodes' gate lines under the pair, and take NCAS to the lower edge
    y_ncas = left_c.head_y("bottom")
    for x in (-23.5, 23.5):
        stack(x, y_ncas, LI, MET2)
        trunk(x, 16.5 if x < 0 else -1.0, y_ncas, (16.5, y_ncas))
    wire(MET2, -23.5, 16.5, 23.5, 16.5)
    # Take NBIAS to the lower edge
    stack(9.6, tail.head_y("bottom"), LI, MET3)
    trunk(9.6, -1.0, tail.head_y("bottom"))

    print("hoksa_ota: labels")
    # Label the ports at the edges, and the inner nets that the benches probe on their trunks
    for text, x, y in (("INN", -0.6, -0.8), ("INP", 0.6, -0.8), ("OUT", 8.0, -0.8), ("NBIAS", 9.6, -0.8),
                       ("NCAS", 23.5, -0.8), ("PCAS", 0.0, 62.3), ("d1", -4.7, 33.5), ("d2", 4.7, 33.5),
                       ("d5", -8.0, 20.0), ("s5", -18.0, 46.0), ("s6", 18.0, 46.0), ("s7", -11.0, 20.0),
                       ("s8", 11.0, 18.0)):
        label(text, MET3, x, y)
    label("tail", MET2, 6.2, 20.5)


def write_fingers(path):
    """Write the OTA as drawn, one instance a finger with its distances to its diffusion's ends."""
    lines = ["* hoksa_ota_fingers: written by layout/hoksa_ota.py, one instance a drawn finger, dummies included,",
             "* with its distances to its diffusion's ends (sa, sb) and its share of the S/D regions",
             ".subckt hoksa_ota_fingers VDD VSS INP INN OUT NBIAS NCAS PCAS"]
    for name, d, g, s, b, model, w, l, sa, sb, ad, as_, pd, ps in FINGERS:
        lines.append(f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} nf=1 sa={sa:.3f} sb={sb:.3f} "
                     f"ad={ad:.4f} as={as_:.4f} pd={pd:.4f} ps={ps:.4f}")
    lines.append(".ends hoksa_ota_fingers")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
    out = pathlib.Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out / "hoksa_ota.gds")
    print(f"hoksa_ota: wrote {out / 'hoksa_ota.gds'}")
    fingers = pathlib.Path("build/layout")
    fingers.mkdir(parents=True, exist_ok=True)
    write_fingers(fingers / "hoksa_ota_fingers.spice")
    print(f"hoksa_ota: wrote {fingers / 'hoksa_ota_fingers.spice'}")
