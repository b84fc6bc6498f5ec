#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", 1.2, 27.0),
    "ss_cold": ("mos_ss", 1.08, -20.0),
    "ss_hot": ("mos_ss", 1.08, 105.0),
    "ff_hot": ("mos_ff", 1.32, 105.0),
}

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

GMID_LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0]
GMID_WIDTH = 5.0
GMID_VDS = 0.6
GMID_VGS_START = 0.2
GMID_VGS_STOP = 1.2
GMID_VGS_STEP = 0.025

VTH_LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0]
VTH_WIDTH = 5.0
VTH_VGS = 0.5
VTH_VDS_LINEAR = 0.05
VTH_VDS_SATURATED = 0.6

SWITCH_SIZES = [(2.0, 0.13), (4.0, 0.5), (10.0, 1.0)]
SWITCH_KINDS = ["tg", "nmos", "pmos"]
SWITCH_START = 0.4
SWITCH_STOP = 0.8
SWITCH_STEP = 0.025
SWITCH_VDS = 0.01

DIFFUSION_UM = 0.34
KIT = "ihp-sg13g2"
MAX_PARALLEL = 3
RUN_TIMEOUT_S = 900

ERROR_MARKERS = (
    "error",
    "fatal",
    "aborted",
    "timestep too small",
    "no such vector",
    "singular matrix",
    "could not find",
    "unknown subckt",
)


class TableError(Exception):
    pass


def fmt(value):
    return f"{value:.6g}"


def junctions(width_um):
    area = width_um * DIFFUSION_UM
    perimeter = 2.0 * (width_um + DIFFUSION_UM)
    return f"as={fmt(area)}p ad={fmt(area)}p ps={fmt(perimeter)}u pd={fmt(perimeter)}u"


def op_vector(instance, device, parameter):
    return f"@n.{instance}.n{device}[{parameter}]"


def sweep_points(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


# ngspice output

def parse_wrdata(text, names):
    try:
        header, rows = measure.parse_rows(text, "ngspice output")
    except measure.MeasureError as error:
        raise TableError(str(error)) from None
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"ngspice output lacks {', '.join(missing)}")
    if not rows:
        raise TableError("ngspice output has a header and no rows")
    return {name: [row[header.index(name)] for row in rows] for name in names}


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        if "warning" in lowered and "error" not in lowered:
            continue
        for marker in ERROR_MARKERS:
            if marker in lowered:
                raise TableError(f"ngspice reported: {line.strip()}")


def finite_row(row, table):
    for key, value in row.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise TableError(f"{table}: {key} is not finite in {row}")
    return row


# decks

def deck_head(title, corner):
    library, _, temperature = CORNERS[corner]
    return [
        title,
        f".lib cornerMOSlv.lib {library}",
        f".temp {fmt(temperature)}",
        ".option method=gear reltol=1e-4",
    ]


def control(saves, analysis, names, data_file):
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {data_file} " + " ".join(names),
        ".endc",
        ".end",
    ]


def gmid_deck(kind):
    device = DEVICES[kind]
    sign = 1.0 if kind == "nmos" else -1.0
    lines = deck_head(f"gm/id sweep of {device}", "tt")
    lines += [f"vd d 0 {fmt(sign * GMID_VDS)}", "vg g 0 0"]
    vectors = []
    for index, length in enumerate(GMID_LENGTHS):
        instance = f"xm{index}"
        lines.append(f"{instance} d g 0 0 {device} w={fmt(GMID_WIDTH)}u l={fmt(length)}u "
                     + junctions(GMID_WIDTH))
        for parameter in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"):
            vectors.append(op_vector(instance, device, parameter))
    start = sign * GMID_VGS_START
    stop = sign * GMID_VGS_STOP
    step = sign * GMID_VGS_STEP
    lines += control(vectors, f"dc vg {fmt(start)} {fmt(stop)} {fmt(step)}",
                     vectors, "gmid.dat")
    return "\n".join(lines) + "\n", ["v-sweep"] + vectors


def corner_deck(corner):
    _, vdd, _ = CORNERS[corner]
    lines = deck_head(f"threshold and switch sweeps at {corner}", corner)

    # threshold against length
    lines += [
        "vdn dn 0 0.05",
        "bdp dp 0 v=-v(dn)",
        f"vgn gn 0 {fmt(VTH_VGS)}",
        f"vgp gp 0 {fmt(-VTH_VGS)}",
    ]
    vth_vectors = []
    for kind, device in DEVICES.items():
        drain, gate = ("dn", "gn") if kind == "nmos" else ("dp", "gp")
        for index, length in enumerate(VTH_LENGTHS):
            instance = f"xv{kind[0]}{index}"
            lines.append(f"{instance} {drain} {gate} 0 0 {device} w={fmt(VTH_WIDTH)}u "
                         f"l={fmt(length)}u " + junctions(VTH_WIDTH))
            vth_vectors.append(op_vector(instance, device, "vth"))

    # switches between sig - vds/2 and sig + vds/2, gates at the rails
    lines += [
        f"vdd vdd 0 {fmt(vdd)}",
        f"vsig lo 0 {fmt(SWITCH_START - SWITCH_VDS / 2)}",
        f"vstep hi lo {fmt(SWITCH_VDS)}",
    ]
    current_vectors = []
    for kind in SWITCH_KINDS:
        for index, (width, length) in enumerate(SWITCH_SIZES):
            name = f"{kind}{index}"
            lines.append(f"va{name} hi d{name} 0")
            size = f"w={fmt(width)}u l={fmt(length)}u " + junctions(width)
            if kind in ("tg", "nmos"):
                lines.append(f"xn{name} d{name} vdd lo 0 sg13_lv_nmos {size}")
            if kind in ("tg", "pmos"):
                lines.append(f"xp{name} d{name} 0 lo vdd sg13_lv_pmos {size}")
            current_vectors.append(f"i(va{name})")

    analyses = "\n".join([
        f"dc vdn {fmt(VTH_VDS_LINEAR)} {fmt(VTH_VDS_SATURATED)} "
        f"{fmt(VTH_VDS_SATURATED - VTH_VDS_LINEAR)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata vth.dat " + " ".join(vth_vectors),
        f"dc vsig {fmt(SWITCH_START - SWITCH_VDS / 2)} {fmt(SWITCH_STOP - SWITCH_VDS / 2)} "
        f"{fmt(SWITCH_STEP)}",
    ])
    lines += control(vth_vectors + current_vectors, analyses, current_vectors, "switch.dat")
    return "\n".join(lines) + "\n", ["v-sweep"] + vth_vectors, ["v-sweep"] + current_vectors


# running ngspice

def prepare_scratch(scratch):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    pdk = KIT
    spiceinit = Path(pdk_root) / pdk / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise TableError(f"{spiceinit} not found")
    scratch.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, scratch / ".spiceinit")
    environment = dict(os.environ, PDK=pdk, OMP_NUM_THREADS="1")
    return environment


def run_deck(scratch, name, text, environment):
    run_dir = scratch / name
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(scratch / ".spiceinit", run_dir / ".spiceinit")
    for stale in run_dir.glob("*.dat"):
        stale.unlink()
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise TableError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{name}: ngspice did not finish") from None
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"{name}: ngspice exited with {result.returncode}, see {run_dir}")
    try:
        check_log(log)
    except TableError as error:
        raise TableError(f"{name}: {error}, see {run_dir}") from None
    return run_dir


def read_data(run_dir, file_name, names):
    path = run_dir / file_name
    if not path.is_file():
        raise TableError(f"{path} was not written")
    try:
        return parse_wrdata(path.read_text(), names)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


# tables

def gmid_rows(kind, data):
    device = DEVICES[kind]
    rows = []
    for index, length in enumerate(GMID_LENGTHS):
        instance = f"xm{index}"
        vector = {parameter: data[op_vector(instance, device, parameter)]
                  for parameter in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")}
        for point, vgs in enumerate(data["v-sweep"]):
            current = abs(vector["ids"][point])
            gm = abs(vector["gm"][point])
            gds = abs(vector["gds"][point])
            capacitance = abs(vector["cgg"][point]) + abs(vector["cgsol"][point]) \
                + abs(vector["cgdol"][point])
            if current <= 0 or gds <= 0 or capacitance <= 0:
                raise TableError(f"{device} l={length}: zero current, gds or cgg at vgs={vgs}")
            rows.append(finite_row({
                "l_um": length,
                "vgs_v": round(abs(vgs), 6),
                "id_per_w": current / GMID_WIDTH,
                "gm_id": gm / current,
                "ft_hz": gm / (2 * math.pi * capacitance),
                "gm_gds": gm / gds,
                "vth": abs(vector["vth"][point]),
            }, f"{kind}_gmid"))
    return rows


def vth_rows(corner, data):
    library, vdd, temperature = CORNERS[corner]
    rows = []
    for kind, device in DEVICES.items():
        for index, length in enumerate(VTH_LENGTHS):
            values = data[op_vector(f"xv{kind[0]}{index}", device, "vth")]
            if len(values) != 2:
                raise TableError(f"vth {kind} l={length}: expected 2 points, got {len(values)}")
            rows.append(finite_row({
                "device": device,
                "corner": corner,
                "process": library[4:],
                "vdd_v": vdd,
                "temp_c": temperature,
                "l_um": length,
                "w_um": VTH_WIDTH,
                "vth_lin_v": abs(values[0]),
                "vth_sat_v": abs(values[1]),
            }, "vth_length"))
    return rows


def switch_rows(corner, data):
    library, vdd, temperature = CORNERS[corner]
    expected = sweep_points(SWITCH_START, SWITCH_STOP, SWITCH_STEP)
    if len(data["v-sweep"]) != len(expected):
        raise TableError(f"switch sweep at {corner}: {len(data['v-sweep'])} points, "
                         f"expected {len(expected)}")
    rows = []
    for kind in SWITCH_KINDS:
        for index, (width, length) in enumerate(SWITCH_SIZES):
            currents = data[f"i(va{kind}{index})"]
            for point, level in enumerate(expected):
                current = abs(currents[point])
                if current <= 0:
                    raise TableError(f"{kind} {width}/{length} at {corner}: no current at {level} V")
                rows.append(finite_row({
                    "switch": kind,
                    "w_um": width,
                    "l_um": length,
                    "corner": corner,
                    "process": library[4:],
                    "vdd_v": vdd,
                    "temp_c": temperature,
                    "level_v": round(level, 6),
                    "ron_ohm": SWITCH_VDS / current,
                }, "switch_ron"))
    return rows


def write_table(path, rows):
    if not rows:
        raise TableError(f"{path.name} would be empty")
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: fmt(value) if isinstance(value, float) else value
                             for key, value in row.items()})


def build(out):
    scratch = out / "spice"
    environment = prepare_scratch(scratch)

    jobs = {}
    for kind in DEVICES:
        text, names = gmid_deck(kind)
        jobs[f"gmid_{kind}"] = (text, [("gmid.dat", names)])
    for corner in CORNERS:
        text, vth_names, switch_names = corner_deck(corner)
        jobs[f"corner_{corner}"] = (text, [("vth.dat", vth_names), ("switch.dat", switch_names)])

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = {pool.submit(run_deck, scratch, name, text, environment): name
                   for name, (text, _) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            run_dir = future.result()
            results[name] = [read_data(run_dir, file_name, names)
                             for file_name, names in jobs[name][1]]

    for kind in DEVICES:
        write_table(out / f"{kind}_gmid.csv", gmid_rows(kind, results[f"gmid_{kind}"][0]))

    vth = []
    switches = []
    for corner in CORNERS:
        vth_data, switch_data = results[f"corner_{corner}"]
        vth += vth_rows(corner, vth_data)
        switches += switch_rows(corner, switch_data)
    write_table(out / "vth_length.csv", vth)
    write_table(out / "switch_ron.csv", switches)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, threshold and switch tables from ngspice")
    parser.add_argument("--out", type=Path, required=True, help="folder for the CSV tables")
    arguments = parser.parse_args(argv)
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        build(arguments.out)
    except TableError as error:
        print(f"sizing_tables: error: {error}", file=sys.stderr)
        return 1
    print(f"sizing_tables: tables written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
