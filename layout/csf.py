"""csf: the drawn filter core."""

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, str(KIT / "python"))
sys.path.insert(0, str(KIT / "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("csf")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y, pin=True):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if pin:
        square_layer = layout.layer(number, 2)
        top.shapes(square_layer).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# P and N are drawn as mirror images about a vertical axis, P to the left: every coupling of
# a P net then has its twin on N, and the differential filter sees clock feedthrough and
# common-mode steps as common mode.
TWIN = {"ch1p": "ch1n", "crap": "cran", "crbp": "crbn", "v2p": "v2n", "sump": "sumn",
        "lo": "lob", "ra": "rb"}
TWIN.update({n: p for p, n in TWIN.items()})


def twin(net):
    return TWIN.get(net, net)


# --- MIM array: 6 x 4 units of 100 fF, P in the left three columns ----------------------
UNIT = 8.11           # 100 fF: 1.5 fF/um2 x 65.8 um2 + 0.04 fF/um x 32.4 um
PITCH_X = 10.0        # plates 0.69 apart (Metal5), top plates 2.44 (TopMetal1 1.64)
PITCH_Y = 12.4        # the channel below each row holds the units' TopVia1 landings
ARRAY_Y = 13.0        # the array's bottom row, above the switch row and its tracks
PLATE = 0.6           # Metal5 bottom plate beyond the MIM (MIM.c)
COLUMNS, ROWS = 6, 4
AXIS = ((COLUMNS - 1) * PITCH_X + UNIT) / 2
LINE_WIDTH = 0.3
# CH1's lines 1 um wide: the extra wiring on CH1 stands against the rotating node's four
# switches, which left a1 0.9 % low with 0.3 um lines.
CH1_LINE_WIDTH = 1.0
# CH2's line 1.4 um wide: from the bottom row it is the shortest, and with 0.3 um it left a2
# about 1 % low against CR's longer track.
V2_LINE_WIDTH = 1.4


def line_width(net):
    if net.startswith("v2"):
        return V2_LINE_WIDTH
    return CH1_LINE_WIDTH if net.startswith("ch1") else LINE_WIDTH


def mirror(x):
    return 2 * AXIS - x


# P's half. CH2 in the bottom corner at the axis, so that its only near neighbours are
# v2n and the dummy (top plate on its own vss bottom plate): a CH1 or CR unit beside it
# coupled their swing onto v2 before the dump. CR in the rows below CH1's average, which
# keeps its wiring near CH2's.
P_HALF = {(0, 0): "crap", (1, 0): "dummy", (2, 0): "v2p",
          (0, 1): "ch1p", (1, 1): "ch1p", (2, 1): "crbp",
          (0, 2): "ch1p", (1, 2): "ch1p", (2, 2): "ch1p",
          (0, 3): "ch1p", (1, 3): "ch1p", (2, 3): "ch1p"}
BOTTOM_PLATE = {"v2p": "sump", "v2n": "sumn"}

# Every unit has its own Metal4 drop line, so that each unit carries about the same wiring
# (0.16 fF/um under a plate) and CH1, CR and CH2 keep their ratios with it. The lines of CR
# and CH2 keep 1.3 um or more from CH1's: at 0.75 um, CH1's fill coupled 6.6 fF
# differentially onto v2 before the dump and left a2 4 % low. Offsets from P's unit edge
# {column: by row}, mirrored on N's side.
LINE = {0: [7.0, 1.2, 2.6, 4.0],
        1: [1.2, 2.6, 4.0, 5.4],
        2: [7.0, 4.6, 1.2, 2.6]}
BOTTOM_LINE = 5.8     # CH2's bottom plate, its top plate's line nearer the axis


def unit_net(column, row):
    if column < COLUMNS // 2:
        return P_HALF[(column, row)]
    return twin(P_HALF[(COLUMNS - 1 - column, row)])


def unit_origin(column, row):
    return column * PITCH_X, ARRAY_Y + row * PITCH_Y


def in_unit(column, offset):
    """x of a line at offset from P's unit edge, mirrored on N's side"""
    x0 = column * PITCH_X
    return x0 + offset if column < COLUMNS // 2 else x0 + UNIT - offset


# the highest point that each drop line must reach: {(net, x): top}
drops = {}


def drop(net, x, y_via):
    drops[(net, x)] = max(drops.get((net, x), y_via + 0.145), y_via + 0.145)
    square("Via4", x, y_via, 0.19)


for row in range(ROWS):
    for column in range(COLUMNS):
        net = unit_net(column, row)
        x0, y0 = unit_origin(column, row)
        place("cmim", {"w": "8.11u", "l": "8.11u"}, x0, y0)

        # top plate: TopMetal1 out of the unit's bottom edge to a Metal5 island in the channel
        x = in_unit(column, LINE[min(column, COLUMNS - 1 - column)][row])
        box("TopMetal1", x - 0.82, y0 - 2.84, x + 0.82, y0 + 0.8)
        box("Metal5", x - 0.82, y0 - 2.84, x + 0.82, y0 - 1.2)
        square("TopVia1", x, y0 - 2.02, 0.42)
        if net == "dummy":
            box("Metal5", x - 0.82, y0 - 2.84, x + 0.82, y0 - PLATE)
            continue
        drop(net, x, y0 - 1.5)

        # CH2's bottom plate: its own line from under the plate
        if net in BOTTOM_PLATE:
            drop(BOTTOM_PLATE[net], in_unit(column, BOTTOM_LINE), y0 - 0.35)

# vss: the CH1, CR and dummy plates joined on Metal5; CH2's plates (sump, sumn) kept apart
for row in range(ROWS):
    for column in range(COLUMNS - 1):
        left, right = unit_net(column, row), unit_net(column + 1, row)
        if left not in BOTTOM_PLATE and right not in BOTTOM_PLATE:
            x0, y0 = unit_origin(column, row)
            box("Metal5", x0 + UNIT + PLATE, y0 - PLATE, x0 + PITCH_X - PLATE, y0 + UNIT + PLATE)
for column in (0, COLUMNS - 2):
    x0, _ = unit_origin(column, 0)
    _, y_last = unit_origin(column, ROWS - 1)
    box("Metal5", x0 + UNIT + PLATE, ARRAY_Y - PLATE, x0 + PITCH_X - PLATE, y_last + UNIT + PLATE)
    drop("vss", x0 + (UNIT + PITCH_X) / 2, ARRAY_Y - 0.3)

# --- switch row ------------------------------------------------------------------------
# P's half from the axis outwards, each entry with its N twin at the mirrored place:
# name, width, fingers, gate, (outer, middle) diffusions for two fingers, (source, drain)
# for one. fr2 sits on the axis. ra and rb are drawn as a mirrored pair (ra's P node and
# rb's N node on the rising outer diffusion), and fr1 has no twin: its slot on N's side
# stays empty.
AXIS_SWITCH = ("fr2", "1u", 2, "frst", ("v2p", "v2n"))
ROW = [
    (("ra", "2u", 2, "ra", ("crap", "cran")), ("rb", "2u", 2, "rb", ("crbn", "crbp"))),
    (("fr1", "2u", 2, "frst", ("ch1p", "ch1n")), None),
    (("lop", "3u", 2, "lo", ("ch1p", "in")), ("lon", "3u", 2, "lob", ("ch1n", "in"))),
    (("pd1", "0.5u", 1, "pd", ("vss", "ch1p")), "twin"),
    (("tap",), "twin"),
    (("pd7", "0.5u", 1, "pd", ("vss", "v2p")), "twin"),
    (("dap", "3u", 2, "da", ("v2p", "crap")), "twin"),
    (("iap", "4u", 2, "ia", ("ch1p", "crap")), "twin"),
    (("pd3", "0.5u", 1, "pd", ("vss", "crap")), "twin"),
    (("dbp", "3u", 2, "db", ("v2p", "crbp")), "twin"),
    (("ibp", "4u", 2, "ib", ("ch1p", "crbp")), "twin"),
    (("pd5", "0.5u", 1, "pd", ("vss", "crbp")), "twin"),
    (("tap",), "twin"),
]
TWIN_NAME = {"lop": "lon", "pd1": "pd2", "pd7": "pd8", "dap": "dan", "iap": "ian", "pd3": "pd4",
             "dbp": "dbn", "ibp": "ibn", "pd5": "pd6", "tap": "tap"}
# A P-to-N switch joins its two outer diffusions under the channel, so that only one rises:
# the two nets' tracks then meet on one level, one ending at the outer diffusion and the
# other starting at the middle one.
P_TO_N = {"ra", "rb", "fr1", "fr2"}
GATE_LEVEL = {"lo": 0, "lob": 0, "ia": 1, "ib": 2, "da": 3, "db": 4, "ra": 5, "rb": 5,
              "frst": 6, "pd": 7}
# Track levels above the row: P's nets end where N's begin. The CH2 and rotating nodes take
# the low levels (short risers), CH1 the top one, since its wiring is shared by eight units.
# vss runs between v2 and CR: CR's swing in the share otherwise reached v2 before the dump.
LEVEL = {"in": 0, "v2p": 1, "v2n": 1, "vss": 2, "crap": 3, "cran": 3, "crbp": 4, "crbn": 4,
         "ch1p": 5, "ch1n": 5}
GATE_Y0, GATE_STEP, TRACK_Y0, TRACK_STEP = -1.6, 0.6, 3.0, 0.9
TRACK_END = 0.145     # a track's end beyond its last via
SPACE = 0.78          # between two devices' diffusions


def gate_y(gate):
    return GATE_Y0 - GATE_STEP * GATE_LEVEL[gate]


def track_y(net):
    return TRACK_Y0 + TRACK_STEP * LEVEL[net]


def micrometres(text):
    return float(text.rstrip("u"))


def footprint(entry):
    if entry[0] == "tap":
        return 1.02
    return 1.32 if entry[2] == 2 else 0.81


# every connection to a track: (net, x, via onto Metal3)
taps_on_tracks = []
# every Metal4 riser from a middle diffusion: (net, x)
risers = []
gate_contacts = []


def draw_tap(x):
    """a substrate tap whose footprint starts at x"""
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x + 0.12, 0)
    square("Via1", x + 0.51, 0.39, 0.19)
    box("Metal2", x + 0.51 - 0.145, 0.39 - 0.145, x + 0.51 + 0.145, track_y("vss") + 0.145)
    taps_on_tracks.append(("vss", x + 0.51, "Via2"))


def draw_switch(entry, x, flipped):
    """a switch whose footprint starts at x; flipped puts its outer node on the right"""
    name, width, fingers, gate, (outer, middle) = entry
    place("nmos", {"w": width, "l": "0.13u", "ng": fingers}, x, 0)
    finger = micrometres(width) / fingers
    size = footprint(entry)

    # gate: poly bar under the channel to one contact, then Metal1 down to its Metal2 track
    if fingers == 2:
        box("GatPoly", x + 0.34, -0.62, x + 0.98, -0.18)
        xg = x + 0.66
    else:
        box("GatPoly", x + 0.255, -0.62, x + 0.555, -0.18)
        xg = x + 0.405
    square("Cont", xg, -0.45, 0.16)
    box("Metal1", xg - 0.13, gate_y(gate) - 0.145, xg + 0.13, -0.32)
    square("Via1", xg, gate_y(gate), 0.19)
    gate_contacts.append((gate, xg))

    # Diffusions: the outer ones rise on Metal2, the middle one on Metal4. Metal2 risers
    # 0.22 um apart coupled source to drain by several fF, and on a P-to-N switch (ra, rb,
    # frst) twice that adds to the differential CR or CH2.
    via_y = finger + 0.25
    strips = [(0.15, outer), (0.66, middle)] + ([(1.17, outer)] if fingers == 2 else [])
    if name in P_TO_N:
        for offset in (0.15, 1.17):
            box("Metal1", x + offset - 0.08, -0.95, x + offset + 0.08, 0.1)
            square("Metal1", x + offset, -0.85, 0.29)
            square("Via1", x + offset, -0.85, 0.19)
        box("Metal2", x + 0.005, -1.0, x + 1.315, -0.7)
        strips = [(1.17, outer), (0.66, middle)] if flipped else strips[:2]
    elif flipped:
        strips = [(size - offset, net) for offset, net in strips]
    for offset, net in strips:
        xs = x + offset
        box("Metal1", xs - 0.08, finger - 0.1, xs + 0.08, via_y)
        square("Metal1", xs, via_y, 0.29)
        square("Via1", xs, via_y, 0.19)
        if net == middle:
            for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
                box(metal, xs - 0.145, via_y - 0.145, xs + 0.145, via_y + 0.355)
                square(via, xs, via_y, 0.19)
            box("Metal4", xs - 0.15, via_y - 0.145, xs + 0.15, track_y(net) + 0.145)
            taps_on_tracks.append((net, xs, "Via3"))
            risers.append((net, xs))
        else:
            box("Metal2", xs - 0.145, via_y - 0.145, xs + 0.145, track_y(net) + 0.145)
            taps_on_tracks.append((net, xs, "Via2"))


def riser_clear(entry, x, flipped):
    """a middle riser must stop short of any array line of another net that comes down past
    its end"""
    if entry[0] == "tap":
        return True
    middle = entry[4][1]
    xm = x + footprint(entry) - 0.66 if flipped and entry[2] == 1 else x + 0.66
    return not any(n in LEVEL and n != middle and abs(xm - xd) < line_width(n) / 2 + 0.4
                   and track_y(n) - 0.5 < track_y(middle) for n, xd in drops)


draw_switch(AXIS_SWITCH, AXIS - 0.66, False)
edge = AXIS - 0.66
for entry, other in ROW:
    size = footprint(entry)
    x = edge - SPACE - size
    # such a switch moves outwards, a few steps at most
    for step in range(16):
        if riser_clear(entry, x, False) and (not isinstance(other, tuple)
                                             or riser_clear(other, mirror(x + size), True)):
            break
        x -= 0.3
    else:
        raise SystemExit(f"csf.py: no place for {entry[0]}'s riser clear of the array lines")
    if entry[0] == "tap":
        draw_tap(x)
        draw_tap(mirror(x + size))
    else:
        draw_switch(entry, x, False)
        if other == "twin":
            name, width, fingers, gate, nets = entry
            other = (TWIN_NAME[name], width, fingers, twin(gate), tuple(twin(n) for n in nets))
        if other is not None:
            draw_switch(other, mirror(x + size), True)
    edge = x

# --- tracks ----------------------------------------------------------------------------
for net, xs, via in taps_on_tracks:
    square(via, xs, track_y(net), 0.19)

for (net, xd), y_top in drops.items():
    if net in LEVEL:
        # a riser of the same net that lands close by: one via, and Metal4 joined across
        near = [xs for n, xs in risers if n == net and abs(xs - xd) < line_width(net) / 2 + 0.15 + 0.21]
        for xs in near:
            box("Metal4", min(xs, xd), track_y(net) - 0.145, max(xs, xd), track_y(net) + 0.145)
        if not any(abs(xs - xd) < 0.41 for xs in near):
            square("Via3", xd, track_y(net), 0.19)
        box("Metal4", xd - line_width(net) / 2, track_y(net) - 0.145, xd + line_width(net) / 2, y_top)
    else:
        # sump, sumn: their lines end above the tracks, labelled there
        y_end = TRACK_Y0 + TRACK_STEP * max(LEVEL.values()) + 0.8
        box("Metal4", xd - LINE_WIDTH / 2, y_end - 0.3, xd + LINE_WIDTH / 2, y_top)
        label("Metal4", net, xd, y_end)

spans = {}
for net in LEVEL:
    xs = [xt for n, xt, _ in taps_on_tracks if n == net] + [xd for n, xd in drops if n == net]
    spans[net] = (min(xs) - TRACK_END, max(xs) + TRACK_END)
    box("Metal3", spans[net][0], track_y(net) - 0.15, spans[net][1], track_y(net) + 0.15)
    # inner nets carry text only: their names reach the extracted netlist for the bench's probes
    x_label = max(xs) if twin(net) != net and net.endswith("n") else min(xs)
    label("Metal3", net, x_label, track_y(net), pin=net in ("in", "vss"))
for net, (x1, x2) in spans.items():
    for other, (x3, x4) in spans.items():
        if net < other and LEVEL[net] == LEVEL[other] and x3 < x2 + 0.21 and x1 < x4 + 0.21:
            raise SystemExit(f"csf.py: the {net} and {other} tracks overlap on level {LEVEL[net]}: "
                             f"{x1:.2f}..{x2:.2f}, {x3:.2f}..{x4:.2f}")

# gate lines: shared ones across the row, lo and ra on P's side, lob and rb on N's
left = min(xg for _, xg in gate_contacts) - 1.0
right = mirror(left)
for gate in GATE_LEVEL:
    xs = [xg for g, xg in gate_contacts if g == gate]
    y = gate_y(gate)
    if twin(gate) == gate:
        box("Metal2", left, y - 0.15, right, y + 0.15)
        label("Metal2", gate, left + 0.2, y)
    elif gate in ("lo", "ra"):
        box("Metal2", left, y - 0.15, max(xs) + 0.3, y + 0.15)
        label("Metal2", gate, left + 0.2, y)
    else:
        box("Metal2", min(xs) - 0.3, y - 0.15, right, y + 0.15)
        label("Metal2", gate, right - 0.2, y)

# vdd: a port of the architecture that no device here uses
y_vdd = gate_y("pd") - GATE_STEP
box("Metal2", left, y_vdd - 0.15, left + 2.0, y_vdd + 0.15)
label("Metal2", "vdd", left + 0.2, y_vdd)

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/csf.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"csf.py: wrote {out} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")
