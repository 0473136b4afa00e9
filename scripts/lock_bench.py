import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import characterise  # noqa: E402
import clock  # noqa: E402
import codes  # noqa: E402
import lock_figures  # noqa: E402
from codes import loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "lock"

REFERENCE_HZ = 437.5e6
DIVIDE = 8
MIDDLE_TAP = 1

START_ERROR = 100e-12
SETTLE_START = 3e-9
SETTLE_TOLERANCE = 2e-12
# the settling run is paused every SETTLE_CHECK reference cycles from the cycle where the model comes within
# SETTLE_FLOOR of its static error, and ends at the first pause where the mean error of its last WINDOW_CYCLES
# cycles lies within SETTLE_FLAT of the mean of the WINDOW_CYCLES before them; at the latest, it ends after the
# planned cycles below
SETTLE_FLOOR = 5e-12
SETTLE_CHECK = 8
SETTLE_FLAT = 1e-12
# the transistor loop slips more cycles than the model in the acquisition from the tap: at the fast corner it
# was still 10 ps from its static error after the model's 126 cycles, and its mean error still moved by 6.7 ps
# between the last two windows of 16 after 1.3 times them. the run ends when settled, so this bounds it only
SETTLE_FACTOR = 1.6
SETTLE_MARGIN = 8
SETTLE_MODEL_CYCLES = 2000
WINDOW_CYCLES = 16

LOCK_FROM = 4.5e-9
LOCK_STOP = 8e-9
LOCK_CORRECTIONS = 3
LOCK_TOLERANCE = 100e-6
# the buffer's self-bias settles with about 3.5 ns at typical and moved the output frequency by 420 ppm between 5 and
# 20 ns, which walked the transistor run's error by several ps over its judged cycles. each lock-point run estimates
# where it settles and how far its input still was from there after the start, and the next run and the transistor
# run hold the input's start there. a change of the start moved the input after the hold by about half as much
BIAS_WINDOWS = 3
BIAS_TOLERANCE = 1e-3
BIAS_SHARE = 0.5

CYCLES = 10
DRIVER_DELAY = 30e-12
FIRST_EDGE_AFTER = 2e-9
FIRST_EDGE_SEARCH = 7.5e-9
SEARCH_PAUSE = 0.5e-9
START_CORRECTIONS = 3
START_TOLERANCE = 1e-12
PATTERN_CHANGES = 3
SAMPLE_BEFORE = 50e-12
SAMPLE_AFTER = 0.3e-9
SUPPLY_RAMP = 1e-9
DOWN_SETTLED = 100e-12
PULSE_AFTER = 30e-12
PULSE_WIDTH = 100e-12
PULSE_GAP = 100e-12
REFERENCE_EDGE = 30e-12
CORRECTION_THRESHOLD = 10e-12
# the steady twin repeats the judged run up to the step, so their errors there, and the moves of the reference edges
# after it from the step, differ by the solver's noise alone (under 0.001 ps at the slow and fast corners)
TWIN_TOLERANCE = 0.05e-12
CYCLE_COLUMNS = ("time", "v(ref)", "v(xpll.fb)", "v(clkp)", "v(xpll.vctrl)", "v(xpll.vmid)", "i(vsup)", "v(xpll.dn)")


class SimulationError(Exception):
    pass


def write_wrapper(folder, name, deck, parameters, extra=()):
    """The deck of one run: the corner's header and cells, the bench's deck and the run's parameters."""
    wrapper = folder / f"{name}.sp"
    lines = [f"* {name} of the lock bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {DECKS / deck}"]
    lines += [f".param {key}={value:.12g}" if isinstance(value, float) else f".param {key}={value}"
              for key, value in parameters.items()]
    lines += list(extra)
    wrapper.write_text("\n".join(lines + [".end", ""]))
    return wrapper


LOG_PROBLEM = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                         r"simulation interrupted|Undefined parameter|Unable to open|d_cosim failed")

# the co-simulated control logic: its include names the library under $ROOT, which ngspice does not expand
LOGIC_DECK = "logic.sp"
LOGIC_LIBRARY = ROOT / "build" / "rtl" / "pll_ctrl_cosim.so"
LOGIC_COLUMNS = ("v(band0)", "v(band1)", "v(band2)", "v(trim0)", "v(trim1)", "v(trim2)", "v(preset)", "v(en)",
                 "v(cal)", "v(hold_ref)", "v(hold_fb)", "v(lock)", "v(lol)", "v(search_fail)")
# the codes and status are judged from the end of the supply ramp, through which the logic's drivers rise
LOGIC_FROM = 1.2e-9
LOGIC_SAMPLE = 10e-9


def logic_include(folder):
    """The logic's include with the library's path written in, in the run folder."""
    if not LOGIC_LIBRARY.exists():
        raise SimulationError(f"{LOGIC_LIBRARY} is missing: make rtl builds it")
    text = (DECKS / LOGIC_DECK).read_text().replace("$ROOT", str(ROOT))
    path = folder / LOGIC_DECK
    path.write_text(text)
    return path


def code_value(table, names, vdd):
    """Number on the bits `names`, least significant first, at every row of the table."""
    return sum((table[name] > vdd / 2).astype(int) << n for n, name in enumerate(names))


def logic_figures(table, vdd, band, trim):
    """Codes and status as the co-simulated logic drove them, at LOGIC_SAMPLE and at the end of the run, and whether
    from LOGIC_FROM on it held band and trim at the straps, preset, the calibration hold and both input holds low
    and the regulator enabled, and kept lol and search_fail low."""
    time = table["time"]
    after = time >= LOGIC_FROM
    if not np.any(after):
        raise SimulationError(f"the run ends before {LOGIC_FROM * 1e9:g} ns")
    values = {
        "band": code_value(table, ("v(band0)", "v(band1)", "v(band2)"), vdd),
        "trim": code_value(table, ("v(trim0)", "v(trim1)", "v(trim2)"), vdd),
        "preset": (table["v(preset)"] > vdd / 2).astype(int),
        "ldo_en": (table["v(en)"] > vdd / 2).astype(int),
        "cal": (table["v(cal)"] > vdd / 2).astype(int),
        "hold_ref": (table["v(hold_ref)"] > vdd / 2).astype(int),
        "hold_fb": (table["v(hold_fb)"] > vdd / 2).astype(int),
        "lock": (table["v(lock)"] > vdd / 2).astype(int),
        "lol": (table["v(lol)"] > vdd / 2).astype(int),
        "search_fail": (table["v(search_fail)"] > vdd / 2).astype(int),
    }
    sample = min(int(np.searchsorted(time, LOGIC_SAMPLE)), len(time) - 1)
    figures = {}
    for name, value in values.items():
        figures[f"{name}_start"] = int(value[sample])
        figures[f"{name}_end"] = int(value[-1])
    held = (np.all(values["band"][after] == band) and np.all(values["trim"][after] == trim)
            and not np.any(values["preset"][after]) and np.all(values["ldo_en"][after])
            and not any(np.any(values[name][after]) for name in ("cal", "hold_ref", "hold_fb"))
            and not np.any(values["lol"][after]) and not np.any(values["search_fail"][after]))
    figures["held"] = int(held)
    return figures


def log_problems(text, paused=False):
    """Lines of an ngspice log that make its results worthless. With paused, the message that each stop of a run
    driven through the pipe prints after its pause request is expected and left out."""
    problems = []
    previous = ""
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        expected = paused and previous == "doAnalyses: pause requested" and re.fullmatch(
            r"(run )?simulation interrupted", stripped)
        if LOG_PROBLEM.search(line) and not expected:
            problems.append(stripped)
        previous = stripped
    return problems


def simulate(folder, name, deck, parameters, data=None, stop=None, extra=()):
    """Run one deck of the bench with the corner's header and cells, and return its log."""
    wrapper = write_wrapper(folder, name, deck, parameters, extra)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", wrapper.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")

    # ngspice can abort a transient and still exit 0
    problems = log_problems(text)
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    if data is not None:
        table_path = folder / data
        if not table_path.exists():
            problems.append(f"no {data} was written")
        elif stop is not None:
            last = float(table_path.read_text().rsplit("\n", 2)[-2].split()[0])
            if last < stop * (1 - 1e-6):
                problems.append(f"{data} ends at {last * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    if problems:
        raise SimulationError(f"{name}: {problems[0]} (see {log})")
    return text


class PipeRun:
    """ngspice in pipe mode, so that a run can be paused, its data read, and then resumed or ended.

    Each command is followed by an echo of a numbered mark, and the output up to the mark is its answer. The CPU
    is that of the ngspice process, read when it has been waited for.
    """

    def __init__(self, folder, name, wrapper):
        self.log = folder / f"{name}.log"
        self.stream = open(self.log, "w")
        self.marks = 0
        self.cpu = None
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.started = False
        self.process = subprocess.Popen(["ngspice", "-p", wrapper.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")

    def pause_at(self, time):
        """Run, or resume the run, until the first time point after `time`."""
        self.command("delete all")
        self.command(f"stop when time > {time:.12g}")
        answer = self.command("resume" if self.started else "run")
        self.started = True
        if "condition met" not in answer:
            raise SimulationError(f"the run did not pause at {time * 1e9:.3f} ns (see {self.log})")

    def command(self, text):
        self.marks += 1
        mark = f"@@lock_bench {self.marks}@@"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except OSError:
            self.close()
            raise SimulationError(f"ngspice ended before '{text}' (see {self.log})") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice ended during '{text}' (see {self.log})")
            if line.strip() == mark:
                break
            answer.append(line)
            self.stream.write(line)
        self.stream.flush()
        return "".join(answer)

    def close(self):
        """End ngspice, with its time points and iterations in the log, and return the CPU seconds of its process."""
        if self.cpu is not None:
            return self.cpu
        if self.process.poll() is None:
            try:
                self.process.stdin.write("rusage all\nquit\n")
                self.process.stdin.flush()
            except OSError:
                pass
        rest, _ = self.process.communicate()
        self.stream.write(rest or "")
        self.stream.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)
        return self.cpu

    def finish(self):
        """close(), then fail on a problem in the log other than the pauses; returns the CPU seconds."""
        cpu = self.close()
        problems = log_problems(self.log.read_text(errors="replace"), paused=True)
        if problems:
            raise SimulationError(f"{self.log.stem}: {problems[0]} (see {self.log})")
        return cpu


def ring_model(params, band, vfit):
    """Frequency and supply conductance of the ring around vfit, as coefficients of powers of (v - vfit).

    The frequency is the band's tuning curve from the characterisation, expanded at vfit. The characterisation
    measures the supply current in one band only, so the conductance is fitted over that band's points.
    """
    curve = loop.tuning_curve(params, band)
    frequency = [float(curve(vfit)), float(curve.deriv()(vfit)), float(curve.deriv(2)(vfit)) / 2]
    if frequency[1] <= 0:
        raise SimulationError(f"band {band} has no positive gain at {vfit:.3f} V")
    volts = np.array([loop.need(params, f"ring_volts_{n}") for n in range(len(characterise.RING_VOLTS))])
    amps = np.array([loop.need(params, f"ring_amps_{n}") for n in range(len(characterise.RING_VOLTS))])
    running = amps > 0
    if np.count_nonzero(running) < 3:
        raise SimulationError("the characterisation gives the ring current at fewer than three points")
    conductance = np.polyfit(volts[running] - vfit, amps[running] / volts[running], 2)[::-1]
    return frequency, [float(value) for value in conductance]


def fitted_frequency(frequency, volts, vfit):
    offset = volts - vfit
    return frequency[0] + frequency[1] * offset + frequency[2] * offset ** 2


def fitted_gain(frequency, volts, vfit):
    return frequency[1] + 2 * frequency[2] * (volts - vfit)


def choose_codes(folder, corner):
    """Characterise the blocks at the corner and let the control logic's cold start in the model choose the codes."""
    params, _, seconds = characterise.characterise(folder)
    path = folder / "model_params.txt"
    characterise.write_params(path, params, f"lock bench at {corner}")
    chosen = codes.ControlModel(path).coldstart(REFERENCE_HZ)
    if chosen["search_fail"] or not chosen["locked"]:
        raise SimulationError(f"the model's cold start ends with search_fail {chosen['search_fail']:g} and "
                              f"locked {chosen['locked']:g}")
    return params, int(chosen["band"]), int(chosen["trim"]), chosen, sum(seconds.values())


def settled_after(errors, tolerance):
    """Number of leading cycles after which every error stays within tolerance of the last one."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise SimulationError("the model gave no phase errors to judge settling by")
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if settled >= len(errors) - 1:
        raise SimulationError(f"the model does not settle within {len(errors)} cycles")
    return settled


def settle_plan(params, band, trim, vlock, tap):
    """Sign of the start error, the cycle of the first settling check, and the most settling cycles, from the loop
    model started as the run starts.

    The start from the tap is a frequency error as well as the phase error. Of the two signs of the start error,
    the one whose swing dies out sooner in the model is run.
    """
    model = loop.Loop(params, band, trim, REFERENCE_HZ, vlock)
    plans = []
    for error in (START_ERROR, -START_ERROR):
        errors = model.settle(error, SETTLE_MODEL_CYCLES, tap, tap)
        plans.append((settled_after(errors, SETTLE_TOLERANCE), error, settled_after(errors, SETTLE_FLOOR)))
    settled, error, floor = min(plans)
    most = math.ceil(SETTLE_FACTOR * settled) + SETTLE_MARGIN + WINDOW_CYCLES
    return error, settled, min(max(floor, 2 * WINDOW_CYCLES), most), most


def settle_checks(first, most, every=SETTLE_CHECK):
    """Cycles at which the settling run is paused and judged: from first every `every` cycles, and the last one."""
    if not 0 < first <= most:
        raise SimulationError(f"settling checks from cycle {first} to {most} make no sense")
    return sorted(set(range(first, most, every)) | {most})


def settling_change(time, reference, feedback, vdd, cycles=WINDOW_CYCLES):
    """Change of the mean phase error from the 2 * cycles reference periods before the last to the last `cycles`.

    None when the run holds too few reference edges, has no feedback edge, or has an error outside the lock
    criterion in those periods, because then it has not settled.
    """
    ref = clock.rising_edges(time, reference, vdd / 2)
    fb = clock.rising_edges(time, feedback, vdd / 2)
    if len(ref) < 2 * cycles + 1 or len(fb) == 0:
        return None
    errors = clock.nearest_offsets(fb, ref[-(2 * cycles + 1):-1])
    if not np.all(np.abs(errors) <= lock_figures.PHASE_LIMIT):
        return None
    return float(np.mean(errors[cycles:]) - np.mean(errors[:cycles]))


SETTLE_COLUMNS = ("time", "v(ref)", "v(fb)", "v(vctrl)", "v(vmid)", "v(vreg)", "i(vsup)")


def settle(folder, vdd, band, trim, frequency, conductance, vfit, tap, error0, first, most):
    """The settling run, paused at each check and ended once settled (see SETTLE_FLAT) or after `most` cycles."""
    # the phase-domain feedback starts on a reference period boundary, see the deck
    tref = math.ceil((SETTLE_START + error0) * REFERENCE_HZ) / REFERENCE_HZ - error0
    # pauses come a quarter period after a reference edge, off the edges. the end time lies a period past the
    # last pause, so that a pause, never the end, ends the run
    pauses = [tref + (cycles + 0.25) / REFERENCE_HZ for cycles in settle_checks(first, most)]
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": trim, "vstart": tap, "error0": error0,
                  "tref": tref, "tstop": pauses[-1] + 1 / REFERENCE_HZ, "vfit": vfit,
                  "f0": frequency[0], "f1": frequency[1], "f2": frequency[2],
                  "g0": conductance[0], "g1": conductance[1], "g2": conductance[2]}
    extra = [f".include {logic_include(folder)}", f".include {DECKS / 'cnt_model.sp'}"]
    run = PipeRun(folder, "settle", write_wrapper(folder, "settle", "settle.sp", parameters, extra))
    change = None
    try:
        for number, pause in enumerate(pauses):
            run.pause_at(pause)
            run.command("wrdata settle.dat v(ref) v(fb)")
            table = clock.read_table(folder / "settle.dat", SETTLE_COLUMNS[:3])
            if table["time"][-1] < pause:
                raise SimulationError(f"settle.dat ends at {table['time'][-1] * 1e9:.3f} ns, before the pause at "
                                      f"{pause * 1e9:.3f} ns")
            change = settling_change(table["time"], table["v(ref)"], table["v(fb)"], vdd)
            if change is not None and abs(change) <= SETTLE_FLAT:
                break
        run.command(f"wrdata settle.dat {' '.join(SETTLE_COLUMNS[1:] + LOGIC_COLUMNS)}")
    finally:
        run.close()
    cpu = run.finish()
    table = clock.read_table(folder / "settle.dat", SETTLE_COLUMNS + LOGIC_COLUMNS)
    figures, problems, (start, stop_window) = lock_figures.window_figures(
        table["time"], table["v(ref)"], table["v(fb)"], table["v(fb)"], vdd, 1, WINDOW_CYCLES
    )
    if problems:
        raise SimulationError(f"settle: {problems[0]}")
    opening = clock.rising_edges(table["time"], table["v(ref)"], vdd / 2)[:1]
    figures["start_error_ps"] = float(clock.nearest_offsets(clock.rising_edges(table["time"], table["v(fb)"], vdd / 2),
                                                            opening)[0]) * 1e12
    figures["vctrl_v"] = clock.mean_value(table["time"], table["v(vctrl)"], start, stop_window)
    figures["vmid_v"] = clock.mean_value(table["time"], table["v(vmid)"], start, stop_window)
    figures["vreg_v"] = clock.mean_value(table["time"], table["v(vreg)"], start, stop_window)
    for name, value in logic_figures(table, vdd, band, trim).items():
        figures[f"logic_{name}"] = value
    figures["cycles"] = settle_checks(first, most)[number]
    figures["pauses"] = number + 1
    figures["flat"] = int(change is not None and abs(change) <= SETTLE_FLAT)
    if change is not None:
        figures["change_ps"] = change * 1e12
    figures["cpu_s"] = cpu
    figures["sim_time_ns"] = table["time"][-1] * 1e9
    return figures


def buffer_settling(time, clock_out, bias_in, bias_out, threshold):
    """Where the buffer's self-bias settles, and the input's offset from there in the first window.

    Over BIAS_WINDOWS windows of whole output periods from LOCK_FROM, the mean current through the bias resistor,
    as the difference of the first stage's output and input, falls linearly with the input's mean; its zero is the
    settled input.
    """
    edges = clock.rising_edges(time, clock_out, threshold)
    edges = edges[edges >= LOCK_FROM]
    span = (len(edges) - 1) // BIAS_WINDOWS
    if span < 2:
        raise SimulationError(f"{len(edges)} output edges after {LOCK_FROM * 1e9:g} ns, too few for the buffer bias")
    mean_in, mean_out = [], []
    for n in range(BIAS_WINDOWS):
        start, stop = edges[n * span], edges[(n + 1) * span]
        mean_in.append(clock.mean_value(time, bias_in, start, stop))
        mean_out.append(clock.mean_value(time, bias_out, start, stop))
    mean_in, mean_out = np.array(mean_in), np.array(mean_out)
    slope, offset = np.polyfit(mean_in, mean_out - mean_in, 1)
    if not slope < 0:
        raise SimulationError(f"the buffer's self-bias does not pull its input back (slope {slope:.3g})")
    settled = -offset / slope
    return settled, mean_in[0] - settled


def lock_frequency(folder, name, band, vlock, vdd, bias_start):
    parameters = {"band": band, "vlock": vlock, "tstop": LOCK_STOP, "bufstart": bias_start}
    simulate(folder, name, "lockpoint.sp", parameters, "lockpoint.dat", LOCK_STOP)
    table = clock.read_table(folder / "lockpoint.dat", ("time", "v(clkp)", "v(vreg)", "v(xbuf.a)", "v(xbuf.o1)"))
    (folder / "lockpoint.dat").rename(folder / f"{name}.dat")
    frequency, _ = clock.steady_frequency(table["time"], table["v(clkp)"], vdd / 2, LOCK_FROM)
    settled, offset = buffer_settling(table["time"], table["v(clkp)"], table["v(xbuf.a)"], table["v(xbuf.o1)"],
                                      vdd / 2)
    return frequency, clock.read_cpu_seconds(folder / f"{name}.log"), settled, offset


def lock_point(folder, vdd, band, frequency, vfit, settled):
    """Control voltage at which the transistor ring runs at the target, corrected by the fitted gain, and the
    start of the buffer's input at which its self-bias has settled after the start.

    Runs go on while the frequency is off by more than LOCK_TOLERANCE or the buffer's input by more than
    BIAS_TOLERANCE, up to LOCK_CORRECTIONS after the first; the transistor run starts as the last of them did.
    The buffer's start moves by a secant through the last two runs, from BIAS_SHARE after the first.
    """
    target = DIVIDE * REFERENCE_HZ
    vlock = settled["vctrl_v"]
    bias = vdd / 2
    measured, cpu, bias_settled, bias_offset = lock_frequency(folder, "lockpoint_0", band, vlock, vdd, bias)
    figures = {"fit_error_ppm": (fitted_frequency(frequency, settled["vreg_v"], vfit) - measured) / measured * 1e6,
               "open_loop_ghz": measured / 1e9, "buffer_offset_0_mv": bias_offset * 1e3}
    history = [(bias, bias_offset)]
    for step in range(1, LOCK_CORRECTIONS + 1):
        if abs(measured - target) <= LOCK_TOLERANCE * target and abs(bias_offset) <= BIAS_TOLERANCE:
            break
        correction = (target - measured) / fitted_gain(frequency, settled["vreg_v"], vfit)
        vlock += correction
        share = BIAS_SHARE
        if len(history) > 1 and history[-1][0] != history[-2][0]:
            share = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            share = min(max(share, 0.1 * BIAS_SHARE), 1.0)
        bias -= bias_offset / share
        measured, more, bias_settled, bias_offset = lock_frequency(folder, f"lockpoint_{step}", band, vlock, vdd,
                                                                   bias)
        history.append((bias, bias_offset))
        cpu += more
        figures[f"correction_{step}_mv"] = correction * 1e3
        figures[f"buffer_offset_{step}_mv"] = bias_offset * 1e3
    figures["vctrl_v"] = vlock
    figures["error_ppm"] = (measured - target) / target * 1e6
    figures["buffer_start_v"] = bias
    figures["buffer_settled_v"] = bias_settled
    figures["cpu_s"] = cpu
    return figures


def reference_source(pulses, edges, width, half_period):
    """Reference source line in series with the periodic one: a pulse of the given width at each of pulses, then a
    pulse of half_period at each of edges (the rise times at the source), with REFERENCE_EDGE rise and fall."""
    times = [(time, width) for time in pulses] + [(time, half_period - REFERENCE_EDGE) for time in edges]
    points = [(0.0, "0")]
    for time, high in sorted(times):
        if time <= points[-1][0]:
            raise SimulationError(f"the reference pulse at {time * 1e9:.4f} ns overlaps the one before it")
        points += [(time, "0"), (time + REFERENCE_EDGE, "{vdd}"), (time + REFERENCE_EDGE + high, "{vdd}"),
                   (time + 2 * REFERENCE_EDGE + high, "0")]
    text = [f"{time:.15g} {level}" for time, level in points]
    lines = ["vrefstart refstart 0 pwl("] + ["+ " + " ".join(text[n:n + 4]) for n in range(0, len(text), 4)]
    lines[-1] += ")"
    return lines


class TransistorRun:
    """A run of the whole loop on transistors through the pipe, with the filter started at start's vctrl and vmid
    and the reference of start's pulses and edges (the periodic source of the stimulus stays off). It runs to
    each time that it is advanced to, and its data up to there is read back; it can run no further than `end`."""

    def __init__(self, folder, name, band, trim, vlock, start, end):
        parameters = {"fref": REFERENCE_HZ, "band": band, "trim": trim, "vlock": vlock, "vctrlstart": start["vctrl"],
                      "vmidstart": start["vmid"], "bufstart": start["bias"], "tref": 1.0,
                      "tstop": end + 0.25 / REFERENCE_HZ}
        extra = reference_source(start["pulses"], start["edges"], PULSE_WIDTH, 0.5 / REFERENCE_HZ)
        extra.append(f".include {logic_include(folder)}")
        self.name = name
        self.end = end
        self.data = folder / f"{name}.dat"
        self.run = PipeRun(folder, name, write_wrapper(folder, name, "cycles.sp", parameters, extra))

    def advance(self, time):
        if time > self.end * (1 + 1e-9):
            raise SimulationError(f"{self.name}: {time * 1e9:.3f} ns lies past the run's end at {self.end * 1e9:.3f} ns")
        self.run.pause_at(time)
        self.run.command(f"wrdata {self.data.name} {' '.join(CYCLE_COLUMNS[1:] + LOGIC_COLUMNS)}")
        table = clock.read_table(self.data, CYCLE_COLUMNS + LOGIC_COLUMNS)
        if table["time"][-1] < time:
            raise SimulationError(f"{self.data.name} ends at {table['time'][-1] * 1e9:.3f} ns, before "
                                  f"{time * 1e9:.3f} ns")
        return table

    def close(self):
        """End ngspice, fail on a problem in its log, and return its CPU seconds."""
        return self.run.finish()


def judged_edges(aligned, step=agreement.STEP):
    """The judged run's reference edges at the source: the aligned one, then the step at the edge after it."""
    return tuple(agreement.reference_edges(REFERENCE_HZ, aligned - DRIVER_DELAY, 1, step, CYCLES + 3))


def judged_end(aligned):
    return aligned + agreement.STEP + (CYCLES + 1.25) / REFERENCE_HZ


def first_regular_edge(feedback, period):
    try:
        return regular_edge(feedback, period)
    except SimulationError:
        return None


def filter_start(measured, wanted, sample, relax, capacitors):
    """Change of the filter's starting voltages (vctrl, vmid) that moves its state at time sample by wanted - measured.

    Charge on the two capacitors is kept by the resistor between them, and their difference decays with relax, so a
    start that is off by the charge and by the difference grown back by exp(sample / relax) lands on the wanted state.
    """
    on_control, on_middle = capacitors
    shift = filter_charge(measured, wanted, capacitors)
    apart = ((wanted[0] - wanted[1]) - (measured[0] - measured[1])) * math.exp(sample / relax)
    total = on_control + on_middle
    return shift + on_middle * apart / total, shift - on_control * apart / total


def filter_charge(measured, wanted, capacitors):
    """Equal change of both filter starts (vctrl, vmid) that moves the filter's charge by what it lacks."""
    on_control, on_middle = capacitors
    return (on_control * (wanted[0] - measured[0]) + on_middle * (wanted[1] - measured[1])) / (on_control + on_middle)


def regular_edge(feedback, period):
    """First feedback edge after FIRST_EDGE_AFTER that follows the one before it by a period within 20 %."""
    regular = [float(edge) for edge, gap in zip(feedback[1:], np.diff(feedback))
               if edge > FIRST_EDGE_AFTER and abs(gap - period) < 0.2 * period]
    if not regular:
        raise SimulationError(f"no feedback edge a period after the one before it between {FIRST_EDGE_AFTER * 1e9:g} "
                              f"and {FIRST_EDGE_SEARCH * 1e9:g} ns")
    return regular[0]


def start_in_lock(folder, vdd, band, trim, vlock, vmid, bias, lock_error, relax, capacitors):
    """Reference timing and filter start that put the transistor loop at the settled error and lock point.

    A run with the reference held low gives the feedback edges after the supply ramp, and the filter state before
    the first of them, which sets the first filter start. The first feedback edge after FIRST_EDGE_AFTER that comes
    a period after the one before it, so that the dividers count regularly, is the aligned edge, and the reference's
    periodic edges start lock_error before it. Each feedback edge from the first that sets the phase detector's down
    output would hold it on until that reference edge and take millivolts from the filter, so a single reference
    pulse follows each of them by PULSE_AFTER. Runs paused SAMPLE_AFTER past the aligned edge then measure the
    error and the filter state there, and the reference, the pulses and the filter start are corrected by what they
    lack. Each carries the judged run's reference, so the first after the first correction that lands within
    START_TOLERANCE is returned still open, to be resumed as the judged run.
    """
    period = 1 / REFERENCE_HZ
    start = {"vctrl": vlock, "vmid": vmid, "bias": bias, "pulses": (), "edges": ()}
    run = TransistorRun(folder, "cycles_start", band, trim, vlock, start, FIRST_EDGE_SEARCH)
    try:
        # paused every SEARCH_PAUSE until the data holds the aligned edge and SAMPLE_AFTER beyond it
        pause = FIRST_EDGE_AFTER
        while True:
            pause = min(pause + SEARCH_PAUSE, FIRST_EDGE_SEARCH)
            table = run.advance(pause)
            found = first_regular_edge(clock.rising_edges(table["time"], table["v(xpll.fb)"], vdd / 2), period)
            if pause >= FIRST_EDGE_SEARCH or (found is not None and found + SAMPLE_AFTER <= pause):
                break
    finally:
        cpu = run.close()
    time = table["time"]
    feedback = clock.rising_edges(time, table["v(xpll.fb)"], vdd / 2)
    if len(feedback) == 0:
        raise SimulationError(f"no feedback edge within {FIRST_EDGE_SEARCH * 1e9:g} ns")
    aligned = regular_edge(feedback, period) - lock_error

    # the first feedback edge that the phase detector registers, early in the supply ramp at some corners
    down = np.interp(feedback + DOWN_SETTLED, time, table["v(xpll.dn)"]) > vdd / 2
    if not np.any(down):
        raise SimulationError("the phase detector registers no feedback edge with the reference held low")
    registered = float(feedback[np.argmax(down)])

    # the supply ramp couples charge out of vctrl before that edge
    sample = min(SUPPLY_RAMP, float(feedback[0]) - SAMPLE_BEFORE)
    state = (float(np.interp(sample, time, table["v(xpll.vctrl)"])),
             float(np.interp(sample, time, table["v(xpll.vmid)"])))
    change = filter_start(state, (vlock, vmid), sample, relax, capacitors)
    start["vctrl"] += change[0]
    start["vmid"] += change[1]

    # a pulse with its gap needs this much time after its feedback edge
    room = PULSE_AFTER + PULSE_WIDTH + 2 * REFERENCE_EDGE + PULSE_GAP
    figures = {"pattern_changes": 0}
    step = 0
    while step < START_CORRECTIONS:
        early = feedback[(feedback > registered - period / 4) & (feedback < aligned - period / 4)]
        if len(early) and aligned - early[-1] < room:
            raise SimulationError(f"the feedback edge at {early[-1] * 1e9:.3f} ns leaves no room for a pulse before "
                                  f"the aligned edge at {aligned * 1e9:.3f} ns")
        # a feedback edge that the next one follows closely leaves down on for it, so one pulse clears both
        kept = [edge for edge, after in zip(early, list(early[1:]) + [math.inf]) if after - edge >= room]
        start["pulses"] = tuple(float(edge) + PULSE_AFTER - DRIVER_DELAY for edge in kept)
        start["edges"] = judged_edges(aligned)
        name = f"cycles_align_{step + figures['pattern_changes']}"
        run = TransistorRun(folder, name, band, trim, vlock, start, judged_end(aligned))
        kept = None
        try:
            table = run.advance(aligned + SAMPLE_AFTER)
            feedback = clock.rising_edges(table["time"], table["v(xpll.fb)"], vdd / 2)
            found = first_regular_edge(feedback, period)
            if found is None and aligned + SAMPLE_AFTER < FIRST_EDGE_SEARCH:
                table = run.advance(FIRST_EDGE_SEARCH)
                feedback = clock.rising_edges(table["time"], table["v(xpll.fb)"], vdd / 2)
                found = first_regular_edge(feedback, period)
            if found is None:
                raise SimulationError(f"{name}: no feedback edge a period after the one before it")
            time = table["time"]

            # the dividers' start-up can count differently after a change of the start; then the regular edge of
            # this run is aligned afresh
            if abs(found - lock_error - aligned) > period / 4:
                if figures["pattern_changes"] == PATTERN_CHANGES:
                    raise SimulationError(f"the dividers' start-up changed {PATTERN_CHANGES + 1} times")
                figures["pattern_changes"] += 1
                aligned = found - lock_error
                continue

            ref = clock.rising_edges(time, table["v(ref)"], vdd / 2)
            ref = ref[np.abs(ref - aligned) < period / 4]
            if len(ref) == 0:
                raise SimulationError(f"{name}: no reference edge near {aligned * 1e9:.3f} ns")
            sample = float(ref[0]) - SAMPLE_BEFORE
            state = (float(np.interp(sample, time, table["v(xpll.vctrl)"])),
                     float(np.interp(sample, time, table["v(xpll.vmid)"])))
            error = float(clock.nearest_offsets(feedback, ref[:1])[0]) - lock_error
            figures[f"align_{step}_ps"] = error * 1e12
            figures[f"filter_{step}_mv"] = (state[0] - vlock) * 1e3
            figures[f"middle_{step}_mv"] = (state[1] - vmid) * 1e3
            # a run after the first that lands within START_TOLERANCE of the settled error goes on as the judged
            # run: its reference already holds the judged edges
            if step >= 1 and abs(error) <= START_TOLERANCE:
                kept = run
                step += 1
                break
        finally:
            if kept is None:
                cpu += run.close()
        # the filter's charge alone is corrected, by an equal change of both starts, because a change of their
        # difference grows back by exp(sample / relax) and then alters the dividers' start-up. the last run
        # moves the reference alone, so that the filter start it was made with stays
        if step < START_CORRECTIONS - 1:
            change = filter_charge(state, (vlock, vmid), capacitors)
            start["vctrl"] += change
            start["vmid"] += change
        aligned += error
        step += 1
    figures["runs"] = step
    figures["raise_mv"] = (start["vctrl"] - vlock) * 1e3
    figures["middle_raise_mv"] = (start["vmid"] - vmid) * 1e3
    figures["pulses"] = len(start["pulses"])
    figures["continued"] = int(kept is not None)
    return start, aligned, cpu, figures, kept


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
RESISTOR_SCALES = {"": 1.0, "k": 1e3, "m": 1e-3, "g": 1e9}


def filter_cell(netlist):
    text = Path(netlist).read_text(errors="replace")
    found = re.search(r"(?ims)^\.subckt\s+lf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not found:
        raise SimulationError("the netlist has no lf cell")
    return found.groups()


def filter_resistor(netlist):
    """Resistance from vctrl to vmid in the lf cell, without the corner's common scale factor."""
    control, middle, _, body = filter_cell(netlist)
    total = 0.0
    for first, second, number, suffix in re.findall(r"(?im)^r\w*\s+(\S+)\s+(\S+)\s+\{?([\d.]+)([kmg]?)", body):
        if {first.lower(), second.lower()} == {control.lower(), middle.lower()}:
            value = float(number) * RESISTOR_SCALES[suffix.lower()]
            total = value if total == 0 else total * value / (total + value)
    if not total:
        raise SimulationError("the lf cell has no resistor from vctrl to vmid")
    return total


def corner_parameter(header, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", Path(header).read_text(errors="replace"))
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise SimulationError(f"the corner header has no number for {name}") from None
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"the corner header gives {name} = {value}")
    return value


def filter_capacitors(netlist):
    """Capacitance from vctrl and from vmid to ground in the lf cell, without the corner's common scale factor."""
    control, middle, ground, body = filter_cell(netlist)
    totals = {control.lower(): 0.0, middle.lower(): 0.0}
    for first, second, number, suffix in re.findall(r"(?im)^c\w*\s+(\S+)\s+(\S+)\s+\{?([\d.]+)([fpnum])", body):
        nodes = {first.lower(), second.lower()}
        for node in totals:
            if nodes == {node, ground.lower()}:
                totals[node] += float(number) * SCALES[suffix.lower()]
    if not all(totals.values()):
        raise SimulationError("the lf cell has no capacitor from vctrl or vmid to ground")
    return totals[control.lower()], totals[middle.lower()]


def steady_run(folder, band, trim, vlock, start, aligned):
    """The judged run repeated from its start with the reference left unstepped; its table and CPU seconds."""
    twin = dict(start, edges=judged_edges(aligned, step=0.0))
    run = TransistorRun(folder, "cycles_steady", band, trim, vlock, twin, judged_end(aligned))
    try:
        table = run.advance(run.end)
    finally:
        cpu = run.close()
    return table, cpu


def step_agreement(table, steady, vdd, params, band, trim, aligned, vlock):
    """Model against transistors over the CYCLES reference edges from the step, which follows edge `aligned`.

    The transistor loop's response is the stepped run's errors less those of its steady twin, and the model's is
    its own from lock at the lock point vlock.
    """
    stepped = agreement.edge_states(table["time"], table["v(ref)"], table["v(xpll.fb)"], table["v(xpll.vctrl)"],
                                    table["v(xpll.vmid)"], vdd / 2)
    still = agreement.edge_states(steady["time"], steady["v(ref)"], steady["v(xpll.fb)"], steady["v(xpll.vctrl)"],
                                  steady["v(xpll.vmid)"], vdd / 2)
    for name, edges in (("transistor", stepped[0]), ("steady", still[0])):
        if len(edges) < aligned + 1 + CYCLES:
            raise SimulationError(f"the {name} run holds {len(edges)} reference edges, the step needs "
                                  f"{aligned + 1 + CYCLES}")
    apart = np.max(np.abs(stepped[1][:aligned + 1] - still[1][:aligned + 1]))
    if apart > TWIN_TOLERANCE:
        raise SimulationError(f"the steady run's errors up to the aligned edge differ from the transistor run's by "
                              f"{apart * 1e12:.3f} ps")
    judged = slice(aligned + 1, aligned + 1 + CYCLES)
    moved = stepped[0][judged] - still[0][judged]
    if np.max(np.abs(moved - agreement.STEP)) > TWIN_TOLERANCE:
        raise SimulationError(f"the judged reference edges lie {np.min(moved) * 1e12:.3f} to "
                              f"{np.max(moved) * 1e12:.3f} ps from the steady run's, not the step")

    measured = agreement.step_response(stepped[1][judged], still[1][judged], 1 / REFERENCE_HZ)
    predicted = agreement.step_prediction(params, band, trim, REFERENCE_HZ, agreement.STEP, CYCLES, vlock)
    scale = agreement.gain_fit(params, band, trim, REFERENCE_HZ, agreement.STEP, measured, vlock)
    return {
        "step_ps": agreement.STEP * 1e12,
        "step_first_ps": float(measured[0]) * 1e12,
        "step_last_ps": float(measured[-1]) * 1e12,
        "step_model_first_ps": float(predicted[0]) * 1e12,
        "step_model_last_ps": float(predicted[-1]) * 1e12,
        "step_steady_walk_ps": float(still[1][aligned + CYCLES] - still[1][aligned]) * 1e12,
        "step_agree_pct": agreement.step_agreement_pct(measured, predicted, agreement.STEP),
        "step_scale": scale,
        "step_gain_pct": agreement.gain_pct(scale),
    }


def cycles(folder, vdd, params, band, trim, vlock, vmid, bias, lock_error):
    """Ten cycles from a reference phase step of agreement.STEP at the edge after the aligned one, started in lock.

    The step stays inside the lock criterion, so the judged cycles show the pump's correction while they hold
    lock, and the same cycles are compared with the model's response to the step.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    on_control, on_middle = filter_capacitors(netlist)
    cscale = corner_parameter(header, "cscale")
    relax = filter_resistor(netlist) * corner_parameter(header, "rscale") * on_control * on_middle / (
        on_control + on_middle) * cscale
    start, aligned, cpu, start_figures, run = start_in_lock(folder, vdd, band, trim, vlock, vmid, bias, lock_error,
                                                            relax, (on_control * cscale, on_middle * cscale))
    period = 1 / REFERENCE_HZ
    if run is None:
        # the last start correction moved the reference: the judged run starts afresh from it
        start["edges"] = judged_edges(aligned)
        run = TransistorRun(folder, "cycles", band, trim, vlock, start, judged_end(aligned))
    try:
        table = run.advance(run.end)
    finally:
        more = run.close()
    ref = clock.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    before = int(np.sum(ref < aligned - period / 2))
    figures = lock_figures.cycle_figures(table, vdd, DIVIDE, CYCLES, CORRECTION_THRESHOLD, lock_error,
                                         (on_control, on_middle), before + 1, hold=lock_figures.PHASE_LIMIT)
    steady, steady_cpu = steady_run(folder, band, trim, vlock, start, aligned)
    agreed = step_agreement(table, steady, vdd, params, band, trim, before, vlock)
    for name, value in logic_figures(table, vdd, band, trim).items():
        figures[f"logic_{name}"] = value
    for name, value in start_figures.items():
        figures[f"start_{name}"] = value
    figures["cpu_s"] = cpu + more + steady_cpu
    figures["sim_time_ns"] = table["time"][-1] * 1e9
    return figures, agreed


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"lock_bench: the environment lacks {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        params, band, trim, chosen, characterise_cpu = choose_codes(folder, corner)
        print(f"characterise_cpu_s = {characterise_cpu:.1f}")
        print(f"band = {band}")
        print(f"trim = {trim}")
        print(f"model_coldstart_us = {chosen['coldstart_us']:.3f}")

        # the ring's expansion point is its supply at lock; the filter's is the control voltage that gives it
        vfit = loop.ring_lock_volts(params, band, REFERENCE_HZ)
        if vfit is None:
            raise SimulationError(f"band {band} does not reach {DIVIDE * REFERENCE_HZ / 1e9:g} GHz in the model")
        vlock = loop.control_volts(params, vfit)
        tap = loop.need(params, f"tap_volts_{MIDDLE_TAP}")
        frequency, conductance = ring_model(params, band, vfit)
        print(f"model_vlock_v = {vlock:.5f}")
        print(f"model_vreg_v = {vfit:.5f}")
        print(f"tap_v = {tap:.5f}")
        print(f"ring_kvco_ghz_per_v = {frequency[1] / 1e9:.3f}")
        print(f"ring_current_ma = {conductance[0] * vfit * 1e3:.4f}")
        print(f"pump_current_ua = {loop.need(params, f'pump_amps_{trim}') * 1e6:.3f}")

        error0, settled_model, first, most = settle_plan(params, band, trim, vlock, tap)
        print(f"settle_model_cycles = {settled_model}")
        print(f"settle_first_check = {first}")
        print(f"settle_most_cycles = {most}")
        settled = settle(folder, vdd, band, trim, frequency, conductance, vfit, tap, error0, first, most)
        for name, value in settled.items():
            print(f"settle_{name} = {value:.6g}")

        start = lock_point(folder, vdd, band, frequency, vfit, settled)
        for name, value in start.items():
            print(f"lockpoint_{name} = {value:.6g}")

        vmid = start["vctrl_v"] + settled["vmid_v"] - settled["vctrl_v"]
        bias = start["buffer_start_v"]
        transistor, agreed = cycles(folder, vdd, params, band, trim, start["vctrl_v"], vmid, bias,
                                    settled["phase_error_ps"] * 1e-12)
        for name, value in transistor.items():
            print(f"cycles_{name} = {value:.6g}")
        for name, value in agreed.items():
            print(f"{name} = {value:.6g}")
    except (SimulationError, clock.InputError, characterise.CharacterisationError, codes.CodeError,
            loop.ParameterError) as error:
        print(f"lock_bench: {corner}: {error}", file=sys.stderr)
        return 1

    locked = (settled["locked"] == 1 and settled["logic_held"] == 1 and transistor["count_ok"] == 1
              and transistor["correction_ok"] == 1 and transistor["hold_ok"] == 1 and transistor["logic_held"] == 1)
    print(f"locked = {int(locked)}")
    print(f"logic_band = {transistor['logic_band_end']}")
    print(f"logic_trim = {transistor['logic_trim_end']}")
    print(f"logic_lock = {transistor['logic_lock_end']}")
    print(f"logic_lol = {transistor['logic_lol_end']}")
    print(f"spur_dbc = {transistor['spur_dbc']:.2f}")
    print(f"power_mw = {transistor['power_mw']:.4f}")
    print(f"agree_step_pct = {agreed['step_agree_pct']:.2f}")
    print(f"agree_gain_pct = {agreed['step_gain_pct']:.2f}")
    print(f"agree_scale = {agreed['step_scale']:.4f}")
    print(f"agree_pct = {agreement.agreement_pct(agreed['step_agree_pct'], agreed['step_scale']):.2f}")
    total = characterise_cpu + settled["cpu_s"] + start["cpu_s"] + transistor["cpu_s"]
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
