# ============================================================================
# draw_core.py  Layout of rom_core and rom_core_weak
# ============================================================================

import pathlib
import sys

import klayout.db as db

from scripts import rom_image

# ----------------------------------------------------------------------------
# Layers and rules, in nm
# ----------------------------------------------------------------------------
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0),
          "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "via2": (29, 0), "metal3": (30, 0)}
TEXTS  = {"metal1": (8, 25), "metal2": (10, 25)}

CONT          = 160
CONT_PITCH    = 340
ACT_ENCLOSE   = 70      # Cnt.c
ACT_SPACE     = 210     # Act.b
CONT_GATE     = 110     # Cnt.f
NECK_GATE     = 140     # contact to gate where Activ narrows towards the gate
POLY_ACT      = 70      # Gat.d
POLY_SPACE    = 180     # Gat.b
ENDCAP        = 180     # Gat.c
POLY_CONT_ACT = 140     # Cnt.e
POLY_ENCLOSE  = 70      # Cnt.d
MIN_REGION    = CONT + 2 * ACT_ENCLOSE
SHARED_STRIP  = 2 * (ACT_ENCLOSE + CONT) + ACT_SPACE
PAD           = 310     # M1.d, and Via1 endcaps
M1_SPACE      = 180     # M1.b
STUB          = 220
VIA           = 190
M2_WIDTH      = 200
TRACK_PITCH   = 420
SPINE         = 200
PSD_ENCLOSE   = 30      # pSD.c1
PSD_NACT      = 180     # pSD.d
PSD_GATE      = 300     # pSD.i
PSD_PACT_NW   = 180     # pSD.c
NWELL_PACT    = 310     # NW.c
NWELL_NACT    = 310     # NW.d
NWELL_TIE     = 240     # NW.e
SWITCH_DRAIN  = 300     # drain contact to gate, clears the rbl bar
SWITCH_INSET  = 200
EQ_OFFSET     = 260     # contact to gate, so three stubs fit side by side
TIE_PITCH     = 1000
GROUP_GAP     = 600     # room for the VSS shield between two groups' edge bitlines


def nm(microns):
    return int(round(microns * 1000))


def size(kind):
    width, length, _ = rom_image.CORE_DEVICES[kind]
    return nm(width), nm(length)


def contacts_across(width):
    count = max(1, (width - 2 * ACT_ENCLOSE + CONT_PITCH - CONT) // CONT_PITCH)
    span = count * CONT_PITCH - (CONT_PITCH - CONT)
    start = -span // 2
    return [start + index * CONT_PITCH + CONT // 2 for index in range(count)]


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.regions[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def contact(self, x, y, pad=True):
        self.square("cont", x, y, CONT)
        if pad:
            self.square("metal1", x, y, PAD)

    def via1(self, x, y, along="y"):
        """Via1 on a Metal1 stub along y, into Metal2 running along the given axis."""
        self.square("via1", x, y, VIA)
        self.box("metal1", x - STUB // 2, y - PAD // 2, x + STUB // 2, y + PAD // 2)
        if along == "y":
            self.box("metal2", x - M2_WIDTH // 2, y - VIA // 2 - 50, x + M2_WIDTH // 2, y + VIA // 2 + 50)
        else:
            self.box("metal2", x - VIA // 2 - 50, y - M2_WIDTH // 2, x + VIA // 2 + 50, y + M2_WIDTH // 2)

    def via2(self, x, y):
        self.square("via2", x, y, VIA)
        self.square("metal2", x, y, 400)
        self.square("metal3", x, y, 400)

    def poly_pad(self, x, y, name):
        self.square("poly", x, y, CONT + 2 * POLY_ENCLOSE)
        self.contact(x, y)
        self.label("metal1", name, x, y)

    def write(self, path):
        for layer, region in self.regions.items():
            index = self.layout.layer(*LAYERS[layer])
            self.cell.shapes(index).insert(region.merged())
        for layer, text, x, y in self.texts:
            self.cell.shapes(self.layout.layer(*TEXTS[layer])).insert(db.Text(text, db.Trans(x, y)))
        self.layout.write(str(path))


def activ_column(canvas, x, pieces):
    """Activ along y from (y0, y1, width) pieces in order, with any gap filled at the narrower width."""
    for index, (low, high, width) in enumerate(pieces):
        canvas.box("activ", x - width // 2, low, x + width - width // 2, high)
        if index and low > pieces[index - 1][1]:
            narrow = min(width, pieces[index - 1][2])
            canvas.box("activ", x - narrow // 2, pieces[index - 1][1], x + narrow - narrow // 2, low)


def gate_gap(region, width):
    """Contact to gate: Cnt.f where the Activ keeps its width, more where it narrows (Gat.d)."""
    return CONT_GATE if width == region else NECK_GATE


def region_of(*widths):
    return max(MIN_REGION, *widths)


def reference_switches(half_x0, width):
    """x of the reference switch's gate tab, the switch and its three dummies, from the half column's left edge."""
    tab_x = half_x0 + ACT_ENCLOSE + CONT // 2 + STUB + 200
    x_on = tab_x + width // 2 + POLY_CONT_ACT + CONT // 2
    reach = width // 2 + ENDCAP
    x_off = [x_on + 2 * reach + POLY_SPACE + index * (width + ACT_SPACE) for index in range(3)]
    return tab_x, x_on, x_off


def quarter_reach(half_x0, switch_width, equalize_length):
    """Least right edge of the quarter column, from the reference switches beneath it.

    The Via1 stubs on its VSS line keep M1.b from the equalizer's sense
    input drop, and the next data column's switch gate keeps Gat.b from the
    last dummy's gate tab."""
    x_off = reference_switches(half_x0, switch_width)[2]
    contact_x = equalize_length // 2 + EQ_OFFSET + CONT // 2
    in_drop = x_off[1] + 2 * contact_x + STUB // 2
    by_metal = in_drop + M1_SPACE + STUB // 2 + ACT_ENCLOSE + CONT // 2
    tab_far = x_off[-1] + switch_width // 2 + POLY_CONT_ACT + CONT + POLY_ENCLOSE
    by_poly = tab_far + POLY_SPACE + ENDCAP - SWITCH_INSET - ACT_SPACE
    return max(by_metal, by_poly)


def contact_row(canvas, x, y, region):
    """Contacts across a region along x, under Metal1 with its endcaps above and below."""
    offsets = contacts_across(region)
    for offset in offsets:
        canvas.contact(x + offset, y, pad=False)
    canvas.box("metal1", x + offsets[0] - CONT // 2, y - CONT // 2 - 50, x + offsets[-1] + CONT // 2, y + CONT // 2 + 50)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
class Plan:
    """Positions shared by both cores, from the device table."""

    def __init__(self):
        self.cell = size("cell")
        self.half = size("half")
        self.quarter = size("quarter")
        self.weak = (nm(rom_image.WEAK_WIDTH), self.cell[1])
        widest = max(MIN_REGION, self.cell[0], self.weak[0], self.half[0])

        # row band: fingers hang from the wordline spine, the quarter leg's gate
        # is contacted above its own channel and strapped to wlt on Metal2
        self.activ_y = 2 * ENDCAP
        self.wlt_y = self.activ_y + self.quarter[0] + POLY_CONT_ACT + CONT // 2
        quarter_top = self.wlt_y + CONT // 2 + POLY_ENCLOSE
        self.spine_y = max(self.activ_y + widest + POLY_ACT, quarter_top + POLY_SPACE)
        self.pitch = self.spine_y + SPINE

        # columns of one group: (kind, column, left net, right net)
        order = [("data", 0, "bl", "vss"), ("data", 1, "vss", "bl"), ("half", None, "vss", "rbl"),
                 ("quarter", None, "rbl", "vss"), ("data", 2, "bl", "vss"), ("data", 3, "vss", "bl")]
        self.columns, self.shields, x = [], [], 0
        for group in range(rom_image.GROUPS):
            if group:
                # the edge bitlines of two groups face each other here
                x += GROUP_GAP
                self.shields.append(x - (GROUP_GAP + ACT_SPACE) // 2)
            for kind, column, left, right in order:
                length = self.quarter[1] if kind == "quarter" else self.half[1] if kind == "half" else self.cell[1]
                span = 2 * (ACT_ENCLOSE + CONT + NECK_GATE) + length

                # A short quarter leg would pull its VSS line and the next
                # data column onto the reference switches beneath, so its
                # drain side grows to keep them clear.
                drain = 0
                if kind == "half":
                    half_x0 = x
                if kind == "quarter":
                    drain = max(0, quarter_reach(half_x0, size("switch")[0], size("equalize")[1]) - (x + span))
                self.columns.append({"group": group, "kind": kind, "column": column, "left": left, "right": right,
                                     "x0": x, "x1": x + span + drain, "gate": x + ACT_ENCLOSE + CONT + NECK_GATE + drain,
                                     "length": length})
                x += span + drain + ACT_SPACE
        self.width = x - ACT_SPACE
        self.top = rom_image.ROWS * self.pitch

    def bitlines(self):
        """(net, contact x, the column's outer edge, direction inwards) of every bitline."""
        found = []
        for group in range(rom_image.GROUPS):
            columns = [one for one in self.columns if one["group"] == group]
            for one in columns:
                if one["kind"] != "data":
                    continue
                net = f"bl{group}_{one['column']}"
                if one["left"] == "bl":
                    found.append((net, one["x0"] + ACT_ENCLOSE + CONT // 2, one["x0"], 1))
                else:
                    found.append((net, one["x1"] - ACT_ENCLOSE - CONT // 2, one["x1"], -1))
            half = next(one for one in columns if one["kind"] == "half")
            quarter = next(one for one in columns if one["kind"] == "quarter")
            centre = (half["x1"] + quarter["x0"]) // 2
            found.append((f"rbl{group}", centre, None, 1))
        return found


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def draw_cell(canvas, plan, column, band, width, left_contact, right_contact):
    ya = band + plan.activ_y
    gate, length = column["gate"], column["length"]
    region = max(MIN_REGION, width)
    if width >= MIN_REGION:
        canvas.box("activ", column["x0"], ya, column["x1"], ya + width)
    else:
        canvas.box("activ", gate - POLY_ACT, ya, gate + length + POLY_ACT, ya + width)
        canvas.box("activ", column["x0"], ya, gate - POLY_ACT, ya + region)
        canvas.box("activ", gate + length + POLY_ACT, ya, column["x1"], ya + region)
    for offset in contacts_across(region):
        y = ya + region // 2 + offset
        if left_contact:
            canvas.contact(column["x0"] + ACT_ENCLOSE + CONT // 2, y, pad=False)
        if right_contact:
            canvas.contact(column["x1"] - ACT_ENCLOSE - CONT // 2, y, pad=False)

    if column["kind"] == "quarter":
        top = band + plan.wlt_y + CONT // 2 + POLY_ENCLOSE
        canvas.box("poly", gate, ya - ENDCAP, gate + length, top)
        middle = gate + length // 2
        canvas.contact(middle, band + plan.wlt_y)
        canvas.via1(middle, band + plan.wlt_y)
    else:
        canvas.box("poly", gate, ya - ENDCAP, gate + length, band + plan.pitch)


def draw_array(canvas, plan, image, weak):
    left, right = -950, plan.width + 200
    for row in range(rom_image.ROWS):
        band = row * plan.pitch
        canvas.box("poly", left, band + plan.spine_y, right, band + plan.pitch)
        canvas.poly_pad(-800, band + plan.spine_y + SPINE // 2, f"wl{row}")
        canvas.box("metal2", -1000, band + plan.wlt_y - M2_WIDTH // 2, plan.width, band + plan.wlt_y + M2_WIDTH // 2)
        canvas.label("metal2", f"wlt{row}", -900, band + plan.wlt_y)
        for column in plan.columns:
            group = column["group"]
            if column["kind"] == "data":
                bit = (image[row * rom_image.COLUMNS + column["column"]] >> group) & 1
                width = plan.weak[0] if weak == (group, column["column"], row) else plan.cell[0]
                source_left = column["left"] == "vss"
                draw_cell(canvas, plan, column, band, width, not source_left or bit, source_left or bit)
            elif column["kind"] == "half":
                draw_cell(canvas, plan, column, band, plan.half[0], True, True)
            else:
                draw_cell(canvas, plan, column, band, plan.quarter[0], True, True)


# ----------------------------------------------------------------------------
# Precharge and bleeders above the array
# ----------------------------------------------------------------------------
# The rows keep the place of the discharge devices that stood between the
# tie rail and the followers, so the bleeders and the rails above did not
# move when DIS was removed. The strip stays empty until the core is
# compacted.
DISCHARGE_PLACE = (0.30, 0.13)


def draw_precharge(canvas, plan, vss_lines):
    w_pre, l_pre = size("precharge")
    w_dis, l_dis = (nm(value) for value in DISCHARGE_PLACE)
    w_bleed, l_bleed = size("bleed")
    w_switch, l_switch = size("bleed_gate")
    top = plan.top
    if l_switch != l_pre:
        raise ValueError("the bleed switch is gated by the PRE line, so its length must equal the follower's")

    # substrate tie row; its rail also takes the bleed switch sources
    via_y = top + 250
    tie = (top + 650, top + 950)
    canvas.box("activ", -300, tie[0], plan.width + 300, tie[1])
    canvas.box("psd", -300 - PSD_ENCLOSE, tie[0] - PSD_ENCLOSE, plan.width + 300 + PSD_ENCLOSE, tie[1] + PSD_ENCLOSE)
    for x in tie_contacts(plan):
        canvas.contact(x, (tie[0] + tie[1]) // 2, pad=False)
    bottom = tie[1] + PSD_ENCLOSE + PSD_NACT

    # the follower's source is the bitline contact; PRE also gates the bleed switch
    low_region = region_of(w_dis)
    middle_region = region_of(w_dis, w_pre)
    top_region = region_of(w_pre)
    switch_region = region_of(w_switch)
    drain_region = region_of(w_bleed)
    source = bottom + ACT_ENCLOSE + CONT // 2
    dis = source + CONT // 2 + gate_gap(low_region, w_dis)
    dis = (dis, dis + l_dis)
    middle = dis[1] + gate_gap(middle_region, w_dis) + CONT // 2
    switch_bottom = dis[1] + POLY_ACT
    switch_source = switch_bottom + ACT_ENCLOSE + CONT // 2
    pre = max(middle + CONT // 2 + gate_gap(middle_region, w_pre),
              switch_source + CONT // 2 + gate_gap(switch_region, w_switch))
    pre = (pre, pre + l_pre)
    vdd = pre[1] + gate_gap(top_region, w_pre) + CONT // 2
    diode = (pre[1] + 250, pre[1] + 250 + l_bleed)
    drain = diode[1] + gate_gap(drain_region, w_bleed) + CONT // 2
    rail_top = source + CONT // 2 + 50
    wide = max(low_region, middle_region, top_region)
    narrow = max(switch_region, drain_region)

    canvas.box("metal1", -300, tie[0] - PSD_ENCLOSE, plan.width + 300, rail_top)
    canvas.label("metal1", "vss", 0, (tie[0] + tie[1]) // 2)
    for x0, x1 in vss_lines:
        canvas.box("metal1", x0, 0, x1, tie[1])

    for net, x_contact, outer, inward in plan.bitlines():
        first = x_contact if outer is None else outer + inward * (wide // 2)
        second = first + inward * (wide // 2 + ACT_SPACE + 40 + narrow // 2)
        span = ACT_ENCLOSE + CONT // 2
        activ_column(canvas, first, [(middle - span, middle + span, middle_region), (pre[0] - POLY_ACT, pre[1] + POLY_ACT, w_pre),
                                     (vdd - span, vdd + span, top_region)])
        activ_column(canvas, second, [(switch_bottom, switch_source + span, switch_region),
                                      (pre[0] - POLY_ACT, pre[1] + POLY_ACT, w_switch),
                                      (diode[0] - POLY_ACT, diode[1] + POLY_ACT, w_bleed), (drain - span, drain + span, drain_region)])
        for y, region in [(middle, middle_region), (vdd, top_region)]:
            contact_row(canvas, first, y, region)
        for y, region in [(switch_source, switch_region), (drain, drain_region)]:
            contact_row(canvas, second, y, region)

        # bitline contact, and the bleed switch source down to the rail
        reach = contacts_across(middle_region)[-1] + CONT // 2 + 50
        x_left, x_right = sorted([x_contact - inward * (PAD // 2), first + inward * reach])
        x_right = max(x_right, x_left + PAD)
        canvas.box("metal1", x_left, middle - PAD // 2, x_right, middle + PAD // 2)
        canvas.via1(x_contact, middle)
        canvas.box("metal1", second - PAD // 2, rail_top - 50, second + PAD // 2, switch_source + CONT // 2 + 50)

        # diode gate: a poly tab beside the channel, tied to the drain above it
        canvas.box("poly", second - w_bleed // 2 - ENDCAP, diode[0], second + w_bleed // 2 + ENDCAP, diode[1])
        tab_x = second - inward * (w_bleed // 2 + POLY_CONT_ACT + CONT // 2)
        canvas.box("poly", second - inward * (w_bleed // 2), diode[1] - 370, tab_x - inward * (CONT // 2 + POLY_ENCLOSE), diode[1] - POLY_ACT)
        canvas.contact(tab_x, diode[1] - 220, pad=False)
        x_left, x_right = sorted([x_contact - inward * (PAD // 2), second + inward * (PAD // 2)])
        canvas.box("metal1", x_left, drain - PAD // 2, x_right, drain + PAD // 2)
        canvas.box("metal1", tab_x - CONT // 2, diode[1] - 350, tab_x + CONT // 2, drain)
        canvas.via1(x_contact, drain)
        canvas.box("metal2", x_contact - M2_WIDTH // 2, via_y, x_contact + M2_WIDTH // 2, drain)
        canvas.via1(x_contact, via_y)

    canvas.box("poly", -950, pre[0], plan.width + 200, pre[1])
    canvas.poly_pad(-800, (pre[0] + pre[1]) // 2, "pre")
    rail = (vdd - CONT // 2 - 50, vdd - CONT // 2 - 50 + 300)
    canvas.box("metal1", -300, rail[0], plan.width + 1300, rail[1])
    canvas.label("metal1", "vdd", 0, (rail[0] + rail[1]) // 2)
    return (rail[0] + rail[1]) // 2


# ----------------------------------------------------------------------------
# Column mux, reference switches, equalizers
# ----------------------------------------------------------------------------
# in and ref each lie between two VSS shields, so both see the same wiring
TRACKS = ["vdd", "vss", "cs0", "cs1", "cs2", "cs3", "vss_ref", "ref", "vss_mid", "in", "vss_low", "eq", "eqb"]
SHIELDS = [name for name in TRACKS if name.startswith("vss")]


def vertical_switch(canvas, x, top, width, length, inward, tab=True):
    """NMOS with its drain at top and its gate tab on the inward side: (drain y, gate centre, tab x, source y)."""
    region = region_of(width)
    drain = top - ACT_ENCLOSE - CONT // 2
    gate_high = drain - CONT // 2 - SWITCH_DRAIN
    gate_low = gate_high - length
    source = gate_low - gate_gap(region, width) - CONT // 2
    span = ACT_ENCLOSE + CONT // 2
    activ_column(canvas, x, [(source - span, source + span, region), (gate_low - POLY_ACT, gate_high + POLY_ACT, width),
                             (drain - span, drain + span, region)])
    contact_row(canvas, x, drain, region)
    contact_row(canvas, x, source, region)
    centre = (gate_low + gate_high) // 2
    tab_x = x + inward * (width // 2 + POLY_CONT_ACT + CONT // 2)
    far = tab_x + inward * (CONT // 2 + POLY_ENCLOSE) if tab else x + inward * (width // 2 + ENDCAP)
    canvas.box("poly", x - inward * (width // 2 + ENDCAP), gate_low, far, gate_high)
    if tab:
        canvas.box("poly", x + inward * (width // 2 + POLY_ACT), centre - 150, far, centre + 150)
        canvas.contact(tab_x, centre, pad=False)
    return drain, centre, tab_x, source


def stub(canvas, x, y_from, y_to):
    low, high = sorted([y_from, y_to])
    canvas.box("metal1", x - STUB // 2, low - 50 - CONT // 2, x + STUB // 2, high + 50 + CONT // 2)


def draw_mux(canvas, plan, vss_lines, vdd_rail):
    switch = size("switch")
    equalize = size("equalize")
    top = -150
    tracks = {name: top - 1350 - TRACK_PITCH * index for index, name in enumerate(TRACKS)}
    spans = {}

    def drop(x, y, net):
        track = tracks[net.rstrip("0123456789")] if net.startswith(("in", "ref")) else tracks[net]
        stub(canvas, x, y, track)
        canvas.via1(x, track, along="x")
        spans.setdefault(net, []).append(x)

    bitline_x = {net: (x, outer, inward) for net, x, outer, inward in plan.bitlines()}
    for group in range(rom_image.GROUPS):
        for column in range(rom_image.COLUMNS):
            x_contact, outer, inward = bitline_x[f"bl{group}_{column}"]
            x = outer + inward * (SWITCH_INSET + switch[0] // 2)
            drain, centre, tab_x, source = vertical_switch(canvas, x, top, switch[0], switch[1], inward)
            reach = contacts_across(region_of(switch[0]))[-1] + CONT // 2
            x_left, x_right = sorted([x_contact - inward * (CONT // 2), x + inward * reach])
            canvas.box("metal1", x_left, drain - CONT // 2 - 50, x_right, drain + CONT // 2 + 50)
            canvas.box("metal1", x_contact - CONT // 2, drain, x_contact + CONT // 2, plan.top + 250)
            drop(x, source, f"in{group}")
            drop(tab_x, centre, f"cs{column}")

        # reference switch, and its three dummies on one gate
        half = next(one for one in plan.columns if one["group"] == group and one["kind"] == "half")
        # its gate stub keeps 200 nm from the via on the half cells' VSS line
        tab_x, x_on, x_off = reference_switches(half["x0"], switch[0])
        drain, centre, tab_x, source = vertical_switch(canvas, x_on, top, switch[0], switch[1], -1)
        drop(x_on, source, f"ref{group}")
        drop(tab_x, centre, "vdd")
        for index, x in enumerate(x_off):
            drain, centre, tab_x, source = vertical_switch(canvas, x, top, switch[0], switch[1], 1, tab=index == 2)
            drop(x, source, f"ref{group}")
        canvas.box("poly", x_off[0], centre - switch[1] // 2, x_off[-1], centre + switch[1] - switch[1] // 2)
        # the dummies' gate joins the quarter cells' VSS line at the VSS track
        quarter = next(one for one in plan.columns if one["group"] == group and one["kind"] == "quarter")
        stub(canvas, tab_x, centre, tracks["vss"])
        canvas.box("metal1", tab_x, tracks["vss"] - PAD // 2, quarter["x1"] - ACT_ENCLOSE - CONT // 2, tracks["vss"] + PAD // 2)
        rbl_x = bitline_x[f"rbl{group}"][0]
        reach = contacts_across(region_of(switch[0]))[-1] + CONT // 2 + 50
        canvas.box("metal1", x_on - reach, drain - CONT // 2 - 50, x_off[-1] + reach, drain + CONT // 2 + 50)
        canvas.box("metal1", rbl_x - SHARED_STRIP // 2, drain, rbl_x + SHARED_STRIP // 2, plan.top + 250)

        # equalizer: NMOS beneath the reference switch, PMOS beneath the second dummy
        x_n = x_on + equalize[1] // 2 + EQ_OFFSET + CONT // 2
        x_p = x_off[1] + equalize[1] // 2 + EQ_OFFSET + CONT // 2
        assert x_p - x_n >= 2 * (equalize[1] // 2 + EQ_OFFSET + CONT + ACT_ENCLOSE) + NWELL_PACT + NWELL_NACT
        a_top = tracks["eqb"] - 450
        a_bottom = a_top - equalize[0]
        half_length = equalize[1] // 2 + EQ_OFFSET + CONT + ACT_ENCLOSE
        for x, gate_net in [(x_n, "eq"), (x_p, "eqb")]:
            canvas.box("activ", x - half_length, a_bottom, x + half_length, a_top)
            contact_x = equalize[1] // 2 + EQ_OFFSET + CONT // 2
            offsets = contacts_across(equalize[0])
            middle = (a_bottom + a_top) // 2 + offsets[0]
            for offset in offsets:
                canvas.contact(x - contact_x, middle - offsets[0] + offset, pad=False)
                canvas.contact(x + contact_x, middle - offsets[0] + offset, pad=False)
            canvas.box("poly", x - equalize[1] // 2, a_bottom - ENDCAP, x + equalize[1] - equalize[1] // 2, a_top + POLY_ACT)
            canvas.box("poly", x - 150, a_top + POLY_ACT, x + 150, a_top + 370)
            canvas.contact(x, a_top + 220, pad=False)
            drop(x, a_top + 220, gate_net)
            drop(x - contact_x, middle, f"ref{group}")
            drop(x + contact_x, middle, f"in{group}")

        # PMOS implant, well and its tie, the tie below the PMOS so that the
        # well stays clear of the quarter column's VSS line whatever its length
        tie_y = a_bottom - PSD_GATE - PSD_NACT - MIN_REGION // 2
        canvas.box("psd", x_p - half_length - PSD_PACT_NW, a_bottom - PSD_GATE, x_p + half_length + PSD_PACT_NW, a_top + PSD_GATE)
        # 0.5 um long for the Activ area of Act.d
        canvas.box("activ", x_p - 250, tie_y - MIN_REGION // 2, x_p + 250, tie_y + MIN_REGION // 2)
        canvas.contact(x_p, tie_y, pad=False)
        canvas.box("nwell", x_p - half_length - NWELL_PACT, tie_y - MIN_REGION // 2 - NWELL_TIE,
                   x_p + half_length + NWELL_PACT, a_top + NWELL_PACT)
        vdd_low = a_bottom - 350
        stub(canvas, x_p, tie_y, vdd_low)
        canvas.via1(x_p, vdd_low, along="x")
        well_bottom = tie_y - MIN_REGION // 2 - NWELL_TIE

    # tracks
    right = plan.width + 300
    for name, y in tracks.items():
        if name.startswith(("in", "ref")):
            continue
        end = plan.width + 1200 if name == "vdd" else right
        canvas.box("metal2", -1000, y - M2_WIDTH // 2, end, y + M2_WIDTH // 2)
        if name != "vdd" and name not in SHIELDS:
            canvas.label("metal2", name, -900, y)
    # sense inputs: both span the whole group, so in and ref carry the same wire
    for group in range(rom_image.GROUPS):
        xs = spans[f"in{group}"] + spans[f"ref{group}"]
        for net in ("in", "ref"):
            y = tracks[net]
            canvas.box("metal2", min(xs) - 155, y - M2_WIDTH // 2, max(xs) + 155, y + M2_WIDTH // 2)
            canvas.label("metal2", f"{net}{group}", min(xs), y)

    # substrate ties and the VSS lines down to them
    tie = (well_bottom - NWELL_PACT - 300, well_bottom - NWELL_PACT)
    canvas.box("activ", -300, tie[0], plan.width + 300, tie[1])
    canvas.box("psd", -300 - PSD_ENCLOSE, tie[0] - PSD_ENCLOSE, plan.width + 300 + PSD_ENCLOSE, tie[1] + PSD_ENCLOSE)
    for x in tie_contacts(plan):
        canvas.contact(x, (tie[0] + tie[1]) // 2, pad=False)
    canvas.box("metal1", -300, tie[0], plan.width + 300, tie[1])
    for x0, x1 in vss_lines:
        canvas.box("metal1", x0, tie[0], x1, 0)
        for name in SHIELDS:
            canvas.via1((x0 + x1) // 2, tracks[name], along="x")

    # VDD strap from the precharge rail to both VDD tracks
    strap = plan.width + 1000
    canvas.box("metal2", -1000, vdd_low - M2_WIDTH // 2, plan.width + 1200, vdd_low + M2_WIDTH // 2)
    canvas.via1(strap, vdd_rail, along="x")
    canvas.via2(strap, vdd_rail)
    canvas.via2(strap, tracks["vdd"])
    canvas.via2(strap, vdd_low)
    canvas.box("metal3", strap - 200, vdd_low - 200, strap + 200, vdd_rail + 200)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def tie_contacts(plan):
    """Contacts along a tie row from -300 to the width + 300, at most TIE_PITCH apart."""
    low, high = -300 + MIN_REGION // 2, plan.width + 300 - MIN_REGION // 2
    count = (high - low) // TIE_PITCH + 1
    return [(low + (high - low) * index // count) // 10 * 10 for index in range(count + 1)]


def vss_lines(plan):
    """Vertical Metal1 over the source contacts, merged where two columns meet."""
    lines = []
    for column in plan.columns:
        for side in ("left", "right"):
            if column[side] != "vss":
                continue
            x = column["x0"] + ACT_ENCLOSE + CONT // 2 if side == "left" else column["x1"] - ACT_ENCLOSE - CONT // 2
            lines.append([x - CONT // 2, x + CONT // 2])
    lines += [[x - CONT // 2, x + CONT // 2] for x in plan.shields]
    lines.sort()
    merged = [lines[0]]
    for line in lines[1:]:
        if line[1] - merged[-1][0] <= SHARED_STRIP:
            merged[-1][1] = line[1]
        else:
            merged.append(line)
    return merged


def draw_core(name, weak=None):
    plan = Plan()
    image = rom_image.golden_words()
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, name)
    lines = vss_lines(plan)

    draw_array(canvas, plan, image, weak)
    vdd_rail = draw_precharge(canvas, plan, lines)
    draw_mux(canvas, plan, lines, vdd_rail)

    for net, x, outer, inward in plan.bitlines():
        width = SHARED_STRIP if net.startswith("rbl") else CONT
        canvas.box("metal1", x - width // 2, 0, x + width // 2, plan.top + 250)
        canvas.label("metal1", net, x, plan.pitch * 8 + plan.activ_y + 150)
    return canvas


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    out = pathlib.Path(arguments[0] if arguments else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for name, weak in [("rom_core", None), ("rom_core_weak", rom_image.WEAK_CELL)]:
        canvas = draw_core(name, weak)
        canvas.write(out / f"{name}.gds")
        box = canvas.cell.bbox()
        print(f"{out / (name + '.gds')}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
