import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import drift  # noqa: E402
from test_loop import parameters  # noqa: E402


def test_judged_at_the_other_end():
    cold = parameters(gain=25e9, centre=3.5e9, ldo_bw=200e6)
    row = drift.judge(cold, 3, 3, 437.5e6)
    assert row["vctrl"] == pytest.approx(0.40, abs=1e-6)
    assert 11e6 < row["bw"] < 14e6
    assert drift.verdict(row) == "met"

    # hot: the band has moved up by 2.6 GHz, so 3.5 GHz lies below its window
    hot = parameters(gain=25e9, centre=6.1e9, ldo_bw=200e6)
    row = drift.judge(hot, 3, 3, 437.5e6)
    assert row["vctrl"] is None and row["low_hz"] == pytest.approx(6.1e9 - 2.5e9)
    assert drift.verdict(row) == "no lock in the control window"


@pytest.mark.parametrize("bw, pm, expected", [(7e6, 60, "bandwidth low"), (21e6, 60, "bandwidth high"),
                                              (12e6, 45, "margin low"), (21e6, 45, "bandwidth high, margin low"),
                                              (12e6, 60, "met")])
def test_verdict(bw, pm, expected):
    assert drift.verdict({"vctrl": 0.4, "bw": bw, "pm": pm}) == expected


def test_drift_rows_both_ways():
    cold = parameters(gain=25e9, centre=3.5e9, ldo_bw=200e6)
    hot = parameters(gain=12.5e9, centre=3.5e9, ldo_bw=200e6)
    files = {}
    for corner in drift.CORNERS:
        files[corner, -40] = "cold"
        files[corner, 125] = "hot"

    class Control:
        def __init__(self, name):
            self.trim = 3 if name == "cold" else 6

        def coldstart(self, fref):
            return {"band": 3, "trim": self.trim, "locked": 1, "search_fail": 0, "coldstart_us": 1.0}

    tables = {"cold": cold, "hot": hot}
    original = drift.loop.read_params
    drift.loop.read_params = lambda path: tables[path]
    try:
        rows = drift.drift_rows(files, Control)
    finally:
        drift.loop.read_params = original
    assert len(rows) == 3 * 2 * 3
    first = [row for row in rows if row["corner"] == drift.CORNERS[0] and row["fref"] == 437.5e6]
    # trim 3 found cold and judged hot halves the gain; trim 6 found hot and judged cold doubles the current
    assert [(row["found"], row["judged"], row["trim"]) for row in first] == [(-40, 125, 3), (125, -40, 6)]
    assert first[1]["bw"] > 1.7 * first[0]["bw"]
    text = drift.table(rows, "a test")
    assert text.count("\n| ") == len(rows) + 1
