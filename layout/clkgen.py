import sys
from pathlib import Path

import gdstk

import devices as dv

SCHEMATIC = Path(__file__).absolute().parent.parent / "cells" / "clkgen.spice"

NMOS_FINGER = 2.0      # widest finger of the nmos rows
PMOS_FINGER = 3.0
GAP = 0.5              # between the pads of neighbouring devices
TRACK = 0.6
CLEAR = 0.72           # between a wire of one net and the via of another
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# Gates from left to right. The phase groups are drawn as mirror images about the substrate tie on the
# centre line, phase 1 above it, and each pair below stands at the same x in both groups, so that the
# two phases see the same wiring. The drivers end the rows on the right, the side of sdh_network. The
# shared gates that move only with PD and UG fill the left ends, where their long wires load no clock edge.
SHARED = (["XUD1", "XUD2", "XUD3", "XUD4", "XPD1", "XPD2", "XPD3", "XPDB", "XCKN", "XCKP"],
          ["XUN", "XU1", "XU2", "XU3", "XU4"])
PAIRS = [("XK14", "XK24"), ("XK13", "XK23"), ("XK12", "XK22"), ("XK11", "XK21"), ("XA1", "XA2"),
         ("XL11", "XL21"), ("XL12", "XL22"), ("XE1", "XE2"), ("XL13", "XL23"), ("XL14", "XL24"),
         ("XSAEP", "XSBEP"), ("XSAEB", "XSBEB"), ("XHBB", "XHAB"), ("XHB", "XHA"), ("XHEN", "XHOFF"),
         ("XSA", "XSB"), ("XSAB", "XSBB"), ("XUGS", "XUGSB")]
INPUTS = ["CLK", "PD", "UG"]
# inner net probed by clkgen_timing, labelled so that it keeps its name in a patched build
PROBES = ["CKN"]


def schematic():
    """Transistors of clkgen with its gates flattened: name to (kind, {d, g, s}: net, w, l)."""
    found = {}
    for name, (model, nets, w, l, _) in dv.flatten(SCHEMATIC, "clkgen").items():
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
        if kind is None:
            raise SystemExit(f"{name}: {model} cannot be drawn")
        found[name] = (kind, dict(zip("dgs", nets[:3])), w, l)
    return found


def fingers(wn, wp):
    """Fewest fingers, the same for both devices of a pair, that keep each finger within its row on the grid."""
    for count in range(1, 40):
        n, p = wn / count, wp / count
        if (n <= NMOS_FINGER + 1e-9 and p <= PMOS_FINGER + 1e-9
                and abs(n * 100 - round(n * 100)) < 1e-6 and abs(p * 100 - round(p * 100)) < 1e-6):
            return count
    raise SystemExit(f"no finger count for {wn}u and {wp}u")


def pairs_of(gate, devices):
    """The nmos and pmos devices of one gate paired by their gate net, in the order of the gate's inputs."""
    own = {name: part for name, part in devices.items() if name.split(".")[0] == gate}
    nmos = [name for name, part in own.items() if part[0] == "nmos"]
    pmos = [name for name, part in own.items() if part[0] == "pmos"]
    if not nmos or len(nmos) != len(pmos):
        raise SystemExit(f"{gate}: {len(nmos)} nmos and {len(pmos)} pmos")
    result = []
    for n in nmos:
        match = [p for p in pmos if own[p][1]["g"] == own[n][1]["g"]]
        if len(match) != 1:
            raise SystemExit(f"{gate}: no pmos for the gate of {n}")
        pmos.remove(match[0])
        result.append((n, match[0]))
    return result


def orient(n, p):
    """Left and right nets of each device of a pair, so that the pads the two share in x carry the same
    net or a supply, where the circuit allows it."""
    best = None
    for n_swap in (False, True):
        for p_swap in (False, True):
            nl, nr = (n["s"], n["d"]) if not n_swap else (n["d"], n["s"])
            pl, pr = (p["s"], p["d"]) if not p_swap else (p["d"], p["s"])
            clashes = sum(1 for a, b in ((nl, pl), (nr, pr))
                          if a != b and a != "VSS" and b != "VDD")
            supplies_right = (nr == "VSS") + (pr == "VDD")
            score = (clashes, supplies_right)
            if best is None or score < best[0]:
                best = (score, (nl, nr), (pl, pr))
    return best[1], best[2]


class Group:
    """One half of the cell, drawn in u, the distance from the centre line (y = sign * u)."""

    def __init__(self, top, sign):
        self.top, self.sign = top, sign
        self.columns = []   # (x, net, side, u of the pad's inner end)
        self.rails = []     # (kind, side, x0, x1, u of the bar or pad)
        self.ports = {}

    def rect(self, layer, x0, u0, x1, u1):
        dv.rect(self.top, layer, x0, self.sign * u0, x1, self.sign * u1)

    def via(self, x0, u0, x1, u1, bottom, upper):
        dv.via(self.top, x0, self.sign * u0, x1, self.sign * u1, bottom, upper)

    def device(self, kind, x, edge, w, l, ng, left, right, gate):
        """A transistor with its gate toward the band; edge is the u of the Activ's side that faces it."""
        facing = self.sign if kind == "nmos" else -self.sign
        pads = dv.mos(self.top, kind, x, self.sign * edge, w, l, ng, flip=facing > 0)
        side = "n" if kind == "nmos" else "p"
        for key, net in (("s", left), ("d", right), ("g", gate)):
            x0, y0, x1, y1 = pads[key]
            u0, u1 = sorted((self.sign * y0, self.sign * y1))
            inner = u1 if kind == "nmos" else u0
            if net == RAILS[kind] and key != "g":
                self.rails.append((kind, key, x0, x1, inner))
            else:
                self.columns.append(((x0 + x1) / 2, net, side, inner))
        return pads["width"]


def main(filename):
    devices = schematic()
    gates = sorted({name.split(".")[0] for name in devices})
    listed = SHARED[0] + SHARED[1] + [gate for pair in PAIRS for gate in pair]
    missing = set(gates) - set(listed)
    extra = set(listed) - set(gates)
    if missing or extra or len(listed) != len(set(listed)):
        raise SystemExit(f"gates not placed: {sorted(missing)}, placed but not in the schematic: {sorted(extra)}")

    # each pair of nmos and pmos stands at one x, with its fingers and the sides of its pads
    plans = {}
    for gate in gates:
        plan = []
        for n, p in pairs_of(gate, devices):
            _, n_nets, wn, ln = devices[n]
            _, p_nets, wp, lp = devices[p]
            if abs(ln - lp) > 1e-9:
                raise SystemExit(f"{n} and {p} differ in length")
            ng = fingers(wn, wp)
            (nl, nr), (pl, pr) = orient(n_nets, p_nets)
            width = max(b[2] for b in dv.boxes(dv.pcell("nmos", w=f"{wn}u", l=f"{ln}u", ng=str(ng)), "Activ"))
            plan.append(dict(wn=wn, wp=wp, l=ln, ng=ng, width=width, n=(nl, nr, n_nets["g"]),
                             p=(pl, pr, p_nets["g"])))
        plans[gate] = plan

    def span(gate):
        return sum(entry["width"] + 1.3 + GAP for entry in plans[gate])

    # x of every gate: the pairs aligned in both groups, the shared gates packed to their left
    start = {}
    x = 0.0
    for first, second in PAIRS:
        start[first] = start[second] = x
        x += max(span(first), span(second))
    right = x
    for names in SHARED:
        x = 0.0
        for gate in reversed(names):
            x -= span(gate)
            start[gate] = x
    left = min(start.values())

    top = gdstk.Cell("clkgen")

    # vertical plan in u: substrate tie, nmos row, band, pmos row, well tie
    tie = 0.5
    nmos_edge = tie + 0.3 + 1.05 + NMOS_FINGER
    first_track = nmos_edge + 0.9

    groups = []
    for sign, names in ((1, SHARED[0] + [pair[0] for pair in PAIRS]), (-1, SHARED[1] + [pair[1] for pair in PAIRS])):
        group = Group(gdstk.Cell("probe"), sign)
        group.names = names
        groups.append(group)

    # columns first, on a trial cell, to learn the band
    def place(group, pmos_edge):
        for gate in group.names:
            x = start[gate]
            for entry in plans[gate]:
                device_x = x + 0.65
                group.device("nmos", device_x, nmos_edge, entry["wn"], entry["l"], entry["ng"], *entry["n"])
                group.device("pmos", device_x, pmos_edge, entry["wp"], entry["l"], entry["ng"], *entry["p"])
                x += entry["width"] + 1.3 + GAP

    for group in groups:
        place(group, 100.0)

    # nets of both groups run on Metal4 tracks, joined on Metal5 near the middle of their wires
    nets_of = [{net for _, net, _, _ in group.columns} for group in groups]
    crossing = sorted(nets_of[0] & nets_of[1])
    joins = {}
    for net in crossing:
        xs = [x for group in groups for x, name, _, _ in group.columns if name == net]
        centre = sum(xs) / len(xs)
        for step in range(4000):
            x = round(centre + (step // 2) * 0.05 * (1 if step % 2 else -1), 3)
            if left + 1.0 < x < right - 1.0 and all(abs(x - other) >= 0.8 for other in joins.values()):
                joins[net] = x
                break

    # Tracks in levels, each with a Metal2 and a Metal4 lane; nets whose spans do not meet share a lane.
    # Where an nmos wire and a pmos wire of two nets stand at one x, the nmos net takes the lower level.
    for group in groups:
        spans = {}

        def use(net, x):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        for x, net, _, _ in group.columns:
            use(net, x)
        for net, x in joins.items():
            use(net, x)
        for net in INPUTS:
            if net in spans and not any(net in other.ports for other in groups if other is not group):
                use(net, left + 0.5)
                group.ports[net] = left + 0.5
        for net in PROBES:
            if net in spans and not any(net in other.ports for other in groups if other is not group):
                group.ports[net] = round(sum(spans[net]) / 2, 3)
        outputs = {"SA", "SAB", "SAEB", "HA", "HAB", "SB", "SBB", "SBEB", "HB", "HBB", "UGS", "UGSB"}
        for net in outputs:
            drivers = [name for name, part in devices.items()
                       if part[1]["d"] == net and name.split(".")[0] in group.names]
            if drivers:
                use(net, right)
                group.ports[net] = right
        below = {net: set() for net in spans}
        for xn, a, side_a, _ in group.columns:
            for xp, b, side_b, _ in group.columns:
                if side_a == "n" and side_b == "p" and a != b and abs(xn - xp) < CLEAR:
                    below[b].add(a)
        rows, lanes = {}, {}
        level = 0
        while len(rows) < len(spans):
            ready = sorted((net for net in spans if net not in rows and below[net] <= {n for n in rows if rows[n] < level}),
                           key=lambda net: spans[net][0])
            if not ready:
                raise SystemExit(f"tracks cannot be ordered: {sorted(set(spans) - set(rows))}")
            end = {"Metal2": -1e9, "Metal4": -1e9}
            for net in ready:
                for lane in (["Metal4"] if net in joins else ["Metal2", "Metal4"]):
                    if spans[net][0] > end[lane] + 1.0:
                        rows[net], lanes[net] = level, lane
                        end[lane] = spans[net][1]
                        break
            level += 1
        group.spans, group.rows, group.lanes, group.levels = spans, rows, lanes, level

    pmos_edge = first_track + TRACK * (max(group.levels for group in groups) - 1) + 0.9
    well_tie = pmos_edge + PMOS_FINGER + 1.05 + 0.6

    # the real drawing
    for group in groups:
        group.top = top
        group.columns, group.rails = [], []
        place(group, pmos_edge)

        def track(net, rows=group.rows):
            return first_track + TRACK * rows[net]

        # wires from the pads to the tracks, with their vias
        for x, net, side, inner in group.columns:
            u = track(net)
            group.rect("Metal3", x - 0.15, min(u, inner), x + 0.15, max(u, inner))
            group.via(x - 0.25, u - 0.15, x + 0.25, u + 0.15, *sorted((group.lanes[net], "Metal3")))
        for net, (low, high) in group.spans.items():
            u = track(net)
            group.rect(group.lanes[net], low - 0.25, u - 0.15, high + 0.25, u + 0.15)
            # two vias of one net closer than a via's clearance are bridged, so no narrow notch is left
            xs = sorted(x for x, name, _, _ in group.columns if name == net)
            for a, b in zip(xs, xs[1:]):
                if b - a < CLEAR:
                    group.rect("Metal3", a - 0.25, u - 0.15, b + 0.25, u + 0.15)

        # supplies: source bars on Metal1 and drain pads on Metal2 to the ties
        for kind, key, x0, x1, u in group.rails:
            if kind == "nmos":
                target, via_u = 0.25, (0.05, 0.45)
            else:
                target, via_u = well_tie + 0.5, (well_tie + 0.3, well_tie + 0.7)
            if key == "s":
                group.rect("Metal1", x0, u, x1, target)
            else:
                group.rect("Metal2", x0, u, x1, 0.0 if kind == "nmos" else via_u[1])
                group.via(x0, via_u[0], x1, via_u[1], "Metal1", "Metal2")

        # well and its tie
        dv.ntap(top, left - 0.5, min(group.sign * well_tie, group.sign * (well_tie + 1.0)), round(right - left + 1.0, 3), 1.0)
        group.rect("NWell", left - 0.9, pmos_edge - 0.7, right + 0.9, well_tie + 1.4)

        # ports on the ends of their tracks
        for net, x in group.ports.items():
            u = track(net)
            x0 = x - 0.25 if x <= left + 0.5 else x - 0.35 if x >= right else x - 0.3
            dv.label(top, group.lanes[net], x0, group.sign * u - 0.15, x0 + 0.6, group.sign * u + 0.15, net)

        group.track = track

    # joins between the bands
    for net, x in joins.items():
        upper, lower = groups[0].track(net), groups[1].track(net)
        dv.rect(top, "Metal5", x - 0.15, -lower, x + 0.15, upper)
        for y in (upper, -lower):
            dv.via(top, x - 0.25, y - 0.15, x + 0.25, y + 0.15, "Metal4", "Metal5")

    # substrate tie on the centre line
    dv.ptap(top, left - 0.5, -tie, round(right - left + 1.0, 3), 2 * tie)
    dv.label(top, "Metal1", left - 0.4, -0.3, left + 0.6, 0.3, "VSS")

    # supply straps from one well tie to the other, beyond the devices at both ends
    for x in (left - 0.1, right + 0.1):
        reach = well_tie + 0.75
        dv.rect(top, "Metal5", x - 0.4, -reach, x + 0.4, reach)
        for sign in (1, -1):
            dv.via(top, x - 0.4, sign * (well_tie + 0.25), x + 0.4, sign * reach, "Metal1", "Metal5")
    dv.label(top, "Metal5", left - 0.5, -0.5, left + 0.3, 0.5, "VDD")

    dv.write(top, filename)


if __name__ == "__main__":
    main(sys.argv[1])
