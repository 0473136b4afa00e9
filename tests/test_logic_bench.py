import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_bench  # noqa: E402


def write_params(path, drop=None, extra=""):
    lines = ["# test parameters"]
    volts = [0.30, 0.34, 0.40, 0.46, 0.50]
    for n, v in enumerate(volts):
        lines.append(f"ring_volts_{n} {v}")
    for b in range(8):
        for n, v in enumerate(volts):
            # 3.5 GHz at 0.40 V and 20 GHz/V in every band, band b slower by b * 100 MHz
            lines.append(f"ring_hz_{b}_{n} {3.5e9 + 20e9 * (v - 0.40) - b * 1e8:.6g}")
    for t in range(8):
        lines.append(f"pump_amps_{t} {5.5e-6 * 1.25 ** (t - 3):.6g}")
    for k, v in enumerate((0.34, 0.40, 0.46)):
        lines.append(f"tap_volts_{k} {v}")
    lines += ["r1_ohm 2600", "cal_ohm 680", "unknown_key 7"]
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_read_params(tmp_path):
    params = logic_bench.read_params(write_params(tmp_path / "p.txt"))
    assert params["ring_hz_2_2"] == pytest.approx(3.3e9)
    assert params["pump_amps_3"] == pytest.approx(5.5e-6)
    assert params["unknown_key"] == 7


def test_missing_key_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="ring_hz_7_4"):
        logic_bench.read_params(write_params(tmp_path / "p.txt", drop="ring_hz_7_4"))


def test_missing_cal_ohm_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="cal_ohm"):
        logic_bench.read_params(write_params(tmp_path / "p.txt", drop="cal_ohm"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="not a key and a value"):
        logic_bench.read_params(write_params(tmp_path / "p.txt", extra="ldo_bw_hz 2.7e8 Hz\n"))
    with pytest.raises(logic_bench.BenchError, match="not a key and a value"):
        logic_bench.read_params(write_params(tmp_path / "q.txt", extra="r1_ohm two\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing parameter file"):
        logic_bench.read_params(tmp_path / "model_params_tt_0p70v_25c.txt")


def test_ring_frequency(tmp_path):
    params = logic_bench.read_params(write_params(tmp_path / "p.txt"))
    assert logic_bench.ring_frequency(params, 0, 0.43) == pytest.approx(4.1e9)
    assert logic_bench.ring_frequency(params, 3, 0.37) == pytest.approx(2.6e9)
    # outside the fitted points along the end segments, never below zero
    assert logic_bench.ring_frequency(params, 0, 0.56) == pytest.approx(6.7e9)
    assert logic_bench.ring_frequency(params, 0, 0.25) == pytest.approx(0.5e9)
    assert logic_bench.ring_frequency(params, 0, 0.0) == 0.0


def test_parse_output():
    text = "case = hold\nband = 3\n  trim =  5\ncase hold: pass\nlocked = 1 extra\nring_hz = 3.5e+09\n"
    values = logic_bench.parse_output(text)
    assert values == {"case": "hold", "band": 3.0, "trim": 5.0, "ring_hz": 3.5e9}


def test_need():
    values = {"locked": 1.0, "search_fail": 1.0}
    assert logic_bench.need(values, locked=1) == []
    reasons = logic_bench.need(values, locked=1, search_fail=0, band=2)
    assert reasons == ["search_fail = 1, expected 0", "no band"]


@pytest.mark.parametrize("products", [(100.0, 124.0), (124.0, 100.0)])
def test_within_one_step(products):
    assert logic_bench.within_one_step(products, 1.25)
    assert not logic_bench.within_one_step(products, 1.2)


@pytest.mark.parametrize("products", [(100.0, 126.0), (126.0, 100.0), (0.0, 100.0), (100.0,)])
def test_outside_one_step(products):
    assert not logic_bench.within_one_step(products, 1.25)


def test_product_in_window():
    assert logic_bench.product_in_window(1.2, 1.25, 3)
    assert logic_bench.product_in_window(1 / 1.2, 1.25, 3)
    assert not logic_bench.product_in_window(1.3, 1.25, 3)
    assert not logic_bench.product_in_window(1 / 1.3, 1.25, 3)
    # past the target at an end code only in the direction that code can't correct
    assert logic_bench.product_in_window(2, 1.25, 0)
    assert not logic_bench.product_in_window(0.5, 1.25, 0)
    assert logic_bench.product_in_window(0.5, 1.25, 7)
    assert not logic_bench.product_in_window(2, 1.25, 7)


def test_pump_variant(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    params = logic_bench.read_params(write_params(tmp_path / "p.txt"))
    params["pump_dn_amps_2"] = 1.0
    copy = logic_bench.read_params(logic_bench.write_pump(tmp_path / "p.txt", params, 1.6, 0.7, "strong"))
    assert copy["pump_amps_3"] == pytest.approx(5.5e-6 * 1.6)
    assert copy["pump_dn_amps_3"] == pytest.approx(5.5e-6 * 1.6 * 0.7)
    assert copy["pump_dn_amps_2"] == pytest.approx(copy["pump_amps_2"] * 0.7)
    assert copy["ring_hz_2_2"] == params["ring_hz_2_2"]
    slow = logic_bench.read_params(logic_bench.write_slow_ring(tmp_path / "p.txt", params, 0.5))
    assert slow["ring_hz_2_2"] == pytest.approx(1.65e9)
    assert slow["pump_amps_3"] == params["pump_amps_3"]


def test_offset_lol_bound():
    # 2.5 counts of slip at 0.2 % is 1250 cnt_clk cycles, 5000 reference cycles, and one window of 128 more
    assert logic_bench.offset_lol_bound_us(0.002, 2, 437.5e6) == pytest.approx(5128 / 437.5, rel=1e-9)
    assert logic_bench.offset_lol_bound_us(-0.002, 2, 437.5e6) == logic_bench.offset_lol_bound_us(0.002, 2, 437.5e6)
    assert logic_bench.offset_lol_bound_us(0.03, 0, 500e6) == pytest.approx((10 / 0.03 + 32) / 500, rel=1e-9)
    with pytest.raises(ValueError):
        logic_bench.offset_lol_bound_us(0.0, 2, 437.5e6)



def assert_reason(reasons, reason):
    if reason is None:
        assert reasons == []
    else:
        assert any(reason in text for text in reasons), reasons


LOSS = {"locked": 1.0, "preset_at_return": 1.0, "relocked": 1.0, "search_fail_after_return": 0.0,
        "lol_cnt_cycles": 19.0, "lock_low_cnt_cycles": 19.0, "absent_cnt_cycles": 232.0,
        "cold_starts_after_return": 1.0, "loss_remembered_after_return": 0.0}


@pytest.mark.parametrize("changed, reason", [
    ({}, None),
    ({"lol_cnt_cycles": 21.0}, "lol_cnt_cycles = 21"),
    ({"lock_low_cnt_cycles": -1.0}, "lock_low_cnt_cycles = -1"),
    ({"absent_cnt_cycles": 100.0}, "only 100 cnt_clk cycles"),
    ({"cold_starts_after_return": 0.0}, "no cold start"),
    ({"relocked": 0.0}, "relocked = 0"),
    ({"loss_remembered_after_return": 1.0}, "loss_remembered_after_return = 1"),
    ({"lol_cnt_cycles": None}, "lol_cnt_cycles = -1"),
])
def test_reference_loss_reasons(monkeypatch, changed, reason):
    values = {key: value for key, value in {**LOSS, **changed}.items() if value is not None}
    monkeypatch.setattr(logic_bench, "run_model", lambda *arguments, **options: values)
    reasons = logic_bench.reference_loss("unused")
    assert_reason(reasons, reason)


def test_offset_after_lock_reasons(monkeypatch):
    # lol at the bound passes, past it fails, and a missing lol is named with its window and offset
    bound = logic_bench.offset_lol_bound_us
    answers = {}

    def model(path, case, **options):
        assert (options["start_band"], options["start_trim"]) == (1, logic_bench.START_TRIM)
        late = bound(options["offset"], options["window"], options["fref"])
        if options["window"] == 1 and options["offset"] == -0.01:
            return {"locked": 1.0, "offset_lol": 0.0, "offset_search_fail": 0.0}
        if options["window"] == 2 and options["offset"] == 0.002:
            late *= 1.01
        answers[(options["window"], options["offset"])] = late
        return {"locked": 1.0, "offset_lol": 1.0, "offset_search_fail": 0.0, "lol_after_offset_us": late}

    monkeypatch.setattr(logic_bench, "run_model", model)
    # band 1 runs nearest 3.5 GHz at the middle tap
    params = {"tap_volts_1": 0.40, **{f"ring_volts_{n}": v for n, v in enumerate((0.30, 0.34, 0.40, 0.46, 0.50))}}
    for band in range(8):
        params.update({f"ring_hz_{band}_{n}": 4.0e9 - 0.4e9 * band + 10e9 * (v - 0.40)
                       for n, v in enumerate((0.30, 0.34, 0.40, 0.46, 0.50))})
    reasons = logic_bench.offset_after_lock("unused", params)
    assert len(reasons) == 2
    assert reasons[0].startswith("window 64, -1 %: offset_lol = 0")
    assert reasons[1].startswith("window 128, +0.2 %: lol")
    assert len(answers) == 17


DRIFT = {"search_fail": 1.0, "drift_losses": 2.0, "lock_rises": 2.0, "fail_after_loss_cycles": 1.0}


@pytest.mark.parametrize("changed, reason", [
    ({}, None),
    ({"fail_after_loss_cycles": 2.0}, None),
    ({"fail_after_loss_cycles": 3.0}, "3 reference cycles after the second loss"),
    ({"fail_after_loss_cycles": None}, "inf reference cycles"),
    ({"drift_losses": 3.0, "lock_rises": 3.0}, "drift_losses = 3"),
    ({"search_fail": 0.0}, "search_fail = 0"),
    ({"drift_losses": None}, "no drift_losses"),
])
def test_slow_drift_reasons(monkeypatch, changed, reason):
    asked = {}

    def model(path, case, **options):
        asked.update(options, case=case)
        return {key: value for key, value in {**DRIFT, **changed}.items() if value is not None}

    monkeypatch.setattr(logic_bench, "run_model", model)
    reasons = logic_bench.slow_drift_second_loss("unused")
    assert asked["case"] == "drift" and asked["drift"] == pytest.approx(-0.0005)
    assert_reason(reasons, reason)


FORCED = {"search_fail": 0.0, "locked": 1.0, "band": 3.0, "trim": 4.0, "calibration_starts": 3.0,
          "calibration_decisions": 1.0, "mixed_decisions": 0.0, "true_product": 5300.0, "target_product": 5225.0}


@pytest.mark.parametrize("changed, reason", [
    ({}, None),
    ({"mixed_decisions": 1.0}, "mixed_decisions = 1"),
    ({"calibration_starts": 1.0}, "calibration_starts = 1"),
    ({"calibration_decisions": 0.0}, "no decision"),
    ({"band": 0.0}, "band = 0"),
    ({"true_product": 5225.0 * 1.3}, "code 4 gives 1.300 of the target"),
    ({"true_product": 5225.0 / 1.3}, "code 4 gives 0.769 of the target"),
    ({"search_fail": 1.0, "locked": 0.0}, "search_fail = 1"),
])
def test_band_forced_calibration_reasons(monkeypatch, changed, reason):
    asked = {}

    def model(path, case, **options):
        asked.update(options, case=case)
        return {**FORCED, **changed}

    monkeypatch.setattr(logic_bench, "run_model", model)
    reasons = logic_bench.band_forced_calibration("unused", {"pump_amps_3": 4e-6, "pump_amps_4": 5e-6})
    assert asked["case"] == "force_calibration" and (asked["band"], asked["down_band"], asked["zero_band"]) == (6, 0, 3)
    assert_reason(reasons, reason)


@pytest.mark.parametrize("changed, reason", [
    ({}, None),
    ({"trim": 4.0}, "trim = 4"),
    ({"calibration_decisions": 1.0}, "calibration_decisions = 1"),
    ({"calibration_starts": 1.0}, "calibration_starts = 1"),
])
def test_trim_forced_calibration_reasons(monkeypatch, changed, reason):
    values = {**FORCED, "trim": float(logic_bench.FORCED_TRIM), "calibration_starts": 2.0,
              "calibration_decisions": 0.0, **changed}
    monkeypatch.setattr(logic_bench, "run_model", lambda *arguments, **options: values)
    reasons = logic_bench.trim_forced_calibration("unused")
    assert_reason(reasons, reason)


def test_true_product_and_centred_scale(tmp_path):
    # 5.5 uA at code 3 through 2600 + 680 Ohm at 20 GHz/V over a 1024-cycle count, in steps of 2.5 MHz
    params = logic_bench.read_params(write_params(tmp_path / "p.txt"))
    expected = 5.5e-6 * 3280 * 20e9 * 1024 / (32 * 2.5e6)
    assert logic_bench.true_product(params, 0, 3, 1.0, 1.0) == pytest.approx(expected, rel=1e-6)
    assert logic_bench.true_product(params, 0, 3, 1.0, 0.5) == pytest.approx(expected / 2, rel=1e-6)
    assert logic_bench.true_product(params, 0, 4, 2.0, 1.0) == pytest.approx(expected * 2.5, rel=1e-3)
    assert logic_bench.centred_scale(params, 0, 3, 1.0) == pytest.approx(5225 / expected, rel=1e-6)
    assert logic_bench.centred_scale(params, 0, 4, 1.0) == pytest.approx(5225 / expected / 1.25, rel=1e-3)


def test_calibration_every_code_reasons(tmp_path, monkeypatch):
    # code 5 kept one code low, and code 2 beyond its window, are both named
    params = logic_bench.read_params(write_params(tmp_path / "p.txt"))
    params["pump_mismatch"] = 0.0
    monkeypatch.setattr(logic_bench, "write_pump", lambda path, params, up, down, name: int(name.split("_")[-1]))
    answers = {code: (code, 1.0, []) for code in range(8)}
    answers[5] = (4, 1.0, [])
    answers[2] = (2, 1.3, [])
    monkeypatch.setattr(logic_bench, "calibrate", lambda code, band: answers[code])
    reasons = logic_bench.calibration_every_code("unused", params)
    assert len(reasons) == 2
    assert "for code 2: code 2 gives 1.300" in reasons[0]
    assert "for code 5: code 4 gives 1.000" in reasons[1]
