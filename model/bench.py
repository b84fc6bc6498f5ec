#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import sdh  # noqa: E402
from blocks import VCM, measure  # noqa: E402
from write_patterns import STEP_CODES  # noqa: E402

LSB = 0.4 / sdh.CODES
MIDSCALE = 128


def build(folder, header, netlist, vdd):
    """The buffer's parameters and the ladder's levels (relative to VCM), from the three block runs."""
    ladder = [level - VCM for level in blocks.ladder_levels(blocks.ladder_run(folder, header, netlist), vdd)]
    ota = blocks.simulate("ota", folder, header, netlist)
    buffer_run = blocks.simulate("buffer", folder, header, netlist)
    caps = blocks.capacitances(netlist, blocks.ROOT / "cells" / "bonhold.spice", os.environ.get("SIGNOFF_CAP", "typ"))
    buffer = sdh.Buffer(caps, blocks.ota_error(ota))
    slots = blocks.held_slots(measure.read_wrdata(buffer_run / "tran.txt"), vdd, blocks.BUFFER_SLOTS)
    buffer.q, points = blocks.charge_injection(buffer, slots)
    # the OTA of the DC runs against the INN levels that the transient held: the same device if the draws agree
    match = max(abs(i + buffer.error(y)) for branch, sampled, now, y, i in slots[1:])
    return buffer, ladder, points, match, ota


def sequence(buffer, ladder, codes, first_branch):
    """Held outputs 1, 2, ... of a code sequence (output n holds codes[n - 1]), as (branch, previous code, code, y)."""
    held = sdh.run(buffer, [ladder[code] for code in codes], first_branch)
    return [(branch, codes[n - 2] if n > 1 else None, codes[n - 1], y) for n, (branch, y, i) in enumerate(held, 1)]


def memory_lsb(outputs):
    pairs = [abs(a[3] - b[3]) for a in outputs for b in outputs if a[0] == b[0] and a[2] == b[2] and a[1] != b[1]]
    return max(pairs) / LSB


# couplings whose share of the memory ramp16 prints, each left out in turn
COUPLINGS = {
    "inn_vout": [("inn", "vout")],
    "plate_other_ladder": [("xa", "lb"), ("xb", "la")],
    "plate_vout": [("xa", "vout"), ("xb", "vout")],
    "inn_ladder": [("inn", "la"), ("inn", "lb"), ("inn", "vlad")],
    "plate_vlad": [("xa", "vlad"), ("xb", "vlad")],
}


def without(buffer, pairs):
    caps = {key: value for key, value in buffer.caps.items() if key not in pairs and key[::-1] not in pairs}
    return sdh.Buffer(caps, buffer.error, buffer.q)


def noise_uv(buffer, ota, temp):
    """Output noise of one held sample: the kT/C that the branch capacitor samples, and the OTA's noise in the
    hold loop from .noise. ngspice has no periodic noise analysis, so this is an estimate."""
    frequencies, density, gain = blocks.ota_noise(ota)
    plate = buffer.cap("xa", "la")
    total = sum(buffer.cap(node, net) for node in ("xa", "inn") for net in buffer.nets(node) if net not in ("xa", "inn"))
    sampled = sdh.ktc_noise(plate, temp + 273.15)
    loop = sdh.closed_loop_noise(frequencies, density, gain, plate / total)
    return math.hypot(sampled, loop) * 1e6


def inl_bench(folder, header, netlist, vdd, temp):
    buffer, ladder, points, match, ota = build(folder, header, netlist, vdd)
    inl, transfer = sdh.inl(buffer, ladder)
    held = sdh.static_levels(buffer, ladder[MIDSCALE])
    ideal = MIDSCALE * LSB - 0.4
    print(f"inl_lsb = {inl:.6g}")
    print(f"ladder_inl_lsb = {sdh.end_point_inl(ladder):.6g}")
    no_routes = blocks.ladder_levels(folder / "ladder", vdd, "ladder_no_routes.txt")
    print(f"ladder_inl_no_routes_lsb = {sdh.end_point_inl(no_routes):.6g}")
    print(f"offset_mv = {((held['A'] + held['B']) / 2 - ideal) * 1e3:.6g}")
    print(f"f20_mv = {sdh.f20(held['A'], held['B']) * 1e3:.6g}")
    print(f"noise_uv = {noise_uv(buffer, ota, temp):.6g}")
    print(f"ota_match_uv = {match * 1e6:.6g}")
    for branch in ("A", "B"):
        for level, q in points[branch]:
            print(f"q{branch.lower()}_{round((level + VCM) * 1000)}mv_fc = {q * 1e15:.6g}")
    with open(folder / "transfer.txt", "w") as out:
        out.write("code ladder_v held_a_v held_b_v\n")
        for code in range(sdh.CODES):
            out.write(f"{code} {ladder[code] + VCM:.9f} {transfer['A'][code] + VCM:.9f} {transfer['B'][code] + VCM:.9f}\n")


def ramp16_bench(folder, header, netlist, vdd, temp):
    buffer, ladder, points, match, ota = build(folder, header, netlist, vdd)
    # the drawn macro's extraction where the netlist holds it, else the top cell around the blocks
    if blocks.has_subcircuit(Path(netlist).read_text(), "bonhold"):
        chain = blocks.simulate("ramp16", folder, header, netlist, values={"TOP": "", "IC": "seq_run_flat.ic"})
    else:
        chain = blocks.simulate("ramp16", folder, header, netlist, extra={"bonhold_top.spice": blocks.top_cell()},
                                values={"TOP": ".include bonhold_top.spice\n", "IC": "seq_run.ic"})
    wave = measure.read_wrdata(chain / "chain.txt")
    measure.check_run_state(wave, vdd)
    levels = measure.held_levels(wave, vdd)
    edges = measure.clock_edges(wave, vdd)
    following = measure.code_at(wave, levels[-1][4] + measure.CODE_AT, vdd)
    lead = 4
    codes = [levels[0][1]] * lead + [level[2] for level in levels] + [following]
    # output lead + 1 holds the chain's first measured code, in the chain's branch
    first = levels[0][0] if lead % 2 == 0 else sdh.OTHER[levels[0][0]]
    model = sequence(buffer, ladder, codes, first)[lead:lead + len(levels)]
    differences = []
    with open(folder / "ramp16.txt", "w") as out:
        out.write("edge_ns branch previous code chain_v model_v\n")
        for (branch, previous, code, level, edge), (model_branch, model_previous, model_code, y) in zip(levels, model):
            if (branch, previous, code) != (model_branch, model_previous, model_code):
                raise blocks.BlockError(f"the model's hold {model_branch} {model_previous}>{model_code} does not line up with the chain's {branch} {previous}>{code}")
            differences.append(level - (y + VCM))
            out.write(f"{edge * 1e9:.3f} {branch} {previous} {code} {level:.9f} {y + VCM:.9f}\n")
    if len(edges) < len(levels) or len(differences) < 16:
        raise blocks.BlockError(f"the chain held {len(differences)} ramp codes, not 16 or more")
    step_codes = [128] * 3 + STEP_CODES * 2 + [128] * 2
    print(f"agree_mv = {max(abs(value) for value in differences) * 1e3:.6g}")
    print(f"agree_mean_mv = {sum(differences) / len(differences) * 1e3:.6g}")
    # the memory that chain_step measures, from the model on the same codes, and without each coupling
    print(f"model_memory_lsb = {memory_lsb(sequence(buffer, ladder, step_codes, 'A')[2:]):.6g}")
    for name, pairs in COUPLINGS.items():
        print(f"model_memory_no_{name}_lsb = {memory_lsb(sequence(without(buffer, pairs), ladder, step_codes, 'A')[2:]):.6g}")
    print(f"ota_match_uv = {match * 1e6:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("inl", "ramp16"):
        raise blocks.BlockError("usage: bench.py inl|ramp16")
    folder, header, netlist, vdd, temp = blocks.environment()
    (inl_bench if argv[1] == "inl" else ramp16_bench)(folder, header, netlist, vdd, temp)
    blocks.write_cpu(folder)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (blocks.BlockError, sdh.ModelError, measure.MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
