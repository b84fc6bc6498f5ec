#!/usr/bin/env python3
import bisect
import itertools
import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bonhold.sv"
SEQ = ROOT / "rtl" / "seq.sv"
UG_CYCLES = 12
LSB_SPAN = measure.LSB_SPAN
SETTLE_FROM = measure.SETTLE_FROM
UG_DELAY = 2e-9  # the transistors' UG and PD settle within this of the CLK edge or of PD's crossing
INPUTS = ["clk", "pd"] + [f"d{bit}" for bit in range(8)]
PS = 1e-12


def ps(seconds):
    return int(round(seconds / PS))


def logic_events(wave, name, vdd):
    """(level at t = 0, [(ps, level)]) of a logic input, from its crossings of half the supply."""
    time, values = measure.column(wave, "time"), measure.column(wave, name)
    start = values[0] > vdd / 2
    events, level = [], start
    for at in measure.crossings(time, values, vdd / 2):
        level = not level
        events.append((ps(at), level))
    return start, events


def start_state(wave, vdd):
    """'pd' for a run that starts in power-down, 'run' for one that starts in the run state (READY high, UG low)."""
    pd, ug, ready = (measure.column(wave, name)[0] > vdd / 2 for name in ("pd", "ug", "ready"))
    if pd:
        return "pd"
    if ready and not ug:
        return "run"
    raise MeasureError("the run starts neither in power-down nor in the run state (READY high, UG low)")


def mean_of(wave, name, default):
    values = wave.get(name)
    return sum(values) / len(values) if values else default


def testbench(wave, vdd):
    """The text of an Icarus testbench that drives the model with the waveform's inputs and traces its outputs."""
    time = measure.column(wave, "time")
    starts, timeline = {}, {}
    for name in INPUTS:
        starts[name], events = logic_events(wave, name, vdd)
        for at, level in events:
            timeline.setdefault(at, []).append((name, level))
    bit = {True: "1'b1", False: "1'b0"}
    lines = [
        "`timescale 1ns / 1ps",
        "// written by scripts/cosim.py from a bench's waveform",
        "module cosim_tb;",
        "    logic CLK, PD, D0, D1, D2, D3, D4, D5, D6, D7;",
        "    logic READY;",
        "    real VOUT;",
        "    integer trace;",
        f"    bonhold #(.UG_CYCLES({UG_CYCLES})) dut (.D0(D0), .D1(D1), .D2(D2), .D3(D3), .D4(D4), .D5(D5), .D6(D6), .D7(D7),",
        f"        .CLK(CLK), .PD(PD), .VREFH({mean_of(wave, 'vrefh', 0.8):.9g}), .VREFL({mean_of(wave, 'vrefl', 0.4):.9g}),",
        f"        .VCM({mean_of(wave, 'vcm', 0.8):.9g}), .IBIAS(20e-6), .READY(READY), .VOUT(VOUT), .VDD(1'b1), .VSS(1'b0));",
        "",
        "    initial trace = $fopen(\"cosim_model.txt\", \"w\");",
        "    always @(READY) $fdisplay(trace, \"%.3f READY %b\", $realtime, READY);",
        "    always @(dut.UG) $fdisplay(trace, \"%.3f UG %b\", $realtime, dut.UG);",
        "    always @(dut.CLAMP) $fdisplay(trace, \"%.3f CLAMP %b\", $realtime, dut.CLAMP);",
        "    always @(VOUT) $fdisplay(trace, \"%.3f VOUT %.9g\", $realtime, VOUT);",
        "",
        "    initial begin",
    ]
    lines += [f"        {name.upper()} = {bit[starts[name]]};" for name in INPUTS]
    if start_state(wave, vdd) == "run":
        # the bench starts the sequencer in its run state by .ic (build/seq/seq_run.ic); so does the model
        state = [("release_sync", "2'b11"), ("count", str(UG_CYCLES)), ("ug_n", "1'b1"), ("READY", "1'b1"), ("gate_open", "1'b1")]
        lines += [f"        force dut.u_seq.{name} = {value};" for name, value in state]
        lines += ["        #0;"] + [f"        release dut.u_seq.{name};" for name, value in state]
    now = 0
    for at in sorted(timeline):
        if at <= 0:
            raise MeasureError(f"an input crosses half the supply at t = {at} ps, before the run starts")
        lines.append(f"        #{(at - now) / 1000:.3f} " + " ".join(f"{name.upper()} = {bit[level]};" for name, level in timeline[at]))
        now = at
    lines += [f"        #{max(ps(time[-1]) - now, 1) / 1000:.3f} $fclose(trace);", "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run_model(folder, text):
    """Compile and run the model with the testbench text in folder; the model's trace as {name: [(ps, value)]}."""
    folder = Path(folder)
    (folder / "cosim_tb.sv").write_text(text)
    log = folder / "cosim.log"
    steps = [["iverilog", "-g2012", "-o", "cosim.vvp", str(SEQ), str(MODEL), "cosim_tb.sv"], ["vvp", "-n", "cosim.vvp"]]
    with log.open("w") as out:
        for step in steps:
            try:
                done = subprocess.run(step, cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=300)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise MeasureError(f"{step[0]} could not run: {error}") from None
            if done.returncode:
                raise MeasureError(f"{step[0]} failed with exit {done.returncode} (see {log})")
    trace = folder / "cosim_model.txt"
    if not trace.is_file():
        raise MeasureError(f"the model wrote no trace ({trace})")
    return parse_trace(trace.read_text(), trace)


def parse_trace(text, source):
    found = {"READY": [], "UG": [], "CLAMP": [], "VOUT": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[1] not in found:
            raise MeasureError(f"{source}:{number}: {line!r} is no trace line")
        try:
            at = int(round(float(words[0]) * 1000))
        except ValueError:
            raise MeasureError(f"{source}:{number}: {words[0]!r} is no time") from None
        if words[1] == "VOUT":
            try:
                value = float(words[2])
            except ValueError:
                value = math.nan
        else:
            value = {"0": 0, "1": 1}.get(words[2].lower())  # None for x or z
        found[words[1]].append((at, value))
    return found


def value_at(trace, at):
    """The value of a traced signal at ps at, after every change at that time; None before its first."""
    index = bisect.bisect_right([when for when, value in trace], at)
    return trace[index - 1][1] if index else None


def changes_inside(trace, start, end):
    return any(start < when < end for when, value in trace)


def model_holds(model, start, end):
    """The model holds a code from start to end (ps): UG and CLAMP low throughout (CLAMP is high in power-down)."""
    return all(value_at(model[name], start) == 0 and not changes_inside(model[name], start, end) for name in ("UG", "CLAMP"))


def transistor_holds(wave, vdd, start, end):
    """The transistors hold a code from start to end (seconds): UG and PD low throughout, UG_DELAY after the edge."""
    time = measure.column(wave, "time")
    for name in ("ug", "pd"):
        values = measure.column(wave, name)
        if measure.value_at(time, values, start + UG_DELAY) > vdd / 2:
            return False
        if any(level > vdd / 2 for at, level in zip(time, values) if start + UG_DELAY <= at <= end):
            return False
    return True


def compare_codes(wave, vdd, model, edges):
    """([(edge in s, transistor code, model code or None, level in LSB)] of every compared sample, [edge in s] of the
    samples that the model leaves unclaimed, offset in LSB). The model may leave VOUT unclaimed (NaN) while its
    READY is low, as it does for the first hold after UG falls; a NaN while READY is high is a disagreement."""
    if "vrefh" not in wave or "vrefl" not in wave:
        raise MeasureError("the waveform has no vrefh and vrefl columns")
    model_low, model_high = mean_of(wave, "vrefl", 0.4), mean_of(wave, "vrefh", 0.8)
    samples, unclaimed = [], []
    for start, end in zip(edges[1:], edges[2:]):
        model_hold = model_holds(model, ps(start), ps(end))
        transistor_hold = transistor_holds(wave, vdd, start, end)
        if not (model_hold or transistor_hold):
            continue
        vout = value_at(model["VOUT"], ps(start + SETTLE_FROM))
        model_code = None if vout is None or math.isnan(vout) else round((vout - model_low) / (model_high - model_low) * LSB_SPAN)
        ready_low = value_at(model["READY"], ps(start)) == 0 and not changes_inside(model["READY"], ps(start), ps(end))
        if model_code is None and ready_low:
            unclaimed.append(start)
            continue
        level = measure.average(wave, "vout", start + SETTLE_FROM, end, steps=250)
        low = measure.average(wave, "vrefl", start + SETTLE_FROM, end, steps=25)
        high = measure.average(wave, "vrefh", start + SETTLE_FROM, end, steps=25)
        lsb_level = (level - low) / (high - low) * LSB_SPAN
        branch = measure.value_at(measure.column(wave, "time"), measure.column(wave, "clk"), start + 1e-9) > vdd / 2
        samples.append((start, lsb_level, model_code, model_hold and transistor_hold, branch))
    both = [(branch, model_code, lsb_level) for start, lsb_level, model_code, held, branch in samples
            if held and model_code is not None]
    offsets, gain = affine(both)
    return ([(start, round((lsb_level - offsets[branch]) / gain), model_code, lsb_level)
             for start, lsb_level, model_code, held, branch in samples], unclaimed, offsets, gain)


def affine(samples):
    """Offset in LSB of each branch and the common gain of the transistors' levels against the model's codes, from
    the median of the pairwise slopes within a branch and then of each branch's intercepts, so that one wrong
    code does not move the reading of the others. The branches' offsets differ by the buffer's 20 MHz term."""
    slopes = [(second[2] - first[2]) / (second[1] - first[1])
              for first, second in itertools.combinations(samples, 2)
              if second[0] == first[0] and second[1] != first[1]]
    gain = statistics.median(slopes) if slopes else 1.0
    if not 0.5 < gain < 2.0:
        raise MeasureError(f"the held levels rise {gain:.3g} LSB a code, which reads no code")
    offsets = {}
    for branch in (False, True):
        own = [level - gain * code for side, code, level in samples if side == branch]
        offsets[branch] = statistics.median(own) if own else None
    if offsets[False] is None and offsets[True] is None:
        offsets = {False: 0.0, True: 0.0}
    for branch in (False, True):
        if offsets[branch] is None:
            offsets[branch] = offsets[not branch]
    return offsets, gain


def ready_edges_of_wave(wave, vdd):
    time, ready = measure.column(wave, "time"), measure.column(wave, "ready")
    return {rising: [ps(at) for at in measure.logic_edges(time, ready, vdd, rising)] for rising in (True, False)}


def ready_edges_of_model(model):
    found = {True: [], False: []}
    previous = None
    for at, value in model["READY"]:
        if previous in (0, 1) and value in (0, 1) and value != previous and at > 0:
            found[value == 1].append(at)
        previous = value
    return found


def compare_ready(wave, vdd, model, edges):
    """(edges compared, [disagreements as text]): edges paired in order, each direction apart, by their CLK interval."""
    bounds = [ps(at) for at in edges]
    theirs, ours = ready_edges_of_wave(wave, vdd), ready_edges_of_model(model)
    compared, faults = 0, []
    for rising in (True, False):
        kind = "rising" if rising else "falling"
        for index in range(max(len(theirs[rising]), len(ours[rising]))):
            compared += 1
            if index >= len(theirs[rising]):
                faults.append(f"the model's {kind} READY edge at {ours[rising][index] / 1000:.3f} ns has none in the transistors")
            elif index >= len(ours[rising]):
                faults.append(f"the transistors' {kind} READY edge at {theirs[rising][index] / 1000:.3f} ns has none in the model")
            elif bisect.bisect_right(bounds, theirs[rising][index]) != bisect.bisect_right(bounds, ours[rising][index]):
                faults.append(f"{kind} READY at {theirs[rising][index] / 1000:.3f} ns in the transistors and at "
                              f"{ours[rising][index] / 1000:.3f} ns in the model, after different CLK edges")
    start = measure.column(wave, "ready")[0] > vdd / 2
    if value_at(model["READY"], 0) != int(start):
        faults.append(f"READY starts at {int(start)} in the transistors and at {value_at(model['READY'], 0)} in the model")
    return compared, faults


def cosim(folder, wave, vdd):
    """Run the model on the waveform's stimulus in folder and compare; {figure: value} and [disagreements as text]."""
    for name in INPUTS + ["ug", "ready", "vout"]:
        measure.column(wave, name)
    edges = measure.clock_edges(wave, vdd)
    model = run_model(folder, testbench(wave, vdd))
    if not model["VOUT"] or not model["READY"]:
        raise MeasureError("the model's trace holds no VOUT or no READY")
    codes, unclaimed, offsets, gain = compare_codes(wave, vdd, model, edges)
    faults = [f"the hold from {start * 1e9:.3f} ns reads as code {theirs} ({level:.2f} LSB) in the transistors and "
              f"{'no code' if ours is None else f'code {ours}'} in the model" for start, theirs, ours, level in codes if theirs != ours]
    ready_count, ready_faults = compare_ready(wave, vdd, model, edges)
    faults += ready_faults
    if not codes and not ready_count:
        raise MeasureError("the co-simulation compared no held code and no READY edge")
    figures = {"cosim_codes": len(codes), "cosim_unclaimed": len(unclaimed), "cosim_ready_edges": ready_count,
               "cosim_offset_lsb": (offsets[False] + offsets[True]) / 2, "cosim_branch_lsb": offsets[True] - offsets[False],
               "cosim_gain": gain, "cosim_disagree": len(faults)}
    return figures, faults


def report(folder, wave, vdd, out=sys.stdout):
    """Run cosim and print its figures, and its disagreements to stderr."""
    figures, faults = cosim(folder, wave, vdd)
    for line in faults[:20]:
        print(f"cosim: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=out)
    return figures


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: cosim.py FOLDER (which holds chain.txt)")
    folder = Path(argv[1])
    report(folder, measure.read_wrdata(folder / "chain.txt"), float(os.environ.get("SIGNOFF_VDD", "1.2")))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"cosim: error: {error}", file=sys.stderr)
        sys.exit(1)
