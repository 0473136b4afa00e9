import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import clock  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "duty"

# mismatch: every device gets a threshold offset, Gaussian with 20 mV for one fin, falling as one over the
# root of its fin count. ASAP7 has no mismatch models, so the sample is drawn here, one seed a sample
SIGMA_ONE_FIN_V = 0.020
SEEDS = tuple(range(1, 26))

RING_VOLTS = 0.40
TARGET_HZ = 3.5e9
SEARCH_STOP = 1.4e-9
SEARCH_FROM = 0.4e-9
SETTLED_STOP = 12e-9
SETTLED_FROM = 9e-9
SAMPLE_STOP = 1.7e-9
SAMPLE_FROM = 0.5e-9
MIN_PERIODS = 3
BIAS_STEP = 5e-3
PERIOD_SPREAD = 1.1

COLUMNS = ("time", "v(clkp)", "v(clkn)", "v(ring_out)", "v(xbuf.a)", "v(xbuf.o1)")
OUTPUTS = ("clkp", "clkn")


class BenchError(Exception):
    pass


# duty measurement
def duty_cycle(time, signal, threshold, start):
    """High time over whole periods from the first rising edge after start to the last, as a fraction.

    The waveform may start high or low; only the periods between rising edges count.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise BenchError("the waveform has no samples or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise BenchError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the waveform's time does not rise")

    rising = clock.rising_edges(time, signal, threshold)
    falling = clock.rising_edges(time, -signal, -threshold)
    rising = rising[rising >= start]
    if len(rising) < MIN_PERIODS + 1:
        raise BenchError(f"{len(rising)} rising edges after {start * 1e9:.2f} ns, {MIN_PERIODS + 1} needed")
    periods = np.diff(rising)
    if periods.max() > PERIOD_SPREAD * periods.min():
        raise BenchError(f"periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, not one clock")
    high = 0.0
    for first, last in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < last)]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} falling edges between rising edges at {first * 1e9:.4f} and "
                             f"{last * 1e9:.4f} ns")
        high += inside[0] - first
    return float(high / (rising[-1] - rising[0]))


def extremes(samples):
    """Least and greatest duty over true and complement of every sample, with the sample and output of each."""
    if not samples:
        raise BenchError("no samples to judge")
    values = [(duty, seed, name) for seed, pair in samples.items() for name, duty in pair.items()]
    return min(values), max(values)


# netlist and header of one sample
def offset_netlist(text, sigma=SIGMA_ONE_FIN_V):
    """Every device line of the cells with an instance threshold offset drawn by ngspice from the run's seed.

    agauss is drawn once for each instance of a subcircuit, so every device of every instance has its own.
    """
    lines = []
    count = 0
    for line in text.splitlines():
        if re.match(r"^[nN]\S*\s", line) and not line.lstrip().startswith("*"):
            found = re.search(r"\bnfin=(\d+)", line)
            if not found or int(found.group(1)) < 1:
                raise BenchError(f"device line without a fin count: {line.strip()}")
            spread = sigma / math.sqrt(int(found.group(1)))
            line = f"{line} delvtrand={{agauss(0, {spread:.6g}, 1)}}"
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError("the cells hold no device lines")
    return "\n".join(lines) + "\n", count


def seeded_header(text, seed):
    """The corner's header with its random seed replaced; ngspice keeps the first seed that it reads."""
    changed, number = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if number != 1:
        raise BenchError(f"the corner header sets the seed {number} times, once expected")
    return changed


# runs
def simulate(folder, name, deck, header, netlist, parameters, data):
    try:
        _, seconds = characterise.simulate(folder, name, deck, parameters, [data], DECKS, header, netlist,
                                           "duty bench")
        table = clock.read_table(folder / data, COLUMNS)
    except (characterise.CharacterisationError, clock.InputError) as error:
        raise BenchError(str(error)) from None
    (folder / data).rename(folder / f"{name}.dat")
    return table, seconds


def ring_run(folder, name, header, netlist, band, stop, astart=None):
    parameters = {"band": band, "vring": RING_VOLTS, "tstop": stop}
    if astart is not None:
        parameters["astart"] = astart
    table, seconds = simulate(folder, name, "ring.sp", header, netlist, parameters, "duty.dat")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {table['time'][-1] * 1e9:.3f} ns")
    return table, seconds


def output_edges(table, vdd, start, name):
    """Rising edges of clkp from start, enough for whole periods."""
    edges = clock.rising_edges(table["time"], table["v(clkp)"], vdd / 2)
    edges = edges[edges >= start]
    if len(edges) < MIN_PERIODS + 1:
        raise BenchError(f"{name}: {len(edges)} output edges after {start * 1e9:g} ns")
    return edges


def short_figures(table, vdd, name):
    """Duty of both outputs and the slicer's bias pull, the mean of o1 minus a, over whole output periods."""
    edges = output_edges(table, vdd, SAMPLE_FROM, name)
    pull = clock.mean_value(table["time"], table["v(xbuf.o1)"] - table["v(xbuf.a)"], edges[0], edges[-1])
    return {one: duty_cycle(table["time"], table[f"v({one})"], vdd / 2, SAMPLE_FROM) for one in OUTPUTS}, pull


def settled_duty(duty, pull, gain, slopes):
    """Duty where the slicer's self-bias would settle: its input moves by pull / gain, each duty by its slope."""
    shift = pull / gain
    return {name: duty[name] + slopes[name] * shift for name in OUTPUTS}, shift


def choose_band(folder, header, netlist, vdd):
    """The band whose output lies nearest the target at the ring supply, by bisection: frequency falls with band."""
    cpu = 0.0
    measured = {}

    def frequency(band):
        nonlocal cpu
        if band not in measured:
            table, seconds = ring_run(folder, f"search_b{band}", header, netlist, band, SEARCH_STOP)
            cpu += seconds
            measured[band] = clock.steady_frequency(table["time"], table["v(clkp)"], vdd / 2, SEARCH_FROM)[0]
        return measured[band]

    low, high = 0, 7
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= TARGET_HZ:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda one: abs(math.log(frequency(one) / TARGET_HZ)))
    return band, measured, cpu


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"duty_bench: the environment lacks {error}", file=sys.stderr)
        return 1

    try:
        header = header_path.read_text()
        vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE).group(1))
        offsets, devices = offset_netlist(netlist_path.read_text())
        offset_path = folder / "cells_offset.spice"
        offset_path.write_text(offsets)
        cpu = {}

        # band and the settled slicer without mismatch
        band, searched, cpu["search"] = choose_band(folder, header_path, netlist_path, vdd)
        settled, seconds = ring_run(folder, "settled", header_path, netlist_path, band, SETTLED_STOP)
        cpu["settled"] = seconds
        time = settled["time"]
        edges = output_edges(settled, vdd, SETTLED_FROM, "settled")
        coupling = clock.mean_value(time, settled["v(xbuf.a)"] - settled["v(ring_out)"], edges[0], edges[-1])
        nominal = {name: duty_cycle(time, settled[f"v({name})"], vdd / 2, SETTLED_FROM) for name in OUTPUTS}

        # short runs start with the coupling capacitor at its settled voltage without mismatch. a sample's
        # offsets move the self-bias, which takes several ns to follow, so each short run's duty is moved to
        # where the bias would settle, with the bias loop's gain and the duty's slopes from two nominal runs
        # whose starts differ by BIAS_STEP
        cpu["samples"] = 0.0
        calibration = []
        for number, begin in enumerate((coupling, coupling + BIAS_STEP)):
            table, seconds = ring_run(folder, f"start_{number}", header_path, netlist_path, band, SAMPLE_STOP, begin)
            cpu["samples"] += seconds
            calibration.append(short_figures(table, vdd, f"start_{number}"))
        (duty_0, pull_0), (duty_1, pull_1) = calibration
        gain = -(pull_1 - pull_0) / BIAS_STEP
        if not gain > 0:
            raise BenchError(f"the slicer's bias does not pull back (gain {gain:.3g})")
        slopes = {name: (duty_1[name] - duty_0[name]) / BIAS_STEP for name in OUTPUTS}
        start, start_shift = settled_duty(duty_0, pull_0, gain, slopes)

        samples = {}
        shifts = {}
        for seed in SEEDS:
            sample_header = folder / f"header_{seed}.spice"
            sample_header.write_text(seeded_header(header, seed))
            table, seconds = ring_run(folder, f"sample_{seed}", sample_header, offset_path, band, SAMPLE_STOP,
                                      coupling)
            cpu["samples"] += seconds
            samples[seed], shifts[seed] = settled_duty(*short_figures(table, vdd, f"sample_{seed}"), gain, slopes)
            (folder / f"sample_{seed}.dat").unlink()
    except (BenchError, clock.InputError, OSError, AttributeError, ValueError) as error:
        print(f"duty_bench: {corner}: {error}", file=sys.stderr)
        return 1

    for one, hertz in sorted(searched.items()):
        print(f"search_b{one}_ghz = {hertz / 1e9:.4f}")
    print(f"band = {band}")
    print(f"ring_volts = {RING_VOLTS:.2f}")
    print(f"devices = {devices}")
    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN_V * 1e3:g}")
    print(f"coupling_v = {coupling:.4f}")
    print(f"bias_gain = {gain:.4f}")
    for name in OUTPUTS:
        print(f"settled_{name}_pct = {nominal[name] * 100:.3f}")
        print(f"start_{name}_pct = {start[name] * 100:.3f}")
        print(f"slope_{name}_pct_per_mv = {slopes[name] * 100 / 1e3:.4f}")
    print(f"start_shift_mv = {start_shift * 1e3:.3f}")
    for seed, pair in samples.items():
        print(f"sample_{seed}: clkp {pair['clkp'] * 100:.3f} %, clkn {pair['clkn'] * 100:.3f} %, "
              f"bias shift {shifts[seed] * 1e3:.2f} mV")
    (least, least_seed, least_name), (most, most_seed, most_name) = extremes(samples)
    print(f"duty_min_pct = {least * 100:.3f}")
    print(f"duty_min_sample = {least_seed}")
    print(f"duty_min_output = {least_name}")
    print(f"duty_max_pct = {most * 100:.3f}")
    print(f"duty_max_sample = {most_seed}")
    print(f"duty_max_output = {most_name}")
    print(f"samples = {len(samples)}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
