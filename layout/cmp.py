# ============================================================================
# cmp.py  Layout of the comparator (cells/cmp.spice): CDS capacitors and StrongARM
# ============================================================================
# Run by the Makefile in KLayout with the kit's PCells:
#   klayout -zz -r layout/cmp.py -rd out=build/gds/cmp.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, from the project's root.
#
# Plan. A PMOS row sits over a channel of Metal3 tracks and an NMOS row under it.
# Each device pin drops to its net's track, on Metal2 from the PMOS row and on
# Metal4 from the NMOS row, so drops from the two rows never meet; VDDA and VSS
# are Metal1 rails with the well and substrate taps. The two CDS capacitors sit
# above, their top plates brought down on identical TopMetal1 tabs and Metal4 straps.
#
# Matching. Both rows are mirror images about x = 0, each device of the latch and the
# buffers facing its partner of the other side, and every clock drop (CKB, CMPh) has
# a mirror image. The input units stand in common centroid, P N | N P, between the
# tail's two halves; within it each drain strip has its own gate on one side and the
# other input's drain on the other, so XP and XN see the same neighbours. The clock
# CKB runs on two tracks, one each side of the latch's tracks, at equal distances
# from OP and ON. Extracted (capacitance only, this script as it stands): XP 8.54 fF
# and XN 8.57 fF of wiring, OP 14.14 and ON 14.21 fF, CKB to OP 1.83 and to ON 1.84 fF.
# With one CKB track on the ON side, and XP beside a tail strip but XN beside a
# latch device, the same circuit drew CKB 0.80 fF to OP against 1.32 fF to ON and
# XP 8.65 against XN 9.33 fF, and its threshold moved by +46 mV between VMID and the
# ramp's first step (cmp_alone, typical, extracted) against -4 mV as drawn here.
import pya

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("cmp")
lib = "SG13_dev"

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
         "NWell": (31, 0), "TGO": (44, 0), "Metal1": (8, 0), "Via1": (19, 0),
         "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
         "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0)}
layer = {name: ly.layer(*ld) for name, ld in LAYER.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y, size=0.19):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    number = LAYER[metal][0]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# ----------------------------------------------------------------------------
# Rows: (name, W, L, left pin, gate, right pin), left to right, mirror-symmetric
# ----------------------------------------------------------------------------
# XCKP (1.0 um) is drawn as two 0.5 um halves at the row's ends and XTAIL (2.0 um)
# as two 1.0 um halves at its centre; LVS merges each pair into the schematic's device.
PMOS = [("XCKP", 0.5, 0.45, "VDDA", "CMPh", "CKB2"),
        ("XB2PB", 1.0, 0.45, "VDDA", "OPB", "QB"),
        ("XB1PB", 0.6, 0.45, "VDDA", "OP", "OPB"),
        ("XLPP", 1.0, 0.45, "OP", "ON", "XP"),
        ("XTAIL", 1.0, 0.45, "VDDA", "CKB", "TAIL"),
        ("XINP1", 0.3, 0.50, "TAIL", "INP", "XP"),
        ("XINN1", 0.3, 0.50, "XN", "INN", "TAIL"),
        ("XINN2", 0.3, 0.50, "TAIL", "INN", "XN"),
        ("XINP2", 0.3, 0.50, "XP", "INP", "TAIL"),
        ("XTAIL", 1.0, 0.45, "TAIL", "CKB", "VDDA"),
        ("XLPN", 1.0, 0.45, "XN", "OP", "ON"),
        ("XB1PQ", 0.6, 0.45, "ONB", "ON", "VDDA"),
        ("XB2PQ", 1.0, 0.45, "Q", "ONB", "VDDA"),
        ("XCKP", 0.5, 0.45, "CKB2", "CMPh", "VDDA")]
NMOS = [("XB2NB", 0.5, 0.45, "VSS", "OPB", "QB"),
        ("XB1NB", 0.3, 0.45, "VSS", "OP", "OPB"),
        ("XLNP", 0.5, 0.45, "VSS", "ON", "OP"),
        ("XROP", 0.3, 0.45, "OP", "CKB2", "VSS"),
        ("XRXP", 0.3, 0.45, "VSS", "CKB2", "XP"),
        ("XSWP", 0.3, 0.45, "INP", "RSTh", "VRST"),
        ("XCKN", 0.5, 0.45, "VSS", "CMPh", "CKB2"),
        ("XSWN", 0.3, 0.45, "VRST2", "RSTh", "INN"),
        ("XRXN", 0.3, 0.45, "XN", "CKB2", "VSS"),
        ("XRON", 0.3, 0.45, "VSS", "CKB2", "ON"),
        ("XLNN", 0.5, 0.45, "ON", "OP", "VSS"),
        ("XB1NQ", 0.3, 0.45, "ONB", "ON", "VSS"),
        ("XB2NQ", 0.5, 0.45, "Q", "ONB", "VSS")]

# Tracks, top to bottom. The inputs lie side by side between two tracks of VRST
# (a reference, quiet at every edge; joined at the centre), and the latch's tracks are
# mirrored about TAIL, so that each node of a pair has the mirror image of the
# other's neighbours. CKB is the PMOS pins' track and CKB2 the NMOS pins'; the
# drops of XCKP's drains join them at the row's ends. RSTh runs at the bottom: as
# the inputs' neighbour it drew 3.85 fF to INP, its falling edge kicked VOUT through
# C_CDS, and detnode in the low range read 0.72 mV (limit 0.5) with this block
# extracted in the pixel, 0.24 mV with VRST beside the inputs (typical).
TRACKS = ["VRST", "INP", "INN", "VRST2", "QB", "CKB", "OPB", "OP", "XP", "TAIL", "XN",
          "ON", "ONB", "CKB2", "Q", "CMPh", "RSTh"]
GAP = 0.55                          # between devices of a row
PITCH = 0.42                        # Metal3 track pitch
TRACK0 = -1.0                       # first track, under the PMOS gate contacts
track = {net: TRACK0 - PITCH * i for i, net in enumerate(TRACKS)}
NROW = track[TRACKS[-1]] - 1.45     # top of the NMOS active
PRAIL = 2.0                         # VDDA rail centre, above the widest PMOS (1.0 um)
NRAIL = NROW - 1.15                 # VSS rail centre, under the widest NMOS

EXTEND = {("INP", "Metal2"): "INN", ("VRST2", "Metal4"): "VRST", ("CKB2", "Metal2"): "CKB"}
JOIN = {("CKB2", "Metal2"): "CKB"}  # drops that join two tracks of one net
stubs = {}                          # net -> list of x of its drops
spans = []                          # (layer, net, x, y1, y2) of every drop


def drop(net, x, y, metal):
    """A drop from a pin's Via1 at (x, y) to the net's track: PMOS pins on Metal2,
    NMOS pins on Metal4 (stacked vias and pads at the pin), so that drops from the
    two rows never meet."""
    ty = track[net]
    y1, y2 = min(ty, y) - 0.145, max(ty, y) + 0.145
    if (net, metal) in EXTEND:          # as long as the partner's drops, crossing its track
        partner = track[EXTEND[net, metal]]
        y1, y2 = min(y1, partner - 0.145), max(y2, partner + 0.145)
    rect(metal, x - 0.1, y1, x + 0.1, y2)
    via("Via1", x, y)
    if metal == "Metal2":
        via("Via2", x, ty)
        if (net, metal) in JOIN:
            via("Via2", x, track[JOIN[net, metal]])
            stubs.setdefault(JOIN[net, metal], []).append(x)
    else:
        pad = (y - 0.575, y + 0.145) if y < ty else (y - 0.145, y + 0.575)
        rect("Metal2", x - 0.1, pad[0], x + 0.1, pad[1])
        rect("Metal3", x - 0.1, pad[0], x + 0.1, pad[1])
        via("Via2", x, y)
        via("Via3", x, y)
        via("Via3", x, ty)
    spans.append((metal, net, x, y1, y2))
    stubs.setdefault(net, []).append(x)


def place(row, pcell, y0, flip, metal):
    """One row of transistors; flip puts the gate contacts on top (NMOS)."""
    width = sum(l + 0.68 for _, _, l, *_ in row) + GAP * (len(row) - 1)
    x = -width / 2
    for name, w, l, left, gate, right in row:
        cell = ly.create_cell(pcell, lib, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"})
        if x + (l + 0.68) / 2 > 0.01:
            trans = pya.DTrans(pya.DTrans.R180 if flip else pya.DTrans.M90, x + l + 0.68, y0)
        else:
            trans = pya.DTrans(pya.DTrans.M0, x, y0) if flip else pya.DTrans(x, y0)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        sign = -1 if flip else 1
        # gate contact on the channel side of the device
        gx = x + 0.34 + l / 2
        rect("GatPoly", gx - l / 2, y0 - sign * 0.18, gx + l / 2, y0 - sign * 0.52)
        via("Cont", gx, y0 - sign * 0.37, 0.16)
        rect("Metal1", gx - 0.155, y0 - sign * 0.22, gx + 0.155, y0 - sign * 0.52)
        drop(gate, gx, y0 - sign * 0.37, metal)
        # source and drain strips: rail on Metal1, other nets through Via1
        for net, sx in ((left, x + 0.15), (right, x + l + 0.53)):
            if net in ("VDDA", "VSS"):
                rail = PRAIL if net == "VDDA" else NRAIL
                rect("Metal1", sx - 0.08, y0 + sign * w / 2, sx + 0.08, rail)
            else:
                vy = y0 + sign * min(0.15, w / 2)
                rect("Metal1", sx - 0.105, vy - sign * 0.145, sx + 0.105, vy + sign * 0.295)
                drop(net, sx, vy, metal)
        x += l + 0.68 + GAP
    return width


pwidth = place(PMOS, "pmosHV", 0.0, False, "Metal2")
nwidth = place(NMOS, "nmosHV", NROW, True, "Metal4")

# a drop of a common net with no mirror image gets one, ending dead on the track
for metal, net, x, y1, y2 in list(spans):
    if net in ("CKB", "CKB2", "TAIL", "CMPh", "RSTh") and \
            not any(n == net and m == metal and abs(u + x) < 0.01 for m, n, u, _, _ in spans):
        rect(metal, -x - 0.1, y1, -x + 0.1, y2)
        via("Via3" if metal == "Metal4" else "Via2", -x, track[net])
        spans.append((metal, net, -x, y1, y2))
        stubs[net].append(-x)

# drops of two nets must not meet
for i, (metal, net, x, y1, y2) in enumerate(spans):
    for other_metal, other, u, v1, v2 in spans[i + 1:]:
        if metal == other_metal and net != other and abs(x - u) < 0.41 \
                and y1 < v2 + 0.21 and v1 < y2 + 0.21:
            raise ValueError("drops of %s and %s meet at x = %.3f" % (net, other, x))
half = max(pwidth, nwidth) / 2 + 0.8

# ----------------------------------------------------------------------------
# Tracks on Metal3; each pair of matched nets gets mirrored, equal extents
# ----------------------------------------------------------------------------
PAIRS = [("XP", "XN"), ("INP", "INN"), ("OP", "ON"), ("OPB", "ONB"), ("QB", "Q")]
CAP_X = 5.1                         # capacitor centres at -CAP_X and +CAP_X
stubs["INP"].append(-CAP_X)
stubs["INN"].append(CAP_X)
extent = {net: (min(xs), max(xs)) for net, xs in stubs.items()}
for a, b in PAIRS:
    lo = min(extent[a][0], -extent[b][1])
    hi = max(extent[a][1], -extent[b][0])
    extent[a], extent[b] = (lo, hi), (-hi, -lo)
extent["VRST"] = extent["VRST2"] = (-CAP_X, CAP_X)
for net, (lo, hi) in extent.items():
    rect("Metal3", lo - 0.145, track[net] - 0.1, hi + 0.145, track[net] + 0.1)
rect("Metal4", -0.1, track["VRST2"] - 0.145, 0.1, track["VRST"] + 0.145)
via("Via3", 0.0, track["VRST"])
via("Via3", 0.0, track["VRST2"])

# ----------------------------------------------------------------------------
# Rails, taps, wells and implants
# ----------------------------------------------------------------------------
rect("Metal1", -half, PRAIL - 0.3, half, PRAIL + 0.3)
rect("Metal1", -half, NRAIL - 0.3, half, NRAIL + 0.3)
for rail, implant in ((PRAIL, None), (NRAIL, "pSD")):
    rect("Activ", -half + 0.7, rail - 0.15, half - 0.7, rail + 0.15)
    if implant:
        rect(implant, -half + 0.1, rail - 0.25, half - 0.1, rail + 0.25)
    for i in range(int((2 * half - 1.6) / 0.36)):
        via("Cont", -half + 0.9 + i * 0.36, rail, 0.16)
rect("NWell", -half, -0.9, half, PRAIL + 0.9)
rect("pSD", -half + 0.3, -0.7, half - 0.3, PRAIL - 0.5)
rect("TGO", -half - 0.3, NRAIL - 0.6, half + 0.3, PRAIL + 0.95)

# ----------------------------------------------------------------------------
# CDS capacitors: C_CDS (INP over VOUT) left, C_REF (INN over VTH) right
# ----------------------------------------------------------------------------
cap = ly.create_cell("cmim", lib, {"w": "8.2u", "l": "8.2u"})
CAP_Y = PRAIL + 3.2                 # bottom edge of the MIM
for net, plate, cx in (("INP", "VOUT", -CAP_X), ("INN", "VTH", CAP_X)):
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(cx - 4.1, CAP_Y)))
    # top plate down a TopMetal1 tab to a Metal5 island, then Metal4 to the track
    rect("TopMetal1", cx - 0.82, CAP_Y + 0.5, cx + 0.82, CAP_Y - 2.3)
    rect("Metal5", cx - 0.4, CAP_Y - 1.2, cx + 0.4, CAP_Y - 2.0)
    via("TopVia1", cx, CAP_Y - 1.6, 0.42)
    via("Via4", cx, CAP_Y - 1.6)
    rect("Metal4", cx - 0.2, CAP_Y - 1.35, cx + 0.2, track[net] - 0.15)
    via("Via3", cx, track[net])
    label("Metal5", plate, cx, CAP_Y + 4.1)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
label("Metal1", "VDDA", 0.0, PRAIL)
label("Metal1", "VSS", 0.0, NRAIL)
for net in ("VRST", "CMPh", "RSTh", "Q", "QB"):
    label("Metal3", net, sum(extent[net]) / 2, track[net])

ly.write(out)
