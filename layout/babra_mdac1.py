import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# SIZES OF THE SCHEMATIC
UNIT = 5.11                      # cap_cmim side, 40 fF
CS_UNITS, CX_UNITS, CM1_UNITS, CM2_UNITS = 38, 2, 31, 9
ARRAY_COLUMNS, ARRAY_ROWS = 16, 10
COFF = 44.3
RB_WIDTH, RB_LENGTH, RB_BENDS = 0.5, 800.0, 31

# name: (kind, w, l, ng, drain, gate, source, bulk)
MDAC_DEVICES = {
    "MIBTGP": ("pmos", 1.0, 0.13, 1, "TGB", "TG", "VDD", "VDD"),
    "MIBTGN": ("nmos", 0.5, 0.13, 1, "TGB", "TG", "VSS", "VSS"),
    "MGPTG1": ("pmos", 4.0, 0.13, 1, "TGM", "TGB", "VDD", "VDD"),
    "MGPTG2": ("pmos", 4.0, 0.13, 1, "TGI", "RST", "TGM", "VDD"),
    "MGNTG1": ("nmos", 0.5, 0.13, 1, "TGI", "TGB", "VSS", "VSS"),
    "MGNTG2": ("nmos", 4.0, 0.13, 1, "TGI", "RST", "VSS", "VSS"),
}
SIDE_DEVICES = {                 # {s} is P or N, {o} the other side
    "MTG": ("nmos", 10.0, 0.13, 2, "TOP{s}", "TGI", "SUM{s}", "VSS"),
    "MTH": ("nmos", 4.0, 0.13, 1, "TOP{s}", "TH", "VR{s}", "VSS"),
    "MTL": ("nmos", 4.0, 0.13, 1, "TOP{s}", "TL", "VR{o}", "VSS"),
    "MTZ": ("nmos", 2.0, 0.13, 1, "TOP{s}", "TZ", "VCMR", "VSS"),
    "MRS": ("nmos", 4.0, 0.13, 1, "SUM{s}", "RST", "VCMR", "VSS"),
    "MRO": ("nmos", 4.0, 0.13, 1, "OUT{s}", "RST", "G{s}", "VSS"),
    "MRG": ("nmos", 8.0, 0.13, 2, "G{s}", "RST", "VCMR", "VSS"),
}
OTA_DEVICES = {                  # {a} is the opamp's prefix for its own nets
    "MBN": ("pmos", 4.0, 1.0, 1, "{a}NB", "VB", "VDD", "VDD"),
    "MSR": ("nmos", 3.45, 2.0, 1, "{a}NB", "{a}NB", "VSS", "VSS"),
    "MBC": ("pmos", 4.0, 1.0, 1, "{a}NC", "VB", "VDD", "VDD"),
    "MCR": ("nmos", 0.45, 1.0, 1, "{a}NC", "{a}NC", "{a}RC", "VSS"),
    "M5": ("pmos", 80.0, 1.0, 20, "{a}TAIL", "VB", "VDD", "VDD"),
    "M1": ("pmos", 160.0, 0.4, 32, "{a}F1", "{inn}", "{a}TAIL", "VDD"),
    "M2": ("pmos", 160.0, 0.4, 32, "{a}F2", "{inp}", "{a}TAIL", "VDD"),
    "M3": ("nmos", 44.0, 2.0, 8, "{a}F1", "{a}NB", "VSS", "VSS"),
    "M4": ("nmos", 44.0, 2.0, 8, "{a}F2", "{a}NB", "VSS", "VSS"),
    "M14": ("nmos", 36.0, 0.3, 6, "{a}D1", "{a}NC", "{a}F1", "VSS"),
    "M15": ("nmos", 36.0, 0.3, 6, "{a}X", "{a}NC", "{a}F2", "VSS"),
    "M16": ("pmos", 24.0, 0.5, 4, "{a}D1", "{a}D1", "VDD", "VDD"),
    "M17": ("pmos", 24.0, 0.5, 4, "{a}X", "{a}D1", "VDD", "VDD"),
    "M7": ("pmos", 64.0, 0.5, 16, "{out}", "{a}X", "VDD", "VDD"),
    "M6": ("nmos", 41.4, 2.0, 8, "{out}", "{a}NG", "VSS", "VSS"),
}
OTA_PASSIVES = {                 # mim: side, top plate, bottom plate; rppd: resistor, ends
    "CB": ("mim", 16.2, "{a}X", "{a}NG"),
    "CC": ("mim", 30.2, "{a}F2", "{out}"),
    "CNB": ("mim", 25.6, "{a}NB", "VSS"),
    "CNC": ("mim", 18.1, "{a}NC", "VSS"),
    "RB": ("rppd", "RB", "{a}NB", "{a}NG"),
    "RC": ("rppd", "RC", "{a}RC", "VSS"),
}

# The kit's rppd takes l for each straight part, and the extraction counts 1.18 um more in each bend, so
# the parts are shortened until the extracted length equals the schematic's.
RB_BEND = 1.18
RB_PART = round((RB_LENGTH - RB_BENDS * RB_BEND) / (RB_BENDS + 1), 2)
RESISTORS = {                    # PCell parameters and the turn that brings both ends up or to the sides
    "RB": (dict(w=f"{RB_WIDTH:g}u", l=f"{RB_PART:g}u", b=RB_BENDS), 2),
    "RC": (dict(w="0.5u", l="4u", b=0), 1),
}

# PLACEMENT PITCHES, UM
PITCH_X, PITCH_Y = 10.0, 8.0     # array unit pitch; the wide gaps keep the top plates' sidewalls apart
TRACK = 0.7                      # channel track pitch
PORTS = "INP INN OUTP OUTN VRP VRN VCMR RST TG TH TL TZ VB VDD VSS".split()

L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("babra_mdac1")


def nm(value):
    return int(round(value * 1000))


def on_grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*L[layer])).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via(lower, x, y, lower_along="y", upper_along="y"):
    """One via from metal `lower` to the metal above; each pad is long in the direction of its wire."""
    index = METALS.index(lower)
    cut = VIAS[index]
    if cut == "TopVia1":
        square(cut, x, y, 0.21)
        square("Metal5", x, y, 0.31)
        square("TopMetal1", x, y, 0.82)
    elif cut == "TopVia2":
        square(cut, x, y, 0.45)
        square("TopMetal1", x, y, 0.95)
        square("TopMetal2", x, y, 1.0)
    else:
        square(cut, x, y, 0.095)
        for metal, along in ((METALS[index], lower_along), (METALS[index + 1], upper_along)):
            across, length = (0.11, 0.145) if metal == "Metal1" else (0.1, 0.38)
            if along == "y":
                box(metal, x - across, y - length, x + across, y + length)
            else:
                box(metal, x - length, y - across, x + length, y + across)


def stack(lower, upper, x, y):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via(METALS[index], x, y)


def label(layer, x, y, text):
    number = L[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    top.shapes(layout.layer(number, 2)).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    top.shapes(layout.layer(number, 2)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, rotation=0):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))


def shapes_of(cell, layer):
    return sorted((shape.bbox() for shape in cell.shapes(layout.layer(*L[layer])).each()), key=lambda b: (b.left, b.bottom))


# DEVICES WITH THEIR OWN STRAPS
class Pin:
    def __init__(self, net, x, y, layer):
        self.net, self.x, self.y, self.layer = net, x, y, layer


def mos(kind, w, l, ng, drain, gate, source, x, y):
    """A transistor whose lower left active corner is at (x, y); returns its width and pins on Metal2."""
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    place(cell, x, y)
    finger = w / ng
    columns = []
    for shape in shapes_of(cell, "Metal1"):
        centre = (shape.left + shape.right) / 2000
        if shape.height() > 0 and all(abs(centre - seen) > 0.01 for seen in columns):
            columns.append(centre)
    columns.sort()
    gates = sorted({(shape.left / 1000, shape.right / 1000) for shape in shapes_of(cell, "GatPoly")})
    activ = max(shapes_of(cell, "Activ"), key=lambda b: b.area())
    right = x + activ.right / 1000

    # gate bar above the fingers
    bar0, bar1 = y + finger + 0.15, y + finger + 0.55
    left_poly = x + min(g[0] for g in gates) - 0.1
    right_poly = x + max(g[1] for g in gates) + 0.1
    if right_poly - left_poly < 0.3:
        middle = (left_poly + right_poly) / 2
        left_poly, right_poly = middle - 0.15, middle + 0.15
    box("GatPoly", left_poly, bar0, right_poly, bar1)
    gate_x = right + 0.45
    box("Metal1", left_poly, bar0 + 0.07, gate_x + 0.15, bar1 - 0.07)
    for g0, g1 in gates:
        centre = x + (g0 + g1) / 2
        if ng == 1:
            centre = (left_poly + right_poly) / 2
        square("Cont", centre, (bar0 + bar1) / 2, 0.08)
    via("Metal1", gate_x, (bar0 + bar1) / 2)
    pins = [Pin(gate, gate_x, (bar0 + bar1) / 2, "Metal2")]

    # source and drain straps
    heights = {"s": on_grid(y + finger * 0.3), "d": on_grid(y + finger * 0.7)}
    if ng == 1:
        heights = {"s": on_grid(y + finger / 2), "d": on_grid(y + finger / 2)}
    for index, column in enumerate(columns):
        role = "s" if index % 2 == 0 else "d"
        via("Metal1", x + column, heights[role])
        # The kit's column and a via pad stay under the Metal1 area rule (M1.d) on fingers below 0.5 um.
        if finger < 0.5:
            box("Metal1", x + column - 0.11, y, x + column + 0.11, y + finger)
    for role, net in (("s", source), ("d", drain)):
        own = [x + c for i, c in enumerate(columns) if (i % 2 == 0) == (role == "s")]
        box("Metal2", own[0] - 0.1, heights[role] - 0.145, own[-1] + 0.1, heights[role] + 0.145)
        pins.append(Pin(net, own[0], heights[role], "Metal2"))
    return gate_x + 0.3 - x, pins


def mim(side, top_net, bottom_net, x, y):
    """A cap_cmim with both plates brought to Metal5 pads above its top edge."""
    place(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    edge = y + side + 0.6
    bottom_x, top_x = x + 1.0, x + side - 1.5
    box("Metal5", bottom_x - 0.3, y + side, bottom_x + 0.3, edge + 1.6)
    box("TopMetal1", top_x - 0.82, y + side - 1.0, top_x + 0.82, edge + 1.9)
    box("Metal5", top_x - 0.4, edge + 0.5, top_x + 0.4, edge + 1.6)
    square("TopVia1", top_x, edge + 1.05, 0.21)
    pins = [Pin(bottom_net, bottom_x, edge + 1.3, "Metal5"), Pin(top_net, top_x, edge + 1.3, "Metal5")]
    return side + 1.2, pins


def rppd(resistor, a_net, b_net, x, top_y):
    """An opamp resistor with its left edge at x and its top at top_y."""
    params, rotation = RESISTORS[resistor]
    cell = pcell("rppd", **params)
    turn = db.Trans(rotation, False, 0, 0)
    bbox = cell.bbox().transformed(turn)
    shift = db.Vector(nm(x) - bbox.left, nm(top_y) - bbox.top)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, shift)))
    ends = [end.transformed(turn).moved(shift) for end in shapes_of(cell, "Metal1")]
    pins = []
    for end, net in zip(sorted(ends, key=lambda b: (b.left, b.bottom)), (a_net, b_net)):
        ex, ey = end.center().x / 1000, end.center().y / 1000
        via("Metal1", ex, ey)
        pins.append(Pin(net, ex, ey, "Metal2"))
    return bbox.width() / 1000 + 0.5, pins


# CAPACITOR ARRAY
# Turning the array by 180 degrees swaps the P and N nets, so both sides see the same neighbours.
COLUMN_NETS = ["TOPP", "SUMP", "SUMN", "TOPN", "TOPN", "SUMN", "SUMP", "TOPP",
               "TOPN", "SUMN", "SUMP", "TOPP", "TOPP", "SUMP", "SUMN", "TOPN"]
CM2_PLACES = {                   # (column, row) of the CM2 units, near common centroid
    "SUMP": [(1, 1), (1, 8), (13, 1), (13, 8), (6, 3), (6, 6), (10, 3), (10, 6), (6, 4)],
    "SUMN": [(14, 8), (14, 1), (2, 8), (2, 1), (9, 6), (9, 3), (5, 6), (5, 3), (9, 5)],
}
# Cx sits at the ends of two Cs columns, under its summing net's bus, so the Cs strip above or below it stays whole.
CX_PLACES = {"SUMP": [(7, 9), (11, 9)], "SUMN": [(8, 0), (4, 0)]}
BOTTOM_LINES = {"INP": -1.3, "OUTP": -1.3, "INN": UNIT + 1.3, "OUTN": UNIT + 1.3}   # x in the unit
BOTTOM_COLLECTOR_Y = {"INP": -1.5, "OUTP": -3.0, "OUTN": -4.5, "INN": -6.0}   # each input beside its own output
TOP_BUS_ROWS = {"TOPP": 8, "SUMP": 9, "SUMN": 0, "TOPN": 1}
ARRAY_RIGHT = (ARRAY_COLUMNS + 1) * PITCH_X + UNIT + 2.5
BOTTOM_BUS_X = {net: ARRAY_RIGHT + offset for net, offset in (("INN", 0.5), ("OUTN", 1.5), ("OUTP", 2.5), ("INP", 3.5))}
TOP_RISER_X = {net: ARRAY_RIGHT + offset for net, offset in (("TOPP", 6.0), ("SUMP", 12.0), ("SUMN", 18.0), ("TOPN", 24.0))}


def bottom_net(column, row):
    net = COLUMN_NETS[column]
    if net == "TOPP":
        return "INP"
    if net == "TOPN":
        return "INN"
    own, other = ("OUTP", "OUTN") if net == "SUMP" else ("OUTN", "OUTP")
    return other if (column, row) in CM2_PLACES[net] else own


def top_net(column, row):
    for net, places in CX_PLACES.items():
        if (column, row) in places:
            return net
    return COLUMN_NETS[column]


def unit_origin(column, row):
    """Lower left corner of a unit; the dummy ring takes column and row -1 and the last plus one."""
    return (column + 1) * PITCH_X, (row + 1) * PITCH_Y


unit = pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
counts = {}
for column in range(ARRAY_COLUMNS):
    for row in range(ARRAY_ROWS):
        x, y = unit_origin(column, row)
        place(unit, x, y)
        net = bottom_net(column, row)
        counts[top_net(column, row), net] = counts.get((top_net(column, row), net), 0) + 1
        line_x = x + BOTTOM_LINES[net]
        box("Metal5", min(line_x, x + UNIT / 2) - 0.35, y + UNIT / 2 - 0.4, max(line_x, x + UNIT / 2) + 0.35, y + UNIT / 2 + 0.4)
        via("Metal4", line_x, y + UNIT / 2)
    rows = [row for row in range(ARRAY_ROWS) if top_net(column, row) == COLUMN_NETS[column]]
    x, y0 = unit_origin(column, rows[0])
    _, y1 = unit_origin(column, rows[-1])
    box("TopMetal1", x + 0.035, y0 + 0.035, x + UNIT - 0.035, y1 + UNIT - 0.035)
expected = {("TOPP", "INP"): CS_UNITS, ("TOPN", "INN"): CS_UNITS, ("SUMP", "INP"): CX_UNITS, ("SUMN", "INN"): CX_UNITS,
            ("SUMP", "OUTP"): CM1_UNITS,
            ("SUMP", "OUTN"): CM2_UNITS, ("SUMN", "OUTN"): CM1_UNITS, ("SUMN", "OUTP"): CM2_UNITS}
assert counts == expected, counts

# dummy ring, each unit shorted through a top via in a tab on its outer side
ring = [(c, -1, 0, -1) for c in range(-1, ARRAY_COLUMNS + 1)] + [(c, ARRAY_ROWS, 0, 1) for c in range(-1, ARRAY_COLUMNS + 1)]
ring += [(-1, r, -1, 0) for r in range(ARRAY_ROWS)] + [(ARRAY_COLUMNS, r, 1, 0) for r in range(ARRAY_ROWS)]
for column, row, dx, dy in ring:
    x, y = unit_origin(column, row)
    place(unit, x, y)
    cx, cy = x + UNIT / 2 + dx * (UNIT / 2 + 1.5), y + UNIT / 2 + dy * (UNIT / 2 + 1.5)
    mx, my = x + UNIT / 2 + dx * (UNIT / 2 + 0.5), y + UNIT / 2 + dy * (UNIT / 2 + 0.5)
    box("Metal5", min(cx, mx) - 0.5, min(cy, my) - 0.5, max(cx, mx) + 0.5, max(cy, my) + 0.5)
    box("TopMetal1", min(cx, x + UNIT / 2) - 0.82, min(cy, y + UNIT / 2) - 0.82,
        max(cx, x + UNIT / 2) + 0.82, max(cy, y + UNIT / 2) + 0.82)
    square("TopVia1", cx, cy, 0.21)
first_x, first_y = unit_origin(-1, -1)
last_x, last_y = unit_origin(ARRAY_COLUMNS, ARRAY_ROWS)
for x0, y0, x1, y1 in ((first_x, first_y, last_x, first_y), (first_x, last_y, last_x, last_y),
                       (first_x, first_y, first_x, last_y), (last_x, first_y, last_x, last_y)):
    box("TopMetal1", x0 + 0.035, y0 + 0.035, x1 + UNIT - 0.035, y1 + UNIT - 0.035)

# bottom plates: Metal4 lines down the column gaps, clear of other plates, to Metal3 collectors under the array
collector_left = {}
for column in range(ARRAY_COLUMNS):
    x, y_top = unit_origin(column, ARRAY_ROWS - 1)
    for net in {bottom_net(column, row) for row in range(ARRAY_ROWS)}:
        line_x = x + BOTTOM_LINES[net]
        box("Metal4", line_x - 0.15, BOTTOM_COLLECTOR_Y[net] - 0.3, line_x + 0.15, y_top + UNIT / 2 + 0.3)
        via("Metal3", line_x, BOTTOM_COLLECTOR_Y[net], lower_along="x")
        collector_left[net] = min(collector_left.get(net, line_x), line_x)
for net, collector_y in BOTTOM_COLLECTOR_Y.items():
    box("Metal3", collector_left[net] - 0.4, collector_y - 0.25, BOTTOM_BUS_X[net] + 0.25, collector_y + 0.25)

# top plates: a TopMetal2 bus per net across the columns, TopMetal1 risers at the right
for net, row in TOP_BUS_ROWS.items():
    _, y = unit_origin(0, row)
    bus_y = y + UNIT / 2
    box("TopMetal2", PITCH_X, bus_y - 1.0, max(TOP_RISER_X.values()) + 2.0, bus_y + 1.0)
    for column in range(ARRAY_COLUMNS):
        if top_net(column, row) == net:
            via("TopMetal1", unit_origin(column, 0)[0] + UNIT / 2, bus_y)
    via("TopMetal1", TOP_RISER_X[net], bus_y)


# ROWS OF DEVICES AROUND ONE CHANNEL
def expand(table, **names):
    return {name: tuple(value.format(**names) if isinstance(value, str) else value for value in entry)
            for name, entry in table.items()}


side_p = expand(SIDE_DEVICES, s="P", o="N")
side_n = expand(SIDE_DEVICES, s="N", o="P")
ota_p = expand(OTA_DEVICES | OTA_PASSIVES, a="AP_", inp="VCMR", inn="GP", out="OUTP")
ota_n = expand(OTA_DEVICES | OTA_PASSIVES, a="AN_", inp="VCMR", inn="GN", out="OUTN")


def of_kind(table, kind):
    return [entry for entry in table.values() if entry[0] == kind]


OPAMP_SWITCHES = ["MRO", "MRG"]  # placed with their opamp, so that G stays inside its group

# Each group of the upper row starts above its group of the lower row, so that an opamp's nets stay short.
N_GROUPS = {
    "switches": [side[name] for name in SIDE_DEVICES if name not in OPAMP_SWITCHES for side in (side_p, side_n)],
    "logic": of_kind(MDAC_DEVICES, "nmos"),
    "AP": [side_p[name] for name in OPAMP_SWITCHES] + [("mim", COFF, "GP", "SUMP")] + of_kind(ota_p, "nmos") + of_kind(ota_p, "mim") + of_kind(ota_p, "rppd"),
    "AN": [side_n[name] for name in OPAMP_SWITCHES] + [("mim", COFF, "GN", "SUMN")] + of_kind(ota_n, "nmos") + of_kind(ota_n, "mim") + of_kind(ota_n, "rppd"),
}
P_GROUPS = {"logic": of_kind(MDAC_DEVICES, "pmos"), "AP": of_kind(ota_p, "pmos"), "AN": of_kind(ota_n, "pmos")}
P_ROW = [device for group in P_GROUPS.values() for device in group]
N_ROW = [device for group in N_GROUPS.values() for device in group]

# The plate nets and the outputs lie between quiet or empty tracks, and each pair is drawn to the same length. Each opamp
# group holds its own Coff, so the two groups are copies at different places and their own nets share tracks.
nets = ["OUTP", "", "VSS", "", "TOPP", "VRP", "", "SUMP", "", "VCMR", "", "VB", "", "SUMN", "", "VRN", "TOPN", "",
        "VDD", "", "OUTN", ""]
PAIRS = [("TOPP", "TOPN"), ("SUMP", "SUMN")]
QUIET_PAIRS = [("VSS", "VDD"), ("VRP", "VRN")]  # the outer neighbours of TOPP and TOPN


def original(net):
    """The net of the first opamp group that a net of the second one copies."""
    return "GP" if net == "GN" else "AP_" + net[3:] if net.startswith("AN_") else net


for entry in P_ROW + N_ROW:
    for value in entry[1:]:
        if isinstance(value, str) and original(value) not in nets and value not in ("pmos", "nmos", *RESISTORS):
            nets.append(original(value))
for net in BOTTOM_BUS_X:
    if net not in nets:
        nets.append(net)
# RST runs through the first group only, so it takes the last track, below an empty one, to keep its edges off that
# group's bias nets and the outputs.
nets.remove("RST")
nets += ["", "RST"]
CHANNEL_TOP = -3.0
track_y = {net: CHANNEL_TOP - index * TRACK for index, net in enumerate(nets)}
track_y |= {"GN": track_y["GP"]} | {"AN_" + net[3:]: y for net, y in track_y.items() if net.startswith("AP_")}
CHANNEL_BOTTOM = min(track_y.values())
ROW_X = max(TOP_RISER_X.values()) + 6.0
drops = {net: [] for net in track_y}


def drop_down(pin):
    """From a pin of the upper row to its track, on Metal5."""
    stack(pin.layer, "Metal5", pin.x, pin.y)
    box("Metal5", pin.x - 0.1, track_y[pin.net], pin.x + 0.1, pin.y)
    via("Metal4", pin.x, track_y[pin.net], lower_along="x")
    drops[pin.net].append(pin.x)


def drop_up(pin):
    """From a pin of the lower row to its track, on Metal3."""
    if pin.layer == "Metal5":
        via("Metal4", pin.x, pin.y)
        via("Metal3", pin.x, pin.y)
    else:
        via("Metal2", pin.x, pin.y)
    box("Metal3", pin.x - 0.1, pin.y, pin.x + 0.1, track_y[pin.net])
    via("Metal3", pin.x, track_y[pin.net], upper_along="x")
    drops[pin.net].append(pin.x)


def lower(entry, x):
    """One device of the lower row: an NMOS with its own substrate tap, a MIM or a resistor."""
    row_top = CHANNEL_BOTTOM - 1.5
    if entry[0] == "mim":
        _, side, top_net, bottom_net_ = entry
        width, pins = mim(side, top_net, bottom_net_, x, row_top - side - 2.6)
    elif entry[0] == "rppd":
        width, pins = rppd(*entry[1:], x, row_top - 0.4)
    else:
        kind, w, l, ng, drain, gate, source, bulk = entry
        finger = w / ng
        y = row_top - finger - 0.6
        tap_height = max(0.78, min(finger, 2.0))
        place(pcell("ptap1", w="0.78u", l=f"{tap_height:g}u"), x, y)
        via("Metal1", x + 0.39, y + tap_height / 2)
        tap = Pin("VSS", x + 0.39, y + tap_height / 2, "Metal2")
        width, pins = mos(kind, w, l, ng, drain, gate, source, x + 1.4, y)
        pins.append(tap)
        width += 1.4
    for pin in pins:
        drop_up(pin)
    return width + 2.4


def upper(entry, x):
    """One PMOS of the upper row, with its own n-tap and well."""
    kind, w, l, ng, drain, gate, source, bulk = entry
    finger = w / ng
    y = CHANNEL_TOP + 2.1
    tap_height = max(1.0, min(finger, 2.0))
    width, pins = mos(kind, w, l, ng, drain, gate, source, x + 1.6, y)
    taps = [x] + ([x + 1.6 + width + 0.4] if width > 15 else [])
    for tap_x in taps:
        place(pcell("ntap1", w="1u", l=f"{tap_height:g}u"), tap_x, y)
        via("Metal1", tap_x + 0.5, y + tap_height / 2)
        pins.append(Pin(bulk, tap_x + 0.5, y + tap_height / 2, "Metal2"))
    box("NWell", x - 0.4, y - 0.45, taps[-1] + (1.4 if len(taps) > 1 else 1.6 + width - 0.3), y + finger + 0.75)
    for pin in pins:
        drop_down(pin)
    return taps[-1] + (1.0 if len(taps) > 1 else 1.6 + width) + 2.6 - x


# Both rows of a group start at the same x, so the second opamp group is an exact copy of the first.
x = ROW_X
for group in N_GROUPS:
    lower_x = upper_x = x
    for entry in N_GROUPS[group]:
        lower_x += lower(entry, lower_x)
    for entry in P_GROUPS.get(group, []):
        upper_x += upper(entry, upper_x)
    x = max(lower_x, upper_x)

# risers from the array to the channel
array_top = unit_origin(0, ARRAY_ROWS - 1)[1]
for net, bus_x in BOTTOM_BUS_X.items():
    box("Metal3", bus_x - 0.25, track_y[net], bus_x + 0.25, BOTTOM_COLLECTOR_Y[net] + 0.25)
    via("Metal3", bus_x, track_y[net], upper_along="x")
    drops[net].append(bus_x)
riser_bottom = min(track_y[net] for net in TOP_RISER_X) - 1.0
for net, riser_x in TOP_RISER_X.items():
    box("TopMetal1", riser_x - 1.0, riser_bottom, riser_x + 1.0, array_top + UNIT)
    via("Metal4", riser_x, track_y[net], lower_along="x")
    via("Metal5", riser_x, track_y[net])
    drops[net].append(riser_x)

# dummy ring to ground
ring_x = unit_origin(ARRAY_COLUMNS, -1)[0] + UNIT / 2
box("TopMetal1", ring_x - 1.0, track_y["VSS"] - 1.0, ring_x + 1.0, 1.0)
via("Metal4", ring_x, track_y["VSS"], lower_along="x")
via("Metal5", ring_x, track_y["VSS"])
drops["VSS"].append(ring_x)

# channel tracks and port labels
for pair in PAIRS + QUIET_PAIRS:
    both = drops[pair[0]] + drops[pair[1]]
    for net in pair:
        drops[net] += [min(both), max(both)]
for net, xs in drops.items():
    if xs:
        box("Metal4", min(xs) - 0.2, track_y[net] - 0.15, max(xs) + 0.2, track_y[net] + 0.15)
for net in PORTS:
    label("Metal4", min(drops[net]), track_y[net], net)

# OUTPUT
gds = sys.argv[1] if len(sys.argv) > 1 else "babra_mdac1.gds"
layout.write(gds)
print(f"babra_mdac1: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1400, 330)
