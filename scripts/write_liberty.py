#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

CELL = "bonhold"
DATA_PINS = [f"D{bit}" for bit in range(8)]
INPUT_PINS = [*DATA_PINS, "CLK", "PD"]
ANALOG_INPUTS = ["VREFH", "VREFL", "VCM", "IBIAS"]
CONDITIONS = {
    "ss": {"process": "ss", "voltage": 1.08, "temperatures": [-20, 105], "corners": ["ss_cold", "ss_hot"]},
    "ff": {"process": "ff", "voltage": 1.32, "temperatures": [105], "corners": ["ff_hot"]},
}
CONSTRAINTS = [(kind, edge) for edge in ("rising", "falling") for kind in ("setup", "hold")]


class LibertyError(Exception):
    pass


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no results file; run make liberty-char")
    try:
        results = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not a results file ({error})") from None
    if not isinstance(results, dict) or not isinstance(results.get("libraries"), dict) or not results["libraries"]:
        raise LibertyError(f"{path}: no libraries")
    for name in results["libraries"]:
        library(results, name)
    return results


def figure(table, *keys, unit="ns", low=-math.inf, high=math.inf):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise LibertyError(f"results lack {'/'.join(keys)}")
        value = value[key]
    if not isinstance(value, dict) or unit not in value:
        raise LibertyError(f"results lack {'/'.join(keys)}/{unit}")
    number = value[unit]
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or not low <= number <= high:
        raise LibertyError(f"{'/'.join(keys)} = {number!r} {unit} is not a figure between {low} and {high}")
    return float(number)


def library(results, name):
    """The figures of one library, checked: every constraint, arc and capacitance that the view holds."""
    if name not in CONDITIONS:
        raise LibertyError(f"unknown library {name!r}")
    table = results["libraries"][name]
    figures = {"constraints": {}, "arcs": {}, "capacitance": {}}
    for kind, edge in CONSTRAINTS:
        for sense in ("rise", "fall"):
            figures["constraints"][(kind, edge, sense)] = figure(table, "constraints", f"{kind}_{edge}_{sense}", low=-25, high=25)
    figures["recovery"] = figure(table, "recovery_fall", low=-25, high=25)
    arcs = table.get("arcs")
    if not isinstance(arcs, dict):
        raise LibertyError("results lack arcs")
    loads = None
    for arc in ("ready_delay", "ready_rise", "clear_delay", "clear_fall"):
        points = arcs.get(arc)
        if not isinstance(points, dict) or not points:
            raise LibertyError(f"results lack arcs/{arc}")
        try:
            keys = sorted(points, key=float)
        except ValueError:
            raise LibertyError(f"arcs/{arc} has a load that is not a number") from None
        if loads is None:
            loads = keys
        elif keys != loads:
            raise LibertyError(f"arcs/{arc} has other loads than arcs/ready_delay")
        figures["arcs"][arc] = [figure(arcs, arc, load, low=0, high=50) for load in keys]
    figures["loads_ff"] = [float(load) for load in loads]
    if any(load <= 0 for load in figures["loads_ff"]):
        raise LibertyError("a READY load is not positive")
    for pin in INPUT_PINS:
        rise, fall = (figure(table, "capacitance", pin, sense, unit="pf", low=1e-6, high=10) for sense in ("rise", "fall"))
        figures["capacitance"][pin] = (rise, fall)
    return figures


def gds_area(path):
    """Area (um2) of the bounding box of the GDS's top cell."""
    try:
        import gdstk
    except ImportError:
        raise LibertyError(f"reading {path} needs gdstk (pip install gdstk), or give --area") from None
    tops = gdstk.read_gds(str(path), unit=1e-6).top_level()
    if len(tops) != 1:
        raise LibertyError(f"{path} has {len(tops)} top cells")
    box = tops[0].bounding_box()
    if box is None:
        raise LibertyError(f"{path} is empty")
    (left, bottom), (right, top) = box
    return (right - left) * (top - bottom)


def text(value):
    return f"{value:.5g}"


def scalar(kind, value, indent):
    return [f"{indent}{kind} (scalar) {{", f'{indent}  values ("{text(value)}");', f"{indent}}}"]


def table(kind, template, values, indent):
    return [f"{indent}{kind} ({template}) {{", f'{indent}  values ("{", ".join(text(value) for value in values)}");', f"{indent}}}"]


def library_name(name):
    conditions = CONDITIONS[name]
    volts = f"{conditions['voltage']:.2f}".replace(".", "p")
    temperatures = "_".join(f"{'m' if temp < 0 else ''}{abs(temp)}C" for temp in conditions["temperatures"])
    return f"{CELL}_{conditions['process']}_{volts}V_{temperatures}"


def netlist_text(results):
    netlist = results.get("netlist", "unknown")
    if isinstance(netlist, dict):
        parts = [netlist.get("netlist", "unknown"), netlist.get("source", "")]
        if netlist.get("sha256"):
            parts.append(f"sha256 {netlist['sha256'][:12]}")
        return " ".join(part for part in parts if part)
    return str(netlist)


def write(results, name, area, source):
    figures = library(results, name)
    conditions = CONDITIONS[name]
    title = library_name(name)
    nominal = max(conditions["temperatures"])
    corners = " and ".join(conditions["corners"])
    worse = f"each figure is the worse of {corners}" if len(conditions["corners"]) > 1 else f"figures of {corners}"
    loads = ", ".join(text(load * 1e-3) for load in figures["loads_ff"])
    lines = [f"library ({title}) {{",
             f'  comment : "generated by scripts/write_liberty.py from {source}; {worse}; netlist: {netlist_text(results)}";',
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_voltage : {conditions['voltage']};",
             f"  nom_temperature : {nominal};",
             f"  operating_conditions ({title}) {{",
             "    process : 1;",
             f"    voltage : {conditions['voltage']};",
             f"    temperature : {nominal};",
             "  }",
             f"  default_operating_conditions : {title};",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             f"  voltage_map (VDD, {conditions['voltage']});",
             "  voltage_map (VSS, 0);",
             "  lu_table_template (ready_load) {",
             "    variable_1 : total_output_net_capacitance;",
             f'    index_1 ("{loads}");',
             "  }",
             f"  cell ({CELL}) {{",
             f"    area : {area:.4f};",
             "    is_macro_cell : true;",
             "    dont_touch : true;",
             "    dont_use : true;",
             "    pg_pin (VDD) {",
             "      pg_type : primary_power;",
             "      voltage_name : VDD;",
             "      direction : input;",
             "    }",
             "    pg_pin (VSS) {",
             "      pg_type : primary_ground;",
             "      voltage_name : VSS;",
             "      direction : input;",
             "    }"]

    def capacitance(pin):
        rise, fall = figures["capacitance"][pin]
        return [f"      capacitance : {text(max(rise, fall))};", f"      rise_capacitance : {text(rise)};", f"      fall_capacitance : {text(fall)};"]

    def power(indent="      "):
        return [f"{indent}related_power_pin : VDD;", f"{indent}related_ground_pin : VSS;"]

    lines += ["    pin (CLK) {", "      direction : input;", "      clock : true;", *capacitance("CLK"), *power(), "    }"]
    for pin in DATA_PINS:
        lines += [f"    pin ({pin}) {{", "      direction : input;", *capacitance(pin), *power()]
        for kind, edge in CONSTRAINTS:
            lines += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_{edge};"]
            for sense in ("rise", "fall"):
                lines += scalar(f"{sense}_constraint", figures["constraints"][(kind, edge, sense)], "        ")
            lines.append("      }")
        lines.append("    }")
    lines += ["    pin (PD) {", "      direction : input;", *capacitance("PD"), *power(),
              "      timing () {", '        related_pin : "CLK";', "        timing_type : recovery_rising;",
              *scalar("fall_constraint", figures["recovery"], "        "), "      }", "    }"]
    arcs = figures["arcs"]
    lines += ["    pin (READY) {", "      direction : output;", *power(),
              "      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;", "        timing_sense : non_unate;",
              *table("cell_rise", "ready_load", arcs["ready_delay"], "        "),
              *table("rise_transition", "ready_load", arcs["ready_rise"], "        "), "      }",
              "      timing () {", '        related_pin : "PD";', "        timing_type : clear;", "        timing_sense : negative_unate;",
              *table("cell_fall", "ready_load", arcs["clear_delay"], "        "),
              *table("fall_transition", "ready_load", arcs["clear_fall"], "        "), "      }", "    }"]
    for pin in ANALOG_INPUTS:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      is_analog : true;", *power(), "    }"]
    lines += ["    pin (VOUT) {", "      direction : output;", "      is_analog : true;", *power(), "    }", "  }", "}"]
    return title, "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of bonhold, one library per corner, from the characterisation's results")
    parser.add_argument("results", help="results file of scripts/characterise.py")
    parser.add_argument("--out", required=True, help="folder for the .lib files")
    parser.add_argument("--gds", help="the macro's GDS, whose bounding box gives the area")
    parser.add_argument("--area", type=float, help="the macro's area (um2) where there is no GDS")
    args = parser.parse_args(argv)
    try:
        if args.gds and Path(args.gds).is_file():
            area = gds_area(args.gds)
        elif args.area is not None:
            area = args.area
        else:
            raise LibertyError(f"no GDS at {args.gds} and no --area" if args.gds else "give --gds or --area")
        if not math.isfinite(area) or area <= 0:
            raise LibertyError(f"area {area} um2 is not positive")
        results = read_results(args.results)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in results["libraries"]:
            title, liberty = write(results, name, area, args.results)
            (out / f"{title}.lib").write_text(liberty)
            print(f"write_liberty: {out / f'{title}.lib'}")
    except LibertyError as error:
        print(f"write_liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
