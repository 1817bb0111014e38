# ============================================================================
# caps.py  Common-centroid capacitor array, drawn
# ============================================================================
# klayout -zz -r layout/caps.py -rd out=build/gds/caps.gds
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, for the SG13_dev PCells)
import pya

# Sizes and places snap to the kit's 5 nm grid, so a 1.773 um leg is drawn
# 1.775 um; every drawn size is within 0.2 % of the schematic's.
GRID = 0.005
UNIT = 6.4

# Pitch: a 1 um bottom-plate tab for the Via4 and 1.64 um between top plates
PITCH_X = 9.0
PITCH_Y = 8.0

# Matched block, rows from the bottom. A = C_INT low range (VOUT),
# X = C_INT high-range section (CX), C = compensation (VRST), D = C_DAC.
# Every group is point-symmetric about the block's centre.
BLOCK = [
    "XDACXCDX",
    "CDXAXXDC",
    "CDXXAXDC",
    "XDCXCADX",
]

GROUP_BOTTOM = {"A": "VOUT", "X": "CX", "C": "VRST"}

# C_DAC devices: column, row -> width, bottom plate. Each pair of opposite slots
# holds one of CD1/CDF1 (BP) or two of CD2..CD6, CDF2 (BH).
DAC = {
    (1, 1): (6.4, "BP"),    # CD1
    (6, 2): (6.165, "BP"),  # CDF1
    (1, 0): (6.4, "BH"),    # CD2
    (6, 3): (6.4, "BH"),    # CD3
    (1, 3): (6.4, "BH"),    # CD4
    (6, 0): (6.4, "BH"),    # CD5
    (6, 1): (6.4, "BH"),    # CD6
    (1, 2): (5.662, "BH"),  # CDF2
}

# Bottom-plate tracks under every row, height above the row's base. Metal2,
# far below the plates, and VOUT kept off CX, which is VRST in the low range.
TRACK = {"VOUT": 0.5, "BP": 1.7, "CX": 2.9, "BH": 4.1, "VRST": 5.3, "VSS": 6.5}

# Vertical Metal3 buses left of the block
BUS = {"VSS": -12.8, "BH": -13.6, "BP": -14.4, "VRST": -15.2, "CX": -16.0, "VOUT": -16.8}

# Trim and INT-gated legs, one row below the block:
# name, width, top plate, bottom plate
TRIM = [
    ("CIH",  1.773, "TI",  "BH"),
    ("CIL",  1.159, "TI",  "BL"),
    ("CL0C", 1.773, "LM0", "VSS"),
    ("CL0B", 1.239, "LM0", "TP"),
    ("CL0A", 1.239, "L0",  "LM0"),
    ("CL1B", 1.239, "LM1", "TP"),
    ("CL1A", 1.239, "L1",  "LM1"),
    ("CL2",  1.239, "TP",  "L2"),
    ("CL3",  1.773, "TP",  "L3"),
    ("CH0",  1.239, "TP",  "H0"),
    ("CH1",  1.773, "TP",  "H1"),
    ("CH2",  2.529, "TP",  "H2"),
    ("CH3",  3.599, "TP",  "H3"),
]
TRIM_X0 = -6.0
TRIM_PITCH = 6.0
TRIM_Y = -19.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("caps")

M2, V2, M3, V3, M4, V4, M5 = (layout.layer(n, 0) for n in (10, 29, 30, 49, 50, 66, 67))
TV1, TM1, TV2, TM2 = (layout.layer(n, 0) for n in (125, 126, 133, 134))
PIN = {30: layout.layer(30, 2), 67: layout.layer(67, 2),
       126: layout.layer(126, 2), 134: layout.layer(134, 2)}
DRAWN = {30: M3, 67: M5, 126: TM1, 134: TM2}

pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(gds_layer, name, x1, y1, x2, y2):
    rect(DRAWN[gds_layer], x1, y1, x2, y2)
    rect(PIN[gds_layer], x1, y1, x2, y2)
    top.shapes(PIN[gds_layer]).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def mim(width, x, y):
    """cmim PCell with its MIM's lower-left corner at (x, y)."""
    x, y = snap(x), snap(y)
    key = "%.3fu" % snap(width)
    if key not in pcells:
        pcells[key] = layout.create_cell("cmim", "SG13_dev", {"w": key, "l": key})
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(x, y)))


def top_via2(x, y):
    via(TV2, x, y, 0.9)


def tab_stack(x0, y0, net):
    """Via stack from a unit's left bottom-plate tab down to its net's track."""
    x, y = x0 - 1.1, y0 + TRACK[net]
    via(V4, x, y, 0.19)
    via(M4, x, y, 0.5)
    via(V3, x, y, 0.19)
    via(M3, x, y, 0.5)
    via(V2, x, y, 0.19)


# ----------------------------------------------------------------------------
# Matched block and dummy ring
# ----------------------------------------------------------------------------
columns, rows = len(BLOCK[0]), len(BLOCK)
last_column = {}
for row in range(-1, rows + 1):
    for column in range(-1, columns + 1):
        x0, y0 = column * PITCH_X, row * PITCH_Y
        dummy = row in (-1, rows) or column in (-1, columns)

        # unit, centred in its slot
        if dummy:
            width, bottom = UNIT, "VSS"
        elif BLOCK[row][column] == "D":
            width, bottom = DAC[(column, row)]
        else:
            width, bottom = UNIT, GROUP_BOTTOM[BLOCK[row][column]]
        offset = (UNIT - width) / 2
        mim(width, x0 + offset, y0 + offset)

        # bottom-plate tab with its via stack; Via4 stays 0.81 um off the MIM
        tab_left = x0 - (2.8 if column == -1 else 1.6)
        rect(M5, tab_left, y0 - 0.6, x0 + offset, y0 + UNIT + 0.6)
        tab_stack(x0, y0, bottom)
        last_column[(row, bottom)] = column

        # top plate up to the column's TopMetal2 strip
        if not dummy:
            top_via2(x0 + UNIT / 2, y0 + UNIT / 2)

# dummy top plates joined round the ring in TopMetal1
for row in (-1, rows):
    for column in range(-1, columns):
        x0, y0 = column * PITCH_X, row * PITCH_Y
        rect(TM1, x0 + 6.0, y0 + 2.2, x0 + PITCH_X + 0.4, y0 + 4.2)
for column in (-1, columns):
    for row in range(-1, rows):
        x0, y0 = column * PITCH_X, row * PITCH_Y
        rect(TM1, x0 + 2.2, y0 + 6.0, x0 + 4.2, y0 + PITCH_Y + 0.4)

# ring tied to VSS: top plates down to their own bottom plates, left column
for row in range(-1, rows + 1):
    x0, y0 = -PITCH_X, row * PITCH_Y
    rect(TM1, x0 - 2.7, y0 + 2.2, x0 + 0.6, y0 + 4.2)
    via(TV1, x0 - 2.0, y0 + 3.2, 0.42)

# ----------------------------------------------------------------------------
# Bottom plates: Metal2 tracks, each only as long as its row needs, to Metal3 buses
# ----------------------------------------------------------------------------
for (row, net), column in last_column.items():
    y = row * PITCH_Y + TRACK[net]
    rect(M2, BUS[net] - 0.3, y - 0.15, column * PITCH_X - 0.85, y + 0.15)
    via(V2, BUS[net], y, 0.19)

block_top = rows * PITCH_Y
for net, x in BUS.items():
    low = -PITCH_Y if net == "VSS" else 0.0
    high = (rows if net == "VSS" else rows - 1) * PITCH_Y + TRACK[net] + 0.3
    rect(M3, x - 0.2, low, x + 0.2, high)
    label(30, net, x - 0.2, high, x + 0.2, high + 2.0)

# ----------------------------------------------------------------------------
# Top plates: TopMetal2 strips, S out at the top, TP at the bottom
# ----------------------------------------------------------------------------
s_bus = (block_top + PITCH_Y - 1.0, block_top + PITCH_Y + 2.0)
tp_bus = (-PITCH_Y - 0.6 - 5.0, -PITCH_Y - 0.6 - 2.0)
tp_columns = [c for c in range(columns) if BLOCK[0][c] == "D"]
s_columns = [c for c in range(columns) if c not in tp_columns]

for column in s_columns:
    x = column * PITCH_X + UNIT / 2
    rect(TM2, x - 1.5, UNIT / 2 - 0.95, x + 1.5, s_bus[1])
for column in tp_columns:
    x = column * PITCH_X + UNIT / 2
    rect(TM2, x - 1.5, tp_bus[0], x + 1.5, (rows - 1) * PITCH_Y + UNIT / 2 + 0.95)

s_left = min(s_columns) * PITCH_X + UNIT / 2 - 1.5
s_right = max(s_columns) * PITCH_X + UNIT / 2 + 1.5
label(134, "S", s_left, s_bus[0], s_right, s_bus[1])

trim_right = TRIM_X0 + (len(TRIM) - 1) * TRIM_PITCH + 1.0
tp_left = min(tp_columns) * PITCH_X + UNIT / 2 - 1.5
label(134, "TP", tp_left, tp_bus[0], trim_right, tp_bus[1])

# ----------------------------------------------------------------------------
# Trim and INT-gated legs, outside the matched block
# ----------------------------------------------------------------------------
centre = {}
for index, (name, width, top_net, bottom_net) in enumerate(TRIM):
    x, y = TRIM_X0 + index * TRIM_PITCH, TRIM_Y
    width = snap(width)
    left, bottom = snap(x - width / 2), snap(y - width / 2)
    centre[name] = x
    mim(width, left, bottom)

    # top plate widened to TopMetal1's width, and for a TopVia2 onto TP
    if top_net == "TP":
        rect(TM1, x - 0.95, y - 0.95, x + 0.95, y + 0.95)
        top_via2(x, y)
        rect(TM2, x - 1.0, y - 0.95, x + 1.0, tp_bus[0])
    else:
        rect(TM1, x - 0.85, y - 0.85, x + 0.85, y + 0.85)

    if bottom_net == "TP":
        # TopVia1 and TopVia2 stacked on a tab above the plate
        rect(M5, x - 0.75, bottom + width + 0.5, x + 0.75, y + 4.7)
        via(TV1, x, y + 3.6, 0.42)
        rect(TM1, x - 0.95, y + 2.65, x + 0.95, y + 4.55)
        top_via2(x, y + 3.6)
        rect(TM2, x - 1.0, y + 2.65, x + 1.0, tp_bus[0])
    elif bottom_net in ("BL", "H0", "H1", "H2", "H3", "L2", "L3"):
        low = bottom - 0.6
        rect(M5, x - 0.75, low - 1.5, x + 0.75, low + 0.1)
        label(67, bottom_net, x - 0.75, low - 1.5, x + 0.75, low - 0.5)

# INT-gated legs: TI joined, BH from its bus
x_ih, x_il = centre["CIH"], centre["CIL"]
label(126, "TI", x_ih, TRIM_Y - 0.85, x_il, TRIM_Y + 0.85)
rect(M5, x_ih - 2.6, TRIM_Y - 1.0, x_ih - 1.0, TRIM_Y + 1.0)
via(V4, x_ih - 2.1, TRIM_Y, 0.19)
rect(M4, BUS["BH"] - 0.3, TRIM_Y - 0.2, x_ih - 1.9, TRIM_Y + 0.2)
via(V3, BUS["BH"], TRIM_Y, 0.19)
rect(M3, BUS["BH"] - 0.2, TRIM_Y - 0.3, BUS["BH"] + 0.2, 0.0)

# low-range bridge: LM0 plates joined, CL0C to VSS, CL0A's bottom by TopVia1
x_c, x_b, x_a = centre["CL0C"], centre["CL0B"], centre["CL0A"]
label(126, "LM0", x_c, TRIM_Y - 0.85, x_a - 2.6, TRIM_Y + 0.85)
rect(M5, x_c - 0.5, TRIM_Y - 1.4, x_c + 0.5, TRIM_Y - 3.3)
via(V4, x_c, TRIM_Y - 2.9, 0.19)
rect(M4, BUS["VSS"] - 0.3, TRIM_Y - 3.1, x_c + 0.3, TRIM_Y - 2.7)
via(V3, BUS["VSS"], TRIM_Y - 2.9, 0.19)
rect(M3, BUS["VSS"] - 0.2, TRIM_Y - 3.2, BUS["VSS"] + 0.2, -PITCH_Y)
rect(M5, x_a - 3.7, TRIM_Y - 0.75, x_a - 1.0, TRIM_Y + 0.75)
via(TV1, x_a - 3.3, TRIM_Y, 0.42)
label(126, "L0", x_a - 0.85, TRIM_Y - 0.85, x_a + 0.85, TRIM_Y + 0.85)

# low-range series pair: LM1 joined to CL1A's bottom by TopVia1
x_b1, x_a1 = centre["CL1B"], centre["CL1A"]
label(126, "LM1", x_b1, TRIM_Y - 0.85, x_a1 - 2.6, TRIM_Y + 0.85)
rect(M5, x_a1 - 3.7, TRIM_Y - 0.75, x_a1 - 1.0, TRIM_Y + 0.75)
via(TV1, x_a1 - 3.3, TRIM_Y, 0.42)
label(126, "L1", x_a1 - 0.85, TRIM_Y - 0.85, x_a1 + 0.85, TRIM_Y + 0.85)

layout.write(out)
