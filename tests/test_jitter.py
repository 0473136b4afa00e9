import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import jitter  # noqa: E402
import loop  # noqa: E402
from test_loop import parameters  # noqa: E402

GRID = np.logspace(3, 10, 71)
CARRIER = 3.5e9


def seconds(phase_variance, carrier=CARRIER):
    return math.sqrt(phase_variance) / (2 * math.pi * carrier)


# integration
def test_flat_noise_over_the_band():
    level = 1e-12
    expected = seconds(2 * level * (1e9 - 1e4))
    assert jitter.rms_jitter_s(GRID, np.full(len(GRID), level), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_single_slope():
    scale = 1e2
    ssb = scale / GRID ** 2
    expected = seconds(2 * scale * (1 / 1e4 - 1 / 1e9))
    assert jitter.rms_jitter_s(GRID, ssb, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_slope_of_minus_one():
    ssb = 1e-6 / GRID
    expected = seconds(2 * 1e-6 * math.log(1e9 / 1e4))
    assert jitter.rms_jitter_s(GRID, ssb, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_band_limits_hold_off_grid():
    grid = np.logspace(3, 10, 23)
    level = 1e-12
    expected = seconds(2 * level * (1e9 - 1e4))
    assert jitter.rms_jitter_s(grid, np.full(len(grid), level), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_spur_does_not_count():
    ssb = np.full(len(GRID), 1e-12)
    with_line = ssb.copy()
    index = int(np.argmin(abs(GRID - 4.375e8)))
    with_line[index] = 1e-8
    cleaned, lines = jitter.remove_spurs(GRID, with_line)
    assert list(lines) == [GRID[index]]
    assert cleaned[index] == pytest.approx(1e-12)
    assert jitter.rms_jitter_s(GRID, with_line, CARRIER) == pytest.approx(jitter.rms_jitter_s(GRID, ssb, CARRIER),
                                                                          rel=1e-9)


def test_spur_at_the_band_edge_does_not_count():
    ssb = 1e2 / GRID ** 2
    with_line = ssb.copy()
    index = int(np.argmin(abs(GRID - 1e4)))
    with_line[index] *= 1e3
    assert jitter.rms_jitter_s(GRID, with_line, CARRIER) == pytest.approx(jitter.rms_jitter_s(GRID, ssb, CARRIER),
                                                                          rel=1e-9)


def test_steep_noise_is_not_a_spur():
    ssb = 1e8 / GRID ** 3
    cleaned, lines = jitter.remove_spurs(GRID, ssb)
    assert len(lines) == 0
    assert np.array_equal(cleaned, ssb)


def test_factor_of_two_in_frequency():
    ssb = np.full(len(GRID), 1e-12)
    assert jitter.rms_jitter_s(GRID, ssb, 2 * CARRIER) == pytest.approx(jitter.rms_jitter_s(GRID, ssb, CARRIER) / 2)
    assert jitter.rms_jitter_s(GRID, 2 * ssb, CARRIER) == pytest.approx(
        math.sqrt(2) * jitter.rms_jitter_s(GRID, ssb, CARRIER))


@pytest.mark.parametrize("frequency, ssb", [
    (GRID, np.full(len(GRID) - 1, 1e-12)),
    (GRID[::-1], np.full(len(GRID), 1e-12)),
    (GRID, np.where(GRID > 1e6, np.nan, 1e-12)),
    (GRID, np.where(GRID > 1e6, -1e-12, 1e-12)),
    (GRID[GRID > 1e5], np.full(np.count_nonzero(GRID > 1e5), 1e-12)),
    (GRID[:1], np.full(1, 1e-12)),
])
def test_bad_spectrum_fails(frequency, ssb):
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter_s(frequency, ssb, CARRIER)


def test_carrier_must_be_positive():
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter_s(GRID, np.full(len(GRID), 1e-12), 0)


# sources
def test_resistor_norton_current():
    psd = jitter.resistor_current_psd(np.array([1e3, 1e12]), 2.6e3, 40e-12, 25)
    thermal = 4 * jitter.BOLTZMANN * 298.15 / 2.6e3
    assert psd[1] == pytest.approx(thermal, rel=1e-6)
    corner = 2 * math.pi * 1e3 * 2.6e3 * 40e-12
    assert psd[0] == pytest.approx(thermal * corner ** 2 / (1 + corner ** 2), rel=1e-9)


def test_gate_keeps_duty_of_white_and_duty_squared_of_flicker():
    white = 1e-24
    flicker = 1e-20 * 1e3 / GRID
    density = white + flicker
    out = jitter.gated(GRID, density, 0.02)
    low = GRID < 1e4
    floor = jitter.white_floor(GRID, density)
    assert np.allclose(out[low], 0.02 * floor + 0.02 ** 2 * (density[low] - floor))
    with pytest.raises(jitter.JitterError):
        jitter.gated(GRID, density, 0)
    with pytest.raises(jitter.JitterError):
        jitter.gated(GRID, density, 1.5)


# loop shaping
def model():
    return loop.Loop(parameters(), 3, 3, 437.5e6, 0.40)


def test_pump_noise_inside_the_loop_refers_to_the_reference_phase():
    shaping = jitter.Shaping(model(), np.array([1e4]))
    pump = model().pump
    expected = (2 * math.pi * loop.DIVIDE / pump) ** 2 * 1e-24 / 2
    assert shaping.current(np.array([1e-24]))[0] == pytest.approx(expected, rel=1e-3)


def test_ring_noise_passes_above_the_loop_and_is_held_inside():
    shaping = jitter.Shaping(model(), np.array([1e4, 1e9]))
    passed = shaping.oscillator_noise(np.array([1.0, 1.0]))
    assert passed[1] == pytest.approx(1.0, rel=2e-2)
    assert passed[0] < 1e-4


def test_supply_noise_above_the_loop_is_the_ring_gain():
    shaping = jitter.Shaping(model(), np.array([1e9]))
    gain = model().gain
    assert shaping.supply(np.array([1e-16]))[0] == pytest.approx(gain ** 2 * 1e-16 / (2 * 1e9 ** 2), rel=2e-2)


def test_budget_adds_in_quadrature():
    frequency = np.logspace(4, 9, 51)
    zero = np.zeros(len(frequency))
    result = jitter.budget(model(), frequency, np.full(len(frequency), 1e-30), zero, zero, zero, 3e-12)
    assert result["jitter_s"]["buffer and dividers"] == 3e-12
    assert result["total_s"] == pytest.approx(math.hypot(3e-12, result["jitter_s"]["ring"]))
    assert set(result["jitter_s"]) == set(jitter.SOURCES)
