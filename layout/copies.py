# ---------------------------------------------------------------------------
# copies.py: wiring copy of the lna24 drawing for Magic
# ---------------------------------------------------------------------------
import importlib.util
import json
import os

import klayout.db as db

WINDINGS_CELL = "lna24_windings"
WIRING_CELL   = "lna24_wiring"
STUB_PREFIX   = "stub_"

# npn13G2 layers that make Magic extract the device; extresist crashes on
# the unconnected emitter node that Magic gives it, so they are cleared and
# each terminal becomes a port of a stub cell instead
HBT_LAYERS    = [(1, 0), (1, 20), (6, 0), (7, 21), (14, 0), (26, 0), (33, 0), (51, 0), (63, 0)]
EMITTER_LAYER = (33, 0)
HBT_TEXT      = (63, 0)
HBT_PINS      = {"c": (8, 2), "b": (8, 2), "e": (10, 2)}

# transformer pins and their names
IND_PIN  = (27, 2)
IND_TEXT = (27, 25)

# metals: drawing, pin and label datatypes
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING, PIN, LABEL = 0, 2, 25

STUB_SIZE = 0.2


class CopyError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading the drawing
# ---------------------------------------------------------------------------
def texts(cell, layer_index):
    """(string, DPoint) of every text on a layer, in cell coordinates."""
    found = []
    shapes = cell.begin_shapes_rec(layer_index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, db.DPoint(text.x, text.y) * cell.layout().dbu))
        shapes.next()
    return found


def boxes(cell, layer_index):
    """Merged shapes of a layer as DBoxes."""
    dbu = cell.layout().dbu
    return [polygon.bbox().to_dtype(dbu) for polygon in db.Region(cell.begin_shapes_rec(layer_index)).merged().each()]


def layer_of(layout, pair):
    found = layout.find_layer(*pair)
    return found if found is not None else layout.layer(*pair)


def ports(top):
    """Port labels of the top cell: a text on a metal's label layer over that metal's pin shape."""
    layout = top.layout()
    found = []
    for metal, number in METALS.items():
        pins = boxes(top, layer_of(layout, (number, PIN)))
        for name, point in texts(top, layer_of(layout, (number, LABEL))):
            if any(pin.contains(point) for pin in pins):
                found.append((name, metal, point))
    return found


def transformer_pins(top):
    """LA, LC and LB: the pin box under each name, and the lead metal that reaches it."""
    layout = top.layout()
    pins = boxes(top, layer_of(layout, IND_PIN))
    found = {}
    for name, point in texts(top, layer_of(layout, IND_TEXT)):
        near = [pin for pin in pins if pin.enlarged(db.DVector(1.0, 1.0)).contains(point)]
        if len(near) != 1:
            raise CopyError(f"the transformer pin {name} has {len(near)} pin boxes near its name")
        found[name] = near[0]
    missing = {"LA", "LC", "LB"} - set(found)
    if missing:
        raise CopyError(f"the drawing has no transformer pin {', '.join(sorted(missing))}")
    return found


def bipolars(top):
    """Every npn13G2 of the drawing: its extent, emitter count and pin boxes, read from its own shapes."""
    layout = top.layout()
    emitter = layout.find_layer(*EMITTER_LAYER)
    if emitter is None:
        return []
    found = []
    instances = top.begin_instances_rec()
    while not instances.at_end():
        cell = instances.inst_cell()
        if not cell.shapes(emitter).is_empty():
            found.append(_bipolar(cell, instances.dtrans() * instances.inst_dtrans()))
        instances.next()
    return found


def _bipolar(cell, trans):
    layout = cell.layout()
    extent = cell.dbbox().transformed(trans)
    emitters = db.Region(cell.begin_shapes_rec(layout.find_layer(*EMITTER_LAYER))).merged()
    names = {name.lower(): trans * point for name, point in texts(cell, layer_of(layout, HBT_TEXT))
             if name.lower() in HBT_PINS}
    pins = {}
    for pin, pair in HBT_PINS.items():
        if pin not in names:
            raise CopyError(f"the npn13G2 at {extent.center()} has no pin name {pin.upper()}")
        shapes = [shape.transformed(trans) for shape in boxes(cell, layer_of(layout, pair))]
        if not shapes:
            raise CopyError(f"the npn13G2 at {extent.center()} has no pin shape on {pair[0]}/{pair[1]}")
        pins[pin] = min(shapes, key=lambda shape: shape.center().distance(names[pin]))
    if pins["b"] == pins["c"]:
        raise CopyError(f"the npn13G2 at {extent.center()} has one pin shape for its base and collector")
    return {"extent": extent, "nx": emitters.count(), "pins": pins}


# ---------------------------------------------------------------------------
# Wiring copy
# ---------------------------------------------------------------------------
def landing(top, pin, candidates):
    """The first of the candidate metals that overlaps the pin box, and the middle of the overlap."""
    layout = top.layout()
    area = db.Region(pin.to_itype(layout.dbu))
    for metal in candidates:
        overlap = (db.Region(top.shapes(layer_of(layout, (METALS[metal], DRAWING)))) & area).merged()
        if not overlap.is_empty():
            return metal, overlap.bbox().to_dtype(layout.dbu).center()
    raise CopyError(f"no metal of {', '.join(candidates)} reaches the pin at ({pin.center().x:.3f}, "
                    f"{pin.center().y:.3f})")


def stub(layout, name, pins):
    """A cell of ports only, one small square on each pin's metal; Magic extracts it as a black box."""
    cell = layout.create_cell(name)
    for pin, (metal, point) in pins.items():
        square = db.DBox(point.x - STUB_SIZE / 2, point.y - STUB_SIZE / 2, point.x + STUB_SIZE / 2,
                         point.y + STUB_SIZE / 2)
        number = METALS[metal]
        cell.shapes(layer_of(layout, (number, DRAWING))).insert(square)
        cell.shapes(layer_of(layout, (number, PIN))).insert(square)
        cell.shapes(layer_of(layout, (number, LABEL))).insert(db.DText(pin, db.DTrans(db.DVector(point.x, point.y))))
    return cell


def clear_texts_and_pins(layout, cell):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        if info.datatype == PIN:
            shapes.clear()
            continue
        for shape in list(shapes.each()):
            if shape.is_text():
                shapes.erase(shape)


def wiring_copy(source, record):
    """The drawing without its windings, flattened, one label a net and stubs at the HBT and transformer pins.

    Returns the copy and the record of what it holds: each stub with its
    pins, each npn13G2's emitter count, and the label of each net.
    """
    layout = db.Layout()
    layout.assign(source)
    top = layout.top_cell()
    windings = layout.cell(WINDINGS_CELL)
    if windings is None:
        raise CopyError(f"the drawing has no cell {WINDINGS_CELL}")
    for instance in list(top.each_inst()):
        if instance.cell_index == windings.cell_index():
            instance.delete()
    layout.delete_cell(windings.cell_index())

    port_labels = ports(top)
    port_nets = {name for name, _, _ in port_labels}
    transformer = transformer_pins(top)
    hbts = bipolars(top)
    if not hbts:
        raise CopyError("the drawing has no npn13G2")

    top.flatten(-1, True)
    top.name = WIRING_CELL
    clear_texts_and_pins(layout, top)

    # device layers of each HBT out, its terminals kept as metal
    for hbt in hbts:
        area = db.Region(hbt["extent"].to_itype(layout.dbu))
        for pair in HBT_LAYERS:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            remaining = db.Region(top.shapes(index)) - area
            top.shapes(index).clear()
            top.shapes(index).insert(remaining)

    # one label a net: the port's own, else the first place on record
    for name, metal, point in port_labels:
        top.shapes(layer_of(layout, (METALS[metal], LABEL))).insert(db.DText(name, db.DTrans(db.DVector(point.x, point.y))))
        top.shapes(layer_of(layout, (METALS[metal], PIN))).insert(db.DBox(point, point).enlarged(db.DVector(0.1, 0.1)))
    chosen = {}
    for net, x, y in record["labels"]:
        if net in port_nets or net in chosen:
            continue
        chosen[net] = (x, y)
        label = layer_of(layout, (METALS[record["label_metal"]], LABEL))
        top.shapes(label).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    # stubs
    stubs = []
    for index, hbt in enumerate(sorted(hbts, key=lambda h: (h["extent"].left, h["extent"].bottom)), 1):
        pins = {pin: ("Metal2" if pin == "e" else "Metal1", shape.center()) for pin, shape in hbt["pins"].items()}
        name = f"{STUB_PREFIX}npn13G2_{index}"
        cell = stub(layout, name, pins)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        stubs.append({"cell": name, "model": "npn13G2", "nx": hbt["nx"],
                      "pins": {pin: [metal, round(point.x, 3), round(point.y, 3)] for pin, (metal, point) in pins.items()}})
    pins = {}
    for name, shape in transformer.items():
        pins[name] = landing(top, shape, ["TopMetal1", "TopMetal2"])
    cell = stub(layout, f"{STUB_PREFIX}inductor3", pins)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    stubs.append({"cell": cell.name, "model": "inductor3",
                  "pins": {pin: [metal, round(point.x, 3), round(point.y, 3)] for pin, (metal, point) in pins.items()}})

    layout.cleanup([top.cell_index()])
    return layout, {"stubs": stubs, "labels": {net: list(point) for net, point in chosen.items()},
                    "ports": sorted(port_nets), "rf": record["rf"]}


def write_copy(gds_path, nets_path, out_path):
    source = db.Layout()
    source.read(gds_path)
    with open(nets_path) as handle:
        record = json.load(handle)
    layout, held = wiring_copy(source, record)
    layout.write(out_path)
    with open(os.path.splitext(out_path)[0] + ".json", "w") as handle:
        json.dump(held, handle, indent=1)


# KLayout runs a script with its definitions out of reach of its functions, so
# the script loads itself as a module and runs that.
if __name__ == "__main__":
    loader = importlib.util.spec_from_file_location("lna24_copies", os.path.abspath(__file__))
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    module.write_copy(gds, nets, out)  # noqa: F821 (set by klayout -rd)
