#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import blocks  # noqa: E402
import sdh  # noqa: E402
from blocks import VCM  # noqa: E402

# source resistance of each reference in ohm; the chain fixture and the model's ladder deck use 2 ohm
SOURCES = (0, 1, 2, 5, 10, 20, 50)
BENCH_SOURCE = 2
# (VREFH, VREFL) source resistance of each sweep as a function of the swept value
SWEEPS = {
    "both": lambda ohm: (ohm, ohm),
    "vrefh": lambda ohm: (ohm, 0),
    "vrefl": lambda ohm: (0, ohm),
}
# largest difference between the sweep's 2 ohm levels and those of the model's own ladder run
SAME_DRAW_V = 1e-6


def figure_name(sweep, ohm, what="inl"):
    return f"{what}_r{ohm}_lsb" if sweep == "both" else f"{what}_{sweep}_r{ohm}_lsb"


def file_name(sweep, ohm):
    return f"ladder_{sweep}_r{ohm}.txt"


def sweep_deck(ladder_deck):
    """The model's ladder deck with its control section replaced by one DC sweep of the codes for each
    source resistance of each sweep. One run keeps one mismatch draw for every point."""
    text = Path(ladder_deck).read_text()
    netlist, found, _ = text.partition("\n.control")
    if not found:
        raise blocks.BlockError(f"{ladder_deck} has no .control section")
    for name in ("rrefh", "rrefl"):
        if not re.search(rf"^{name}\s", netlist, re.M | re.I):
            raise blocks.BlockError(f"{ladder_deck} has no source resistor {name}")
    vectors = "v(vlad) " + " ".join(f"v(s{bit})" for bit in range(8))
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"save {vectors}"]
    for sweep, sources in SWEEPS.items():
        for ohm in SOURCES:
            high, low = sources(ohm)
            # ngspice refuses a resistor of 0 ohm
            lines += [f"alter rrefh = {max(high, 1e-6):g}", f"alter rrefl = {max(low, 1e-6):g}",
                      "dc vstep 0 255 1", "let count = length(v(vlad))", "if count <> 256",
                      f'  echo "Error: reference sweep {sweep} at {ohm} ohm: $&count codes instead of 256"',
                      "  quit 1", "end", f"wrdata {file_name(sweep, ohm)} {vectors}"]
    lines += [".endc", ".end", ""]
    return netlist.rstrip() + "\n" + "\n".join(lines)


def run_sweep(folder, header, netlist):
    """Run the sweep deck in its own folder under the run's folder, as blocks.simulate runs the model's decks;
    returns that folder."""
    work = folder / "reference_sweep"
    work.mkdir(parents=True, exist_ok=True)
    vrefh_route, vrefl_route = blocks.read_routes()
    text = sweep_deck(Path(__file__).parent / "ladder.sp")
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": blocks.ROOT,
              "VREFH_ROUTE": max(vrefh_route, 1e-6), "VREFL_ROUTE": max(vrefl_route, 1e-6)}
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise blocks.BlockError("the sweep deck keeps a placeholder that nothing replaced")
    (work / "run.sp").write_text(text)
    (work / "ladder_cells.spice").write_text(blocks.ladder_cells())
    shutil.copy(blocks.KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=dict(os.environ, PDK="ihp-sg13g2"),
                              stdout=log, stderr=subprocess.STDOUT)
    blocks.CPU["reference_sweep"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if done.returncode != 0:
        raise blocks.BlockError(f"ngspice failed on the sweep (exit {done.returncode}), see {work / 'run.log'}")
    for line in (work / "run.log").read_text(errors="replace").splitlines():
        if re.match(r"\s*(Error|error:)", line) or "Transient op" in line:
            raise blocks.BlockError(f"reference sweep: {line.strip()} (see {work / 'run.log'})")
    return work


def main(argv):
    if len(argv) != 1:
        raise blocks.BlockError("usage: reference_sweep.py (a signoff command bench)")
    folder, header, netlist, vdd, temp = blocks.environment()
    buffer, ladder, points, match, ota = bench.build(folder, header, netlist, vdd)
    work = run_sweep(folder, header, netlist)

    same = [level - VCM for level in blocks.ladder_levels(work, vdd, file_name("both", BENCH_SOURCE))]
    difference = max(abs(first - second) for first, second in zip(same, ladder))
    if difference > SAME_DRAW_V:
        raise blocks.BlockError(f"the sweep's {BENCH_SOURCE} ohm levels miss the model's ladder by "
                                f"{difference * 1e6:.3g} uV, so the two runs hold different draws")
    print(f"same_draw_uv = {difference * 1e6:.6g}")
    print(f"inl_model_lsb = {sdh.inl(buffer, ladder)[0]:.6g}")

    for sweep in SWEEPS:
        for ohm in SOURCES:
            levels = [level - VCM for level in blocks.ladder_levels(work, vdd, file_name(sweep, ohm))]
            print(f"{figure_name(sweep, ohm)} = {sdh.inl(buffer, levels)[0]:.6g}")
            if sweep == "both":
                print(f"{figure_name(sweep, ohm, 'ladder_inl')} = {sdh.end_point_inl(levels):.6g}")

    blocks.write_cpu(folder)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (blocks.BlockError, sdh.ModelError, blocks.measure.MeasureError) as error:
        print(f"reference_sweep: error: {error}", file=sys.stderr)
        sys.exit(1)
