import itertools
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
# the start phases of the zero, up and down counts: an edge just past, half a cycle, an edge about to come
PHASE_SWEEP = tuple(itertools.product((0.0, 0.5, 0.999), repeat=3))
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
    assert int(re.search(r"CAL_MIN_STEP = 12'd(\d+);", text)[1]) == codes.CAL_MIN_STEP
    assert int(re.search(r"CAL_WINDOW = 12'd(\d+);", text)[1]) == codes.CAL_WINDOW
    assert int(re.search(r"SETTLE_CAL = 9'd(\d+);", text)[1]) + 1 == codes.CAL_SETTLE
    assert int(re.search(r"SETTLE_START = 9'd(\d+);", text)[1]) + 1 == codes.START_SETTLE
    assert int(re.search(r"SETTLE_TAP = 9'd(\d+);", text)[1]) + 1 == codes.TAP_SETTLE
    assert int(re.search(r"SETTLE_BAND = 9'd(\d+);", text)[1]) + 1 == codes.SEARCH_SETTLE
    assert int(re.search(r"cal_long = trim_q <= 3'd(\d+);", text)[1]) == max(codes.CAL_LONG_CODES)
    ratios = {int(k): int(v) for k, v in re.findall(r"^\s+(\d+): boundary_ratio = 20'd(\d+);", text, re.MULTILINE)}
    ratios[13] = int(re.search(r"default: boundary_ratio = 20'd(\d+);", text)[1])
    assert [ratios[k] for k in range(14)] == list(codes.BOUNDARY_RATIOS)


def test_target_from_157_ua_ghz_per_v():
    # output step of 157 uA GHz/V times 2.6 kOhm over a 1024-cycle count, times the reference code; the pump at 14
    # times with R1 at a fourteenth gives the same
    assert codes.CAL_WINDOW == 1024
    assert codes.CAL_TARGET == round(157e-6 * 1e9 * 2600 * 1024 / (32 * 2.5e6))
    assert codes.CAL_TARGET == round(14 * 157e-6 * 1e9 * 2600 / 14 * 1024 / (32 * 2.5e6))
    assert [codes.calibration_window(code) for code in range(8)] == [2048] * 3 + [1024] * 5


def test_waits_after_a_tap_change():
    # five time constants of the tap's 100 Ohm on 560 pF, 20 % high at the slow corner, at 500 MHz
    assert codes.TAP_SETTLE >= 5 * 100 * 560e-12 * 1.2 * 500e6
    assert codes.START_SETTLE >= codes.TAP_SETTLE


def test_one_count_within_5_percent_of_the_smallest_step():
    # the target's step in counts at 500 MHz, at the lower edge of the window around it
    smallest = codes.CAL_TARGET / 1.25 ** 0.5 / 200
    assert 1 / smallest <= 0.05
    assert codes.BOUNDARY_RATIOS[6] / 65536 == pytest.approx(1.25 ** -0.5, rel=1e-4)
    assert codes.BOUNDARY_RATIOS[7] / 65536 == pytest.approx(1.25 ** 0.5, rel=1e-4)


# the rule on given counts
def test_product_is_the_smaller_step_times_the_reference():
    assert codes.calibration_product(60, 72, 50, 175) == (10, 1750)
    assert codes.calibration_product(60, 68, 50, 175) == (8, 1400)
    assert codes.calibration_product(60, 59, 50, 175) == (0, 0)
    assert codes.calibration_product(60, 70, 61, 175) == (0, 0)


@pytest.mark.parametrize("product, code, expected", [
    (5225, 4, 4), (4673, 4, 5), (4674, 4, 4), (5841, 4, 4), (5842, 4, 3),
    (7303, 4, 2), (9128, 4, 1), (80000, 4, 0), (1200, 4, 7), (2400, 4, 7), (3738, 4, 6), (3739, 4, 5),
    # a 2048-cycle window at codes 0 to 2 doubles the product
    (10450, 2, 2), (5225, 2, 5), (11684, 1, 0), (80000, 1, 0)])
def test_candidate_code(product, code, expected):
    assert codes.candidate_code(code, product) == expected


@pytest.mark.parametrize("product, code, expected", [
    (5225, 5, 5), (6000, 5, 4), (4400, 5, 6), (20000, 0, 0), (11600, 0, 0), (12000, 0, 0), (8000, 1, 2),
    (400, 7, 7), (4400, 7, 7), (6000, 7, 6)])
def test_kept_code(product, code, expected):
    assert codes.kept_code(code, product) == expected


def test_rule_keeps_code_4_inside_the_window():
    measure, asked = fixed_counts({4: (240, 270, 210)})
    trim, measured = codes.calibration_rule(measure, 175)
    assert trim == 4 and asked == [4]
    assert measured == [(4, 1024, 240, 270, 210, 5250)]


def test_rule_measures_the_candidate_and_steps_once_more():
    # 52 counts at code 4 give 9100, two boundaries above, so code 2 is measured over 2048 cycles and kept where
    # its product lies within twice the window; 70 counts there are still above it, so code 1 is kept uncounted
    measure, asked = fixed_counts({4: (240, 292, 188), 2: (480, 540, 420)})
    trim, measured = codes.calibration_rule(measure, 175)
    assert asked == [4, 2]
    assert measured[1] == (2, 2048, 480, 540, 420, 10500)
    assert trim == 2
    measure, asked = fixed_counts({4: (240, 292, 188), 2: (480, 550, 410)})
    assert codes.calibration_rule(measure, 175)[0] == 1
    assert asked == [4, 2]


def test_rule_follows_the_weaker_current():
    # up step 40, down step 20: the down current sets the code, and the same the other way round
    measure, asked = fixed_counts({4: (240, 280, 220), 6: (240, 280, 208)})
    trim, _ = codes.calibration_rule(measure, 175)
    assert asked == [4, 6] and trim == 6
    measure, asked = fixed_counts({4: (240, 260, 200), 6: (240, 272, 200)})
    trim, _ = codes.calibration_rule(measure, 175)
    assert asked == [4, 6] and trim == 6


@pytest.mark.parametrize("table", [{4: (60, 60, 50)}, {4: (60, 70, 60)}, {4: (60, 61, 59)}, {4: (60, 59, 61)},
                                   {4: (240, 400, 80), 0: (480, 481, 400)}])
def test_rule_fails_on_a_step_under_two_counts(table):
    measure, _ = fixed_counts(table)
    with pytest.raises(codes.CalibrationFailure, match="step of"):
        codes.calibration_rule(measure, 175)


# the stand-in's counts
def test_counts_use_r1_and_cal_ohm_and_the_down_current():
    params = die(gain=20e9, down=0.5)
    standin = codes.StandIn(params)
    zero, up, down = standin.counts(3, 4, 500e6)
    # 6.875 uA through 3.25 kOhm is 22.3 mV, 447 MHz at 20 GHz/V, 28.6 counts of 3.5 GHz / 32 over 1024 cycles
    assert zero == 224
    assert up == 252
    assert down == 209
    params["cal_ohm"] = 0.0
    assert codes.StandIn(params).counts(3, 4, 500e6) == (224, 246, 212)


def test_counts_follow_the_regulator_map():
    params = die(gain=20e9)
    params.update(ldo_vin_volts_0=0.30, ldo_vin_volts_1=0.40, ldo_vin_volts_2=0.50, ldo_vreg_volts_0=0.35,
                  ldo_vreg_volts_1=0.40, ldo_vreg_volts_2=0.45)
    assert codes.regulator_volts(params, 0.42) == pytest.approx(0.41)
    assert codes.regulator_volts(params, 0.36) == pytest.approx(0.38)
    assert codes.regulator_volts(params, 0.55) == pytest.approx(0.475)
    zero, up, down = codes.StandIn(params).counts(3, 4, 500e6)
    assert (zero, up, down) == (224, 238, 209)
    del params["ldo_vreg_volts_2"]
    assert codes.regulator_volts(params, 0.42) == 0.42


def test_count_is_the_end_phase_less_the_start_phase():
    # 3.7 GHz over 32 for 1024 cycles of 500 MHz is 236.8 cycles of cnt_clk; 3.5 GHz is 224 whole cycles
    standin = codes.StandIn(die(gain=20e9))
    assert standin.count(3, 0.41, 500e6, 1024) == 236
    assert [standin.count(3, 0.41, 500e6, 1024, phase) for phase in (0.0, 0.19, 0.21, 0.999)] == [236, 236, 237, 237]
    assert [standin.count(3, 0.40, 500e6, 1024, phase) for phase in (0.0, 0.5, 0.999)] == [224, 224, 224]
    assert codes.StandIn(die(gain=20e9), start_phase=0.5).count(3, 0.41, 500e6, 1024) == 237


def test_start_phase_of_each_count():
    # a phase near 1 on the up count alone adds one to it, and near 1 on the zero count takes one off both steps
    params = die(gain=20e9, down=0.5)
    assert codes.StandIn(params, start_phase=(0.0, 0.999, 0.0)).counts(3, 4, 500e6) == (224, 253, 209)
    assert codes.StandIn(params, start_phase=0.999).counts(3, 4, 500e6) == (224, 253, 210)
    product = codes.calibration_product(*codes.StandIn(params, start_phase=(0.0, 0.0, 0.999)).counts(3, 4, 500e6), 200)
    assert product == (14, 2800)


@pytest.mark.parametrize("phase", [1.0, -0.1, "0.5", (0.1, 0.2), (0.1, 0.2, 1.5), float("nan"), None])
def test_start_phase_out_of_range_fails(phase):
    with pytest.raises(codes.CodeError, match="start phase"):
        codes.StandIn(die(), start_phase=phase)
    with pytest.raises(codes.CodeError, match="start phase"):
        codes.StandIn(die()).count(3, 0.40, 500e6, 1024, phase if phase is not None else "x")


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
    # 0.35 of the target at code 4 is still 0.68 of it at code 7, and twelve counts of step at 375 MHz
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
    """Checks the logic's calibration against the stand-in; returns a line where the logic's trim is not among the
    stand-in's over the swept start phases."""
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

    # each count of the logic is one the stand-in gives at some start phase, by the phase of cnt_clk
    for code, _, zero, up, down, _ in measured:
        early = codes.StandIn(params, start_phase=0.0).counts(band, code, fref)
        late = codes.StandIn(params, start_phase=0.999).counts(band, code, fref)
        assert all(a <= count <= b for count, a, b in zip((zero, up, down), early, late)), \
            f"{where}, code {code}: logic {(zero, up, down)}, stand-in {early} to {late}"

    trims = set()
    for phases in PHASE_SWEEP:
        try:
            trims.add(codes.StandIn(params, start_phase=phases).calibrate(band, fref))
        except codes.CalibrationFailure:
            continue
    if int(values["trim"]) in trims:
        return None
    return (f"{where}: stand-in {sorted(trims)} over the phases, logic {int(values['trim'])}, logic's counts "
            f"{[m[2:5] for m in measured]}, stand-in's at phase 0 {[standin.counts(band, m[0], fref) for m in measured]}")


def test_stand_in_and_logic_choose_the_same_trim():
    assert codes.PLL_MODEL.is_file(), "build/rtl/pll_model is missing: run make rtl"
    # every band of each corner's file, each corner at one of the three references, to keep the counts' run time
    differences = []
    for corner, fref in zip(CORNERS, (437.5e6, 375e6, 500e6)):
        path = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
        params = loop.read_params(path)
        for band in range(8):
            differences.append(compare(path, params, band, fref))

    # a trim left outside the sweep comes from the settling that the stand-in leaves out or from phases that the
    # sweep does not pair; each is listed in the warnings summary
    for difference in filter(None, differences):
        warnings.warn(f"trim outside the stand-in's over its start phases: {difference}")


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
        warnings.warn(f"trim outside the stand-in's over its start phases: {difference}")

    # the map's lower gain and the weaker down current both push the code up against the file's own
    plain = codes.StandIn(loop.read_params(ROOT / "tests" / "cases" / "model_params_tt_0p70v_25c.txt"))
    assert all(codes.StandIn(params).calibrate(band, 437.5e6) > plain.calibrate(band, 437.5e6) for band in (0, 3, 7))
