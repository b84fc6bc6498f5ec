import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import sdh  # noqa: E402

FS = 40e6
C = 0.4e-12
CX = 0.1e-12


def matched(cp1=20e-15, cp3=5e-15, c_b=C):
    caps = {}
    for first, second, value in (("xa", "la", C), ("xb", "lb", c_b), ("inn", sdh.FIXED, CX + cp1),
                                 ("xa", sdh.FIXED, cp3), ("xb", sdh.FIXED, cp3)):
        caps[(first, second)] = caps[(second, first)] = value
    return caps


def ota(gain=None, offset=0.0):
    """error(y) = V(INP) - V(INN) of an OTA of the given gain (None: infinite) and input offset."""
    return lambda y: (0.0 if gain is None else y / gain) - offset


def sine(frequency, count, amplitude=0.1):
    return [amplitude * math.sin(2 * math.pi * frequency * n / FS) for n in range(count)]


def test_infinite_gain_delays_one_sample():
    buffer = sdh.Buffer(matched(), ota())
    frequency = FS * 3 / 64
    levels = sine(frequency, 65)
    held = [y for branch, y, i in sdh.run(buffer, levels)]
    assert held == pytest.approx(levels[:-1], abs=1e-12)
    # output n holds input n - 1: over outputs 1 to 64 against inputs 1 to 64
    ratio = sdh.sampled_component(held, frequency) / sdh.sampled_component(levels[1:], frequency)
    assert abs(ratio) == pytest.approx(1.0, abs=1e-9)
    assert cmath.phase(ratio) == pytest.approx(-2 * math.pi * frequency / FS, abs=1e-9)


def test_hold_adds_sinc_and_half_a_sample():
    for ratio in (0.05, 0.25, 0.5):
        response = sdh.hold_response(ratio * FS)
        assert abs(response) == pytest.approx(math.sin(math.pi * ratio) / (math.pi * ratio), rel=1e-12)
        assert cmath.phase(response) == pytest.approx(-math.pi * ratio, abs=1e-12)
    assert abs(sdh.hold_response(FS / 2)) == pytest.approx(2 / math.pi, rel=1e-12)
    # against the held waveform's own Fourier integral over whole periods
    frequency = FS * 5 / 64
    values = sine(frequency, 64)
    direct = 0
    for n, value in enumerate(values):
        start, end = n / FS, (n + 1) / FS
        direct += value * (cmath.exp(-2j * math.pi * frequency * start) - cmath.exp(-2j * math.pi * frequency * end)) / (2j * math.pi * frequency)
    direct *= 2 / (len(values) / FS)
    assert sdh.held_component(values, frequency) == pytest.approx(direct, rel=1e-9)


def test_charge_equation_is_rijns_wallinga_equation_1():
    gain, offset, cp1, cp3, q = 800.0, 3e-3, 30e-15, 7e-15, 0.3e-15
    buffer = sdh.Buffer(matched(cp1=cp1, cp3=cp3), ota(gain, offset), {"A": lambda x: q, "B": lambda x: q})
    # with i = Vos - y/A, error(y) = y/A - Vos
    x, y_prev = -0.25, -0.1
    y, i = sdh.held_level(buffer, "A", x, -0.3, y_prev, offset - y_prev / gain)
    total_cp1 = CX + cp1
    expected = (C * x + total_cp1 * y_prev / gain + offset * (C + cp3) - q) / (C + (C + total_cp1 + cp3) / gain)
    assert y == pytest.approx(expected, abs=1e-12)
    assert i == pytest.approx(offset - y / gain, abs=1e-12)


def test_offset_with_matched_phases_gives_only_dc():
    buffer = sdh.Buffer(matched(), ota(1000.0, 2e-3))
    held = sdh.static_levels(buffer, 0.0)
    assert held["A"] == pytest.approx(held["B"], abs=1e-15)
    # a constant output: the INN terms of the previous and present hold cancel, Vos (C + Cp3) is left
    assert held["A"] == pytest.approx(2e-3 * (C + 5e-15) / (C + (C + 5e-15) / 1000), rel=1e-9)
    assert sdh.f20(held["A"], held["B"]) < 1e-12


def test_capacitor_mismatch_gives_a_20mhz_term_that_scales_with_it():
    def difference(mismatch):
        buffer = sdh.Buffer(matched(c_b=C * (1 + mismatch)), ota(1000.0, 2e-3),
                            {"A": lambda x: 0.4e-15, "B": lambda x: 0.4e-15})
        held = sdh.static_levels(buffer, -0.2)
        return held["A"] - held["B"]

    small, double, negative = difference(0.01), difference(0.02), difference(-0.01)
    assert abs(small) > 1e-6
    assert double / small == pytest.approx(2.0, rel=0.03)
    assert negative / small == pytest.approx(-1.0, rel=0.03)
    assert sdh.f20(small, 0.0) == pytest.approx(2 * abs(small) / math.pi, rel=1e-12)
    assert abs(difference(0.0)) < 1e-15


def test_end_point_inl_of_a_bowed_transfer():
    values = [code + 0.5 * math.sin(math.pi * code / 255) for code in range(256)]
    assert sdh.end_point_inl(values) == pytest.approx(0.5, rel=1e-3)
    assert sdh.end_point_inl(list(range(256))) == pytest.approx(0.0, abs=1e-12)


def test_garbled_simulator_output_fails(tmp_path):
    garbled = tmp_path / "ladder.txt"
    garbled.write_text(" v-sweep v(vlad)\n 0 0.4\n 1 0.40x\n 2 0.41\n")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_plain(garbled)
    garbled.write_text(" v-sweep v(vlad)\n 0 0.4\n 1\n 2 0.41\n")
    with pytest.raises(blocks.BlockError, match="values for"):
        blocks.read_plain(garbled)
    garbled.write_text(" v-sweep v(vlad)\n 0 0.4\n 1 nan\n 2 0.41\n")
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.read_plain(garbled)
    short = tmp_path / "short"
    short.mkdir()
    header = " v-sweep v(vlad) " + " ".join(f"v(s{bit})" for bit in range(8)) + "\n"

    def row(index, code):
        return f" {index} {0.4 + code / 640} " + " ".join("0" if code >> bit & 1 else "1.2" for bit in range(8)) + "\n"

    (short / "ladder.txt").write_text(header + "".join(row(code, code) for code in range(255)))
    with pytest.raises(blocks.BlockError, match="256"):
        blocks.ladder_levels(short, 1.2)
    (short / "ladder.txt").write_text(header + "".join(row(code, code % 255) for code in range(256)))
    with pytest.raises(blocks.BlockError, match="255 different codes"):
        blocks.ladder_levels(short, 1.2)
    (short / "ladder.txt").write_text(header + "".join(row(code, code ^ code >> 1) for code in range(256)))
    levels = blocks.ladder_levels(short, 1.2)
    assert levels == pytest.approx([0.4 + code / 640 for code in range(256)])


def test_missing_simulator_output_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.ladder_levels(tmp_path, 1.2)
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.ota_error(tmp_path)
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.ota_noise(tmp_path)


def test_ota_sweep_must_cover_the_range(tmp_path):
    (tmp_path / "ota.txt").write_text(" v-sweep v(inp) v(inn) v(out)\n"
                                      + "".join(f" {n} {0.8 + n * 1e-6} 0.8 {0.5 + n * 0.001}\n" for n in range(100)))
    with pytest.raises(blocks.BlockError, match="not 0.4 to 0.8 V"):
        blocks.ota_error(tmp_path)


def test_capacitances_read_from_a_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sdh_network VLAD VCM INN VOUT VREFL PD\n"
                       "XCA1 xa la cap_cmim w=10u l=10u\n"
                       "XCB1 xb lb cap_cmim w=10u l=10u\n"
                       "Cw0 INN VOUT 0.3f\n"
                       "Cw1 xa VDD 2f\n"
                       "Cw2 xa lb 0.1f\n"
                       ".ends sdh_network\n"
                       ".subckt ota INP INN OUT IBIAS PD VDD VSS\n"
                       "Cw0 INN OUT 0.01f\n"
                       "Cw1 INN INP 1f\n"
                       ".ends ota\n")
    top = tmp_path / "top.spice"
    top.write_text("xwinn INN VSS cparasitic c=3f\n")
    caps = blocks.capacitances(netlist, top, "typ")
    unit = 1.5e-15 * 100 + 40e-18 * 40
    assert caps[("xa", "la")] == pytest.approx(unit, rel=1e-9)
    assert caps[("inn", "vout")] == pytest.approx(0.31e-15, rel=1e-9)
    assert caps[("vout", "inn")] == caps[("inn", "vout")]
    assert caps[("xa", "lb")] == pytest.approx(0.1e-15, rel=1e-9)
    assert caps[("xa", sdh.FIXED)] == pytest.approx(2e-15, rel=1e-9)
    assert caps[("inn", sdh.FIXED)] == pytest.approx(4e-15, rel=1e-9)


def test_routes_known_answer():
    assert blocks.read_routes(ROOT / "tests/cases/r2r_dac_routes.txt") == (0.21, 0.185)


def test_missing_routes_fail(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_routes(tmp_path / "r2r_dac_routes.txt")


def test_garbled_routes_fail(tmp_path):
    with pytest.raises(blocks.BlockError, match=r"r2r_dac_routes_garbled.txt:2: .* is not one of"):
        blocks.read_routes(ROOT / "tests/cases/r2r_dac_routes_garbled.txt")
    routes = tmp_path / "routes.txt"
    for text, message in (("vrefh_route_ohm = 0.2\nvrefh_route_ohm = 0.2\n", ":2: "),
                          ("vrefh_route_ohm = 0.2\nvrefl_route_ohm = 0.2x\n", ":2: "),
                          ("vrefh_route_ohm = 0.2\nvrefl_route_ohm = -0.2\n", "no resistance"),
                          ("vrefh_route_ohm = 0.2\nvrefl_route_ohm = nan\n", "no resistance"),
                          ("vrefh_route_ohm = 0.2\n", "and holds 1"),
                          ("vrefh_route_ohm = 0.2\nvrefl_route_ohm = 0.2\n\n", ":3: "),
                          ("", "and holds 0")):
        routes.write_text(text)
        with pytest.raises(blocks.BlockError, match=message):
            blocks.read_routes(routes)


def test_ladder_cells_follow_the_schematic(tmp_path):
    text = blocks.ladder_cells()
    assert text.lower().count(".subckt") == 2 and text.lower().count(".ends") == 2
    assert "XR7B M7 VLAD VSS rppd w=3u l=34.5u b=0" in text
    # a slip in the schematic's ladder reaches the model
    schematic = tmp_path / "r2r_dac.spice"
    schematic.write_text((ROOT / "cells/r2r_dac.spice").read_text().replace("XR7B M7 VLAD VSS rppd w=3u l=34.5u", "XR7B M7 VLAD VSS rppd w=3u l=37.5u"))
    assert "l=37.5u" in blocks.ladder_cells(schematic)
    schematic.write_text(".subckt r2r_dac_leg in out vrefh vrefl vss\n.ends r2r_dac_leg\n")
    with pytest.raises(blocks.BlockError, match="no subcircuit r2r_dac_ladder"):
        blocks.ladder_cells(schematic)
