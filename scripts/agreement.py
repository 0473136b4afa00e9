import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import clock  # noqa: E402
import loop  # noqa: E402

# the step moves the reference 20 ps later, inside the lock criterion's 25 ps, so the cycles after it still
# hold lock. a fifth of it is 4 ps, over twice the 1.6 ps that the transistor run started in lock wanders from
# cycle to cycle at typical, and its pump pulses shift vctrl by well under a millivolt, so the pump current and
# the ring gain stay at their values at the lock point
STEP = 20e-12
EDGE = 30e-12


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


def reference_source(fref_hz, start_s, cycles_before, step_s, cycles, edge_s=EDGE):
    """Source line that replaces vrefsrc: the stimulus's pulse train with its edges from cycles_before on moved.

    Each cycle rises over edge_s from its start, stays high for half a period less edge_s and falls over edge_s,
    as the pulse source does; after the last of `cycles` cycles the source stays low.
    """
    half = 0.5 / fref_hz
    if not (math.isfinite(edge_s) and 0 < edge_s < half / 2):
        raise AgreementError(f"an edge of {edge_s} s does not fit a quarter of the reference period")
    points = [("0", "0")]
    for rise in reference_edges(fref_hz, start_s, cycles_before, step_s, cycles):
        for time, level in ((rise, "0"), (rise + edge_s, "{vdd}"), (rise + half, "{vdd}"),
                            (rise + half + edge_s, "0")):
            points.append((f"{time:.15g}", level))
    lines = ["vrefsrc refsrc 0 pwl("]
    for n in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time} {level}" for time, level in points[n:n + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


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


def settling_agreement_pct(measured_s, predicted_s, start_error_s, period_s):
    """Measured and predicted errors at every reference edge of the settling run, the first included.

    An error near half a period is paired with the feedback edge on either side, so one run can show it a period
    away from the other; the differences are therefore taken modulo the reference period.
    """
    return largest_difference_pct(measured_s, predicted_s, start_error_s, period_s)


# model predictions
def step_prediction(params, band, trim, fref_hz, step_s, cycles, state, lock):
    """Model errors at `cycles` reference edges from the first that moved, from the state at the edge before it.

    state and lock are (error in seconds, vctrl, vmid) at the last reference edge before the step and averaged
    over the locked edges before it. The model starts from its own lock point, offset by the transistor loop's
    departure from its lock, and the transistor's static error is added back. This keeps out the leakage that sets
    the static error and the difference of the two lock points, which the model does not hold.
    """
    error, vctrl, vmid = (float(value) for value in state)
    lock_error, lock_vctrl, lock_vmid = (float(value) for value in lock)
    if not all(math.isfinite(value) for value in (error, vctrl, vmid, lock_error, lock_vctrl, lock_vmid)):
        raise AgreementError(f"the state {state} or lock {lock} holds a value that is not finite")
    if cycles < 1:
        raise AgreementError(f"{cycles} cycles to predict")
    try:
        model = loop.Loop(params, band, trim, fref_hz, lock_vctrl)
        vlock = model.lock_point()
        errors = model.settle(error - lock_error, cycles + 1, vlock + vctrl - lock_vctrl, vlock + vmid - lock_vmid,
                              step_s=step_s, step_cycle=1)
    except (loop.ParameterError, ValueError) as problem:
        raise AgreementError(f"the model gives no step response: {problem}") from None
    return lock_error + errors[1:]


def settling_prediction(params, band, trim, fref_hz, start_error_s, vctrl_volts, vmid_volts, cycles):
    """Model errors at `cycles` reference edges from the settling run's first, with its state there."""
    try:
        model = loop.Loop(params, band, trim, fref_hz, vctrl_volts)
        return model.settle(start_error_s, cycles, vctrl_volts, vmid_volts)
    except (loop.ParameterError, ValueError) as problem:
        raise AgreementError(f"the model gives no settling run: {problem}") from None


# measurement
def edge_states(time, reference, feedback, vctrl, vmid, threshold):
    """Reference edges with the nearest feedback edge's offset (feedback minus reference), vctrl and vmid there."""
    ref = clock.rising_edges(time, reference, threshold)
    fb = clock.rising_edges(time, feedback, threshold)
    if len(ref) == 0 or len(fb) == 0:
        raise AgreementError(f"{len(ref)} reference and {len(fb)} feedback edges")
    errors = clock.nearest_offsets(fb, ref)
    return ref, errors, np.interp(ref, time, vctrl), np.interp(ref, time, vmid)


def step_figures(table, vdd, skip, before, after, step_s, params, band, trim, fref_hz):
    """Agreement of the transistor run with the model after the step.

    table holds the transistor run's columns (v(xpll.vctrl) and v(xpll.vmid) among them), with the reference
    from reference_source(fref_hz, tref, skip + before, step_s, skip + before + after + 1). The lock is the mean
    over the `before` edges after the first `skip`, and the state is that of the last of them.
    """
    ref, errors, vctrl, vmid = edge_states(table["time"], table["v(ref)"], table["v(xpll.fb)"],
                                           table["v(xpll.vctrl)"], table["v(xpll.vmid)"], vdd / 2)
    if before < 1 or after < 1:
        raise AgreementError(f"{before} cycles before and {after} after the step")
    if len(ref) < skip + before + after:
        raise AgreementError(f"the run holds {len(ref)} reference edges, the step needs {skip + before + after}")
    locked = slice(skip, skip + before)
    last = skip + before - 1
    lock = (np.mean(errors[locked]), np.mean(vctrl[locked]), np.mean(vmid[locked]))
    predicted = step_prediction(params, band, trim, fref_hz, step_s, after, (errors[last], vctrl[last], vmid[last]),
                                lock)
    measured = errors[skip + before:skip + before + after]
    return {
        "step_ps": step_s * 1e12,
        "step_lock_error_ps": lock[0] * 1e12,
        "step_first_ps": float(measured[0]) * 1e12,
        "step_last_ps": float(measured[-1]) * 1e12,
        "step_model_last_ps": float(predicted[-1]) * 1e12,
        "step_agree_pct": step_agreement_pct(measured, predicted, step_s),
    }


def settling_figures(table, vdd, params, band, trim, fref_hz, cycles):
    """Agreement of the settling run with the model over its first `cycles` reference edges.

    table holds the settling run's columns (v(ref), v(fb), v(vctrl), v(vmid)); the model starts from the error,
    vctrl and vmid measured at the first reference edge. The start from the tap swings the error far beyond its
    start value, so the largest difference is judged as a share of the largest measured error, and printed as a
    share of the start error too.
    """
    ref, errors, vctrl, vmid = edge_states(table["time"], table["v(ref)"], table["v(fb)"], table["v(vctrl)"],
                                           table["v(vmid)"], vdd / 2)
    if cycles < 1 or len(ref) < cycles:
        raise AgreementError(f"the run holds {len(ref)} reference edges, the comparison needs {cycles}")
    predicted = settling_prediction(params, band, trim, fref_hz, errors[0], vctrl[0], vmid[0], cycles)
    measured = errors[:cycles]
    difference = differences(measured, predicted, 1 / fref_hz)
    swing = float(np.max(np.abs(measured)))
    return {
        "settle_start_error_ps": float(errors[0]) * 1e12,
        "settle_swing_ps": swing * 1e12,
        "settle_worst_cycle": int(np.argmax(np.abs(difference))),
        "settle_model_last_ps": float(predicted[-1]) * 1e12,
        "settle_agree_pct": largest_difference_pct(measured, predicted, swing, 1 / fref_hz),
        "settle_agree_start_pct": settling_agreement_pct(measured, predicted, errors[0], 1 / fref_hz),
    }
