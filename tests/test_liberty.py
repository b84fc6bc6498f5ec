import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import characterise  # noqa: E402
import write_liberty  # noqa: E402

KNOWN = CASES / "liberty_results.json"


def written(tmp_path, results=KNOWN, *extra):
    out = tmp_path / "views"
    code = write_liberty.main([str(results), "--out", str(out), *(extra or ("--area", "40000")),])
    return code, out


def group(text, pin, timing_type):
    """The timing group of PIN with TIMING_TYPE."""
    body = text[text.index(f"pin ({pin}) {{"):]
    start = body.index(f"timing_type : {timing_type};")
    end = body.index("\n      }\n", start)
    return body[start:end]


def values(block, kind):
    match = re.search(rf"{kind} \(\w+\) \{{\s*values \(\"([^\"]*)\"\);", block)
    return [float(word) for word in match[1].split(",")]


# ---- write_liberty ----

def test_known_results_give_known_tables(tmp_path):
    code, out = written(tmp_path)
    assert code == 0
    files = sorted(out.glob("*.lib"))
    assert [path.name for path in files] == ["bonhold_ss_1p08V_m20C_105C.lib"]
    text = files[0].read_text()
    assert "nom_voltage : 1.08;" in text and "nom_temperature : 105;" in text
    assert "area : 40000.0000;" in text
    for pin in [f"D{bit}" for bit in range(8)]:
        assert values(group(text, pin, "setup_rising"), "rise_constraint") == [19.5]
        assert values(group(text, pin, "setup_rising"), "fall_constraint") == [19.25]
        assert values(group(text, pin, "hold_rising"), "rise_constraint") == [-0.95]
        assert values(group(text, pin, "hold_rising"), "fall_constraint") == [-1.0]
        assert values(group(text, pin, "setup_falling"), "rise_constraint") == [19.75]
        assert values(group(text, pin, "setup_falling"), "fall_constraint") == [19.0]
        assert values(group(text, pin, "hold_falling"), "rise_constraint") == [-0.9]
        assert values(group(text, pin, "hold_falling"), "fall_constraint") == [-0.85]
    assert values(group(text, "PD", "recovery_rising"), "fall_constraint") == [0.125]
    ready = group(text, "READY", "rising_edge")
    assert 'related_pin : "CLK"' in text[text.index("pin (READY)"):]
    assert values(ready, "cell_rise") == [0.4, 0.8]
    assert values(ready, "rise_transition") == [0.1, 0.6]
    clear = group(text, "READY", "clear")
    assert values(clear, "cell_fall") == [0.3, 0.7]
    assert values(clear, "fall_transition") == [0.08, 0.5]
    assert 'index_1 ("0.005, 0.05");' in text


def test_pins_directions_and_capacitance(tmp_path):
    _, out = written(tmp_path)
    text = next(out.glob("*.lib")).read_text()

    def pin(name):
        body = text[text.index(f"pin ({name}) {{"):]
        return body[:body.index("\n    }\n")]

    for name in [*(f"D{bit}" for bit in range(8)), "CLK", "PD", "VREFH", "VREFL", "VCM", "IBIAS"]:
        assert "direction : input;" in pin(name)
    for name in ("READY", "VOUT"):
        assert "direction : output;" in pin(name)
    for name in ("VDD", "VSS"):
        assert f"pg_pin ({name})" in text
    assert "clock : true;" in pin("CLK")
    assert "clock" not in pin("D0")
    assert "capacitance : 0.02;" in pin("CLK") and "fall_capacitance : 0.015;" in pin("CLK")
    assert "capacitance : 0.0035;" in pin("D7") and "rise_capacitance : 0.003;" in pin("D7")
    assert "capacitance : 0.012;" in pin("PD")
    assert "capacitance" not in pin("VOUT")


def test_fast_library_is_named_by_its_corner(tmp_path):
    results = json.loads(KNOWN.read_text())
    results["libraries"]["ff"] = results["libraries"]["ss"]
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    code, out = written(tmp_path, path)
    assert code == 0
    text = (out / "bonhold_ff_1p32V_105C.lib").read_text()
    assert "nom_voltage : 1.32;" in text and "voltage_map (VDD, 1.32);" in text


def test_missing_results_fail(tmp_path, capsys):
    code, _ = written(tmp_path, tmp_path / "none.json")
    assert code == 1
    assert "no results file" in capsys.readouterr().err


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "",
    lambda text: text.replace('"hold_falling_fall": {"ns": -0.85', '"hold_falling_fall": {"ps": -0.85'),
    lambda text: text.replace('"setup_rising_rise": {"ns": 19.5', '"setup_rising_rise": {"ns": "19.5"'),
    lambda text: text.replace('"setup_rising_rise": {"ns": 19.5', '"setup_rising_rise": {"ns": NaN'),
    lambda text: text.replace('"recovery_fall": {"ns": 0.125', '"recovery_fall": {"ns": 125'),
    lambda text: text.replace('"CLK": {"rise": {"pf": 0.02}', '"CLK": {"rise": {"pf": -0.02}'),
    lambda text: text.replace('"50": {"ns": 0.6}', '"40": {"ns": 0.6}'),
    lambda text: text.replace('"D7": {', '"D8": {'),
])
def test_garbled_results_fail(tmp_path, garble):
    path = tmp_path / "results.json"
    path.write_text(garble(KNOWN.read_text()))
    code, out = written(tmp_path, path)
    assert code == 1
    assert not list(out.glob("*.lib")) if out.exists() else True


def test_area_from_the_gds(tmp_path):
    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library()
    top = library.new_cell("bonhold")
    top.add(gdstk.rectangle((0, 0), (10, 5)))
    block = library.new_cell("block")
    block.add(gdstk.rectangle((0, 0), (20, 30)))
    top.add(gdstk.Reference(block, (100, 20)))
    path = tmp_path / "bonhold.gds"
    library.write_gds(str(path))
    assert write_liberty.gds_area(path) == pytest.approx(120 * 50)
    code, out = written(tmp_path, KNOWN, "--gds", str(path), "--area", "1")
    assert code == 0
    assert "area : 6000.0000;" in next(out.glob("*.lib")).read_text()


def test_no_area_fails(tmp_path):
    code, _ = written(tmp_path, KNOWN, "--gds", str(tmp_path / "none.gds"))
    assert code == 1
    code, _ = written(tmp_path, KNOWN, "--area", "0")
    assert code == 1


@pytest.mark.skipif(not shutil.which("sta"), reason="OpenSTA is not installed")
def test_opensta_reads_the_view_and_counts_complaints(tmp_path):
    _, out = written(tmp_path)
    lib = next(out.glob("*.lib"))
    done = subprocess.run(["bash", str(ROOT / "scripts/read_liberty.sh"), str(lib)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip().endswith("liberty_warnings = 0")
    bad = tmp_path / "bad.lib"
    bad.write_text(lib.read_text().replace("timing_type : setup_rising;", "timing_type : setup_sideways;", 1))
    done = subprocess.run(["bash", str(ROOT / "scripts/read_liberty.sh"), str(bad)], capture_output=True, text=True)
    assert done.returncode == 0 and re.search(r"liberty_warnings = [1-9]", done.stdout)
    done = subprocess.run(["bash", str(ROOT / "scripts/read_liberty.sh"), str(tmp_path / "none.lib")], capture_output=True, text=True)
    assert done.returncode != 0


# ---- characterise ----

def test_committed_patterns_are_the_generator_output():
    assert (ROOT / "benches/patterns/liberty_data.spice").read_text() == characterise.data_pattern(characterise.data_plan())
    assert (ROOT / "benches/patterns/liberty_pd.spice").read_text() == characterise.pd_pattern(characterise.pd_plan())
    assert (ROOT / "benches/patterns/liberty_cap.spice").read_text() == characterise.cap_pattern(characterise.cap_plan())


def test_decks_run_past_their_last_measure():
    stops = {"liberty_data": characterise.data_stop_ns(characterise.data_plan()),
             "liberty_pd": characterise.pd_stop_ns(characterise.pd_plan()),
             "liberty_cap": characterise.cap_stop_ns(characterise.cap_plan())}
    for bench, stop in stops.items():
        deck = (ROOT / f"benches/{bench}.sp").read_text()
        assert float(re.search(r"\.tran \S+ ([\d.]+)n", deck)[1]) >= stop
        pattern = (ROOT / f"benches/patterns/{bench}.spice").read_text()
        for end in re.findall(r"(?:to|at)=([\d.]+)n", pattern):
            assert float(end) < stop


def test_every_search_has_trials_at_both_edges_and_senses():
    plan = characterise.data_plan()
    combos = {characterise.combo(info) for info in plan.trials.values()}
    assert combos == {f"{kind}{edge}{sense}" for kind in "sh" for edge in "rf" for sense in "rf"}
    for info in plan.trials.values():
        tested = plan.samples[info["tested"]]
        changed = plan.samples[info["changed"]]
        assert characterise.edge_kind(tested.index) == info["edge"]
        assert (changed.code > plan.samples[changed.index - 1].code) == (info["sense"] == "r")
        assert abs(changed.code - plan.samples[changed.index - 1].code) == 255
        # a hold trial moves the change after its tested sample, a setup trial that into it
        assert changed.index == tested.index + (info["kind"] == "hold")


def test_no_sample_answers_two_trials():
    plan = characterise.data_plan()
    tested = [info["tested"] for info in plan.trials.values()]
    assert len(tested) == len(set(tested))
    for info in plan.trials.values():
        assert plan.samples[info["tested"] - 1].role in ("ref", "check", "setup", "hold", "warm", "swap")
        after = plan.samples[info["tested"] + 1]
        assert after.change == "safe" or info["kind"] == "hold"


def test_change_times_follow_the_offsets():
    plan = characterise.data_plan()
    params = characterise.data_defaults(plan)
    offsets = characterise.trial_offsets(plan, params)
    scope = dict(params)
    for name, info in plan.trials.items():
        text = characterise.change_time(plan, plan.samples[info["changed"]])
        at = eval(text, {}, scope)
        edge = characterise.edge_time(info["tested"])
        assert at == pytest.approx(edge - offsets[name] if info["kind"] == "setup" else edge + offsets[name])


def levels_for(plan, offsets, error_of):
    """Levels with 0.4 V for code 0 and 0.8 V for 255, and each trial off by error_of(trial) LSB."""
    levels = {f"level_{sample.index:02d}": 0.4 + 0.4 * sample.code / 255 for sample in plan.samples[2:]}
    for name, info in plan.trials.items():
        sign = 1 if plan.samples[info["tested"]].code == 0 else -1
        levels[f"level_{info['tested']:02d}"] += sign * error_of(name) * characterise.LSB_MV * 1e-3
    return levels


def test_trial_errors_against_references():
    plan = characterise.data_plan()
    offsets = characterise.trial_offsets(plan, characterise.data_defaults(plan))
    known = {name: 0.1 * number for number, name in enumerate(plan.trials)}
    errors, spread, shift = characterise.data_errors(plan, offsets, levels_for(plan, offsets, known.get))
    assert errors == pytest.approx(known)
    assert spread == pytest.approx(0, abs=1e-9) and shift == pytest.approx(0, abs=1e-9)


def test_moved_references_and_checks_are_reported_apart():
    plan = characterise.data_plan()
    offsets = characterise.trial_offsets(plan, characterise.data_defaults(plan))
    levels = levels_for(plan, offsets, lambda name: 0.0)
    check = next(sample for sample in plan.samples if sample.role == "check")
    levels[f"level_{check.index:02d}"] += 0.5 * characterise.LSB_MV * 1e-3
    _, spread, shift = characterise.data_errors(plan, offsets, levels)
    assert (spread, shift) == (pytest.approx(0, abs=1e-9), pytest.approx(0.5))
    last = [sample for sample in plan.samples if sample.role == "ref"][-1]
    levels[f"level_{last.index:02d}"] += 0.2 * characterise.LSB_MV * 1e-3
    _, spread, _ = characterise.data_errors(plan, offsets, levels)
    assert spread == pytest.approx(0.1)


def test_missing_level_fails():
    plan = characterise.data_plan()
    offsets = characterise.trial_offsets(plan, characterise.data_defaults(plan))
    levels = levels_for(plan, offsets, lambda name: 0.0)
    del levels["level_20"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.data_errors(plan, offsets, levels)
    levels["level_20"] = math.nan
    with pytest.raises(characterise.CharacterisationError):
        characterise.data_errors(plan, offsets, levels)


def settling(offset):
    return 256 * math.exp(-(offset - 10) / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_setup_crossing_of_an_exponential(order):
    search = characterise.Search("setup")
    for offset in [14.5, 20.5, 24.0][::order]:
        search.add(offset, settling(offset))
    assert search.bracket() == (24.0, 20.5)
    assert search.estimate() == pytest.approx(10 + 2 * math.log(512), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_crossing_is_linear_and_a_later_change_passes(order):
    search = characterise.Search("hold")
    for offset, error in [(-1.3, 40.0), (-0.9, 0.9), (-0.5, 0.1)][::order]:
        search.add(offset, error)
    assert search.bracket() == (-0.5, -0.9)
    assert search.estimate() == pytest.approx(-0.9 + 0.4 * 0.4 / 0.8)
    assert search.next_grid(3) == pytest.approx([-0.8, -0.7, -0.6])


def test_a_search_without_bracket_widens_and_then_fails():
    search = characterise.Search("hold")
    for offset in (-1.3, -0.9, -0.5):
        search.add(offset, 10.0)
    assert search.bracket() == (None, -0.5)
    assert all(offset > -0.5 for offset in search.next_grid(3))
    with pytest.raises(characterise.CharacterisationError):
        search.estimate()


def test_recovery_bracket_needs_every_later_release_counted():
    assert characterise.recovery_bracket({-0.2: False, 0.0: False, 0.15: True, 0.3: False, 0.5: True, 0.8: True}) == (0.5, 0.3)
    assert characterise.recovery_bracket({0.8: True, 0.5: True, 0.3: True, 0.15: False}) == (0.3, 0.15)
    assert characterise.recovery_bracket({0.1: False, 0.2: False}) == (None, 0.2)
    assert characterise.recovery_grid({0.15: False, 0.3: True}, 2) == pytest.approx([0.2, 0.25])


def pd_values(plan, vdd, counted):
    ready = characterise.rising_edge(plan["ready_edge"])
    values = {f"clamp_{index}": 0.0 if hit else vdd for index, hit in enumerate(counted)}
    values.update(ready_at=(ready + 0.4) * 1e-9, ready_delay=0.4e-9, ready_rise=0.1e-9, clear_delay=0.3e-9,
                  clear_fall=0.08e-9, q_pd_fall=6e-15, q_pd_rise=-5e-15)
    return values


def test_power_down_results():
    plan = characterise.pd_plan()
    offsets = {trial["name"]: 0.1 * index for index, trial in enumerate(plan["trials"])}
    counted, ready = characterise.pd_results(plan, offsets, pd_values(plan, 1.2, [False, False, True, True, True, True]), 1.2)
    assert counted == {0.1 * index: index >= 2 for index in range(6)}
    assert ready["ready_delay"] == pytest.approx(0.4) and ready["clear_fall"] == pytest.approx(0.08)
    assert ready["pd_rise_pf"] == pytest.approx(5e-15 / 1.2 * 1e12)
    assert ready["pd_fall_pf"] == pytest.approx(6e-15 / 1.2 * 1e12)


def test_ready_at_another_edge_or_an_undecided_clamp_fails():
    plan = characterise.pd_plan()
    offsets = {trial["name"]: 0.1 * index for index, trial in enumerate(plan["trials"])}
    values = pd_values(plan, 1.2, [True] * 6)
    values["ready_at"] += 50e-9
    with pytest.raises(characterise.CharacterisationError):
        characterise.pd_results(plan, offsets, values, 1.2)
    values = pd_values(plan, 1.2, [True] * 6)
    values["clamp_3"] = 0.6
    with pytest.raises(characterise.CharacterisationError):
        characterise.pd_results(plan, offsets, values, 1.2)


def test_charge_over_swing_and_its_sign():
    assert characterise.charge_pf(-24e-15, 1.2, "rise") == pytest.approx(0.02)
    assert characterise.charge_pf(24e-15, 1.2, "fall") == pytest.approx(0.02)
    with pytest.raises(characterise.CharacterisationError):
        characterise.charge_pf(24e-15, 1.2, "rise")
    with pytest.raises(characterise.CharacterisationError):
        characterise.charge_pf(math.nan, 1.2, "fall")


def test_read_values_takes_the_first_of_each_name():
    text = "level_03 = 7.9931e-01 from= 1e-07 to= 2e-07\nnoise\nlevel_03 = 1\nq_d0_rise = -2.37e-14\nbad = x\n"
    assert characterise.read_values(text) == {"level_03": 0.79931, "q_d0_rise": -2.37e-14}


def corner_result(name, scale):
    names = [f"{kind}_{edge}_{sense}" for kind in ("setup", "hold") for edge in ("rising", "falling") for sense in ("rise", "fall")]
    figures = {name: {"ns": scale * (1 + index)} for index, name in enumerate(names)}
    ready = {load: {"ready_delay": scale, "ready_rise": scale, "clear_delay": scale, "clear_fall": scale, "pd_rise_pf": scale, "pd_fall_pf": scale}
             for load in ("5", "50")}
    pins = {pin: {"rise": scale, "fall": scale} for pin in [*characterise.CAP_PINS, "CLK"]}
    return {"name": name, "data": {"figures": figures}, "pd": {"recovery_fall_ns": scale, "ready": ready}, "cap": {"pins": pins}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_slow_library_takes_the_worse_corner(order):
    corners = [corner_result("ss_cold", 1.0), corner_result("ss_hot", 2.0)][::order]
    library = characterise.combine(corners, max)
    assert library["constraints"]["hold_falling_fall"] == {"ns": 16.0, "corner": "ss_hot"}
    assert library["recovery_fall"] == {"ns": 2.0, "corner": "ss_hot"}
    assert library["arcs"]["ready_delay"]["50"] == {"ns": 2.0, "corner": "ss_hot"}
    assert library["capacitance"]["PD"]["rise"] == {"pf": 2.0, "corner": "ss_hot"}


def test_the_written_results_file_feeds_the_writer(tmp_path):
    corners = [corner_result("ss_cold", 0.01), corner_result("ss_hot", 0.02)]
    results = {"generated": "test", "netlist": "test", "libraries": {"ss": characterise.combine(corners, max)}}
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    code, out = written(tmp_path, path)
    assert code == 0
    text = next(out.glob("*.lib")).read_text()
    assert values(group(text, "D0", "setup_rising"), "rise_constraint") == [0.02]


def test_a_setup_search_that_only_passes_aims_at_the_extrapolated_limit():
    search = characterise.Search("setup")
    for offset in (23.0, 24.0):
        search.add(offset, settling(offset))
    assert search.bracket() == (23.0, None)
    grid = search.next_grid(2)
    limit = 10 + 2 * math.log(512)
    assert grid[0] < limit < grid[1] < 23.0
    for offset in grid:
        search.add(offset, settling(offset))
    good, bad = search.bracket()
    assert bad < limit < good


def test_rounded_grids_still_make_parameters():
    plan = characterise.data_plan()
    grids = characterise.data_grids(plan)
    grids["hff"] = [-1.1219, -1.0938, -1.0656]
    params = characterise.grid_params(plan, grids)
    assert params["hffa"] == -1.1219 and params["hffd"] == pytest.approx(0.0281)
    grids["hff"] = [-1.1219, -1.0, -1.0656]
    with pytest.raises(characterise.CharacterisationError):
        characterise.grid_params(plan, grids)
