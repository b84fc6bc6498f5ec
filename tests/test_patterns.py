import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import write_patterns  # noqa: E402


def test_committed_patterns_are_the_generator_output(tmp_path, monkeypatch):
    step = [128, 128] + write_patterns.STEP_CODES * 2 + [128, 128]
    text = write_patterns.deck(step, 0.1e-9, 5e-9, 2 + len(write_patterns.STEP_CODES))
    assert (ROOT / "benches/patterns/chain_step.spice").read_text() == text
    from_pd = write_patterns.deck(step, 0.1e-9, 5e-9, 2 + len(write_patterns.STEP_CODES), write_patterns.FROM_PD_DELAY)
    assert (ROOT / "benches/patterns/chain_from_pd.spice").read_text() == from_pd
    sequence = [128, 128] + write_patterns.lfsr_codes(32) + [128, 128]
    assert (ROOT / "benches/patterns/chain_seq.spice").read_text() == write_patterns.deck(sequence, 1e-9, 1e-9, len(sequence))


def test_launch_delays_swap_halfway():
    changes = write_patterns.launches([1, 2, 3, 4], 0.1e-9, 5e-9, 2)
    edges = [5.1e-9 + slot * 25e-9 for slot in range(4)]
    delays = [round((at - edge) * 1e9, 3) for (at, _), edge in zip(changes, edges)]
    assert delays == [0.1, 5.0, 5.0, 0.1]


def test_step_pattern_steps_both_ways_in_both_branches():
    codes = write_patterns.STEP_CODES
    steps = {(slot % 2, codes[slot] > codes[slot - 1]) for slot in range(1, len(codes)) if abs(codes[slot] - codes[slot - 1]) == 255}
    assert steps == {(0, True), (0, False), (1, True), (1, False)}
    middle = {(slot % 2, codes[slot] > codes[slot - 1]) for slot in range(1, len(codes)) if abs(codes[slot] - codes[slot - 1]) == 64}
    assert middle == {(0, True), (0, False), (1, True), (1, False)}


def test_lfsr_is_fixed_and_spans_the_range():
    codes = write_patterns.lfsr_codes(32)
    assert codes[:3] == [0xA5, 0x4A, 0x95]
    assert len(set(codes)) == 32
    assert min(codes) < 64 and max(codes) > 192


def test_step_pattern_has_same_code_pairs_in_both_branches():
    codes = write_patterns.STEP_CODES
    pairs = {(slot % 2, codes[slot]) for slot in range(1, len(codes)) if codes[slot] == codes[slot - 1]}
    assert pairs == {(parity, code) for parity in (0, 1) for code in (0, 255, 48, 112)}
    assert len(codes) % 2 == 0


def test_from_pd_pattern_is_the_step_pattern_whole_periods_late():
    step = [128, 128] + write_patterns.STEP_CODES * 2 + [128, 128]
    swap = 2 + len(write_patterns.STEP_CODES)
    early = write_patterns.launches(step, 0.1e-9, 5e-9, swap)
    late = write_patterns.launches(step, 0.1e-9, 5e-9, swap, write_patterns.FROM_PD_DELAY)
    periods = write_patterns.FROM_PD_DELAY / (2 * write_patterns.SLOT)
    assert periods == round(periods)
    assert [code for _, code in late] == [code for _, code in early]
    assert all(abs(b - a - write_patterns.FROM_PD_DELAY) < 1e-15 for (a, _), (b, _) in zip(early, late))
