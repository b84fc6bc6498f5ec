#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

LSB_SPAN = 256
SETTLE_FROM = 12e-9
HOLD_END = 24.5e-9
CODE_AT = 15e-9
FIRST_SLOT = 3


class MeasureError(Exception):
    pass


def parse_rows(text, source):
    """The header words and the rows of numbers of wrdata text: a row of another length,
    a word that is no number and a value that is not finite are errors."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{source} holds no data")
    header, rows = lines[0], []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{source}:{number}: {len(words)} values for {len(header)} columns")
        row = []
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{source}:{number}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}:{number}: {name} = {word} is not finite")
            row.append(value)
        rows.append(row)
    return header, rows


def vector_name(word):
    """v(xdut.ug) -> xdut.ug, lower case."""
    return re.sub(r"^v\((.*)\)$", r"\1", word.lower())


def read_wrdata(path):
    """{column: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    header, rows = parse_rows(path.read_text(), path)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    names = [vector_name(word).split(".")[-1] for word in header]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time = columns.get("time")
    if time is None or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: no rising time column")
    return columns


def column(wave, name):
    if name not in wave:
        raise MeasureError(f"the waveform has no column {name} (it has {', '.join(wave)})")
    return wave[name]


def value_at(time, values, at):
    """Linear interpolation of values at the time at."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.3f} ns lies outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level):
    """Times at which values cross level, either way, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before * after < 0 or (after == 0 and before != 0):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def clock_edges(wave, vdd):
    edges = crossings(column(wave, "time"), column(wave, "clk"), vdd / 2)
    if len(edges) < FIRST_SLOT + 2:
        raise MeasureError(f"CLK crossed mid-supply {len(edges)} times; the run holds too few samples")
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if max(periods) > 1.1 * min(periods):
        raise MeasureError("CLK edges are not evenly spaced")
    return edges


def code_at(wave, at, vdd):
    time, code = column(wave, "time"), 0
    for bit in range(8):
        level = value_at(time, column(wave, f"d{bit}"), at)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"D{bit} is {level:.3f} V at {at * 1e9:.2f} ns, not at a rail")
        code |= (level > vdd / 2) << bit
    return code


def ideal_level(wave, code, at):
    time = column(wave, "time")
    low, high = value_at(time, column(wave, "vrefl"), at), value_at(time, column(wave, "vrefh"), at)
    return low + code / LSB_SPAN * (high - low)


def from_start(wave, start):
    """The record from start on, with start as its time zero, so a pattern delayed by start is measured as the undelayed one."""
    time = column(wave, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start * 1e9:.3f} ns lies outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    first = next(index for index, at in enumerate(time) if at >= start)
    cut = {name: values[first:] for name, values in wave.items()}
    cut["time"] = [at - start for at in cut["time"]]
    return cut


def check_run_state(wave, vdd, start=0.0):
    """The sequencer must sit in its run state (READY high, UG low) from start to the end."""
    time = column(wave, "time")
    for name, high in (("ready", True), ("ug", False)):
        for at, level in zip(time, column(wave, name)):
            if at >= start and (level > vdd / 2) != high:
                raise MeasureError(f"{name.upper()} is {level:.3f} V at {at * 1e9:.2f} ns: the sequencer left its run state")


def hold_slots(wave, vdd, edges):
    """(slot, edge, code held after it) for each whole hold after the first valid one."""
    time = column(wave, "time")
    found = []
    for slot in range(FIRST_SLOT, len(edges)):
        if edges[slot] + HOLD_END > time[-1]:
            break
        found.append((slot, edges[slot], code_at(wave, edges[slot - 1] + CODE_AT, vdd)))
    if not found:
        raise MeasureError("no whole hold in the run")
    return found


def holds(wave, vdd):
    """(edge, code held after it) for each whole hold after the first valid one."""
    return [(edge, code) for slot, edge, code in hold_slots(wave, vdd, clock_edges(wave, vdd))]


def settling(wave, vdd):
    """settle_lsb (worst deviation from the hold's last level, 12 ns on), settle_ns (last time outside 0.5 LSB)."""
    time, vout = column(wave, "time"), column(wave, "vout")
    worst_lsb, worst_ns = 0.0, 0.0
    for edge, code in holds(wave, vdd):
        final = value_at(time, vout, edge + HOLD_END)
        lsb = (ideal_level(wave, LSB_SPAN, edge) - ideal_level(wave, 0, edge)) / LSB_SPAN
        inside = [(at, abs(level - final) / lsb) for at, level in zip(time, vout) if edge <= at <= edge + HOLD_END]
        worst_lsb = max(worst_lsb, max(error for at, error in inside if at >= edge + SETTLE_FROM))
        outside = [at for at, error in inside if error > 0.5]
        worst_ns = max(worst_ns, (max(outside) - edge) * 1e9 if outside else 0.0)
    return worst_lsb, worst_ns


def held_levels(wave, vdd):
    """(branch, previous code, code, held level, edge) of each whole hold; the held level is VOUT's mean over the settle window."""
    time, clk = column(wave, "time"), column(wave, "clk")
    edges = clock_edges(wave, vdd)
    found = []
    for slot, edge, code in hold_slots(wave, vdd, edges):
        previous = code_at(wave, edges[slot - 2] + CODE_AT, vdd)
        branch = "B" if value_at(time, clk, edge + 1e-9) > vdd / 2 else "A"
        level = average(wave, "vout", edge + SETTLE_FROM, edge + HOLD_END, steps=250)
        found.append((branch, previous, code, level, edge))
    return found


def memory(wave, levels):
    """Largest difference in LSB between held levels of one code in one branch, reached from different previous codes."""
    lsb = (ideal_level(wave, LSB_SPAN, levels[0][4]) - ideal_level(wave, 0, levels[0][4])) / LSB_SPAN
    pairs = [abs(first[3] - second[3]) for first in levels for second in levels
             if first[0] == second[0] and first[2] == second[2] and first[1] != second[1]]
    if not pairs:
        raise MeasureError("no code is held twice in one branch after different previous codes")
    return max(pairs) / lsb


def branch_step(levels):
    """Largest difference in mV between the branches' held levels for the same code and previous code."""
    pairs = [abs(first[3] - second[3]) for first in levels for second in levels
             if first[0] == "A" and second[0] == "B" and first[1:3] == second[1:3]]
    if not pairs:
        raise MeasureError("no step is held in both branches")
    return max(pairs) * 1e3


def overshoot(wave, levels, smallest=16, largest=128):
    """Worst overshoot in % of the mid-range steps, past the held level, once VOUT is half way."""
    time, vout = column(wave, "time"), column(wave, "vout")
    worst = None
    for before, after in zip(levels, levels[1:]):
        if after[1] != before[2] or not smallest <= abs(after[2] - after[1]) <= largest:
            continue
        start, final, edge = before[3], after[3], after[4]
        step = final - start
        window = [(at, (level - start) / step) for at, level in zip(time, vout) if edge <= at <= edge + HOLD_END]
        half = next((index for index, (at, share) in enumerate(window) if share >= 0.5), None)
        if half is None:
            raise MeasureError(f"VOUT never reached half of the step at {edge * 1e9:.2f} ns")
        peak = max(share for at, share in window[half:])
        worst = max(worst or 0.0, (peak - 1) * 100)
    if worst is None:
        raise MeasureError(f"the run holds no step of {smallest} to {largest} codes")
    return worst


def glitch(wave, vdd, levels):
    """glitch_mv, the largest deviation of VOUT from each sample's held level, and glitch_area_mv, the mean of VOUT
    less the held level over whole samples."""
    time, vout = column(wave, "time"), column(wave, "vout")
    edges = clock_edges(wave, vdd)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    peak, area, span = 0.0, 0.0, 0.0
    for branch, previous, code, level, edge in levels:
        if code != previous:
            raise MeasureError(f"the code changes at {edge * 1e9:.2f} ns, so the glitch is not at a constant code")
        end = min(edge + period, time[-1])
        peak = max([peak] + [abs(value - level) for at, value in zip(time, vout) if edge <= at < end])
        area += (average(wave, "vout", edge, end) - level) * (end - edge)
        span += end - edge
    return peak * 1e3, area / span * 1e3


def level_error(wave, vdd):
    """Worst held level against the ideal level of the code it holds, in mV."""
    time, vout = column(wave, "time"), column(wave, "vout")
    return max(abs(value_at(time, vout, edge + HOLD_END) - ideal_level(wave, code, edge)) for edge, code in holds(wave, vdd)) * 1e3


def whole_periods(wave, vdd):
    """Start and end of the longest run of whole CLK periods after the first valid hold."""
    edges = clock_edges(wave, vdd)[FIRST_SLOT:]
    count = (len(edges) - 1) // 2
    if count < 1:
        raise MeasureError("the run holds no whole CLK period after the first valid hold")
    return edges[0], edges[2 * count]


def average(wave, name, start, end, steps=2000):
    time, values = column(wave, "time"), column(wave, name)
    return sum(value_at(time, values, start + (index + 0.5) * (end - start) / steps) for index in range(steps)) / steps


def component(wave, name, frequency, start, end, steps=4000):
    """Amplitude of the sine at frequency in the record from start to end (whole periods)."""
    time, values = column(wave, "time"), column(wave, name)
    real = imaginary = 0.0
    for index in range(steps):
        at = start + (index + 0.5) * (end - start) / steps
        level = value_at(time, values, at)
        real += level * math.cos(2 * math.pi * frequency * at)
        imaginary += level * math.sin(2 * math.pi * frequency * at)
    return 2 * math.hypot(real, imaginary) / steps


def midscale(wave, vdd, levels):
    """Offset of the held level from the ideal level of the code, and the 20 MHz component over whole periods, in mV."""
    start, end = whole_periods(wave, vdd)
    offset = sum(level - ideal_level(wave, code, edge) for branch, previous, code, level, edge in levels) / len(levels)
    return offset * 1e3, component(wave, "vout", clock_frequency(wave, vdd), start, end) * 1e3


def clock_frequency(wave, vdd):
    edges = clock_edges(wave, vdd)
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 2


def logic_edges(time, signal, vdd, rising):
    """Times at which a logic signal crosses half the supply, rising or falling, judged 1 ns after each crossing."""
    after = [(at, value_at(time, signal, min(at + 1e-9, time[-1]))) for at in crossings(time, signal, vdd / 2)]
    return [at for at, level in after if (level > vdd / 2 if rising else level < vdd / 2)]


def wake(wave, vdd, lsb_volts):
    """Worst time from PD falling to READY high with VOUT within 1 LSB of its settled value, in us.

    VOUT is judged at the end of each hold, as settle is, so the edge transients inside a hold do not count.
    The settled value is the level of the last whole hold before the wake ends."""
    time, pd, ready, vout = (column(wave, name) for name in ("time", "pd", "ready", "vout"))
    edges = clock_edges(wave, vdd)
    releases, entries = logic_edges(time, pd, vdd, rising=False), logic_edges(time, pd, vdd, rising=True)
    if len(releases) < 2:
        raise MeasureError(f"PD was released {len(releases)} times; the bench wakes twice")
    worst = 0.0
    for release in releases:
        end = min([at for at in entries if at > release] + [time[-1]])
        ends = [edge + HOLD_END for edge in edges if edge > release and edge + HOLD_END < end]
        if len(ends) < 2:
            raise MeasureError(f"the wake from {release * 1e9:.1f} ns holds fewer than two whole samples")
        settled = value_at(time, vout, ends[-1])
        first = len(ends) - 1
        while first > 0 and abs(value_at(time, vout, ends[first - 1]) - settled) <= lsb_volts:
            first -= 1
        if first == len(ends) - 1:
            raise MeasureError(f"VOUT is not settled at the end of the wake from {release * 1e9:.1f} ns")
        start = ends[first] - HOLD_END
        outside = [at for at, level in zip(time, vout) if start <= at <= ends[first] and abs(level - settled) > lsb_volts]
        valid = max(outside) if outside else start
        rise = [at for at in crossings(time, ready, vdd / 2) if release < at < end and value_at(time, ready, min(at + 1e-9, end)) > vdd / 2]
        if not rise:
            raise MeasureError(f"READY never rose after the release at {release * 1e9:.1f} ns")
        if any(level < vdd / 2 for at, level in zip(time, ready) if rise[0] + 1e-9 < at < end):
            raise MeasureError(f"READY fell again before the wake from {release * 1e9:.1f} ns ended")
        worst = max(worst, max(rise[0], valid) - release)
    return worst * 1e6


def wake_range(wave, vdd):
    """Lowest and highest VOUT from each PD release to READY high, over every wake, in volts (R21)."""
    time, pd, ready, vout = (column(wave, name) for name in ("time", "pd", "ready", "vout"))
    releases = logic_edges(time, pd, vdd, rising=False)
    if not releases:
        raise MeasureError("PD was never released")
    rises = logic_edges(time, ready, vdd, rising=True)
    low, high = float("inf"), float("-inf")
    for release in releases:
        ready_at = [at for at in rises if at > release]
        if not ready_at:
            raise MeasureError(f"READY never rose after the release at {release * 1e9:.1f} ns")
        levels = [level for at, level in zip(time, vout) if release <= at <= ready_at[0]]
        low, high = min(low, *levels), max(high, *levels)
    return low, high


def check_power_down_start(wave, vdd, log_text):
    """The wake bench starts from a converged operating point at PD high, with the sequencer's outputs at a rail."""
    if "Transient op" in log_text:
        raise MeasureError("the operating point at PD high did not converge: ngspice fell back to a transient one")
    for name in ("ug", "ready"):
        level = column(wave, name)[0]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"{name.upper()} is {level:.3f} V at t = 0, not at a rail")


def check_logged_power_down_start(wave, vdd, log):
    """check_power_down_start with the run's ngspice log."""
    if not log.is_file():
        raise MeasureError(f"{log} is missing, so the operating point can't be checked")
    check_power_down_start(wave, vdd, log.read_text(errors="replace"))


def main(argv):
    usage = "usage: measure.py step|seq|midscale|wake, or measure.py step --start SECONDS"
    if len(argv) == 4 and argv[1] == "step" and argv[2] == "--start":
        try:
            start = float(argv[3])
        except ValueError:
            raise MeasureError(usage) from None
    elif len(argv) == 2 and argv[1] in ("step", "seq", "midscale", "wake"):
        start = None
    else:
        raise MeasureError(usage)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(folder / "chain.txt")
    if start is not None:
        # a step pattern after a wake: the run starts at PD high, as wake does
        check_logged_power_down_start(wave, vdd, folder / "run.log")
        wave = from_start(wave, start)
    kind = argv[1]
    if kind in ("step", "seq", "midscale"):
        check_run_state(wave, vdd)
    if kind == "step":
        settle_lsb, settle_ns = settling(wave, vdd)
        print(f"settle_lsb = {settle_lsb:.6g}")
        print(f"settle_ns = {settle_ns:.6g}")
        print(f"level_err_mv = {level_error(wave, vdd):.6g}")
        levels = held_levels(wave, vdd)
        print(f"memory_lsb = {memory(wave, levels):.6g}")
        print(f"branch_mv = {branch_step(levels):.6g}")
        print(f"overshoot_pct = {overshoot(wave, levels):.6g}")
    elif kind == "seq":
        print(f"held_err_mv = {level_error(wave, vdd):.6g}")
        cosim(folder, wave, vdd)
    elif kind == "midscale":
        levels = held_levels(wave, vdd)
        offset, f20 = midscale(wave, vdd, levels)
        print(f"offset_mv = {offset:.6g}")
        print(f"f20_mv = {f20:.6g}")
        peak, area = glitch(wave, vdd, levels)
        print(f"glitch_mv = {peak:.6g}")
        print(f"glitch_area_mv = {area:.6g}")
    else:
        check_logged_power_down_start(wave, vdd, folder / "run.log")
        print(f"wake_us = {wake(wave, vdd, 0.4 / LSB_SPAN):.6g}")
        low, high = wake_range(wave, vdd)
        print(f"wake_vout_min_v = {low:.6g}")
        print(f"wake_vout_max_v = {high:.6g}")
        cosim(folder, wave, vdd)


def cosim(folder, wave, vdd):
    """The behavioural model beside the transistors on the bench's own stimulus (scripts/cosim.py, doc/views.rst)."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import cosim as views

    try:
        views.report(folder, wave, vdd)
    except views.MeasureError as error:
        raise MeasureError(f"co-simulation: {error}") from None


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        sys.exit(1)
