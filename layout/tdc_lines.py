import sys

import klayout.db as db

# SIZES
# W and L in um, as in cells/tdc_latch_n.spice and cells/tdc_lines.spice. A
# third entry is the number of identical parallel units that make the device.
SIZE = {
    "XMN1": (2.52, 0.15),
    "XMN2": (0.84, 0.15),
    "XMN3": (0.5, 1.0, 7),
    "XMP1": (0.42, 0.15),
    "XMP2": (3.36, 0.15),
    "XMN4": (0.42, 0.15),
    "XMP3": (0.84, 0.15),
    "XMN5": (0.42, 0.15),
    "XMPK1": (0.42, 8.0),
    "XMPK2": (0.42, 0.15),
    "XMNK1": (0.42, 8.0),
    "XMNK2": (0.42, 0.15),
    "XD": (0.5, 1.0),          # XD1U*, XD2U*
    "XSE": (0.84, 0.15),
    "XPHN": (0.42, 0.15),      # also XSH0N, XSH9N
    "XPHP": (0.42, 0.15),      # also XSH0P, XSH9P
    "XS10N": (0.84, 0.15),
    "XS10P": (0.42, 0.15),
    "XMPC1": (0.84, 0.2),
    "XMNC1": (1.26, 0.2),
    "XMPC2": (1.32, 0.15),
    "XMNC2": (0.42, 0.15),
    "XMPC2L": (0.84, 0.15),
    "XMNC2L": (0.84, 0.15),
}
DIODE_UNITS = 20   # series units in each bias diode
PAIRS = 10         # front pair, stage pairs 1 to 8, load pair

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES
END = 0.29        # diffusion beyond a gate to the far side of its contact
CUT = 0.17        # licon and mcon
GAP = 0.3         # diffusion to diffusion
MARGIN = 0.15     # cell edge to diffusion
Y_N = 0.76        # n diffusion bottom, above the vss tap
RAIL = 0.6        # rail band, tap and implant
Y_VDD = -1.2      # vdd line under the array


def size(name):
    w, l, *units = SIZE[name]
    return w, l, units[0] if units else 1


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def place(self, other, x, y):
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), db.DTrans(snap(x), snap(y))))

    # CONTACTS
    def mcon(self, x, y):
        self.square(MCON, x, y, CUT)
        self.square(MET1, x, y, 0.29)

    def via1(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.square(MET1, x, y, 0.32, 0.29)
        self.square(MET2, x, y, 0.32, 0.26)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.37, 0.32)
        self.square(MET3, x, y, 0.34)

    def stack(self, x, y, top):
        self.mcon(x, y)
        self.via1(x, y)
        if top == MET3:
            self.via2(x, y)

    def licons(self, x, y1, y2):
        """A column of contacts on diffusion or tap from y1 to y2, and its li."""
        count = max(1, int((y2 - y1 - 0.12 - CUT) / 0.34 + 1e-6) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.17
        for n in range(count):
            self.square(LICON, x, start + n * 0.34, CUT)
        low, high = start - CUT / 2 - 0.08, start + (count - 1) * 0.34 + CUT / 2 + 0.08
        middle = (low + high) / 2
        low, high = min(low, middle - 0.18), max(high, middle + 0.18)
        self.box(LI, x - CUT / 2, low, x + CUT / 2, high)
        return low, high

    def gate_pad(self, x1, x2, edge, x, y):
        """Poly from a gate (x1 to x2, ending at edge) to a contact at x, y."""
        self.box(POLY, x1, min(edge, y - 0.135), x2, max(edge, y + 0.135))
        self.box(POLY, min(x1, x - 0.165), y - 0.135, max(x2, x + 0.165), y + 0.135)
        self.square(LICON, x, y, CUT)
        self.square(NPC, x, y, 0.37)
        self.square(LI, x, y, CUT, 0.37)


class Mos:
    """Diffusion, gates and contacted terminals of one device of units fingers."""

    def __init__(self, canvas, x, y, name, top=False, units=None):
        self.w, self.l, count = size(name)
        self.units = units or count
        self.y0, self.y1 = (y - self.w, y) if top else (y, y + self.w)
        self.gates = [x + END + n * (self.l + GAP) for n in range(self.units)]
        self.x0, self.x1 = x, self.gates[-1] + self.l + END
        self.terminals = [self.gates[0] - 0.14] + [g + self.l + GAP / 2 for g in self.gates[:-1]] + [self.gates[-1] + self.l + 0.14]
        canvas.box(DIFF, self.x0, self.y0, self.x1, self.y1)
        self.li = [canvas.licons(t, self.y0, self.y1) for t in self.terminals]
        for g in self.gates:
            canvas.box(POLY, g, self.y0 - 0.13, g + self.l, self.y1 + 0.13)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2


# STAGE CELL
# Columns from left: bias diode units, starving device, enable, input, keeper
# pair, q inverter, qn inverter, keeper ties. qb stays in li between the input
# and the q inverter, because every fF on it adds about 12 ps to the LSB.
WN = max(size(name)[0] for name in ("XMN1", "XMN2", "XMN3", "XMN4", "XMN5", "XMNK1", "XMNK2", "XD"))
WP = max(size(name)[0] for name in ("XMP1", "XMP2", "XMP3", "XMPK1", "XMPK2"))
NT = Y_N + WN         # n row top
Y_EN = NT + 0.4       # enable contact
Y_QB = NT + 0.45      # qb contact and li
Y_VBN = NT + 0.45     # bias contact on the poly bar, and bias bus
Y_Q = NT + 0.9        # q li, input contact and line wire
Y_QN = NT + 1.35      # qn contact
PB = NT + 1.3         # p row bottom
PT = PB + WP          # p row top
HC = PT + 0.76        # cell height

# CHANNEL
# The enable channel above each row holds the loads of q, and the enable wire
# jogs across it. The strip above the start row repeats it exactly.
WPS = max(size(name)[0] for name in ("XPHP", "XS10P"))
WNS = max(size(name)[0] for name in ("XPHN", "XS10N"))
C_PB = 0.3
C_PT = C_PB + WPS
C_PAD = C_PT + 0.33
C_NB = C_PAD + 0.35
C_JOG = C_PAD + 0.45
HCH = snap(C_NB + WNS + 0.15)
PITCH_Y = HC + HCH


class Stage:
    def __init__(self, layout):
        canvas = self.canvas = Canvas(layout, "tdc_lines_stage")
        _, diode_l, _ = size("XD")
        assert DIODE_UNITS % PAIRS == 0, "every pair carries the same number of diode units"
        per_pair = DIODE_UNITS // PAIRS
        self.diodes_x = MARGIN
        x = self.diodes_x + 2 * END + per_pair * diode_l + (per_pair - 1) * GAP + GAP

        # STARVING, ENABLE AND INPUT DEVICES
        mn3 = Mos(canvas, x, Y_N, "XMN3")
        x = mn3.x1 + GAP
        mn2 = Mos(canvas, x, Y_N, "XMN2")
        x = mn2.x1 + GAP
        mn1 = Mos(canvas, x, Y_N, "XMN1")
        mp1 = Mos(canvas, x, PT, "XMP1", top=True)
        x = max(mn1.x1, mp1.x1) + GAP

        # KEEPER, OUTPUT INVERTERS AND KEEPER TIES
        mnk2 = Mos(canvas, x, Y_N, "XMNK2")
        mpk2 = Mos(canvas, x, PT, "XMPK2", top=True)
        x = max(mnk2.x1, mpk2.x1) + GAP
        mn4 = Mos(canvas, x, Y_N, "XMN4")
        mp2 = Mos(canvas, x, PT, "XMP2", top=True)
        x = max(mn4.x1, mp2.x1) + GAP
        mn5 = Mos(canvas, x, Y_N, "XMN5")
        mp3 = Mos(canvas, x, PT, "XMP3", top=True)
        x = max(mn5.x1, mp3.x1) + GAP
        mnk1 = Mos(canvas, x, Y_N, "XMNK1")
        x = mnk1.x1 + GAP
        mpk1 = Mos(canvas, x, PT, "XMPK1", top=True)
        self.width = snap(mpk1.x1 + MARGIN)
        for n, p in ((mn1, mp1), (mn4, mp2), (mn5, mp3), (mnk2, mpk2)):
            assert n.gates[0] == p.gates[0] and n.l == p.l, "a shared gate needs one L"

        # RAILS
        def down(device, k):
            canvas.box(LI, device.terminals[k] - CUT / 2, 0.13, device.terminals[k] + CUT / 2, device.li[k][0])

        def up(device, k):
            canvas.box(LI, device.terminals[k] - CUT / 2, device.li[k][1], device.terminals[k] + CUT / 2, HC - 0.13)

        for k in range(0, mn3.units + 1, 2):
            down(mn3, k)
        for device, k in ((mn4, 0), (mn5, 0), (mnk1, 1)):
            down(device, k)
        for device, k in ((mp1, 0), (mp2, 0), (mp3, 0), (mpk1, 1)):
            up(device, k)

        # THROUGH THE MIDDLE
        for n, p in ((mn1, mp1), (mn4, mp2), (mn5, mp3)):
            canvas.box(LI, n.terminals[1] - CUT / 2, n.li[1][1] - 0.1, n.terminals[1] + CUT / 2, p.li[1][0] + 0.1)

        # LOCAL JOINS
        def join(a, i, b, j):
            low, high = max(a.li[i][0], b.li[j][0]), min(a.li[i][1], b.li[j][1])
            canvas.box(LI, a.terminals[i] - CUT / 2, low, b.terminals[j] + CUT / 2, high)

        join(mn2, 1, mn1, 0)        # n1
        join(mn1, 1, mnk2, 0)       # qb, n side
        join(mp1, 1, mpk2, 0)       # qb, p side
        bar = NT + 0.2              # n2
        n2 = [mn3.terminals[k] for k in range(1, mn3.units + 1, 2)] + [mn2.terminals[0]]
        for x, top in zip(n2, [mn3.li[k][1] for k in range(1, mn3.units + 1, 2)] + [mn2.li[0][1]]):
            canvas.box(LI, x - CUT / 2, top - 0.1, x + CUT / 2, bar + 0.085)
        canvas.hline(LI, n2[0] - CUT / 2, n2[-1] + CUT / 2, bar, CUT)
        for y, a, b in ((mnk2.middle, mnk2, mnk1), (mpk2.middle, mpk2, mpk1)):   # kn and kp, over the inverters
            canvas.mcon(a.terminals[1], y)
            canvas.mcon(b.terminals[0], y)
            canvas.hline(MET1, a.terminals[1], b.terminals[0], y, 0.29)

        # GATES
        canvas.gate_pad(mn2.gates[0], mn2.gates[0] + mn2.l, mn2.y1, mn2.terminals[1], Y_EN)
        for device, p, k, y in ((mn1, mp1, 0, Y_Q), (mnk2, mpk2, 1, Y_Q), (mn4, mp2, 0, Y_QB), (mn5, mp3, 0, Y_Q)):
            canvas.gate_pad(device.gates[0], device.gates[0] + device.l, device.y1, device.terminals[k], y)
            canvas.box(POLY, device.gates[0], device.y1, device.gates[0] + device.l, p.y0)
        poly_bar = (NT + 0.15, NT + 0.35)
        canvas.box(POLY, self.diodes_x + END, poly_bar[0], mn3.gates[-1] + mn3.l, poly_bar[1])
        for g in mn3.gates:
            canvas.box(POLY, g, mn3.y1, g + mn3.l, poly_bar[1])
        self.x_vbn = self.diodes_x + END + diode_l + GAP / 2 if per_pair > 1 else mn3.x0 - GAP / 2
        canvas.gate_pad(self.x_vbn - 0.075, self.x_vbn + 0.075, poly_bar[1], self.x_vbn, Y_VBN)
        y_tie = HC - 0.95           # XMNK1 gate to vdd
        canvas.gate_pad(mnk1.gates[0], mnk1.gates[0] + mnk1.l, mnk1.y1, mnk1.gates[0] + mnk1.l / 2, y_tie)
        canvas.vline(LI, mnk1.gates[0] + mnk1.l / 2, y_tie, HC - 0.13, CUT)
        y_tie = Y_N + 0.3           # XMPK1 gate to vss
        canvas.gate_pad(mpk1.gates[0], mpk1.gates[0] + mpk1.l, mpk1.y0, mpk1.gates[0] + mpk1.l / 2, y_tie)
        canvas.vline(LI, mpk1.gates[0] + mpk1.l / 2, 0.13, y_tie, CUT)

        # TRACKS
        self.x_in = mn1.terminals[0]
        self.x_en = mn2.terminals[1]
        self.x_q = mn4.terminals[1]
        self.x_qn = mn5.terminals[1]
        canvas.hline(LI, mn1.terminals[1] - CUT / 2, mn4.terminals[0], Y_QB, CUT)
        canvas.hline(LI, mnk2.terminals[1], mn5.terminals[0], Y_Q, CUT)
        canvas.mcon(self.x_in, Y_Q)
        canvas.mcon(self.x_en, Y_EN)
        canvas.mcon(self.x_q, Y_Q)
        canvas.mcon(self.x_qn, Y_QN)
        for x, y in ((self.x_in, Y_Q), (self.x_en, Y_EN), (self.x_q, Y_Q), (self.x_qn, Y_QN)):
            canvas.via1(x, y)
        canvas.stack(self.x_vbn, Y_VBN, MET3)
        # One npc band over the middle, as the contacts sit closer than its spacing.
        canvas.box(NPC, self.x_vbn - 0.185, Y_EN - 0.185, mn5.terminals[0] + 0.185, Y_Q + 0.185)


class Diodes:
    """The units of both bias diodes that sit beside one stage."""

    def __init__(self, layout):
        self.canvas = Canvas(layout, "tdc_lines_diodes")
        self.units = DIODE_UNITS // PAIRS
        device = Mos(self.canvas, 0, Y_N, "XD", units=self.units)
        for g in device.gates:
            self.canvas.box(POLY, g, device.y1, g + device.l, NT + 0.35)
        self.first, self.last = device.terminals[0], device.terminals[-1]
        self.y = device.middle
        self.li_bottom = device.li[-1][0]


def load_column(canvas, x, y, n_name, p_name):
    """A p device over an n device on one gate, both ends of each tied to its rail."""
    p = Mos(canvas, x, y + C_PB, p_name)
    n = Mos(canvas, x, y + C_NB, n_name)
    for k in (0, 1):
        canvas.box(LI, p.terminals[k] - CUT / 2, y - 0.3, p.terminals[k] + CUT / 2, p.li[k][0])
        canvas.box(LI, n.terminals[k] - CUT / 2, n.li[k][1], n.terminals[k] + CUT / 2, y + HCH + 0.3)
    canvas.box(POLY, p.gates[0], p.y1, p.gates[0] + p.l, n.y0)
    canvas.gate_pad(p.gates[0], p.gates[0] + p.l, p.y1, p.terminals[0], y + C_PAD)
    canvas.mcon(p.terminals[0], y + C_PAD)
    return p


def inverter(canvas, x, y, n_name, p_name, y_pad, tied=False):
    """An inverter column of the start delay match: sources to the rails, output through the middle."""
    n = Mos(canvas, x, y + Y_N, n_name)
    p = Mos(canvas, x, y + PT, p_name, top=True)
    for k in (0, 1) if tied else (0,):
        canvas.box(LI, n.terminals[k] - CUT / 2, y + 0.13, n.terminals[k] + CUT / 2, n.li[k][0])
        canvas.box(LI, p.terminals[k] - CUT / 2, p.li[k][1], p.terminals[k] + CUT / 2, y + HC - 0.13)
    if not tied:
        canvas.box(LI, n.terminals[1] - CUT / 2, n.li[1][1] - 0.1, n.terminals[1] + CUT / 2, p.li[1][0] + 0.1)
    canvas.gate_pad(n.gates[0], n.gates[0] + n.l, n.y1, n.terminals[0], y + y_pad)
    canvas.box(POLY, n.gates[0], n.y1, n.gates[0] + n.l, p.y0)
    canvas.mcon(n.terminals[0], y + y_pad)
    return n, p


def rails(canvas, x1, x2, y, top):
    """Tap, li and met1 of the vss rail at y (and of the vdd rail at y + HC when top)."""
    def rail(y0, implant):
        canvas.box(TAP, x1 + 0.2, y0 + 0.13, x2 - 0.2, y0 + 0.47)
        canvas.box(LI, x1, y0 + 0.13, x2, y0 + 0.47)
        canvas.box(MET1, x1, y0 + 0.06, x2, y0 + 0.54)
        canvas.box(implant, x1, y0, x2, y0 + RAIL)
        x = x1 + 0.45
        while x < x2 - 0.45:
            canvas.square(LICON, x, y0 + 0.3, CUT)
            canvas.square(MCON, x, y0 + 0.3, CUT)
            x += 0.46

    rail(y, PSDM)
    canvas.box(NSDM, x1, y + RAIL, x2, y + NT + 0.15)
    if top:
        rail(y + HC - RAIL, NSDM)
        canvas.box(PSDM, x1, y + PB - 0.14, x2, y + HC - RAIL)
        canvas.box(PSDM, x1, y + HC, x2, y + HC + C_PT + 0.125)
        canvas.box(NSDM, x1, y + HC + C_NB - 0.125, x2, y + HC + HCH)
        canvas.box(NWELL, x1, y + PB - 0.18, x2, y + HC + C_PT + 0.18)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    stage = Stage(layout)
    diodes = Diodes(layout)
    top = Canvas(layout, "tdc_lines")

    # FLOORPLAN
    # Tiles from left: idle pair DL, front pair 0, stage pairs 1 to 8, load
    # pair 9, idle pair DR. The stop row is at y = 0, the start row one pitch up.
    x_start = 1.6
    match = []
    x = x_start
    for n_name, p_name in (("XMNC1", "XMPC1"), ("XMNC2", "XMPC2"), ("XMNC2L", "XMPC2L")):
        match.append(x)
        x += 2 * END + max(size(n_name)[1], size(p_name)[1]) + GAP
    x0 = snap(x - GAP + MARGIN)
    tiles = PAIRS + 2
    x_end = x0 + tiles * stage.width
    width = snap(x_end + 1.6)
    stop_row, start_row, top_row = 0.0, PITCH_Y, 2 * PITCH_Y

    def tile(t):
        return x0 + t * stage.width

    rails(top, 0, width, stop_row, True)
    rails(top, 0, width, start_row, True)
    rails(top, 0, width, top_row, False)

    for t in range(tiles):
        top.place(stage.canvas, tile(t), stop_row)
        top.place(stage.canvas, tile(t), start_row)

    # START DELAY MATCH
    names = (("XMNC1", "XMPC1", Y_Q), ("XMNC2", "XMPC2", Y_QB), ("XMNC2L", "XMPC2L", Y_Q))
    columns = [inverter(top, x, start_row, n, p, y, tied=n == "XMNC2L") for x, (n, p, y) in zip(match, names)]
    (n1, _), (n2, _), (n3, _) = columns
    top.label(MET1, "start", n1.terminals[0], start_row + Y_Q)
    top.mcon(n1.terminals[1], start_row + Y_QB)
    top.hline(MET1, n1.terminals[1], n2.terminals[0], start_row + Y_QB, 0.14)
    top.mcon(n2.terminals[1], start_row + Y_Q)
    top.hline(MET1, n2.terminals[1], n3.terminals[0], start_row + Y_Q, 0.14)
    # A met3 line over the idle pair reaches the first stage of each line.
    y_over = Y_QN + 0.05
    top.via1(n3.terminals[0], start_row + Y_Q)
    for x, row in ((n3.terminals[0], start_row), (tile(1) + stage.x_in, start_row), (tile(1) + stage.x_in, stop_row)):
        top.vline(MET2, x, row + Y_Q, row + y_over, 0.14)
        top.via2(x, row + y_over)
    top.hline(MET3, n3.terminals[0], tile(1) + stage.x_in, start_row + y_over, 0.34)
    top.hline(MET3, x_start, tile(1) + stage.x_in, stop_row + y_over, 0.34)
    top.label(MET3, "stop", x_start + 0.2, stop_row + y_over)

    # BIAS BUSES
    # Each bus runs in met3 over its row's vss rail, away from the line wires
    # and start_d, and drops to every stage's bias contact. Beside the line
    # wire it took about 1 fF from each s (or p) and 3.8 fF from start_d,
    # which rise and stay up for the whole conversion, so every conversion
    # pushed about 19 fC into vbn1 (note Bias kick in one conversion).
    y_bus = RAIL / 2
    for row, name in ((stop_row, "vbn2"), (start_row, "vbn1")):
        top.hline(MET3, x_start, tile(tiles - 1) + stage.x_vbn + 0.17, row + y_bus, 0.34)
        for t in range(tiles):
            top.vline(MET3, tile(t) + stage.x_vbn, row + y_bus, row + Y_VBN, 0.34)
        top.label(MET3, name, x_start + 0.2, row + y_bus)

    # IDLE PAIRS
    for t in (0, tiles - 1):
        for row in (stop_row, start_row):
            for x in (stage.x_in, stage.x_en):
                y = row + (Y_Q if x == stage.x_in else Y_EN)
                top.vline(MET2, tile(t) + x, row + 0.3, y, 0.14)
                top.via1(tile(t) + x, row + 0.3)

    # PAIRS
    for k in range(PAIRS):
        x = tile(k + 1)

        # bias diodes, chained from vbn at pair 0 to vss at the last pair
        for row in (stop_row, start_row):
            top.place(diodes.canvas, x + stage.diodes_x, row)
            first, last = x + stage.diodes_x + diodes.first, x + stage.diodes_x + diodes.last
            y = row + diodes.y
            top.stack(first, y, MET3)
            if k == 0:
                top.vline(MET3, first, row + y_bus, y, 0.34)
            if k < PAIRS - 1:
                top.stack(last, y, MET3)
                top.hline(MET3, last, tile(k + 2) + stage.diodes_x + diodes.first, y, 0.34)
            else:
                top.box(LI, last - CUT / 2, row + 0.13, last + CUT / 2, row + diodes.li_bottom)

        # line wires
        if k < PAIRS - 1:
            for row in (stop_row, start_row):
                top.hline(MET2, x + stage.x_q, tile(k + 2) + stage.x_in, row + Y_Q, 0.14)

        # enable wires, P qn to S enable and S qn to its balancing gate
        for row in (stop_row, start_row):
            jog = row + HC + C_JOG
            top.vline(MET2, x + stage.x_qn, row + Y_QN, jog + 0.07, 0.14)
            top.hline(MET2, x + stage.x_en - 0.07, x + stage.x_qn + 0.07, jog, 0.14)
            top.vline(MET2, x + stage.x_en, jog - 0.07, row + PITCH_Y + Y_EN, 0.14)
        balance = Mos(top, x + stage.x_en - 0.15, top_row + Y_N, "XSE")
        for k_end in (0, 1):
            top.box(LI, balance.terminals[k_end] - CUT / 2, top_row + 0.13, balance.terminals[k_end] + CUT / 2, balance.li[k_end][0])
        top.gate_pad(balance.gates[0], balance.gates[0] + balance.l, balance.y1, balance.terminals[0], top_row + Y_EN)
        top.mcon(balance.terminals[0], top_row + Y_EN)
        top.via1(balance.terminals[0], top_row + Y_EN)

        # stop-line enables
        # The ties run down to a vdd line under the array, since the line
        # wire crosses the cell above the enable contact.
        if k == 0:
            top.vline(MET2, x + stage.x_en, -0.6, Y_EN, 0.14)
            top.square(MET2, x + stage.x_en, -0.5, 0.3)
            top.label(MET2, "en_stop", x + stage.x_en, -0.5)
        else:
            top.vline(MET2, x + stage.x_en, Y_VDD, Y_EN, 0.14)

        # q loads: hold-latch stand-ins on the stop line, the hold pins on the start line
        for row in (stop_row, start_row):
            y = row + HC + C_PAD
            top.vline(MET2, x + stage.x_q, row + Y_Q, y, 0.14)
            if row == stop_row or k in (0, PAIRS - 1):
                load = load_column(top, x + stage.x_q - 0.15, row + HC, "XPHN", "XPHP")
                top.via1(x + stage.x_q, y)
                if row == start_row and k == PAIRS - 1:
                    extra = load_column(top, load.x1 + GAP, row + HC, "XS10N", "XS10P")
                    top.hline(MET1, x + stage.x_q, extra.terminals[0], y, 0.14)
            else:
                top.square(MET2, x + stage.x_q, y, 0.26)
                top.label(MET2, f"s{k}", x + stage.x_q, y)
    top.label(MET2, "p9", tile(PAIRS) + stage.x_q, HC + C_PAD)

    # SUPPLIES
    top.hline(MET2, 1.0, width - 0.4, Y_VDD, 0.3)
    for x in (0.4, width - 1.0):
        top.vline(MET2, x, 0, top_row + RAIL, 0.4)
        top.vline(MET2, x + 0.6, Y_VDD - 0.15, start_row + HC, 0.4)
        for y in (stop_row, start_row, top_row):
            top.square(VIA, x, y + 0.3, 0.15)
        for y in (stop_row, start_row):
            top.square(VIA, x + 0.6, y + HC - 0.3, 0.15)
    top.label(MET1, "vss", 2.0, stop_row + 0.3)
    top.label(MET1, "vdd", 2.0, stop_row + HC - 0.3)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc_lines.gds")
