import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ring_noise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402

PERIOD = 280e-12
F0 = 1 / PERIOD


# synthetic kicked ring
def ring_edges(shifts, kicks, period=PERIOD, count=60, ring_down=0.3):
    """Reference edges every half period, and the kicked ring's edges moved by each kick's shift after a
    ringing that dies out with a time constant of `ring_down` periods."""
    reference = 0.1e-12 + np.arange(count) * period / 2
    kicked = reference.copy()
    for shift, kick in zip(shifts, kicks):
        after = reference > kick
        age = (reference[after] - kick) / period
        kicked[after] += shift * (1 + 3 * np.exp(-age / ring_down) * np.cos(2 * np.pi * age))
    return kicked, reference


KICKS = np.array([4.3, 9.1, 13.7, 18.55]) * PERIOD
SHIFTS = np.array([2e-13, -1e-13, 3e-13, 0.5e-13])


def test_kick_shifts_recover_each_step():
    kicked, reference = ring_edges(SHIFTS, KICKS)
    shifts, spread = ring_noise.kick_shifts(kicked, reference, KICKS, PERIOD)
    assert shifts == pytest.approx(SHIFTS, rel=0.02, abs=2e-15)
    assert spread < 0.1 * np.max(np.abs(SHIFTS))


def test_kick_shifts_later_edges_are_positive_and_swapping_flips_the_sign():
    kicked, reference = ring_edges([1e-13], KICKS[:1])
    later, _ = ring_noise.kick_shifts(kicked, reference, KICKS[:1], PERIOD)
    swapped, _ = ring_noise.kick_shifts(reference, kicked, KICKS[:1], PERIOD)
    assert later[0] == pytest.approx(1e-13, rel=0.02)
    assert swapped[0] == pytest.approx(-1e-13, rel=0.02)


def test_kick_shifts_raise_without_settled_edges():
    kicked, reference = ring_edges(SHIFTS, KICKS)
    # the last kick leaves fewer than two edges after its settling time
    late = np.append(KICKS[:-1], reference[-1] - 0.5 * PERIOD)
    with pytest.raises(CharacterisationError, match="settled edges"):
        ring_noise.kick_shifts(kicked, reference, late, PERIOD)
    # two kicks closer than the settling time
    close = np.array([4.3, 5.0]) * PERIOD
    with pytest.raises(CharacterisationError, match="settled edges"):
        ring_noise.kick_shifts(kicked, reference, close, PERIOD)


def test_edge_offsets_raise_on_unpaired_or_far_edges():
    kicked, reference = ring_edges(SHIFTS, KICKS)
    with pytest.raises(CharacterisationError, match="do not pair"):
        ring_noise.edge_offsets(kicked[:-1], reference, PERIOD)
    with pytest.raises(CharacterisationError, match="quarter period"):
        ring_noise.edge_offsets(kicked + 0.3 * PERIOD, reference, PERIOD)
    with pytest.raises(CharacterisationError):
        ring_noise.edge_offsets([], [], PERIOD)


def test_edges_take_both_directions_in_order():
    time = np.linspace(0, 2 * PERIOD, 2001)
    signal = 0.35 / 2 * (1 + np.sin(2 * np.pi * time / PERIOD))
    found = ring_noise.edges(time, signal, 0.35 / 2)
    # rising at 0 is not a crossing of the first sample, so the falling edge at T/2 comes first
    assert found == pytest.approx([PERIOD / 2, PERIOD, 1.5 * PERIOD], rel=1e-4)


# phases
def test_kick_phases_from_the_last_rising_crossing():
    rising = 5e-12 + np.arange(20) * PERIOD
    kicks = rising[[3, 7, 12]] + np.array([0.3, 0.02, 0.97]) * PERIOD
    assert ring_noise.kick_phases(rising, rising, kicks) == pytest.approx([0.3, 0.02, 0.97], abs=1e-9)


def test_kick_phases_use_the_reference_period():
    reference = 5e-12 + np.arange(20) * PERIOD
    kicked = reference + 0.1 * PERIOD
    kick = reference[5] + 0.5 * PERIOD
    assert ring_noise.kick_phases(kicked, reference, [kick])[0] == pytest.approx(0.4, abs=1e-9)


def test_kick_phases_raise_before_the_first_crossing_or_after_the_last():
    rising = 5e-12 + np.arange(5) * PERIOD
    with pytest.raises(CharacterisationError, match="whole period"):
        ring_noise.kick_phases(rising, rising, [1e-12])
    with pytest.raises(CharacterisationError, match="whole period"):
        ring_noise.kick_phases(rising, rising, [rising[-1] + 0.5 * PERIOD])


def test_period_weights():
    even = np.arange(10) / 10
    assert ring_noise.period_weights(even) == pytest.approx(np.full(10, 0.1))
    uneven = np.array([0.0, 0.1, 0.5])
    assert ring_noise.period_weights(uneven) == pytest.approx([0.3, 0.25, 0.45])
    assert ring_noise.period_weights(uneven[::-1]) == pytest.approx([0.45, 0.25, 0.3])
    assert ring_noise.period_weights(np.array([0.9, 1.3, 0.5])).sum() == pytest.approx(1.0)
    with pytest.raises(CharacterisationError):
        ring_noise.period_weights([0.1, 0.2])


def test_largest_gap_wraps_around_the_period():
    assert ring_noise.largest_gap([0.1, 0.2, 0.3]) == pytest.approx(0.8)
    assert ring_noise.largest_gap([0.9, 0.05, 0.5]) == pytest.approx(0.45)


# phase noise arithmetic
FREQUENCY = np.logspace(3, 10, 71)
PHASES = np.arange(24) / 24
WEIGHTS = ring_noise.period_weights(PHASES)


def test_white_constant_sensitivity_gives_the_closed_form():
    h, white = 500.0, 1e-22
    ssb = ring_noise.ssb_white(FREQUENCY, F0, np.full(24, h), np.full(24, white), WEIGHTS)
    assert ssb == pytest.approx(F0 ** 2 * h ** 2 * white / (2 * FREQUENCY ** 2), rel=1e-12)
    double = ring_noise.ssb_white(FREQUENCY, F0, np.full(24, h), np.full(24, 2 * white), WEIGHTS)
    assert double == pytest.approx(2 * ssb, rel=1e-12)
    faster = ring_noise.ssb_white(FREQUENCY, 2 * F0, np.full(24, h), np.full(24, white), WEIGHTS)
    assert faster == pytest.approx(4 * ssb, rel=1e-12)


def test_white_matches_the_normalised_form():
    gamma, charge, current = 0.6, 80e-15, 3e-22
    omega = 2 * np.pi * F0
    h = gamma / (omega * charge)
    ssb = ring_noise.ssb_white(FREQUENCY, F0, np.full(24, h), np.full(24, current), WEIGHTS)
    offset = 2 * np.pi * FREQUENCY
    assert ssb == pytest.approx(gamma ** 2 * current / (2 * charge ** 2 * offset ** 2), rel=1e-12)


def test_white_averages_over_the_cycle_and_adds_devices():
    h = 400 * np.sin(2 * np.pi * PHASES)
    white = np.array([np.full(24, 1e-22), np.full(24, 3e-22)])
    ssb = ring_noise.ssb_white(FREQUENCY, F0, h, white, WEIGHTS)
    assert ssb == pytest.approx(F0 ** 2 * 400 ** 2 / 2 * 4e-22 / (2 * FREQUENCY ** 2), rel=1e-9)


def flicker_excess(level=1e-22):
    return np.tile(level * 1e6 / FREQUENCY, (24, 1))


def test_flicker_zero_mean_sensitivity_gives_nothing():
    h = 400 * np.sin(2 * np.pi * PHASES)
    ssb = ring_noise.ssb_flicker(FREQUENCY, F0, h, flicker_excess(), WEIGHTS)
    assert np.max(ssb) < 1e-20 * np.max(ring_noise.ssb_flicker(FREQUENCY, F0, np.full(24, 400.0),
                                                               flicker_excess(), WEIGHTS))


def test_flicker_with_a_mean_gives_the_closed_form():
    mean = 150.0
    h = mean + 400 * np.sin(2 * np.pi * PHASES)
    ssb = ring_noise.ssb_flicker(FREQUENCY, F0, h, flicker_excess(), WEIGHTS)
    expected = F0 ** 2 * mean ** 2 * 1e-22 * 1e6 / FREQUENCY / (2 * FREQUENCY ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)
    # the sign of the sensitivity does not matter for one device, its correlation over the cycle does
    assert ring_noise.ssb_flicker(FREQUENCY, F0, -h, flicker_excess(), WEIGHTS) == pytest.approx(expected, rel=1e-9)
    two = np.array([flicker_excess(), flicker_excess()])
    assert ring_noise.ssb_flicker(FREQUENCY, F0, h, two, WEIGHTS) == pytest.approx(2 * expected, rel=1e-9)


def test_flicker_takes_the_amplitude_not_the_power():
    h = np.full(24, 200.0)
    ssb = ring_noise.ssb_flicker(FREQUENCY, F0, h, 4 * flicker_excess(), WEIGHTS)
    assert ssb == pytest.approx(4 * ring_noise.ssb_flicker(FREQUENCY, F0, h, flicker_excess(), WEIGHTS), rel=1e-12)
    # a device that is only noisy for half the cycle: mean of h sqrt(S) is half, so a quarter of the power
    half = flicker_excess()
    half[12:] = 0
    assert ring_noise.ssb_flicker(FREQUENCY, F0, h, half, WEIGHTS) == pytest.approx(
        ring_noise.ssb_flicker(FREQUENCY, F0, h, flicker_excess(), WEIGHTS) / 4, rel=1e-12)


def test_white_levels_and_flatness():
    psd = np.array([np.full(71, 2e-22), 1e-22 * (1 + FREQUENCY / 1e9)])
    level, flatness = ring_noise.white_levels(FREQUENCY, psd)
    assert level[0] == pytest.approx(2e-22)
    assert flatness[0] == pytest.approx(1.0)
    assert flatness[1] == pytest.approx(2.0 / 1.1, rel=1e-6)
    with pytest.raises(CharacterisationError, match="no noise"):
        ring_noise.white_levels(FREQUENCY, np.zeros(71))
    with pytest.raises(CharacterisationError, match="fewer than 3"):
        ring_noise.white_levels(FREQUENCY[:40], np.ones(40))


def test_corner_frequency():
    white = 1e-9 / FREQUENCY ** 2
    flicker = 1e-9 * 3e4 / FREQUENCY ** 3
    assert ring_noise.corner_frequency(FREQUENCY, white, flicker) == pytest.approx(3e4, rel=1e-6)
    assert ring_noise.corner_frequency(FREQUENCY, white, flicker * 1e-8) is None


# noise tables
NAMES = ["frequency", "onoise_spectrum", "onoise_n.x1.nmn", "onoise_n.x1.nmp", "onoise_n.x1.nms0",
         "onoise_n.x1.nms1", "onoise_n.x1.nms2"]


def write_table(path, names=NAMES, densities=(3e-12, 2e-12, 1e-13, 1e-13, 1e-13), rows=ring_noise.NOISE_HZ, total=None):
    densities = np.array(densities)
    total = math.sqrt(np.sum(densities ** 2)) if total is None else total
    lines = [" ".join(names)]
    for frequency in rows:
        lines.append(" ".join(f"{value:.10e}" for value in [frequency, total, *densities][:len(names)]))
    path.write_text("\n".join(lines) + "\n")


def test_read_noise_squares_the_densities(tmp_path):
    write_table(tmp_path / "point.dat")
    table = ring_noise.read_noise(tmp_path / "point.dat")
    assert table["n.x1.nmn"] == pytest.approx(np.full(81, 9e-24))
    assert table["n.x1.nms2"] == pytest.approx(np.full(81, 1e-26))
    assert "spectrum" not in table


def test_read_noise_raises_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read"):
        ring_noise.read_noise(tmp_path / "absent.dat")
    (tmp_path / "garbled.dat").write_text(" ".join(NAMES) + "\n1e3 2e-12 x\n")
    with pytest.raises(CharacterisationError):
        ring_noise.read_noise(tmp_path / "garbled.dat")
    write_table(tmp_path / "short.dat", rows=ring_noise.NOISE_HZ[:-1])
    with pytest.raises(CharacterisationError):
        ring_noise.read_noise(tmp_path / "short.dat")
    write_table(tmp_path / "grid.dat", rows=ring_noise.NOISE_HZ * 1.01)
    with pytest.raises(CharacterisationError, match="grid"):
        ring_noise.read_noise(tmp_path / "grid.dat")


def test_read_noise_raises_on_a_missing_device_or_a_total_that_does_not_add_up(tmp_path):
    write_table(tmp_path / "device.dat", names=NAMES[:-1], densities=(3e-12, 2e-12, 1e-13, 1e-13))
    with pytest.raises(CharacterisationError, match="lacks"):
        ring_noise.read_noise(tmp_path / "device.dat")
    write_table(tmp_path / "total.dat", total=5e-12)
    with pytest.raises(CharacterisationError, match="add up"):
        ring_noise.read_noise(tmp_path / "total.dat")


def test_ring_noise_needs_kicks(tmp_path):
    with pytest.raises(CharacterisationError, match="too few"):
        ring_noise.ring_noise(tmp_path, 0.7, 1, 0.355, kicks=2)


def test_harmonic_level_of_a_flat_spectrum_is_the_mean_square():
    h = 300 * np.cos(2 * np.pi * PHASES) - 100 * np.sin(2 * np.pi * 3 * PHASES)
    level = ring_noise.harmonic_level(F0, h, PHASES, WEIGHTS, ring_noise.NOISE_HZ, np.full(81, 2e-22), 8)
    assert level == pytest.approx((300 ** 2 + 100 ** 2) / 2 * 2e-22, rel=1e-9)


def test_harmonic_level_reads_each_harmonic():
    # noise through a capacitor, rising as f^2: the second harmonic counts four times the first
    f0 = 3e9
    h = 300 * np.cos(2 * np.pi * PHASES) + 100 * np.cos(2 * np.pi * 2 * PHASES) + 50
    psd = 1e-24 * (ring_noise.NOISE_HZ / f0) ** 2
    level = ring_noise.harmonic_level(f0, h, PHASES, WEIGHTS, ring_noise.NOISE_HZ, psd, 8)
    assert level == pytest.approx(300 ** 2 / 2 * 1e-24 + 100 ** 2 / 2 * 4e-24, rel=1e-6)
    with pytest.raises(CharacterisationError, match="below the carrier"):
        ring_noise.harmonic_level(2e11, h, PHASES, WEIGHTS, ring_noise.NOISE_HZ, psd, 8)
