import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import clock  # noqa: E402
import lock_figures  # noqa: E402
from synthetic_lock import DELAY, clock_wave  # noqa: E402

FREF = 400e6
PERIOD = 1 / FREF
OUT_PERIOD = PERIOD / 8
PUMP = 20e-3
EDGE = 1e-12


def decaying(cycles=10, first=30e-12, last=5e-12):
    return first * (last / first) ** (np.arange(cycles + 1) / (cycles - 1))


def trapezoid(start, stop, height):
    times = np.array([start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2])
    return times, np.array([0.0, height, height, 0.0])


def cycle_table(
    errors,
    *,
    first_edge=2e-9,
    vdd=0.7,
    pulses=None,
    doublet=0.0,
    delay=DELAY,
    out_offsets=0.0,
    drop=(),
    extra=(),
    beta=0.0,
    modulated_until=np.inf,
    current=lambda t: np.full_like(t, -5e-3),
    stuck=None,
    seed=1,
):
    errors = np.asarray(errors, dtype=float)
    ref = first_edge + PERIOD * np.arange(len(errors))
    end = ref[-1] + 0.52 * PERIOD
    fb = ref + errors

    # output edge 8*j + slot belongs to reference edge j and drives feedback edge j
    first = -int((ref[0] - 0.2e-9) / OUT_PERIOD)
    last = int((end - ref[0]) / OUT_PERIOD) - 1
    index = np.arange(first, last + 1)
    cycle = np.clip(index // 8, 0, len(errors) - 1)
    offsets = np.broadcast_to(np.asarray(out_offsets, dtype=float), errors.shape)[cycle]
    nominal = ref[0] + index * OUT_PERIOD + errors[cycle] - delay + offsets
    displacement = beta * OUT_PERIOD / (2 * math.pi) * np.sin(2 * math.pi * FREF * nominal)
    rises = nominal + np.where(nominal < modulated_until, displacement, 0.0)
    falls = rises + OUT_PERIOD / 2

    position = {k: n for n, k in enumerate(index)}
    removed = [position[8 * j + slot] for j, slot in drop]
    keep_rises = np.delete(rises, removed)
    keep_falls = np.delete(falls, [n - 1 for n in removed])
    glitches = [rises[position[8 * j + slot]] for j, slot in extra]
    keep_rises = np.concatenate((keep_rises, [t + 0.6 * OUT_PERIOD for t in glitches]))
    keep_falls = np.concatenate((keep_falls, [t + 0.8 * OUT_PERIOD for t in glitches]))

    waves = {
        "v(ref)": clock_wave(ref, ref + PERIOD / 2, vdd),
        "v(xpll.fb)": clock_wave(fb, fb + PERIOD / 2, vdd),
        "v(clkp)": clock_wave(keep_rises, keep_falls, vdd),
    }

    # vctrl - vmid: one pump pulse between the ref and fb edges, up when fb lags
    if pulses is None:
        pulses = PUMP * np.sign(errors)
    pieces = []
    for edge, error, height in zip(ref, errors, pulses):
        if height != 0 and abs(error) >= 2 * EDGE:
            pieces.append(trapezoid(min(edge, edge + error), max(edge, edge + error), height))
        if doublet:
            pieces.append(trapezoid(edge, edge + 15e-12, -doublet))
            pieces.append(trapezoid(edge + 15e-12, edge + 30e-12, doublet))

    generator = np.random.default_rng(seed)
    fill = np.cumsum(generator.uniform(8e-12, 60e-12, int(end / 8e-12)))
    marks = [times for times, _ in waves.values()] + [times for times, _ in pieces]
    grid = np.concatenate([fill[fill < end], [0.0, end]] + marks)
    time = np.unique(grid[(grid >= 0) & (grid <= end)])

    across = np.zeros_like(time)
    for times, values in pieces:
        across += np.interp(time, times, values, left=0.0, right=0.0)
    vmid = 0.4 + 2e-3 * time / 1e-9

    table = {"time": time}
    for name, (times, values) in waves.items():
        table[name] = np.interp(time, times, values)
    for name, level in (stuck or {}).items():
        table[name] = np.full_like(time, level)
    table["v(xpll.vctrl)"] = vmid + across
    table["v(xpll.vmid)"] = vmid
    table["i(vsup)"] = current(time)
    return table, SimpleNamespace(ref=ref, fb=fb)


def figures(table, vdd=0.7, cycles=10, threshold=10e-12, tail=8):
    return lock_figures.cycle_figures(table, vdd, 8, cycles, threshold, tail=tail)


# boundaries for counting output edges

def reference_and_output(cycles, phase, jitter=None):
    boundaries = 1e-9 + PERIOD * np.arange(cycles + 1)
    index = np.arange(-32, 8 * (cycles + 4))
    edges = boundaries[0] + phase * OUT_PERIOD + index * OUT_PERIOD
    if jitter is not None:
        edges = edges + jitter(index)
    return boundaries, edges


def test_edges_on_reference_edges():
    # output edge 8*j lands 1 ps after reference edge j when j is even and 1 ps before it when j is odd
    boundaries, edges = reference_and_output(12, 0.0, lambda index: np.where((index // 8) % 2 == 0, 1e-12, -1e-12))

    plain = clock.edge_counts(edges, boundaries)
    assert np.array_equal(plain, np.tile([9, 7], 6))

    shifted = clock.count_boundaries(boundaries, edges)
    counts = clock.edge_counts(edges, shifted)
    assert np.array_equal(counts, np.full(12, 8))
    assert np.abs(shifted - boundaries) == pytest.approx(np.full(13, OUT_PERIOD / 2), abs=0.1e-12)
    assert np.ptp(shifted - boundaries) < 1e-18


@pytest.mark.parametrize("phase, shift", [(0.25, -0.25), (0.75, 0.25)])
def test_edges_at_quarter_period(phase, shift):
    boundaries, edges = reference_and_output(12, phase)
    shifted = clock.count_boundaries(boundaries, edges)
    assert shifted - boundaries == pytest.approx(np.full(13, shift * OUT_PERIOD), abs=1e-16)
    assert np.array_equal(clock.edge_counts(edges, shifted), np.full(12, 8))


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_edges_leave_boundaries(count):
    boundaries = 1e-9 + PERIOD * np.arange(11)
    edges = boundaries[:count] + 0.3 * OUT_PERIOD
    shifted = clock.count_boundaries(boundaries, edges)
    assert np.array_equal(shifted, 1e-9 + PERIOD * np.arange(11))


@pytest.mark.parametrize("phase", np.linspace(0, 1, 17))
def test_shift_midway_between_edges(phase):
    boundaries, edges = reference_and_output(12, phase)
    shift = clock.count_boundaries(boundaries, edges) - boundaries
    assert np.all(np.abs(shift) <= OUT_PERIOD / 2 * (1 + 1e-12))
    gap = clock.nearest_offsets(edges, boundaries + shift)
    assert np.abs(gap) == pytest.approx(np.full(13, OUT_PERIOD / 2), abs=1e-16)


def test_shift_bounded_for_random_edges():
    generator = np.random.default_rng(7)
    for _ in range(200):
        period = generator.uniform(100e-12, 500e-12)
        edges = np.sort(generator.uniform(0, 40 * period, generator.integers(2, 60)))
        boundaries = generator.uniform(0, 40 * period) + np.arange(6) * generator.uniform(1, 9) * period
        edge_period = float(np.median(np.diff(edges)))
        shift = clock.count_boundaries(boundaries, edges) - boundaries
        assert np.all(np.abs(shift) <= edge_period / 2 * (1 + 1e-12))


# phase error and the sign of each correction

def test_lagging_feedback_corrected():
    table, _ = cycle_table(decaying())
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(30.0, abs=1e-3)
    assert result["error_last_ps"] == pytest.approx(5.0, abs=1e-3)
    assert result["corrections_judged"] == 6
    assert result["correction_ok"] == 1
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 8, 1)


def test_lagging_feedback_wrong_sign():
    errors = decaying()
    table, _ = cycle_table(errors, pulses=-PUMP * np.sign(errors))
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(30.0, abs=1e-3)
    assert result["corrections_judged"] == 6
    assert result["correction_ok"] == 0


def test_leading_feedback_corrected():
    table, _ = cycle_table(-decaying())
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(-30.0, abs=1e-3)
    assert result["error_last_ps"] == pytest.approx(-5.0, abs=1e-3)
    assert result["corrections_judged"] == 6
    assert result["correction_ok"] == 1


def test_leading_feedback_wrong_sign():
    errors = -decaying()
    table, _ = cycle_table(errors, pulses=-PUMP * np.sign(errors))
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(-30.0, abs=1e-3)
    assert result["correction_ok"] == 0


def test_ringing_error_corrected():
    # the sign flips every cycle, so a window wider or off centre takes in a neighbour's opposite pulse
    errors = 30e-12 * (-0.85) ** np.arange(11)
    table, _ = cycle_table(errors)
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(30.0, abs=1e-3)
    assert result["error_last_ps"] == pytest.approx(-30 * 0.85**9, abs=1e-3)
    assert result["corrections_judged"] == 7
    assert result["correction_ok"] == 1


@pytest.mark.parametrize("cycle, height, correct", [(3, -PUMP, 0), (3, 0.0, 0), (8, -PUMP, 1), (0, -PUMP, 0)])
def test_one_cycle_out_of_sign(cycle, height, correct):
    # cycles 0 to 5 are judged at 10 ps, cycle 8 (6.1 ps) is not
    errors = decaying()
    pulses = PUMP * np.sign(errors)
    pulses[cycle] = height
    table, _ = cycle_table(errors, pulses=pulses)
    result = figures(table)
    assert result["corrections_judged"] == 6
    assert result["correction_ok"] == correct


@pytest.mark.parametrize("threshold, judged", [(10e-12, 6), (12e-12, 5), (25e-12, 1), (31e-12, 0)])
def test_threshold(threshold, judged):
    table, _ = cycle_table(decaying())
    result = figures(table, threshold=threshold)
    assert result["corrections_judged"] == judged
    assert result["correction_ok"] == int(judged > 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_small_errors_not_judged(sign):
    table, _ = cycle_table(sign * np.full(11, 4e-12))
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(sign * 4.0, abs=1e-3)
    assert result["corrections_judged"] == 0
    assert result["correction_ok"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_not_peak(sign):
    # a zero-area doublet five times the pump pulse, negative first, rides on every reference edge
    table, _ = cycle_table(sign * decaying(), doublet=5 * PUMP)
    result = figures(table)
    assert result["corrections_judged"] == 6
    assert result["correction_ok"] == 1


# output edges per reference cycle

def test_output_edges_on_reference_edges():
    jitter = np.where(np.arange(11) % 2 == 0, 1e-12, -1e-12)
    table, _ = cycle_table(np.zeros(11), delay=0.0, out_offsets=jitter)
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 8, 1)


def test_missing_output_edge():
    table, _ = cycle_table(decaying(), drop=[(4, 3)])
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (7, 8, 0)
    assert result["correction_ok"] == 1


def test_extra_output_edge():
    table, _ = cycle_table(decaying(), extra=[(6, 5)])
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 9, 0)


@pytest.mark.parametrize("drop, extra", [((2, 2), (7, 4)), ((7, 4), (2, 2))])
def test_count_extremes_either_order(drop, extra):
    table, _ = cycle_table(decaying(), drop=[drop], extra=[extra])
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (7, 9, 0)


@pytest.mark.parametrize("cycle, ok", [(0, 0), (7, 0), (8, 1), (9, 1)])
def test_only_requested_cycles_counted(cycle, ok):
    table, _ = cycle_table(decaying(), drop=[(cycle, 3)])
    result = figures(table, cycles=8)
    assert result["count_ok"] == ok
    assert result["count_min"] == 7 + ok


# spur and power over the last cycles

def test_spur_known_beta():
    table, _ = cycle_table(np.full(11, 12e-12), beta=0.02)
    single = figures(table)["spur_dbc"]
    assert single == pytest.approx(20 * math.log10(0.01), abs=0.5)

    table, _ = cycle_table(np.full(11, 12e-12), beta=0.04)
    assert figures(table)["spur_dbc"] - single == pytest.approx(6.02, abs=0.1)


def test_clean_clock_has_no_spur():
    table, _ = cycle_table(np.full(11, 12e-12))
    assert figures(table)["spur_dbc"] < -150


def test_spur_over_tail_only():
    errors = np.full(11, 12e-12)
    until = 2e-9 + 2 * PERIOD - OUT_PERIOD
    table, _ = cycle_table(errors, beta=0.05, modulated_until=until)
    assert figures(table, tail=8)["spur_dbc"] < -150
    assert figures(table, tail=10)["spur_dbc"] > -60


@pytest.mark.parametrize("vdd, milliwatts", [(0.7, 3.5), (0.665, 3.325), (0.735, 3.675)])
def test_power_constant_current(vdd, milliwatts):
    table, _ = cycle_table(decaying(), vdd=vdd)
    result = figures(table, vdd=vdd)
    assert result["power_mw"] == pytest.approx(milliwatts, abs=1e-6)
    assert result["correction_ok"] == 1


@pytest.mark.parametrize("length, cycles, tail", [(10, 10, 8), (10, 10, 4), (13, 10, 8), (13, 12, 3)])
def test_power_over_tail_only(length, cycles, tail):
    settle = 2e-9 + (cycles - tail - 0.5) * PERIOD

    def current(t):
        step = np.where(t < settle, -40e-3, 0.0)
        return step - 2e-3 - 4e-3 * t / 30e-9

    table, run = cycle_table(decaying(length), current=current)
    result = figures(table, cycles=cycles, tail=tail)
    middle = (run.ref[cycles - tail] + run.ref[cycles]) / 2
    expected = (2e-3 + 4e-3 * middle / 30e-9) * 0.7 * 1e3
    assert result["power_mw"] == pytest.approx(expected, abs=1e-6)


# missing input

def test_too_few_cycles():
    table, _ = cycle_table(decaying())
    assert figures(table, cycles=10)["count_ok"] == 1
    with pytest.raises(clock.InputError, match="10 full reference cycles"):
        figures(table, cycles=11)


def test_no_reference():
    table, _ = cycle_table(decaying(), stuck={"v(ref)": 0.0})
    with pytest.raises(clock.InputError, match="0 full reference cycles"):
        figures(table)


@pytest.mark.parametrize("name", ["v(xpll.fb)", "v(clkp)"])
@pytest.mark.parametrize("level", [0.0, 0.7])
def test_dead_clock(name, level):
    table, _ = cycle_table(decaying(), stuck={name: level})
    with pytest.raises(clock.InputError, match="no rising edge"):
        figures(table)


def test_first_window_before_data():
    table, _ = cycle_table(decaying(), first_edge=1e-9)
    with pytest.raises(clock.InputError):
        figures(table)


def test_window_longer_than_run():
    table, _ = cycle_table(decaying())
    with pytest.raises(clock.InputError, match="no window"):
        lock_figures.cycle_figures(table, 0.7, 8, 6, 10e-12, tail=8)
