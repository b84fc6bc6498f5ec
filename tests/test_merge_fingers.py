import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert sorted(merged) == ["X0", "X2", "X3"]
    nets, values = merged["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    assert values["w"] == "4u" and values["ng"] == "2" and values["l"] == "0.13u"
    # the second finger's source (0.6p) lies on A, the first's drain (0.5p) too
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.1e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(0.7e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(6.5e-6)
    assert merge_fingers.number(values["ps"]) == pytest.approx(4.5e-6)
    assert values["pre_layout"] == "0"


def test_other_lines_stay():
    text = merge_fingers.merge(CASE.read_text())
    assert "C0 A VSS 1.5f" in text
    assert ".subckt pair A B G VSS" in text and ".ends pair" in text


def test_fingers_of_two_subcircuits_stay_apart():
    finger = "X{} A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u"
    text = f".subckt one A B G VSS\n{finger.format(0)}\n.ends one\n.subckt two A B G VSS\n{finger.format(1)}\n.ends two\n"
    merged = merge_fingers.merge(text).splitlines()
    assert merged.index(".ends one") == merged.index(".subckt one A B G VSS") + 2
    assert merged[merged.index(".subckt two A B G VSS") + 1].startswith("X1 A G B VSS")


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.MergeError, match="SPICE number"):
        merge_fingers.merge(".subckt x A B\nX0 A A B B sg13_lv_nmos w=2x l=0.13u as=0 ad=0 ps=0 pd=0\n.ends\n")


def test_missing_junction_fails():
    with pytest.raises(merge_fingers.MergeError, match="no ad"):
        merge_fingers.merge(".subckt x A B\nX0 A A B B sg13_lv_nmos w=2u l=0.13u as=0 ps=0 pd=0\n.ends\n")
