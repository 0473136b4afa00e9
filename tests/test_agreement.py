import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import agreement  # noqa: E402
import lock_bench  # noqa: E402
import clock  # noqa: E402
import loop  # noqa: E402
from test_loop import parameters  # noqa: E402

FREF = 437.5e6
PERIOD = 1 / FREF
VDD = 0.7
TYPICAL = ROOT / "tests" / "cases" / "model_params_tt_0p70v_25c.txt"
EDGE = 30e-12


def model_response(step=agreement.STEP, cycles=10):
    params = loop.read_params(TYPICAL)
    model = loop.Loop(params, 3, 3, FREF, 0.40)
    vlock = model.lock_point()
    return model.settle(0.0, cycles + 1, vlock, vlock, step_s=step, step_cycle=1)[1:]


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


# paired runs
def test_response_is_the_stepped_run_less_its_twin():
    walk = np.linspace(3e-12, -1e-12, 10)
    response = model_response()
    assert agreement.step_response(walk + response, walk, PERIOD) == pytest.approx(response, abs=1e-18)
    assert agreement.step_response(walk, walk + response, PERIOD) == pytest.approx(-response, abs=1e-18)


def test_response_across_a_slipped_cycle_wraps():
    stepped = np.array([PERIOD - 5e-12, 2e-12])
    steady = np.array([3e-12, 1e-12])
    assert agreement.step_response(stepped, steady, PERIOD) == pytest.approx([-8e-12, 1e-12], abs=1e-18)


@pytest.mark.parametrize("stepped, steady", [([1e-12, 2e-12], [1e-12]), ([1e-12, math.nan], [0.0, 0.0]),
                                             (["garbled", 1e-12], [0.0, 0.0]), ([], [])])
def test_bad_twin_fails(stepped, steady):
    with pytest.raises(agreement.AgreementError):
        agreement.step_response(stepped, steady, PERIOD)


# model
def test_step_from_lock_is_the_phase_step():
    """From lock, the stepped run is phase_step with the opposite sign, as phase_step moves the reference earlier."""
    params = loop.read_params(TYPICAL)
    # the regulator's gain and poles are those at the operating point, so both models take the same one
    model = loop.Loop(params, 3, 3, FREF, 0.39)
    vlock = model.lock_point()
    predicted = agreement.step_prediction(params, 3, 3, FREF, 50e-12, 10, 0.39)
    assert predicted == pytest.approx(model.phase_step(-50e-12, 10), abs=1e-16)
    assert predicted[0] == pytest.approx(-50e-12, abs=1e-15)
    assert predicted[0] < predicted[1] < predicted[-1] < 0
    assert model.settle(0.0, 3, vlock, vlock, step_s=50e-12, step_cycle=2)[:2] == pytest.approx([0, 0], abs=1e-15)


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
    assert errors[2] - errors[1] == pytest.approx(correction, rel=0.03, abs=0)


def test_model_refuses_a_bad_step():
    params = loop.read_params(TYPICAL)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction(params, 3, 3, FREF, 0.6e-9, 10, 0.39)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction(params, 3, 3, FREF, 50e-12, 10, math.nan)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction(params, 3, 3, FREF, 50e-12, 0, 0.39)
    with pytest.raises(agreement.AgreementError):
        agreement.step_prediction({}, 3, 3, FREF, 50e-12, 10, 0.39)


# measured against predicted, end to end
def square(edges, stop, edge=EDGE):
    times = [0.0]
    levels = [0.0]
    for rise in edges:
        times += [rise, rise + edge, rise + PERIOD / 2, rise + PERIOD / 2 + edge]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def transistor_table(errors, tref, before, step, cycles, sign=1):
    """Reference stepped from edge `before` on; feedback edges at the reference edges plus sign times the errors."""
    times, levels = square(agreement.reference_edges(FREF, tref, before, step, cycles), tref + (cycles + 1) * PERIOD)
    ref = clock.rising_edges(times, levels, VDD / 2)
    fb_times, fb_levels = square(ref - EDGE / 2 + sign * np.asarray(errors), times[-1] + PERIOD)
    grid = np.union1d(times, fb_times)
    return {"time": grid, "v(ref)": np.interp(grid, times, levels), "v(xpll.fb)": np.interp(grid, fb_times, fb_levels),
            "v(xpll.vctrl)": np.full(len(grid), 0.39), "v(xpll.vmid)": np.full(len(grid), 0.392)}


ALIGNED = 3


def walk(cycles, start=3e-12, slope=-0.4e-12):
    """A transistor run's own drift from its start, the same in the stepped run and its twin."""
    return start + slope * np.arange(cycles)


def paired_tables(response, baseline, sign=1):
    """Stepped run and steady twin: the same baseline, the stepped one with the response from the edge after
    ALIGNED on."""
    cycles = len(baseline)
    stepped = np.array(baseline, dtype=float)
    stepped[ALIGNED + 1:ALIGNED + 1 + len(response)] += response
    stepped[ALIGNED + 1 + len(response):] += response[-1]
    return (transistor_table(stepped, 2e-9, ALIGNED + 1, agreement.STEP, cycles, sign),
            transistor_table(baseline, 2e-9, ALIGNED + 1, 0.0, cycles, sign))


@pytest.mark.parametrize("start", [20e-12, -45e-12])
def test_measured_and_model_signs_agree(start):
    """Feedback placed where the model puts it behind a stepped reference, over a drifting twin, gives no difference."""
    params = loop.read_params(TYPICAL)
    predicted = agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, lock_bench.CYCLES, 0.39)
    baseline = walk(ALIGNED + 2 + lock_bench.CYCLES, start)
    stepped, steady = paired_tables(predicted, baseline)
    figures = lock_bench.step_agreement(stepped, steady, VDD, params, 3, 3, ALIGNED, 0.39)
    assert figures["step_agree_pct"] < 0.1
    assert figures["step_scale"] == pytest.approx(1.0, abs=2e-3)
    assert figures["step_first_ps"] == pytest.approx(-agreement.STEP * 1e12, abs=0.01)
    assert figures["step_steady_walk_ps"] == pytest.approx(-0.4 * lock_bench.CYCLES, abs=0.01)

    # a loop that never corrects, and feedback and reference swapped, are far off
    still = np.full(lock_bench.CYCLES, -agreement.STEP)
    stepped, steady = paired_tables(still, baseline)
    assert lock_bench.step_agreement(stepped, steady, VDD, params, 3, 3, ALIGNED, 0.39)["step_agree_pct"] > 50
    stepped, steady = paired_tables(predicted, baseline, sign=-1)
    assert lock_bench.step_agreement(stepped, steady, VDD, params, 3, 3, ALIGNED, 0.39)["step_agree_pct"] > 50


def test_drift_left_in_the_measurement_shows():
    """The stepped run's drift compared without its twin, as a twin that did not drift, lowers the fitted scale."""
    params = loop.read_params(TYPICAL)
    predicted = agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, lock_bench.CYCLES, 0.39)
    baseline = walk(ALIGNED + 2 + lock_bench.CYCLES, 0.0, 0.0)
    drifted = np.concatenate((np.zeros(ALIGNED + 1), walk(lock_bench.CYCLES + 1, 0.0, -0.35e-12)))
    stepped, _ = paired_tables(predicted, baseline + drifted)
    _, steady = paired_tables(predicted, baseline)
    figures = lock_bench.step_agreement(stepped, steady, VDD, params, 3, 3, ALIGNED, 0.39)
    assert figures["step_scale"] < 0.9


def test_tables_swapped_or_unstepped_fail():
    params = loop.read_params(TYPICAL)
    predicted = agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, lock_bench.CYCLES, 0.39)
    baseline = walk(ALIGNED + 2 + lock_bench.CYCLES)
    stepped, steady = paired_tables(predicted, baseline)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.step_agreement(steady, stepped, VDD, params, 3, 3, ALIGNED, 0.39)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.step_agreement(steady, steady, VDD, params, 3, 3, ALIGNED, 0.39)


def test_twin_that_departs_before_the_step_fails():
    params = loop.read_params(TYPICAL)
    predicted = agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, lock_bench.CYCLES, 0.39)
    baseline = walk(ALIGNED + 2 + lock_bench.CYCLES)
    stepped, _ = paired_tables(predicted, baseline)
    moved = baseline.copy()
    moved[ALIGNED] += 0.2e-12
    _, steady = paired_tables(predicted, moved)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.step_agreement(stepped, steady, VDD, params, 3, 3, ALIGNED, 0.39)


def test_step_agreement_needs_the_whole_run():
    params = loop.read_params(TYPICAL)
    whole = transistor_table(np.full(15, 20e-12), 2e-9, 4, 0.0, 15)
    short = transistor_table(np.full(12, 20e-12), 2e-9, 4, agreement.STEP, 12)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.step_agreement(short, whole, VDD, params, 3, 3, ALIGNED, 0.39)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.step_agreement(whole, short, VDD, params, 3, 3, ALIGNED, 0.39)


# loop-gain scale
def stepped(scale, cycles=lock_bench.CYCLES):
    """The model's own response with the pump current of code 3 scaled, standing in for the transistors."""
    params = loop.read_params(TYPICAL)
    params["pump_amps_3"] *= scale
    return agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, cycles, 0.39)


def figure(measured):
    params = loop.read_params(TYPICAL)
    predicted = agreement.step_prediction(params, 3, 3, FREF, agreement.STEP, len(measured), 0.39)
    scale = agreement.gain_fit(params, 3, 3, FREF, agreement.STEP, measured, 0.39)
    step = agreement.step_agreement_pct(measured, predicted, agreement.STEP)
    return scale, step, agreement.agreement_pct(step, scale)


@pytest.mark.parametrize("scale", [0.6, 1.6])
def test_other_loop_gain_is_found(scale):
    fitted, step, combined = figure(stepped(scale))
    assert fitted == pytest.approx(scale, rel=0.02)
    assert combined > 20
    assert combined == pytest.approx(max(step, abs(fitted - 1) * 100))


def test_same_loop_gain_agrees():
    fitted, step, combined = figure(stepped(1.0))
    assert fitted == pytest.approx(1.0, abs=1e-3)
    assert step == 0
    assert combined < 1


def test_wander_on_the_cycles_keeps_the_scale():
    """A 1.6 ps wander from cycle to cycle, alternating in sign, moves the fitted scale by a few percent."""
    wander = 1.6e-12 * (-1.0) ** np.arange(lock_bench.CYCLES)
    fitted, _, _ = figure(stepped(0.6) + wander)
    assert fitted == pytest.approx(0.6, rel=0.05)


def test_scale_outside_the_search_stays_at_its_bound():
    params = loop.read_params(TYPICAL)
    still = np.full(lock_bench.CYCLES, -agreement.STEP)
    assert agreement.gain_fit(params, 3, 3, FREF, agreement.STEP, still, 0.39) == pytest.approx(
        agreement.SCALE_LOW, rel=1e-3)
    assert agreement.gain_pct(agreement.SCALE_LOW) == pytest.approx(70)


def test_fit_of_a_known_quadratic_in_both_directions():
    for centre in (0.7, 2.2):
        assert agreement.fit_scale(np.zeros(6), lambda scale: np.full(6, (scale - centre) * 1e-12)) == \
            pytest.approx(centre, abs=1e-4)


@pytest.mark.parametrize("measured", [[], [1e-12] * 4, [1e-12, math.nan] * 5, ["garbled"] * 10, [[1e-12] * 10],
                                      None])
def test_bad_or_short_cycles_fail_the_fit(measured):
    params = loop.read_params(TYPICAL)
    with pytest.raises(agreement.AgreementError):
        agreement.gain_fit(params, 3, 3, FREF, agreement.STEP, measured, 0.39)


def test_prediction_of_another_length_fails_the_fit():
    with pytest.raises(agreement.AgreementError):
        agreement.fit_scale(np.zeros(10), lambda scale: np.zeros(9))
    with pytest.raises(agreement.AgreementError):
        agreement.fit_scale(np.zeros(10), lambda scale: np.zeros(10), low=2.0, high=1.0)


@pytest.mark.parametrize("step, scale", [(math.nan, 1.0), (-1.0, 1.0), (5.0, 0.0), (5.0, math.inf)])
def test_bad_parts_fail_the_figure(step, scale):
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct(step, scale)


def test_bench_figures_carry_the_scale():
    """The paired tables made by the model at 0.6 times the pump current report the scale and its distance."""
    params = loop.read_params(TYPICAL)
    stepped_table, steady = paired_tables(stepped(0.6), walk(ALIGNED + 2 + lock_bench.CYCLES))
    figures = lock_bench.step_agreement(stepped_table, steady, VDD, params, 3, 3, ALIGNED, 0.39)
    assert figures["step_scale"] == pytest.approx(0.6, rel=0.02)
    assert figures["step_gain_pct"] == pytest.approx(40, abs=1)
