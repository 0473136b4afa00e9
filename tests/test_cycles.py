import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import clock  # noqa: E402
import lock_figures  # noqa: E402
from synthetic_lock import DELAY, clock_wave, edit_edges  # noqa: E402

FREF = 400e6
PERIOD = 1 / FREF
OUT_PERIOD = PERIOD / 8
PS = 1e-12


def settling(lock=20.0, first=60.0, ratio=0.7, edges=11):
    return (lock + (first - lock) * ratio ** np.arange(edges)) * PS


def cycle_table(
    errors,
    *,
    vdd=0.7,
    delay=DELAY,
    out_offsets=0.0,
    drop=(),
    extra=(),
    fb_drop=(),
    beta=0.0,
    modulated_until=np.inf,
    current=lambda t: np.full_like(t, -5e-3),
    stuck=None,
    seed=1,
    lock=20 * PS,
    charges=None,
    control=None,
):
    errors = np.asarray(errors, dtype=float)
    ref = 2e-9 + PERIOD * np.arange(len(errors))
    end = ref[-1] + 0.52 * PERIOD
    fb = np.delete(ref + errors, list(fb_drop))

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
    keep_rises, keep_falls = edit_edges(rises, falls, position, 8, OUT_PERIOD, drop, extra)

    waves = {
        "v(ref)": clock_wave(ref, ref + PERIOD / 2, vdd),
        "v(xpll.fb)": clock_wave(fb, fb + PERIOD / 2, vdd),
        "v(clkp)": clock_wave(keep_rises, keep_falls, vdd),
    }

    generator = np.random.default_rng(seed)
    fill = np.cumsum(generator.uniform(8e-12, 60e-12, int(end / 8e-12)))
    grid = np.concatenate([fill[fill < end], [0.0, end]] + [times for times, _ in waves.values()])
    time = np.unique(grid[(grid >= 0) & (grid <= end)])

    table = {"time": time}
    for name, (times, values) in waves.items():
        table[name] = np.interp(time, times, values)
    for name, level in (stuck or {}).items():
        table[name] = np.full_like(time, level)
    # vmid steps by 1 uV for each ps of offset from the lock error unless charges says otherwise
    steps = (errors[:-1] - lock) / PS * 1e-6 if charges is None else np.asarray(charges, dtype=float)
    middle = 0.4 + np.concatenate(([0.0], np.cumsum(steps)))
    table["v(xpll.vmid)"] = np.interp(time, ref, middle)
    extra_control = np.zeros(len(ref)) if control is None else np.concatenate(([0.0], np.cumsum(control)))
    table["v(xpll.vctrl)"] = np.interp(time, ref, middle + extra_control)
    table["i(vsup)"] = current(time)
    return table, SimpleNamespace(ref=ref, fb=fb, rises=np.sort(keep_rises))


CAPACITORS = (1.33e-12, 40e-12)


def figures(table, vdd=0.7, cycles=10, threshold=10 * PS, lock_error=20 * PS, skip=0, tail=8, capacitors=CAPACITORS):
    return lock_figures.cycle_figures(table, vdd, 8, cycles, threshold, lock_error, capacitors, skip=skip, tail=tail)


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


# phase error and the sign of the filter charge

def test_lagging_error_settles_to_lock_error():
    # offsets 40, 28, 19.6, 13.7, 9.6 ps: four cycles at or above 10 ps
    table, _ = cycle_table(settling())
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(60.0, abs=1e-3)
    assert result["error_last_ps"] == pytest.approx(20 + 40 * 0.7**10, abs=1e-3)
    assert result["corrections_judged"] == 4
    assert result["correction_ok"] == 1
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 8, 1)


def test_lagging_error_with_charge_of_wrong_sign():
    errors = settling()
    table, _ = cycle_table(errors, charges=-(errors[:-1] - 20 * PS) / PS * 1e-6)
    result = figures(table)
    assert result["corrections_judged"] == 4
    assert result["correction_ok"] == 0


def test_leading_error_settles_to_lock_error():
    table, _ = cycle_table(settling(lock=-20.0, first=-60.0), lock=-20 * PS)
    result = figures(table, lock_error=-20 * PS)
    assert result["error_first_ps"] == pytest.approx(-60.0, abs=1e-3)
    assert result["error_last_ps"] == pytest.approx(-20 - 40 * 0.7**10, abs=1e-3)
    assert result["corrections_judged"] == 4
    assert result["correction_ok"] == 1


def test_leading_error_with_charge_of_wrong_sign():
    errors = settling(lock=-20.0, first=-60.0)
    table, _ = cycle_table(errors, charges=-(errors[:-1] + 20 * PS) / PS * 1e-6)
    result = figures(table, lock_error=-20 * PS)
    assert result["corrections_judged"] == 4
    assert result["correction_ok"] == 0


def test_lock_error_sets_the_sign():
    # errors near 0 ps with charges that hold them at +20 ps are judged against +20 ps, not against 0
    errors = np.full(11, 0.0)
    table, _ = cycle_table(errors)
    assert figures(table, lock_error=20 * PS)["correction_ok"] == 1
    assert figures(table, lock_error=-20 * PS)["correction_ok"] == 0


@pytest.mark.parametrize("cycle, correct", [(None, 1), (0, 0), (3, 0), (4, 1), (9, 1)])
def test_one_cycle_of_wrong_sign(cycle, correct):
    # cycles 0 to 3 are judged; a wrong sign in a cycle below the threshold is not
    errors = settling()
    steps = (errors[:-1] - 20 * PS) / PS * 1e-6
    if cycle is not None:
        steps[cycle] = -steps[cycle]
    table, _ = cycle_table(errors, charges=steps)
    assert figures(table)["correction_ok"] == correct


@pytest.mark.parametrize("control, correct", [(-100e-6, 0), (-10e-6, 1)])
def test_charge_on_vctrl_counts(control, correct):
    # 40 pF times 1 uV on vmid against 1.33 pF times the step on vctrl
    errors = np.full(11, 40 * PS)
    table, _ = cycle_table(errors, charges=np.full(10, 1e-6), control=np.full(10, control))
    assert figures(table)["correction_ok"] == correct


@pytest.mark.parametrize("threshold, judged", [(10, 4), (14, 3), (30, 1), (41, 0)])
def test_threshold(threshold, judged):
    table, _ = cycle_table(settling())
    result = figures(table, threshold=threshold * PS)
    assert result["corrections_judged"] == judged
    assert result["correction_ok"] == int(judged > 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_small_offsets_not_judged(sign):
    errors = sign * (20 + 8 * 0.7 ** np.arange(11)) * PS
    table, _ = cycle_table(errors, lock=sign * 20 * PS)
    result = figures(table, lock_error=sign * 20 * PS)
    assert result["error_first_ps"] == pytest.approx(sign * 28.0, abs=1e-3)
    assert result["corrections_judged"] == 0
    assert result["correction_ok"] == 0


# cycles skipped at the start

@pytest.mark.parametrize("skip", [1, 2, 3])
def test_skip_moves_first_error(skip):
    table, _ = cycle_table(settling(edges=14))
    result = figures(table, skip=skip)
    assert result["error_first_ps"] == pytest.approx(20 + 40 * 0.7**skip, abs=1e-3)
    assert result["error_last_ps"] == pytest.approx(20 + 40 * 0.7 ** (skip + 10), abs=1e-3)
    assert result["corrections_judged"] == 4 - skip


@pytest.mark.parametrize("cycle, correct", [(0, 1), (1, 1), (2, 0)])
def test_skip_wrong_sign(cycle, correct):
    errors = (20 + 40 * 0.85 ** np.arange(13)) * PS
    steps = (errors[:-1] - 20 * PS) / PS * 1e-6
    steps[cycle] = -steps[cycle]
    table, _ = cycle_table(errors, charges=steps)
    result = figures(table, skip=2, threshold=5 * PS)
    assert result["correction_ok"] == correct


@pytest.mark.parametrize("cycle, ok", [(0, 1), (1, 1), (2, 0), (9, 0), (10, 1)])
def test_skip_count(cycle, ok):
    table, _ = cycle_table(settling(edges=13), drop=[(cycle, 3)])
    result = figures(table, cycles=8, skip=2)
    assert result["count_ok"] == ok
    assert result["count_min"] == 7 + ok


# output edges per reference cycle

def test_output_edges_on_reference_edges():
    # output edge 8*j lands 1 ps after reference edge j when j is even and 1 ps before it when j is odd
    jitter = np.where(np.arange(11) % 2 == 0, 1.0, -1.0) * PS
    table, run = cycle_table(DELAY + jitter)
    assert np.array_equal(clock.edge_counts(run.rises, run.ref), np.tile([9, 7], 5))
    result = figures(table, lock_error=DELAY)
    assert result["error_first_ps"] == pytest.approx(41.0, abs=1e-3)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 8, 1)


def test_missing_output_edge():
    table, _ = cycle_table(settling(), drop=[(4, 3)])
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (7, 8, 0)
    assert result["correction_ok"] == 1


def test_extra_output_edge():
    table, _ = cycle_table(settling(), extra=[(6, 5)])
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 9, 0)


@pytest.mark.parametrize("drop, extra", [((2, 2), (7, 4)), ((7, 4), (2, 2))])
def test_count_extremes_either_order(drop, extra):
    table, _ = cycle_table(settling(), drop=[drop], extra=[extra])
    result = figures(table)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (7, 9, 0)


@pytest.mark.parametrize("cycle, ok", [(0, 0), (7, 0), (8, 1), (9, 1)])
def test_only_requested_cycles_counted(cycle, ok):
    table, _ = cycle_table(settling(), drop=[(cycle, 3)])
    result = figures(table, cycles=8)
    assert result["count_ok"] == ok
    assert result["count_min"] == 7 + ok


@pytest.mark.parametrize("missing", [0, 5, 10])
def test_missing_feedback_edge(missing):
    # the reference edge without its own feedback edge pairs with its neighbour's
    table, _ = cycle_table(settling(), fb_drop=[missing])
    result = figures(table)
    assert result["count_ok"] == 0
    assert result["count_min"] == 0


def test_missing_feedback_edge_after_window():
    table, _ = cycle_table(settling(edges=12), fb_drop=[11])
    result = figures(table)
    assert result["count_ok"] == 1
    assert result["error_last_ps"] == pytest.approx(20 + 40 * 0.7**10, abs=1e-3)


def test_feedback_slips_a_cycle():
    # the divider slips, so feedback edge 5 comes 1.5 output periods after the output edge that should drive it
    slip = np.zeros(11)
    slip[5] = 1.5 * OUT_PERIOD
    table, _ = cycle_table(settling() + slip, out_offsets=-slip)
    result = figures(table)
    assert result["error_first_ps"] == pytest.approx(60.0, abs=1e-3)
    assert result["count_ok"] == 0
    assert (result["count_min"], result["count_max"]) == (7, 9)


@pytest.mark.parametrize("lag, ok", [(0.45, 1), (0.6, 0)])
def test_last_feedback_edge_half_period_late(lag, ok):
    # the output stalls before edge 80, so the last cycle still holds 8 edges and only the error can flag it
    errors = np.concatenate((np.full(10, 20 * PS), [lag * PERIOD, lag * PERIOD]))
    table, _ = cycle_table(errors)
    result = figures(table)
    assert result["error_last_ps"] == pytest.approx(lag * PERIOD / PS, abs=1e-3)
    assert (result["count_min"], result["count_max"], result["count_ok"]) == (8, 8, ok)


# spur and power over the last cycles

def test_spur_known_beta():
    table, _ = cycle_table(np.full(11, 20 * PS), beta=0.02)
    single = figures(table)["spur_dbc"]
    assert single == pytest.approx(20 * math.log10(0.01), abs=0.5)

    table, _ = cycle_table(np.full(11, 20 * PS), beta=0.04)
    assert figures(table)["spur_dbc"] - single == pytest.approx(6.02, abs=0.1)


def test_clean_clock_has_no_spur():
    table, _ = cycle_table(np.full(11, 20 * PS))
    assert figures(table)["spur_dbc"] < -150


@pytest.mark.parametrize("edges, skip, tail, clean", [(11, 0, 8, True), (11, 0, 10, False), (13, 2, 8, True),
                                                      (13, 1, 8, False)])
def test_spur_over_tail_only(edges, skip, tail, clean):
    # the modulation stops one output period before the clean cases start their tail
    until = 2e-9 + 4 * PERIOD - OUT_PERIOD if edges == 13 else 2e-9 + 2 * PERIOD - OUT_PERIOD
    table, _ = cycle_table(np.full(edges, 20 * PS), beta=0.05, modulated_until=until)
    spur = figures(table, skip=skip, tail=tail)["spur_dbc"]
    assert (spur < -150) if clean else (spur > -60)


@pytest.mark.parametrize("vdd, milliwatts", [(0.7, 3.5), (0.665, 3.325), (0.735, 3.675)])
def test_power_constant_current(vdd, milliwatts):
    table, _ = cycle_table(settling(), vdd=vdd)
    result = figures(table, vdd=vdd)
    assert result["power_mw"] == pytest.approx(milliwatts, abs=1e-6)
    assert result["correction_ok"] == 1


@pytest.mark.parametrize("edges, cycles, skip, tail", [(11, 10, 0, 8), (11, 10, 0, 4), (14, 10, 0, 8), (14, 12, 0, 3),
                                                      (14, 10, 3, 8), (14, 8, 2, 5)])
def test_power_over_tail_only(edges, cycles, skip, tail):
    settle = 2e-9 + (skip + cycles - tail - 0.5) * PERIOD

    def current(t):
        step = np.where(t < settle, -40e-3, 0.0)
        return step - 2e-3 - 4e-3 * t / 30e-9

    table, run = cycle_table(settling(edges=edges), current=current)
    result = figures(table, cycles=cycles, skip=skip, tail=tail)
    middle = (run.ref[skip + cycles - tail] + run.ref[skip + cycles]) / 2
    expected = (2e-3 + 4e-3 * middle / 30e-9) * 0.7 * 1e3
    assert result["power_mw"] == pytest.approx(expected, abs=1e-6)


# missing input

def test_too_few_cycles():
    table, _ = cycle_table(settling())
    assert figures(table, cycles=10)["count_ok"] == 1
    with pytest.raises(clock.InputError, match="10 full reference cycles, it needs 11"):
        figures(table, cycles=11)


def test_too_few_cycles_after_skip():
    table, _ = cycle_table(settling(edges=12))
    assert figures(table, cycles=10, skip=1)["count_ok"] == 1
    with pytest.raises(clock.InputError, match="11 full reference cycles, it needs 12"):
        figures(table, cycles=10, skip=2)


def test_no_reference():
    table, _ = cycle_table(settling(), stuck={"v(ref)": 0.0})
    with pytest.raises(clock.InputError, match="0 full reference cycles"):
        figures(table)


@pytest.mark.parametrize("name", ["v(xpll.fb)", "v(clkp)"])
@pytest.mark.parametrize("level", [0.0, 0.7])
def test_dead_clock(name, level):
    table, _ = cycle_table(settling(), stuck={name: level})
    with pytest.raises(clock.InputError, match="no rising edge"):
        figures(table)


def test_window_longer_than_run():
    table, _ = cycle_table(settling())
    assert figures(table, cycles=8, tail=8)["count_ok"] == 1
    with pytest.raises(clock.InputError, match="no window"):
        figures(table, cycles=7, tail=8)
