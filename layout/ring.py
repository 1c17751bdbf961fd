# Ring oscillator layout

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ring.gds"

# sky130A GDS layers (libs.tech/klayout/tech/sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# source/drain width, and gate contact and bar offsets from the diffusion edge
SD = 0.29
GATE_NEAR = 0.30
GATE_FAR = 0.47
BAR_NEAR = 0.22
BAR_FAR = 0.55

shapes = {name: db.Region() for name in LAYERS}
texts = []


def nm(value):
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Canvas:
    """Local frame: x is mirrored when sx is -1."""

    def __init__(self, ox=0.0, oy=0.0, sx=1):
        self.ox, self.oy, self.sx = ox, oy, sx

    def at(self, x, y):
        return self.ox + self.sx * x, self.oy + y

    def rect(self, layer, x1, y1, x2, y2):
        gx1, gy1 = self.at(x1, y1)
        gx2, gy2 = self.at(x2, y2)
        box = db.Box(nm(min(gx1, gx2)), nm(min(gy1, gy2)), nm(max(gx1, gx2)), nm(max(gy1, gy2)))
        shapes[layer].insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        gx, gy = self.at(x, y)
        texts.append((layer, text, nm(gx), nm(gy)))

    def via(self, x, y, lower, upper):
        """Stacked vias from layer lower to layer upper, with their pads."""
        steps = ["li", "met1", "met2", "met3", "met4"]
        for level in range(steps.index(lower), steps.index(upper)):
            layer = steps[level]
            if layer == "li":
                self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
                self.square("mcon", x, y, 0.17)
                self.square("met1", x, y, 0.29)
            elif layer == "met1":
                self.square("met1", x, y, 0.32)
                self.square("via1", x, y, 0.15)
                self.square("met2", x, y, 0.32)
            elif layer == "met2":
                self.square("met2", x, y, 0.37)
                self.square("via2", x, y, 0.2)
                self.square("met3", x, y, 0.5)
            else:
                self.square("met3", x, y, 0.5)
                self.square("via3", x, y, 0.2)
                self.square("met4", x, y, 0.5)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def column(low, high, size, pitch, margin):
    """Centres of a row of cuts that fits in [low, high] with a margin at each end."""
    room = high - low - 2 * margin
    count = int((room - size) / pitch + 1e-6) + 1
    span = (count - 1) * pitch + size
    start = (low + high) / 2 - span / 2 + size / 2
    return [round(start + k * pitch, 3) for k in range(count)]


class Mos:
    """A row of fingers: seq = [sd0, g0, sd1, g1, ... sdn], poly vertical, width w each.

    gate_side is "top", "bottom" or a dict from gate net to side; pads are the x of gate contacts.
    """

    def __init__(self, cv, x0, y0, w, l, seq, ptype, gate_side, pads, diodes=()):
        self.cv, self.y0, self.w, self.l = cv, y0, w, l
        self.regions = seq[0::2]
        self.gates = seq[1::2]
        pitch = SD + l
        self.xs = [x0 + SD / 2 + k * pitch for k in range(len(self.regions))]
        gate_x = [x0 + SD + k * pitch for k in range(len(self.gates))]
        x1 = x0 + len(self.regions) * SD + len(self.gates) * l
        top = y0 + w

        # Draw diffusion and implant
        cv.rect("diff", x0, y0, x1, top)
        cv.rect("psdm" if ptype else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)

        # Draw fingers, one poly bar a run of one gate net
        runs = []
        start = 0
        for k in range(1, len(self.gates) + 1):
            if k == len(self.gates) or self.gates[k] != self.gates[start]:
                net = self.gates[start]
                side = gate_side if isinstance(gate_side, str) else gate_side[net]
                runs.append((gate_x[start], gate_x[k - 1] + l, side))
                start = k
        self.pad_y = {}
        for left, right, side in runs:
            sign = 1 if side == "top" else -1
            edge = top if sign > 0 else y0
            bar = sorted((edge + sign * BAR_NEAR, edge + sign * BAR_FAR))
            cv.rect("poly", left, bar[0], right, bar[1])
            for g in gate_x:
                if left <= g < right:
                    if sign > 0:
                        cv.rect("poly", g, y0 - 0.13, g + l, bar[1])
                    else:
                        cv.rect("poly", g, bar[0], g + l, top + 0.13)
            self.pad_y[side] = edge + sign * (GATE_NEAR + GATE_FAR) / 2

        # Contact every source and drain
        for x in self.xs:
            cuts = column(y0, top, 0.17, 0.34, 0.06)
            for y in cuts:
                cv.square("licon", x, y, 0.17)
            li_low, li_high = cuts[0] - 0.165, cuts[-1] + 0.165
            cv.rect("li", x - 0.085, li_low, x + 0.085, li_high)
            cuts = column(max(y0, li_low), min(top, li_high), 0.17, 0.36, 0.0)
            for y in cuts:
                cv.square("mcon", x, y, 0.17)
            low, high = cuts[0] - 0.145, cuts[-1] + 0.145
            if high - low < 0.36:
                middle = (low + high) / 2
                low, high = middle - 0.18, middle + 0.18
            cv.rect("met1", x - 0.13, low, x + 0.13, high)

        # Contact the gates; a diode pad joins its drain in li
        for x in pads:
            side = next(side for left, right, side in runs if left - 0.2 <= x <= right + 0.2)
            y = self.pad_y[side]
            cv.square("poly", x, y, 0.33)
            cv.square("licon", x, y, 0.17)
            cv.square("npc", x, y, 0.37)
            cv.rect("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
            if x in diodes:
                cv.vwire("li", x, y, y0 + w / 2, 0.17)
            else:
                cv.square("mcon", x, y, 0.17)
                cv.square("met1", x, y, 0.29)

    def strap(self, index, y):
        """Extend a source/drain met1 strip to y."""
        x = self.xs[index]
        self.cv.vwire("met1", x, y, self.y0 + self.w / 2, 0.26)

    def via1(self, index, y):
        self.cv.via(self.xs[index], y, "met1", "met2")


def tap(cv, x1, x2, y, ntype, vertical=False):
    """Substrate or well tap strip with its met1, centred on y (on x when vertical)."""
    def box(layer, a1, b1, a2, b2):
        if vertical:
            cv.rect(layer, b1, a1, b2, a2)
        else:
            cv.rect(layer, a1, b1, a2, b2)

    box("tap", x1, y - 0.17, x2, y + 0.17)
    box("nsdm" if ntype else "psdm", x1 - 0.125, y - 0.295, x2 + 0.125, y + 0.295)
    cuts = column(x1, x2, 0.17, 0.5, 0.12)
    for c in cuts:
        box("licon", c - 0.085, y - 0.085, c + 0.085, y + 0.085)
    box("li", cuts[0] - 0.165, y - 0.085, cuts[-1] + 0.165, y + 0.085)
    for c in column(cuts[0] - 0.08, cuts[-1] + 0.08, 0.17, 0.5, 0.0):
        box("mcon", c - 0.085, y - 0.085, c + 0.085, y + 0.085)
    box("met1", x1, y - 0.25, x2, y + 0.25)


# Ring stage

STAGE_EDGE = 2.3
TRACK = {"in_outn": 8.3, "in_outp": 8.9, "in_tail": 7.7, "p_outn": 11.3, "p_outp": 12.0}
INP_Y = 7.3 - (GATE_NEAR + GATE_FAR) / 2
INN_Y = 9.3 + (GATE_NEAR + GATE_FAR) / 2
VBP_Y = 10.75 - (GATE_NEAR + GATE_FAR) / 2
VBN_Y = 1.2 - (GATE_NEAR + GATE_FAR) / 2
VSS_Y = 0.25
VDD_Y = 13.72
STAGE_HEIGHT = 14.1


def stage(cv):
    """One differential stage centred on x = 0; the OUTN half is at negative x."""
    # Tap the substrate under the VSS rail
    tap(cv, -2.1, 2.1, VSS_Y, False)

    # Draw the tail, two fingers of 5 um
    tail = Mos(cv, -0.735, 1.2, 5.0, 0.3, ["VSS", "VBN", "TAIL", "VBN", "VSS"], False, "bottom", [0.0])
    tail.strap(0, VSS_Y)
    tail.strap(2, VSS_Y)
    cv.via(0.0, VBN_Y, "met1", "met2")

    # Draw the input pair, gates contacted on opposite sides
    pair = Mos(cv, -1.025, 7.3, 2.0, 0.15,
               ["TAIL", "INP", "OUTN", "INP", "TAIL", "INN", "OUTP", "INN", "TAIL"], False,
               {"INP": "bottom", "INN": "top"}, [-0.44, 0.44])
    cv.vwire("met1", 0.0, 6.0, 7.6, 0.26)

    # Run the pair's drains to the column edges
    for index in (0, 2, 4):
        pair.via1(index, TRACK["in_tail"])
    cv.hwire("met2", -0.88, 0.88, TRACK["in_tail"], 0.26)
    pair.via1(1, TRACK["in_outn"])
    cv.hwire("met2", -0.44, -STAGE_EDGE, TRACK["in_outn"], 0.26)
    pair.via1(3, TRACK["in_outp"])
    cv.hwire("met2", 0.44, STAGE_EDGE, TRACK["in_outp"], 0.26)

    # Run the gates to the column edges
    cv.via(-0.44, INP_Y, "met1", "met2")
    cv.hwire("met2", -0.44, -STAGE_EDGE, INP_Y, 0.26)
    cv.via(0.44, INN_Y, "met1", "met2")
    cv.hwire("met2", 0.44, STAGE_EDGE, INN_Y, 0.26)

    # Draw the loads, two fingers of 2.5 um per device around one drain
    loads = Mos(cv, -1.905, 10.75, 2.5, 0.15,
                ["VDD", "OUTN", "OUTN", "OUTN", "VDD", "VBP", "OUTN", "VBP", "VDD",
                 "VBP", "OUTP", "VBP", "VDD", "OUTP", "OUTP", "OUTP", "VDD"],
                True, "bottom", [-1.32, 0.0, 1.32], diodes=(-1.32, 1.32))
    for index in (0, 2, 4, 6, 8):
        loads.strap(index, VDD_Y)

    # Run the drains to the column edges and VBP to the middle
    for index in (1, 3):
        loads.via1(index, TRACK["p_outn"])
    cv.hwire("met2", -0.44, -STAGE_EDGE, TRACK["p_outn"], 0.26)
    for index in (5, 7):
        loads.via1(index, TRACK["p_outp"])
    cv.hwire("met2", 0.44, STAGE_EDGE, TRACK["p_outp"], 0.26)
    cv.via(0.0, VBP_Y, "met1", "met2")
    cv.hwire("met2", -0.9, 0.9, VBP_Y, 0.26)

    # Tap the well under the VDD rail
    tap(cv, -2.1, 2.1, VDD_Y, True)
    cv.rect("nwell", -2.35, 10.55, 2.35, STAGE_HEIGHT)


# Band bank

UNIT = 1.35
GAP = 0.84
BIT_GAP = 1.5
ROW_Y = [0.0, 2.19, 4.38, 6.57, 9.42, 11.61, 14.46, 17.31]
ROW_BIT = [5, 5, 5, 5, 4, 4, 3]
SWITCH_W = [0.42, 0.67, 1.18, 1.85, 2.77, 7.4]
BANK_PITCH = 21.2
BAR_X = (17.2, 17.7)

# bank column lines, outward from the switch cells
LINE_X = {"VSS": -7.38, "VBP": -8.0}
for bit in range(6):
    LINE_X[f"B{bit}B"] = -8.5 - 0.5 * bit
    LINE_X[f"B{bit}"] = -11.5 - 0.5 * bit
LINES_OUTER = -14.2

# plate tabs (bits 5 to 2), via2 inside the plate (bits 1 and 0), and the met2 lanes between
TAB_Y = {5: 0.82, 4: 9.7, 3: 15.13, 2: 17.48}
PLATE_VIA = {1: (11.19, 17.99), 0: (15.135, None)}
LANE_X = {4: -0.95, 3: -1.45, 2: -1.95, 1: -2.45}


def units():
    placed = []
    for row, bit in enumerate(ROW_BIT):
        placed += [(bit, column * (UNIT + GAP), ROW_Y[row]) for column in range(8)]
    x = 0.0
    for bit, count in ((2, 4), (1, 2), (0, 1)):
        for _ in range(count):
            placed.append((bit, x, ROW_Y[7]))
            x += UNIT + GAP
        x += BIT_GAP - GAP
    return placed


def bank(cv, cell_b):
    placed = units()

    # Draw the capacitor units, top plates up through via3
    for bit, x, y in placed:
        cv.rect("capm", x, y, x + UNIT, y + UNIT)
        for dx in (0.335, 0.815):
            for dy in (0.335, 0.815):
                cv.rect("via3", x + dx, y + dy, x + dx + 0.2, y + dy + 0.2)

    # Draw one met3 bottom plate a bit
    plates = {}
    for bit, x, y in placed:
        box = plates.get(bit, [x, y, x + UNIT, y + UNIT])
        plates[bit] = [min(box[0], x), min(box[1], y), max(box[2], x + UNIT), max(box[3], y + UNIT)]
    for bit, (x1, y1, x2, y2) in plates.items():
        cv.rect("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)

    # Join the top plates in met4, a strip a row and a bar on the inner side
    for y in ROW_Y:
        cv.rect("met4", 0.27, y + 0.27, BAR_X[1], y + 1.08)
    cv.rect("met4", BAR_X[0], ROW_Y[0] + 0.27, BAR_X[1], ROW_Y[7] + 1.08)

    # Wire each switch cell to its plate
    # Bits 1 and 0 have no plate edge free, so their via2 sits inside the plate, where Magic's
    # capm.8 asks 0.1 um of clearance from the capacitor.
    for bit in range(6):
        y_bot = switch_cell(cv, bit, cell_b[bit])
        if bit in TAB_Y:
            y_tab = TAB_Y[bit]
            cv.rect("met3", -0.85, y_tab - 0.3, -0.14, y_tab + 0.3)
            cv.via(-0.55, y_tab, "met2", "met3")
        if bit == 5:
            cv.hwire("met2", -4.47, -0.55, y_bot, 0.26)
        elif bit in (4, 3, 2):
            lane = LANE_X[bit]
            cv.hwire("met2", -4.47, lane, y_bot, 0.26)
            cv.vwire("met2", lane, y_bot - 0.13, TAB_Y[bit] + 0.13, 0.26)
            cv.hwire("met2", lane - 0.13, -0.55, TAB_Y[bit], 0.37)
        elif bit == 1:
            lane = LANE_X[1]
            x_via, y_via = PLATE_VIA[1]
            cv.hwire("met2", -4.47, lane, y_bot, 0.26)
            cv.vwire("met2", lane, y_bot - 0.13, y_via + 0.13, 0.26)
            cv.hwire("met2", lane - 0.13, x_via, y_via, 0.26)
            cv.via(x_via, y_via, "met2", "met3")
        else:
            x_via = PLATE_VIA[0][0]
            x1, y1, x2, y2 = plates[0]
            cv.rect("met3", x1 - 0.14, y2, x2 + 0.14, y_bot + 0.3)
            cv.hwire("met2", -4.47, x_via, y_bot, 0.26)
            cv.via(x_via, y_bot, "met2", "met3")


def switch_cell(cv, bit, b):
    """Bottom-plate switch and keeper of one bit; returns the y of its plate wire."""
    width = SWITCH_W[bit]
    y_plate = b + 0.21
    y_vss = b - 0.45

    # Draw the switch, drain on the inner side
    if bit == 5:
        # the keeper's and switch's implants are closer than nsdm spacing here, so join them
        cv.rect("nsdm", -4.45, b - 0.125, -3.9, b + 0.545)
        switch = Mos(cv, -4.025, b, width / 2, 0.15, ["VSS", "B", "BOT", "B", "VSS"], False, "top", [-3.44])
        drains, sources, x_gate = [1], [0, 2], -3.44
    else:
        switch = Mos(cv, -3.585, b, width, 0.15, ["VSS", "B", "BOT"], False, "top", [-3.22])
        drains, sources, x_gate = [1], [0], -3.22
    for index in drains:
        switch.via1(index, y_plate)

    # Run its sources to VSS
    for index in sources:
        switch.strap(index, y_vss - 0.16)
        switch.via1(index, y_vss)
    cv.hwire("met2", switch.xs[sources[-1]], LINE_X["VSS"], y_vss, 0.26)
    cv.via(LINE_X["VSS"], y_vss, "met1", "met2")

    # Draw the keeper outward of the switch, drain on the same plate wire
    keeper = Mos(cv, -6.905, b, 0.42, 2.0, ["VBP", "BB", "BOT"], False, "top", [-5.615])
    keeper.via1(1, y_plate)
    keeper.via1(0, y_plate)
    cv.hwire("met2", keeper.xs[0], LINE_X["VBP"], y_plate, 0.26)
    cv.via(LINE_X["VBP"], y_plate, "met1", "met2")

    # Run both gates to their code lines, the switch's above the keeper's
    y_keeper = keeper.pad_y["top"]
    cv.via(-5.615, y_keeper, "met1", "met2")
    cv.hwire("met2", -5.615, LINE_X[f"B{bit}B"], y_keeper, 0.26)
    cv.via(LINE_X[f"B{bit}B"], y_keeper, "met1", "met2")
    y_switch = max(switch.pad_y["top"], y_keeper + 0.6)
    cv.vwire("met1", x_gate, switch.pad_y["top"], y_switch, 0.29)
    cv.via(x_gate, y_switch, "met1", "met2")
    cv.hwire("met2", x_gate, LINE_X[f"B{bit}"], y_switch, 0.26)
    cv.via(LINE_X[f"B{bit}"], y_switch, "met1", "met2")
    return y_plate


def cell_positions():
    """Bottom edges of the six switch cells, stacked from bit 5 up 0.4 um apart."""
    positions = {}
    top = -0.4
    for bit in (5, 4, 3, 2, 1, 0):
        b = top + 0.4 + 0.61
        positions[bit] = b
        width = SWITCH_W[bit] / 2 if bit == 5 else SWITCH_W[bit]
        pad = b + width + (GATE_NEAR + GATE_FAR) / 2
        y_switch = max(pad, b + 0.42 + (GATE_NEAR + GATE_FAR) / 2 + 0.6)
        top = max(y_switch + 0.185, b + width + BAR_FAR)
    return positions


def check_plate_wires(positions):
    """Stop if a plate wire would cross another bit's lane, which the lane order avoids only for this stacking."""
    y = {bit: b + 0.21 for bit, b in positions.items()}
    checks = [
        y[5] == TAB_Y[5],
        y[4] < TAB_Y[4] < y[3] - 0.5,
        y[3] < TAB_Y[3] and y[2] < TAB_Y[3],
        y[2] < TAB_Y[2] and y[1] < TAB_Y[2] < PLATE_VIA[1][1] - 0.5,
        y[1] < PLATE_VIA[1][1] < y[0] - 0.5,
        y[0] - 0.1 > ROW_Y[7] + UNIT + 0.1,
    ]
    if not all(checks):
        raise SystemExit(f"ring: plate wires cross at cell positions {positions}")


# Band code inverter

def inverter(cv, x, y):
    """Returns the input pad and the output strip positions."""
    n = Mos(cv, x, y, 0.42, 0.15, ["VSS", "A", "Y"], False, "top", [])
    p = Mos(cv, x, y + 1.3, 0.84, 0.15, ["VDD", "A", "Y"], True, "bottom", [])
    gate = x + SD
    cv.rect("poly", gate, y + 0.42, gate + 0.15, y + 1.3)
    arm = y + 0.86
    cv.rect("poly", x - 0.6, arm - 0.075, gate + 0.15, arm + 0.075)
    cv.square("poly", x - 0.6, arm, 0.33)
    cv.square("licon", x - 0.6, arm, 0.17)
    cv.square("npc", x - 0.6, arm, 0.37)
    cv.rect("li", x - 0.765, arm - 0.085, x - 0.435, arm + 0.085)
    cv.square("mcon", x - 0.6, arm, 0.17)
    cv.square("met1", x - 0.6, arm, 0.29)
    cv.vwire("met1", n.xs[1], y, y + 2.14, 0.26)
    n.strap(0, y - 0.65)
    p.strap(0, y + 2.61)
    cv.rect("nwell", x - 1.0, y + 1.12, x + 1.0, y + 2.96)
    return (x - 0.6, arm), (n.xs[1], arm)


# Floorplan

X_BANK = 23.1
LANES = (2.8, 3.75, 4.7)
VSS_STRAP = -1.8
VDD_STRAP = 1.8
VBN_X = 0.0
VBP_X = 0.9
STAGE_PITCH = 15.0
STAGE_Y = [2.0 + BANK_PITCH + STAGE_PITCH, 2.0 + BANK_PITCH, 2.0 + BANK_PITCH - STAGE_PITCH]
BANK_Y = [2 * BANK_PITCH, BANK_PITCH, 0.0]
LINE_Y = {"VSS": 64.0, "VBP": 64.5}
for bit in range(6):
    LINE_Y[f"B{bit}"] = 65.0 + 0.5 * bit
    LINE_Y[f"B{bit}B"] = 68.0 + 0.5 * bit
INVERTER_Y = 72.5
INVERTER_X = [-11.0, -9.0, -7.0, 5.0, 7.0, 9.0]
TOP = INVERTER_Y + 3.1
BOTTOM = 2.0
STOP_DIFF_Y = 3.3
STOP_RAIL = 2.65
STOP_Y = 4.3
STOP_RUNB_Y = 4.9


def main():
    top = Canvas()
    positions = cell_positions()
    check_plate_wires(positions)

    # Place the stages, X2 mirrored so that every stage-to-stage wire stays on one side
    print("ring: drawing the stages")
    mirrored = [False, True, False]
    for y, flip in zip(STAGE_Y, mirrored):
        stage(Canvas(0.0, y, -1 if flip else 1))
        top.via(VSS_STRAP, y + VSS_Y, "met1", "met4")
        top.via(VDD_STRAP, y + VDD_Y, "met1", "met4")
        top.via(VBN_X, y + VBN_Y, "met2", "met3")
        top.via(VBP_X, y + VBP_Y, "met2", "met3")

    # Place the banks, three on each side
    print("ring: drawing the band banks")
    for y in BANK_Y:
        bank(Canvas(-X_BANK, y, 1), positions)
        bank(Canvas(X_BANK, y, -1), positions)

    # Wire the ring nodes: side, lane, and (stage, stage-local y) of track ends, driving stage first
    print("ring: wiring the ring nodes")
    x1, x2, x3 = 0, 1, 2
    nodes = {
        "A1": (-1, 2, [(x3, TRACK["in_outn"]), (x3, TRACK["p_outn"]), (x1, INP_Y)]),
        "Z2": (-1, 1, [(x1, TRACK["in_outn"]), (x1, TRACK["p_outn"]), (x2, INN_Y)]),
        "OUTP": (-1, 0, [(x2, TRACK["in_outp"]), (x2, TRACK["p_outp"]), (x3, INP_Y)]),
        "Z1": (1, 2, [(x3, TRACK["in_outp"]), (x3, TRACK["p_outp"]), (x1, INN_Y)]),
        "A2": (1, 1, [(x1, TRACK["in_outp"]), (x1, TRACK["p_outp"]), (x2, INP_Y)]),
        "OUTN": (1, 0, [(x2, TRACK["in_outn"]), (x2, TRACK["p_outn"]), (x3, INN_Y)]),
    }
    for name, (side, lane, ends) in nodes.items():
        x_lane = side * LANES[lane]
        ys = []
        for index, y_local in ends:
            y = STAGE_Y[index] + y_local
            top.hwire("met2", side * STAGE_EDGE, x_lane, y, 0.26)
            top.via(x_lane, y, "met2", "met3")
            ys.append(y)
        # the bank joins on the input pair's output track, where the lane already has a pad
        y_bank = ys[0]
        top.via(x_lane, y_bank, "met3", "met4")
        top.hwire("met4", x_lane, side * (X_BANK - BAR_X[0]), y_bank, 0.5)
        if name == "A1":
            ys.append(STOP_Y)
        top.vwire("met3", x_lane, min(ys) - 0.25, max(ys) + 0.25, 0.3)
        if name in ("OUTP", "OUTN"):
            top.label("met3", name, x_lane, y_bank + 1.0)

    # Run the bias lines and supply straps
    top.vwire("met3", VBN_X, STAGE_Y[2] + VBN_Y - 0.25, TOP, 0.3)
    top.vwire("met3", VBP_X, STAGE_Y[2] + VBP_Y - 0.25, TOP, 0.3)
    top.label("met3", "VBN", VBN_X, TOP - 0.3)
    top.label("met3", "VBP", VBP_X, TOP - 0.3)
    top.vwire("met4", VSS_STRAP, BOTTOM, TOP, 0.5)
    top.vwire("met4", VDD_STRAP, BOTTOM, TOP, 0.5)
    top.label("met4", "VSS", VSS_STRAP, TOP - 0.3)
    top.label("met4", "VDD", VDD_STRAP, TOP - 0.3)

    # Run the bank column lines and their feed across the top
    for side in (-1, 1):
        column_cv = Canvas(side * X_BANK, 0.0, -side)
        for name, x in LINE_X.items():
            width = 0.4 if name == "VSS" else 0.26
            column_cv.vwire("met1", x, -0.3, LINE_Y[name] + 0.16, width)
            column_cv.via(x, LINE_Y[name], "met1", "met2")
        tap(column_cv, -0.3, LINE_Y["VSS"] - 0.4, LINE_X["VSS"], False, vertical=True)
    x_outer = X_BANK - LINES_OUTER
    for name, y in LINE_Y.items():
        top.hwire("met2", -x_outer + 0.05, x_outer - 0.05, y, 0.26)
    top.via(VSS_STRAP, LINE_Y["VSS"], "met2", "met4")
    top.via(VBP_X, LINE_Y["VBP"], "met2", "met3")

    # Place the band code inverters above the feed
    print("ring: drawing the band code inverters and the stop switch")
    tap(top, -12.0, 10.0, INVERTER_Y - 0.65, False)
    tap(top, -12.0, 10.0, INVERTER_Y + 2.61, True)
    top.rect("nwell", -12.3, INVERTER_Y + 1.12, 10.3, INVERTER_Y + 2.96)
    top.via(VSS_STRAP, INVERTER_Y - 0.65, "met1", "met4")
    top.via(VDD_STRAP, INVERTER_Y + 2.61, "met1", "met4")
    for bit, x in enumerate(INVERTER_X):
        (x_in, y_in), (x_out, y_out) = inverter(top, x, INVERTER_Y)
        top.label("met1", f"B{bit}", x_in, y_in)
        for x_drop, y_drop, line in ((x_in, y_in, f"B{bit}"), (x_out, y_out, f"B{bit}B")):
            top.via(x_drop, y_drop, "met1", "met3")
            top.vwire("met3", x_drop, LINE_Y[line], y_drop, 0.3)
            top.via(x_drop, LINE_Y[line], "met2", "met3")

    # Place the stop switch on A1 and its inverter below X3
    stop = Mos(top, -3.885, STOP_DIFF_Y, 2.0, 0.15, ["VSS", "RUNB", "A1", "RUNB", "VSS"], False, "top", [-3.3])
    for index in (0, 2):
        stop.strap(index, STOP_RAIL)
    top.via(-3.3, STOP_Y, "met1", "met3")
    top.hwire("met3", -3.3, -LANES[2], STOP_Y, 0.3)
    tap(top, -4.2, 3.6, STOP_RAIL, False)
    (x_in, y_in), (x_out, y_out) = inverter(top, 2.5, STOP_DIFF_Y)
    tap(top, 1.0, 3.6, STOP_DIFF_Y + 2.61, True)
    top.rect("nwell", 0.7, STOP_DIFF_Y + 1.12, 3.9, STOP_DIFF_Y + 2.96)
    top.label("met1", "RUN", x_in, y_in)
    top.via(x_out, STOP_RUNB_Y, "met1", "met2")
    top.hwire("met2", x_out, -3.3, STOP_RUNB_Y, 0.26)
    top.vwire("met2", -3.3, STOP_RUNB_Y - 0.13, stop.pad_y["top"], 0.26)
    top.via(-3.3, stop.pad_y["top"], "met1", "met2")
    top.via(VSS_STRAP, STOP_RAIL, "met1", "met4")
    top.via(VDD_STRAP, STOP_DIFF_Y + 2.61, "met1", "met4")

    write()


def write():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    for name, region in shapes.items():
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(region.merged())
    for layer, text, x, y in texts:
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, x, y))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = cell.bbox()
    print(f"ring: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um written to {OUT}")


if __name__ == "__main__":
    main()
