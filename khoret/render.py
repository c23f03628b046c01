# ---------------------------------------------------------------------------
# render.py: cell, model and bench templates to files
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path

import jinja2

from . import spec as specfile

CELLS = ("lna24_core", "lna24_bias", "lna24")

# pin names of the kit devices, in instance order
PINS = {
    "npn13G2":      ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd":         ("1", "2", "bn"),
    "cap_cmim":     ("PLUS", "MINUS"),
    "inductor3":    ("LA", "LC", "LB", "B"),
}


class RenderError(RuntimeError):
    pass


def micro(value):
    """A length in um as a SPICE value with the u suffix."""
    return f"{float(value):.6g}u"


def environment(root):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(root)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=False)
    env.filters["um"] = micro
    return env


# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------
def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise RenderError(f"can't read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def device_table(text):
    """Ports and devices of every .subckt in a rendered netlist, lengths in um."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]

    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "devices": [], "instances": []}
            cells[words[1]] = current
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            if model in PINS:
                pins = PINS[model]
                if len(nodes) != len(pins):
                    raise RenderError(f"line {number}: {words[0]} has {len(nodes)} nodes, {model} takes {len(pins)}")
                sizes = {}
                for key, value in params.items():
                    number_value = _number(value)
                    sizes[key] = number_value * 1e6 if key in ("w", "l", "s", "d") else number_value
                current["devices"].append({"name": words[0][1:], "model": model,
                                           "nets": dict(zip(pins, nodes)), "params": sizes})
            elif model in ports:
                if len(nodes) != len(ports[model]):
                    raise RenderError(f"line {number}: {words[0]} has {len(nodes)} nodes, {model} takes {len(ports[model])}")
                current["instances"].append({"name": words[0][1:], "cell": model,
                                             "nets": dict(zip(ports[model], nodes))})
            else:
                raise RenderError(f"line {number}: {words[0]} places {model}, which is neither a kit device nor a cell of the file")
        elif current is not None and not head.startswith((".", "+")):
            raise RenderError(f"line {number}: only kit devices and cells may be placed, not {words[0]}")
    return cells


# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------
def winding_sizes(geometry):
    """w, s, d and nr_r of the transformer as the kit's LVS deck measures the drawing."""
    # The deck counts the separate TopMetal2 shapes as turns (the primary, and
    # the secondary with the LC bus) and takes d as the outer side less
    # 2 (nr_r - 1) s and 2 nr_r w.
    shapes = 2
    diameter = geometry["outer_um"] - 2 * (shapes - 1) * geometry["space_um"] - 2 * shapes * geometry["width_um"]
    if diameter <= 0:
        raise RenderError(f"the transformer's inner diameter as the LVS deck measures it is {diameter:g} um")
    return {"w": geometry["width_um"], "s": geometry["space_um"], "d": diameter, "nr_r": shapes}


def render_cells(spec, root, out):
    env = environment(root / "cells")
    context = {"spec_path": spec["path"], "origin": spec["point"]["origin"],
               "core": spec["point"]["core"], "bias": spec["point"]["bias"],
               "winding": winding_sizes(spec["transformer"])}
    texts = {cell: env.get_template(f"{cell}.spice.j2").render(context) for cell in CELLS}
    folder = out / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("lna24_core", "lna24_bias"):
        (folder / f"{cell}.spice").write_text(texts[cell])
    top = texts["lna24"] + "\n" + texts["lna24_core"] + "\n" + texts["lna24_bias"]
    (folder / "lna24.spice").write_text(top)

    table = {"cells": device_table(top), "transformer": spec["transformer"], "spec": spec["path"]}
    (folder / "lna24.json").write_text(json.dumps(table, indent=2) + "\n")
    return folder


def render_model(spec, root, out):
    from . import transformer
    env = environment(root / "models")
    parameters = transformer.model_parameters(spec["transformer"], spec["transformer"])
    folder = out / "models"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "transformer.spice").write_text(env.get_template("transformer.spice.j2").render(parameters))
    return folder


def render_benches(root, out):
    from . import measure
    env = environment(root / "benches")
    folder = out / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    templates = sorted((root / "benches").glob("*.sp.j2"))
    if not templates:
        raise RenderError(f"no bench templates in {root / 'benches'}")
    for template in templates:
        name = template.name[:-len(".j2")]
        (folder / name).write_text(env.get_template(template.name).render(measure.settings()))
    return folder


def render_all(spec_path, root=".", out="build"):
    root, out = Path(root), Path(out)
    spec = specfile.load(spec_path)
    render_cells(spec, root, out)
    render_model(spec, root, out)
    render_benches(root, out)
    return spec
