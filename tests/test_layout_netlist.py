import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "layout_netlist.spice"


def test_netlist_reads_devices_and_instances():
    found = devices.netlist(CASE)
    assert found["pair"]["ports"] == ["IN", "OUT", "VDD", "VSS"]
    model, nets, values = found["pair"]["devices"]["XMN"]
    assert (model, nets) == ("sg13_lv_nmos", ["OUT", "IN", "VSS", "VSS"])
    assert values["w"] == "2u" and values["ad"] == "0.68p"
    assert found["top"]["instances"] == {"x1": ("pair", ["A", "M", "VDD", "VSS"], {}),
                                         "x2": ("pair", ["M", "Y", "VDD", "VSS"], {})}
    assert devices.mos_size(found["pair"]["devices"]["XMP"]) == (4.5, 0.13, 2, ("OUT", "IN", "VDD"))
    assert devices.mos_size(found["pair"]["devices"]["XMN"]) == (2, 0.13, 1, ("OUT", "IN", "VSS"))


def test_size_without_unit_fails():
    with pytest.raises(ValueError, match="microns"):
        devices.microns("2e-6")
