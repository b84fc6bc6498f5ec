import hashlib
import json
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).absolute().parent.parent
CACHE = ROOT / "build" / "layout" / "devices"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# port labels: pin shape on datatype 2, text on datatype 25
PIN, TEXT = 2, 25

# conductors from the bottom up, with the cut above each one:
# (cut, size, space, enclosure below, enclosure above)
STACK = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {
    "Activ": ("Cont", 0.16, 0.20, 0.07, 0.05),
    "GatPoly": ("Cont", 0.16, 0.20, 0.07, 0.05),
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}

_loaded = {}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def _klayout_script(name, params, path):
    return f"""import json, pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
pya.Library.library_by_name("SG13_dev")
device = layout.create_cell({name!r}, "SG13_dev", json.loads({json.dumps(params)!r}))
if device is None:
    raise SystemExit("no PCell {name}")
top = layout.create_cell("top")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write({str(path)!r})
"""


def pcell(name, **params):
    """One variant of a SG13_dev PCell, made once by KLayout and kept under build/layout/devices."""
    params = {key: str(value) for key, value in sorted(params.items())}
    key = hashlib.sha1(json.dumps([name, params]).encode()).hexdigest()[:10]
    cell_name = f"{name}_{key}"
    if cell_name in _loaded:
        return _loaded[cell_name]

    path = CACHE / f"{cell_name}.gds"
    if not path.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        # the kit's PCell library writes fixed names into the temporary folder, so two KLayout runs
        # at once (make -j, or another tree) each need a folder of their own
        with tempfile.TemporaryDirectory(dir=CACHE) as private:
            script = Path(private) / f"{cell_name}.py"
            made = Path(private) / f"{cell_name}.gds"
            script.write_text(_klayout_script(name, params, made))
            env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=private)
            subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, check=True,
                           stdout=subprocess.DEVNULL)
            made.replace(path)

    source = gdstk.read_gds(str(path)).top_level()[0]
    cell = gdstk.Cell(cell_name)

    # the PCells' pin shapes and texts would become stray labels in the extraction
    for polygon in source.polygons:
        if polygon.datatype != PIN:
            cell.add(polygon)
    _loaded[cell_name] = cell
    return cell


def boxes(cell, layer):
    """Bounding boxes (x0, y0, x1, y1) of a cell's own polygons on a named layer, left to right.

    Some PCells (pmos) draw a shape twice; each box is given once."""
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(set(found))


def place(cell, device, x=0.0, y=0.0, rotation=0, mirror=False):
    """Reference a device; rotation in multiples of 90 degrees, mirror about the x axis first."""
    cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=math.radians(rotation),
                             x_reflection=mirror))
    return transform(device, x, y, rotation, mirror)


def transform(device, x, y, rotation=0, mirror=False):
    """A function that maps a device's own coordinates to the placed ones, for boxes."""
    turns = (rotation // 90) % 4

    def point(px, py):
        if mirror:
            py = -py
        for _ in range(turns):
            px, py = -py, px
        return px + x, py + y

    def box(b):
        ax, ay = point(b[0], b[1])
        bx, by = point(b[2], b[3])
        return (round(min(ax, bx), 4), round(min(ay, by), 4), round(max(ax, bx), 4), round(max(ay, by), 4))

    return box


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def path(cell, layer, points, width):
    """A Manhattan wire of the given width through the points, with square ends half a width beyond them."""
    for (ax, ay), (bx, by) in zip(points, points[1:]):
        half = width / 2
        rect(cell, layer, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half)


def _cuts(cell, cut, size, space, x0, y0, x1, y1):
    columns = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
    rows = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
    left = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


def via(cell, x0, y0, x1, y1, bottom, top):
    """A via stack filling the rectangle from one conductor to another, with metal on every level.

    The rectangle is the metal; cuts are set in by the larger enclosure of the two layers they join,
    which must leave room for at least one cut."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    start = STACK.index("Activ") if bottom == "GatPoly" else STACK.index(bottom)
    levels = [bottom] + STACK[start + 1:STACK.index(top) + 1]
    for layer in levels:
        rect(cell, layer, x0, y0, x1, y1)
    for layer in levels[:-1]:
        cut, size, space, below, above = CUTS[layer]
        inset = max(below, above)
        if x1 - x0 < size + 2 * inset - 1e-9 or y1 - y0 < size + 2 * inset - 1e-9:
            raise ValueError(f"{cut} does not fit in {x1 - x0:.3f} by {y1 - y0:.3f}")
        _cuts(cell, cut, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def ptap(cell, x, y, width, height):
    """Substrate tie (ptap1), Activ from (x, y) to (x + width, y + height), Metal1 over it."""
    return place(cell, pcell("ptap1", w=f"{width}u", l=f"{height}u"), x, y)


def ntap(cell, x, y, width, height):
    """Well tie (ntap1) with its own NWell, Activ as for ptap. Both sides at least 1 um (NBL.a)."""
    return place(cell, pcell("ntap1", w=f"{width}u", l=f"{height}u"), x, y)


def mos(cell, kind, x, y, w, l, ng=1, flip=False):
    """A transistor (kind nmos or pmos) with its terminals brought out, Activ's lower left at (x, y).

    The gate fingers are joined by a poly strap below the Activ, the sources (even strips) by a Metal1
    bar above it, and the drains (odd strips) by a Metal2 bar just above the Activ. Each terminal ends
    in a pad on Metal3; the returned dict gives the pads' rectangles (keys g, s, d). With flip, all of
    it is mirrored about y, so the Activ's upper left is at (x, y) and the gate strap is above it."""
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    place(cell, device, x, y, mirror=flip)
    strips = boxes(device, "Metal1")
    fingers = boxes(device, "GatPoly")
    width = max(b[2] for b in boxes(device, "Activ"))
    height = w / ng

    def at(x0, y0, x1, y1):
        if flip:
            y0, y1 = -y1, -y0
        return (round(x + x0, 4), round(y + y0, 4), round(x + x1, 4), round(y + y1, 4))

    # gate strap and pad
    centre = (fingers[0][0] + fingers[-1][2]) / 2
    rect(cell, "GatPoly", *at(fingers[0][0], -0.48, fingers[-1][2], -0.17))
    gate = at(centre - 0.25, -0.48, centre + 0.25, -0.18)
    via(cell, *gate, "GatPoly", "Metal1")
    via(cell, *gate, "Metal1", "Metal3")

    # sources up to a Metal1 bar, pad on its left end
    sources = strips[0::2]
    for strip in sources:
        rect(cell, "Metal1", *at(strip[0], height - 0.01, strip[2], height + 1.05))
    rect(cell, "Metal1", *at(-0.65, height + 0.75, sources[-1][2], height + 1.05))
    source = at(-0.65, height + 0.75, -0.15, height + 1.05)
    via(cell, *source, "Metal1", "Metal3")

    # drains to a Metal2 bar, pad on its right end
    drains = strips[1::2]
    for strip in drains:
        middle = (strip[0] + strip[2]) / 2
        rect(cell, "Metal1", *at(strip[0], height - 0.01, strip[2], height + 0.15))
        via(cell, *at(middle - 0.145, height + 0.15, middle + 0.145, height + 0.45), "Metal1", "Metal2")
    first = (drains[0][0] + drains[0][2]) / 2 - 0.145
    rect(cell, "Metal2", *at(first, height + 0.15, width + 0.65, height + 0.45))
    drain = at(width + 0.15, height + 0.15, width + 0.65, height + 0.45)
    via(cell, *drain, "Metal2", "Metal3")

    return {"g": gate, "s": source, "d": drain, "width": width, "height": height}


def label(cell, layer, x0, y0, x1, y1, name):
    """A port on the rectangle: its metal, the pin shape over it and the text at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    number = LAYERS[layer][0]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=PIN))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=TEXT))


def write(cell, filename):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(filename).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(filename)


SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6"}


def _lines(path):
    """Statements of a SPICE file: continuation lines joined, '$' comments and comment lines dropped, and
    the spaces inside {expressions} removed, so that every parameter is one word."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), raw.split("$")[0].rstrip())
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def netlist(path):
    """Subcircuits of a hand-written SPICE file: name to {"ports": [...], "defaults": {...}, "devices":
    {name: (model, nets, parameters)}, "instances": {name: (subcircuit, nets, parameters)}}, parameter
    values as written."""
    found = {}
    current = None
    for line in _lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = {"ports": [field for field in fields[2:] if "=" not in field],
                       "defaults": dict(field.split("=", 1) for field in fields[2:] if "=" in field),
                       "devices": {}, "instances": {}, "order": []}
            found[fields[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            model = words[-1]
            if model.startswith(("sg13", "cap_", "rppd", "rhigh", "rsil")):
                current["devices"][fields[0]] = (model, words[:-1], values)
            else:
                current["instances"][fields[0]] = (model, words[:-1], values)
            current["order"].append(fields[0])
    return found


def evaluate(text, params):
    """A parameter value or {expression} of the netlist, with SPICE suffixes, in SI units."""
    text = text.strip("{}").replace("'", "")
    text = re.sub(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumk])(?![A-Za-z_])",
                  lambda match: match.group(1) + SUFFIX[match.group(2).lower()], text, flags=re.I)
    return float(eval(text, {}, dict(params)))


def flatten(path, top):
    """Devices of a cell with its subcircuits flattened: path (XA1.XMN1) to (model, nets, w, l, ng), nets in
    upper case with inner nets as path.NET, w and l in um."""
    subcircuits = netlist(path)
    devices = {}

    def walk(name, prefix, nets, params):
        cell = subcircuits[name]
        scope = {key: evaluate(text, {}) for key, text in cell["defaults"].items()}
        scope.update(params)
        mapping = {port.upper(): net for port, net in zip(cell["ports"], nets)}

        def net(node):
            node = node.upper()
            return mapping.get(node, f"{prefix}.{node}" if prefix else node)

        for item in cell["order"]:
            full = f"{prefix}.{item}" if prefix else item
            if item in cell["instances"]:
                model, nodes, values = cell["instances"][item]
                if model not in subcircuits:
                    raise SystemExit(f"{full}: {model} is neither a device nor a subcircuit of {path}")
                walk(model, full, [net(node) for node in nodes],
                     {key: evaluate(text, scope) for key, text in values.items()})
                continue
            model, nodes, values = cell["devices"][item]
            size = {key: evaluate(values[key], scope) for key in ("w", "l", "ng", "c") if key in values}
            devices[full] = (model, [net(node) for node in nodes],
                             round(size.get("w", 0) * 1e6, 4), round(size.get("l", 0) * 1e6, 4), int(size.get("ng", 1)))

    walk(top, "", subcircuits[top]["ports"], {})
    return devices


def capacitor_spot(start, side, lowest, free, spans):
    """x of a capacitor of the given side nearest start on a 0.05 um pitch, right of lowest, with both plate
    columns (x and x + side + 1.7) free and its extent clear of every span in spans, to which it is added;
    None where there is no such x."""
    for step in range(40000):
        x = round(start + (step // 2) * 0.05 * (1 if step % 2 else -1), 3)
        extent = (x - 1.1, x + side + 3.2)
        if x > lowest and free(x) and free(x + side + 1.7) and all(extent[1] < a or extent[0] > b for a, b in spans):
            spans.append(extent)
            return x
    return None


def capacitor_column(name, nets, side, users, lowest, free, spans, taken, band):
    """x of capacitor name centred over the mean x of its top plate's users (capacitor_spot); its two plate
    columns join taken, and its top and bottom plate nets (nets[0], nets[1]) get their columns in band."""
    x = capacitor_spot(sum(users) / len(users) - side / 2, side, lowest, free, spans)
    if x is None:
        raise SystemExit(f"no place for {name}")
    taken.extend([x, x + side + 1.7])
    band.use(nets[0], x + side + 1.7)
    band.use(nets[1], x)
    return x


def band_capacitor(cell, x, y, side, bottom_y, top_y, column=0.25):
    """A square cmim from (x, y), its bottom plate on Metal5 down to the track at bottom_y and its top plate
    through a TopMetal1 island on the right and a Metal5 column (half width column) to the track at top_y."""
    place(cell, pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
    rect(cell, "Metal5", x - 0.6, min(y - 0.6, bottom_y - 0.3), x + 0.6, max(y, bottom_y + 0.3))
    via(cell, x - 0.25, bottom_y - 0.15, x + 0.25, bottom_y + 0.15, "Metal2", "Metal5")
    island = x + side + 1.0
    rect(cell, "TopMetal1", x + side - 1.0, y + 1.0, island + 1.7, y + 2.7)
    via(cell, island, y + 1.0, island + 1.7, y + 2.7, "Metal5", "TopMetal1")
    middle = island + 0.7
    rect(cell, "Metal5", middle - column, min(top_y - 0.15, y + 1.0), middle + column, max(top_y + 0.15, y + 2.7))
    via(cell, middle - 0.25, top_y - 0.15, middle + 0.25, top_y + 0.15, "Metal2", "Metal5")


def microns(value):
    """A size written in microns (8.165u), as a number."""
    text = str(value).strip()
    if not text.endswith("u"):
        raise ValueError(f"{value!r} is not a size in microns")
    number = float(text[:-1])
    return int(number) if number.is_integer() else number


def mos_size(device):
    """(w, l, ng, (drain, gate, source)) of a netlist MOSFET, sizes in microns."""
    model, nets, values = device
    return microns(values["w"]), microns(values["l"]), int(values.get("ng", "1")), tuple(nets[:3])
