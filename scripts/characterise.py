#!/usr/bin/env python3
import argparse
import contextlib
import fcntl
import hashlib
import json
import shutil
import time
import tomllib
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/views.toml"
SNAPSHOTS = {"macro": "build/liberty/netlist/bonhold.spice", "seq": "build/liberty/netlist/seq.spice"}
RESULTS = "benches/liberty_results.json"
PATTERNS = ROOT / "benches" / "patterns"

SLOW_CORNERS = ["ss_cold", "ss_hot"]
FAST_CORNERS = ["ff_hot"]

# D, CLK and PD timing of the benches (ns); every time is a 50 % point
FIRST_EDGE_NS = 5.1
HALF_PERIOD_NS = 25.0
RAMP_NS = 0.2
SAFE_NS = 0.5
LEVEL_WINDOW_NS = (14.0, 24.0)
LSB_MV = 400.0 / 256
LIMIT_LSB = 0.5
FULL_CODE = 255

# largest shift of a reference sample, before or after the trials, from the mean of its class
REFERENCE_SPREAD_LSB = 0.1

# bounded searches: rounds of one deck each, and the bracket width that ends a search early
DATA_ROUNDS = 3
SETUP_SPREAD_NS = 0.5
SETUP_STRIDE_NS = 2.5
SLOPE_FLOOR_LSB = 0.1
HOLD_STEP_NS = 0.4
PD_ROUNDS = 2
SETUP_TOLERANCE_NS = 0.5
HOLD_TOLERANCE_NS = 0.15
SETUP_RANGE_NS = (5.0, 24.0)
HOLD_RANGE_NS = (-5.0, 2.0)
RECOVERY_RANGE_NS = (-3.0, 3.0)
SETUP_START_NS = [12.0, 16.0]
HOLD_START_NS = [-1.6, -1.15, -0.7]
RECOVERY_START_NS = [-0.2, 0.0, 0.15, 0.3, 0.5, 0.8]
READY_LOADS_FF = [5.0, 50.0]
READY_FIXTURE_FF = 5.0

EDGES = {"r": "rising", "f": "falling"}
SENSES = {"r": "rise", "f": "fall"}


class CharacterisationError(Exception):
    pass


def edge_time(index):
    return FIRST_EDGE_NS + HALF_PERIOD_NS * index


def edge_kind(index):
    return "r" if index % 2 == 0 else "f"


def number(value):
    return f"{value:.6g}"


# ---- data bench: setup and hold of D against both CLK edges ----

@dataclass
class Sample:
    index: int
    code: int
    change: str = ""
    role: str = ""
    trial: str = ""


@dataclass
class DataPlan:
    samples: list
    trials: dict = field(default_factory=dict)

    def sample(self, index):
        return self.samples[index]


def data_plan():
    """Samples of the data bench. Every sample is a full-scale step from the one before, except one that swaps
    which edge takes the up steps. A sample with a safe change is a reference of its class (edge, previous code,
    code); a hold trial moves the next change towards the tested sample's edge, and a setup trial moves its own
    change towards its edge."""
    samples = [Sample(0, 0, "", "warm"), Sample(1, FULL_CODE, "safe", "warm"), Sample(2, 0, "safe", "warm")]
    plan = DataPlan(samples)
    counts = {}

    def add(role):
        previous = samples[-1]
        samples.append(Sample(len(samples), FULL_CODE - previous.code, "safe", role))
        return samples[-1]

    def trial(kind, tested, changed):
        edge = edge_kind(tested.index)
        sense = "r" if changed.code > samples[changed.index - 1].code else "f"
        key = f"{kind}_{edge}{sense}"
        name = f"{key}_{counts.setdefault(key, 0)}"
        counts[key] += 1
        changed.change = name
        tested.trial = name
        tested.role = kind
        plan.trials[name] = {"kind": kind, "edge": edge, "sense": sense, "tested": tested.index, "changed": changed.index}

    def unit(with_setup):
        plain = add("plain")
        check = add("check")
        trial("hold", plain, check)
        if with_setup:
            tested = add("plain")
            trial("setup", tested, tested)

    for block in range(2):
        if block:
            previous = samples[-1]
            samples.append(Sample(len(samples), previous.code, "", "swap"))
        add("ref")
        add("ref")
        for with_setup in (True, True, False, True, False, True):
            unit(with_setup)
        add("ref")
        add("ref")
    return plan


def combo(info):
    return f"{info['kind'][0]}{info['edge']}{info['sense']}"


def trial_number(name):
    return int(name.rsplit("_", 1)[1])


def change_time(plan, sample):
    """The 50 % time (ns) of the change into a sample, as text for the deck. A trial's offset is the first
    offset of its search plus its number times the step, as the parameters COMBOa and COMBOd."""
    index = sample.index
    if sample.change == "safe":
        return number(edge_time(index - 1) + SAFE_NS)
    info = plan.trials[sample.change]
    offset = f"({combo(info)}a+{trial_number(sample.change)}*{combo(info)}d)"
    if info["kind"] == "setup":
        return f"{number(edge_time(index))}-{offset}"
    return f"{number(edge_time(info['tested']))}+{offset}"


def grid_params(plan, grids):
    """COMBOa and COMBOd of each search from its evenly spaced offsets."""
    params = {}
    for key, offsets in grids.items():
        step = offsets[1] - offsets[0] if len(offsets) > 1 else 0.0
        if any(abs(offsets[0] + number * step - offset) > 1e-3 for number, offset in enumerate(offsets)):
            raise CharacterisationError(f"the offsets of {key} are not evenly spaced: {offsets}")
        params[f"{key}a"], params[f"{key}d"] = round(offsets[0], 4), round(step, 4)
    return params


def trial_offsets(plan, params):
    return {name: params[f"{combo(info)}a"] + trial_number(name) * params[f"{combo(info)}d"] for name, info in plan.trials.items()}


def data_grids(plan):
    """The first grid of each search, keyed by its parameter stem."""
    grids = {}
    for name, info in plan.trials.items():
        grids.setdefault(combo(info), [])
    for key in grids:
        count = sum(1 for info in plan.trials.values() if combo(info) == key)
        start = SETUP_START_NS if key[0] == "s" else HOLD_START_NS
        if len(start) != count:
            raise CharacterisationError(f"{key} has {count} trials and {len(start)} first offsets")
        grids[key] = list(start)
    return grids


def data_defaults(plan):
    return grid_params(plan, data_grids(plan))


def data_pattern(plan):
    points = [f"0 {'{vdd}' if plan.samples[0].code else '0'}"]
    for sample in plan.samples[1:]:
        if not sample.change:
            continue
        text = change_time(plan, sample)
        before, after = ("{vdd}" if code else "0" for code in (plan.samples[sample.index - 1].code, sample.code))
        points.append(f"{{({text}-{RAMP_NS / 2})*1e-9}} {before} {{({text}+{RAMP_NS / 2})*1e-9}} {after}")
    lines = ["* generated by scripts/characterise.py patterns",
             "* first offset and step (ns) of each search, overridden by the characterisation"]
    defaults = data_defaults(plan)
    names = list(defaults)
    for start in range(0, len(names), 8):
        lines.append(".param " + " ".join(f"{name}={defaults[name]}" for name in names[start:start + 8]))
    lines.append("* one source for the eight bits, each through its own 100 ohm")
    lines.append("vd d_src 0 pwl(" + " ".join(points) + ")")
    lines += [f"rd{bit} d_src d{bit} 100" for bit in range(8)]
    lines.append("* held level of each sample")
    first, last = LEVEL_WINDOW_NS
    for sample in plan.samples[2:]:
        start = edge_time(sample.index)
        lines.append(f".meas tran level_{sample.index:02d} avg v(vout) from={number(start + first)}n to={number(start + last)}n")
    return "\n".join(lines) + "\n"


def data_stop_ns(plan):
    return edge_time(len(plan.samples)) + 1.0


def check_offsets(plan, offsets):
    for name, info in plan.trials.items():
        low, high = SETUP_RANGE_NS if info["kind"] == "setup" else HOLD_RANGE_NS
        if name not in offsets:
            raise CharacterisationError(f"no offset for {name}")
        if not low <= offsets[name] <= high:
            raise CharacterisationError(f"{name} = {offsets[name]} ns is outside {low} to {high} ns")


def data_errors(plan, offsets, levels):
    """Error of each trial (LSB) against the mean reference of its class; the largest shift of a reference from
    that mean, which shows whether the trials disturb the samples after them; and the largest shift of a check
    sample, whose own change came with the hold trial before its sample's first edge."""
    check_offsets(plan, offsets)

    def key(sample):
        return edge_kind(sample.index), plan.samples[sample.index - 1].code, sample.code

    def level(sample):
        name = f"level_{sample.index:02d}"
        if name not in levels or not math.isfinite(levels[name]):
            raise CharacterisationError(f"the data bench printed no {name}")
        return levels[name]

    references = {}
    for sample in plan.samples:
        if sample.role == "ref":
            references.setdefault(key(sample), []).append(level(sample))
    means = {name: sum(values) / len(values) for name, values in references.items()}
    errors = {}
    for name, info in plan.trials.items():
        tested = plan.samples[info["tested"]]
        if key(tested) not in means:
            raise CharacterisationError(f"no reference for the class of {name}")
        errors[name] = abs(level(tested) - means[key(tested)]) * 1e3 / LSB_MV
    shifts = {"ref": 0.0, "check": 0.0}
    for sample in plan.samples:
        if sample.role in shifts and key(sample) in means:
            shifts[sample.role] = max(shifts[sample.role], abs(level(sample) - means[key(sample)]) * 1e3 / LSB_MV)
    return errors, shifts["ref"], shifts["check"]


@dataclass
class Search:
    kind: str
    points: dict = field(default_factory=dict)

    def add(self, offset, error):
        self.points[round(offset, 6)] = max(error, self.points.get(round(offset, 6), 0.0))

    def passes(self, offset):
        return self.points[offset] <= LIMIT_LSB

    def bracket(self):
        """(passing offset nearest the boundary, failing offset beyond it); None where the side is untried."""
        offsets = sorted(self.points)
        # a longer setup and a later change after the edge both pass
        passing = [offset for offset in offsets if all(self.passes(more) for more in offsets if more >= offset)]
        good = min(passing) if passing else None
        failing = [offset for offset in offsets if good is None or offset < good]
        bad = max(failing) if failing else None
        return good, bad

    def estimate(self):
        """Offset at which the error crosses the limit: log-linear for setup, linear for hold."""
        good, bad = self.bracket()
        if good is None or bad is None:
            raise CharacterisationError(f"the {self.kind} search has no bracket: {self.points}")
        return crossing(self.kind, bad, self.points[bad], good, self.points[good])

    def width(self):
        good, bad = self.bracket()
        return math.inf if good is None or bad is None else good - bad

    def next_grid(self, count):
        """The offsets of the next round: inside the bracket, or where the nearest two points say that the limit
        lies when every point passes or every point fails."""
        low, high = SETUP_RANGE_NS if self.kind == "setup" else HOLD_RANGE_NS
        good, bad = self.bracket()
        spacing = HOLD_STEP_NS if self.kind == "hold" else SETUP_SPREAD_NS
        stride = HOLD_STEP_NS if self.kind == "hold" else SETUP_STRIDE_NS
        if good is not None and bad is not None:
            if self.kind == "setup":
                middle, spread = self.estimate(), min(SETUP_SPREAD_NS, (good - bad) / 3)
                grid = [middle + spread * (step - (count - 1) / 2) for step in range(count)]
                return [min(good, max(bad, offset)) for offset in grid]
            return [bad + (good - bad) * step / (count + 1) for step in range(1, count + 1)]
        offsets = sorted(self.points)
        nearest = offsets[:2] if bad is None else offsets[-2:]
        direction = -1 if bad is None else 1
        middle = None
        if self.kind == "setup" and len(nearest) == 2:
            (first, second), (first_error, second_error) = nearest, [self.points[offset] for offset in nearest]
            # errors near the bench's floor say nothing of the slope
            if first_error > second_error > 0 and max(first_error, second_error) > SLOPE_FLOOR_LSB:
                middle = crossing("setup", first, first_error, second, second_error)
        if middle is None or (middle - nearest[0 if bad is None else -1]) * direction <= 0:
            edge = nearest[0] if bad is None else nearest[-1]
            grid = [edge + direction * stride * step for step in range(1, count + 1)]
        else:
            edge = nearest[0] if bad is None else nearest[-1]
            span = spacing * (count - 1) / 2
            middle = min(middle, edge - span - spacing / 2) if bad is None else max(middle, edge + span + spacing / 2)
            grid = [middle + spacing * (step - (count - 1) / 2) for step in range(count)]
        return [min(high, max(low, offset)) for offset in grid]


def crossing(kind, bad, bad_error, good, good_error):
    if kind == "setup" and bad_error > 0 and good_error > 0:
        low, high, target = math.log(bad_error), math.log(good_error), math.log(LIMIT_LSB)
    else:
        low, high, target = bad_error, good_error, LIMIT_LSB
    if low == high:
        return good
    return bad + (good - bad) * (low - target) / (low - high)


# ---- power-down bench: PD recovery, READY's delay and transition, PD's clear of READY ----

PD_TRIALS = 6
PD_FIRST_TRIAL_EDGE = 2
PD_FINAL_LEAD_NS = 10.0
READY_EDGES_AFTER_RELEASE = 15
PD_CLEAR_AFTER_NS = 20.0
CLAMP_CHECK_NS = 5.0
PD_REASSERT_NS = 10.0


def rising_edge(index):
    return FIRST_EDGE_NS + 2 * HALF_PERIOD_NS * index


def pd_plan():
    trials = []
    for trial in range(PD_TRIALS):
        edge = PD_FIRST_TRIAL_EDGE + 2 * trial
        trials.append({"name": f"recovery_{trial}", "edge": edge, "check": rising_edge(edge + 1) + CLAMP_CHECK_NS,
                       "reassert": rising_edge(edge + 1) + PD_REASSERT_NS})
    final = PD_FIRST_TRIAL_EDGE + 2 * PD_TRIALS
    ready_edge = final + READY_EDGES_AFTER_RELEASE
    return {"trials": trials, "final_edge": final, "release": rising_edge(final) - PD_FINAL_LEAD_NS,
            "ready_edge": ready_edge, "clear": rising_edge(ready_edge) + PD_CLEAR_AFTER_NS}


def pd_pattern(plan):
    low = RAMP_NS / 2
    points = ["0 {vdd}"]
    for trial in plan["trials"]:
        edge, name = number(rising_edge(trial["edge"])), trial["name"]
        points.append(f"{{({edge}-{name}-{low})*1e-9}} {{vdd}} {{({edge}-{name}+{low})*1e-9}} 0")
        points.append(f"{number(trial['reassert'] - low)}n 0 {number(trial['reassert'] + low)}n {{vdd}}")
    points.append(f"{number(plan['release'] - low)}n {{vdd}} {number(plan['release'] + low)}n 0")
    points.append(f"{number(plan['clear'] - low)}n 0 {number(plan['clear'] + low)}n {{vdd}}")
    lines = ["* generated by scripts/characterise.py patterns", "* release offsets before the CLK edge (ns), overridden by the characterisation"]
    lines.append(".param " + " ".join(f"{trial['name']}={RECOVERY_START_NS[index]}" for index, trial in enumerate(plan["trials"])))
    lines.append("vpd pd_src 0 pwl(" + " ".join(points) + ")")
    lines.append("rpd pd_src pd 100")
    lines.append("* CLAMP falls one CLK edge after the edge that counted the release")
    for index, trial in enumerate(plan["trials"]):
        lines.append(f".meas tran clamp_{index} find v(xdut.clamp) at={number(trial['check'])}n")
    ready = rising_edge(plan["ready_edge"])
    lines.append("* READY from the CLK edge that raises it, and its clear by PD")
    lines.append(f".meas tran ready_at when v(ready)={{vdd/2}} rise=1 td={number(ready - 10)}n")
    lines.append(f".meas tran ready_delay trig v(clk) val={{vdd/2}} rise=1 td={number(ready - 2)}n targ v(ready) val={{vdd/2}} rise=1 td={number(ready - 2)}n")
    lines.append(f".meas tran ready_rise trig v(ready) val={{0.2*vdd}} rise=1 td={number(ready - 2)}n targ v(ready) val={{0.8*vdd}} rise=1 td={number(ready - 2)}n")
    clear = plan["clear"]
    lines.append(f".meas tran clear_delay trig v(pd) val={{vdd/2}} rise=1 td={number(clear - 2)}n targ v(ready) val={{vdd/2}} fall=1 td={number(clear - 2)}n")
    lines.append(f".meas tran clear_fall trig v(ready) val={{0.8*vdd}} fall=1 td={number(clear - 2)}n targ v(ready) val={{0.2*vdd}} fall=1 td={number(clear - 2)}n")
    lines.append("* charge into PD on the last release and on the clear")
    release = plan["release"]
    lines.append(f".meas tran q_pd_fall integ i(vpd) from={number(release - 0.5)}n to={number(release + 4)}n")
    lines.append(f".meas tran q_pd_rise integ i(vpd) from={number(clear - 0.5)}n to={number(clear + 4)}n")
    return "\n".join(lines) + "\n"


def pd_stop_ns(plan):
    return plan["clear"] + 10.0


def pd_results(plan, offsets, values, vdd):
    """Which releases the CLK edge counted, and READY's figures (ns)."""
    counted = {}
    for index, trial in enumerate(plan["trials"]):
        name = f"clamp_{index}"
        if name not in values:
            raise CharacterisationError(f"the power-down bench printed no {name}")
        level = values[name]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise CharacterisationError(f"{name} = {level} V is neither low nor high")
        counted[offsets[trial["name"]]] = level < 0.5 * vdd
    ready = {}
    for name in ("ready_at", "ready_delay", "ready_rise", "clear_delay", "clear_fall", "q_pd_fall", "q_pd_rise"):
        if name not in values or not math.isfinite(values[name]):
            raise CharacterisationError(f"the power-down bench printed no {name}")
    expected = rising_edge(plan["ready_edge"])
    if abs(values["ready_at"] * 1e9 - expected) > 5:
        raise CharacterisationError(f"READY rose at {values['ready_at'] * 1e9:.3f} ns, not after the CLK edge at {expected:.1f} ns")
    for name in ("ready_delay", "ready_rise", "clear_delay", "clear_fall"):
        ready[name] = values[name] * 1e9
        if not 0 < ready[name] < 5:
            raise CharacterisationError(f"{name} = {ready[name]} ns is outside 0 to 5 ns")
    ready["pd_rise_pf"] = charge_pf(values["q_pd_rise"], vdd, "rise")
    ready["pd_fall_pf"] = charge_pf(values["q_pd_fall"], vdd, "fall")
    return counted, ready


def recovery_bracket(points):
    """(least offset counted with every later one counted, greatest offset not counted below it)."""
    offsets = sorted(points)
    good = [offset for offset in offsets if all(points[more] for more in offsets if more >= offset)]
    if not good:
        return None, max(offsets)
    least = min(good)
    missed = [offset for offset in offsets if offset < least]
    return least, (max(missed) if missed else None)


def recovery_grid(points, count):
    low, high = RECOVERY_RANGE_NS
    good, bad = recovery_bracket(points)
    if good is None:
        return [min(high, bad + step * 0.3) for step in range(1, count + 1)]
    if bad is None:
        return [max(low, good - step * 0.3) for step in range(1, count + 1)]
    return [bad + (good - bad) * step / (count + 1) for step in range(1, count + 1)]


# ---- capacitance bench ----

CAP_PINS = [f"D{bit}" for bit in range(8)]
CAP_WINDOW_NS = (-0.5, 4.0)


def cap_plan():
    """Each D pin rises 3 ns and falls 13 ns after its own CLK edge; CLK's charge is taken on one edge of each kind."""
    plan = {"pins": {}, "clk": {"rise": edge_time(10), "fall": edge_time(11)}}
    for bit in range(8):
        start = edge_time(bit + 1)
        plan["pins"][f"D{bit}"] = {"rise": start + 3.0, "fall": start + 13.0}
    return plan


def cap_pattern(plan):
    low = RAMP_NS / 2
    lines = ["* generated by scripts/characterise.py patterns"]
    for bit in range(8):
        times = plan["pins"][f"D{bit}"]
        lines.append(f"vd{bit} d{bit}_src 0 pwl(0 0 {number(times['rise'] - low)}n 0 {number(times['rise'] + low)}n {{vdd}} "
                     f"{number(times['fall'] - low)}n {{vdd}} {number(times['fall'] + low)}n 0)")
        lines.append(f"rd{bit} d{bit}_src d{bit} 100")
    first, last = CAP_WINDOW_NS
    for bit in range(8):
        for sense, at in plan["pins"][f"D{bit}"].items():
            lines.append(f".meas tran q_d{bit}_{sense} integ i(vd{bit}) from={number(at + first)}n to={number(at + last)}n")
    for sense, at in plan["clk"].items():
        lines.append(f".meas tran q_clk_{sense} integ i(vclk) from={number(at + first)}n to={number(at + last)}n")
    return "\n".join(lines) + "\n"


def cap_stop_ns(plan):
    return edge_time(12) + 1.0


def charge_pf(charge, vdd, sense):
    """Pin capacitance from the charge that its source gave on one edge; a source pushing charge into the pin
    on a rising edge shows a negative current."""
    if not math.isfinite(charge):
        raise CharacterisationError("a charge is not a number")
    moved = -charge if sense == "rise" else charge
    if moved <= 0:
        raise CharacterisationError(f"the {sense} charge {charge} C has the wrong sign")
    return moved / vdd * 1e12


def cap_results(plan, values, vdd):
    result = {}
    for bit in range(8):
        for sense in ("rise", "fall"):
            name = f"q_d{bit}_{sense}"
            if name not in values:
                raise CharacterisationError(f"the capacitance bench printed no {name}")
            result.setdefault(f"D{bit}", {})[sense] = charge_pf(values[name], vdd, sense)
    for sense in ("rise", "fall"):
        name = f"q_clk_{sense}"
        if name not in values:
            raise CharacterisationError(f"the capacitance bench printed no {name}")
        result.setdefault("CLK", {})[sense] = charge_pf(values[name], vdd, sense)
    return result


# ---- running the benches ----

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


def read_values(text):
    values = {}
    for name, value in VALUE.findall(text):
        values.setdefault(name.lower(), float(value))
    return values


@contextlib.contextmanager
def slot(parallel):
    """One of PARALLEL simulation slots, shared through lock files with any other process that takes them."""
    folder = ROOT / "build" / "liberty"
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(parallel):
            stream = open(folder / f"slot{number}.lock", "w")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(stream, fcntl.LOCK_UN)
                stream.close()
            return
        time.sleep(2)


NETLISTS = ["cells/*.spice", "benches/chain_fixture.spice", "build/merged/*.spice", "build/seq/seq.spice", "build/seq/seq_run.ic", *SNAPSHOTS.values()]


def netlist_digests():
    """A digest of every netlist that a run may read, so that a reused run is one of the same circuit."""
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest()
            for pattern in NETLISTS for path in sorted(ROOT.glob(pattern)) if path not in (ROOT / "build/merged/bonhold.spice", ROOT / "build/seq/seq.spice")}


class Runner:
    """signoff sim, at most PARALLEL at once, each into build/liberty/RUN."""

    def __init__(self, parallel=2, reuse=False, defines=()):
        self.parallel = parallel
        self.reuse = reuse
        self.defines = list(defines)
        self.log = []

    def run(self, bench, corner, name, params):
        folder = ROOT / "build" / "liberty"
        out = folder / name
        command = ["signoff", "sim", CONFIG, bench, *self.defines, "--corner", corner, "--samples", "0", "--out", f"build/liberty/{name}"]
        for key, value in params.items():
            command += ["--at", f"{key}={value:.6g}"]
        asked = {"command": command, "config": (ROOT / CONFIG).read_text(), "deck": (ROOT / "benches" / f"{bench}.sp").read_text(),
                 "pattern": (PATTERNS / f"{bench}.spice").read_text(), "netlists": netlist_digests()}
        record = folder / f"{name}.json"
        logs = sorted(out.rglob("run.log"))
        if not (self.reuse and record.exists() and json.loads(record.read_text()) == asked and len(logs) == 1):
            with slot(self.parallel):
                print(f"characterise: {name} starts", flush=True)
                done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.txt").write_text(done.stdout + done.stderr)
            logs = sorted(out.rglob("run.log"))
            if done.returncode or len(logs) != 1:
                raise CharacterisationError(f"{name}: signoff sim exit {done.returncode}, {len(logs)} run logs; see build/liberty/{name}.txt")
            record.write_text(json.dumps(asked))
        values = read_values(logs[0].read_text(errors="replace"))
        print(f"characterise: {name} done", flush=True)
        self.log.append(name)
        return values, str(logs[0].relative_to(ROOT))


def netlist_kind(reuse=False):
    """What the benches simulate, and the -D that point views.toml at it: the extracted macro and the
    sequencer netlist that it is held against, copied once for the whole characterisation, where views.toml
    lists the macro, else the blocks that cells/bonhold.spice joins."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    macro = [cell for cell in config.get("cell", []) if cell.get("name") == "bonhold" and cell.get("extracted")]
    if not macro:
        return {"netlist": "extracted blocks joined by cells/bonhold.spice"}, []
    sources = {name: config.get("vars", {}).get(name, "") for name in SNAPSHOTS}
    for name, source in sources.items():
        if not (ROOT / source).is_file():
            raise CharacterisationError(f"no {name} netlist at {source!r}")
    if not (reuse and all((ROOT / copy).is_file() for copy in SNAPSHOTS.values())):
        for name, copy in SNAPSHOTS.items():
            (ROOT / copy).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / sources[name], ROOT / copy)
    digests = {name: hashlib.sha256((ROOT / copy).read_bytes()).hexdigest() for name, copy in SNAPSHOTS.items()}
    defines = [word for name, copy in SNAPSHOTS.items() for word in ("-D", f"{name}={copy}")]
    return {"netlist": "extracted macro", "source": sources["macro"], "sha256": digests["macro"], "seq_sha256": digests["seq"]}, defines


def corner_vdd(corner):
    return {"ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32, "tt": 1.2}[corner]


def characterise_data(runner, corner):
    plan = data_plan()
    grids = data_grids(plan)
    searches = {key: Search("setup" if key[0] == "s" else "hold") for key in grids}
    runs = []
    for round_index in range(DATA_ROUNDS):
        name = f"data_{corner}_r{round_index + 1}"
        params = grid_params(plan, grids)
        offsets = trial_offsets(plan, params)
        values, log = runner.run("liberty_data", corner, name, params)
        errors, spread, shift = data_errors(plan, offsets, values)
        runs.append({"run": name, "log": log, "offsets": {trial: round(offset, 4) for trial, offset in offsets.items()},
                     "errors_lsb": {trial: round(error, 4) for trial, error in errors.items()},
                     "reference_spread_lsb": round(spread, 4), "check_shift_lsb": round(shift, 4)})
        for trial, error in errors.items():
            searches[combo(plan.trials[trial])].add(offsets[trial], error)
        tolerance = {"setup": SETUP_TOLERANCE_NS, "hold": HOLD_TOLERANCE_NS}
        if all(search.width() <= tolerance[search.kind] for search in searches.values()):
            break
        grids = {key: [round(offset, 4) for offset in search.next_grid(len(grids[key]))] for key, search in searches.items()}
    figures = {}
    for key, search in sorted(searches.items()):
        figures[f"{search.kind}_{EDGES[key[1]]}_{SENSES[key[2]]}"] = {
            "ns": round(search.estimate(), 4), "bracket_ns": list(search.bracket()),
            "points": {f"{offset:g}": round(error, 4) for offset, error in sorted(search.points.items())}}
    spread = max(run["reference_spread_lsb"] for run in runs)
    if spread > REFERENCE_SPREAD_LSB:
        print(f"characterise: data at {corner}: a reference moved {spread:.3f} LSB from the mean of its class", flush=True)
    return {"figures": figures, "runs": runs, "reference_spread_lsb": spread, "references_ok": spread <= REFERENCE_SPREAD_LSB}


def characterise_pd(runner, corner):
    plan = pd_plan()
    vdd = corner_vdd(corner)
    offsets = {trial["name"]: RECOVERY_START_NS[index] for index, trial in enumerate(plan["trials"])}
    points, runs, ready = {}, [], {}
    for round_index in range(PD_ROUNDS):
        load = READY_LOADS_FF[round_index]
        name = f"pd_{corner}_r{round_index + 1}"
        params = dict(offsets, ready_extra=(load - READY_FIXTURE_FF) * 1e-15)
        values, log = runner.run("liberty_pd", corner, name, params)
        counted, figures = pd_results(plan, offsets, values, vdd)
        for offset, value in counted.items():
            points[round(offset, 6)] = value and points.get(round(offset, 6), True)
        ready[f"{load:g}"] = figures
        runs.append({"run": name, "log": log, "offsets": dict(offsets), "ready_load_ff": load, "counted": {f"{key:g}": value for key, value in counted.items()}, **figures})
        grid = recovery_grid(points, len(offsets))
        offsets = {trial["name"]: round(offset, 4) for trial, offset in zip(plan["trials"], grid)}
    good, bad = recovery_bracket(points)
    if good is None or bad is None:
        raise CharacterisationError(f"the recovery search at {corner} has no bracket: {points}")
    return {"recovery_fall_ns": good, "recovery_bracket_ns": [good, bad], "ready": ready, "runs": runs}


def characterise_cap(runner, corner):
    name = f"cap_{corner}"
    values, log = runner.run("liberty_cap", corner, name, {})
    return {"pins": cap_results(cap_plan(), values, corner_vdd(corner)), "run": name, "log": log}


def combine(corners, worse):
    """The figures of a library from its corners, the worse of each."""
    out = {"corners": list(corners)}
    data = {}
    for name in corners[0]["data"]["figures"]:
        values = [(corner["data"]["figures"][name]["ns"], corner["name"]) for corner in corners]
        data[name] = dict(zip(("ns", "corner"), worse(values)))
    out["constraints"] = data
    recovery = [(corner["pd"]["recovery_fall_ns"], corner["name"]) for corner in corners]
    out["recovery_fall"] = dict(zip(("ns", "corner"), worse(recovery)))
    arcs = {}
    for load in corners[0]["pd"]["ready"]:
        for name in ("ready_delay", "ready_rise", "clear_delay", "clear_fall"):
            values = [(corner["pd"]["ready"][load][name], corner["name"]) for corner in corners]
            arcs.setdefault(name, {})[load] = dict(zip(("ns", "corner"), worse(values)))
    out["arcs"] = arcs
    pins = {}
    for pin in [*CAP_PINS, "CLK"]:
        for sense in ("rise", "fall"):
            values = [(corner["cap"]["pins"][pin][sense], corner["name"]) for corner in corners]
            pins.setdefault(pin, {})[sense] = dict(zip(("pf", "corner"), max(values)))
    for sense in ("rise", "fall"):
        values = [(corner["pd"]["ready"][min(corner["pd"]["ready"], key=float)][f"pd_{sense}_pf"], corner["name"]) for corner in corners]
        pins.setdefault("PD", {})[sense] = dict(zip(("pf", "corner"), max(values)))
    out["capacitance"] = pins
    return out


def characterise(corners, parallel, reuse=False):
    netlist, defines = netlist_kind(reuse)
    runner = Runner(parallel, reuse, defines)
    with ThreadPoolExecutor(max_workers=9) as pool:
        jobs = {corner: {"data": pool.submit(characterise_data, runner, corner), "pd": pool.submit(characterise_pd, runner, corner),
                         "cap": pool.submit(characterise_cap, runner, corner)} for corner in corners}
        results = {corner: {"name": corner, **{part: job.result() for part, job in parts.items()}} for corner, parts in jobs.items()}
    libraries = {}
    slow = [results[corner] for corner in SLOW_CORNERS if corner in results]
    fast = [results[corner] for corner in FAST_CORNERS if corner in results]
    if slow:
        libraries["ss"] = combine(slow, max)
    if fast:
        libraries["ff"] = combine(fast, max)
    return {"generated": "by scripts/characterise.py (make liberty-char) from the benches of benches/views.toml; do not edit",
            "netlist": netlist, "lsb_mv": LSB_MV, "limit_lsb": LIMIT_LSB, "corners": results, "libraries": libraries}


def table(results):
    """The figures of each library with the corner and the runs that gave them, as rows of doc/liberty.rst."""
    rows = []
    for name, library in results["libraries"].items():
        for figure, value in library["constraints"].items():
            corner = results["corners"][value["corner"]]
            runs = ", ".join(run["run"] for run in corner["data"]["runs"])
            rows.append((name, figure, f"{value['ns']:.3f} ns", value["corner"], runs))
        value = library["recovery_fall"]
        runs = ", ".join(run["run"] for run in results["corners"][value["corner"]]["pd"]["runs"])
        rows.append((name, "recovery_rising_fall (PD)", f"{value['ns']:.3f} ns", value["corner"], runs))
        for arc, loads in library["arcs"].items():
            for load, value in loads.items():
                run = next(run["run"] for run in results["corners"][value["corner"]]["pd"]["runs"] if f"{run['ready_load_ff']:g}" == load)
                rows.append((name, f"{arc} at {load} fF", f"{value['ns']:.4f} ns", value["corner"], run))
        for pin, senses in library["capacitance"].items():
            for sense, value in senses.items():
                run = f"pd_{value['corner']}_r1" if pin == "PD" else f"cap_{value['corner']}"
                rows.append((name, f"{pin} {sense} capacitance", f"{value['pf'] * 1e3:.2f} fF", value["corner"], run))
    return rows


def write_patterns():
    PATTERNS.mkdir(exist_ok=True)
    (PATTERNS / "liberty_data.spice").write_text(data_pattern(data_plan()))
    (PATTERNS / "liberty_pd.spice").write_text(pd_pattern(pd_plan()))
    (PATTERNS / "liberty_cap.spice").write_text(cap_pattern(cap_plan()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty figures of bonhold from the benches of benches/views.toml")
    parser.add_argument("action", choices=["patterns", "run", "table"])
    parser.add_argument("--corners", default=",".join(SLOW_CORNERS + FAST_CORNERS))
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--out", default=RESULTS)
    parser.add_argument("--reuse", action="store_true", help="take a run from build/liberty where it was made with the same deck and offsets")
    args = parser.parse_args(argv)
    if args.action == "patterns":
        write_patterns()
        return 0
    if args.action == "table":
        for row in table(json.loads((ROOT / args.out).read_text())):
            print(" | ".join(row))
        return 0
    try:
        results = characterise(args.corners.split(","), args.parallel, args.reuse)
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    (ROOT / args.out).write_text(json.dumps(results, indent=1) + "\n")
    print(f"characterise: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
