import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

import sdh  # noqa: E402

VCM = 0.8
ROUTES = ROOT / "build" / "layout" / "bonhold_routes.txt"
ROUTE_NAMES = ("vrefh_route_ohm", "vrefl_route_ohm")
# the buffer deck's holds: slot 1 gives the levels before slot 2; in slots 2 to 7 each branch holds each
# sampled level once
BUFFER_SLOTS = range(1, 8)
NETS = ("xa", "xb", "la", "lb", "inn", "vout", "vlad")
# top-level names of the ports of the blocks whose capacitances the charge equation reads
PORTS = {"sdh_network": {}, "ota": {"out": "vout", "inp": "vcm"}}


# user CPU seconds of each deck's ngspice run, written beside the run's figures
CPU = {}


def write_cpu(folder):
    """Each deck's CPU seconds and the Python's own, to cpu.txt in the run's folder."""
    with open(Path(folder) / "cpu.txt", "w") as out:
        for name, seconds in CPU.items():
            out.write(f"{name} {seconds:.2f}\n")
        out.write(f"python {time.process_time():.2f}\n")


class BlockError(Exception):
    pass


def environment():
    """The run's folder, header, netlist, supply and temperature, from signoff's variables."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set: the model runs as a signoff command bench") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    return folder, header, netlist, vdd, temp


def simulate(name, folder, header, netlist, extra=None, values=None):
    """Run one of the model's decks in its own folder under the run's folder; returns that folder. values
    replaces @KEY@ in the deck for each of its keys."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    text = (Path(__file__).parent / f"{name}.sp").read_text()
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    for key, value in (values or {}).items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise BlockError(f"model/{name}.sp keeps a placeholder that nothing replaced")
    (work / "run.sp").write_text(text)
    for file_name, content in (extra or {}).items():
        (work / file_name).write_text(content)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    CPU[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log_text = (work / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BlockError(f"ngspice failed on {name} (exit {done.returncode}), see {work / 'run.log'}")
    for line in log_text.splitlines():
        if re.match(r"\s*(Error|error:)", line) or "Transient op" in line:
            raise BlockError(f"{name}: {line.strip()} (see {work / 'run.log'})")
    return work


def read_plain(path):
    """A wrdata file whose first column is a sweep (DC, AC or noise), as {column: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    try:
        header, rows = measure.parse_rows(path.read_text(), path)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None
    if len(rows) < 2:
        raise BlockError(f"{path} holds no data")
    # an AC column is written as real and imaginary parts under one name
    places = {}
    for index, word in enumerate(header):
        places.setdefault(measure.vector_name(word), []).append(index)
    return {name: [row[at[0]] if len(at) == 1 else complex(row[at[0]], row[at[1]]) for row in rows]
            for name, at in places.items()}


def ladder_levels(work, vdd, name="ladder.txt"):
    """The ladder's level of each code, from the DC points in the order that the deck applied the codes; a
    switch input S is low for a code bit that is set."""
    wave = read_plain(work / name)
    names = ["vlad"] + [f"s{bit}" for bit in range(8)]
    if any(column not in wave for column in names) or len(wave["vlad"]) != sdh.CODES:
        raise BlockError(f"{work / name} does not hold {sdh.CODES} ladder levels with their switch inputs")
    levels = {}
    for index, level in enumerate(wave["vlad"]):
        switches = [wave[f"s{bit}"][index] for bit in range(8)]
        if any(0.1 * vdd < value < 0.9 * vdd for value in switches):
            raise BlockError(f"a switch input of DC point {index} of the ladder is not at a rail")
        levels[sum((value < vdd / 2) << bit for bit, value in enumerate(switches))] = level
    if len(levels) != sdh.CODES:
        raise BlockError(f"the ladder's DC points hold {len(levels)} different codes, not {sdh.CODES}")
    return [levels[code] for code in range(sdh.CODES)]


def ladder_cells(schematic=ROOT / "cells" / "r2r_dac.spice"):
    """The subcircuits r2r_dac_leg and r2r_dac_ladder as the schematic writes them. The ladder deck takes them
    from there, because the netlist of a drawn r2r_dac is one flat extraction."""
    text = Path(schematic).read_text()
    found = []
    for name in ("r2r_dac_leg", "r2r_dac_ladder"):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if not match:
            raise BlockError(f"{schematic} has no subcircuit {name}")
        found.append(match[0])
    return "\n\n".join(found) + "\n"


def read_routes(path=ROUTES):
    """Resistance in ohm of the VREFH and VREFL routes, from the two lines that the macro's layout script
    writes from the drawn squares of r2r_dac's combs and of the strips to the pins."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing: the drawn macro gives the reference routes' resistance")
    lines = path.read_text().splitlines()
    routes = {}
    for number, line in enumerate(lines, 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else None
        except ValueError:
            value = None
        if not match or match[1] not in ROUTE_NAMES or match[1] in routes or value is None:
            raise BlockError(f"{path}:{number}: {line!r} is not one of {' = NUMBER, '.join(ROUTE_NAMES)} = NUMBER")
        if not math.isfinite(value) or value < 0:
            raise BlockError(f"{path}:{number}: {match[1]} = {match[2]} is no resistance")
        routes[match[1]] = value
    if len(lines) != len(ROUTE_NAMES) or len(routes) != len(ROUTE_NAMES):
        raise BlockError(f"{path} must hold exactly the lines {' = NUMBER and '.join(ROUTE_NAMES)} = NUMBER, and holds {len(lines)}")
    return routes["vrefh_route_ohm"], routes["vrefl_route_ohm"]


def ladder_run(folder, header, netlist, routes_path=ROUTES):
    """The ladder deck with the drawn routes; ladder.txt holds the levels with them, ladder_no_routes.txt
    the levels with both routes shorted."""
    vrefh_route, vrefl_route = read_routes(routes_path)
    # ngspice refuses a resistor of 0 ohm
    values = {"VREFH_ROUTE": max(vrefh_route, 1e-6), "VREFL_ROUTE": max(vrefl_route, 1e-6)}
    return simulate("ladder", folder, header, netlist, extra={"ladder_cells.spice": ladder_cells()}, values=values)


def ota_error(work):
    """The OTA's static input error V(INP) - V(INN) as a function of its output, both relative to VCM."""
    wave = read_plain(work / "ota.txt")
    for name in ("inp", "inn", "out"):
        if name not in wave:
            raise BlockError(f"{work / 'ota.txt'} has no column {name}")
    points = sorted((out - VCM, inp - inn) for inp, inn, out in zip(wave["inp"], wave["inn"], wave["out"]))
    outs = [out for out, error in points]
    if any(later <= earlier for earlier, later in zip(outs, outs[1:])):
        raise BlockError("the OTA's output is not monotonic over its sweep")
    if outs[0] > -0.4 or outs[-1] < 0.0:
        raise BlockError(f"the OTA's sweep covers {outs[0] + VCM:.3f} to {outs[-1] + VCM:.3f} V, not 0.4 to 0.8 V")

    errors = [error for out, error in points]

    def error(y):
        if not outs[0] <= y <= outs[-1]:
            raise sdh.ModelError(f"the held level {y + VCM:.4f} V lies outside the OTA's sweep")
        return measure.value_at(outs, errors, y)

    return error


def ota_noise(work):
    """(frequencies, input-referred density, open-loop gain from INN) of the OTA at an output of 0.6 V."""
    noise = read_plain(work / "ota_noise.txt")
    gain = read_plain(work / "ota_ac.txt")
    if "inoise_spectrum" not in noise or "out" not in gain:
        raise BlockError("the OTA's noise or AC output is incomplete")
    frequencies = noise["frequency"]
    if gain["frequency"] != frequencies:
        raise BlockError("the OTA's AC and noise runs have different frequencies")
    return frequencies, noise["inoise_spectrum"], [-value for value in gain["out"]]


def cap_factor(corner_cap):
    """The kit's area capacitance of cap_cmim (F per um2) and its wiring factor at the corner's cap setting."""
    library = KIT / "libs.tech/ngspice/models/cornerCAP.lib"
    text = library.read_text()
    match = re.search(rf"^\.LIB cap_{corner_cap}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not match:
        raise BlockError(f"{library} has no section cap_{corner_cap}")
    values = {}
    for name in ("cap_carea", "cap_cpara"):
        found = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE*+-]+)", match[1])
        if not found:
            raise BlockError(f"{library}: cap_{corner_cap} sets no {name}")
        value = 1.0
        for factor in found[1].split("*"):
            value *= float(factor)
        values[name] = value
    return values["cap_carea"], values["cap_cpara"]


def spice_number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    return float(match[1]) * units.get(match[2] or "", 1.0)


def has_subcircuit(netlist_text, name):
    return re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I) is not None


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return match[2]


def capacitances(netlist, top, corner_cap):
    """Capacitance between each pair of the buffer's nets that the charge equation follows, and from each of
    them to all other nets together (sdh.FIXED), from the extracted macro where the netlist holds it, else from
    the drawn or schematic netlist of sdh_network and ota and the wires of the top cell. The junction and overlap
    capacitances of the MOSFETs are left out: they join INN and the amplifier plates to the supplies and gates
    only, and enter through the OTA's gain alone."""
    carea, cpara = cap_factor(corner_cap)
    text = Path(netlist).read_text()
    caps = {}

    def add(first, second, value):
        first, second = (net if net in NETS else sdh.FIXED for net in (first, second))
        if first == second:
            return
        for key in ((first, second), (second, first)):
            caps[key] = caps.get(key, 0.0) + value

    # the extracted macro holds the wires between the blocks as well; its inner nets are named x1_n
    if has_subcircuit(text, "bonhold"):
        sources = [(subcircuit(text, "bonhold"), {})]
    else:
        sources = [(subcircuit(text, cell), ports) for cell, ports in PORTS.items()]
    for body, ports in sources:
        for line in body.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            nets = [ports.get(word.lower(), re.sub(r"^xsdh_", "", word.lower())) for word in words[1:3]]
            parameters = dict(word.lower().split("=", 1) for word in words[3:] if "=" in word)
            kind = words[3].lower() if len(words) > 3 else ""
            if words[0][0] in "cC" and len(words) >= 4 and "=" not in words[3]:
                add(*nets, spice_number(words[3]))
            elif kind == "cap_cmim":
                width, length = (spice_number(parameters[key]) * 1e6 for key in ("w", "l"))
                add(*nets, carea * width * length + 40e-18 * 2 * (width + length))
            elif kind == "cparasitic":
                add(*nets, spice_number(parameters["c"]) * cpara)
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[3].lower() == "cparasitic":
            add(words[1].lower(), words[2].lower(), spice_number(words[4].split("=", 1)[1]) * cpara)
    for branch in ("A", "B"):
        if caps.get((sdh.PLATE[branch], sdh.LADDER_PLATE[branch]), 0.0) < 1e-13:
            raise BlockError(f"the netlist gives branch {branch} no flip-around capacitor")
    return caps


def held_slots(wave, vdd, slots):
    """(branch, sampled level, level the other branch samples, held VOUT, held INN) of each slot, relative to
    VCM; the held levels are means over the settle window, as the chain benches take them."""
    time, clk = measure.column(wave, "time"), measure.column(wave, "clk")
    edges = measure.clock_edges(wave, vdd)
    found = []
    for slot in slots:
        if slot < 1 or edges[slot] + measure.HOLD_END > time[-1]:
            raise BlockError(f"the buffer run holds no whole slot {slot}")
        edge = edges[slot]
        branch = "B" if measure.value_at(time, clk, edge + 1e-9) > vdd / 2 else "A"
        sampled = measure.value_at(time, measure.column(wave, "sig"), edges[slot - 1] + measure.CODE_AT) - VCM
        now = measure.value_at(time, measure.column(wave, "sig"), edge + measure.CODE_AT) - VCM
        y = measure.average(wave, "vout", edge + measure.SETTLE_FROM, edge + measure.HOLD_END, steps=250) - VCM
        i = measure.average(wave, "inn", edge + measure.SETTLE_FROM, edge + measure.HOLD_END, steps=250) - VCM
        found.append((branch, sampled, now, y, i))
    return found


def quadratic(points):
    """The parabola through three (x, value) points, as a function."""
    if len(points) != 3 or len({x for x, value in points}) != 3:
        raise BlockError(f"three distinct levels are needed, not {points}")

    def through(x):
        total = 0.0
        for index, (xi, value) in enumerate(points):
            term = value
            for other, (xj, _) in enumerate(points):
                if other != index:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total

    return through


def charge_injection(buffer, slots):
    """q of each branch at each of its three sampled levels, from the charge equation of each hold with the
    levels the transient held (the slot before gives the previous levels), as functions of the level."""
    points = {"A": [], "B": []}
    for (branch0, sampled0, now0, y0, i0), (branch, sampled, now, y, i) in zip(slots, slots[1:]):
        q = sdh.summing_charge(buffer, branch, sampled, now, y0, i0, y, i)
        points[branch].append((sampled, q))
    return {branch: quadratic(found) for branch, found in points.items()}, points


def top_cell():
    """cells/bonhold.spice without its includes, for decks that take the blocks from signoff's netlist."""
    lines = (ROOT / "cells" / "bonhold.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"
