import re

from spice_run import ROOT, run_deck

DC_PATH = re.compile(r"(?m)^(rfeedback|rset) .*\n")


def test_case_is_the_loop_deck_without_its_dc_path():
    bench = (ROOT / "benches/loop.sp").read_text()
    case = (ROOT / "tests/cases/loop_no_dc_path.sp").read_text()
    assert len(DC_PATH.findall(bench)) == 2
    assert case.replace("\n* deliberately without the bench-only dc path\n", "\n") == DC_PATH.sub("", bench)


def test_operating_point_check_fails_without_dc_path(tmp_path):
    output = run_deck(ROOT / "tests/cases/loop_no_dc_path.sp", tmp_path, include_from=ROOT / "benches")
    assert "Error: loop operating point" in output


def test_operating_point_check_passes_with_dc_path(tmp_path):
    output = run_deck(ROOT / "benches/loop.sp", tmp_path)
    assert "Error: loop operating point" not in output
    assert re.search(r"(?m)^pm_hold_deg\s*=", output)
