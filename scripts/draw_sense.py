# ============================================================================
# draw_sense.py  Layout of sense_amp and keeper
# ============================================================================

import pathlib
import sys

import klayout.db as db

from scripts import draw_core
from scripts.draw_core import (ACT_ENCLOSE, CONT, CONT_GATE, ENDCAP, M2_WIDTH, MIN_REGION, NECK_GATE,
                               NWELL_NACT, NWELL_PACT, NWELL_TIE, POLY_ACT, POLY_CONT_ACT, POLY_ENCLOSE,
                               PSD_ENCLOSE, PSD_GATE, PSD_NACT, STUB, TRACK_PITCH, VIA, contacts_across, nm)

# ----------------------------------------------------------------------------
# Devices: W and L in um, fingers as drawn
# ----------------------------------------------------------------------------
# name: (type, W, L, fingers, why this many fingers)
SENSE_DEVICES = {
    "XMP1": ("p", 2.0,  0.13, 1, ""),
    "XMN1": ("n", 6.0,  0.13, 4, "fits the pitch at 1.5 um a finger"),
    "XMP2": ("p", 2.0,  0.13, 1, ""),
    "XMP9": ("p", 0.15, 3.0,  1, ""),
    "XMP3": ("p", 8.0,  0.25, 4, "ng=4 of the schematic, two in each strip of the cross-quad"),
    "XMP4": ("p", 8.0,  0.25, 4, "ng=4 of the schematic, two in each strip of the cross-quad"),
    "XMP5": ("p", 1.6,  0.13, 2, "one in each pair of the cross-coupled block"),
    "XMP6": ("p", 1.6,  0.13, 2, "one in each pair of the cross-coupled block"),
    "XMN2": ("n", 0.3,  0.13, 2, "one in each pair of the block, at the kit's least width"),
    "XMN3": ("n", 0.3,  0.13, 2, "one in each pair of the block, at the kit's least width"),
    "XMN4": ("n", 0.3,  0.13, 1, ""),
    "XMN6": ("n", 0.15, 0.13, 1, ""),
    "XMN7": ("n", 0.15, 0.13, 1, ""),
}

KEEPER_DEVICES = {
    "XMP1": ("p", 1.0, 0.13, 1, ""),
    "XMP2": ("p", 1.0, 0.13, 1, ""),
    "XMP3": ("p", 1.0, 0.13, 1, ""),
    "XMP4": ("p", 1.0, 0.13, 1, ""),
    "XMN1": ("n", 1.0, 0.13, 1, ""),
    "XMN2": ("n", 0.5, 0.13, 1, ""),
    "XMN3": ("n", 1.0, 0.13, 1, ""),
    "XMN4": ("n", 0.5, 0.13, 1, ""),
    "XMP5": ("p", 3.0, 0.13, 2, "two fingers either side of q, so the cell stays mirrored"),
    "XMN5": ("n", 1.5, 0.13, 2, "two fingers either side of q, so the cell stays mirrored"),
}

# ----------------------------------------------------------------------------
# Strips, listed from the top of the cell down
# ----------------------------------------------------------------------------
# A strip is one row of Activ. Its tokens are diffusion nets and fingers
# (device, gate net); ("dummy", net) is a finger whose gate and both sides are
# on that net, and "|" a dummy poly line on field, between segments or at the
# ends. Gate nets run on Metal2 tracks above the strip, diffusion nets on
# tracks over and below it, each list from the strip outwards. A pair
# (left, right) shares one track, split at the centre.
#
# The input pair is a cross-quad of two strips, the second the mirror of the
# first, so each device's centroid is the cell's centre and the mirror swaps
# the two halves of the latch. The cross-coupled pairs are a block of their
# own, drawn the same way.
SENSE_STRIPS = [
    {"name": "tail", "type": "p",
     "tokens": ["saeb", ("XMP1", "sae"), "vdd", ("XMP2", "saeb"), "tail", "|", "vdd", ("XMP9", "eqb"), "tail"],
     "gates": ["saeb", "sae", "eqb"], "diffusions": ["vdd", "tail", "saeb"], "rails": ["sae", "eqb"]},
    {"name": "input_a", "type": "p",
     "tokens": ["tail", ("dummy", "tail"), "tail", ("XMP3", "in"), "xd", ("XMP3", "in"), "tail",
                ("XMP4", "ref"), "xdb", ("XMP4", "ref"), "tail", ("dummy", "tail"), "tail"],
     "gates": [("in", "ref")], "diffusions": ["tail", ("xd", "xdb")]},
    {"name": "input_b", "type": "p",
     "tokens": ["tail", ("dummy", "tail"), "tail", ("XMP4", "ref"), "xdb", ("XMP4", "ref"), "tail",
                ("XMP3", "in"), "xd", ("XMP3", "in"), "tail", ("dummy", "tail"), "tail"],
     "gates": [("ref", "in")], "diffusions": ["tail", ("xdb", "xd")]},
    {"name": "input_twist", "straps": ["xd", "in", "ref", "xdb"]},
    {"name": "cross", "block": "cross"},
    {"name": "reset", "type": "n",
     "tokens": ["|", "d", ("XMN6", "saeb"), "vss", "|", "xdb", ("XMN4", "saeb"), "xd", "|",
                "vss", ("XMN7", "saeb"), "db", "|"],
     "gates": ["saeb"], "diffusions": [("d", "db"), "vss", ("xdb", "xd")]},
    {"name": "enable", "type": "n",
     "tokens": ["|", "vss", ("XMN1", "sae"), "saeb", ("XMN1", "sae"), "vss", ("XMN1", "sae"), "saeb",
                ("XMN1", "sae"), "vss", "|"],
     "gates": ["sae"], "diffusions": ["saeb", "vss"]},
]

# The set side (d) is drawn on the left and the reset side (db) as its
# mirror on the right, with the Q driver between them in two fingers.
KEEPER_STRIPS = [
    {"name": "pull_down", "type": "n",
     "tokens": ["|", "qb", ("XMN2", "qhold"), "vss", ("XMN1", "d"), "qb", "|",
                "vss", ("XMN5", "qb"), "q", ("XMN5", "qb"), "vss", "|",
                "qhold", ("XMN3", "db"), "vss", ("XMN4", "qb"), "qhold", "|"],
     "gates": [("d", "db"), "qb", "qhold"], "diffusions": ["vss", ("qb", "qhold"), "q"]},
    {"name": "pull_up", "type": "p",
     "tokens": ["|", "vdd", ("XMP1", "d"), "set", ("XMP2", "qhold"), "qb", "|",
                "vdd", ("XMP5", "qb"), "q", ("XMP5", "qb"), "vdd", "|",
                "qhold", ("XMP4", "qb"), "reset", ("XMP3", "db"), "vdd", "|"],
     "gates": [("d", "db"), "qb", "qhold"], "diffusions": ["vdd", ("qb", "qhold"), "q"]},
]

# Metal3 columns, offsets in nm from the cell's centre. A net of a mirror
# pair has one column in each half, joined by a strap; the first column of a
# port runs to the cell's edge. Columns of two nets share an x where they
# lie in different parts of the cell (in and ref above the cross-coupled
# block, VSS beside and below it).
SENSE_COLUMNS = {"tail": [0],
                 "xd":   [-840, 2520],  "xdb":  [840, -2520],
                 "d":    [-1680],       "db":   [1680],
                 "in":   [-3360, 4200], "ref":  [3360, -4200],
                 "vss":  [-3360, 3360], "vdd":  [-5880, 5880],
                 "saeb": [-5040, 5040], "sae":  [-5460, 5460]}

KEEPER_COLUMNS = {"d": [-1680], "db": [1680], "qb": [-2100, 2940], "qhold": [2100, -2940], "q": [0],
                  "vss": [-3780, 3780], "vdd": [-3780, 3780]}

SENSE_PORTS  = ["in", "ref", "sae", "eqb", "d", "db", "vdd", "vss"]
KEEPER_PORTS = ["d", "db", "q", "vdd", "vss"]

# ----------------------------------------------------------------------------
# Spacings, in nm
# ----------------------------------------------------------------------------
REGION_HALF  = ACT_ENCLOSE + CONT // 2             # Activ beyond a contact column
HEAD         = POLY_CONT_ACT + CONT // 2           # Activ top to the gate contact
HEAD_PAD     = CONT + 2 * POLY_ENCLOSE
FIELD_GAP    = REGION_HALF + POLY_ACT - CONT // 2  # contact to a dummy poly line on field
FIRST_GATE   = 420                                 # gate contact to the first gate track
FIRST_DIFF   = 300                                 # Activ top to the first diffusion track
LANDING      = 155                                 # Metal1 and Metal2 beyond a via's centre
M1_SIDE      = CONT // 2 + 50                      # Metal1 on a contact column, endcaps at the sides (M1.c1)
M1_LEAST     = 360                                 # a contact column this long meets M1.d
TWIST_SPACE  = 1000                                # Metal2 strap of a twist to the tracks beside it
STRIP_SPACE  = 300                                 # Metal1 between two strips' tracks
M2_END       = VIA // 2 + 50                       # Metal2 endcap beyond a via
M2_LEAST     = 800                                 # a track this long meets M2.d
RAIL_M1      = 300                                 # not wide under M1.e
RAIL_M2      = 380                                 # not wide under M2.e
TAP_PITCH    = 1000
EDGE         = 300                                 # Activ of a tap back from the cell's sides, NW.e
TAB_REACH    = 235                                 # gate edge to the contact on its tab
GAP_FIRST    = 350                                 # Activ edge to the first wire beside it
FIELD_CLEAR  = 200                                 # gate tab to the dummy lines of the next row
BAND_STEP    = 350                                 # NMOS row to the first wire of the band
BAND_CROSS   = 500                                 # between the wires of the band's crossing
TAP_BELOW    = 610                                 # source track to the N-well tap under P2
POLY_LEAST   = 90000                               # Gat.e, nm2
PAD_HALF     = 180                                 # Metal1 pad under a via, for M1.d


# ----------------------------------------------------------------------------
# Canvas with Metal3 labels
# ----------------------------------------------------------------------------
class Canvas(draw_core.Canvas):
    def write(self, path):
        texts, self.texts = self.texts, [entry for entry in self.texts if entry[0] != "metal3"]
        for layer, text, x, y in texts:
            if layer == "metal3":
                self.cell.shapes(self.layout.layer(30, 25)).insert(db.Text(text, db.Trans(x, y)))
        super().write(path)

    def via1_on_track(self, x, y):
        self.square("via1", x, y, VIA)
        self.box("metal1", x - STUB // 2, y - LANDING, x + STUB // 2, y + LANDING)

    def via2_on_track(self, x, y):
        self.square("via2", x, y, VIA)


# ----------------------------------------------------------------------------
# Group pitch of the core
# ----------------------------------------------------------------------------
def group_pitch():
    """x distance between neighbouring groups of the drawn core, from its plan."""
    plan = draw_core.Plan()
    starts = sorted({min(one["x0"] for one in plan.columns if one["group"] == group)
                     for group in range(draw_core.rom_image.GROUPS)})
    pitches = {high - low for low, high in zip(starts, starts[1:])}
    if len(pitches) != 1:
        raise ValueError(f"the core's groups are not evenly spaced: {sorted(pitches)}")
    return pitches.pop()


# ----------------------------------------------------------------------------
# One strip
# ----------------------------------------------------------------------------
def check_fingers(devices, strips):
    counted = {}
    for strip in strips:
        if "block" in strip:
            for name in CrossBlock.FINGERS:
                counted[name] = counted.get(name, 0) + 2
        for token in strip.get("tokens", []):
            if isinstance(token, tuple) and token[0] != "dummy":
                kind = devices[token[0]][0]
                if kind != strip["type"]:
                    raise ValueError(f"{token[0]} is {kind}MOS, drawn in the {strip['type']}MOS strip {strip['name']}")
                counted[token[0]] = counted.get(token[0], 0) + 1
    for name, (kind, width, length, fingers, _) in devices.items():
        if counted.get(name) != fingers:
            raise ValueError(f"{name} has {fingers} fingers in the table and {counted.get(name, 0)} drawn")


def tracks_of(entries, first, step):
    """{net: (y, side)}: side -1 or 1 for the halves of a shared track, 0 for a whole one."""
    found = {}
    for index, entry in enumerate(entries):
        y = first + index * step
        if isinstance(entry, tuple):
            found[entry[0]], found[entry[1]] = (y, -1), (y, 1)
        else:
            found[entry] = (y, 0)
    return found


class Strip:
    """Positions of one strip, centred on x = 0 with its Activ top at y = 0."""

    def __init__(self, spec, devices):
        self.spec = spec
        tokens = spec["tokens"]
        self.fingers = []
        size = {}
        for index, token in enumerate(tokens):
            if isinstance(token, tuple):
                if token[0] == "dummy":
                    twin = next(tokens[step] for step in list(range(index + 1, len(tokens))) + list(range(index - 1, -1, -1))
                                if isinstance(tokens[step], tuple) and tokens[step][0] != "dummy")
                    _, width, length, fingers, _ = devices[twin[0]]
                else:
                    _, width, length, fingers, _ = devices[token[0]]
                size[index] = (nm(width / fingers), nm(length))

        def neighbour_width(index):
            return [size[step][0] for step in (index - 1, index + 1) if step in size]

        self.tallest = max(max(MIN_REGION, width) for width, _ in size.values())
        self.diffusions, self.fields = [], []
        x, previous = 0, None
        for index, token in enumerate(tokens):
            if token == "|":
                if previous is None:
                    self.fields.append((x, nm(0.13)))
                    x += nm(0.13) + FIELD_GAP + CONT // 2
                else:
                    length = size.get(index - 2, size.get(index + 2, (0, nm(0.13))))[1]
                    gate = x + CONT // 2 + FIELD_GAP
                    self.fields.append((gate, length))
                    x = gate + length + FIELD_GAP + CONT // 2
                previous = "|"
            elif isinstance(token, tuple):
                width, length = size[index]
                left = self.diffusions[-1]
                gate = left["x"] + CONT // 2 + (CONT_GATE if left["region"] == width else NECK_GATE)
                region = max(MIN_REGION, *neighbour_width(index + 1))
                right = gate + length + (CONT_GATE if region == width else NECK_GATE) + CONT // 2
                self.fingers.append({"device": token[0], "net": token[1], "x": gate, "width": width, "length": length,
                                     "left": left["x"], "right": right, "index": index})
                x = right
                previous = token
            else:
                self.diffusions.append({"net": token, "x": x, "region": max(MIN_REGION, *neighbour_width(index)),
                                        "index": index})
                previous = token

        # centre on x = 0
        left = min([one["x"] - REGION_HALF for one in self.diffusions] + [gate for gate, _ in self.fields])
        right = max([one["x"] + REGION_HALF for one in self.diffusions] + [gate + length for gate, length in self.fields])
        shift = -(left + right) // 2
        for one in self.diffusions:
            one["x"] += shift
        for one in self.fingers:
            one["x"] += shift
            one["left"] += shift
            one["right"] += shift
        self.fields = [(gate + shift, length) for gate, length in self.fields]
        self.half_width = (right - left) // 2

        self.gate_y = tracks_of(spec["gates"], HEAD + FIRST_GATE, TRACK_PITCH)
        self.diff_y = tracks_of(spec["diffusions"], -FIRST_DIFF, -TRACK_PITCH)
        used = {one["net"] for one in self.fingers if one["device"] != "dummy"}
        if used != set(self.gate_y):
            raise ValueError(f"strip {spec['name']}: gate tracks {spec['gates']} for gates on {sorted(used)}")
        # a net on one shared diffusion alone needs no track
        nets = [one["net"] for one in self.diffusions]
        used = {net for net in nets if nets.count(net) > 1 or net in self.gate_y}
        if not used <= set(self.diff_y):
            raise ValueError(f"strip {spec['name']}: diffusion tracks {spec['diffusions']} for {sorted(used)}")
        self.above = max([y for y, _ in self.gate_y.values()], default=HEAD) + LANDING
        self.below = max([-y + LANDING for y, _ in self.diff_y.values()] + [self.tallest + ENDCAP])

    def activ_bottom(self):
        return -self.tallest


def draw_strip(canvas, strip, cx, top, columns):
    """Draws the strip with its Activ top at y = top; returns its vias by net and its tracks."""
    spec = strip.spec
    vias = {}

    # diffusions
    for one in strip.diffusions:
        x, region = cx + one["x"], one["region"]
        canvas.box("activ", x - REGION_HALF, top - region, x + REGION_HALF, top)
        offsets = contacts_across(region)
        ys = [top - region // 2 + offset for offset in offsets]
        for y in ys:
            canvas.square("cont", x, y, CONT)
        low, high = min(ys) - CONT // 2, max(ys) + CONT // 2
        low = min(low, high - M1_LEAST)
        net = one["net"]
        if net in strip.diff_y:
            y = top + strip.diff_y[net][0]
            low = min(low, y - LANDING)
            canvas.via1_on_track(x, y)
            vias.setdefault(net, []).append((x, y))
        one["m1"] = [low, high]

    # fingers
    for one in strip.fingers:
        x, width, length = cx + one["x"], one["width"], one["length"]
        canvas.box("activ", cx + one["left"], top - width, cx + one["right"], top)
        head = top + HEAD
        canvas.box("poly", x, top - width - ENDCAP, x + length, head + HEAD_PAD // 2)
        middle = x + length // 2
        canvas.square("poly", middle, head, HEAD_PAD)
        canvas.square("cont", middle, head, CONT)
        if one["device"] == "dummy":
            # tied to the outer diffusion beside it, which is on the same net
            outer = min(strip.diffusions, key=lambda diffusion: abs(diffusion["x"] - one["x"])
                        if diffusion["index"] in (strip.diffusions[0]["index"], strip.diffusions[-1]["index"]) else 10**9)
            if outer["net"] != one["net"]:
                raise ValueError(f"dummy on {one['net']} beside {outer['net']}")
            x_outer = cx + outer["x"]
            low, high = sorted([middle, x_outer])
            canvas.box("metal1", low - M1_SIDE, head - CONT // 2, high + M1_SIDE, head + CONT // 2)
            outer["m1"][1] = max(outer["m1"][1], head + CONT // 2)
        else:
            y = top + strip.gate_y[one["net"]][0]
            canvas.box("metal1", middle - M1_SIDE, head - CONT // 2, middle + M1_SIDE, y)
            canvas.via1_on_track(middle, y)
            vias.setdefault(one["net"], []).append((middle, y))

    for one in strip.diffusions:
        x = cx + one["x"]
        canvas.box("metal1", x - M1_SIDE, one["m1"][0], x + M1_SIDE, one["m1"][1])

    # dummy poly on field
    for gate, length in strip.fields:
        canvas.box("poly", cx + gate, top - strip.tallest - ENDCAP, cx + gate + length, top + HEAD + HEAD_PAD // 2)

    # implant and tracks
    if spec["type"] == "p":
        canvas.box("psd", cx - strip.half_width - PSD_GATE, top - strip.tallest - PSD_GATE,
                   cx + strip.half_width + PSD_GATE, top + PSD_GATE)
    tracks = []
    for net, (y, side) in list(strip.gate_y.items()) + list(strip.diff_y.items()):
        xs = [x for x, via_y in vias.get(net, []) if via_y == top + y]
        if side and any((x - cx) * side <= 0 for x in xs):
            raise ValueError(f"strip {spec['name']}: {net} has vias on both halves of a shared track")
        tracks.append((net, top + y, side, xs, spec.get("rails", [])))
    return vias, tracks


# ----------------------------------------------------------------------------
# Cross-coupled block
# ----------------------------------------------------------------------------
class CrossBlock:
    """The two cross-coupled inverters as a cross-quad, y = 0 at the top of P1.

    Each inverter finger is a PMOS above its NMOS on one poly gate. The upper
    pair has the d inverter on the left (P1 over N1), the lower pair has it
    on the right (N2 over P2), so each device's centroid is the centre and the
    mirror swaps d and db. In each pair the output that crosses to the far
    gate runs on Metal1 on one side and on Metal2 on the other, and the lower
    pair swaps the layers, so d and db carry the same metal. The d and db
    drains of the two pairs cross once between N1 and N2, where VSS joins
    the NMOS sources.
    """

    FINGERS = ("XMP5", "XMP6", "XMN2", "XMN3")

    def __init__(self, spec, devices):
        # stacked as a PMOS row, which its top row is
        self.spec = {"name": spec["name"], "type": "p"}
        sizes = {name: (nm(devices[name][1] / devices[name][3]), nm(devices[name][2]), devices[name][3])
                 for name in self.FINGERS}
        if sizes["XMP5"] != sizes["XMP6"] or sizes["XMN2"] != sizes["XMN3"]:
            raise ValueError("the cross-coupled pairs must be matched")
        if sizes["XMP5"][2] != 2 or sizes["XMN2"][2] != 2 or sizes["XMP5"][1] != sizes["XMN2"][1]:
            raise ValueError("the block draws two fingers a device, PMOS and NMOS of one length")
        self.p_width, self.length, _ = sizes["XMP5"]
        self.n_width = sizes["XMN2"][0]
        self.p_region = max(MIN_REGION, self.p_width)
        self.n_region = max(MIN_REGION, self.n_width)

        # x from the centre: drain, gate, source, end dummy, gate contact
        field = nm(0.13)
        self.field = field
        self.drain = field // 2 + POLY_ACT + REGION_HALF
        self.gate = self.drain + CONT // 2 + NECK_GATE
        self.source = self.gate + self.length + NECK_GATE + CONT // 2
        self.end = self.source + REGION_HALF + POLY_ACT
        self.tab = self.gate + self.length + TAB_REACH
        self.half_width = self.end + field

        # y of the rows and the wiring between them
        y = {"p1": 0}
        y["p1_low"] = -self.p_region
        y["upper_m1"] = y["p1_low"] - GAP_FIRST
        y["upper_m2"] = y["upper_m1"] - TRACK_PITCH
        y["n1"] = y["upper_m2"] - HEAD_PAD // 2 - FIELD_CLEAR
        y["tap_d"] = y["n1"] - self.n_region - BAND_STEP
        y["cross_d"] = y["tap_d"] - BAND_CROSS
        y["cross_db"] = y["cross_d"] - BAND_CROSS
        y["n2"] = y["cross_db"] - BAND_STEP
        y["lower_m2"] = y["n2"] - self.n_region - GAP_FIRST
        y["lower_m1"] = y["lower_m2"] - TRACK_PITCH
        y["p2"] = y["lower_m1"] - HEAD_PAD // 2 - FIELD_CLEAR
        y["p2_low"] = y["p2"] - self.p_region
        y["track_p2"] = y["p2_low"] - GAP_FIRST
        y["vdd"] = y["track_p2"] - TAP_BELOW
        self.y = y
        self.above = GAP_FIRST + LANDING
        self.below = -y["vdd"] + RAIL_M2 // 2

    def activ_bottom(self):
        return self.y["vdd"] - MIN_REGION // 2

    def rows(self, top):
        y = self.y
        return [("p", top, top + y["p1_low"]), ("n", top + y["n1"], top + y["n1"] - self.n_region),
                ("n", top + y["n2"], top + y["n2"] - self.n_region), ("p", top + y["p2"], top + y["p2_low"]),
                ("ntap", top + y["vdd"] + MIN_REGION // 2, top + y["vdd"] - MIN_REGION // 2)]

    def row(self, canvas, cx, top, width, region, kind):
        """Activ, contacts and dummy lines of one row; returns the contact y of its regions."""
        for side in (-1, 1):
            low, high = sorted([cx + side * self.drain, cx + side * self.source])
            canvas.box("activ", low, top - width, high, top)
            for x in (low, high):
                canvas.box("activ", x - REGION_HALF, top - region, x + REGION_HALF, top)
        # dummy lines run on into the band between N1 and N2, for Gat.e
        reach = max(0, -(-POLY_LEAST // self.field) - region + 9) // 10 * 10
        low, high = top - region - (reach if kind == "n1" else 0), top + (reach if kind == "n2" else 0)
        for x in (-self.end - self.field // 2, 0, self.end + self.field // 2):
            canvas.box("poly", cx + x - self.field // 2, low, cx + x + self.field // 2, high)
        ys = [top - region // 2 + offset for offset in contacts_across(region)]
        for side in (-1, 1):
            for x in (self.drain, self.source):
                for y in ys:
                    canvas.square("cont", cx + side * x, y, CONT)
        if kind in ("p1", "p2"):
            half = self.source + REGION_HALF + PSD_GATE
            canvas.box("psd", cx - half, top - region - PSD_GATE, cx + half, top + PSD_GATE)
        return ys

    def crossing(self, canvas, cx, metal1_y, metal2_y):
        """Gate contacts of one pair. The left drain runs on Metal1 to the right
        gate's tab at metal1_y, the right drain on Metal2 to the left gate's tab
        at metal2_y."""
        edge = self.gate + self.length
        canvas.box("poly", cx + edge, metal1_y - HEAD_PAD // 2, cx + self.tab + HEAD_PAD // 2, metal1_y + HEAD_PAD // 2)
        canvas.box("poly", cx - self.tab - HEAD_PAD // 2, metal2_y - HEAD_PAD // 2, cx - edge, metal2_y + HEAD_PAD // 2)
        canvas.square("cont", cx + self.tab, metal1_y, CONT)
        canvas.square("cont", cx - self.tab, metal2_y, CONT)
        canvas.box("metal1", cx - self.drain - M1_SIDE, metal1_y - M1_SIDE, cx + self.tab + M1_SIDE, metal1_y + M1_SIDE)
        canvas.box("metal2", cx - self.tab - M2_END, metal2_y - M2_WIDTH // 2, cx + self.drain + M2_WIDTH // 2,
                   metal2_y + M2_WIDTH // 2)
        canvas.square("via1", cx - self.tab, metal2_y, VIA)
        canvas.box("metal1", cx - self.tab - M1_SIDE, metal2_y - PAD_HALF, cx - self.tab + M1_SIDE, metal2_y + PAD_HALF)

    def draw(self, canvas, cx, top, width):
        y = {name: top + value for name, value in self.y.items()}
        drain, source = self.drain, self.source
        p1 = self.row(canvas, cx, y["p1"], self.p_width, self.p_region, "p1")
        n1 = self.row(canvas, cx, y["n1"], self.n_width, self.n_region, "n1")
        n2 = self.row(canvas, cx, y["n2"], self.n_width, self.n_region, "n2")
        p2 = self.row(canvas, cx, y["p2"], self.p_width, self.p_region, "p2")

        # gates, each through a PMOS and the NMOS below or above it
        for side in (-1, 1):
            low, high = sorted([cx + side * self.gate, cx + side * (self.gate + self.length)])
            canvas.box("poly", low, y["n1"] - self.n_width - ENDCAP, high, y["p1"] + ENDCAP)
            canvas.box("poly", low, y["p2_low"] - ENDCAP, high, y["n2"] + ENDCAP)

        # upper pair: d on Metal1 from P1 and N1 to the band, db on Metal2
        canvas.box("metal1", cx - drain - M1_SIDE, y["cross_d"] - M1_SIDE, cx - drain + M1_SIDE, max(p1) + CONT // 2)
        canvas.box("metal1", cx + drain - M1_SIDE, min(p1) - LANDING, cx + drain + M1_SIDE, max(p1) + CONT // 2)
        canvas.square("via1", cx + drain, min(p1), VIA)
        canvas.square("via1", cx + drain, n1[0], VIA)
        canvas.box("metal1", cx + drain - M1_SIDE, n1[0] - PAD_HALF, cx + drain + M1_SIDE, n1[0] + PAD_HALF)
        canvas.box("metal2", cx + drain - M2_WIDTH // 2, y["cross_db"] - M2_WIDTH // 2, cx + drain + M2_WIDTH // 2, min(p1) + M2_END)
        self.crossing(canvas, cx, y["upper_m1"], y["upper_m2"])

        # band: d crosses right on Metal1, db left on Metal2
        canvas.square("via1", cx - drain, y["tap_d"], VIA)
        canvas.box("metal1", cx - drain - M1_SIDE, y["cross_d"] - M1_SIDE, cx + drain + M1_SIDE, y["cross_d"] + M1_SIDE)
        canvas.box("metal1", cx + drain - M1_SIDE, n2[0] - PAD_HALF, cx + drain + M1_SIDE, y["cross_d"])
        canvas.square("via1", cx + drain, n2[0], VIA)
        canvas.box("metal2", cx - drain - M2_END, y["cross_db"] - M2_WIDTH // 2, cx + drain + M2_WIDTH // 2, y["cross_db"] + M2_WIDTH // 2)
        canvas.square("via1", cx - drain, y["cross_db"], VIA)
        for side in (-1, 1):
            x = cx + side * source
            canvas.box("metal1", x - M1_SIDE, min(n2) - CONT // 2, x + M1_SIDE, max(n1) + CONT // 2)
            canvas.square("via1", x, y["cross_db"], VIA)

        # lower pair: db on Metal1 from the band through N2 to P2, d on Metal2
        canvas.box("metal1", cx - drain - M1_SIDE, min(p2) - CONT // 2, cx - drain + M1_SIDE, y["cross_db"] + LANDING)
        canvas.box("metal1", cx + drain - M1_SIDE, min(p2) - CONT // 2, cx + drain + M1_SIDE, max(p2) + LANDING)
        canvas.square("via1", cx + drain, max(p2), VIA)
        canvas.box("metal2", cx + drain - M2_WIDTH // 2, max(p2) - M2_END, cx + drain + M2_WIDTH // 2, n2[0] + M2_END)
        self.crossing(canvas, cx, y["lower_m1"], y["lower_m2"])

        # sources to their tracks above P1 and below P2, and the N-well tap
        tracks = []
        for side, upper, lower in [(-1, "xd", "xdb"), (1, "xdb", "xd")]:
            x = cx + side * source
            canvas.box("metal1", x - M1_SIDE, min(p1) - CONT // 2, x + M1_SIDE, y["p1"] + GAP_FIRST + LANDING)
            canvas.via1_on_track(x, y["p1"] + GAP_FIRST)
            canvas.box("metal1", x - M1_SIDE, y["track_p2"] - LANDING, x + M1_SIDE, max(p2) + CONT // 2)
            canvas.via1_on_track(x, y["track_p2"])
            tracks += [(upper, y["p1"] + GAP_FIRST, side, [x], []), (lower, y["track_p2"], side, [x], []),
                       ("vss", y["cross_db"], side, [x], [])]
        tracks += [("d", y["tap_d"], -1, [cx - drain], []), ("db", y["tap_d"], 1, [cx + drain], [])]
        tap(canvas, width, y["vdd"], "n")
        tracks.append(("vdd", y["vdd"], 0, [], ["vdd"]))
        return tracks

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def tap(canvas, width, y, kind):
    """Tap row and its rail along the whole cell, centred on y."""
    half = MIN_REGION // 2
    canvas.box("activ", EDGE, y - half, width - EDGE, y + half)
    if kind == "p":
        canvas.box("psd", EDGE - PSD_ENCLOSE, y - half - PSD_ENCLOSE, width - EDGE + PSD_ENCLOSE, y + half + PSD_ENCLOSE)
    count = (width - 2 * EDGE - MIN_REGION) // TAP_PITCH + 1
    xs = [(EDGE + half + (width - 2 * EDGE - MIN_REGION) * index // count) // 10 * 10 for index in range(count + 1)]
    for x in xs:
        canvas.square("cont", x, y, CONT)
    for low, high in zip(xs, xs[1:]):
        canvas.square("via1", (low + high) // 2, y, VIA)
    canvas.box("metal1", 0, y - RAIL_M1 // 2, width, y + RAIL_M1 // 2)
    canvas.box("metal2", 0, y - RAIL_M2 // 2, width, y + RAIL_M2 // 2)


def draw_cell(name, devices, strips, columns, ports, labels, top_rail, bottom_rail, top_ports, bottom_ports):
    check_fingers(devices, strips)
    width = group_pitch()
    cx = width // 2
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, name)
    built = [Strip(spec, devices) if "tokens" in spec else CrossBlock(spec, devices) if "block" in spec else spec
             for spec in strips]
    widest = max(abs(x) for xs in columns.values() for x in xs) + M2_WIDTH
    for one in built:
        if isinstance(one, (Strip, CrossBlock)):
            widest = max(widest, one.half_width + NWELL_PACT + 100)
    if widest > cx:
        raise ValueError(f"the cell needs {2 * widest} nm, more than the group pitch of {width} nm")

    # rows from the top: tap, strips and straps, tap; an N tap sits NW.e
    # inside the well's edge
    def inset(rail):
        return MIN_REGION // 2 + NWELL_TIE if rail == "vdd" else RAIL_M2 // 2

    rail_top = 0
    rail_y = -inset(top_rail)
    tops, previous = [], None
    y_free = rail_y - RAIL_M2 // 2 - STRIP_SPACE
    for one in built:
        if isinstance(one, dict):
            # a strap band keeps clear of its neighbours, so both straps see the same
            tops.append(y_free - TWIST_SPACE)
            y_free = tops[-1] - (len(one["straps"]) - 1) * TRACK_PITCH - TWIST_SPACE
            continue
        top = y_free - one.above
        if previous is not None and previous[0].spec["type"] != one.spec["type"]:
            # Activ on either side of the well's edge
            top = min(top, previous[1] + previous[0].activ_bottom() - NWELL_PACT - NWELL_NACT - 100)
        if previous is None:
            gap = PSD_GATE + PSD_NACT if one.spec["type"] == "p" else NWELL_NACT + NWELL_TIE
            top = min(top, rail_y - MIN_REGION // 2 - gap - 400)
        tops.append(top)
        y_free = top - one.below - STRIP_SPACE
        previous = (one, top)
    last, last_top = previous
    bottom_y = min(y_free - RAIL_M2 // 2, last_top + last.activ_bottom() - (PSD_GATE + PSD_NACT + 400) - MIN_REGION // 2)
    bottom = bottom_y - inset(bottom_rail)

    tap(canvas, width, rail_y, "n" if top_rail == "vdd" else "p")
    tap(canvas, width, bottom_y, "n" if bottom_rail == "vdd" else "p")
    canvas.label("metal1", top_rail, cx, rail_y)
    canvas.label("metal1", bottom_rail, cx, bottom_y)

    tracks, straps, rows = [], [], [("ntap" if top_rail == "vdd" else "ptap", rail_top, rail_y - MIN_REGION // 2)]
    for one, top in zip(built, tops):
        if isinstance(one, Strip):
            tracks += draw_strip(canvas, one, cx, top, columns)[1]
            rows.append((one.spec["type"], top, top + one.activ_bottom()))
        elif isinstance(one, CrossBlock):
            tracks += one.draw(canvas, cx, top, width)
            rows += one.rows(top)
        else:
            straps += [(net, top - index * TRACK_PITCH) for index, net in enumerate(one["straps"])]
    rows.append(("ntap" if bottom_rail == "vdd" else "ptap", bottom_y + MIN_REGION // 2, bottom))

    # N-well over each run of PMOS rows and N taps; a tap row at the cell's
    # edge takes the well to the edge
    run = []
    for kind, high, low in rows + [("end", 0, 0)]:
        if kind in ("p", "ntap"):
            run.append((kind, high, low))
            continue
        if run:
            first, last = run[0], run[-1]
            well_high = rail_top if first[1] == rail_top else first[1] + (NWELL_PACT if first[0] == "p" else NWELL_TIE)
            well_low = bottom if last[2] == bottom else last[2] - (NWELL_PACT if last[0] == "p" else NWELL_TIE)
            canvas.box("nwell", 0, well_low, width, well_high)
        run = []

    # Metal2 tracks to the columns on their side, rails along the whole cell
    reach = {}
    for net, y, side, xs, rails in tracks:
        joined = [cx + x for x in columns.get(net, []) if x * side >= 0]
        if net in rails:
            low, high = 0, width
        else:
            if not xs + joined:
                raise ValueError(f"track {net} joins nothing")
            low, high = min(xs + joined) - M2_END, max(xs + joined) + M2_END
            # a short track grows away from the centre, where its mate may lie
            if high - low < M2_LEAST:
                if side < 0:
                    low = high - M2_LEAST
                elif side > 0:
                    high = low + M2_LEAST
                else:
                    middle = (low + high) // 20 * 10
                    low, high = middle - M2_LEAST // 2, middle + M2_LEAST // 2
        canvas.box("metal2", low, y - M2_WIDTH // 2, high, y + M2_WIDTH // 2)
        for x in joined:
            reach.setdefault((net, x), []).append(y)
        if net in rails:
            canvas.label("metal2", net, low + 300, y)
    for net, y in straps:
        joined = [cx + x for x in columns[net]]
        canvas.box("metal2", min(joined) - LANDING, y - M2_WIDTH // 2, max(joined) + LANDING, y + M2_WIDTH // 2)
        for x in joined:
            reach.setdefault((net, x), []).append(y)

    # Metal3 columns; a port's first column runs to the cell's edge
    for net, offsets in columns.items():
        for number, offset in enumerate(offsets):
            x = cx + offset
            ys = list(reach.get((net, x), []))
            for y in ys:
                canvas.via2_on_track(x, y)
            for rail, y in [(top_rail, rail_y), (bottom_rail, bottom_y)]:
                if net == rail:
                    ys.append(y)
                    canvas.via2_on_track(x, y)
            edge = None
            if number == 0 and net in top_ports:
                edge = rail_top
                ys.append(rail_top - LANDING)
            if number == 0 and net in bottom_ports:
                edge = bottom
                ys.append(bottom + LANDING)
            if len(ys) < 2:
                raise ValueError(f"column {net} at {offset} joins nothing")
            low, high = max(min(ys) - LANDING, bottom), min(max(ys) + LANDING, rail_top)
            canvas.box("metal3", x - M2_WIDTH // 2, low, x + M2_WIDTH // 2, high)
            if number == 0 and (net in ports or net in labels):
                canvas.label("metal3", net, x, high - 300 if edge == rail_top else low + 300)
    rails = {net for *_, on_rails in tracks for net in on_rails}
    for net in ports:
        if net not in columns and net not in (top_rail, bottom_rail) and net not in rails:
            raise ValueError(f"port {net} has no label")
    return canvas


def draw_sense_amp():
    return draw_cell("sense_amp", SENSE_DEVICES, SENSE_STRIPS, SENSE_COLUMNS, SENSE_PORTS,
                     ["tail", "xd", "xdb", "saeb"], "vdd", "vss", ["in", "ref"], ["d", "db"])


def draw_keeper():
    return draw_cell("keeper", KEEPER_DEVICES, KEEPER_STRIPS, KEEPER_COLUMNS, KEEPER_PORTS,
                     ["qb", "qhold"], "vss", "vdd", ["d", "db"], ["q"])


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    out = pathlib.Path(arguments[0] if arguments else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in [("sense_amp", draw_sense_amp), ("keeper", draw_keeper)]:
        canvas = draw()
        canvas.write(out / f"{name}.gds")
        box = canvas.cell.bbox()
        print(f"{out / (name + '.gds')}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
