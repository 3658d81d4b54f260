# ============================================================================
# draw_sense.py  Layout of sense_amp and keeper
# ============================================================================

import pathlib
import sys

import klayout.db as db

from scripts import draw_core
from scripts.draw_core import (ACT_ENCLOSE, CONT, CONT_GATE, ENDCAP, M2_WIDTH, MIN_REGION, NECK_GATE,
                               NWELL_NACT, NWELL_PACT, NWELL_TIE, POLY_ACT, POLY_CONT_ACT, POLY_ENCLOSE,
                               POLY_SPACE, PSD_ENCLOSE, PSD_GATE, PSD_NACT, STUB, TRACK_PITCH, VIA, contacts_across, nm)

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
# tracks below it, each list from the strip outwards. A pair (left, right)
# shares one track, split at the centre. A tie is a row of N taps with its
# VDD rail, for the well of the rows below it.
#
# The input pair is a cross-quad of two strips, the second the mirror of the
# first, so each device's centroid is the cell's centre and the mirror swaps
# the two halves of the latch. IN and REF cross over the second strip only,
# where each takes a whole gate track from its fingers to its column, one
# empty track apart. IN's column passes REF's track to reach its own, so
# REF's column runs on ("past") to the empty track to load both alike. The
# cross-coupled pairs are a block of their own, drawn the same way, at the
# bottom edge where the keeper abuts. The enable inverter sits just under the
# tail switch, so SAE stays inside a few um and SAEB reaches the reset
# devices by one column down the side.
SENSE_STRIPS = [
    {"name": "enable", "type": "n",
     "tokens": ["|", "vss", ("XMN1", "sae"), "saeb", ("XMN1", "sae"), "vss", ("XMN1", "sae"), "saeb",
                ("XMN1", "sae"), "vss", "|"],
     "gates": ["sae"], "diffusions": ["saeb", "vss"], "rails": ["sae"], "balance": ["saeb"]},
    {"name": "tail_tie", "tie": "vdd"},
    {"name": "tail", "type": "p",
     "tokens": ["saeb", ("XMP1", "sae"), "vdd", ("XMP2", "saeb"), "tail", "|", "vdd", ("XMP9", "eqb"), "tail"],
     "gates": [("sae", "eqb"), "saeb"], "diffusions": ["tail", "saeb", "vdd"], "rails": ["vdd"]},
    {"name": "input_a", "type": "p",
     "tokens": ["tail", ("dummy", "tail"), "tail", ("XMP3", "in"), "xd", ("XMP3", "in"), "tail",
                ("XMP4", "ref"), "xdb", ("XMP4", "ref"), "tail", ("dummy", "tail"), "tail"],
     "gates": [("in", "ref")], "diffusions": ["tail", ("xd", "xdb")]},
    {"name": "input_b", "type": "p",
     "tokens": ["tail", ("dummy", "tail"), "tail", ("XMP4", "ref"), "xdb", ("XMP4", "ref"), "tail",
                ("XMP3", "in"), "xd", ("XMP3", "in"), "tail", ("dummy", "tail"), "tail"],
     "gates": ["in", None, "ref"], "diffusions": ["tail", ("xdb", "xd")], "past": {"ref": 1}},
    {"name": "input_twist", "straps": ["xd", "vdd", "xdb"]},
    {"name": "cross", "block": "cross"},
    {"name": "reset", "type": "n",
     "tokens": ["|", "vss", ("XMN6", "saeb"), "d", "|", "xd", ("XMN4", "saeb"), "xdb", "|",
                "db", ("XMN7", "saeb"), "vss", "|"],
     "gates": ["saeb"], "diffusions": [("d", "db"), "vss", ("xd", "xdb")], "balance": ["saeb"]},
]

# The set side (d) is drawn on the left and the reset side (db) as its
# mirror on the right, with the Q driver between them in two fingers.
KEEPER_STRIPS = [
    {"name": "pull_down", "type": "n",
     "tokens": ["|", "qb", ("XMN1", "d"), "vss", ("XMN2", "qhold"), "qb", "|",
                "vss", ("XMN5", "qb"), "q", ("XMN5", "qb"), "vss", "|",
                "qhold", ("XMN4", "qb"), "vss", ("XMN3", "db"), "qhold", "|"],
     "gates": [("d", "db"), None, "qb", None, "qhold"], "diffusions": ["vss", ("qb", "qhold"), "q"]},
    {"name": "pull_up", "type": "p",
     "tokens": ["|", "qb", ("XMP2", "qhold"), "set", ("XMP1", "d"), "vdd", "|",
                "vdd", ("XMP5", "qb"), "q", ("XMP5", "qb"), "vdd", "|",
                "vdd", ("XMP3", "db"), "reset", ("XMP4", "qb"), "qhold", "|"],
     "gates": [("d", "db"), None, "qb", None, "qhold"], "diffusions": ["vdd", ("qb", "qhold"), "q"]},
]

# Metal3 columns, offsets in nm from the cell's centre. A net of a mirror
# pair has one column in each half, joined by a strap; the first column of a
# port runs to the cell's edge. IN and REF have one column each, from the
# top edge to the input pair and no further, over the outer gates of their
# first strip, so their wiring stays short and the tail column runs between
# them. Columns of two nets share an x where they lie in different parts of
# the cell (a VSS or VDD shield above the inputs). The columns that
# pass the cross-coupled block keep outside it, and d and db leave it by
# their own columns 2.4 um apart, at the x of the keeper's.
SENSE_COLUMNS = {"tail": [0],
                 "in":   [-1050],        "ref":  [1050],
                 "d":    [-1200],        "db":   [1200],
                 "xd":   [-2520, 3780],  "xdb":  [2520, -3780],
                 "sae":  [-4200],        "eqb":  [4200],
                 "saeb": [-5880],
                 "vss":  [-4620, 4620, (-2520, "top", "enable"), (2520, "top", "enable")],
                 "vdd":  [-5040, 5040, (-2520, "tail_tie", "tail"), (2520, "tail_tie", "tail")]}

KEEPER_COLUMNS = {"d": [-1200], "db": [1200], "qb": [-2520], "qhold": [2520], "q": [5040],
                  "vss": [-4200, 4200], "vdd": [-4200, 4200]}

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
TAP_BELOW    = 1200                                # source track to the N-well tap under P2
TIE_CLEAR    = PSD_GATE + PSD_NACT                 # tie row's Activ to the PMOS Activ below it
CROSS_DRAIN  = 1200                                # centre to a cross-coupled drain, keeps d and db 2.4 um apart
CROSS_INNER  = 600                                 # centre to the poly drop of a band jog
CROSS_OVER   = 450                                 # P1 to the wires over it, P2 to those under it
TAB_DROP     = 450                                 # lower gates' tab to N2, clear of the N2 drains' Metal1
PORT_PAD     = 400                                 # Metal2 under a port's via, M2.d
POLY_WIDTH   = 130                                 # Gat.a, for tabs and jogs on field
JOG_CLEAR    = 300                                 # jog to the tab under it, more than Gat.b, as they are d and db
SHIELD       = 160                                 # VSS Metal1 between the halves of the block, M1.a
M1_SPACE     = 180                                 # M1.b
POLY_LEAST   = 90000                               # Gat.e, nm2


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
    """{net: (y, side)}: side -1 or 1 for the halves of a shared track, 0 for a whole one; None leaves a track empty."""
    found = {}
    for index, entry in enumerate(entries):
        y = first + index * step
        if entry is None:
            continue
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
        tracks.append((net, top + y, side, xs, spec.get("rails", [])) + (("balance",) if net in spec.get("balance", []) else ()))
    return vias, tracks


# ----------------------------------------------------------------------------
# Cross-coupled block
# ----------------------------------------------------------------------------
class CrossBlock:
    """The two cross-coupled inverters as a cross-quad, y = 0 at the top of P1.

    Each inverter finger is a PMOS and an NMOS on one poly gate, drains
    inwards and sources outwards. The upper pair (P1 over N1) has db on the
    left and d on the right, the lower pair (N2 over P2) the reverse, so each
    device's centroid is the centre. Each side joins its upper drain to the
    lower gate and its upper gate to the lower drain between N1 and N2, the
    first through a Metal1 spine onto a poly tab, the second through a poly
    jog and drop beside that spine. The two halves of db meet over P1 and
    those of d under P2, the only places where d and db wiring crosses the
    centre, and a VSS line down the centre keeps the halves from facing.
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

        # x from the centre: drain, gate, source, end dummy
        self.drain = CROSS_DRAIN
        self.inner = CROSS_INNER
        self.gate = self.drain + CONT // 2 + NECK_GATE
        self.source = self.gate + self.length + NECK_GATE + CONT // 2
        self.end = self.source + REGION_HALF + POLY_ACT
        self.field = nm(0.13)
        self.half_width = self.end + self.field

        # y of the rows and of the wiring between them
        y = {"p1": 0}
        y["p1_low"] = -self.p_region
        y["over"] = CROSS_OVER
        y["n1"] = y["p1_low"] - NWELL_PACT - NWELL_NACT
        y["n1_low"] = y["n1"] - self.n_region
        y["jog"] = y["n1_low"] - POLY_ACT - POLY_WIDTH // 2
        y["tab"] = y["jog"] - POLY_WIDTH // 2 - JOG_CLEAR - HEAD_PAD // 2
        y["vss"] = (y["jog"] + y["tab"]) // 20 * 10
        y["n2"] = y["tab"] - TAB_DROP
        y["drop"] = y["n2"] + HEAD
        y["n2_low"] = y["n2"] - self.n_region
        y["p2"] = y["n2_low"] - NWELL_PACT - NWELL_NACT
        y["p2_low"] = y["p2"] - self.p_region
        y["under"] = y["p2_low"] - CROSS_OVER
        y["vdd"] = y["under"] - TAP_BELOW
        self.y = y
        self.above = CROSS_OVER + HEAD_PAD // 2
        self.below = -y["vdd"] + RAIL_M2 // 2

    def activ_bottom(self):
        return self.y["vdd"] - MIN_REGION // 2

    def rows(self, top):
        y = self.y
        return [("p", top, top + y["p1_low"]), ("n", top + y["n1"], top + y["n1_low"]),
                ("n", top + y["n2"], top + y["n2_low"]), ("p", top + y["p2"], top + y["p2_low"]),
                ("ntap", top + y["vdd"] + MIN_REGION // 2, top + y["vdd"] - MIN_REGION // 2)]

    def row(self, canvas, cx, top, width, region, kind):
        """Activ, contacts and end dummies of one row; returns the contact y of its regions."""
        for side in (-1, 1):
            low, high = sorted([cx + side * self.drain, cx + side * self.source])
            canvas.box("activ", low, top - width, high, top)
            for x in (low, high):
                canvas.box("activ", x - REGION_HALF, top - region, x + REGION_HALF, top)
            # an end dummy of an NMOS row is too short for Gat.e, so it grows downwards
            x = cx + side * (self.end + self.field // 2)
            low = min(top - region - ENDCAP, top + ENDCAP - (-(-POLY_LEAST // self.field) + 9) // 10 * 10)
            canvas.box("poly", x - self.field // 2, low, x + self.field // 2, top + ENDCAP)
        ys = [top - region // 2 + offset for offset in contacts_across(region)]
        for side in (-1, 1):
            for x in (self.drain, self.source):
                for y in ys:
                    canvas.square("cont", cx + side * x, y, CONT)
        if kind == "p":
            half = self.end + self.field + PSD_GATE
            canvas.box("psd", cx - half, top - region - PSD_GATE, cx + half, top + PSD_GATE)
        return ys

    def tab(self, canvas, x_gate, x_contact, y):
        """Poly tab from a gate to a contact at (x_contact, y), with its Metal1 pad."""
        low, high = sorted([x_gate, x_gate + self.length, x_contact])[::2]
        # a pad closer to its gate than Gat.b would leave a notch, so the tab is filled
        gap = min(abs(x_contact - x_gate), abs(x_contact - x_gate - self.length)) - HEAD_PAD // 2
        half = HEAD_PAD // 2 if gap < POLY_SPACE else POLY_WIDTH // 2
        canvas.box("poly", low, y - half, high, y + half)
        canvas.square("poly", x_contact, y, HEAD_PAD)
        canvas.square("cont", x_contact, y, CONT)
        canvas.box("metal1", x_contact - M1_SIDE, y - M1_SIDE, x_contact + M1_SIDE, y + M1_SIDE)

    def draw(self, canvas, cx, top, width):
        y = {name: top + value for name, value in self.y.items()}
        drain, inner, source = self.drain, self.inner, self.source
        p1 = self.row(canvas, cx, y["p1"], self.p_width, self.p_region, "p")
        n1 = self.row(canvas, cx, y["n1"], self.n_width, self.n_region, "n")
        n2 = self.row(canvas, cx, y["n2"], self.n_width, self.n_region, "n")
        p2 = self.row(canvas, cx, y["p2"], self.p_width, self.p_region, "p")

        # gates: upper ones from P1 to their jog, lower ones from their tab through P2
        for side in (-1, 1):
            low, high = sorted([cx + side * self.gate, cx + side * (self.gate + self.length)])
            upper_top = y["over"] if side > 0 else y["p1"] + ENDCAP
            canvas.box("poly", low, y["jog"] - POLY_WIDTH // 2, high, upper_top)
            lower_low = y["under"] if side > 0 else y["p2_low"] - ENDCAP
            canvas.box("poly", low, lower_low, high, y["tab"] + POLY_WIDTH // 2)

        # each side: the upper drain spine onto the lower gate's tab, and the
        # upper gate's jog under it down to the lower drain. The jog stays on
        # poly beside the spine, because Metal1 there would couple d to db.
        for side in (-1, 1):
            gate_x = cx + side * self.gate if side > 0 else cx - self.gate - self.length
            x_drain, x_inner = cx + side * drain, cx + side * inner
            canvas.box("metal1", x_drain - M1_SIDE, y["tab"], x_drain + M1_SIDE, max(p1) + CONT // 2 + 50)
            self.tab(canvas, gate_x, x_drain, y["tab"])
            low, high = sorted([gate_x, gate_x + self.length, x_inner - POLY_WIDTH // 2, x_inner + POLY_WIDTH // 2])[::3]
            canvas.box("poly", low, y["jog"] - POLY_WIDTH // 2, high, y["jog"] + POLY_WIDTH // 2)
            canvas.box("poly", x_inner - POLY_WIDTH // 2, y["drop"], x_inner + POLY_WIDTH // 2, y["jog"])
            canvas.square("poly", x_inner, y["drop"], HEAD_PAD)
            canvas.square("cont", x_inner, y["drop"], CONT)
            canvas.box("metal1", x_inner - M1_SIDE, min(n2) - M1_SIDE, x_inner + M1_SIDE, y["drop"] + M1_SIDE)
            low, high = sorted([x_inner, x_drain])
            canvas.box("metal1", low - M1_SIDE, min(n2) - M1_SIDE, high + M1_SIDE, max(n2) + M1_SIDE)
            canvas.box("metal1", x_drain - M1_SIDE, min(p2) - LANDING, x_drain + M1_SIDE, max(n2))
            # port: the PMOS drain of the lower pair, to a Metal2 pad under the Metal3 column
            canvas.square("via1", x_drain, min(p2), VIA)
            canvas.square("metal2", x_drain, min(p2), PORT_PAD)

        # db over P1: left drain to the right upper gate's tab
        canvas.box("metal1", cx - drain - M1_SIDE, max(p1), cx - drain + M1_SIDE, y["over"])
        canvas.box("metal1", cx - drain - M1_SIDE, y["over"] - M1_SIDE, cx + drain, y["over"] + M1_SIDE)
        self.tab(canvas, cx + self.gate, cx + drain, y["over"])
        # d under P2: left drain to the right lower gate's tab
        canvas.box("metal1", cx - drain - M1_SIDE, y["under"], cx - drain + M1_SIDE, min(p2))
        canvas.box("metal1", cx - drain - M1_SIDE, y["under"] - M1_SIDE, cx + drain, y["under"] + M1_SIDE)
        self.tab(canvas, cx + self.gate, cx + drain, y["under"])

        # sources: PMOS to their tracks over P1 and under P2, NMOS to VSS between N1 and N2
        tracks = []
        for side, upper, lower in [(-1, "xdb", "xd"), (1, "xd", "xdb")]:
            x = cx + side * source
            canvas.box("metal1", x - M1_SIDE, min(p1) - CONT // 2 - 50, x + M1_SIDE, y["over"] + LANDING)
            canvas.via1_on_track(x, y["over"])
            canvas.box("metal1", x - M1_SIDE, y["under"] - LANDING, x + M1_SIDE, max(p2) + CONT // 2 + 50)
            canvas.via1_on_track(x, y["under"])
            canvas.box("metal1", x - M1_SIDE, min(n2) - CONT // 2 - 50, x + M1_SIDE, max(n1) + CONT // 2 + 50)
            tracks += [(upper, y["over"], side, [x], []), (lower, y["under"], side, [x], [])]

        # VSS between the halves, so the two sides' d and db wiring do not face each other
        canvas.box("metal1", cx - SHIELD // 2, y["under"] + M1_SIDE + M1_SPACE, cx + SHIELD // 2,
                   y["over"] - M1_SIDE - M1_SPACE)
        for x in (cx - source, cx, cx + source):
            canvas.via1_on_track(x, y["vss"])
        tracks.append(("vss", y["vss"], 0, [cx - source, cx, cx + source], []))
        tracks += [("d", min(p2), -1, [cx - drain], [], "pad"), ("db", min(p2), 1, [cx + drain], [], "pad")]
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
    # a column given as (offset, first, last) takes vias only from those strips, so
    # that another net can use its x above or below
    limits, plain = {}, {}
    for net, entries in columns.items():
        for entry in entries:
            offset = entry[0] if isinstance(entry, tuple) else entry
            plain.setdefault(net, []).append(offset)
            if isinstance(entry, tuple):
                limits[(net, offset)] = entry[1:]
    columns = plain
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
    tie = None
    for one in built:
        if isinstance(one, dict) and "tie" in one:
            # N Activ above it keeps NW.d from the well, which encloses the tie by NW.e
            tie = y_free - RAIL_M2 // 2
            if previous is not None:
                tie = min(tie, previous[1] + previous[0].activ_bottom() - NWELL_NACT - NWELL_TIE - MIN_REGION // 2 - 100)
            tops.append(tie)
            y_free = tie - RAIL_M2 // 2 - STRIP_SPACE
            continue
        if isinstance(one, dict):
            # a strap band keeps clear of its neighbours, so both straps see the same
            tops.append(y_free - TWIST_SPACE)
            y_free = tops[-1] - (len(one["straps"]) - 1) * TRACK_PITCH - TWIST_SPACE
            continue
        top = y_free - one.above
        if tie is not None:
            top = min(top, tie - MIN_REGION // 2 - TIE_CLEAR)
            tie = None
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

    extent = {"top": (rail_top, rail_y - RAIL_M2 // 2)}
    tracks, straps, past, rows = [], [], {}, [("ntap" if top_rail == "vdd" else "ptap", rail_top, rail_y - MIN_REGION // 2)]
    for one, top in zip(built, tops):
        if isinstance(one, Strip):
            tracks += draw_strip(canvas, one, cx, top, columns)[1]
            # a column running on to one of the strip's gate tracks
            for net, index in one.spec.get("past", {}).items():
                for x in columns[net]:
                    past.setdefault((net, cx + x), []).append(top + HEAD + FIRST_GATE + index * TRACK_PITCH)
            rows.append((one.spec["type"], top, top + one.activ_bottom()))
            extent[one.spec["name"]] = (top + one.above, top - one.below)
        elif isinstance(one, CrossBlock):
            tracks += one.draw(canvas, cx, top, width)
            rows += one.rows(top)
            extent[one.spec["name"]] = (top + one.above, top - one.below)
        elif "tie" in one:
            extent[one["name"]] = (top + RAIL_M2 // 2, top - RAIL_M2 // 2)
            tap(canvas, width, top, "n")
            rows.append(("ntap", top + MIN_REGION // 2, top - MIN_REGION // 2))
            tracks.append((one["tie"], top, 0, [], [one["tie"]]))
        else:
            at = [(net, top - index * TRACK_PITCH) for index, net in enumerate(one["straps"])]
            extent[one["name"]] = (top + LANDING, at[-1][1] - LANDING)
            straps += at
    rows.append(("ntap" if bottom_rail == "vdd" else "ptap", bottom_y + MIN_REGION // 2, bottom))
    extent["bottom"] = (bottom_y + RAIL_M2 // 2, bottom)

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
    for net, y, side, xs, rails, *kind in tracks:
        joined = [cx + x for x in columns.get(net, []) if x * side >= 0]
        if kind == ["pad"]:
            # a block's own Metal2 pad under the column
            for x in joined:
                if x in xs:
                    reach.setdefault((net, x), []).append(y)
            continue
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
            # a balanced track runs as far each way, so mirror columns cross it alike
            if kind == ["balance"]:
                half = max(cx - low, high - cx)
                low, high = cx - half, cx + half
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
            for rail, y in [(top_rail, rail_y), (bottom_rail, bottom_y)]:
                if net == rail:
                    ys.append(y)
            if (net, offset) in limits:
                first, last = limits[(net, offset)]
                ys = [y for y in ys if extent[last][1] <= y <= extent[first][0]]
            for y in ys:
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
            ends = ys + past.get((net, x), [])
            low, high = max(min(ends) - LANDING, bottom), min(max(ends) + LANDING, rail_top)
            canvas.box("metal3", x - M2_WIDTH // 2, low, x + M2_WIDTH // 2, high)
            if number == 0 and (net in ports or net in labels):
                canvas.label("metal3", net, x, high - 300 if edge == rail_top else low + 300)
    rails = {net for _, _, _, _, on_rails, *_ in tracks for net in on_rails}
    for net in ports:
        if net not in columns and net not in (top_rail, bottom_rail) and net not in rails:
            raise ValueError(f"port {net} has no label")
    return canvas


def draw_sense_amp():
    return draw_cell("sense_amp", SENSE_DEVICES, SENSE_STRIPS, SENSE_COLUMNS, SENSE_PORTS,
                     ["tail", "xd", "xdb", "saeb"], "vss", "vss", ["in", "ref", "eqb"], ["d", "db"])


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
