import math
import os
import sys

import klayout.db as kdb

GRID = 0.005
PITCH = 0.8
SD = 0.40

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "m2label": (69, 5), "m2pin": (69, 16),
}

# unit capacitor and the common-centroid core, one letter a unit (Csp, Cfp, Csn, Cfn)
UNIT = 7.74
ARRAY = ["ABCD", "CDAB", "BADC", "DCBA"]
ARRAY_NETS = {"A": "botsp", "B": "botfp", "C": "botsn", "D": "botfn"}
ARRAY_TOP = {"A": "sump", "B": "sump", "C": "sumn", "D": "sumn"}

# the quarter stage's one unit a capacitor, each side's Cs and Cf on a diagonal
ARRAY_QUARTER = ["AC", "DB"]

# ota devices: name, model, w, l, drain, gate, source, body, row, position
# position < 0 is left of the centre line, > 0 its mirror image on the right
# each booster loop sits in one row with its cascode, pmos and nmos mixed, so that its shift and
# gate nodes never reach a spine: routed across both rows they carried 33 to 35 fF each, which
# slowed the boosters more than the halved cascodes sped them up
OTA = [
    ("xsfp", "nfet_01v8", 20, 1, "foldp", "vbn", "vss", "vss", 0, -7),
    ("xscp", "nfet_01v8", 20, 1, "foldp", "cmfb", "vss", "vss", 0, -6),
    ("xdp", "nfet_01v8_lvt", 2, 0.5, "shiftp", "shiftp", "foldp", "vss", 0, -5),
    ("xdsp", "pfet_01v8", 1.25, 1, "shiftp", "vbp", "vdd", "vdd", 0, -4),
    ("xbnp", "nfet_01v8", 0.5, 1, "gatep", "shiftp", "vss", "vss", 0, -3),
    ("xblp", "pfet_01v8", 5, 2, "gatep", "vbp", "vdd", "vdd", 0, -2),
    ("xcnp", "nfet_01v8", 20, 0.5, "outp", "gatep", "foldp", "vss", 0, -1),
    ("xin", "pair", 128, 0.35, "foldn foldp", "sumn sump", "tail", "tail", 0, 0),
    ("xcnn", "nfet_01v8", 20, 0.5, "outn", "gaten", "foldn", "vss", 0, 1),
    ("xbln", "pfet_01v8", 5, 2, "gaten", "vbp", "vdd", "vdd", 0, 2),
    ("xbnn", "nfet_01v8", 0.5, 1, "gaten", "shiftn", "vss", "vss", 0, 3),
    ("xdsn", "pfet_01v8", 1.25, 1, "shiftn", "vbp", "vdd", "vdd", 0, 4),
    ("xdn", "nfet_01v8_lvt", 2, 0.5, "shiftn", "shiftn", "foldn", "vss", 0, 5),
    ("xscn", "nfet_01v8", 20, 1, "foldn", "cmfb", "vss", "vss", 0, 6),
    ("xsfn", "nfet_01v8", 20, 1, "foldn", "vbn", "vss", "vss", 0, 7),
    ("xlp", "pfet_01v8", 56, 1, "loadp", "vbp", "vdd", "vdd", 1, -6),
    ("xdpp", "pfet_01v8", 10, 0.5, "shpp", "shpp", "loadp", "vdd", 1, -5),
    ("xdkp", "nfet_01v8", 1, 1, "shpp", "vbnc", "vss", "vss", 1, -4),
    ("xbpp", "pfet_01v8", 1.2, 0.5, "gpp", "shpp", "vdd", "vdd", 1, -3),
    ("xbkp", "nfet_01v8", 2.4, 1, "gpp", "vbnc", "vss", "vss", 1, -2),
    ("xcpp", "pfet_01v8", 56, 0.5, "outp", "gpp", "loadp", "vdd", 1, -1),
    ("xtail", "pfet_01v8", 80, 1, "tail", "vbp", "vdd", "vdd", 1, 0),
    ("xcpn", "pfet_01v8", 56, 0.5, "outn", "gpn", "loadn", "vdd", 1, 1),
    ("xbkn", "nfet_01v8", 2.4, 1, "gpn", "vbnc", "vss", "vss", 1, 2),
    ("xbpn", "pfet_01v8", 1.2, 0.5, "gpn", "shpn", "vdd", "vdd", 1, 3),
    ("xdkn", "nfet_01v8", 1, 1, "shpn", "vbnc", "vss", "vss", 1, 4),
    ("xdpn", "pfet_01v8", 10, 0.5, "shpn", "shpn", "loadn", "vdd", 1, 5),
    ("xln", "pfet_01v8", 56, 1, "loadn", "vbp", "vdd", "vdd", 1, 6),
]

# the quarter amplifier: stacked current sources as two devices each, the booster compensation
# capacitors in their booster's row beside the cascode they drive
OTA_QUARTER = [
    ("xsfp", "nfet_01v8", 13.3, 1, "foldp", "vbn", "vss", "vss", 0, -10),
    ("xscp", "nfet_01v8", 13.3, 1, "foldp", "cmfb", "vss", "vss", 0, -9),
    ("xdp", "nfet_01v8_lvt", 4, 0.5, "shiftp", "shiftp", "foldp", "vss", 0, -8),
    ("xdsp1", "pfet_01v8", 5, 1, "dsp1", "vbp", "vdd", "vdd", 0, -7),
    ("xdsp2", "pfet_01v8", 5, 1, "shiftp", "vbp", "dsp1", "vdd", 0, -6),
    ("xbnp", "nfet_01v8", 1, 1.25, "gatep", "shiftp", "vss", "vss", 0, -5),
    ("xblp1", "pfet_01v8", 20, 2, "blp1", "vbp", "vdd", "vdd", 0, -4),
    ("xblp2", "pfet_01v8", 20, 2, "gatep", "vbp", "blp1", "vdd", 0, -3),
    ("xccp", "cap_mim_m3_1", 3.4, 3.4, "gatep", "vss", "", "", 0, -2),
    ("xcnp", "nfet_01v8", 14, 0.5, "outp", "gatep", "foldp", "vss", 0, -1),
    ("xin", "pair", 36, 0.35, "foldn foldp", "sumn sump", "tail", "tail", 0, 0),
    ("xcnn", "nfet_01v8", 14, 0.5, "outn", "gaten", "foldn", "vss", 0, 1),
    ("xccn", "cap_mim_m3_1", 3.4, 3.4, "gaten", "vss", "", "", 0, 2),
    ("xbln2", "pfet_01v8", 20, 2, "gaten", "vbp", "bln1", "vdd", 0, 3),
    ("xbln1", "pfet_01v8", 20, 2, "bln1", "vbp", "vdd", "vdd", 0, 4),
    ("xbnn", "nfet_01v8", 1, 1.25, "gaten", "shiftn", "vss", "vss", 0, 5),
    ("xdsn2", "pfet_01v8", 5, 1, "shiftn", "vbp", "dsn1", "vdd", 0, 6),
    ("xdsn1", "pfet_01v8", 5, 1, "dsn1", "vbp", "vdd", "vdd", 0, 7),
    ("xdn", "nfet_01v8_lvt", 4, 0.5, "shiftn", "shiftn", "foldn", "vss", 0, 8),
    ("xscn", "nfet_01v8", 13.3, 1, "foldn", "cmfb", "vss", "vss", 0, 9),
    ("xsfn", "nfet_01v8", 13.3, 1, "foldn", "vbn", "vss", "vss", 0, 10),
    ("xlp", "pfet_01v8", 39.2, 1, "loadp", "vbp", "vdd", "vdd", 1, -9),
    ("xdpp", "pfet_01v8", 15, 0.5, "shpp", "shpp", "loadp", "vdd", 1, -8),
    ("xdkp1", "nfet_01v8", 3, 1, "dkp1", "vbnc", "vss", "vss", 1, -7),
    ("xdkp2", "nfet_01v8", 3, 1, "shpp", "vbnc", "dkp1", "vss", 1, -6),
    ("xbpp", "pfet_01v8", 1.5, 0.55, "gpp", "shpp", "vdd", "vdd", 1, -5),
    ("xbkp1", "nfet_01v8", 6, 1, "bkp1", "vbnc", "vss", "vss", 1, -4),
    ("xbkp2", "nfet_01v8", 6, 1, "gpp", "vbnc", "bkp1", "vss", 1, -3),
    ("xcpcp", "cap_mim_m3_1", 4.4, 4.4, "gpp", "vdd", "", "", 1, -2),
    ("xcpp", "pfet_01v8", 39.2, 0.5, "outp", "gpp", "loadp", "vdd", 1, -1),
    ("xtail", "pfet_01v8", 49.28, 1, "tail", "vbp", "vdd", "vdd", 1, 0),
    ("xcpn", "pfet_01v8", 39.2, 0.5, "outn", "gpn", "loadn", "vdd", 1, 1),
    ("xcpcn", "cap_mim_m3_1", 4.4, 4.4, "gpn", "vdd", "", "", 1, 2),
    ("xbkn2", "nfet_01v8", 6, 1, "gpn", "vbnc", "bkn1", "vss", 1, 3),
    ("xbkn1", "nfet_01v8", 6, 1, "bkn1", "vbnc", "vss", "vss", 1, 4),
    ("xbpn", "pfet_01v8", 1.5, 0.55, "gpn", "shpn", "vdd", "vdd", 1, 5),
    ("xdkn2", "nfet_01v8", 3, 1, "shpn", "vbnc", "dkn1", "vss", 1, 6),
    ("xdkn1", "nfet_01v8", 3, 1, "dkn1", "vbnc", "vss", "vss", 1, 7),
    ("xdpn", "pfet_01v8", 15, 0.5, "shpn", "shpn", "loadn", "vdd", 1, 8),
    ("xln", "pfet_01v8", 39.2, 1, "loadn", "vbp", "vdd", "vdd", 1, 9),
]

# switch sizes of each cell under their schematic names, less the side letter: nmos width for
# a plain switch, nmos and pmos widths for a transmission gate
SWITCHES = {"xtop": (4,), "xrp": (40,), "xrn": (5,), "xrz": (40, 40),
            "xins": (15, 70), "xinf": (15, 70), "xfb": (15, 45)}
SWITCHES_QUARTER = {"xtop": (1,), "xrp": (10,), "xrn": (1.25,), "xrz": (10, 10),
                    "xins": (3.75, 17.5), "xinf": (3.75, 17.5), "xfb": (3.75, 11.25)}

# fingers stay in the kit's widest model bin (7 um and up) wherever the schematic device is in it,
# so that the drawn amplifier simulates as its schematic does. the quarter amplifier drawn in 2.4 to
# 4 um fingers settled faster, but drew 15 % less supply current than the schematic that its gain and
# loop benches simulate. the quarter input pair, four 9 um fingers a side, is the one exception
FINGER = 12.0

QUIET = {"sump", "sumn", "outp", "outn", "botsp", "botsn", "botfp", "botfn",
         "cmfb", "topp", "topn", "botp", "botn"}
CLOCKS = {"ps", "psb", "pa", "pab", "pse", "pseb", "dp", "dpb", "dz", "dzb", "dn", "dnb"}
CONTROL = {"cmfb", "topp", "topn", "botp", "botn"}

# summing-node collectors beside the array, dropping into the channel below it
COLLECT = {"sump": -30.4, "sumn": 30.4}
COLLECT_QUARTER = {"sump": -20.8, "sumn": 20.8}

# each drawn cell's tables. the quarter stage's wiring is large against its 125 fF units, so its
# quiet spines run up a corridor beside the array, its inputs count as quiet, its cmfb row has the
# output switch and sense capacitor next to the equaliser, and its source and drain strips are
# 0.35 um, the least that keeps local interconnect apart at l = 0.15
CELLS = {
    "mdac": {"ota": OTA, "array": ARRAY, "switches": SWITCHES, "collect": COLLECT},
    "mdac_quarter": {"ota": OTA_QUARTER, "array": ARRAY_QUARTER, "switches": SWITCHES_QUARTER,
                     "collect": COLLECT_QUARTER, "corridor": (28, 38), "quiet": ("inp", "inn"),
                     "outputs_inside": True, "sd": 0.35},
}

PORTS = ("inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab "
         "vbp vbpc vbnc vbn vdd vss").split()


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("m1", x, y, 0.32)
        self.square("m2", x, y, 0.32)


class Tile:
    """One placed device: its cell, bounding box and pins as (net, y, x low, x high)."""

    def __init__(self, cell, bbox, pins):
        self.cell = cell
        self.bbox = bbox
        self.pins = pins

    def renamed(self, nets):
        return Tile(self.cell, self.bbox, [(nets[i], y, a, b) for i, (_, y, a, b) in enumerate(self.pins)])


class Builder:
    def __init__(self, name="mdac", sd=SD):
        self.sd = sd
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.draw = Drawing(self.layout, self.top)
        self.cells = {}

    # one mos with its fingers, straps, gate bars and body tap
    def mos(self, model, wf, l, regions, gates, straps, bars, pads=None):
        pads = pads or {}
        key = (model, wf, l, tuple(regions), tuple(gates), tuple(sorted(straps.items())),
               tuple(sorted(bars.items())), tuple(sorted(pads.items())))
        if key in self.cells:
            return self.cells[key]
        name = "%s_%d" % (model.replace("_01v8", ""), len(self.cells))
        cell = self.layout.create_cell(name)
        d = Drawing(self.layout, cell)
        pmos = model.startswith("pfet") or model == "pair"
        lvt = model.endswith("lvt") or model == "pair"
        nf = len(gates)
        sd = self.sd
        width = (nf + 1) * sd + nf * l

        # diffusion and implant
        d.box("diff", 0, 0, width, wf)
        d.box("psdm" if pmos else "nsdm", -0.13, -0.13, width + 0.13, wf + 0.13)
        if lvt:
            d.box("lvtn", -0.25, -0.25, width + 0.25, wf + 0.25)

        ups = [level for side, level in straps.values() if side == "up"]
        downs = [level for side, level in straps.values() if side == "down"]
        n_up = max(ups) + 1 if ups else 0
        n_down = max(downs) + 1 if downs else 0

        def strap_y(side, level):
            return wf + 0.5 + 0.75 * level if side == "up" else -0.5 - 0.75 * level

        # source and drain contacts
        count = int((wf - 0.12 - 0.17) / 0.34 + 1e-9) + 1
        span = (count - 1) * 0.34 + 0.17
        start = snap((wf - span) / 2)
        li_low, li_high = start - 0.08, start + span + 0.08
        for i, net in enumerate(regions):
            xc = sd / 2 + i * (sd + l)
            for k in range(count):
                d.square("licon", xc, start + 0.085 + 0.34 * k, 0.17)
            d.box("li", xc - 0.165, li_low, xc + 0.165, li_high)
            mcount = int((li_high - li_low - 0.17) / 0.36 + 1e-9) + 1
            mstart = snap((li_low + li_high) / 2 - (mcount - 1) * 0.18)
            for k in range(mcount):
                d.square("mcon", xc, mstart + 0.36 * k, 0.17)
            side, level = straps[net]
            ys = strap_y(side, level)
            if side == "up":
                d.box("m1", xc - 0.16, li_low - 0.06, xc + 0.16, ys + 0.16)
            else:
                d.box("m1", xc - 0.16, ys - 0.16, xc + 0.16, li_high + 0.06)
            d.via1(xc, ys)

        top_edge = wf + 0.5 + 0.75 * (n_up - 1) + 0.21 if n_up else wf
        bottom_edge = -0.5 - 0.75 * (n_down - 1) - 0.21 if n_down else 0
        bar_top = max(wf + 0.45, top_edge + 0.3)
        bar_bottom = min(-0.45, bottom_edge - 0.3) - 0.37
        lowest = bottom_edge - 0.15

        # gate bars, each with its contact pad beside the diffusion
        bar_pins = []
        for side in ("top", "bottom"):
            fingers = [i for i, g in enumerate(gates) if bars[g] == side]
            if not fingers:
                continue
            y0 = bar_top if side == "top" else bar_bottom
            y1 = y0 + 0.37
            yc = y0 + 0.185
            xs = [sd + i * (sd + l) + l / 2 for i in fingers]
            for i in fingers:
                x = sd + i * (sd + l)
                if side == "top":
                    d.box("poly", x, -0.15, x + l, y1)
                else:
                    d.box("poly", x, y0, x + l, wf + 0.15)
            if pads.get(side) == "right":
                pad = width + 0.59
                xa, xb = xs[0], pad
            else:
                pad = -0.59
                xa, xb = pad, xs[-1]
            d.box("poly", xa - 0.2 if xa == pad else xa - max(l / 2, 0.135), y0,
                  xb + 0.2 if xb == pad else xb + max(l / 2, 0.135), y1)
            for x in [pad] + xs:
                d.square("licon", x, yc, 0.17)
            d.box("npc", xa - 0.185, y0 - 0.01, xb + 0.185, y1 + 0.01)
            d.box("li", xa - 0.165, y0 + 0.02, xb + 0.165, y1 - 0.02)
            d.square("mcon", pad, yc, 0.17)
            d.box("m1", pad - 0.16, yc - 0.2, pad + 0.16, yc + 0.2)
            d.via1(pad, yc)
            bar_pins.append((side, yc, pads.get(side) == "right"))
            if side == "bottom":
                lowest = y0

        # body tap
        tap_top = lowest - 0.45
        tap_bottom = tap_top - 0.41
        tap_y = (tap_top + tap_bottom) / 2
        tx0, tx1 = -0.8, width + 0.4
        d.box("tap", tx0, tap_bottom, tx1, tap_top)
        d.box("nsdm" if pmos else "psdm", tx0 - 0.13, tap_bottom - 0.13, tx1 + 0.13, tap_top + 0.13)
        d.box("li", tx0 + 0.07, tap_bottom + 0.04, tx1 - 0.07, tap_top - 0.04)
        d.box("m1", tx0 + 0.05, tap_y - 0.2, tx1 - 0.05, tap_y + 0.2)
        x = tx0 + 0.235
        while x + 0.085 <= tx1 - 0.15:
            d.square("licon", x, tap_y, 0.17)
            d.square("mcon", x, tap_y, 0.17)
            x += 0.5
        x = tx0 + 0.3
        while x + 0.16 <= tx1 - 0.05:
            d.square("via1", x, tap_y, 0.15)
            x += 1.0
        if pmos:
            d.box("nwell", tx0 - 0.35, tap_bottom - 0.35, max(tx1, width) + 0.35, wf + 0.35)

        # metal2 straps where the risers land, the gate's kept short beside its pad
        npins = len(set(regions)) + len(bar_pins) + 1
        x0 = -1.3
        x1 = max(width + 0.9, x0 + PITCH * (npins + 1) + 0.6)
        pins = []
        for side, yc, right in bar_pins:
            lo, hi = (width - 0.8, x1 - 0.1) if right else (x0 + 0.1, 0.4)
            d.box("m2", lo, yc - 0.21, hi, yc + 0.21)
            pins.append(("g:" + side, yc, lo + 0.25, hi - 0.25))
        for net in sorted(set(regions), key=regions.index):
            ys = strap_y(*straps[net])
            d.box("m2", x0 + 0.1, ys - 0.21, x1 - 0.1, ys + 0.21)
            pins.append(("s:" + net, ys, x0 + 0.35, x1 - 0.35))
        d.box("m2", x0 + 0.1, tap_y - 0.21, x1 - 0.1, tap_y + 0.21)
        pins.append(("b", tap_y, x0 + 0.35, x1 - 0.35))

        y_low = tap_bottom - 0.5
        y_high = (bar_top + 0.37 if any(bars[g] == "top" for g in gates) else top_edge) + 0.3
        tile = Tile(cell, (x0, y_low, x1, y_high), pins)
        self.cells[key] = tile
        return tile

    def transistor(self, model, w, l, drain, gate, source, body, finger=FINGER, low=False):
        nf = max(1, math.ceil(w / finger - 1e-9))
        wf = snap(w / nf)
        assert abs(wf * nf - w) / w < 0.005, (model, w)
        regions = ["d" if i % 2 == 0 else "s" for i in range(nf + 1)]
        # both straps under the device when low, for a trunk below the row
        straps = {"d": ("down", 1), "s": ("down", 0)} if low else {"d": ("up", 0), "s": ("down", 0)}
        tile = self.mos(model, wf, l, regions, ["g"] * nf, straps, {"g": "top"})
        nets = {"s:d": drain, "s:s": source, "g:top": gate, "b": body}
        return tile.renamed([nets[p[0]] for p in tile.pins])

    # interdigitated input pair, ABBA units of two fingers around a shared drain, so both
    # halves share one centroid
    def pair(self, w, l, drains, gates, source, body, finger=FINGER):
        fingers_each = 4 * max(1, math.ceil(w / finger / 4 - 1e-9))
        wf = snap(w / fingers_each)
        order = ["a", "b", "b", "a"] * (fingers_each // 4)
        regions, fingers = [], []
        for unit in order:
            regions += ["s", "d" + unit]
            fingers += [unit, unit]
        regions.append("s")
        tile = self.mos("pair", wf, l, regions, fingers,
                        {"s": ("up", 0), "da": ("up", 1), "db": ("down", 0)},
                        {"a": "top", "b": "bottom"}, {"top": "right", "bottom": "left"})
        nets = {"s:s": source, "s:da": drains[0], "s:db": drains[1], "g:top": gates[0],
                "g:bottom": gates[1], "b": body}
        return tile.renamed([nets[p[0]] for p in tile.pins])

    # one mim capacitor with its plates brought out to straps, both below it when low
    def mim(self, w, top, bottom, low=False):
        key = ("mim", w, low)
        if key not in self.cells:
            cell = self.layout.create_cell("mim_%d" % len(self.cells))
            d = Drawing(self.layout, cell)
            d.box("capm", 0, 0, w, w)
            d.box("m3", -0.14, -1.0, w + 0.14, w + 0.14)
            x = 0.3
            while x + 0.1 <= w - 0.2:
                d.square("via2", x, -0.6, 0.2)
                x += 0.6
            d.box("m2", -3.5, -0.81, w + 0.14, -0.39)
            for vy in [0.35 + 0.8 * k for k in range(int((w - 0.7) / 0.8) + 1)]:
                d.square("via3", w / 2 - 0.2, vy, 0.2)
                d.square("via3", w / 2 + 0.2, vy, 0.2)
            ty = -1.95 if low else w + 1.95
            if low:
                d.box("m4", w / 2 - 0.5, ty - 0.35, w / 2 + 0.5, w - 0.15)
            else:
                d.box("m4", w / 2 - 0.5, 0.15, w / 2 + 0.5, ty + 0.35)
            d.box("m3", w / 2 - 0.3, ty - 0.35, w / 2 + 0.3, ty + 0.35)
            d.square("via3", w / 2, ty, 0.2)
            d.square("via2", w / 2, ty, 0.2)
            d.box("m2", -3.5, ty - 0.21, w + 0.8, ty + 0.21)
            bbox = (-3.7, -2.6, w + 1.0, w + 0.5) if low else (-3.7, -1.3, w + 1.0, w + 2.6)
            self.cells[key] = Tile(cell, bbox, [("bottom", -0.6, -3.3, -2.2), ("top", ty, -3.3, w + 0.6)])
        tile = self.cells[key]
        return tile.renamed([bottom, top])

    # transmission gate with its switched well: switch pair, followers and park device
    def tgate(self, a, b, on, onb, wn, wp, well):
        wpark = max(0.42, wp / 20)
        return [
            self.transistor("nfet_01v8_lvt", wn, 0.15, a, on, b, "vss"),
            self.transistor("pfet_01v8_lvt", wp, 0.35, a, onb, b, well),
            self.transistor("pfet_01v8_lvt", 2, 1, a, onb, well, well),
            self.transistor("nfet_01v8_lvt", 0.42, 0.15, a, on, well, "vss"),
            self.transistor("pfet_01v8", wpark, 0.35, "vdd", on, well, "vdd"),
        ]


class Row:
    """Tiles side by side, the right-hand ones mirrored, with a channel of metal2 trunks above and,
    for the nets in below, one under the tiles."""

    def __init__(self, left, centre, right, above=(), below=(), clear=0.0, quiet=QUIET):
        self.placed = []
        self.quiet = set(quiet)
        self.below = set(below)
        widths = [t.bbox[2] - t.bbox[0] for t in centre]
        total = sum(widths) + 1.5 * max(0, len(centre) - 1)
        x = -total / 2
        for tile in centre:
            self.placed.append((tile, x - tile.bbox[0], False))
            x += tile.bbox[2] - tile.bbox[0] + 1.5
        edge = min(-total / 2 - 1.5 if centre else -0.75, -clear)
        for tile, twin in zip(reversed(left), reversed(right)):
            ox = edge - tile.bbox[2]
            self.placed.append((tile, ox, False))
            self.placed.append((twin, -ox, True))
            edge = ox + tile.bbox[0] - 1.5
        self.height = max(t.bbox[3] - t.bbox[1] for t, _, _ in self.placed)
        self.x0 = min(ox + t.bbox[0] if not m else ox - t.bbox[2] for t, ox, m in self.placed)
        self.x1 = max(ox + t.bbox[2] if not m else ox - t.bbox[0] for t, ox, m in self.placed)

        # riser slots and the net on each, the mirrored twin taking the mirror image of its
        # partner's
        owner = {round(x / PITCH): net for net, x in above}
        slots = {}
        self.risers = []
        self.above = list(above)
        for index, (tile, ox, mirrored) in enumerate(self.placed):
            for k, (net, y, xa, xb) in enumerate(tile.pins):
                xa, xb = (ox - xb, ox - xa) if mirrored else (ox + xa, ox + xb)
                if mirrored and (index - 1, k) in slots:
                    slot = -slots[(index - 1, k)]
                else:
                    slot = math.ceil(xa / PITCH - 1e-9)
                    while slot in owner:
                        slot += 1
                    # where the pin has room, no clock riser runs up the row beside a quiet one
                    calm = slot
                    while calm in owner or self.beside(net, calm, owner):
                        calm += 1
                    if calm * PITCH <= xb + 1e-9:
                        slot = calm
                assert slot * PITCH <= xb + 1e-9 and slot not in owner, "no room for a riser of " + net
                owner[slot] = net
                slots[(index, k)] = slot
                self.risers.append((net, slot * PITCH, y - tile.bbox[1]))

    def beside(self, net, slot, owner):
        """Whether a riser of net at slot would run beside one of the other kind, quiet or clock."""
        other = CLOCKS if net in self.quiet else self.quiet if net in CLOCKS else set()
        return any(owner.get(slot + d) in other for d in (-1, 1))

    def nets(self):
        return {net for net, _, _ in self.risers} | {net for net, _ in self.above}

    def assign(self, spines):
        xs = {}
        for net, x, _ in self.risers:
            xs.setdefault(net, []).append(x)
        for net, x in self.above:
            xs.setdefault(net, []).append(x)
        spans = []
        for net, values in xs.items():
            lo, hi = min(values), max(values)
            if net in spines:
                lo, hi = min(lo, spines[net]), max(hi, spines[net])
            if hi - lo < 2.0:
                lo, hi = lo - 1.0, hi + 1.0
            spans.append((lo, hi, net))
        spans.sort()

        # the summing nodes, outputs, bottom plates and cmfb nodes get tracks of their own with a
        # free track beside each, to keep their coupling to the other trunks down
        ends = []
        self.track = {}
        for lo, hi, net in spans:
            if net in self.quiet and net not in self.below:
                self.track[net] = len(ends)
                ends += [math.inf, math.inf]
        lower = []
        for lo, hi, net in spans:
            if net in self.quiet and net not in self.below:
                continue
            chosen = lower if net in self.below else ends
            for t, last in enumerate(chosen):
                if last + 1.4 <= lo:
                    chosen[t] = hi
                    self.track[net] = t
                    break
            else:
                chosen.append(hi)
                self.track[net] = len(chosen) - 1
        self.spans = spans
        self.channel = PITCH * len(ends) + 1.0
        self.lower = PITCH * len(lower) + 1.0 if lower else 0.0

    # the first net of the lower channel, the widest, takes its bottom track, so the others lie
    # between it and the tiles' well straps
    def trunk_y(self, net, y0):
        if net in self.below:
            return y0 + 1.0 + PITCH * self.track[net]
        return y0 + self.lower + self.height + 0.8 + PITCH * self.track[net]

    def draw(self, b, y0, trunks):
        for tile, ox, mirrored in self.placed:
            oy = y0 + self.lower - tile.bbox[1]
            trans = kdb.DCplxTrans(1, 180, True, ox, oy) if mirrored else kdb.DCplxTrans(1, 0, False, ox, oy)
            b.top.insert(kdb.DCellInstArray(tile.cell.cell_index(), trans))
        for lo, hi, net in self.spans:
            y = self.trunk_y(net, y0)
            b.draw.box("m2", lo - 0.3, y - 0.21, hi + 0.3, y + 0.21)
            trunks.setdefault(net, []).append((y, lo, hi))
        for net, x, y in self.risers:
            yp = y0 + self.lower + y
            yt = self.trunk_y(net, y0)
            b.draw.box("m3", x - 0.2, min(yp, yt) - 0.2, x + 0.2, max(yp, yt) + 0.2)
            b.draw.square("via2", x, yp, 0.2)
            b.draw.square("via2", x, yt, 0.2)
        top = y0 + self.lower + self.height + self.channel
        for net, x in self.above:
            yt = self.trunk_y(net, y0)
            b.draw.box("m3", x - 0.2, yt - 0.2, x + 0.2, top + 1.0)
            b.draw.square("via2", x, yt, 0.2)
        return top


def draw_array(b, array, collect, x_centre, y0, spines, ends):
    """Common-centroid Cs and Cf of both sides in a square core with a ring of dummies."""
    d = b.draw
    pitch_x = UNIT + 2.0
    pitch_y = UNIT + 3.0
    side = len(array) + 2
    x0 = x_centre - (side - 1) / 2 * pitch_x - UNIT / 2
    assert all(abs(x - x_centre) > side / 2 * pitch_x for x in spines.values()), "a spine runs under the array"
    order = ["botsp", "botfp", "botsn", "botfn", "vss"]
    lines = {}
    gaps = {}
    for r in range(side):
        for c in range(side):
            x = x0 + c * pitch_x
            y = y0 + r * pitch_y
            cx = x + UNIT / 2
            core = 0 < r < side - 1 and 0 < c < side - 1
            kind = array[r - 1][c - 1] if core else None
            d.box("capm", x, y, x + UNIT, y + UNIT)
            d.box("m3", x - 0.14, y - 0.14, x + UNIT + 0.64, y + UNIT + 0.14)
            net = ARRAY_NETS[kind] if core else "vss"
            ly = y + 0.6 + 1.6 * order.index(net)
            d.square("via2", x + UNIT + 0.35, ly, 0.2)
            lines.setdefault((r, net), []).append(x + UNIT + 0.35)
            if not core:
                # dummy: top plate tied to its own bottom plate
                d.square("via3", cx, y + UNIT / 2, 0.2)
                d.square("via3", x + UNIT + 0.4, y + UNIT / 2, 0.2)
                d.box("m4", cx - 0.3, y + UNIT / 2 - 0.3, x + UNIT + 0.6, y + UNIT / 2 + 0.3)
                continue

            # top plate: one narrow metal4 strip, so little of it lies over the bottom plate
            for vy in [0.35 + 0.8 * k for k in range(int((UNIT - 0.7) / 0.8) + 1)]:
                d.square("via3", cx - 0.2, y + vy, 0.2)
                d.square("via3", cx + 0.2, y + vy, 0.2)
            top = ARRAY_TOP[kind]
            if top == "sump":
                gy = y + UNIT + 0.65
                d.box("m4", cx - 0.5, y + 0.15, cx + 0.5, gy + 0.25)
            else:
                gy = y - 0.65
                d.box("m4", cx - 0.5, gy - 0.25, cx + 0.5, y + UNIT - 0.15)
            gaps.setdefault((round(gy, 3), top), []).append(cx)

    # bottom-plate lines, p side out to the left and n side to the right
    for (r, net), xs in lines.items():
        ly = y0 + r * pitch_y + 0.6 + 1.6 * order.index(net)
        sx = spines[net]
        lo, hi = min(xs + [sx]), max(xs + [sx])
        d.box("m2", lo - 0.3, ly - 0.21, hi + 0.3, ly + 0.21)
        d.square("via2", sx, ly, 0.2)
        ends.setdefault(net, []).append(ly)

    # summing-node lines between the rows on metal4, gathered beside the array
    for (gy, net), xs in gaps.items():
        sx = collect[net]
        lo, hi = min(xs + [sx]), max(xs + [sx])
        d.box("m4", lo - 0.25, gy - 0.25, hi + 0.25, gy + 0.25)
    for net, sx in collect.items():
        ys = [gy for gy, n in gaps if n == net]
        d.box("m4", sx - 0.25, y0 - 1.7, sx + 0.25, max(ys) + 0.25)
        d.square("via3", sx, y0 - 1.45, 0.2)
        d.box("m3", sx - 0.2, y0 - 1.7, sx + 0.2, y0 - 1.2)
    return y0 + side * pitch_y


def plan(b, cell):
    ota_table, switches = cell["ota"], cell["switches"]
    rows = {}
    for _, model, w, l, drain, gate, source, body, row, position in ota_table:
        if model == "pair":
            tile = b.pair(w, l, drain.split(), gate.split(), source, body)
        elif model.startswith("cap"):
            tile = b.mim(w, drain, gate)
        else:
            tile = b.transistor(model, w, l, drain, gate, source, body)
        rows.setdefault(row, []).append((position, tile))
    ota = []
    for row in sorted(rows):
        entries = sorted(rows[row], key=lambda e: e[0])
        ota.append([[t for p, t in entries if p < 0], [t for p, t in entries if p == 0],
                    [t for p, t in reversed(entries) if p > 0]])

    # the top-plate switches sit beside the input pair, below the array
    top = switches["xtop"][0]
    ota[0][0].append(b.transistor("nfet_01v8", top, 0.15, "sump", "pse", "vcmi", "vss"))
    ota[0][2].append(b.transistor("nfet_01v8", top, 0.15, "sumn", "pse", "vcmi", "vss"))

    # cmfb, the equaliser and the control-node dummy in the middle
    result = []
    sides = []
    for s in "pn":
        sense, refresh = b.mim(6.17, "out" + s, "cmfb"), b.mim(6.17, "top" + s, "bot" + s, low=True)
        output = b.tgate("out" + s, "top" + s, "ps", "psb", 4, 6, "wso" + s)
        restore = b.tgate("vcm", "top" + s, "pa", "pab", 4, 6, "wrc" + s)
        control = [b.transistor("nfet_01v8_lvt", 2, 0.15, "bot" + s, "ps", "cmfb", "vss", low=True),
                   b.transistor("nfet_01v8_lvt", 2, 0.15, "vbn", "pa", "bot" + s, "vss")]
        if cell.get("outputs_inside"):
            # sense capacitor and output switch next to the equaliser, the rest outside them
            sides.append(control[::-1] + [refresh] + restore + [sense] + output)
        else:
            sides.append([sense, refresh] + output + restore + control)
    centre = b.tgate("outp", "outn", "ps", "psb", 4, 6, "weq")
    centre.append(b.transistor("nfet_01v8_lvt", 2, 0.15, "cmfb", "psb", "cmfb", "vss", low=True))
    result.append((sides[0], centre, sides[1]))

    # reference switches
    sides = []
    for s, up, down in (("p", "dpb", "dn"), ("n", "dnb", "dp")):
        tiles = [b.transistor("pfet_01v8_lvt", switches["xrp"][0], 0.35, "bots" + s, up, "vrefp", "vdd"),
                 b.transistor("nfet_01v8", switches["xrn"][0], 0.15, "bots" + s, down, "vrefn", "vss")]
        tiles += b.tgate("vcm", "bots" + s, "dz", "dzb", *switches["xrz"], "wrz" + s)
        sides.append(tiles)
    result.append((sides[0], [], sides[1]))

    # input and feedback switches
    sides = []
    for s in "pn":
        tiles = b.tgate("in" + s, "bots" + s, "ps", "psb", *switches["xins"], "wins" + s)
        tiles += b.tgate("in" + s, "botf" + s, "ps", "psb", *switches["xinf"], "winf" + s)
        tiles += b.tgate("out" + s, "botf" + s, "pa", "pab", *switches["xfb"], "wfb" + s)
        sides.append(tiles)
    result.append((sides[0], [], sides[1]))

    # from the bottom: cmfb, switches, then the ota right under the array
    cmfb, reference, switches = result
    result = [cmfb, switches, reference] + ota[::-1]
    return result


def build(name="mdac"):
    cell = CELLS[name]
    b = Builder(name, cell.get("sd", SD))
    entries = plan(b, cell)
    # the cmfb row's control node and refresh plates run under it, reached from straps under the
    # devices. clock risers that crossed or ran beside them in the channel above coupled 1.1 fF
    # from pa and 1.5 fF from ps onto the control node, each against less from its complement
    corridor = cell.get("corridor")
    clear = corridor[1] * PITCH + 1.2 if corridor else 0.0
    quiet = QUIET | set(cell.get("quiet", ()))
    rows = [Row(*entries[0], below=CONTROL, clear=clear, quiet=quiet)]
    rows += [Row(*entry, clear=clear, quiet=quiet) for entry in entries[1:-1]]
    rows.append(Row(*entries[-1], above=list(cell["collect"].items()), clear=clear, quiet=quiet))

    # spines for every net that leaves its row, just outside the rows that it passes, on
    # the side where most of its pins are. where the cell keeps a corridor free between its
    # centre and side tiles, the quiet nets run up it instead, right beside the array
    array_nets = ["botsp", "botfp", "vss", "botsn", "botfn"]
    reach = {}
    for k, row in enumerate(rows):
        for net in row.nets():
            reach.setdefault(net, []).append(k)
    for net in array_nets:
        reach[net].append(len(rows))
    shared = sorted(net for net, ks in reach.items() if len(ks) > 1)
    shared.sort(key=lambda net: (net not in array_nets, net not in quiet))
    spines = {}
    taken = []
    for net in shared:
        low, high = min(reach[net]), max(reach[net])
        passed = rows[low + (net not in rows[low].below):high + 1]
        xs = [x for row in rows for n, x, _ in row.risers if n == net]
        right = sum(xs) / len(xs) > 0.5 or net in ("botsn", "botfn")
        inside = corridor and net in quiet
        if inside:
            slot = corridor[0] if right else -corridor[0]
        elif right:
            slot = math.ceil((max(row.x1 for row in passed) + 1.6) / PITCH)
        else:
            slot = math.floor((min(row.x0 for row in passed) - 1.6) / PITCH)
        below = {round(x / PITCH) for _, x, _ in rows[low].risers}
        below |= {round(x / PITCH) for _, x in rows[low].above}
        if inside:
            below |= {round(x / PITCH) for _, x in rows[-1].above}
        while any(abs(t - slot) < 2 + bool(inside) and not (high < a or low > b) for t, a, b in taken) or \
                {slot - 1, slot, slot + 1} & below:
            slot += 1 if right else -1
        assert not inside or abs(slot) <= corridor[1], "no room in the corridor for " + net
        assert inside or all(row.x0 > slot * PITCH + 0.6 or row.x1 < slot * PITCH - 0.6 for row in passed)
        taken.append((slot, low, high))
        spines[net] = snap(slot * PITCH)
    for row in rows:
        row.assign(spines)

    trunks = {}
    y = 0.0
    for row in rows:
        y = row.draw(b, y, trunks)
    ends = {}
    draw_array(b, cell["array"], cell["collect"], 0.0, y + 2.0, {net: spines[net] for net in array_nets}, ends)

    for net, x in spines.items():
        ys = [t[0] for t in trunks.get(net, [])] + ends.get(net, [])
        b.draw.box("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for yt, _, _ in trunks.get(net, []):
            b.draw.square("via2", x, yt, 0.2)

    # port labels on the first trunk of each port
    for net in PORTS:
        if net not in trunks:
            # a port with nothing on it in the schematic gets a pad of its own
            y = 2.0 + 3.0 * len(trunks.get("", []))
            lo = hi = min(spines.values()) - 3.0
            b.draw.box("m2", lo - 1.0, y - 0.21, hi + 1.0, y + 0.21)
            trunks.setdefault("", []).append(y)
        else:
            y, lo, hi = trunks[net][0]
        x = snap((lo + hi) / 2)
        b.draw.box("m2pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        b.top.shapes(b.layout.layer(*LAYERS["m2label"])).insert(kdb.DText(net, x, y))
        b.top.shapes(b.layout.layer(*LAYERS["m2pin"])).insert(kdb.DText(net, x, y))
    return b


# the cell drawn is named by the file, build/layout/mdac_quarter.gds for the quarter stage
def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mdac.gds"
    name = os.path.splitext(os.path.basename(out))[0]
    if name not in CELLS:
        sys.exit("no cell %s, only %s" % (name, ", ".join(CELLS)))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    b = build(name)
    b.layout.write(out)
    box = b.top.dbbox()
    print("%s %.1f x %.1f um, %d cells" % (name, box.width(), box.height(), b.layout.cells()))


if __name__ == "__main__":
    main()
