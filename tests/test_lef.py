"""The LEF abstract writer scripts/write_lef.py on small GDS files written here, with the kit's technology LEF and
layer map for the metals' names and numbers."""
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import write_lef  # noqa: E402

pytestmark = pytest.mark.skipif(not write_lef.TECH_LEF.is_file() or not write_lef.LAYER_MAP.is_file(),
                                reason="the kit's technology LEF or layer map is missing")

METAL1, METAL2, METAL3, ACTIV, LABEL = 8, 10, 30, 1, 25


def read_macro(path):
    """{'origin', 'size', 'pins': {name: (direction, use, [(layer, rect)])}, 'obs': [(layer, rect)]} of the one MACRO."""
    text = Path(path).read_text()
    macro = {"pins": {}, "obs": []}
    macro["origin"] = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()))
    macro["size"] = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()))
    assert re.search(r"^\s*CLASS BLOCK ;", text, re.M)
    for name, body in re.findall(r"(?s)\n  PIN (\S+)\n(.*?)\n  END \1", text):
        direction = re.search(r"DIRECTION (\S+) ;", body)[1]
        use = re.search(r"USE (\S+) ;", body)[1]
        macro["pins"][name] = (direction, use, shapes(body))
    obs = re.search(r"(?s)\n  OBS\n(.*?)\n  END\n", text)
    macro["obs"] = shapes(obs[1]) if obs else []
    return macro


def shapes(body):
    found, layer = [], None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.append((layer, tuple(float(word) for word in words[1:5])))
        elif words[:1] == ["POLYGON"]:
            found.append((layer, tuple(float(word) for word in words[1:-1])))
    return found


def area(rects):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects)


def two_pins_gds(path, labels=True):
    """VDD on Metal2 (two rectangles that touch), VOUT on Metal3, an unlabelled L-shaped Metal2 wire, a Metal1 wire
    under VDD's label, and Activ that widens the box."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tiny")
    cell.add(gdstk.rectangle((0, 0), (10, 1), layer=METAL2))
    cell.add(gdstk.rectangle((9, 1), (10, 3), layer=METAL2))
    cell.add(gdstk.rectangle((2, 6), (4, 9), layer=METAL3))
    cell.add(gdstk.Polygon([(0, 4), (6, 4), (6, 8), (5, 8), (5, 5), (0, 5)], layer=METAL2))
    cell.add(gdstk.rectangle((0, 0), (3, 0.5), layer=METAL1))
    cell.add(gdstk.rectangle((-1, -2), (12, 10), layer=ACTIV))
    if labels:
        cell.add(gdstk.Label("VDD", (0.5, 0.5), layer=METAL2, texttype=LABEL))
        cell.add(gdstk.Label("VOUT", (3, 7), layer=METAL3, texttype=LABEL))
    library.write_gds(str(path))


def test_two_pins_and_a_wire(tmp_path):
    two_pins_gds(tmp_path / "tiny.gds")
    write_lef.write_lef(tmp_path / "tiny.gds", tmp_path / "tiny.lef")
    macro = read_macro(tmp_path / "tiny.lef")
    assert macro["origin"] == (1, 2)
    assert macro["size"] == (13, 12)
    assert set(macro["pins"]) == {"VDD", "VOUT"}
    direction, use, vdd = macro["pins"]["VDD"]
    assert (direction, use) == ("INOUT", "POWER")
    assert sorted(vdd) == [("Metal2", (0, 0, 10, 1)), ("Metal2", (9, 1, 10, 3))]
    direction, use, vout = macro["pins"]["VOUT"]
    assert (direction, use) == ("OUTPUT", "ANALOG")
    assert vout == [("Metal3", (2, 6, 4, 9))]
    # the L-shaped wire as rectangles that tile it, and the Metal1 wire under VDD's label, which is on Metal2
    obs = sorted(macro["obs"])
    assert {layer for layer, rect in obs} == {"Metal1", "Metal2"}
    assert [rect for layer, rect in obs if layer == "Metal1"] == [(0, 0, 3, 0.5)]
    wire = [rect for layer, rect in obs if layer == "Metal2"]
    assert wire == [(0, 4, 6, 5), (5, 5, 6, 8)]
    assert area(wire) == pytest.approx(6 + 3)


def test_no_label_fails(tmp_path):
    two_pins_gds(tmp_path / "tiny.gds", labels=False)
    with pytest.raises(write_lef.LefError, match="no label"):
        write_lef.write_lef(tmp_path / "tiny.gds", tmp_path / "tiny.lef")
    assert not (tmp_path / "tiny.lef").exists()


def test_label_off_metal_fails(tmp_path):
    two_pins_gds(tmp_path / "tiny.gds")
    library = gdstk.read_gds(str(tmp_path / "tiny.gds"))
    library.cells[0].add(gdstk.Label("VCM", (11, 9), layer=METAL2, texttype=LABEL))
    library.write_gds(str(tmp_path / "tiny.gds"))
    with pytest.raises(write_lef.LefError, match="VCM"):
        write_lef.write_lef(tmp_path / "tiny.gds", tmp_path / "tiny.lef")


def test_schematic_ports_choose_the_pins(tmp_path):
    two_pins_gds(tmp_path / "tiny.gds")
    (tmp_path / "tiny.spice").write_text(".subckt tiny VOUT\n+ VDD w=1u\n.ends\n")
    write_lef.write_lef(tmp_path / "tiny.gds", tmp_path / "tiny.lef", schematic=tmp_path / "tiny.spice")
    assert set(read_macro(tmp_path / "tiny.lef")["pins"]) == {"VDD", "VOUT"}
    # a label that names no port stays under OBS, and a port with no label is an error
    (tmp_path / "tiny.spice").write_text(".subckt tiny VOUT\n.ends\n")
    write_lef.write_lef(tmp_path / "tiny.gds", tmp_path / "tiny.lef", schematic=tmp_path / "tiny.spice")
    macro = read_macro(tmp_path / "tiny.lef")
    assert set(macro["pins"]) == {"VOUT"}
    assert ("Metal2", (0, 0, 10, 1)) in macro["obs"]
    (tmp_path / "tiny.spice").write_text(".subckt tiny VOUT VDD VSS\n.ends\n")
    with pytest.raises(write_lef.LefError, match="VSS"):
        write_lef.write_lef(tmp_path / "tiny.gds", tmp_path / "tiny.lef", schematic=tmp_path / "tiny.spice")


def test_rectangles_tile_a_polygon_with_a_hole():
    outer = gdstk.rectangle((0, 0), (10, 10))
    hole = gdstk.rectangle((3, 3), (6, 6))
    ring = gdstk.boolean(outer, hole, "not")[0]
    rects = write_lef.rectangles(write_lef.polygon_nm(ring))
    assert area(rects) == 100e6 - 9e6
    assert all(not (x0 < 6000 and x1 > 3000 and y0 < 6000 and y1 > 3000) for x0, y0, x1, y1 in rects)


def test_metals_from_the_kit():
    metals = write_lef.metal_layers(write_lef.TECH_LEF, write_lef.LAYER_MAP)
    assert list(metals) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert metals["Metal1"] == (8, 0) and metals["TopMetal2"] == (134, 0)
