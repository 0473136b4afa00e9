import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "rtl" / "pll_ctrl_cosim.so"
DECK = ROOT / "tests" / "cases" / "cosim_warm.sp"


def test_warm_start_through_d_cosim():
    assert LIBRARY.exists(), "build/rtl/pll_ctrl_cosim.so is missing: run make rtl"
    done = subprocess.run(["ngspice", "-b", str(DECK.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "cosim done" in log
    assert not re.search(r"error|failed", log, re.IGNORECASE), log[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)}

    # straps on band and trim in reset and after the warm release; with warm high, preset is low and the regulator
    # enabled from the reset on
    assert round(values["band_reset_code"]) == 5
    assert round(values["trim_reset_code"]) == 2
    assert round(values["preset_reset"]) == 0
    assert round(values["ldo_en_reset"]) == 1
    assert round(values["band_code"]) == 5
    assert round(values["trim_code"]) == 2
    assert round(values["preset_run"]) == 0
    assert round(values["ldo_en_run"]) == 1
    assert round(values["fail_run"]) == 0

    # the calibration's pump hold and the phase detector's holds stay low through a warm start
    assert round(values["holds_reset"]) == 0
    assert round(values["holds_run"]) == 0
