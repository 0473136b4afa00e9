import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import model_bench  # noqa: E402
from codes import loop  # noqa: E402
from duty_bench import BenchError, seeded_header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "pump_mismatch"

# mismatch as in the duty bench: a threshold offset of 20 mV for one fin, over the root of the fin count, on
# every device of the blocks in the pump's current and calibration path, and of the phase detector, whose
# skew between its up and down pulses enters the static error
SIGMA_ONE_FIN_V = 0.020
SEEDS = tuple(range(1, 26))
CELLS = ("pfd", "cp", "cp_amp", "iref")

CODES = 8
LEVELS = (0.30, 0.40, 0.50)
MIDDLE = 1
CODE_NOMINAL = 4
REFERENCE_PERIOD = 1 / 375e6

# states of the sample deck's sweep, in order
CURRENT_STATES = 2 * len(LEVELS) * CODES
LEAK_STATES = len(LEVELS)
CAL_STATES = 3 * CODES
STATES = CURRENT_STATES + LEAK_STATES + CAL_STATES

# the loop rows need the ring's curves and the regulator; the pump's currents and holds come from each sample
LOOP_BLOCKS = ("ldo", "ring")


# netlist and header of one sample
def subcircuits(text):
    """Each subcircuit's name and the names of the subcircuits that it instantiates."""
    children = {}
    inside = None
    for line in text.splitlines():
        opening = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            inside = opening.group(1)
            children.setdefault(inside, set())
        elif re.match(r"^\.ends\b", line, re.IGNORECASE):
            inside = None
        elif inside and re.match(r"^[xX]\S*\s", line):
            fields = [field for field in line.split("$")[0].split() if "=" not in field]
            children[inside].add(fields[-1])
    return children


def offset_netlist(text, cells=CELLS, sigma=SIGMA_ONE_FIN_V):
    """The cells netlist with a threshold offset on every device line inside the named subcircuits and the
    subcircuits that they instantiate."""
    children = subcircuits(text)
    owner = {cell: cell for cell in cells if cell in children}
    for cell in cells:
        queue = list(children.get(cell, ()))
        while queue:
            name = queue.pop()
            if name in owner or name not in children:
                continue
            owner[name] = cell
            queue.extend(children[name])
    counts = {cell: 0 for cell in cells}
    lines = []
    inside = None
    for line in text.splitlines():
        opening = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            inside = owner.get(opening.group(1))
        elif re.match(r"^\.ends\b", line, re.IGNORECASE):
            inside = None
        elif inside and re.match(r"^[nNmM]\S*\s", line):
            found = re.search(r"\bnfin=(\d+)", line)
            if not found or int(found.group(1)) < 1:
                raise BenchError(f"device line without a fin count: {line.strip()}")
            spread = sigma / math.sqrt(int(found.group(1)))
            line = f"{line} delvtrand={{agauss(0, {spread:.6g}, 1)}}"
            counts[inside] += 1
        lines.append(line)
    missing = [cell for cell, count in counts.items() if count == 0]
    if missing:
        raise BenchError(f"the cells netlist holds no devices of {', '.join(missing)}")
    return "\n".join(lines) + "\n", sum(counts.values())


# one sample
def read_sample(path):
    """Currents, idle leak and calibration voltages from the sweep table of the sample deck.

    Currents are positive into the filter for up and out of it for down; the leak is positive into the filter.
    """
    try:
        state, pump, volts = characterise.read_columns(path, 3)
    except characterise.CharacterisationError as error:
        raise BenchError(str(error)) from None
    if len(state) != STATES or np.any(np.abs(state - np.arange(STATES)) > 1e-6):
        raise BenchError(f"{path} holds {len(state)} states, {STATES} expected in order")

    up = np.zeros((CODES, len(LEVELS)))
    down = np.zeros((CODES, len(LEVELS)))
    for code in range(CODES):
        first = 2 * len(LEVELS) * code
        up[code] = pump[first:first + len(LEVELS)]
        down[code] = -pump[first + len(LEVELS):first + 2 * len(LEVELS)]
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError(f"{path}: a pump current is zero or of the wrong sign")
    leak = pump[CURRENT_STATES:CURRENT_STATES + LEAK_STATES]
    cal = volts[CURRENT_STATES + LEAK_STATES:].reshape(CODES, 3)
    return {"levels": LEVELS, "up": up, "down": down, "leak": np.array(leak), "cal": cal}


def run_sample(folder, name, header, netlist, lines_after=()):
    data = f"{name}.dat"
    try:
        _, seconds = characterise.simulate(folder, name, "sample.sp", None, ["sample.dat"], DECKS, header, netlist,
                                           "pump mismatch bench", lines_after)
    except characterise.CharacterisationError as error:
        raise BenchError(str(error)) from None
    (folder / "sample.dat").rename(folder / data)
    return read_sample(folder / data), seconds


def run_sample_retried(folder, name, header, netlist):
    """One sample's figures, the CPU seconds of every try, and whether its sweep had to be run again.

    A sweep that stops at a code change is run once more with the Newton limit of every point at 500 in place of
    100. Both limits give the same currents within 1e-6 where both finish; the lower one finds most points
    sooner. Options that make ngspice's recovery at the code changes cheaper move some currents by up to 7e-4
    of themselves, more than the printed figures' last digit, so the sweep keeps ngspice's own."""
    attempts = ([], [".options itl2=500"])
    errors = []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for number, lines in enumerate(attempts):
        try:
            figures, _ = run_sample(folder, name, header, netlist, lines)
        except BenchError as error:
            errors.append(f"{' '.join(lines) or 'the deck as it is'}: {error}")
            continue
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        return figures, seconds, number > 0
    raise BenchError("; ".join(errors))


def pfd_skew(folder, name, header, netlist):
    """The phase detector's up pulse less its down pulse for aligned inputs, and the CPU seconds."""
    try:
        text, seconds = characterise.simulate(folder, name, "pfd_skew.sp", None, (), characterise.DECKS, header,
                                              netlist, "pump mismatch bench")
        up = characterise.logged(text, "up_width")
        down = characterise.logged(text, "dn_width")
    except characterise.CharacterisationError as error:
        raise BenchError(str(error)) from None
    if up <= 0 or down <= 0:
        raise BenchError(f"{name}: the phase detector's pulses last {up * 1e12:.3g} and {down * 1e12:.3g} ps")
    return up - down, seconds


def draw_samples(folder, seeds=SEEDS, header=None, netlist=None):
    """Figures of every seed's sample at the corner of the run, the CPU seconds of the pump's sweeps and of the
    phase detector's runs, and the seeds whose sweep was run again. Each seed's header draws the offsets of
    both runs, in the cells' order of each deck."""
    folder = Path(folder)
    header = Path(header or os.environ["SIGNOFF_HEADER"])
    netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
    offsets, _ = offset_netlist(netlist.read_text())
    offset_path = folder / "cells_offset.spice"
    offset_path.write_text(offsets)
    samples = {}
    seconds = {"samples": 0.0, "pfd": 0.0}
    retried = []
    for seed in seeds:
        sample_header = folder / f"header_{seed}.spice"
        sample_header.write_text(seeded_header(header.read_text(), seed))
        samples[seed], cpu, again = run_sample_retried(folder, f"sample_{seed}", sample_header, offset_path)
        seconds["samples"] += cpu
        if again:
            retried.append(seed)
        samples[seed]["skew"], cpu = pfd_skew(folder, f"pfd_skew_{seed}", sample_header, offset_path)
        seconds["pfd"] += cpu
    return samples, seconds, retried


def write_samples(path, samples):
    """One line a seed: up and down amps of each code at 0.40 V, the idle, up and down vctrl of each code, then
    the phase detector's up pulse less its down pulse in seconds."""
    head = ["seed"] + [f"{kind}{code}" for code in range(CODES) for kind in ("up", "down")]
    head += [f"cal_{kind}{code}" for code in range(CODES) for kind in ("idle", "up", "down")]
    head += ["pfd_skew"]
    lines = ["# " + " ".join(head)]
    for seed, sample in samples.items():
        values = [value for code in range(CODES)
                  for value in (sample["up"][code, MIDDLE], sample["down"][code, MIDDLE])]
        values += list(sample["cal"].reshape(-1))
        values.append(sample["skew"])
        lines.append(" ".join([str(seed)] + [f"{value:.6e}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


# figures
def updown_pct(sample):
    """Largest |Iup - Idn| over their mean, every code and level, in %."""
    up, down = sample["up"], sample["down"]
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def static_error(sample, both_on, aligned):
    """Worst static phase error over codes and levels: mismatch times the time both currents are on, the leak
    over a reference period, and the aligned cycle's charge as time (one bound a level)."""
    up, down = sample["up"], sample["down"]
    if both_on <= 0:
        raise BenchError(f"both currents on for {both_on * 1e12:.3g} ps")
    weaker = np.minimum(up, down)
    error = (np.abs(up - down) / weaker * both_on + np.abs(sample["leak"])[np.newaxis, :] * REFERENCE_PERIOD / weaker
             + np.abs(np.asarray(aligned))[np.newaxis, :])
    return float(np.max(error))


def sample_aligned(aligned, skew, nominal_skew):
    """The aligned cycle's charge as time at each level for one sample: the nominal's, which holds the phase
    detector's own skew and the switches' charge, moved by the sample's skew less the nominal's. A wider up
    pulse adds charge as a positive aligned charge does, and the loop offsets its phase by that time."""
    return [value + skew - nominal_skew for value in aligned]


def current_spread_pct(sample, nominal):
    """Larger distance of the up or down current at code 4 and 0.40 V from the nominal, in %."""
    reference = (nominal["up"][CODE_NOMINAL, MIDDLE] + nominal["down"][CODE_NOMINAL, MIDDLE]) / 2
    return float(max(abs(sample[kind][CODE_NOMINAL, MIDDLE] / reference - 1) for kind in ("up", "down")) * 100)


def code_sigma_pct(samples, kind="weaker"):
    """Standard deviation over the samples of the code-4 current at 0.40 V, as a share of its mean, in %: the up or
    the down current, or the weaker of the two, which sets the loop's gain in lock."""
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} samples give no spread")
    try:
        up = np.array([sample["up"][CODE_NOMINAL, MIDDLE] for sample in samples.values()], dtype=float)
        down = np.array([sample["down"][CODE_NOMINAL, MIDDLE] for sample in samples.values()], dtype=float)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"a sample lacks its code-4 currents: {error}") from None
    currents = {"up": up, "down": down, "weaker": np.minimum(up, down)}[kind]
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError("a code-4 current is not a positive number")
    return float(np.std(currents, ddof=1) / np.mean(currents) * 100)


def worst(values):
    """Largest value of a mapping from seed to value, with its seed."""
    if not values:
        raise BenchError("no samples to judge")
    seed = max(values, key=lambda key: values[key])
    return values[seed], seed


def pulse_figures(text):
    """Time both currents are on (the larger over the levels) and the aligned cycle's charge at each level."""
    try:
        both = [characterise.logged(text, f"both_on_{level:.2f}") for level in LEVELS]
        charge = [characterise.logged(text, f"aligned_charge_{level:.2f}") for level in LEVELS]
    except characterise.CharacterisationError as error:
        raise BenchError(str(error)) from None
    if min(both) <= 0:
        raise BenchError("the reset pulse has no width")
    return max(both), charge


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"pump_mismatch: the environment lacks {error}", file=sys.stderr)
        return 1

    try:
        cpu = {}
        text, cpu["pulse"] = characterise.simulate(folder, "pulse", "pulse.sp", None, (), DECKS, header, netlist,
                                                   "pump mismatch bench")
        both_on, charge = pulse_figures(text)
        nominal, cpu["nominal"], _ = run_sample_retried(folder, "nominal", header, netlist)
        nominal["skew"], cpu["pfd_nominal"] = pfd_skew(folder, "pfd_skew_nominal", header, netlist)

        # the aligned charge comes mostly from the switches and does not scale with the code, so as time at the
        # lowest code's current it bounds every code
        lowest = (nominal["up"][0] + nominal["down"][0]) / 2
        aligned = [value / current for value, current in zip(charge, lowest)]

        samples, seconds, retried = draw_samples(folder, SEEDS, header, netlist)
        cpu.update(seconds)
        write_samples(folder / "pump_samples.txt", samples)

        # the loop rows of every sample, each with the code that the logic's rule picks from its own counts
        params, _, cpu_model = characterise.characterise(folder, LOOP_BLOCKS)
        cpu["model"] = sum(cpu_model.values())
        path = folder / "model_params.txt"
        keys = [key for key in characterise.PARAM_ORDER if key in params]
        characterise.write_params(path, params, f"pump mismatch bench at {corner}, {params['temp_c']:g} C, schematic, "
                                  f"ring and regulator only", keys)
        params = loop.read_params(path)
        sampled, failed = model_bench.sample_rows(params, samples)
        sigma = {kind: code_sigma_pct(samples, kind) for kind in ("weaker", "up", "down")}
    except (BenchError, model_bench.BenchError, characterise.CharacterisationError, loop.ParameterError, OSError,
            ValueError) as error:
        print(f"pump_mismatch: {corner}: {error}", file=sys.stderr)
        return 1

    spread = {seed: current_spread_pct(sample, nominal) for seed, sample in samples.items()}
    updown = {seed: updown_pct(sample) for seed, sample in samples.items()}
    static = {seed: static_error(sample, both_on, sample_aligned(aligned, sample["skew"], nominal["skew"])) * 1e12
              for seed, sample in samples.items()}
    skew = {seed: abs(sample["skew"] - nominal["skew"]) * 1e12 for seed, sample in samples.items()}

    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN_V * 1e3:g}")
    print(f"both_on_ps = {both_on * 1e12:.3f}")
    for level, value in zip(LEVELS, aligned):
        print(f"aligned_{level * 100:.0f}_ps = {value * 1e12:.3f}")
    for code in range(CODES):
        print(f"nominal_up_{code}_ua = {nominal['up'][code, MIDDLE] * 1e6:.4f}")
        print(f"nominal_down_{code}_ua = {nominal['down'][code, MIDDLE] * 1e6:.4f}")
    print(f"nominal_updown_pct = {updown_pct(nominal):.3f}")
    print(f"nominal_static_error_ps = {static_error(nominal, both_on, aligned) * 1e12:.3f}")
    print(f"nominal_pfd_skew_ps = {nominal['skew'] * 1e12:.3f}")
    for seed, sample in samples.items():
        print(f"sample_{seed}: code 4 up {sample['up'][CODE_NOMINAL, MIDDLE] * 1e6:.3f} uA, "
              f"down {sample['down'][CODE_NOMINAL, MIDDLE] * 1e6:.3f} uA, spread {spread[seed]:.2f} %, "
              f"up/down {updown[seed]:.2f} %, phase detector skew "
              f"{(sample['skew'] - nominal['skew']) * 1e12:+.2f} ps, static error {static[seed]:.2f} ps, "
              f"leak {np.max(np.abs(sample['leak'])) * 1e9:.3f} nA")
    print(f"code4_sigma_pct = {sigma['weaker']:.3f}")
    print(f"code4_up_sigma_pct = {sigma['up']:.3f}")
    print(f"code4_down_sigma_pct = {sigma['down']:.3f}")
    value, seed = worst(spread)
    print(f"current_spread_pct = {value:.3f}")
    print(f"current_spread_seed = {seed}")
    value, seed = worst(updown)
    print(f"updown_max_pct = {value:.3f}")
    print(f"updown_max_seed = {seed}")
    value, seed = worst(skew)
    print(f"pfd_skew_max_ps = {value:.3f}")
    print(f"pfd_skew_max_seed = {seed}")
    value, seed = worst(static)
    print(f"static_error_max_ps = {value:.3f}")
    print(f"static_error_max_seed = {seed}")
    print(f"samples = {len(samples)}")
    print(f"samples_run_again = {len(retried)}")
    model_bench.print_samples(sampled, failed)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
