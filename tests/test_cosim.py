import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cosim  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
STEP = 0.1e-9
FIRST_EDGE = 5.1e-9
HALF = 25e-9
RAMP = 0.2e-9
LOGIC_DELAY = 0.5e-9  # UG and READY after a CLK edge
UG_CYCLES = 12
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None, reason="Icarus is not installed")


def level(code):
    return 0.4 + code * 0.4 / 256


def ramp(at, edges, start):
    """A logic level that toggles at each of edges (sorted) with RAMP edges, from start."""
    value = VDD if start else 0.0
    for edge in edges:
        if at < edge - RAMP / 2:
            break
        target = 0.0 if value > VDD / 2 else VDD
        share = min(1.0, (at - edge + RAMP / 2) / RAMP)
        value = value + (target - value) * share if share < 1 else target
    return value


def sequencer(edges, pd_level, run_start):
    """(UG, READY, CLAMP) after each CLK edge, as rtl/seq.sv counts: PD clears it, the release passes two rising
    edges, UG falls on the thirteenth rising edge after that and READY rises on the fourteenth. A run-state start is
    that of build/seq/seq_run.ic: the synchroniser through, the count at its end, UG low and READY high."""
    sync, count, ug_n, ready = (2, UG_CYCLES, True, True) if run_start else (0, 0, False, False)
    states = []
    for index, edge in enumerate(edges):
        if pd_level(edge):
            sync, count, ug_n, ready = 0, 0, False, False
        elif index % 2 == 0:
            if sync == 2:
                ready = count == UG_CYCLES and ug_n
                ug_n = count == UG_CYCLES
                count = min(count + 1, UG_CYCLES)
            sync = min(sync + 1, 2)
        states.append((not ug_n, ready, sync < 2))
    return states


def synthetic(codes, pd_edges=(), pd_start=False, run_start=False, offset=0.0, errors=None, ready_late=0, tau=1e-9,
              first_hold_error=-53e-3):
    """A chain's waveform: codes[k] on D from 1 ns after CLK edge k, PD toggling at pd_edges, UG and READY
    LOGIC_DELAY after their CLK edge or PD's, READY's rises ready_late edges late, and VOUT settling with tau to
    each sample's level plus offset, with errors {sample: volts} on single holds and first_hold_error on the first
    hold after UG falls (the unity-gain switch's charge, as in the transistors)."""
    edges = [FIRST_EDGE + index * HALF for index in range(len(codes))]
    end = edges[-1] + HALF - 0.5e-9
    pd_edges = sorted(pd_edges)
    initial = (not run_start, run_start, not run_start)

    def pd_level(at):
        return (sum(1 for edge in pd_edges if edge <= at) % 2 == 1) != pd_start

    states = sequencer(edges, pd_level, run_start)

    def state(at):
        """(UG, READY, CLAMP) at time at, PD acting at once."""
        if pd_level(at):
            return (True, False, True)
        index = sum(1 for edge in edges if edge <= at) - 1
        return states[index] if index >= 0 else initial

    ug_edges, ready_edges, before = [], [], initial
    for at in sorted(edges + pd_edges):
        after = state(at)
        if after[0] != before[0]:
            ug_edges.append(at + LOGIC_DELAY)
        if after[1] != before[1]:
            ready_edges.append(at + LOGIC_DELAY + (ready_late * HALF if after[1] else 0.0))
        before = after
    errors = errors or {}

    def target(index, at):
        """The level VOUT heads for in sample index at time at."""
        ug, ready, clamp = state(at)
        if clamp:
            return 0.4
        if ug:
            return 0.8 + offset
        first = index > 0 and not states[index][0] and states[index - 1][0]
        return level(codes[index - 1] if index else codes[0]) + offset + errors.get(index, 0.0) + (first_hold_error if first else 0.0)

    rows, index = [], -1
    value = 0.4 if pd_start else level(codes[0]) + offset
    for step in range(int(end / STEP) + 1):
        at = step * STEP
        while index + 1 < len(edges) and at >= edges[index + 1]:
            index += 1
        if index >= 0:
            goal = target(index, at)
            value = goal + (value - goal) * math.exp(-STEP / tau)
        slot = max(index, 0)
        code = codes[slot] if at >= edges[slot] + 1e-9 else codes[max(slot - 1, 0)]
        row = [at, ramp(at, edges, False), value, ramp(at, ug_edges, initial[0]), ramp(at, ready_edges, initial[1])]
        row += [VDD if code >> bit & 1 else 0.0 for bit in range(8)]
        row += [0.8, 0.4, ramp(at, pd_edges, pd_start)]
        rows.append(row)
    return rows


HEADER = ["time", "v(clk)", "v(vout)", "v(xdut.ug)", "v(ready)"] + [f"v(d{bit})" for bit in range(8)] + ["v(vrefh)", "v(vrefl)", "v(pd)"]


def write_wave(folder, rows):
    text = " " + " ".join(f"{name:<17}" for name in HEADER) + "\n"
    text += "\n".join(" " + " ".join(f"{value: .10e}" for value in row) for row in rows) + "\n"
    (folder / "chain.txt").write_text(text)
    return measure.read_wrdata(folder / "chain.txt")


# a wake: PD released mid-phase, UG falls on the 13th rising edge after the synchroniser, READY one period later,
# PD asserted again 5 ns into a hold
WAKE_CODES = [48] * 36 + [200, 17, 255, 0, 128, 129, 77, 91]
WAKE_PD = (102e-9, 1010e-9)


def wake_case(folder, **changes):
    return write_wave(folder, synthetic(WAKE_CODES, pd_edges=WAKE_PD, pd_start=True, **changes))


def test_wake_agrees(tmp_path):
    wave = wake_case(tmp_path, offset=2.5e-3)
    figures, faults = cosim.cosim(tmp_path, wave, VDD)
    assert faults == []
    assert figures["cosim_disagree"] == 0
    # the two holds between UG falling (805.1 ns) and READY rising are no code in the model, and the next six are
    # compared
    assert figures["cosim_unclaimed"] == 2
    assert figures["cosim_codes"] == 6
    assert figures["cosim_ready_edges"] == 2
    assert figures["cosim_offset_lsb"] == pytest.approx(2.5e-3 / (0.4 / 256), abs=0.1)
    assert figures["cosim_branch_lsb"] == pytest.approx(0.0, abs=0.1)
    assert figures["cosim_gain"] == pytest.approx(1.0, abs=0.01)
    assert (tmp_path / "cosim_tb.sv").is_file() and (tmp_path / "cosim_model.txt").is_file()


def test_run_state_start_agrees(tmp_path):
    codes = [128, 128, 165, 74, 149, 42, 84, 169, 83, 167, 78, 157, 59, 119, 238, 221]
    wave = write_wave(tmp_path, synthetic(codes, run_start=True, offset=-0.7e-3))
    figures, faults = cosim.cosim(tmp_path, wave, VDD)
    assert faults == []
    assert figures["cosim_codes"] == len(codes) - 2
    assert figures["cosim_unclaimed"] == 0
    assert figures["cosim_ready_edges"] == 0


def test_one_code_one_lsb_off_counts_one(tmp_path):
    # sample 38 holds code 17, taken at edge 38, one LSB high in the transistors
    wave = wake_case(tmp_path, errors={38: 0.4 / 256})
    figures, faults = cosim.cosim(tmp_path, wave, VDD)
    assert figures["cosim_disagree"] == 1
    assert "reads as code 18" in faults[0] and "code 17 in the model" in faults[0]


def test_ready_one_edge_late_counts_one(tmp_path):
    wave = wake_case(tmp_path, ready_late=1)
    figures, faults = cosim.cosim(tmp_path, wave, VDD)
    assert figures["cosim_disagree"] == 1
    assert "READY" in faults[0]


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "cosim_garbled.txt", tmp_path / "chain.txt")
    with pytest.raises(measure.MeasureError):
        cosim.cosim(tmp_path, measure.read_wrdata(tmp_path / "chain.txt"), VDD)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "cosim.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "cosim_disagree" not in done.stdout


def test_missing_d_column_fails(tmp_path):
    wave = wake_case(tmp_path)
    del wave["d3"]
    with pytest.raises(measure.MeasureError, match="d3"):
        cosim.cosim(tmp_path, wave, VDD)


def test_nothing_compared_fails(tmp_path):
    # PD high all through: no hold and no READY edge
    wave = write_wave(tmp_path, synthetic([48] * 12, pd_start=True))
    with pytest.raises(measure.MeasureError, match="compared no"):
        cosim.cosim(tmp_path, wave, VDD)


def test_icarus_failure_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module bonhold(input logic D0; endmodule\n")
    monkeypatch.setattr(cosim, "MODEL", broken)
    wave = wake_case(tmp_path)
    with pytest.raises(measure.MeasureError, match="iverilog failed"):
        cosim.cosim(tmp_path, wave, VDD)


def test_measure_seq_prints_the_figures(tmp_path):
    codes = [128, 128, 0, 255, 48, 112, 200, 3, 77, 128]
    write_wave(tmp_path, synthetic(codes, run_start=True))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "seq"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert "held_err_mv" in figures
    assert figures["cosim_disagree"] == "0"
    assert int(figures["cosim_codes"]) == len(codes) - 2


def test_branch_offset_reads_no_code_off(tmp_path):
    # one branch 0.9 mV (0.58 LSB) above the other, as the buffer's 20 MHz term at ff_hot
    errors = {index: 0.9e-3 for index in range(1, len(WAKE_CODES), 2)}
    wave = wake_case(tmp_path, offset=1.0e-3, errors=errors)
    figures, faults = cosim.cosim(tmp_path, wave, VDD)
    assert faults == []
    assert abs(figures["cosim_branch_lsb"]) == pytest.approx(0.9e-3 / (0.4 / 256), abs=0.1)
