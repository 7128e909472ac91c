#!/usr/bin/env python3
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thickgateox": (44, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "substrate": (40, 0),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1"}

# cut size, cut space, lower and upper enclosure
CUT_RULES = {
    "cont": (0.16, 0.20, 0.07, 0.05),
    "via1": (0.19, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}

WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2, "topmetal1": 1.64}


def snap(value):
    return round(value / GRID) * GRID


# kit devices

_devices = {}
_pcell_library = None


def _library():
    """SG13_dev from the kit's PCell code, loaded once."""
    global _pcell_library
    if _pcell_library is None:
        base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        _pcell_library = klayout.db
    return _pcell_library


def kit_device(pcell, **params):
    """One kit PCell as a gdstk cell, made once for each set of parameters.

    Parameters are given as the PCell takes them, for example w="2u", ng="4".
    """
    key = (pcell, tuple(sorted(params.items())))
    if key in _devices:
        return _devices[key]
    db = _library()
    layout = db.Layout()
    layout.dbu = 0.001
    made = layout.create_cell(pcell, "SG13_dev", {name: str(value) for name, value in params.items()})
    if made is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    top = layout.create_cell("holder")
    top.insert(db.CellInstArray(made.cell_index(), db.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path, db.SaveLayoutOptions())
        library = gdstk.read_gds(path)
    cell = next(one for one in library.cells if one.name == "holder")
    label = "_".join([pcell] + [f"{name}{value}".replace(".", "p") for name, value in sorted(params.items())])
    cell.name = label
    # the PCells' name texts
    cell.remove(*[text for text in cell.labels])
    _devices[key] = cell
    return cell


def place(cell, device, x, y, rotation=0, mirror=False):
    reference = gdstk.Reference(device, (snap(x), snap(y)), rotation=math.radians(rotation), x_reflection=mirror)
    cell.add(reference)
    return reference


# shapes and wires

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width=None):
    """Manhattan wire through points, each segment extended by half the width so corners fill."""
    width = width or WIDTH[layer]
    half = width / 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        boxes.append(rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    return boxes


def cut_array(cell, cut, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred; the box is the cut region without enclosure."""
    size, space, _, _ = CUT_RULES[cut]
    columns = int((x1 - x0 + space) / (size + space) + 1e-6)
    rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} fits in {(x0, y0, x1, y1)}")
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via(cell, bottom, top, x0, y0, x1, y1):
    """Via stack between two metals filling a box, with the metal of each level drawn over the box."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    if lower >= upper:
        raise ValueError(f"{bottom} is not below {top}")
    for level in range(lower, upper + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(lower, upper):
        cut = CUTS[METALS[level]]
        _, _, below, above = CUT_RULES[cut]
        inset = max(below, above)
        cut_array(cell, cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return (x0, y0, x1, y1)


def contacts(cell, x0, y0, x1, y1, metal=True):
    """Contacts from active or poly to Metal1 over a box, enclosed by 0.07 on the lower layer."""
    cut_array(cell, "cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    if metal:
        rect(cell, "metal1", x0, y0, x1, y1)


def pin(cell, layer, x0, y0, x1, y1, name):
    """A port: metal, its pin shape and its label, in the top cell."""
    number, _ = LAYERS[layer]
    box = rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=2))
    cell.add(gdstk.Label(name, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number, texttype=25))
    return box


# taps and guard rings

def tap(cell, kind, x0, y0, x1, y1):
    """Straight substrate ("p") or well ("n") tie with contacts and Metal1; an n tie gets its own NWell cover."""
    rect(cell, "activ", x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        rect(cell, "substrate", x0, y0, x1, y1)
    elif kind == "n":
        rect(cell, "nwell", x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)
    else:
        raise ValueError(f"tap kind {kind!r}")
    contacts(cell, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def guard_ring(cell, kind, x0, y0, x1, y1, width=0.6):
    """Closed tie ring whose outer edge is the box; returns the inner box."""
    tap(cell, kind, x0, y0, x1, y0 + width)
    tap(cell, kind, x0, y1 - width, x1, y1)
    tap(cell, kind, x0, y0 + width, x0 + width, y1 - width)
    tap(cell, kind, x1 - width, y0 + width, x1, y1 - width)
    for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(cell, "metal1", *box)
    return (x0 + width, y0 + width, x1 - width, y1 - width)


# transistors

@dataclass
class Mos:
    """A placed PCell transistor: active box, Metal1 stripe spans in x (source first), gate bar box."""
    x0: float
    y0: float
    x1: float
    y1: float
    stripes: list
    gate: tuple
    fingers: list = field(default_factory=list)

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]


def mos(cell, pcell, w, l, ng, x, y, gate="top"):
    """Thick-oxide transistor of ng fingers with its active's lower left corner at (x, y).

    A poly bar joins the gate fingers above the active (gate="top") or below it, with a
    row of contacts and a Metal1 bar over them. w is the total width, as in the schematic.
    """
    device = kit_device(pcell, w=f"{w}u", l=f"{l}u", ng=str(ng))
    place(cell, device, x, y)
    finger = w / ng
    stripes = sorted({(snap(p.bounding_box()[0][0] + x), snap(p.bounding_box()[1][0] + x))
                      for p in device.polygons if (p.layer, p.datatype) == LAYERS["metal1"]})
    fingers = sorted({(snap(p.bounding_box()[0][0] + x), snap(p.bounding_box()[1][0] + x))
                      for p in device.polygons if (p.layer, p.datatype) == LAYERS["gatpoly"]})
    top = y + finger
    left, right = fingers[0][0], fingers[-1][1]
    if gate == "top":
        bar = (top + 0.18, top + 0.48)
    else:
        bar = (y - 0.48, y - 0.18)
    rect(cell, "gatpoly", left, bar[0], right, bar[1])
    for finger_left, finger_right in fingers:
        middle = (finger_left + finger_right) / 2
        rect(cell, "cont", middle - 0.08, bar[0] + 0.07, middle + 0.08, bar[0] + 0.23)
    metal = rect(cell, "metal1", left, bar[0] + 0.02, right, bar[1] - 0.02)
    width = max(p.bounding_box()[1][0] for p in device.polygons if (p.layer, p.datatype) == LAYERS["activ"])
    return Mos(snap(x), snap(y), snap(x + width), snap(top), stripes, metal, fingers)


def strap(cell, device, terminal, y0, y1):
    """Via1 on every source or drain stripe between y0 and y1, and a Metal2 plate across them.

    Returns the plate's box. Each via gets a Metal1 pad, because the stripes are narrower than Via1.
    """
    stripes = device.sources if terminal == "source" else device.drains
    size, space, _, _ = CUT_RULES["via1"]
    rows = int((y1 - y0 - 0.1 + space) / (size + space) + 1e-6)
    if rows < 1:
        raise ValueError("strap too short for a via")
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for left, right in stripes:
        middle = (left + right) / 2
        for row in range(rows):
            low = snap(bottom + row * (size + space))
            rect(cell, "via1", middle - 0.095, low, middle + 0.095, low + size)
            rect(cell, "metal1", middle - 0.105, low - 0.05, middle + 0.105, low + size + 0.05)
    return rect(cell, "metal2", stripes[0][0] - 0.03, y0, stripes[-1][1] + 0.03, y1)


# resistors and capacitors

@dataclass
class Resistor:
    """A placed poly resistor: its two Metal1 heads, lower or left one first, and its extent."""
    heads: list
    box: tuple


def resistor(cell, pcell, w, l, x, y, rotation=0):
    """rppd or rhigh with its body's lower left corner at (x, y), upright or, at rotation 90, lying with its heads left and right."""
    device = kit_device(pcell, w=f"{w}u", l=f"{l}u")
    if rotation == 90:
        reference = place(cell, device, x + l, y, rotation=90)
    else:
        reference = place(cell, device, x, y)
    heads = sorted((snap(left), snap(bottom), snap(right), snap(top))
                   for (left, bottom), (right, top) in
                   (polygon.bounding_box() for polygon in reference.get_polygons(layer=LAYERS["metal1"][0], datatype=0)))
    (left, bottom), (right, top) = reference.bounding_box()
    return Resistor([heads[0], heads[-1]], (snap(left), snap(bottom), snap(right), snap(top)))


@dataclass
class Mim:
    """A placed cap_cmim: Metal5 bottom plate and TopMetal1 top plate."""
    bottom: tuple
    top: tuple


def mim(cell, w, l, x, y):
    """cap_cmim with the MIM's lower left corner at (x, y)."""
    place(cell, kit_device("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    return Mim((snap(x - 0.6), snap(y - 0.6), snap(x + w + 0.6), snap(y + l + 0.6)),
               (snap(x + 0.47), snap(y + 0.47), snap(x + w - 0.47), snap(y + l - 0.47)))


def extend(cell, stripes, y0, y1):
    """Metal1 on each stripe from y0 to y1, to reach a tie, a bar or a pad."""
    for left, right in stripes:
        rect(cell, "metal1", left, y0, right, y1)


def diode(cell, device, stripes):
    """Ties the given stripes to the gate bar above the active."""
    for left, right in stripes:
        rect(cell, "metal1", left, device.y1, right, device.gate[3])
        rect(cell, "metal1", min(left, device.gate[0]), device.gate[1], max(right, device.gate[2]), device.gate[3])


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def stack(cell, bottom, top, x, y, size=0.6):
    """Square via stack of the given size centred on (x, y)."""
    half = size / 2
    return via(cell, bottom, top, x - half, y - half, x + half, y + half)


# loop_amp

def draw_loop_amp():
    cell = gdstk.Cell("loop_amp")
    gap = 0.6

    # nmos block: two fold rows sharing the ib bar, checkerboard of pd (A) and ref (B) units;
    # LVS merges each device's parallel units
    xn, yn = 64.0, 4.0
    row0_y = yn + 1.6
    row1_y = row0_y + 2.66
    fold = {"A": [], "B": []}
    rows = ([], [])
    x = xn + 1.6
    for name in "ABABABA":
        other = "B" if name == "A" else "A"
        lower = mos(cell, "nmosHV", 22, 0.6, 11, x, row0_y, "top")
        upper = mos(cell, "nmosHV", 22, 0.6, 11, x, row1_y, "bottom")
        fold[name].append((lower, 0))
        fold[other].append((upper, 1))
        rows[0].append(lower)
        rows[1].append(upper)
        x = lower.x1 + gap
    bias_diode = mos(cell, "nmosHV", 2, 0.6, 1, x, row0_y, "top")
    pref_sink = mos(cell, "nmosHV", 4, 0.6, 2, x, row1_y, "bottom")
    fold_right = pref_sink.x1

    ring_n = (xn, yn, fold_right + 3.0, yn + 13.6)
    guard_ring(cell, "p", *ring_n)
    rail_y = row1_y + 3.0
    tap(cell, "p", xn + 0.6, rail_y, ring_n[2] - 0.6, rail_y + 0.6)
    for unit in rows[0] + [bias_diode]:
        extend(cell, unit.sources, yn + 0.3, unit.y0)
    for unit in rows[1] + [pref_sink]:
        extend(cell, unit.sources, unit.y1, rail_y + 0.3)
    diode(cell, bias_diode, bias_diode.drains)

    bar_y = (row0_y + 2.2, row0_y + 2.46)
    rect(cell, "gatpoly", xn + 1.94, bar_y[0] - 0.02, fold_right - 0.34, bar_y[1] + 0.02)
    rect(cell, "metal1", xn + 1.94, bar_y[0], fold_right + 1.7, bar_y[1])
    ib_x, ib_y = fold_right + 1.4, sum(bar_y) / 2
    stack(cell, "metal1", "metal3", ib_x, ib_y)

    fold_buses = {}
    for row, row_y in ((0, row0_y), (1, row1_y)):
        fold_buses["A", row] = rect(cell, "metal3", xn + 1.2, row_y + 0.2, fold_right, row_y + 0.75)
        fold_buses["B", row] = rect(cell, "metal3", xn + 1.2, row_y + 1.25, fold_right, row_y + 1.8)
    for name in "AB":
        for unit, row in fold[name]:
            strap(cell, unit, "drain", unit.y0 + 0.2, unit.y0 + 1.8)
            bus = fold_buses[name, row]
            middle = (unit.x0 + unit.x1) / 2
            via(cell, "metal2", "metal3", middle - 0.3, bus[1], middle + 0.3, bus[3])
    link_x = {"A": (rows[0][1].x0 + rows[0][1].x1) / 2 + 2.0,
              "B": (rows[0][2].x0 + rows[0][2].x1) / 2 + 2.0}

    # cascode row: pd ref ref pd, the cascode-gate diode on the same bar; reference cascode above pref_sink
    casc_y = rail_y + 1.6
    cascode = {"A": [], "B": []}
    x = xn + 1.6
    for name in "ABBA":
        unit = mos(cell, "nmosHV", 30, 0.45, 10, x, casc_y, "top")
        cascode[name].append(unit)
        x = unit.x1 + gap
    casc_end = x - gap
    casc_diode = mos(cell, "nmosHV", 3, 0.45, 1, x, casc_y, "top")
    pref_casc = mos(cell, "nmosHV", 4, 0.6, 2, pref_sink.x0, casc_y, "top")
    first = cascode["A"][0].gate
    rect(cell, "metal1", first[0], first[1], casc_diode.gate[2], first[3])
    rect(cell, "gatpoly", first[0], first[1] - 0.02, casc_diode.gate[2], first[3] + 0.02)
    diode(cell, casc_diode, casc_diode.drains)

    loads_x = {"A": xn - 7.2, "B": xn - 4.2}
    casc_buses = {
        "fold_A": rect(cell, "metal3", xn + 1.2, casc_y + 0.15, casc_end, casc_y + 0.6),
        "fold_B": rect(cell, "metal3", xn + 1.2, casc_y + 0.9, casc_end, casc_y + 1.35),
        "drain_A": rect(cell, "metal3", loads_x["A"], casc_y + 1.65, casc_end, casc_y + 2.1),
        "drain_B": rect(cell, "metal3", loads_x["B"], casc_y + 2.45, casc_end, casc_y + 2.9),
    }
    for name in "AB":
        for unit in cascode[name]:
            middle = (unit.x0 + unit.x1) / 2
            strap(cell, unit, "source", casc_y + 0.1, casc_y + 1.35)
            strap(cell, unit, "drain", casc_y + 1.65, casc_y + 2.9)
            for bus in (casc_buses["fold_" + name], casc_buses["drain_" + name]):
                via(cell, "metal2", "metal3", middle - 0.3, bus[1], middle + 0.3, bus[3])

    # input pair in its own well on the tail: dummy, pd ref ref pd pd ref ref pd, dummy
    r2_x = xn - 9.4
    pd_x, vref_x = r2_x + 0.5, r2_x - 0.8
    xp, yp = xn + 10.0, ring_n[3] + 1.4
    pair_y = yp + 1.6
    pair = {"A": [], "B": []}
    x = xp + 1.6
    dummies = [mos(cell, "pmosHV", 40, 0.45, 2, x, pair_y, "top")]
    x = dummies[0].x1 + gap
    for name in "ABBAABBA":
        unit = mos(cell, "pmosHV", 160, 0.45, 8, x, pair_y, "top")
        pair[name].append(unit)
        x = unit.x1 + gap
    dummies.append(mos(cell, "pmosHV", 40, 0.45, 2, x, pair_y, "top"))
    ring_p = (xp, yp, dummies[1].x1 + 1.6, pair_y + 23.4)
    guard_ring(cell, "n", *ring_p)
    rect(cell, "nwell", ring_p[0] - 0.62, ring_p[1] - 0.62, ring_p[2] + 0.62, ring_p[3] + 0.62)
    rect(cell, "psd", dummies[0].x0 - 0.18, pair_y - 0.4, dummies[1].x1 + 0.18, pair_y + 20.4)
    for unit in pair["A"] + pair["B"]:
        extend(cell, unit.sources, yp + 0.3, unit.y0)
    for unit in dummies:
        extend(cell, unit.stripes, yp + 0.3, unit.y0)
        diode(cell, unit, unit.drains)

    pair_buses = {
        "A": rect(cell, "metal3", xp + 1.2, pair_y + 8.5, ring_p[2] - 1.2, pair_y + 11.5),
        "B": rect(cell, "metal3", xp + 1.2, pair_y + 13.5, ring_p[2] - 1.2, pair_y + 16.5),
    }
    gate_y = pair_y + 20.0
    gate_buses = {
        "B": rect(cell, "metal3", vref_x - 0.3, gate_y + 1.0, ring_p[2] - 1.2, gate_y + 1.5),
        "A": rect(cell, "metal3", pd_x - 0.3, gate_y + 1.9, ring_p[2] - 1.2, gate_y + 2.4),
    }
    for name in "AB":
        for unit in pair[name]:
            middle = (unit.x0 + unit.x1) / 2
            strap(cell, unit, "drain", pair_y + 1.4, pair_y + 19.7)
            bus = pair_buses[name]
            via(cell, "metal2", "metal3", middle - 0.3, bus[1], middle + 0.3, bus[3])
            rect(cell, "via1", middle - 0.095, unit.gate[1] + 0.035, middle + 0.095, unit.gate[1] + 0.225)
            bus = gate_buses[name]
            rect(cell, "metal2", middle - 0.15, unit.gate[1] - 0.015, middle + 0.15, bus[3])
            via(cell, "metal2", "metal3", middle - 0.15, bus[1], middle + 0.15, bus[3])

    # fold nodes on metal4, fold rows to cascode row to pair
    for name in "AB":
        x = link_x[name]
        top = centre(pair_buses[name])[1]
        wire(cell, "metal4", [(x, fold_buses[name, 0][1] + 0.3), (x, top)], 0.6)
        for bus in (fold_buses[name, 0], fold_buses[name, 1], casc_buses["fold_" + name]):
            via(cell, "metal3", "metal4", x - 0.3, bus[1], x + 0.3, bus[3])
        stack(cell, "metal3", "metal4", x, top)

    # tail mirror row in the vdd well: tail tail pref tail tail, then the cascode-gate source
    yt = ring_p[3] + 3.2
    tail_y = yt + 1.6
    x = xn + 1.6
    tail = []
    for index in range(4):
        if index == 2:
            pref = mos(cell, "pmosHV", 8, 0.6, 2, x, tail_y, "top")
            x = pref.x1 + gap
        tail.append(mos(cell, "pmosHV", 80, 0.6, 20, x, tail_y, "top"))
        x = tail[-1].x1 + gap
    casc_source = mos(cell, "pmosHV", 4, 0.6, 1, x, tail_y, "top")
    ring_t = (xn, yt, casc_source.x1 + 1.6, yt + 7.6)
    guard_ring(cell, "n", *ring_t)
    rect(cell, "nwell", ring_t[0] - 0.62, ring_t[1] - 0.62, ring_t[2] + 0.62, ring_t[3] + 0.62)
    rect(cell, "psd", tail[0].x0 - 0.18, tail_y - 0.4, casc_source.x1 + 0.18, tail_y + 4.4)
    for unit in tail + [pref, casc_source]:
        extend(cell, unit.sources, yt + 0.3, unit.y0)
    diode(cell, pref, pref.drains)
    pref_bar = rect(cell, "metal1", tail[0].gate[0], tail[0].gate[1], casc_source.gate[2], tail[0].gate[3])
    rect(cell, "gatpoly", tail[0].gate[0], tail[0].gate[1] - 0.02, casc_source.gate[2], tail[0].gate[3] + 0.02)
    tail_bus = rect(cell, "metal3", tail[0].x0, tail_y + 0.5, tail[-1].x1, tail_y + 3.5)
    for unit in tail:
        strap(cell, unit, "drain", tail_y + 0.2, tail_y + 3.8)
        for offset in (-5.0, 0.0, 5.0):
            middle = (unit.x0 + unit.x1) / 2 + offset
            via(cell, "metal2", "metal3", middle - 0.3, tail_bus[1], middle + 0.3, tail_bus[3])
    for offset in (12.0, 40.0, 68.0):
        x = xn + offset
        stack(cell, "metal1", "metal4", x, ring_p[3] - 0.3)
        wire(cell, "metal4", [(x, ring_p[3] - 0.3), (x, centre(tail_bus)[1])], 0.6)
        stack(cell, "metal3", "metal4", x, centre(tail_bus)[1])
    rect(cell, "thickgateox", xn - 0.4, yn - 0.4, ring_t[2] + 0.4, ring_t[3] + 0.4)

    # casc: casc_source drain down to the cascode bar
    stripe = casc_source.drains[0]
    strap(cell, casc_source, "drain", tail_y + 0.2, tail_y + 3.8)
    casc_x = stripe[1] + 0.4
    rect(cell, "metal2", stripe[0] - 0.03, tail_y + 0.2, casc_x + 0.3, tail_y + 3.8)
    casc_top = tail_y + 0.6
    stack(cell, "metal2", "metal4", casc_x, casc_top)
    casc_low = casc_y + 3.75
    wire(cell, "metal4", [(casc_x, casc_top), (casc_x, casc_low)], 0.6)
    stack(cell, "metal3", "metal4", casc_x, casc_low)
    casc_pad_x = casc_diode.gate[2] + 1.0
    rect(cell, "metal1", casc_diode.gate[2], casc_diode.gate[1], casc_pad_x + 0.3, casc_diode.gate[3])
    rect(cell, "metal1", casc_pad_x - 0.3, casc_diode.gate[1], casc_pad_x + 0.3, casc_diode.gate[1] + 0.6)
    stack(cell, "metal1", "metal3", casc_pad_x, casc_diode.gate[1] + 0.3)
    wire(cell, "metal3", [(casc_pad_x, casc_diode.gate[1] + 0.3), (casc_pad_x, casc_low), (casc_x, casc_low)], 0.5)

    # pref: tail bar down to the reference cascode's drain
    pref_x = tail[-1].x1 - 0.75
    pref_y = pref_bar[1] + 0.3
    rect(cell, "metal1", pref_x - 0.3, pref_bar[1], pref_x + 0.3, pref_bar[1] + 0.6)
    stack(cell, "metal1", "metal4", pref_x, pref_y)
    pref_plate = strap(cell, pref_casc, "drain", casc_y + 1.15, casc_y + 1.9)
    pref_low = centre(pref_plate)[1]
    pref_x_low = pref_casc.x0 + 1.0
    stack(cell, "metal2", "metal4", pref_x_low, pref_low)
    wire(cell, "metal4", [(pref_x_low, pref_low), (pref_x_low, casc_y + 4.6), (pref_x, casc_y + 4.6), (pref_x, pref_y)], 0.6)

    # pref_drain: reference sink drain to reference cascode source
    sink_plate = strap(cell, pref_sink, "drain", row1_y + 0.2, row1_y + 1.8)
    drain_plate = strap(cell, pref_casc, "source", casc_y + 0.1, casc_y + 0.85)
    link = pref_casc.x1 + 0.6
    rect(cell, "metal2", sink_plate[0], sink_plate[1], link + 0.3, sink_plate[3])
    rect(cell, "metal2", drain_plate[0], drain_plate[1], link + 0.3, drain_plate[3])
    stack(cell, "metal2", "metal4", link, centre(sink_plate)[1])
    stack(cell, "metal2", "metal4", link, centre(drain_plate)[1])
    wire(cell, "metal4", [(link, centre(sink_plate)[1]), (link, centre(drain_plate)[1])], 0.6)

    # half: reference cascode gate, down to a metal3 line under the block
    half_x = pref_casc.x1 + 1.5
    half_y = 3.6
    rect(cell, "metal1", pref_casc.gate[0], pref_casc.gate[1], half_x + 0.3, pref_casc.gate[3])
    rect(cell, "metal1", half_x - 0.3, pref_casc.gate[1], half_x + 0.3, pref_casc.gate[1] + 0.6)
    stack(cell, "metal1", "metal4", half_x, pref_casc.gate[1] + 0.3)
    wire(cell, "metal4", [(half_x, pref_casc.gate[1] + 0.3), (half_x, half_y)], 0.6)
    stack(cell, "metal3", "metal4", half_x, half_y)

    # casc_base: the cascode-gate diode's source, down to casc_shift
    base = casc_diode.sources[0]
    strap(cell, casc_diode, "source", casc_y + 0.1, casc_y + 0.7)
    base_x = base[1] + 0.3
    rect(cell, "metal2", base[0] - 0.03, casc_y + 0.1, base_x + 0.3, casc_y + 0.7)
    stack(cell, "metal2", "metal4", base_x, casc_y + 0.4)
    shift = resistor(cell, "rppd", 1, 135, 16.0, 0.5, rotation=90)
    head = shift.heads[1]
    via(cell, "metal1", "metal3", *head)
    wire(cell, "metal3", [(centre(head)[0], 1.0), (base_x, 1.0)], 0.5)
    stack(cell, "metal3", "metal4", base_x, 1.0)
    wire(cell, "metal4", [(base_x, 1.0), (base_x, casc_y + 0.4)], 0.6)

    # vss: casc_shift's other head, the nmos ring, up to the capacitor plane
    vss_x = xn + 0.3
    head = shift.heads[0]
    via(cell, "metal1", "metal2", *head)
    wire(cell, "metal2", [(centre(head)[0], 1.0), (vss_x, 1.0)], 0.4)
    stack(cell, "metal2", "metal4", vss_x, 1.0)
    stack(cell, "metal1", "metal4", vss_x, yn + 1.0)
    plane_y = 88.4
    wire(cell, "metal4", [(vss_x, 1.0), (vss_x, plane_y + 0.3)], 0.6)
    stack(cell, "metal4", "metal5", vss_x, plane_y + 0.3)

    # loads, side by side next to the cascode row
    load_y = casc_y + 2.45 + 0.43
    loads = {name: resistor(cell, "rppd", 2, 34, loads_x[name], load_y) for name in "AB"}
    head = loads["B"].heads[0]
    via(cell, "metal1", "metal3", head[0], casc_y + 2.45, head[2], casc_y + 2.9)
    head = loads["A"].heads[0]
    rect(cell, "metal1", head[0], casc_y + 1.65, head[2], head[3])
    via(cell, "metal1", "metal3", head[0], casc_y + 1.65, head[2], casc_y + 2.1)
    vdd_load_y = centre(loads["A"].heads[1])[1]
    via(cell, "metal1", "metal4", *loads["A"].heads[1])
    via(cell, "metal1", "metal3", *loads["B"].heads[1])
    wire(cell, "metal3", [(centre(loads["A"].heads[1])[0], vdd_load_y), (vss_x, vdd_load_y)], 0.3)
    stack(cell, "metal1", "metal3", vss_x, vdd_load_y)

    # r2 from pd to the return divider
    r2 = resistor(cell, "rhigh", 1, 67.5, r2_x, 7.0)
    low, high = r2.heads
    rect(cell, "metal1", low[0], low[1] - 0.3, low[2], low[3])
    via(cell, "metal1", "metal3", low[0], low[1] - 0.3, low[2], low[3])
    rect(cell, "metal1", high[0], high[1], high[2], high[3] + 0.34)
    via(cell, "metal1", "metal4", high[0], high[1], high[2], high[3] + 0.34)
    wire(cell, "metal4", [(pd_x, centre(gate_buses["A"])[1]), (pd_x, high[3])], 0.6)
    stack(cell, "metal3", "metal4", pd_x, centre(gate_buses["A"])[1])

    # dividers: vref (V) and return (R) units interleaved, a dummy at each end
    x_d, y_div = 10.0, 7.0
    columns = [resistor(cell, "rppd", 1, 77, x_d + 2 * column, y_div) for column in range(22)]
    def head_x(column):
        return centre(columns[column].heads[0])[0]
    def via1_head(head):
        x, y = centre(head)
        rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(cell, "metal2", x - 0.15, head[1], x + 0.15, head[3])
    link_low, link_high = 5.6, 85.0
    for k in range(9):
        for chain, offset in (("V", 1), ("R", 2)):
            a, b = columns[2 * k + offset], columns[2 * k + offset + 2]
            end = 0 if k % 2 == 0 else 1
            if chain == "V":
                level = link_low if end == 0 else link_high
                for unit in (a, b):
                    via1_head(unit.heads[end])
                    wire(cell, "metal2", [(centre(unit.heads[end])[0], centre(unit.heads[end])[1]), (centre(unit.heads[end])[0], level)], 0.3)
                wire(cell, "metal2", [(centre(a.heads[end])[0], level), (centre(b.heads[end])[0], level)], 0.3)
            else:
                for unit in (a, b):
                    via(cell, "metal1", "metal3", *unit.heads[end])
                y = centre(a.heads[end])[1]
                wire(cell, "metal3", [(centre(a.heads[end])[0], y), (centre(b.heads[end])[0], y)], 0.3)

    # divider taps: half and vref from the V chain, r2_return from the R chain
    half_tap = (head_x(9) + head_x(11)) / 2
    wire(cell, "metal2", [(half_tap, link_low), (half_tap, half_y)], 0.3)
    stack(cell, "metal2", "metal3", half_tap, half_y)
    wire(cell, "metal3", [(half_tap, half_y), (half_x, half_y)], 0.3)
    vref_tap = (head_x(13) + head_x(15)) / 2
    vref_y = 4.6
    wire(cell, "metal2", [(vref_tap, link_low), (vref_tap, vref_y), (vref_x, vref_y)], 0.3)
    stack(cell, "metal2", "metal4", vref_x, vref_y)
    wire(cell, "metal4", [(vref_x, vref_y), (vref_x, centre(gate_buses["B"])[1])], 0.6)
    stack(cell, "metal3", "metal4", vref_x, centre(gate_buses["B"])[1])
    return_y = 5.4
    wire(cell, "metal3", [(head_x(16), centre(columns[16].heads[0])[1]), (head_x(16), return_y),
                          (pd_x, return_y), (pd_x, centre(low)[1])], 0.3)

    # divider ends: vdd at columns 0 to 2, vss at columns 19 to 21
    vdd_y = 85.6
    for column in (0, 1, 2):
        via(cell, "metal1", "metal4", *columns[column].heads[1])
        wire(cell, "metal4", [(head_x(column), centre(columns[column].heads[1])[1]), (head_x(column), vdd_y)], 0.6)
    via1_head(columns[0].heads[0])
    via1_head(columns[21].heads[0])
    for column in (0, 21):
        wire(cell, "metal2", [(head_x(column), centre(columns[column].heads[0])[1]),
                              (head_x(column), centre(columns[column].heads[1])[1])], 0.3)
    for column in (19, 20, 21):
        via1_head(columns[column].heads[1])
        wire(cell, "metal2", [(head_x(column), centre(columns[column].heads[1])[1]), (head_x(column), plane_y + 0.3)], 0.3)
        stack(cell, "metal2", "metal5", head_x(column), plane_y + 0.3)
    vdd_x = centre(loads["A"].heads[1])[0]
    wire(cell, "metal4", [(head_x(0) - 0.3, vdd_y), (vdd_x, vdd_y), (vdd_x, vdd_load_y)], 0.6)

    # capacitors: xfilter as four parallel 55 um units, since one MIM may not exceed 5625 um2 (MIM.g);
    # the vss bottom plates abut
    filter_units = [mim(cell, 55, 55, x, y) for y in (89.0, 145.2) for x in (11.0, 67.2)]
    hold = {name: mim(cell, 40, 40, 124.4, y) for name, y in (("ib", 89.0), ("casc", 130.2), ("pref", 172.4))}
    rect(cell, "metal5", filter_units[1].bottom[2], hold["ib"].bottom[1], hold["ib"].bottom[0], hold["casc"].bottom[3])
    plates = [unit.top for unit in filter_units]
    rect(cell, "topmetal1", plates[0][2] - 0.4, 110.0, plates[1][0] + 0.4, 120.0)
    rect(cell, "topmetal1", plates[2][2] - 0.4, 170.0, plates[3][0] + 0.4, 180.0)
    rect(cell, "topmetal1", 30.0, plates[0][3] - 0.4, 40.0, plates[2][1] + 0.4)
    rect(cell, "topmetal1", 90.0, plates[1][3] - 0.4, 100.0, plates[3][1] + 0.4)

    def exit_plate(x0, y0, x1, y1, island):
        """TopMetal1 from a top plate to a Metal5 island, down to Metal4."""
        rect(cell, "topmetal1", x0, y0, x1, y1)
        rect(cell, "metal5", *island)
        x, y = centre(island)
        rect(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        via(cell, "metal4", "metal5", *island)
        return x, y

    vref_up_x = loads_x["B"] + 0.5
    x, y = exit_plate(vref_up_x - 0.82, 86.0, vref_up_x + 0.82, plates[0][1] + 0.5, (vref_up_x - 0.82, 86.0, vref_up_x + 0.82, 87.64))
    wire(cell, "metal4", [(x, y), (x, centre(gate_buses["B"])[1])], 0.6)
    stack(cell, "metal3", "metal4", x, centre(gate_buses["B"])[1])

    right = hold["ib"].bottom[2]
    for name, y, x, target_y in (("ib", 100.0, right + 2.8, ib_y), ("casc", 141.0, right + 4.4, casc_top), ("pref", 183.0, right + 6.0, pref_y)):
        x, y = exit_plate(hold[name].top[2] - 0.5, y, x + 0.82, y + 1.64, (x - 0.82, y, x + 0.82, y + 1.64))
        wire(cell, "metal4", [(x, y), (x, target_y)], 0.6)
        stack(cell, "metal3", "metal4", x, target_y)
    wire(cell, "metal3", [(ib_x, ib_y), (right + 2.8, ib_y)], 0.5)
    wire(cell, "metal3", [(casc_x, casc_top), (right + 4.4, casc_top)], 0.5)
    wire(cell, "metal3", [(pref_x, pref_y), (right + 6.0, pref_y)], 0.5)

    # hold_pref's bottom plate is vdd
    supply_x = right + 8.2
    rect(cell, "metal5", hold["pref"].bottom[2] - 0.5, 200.0, supply_x + 0.6, 202.0)
    via(cell, "metal4", "metal5", supply_x - 0.6, 200.0, supply_x + 0.6, 202.0)
    ring_y = ring_t[3] - 0.3
    wire(cell, "metal4", [(supply_x, 201.0), (supply_x, ring_y)], 0.6)
    stack(cell, "metal3", "metal4", supply_x, ring_y)
    wire(cell, "metal3", [(supply_x, ring_y), (ring_t[2] - 0.3, ring_y)], 0.5)
    stack(cell, "metal1", "metal3", ring_t[2] - 0.3, ring_y)

    # ports
    pin(cell, "metal4", 20.0, vdd_y - 0.3, 21.0, vdd_y + 0.3, "vdd")
    pin(cell, "metal4", vss_x - 0.3, 30.0, vss_x + 0.3, 31.0, "vss")
    pin(cell, "metal3", right + 1.0, ib_y - 0.25, right + 2.0, ib_y + 0.25, "ib")
    pin(cell, "metal4", pd_x - 0.3, 60.0, pd_x + 0.3, 61.0, "pd")
    pin(cell, "metal3", loads_x["B"], casc_y + 2.45, loads_x["B"] + 1.0, casc_y + 2.9, "aout")
    return cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_loop_amp()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(folder / "loop_amp.gds")

    if (Path(__file__).parent / "steering.py").exists():
        import steering
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell, _ = steering.draw_steering(library)
        library.add(*cell.dependencies(True))
        library.write_gds(folder / "steering.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
