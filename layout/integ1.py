# First integrator layout, drawn from the SG13_dev PCells (klayout -zz -r layout/integ1.py)
import os

import pya

OUTPUT = os.environ.get("INTEG1_GDS", "build/layout/integ1.gds")

# OTA core: total width (um), length (um) and fingers of each device
TAIL = (180, 1.0, 18)
INPUT = (240, 1.0, 24)
SINK = (241.6, 2.0, 16)
NCASCODE = (160, 1.0, 16)
PCASCODE = (200, 1.0, 20)
PSOURCE = (440, 1.0, 40)
BOOST_TAIL = (8, 1.0, 2)
BOOST_PAIR = (10, 1.0, 2)
BOOST_MIRROR = (4, 1.0, 2)
FREF_FOLLOWER = (1, 2.0, 1)
FREF_SINK = (2, 2.0, 1)
LOAD_DIODE = (20, 1.0, 2)
LOAD_SINK = (7.5, 2.0, 2)
CASCODE_BIAS_TOP = (10, 1.0, 2)
CASCODE_BIAS_BOTTOM = (2, 1.25, 1)
CASCODE_BIAS_SINK = (8, 2.0, 2)
UNIT_FINGERS = 2

# Switches: name, width (um), then drain, gate and source on the P side and on the N side
NMOS_SWITCHES = [
    ("cmo", 4.0, "cmap", "PH1", "OUTP", "cman", "PH1", "OUTN"),
    ("cmc", 1.0, "cmbp", "PH1", "cmctl", "cmbn", "PH1", "cmctl"),
    ("cmr", 4.0, "cmap", "PH2", "VCM", "cman", "PH2", "VCM"),
    ("cmb", 1.0, "cmbp", "PH2", "VBN", "cmbn", "PH2", "VBN"),
    ("rp", 8.0, "BP", "YP", "VREFP", "BN", "YP", "VREFN"),
    ("rn", 8.0, "BP", "YN", "VREFN", "BN", "YN", "VREFP"),
    ("tr", 16.0, "tp", "PH1E", "VCMI", "tn", "PH1E", "VCMI"),
    ("ts", 10.0, "tp", "PH2E", "SUMP", "tn", "PH2E", "SUMN"),
    ("gs", 3.0, "gbp", "PH1", "V2P", "gbn", "PH1", "V2N"),
    ("gc", 3.0, "gbp", "PH2", "VCM", "gbn", "PH2", "VCM"),
    ("gr", 0.5, "gtp", "PH1E", "VCMI", "gtn", "PH1E", "VCMI"),
    ("gd", 0.5, "gtp", "GD", "SUMN", "gtn", "GD", "SUMP"),
]
PMOS_SWITCHES = [
    ("cmo", 8.0, "cmap", "PH1B", "OUTP", "cman", "PH1B", "OUTN"),
    ("cmr", 8.0, "cmap", "PH2B", "VCM", "cman", "PH2B", "VCM"),
    ("rp", 16.0, "BP", "YPB", "VREFP", "BN", "YPB", "VREFN"),
    ("rn", 16.0, "BP", "YNB", "VREFN", "BN", "YNB", "VREFP"),
    ("gs", 6.0, "gbp", "PH1B", "V2P", "gbn", "PH1B", "V2N"),
    ("gc", 6.0, "gbp", "PH2B", "VCM", "gbn", "PH2B", "VCM"),
]
SWITCH_L = 0.13

# Capacitors
CS_UNIT = 20.35
CG_UNIT = 1.4
CMFB_HOLD = 20.0
CMFB_SAMPLE = 8.0
CAP_GAP = 6.0

PORTS = ("VDD VSS BP BN VREFP VREFN VCM VCMI VBP VBPC VBNC VBN SUMP SUMN V2P V2N "
         "OUTP_OTA OUTN_OTA OUTP OUTN PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB GD "
         "BGP_BOOST BGN_BOOST BGP BGN").split()
PROBED = ["tail", "foldp", "foldn", "topp", "topn", "cmctl"]
PAIRS = [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("OUTP_OTA", "OUTN_OTA"), ("foldp", "foldn"),
         ("topp", "topn"), ("tp", "tn"), ("BP", "BN"), ("cmap", "cman"), ("cmbp", "cmbn"),
         ("gtp", "gtn"), ("gbp", "gbn"), ("V2P", "V2N"), ("VREFP", "VREFN"), ("BGP", "BGN"),
         ("BGP_BOOST", "BGN_BOOST"), ("bdp", "bdn"), ("btp", "btn")]
MIRROR = {**dict(PAIRS), **{n: p for p, n in PAIRS}}

# Routing pitches
TRACK = 0.3
TRACK_PITCH = 0.7
STUB = 0.26
SPINE = 0.6
SPINE_PITCH = 1.4
UNIT_GAP = 0.6
SEGMENT_GAP = 6.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("integ1")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        declaration = library.layout().pcell_declaration(name)
        pcells[key] = layout.cell(layout.add_pcell_variant(library, declaration.id(), params))
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.29)
    square("Metal2", x, y, 0.29)


def via2(x, y):
    square("Via2", x, y, 0.19)
    square("Metal2", x, y, 0.29)
    square("Metal3", x, y, 0.29)


def via3(x, y):
    square("Via3", x, y, 0.19)
    square("Metal3", x, y, 0.29)
    square("Metal4", x, y, 0.29)


def via4(x, y):
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.29)
    square("Metal5", x, y, 0.29)


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# Device units

class Unit:
    """One PCell instance with the nets of its source/drain strips and its gate."""

    def __init__(self, model, finger, length, fingers, strips, gate):
        # The PCell draws no contacts on a finger that is not a whole number of 10 nm steps
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise RuntimeError(f"integ1: finger width {finger} um is not a multiple of 10 nm from 0.3 um")
        self.model, self.finger, self.length, self.fingers = model, finger, length, fingers
        self.strips, self.gate = strips, gate
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch

    def draw(self, x, y):
        cell = pcell(self.model, w=fmt(self.finger * self.fingers), l=fmt(self.length),
                     ng=str(self.fingers))
        place(cell, x, y)
        pins = []
        for k, net in enumerate(self.strips):
            xs = x + 0.15 + k * self.pitch
            pins.append(("sd", xs, y + self.finger - 0.145, net))

        # gate bar and contact below the active area
        first = x + 0.34
        last = x + 0.34 + (self.fingers - 1) * self.pitch + self.length
        centre = first + self.length / 2
        box("GatPoly", min(first, centre - 0.15), y - 0.58, max(last, centre + 0.15), y - 0.18)
        square("Cont", centre, y - 0.43, 0.16)
        box("Metal1", centre - 0.15, y - 0.61, centre + 0.15, y - 0.25)
        pins.append(("gate", centre, y - 0.43, self.gate))
        return pins


def paired(size, nets_a, nets_b, dummy, model):
    """Units of two matched devices in ABBA order with a dummy at each end."""
    width, length, fingers = size
    per_unit = UNIT_FINGERS if fingers % UNIT_FINGERS == 0 else 1
    finger = width / fingers
    count = fingers // per_unit

    def unit(nets):
        source, drain, gate = nets
        strips = [source if k % 2 == 0 else drain for k in range(per_unit + 1)]
        return Unit(model, finger, length, per_unit, strips, gate)

    units = [unit((dummy, dummy, dummy))]
    for k in range(count):
        first, second = (nets_a, nets_b) if k % 2 == 0 else (nets_b, nets_a)
        units += [unit(first), unit(second)]
    units.append(unit((dummy, dummy, dummy)))
    return units


def fingers(size, nets, model, per_unit=1):
    """A device cut into units of per_unit fingers."""
    width, length, count = size
    source, drain, gate = nets
    if count % per_unit:
        raise RuntimeError(f"integ1: {count} fingers do not split into units of {per_unit}")
    return [Unit(model, width / count, length, per_unit,
                 [source if k % 2 == 0 else drain for k in range(per_unit + 1)], gate)
            for _ in range(count // per_unit)]


def interleaved(first, second):
    """Two lists of units in ABBA order."""
    units = []
    for k, pair in enumerate(zip(first, second)):
        units += list(pair) if k % 2 == 0 else list(pair[::-1])
    return units


def mirror(units):
    """The N-side copy of P-side units, in mirrored order and with partner nets."""
    return [Unit(u.model, u.finger, u.length, u.fingers,
                 [MIRROR.get(n, n) for n in reversed(u.strips)], MIRROR.get(u.gate, u.gate))
            for u in reversed(units)]


def switch_units(table, model):
    """P-side switches left of the axis, N-side ones mirrored to the right."""
    left, right = [], []
    for name, width, pd, pg, ps, nd, ng, ns in table:
        left.append(Unit(model, width, SWITCH_L, 1, [ps, pd], pg))
        right.append(Unit(model, width, SWITCH_L, 1, [nd, ns], ng))
    return left[::-1] + right


# Rows and channels

class Row:
    """Units side by side, in one or more segments that each have their own tap strip
    and, for PMOS, their own n-well."""

    def __init__(self, pmos, *segments):
        self.pmos, self.segments = pmos, segments
        self.units = [u for units, _ in segments for u in units]
        self.tap_nets = [net for _, net in segments]
        self.widths = [sum(u.width for u in units) + UNIT_GAP * (len(units) - 1) for units, _ in segments]
        self.width = sum(self.widths) + SEGMENT_GAP * (len(segments) - 1)
        self.height = max(u.finger for u in self.units)

    def draw(self, y):
        pins = []
        start = -self.width / 2
        for (units, tap_net), width in zip(self.segments, self.widths):
            x, gaps = start, []
            for k, unit in enumerate(units):
                pins += unit.draw(x, y)
                x += unit.width
                if k < len(units) - 1:
                    gaps.append(x + UNIT_GAP / 2)
                x += UNIT_GAP

            # tap strip under the gates, with a via at both ends and in every third gap
            left, right = start - 1.0, start + width + 1.0
            tap = pcell("ntap1" if self.pmos else "ptap1", w=fmt(snap(right - left)), l="1u")
            place(tap, left, y - 2.2)
            for xt in [left + 0.5, right - 0.5] + gaps[1::3]:
                pins.append(("tap", xt, y - 1.7, tap_net))
            if self.pmos:
                box("NWell", left - 0.5, y - 2.7, right + 0.5, y + self.height + 0.5)
                box("pSD", start - 0.18, y - 0.3, start + width + 0.18, y + self.height + 0.3)
            start += width + SEGMENT_GAP
        return pins


def unique(nets):
    return list(dict.fromkeys(nets))


def mirrored(nets):
    """Track order whose reverse is the mirror image, so each P net sees the same
    neighbours as its N partner."""
    nets = unique(nets)
    left = [n for n in nets if n in MIRROR and MIRROR[n] in nets and n < MIRROR[n]]
    partners = set(left) | {MIRROR[n] for n in left}
    middle = [n for n in nets if n not in partners]
    return left + middle + [MIRROR[n] for n in reversed(left)]


# Floorplan of the rows, bottom to top

# Cascode boosters: P side on the left, N side mirrored, the fref follower and the load
# bias generators in the middle
booster_pair = (fingers(BOOST_PAIR, ("btp", "btp", "btp"), "pmos")[:1]
                + interleaved(fingers(BOOST_PAIR, ("btp", "BGP_BOOST", "foldp"), "pmos"),
                              fingers(BOOST_PAIR, ("btp", "bdp", "fref"), "pmos"))
                + fingers(BOOST_PAIR, ("btp", "btp", "btp"), "pmos")[:1])
booster_tail = fingers(BOOST_TAIL, ("VDD", "btp", "VBP"), "pmos", 2)
booster_tails = (booster_tail
                 + fingers(LOAD_DIODE, ("VDD", "vbpl", "vbpl"), "pmos", 2)
                 + fingers(CASCODE_BIAS_TOP, ("pcxl", "vbpcl", "vbpcl"), "pmos", 2)
                 + fingers(CASCODE_BIAS_BOTTOM, ("VDD", "pcxl", "vbpcl"), "pmos")
                 + mirror(booster_tail))
booster_left = (fingers(BOOST_MIRROR, ("VSS", "VSS", "VSS"), "nmos")[:1]
                + interleaved(fingers(BOOST_MIRROR, ("VSS", "BGP_BOOST", "bdp"), "nmos"),
                              fingers(BOOST_MIRROR, ("VSS", "bdp", "bdp"), "nmos")))
booster_nmos = (booster_left
                + fingers(LOAD_SINK, ("VSS", "vbpl", "VBN"), "nmos", 2)
                + fingers(FREF_FOLLOWER, ("fref", "VDD", "VBNC"), "nmos")
                + fingers(FREF_SINK, ("VSS", "fref", "VBN"), "nmos")
                + fingers(CASCODE_BIAS_SINK, ("VSS", "vbpcl", "VBN"), "nmos", 2)
                + mirror(booster_left))

tail_dummy = fingers((TAIL[0] / TAIL[2] * UNIT_FINGERS, TAIL[1], UNIT_FINGERS), ("VDD", "VDD", "VDD"),
                     "pmos", UNIT_FINGERS)

rows = [
    Row(False, (paired(SINK, ("VSS", "foldp", "cmctl"), ("VSS", "foldn", "cmctl"), "VSS", "nmos"), "VSS")),
    Row(False, (paired(NCASCODE, ("foldp", "OUTP_OTA", "BGP"), ("foldn", "OUTN_OTA", "BGN"), "VSS",
                       "nmos"), "VSS")),
    Row(False, (booster_nmos, "VSS")),
    Row(True, (booster_pair, "btp"), (booster_tails, "VDD"), (mirror(booster_pair), "btn")),
    Row(True, (paired(PCASCODE, ("topp", "OUTP_OTA", "vbpcl"), ("topn", "OUTN_OTA", "vbpcl"), "VDD",
                      "pmos"), "VDD")),
    Row(True, (paired(PSOURCE, ("VDD", "topp", "vbpl"), ("VDD", "topn", "vbpl"), "VDD", "pmos"), "VDD")),
    Row(True, (paired(INPUT, ("tail", "foldp", "SUMP"), ("tail", "foldn", "SUMN"), "tail", "pmos"), "tail")),
    Row(True, (tail_dummy + fingers(TAIL, ("VDD", "tail", "VBP"), "pmos", UNIT_FINGERS) + tail_dummy,
               "VDD")),
    Row(False, (switch_units(NMOS_SWITCHES, "nmos"), "VSS")),
    Row(True, (switch_units(PMOS_SWITCHES, "pmos"), "VDD")),
]

# Each row has its gate channel below and its source/drain channel above, one Metal3
# track per net, reached by Metal2 stubs.
tracks = []
y = 0.0
for row in rows:
    gate_nets = mirrored([u.gate for u in row.units] + row.tap_nets)
    sd_nets = mirrored([n for u in row.units for n in u.strips])
    gate_base = y + 0.5
    row_y = gate_base + (len(gate_nets) - 1) * TRACK_PITCH + 3.5
    pins = row.draw(row_y)
    gate_track = {net: row_y - 3.5 - k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    sd_base = row_y + row.height + 1.2
    sd_track = {net: sd_base + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    for kind, x, yp, net in pins:
        target = sd_track[net] if kind == "sd" else gate_track[net]
        box("Metal2", x - STUB / 2, yp, x + STUB / 2, target)
        via1(x, yp)
        via2(x, target)
    for net, yt in list(gate_track.items()) + list(sd_track.items()):
        xs = [x for kind, x, yp, n in pins if n == net and
              ((kind == "sd") == (yt > row_y))]
        tracks.append([net, yt, xs])
    y = sd_base + (len(sd_nets) - 1) * TRACK_PITCH + 1.0
rows_top = y
rows_half_width = max(row.width for row in rows) / 2 + 2.0


# Capacitor arrays

spines = {}


def cap_array(x0, y0, sign, unit, columns, groups, dummies):
    """Unit cmim array with merged plates per group and an optional dummy ring.

    groups: (first row, last row, first column, last column, top net, bottom net,
    tongue direction, top spine x, bottom spine x), in local units of the array.
    """
    pitch = unit + CAP_GAP
    margin = max(0.02, (1.64 - unit) / 2 + 0.02)
    rows_count = max(g[1] for g in groups) + (2 if dummies else 1)
    cell = pcell("cmim", w=fmt(unit), l=fmt(unit))

    def gx(xl):
        return x0 + sign * xl

    def gbox(name, x1, y1, x2, y2):
        box(name, gx(x1), y0 + y1, gx(x2), y0 + y2)

    active = set()
    for first, last, c1, c2, top_net, bottom_net, tongue, top_x, bottom_x in groups:
        for r in range(first, last + 1):
            for c in range(c1, c2 + 1):
                active.add((r, c))
        xa, xb = c1 * pitch, c2 * pitch + unit
        ya, yb = first * pitch, last * pitch + unit
        gbox("Metal5", xa - 0.6, ya - 0.6, xb + 0.6, yb + 0.6)
        gbox("TopMetal1", xa - margin, ya - margin, xb + margin, yb + margin)

        # top plate down to Metal5 beside the group, then to its spine
        edge = ya if tongue < 0 else yb
        yv = edge + tongue * 1.8
        gbox("TopMetal1", top_x - 1.0, edge, top_x + 1.0, edge + tongue * 2.5)
        gbox("Metal5", top_x - 0.6, edge + tongue * 1.2, top_x + 0.6, edge + tongue * 2.4)
        square("TopVia1", gx(top_x), y0 + yv, 0.42)
        via4(gx(top_x), y0 + yv)
        spines.setdefault(top_net, []).append((gx(top_x), y0 + yv))

        # bottom plate straight down to its spine
        for yb4 in (ya - 0.3, yb + 0.3):
            via4(gx(bottom_x), y0 + yb4)
            spines.setdefault(bottom_net, []).append((gx(bottom_x), y0 + yb4))

    for r in range(rows_count):
        for c in range(columns):
            if (r, c) in active or dummies:
                place(cell, gx(c * pitch + (unit if sign < 0 else 0)), y0 + r * pitch)

    if dummies:
        ring = [(r, c) for r in range(rows_count) for c in range(columns) if (r, c) not in active]
        for r, c in ring:
            gbox("Metal5", c * pitch - 0.6, r * pitch - 0.6, c * pitch + unit + 0.6, r * pitch + unit + 0.6)
            gbox("TopMetal1", c * pitch - margin, r * pitch - margin, c * pitch + unit + margin,
                 r * pitch + unit + margin)
            for dr, dc in ((0, 1), (1, 0)):
                if (r + dr, c + dc) in ring:
                    if dc:
                        xa, xb = c * pitch + unit, (c + 1) * pitch
                        ya, yb = r * pitch, r * pitch + unit
                    else:
                        xa, xb = c * pitch, c * pitch + unit
                        ya, yb = r * pitch + unit, (r + 1) * pitch
                    gbox("Metal5", xa - 0.6, ya - 0.6, xb + 0.6, yb + 0.6)
                    gbox("TopMetal1", xa - margin, ya - margin, xb + margin, yb + margin)
                    square("TopVia1", gx((xa + xb) / 2), y0 + (ya + yb) / 2, 0.42)

        # ring to ground through the gap between the first two dummies of the bottom row
        xg = unit + CAP_GAP / 2
        yg = unit / 2
        via4(gx(xg), y0 + yg)
        spines.setdefault("VSS", []).append((gx(xg), y0 + yg))
    return columns * pitch - CAP_GAP, rows_count * pitch - CAP_GAP


array_x = rows_half_width + 4.0
cs_pitch = CS_UNIT + CAP_GAP
for sign, (sum_net, out_net, bottom_net, top_net) in ((-1, ("SUMP", "OUTP", "BP", "tp")),
                                                      (1, ("SUMN", "OUTN", "BN", "tn"))):
    a, b = cs_pitch + 3.0, cs_pitch + 9.0
    c, d = 2 * cs_pitch + 5.0, 2 * cs_pitch + 11.0
    # Cs1 in the two bottom rows and Ci1 above it, with Ci1's top plate taken out at the
    # top: the summing-node spine then runs up from the rows under Ci1 alone and never
    # under Cs1's bottom plate, which would carry the last decision's reference into the
    # next update (7.6 fF with Cs1 in the middle rows)
    cap_array(sign * array_x, 0.0, sign, CS_UNIT, 4, [
        (1, 2, 1, 2, top_net, bottom_net, -1, d, b),
        (3, 8, 1, 2, sum_net, out_net, 1, c, a),
    ], True)
array_height = 10 * cs_pitch - CAP_GAP

# hold and sample CMFB capacitors and Cg above the rows, each with its own spine lanes
column = rows_top + 4.0
cg_pitch = CG_UNIT + CAP_GAP
for sign, (out_net, sample_top, sample_bottom, gtop, gbottom) in (
        (-1, ("OUTP", "cmbp", "cmap", "gtp", "gbp")), (1, ("OUTN", "cmbn", "cman", "gtn", "gbn"))):
    x0 = sign * 3.5
    cap_array(x0, column, sign, CMFB_HOLD, 1,
              [(0, 0, 0, 0, "cmctl", out_net, -1, CMFB_HOLD - 1.5, 1.5)], False)
    y_sample = column + CMFB_HOLD + CAP_GAP
    cap_array(x0 + sign * 2.0, y_sample, sign, CMFB_SAMPLE, 1,
              [(0, 0, 0, 0, sample_top, sample_bottom, -1, 2.5, 1.0)], False)
    y_g = y_sample + CMFB_SAMPLE + CAP_GAP
    cap_array(x0 + sign * 2.0, y_g, sign, CG_UNIT, 4,
              [(1, 2, 1, 2, gtop, gbottom, -1, 2 * cg_pitch + 0.4, cg_pitch + 0.5)], True)
caps_top = max(array_height, y_g + 4 * (CG_UNIT + CAP_GAP))


# Spines: one vertical Metal4 line for each net that leaves its channel

track_by_net = {}
for net, yt, xs in tracks:
    track_by_net.setdefault(net, []).append((yt, xs))

used_x = [x for points in spines.values() for x, _ in points]


def free_x(pair):
    """Next free spine position, mirrored about the axis for a P/N pair."""
    k = 0
    while True:
        k += 1
        xc = snap(k * SPINE_PITCH)
        sides = (-xc, xc) if pair else (-xc,) if k % 2 else (xc,)
        if all(abs(side - u) >= SPINE_PITCH for side in sides for u in used_x):
            used_x.extend(sides)
            return xc


for net, entries in track_by_net.items():
    if len(entries) < 2 or net in spines:
        continue
    partner = MIRROR.get(net)
    if partner in track_by_net and partner not in spines and len(track_by_net[partner]) > 1:
        xc = free_x(True)
        first, second = sorted((net, partner), key=lambda n: n not in dict(PAIRS))
        spines[first] = [(-xc, min(yt for yt, _ in track_by_net[first]))]
        spines[second] = [(xc, min(yt for yt, _ in track_by_net[second]))]
    else:
        spines[net] = [(free_x(False), min(yt for yt, _ in entries))]

for net, points in spines.items():
    entries = track_by_net.get(net, [])
    for xs_spine in sorted(set(x for x, _ in points)):
        ys = [yt for yt, _ in entries] + [yp for xp, yp in points if xp == xs_spine]
        box("Metal4", xs_spine - SPINE / 2, min(ys) - 0.3, xs_spine + SPINE / 2, max(ys) + 0.3)
        for yt, xs in entries:
            via3(xs_spine, yt)
            xs.append(xs_spine)

for net, yt, xs in tracks:
    box("Metal3", min(xs) - 0.3, yt - TRACK / 2, max(xs) + 0.3, yt + TRACK / 2)

spine_lines = sorted((x, net) for net, points in spines.items() for x in set(p[0] for p in points))
for (x1, net1), (x2, net2) in zip(spine_lines, spine_lines[1:]):
    if x2 - x1 < SPINE + 0.21 and net1 != net2:
        raise RuntimeError(f"integ1: spines of {net1} and {net2} are {x2 - x1:.2f} um apart")


# Port and probe labels on Metal3

labelled = set()
for net, yt, xs in tracks:
    if net in labelled or (net not in PORTS and net not in PROBED):
        continue
    labelled.add(net)
    x = min(xs)
    if net in PORTS:
        box("Metal3.pin", x - 0.15, yt - TRACK / 2, x + 0.15, yt + TRACK / 2)
        top.shapes(layer["Metal3.pin"]).insert(pya.DText(net, snap(x), snap(yt)))
    else:
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, snap(x), snap(yt)))

# ports that no device uses get a pin of their own below the rows
unused = [net for net in PORTS if net not in labelled and net not in spines]
for k, net in enumerate(unused):
    x = -rows_half_width + 2.0 * k
    box("Metal3", x - 0.5, -1.3, x + 0.5, -0.7)
    box("Metal3.pin", x - 0.15, -1.15, x + 0.15, -0.85)
    top.shapes(layer["Metal3.pin"]).insert(pya.DText(net, snap(x), -1.0))
    labelled.add(net)
missing = [net for net in PORTS + PROBED if net not in labelled]
if missing:
    raise RuntimeError(f"integ1: no track to label for {missing}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"integ1: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")
