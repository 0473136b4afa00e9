import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "rtl" / "pll_ctrl_cosim.so"
DECK = ROOT / "tests" / "cases" / "logic_drive.sp"


def flattened(path, root):
    """The deck with its includes read in and $ROOT replaced, as signoff reads a deck bench."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        included = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        lines += flattened((path.parent / included[1]).resolve(), root) if included else [line]
    return lines


def simulate(folder, root):
    deck = folder / "logic_drive.sp"
    deck.write_text("\n".join(flattened(DECK, root)) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


def test_codes_and_warm_release_through_the_drivers(tmp_path):
    assert LIBRARY.exists(), "build/rtl/pll_ctrl_cosim.so is missing: run make rtl"
    code, log = simulate(tmp_path, ROOT)
    assert code == 0, log[-2000:]
    assert "logic drive done" in log
    assert not re.search(r"error|failed|warning", log, re.IGNORECASE), log[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)}

    # drivers follow the macro supply, halfway up its ramp
    assert 0.2 < values["supply_ramp"] < 0.5

    # in reset: straps 6 and 1, sel at the middle tap, and with warm high preset low and the regulator on
    assert round(values["band_reset"], 2) == 6
    assert round(values["trim_reset"], 2) == 1
    assert round(values["sel_reset"], 2) == 1
    assert round(values["preset_reset"], 2) == 0
    assert round(values["en_reset"], 2) == 1

    # and so through the release on the third reference edge after the reset release, 5.6 ns into the run
    assert values["preset_high"] < 0.05
    assert values["en_low"] > 0.95
    assert round(values["band_run"], 2) == 6
    assert round(values["trim_run"], 2) == 1
    assert round(values["preset_run"], 2) == 0
    assert round(values["en_run"], 2) == 1

    # the modelled count clock runs at the reference over 4, and the logic locks after 2048 reference cycles of no slip
    assert abs(values["cnt_period"] - 4 / 437.5e6) < 10e-12
    assert 4.6e-6 < values["lock_rise"] < 4.8e-6
    assert round(values["lock_end"], 2) == 1
    assert round(values["lol_end"], 2) == 0
    assert round(values["fail_end"], 2) == 0
    assert round(values["band_end"], 2) == 6
    assert round(values["trim_end"], 2) == 1

    # the calibration's holds stay low from the release through lock
    assert values["holds_high"] < 0.05


def test_missing_library_is_reported(tmp_path):
    # ngspice goes on with the outputs held low and exits 0, so only the log tells
    code, log = simulate(tmp_path, tmp_path)
    assert "d_cosim failed to load" in log
