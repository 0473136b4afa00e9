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


# slowest time constant of the loop

def second_order_constant(gain, current, resistor, capacitor, divide):
    a = current * gain * resistor / divide
    zero = 1 / (resistor * capacitor)
    if a * a > 4 * a * zero:
        return 2 / (a - math.sqrt(a * a - 4 * a * zero))
    return 2 / a


@pytest.mark.parametrize("gain", [30e9, 8e9, 2e9])
def test_time_constant_against_second_order(gain):
    constant = clock.slowest_time_constant(gain, 5.5e-6, 2600, 40e-12, 1e-18, 8)
    assert constant == pytest.approx(second_order_constant(gain, 5.5e-6, 2600, 40e-12, 8), rel=1e-4)


def test_time_constant_known_case():
    # 5.5 uA, 30 GHz/V, 2.6 kOhm, 40 pF: a = 53.6e6 per s, zero at 9.62e6 per s, slow pole at 12.5e6 per s
    constant = clock.slowest_time_constant(30e9, 5.5e-6, 2600, 40e-12, 1.33e-12, 8)
    assert constant == pytest.approx(80.0e-9, rel=0.01)


def test_time_constant_divide_counts():
    # a loop of half the gain is slower, so a lost factor of the divide shows
    eight = clock.slowest_time_constant(8e9, 5.5e-6, 2600, 40e-12, 1.33e-12, 8)
    sixteen = clock.slowest_time_constant(8e9, 5.5e-6, 2600, 40e-12, 1.33e-12, 16)
    assert sixteen > 1.5 * eight


@pytest.mark.parametrize("values", [(-30e9, 5.5e-6, 2600, 40e-12, 1.33e-12, 8),
                                    (30e9, 0.0, 2600, 40e-12, 1.33e-12, 8),
                                    (30e9, 5.5e-6, float("nan"), 40e-12, 1.33e-12, 8)])
def test_time_constant_bad_values(values):
    with pytest.raises(clock.InputError):
        clock.slowest_time_constant(*values)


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
