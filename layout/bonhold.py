import sys
from pathlib import Path

import gdstk

import devices as dv

ROOT = Path(__file__).absolute().parent.parent
SCHEMATIC = ROOT / "cells" / "bonhold.spice"
BLOCKS = ["r2r_dac", "ota", "sdh_network", "clkgen"]
ROUTED = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "seq" / "base" / "6_final.gds"
LAYER_NAMES = {number: name for name, (number, datatype) in dv.LAYERS.items() if datatype == 0}

WIRE = 0.3
PAD = 0.4              # via pads, above the 0.144 um2 least area of Metal2 to Metal5
TRACK = 0.8            # pitch of the switch drives in the column between r2r_dac and sdh_network
SHEET_TM2 = 0.011      # ohm per square, typical, from the kit's sg13g2_typ.itf

# outline and rings: VSS outside, VDD inside, both on Metal5
WIDTH, HEIGHT = 632.0, 405.0
VSS_RING = (3.0, 8.0)
VDD_RING = (10.0, 15.0)

# block origins; clkgen is mirrored so that its drives face the column
R2R = (40.0, 45.0)
COLUMN = 10.0
SDH = (R2R[0] + 152.91 + COLUMN + 22.615, R2R[1] + 261.45 + 3.5)
CLKGEN = (R2R[0] + 152.91 + COLUMN + 1.0 + 87.26, SDH[1] - 67.94 - 3.0 - 15.3)
OTA = (SDH[0] + 128.275 + 18.0 + 3.95, SDH[1] - 18.55)
SEQ = (380.0, 184.0)


class Macro:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("bonhold")
        self.library.add(self.top)
        self.pins = {}
        self.used = set()
        self.nets = {}

    def load(self, name, path, prefix):
        """Cells of a GDS, device cells renamed after their block so that no two blocks share a name."""
        source = gdstk.read_gds(str(path))
        top = next(cell for cell in source.top_level() if cell.name == name)
        taken = {cell.name for cell in self.library.cells}
        for cell in source.cells:
            if cell is not top and prefix:
                cell.name = f"{prefix}_{cell.name}"
            if cell.name in taken:
                raise SystemExit(f"bonhold: cell {cell.name} of {path} is already in the macro")
            self.library.add(cell)
        return top

    def place(self, instance, cell, x, y, mirror_x=False):
        """Place a block; mirror_x turns it about the vertical axis through its origin."""
        self.top.add(gdstk.Reference(cell, (dv.snap(x), dv.snap(y)), rotation=3.141592653589793 if mirror_x else 0,
                                     x_reflection=mirror_x))
        sign = -1 if mirror_x else 1
        polygons = {}
        for polygon in cell.polygons:
            polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        for text in cell.labels:
            if text.texttype != dv.TEXT:
                continue
            hits = [p.bounding_box() for p in polygons.get((text.layer, 0), []) if p.contain(text.origin)]
            if not hits:
                raise SystemExit(f"bonhold: label {text.text} of {cell.name} lies on no metal")
            (x0, y0), (x1, y1) = min(hits, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
            xs = sorted((x + sign * x0, x + sign * x1))
            self.pins[(instance, text.text)] = (LAYER_NAMES[text.layer],
                                                (xs[0], y + y0, xs[1], y + y1))

    def pin(self, instance, port):
        """A block's terminal: its layer, its box and its centre."""
        if (instance, port) not in self.pins:
            raise SystemExit(f"bonhold: {instance} has no terminal {port}")
        self.used.add((instance, port))
        layer, box = self.pins[(instance, port)]
        return layer, box, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def wire(self, layer, points, width=WIRE):
        dv.path(self.top, layer, points, width)

    def via(self, x, y, bottom, top, width=PAD, height=None):
        height = height or width
        if dv.STACK.index(bottom) > dv.STACK.index(top):
            bottom, top = top, bottom
        dv.via(self.top, x - width / 2, y - height / 2, x + width / 2, y + height / 2, bottom, top)

    def route(self, points, horizontal="Metal2", vertical="Metal3"):
        """A Manhattan route, horizontal runs on one layer and vertical runs on the other, joined at each
        corner; the route's first and last layers are returned for the ends."""
        layers = []
        for (ax, ay), (bx, by) in zip(points, points[1:]):
            layer = horizontal if ay == by else vertical
            self.wire(layer, [(ax, ay), (bx, by)])
            layers.append(layer)
        for (x, y), before, after in zip(points[1:-1], layers, layers[1:]):
            if before != after:
                self.via(x, y, before, after)
        return layers[0], layers[-1]

    def enter(self, instance, port, x, y=None, layer="Metal3"):
        """A stub on the terminal's own layer from the terminal to (x, y) and a via there to layer."""
        own, box, (cx, cy) = self.pin(instance, port)
        y = cy if y is None else y
        self.wire(own, [(cx, cy), (x, cy), (x, y)] if y != cy else [(cx, cy), (x, cy)])
        if own != layer:
            self.via(x, y, own, layer)

    def port(self, layer, x0, y0, x1, y1, name):
        dv.label(self.top, layer, x0, y0, x1, y1, name)


def nets_of(schematic):
    """Net of each block terminal, from the instances of the macro's subcircuit."""
    cells = {}
    for path in sorted(schematic.parent.glob("*.spice")):
        cells |= dv.netlist(path)
    macro = dv.netlist(schematic)["bonhold"]
    ports = {"seq": ["CLK", "PD", "UG", "READY", "CLAMP", "VDD", "VSS"]}
    found = {}
    for instance, (subcircuit, nets, _) in macro["instances"].items():
        names = ports.get(subcircuit) or cells[subcircuit]["ports"]
        for port, net in zip(names, nets):
            found[(instance, port)] = net
    return found


def ring(macro, band, layer="Metal5"):
    low, high = band
    for x0, y0, x1, y1 in ((low, low, WIDTH - low, high), (low, HEIGHT - high, WIDTH - low, HEIGHT - low),
                           (low, low, high, HEIGHT - low), (WIDTH - high, low, WIDTH - low, HEIGHT - low)):
        dv.rect(macro.top, layer, x0, y0, x1, y1)


def main(filename):
    macro = Macro()
    blocks = {name: macro.load(name, ROOT / "build" / "layout" / f"{name}.gds", name) for name in BLOCKS}
    seq = macro.load("seq", ROUTED, "")
    macro.place("xdac", blocks["r2r_dac"], *R2R)
    macro.place("xsdh", blocks["sdh_network"], *SDH)
    macro.place("xota", blocks["ota"], *OTA)
    macro.place("xclkgen", blocks["clkgen"], *CLKGEN, mirror_x=True)
    macro.place("xseq", seq, *SEQ)
    xs, ys = SDH

    # supply rings, pinned on the west side
    ring(macro, VSS_RING)
    ring(macro, VDD_RING)
    macro.port("Metal5", VSS_RING[0], 200.0, VSS_RING[1], 205.0, "VSS")
    macro.port("Metal5", VDD_RING[0], 200.0, VDD_RING[1], 205.0, "VDD")
    outer = sum(VSS_RING) / 2
    inner = sum(VDD_RING) / 2
    top_outer = HEIGHT - outer
    top_inner = HEIGHT - inner

    # code inputs and r2r_dac's power-down: the higher a terminal, the further west its track, so that no
    # run crosses another's track
    code_x = {"PD": 39.0, "D0": 38.0, "D1": 37.0, "D2": 36.0, "D3": 35.0, "D4": 34.0, "D5": 33.0,
              "D6": 32.0, "D7": 31.0}
    seq_pin = {port: macro.pin("xseq", port)[2] for port in ("PD", "CLK", "READY", "UG", "CLAMP")}
    for port, x in code_x.items():
        macro.enter("xdac", port, x)
        _, _, (_, y) = macro.pin("xdac", port)
        if port == "PD":
            macro.route([(x, y), (x, 25.0), (seq_pin["PD"][0], 25.0)])
            continue
        macro.wire("Metal3", [(x, y), (x, 0.0)])
        macro.port("Metal3", x - 0.15, 0.0, x + 0.15, 0.6, port)

    # power-down: pin beside the codes, bus along the south edge to seq, clkgen and ota
    macro.route([(45.0, 0.0), (45.0, 25.0)])
    macro.via(45.0, 25.0, "Metal2", "Metal3")
    macro.port("Metal3", 44.85, 0.0, 45.15, 0.6, "PD")
    below = SEQ[1] - 1.5
    macro.route([(seq_pin["PD"][0], 25.0), (seq_pin["PD"][0], below)])
    macro.via(seq_pin["PD"][0], 25.0, "Metal2", "Metal3")
    macro.via(seq_pin["PD"][0], below, "Metal2", "Metal3")
    macro.wire("Metal2", [(seq_pin["PD"][0], below), (seq_pin["PD"][0], SEQ[1])], width=0.2)
    clk_in = macro.pin("xclkgen", "CLK")[2]
    macro.route([(330.0, 25.0), (330.0, clk_in[1])])
    macro.via(330.0, 25.0, "Metal2", "Metal3")
    macro.enter("xclkgen", "PD", 330.0)
    ota_pd = macro.pin("xota", "PD")[2]
    macro.route([(364.4, 25.0), (364.4, ota_pd[1])])
    macro.via(364.4, 25.0, "Metal2", "Metal3")
    macro.enter("xota", "PD", 364.4)

    # clock: pin under seq, bus to clkgen
    macro.route([(seq_pin["CLK"][0], 0.0), (seq_pin["CLK"][0], below)])
    macro.via(seq_pin["CLK"][0], below, "Metal2", "Metal3")
    macro.wire("Metal2", [(seq_pin["CLK"][0], below), (seq_pin["CLK"][0], SEQ[1])], width=0.2)
    macro.port("Metal3", seq_pin["CLK"][0] - 0.15, 0.0, seq_pin["CLK"][0] + 0.15, 0.6, "CLK")
    macro.route([(seq_pin["CLK"][0], 30.0), (324.0, 30.0), (324.0, clk_in[1])])
    macro.via(seq_pin["CLK"][0], 30.0, "Metal2", "Metal3")
    macro.enter("xclkgen", "CLK", 324.0)

    # ready
    macro.route([(seq_pin["READY"][0], 0.0), (seq_pin["READY"][0], below)])
    macro.via(seq_pin["READY"][0], below, "Metal2", "Metal3")
    macro.wire("Metal2", [(seq_pin["READY"][0], below), (seq_pin["READY"][0], SEQ[1])], width=0.2)
    macro.port("Metal3", seq_pin["READY"][0] - 0.15, 0.0, seq_pin["READY"][0] + 0.15, 0.6, "READY")

    # unity gain to clkgen, between clkgen and sdh_network
    above = SEQ[1] + 56.5
    ug_in = macro.pin("xclkgen", "UG")[2]
    macro.wire("Metal2", [(seq_pin["UG"][0], SEQ[1] + 56.0), (seq_pin["UG"][0], above)], width=0.2)
    macro.route([(seq_pin["UG"][0], above), (328.0, above), (328.0, ug_in[1])])
    macro.enter("xclkgen", "UG", 328.0)

    # east column beside sdh_network, west to east
    east = {"UGS": 356.0, "UGSB": 356.8, "CLAMP": 357.6, "VREFL": 358.4, "IBIAS": 359.6, "VCM": 360.7,
            "VOUT": 361.8, "stack": 363.2, "PD": 364.4, "VDD": 366.0, "VSS": 369.0}

    # clamp from seq to sdh_network
    clamp_in = macro.pin("xsdh", "PD")[2]
    macro.wire("Metal2", [(seq_pin["CLAMP"][0], SEQ[1] + 56.0), (seq_pin["CLAMP"][0], above + 1.0)], width=0.2)
    macro.via(seq_pin["CLAMP"][0], above + 1.0, "Metal2", "Metal3")
    macro.route([(seq_pin["CLAMP"][0], above + 1.0), (seq_pin["CLAMP"][0], 252.0), (east["CLAMP"], 252.0),
                 (east["CLAMP"], clamp_in[1])], horizontal="Metal2", vertical="Metal3")
    macro.enter("xsdh", "PD", east["CLAMP"])

    # switch drives: up the column from clkgen to sdh_network's left edge; the unity-gain pair goes on
    # over sdh_network to its right edge
    column = ["UGS", "UGSB", "SAEB", "HAB", "HA", "SA", "SAB", "HBB", "HB", "SB", "SBB", "SBEB"]
    top_run = {"UGS": ys + 70.55, "UGSB": ys + 71.35}
    lengths = {}
    for index, net in enumerate(column):
        x = R2R[0] + 152.91 + 0.7 + index * TRACK
        macro.enter("xclkgen", net, x)
        start = macro.pin("xclkgen", net)[2]
        end = macro.pin("xsdh", net)[2]
        if net in top_run:
            macro.route([(x, start[1]), (x, top_run[net]), (east[net], top_run[net]), (east[net], end[1])])
            macro.enter("xsdh", net, east[net])
        else:
            macro.wire("Metal3", [(x, start[1]), (x, end[1])])
            macro.enter("xsdh", net, x)
            lengths[net] = (x, start[1], abs(start[0] - x) + abs(end[1] - start[1]) + abs(end[0] - x))

    # the drives of branch B reach pins 90 um nearer clkgen than those of branch A; each gets a dead-end tail
    # below clkgen's outputs for the difference, so that the two branches' switches see the same load. The
    # trim in um evens out what the tails' own neighbours leave, from the capacitance of each drive in the
    # extracted macro (doc/failures/layout.md).
    trim = {"SB": -15.0, "SBB": -15.0, "SBEB": 128.0, "HB": 37.0, "HBB": 28.0}
    floor = R2R[1] + 15.0
    for a_net, b_net in (("SA", "SB"), ("SAB", "SBB"), ("SAEB", "SBEB"), ("HA", "HB"), ("HAB", "HBB")):
        x, y, length = lengths[b_net]
        tail = lengths[a_net][2] - length + trim[b_net]
        if y - tail >= floor:
            macro.wire("Metal3", [(x, y), (x, y - tail)])
        else:
            macro.route([(x, y), (x, floor), (x + tail - (y - floor), floor)])

    # ladder output to the sampling plates, over the column on Metal4
    vlad_out = macro.pin("xdac", "VLAD")[2]
    vlad_in = macro.pin("xsdh", "VLAD")[2]
    macro.wire("Metal2", [vlad_out, (vlad_out[0], ys)])
    macro.via(vlad_out[0], ys, "Metal2", "Metal4")
    macro.wire("Metal4", [(vlad_out[0], ys), vlad_in])

    # references: TopMetal2 strips from the comb backs of r2r_dac to the north edge
    rx, ry = R2R
    back_low, back_high = ry + 121.72, ry + 209.47
    strips = {"VREFL": (rx + 1.88, rx + 15.88), "VREFH": (rx + 116.74, rx + 130.74)}
    ohms = {}
    for net, (x0, x1) in strips.items():
        macro.pin("xdac", net)
        dv.rect(macro.top, "TopMetal2", x0, back_low, x1, HEIGHT)
        macro.port("TopMetal2", x0, HEIGHT - 2.0, x1, HEIGHT, net)
        squares = (HEIGHT - back_high) / (x1 - x0) + (back_high - back_low) / (x1 - x0) / 3
        ohms[net] = SHEET_TM2 * squares

    # VREFL to sdh_network's clamp, tapped off its strip above sdh_network
    tap_y = ys + 73.05
    tap_x = sum(strips["VREFL"]) / 2
    macro.via(tap_x, tap_y, "Metal4", "TopMetal2", width=2.0)
    macro.wire("Metal4", [(tap_x, tap_y), (east["VREFL"], tap_y)])
    vrefl_in = macro.pin("xsdh", "VREFL")[2]
    macro.via(east["VREFL"], tap_y, "Metal4", "Metal3")
    macro.wire("Metal3", [(east["VREFL"], tap_y), (east["VREFL"], vrefl_in[1])])
    macro.enter("xsdh", "VREFL", east["VREFL"])

    # amplifier: INN, VCM and VOUT from the spines of sdh_network on Metal5, then down to the ota's
    # terminals; VCM and VOUT go on north to their pins. INN runs below VCM, so that VCM's wire stands
    # between INN and VOUT: a femtofarad from VOUT to INN carries the last held level into the next hold.
    spine = {"INN": "INN", "VCM": "INP", "VOUT": "OUT"}
    for net, ota_port in spine.items():
        start = macro.pin("xsdh", net)[2]
        end = macro.pin("xota", ota_port)[2]
        run = end[1] - 4.65 if net == "INN" else end[1]
        drop = east["stack"] - 0.7 if net == "INN" else east["stack"]
        macro.via(start[0], run, "Metal4", "Metal5", width=WIRE, height=PAD)
        macro.wire("Metal5", [(start[0], run), (drop, run)])
        if net == "INN":
            macro.via(drop, run, "Metal5", "Metal3")
            macro.wire("Metal3", [(drop, run), (drop, end[1])])
            macro.via(drop, end[1], "Metal3", "Metal2")
        else:
            macro.via(drop, run, "Metal5", "Metal2")
        macro.wire("Metal2", [(drop, end[1]), end])
        macro.used.add(("xota", ota_port))
        if net in ("VCM", "VOUT"):
            macro.via(east[net], end[1], "Metal5", "Metal3")
            macro.wire("Metal3", [(east[net], end[1]), (east[net], HEIGHT)])
            macro.port("Metal3", east[net] - 0.15, HEIGHT - 0.6, east[net] + 0.15, HEIGHT, net)
    ibias_in = macro.pin("xota", "IBIAS")[2]
    macro.wire("Metal3", [(east["IBIAS"], HEIGHT), (east["IBIAS"], ibias_in[1])])
    macro.enter("xota", "IBIAS", east["IBIAS"])
    macro.port("Metal3", east["IBIAS"] - 0.15, HEIGHT - 0.6, east["IBIAS"] + 0.15, HEIGHT, "IBIAS")

    # supply straps: ota from the north rings, Metal3 2 um wide
    for net, ring_y in (("VDD", top_inner), ("VSS", top_outer)):
        x = east[net]
        end = macro.pin("xota", net)[2]
        macro.wire("Metal3", [(x, ring_y), (x, end[1])], width=2.0)
        macro.via(x, ring_y, "Metal3", "Metal5", width=2.0)
        macro.via(x, end[1], "Metal3", "Metal2", width=2.0, height=WIRE)
        macro.wire("Metal2", [(x, end[1]), end])
        macro.used.add(("xota", net))

    # r2r_dac: Metal4 straps from its corner terminals straight down to the rings
    for net, ring_y in (("VSS", outer), ("VDD", inner)):
        _, box, (x, y) = macro.pin("xdac", net)
        width = box[2] - box[0]
        macro.wire("Metal4", [(x, box[1]), (x, ring_y)], width=width)
        macro.via(x, ring_y, "Metal4", "Metal5", width=width, height=4.0)

    # sdh_network: its supply spines up to the north rings; VSS passes under the VDD ring on Metal4
    for net in ("VDD", "VSS"):
        _, box, (x, _) = macro.pin("xsdh", net)
        y = ys + 30.0
        macro.via(x, y, "Metal4", "Metal5", width=0.3, height=PAD)
        if net == "VDD":
            macro.wire("Metal5", [(x, y), (x, top_inner)], width=0.5)
        else:
            macro.wire("Metal5", [(x, y), (x, HEIGHT - VDD_RING[1] - 2.0)], width=0.5)
            macro.via(x, HEIGHT - VDD_RING[1] - 2.0, "Metal4", "Metal5", width=0.5, height=0.5)
            macro.wire("Metal4", [(x, HEIGHT - VDD_RING[1] - 2.0), (x, top_outer)], width=0.5)
            macro.via(x, top_outer, "Metal4", "Metal5", width=0.5, height=4.0)

    # clkgen: VDD on Metal5 to the south VDD ring, VSS from Metal1 to a Metal4 strap to the VSS ring
    _, box, (x, y) = macro.pin("xclkgen", "VDD")
    macro.wire("Metal5", [(x, y), (334.5, y)], width=1.0)
    macro.wire("Metal5", [(334.5, y + 0.5), (334.5, VDD_RING[0])], width=3.0)
    _, box, (x, y) = macro.pin("xclkgen", "VSS")
    macro.wire("Metal1", [(x, y), (328.5, y)], width=0.6)
    macro.via(328.5, y, "Metal1", "Metal4", width=1.0, height=0.6)
    macro.wire("Metal4", [(328.5, y), (328.5, outer)], width=3.0)
    macro.via(328.5, outer, "Metal4", "Metal5", width=3.0, height=4.0)

    # seq: Metal4 straps from below onto the Metal5 sides of its own ring
    seq_vdd = (SEQ[0] + 9.0, SEQ[1] + 6.34)
    seq_vss = (SEQ[0] + 14.5, SEQ[1] + 9.34)
    macro.wire("Metal4", [(seq_vdd[0], inner), seq_vdd], width=1.0)
    macro.via(seq_vdd[0], inner, "Metal4", "Metal5", width=1.0, height=4.0)
    macro.via(*seq_vdd, "Metal4", "Metal5", width=1.0, height=1.0)
    macro.wire("Metal4", [(seq_vss[0], outer), seq_vss], width=1.0)
    macro.via(seq_vss[0], outer, "Metal4", "Metal5", width=1.0, height=4.0)
    macro.via(*seq_vss, "Metal4", "Metal5", width=1.0, height=1.0)
    macro.used |= {("xseq", "VDD"), ("xseq", "VSS"), ("xclkgen", "VDD"), ("xclkgen", "VSS")}

    # every terminal of the netlist is wired
    missing = sorted(set(nets_of(SCHEMATIC)) - macro.used)
    if missing:
        raise SystemExit(f"bonhold: terminals not wired: {missing}")

    # each reference route: the comb inside r2r_dac in series with the strip to the pin
    inside = {}
    for line in (ROOT / "build" / "layout" / "r2r_dac_routes.txt").read_text().splitlines():
        name, value = (field.strip() for field in line.split("="))
        inside[name] = float(value)
    lines = []
    for net in ("vrefh", "vrefl"):
        total = inside[f"{net}_route_ohm"] + ohms[net.upper()]
        print(f"{net}_strip_ohm = {ohms[net.upper()]:.4f}")
        lines.append(f"{net}_route_ohm = {total:.4f}")
        if total > 0.3:
            raise SystemExit(f"bonhold: the {net} route is {total:.3f} ohm, over 0.3")
    Path(filename).parent.mkdir(parents=True, exist_ok=True)
    Path(filename).with_name("bonhold_routes.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    macro.library.write_gds(filename)


if __name__ == "__main__":
    main(sys.argv[1])
