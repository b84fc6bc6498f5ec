import sys
from pathlib import Path

import gdstk

import devices as dv

SCHEMATIC = Path(__file__).absolute().parent.parent / "cells" / "sdh_network.spice"
CIRCUIT = dv.netlist(SCHEMATIC)
CELL = CIRCUIT["sdh_network"]["devices"]


def square(name):
    """Side of a square cap_cmim of the cell."""
    model, nets, values = CELL[name]
    if model != "cap_cmim" or values["w"] != values["l"]:
        raise SystemExit(f"{name} is not a square cap_cmim, which the array draws")
    return dv.microns(values["w"])


def units(first, second):
    """cap_cmim instances of the cell between two nets."""
    return [name for name, (model, nets, _) in CELL.items() if model == "cap_cmim" and set(nets) == {first, second}]


UNIT = square("XCA1")  # C1 unit
SMALL = square("XCX")  # Cx and Cy unit
CHANNEL = 6.4          # between array columns: one TopMetal2 and one Metal4 wire
# In a channel between a unit of each branch, the wires leave the channel for the column of the units
# that use them, away from the other branch's plates: the amplifier plate's TopMetal2 wire runs over the
# centre of its own units and the ladder plate's Metal4 wire under their edge.
OVER_TM2 = CHANNEL / 2 + UNIT / 2
UNDER_M4 = 4.0
WIRE = 0.2             # half width of the plate channels and bus, narrow against their load on the ladder
ROW_GAP = 2.0
PITCH_X = UNIT + CHANNEL
PITCH_Y = UNIT + ROW_GAP

# array plan, top row first; the ring of dummies is added around it
PLAN = ["ABBA", "ABBA"]

TRACK = 0.6
# Tracks from the nmos row upwards. The nmos row reaches only the lower ones and the pmos wells only
# the upper ones, so that their wires never cross; a net of both rows has a track in each (NAME and
# NAME+), joined where no device is. G and TOP, which carry the bootstrap charge, lie next to their
# devices and have only nets that follow them as neighbours; empty names keep the rest away.
TRACKS = ["G", "", "BOT", "D", "P", "", "LA", "VLAD", "", "SAB", "SA", "HA", "HAB", "VSS", "", "VOUT", "", "VDD", "",
          "XA", "INN", "VCM", "SAEB", "SA+", "HA+", "VDD+", "", "P+", "", "BOT+", "TOP", "G+"]
LOCAL = ["D", "BOT", "P", "G", "G+", "P+", "BOT+", "TOP"]
# XMPD and XMUP2 share one VOUT track, so that only one VOUT track passes the INN spine wire
SHARED_TRACKS = ["N", "SA", "SB", "VSS", "VREFL", "PD", "",
                 "VOUT", "VDD", "UGSB", "UGS", "U", "VCM", "INN"]

TIE = 0.3              # substrate tie of the nmos row, below its source and drain bars
GAP = 0.6              # between the pads of neighbouring devices
# left spine, VSS nearest the array; VLAD stands off the supplies because its load slows sampling
LEFT = {"VLAD": -1.0, "VDD": 1.5, "VSS": 2.5}
CLEAR = 0.75           # between a pmos wire's via and an nmos wire of the same band
JUMP = 2.0             # Metal1 on either side of a crossing of INN and VOUT


# drawing order of the bootstrapped switch's devices; None leaves a gap for the joins
BOOT_NMOS = ["XMC", "XMK", "XMH", None, "XMB", "XMS", "XMD1", "XMD2"]
BOOT_PMOS = ["XMU", "XMT", "XMR"]


def boot(instance):
    """Bootstrapped switch of an instance of the cell: nmos row, pmos wells by body net, each device as
    (w, l, ng, (drain, gate, source)), and the side of its capacitor.

    The devices on G sit side by side, and the TOP well and the capacitor follow, so that G and TOP,
    which share the capacitor's charge, stay short."""
    kind, nets, _ = CIRCUIT["sdh_network"]["instances"][instance]
    switch = CIRCUIT[kind]
    local = dict(zip(switch["ports"], nets))
    devices = switch["devices"]

    def placed(name):
        w, l, ng, terminals = dv.mos_size(devices[name])
        return w, l, ng, tuple(local.get(net, net) for net in terminals)

    nmos = [None if name is None else placed(name) for name in BOOT_NMOS]
    wells = []
    for name in BOOT_PMOS:
        body = local.get(devices[name][1][3], devices[name][1][3])
        if not wells or wells[-1][0] != body:
            wells.append((body, []))
        wells[-1][1].append(placed(name))
    model, _, values = devices["XCB"]
    if model != "cap_cmim" or values["w"] != values["l"]:
        raise SystemExit(f"XCB of {kind} is not a square cap_cmim")
    drawn = {name for name in BOOT_NMOS + BOOT_PMOS if name} | {"XCB"}
    if drawn != set(devices):
        raise SystemExit(f"{kind} holds {sorted(set(devices) - drawn)}, which the switch does not draw")
    return nmos, wells, dv.microns(values["w"])


class Rows:
    """Devices in an nmos row below a band of Metal2 tracks and pmos wells above it, all gates
    facing the band.

    Every terminal pad is joined to its net's track by a straight vertical wire, Metal3 from the nmos
    row and Metal4 from the pmos row. A pmos wire's via onto its track has a Metal3 pad, so pmos
    devices are moved right until no nmos wire runs past that pad."""

    def __init__(self, cell, tracks, nmos_height):
        self.cell = cell
        self.nmos_row = TIE + 1.0 + 0.6 + 1.05 + nmos_height
        self.first = self.nmos_row + 0.48 + 0.6 + 0.15
        self.track = {name: self.first + TRACK * i for i, name in enumerate(tracks)}
        self.pmos_row = self.first + TRACK * (len(tracks) - 1) + 0.15 + 0.6 + 0.48
        self.risers = []
        self.landings = {name: [] for name in tracks}

    def upper(self, net):
        return net + "+" if net + "+" in self.track else net

    def join(self, x, net, layer):
        """Lower and upper track of a net, joined at x."""
        low, high = self.track[net], self.track[net + "+"]
        dv.rect(self.cell, layer, x - 0.15, low, x + 0.15, high)
        for name in (net, net + "+"):
            y = self.track[name]
            dv.via(self.cell, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", layer)
            self.landings[name].append(x)
        self.risers.append((x, high))

    def down(self, pad, net, layer):
        """Wire from a pad's centre to a track, with the via onto the track."""
        x = (pad[0] + pad[2]) / 2
        y = self.track[net]
        dv.rect(self.cell, layer, x - 0.15, min(pad[1], y), x + 0.15, max(pad[3], y))
        dv.via(self.cell, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", layer)
        self.landings[net].append(x)
        if layer == "Metal3":
            self.risers.append((x, y))

    def clear(self, drops):
        """True if no nmos wire passes the vias of these (x, net) drops."""
        return all(abs(x - rx) >= CLEAR or ry < self.track[net] - 0.5
                   for x, net in drops for rx, ry in self.risers)

    def nmos(self, x, devices):
        """An nmos row from x with its substrate tie below; returns the x where it ends and the x
        of each gap (None in the list) that is left free for joins."""
        start = x
        gaps = []
        x += 1.5
        for device in devices:
            if device is None:
                gaps.append(x)
                x += 4.0
                continue
            w, l, ng, terminals = device
            pads = dv.mos(self.cell, "nmos", x + 0.65, self.nmos_row, w, l, ng, flip=True)
            for key, net in zip("dgs", terminals):
                self.down(pads[key], net, "Metal3")
            x += pads["width"] + 1.3 + GAP
        dv.ptap(self.cell, start - 0.3, TIE, round(x - start + 0.3, 2), 1.0)
        tie = (start, TIE + 0.25, start + 0.5, TIE + 0.75)
        dv.via(self.cell, *tie, "Metal1", "Metal3")
        self.down(tie, "VSS", "Metal3")
        return x, gaps

    def pmos(self, x, net, devices):
        """A pmos well from x with its well tie above, tied to net; returns the x where it ends."""
        while not self.clear([(x + 0.25, net)]):
            x += 0.1
        start = x
        x += 1.5
        for w, l, ng, terminals in devices:
            device = dv.pcell("pmos", w=f"{w}u", l=f"{l}u", ng=str(ng))
            width = max(b[2] for b in dv.boxes(device, "Activ"))
            fingers = dv.boxes(device, "GatPoly")
            centre = (fingers[0][0] + fingers[-1][2]) / 2
            while not self.clear(list(zip((x + width + 0.4, x + centre, x - 0.4), terminals))):
                x += 0.1
            x = round(x, 2)
            pads = dv.mos(self.cell, "pmos", x, self.pmos_row, w, l, ng)
            for key, name in zip("dgs", terminals):
                dv.via(self.cell, *pads[key], "Metal3", "Metal4")
                self.down(pads[key], self.upper(name), "Metal4")
            x += width + 0.65 + GAP + 0.65
        x -= 0.65
        tap = self.pmos_row + max(w / ng for w, l, ng, _ in devices) + 1.05 + 0.8
        dv.ntap(self.cell, start - 0.3, tap, round(x - start + 0.3, 2), 1.0)
        dv.rect(self.cell, "NWell", start - 0.7, self.pmos_row - 0.6, x + 0.4, tap + 1.4)
        tie = (start, tap + 0.25, start + 0.5, tap + 0.75)
        dv.via(self.cell, *tie, "Metal1", "Metal4")
        self.down(tie, self.upper(net), "Metal4")
        return x + 0.4

    def boost(self, x, top, bottom, size):
        """Bootstrap capacitor from x, top plate through an island on its left, bottom plate below."""
        top, bottom = self.upper(top), self.upper(bottom)
        while not self.clear([(x + 0.7, top), (x + 3.6, bottom)]):
            x += 0.1
        x = round(x, 2)
        y = self.pmos_row
        island = (x, y + 3, x + 1.4, y + 5)
        dv.rect(self.cell, "TopMetal1", x, y + 3, x + 2.6 + size / 2, y + 5)
        dv.via(self.cell, *island, "Metal4", "TopMetal1")
        self.down(island, top, "Metal4")
        dv.place(self.cell, dv.pcell("cmim", w=f"{size}u", l=f"{size}u"), x + 2.6, y)
        dv.rect(self.cell, "Metal5", x + 3.1, y - 1.2, x + 4.1, y - 0.3)
        plate = (x + 3.1, y - 1.2, x + 4.1, y - 0.7)
        dv.via(self.cell, *plate, "Metal4", "Metal5")
        self.down(plate, bottom, "Metal4")
        return x + 3.2 + size

    def tracks(self, x0, x1, names):
        for name in names:
            y = self.track[name]
            dv.rect(self.cell, "Metal2", x0, y - 0.15, x1, y + 0.15)

    def local(self, names):
        """Tracks of local nets, only as long as their vias need."""
        for name in names:
            xs = self.landings[name]
            self.tracks(min(xs) - 0.25, max(xs) + 0.25, [name])
            self.landings[name] = []


def jumped(cell, x0, x1, y, crossings=()):
    """A Metal2 track from x0 to x1 that passes under the wire at each x of crossings on a narrow
    Metal1 jumper, which couples to that wire about half as much as the track would."""
    x = x0
    for cross in sorted(crossings):
        a, b = max(cross - JUMP, x + 0.3), cross + JUMP
        dv.rect(cell, "Metal2", x, y - 0.15, a + 0.3, y + 0.15)
        dv.via(cell, a, y - 0.15, a + 0.3, y + 0.15, "Metal1", "Metal2")
        dv.rect(cell, "Metal1", a + 0.15, y - 0.1, b - 0.15, y + 0.1)
        dv.via(cell, b - 0.3, y - 0.15, b, y + 0.15, "Metal1", "Metal2")
        x = b - 0.3
    dv.rect(cell, "Metal2", x, y - 0.15, x1, y + 0.15)


def branch(reach):
    """One branch's switches (drawn as branch A); reach gives the x that each global track must reach
    beyond its own vias, for the spines and the port labels."""
    cell = gdstk.Cell("sdh_branch")
    rows = Rows(cell, TRACKS, 5.0)

    x = 4.0
    # sampling and hold switch
    for instance in ("XSA", "XHA"):
        nmos, wells, size = boot(instance)
        end, (gap,) = rows.nmos(x, nmos)
        # G apart from the other two joins, which it would otherwise charge
        for offset, net in ((0.6, "G"), (2.6, "P"), (3.4, "BOT")):
            rows.join(gap + offset, net, "Metal4")
        # the plate drops to the array bus between G and P of the hold switch, so that the plate's
        # track and bus, which load the ladder in sampling, end there
        if instance == "XHA":
            plate = gap + 1.6
            y = rows.track["LA"]
            dv.rect(cell, "Metal4", plate - 0.15, -4.0, plate + 0.15, y + 0.15)
            dv.via(cell, plate - 0.25, y - 0.15, plate + 0.25, y + 0.15, "Metal2", "Metal4")
            rows.landings["LA"].append(plate)
        for net, devices in wells:
            x = rows.pmos(x, net, devices) + 2.6
        x = rows.boost(x - 1.6, "TOP", "BOT", size)
        x = max(x, end) + 1.5
        rows.local(LOCAL)

    # VCM switch, the switch from the amplifier plate to INN and its dummy on INN
    x = rows.pmos(x, "VDD", [dv.mos_size(CELL[name]) for name in ("XMEA", "XMIA", "XDA")])

    # joins beyond the devices and the array links; global tracks only as long as needed
    for i, net in enumerate(["SA", "HA", "VDD"]):
        rows.join(x + 4.5 + 0.8 * i, net, "Metal3")
    reach = dict(reach, XA=[x + 1.0])
    for name in TRACKS:
        if name and name not in LOCAL:
            xs = rows.landings[name] + reach.get(name, [])
            rows.tracks(min(xs) - 0.25, max(xs) + 0.25, [name])
    return cell, rows, x, plate


MIRROR = {"LA": "LB", "XA": "XB", "SA": "SB", "SAB": "SBB", "SAEB": "SBEB", "HA": "HB", "HAB": "HBB"}
BRANCH = {"XSA": "XSB", "XHA": "XHB", "XMEA": "XMEB", "XMIA": "XMIB", "XDA": "XDB"}
SHARED = ["XMNA", "XMNB", "XMPD", "XMUP1", "XMUP2", "XMUS"]


def check_circuit():
    """The cell must be what the script draws: branch B the mirror of branch A, the array's units of one
    size, and Cx and Cy in one column of three."""
    instances = CIRCUIT["sdh_network"]["instances"]
    for a, b in BRANCH.items():
        first, second = (CELL.get(a) or instances[a]), (CELL.get(b) or instances[b])
        mirrored = [MIRROR.get(net, net) for net in first[1]]
        if first[0] != second[0] or mirrored != list(second[1]) or first[2:] != second[2:]:
            raise SystemExit(f"{b} is not the mirror of {a}, and branch B is drawn as the mirror of branch A")
    per_branch = len("".join(PLAN)) // 2
    for plate, ladder in (("XA", "LA"), ("XB", "LB")):
        found = units(plate, ladder)
        if len(found) != per_branch or any(square(name) != UNIT for name in found):
            raise SystemExit(f"the array draws {per_branch} units of {UNIT} um from {plate} to {ladder}, "
                             f"the cell has {len(found)}")
    cx, cy = units("INN", "N"), units("N", "VOUT")
    if len(cx) != 1 or len(cy) != 2 or any(square(name) != SMALL for name in cx + cy):
        raise SystemExit("the Cx and Cy column draws one unit from INN to N and two from N to VOUT")
    drawn = set(BRANCH) | set(BRANCH.values()) | set(SHARED) | set(units("XA", "LA") + units("XB", "LB") + cx + cy)
    left = set(CELL) | set(instances)
    if drawn != left:
        raise SystemExit(f"the cell holds {sorted(left - drawn)}, which the script does not draw")


def main(filename):
    check_circuit()
    top = gdstk.Cell("sdh_network")

    # capacitor array: columns -1 and 4 and rows -1 and 2 are the dummy ring
    def unit_x(column):
        return column * PITCH_X

    def unit_y(row):
        return ROW_GAP / 2 - row * PITCH_Y

    def toward(k):
        """+1 if channel k's own units stand right of it and the other branch's left, -1 the reverse."""
        own = "A" if k % 2 == 0 else "B"
        if not 0 < k < len(PLAN[0]):
            return 0
        if all(row[k] == own and row[k - 1] != own for row in PLAN):
            return 1
        if all(row[k - 1] == own and row[k] != own for row in PLAN):
            return -1
        return 0

    def wire_x(k):
        """x of channel k's TopMetal2 and Metal4 wires."""
        centre = unit_x(k) - CHANNEL / 2
        return centre + toward(k) * OVER_TM2, centre + toward(k) * UNDER_M4

    unit = dv.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    users = {}
    ring_left, ring_right = unit_x(-1), unit_x(4) + UNIT
    ring_bottom, ring_top = unit_y(2), unit_y(-1) + UNIT
    for row in range(-1, 3):
        for column in range(-1, 5):
            x, y = unit_x(column), unit_y(row)
            dv.place(top, unit, x, y)
            xc, yc = x + UNIT / 2, y + UNIT / 2
            if 0 <= row < 2 and 0 <= column < 4:
                side = PLAN[row][column]
                # each unit reaches the channel of its own branch: A in even channels, B in odd ones
                left = (column % 2 == 0) == (side == "A")
                upper, channel = wire_x(column if left else column + 1)
                users.setdefault(column if left else column + 1, []).append(yc)
                # top plate up to TopMetal2 over its own unit, so that no TopMetal1 enters the channel
                inner = x + 0.5 if left else x + UNIT - 2.4
                dv.via(top, inner, yc - 1, inner + 2.0, yc + 1, "TopMetal1", "TopMetal2")
                dv.rect(top, "TopMetal2", inner, yc - 1, upper, yc + 1)
                edge = x if left else x + UNIT
                far = channel - WIRE if left else channel + WIRE
                dv.rect(top, "Metal5", edge, yc - 1, far, yc + 1)
                dv.via(top, channel - WIRE, yc - 1, channel + WIRE, yc + 1, "Metal4", "Metal5")
                continue
            # dummy: top plate to the bottom plate through a tab onto the outer band
            if row == -1:
                tab = (xc - 1, yc, xc + 1, ring_top + 2.4)
                cut = (xc - 1, ring_top + 1.0, xc + 1, ring_top + 2.4)
            elif row == 2:
                tab = (xc - 1, ring_bottom - 2.4, xc + 1, yc)
                cut = (xc - 1, ring_bottom - 2.4, xc + 1, ring_bottom - 1.0)
            elif column == -1:
                tab = (ring_left - 2.4, yc - 1, xc, yc + 1)
                cut = (ring_left - 2.4, yc - 1, ring_left - 1.0, yc + 1)
            else:
                tab = (xc, yc - 1, ring_right + 2.4, yc + 1)
                cut = (ring_right + 1.0, yc - 1, ring_right + 2.4, yc + 1)
            dv.rect(top, "TopMetal1", *tab)
            dv.via(top, *cut, "Metal5", "TopMetal1")

    # dummy band on Metal5, tied to the substrate at its corners
    band = 2.1
    outer = (ring_left - 2.6, ring_bottom - 2.6, ring_right + 2.6, ring_top + 2.6)
    dv.rect(top, "Metal5", outer[0], ring_top + 0.5, outer[2], outer[3])
    dv.rect(top, "Metal5", outer[0], outer[1], outer[2], ring_bottom - 0.5)
    dv.rect(top, "Metal5", outer[0], outer[1], ring_left - 0.5, outer[3])
    dv.rect(top, "Metal5", ring_right + 0.5, outer[1], outer[2], outer[3])
    for x in (outer[0], outer[2] - band):
        for y in (outer[1], outer[3] - band):
            dv.ptap(top, x + 0.25, y + 0.25, 1.6, 1.6)
            dv.via(top, x + 0.4, y + 0.4, x + band - 0.4, y + band - 0.4, "Metal1", "Metal5")

    # Cx and Cy column beside the array, on the amplifier side
    small = dv.pcell("cmim", w=f"{SMALL}u", l=f"{SMALL}u")
    xq = ring_right + 2.6 + 5.6
    right = xq + SMALL
    column = 12.5
    for yc in (column, 0.0, -column):
        dv.place(top, small, xq, yc - SMALL / 2)
    for yc in (column, -column):
        dv.rect(top, "TopMetal1", xq - 3.6, yc - 1, xq + SMALL / 2, yc + 1)
        dv.rect(top, "Metal5", right, yc - 1, right + 2.6, yc + 1)
        dv.via(top, right + 1.2, yc - 1, right + 2.6, yc + 1, "Metal3", "Metal5")
    dv.rect(top, "TopMetal1", xq - 3.6, -column - 1, xq - 1.6, column + 1)
    dv.rect(top, "Metal5", xq - 3.6, -1, xq, 1)
    dv.via(top, xq - 3.6, -1, xq - 1.6, 1, "Metal5", "TopMetal1")
    # Cx's INN link leaves below its centre and N's above it, so that N stands between INN and the VOUT
    # track of the shared devices
    dv.rect(top, "TopMetal1", xq + SMALL / 2, -3, right + 2.6, -1)
    dv.via(top, right + 1.2, -3, right + 2.6, -1, "Metal2", "TopMetal1")
    dv.rect(top, "Metal5", right, 1, right + 2.6, 3)
    dv.via(top, right + 1.2, 1, right + 2.6, 3, "Metal3", "Metal5")

    # right spine: vertical Metal4, one a net
    # the branch is drawn once to learn its length, which places the spine
    left_spine = ring_left - 2.6 - 4.2
    # the first spine wire (VOUT) stands more than the extraction's 8 um reach from the amplifier
    # plate's bus and link
    spine = max(right + 4.0, left_spine + branch({})[2] + 10.5)
    # INN and VOUT lie far apart: a capacitance between them would carry charge from one hold
    # into the next. VOUT is the wire nearest the array, so that neither the Cy links nor the branch
    # tracks of VOUT cross INN, and INN is the last, so that the INN track of the shared devices crosses
    # no VOUT spine wire. INN crosses VOUT only where the Cx link passes the VOUT wire and where the
    # one VOUT track of the shared devices passes the INN wire, both on Metal1 jumpers.
    spine_nets = ["VOUT", "VDD", "N", "VSS", "SB", "SA", "VCM", "INN"]
    spine_x = {net: spine + 0.5 + 0.8 * i for i, net in enumerate(spine_nets)}
    spine_end = spine + 0.8 * len(spine_nets) + 0.5
    links = {"INN": [-2.0], "N": [2.0], "VOUT": [column + 0.6, -column - 0.6]}
    link_layer = {"INN": "Metal2", "N": "Metal3", "VOUT": "Metal3"}
    for net, ys in links.items():
        for y in ys:
            if net == "INN":
                jumped(top, right + 1.2, spine_x[net] + 0.25, y, [spine_x["VOUT"]])
            else:
                dv.rect(top, "Metal3", right + 1.2, y - 0.25, spine_x[net] + 0.25, y + 0.25)

    # branch A above the array, branch B its mirror image below
    reach = {net: [spine_x[net] - left_spine] for net in ("VSS", "VDD", "VCM", "INN", "VOUT")}
    reach["SA"] = [spine_x["SA"] - left_spine, spine_x["SB"] - left_spine]
    for net, offset in LEFT.items():
        reach.setdefault(net, []).append(offset)
    for net in ("SA", "SAB", "SAEB", "HA", "HAB"):
        reach.setdefault(net, []).append(3.0)
    cell, rows, end, plate = branch(reach)
    base = ring_top + 7.0
    dv.place(top, cell, left_spine, base)
    dv.place(top, cell, left_spine, -base, mirror=True)

    def track_y(net, sign):
        return sign * (base + rows.track[net])

    # array buses and their links up to the branch tracks
    link = left_spine + end + 1.0
    for sign, channels in ((1, (0, 2, 4)), (-1, (1, 3))):
        edge = ring_top if sign > 0 else -ring_bottom
        bus_l = (edge + 3.5 - WIRE, edge + 3.5 + WIRE)
        bus_x = (edge + 4.3, edge + 6.3)
        xs = [wire_x(k)[1] for k in channels]
        plate_x = left_spine + plate
        dv.rect(top, "Metal4", min(xs[0], plate_x) - WIRE, sign * bus_l[0], max(xs[-1], plate_x) + WIRE,
                sign * bus_l[1])
        dv.rect(top, "TopMetal1", xs[0] - 1, sign * bus_x[0], link + 1.0, sign * bus_x[1])
        # each channel ends at its last unit, so that it passes as few plates of the other branch as it can
        for k in channels:
            if k not in users:
                continue
            upper, x = wire_x(k)
            start = min(users[k]) if sign > 0 else max(users[k])
            # amplifier plates on TopMetal2, in the channel or over their own units, far above the ladder
            # plates they pass
            dv.rect(top, "TopMetal2", upper - 1.0, start - 1 * sign, upper + 1.0, sign * bus_x[1])
            dv.via(top, upper - 1.0, sign * bus_x[0], upper + 1.0, sign * bus_x[1], "TopMetal1", "TopMetal2")
            dv.rect(top, "Metal4", x - WIRE, start - 1 * sign, x + WIRE, sign * bus_l[1])

        dv.via(top, link - 0.7, sign * (bus_x[0] + 0.2), link + 0.7, sign * (bus_x[1] - 0.2),
               "Metal4", "TopMetal1")
        dv.rect(top, "Metal4", link - 0.15, sign * bus_x[0], link + 0.15, track_y("XA", sign))
        dv.via(top, link - 0.25, track_y("XA", sign) - 0.15, link + 0.25, track_y("XA", sign) + 0.15,
               "Metal2", "Metal4")

    # shared devices right of the spine: ground switches of N, power-down clamp and the unity-gain T.
    # The T is drawn U, INN, U, VOUT from the left, so that U stands between INN and VOUT and the INN
    # track ends before it reaches any VOUT wire of the T.
    shared = gdstk.Cell("sdh_shared")
    srows = Rows(shared, SHARED_TRACKS, 4.0)
    start = spine_end - spine + 0.5
    x, _ = srows.nmos(start, [dv.mos_size(CELL[name]) for name in SHARED[:3]])
    x = max(x, srows.pmos(start, "VDD", [dv.mos_size(CELL[name]) for name in SHARED[3:]]))
    shared_end = spine + x + 1.0

    # tracks of spine nets start at their spine wire, port tracks end at their labels. The VOUT track
    # passes under the INN spine wire on a jumper.
    crossings = {"VOUT": [spine_x["INN"] - spine]}
    for name in SHARED_TRACKS:
        if not name:
            continue
        xs = list(srows.landings[name])
        net = name.rstrip("+")
        if net in spine_x:
            xs.append(spine_x[net] - spine)
        elif net != "U":
            xs.append(x + 1.0 - 0.25)
        jumped(shared, min(xs) - 0.25, max(xs) + 0.25, srows.track[name], crossings.get(name, []))
    shared_y = 3.3 - srows.first
    dv.place(top, shared, spine, shared_y)

    # spine wires and their vias onto tracks (Metal2) and links (Metal3)
    points = {net: [] for net in spine_nets}
    for net in ("VSS", "VDD", "VCM", "INN", "VOUT"):
        points[net] += [(track_y(net, 1), "Metal2"), (track_y(net, -1), "Metal2")]
    points["SA"].append((track_y("SA", 1), "Metal2"))
    points["SB"].append((track_y("SA", -1), "Metal2"))
    for net in spine_nets:
        if net not in srows.track:
            continue
        points[net].append((shared_y + srows.track[net], "Metal2"))
    for net, ys in links.items():
        points[net] += [(y, link_layer[net]) for y in ys]
    for net, found in points.items():
        x = spine_x[net]
        ys = [y for y, _ in found]
        dv.rect(top, "Metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        for y, layer in found:
            dv.via(top, x - 0.25, y - 0.15, x + 0.25, y + 0.15, layer, "Metal4")
    for net in ("INN", "VCM", "VOUT"):
        dv.label(top, "Metal4", spine_x[net] - 0.15, -0.5, spine_x[net] + 0.15, 0.5, net)

    # left spine: ladder input and supplies between the two branches
    for net, offset in LEFT.items():
        x = left_spine + offset
        dv.rect(top, "Metal4", x - 0.15, track_y(net, -1) - 0.15, x + 0.15, track_y(net, 1) + 0.15)
        for sign in (1, -1):
            y = track_y(net, sign)
            dv.via(top, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", "Metal4")
        dv.label(top, "Metal4", x - 0.15, -0.5, x + 0.15, 0.5, net)
    x = left_spine + LEFT["VSS"]
    dv.rect(top, "Metal4", x - 0.15, -0.25, ring_left - 0.7, 0.25)
    dv.via(top, ring_left - 2.5, -1, ring_left - 0.7, 1, "Metal4", "Metal5")

    # ports
    for sign, names in ((1, ["SA", "SAB", "SAEB", "HA", "HAB"]), (-1, ["SB", "SBB", "SBEB", "HB", "HBB"])):
        for track, name in zip(["SA", "SAB", "SAEB", "HA", "HAB"], names):
            y = track_y(track, sign)
            dv.label(top, "Metal2", left_spine + 3.0, y - 0.15, left_spine + 3.6, y + 0.15, name)
    for name in ("UGS", "UGSB", "PD", "VREFL"):
        y = shared_y + srows.track[name]
        dv.label(top, "Metal2", shared_end - 0.6, y - 0.15, shared_end, y + 0.15, name)

    dv.write(top, filename)


if __name__ == "__main__":
    main(sys.argv[1])
