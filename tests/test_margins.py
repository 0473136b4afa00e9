import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import margins  # noqa: E402


def test_margin_to_the_nearer_limit():
    assert margins.margin(12.0, 8.0, 20.0) == pytest.approx(4.0)
    assert margins.margin(19.0, 8.0, 20.0) == pytest.approx(1.0)
    assert margins.margin(-26.4, None, -12.0) == pytest.approx(14.4)
    assert margins.margin(132.0, 100.0, None) == pytest.approx(32.0)
    assert margins.margin(21.0, None, 20.0) == pytest.approx(-1.0)
    assert margins.margin(1.0, None, None) is None


def test_rows_of_the_configuration():
    rows = margins.read_rows()
    assert rows["loop_bw_high"] == {"bench": "model", "min": None, "max": 20, "unit": "MHz", "stretch": False}
    assert rows["cold_start"]["stretch"]
    assert rows["buf_duty"]["bench"] == "buf"


def test_values_without_the_load_setting(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "band_low,tt_0p70v_25c temp=-40 wscale=2,0.7,GHz,schematic\n"
                    "reg_bandwidth,ss_0p665v_125c wscale=2,98.5,MHz,schematic\n")
    values = margins.read_values(path)
    assert values == {("band_low", "tt_0p70v_25c temp=-40"): 0.7, ("reg_bandwidth", "ss_0p665v_125c"): 98.5}


def test_unreadable_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nband_low,tt_0p70v_25c,nothing\n")
    with pytest.raises(margins.MarginError):
        margins.read_values(path)
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "missing.csv")


def test_table_names_misses_and_gaps():
    rows = {"reg_bandwidth": {"bench": "ldo", "min": 100, "max": None, "unit": "MHz", "stretch": False},
            "buf_duty": {"bench": "buf", "min": None, "max": 1.5, "unit": "%", "stretch": False}}
    normal = {("reg_bandwidth", "ss_0p665v_125c"): 132.1, ("buf_duty", "tt_0p70v_25c"): 0.64}
    doubled = {("reg_bandwidth", "ss_0p665v_125c"): 98.0}
    text = margins.table(rows, normal, doubled, "run A", "run B")
    assert "- reg_bandwidth at ss_0p665v_125c: missed at doubled loads; the ldo bench, regulator." in text
    assert "- buf_duty at tt_0p70v_25c: not measured at doubled loads; the buf bench, buffer." in text
    assert "Normal loads: run A. Doubled loads: run B." in text
