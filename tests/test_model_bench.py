import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import characterise  # noqa: E402
import codes  # noqa: E402
import loop_noise  # noqa: E402
import model_bench  # noqa: E402
from codes import loop  # noqa: E402
from test_loop import parameters, regulator_keys, write  # noqa: E402


# ring windows
def square_wave(frequency, vdd=0.7, stop=10e-9, step=1e-12, duty=0.5):
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1
    return time, np.where(phase < duty, vdd, 0.0) + 0.0 * time


@pytest.mark.parametrize("frequency", [1.2e9, 3.7e9, 7.1e9])
def test_ring_point_frequency_and_current(frequency):
    time, output = square_wave(frequency)
    # the current of the ring's source is negative, and rises with the output
    current = -1.5e-3 - 0.2e-3 * output / 0.7
    hertz, amps, state = characterise.ring_point(time, output, current, 4e-9, 7e-9, 0.7)
    assert state == "runs"
    assert hertz == pytest.approx(frequency, rel=1e-3)
    assert amps == pytest.approx(-1.6e-3, rel=2e-3)


def test_ring_point_stopped_or_small_swing():
    time = np.arange(0, 10e-9, 1e-12)
    assert characterise.ring_point(time, np.full(len(time), 0.35), -np.ones(len(time)), 4e-9, 7e-9, 0.7) == \
        (0, 0, "stopped")
    _, output = square_wave(3e9)
    assert characterise.ring_point(time, 0.3 + output / 7, -np.ones(len(time)), 4e-9, 7e-9, 0.7) == (0, 0, "stopped")


def test_ring_point_without_a_whole_period_is_short_not_stopped():
    # 0.4 GHz: one rising edge in a 1.5 ns window, two in a 6 ns one
    time, output = square_wave(0.4e9, stop=20e-9)
    assert characterise.ring_point(time, output, -np.ones(len(time)), 4.1e-9, 5.6e-9, 0.7) == (0, 0, "short")
    hertz, _, state = characterise.ring_point(time, output, -np.ones(len(time)), 4.1e-9, 10.1e-9, 0.7)
    assert state == "runs" and hertz == pytest.approx(0.4e9, rel=1e-3)


def test_ring_windows_follow_the_deck():
    windows = characterise.ring_windows(7)
    assert len(windows) == 5
    assert windows[0] == pytest.approx((2e-9, 5e-9))
    assert windows[1] == pytest.approx((5.5e-9, 7e-9))
    assert windows[4][1] == pytest.approx(13e-9)


def test_ring_windows_lengthen_one_point_and_move_the_later_ones():
    plain = characterise.ring_windows(5)
    longer = characterise.ring_windows(5, (1, 4, 1, 1, 1))
    assert longer[0] == pytest.approx(plain[0])
    assert longer[1][1] - longer[1][0] == pytest.approx(4 * (plain[1][1] - plain[1][0]))
    shift = 3 * (plain[1][1] - plain[1][0])
    for n in (2, 3, 4):
        assert longer[n][0] == pytest.approx(plain[n][0] + shift)
        assert longer[n][1] - longer[n][0] == pytest.approx(plain[n][1] - plain[n][0])


def test_ring_windows_shrink_with_the_band_period_from_the_third_point():
    slow = characterise.ring_windows(7)
    fast = characterise.ring_windows(0)
    assert fast[0] == pytest.approx(slow[0])
    assert fast[1] == pytest.approx(slow[1])
    assert fast[2][1] - fast[2][0] == pytest.approx(1.5e-9 * 5 / 12)
    assert fast[4][1] - fast[4][0] == pytest.approx(1.5e-9 * 5 / 12)
    assert fast[2][0] - fast[1][1] == pytest.approx(slow[2][0] - slow[1][1])
    assert fast[4][1] < characterise.ring_windows(3)[4][1] < slow[4][1]


# ring runs again where a window held no whole period
def fake_ring(monkeypatch, tmp_path, first, longer=None):
    """ring_run that gives `first` for the whole first run and `longer` (band to points) for a band run again,
    and touches the files the real one writes."""
    calls = []

    def run(folder, name, vdd, bands, scales=(1, 1, 1, 1, 1)):
        calls.append((name, list(bands), list(scales)))
        for band in bands:
            (folder / f"ring_b{band}.dat").write_text(name)
        if len(bands) > 1:
            return {band: list(first[band]) for band in bands}, 10.0
        return {band: list((longer or {})[band][len(calls) - 2]) for band in bands}, 2.0

    monkeypatch.setattr(characterise, "ring_run", run)
    return calls


def running_band(hertz=3e9, amps=1e-3):
    return [(hertz, amps, "runs")] * 5


def test_a_short_window_is_run_again_longer(monkeypatch, tmp_path):
    first = {band: running_band() for band in range(8)}
    first[2] = [(1e9, 1e-3, "runs"), (0.0, 0.0, "short")] + running_band()[2:]
    longer = {2: [[(0.0, 0.0, "stopped"), (1.4e9, 1.1e-3, "runs")] + running_band(9e9)[2:]]}
    calls = fake_ring(monkeypatch, tmp_path, first, longer)
    figures, seconds, ring = characterise.ring_figures(tmp_path, 0.7)
    assert calls[1] == ("ring_b2_longer1", [2], [1, 4, 1, 1, 1])
    # only the short point is taken from the longer run
    assert figures["ring_hz_2_1"] == 1.4e9
    assert figures["ring_hz_2_0"] == 1e9 and figures["ring_hz_2_4"] == 3e9
    assert seconds == 12.0
    assert ring["reruns"] == [(2, [0.34], 4)] and ring["stopped"] == []
    assert (tmp_path / "ring_b2.dat").read_text() == "ring" and (tmp_path / "ring_b2_longer1.dat").exists()


def test_a_window_still_short_after_the_reruns_fails(monkeypatch, tmp_path):
    first = {band: running_band() for band in range(8)}
    first[6] = [(0.0, 0.0, "short")] + running_band()[1:]
    longer = {6: [[(0.0, 0.0, "short")] + running_band()[1:]] * 2}
    calls = fake_ring(monkeypatch, tmp_path, first, longer)
    with pytest.raises(characterise.CharacterisationError, match="band 6 swings at 0.30 V"):
        characterise.ring_figures(tmp_path, 0.7)
    assert [call[2][0] for call in calls[1:]] == [4, 16]


def test_a_stop_below_the_running_points_is_listed_and_one_above_fails(monkeypatch, tmp_path):
    first = {band: running_band() for band in range(8)}
    first[7] = [(0.0, 0.0, "stopped")] + running_band()[1:]
    fake_ring(monkeypatch, tmp_path, first)
    figures, _, ring = characterise.ring_figures(tmp_path, 0.7)
    assert figures["ring_hz_7_0"] == 0.0 and ring["stopped"] == [(7, 0.30)]

    first[7] = running_band()[:2] + [(0.0, 0.0, "stopped")] + running_band()[3:]
    fake_ring(monkeypatch, tmp_path, first)
    with pytest.raises(characterise.CharacterisationError, match="band 7 stops at 0.40 V"):
        characterise.ring_figures(tmp_path, 0.7)


# regulator
def test_tone_response_of_a_known_filter():
    tones = np.array(characterise.LDO_TONES_MHZ) * 1e6
    pole = 250e6
    time = np.arange(0, 40e-9, 1e-12)
    inp = 0.4 + sum(1e-3 * np.sin(2 * np.pi * f * time + n) for n, f in enumerate(tones))
    expected = 1 / (1 + 1j * tones / pole)
    out = 0.4 + sum(1e-3 * abs(h) * np.sin(2 * np.pi * f * time + n + np.angle(h))
                    for n, (f, h) in enumerate(zip(tones, expected)))
    response = characterise.tone_response(time, inp, out, 8e-9, 25e-9, tones)
    assert np.abs(response) == pytest.approx(np.abs(expected), rel=1e-3)
    assert np.angle(response) == pytest.approx(np.angle(expected), abs=1e-3)


def test_tone_response_needs_the_window():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(characterise.CharacterisationError):
        characterise.tone_response(time, time, time, 8e-9, 25e-9, [40e6])


@pytest.mark.parametrize("pole", [150e6, 300e6])
def test_bandwidth_of_one_pole(pole):
    tones = np.array(characterise.LDO_TONES_MHZ) * 1e6
    response = 1 / (1 + 1j * tones / pole)
    # the -3 dB point is taken against the lowest tone and interpolated in log frequency, which is 3 %
    # short between tones 120 and 200 MHz apart
    expected = pole * math.sqrt(1 + 2 * (tones[0] / pole) ** 2)
    assert characterise.bandwidth_from_tones(tones, response) == pytest.approx(expected, rel=0.05)


def test_bandwidth_past_the_top_tone():
    tones = np.array(characterise.LDO_TONES_MHZ) * 1e6
    response = 1 / (1 + 1j * tones / 2e9)
    assert characterise.bandwidth_from_tones(tones, response) == pytest.approx(2e9, rel=0.01)
    with pytest.raises(characterise.CharacterisationError):
        characterise.bandwidth_from_tones(tones, np.ones(len(tones)))


def test_poles_resolved():
    tones = np.array(characterise.LDO_TONES_MHZ) * 1e6
    single = characterise.pole_model(tones, 0.98, [250e6])
    gain, poles, _ = characterise.resolve_poles(tones, single)
    assert gain == pytest.approx(0.98, rel=1e-3)
    assert poles[0] == pytest.approx(250e6, rel=1e-3)
    assert poles[1:] == [0.0, 0.0]

    double = characterise.pole_model(tones, 1.0, [1.2e9, 200e6])
    _, poles, _ = characterise.resolve_poles(tones, double)
    assert poles[:2] == pytest.approx([200e6, 1.2e9], rel=1e-2)
    assert poles[2] == 0.0


@pytest.mark.parametrize("gain, poles", [(0.92, [600e6, 4.5e9]), (0.46, [600e6, 4.5e9]), (0.98, [250e6])])
def test_low_frequency_gain_keeps_a_pole_past_reach(gain, poles):
    tones = np.array(characterise.LDO_TONES_MHZ) * 1e6
    response = characterise.pole_model(tones, gain, poles)
    assert characterise.low_frequency_gain(tones, response) == pytest.approx(gain, rel=2e-3)
    fitted, kept, _ = characterise.resolve_poles(tones, response)
    assert kept[1] == 0.0
    if len(poles) > 1:
        # the single pole left by resolve_poles overstates the gain
        assert fitted > 1.02 * gain


# filter
NETLIST = """.subckt lf vctrl vmid vss
r1 vctrl vmid {2.6k*rscale}
c1 vmid vss {40p*cscale}
c2 vctrl vss {1.33p*cscale}
cw1 vctrl vss {0.15f*wscale}
cw2 vmid vss {0.15f*wscale}
.ends
"""


@pytest.mark.parametrize("rscale, cscale", [(1.2, 0.8), (0.8, 1.2)])
def test_filter_values(tmp_path, rscale, cscale):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    values = characterise.filter_values(netlist, {"rscale": rscale, "cscale": cscale, "wscale": 2.0})
    assert values["r1_ohm"] == pytest.approx(2.6e3 * rscale)
    assert values["c1_farad"] == pytest.approx(40e-12 * cscale + 0.3e-15)
    assert values["c2_farad"] == pytest.approx(1.33e-12 * cscale + 0.3e-15)


def test_filter_values_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("r1 vctrl vmid", "r1 vctrl vx"))
    with pytest.raises(characterise.CharacterisationError):
        characterise.filter_values(netlist, {"rscale": 1, "cscale": 1, "wscale": 1})
    with pytest.raises(characterise.CharacterisationError):
        characterise.filter_values(tmp_path / "absent.spice", {"rscale": 1, "cscale": 1, "wscale": 1})
    with pytest.raises(characterise.CharacterisationError):
        characterise.element_value("{2.6k*zscale}", {"rscale": 1})


def test_log_errors():
    characterise.check_log("deck", "No. of Data Rows : 10\n", 0)
    for text in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "run simulation(s) aborted\n",
                 "Error on line 4\n"):
        with pytest.raises(characterise.CharacterisationError):
            characterise.check_log("deck", text, 0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.check_log("deck", "", 1)


def test_logged_value():
    assert characterise.logged("pump_up_3 = 5.49847E-06\npump_up_30 = 1\n", "pump_up_3") == 5.49847e-06
    with pytest.raises(characterise.CharacterisationError):
        characterise.logged("pump_up_3 = nan\n", "pump_up_3")
    with pytest.raises(characterise.CharacterisationError):
        characterise.logged("pump_up_4 = 1\n", "pump_up_3")


def test_written_params_read_back(tmp_path):
    params = parameters()
    params.update({f"ring_amps_{n}": 1e-3 for n in range(5)}, pump_mismatch=0.01, preset_ohm=680, cal_ohm=70, tap_volts_0=0.34,
                  tap_volts_1=0.40, tap_volts_2=0.46, pfd_reset_s=60e-12, pfd_delay_s=20e-12, div_delay_s=18e-12,
                  vdd_volts=0.7, temp_c=25)
    params.update(regulator_keys())
    path = tmp_path / "model_params.txt"
    characterise.write_params(path, params, "model bench, corner tt_0p70v_25c")
    text = path.read_text()
    assert text.startswith("# model bench, corner tt_0p70v_25c: generated by scripts/model_bench.py")
    read = loop.read_params(path)
    assert read["pump_amps_3"] == pytest.approx(6.28e-6, rel=1e-5)
    assert read["ldo_pole_1_hz_2"] == pytest.approx(200e6, rel=1e-5)
    params.pop("ldo_gain_1")
    with pytest.raises(characterise.CharacterisationError, match="ldo_gain_1"):
        characterise.write_params(path, params, "run")
    params.pop("div_delay_s")
    with pytest.raises(characterise.CharacterisationError, match="div_delay_s"):
        characterise.write_params(path, params, "run")


def test_written_params_of_some_blocks(tmp_path, monkeypatch):
    params = parameters()
    params.update(regulator_keys(), vdd_volts=0.7, temp_c=25)
    keys = [key for key in characterise.PARAM_ORDER if key in params]
    path = tmp_path / "model_params.txt"
    characterise.write_params(path, params, "pump mismatch bench, ring and regulator only", keys)
    read = loop.read_params(path)
    assert set(read) == set(keys) and "pfd_reset_s" not in read
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(characterise.CharacterisationError, match="no block pll"):
        characterise.characterise(tmp_path, ("ring", "pll"))


# codes
def calibration_params():
    params = parameters(gain=25e9, centre=3.5e9)
    params.update(tap_volts_0=0.34, tap_volts_1=0.40, tap_volts_2=0.46, cal_ohm=680.0, pump_mismatch=0.01)
    return params


def test_stand_in_count_scales_with_the_reference():
    params = calibration_params()
    standin = codes.StandIn(params)
    assert standin.count(3, 0.404, 437.5e6) == 65
    assert standin.count(3, 0.404, 375e6) == 76
    # 7.85 uA at code 4 through 3.28 kOhm at 25 GHz/V is 1.65 times the target, so code 2 whatever the reference
    assert standin.calibrate(3, 375e6) == standin.calibrate(3, 500e6) == 2


def test_stand_in_search():
    params = calibration_params()
    for band in range(8):
        for n, v in enumerate((0.30, 0.34, 0.40, 0.46, 0.50)):
            params[f"ring_hz_{band}_{n}"] = 5e9 / 1.15 ** band + 25e9 * (v - 0.40)
    band, vlock = codes.StandIn(params).search(437.5e6)
    assert band == 3
    assert vlock == pytest.approx(0.40 + (3.5e9 - 5e9 / 1.15 ** 3) / 25e9, abs=1e-6)


def fake_model(tmp_path, body):
    path = tmp_path / "pll_model"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_control_model_missing(tmp_path):
    with pytest.raises(codes.CodeError, match="does not exist"):
        codes.ControlModel(tmp_path / "params.txt", tmp_path / "absent")


def test_control_model_output(tmp_path):
    executable = fake_model(tmp_path, 'echo "$@" >> "$(dirname "$0")/args.txt"\necho "band = 4"\necho "trim = 2"\necho "locked = 1"\n'
                                      'echo "search_fail = 0"\necho "coldstart_us = 1.25"\n')
    model = codes.ControlModel(tmp_path / "params.txt", executable)
    result = model.coldstart(437.5e6)
    assert result == {"band": 4, "trim": 2, "locked": 1, "search_fail": 0, "coldstart_us": 1.25}
    assert model.calibrate(5, 375e6) == 2
    calls = (tmp_path / "args.txt").read_text().splitlines()
    assert calls[0] == f"--params {tmp_path / 'params.txt'} --fref 437500000 --case coldstart"
    assert calls[1] == f"--params {tmp_path / 'params.txt'} --fref 375000000 --case calibrate --band 5"


def test_control_model_failures(tmp_path):
    model = codes.ControlModel(tmp_path / "params.txt", fake_model(tmp_path, 'echo "trim = 2"\nexit 3\n'))
    with pytest.raises(codes.CodeError, match="exited with 3"):
        model.calibrate(3, 437.5e6)
    model = codes.ControlModel(tmp_path / "params.txt", fake_model(tmp_path, 'echo "band = 4"\n'))
    with pytest.raises(codes.CodeError, match="trim"):
        model.coldstart(437.5e6)
    model = codes.ControlModel(tmp_path / "params.txt", fake_model(tmp_path, 'echo "trim = x"\n'))
    with pytest.raises(codes.CodeError):
        model.calibrate(3, 437.5e6)


def bench_params():
    params = calibration_params()
    params.update({f"ring_amps_{n}": 1.5e-3 for n in range(5)}, pump_mismatch=0.01, pump_offset_amps=1e-9,
                  preset_ohm=680, pfd_reset_s=60e-12, pfd_delay_s=20e-12, div_delay_s=18e-12, vdd_volts=0.7, temp_c=25,
                  ldo_bw_hz=250e6)
    params.update(regulator_keys(outputs=(0.29, 0.395, 0.49), gains=(0.95, 0.98, 0.9)))
    return params


@pytest.mark.parametrize("stand_in", [False, True])
def test_bench_needs_the_control_model(tmp_path, monkeypatch, capsys, stand_in):
    """With no pll_model the bench exits non-zero and says why, unless the stand-in is chosen."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70v_25c")
    monkeypatch.setattr(characterise, "characterise",
                        lambda folder: (bench_params(), {"ldo_gain_db": 0, "ldo_vreg_v": 0.4, "ring_reruns": [],
                                                         "ring_stopped": []}, {"ring": 1.0}))
    monkeypatch.setattr(model_bench, "noise_sources", lambda folder, params, row, vdd: synthetic_sources(row))
    arguments = ["--pll-model", str(tmp_path / "absent")] + (["--stand-in"] if stand_in else [])
    code = model_bench.main(arguments)
    captured = capsys.readouterr()
    assert (tmp_path / "model_params.txt").exists()
    if stand_in:
        assert code == 0
        assert "bw_min_mhz = " in captured.out and "coldstart_us = " in captured.out
        assert "rj_ps = " in captured.out and "rj_ring_ps = " in captured.out
        assert "rj_resistor_ps = " in captured.out and "rj_resistor_fref_mhz = " in captured.out
        assert "rj_worst_row_resistor_ps = " in captured.out
        assert (tmp_path / "phase_noise.txt").exists()
        assert "samples_bw_min_mhz" not in captured.out
    else:
        assert code == 1
        assert "absent does not exist" in captured.err
        assert "bw_min_mhz" not in captured.out


# mismatch samples of the pump
LEVELS = (0.30, 0.40, 0.50)


def synthetic_sample(params, up_scale, down_scale):
    """A sample whose currents are the nominal ones scaled, settling in the hold at the tap plus and minus them
    times R1 and cal_ohm, at every level alike."""
    levels = len(LEVELS)
    up = np.array([[params[f"pump_amps_{code}"] * up_scale] * levels for code in range(8)])
    down = np.array([[params[f"pump_amps_{code}"] * down_scale] * levels for code in range(8)])
    resistance = params["r1_ohm"] + params["cal_ohm"]
    tap = params["tap_volts_1"]
    cal = np.array([[tap, tap + up[code, 0] * resistance, tap - down[code, 0] * resistance] for code in range(8)])
    return {"levels": LEVELS, "up": up, "down": down, "leak": np.zeros(levels), "cal": cal}


def test_sample_params_take_the_sample_at_the_middle_level():
    params = bench_params()
    sample = synthetic_sample(params, 0.8, 1.2)
    sample["up"][3] = [1e-6, 2e-6, 3e-6]
    changed = model_bench.sample_params(params, sample)
    assert changed["pump_amps_3"] == 2e-6
    assert changed["pump_dn_amps_5"] == pytest.approx(params["pump_amps_5"] * 1.2, rel=1e-12, abs=0)
    assert (changed["cal_zero_volts_3"], changed["cal_up_volts_3"], changed["cal_down_volts_3"]) == \
        tuple(sample["cal"][3])
    assert params["pump_amps_3"] != 2e-6
    assert "cal_up_volts_3" not in params


def test_sample_rows_carry_their_seed_and_the_worst_takes_every_row():
    params = bench_params()
    nominal = model_bench.loop_rows(params, codes.StandIn(params).calibrate)
    weak, failed = model_bench.sample_rows(params, {7: synthetic_sample(params, 0.7, 0.75)})
    assert failed == {}
    assert len(weak) == len(nominal)
    assert all(row["sample"] == 7 for row in weak)
    for first, second in ((nominal, weak), (weak, nominal)):
        worst = model_bench.extremes(first + second)
        assert worst["bw_min"]["bw"] == min(row["bw"] for row in nominal + weak)


def test_a_sample_whose_calibration_fails_is_listed_and_sets_the_least_bandwidth():
    params = bench_params()
    dead = synthetic_sample(params, 0.0, 1.0)
    for order in ((3, 4), (4, 3)):
        samples = {seed: dead if seed == 3 else synthetic_sample(params, 1.0, 1.0) for seed in order}
        rows, failed = model_bench.sample_rows(params, samples)
        assert list(failed) == [3] and failed[3]
        assert all(band in range(8) and fref in model_bench.REFERENCES_HZ for band, fref, _ in failed[3])
        assert rows and all(row["sample"] == 4 for row in rows)
        worst = model_bench.sample_extremes(rows, failed)
        assert worst["bw_min"][0] == 0.0 and worst["bw_min"][1]["sample"] == 3
        assert worst["pm_min"][0] == 0.0 and worst["pm_min"][1]["sample"] == 3
        assert worst["bw_max"][0] == max(row["bw"] for row in rows)


def test_samples_print_every_figure_or_say_why_not(capsys):
    params = bench_params()
    dead = synthetic_sample(params, 0.0, 1.0)
    rows, failed = model_bench.sample_rows(params, {3: dead, 4: synthetic_sample(params, 1.0, 1.0)})
    model_bench.print_samples(rows, failed)
    out = capsys.readouterr().out
    assert "samples_bw_min_mhz = 0.000" in out and "samples_pm_min_deg = 0.000" in out
    assert "samples_bw_min_seed = 3" in out and "samples_bw_min_calibration_failed = 1" in out
    assert "samples_bw_max_mhz = " in out and "samples_calibration_failed = 1" in out
    assert "sample_3: calibration fails in band" in out

    rows, failed = model_bench.sample_rows(params, {3: dead})
    assert rows == [] and list(failed) == [3]
    model_bench.print_samples(rows, failed)
    out = capsys.readouterr().out
    assert "samples_bw_min_mhz = 0.000" in out and "samples_pm_min_deg = 0.000" in out
    assert "samples_bw_max_mhz" not in out.replace("samples_bw_max: no sample calibrates", "")


def test_no_samples_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.sample_rows(bench_params(), {})
    with pytest.raises(model_bench.BenchError):
        model_bench.sample_extremes([], {})


# loop rows
def row(band, trim, fref, bw, pm):
    return {"band": band, "trim": trim, "fref": fref, "vctrl": 0.4, "gain": 25e9, "bw": bw, "pm": pm}


def test_extremes_in_both_orders():
    rows = [row(1, 2, 375e6, 9e6, 60), row(6, 5, 500e6, 16e6, 52), row(3, 3, 437.5e6, 12e6, 58)]
    for ordered in (rows, rows[::-1]):
        worst = model_bench.extremes(ordered)
        assert (worst["bw_min"]["band"], worst["bw_min"]["trim"], worst["bw_min"]["fref"]) == (1, 2, 375e6)
        assert (worst["bw_max"]["band"], worst["bw_max"]["trim"], worst["bw_max"]["fref"]) == (6, 5, 500e6)
        assert worst["pm_min"]["band"] == 6
    rows[0]["pm"] = 51
    for ordered in (rows, rows[::-1]):
        assert model_bench.extremes(ordered)["pm_min"]["band"] == 1
    with pytest.raises(model_bench.BenchError):
        model_bench.extremes([])


def test_longest_coldstart_in_both_orders():
    results = {375e6: {"band": 5, "trim": 4, "locked": 1, "search_fail": 0, "coldstart_us": 1.8},
               500e6: {"band": 3, "trim": 3, "locked": 0, "search_fail": 1, "coldstart_us": 1.2}}
    for ordered in (results, dict(reversed(list(results.items())))):
        fref, result, locked, failed = model_bench.longest_coldstart(ordered)
        assert fref == 375e6 and result["band"] == 5
        assert locked == 0 and failed == 1


def test_loop_rows_cover_reachable_bands():
    params = calibration_params()
    for band in range(8):
        for n, v in enumerate((0.30, 0.34, 0.40, 0.46, 0.50)):
            params[f"ring_hz_{band}_{n}"] = 7e9 / 1.25 ** band + 10e9 * (v - 0.40)
    seen = []
    rows = model_bench.loop_rows(params, lambda band, fref: seen.append((band, fref)) or 3)
    # bands reach 8 times the reference only inside 0.30 to 0.50 V (1 GHz of span)
    for one in rows:
        low = 7e9 / 1.25 ** one["band"] - 1e9
        assert low <= 8 * one["fref"] <= low + 2e9
        assert 0.30 <= one["vctrl"] <= 0.50
    assert {(one["band"], one["fref"]) for one in rows} == set(seen)
    assert {one["band"] for one in rows} == {2, 3, 4, 5}
    assert len(rows) == 8


@pytest.mark.parametrize("corner", ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"])
def test_committed_parameter_files(corner):
    path = Path(__file__).resolve().parent / "cases" / f"model_params_{corner}.txt"
    first = path.read_text().splitlines()[0]
    assert first.startswith(f"# model bench at {corner}") and "generated by scripts/model_bench.py" in first
    params = loop.read_params(path)
    assert [key for key in characterise.PARAM_ORDER if key not in params] == []
    band = model_bench.locking_bands(params)[0]
    vlock = loop.lock_volts(params, band, 437.5e6)
    if vlock is not None:
        assert loop.Loop(params, band, 3, 437.5e6, vlock).bandwidth_hz() > 0


# jitter budget
NOISE_GRID = np.logspace(3, 10, 71)


def synthetic_sources(row, ring_level=1e2, pump_level=1e-24, f0=3.5e9):
    """Flat current and supply noise, a ring of pure 1/f^2 noise, and fixed edge bounds."""
    flat = np.full(len(NOISE_GRID), 1.0)
    return {"row": row,
            "ring": {"f0_hz": f0, "frequency_hz": NOISE_GRID, "ssb_white": ring_level / NOISE_GRID ** 2,
                     "ssb_flicker": 0 * flat, "cpu_s": 1.0},
            "pump": {"frequency_hz": NOISE_GRID, "pump_psd": pump_level * flat, "resistor_psd": 1e-30 * flat,
                     "cpu_s": 1.0},
            "regulator": {"frequency_hz": NOISE_GRID, "vreg_psd": 1e-30 * flat, "cpu_s": 1.0},
            "edges": {"buffer_s": 30e-15, "divider_s": 40e-15, "cpu_s": 1.0},
            "cpu_s": 4.0}


def loop_row(band=3, trim=3, fref=437.5e6, vctrl=0.40):
    return {"band": band, "trim": trim, "fref": fref, "vctrl": vctrl}


def test_ring_supply_current_interpolated():
    params = bench_params()
    params.update({f"ring_amps_{n}": amps for n, amps in enumerate((1e-3, 1.2e-3, 1.5e-3, 1.8e-3, 2e-3))})
    assert model_bench.ring_supply_amps(params, 0.37) == pytest.approx(1.35e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.ring_supply_amps(params, 0.55)
    params["ring_amps_2"] = 0
    with pytest.raises(model_bench.BenchError):
        model_bench.ring_supply_amps(params, 0.40)


def test_ring_noise_follows_the_carrier_squared():
    params = bench_params()
    measured = loop_row(fref=437.5e6)
    sources = synthetic_sources(measured, pump_level=1e-40, f0=3.5e9)
    ring = model_bench.row_jitter(params, measured, sources)["ssb"]["ring"]
    twice = model_bench.row_jitter(params, measured, synthetic_sources(measured, pump_level=1e-40, f0=1.75e9))
    assert np.allclose(twice["ssb"]["ring"], 4 * ring)


def test_pump_noise_follows_the_code_current():
    params = bench_params()
    measured = loop_row(trim=3)
    sources = synthetic_sources(measured, ring_level=1e-30)
    same = model_bench.row_jitter(params, measured, sources)
    other = model_bench.row_jitter(params, loop_row(trim=3), synthetic_sources(loop_row(trim=5), ring_level=1e-30))
    ratio = params["pump_amps_3"] / params["pump_amps_5"]
    assert np.allclose(other["ssb"]["pump"], ratio * same["ssb"]["pump"])


def test_edges_enter_as_a_bound():
    params = bench_params()
    result = model_bench.row_jitter(params, loop_row(), synthetic_sources(loop_row()))
    assert result["jitter_s"]["buffer and dividers"] == pytest.approx(50e-15)


def test_worst_jitter_in_both_orders():
    rows = [loop_row(band=1), loop_row(band=4), loop_row(band=6)]
    budgets = [{"total_s": 2e-12}, {"total_s": 3e-12}, {"total_s": 1e-12}]
    assert model_bench.worst_jitter(rows, budgets)[0]["band"] == 4
    assert model_bench.worst_jitter(rows[::-1], budgets[::-1])[0]["band"] == 4
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_jitter([], [])
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_jitter(rows, budgets[:2])


def budget_of(**shares):
    jitter_s = {name: shares.get(name.replace(" ", "_"), 1e-13) for name in model_bench.jitter.SOURCES}
    return {"total_s": math.sqrt(sum(value ** 2 for value in jitter_s.values())), "jitter_s": jitter_s}


def test_worst_shares_in_both_orders():
    """R1's worst row, the regulator's and the greatest total are three different rows."""
    rows = [loop_row(band=1), loop_row(band=4), loop_row(band=6)]
    budgets = [budget_of(resistor=2.1e-12, regulator=1.0e-12), budget_of(resistor=1.5e-12, regulator=2.2e-12),
               budget_of(resistor=2.0e-12, regulator=2.0e-12)]
    for order in ((0, 1, 2), (2, 1, 0), (1, 2, 0)):
        shares = model_bench.worst_shares([rows[n] for n in order], [budgets[n] for n in order])
        assert shares["resistor"][0]["band"] == 1 and shares["resistor"][1] == 2.1e-12
        assert shares["regulator"][0]["band"] == 4 and shares["regulator"][1] == 2.2e-12
        assert model_bench.worst_jitter([rows[n] for n in order], [budgets[n] for n in order])[0]["band"] == 6


@pytest.mark.parametrize("garble", ["missing", "nan", "negative", "text"])
def test_garbled_shares_fail(garble):
    rows = [loop_row(band=1), loop_row(band=4)]
    budgets = [budget_of(resistor=2e-12), budget_of(resistor=1e-12)]
    shares = budgets[1]["jitter_s"]
    if garble == "missing":
        del shares["resistor"]
    else:
        shares["regulator"] = {"nan": float("nan"), "negative": -1e-13, "text": "1e-13"}[garble]
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_shares(rows, budgets)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_garbled_totals_fail(garble):
    rows = [loop_row(band=1), loop_row(band=4)]
    budgets = [budget_of(resistor=2e-12), budget_of(resistor=1e-12)]
    if garble == "missing":
        del budgets[0]["total_s"]
    else:
        budgets[1]["total_s"] = float("nan")
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_jitter(rows, budgets)


def test_shares_of_no_rows_or_unpaired_rows_fail():
    rows = [loop_row(band=1), loop_row(band=4)]
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_shares(rows, [budget_of()])
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_shares([], [])


# R1's share against 4 pi^2 k T N Kv / Icp, the output phase variance of a type-2 loop at any damping
def resistor_share(params, row, temp_c=25.0):
    """R1's share of the estimate through the bench's own path, and the closed form, both in seconds."""
    sources = synthetic_sources(row, ring_level=1e-30, pump_level=1e-40, f0=loop.DIVIDE * row["fref"])
    sources["pump"]["resistor_psd"] = loop_noise.resistor_norton(NOISE_GRID, params["r1_ohm"], params["c1_farad"],
                                                                 temp_c + 273.15)
    estimate = model_bench.row_jitter(params, row, sources)["jitter_s"]["resistor"]
    model = loop.Loop(params, row["band"], row["trim"], row["fref"], row["vctrl"])
    variance = 4 * math.pi ** 2 * loop_noise.BOLTZMANN * (temp_c + 273.15) * loop.DIVIDE * model.gain / model.pump
    return estimate, math.sqrt(variance) / (2 * math.pi * loop.DIVIDE * row["fref"])


@pytest.mark.parametrize("damping", [0.35, 1.0, 4.0])
def test_resistor_share_of_an_ideal_loop_is_the_closed_form(damping):
    """R1 and C1 alone, no regulator pole and no sampling delay: damping 0.35 to 4 by R1 alone, the same share."""
    pump, gain, c1, fref = 6.28e-6, 25e9, 40e-12, 1e12 / loop.DIVIDE
    natural = math.sqrt(pump * gain / (loop.DIVIDE * c1))
    r1 = damping * 2 * loop.DIVIDE * natural / (pump * gain)
    params = parameters(gain=gain, pump=pump, r1=r1, c1=c1, c2=1e-21, ldo_bw=1e15, centre=loop.DIVIDE * fref)
    params["pfd_reset_s"] = 1e-15
    estimate, closed = resistor_share(params, loop_row(fref=fref))
    assert estimate == pytest.approx(closed, rel=0.02)


@pytest.mark.parametrize("gain, fref", [(39e9, 375e6), (26e9, 437.5e6)])
def test_resistor_share_of_the_real_filter_sits_a_little_above_the_closed_form(gain, fref):
    """The filter at 185 ohm, 560 pF and 18.6 pF with its C2 pole, a 250 MHz regulator and the sampling delay: the
    loop's peaking puts the estimate 0 to 12 % above the closed form, far inside a factor of 2 in power."""
    params = parameters(gain=gain, pump=14 * 3.04e-6 * 1.25 ** 2, r1=185, c1=560e-12, c2=18.6e-12, ldo_bw=250e6,
                        centre=loop.DIVIDE * fref)
    params["pfd_reset_s"] = 60e-12
    estimate, closed = resistor_share(params, loop_row(trim=1, fref=fref), temp_c=25.0)
    assert closed < estimate < 1.12 * closed
    warm, closed_warm = resistor_share(params, loop_row(trim=1, fref=fref), temp_c=125.0)
    assert warm / estimate == pytest.approx(math.sqrt(398.15 / 298.15), rel=1e-6)
    assert warm / closed_warm == pytest.approx(estimate / closed, rel=1e-6)


def test_phase_noise_table(tmp_path):
    params = bench_params()
    result = model_bench.row_jitter(params, loop_row(), synthetic_sources(loop_row()))
    path = tmp_path / "phase_noise.txt"
    model_bench.write_phase_noise(path, loop_row(), result, "a test run")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines[0].split() == ["frequency_hz", "ring", "resistor", "regulator", "pump", "total"]
    assert len(lines) == 1 + len(model_bench.TABLE_GRID)
    first = [float(value) for value in lines[1].split()]
    assert first[-1] >= max(first[1:-1])
