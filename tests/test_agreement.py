import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import agreement  # noqa: E402
import clock  # noqa: E402
import loop  # noqa: E402
from test_loop import parameters  # noqa: E402

FREF = 437.5e6
PERIOD = 1 / FREF
VDD = 0.7
TYPICAL = ROOT / "tests" / "cases" / "model_params_tt_0p70v_25c.txt"


def pwl_points(line):
    """Times and levels of the source line, with {vdd} read as VDD."""
    found = re.fullmatch(r"vrefsrc refsrc 0 pwl\((.*)\)", line.replace("\n+", " "), re.DOTALL)
    assert found, line[:80]
    fields = found.group(1).split()
    times = np.array([float(field) for field in fields[0::2]])
    levels = np.array([VDD if field == "{vdd}" else float(field) for field in fields[1::2]])
    return times, levels


def model_response(step=agreement.STEP, cycles=10):
    params = loop.read_params(TYPICAL)
    model = loop.Loop(params, 3, 3, FREF, 0.40)
    vlock = model.lock_point()
    return model.settle(0.0, cycles + 1, vlock, vlock, step_s=step, step_cycle=1)[1:]


# reference source
@pytest.mark.parametrize("step", [50e-12, -50e-12, 0.0])
def test_source_edges_land_on_the_stated_cycle(step):
    start = 3.1e-9
    times, levels = pwl_points(agreement.reference_source(FREF, start, 13, step, 24))
    assert np.all(np.diff(times) > 0)
    rises = clock.rising_edges(times, levels, VDD / 2)
    falls = clock.rising_edges(times, VDD - levels, VDD / 2)
    assert len(rises) == len(falls) == 24

    expected = start + np.arange(24) * PERIOD + agreement.EDGE / 2
    expected[13:] += step
    assert rises == pytest.approx(expected, abs=1e-15)
    assert falls == pytest.approx(expected + PERIOD / 2, abs=1e-15)

    # a later reference lengthens the period that ends on the step, so the error drops by the step
    periods = np.diff(rises)
    assert periods[12] == pytest.approx(PERIOD + step, abs=1e-15)
    assert np.delete(periods, 12) == pytest.approx(PERIOD, abs=1e-15)
    assert levels[-1] == 0


def test_source_matches_the_stimulus_pulse():
    """Without a step the edges are those of pulse(0 vdd tref tedge tedge 0.5/fref-tedge 1/fref)."""
    tref, tedge = 1e-9, 30e-12
    times, levels = pwl_points(agreement.reference_source(FREF, tref, 1, 0.0, 3, tedge))
    pulse = [tref, tref + tedge, tref + 0.5 / FREF, tref + 0.5 / FREF + tedge]
    assert times[1:5] == pytest.approx(pulse, abs=1e-18)
    assert list(levels[1:5]) == [0, VDD, VDD, 0]
    assert times[5] == pytest.approx(tref + PERIOD, abs=1e-18)


@pytest.mark.parametrize("args", [
    (FREF, 0.0, 2, 50e-12, 10),
    (FREF, 1e-9, 0, 50e-12, 10),
    (FREF, 1e-9, 10, 50e-12, 10),
    (FREF, 1e-9, 2, 0.6e-9, 10),
    (FREF, 1e-9, 2, math.nan, 10),
    (-FREF, 1e-9, 2, 50e-12, 10),
])
def test_source_refuses_a_step_it_cannot_place(args):
    with pytest.raises(agreement.AgreementError):
        agreement.reference_source(*args)


# comparison
def test_identical_responses_agree():
    response = model_response()
    assert agreement.step_agreement_pct(response, response, agreement.STEP) == 0


def test_scaled_response_gives_its_excess():
    response = model_response()
    assert agreement.step_agreement_pct(1.2 * response, response, agreement.STEP) == pytest.approx(20, abs=1e-3)
    assert agreement.step_agreement_pct(response, 1.2 * response, agreement.STEP) == pytest.approx(20, abs=1e-3)


def test_a_response_a_cycle_late_disagrees():
    response = model_response()
    late = np.concatenate(([0.0], response[:-1]))
    assert agreement.step_agreement_pct(late, response, agreement.STEP) > 90


def test_a_response_of_the_wrong_sign_disagrees():
    response = model_response()
    assert agreement.step_agreement_pct(-response, response, agreement.STEP) > 190


@pytest.mark.parametrize("measured, predicted", [([1e-12, 5e-12], [0.0, 0.0]), ([5e-12, 1e-12], [0.0, 0.0]),
                                                 ([0.0, 0.0], [1e-12, 5e-12]), ([0.0, 0.0], [5e-12, 1e-12]),
                                                 ([-5e-12, 1e-12], [0.0, 0.0]), ([1e-12, -5e-12], [0.0, 0.0])])
def test_worst_cycle_in_either_order(measured, predicted):
    assert agreement.step_agreement_pct(measured, predicted, 50e-12) == pytest.approx(10)
    assert agreement.step_agreement_pct(measured, predicted, -50e-12) == pytest.approx(10)


def test_settling_share_is_of_the_start_error():
    measured = np.array([100e-12, 60e-12, 20e-12])
    for offsets in ([0, 10e-12, 5e-12], [0, 5e-12, 10e-12], [0, -10e-12, 5e-12], [0, 5e-12, -10e-12]):
        assert agreement.settling_agreement_pct(measured, measured - offsets, 100e-12, PERIOD) == pytest.approx(10)


def test_settling_pairs_across_half_a_period():
    """Errors either side of half a period are the same edges paired with neighbouring reference edges."""
    half = PERIOD / 2
    measured = np.array([100e-12, -half + 5e-12, 300e-12])
    predicted = np.array([100e-12, half - 5e-12, 300e-12])
    assert agreement.settling_agreement_pct(measured, predicted, 100e-12, PERIOD) == pytest.approx(10)
    assert agreement.settling_agreement_pct(predicted, measured, 100e-12, PERIOD) == pytest.approx(10)
    assert agreement.step_agreement_pct(measured, predicted, 100e-12) > 2000
    with pytest.raises(agreement.AgreementError):
        agreement.settling_agreement_pct(measured, predicted, 100e-12, 0.0)


@pytest.mark.parametrize("measured, predicted, scale", [
    ([], [], 50e-12),
    ([1e-12], [], 50e-12),
    ([1e-12, 2e-12], [1e-12], 50e-12),
    ([1e-12, math.nan], [1e-12, 2e-12], 50e-12),
    ([1e-12, math.inf], [1e-12, 2e-12], 50e-12),
    (["garbled", 1e-12], [1e-12, 2e-12], 50e-12),
    ([[1e-12, 2e-12]], [[1e-12, 2e-12]], 50e-12),
    ([1e-12], [1e-12], 0.0),
    ([1e-12], [1e-12], math.nan),
    (None, [1e-12], 50e-12),
])
def test_bad_input_fails(measured, predicted, scale):
    with pytest.raises(agreement.AgreementError):
        agreement.largest_difference_pct(measured, predicted, scale)


# model
def test_step_from_lock_is_the_phase_step():
    """From lock, the stepped run is phase_step with the opposite sign, as phase_step moves the reference earlier."""
    params = loop.read_params(TYPICAL)
    model = loop.Loop(params, 3, 3, FREF, 0.40)
    vlock = model.lock_point()
    lock = (20e-12, 0.39, 0.392)
    predicted = agreement.step_prediction(params, 3, 3, FREF, 50e-12, 10, lock, lock)
    assert predicted - 20e-12 == pytest.approx(model.phase_step(-50e-12, 10), abs=1e-16)
    assert predicted[0] == pytest.approx(20e-12 - 50e-12, abs=1e-15)
    assert predicted[0] < predicted[1] < predicted[-1] < 20e-12
    assert model.settle(0.0, 3, vlock, vlock, step_s=50e-12, step_cycle=2)[:2] == pytest.approx([0, 0], abs=1e-15)


def test_step_prediction_carries_the_state():
    """A state 5 ps behind the lock at the edge before the step ends up 5 ps further behind at the next edge."""
    params = loop.read_params(TYPICAL)
    lock = (20e-12, 0.39, 0.392)
    state = (25e-12, 0.39, 0.392)
    base = agreement.step_prediction(params, 3, 3, FREF, 50e-12, 10, lock, lock)
    moved = agreement.step_prediction(params, 3, 3, FREF, 50e-12, 10, state, lock)
    assert moved[0] - base[0] == pytest.approx(5e-12, abs=0.5e-12)


def test_first_cycle_by_hand():
    """First correction after the step from the filter and regulator equations, ring gain K and pump current I.

    A down pulse of width D puts -I D on C2, which shares with C1 through R1 with tau = R1 C1 C2 / (C1 + C2).
    vreg follows through the regulator's pole, and the feedback edge comes K / (8 fref) times the area of the
    supply deviation later than it would.
    """
    step = 50e-12
    params = parameters(ldo_bw=1e15, poles=(245e6, 0, 0))
    model = loop.Loop(params, 3, 3, FREF, 0.40)
    gain, current, r1, c1, c2 = 25e9, 6.28e-6, 2.6e3, 40e-12, 1.33e-12
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    lag = 1 / (2 * math.pi * 245e6)
    settled = current * step / total
    spike = current * step * (1 / c2 - 1 / total)
    control_area = settled * PERIOD + spike * tau * (1 - math.exp(-PERIOD / tau))
    supply_end = (settled * (1 - math.exp(-PERIOD / lag))
                  + spike * tau / (tau - lag) * (math.exp(-PERIOD / tau) - math.exp(-PERIOD / lag)))
    correction = gain / (8 * FREF) * (control_area - lag * supply_end)

    errors = model.settle(0.0, 3, 0.40, 0.40, step_s=step, step_cycle=1)
    assert errors[1] == pytest.approx(-step, abs=1e-15)
    assert errors[2] - errors[1] == pytest.approx(correction, rel=0.03)


def test_model_refuses_a_bad_step():
    params = loop.read_params(TYPICAL)
    lock = (0.0, 0.39, 0.39)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction(params, 3, 3, FREF, 0.6e-9, 10, lock, lock)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction(params, 3, 3, FREF, 50e-12, 10, (math.nan, 0.39, 0.39), lock)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction({}, 3, 3, FREF, 50e-12, 10, lock, lock)


# measured against predicted, end to end
def square(edges, stop, edge=agreement.EDGE):
    times = [0.0]
    levels = [0.0]
    for rise in edges:
        times += [rise, rise + edge, rise + PERIOD / 2, rise + PERIOD / 2 + edge]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def transistor_table(errors, tref, before, step, cycles, sign=1):
    """Reference from the source line; feedback edges at the reference edges plus sign times the errors."""
    times, levels = pwl_points(agreement.reference_source(FREF, tref, before, step, cycles))
    ref = clock.rising_edges(times, levels, VDD / 2)
    fb_times, fb_levels = square(ref - agreement.EDGE / 2 + sign * np.asarray(errors), times[-1] + PERIOD)
    grid = np.union1d(times, fb_times)
    return {"time": grid, "v(ref)": np.interp(grid, times, levels), "v(xpll.fb)": np.interp(grid, fb_times, fb_levels),
            "v(xpll.vctrl)": np.full(len(grid), 0.39), "v(xpll.vmid)": np.full(len(grid), 0.392)}


@pytest.mark.parametrize("lock_error", [20e-12, -45e-12])
def test_measured_and_model_signs_agree(lock_error):
    """Feedback placed where the model puts it, behind a reference from the source line, gives no difference."""
    params = loop.read_params(TYPICAL)
    skip, before, after = 2, 11, 10
    lock = (lock_error, 0.39, 0.392)
    predicted = agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, after, lock, lock)
    errors = np.concatenate((np.full(skip + before, lock_error), predicted, [predicted[-1]]))
    cycles = len(errors)

    table = transistor_table(errors, 2e-9, skip + before, agreement.STEP, cycles)
    figures = agreement.step_figures(table, VDD, skip, before, after, agreement.STEP, params, 3, 3, FREF)
    assert figures["step_agree_pct"] < 0.1
    assert figures["step_lock_error_ps"] == pytest.approx(lock_error * 1e12, abs=0.01)
    assert figures["step_first_ps"] == pytest.approx((lock_error - agreement.STEP) * 1e12, abs=0.01)

    # a reference that never stepped, a loop that never corrects, and feedback and reference swapped are far off
    unstepped = transistor_table(np.full(cycles, lock_error), 2e-9, skip + before, 0.0, cycles)
    figures = agreement.step_figures(unstepped, VDD, skip, before, after, agreement.STEP, params, 3, 3, FREF)
    assert figures["step_agree_pct"] > 90
    still = np.concatenate((np.full(skip + before, lock_error), np.full(after + 1, lock_error - agreement.STEP)))
    table = transistor_table(still, 2e-9, skip + before, agreement.STEP, cycles)
    figures = agreement.step_figures(table, VDD, skip, before, after, agreement.STEP, params, 3, 3, FREF)
    assert figures["step_agree_pct"] > 50
    swapped = transistor_table(errors, 2e-9, skip + before, agreement.STEP, cycles, sign=-1)
    figures = agreement.step_figures(swapped, VDD, skip, before, after, agreement.STEP, params, 3, 3, FREF)
    assert figures["step_agree_pct"] > 50


def test_step_figures_need_the_whole_run():
    params = loop.read_params(TYPICAL)
    table = transistor_table(np.full(20, 20e-12), 2e-9, 13, agreement.STEP, 20)
    with pytest.raises(agreement.AgreementError):
        agreement.step_figures(table, VDD, 2, 11, 10, agreement.STEP, params, 3, 3, FREF)


def test_settling_figures_follow_the_model():
    params = loop.read_params(TYPICAL)
    model = loop.Loop(params, 3, 3, FREF, 0.40)
    cycles = 40
    predicted = model.settle(100e-12, cycles, 0.40, 0.40)

    times, levels = square(1e-9 + np.arange(cycles + 1) * PERIOD, 1e-9 + (cycles + 2) * PERIOD)
    ref = clock.rising_edges(times, levels, VDD / 2)[:cycles]
    fb_times, fb_levels = square(ref - agreement.EDGE / 2 + predicted, times[-1])
    grid = np.union1d(times, fb_times)
    table = {"time": grid, "v(ref)": np.interp(grid, times, levels), "v(fb)": np.interp(grid, fb_times, fb_levels),
             "v(vctrl)": np.full(len(grid), 0.40), "v(vmid)": np.full(len(grid), 0.40)}
    figures = agreement.settling_figures(table, VDD, params, 3, 3, FREF, cycles)
    assert figures["settle_start_error_ps"] == pytest.approx(100, abs=0.05)
    assert figures["settle_swing_ps"] == pytest.approx(np.max(np.abs(predicted)) * 1e12, abs=0.01)
    assert figures["settle_agree_pct"] < 0.1
    assert figures["settle_agree_start_pct"] < 0.1

    # the same run read 10 mV higher on the filter disagrees
    table["v(vctrl)"] = table["v(vctrl)"] + 0.01
    table["v(vmid)"] = table["v(vmid)"] + 0.01
    shifted = agreement.settling_figures(table, VDD, params, 3, 3, FREF, cycles)
    assert shifted["settle_agree_pct"] > 20
    assert shifted["settle_agree_start_pct"] > 20

    with pytest.raises(agreement.AgreementError):
        agreement.settling_figures(table, VDD, params, 3, 3, FREF, cycles + 5)
