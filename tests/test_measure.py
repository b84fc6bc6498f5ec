import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

VDD = 1.2
SLOT = 25e-9
FIRST_EDGE = 5.1e-9
STEP = 0.05e-9


def level(code):
    return 0.4 + code * 0.4 / 256


def chain_wave(codes, tau=1e-9, offset=0.0, errors=None, ready=None, extra=None, response=None):
    """A chain whose VOUT settles exponentially to each held code's level plus an offset (and a per-hold error)."""
    slots = len(codes) + 2
    end = FIRST_EDGE + slots * SLOT
    count = int(end / STEP)
    wave = {name: [] for name in ["time", "clk", "vout", "ug", "ready", "vrefh", "vrefl", "pd"] + [f"d{bit}" for bit in range(8)]}
    errors = errors or {}
    for index in range(count):
        at = index * STEP
        slot = math.floor((at - FIRST_EDGE) / SLOT)
        phase = (at - FIRST_EDGE) % (2 * SLOT)
        wave["time"].append(at)
        wave["clk"].append(VDD if at >= FIRST_EDGE and phase < SLOT else 0.0)
        code = codes[min(max(slot, 0), len(codes) - 1)]
        for bit in range(8):
            wave[f"d{bit}"].append(VDD if code >> bit & 1 else 0.0)
        held = max(slot - 1, 0)
        previous = max(slot - 2, 0)
        target = level(codes[min(held, len(codes) - 1)]) + offset + errors.get(slot, 0.0)
        start = level(codes[min(previous, len(codes) - 1)]) + offset + errors.get(slot - 1, 0.0)
        since = at - (FIRST_EDGE + slot * SLOT)
        remaining = response(since) if response else math.exp(-since / tau)
        value = target + (start - target) * remaining if slot >= 0 else start
        if extra:
            value += extra(at)
        wave["vout"].append(value)
        wave["ug"].append(0.0)
        wave["ready"].append(VDD if ready is None else ready(at))
        wave["vrefh"].append(0.8)
        wave["vrefl"].append(0.4)
        wave["pd"].append(0.0)
    return wave


def test_settled_chain_has_no_error():
    wave = chain_wave([128, 128, 0, 255, 0, 255, 48, 112, 48, 112], tau=0.5e-9)
    settle, settle_ns = measure.settling(wave, VDD)
    assert settle < 0.01
    assert measure.level_error(wave, VDD) < 0.01


def test_settling_time_known_answer():
    # a full-scale step of 256 LSB falls under 0.5 LSB after tau * ln(512)
    wave = chain_wave([128, 128, 0, 255, 0, 255, 0, 255], tau=2e-9)
    settle, settle_ns = measure.settling(wave, VDD)
    assert settle_ns == pytest.approx(2 * math.log(512), abs=0.1)
    # at 12 ns the error of a 256 LSB step is 256 * exp(-6) LSB
    assert settle == pytest.approx(256 * math.exp(-6), rel=0.02)


def test_level_error_is_offset_in_mv():
    wave = chain_wave([128, 128, 10, 200, 30, 250], offset=3e-3)
    assert measure.level_error(wave, VDD) == pytest.approx(3.0, abs=0.01)
    wave = chain_wave([128, 128, 10, 200, 30, 250], offset=-3e-3)
    assert measure.level_error(wave, VDD) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_level_error_takes_the_worst_in_either_order(first, second):
    wave = chain_wave([128, 128, 10, 200, 30, 250, 90], errors={4: first, 6: second}, tau=0.2e-9)
    assert measure.level_error(wave, VDD) == pytest.approx(5.0, abs=0.02)


def test_code_is_read_from_the_pins_not_shifted():
    # a hold compared with the wrong code would be off by many LSB
    wave = chain_wave([128, 128, 0, 255, 0, 255], tau=0.2e-9)
    assert measure.level_error(wave, VDD) < 0.05
    wave["d7"] = [VDD - level for level in wave["d7"]]
    assert measure.level_error(wave, VDD) > 150


def test_midscale_offset_and_20mhz_component():
    sine = lambda at: 1e-3 * math.sin(2 * math.pi * 20e6 * at + 0.3)  # noqa: E731
    wave = chain_wave([128] * 12, offset=2e-3, extra=sine)
    offset, f20 = measure.midscale(wave, VDD, measure.held_levels(wave, VDD))
    assert offset == pytest.approx(2.0, abs=0.02)
    assert f20 == pytest.approx(1.0, abs=0.02)
    wave = chain_wave([128] * 12, offset=-2e-3)
    offset, f20 = measure.midscale(wave, VDD, measure.held_levels(wave, VDD))
    assert offset == pytest.approx(-2.0, abs=0.02)
    assert f20 < 0.01


def test_ready_low_fails():
    wave = chain_wave([128] * 8, ready=lambda at: 0.0 if 100e-9 < at < 101e-9 else VDD)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.check_run_state(wave, VDD)


def wake_wave(ready_at, vout_at):
    """Two wakes (PD falls at 100 ns and 1300 ns, rises at 1000 ns), CLK at 20 MHz, edges at 5.1 + 25 k ns."""
    time = [index * 0.5e-9 for index in range(6000)]
    wave = {"time": time, "clk": [], "pd": [], "ready": [], "vout": []}
    for at in time:
        phase = (at - 5.1e-9) % 50e-9
        wave["clk"].append(VDD if at >= 5.1e-9 and phase < 25e-9 else 0.0)
        wave["pd"].append(VDD if at < 100e-9 or 1000e-9 <= at < 1300e-9 else 0.0)
        wave["ready"].append(VDD if ready_at(at) else 0.0)
        wave["vout"].append(vout_at(at))
    return wave


def test_wake_known_answer():
    # first wake: VOUT reaches its level at 900 ns, READY at 850 ns; second: READY at 2100 ns
    first = lambda at: 850e-9 <= at < 1000e-9 or at >= 2100e-9  # noqa: E731
    level = lambda at: 0.8 if at < 900e-9 or 1000e-9 <= at < 2000e-9 else 0.5  # noqa: E731
    assert measure.wake(wake_wave(first, level), VDD, 0.4 / 256) == pytest.approx(0.8, abs=0.002)
    # and in the other order: the first wake is the worse one
    second = lambda at: 950e-9 <= at < 1000e-9 or at >= 1500e-9  # noqa: E731
    level = lambda at: 0.8 if at < 900e-9 or 1000e-9 <= at < 1400e-9 else 0.5  # noqa: E731
    assert measure.wake(wake_wave(second, level), VDD, 0.4 / 256) == pytest.approx(0.85, abs=0.002)


def test_wake_ignores_edge_transients():
    # a 20 mV spike 0.5 ns after every edge does not delay the wake
    spike = lambda at: 0.02 if 0.3e-9 < (at - 5.1e-9) % 25e-9 < 0.8e-9 else 0.0  # noqa: E731
    level = lambda at: (0.8 if at < 900e-9 or 1000e-9 <= at < 2000e-9 else 0.5) + spike(at)  # noqa: E731
    ready = lambda at: 850e-9 <= at < 1000e-9 or at >= 2100e-9  # noqa: E731
    assert measure.wake(wake_wave(ready, level), VDD, 0.4 / 256) == pytest.approx(0.8, abs=0.002)


def test_wake_never_settled_fails():
    drift = lambda at: 0.5 + at * 1e5  # noqa: E731
    ready = lambda at: at >= 850e-9  # noqa: E731
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.wake(wake_wave(ready, drift), VDD, 0.4 / 256)


def test_wake_range_known_answer():
    # a dip to 0.3 V 50 ns after the first release and a peak of 0.95 V 50 ns after the second, both before READY
    ready = lambda at: 850e-9 <= at < 1000e-9 or at >= 2100e-9  # noqa: E731
    dip = lambda at: 0.3 if 150e-9 <= at < 151e-9 else (0.95 if 1350e-9 <= at < 1351e-9 else 0.6)  # noqa: E731
    assert measure.wake_range(wake_wave(ready, dip), VDD) == pytest.approx((0.3, 0.95), abs=1e-9)
    # the same levels after READY do not count, in either order
    late = lambda at: 0.3 if 900e-9 <= at < 901e-9 else (0.95 if 2200e-9 <= at < 2201e-9 else 0.6)  # noqa: E731
    assert measure.wake_range(wake_wave(ready, late), VDD) == pytest.approx((0.6, 0.6), abs=1e-9)
    swapped = lambda at: 0.95 if 150e-9 <= at < 151e-9 else (0.3 if 1350e-9 <= at < 1351e-9 else 0.6)  # noqa: E731
    assert measure.wake_range(wake_wave(ready, swapped), VDD) == pytest.approx((0.3, 0.95), abs=1e-9)


def test_wake_range_without_ready_fails():
    with pytest.raises(measure.MeasureError, match="READY never rose"):
        measure.wake_range(wake_wave(lambda at: at < 1000e-9, lambda at: 0.6), VDD)
    # READY falling after the release is no rise either
    with pytest.raises(measure.MeasureError, match=r"READY never rose after the release at (99|100)\.\d ns"):
        measure.wake_range(wake_wave(lambda at: at < 500e-9, lambda at: 0.6), VDD)


def test_power_down_start_checks():
    wave = {"time": [0.0, 1e-9], "ug": [0.0, 0.0], "ready": [0.0, 0.0]}
    measure.check_power_down_start(wave, VDD, "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    with pytest.raises(measure.MeasureError, match="did not converge"):
        measure.check_power_down_start(wave, VDD, "Note: Transient op started\n")
    wave["ready"] = [0.6, 0.6]
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.check_power_down_start(wave, VDD, "")


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text(" time v(clk) v(xdut.ug)\n 0 0 0\n 1e-9 1.2 0\n 2e-9 1.2 0\n")
    wave = measure.read_wrdata(path)
    assert wave["clk"] == [0, 1.2, 1.2]
    assert "ug" in wave


@pytest.mark.parametrize("text", [
    "",
    " time v(clk)\n 0 0\n",
    " time v(clk)\n 0 0\n 1e-9 nan\n 2e-9 1\n",
    " time v(clk)\n 0 0\n 1e-9 1.2 5\n 2e-9 1\n",
    " time v(clk)\n 0 0\n 1e-9 x1.2\n 2e-9 1\n",
    " time v(clk)\n 0 0\n 0 1.2\n 2e-9 1\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "chain.txt")


def test_missing_column_fails():
    wave = chain_wave([128] * 8)
    del wave["vout"]
    with pytest.raises(measure.MeasureError, match="vout"):
        measure.level_error(wave, VDD)


def delayed(wave, delay):
    """wave after a wake of length delay: CLK running in phase, UG high and READY low, VOUT away from the pattern."""
    before = {name: [] for name in wave}
    for index in range(int(delay / STEP)):
        at = index * STEP
        for name in wave:
            before[name].append(wave[name][0])
        before["time"][-1] = at
        before["clk"][-1] = VDD if at >= FIRST_EDGE and (at - FIRST_EDGE) % (2 * SLOT) < SLOT else 0.0
        before["vout"][-1], before["ug"][-1], before["ready"][-1] = 0.55, VDD, 0.0
    return {name: before[name] + ([at + delay for at in wave[name]] if name == "time" else wave[name]) for name in wave}


def test_start_time_measures_a_delayed_pattern_as_the_undelayed_one():
    codes = [128, 128, 0, 255, 255, 0, 0, 0, 48, 112, 112, 48, 48, 48]
    wave = chain_wave(codes, tau=2e-9)
    late = measure.from_start(delayed(wave, 1e-6), 1e-6)
    measure.check_run_state(late, VDD)
    assert measure.settling(late, VDD) == pytest.approx(measure.settling(wave, VDD), abs=1e-6)
    assert measure.level_error(late, VDD) == pytest.approx(measure.level_error(wave, VDD), abs=1e-6)
    levels, late_levels = measure.held_levels(wave, VDD), measure.held_levels(late, VDD)
    assert [level[:3] for level in late_levels] == [level[:3] for level in levels]
    assert measure.memory(late, late_levels) == pytest.approx(measure.memory(wave, levels), abs=1e-6)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.check_run_state(delayed(wave, 1e-6), VDD)


def test_start_time_outside_the_run_fails():
    wave = chain_wave([128] * 8)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.from_start(wave, 1e-3)


def test_main_reads_a_start_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="usage"):
        measure.main(["measure.py", "step", "--start", "soon"])
    with pytest.raises(measure.MeasureError, match="usage"):
        measure.main(["measure.py", "seq", "--start", "1e-6"])
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.main(["measure.py", "step", "--start", "1e-6"])


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "seq"])


STEPS = [128, 128] + [0, 255, 255, 0, 0, 0, 255, 255, 0, 0, 48, 112, 112, 48, 48, 48, 112, 112, 48, 48] * 2 + [128, 128]


def step_errors(error):
    """errors of chain_wave, by slot, from error(branch, previous code, code) in volts."""
    last = len(STEPS) - 1
    return {slot: error("B" if slot % 2 == 0 else "A", STEPS[min(slot - 2, last)], STEPS[min(slot - 1, last)]) for slot in range(2, len(STEPS) + 3)}


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_memory_takes_the_worst_code_in_either_order(first, second):
    shifts = {(0, 255): first, (48, 112): second}
    wave = chain_wave(STEPS, tau=0.2e-9, errors=step_errors(lambda branch, previous, code: shifts.get((previous, code), 0.0)))
    levels = measure.held_levels(wave, VDD)
    assert measure.memory(wave, levels) == pytest.approx(3e-3 / 1.5625e-3, abs=0.01)
    assert measure.branch_step(levels) < 0.01


def test_branch_step_is_not_memory():
    # a branch held 0.8 mV high has no memory of the previous code
    wave = chain_wave(STEPS, tau=0.2e-9, errors=step_errors(lambda branch, previous, code: 0.8e-3 if branch == "A" else 0.0))
    levels = measure.held_levels(wave, VDD)
    assert measure.branch_step(levels) == pytest.approx(0.8, abs=0.01)
    assert measure.memory(wave, levels) < 0.01


def test_held_levels_name_branch_and_previous_code():
    wave = chain_wave(STEPS, tau=0.2e-9)
    levels = measure.held_levels(wave, VDD)
    # the first valid hold follows the falling edge at 80.1 ns and holds the first code of the pattern
    assert [level[:3] for level in levels[:3]] == [("A", 128, 0), ("B", 0, 255), ("A", 255, 255)]
    assert levels[1][3] == pytest.approx(level(255), abs=1e-5)


def test_memory_needs_same_code_pairs():
    wave = chain_wave([128, 128, 0, 255, 10, 200, 30, 250, 90], tau=0.2e-9)
    with pytest.raises(measure.MeasureError, match="previous codes"):
        measure.memory(wave, measure.held_levels(wave, VDD))


def underdamped(damping, omega):
    """Share of a step still to go in a second-order response."""
    damped = omega * math.sqrt(1 - damping ** 2)
    return lambda since: math.exp(-damping * omega * since) * (math.cos(damped * since) + damping / math.sqrt(1 - damping ** 2) * math.sin(damped * since))


@pytest.mark.parametrize("damping, expected", [(0.6, 9.48), (0.4, 25.4)])
def test_overshoot_of_a_second_order_step(damping, expected):
    wave = chain_wave(STEPS, response=underdamped(damping, 2e9))
    assert measure.overshoot(wave, measure.held_levels(wave, VDD)) == pytest.approx(expected, abs=0.3)


def test_overshoot_of_a_first_order_step_is_none():
    wave = chain_wave(STEPS, tau=1e-9)
    assert measure.overshoot(wave, measure.held_levels(wave, VDD)) < 0.05


def test_overshoot_needs_a_mid_range_step():
    wave = chain_wave([128, 128, 0, 255, 0, 255, 0, 255], tau=0.2e-9)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.overshoot(wave, measure.held_levels(wave, VDD))


def spike(height):
    """A triangle of the given height, 1 ns wide, starting 0.5 ns after every CLK edge."""
    def shape(at):
        since = (at - FIRST_EDGE - 0.5e-9) % SLOT
        return height * (1 - abs(since - 0.5e-9) / 0.5e-9) if since < 1e-9 else 0.0
    return shape


@pytest.mark.parametrize("height", [20e-3, -20e-3])
def test_glitch_peak_and_area(height):
    wave = chain_wave([128] * 12, offset=2e-3, extra=spike(height))
    levels = measure.held_levels(wave, VDD)
    peak, area = measure.glitch(wave, VDD, levels)
    assert peak == pytest.approx(20, abs=0.3)
    # 20 mV over half of 1 ns in a 25 ns sample
    assert area == pytest.approx(height * 1e3 * 0.5e-9 / 25e-9, abs=0.02)
    offset, f20 = measure.midscale(wave, VDD, levels)
    assert offset == pytest.approx(2.0, abs=0.02)


def test_offset_is_the_held_level_not_the_period_mean():
    # a glitch whose area cancels the held error must not hide it
    wave = chain_wave([128] * 12, offset=3e-3, extra=spike(-150e-3))
    offset, f20 = measure.midscale(wave, VDD, measure.held_levels(wave, VDD))
    assert offset == pytest.approx(3.0, abs=0.02)


def test_glitch_needs_a_constant_code():
    wave = chain_wave([128, 128, 0, 255, 0, 255], tau=0.2e-9)
    with pytest.raises(measure.MeasureError, match="constant code"):
        measure.glitch(wave, VDD, measure.held_levels(wave, VDD))
