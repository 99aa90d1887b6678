# bombo-rail core layout

import os

import klayout.db as db

OUT_DIR = "build/gds"

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
}

# rule values in um
SD = 0.29        # contacted source/drain column: licon plus 0.06 to the gate on each side
CUT = 0.17       # licon and mcon
LICON_SP = 0.17
MCON_SP = 0.19
LI_END = 0.08    # li1 past the end cuts of a column (li.5), more than short columns leave
VIA = 0.15
VIA2 = 0.20      # via2 and via3
TRACK_W = 0.40   # met2 track, 0.125 around its vias
TRACK_PITCH = 0.70
STRIPE_W = 0.29  # met1 over a column: 0.06 around mcon, 0.07 around a via
ENDCAP = 0.15    # poly past the diffusion where a finger ends
BAR_GAP = 0.90   # diffusion edge to the gate bar
BAR_H = 0.40
DUMMY_LICON = 0.33  # diffusion edge to a dummy's gate contact (licon.14 with psdm: 0.235)
TAP_GAP = 0.50   # tap to diffusion, room for the implant edge between them
STACK_GAP = 1.50  # section end to the next section, holding the gate contacts
IMPLANT = 0.125
BUTT = 0.30      # diffusion between a gate and a butted tap (poly.6)
TAP_W = 0.42     # butted tap: its implant is at least 0.4 wide in Magic
WELL = 0.30      # well around diffusion and taps (0.18 needed)
LVT = 0.18
TRUNK_PITCH = 0.80

# track offsets from a row's diffusion edge
FIRST = -(BAR_GAP + BAR_H + 0.5)   # first track past a gate bar
NEAR = DUMMY_LICON + CUT + 0.7     # first track past the dummy contacts


def snap(v):
    """Round to the 5 nm manufacturing grid."""
    return round(v / 0.005) * 0.005


class Block:
    """One cell under construction, with its met2 tracks."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.tracks = {}     # (row, net) -> [y, [via x]]
        self.trunks = {}     # net -> x of its met1 trunk
        self.trunk_y = {}    # net -> y of the tracks it joins

    def box(self, layer, x1, y1, x2, y2):
        li = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(li).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, border=0.0):
        """Square cuts spread evenly over a box, at least border inside its edges; returns their extent."""
        step = size + space
        columns = max(1, int((x2 - x1 - 2 * border + space) / step + 1e-6))
        rows = max(1, int((y2 - y1 - 2 * border + space) / step + 1e-6))
        x0 = (x1 + x2 - columns * step + space) / 2
        y0 = (y1 + y2 - rows * step + space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * step, y0 + j * step
                self.box(layer, x, y, x + size, y + size)
        return x0, y0, x0 + columns * step - space, y0 + rows * step - space

    def track_via(self, key, x):
        """A met1 to met2 via on the track of key, recorded for the track's extent."""
        y = self.tracks[key][0]
        self.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.tracks[key][1].append(x)


def label(blk, layer, x, y, text):
    """A port label on a metal's label purpose."""
    li = blk.layout.layer(*LAYERS[layer + ".label"])
    blk.cell.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via_stack(blk, x, y, top_y, key):
    """Poly to met2: licon and npc on a gate bar, li1 pad, mcon, met1 up or down to the track of key."""
    h = CUT / 2
    blk.box("licon", x - h, y - h, x + h, y + h)
    blk.box("npc", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)
    blk.box("li1", x - h - 0.08, y - h - 0.08, x + h + 0.08, y + h + 0.08)
    blk.box("mcon", x - h, y - h, x + h, y + h)
    ext = h + 0.06 if top_y > y else -(h + 0.06)
    tail = VIA / 2 + 0.085 if top_y > y else -(VIA / 2 + 0.085)
    blk.box("met1", x - STRIPE_W / 2, y - ext, x + STRIPE_W / 2, top_y + tail)
    blk.track_via(key, x)


def column(blk, x, y0, h, key, cut_end=0.06):
    """Contacts up a diffusion or tap column of height h: licons, li1, mcons, a met1 stripe to the track."""
    _, lo, _, hi = blk.cuts("licon", x - CUT / 2, y0 + cut_end, x + CUT / 2, y0 + h - cut_end, CUT, LICON_SP)
    blk.box("li1", x - CUT / 2, min(y0 + 0.02, lo - LI_END), x + CUT / 2, max(y0 + h - 0.02, hi + LI_END))
    blk.cuts("mcon", x - CUT / 2, y0 + 0.06, x + CUT / 2, y0 + h - 0.06, CUT, MCON_SP)
    ty = blk.tracks[key][0]
    lo, hi = (y0, ty + VIA / 2 + 0.085) if ty > y0 else (ty - VIA / 2 - 0.085, y0 + h)
    blk.box("met1", x - STRIPE_W / 2, lo, x + STRIPE_W / 2, hi)
    blk.track_via(key, x)


def tap(blk, row, x, y0, h, net):
    """A well or substrate tap strip on the rail net; the caller puts it under its implant."""
    blk.box("tap", x - SD / 2, y0, x + SD / 2, y0 + h)
    column(blk, x, y0, h, (row, net), cut_end=0.12)


def mos_row(blk, row, x0, y0, w, l, regions, fingers, devices, bars, tapped=()):
    """One diffusion of identical fingers, gates vertical, from x0 with its bottom at y0.

    regions: the net of each source/drain column, left to right (one more than fingers).
    fingers: the device of each finger, or None for a dummy, whose gate is tied on li1 to
    the column outside it (its three terminals are then on that column's rail).
    devices: name -> (drain, gate, source). bars: gate net -> "top" or "bottom"; a poly bar
    there joins the net's fingers, and its contact sits right of the diffusion.
    tapped: columns that carry a butted tap between two diffusion parts of BUTT width, for
    rails that are also the body. Returns the right end, the tap boxes, and the junction
    areas and perimeters per device: a column shared by two fingers counts half to each,
    one beside a dummy or a butted tap wholly to its finger.
    """
    widths = [2 * BUTT + TAP_W if c in tapped else SD for c in range(len(regions))]
    xs = [x0]
    for c, cw in enumerate(widths):
        xs.append(xs[-1] + cw + (l if c < len(fingers) else 0))
    x_end = xs[-1]
    taps = []
    for c, net in enumerate(regions):
        xc = xs[c] + widths[c] / 2
        if c in tapped:
            tx1, tx2 = xc - TAP_W / 2, xc + TAP_W / 2
            taps.append((tx1, tx2))
            blk.box("tap", tx1, y0, tx2, y0 + w)
            for px in (xs[c] + BUTT / 2, xs[c] + widths[c] - BUTT / 2):
                _, lo, _, hi = blk.cuts("licon", px - CUT / 2, y0 + 0.06, px + CUT / 2, y0 + w - 0.06, CUT, LICON_SP)
            blk.box("li1", xs[c] + BUTT / 2 - CUT / 2, min(y0 + 0.02, lo - LI_END),
                    xs[c] + widths[c] - BUTT / 2 + CUT / 2, max(y0 + w - 0.02, hi + LI_END))
            column(blk, xc, y0, w, (row, net), cut_end=0.12)
        else:
            column(blk, xc, y0, w, (row, net))
    edges = [x0] + [e for t in taps for e in t] + [x_end]
    for k in range(0, len(edges), 2):
        blk.box("diff", edges[k], y0, edges[k + 1], y0 + w)
    junction = {}
    bar_span = {}
    for i, dev in enumerate(fingers):
        gx = xs[i] + widths[i]
        if dev is None:
            # dummy: poly to a contact just past the top edge, li1 to the outer column
            outer = i if i == 0 else i + 1
            blk.box("poly", gx, y0 - ENDCAP, gx + l, y0 + w + DUMMY_LICON + CUT + 0.1)
            cx = gx + l / 2
            cy = y0 + w + DUMMY_LICON + CUT / 2
            blk.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
            blk.box("npc", cx - CUT / 2 - 0.1, cy - CUT / 2 - 0.1, cx + CUT / 2 + 0.1, cy + CUT / 2 + 0.1)
            ox = xs[outer] + widths[outer] / 2
            blk.box("li1", min(cx, ox) - CUT / 2 - 0.08, y0 + w - 0.3, max(cx, ox) + CUT / 2 + 0.08,
                    cy + CUT / 2 + 0.08)
            continue
        drain, gate, source = devices[dev]
        side = bars[gate]
        lo = y0 - BAR_GAP if side == "bottom" else y0 - ENDCAP
        hi = y0 + w + BAR_GAP if side == "top" else y0 + w + ENDCAP
        blk.box("poly", gx, lo, gx + l, hi)
        bar_span.setdefault(gate, [gx, gx + l])[1] = gx + l

        # add up the junctions of this finger's two columns
        for col in (i, i + 1):
            if col in tapped:
                part, share = BUTT, 1.0
            else:
                part = SD
                share = 1.0 / len([f for f in fingers[max(col - 1, 0):col + 1] if f is not None])
            kind = "d" if regions[col] == drain else "s"
            a, p = junction.setdefault(dev, {"d": [0.0, 0.0], "s": [0.0, 0.0]})[kind]
            junction[dev][kind] = [a + share * part * w, p + share * 2 * (part + w)]

    # join the gates on bars contacted right of the diffusion
    for gate, (bx1, bx2) in bar_span.items():
        cx = x_end + 0.6
        if bars[gate] == "bottom":
            yb1, yb2 = y0 - BAR_GAP - BAR_H, y0 - BAR_GAP
        else:
            yb1, yb2 = y0 + w + BAR_GAP, y0 + w + BAR_GAP + BAR_H
        blk.box("poly", bx1, yb1, cx + CUT / 2 + 0.1, yb2)
        via_stack(blk, cx, (yb1 + yb2) / 2, blk.tracks[(row, gate)][0], (row, gate))
    return x_end, taps, junction


def draw_row(blk, row, y0, w, rail, items, devices, junctions, well=False, lvt=False):
    """Tap strips and device sections from x = 0, left to right; returns the right end.

    items: "tap" for a tap strip, or ("mos", l, w, regions, fingers, bars, tapped) for mos_row.
    A section of kind "lvt" instead of "mos" gets lvtn as lvt does for the whole row.
    A tap strip ends the row on both sides.
    """
    tap_imp, dev_imp = ("nsdm", "psdm") if well else ("psdm", "nsdm")
    dbu = blk.layout.dbu
    x = end = 0.0
    for item in ["tap"] + items + ["tap"]:
        if item == "tap":
            tap(blk, row, x + SD / 2, y0, w, rail)
            blk.box(tap_imp, x - IMPLANT, y0 - IMPLANT, x + SD + IMPLANT, y0 + w + IMPLANT)
            end = x + SD
            x += SD + TAP_GAP
            continue
        kind, l, w_f, regions, fingers, bars, tapped = item
        x_end, taps, junc = mos_row(blk, row, x, y0, w_f, l, regions, fingers, devices, bars, tapped)
        for dev, j in junc.items():
            acc = junctions.setdefault(dev, {"d": [0.0, 0.0], "s": [0.0, 0.0]})
            for k in "ds":
                acc[k] = [acc[k][0] + j[k][0], acc[k][1] + j[k][1]]

        # cover the section with its implant, the butted taps with the tap implant
        area = db.DBox(x - IMPLANT, y0 - IMPLANT, x_end + IMPLANT, y0 + w_f + IMPLANT)
        imp = db.Region(area.to_itype(dbu))
        for tx1, tx2 in taps:
            imp -= db.Region(db.DBox(tx1, y0 - IMPLANT, tx2, y0 + w_f + IMPLANT).to_itype(dbu))
            blk.box(tap_imp, tx1, y0 - IMPLANT, tx2, y0 + w_f + IMPLANT)
        blk.cell.shapes(blk.layout.layer(*LAYERS[dev_imp])).insert(imp)
        if lvt or kind == "lvt":
            blk.box("lvtn", x - LVT, y0 - LVT, x_end + LVT, y0 + w_f + LVT)
        x = x_end + STACK_GAP
    if well:
        blk.box("nwell", -WELL, y0 - WELL, end + WELL, y0 + w + WELL)
    return end


def matched(l, w, rail, a, b, drain_a, drain_b, bars):
    """A B B A in drain-sharing finger pairs between dummies, a butted tap in each source column.

    a and b name the devices of the left and the right half: (XM1A, XM1B) or (XMN1, XMN1).
    """
    regions = [rail] * 2 + [drain_a, rail, drain_b, rail, drain_b, rail, drain_a] + [rail] * 2
    fingers = [None, a[0], a[0], b[0], b[0], b[1], b[1], a[1], a[1], None]
    return ("mos", l, w, regions, fingers, bars, (1, 3, 5, 7, 9))


def add_tracks(blk, row, y_first, step, nets):
    """Tracks for nets, the first at y_first and the others step apart (step < 0 goes down).

    Returns the y of the last.
    """
    for k, net in enumerate(nets):
        blk.tracks[(row, net)] = [snap(y_first + k * step), []]
    return snap(y_first + (len(nets) - 1) * step)


def add_trunks(blk, x_first, nets):
    """A met1 trunk for each net, TRUNK_PITCH apart from x_first; returns the x past the last."""
    for k, net in enumerate(nets):
        blk.trunks[net] = snap(x_first + k * TRUNK_PITCH)
    return x_first + (len(nets) - 1) * TRUNK_PITCH + 0.5


def finish_tracks(blk, x_left, x_right, ports):
    """Draw each track over its vias; ports run to both block edges, trunked nets to their trunk."""
    for (row, net), (y, xs) in blk.tracks.items():
        if not xs:
            continue
        x1, x2 = min(xs) - 0.2, max(xs) + 0.2
        if net in ports:
            x1, x2 = x_left, max(x2, x_right)
        if net in blk.trunks:
            tx = blk.trunks[net]
            x2 = max(x2, tx + 0.2)
            blk.box("via", tx - VIA / 2, y - VIA / 2, tx + VIA / 2, y + VIA / 2)
            blk.trunk_y.setdefault(net, []).append(y)
        blk.box("met2", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)
    for net, ys in blk.trunk_y.items():
        tx = blk.trunks[net]
        blk.box("met1", tx - 0.16, min(ys) - 0.16, tx + 0.16, max(ys) + 0.16)


def label_ports(blk, ports, x):
    """Label each port on the first of its met2 tracks."""
    for net in ports:
        key = next(k for k in blk.tracks if k[1] == net)
        label(blk, "met2", x, blk.tracks[key][0], net)


def report_junctions(junctions):
    """Print ad/as/pd/ps per device for the schematic."""
    for dev in sorted(junctions):
        j = junctions[dev]
        print(f"  {dev}: ad={j['d'][0]:.5g} as={j['s'][0]:.5g} pd={j['d'][1]:.5g} ps={j['s'][1]:.5g}")


def via2_pad(blk, x, y):
    """met2 to met4 at (x, y): via2, a met3 pad, and via3 beside it, met4 over the via3."""
    h = VIA2 / 2
    blk.box("via2", x - h, y - h, x + h, y + h)
    blk.box("met3", x - 0.3, y - 0.3, x + 0.9, y + 0.3)
    blk.box("via3", x + 0.6 - h, y - h, x + 0.6 + h, y + h)
    blk.box("met4", x + 0.1, y - 0.3, x + 1.1, y + 0.3)


def mim(blk, x1, y1, w, l):
    """A cap_mim_m3_1 of w x l with its top plate contacted to met4; the caller draws the met3 plate."""
    blk.box("capm", x1, y1, x1 + w, y1 + l)
    blk.cuts("via3", x1, y1, x1 + w, y1 + l, VIA2, 1.8, 0.3)
    blk.box("met4", x1 + 0.1, y1 + 0.1, x1 + w - 0.1, y1 + l - 0.1)


def place_mims(blk, y_plate, caps):
    """MIMs of net -> (x, size) over one met3 plate, each top plate padded down to its cap track.

    Returns the plate's right edge.
    """
    for net, (x1, size) in caps.items():
        mim(blk, x1, y_plate + 1.0, size, size)
        pad_x = min(x1 + size / 2, blk.trunks[net]) - 0.5
        pad_y = blk.tracks[("cap", net)][0]
        via2_pad(blk, pad_x, pad_y)
        blk.tracks[("cap", net)][1].append(pad_x)
        blk.box("met4", pad_x + 0.1, pad_y, pad_x + 1.1, y_plate + 2.0)
    plate_x2 = max(x1 + size for x1, size in caps.values()) + 1.0
    plate_y2 = y_plate + 1.0 + max(size for _, size in caps.values()) + 1.0
    blk.box("met3", 0.0, y_plate, plate_x2, plate_y2)
    return plate_x2


def tap_ring(blk, x1, y1, x2, y2, size):
    """A substrate tap ring of width size around a box, contacted on li1."""
    sides = [
        (x1 - size, y1 - size, x2 + size, y1),
        (x1 - size, y2, x2 + size, y2 + size),
        (x1 - size, y1, x1, y2),
        (x2, y1, x2 + size, y2),
    ]
    for index, (sx1, sy1, sx2, sy2) in enumerate(sides):
        blk.box("tap", sx1, sy1, sx2, sy2)
        blk.box("li1", sx1, sy1, sx2, sy2)
        blk.box("psdm", sx1 - IMPLANT, sy1 - IMPLANT, sx2 + IMPLANT, sy2 + IMPLANT)

        # keep the side columns of cuts clear of the corner rows
        if index >= 2:
            sy1, sy2 = sy1 + 0.12, sy2 - 0.12
        blk.cuts("licon", sx1, sy1, sx2, sy2, CUT, 0.19, 0.12)


def br_error_amp():
    """Folded-cascode error amplifier: load row (VIN well), input pair (CS island), sink row."""
    blk = Block("br_error_amp")
    ports = ["VIN", "GND", "REF", "FB", "OUT", "VBP", "VBN", "VCP", "VCN"]
    junctions = {}
    devices = {
        "XMT": ("CS", "VBP", "VIN"),
        "XM1A": ("F1", "REF", "CS"), "XM1B": ("F1", "REF", "CS"),
        "XM2A": ("F2", "FB", "CS"), "XM2B": ("F2", "FB", "CS"),
        "XMN1": ("F1", "VBN", "GND"), "XMN2": ("F2", "VBN", "GND"),
        "XMC1": ("OUT", "VCN", "F1"), "XMC2": ("X2", "VCN", "F2"),
        "XMP1": ("P1", "X2", "VIN"), "XMP2": ("P2", "X2", "VIN"),
        "XMPC1": ("OUT", "VCP", "P1"), "XMPC2": ("X2", "VCP", "P2"),
    }

    # stack the rows from the bottom, each with its tracks
    # The last tracks of two rows interleave, a pitch apart.
    yn, wn = 4.0, 30.0
    add_tracks(blk, "n", yn + FIRST, -TRACK_PITCH, ["VBN", "VCN", "GND"])
    top = add_tracks(blk, "n", yn + wn + NEAR, TRACK_PITCH, ["F1", "F2", "OUT", "X2"])
    wp = 40.0
    yp = top + 3 * TRACK_PITCH - FIRST
    add_tracks(blk, "p", yp + FIRST, -TRACK_PITCH, ["REF", "F1", "F2"])
    top = add_tracks(blk, "p", yp + wp - FIRST, TRACK_PITCH, ["FB", "CS"])
    wl = 30.0
    yl = top + 5 * TRACK_PITCH - FIRST
    add_tracks(blk, "l", yl + FIRST, -TRACK_PITCH, ["X2", "OUT", "VCP", "VBP", "CS"])
    add_tracks(blk, "l", yl + wl + NEAR, TRACK_PITCH, ["P1", "P2", "VIN"])

    # draw the sinks, the input pair and the loads
    rows = {
        "n": (yn, wn, "GND", [
            matched(5.0, wn, "GND", ("XMN1",) * 2, ("XMN2",) * 2, "F1", "F2", {"VBN": "bottom"}),
            ("mos", 0.25, 20.0, ["F1", "OUT"], ["XMC1"], {"VCN": "bottom"}, ()),
            ("mos", 0.25, 20.0, ["F2", "X2"], ["XMC2"], {"VCN": "bottom"}, ())]),
        "p": (yp, wp, "CS", [
            matched(4.125, wp, "CS", ("XM1A", "XM1B"), ("XM2A", "XM2B"), "F1", "F2",
                    {"REF": "bottom", "FB": "top"})]),
        "l": (yl, wl, "VIN", [
            matched(5.0, wl, "VIN", ("XMP1",) * 2, ("XMP2",) * 2, "P1", "P2", {"X2": "bottom"}),
            ("mos", 0.5, 20.0, ["P1", "OUT", "P1"], ["XMPC1"] * 2, {"VCP": "bottom"}, ()),
            ("mos", 0.5, 20.0, ["P2", "X2", "P2"], ["XMPC2"] * 2, {"VCP": "bottom"}, ()),
            ("mos", 1.0, 20.0, ["VIN", "CS", "VIN"], ["XMT"] * 2, {"VBP": "bottom"}, ())]),
    }
    ends = {}
    for row, (y0, w, rail, items) in rows.items():
        ends[row] = draw_row(blk, row, y0, w, rail, items, devices, junctions,
                             well=row != "n", lvt=row == "p")

    # join the rows on trunks right of every row
    x_right = add_trunks(blk, max(ends.values()) + 1.0, ["CS", "F1", "F2", "OUT", "X2"])
    finish_tracks(blk, -0.8, x_right, ports)
    label_ports(blk, ports, -0.6)
    report_junctions(junctions)
    return blk


def br_divider():
    """Feedback divider: ten res_high_po bars in a row inside a substrate ring."""
    blk = Block("br_divider")

    # R1 sits at 1, 4, 5, 8 and R2 at 2, 3, 6, 7, so both halves share one centroid.
    order = ["RDA", "R1A", "R2A", "R2B", "R1B", "R1C", "R2C", "R2D", "R1D", "RDB"]
    width = 1.41
    body = 71.5
    head = 2.16
    pitch = 2.0
    slot = (0.19, 2.0)
    low_track = (-3.0, -2.5)
    high_track = (body + 2.5, body + 3.0)
    fb_track = (body + 3.4, body + 3.9)
    ring_gap = 1.0
    ring_bottom = -3.6
    ring_top = body + 4.5
    ring_width = 0.41

    left = [index * pitch for index in range(len(order))]
    right = [x + width for x in left]
    last = len(order) - 1
    print(f"  {len(order)} bars of {width} x {body} um at {pitch} um pitch")

    # draw the bars and their contacted heads
    # A resistor contact is a 0.19 x 2.0 slot, so the heads take two slots, not square cuts.
    for x1, x2 in zip(left, right):
        blk.box("poly", x1, -head, x2, body + head)
        blk.box("polyres", x1, 0, x2, body)
        for y1 in (-head, body):
            blk.box("li1", x1, y1, x2, y1 + head)
            for sx in (x1 + 0.255, x2 - 0.255 - slot[0]):
                blk.box("licon", sx, y1 + 0.08, sx + slot[0], y1 + 0.08 + slot[1])

    # cover the row with the resistor implants
    blk.box("rpm", left[0] - 0.2, -head - 0.2, right[last] + 0.2, body + head + 0.2)
    blk.box("psdm", left[0] - 0.11, -head - 0.11, right[last] + 0.11, body + head + 0.11)
    blk.box("npc", left[0] - 0.095, -head - 0.095, right[last] + 0.095, body + head + 0.095)

    # tie the substrate around the row
    ring_x1 = left[0] - ring_gap
    ring_x2 = right[last] + ring_gap
    tap_ring(blk, ring_x1, ring_bottom, ring_x2, ring_top, ring_width)

    # join N4 and N6 at the bottom and take N1 and N3 under the row
    for first, second in ((2, 3), (6, 7)):
        blk.box("li1", left[first], -head, right[second], 0)
    for first, second in ((1, 4), (5, 8)):
        blk.box("li1", left[first], low_track[0], right[first], 0)
        blk.box("li1", left[second], low_track[0], right[second], 0)
        blk.box("li1", left[first], low_track[0], right[second], low_track[1])

    # join N2 at the top and take N5 over it
    blk.box("li1", left[4], body, right[5], body + head)
    for index in (3, 6):
        blk.box("li1", left[index], body, right[index], high_track[1])
    blk.box("li1", left[3], high_track[0], right[6], high_track[1])

    # tie both dummies and the R2D end to the ring
    for y1 in (-head, body):
        blk.box("li1", ring_x1 - ring_width, y1, right[0], y1 + head)
        blk.box("li1", left[last], y1, ring_x2 + ring_width, y1 + head)
    blk.box("li1", left[7], body, right[7], high_track[1])
    blk.box("li1", left[7], high_track[0], ring_x2 + ring_width, high_track[1])

    # bring VOUT and FB up on met1
    for index in (1, 2, 8):
        blk.cuts("mcon", left[index], body, right[index], body + head, CUT, MCON_SP, 0.1)
        blk.box("met1", left[index], body, right[index], fb_track[1])
    blk.box("met1", left[2], fb_track[0], right[8], fb_track[1])

    # label the ports
    label(blk, "met1", (left[1] + right[1]) / 2, fb_track[0], "VOUT")
    label(blk, "met1", (left[5] + right[5]) / 2, sum(fb_track) / 2, "FB")
    label(blk, "li1", (ring_x1 + ring_x2) / 2, ring_bottom - ring_width / 2, "VSS")

    # mark the outline
    edge = ring_width + IMPLANT
    blk.box("boundary", ring_x1 - edge, ring_bottom - edge, ring_x2 + edge, ring_top + edge)
    return blk


def br_sense_mirror():
    """Sense mirror: VBN sinks, NMOS sink row, small NMOS with the floor units, one VIN well row."""
    blk = Block("br_sense_mirror")
    ports = ["VIN", "GND", "EN", "IBIAS", "VG", "VOUT", "VBP", "VBN", "VCP", "VCN", "VINS", "FI"]
    junctions = {}
    devices = {
        "XMEP": ("ENB", "EN", "VIN"), "XMEN": ("ENB", "EN", "GND"),
        "XMSH": ("IBIAS", "ENB", "GND"), "XMUB": ("VBP", "EN", "VIN"),
        "XMUC": ("VCP", "EN", "VIN"), "XMDC": ("VCN", "ENB", "GND"),
        "XMDN": ("VBN", "ENB", "GND"), "XMSW": ("IBIAS", "EN", "FI"),
        "XMFA": ("FI", "FI", "GND"), "XMFB": ("FI", "FI", "GND"), "XMFC": ("FI", "FI", "GND"),
        "XMFD": ("FP", "FI", "GND"), "XMFE": ("FP", "FI", "GND"),
        "XMPF": ("FP", "FP", "VIN"), "XMPG": ("VBN", "FP", "VIN"),
        "XMNS": ("VBN", "VBN", "GND"), "XMSE": ("SNS", "VG", "VINS"),
        "XMDA": ("VX", "VX", "VOUT"), "XMDB": ("VBN", "VX", "SNS"), "XMNX": ("VX", "VBN", "GND"),
        "XMPB": ("VBP", "VBP", "VIN"), "XMNB": ("VBP", "VBN", "GND"),
        "XMPP": ("VCP", "VCP", "VIN"), "XMNP": ("VCP", "VBN", "GND"),
        "XMPN": ("VCN", "VBP", "VIN"), "XMPO": ("VCN", "VBP", "VIN"),
        "XMNN": ("VCN", "VCN", "NS"), "XMNR": ("NS", "VBN", "GND"),
    }

    # stack the rows from the bottom, each with its tracks below and above
    # row, tallest section, tracks below, tracks above, gate bar on top
    # A row with a gate bar on top keeps its upper tracks clear of the bar's contacts.
    # Both bar contacts of a section share one x, so its bottom gate must take a lower track
    # and its top gate an upper one.
    stack = [
        ("a", 15.0, ["VBN", "GND"], ["VX"], False),
        ("b", 20.0, ["VBN", "GND"], ["VBP", "VCP", "NS"], False),
        ("c", 4.0, ["GND", "FI", "IBIAS", "VCN", "NS", "VBN", "ENB"], ["EN", "FP"], True),
        ("d", 10.0, ["VBP", "VX", "VG", "EN", "VCP", "FP", "VCN", "VBN", "ENB"],
         ["VIN", "SNS", "VINS", "VOUT"], False),
    ]
    y_row = {}
    top = None
    for row, w, low, high, bar_on_top in stack:
        y0 = 3.0 if top is None else top + len(low) * TRACK_PITCH - FIRST
        add_tracks(blk, row, y0 + FIRST, -TRACK_PITCH, low)
        top = add_tracks(blk, row, y0 + w + (-FIRST if bar_on_top else NEAR), TRACK_PITCH, high)
        y_row[row] = (y0, w)

    # draw the VBN sinks, the small NMOS with the floor units and the VIN well row
    # MNS and MNX are interdigitated between dummies because MNX must copy MNS exactly.
    # The floor is five identical 4/5 units side by side, so its half of IBIAS holds at the corners.
    rows = {
        "a": ("GND", False, [
            matched(5.0, 15.0, "GND", ("XMNS",) * 2, ("XMNX",) * 2, "VBN", "VX", {"VBN": "bottom"})]),
        "b": ("GND", False, [
            ("mos", 5.0, 20.0, ["GND", "VBP", "GND"], ["XMNB"] * 2, {"VBN": "bottom"}, ()),
            ("mos", 5.0, 20.0, ["GND", "VCP"], ["XMNP"], {"VBN": "bottom"}, ()),
            "tap",
            ("mos", 5.0, 16.0, ["NS", "GND", "NS", "GND"], ["XMNR"] * 3, {"VBN": "bottom"}, ())]),
        "c": ("GND", False, [
            ("mos", 0.15, 0.5, ["ENB", "GND"], ["XMEN"], {"EN": "bottom"}, ()),
            ("mos", 0.15, 2.0, ["GND", "IBIAS", "FI"], ["XMSH", "XMSW"], {"ENB": "bottom", "EN": "top"}, ()),
            ("mos", 0.15, 1.0, ["VCN", "GND", "VBN"], ["XMDC", "XMDN"], {"ENB": "bottom"}, ()),
            ("mos", 0.25, 1.25, ["VCN", "NS"], ["XMNN"], {"VCN": "bottom"}, ()),
            "tap",
            ("mos", 5.0, 4.0, ["FI", "GND", "FI", "GND", "FP", "GND"],
             ["XMFA", "XMFB", "XMFC", "XMFD", "XMFE"], {"FI": "bottom"}, (3,))]),
        "d": ("VIN", True, [
            ("mos", 1.0, 10.0, ["VIN", "VBP", "VIN", "VCN", "VIN"], ["XMPB"] * 2 + ["XMPN", "XMPO"],
             {"VBP": "bottom"}, (2,)),
            "tap",
            ("mos", 0.5, 10.0, ["VOUT", "VX"], ["XMDA"], {"VX": "bottom"}, ()),
            ("mos", 0.5, 10.0, ["SNS", "VBN"], ["XMDB"], {"VX": "bottom"}, ()),
            ("mos", 0.35, 3.6, ["VINS", "SNS", "VINS"], ["XMSE"] * 2, {"VG": "bottom"}, ()),
            "tap",
            ("mos", 0.15, 1.0, ["ENB", "VIN", "VBP"], ["XMEP", "XMUB"], {"EN": "bottom"}, ()),
            ("mos", 0.15, 1.0, ["VCP", "VIN"], ["XMUC"], {"EN": "bottom"}, ()),
            ("mos", 2.0, 0.5, ["VCP", "VIN"], ["XMPP"], {"VCP": "bottom"}, ()),
            ("mos", 1.0, 2.0, ["FP", "VIN", "VBN"], ["XMPF", "XMPG"], {"FP": "bottom"}, (1,))]),
    }
    ends = {}
    for row, (rail, well, items) in rows.items():
        y0, w = y_row[row]
        ends[row] = draw_row(blk, row, y0, w, rail, items, devices, junctions, well=well)

    # join the rows on trunks right of every row they pass
    # Nets of the two short upper rows get their trunks right of those rows.
    seen = {}
    for row, net in blk.tracks:
        seen.setdefault(net, set()).add(row)
    crossing = [net for net, rows_of in seen.items() if len(rows_of) > 1]
    upper = {"c", "d"}
    local = [net for net in crossing if seen[net] <= upper]
    x_local = add_trunks(blk, max(ends[row] for row in upper) + 1.0, local)
    x_right = add_trunks(blk, max(max(ends.values()) + 1.0, x_local + 0.3),
                         [net for net in crossing if net not in local])

    finish_tracks(blk, -0.8, x_right, ports)
    label_ports(blk, ports, -0.6)
    report_junctions(junctions)
    return blk


def br_fast_path():
    """Fast path: rows of 4/5 units, small NMOS, two VIN well rows of pass and small fingers, two MIMs on top."""
    blk = Block("br_fast_path")
    ports = ["VIN", "GND", "EN", "VG", "VOUT", "VBN", "FI"]
    junctions = {}
    holds = ["XHS" + s for s in "ABCDEFGHIJKL"]
    cx_fingers = ["XCR" + s for s in "ABCDEFGH"]
    kx_fingers = ["XKR" + s for s in "ABCDEFGHIJ"]
    devices = {
        "XWNB": ("VBU", "VBN", "GND"), "XWPB": ("VBU", "VBU", "VIN"),
        "XQGD": ("PD", "PD", "VIN"), "XQCG": ("PD", "VBG", "GD"), "XQGN": ("GD", "GD", "GND"),
        "XQRP": ("VBG", "VBU", "VIN"), "XQRB": ("VBG", "VBG", "NR"), "XQRN": ("NR", "NR", "GND"),
        "XFP": ("VBN", "PD", "VIN"), "XFK": ("VBN", "VBN", "GND"),
        "XUNB": ("VBW", "VBN", "GND"), "XUNF": ("VBW", "FI", "GND"), "XUPB": ("VBW", "VBW", "VIN"),
        "XWGU": ("GU", "GU", "GND"), "XWFUA": ("DU", "GU", "GND"), "XWFUB": ("DU", "GU", "GND"),
        "XWGB": ("GU", "VBW", "VIN"), "XWKP": ("DU", "VBW", "VIN"), "XWDP": ("DU", "DU", "VIN"),
        "XWFQ": ("VG", "DU", "WE"), "XWEN": ("WE", "CXB", "VIN"),
        "XCSA": ("CX", "VBN", "GND"), "XKSA": ("KX", "VBN", "GND"), "XKSB": ("KX", "VBN", "GND"),
        "XMUX": ("CX", "EN", "VIN"), "XMUY": ("KX", "EN", "VIN"),
        "XCIP": ("CXB", "CX", "VIN"), "XCIN": ("CXB", "CX", "GND"),
        "XKIP": ("KXB", "KX", "VIN"), "XKIN": ("KXB", "KX", "GND"),
        "XHCA": ("VG", "CXB", "HC"), "XOSW": ("VOUT", "KXB", "OS"), "XOSK": ("OS", "FI", "GND"),
    }
    devices |= {name: ("HC", "FI", "GND") for name in holds}
    devices |= {name: ("CX", "VG", "VIN") for name in cx_fingers}
    devices |= {name: ("KX", "VG", "VIN") for name in kx_fingers}

    # stack the rows from the bottom, each with its tracks below and above
    # row, tallest section, tracks below, tracks above, gate bar on top
    stack = [
        ("a", 4.0, ["FI", "GND"], ["HC"], False),
        ("b", 4.0, ["FI", "GND"], ["OS"], False),
        ("c", 4.0, ["FI", "GND"], ["OS"], False),
        ("d", 4.0, ["FI", "GND", "VBN"], ["OS", "CX", "KX", "VBW"], False),
        ("e", 2.0, ["GND", "VBN", "NR", "GD", "KX", "CXB", "KXB", "HC", "OS", "GU", "DU", "VOUT"],
         ["VBG", "CX", "VG", "PD", "VBU"], True),
        ("f", 3.6, ["VBG", "VBU", "PD", "VG"], ["CX", "KX", "VBN", "VIN"], False),
        ("g", 2.0, ["VBW", "GU", "DU", "VG", "WE", "EN", "KX", "CXB", "KXB"], ["CX", "VIN"], True),
    ]
    y_row = {}
    top = None
    for row, w, low, high, bar_on_top in stack:
        y0 = 3.0 if top is None else top + len(low) * TRACK_PITCH - FIRST
        add_tracks(blk, row, y0 + FIRST, -TRACK_PITCH, low)
        top = add_tracks(blk, row, y0 + w + (-FIRST if bar_on_top else NEAR), TRACK_PITCH, high)
        y_row[row] = (y0, w)
    top = add_tracks(blk, "cap", top + TRACK_PITCH, TRACK_PITCH, ["GD", "GU"])

    # draw the FI and VBN units, the small NMOS and the two VIN well rows
    # The FI and VBN copies are 4/5 unit fingers and the VIN copies 2/1 fingers, so each ratio
    # holds at the corners. XFK and XUNB are drawn as 4/5 fingers too, and XWFQ as twelve of XWDP.
    rows = {
        "a": ("GND", False, [
            ("mos", 5.0, 4.0, ["GND", "HC"] * 6 + ["GND"], holds, {"FI": "bottom"}, (4, 8))]),
        "b": ("GND", False, [
            ("mos", 5.0, 4.0, ["GND", "OS"] * 6 + ["GND"], ["XOSK"] * 12, {"FI": "bottom"}, (4, 8))]),
        "c": ("GND", False, [
            ("mos", 5.0, 4.0, ["GND", "OS"] * 6 + ["GND"], ["XOSK"] * 12, {"FI": "bottom"}, (4, 8))]),
        "d": ("GND", False, [
            ("mos", 5.0, 4.0, ["GND", "OS"] * 3 + ["GND"], ["XOSK"] * 6, {"FI": "bottom"}, (4,)),
            ("mos", 5.0, 4.0, ["CX", "GND", "KX", "GND", "VBN", "GND", "VBW"],
             ["XCSA", "XKSA", "XKSB", "XFK", "XFK", "XUNB"], {"VBN": "bottom"}, (3, 5)),
            ("mos", 5.0, 1.0, ["VBW", "GND"], ["XUNF"], {"FI": "bottom"}, ())]),
        "e": ("GND", False, [
            ("mos", 2.0, 0.42, ["CXB", "GND", "KXB"], ["XCIN", "XKIN"], {"CX": "top", "KX": "bottom"}, ()),
            ("mos", 0.15, 1.0, ["VG", "HC"], ["XHCA"], {"CXB": "bottom"}, ()),
            ("mos", 0.15, 2.0, ["VOUT", "OS"], ["XOSW"], {"KXB": "bottom"}, ()),
            ("mos", 1.0, 2.0, ["GU", "GND", "DU", "GND"], ["XWGU", "XWFUA", "XWFUB"], {"GU": "bottom"}, ()),
            "tap",
            ("mos", 5.0, 1.0, ["GND", "VBU"], ["XWNB"], {"VBN": "bottom"}, ()),
            ("mos", 1.0, 2.0, ["PD", "GD", "GND"], ["XQCG", "XQGN"], {"VBG": "top", "GD": "bottom"}, ()),
            ("mos", 1.0, 2.0, ["GND", "NR", "VBG"], ["XQRN", "XQRB"], {"VBG": "top", "NR": "bottom"}, ())]),
        "f": ("VIN", True, [
            ("mos", 0.35, 3.6, ["VIN", "CX"] * 4 + ["VIN", "KX"] * 5 + ["VIN"], cx_fingers + kx_fingers,
             {"VG": "bottom"}, (4, 8, 14)),
            "tap",
            ("lvt", 1.0, 2.0, ["PD"] + ["VIN", "VBN"] * 4 + ["VIN"], ["XQGD"] + ["XFP"] * 8, {"PD": "bottom"}, ()),
            ("mos", 1.0, 2.0, ["VBU", "VIN", "VBG"], ["XWPB", "XQRP"], {"VBU": "bottom"}, ())]),
        "g": ("VIN", True, [
            ("mos", 1.0, 2.0, ["VBW"] + ["VIN", "DU"] * 3 + ["VIN", "GU"], ["XUPB"] + ["XWKP"] * 6 + ["XWGB"],
             {"VBW": "bottom"}, (1, 3, 5, 7)),
            ("mos", 0.5, 2.0, ["DU", "VIN"], ["XWDP"], {"DU": "bottom"}, ()),
            ("mos", 0.5, 2.0, ["WE", "VG"] * 6 + ["WE"], ["XWFQ"] * 12, {"DU": "bottom"}, ()),
            ("mos", 0.5, 2.0, ["WE", "VIN"], ["XWEN"], {"CXB": "bottom"}, ()),
            ("mos", 0.15, 1.0, ["CX", "VIN", "KX"], ["XMUX", "XMUY"], {"EN": "bottom"}, ()),
            ("mos", 1.0, 0.42, ["CXB", "VIN", "KXB"], ["XCIP", "XKIP"], {"CX": "top", "KX": "bottom"}, ())]),
    }
    ends = {}
    for row, (rail, well, items) in rows.items():
        y0, w = y_row[row]
        ends[row] = draw_row(blk, row, y0, w, rail, items, devices, junctions, well=well)

    # join the rows on trunks right of every row they pass
    # VBU and VBG carry only the string current, tens of nA, and a few fF of wiring on them took
    # much of the boost in the extracted bench. Their devices end rows e and f, and the nets of
    # those two rows get trunks right beside them, VBG and VBU first.
    seen = {}
    for row, net in blk.tracks:
        seen.setdefault(net, set()).add(row)
    crossing = [net for net, rows_of in seen.items() if len(rows_of) > 1]
    string = [net for net in crossing if seen[net] <= {"e", "f"}]
    string.sort(key=lambda net: net not in ("VBG", "VBU"))
    upper = [net for net in crossing if net not in string and seen[net] <= {"e", "f", "g", "cap"}]
    x_string = add_trunks(blk, max(ends["e"], ends["f"]) + 1.0, string)
    x_upper = add_trunks(blk, max(ends["g"] + 1.0, x_string + 0.3), upper)
    x_right = add_trunks(blk, max(max(ends.values()) + 1.0, x_upper + 0.3),
                         [net for net in crossing if net not in string + upper])

    # place both capacitors over one VOUT met3 plate above the tracks
    # Nothing but the plate lies under a capm, which must not straddle any lower layer.
    y_plate = top + 1.5
    # Each pad sits left of its trunk because a track is only drawn rightwards to its trunk.
    plate_x2 = place_mims(blk, y_plate, {"GD": (1.0, 24.0), "GU": (27.0, 42.0)})

    # tie the plate down to the VOUT track along the left edge, clear of the string
    vout_y = blk.tracks[("e", "VOUT")][0]
    strap_x = 0.3
    blk.box("met3", strap_x - 0.3, vout_y - 0.3, strap_x + 0.3, y_plate + 0.5)
    blk.box("via2", strap_x - VIA2 / 2, vout_y - VIA2 / 2, strap_x + VIA2 / 2, vout_y + VIA2 / 2)

    # XFP and XWKP are netlisted as copies, so give their junctions per finger
    for name, copies in (("XFP", 8), ("XWKP", 6)):
        junctions[name] = {k: [v / copies for v in junctions[name][k]] for k in "ds"}

    finish_tracks(blk, -0.8, max(x_right, plate_x2), ports)
    label_ports(blk, ports, -0.6)
    report_junctions(junctions)
    return blk


def br_boost():
    """Slew boost: NMOS mirror row, lvt pair in its own SS island, VIN well row of 2/1 units."""
    blk = Block("br_boost")
    ports = ["VIN", "GND", "REF", "FB", "VBP", "VBN"]
    junctions = {}
    tails = ["XBT" + s for s in "ABCD"]
    keepers = ["XBK" + s for s in "ABCDEFGHI"]
    copies = ["XBN" + s for s in "BCDE"]
    outputs = ["XBO" + s for s in "ABC"]
    devices = {
        "XBPA": ("DA", "REF", "SS"), "XBPB": ("GND", "FB", "SS"), "XBNA": ("DA", "DA", "GND"),
        "XBPD": ("BA", "BA", "VIN"), "XBPE": ("BA", "BA", "VIN"),
    }
    devices |= {name: ("SS", "VBP", "VIN") for name in tails}
    devices |= {name: ("BA", "VBP", "VIN") for name in keepers}
    devices |= {name: ("BA", "DA", "GND") for name in copies}
    devices |= {name: ("VBN", "BA", "VIN") for name in outputs}

    # stack the rows from the bottom, each with its tracks
    yn, wn = 3.0, 4.0
    add_tracks(blk, "n", yn + FIRST, -TRACK_PITCH, ["DA", "GND"])
    top = add_tracks(blk, "n", yn + wn + NEAR, TRACK_PITCH, ["BA"])
    wp = 6.5
    low = ["REF", "DA", "GND"]
    yp = top + len(low) * TRACK_PITCH - FIRST
    add_tracks(blk, "p", yp + FIRST, -TRACK_PITCH, low)
    top = add_tracks(blk, "p", yp + wp - FIRST, TRACK_PITCH, ["FB", "SS"])
    wl = 2.0
    low = ["VBP", "BA"]
    yl = top + len(low) * TRACK_PITCH - FIRST
    add_tracks(blk, "l", yl + FIRST, -TRACK_PITCH, low)
    add_tracks(blk, "l", yl + wl + NEAR, TRACK_PITCH, ["SS", "VBN", "VIN"])

    # draw the mirror, the input pair and the VIN units
    # The tail and keeper units share one diffusion so that their 4 to 9 ratio holds at the corners.
    rows = {
        "n": (yn, wn, "GND", False, [
            ("mos", 5.0, wn, ["DA", "GND", "BA", "GND", "BA", "GND"], ["XBNA"] + copies,
             {"DA": "bottom"}, ())]),
        "p": (yp, wp, "SS", True, [
            matched(2.5, wp, "SS", ("XBPA",) * 2, ("XBPB",) * 2, "DA", "GND", {"REF": "bottom", "FB": "top"})]),
        "l": (yl, wl, "VIN", True, [
            ("mos", 1.0, wl, ["VIN", "SS"] * 2 + ["VIN", "BA"] * 5, tails + keepers, {"VBP": "bottom"}, ()),
            ("mos", 1.0, wl, ["VBN", "VIN", "BA", "VIN", "VBN", "VIN"],
             ["XBOA", "XBPD", "XBPE", "XBOB", "XBOC"], {"BA": "bottom"}, ())]),
    }
    ends = {}
    for row, (y0, w, rail, well, items) in rows.items():
        ends[row] = draw_row(blk, row, y0, w, rail, items, devices, junctions, well=well, lvt=row == "p")

    # join the rows on trunks right of every row
    seen = {}
    for row, net in blk.tracks:
        seen.setdefault(net, set()).add(row)
    crossing = [net for net, rows_of in seen.items() if len(rows_of) > 1]
    x_right = add_trunks(blk, max(ends.values()) + 1.0, crossing)
    finish_tracks(blk, -0.8, x_right, ports)
    label_ports(blk, ports, -0.6)
    report_junctions(junctions)
    return blk


def br_input_edge():
    """Input-edge path: an NMOS row, a VIN well row, and the capacitors on top."""
    blk = Block("br_input_edge")
    ports = ["VIN", "GND", "EN", "VG", "FI"]
    junctions = {}
    devices = {
        "XEFB": ("EPB", "FI", "GND"), "XEPB": ("EPB", "EPB", "VIN"), "XERP": ("EBG", "EPB", "VIN"),
        "XERB": ("EBG", "EBG", "ENR"), "XERN": ("ENR", "ENR", "GND"),
        "XEGP": ("EP", "EP", "VIN"), "XECG": ("EP", "EBG", "GE"), "XEGN": ("GE", "GE", "GND"),
        "XESP": ("ESP", "ESP", "VIN"), "XESC": ("ESP", "EBG", "ESN"), "XESN": ("ESN", "ESN", "GND"),
        "XERC": ("ERU", "GE", "GND"), "XERD": ("ERU", "ERU", "VIN"), "XERQ": ("VG", "ERU", "VIN"),
        "XERL": ("ERU", "ESP", "VIN"),
        "XEFC": ("EFD", "EP", "VIN"), "XEFD": ("EFD", "EFD", "GND"), "XEFQ": ("VG", "EFD", "GND"),
        "XEFL": ("EFD", "ESN", "GND"),
        "XEUA": ("ERU", "EN", "VIN"), "XEUB": ("EP", "EN", "VIN"),
    }

    # stack the NMOS row, the VIN well row and the capacitors' tracks
    yn, wn = 3.0, 4.0
    add_tracks(blk, "n", yn + FIRST, -TRACK_PITCH, ["GND", "FI", "ENR", "GE", "EFD", "ESN"])
    top = add_tracks(blk, "n", yn + wn - FIRST, TRACK_PITCH, ["EBG", "EPB", "EP", "ERU", "VG", "ESP"])
    wp = 8.0
    low = ["EPB", "EP", "ERU", "EN", "ESP"]
    yp = top + len(low) * TRACK_PITCH - FIRST
    add_tracks(blk, "p", yp + FIRST, -TRACK_PITCH, low)
    top = add_tracks(blk, "p", yp + wp + NEAR, TRACK_PITCH, ["VIN", "EBG", "EFD", "VG"])
    top = add_tracks(blk, "cap", top + TRACK_PITCH, TRACK_PITCH, ["GE", "ESP", "ESN"])

    # draw the strings, their bias and both mirrors
    # Each bleed sits in the section of the reference diode that it copies, between its fingers.
    rows = {
        "n": (yn, wn, "GND", False, [
            ("mos", 10.0, 0.9, ["EPB", "GND"], ["XEFB"], {"FI": "bottom"}, ()),
            ("mos", 2.0, 2.0, ["EBG", "ENR", "GND"], ["XERB", "XERN"], {"EBG": "top", "ENR": "bottom"}, ()),
            "tap",
            ("mos", 2.0, 4.0, ["EP", "GE", "GND", "ERU", "GND"], ["XECG", "XEGN", "XERC", "XERC"],
             {"EBG": "top", "GE": "bottom"}, ()),
            "tap",
            ("mos", 2.0, 4.0, ["EFD", "GND", "ESN", "ESP", "ESN", "GND", "EFD", "GND"],
             ["XEFL", "XESN", "XESC", "XESC", "XESN", "XEFL", "XEFL"], {"EBG": "top", "ESN": "bottom"}, ()),
            "tap",
            ("mos", 0.5, 1.0, ["EFD", "GND"] + ["VG", "GND"] * 3, ["XEFD"] + ["XEFQ"] * 6, {"EFD": "bottom"}, ())]),
        "p": (yp, wp, "VIN", True, [
            ("mos", 1.0, 1.0, ["EPB", "VIN", "EBG"], ["XEPB", "XERP"], {"EPB": "bottom"}, ()),
            "tap",
            ("mos", 1.5, 6.0, ["EP", "VIN", "EFD", "VIN"], ["XEGP", "XEFC", "XEFC"], {"EP": "bottom"}, ()),
            "tap",
            ("mos", 2.0, 8.0, ["ERU", "VIN", "ESP", "VIN", "ERU", "VIN"], ["XERL", "XESP", "XESP", "XERL", "XERL"],
             {"ESP": "bottom"}, ()),
            "tap",
            ("mos", 0.5, 1.0, ["ERU", "VIN"] + ["VG", "VIN"] * 3, ["XERD"] + ["XERQ"] * 6, {"ERU": "bottom"}, ()),
            ("mos", 0.15, 1.0, ["ERU", "VIN", "EP"], ["XEUA", "XEUB"], {"EN": "bottom"}, ())]),
    }
    ends = {}
    for row, (y0, w, rail, well, items) in rows.items():
        ends[row] = draw_row(blk, row, y0, w, rail, items, devices, junctions, well=well)

    # join the rows on trunks right of both
    seen = {}
    for row, net in blk.tracks:
        seen.setdefault(net, set()).add(row)
    crossing = [net for net, rows_of in seen.items() if len(rows_of) > 1]
    x_right = add_trunks(blk, max(ends.values()) + 1.0, crossing)

    # place the capacitors over a VIN met3 plate above the tracks
    # Their top plates are GE, ESP and ESN, so the bottom plate's substrate parasitic lands on VIN.
    y_plate = top + 1.5
    plate_x2 = place_mims(blk, y_plate, {"GE": (1.0, 30.0), "ESP": (33.0, 14.0), "ESN": (49.0, 8.0)})

    # tie the plate down to the VIN track along the left edge
    vin_y = blk.tracks[("p", "VIN")][0]
    strap_x = 0.3
    blk.box("met3", strap_x - 0.3, vin_y - 0.3, strap_x + 0.3, y_plate + 0.5)
    blk.box("via2", strap_x - VIA2 / 2, vin_y - VIA2 / 2, strap_x + VIA2 / 2, vin_y + VIA2 / 2)

    # give the junctions per finger of the devices netlisted as copies
    for name, copies in (("XERC", 2), ("XEFC", 2), ("XESP", 2), ("XESC", 2), ("XESN", 2), ("XERL", 3),
                         ("XEFL", 3), ("XERQ", 6), ("XEFQ", 6)):
        junctions[name] = {k: [v / copies for v in junctions[name][k]] for k in "ds"}

    finish_tracks(blk, -0.8, max(x_right, plate_x2), ports)
    label_ports(blk, ports, -0.6)
    report_junctions(junctions)
    return blk


def br_limit():
    """Current limit: NMOS row of threshold, scaling and excess devices, VIN well row of sense and pull-up."""
    blk = Block("br_limit")
    ports = ["VIN", "GND", "FI", "VG", "PULL", "VINS"]
    junctions = {}
    devices = {
        "XLS": ("LS", "VG", "VINS"), "XMSD": ("LS", "LS", "GND"), "XMSC": ("LM", "LS", "GND"),
        "XMPS": ("LM", "LM", "VIN"), "XMPC": ("LN", "LM", "VIN"), "XMT": ("LN", "FI", "GND"),
        "XMD": ("LN", "LN", "GND"), "XMC": ("PU", "LN", "GND"), "XMPD": ("PU", "PU", "VIN"),
        "XMPU": ("PULL", "PU", "VIN"),
    }

    # stack the rows from the bottom, each with its tracks
    yn, wn = 3.0, 4.0
    low = ["FI", "LS", "LN"]
    add_tracks(blk, "n", yn + FIRST, -TRACK_PITCH, low)
    top = add_tracks(blk, "n", yn + wn + NEAR, TRACK_PITCH, ["GND", "LM", "PU"])
    wp = 3.6
    low = ["VG", "LM", "PU"]
    yp = top + len(low) * TRACK_PITCH - FIRST
    add_tracks(blk, "p", yp + FIRST, -TRACK_PITCH, low)
    add_tracks(blk, "p", yp + wp + NEAR, TRACK_PITCH, ["VIN", "VINS", "LS", "LN", "PULL"])

    # draw the threshold, scaling and excess sections, then the sense, mirror and pull-up
    # The threshold section is over 60 um long, so two of its source columns hold butted taps.
    rows = {
        "n": (yn, wn, "GND", False, [
            ("mos", 5.0, 4.0, ["GND", "LN"] * 6 + ["GND"], ["XMT"] * 12, {"FI": "bottom"}, (4, 8)),
            "tap",
            ("mos", 1.0, 2.0, ["GND", "LS"] * 5 + ["GND", "LM"], ["XMSD"] * 10 + ["XMSC"], {"LS": "bottom"}, ()),
            "tap",
            ("mos", 0.5, 1.0, ["LN", "GND", "PU", "GND", "PU", "GND", "PU"], ["XMD"] + ["XMC"] * 5,
             {"LN": "bottom"}, ())]),
        "p": (yp, wp, "VIN", True, [
            ("mos", 0.35, 3.6, ["VINS", "LS"], ["XLS"], {"VG": "bottom"}, ()),
            ("mos", 0.5, 2.0, ["LM", "VIN", "LN"], ["XMPS", "XMPC"], {"LM": "bottom"}, ()),
            ("mos", 0.35, 2.0, ["PU"] + ["VIN", "PULL"] * 6 + ["VIN"], ["XMPD"] + ["XMPU"] * 12,
             {"PU": "bottom"}, ())]),
    }
    ends = {}
    for row, (y0, w, rail, well, items) in rows.items():
        ends[row] = draw_row(blk, row, y0, w, rail, items, devices, junctions, well=well)

    # join the rows on trunks right of every row
    seen = {}
    for row, net in blk.tracks:
        seen.setdefault(net, set()).add(row)
    crossing = [net for net, rows_of in seen.items() if len(rows_of) > 1]
    x_right = add_trunks(blk, max(ends.values()) + 1.0, crossing)
    finish_tracks(blk, -0.8, x_right, ports)
    label_ports(blk, ports, -0.6)

    # give the junctions per finger of the devices netlisted with m
    for name, copies in (("XMSD", 10), ("XMT", 12), ("XMC", 5), ("XMPU", 12)):
        junctions[name] = {k: [v / copies for v in junctions[name][k]] for k in "ds"}
    report_junctions(junctions)
    return blk


def write(blk):
    os.makedirs(OUT_DIR, exist_ok=True)
    path = os.path.join(OUT_DIR, blk.name + ".gds")
    blk.layout.write(path)
    bbox = blk.cell.dbbox()
    print(f"{path}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")


if __name__ == "__main__":
    for draw in (br_error_amp, br_divider, br_sense_mirror, br_fast_path, br_boost, br_input_edge, br_limit):
        print(f"drawing {draw.__name__}")
        write(draw())
