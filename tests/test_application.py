import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import application  # noqa: E402
import datasheet  # noqa: E402
import measure  # noqa: E402
import plot_timing  # noqa: E402
import reference_sweep  # noqa: E402

VDD = 1.2
RAMP = 0.2e-9


# synthetic records

def ramp_level(at, changes, ramp=RAMP):
    """Level at time at of a signal that moves linearly over ramp from each (start, level) change."""
    level = changes[0][1]
    for start, target in changes[1:]:
        if at >= start + ramp:
            level = target
        elif at > start:
            level = level + (target - level) * (at - start) / ramp
            break
        else:
            break
    return level


def code_changes(launches):
    """Per bit, the (start, level) changes of D for [(time, code)]."""
    return {bit: [(start, VDD * (code >> bit & 1)) for start, code in launches] for bit in range(8)}


def record(times, clk, launches, vout, extra=None):
    bits = code_changes(launches)
    wave = {"time": times, "clk": [ramp_level(at, clk) for at in times], "vout": [vout(at) for at in times],
            "ug": [0.0] * len(times), "ready": [VDD] * len(times), "vrefh": [0.8] * len(times),
            "vrefl": [0.4] * len(times), "pd": [0.0] * len(times)}
    for bit in range(8):
        wave[f"d{bit}"] = [ramp_level(at, bits[bit]) for at in times]
    for name, function in (extra or {}).items():
        wave[name] = [function(at) for at in times]
    return wave


def grid(*spans):
    points = set()
    for start, end, step in spans:
        count = round((end - start) / step)
        points.update(round(start + index * step, 15) for index in range(count + 1))
    return sorted(points)


def slow_clock_record(hold, slopes, end_early=0.0):
    """The stimulus of benches/slow_clock.sp: four edges at 20 MHz, then slow edges at 105 ns, 105 ns + hold and
    105 ns + 2 hold, codes 128, 2, 253, 2; VOUT glitches after each slow edge and then moves at the given slope
    (V/s) in each of the last two holds."""
    slow = 105e-9
    starts = [5e-9, 30e-9, 55e-9, 80e-9, slow, slow + hold, slow + 2 * hold]
    clk = [(0.0, 0.0)] + [(start, VDD * (index % 2 == 0)) for index, start in enumerate(starts)]
    launches = [(0.0, 128), (slow + 0.1e-9, 2), (slow + hold + 0.1e-9, 253), (slow + 2 * hold + 0.1e-9, 2)]
    edges = [start + RAMP / 2 for start in starts]
    levels = {edges[5]: (0.403, slopes[0]), edges[6]: (0.795, slopes[1])}

    def vout(at):
        for edge, (level, slope) in levels.items():
            if edge <= at < edge + hold:
                glitch = 0.02 if at < edge + 5e-9 else 0.0
                return level + glitch + slope * (at - edge)
        return 0.6

    end = slow + 3 * hold - end_early
    corners = [start + offset for start in starts + [launch for launch, code in launches]
               for offset in (0.0, RAMP / 2, RAMP)]
    times = sorted(set(grid((0.0, 120e-9, 0.05e-9), (120e-9, end, 0.5e-9)) + [round(at, 15) for at in corners]))
    return record([at for at in times if at <= end], clk, launches, vout), edges


# 3: drift of the held level

@pytest.mark.parametrize("slopes", [(2e3, -5e3), (-5e3, 2e3)])
def test_drift_of_both_holds(slopes):
    hold = 200e-9
    wave, edges = slow_clock_record(hold, slopes)
    figures = application.drift_figures(wave, VDD)
    window = hold - 12e-9 - 0.5e-9
    assert figures["hold_ns"] == pytest.approx(200, abs=1e-6)
    assert (figures["code_low"], figures["code_high"]) == (2, 253)
    assert figures["drift_low_mv"] == pytest.approx(abs(slopes[0]) * window * 1e3, rel=1e-6)
    assert figures["drift_high_mv"] == pytest.approx(abs(slopes[1]) * window * 1e3, rel=1e-6)
    assert figures["end_low_mv"] == pytest.approx(slopes[0] * window * 1e3, rel=1e-6)
    assert figures["drift_mv"] == pytest.approx(5e3 * window * 1e3, rel=1e-6)
    assert figures["drift_lsb"] == pytest.approx(figures["drift_mv"] / 1.5625, rel=1e-9)
    # the glitch before 12 ns is no drift, and the level is taken at 12 ns
    assert figures["level_low_v"] == pytest.approx(0.403 + slopes[0] * 12e-9, abs=1e-9)
    assert figures["level_err_low_mv"] == pytest.approx((0.403 + slopes[0] * 12e-9 - (0.4 + 2 * 0.4 / 256)) * 1e3, abs=1e-6)


def test_drift_needs_the_run_to_end_at_the_next_edge():
    wave, edges = slow_clock_record(200e-9, (1e3, 1e3), end_early=20e-9)
    with pytest.raises(measure.MeasureError, match="not at the edge after the last hold"):
        application.drift_figures(wave, VDD)


def test_drift_needs_codes_near_both_ends():
    wave, edges = slow_clock_record(200e-9, (1e3, 1e3))
    for bit in range(8):
        wave[f"d{bit}"] = [VDD * (2 >> bit & 1)] * len(wave["time"])
    with pytest.raises(measure.MeasureError, match="both holds hold code 2"):
        application.drift_figures(wave, VDD)


def test_drift_needs_the_run_state():
    wave, edges = slow_clock_record(200e-9, (1e3, 1e3))
    wave["ready"] = [0.0] * len(wave["time"])
    with pytest.raises(measure.MeasureError, match="READY"):
        application.drift_figures(wave, VDD)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "chain.txt").write_text("time v(clk) v(vout)\n0 0 0.6\n1e-9 0 nan\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_wrdata(tmp_path / "chain.txt")


# 2: charge of a sample

def charge_record(currents, charges):
    """20 MHz CLK from 5 ns; in the sample from edge k the source delivers currents[k] and, in the first 2 ns,
    a triangle of charge charges[k]."""
    period = 25e-9
    starts = [5e-9 + index * period for index in range(len(currents) + 1)]
    edges = [start + RAMP / 2 for start in starts]
    clk = [(0.0, 0.0)] + [(start, VDD * (index % 2 == 0)) for index, start in enumerate(starts)]

    def delivered(at):
        index = max((number for number, edge in enumerate(edges) if edge < at), default=None)
        if index is None or index >= len(currents):
            return currents[0] if index is None else currents[-1]
        since = at - edges[index]
        triangle = 2 * charges[index] / 2e-9 * (1 - abs(since - 1e-9) / 1e-9) if since < 2e-9 else 0.0
        return currents[index] + triangle

    times = grid((0.0, edges[-1] + 1e-9, 0.01e-9))
    extra = {"i(vrefh)": lambda at: -delivered(at), "i(vrefl)": lambda at: delivered(at) * 0.5,
             "i(vcm)": lambda at: -1e-6, "ibias": lambda at: 0.65}
    return record(times, clk, [(0.0, 0)], lambda at: 0.6, extra), edges


@pytest.mark.parametrize("charges", [[0, 0, 0, 40e-15, 160e-15, 80e-15, -120e-15, 10e-15],
                                     [0, 0, 0, 10e-15, -120e-15, 80e-15, 160e-15, 40e-15]])
def test_charge_of_each_sample(charges):
    currents = [100e-6, 100e-6, 100e-6, 120e-6, 80e-6, 150e-6, 60e-6, 90e-6]
    wave, edges = charge_record(currents, charges)
    samples = application.sample_charges(wave, VDD, "vrefh")
    assert len(samples) == len(currents) - measure.FIRST_SLOT
    for (charge, settled, extra), current, added in zip(samples, currents[measure.FIRST_SLOT:], charges[measure.FIRST_SLOT:]):
        # the current steps within the first 0.01 ns of the record's grid
        assert settled == pytest.approx(current, rel=1e-9)
        assert extra == pytest.approx(added, abs=0.5e-15)
        assert charge == pytest.approx(current * 25e-9 + added, abs=0.5e-15)
    figures = application.charge_figures(wave, VDD)
    assert figures["vrefh_transient_fc"] == pytest.approx(160, abs=0.5)
    assert figures["vrefh_decoupling_nf"] == pytest.approx(160e-15 / (0.25 * 0.4 / 256) * 1e9, rel=0.005)
    assert figures["vrefh_current_min_ua"] == pytest.approx(60, rel=1e-6)
    assert figures["vrefh_current_max_ua"] == pytest.approx(150, rel=1e-6)
    # VREFL sinks half of it: its source delivers a negative current
    assert figures["vrefl_current_max_ua"] == pytest.approx(-30, rel=1e-6)
    assert figures["vcm_current_min_ua"] == pytest.approx(1, rel=1e-6)
    assert figures["ibias_pin_min_v"] == figures["ibias_pin_max_v"] == pytest.approx(0.65)


def test_charge_needs_the_currents():
    wave, edges = charge_record([100e-6] * 6, [0] * 6)
    del wave["i(vcm)"]
    with pytest.raises(measure.MeasureError, match="no column i\\(vcm\\)"):
        application.charge_figures(wave, VDD)


def test_cells_of_a_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench slow_clock\n* clkgen, extracted by the project\n* clkgen\n"
                                          ".subckt clkgen A\n.ends\n* ota, extracted by Magic\n* seq\n.subckt seq B\n.ends\n")
    assert application.cells_of(tmp_path) == "clkgen, ota extracted; seq from the schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench p\n")
    with pytest.raises(application.ApplicationError, match="names no cell"):
        application.cells_of(tmp_path)
    with pytest.raises(application.ApplicationError, match="is missing"):
        application.cells_of(tmp_path / "other")


# 1: INL against the source resistance

def test_sweep_deck_runs_every_resistance_on_the_ladder_deck():
    deck = reference_sweep.sweep_deck(ROOT / "model/ladder.sp")
    count = len(reference_sweep.SOURCES) * len(reference_sweep.SWEEPS)
    assert deck.count("dc vstep 0 255 1") == count
    assert "alter rrefh = 50\nalter rrefl = 50\n" in deck
    assert "alter rrefh = 1e-06\nalter rrefl = 20\n" in deck
    assert "wrdata ladder_vrefh_r5.txt" in deck
    # the circuit is the ladder deck's own, up to its control section
    assert deck.startswith((ROOT / "model/ladder.sp").read_text().partition("\n.control")[0])


def test_sweep_deck_needs_the_source_resistors(tmp_path):
    text = (ROOT / "model/ladder.sp").read_text().replace("rrefl vrefl_src", "rlow vrefl_src")
    (tmp_path / "ladder.sp").write_text(text)
    with pytest.raises(reference_sweep.blocks.BlockError, match="no source resistor rrefl"):
        reference_sweep.sweep_deck(tmp_path / "ladder.sp")


def test_limit_by_interpolation():
    points = {0: 0.1, 2: 0.2, 5: 0.5, 10: 1.0}
    assert application.limit_ohm(points, 0.75) == pytest.approx(7.5)
    assert application.limit_ohm(points, 0.2) == pytest.approx(2.0)
    assert application.limit_ohm(points, 2.0) is None
    assert application.limit_ohm({0: 0.9, 1: 1.0}, 0.75) == 0.0


def test_worst_over_runs_in_either_order():
    rows = [("tt", "both", {0: 0.1, 10: 0.5}), ("tt sample 3", "both", {0: 0.3, 10: 0.9}),
            ("ff_hot", "both", {0: 0.2, 10: 0.4})]
    rows += [(where, sweep, points) for where, _, points in rows for sweep in ("vrefh", "vrefl")]
    for order in (rows, list(reversed(rows))):
        summary = application.inl_summary(order)["both"]
        assert summary["worst"] == {0: 0.3, 10: 0.9}
        assert summary["at"][10] == "tt sample 3"
        assert summary["limit_ohm"] == pytest.approx(0 + 10 * (0.75 - 0.3) / 0.6)
        assert summary["stated_ohm"] == 0


def test_stated_resistance_stops_at_the_first_miss():
    assert application.passing_ohm({0: 0.5, 1: 0.7, 2: 0.4, 5: 0.9}, 0.6) == 0
    assert application.passing_ohm({0: 0.7, 1: 0.5}, 0.6) is None
    assert application.passing_ohm({0: 0.1, 1: 0.2, 5: 0.6, 10: 0.61}, 0.6) == 5


def test_any_split_takes_the_worst_sweep():
    rows = [("tt", "both", {0: 0.2, 5: 0.3, 10: 0.5}), ("tt", "vrefh", {0: 0.2, 5: 0.55, 10: 0.7}),
            ("tt", "vrefl", {0: 0.2, 5: 0.25, 10: 0.58})]
    for order in (rows, list(reversed(rows))):
        summary = application.inl_summary(order)
        assert summary["any"]["worst"] == {0: 0.2, 5: 0.55, 10: 0.7}
        assert (summary["both"]["stated_ohm"], summary["any"]["stated_ohm"]) == (10, 5)
        assert summary["vrefh"]["limit_ohm"] is None


def test_reference_charge_deck_is_chain_step_with_its_currents():
    def circuit(path):
        lines = path.read_text().partition("\n.control")[0].splitlines()[1:]
        return [line.replace("../benches/", "").replace("../cells/", "CELLS/").replace("../build/", "BUILD/")
                for line in lines if line.strip()]

    assert circuit(ROOT / "model/reference_charge.sp") == [
        line.replace("../cells/", "CELLS/").replace("../build/", "BUILD/") for line in circuit(ROOT / "benches/chain_step.sp")]
    control = (ROOT / "model/reference_charge.sp").read_text().partition("\n.control")[2]
    assert "i(vrefh) i(vrefl) i(vcm) v(ibias)" in control.split("wrdata")[1]


def test_inl_results_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(application, "commit", lambda: "abc1234")
    run = tmp_path / "run"
    for where, offset in (("tt", 0.0), ("tt_sample_1", 0.1)):
        (run / "spec/inl_rref" / where).mkdir(parents=True)
        lines = [f"{reference_sweep.figure_name(sweep, ohm)} = {0.1 + offset + 0.01 * ohm}"
                 for sweep in reference_sweep.SWEEPS for ohm in reference_sweep.SOURCES]
        (run / "spec/inl_rref" / where / "command.log").write_text("same_draw_uv = 0\n" + "\n".join(lines) + "\n")
        (run / "spec/inl_rref" / where / "cells.spice").write_text("* ota, extracted by the project\n* ota\n")
    application.write_inl(run, tmp_path / "inl.csv", tmp_path / "inl.png")
    comments, rows = application.read_inl(tmp_path / "inl.csv")
    assert comments[0].startswith("generated by scripts/application.py inl-rref")
    assert comments[2] == "cells: ota extracted"
    assert "commit abc1234" in comments[3]
    assert ("tt sample 1", "vrefl", {ohm: pytest.approx(0.2 + 0.01 * ohm) for ohm in reference_sweep.SOURCES}) in rows
    assert (tmp_path / "inl.png").stat().st_size < 100_000


def test_garbled_inl_results_fail(tmp_path):
    text = (CASES / "application_inl_rref.csv").read_text().replace("0.1899", "none", 1)
    (tmp_path / "inl.csv").write_text(text)
    with pytest.raises(application.ApplicationError, match="not a number"):
        application.read_inl(tmp_path / "inl.csv")
    with pytest.raises(application.ApplicationError, match="missing"):
        application.read_inl(tmp_path / "other.csv")


def test_results_file_must_say_what_wrote_it(tmp_path):
    (tmp_path / "figures.csv").write_text("where,figure,value\ntt,drift_lsb,0.2\n")
    with pytest.raises(application.ApplicationError, match="does not say"):
        application.read_figures(tmp_path / "figures.csv")


# 3: lowest rate

def test_lowest_rate_in_either_order():
    found = [(20.0, "ff_hot", {"drift_lsb": 0.2}), (5.0, "ff_hot", {"drift_lsb": 0.3}),
             (1.0, "ff_hot", {"drift_lsb": 0.7}), (0.25, "ff_hot", {"drift_lsb": 0.4})]
    assert application.lowest_rate(found) == 5.0
    assert application.lowest_rate(list(reversed(found))) == 5.0
    assert application.lowest_rate([(20.0, "ff_hot", {"drift_lsb": 0.6})]) is None


def test_crossing_rate_in_either_order():
    found = [(20.0, "ff_hot", {"drift_lsb": 0.2, "hold_ns": 25}), (10.0, "ff_hot", {"drift_lsb": 0.3, "hold_ns": 50}),
             (5.0, "ff_hot", {"drift_lsb": 0.7, "hold_ns": 100}), (1.0, "ff_hot", {"drift_lsb": 2.0, "hold_ns": 500})]
    for order in (found, list(reversed(found))):
        rate, hold = application.crossing_rate(order)
        assert hold == pytest.approx(50 + 0.2 / 0.4 * 50)
        assert rate == pytest.approx(1e3 / 150)
    assert application.crossing_rate(found[:2]) is None


def test_fixed_drops_the_sign_of_zero():
    assert [application.fixed(value, 1) for value in (-0.03, 0.04, -1.26, 75.21)] == ["0.0", "0.0", "-1.3", "75.2"]


# 4: timing

def test_ready_after_each_wake():
    times = grid((0.0, 2e-6, 0.1e-9))
    pd = [(0.0, VDD), (102e-9, 0.0), (1010e-9, VDD), (1302e-9, 0.0)]
    ready = [(0.0, 0.0), (855e-9, VDD), (1012e-9, 0.0), (2050e-9 - 100e-9, VDD)]
    wave = {"time": times, "pd": [ramp_level(at, pd) for at in times], "ready": [ramp_level(at, ready) for at in times]}
    wakes = plot_timing.wake_times(wave, VDD)
    assert [(round(release * 1e9, 1), round(rise * 1e9, 1)) for release, rise in wakes] == [(102.1, 855.1), (1302.1, 1950.1)]


def test_ready_that_never_rises_fails():
    times = grid((0.0, 1e-6, 0.1e-9))
    wave = {"time": times, "pd": [ramp_level(at, [(0.0, VDD), (102e-9, 0.0)]) for at in times], "ready": [0.0] * len(times)}
    with pytest.raises(measure.MeasureError, match="READY never rose"):
        plot_timing.wake_times(wave, VDD)


# 5: pin map

def macro_gds(path, labels, extra_top=False):
    """A macro of 100 um by 60 um: a boundary on Metal1 and one pin shape with its label for each (name,
    layer, x0, y0, x1, y1)."""
    library = gdstk.Library()
    top = library.new_cell("bonhold")
    top.add(gdstk.rectangle((0, 0), (100, 60), layer=189, datatype=4))
    for name, layer, x0, y0, x1, y1 in labels:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=application.PIN_DATATYPE))
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=application.TEXT_TYPE))
    # a label on a net that is no port, and one in a child cell, are no pins
    top.add(gdstk.Label("INN", (50, 30), layer=8, texttype=application.TEXT_TYPE))
    child = library.new_cell("child")
    child.add(gdstk.Label("VOUT", (1, 1), layer=8, texttype=application.TEXT_TYPE))
    top.add(gdstk.Reference(child, (40, 40)))
    if extra_top:
        library.new_cell("stray").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.write_gds(str(path))


PINS = [("VOUT", 134, 90, 20, 100, 30), ("CLK", 10, 20, 0, 22, 2), ("VDD", 126, 0, 40, 6, 50),
        ("VDD", 126, 94, 40, 100, 50), ("VSS", 8, 40, 58, 44, 60)]


def test_pin_map(tmp_path):
    macro_gds(tmp_path / "bonhold.gds", PINS)
    boundary, pins = application.pin_map(tmp_path / "bonhold.gds", ["CLK", "VOUT", "VDD", "VSS"])
    assert boundary == pytest.approx((0, 0, 100, 60))
    assert pins == [("CLK", "bottom", "Metal2", 21, 1, 2, 2), ("VOUT", "right", "TopMetal2", 95, 25, 10, 10),
                    ("VDD", "left", "TopMetal1", 3, 45, 6, 10), ("VDD", "right", "TopMetal1", 97, 45, 6, 10),
                    ("VSS", "top", "Metal1", 42, 59, 4, 2)]


def test_pin_inside_the_macro(tmp_path):
    macro_gds(tmp_path / "bonhold.gds", [("PD", 8, 40, 20, 44, 24)])
    boundary, pins = application.pin_map(tmp_path / "bonhold.gds", ["PD"])
    assert pins == [("PD", "inside", "Metal1", 42, 22, 4, 4)]


def test_missing_pin_fails(tmp_path):
    macro_gds(tmp_path / "bonhold.gds", PINS)
    with pytest.raises(application.ApplicationError, match="labels no pin READY"):
        application.pin_map(tmp_path / "bonhold.gds", ["CLK", "READY", "VOUT"])


def test_pin_on_no_metal_fails(tmp_path):
    macro_gds(tmp_path / "bonhold.gds", [("CLK", 5, 20, 0, 22, 2)])
    with pytest.raises(application.ApplicationError, match="no metal"):
        application.pin_map(tmp_path / "bonhold.gds", ["CLK"])


def test_two_top_cells_fail(tmp_path):
    macro_gds(tmp_path / "bonhold.gds", PINS, extra_top=True)
    with pytest.raises(application.ApplicationError, match="2 top cells"):
        application.pin_map(tmp_path / "bonhold.gds", ["CLK"])


def test_pin_results_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(application, "commit", lambda: "abc1234")
    monkeypatch.setattr(application, "bonhold_ports", lambda: ["CLK", "VOUT", "VDD", "VSS"])
    macro_gds(tmp_path / "bonhold.gds", PINS)
    application.write_pins(tmp_path / "bonhold.gds", tmp_path / "pins.csv")
    comments, boundary, rows = application.read_pins(tmp_path / "pins.csv")
    assert boundary == (0, 0, 100, 60)
    assert [(row["pin"], row["edge"], row["x_um"]) for row in rows][:2] == [("CLK", "bottom", 21), ("VOUT", "right", 95)]


def test_ports_of_the_top_netlist():
    ports = application.bonhold_ports()
    assert ports[:8] == [f"D{bit}" for bit in range(8)] and "VOUT" in ports and "READY" in ports


# the section

@pytest.fixture
def doc(tmp_path):
    for name in application.FILES.values():
        if (CASES / name).is_file():
            shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_section_from_the_results_files(doc):
    text = application.section(doc)
    # VREFH alone passes 0.6 LSB up to 5 ohm, both together up to 10 ohm
    assert "   * - VREFH\n     - at most 5 ohm, or 10 ohm with the same on VREFL" in text
    assert "limit of 0.75 LSB at 13.77 ohm on both, 11.11 ohm on VREFH alone and 12.69 ohm on VREFL alone" in text
    # decoupling from the largest charge of the three corners, currents over all three
    assert "     - 38.0 to 190.0\n     - 1900 to 5200\n     - 150\n     - 0.38\n" in text
    assert "which sits at 0.58 to 0.68 V" in text
    assert "is 7.5 MHz. Interpolated linearly in the hold towards the next lower rate run, the worst drift reaches " \
           "0.5 LSB at a hold of 89 ns, 5.6 MHz." in text
    assert "READY rose 753.1 and 752.9 ns after PD was released" in text
    assert "build/layout/bonhold.gds, which is not built yet" in text
    assert "scripts/write_liberty.py" in text


def test_section_with_the_pin_map(doc):
    shutil.copy(CASES / "application_pins_drawn.csv", doc / application.FILES["pins"])
    text = application.section(doc)
    assert "The macro is 100 um wide and 60 um high" in text
    assert "   * - VOUT\n     - right\n     - TopMetal2" in text


def test_section_needs_every_results_file(doc):
    (doc / application.FILES["slow_clock"]).unlink()
    with pytest.raises(application.ApplicationError, match="application_slow_clock.csv is missing"):
        application.section(doc)


def test_datasheet_carries_the_section(doc):
    text = datasheet.application_section(doc)
    assert text.startswith("\nApplication\n-----------\n")
    assert "References and bias\n~~~~~~~~~~~~~~~~~~~" in text
    assert "doc/application.rst" in text


def test_document(doc):
    application.write_document(doc)
    text = (doc / "application.rst").read_text()
    assert text.startswith("Generated by scripts/application.py")
    assert "References and bias\n-------------------" in text
    assert "commit 7b3a7fa" in text
