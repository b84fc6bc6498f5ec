#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
RESISTOR_DATATYPE = 29  # a metal resistor's marker, which cuts the wire in two (as signoff traces it)

# DIRECTION and USE of the macro's pins
PINS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VREFH": ("INPUT", "ANALOG"),
    "VREFL": ("INPUT", "ANALOG"),
    "VCM": ("INPUT", "ANALOG"),
    "IBIAS": ("INPUT", "ANALOG"),
    "VOUT": ("OUTPUT", "ANALOG"),
    "CLK": ("INPUT", "CLOCK"),
    "PD": ("INPUT", "SIGNAL"),
    "READY": ("OUTPUT", "SIGNAL"),
    **{f"D{bit}": ("INPUT", "SIGNAL") for bit in range(8)},
}
OTHER_PIN = ("INOUT", "SIGNAL")


class LefError(Exception):
    pass


def routing_layers(tech_lef):
    """Names of the ROUTING layers of a technology LEF, from the bottom up."""
    text = Path(tech_lef).read_text(errors="replace")
    names = [name for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text)
             if re.search(r"\bTYPE\s+ROUTING\b", body)]
    if not names:
        raise LefError(f"{tech_lef} defines no ROUTING layer")
    return names


def metal_layers(tech_lef, layer_map):
    """{LEF name: GDS layer number} of every metal, from the bottom up, with the drawing datatype of the map."""
    drawing = {}
    for line in Path(layer_map).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 4 and not words[0].startswith("#") and "NET" in words[1].split(","):
            drawing[words[0]] = (int(words[2]), int(words[3]))
    found = {}
    for name in routing_layers(tech_lef):
        if name not in drawing:
            raise LefError(f"the layer map {layer_map} has no drawing layer for {name}")
        found[name] = drawing[name]
    return found


def nm(value):
    return int(round(value * 1000))


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def polygon_nm(polygon):
    return [(nm(x), nm(y)) for x, y in polygon.points]


def is_manhattan(points):
    return all(a[0] == b[0] or a[1] == b[1] for a, b in zip(points, points[1:] + points[:1]))


def rectangles(points):
    """Rectangles (x0, y0, x1, y1) in nm that tile a Manhattan polygon (even-odd fill, so the cut lines of a
    polygon with holes add nothing): slabs between its vertices' y, each slab's spans, joined upwards."""
    edges = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in zip(points, points[1:] + points[:1]) if a[0] == b[0] and a[1] != b[1]]
    ys = sorted({y for x, y in points})
    done, open_rects = [], {}
    for low, high in zip(ys, ys[1:]):
        xs = sorted(x for x, bottom, top in edges if bottom <= low and top >= high)
        spans = []
        for left, right in zip(xs[::2], xs[1::2]):
            if right <= left:
                continue
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            else:
                spans.append((left, right))
        # a span that goes on upwards keeps its start; the others close at this slab's bottom
        now = {span: open_rects.pop(span, low) for span in spans}
        done += [(left, start, right, low) for (left, right), start in open_rects.items()]
        open_rects = now
    for (left, right), start in open_rects.items():
        done.append((left, start, right, ys[-1]))
    return done


def shapes_of(points):
    """LEF statements of one polygon in nm: RECTs for a Manhattan polygon, else one POLYGON."""
    if is_manhattan(points):
        return [f"RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in sorted(rectangles(points))]
    return ["POLYGON " + " ".join(f"{um(x)} {um(y)}" for x, y in points) + " ;"]


def merged_metal(cell, number, datatype):
    """The merged drawing shapes of one metal, less its resistor markers, as gdstk polygons."""
    drawn = cell.get_polygons(layer=number, datatype=datatype)
    if not drawn:
        return []
    merged = gdstk.boolean(drawn, [], "or")
    cuts = cell.get_polygons(layer=number, datatype=RESISTOR_DATATYPE)
    return gdstk.boolean(merged, cuts, "not") if cuts else merged


def bounding_box(cell):
    """(x0, y0, x1, y1) in nm of every shape of the cell, labels aside."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons()]
    if not boxes:
        raise LefError(f"{cell.name} holds no shape")
    return (nm(min(box[0][0] for box in boxes)), nm(min(box[0][1] for box in boxes)),
            nm(max(box[1][0] for box in boxes)), nm(max(box[1][1] for box in boxes)))


def subcircuit_ports(path, name):
    """The ports of .subckt name in a SPICE file, continuation lines joined and parameters left out."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise LefError(f"{path} has no .subckt {name}")


def abstract(gds, cell_name, metals, ports=None):
    """(box, {pin: [(layer, points)]}, {layer: [points]}) of the cell, in nm; with ports, only their labels are pins."""
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise LefError(f"{gds} has no cell {cell_name} (it has {', '.join(sorted(cells))})")
    cell = cells[cell_name]
    by_number = {number: name for name, (number, datatype) in metals.items()}
    merged = {name: merged_metal(cell, number, datatype) for name, (number, datatype) in metals.items()}
    pins, used = {}, {name: set() for name in metals}
    labels = [label for label in cell.labels if label.layer in by_number]
    if not labels:
        raise LefError(f"{cell_name} has no label on a metal layer ({', '.join(metals)}), so the abstract would have no pin")
    if ports is not None:
        if missing := [port for port in ports if port not in {label.text for label in labels}]:
            raise LefError(f"the ports {', '.join(missing)} of {cell_name} have no label on metal")
        if inner := sorted({label.text for label in labels if label.text not in ports}):
            print(f"write_lef: {cell_name}: the labels {', '.join(inner)} name no port and stay under OBS", file=sys.stderr)
        labels = [label for label in labels if label.text in ports]
    for label in labels:
        layer = by_number[label.layer]
        under = [index for index, polygon in enumerate(merged[layer]) if polygon.contain(tuple(label.origin))]
        if not under:
            x, y = label.origin
            raise LefError(f"the label {label.text} at ({x:g}, {y:g}) has no {layer} under it")
        shapes = pins.setdefault(label.text, [])
        for index in under:
            if (layer, index) not in [(shape_layer, shape_index) for shape_layer, shape_index in shapes]:
                shapes.append((layer, index))
            used[layer].add(index)
    pin_shapes = {text: [(layer, polygon_nm(merged[layer][index])) for layer, index in shapes] for text, shapes in pins.items()}
    obstructions = {layer: [polygon_nm(polygon) for index, polygon in enumerate(polygons) if index not in used[layer]]
                    for layer, polygons in merged.items()}
    return bounding_box(cell), pin_shapes, obstructions


def lef_text(cell_name, box, pins, obstructions, metals):
    x0, y0, x1, y1 = box
    lines = [
        "# written by scripts/write_lef.py",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-x0)} {um(-y0)} ;",
        f"  FOREIGN {cell_name} ;",
        f"  SIZE {um(x1 - x0)} BY {um(y1 - y0)} ;",
    ]
    order = list(metals)
    for name in sorted(pins, key=lambda text: (list(PINS).index(text) if text in PINS else len(PINS), text)):
        direction, use = PINS.get(name, OTHER_PIN)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer, points in sorted(pins[name], key=lambda shape: order.index(shape[0])):
            lines += ["    PORT", f"      LAYER {layer} ;"] + [f"        {shape}" for shape in shapes_of(points)] + ["    END"]
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for layer in order:
        if obstructions.get(layer):
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {shape}" for points in obstructions[layer] for shape in shapes_of(points)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, out, cell_name=None, tech_lef=TECH_LEF, layer_map=LAYER_MAP, schematic=None):
    cell_name = cell_name or Path(gds).stem
    metals = metal_layers(tech_lef, layer_map)
    ports = subcircuit_ports(schematic, cell_name) if schematic else None
    box, pins, obstructions = abstract(gds, cell_name, metals, ports)
    text = lef_text(cell_name, box, pins, obstructions, metals)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return pins, obstructions


def main(argv):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn cell from its GDS")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--cell", help="the top cell (default: the GDS file's name)")
    parser.add_argument("--schematic", help="a SPICE file whose .subckt of the cell gives the ports")
    parser.add_argument("--tech-lef", default=TECH_LEF)
    parser.add_argument("--layer-map", default=LAYER_MAP)
    args = parser.parse_args(argv[1:])
    pins, obstructions = write_lef(args.gds, args.out, args.cell, args.tech_lef, args.layer_map, args.schematic)
    print(f"{args.out}: {len(pins)} pins, obstructions on {sum(1 for shapes in obstructions.values() if shapes)} metal layers")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (LefError, OSError) as error:
        print(f"write_lef: error: {error}", file=sys.stderr)
        sys.exit(1)
