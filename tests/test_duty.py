import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import duty_bench  # noqa: E402

PERIOD = 286e-12
EDGE = 20e-12


def square(duty, periods=8, step=1e-12, delay=0.0, vdd=0.7):
    """Trapezoidal clock with the given duty at the half-supply crossings, first rising edge at delay."""
    time = np.arange(0.0, periods * PERIOD, step)
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    level = np.clip(np.minimum((phase + EDGE / 2) / EDGE, (high + EDGE / 2 - phase) / EDGE), 0.0, 1.0)
    # the part of a period past its end belongs to the next rising edge
    level = np.maximum(level, np.clip((phase - PERIOD + EDGE / 2) / EDGE, 0.0, 1.0))
    return time, vdd * level


@pytest.mark.parametrize("duty", [0.40, 0.50, 0.53])
def test_known_duty(duty):
    time, signal = square(duty)
    assert duty_bench.duty_cycle(time, signal, 0.35, 0.0) == pytest.approx(duty, abs=1e-4)


def test_start_high_and_complement():
    # the waveform starts inside a high phase, so its first edge falls
    time, signal = square(0.45, delay=200e-12)
    assert signal[0] > 0.35
    assert duty_bench.duty_cycle(time, signal, 0.35, 0.0) == pytest.approx(0.45, abs=1e-4)
    assert duty_bench.duty_cycle(time, 0.7 - signal, 0.35, 0.0) == pytest.approx(0.55, abs=1e-4)


def test_twice_the_frequency_same_duty():
    time, signal = square(0.48, periods=16, step=0.5e-12)
    assert duty_bench.duty_cycle(time, signal, 0.35, 0.0) == pytest.approx(0.48, abs=1e-4)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_extremes_pick_the_worst_in_either_order(order):
    values = {1: {"clkp": 0.49, "clkn": 0.51}, 2: {"clkp": 0.52, "clkn": 0.47}}
    samples = {seed: values[seed] for seed in order}
    least, most = duty_bench.extremes(samples)
    assert least == (0.47, 2, "clkn")
    assert most == (0.52, 2, "clkp")


def test_extremes_of_nothing_fail():
    with pytest.raises(duty_bench.BenchError):
        duty_bench.extremes({})


def test_too_few_edges_fail():
    time, signal = square(0.5, periods=3)
    with pytest.raises(duty_bench.BenchError):
        duty_bench.duty_cycle(time, signal, 0.35, 0.0)


def test_flat_input_fails():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(duty_bench.BenchError):
        duty_bench.duty_cycle(time, np.full_like(time, 0.7), 0.35, 0.0)


def test_garbled_input_fails():
    time, signal = square(0.5)
    signal = signal.copy()
    signal[500] = math.nan
    with pytest.raises(duty_bench.BenchError):
        duty_bench.duty_cycle(time, signal, 0.35, 0.0)
    with pytest.raises(duty_bench.BenchError):
        duty_bench.duty_cycle(time[::-1], signal, 0.35, 0.0)
    with pytest.raises(duty_bench.BenchError):
        duty_bench.duty_cycle(time[:-1], signal, 0.35, 0.0)


def test_glitch_between_edges_fails():
    time, signal = square(0.5)
    signal = signal.copy()
    # a dip below threshold inside a high phase adds a falling edge to that period
    inside = (time > 350e-12) & (time < 360e-12)
    signal[inside] = 0.0
    with pytest.raises(duty_bench.BenchError):
        duty_bench.duty_cycle(time, signal, 0.35, 0.0)


def test_offsets_scale_with_fins():
    text = "\n".join([".subckt buf a b vdd vss", "* a comment nfin", "Nm1 b a vss vss nmos_lvt l=20n nfin=4",
                      "Nm2 b a vdd vdd pmos_lvt l=20n nfin=16", "rf a b 300k", ".ends"])
    changed, count = duty_bench.offset_netlist(text, sigma=0.02)
    assert count == 2
    lines = changed.splitlines()
    assert lines[1] == "* a comment nfin"
    assert lines[2].endswith("delvtrand={agauss(0, 0.01, 1)}")
    assert lines[3].endswith("delvtrand={agauss(0, 0.005, 1)}")
    assert lines[4] == "rf a b 300k"


def test_offsets_need_a_fin_count():
    with pytest.raises(duty_bench.BenchError):
        duty_bench.offset_netlist("Nm1 b a vss vss nmos_lvt l=20n")
    with pytest.raises(duty_bench.BenchError):
        duty_bench.offset_netlist("rf a b 300k")


def test_seeded_header():
    header = "* tt\n.option seed=1 method=trap\n.temp 25\n"
    assert ".option seed=17 method=trap" in duty_bench.seeded_header(header, 17)
    with pytest.raises(duty_bench.BenchError):
        duty_bench.seeded_header("* tt\n.temp 25\n", 3)
