import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import loop_noise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402

NOISE_HZ = np.logspace(3, 11, 81)
FREQUENCY_HZ = NOISE_HZ[:71]
WHITE_BAND_HZ = (1e8, 1e9)
FLAT_LIMIT = 1.25
FLAT_SHARE = 0.01
SHARE_HZ = 1e6

# the node's capacitors alone swing 30 fC in band 0 at 0.30 V, so 0.25 fC stays under 1 % of its charge
CHARGE = 0.25e-15
PERIOD_RUN = 2.5e-9
PERIOD_WINDOW = 1.0e-9
SPACING_PERIODS = 4
GOLDEN = (math.sqrt(5) - 1) / 2
GAP_LIMIT = 2.5
SETTLE_PERIODS = 2.0
STEP_FRACTION = 200
PULSE_WIDTH = 0.75e-12
PULSE_EDGE = 0.25e-12

# the three stages are alike, so the ring holds three independent copies of one node's noise
STAGES = 3

GROUPS = {"nmos": ("n.x1.nmn",), "pmos": ("n.x1.nmp",), "band switches": ("n.x1.nms0", "n.x1.nms1", "n.x1.nms2")}
# a band switch reaches the node through its capacitor, so its noise there rises with frequency and is taken at
# the carrier's harmonics instead of as a white level. The sum stops at the harmonic that still has five kicks
# a period, so it is low if the ISF's harmonics fall off more slowly than 1/n beyond that
COUPLED = "band switches"
KICKS_PER_HARMONIC = 5


# edges and phases
def edges(time, signal, threshold):
    """Rising and falling crossings together, in time order."""
    return np.sort(np.concatenate((characterise.crossings(time, signal, threshold),
                                   characterise.crossings(time, signal, threshold, rising=False))))


def edge_offsets(kicked, reference, period):
    """Kicked minus reference time of each edge, paired in order; times of the reference edges."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(kicked) != len(reference) or len(kicked) < 2:
        raise CharacterisationError(f"{len(kicked)} kicked and {len(reference)} reference edges do not pair")
    offset = kicked - reference
    if np.max(np.abs(offset)) > period / 4:
        raise CharacterisationError(f"the kicked ring moved {np.max(np.abs(offset)) * 1e12:.2f} ps from the "
                                    f"reference, more than a quarter period")
    return offset, reference


def kick_shifts(kicked, reference, kicks, period, settle=SETTLE_PERIODS, minimum=2):
    """Step in the kicked ring's edge offset across each kick, from the mean offset of the settled edges between
    kicks (s, positive when the kicked ring's edges come later)."""
    offset, times = edge_offsets(kicked, reference, period)
    kicks = np.asarray(kicks, dtype=float)
    bounds = np.concatenate(([kicks[0] - 2 * settle * period], kicks, [np.inf]))
    levels = []
    spread = 0.0
    for n in range(len(bounds) - 1):
        start = bounds[n] + (settle * period if n > 0 else 0.0)
        inside = (times >= start) & (times < bounds[n + 1])
        if n == len(bounds) - 2:
            inside &= times < kicks[-1] + 2 * settle * period
        if np.count_nonzero(inside) < minimum:
            raise CharacterisationError(f"{np.count_nonzero(inside)} settled edges after kick {n - 1}, "
                                        f"{minimum} needed")
        window = offset[inside]
        levels.append(window.mean())
        half = len(window) // 2
        spread = max(spread, abs(window[half:].mean() - window[:half].mean()))
    return np.diff(levels), spread


def kick_phases(kicked_rising, reference_rising, kicks):
    """Phase of each kick as a fraction of a period from the kicked node's last rising crossing."""
    kicked_rising = np.asarray(kicked_rising, dtype=float)
    reference_rising = np.asarray(reference_rising, dtype=float)
    phases = []
    for kick in kicks:
        before = kicked_rising[kicked_rising <= kick]
        index = np.searchsorted(reference_rising, kick)
        if len(before) == 0 or index == 0 or index >= len(reference_rising):
            raise CharacterisationError(f"no whole period around the kick at {kick * 1e9:.3f} ns")
        period = reference_rising[index] - reference_rising[index - 1]
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


# averages over a period
def period_weights(phases):
    """Weight of each sample in a mean over one period, by the periodic trapezoid rule (the plain mean for
    evenly spread phases)."""
    phases = np.asarray(phases, dtype=float) % 1.0
    if len(phases) < 3:
        raise CharacterisationError(f"{len(phases)} phases are too few for a mean over a period")
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
    weights = np.empty(len(phases))
    weights[order] = (gaps + np.roll(gaps, 1)) / 2
    return weights


def largest_gap(phases):
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


# phase noise
def ssb_white(frequency, f0, sensitivity, white, weights):
    """L(f) of one node from cyclostationary white current noise; white is (device, phase) in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    mean = np.sum(np.asarray(white) * np.asarray(sensitivity) ** 2 * weights, axis=-1)
    return f0 ** 2 / (2 * frequency ** 2) * np.sum(np.atleast_1d(mean))


def ssb_flicker(frequency, f0, sensitivity, excess, weights):
    """L(f) of one node from each device's slow noise, correlated over the cycle; excess is
    (device, phase, frequency) in A^2/Hz above the white level."""
    frequency = np.asarray(frequency, dtype=float)
    excess = np.clip(np.asarray(excess, dtype=float), 0, None)
    if excess.ndim == 2:
        excess = excess[None]
    amplitude = np.sum(np.asarray(sensitivity)[None, :, None] * np.sqrt(excess) * weights[None, :, None], axis=1)
    return f0 ** 2 / (2 * frequency ** 2) * np.sum(amplitude ** 2, axis=0)


def harmonic_level(f0, sensitivity, phases, weights, frequency, psd, harmonics):
    """Equivalent of <h^2 S> for stationary noise whose PSD varies with frequency: the sum of 2 |H_n|^2 S(n f0)
    over the ISF's harmonics n >= 1, S read in log-log between grid points (no n = 0 term, which is slow noise)."""
    frequency = np.asarray(frequency, dtype=float)
    top = int(min(harmonics, frequency[-1] // f0))
    if top < 1:
        raise CharacterisationError(f"the noise grid ends below the carrier at {f0 / 1e9:.3f} GHz")
    level = 0.0
    for n in range(1, top + 1):
        coefficient = np.sum(weights * np.asarray(sensitivity) * np.exp(-2j * np.pi * n * np.asarray(phases)))
        density = math.exp(np.interp(math.log(n * f0), np.log(frequency), np.log(psd)))
        level += 2 * abs(coefficient) ** 2 * density
    return level


def white_levels(frequency, psd, band=WHITE_BAND_HZ):
    """Mean PSD over the band and its ratio of greatest to least there, along the last axis."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise CharacterisationError(f"fewer than 3 noise points from {band[0]:.3g} to {band[1]:.3g} Hz")
    part = np.asarray(psd)[..., inside]
    if np.any(part <= 0):
        raise CharacterisationError("a device shows no noise in the white band")
    return part.mean(axis=-1), part.max(axis=-1) / part.min(axis=-1)


def corner_frequency(frequency, white, flicker):
    """Where flicker's L meets white's, interpolated in log frequency; None off the grid."""
    ratio = np.log(np.asarray(flicker) / np.asarray(white))
    for n in range(1, len(ratio)):
        if ratio[n - 1] >= 0 > ratio[n]:
            share = ratio[n - 1] / (ratio[n - 1] - ratio[n])
            return float(frequency[n - 1] * (frequency[n] / frequency[n - 1]) ** share)
    return None


def read_noise(path, frequency=NOISE_HZ):
    """Device PSDs (A^2/Hz) by device name from one point's wrdata table of onoise densities."""
    _, total, columns = loop_noise.read_noise_table(path, frequency)
    missing = [device for devices in GROUPS.values() for device in devices if device not in columns]
    if missing:
        raise CharacterisationError(f"{path} lacks {', '.join(missing)}")
    devices = sum(columns[device] for devices in GROUPS.values() for device in devices)
    if np.max(np.abs(devices / total - 1)) > 0.01:
        raise CharacterisationError(f"{path}: the devices add up to {np.max(devices / total):.3f} of the total")
    return columns


# runs
def ring_period(folder, band, vring):
    parameters = {"vring": vring, "band": band, "charge": 0.0, "tstop": PERIOD_RUN, "tmax": 1.5e-12,
                  "first": 2 * PERIOD_RUN}
    _, seconds = characterise.simulate(folder, "ring_period", "ring_isf.sp", parameters, ["ring_isf.dat"])
    time, _, outb, _, n2b = characterise.read_columns(folder / "ring_isf.dat", 5)
    rising = characterise.crossings(time, n2b, vring / 2)
    rising = rising[rising >= PERIOD_RUN - PERIOD_WINDOW]
    swing = outb[time >= PERIOD_RUN - PERIOD_WINDOW]
    if len(rising) < 3 or swing.max() < 0.9 * vring or swing.min() > 0.1 * vring:
        raise CharacterisationError(f"the ring does not run in band {band} at {vring:.4f} V")
    return (rising[-1] - rising[0]) / (len(rising) - 1), rising[-1], seconds


def ring_noise(folder, vdd, band, vring, kicks=30):
    """Free-running ring phase noise, an estimate from its impulse sensitivity and .noise at its bias points."""
    folder = Path(folder)
    if kicks < 3:
        raise CharacterisationError(f"{kicks} kicks are too few")
    period, last, cpu_period = ring_period(folder, band, vring)

    # the double kick on a rising crossing of the kicked node, the train from a whole number of periods later,
    # each kick a golden-ratio step of phase on from the last: the ring's period still drifts by about 0.05 % after
    # the period run, which would bunch the phases of steps of 1/kicks, and the golden step stays spread out
    spacing = (SPACING_PERIODS + GOLDEN) * period
    centres = last + 2 * period + np.concatenate(([0.0], SPACING_PERIODS * period + np.arange(kicks) * spacing))
    start = PULSE_EDGE + PULSE_WIDTH / 2
    tstop = centres[-1] + 2 * SETTLE_PERIODS * period
    parameters = {"vring": vring, "band": band, "charge": CHARGE, "double": centres[0] - start,
                  "first": centres[1] - start, "spacing": spacing, "width": PULSE_WIDTH, "edge": PULSE_EDGE,
                  "tstop": tstop, "tmax": period / STEP_FRACTION}
    _, cpu_isf = characterise.simulate(folder, "ring_isf", "ring_isf.sp", parameters, ["ring_isf.dat"])
    time, outa, outb, n2a, n2b = characterise.read_columns(folder / "ring_isf.dat", 5)
    if time[-1] < tstop * (1 - 1e-6):
        raise CharacterisationError(f"the kick run ends at {time[-1] * 1e9:.2f} ns")
    half = vring / 2
    shifts, spread = kick_shifts(edges(time, outa, half), edges(time, outb, half), centres, period)
    phases = kick_phases(characterise.crossings(time, n2a, half), characterise.crossings(time, n2b, half), centres)
    sensitivity = shifts[1:] / CHARGE
    phase = phases[1:]
    weights = period_weights(phase)
    if largest_gap(phase) > GAP_LIMIT / kicks:
        raise CharacterisationError(f"the kick phases leave a gap of {largest_gap(phase):.3f} of a period")
    if abs(shifts[1]) < 0.5 * CHARGE * math.sqrt(np.mean(sensitivity ** 2)):
        raise CharacterisationError(f"the first kick, at phase {phase[0]:.3f}, moved the ring too little for the "
                                    f"linearity check")
    linearity = shifts[0] / (2 * shifts[1])
    rising = characterise.crossings(time, outb, half)
    rising = rising[(rising >= centres[0]) & (rising <= centres[-1])]
    f0 = (len(rising) - 1) / (rising[-1] - rising[0])

    # bias points from the reference ring at the kick times
    inputs = np.interp(centres[1:], time, outb)
    outputs = np.interp(centres[1:], time, n2b)
    lines = [f".csparam points={kicks}"]
    lines += [f".csparam in_{n}={value:.9g} out_{n}={other:.9g}"
              for n, (value, other) in enumerate(zip(inputs, outputs))]
    (folder / "ring_noise_points.sp").write_text("\n".join(lines) + "\n")
    files = [f"ring_noise_{n}.dat" for n in range(kicks)]
    _, cpu_noise = characterise.simulate(folder, "ring_noise", "ring_noise.sp", {"vring": vring, "band": band},
                                         files)
    tables = [read_noise(folder / name) for name in files]
    devices = [device for members in GROUPS.values() for device in members]
    psd = np.array([[table[device] for table in tables] for device in devices])

    # white levels, flat where they count
    grid = len(FREQUENCY_HZ)
    coupled = np.array([device in GROUPS[COUPLED] for device in devices])
    white, flatness = white_levels(NOISE_HZ, psd)
    counts = (white >= FLAT_SHARE * white[~coupled].max(axis=0)) & ~coupled[:, None]
    if np.any(flatness[counts] > FLAT_LIMIT):
        device, point = np.argwhere(counts & (flatness > FLAT_LIMIT))[0]
        raise CharacterisationError(f"{devices[device]} is not white from {WHITE_BAND_HZ[0]:.0e} to "
                                    f"{WHITE_BAND_HZ[1]:.0e} Hz at phase {phase[point]:.3f} (ratio "
                                    f"{flatness[device, point]:.2f})")
    white[coupled] = 0.0
    excess = psd[..., :grid] - white[..., None]

    by_device_white = np.array([STAGES * ssb_white(FREQUENCY_HZ, f0, sensitivity, white[d], weights)
                                for d in range(len(devices))])
    for d in np.nonzero(coupled)[0]:
        level = harmonic_level(f0, sensitivity, phase, weights, NOISE_HZ, weights @ psd[d],
                               kicks // KICKS_PER_HARMONIC)
        by_device_white[d] = STAGES * f0 ** 2 / (2 * FREQUENCY_HZ ** 2) * level
    by_device_flicker = np.array([STAGES * ssb_flicker(FREQUENCY_HZ, f0, sensitivity, excess[d], weights)
                                  for d in range(len(devices))])
    white_total = by_device_white.sum(axis=0)
    flicker_total = by_device_flicker.sum(axis=0)
    at = int(np.argmin(np.abs(np.log(FREQUENCY_HZ / SHARE_HZ))))
    total = white_total[at] + flicker_total[at]
    shares = {}
    for group, members in GROUPS.items():
        rows = [devices.index(device) for device in members]
        shares[group] = float((by_device_white[rows, at].sum() + by_device_flicker[rows, at].sum()) / total)

    mean = float(np.sum(weights * sensitivity))
    rms = float(math.sqrt(np.sum(weights * sensitivity ** 2)))
    return {"f0_hz": float(f0), "frequency_hz": FREQUENCY_HZ.copy(), "ssb_white": white_total,
            "ssb_flicker": flicker_total, "phase": phase, "sensitivity_s_per_c": sensitivity, "shares": shares,
            "cpu_s": cpu_period + cpu_isf + cpu_noise,
            "cpu_runs_s": {"ring_period": cpu_period, "ring_isf": cpu_isf, "ring_noise": cpu_noise},
            "linearity": float(linearity), "linearity_phases": (float(phases[0]), float(phases[1])),
            "settle_spread_s": float(spread), "charge_c": CHARGE,
            "sensitivity_rms_s_per_c": rms, "sensitivity_mean_s_per_c": mean, "gamma_dc_to_rms": mean / rms,
            "white_flatness": float(flatness[counts].max()),
            "ssb_1mhz_white_dbc": 10 * math.log10(white_total[at]),
            "ssb_1mhz_flicker_dbc": 10 * math.log10(flicker_total[at]),
            "ssb_1mhz_dbc": 10 * math.log10(total),
            "corner_hz": corner_frequency(FREQUENCY_HZ, white_total, flicker_total),
            "bias_in_v": inputs, "bias_out_v": outputs, "period_s": float(period)}
