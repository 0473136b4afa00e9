import math
import os
import re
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
# the transistor loop slips more cycles than the model in the acquisition from the tap: at the fast corner it
# was still 10 ps from its static error after the model's 126 cycles
SETTLE_FACTOR = 1.3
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
START_CORRECTIONS = 3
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
CYCLE_COLUMNS = ("time", "v(ref)", "v(xpll.fb)", "v(clkp)", "v(xpll.vctrl)", "v(xpll.vmid)", "i(vsup)", "v(xpll.dn)")


class SimulationError(Exception):
    pass


def simulate(folder, name, deck, parameters, data=None, stop=None, extra=()):
    """Run one deck of the bench with the corner's header and cells, and return its log."""
    wrapper = folder / f"{name}.sp"
    lines = [f"* {name} of the lock bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {DECKS / deck}"]
    lines += [f".param {key}={value:.12g}" if isinstance(value, float) else f".param {key}={value}"
              for key, value in parameters.items()]
    lines += list(extra)
    wrapper.write_text("\n".join(lines + [".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", wrapper.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")

    # ngspice can abort a transient and still exit 0
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                             r"simulation interrupted|Undefined parameter|Unable to open", line)]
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
    """Sign of the start error and settling cycles, from the loop model started as the run starts.

    The start from the tap is a frequency error as well as the phase error. Of the two signs of the start error,
    the one whose swing dies out sooner in the model is run.
    """
    model = loop.Loop(params, band, trim, REFERENCE_HZ, vlock)
    plans = []
    for error in (START_ERROR, -START_ERROR):
        errors = model.settle(error, SETTLE_MODEL_CYCLES, tap, tap)
        plans.append((settled_after(errors, SETTLE_TOLERANCE), error))
    settled, error = min(plans)
    return error, settled, math.ceil(SETTLE_FACTOR * settled) + SETTLE_MARGIN + WINDOW_CYCLES


def settle(folder, vdd, band, trim, frequency, conductance, vfit, tap, error0, cycles):
    # the phase-domain feedback starts on a reference period boundary, see the deck
    tref = math.ceil((SETTLE_START + error0) * REFERENCE_HZ) / REFERENCE_HZ - error0
    # a stop on the reference edge at half a period leaves ngspice a step too small to take
    stop = tref + (cycles + 0.25) / REFERENCE_HZ
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": trim, "vstart": tap, "error0": error0,
                  "tref": tref, "tstop": stop, "vfit": vfit,
                  "f0": frequency[0], "f1": frequency[1], "f2": frequency[2],
                  "g0": conductance[0], "g1": conductance[1], "g2": conductance[2]}
    simulate(folder, "settle", "settle.sp", parameters, "settle.dat", stop)
    columns = ("time", "v(ref)", "v(fb)", "v(vctrl)", "v(vmid)", "v(vreg)", "i(vsup)")
    table = clock.read_table(folder / "settle.dat", columns)
    figures, problems, (start, stop_window) = lock_figures.window_figures(
        table["time"], table["v(ref)"], table["v(fb)"], table["v(fb)"], vdd, 1, WINDOW_CYCLES
    )
    if problems:
        raise SimulationError(f"settle: {problems[0]}")
    first = clock.rising_edges(table["time"], table["v(ref)"], vdd / 2)[:1]
    figures["start_error_ps"] = float(clock.nearest_offsets(clock.rising_edges(table["time"], table["v(fb)"], vdd / 2),
                                                            first)[0]) * 1e12
    figures["vctrl_v"] = clock.mean_value(table["time"], table["v(vctrl)"], start, stop_window)
    figures["vmid_v"] = clock.mean_value(table["time"], table["v(vmid)"], start, stop_window)
    figures["vreg_v"] = clock.mean_value(table["time"], table["v(vreg)"], start, stop_window)
    figures["cpu_s"] = clock.read_cpu_seconds(folder / "settle.log")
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


def start_run(folder, name, band, trim, vlock, start, stop):
    """Transistor run with the filter started at start's vctrl and vmid and the reference of start's pulses and
    edges; the periodic source of the stimulus stays off."""
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": trim, "vlock": vlock, "vctrlstart": start["vctrl"],
                  "vmidstart": start["vmid"], "bufstart": start["bias"], "tref": 1.0,
                  "tstop": stop}
    extra = reference_source(start["pulses"], start["edges"], PULSE_WIDTH, 0.5 / REFERENCE_HZ)
    simulate(folder, name, "cycles.sp", parameters, "cycles.dat", stop, extra)
    table = clock.read_table(folder / "cycles.dat", CYCLE_COLUMNS)
    (folder / "cycles.dat").rename(folder / f"{name}.dat")
    return table, clock.read_cpu_seconds(folder / f"{name}.log")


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
    pulse follows each of them by PULSE_AFTER. Short runs past the aligned edge then measure the error and the
    filter state there, and the reference, the pulses and the filter start are corrected by what they lack.
    """
    period = 1 / REFERENCE_HZ
    start = {"vctrl": vlock, "vmid": vmid, "bias": bias, "pulses": (), "edges": ()}
    table, cpu = start_run(folder, "cycles_start", band, trim, vlock, start, FIRST_EDGE_SEARCH)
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
        start["edges"] = tuple(aligned - DRIVER_DELAY + n * period for n in range(3))
        name = f"cycles_align_{step + figures['pattern_changes']}"
        table, more = start_run(folder, name, band, trim, vlock, start, max(aligned + SAMPLE_AFTER, FIRST_EDGE_SEARCH))
        cpu += more
        time = table["time"]
        feedback = clock.rising_edges(time, table["v(xpll.fb)"], vdd / 2)

        # the dividers' start-up can count differently after a change of the start; then the regular edge of
        # this run is aligned afresh
        found = regular_edge(feedback, period)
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
        # the filter's charge alone is corrected, by an equal change of both starts, because a change of their
        # difference grows back by exp(sample / relax) and then alters the dividers' start-up. the last run
        # moves the reference alone, so that the filter start it was made with stays
        if step < START_CORRECTIONS - 1:
            change = filter_charge(state, (vlock, vmid), capacitors)
            start["vctrl"] += change
            start["vmid"] += change
        aligned += error
        step += 1
    figures["raise_mv"] = (start["vctrl"] - vlock) * 1e3
    figures["middle_raise_mv"] = (start["vmid"] - vmid) * 1e3
    figures["pulses"] = len(start["pulses"])
    return start, aligned, cpu, figures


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


def step_agreement(table, vdd, params, band, trim, aligned, lock):
    """Model against transistors over the CYCLES reference edges from the step, which follows edge `aligned`.

    The model starts from the transistor loop's departure from lock (settled error, lock point and its vmid) at the
    aligned edge, so that a filter start that the corrections left a little off is in both.
    """
    ref, errors, vctrl, vmid = agreement.edge_states(table["time"], table["v(ref)"], table["v(xpll.fb)"],
                                                     table["v(xpll.vctrl)"], table["v(xpll.vmid)"], vdd / 2)
    if len(ref) < aligned + 1 + CYCLES:
        raise SimulationError(f"the transistor run holds {len(ref)} reference edges, the step needs "
                              f"{aligned + 1 + CYCLES}")
    state = (errors[aligned], vctrl[aligned], vmid[aligned])
    predicted = agreement.step_prediction(params, band, trim, REFERENCE_HZ, agreement.STEP, CYCLES, state, lock)
    measured = errors[aligned + 1:aligned + 1 + CYCLES]
    return {
        "step_ps": agreement.STEP * 1e12,
        "step_first_ps": float(measured[0]) * 1e12,
        "step_last_ps": float(measured[-1]) * 1e12,
        "step_model_first_ps": float(predicted[0]) * 1e12,
        "step_model_last_ps": float(predicted[-1]) * 1e12,
        "step_agree_pct": agreement.step_agreement_pct(measured, predicted, agreement.STEP),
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
    start, aligned, cpu, start_figures = start_in_lock(folder, vdd, band, trim, vlock, vmid, bias, lock_error, relax,
                                                       (on_control * cscale, on_middle * cscale))
    period = 1 / REFERENCE_HZ
    start["edges"] = tuple(agreement.reference_edges(REFERENCE_HZ, aligned - DRIVER_DELAY, 1, agreement.STEP,
                                                     CYCLES + 3))
    stop = aligned + agreement.STEP + (CYCLES + 1.25) * period
    table, more = start_run(folder, "cycles", band, trim, vlock, start, stop)
    ref = clock.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    before = int(np.sum(ref < aligned - period / 2))
    figures = lock_figures.cycle_figures(table, vdd, DIVIDE, CYCLES, CORRECTION_THRESHOLD, lock_error,
                                         (on_control, on_middle), before + 1, hold=lock_figures.PHASE_LIMIT)
    agreed = step_agreement(table, vdd, params, band, trim, before, (lock_error, vlock, vmid))
    for name, value in start_figures.items():
        figures[f"start_{name}"] = value
    figures["cpu_s"] = cpu + more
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

        vfit = loop.lock_volts(params, band, REFERENCE_HZ)
        if vfit is None:
            raise SimulationError(f"band {band} does not reach {DIVIDE * REFERENCE_HZ / 1e9:g} GHz in the model")
        tap = loop.need(params, f"tap_volts_{MIDDLE_TAP}")
        frequency, conductance = ring_model(params, band, vfit)
        print(f"model_vlock_v = {vfit:.5f}")
        print(f"tap_v = {tap:.5f}")
        print(f"ring_kvco_ghz_per_v = {frequency[1] / 1e9:.3f}")
        print(f"ring_current_ma = {conductance[0] * vfit * 1e3:.4f}")
        print(f"pump_current_ua = {loop.need(params, f'pump_amps_{trim}') * 1e6:.3f}")

        error0, settled_model, count = settle_plan(params, band, trim, vfit, tap)
        print(f"settle_model_cycles = {settled_model}")
        print(f"settle_cycles = {count}")
        settled = settle(folder, vdd, band, trim, frequency, conductance, vfit, tap, error0, count)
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

    locked = (settled["locked"] == 1 and transistor["count_ok"] == 1 and transistor["correction_ok"] == 1
              and transistor["hold_ok"] == 1)
    print(f"locked = {int(locked)}")
    print(f"spur_dbc = {transistor['spur_dbc']:.2f}")
    print(f"power_mw = {transistor['power_mw']:.4f}")
    print(f"agree_pct = {agreed['step_agree_pct']:.2f}")
    total = characterise_cpu + settled["cpu_s"] + start["cpu_s"] + transistor["cpu_s"]
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
