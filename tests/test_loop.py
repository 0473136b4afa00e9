import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402

VOLTS = (0.30, 0.34, 0.40, 0.46, 0.50)


def parameters(gain=25e9, pump=6.28e-6, r1=2.6e3, c1=40e-12, c2=1.33e-12, poles=(0, 0, 0), ldo_bw=1e15,
               centre=3.5e9, gains=None):
    """A linear tuning curve through centre at 0.40 V for every band, unless gains gives one a band."""
    params = {f"ring_volts_{n}": v for n, v in enumerate(VOLTS)}
    for band in range(8):
        slope = gains[band] if gains else gain
        for n, v in enumerate(VOLTS):
            params[f"ring_hz_{band}_{n}"] = centre + slope * (v - 0.40)
    for trim in range(8):
        params[f"pump_amps_{trim}"] = pump * 1.25 ** (trim - 3)
    params.update(pump_mismatch=0.0, r1_ohm=r1, c1_farad=c1, c2_farad=c2, ldo_bw_hz=ldo_bw, ldo_pole_1_hz=poles[0],
                  ldo_pole_2_hz=poles[1], ldo_pole_3_hz=poles[2])
    return params


def write(path, params, extra=""):
    path.write_text("# generated for a test\n" + "".join(f"{key} {value!r}\n" for key, value in params.items()) + extra)
    return path


def second_order(pump, gain, r1, c1):
    """Crossover, phase margin and -3 dB bandwidth of the loop with R1 and C1 alone, by the textbook formulas."""
    a = pump * gain * r1 / loop.DIVIDE
    b = pump * gain / (loop.DIVIDE * c1)
    w_cross = math.sqrt((a * a + math.sqrt(a ** 4 + 4 * b * b)) / 2)
    margin = math.degrees(math.atan(w_cross * r1 * c1))
    w_n = math.sqrt(b)
    zeta = a / (2 * w_n)
    w_3db = w_n * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return w_cross / (2 * math.pi), margin, w_3db / (2 * math.pi)


# R1 and C1 alone: C2 negligible, regulator and sampling delay out of reach
IDEAL = dict(c2=1e-21, ldo_bw=1e15)
IDEAL_FREF = 1e12 / loop.DIVIDE


@pytest.mark.parametrize("pump, gain", [(6.28e-6, 25e9), (12.56e-6, 25e9), (6.28e-6, 50e9), (3e-6, 12e9)])
def test_second_order_by_hand(pump, gain):
    params = parameters(gain=gain, pump=pump, centre=1e12, **IDEAL)
    model = loop.Loop(params, 3, 3, IDEAL_FREF, 0.40)
    cross, margin, bandwidth = second_order(pump, gain, 2.6e3, 40e-12)
    assert model.crossover_hz() == pytest.approx(cross, rel=2e-3)
    assert model.phase_margin_deg() == pytest.approx(margin, abs=0.1)
    assert model.bandwidth_hz() == pytest.approx(bandwidth, rel=2e-3)


def test_pump_and_gain_enter_as_a_product():
    one = loop.Loop(parameters(gain=25e9, pump=6.28e-6), 3, 3, 437.5e6, 0.40)
    two = loop.Loop(parameters(gain=12.5e9, pump=12.56e-6), 3, 3, 437.5e6, 0.40)
    assert one.bandwidth_hz() == pytest.approx(two.bandwidth_hz(), rel=1e-6)
    double = loop.Loop(parameters(gain=50e9, pump=6.28e-6), 3, 3, 437.5e6, 0.40)
    assert double.bandwidth_hz() > 1.6 * one.bandwidth_hz()


def test_plan_hand_check():
    """R1 2.6 kOhm, C1 40 pF, C2 1.33 pF, 157 uA GHz/V: crossover near 7.7 MHz, about 12 MHz closed loop."""
    model = loop.Loop(parameters(gain=25e9, pump=6.28e-6, ldo_bw=200e6), 3, 3, 437.5e6, 0.40)
    assert 7.0e6 < model.crossover_hz() < 8.5e6
    assert 11.0e6 < model.bandwidth_hz() < 13.5e6
    assert 50 < model.phase_margin_deg() < 70


def test_phase_terms_by_hand():
    """Margin at the crossover from the filter zero and pole, one regulator pole and half a period of delay."""
    model = loop.Loop(parameters(ldo_bw=200e6), 3, 3, 437.5e6, 0.40)
    f = model.crossover_hz()
    w = 2 * math.pi * f
    c = 40e-12 * 1.33e-12 / (40e-12 + 1.33e-12)
    expected = math.degrees(math.atan(w * 2.6e3 * 40e-12) - math.atan(w * 2.6e3 * c) - math.atan(f / 200e6)
                            - w / 437.5e6 / 2)
    assert model.phase_margin_deg() == pytest.approx(expected, abs=1e-6)
    assert math.degrees(np.angle(model.open_loop(f))) == pytest.approx(expected - 180, abs=1e-6)


def test_sampling_delay_costs_margin():
    slow = loop.Loop(parameters(ldo_bw=200e6), 3, 3, 375e6, 0.40)
    fast = loop.Loop(parameters(ldo_bw=200e6), 3, 3, 500e6, 0.40)
    delay = math.degrees(math.pi * slow.crossover_hz() * (1 / 375e6 - 1 / 500e6))
    assert slow.phase_margin_deg() == pytest.approx(fast.phase_margin_deg() - delay, abs=1e-6)


def test_three_regulator_poles_replace_the_bandwidth():
    one = loop.Loop(parameters(ldo_bw=150e6), 3, 3, 437.5e6, 0.40)
    three = loop.Loop(parameters(ldo_bw=150e6, poles=(150e6, 1e9, 2e9)), 3, 3, 437.5e6, 0.40)
    f = one.crossover_hz()
    extra = math.degrees(math.atan(f / 1e9) + math.atan(f / 2e9))
    assert three.poles == [150e6, 1e9, 2e9]
    assert one.poles == [150e6]
    assert three.phase_margin_deg() == pytest.approx(one.phase_margin_deg() - extra, abs=0.05)


@pytest.mark.parametrize("slow, fast", [(2, 5), (5, 2)])
def test_band_gain_is_the_named_band(slow, fast):
    gains = [25e9] * 8
    gains[slow] = 12e9
    gains[fast] = 40e9
    params = parameters(gains=gains)
    assert loop.Loop(params, slow, 3, 437.5e6, 0.40).gain == pytest.approx(12e9, rel=1e-9)
    assert loop.Loop(params, fast, 3, 437.5e6, 0.40).gain == pytest.approx(40e9, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1, 6), (6, 1)])
def test_pump_current_is_the_named_trim(low, high):
    params = parameters()
    params[f"pump_amps_{low}"] = 3e-6
    params[f"pump_amps_{high}"] = 9e-6
    assert loop.Loop(params, 3, low, 437.5e6, 0.40).pump == 3e-6
    assert loop.Loop(params, 3, high, 437.5e6, 0.40).pump == 9e-6


def test_gain_is_the_slope_at_the_operating_point():
    params = parameters()
    for n, v in enumerate(VOLTS):
        params[f"ring_hz_3_{n}"] = 1e9 + 2e10 * v + 5e10 * v * v
    for v in (0.34, 0.40, 0.46):
        assert loop.Loop(params, 3, 3, 437.5e6, v).gain == pytest.approx(2e10 + 1e11 * v, rel=1e-6)


def test_lock_point():
    params = parameters(gain=25e9, centre=3.5e9)
    assert loop.lock_volts(params, 3, 3.75e9 / 8) == pytest.approx(0.41, abs=1e-9)
    assert loop.lock_volts(params, 3, 3.25e9 / 8) == pytest.approx(0.39, abs=1e-9)
    assert loop.lock_volts(params, 3, 6.5e9 / 8) is None


def test_read_params(tmp_path):
    params = parameters()
    read = loop.read_params(write(tmp_path / "good.txt", params, "unknown_key 4\n"))
    assert read["r1_ohm"] == 2.6e3
    assert read["unknown_key"] == 4
    assert read["pump_amps_5"] == pytest.approx(6.28e-6 * 1.25 ** 2)


@pytest.mark.parametrize("extra", ["r1_ohm 2.6k\n", "c2_farad\n", "tap_volts_0 0.34 0.40\n", "ldo_bw_hz nan\n"])
def test_garbled_file_fails(tmp_path, extra):
    params = parameters()
    params.pop("r1_ohm")
    params.pop("c2_farad")
    with pytest.raises(loop.ParameterError):
        loop.read_params(write(tmp_path / "bad.txt", params, extra))


def test_repeated_key_fails(tmp_path):
    with pytest.raises(loop.ParameterError, match="repeats"):
        loop.read_params(write(tmp_path / "bad.txt", parameters(), "r1_ohm 3000\n"))


def test_missing_file_and_key_fail(tmp_path):
    with pytest.raises(loop.ParameterError):
        loop.read_params(tmp_path / "absent.txt")
    params = parameters()
    params.pop("pump_amps_4")
    with pytest.raises(loop.ParameterError, match="pump_amps_4"):
        loop.Loop(params, 3, 4, 437.5e6, 0.40)
    loop.Loop(params, 3, 3, 437.5e6, 0.40)


def test_dead_band_fails():
    params = parameters()
    for n in range(5):
        params[f"ring_hz_6_{n}"] = 0.0 if n < 3 else 1e9
    with pytest.raises(loop.ParameterError, match="band 6"):
        loop.Loop(params, 6, 3, 437.5e6, 0.40)


# cycle-by-cycle loop: R1 and C1 alone, the regulator out of reach, so each pulse moves the feedback edge
# at once by a = K Icp R1 T / N of its own width and the charge on C1 adds b = K Icp T^2 / (N C1) a cycle
def proportional_errors(step, cycles, pump, gain, fref, r1, c1):
    t = 1 / fref
    a = gain * pump * r1 * t / loop.DIVIDE
    b = gain * pump * t * t / (loop.DIVIDE * c1)
    errors = []
    pending = step
    charge = 0.0
    for _ in range(cycles):
        width = pending / (1 + a)
        errors.append(width)
        charge += width
        pending = width - b * charge
    return np.array(errors)


@pytest.mark.parametrize("pump, gain", [(6.28e-6, 25e9), (12.56e-6, 25e9), (6.28e-6, 50e9)])
def test_phase_step_by_hand(pump, gain):
    params = parameters(gain=gain, pump=pump, c1=10e-12, c2=1e-18)
    model = loop.Loop(params, 3, 3, 437.5e6, 0.40)
    errors = model.phase_step(50e-12, 6)
    expected = proportional_errors(50e-12, 6, pump, gain, 437.5e6, 2.6e3, 10e-12)
    assert errors == pytest.approx(expected, rel=0.02, abs=0.05e-12)


def test_phase_step_sign_and_symmetry():
    model = loop.Loop(parameters(ldo_bw=200e6), 3, 3, 437.5e6, 0.40)
    lag = model.phase_step(20e-12, 8)
    lead = model.phase_step(-20e-12, 8)
    assert lag[0] > 0 and lead[0] < 0
    assert lag == pytest.approx(-lead, rel=1e-3, abs=1e-15)
    assert abs(lag[-1]) < lag[0]


def test_settling_from_a_stated_state():
    model = loop.Loop(parameters(ldo_bw=200e6), 3, 3, 437.5e6, 0.40)
    errors = model.settle(100e-12, 400, 0.40, 0.40)
    assert errors[0] > 50e-12
    assert abs(errors[-1]) < 0.5e-12

    # started 10 mV high the ring runs fast, so the feedback moves ahead of the reference first
    high = model.settle(0.0, 20, 0.41, 0.41)
    assert high[1] < -10e-12


def test_settling_through_slipped_cycles():
    """Started 50 mV high the ring runs 1.25 GHz fast, slips cycles and still settles."""
    model = loop.Loop(parameters(ldo_bw=200e6), 3, 3, 437.5e6, 0.40)
    errors = model.settle(0.0, 1500, 0.45, 0.45)
    assert len(errors) == 1500
    # the nearest feedback edge lies within about half a period, feedback periods being unequal while slipping
    assert np.max(np.abs(errors)) < 0.6 / 437.5e6
    assert np.max(np.abs(errors[:200])) > 0.4 / 437.5e6
    assert abs(errors[-1]) < 1e-12


# regulator over the control window
def regulator_keys(outputs=(0.30, 0.40, 0.50), gains=(1.0, 1.0, 1.0), poles=((200e6,), (200e6,), (200e6,)),
                   bandwidths=(200e6, 200e6, 200e6), inputs=(0.30, 0.40, 0.50)):
    keys = {}
    for n in range(3):
        keys.update({f"ldo_vin_volts_{n}": inputs[n], f"ldo_vreg_volts_{n}": outputs[n], f"ldo_gain_{n}": gains[n],
                     f"ldo_bw_hz_{n}": bandwidths[n]})
        for k in (1, 2, 3):
            keys[f"ldo_pole_{k}_hz_{n}"] = poles[n][k - 1] if k <= len(poles[n]) else 0.0
    return keys


def linear_regulator(gain, pole, params=None):
    """Points on a line of the given gain through 0.40 V, one pole at every point."""
    params = parameters() if params is None else params
    params.update(regulator_keys(outputs=tuple(0.40 + gain * (v - 0.40) for v in (0.30, 0.40, 0.50)),
                                 gains=(gain,) * 3, poles=((pole,),) * 3))
    return params


UNEVEN = regulator_keys(outputs=(0.29, 0.395, 0.49), gains=(0.95, 0.98, 0.90),
                        poles=((132e6,), (233e6, 3.7e9), (400e6,)))


@pytest.mark.parametrize("vctrl, vreg", [(0.30, 0.29), (0.40, 0.395), (0.50, 0.49), (0.35, 0.3425), (0.45, 0.4425),
                                         (0.25, 0.2375), (0.55, 0.5375)])
def test_supply_map_by_hand(vctrl, vreg):
    params = parameters()
    params.update(UNEVEN)
    assert loop.supply_volts(params, vctrl) == pytest.approx(vreg, abs=1e-12)
    assert loop.control_volts(params, vreg) == pytest.approx(vctrl, abs=1e-12)


def tau(pole):
    return 1 / (2 * math.pi * pole)


@pytest.mark.parametrize("vctrl, gain, poles", [
    (0.30, 0.95, [132e6]),
    (0.40, 0.98, [233e6, 3.7e9]),
    (0.50, 0.90, [400e6]),
    (0.35, 0.965, [1 / (2 * math.pi * (tau(132e6) + tau(233e6)) / 2), 1 / (2 * math.pi * tau(3.7e9) / 2)]),
    (0.475, 0.92, [1 / (2 * math.pi * (tau(233e6) / 4 + 3 * tau(400e6) / 4)), 1 / (2 * math.pi * tau(3.7e9) / 4)]),
    (0.20, 0.95, [132e6]),
    (0.60, 0.90, [400e6]),
])
def test_regulator_interpolation_by_hand(vctrl, gain, poles):
    params = parameters()
    params.update(UNEVEN)
    found_gain, found_poles = loop.regulator_at(params, vctrl)
    assert found_gain == pytest.approx(gain, rel=1e-12)
    assert found_poles == pytest.approx(poles, rel=1e-9)
    model = loop.Loop(params, 3, 3, 437.5e6, vctrl)
    assert model.regulator_gain == pytest.approx(gain, rel=1e-12)
    assert model.poles == pytest.approx(poles, rel=1e-9)


def test_unresolved_point_takes_its_bandwidth():
    params = parameters()
    params.update(regulator_keys(poles=((), (300e6,), ()), bandwidths=(100e6, 1e9, 500e6)))
    assert loop.regulator_at(params, 0.30)[1] == pytest.approx([100e6])
    assert loop.regulator_at(params, 0.40)[1] == pytest.approx([300e6])
    assert loop.regulator_at(params, 0.45)[1] == pytest.approx([1 / (2 * math.pi * (tau(300e6) + tau(500e6)) / 2)])


def test_single_point_file_keeps_unity_gain():
    params = parameters(poles=(150e6, 1e9, 0))
    assert loop.regulator_at(params, 0.33) == (1.0, [150e6, 1e9])
    assert loop.supply_volts(params, 0.33) == 0.33
    model = loop.Loop(params, 3, 3, 437.5e6, 0.33)
    assert (model.vreg, model.regulator_gain, model.gain) == (0.33, 1.0, model.ring_gain)


@pytest.mark.parametrize("change", [{"ldo_vreg_volts_1": 0.29}, {"ldo_vin_volts_2": 0.40}, {"ldo_gain_0": 0.0},
                                    {"ldo_pole_1_hz_1": 0.0, "ldo_pole_2_hz_1": 0.0, "ldo_bw_hz_1": -1.0}])
def test_bad_regulator_points_fail(change):
    params = parameters()
    params.update(UNEVEN)
    params.update(change)
    with pytest.raises(loop.ParameterError):
        loop.Loop(params, 3, 3, 437.5e6, 0.40)


def test_missing_regulator_key_fails():
    params = parameters()
    params.update(UNEVEN)
    params.pop("ldo_gain_2")
    with pytest.raises(loop.ParameterError, match="ldo_gain_2"):
        loop.Loop(params, 3, 3, 437.5e6, 0.40)


def test_ring_gain_is_taken_at_the_supply():
    params = parameters()
    for n, v in enumerate(VOLTS):
        params[f"ring_hz_3_{n}"] = 1e9 + 2e10 * v + 5e10 * v * v
    params.update(UNEVEN)
    model = loop.Loop(params, 3, 3, 437.5e6, 0.45)
    assert model.vreg == pytest.approx(0.4425, abs=1e-12)
    assert model.ring_gain == pytest.approx(2e10 + 1e11 * 0.4425, rel=1e-9)
    assert model.regulator_gain == pytest.approx(0.94, rel=1e-12)
    assert model.gain == pytest.approx(0.94 * model.ring_gain, rel=1e-12)


def test_lock_is_in_the_supply_and_the_loop_takes_its_input():
    params = parameters(gain=25e9, centre=3.5e9)
    params.update(regulator_keys(outputs=(0.29, 0.39, 0.49), gains=(0.9, 0.9, 0.9)))
    assert loop.ring_lock_volts(params, 3, 3.75e9 / 8) == pytest.approx(0.41, abs=1e-9)
    assert loop.lock_volts(params, 3, 3.75e9 / 8) == pytest.approx(0.42, abs=1e-9)
    assert loop.lock_volts(params, 3, 6.5e9 / 8) is None
    assert loop.Loop(params, 3, 3, 3.75e9 / 8, 0.42).lock_point() == pytest.approx(0.42, abs=1e-9)
    # away from the lock the regulator's line about the operating point, of slope 0.9, gives it
    assert loop.Loop(params, 3, 3, 3.75e9 / 8, 0.43).lock_point() == pytest.approx(0.43 - 0.01 / 0.9, abs=1e-9)


def test_settle_holds_the_lock_through_the_regulator_offset():
    params = parameters(gain=25e9, centre=3.5e9)
    params.update(regulator_keys(outputs=(0.27, 0.37, 0.46), gains=(0.85, 0.9, 0.92)))
    vlock = loop.lock_volts(params, 3, 3.5e9 / 8)
    model = loop.Loop(params, 3, 3, 3.5e9 / 8, vlock)
    assert model.vreg == pytest.approx(0.40, abs=1e-9)
    assert model.lock_point() == pytest.approx(vlock, abs=1e-12)
    assert np.max(np.abs(model.settle(0.0, 40, vlock, vlock))) < 1e-15


def test_half_regulator_gain_halves_the_loop_gain():
    """Regulator gain 0.5 halves |open loop| at every frequency, so the loop is the one with half the pump current."""
    unity = loop.Loop(linear_regulator(1.0, 200e6), 3, 3, 437.5e6, 0.40)
    half = loop.Loop(linear_regulator(0.5, 200e6), 3, 3, 437.5e6, 0.40)
    half_pump = loop.Loop(linear_regulator(1.0, 200e6, parameters(pump=3.14e-6)), 3, 3, 437.5e6, 0.40)
    f = unity.crossover_hz()
    assert abs(half.open_loop(f)) == pytest.approx(0.5, rel=1e-9)
    assert half.crossover_hz() == pytest.approx(half_pump.crossover_hz(), rel=1e-6)
    assert half.phase_margin_deg() == pytest.approx(half_pump.phase_margin_deg(), abs=1e-6)
    assert half.crossover_hz() < 0.8 * f

    # with R1 and C1 alone, half the gain is the textbook loop of half the current
    ideal = parameters(centre=1e12, **IDEAL)
    model = loop.Loop(linear_regulator(0.5, 1e15, ideal), 3, 3, IDEAL_FREF, 0.40)
    cross, margin, bandwidth = second_order(6.28e-6 / 2, 25e9, 2.6e3, 40e-12)
    assert model.crossover_hz() == pytest.approx(cross, rel=2e-3)
    assert model.bandwidth_hz() == pytest.approx(bandwidth, rel=2e-3)


def hand_open_loop(f, gain, pole, fref=437.5e6, pump=6.28e-6, ring=25e9, r1=2.6e3, c1=40e-12, c2=1.33e-12):
    s = 2j * math.pi * f
    series = r1 + 1 / (s * c1)
    impedance = series / (1 + s * c2 * series)
    return (pump / (2 * math.pi) * impedance * gain / (1 + s / (2 * math.pi * pole)) * 2 * math.pi * ring / s
            / loop.DIVIDE * np.exp(-s / fref / 2))


# a pole taken twice or at twice its frequency moves the margin by degrees and the response by tens of percent,
# against tolerances of 0.05 degrees and 1e-9
@pytest.mark.parametrize("pole", [100e6, 50e6, 200e6])
def test_regulator_pole_in_the_open_loop_by_hand(pole):
    model = loop.Loop(linear_regulator(0.9, pole), 3, 3, 437.5e6, 0.40)
    for f in (3e6, 8e6, 100e6):
        assert model.open_loop(f) == pytest.approx(hand_open_loop(f, 0.9, pole), rel=1e-9)
    f = model.crossover_hz()
    assert abs(hand_open_loop(f, 0.9, pole)) == pytest.approx(1, rel=1e-6)
    w = 2 * math.pi * f
    c = 40e-12 * 1.33e-12 / (40e-12 + 1.33e-12)
    margin = math.degrees(math.atan(w * 2.6e3 * 40e-12) - math.atan(w * 2.6e3 * c) - math.atan(f / pole)
                          - w / 437.5e6 / 2)
    assert model.phase_margin_deg() == pytest.approx(margin, abs=0.05)
    for other in (pole / 2, 2 * pole):
        moved = loop.Loop(linear_regulator(0.9, other), 3, 3, 437.5e6, 0.40)
        assert abs(moved.phase_margin_deg() - margin) > 1.0


def first_correction(step, gain, pole, ring=25e9, pump=6.28e-6, r1=2.6e3, c1=40e-12, c2=1.33e-12, fref=437.5e6):
    """Feedback edge's move one period after a short down pulse of width step, from the filter and one regulator
    pole of the given gain: the charge shares from C2 to C1 with tau = R1 C1 C2 / (C1 + C2), and the feedback edge
    moves by the ring's gain over 8 fref times the area of the supply's change."""
    period = 1 / fref
    total = c1 + c2
    share = r1 * c1 * c2 / total
    lag = 1 / (2 * math.pi * pole)
    settled = pump * step / total
    spike = pump * step * (1 / c2 - 1 / total)
    control_area = settled * period + spike * share * (1 - math.exp(-period / share))
    supply_end = (settled * (1 - math.exp(-period / lag))
                  + spike * share / (share - lag) * (math.exp(-period / share) - math.exp(-period / lag)))
    return gain * ring / (8 * fref) * (control_area - lag * supply_end)


@pytest.mark.parametrize("gain, pole", [(1.0, 100e6), (0.5, 100e6), (0.9, 50e6), (0.9, 200e6)])
def test_regulator_pole_in_settle_by_hand(gain, pole):
    step = 50e-12
    model = loop.Loop(linear_regulator(gain, pole), 3, 3, 437.5e6, 0.40)
    errors = model.settle(0.0, 8, 0.40, 0.40, step_s=step, step_cycle=1)
    expected = first_correction(step, gain, pole)
    assert errors[1] == pytest.approx(-step, abs=1e-15)
    # the hand formula takes the pulse as an impulse, 1.5 % off here; the pole halved or doubled moves it 20 % or more
    assert errors[2] - errors[1] == pytest.approx(expected, rel=0.03, abs=0)
    for other in (pole / 2, 2 * pole):
        assert abs(first_correction(step, gain, other) / expected - 1) > 0.15
        moved = loop.Loop(linear_regulator(gain, other), 3, 3, 437.5e6, 0.40)
        shifted = moved.settle(0.0, 8, 0.40, 0.40, step_s=step, step_cycle=1)
        assert abs((shifted[2] - shifted[1]) / (errors[2] - errors[1]) - 1) > 0.15
        assert np.max(np.abs(shifted - errors)) > 0.01 * step
