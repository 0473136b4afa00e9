import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock  # noqa: E402

PHASE_LIMIT = 25e-12
DRIFT_LIMIT = 5e-12
DRIFT_SPAN = 8


def environment_value(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise clock.InputError(f"{name} is not set")
    return value


def supply_voltage(environ):
    text = environment_value(environ, "SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise clock.InputError(f"SIGNOFF_VDD is not a number: {text}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise clock.InputError(f"SIGNOFF_VDD is not a positive voltage: {text}")
    return vdd


def window_figures(time, reference, feedback, output, vdd, divide, cycles):
    """Lock figures over the last cycles of the reference; output edges are counted per reference period."""
    threshold = vdd / 2
    ref = clock.rising_edges(time, reference, threshold)
    fb = clock.rising_edges(time, feedback, threshold)
    out = clock.rising_edges(time, output, threshold)

    if len(ref) < cycles + 1:
        raise clock.InputError(
            f"the run holds {max(len(ref) - 1, 0)} full reference cycles, the window needs {cycles}"
        )
    boundaries = ref[-(cycles + 1):]
    figures = {"locked": 0}

    counts = clock.edge_counts(out, clock.count_boundaries(boundaries, out))
    figures["count_min"] = int(counts.min())
    figures["count_max"] = int(counts.max())
    locked = bool(np.all(counts == divide))

    # pair each reference edge that opens a window cycle with its nearest feedback edge
    problems = []
    if len(fb) == 0:
        problems.append("the feedback clock has no rising edge, so the phase error is undefined")
        locked = False
    else:
        errors = clock.nearest_offsets(fb, boundaries[:-1])
        drift = clock.phase_drift(errors, DRIFT_SPAN)
        figures["phase_error_ps"] = float(np.mean(errors)) * 1e12
        figures["phase_drift_ps"] = drift * 1e12
        locked = locked and bool(np.all(np.abs(errors) <= PHASE_LIMIT)) and abs(drift) <= DRIFT_LIMIT

    figures["locked"] = int(locked)
    return figures, problems, (boundaries[0], boundaries[-1])


def lock_figures(folder, vdd, divide, cycles):
    table = clock.read_table(folder / "lock.dat")
    cpu = clock.read_cpu_seconds(folder / "run.log")
    time = table["time"]
    figures, problems, (start, stop) = window_figures(
        time, table["v(ref)"], table["v(xpll.fb)"], table["v(clkp)"], vdd, divide, cycles
    )
    problems = [f"v(xpll.fb): {problem}" for problem in problems]
    out = clock.rising_edges(time, table["v(clkp)"], vdd / 2)
    try:
        figures["spur_dbc"] = clock.sideband_dbc(out, start, stop, cycles / (stop - start))
    except clock.InputError as error:
        problems.append(f"v(clkp): {error}")
    figures["ripple_mv"] = clock.peak_to_peak(time, table["v(xpll.vctrl)"], start, stop) * 1e3
    figures["power_mw"] = -clock.mean_value(time, table["i(vsup)"], start, stop) * vdd * 1e3
    figures["sim_time_ns"] = time[-1] * 1e9
    figures["cpu_s"] = cpu
    figures["window_start_ns"] = start * 1e9
    return figures, problems


def cycle_figures(table, vdd, divide, cycles, threshold, lock_error, capacitors, skip=0, tail=8, hold=None):
    """Count and correction over cycles of a short run started near lock, after the first skip cycles.

    Each reference edge is paired with its nearest feedback edge (error positive when the feedback lags). The count
    is the number of output edges between the feedback edges of successive reference edges, so a feedback edge that
    is missing, doubled or a cycle away shows as a wrong count. The filter charge of a cycle is taken from vctrl and
    vmid at successive reference edges, weighted by capacitors (on vctrl, on vmid). A cycle whose error lies at
    least threshold away from lock_error, the static error of the settled loop, is judged: its charge must have the
    sign of that offset, as the pump then works against the error and against the leakage that sets lock_error.
    With hold given, every error must also lie within hold of lock_error.
    """
    time = table["time"]
    ref = clock.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = clock.rising_edges(time, table["v(xpll.fb)"], vdd / 2)
    out = clock.rising_edges(time, table["v(clkp)"], vdd / 2)
    if len(ref) < skip + cycles + 1:
        raise clock.InputError(f"the run holds {max(len(ref) - 1, 0)} full reference cycles, it needs {skip + cycles}")
    if len(fb) == 0 or len(out) == 0:
        raise clock.InputError("the feedback or output clock has no rising edge")
    if cycles < tail:
        raise clock.InputError(f"{cycles} cycles leave no window of {tail} for the spur and power")
    ref = ref[skip:skip + cycles + 1]
    period = float(np.mean(np.diff(ref)))

    errors = clock.nearest_offsets(fb, ref)
    apart = np.all(np.abs(errors) < period / 2)
    counts = clock.edge_counts(out, ref + errors)
    on_control, on_middle = capacitors
    charges = (on_control * np.diff(np.interp(ref, time, table["v(xpll.vctrl)"]))
               + on_middle * np.diff(np.interp(ref, time, table["v(xpll.vmid)"])))
    offsets = errors[:-1] - lock_error
    judged = np.abs(offsets) >= threshold
    agree = (np.sign(charges) == np.sign(offsets))[judged]

    start, stop = ref[-(tail + 1)], ref[-1]
    figures = {
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "count_ok": int(bool(apart) and bool(np.all(counts == divide))),
        "error_first_ps": float(errors[0]) * 1e12,
        "error_last_ps": float(errors[-1]) * 1e12,
        "corrections_judged": int(np.sum(judged)),
        "correction_ok": int(bool(np.any(judged)) and bool(np.all(agree))),
        "spur_dbc": clock.sideband_dbc(out, start, stop, tail / (stop - start)),
        "power_mw": -clock.mean_value(time, table["i(vsup)"], start, stop) * vdd * 1e3,
    }
    if hold is not None:
        offset = float(np.max(np.abs(errors - lock_error)))
        figures["hold_max_ps"] = offset * 1e12
        figures["hold_ok"] = int(bool(apart) and offset <= hold)
    return figures


FORMATS = {
    "locked": "{:d}",
    "count_min": "{:d}",
    "count_max": "{:d}",
    "phase_error_ps": "{:.3f}",
    "phase_drift_ps": "{:.3f}",
    "spur_dbc": "{:.2f}",
    "ripple_mv": "{:.3f}",
    "power_mw": "{:.4f}",
    "sim_time_ns": "{:.3f}",
    "cpu_s": "{:.2f}",
    "window_start_ns": "{:.3f}",
}


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="figures of the closed-loop lock bench from $SIGNOFF_DIR/lock.dat")
    parser.add_argument("--divide", type=int, default=8, help="output edges per reference cycle (8)")
    parser.add_argument("--cycles", type=int, default=32, help="reference cycles in the window at the end of the run (32)")
    args = parser.parse_args(argv)
    if args.divide < 1 or args.cycles < 2 * DRIFT_SPAN:
        parser.error(f"--divide must be at least 1 and --cycles at least {2 * DRIFT_SPAN}")

    corner = environ.get("SIGNOFF_CORNER", "no corner")
    try:
        folder = Path(environment_value(environ, "SIGNOFF_DIR"))
        vdd = supply_voltage(environ)
        figures, problems = lock_figures(folder, vdd, args.divide, args.cycles)
    except clock.InputError as error:
        print(f"lock_figures: {corner}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = FORMATS[name].format(value)
        if text.startswith("-") and float(text) == 0:
            text = text[1:]
        print(f"{name} = {text}")
    for problem in problems:
        print(f"lock_figures: {corner}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
