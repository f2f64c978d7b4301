# Emetra delay line layout

import os
import sys

import klayout.db as kdb

# Layers (GDS layer, datatype) of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), LI: (67, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), LI: (67, 16)}

DBU = 0.001

# Row heights (um), shared by every cell so that rails and wells abut
H = 7.42              # cell height: VSS rail centre at 0.24, VDD rail centre at 7.18
RAIL = 0.48           # met1 rail width
Y_NB = 1.10           # bottom of every NMOS diffusion (bottom aligned)
Y_PT = 6.30           # top of every PMOS diffusion (top aligned)
Y_NPAD = 0.825        # gate contacts below the NMOS (gate pairs)
Y_PPAD = 6.64         # gate contacts above the PMOS: 0.255 from the p+ diffusion (Magic: 0.235)
NWELL_Y0 = 4.20       # bottom of the n-well: 0.18 below the tallest PMOS, 1.84 above the tallest NMOS

# Channel tracks (um)
Y_OUT = 2.75          # met3: en_b; bottom of the gate pairs' joined outputs on met1
Y_EN = 3.00           # met2: en
Y_INV = 3.50          # li1: drain of one inverter to the gate of the next
Y_A = 3.75            # met2: a, input buffer to the first delay inverter
Y_CHAIN = 4.25        # met4: out of one cell to in of the next
Y_NLINK = 1.60        # li1 inside the NMOS row: pair inputs to the neighbouring drains
Y_PLINK = 5.80        # li1 inside the PMOS row
Y_HOP = 5.00          # met4: line input and output over the dummies
Y_ENTOP = 7.10        # met2: en over the VDD rail to the bypass PMOS

SD = 0.29             # source/drain length: 0.055 to the gate, licon 0.17, 0.065 of diffusion


class Cell:
    """One drawn cell: rectangles on kit layers, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        # Diffusion extents of each row, for its implant: tallest NMOS top, tallest PMOS bottom
        self.n_top, self.p_bot = Y_NB, Y_PT
        self.railed = False

    def diffusion(self, x0, y0, x1, y1):
        """A device's diffusion; the row implants drawn by rails() grow to enclose it."""
        if self.railed:
            raise SystemExit(f"layout: {self.name}: diffusion drawn after the row implants")
        self.rect(DIFF, x0, y0, x1, y1)
        if y1 <= NWELL_Y0:
            self.n_top = max(self.n_top, y1)
        else:
            self.p_bot = min(self.p_bot, y0)

    def rect(self, layer, x0, y0, x1, y1):
        li = self.layout.layer(*layer)
        box = kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(li).insert(box)

    def hwire(self, layer, x0, x1, y, w):
        """Horizontal wire of width w from x0 to x1, ends extended by w/2."""
        self.rect(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vwire(self, layer, x, y0, y1, w):
        """Vertical wire of width w from y0 to y1, ends extended by w/2."""
        self.rect(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        # Label a port on metal, with a pin shape under it
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(kdb.DText(text, kdb.DTrans(x, y)))
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(kdb.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))

    # Contacts and vias, each with its landings
    def licon_col(self, x, y0, y1):
        """Licons along y inside [y0, y1] at x, centred; returns (bottom, top) of the column."""
        n = max(1, int((y1 - y0 + 0.17) / 0.34 + 1e-6))
        span = n * 0.17 + (n - 1) * 0.17
        yb = (y0 + y1) / 2 - span / 2
        for i in range(n):
            self.square(LICON, x, yb + 0.085 + i * 0.34, 0.17)
        return yb, yb + span

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.rect(LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.square(MET1, x, y, 0.29)

    def via(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.37)
        self.square(MET3, x, y, 0.5)      # 0.5 square: met3 minimum area 0.24

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.5)
        self.square(MET4, x, y, 0.5)      # met4 minimum area 0.24

    def stack(self, x, y, top):
        """Contacts from li1 up to metal `top` (1 to 4) at one point."""
        self.mcon(x, y)
        if top >= 2:
            self.via(x, y)
        if top >= 3:
            self.via2(x, y)
        if top >= 4:
            self.via3(x, y)

    def gate_pad(self, xg, l, xp, yp):
        """Poly contact centred at (xp, yp), joined to the gate of length l at xg..xg+l."""
        self.rect(POLY, min(xp - 0.165, xg), yp - 0.135, max(xp + 0.165, xg + l), yp + 0.135)
        self.square(LICON, xp, yp, 0.17)
        self.square(NPC, xp, yp, 0.37)
        self.rect(LI, xp - 0.085, yp - 0.165, xp + 0.085, yp + 0.165)

    def mos(self, kind, xg, l, w):
        """One transistor with its gate at xg..xg+l; NMOS bottom aligned at Y_NB, PMOS top aligned at Y_PT.
        Returns the x of its left and right contacts and the y span of its contacts."""
        y0, y1 = (Y_NB, Y_NB + w) if kind == "n" else (Y_PT - w, Y_PT)
        self.diffusion(xg - SD, y0, xg + l + SD, y1)
        xl, xr = xg - 0.14, xg + l + 0.14
        cb, ct = self.licon_col(xl, y0 + 0.04, y1 - 0.04)
        self.licon_col(xr, y0 + 0.04, y1 - 0.04)
        for x in (xl, xr):
            self.rect(LI, x - 0.085, cb - 0.08, x + 0.085, ct + 0.08)
        return xl, xr, cb, ct

    def strap(self, x, y0, y1, cb_ct_list):
        """A met1 strap at x from y0 to y1, with mcons over each contact column (cb, ct)."""
        self.rect(MET1, x - 0.13, y0, x + 0.13, y1)
        for cb, ct in cb_ct_list:
            n = max(1, int((ct - cb + 0.19) / 0.36 + 1e-6))
            span = n * 0.36 - 0.19
            yb = (cb + ct) / 2 - span / 2
            for i in range(n):
                self.square(MCON, x, yb + 0.085 + i * 0.36, 0.17)

    def inverter(self, xg, l, wp, wn, pad_y, pad_dx=-0.25, mirror=False):
        """A column: PMOS over NMOS with one poly, sources to the rails on the left, drains joined by
        a li1 strip through the channel on the right (mirror: sources right, drains left). The gate
        contact sits in the channel on the source side. Returns (gate pad x, drain x)."""
        pl, pr, pcb, pct = self.mos("p", xg, l, wp)
        nl, nr, ncb, nct = self.mos("n", xg, l, wn)
        xs, xd = (pr, pl) if mirror else (pl, pr)
        self.rect(POLY, xg, Y_NB - 0.13, xg + l, Y_PT + 0.13)
        # Join the sources to the rails and the drains to each other
        self.rect(LI, xs - 0.085, pcb, xs + 0.085, H - 0.24)
        self.rect(LI, xs - 0.085, 0.24, xs + 0.085, nct)
        self.rect(LI, xd - 0.085, ncb, xd + 0.085, pct)
        xp = xg + l / 2 + (-pad_dx if mirror else pad_dx)
        self.gate_pad(xg, l, xp, pad_y)
        return xp, xd

    def nand2(self, xg1, wp, wn, y_join):
        """NAND2 column: two polys over shared diffusions, PMOS in parallel with the middle contact on
        VDD, NMOS in series (first gate at the output). Both gate contacts sit above the PMOS: the
        first gate's to its left, the second's to its right. Returns (pad 1 x, pad 2 x, output x)."""
        l = 0.15
        xg2 = xg1 + l + 0.28
        yp0, yn1 = Y_PT - wp, Y_NB + wn
        self.diffusion(xg1 - SD, yp0, xg2 + l + SD, Y_PT)
        self.diffusion(xg1 - SD, Y_NB, xg2 + l + SD, yn1)
        xl, xm, xr = xg1 - 0.14, xg1 + l + 0.14, xg2 + l + 0.14
        pcb, pct = self.licon_col(xl, yp0 + 0.04, Y_PT - 0.04)
        self.licon_col(xm, yp0 + 0.04, Y_PT - 0.04)
        self.licon_col(xr, yp0 + 0.04, Y_PT - 0.04)
        ncb, nct = self.licon_col(xl, Y_NB + 0.04, yn1 - 0.04)
        self.licon_col(xr, Y_NB + 0.04, yn1 - 0.04)
        for xg in (xg1, xg2):
            self.rect(POLY, xg, Y_NB - 0.13, xg + l, Y_PPAD)
        # Middle PMOS contact to VDD, right NMOS contact to VSS
        self.rect(LI, xm - 0.085, pcb - 0.08, xm + 0.085, H - 0.24)
        self.rect(LI, xr - 0.085, 0.24, xr + 0.085, nct + 0.08)
        # Output: left PMOS and NMOS contacts through the channel, right PMOS contact down to y_join
        self.rect(LI, xl - 0.085, ncb - 0.08, xl + 0.085, pct + 0.08)
        self.rect(LI, xr - 0.085, y_join - 0.085, xr + 0.085, pct + 0.08)
        self.rect(LI, xl - 0.085, y_join - 0.085, xr + 0.085, y_join + 0.085)
        x1, x2 = xg1 + l / 2 - 0.25, xg2 + l / 2 + 0.25
        self.gate_pad(xg1, l, x1, Y_PPAD)
        self.gate_pad(xg2, l, x2, Y_PPAD)
        return x1, x2, xl, xr

    def gate_pair(self, xg, w, pad_p_dx, pad_n_dx, straps=(True, True)):
        """Transmission gate column: PMOS over NMOS with split poly, contacts above and below, and
        each side that `straps` names strapped on met1 through the channel.
        Returns (left x, right x, p pad x, n pad x)."""
        pl, pr, pcb, pct = self.mos("p", xg, 0.15, w)
        nl, nr, ncb, nct = self.mos("n", xg, 0.15, w)
        self.rect(POLY, xg, Y_PT - w - 0.13, xg + 0.15, Y_PPAD)
        self.rect(POLY, xg, Y_NPAD, xg + 0.15, Y_NB + w + 0.13)
        for x, on in zip((pl, pr), straps):
            if on:
                self.strap(x, ncb - 0.06, pct + 0.06, [(ncb, nct), (pcb, pct)])
        xpp, xpn = xg + 0.075 + pad_p_dx, xg + 0.075 + pad_n_dx
        self.gate_pad(xg, 0.15, xpp, Y_PPAD)
        self.gate_pad(xg, 0.15, xpn, Y_NPAD)
        return pl, pr, xpp, xpn

    def rail_strips(self, x0, x1, implant=0.0, well=0.0):
        """VSS and VDD rails on met1 over their taps, with the taps' implants and the n-well, from x0
        to x1; implant and well grow those two past the ends."""
        self.rect(MET1, x0, 0, x1, RAIL)
        self.rect(MET1, x0, H - RAIL, x1, H)
        self.rect(TAP, x0, 0.10, x1, 0.38)
        self.rect(TAP, x0, H - 0.38, x1, H - 0.10)
        self.rect(LI, x0, 0.155, x1, 0.325)
        self.rect(LI, x0, H - 0.325, x1, H - 0.155)
        self.rect(PSDM, x0 - implant, -0.025, x1 + implant, 0.505)
        self.rect(NSDM, x0 - implant, H - 0.505, x1 + implant, H + 0.025)
        self.rect(NWELL, x0 - well, NWELL_Y0, x1 + well, H + 0.19)

    def rails(self, width):
        """Rails, tap contacts, the rows' implants and the n-well over the full cell width. Draw it
        after every device: each row's implant encloses the tallest diffusion of the row by 0.125."""
        self.railed = True
        self.rail_strips(0.0, width)
        x = 0.17
        while x < width - 0.17:
            for y in (0.24, H - 0.24):
                self.square(LICON, x, y, 0.17)
            x += 0.34
        x = 0.18
        while x < width - 0.18:
            for y in (0.24, H - 0.24):
                self.square(MCON, x, y, 0.17)
            x += 0.36
        self.rect(NSDM, 0.0, Y_NB - 0.125, width, self.n_top + 0.125)
        self.rect(PSDM, 0.0, self.p_bot - 0.125, width, Y_PT + 0.125)
        self.rect(BOUNDARY, 0.0, 0.0, width, H)

def schematic_sizes(path, subckt):
    """W and L of each device of a subcircuit in the schematic, so that the layout draws its sizes."""
    sizes, inside = {}, False
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == subckt
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].lower().startswith("x"):
                params = dict(w.split("=") for w in words if "=" in w)
                sizes[words[0].lower()] = (float(params["w"]), float(params["l"]))
    if not sizes:
        raise SystemExit(f"layout: no devices of {subckt} in {path}")
    return sizes


HALF = schematic_sizes(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "delay_line_half.sp"),
                       "delay_line_half")


def half_cell(layout):
    """One half-cell; the line places 16 of these (14 and a dummy at each end) in one orientation.
    Sizes come from cells/delay_line_half.sp; columns sit 0.27 apart in diffusion.

    Columns, left to right: input buffer A, bypass pair [a | out], delayed pair [out | c], second
    delay inverter C and first delay inverter B (both drains on the left), enable inverter. Each pair
    takes its input from the inverter beside it through li1 inside the diffusion rows, so that only
    the output crosses the channel between the pairs: the input and output of a pair meet only
    across its own gate."""
    c = Cell(layout, "delay_line_half")
    xs, x = [], 0.235 + SD
    for dev in ("xap", "xtbp", "xtdp", "xcp", "xbp", "xenp"):
        xs.append(round(x, 3))
        x += HALF[dev][1] + SD + 0.27 + SD
    x_a, x_tb, x_td, x_c, x_b, x_en = xs
    width = round(x_en + HALF["xenp"][1] + SD + 0.135, 2)

    # Buffer the input (its gate is all the previous cell sees)
    a_pad, a_d = c.inverter(x_a, HALF["xap"][1], HALF["xap"][0], HALF["xan"][0], Y_CHAIN)
    # Delay pair at its matched length, drains facing the delayed pair
    c_pad, c_d = c.inverter(x_c, HALF["xcp"][1], HALF["xcp"][0], HALF["xcn"][0], Y_INV, mirror=True)
    b_pad, b_d = c.inverter(x_b, HALF["xbp"][1], HALF["xbp"][0], HALF["xbn"][0], Y_A, mirror=True)
    # Invert enable (minimum: drives two gate-pair gates)
    en_pad, en_d = c.inverter(x_en, HALF["xenp"][1], HALF["xenp"][0], HALF["xenn"][0], Y_EN)
    # b: first delay inverter's drain to the second's gate
    c.rect(LI, c_pad, Y_INV - 0.085, b_d + 0.085, Y_INV + 0.085)

    # Gate pairs: bypass PMOS en above, NMOS en_b below; delayed PMOS en_b above, NMOS en below
    bl, br, xb_pp, xb_pn = c.gate_pair(x_tb, HALF["xtbp"][0], 0.0, 0.0, straps=(False, True))
    dl, dr, xd_pp, xd_pn = c.gate_pair(x_td, HALF["xtdp"][0], 0.0, 0.0, straps=(True, False))
    # a and c: join each pair's input to the neighbouring drain inside both diffusion rows
    for y in (Y_NLINK, Y_PLINK):
        c.rect(LI, a_d - 0.085, y - 0.085, bl + 0.085, y + 0.085)
        c.rect(LI, dr - 0.085, y - 0.085, c_d + 0.085, y + 0.085)
    # out: both pairs' output straps, joined across the channel
    c.rect(MET1, br - 0.13, Y_OUT - 0.2, dl + 0.13, Y_CHAIN - 0.5)

    # en: port strap from the top edge to the enable inverter's gate, along the channel to the
    # delayed NMOS, and along the VDD rail to the bypass PMOS
    c.stack(en_pad, Y_EN, 2)
    c.rect(MET2, en_pad - 0.07, Y_EN, en_pad + 0.07, H)
    c.hwire(MET2, en_pad, xd_pn, Y_EN, 0.14)
    c.stack(xd_pn, Y_NPAD, 2)
    c.vwire(MET2, xd_pn, Y_NPAD, Y_EN, 0.14)
    c.hwire(MET2, en_pad, xb_pp, Y_ENTOP, 0.14)
    c.stack(xb_pp, Y_PPAD, 2)
    c.vwire(MET2, xb_pp, Y_PPAD, Y_ENTOP, 0.14)

    # en_b on met3: enable inverter drain to the delayed PMOS and the bypass NMOS
    c.stack(en_d, Y_OUT - 0.2, 3)          # 0.2 low: clear of the enable gate's landing
    c.hwire(MET3, en_d, xb_pn, Y_OUT, 0.3)
    c.stack(xd_pp, Y_PPAD, 3)
    c.vwire(MET3, xd_pp, Y_OUT, Y_PPAD, 0.3)
    c.stack(xb_pn, Y_NPAD, 3)
    c.vwire(MET3, xb_pn, Y_NPAD, Y_OUT, 0.3)

    # a to the first delay inverter's gate on met2
    c.stack(a_d, Y_A, 2)
    c.stack(b_pad, Y_A, 2)
    c.hwire(MET2, a_d, b_pad, Y_A, 0.14)

    # in and out lifted to met4 for the chain from cell to cell
    c.stack(a_pad, Y_CHAIN, 4)
    c.via(br, Y_CHAIN)
    c.via2(br, Y_CHAIN)
    c.via3(br, Y_CHAIN)

    c.rails(width)
    pins = {"in": (a_pad, Y_CHAIN), "out": (br, Y_CHAIN), "en": (en_pad, H - 0.2)}
    return c, width, pins


# Front-end channel tracks (met2)
Y_RENB, Y_REN, Y_CLKN, Y_RINGN, Y_JOIN = 4.0, 3.5, 3.0, 2.6, 4.3


def front_end(layout):
    """Ring-enable inverter, clock and ring gates, mux, two buffers and the closed gate pair that
    drives half-cell 0 like a cell output."""
    c = Cell(layout, "delay_line_front")
    x = 0.30 + SD                        # first gate, 0.3 from the cell's left edge
    # Invert ring enable
    f0_pad, f0_d = c.inverter(x, 0.15, 0.42, 0.42, Y_REN)
    x += 0.15 + SD + 0.27 + SD
    # Gate the clock: clk_n = NAND(clk_in, ring_en_b)
    f1a, f1b, f1o, _ = c.nand2(x, 0.84, 0.84, Y_JOIN)
    x += 0.58 + SD + 0.50 + SD
    # Gate the ring: ring_n = NAND(ring_in, ring_en)
    f2a, f2b, f2o, _ = c.nand2(x, 0.84, 0.84, Y_JOIN)
    x += 0.58 + SD + 0.50 + SD
    # Select: mux = NAND(clk_n, ring_n); its output joins the next inverter's gate at Y_JOIN
    f3a, f3b, f3o, f3r = c.nand2(x, 0.84, 0.84, Y_JOIN)
    x += 0.58 + SD + 0.27 + SD
    f4_pad, f4_d = c.inverter(x, 0.15, 1.26, 0.84, Y_JOIN)
    c.rect(LI, f3r, Y_JOIN - 0.085, f4_pad, Y_JOIN + 0.085)
    x += 0.15 + SD + 0.27 + SD
    f5_pad, f5_d = c.inverter(x, 0.15, 1.68, 1.12, Y_INV)
    c.rect(LI, f4_d - 0.085, Y_INV - 0.085, f5_pad, Y_INV + 0.085)
    x += 0.15 + SD + 0.27 + SD
    # Closed gate pair: PMOS gate on VSS, NMOS gate on VDD
    tl, tr, tpp, tpn = c.gate_pair(x, 1.26, 0.3, -0.3)
    c.rect(LI, f5_d - 0.085, Y_INV - 0.085, tl + 0.085, Y_INV + 0.085)
    c.square(MCON, tl, Y_INV, 0.17)
    c.stack(tpp, Y_PPAD, 2)
    c.vwire(MET2, tpp, 0.24, Y_PPAD, 0.14)
    c.via(tpp, 0.24)
    c.stack(tpn, Y_NPAD, 2)
    c.vwire(MET2, tpn, Y_NPAD, H - 0.24, 0.14)
    c.via(tpn, H - 0.24)

    def to_top_pad(x_from, y_track, x_pad, y_end):
        """A channel net on met2: from a li1 point at y_track to a gate contact above the PMOS, and
        on up to y_end."""
        c.stack(x_from, y_track, 2)
        c.stack(x_pad, Y_PPAD, 2)
        c.hwire(MET2, x_from, x_pad, y_track, 0.14)
        c.vwire(MET2, x_pad, y_track, y_end, 0.14)

    # ring_en_b: inverter drain to the clock gate's second input
    to_top_pad(f0_d, Y_RENB, f1b, Y_PPAD)
    # ring_en: inverter gate to the ring gate's second input, and the port above it
    to_top_pad(f0_pad, Y_REN, f2b, H)
    # clk_n and ring_n: gate outputs to the mux inputs
    to_top_pad(f1o, Y_CLKN, f3a, Y_PPAD)
    to_top_pad(f2o, Y_RINGN, f3b, Y_PPAD)
    # clk_in and ring_in ports above their gates
    c.stack(f1a, Y_PPAD, 2)
    c.vwire(MET2, f1a, Y_PPAD, H, 0.14)
    c.stack(f2a, Y_PPAD, 2)
    c.vwire(MET2, f2a, Y_PPAD, H, 0.14)

    # c0: gate pair output, lifted to met4 clear of the pair's gate wires
    x_hop = tr + 0.6
    c.hwire(MET1, tr, x_hop, Y_CHAIN, 0.26)
    c.via(x_hop, Y_CHAIN)
    c.via2(x_hop, Y_CHAIN)
    c.via3(x_hop, Y_CHAIN)
    width = round(x_hop + 0.45, 2)
    c.rails(width)
    pins = {"clk_in": (f1a, H - 0.1), "ring_in": (f2a, H - 0.1), "ring_en": (f2b, H - 0.1), "c0": (x_hop, Y_CHAIN)}
    return c, width, pins


def out_buffer(layout):
    """Output buffer: one inverter, then three in parallel (PMOS 3 x 1.68, NMOS 3 x 0.84)."""
    c = Cell(layout, "delay_line_out")
    x = 0.30 + SD
    o0_pad, o0_d = c.inverter(x, 0.15, 1.68, 1.12, Y_CHAIN)
    c.mcon(o0_pad, Y_CHAIN)
    drains, gates = [], []
    for i in range(3):
        x += 0.15 + SD + 0.27 + SD
        pad, d = c.inverter(x, 0.15, 1.68, 0.84, Y_INV)
        drains.append(d)
        gates.append(x)
        if i == 0:
            c.rect(LI, o0_d - 0.085, Y_INV - 0.085, pad, Y_INV + 0.085)
    # Join the three gates with poly and the three drains with met1
    c.rect(POLY, gates[0], 2.80, gates[-1] + 0.15, 3.00)
    for d in drains:
        c.mcon(d, Y_CHAIN)
    width = round(drains[-1] + 0.6, 2)
    c.hwire(MET1, drains[0], width, Y_CHAIN, 0.26)
    c.rails(width)
    pins = {"c14": (o0_pad, Y_CHAIN), "out": (width - 0.15, Y_CHAIN)}
    return c, width, pins


def end_cap(cell, x0, x1):
    """Rails, taps and wells past the row's ends, so that the end cells' taps and wells are enclosed."""
    cell.rail_strips(x0, x1, implant=0.125, well=0.18)

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_line.gds"
    layout = kdb.Layout()
    layout.dbu = DBU
    half, hw, hp = half_cell(layout)
    front, fw, fp = front_end(layout)
    back, bw, bp = out_buffer(layout)
    top = Cell(layout, "delay_line")

    def place(cell, x):
        top.cell.insert(kdb.DCellInstArray(cell.cell.cell_index(), kdb.DTrans(x, 0)))

    # Place the front end, the dummies around the 14 half-cells, and the output buffer
    place(front, 0.0)
    xs = [fw + i * hw for i in range(16)]
    for x in xs:
        place(half, x)
    xb = fw + 16 * hw
    place(back, xb)
    end_cap(top, -0.5, 0.0)
    end_cap(top, xb + bw, xb + bw + 0.5)
    top.rect(BOUNDARY, -0.5, 0.0, xb + bw + 0.5, H)

    # Tie each dummy's input to VSS and its enable to VDD
    for x in (xs[0], xs[15]):
        top.vwire(MET1, x + hp["in"][0], 0.24, Y_CHAIN, 0.26)
        top.via(x + hp["en"][0], H - 0.24)

    # Chain the half-cells on met4: out of cell i to in of cell i+1
    for i in range(1, 14):
        top.hwire(MET4, xs[i] + hp["out"][0], xs[i + 1] + hp["in"][0], Y_CHAIN, 0.3)

    # c0 and c14 over the dummies on met4, clear of the dummies' own in and out landings
    xa = xs[1] + hp["in"][0]
    top.vwire(MET4, fp["c0"][0], Y_CHAIN, Y_HOP, 0.3)
    top.hwire(MET4, fp["c0"][0], xa, Y_HOP, 0.3)
    top.vwire(MET4, xa, Y_CHAIN, Y_HOP, 0.3)
    xh = xs[14] + hp["out"][0]
    xo = xb + bp["c14"][0]
    top.via(xo, Y_CHAIN)
    top.via2(xo, Y_CHAIN)
    top.via3(xo, Y_CHAIN)
    top.vwire(MET4, xh, Y_CHAIN, Y_HOP, 0.3)
    top.hwire(MET4, xh, xo, Y_HOP, 0.3)
    top.vwire(MET4, xo, Y_CHAIN, Y_HOP, 0.3)

    # Label the ports on metal in the top cell
    for name in ("clk_in", "ring_in", "ring_en"):
        top.label(MET2, fp[name][0], fp[name][1], name)
    for i in range(14):
        top.label(MET2, xs[i + 1] + hp["en"][0], hp["en"][1], f"en{i}")
    top.label(MET1, xb + bp["out"][0], bp["out"][1], "out")
    top.label(MET1, 1.0, H - 0.24, "vdd")
    top.label(MET1, 1.0, 0.24, "vss")

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"delay_line: {xb + bw + 1.0:.2f} x {H:.2f} um")

    # Write the half-cell alone, with its ports labelled, for the half-cell benches
    alone = kdb.Layout()
    alone.dbu = DBU
    cell, hw, hp = half_cell(alone)
    for name in ("in", "out"):
        cell.label(MET4, hp[name][0], hp[name][1], name)
    cell.label(MET2, hp["en"][0], hp["en"][1], "en")
    cell.label(MET1, 1.0, H - 0.24, "vdd")
    cell.label(MET1, 1.0, 0.24, "vss")
    end_cap(cell, -0.5, 0.0)
    end_cap(cell, hw, hw + 0.5)
    alone.write(os.path.join(os.path.dirname(out) or ".", "delay_line_half.gds"))


if __name__ == "__main__":
    main()
