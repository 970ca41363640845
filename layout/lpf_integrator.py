"""Layout of lpf_integrator"""

# Devices stand in rows of vertical poly fingers. Source and drain strips are joined by
# horizontal first-metal buses over the diffusion and gates by buses above or below it. Each bus
# reaches its net's third-metal track in the channel above its row by one second-metal riser.
# Nets that cross rows run on second-metal spines. The wiring is written out net by net.

import random
import sys

import gdstk

GRID = 0.005

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20), "hvntm": (125, 20), "native": (81, 60),
    "rpm": (86, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rule figures of the kit used below (um)
SD = 0.29          # source or drain strip: one licon (0.17) and 0.06 to the gate on each side
LICON = 0.17
LICON_PITCH = 0.34
BUS = 0.26         # first-metal bus: encloses a via by 0.055 across it
BUS_PITCH = 0.40
RISER = 0.28       # second-metal riser: encloses via2 by 0.04 across it
RISER_PITCH = 0.46
TRACK = 0.40       # third-metal track
TRACK_PITCH = 0.70


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """An array of square cuts centred in a rectangle that already allows for enclosure."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    oy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = snap(ox + i * pitch), snap(oy + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------------------------------------
# vias


def via1(cell, x, y):
    """via from a first-metal bus to a second-metal riser, centred at x, y"""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    """via from a second-metal riser to a third-metal track, with the riser's end pad"""
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - RISER / 2, y - 0.185, x + RISER / 2, y + 0.185)


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def mcon_bar(cell, x0, y0, x1, y1):
    """first-metal bar over a li bar, with mcons along it"""
    rect(cell, "met1", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        cuts(cell, "mcon", x0 + 0.06, y0 + 0.03, x1 - 0.06, y1 - 0.03, 0.17, 0.36)
    else:
        cuts(cell, "mcon", x0 + 0.03, y0 + 0.06, x1 - 0.03, y1 - 0.06, 0.17, 0.36)


# ---------------------------------------------------------------------------------------------
# pins: every device reports its buses as pins, first-metal rectangles named by net


class Pin:
    def __init__(self, net, x0, y0, x1, y1, layer="met1"):
        self.net, self.layer = net, layer
        self.x0, self.y0, self.x1, self.y1 = snap(x0), snap(y0), snap(x1), snap(y1)

    def moved(self, dx, dy):
        return Pin(self.net, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.layer)


KINDS = {
    # name: (n type, implant layers over the gates, thick oxide)
    "nfet_01v8": ("n", [], False),
    "nfet_01v8_lvt": ("n", ["lvtn"], False),
    "pfet_01v8": ("p", [], False),
    "pfet_01v8_lvt": ("p", ["lvtn"], False),
    "nfet_03v3_nvt": ("n", ["lvtn", "native"], True),
}


def fingers(cell, x, y, kind, w, l, strips, gates, bus_order=None, top_gates=None):
    """A row of poly fingers on one diffusion.

    strips: the net of each source or drain strip, len(gates) + 1 of them.
    gates: the net of each finger. The first gate net is contacted above the diffusion,
    a second one below it. Dummy fingers carry the net of the strips around them.
    bus_order: the strip nets' first-metal buses from the bottom up (repeated nets give
    parallel buses); by default one bus for each net in the order met.
    Returns the pins (first-metal buses) and the bounding box of the drawn device.
    """
    ntype, implants, thick = KINDS[kind]
    nf = len(gates)
    assert len(strips) == nf + 1
    pitch = l + SD
    width = nf * pitch + SD
    pins = []
    rect(cell, "diff", x, y, x + width, y + w)
    gate_nets = []
    for g in gates:
        if g not in gate_nets:
            gate_nets.append(g)
    assert len(gate_nets) <= 2, "at most two gate nets on one diffusion"
    top = gate_nets[0] if top_gates is None else top_gates
    sides = {net: ("top" if net == top else "bottom") for net in gate_nets}
    # licons in each strip
    n = max(1, int((w - LICON - 0.25) / LICON_PITCH + 1e-6) + 1)
    span = (n - 1) * LICON_PITCH + LICON
    c0 = snap(y + (w - span) / 2)
    li_lo, li_hi = c0 - 0.08, c0 + span + 0.08
    if "bottom" not in sides.values():
        li_lo = min(li_lo, li_hi - 0.74)   # room for two buses under a narrow device
    for i, net in enumerate(strips):
        sx = x + i * pitch
        for j in range(n):
            rect(cell, "licon", sx + 0.06, c0 + j * LICON_PITCH, sx + 0.23, c0 + j * LICON_PITCH + LICON)
        rect(cell, "li", sx + 0.06, li_lo, sx + 0.23, li_hi)
    # buses over the strips
    nets = bus_order or list(dict.fromkeys(strips))
    room = li_hi - li_lo
    step = (room - BUS) / max(1, len(nets) - 1) if len(nets) > 1 else 0
    assert len(nets) == 1 or step >= BUS_PITCH - 1e-9, "device too narrow for its buses"
    for k, net in enumerate(nets):
        by = snap(li_lo + k * step if len(nets) > 1 else (li_lo + li_hi - BUS) / 2)
        xs = [x + i * pitch for i, s in enumerate(strips) if s == net]
        bx0, bx1 = xs[0], xs[-1] + SD
        if bx1 - bx0 < 0.36:
            bx0, bx1 = bx0 - 0.035, bx1 + 0.035
        rect(cell, "met1", bx0, by, bx1, by + BUS)
        for sx in xs:
            rect(cell, "mcon", sx + 0.06, by + 0.045, sx + 0.23, by + 0.215)
        pins.append(Pin(net, bx0, by, bx1, by + BUS))
    # gates with their heads
    ylo, yhi = y - 0.13, y + w + 0.13
    for side in ("top", "bottom"):
        owned = [k for k, g in enumerate(gates) if sides[g] == side]
        if not owned:
            continue
        net = gates[owned[0]]
        if side == "top":
            h0, c, h1 = y + w + 0.105, y + w + 0.235, y + w + 0.485
            yhi = h1
        else:
            h0, c, h1 = y - 0.485, y - 0.405, y - 0.105
            ylo = h0
        gx = [x + SD + k * pitch for k in owned]
        for k, gx0 in zip(owned, gx):
            hw = max(l, 0.27)
            hx0 = gx0 + l / 2 - hw / 2
            rect(cell, "poly", hx0, h0, hx0 + hw, h1)
            rect(cell, "licon", gx0 + l / 2 - 0.085, c, gx0 + l / 2 + 0.085, c + LICON)
            rect(cell, "mcon", gx0 + l / 2 - 0.085, c, gx0 + l / 2 + 0.085, c + LICON)
            rect(cell, "li", gx0 + l / 2 - 0.085, c - 0.08, gx0 + l / 2 + 0.085, c + LICON + 0.08)
        # fill the poly between neighbouring heads, which stand closer than poly spacing at l 0.15
        for k, gx0 in zip(owned, gx):
            if k + 1 in owned and pitch - max(l, 0.27) < 0.21:
                rect(cell, "poly", gx0 + l / 2, h0, gx0 + pitch + l / 2, h1)
        rect(cell, "npc", gx[0] + l / 2 - 0.185, c - 0.1, gx[-1] + l / 2 + 0.185, c + LICON + 0.1)
        bx0, bx1 = gx[0] + l / 2 - 0.18, gx[-1] + l / 2 + 0.18
        rect(cell, "met1", bx0, c - 0.045, bx1, c + LICON + 0.045)
        pins.append(Pin(net, bx0, c - 0.045, bx1, c + LICON + 0.045))
    for k, g in enumerate(gates):
        gx0 = x + SD + k * pitch
        if sides[g] == "top":
            rect(cell, "poly", gx0, y - 0.13, gx0 + l, y + w + 0.105)
        else:
            rect(cell, "poly", gx0, y - 0.105, gx0 + l, y + w + 0.13)
    # implants
    imp = "nsdm" if ntype == "n" else "psdm"
    rect(cell, imp, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    for layer in implants:
        if layer == "native":
            rect(cell, "native", x + 0.19, y - 0.1, x + width - 0.19, y + w + 0.1)
        else:
            rect(cell, layer, x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    if thick:
        rect(cell, "hvntm", x - 0.185, y - 0.185, x + width + 0.185, y + w + 0.185)
        rect(cell, "hvi", x - 0.6, ylo - 0.4, x + width + 0.6, yhi + 0.4)
    return pins, (x, ylo, x + width, yhi)


def ring(cell, x0, y0, x1, y1, ntype, net):
    """A tap ring (p taps in the substrate, n taps in an n-well) whose inside is x0..x1, y0..y1,
    with li over it and a first-metal pin along its top side."""
    w = 0.17
    tap = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
           (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    imp = "psdm" if ntype == "p" else "nsdm"
    for a, b, c, d in tap:
        rect(cell, "tap", a, b, c, d)
        rect(cell, "li", a, b, c, d)
        rect(cell, imp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if c - a > d - b:
            cuts(cell, "licon", x0, b, x1, d, LICON, LICON_PITCH)
        else:
            cuts(cell, "licon", a, y0 + 0.2, c, y1 - 0.2, LICON, LICON_PITCH)
    # first metal along the top and bottom sides
    pins = []
    for yb in (y0 - w, y1):
        rect(cell, "met1", x0 - w, yb - 0.045, x1 + w, yb + w + 0.045)
        cuts(cell, "mcon", x0, yb, x1, yb + w, 0.17, 0.36)
        pins.append(Pin(net, x0 - w, yb - 0.045, x1 + w, yb + w + 0.045))
    return pins


def nwell(cell, x0, y0, x1, y1):
    rect(cell, "nwell", x0, y0, x1, y1)


def res_high_po(cell, x, y, length, net_bottom, net_top):
    """One res_high_po segment 1.41 um wide standing upright, its body from y to y + length
    (plus 2.08 um heads each end). Returns the pins at its two heads."""
    w = 1.41
    x1 = x + w
    rect(cell, "poly", x, y - 2.08, x1, y + length + 2.08)
    rect(cell, "polyres", x, y, x1, y + length)
    rect(cell, "rpm", x - 0.2, y - 2.28, x1 + 0.2, y + length + 2.28)
    rect(cell, "psdm", x - 0.775, y - 2.855, x1 + 0.775, y + length + 2.855)
    rect(cell, "npc", x - 0.095, y - 2.175, x1 + 0.095, y + length + 2.175)
    pins = []
    for (h0, h1, net) in ((y - 2.0, y, net_bottom), (y + length, y + length + 2.0, net_top)):
        rect(cell, "licon", x + 0.255, h0, x + 0.445, h1)
        rect(cell, "licon", x1 - 0.445, h0, x1 - 0.255, h1)
        rect(cell, "li", x, h0 - 0.08, x1, h1 + 0.08)
        rect(cell, "met1", x + 0.05, h0 + 0.27, x1 - 0.05, h1 - 0.27)
        cuts(cell, "mcon", x + 0.05 + 0.06, h0 + 0.27 + 0.06, x1 - 0.05 - 0.06, h1 - 0.27 - 0.06, 0.17, 0.36)
        pins.append(Pin(net, x + 0.05, h0 + 0.27, x1 - 0.05, h1 - 0.27))
    return pins


def mim(cell, x, y, side, net_top, net_bottom):
    """One cap_mim_m3_1 unit, side by side um of capm, with its bottom plate on third metal and
    its top plate on fourth metal. Returns pins: the top plate on fourth metal, the bottom on third."""
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.4)
    rect(cell, "met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    return [Pin(net_top, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, "met4"),
            Pin(net_bottom, x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2, "met3")]


def pin_label(cell, pin):
    label(cell, pin.layer, pin.net, (pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2)


# ---------------------------------------------------------------------------------------------
# wiring: risers from first-metal buses to third-metal tracks, spines between channels


def riser(cell, pin, x, y_end):
    """A second-metal riser at x from a first-metal pin to a track centred at y_end."""
    assert pin.layer == "met1"
    if x is None:
        x = snap((pin.x0 + pin.x1) / 2)
    assert pin.x0 + 0.16 - 1e-9 <= x <= pin.x1 - 0.16 + 1e-9, (pin.net, x, pin.x0, pin.x1)
    yc = (pin.y0 + pin.y1) / 2
    via1(cell, x, yc)
    lo, hi = sorted((yc, y_end))
    rect(cell, "met2", x - RISER / 2, lo - 0.16, x + RISER / 2, hi + 0.185)
    via2(cell, x, y_end)


class Channel:
    """Horizontal third-metal tracks between y0 and the top of the channel, one for each net.
    Risers land on their net's track; the track spans its risers and spines."""

    def __init__(self, y0, nets):
        self.y0 = y0
        self.nets = list(nets)
        self.xs = {net: [] for net in self.nets}

    def y(self, net):
        return self.y0 + TRACK_PITCH / 2 + self.nets.index(net) * TRACK_PITCH

    @property
    def top(self):
        return self.y0 + len(self.nets) * TRACK_PITCH

    def rise(self, cell, pin, x):
        riser(cell, pin, x, self.y(pin.net))
        self.xs[pin.net].append(x)

    def reach(self, net, x):
        """extend a track to x, where a spine or a via from above meets it"""
        self.xs[net].append(x)

    def draw(self, cell):
        for net in self.nets:
            xs = self.xs[net]
            if not xs:
                continue
            y = self.y(net)
            rect(cell, "met3", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


def spine(cell, x, channels, net):
    """A second-metal spine at x joining the tracks of net in several channels."""
    ys = [ch.y(net) for ch in channels]
    rect(cell, "met2", x - RISER / 2, min(ys) - 0.185, x + RISER / 2, max(ys) + 0.185)
    for ch in channels:
        via2(cell, x, ch.y(net))
        ch.reach(net, x)


def deep_nwell(cell, x0, y0, x1, y1):
    """Deep n-well x0..x1, y0..y1 with its n-well ring (0.4 um outside, 1.03 um inside its edge)
    and an n-tap ring on li along the edge. Returns the ring's first-metal pins (top and bottom)."""
    rect(cell, "dnwell", x0, y0, x1, y1)
    for a, b, c, d in ((x0 - 0.4, y0 - 0.4, x1 + 0.4, y0 + 1.03), (x0 - 0.4, y1 - 1.03, x1 + 0.4, y1 + 0.4),
                       (x0 - 0.4, y0 - 0.4, x0 + 1.03, y1 + 0.4), (x1 - 1.03, y0 - 0.4, x1 + 0.4, y1 + 0.4)):
        rect(cell, "nwell", a, b, c, d)
    return ring(cell, x0 + 0.23, y0 + 0.23, x1 - 0.23, y1 - 0.23, "n", "vdd")


# ---------------------------------------------------------------------------------------------
# follower

MIRROR_GAP = 0.65           # diffusion to diffusion in a mirror row (implant spacing)
DNW_MARGIN = 1.5     # p-tap ring to deep n-well edge
SPINE_PITCH = 0.5
TWIN = SPINE_PITCH   # out, vdd and vss leave by two spines, the second this far right of the first
TOP_BAND = 1.5
TRACKS = ["mid", "in", "vss", "out", "sinkgate", "drain", "vdd", "vbp", "gate"]
SPINES = ["vdd", "drain", "in", "out", "vss", "gate", "vbp", "vbn"]
TWINNED = ("vdd", "out", "vss")


def widen(cell, pin, x0=None, x1=None):
    """a first-metal pin stretched sideways, so that a riser can land off the device"""
    x0 = pin.x0 if x0 is None else min(x0, pin.x0)
    x1 = pin.x1 if x1 is None else max(x1, pin.x1)
    rect(cell, "met1", x0, pin.y0, x1, pin.y1)
    return Pin(pin.net, x0, pin.y0, x1, pin.y1)


def strap(cell, pin, target):
    """a first-metal strap from a pin straight up or down to another pin"""
    lo, hi = (target.y1, pin.y0) if target.y1 < pin.y0 else (pin.y1, target.y0)
    rect(cell, "met1", pin.x0, lo, pin.x1, hi)


def mirror_row(cell, x, y, kind, w, l, source, drain, gate, centre_w, centre_drain, dummies_up):
    """Two four-finger halves of one device, each with a dummy at its outer end, and a
    one-finger device of the same length centred between them on its own diffusion.
    Returns the pins of the left half, the centre and the right half (half: source bus,
    drain bus, top gate, bottom gate; centre: source bus, drain bus, gate) and the box."""
    strips = [source, source] + [drain, source] * 2
    gates = [source] + [gate] * 4
    top = source if dummies_up else gate
    left, bl = fingers(cell, x, y, kind, w, l, strips, gates, top_gates=top)
    xc = bl[2] + MIRROR_GAP
    centre, bc = fingers(cell, xc, y + (w - centre_w) / 2, kind, centre_w, l,
                         [source, centre_drain], [gate], top_gates=top)
    right, br = fingers(cell, bc[2] + MIRROR_GAP, y, kind, w, l, strips[::-1], gates[::-1], top_gates=top)
    return left, centre, right, (x, min(bl[1], bc[1]), br[2], max(bl[3], bc[3]))


def centre(pin):
    return snap((pin.x0 + pin.x1) / 2)


def draw_follower(lib):
    cell = lib.new_cell("lpf_follower")
    rising, falling = [], []          # (pin, x): risers into the channel from below and above
    ys = 1.1                          # sink diffusion bottom
    dnw_top = ys + 16.5

    # place the follower in its deep n-well, body ring on out
    fx = 0.4 + DNW_MARGIN + 0.17 + 0.34
    fy = dnw_top - DNW_MARGIN - 0.17 - 0.3 - 9.485
    follow, fb = fingers(cell, fx, fy, "nfet_01v8_lvt", 9.0, 0.5,
                         ["out", "mid", "out", "mid", "out"], ["in"] * 4)
    body = ring(cell, fb[0] - 0.34, fb[1] - 0.3, fb[2] + 0.34, fb[3] + 0.3, "p", "out")
    m = DNW_MARGIN + 0.17
    well = deep_nwell(cell, fb[0] - 0.34 - m, fb[1] - 0.3 - m, fb[2] + 0.34 + m, fb[3] + 0.3 + m)
    rising += [(follow[0], fx + 0.2), (follow[0], fb[2] - 0.2), (follow[1], fx + 1.2),
               (follow[2], fx + 2.3), (body[1], fx - 0.35), (well[1], well[1].x1 - 1.0)]
    dnw_right = fb[2] + 0.34 + m + 0.4

    # place the cascode near the top of the sink's ring
    nx0 = dnw_right + 0.6 + 0.17
    xc = nx0 + 0.9
    cascode, cb = fingers(cell, xc, ys + 13.4, "nfet_03v3_nvt", 2.0, 0.5, ["mid", "drain"], ["in"])
    mid = widen(cell, cascode[0], x0=xc - 0.6)
    drain = widen(cell, cascode[1], x1=cb[2] + 0.6)
    rising += [(mid, xc - 0.4), (cascode[2], xc + 0.54), (drain, cb[2] + 0.42)]

    # draw the sink mirror and one p-tap ring around it and the cascode
    left, diode, right, sb = mirror_row(cell, cb[2] + 1.2, ys, "nfet_01v8", 16.0, 2.0,
                                        "vss", "out", "sinkgate", 4.6, "sinkgate", False)
    nring = ring(cell, nx0, sb[1] - 0.3, sb[2] + 0.34, sb[3] + 0.3, "p", "vss")
    for dummy in (left[3], right[3]):
        strap(cell, dummy, nring[0])

    # join the diode's gate to its drain and to the sink gates
    bar = Pin("sinkgate", left[2].x0, left[2].y0, right[2].x1, left[2].y1)
    rect(cell, "met1", bar.x0, bar.y0, bar.x1, bar.y1)
    gate = widen(cell, diode[2], x1=diode[1].x1)
    rect(cell, "met1", diode[1].x1 - 0.36, diode[1].y0, diode[1].x1, gate.y1)
    strap(cell, diode[2], bar)
    rising += [(left[0], left[0].x0 + 1.3), (left[1], left[1].x0 + 2.4), (bar, left[2].x0 + 2.0),
               (diode[0], centre(diode[0])), (right[0], right[0].x0 + 3.0),
               (right[1], right[1].x1 - 2.4), (nring[1], nx0 + 3.0), (nring[1], right[0].x1 - 5.0)]

    # open the channel between the NMOS and PMOS rows
    channel = Channel(nring[1].y1 + 0.35, TRACKS)

    # draw the feed mirror and the shunt in one n-well
    px0 = 0.35
    yp = channel.top + 0.3 + 0.955
    fleft, sinkfeed, fright, pb = mirror_row(cell, px0 + 0.34, yp, "pfet_01v8", 4.0, 2.0,
                                             "vdd", "drain", "vbp", 4.0, "sinkgate", True)
    shunt, hb = fingers(cell, pb[2] + 1.0, yp, "pfet_01v8_lvt", 4.0, 0.5,
                        ["vdd", "out"] * 3 + ["vdd"], ["gate"] * 6, top_gates="none")
    pring = ring(cell, px0, pb[1] - 0.3, hb[2] + 0.34, pb[3] + 0.3, "n", "vdd")
    nwell(cell, px0 - 0.35, pb[1] - 0.65, hb[2] + 0.69, pb[3] + 0.65)
    for dummy in (fleft[2], fright[2]):
        strap(cell, dummy, pring[1])
    vbp = Pin("vbp", fleft[3].x0, fleft[3].y0, fright[3].x1, fleft[3].y1)
    rect(cell, "met1", vbp.x0, vbp.y0, vbp.x1, vbp.y1)
    falling += [(fleft[0], fleft[0].x0 + 0.8), (fleft[1], fleft[1].x0 + 3.0),
                (sinkfeed[0], centre(sinkfeed[0])), (sinkfeed[1], centre(sinkfeed[1])),
                (vbp, centre(sinkfeed[2])), (fright[0], fright[0].x1 - 0.8),
                (fright[1], fright[1].x1 - 3.0), (shunt[0], shunt[0].x0 + 0.25),
                (shunt[1], shunt[1].x0 + 0.46), (shunt[1], shunt[1].x1 - 0.16),
                (shunt[2], centre(shunt[2])), (pring[0], px0 + 0.25), (pring[0], pring[0].x1 - 0.6)]

    # stand the resistor between the PMOS row and the spines
    # It is one 30 um segment: two in series would add a second 255 ohm end to the 7.2 kOhm.
    xr = snap(hb[2] + 0.69 + 1.2)
    yr = snap(nring[1].y1 + 0.5 + 2.855)
    resistor = res_high_po(cell, xr, yr, 30.0, "drain", "compmid")
    rising.append((resistor[0], centre(resistor[0])))
    for pin, x in rising + falling:
        channel.rise(cell, pin, snap(x))

    # put the MIM above the PMOS row and reach its top plate from the resistor's upper head
    ym = pring[1].y1 + 0.8
    plate = mim(cell, 0.2, ym + 0.2, 22.4, "compmid", "vdd")
    head = resistor[1]
    xv, yv = snap(plate[1].x1 + 1.6), snap((head.y0 + head.y1) / 2)
    rect(cell, "met1", xv - 0.3, head.y0, head.x1, head.y1)
    via1(cell, xv, yv)
    via2(cell, xv, yv)
    via3(cell, xv, yv)
    rect(cell, "met3", xv - 0.3, yv - 0.3, xv + 0.3, yv + 0.3)
    rect(cell, "met4", plate[0].x1 - 1.0, yv - 0.25, xv + 0.25, yv + 0.25)

    # run the spines from their tracks to the top edge
    top = snap(max(cell.bounding_box()[1][1], channel.top) + TOP_BAND)
    x = snap(xr + 1.41 + 0.3)
    ports = {}
    for net in SPINES:
        ports[net] = x
        for xs in ([x, snap(x + TWIN)] if net in TWINNED else [x]):
            if net in TRACKS:
                via2(cell, xs, channel.y(net))
                channel.reach(net, xs)
                rect(cell, "met2", xs - RISER / 2, channel.y(net) - 0.185, xs + RISER / 2, top)
            else:
                rect(cell, "met2", xs - RISER / 2, channel.top, xs + RISER / 2, top)
            x = snap(xs + SPINE_PITCH)
    channel.draw(cell)
    for net in SPINES:
        if net in TRACKS:
            label(cell, "met3", net, ports[net], channel.y(net))
        else:
            label(cell, "met2", net, ports[net], top - 0.5)

    # strap the bottom plate to both vdd spines
    yt = plate[1].y1 - 1.0
    for xs in (ports["vdd"], ports["vdd"] + TWIN):
        rect(cell, "met3", plate[1].x1 - 1.0, yt - 0.4, xs + 0.2, yt + 0.4)
        via2(cell, xs, yt)
    return cell, ports


# ---------------------------------------------------------------------------------------------
# OTA

GROUP_SPACE = 0.3            # between diffusions of one group
GROUP_GAP = 0.5      # between the outlines of neighbouring groups
WELL = 0.055         # n-well beyond a group's outline (0.18 beyond its taps)


# ---------------------------------------------------------------------------------------------
# devices and groups; pins carry two marks: gate (a gate bus) and quiet (joined to another
# pin of its net on first metal, so it needs no riser of its own)


def mark(pins, gate=False, quiet=False):
    for pin in pins:
        pin.gate, pin.quiet = gate, quiet
    return pins


def devices(cell, x, y, kind, w, l, parts):
    """Several diffusions side by side; parts are (strips, gates) or (strips, gates, bus_order).
    Returns the pins and the bounding box."""
    pins, boxes = [], []
    for part in parts:
        strips, gates = part[0], part[1]
        order = part[2] if len(part) > 2 else None
        found, box = fingers(cell, x, y, kind, w, l, strips, gates, bus_order=order)
        buses = len(order or dict.fromkeys(strips))
        pins += mark(found[:buses]) + mark(found[buses:], gate=True)
        boxes.append(box)
        x = box[2] + GROUP_SPACE
    return pins, (boxes[0][0], min(b[1] for b in boxes), boxes[-1][2], max(b[3] for b in boxes))


def dummy(cell, x, y, kind, w, l, net, count):
    """dummy fingers on their own diffusion, gates tied to the strips"""
    pins, box = fingers(cell, x, y, kind, w, l, [net] * (count + 1), [net] * count)
    tie(cell, *mark(pins))
    return box


def tie(cell, a, b):
    """first metal from pin a up or down to pin b's level, then along it"""
    rect(cell, "met1", a.x0, min(a.y0, b.y0), a.x1, max(a.y1, b.y1))
    rect(cell, "met1", min(a.x0, b.x0), b.y0, max(a.x1, b.x1), b.y1)
    b.quiet = True


def join(cell, pins):
    """one first-metal bar along gate buses at one height; the first pin takes the whole bar"""
    x0, x1 = min(p.x0 for p in pins), max(p.x1 for p in pins)
    rect(cell, "met1", x0, pins[0].y0, x1, pins[0].y1)
    pins[0].x0, pins[0].x1 = x0, x1
    mark(pins[1:], gate=True, quiet=True)


def bridge(cell, ring_x, box, y0, y1):
    """li from a dummy's outer strip to the ring side beside it"""
    if ring_x < box[0]:
        rect(cell, "li", ring_x - 0.05, y0, box[0] + 0.23, y1)
    else:
        rect(cell, "li", box[2] - 0.23, y0, ring_x + 0.05, y1)


def guard(cell, pins, box, ntype, net, fill=True):
    """Tap ring around a group, with the devices' implant filled inside it so that neighbouring
    diffusions share one implant. Only the ring's top side takes a riser."""
    x0, x1 = box[0] - 0.34, box[2] + 0.34
    y0 = min(box[1] - 0.3, min(p.y0 for p in pins) - 0.25)
    y1 = max(box[3] + 0.3, max(p.y1 for p in pins) + 0.25)
    if fill:
        rect(cell, "nsdm" if ntype == "p" else "psdm", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    bottom, top = ring(cell, x0, y0, x1, y1, ntype, net)
    pins += mark([bottom], quiet=True) + mark([top])
    return x0, y0, x1, y1


class Group:
    """Devices drawn at the origin in a scratch cell, then copied into the block."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1

    def place(self, top, x, y, corner="bottom"):
        x0, y0, x1, y1 = self.box
        dx, dy = snap(x - x0), snap(y - (y0 if corner == "bottom" else y1))
        for polygon in self.cell.polygons:
            top.add(polygon.copy().translate(dx, dy))
        for pin in self.pins:
            pin.x0, pin.x1 = snap(pin.x0 + dx), snap(pin.x1 + dx)
            pin.y0, pin.y1 = snap(pin.y0 + dy), snap(pin.y1 + dy)
        self.at = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return self

    def get(self, net, gate=None):
        found = [p for p in self.pins if p.net == net and gate in (None, p.gate)]
        assert found, (self.cell.name, net)
        return found


def simple_group(name, kind, w, l, parts, ntype, net, well=False):
    group = Group(name)
    pins, box = devices(group.cell, 0, 0, kind, w, l, parts)
    group.pins = pins
    x0, y0, x1, y1 = guard(group.cell, pins, box, ntype, net)
    if well:
        nwell(group.cell, x0 - 0.35, y0 - 0.35, x1 + 0.35, y1 + 0.35)
    return group


def mixed_group(name, rows, ntype, net):
    """devices of different sizes side by side in one ring; rows are (kind, w, l, parts)"""
    group = Group(name)
    x, boxes = 0.0, []
    for kind, w, l, parts in rows:
        pins, box = devices(group.cell, x, 0, kind, w, l, parts)
        group.pins += pins
        boxes.append(box)
        x = box[2] + GROUP_SPACE + 0.1
    box = (boxes[0][0], min(b[1] for b in boxes), boxes[-1][2], max(b[3] for b in boxes))
    guard(group.cell, group.pins, box, ntype, net)
    return group


# ---------------------------------------------------------------------------------------------
# second metal: every vertical run is recorded, and a new one takes the free x nearest the
# middle of its pin. Runs with the least room are placed first.


class Wires:
    def __init__(self, cell):
        self.cell = cell
        self.runs = []
        self.queue = []

    def free(self, lo, hi, y0, y1):
        middle = (lo + hi) / 2
        steps = int((hi - lo) / 0.01 + 1e-6)
        for x in sorted((snap(lo + k * 0.01) for k in range(steps + 1)), key=lambda v: abs(v - middle)):
            if all(abs(x - rx) >= RISER_PITCH - 1e-9 for rx, r0, r1 in self.runs
                   if r0 < y1 + 0.3 and y0 < r1 + 0.3):
                self.runs.append((x, y0, y1))
                return x
        raise RuntimeError("no room for a riser between %.2f and %.2f at y %.2f" % (lo, hi, y0))

    def rise(self, channel, pin):
        self.queue.append((pin.x1 - pin.x0, len(self.queue), channel, pin))

    def port(self, pin, top):
        """a spine from a gate bus straight up to the top edge"""
        self.queue.append((pin.x1 - pin.x0, len(self.queue), top, pin))

    def run(self):
        """place the queued risers and spines; returns the spines' x by net"""
        ports = {}
        for _, _, target, pin in sorted(self.queue, key=lambda job: job[:2]):
            yc = (pin.y0 + pin.y1) / 2
            if isinstance(target, Channel):
                yt = target.y(pin.net)
                x = self.free(pin.x0 + 0.16, pin.x1 - 0.16, min(yc, yt) - 0.2, max(yc, yt) + 0.2)
                target.rise(self.cell, pin, x)
            else:
                x = self.free(pin.x0 + 0.16, pin.x1 - 0.16, yc - 0.2, target)
                via1(self.cell, x, yc)
                rect(self.cell, "met2", x - RISER / 2, yc - 0.16, x + RISER / 2, target)
                ports[pin.net] = x
        self.queue = []
        return ports

    def port_from_track(self, channel, net, top, lo, hi):
        y = channel.y(net)
        x = self.free(lo, hi, y - 0.2, top)
        via2(self.cell, x, y)
        rect(self.cell, "met2", x - RISER / 2, y - 0.185, x + RISER / 2, top)
        channel.reach(net, x)
        return x


# ---------------------------------------------------------------------------------------------
# groups of the OTA

W_IN, L_IN = 15.17, 1.0          # 28 + 10 fingers per side: 424.8 and 151.7 um
ROW_GAP = 1.6                    # between the input rows, room for an n-tap strip


def input_array():
    """Both input rows in one n-tap ring. The upper row holds the recycling and folding halves
    of inp, then the folding and recycling halves of inn; the lower row is its mirror image,
    so that all four devices share the array's centre."""
    group = Group("inputs")
    cell, kind = group.cell, "pfet_01v8_lvt"
    strips = ["dp", "tail"] * 3 + ["fn", "tail"] * 7 + ["fp", "tail"] * 7 + ["dn", "tail", "dn", "tail", "dn"]
    gates = ["inp"] * 19 + ["inn"] * 19
    dummy_width = 2 * (L_IN + SD) + SD
    rows = []
    for k, (row_strips, row_gates) in enumerate([(strips[::-1], gates[::-1]), (strips, gates)]):
        y = k * (W_IN + ROW_GAP)
        left = dummy(cell, 0, y, kind, W_IN, L_IN, "vdd", 2)
        pins, box = devices(cell, dummy_width + GROUP_SPACE, y, kind, W_IN, L_IN, [(row_strips, row_gates)])
        right = dummy(cell, box[2] + GROUP_SPACE, y, kind, W_IN, L_IN, "vdd", 2)
        rect(cell, "psdm", -0.125, y - 0.125, right[2] + 0.125, y + W_IN + 0.125)
        group.pins += pins
        rows.append((y, left, box, right))

    # join the inn buses between the rows
    low, up = [p for p in group.pins if p.net == "inn"]
    rect(cell, "met1", low.x1 - 0.3, low.y0, up.x0 + 0.3, up.y1)
    group.pins += mark([Pin("inn", low.x1 - 0.3, low.y0, up.x0 + 0.3, up.y1)], gate=True)

    # ring, with the dummies tied to its sides
    outline = (0, rows[0][2][1], rows[1][3][2], rows[1][2][3])
    x0, y0, x1, y1 = guard(cell, group.pins, outline, "n", "vdd", fill=False)
    for y, left, _, right in rows:
        bridge(cell, x0, left, y + 0.3, y + W_IN - 0.3)
        bridge(cell, x1, right, y + 0.3, y + W_IN - 0.3)

    # tap strip between the rows: the far edge of a row would sit 16 um from the ring (LU.3)
    ys = W_IN + ROW_GAP / 2 - 0.085
    rect(cell, "tap", x0 - 0.17, ys, x1 + 0.17, ys + 0.17)
    rect(cell, "li", x0 - 0.17, ys, x1 + 0.17, ys + 0.17)
    rect(cell, "nsdm", x0 - 0.17, ys - 0.125, x1 + 0.17, ys + 0.295)
    cuts(cell, "licon", x0 + 0.3, ys, x1 - 0.3, ys + 0.17, LICON, LICON_PITCH)
    return group


def mirrors():
    """both recycling mirrors, each with its diode fingers between two halves of the output"""
    group = Group("mirrors")
    cell, kind, w, l = group.cell, "nfet_01v8_lvt", 4.0, 0.5
    left = dummy(cell, 0, 0, kind, w, l, "vss", 1)
    x = left[2] + GROUP_SPACE
    for side in "pn":
        f, s, d, sd = "f" + side, "sf" + side, "d" + side, "sd" + side
        parts = [([s, f, s, f], [d] * 3), ([sd, d, sd], [d] * 2, [sd, d]), ([f, s, f, s], [d] * 3)]
        pins, box = devices(cell, x, 0, kind, w, l, parts)
        gates = [p for p in pins if p.gate]
        join(cell, gates)
        tie(cell, [p for p in pins if p.net == d and not p.gate][0], gates[0])
        group.pins += pins
        x = box[2] + GROUP_SPACE
    right = dummy(cell, x, 0, kind, w, l, "vss", 1)
    x0, y0, x1, y1 = guard(cell, group.pins, (0, left[1], right[2], left[3]), "p", "vss")
    bridge(cell, x0, left, 0.3, w - 0.3)
    bridge(cell, x1, right, 0.3, w - 0.3)
    return group


def resistors(name, length, ends, pitch=1.79):
    """Upright res_high_po segments side by side; ends are (bottom, top) nets. A dummy has both
    ends on vss, joined along its body, and only its top head takes a riser."""
    group = Group(name)
    for k, (bottom, top) in enumerate(ends):
        low, high = res_high_po(group.cell, k * pitch, 0, length, bottom, top)
        if bottom == top:
            rect(group.cell, "met1", low.x0, low.y0, low.x1, high.y1)
        group.pins += mark([low], quiet=bottom == top) + mark([high])

    # merge the heads' npc across the gaps
    rect(group.cell, "npc", -0.095, -2.175, (len(ends) - 1) * pitch + 1.505, length + 2.175)
    return group


# ---------------------------------------------------------------------------------------------
# the block


def draw_ota(lib):
    print("ota: placing groups")
    top = lib.new_cell("lpf_ota")
    wires = Wires(top)

    # output capacitors with the zero resistors between them
    cap_p = mim(top, 0.2, 0.2, 24, "zp", "vss")
    zero = resistors("zero", 4, [("vss", "vss"), ("zp", "outp"), ("zn", "outn"), ("vss", "vss")])
    zero.place(top, 25.3, 10.0)
    cap_n = mim(top, zero.at[2] + 1.6, 0.2, 24, "zn", "vss")

    # stack each zero resistor's bottom head up to fourth metal and over to its top plate
    for net, cap in (("zp", cap_p), ("zn", cap_n)):
        head = zero.get(net)[0]
        x, y = (head.x0 + head.x1) / 2, head.y0 + 0.25
        via1(top, x, y)
        rect(top, "met2", x - RISER / 2, y - 0.16, x + RISER / 2, y + 0.685)
        via2(top, x, y + 0.5)
        rect(top, "met3", x - 0.2, y + 0.3, x + 0.2, y + 1.2)
        via3(top, x, y + 1.0)
        plate = cap[0]
        rect(top, "met4", min(x - 0.25, plate.x1 - 1), y + 0.75, max(x + 0.25, plate.x0 + 1), y + 1.25)

    # mirror source resistors, bottoms joined on vss, with their own channel above
    order = ["sfp", "sfn", "sfp", "sdp", "sdn", "sfn", "sfp", "sfn"]
    sources = resistors("sources", 16, [("vss", "vss")] + [("vss", n) for n in order] + [("vss", "vss")])
    sources.place(top, cap_n[1].x1 + 1.8, 0.0)
    bottoms = sources.pins[::2]
    rect(top, "met1", bottoms[0].x0, bottoms[0].y0, bottoms[-1].x1, bottoms[0].y0 + 0.5)
    source_channel = Channel(sources.at[3] + 0.1, ["sfp", "sfn", "sdp", "sdn"])

    # nmos row
    nrow = source_channel.top + 0.4
    cascodes = simple_group("cascodes", "nfet_01v8", 3.0, 0.3, [
        (["fp", "outp", "fp"], ["vcn"] * 2),
        (["fn", "outn", "fn", "outn", "fn"], ["vcn"] * 4),
        (["fp", "outp", "fp"], ["vcn"] * 2)], "p", "vss")
    join(cascodes.cell, cascodes.get("vcn"))
    sinks = simple_group("sinks", "nfet_01v8_lvt", 3.75, 2.0,
                         [(["fp", "vss", "fn", "vss", "fp"], ["cmref"] * 4)], "p", "vss")
    diodes = simple_group("diodes", "nfet_01v8_lvt", 1.0, 2.0, [
        (["cmsns", "vss"], ["cmsns"], ["vss", "cmsns"]),
        (["vss", "cmref"], ["cmref"], ["vss", "cmref"])], "p", "vss")
    for net in ("cmsns", "cmref"):
        tie(diodes.cell, diodes.get(net, False)[0], diodes.get(net, True)[0])
    nbias = mixed_group("nbias", [
        ("nfet_01v8", 0.5, 0.3, [(["vcn", "vcnlow"], ["vcn"], ["vcnlow", "vcn"])]),
        ("nfet_01v8", 0.5, 4.0, [(["vcnlow", "vss"], ["vcn"])]),
        ("nfet_01v8", 1.0, 4.0, [(["vcp", "vss"], ["vbn"])])], "p", "vss")
    tie(nbias.cell, nbias.get("vcn", False)[0], nbias.get("vcn", True)[0])
    mirror = mirrors()
    x = 0.5
    for group in (cascodes, sinks, diodes):
        group.place(top, x, nrow)
        x = group.at[2] + GROUP_GAP

    # leave the zero resistors' risers a gap in the row
    nbias.place(top, zero.at[2] + 1.5, nrow)
    centre = (sources.at[0] + sources.at[2]) / 2
    mirror.place(top, centre - (mirror.box[2] - mirror.box[0]) / 2, nrow)
    ngroups = [cascodes, sinks, diodes, nbias, mirror]
    middle = Channel(max(g.at[3] for g in ngroups) + 0.1,
                     ["vss", "dp", "dn", "fp", "fn", "vcn", "vcnlow", "cmsns", "cmref", "vcphigh", "cmtail"])

    # pmos groups
    inputs = input_array()
    tail = simple_group("tail", "pfet_01v8", 15.2, 1.0,
                        [(["tail", "vdd"] * 5 + ["tail"], ["vbota"] * 10)], "n", "vdd")
    outputs = mixed_group("outputs", [
        ("pfet_01v8", 10.0, 1.0, [(["srcp", "vdd", "srcn", "vdd", "srcp"], ["vbota"] * 4)]),
        ("pfet_01v8", 10.0, 0.5, [(["outp", "srcp"], ["vcp"]), (["srcn", "outn", "srcn"], ["vcp"] * 2),
                                  (["srcp", "outp"], ["vcp"])])], "n", "vdd")
    join(outputs.cell, outputs.get("vcp"))
    pbias = mixed_group("pbias", [
        ("pfet_01v8", 4.8, 1.0, [(["cmtail", "vdd"], ["vbota"])]),
        ("pfet_01v8", 2.0, 1.0, [(["vcn", "vdd"], ["vbota"])]),
        ("pfet_01v8", 2.0, 0.5, [(["vcp", "vcphigh"], ["vcp"], ["vcphigh", "vcp"])]),
        ("pfet_01v8", 1.0, 4.0, [(["vcphigh", "vdd"], ["vcp"])])], "n", "vdd")
    tie(pbias.cell, pbias.get("vcp", False)[0], pbias.get("vcp", True)[0])
    sense = simple_group("sense", "pfet_01v8_lvt", 2.0, 2.0,
                         [(["cmsns", "cmtail", "cmref", "cmtail", "cmsns"],
                           ["cmsense", "vcmsense", "vcmsense", "cmsense"])], "n", "cmtail", well=True)
    prow = middle.top + 0.3
    inputs.place(top, WELL, prow)
    ptop = inputs.at[3]
    tail.place(top, inputs.at[2] + GROUP_GAP, ptop, "top")
    outputs.place(top, tail.at[2] + GROUP_GAP, ptop, "top")
    pbias.place(top, inputs.at[2] + GROUP_GAP, prow)
    sense.place(top, pbias.at[2] + WELL + 1.3, prow)

    # n-well over the main pmos groups, 1.27 um clear of the sense pair's own well
    box = inputs.at
    nwell(top, box[0] - WELL, box[1] - WELL, box[2] + WELL, box[3] + WELL)
    nwell(top, box[2], min(tail.at[1], outputs.at[1]) - WELL, outputs.at[2] + WELL, box[3] + WELL)
    nwell(top, box[2], box[1] - WELL, pbias.at[2] + WELL, pbias.at[3] + WELL)

    upper = Channel(ptop + 0.1, ["vdd", "tail", "inp", "vbota", "vcp", "srcp", "srcn", "outp", "outn"])
    edge = snap(upper.top + 1.6)
    width = max(sense.at[2], outputs.at[2], sources.at[2]) + 0.5

    print("ota: wiring")
    channels = (source_channel, middle, upper)
    for group in [zero, sources] + ngroups + [inputs, tail, outputs, pbias, sense]:
        for pin in group.pins:
            channel = next((c for c in channels if pin.net in c.nets), None)
            if channel and not pin.quiet:
                wires.rise(channel, pin)
    for pin in (inputs.get("inn")[-1], sense.get("cmsense")[0], sense.get("vcmsense")[0], nbias.get("vbn")[0]):
        wires.port(pin, edge)
    ports = wires.run()

    # capacitor bottom plates reach the vss track on third metal
    for cap in (cap_p, cap_n):
        plate = cap[1]
        rect(top, "met3", plate.x0, plate.y1 - 0.5, plate.x0 + 0.6, middle.y("vss") + 0.2)
        middle.reach("vss", plate.x0 + 0.3)

    # port spines from the tracks
    ports["vss"] = wires.port_from_track(middle, "vss", edge, width - 1, width)
    for net in ("vdd", "inp", "vbota", "outp", "outn"):
        x = upper.xs[net][0]
        ports[net] = wires.port_from_track(upper, net, edge, x - 3, x + 3)

    for channel in channels:
        channel.draw(top)
    for net, x in ports.items():
        label(top, "met2", net, x, edge - 0.3)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("ota: %.1f x %.1f um" % (x1 - x0, y1 - y0))
    return top, ports


# ---------------------------------------------------------------------------------------------
# attenuators

PITCH = 1.62            # resistor pitch: 0.21 um gaps, legal once the npc is drawn across the array
UNIT, LEG = 34.28, 34.14
WN, WP = 5.33, 10.67    # switch finger widths, three fingers to a switch; licons land on grid
BASE = 0.5 + 2.08       # bottom of a unit body
TOP_SLOTS = (34.72, 35.14)     # jumper slots above BASE
BOTTOM_SLOTS = (-0.44, -0.84)  # and below it
RISE_AT = 35.70                # riser vias in the top heads
STACK_AT = (-1.42, -2.20)      # via1 and via2/via3 of a bottom-head stack


def ladder():
    """(name, length, bottom net, top net) of one attenuator's resistors, in array order"""
    node = lambda i: "out" if i == 6 else f"n{i}"
    order = [("rt1", LEG, "t_mid", "t_sw"), ("rt0", LEG, "t_mid", "n0")]
    for i in range(7):
        mid, sw = f"l{i}_mid", f"l{i}_sw"
        if i % 2 == 0:
            order += [(f"rl{i}a", LEG, mid, node(i)), (f"rl{i}b", LEG, mid, sw)]
            if i < 6:
                order.append((f"rs{i}", UNIT, node(i + 1), node(i)))
        else:
            order += [(f"rl{i}a", LEG, node(i), mid), (f"rl{i}b", LEG, sw, mid),
                      (f"rs{i}", UNIT, node(i), node(i + 1))]
    order.append(("rd_in", UNIT, "d_mid", "in"))
    order += [(f"rd_p{j}", UNIT, "d_mid", "out") for j in range(9)]
    previous = "out"
    for j in range(10):
        following = "dgnd" if j == 9 else f"d_low{j}"
        pair = (following, previous) if j % 2 == 0 else (previous, following)
        order.append((f"rd_g{j}", UNIT) + pair)
        previous = following
    return order


def net(side, name):
    ports = {"in": "follow", "out": "att"}
    if name in ports:
        return ports[name] + side
    return name if name == "dgnd" else f"{side}_{name}"


def row(name):
    """channel track of a net: p-side switch nodes, n-side, dgnd, followp, follown, code, codeb"""
    if name.startswith("p_") or name == "attp":
        return 0
    if name.startswith("n_") or name == "attn":
        return 1
    if name.startswith("codeb") or name == "vdd":
        return 6
    if name.startswith("code") or name == "vss":
        return 5
    return {"dgnd": 2, "followp": 3, "follown": 4}[name]


class Columns:
    """Second-metal verticals (risers and spines). Two of different nets stay 0.46 um apart
    where their spans meet; two of one net may share an x."""

    def __init__(self):
        self.taken = []

    def free(self, name, x, lo, hi):
        for other, x2, lo2, hi2 in self.taken:
            if lo < hi2 + 0.14 and lo2 < hi + 0.14 and abs(x - x2) < RISER_PITCH - 1e-9:
                if other != name or abs(x - x2) > 1e-9:
                    return False
        return True

    def place(self, name, xlo, xhi, lo, hi, prefer):
        own = [x for other, x, _, _ in self.taken if other == name and xlo <= x <= xhi]
        first, last = int(xlo / GRID - 1e-6) + 1, int(xhi / GRID + 1e-6)
        grid = sorted((snap(k * GRID) for k in range(first, last + 1)), key=lambda x: abs(x - prefer))
        for x in own + grid:
            if self.free(name, x, lo, hi):
                self.taken.append((name, x, lo, hi))
                return x
        raise RuntimeError(f"no room for a riser of {name} in {xlo:.2f}..{xhi:.2f}")


def join_heads(cell, x, y, w, l, gates, top):
    """fill the poly between neighbouring gate heads on one side; at l = 0.15 the 0.27 um heads of
    fingers() stand only 0.17 um apart"""
    pitch = l + SD
    for k in range(len(gates) - 1):
        if gates[k] != gates[k + 1]:
            continue
        h0, h1 = (y + w + 0.105, y + w + 0.485) if gates[k] == top else (y - 0.485, y - 0.105)
        centre = x + SD + k * pitch + l / 2
        rect(cell, "poly", centre + 0.135, h0, centre + pitch - 0.135, h1)


def small_nfet(cell, x, y, drain, source, gate):
    """nfet_01v8 0.42/0.15 contacted below. fingers() leaves the strips' li 0.15 um from the gate
    head's li at this width, so the head's li is cut back to 0.08 um over its licon."""
    before = len(cell.polygons)
    pins, box = fingers(cell, x, y, "nfet_01v8", 0.42, 0.15, [drain, source], [gate],
                        bus_order=[drain], top_gates="-")
    for poly in cell.polygons[before:]:
        (x0, y0), (x1, y1) = poly.bounding_box()
        if (poly.layer, poly.datatype) == LAYER["li"] and y1 < y:
            cell.remove(poly)
            rect(cell, "li", x0, y0, x1, y - 0.155)
    return pins, box


def row_dummy(cell, x, y, kind, w, l, rail, ring_y, outward):
    """two fingers tied to the rail at a row end, strapped in first metal to the ring's side at
    ring_y; the strap stands on the outward side (-1 left, +1 right)"""
    pins, box = fingers(cell, x, y, kind, w, l, [rail] * 3, [rail] * 2)
    join_heads(cell, x, y, w, l, [rail] * 2, rail)
    strap = x - 0.56 if outward < 0 else box[2] + 0.30
    for pin in pins:
        rect(cell, "met1", min(pin.x0, strap), pin.y0, max(pin.x1, strap + 0.26), pin.y1)
    low = min(pin.y0 for pin in pins)
    rect(cell, "met1", strap, min(low, ring_y), strap + 0.26, max(low, ring_y))
    return box


def group_pins(pins):
    found = {}
    for pin in pins:
        found.setdefault(pin.net, []).append(pin)
    return found


def bridge_rows(cell, left, right):
    """join two gate buses at one height in first metal; returns the joined pin"""
    rect(cell, "met1", left.x1, left.y0, right.x0, left.y1)
    return Pin(left.net, left.x0, left.y0, right.x1, left.y1)


def draw_attenuators(lib):
    cell = lib.new_cell("lpf_attenuators")
    print("lpf_attenuators: resistor array")

    # segments: dummy, the two ladders interleaved p/n, dummy
    segments = [("dummy", UNIT, "vss", "vss")]
    for name, length, bottom, top in ladder():
        for side in "pn":
            segments.append((f"{side}.{name}", length, net(side, bottom), net(side, top)))
    segments.append(("dummy", UNIT, "vss", "vss"))
    index = {seg[0]: k for k, seg in enumerate(segments)}
    xs = [snap(0.5 + k * PITCH) for k in range(len(segments))]
    for x, (name, length, bottom, top) in zip(xs, segments):
        res_high_po(cell, x, BASE + (UNIT - length) / 2, length, bottom, top)
    array_x1 = xs[-1] + 1.41
    array_top = BASE + UNIT + 2.08
    rect(cell, "npc", xs[0] - 0.095, BASE - 2.175, array_x1 + 0.095, BASE + UNIT + 2.175)

    # join heads of one net by second-metal jumpers
    for slots, pick in ((TOP_SLOTS, 3), (BOTTOM_SLOTS, 2)):
        spans = {}
        for k, seg in enumerate(segments):
            if seg[0] != "dummy":
                spans.setdefault(seg[pick], []).append(k)
        ends = [-1] * len(slots)
        for name, members in sorted(spans.items(), key=lambda item: item[1][0]):
            if len(members) < 2:
                continue
            slot = next(s for s, end in enumerate(ends) if end < members[0])
            ends[slot] = members[-1]
            y = BASE + slots[slot]
            rect(cell, "met2", xs[members[0]] + 0.545, y - 0.13, xs[members[-1]] + 0.865, y + 0.13)
            for k in members:
                via1(cell, xs[k] + 0.705, y)

    # p-tap ring around the array and the NMOS row; dummy segments tied to it in li
    y_n = snap(array_top + 1.0)
    ring_top = snap(y_n + WN + 0.485 + 0.3)
    p_ring = ring(cell, 0, 0, array_x1 + 0.5, ring_top, "p", "vss")
    for k, edge in ((0, 0), (len(segments) - 1, array_x1 + 0.5)):
        for h in (BASE - 2.08, BASE + UNIT):
            rect(cell, "li", edge, h, xs[k] + 0.705, h + 2.0)

    # switch groups over their legs, the termination first
    print("lpf_attenuators: switch rows")
    y_p = snap(ring_top + 0.17 + 0.13 + 0.35 + 0.3 + 0.485)
    requests = []           # (net, pin, track row, or None for a spine)
    n_boxes, p_boxes = [], []
    right = -1e9
    for bit in ["t"] + list(range(7)):
        names = ("rt0", "rt1") if bit == "t" else (f"rl{bit}a", f"rl{bit}b", f"rs{bit}")
        legs = [index[f"{side}.{name}"] for name in names for side in "pn" if f"{side}.{name}" in index]
        centre = (xs[min(legs)] + xs[max(legs)] + 1.41) / 2
        if bit == "t":
            strips = ["p_t_sw", "dgnd", "p_t_sw", "dgnd", "n_t_sw", "dgnd", "n_t_sw"]
            n_gates, p_gates = ["vdd"] * 6, ["vss"] * 6
            n_top, p_top = "vdd", "-"
            inverter = 0
        else:
            lp, ln = f"p_l{bit}_sw", f"n_l{bit}_sw"
            strips = ["followp", lp, "followp", lp, "dgnd", lp, "dgnd", ln, "dgnd", ln, "follown", ln, "follown"]
            code, codeb = f"code{bit}", f"codeb{bit}"
            n_gates = [code] * 3 + [codeb] * 6 + [code] * 3
            p_gates = [codeb] * 3 + [code] * 6 + [codeb] * 3
            n_top, p_top = codeb, code
            inverter = 0.65 + 0.73
        width_p = len(p_gates) * (0.35 + SD) + SD
        width_n = len(n_gates) * (0.15 + SD) + SD
        left_p = max(snap(centre - (width_p + inverter) / 2), right + 0.7)
        right = left_p + width_p + inverter
        left_n = snap(left_p + (width_p - width_n) / 2)
        n_pins, n_box = fingers(cell, left_n, y_n, "nfet_01v8_lvt", WN, 0.15, strips, n_gates, top_gates=n_top)
        p_pins, p_box = fingers(cell, left_p, y_p, "pfet_01v8_lvt", WP, 0.35, strips, p_gates, top_gates=p_top)
        join_heads(cell, left_n, y_n, WN, 0.15, n_gates, n_top)
        n_pins, p_pins = group_pins(n_pins), group_pins(p_pins)
        n_boxes.append(n_box)
        p_boxes.append(p_box)
        if inverter:
            # inverters beside the group: gates joined to the code buses, sources tied to the rings in li
            xi = snap(n_box[2] + 0.65)
            inv_n, n_boxes[-1] = small_nfet(cell, xi, y_n, codeb, "vss", code)
            rect(cell, "li", xi + 0.5, y_n + 0.125, xi + 0.67, ring_top)
            xi = snap(p_box[2] + 0.65)
            inv_p, p_boxes[-1] = fingers(cell, xi, y_p + WP - 0.84, "pfet_01v8", 0.84, 0.15, [codeb, "vdd"],
                                         [code], bus_order=[codeb])
            n_bottom = [pin for pin in n_pins[code] if pin.y1 < y_n][0]
            n_pins[code] = [bridge_rows(cell, n_bottom, inv_n[1])]
            n_pins[codeb].append(inv_n[0])
            p_top_bus = [pin for pin in p_pins[code] if pin.y0 > y_p][0]
            p_pins[code] = [bridge_rows(cell, p_top_bus, inv_p[1])]
            p_pins[codeb].append(inv_p[0])
            requests.append((code, p_pins[code][0], None))
        for pins in (n_pins, p_pins):
            for name, found in pins.items():
                requests += [(name, pin, row(name)) for pin in found]
        # switch nodes on top heads rise to the channel
        for k in legs:
            if segments[k][3].endswith("_sw"):
                requests.append((segments[k][3], head_pin(xs[k], segments[k][3]), row(segments[k][3])))

    # dummy fingers at the row ends
    n_y1 = snap(y_p + WP + 0.485 + 0.3)
    row_dummy(cell, snap(n_boxes[0][0] - 0.7 - 1.17), y_n, "nfet_01v8_lvt", WN, 0.15, "vss", ring_top, -1)
    row_dummy(cell, snap(n_boxes[-1][2] + 0.7), y_n, "nfet_01v8_lvt", WN, 0.15, "vss", ring_top, 1)
    p_left = row_dummy(cell, snap(p_boxes[0][0] - 0.7 - 1.57), y_p, "pfet_01v8_lvt", WP, 0.35, "vdd", n_y1, -1)
    p_right = row_dummy(cell, snap(p_boxes[-1][2] + 0.7), y_p, "pfet_01v8_lvt", WP, 0.35, "vdd", n_y1, 1)

    # n-tap ring and well around the PMOS row; inverter sources reach its bottom side in li
    n_x0, n_x1 = p_left[0] - 0.56, p_right[2] + 0.56
    n_y0 = snap(y_p - 0.485 - 0.3)
    n_ring = ring(cell, n_x0, n_y0, n_x1, n_y1, "n", "vdd")
    nwell(cell, n_x0 - 0.35, n_y0 - 0.35, n_x1 + 0.35, n_y1 + 0.35)
    for box in p_boxes[1:]:
        rect(cell, "li", box[2] - 0.23, n_y0, box[2] - 0.06, y_p + WP - 0.74)

    # divider heads and the rings join the channel; spines leave for the top edge
    for name in ("p.rd_in", "n.rd_in", "p.rd_p4", "n.rd_p4", "p.rd_g9", "n.rd_g9"):
        k = index[name]
        requests.append((segments[k][3], head_pin(xs[k], segments[k][3]), row(segments[k][3])))
    requests.append(("vss", Pin("vss", n_boxes[0][0], p_ring[1].y0, n_boxes[0][2], p_ring[1].y1), row("vss")))
    requests.append(("vdd", Pin("vdd", p_boxes[0][0], n_ring[0].y0, p_boxes[0][2], n_ring[0].y1), row("vdd")))
    spine_requests = [(segments[index[name]][3], head_pin(xs[index[name]], segments[index[name]][3]))
                      for name in ("p.rd_in", "n.rd_in", "p.rd_p4", "n.rd_p4", "p.rd_g9")]
    divider = [xs[index["p.rd_p0"]], xs[index["n.rd_p8"]]]
    spine_requests.append(("vss", Pin("vss", divider[0], p_ring[1].y0, divider[1], p_ring[1].y1)))
    spine_requests.append(("vdd", Pin("vdd", n_x1 - 6, n_ring[1].y0, n_x1, n_ring[1].y1)))

    # channel between the switch rows
    y_track0 = snap(ring_top - 2.0)
    track_y = lambda r: snap(y_track0 + TRACK_PITCH / 2 + r * TRACK_PITCH)

    # place the risers; a greedy pass can wall in a narrow bus, so retry with other aims
    print("lpf_attenuators: wiring")
    for attempt in range(400):
        try:
            plan, spines = place_columns(requests, spine_requests, track_y, attempt)
            break
        except RuntimeError as trouble:
            failure = trouble
    else:
        raise failure
    print(f"lpf_attenuators: risers placed at attempt {attempt}")

    # switch nodes on bottom heads climb to the channel in fourth metal
    reach = {}
    for k, (name, length, bottom, top) in enumerate(segments):
        if bottom.endswith("_sw"):
            xc = snap(xs[k] + 0.705)
            y1, y2, yt = BASE + STACK_AT[0], BASE + STACK_AT[1], track_y(row(bottom))
            via1(cell, xc, y1)
            rect(cell, "met2", xc - 0.14, y2 - 0.185, xc + 0.14, y1 + 0.16)
            rect(cell, "via2", xc - 0.1, y2 - 0.1, xc + 0.1, y2 + 0.1)
            via3(cell, xc, y2)
            rect(cell, "met3", xc - 0.2, y2 - 0.2, xc + 0.2, y2 + 0.45)
            via3(cell, xc, yt)
            rect(cell, "met4", xc - 0.25, y2, xc + 0.25, yt)
            reach.setdefault(bottom, []).append(xc)

    # risers and tracks; nets of one row must not meet
    for name, pin, x, ye in plan:
        riser(cell, pin, x, ye)
        reach.setdefault(name, []).append(x)
    for name, pin, x, start in spines:
        if name not in ("vss", "vdd"):
            reach.setdefault(name, []).append(x)
    rows = {}
    for name, found in reach.items():
        rows.setdefault(row(name), []).append((min(found) - 0.3, max(found) + 0.3, name))
    for r, spans in rows.items():
        spans.sort()
        for (_, end, one), (start, _, other) in zip(spans, spans[1:]):
            assert start - end >= 0.3, f"tracks {one} and {other} meet in row {r}"
        for s0, s1, name in spans:
            rect(cell, "met3", s0, track_y(r) - TRACK / 2, s1, track_y(r) + TRACK / 2)

    # spines to the top edge, which stays 1.5 um above all other second metal
    met2_top = max(p.bounding_box()[1][1] for p in cell.polygons if (p.layer, p.datatype) == LAYER["met2"])
    top = snap(max(met2_top + 1.5, cell.bounding_box()[1][1]))
    ports = {}
    for name, pin, x, start in spines:
        if name in ("vss", "vdd"):
            via1(cell, x, start)
            rect(cell, "met2", x - RISER / 2, start - 0.16, x + RISER / 2, top)
        else:
            via2(cell, x, start)
            rect(cell, "met2", x - RISER / 2, start, x + RISER / 2, top)
        ports[name] = x

    # label the ports on their tracks
    for r, spans in rows.items():
        for s0, s1, name in spans:
            if name in ports:
                label(cell, "met3", name, (s0 + s1) / 2, track_y(r))
    (x0, y0), (x1, _) = cell.bounding_box()
    print(f"lpf_attenuators: {x1 - x0:.2f} x {top - y0:.2f} um")
    return cell, ports


def place_columns(requests, spine_requests, track_y, attempt):
    """x of every riser and spine, narrowest pins first. The first attempt aims at the middle of
    each pin, later ones at random points of some pins."""
    columns = Columns()
    chance = random.Random(attempt)
    aim = lambda pin: (pin.x0 + pin.x1) / 2 if attempt == 0 or chance.random() < 0.5 else \
        chance.uniform(pin.x0, pin.x1)
    plan = []
    for name, pin, target in sorted(requests, key=lambda r: r[1].x1 - r[1].x0):
        if target is None:
            continue
        yc = (pin.y0 + pin.y1) / 2
        ye = track_y(target)
        x = columns.place(name, pin.x0 + 0.16, pin.x1 - 0.16, min(yc, ye) - 0.185, max(yc, ye) + 0.185, aim(pin))
        plan.append((name, pin, x, ye))
    # spines climb from their net's track or ring to the top edge
    spines = []
    for name, pin in spine_requests + [(r[0], r[1]) for r in requests if r[2] is None]:
        start = (pin.y0 + pin.y1) / 2 if name in ("vss", "vdd") else track_y(row(name))
        own = [x for n, _, x, _ in plan if n == name and pin.x0 + 0.16 <= x <= pin.x1 - 0.16]
        x = columns.place(name, pin.x0 + 0.16, pin.x1 - 0.16, start - 0.185, 1e3, own[0] if own else aim(pin))
        spines.append((name, pin, x, start))
    return plan, spines


def head_pin(x, name):
    """the met1 of a top head where its riser via sits"""
    return Pin(name, x + 0.05, BASE + RISE_AT - 0.13, x + 1.36, BASE + RISE_AT + 0.13)


# ---------------------------------------------------------------------------------------------
# integrator

FOLLOWER_P = {"in": "outp", "out": "followp", "drain": "drainp", "gate": "gatep"}
FOLLOWER_N = {"in": "outn", "out": "follown", "drain": "drainn", "gate": "gaten"}
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "followp", "follown", "attp", "attn", "dgnd",
         "cmsense", "drainp", "gatep", "drainn", "gaten", "vcmsense", "code0", "code1", "code2",
         "code3", "code4", "code5", "code6", "vbn", "vbp", "vbota"]
BLOCK_GAP = 6.0    # between blocks, clear of the deep n-wells' 4.5 um to other n-wells
SUPPLY_TRACK = 2.0


def place(top, cell, x, mirrored=False):
    """Place a block with its bounding box's lower left corner at (x, 0)."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    if mirrored:
        origin = (snap(x + bx1), snap(-by0))
        top.add(gdstk.Reference(cell, origin, rotation=3.141592653589793, x_reflection=True))
        return (lambda xs: snap(origin[0] - xs)), x + bx1 - bx0, by1 - by0
    origin = (snap(x - bx0), snap(-by0))
    top.add(gdstk.Reference(cell, origin))
    return (lambda xs: snap(origin[0] + xs)), x + bx1 - bx0, by1 - by0


def draw_integrator(lib):
    ota, ota_ports = draw_ota(lib)
    follower, follower_ports = draw_follower(lib)
    follower_ports = {net: ([xs, snap(xs + TWIN)] if net in TWINNED else xs) for net, xs in follower_ports.items()}
    attenuators, attenuator_ports = draw_attenuators(lib)
    top = lib.new_cell("lpf_integrator")

    # drop the blocks' own labels, which name their ports and not the integrator's nets
    for cell in (ota, follower, attenuators):
        cell.remove(*cell.labels)

    # place the blocks in one row
    x = 0.0
    spines = []
    for cell, ports, nets, mirrored in ((follower, follower_ports, FOLLOWER_P, False),
                                        (ota, ota_ports, {}, False),
                                        (follower, follower_ports, FOLLOWER_N, True),
                                        (attenuators, attenuator_ports, {}, False)):
        to_top, x_end, height = place(top, cell, x, mirrored)
        for port, xs in ports.items():
            for spine_x in (xs if isinstance(xs, list) else [xs]):
                spines.append((nets.get(port, port), to_top(spine_x), height))
        x = x_end + BLOCK_GAP

    # run every port along the top channel, supplies on wide tracks at its foot
    y0 = max(height for _, _, height in spines) + 3.0
    track_y, y = {}, y0
    for net in PORTS:
        width = SUPPLY_TRACK if net in ("vdd", "vss") else TRACK
        track_y[net] = y + width / 2
        y += width + 0.3 + (TRACK_PITCH - TRACK - 0.3)
    reach = {net: [] for net in PORTS}
    for net, xs, height in spines:
        yt = track_y[net]
        rect(top, "met2", xs - RISER / 2, height - 0.3, xs + RISER / 2, yt + 0.185)
        via2(top, xs, yt)
        reach[net].append(xs)
    right = x - BLOCK_GAP
    for net in PORTS:
        width = SUPPLY_TRACK if net in ("vdd", "vss") else TRACK
        xs = reach[net]
        assert xs, "port %s reaches no block" % net
        rect(top, "met3", min(xs) - 0.3, track_y[net] - width / 2, right, track_y[net] + width / 2)
        label(top, "met3", net, right - 0.5, track_y[net])
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lpf_integrator.gds"
    lib = gdstk.Library("lpf_integrator", unit=1e-6, precision=5e-9)
    top = draw_integrator(lib)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("lpf_integrator: %.1f x %.1f um, %.0f um2" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    lib.write_gds(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    main()
