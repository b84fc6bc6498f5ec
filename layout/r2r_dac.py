import re
import sys
from pathlib import Path

import gdstk

import devices as dv

ROOT = Path(__file__).absolute().parent.parent
SCHEMATIC = ROOT / "cells" / "r2r_dac.spice"
TOP = "r2r_dac"

# sheet resistance in ohm per square, typical, from the kit's $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
SHEET = {"TopMetal2": 0.011, "TopMetal1": 0.018, "Metal4": 0.088, "Metal2": 0.088}

TRACK = 0.8            # Metal2 track pitch
GAP = 1.05             # between the pads of neighbouring devices, room for a join between them
GROUP = 1.6            # between the slices of one tier
CLEAR = 0.75           # from a stub to the via of a join on another net
UNIT_PITCH = 4.4       # resistor units, 3 um bodies
SWITCH_FINGERS = 64    # most fingers in one row of the switch block
LANDING = 1.9          # side of a via stack from Metal1 to TopMetal2

# Unit order in the resistor row, dummies at both ends. XS6, the MSB's two units and leg 6 stand symmetric about
# the centre; XS5 (weight 1/4 in the ladder's resistance at VLAD) on one side balances leg 5 and XS4 (1/16 each)
# on the other, and the lower levels are balanced the same way to within 0.003 units.
RESISTOR_ROW = ["D", "XR0A", "XR0B", "XS0", "XR1A", "XR1B", "XS1", "XS2", "XR4A", "XR4B", "XS5", "XR6A", "XR7A",
                "XS6", "XR7B", "XR6B", "XR5A", "XR5B", "XS4", "XS3", "XR3A", "XR3B", "XR2A", "XR2B", "XRTA", "XRTB", "D"]

# leg switches from the resistors down, MSB nearest
LEGS = ["xleg7", "xleg6", "xleg5", "xleg4", "xleg3", "xleg2", "xleg1", "xleg0", "xlegt"]

# driver tiers from the bottom up, two bits a tier
TIERS = [["xpd", 0, 1], [2, 3], [4, 5], [6, 7]]
SLICE = ["xearly{}.x1", "xearly{}.x2", "xearly{}.xl1", "xearly{}.x3", "xearly{}.xl3a", "xearly{}.xl3b",
         "xearly{}.x4", "xearly{}.x5", "xearly{}.XMY", "xearly{}.XCW", "xmargin{}", "xmid{}", "xpre{}", "xdrv{}"]

PORTS = ["D0", "D1", "D2", "D3", "D4", "D5", "D6", "D7", "PD", "VREFH", "VREFL", "VLAD", "VDD", "VSS"]


# ---- tracks ----

class Band:
    """Horizontal Metal2 tracks; nets whose spans do not meet share a track."""

    def __init__(self):
        self.spans = {}

    def use(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def assign(self, bottom, pitch=TRACK, order=None):
        rows = []
        self.y = {}
        nets = sorted(self.spans, key=lambda net: (order or []).index(net) if net in (order or []) else -1)
        nets = sorted(nets, key=lambda net: self.spans[net][0]) if order is None else nets
        for net in nets:
            low, high = self.spans[net]
            for index, right in enumerate(rows):
                if right < low - 1.2:
                    rows[index] = high
                    break
            else:
                rows.append(high)
                index = len(rows) - 1
            self.y[net] = round(bottom + pitch * index, 3)
        self.count = len(rows)
        self.top = bottom + pitch * max(0, self.count - 1)
        return self.top

    def draw(self, cell):
        for net, (low, high) in self.spans.items():
            y = self.y[net]
            dv.rect(cell, "Metal2", low - 0.25, y - 0.15, high + 0.25, y + 0.15)


def drop(cell, x, y_from, y_to, layer="Metal3"):
    """A vertical wire from a pad down or up to a Metal2 track, with its via."""
    dv.rect(cell, layer, x - 0.15, min(y_from, y_to - 0.15), x + 0.15, max(y_from, y_to + 0.15))
    dv.via(cell, x - 0.25, y_to - 0.15, x + 0.25, y_to + 0.15, "Metal2", layer)


def centre(box):
    return round((box[0] + box[2]) / 2, 4)


# ---- driver tiers ----

def tier(cell, parts, names, y0, x0, spines, right_spines, edges):
    """One nmos row, its band, the pmos band and the pmos row, as in ota. Nets that leave the tier run to
    a spine on either side; the others are joined between the bands on Metal4."""
    nmos = [name for name in names if parts[name][0] == "sg13_lv_nmos"]
    pmos = [name for name in names if parts[name][0] == "sg13_lv_pmos"]
    caps = [name for name in names if parts[name][0] == "cap_cmim"]

    def height(group):
        return max(parts[name][2] / parts[name][4] for name in group)

    tie_y = y0
    nmos_y = tie_y + 1.9
    nmos_top = nmos_y + height(nmos) + 1.05
    band_n, band_p = Band(), Band()
    pads = {"n": [], "p": []}

    def slice_of(name):
        return re.sub(r"^(xearly|xmargin|xmid|xpre|xdrv)(\d).*", r"\2", name.split(".")[0])

    # each instance's nmos and pmos stand in one column, so that their stubs line up and leave room for joins
    columns = []
    for name in names:
        prefix = name.rsplit(".", 1)[0]
        group = slice_of(name)
        if columns and columns[-1] != "|" and columns[-1][2] != group:
            columns.append("|")
        if name in caps:
            continue
        row = 0 if parts[name][0] == "sg13_lv_nmos" else 1
        for column in columns:
            if column != "|" and column[3] == prefix and column[row] is None:
                column[row] = name
                break
        else:
            entry = [None, None, group, prefix]
            entry[row] = name
            columns.append(entry)

    def width_of(name):
        if name is None:
            return 0.0
        model, nets, w, l, ng = parts[name]
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos"
        return max(b[2] for b in dv.boxes(dv.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), "Activ"))

    def place_row(kind, y, draw):
        x = x0
        row = 0 if kind == "nmos" else 1
        for column in columns:
            if column == "|":
                x += GROUP
                continue
            name = column[row]
            if name is not None:
                model, nets, w, l, ng = parts[name]
                found = dv.mos(cell if draw else gdstk.Cell("probe"), kind, x + 0.65, y, w, l, ng)
                for key, net in zip("dgs", nets[:3]):
                    pads[kind[0]].append((net, found[key]))
            x += max(width_of(column[0]), width_of(column[1])) + 1.3 + GAP
        return x

    right = max(place_row("nmos", nmos_y, False), place_row("pmos", 0.0, False))
    pmos_probe = [(net, centre(pad)) for net, pad in pads["p"]]
    pads["n"].clear()
    pads["p"].clear()
    place_row("nmos", nmos_y, True)
    for net, pad in pads["n"]:
        band_n.use(net, centre(pad))
    for net, x in pmos_probe:
        band_p.use(net, x)

    # nets leaving the tier reach their spines, and each port one track out to the left edge
    for band in (band_n, band_p):
        for net in list(band.spans):
            if net in spines:
                band.use(net, spines[net])
            if net in right_spines:
                band.use(net, right_spines[net])
    for net in edges:
        for band in (band_n, band_p):
            if net in band.spans:
                band.use(net, 0.3)
                break

    # joins between the bands where no stub passes
    stubs = [centre(pad) for _, pad in pads["n"]] + [x for _, x in pmos_probe]
    taken = []

    def free(x):
        return all(abs(x - s) >= CLEAR for s in stubs) and all(abs(x - t) >= 0.9 for t in taken)

    joins = {}
    for net in sorted(set(band_n.spans) & set(band_p.spans)):
        if net in spines or net in right_spines:
            continue
        low = max(band_n.spans[net][0], band_p.spans[net][0])
        high = min(band_n.spans[net][1], band_p.spans[net][1])
        middle = (low + high) / 2 if low <= high else (band_n.spans[net][0] + band_p.spans[net][0]) / 2
        candidates = sorted((round(x0 + 0.05 * i, 3) for i in range(int((right - x0) / 0.05))),
                            key=lambda x: abs(x - middle))
        for x in candidates:
            if free(x):
                joins[net] = x
                taken.append(x)
                band_n.use(net, x)
                band_p.use(net, x)
                break
        else:
            raise SystemExit(f"no free column for {net}: {sorted(stubs)} {sorted(taken)}")

    # capacitors over the bands beside their top plate's devices, bottom plate down to VSS
    band_n_bottom = nmos_top + 0.6
    cap_plan = []
    spans = []
    for name in caps:
        _, nets, w, l, _ = parts[name]
        users = [centre(pad) for net, pad in pads["n"] if net == nets[0]] + [x for net, x in pmos_probe if net == nets[0]]
        x = dv.capacitor_column(name, nets, w, users, x0, free, spans, taken, band_n)
        cap_plan.append((nets, w, l, x))

    band_n_top = band_n.assign(band_n_bottom)
    band_p_bottom = band_n_top + 1.2
    band_p_top = band_p.assign(band_p_bottom)
    pmos_y = band_p_top + 0.6 + 0.48 + 0.3
    place_row("pmos", pmos_y, True)

    for net, pad in pads["n"]:
        drop(cell, centre(pad), pad[1], band_n.y[net])
    for net, pad in pads["p"]:
        drop(cell, centre(pad), pad[3], band_p.y[net])
    band_n.draw(cell)
    band_p.draw(cell)

    for net, x in joins.items():
        low, high = band_n.y[net], band_p.y[net]
        dv.rect(cell, "Metal4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        for y in (low, high):
            dv.via(cell, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", "Metal4")

    for nets, w, l, x in cap_plan:
        if w != l:
            raise SystemExit(f"a capacitor of {w} by {l} um is not square")
        dv.band_capacitor(cell, x, band_n_bottom, w, band_n.y[nets[1]], band_n.y[nets[0]])

    # substrate tie under the nmos row, well and its tie over the pmos row, both out to their spines
    pmos_top = pmos_y + height(pmos) + 1.05
    tap_y = pmos_top + 0.6
    dv.ptap(cell, x0, tie_y, round(right - x0, 2), 1.0)
    dv.ntap(cell, x0, tap_y, round(right - x0, 2), 1.0)
    dv.rect(cell, "NWell", x0 - 0.4, pmos_y - 0.7, right + 0.4, tap_y + 1.4)
    for net, y in (("VSS", tie_y), ("VDD", tap_y)):
        x = spines[net]
        dv.rect(cell, "Metal1", x - 0.25, y + 0.2, x0 + 0.5, y + 0.8)
        dv.via(cell, x - 0.25, y + 0.2, x + 0.25, y + 0.8, "Metal1", "Metal4")

    return {"top": tap_y + 1.4, "right": right, "tracks": [band_n.y, band_p.y]}


# ---- switch block ----

def switch_row(cell, kind, x, y, fingers, w, l, side):
    """A leg switch of many fingers with low-resistance bars, its Activ ending at x on the channel side.
    side is +1 where the channel lies to the right (nmos) and -1 where it lies to the left (pmos)."""
    device = dv.pcell(kind, w=f"{round(fingers * w, 4)}u", l=f"{l}u", ng=str(fingers))
    width = max(b[2] for b in dv.boxes(device, "Activ"))
    left = x - width if side > 0 else x
    dv.place(cell, device, left, y)
    strips = dv.boxes(device, "Metal1")
    polys = dv.boxes(device, "GatPoly")
    h = w

    # gate strap: poly, Metal1 and the Metal2 bus, contacts and vias alternating along it
    middle = left + (polys[0][0] + polys[-1][2]) / 2
    g0, g1 = min(left + polys[0][0], middle - 0.5), max(left + polys[-1][2], middle + 0.5)
    for poly in polys:
        dv.rect(cell, "GatPoly", left + poly[0], y - 0.36, left + poly[2], y - 0.17)
    for layer in ("GatPoly", "Metal1", "Metal2"):
        dv.rect(cell, layer, g0, y - 0.65, g1, y - 0.35)
    count = max(1, int((g1 - g0) / 1.0))
    pitch = (g1 - g0) / count
    for index in range(count):
        cx = dv.snap(g0 + pitch * (index + 0.25) - 0.08)
        dv.rect(cell, "Cont", cx, y - 0.58, cx + 0.16, y - 0.42)
        vx = dv.snap(g0 + pitch * (index + 0.75) - 0.095)
        dv.rect(cell, "Via1", vx, y - 0.595, vx + 0.19, y - 0.405)

    # drains up to a Metal2 and Metal3 bar just over the Activ
    drains = strips[1::2]
    for strip in drains:
        middle = left + (strip[0] + strip[2]) / 2
        dv.rect(cell, "Metal1", left + strip[0], y + h - 0.01, left + strip[2], y + h + 0.15)
        dv.via(cell, middle - 0.145, y + h + 0.15, middle + 0.145, y + h + 0.45, "Metal1", "Metal2")
    d0 = left + (drains[0][0] + drains[0][2]) / 2 - 0.145
    d1 = left + (drains[-1][0] + drains[-1][2]) / 2 + 0.145
    if side > 0:
        d1 = max(d1, d0 + 0.6)
    else:
        d0 = min(d0, d1 - 0.6)
    dv.rect(cell, "Metal2", d0, y + h + 0.15, d1, y + h + 0.45)
    dv.via(cell, d0, y + h + 0.15, d1, y + h + 0.45, "Metal2", "Metal3")

    # sources up to a Metal1 bar, landings to TopMetal2 along it
    sources = strips[0::2]
    for strip in sources:
        dv.rect(cell, "Metal1", left + strip[0], y + h - 0.01, left + strip[2], y + h + 0.8)
    s0 = left + sources[0][0]
    s1 = left + sources[-1][2]
    if s1 - s0 < LANDING:
        if side > 0:
            s0 = s1 - LANDING
        else:
            s1 = s0 + LANDING
    bar = (y + h + 0.75, y + h + 0.75 + LANDING)
    dv.rect(cell, "Metal1", s0, bar[0], s1, bar[1])
    count = max(1, int((s1 - s0 + 1.7) / 5.0))
    step = (s1 - s0 - LANDING) / max(1, count - 1)
    landings = []
    for index in range(count):
        lx = s0 + index * step if count > 1 else (s0 + s1 - LANDING) / 2
        dv.via(cell, lx, bar[0], lx + LANDING, bar[1], "Metal1", "TopMetal2")
        landings.append(lx + LANDING / 2)
    return {"gate": (g0, g1, y - 0.65, y - 0.35), "drain": (d0, d1, y + h + 0.15, y + h + 0.45),
            "x": (min(left, s0), max(left + width, s1)), "top": bar[1], "landings": landings}


def main(filename):
    parts = dv.flatten(SCHEMATIC, TOP)
    cell = gdstk.Cell(TOP)

    # the early path's SAEB load is a capacitor, drawn over the bands
    drawn = {}

    # ---- driver tiers ----
    spines = {"VSS": 1.0, "VDD": 2.0, "PDB": 3.0}
    edges = [f"D{bit}" for bit in range(8)] + ["PD"]
    slices = {}
    for name in parts:
        top = name.split(".")[0]
        match = re.match(r"(xearly|xmargin|xmid|xpre|xdrv)(\d)$", top)
        if match:
            slices.setdefault(int(match.group(2)), []).append(name)

    def order(bit):
        ranked = []
        for pattern in SLICE:
            prefix = pattern.format(bit)
            ranked += sorted(name for name in slices[bit] if name == prefix or name.startswith(prefix + "."))
        return ranked

    x_devices = 5.0
    y = 0.0
    tiers = []
    right_edge = 0.0
    plans = []
    for entry in TIERS:
        names = []
        for item in entry:
            if item == "xpd":
                names += sorted(name for name in parts if name.startswith("xpd."))
            else:
                names += order(item)
        plans.append(names)
        for name in names:
            drawn[name] = drawn.get(name, 0) + 1

    # trial run for the width, to place the output spines on the right
    probe = gdstk.Cell("probe")
    widths = [tier(probe, parts, names, 0.0, x_devices, spines, {}, edges)["right"] for names in plans]
    right_edge = max(widths)
    right_spines = {f"S{bit}": round(right_edge + 1.5 + 0.8 * bit, 3) for bit in range(8)}
    for names in plans:
        result = tier(cell, parts, names, y, x_devices, spines, right_spines, edges)
        tiers.append(result)
        y = result["top"] + 0.8
    drivers_top = y

    # ---- plan of the resistor row and the switch block ----
    resistors = [name for name, part in parts.items() if part[0] == "rppd"]
    unit = {name.split(".")[-1]: name for name in resistors}
    for short in RESISTOR_ROW:
        if short != "D":
            drawn[unit[short]] = drawn.get(unit[short], 0) + 1
    legs = {leg: [name for name in parts if name.startswith(f"xladder.{leg}.")] for leg in LEGS}
    for names in legs.values():
        for name in names:
            drawn[name] = drawn.get(name, 0) + 1
    for name in parts:
        if drawn.get(name, 0) != 1:
            raise SystemExit(f"{name} ({parts[name][0]}) drawn {drawn.get(name, 0)} times")

    row_x0 = 10.0

    def unit_x(position):
        return row_x0 + position * UNIT_PITCH

    def unit_centre(position):
        return unit_x(position) + 1.5

    # the end of each unit at the bottom of the row: an L net (a switch drain), or the first net of a series unit
    drains = {}
    for leg in LEGS:
        for name in legs[leg]:
            model, nets, w, l, ng = parts[name]
            drains.setdefault(leg, nets[0])
    resistor_nets = {}
    for name in resistors:
        for net in parts[name][1][:2]:
            resistor_nets.setdefault(net, []).append(name)
    middles = {net for net, users in resistor_nets.items()
               if len(users) == 2 and net not in PORTS
               and not any(net in parts[other][1][:3] for other in parts if parts[other][0] != "rppd")}

    ends = {}  # position to (bottom net, top net)
    for position, short in enumerate(RESISTOR_ROW):
        if short == "D":
            continue
        a, b = parts[unit[short]][1][:2]
        if a in middles:
            ends[position] = (b, a)
        elif b in middles:
            ends[position] = (a, b)
        else:
            ends[position] = (a, b)

    # the top end of a series unit crosses the row in the gap beside it, where no other crossing runs
    crossings = {}
    used_gaps = set()
    for position, (bottom, top) in sorted(ends.items()):
        if top in middles:
            continue
        for gap in (position, position + 1) if position < 13 else (position + 1, position):
            # gap g lies between units g - 1 and g
            if gap not in used_gaps:
                used_gaps.add(gap)
                crossings[position] = round(unit_x(gap) - (UNIT_PITCH - 3.0) / 2, 3)
                break

    # ---- switch block channel: one Metal4 column a net ----
    l_nets = [drains[leg] for leg in LEGS]
    gate_nets = []
    for leg in LEGS:
        net = parts[legs[leg][0]][1][1]
        if net not in gate_nets:
            gate_nets.append(net)
    forbidden = []  # x of Metal3 wires in the band under the row
    for position, (bottom, top) in ends.items():
        if bottom not in l_nets:
            forbidden.append(unit_centre(position))
    forbidden += list(crossings.values())
    forbidden += [unit_centre(position) for position, (bottom, top) in ends.items()
                  if bottom in l_nets and bottom not in (drains["xleg7"], drains["xleg6"])]
    head_x = {}
    for position, (bottom, top) in ends.items():
        if bottom in l_nets:
            head_x[bottom] = unit_centre(position)
    channel_low = min(head_x[drains["xleg7"]], head_x[drains["xleg6"]]) - 1.5
    columns = {drains["xleg7"]: head_x[drains["xleg7"]], drains["xleg6"]: head_x[drains["xleg6"]]}
    widths = {net: 0.3 for net in l_nets + gate_nets}
    widths[drains["xleg7"]] = 2.0
    widths[drains["xleg6"]] = 1.0
    def pad(net):
        return max(0.5, widths[net])

    x = channel_low
    for net in l_nets + gate_nets:
        if net in columns:
            continue
        while True:
            x = round(x + 0.05, 3)
            clear = all(abs(x - f) >= 0.9 for f in forbidden) and all(
                abs(x - c) >= 0.4 + (pad(net) + pad(other)) / 2 for other, c in columns.items())
            if clear:
                columns[net] = x
                break
    channel = (min(c - widths[n] / 2 for n, c in columns.items()) - 1.0,
               max(c + widths[n] / 2 for n, c in columns.items()) + 1.0)

    # ---- switch block rows ----
    rows = []
    for leg in LEGS:
        nmos = [name for name in legs[leg] if parts[name][0] == "sg13_lv_nmos"][0]
        pmos = [name for name in legs[leg] if parts[name][0] == "sg13_lv_pmos"][0]
        fingers = parts[nmos][4]
        for start in range(0, fingers, SWITCH_FINGERS):
            rows.append((leg, nmos, pmos, min(SWITCH_FINGERS, fingers - start)))
    rows.reverse()  # from the bottom up, MSB at the top

    s_band = Band()
    for net in gate_nets:
        s_band.use(net, columns[net])
        s_band.use(net, right_spines[net] if net in right_spines else spines[net])
    s_bottom = drivers_top + 0.8
    s_top = s_band.assign(s_bottom)
    s_band.draw(cell)
    for net in gate_nets:
        target = right_spines.get(net, spines.get(net))
        dv.via(cell, target - 0.25, s_band.y[net] - 0.15, target + 0.25, s_band.y[net] + 0.15, "Metal2", "Metal4")

    n_edge = channel[0] - 0.6
    p_edge = channel[1] + 1.0
    row_y = s_top + 1.8
    landings = {"VREFL": [], "VREFH": []}
    n_left = n_edge
    p_right = p_edge
    row_extents = []
    gate_ends = {}
    drain_ends = {}
    tie_rows = []
    stripes = []
    for index, (leg, nmos, pmos, fingers) in enumerate(rows):
        _, nets_n, w_n, l_n, ng_n = parts[nmos]
        _, nets_p, w_p, l_p, ng_p = parts[pmos]
        found_n = switch_row(cell, "nmos", n_edge, row_y, fingers, round(w_n / ng_n, 4), l_n, +1)
        found_p = switch_row(cell, "pmos", p_edge, row_y, fingers, round(w_p / ng_p, 4), l_p, -1)
        landings["VREFL"] += [(x, found_n["top"] - LANDING / 2) for x in found_n["landings"]]
        landings["VREFH"] += [(x, found_p["top"] - LANDING / 2) for x in found_p["landings"]]
        n_left = min(n_left, found_n["x"][0])
        p_right = max(p_right, found_p["x"][1])

        # gate bus across the channel to its column
        gate = nets_n[1]
        gy = (found_n["gate"][2], found_n["gate"][3])
        dv.rect(cell, "Metal2", found_n["gate"][1] - 0.1, gy[0], found_p["gate"][0] + 0.1, gy[1])
        gate_ends.setdefault(gate, []).append((gy[0] + gy[1]) / 2)

        # drain bars across the channel on Metal3
        drain = nets_n[0]
        dy = (min(found_n["drain"][2], found_p["drain"][2]), max(found_n["drain"][3], found_p["drain"][3]))
        reach = pad(drain) / 2
        dv.rect(cell, "Metal3", found_n["drain"][1] - 0.1, found_n["drain"][2], columns[drain] + reach, found_n["drain"][3])
        dv.rect(cell, "Metal3", columns[drain] - reach, found_p["drain"][2], found_p["drain"][0] + 0.1, found_p["drain"][3])
        drain_ends.setdefault(drain, []).append(dy)

        top = max(found_n["top"], found_p["top"])
        tie_rows.append(top + 0.45)
        stripes.append(((found_n["top"] - LANDING, found_n["top"]), (found_p["top"] - LANDING, top + 0.45 + 1.95),
                        found_n["landings"], found_p["landings"]))
        row_y = round(top + 0.45 + 2.0 + 0.45 + 0.65, 3)
        row_extents.append(row_y)
    switch_top = row_y - 0.65

    # columns: gates from the band below, drains up to the band under the resistors
    for net in gate_nets:
        x = columns[net]
        half = widths[net] / 2
        top = max(gate_ends[net])
        dv.rect(cell, "Metal4", x - half, s_band.y[net] - 0.15, x + half, top + 0.15)
        dv.via(cell, x - 0.25, s_band.y[net] - 0.15, x + 0.25, s_band.y[net] + 0.15, "Metal2", "Metal4")
        for gy in gate_ends[net]:
            dv.via(cell, x - 0.25, gy - 0.15, x + 0.25, gy + 0.15, "Metal2", "Metal4")

    # ties: substrate beside the nmos rows to the VSS spine, well ties on VREFH beside the pmos rows
    for ty in tie_rows:
        dv.ptap(cell, n_left, ty, round(n_edge - n_left, 2), 1.0)
        dv.rect(cell, "Metal1", spines["VSS"] - 0.25, ty + 0.2, n_left + 0.5, ty + 0.8)
        dv.via(cell, spines["VSS"] - 0.25, ty + 0.2, spines["VSS"] + 0.25, ty + 0.8, "Metal1", "Metal4")
        dv.ntap(cell, p_edge, ty, round(p_right - p_edge, 2), 2.0)
        dv.rect(cell, "Metal1", p_edge + 0.2, ty + 0.05, p_right - 0.2, ty + 1.95)
        count = max(1, int((p_right - p_edge - 0.4) / 5.0))
        for index in range(count):
            lx = p_edge + 0.2 + (p_right - p_edge - 0.4 - LANDING) * (index + 0.5) / count
            dv.via(cell, lx, ty + 0.05, lx + LANDING, ty + 1.95, "Metal1", "TopMetal2")
    well_bottom = s_top + 1.8 - 0.65 - 0.7
    dv.rect(cell, "NWell", p_edge - 0.6, well_bottom, p_right + 0.5, switch_top + 0.3)

    # ---- band under the resistor row ----
    band_bottom = switch_top + 1.5
    band = Band()
    for position, (bottom, top) in ends.items():
        band.use(bottom, unit_centre(position))
    for position, x in crossings.items():
        band.use(ends[position][1], x)
    for net in l_nets:
        if abs(columns[net] - head_x[net]) > 1e-6:
            band.use(net, columns[net])
        else:
            band.spans.pop(net, None)
    band_top = band.assign(band_bottom)
    band.draw(cell)
    tie_low = band_top + 0.8
    row_y0 = tie_low + 1.0 + 1.0

    for net in l_nets:
        x = columns[net]
        half = widths[net] / 2
        low = min(dy[0] for dy in drain_ends[net])
        high = band.y[net] if net in band.y else row_y0 - 0.43
        dv.rect(cell, "Metal4", x - half, low, x + half, high + 0.15)
        for dy in drain_ends[net]:
            dv.via(cell, x - pad(net) / 2, dy[0], x + pad(net) / 2, dy[1], "Metal3", "Metal4")
        if net in band.y:
            dv.via(cell, x - 0.25, band.y[net] - 0.15, x + 0.25, band.y[net] + 0.15, "Metal2", "Metal4")

    # ---- resistor row ----
    tallest = 0.0
    for position, short in enumerate(RESISTOR_ROW):
        if short == "D":
            w, l = parts[unit["XS0"]][2], parts[unit["XS0"]][3]
        else:
            w, l = parts[unit[short]][2], parts[unit[short]][3]
        dv.place(cell, dv.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), unit_x(position), row_y0)
        tallest = max(tallest, l)
    row_end = unit_x(len(RESISTOR_ROW) - 1) + 3.0
    tie_high = row_y0 + tallest + 0.93 + 0.8
    for ty in (tie_low, tie_high):
        dv.ptap(cell, row_x0, ty, round(row_end - row_x0, 2), 1.0)
        dv.rect(cell, "Metal1", spines["VSS"] - 0.25, ty + 0.2, row_x0 + 0.5, ty + 0.8)
        dv.via(cell, spines["VSS"] - 0.25, ty + 0.2, spines["VSS"] + 0.25, ty + 0.8, "Metal1", "Metal4")

    def head(position, end):
        short = RESISTOR_ROW[position]
        l = parts[unit[short if short != "D" else "XS0"]][3]
        x0 = unit_x(position)
        if end == "bottom":
            return (x0 + 0.02, row_y0 - 0.43, x0 + 2.98, row_y0 - 0.13)
        return (x0 + 0.02, row_y0 + l + 0.13, x0 + 2.98, row_y0 + l + 0.43)

    # dummies: both heads to the substrate ties
    for position in (0, len(RESISTOR_ROW) - 1):
        low = head(position, "bottom")
        high = head(position, "top")
        dv.rect(cell, "Metal1", low[0] + 0.5, tie_low + 0.5, low[0] + 1.5, low[3])
        dv.rect(cell, "Metal1", high[0] + 0.5, high[1], high[0] + 1.5, tie_high + 0.5)

    # bottom heads: L nets straight down on Metal4 to their column or track, the others on Metal3
    for position, (bottom, top) in ends.items():
        box = head(position, "bottom")
        x = unit_centre(position)
        if bottom in l_nets:
            half = max(0.25, widths[bottom] / 2)
            dv.via(cell, x - 1.0, box[1], x + 1.0, box[3], "Metal1", "Metal4")
            target = band.y[bottom] if bottom in band.y else switch_top
            dv.rect(cell, "Metal4", x - half, target - 0.15, x + half, box[3])
            if bottom in band.y:
                dv.via(cell, x - 0.25, target - 0.15, x + 0.25, target + 0.15, "Metal2", "Metal4")
        else:
            dv.via(cell, x - 0.5, box[1], x + 0.5, box[3], "Metal1", "Metal3")
            drop(cell, x, box[3], band.y[bottom])

    # top heads: neighbours of one middle net bridged on Metal1, the others on the top band
    top_band = Band()
    middle_units = {}
    for position, (bottom, top) in ends.items():
        if top in middles:
            middle_units.setdefault(top, []).append(position)
    top_band_bottom = tie_high + 1.0 + 1.0
    for net, positions in middle_units.items():
        if max(positions) - min(positions) > 1:
            for position in positions:
                top_band.use(net, unit_centre(position))
    vlad_position = [p for p, (bottom, top) in ends.items() if top == "VLAD"]
    for position in vlad_position:
        top_band.use("VLAD", unit_centre(position))
    vlad_edge = max(row_end, p_right) + 2.0
    top_band.use("VLAD", vlad_edge)
    top_band.assign(top_band_bottom)
    top_band.draw(cell)
    for net, positions in middle_units.items():
        if max(positions) - min(positions) == 1:
            a, b = head(min(positions), "top"), head(max(positions), "top")
            dv.rect(cell, "Metal1", a[2] - 0.1, a[1], b[0] + 0.1, a[3])
            continue
        for position in positions:
            box = head(position, "top")
            x = unit_centre(position)
            dv.via(cell, x - 0.5, box[1], x + 0.5, box[3], "Metal1", "Metal3")
            drop(cell, x, box[1], top_band.y[net])
    for position, x in crossings.items():
        box = head(position, "top")
        net = ends[position][1]
        dv.via(cell, box[0] + 0.3, box[1], box[2] - 0.3, box[3], "Metal1", "Metal3")
        dv.rect(cell, "Metal3", min(x, box[0]) - 0.2, box[1], max(x, box[2]) + 0.2, box[3])
        dv.rect(cell, "Metal3", x - 0.2, band.y[net] - 0.15, x + 0.2, box[3])
        dv.via(cell, x - 0.25, band.y[net] - 0.15, x + 0.25, band.y[net] + 0.15, "Metal2", "Metal3")
        if net == "VLAD":
            drop(cell, unit_centre(position), box[3], top_band.y["VLAD"])

    # ---- supplies and references ----
    top_edge = top_band.top + 1.0
    dv.rect(cell, "Metal4", spines["VSS"] - 0.25, 0.0, spines["VSS"] + 0.25, tie_high + 0.8)
    dv.rect(cell, "Metal4", spines["VDD"] - 0.25, 0.0, spines["VDD"] + 0.25, s_band.y["VDD"] + 0.15
            if "VDD" in s_band.y else drivers_top)
    dv.rect(cell, "Metal4", spines["PDB"] - 0.25, 0.0 + 1.0, spines["PDB"] + 0.25, drivers_top - 0.8)
    for net, x in right_spines.items():
        ys = [tracks[0].get(net) for tracks in (t["tracks"] for t in tiers)] + \
             [tracks[1].get(net) for tracks in (t["tracks"] for t in tiers)]
        ys = [value for value in ys if value is not None] + [s_band.y[net]]
        dv.rect(cell, "Metal4", x - 0.25, min(ys) - 0.15, x + 0.25, max(ys) + 0.15)
        for y in ys[:-1]:
            dv.via(cell, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", "Metal4")
    for result in tiers:
        for tracks in result["tracks"]:
            for net, x in spines.items():
                if net in tracks:
                    y = tracks[net]
                    dv.via(cell, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", "Metal4")

    # Reference planes: TopMetal1 along each row's landings, and TopMetal2 over each half of the switch block
    # as a comb, because TopMetal2 wider than 30 um needs slits. The teeth hold three rows each and the
    # slits run between rows, clear of the landings; the comb's back is the pin on the outer edge.
    for (n_bar, p_bar, n_landings, p_landings) in stripes:
        dv.rect(cell, "TopMetal1", min(n_landings) - LANDING / 2, n_bar[0], max(n_landings) + LANDING / 2, n_bar[1])
        dv.rect(cell, "TopMetal1", p_edge + 0.2, p_bar[0], p_right - 0.2, p_bar[1])
    plane_low = s_top + 1.0
    plane_high = switch_top + 0.3
    back = 4.0
    vrefl_plane = (n_left - 1.0, plane_low, channel[0] - 0.5, plane_high)
    vrefh_plane = (channel[1] + 0.5, plane_low, p_right + 1.0, plane_high)
    slits = {"VREFL": [], "VREFH": []}
    for index in range(3, len(stripes), 3):
        below, above = stripes[index - 1], stripes[index]
        slits["VREFL"].append((below[0][1] + above[0][0]) / 2)
        slits["VREFH"].append((below[1][1] + above[1][0]) / 2)
    teeth = {}
    for net, plane in (("VREFL", vrefl_plane), ("VREFH", vrefh_plane)):
        bounds = [plane[1]] + [y for middle in slits[net] for y in (middle - 1.5, middle + 1.5)] + [plane[3]]
        teeth[net] = min(bounds[i + 1] - bounds[i] for i in range(0, len(bounds), 2))
        for low, high in zip(bounds[0::2], bounds[1::2]):
            dv.rect(cell, "TopMetal2", plane[0], low, plane[2], high)
        if net == "VREFL":
            dv.label(cell, "TopMetal2", plane[0], plane[1], plane[0] + back, plane[3], net)
        else:
            dv.label(cell, "TopMetal2", plane[2] - back, plane[1], plane[2], plane[3], net)

    # ports
    for result in tiers:
        for tracks in result["tracks"]:
            for net in edges:
                if net in tracks and tracks is result["tracks"][0] or net in tracks and net not in result["tracks"][0]:
                    y = tracks[net]
                    dv.label(cell, "Metal2", 0.05, y - 0.15, 0.65, y + 0.15, net)
    dv.label(cell, "Metal4", spines["VSS"] - 0.25, 0.0, spines["VSS"] + 0.25, 0.6, "VSS")
    dv.label(cell, "Metal4", spines["VDD"] - 0.25, 0.0, spines["VDD"] + 0.25, 0.6, "VDD")
    y = top_band.y["VLAD"]
    dv.label(cell, "Metal2", vlad_edge - 0.35, y - 0.15, vlad_edge + 0.25, y + 0.15, "VLAD")

    # ---- reference route resistance from the drawn squares ----
    # Current enters along the pin and crosses the narrowest tooth of the comb to the farthest landing.
    far_l = max(x for x, _ in landings["VREFL"]) + LANDING / 2 - vrefl_plane[0]
    far_h = vrefh_plane[2] - min(x for x, _ in landings["VREFH"]) + LANDING / 2
    ohm = {"vrefl": SHEET["TopMetal2"] * far_l / teeth["VREFL"], "vrefh": SHEET["TopMetal2"] * far_h / teeth["VREFH"]}
    for name in ("vrefh", "vrefl"):
        print(f"{name}_route_ohm = {ohm[name]:.4f}")
    routes = Path(filename).with_name(f"{TOP}_routes.txt")
    routes.write_text(f"vrefh_route_ohm = {ohm['vrefh']:.4f}\nvrefl_route_ohm = {ohm['vrefl']:.4f}\n")
    if max(ohm.values()) > 0.3:
        raise SystemExit("a reference route is over 0.3 ohm")

    dv.write(cell, filename)


if __name__ == "__main__":
    main(sys.argv[1])
