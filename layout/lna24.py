# ---------------------------------------------------------------------------
# lna24.py: layout of the lna24 block
# ---------------------------------------------------------------------------
import importlib.util
import json
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from khoret.transformer import read_geometry, turn_half_sides  # noqa: E402

GRID = 0.005

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "IND":       (27, 0),
    "IND.pin":   (27, 2),
    "IND.text":  (27, 25),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "TEXT":      (63, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via between METALS[i] and METALS[i + 1]: name, size, space, enclosure below, enclosure above
VIAS = [
    ("Via1",    0.19, 0.22, 0.05, 0.05),
    ("Via2",    0.19, 0.22, 0.05, 0.05),
    ("Via3",    0.19, 0.22, 0.05, 0.05),
    ("Via4",    0.19, 0.22, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
]

# Via1 to Via4 arrays of more than three by three need the wider space (V1.b1, Vn.b1)
CROWDED_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}

# least width and space of each metal, as drawn here
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
               "TopMetal1": 1.64, "TopMetal2": 2.00}
METAL_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
               "TopMetal1": 1.64, "TopMetal2": 2.00}


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def label_layer(layout, metal):
    return layout.layer(LAYERS[metal][0], 25)


def box(cell, name, left, bottom, right, top):
    shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def path(cell, name, points, width):
    points = [db.DPoint(snap(x), snap(y)) for x, y in points]
    cell.shapes(layer(cell.layout(), name)).insert(db.DPath(points, width, width / 2, width / 2))


def cut_array(cell, name, size, space, margin, region, crowded=None, limit=3):
    """Fill region with square cuts of name, margin in from its edges.

    An array of more than limit rows and limit columns takes the crowded space,
    which the kit asks for in one direction only; the direction that keeps
    more cuts is chosen.
    """
    def count(extent, gap):
        return max(1, int((extent - 2 * margin + gap) // (size + gap)))

    columns, rows = count(region.width(), space), count(region.height(), space)
    pitch_x = pitch_y = size + space
    if crowded and min(columns, rows) > limit:
        across, down = count(region.width(), crowded), count(region.height(), crowded)
        if across * rows >= columns * down:
            columns, pitch_x = across, size + crowded
        else:
            rows, pitch_y = down, size + crowded
    left = snap(region.center().x - (columns * pitch_x - (pitch_x - size)) / 2)
    bottom = snap(region.center().y - (rows * pitch_y - (pitch_y - size)) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch_x, bottom + j * pitch_y
            box(cell, name, x, y, x + size, y + size)
    return columns * rows


def via_array(cell, lower, region):
    """Fill region (a DBox on both metals) with the vias from metal lower to the metal above."""
    name, size, space, below, above = VIAS[METALS.index(lower)]
    return cut_array(cell, name, size, space, max(below, above), region, CROWDED_SPACE.get(name))


def via_stack(cell, lower, upper, center, width, height):
    """Vias and landing pads from metal lower up to metal upper, centred on center."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        name, size, space, below, above = VIAS[index]
        low, high = METALS[index], METALS[index + 1]
        pad_w = max(width, size + 2 * max(below, above), METAL_WIDTH[low], METAL_WIDTH[high])
        pad_h = max(height, size + 2 * max(below, above), METAL_WIDTH[low], METAL_WIDTH[high])
        region = db.DBox(center.x - pad_w / 2, center.y - pad_h / 2, center.x + pad_w / 2, center.y + pad_h / 2)
        for metal in (low, high):
            box(cell, metal, region.left, region.bottom, region.right, region.top)
        via_array(cell, low, region)


def text(cell, layer_index, string, x, y, size=None):
    shape = db.DText(string, db.DTrans(db.DVector(snap(x), snap(y))))
    if size:
        shape.size = size
    cell.shapes(layer_index).insert(shape)


# ---------------------------------------------------------------------------
# Transformer
# ---------------------------------------------------------------------------
def winding_points(half_sides, inner_end, lead_y):
    """Centreline of a square spiral: up the left side from lead_y, turning clockwise inwards.

    Each turn steps to the next half-side on its bottom side, so the winding
    ends on the bottom of its last turn at x = -inner_end.
    """
    points = [(-half_sides[0], lead_y)]
    for index, half in enumerate(half_sides):
        following = half_sides[index + 1] if index + 1 < len(half_sides) else inner_end
        points += [(-half, half), (half, half), (half, -half), (-following, -half)]
    return points


def transformer_layout(geometry):
    """Interwound square spiral about (0, 0): (shapes, pins, marker).

    shapes is a list of (layer, kind, data) with kind "path" or "box", pins
    maps LA, LC, LB to (metal, DBox of the pin on 27/2) and marker is the
    DBox of the IND marker. The windings follow turn_half_sides; the primary
    ends one pitch inside its last turn and the secondary one width plus space
    inside its own.

    The LA pin sits one space in from the outer edge: the kit's deck takes
    the diameter from the sides of the winding's extent that touch no pin,
    and finds none where a pin touches a side.
    """
    g = read_geometry(geometry)
    outer, w, s = g["outer_um"], g["width_um"], g["space_um"]
    if g["turns_secondary"] == g["turns_primary"]:
        raise ValueError("transformer: the inner ends need more secondary turns than primary turns")
    primary, secondary = turn_half_sides(geometry)
    primary_end = primary[-1] - 2 * (w + s)
    secondary_end = secondary[-1] - (w + s)

    bus_y = -(outer / 2 + s + w / 2)
    edge_y = bus_y - w / 2 - s
    margin = w + s
    pin_y = edge_y - 1.0
    x_la, x_lb = -primary[0] + s, -secondary_end
    x_lc = snap((-secondary[0] - primary_end) / 2)

    shapes = [
        ("TopMetal2", "path", winding_points(primary, primary_end, bus_y)),
        ("TopMetal2", "path", winding_points(secondary, secondary_end, bus_y)),
        ("TopMetal2", "path", [(-secondary[0], bus_y), (-primary_end, bus_y)]),
        ("TopMetal2", "path", [(x_lc, bus_y), (x_lc, pin_y)]),
        ("TopMetal1", "path", [(-primary[0], bus_y), (x_la, bus_y), (x_la, pin_y)]),
        ("TopMetal1", "path", [(-primary_end, -primary[-1]), (-primary_end, bus_y)]),
        ("TopMetal1", "path", [(x_lb, -secondary[-1]), (x_lb, pin_y)]),
    ]
    for x, y in ((-primary[0], bus_y), (-primary_end, -primary[-1]), (-primary_end, bus_y), (x_lb, -secondary[-1])):
        shapes.append(("TopVia2", "box", db.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2)))

    pins = {name: (metal, db.DBox(x - w / 2, edge_y - 1.0, x + w / 2, edge_y + 1.0))
            for name, metal, x in (("LA", "TopMetal1", x_la), ("LC", "TopMetal2", x_lc), ("LB", "TopMetal1", x_lb))}
    marker = db.DBox(-outer / 2 - margin, edge_y, outer / 2 + margin, outer / 2 + margin)
    return shapes, pins, marker


WINDINGS_CELL = "lna24_windings"


def draw_transformer(cell, geometry):
    """Draw the transformer into cell; returns its pins as for transformer_layout.

    The windings go into a cell of their own, so the extraction copies can
    leave them out or take them alone. The LC lead below the bus stays in
    cell with the marker and pins.
    """
    shapes, pins, marker = transformer_layout(geometry)
    width = read_geometry(geometry)["width_um"]
    layout = cell.layout()
    windings = layout.create_cell(WINDINGS_CELL)
    lc_x = pins["LC"][1].center().x
    for name, kind, data in shapes:
        lead = kind == "path" and name == "TopMetal2" and len(data) == 2 and data[0][0] == data[1][0] == lc_x
        target = cell if lead else windings
        if kind == "path":
            path(target, name, data, width)
        else:
            via_array(target, "TopMetal1", data)
    cell.insert(db.DCellInstArray(windings.cell_index(), db.DTrans()))
    box(cell, "IND", marker.left, marker.bottom, marker.right, marker.top)
    for name, (metal, pin) in pins.items():
        box(cell, "IND.pin", pin.left, pin.bottom, pin.right, pin.top)
        text(cell, layer(layout, "IND.text"), name, pin.center().x, pin.center().y + 0.5)
    text(cell, layer(layout, "TEXT"), "inductor3", marker.center().x, marker.center().y, width)
    return pins


# ---------------------------------------------------------------------------
# Design table
# ---------------------------------------------------------------------------
SUPPLIES = ("vdd", "vss")

TRACK_WIDTH    = {"supply": 2.0, "other": 0.4}
DROP_WIDTH     = {"supply": 0.6, "other": 0.4}
TRACK_SPACE    = 0.6
ITEM_GAP       = 2.0
WELL_GAP       = 4.0
WELL_MARGIN    = 0.6
ROW_GAP        = 1.5
RING_WIDTH     = 1.0
RING_CLEARANCE = 1.5

# n-well ties along a long PMOS, at most this far apart, stepped aside from its source tap
TIE_PITCH = 20.0
TIE_STEP  = 1.0


def net_class(net):
    return "supply" if net in SUPPLIES else "other"


def size(value):
    return f"{round(value, 4):g}u"


def read_table(path_name):
    with open(path_name) as handle:
        return json.load(handle)


def flatten(table, cell_name="lna24", prefix="", nets=None):
    """Devices of cell_name with top-level net names: list of (name, cell, model, nets, params)."""
    cell = table["cells"][cell_name]
    nets = nets or {port: port for port in cell["ports"]}

    def outer(net):
        return nets.get(net, f"{prefix}{net}")

    devices = []
    for device in cell["devices"]:
        devices.append((prefix + device["name"], cell_name, device["model"],
                        {pin: outer(net) for pin, net in device["nets"].items()}, device["params"]))
    for instance in cell["instances"]:
        inner = {port: outer(net) for port, net in instance["nets"].items()}
        devices += flatten(table, instance["cell"], f"{prefix}{instance['name']}_", inner)
    return devices


# ---------------------------------------------------------------------------
# Items: a device or tie in its own cell, with taps on Metal3
# ---------------------------------------------------------------------------
class Item:
    def __init__(self, name, cell, taps, well=None):
        self.name, self.cell, self.taps, self.well = name, cell, taps, well
        self.box = None
        self.shift = None
        taps = sorted(taps, key=lambda tap: tap[1].x)
        for (net_a, point_a, width_a), (net_b, point_b, width_b) in zip(taps, taps[1:]):
            if point_b.x - point_a.x < (max(width_a, 0.4) + max(width_b, 0.4)) / 2 + METAL_SPACE["Metal3"]:
                raise ValueError(f"{name}: taps of {net_a} and {net_b} too close for their drops")

    def placed_taps(self):
        return [(net, point + self.shift, width) for net, point, width in self.taps]


def drop_width(net):
    return DROP_WIDTH[net_class(net)]


def tap(cell, lower, net, x, y, pad=0.4):
    """Vias from metal lower to Metal3 at (x, y); returns the tap."""
    width = max(pad, drop_width(net))
    low, high = sorted((lower, "Metal3"), key=METALS.index)
    via_stack(cell, low, high, db.DPoint(x, y), width, max(pad, 0.4))
    return (net, db.DPoint(x, y), width)


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()), key=lambda b: b.left)


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def mos_item(layout, name, model, nets, params, rf_drain=False):
    kind = "pmos" if model.endswith("pmos") else "nmos"
    device = pcell(layout, kind, {"w": size(params["w"]), "l": size(params["l"]), "ng": int(params["ng"])})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    activ = shapes_of(device, "Activ")[0]
    strips = [strip for strip in shapes_of(device, "Metal1") if strip.bottom <= activ.bottom + 0.01]
    fingers = shapes_of(device, "GatPoly")
    top, middle = activ.top, activ.center().y

    # gate bar
    gate_x = activ.left - 1.0
    box(cell, "GatPoly", gate_x - 0.3, top + 0.10, fingers[-1].right, top + 0.50)
    box(cell, "Cont", gate_x - 0.08, top + 0.22, gate_x + 0.08, top + 0.38)
    box(cell, "Metal1", gate_x - 0.2, top + 0.10, gate_x + 0.2, top + 0.50)
    taps = [tap(cell, "Metal1", nets["g"], gate_x, top + 0.30)]

    # source bar below
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        box(cell, "Metal1", strip.left, -0.7, strip.right, activ.bottom + 0.05)
    source_x = activ.center().x
    box(cell, "Metal1", sources[0].left, -1.1, max(sources[-1].right, source_x + 0.2), -0.7)
    taps.append(tap(cell, "Metal1", nets["s"], source_x, -0.9))

    # drain bar on Metal2. A narrow drain has room for one Via1 only, so an RF
    # drain is led out on Metal1 instead, above the gate bar.
    drain_x = activ.right + 1.0
    if rf_drain:
        for strip in drains:
            box(cell, "Metal1", strip.left, middle, strip.right, top + 1.10)
        box(cell, "Metal1", drains[0].left, top + 0.70, drain_x + 0.2, top + 1.10)
        taps.append((nets["d"], db.DPoint(drain_x, top + 0.90), DROP_WIDTH["other"]))
    else:
        for strip in drains:
            x = strip.center().x
            box(cell, "Metal1", x - 0.15, middle - 0.2, x + 0.15, middle + 0.2)
            box(cell, "Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
        box(cell, "Metal2", drains[0].left - 0.1, middle - 0.2, drain_x + 0.2, middle + 0.2)
        taps.append(tap(cell, "Metal2", nets["d"], drain_x, middle))

    # n-well ties above a long PMOS, which the ties at its ends don't hold
    # within the kit's latch-up reach (LU.a)
    if kind == "pmos":
        count = math.ceil(activ.width() / TIE_PITCH) - 1
        well_tie = pcell(layout, "ntap1", {"w": "1u", "l": "1u"})
        for index in range(1, count + 1):
            x = activ.left + index * activ.width() / (count + 1)
            if abs(x - source_x) < TIE_STEP:
                x = source_x + TIE_STEP
            x = snap(x)
            cell.insert(db.DCellInstArray(well_tie.cell_index(), db.DTrans(db.DVector(x - 0.5, top + 0.8))))
            taps.append(tap(cell, "Metal1", nets["b"], x, top + 1.3))
    return Item(name, cell, taps, well=nets["b"] if kind == "pmos" else None)


def npn_item(layout, name, nets, params):
    device = pcell(layout, "npn13G2", {"Nx": int(params["Nx"])})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    bars = shapes_of(device, "Metal1")
    base = min(bars, key=lambda b: b.bottom)
    collector = max(bars, key=lambda b: b.top)
    emitter = shapes_of(device, "Metal2")[0]

    x_b, y_b = base.left - 0.6, base.bottom - 0.8
    path(cell, "Metal1", [(base.left + 0.2, base.center().y), (base.left + 0.2, y_b), (x_b, y_b)], 0.3)
    x_c, y_c = collector.right + 0.6, collector.top + 0.6
    path(cell, "Metal1", [(collector.right - 0.2, collector.center().y), (collector.right - 0.2, y_c), (x_c, y_c)], 0.3)
    taps = [tap(cell, "Metal1", nets["b"], x_b, y_b),
            tap(cell, "Metal2", nets["e"], emitter.center().x, emitter.center().y),
            tap(cell, "Metal1", nets["c"], x_c, y_c)]
    return Item(name, cell, taps)


def resistor_item(layout, name, nets, params):
    device = pcell(layout, "rppd", {"w": size(params["w"]), "l": size(params["l"]), "b": int(params["b"])})
    cell = layout.create_cell(name)
    turn = db.DTrans(db.DTrans.R270, db.DVector(0, 0))
    cell.insert(db.DCellInstArray(device.cell_index(), turn))
    ends = sorted((pin.transformed(turn) for pin in shapes_of(device, "Metal1")), key=lambda b: b.left)
    taps = [tap(cell, "Metal1", nets[pin], end.center().x, end.center().y) for pin, end in zip(("1", "2"), ends)]
    return Item(name, cell, taps)


def capacitor_item(layout, name, nets, params):
    """MIM with its top plate (PLUS) led out on TopMetal1 and its bottom plate (MINUS) on Metal5."""
    width, length = params["w"], params["l"]
    if width < 8.0:
        raise ValueError(f"{name}: a MIM of {width} um is too narrow for its two leads")
    device = pcell(layout, "cmim", {"w": size(width), "l": size(length)})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    bottom = shapes_of(device, "Metal5")[0]

    box(cell, "TopMetal1", 1.0, bottom.bottom - 4.4, 3.0, 1.0)
    plus = tap(cell, "TopMetal1", nets["PLUS"], 2.0, bottom.bottom - 3.5, pad=1.8)
    box(cell, "Metal5", width - 3.0, bottom.bottom - 2.0, width - 1.0, bottom.bottom + 0.1)
    minus = tap(cell, "Metal5", nets["MINUS"], width - 2.0, bottom.bottom - 1.4, pad=1.0)
    return Item(name, cell, [plus, minus])


def tie_item(layout, name, kind, net):
    device = pcell(layout, kind, {"w": "1u", "l": "1u"})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    return Item(name, cell, [tap(cell, "Metal1", net, 0.5, 0.5)], well=net if kind == "ntap1" else None)


def make_item(layout, device):
    name, _, model, nets, params = device
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return mos_item(layout, name, model, nets, params)
    if model == "npn13G2":
        return npn_item(layout, name, nets, params)
    if model == "rppd":
        return resistor_item(layout, name, nets, params)
    if model == "cap_cmim":
        return capacitor_item(layout, name, nets, params)
    raise ValueError(f"{name}: no layout for model {model}")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def row_of(device):
    _, _, model, _, _ = device
    if model == "cap_cmim":
        return 0
    if model == "rppd":
        return 1
    return 2 if model == "sg13_lv_pmos" else 3


def tie_plan(items):
    """items with their ties, each tie as (kind, net).

    A substrate tie goes at the row ends and before each NMOS and npn, and an
    n-well tie on each side of a PMOS, one between neighbours in one well.
    """
    plan = [("ptap1", "vss")]
    for item in items:
        if item.well:
            if plan[-1] != ("ntap1", item.well):
                plan.append(("ntap1", item.well))
            plan += [item, ("ntap1", item.well)]
            continue
        if shapes_of(item.cell, "Activ") and not isinstance(plan[-1], tuple):
            plan.append(("ptap1", "vss"))
        plan.append(item)
    if not isinstance(plan[-1], tuple):
        plan.append(("ptap1", "vss"))
    return plan


def with_ties(layout, items, counter):
    """items with the ties of tie_plan, each tie an item of its own."""
    result = []
    for entry in tie_plan(items):
        if isinstance(entry, tuple):
            counter[0] += 1
            entry = tie_item(layout, f"TIE{counter[0]}", *entry)
        result.append(entry)
    return result


def row_width(layout, items):
    """Width of items and their ties as place_row lays them out."""
    width, previous = 0.0, None
    for index, entry in enumerate(tie_plan(items)):
        if isinstance(entry, tuple):
            kind, net = entry
            extent, well = pcell(layout, kind, {"w": "1u", "l": "1u"}).dbbox(), net if kind == "ntap1" else None
        else:
            extent, well = entry.cell.dbbox(), entry.well
        if index:
            width += WELL_GAP if well != previous else ITEM_GAP
        width += extent.width()
        previous = well
    return width


def wrap(layout, rows, width):
    """The items of rows laid into rows no wider than width, ties included.

    The items keep the order of their rows, those of one row grouped by
    well so that one NWell holds them, and a row with room left takes on
    items of the next.
    """
    ordered = []
    for items in rows:
        wells = {}
        for item in items:
            wells.setdefault(item.well, len(wells))
        ordered += sorted(items, key=lambda item: wells[item.well])
    wrapped = [[]]
    for item in ordered:
        if wrapped[-1] and row_width(layout, wrapped[-1] + [item]) > width:
            wrapped.append([])
        wrapped[-1].append(item)
    return wrapped


def place_item(top, item, left, bottom):
    """Place item with its extent's lower left corner at (left, bottom)."""
    extent = item.cell.dbbox()
    item.shift = db.DVector(snap(left - extent.left), snap(bottom - extent.bottom))
    top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(item.shift)))
    item.box = extent.moved(item.shift)


def place_row(top, items, left, row_top):
    """Place items left to right, bottoms aligned; returns the row's bottom."""
    height = max(item.cell.dbbox().height() for item in items)
    bottom = row_top - height
    x = left
    previous = None
    for item in items:
        if previous is not None:
            x += WELL_GAP if item.well != previous.well else ITEM_GAP
        place_item(top, item, x, bottom)
        x = item.box.right
        previous = item
    return bottom


def draw_wells(top, items):
    """One NWell over each run of items that share a well net."""
    run = []
    for item in items + [None]:
        if item is not None and item.well and (not run or run[-1].well == item.well):
            run.append(item)
            continue
        if run:
            extent = db.DBox()
            for member in run:
                extent += member.box
            box(top, "NWell", extent.left - WELL_MARGIN, extent.bottom - WELL_MARGIN,
                extent.right + WELL_MARGIN, extent.top + WELL_MARGIN)
        run = [item] if item is not None and item.well else []


def guard_ring(cell, device_box):
    """Closed ring of substrate diffusion and Metal1 around device_box; returns its outer edge."""
    dbu = cell.layout().dbu
    inner = device_box.enlarged(db.DVector(RING_CLEARANCE, RING_CLEARANCE))
    outer = inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    cell.shapes(layer(cell.layout(), "Activ")).insert(ring)
    cell.shapes(layer(cell.layout(), "Metal1")).insert(ring)
    cell.shapes(layer(cell.layout(), "pSD")).insert(ring.sized(int(round(0.1 / dbu))))

    half = RING_WIDTH / 2
    x = outer.left + 0.3
    while x + 0.46 < outer.right:
        for y in (outer.bottom + half, outer.top - half):
            box(cell, "Cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.5
    y = inner.bottom + 0.3
    while y + 0.46 < inner.top:
        for x in (outer.left + half, outer.right - half):
            box(cell, "Cont", x - 0.08, y, x + 0.08, y + 0.16)
        y += 0.5
    return outer


# ---------------------------------------------------------------------------
# Channels and spines
# ---------------------------------------------------------------------------
def spine_pitch(net):
    return TRACK_WIDTH[net_class(net)] + TRACK_SPACE + 0.4


class Plan:
    """Metal2 tracks of each channel and the Metal3 spine of each net."""

    def __init__(self):
        self.channels = []
        self.spine_x = {}
        self.reach = {}

    def add_channel(self, taps, channel_top):
        nets = []
        for net, _, _ in taps:
            if net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: (net_class(net) != "supply", net))
        tracks, y = {}, channel_top
        for net in nets:
            width = TRACK_WIDTH[net_class(net)]
            tracks[net] = (y - width / 2, width)
            y -= width + TRACK_SPACE
        self.channels.append((taps, tracks))
        return y

    def nets(self):
        return sorted({net for _, tracks in self.channels for net in tracks} | set(self.reach),
                      key=lambda net: (net_class(net) == "supply", net))

    def place_spines(self, right):
        x = right
        for net in self.nets():
            self.spine_x[net] = x - TRACK_WIDTH[net_class(net)] / 2
            x -= spine_pitch(net)
        return x


def draw_drops(cell, plan):
    for taps, tracks in plan.channels:
        for net, point, width in taps:
            track_y, track_width = tracks[net]
            box(cell, "Metal3", point.x - width / 2, track_y - track_width / 2, point.x + width / 2, point.y)
            via_stack(cell, "Metal2", "Metal3", db.DPoint(point.x, track_y), width, track_width)


def draw_net(cell, plan, net):
    """Tracks of net in every channel, and its spine joining them; returns the spine."""
    x = plan.spine_x[net]
    width = TRACK_WIDTH[net_class(net)]
    ys = [(y, width) for y in plan.reach.get(net, [])]
    for taps, tracks in plan.channels:
        if net not in tracks:
            continue
        track_y, track_width = tracks[net]
        ends = [point.x for tap_net, point, _ in taps if tap_net == net] + [x]
        widest = max(tap_width for tap_net, _, tap_width in taps if tap_net == net)
        box(cell, "Metal2", min(ends) - max(width, widest) / 2, track_y - track_width / 2,
            max(ends) + max(width, widest) / 2, track_y + track_width / 2)
        via_stack(cell, "Metal2", "Metal3", db.DPoint(x, track_y), width, track_width)
        ys.append((track_y, track_width))
    low = min(y - w / 2 for y, w in ys)
    high = max(y + w / 2 for y, w in ys)
    box(cell, "Metal3", x - width / 2, low, x + width / 2, high)
    return db.DBox(x - width / 2, low, x + width / 2, high)


def label_port(cell, net, spine):
    layout = cell.layout()
    pin = db.DBox(spine.left, spine.bottom, spine.right, spine.bottom + spine.width())
    cell.shapes(layout.layer(LAYERS["Metal3"][0], 2)).insert(pin)
    text(cell, label_layer(layout, "Metal3"), net, pin.center().x, pin.center().y)


# ---------------------------------------------------------------------------
# RF devices, every terminal led out on full via arrays
# ---------------------------------------------------------------------------
WIRE = {"Metal5": 0.5, "TopMetal1": 1.64}

# contacts on GatPoly: size, space, space in an array of more than four by
# four (Cnt.b1), GatPoly enclosure
CONTACT = (0.16, 0.18, 0.20, 0.07)

# side of the via stack on each RF terminal, um
TAP_SIDE = {"base": 4.0, "gate": 2.75, "source": 4.0}

BASE_STRAP  = 0.5    # Metal1 added along the base bar, on its side away from the emitter
FIELD_DEPTH = 1.55   # the collector bar widened on Metal1 this far away from the emitter
FIELD_GAP   = 1.5    # between the emitter's and the collector's Metal2
DRAIN_PAD   = 1.8    # height of the PMOS drain pad
RPPD_END    = 0.15   # rppd: from the middle of an end's contact to its side towards the body

# The emitter's plate steps back by this much on each metal over the
# collector, so that each edge fringes onto the emitter's own metal below
# rather than onto the collector; the coupling budget between them is 3 fF.
PLATE_STEP = 0.25


def span(lower, upper):
    """The metals from lower to upper."""
    return METALS[METALS.index(lower):METALS.index(upper) + 1]


def stack(cell, lower, upper, region):
    """Region drawn on every metal from lower to upper, with full via arrays between."""
    box(cell, lower, region.left, region.bottom, region.right, region.top)
    via_stack(cell, lower, upper, region.center(), region.width(), region.height())


def rf_npn(layout, name, params):
    """npn13G2 mirrored so that its base bar is on top: (cell, pins, taps).

    The emitter is stacked up to TopMetal1 over the whole device, over the
    base bar as well, so the base bar is widened and led out past that plate
    to a stack of its own. The collector bar is widened downwards onto a
    Metal2 field. pins holds a point of each terminal and taps its extent.
    """
    device = pcell(layout, "npn13G2", {"Nx": int(params["Nx"])})
    cell = layout.create_cell(name)
    flip = db.DTrans(db.DTrans.M0)
    cell.insert(db.DCellInstArray(device.cell_index(), flip))
    bars = [bar.transformed(flip) for bar in shapes_of(device, "Metal1")]
    base = max(bars, key=lambda b: b.top)
    collector = min(bars, key=lambda b: b.bottom)
    emitter = shapes_of(device, "Metal2")[0].transformed(flip)
    extent = device.dbbox().transformed(flip)

    # emitter: Metal2 up over the base bar, then a plate up to TopMetal1 whose
    # edge over the collector steps back on each metal
    plate = db.DBox(emitter.left, emitter.bottom, emitter.right, base.top)
    box(cell, "Metal2", plate.left, plate.bottom, plate.right, plate.top)
    for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        level = db.DBox(plate.left, plate.bottom + PLATE_STEP, plate.right, extent.top)
        box(cell, metal, level.left, level.bottom, level.right, level.top)
        via_array(cell, METALS[METALS.index(metal) - 1], plate & level)
        plate = level

    # base: the bar widened and led past the plate to its stack
    strap_top = base.top + BASE_STRAP
    side = TAP_SIDE["base"]
    middle = (base.bottom + strap_top) / 2
    base_tap = db.DBox(plate.right + RF_SPACE, middle - side / 2, plate.right + RF_SPACE + side, middle + side / 2)
    box(cell, "Metal1", base.left, base.bottom, base_tap.left, strap_top)
    stack(cell, "Metal1", "TopMetal1", base_tap)

    # collector: the bar widened downwards onto a Metal2 field
    field = db.DBox(collector.left, collector.bottom - FIELD_DEPTH, collector.right, emitter.bottom - FIELD_GAP)
    box(cell, "Metal1", collector.left, field.bottom, collector.right, collector.top)
    box(cell, "Metal2", field.left, field.bottom, field.right, field.top)
    via_array(cell, "Metal1", field)

    pins = {"e": emitter.center(), "b": base_tap.center(), "c": db.DPoint(field.center().x, field.bottom)}
    return cell, pins, {"e": plate, "b": base_tap, "c": field}


def rf_pmos(layout, name, params):
    """PMOS with its drain led up onto a pad, its source down onto a stack and its gate out at the lower right.

    Returns (cell, pins, taps) as rf_npn does. The source strips cross the
    gate bar on Metal1. The gate is contacted in a block of poly beyond the
    activ, and its stack keeps OUT_CLEARANCE from the drain pad.
    """
    device = pcell(layout, "pmos", {"w": size(params["w"]), "l": size(params["l"]), "ng": int(params["ng"])})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    activ = shapes_of(device, "Activ")[0]
    strips = [strip for strip in shapes_of(device, "Metal1") if strip.bottom <= activ.bottom + 0.01]
    fingers = shapes_of(device, "GatPoly")
    bottom, top, middle = activ.bottom, activ.top, activ.center().y
    sources, drains = strips[0::2], strips[1::2]

    # drain strips up onto a pad
    pad = db.DBox(activ.left - 0.5, top + 0.25, activ.right + 0.5, top + 0.25 + DRAIN_PAD)
    for strip in drains:
        box(cell, "Metal1", strip.left, top - 0.05, strip.right, pad.bottom)
    stack(cell, "Metal1", "Metal2", pad)

    # gate bar below, contacted in a block beyond the activ
    contacts = db.DBox(activ.right + 0.25, bottom - 1.10, activ.right + 2.45, bottom - 0.10)
    box(cell, "GatPoly", fingers[0].left, bottom - 0.50, contacts.right, bottom - 0.10)
    box(cell, "GatPoly", contacts.left, contacts.bottom, contacts.right, contacts.top)
    width, space, crowded, enclosure = CONTACT
    cut_array(cell, "Cont", width, space, enclosure, contacts, crowded, limit=4)
    side = TAP_SIDE["gate"]
    gate_tap = db.DBox(pad.right + OUT_CLEARANCE, contacts.top - side, pad.right + OUT_CLEARANCE + side, contacts.top)
    box(cell, "Metal1", contacts.left, contacts.bottom, gate_tap.left, contacts.top)
    stack(cell, "Metal1", "TopMetal1", gate_tap)

    # source strips down across the gate bar onto a stack, the well tie joined on Metal1
    tie_x = activ.left - 1.7
    side = TAP_SIDE["source"]
    source_tap = db.DBox(tie_x - 0.5, bottom - 0.7 - side, sources[-1].right, bottom - 0.7)
    for strip in sources:
        box(cell, "Metal1", strip.left, source_tap.top, strip.right, bottom + 0.05)
    box(cell, "Metal1", tie_x - 0.42, source_tap.top, tie_x + 0.42, middle)
    stack(cell, "Metal1", "TopMetal1", source_tap)
    tie = pcell(layout, "ntap1", {"w": "1u", "l": "1u"})
    cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(tie_x - 0.5, middle - 0.5))))
    box(cell, "NWell", tie_x - 0.74, bottom - 0.31, activ.right + 0.31, top + 0.31)

    pins = {"d": db.DPoint(pad.center().x, pad.top), "g": gate_tap.center(), "s": source_tap.center()}
    return cell, pins, {"d": pad, "g": gate_tap, "s": source_tap}


class Mim:
    """A cmim and the metal of each of its two nets: PLUS on the top plate, MINUS on the bottom plate."""

    def __init__(self, layout, device):
        self.name, _, _, nets, params = device
        self.cell = pcell(layout, "cmim", {"w": size(params["w"]), "l": size(params["l"])})
        self.metal = {nets["PLUS"]: "TopMetal1", nets["MINUS"]: "Metal5"}
        self.local = {metal: shapes_of(self.cell, metal)[0] for metal in ("TopMetal1", "Metal5")}
        self.outline = self.local["Metal5"]
        self.plate = {}

    def other(self, net):
        return next(name for name in self.metal if name != net)

    def place(self, top, left, bottom):
        shift = db.DVector(snap(left - self.outline.left), snap(bottom - self.outline.bottom))
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(shift)))
        self.plate = {metal: plate.moved(shift) for metal, plate in self.local.items()}
        self.outline = self.plate["Metal5"]


class Resistor:
    """rppd in a cell of its own, the end on anchor_net at the origin and the body along +x.

    An end whose net taps names is stacked from Metal1 up to the metal taps
    gives, on a square pad of the side it gives, laid outwards from the end;
    the other end gets a bias tap.
    """

    def __init__(self, layout, device, anchor_net, taps):
        self.name, _, _, nets, params = device
        device_cell = pcell(layout, "rppd", {"w": size(params["w"]), "l": size(params["l"]), "b": int(params["b"])})
        ends = dict(zip(("1", "2"), sorted(shapes_of(device_cell, "Metal1"), key=lambda b: b.bottom)))
        near = "1" if nets["1"] == anchor_net else "2"
        far = "2" if near == "1" else "1"
        turn = db.DTrans.R270 if near == "1" else db.DTrans.R90
        start = turn * ends[near].center()
        place = db.DTrans(db.DVector(-start.x, -start.y)) * turn
        self.cell = layout.create_cell(self.name)
        self.cell.insert(db.DCellInstArray(device_cell.cell_index(), place))
        self.net, self.far_net = nets[near], nets[far]
        end = place * ends[far].center()
        self.end = db.DPoint(snap(end.x), snap(end.y))

        self.pads = {}
        for net, point, outward in ((self.net, db.DPoint(0.0, 0.0), -1), (self.far_net, self.end, 1)):
            if net not in taps:
                continue
            upper, side = taps[net]
            inner, outer = point.x - outward * RPPD_END, point.x - outward * RPPD_END + outward * side
            pad = db.DBox(min(inner, outer), point.y - side / 2, max(inner, outer), point.y + side / 2)
            stack(self.cell, "Metal1", upper, pad)
            self.pads[net] = (upper, pad)
        self.far_tap = None if self.far_net in taps else tap(self.cell, "Metal1", self.far_net, self.end.x, self.end.y)

    def place(self, top, anchor, direction):
        """Anchor end at anchor, body towards direction; returns the far end."""
        turn = {"right": db.DTrans.R0, "up": db.DTrans.R90, "left": db.DTrans.R180, "down": db.DTrans.R270}[direction]
        self.trans = db.DTrans(db.DVector(anchor.x, anchor.y)) * turn
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.cell.dbbox().transformed(self.trans)
        return self.trans * self.end

    def pad(self, net):
        """(upper metal, placed pad) of the end on net."""
        upper, pad = self.pads[net]
        return upper, pad.transformed(self.trans)


# ---------------------------------------------------------------------------
# RF wiring
# ---------------------------------------------------------------------------
ATTACH         = 2.0
LEAD_GAP       = 4.0
ROW_GAP_RF     = 6.0
TRUNK_GAP      = 2.0
RF_SPACE       = 2.0
GROUND_WIDTH   = 6.0
GROUND_GAP     = 3.0
GROUND_SETBACK = 2.0
OUT_CLEARANCE  = 5.0
PARALLEL_REACH = 5.0
PARALLEL_RUN   = 40.0
EMITTER_STRAP  = 6.0
OUT_STRAP      = 3.0
S_LINK         = 3.0
PULL_UP_LINK   = 0.6

# side of the pad on a resistor's RF end, by the role of its net
RESISTOR_TAP = {"rf_out": 2.0, "g": 2.75, "b": 2.5, "s": 3.0, "sp": 2.5, "mid": 2.5}

# side of the pad on the sense resistor's end on mid
SENSE_TAP = 1.5

# unit step of each direction a resistor is placed in
STEPS = {"right": (1, 0), "up": (0, 1), "left": (-1, 0), "down": (0, -1)}


class Board:
    """The top cell, with a record of the RF wiring by net and metal."""

    def __init__(self, top):
        self.top = top
        self.rf = []
        self.labels = []
        self.landings = {}
        self.ports = []
        self.extent = db.DBox()

    def shape(self, net, metal, shape):
        box(self.top, metal, shape.left, shape.bottom, shape.right, shape.top)
        self.rf.append((net, metal, shape))
        self.extent += shape

    def wire(self, net, metal, points, width=None):
        half = (width or WIRE[metal]) / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.shape(net, metal, db.DBox(min(x0, x1) - half, min(y0, y1) - half,
                                           max(x0, x1) + half, max(y0, y1) + half))

    def join(self, net, point, lower, upper, size):
        """A square stack of side size between metals lower and upper at point."""
        if lower == upper:
            return
        lower, upper = sorted((lower, upper), key=METALS.index)
        via_stack(self.top, lower, upper, point, size, size)
        for metal in span(lower, upper):
            if metal in WIRE:
                half = max(size, METAL_WIDTH[metal]) / 2
                self.rf.append((net, metal, db.DBox(point.x - half, point.y - half, point.x + half, point.y + half)))

    def pin(self, net, point, pads=()):
        """A device terminal at point, labelled there, and the (metal, DBox) pads of its tap."""
        self.rf += [(net, metal, pad) for metal, pad in pads]
        self.labels.append((net, point))

    def attach(self, mim, net, side, position, width=None, reach=ATTACH):
        """A stub of the plate of net, led reach beyond the MIM on side; returns (end, metal)."""
        metal = mim.metal[net]
        plate, outline = mim.plate[metal], mim.outline
        half = (width or WIRE[metal]) / 2
        if side == "left":
            end = db.DPoint(outline.left - reach, position)
            stub = db.DBox(end.x, position - half, plate.left + 1.0, position + half)
        elif side == "right":
            end = db.DPoint(outline.right + reach, position)
            stub = db.DBox(plate.right - 1.0, position - half, end.x, position + half)
        elif side == "top":
            end = db.DPoint(position, outline.top + reach)
            stub = db.DBox(position - half, plate.top - 1.0, position + half, end.y)
        else:
            end = db.DPoint(position, outline.bottom - reach)
            stub = db.DBox(position - half, end.y, position + half, plate.bottom + 1.0)
        self.shape(net, metal, stub)
        return end, metal

    def port(self, net, point, metal, size):
        self.ports.append((net, point, metal, size))

    def lead(self, net, pin, bottom, width):
        """A transformer pin led down to bottom, on TopMetal1 below its first width."""
        metal, edge = pin
        turn = edge.bottom - width / 2 - 0.5
        self.shape(net, metal, db.DBox(edge.left, turn - width / 2, edge.right, edge.bottom + 0.5))
        self.join(net, db.DPoint(edge.center().x, turn), metal, "TopMetal1", width)
        self.shape(net, "TopMetal1", db.DBox(edge.left, bottom, edge.right, turn))
        self.landings[net] = (db.DPoint(edge.center().x, edge.bottom - 1.0), "TopMetal1")


def separation(first, second):
    """Gap between two boxes in x and in y (negative where they overlap)."""
    return (max(first.left, second.left) - min(first.right, second.right),
            max(first.bottom, second.bottom) - min(first.top, second.top))


def rf_misses(shapes, output=None, quiet=()):
    """Spacing misses of the RF wiring, a list of (net, metal, DBox) shapes.

    Two nets on one metal must be RF_SPACE apart, output OUT_CLEARANCE from
    each net in quiet on any metal, and two nets closer than PARALLEL_REACH
    may run side by side for at most PARALLEL_RUN.
    """
    misses = []
    for index, (net_a, metal_a, box_a) in enumerate(shapes):
        for net_b, metal_b, box_b in shapes[index + 1:]:
            if net_a == net_b:
                continue
            gap_x, gap_y = separation(box_a, box_b)
            gap = max(gap_x, gap_y, 0.0) if min(gap_x, gap_y) < 0 else (gap_x ** 2 + gap_y ** 2) ** 0.5
            where = f"{net_a} and {net_b} at ({box_a.center().x:.2f}, {box_a.center().y:.2f})"
            if metal_a == metal_b and gap < RF_SPACE - 1e-6:
                misses.append(f"{where}: {gap:.2f} um apart on {metal_a}, {RF_SPACE} needed")
            if output in (net_a, net_b) and {net_a, net_b} & set(quiet) and gap < OUT_CLEARANCE - 1e-6:
                misses.append(f"{where}: {gap:.2f} um apart, {OUT_CLEARANCE} needed from {output}")
            run = max(-gap_x, -gap_y)
            if gap < PARALLEL_REACH and run > PARALLEL_RUN + 1e-6:
                misses.append(f"{where}: side by side for {run:.1f} um, {PARALLEL_RUN} at most")
    return misses


# ---------------------------------------------------------------------------
# Signal path
# ---------------------------------------------------------------------------
class Roles:
    """The devices and nets of the signal path, found by their connections."""

    def __init__(self, devices, transformer):
        nets = transformer[3]
        self.e, self.s = nets["LA"], nets["LB"]
        core = [device for device in devices if device[1] == "lna24_core"]

        self.q1 = self.only([d for d in core if d[2] == "npn13G2" and d[3]["e"] == self.e],
                            "npn13G2 with its emitter on LA")
        self.b, self.out = self.q1[3]["b"], self.q1[3]["c"]
        self.m1 = self.only([d for d in core if d[2] == "sg13_lv_pmos" and d[3]["d"] == self.out],
                            "PMOS with its drain on the collector of Q1")
        self.g, self.sp = self.m1[3]["g"], self.m1[3]["s"]

        # Rsp may be split at mid, where the sense resistor taps it
        splits = {net for d in core if d[2] == "rppd" and self.sp in (d[3]["1"], d[3]["2"])
                  for net in (d[3]["1"], d[3]["2"]) if net not in (self.sp, *SUPPLIES)}
        if len(splits) > 1:
            raise ValueError(f"lna24 layout: Rsp splits at {' and '.join(sorted(splits))}, one tap expected")
        self.mid = splits.pop() if splits else None
        self.pull_ups = [d for d in devices if d[2] == "sg13_lv_pmos" and d[3]["d"] == self.g and d is not self.m1]

        caps = [d for d in core if d[2] == "cap_cmim"]
        self.e_caps = [d for d in caps if self.e in d[3].values()]
        self.s_caps = [d for d in caps if self.s in d[3].values()]
        self.rf_nets = {self.e, self.s, self.b, self.g, self.sp, self.out} | ({self.mid} if self.mid else set())
        for device in self.e_caps + self.s_caps:
            self.rf_nets |= set(device[3].values())
        self.shunts = [d for d in caps if d not in self.e_caps + self.s_caps
                       and set(d[3].values()) & self.rf_nets and set(d[3].values()) & set(SUPPLIES)]
        self.resistors = [d for d in core if d[2] == "rppd" and set(d[3].values()) & self.rf_nets]
        taken = [self.q1, self.m1] + self.e_caps + self.s_caps + self.shunts + self.resistors + self.pull_ups
        self.others = [d for d in devices if d[2] != "inductor3" and not any(d is t for t in taken)]

    @staticmethod
    def only(found, what):
        if len(found) != 1:
            raise ValueError(f"lna24 layout: {len(found)} of {what}, one expected")
        return found[0]


def ordered(caps, net, first):
    """caps on net, those whose other net is in first ahead, in that order."""
    def rank(device):
        other = next(value for pin, value in device[3].items() if value != net and pin in ("PLUS", "MINUS"))
        return first.index(other) if other in first else len(first)
    return sorted(caps, key=rank)


def usable(mim, net, side, half):
    """Range along side where a stub of half width half stays on the plate of net."""
    plate = mim.plate[mim.metal[net]]
    low, high = (plate.bottom, plate.top) if side in ("left", "right") else (plate.left, plate.right)
    return low + half + 0.3, high - half - 0.3


def clamp(value, limits):
    return min(max(value, limits[0]), limits[1])


def draw_signal_path(layout, board, roles, pins, width, ports):
    """Place and wire the RF devices at the transformer's pins.

    Q1 sits below LC with M1 under it, the caps on e in a column to the left
    under LA and the caps on s in a column to the right under LB, the shunt
    caps of b beside the first of them, so every RF net is a short run
    between neighbours, on TopMetal1 where it runs further than a device.
    Returns the taps for the core's channel, the taps run straight across to
    their spines, and Q1's ring.
    """
    top = board.top
    la, lc, lb = (pins[name][1] for name in ("LA", "LC", "LB"))
    e, s, b, g, sp, out = roles.e, roles.s, roles.b, roles.g, roles.sp, roles.out
    channel_taps, direct_taps = [], []
    stub = WIRE["TopMetal1"]
    lead_reach = width / 2 + 1.5

    e_mims = [Mim(layout, d) for d in ordered(roles.e_caps, e, list(ports) + [sp])]
    s_mims = [Mim(layout, d) for d in ordered(roles.s_caps, s, [b, g])]
    shunts = [Mim(layout, d) for d in roles.shunts]
    if len(e_mims) != 2 or e_mims[0].other(e) not in ports or e_mims[1].other(e) != sp:
        raise ValueError("lna24 layout: e needs two caps, one to a port and one to the PMOS source")
    if len(s_mims) != 2 or s_mims[0].other(s) != b or s_mims[1].other(s) != g:
        raise ValueError("lna24 layout: s needs two caps, one to the base of Q1 and one to the gate of M1")
    for mim in shunts:
        if b not in mim.metal or mim.other(b) != "vss":
            raise ValueError(f"lna24 layout: no place for {mim.name}, a shunt cap other than from b to vss")
    q1_cell, q1_pins, q1_taps = rf_npn(layout, roles.q1[0], roles.q1[4])
    m1_cell, m1_pins, m1_taps = rf_pmos(layout, roles.m1[0], roles.m1[4])

    # Q1 and its ring below LC
    q1_box = q1_cell.dbbox()
    margin = RING_CLEARANCE + RING_WIDTH
    ceiling = la.bottom - LEAD_GAP - lead_reach
    y_t = ceiling - max(e_mims[0].outline.height(), s_mims[0].outline.height(), q1_box.height() + 2 * margin)
    q1_shift = db.DVector(snap(lc.right - 1.5 + margin - q1_box.left), snap(y_t + margin - q1_box.bottom))
    top.insert(db.DCellInstArray(q1_cell.cell_index(), db.DTrans(q1_shift)))
    ring = guard_ring(top, q1_box.moved(q1_shift))
    board.extent += ring
    q1 = {name: point + q1_shift for name, point in q1_pins.items()}
    q1_taps = {name: tap_box.moved(q1_shift) for name, tap_box in q1_taps.items()}

    # M1 below, drain under the collector
    y_b = y_t - ROW_GAP_RF
    m1_box = m1_cell.dbbox()
    m1_shift = db.DVector(snap(q1["c"].x - m1_pins["d"].x), snap(y_b - m1_box.top))
    top.insert(db.DCellInstArray(m1_cell.cell_index(), db.DTrans(m1_shift)))
    m1_box = m1_box.moved(m1_shift)
    board.extent += m1_box
    m1 = {name: point + m1_shift for name, point in m1_pins.items()}
    m1_taps = {name: tap_box.moved(m1_shift) for name, tap_box in m1_taps.items()}

    # device pins, with the pads of their taps
    board.pin(e, q1["e"], [(metal, q1_taps["e"]) for metal in span("Metal3", "TopMetal1")])
    board.pin(b, q1["b"], [(metal, q1_taps["b"]) for metal in span("Metal1", "TopMetal1")])
    board.pin(g, m1["g"], [(metal, m1_taps["g"]) for metal in span("Metal1", "TopMetal1")])
    board.pin(sp, m1["s"], [(metal, m1_taps["s"]) for metal in span("Metal1", "TopMetal1")])
    board.rf += [(out, metal, m1_taps["d"]) for metal in span("Metal1", "Metal2")]

    # pull-ups of g in a row below the gate's stack, each in a well of its own
    gate = m1_taps["g"]
    pull_ups, drains = [], []
    x_pull, y_pull = gate.center().x, gate.bottom - WELL_GAP
    for device in roles.pull_ups:
        name, _, model, nets, params = device
        item = mos_item(layout, name, model, nets, params, rf_drain=True)
        drain = next(point for net, point, _ in item.taps if net == g)
        extent = item.cell.dbbox()
        place_item(top, item, x_pull - (drain.x - extent.left), y_pull - extent.height())
        tie = tie_item(layout, f"{name}_TIE", "ntap1", item.well)
        place_item(top, tie, item.box.left - ITEM_GAP - tie.cell.dbbox().width(), item.box.bottom)
        draw_wells(top, [tie, item])
        for net, point, tap_width in item.placed_taps() + tie.placed_taps():
            if net == g:
                drains.append(point)
            else:
                channel_taps.append((net, point, tap_width))
        board.extent += item.box
        board.extent += tie.box
        pull_ups.append(item)
        x_pull = item.box.right + 2 * WELL_GAP

    # their drains up to the gate's stack on Metal1
    half = PULL_UP_LINK / 2
    if drains:
        board.shape(g, "Metal1", db.DBox(gate.center().x - half, gate.bottom - 2 * half,
                                         drains[-1].x + half, gate.bottom))
    for point in drains:
        board.shape(g, "Metal1", db.DBox(point.x - half, point.y - half, point.x + half, gate.bottom))

    # columns of caps beside them, a small cap centred on the pin it serves
    pull_right = max((item.box.right for item in pull_ups), default=m1_box.right)
    x_e = la.left - TRUNK_GAP
    x_s = max(lb.left - ATTACH, max(ring.right, m1_box.right, pull_right) + 2 * ATTACH)
    for (first, second), left, pin in ((e_mims, None, q1["e"]), (s_mims, x_s, q1["b"])):
        height = first.outline.height()
        first.place(top, x_e - first.outline.width() if left is None else left,
                    min(max(y_t, pin.y - height / 2), ceiling - height))
        second.place(top, x_e - second.outline.width() if left is None else left, y_b - second.outline.height())
        board.extent += first.outline
        board.extent += second.outline

    # e: the emitter's plate across to the LA lead, which comes down over a
    # Metal5 bridge between the bottom plates of both caps on e
    first, second = e_mims
    plate = q1_taps["e"]
    lead_bottom = second.plate["TopMetal1"].top + RF_SPACE
    bridge = db.DBox(first.outline.right - 1.0, second.outline.top - 1.0, la.right, plate.top)
    board.shape(e, "TopMetal1", db.DBox(la.center().x, plate.bottom, plate.left + 1.0,
                                        max(plate.top, plate.bottom + EMITTER_STRAP)))
    board.shape(e, "Metal5", bridge)
    board.lead(e, pins["LA"], lead_bottom, width)
    via_array(top, "Metal5", db.DBox(la.left, lead_bottom, la.right, bridge.top))

    # rf_in at the port, sp from the source's stack into its cap's top plate
    other = first.other(e)
    end, metal = board.attach(first, other, "left", first.outline.center().y)
    board.port(other, end, metal, WIRE[metal])
    board.landings[other] = (end, metal)
    source = m1_taps["s"]
    board.shape(sp, "TopMetal1", db.DBox(second.plate["TopMetal1"].right - 1.0, source.bottom,
                                         source.left + 1.0, source.top))

    # s: LB down onto the first cap on s, a Metal5 bridge down to the second
    first, second = s_mims
    x_lead = clamp(lb.center().x, usable(first, s, "top", min(width, first.outline.width() - 1.2) / 2))
    end, metal = board.attach(first, s, "top", x_lead, min(width, first.outline.width() - 1.2), lead_reach)
    board.join(s, end, metal, "TopMetal1", width)
    board.lead(s, pins["LB"], end.y - width / 2, width)
    board.wire(s, "TopMetal1", [(lb.center().x, end.y), (end.x, end.y)], width)
    x_link = clamp(x_s + 3.0, usable(first, s, "bottom", S_LINK / 2))
    board.shape(s, "Metal5", db.DBox(x_link - S_LINK / 2, second.outline.top - 1.0,
                                     x_link + S_LINK / 2, first.outline.bottom + 1.0))

    # b and g across on TopMetal1 into their caps' top plates
    base = q1_taps["b"]
    board.shape(b, "TopMetal1", db.DBox(base.left, base.bottom, first.plate["TopMetal1"].left + 1.0, base.top))
    board.shape(g, "TopMetal1", db.DBox(gate.left, gate.bottom, second.plate["TopMetal1"].left + 1.0, gate.top))

    # shunt caps of b in a row beside the first cap on s, top plate to top plate,
    # each bottom plate run straight across to vss
    previous = first
    grounds = []
    for mim in shunts:
        mim.place(top, previous.outline.right + RF_SPACE, previous.outline.center().y - mim.outline.height() / 2)
        board.extent += mim.outline
        plates = previous.plate["TopMetal1"], mim.plate["TopMetal1"]
        board.shape(b, "TopMetal1", db.DBox(plates[0].right - 1.0, base.bottom, plates[1].left + 1.0, base.top))
        end, metal = board.attach(mim, "vss", "right", mim.outline.center().y, 2.0, ATTACH + 1.0)
        via_stack(top, "Metal3", metal, end, 2.0, 2.0)
        direct_taps.append(("vss", end, TRACK_WIDTH["supply"]))
        grounds.append((mim, end, metal))
        previous = mim

    # rf_out from the collector's field down onto the drain pad, the port on a Metal3 landing halfway
    strap = db.DBox(q1["c"].x - OUT_STRAP / 2, m1["d"].y - 0.5, q1["c"].x + OUT_STRAP / 2, q1["c"].y + 0.5)
    board.shape(out, "Metal2", strap)
    landing = db.DBox(strap.left, strap.center().y - OUT_STRAP / 2, strap.right, strap.center().y + OUT_STRAP / 2)
    board.shape(out, "Metal3", landing)
    via_array(top, "Metal2", landing)
    board.port(out, landing.center(), "Metal3", OUT_STRAP)
    board.pin(out, landing.center())

    # resistors, each hung from its RF net by the pad on its end: the pad of
    # an end on rf_out or sp overlaps the strap or stack by 0.5, that on b
    # takes a Metal2 link from the base's stack, that on s a stub of its cap
    y_gap = y_t - 2.5
    reach = {net: RESISTOR_TAP[role] - RPPD_END for net, role in ((out, "rf_out"), (b, "b"), (s, "s"), (sp, "sp"))}
    sites = {
        (out, g):    (db.DPoint(strap.right - 0.5 + reach[out], y_gap), "right", None),
        (out, None): (db.DPoint(strap.left + 0.5 - reach[out], y_gap), "left", None),
        (b, None):   (db.DPoint(ring.right + 0.5 + RESISTOR_TAP["b"] / 2,
                                base.center().y + reach[b] - RESISTOR_TAP["b"] / 2), "up", None),
        (s, None):   (db.DPoint(second.outline.right + 0.5 + reach[s],
                                min(second.outline.bottom + 3.0, second.outline.top - 6.0)), "right", second),
        (sp, None):  (db.DPoint(source.center().x, source.bottom + 0.5 - reach[sp]), "down", None),
    }
    taps = {out: ("Metal2", RESISTOR_TAP["rf_out"]), g: ("TopMetal1", RESISTOR_TAP["g"]),
            b: ("Metal2", RESISTOR_TAP["b"]), s: ("Metal5", RESISTOR_TAP["s"]), sp: ("Metal1", RESISTOR_TAP["sp"])}
    mid = roles.mid
    if mid:
        taps[mid] = ("Metal3", RESISTOR_TAP["mid"])
    site_taps = {}
    used = set()

    # the resistors on mid hang from the end of the one on sp, so they come after it
    def ends(device):
        return set(device[3][pin] for pin in ("1", "2"))

    for device in sorted(roles.resistors, key=lambda device: mid in ends(device) and sp not in ends(device)):
        nets = ends(device)
        key = next((key for key in sites
                    if key[0] in nets and (key[1] is None or key[1] in nets) and key not in used), None)
        if key is None:
            raise ValueError(f"lna24 layout: no place for {device[0]} between {' and '.join(sorted(nets))}")
        used.add(key)
        anchor, direction, mim = sites[key]
        wanted = site_taps.get(key, {net: taps[net] for net in nets if net in taps})
        resistor = Resistor(layout, device, key[0], wanted)
        far = resistor.place(top, anchor, direction)
        board.extent += resistor.box
        for net in resistor.pads:
            upper, pad = resistor.pad(net)
            metals = span("Metal1", upper)
            if "Metal3" in metals:
                board.pin(net, pad.center(), [(metal, pad) for metal in metals])
            else:
                board.rf += [(net, metal, pad) for metal in metals]
        if mim is not None:
            _, pad = resistor.pad(key[0])
            board.attach(mim, key[0], "right", anchor.y, pad.height(), pad.left + 1.0 - mim.outline.right)
        if key == (b, None):
            _, pad = resistor.pad(b)
            board.shape(b, "Metal2", db.DBox(base.right - 0.5, pad.bottom, pad.left + 0.5, pad.top))
        if resistor.far_tap is not None:
            taps_of = direct_taps if direction in ("right", "up") and key[0] != out else channel_taps
            taps_of.append((resistor.far_net, far, resistor.far_tap[2]))
            continue

        # The half of Rsp to the supply goes on in the same direction, its
        # end's contacts inside the pad on mid, so the stack current crosses
        # no more than the pad. The sense resistor leaves the pad sideways.
        if resistor.far_net == mid:
            _, pad = resistor.pad(mid)
            step_x, step_y = STEPS[direction]
            length = RESISTOR_TAP["mid"] - 2 * RPPD_END
            for supply in SUPPLIES:
                sites[(mid, supply)] = (db.DPoint(far.x + step_x * length, far.y + step_y * length), direction, None)
                site_taps[(mid, supply)] = {supply: ("Metal3", RESISTOR_TAP["mid"])}
            sites[(mid, None)] = (db.DPoint(pad.right - 0.5 + SENSE_TAP - RPPD_END, pad.center().y), "right", None)
            site_taps[(mid, None)] = {mid: ("Metal1", SENSE_TAP)}
            continue

        # The bias loop holds the drop from the supply to mid, so the wiring
        # from the supply's spine to the end of Rsp adds to the sensed
        # resistance. That end runs straight across at the supply's width.
        if resistor.far_net in SUPPLIES:
            _, pad = resistor.pad(resistor.far_net)
            direct_taps.append((resistor.far_net, pad.center(), TRACK_WIDTH["supply"]))
            continue
        if resistor.far_net != g:
            raise ValueError(f"lna24 layout: no route from {device[0]} to {resistor.far_net}")

        # far end of the feedback resistor back along its underside into the gate cap's top
        _, pad = resistor.pad(g)
        if far.x >= x_link + 4.0:
            x_top = min(far.x, usable(second, g, "top", stub / 2)[1])
            end, _ = board.attach(second, g, "top", x_top, stub, pad.bottom - second.outline.top)
            board.wire(g, "TopMetal1", [(pad.right - stub / 2, end.y), (end.x, end.y)])
        else:
            board.wire(g, "TopMetal1", [(far.x, far.y), (far.x, m1["g"].y)])
    # The shunt caps ground the base divider, so each bottom plate goes up to
    # TopMetal2 and round the signal path to LC, clear of the b and s routes.
    lc = pins["LC"][1]
    floor = board.extent.bottom - GROUND_GAP - GROUND_WIDTH
    for mim, end, metal in grounds:
        # the run down keeps an RF space clear of every RF route beside it
        reach = [shape.right for net, _, shape in board.rf
                 if net in roles.rf_nets and shape.top > floor and shape.bottom < end.y + GROUND_WIDTH / 2
                 and shape.right > mim.outline.right]
        left = max([mim.outline.right + GROUND_SETBACK] + [right + RF_SPACE for right in reach])
        pad = db.DBox(left, end.y - GROUND_WIDTH / 2, left + GROUND_WIDTH, end.y + GROUND_WIDTH / 2)
        box(top, metal, end.x - 1.0, pad.bottom, pad.right, pad.top)
        stack(top, metal, "TopMetal2", pad)
        box(top, "TopMetal2", pad.left, floor, pad.right, pad.top)
        box(top, "TopMetal2", min(lc.left, pad.left), floor, max(lc.right, pad.right), floor + GROUND_WIDTH)
        board.extent += db.DBox(min(lc.left, pad.left), floor, max(lc.right, pad.right), pad.top)
    return channel_taps, direct_taps, ring


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
def build(table):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("lna24")

    # transformer
    geometry = dict(table["transformer"])
    devices = flatten(table)
    transformers = [device for device in devices if device[2] == "inductor3"]
    if len(transformers) != 1:
        raise ValueError(f"lna24 needs one inductor3, found {len(transformers)}")
    pins = draw_transformer(top, geometry)
    width = read_geometry(geometry)["width_um"]
    ports = table["cells"]["lna24"]["ports"]

    # signal path, drawn mirrored in a cell of its own when LA is right of LB
    roles = Roles(devices, transformers[0])
    frame = db.DTrans()
    board = Board(top)
    if pins["LA"][1].center().x > pins["LB"][1].center().x:
        frame = db.DTrans(db.DTrans.M90)
        board = Board(layout.create_cell("lna24_rf"))
        top.insert(db.DCellInstArray(board.top.cell_index(), frame))
    local = {name: (metal, pin.transformed(frame)) for name, (metal, pin) in pins.items()}
    channel_taps, direct_taps, ring = draw_signal_path(layout, board, roles, local, width, ports)
    misses = rf_misses([shape for shape in board.rf if shape[0] in roles.rf_nets], roles.out, (roles.g,))
    if misses:
        raise ValueError("lna24 layout: RF wiring out of its rules:\n  " + "\n  ".join(misses))
    channel_taps = [(net, frame * point, tap_width) for net, point, tap_width in channel_taps]
    direct_taps = [(net, frame * point, tap_width) for net, point, tap_width in direct_taps]

    # Mirrored, the caps on s face away from the spines, so their far ends drop into the channel.
    if frame.is_mirror():
        channel_taps, direct_taps = channel_taps + direct_taps, []
    labels = [(net, frame * point) for net, point in board.labels]
    extent = board.extent.transformed(frame)
    ring = ring.transformed(frame)
    for net, point, metal, size in board.ports:
        point = frame * point
        top.shapes(layout.layer(LAYERS[metal][0], 2)).insert(db.DBox(point.x - size / 2, point.y - size / 2,
                                                                      point.x + size / 2, point.y + size / 2))
        text(top, label_layer(layout, metal), net, point.x, point.y)

    # vss from LC to Q1's ring and down to the core's channel
    lc_metal, lc = pins["LC"]
    vss_point = db.DPoint(lc.center().x, extent.bottom - ROW_GAP)
    box(top, "TopMetal2", lc.left, vss_point.y - 1.0, lc.right, lc.bottom + 0.5)
    via_stack(top, lc_metal, "TopMetal2", db.DPoint(lc.center().x, lc.bottom - width / 2), width, width)

    # vss is the primary's ground, so the port sits on the LC strap
    port = db.DPoint(lc.center().x, lc.bottom - 1.5 * width)
    top.shapes(layout.layer(LAYERS["TopMetal2"][0], 2)).insert(db.DBox(port.x - 1.0, port.y - 1.0, port.x + 1.0, port.y + 1.0))
    text(top, label_layer(layout, "TopMetal2"), "vss", port.x, port.y)
    ring_tie = db.DPoint(ring.left + RING_WIDTH / 2 if not frame.is_mirror() else ring.right - RING_WIDTH / 2,
                         ring.bottom + 1.0)
    via_stack(top, "Metal1", "TopMetal2", ring_tie, 2.0, 2.0)
    via_stack(top, "Metal3", "TopMetal2", vss_point, 2.0, 2.0)
    channel_taps.append(("vss", vss_point, TRACK_WIDTH["supply"]))
    labels.append(("vss", ring_tie))

    # bias cell to the right, its spines between
    plan = Plan()
    rows = [[] for _ in range(4)]
    for device in roles.others:
        rows[row_of(device)].append(make_item(layout, device))
    rows = [row for row in rows if row]
    nets = {net for row in rows for item in row for net, _, _ in item.taps}
    nets |= {net for net, _, _ in channel_taps + direct_taps} | {"vdd", "vss"}
    spine_right = extent.right + 3.0 + sum(spine_pitch(net) for net in nets)
    left = spine_right + 2.0
    y = lc.bottom - LEAD_GAP + ROW_GAP
    counter = [0]

    # rows wrap at the right edge of the block so far, so the bias adds no width
    rows = wrap(layout, rows, top.dbbox().right - left)
    for items in rows:
        items = with_ties(layout, items, counter)
        bottom = place_row(top, items, left, y - ROW_GAP)
        draw_wells(top, items)
        taps = [tap for item in items for tap in item.placed_taps()]
        y = plan.add_channel(taps, bottom - ROW_GAP)
    plan.add_channel(channel_taps, min(extent.bottom - ROW_GAP, min(point.y for _, point, _ in channel_taps), y) - 1.5)
    for net, point, _ in direct_taps:
        plan.reach.setdefault(net, []).append(point.y)

    # wiring of the bias nets and supplies
    plan.place_spines(spine_right)
    draw_drops(top, plan)
    for net, point, _ in direct_taps:
        track = TRACK_WIDTH[net_class(net)]
        spine = db.DPoint(plan.spine_x[net], point.y)
        box(top, "Metal4", point.x - track / 2, point.y - track / 2, spine.x + track / 2, point.y + track / 2)
        via_stack(top, "Metal3", "Metal4", point, track, track)
        via_stack(top, "Metal3", "Metal4", spine, track, track)
    spines = {net: draw_net(top, plan, net) for net in plan.spine_x}
    for net in ports:
        if net in spines and net != "vss":
            label_port(top, net, spines[net])

    # labels for the extraction copy, one on every net
    labels += [(net, point) for taps, _ in plan.channels for net, point, _ in taps]
    for net in roles.rf_nets - {net for net, _ in labels}:
        if net not in board.landings:
            raise ValueError(f"lna24 layout: no place for a label on {net}")
        point, metal = board.landings[net]
        via_stack(board.top, "Metal3", metal, point, WIRE["TopMetal1"], WIRE["TopMetal1"])
        labels.append((net, frame * point))
    rf = [(net, metal, shape.transformed(frame)) for net, metal, shape in board.rf if net in roles.rf_nets]
    return layout, labels, rf


# ---------------------------------------------------------------------------
# Extraction inputs
# ---------------------------------------------------------------------------
# Magic merges e, s and vss through the spiral, so the extraction reads two
# copies. layout/copies.py makes the wiring copy from the GDS and the net
# file written here, and the windings copy is written here.
NETS_FILE = "lna24_nets.json"
CUT_GAP   = 2.0


def schematic_net(net, instances):
    """Net name of the flattened schematic: CORE_e becomes xcore_e."""
    head, _, tail = net.partition("_")
    return f"x{head.lower()}_{tail}" if tail and head in instances else net


def windings_copy(layout, geometry):
    """The windings alone, the bus cut at LC, each winding labelled."""
    copy = db.Layout()
    copy.technology_name = layout.technology_name
    copy.dbu = layout.dbu
    top = copy.create_cell(WINDINGS_CELL)
    source = layout.cell(WINDINGS_CELL)
    _, pins, _ = transformer_layout(geometry)
    g = read_geometry(geometry)
    width, space = g["width_um"], g["space_um"]
    primary, secondary = turn_half_sides(geometry)
    bus_y = -(g["outer_um"] / 2 + space + width / 2)
    cut_x = pins["LC"][1].center().x
    cut = db.Region(db.DBox(cut_x - CUT_GAP / 2, bus_y - width, cut_x + CUT_GAP / 2, bus_y + width).to_itype(copy.dbu))
    for name in ("TopMetal1", "TopVia2", "TopMetal2"):
        region = db.Region(source.begin_shapes_rec(layer(layout, name)))
        if name == "TopMetal2":
            region -= cut
        top.shapes(layer(copy, name)).insert(region)
    text(top, label_layer(copy, "TopMetal2"), "primary", -primary[0], 0.0)
    text(top, label_layer(copy, "TopMetal2"), "secondary", -secondary[0], 0.0)
    return copy


def net_record(labels, rf, instances):
    """Label places in order of preference, RF device pins first, and the drawn RF wiring, by schematic net."""
    places, seen = [], set()
    for net, point in labels:
        key = (schematic_net(net, instances), round(point.x, 3), round(point.y, 3))
        if key not in seen:
            seen.add(key)
            places.append(list(key))
    wiring = [[schematic_net(net, instances), metal, round(shape.left, 3), round(shape.bottom, 3),
               round(shape.right, 3), round(shape.top, 3)] for net, metal, shape in rf]
    return {"labels": places, "label_metal": "Metal3", "rf": wiring}


def write_layout(table_path, out_path):
    table = read_table(table_path)
    layout, labels, rf = build(table)
    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    layout.write(out_path)
    instances = {instance["name"] for instance in table["cells"]["lna24"]["instances"]}
    with open(os.path.join(folder, NETS_FILE), "w") as handle:
        json.dump(net_record(labels, rf, instances), handle, indent=1)
    windings_copy(layout, dict(table["transformer"])).write(os.path.join(folder, f"{WINDINGS_CELL}.gds"))


# KLayout runs a script with its definitions out of reach of its functions, so
# the script loads itself as a module and runs that.
if __name__ == "__main__":
    loader = importlib.util.spec_from_file_location("lna24_layout", os.path.abspath(__file__))
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    module.write_layout(table, out)  # noqa: F821 (set by klayout -rd)
