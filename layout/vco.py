# Layout of the vco block (V-I converter and ring), written to build/gds/vco.gds
import os
import klayout.db as db

# GDS layers of the SKY130 kit
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LVTN = (125, 44)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules and our own pitches, in um
CONTACT = 0.17
CONTACT_PITCH = 0.34
SD = 0.33  # source/drain column, a contact and 0.08 either side
DIFF_SPACE = 0.3
TAP_WIDTH = 0.41  # licon with 0.12 all round
TAP_GAP = 0.3  # so the two implants meet halfway
ENDCAP = 0.13
PAD_GAP = 0.22  # keeps the pad contact 0.235 from p diffusion and its li clear of the column li
PAD_HEIGHT = 0.33
PAD_MIN = 0.27
IMPLANT = 0.125
WELL = 0.3
LVT = 0.18
TRACK = 0.26
TRACK_PITCH = 0.56
FIRST_TOP = 0.45  # pad top to first gate track
FIRST_BOTTOM = 0.6  # diffusion to first source/drain track
VERTICAL = 0.3
VERTICAL_PITCH = 0.6
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
MET3_TRACK = 0.4
RISER_PITCH = 1.3
TILE_GAP = 1.0  # tap implants of neighbouring tiles stay 0.38 apart

# schematic sizes (cells/vi.sp, cells/ring.sp)
MIRROR_DIODE = 8  # M2
MIRROR_BASE = 80  # M3
MIRROR_SEGMENTS = (12, 24, 48)  # M3a, M3b, M3c
MIRROR_PUMP = 1  # M4
MIRROR_W, MIRROR_L = 3.0, 1.0
CONVERTER_FINGERS = 32  # M1, w=160 l=0.5
CONVERTER_W, CONVERTER_L = 5.0, 0.5
R2_LENGTH = 3.05
R2_WIDTH = 0.35
RING_W = 3.0
RING_NL, RING_PL = 0.15, 0.35
RING_PRIMARY_FINGERS, RING_SECONDARY_FINGERS = 5, 1  # a side

MIRROR_SLOTS = 9  # finger pairs a row, so every diffusion is within 15 um of a tap


def nm(value):
    return int(round(value * 1000))


class Block:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        index = self.layout.layer(*LABEL[layer])
        text = db.Text(name, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2)))
        self.cell.shapes(index).insert(text)

    # contacts and vias
    def mcon(self, x, y):
        self.square(MCON, x, y, CONTACT)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA1_SIZE)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA2_SIZE)

    def track(self, y, x0, x1):
        self.box(MET1, x0, y - TRACK / 2, x1, y + TRACK / 2)

    def vertical(self, x, y0, y1, layer=MET2):
        self.box(layer, x - VERTICAL / 2, y0 - 0.2, x + VERTICAL / 2, y1 + 0.2)


def contact_centres(y0, y1):
    count = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
    return [start + index * CONTACT_PITCH for index in range(count)]


def row_size(w, top_nets, bottom_nets):
    below = FIRST_BOTTOM + (len(bottom_nets) - 1) * TRACK_PITCH + 0.4
    above = w + PAD_GAP + PAD_HEIGHT + FIRST_TOP + (len(top_nets) - 1) * TRACK_PITCH + 0.4
    return below, above


def mos_row(block, x, y, fingers, w, l, kind, top_nets, bottom_nets, body, lvt=False, well=True,
            flip=False, tracks=None, gate_offset=0.0, jog=0.0, tie_taps=False, break_gap=DIFF_SPACE):
    """Fingers are (left, gate, right) nets; neighbours share a column when their nets agree.

    A plain row has its source/drain tracks below and its gate tracks above, a
    flipped row the other way round. Heights are worked out from the source/drain
    edge of the diffusion (u), so one drawing serves both.
    """
    def at(u):
        return y + w - u if flip else y + u

    def lbox(layer, x0, u0, x1, u1):
        block.box(layer, x0, at(u0), x1, at(u1))

    pitch_pad = max(l, PAD_MIN)
    columns, gates, strips = [], [], []
    cursor = x + TAP_WIDTH + TAP_GAP
    previous = None
    for left, gate, right in fingers:
        if previous is None or left != previous:
            if previous is not None:
                strips[-1][1] = cursor
                cursor += break_gap
            strips.append([cursor, None])
            columns.append((cursor + SD / 2, left))
            cursor += SD
        gates.append((cursor + l / 2, gate))
        cursor += l
        columns.append((cursor + SD / 2, right))
        cursor += SD
        previous = right
    strips[-1][1] = cursor
    right_tap = cursor + TAP_GAP
    end = right_tap + TAP_WIDTH

    if tracks is None:
        tracks = {"gate": {net: at(w + PAD_GAP + PAD_HEIGHT + FIRST_TOP + index * TRACK_PITCH)
                           for index, net in enumerate(top_nets)},
                  "sd": {net: at(-FIRST_BOTTOM - index * TRACK_PITCH) for index, net in enumerate(bottom_nets)}}

    def track_u(side, net):
        return tracks[side][net] - y if not flip else y + w - tracks[side][net]

    # diffusion and implants
    implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    for start, stop in strips:
        lbox(DIFF, start, 0, stop, w)
    first, last = strips[0][0], strips[-1][1]
    lbox(implant, first - TAP_GAP / 2, -IMPLANT, last + TAP_GAP / 2, w + IMPLANT)
    for tap in (x, right_tap):
        lbox(TAP, tap, 0, tap + TAP_WIDTH, w)
    lbox(tap_implant, x - IMPLANT, -IMPLANT, first - TAP_GAP / 2, w + IMPLANT)
    lbox(tap_implant, last + TAP_GAP / 2, -IMPLANT, end + IMPLANT, w + IMPLANT)
    if lvt:
        lbox(LVTN, first - LVT, -LVT, last + LVT, w + LVT)
    if kind == "p" and well:
        lbox(NWELL, x - WELL, -WELL, end + WELL, w + WELL)

    # source and drain columns to their tracks
    reach = {}
    contacts = contact_centres(0.06, w - 0.06)
    low_contact, top_contact = contacts[0] - CONTACT / 2, contacts[-1] + CONTACT / 2
    taps = [(x + TAP_WIDTH / 2, body, columns[0]), (right_tap + TAP_WIDTH / 2, body, columns[-1])]
    for cx, net in columns + [(tx, net) for tx, net, _ in taps if not tie_taps]:
        for u in contacts:
            block.square(LICON, cx, at(u), CONTACT)
        tu = track_u("sd", net)
        if jog:
            # Stubs step aside under the gate, so the rows on either side of a
            # shared track bundle never put a stub at the same place.
            lbox(LI, cx - CONTACT / 2, -0.385, cx + CONTACT / 2, top_contact + 0.08)
            lbox(LI, min(cx, cx + jog) - CONTACT / 2, -0.385, max(cx, cx + jog) + CONTACT / 2, -0.215)
            cx += jog
            lbox(LI, cx - CONTACT / 2, tu - CONTACT / 2 - 0.08, cx + CONTACT / 2, -0.215)
        else:
            lbox(LI, cx - CONTACT / 2, tu - CONTACT / 2 - 0.08, cx + CONTACT / 2, top_contact + 0.08)
        block.mcon(cx, at(tu))
        reach.setdefault(("sd", net), []).append(cx)
    if tie_taps:
        for tx, net, (column_x, column_net) in taps:
            assert column_net == net, "a tied tap needs its own net on the end column"
            for u in contacts:
                block.square(LICON, tx, at(u), CONTACT)
            lbox(LI, min(tx, column_x) - CONTACT / 2, low_contact - 0.08, max(tx, column_x) + CONTACT / 2,
                 top_contact + 0.08)

    # gates, pads and their stubs to the gate tracks
    pad_low = w + PAD_GAP
    pad_centre = pad_low + PAD_HEIGHT / 2
    for gx, net in gates:
        lbox(POLY, gx - l / 2, -ENDCAP, gx + l / 2, pad_low + PAD_HEIGHT)
        lbox(POLY, gx - pitch_pad / 2, pad_low, gx + pitch_pad / 2, pad_low + PAD_HEIGHT)
        cx = gx + gate_offset
        block.square(LICON, cx, at(pad_centre), CONTACT)
        tu = track_u("gate", net)
        lbox(LI, cx - CONTACT / 2, pad_centre - CONTACT / 2 - 0.08, cx + CONTACT / 2, tu + CONTACT / 2 + 0.08)
        block.mcon(cx, at(tu))
        reach.setdefault(("gate", net), []).append(cx)
    lbox(NPC, gates[0][0] - pitch_pad / 2 - 0.1, pad_centre - CONTACT / 2 - 0.1,
         gates[-1][0] + pitch_pad / 2 + 0.1, pad_centre + CONTACT / 2 + 0.1)

    span = {key: (min(xs) - 0.3, max(xs) + 0.3) for key, xs in reach.items()}
    return {"gate": tracks["gate"], "sd": tracks["sd"], "x0": x, "x1": end, "span": span}


def row_width(fingers, l):
    width = 2 * (TAP_WIDTH + TAP_GAP)
    previous = None
    for left, _, right in fingers:
        if previous is None or left != previous:
            if previous is not None:
                width += DIFF_SPACE
            width += SD
        width += l + SD
        previous = right
    return width


def interleave(counts, total):
    """Spread the named counts evenly over total places, largest deficit first."""
    placed = {name: 0 for name in counts}
    order = []
    for index in range(total):
        name = max(counts, key=lambda n: (counts[n] * (index + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def mirror_rows():
    """Slot plan of the mirror array: finger pairs, the diode and pump units at the centre."""
    ring_pairs, odd = divmod(MIRROR_BASE + sum(MIRROR_SEGMENTS), 2)
    assert not odd, "ring mirror units go in pairs that share a drain"
    assert MIRROR_DIODE == 8 and MIRROR_PUMP == 1, "the centre holds four diode pairs and one pump unit"
    rows = max(2, -(-(ring_pairs + 6) // MIRROR_SLOTS))
    plan = [["I"] * MIRROR_SLOTS for _ in range(rows)]
    middle_row, middle_slot = rows // 2 - 1, MIRROR_SLOTS // 2
    for row in (middle_row, middle_row + 1):
        for slot in (middle_slot - 1, middle_slot + 1):
            plan[row][slot] = "M2"
    plan[middle_row][middle_slot] = "M4"
    plan[middle_row + 1][middle_slot] = "D"
    spare = rows * MIRROR_SLOTS - 6 - ring_pairs
    for index in range(spare):
        step = index // 2
        offset = (step + 1) // 2 * (1 if step % 2 else -1)
        plan[0 if index % 2 == 0 else rows - 1][middle_slot + offset] = "D"

    gates = iter(interleave({"vpb": MIRROR_BASE, "gate0": MIRROR_SEGMENTS[0],
                             "gate1": MIRROR_SEGMENTS[1], "gate2": MIRROR_SEGMENTS[2]},
                            2 * ring_pairs))
    rows = []
    for row in plan:
        fingers = [("vdd", "vdd", "vdd")]
        for slot in row:
            if slot == "I":
                fingers += [("vdd", next(gates), "vring"), ("vring", next(gates), "vdd")]
            elif slot == "M2":
                fingers += [("vdd", "vpb", "vpb"), ("vpb", "vpb", "vdd")]
            elif slot == "M4":
                fingers += [("vdd", "vpb", "ipump"), ("vdd", "vdd", "vdd")]
            else:
                fingers += [("vdd", "vdd", "vdd"), ("vdd", "vdd", "vdd")]
        fingers.append(("vdd", "vdd", "vdd"))
        rows.append(fingers)
    return rows


def input_side(out, primary, secondary):
    """Input fingers of one output, in pairs that share its drain, the secondary near the middle."""
    gates = [primary] * RING_PRIMARY_FINGERS
    gates[RING_PRIMARY_FINGERS // 2:RING_PRIMARY_FINGERS // 2] = [secondary] * RING_SECONDARY_FINGERS
    assert len(gates) % 2 == 0, "each side needs an even number of input fingers"
    return [("vss", gate, out) if index % 2 == 0 else (out, gate, "vss") for index, gate in enumerate(gates)]


def ring_stage(stage):
    p = ["p%d" % ((stage + k) % 8) for k in range(8)]
    out_a, out_b = p[0], p[4]
    prim_a, prim_b, sec_a, sec_b = p[3], p[7], p[2], p[6]
    side_a = input_side(out_a, prim_a, sec_a)
    side_b = input_side(out_b, prim_b, sec_b)[::-1]
    side_b = [(right, gate, left) for left, gate, right in side_b]
    nmos = [("vss", "vss", "vss")] + side_a + side_b + [("vss", "vss", "vss")]
    pmos = [("vring", "vring", "vring"),
            (out_a, out_b, "vring"), ("vring", out_b, out_a), (out_a, out_b, "vring"),
            ("vring", out_a, out_b), (out_b, out_a, "vring"), ("vring", out_a, out_b),
            ("vring", "vring", "vring")]
    # p-channel input pairs at the row ends, sharing a drain with the nearest
    # load, and the diffusion broken before each end dummy
    input_a = [(out_a, prim_a, "vring"), ("vring", prim_a, out_a)]
    input_b = [(out_b, prim_b, "vring"), ("vring", prim_b, out_b)]
    pmos = pmos[:1] + input_a + pmos[1:-1] + input_b + pmos[-1:]
    nets = {"nmos_top": [sec_a, prim_a, prim_b, sec_b, "vss"], "nmos_bottom": ["vss", out_a, out_b],
            "pmos_top": [out_b, out_a, prim_a, prim_b, "vring"], "pmos_bottom": ["vring", out_a, out_b],
            "slots": [sec_a, prim_a, out_a, out_b, prim_b, sec_b]}
    return nmos, pmos, nets


def guard_ring(block, x0, y0, x1, y1, kind, joins=()):
    """Tap ring on li between the given outer edges; joins are points on it that get an mcon."""
    implant = NSDM if kind == "n" else PSDM
    t = TAP_WIDTH
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        block.box(TAP, sx0, sy0, sx1, sy1)
        block.box(implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        block.box(LI, sx0 + 0.08, sy0 + 0.08, sx1 - 0.08, sy1 - 0.08)
    for position in frange(x0 + 0.6, x1 - 0.6, 0.5):
        block.square(LICON, position, y0 + t / 2, CONTACT)
        block.square(LICON, position, y1 - t / 2, CONTACT)
    for position in frange(y0 + 0.6, y1 - 0.6, 0.5):
        block.square(LICON, x0 + t / 2, position, CONTACT)
        block.square(LICON, x1 - t / 2, position, CONTACT)
    for x, y in joins:
        block.mcon(x, y)


def frange(start, stop, step):
    count = int((stop - start) / step + 1e-6) + 1
    return [round((start + index * step) / 0.005) * 0.005 for index in range(count)]


def resistor(block, x, y):
    """Horizontal high-resistance poly resistor with its body from x to x + R2_LENGTH at height y."""
    half = R2_WIDTH / 2
    block.box(POLY, x - 2.1, y - half, x + R2_LENGTH + 2.1, y + half)
    block.box(POLYRES, x, y - half, x + R2_LENGTH, y + half)
    heads = []
    for start, sign in ((x, -1), (x + R2_LENGTH, 1)):
        inner, outer = start + sign * 0.02, start + sign * 2.02
        block.box(LICON, inner, y - 0.095, outer, y + 0.095)
        block.box(LI, start - sign * 0.06, y - half, start + sign * 2.1, y + half)
        block.box(MET1, start + sign * 0.035, y - 0.145, start + sign * 2.07, y + 0.145)
        for index in range(5):
            block.mcon(start + sign * (0.2 + index * 0.4), y)
        heads.append((start + sign * 1.05, y))
    return heads


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    block = Block(layout, layout.create_cell("vco"))

    channel_nets = ["vss", "vdd", "vctrl", "vpb", "vring", "ipump", "gate0", "gate1", "gate2",
                    "band0", "band1", "band2"]
    channel_x = {net: 0.3 + index * VERTICAL_PITCH for index, net in enumerate(channel_nets)}
    channel_taps = {net: [] for net in channel_nets}
    left = 0.3 + len(channel_nets) * VERTICAL_PITCH + 0.8

    def to_channel(net, y, x1):
        block.track(y, channel_x[net] - 0.2, x1)
        block.via1(channel_x[net], y)
        channel_taps[net].append(y)

    def tracks(result):
        for side in ("gate", "sd"):
            for net, y in result[side].items():
                to_channel(net, y, result["span"][(side, net)][1])

    # vss rail at the foot
    rail_y = 0.5
    cursor = rail_y + 1.0

    # converter M1 in its deep n-well, two rows
    half_fingers = CONVERTER_FINGERS // 2
    m1 = [("vs", "vs", "vs")]
    for index in range(half_fingers):
        m1.append(("vs", "vctrl", "vpb") if index % 2 == 0 else ("vpb", "vctrl", "vs"))
    m1.append(("vs", "vs", "vs"))
    m1_top, m1_bottom = ["vctrl", "vs"], ["vs", "vpb"]
    below, above = row_size(CONVERTER_W, m1_top, m1_bottom)
    hole_x0 = left + 0.5 + 1.1
    row_x = hole_x0 + 1.0
    hole_y0 = cursor + 0.5 + 1.1
    y_a = hole_y0 + 0.2 + below
    row_a = mos_row(block, row_x, y_a, m1, CONVERTER_W, CONVERTER_L, "n", m1_top, m1_bottom, "vs")
    y_b = y_a + above + below + 0.2
    row_b = mos_row(block, row_x, y_b, m1, CONVERTER_W, CONVERTER_L, "n", m1_top, m1_bottom, "vs")
    hole_x1 = row_a["x1"] + 1.0 + 1.0
    hole_y1 = y_b + above + 0.2
    vs_x = row_a["x1"] + 0.8
    for result in (row_a, row_b):
        for side in ("gate", "sd"):
            for net, y in result[side].items():
                if net == "vs":
                    block.track(y, result["x0"] + 0.05, vs_x + 0.2)
                    block.via1(vs_x, y)
                else:
                    to_channel(net, y, result["x1"] - 0.05)
    block.vertical(vs_x, row_a["sd"]["vs"], row_b["gate"]["vs"])

    dnwell = (hole_x0 - 1.1, hole_y0 - 1.1, hole_x1 + 1.1, hole_y1 + 1.1)
    block.box(DNWELL, *dnwell)
    outer = (dnwell[0] - 0.5, dnwell[1] - 0.5, dnwell[2] + 0.5, dnwell[3] + 0.5)
    block.box(NWELL, outer[0], outer[1], outer[2], hole_y0)
    block.box(NWELL, outer[0], hole_y1, outer[2], outer[3])
    block.box(NWELL, outer[0], outer[1], hole_x0, outer[3])
    block.box(NWELL, hole_x1, outer[1], outer[2], outer[3])

    # n-well ring tap on vdd along the top
    tap_y0, tap_y1 = hole_y1 + 0.55, hole_y1 + 1.05
    block.box(TAP, hole_x0, tap_y0, hole_x1, tap_y1)
    block.box(NSDM, hole_x0 - IMPLANT, tap_y0 - IMPLANT, hole_x1 + IMPLANT, tap_y1 + IMPLANT)
    block.box(LI, hole_x0 + 0.1, tap_y0 + 0.12, hole_x1 - 0.1, tap_y1 - 0.12)
    tap_y = (tap_y0 + tap_y1) / 2
    x = hole_x0 + 0.4
    while x < hole_x1 - 0.4:
        block.square(LICON, x, tap_y, CONTACT)
        block.mcon(x, tap_y)
        x += 0.5
    to_channel("vdd", tap_y, hole_x1 - 0.1)

    # R2 and its two dummies beside the deep n-well
    r_x = outer[2] + 2.5 + 2.1
    r_y = row_a["sd"]["vs"]
    block.track(r_y, vs_x, r_x - 1.0)
    heads = {}
    for offset in (-1.0, 0.0, 1.0):
        heads[offset] = resistor(block, r_x, r_y + offset)
    block.box(RPM, r_x - 2.3, r_y - 1.0 - R2_WIDTH / 2 - 0.2, r_x + R2_LENGTH + 2.3, r_y + 1.0 + R2_WIDTH / 2 + 0.2)
    block.box(PSDM, r_x - 2.21, r_y - 1.0 - R2_WIDTH / 2 - 0.11, r_x + R2_LENGTH + 2.21, r_y + 1.0 + R2_WIDTH / 2 + 0.11)
    block.box(NPC, r_x - 2.195, r_y - 1.0 - R2_WIDTH / 2 - 0.095, r_x + R2_LENGTH + 2.195, r_y + 1.0 + R2_WIDTH / 2 + 0.095)
    bar_x = r_x + R2_LENGTH + 2.35
    for offset in (-1.0, 0.0, 1.0):
        block.box(MET1, r_x + R2_LENGTH + 1.0, r_y + offset - 0.145, bar_x + 0.15, r_y + offset + 0.145)
    for offset in (-1.0, 1.0):
        (lx, ly), (rx, ry) = heads[offset]
        block.box(MET2, lx - 0.2, ly - 0.15, rx + 0.2, ly + 0.15)
        block.via1(lx, ly)
        block.via1(rx, ry)
    block.box(MET1, bar_x - 0.15, rail_y - 0.2, bar_x + 0.15, r_y + 1.0 + 0.145)
    ring_y0 = r_y - 1.0 - R2_WIDTH / 2 - 1.0 - TAP_WIDTH
    guard_ring(block, r_x - 2.3 - 0.6 - TAP_WIDTH, ring_y0, bar_x + 0.6 + TAP_WIDTH,
               r_y + 1.0 + R2_WIDTH / 2 + 1.0 + TAP_WIDTH, "p", [(bar_x, ring_y0 + TAP_WIDTH / 2)])
    block.box(MET1, channel_x["vss"] - 0.2, rail_y - 0.2, bar_x + 0.15, rail_y + 0.2)
    block.via1(channel_x["vss"], rail_y)
    channel_taps["vss"].append(rail_y)
    cursor = outer[3] + 2.8  # keeps the mirror well 4.5 um from the deep n-well

    # mirror array
    # Rows alternate in direction, so two neighbours share one bundle of gate
    # tracks or one of source/drain tracks. Their stubs into a shared bundle
    # sit 0.3 um either side of the finger grid, which the break beside M4
    # keeps by being exactly one finger pitch long.
    gate_nets = ["vpb", "gate0", "gate1", "gate2", "vdd"]
    sd_nets = ["vdd", "vring", "vpb", "ipump"]
    pad_span = PAD_GAP + PAD_HEIGHT + FIRST_TOP
    sd_span = FIRST_BOTTOM + 0.2  # clears the other row's stub steps
    cursor += 1.6
    ring_y0 = cursor
    mirror_x = left + TAP_WIDTH + 0.8
    cursor += TAP_WIDTH + 0.7

    def bundle(nets, first):
        return {net: first + index * TRACK_PITCH for index, net in enumerate(nets)}

    bundles = [bundle(sd_nets, cursor)]
    bundle_rows = [[]]
    results = []
    edge = cursor + (len(sd_nets) - 1) * TRACK_PITCH + sd_span
    for index, fingers in enumerate(mirror_rows()):
        flip = index % 2 == 1
        below = bundles[-1]
        nets, gap = (sd_nets, sd_span) if flip else (gate_nets, pad_span)
        above = bundle(nets, edge + MIRROR_W + gap)
        side = -1 if not flip else 1
        tracks_here = {"sd": below, "gate": above} if not flip else {"gate": below, "sd": above}
        result = mos_row(block, mirror_x, edge, fingers, MIRROR_W, MIRROR_L, "p", [], [], "vdd", lvt=True,
                         well=False, flip=flip, tracks=tracks_here, gate_offset=0.3 * side, jog=0.3 * side,
                         tie_taps=True, break_gap=MIRROR_L)
        results.append(result)
        bundle_rows[-1].append(result)
        bundles.append(above)
        bundle_rows.append([result])
        edge = above[nets[-1]] + (sd_span if flip else pad_span)
    cursor = bundles[-1][sd_nets[-1]] + 0.3 if len(results) % 2 == 0 else edge
    vdd_taps = []
    for tracks_here, rows_here in zip(bundles, bundle_rows):
        for net, y in tracks_here.items():
            ends = [r["span"][key][1] for r in rows_here for key in r["span"]
                    if key[1] == net and r[key[0]] is tracks_here]
            if ends:
                to_channel(net, y, max(ends))
                if net == "vdd":
                    vdd_taps.append(y)
    mirror_x1 = max(r["x1"] for r in results)
    cursor += 0.1
    ring_y1 = cursor + TAP_WIDTH
    ring_x1 = mirror_x1 + 0.8 + TAP_WIDTH
    guard_ring(block, left, ring_y0, ring_x1, ring_y1, "n",
               [(left + TAP_WIDTH / 2, y) for y in vdd_taps])
    block.box(NWELL, left - WELL, ring_y0 - WELL, ring_x1 + WELL, ring_y1 + WELL)
    # band switches and inverters
    switch_rows = []
    switch_rows.append(("n", 0.5, [("bandb%d" % i, "band%d" % i, "vss") for i in range(3)],
                        ["band0", "band1", "band2"], ["bandb0", "bandb1", "bandb2", "vss"], "vss"))
    tn = []
    for i in range(3):
        tn += [("gate%d" % i, "band%d" % i, "vpb"), ("vpb", "band%d" % i, "gate%d" % i)]
    switch_rows.append(("n", 4.0, tn, ["band0", "band1", "band2"],
                        ["gate0", "gate1", "gate2", "vpb", "vss"], "vss"))
    tp = []
    for i in range(3):
        tp += [("gate%d" % i, "bandb%d" % i, "vpb"), ("vpb", "bandb%d" % i, "gate%d" % i)]
    switch_rows.append(("p", 4.0, tp, ["bandb0", "bandb1", "bandb2"],
                        ["gate0", "gate1", "gate2", "vpb", "vdd"], "vdd"))
    up = []
    for i in range(3):
        up += [("gate%d" % i, "band%d" % i, "vdd"), ("vdd", "band%d" % i, "bandb%d" % i)]
    switch_rows.append(("p", 1.0, up, ["band0", "band1", "band2"],
                        ["gate0", "gate1", "gate2", "vdd", "bandb0", "bandb1", "bandb2"], "vdd"))

    # They sit beside the mirror, under risers of their own that reach the
    # channel on met3 across the mirror.
    switch_x = ring_x1 + 0.8
    switch_nets = ["vss", "vdd", "vpb", "gate0", "gate1", "gate2",
                   "band0", "band1", "band2", "bandb0", "bandb1", "bandb2"]
    riser_x = {net: switch_x + 0.3 + index * 0.5 for index, net in enumerate(switch_nets)}
    riser_taps = {net: [] for net in switch_nets}
    stack = ring_y0
    well_boxes = []
    for kind, w, fingers, top_nets, bottom_nets, body in switch_rows:
        below, above = row_size(w, top_nets, bottom_nets)
        y = stack + below
        result = mos_row(block, switch_x, y, fingers, w, 0.15, kind, top_nets, bottom_nets, body, well=False)
        for side in ("gate", "sd"):
            for net, track_y in result[side].items():
                x0, x1 = result["span"][(side, net)]
                block.track(track_y, min(x0, riser_x[net] - 0.2), max(x1, riser_x[net] + 0.2))
                block.via1(riser_x[net], track_y)
                riser_taps[net].append(track_y)
        if kind == "p":
            well_boxes.append((result["x1"], y, y + w))
        stack = y + above + 0.3
    block.box(NWELL, ring_x1, min(b[1] for b in well_boxes) - WELL,
              max(b[0] for b in well_boxes) + WELL, max(b[2] for b in well_boxes) + WELL)
    link_y = stack + 0.6
    for net in switch_nets:
        if not net.startswith("bandb"):
            block.box(MET3, channel_x[net] - 0.2, link_y - MET3_TRACK / 2, riser_x[net] + 0.2, link_y + MET3_TRACK / 2)
            block.via2(channel_x[net], link_y)
            block.via2(riser_x[net], link_y)
            channel_taps[net].append(link_y)
            riser_taps[net].append(link_y)
            link_y += 0.8
        block.vertical(riser_x[net], min(riser_taps[net]), max(riser_taps[net]))

    cursor = ring_y1 + 1.6

    # ring: four identical stage tiles
    stages = [ring_stage(s) for s in range(4)]
    nmos_width = row_width(stages[0][0], RING_NL)
    pmos_width = row_width(stages[0][1], RING_PL)
    tile = max(nmos_width, pmos_width) + TILE_GAP
    n_below, n_above = row_size(RING_W, stages[0][2]["nmos_top"], stages[0][2]["nmos_bottom"])
    p_below, p_above = row_size(RING_W, stages[0][2]["pmos_top"], stages[0][2]["pmos_bottom"])
    n_y = cursor + n_below
    p_y = n_y + n_above + p_below + 0.3
    ring_x1 = left + 4 * tile
    block.box(NWELL, left - WELL, p_y - WELL - 0.3, ring_x1 + WELL, p_y + RING_W + WELL)
    low = n_y - FIRST_BOTTOM - (len(stages[0][2]["nmos_bottom"]) - 1) * TRACK_PITCH
    high = p_y + p_above - 0.4

    # The eight phase tracks run on met3 over the tiles, spread evenly over
    # their height, and every riser spans that whole height, so each phase
    # net gets the same length of every layer.
    def phase_y(k):
        return round((low + (k + 0.5) * (high - low) / 8) / 0.005) * 0.005

    for stage, (nmos, pmos, nets) in enumerate(stages):
        tx = left + stage * tile
        n_row = mos_row(block, tx + (tile - TILE_GAP - nmos_width) / 2, n_y, nmos, RING_W, RING_NL, "n",
                        nets["nmos_top"], nets["nmos_bottom"], "vss", lvt=True)
        p_row = mos_row(block, tx + (tile - TILE_GAP - pmos_width) / 2, p_y, pmos, RING_W, RING_PL, "p",
                        nets["pmos_top"], nets["pmos_bottom"], "vring", lvt=True, well=False)
        centre = tx + (tile - TILE_GAP) / 2
        middle = (len(nets["slots"]) - 1) / 2
        slots = {net: centre + (index - middle) * RISER_PITCH for index, net in enumerate(nets["slots"])}
        for result in (n_row, p_row):
            for side in ("gate", "sd"):
                for net, y in result[side].items():
                    x0, x1 = result["span"][(side, net)]
                    if net in ("vss", "vring"):
                        if stage == 0:
                            to_channel(net, y, ring_x1)
                    else:
                        block.track(y, min(x0, slots[net] - 0.3), max(x1, slots[net] + 0.3))
                        block.via1(slots[net], y)
        for net, x in slots.items():
            block.vertical(x, low, high)
            block.via2(x, phase_y(int(net[1:])))
    for k in range(8):
        y = phase_y(k)
        block.box(MET3, left, y - MET3_TRACK / 2, ring_x1, y + MET3_TRACK / 2)
        block.label(MET3, "p%d" % k, left, y - MET3_TRACK / 2, left + 1.0, y + MET3_TRACK / 2)
    top_y = high + 0.6

    # channel verticals and port labels
    for net in channel_nets:
        ys = channel_taps[net]
        x = channel_x[net]
        high = top_y if net in ("vss", "vdd") else max(ys)
        block.vertical(x, min(ys), high)
        if net in ("vctrl", "band0", "band1", "band2", "ipump", "vdd", "vss"):
            block.label(MET2, net, x - VERTICAL / 2, high - 0.6, x + VERTICAL / 2, high + 0.2)
    return layout


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    build().write("build/gds/vco.gds")
