# ============================================================================
# ctia.py  Layout of the CTIA (cells/ctia.spice), drawn with the kit's PCells
# ============================================================================
# Run by the Makefile:
#   klayout -zz -r layout/ctia.py -rd out=build/gds/ctia.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, from the project's root.
#
# Plan. Two bands, each a PMOS row above an NMOS row. Every device keeps the
# schematic's W and L; its terminals are read from cells/ctia.spice, so this
# script only says where a device goes, in how many fingers and parts, and
# which unit devices stand in one column (their strips join on Metal1, their
# gates in poly). Every terminal ends in a pin on the outer edge of its row
# (the NMOS row is mirrored). Each net of a band has one horizontal Metal3
# track over the two rows; a PMOS pin drops a Metal2 strap to its track and an
# NMOS pin climbs a Metal4 strap from a stacked via, so no two straps meet.
# Nets used in both bands join on Metal4 at the right edge.
#
# Parasitics. The folding nodes FO and FM carry about 50 nA, so their pole sits
# near the loop's unity frequency, and capacitance between two signal nets
# costs phase margin where a grounded one costs little. So FO, FM and TAIL stay
# inside band 1, the unit arrays are columns (short tracks), and signal tracks
# alternate with quiet ones (supplies, bias lines, controls).
#
# Matching: XM1/XM2 are two parts each of two fingers, A B B A in one well
# (TAIL); the folding sinks are two columns side by side in one orientation,
# XSO1..5 beside XSM1..5 level by level; the mirror XPM/XPO and its cascodes
# XQM/XQO stand side by side in one orientation.
import re
import pya

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("ctia")

POLY, CONT, M1, V1, M2 = [ly.layer(n, 0) for n in (5, 6, 8, 19, 10)]
V2, M3, V3, M4, NW, TGO = [ly.layer(n, 0) for n in (29, 30, 49, 50, 31, 44)]
M3PIN, M3TXT = ly.layer(30, 2), ly.layer(30, 25)

PITCH = 0.6       # Metal3 track pitch; pins are at least 0.65 apart
GAP = 1.0         # between two devices of a row, active to active
GAP_WELL = 3.5    # between wells of different nets, active to active (NW.b1 1.8 um)
PORTS = "VDDA VSS S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIRh BOOSTh".split()
# nets that carry the loop's signal; a capacitance between two of them costs phase
# margin (a grounded one does not), so no two of them share a track's side
SIGNAL = {"FO", "FM", "S", "TAIL", "X", "VOUT", "CX", "PM", "PO", "DET", "RM"}


def read_devices(path):
    """name -> (type, drain, gate, source, w, l) from the subcircuit's X lines."""
    devices = {}
    for line in open(path):
        f = line.split("$")[0].split()
        if len(f) >= 8 and f[0].startswith("X") and f[5].startswith("sg13_hv_"):
            size = dict(re.findall(r"(\w+)=([\d.]+)u", " ".join(f[6:])))
            devices[f[0]] = (f[5][8], f[1], f[2], f[3], float(size["w"]), float(size["l"]))
    return devices


DEV = read_devices("cells/ctia.spice")


def box(layer, x1, y1, x2, y2, t=pya.DTrans()):
    top.shapes(layer).insert(t * pya.DBox(x1, y1, x2, y2))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, params, t):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), t))


def mos(names, fingers, split, x0, t):
    """One part of a device, or a column of unit devices that share their nets
    (names, nearest level first). Active from x0, top edge on the row line
    (y = 0), hanging down; the levels' strips join on Metal1 and their gates
    in poly. split: the number of equal fingers of the device's W over all its parts.
    Returns the width, the depth and the pins [(x, y, net)] in the row frame."""
    names = [names] if isinstance(names, str) else names
    typ, d, g, s, w, l = DEV[names[0]]
    p = l + 0.38                                        # strip pitch of the PCell
    y = 0.0
    for name in names:
        assert DEV[name][1:4] == (d, g, s) and DEV[name][5] == l
        wf = round(DEV[name][4] / split, 3)
        pcell("pmosHV" if typ == "p" else "nmosHV",
              {"w": "%gu" % (wf * fingers), "l": "%gu" % l, "ng": str(fingers)},
              t * pya.DTrans(x0, y - wf))
        y -= wf + 0.6
    depth = -y - 0.6
    pins = []
    for i in range(fingers + 1):                        # source, drain, source ... strips
        cx = x0 + 0.15 + i * p
        box(M1, cx - 0.15, -0.4, cx + 0.15, 0, t)
        box(M1, cx - 0.08, -depth, cx + 0.08, 0, t)
        pins.append((cx, -0.2, s if i % 2 == 0 else d))
    # gates joined by a poly bar above the active, with one contact; a short
    # gate's contact sits left of the first strip, so its strap clears the strips
    gx = x0 + 0.34 + l / 2 if l >= 1 else x0 - 0.5
    for j in range(fingers):
        box(POLY, x0 + 0.34 + j * p, -depth, x0 + 0.34 + j * p + l, 0.9, t)
    box(POLY, min(gx - 0.15, x0 + 0.34), 0.6, max(gx + 0.15, x0 + 0.34 + (fingers - 1) * p + l), 0.9, t)
    box(CONT, gx - 0.08, 0.67, gx + 0.08, 0.83, t)
    box(M1, gx - 0.18, 0.57, gx + 0.18, 0.93, t)
    pins.append((gx, 0.75, g))
    return 0.3 + fingers * p, depth, pins


def tap(kind, net, x0, t):
    """A 1 x 1 um well or substrate tie (NBL.a wants the ntap 1 um wide)."""
    pcell(kind, {"w": "1u", "l": "1u"}, t * pya.DTrans(x0, -1.0))
    box(M1, x0 + 0.35, -0.4, x0 + 0.65, 0, t)          # pin on the row line, as a strip's
    return 1.0, 1.0, [(x0 + 0.5, -0.2, net)]


def row(items, t):
    """Places a row from x = 0; returns its pins, its wells [(x1, x2, depth)] and its length.
    An item is a tap (kind, net), a device part or column (name or names, fingers,
    split) or '|', a gap between wells of different nets."""
    x, pins, wells = 0.0, [], [[]]
    for item in items:
        if item == "|":
            x += GAP_WELL - GAP
            wells.append([])
            continue
        if item[0] in ("ntap1", "ptap1"):
            width, depth, p = tap(item[0], item[1], x, t)
        else:
            if DEV[item[0] if isinstance(item[0], str) else item[0][0]][5] < 1:
                x += 0.68                               # room for the gate contact
            width, depth, p = mos(item[0], item[1], item[2], x, t)
        wells[-1].append((x, x + width, depth))
        pins += p
        x += width + GAP
    return pins, wells, x - GAP


def reach(item):
    """How far an item reaches into its band from the row line."""
    if item[0] in ("ntap1", "ptap1"):
        return 1.0
    names = [item[0]] if isinstance(item[0], str) else item[0]
    return sum(round(DEV[n][4] / item[2], 3) + 0.6 for n in names) - 0.6


def nets_of(items):
    nets = set()
    for item in items:
        if item != "|":
            name = item[0] if isinstance(item[0], str) else item[0][0]
            nets |= {item[1]} if item[0] in ("ntap1", "ptap1") else set(DEV[name][1:4])
    return nets


def order(nets):
    """Track order: quiet and signal nets in turn, while both last."""
    sig = sorted(n for n in nets if n in SIGNAL)
    quiet = sorted(n for n in nets if n not in SIGNAL)
    out = []
    while sig or quiet:
        out += [quiet.pop()] if quiet else []
        out += [sig.pop()] if sig else []
    return out


def band(prow, nrow, y0):
    """NMOS row with its pin line at y0, the band's tracks, the PMOS row above.
    Returns the tracks {net: y}, each net's pin abscissae, the band's length and top."""
    tn = pya.DTrans(pya.DTrans.M0, 0, y0)               # mirrored: pins at the bottom
    npins, nwl, nlen = row(nrow, tn)
    nets = order(nets_of(prow) | nets_of(nrow))
    n_depth = max(d for w in nwl for _, _, d in w)
    track = {n: y0 + 0.85 + k * PITCH for k, n in enumerate(nets)}
    p_depth = max(reach(i) for i in prow if i != "|")
    yp = max(y0 + 0.85 + len(nets) * PITCH, y0 + n_depth + 1.5 + p_depth + 0.62)
    tp = pya.DTrans(0, yp)
    ppins, pwl, plen = row(prow, tp)
    for w in pwl:                                       # one NWell a group, tied by its ntap
        depth = max(d for _, _, d in w)
        box(NW, w[0][0] - 0.62, -depth - 0.62, w[-1][1] + 0.62, 0.62, tp)
    ends = {n: [] for n in nets}
    for x, y, n in ppins:                               # PMOS: Metal2 down to the track
        yg, yt = yp + y, track[n]
        via(V1, x, yg)
        box(M2, x - 0.15, yt - 0.2, x + 0.15, yg + 0.2)
        via(V2, x, yt)
        ends[n].append(x)
    for x, y, n in npins:                               # NMOS: stacked via, Metal4 up
        yg, yt = y0 - y, track[n]
        for v in (V1, V2, V3):
            via(v, x, yg)
        for m in (M2, M3):
            box(m, x - 0.2, yg - 0.2, x + 0.2, yg + 0.2)
        box(M4, x - 0.15, yg - 0.2, x + 0.15, yt + 0.2)
        via(V3, x, yt)
        ends[n].append(x)
    return track, ends, max(nlen, plen), yp + 0.93


NT, PT = ("ntap1", "VDDA"), ("ptap1", "VSS")
TT = ("ntap1", "TAIL")


def one(*names):
    return [(n, 1, 1) for n in names]


# band 1 (top): the signal core. Mirror and cascodes, the tail units in a
# column, the input pair in its own well; below them the cascodes XCO/XCM, the
# folding sinks and the boost switches. FO, FM and TAIL stay in this band.
TAILS = ["XT1", "XT2", "XT3", "XT4", "XT5", "XT6", "XT7"]
B1_P = ([NT] + one("XPM", "XPO") + [NT] + one("XQM", "XQO") + [NT, (TAILS, 1, 1), NT, ("XBTS", 1, 1), NT,
        "|", TT, ("XM1", 2, 4), ("XM2", 2, 4), ("XM2", 2, 4), ("XM1", 2, 4), TT])
B1_N = ([PT, ("XCO", 2, 2), ("XCM", 2, 2), PT, (["XSO1", "XSO2", "XSO3", "XSO4", "XSO5"], 1, 1), PT,
        (["XSM1", "XSM2", "XSM3", "XSM4", "XSM5"], 1, 1), PT] + one("XBOS", "XBMS") + [PT])
# band 2 (bottom): inverters, switches and the boost legs' current sources
B2_P = ([NT] + one("XHP", "XIRP", "XIIP", "XIHP", "XIBP") + [NT, ("XBT", 2, 5), NT, ("XBT", 3, 5), NT])
B2_N = ([PT] + one("XIRN", "XIIN", "XIHN", "XIBN", "XHN", "XHR") + [PT]
        + one("XR1", "XR2", "XR3", "XI1", "XI2") + [PT, ("XBO", 3, 3), PT, ("XBM", 3, 3), PT])

track2, ends2, len2, top2 = band(B2_P, B2_N, 0.0)
track1, ends1, len1, top1 = band(B1_P, B1_N, top2 + 2.0)

# nets of both bands join on Metal4 at the right edge
shared = order(set(track1) & set(track2))
spine = {n: max(len1, len2) + 1.5 + k * PITCH for k, n in enumerate(shared)}
for n, x in spine.items():
    box(M4, x - 0.15, track2[n] - 0.2, x + 0.15, track1[n] + 0.2)
    via(V3, x, track2[n])
    via(V3, x, track1[n])
left = {}
for track, ends in ((track2, ends2), (track1, ends1)):
    for n, y in track.items():
        xs = ends[n] + ([spine[n]] if n in spine else [])
        box(M3, min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        left.setdefault(n, (min(xs), y))

# one thick-oxide region over everything (every device is sg13_hv)
box(TGO, -2.0, -1.3, max(spine.values()) + 1.0, top1 + 0.4)

# ports: a pin and a label on each port's Metal3 track, at its left end
for n in PORTS:
    x, y = left[n]
    box(M3PIN, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(M3TXT).insert(pya.DText(n, x, y))

ly.write(out)
