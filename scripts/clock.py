import itertools
import math
import re

import numpy as np

LOCK_COLUMNS = ("time", "v(ref)", "v(xpll.fb)", "v(clkp)", "v(xpll.vctrl)", "i(vsup)")

# a spur below this is the numerical floor of the edge times, not a measurement
SPUR_FLOOR_DBC = -240.0


class InputError(Exception):
    pass


def read_table(path, columns=LOCK_COLUMNS, chunk=65536):
    try:
        handle = open(path)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    with handle:
        first = handle.readline()
        if not first.strip():
            raise InputError(f"{path} is empty or has no header line")
        header = [name.lower() for name in first.split()]
        if len(set(header)) != len(header):
            raise InputError(f"{path} header repeats a column: {first.strip()}")
        missing = [name for name in columns if name not in header]
        if missing:
            raise InputError(f"{path} header lacks {', '.join(missing)}: {first.strip()}")
        keep = [header.index(name) for name in columns]

        # parse in blocks of lines, so a long transient needs neither a row loop nor a copy as text
        blocks = []
        number = 2
        while True:
            lines = list(itertools.islice(handle, chunk))
            if not lines:
                break
            tokens = " ".join(lines).split()
            try:
                if len(tokens) != len(header) * len(lines):
                    raise ValueError
                block = np.array(tokens, dtype=float).reshape(len(lines), len(header))
                if not np.all(np.isfinite(block)):
                    raise ValueError
            except ValueError:
                block = parse_lines(path, lines, number, len(header))
            blocks.append(block[:, keep])
            number += len(lines)

    data = np.concatenate(blocks) if blocks else np.empty((0, len(columns)))
    if len(data) < 2:
        raise InputError(f"{path} holds {len(data)} data rows")
    table = {name: data[:, n] for n, name in enumerate(columns)}
    steps = np.diff(table["time"])
    if np.any(steps < 0):
        raise InputError(f"{path} time goes backwards after data row {int(np.argmax(steps < 0)) + 1}")
    return table


def parse_lines(path, lines, first, width):
    rows = []
    for number, line in enumerate(lines, start=first):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise InputError(f"{path} line {number} has {len(fields)} fields, the header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path} line {number} is not numeric: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} line {number} holds a value that is not finite: {line.strip()[:80]}")
        rows.append(values)
    return np.array(rows).reshape(len(rows), width)


def read_cpu_seconds(path):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    # an aborted transient can still leave a data file and exit 0
    for message in ("simulation(s) aborted", "simulation interrupted"):
        if message in text:
            raise InputError(f"{path} reports '{message}'")

    found = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise InputError(f"{path} has no 'Total analysis time (seconds)' line (rusage in the deck's control section)")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise InputError(f"{path} has an unreadable analysis time: {found[-1]}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise InputError(f"{path} has an unreadable analysis time: {found[-1]}")
    return seconds


def rising_edges(time, signal, threshold):
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edge_counts(edges, boundaries):
    positions = np.searchsorted(edges, boundaries, side="left")
    return np.diff(positions)


def nearest_offsets(edges, targets):
    if len(edges) == 0:
        raise InputError("no edges to pair with")
    index = np.searchsorted(edges, targets)
    before = edges[np.clip(index - 1, 0, len(edges) - 1)] - targets
    after = edges[np.clip(index, 0, len(edges) - 1)] - targets
    return np.where(np.abs(before) <= np.abs(after), before, after)


def phase_drift(errors, span=8):
    return float(np.mean(errors[-span:]) - np.mean(errors[:span]))


def sideband_dbc(edges, start, stop, frequency):
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < 4:
        raise InputError(f"{len(inside)} output edges in the window, too few for a spur")
    index = np.arange(len(inside))
    offset = inside - inside[0]
    slope, intercept = np.polyfit(index, offset, 1)
    phase = 2 * math.pi / slope * (offset - (intercept + slope * index))
    component = 2 / len(inside) * np.sum(phase * np.exp(-2j * math.pi * frequency * (inside - start)))
    beta = abs(component)
    if beta == 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(beta / 2), SPUR_FLOOR_DBC)


def segment(time, values, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([ends[0]], values[inside], [ends[1]])),
    )


def mean_value(time, values, start, stop):
    t, v = segment(time, values, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, v = segment(time, values, start, stop)
    return float(np.max(v) - np.min(v))


def count_boundaries(boundaries, edges):
    """Period boundaries moved to midway between output edges, so ripple can't carry an edge across one."""
    if len(edges) < 2:
        return boundaries
    period = float(np.median(np.diff(edges)))
    phase = np.angle(np.mean(np.exp(2j * math.pi * (edges - boundaries[0]) / period)))
    shift = (phase / (2 * math.pi) + 0.5) * period
    return boundaries + shift - period * np.round(shift / period)


def steady_frequency(time, signal, threshold, start):
    """Frequency from the rising edges after start, over whole periods, and the span that they cover."""
    edges = rising_edges(time, signal, threshold)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise InputError(f"{len(edges)} rising edges after {start * 1e9:.3f} ns, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0]), (float(edges[0]), float(edges[-1]))
