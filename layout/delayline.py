import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

layout = db.Layout()
layout.dbu = 0.001
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}

# wiring owned by each net, checked for shorts before writing
owners = []


def box(cell, layer, x1, y1, x2, y2, net=None):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer_index[layer]).insert(shape)
    if net is not None:
        owners.append((cell.name, layer, net, shape))
    return shape


def cuts(cell, layer, size, space, x1, y1, x2, y2):
    """Centred array of square cuts inside a box."""
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = round((x0 + i * (size + space)) / 0.005) * 0.005
            y = round((y0 + j * (size + space)) / 0.005) * 0.005
            box(cell, layer, x, y, x + size, y + size)


class Mos:
    """Fingered transistor with its gate strap and contact on the channel side.

    Even source and drain columns join on bus a, away from the channel, and odd
    ones on bus b, on the channel side, beside the gate pad.
    """

    def __init__(self, cell, kind, w, l, nf, x0, edge, nets):
        wf = round(w / nf, 3)
        sd = 0.29
        pitch = l + sd
        total = nf * pitch + sd
        # pmos faces down to the channel from above, nmos faces up from below
        if kind == "p":
            base, sign = edge + wf, -1
        else:
            base, sign = edge - wf, 1
        a_net, g_net, b_net = nets
        self.a_net, self.g_net, self.b_net = nets

        def put(layer, x1, y1, x2, y2, net=None):
            return box(cell, layer, x0 + x1, base + sign * y1, x0 + x2, base + sign * y2, net)

        put("diff", 0, 0, total, wf)

        # gates and strap
        for i in range(nf):
            gx = sd + i * pitch
            put("poly", gx, -0.13, gx + l, wf + 0.47)
        put("poly", sd, wf + 0.20, total + 0.44, wf + 0.47)
        put("licon", total + 0.19, wf + 0.25, total + 0.36, wf + 0.42)
        put("npc", total + 0.09, wf + 0.15, total + 0.46, wf + 0.52)
        put("li", total + 0.19, wf + 0.17, total + 0.36, wf + 0.50)
        put("mcon", total + 0.19, wf + 0.25, total + 0.36, wf + 0.42)
        self.g = put("met1", total + 0.16, wf + 0.19, total + 0.50, wf + 0.48, g_net)

        # source and drain columns
        count = max(1, int((wf - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        first = wf / 2 - (count * 0.17 + (count - 1) * 0.17) / 2
        first = round(first / 0.005) * 0.005
        for j in range(nf + 1):
            cx = j * pitch + sd / 2
            for k in range(count):
                y = first + k * 0.34
                put("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
            top = first + (count - 1) * 0.34 + 0.17 + 0.08
            bottom = first - 0.08
            if j % 2 == 0:
                put("li", cx - 0.085, -0.45, cx + 0.085, top)
                put("mcon", cx - 0.085, -0.45, cx + 0.085, -0.28)
            else:
                put("li", cx - 0.085, bottom, cx + 0.085, wf + 0.87)
                put("mcon", cx - 0.085, wf + 0.70, cx + 0.085, wf + 0.87)
        even = [j * pitch + sd / 2 for j in range(0, nf + 1, 2)]
        odd = [j * pitch + sd / 2 for j in range(1, nf + 1, 2)]
        self.a = put("met1", even[0] - 0.17, -0.51, even[-1] + 0.17, -0.22, a_net)
        self.b = put("met1", odd[0] - 0.17, wf + 0.64, odd[-1] + 0.17, wf + 0.93, b_net)
        self.a_x = [x0 + x for x in even]
        self.b_x = [x0 + x for x in odd]
        self.g_x = x0 + total + 0.33

    @property
    def a_y(self):
        return self.a.center().y

    @property
    def b_y(self):
        return self.b.center().y

    @property
    def g_y(self):
        return self.g.center().y


class SeriesPair:
    """Two transistors in series on one diffusion, with no contact on the shared middle.

    The outer column joins bus a, away from the channel, and the inner one bus b on the
    channel side. The outer gate is contacted over its own finger's end, the inner one
    beside bus b as in Mos.
    """

    def __init__(self, cell, kind, w, l, x0, edge, nets):
        sd = 0.29
        pitch = l + sd
        total = 2 * pitch + sd
        if kind == "p":
            base, sign = edge + w, -1
        else:
            base, sign = edge - w, 1
        self.a_net, outer_gate_net, inner_gate_net, self.b_net = nets

        def put(layer, x1, y1, x2, y2, net=None):
            return box(cell, layer, x0 + x1, base + sign * y1, x0 + x2, base + sign * y2, net)

        put("diff", 0, 0, total, w)
        for gx in (sd, sd + pitch):
            put("poly", gx, -0.13, gx + l, w + 0.47)

        # outer gate contact on its finger's end, clear of the inner gate
        c = sd + l / 2
        put("poly", c - 0.135, w + 0.17, c + 0.135, w + 0.50)
        put("licon", c - 0.085, w + 0.25, c + 0.085, w + 0.42)
        put("npc", c - 0.185, w + 0.15, c + 0.185, w + 0.52)
        put("li", c - 0.085, w + 0.17, c + 0.085, w + 0.50)
        put("mcon", c - 0.085, w + 0.25, c + 0.085, w + 0.42)
        self.outer_gate = put("met1", c - 0.17, w + 0.19, c + 0.17, w + 0.48, outer_gate_net)

        # inner gate strap and contact
        put("poly", sd + pitch, w + 0.20, total + 0.44, w + 0.47)
        put("licon", total + 0.19, w + 0.25, total + 0.36, w + 0.42)
        put("npc", total + 0.09, w + 0.15, total + 0.46, w + 0.52)
        put("li", total + 0.19, w + 0.17, total + 0.36, w + 0.50)
        put("mcon", total + 0.19, w + 0.25, total + 0.36, w + 0.42)
        self.inner_gate = put("met1", total + 0.16, w + 0.19, total + 0.50, w + 0.48,
                              inner_gate_net)

        # outer and inner columns
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        first = round((w / 2 - (2 * count - 1) * 0.17 / 2) / 0.005) * 0.005
        top = first + (count - 1) * 0.34 + 0.17 + 0.08
        outer, inner = sd / 2, 2 * pitch + sd / 2
        for cx in (outer, inner):
            for k in range(count):
                y = first + k * 0.34
                put("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
        put("li", outer - 0.085, -0.45, outer + 0.085, top)
        put("mcon", outer - 0.085, -0.45, outer + 0.085, -0.28)
        put("li", inner - 0.085, first - 0.08, inner + 0.085, w + 0.87)
        put("mcon", inner - 0.085, w + 0.70, inner + 0.085, w + 0.87)
        self.a = put("met1", outer - 0.17, -0.51, outer + 0.17, -0.22, self.a_net)
        self.b = put("met1", inner - 0.17, w + 0.64, inner + 0.17, w + 0.93, self.b_net)
        self.a_x = [x0 + outer]
        self.b_x = [x0 + inner]
        self.outer_gate_x = x0 + c
        self.inner_gate_x = x0 + total + 0.33

    @property
    def a_y(self):
        return self.a.center().y

    @property
    def b_y(self):
        return self.b.center().y

    @property
    def g_y(self):
        return self.inner_gate.center().y


def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def track(cell, net, y, x1, x2):
    box(cell, "met1", x1, y - 0.13, x2, y + 0.13, net)


def bridge(cell, net, left, right):
    """First-metal link between the channel-side buses of neighbours."""
    y1, y2 = left.b.bottom, left.b.top
    box(cell, "met1", left.b.right - 0.1, y1, right.b.left + 0.1, y2, net)


def rail_stub(cell, net, bus, rail_y):
    box(cell, "met1", bus.left, min(bus.bottom, rail_y), bus.right, max(bus.top, rail_y), net)


# rows and channel
HEIGHT = 22.6
VSS_RAIL = (0.0, 0.7)
VDD_RAIL = (21.6, 22.3)
NMOS_EDGE = 5.65
PMOS_EDGE = 12.45
CHANNEL = ["control", "band2_b", "band2", "band1_b", "band1", "tap_mid", "edge", "square", "ramp",
           "pbias"]
TRACKS = {name: 7.0 + 0.46 * k for k, name in enumerate(CHANNEL)}


def wells(cell, x1, x2, nmos_edge, pmos_edge, pmos_top):
    box(cell, "nwell", x1, pmos_edge - 0.3, x2, HEIGHT)
    box(cell, "psdm", x1, pmos_edge - 0.125, x2, pmos_top + 0.125)
    box(cell, "nsdm", x1, 0.875, x2, nmos_edge + 0.125)

    # substrate and well ties under the rails
    box(cell, "psdm", x1, 0.02, x2, 0.68)
    box(cell, "tap", x1 + 0.2, 0.145, x2 - 0.2, 0.555)
    box(cell, "nsdm", x1, 21.62, x2, 22.28)
    box(cell, "tap", x1 + 0.2, 21.745, x2 - 0.2, 22.155)
    for y1, y2 in ((0.145, 0.555), (21.745, 22.155)):
        box(cell, "li", x1 + 0.2, y1 + 0.04, x2 - 0.2, y2 - 0.04)
        cuts(cell, "licon", 0.17, 0.17, x1 + 0.32, y1 + 0.12, x2 - 0.32, y2 - 0.12)
        cuts(cell, "mcon", 0.17, 0.19, x1 + 0.32, y1 + 0.12, x2 - 0.32, y2 - 0.12)
    box(cell, "met1", x1, VSS_RAIL[0], x2, VSS_RAIL[1], "vss")
    box(cell, "met1", x1, VDD_RAIL[0], x2, VDD_RAIL[1], "vdd")


def mim(cell, x, y, side, bottom_net, plate_margin):
    """MIM square with its bottom plate widened on one side for the riser."""
    box(cell, "capm", x, y, x + side, y + side)
    left, bottom, right, top = x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14
    if plate_margin > 0:
        bottom = y - plate_margin
    box(cell, "met3", left, bottom, right, top, bottom_net)
    cuts(cell, "via3", 0.2, 0.2, x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14)


def riser(cell, net, x, ys):
    """Second-metal riser with a first via at each listed height."""
    for y in ys:
        via1(cell, x, y)
    box(cell, "met2", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16, net)


SLICE_WIDTH = 21.72
RESTORE_L = 0.15

# band capacitors (x, y, side) over the pmos row: capm at least 1.34 from the other plate's third
# metal (Magic's capm.11), each plate widened downwards for its riser
BAND_CAPS = {"band1_plate": (7.2, 16.0, 3.0), "band2_plate": (11.7, 15.0, 4.0)}
PLATE_MARGIN = 0.7


def draw_slice():
    cell = layout.create_cell("delayline_stage")
    n = {}
    n["nstarve"] = Mos(cell, "n", 12, 1.2, 3, 0.5, NMOS_EDGE, ("vss", "control", "down"))
    n["n"] = Mos(cell, "n", 5, 0.15, 2, 6.81, NMOS_EDGE, ("ramp", "in", "down"))
    n["eq1"] = Mos(cell, "n", 0.5, 0.15, 1, 8.63, NMOS_EDGE, ("ramp", "band1_b", "band1_plate"))
    n["sw1"] = Mos(cell, "n", 3, 0.15, 1, 10.01, NMOS_EDGE, ("vss", "band1", "band1_plate"))
    n["sw2"] = Mos(cell, "n", 3, 0.15, 1, 11.39, NMOS_EDGE, ("vss", "band2", "band2_plate"))
    n["eq2"] = Mos(cell, "n", 0.5, 0.15, 1, 12.77, NMOS_EDGE, ("ramp", "band2_b", "band2_plate"))
    n["finish"] = SeriesPair(cell, "n", 1.5, 0.15, 14.05, NMOS_EDGE,
                             ("vss", "square", "in", "ramp"))
    n["restore"] = Mos(cell, "n", 3, RESTORE_L, 1, 15.87, NMOS_EDGE, ("vss", "ramp", "square"))
    n["drive"] = Mos(cell, "n", 4, 0.15, 1, 17.25, NMOS_EDGE, ("vss", "square", "edge"))
    n["tap1"] = Mos(cell, "n", 0.5, 0.15, 1, 18.63, NMOS_EDGE, ("vss", "square", "tap_mid"))
    n["tap2"] = Mos(cell, "n", 1.5, 0.15, 1, 20.01, NMOS_EDGE, ("vss", "tap_mid", "tap"))
    p = {}
    p["pstarve"] = Mos(cell, "p", 24, 1.5, 3, 0.5, PMOS_EDGE, ("vdd", "pbias", "up"))
    p["p"] = Mos(cell, "p", 10, 0.15, 2, 6.81, PMOS_EDGE, ("ramp", "in", "up"))
    p["finish"] = SeriesPair(cell, "p", 1.5, 0.15, 14.05, PMOS_EDGE,
                             ("vdd", "square", "in", "ramp"))
    p["restore"] = Mos(cell, "p", 6, RESTORE_L, 1, 15.87, PMOS_EDGE, ("vdd", "ramp", "square"))
    p["drive"] = Mos(cell, "p", 8, 0.15, 1, 17.25, PMOS_EDGE, ("vdd", "square", "edge"))
    p["tap1"] = Mos(cell, "p", 1, 0.15, 1, 18.63, PMOS_EDGE, ("vdd", "square", "tap_mid"))
    p["tap2"] = Mos(cell, "p", 3, 0.15, 1, 20.01, PMOS_EDGE, ("vdd", "tap_mid", "tap"))

    wells(cell, 0, SLICE_WIDTH, NMOS_EDGE, PMOS_EDGE, PMOS_EDGE + 8.5)

    # supplies
    for device in n.values():
        if device.a_net == "vss":
            rail_stub(cell, "vss", device.a, VSS_RAIL[1] - 0.1)
    for device in p.values():
        if device.a_net == "vdd":
            rail_stub(cell, "vdd", device.a, VDD_RAIL[0] + 0.1)

    # series nodes of the starved inverter and the band plates
    bridge(cell, "down", n["nstarve"], n["n"])
    bridge(cell, "up", p["pstarve"], p["p"])
    bridge(cell, "band1_plate", n["eq1"], n["sw1"])
    bridge(cell, "band2_plate", n["sw2"], n["eq2"])

    # channel
    t = TRACKS
    spans = {}

    def to_track(net, x, ys):
        riser(cell, net, x, ys + [t[net]])
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    to_track("control", n["nstarve"].g_x, [n["nstarve"].g_y])
    to_track("pbias", p["pstarve"].g_x, [p["pstarve"].g_y])
    to_track("band1_b", n["eq1"].g_x, [n["eq1"].g_y])
    to_track("band1", n["sw1"].g_x, [n["sw1"].g_y])
    to_track("band2", n["sw2"].g_x, [n["sw2"].g_y])
    to_track("band2_b", n["eq2"].g_x, [n["eq2"].g_y])
    to_track("ramp", n["eq1"].a_x[0], [n["eq1"].a_y])
    to_track("ramp", n["eq2"].a_x[0], [n["eq2"].a_y])

    # each pmos sits over its nmos partner, so one riser serves both
    to_track("ramp", n["n"].a_x[0], [n["n"].a_y, p["p"].a_y])
    cell_in = n["n"].g_x
    riser(cell, "in", cell_in, [n["n"].g_y, p["p"].g_y, t["edge"]])

    # ramp finishers, input-gated at the ramp, their ramp riser within the ramp track's span
    finish_in = n["finish"].inner_gate_x
    riser(cell, "in", finish_in, [n["finish"].g_y, p["finish"].g_y, t["edge"]])
    to_track("ramp", n["finish"].b_x[0], [n["finish"].b_y, p["finish"].b_y])
    to_track("square", n["finish"].outer_gate_x, [n["finish"].g_y, p["finish"].g_y])
    to_track("ramp", n["restore"].g_x, [n["restore"].g_y, p["restore"].g_y])
    to_track("square", n["restore"].b_x[0], [n["restore"].b_y, p["restore"].b_y])
    to_track("square", n["drive"].g_x, [n["drive"].g_y, p["drive"].g_y])
    to_track("edge", n["drive"].b_x[0], [n["drive"].b_y, p["drive"].b_y])
    to_track("square", n["tap1"].g_x, [n["tap1"].g_y, p["tap1"].g_y])
    to_track("tap_mid", n["tap1"].b_x[0], [n["tap1"].b_y, p["tap1"].b_y])
    to_track("tap_mid", n["tap2"].g_x, [n["tap2"].g_y, p["tap2"].g_y])

    for net in ("control", "band2_b", "band2", "band1_b", "band1", "pbias"):
        track(cell, net, t[net], 0, SLICE_WIDTH)
    for net in ("ramp", "square", "tap_mid"):
        low, high = spans[net]
        track(cell, net, t[net], low - 0.3, high + 0.3)
    track(cell, "in", t["edge"], 0, finish_in + 0.3)
    track(cell, "edge", t["edge"], spans["edge"][0] - 0.3, SLICE_WIDTH)

    # tap output rises over the pmos row to the top edge
    tap_x = n["tap2"].b_x[0]
    riser(cell, "tap", tap_x, [n["tap2"].b_y, p["tap2"].b_y])
    box(cell, "met2", tap_x - 0.13, p["tap2"].b_y, tap_x + 0.13, HEIGHT, "tap")

    # band capacitors over the pmos row, plates dropped onto the switch links; band 0 has none
    band1 = BAND_CAPS["band1_plate"]
    band2 = BAND_CAPS["band2_plate"]
    mim(cell, *band1, "band1_plate", PLATE_MARGIN)
    plate_riser(cell, "band1_plate", n["eq1"].b_x[0], band1[1] - 0.45, n["eq1"].b_y)
    mim(cell, *band2, "band2_plate", PLATE_MARGIN)
    plate_riser(cell, "band2_plate", n["sw2"].b_x[0], band2[1] - 0.45, n["sw2"].b_y)

    # top plates joined on the fourth metal and taken down to the ramp track
    for x, y, side in (band1, band2):
        box(cell, "met4", x, y, x + side, y + side, "ramp")
    ramp_x = n["n"].a_x[0]
    bar_top = min(band1[1] + band1[2], band2[1] + band2[2])
    box(cell, "met4", ramp_x - 0.25, bar_top - 0.5, band2[0] + 0.5, bar_top, "ramp")
    box(cell, "met4", ramp_x - 0.25, t["ramp"] - 0.25, ramp_x + 0.25, bar_top, "ramp")
    stack(cell, "ramp", ramp_x, t["ramp"])
    return cell, n, p


def plate_riser(cell, net, x, top, bottom):
    """Riser from a third-metal plate down to a first-metal link."""
    via2(cell, x, top)
    box(cell, "met2", x - 0.2, top - 0.2, x + 0.2, top + 0.2, net)
    via1(cell, x, bottom)
    box(cell, "met2", x - 0.13, bottom - 0.16, x + 0.13, top, net)


def stack(cell, net, x, y):
    """First to fourth metal on one spot."""
    via1(cell, x, y)
    via2(cell, x, y)
    via3(cell, x, y)
    box(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)


SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def shorts(shapes):
    """Pairs of wiring shapes of different nets that touch or sit too close."""
    found = []
    for i, (layer, net, shape) in enumerate(shapes):
        for other_layer, other_net, other in shapes[i + 1:]:
            if layer != other_layer or net == other_net:
                continue
            dx = max(other.left - shape.right, shape.left - other.right, 0)
            dy = max(other.bottom - shape.top, shape.bottom - other.top, 0)
            if (dx * dx + dy * dy) ** 0.5 < SPACING[layer] - 1e-6 or (dx == 0 and dy == 0):
                found.append((layer, net, other_net, shape, other))
    return found


# pbias decoupling MIM in the top cell over the front section
PBIAS_CAP = 30.0
PBIAS_CAP_X = 1.0
PBIAS_CAP_TOP = 21.0
PBIAS_CAP_TABS = (4.0, 10.0, 16.0, 22.0, 28.0)

# the front section keeps its short rows away from the channel, for more tracks
FRONT_NMOS_EDGE = 3.5
FRONT_PMOS_EDGE = 14.3
LOW = [4.9 + 0.46 * k for k in range(4)]
HIGH = [11.6 + 0.46 * k for k in range(4)]

# the keeper pmos sit half a column right of their nmos, so that the gate risers of open and
# latched_b do not share a place
KEEP_SHIFT = 0.5
FRONT_TRACKS = {
    "in": LOW[0], "in_b": LOW[1], "in_late_b": LOW[2], "in_last": LOW[3],
    "latch": LOW[0], "gate": LOW[1], "latched": LOW[2], "gate_b": LOW[3],
    "in_late": HIGH[0], "latched_b": HIGH[1], "enable": HIGH[2],
    "open": TRACKS["tap_mid"], "open_b": TRACKS["ramp"], "sample_mid": TRACKS["ramp"],
    "square0": TRACKS["square"], "gated": TRACKS["edge"],
    "control": TRACKS["control"], "band1": TRACKS["band1"], "band1_b": TRACKS["band1_b"],
    "band2": TRACKS["band2"], "band2_b": TRACKS["band2_b"], "pbias": TRACKS["pbias"],
}


def draw_front():
    cell = layout.create_cell("delayline_front")
    t = FRONT_TRACKS
    ne, pe = FRONT_NMOS_EDGE, FRONT_PMOS_EDGE
    spans = {}
    devices = []

    def nmos(w, l, nf, x0, nets):
        device = Mos(cell, "n", w, l, nf, x0, ne, nets)
        devices.append(device)
        return device

    def pmos(w, l, nf, x0, nets):
        device = Mos(cell, "p", w, l, nf, x0, pe, nets)
        devices.append(device)
        return device

    def reach(net, x, ys):
        riser(cell, net, x, ys + [t[net]])
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    def inverter(x0, wn, wp, source, target, nf=1):
        low = nmos(wn, 0.15, nf, x0, ("vss", source, target))
        high = pmos(wp, 0.15, nf, x0, ("vdd", source, target))
        reach(source, low.g_x, [low.g_y, high.g_y])
        if target in t:
            reach(target, low.b_x[0], [low.b_y, high.b_y])
        else:
            riser(cell, target, low.b_x[0], [low.b_y, high.b_y])
        return low, high

    # band select complements
    inverter(0.5, 0.5, 1, "band1", "band1_b")
    inverter(1.88, 0.5, 1, "band2", "band2_b")

    # input delay chain
    x = 3.26
    pitch = 1.38
    chain = ["in", "in_b", "in_late", "in_late_b", "in_last"]
    for k in range(4):
        inverter(x, 0.5, 1, chain[k], chain[k + 1])
        x += pitch

    # latch open while in and in_last are both low
    open_n1 = nmos(0.5, 0.15, 1, x, ("vss", "in", "open"))
    open_p1 = pmos(2, 0.15, 1, x, ("vdd", "in", "open_mid"))
    reach("in", open_n1.g_x, [open_n1.g_y, open_p1.g_y])
    x += pitch
    open_n2 = nmos(0.5, 0.15, 1, x, ("vss", "in_last", "open"))
    open_p2 = pmos(2, 0.15, 1, x, ("open", "in_last", "open_mid"))
    reach("in_last", open_n2.g_x, [open_n2.g_y, open_p2.g_y])
    bridge(cell, "open", open_n1, open_n2)
    bridge(cell, "open_mid", open_p1, open_p2)
    reach("open", open_n2.b_x[0], [open_n2.b_y])
    reach("open", open_p2.a_x[0], [open_p2.a_y])
    x += pitch
    inverter(x, 0.5, 1, "open", "open_b")
    x += pitch

    # gate latch
    pass_n = nmos(0.5, 0.15, 1, x, ("gate", "open", "latch"))
    pass_p = pmos(1, 0.15, 1, x, ("gate", "open_b", "latch"))
    reach("open", pass_n.g_x, [pass_n.g_y])
    reach("open_b", pass_p.g_x, [pass_p.g_y])
    reach("gate", pass_n.a_x[0], [pass_n.a_y])
    reach("gate", pass_p.a_x[0], [pass_p.a_y])
    reach("latch", pass_n.b_x[0], [pass_n.b_y])
    reach("latch", pass_p.b_x[0], [pass_p.b_y])
    x += pitch
    inverter(x, 0.5, 1, "latch", "latched_b")
    x += pitch
    keep_n2 = nmos(0.42, 0.15, 1, x, ("latch", "open_b", "keep_down"))
    keep_p1 = pmos(0.42, 0.15, 1, x + KEEP_SHIFT, ("vdd", "latched_b", "keep_up"))
    x += pitch
    keep_n1 = nmos(0.42, 0.15, 1, x, ("vss", "latched_b", "keep_down"))
    keep_p2 = pmos(0.42, 0.15, 1, x + KEEP_SHIFT, ("latch", "open", "keep_up"))
    bridge(cell, "keep_down", keep_n2, keep_n1)
    bridge(cell, "keep_up", keep_p1, keep_p2)
    reach("open_b", keep_n2.g_x, [keep_n2.g_y])
    reach("latch", keep_n2.a_x[0], [keep_n2.a_y])
    reach("latched_b", keep_p1.g_x, [keep_p1.g_y])
    reach("latched_b", keep_n1.g_x, [keep_n1.g_y])
    reach("open", keep_p2.g_x, [keep_p2.g_y])
    reach("latch", keep_p2.a_x[0], [keep_p2.a_y])
    x += pitch + KEEP_SHIFT
    inverter(x, 0.5, 1, "latched_b", "latched")
    x += pitch

    # nand of in_late and latched
    gate_n1 = nmos(1, 0.15, 1, x, ("gate_b", "in_late", "gate_mid"))
    gate_p1 = pmos(1, 0.15, 1, x, ("vdd", "in_late", "gate_b"))
    reach("in_late", gate_n1.g_x, [gate_n1.g_y, gate_p1.g_y])
    reach("gate_b", gate_n1.a_x[0], [gate_n1.a_y])
    x += pitch
    gate_n2 = nmos(1, 0.15, 1, x, ("vss", "latched", "gate_mid"))
    gate_p2 = pmos(1, 0.15, 1, x, ("vdd", "latched", "gate_b"))
    reach("latched", gate_n2.g_x, [gate_n2.g_y, gate_p2.g_y])
    bridge(cell, "gate_mid", gate_n1, gate_n2)
    bridge(cell, "gate_b", gate_p1, gate_p2)
    reach("gate_b", gate_p2.b_x[0], [gate_p2.b_y])
    x += pitch
    # the gated driver in two fingers, as the front's rows are short
    low, high = inverter(x, 4, 8, "gate_b", "gated", nf=2)
    x = low.g_x - 0.33 + 0.65

    # sampler clock buffer on square0
    inverter(x, 0.5, 1, "square0", "sample_mid")
    x += pitch
    low, high = inverter(x, 1.5, 3, "sample_mid", "sample_clock")
    sample_x = low.b_x[0]
    box(cell, "met2", sample_x - 0.13, high.b_y, sample_x + 0.13, HEIGHT, "sample_clock")
    x += pitch

    # pmos starver bias, beside the starvers of stage 0
    replica_n = nmos(12, 1.2, 8, x, ("vss", "control", "replica_mid"))
    replica_switch = nmos(4, 0.15, 2, x + 12.86, ("pbias", "enable", "replica_mid"))
    replica_p = pmos(38.4, 1.5, 8, x, ("vdd", "pbias", "pbias"))
    replica_release = pmos(1, 0.15, 1, x + 15.56, ("vdd", "enable", "pbias"))
    bridge(cell, "replica_mid", replica_n, replica_switch)
    reach("control", replica_n.g_x, [replica_n.g_y])
    reach("pbias", replica_switch.a_x[0], [replica_switch.a_y])
    reach("enable", replica_switch.g_x, [replica_switch.g_y])
    reach("pbias", replica_p.g_x, [replica_p.g_y])
    reach("pbias", replica_p.b_x[0], [replica_p.b_y])
    reach("enable", replica_release.g_x, [replica_release.g_y])
    reach("pbias", replica_release.b_x[0], [replica_release.b_y])
    width = x + 17.46

    for device in devices:
        if device.a_net == "vss":
            rail_stub(cell, "vss", device.a, VSS_RAIL[1] - 0.1)
        if device.a_net == "vdd":
            rail_stub(cell, "vdd", device.a, VDD_RAIL[0] + 0.1)
    wells(cell, 0, width, ne, pe, replica_p.a.top - 0.4)

    # tracks
    for net in ("control", "band1", "band2"):
        track(cell, net, t[net], 0, width)
    for net in ("band1_b", "band2_b", "pbias", "gated", "square0"):
        track(cell, net, t[net], spans[net][0] - 0.3, width)
    for net, (low_x, high_x) in spans.items():
        if net not in ("control", "band1", "band2", "band1_b", "band2_b", "pbias", "gated",
                       "square0", "sample_clock"):
            track(cell, net, t[net], low_x - 0.3, high_x + 0.3)
    # the decoupling capacitor's fourth metal lands on the pbias track at the first replica column
    # whose third-metal pad keeps Magic's 1.34 um from the capacitor
    clear = PBIAS_CAP_X + PBIAS_CAP + 1.34 + 0.25 + 0.1
    anchor = next(x for x in replica_p.b_x if x >= clear)
    return cell, width, anchor


def pin(cell, net, layer, x, y):
    """Port label on a small piece of metal drawn in the top cell."""
    box(cell, layer, x - 0.13, y - 0.13, x + 0.13, y + 0.13, net)
    cell.shapes(layer_index[layer + "_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def draw_line():
    top = layout.create_cell("delayline")
    stage, n, p = draw_slice()
    front, front_width, anchor = draw_front()
    top.insert(db.DCellInstArray(front.cell_index(), db.DTrans()))
    for k in range(10):
        place = db.DTrans(db.DVector(front_width + k * SLICE_WIDTH, 0))
        top.insert(db.DCellInstArray(stage.cell_index(), place))

    # square0 reaches the sampler clock buffer along its own track
    square_start = min(shape.left for name, layer, net, shape in owners
                       if name == "delayline_stage" and net == "square" and layer == "met1")
    track(top, "square0", TRACKS["square"], front_width - 0.5, front_width + square_start + 0.5)

    # pbias decoupling over the input gate, its plate on vdd; taller than the rows, it reaches below
    # the line, and its top edge stays under the vdd rail so the plate's vias stand clear of it
    x1, side = PBIAS_CAP_X, PBIAS_CAP
    y1 = PBIAS_CAP_TOP - side
    box(top, "capm", x1, y1, x1 + side, y1 + side)
    box(top, "met3", x1 - 0.14, y1 - 0.14, x1 + side + 0.14, y1 + side + 0.14, "vdd")
    cuts(top, "via3", 0.2, 0.2, x1 + 0.14, y1 + 0.14, x1 + side - 0.14, y1 + side - 0.14)
    box(top, "met4", x1, y1, x1 + side, y1 + side, "pbias")
    for x in PBIAS_CAP_TABS:
        box(top, "met3", x - 0.3, y1 + side, x + 0.3, 22.2, "vdd")
        via2(top, x, 21.95)
        box(top, "met2", x - 0.2, 21.75, x + 0.2, 22.15, "vdd")
        via1(top, x, 21.95)
    box(top, "met4", x1 + side - 1.0, TRACKS["pbias"] - 0.25, anchor + 0.25, TRACKS["pbias"] + 0.25,
        "pbias")
    stack(top, "pbias", anchor, TRACKS["pbias"])

    # ports
    pin(top, "vdd", "met1", 0.3, 21.95)
    pin(top, "vss", "met1", 0.3, 0.35)
    for net in ("control", "band1", "band2"):
        pin(top, net, "met1", 0.3, TRACKS[net])
    for net in ("in", "gate", "enable"):
        shape = next(shape for name, layer, owner, shape in owners
                     if name == "delayline_front" and owner == net and layer == "met1"
                     and shape.height() < 0.3)
        pin(top, net, "met1", shape.left + 0.15, shape.center().y)
    tap_x = n["tap2"].b_x[0]
    for k in range(9):
        pin(top, f"tap{k}", "met2", front_width + k * SLICE_WIDTH + tap_x, HEIGHT - 0.2)
    sample = next(shape for name, layer, owner, shape in owners
                  if name == "delayline_front" and owner == "sample_clock" and layer == "met2")
    pin(top, "sample_clock", "met2", sample.center().x, HEIGHT - 0.2)
    return top, front_width


def flat_wiring(front_width):
    """Every owned wiring shape in the top cell's frame, slice nets named by stage."""
    shapes = []
    for name, layer, net, shape in owners:
        if name == "delayline_stage":
            for k in range(10):
                local = {"in": f"edge{k - 1}" if k else "gated", "edge": f"edge{k}",
                         "square": f"square{k}"}.get(net, net)
                if local in ("ramp", "down", "up", "tap_mid", "band1_plate", "band2_plate", "tap"):
                    local = f"{local}{k}"
                shift = db.DVector(front_width + k * SLICE_WIDTH, 0)
                shapes.append((layer, local, shape.moved(shift)))
        else:
            shapes.append((layer, net, shape))
    return shapes


if __name__ == "__main__":
    top, front_width = draw_line()
    clashes = shorts(flat_wiring(front_width))
    for layer, net, other, shape, other_shape in clashes:
        print(f"{layer}: {net} at {shape} against {other} at {other_shape}", file=sys.stderr)
    if clashes:
        sys.exit(1)
    layout.write(sys.argv[1])
