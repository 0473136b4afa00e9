import math
from types import SimpleNamespace

import numpy as np

RAMP = 20e-12
DELAY = 40e-12
LOG = "Total analysis time (seconds) = 12.5\nTotal elapsed time (seconds) = 13.1\n"


def clock_wave(rises, falls, vdd):
    events = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    times, values = [0.0], [0.0]
    for t, level in events:
        times += [t - RAMP / 2, t + RAMP / 2]
        values += [vdd * (1 - level), vdd * level]
    levels = [level for _, level in events]
    if levels[0::2] != [1.0] * len(levels[0::2]) or levels[1::2] != [0.0] * len(levels[1::2]):
        raise ValueError("clock edges do not alternate")
    if np.any(np.diff(times) <= 0):
        raise ValueError("clock edges overlap")
    return np.array(times), np.array(values)


def edit_edges(rises, falls, position, divide, out_period, drop=(), extra=()):
    """Drop output edge divide*j + slot for each (j, slot) in drop, and add a short glitch after each in extra."""
    removed = [position[divide * j + slot] for j, slot in drop]
    keep_rises = np.delete(rises, removed)
    keep_falls = np.delete(falls, [n - 1 for n in removed])
    glitches = [rises[position[divide * j + slot]] for j, slot in extra]
    keep_rises = np.concatenate((keep_rises, [t + 0.6 * out_period for t in glitches]))
    keep_falls = np.concatenate((keep_falls, [t + 0.8 * out_period for t in glitches]))
    return keep_rises, keep_falls


def write_run(
    folder,
    *,
    cycles=40,
    fref=400e6,
    divide=8,
    vdd=0.7,
    phase_error=0.0,
    fb_offsets=None,
    beta=0.0,
    modulation=1.0,
    drop=(),
    extra=(),
    current=lambda t: np.full_like(t, -5e-3),
    vctrl=lambda t: np.full_like(t, 0.4),
    fb_stuck=False,
    clkp_stuck=False,
    names=None,
    log=LOG,
    seed=1,
):
    period = 1 / fref
    out_period = period / divide
    ref = 1e-9 + period * np.arange(cycles + 1)
    end = ref[-1] + 0.52 * period

    # output edges: edge divide*j drives the divider for reference edge j
    first = -int((ref[0] - 0.1e-9) / out_period)
    last = int((end - ref[0]) / out_period) - 1
    index = np.arange(first, last + 1)
    nominal = ref[0] + phase_error - DELAY + index * out_period
    f0 = 1 / out_period
    displacement = beta / (2 * math.pi * f0) * np.sin(2 * math.pi * modulation * fref * nominal)
    rises = nominal + displacement
    falls = rises + out_period / 2

    position = {k: n for n, k in enumerate(index)}
    fb = np.array([rises[position[divide * j]] + DELAY for j in range(cycles + 1) if divide * j in position])
    if fb_offsets is not None:
        fb = fb + np.asarray(fb_offsets)[: len(fb)]

    keep_rises, keep_falls = edit_edges(rises, falls, position, divide, out_period, drop, extra)

    waves = {
        "v(ref)": clock_wave(ref, ref + period / 2, vdd),
        "v(xpll.fb)": clock_wave(fb, fb + period / 2, vdd),
        "v(clkp)": clock_wave(keep_rises, keep_falls, vdd),
    }

    generator = np.random.default_rng(seed)
    fill = np.cumsum(generator.uniform(8e-12, 60e-12, int(end / 8e-12)))
    grid = np.concatenate([fill[fill < end], [0.0, end]] + [times for times, _ in waves.values()])
    time = np.unique(grid[(grid >= 0) & (grid <= end)])

    columns = {"time": time}
    for name, (times, values) in waves.items():
        columns[name] = np.interp(time, times, values)
    if fb_stuck:
        columns["v(xpll.fb)"] = np.zeros_like(time)
    if clkp_stuck:
        columns["v(clkp)"] = np.full_like(time, vdd)
    columns["v(xpll.vctrl)"] = vctrl(time)
    columns["i(vsup)"] = current(time)

    names = names or list(columns)
    data = np.column_stack(list(columns.values()))
    with open(folder / "lock.dat", "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        row = " " + " ".join(["% .12e"] * len(names)) + " \n"
        handle.write("".join(row % tuple(values) for values in data.tolist()))
    if log is not None:
        (folder / "run.log").write_text(log)

    window = ref[-33:]
    return SimpleNamespace(ref=ref, fb=fb, end=end, start=window[0], stop=window[-1], period=period)
