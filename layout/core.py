import argparse
import math
from pathlib import Path

import gdstk

# SIZES (um), one edit each; they must follow circuits/
MOS_L = 0.13
MIXER_UNIT_W = 1.75
MIXER_UNITS = 16                   # a side
REPLICA_UNIT_W = 1.75
REPLICA_PAIRS = 16                 # a side, two units in series each
REPLICA_RES = (2.0, 56.4)          # rsil w, l, two in series a side
DIVIDER_RES = (2.0, 12.0)
DIVIDER_ARM = 10                   # units in each outer arm
DIVIDER_MIDDLE = 49
DIVIDER_ARM_P = (2, 9, 16, 23, 30) # positions in the left half, mirrored in the right
DIVIDER_ARM_N = (5, 12, 19, 26, 33)
LATTICE_RES = (0.5, 575.0)
LATTICE_RES_COUNT = 4              # a side, in series
LATTICE_CAP = (36.5, 36.5)
BANK_FIXED_UNITS = 32
BANK_FIXED_CAP = (60.4, 60.4)
BANK_BIT_CAP = (61.8, 61.8)
BANK_BITS = 6
BANK_SWITCH_FINGER = 5.0           # one finger a unit
BANK_ARRAY = 10                    # inner array side, ringed by dummies
BANK_PITCH = 66.0
BANK_RING = 16.0                   # width of the ring's dummy strips
RECEIVER = {"inverter": (1.0, 0.5), "buffer": (2.0, 1.0)}   # pmos w, nmos w

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
RESDEF, POLYRES, EXTBLOCK = (24, 0), (128, 0), (111, 0)
MIM, VMIM = (36, 0), (129, 0)

GRID = 0.005
TRACK = 0.3
TRACK_PITCH = 0.6
STUB = 0.26
LEFT = {}                          # left end of each track, for its label
UNITS = {}                         # subcells, one a MIM size


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, metal, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


def spread(start, stop, size, space):
    """Positions of as many cuts of size as fit between start and stop, spread evenly."""
    count = max(1, int((stop - start + space) / (size + space) + 1e-9))
    if count == 1:
        return [snap((start + stop - size) / 2)]
    step = (stop - start - size) / (count - 1)
    return [snap(start + i * step) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    for x in spread(x0, x1, size, space):
        for y in spread(y0, y1, size, space):
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, x, y, low, high, width=0.4, height=0.4):
    """Vias from metal low up to metal high, centred at x, y, with pads on the metals between."""
    for metal in range(low, high + 1):
        box(cell, METAL[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if metal < high:
            cuts(cell, VIA[metal], x - width / 2 + 0.05, y - height / 2 + 0.05, x + width / 2 - 0.05,
                 y + height / 2 - 0.05, 0.19, 0.22)


# DEVICES
class Pin:
    def __init__(self, x, y, net, metal=1, width=STUB):
        self.x, self.y, self.net, self.metal, self.width = x, y, net, metal, width


def mos(cell, x, y, width, fingers, diffusions, gate, gate_up=True, pmos=False):
    """A MOS of equal fingers at x, y (lower left of Activ). diffusions holds fingers + 1 nets, None for an
    inner node. Gates are contacted on one side and source and drain leave on the other, as pins."""
    pitch = 0.38 + MOS_L
    length = 0.30 + pitch * fingers
    pad = max(0.30, MOS_L)
    box(cell, ACTIV, x, y, x + length, y + width)
    pins = []
    for i, net in enumerate(diffusions):
        centre = x + 0.15 + pitch * i
        cuts(cell, CONT, centre - 0.08, y + 0.07, centre + 0.08, y + width - 0.07, 0.16, 0.18)
        box(cell, METAL[1], centre - STUB / 2, y, centre + STUB / 2, y + width)
        if net is not None:
            pins.append(Pin(centre, y if gate_up else y + width, net))
    for i in range(fingers):
        left = x + 0.34 + pitch * i
        centre = left + MOS_L / 2
        box(cell, GATPOLY, left, y - 0.18, left + MOS_L, y + width + 0.18)
        if gate_up:
            box(cell, GATPOLY, centre - pad / 2, y + width + 0.18, centre + pad / 2, y + width + 0.48)
            box(cell, CONT, centre - 0.08, y + width + 0.25, centre + 0.08, y + width + 0.41)
            box(cell, METAL[1], centre - 0.13, y + width + 0.20, centre + 0.13, y + width + 0.46)
            pins.append(Pin(centre, y + width + 0.46, gate))
        else:
            box(cell, GATPOLY, centre - pad / 2, y - 0.48, centre + pad / 2, y - 0.18)
            box(cell, CONT, centre - 0.08, y - 0.41, centre + 0.08, y - 0.25)
            box(cell, METAL[1], centre - 0.13, y - 0.46, centre + 0.13, y - 0.20)
            pins.append(Pin(centre, y - 0.46, gate))
    if pmos:
        box(cell, PSD, x - 0.18, y - 0.6, x + length + 0.18, y + width + 0.6)
    return pins, length


def tap(cell, x, y, width, height, net, well=False, pin_up=False):
    """A substrate (or, with well, an n-well) tie with its pin on the top or bottom side."""
    box(cell, ACTIV, x, y, x + width, y + height)
    cuts(cell, CONT, x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08, 0.16, 0.18)
    box(cell, METAL[1], x + 0.03, y + 0.03, x + width - 0.03, y + height - 0.03)
    if well:
        box(cell, NWELL, x - 0.24, y - 0.24, x + width + 0.24, y + height + 0.24)
    else:
        box(cell, PSD, x - 0.03, y - 0.03, x + width + 0.03, y + height + 0.03)
    return Pin(x + width / 2, y + height - 0.03 if pin_up else y + 0.03, net)


def rsil(cell, x, y, width, length, bottom, top):
    """A straight rsil bar from y to y + length, contacted by the kit's bar contacts at both heads."""
    box(cell, GATPOLY, x, y - 0.35, x + width, y)
    box(cell, GATPOLY, x, y + length, x + width, y + length + 0.35)
    box(cell, CONT, x + 0.07, y - 0.28, x + width - 0.07, y - 0.12)
    box(cell, CONT, x + 0.07, y + length + 0.12, x + width - 0.07, y + length + 0.28)
    box(cell, METAL[1], x + 0.02, y - 0.33, x + width - 0.02, y - 0.07)
    box(cell, METAL[1], x + 0.02, y + length + 0.07, x + width - 0.02, y + length + 0.33)
    box(cell, POLYRES, x, y, x + width, y + length)
    box(cell, RESDEF, x, y, x + width, y + length)
    box(cell, EXTBLOCK, x - 0.18, y - 0.53, x + width + 0.18, y + length + 0.53)
    centre = x + width / 2
    stub = min(STUB, width - 0.04)
    return [Pin(centre, y - 0.33, bottom, width=stub), Pin(centre, y + length + 0.33, top, width=stub)]


def cmim(cell, x, y, width, length):
    """The kit's MIM: Metal5 bottom plate 0.6 um around, TopMetal1 over a Vmim grid. Each size is one
    subcell, placed at x, y (lower left of the MIM)."""
    name = f"cmim_{width:g}x{length:g}".replace(".", "p")
    if name not in UNITS:
        unit = UNITS[name] = gdstk.Cell(name)
        box(unit, MIM, 0, 0, width, length)
        box(unit, METAL[5], -0.6, -0.6, width + 0.6, length + 0.6)
        across = int((width - 0.72 + 0.84) / 1.26 + 1e-9)
        up = int((length - 0.72 + 0.84) / 1.26 + 1e-9)
        x0 = snap((width - (across * 1.26 - 0.84 + 0.72)) / 2) + 0.36
        y0 = snap((length - (up * 1.26 - 0.84 + 0.72)) / 2) + 0.36
        cut = gdstk.Cell(name + "_cut")
        box(cut, VMIM, 0, 0, 0.42, 0.42)
        unit.add(gdstk.Reference(cut, (x0, y0), columns=across, rows=up, spacing=(1.26, 1.26)))
        box(unit, METAL[6], x0 - 0.36, y0 - 0.36, x0 + 1.26 * across - 0.84 + 0.36, y0 + 1.26 * up - 0.84 + 0.36)
    cell.add(gdstk.Reference(UNITS[name], (snap(x), snap(y))))


# WIRING
def channel(cell, pins, edge, upward, nets, spine=None, track=TRACK, pitch=TRACK_PITCH, reach=None):
    """One Metal2 track a net beyond edge, each pin joined to its net's track by a stub on its own metal.
    Tracks reach left to the spine's x when one is given, and with reach, to that x without a via.
    Returns {net: track centre y}."""
    rows = {}
    sign = 1 if upward else -1
    for k, net in enumerate(nets):
        rows[net] = edge + sign * (0.5 + track / 2 + k * pitch)
    for pin in pins:
        centre = rows[pin.net]
        far = centre + sign * track / 2
        box(cell, METAL[pin.metal], pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, far)
        if pin.metal == 1:
            box(cell, VIA[1], pin.x - 0.095, centre - 0.095, pin.x + 0.095, centre + 0.095)
        elif pin.metal > 2:
            stack(cell, pin.x, centre, 2, pin.metal, width=max(0.4, pin.width), height=max(0.4, track))
    for net, centre in rows.items():
        xs = [pin.x for pin in pins if pin.net == net]
        if spine and net in spine:
            xs.append(spine[net])
        if reach and net in reach:
            xs.append(reach[net] + 0.3)
        left, right = min(xs) - 0.3, max(xs) + 0.3
        box(cell, METAL[2], left, centre - track / 2, right, centre + track / 2)
        if spine and net in spine:
            box(cell, VIA[2], spine[net] - 0.095, centre - 0.095, spine[net] + 0.095, centre + 0.095)
        LEFT[(cell.name, net, snap(centre))] = left
    return rows


def spines(cell, spine, channels):
    """A Metal3 spine at each net's x, from its lowest to its highest track."""
    for net, x in spine.items():
        ys = [rows[net] for rows in channels if net in rows]
        if len(ys) > 1:
            box(cell, METAL[3], x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)


def ports(cell, rows, names):
    for name in names:
        label(cell, 2, name, LEFT[(cell.name, name, snap(rows[name]))] + 0.15, rows[name])


# CELLS
def mixer_core():
    cell = gdstk.Cell("mixer_core")
    # The n units are drawn upside down, so each side's gate line and output see the same wiring.
    pitch, x, pins = 1.4, 0.0, []
    for i in range(MIXER_UNITS):
        if i == MIXER_UNITS // 2:
            found = tap(cell, x, 0.0, 0.78, MIXER_UNIT_W, "vss")
            pins += [found, Pin(found.x, MIXER_UNIT_W - 0.03, "vss")]
            x += pitch
        for drain, gate, up in (("if_p", "gate_p", True), ("if_n", "gate_n", False)):
            found, _ = mos(cell, x, 0.0, MIXER_UNIT_W, 1, [drain, "rf"] if i % 2 == 0 else ["rf", drain], gate,
                           gate_up=up)
            pins += found
            x += pitch
    pins += [tap(cell, -2.0, 0.0, 0.78, MIXER_UNIT_W, "vss"),
             tap(cell, x + 0.6, 0.0, 0.78, MIXER_UNIT_W, "vss", pin_up=True)]
    spine = {"rf": -3.0, "vss": -4.0}
    upper = channel(cell, [p for p in pins if p.y > MIXER_UNIT_W / 2], MIXER_UNIT_W + 0.46, True,
                    ["rf", "gate_p", "if_n", "vss"], spine, pitch=1.2)
    lower = channel(cell, [p for p in pins if p.y < MIXER_UNIT_W / 2], -0.46, False,
                    ["rf", "gate_n", "if_p", "vss"], spine, pitch=1.2)
    spines(cell, spine, [upper, lower])
    ports(cell, upper, ["gate_p", "if_n", "rf", "vss"])
    ports(cell, lower, ["gate_n", "if_p"])
    return cell


def replica():
    cell = gdstk.Cell("replica")
    x, pins, taps = 0.0, [], []
    for i in range(REPLICA_PAIRS):
        if i and i % 4 == 0:
            taps.append(tap(cell, x, 0.0, 0.78, REPLICA_UNIT_W, "vss"))
            x += 1.4
        for side in ("p", "n"):
            nets = [f"mid_{side}", None, "vcm"]
            found, length = mos(cell, x, 0.0, REPLICA_UNIT_W, 2, nets if i % 2 == 0 else nets[::-1], "hold")
            pins += found
            x += length + 0.6
    taps += [tap(cell, -2.0, 0.0, 0.78, REPLICA_UNIT_W, "vss"), tap(cell, x, 0.0, 0.78, REPLICA_UNIT_W, "vss")]
    x += 3.0

    # rsil copies of the source, p n n p, from the outputs to the pairs
    width, length = REPLICA_RES
    heads, tops = [], []
    for side, k in (("p", 0), ("n", 0), ("n", 1), ("p", 1)):
        bottom = f"rep_{side}" if k == 0 else f"mid_{side}"
        found = rsil(cell, x, 0.0, width, length, bottom, f"end_{side}")
        heads.append(found[0])
        tops.append(found[1])
        x += width + 1.0
    gates = channel(cell, [p for p in pins if p.net == "hold"], REPLICA_UNIT_W + 0.46, True, ["hold"])
    lines = channel(cell, [p for p in pins if p.net != "hold"] + taps + heads, -0.33, False,
                    ["rep_p", "rep_n", "mid_p", "mid_n", "vcm", "vss"])
    channel(cell, tops, length + 0.33, True, ["end_p", "end_n"])
    ports(cell, gates, ["hold"])
    ports(cell, lines, ["rep_p", "rep_n", "vcm", "vss"])
    return cell


def divider_order():
    """Unit kinds along the divider row, positions 0 to 2 * DIVIDER_ARM + DIVIDER_MIDDLE - 1. The right half
    mirrors the left about the centre position, so both arms and the middle share one centroid."""
    count = 2 * DIVIDER_ARM + DIVIDER_MIDDLE
    order = ["m"] * count
    for kind, places in (("p", DIVIDER_ARM_P), ("n", DIVIDER_ARM_N)):
        for place in places:
            order[place] = order[count - 1 - place] = kind
    return order


def attenuator():
    """The divider and its capacitors are drawn as one block and turned upright beside the lattice, whose
    575 um bars set the cell's height."""
    cell = gdstk.Cell("attenuator")
    block = gdstk.Cell("attenuator_divider")
    width, length = DIVIDER_RES
    pitch = width + 1.0

    # divider, one series chain from in_p to in_n
    chain = ["in_p"] + [f"p{i}" for i in range(1, DIVIDER_ARM)] + ["d_p"]
    chain += [f"m{i}" for i in range(1, DIVIDER_MIDDLE)] + ["d_n"]
    chain += [f"n{i}" for i in range(1, DIVIDER_ARM)] + ["in_n"]
    units = {"p": list(range(DIVIDER_ARM)), "m": list(range(DIVIDER_ARM, DIVIDER_ARM + DIVIDER_MIDDLE)),
             "n": list(range(DIVIDER_ARM + DIVIDER_MIDDLE, 2 * DIVIDER_ARM + DIVIDER_MIDDLE))}
    upper, lower = [], []
    for position, kind in enumerate(divider_order()):
        unit = units[kind].pop(0)
        first, second = chain[unit], chain[unit + 1]
        # Heads alternate along the chain, so each node is on one side only. The n arm starts over at d_n,
        # which puts in_n on the upper side beside in_p and gives d_n a head on each side.
        flip = 1 if kind == "n" else 0
        bottom, top = (second, first) if (unit + flip) % 2 == 0 else (first, second)
        found = rsil(block, position * pitch, 0.0, width, length, bottom, top)
        lower.append(found[0])
        upper.append(found[1])

    # cross capacitors below the divider's lower channel
    exits = ["out_p", "d_n", "d_p", "out_n"]      # each output beside the opposite side only
    lower_nets = sorted({p.net for p in lower} - set(exits), key=chain.index) + exits
    cap_pins = []
    cap_w, cap_l = LATTICE_CAP
    cap_top = -0.33 - 0.5 - len(lower_nets) * TRACK_PITCH - 4.0
    cx = 0.0
    for top_net, bottom_net in (("out_p", "d_n"), ("out_n", "d_p")):
        y0 = cap_top - cap_l - 0.6
        cmim(block, cx, y0, cap_w, cap_l)
        # top plate: TopMetal1 out to a TopVia1 landing off the plate
        box(block, METAL[6], cx + 4.0, y0 + cap_l - 3.0, cx + 7.0, cap_top + 3.4)
        box(block, METAL[5], cx + 4.5, cap_top + 1.5, cx + 6.5, cap_top + 3.0)
        cuts(block, VIA[5], cx + 4.6, cap_top + 1.6, cx + 6.4, cap_top + 2.9, 0.42, 0.42)
        stack(block, cx + 5.5, cap_top + 2.25, 3, 5, width=2.0, height=1.5)
        cap_pins.append(Pin(cx + 5.5, cap_top + 3.0, top_net, metal=3, width=0.4))
        # bottom plate
        stack(block, cx + 20.0, cap_top + 0.3, 3, 5, width=2.0, height=0.9)
        box(block, METAL[5], cx + 19.0, y0 + cap_l, cx + 21.0, cap_top + 0.75)
        cap_pins.append(Pin(cx + 20.0, cap_top + 0.75, bottom_net, metal=3, width=0.4))
        cx += cap_w + 10.0

    # The block is turned by 90 degrees, so its lower channel runs upright and its x is the cell's y.
    # Each net that leaves for the lattice reaches down to its own track of the lattice's channel, the
    # nearest track taking the rightmost line, so that no two lines cross on Metal2.
    lattice_nets = ["lp2", "ln2"] + exits[::-1]
    lattice_edge = -0.33
    track_y = {net: lattice_edge - (0.5 + TRACK / 2 + k * TRACK_PITCH) for k, net in enumerate(lattice_nets)}
    spine = {"d_p": -0.8, "d_n": -1.4}
    reach = {net: track_y[net] - TRACK / 2 for net in exits}
    upper_nets = sorted({p.net for p in upper}, key=chain.index)
    top_rows = channel(block, upper, length + 0.33, True, upper_nets, spine)
    bottom_rows = channel(block, lower + cap_pins, -0.33, False, lower_nets, spine, reach=reach)
    spines(block, spine, [top_rows, bottom_rows])
    found = tap(block, -2.5, 2.0, 0.78, 3.0, "vss")           # the resistor bodies' substrate tie
    vss = channel(block, [found], 2.0, False, ["vss"])

    (_, low), (_, high) = block.bounding_box()
    turn = high + 1.0
    cell.add(gdstk.Reference(block, (turn, 0.0), rotation=math.pi / 2))
    for net in ("in_p", "in_n"):
        label(cell, 2, net, turn - top_rows[net], LEFT[(block.name, net, snap(top_rows[net]))] + 0.15)
    label(cell, 2, "vss", turn - vss["vss"], found.x)

    # lattice, p n n p p n n p
    lat_width, lat_length = LATTICE_RES
    x = turn - low + 3.0
    lattice_up, lattice_down = [], []
    sides = {"p": ["d_p", "lp1", "lp2", "lp3", "out_p"], "n": ["d_n", "ln1", "ln2", "ln3", "out_n"]}
    for k in range(LATTICE_RES_COUNT):
        for side in ("pn" if k % 2 == 0 else "np"):
            first, second = sides[side][k], sides[side][k + 1]
            bottom, top = (first, second) if k % 2 == 0 else (second, first)
            found = rsil(cell, x, 0.0, lat_width, lat_length, bottom, top)
            lattice_down.append(found[0])
            lattice_up.append(found[1])
            x += lat_width + 1.5
    lines = {net: turn - bottom_rows[net] - TRACK / 2 for net in exits}
    rows = channel(cell, lattice_down, lattice_edge, False, lattice_nets, reach=lines)
    channel(cell, lattice_up, lat_length + 0.33, True, ["lp1", "ln1", "lp3", "ln3"])
    for net in ("out_p", "out_n"):
        label(cell, 2, net, lines[net] + 0.3, rows[net])
    return cell


def bank_plan():
    """Kind of each position of the inner array: "dummy", "fixed" or a bit number. Positions pair up
    through the centre, and the pairs take their kinds along a serpentine walk of one half, bit 5 at every
    second step, bit 4 at every fourth and so on, so that each bit is spread over the array."""
    size = BANK_ARRAY
    middle = size // 2 - 1
    special = [(middle, middle), (0, 0), (0, size - 1)]    # bit 0 at the centre, spare pairs in corners
    walk = []
    for row in range(size // 2):
        columns = range(size) if row % 2 == 0 else range(size - 1, -1, -1)
        walk += [(row, column) for column in columns if (row, column) not in special]
    kinds = []
    for count in range(1, 2 ** (BANK_BITS - 1)):
        kinds.append(BANK_BITS - 1 - ((count & -count).bit_length() - 1))
        if count % 2 == 0 or count == 2 ** (BANK_BITS - 1) - 1:
            kinds.append("fixed")
    assert len(kinds) == len(walk) and kinds.count("fixed") * 2 == BANK_FIXED_UNITS
    plan = {}
    for (row, column), kind in zip(walk, kinds):
        plan[(row, column)] = plan[(size - 1 - row, size - 1 - column)] = kind
    for index, (row, column) in enumerate(special):
        plan[(row, column)] = 0 if index == 0 else "dummy"
        plan[(size - 1 - row, size - 1 - column)] = "dummy"
    return plan


def cap_bank():
    cell = gdstk.Cell("cap_bank")
    plan = bank_plan()
    size = BANK_ARRAY + 2
    gap = BANK_PITCH - BANK_BIT_CAP[0]
    nets = ["vss"] + [f"bot{k}" for k in range(BANK_BITS)]

    def place(row, column):
        """Lower left and size of the MIM at a position; the ring's dummies are narrow strips."""
        w = BANK_RING if column in (0, size - 1) else BANK_BIT_CAP[0]
        l = BANK_RING if row in (0, size - 1) else BANK_BIT_CAP[1]
        x0 = 0.0 if column == 0 else BANK_RING + gap + (column - 1) * BANK_PITCH
        top = 0.0 if row == 0 else -(BANK_RING + gap + (row - 1) * BANK_PITCH)
        return x0, top - l, w, l

    # One Metal3 column line a net under each array column. A line passes under the bottom plates of other
    # nets' units, and Metal3 couples to them at about half the rate of Metal4, which raises C(63)/C(0).
    line_x = {net: 6.0 + 7.0 * i for i, net in enumerate(nets)}
    line_width = 1.0
    drops, tops = [], []
    for column in range(size):
        deepest = {}
        for row in range(size):
            x0, y0, w, l = place(row, column)
            inner = 0 < row < size - 1 and 0 < column < size - 1
            kind = plan[(row - 1, column - 1)] if inner else "dummy"
            net = "vss" if kind in ("dummy", "fixed") else f"bot{kind}"
            deepest[net] = y0 + l - 13.0
            if kind == "fixed":
                w, l = BANK_FIXED_CAP
            cmim(cell, x0, y0, w, l)
            lx = x0 + line_x[net]
            for metal in (3, 4):
                box(cell, METAL[metal], lx - line_width / 2, y0 + l - 12.2, lx + line_width / 2, y0 + l - 1.8)
                cuts(cell, VIA[metal], lx - line_width / 2 + 0.1, y0 + l - 12.0, lx + line_width / 2 - 0.1,
                     y0 + l - 2.0, 0.19, 0.5)
            if kind == "dummy":
                # top plate to the bottom plate beside it, so the dummy is shorted to vss
                box(cell, METAL[5], x0 + w, y0 - 0.6, x0 + w + 2.4, y0 + l + 0.6)
                box(cell, METAL[6], x0 + w - 1.0, y0 + 1.5, x0 + w + 2.3, y0 + l - 1.5)
                cuts(cell, VIA[5], x0 + w + 1.2, y0 + 2.2, x0 + w + 1.62, y0 + l - 2.2, 0.42, 0.42)
            else:
                tops.append((row, column))
        # each column line ends at the last unit that it serves, to keep the bottom plates' load low
        x0 = place(0, column)[0]
        for net, bottom in deepest.items():
            lx = x0 + line_x[net]
            box(cell, METAL[3], lx - line_width / 2, bottom, lx + line_width / 2, 0.0)
            drops.append(Pin(lx, 0.0, net, metal=3, width=line_width))

    # top plates joined across every gap between two active units
    active = set(tops)
    for row, column in active:
        x0, y0, _, _ = place(row, column)
        if (row, column + 1) in active:
            box(cell, METAL[6], x0 + 30.0, y0 + 20.0, x0 + BANK_PITCH + 30.0, y0 + 40.0)
        if (row + 1, column) in active:
            box(cell, METAL[6], x0 + 51.0, y0 - BANK_PITCH + 30.0, x0 + 60.0, y0 + 30.0)
    x0, y0, _, _ = place(*min(active))
    label(cell, 6, "top", x0 + 30.0, y0 + 30.0)

    spine = {net: -3.0 - 1.0 * i for i, net in enumerate(
        nets + [f"g{k}" for k in range(BANK_BITS)] + [f"nb{k}" for k in range(BANK_BITS)]
        + [f"b{k}" for k in range(BANK_BITS)])}
    drop_rows = channel(cell, drops, 0.0, True, nets, spine, track=1.0, pitch=1.5)
    edge = max(drop_rows.values()) + 0.5

    # switches and receivers' nmos in one row, gates up
    switch_nets = nets + [f"nb{k}" for k in range(BANK_BITS)] + [f"g{k}" for k in range(BANK_BITS)]
    row_y = edge + 0.5 + len(switch_nets) * TRACK_PITCH + 1.0
    x, lower, upper = 0.0, [], []
    lower.append(tap(cell, x, row_y, 0.78, BANK_SWITCH_FINGER, "vss"))
    x += 2.0
    for k in range(BANK_BITS - 1, -1, -1):
        fingers = 2 ** k
        diffusions = [("vss" if i % 2 == 0 else f"bot{k}") for i in range(fingers + 1)]
        found, length = mos(cell, x, row_y, BANK_SWITCH_FINGER, fingers, diffusions, f"g{k}")
        lower += [p for p in found if p.net != f"g{k}"]
        upper += [p for p in found if p.net == f"g{k}"]
        x += length + 1.0
        if k >= 3:
            lower.append(tap(cell, x, row_y, 0.78, BANK_SWITCH_FINGER, "vss"))
            x += 1.8
    for k in range(BANK_BITS - 1, -1, -1):
        for name, gate, out in (("inverter", f"b{k}", f"nb{k}"), ("buffer", f"nb{k}", f"g{k}")):
            found, length = mos(cell, x, row_y, RECEIVER[name][1], 1, ["vss", out], gate)
            lower += [p for p in found if p.net != gate]
            upper += [p for p in found if p.net == gate]
            x += length + 0.8
    lower.append(tap(cell, x, row_y, 0.78, BANK_SWITCH_FINGER, "vss"))
    source_rows = channel(cell, lower, row_y, False, switch_nets, spine)
    gate_nets = ([f"g{k}" for k in range(BANK_BITS)] + [f"b{k}" for k in range(BANK_BITS)]
                 + [f"nb{k}" for k in range(BANK_BITS)])
    gate_rows = channel(cell, upper, row_y + BANK_SWITCH_FINGER + 0.46, True, gate_nets, spine)

    # receivers' pmos, gates down, in one well
    pgate_nets = [f"b{k}" for k in range(BANK_BITS)] + [f"nb{k}" for k in range(BANK_BITS)]
    pmos_y = max(gate_rows.values()) + 1.2 + 0.5 + TRACK / 2 + (len(pgate_nets) - 1) * TRACK_PITCH + 0.46
    x, lower, upper = 2.0, [], []
    well_left = x - 1.5
    upper.append(tap(cell, x, pmos_y, 1.0, 1.0, "vdd_lo", well=True, pin_up=True))
    x += 2.5
    for k in range(BANK_BITS - 1, -1, -1):
        for name, gate, out in (("inverter", f"b{k}", f"nb{k}"), ("buffer", f"nb{k}", f"g{k}")):
            found, length = mos(cell, x, pmos_y, RECEIVER[name][0], 1, ["vdd_lo", out], gate, gate_up=False,
                                pmos=True)
            lower += [p for p in found if p.net == gate]
            upper += [p for p in found if p.net != gate]
            x += length + 1.0
    upper.append(tap(cell, x + 0.5, pmos_y, 1.0, 1.0, "vdd_lo", well=True, pin_up=True))
    tallest = max(pmos_width for pmos_width, _ in RECEIVER.values())
    box(cell, NWELL, well_left, pmos_y - 1.2, x + 2.0, pmos_y + tallest + 0.4)
    pgate_rows = channel(cell, lower, pmos_y - 0.46, False, pgate_nets, spine)
    drain_rows = channel(cell, upper, pmos_y + tallest, True, [f"nb{k}" for k in range(BANK_BITS)]
                         + [f"g{k}" for k in range(BANK_BITS)] + ["vdd_lo"], spine)
    spines(cell, spine, [drop_rows, source_rows, gate_rows, pgate_rows, drain_rows])
    ports(cell, gate_rows, [f"b{k}" for k in range(BANK_BITS)])
    ports(cell, source_rows, ["vss"])
    ports(cell, drain_rows, ["vdd_lo"])
    return cell


CELLS = {"mixer_core": mixer_core, "replica": replica, "attenuator": attenuator, "cap_bank": cap_bank}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    options = parser.parse_args()
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in options.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = CELLS[name]()
        library.add(top, *top.dependencies(True))
        library.write_gds(folder / f"{name}.gds")


if __name__ == "__main__":
    main()
