import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402

PLL_MODEL = ROOT / "build" / "rtl" / "pll_model"

COUNT_DIVIDE = 32
SEARCH_COUNT_WINDOW = 256
LOCK_ERROR = 25e-12
REFERENCE_STEP_HZ = 2.5e6
LDO_POINTS = 3

# loop-gain calibration of pll_ctrl, in its own integers
CAL_TARGET = 5225
CAL_WINDOW = 1024
CAL_START_CODE = 4
CAL_MIN_STEP = 2
CAL_LONG_CODES = (0, 1, 2)
CAL_SETTLE = 128
BOUNDARY_RATIOS = tuple(round(65536 * 1.25 ** (k - 6.5)) for k in range(14))

# sequencer cycles outside the calibration, for the stand-in's cold-start time
START_SETTLE = 256
SEARCH_WINDOWS = 5
SEARCH_SETTLE = 16
SEARCH_WINDOW = 128
TAP_SETTLE = 192
WINDOW_OVERHEAD = 3
LOCK_CYCLES = 2048


class CodeError(Exception):
    pass


class CalibrationFailure(CodeError):
    """The calibration's smaller step was too small to choose a code, so the logic sets search_fail."""


def ring_hz(params, band, volts):
    """Output frequency at a ring supply, linear between the points and along the end segments, as in the model."""
    points = [loop.need(params, f"ring_volts_{n}") for n in range(loop.RING_POINTS)]
    hertz = [loop.need(params, f"ring_hz_{band}_{n}") for n in range(loop.RING_POINTS)]
    n = 0
    while n < len(points) - 2 and volts > points[n + 1]:
        n += 1
    return max(0.0, hertz[n] + (hertz[n + 1] - hertz[n]) * (volts - points[n]) / (points[n + 1] - points[n]))


def regulator_volts(params, vin):
    """Regulator output at dc: linear through its three points and along the end segments, unity without them."""
    keys = [f"ldo_{kind}_volts_{n}" for n in range(LDO_POINTS) for kind in ("vin", "vreg")]
    if not all(key in params for key in keys):
        return vin
    inputs = [params[f"ldo_vin_volts_{n}"] for n in range(LDO_POINTS)]
    outputs = [params[f"ldo_vreg_volts_{n}"] for n in range(LDO_POINTS)]
    n = 1 if vin > inputs[1] else 0
    return outputs[n] + (outputs[n + 1] - outputs[n]) * (vin - inputs[n]) / (inputs[n + 1] - inputs[n])


def down_amps(params, code):
    return loop.down_amps(params, code)


def reference_code(fref_hz):
    return int(fref_hz / REFERENCE_STEP_HZ + 0.5)


def calibration_window(code):
    return 2 * CAL_WINDOW if code in CAL_LONG_CODES else CAL_WINDOW


def start_phases(start_phase):
    """The start phases of the zero, up and down counts from one phase or three, each at least 0 and under 1."""
    try:
        if isinstance(start_phase, str):
            raise ValueError
        try:
            phases = tuple(float(phase) for phase in start_phase)
        except TypeError:
            phases = (float(start_phase),) * 3
    except (TypeError, ValueError):
        raise CodeError(f"start phase {start_phase!r} is not a number") from None
    if len(phases) != 3 or not all(0.0 <= phase < 1.0 for phase in phases):
        raise CodeError(f"start phase {start_phase!r}: one phase or three, each at least 0 and under 1")
    return phases


def calibration_product(zero, up, down, reference):
    """Smaller of the up and down count steps, and that step times the reference code."""
    step = min(max(up - zero, 0), max(zero - down, 0))
    return step, step * reference


def codes_beyond(product, code):
    """Boundaries that the product lies below and above, compared as pll_ctrl compares them."""
    scaled = product * 65536
    shift = 1 if code in CAL_LONG_CODES else 0
    below = sum(1 for k in range(7) if scaled < (CAL_TARGET * BOUNDARY_RATIOS[k]) << shift)
    above = sum(1 for k in range(7, 14) if scaled > (CAL_TARGET * BOUNDARY_RATIOS[k]) << shift)
    return below, above


def candidate_code(code, product):
    below, above = codes_beyond(product, code)
    return min(7, max(0, code + below - above))


def kept_code(code, product):
    below, above = codes_beyond(product, code)
    if above and code > 0:
        return code - 1
    if below and code < 7:
        return code + 1
    return code


def calibration_rule(measure, reference):
    """The logic's choice of pump code. measure(code) gives the zero, up and down counts at a code.

    Returns the kept code and the measurements (code, window, zero, up, down, product); raises CalibrationFailure
    where the smaller step is under CAL_MIN_STEP counts.
    """
    measured = []
    code = CAL_START_CODE
    for attempt in range(2):
        zero, up, down = measure(code)
        step, product = calibration_product(zero, up, down, reference)
        measured.append((code, calibration_window(code), zero, up, down, product))
        if step < CAL_MIN_STEP:
            raise CalibrationFailure(f"code {code}: counts {zero}, {up} and {down} give a step of {step}")
        if attempt == 1:
            return kept_code(code, product), measured
        candidate = candidate_code(code, product)
        if candidate == code:
            return code, measured
        code = candidate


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

    def calibration(self, band, fref_hz):
        """The calibrate case's printed values: trim, search_fail and the counts of each measured code."""
        return self.run(fref_hz, ["--case", "calibrate", "--band", str(band)], ("trim", "search_fail"))

    def calibrate(self, band, fref_hz):
        values = self.calibration(band, fref_hz)
        if values["search_fail"]:
            raise CalibrationFailure(f"pll_model's calibration in band {band} at {fref_hz / 1e6:g} MHz set search_fail")
        return int(values["trim"])


class StandIn:
    """Calibration rule of the control logic in Python, for development and the script tests only.

    The three counts at a code come from the ring's points through the regulator's dc map, with vctrl at the middle
    tap, and at the tap plus and minus the up and down currents of the code times R1 and cal_ohm. Each count is taken
    as the free counter makes it, the whole cnt_clk cycles at the window's end less those at its start. The phase of
    cnt_clk at the start, in cycles, is start_phase: one value for the three counts or one each for the zero, up and
    down counts. At 0 an edge has just passed and the count is rounded down; near 1 it is rounded up.
    """

    def __init__(self, params, start_phase=0.0):
        self.params = params
        self.phases = start_phases(start_phase)

    def count(self, band, vctrl_volts, fref_hz, window=SEARCH_COUNT_WINDOW, start_phase=None):
        phase = self.phases[0] if start_phase is None else start_phases(start_phase)[0]
        hertz = ring_hz(self.params, band, regulator_volts(self.params, vctrl_volts))
        cycles = hertz / COUNT_DIVIDE * window / fref_hz
        return math.floor(phase + cycles) - math.floor(phase)

    def counts(self, band, code, fref_hz):
        """Zero, up and down counts at a pump code. A mismatch sample gives the control voltages that it settled at
        in the hold (cal_zero_volts_k and the like); otherwise they are the tap and the tap plus and minus the
        code's currents times R1 and cal_ohm."""
        window = calibration_window(code)
        if f"cal_up_volts_{code}" in self.params:
            volts = [loop.need(self.params, f"cal_{kind}_volts_{code}") for kind in ("zero", "up", "down")]
        else:
            tap = loop.need(self.params, "tap_volts_1")
            resistance = loop.need(self.params, "r1_ohm") + loop.need(self.params, "cal_ohm")
            volts = [tap, tap + loop.need(self.params, f"pump_amps_{code}") * resistance,
                     tap - down_amps(self.params, code) * resistance]
        return tuple(self.count(band, value, fref_hz, window, phase) for value, phase in zip(volts, self.phases))

    def calibration(self, band, fref_hz):
        trim, measured = calibration_rule(lambda code: self.counts(band, code, fref_hz), reference_code(fref_hz))
        return {"trim": trim, "measured": measured}

    def calibrate(self, band, fref_hz):
        return self.calibration(band, fref_hz)["trim"]

    def search(self, fref_hz):
        """Band whose count at the middle tap lies nearest the target, and whether it can reach the target at all."""
        target = loop.DIVIDE * fref_hz / COUNT_DIVIDE * SEARCH_COUNT_WINDOW / fref_hz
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
        try:
            calibration = self.calibration(band, fref_hz)
        except CalibrationFailure:
            return {"band": band, "trim": CAL_START_CODE, "locked": 0, "search_fail": 1, "coldstart_us": 0.0}
        trim = calibration["trim"]
        if vlock is None:
            return {"band": band, "trim": trim, "locked": 0, "search_fail": 1, "coldstart_us": 0.0}

        # preset settling, search windows, three counts a measured code and the return to the middle tap, then the
        # loop from the middle tap
        middle = loop.need(self.params, "tap_volts_1")
        cycles = START_SETTLE + SEARCH_WINDOWS * (SEARCH_SETTLE + SEARCH_WINDOW + WINDOW_OVERHEAD) + TAP_SETTLE
        cycles += sum(3 * (CAL_SETTLE + window + WINDOW_OVERHEAD) for _, window, *_ in calibration["measured"])
        try:
            errors = loop.Loop(self.params, band, trim, fref_hz, vlock).settle(0.0, 800, middle, middle)
        except loop.ParameterError:
            # the feedback slipped a cycle, so the loop did not lock in the run
            return {"band": band, "trim": trim, "locked": 0, "search_fail": 0, "coldstart_us": 0.0}
        outside = [n for n, error in enumerate(errors) if abs(error) > LOCK_ERROR]
        settled = outside[-1] + 1 if outside else 0
        if settled >= len(errors):
            return {"band": band, "trim": trim, "locked": 0, "search_fail": 0, "coldstart_us": 0.0}

        # lock is declared after 2048 reference cycles with no slip
        cycles += settled + LOCK_CYCLES
        return {"band": band, "trim": trim, "locked": 1, "search_fail": 0, "coldstart_us": cycles / fref_hz * 1e6}
