import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402

PLL_MODEL = ROOT / "build" / "rtl" / "pll_model"

# gain calibration target: nominal code current times ring gain. The logic cannot see the pump current,
# so it works from the codes' design currents, 2.8 uA at code 0 in steps of 1.25
TARGET_AMP_HZ_PER_V = 157e-6 * 1e9
NOMINAL_CODE_AMPS = tuple(2.8e-6 * 1.25 ** trim for trim in range(8))
COUNT_DIVIDE = 32
COUNT_WINDOW = 256
LOCK_ERROR = 25e-12


class CodeError(Exception):
    pass


def parse_output(text, needed):
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found and found.group(1) != "case":
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise CodeError(f"pll_model printed a value that is not a number: {line.strip()}") from None
    missing = [name for name in needed if name not in values]
    if missing:
        raise CodeError(f"pll_model printed no {', '.join(missing)}")
    return values


class ControlModel:
    """The control logic's closed-loop model, build/rtl/pll_model."""

    def __init__(self, params_path, executable=PLL_MODEL):
        self.params_path = Path(params_path)
        self.executable = Path(executable)
        if not self.executable.is_file():
            raise CodeError(f"{self.executable} does not exist; build it with 'make rtl'")

    def run(self, fref_hz, arguments, needed):
        command = [str(self.executable), "--params", str(self.params_path), "--fref", f"{fref_hz:.12g}"] + arguments
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            message = (done.stderr or done.stdout).strip().splitlines()
            raise CodeError(f"{' '.join(command)} exited with {done.returncode}: "
                            f"{message[-1] if message else 'no message'}")
        return parse_output(done.stdout, needed)

    def coldstart(self, fref_hz):
        values = self.run(fref_hz, ["--case", "coldstart"], ("band", "trim", "locked", "search_fail", "coldstart_us"))
        return {key: values[key] for key in ("band", "trim", "locked", "search_fail", "coldstart_us")}

    def calibrate(self, band, fref_hz):
        return int(self.run(fref_hz, ["--case", "calibrate", "--band", str(band)], ("trim",))["trim"])


class StandIn:
    """Calibration rule of the control logic in Python, for development and the script tests only.

    Counts of the output divided by 32 over a window of reference cycles at the low and high preset taps give the
    ring's gain, and the trim is the code whose design current times that gain lies nearest the target in ratio.
    """

    def __init__(self, params):
        self.params = params

    def count(self, band, volts, fref_hz):
        hertz = max(float(loop.tuning_curve(self.params, band)(volts)), 0.0)
        return math.floor(hertz / COUNT_DIVIDE * COUNT_WINDOW / fref_hz)

    def calibrate(self, band, fref_hz):
        low = loop.need(self.params, "tap_volts_0")
        high = loop.need(self.params, "tap_volts_2")
        difference = self.count(band, high, fref_hz) - self.count(band, low, fref_hz)
        gain = difference * COUNT_DIVIDE * fref_hz / COUNT_WINDOW / (high - low)
        if gain <= 0:
            raise CodeError(f"band {band} counts no higher at the high tap")
        ratios = [abs(math.log(amps * gain / TARGET_AMP_HZ_PER_V)) for amps in NOMINAL_CODE_AMPS]
        return ratios.index(min(ratios))

    def search(self, fref_hz):
        """Band whose count at the middle tap lies nearest the target, and whether it can reach the target at all."""
        target = loop.DIVIDE * fref_hz / COUNT_DIVIDE * COUNT_WINDOW / fref_hz
        middle = loop.need(self.params, "tap_volts_1")
        misses = {}
        for band in range(loop.BANDS):
            try:
                misses[band] = abs(self.count(band, middle, fref_hz) - target)
            except loop.ParameterError:
                continue
        if not misses:
            raise CodeError("no band runs at the middle tap")
        band = min(misses, key=misses.get)
        return band, loop.lock_volts(self.params, band, fref_hz)

    def coldstart(self, fref_hz):
        band, vlock = self.search(fref_hz)
        trim = self.calibrate(band, fref_hz)
        if vlock is None:
            return {"band": band, "trim": trim, "locked": 0, "search_fail": 1, "coldstart_us": 0.0}

        # preset settling, binary search, neighbour and two calibration windows, then the loop from the middle tap
        middle = loop.need(self.params, "tap_volts_1")
        cycles = 64 + (3 + 1 + 2) * COUNT_WINDOW
        try:
            errors = loop.Loop(self.params, band, trim, fref_hz, vlock).settle(0.0, 800, middle, middle)
        except loop.ParameterError:
            # the feedback slipped a cycle, so the loop did not lock in the run
            return {"band": band, "trim": trim, "locked": 0, "search_fail": 0, "coldstart_us": 0.0}
        outside = [n for n, error in enumerate(errors) if abs(error) > LOCK_ERROR]
        settled = outside[-1] + 1 if outside else 0
        if settled >= len(errors):
            return {"band": band, "trim": trim, "locked": 0, "search_fail": 0, "coldstart_us": 0.0}

        # lock is declared after four equal count windows
        cycles += settled + 4 * COUNT_WINDOW
        return {"band": band, "trim": trim, "locked": 1, "search_fail": 0, "coldstart_us": cycles / fref_hz * 1e6}
