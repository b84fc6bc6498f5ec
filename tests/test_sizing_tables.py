import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sizing_tables.py"
spec = importlib.util.spec_from_file_location("sizing_tables", SCRIPT)
sizing_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing_tables)

GM = "@n.xm0.nsg13_lv_nmos[gm]"
IDS = "@n.xm0.nsg13_lv_nmos[ids]"

WRDATA = f"""\
 v-sweep        {GM} {IDS}
 2.0000000e-01  1.0000000e-06  5.0000000e-08
 4.0000000e-01  2.0000000e-04  1.0000000e-05
"""


def test_parse_known_answer():
    data = sizing_tables.parse_wrdata(WRDATA, ["v-sweep", GM, IDS])
    assert data["v-sweep"] == [0.2, 0.4]
    assert data[GM] == [1e-6, 2e-4]
    assert data[IDS] == [5e-8, 1e-5]


def test_missing_vector_fails():
    with pytest.raises(sizing_tables.TableError, match="lacks"):
        sizing_tables.parse_wrdata(WRDATA, ["v-sweep", GM, "@n.xm0.nsg13_lv_nmos[gds]"])


@pytest.mark.parametrize("token", ["1.0e-0x", "nan", "-nan", "inf", "--"])
def test_garbled_value_fails(token):
    text = WRDATA.replace("2.0000000e-04", token)
    with pytest.raises(sizing_tables.TableError):
        sizing_tables.parse_wrdata(text, ["v-sweep", GM, IDS])


def test_short_row_fails():
    text = WRDATA.replace("  1.0000000e-05", "")
    with pytest.raises(sizing_tables.TableError, match="values"):
        sizing_tables.parse_wrdata(text, ["v-sweep", GM, IDS])


@pytest.mark.parametrize("text", ["", WRDATA.splitlines()[0] + "\n"])
def test_no_rows_fails(text):
    with pytest.raises(sizing_tables.TableError):
        sizing_tables.parse_wrdata(text, ["v-sweep"])


def test_log_errors_fail():
    sizing_tables.check_log("No. of Data Rows : 41\nNote: Simulation executed\n")
    with pytest.raises(sizing_tables.TableError):
        sizing_tables.check_log("Error: no such vector @n.xm9.nsg13_lv_nmos[gm]\n")
    with pytest.raises(sizing_tables.TableError):
        sizing_tables.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_gmid_known_answer(monkeypatch):
    monkeypatch.setattr(sizing_tables, "GMID_LENGTHS", [0.5])
    monkeypatch.setattr(sizing_tables, "GMID_WIDTH", 2.0)
    values = {"ids": 1e-5, "gm": 2e-4, "gds": 4e-6, "cgg": 1e-15, "cgsol": 0.5e-15,
              "cgdol": 0.5e-15, "vth": 0.3}
    data = {"v-sweep": [0.5]}
    for parameter, value in values.items():
        data[f"@n.xm0.nsg13_lv_nmos[{parameter}]"] = [value]

    (row,) = sizing_tables.gmid_rows("nmos", data)
    assert row["id_per_w"] == pytest.approx(5e-6)
    assert row["gm_id"] == pytest.approx(20.0)
    assert row["gm_gds"] == pytest.approx(50.0)
    assert row["ft_hz"] == pytest.approx(2e-4 / (2 * math.pi * 2e-15))
    assert row["vth"] == pytest.approx(0.3)


def test_gmid_zero_current_fails(monkeypatch):
    monkeypatch.setattr(sizing_tables, "GMID_LENGTHS", [0.5])
    data = {"v-sweep": [0.5]}
    for parameter in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"):
        data[f"@n.xm0.nsg13_lv_nmos[{parameter}]"] = [0.0]
    with pytest.raises(sizing_tables.TableError):
        sizing_tables.gmid_rows("nmos", data)


def test_switch_known_answer(monkeypatch):
    monkeypatch.setattr(sizing_tables, "SWITCH_SIZES", [(4.0, 0.5)])
    monkeypatch.setattr(sizing_tables, "SWITCH_KINDS", ["tg"])
    monkeypatch.setattr(sizing_tables, "SWITCH_STOP", 0.45)
    data = {"v-sweep": [0.395, 0.42, 0.445], "i(vatg0)": [-1e-5, -2e-5, -4e-5]}

    rows = sizing_tables.switch_rows("tt", data)
    assert [row["level_v"] for row in rows] == [0.4, 0.425, 0.45]
    assert [row["ron_ohm"] for row in rows] == pytest.approx([1000.0, 500.0, 250.0])


def test_switch_missing_point_fails(monkeypatch):
    monkeypatch.setattr(sizing_tables, "SWITCH_SIZES", [(4.0, 0.5)])
    monkeypatch.setattr(sizing_tables, "SWITCH_KINDS", ["tg"])
    data = {"v-sweep": [0.395], "i(vatg0)": [-1e-5]}
    with pytest.raises(sizing_tables.TableError, match="points"):
        sizing_tables.switch_rows("tt", data)


def test_empty_table_fails(tmp_path):
    with pytest.raises(sizing_tables.TableError, match="empty"):
        sizing_tables.write_table(tmp_path / "vth_length.csv", [])
    assert not (tmp_path / "vth_length.csv").exists()
