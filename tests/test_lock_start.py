import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import clock  # noqa: E402
import lock_bench  # noqa: E402
import lock_figures  # noqa: E402
from synthetic_lock import write_run  # noqa: E402
from test_lock_bench import FILTER  # noqa: E402


def square(frequency, stop, start_phase=0.0, vdd=0.7, step=1e-12):
    time = np.arange(0, stop, step)
    return time, vdd * (np.sin(2 * math.pi * frequency * time + start_phase) > 0)


# frequency over a settled window

@pytest.mark.parametrize("frequency", [3.5e9, 1.75e9])
def test_steady_frequency(frequency):
    time, wave = square(frequency, 6e-9, 0.3)
    measured, (first, last) = clock.steady_frequency(time, wave, 0.35, 3e-9)
    assert measured == pytest.approx(frequency, rel=2e-4)
    assert 3e-9 <= first < 3e-9 + 1 / frequency
    assert last > 6e-9 - 1 / frequency


def test_steady_frequency_ignores_start():
    time, fast = square(4.0e9, 6e-9)
    _, slow = square(3.0e9, 6e-9)
    wave = np.where(time < 3e-9, fast, slow)
    measured, _ = clock.steady_frequency(time, wave, 0.35, 3.2e-9)
    assert measured == pytest.approx(3.0e9, rel=2e-4)


def test_steady_frequency_too_few_edges():
    time, wave = square(3.5e9, 6e-9)
    with pytest.raises(clock.InputError, match="too few"):
        clock.steady_frequency(time, wave, 0.35, 5.6e-9)


def test_steady_frequency_dead_clock():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(clock.InputError):
        clock.steady_frequency(time, np.zeros_like(time), 0.35, 3e-9)


# filter resistor and corner scale factors

def test_filter_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER)
    assert lock_bench.filter_resistor(netlist) == pytest.approx(2600.0)


def test_filter_resistor_other_order_and_parallel(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER.replace("r1 vctrl vmid {2.6k*rscale}", "r1 vmid vctrl {2.6k*rscale}\nr2 vctrl vmid 5.2k"))
    assert lock_bench.filter_resistor(netlist) == pytest.approx(2600.0 * 5200.0 / 7800.0)


def test_filter_without_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER.replace("r1 vctrl vmid {2.6k*rscale}\n", "r1 vctrl 0 1k\n"))
    with pytest.raises(lock_bench.SimulationError, match="no resistor"):
        lock_bench.filter_resistor(netlist)


HEADER = "* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=0.8\n"


def test_corner_parameter(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert lock_bench.corner_parameter(header, "rscale") == 1.2
    assert lock_bench.corner_parameter(header, "cscale") == 0.8


@pytest.mark.parametrize("text", [HEADER.replace(".param rscale=1.2\n", ""), HEADER.replace("1.2", "abc"),
                                  HEADER.replace("1.2", "-1.2")])
def test_corner_parameter_missing_or_garbled(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.corner_parameter(header, "rscale")


# phase error held near the settled error in the transistor run

def cycle_table(folder, **options):
    write_run(folder, cycles=14, **options)
    table = clock.read_table(folder / "lock.dat")
    table["v(xpll.vmid)"] = table["v(xpll.vctrl)"]
    return table


def held(folder, lock_error, **options):
    table = cycle_table(folder, **options)
    return lock_figures.cycle_figures(table, 0.7, 8, 10, 10e-12, lock_error, (1.33e-12, 40e-12), 2,
                                      hold=lock_figures.PHASE_LIMIT)


def test_hold_at_settled_error(tmp_path):
    figures = held(tmp_path, 20e-12, phase_error=22e-12)
    assert figures["hold_max_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["hold_ok"] == 1


@pytest.mark.parametrize("settled, offset, ok", [(20e-12, 44e-12, 1), (20e-12, 46e-12, 0), (20e-12, -4e-12, 1),
                                                 (20e-12, -6e-12, 0), (-20e-12, 4e-12, 1), (-20e-12, 6e-12, 0)])
def test_hold_limit_both_signs(tmp_path, settled, offset, ok):
    offsets = np.zeros(15)
    offsets[8] = offset - settled
    figures = held(tmp_path, settled, phase_error=settled, fb_offsets=offsets)
    assert figures["hold_max_ps"] == pytest.approx(abs(offset - settled) * 1e12, abs=0.05)
    assert figures["hold_ok"] == ok


def test_hold_ignores_cycles_before(tmp_path):
    offsets = np.zeros(15)
    offsets[1] = 80e-12
    figures = held(tmp_path, 0.0, fb_offsets=offsets)
    assert figures["hold_ok"] == 1


def test_hold_not_given(tmp_path):
    table = cycle_table(tmp_path)
    figures = lock_figures.cycle_figures(table, 0.7, 8, 10, 10e-12, 0.0, (1.33e-12, 40e-12), 2)
    assert "hold_ok" not in figures


# filter start

def propagate(start, capacitors, relax, duration):
    """vctrl and vmid after duration, with no current into the filter: charge kept, difference decaying."""
    on_control, on_middle = capacitors
    charge = on_control * start[0] + on_middle * start[1]
    apart = (start[0] - start[1]) * math.exp(-duration / relax)
    total = on_control + on_middle
    return (charge + on_middle * apart) / total, (charge - on_control * apart) / total


@pytest.mark.parametrize("measured", [(0.4030, 0.4078), (0.4120, 0.4079), (0.4079, 0.4070)])
def test_filter_start_lands_on_wanted_state(measured):
    capacitors, relax, sample = (1.33e-12, 40e-12), 3.35e-9, 4.4e-9
    wanted = (0.4079, 0.40788)
    change = lock_bench.filter_start(measured, wanted, sample, relax, capacitors)
    # the same run started higher by change ends higher by the change propagated over the sample time
    moved = propagate(change, capacitors, relax, sample)
    assert measured[0] + moved[0] == pytest.approx(wanted[0], abs=1e-9)
    assert measured[1] + moved[1] == pytest.approx(wanted[1], abs=1e-9)


def test_filter_start_equal_shift_needs_no_growth():
    change = lock_bench.filter_start((0.399, 0.399), (0.400, 0.400), 5e-9, 3e-9, (1e-12, 40e-12))
    assert change == pytest.approx((1e-3, 1e-3), abs=1e-12)


def test_filter_start_at_wanted_state():
    assert lock_bench.filter_start((0.41, 0.40), (0.41, 0.40), 4e-9, 3e-9, (1e-12, 40e-12)) == (0.0, 0.0)


# reference source

def source_points(lines):
    text = " ".join(line.lstrip("+") for line in lines)
    assert text.startswith("vrefstart refstart 0 pwl(") and text.endswith(")")
    values = text[len("vrefstart refstart 0 pwl("):-1].split()
    times = np.array([float(value) for value in values[0::2]])
    levels = np.array([1.0 if value == "{vdd}" else float(value) for value in values[1::2]])
    return times, levels


def test_reference_source_pulses_and_edges():
    period = 1 / 437.5e6
    lines = lock_bench.reference_source((1.2e-9, 2.1e-9), (4.4e-9, 4.4e-9 + period), 100e-12, period / 2)
    times, levels = source_points(lines)
    assert np.all(np.diff(times) > 0)
    rises = times[1:][np.diff(levels) > 0] - lock_bench.REFERENCE_EDGE
    falls = times[1:][np.diff(levels) < 0] - lock_bench.REFERENCE_EDGE
    assert rises == pytest.approx([1.2e-9, 2.1e-9, 4.4e-9, 4.4e-9 + period], abs=1e-18)
    highs = falls - rises
    assert highs[:2] == pytest.approx([100e-12 + lock_bench.REFERENCE_EDGE] * 2, abs=1e-18)
    assert highs[2:] == pytest.approx([period / 2] * 2, abs=1e-18)
    assert levels[-1] == 0


def test_reference_source_without_pulses():
    times, levels = source_points(lock_bench.reference_source((), (3e-9,), 100e-12, 1.1e-9))
    assert times[1] == pytest.approx(3e-9) and levels.max() == 1.0


def test_reference_source_overlap_fails():
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.reference_source((2.0e-9,), (2.05e-9,), 100e-12, 1.1e-9)


# settling from the model

def test_settled_after_counts_leading_cycles():
    errors = [100e-12, 50e-12, 10e-12, 3e-12, 1e-12, 0.5e-12, 0.0]
    assert lock_bench.settled_after(errors, 2e-12) == 4
    assert lock_bench.settled_after(errors, 20e-12) == 2


def test_settled_after_late_excursion():
    errors = [100e-12, 1e-12, 0.0, 5e-12, 0.0, 0.0]
    assert lock_bench.settled_after(errors, 2e-12) == 4


@pytest.mark.parametrize("errors", [[], [1e-12, float("nan")], [100e-12, 50e-12, 10e-12]])
def test_settled_after_fails(errors):
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.settled_after(errors, 2e-12)


def test_filter_charge_restores_the_charge():
    capacitors = (1.33e-12, 40e-12)
    measured, wanted = (0.4030, 0.4078), (0.4079, 0.40788)
    change = lock_bench.filter_charge(measured, wanted, capacitors)
    before = capacitors[0] * measured[0] + capacitors[1] * measured[1]
    after = capacitors[0] * (measured[0] + change) + capacitors[1] * (measured[1] + change)
    assert after == pytest.approx(capacitors[0] * wanted[0] + capacitors[1] * wanted[1], rel=1e-12)
    assert abs(after - before) > 1e-15


def test_filter_charge_weights_by_capacitance():
    # a millivolt short on the small capacitor is worth far less than on the large one
    small = lock_bench.filter_charge((0.399, 0.400), (0.400, 0.400), (1e-12, 40e-12))
    large = lock_bench.filter_charge((0.400, 0.399), (0.400, 0.400), (1e-12, 40e-12))
    assert small == pytest.approx(1e-3 / 41)
    assert large == pytest.approx(40e-3 / 41)


# buffer self-bias

def buffer_run(settled, offset, tau=3.5e-9, gain=4.0, stop=8e-9):
    """Output clock, and a buffer input that approaches `settled` from `offset` with a ring-period swing, its first
    stage's output mean pulled to the far side by the stage's gain."""
    time, wave = square(3.5e9, stop)
    mean = settled + offset * np.exp(-time / tau)
    swing = 0.15 * np.sin(2 * math.pi * 3.5e9 * time)
    return time, wave, mean + swing, mean - gain * (mean - settled) - swing


@pytest.mark.parametrize("offset", [-0.04, -0.002, 0.02])
def test_buffer_settling_finds_the_settled_input(offset):
    time, wave, bias_in, bias_out = buffer_run(0.3504, offset)
    settled, first = lock_bench.buffer_settling(time, wave, bias_in, bias_out, 0.35)
    assert settled == pytest.approx(0.3504, abs=2e-5)
    # the first window runs from 4.5 ns over a third of the output edges up to 8 ns
    window = (time >= 4.5e-9) & (time <= 4.5e-9 + (8e-9 - 4.5e-9) / 3)
    assert first == pytest.approx(np.mean(offset * np.exp(-time[window] / 3.5e-9)), rel=0.05)


def test_buffer_settling_fails_without_a_restoring_bias():
    time, wave, bias_in, _ = buffer_run(0.3504, -0.04)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.buffer_settling(time, wave, bias_in, bias_in + 0.4 * (bias_in - 0.3504), 0.35)


def test_buffer_settling_needs_edges():
    time, wave, bias_in, bias_out = buffer_run(0.3504, -0.04, stop=5e-9)
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.buffer_settling(time, wave, bias_in, bias_out, 0.35)
