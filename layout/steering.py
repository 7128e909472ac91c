import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import diode, guard_ring, mim, mos, pin, rect, resistor, snap, tap, via  # noqa: E402

MIRROR_L = 2.0
UNIT_PITCH = 2 * (MIRROR_L + 0.38)
UNIT_WIDTH = UNIT_PITCH + 0.30
CHANNEL = 4.0
TRACK = 0.3
TRACK_PITCH = 0.7
COLUMN_PITCH = 1.0


# wiring pieces

def via1_column(cell, x_middle, y0, y1):
    """Via1 column on a 0.16 um source or drain stripe, each cut on a Metal1 pad."""
    size, space = 0.19, 0.29
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for row in range(rows):
        low = snap(bottom + row * (size + space))
        rect(cell, "via1", x_middle - 0.095, low, x_middle + 0.095, low + size)
        rect(cell, "metal1", x_middle - 0.105, low - 0.05, x_middle + 0.105, low + size + 0.05)


def plate(cell, stripes, y0, y1):
    """Via1 on each stripe between y0 and y1 and a Metal2 plate across them."""
    for left, right in stripes:
        via1_column(cell, (left + right) / 2, y0, y1)
    return rect(cell, "metal2", stripes[0][0] - 0.05, y0, stripes[-1][1] + 0.05, y1)


def gate_pad(cell, device, top_metal):
    """Via stack on the middle of a gate bar above the active, from Metal1 up to top_metal."""
    left, low, right, _ = device.gate
    middle = (left + right) / 2
    box = (middle - 0.2, low, middle + 0.2, low + 0.4)
    rect(cell, "metal1", *box)
    return via(cell, "metal1", top_metal, *box)


def own_well(cell, x0, y0, x1, y1):
    """n-well around an active box with a tie ring; returns the ring's outer box."""
    outer = (x0 - 1.6, y0 - 1.6, x1 + 1.6, y1 + 2.1)
    guard_ring(cell, "n", *outer)
    rect(cell, "nwell", outer[0] - 0.62, outer[1] - 0.62, outer[2] + 0.62, outer[3] + 0.62)
    return outer


def ring_to_plate(cell, outer, y0, y1):
    """Via1 from both sides of a tie ring to a Metal2 plate drawn across it."""
    for x0 in (outer[0], outer[2] - 0.6):
        rect(cell, "metal2", x0, y0, x0 + 0.6, y1)
        via1_column(cell, x0 + 0.3, y0, y1)


# common-centroid mirror

def mirror_array(cell, x, y, pattern, finger, rows, buses):
    """PMOS mirror of two-finger units with a dummy at each end.

    pattern names the device of each unit, left to right, and a second row repeats it below a
    channel centred on y (a single row sits above it). buses gives each device its Metal3 bus
    in the channel as (bottom, top) against y. Sources and dummies go to a Metal1 vdd bar in
    the channel, and the gates to a Metal2 bar on each row's outer side.
    """
    units = "-" + pattern + "-"
    width = (len(units) - 1) * UNIT_PITCH + UNIT_WIDTH
    bottoms = [y + CHANNEL / 2] + ([y - CHANNEL / 2 - finger] if rows == 2 else [])
    gate_bars = []
    for row, bottom in enumerate(bottoms):
        side = "top" if row == 0 else "bottom"
        top = bottom + finger
        placed = [mos(cell, "pmosHV", 2 * finger, MIRROR_L, 2, x + k * UNIT_PITCH, bottom, gate=side)
                  for k in range(len(units))]
        bar = (top + 0.20, top + 0.46) if side == "top" else (bottom - 0.46, bottom - 0.20)
        reach = (min(bar[0], top - 0.5), bar[1]) if side == "top" else (bar[0], max(bar[1], bottom + 0.5))

        # dummy gates to their outer stripe
        left, _ = placed[0].stripes[0]
        rect(cell, "metal1", left, reach[0], left + 0.45, reach[1])
        _, right = placed[-1].stripes[-1]
        rect(cell, "metal1", right - 0.45, reach[0], right, reach[1])

        # one gate bar over the real units
        first, last = placed[1].fingers[0][0], placed[-2].fingers[-1][1]
        rect(cell, "gatpoly", first, bar[0] - 0.02, last, bar[1] + 0.02)
        rect(cell, "metal1", first, bar[0], last, bar[1])
        gate_bars.append(rect(cell, "metal2", x - 1.6, bar[0], x + width + 1.6, bar[1]))
        left = first + 0.2
        while left + 0.19 <= last - 0.05:
            rect(cell, "via1", left, bar[0] + 0.035, left + 0.19, bar[0] + 0.225)
            left += 0.48

        # sources and dummy drains into the channel
        edge = bottom if row == 0 else top
        for k, device in enumerate(placed):
            for left, right in (device.stripes if units[k] == "-" else device.sources):
                rect(cell, "metal1", left, min(edge, y - 0.5), right, max(edge, y + 0.5))

        # drains on Metal2 down to their bus
        for k, device in enumerate(placed):
            if units[k] == "-":
                continue
            left, right = device.drains[0]
            middle = (left + right) / 2
            via1_column(cell, middle, bottom + 0.3, top - 0.3)
            low, high = buses[units[k]]
            if row == 0:
                end = y + low if rows == 1 else y - CHANNEL / 2
                rect(cell, "metal2", middle - 0.15, end, middle + 0.15, top - 0.1)
                via(cell, "metal2", "metal3", middle - 0.15, y + low, middle + 0.15, y + high)
            else:
                rect(cell, "metal2", middle - 0.15, bottom + 0.1, middle + 0.15, y + CHANNEL / 2)

    # vdd bar over a well tie, and the device buses
    rect(cell, "metal1", x - 3.5, y - 0.5, x + width + 3.5, y + 0.5)
    tap(cell, "n", x - 1.0, y - 0.4, x + width + 1.0, y + 0.4)
    bus_boxes = {name: rect(cell, "metal3", x - 3.5, y + low, x + width + 3.5, y + high)
                 for name, (low, high) in buses.items()}

    # gate bars joined down both sides
    sides = []
    for left in (x - 1.6, x + width + 1.2):
        sides.append(rect(cell, "metal2", left, gate_bars[-1][1], left + 0.4, gate_bars[0][3]))

    # well and its ring
    low = min(bottoms[-1], y - CHANNEL / 2) - 1.5
    high = bottoms[0] + finger + 1.5
    outer = (x - 3.8, low - 0.6, x + width + 3.8, high + 0.6)
    guard_ring(cell, "n", *outer)
    rect(cell, "nwell", outer[0] - 0.62, outer[1] - 0.62, outer[2] + 0.62, outer[3] + 0.62)
    return {"ring": outer, "gates": gate_bars, "sides": sides, "buses": bus_boxes, "width": width}


# switch drivers, inverters and bias devices in a pmos and an nmos row

# name: row, w, l, ng, drain, gate, source
DRIVERS = [
    ("casc_hold", "p", 16, 4, 1, "casc", "pref", "vdd"),
    ("rail_hold", "p", 32, 4, 2, "rail", "pref", "vdd"),
    ("casc_clamp", "p", 20, 0.45, 1, "vss", "clamp_gate", "casc"),
    ("rail_clamp", "p", 40, 0.45, 2, "vss", "clamp_gate", "rail"),
    ("clamp_ref", "p", 20, 0.45, 1, "clamp_gate", "clamp_gate", "clamp_mid"),
    ("one_p", "p", 16, 0.45, 1, "one", "sel_one_b", "vdd"),
    ("one_n", "n", 8, 0.45, 1, "one", "sel_one_b", "vss"),
    ("zero_p", "p", 16, 0.45, 1, "zero", "sel_zero_b", "vdd"),
    ("zero_n", "n", 8, 0.45, 1, "zero", "sel_zero_b", "vss"),
    ("up_pd1", "p", 8, 0.45, 1, "gate_pd1", "one", "vdd"),
    ("clamp_pd1", "p", 8, 0.45, 1, "low_pd1", "clamp_gate", "gate_pd1"),
    ("down_pd1", "n", 20, 0.45, 1, "low_pd1", "one", "vss"),
    ("keep_pd1", "n", 8, 0.45, 1, "gate_pd1", "one", "rail"),
    ("up_dump1", "p", 8, 0.45, 1, "gate_dump1", "zero", "vdd"),
    ("clamp_dump1", "p", 8, 0.45, 1, "low_dump1", "clamp_gate", "gate_dump1"),
    ("down_dump1", "n", 20, 0.45, 1, "low_dump1", "zero", "vss"),
    ("keep_dump1", "n", 8, 0.45, 1, "gate_dump1", "zero", "rail"),
    ("up_pd0", "p", 1, 0.45, 1, "gate_pd0", "zero", "vdd"),
    ("clamp_pd0", "p", 1, 0.45, 1, "low_pd0", "clamp_gate", "gate_pd0"),
    ("down_pd0", "n", 2, 0.45, 1, "low_pd0", "zero", "vss"),
    ("keep_pd0", "n", 2, 0.45, 1, "gate_pd0", "zero", "rail"),
    ("up_dump0", "p", 1, 0.45, 1, "gate_dump0", "one", "vdd"),
    ("clamp_dump0", "p", 1, 0.45, 1, "low_dump0", "clamp_gate", "gate_dump0"),
    ("down_dump0", "n", 2, 0.45, 1, "low_dump0", "one", "vss"),
    ("keep_dump0", "n", 2, 0.45, 1, "gate_dump0", "one", "rail"),
    ("up_win", "p", 1, 0.45, 1, "gate_win", "tmode", "vdd"),
    ("clamp_win", "p", 1, 0.45, 1, "low_win", "clamp_gate", "gate_win"),
    ("down_win", "n", 2, 0.45, 1, "low_win", "tmode", "vss"),
    ("keep_win", "n", 2, 0.45, 1, "gate_win", "tmode", "rail"),
]

# tracks of each channel, bottom up, and the spine columns, from the area's edge outward
CHANNELS = {
    "low": ["vss", "rail", "one", "zero", "low_pd1", "gate_pd1", "low_dump1", "gate_dump1",
            "low_pd0", "gate_pd0", "low_dump0", "gate_dump0", "low_win", "gate_win"],
    "n_gate": ["one", "zero", "sel_one_b", "sel_zero_b", "tmode"],
    "p_terminal": ["vdd", "vss", "casc", "rail", "clamp_mid", "clamp_gate", "one", "zero",
                   "gate_pd1", "low_pd1", "gate_dump1", "low_dump1", "gate_pd0", "low_pd0",
                   "gate_dump0", "low_dump0", "gate_win", "low_win"],
    "high": ["pref", "clamp_gate", "sel_one_b", "sel_zero_b", "one", "zero", "tmode"],
}
LEFT_SPINE = ["vdd", "casc", "clamp_gate", "pref", "sel_one_b", "sel_zero_b", "tmode"]
RIGHT_SPINE = ["vss", "rail", "one", "zero", "gate_pd1", "low_pd1", "gate_dump1", "low_dump1",
               "gate_pd0", "low_pd0", "gate_dump0", "low_dump0", "gate_win", "low_win", "clamp_mid"]
ROW_HEIGHT = 20.0


def driver_rows(cell, x, y):
    """Driver devices in a pmos and an nmos row between channels of Metal3 tracks.

    Source and drain stripes drop on Metal2 to the channel below their row and gates rise to
    the channel above, so each stub crosses only tracks. The nmos gates and the pmos stripes
    have channels of their own, which lets both rows use the same width. The tracks end on
    Metal4 spine columns at both sides. Returns the spine columns by net and the area's box.
    """
    low_y = y
    n_row = low_y + len(CHANNELS["low"]) * TRACK_PITCH + 2.0
    n_gate_y = n_row + ROW_HEIGHT + 2.4
    p_terminal_y = n_gate_y + len(CHANNELS["n_gate"]) * TRACK_PITCH + 0.4
    p_row = p_terminal_y + len(CHANNELS["p_terminal"]) * TRACK_PITCH + 2.0
    high_y = p_row + ROW_HEIGHT + 2.4
    top = high_y + len(CHANNELS["high"]) * TRACK_PITCH
    bases = {"low": low_y, "n_gate": n_gate_y, "p_terminal": p_terminal_y, "high": high_y}
    tracks = {channel: {net: bases[channel] + k * TRACK_PITCH for k, net in enumerate(nets)}
              for channel, nets in CHANNELS.items()}
    stubs = []

    # devices left to right in each row
    start = x + len(LEFT_SPINE) * COLUMN_PITCH + 2.0
    slots = {"p": start, "n": start}
    for name, row, w, length, ng, drain, gate, source in DRIVERS:
        bottom = p_row if row == "p" else n_row
        device = mos(cell, "pmosHV" if row == "p" else "nmosHV", w, length, ng, slots[row], bottom)
        below, above = ("p_terminal", "high") if row == "p" else ("low", "n_gate")
        height = w / ng
        for k, (left, right) in enumerate(device.stripes):
            middle = (left + right) / 2
            via1_column(cell, middle, bottom + 0.2, bottom + min(height - 0.2, 2.0))
            stubs.append((below, drain if k % 2 else source, middle, bottom + min(height - 0.2, 2.0) + 0.05))
        pad = gate_pad(cell, device, "metal2")
        stubs.append((above, gate, (pad[0] + pad[2]) / 2, pad[1]))
        slots[row] = device.x1 + 2.0
    right_edge = max(slots.values())

    # stubs to their tracks
    spans = {}
    for channel, net, middle, start in stubs:
        level = tracks[channel][net]
        rect(cell, "metal2", middle - 0.15, min(start, level), middle + 0.15, max(start, level + TRACK))
        via(cell, "metal2", "metal3", middle - 0.15, level, middle + 0.15, level + TRACK)
        span = spans.setdefault((channel, net), [middle, middle])
        span[0], span[1] = min(span[0], middle), max(span[1], middle)

    # spine columns and the tracks out to them
    columns = {}
    for k, net in enumerate(LEFT_SPINE):
        left = x + (len(LEFT_SPINE) - 1 - k) * COLUMN_PITCH
        columns[net] = (left, left + 0.4)
    for k, net in enumerate(RIGHT_SPINE):
        left = right_edge + k * COLUMN_PITCH
        columns[net] = (left, left + 0.4)
    for (channel, net), (first, last) in spans.items():
        level = tracks[channel][net]
        left, right = columns[net]
        rect(cell, "metal3", min(first - 0.15, left), level, max(last + 0.15, right), level + TRACK)
        via(cell, "metal3", "metal4", left, level, right, level + TRACK)
    for left, right in columns.values():
        rect(cell, "metal4", left, low_y, right, top)

    # well ties, above and below each row
    first, last = x + len(LEFT_SPINE) * COLUMN_PITCH + 1.0, right_edge - 1.0
    n_ties = [tap(cell, "n", first, p_row - 1.6, last, p_row - 1.0),
              tap(cell, "n", first, p_row + ROW_HEIGHT + 1.0, last, p_row + ROW_HEIGHT + 1.6)]
    p_ties = [tap(cell, "p", first, n_row - 1.6, last, n_row - 1.0),
              tap(cell, "p", first, n_row + ROW_HEIGHT + 1.0, last, n_row + ROW_HEIGHT + 1.6)]
    rect(cell, "nwell", first - 0.62, p_row - 2.22, last + 0.62, p_row + ROW_HEIGHT + 2.22)
    for bottom in (n_row, p_row):
        rect(cell, "thickgateox", first - 0.7, bottom - 2.3, last + 0.7, bottom + ROW_HEIGHT + 2.3)
    for ties, net, channel in ((n_ties, "vdd", "p_terminal"), (p_ties, "vss", "low")):
        for end in (first + 0.1, last - 0.7):
            rect(cell, "metal2", end, ties[0][1], end + 0.6, ties[1][3])
            for tie in ties:
                via1_column(cell, end + 0.3, tie[1] + 0.05, tie[3] - 0.05)
            level = tracks[channel][net]
            rect(cell, "metal2", end, level, end + 0.6, ties[0][3])
            via(cell, "metal2", "metal3", end, level, end + 0.6, level + TRACK)
            left, right = columns[net]
            rect(cell, "metal3", min(left, end), level, max(right, end + 0.6), level + TRACK)
    return {"columns": columns, "box": (x, low_y, columns[RIGHT_SPINE[-1]][1], top), "tracks": tracks}


# steering

def draw_steering(library):
    cell = gdstk.Cell("steering")

    # iset1 mirror: xin1 (a) and xout1 (b) of 32 fingers, xwin (c) of 8
    half = "ABABCABAB"
    iset1 = mirror_array(cell, 0, 0, half + half[::-1], 19.22, 2,
                         {"A": (0.6, 1.4), "C": (-0.3, 0.3), "B": (-1.4, -0.6)})
    right1 = iset1["ring"][2]

    # input cascode, left of the mirror, in a well on top_in1
    inc1 = mos(cell, "pmosHV", 190, 0.45, 10, -17.6, -9.5)
    inc1_ring = own_well(cell, inc1.x0, inc1.y0, inc1.x1, inc1.y1)
    plate(cell, inc1.sources, 0.5, 1.5)
    rect(cell, "metal2", inc1_ring[0], 0.5, inc1_ring[2], 1.5)
    ring_to_plate(cell, inc1_ring, 0.5, 1.5)
    rect(cell, "metal3", inc1.x0, 0.6, iset1["buses"]["A"][0] + 0.5, 1.4)
    via(cell, "metal2", "metal3", inc1.x0 + 0.2, 0.6, inc1.x1 - 0.2, 1.4)
    inc1_drain = plate(cell, inc1.drains, -1.6, -0.6)
    rect(cell, "metal2", inc1_drain[0], -1.6, iset1["sides"][0][2], -0.6)

    # output switches, right of the mirror, in one well on top1
    pd1 = mos(cell, "pmosHV", 190, 0.45, 10, right1 + 4.7, -9.5)
    dump1 = mos(cell, "pmosHV", 190, 0.45, 10, pd1.x0 + 8.3, -9.5)
    pair1_ring = own_well(cell, pd1.x0, pd1.y0, dump1.x1, dump1.y1)
    plate(cell, pd1.sources + dump1.sources[1:], -1.6, -0.6)
    rect(cell, "metal2", pair1_ring[0], -1.6, pair1_ring[2], -0.6)
    ring_to_plate(cell, pair1_ring, -1.6, -0.6)
    rect(cell, "metal3", iset1["buses"]["B"][2] - 0.5, -1.4, pd1.x1, -0.6)
    via(cell, "metal2", "metal3", pd1.x0 + 0.2, -1.4, dump1.x1 - 0.2, -0.6)
    pd1_plate = plate(cell, pd1.drains, 0.6, 1.6)
    dump1_plate = plate(cell, dump1.drains, 0.6, 1.6)

    # window cascode on topw, right of the switches
    winc = mos(cell, "pmosHV", 47.5, 0.45, 5, pair1_ring[2] + 5.0, -4.75)
    winc_ring = own_well(cell, winc.x0, winc.y0, winc.x1, winc.y1)
    plate(cell, winc.sources, -0.3, 0.3)
    rect(cell, "metal2", winc_ring[0], -0.3, winc_ring[2], 0.3)
    ring_to_plate(cell, winc_ring, -0.3, 0.3)
    rect(cell, "metal3", iset1["buses"]["C"][2] - 0.5, -0.3, winc.x1, 0.3)
    via(cell, "metal2", "metal3", winc.x0 + 0.2, -0.3, winc.x1 - 0.2, 0.3)
    iwin_plate = plate(cell, winc.drains, 1.0, 2.0)

    # iset0 mirror: xin0 (a) and xout0 (b) of 4 fingers
    y0 = -45.0
    x0 = snap(iset1["width"] / 2 - (5 * UNIT_PITCH + UNIT_WIDTH) / 2)
    iset0 = mirror_array(cell, x0, y0, "ABBA", 14.25, 1, {"A": (0.6, 1.4), "B": (-1.4, -0.6)})

    # its cascode and switches, as on the iset1 side
    inc0 = mos(cell, "pmosHV", 17.5, 0.45, 1, iset0["ring"][0] - 4.7 - 1.13, y0 - 8.75)
    inc0_ring = own_well(cell, inc0.x0, inc0.y0, inc0.x1, inc0.y1)
    plate(cell, inc0.sources, y0 + 0.5, y0 + 1.5)
    rect(cell, "metal2", inc0_ring[0], y0 + 0.5, inc0_ring[2], y0 + 1.5)
    ring_to_plate(cell, inc0_ring, y0 + 0.5, y0 + 1.5)
    rect(cell, "metal3", inc0.x0, y0 + 0.6, iset0["buses"]["A"][0] + 0.5, y0 + 1.4)
    via(cell, "metal2", "metal3", inc0.x0 - 0.3, y0 + 0.6, inc0_ring[2] - 0.7, y0 + 1.4)
    inc0_drain = plate(cell, inc0.drains, y0 - 1.6, y0 - 0.6)
    rect(cell, "metal2", inc0_drain[0], y0 - 1.6, iset0["sides"][0][2], y0 - 0.6)
    rect(cell, "metal2", iset0["sides"][0][0], y0 - 1.6, iset0["sides"][0][2], iset0["gates"][0][3])

    pd0 = mos(cell, "pmosHV", 17.5, 0.45, 1, iset0["ring"][2] + 4.7, y0 - 8.75)
    dump0 = mos(cell, "pmosHV", 17.5, 0.45, 1, pd0.x0 + 0.83, y0 - 8.75)
    pair0_ring = own_well(cell, pd0.x0, pd0.y0, dump0.x1, dump0.y1)
    plate(cell, [pd0.stripes[1]], y0 - 1.6, y0 - 0.6)
    rect(cell, "metal2", pair0_ring[0], y0 - 1.6, pair0_ring[2], y0 - 0.6)
    ring_to_plate(cell, pair0_ring, y0 - 1.6, y0 - 0.6)
    rect(cell, "metal3", iset0["buses"]["B"][2] - 0.5, y0 - 1.4, pd0.x1, y0 - 0.6)
    via(cell, "metal2", "metal3", pd0.x0 + 0.4, y0 - 1.4, pd0.x1 + 0.2, y0 - 0.6)
    pd0_plate = plate(cell, [pd0.stripes[0]], y0 + 0.6, y0 + 1.6)
    dump0_plate = plate(cell, [dump0.stripes[1]], y0 + 0.6, y0 + 1.6)

    # drivers and bias above the iset1 mirror
    drivers = driver_rows(cell, -30.6, iset1["ring"][3] + 6.0)
    columns = drivers["columns"]
    area = drivers["box"]

    def column(net, low, high=None):
        left, right = columns[net]
        return rect(cell, "metal4", left, low, right, area[1] if high is None else high)

    # switch gates from the right spine, one metal3 track each below the driver area
    gate_drops = [("gate_pd0", pd0), ("gate_dump0", dump0), ("gate_pd1", pd1), ("gate_dump1", dump1),
                  ("gate_win", winc)]
    for k, (net, device) in enumerate(gate_drops):
        level = area[1] - 1.2 - k * TRACK_PITCH
        pad = gate_pad(cell, device, "metal4")
        middle = (pad[0] + pad[2]) / 2
        left, right = columns[net]
        column(net, level)
        via(cell, "metal3", "metal4", left, level, right, level + TRACK)
        rect(cell, "metal3", min(middle - 0.2, left), level, max(middle + 0.2, right), level + TRACK)
        via(cell, "metal3", "metal4", middle - 0.2, level, middle + 0.2, level + TRACK)
        rect(cell, "metal4", middle - 0.2, pad[1], middle + 0.2, level + TRACK)

    # input cascode gates from casc on the left spine
    for device in (inc1, inc0):
        pad = gate_pad(cell, device, "metal3")
        rect(cell, "metal3", columns["casc"][0], pad[1], pad[2], pad[3])
        via(cell, "metal3", "metal4", columns["casc"][0], pad[1], columns["casc"][1], pad[3])
    column("casc", inc0.y1)

    # clamp gate chain: the 444 um drop as eight series units, then the replica in a well on clamp_top
    chain_x = columns[RIGHT_SPINE[-1]][1] + 4.0
    units = [resistor(cell, "rppd", 0.5, 55.5, chain_x + 2.0 * k, area[1] + 1.0) for k in range(8)]
    for k in range(7):
        end = 1 if k % 2 == 0 else 0
        first, second = units[k].heads[end], units[k + 1].heads[end]
        rect(cell, "metal1", first[0], first[1], second[2], first[3])
    clamp_top = units[-1].heads[0]
    replica = mos(cell, "pmosHV", 0.475, 0.45, 1, clamp_top[2] + 3.6, clamp_top[1] + 1.6)
    replica_ring = own_well(cell, replica.x0, replica.y0, replica.x1, replica.y1)
    rect(cell, "metal1", clamp_top[0], clamp_top[1], replica_ring[0] + 0.6, clamp_top[3])
    rect(cell, "metal1", replica_ring[0] + 0.6, replica.y0, replica.stripes[0][1], replica.y0 + 0.3)
    diode(cell, replica, [replica.stripes[1]])
    mid_pad = gate_pad(cell, replica, "metal3")
    rect(cell, "metal3", mid_pad[0], mid_pad[1], columns["clamp_mid"][1], mid_pad[3])
    via(cell, "metal3", "metal4", columns["clamp_mid"][0], mid_pad[1], columns["clamp_mid"][1], mid_pad[3])
    column("clamp_mid", mid_pad[1])

    # vdd: the drop's top end, both mirror rings and the driver area
    ring1 = iset1["ring"]
    head = units[0].heads[0]
    rect(cell, "metal1", head[0], ring1[3] - 0.6, head[2], head[3])
    column("vdd", 19.5)
    rect(cell, "metal3", columns["vdd"][0], 19.5, ring1[0] + 0.6, 20.1)
    via(cell, "metal3", "metal4", columns["vdd"][0], 19.5, columns["vdd"][1], 20.1)
    via(cell, "metal1", "metal3", ring1[0], 19.5, ring1[0] + 0.6, 20.1)
    ring0 = iset0["ring"]
    rect(cell, "metal1", ring0[0] + 10.0, ring0[3] - 0.6, ring0[0] + 10.6, ring1[1] + 0.6)

    # vss: the dump drains and the cap bottoms from the right spine
    vss_left, vss_right = columns["vss"]
    vss_level = ring1[1] - 1.9  # 0.33 above top0_stack: Metal3 beside a line wider than 0.39 um keeps 0.24
    column("vss", vss_level)
    drop = pair0_ring[2] + 1.0
    rect(cell, "metal3", vss_left, vss_level, drop + 0.4, vss_level + 0.4)
    via(cell, "metal3", "metal4", vss_left, vss_level, vss_right, vss_level + 0.4)
    via(cell, "metal3", "metal4", drop, vss_level, drop + 0.4, vss_level + 0.4)
    rect(cell, "metal4", drop, y0 + 0.6, drop + 0.4, vss_level + 0.4)
    rect(cell, "metal2", dump0_plate[0], y0 + 0.6, drop + 0.4, y0 + 1.6)
    via(cell, "metal2", "metal4", drop, y0 + 0.6, drop + 0.4, y0 + 1.6)
    rect(cell, "metal3", dump1_plate[0], 0.6, dump1_plate[0] + 0.6, 3.2)
    via(cell, "metal2", "metal3", dump1_plate[0], 0.6, dump1_plate[0] + 0.6, 1.6)
    rect(cell, "metal3", vss_left, 2.4, dump1_plate[0] + 0.6, 3.2)
    via(cell, "metal3", "metal4", vss_left, 2.4, vss_right, 3.2)

    # pd: both pd switch drains
    pd_x = pd0.x0 - 1.0
    rect(cell, "metal3", pd_x, y0 + 0.6, pd0_plate[2], y0 + 1.6)
    rect(cell, "metal2", pd0_plate[2] - 0.5, y0 + 0.6, pd0_plate[2], y0 + 1.6)
    via(cell, "metal2", "metal3", pd0_plate[2] - 0.5, y0 + 0.6, pd0_plate[2], y0 + 1.6)
    via(cell, "metal3", "metal4", pd_x, y0 + 0.6, pd_x + 0.4, y0 + 1.6)
    pd_level = ring1[1] - 3.0
    rect(cell, "metal4", pd_x, y0 + 0.6, pd_x + 0.4, pd_level + 0.4)
    via(cell, "metal3", "metal4", pd_x, pd_level, pd_x + 0.4, pd_level + 0.4)
    pd1_x = pd1_plate[0] + 0.4
    rect(cell, "metal3", pd_x, pd_level, pd1_x + 0.4, pd_level + 0.4)
    via(cell, "metal3", "metal4", pd1_x, pd_level, pd1_x + 0.4, pd_level + 0.4)
    rect(cell, "metal4", pd1_x, pd_level, pd1_x + 0.4, 1.6)
    via(cell, "metal2", "metal4", pd1_x, 0.6, pd1_x + 0.4, 1.6)

    # filters over the mirrors and the driver area, top plates on topmetal1
    rail_cap = mim(cell, 58, 58, vss_left - 0.5 - 0.6 - 58, area[1] + 10.0)
    rect(cell, "metal5", rail_cap.bottom[2], rail_cap.bottom[1], vss_right, rail_cap.bottom[1] + 3.0)
    via(cell, "metal4", "metal5", vss_left, rail_cap.bottom[1], vss_right, rail_cap.bottom[1] + 3.0)
    rail_stack = via(cell, "metal4", "topmetal1", columns["rail"][0] - 0.65, area[3] + 1.0,
                     columns["rail"][1] + 0.65, area[3] + 2.7)
    column("rail", area[3], area[3] + 2.7)
    rect(cell, "topmetal1", rail_cap.top[2] - 3.0, rail_cap.top[3] - 3.0, rail_stack[2], rail_stack[3])
    rect(cell, "topmetal1", rail_cap.top[2] - 3.0, rail_cap.top[3] - 3.0, rail_cap.top[2], rail_stack[3])

    casc_cap = mim(cell, 20, 20, rail_cap.bottom[0] - 3.0 - 20.6, area[3] - 30.0)
    rect(cell, "metal5", casc_cap.bottom[2], casc_cap.bottom[1], rail_cap.bottom[0], casc_cap.bottom[1] + 3.0)
    casc_stack = via(cell, "metal4", "topmetal1", columns["casc"][0] - 0.65, area[3] + 1.0,
                     columns["casc"][1] + 0.65, area[3] + 2.7)
    column("casc", area[3], area[3] + 2.7)
    rect(cell, "topmetal1", casc_stack[0], casc_stack[1], casc_cap.top[0] + 3.0, casc_stack[3])
    rect(cell, "topmetal1", casc_cap.top[0], casc_cap.top[3] - 3.0, casc_cap.top[0] + 3.0, casc_stack[3])

    top1_cap = mim(cell, 52, 26, ring1[2] - 56.0, -13.0)
    via(cell, "metal3", "metal5", top1_cap.bottom[2] - 2.0, -1.4, top1_cap.bottom[2] - 1.0, -0.6)
    top1_stack = via(cell, "metal1", "topmetal1", top1_cap.top[0] + 2.0, ring1[3] - 0.6,
                     top1_cap.top[0] + 3.7, ring1[3] + 1.1)
    rect(cell, "topmetal1", top1_stack[0], top1_cap.top[3] - 3.0, top1_stack[2], top1_stack[3])

    top0_cap = mim(cell, 16, 8, ring0[0] + 6.0, ring0[3] - 12.0)
    rect(cell, "metal5", top0_cap.bottom[0] + 1.0, y0 - 1.4, top0_cap.bottom[0] + 2.0, top0_cap.bottom[1] + 0.5)
    via(cell, "metal3", "metal5", top0_cap.bottom[0] + 1.0, y0 - 1.4, top0_cap.bottom[0] + 2.0, y0 - 0.6)
    top0_stack = via(cell, "metal1", "topmetal1", top0_cap.top[2] - 3.7, ring0[3] - 0.6,
                     top0_cap.top[2] - 2.0, ring0[3] + 1.1)
    rect(cell, "topmetal1", top0_stack[0], top0_cap.top[3] - 3.0, top0_stack[2], top0_stack[3])

    # ports
    for net in ("pref", "clamp_gate", "sel_one_b", "sel_zero_b", "tmode"):
        left, right = columns[net]
        pin(cell, "metal4", left, area[3] - 1.0, right, area[3], net)
    pin(cell, "metal4", columns["vdd"][0], area[3] - 1.0, columns["vdd"][1], area[3], "vdd")
    pin(cell, "metal4", vss_left, area[3] - 1.0, vss_right, area[3], "vss")
    bar1 = iset1["gates"][0]
    pin(cell, "metal2", bar1[0], bar1[1], bar1[0] + 1.0, bar1[3], "mirror1")
    bar0 = iset0["gates"][0]
    pin(cell, "metal2", bar0[0], bar0[1], bar0[0] + 1.0, bar0[3], "mirror0")
    pin(cell, "metal4", pd_x, pd_level - 2.0, pd_x + 0.4, pd_level, "pd")
    pin(cell, "metal2", iwin_plate[2] - 1.0, iwin_plate[1], iwin_plate[2], iwin_plate[3], "iwin")

    library.add(cell)
    return cell, locals()

