# =============================================================================
# opamp.py  placement and routing of gmci_opamp
# =============================================================================

from dataclasses import dataclass, field, replace

import gdstk

from gmci.design import SizingError, build_dir, load_sizing, sizing_path
from gmci.layout import primitives as p
from gmci.layout.primitives import TRACK, rect, snap, via

CELL  = "gmci_opamp"
PORTS = ("inp", "inn", "out", "ibias", "phich", "vdd", "vss")

# =============================================================================
# Floorplan (um)
# =============================================================================

RING           = p.TAP_WIDTH
LEFT           = 1.30    # left edge of the nmos rows
HEAD           = 0.45    # diffusion edge to the far side of a gate contact pad
WIDE_STRIP     = 0.90    # inverter strips, wide enough for a gate pad between two straps
GAP            = 0.70    # diffusion gap between islands of one row, for nsdm.1 and psdm.1
DUMMY_L        = 2.00    # longest dummy gate
CHANNEL        = 0.50    # met2 track pitch in the routing channels
RESISTOR_SIDE  = 1.20    # bias row diffusion to rz
RESISTOR_CLEAR = 1.20    # top of rz to the n-tap ring


# =============================================================================
# Finger chains
# =============================================================================

@dataclass
class Finger:
    gate: str
    left: str
    right: str
    l: float
    dummy: bool = False


@dataclass
class Island:
    fingers: list
    w: float
    l: float


def chain(parts):
    """Fingers of devices on shared diffusion, meeting on their sources.

    parts are (device, source, drain, gate). A device whose fingers cannot end
    on its source opens a new island, and each island gets a dummy at both
    ends, tied to the net of the strip it shares.
    """
    islands, current, end = [], [], None
    for device, source, drain, gate in parts:
        if current and (end != source or (device.w, device.l) != (current.w, current.l)):
            islands.append(current)
            current = None
        if not current:
            start = drain if device.m % 2 else source
            current = Island([], device.w, device.l)
        else:
            start = source
        other = drain if start == source else source
        nets = [start if i % 2 == 0 else other for i in range(device.m + 1)]
        current.fingers += [Finger(gate, nets[i], nets[i + 1], device.l) for i in range(device.m)]
        end = nets[-1]
    islands.append(current)
    # A long device gets dummies of at most DUMMY_L, which keep its neighbourhood and not its length.
    for island in islands:
        first, last = island.fingers[0].left, island.fingers[-1].right
        l = min(island.l, DUMMY_L)
        island.fingers.insert(0, Finger(first, first, first, l, True))
        island.fingers.append(Finger(last, last, last, l, True))
    return islands


# =============================================================================
# Rows
# =============================================================================

@dataclass
class Placed:
    mos: p.Mos
    nets: list           # net of each strip
    gates: list          # net of each gate
    dummies: list        # indices of dummy gates
    flip: bool = False   # gate bars below, dummy pads above
    bars: list = field(default_factory=list)     # (net, gate indices, met1 pad)
    pads: dict = field(default_factory=dict)     # dummy gate index -> met1 pad


def place(cell, x, y, polarity, island, strip=p.STRIP, flip=False):
    fingers = island.fingers
    device = p.mos(cell, x, y, polarity, island.w, [f.l for f in fingers], len(fingers), strip=strip)
    nets = [fingers[0].left] + [finger.right for finger in fingers]
    placed = Placed(device, nets, [f.gate for f in fingers],
                    [i for i, f in enumerate(fingers) if f.dummy], flip)
    groups = []
    for i, finger in enumerate(fingers):
        if finger.dummy:
            continue
        if groups and groups[-1][0] == finger.gate and groups[-1][1][-1] == i - 1:
            groups[-1][1].append(i)
        else:
            groups.append((finger.gate, [i]))
    bar_side, pad_side = ("bottom", "top") if flip else ("top", "bottom")
    for net, members in groups:
        pad = p.gate_bar(cell, device, members, bar_side)[0]
        placed.bars.append((net, members, pad))
    for i in placed.dummies:
        placed.pads[i] = p.gate_bar(cell, device, [i], pad_side)[0]
    return placed


def stretch(cell, placed, i, y0, y1):
    """Extend the met1 strap of strip i to cover y0..y1."""
    x = placed.mos.strips[i]
    box = placed.mos.stripes[i]
    return rect(cell, "met1", x - p.STRIPE / 2, min(y0, box[1]), x + p.STRIPE / 2, max(y1, box[3]))


def bridge(cell, x, pad):
    rect(cell, "met1", min(x - p.STRIPE / 2, pad[0]), pad[1], max(x + p.STRIPE / 2, pad[2]), pad[3])


def strap(cell, placed, rail=None, rail_y=None, reach=None):
    """Tie each strip to its gate bar, its dummy pad or the rail, where it can.

    reach maps a strip index to a height that its strap must also reach.
    """
    device = placed.mos
    reach = reach or {}
    for i, net in enumerate(placed.nets):
        x = device.strips[i]
        for bar_net, members, pad in placed.bars:
            if net == bar_net and (i - 1 in members or i in members):
                stretch(cell, placed, i, pad[1], pad[3])
                bridge(cell, x, pad)
        for gate in (i - 1, i):
            if gate in placed.pads and placed.gates[gate] == net:
                pad = placed.pads[gate]
                stretch(cell, placed, i, pad[1], pad[3])
                bridge(cell, x, pad)
        if rail and net == rail:
            stretch(cell, placed, i, rail_y, device.y)
        if i in reach:
            stretch(cell, placed, i, reach[i], reach[i])


def track(cell, y, xs, reach=()):
    """A met2 track at height y with a via1 at each x, spanning xs and reach."""
    xs = [snap(x) for x in xs]
    span = list(xs) + list(reach)
    box = rect(cell, "met2", min(span) - 0.2, y - TRACK / 2, max(span) + 0.2, y + TRACK / 2)
    for x in xs:
        rect(cell, "via", x - p.VIA / 2, y - p.VIA / 2, x + p.VIA / 2, y + p.VIA / 2)
    return box


def column(cell, x, y0, y1):
    """A vertical met1 wire, wide enough to take via1."""
    return rect(cell, "met1", x - p.STRIPE / 2, min(y0, y1) - 0.16, x + p.STRIPE / 2, max(y0, y1) + 0.16)


def drop(cell, pad, side, y):
    """A met2 wire from a via1 at one end of a met1 gate pad down to height y; returns its x."""
    x = snap(pad[0] + 0.2 if side == "left" else pad[2] - 0.2)
    centre = snap((pad[1] + pad[3]) / 2)
    via(cell, x, centre, "met1", "met2")
    rect(cell, "met2", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, centre)
    return x


def strips_of(placed, net):
    return [i for i, n in enumerate(placed.nets) if n == net]


def width(island, strip=p.STRIP):
    return (len(island.fingers) + 1) * strip + sum(f.l for f in island.fingers)


def row(cell, x, y, polarity, islands, flip=False):
    """Islands left to right from (x, y), lined up on the side of their gate bars.

    Bars of one net in neighbouring islands are joined in met1.
    """
    placed, tallest = [], max(island.w for island in islands)
    for island in islands:
        lift = 0 if flip else tallest - island.w
        placed.append(place(cell, x, snap(y + lift), polarity, island, flip=flip))
        x += width(island) + GAP
    bars = [bar for one in placed for bar in one.bars]
    for (net, _, pad), (other, _, next_pad) in zip(bars, bars[1:]):
        if net == other and next_pad[0] > pad[2]:
            rect(cell, "met1", pad[2], pad[1], next_pad[0], pad[3])
    return placed


def reach_track(cell, placed, net, y, extra=(), vias=()):
    """Strips of net in every island reach a met2 track at y.

    The track also spans extra and takes a via1 at each of vias.
    """
    xs = list(vias)
    for one in placed:
        for i in strips_of(one, net):
            stretch(cell, one, i, y - 0.16, y + 0.16)
            xs.append(one.mos.strips[i])
    return track(cell, y, xs, extra)


def mirror_tracks(mirrors):
    """Heights of the tail and out tracks of the bias row.

    The tail track runs through the middle of the tail strips. The out track
    runs at three quarters of the out strips where it clears the tail track,
    else as far from it as it can, down to just below the diffusion, where
    only vss strips pass on their way to the ring.
    """
    tail = [one.mos for one in mirrors if "tail" in one.nets]
    y_tail = snap(max(m.y for m in tail) + min(m.w for m in tail) / 2)
    out = [one.mos for one in mirrors if "out" in one.nets]
    low, high = max(m.y for m in out) + 0.2, min(m.top for m in out) - 0.2
    preferred = snap(low + 0.75 * (high - low))
    if abs(preferred - y_tail) >= TRACK + 0.14:
        return y_tail, preferred
    bottom = snap(min(m.y for m in out) - 0.25)
    y_out = max((bottom, snap(high)), key=lambda y: abs(y - y_tail))
    if abs(y_out - y_tail) < TRACK + 0.14:
        raise ValueError("bias row: no room for the tail and out tracks")
    return y_tail, y_out


# =============================================================================
# Cell
# =============================================================================

def resistor_segments(device, height):
    """Fewest segments, an odd count, for rz to fit in height."""
    segments = 1
    while p.xhigh_length(device.l / segments, device.w) > height:
        segments += 2
    return segments


def halved(device):
    """Half the fingers of one pair device, for each row of the cross."""
    # An odd half swaps the source and drain ends of its row, which merges the
    # tail with the drains (two fingers failed DRC and LVS).
    if device.m % 4:
        raise SizingError(f"opamp.{device.name}.m: the input pair's cross needs a multiple "
                          f"of four fingers, got {device.m}")
    return replace(device, m=device.m // 2)


def bias_row(devices):
    """The bias mirror with mb and m5 in the middle and m7 split to either side.

    mb and m5 share no net but vss, which their m7 neighbours need, so the row
    breaks between them: D m7 m7 m5 D, gap, D mb m7 m7 D.
    """
    m7 = devices["m7"]
    left = [(replace(m7, m=m7.m // 2), "vss", "out", "ibias")] if m7.m > 1 else []
    right = [(replace(m7, m=m7.m - m7.m // 2), "vss", "out", "ibias")]
    return (chain(left + [(devices["m5"], "vss", "tail", "ibias")])
            + chain([(devices["mb"], "vss", "ibias", "ibias")] + right))


def chopper(device, nets):
    gates = ["phichb", "phich", "phichb", "phich"]
    fingers = [Finger(gate, nets[i], nets[i + 1], device.l) for i, gate in enumerate(gates)]
    return Island(fingers, device.w, device.l)


def draw(sizing):
    devices = sizing["opamp"]
    lib = gdstk.Library("gmci", unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)

    mirror = bias_row(devices)
    if (devices["m1"].w, devices["m1"].l, devices["m1"].m) != (devices["m2"].w, devices["m2"].l, devices["m2"].m):
        raise SizingError("opamp.m2: the input pair's devices must have the same w, l and m")
    m1, m2 = halved(devices["m1"]), halved(devices["m2"])
    pair = [chain([(m1, "tail", "d1", "g1"), (m2, "tail", "d2", "g2")]),
            chain([(m2, "tail", "d2", "g2"), (m1, "tail", "d1", "g1")])]
    load = chain([(devices["m3"], "vdd", "d1", "x"), (devices["m4"], "vdd", "d2", "x")])
    second = chain([(devices["m6"], "vdd", "out", "y")])
    inv_n, inv_p = devices["inv_n"], devices["inv_p"]
    switch_in, switch_out = devices["chopper_in"], devices["chopper_out"]

    # heights, bottom to top
    mirror_w = max(i.w for i in mirror)
    pair_w = max(i.w for r in pair for i in r)
    load_w = max(i.w for i in load + second)
    y_mirror = snap(RING + 0.89)
    y_row1 = snap(y_mirror + mirror_w + 1.5)
    y_g1 = snap(y_row1 + pair_w + 0.9)
    y_g2 = snap(y_g1 + CHANNEL)
    y_row2 = snap(y_row1 + pair_w + 2.2)
    y_top = snap(y_row2 + pair_w)
    y_switch_in = snap(y_g1 + 1.7)
    y_inn = snap(y_switch_in + switch_in.w + 0.9)
    y_inp = snap(y_inn + CHANNEL)
    y_d1 = snap(max(y_inp + CHANNEL, y_row2 + 0.55 * pair_w))
    y_d2 = snap(y_d1 + CHANNEL)
    y_switch_out = snap(y_d2 + 0.8)
    y_inverter = snap(max(y_top, y_switch_out + switch_out.w) + 0.9)
    y_phichb = snap(y_inverter + 0.1)
    y_phich = snap(y_inverter + inv_n.w + 0.32)
    y_x = snap(y_phich + CHANNEL)
    y_y = snap(y_x + CHANNEL)
    y_nring = snap(y_y + 0.38)
    y_load = snap(y_nring + RING + 0.71)
    y_ntop = snap(y_load + load_w + 0.7 + RING)

    # load row: inverter pfet, mirror load, second stage
    x_inv_n = 1.0
    x_inv_p = snap(x_inv_n + WIDE_STRIP + inv_n.l)
    loads = row(cell, snap(x_inv_p + 2 * WIDE_STRIP + inv_p.l + GAP), y_load, "p", load + second)
    load_right = loads[-1].mos.right

    # mirror and input pair
    mirrors = row(cell, LEFT, y_mirror, "n", mirror)
    rz = devices["rz"]
    y_res = snap(RING + 0.69)
    segments = resistor_segments(rz, y_nring - RESISTOR_CLEAR - y_res)
    res_span = (segments - 1) * (rz.w + p.RESISTOR_GAP) + rz.w
    mirror_right = mirrors[-1].mos.right
    x_out = snap(max(load_right + 0.16, mirror_right + 3.7,
                     mirror_right + RESISTOR_SIDE + res_span + 0.45))
    x_nring = snap(max(load_right + 0.35 + RING, x_out + 0.5))
    width_cell = snap(x_nring + 0.18 + 0.13 + RING)
    row1 = row(cell, LEFT, y_row1, "n", pair[0])
    row2 = row(cell, LEFT, y_row2, "n", pair[1], flip=True)
    pair_right = max(one.mos.right for one in row1 + row2)
    x_d1 = snap(pair_right + 0.42)
    x_d2 = snap(x_d1 + CHANNEL)

    # choppers
    x_switch = snap(x_d2 + 1.75)
    switches = []
    # inn takes the shared middle strip, which halves its junction leakage at 125 C
    for device, y, nets in ((switch_in, y_switch_in, ["inp", "g2", "inn", "g1", "inp"]),
                            (switch_out, y_switch_out, ["x", "d1", "y", "d2", "x"])):
        island = chopper(device, nets)
        mos = p.mos(cell, x_switch, y, "n", device.w, device.l, 4)
        left = (snap(x_switch - 0.75), snap(x_switch - 0.25))
        right = (snap(mos.right + 0.25), snap(mos.right + 0.75))
        # The bar runs on under the third strip, so both gate or drain straps cross phichb once.
        low = p.gate_bar(cell, mos, [0, 2], "bottom", span=(left[0], mos.gates[3][1]), contacts=[left])[0]
        high = p.gate_bar(cell, mos, [1, 3], "top", span=right, contacts=[right])[0]
        switches.append((Placed(mos, nets, [f.gate for f in island.fingers], []), low, high))
    (switch_a, low_a, high_a), (switch_b, _, _) = switches

    # inverter
    n_inv = p.mos(cell, x_inv_n, y_inverter, "n", inv_n.w, inv_n.l, 1, strip=WIDE_STRIP)
    p_inv = p.mos(cell, x_inv_p, y_load, "p", inv_p.w, inv_p.l, 1, strip=WIDE_STRIP)
    centre_n = sum(n_inv.gates[0]) / 2
    centre_p = sum(p_inv.gates[0]) / 2
    p.gate_bar(cell, n_inv, [0], "top", span=(centre_n - 0.2, centre_n + 0.2))
    pad_p = p.gate_bar(cell, p_inv, [0], "bottom", span=(centre_p - 0.25, centre_p + 0.25))[0]

    # rings and wells
    crossings = [n_inv.strips[1], centre_p]
    gaps = [(x - p.STRIPE / 2 - 0.14, x + p.STRIPE / 2 + 0.14) for x in crossings]
    nring = (snap(width_cell - x_nring), y_nring, x_nring, y_ntop)
    rect(cell, "nwell", *p.grow(nring, p.NWELL_PDIFF))
    p.tap_ring(cell, nring, "n", gaps=gaps)
    height_cell = snap(y_ntop + 0.18 + 0.13 + RING)
    p.tap_ring(cell, (0, 0, width_cell, height_cell), "p")

    # mirror, tail column and out
    for one in mirrors:
        strap(cell, one, rail="vss", rail_y=RING / 2)
    y_tail, y_mirror_out = mirror_tracks(mirrors)
    x_tail = snap(LEFT - 0.45)
    reach_track(cell, mirrors, "tail", y_tail, vias=[x_tail])
    reach_track(cell, mirrors, "out", y_mirror_out, extra=[x_out])

    # input pair
    for placed in row1 + row2:
        strap(cell, placed)
    y_d1_row1, y_d2_row1 = snap(y_row1 + 0.45 * pair_w), snap(y_row1 + 0.7 * pair_w)
    y_tail_row2 = snap(y_row2 + 0.15 * pair_w)
    reach_track(cell, row1, "tail", snap(y_row1 + 0.2 * pair_w), vias=[x_tail])
    reach_track(cell, row2, "tail", y_tail_row2, vias=[x_tail])
    column(cell, x_tail, y_tail, y_tail_row2)
    reach_track(cell, row1, "d1", y_d1_row1, extra=[x_d1])
    reach_track(cell, row1, "d2", y_d2_row1, extra=[x_d2])
    via(cell, x_d1, y_d1_row1, "met1", "met2")
    via(cell, x_d2, y_d2_row1, "met1", "met2")
    column(cell, x_d1, y_d1_row1, y_d1)
    column(cell, x_d2, y_d2_row1, y_d2)

    # gates of the pair, stubs of the two rows staggered
    g_xs = {"g1": [], "g2": []}
    for placed, side in ((row1, "top"), (row2, "bottom")):
        for one in placed:
            for net, _, pad in one.bars:
                x = snap((pad[0] + pad[2]) / 2 + (-0.5 if side == "top" else 0.5))
                y = y_g1 if net == "g1" else y_g2
                column(cell, x, pad[1] + 0.16 if side == "top" else pad[3] - 0.16, y)
                g_xs[net].append(x)

    # choppers
    a = switch_a.mos
    b = switch_b.mos
    for i in (1, 3):
        stretch(cell, switch_a, i, (y_g2 if i == 1 else y_g1) - 0.16, a.y)
    track(cell, y_g1, g_xs["g1"] + [a.strips[3]])
    track(cell, y_g2, g_xs["g2"] + [a.strips[1]])
    for i, y in ((0, y_inp), (4, y_inp), (2, y_inn)):
        stretch(cell, switch_a, i, a.top, y + 0.16)
    track(cell, y_inn, [a.strips[2]], reach=[x_d2 + 0.6])
    track(cell, y_inp, [a.strips[0], a.strips[4]], reach=[x_d2 + 0.6])
    stretch(cell, switch_b, 1, y_d1 - 0.16, b.y)
    stretch(cell, switch_b, 3, y_d2 - 0.16, b.y)
    for placed in row2:
        for i in strips_of(placed, "d1"):
            stretch(cell, placed, i, y_d1 - 0.16, y_d1 + 0.16)
        for i in strips_of(placed, "d2"):
            stretch(cell, placed, i, y_d2 - 0.16, y_d2 + 0.16)
    drains = [strip for i, strip in enumerate(loads[0].mos.strips) if i in (0, len(loads[0].nets) - 1)]
    track(cell, y_d1, [x_d1, b.strips[1]] + [one.mos.strips[i] for one in row2 for i in strips_of(one, "d1")],
          reach=drains)
    track(cell, y_d2, [x_d2, b.strips[3]] + [one.mos.strips[i] for one in row2 for i in strips_of(one, "d2")],
          reach=drains)

    # clock trunks and inverter
    x_phichb = snap((low_a[0] + low_a[2]) / 2)
    x_phich = snap((high_a[0] + high_a[2]) / 2)
    column(cell, x_phichb, low_a[1] + 0.13, y_phichb)
    column(cell, x_phich, high_a[1] + 0.13, y_phich)
    rect(cell, "met1", n_inv.strips[1] - p.STRIPE / 2, y_phichb - 0.16,
         n_inv.strips[1] + p.STRIPE / 2, p_inv.top)
    rect(cell, "met1", 0, n_inv.stripes[0][1], n_inv.strips[0] + p.STRIPE / 2, n_inv.stripes[0][3])
    column(cell, centre_p, pad_p[1] + 0.13, y_phich)
    rect(cell, "met1", p_inv.strips[1] - p.STRIPE / 2, y_nring + RING / 2, p_inv.strips[1] + p.STRIPE / 2, p_inv.top)
    track(cell, y_phichb, [n_inv.strips[1], x_phichb])
    phich = track(cell, y_phich, [centre_n, centre_p, x_phich])

    # load row
    first = loads[0]
    for one in loads:
        strap(cell, one, rail="vdd", rail_y=y_nring + RING / 2)
    for i in (0, 4):
        stretch(cell, switch_b, i, b.top, y_x + 0.16)
    stretch(cell, switch_b, 2, b.top, y_y + 0.16)

    # mirror gate and second-stage gate drop from their bars in met2
    x_gate = drop(cell, first.bars[0][2], "left", y_x)
    y_gate = drop(cell, [bar for one in loads[1:] for net, _, bar in one.bars if net == "y"][0],
                  "left", y_y)
    track(cell, y_x, [b.strips[0], b.strips[4]], reach=[x_gate])

    # load drains down to the pair's drain tracks in met3, one each side of the mirror
    y_via = snap(first.mos.y + 0.5 * first.mos.w)
    for i, y in ((0, y_d1), (len(first.nets) - 1, y_d2)):
        x = first.mos.strips[i]
        via(cell, x, y_via, "met1", "met3")
        via(cell, x, y, "met2", "met3")
        rect(cell, "met3", x - 0.15, y - 0.25, x + 0.15, y_via + 0.25)
    y_out = snap(y_load + load_w - 0.5 * min(i.w for i in second))
    reach_track(cell, loads[1:], "out", y_out, extra=[x_out])

    # compensation
    x_res = snap(max(mirror_right + RESISTOR_SIDE, x_out - 2.15 - res_span))
    capm_y = snap(max(y_mirror + mirror_w + 0.6, y_res + 2.3))
    landing = p.mim_landing(capm_y)
    # Lift the MiM where its top plate's landing would touch the out track of the bias row.
    if landing[1] > y_mirror_out - TRACK / 2 - 0.14 and landing[0] < y_mirror_out + TRACK / 2 + 0.14:
        capm_y = snap(capm_y + y_mirror_out + TRACK / 2 + 0.14 - landing[0])
    cap = p.mim(cell, snap(x_out - 0.3 - devices["cc"].w), capm_y,
                devices["cc"].w, devices["cc"].l, snap(x_res - 0.9))
    res = p.xhigh_resistor(cell, x_res, y_res, rz.l, rz.w, segments)
    rect(cell, "met2", x_out - 0.185, y_mirror_out - 0.13, x_out + 0.185,
         y_out + 0.13)
    x_rc = snap(x_res + rz.w / 2)
    x_ry = snap(x_res + res_span - rz.w / 2)
    low = cap.top_met2
    y_yz = snap((low[1] + low[3]) / 2)
    yz = track(cell, y_yz, [x_rc], reach=[low[0]])
    column(cell, x_rc, res.ends[0][1] + 0.2, y_yz)
    column(cell, x_ry, res.ends[1][1] + 0.2, y_y)
    track(cell, y_y, [b.strips[2], x_ry], reach=[y_gate])

    # ports
    p.label(cell, "met2", "inn", x_d2 + 0.6, y_inn)
    p.label(cell, "met2", "inp", x_d2 + 0.6, y_inp)
    p.label(cell, "met2", "phich", (phich[0] + phich[2]) / 2, y_phich)
    p.label(cell, "met2", "out", x_out, (y_load + y_mirror) / 2)
    bias = mirrors[-1].bars[-1][2]
    p.label(cell, "met1", "ibias", (bias[0] + bias[2]) / 2, (bias[1] + bias[3]) / 2)
    p.label(cell, "met1", "vss", width_cell / 2, RING / 2)
    p.label(cell, "met1", "vdd", width_cell / 2, y_ntop - RING / 2)

    # The benches guard the compensation node, and extraction keeps only
    # labelled names, so yz is labelled although it is no port.
    p.label(cell, "met2", "yz", (yz[0] + yz[2]) / 2, y_yz)
    return lib


def write_layout(case):
    sizing = load_sizing(sizing_path(case))
    folder = build_dir(case) / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{CELL}.gds"
    draw(sizing).write_gds(target)
    return [target]
