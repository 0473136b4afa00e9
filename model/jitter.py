import math

import numpy as np

import loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 1e9)

# a bin this far above the median of its neighbours is a discrete line, not noise
SPUR_DB = 10.0
SPUR_NEIGHBOURS = 2

# the upper decade that sets a source's white floor, below its internal poles and far above any flicker corner
WHITE_BAND_HZ = (1e8, 1e9)

SOURCES = ("ring", "resistor", "regulator", "pump", "buffer and dividers")


class JitterError(Exception):
    pass


# spectra
def checked(frequency, density, name="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise JitterError(f"{name}: frequencies and densities differ in shape or hold under two points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise JitterError(f"{name}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise JitterError(f"{name}: a density is negative")
    return frequency, density


def resample(frequency, density, grid):
    """Log-log interpolation onto grid, which must lie inside the measured span; zeros stay zero."""
    frequency, density = checked(frequency, density)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not "
                          f"{grid[0]:.3g} to {grid[-1]:.3g} Hz")
    floor = np.min(density[density > 0]) * 1e-30 if np.any(density > 0) else 1e-300
    level = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor)))
    return np.where(np.exp(level) <= floor, 0.0, np.exp(level))


def remove_spurs(frequency, ssb, threshold_db=SPUR_DB):
    """The spectrum with discrete lines taken out, and the frequencies of the lines.

    A bin that stands threshold_db above the median of its neighbours on both sides is replaced by the
    log-log interpolation of the bins beside it."""
    frequency, ssb = checked(frequency, ssb, "phase noise")
    cleaned = ssb.copy()
    lines = []
    count = len(ssb)
    for n in range(count):
        around = [m for m in range(n - SPUR_NEIGHBOURS, n + SPUR_NEIGHBOURS + 1) if 0 <= m < count and m != n]
        level = np.median(ssb[around])
        if level > 0 and ssb[n] > level * 10 ** (threshold_db / 10):
            lines.append(n)
    keep = np.setdiff1d(np.arange(count), lines)
    if len(keep) < 2:
        raise JitterError("fewer than two bins are left once the lines are removed")
    for n in lines:
        cleaned[n] = resample(frequency[keep], ssb[keep], [frequency[n]])[0] \
            if frequency[keep][0] <= frequency[n] <= frequency[keep][-1] else np.median(ssb[keep])
    return cleaned, frequency[lines]


def power_law_area(frequency, density):
    """Integral of a density that follows a power law between each pair of points, exact for flat and sloped
    segments alike."""
    f0, f1 = frequency[:-1], frequency[1:]
    d0, d1 = density[:-1], density[1:]
    area = np.zeros(len(f0))
    positive = (d0 > 0) & (d1 > 0)
    slope = np.zeros(len(f0))
    slope[positive] = np.log(d1[positive] / d0[positive]) / np.log(f1[positive] / f0[positive])
    near_minus_one = positive & (np.abs(slope + 1) < 1e-9)
    general = positive & ~near_minus_one
    area[general] = d0[general] * f0[general] / (slope[general] + 1) * (
        (f1[general] / f0[general]) ** (slope[general] + 1) - 1)
    area[near_minus_one] = d0[near_minus_one] * f0[near_minus_one] * np.log(f1[near_minus_one] / f0[near_minus_one])
    # a segment with a zero end is taken as linear
    linear = ~positive
    area[linear] = (d0[linear] + d1[linear]) / 2 * (f1[linear] - f0[linear])
    return float(np.sum(area))


def phase_variance(frequency, ssb, band=BAND_HZ):
    """Phase variance in rad^2 from single-sideband phase noise L(f), 1/Hz, over the band: the integral of
    S_phi = 2 L."""
    frequency, ssb = checked(frequency, ssb, "phase noise")
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"the band {low:g} to {high:g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    edges = resample(frequency, ssb, [low, high])
    grid = np.concatenate(([low], frequency[inside], [high]))
    level = np.concatenate(([edges[0]], ssb[inside], [edges[1]]))
    return 2 * power_law_area(grid, level)


def rms_jitter_s(frequency, ssb, carrier_hz, band=BAND_HZ):
    """Integrated random jitter in seconds: discrete lines removed, then the phase variance over the band, referred
    to the carrier."""
    if not carrier_hz > 0:
        raise JitterError(f"the carrier must be positive, not {carrier_hz}")
    cleaned, _ = remove_spurs(frequency, ssb)
    return math.sqrt(phase_variance(frequency, cleaned, band)) / (2 * math.pi * carrier_hz)


def ssb_dbc(ssb):
    return 10 * np.log10(np.maximum(np.asarray(ssb, dtype=float), 1e-300))


def white_floor(frequency, density, band=WHITE_BAND_HZ):
    """Median density over the band where flicker has died out."""
    frequency, density = checked(frequency, density)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise JitterError(f"no point between {band[0]:.3g} and {band[1]:.3g} Hz for the white floor")
    return float(np.median(density[inside]))


def gated(frequency, density, duty):
    """A current noise that reaches its node only during a fraction duty of each reference period: the white part
    keeps duty of its power, and the slow flicker part, whose mean over a period is what the loop sees, keeps
    duty squared."""
    if not 0 < duty <= 1:
        raise JitterError(f"a gate of duty {duty:g} lies outside (0, 1]")
    white = white_floor(frequency, density)
    flicker = np.maximum(np.asarray(density, dtype=float) - white, 0)
    return duty * white + duty ** 2 * flicker


def resistor_current_psd(frequency, resistance, capacitance, temp_c):
    """Norton current of a resistor's thermal noise in series with a capacitor, one-sided, A^2/Hz."""
    s_rc = 2j * math.pi * np.asarray(frequency, dtype=float) * resistance * capacitance
    return 4 * BOLTZMANN * (temp_c + 273.15) / resistance * np.abs(s_rc / (1 + s_rc)) ** 2


# loop shaping
class Shaping:
    """Output phase of each kind of source, per unit of its own spectrum, through the closed loop."""

    def __init__(self, model, frequency):
        self.frequency = np.asarray(frequency, dtype=float)
        open_loop = model.open_loop(self.frequency)
        self.error = 1 / (1 + open_loop)
        self.oscillator = model.oscillator(self.frequency)
        self.forward = model.filter_impedance(self.frequency) * model.regulator(self.frequency) * self.oscillator

    def current(self, psd):
        """Current into vctrl, A^2/Hz, to L(f)."""
        return np.abs(self.forward * self.error) ** 2 * psd / 2

    def supply(self, psd):
        """Voltage on the ring supply, V^2/Hz, to L(f)."""
        return np.abs(self.oscillator * self.error) ** 2 * psd / 2

    def oscillator_noise(self, ssb):
        """The free-running ring's own L(f), high-passed by the loop."""
        return np.abs(self.error) ** 2 * ssb


def budget(model, frequency, ring_ssb, pump_psd, resistor_psd, regulator_psd, edge_jitter_s):
    """Output phase noise of each source and the random jitter that it integrates to.

    ring_ssb is the free-running ring's L(f), pump_psd the pump's current noise as it reaches vctrl (already
    gated), resistor_psd the filter resistor's Norton current, regulator_psd the ring supply's voltage noise, all
    one-sided on frequency. edge_jitter_s is the rms jitter that the buffer and dividers add to an edge, an upper
    bound that is added in full, as if all of it fell inside the band."""
    shaping = Shaping(model, frequency)
    carrier = loop.DIVIDE * model.fref
    ssb = {"ring": shaping.oscillator_noise(ring_ssb),
           "resistor": shaping.current(resistor_psd),
           "regulator": shaping.supply(regulator_psd),
           "pump": shaping.current(pump_psd)}
    jitter = {name: rms_jitter_s(frequency, level, carrier) for name, level in ssb.items()}
    jitter["buffer and dividers"] = float(edge_jitter_s)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return {"total_s": total, "jitter_s": jitter, "ssb": ssb, "carrier_hz": carrier}
