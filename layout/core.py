"""Draws the crest-hold core (the OTA and its SC-CMFB) on sky130A with klayout.db and writes build/gds/core.gds."""

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2.label": (69, 5), "met2.pin": (69, 16),
}

PORTS = "sump sumn outp outn vcmfb vcmg vcmref vbn vbnc vbp vbpc vbcm p1 p1b p2 p2b park parkb vdd vss".split()

# unit geometry, um
SD = 0.29          # source or drain length, contact to gate 0.055
COL = 0.14         # contact column centre from the gate edge
GAP = 0.4          # diffusion gap between neighbouring devices
PITCH = 0.6        # metal1 track pitch
TRACK = 0.32       # metal1 track height
STUB = 0.26        # metal2 stub width

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, width, height=None):
    height = width if height is None else height
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(net, x, y, width, height):
    square("met2.pin", x, y, width, height)
    top.shapes(index["met2.label"]).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y)))))


# via stacks

def via1(x, y):
    square("via1", x, y, 0.15)


def li_to_met2(x, y):
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.26, 0.34)
    via1(x, y)
    square("met2", x, y, STUB, 0.32)


def met2_to_met3(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.3, 0.4)
    square("met3", x, y, 0.6, 0.6)


def met3_to_met4(x, y):
    square("via3", x, y, 0.2)
    square("met4", x, y, 0.6, 0.6)


# MOS finger row

def extent(unit):
    nf = unit.get("nf", 1)
    return nf * unit["l"] + (nf - 1) * 2 * COL + 2 * SD


def finger(unit):
    return unit["w"] / unit.get("nf", 1)


class Band:
    """A device row with its gate tracks below it and its source and drain tracks and tap above it."""

    def __init__(self, y_base, channel, units, gate_tracks, sd_tracks, tap_net, lvt=False, shield=False):
        self.channel = channel
        self.units = units
        self.tap_net = tap_net
        self.terminals = []
        self.tracks = {}

        y_gate = [y_base + 0.3 + PITCH * i for i in range(len(gate_tracks))]
        self.y_poly = y_gate[-1] + 0.7
        self.y_diff = self.y_poly + 0.5
        self.y_diff_top = self.y_diff + max(finger(u) for u in units)
        # A shield of the tap net under the first signal track gives the p and n tracks at the
        # two ends of the stack the same neighbours.
        if shield:
            sd_tracks = [[("shield", tap_net)]] + sd_tracks
        y_sd = [self.y_diff_top + 0.7 + PITCH * i for i in range(len(sd_tracks))]
        self.y_tap = (y_sd[-1] if y_sd else self.y_diff_top) + 0.7
        self.y_top = self.y_tap + 0.45
        for group, y in zip(gate_tracks, y_gate):
            for net in group:
                self.tracks[("g", net)] = y
        for group, y in zip(sd_tracks, y_sd):
            for net in group:
                self.tracks[net if isinstance(net, tuple) else ("sd", net)] = y
        self.tracks[("sd", tap_net)] = self.y_tap

        self.x_min = min(u["x"] - extent(u) / 2 for u in units)
        self.x_max = max(u["x"] + extent(u) / 2 for u in units)
        for u in units:
            self.device(u)
        self.implants(lvt)
        self.tap()

    def device(self, unit):
        nf = unit.get("nf", 1)
        width = finger(unit)
        length = unit["l"]
        x_left = unit["x"] - extent(unit) / 2
        y0, y1 = self.y_diff, self.y_diff + width
        rect("diff", x_left, y0, x_left + extent(unit), y1)

        # contact columns, source first unless flipped
        nets = [unit["s"] if i % 2 == 0 else unit["d"] for i in range(nf + 1)]
        if unit.get("flip"):
            nets.reverse()
        count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        y_first = y0 + (width - span) / 2
        y_pad = y1 - 0.17
        for i, net in enumerate(nets):
            x = x_left + SD - COL + i * (length + 2 * COL)
            for k in range(count):
                square("licon", x, y_first + 0.085 + k * 0.34, 0.17)
            rect("li", x - 0.085, min(y_first - 0.08, y_pad - 0.17), x + 0.085, max(y_first + span + 0.08, y_pad + 0.17))
            li_to_met2(x, y_pad)
            self.terminals.append(("sd", net, x, y_pad))

        # gates joined by a poly bar below the diffusion, one contact in its middle
        gates = [x_left + SD + i * (length + 2 * COL) for i in range(nf)]
        for x in gates:
            rect("poly", x, self.y_poly, x + length, y1 + 0.13)
        x_contact = unit["x"]
        rect("poly", min(gates[0], x_contact - 0.135), self.y_poly - 0.165,
             max(gates[-1] + length, x_contact + 0.135), self.y_poly + 0.165)
        square("licon", x_contact, self.y_poly, 0.17)
        square("li", x_contact, self.y_poly, 0.33)
        li_to_met2(x_contact, self.y_poly)
        self.terminals.append(("g", unit["g"], x_contact, self.y_poly))

    def implants(self, lvt):
        y0, y1 = self.y_diff, self.y_diff_top
        x0, x1 = self.x_min, self.x_max
        rect("nsdm" if self.channel == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt:
            rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        rect("npc", x0, self.y_poly - 0.2, x1, self.y_poly + 0.2)

    def tap(self):
        x0, x1 = self.x_min, self.x_max
        y = self.y_tap
        rect("tap", x0, y - 0.205, x1, y + 0.205)
        rect("psdm" if self.channel == "n" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        rect("li", x0, y - 0.125, x1, y + 0.125)
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.25
        for k in range(count):
            square("licon", start + 0.5 * k, y, 0.17)
            square("mcon", start + 0.5 * k, y, 0.17)
        if self.channel == "p":
            rect("nwell", x0 - 0.6, self.y_diff - 0.6, x1 + 0.6, self.y_top)

    def route(self, straps):
        """Metal2 stubs from the terminals to their tracks, metal1 tracks out to the straps of their nets."""
        spans = {}
        for role, net, x, y in self.terminals:
            y_track = self.tracks[(role, net)]
            rect("met2", x - STUB / 2, min(y, y_track) - 0.16, x + STUB / 2, max(y, y_track) + 0.16)
            via1(x, y_track)
            spans.setdefault((role, net), []).append(x)
        for key in (("sd", self.tap_net), ("shield", self.tap_net)):
            if key in self.tracks:
                spans.setdefault(key, []).extend([self.x_min, self.x_max])
        for (role, net), xs in spans.items():
            y = self.tracks[(role, net)]
            for strap in straps.get(net, []):
                if strap.y0 - 0.01 <= y <= strap.y1 + 0.01:
                    xs.append(strap.x)
                    strap.vias.append(y)
            rect("met1", min(xs) - 0.16, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2)


class Strap:
    """Vertical metal2 line joining one net's tracks in several bands."""

    def __init__(self, net, x, y0, y1):
        self.net, self.x, self.y0, self.y1 = net, x, y0, y1
        self.vias = []

    def draw(self):
        rect("met2", self.x - 0.15, self.y0 - 0.2, self.x + 0.15, self.y1 + 0.2)
        for y in self.vias:
            via1(self.x, y)


def place(units, start, gap=GAP):
    """Lays units out left to right from x = start and returns the right edge of the last one."""
    x = start
    for u in units:
        u["x"] = x + extent(u) / 2
        x += extent(u) + gap
    return x - gap


TWIN = {}
for p_net, n_net in [("sump", "sumn"), ("foldp", "foldn"), ("outp", "outn"), ("srcp", "srcn")]:
    TWIN[p_net], TWIN[n_net] = n_net, p_net
for pair in "ab":
    for kind in ("out", "gate"):
        p_net, n_net = f"refresh_{pair}_{kind}_p", f"refresh_{pair}_{kind}_n"
        TWIN[p_net], TWIN[n_net] = n_net, p_net


def mirrored(units):
    """The right half: each unit of the left half reflected about x = 0, with p and n nets swapped."""
    right = []
    for u in units:
        twin = dict(u, x=-u["x"], flip=not u.get("flip", False))
        for terminal in "dgs":
            twin[terminal] = TWIN.get(u[terminal], u[terminal])
        right.append(twin)
    return right


def unit(w, l, d, g, s, nf=1):
    return {"w": w, "l": l, "d": d, "g": g, "s": s, "nf": nf}


def half_row(groups):
    """A mirrored row from its left half, whose groups are listed outermost first."""
    units = [u for group in groups for u in group]
    width = sum(extent(u) for u in units) + GAP * (len(units) - 1)
    place(units, -GAP / 2 - width)
    return units + mirrored(units)


# MIM array

CAP = 6.9
CAP_PITCH = 11.0
CAPS = [("a", -2.5), ("b", -1.5), ("sense", -0.5)]


def mim(x_c, y0, top_net, bottom_net, side):
    """One 6.9 um unit: metal3 bottom plate, metal4 top plate, both brought down to metal2 jogs."""
    x0, x1 = x_c - CAP / 2, x_c + CAP / 2
    rect("capm", x0, y0, x1, y0 + CAP)
    rect("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + CAP + 0.2)
    rect("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y0 + CAP - 0.195)
    steps = int((CAP - 0.8 - 0.2) / 0.8) + 1
    first = x0 + (CAP - (steps - 1) * 0.8) / 2
    for i in range(steps):
        for k in range(steps):
            square("via3", first + 0.8 * i, y0 + (first - x0) + 0.8 * k, 0.2)

    y_land = y0 - 1.9
    x_bottom = x_c - 2.5 * side
    x_top = x_c + 2.5 * side
    rect("met3", x_bottom - 0.3, y_land - 0.3, x_bottom + 0.3, y0)
    square("via2", x_bottom, y_land, 0.2)
    square("met2", x_bottom, y_land, 0.4)
    rect("met4", x_top - 0.3, y_land - 0.3, x_top + 0.3, y0 + 0.5)
    met3_to_met4(x_top, y_land)
    met2_to_met3(x_top, y_land)

    # jogs out to the straps beside the switch groups
    jogs = []
    for net, x_from, x_to in [(bottom_net, x_bottom, x_c - 4.4 * side), (top_net, x_top, x_c + 4.4 * side)]:
        rect("met2", x_from, y_land - 0.15, x_to, y_land + 0.15)
        jogs.append((net, x_to, y_land))
    return jogs


def cmfb_groups(pair):
    """Switch units of one refresh pair on the p side: the NMOS group and the PMOS group."""
    charge, share = ("p1", "p2") if pair == "a" else ("p2", "p1")
    out, gate = f"refresh_{pair}_out_p", f"refresh_{pair}_gate_p"
    # The vcmfb switch keeps the plate on its inner strip, away from the dummy's poly on the share
    # phase's complement. With the plate outside, each plate took 0.09 to 0.12 fF more from that
    # complement than from the true share line, and the output CM read 2.2 mV after power-up at tt
    # against 0.4 mV on the schematic. Inside, the excess is 0.04 to 0.05 fF and the CM reads 1.5 mV.
    nmos = [unit(5, 0.15, out, charge, "vcmref"), unit(5, 0.15, out, share, "outp"),
            unit(0.84, 0.15, gate, charge, "vbcm", nf=2), unit(0.84, 0.15, gate, share, "vcmfb", nf=2),
            unit(0.42, 0.15, "vcmfb", share + "b", "vcmfb")]
    pmos = [unit(2.2, 0.15, out, charge + "b", "vcmref", nf=4), unit(2.2, 0.15, out, share + "b", "outp", nf=4)]
    return nmos, pmos


def centred(units, x_c):
    width = place(units, 0)
    for u in units:
        u["x"] += x_c - width / 2
    return units


# side channels, inner strap first; shared nets have a strap on both sides, so the halves see the same wiring
# The summing node's strap is innermost, so its tracks cross no other strap, and the tail strap shields
# it from the output strap. A crossing of sump and outp is a capacitor in parallel with Cs that is never
# reset: 0.32 fF of it put 0.03 % of the previous held sample into every held sample.
CHANNEL = ["sump", "tail", "outp", "foldp", "srcp", "vbpc", "vbp", "vbnc", "vbn", "vcmg",
           "vcmfb", "vcmref", "vbcm", "p1", "p1b", "p2", "p2b", "park", "parkb", "vdd", "vss"]


def build():
    bands = []

    # NMOS cascodes, sinks and tail: p and n units alternate, tail units shared in the middle
    cascodes = [unit(1, 0.5, "outp" if i % 2 == 0 else "outn", "vbnc", "srcp" if i % 2 == 0 else "srcn") for i in range(4)]
    sinks = [unit(1, 2, "srcp" if i % 2 == 0 else "srcn", "vcmg", "vss") for i in range(4)]
    tails = [unit(1, 2, "tail", "vbn", "vss") for _ in range(4)]
    band = Band(0.0, "n", half_row([cascodes, sinks, tails]), [["vbnc"], ["vbn"], ["vcmg"]],
                [["outp"], ["srcp"], ["tail"], ["srcn"], ["outn"]], "vss", shield=True)
    bands.append(band)

    # input pair, common centroid: BAAB below ABBA, a tied-off dummy at both ends of each row
    for order in ("BAAB", "ABBA"):
        row = [unit(4, 0.5, "vss", "vss", "vss")]
        for letter in order:
            row.append(unit(4, 0.5, "foldn", "sumn", "tail") if letter == "A" else unit(4, 0.5, "foldp", "sump", "tail"))
        row.append(unit(4, 0.5, "vss", "vss", "vss"))
        centred(row, 0.0)
        for k, u in enumerate(row):
            u["flip"] = k >= len(row) // 2
        folds = [["foldp"], ["tail"], ["foldn"]] if order == "BAAB" else [["foldn"], ["tail"], ["foldp"]]
        band = Band(band.y_top, "n", row, [["sump"], ["sumn"], ["vss"]], folds, "vss", lvt=True, shield=True)
        bands.append(band)

    # PMOS cascodes outside, folding sources inside, p and n units alternating
    cascodes = [unit(2, 0.5, "outp" if i % 2 == 0 else "outn", "vbpc", "foldp" if i % 2 == 0 else "foldn") for i in range(4)]
    sources = [unit(2, 1, "foldp" if i % 2 == 0 else "foldn", "vbp", "vdd") for i in range(8)]
    band = Band(band.y_top, "p", half_row([cascodes, sources]), [["vbpc"], ["vbp"]],
                [["foldp"], ["outp"], ["outn"], ["foldn"]], "vdd", shield=True)
    bands.append(band)

    # CMFB switches, each pair's group under its own capacitor, the output park under the sense pair
    nmos, pmos = [], []
    for pair, slot in CAPS[:2]:
        group_n, group_p = cmfb_groups(pair)
        nmos += centred(group_n, slot * CAP_PITCH)
        pmos += centred(group_p, slot * CAP_PITCH)
    slot = CAPS[2][1] * CAP_PITCH
    nmos += centred([unit(8, 0.15, "outp", "park", "vcmref", nf=2)], slot)
    pmos += centred([unit(3.3, 0.15, "outp", "parkb", "vcmref", nf=6)], slot)
    refresh_out = [[f"refresh_{pair}_out_{side}" for pair in "ab" for side in "pn"]]
    refresh_gate = [[f"refresh_{pair}_gate_{side}" for pair in "ab" for side in "pn"]]
    band = Band(band.y_top, "n", nmos + mirrored(nmos), [["p1"], ["p2"], ["p1b"], ["p2b"], ["park"]],
                refresh_out + refresh_gate + [["vcmref"], ["outp"], ["outn"], ["vbcm"], ["vcmfb"]], "vss", lvt=True)
    bands.append(band)
    band = Band(band.y_top, "p", pmos + mirrored(pmos), [["p1b"], ["p2b"], ["parkb"]],
                refresh_out + [["vcmref"], ["outp"], ["outn"]], "vdd")
    bands.append(band)

    # capacitors: refresh pair A outermost, pair B inside it, the sense pair in the middle
    y_cap = band.y_top + 2.5
    jogs = []
    for pair, slot in CAPS:
        for side in (1, -1):
            suffix = "p" if side == 1 else "n"
            if pair == "sense":
                top_net, bottom_net = "vcmfb", "out" + suffix
            else:
                top_net, bottom_net = f"refresh_{pair}_gate_{suffix}", f"refresh_{pair}_out_{suffix}"
            jogs += mim(slot * CAP_PITCH * side, y_cap, top_net, bottom_net, side)

    # straps: local ones from the capacitor jogs down through the switch bands, side channels for the rest
    levels, cmfb_levels = {}, {}
    for k, b in enumerate(bands):
        for (role, net), y in b.tracks.items():
            levels.setdefault(net, []).append(y)
            if k >= len(bands) - 2:
                cmfb_levels.setdefault(net, []).append(y)
    straps = {}
    for net, x, y in jogs:
        straps.setdefault(net, []).append(Strap(net, x, min(cmfb_levels[net]), y))
    x_edge = max(abs(x) for _, x, _ in jogs) + 1.2
    for i, net in enumerate(CHANNEL):
        for side, name in ((-1, net), (1, TWIN.get(net, net))):
            straps.setdefault(name, []).append(Strap(name, side * (x_edge + 0.7 * i), min(levels[name]), max(levels[name])))
    for b in bands:
        b.route(straps)
    for net_straps in straps.values():
        for strap in net_straps:
            strap.draw()

    # port labels at the top of each side strap
    for net in PORTS:
        strap = straps[net][-1]
        label(net, strap.x, strap.y1, 0.3, 0.3)
    return bands


def main(path):
    build()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
