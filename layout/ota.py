import sys
from pathlib import Path

import gdstk

import devices as dv

SCHEMATIC = Path(__file__).absolute().parent.parent / "cells" / "ota.spice"

TRACK = 1.2            # Metal2 track pitch in both bands, wide against the coupling of long tracks
GAP = 0.6              # between the pads of neighbouring devices
GROUP = 1.6            # between groups of devices
CLEAR = 0.75           # from a stub to the via of a join on another net

# Blocks from left to right; the left end faces sdh_network. Each block holds an nmos part and a pmos
# part that start at the same x, so that the nets between them stay short. A group is a list of units,
# each a device name with the number of units it is split into, so that matched devices interleave.
# "D" is a dummy.
BLOCKS = [
    ([["D", ("XM1", 2), ("XM2", 2), ("XM2", 2), ("XM1", 2), "D"],
      [("XMN3", 2), ("XMN4", 2), ("XMN4", 2), ("XMN3", 2), "D"],
      [("XMN1", 2), ("XMN2", 2), ("XMN2", 2), ("XMN1", 2), "D"]],
     [["D", ("XMP3", 2), ("XMP4", 2), ("XMP4", 2), ("XMP3", 2), "D"]]),
    ([[("XMSP1", 1), ("XMSP2", 1), ("XMSPI1", 1), ("XMSPI2", 1), ("XMLP1", 1), ("XMLP2", 1)]],
     [[("XMAP1", 2), ("XMAP2", 2), ("XMAP2", 2), ("XMAP1", 2), ("XMAPT", 1)]]),
    ([[("XMAN1", 2), ("XMAN2", 2), ("XMAN2", 2), ("XMAN1", 2), ("XMANT", 1)]],
     [[("XMSN1", 2), ("XMSN2", 2), ("XMSN2", 2), ("XMSN1", 2)],
      [("XMSNI1", 2), ("XMSNI2", 2), ("XMSNI2", 2), ("XMSNI1", 2)],
      [("XMLN1", 1), ("XMLN2", 1)]]),
    ([[("XMT", 1), "D"],
      [("XMB1", 1), ("XMB2", 1), ("XMNB1", 1), ("XMNB2", 1), ("XMIN", 1), ("XMSH", 1), "D"]],
     [["D"] + [(name, 6) for name in "XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2 XMP1".split()] + ["D"],
      [("XMPB1", 1), ("XMPB3", 1), ("XMPB2", 1), ("XMPB4", 1), ("XMIP", 1), ("XMUP", 1), "D"]]),
]
NMOS_ROW = [group for block in BLOCKS for group in block[0]]
PMOS_ROW = [group for block in BLOCKS for group in block[1]]
RESISTORS = ["XRP", "XRN"]
PORTS = ["INN", "OUT", "INP", "IBIAS", "PD", "VDD", "VSS"]
QUIET = {"INP", "IBIAS", "PD", "VDD", "VSS", "VBP", "VBPC", "VBN2", "VBNC"}


class Band:
    """Metal2 tracks of one band; each net keeps a track, and nets whose spans do not meet share one."""

    def __init__(self):
        self.spans = {}
        self.drops = []

    def use(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def assign(self, bottom, order=1):
        rows = []
        self.row = {}
        for net, (low, high) in sorted(self.spans.items(), key=lambda item: item[1][0]):
            for index, right in enumerate(rows):
                if right < low - 1.2:
                    rows[index] = high
                    self.row[net] = index
                    break
            else:
                rows.append(high)
                self.row[net] = len(rows) - 1
        self.count = len(rows)
        self.bottom, self.order = bottom, order
        self.place()
        return self.count

    def place(self):
        self.y = {net: round(self.bottom + self.order * TRACK * index, 3) for net, index in self.row.items()}

    def swap(self, first, second):
        """Exchange the tracks of two nets, with every net that shares either track."""
        a, b = self.row[first], self.row[second]
        for net, index in self.row.items():
            if index in (a, b):
                self.row[net] = b if index == a else a
        self.place()

    def neighbours(self, net):
        """Nets on the tracks either side of a net, where their spans meet its span."""
        low, high = self.spans[net]
        return {other for other, index in self.row.items()
                if abs(index - self.row[net]) == 1
                and self.spans[other][0] <= high and self.spans[other][1] >= low}


def main(filename):
    parts = dv.netlist(SCHEMATIC)["ota"]["devices"]
    top = gdstk.Cell("ota")

    def units(name, count):
        model, nets, values = parts[name]
        w, l, ng = dv.microns(values["w"]), dv.microns(values["l"]), int(values.get("ng", 1))
        return model, nets, round(w / count, 3), l, ng // count

    def height(entry):
        if entry == "D" or entry[0].startswith("XR"):
            return 0
        _, _, w, _, ng = units(*entry)
        return w / ng

    # every device of the schematic is drawn whole
    drawn = {}
    for group in NMOS_ROW + PMOS_ROW:
        for entry in group:
            if entry != "D":
                drawn[entry[0]] = drawn.get(entry[0], 0) + 1 / entry[1]
    for name in RESISTORS:
        drawn[name] = 1
    for name, (model, _, _) in parts.items():
        if model != "cap_cmim" and abs(drawn.get(name, 0) - 1) > 1e-6:
            raise SystemExit(f"{name} drawn {drawn.get(name, 0)} times")

    nmos_height = max(height(entry) for group in NMOS_ROW for entry in group)
    pmos_height = max(height(entry) for group in PMOS_ROW for entry in group)

    # vertical plan: tie, nmos row, band of the nmos row, band of the pmos row, pmos row, well tie
    tie_y = 0.0
    nmos_y = tie_y + 1.0 + 0.9
    band_n = Band()
    band_p = Band()
    pads = []  # (row, net, pad rectangle)

    def place_groups(groups, kind, y, x):
        dummy_length = 0.5 if kind == "nmos" else 0.3
        for group in groups:
            for entry in group:
                if entry == "D":
                    found = dv.mos(top, kind, x + 0.65, y, 2.0, dummy_length, 1)
                    rail = "VSS" if kind == "nmos" else "VDD"
                    for key in "gsd":
                        pads.append((kind, rail, found[key]))
                    x += found["width"] + 1.3 + GAP
                    continue
                model, nets, w, l, ng = units(*entry)
                found = dv.mos(top, kind, x + 0.65, y, w, l, ng)
                for key, net in zip("dgs", nets[:3]):
                    pads.append((kind, net, found[key]))
                x += found["width"] + 1.3 + GAP
            x += GROUP
        return x

    # block starts from a trial placement of both parts
    probe = gdstk.Cell("probe")
    saved = top
    top = probe
    starts = []
    x = 2.0
    for nmos_part, pmos_part in BLOCKS:
        starts.append(x)
        x = max(place_groups(nmos_part, "nmos", 0.0, x), place_groups(pmos_part, "pmos", 0.0, x))
    top = saved
    pads.clear()

    def place_row(row, kind, y, *unused):
        side = 0 if kind == "nmos" else 1
        x = 2.0
        for start, block in zip(starts, BLOCKS):
            x = place_groups(block[side], kind, y, start)
        return x

    nmos_end = place_row(NMOS_ROW, "nmos", nmos_y, 2.0, 0.5)
    for kind, net, pad in pads:
        band_n.use(net, (pad[0] + pad[2]) / 2)
    nmos_pads = list(pads)
    nmos_top = nmos_y + nmos_height + 1.05
    band_n_bottom = nmos_top + 0.6
    band_n.spans.setdefault("VSS", (0.5, 0.5))
    for net in PORTS:
        if net in band_n.spans:
            band_n.use(net, 0.0)

    # the pmos row is placed in its own pass to learn its pads, then the bands are sized
    pads.clear()
    probe = gdstk.Cell("probe")
    saved = top
    top = probe
    pmos_end = place_row(PMOS_ROW, "pmos", 0.0, 2.0, 0.3)
    pmos_spans = [(net, (pad[0] + pad[2]) / 2) for kind, net, pad in pads]
    top = saved
    pads.clear()
    for net, x in pmos_spans:
        band_p.use(net, x)
    for net in PORTS:
        if net in band_p.spans and net not in band_n.spans:
            band_p.use(net, 0.0)

    # resistors in a row of their own under the substrate tie, each end risen on Metal4 to its track
    # where no stub or join passes
    resistor_y = tie_y - 2.0
    resistor_plan = []
    x = 2.0
    ends = []
    for name in RESISTORS:
        _, nets, values = parts[name]
        w, l = dv.microns(values["w"]), dv.microns(values["l"])
        resistor_plan.append((w, l, x))
        ends += [(nets[0], x - 0.43), (nets[1], x + l + 0.13)]
        x = round(x + l + 2.0, 3)
    columns = [round(-1.0 - 0.9 * index, 3) for index in range(len(ends))]
    for (net, _), column in zip(ends, columns):
        band_n.use(net, column)

    # shared nets: one join each, on Metal4, where no stub passes
    shared = sorted(set(band_n.spans) & set(band_p.spans))
    stubs_n = [(pad[0] + pad[2]) / 2 for _, _, pad in nmos_pads] + [1.25]
    stubs_p = [x for _, x in pmos_spans] + [1.25]
    taken = []
    joins = {}

    def free(x):
        return (all(abs(x - s) >= CLEAR for s in stubs_n + stubs_p)
                and all(abs(x - t) >= 0.9 for t in taken))

    for net in shared:
        low = max(band_n.spans[net][0], band_p.spans[net][0])
        high = min(band_n.spans[net][1], band_p.spans[net][1])
        centre = (low + high) / 2 if low <= high else (band_n.spans[net][0] + band_p.spans[net][0]) / 2
        candidates = sorted((round(0.5 + 0.05 * i, 3) for i in range(int(max(nmos_end, pmos_end) / 0.05))),
                            key=lambda x: abs(x - centre))
        for x in candidates:
            if all(abs(x - s) >= CLEAR for s in stubs_n + stubs_p) and all(abs(x - t) >= 0.9 for t in taken):
                joins[net] = x
                taken.append(x)
                band_n.use(net, x)
                band_p.use(net, x)
                break
        else:
            raise SystemExit(f"no free column for {net}")

    # capacitors over the bands, near the devices of their top plate, joined to the tracks where no
    # stub or join passes
    caps = [name for name, (model, _, _) in parts.items() if model == "cap_cmim"]
    cap_plan = []
    spans = []
    for name in caps:
        _, nets, values = parts[name]
        side = dv.microns(values["w"])
        users = [(pad[0] + pad[2]) / 2 for _, net, pad in nmos_pads if net == nets[0]]
        users += [x for net, x in pmos_spans if net == nets[0]]
        x = dv.capacitor_column(name, nets, side, users, 2.0, free, spans, taken, band_n)
        cap_plan.append((name, nets, side, x))

    count_n = band_n.assign(band_n_bottom)

    # INN and OUT apart, with quiet tracks between and beside them: a capacitance between the two
    # lies across the flip-around capacitor of sdh_network and carries part of one hold into the next
    band_n.swap("OUT", "IBIAS")
    for net in ("INN", "OUT"):
        loud = band_n.neighbours(net) - QUIET
        if loud:
            raise SystemExit(f"{net} track beside {sorted(loud)}")
    band_n_top = band_n_bottom + TRACK * (count_n - 1)
    band_p_bottom = band_n_top + 1.2
    count_p = band_p.assign(band_p_bottom)
    band_p_top = band_p_bottom + TRACK * (count_p - 1)
    pmos_y = band_p_top + 0.6 + 0.48 + 0.3

    # the pmos row for real
    pmos_end = place_row(PMOS_ROW, "pmos", pmos_y, 2.0, 0.3)
    pmos_pads = list(pads)

    # stubs on Metal3 from each pad to its track
    def stub(pad, y):
        x = (pad[0] + pad[2]) / 2
        dv.rect(top, "Metal3", x - 0.15, min(pad[1], y - 0.15), x + 0.15, max(pad[3], y + 0.15))
        dv.via(top, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", "Metal3")

    for _, net, pad in nmos_pads:
        stub(pad, band_n.y[net])
    for _, net, pad in pmos_pads:
        stub(pad, band_p.y[net])

    # tracks
    for band in (band_n, band_p):
        for net, (low, high) in band.spans.items():
            y = band.y[net]
            dv.rect(top, "Metal2", low - 0.25, y - 0.15, high + 0.25, y + 0.15)

    # joins between the bands
    for net, x in joins.items():
        low, high = band_n.y[net], band_p.y[net]
        dv.rect(top, "Metal4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        for y in (low, high):
            dv.via(top, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal2", "Metal4")

    # substrate tie under the nmos row, well and its tie over the pmos row
    right = max(nmos_end, pmos_end)
    dv.ptap(top, 1.0, tie_y, round(nmos_end - 1.0, 2), 1.0)
    for x in (1.25, ):
        dv.via(top, x - 0.25, tie_y + 0.25, x + 0.25, tie_y + 0.75, "Metal1", "Metal3")
        dv.rect(top, "Metal3", x - 0.15, tie_y + 0.25, x + 0.15, band_n.y["VSS"])
        dv.via(top, x - 0.25, band_n.y["VSS"] - 0.15, x + 0.25, band_n.y["VSS"] + 0.15, "Metal2", "Metal3")
    band_n.use("VSS", 1.25)
    pmos_top = pmos_y + pmos_height + 1.05
    tap_y = pmos_top + 0.6
    dv.ntap(top, 1.0, tap_y, round(pmos_end - 1.0, 2), 1.0)
    dv.rect(top, "NWell", 0.6, pmos_y - 0.7, pmos_end + 0.4, tap_y + 1.4)
    x = 1.25
    dv.via(top, x - 0.25, tap_y + 0.25, x + 0.25, tap_y + 0.75, "Metal1", "Metal3")
    dv.rect(top, "Metal3", x - 0.15, band_p.y["VDD"], x + 0.15, tap_y + 0.75)
    dv.via(top, x - 0.25, band_p.y["VDD"] - 0.15, x + 0.25, band_p.y["VDD"] + 0.15, "Metal2", "Metal3")
    low, high = band_p.spans["VDD"]
    dv.rect(top, "Metal2", min(low, 1.0) - 0.25, band_p.y["VDD"] - 0.15, high + 0.25, band_p.y["VDD"] + 0.15)

    for w, l, x in resistor_plan:
        device = dv.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
        dv.place(top, device, x, resistor_y + w, rotation=270)
    for index, ((net, end), column) in enumerate(zip(ends, columns)):
        lane = resistor_y - 0.5 - 0.6 * index
        dv.via(top, end, resistor_y + 0.02, end + 0.3, resistor_y + 0.98, "Metal1", "Metal3")
        dv.rect(top, "Metal3", end, lane - 0.15, end + 0.3, resistor_y + 0.5)
        dv.via(top, end - 0.1, lane - 0.15, end + 0.4, lane + 0.15, "Metal2", "Metal3")
        dv.rect(top, "Metal2", column - 0.25, lane - 0.15, end + 0.4, lane + 0.15)
        dv.via(top, column - 0.25, lane - 0.15, column + 0.25, lane + 0.15, "Metal2", "Metal4")
        y = band_n.y[net]
        dv.rect(top, "Metal4", column - 0.15, lane, column + 0.15, y)
        dv.via(top, column - 0.25, y - 0.15, column + 0.25, y + 0.15, "Metal2", "Metal4")

    # capacitors: bottom plate on Metal5 down to its track, top plate through an island on the right
    for name, nets, side, x in cap_plan:
        dv.band_capacitor(top, x, band_n_bottom, side, band_n.y[nets[1]], band_n.y[nets[0]], column=0.15)

    # ports on the left ends of their tracks
    for net in PORTS:
        band = band_n if net in band_n.y else band_p
        y = band.y[net]
        low = band.spans[net][0]
        dv.label(top, "Metal2", low - 0.25, y - 0.15, low + 0.35, y + 0.15, net)

    dv.write(top, filename)


if __name__ == "__main__":
    main(sys.argv[1])
