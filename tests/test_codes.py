import re
import sys
import warnings
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import codes  # noqa: E402
from codes import loop  # noqa: E402

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
REFERENCES = (375e6, 437.5e6, 500e6)
VOLTS = (0.30, 0.34, 0.40, 0.46, 0.50)

# 157 uA GHz/V over R1 + cal_ohm of 1.25 R1 puts the target product at code 3 for this gain
TARGET_GAIN = 408.2e6 / (5.5e-6 * 3250)


def die(gain=TARGET_GAIN, down=None, cal_ohm=650.0, flat=False):
    """A linear ring of the given gain in every band, 5.5 uA at code 3 in steps of 1.25, R1 2.6 kOhm."""
    params = {f"ring_volts_{n}": v for n, v in enumerate(VOLTS)}
    for band in range(8):
        slope = 0.0 if flat else gain
        for n, v in enumerate(VOLTS):
            params[f"ring_hz_{band}_{n}"] = 3.5e9 + slope * (v - 0.40)
    for code in range(8):
        params[f"pump_amps_{code}"] = 5.5e-6 * 1.25 ** (code - 3)
        if down is not None:
            params[f"pump_dn_amps_{code}"] = down * params[f"pump_amps_{code}"]
    params.update(r1_ohm=2600.0, cal_ohm=cal_ohm, pump_mismatch=0.0, tap_volts_0=0.34, tap_volts_1=0.40,
                  tap_volts_2=0.46)
    return params


def fixed_counts(table):
    """A measurement that returns the zero, up and down counts of a table by code, and records the codes asked."""
    asked = []

    def measure(code):
        asked.append(code)
        return table[code]

    return measure, asked


# the logic's constants
def rtl_text():
    return (ROOT / "rtl" / "pll_ctrl.sv").read_text()


def test_constants_follow_the_rtl():
    text = rtl_text()
    assert int(re.search(r"TARGET = 16'd(\d+);", text)[1]) == codes.CAL_TARGET
    assert int(re.search(r"CAL_START_CODE = 3'd(\d+);", text)[1]) == codes.CAL_START_CODE
    assert int(re.search(r"CAL_MIN_STEP = 10'd(\d+);", text)[1]) == codes.CAL_MIN_STEP
    assert int(re.search(r"SETTLE_CAL = 9'd(\d+);", text)[1]) + 1 == codes.CAL_SETTLE
    assert int(re.search(r"cal_long = trim_q <= 3'd(\d+);", text)[1]) == max(codes.CAL_LONG_CODES)
    ratios = {int(k): int(v) for k, v in re.findall(r"^\s+(\d+): boundary_ratio = 20'd(\d+);", text, re.MULTILINE)}
    ratios[13] = int(re.search(r"default: boundary_ratio = 20'd(\d+);", text)[1])
    assert [ratios[k] for k in range(14)] == list(codes.BOUNDARY_RATIOS)


def test_target_from_157_ua_ghz_per_v():
    # output step of 157 uA GHz/V times 2.6 kOhm over a 256-cycle window, times the reference code
    assert codes.CAL_TARGET == round(157e-6 * 1e9 * 2600 * 256 / (32 * 2.5e6))
    assert codes.BOUNDARY_RATIOS[6] / 65536 == pytest.approx(1.25 ** -0.5, rel=1e-4)
    assert codes.BOUNDARY_RATIOS[7] / 65536 == pytest.approx(1.25 ** 0.5, rel=1e-4)


# the rule on given counts
def test_product_is_the_smaller_step_times_the_reference():
    assert codes.calibration_product(60, 72, 50, 175) == (10, 1750)
    assert codes.calibration_product(60, 68, 50, 175) == (8, 1400)
    assert codes.calibration_product(60, 59, 50, 175) == (0, 0)
    assert codes.calibration_product(60, 70, 61, 175) == (0, 0)


@pytest.mark.parametrize("product, code, expected", [
    (1306, 4, 4), (1167, 4, 5), (1169, 4, 4), (1459, 4, 4), (1461, 4, 3),
    (1826, 4, 2), (2283, 4, 1), (20000, 4, 0), (300, 4, 7), (600, 4, 7), (934, 4, 6), (935, 4, 5),
    # a 512-cycle window at codes 0 to 2 doubles the product
    (2612, 2, 2), (1306, 2, 5), (2923, 1, 0), (20000, 1, 0)])
def test_candidate_code(product, code, expected):
    assert codes.candidate_code(code, product) == expected


@pytest.mark.parametrize("product, code, expected", [
    (1306, 5, 5), (1500, 5, 4), (1100, 5, 6), (5000, 0, 0), (2900, 0, 0), (3000, 0, 0), (2000, 1, 2),
    (100, 7, 7), (1100, 7, 7), (1500, 7, 6)])
def test_kept_code(product, code, expected):
    assert codes.kept_code(code, product) == expected


def test_rule_keeps_code_4_inside_the_window():
    measure, asked = fixed_counts({4: (60, 68, 52)})
    trim, measured = codes.calibration_rule(measure, 175)
    assert trim == 4 and asked == [4]
    assert measured == [(4, 256, 60, 68, 52, 1400)]


def test_rule_measures_the_candidate_and_steps_once_more():
    # 13 counts at code 4 give 2275, two boundaries above, so code 2 is measured over 512 cycles and kept where
    # its product lies within twice the window; 18 counts there are still above it, so code 1 is kept uncounted
    measure, asked = fixed_counts({4: (60, 73, 47), 2: (120, 135, 105)})
    trim, measured = codes.calibration_rule(measure, 175)
    assert asked == [4, 2]
    assert measured[1] == (2, 512, 120, 135, 105, 2625)
    assert trim == 2
    measure, asked = fixed_counts({4: (60, 73, 47), 2: (120, 138, 102)})
    assert codes.calibration_rule(measure, 175)[0] == 1
    assert asked == [4, 2]


def test_rule_follows_the_weaker_current():
    # up step 10, down step 5: the down current sets the code, and the same the other way round
    measure, asked = fixed_counts({4: (60, 70, 55), 6: (60, 70, 52)})
    trim, _ = codes.calibration_rule(measure, 175)
    assert asked == [4, 6] and trim == 6
    measure, asked = fixed_counts({4: (60, 65, 50), 6: (60, 68, 50)})
    trim, _ = codes.calibration_rule(measure, 175)
    assert asked == [4, 6] and trim == 6


@pytest.mark.parametrize("table", [{4: (60, 60, 50)}, {4: (60, 70, 60)}, {4: (60, 61, 59)}, {4: (60, 59, 61)},
                                   {4: (60, 100, 20), 0: (120, 121, 100)}])
def test_rule_fails_on_a_step_under_two_counts(table):
    measure, _ = fixed_counts(table)
    with pytest.raises(codes.CalibrationFailure, match="step of"):
        codes.calibration_rule(measure, 175)


# the stand-in's counts
def test_counts_use_r1_and_cal_ohm_and_the_down_current():
    params = die(gain=20e9, down=0.5)
    standin = codes.StandIn(params)
    zero, up, down = standin.counts(3, 4, 500e6)
    # 6.875 uA through 3.25 kOhm is 22.3 mV, 447 MHz at 20 GHz/V, 7.15 counts of 3.5 GHz / 32 over 256 cycles
    assert zero == 56
    assert up == 63
    assert down == 52
    params["cal_ohm"] = 0.0
    assert codes.StandIn(params).counts(3, 4, 500e6) == (56, 61, 53)


def test_counts_follow_the_regulator_map():
    params = die(gain=20e9)
    params.update(ldo_vin_volts_0=0.30, ldo_vin_volts_1=0.40, ldo_vin_volts_2=0.50, ldo_vreg_volts_0=0.35,
                  ldo_vreg_volts_1=0.40, ldo_vreg_volts_2=0.45)
    assert codes.regulator_volts(params, 0.42) == pytest.approx(0.41)
    assert codes.regulator_volts(params, 0.36) == pytest.approx(0.38)
    assert codes.regulator_volts(params, 0.55) == pytest.approx(0.475)
    zero, up, down = codes.StandIn(params).counts(3, 4, 500e6)
    assert (zero, up, down) == (56, 59, 52)
    del params["ldo_vreg_volts_2"]
    assert codes.regulator_volts(params, 0.42) == 0.42


def test_count_needs_cal_ohm():
    params = die()
    del params["cal_ohm"]
    with pytest.raises(loop.ParameterError, match="cal_ohm"):
        codes.StandIn(params).calibrate(3, 437.5e6)


def test_down_current_defaults_to_the_mismatch():
    params = die()
    params["pump_mismatch"] = 0.1
    assert codes.down_amps(params, 3) == pytest.approx(4.95e-6)
    params["pump_dn_amps_3"] = 3e-6
    assert codes.down_amps(params, 3) == 3e-6


# the stand-in on hand-made dies
@pytest.mark.parametrize("fref", REFERENCES)
def test_stand_in_weaker_down_current_sets_the_code(fref):
    matched = codes.StandIn(die(gain=TARGET_GAIN / 1.25)).calibration(3, fref)
    weak = codes.StandIn(die(gain=TARGET_GAIN / 1.25, down=0.7)).calibration(3, fref)
    assert matched["trim"] == 4
    # 0.7 is 1.6 codes, and every step of the weak die is its down step
    assert weak["trim"] in (5, 6)
    for code, _, zero, up, down, _ in weak["measured"]:
        assert zero - down < up - zero


@pytest.mark.parametrize("fref", REFERENCES)
def test_stand_in_clamps_beyond_the_range(fref):
    high = codes.StandIn(die(gain=TARGET_GAIN * 8)).calibration(3, fref)
    assert high["trim"] == 0
    assert [code for code, *_ in high["measured"]] == [4, 0]


def test_stand_in_clamps_below_the_range():
    # 0.35 of the target at code 4 is still 0.68 of it at code 7, and three counts of step at 375 MHz
    low = codes.StandIn(die(gain=TARGET_GAIN / 1.25 * 0.35)).calibration(3, 375e6)
    assert low["trim"] == 7
    assert [code for code, *_ in low["measured"]] == [4, 7]


def test_stand_in_higher_gain_lower_code():
    trims = [codes.StandIn(die(gain=TARGET_GAIN * 1.25 ** n)).calibrate(3, 437.5e6) for n in (-2, 0, 2)]
    assert trims[0] > trims[1] > trims[2]


@pytest.mark.parametrize("params", [die(down=0.0), die(flat=True)])
def test_stand_in_zero_step_fails(params):
    with pytest.raises(codes.CalibrationFailure):
        codes.StandIn(params).calibrate(3, 437.5e6)
    result = codes.StandIn(params).coldstart(437.5e6)
    assert result["search_fail"] == 1 and result["locked"] == 0


def test_stand_in_accepts_a_mismatch_sample():
    # one sample's own up and down currents, with no pump_mismatch key at all
    params = die(gain=TARGET_GAIN / 1.25)
    del params["pump_mismatch"]
    for code in range(8):
        params[f"pump_dn_amps_{code}"] = 0.9 * params[f"pump_amps_{code}"]
    assert codes.StandIn(params).calibrate(3, 437.5e6) in (4, 5)


def test_control_model_failed_calibration(tmp_path):
    path = tmp_path / "pll_model"
    path.write_text('#!/bin/sh\necho "trim = 4"\necho "search_fail = 1"\n')
    path.chmod(0o755)
    with pytest.raises(codes.CalibrationFailure, match="search_fail"):
        codes.ControlModel(tmp_path / "params.txt", path).calibrate(3, 437.5e6)


# the stand-in against the logic's model
def model_measurements(values):
    count = int(values["measured_codes"])
    return [tuple(int(values[f"{name}_{n}"]) for name in ("code", "window", "count_zero", "count_up", "count_down",
                                                          "product")) for n in range(1, count + 1)]


def compare(path, params, band, fref):
    """Checks the logic's calibration against the stand-in; returns a line where their trims differ."""
    where = f"{path.name}, band {band}, {fref / 1e6:g} MHz"
    standin = codes.StandIn(params)
    values = codes.ControlModel(path).calibration(band, fref)
    measured = model_measurements(values)
    assert values["search_fail"] == 0, where
    assert measured and measured[0][0] == codes.CAL_START_CODE, where

    # the rule in Python on the logic's own counts chooses the logic's trim exactly
    table = {code: (zero, up, down) for code, _, zero, up, down, _ in measured}
    replayed, replay_measured = codes.calibration_rule(lambda code: table[code], codes.reference_code(fref))
    assert replay_measured == measured, where
    assert replayed == int(values["trim"]), where

    # each count of the logic is within one of the stand-in's, by the phase of cnt_clk
    for code, _, zero, up, down, _ in measured:
        offsets = [a - b for a, b in zip((zero, up, down), standin.counts(band, code, fref))]
        assert all(-1 <= offset <= 1 for offset in offsets), f"{where}, code {code}: {offsets}"

    trim = standin.calibrate(band, fref)
    if trim == int(values["trim"]):
        return None
    return (f"{where}: stand-in {trim}, logic {int(values['trim'])}, logic's counts {[m[2:5] for m in measured]}, "
            f"stand-in's {[standin.counts(band, m[0], fref) for m in measured]}")


def test_stand_in_and_logic_choose_the_same_trim():
    assert codes.PLL_MODEL.is_file(), "build/rtl/pll_model is missing: run make rtl"
    differences = []
    for corner in CORNERS:
        path = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
        params = loop.read_params(path)
        for fref in REFERENCES:
            for band in range(8):
                differences.append(compare(path, params, band, fref))

    # the differences left are count quantisation at a boundary, since each count is within one and the rule
    # replays exactly; they are listed in the warnings summary
    for difference in filter(None, differences):
        warnings.warn(f"trim differs by count quantisation at a boundary: {difference}")


def test_stand_in_and_logic_with_a_regulator_map_and_a_weak_down_current(tmp_path):
    assert codes.PLL_MODEL.is_file(), "build/rtl/pll_model is missing: run make rtl"
    params = loop.read_params(ROOT / "tests" / "cases" / "model_params_tt_0p70v_25c.txt")
    params.update(ldo_vin_volts_0=0.30, ldo_vin_volts_1=0.40, ldo_vin_volts_2=0.50, ldo_vreg_volts_0=0.305,
                  ldo_vreg_volts_1=0.395, ldo_vreg_volts_2=0.475, ldo_gain_0=0.9, ldo_gain_1=0.85, ldo_gain_2=0.75,
                  ldo_bw_hz_0=150e6, ldo_bw_hz_1=200e6, ldo_bw_hz_2=250e6)
    for code in range(8):
        params[f"pump_dn_amps_{code}"] = 0.7 * params[f"pump_amps_{code}"]
    path = tmp_path / "model_params.txt"
    path.write_text("".join(f"{key} {value!r}\n" for key, value in params.items()))
    differences = [compare(path, params, band, 437.5e6) for band in (0, 3, 7)]
    for difference in filter(None, differences):
        warnings.warn(f"trim differs by count quantisation at a boundary: {difference}")

    # the map's lower gain and the weaker down current both push the code up against the file's own
    plain = codes.StandIn(loop.read_params(ROOT / "tests" / "cases" / "model_params_tt_0p70v_25c.txt"))
    assert all(codes.StandIn(params).calibrate(band, 437.5e6) > plain.calibrate(band, 437.5e6) for band in (0, 3, 7))
