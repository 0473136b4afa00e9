import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

BANDS = 8
TRIMS = 8
RING_VOLTS = (0.30, 0.34, 0.40, 0.46, 0.50)
CURRENT_BAND = 3

# ring run: the buffer's input starts at its bias, the ring gets a short dwell after each step of its
# supply, and each window holds two or more periods. From the third point up the windows are those of band 7
# and shrink with a band's period, which grows linearly with the band code, in the ratio
# (RING_OFFSET + band) / (RING_OFFSET + 7); the two lowest points keep band 7's windows in every band
RING_SETTLE = 2e-9
RING_FIRST = 3e-9
RING_DWELL = 0.5e-9
RING_WINDOW = 1.5e-9
RING_RAMP = 100e-12
RING_OFFSET = 5

# a window in which the ring swings but shows no whole period is run again, lengthened this many times each
# time; the slow corner at -40 C needs it at the two lowest points
RING_LONGER = 4
RING_RERUNS = 2

LDO_START = 8e-9
LDO_WINDOW = 25e-9
LDO_TONES_MHZ = (40, 120, 200, 280, 440, 600, 760, 1000)
LDO_GRID = 1e-12
LDO_VOLTS = (0.30, 0.40, 0.50)
LDO_NOMINAL = 1
POLE_LIMIT = 4.0

EDGE_CLOCK = 1e9


class CharacterisationError(Exception):
    pass


ERROR_PATTERN = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                           r"simulation interrupted|Undefined parameter|Unable to open|no convergence|"
                           r"unable to find definition", re.IGNORECASE | re.MULTILINE)


def check_log(name, text, returncode):
    """ngspice can abort an analysis and still exit 0, so the log is searched as well."""
    found = ERROR_PATTERN.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise CharacterisationError(f"{name}: {line}")
    if returncode != 0:
        raise CharacterisationError(f"{name}: ngspice exit code {returncode}")


def simulate(folder, name, deck, parameters=None, outputs=(), decks=DECKS, header=None, netlist=None,
             bench="model bench", lines_after=()):
    """Run one deck of a bench with the corner's header and cells (those of the run unless given); return its log
    and CPU seconds."""
    wrapper = folder / f"{name}.sp"
    lines = [f"* {name} of the {bench}",
             f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
             f".include {decks / deck}"]
    lines += [f".param {key}={value:.12g}" for key, value in (parameters or {}).items()]
    lines += list(lines_after)
    wrapper.write_text("\n".join(lines + [".end", ""]))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", wrapper.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    check_log(name, text, done.returncode)
    for output in outputs:
        if not (folder / output).exists():
            raise CharacterisationError(f"{name}: no {output} was written (see {log})")
    return text, seconds


def read_columns(path, count):
    """wrdata table with a header line and `count` columns, time first."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    if len(header) != count or data.shape[1] != count or len(data) < 2:
        raise CharacterisationError(f"{path} holds {data.shape[1] if data.ndim == 2 else 0} columns and "
                                    f"{len(data)} rows, {count} columns expected")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise CharacterisationError(f"{path} holds a value that is not finite or a time that goes back")
    return [data[:, n] for n in range(count)]


def crossings(time, signal, threshold, rising=True):
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def logged(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise CharacterisationError(f"the log has no value for {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise CharacterisationError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"{name} is not finite")
    return value


# ring
def ring_windows(band, scales=(1, 1, 1, 1, 1)):
    """Start and stop of the measuring window at each ring supply point of one band, each lengthened by its
    scale."""
    stretch = (RING_OFFSET + band) / (RING_OFFSET + BANDS - 1)
    windows = [(RING_SETTLE, RING_SETTLE + RING_FIRST * scales[0])]
    for n in range(1, len(RING_VOLTS)):
        start = windows[-1][1] + RING_DWELL
        windows.append((start, start + RING_WINDOW * (stretch if n >= 2 else 1) * scales[n]))
    return windows


def ring_point(time, output, supply_current, start, stop, vdd):
    """Frequency at the output and mean ring current over whole periods in the window, and what the window
    showed: "runs", "stopped" where the output does not swing from rail to rail, or "short" where it swings but
    the window holds no whole period. Frequency and current are 0 unless the ring runs."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise CharacterisationError(f"no data between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    swing = output[inside]
    if swing.max() < 0.9 * vdd or swing.min() > 0.1 * vdd:
        return 0.0, 0.0, "stopped"
    edges = crossings(time, output, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        return 0.0, 0.0, "short"
    first, last = edges[0], edges[-1]
    frequency = (len(edges) - 1) / (last - first)
    span = (time > first) & (time < last)
    t = np.concatenate(([first], time[span], [last]))
    i = np.interp(t, time, supply_current)
    current = float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (last - first))
    return float(frequency), current, "runs"


def ring_points(path, band, scales, vdd):
    """Frequency, current and state at each supply point of one band's run."""
    time, output, current = read_columns(path, 3)
    windows = ring_windows(band, scales)
    if time[-1] < windows[-1][1] * (1 - 1e-6):
        raise CharacterisationError(f"ring band {band} ends at {time[-1] * 1e9:.2f} ns")
    return [ring_point(time, output, current, start, stop, vdd) for start, stop in windows]


def ring_run(folder, name, vdd, bands, scales=(1, 1, 1, 1, 1)):
    """Run the ring deck over a range of bands with the windows lengthened by scales; the points of each band and
    the CPU seconds."""
    parameters = {"settle": RING_SETTLE, "first": RING_FIRST, "dwell": RING_DWELL, "window": RING_WINDOW,
                  "tstep": RING_RAMP, "offset": RING_OFFSET, "first_band": bands[0], "last_band": bands[-1]}
    for n, volts in enumerate(RING_VOLTS):
        parameters[f"v{n}"] = volts
        parameters[f"k{n}"] = scales[n]
    outputs = [f"ring_b{band}.dat" for band in bands]
    _, seconds = simulate(folder, name, "ring.sp", parameters, outputs)
    return {band: ring_points(folder / f"ring_b{band}.dat", band, scales, vdd) for band in bands}, seconds


def ring_figures(folder, vdd):
    """Frequency at each band and supply point, the ring current of one band, and the bands run again with a
    longer window.

    A point where the ring stops is taken as 0 Hz, which the tuning curve leaves out, and is listed. A point
    where it swings but the window held no whole period is run again longer; one still without a period, or a
    stop above a supply where the band runs, ends the characterisation, because the logic's model would read
    0 Hz there."""
    folder = Path(folder)
    points, seconds = ring_run(folder, "ring", vdd, list(range(BANDS)))
    reruns = []
    for band in range(BANDS):
        scales = [1] * len(RING_VOLTS)
        for attempt in range(1, RING_RERUNS + 1):
            short = [n for n, (_, _, state) in enumerate(points[band]) if state == "short"]
            if not short:
                break
            scales = [scale * RING_LONGER if n in short else scale for n, scale in enumerate(scales)]
            kept = folder / f"ring_b{band}.dat"
            kept.replace(folder / f"ring_b{band}_first.dat")
            longer, cpu = ring_run(folder, f"ring_b{band}_longer{attempt}", vdd, [band], scales)
            seconds += cpu
            (folder / f"ring_b{band}.dat").replace(folder / f"ring_b{band}_longer{attempt}.dat")
            (folder / f"ring_b{band}_first.dat").replace(kept)
            for n in short:
                points[band][n] = longer[band][n]
            reruns.append((band, [RING_VOLTS[n] for n in short], max(scales)))

    figures = {f"ring_volts_{n}": volts for n, volts in enumerate(RING_VOLTS)}
    stopped = []
    for band in range(BANDS):
        running = False
        for n, (hertz, amps, state) in enumerate(points[band]):
            if state == "short":
                raise CharacterisationError(f"ring band {band} swings at {RING_VOLTS[n]:.2f} V but shows no whole "
                                            f"period in a window {RING_LONGER ** RING_RERUNS} times the first")
            if state == "stopped":
                if running:
                    raise CharacterisationError(f"ring band {band} stops at {RING_VOLTS[n]:.2f} V but runs at a "
                                                f"lower supply")
                stopped.append((band, RING_VOLTS[n]))
            running = running or state == "runs"
            figures[f"ring_hz_{band}_{n}"] = hertz
            # the source's current flows into the ring with a negative sign
            if band == CURRENT_BAND:
                figures[f"ring_amps_{n}"] = -amps
    return figures, seconds, {"reruns": reruns, "stopped": stopped}


# pump and taps
def pump_figures(folder):
    text, seconds = simulate(folder, "pump", "pump.sp")
    figures = {}
    mismatch = 0.0
    for trim in range(TRIMS):
        up = logged(text, f"pump_up_{trim}")
        down = logged(text, f"pump_down_{trim}")
        if up <= 0 or down <= 0:
            raise CharacterisationError(f"pump code {trim} gives {up:.3g} A up and {down:.3g} A down")
        figures[f"pump_amps_{trim}"] = up
        mismatch = max(mismatch, abs(up - down) / ((up + down) / 2))
    figures["pump_mismatch"] = mismatch
    figures["pump_offset_amps"] = float(np.mean([logged(text, f"pump_up_{trim}") - logged(text, f"pump_down_{trim}")
                                                 for trim in range(TRIMS)]) / 2)
    for tap in range(3):
        figures[f"tap_volts_{tap}"] = logged(text, f"tap_{tap}")
    figures["preset_ohm"] = (figures["tap_volts_1"] - logged(text, "tap_loaded")) / 10e-6
    if figures["preset_ohm"] <= 0:
        raise CharacterisationError(f"the middle tap rises under load ({figures['preset_ohm']:.3g} ohm)")
    figures["cal_ohm"] = (logged(text, "cal_tap") - logged(text, "cal_loaded")) / 10e-6
    if figures["cal_ohm"] <= 0:
        raise CharacterisationError(f"the calibration hold rises under load ({figures['cal_ohm']:.3g} ohm)")
    return figures, seconds


# regulator
def tone_response(time, inp, out, start, window, tones_hz, grid=LDO_GRID):
    """Complex gain from inp to out at each tone, Hann-windowed over a window that holds whole tone periods."""
    if time[0] > start or time[-1] < start + window * (1 - 1e-9):
        raise CharacterisationError(f"the data does not cover {start * 1e9:.2f} to {(start + window) * 1e9:.2f} ns")
    t = start + np.arange(int(round(window / grid))) * grid
    x = np.interp(t, time, inp)
    y = np.interp(t, time, out)
    weight = np.hanning(len(t))
    gains = []
    for f in tones_hz:
        carrier = np.exp(-2j * np.pi * f * t)
        drive = np.sum(weight * (x - x.mean()) * carrier)
        if abs(drive) == 0:
            raise CharacterisationError(f"no drive at {f / 1e6:.0f} MHz")
        gains.append(np.sum(weight * (y - y.mean()) * carrier) / drive)
    return np.array(gains)


def pole_model(frequency, gain, poles):
    response = np.full(len(frequency), gain, dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * frequency / pole)
    return response


def fit_poles(frequency, response, count):
    """Gain and `count` real poles fitted to a complex response in log magnitude and phase."""
    start = np.log(np.abs(response[0]))
    guess = [start] + list(np.log(np.geomspace(1, 10, count) * bandwidth_from_tones(frequency, response)))
    measured = np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))

    def residual(x):
        model = pole_model(frequency, math.exp(x[0]), np.exp(x[1:]))
        difference = np.log(np.abs(model)) + 1j * np.unwrap(np.angle(model)) - measured
        return np.concatenate((difference.real, difference.imag))

    fitted = least_squares(residual, guess, bounds=([-2] + [math.log(1e6)] * count, [2] + [math.log(1e12)] * count))
    return math.exp(fitted.x[0]), sorted(np.exp(fitted.x[1:])), float(np.sqrt(np.mean(fitted.fun ** 2)))


def bandwidth_from_tones(frequency, response):
    """-3 dB below the lowest tone, interpolated in log frequency; the single-pole estimate past the top tone."""
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    for n in range(1, len(level)):
        if level[n] < -3:
            share = (level[n - 1] + 3) / (level[n - 1] - level[n])
            return float(frequency[n - 1] * (frequency[n] / frequency[n - 1]) ** share)
    drop = 10 ** (-level[-1] / 10) - 1
    if drop <= 0:
        raise CharacterisationError("the regulator shows no roll-off up to its top tone")
    return float(frequency[-1] / math.sqrt(drop))


def resolve_poles(frequency, response):
    """Poles kept one more at a time while each halves the residual and lies within reach of the tones."""
    best = None
    for count in (1, 2, 3):
        gain, poles, rms = fit_poles(frequency, response, count)
        if best is not None and (rms > best[2] / 2 or max(poles) > POLE_LIMIT * frequency[-1]):
            break
        best = (gain, poles, rms)
    gain, poles, rms = best
    return gain, list(poles) + [0.0] * (3 - len(poles)), rms


def low_frequency_gain(frequency, response):
    """Gain of the fit with one more pole at a time while each halves the residual, wherever the poles lie.

    A pole past the tones' reach is left out of the poles, but the fit without it can overstate the gain by several
    percent, so the gain is taken from the fit that keeps it."""
    best = None
    for count in (1, 2, 3):
        gain, _, rms = fit_poles(frequency, response, count)
        if best is not None and rms > best[1] / 2:
            break
        best = (gain, rms)
    return best[0]


def ldo_point(folder, name, volts):
    """Mean output, fitted gain and poles, bandwidth, gain at the lowest tone and fit residual at one input."""
    _, seconds = simulate(folder, name, "ldo.sp", {"vin0": volts, "tstop": LDO_START + LDO_WINDOW}, ["ldo.dat"])
    time, vin, vreg = read_columns(folder / "ldo.dat", 3)
    (folder / "ldo.dat").replace(folder / f"{name}.dat")
    tones = np.array(LDO_TONES_MHZ) * 1e6
    response = tone_response(time, vin, vreg, LDO_START, LDO_WINDOW, tones)
    gain, poles, rms = resolve_poles(tones, response)
    point = {"vin": volts, "vreg": float(np.mean(vreg[time >= LDO_START])), "fit_gain": gain,
             "gain": low_frequency_gain(tones, response), "bw": bandwidth_from_tones(tones, response),
             "poles": poles, "gain_db": 20 * math.log10(abs(response[0])), "rms": rms}
    return point, seconds


def ldo_figures(folder):
    figures = {}
    seconds = 0.0
    points = []
    for n, volts in enumerate(LDO_VOLTS):
        point, cpu = ldo_point(folder, f"ldo_{n}", volts)
        seconds += cpu
        points.append(point)
        figures[f"ldo_vin_volts_{n}"] = volts
        figures[f"ldo_vreg_volts_{n}"] = point["vreg"]
        figures[f"ldo_gain_{n}"] = point["gain"]
        figures[f"ldo_bw_hz_{n}"] = point["bw"]
        for k in (1, 2, 3):
            figures[f"ldo_pole_{k}_hz_{n}"] = point["poles"][k - 1]

    # the middle point keeps the single-point keys, which the logic's model reads
    nominal = points[LDO_NOMINAL]
    figures.update({"ldo_bw_hz": nominal["bw"], "ldo_pole_1_hz": nominal["poles"][0],
                    "ldo_pole_2_hz": nominal["poles"][1], "ldo_pole_3_hz": nominal["poles"][2]})
    extra = {"ldo_gain_db": nominal["gain_db"], "ldo_fit_gain": nominal["fit_gain"], "ldo_fit_rms": nominal["rms"],
             "ldo_vreg_v": nominal["vreg"]}
    return figures, extra, seconds


# phase detector and divider
def edge_figures(folder, vdd):
    _, seconds = simulate(folder, "edges", "edges.sp", {"fclk": EDGE_CLOCK}, ["edges.dat"])
    time, ref, up, down, clock, divided = read_columns(folder / "edges.dat", 6)
    half = vdd / 2

    # the second reference edge, after the supply ramp and one reset of the detector
    start = 1.5 / EDGE_CLOCK
    reference = crossings(time, ref, half)
    reference = reference[reference > start]
    widths = []
    delays = []
    for signal in (up, down):
        rise = crossings(time, signal, half)
        fall = crossings(time, signal, half, rising=False)
        rise = rise[rise > start]
        if len(reference) == 0 or len(rise) == 0:
            raise CharacterisationError("the phase detector gave no output pulse on the second edge")
        fall = fall[fall > rise[0]]
        if len(fall) == 0:
            raise CharacterisationError("the phase detector output did not reset")
        widths.append(fall[0] - rise[0])
        delays.append(rise[0] - reference[0])

    # divider clock to output, both output edges, after the first few clocks
    clock_edges = crossings(time, clock, half)
    output_edges = np.sort(np.concatenate((crossings(time, divided, half), crossings(time, divided, half, False))))
    output_edges = output_edges[output_edges > 1e-9]
    divider = []
    for edge in output_edges:
        earlier = clock_edges[clock_edges < edge]
        if len(earlier):
            divider.append(edge - earlier[-1])
    if len(divider) < 2:
        raise CharacterisationError("the divider gave fewer than two output edges")
    figures = {"pfd_reset_s": float(np.mean(widths)), "pfd_delay_s": float(np.mean(delays)),
               "div_delay_s": float(np.mean(divider))}
    return figures, seconds


# filter
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def element_value(text, scales):
    found = re.fullmatch(r"\{?\s*([\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\s*(?:\*\s*(\w+))?\s*\}?", text.strip(),
                         re.IGNORECASE)
    if not found:
        raise CharacterisationError(f"cannot read the element value {text}")
    number, suffix, scale = found.groups()
    value = float(number) * SUFFIXES[suffix.lower()]
    if scale:
        if scale.lower() not in scales:
            raise CharacterisationError(f"unknown scale {scale} in {text}")
        value *= scales[scale.lower()]
    return value


def filter_values(netlist, scales):
    """R1, and the capacitance from vmid and from vctrl to ground, of the lf cell with the corner's scales."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise CharacterisationError(f"cannot read {netlist}: {error.strerror}") from None
    found = re.search(r"(?ims)^\.subckt\s+lf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not found:
        raise CharacterisationError("the netlist has no lf cell")
    control, middle, ground, body = (part.lower() for part in found.groups())
    resistance = 0.0
    capacitance = {control: 0.0, middle: 0.0}
    for line in body.splitlines():
        fields = line.split(None, 3)
        if len(fields) < 4 or fields[0][0] not in "rc":
            continue
        nodes = {fields[1], fields[2]}
        value = element_value(fields[3].split("$")[0], scales)
        if fields[0][0] == "r" and nodes == {control, middle}:
            resistance += value
        elif fields[0][0] == "c":
            for node in capacitance:
                if nodes == {node, ground}:
                    capacitance[node] += value
    if resistance <= 0 or not all(capacitance.values()):
        raise CharacterisationError("the lf cell lacks R1 from vctrl to vmid or a capacitor to ground")
    return {"r1_ohm": resistance, "c1_farad": capacitance[middle], "c2_farad": capacitance[control]}


def corner_scales():
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("rscale", "cscale", "wscale")}
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"the environment lacks the corner's scale {error}") from None


BLOCKS = ("pump", "edges", "ldo", "ring")


def characterise(folder, blocks=BLOCKS):
    """Parameter dict of the loop model at the corner of the environment, with extra figures and CPU seconds; the
    blocks left out leave their keys out."""
    folder = Path(folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"the environment lacks {error}") from None
    unknown = [block for block in blocks if block not in BLOCKS]
    if unknown:
        raise CharacterisationError(f"no block {', '.join(unknown)} to characterise")

    params = {}
    extra = {}
    cpu = {}
    params.update(filter_values(netlist, corner_scales()))
    if "pump" in blocks:
        figures, cpu["pump"] = pump_figures(folder)
        params.update(figures)
    if "edges" in blocks:
        figures, cpu["edges"] = edge_figures(folder, vdd)
        params.update(figures)
    if "ldo" in blocks:
        figures, extra, cpu["ldo"] = ldo_figures(folder)
        params.update(figures)
    if "ring" in blocks:
        figures, cpu["ring"], ring = ring_figures(folder, vdd)
        params.update(figures)
        extra["ring_reruns"] = ring["reruns"]
        extra["ring_stopped"] = ring["stopped"]
    params["vdd_volts"] = vdd
    params["temp_c"] = temp
    return params, extra, cpu


def parameters(folder):
    """The parameter dict alone, for benches that run the loop model after their own runs."""
    return characterise(folder)[0]


PARAM_ORDER = (["ring_volts_%d" % n for n in range(len(RING_VOLTS))]
               + ["ring_hz_%d_%d" % (b, n) for b in range(BANDS) for n in range(len(RING_VOLTS))]
               + ["ring_amps_%d" % n for n in range(len(RING_VOLTS))]
               + ["pump_amps_%d" % t for t in range(TRIMS)]
               + ["pump_mismatch", "r1_ohm", "c1_farad", "c2_farad", "preset_ohm", "cal_ohm", "tap_volts_0", "tap_volts_1",
                  "tap_volts_2", "ldo_bw_hz", "ldo_pole_1_hz", "ldo_pole_2_hz", "ldo_pole_3_hz", "pfd_reset_s",
                  "pfd_delay_s", "div_delay_s", "vdd_volts", "temp_c"]
               + [f"{name}_{n}" for n in range(len(LDO_VOLTS))
                  for name in ("ldo_vin_volts", "ldo_vreg_volts", "ldo_gain", "ldo_bw_hz", "ldo_pole_1_hz",
                               "ldo_pole_2_hz", "ldo_pole_3_hz")])


def write_params(path, params, run, keys=PARAM_ORDER):
    missing = [key for key in keys if key not in params]
    if missing:
        raise CharacterisationError(f"the parameters lack {', '.join(missing)}")
    lines = [f"# {run}: generated by scripts/model_bench.py (make model-params), not edited by hand"]
    lines += [f"{key} {params[key]:.6g}" for key in keys]
    Path(path).write_text("\n".join(lines) + "\n")
