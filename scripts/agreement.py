import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import clock  # noqa: E402
import loop  # noqa: E402

# the step moves the reference 20 ps later, inside the lock criterion's 25 ps, so the cycles after it still
# hold lock. a fifth of it is 4 ps, over twice the 1.6 ps that the transistor run started in lock wanders from
# cycle to cycle at typical, and its pump pulses shift vctrl by well under a millivolt, so the pump current and
# the ring gain stay at their values at the lock point
STEP = 20e-12

# loop-gain scale: bounds of the search, and the fewest cycles that the fit takes
SCALE_LOW = 0.3
SCALE_HIGH = 3.0
SCALE_GRID = 25
FIT_CYCLES = 5


class AgreementError(clock.InputError):
    pass


# reference with a phase step
def reference_edges(fref_hz, start_s, cycles_before, step_s, cycles):
    """Start of each rising ramp; edges from cycles_before on come step_s later."""
    if not (math.isfinite(fref_hz) and fref_hz > 0 and math.isfinite(start_s) and start_s > 0):
        raise AgreementError(f"the reference needs a positive frequency and start time ({fref_hz}, {start_s})")
    if not 1 <= cycles_before < cycles:
        raise AgreementError(f"a step at cycle {cycles_before} lies outside cycles 1 to {cycles - 1}")
    if not (math.isfinite(step_s) and abs(step_s) < 0.25 / fref_hz):
        raise AgreementError(f"a step of {step_s} s is not within a quarter of the reference period")
    index = np.arange(cycles)
    return start_s + index / fref_hz + np.where(index >= cycles_before, step_s, 0.0)


# comparison
def checked(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"the {name} errors are not numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise AgreementError(f"the {name} errors are not a non-empty list of cycles")
    if not np.all(np.isfinite(array)):
        raise AgreementError(f"the {name} errors hold a value that is not finite")
    return array


def differences(measured_s, predicted_s, period_s=None):
    """Measured minus predicted error at each cycle, wrapped into half a period either side when period_s is given."""
    measured = checked(measured_s, "measured")
    predicted = checked(predicted_s, "predicted")
    if len(measured) != len(predicted):
        raise AgreementError(f"{len(measured)} measured and {len(predicted)} predicted cycles")
    difference = measured - predicted
    if period_s is not None:
        if not (math.isfinite(period_s) and period_s > 0):
            raise AgreementError(f"the reference period is {period_s}")
        difference = difference - period_s * np.round(difference / period_s)
    return difference


def largest_difference_pct(measured_s, predicted_s, scale_s, period_s=None):
    """Largest difference of the measured and predicted errors over the cycles, in percent of scale_s."""
    difference = differences(measured_s, predicted_s, period_s)
    if not (math.isfinite(scale_s) and scale_s != 0):
        raise AgreementError(f"the comparison has no step or start error to scale by ({scale_s})")
    return float(np.max(np.abs(difference)) / abs(scale_s) * 100)


def step_agreement_pct(measured_s, predicted_s, step_s):
    """Measured and predicted errors at the reference edges from the first one that moved."""
    return largest_difference_pct(measured_s, predicted_s, step_s)


# paired runs
def step_response(stepped_s, steady_s, period_s):
    """Errors of the stepped run less those of its steady twin at the same reference edges.

    The two runs share their start and differ only in the reference from the step on, so the start transient that
    the transistor run still carries through the judged cycles drops out of the difference to first order.
    """
    return differences(stepped_s, steady_s, period_s)


# model predictions
def step_prediction(params, band, trim, fref_hz, step_s, cycles, vctrl_volts):
    """Model errors at `cycles` reference edges from the first that moved, the loop locked before the step.

    vctrl_volts is the transistor loop's lock point, at which the regulator's gain and poles are taken. The errors
    are departures from the lock, so the first is minus the step.
    """
    if not math.isfinite(vctrl_volts):
        raise AgreementError(f"the lock point {vctrl_volts} is not finite")
    if cycles < 1:
        raise AgreementError(f"{cycles} cycles to predict")
    try:
        model = loop.Loop(params, band, trim, fref_hz, vctrl_volts)
        vlock = model.lock_point()
        errors = model.settle(0.0, cycles + 1, vlock, vlock, step_s=step_s, step_cycle=1)
    except (loop.ParameterError, ValueError) as problem:
        raise AgreementError(f"the model gives no step response: {problem}") from None
    return errors[1:]


# loop-gain scale
def scaled_pump(params, trim, scale):
    scaled = dict(params)
    scaled[f"pump_amps_{trim}"] = loop.need(params, f"pump_amps_{trim}") * scale
    return scaled


def fit_scale(measured_s, predict, low=SCALE_LOW, high=SCALE_HIGH):
    """Scale in low to high that minimises the summed square of measured minus predict(scale) over the cycles.

    A coarse geometric grid brackets the least sum before the bounded search. A scale at a bound means that the best
    fit lies there or beyond.
    """
    measured = checked(measured_s, "measured")
    if len(measured) < FIT_CYCLES:
        raise AgreementError(f"{len(measured)} measured cycles, the loop-gain fit takes {FIT_CYCLES} or more")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise AgreementError(f"the scale's bounds {low} and {high} make no search")

    # in picoseconds, so that the sums stay near unity for the search's tolerance
    def cost(scale):
        return float(np.sum((differences(measured, predict(scale)) * 1e12) ** 2))

    grid = np.geomspace(low, high, SCALE_GRID)
    costs = [cost(scale) for scale in grid]
    best = int(np.argmin(costs))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(cost, bounds=(left, right), method="bounded", options={"xatol": 1e-5})
    if not found.success or not math.isfinite(found.fun):
        raise AgreementError(f"the loop-gain fit did not converge: {found.message}")
    return float(found.x) if found.fun <= costs[best] else float(grid[best])


def gain_fit(params, band, trim, fref_hz, step_s, measured_s, vctrl_volts):
    """Scale of the pump current, so of the loop gain, at which the model best fits the measured response."""
    count = len(checked(measured_s, "measured"))
    return fit_scale(measured_s, lambda scale: step_prediction(scaled_pump(params, trim, scale), band, trim, fref_hz,
                                                               step_s, count, vctrl_volts))


def gain_pct(scale):
    if not (math.isfinite(scale) and scale > 0):
        raise AgreementError(f"the loop-gain scale is {scale}")
    return abs(scale - 1) * 100


def agreement_pct(step_pct, scale):
    """The figure: the larger of the step's difference and the loop-gain scale's distance from 1, in percent."""
    if not (math.isfinite(step_pct) and step_pct >= 0):
        raise AgreementError(f"the step's difference is {step_pct}")
    return max(step_pct, gain_pct(scale))


# measurement
def edge_states(time, reference, feedback, vctrl, vmid, threshold):
    """Reference edges with the nearest feedback edge's offset (feedback minus reference), vctrl and vmid there."""
    ref = clock.rising_edges(time, reference, threshold)
    fb = clock.rising_edges(time, feedback, threshold)
    if len(ref) == 0 or len(fb) == 0:
        raise AgreementError(f"{len(ref)} reference and {len(fb)} feedback edges")
    errors = clock.nearest_offsets(fb, ref)
    return ref, errors, np.interp(ref, time, vctrl), np.interp(ref, time, vmid)


