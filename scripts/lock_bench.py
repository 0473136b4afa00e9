import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock  # noqa: E402
import lock_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "lock"

REFERENCE_HZ = 437.5e6
DIVIDE = 8
BANDS = range(8)
TAP_VOLTS = 0.40
FIT_VOLTS = (0.40, 0.42, 0.44)
TRIM = 3

RING_FROM = 2.5e-9
RING_STOP = 5e-9
PUMP_FROM = 3e-9
PUMP_STOP = 4e-9

START_ERROR = 100e-12
SETTLE_START = 3e-9
SETTLE_TIME_CONSTANTS = 6
WINDOW_CYCLES = 32

LOCK_FROM = 6e-9
LOCK_STOP = 12e-9
LOCK_CORRECTIONS = 2
LOCK_TOLERANCE = 100e-6

CYCLES = 10
CYCLES_BEFORE = 2
DRIVER_DELAY = 30e-12
FIRST_EDGE_AFTER = 2e-9
FIRST_EDGE_SEARCH = 4.5e-9
CORRECTION_THRESHOLD = 10e-12
CYCLE_COLUMNS = ("time", "v(ref)", "v(xpll.fb)", "v(clkp)", "v(xpll.vctrl)", "v(xpll.vmid)", "i(vsup)")


class SimulationError(Exception):
    pass


def simulate(folder, name, deck, parameters, data=None, stop=None):
    """Run one deck of the bench with the corner's header and cells, and return its log."""
    wrapper = folder / f"{name}.sp"
    lines = [f"* {name} of the lock bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {DECKS / deck}"]
    lines += [f".param {key}={value:.12g}" if isinstance(value, float) else f".param {key}={value}"
              for key, value in parameters.items()]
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


def ring_point(folder, band, volts):
    """Frequency and supply current of the ring, buffer and dividers, over whole periods after RING_FROM."""
    name = f"ringfit_b{band}_{round(volts * 1000)}mv"
    simulate(folder, name, "ringfit.sp", {"band": band, "vring": volts, "tstop": RING_STOP}, "ringfit.dat", RING_STOP)
    table = clock.read_table(folder / "ringfit.dat", ("time", "v(clkp)", "i(vring)"))
    (folder / "ringfit.dat").rename(folder / f"{name}.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency, (start, stop) = clock.steady_frequency(table["time"], table["v(clkp)"], vdd / 2, RING_FROM)
    current = -clock.mean_value(table["time"], table["i(vring)"], start, stop)
    return frequency, current, clock.read_cpu_seconds(folder / f"{name}.log")


def fit_ring(folder):
    """Band nearest the target at the middle tap, as the band search picks it, then its curve around the tap."""
    target = DIVIDE * REFERENCE_HZ
    at_tap = {}
    for band in BANDS:
        at_tap[band] = ring_point(folder, band, TAP_VOLTS)
        if at_tap[band][0] < target:
            break
    band = min(at_tap, key=lambda one: abs(at_tap[one][0] - target))
    points = [at_tap[band] if volts == TAP_VOLTS else ring_point(folder, band, volts) for volts in FIT_VOLTS]
    offsets = np.array(FIT_VOLTS) - TAP_VOLTS
    frequency = np.polyfit(offsets, [point[0] for point in points], 2)[::-1]
    conductance = np.polyfit(offsets, [point[1] / volts for point, volts in zip(points, FIT_VOLTS)], 2)[::-1]
    cpu = sum(point[2] for point in at_tap.values()) + sum(point[2] for point, volts in zip(points, FIT_VOLTS)
                                                            if volts != TAP_VOLTS)
    return band, at_tap, frequency, conductance, cpu


def fitted_frequency(frequency, volts):
    offset = volts - TAP_VOLTS
    return frequency[0] + frequency[1] * offset + frequency[2] * offset ** 2


def fitted_gain(frequency, volts):
    return frequency[1] + 2 * frequency[2] * (volts - TAP_VOLTS)


def pump_current(folder):
    """Up current of the pump at the middle tap, with the bias of the current reference."""
    simulate(folder, "pump", "pump.sp", {"vforce": TAP_VOLTS, "trim": TRIM, "tstop": PUMP_STOP}, "pump.dat", PUMP_STOP)
    table = clock.read_table(folder / "pump.dat", ("time", "i(vforce)"))
    current = clock.mean_value(table["time"], table["i(vforce)"], PUMP_FROM, PUMP_STOP)
    # the up current flows into the forced node, so into the source's positive terminal
    if not current > 0:
        raise SimulationError(f"pump: up current of {current * 1e6:.3f} uA does not flow into vctrl")
    return current, clock.read_cpu_seconds(folder / "pump.log")


def settle_cycles(frequency, current, netlist, header):
    """Reference cycles for the loop to settle from the start error, then the judged window."""
    on_control, on_middle = filter_capacitors(netlist)
    resistor = filter_resistor(netlist)
    rscale, cscale = corner_parameter(header, "rscale"), corner_parameter(header, "cscale")
    constant = clock.slowest_time_constant(frequency[1], current, resistor * rscale, on_middle * cscale,
                                           on_control * cscale, DIVIDE)
    return math.ceil(SETTLE_TIME_CONSTANTS * constant * REFERENCE_HZ) + WINDOW_CYCLES, constant


def settle(folder, vdd, band, frequency, conductance, cycles):
    # the phase-domain feedback starts on a reference period boundary, see the deck
    tref = math.ceil((SETTLE_START + START_ERROR) * REFERENCE_HZ) / REFERENCE_HZ - START_ERROR
    # a stop on the reference edge at half a period leaves ngspice a step too small to take
    stop = tref + (cycles + 0.25) / REFERENCE_HZ
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": TRIM, "vstart": TAP_VOLTS, "error0": START_ERROR,
                  "tref": tref, "tstop": stop, "vfit": TAP_VOLTS,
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


def lock_frequency(folder, name, band, vlock, vdd):
    simulate(folder, name, "lockpoint.sp", {"band": band, "vlock": vlock, "tstop": LOCK_STOP}, "lockpoint.dat",
             LOCK_STOP)
    table = clock.read_table(folder / "lockpoint.dat", ("time", "v(clkp)", "v(vreg)"))
    (folder / "lockpoint.dat").rename(folder / f"{name}.dat")
    frequency, _ = clock.steady_frequency(table["time"], table["v(clkp)"], vdd / 2, LOCK_FROM)
    return frequency, clock.read_cpu_seconds(folder / f"{name}.log")


def lock_point(folder, vdd, band, frequency, settled):
    """Control voltage at which the transistor ring runs at the target, corrected by the fitted gain."""
    target = DIVIDE * REFERENCE_HZ
    vlock = settled["vctrl_v"]
    measured, cpu = lock_frequency(folder, "lockpoint_0", band, vlock, vdd)
    figures = {"fit_error_ppm": (fitted_frequency(frequency, settled["vreg_v"]) - measured) / measured * 1e6,
               "open_loop_ghz": measured / 1e9}
    for step in range(1, LOCK_CORRECTIONS + 1):
        if abs(measured - target) <= LOCK_TOLERANCE * target:
            break
        correction = (target - measured) / fitted_gain(frequency, settled["vreg_v"])
        vlock += correction
        measured, more = lock_frequency(folder, f"lockpoint_{step}", band, vlock, vdd)
        cpu += more
        figures[f"correction_{step}_mv"] = correction * 1e3
    figures["vctrl_v"] = vlock
    figures["error_ppm"] = (measured - target) / target * 1e6
    figures["cpu_s"] = cpu
    return figures


def start_run(folder, name, band, vlock, vmid, vstart, tref, stop):
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": TRIM, "vlock": vlock, "vmidlock": vmid,
                  "vctrlstart": vstart, "tref": tref, "tstop": stop}
    simulate(folder, name, "cycles.sp", parameters, "cycles.dat", stop)
    table = clock.read_table(folder / "cycles.dat", CYCLE_COLUMNS)
    (folder / "cycles.dat").rename(folder / f"{name}.dat")
    return table, clock.read_cpu_seconds(folder / f"{name}.log")


def start_in_lock(folder, vdd, band, vlock, vmid, lock_error, relax):
    """Reference timing and starting vctrl that put the transistor loop at the settled error at its second edge.

    A run with the reference held low gives the feedback edges after the supply ramp. The reference starts one
    period before the first of them after FIRST_EDGE_AFTER, so that it clears the phase detector of the feedback
    edges of the dividers' start-up. The ramp couples charge out of vctrl, which then relaxes towards vmid with the
    time constant relax, so vctrl starts higher by what is left of that at the first reference edge. A second short
    run measures the error at the second reference edge, and the reference is moved by its offset from lock_error.
    """
    period = 1 / REFERENCE_HZ
    table, cpu = start_run(folder, "cycles_start", band, vlock, vmid, vlock, 1.0, FIRST_EDGE_SEARCH)
    time = table["time"]
    edges = clock.rising_edges(time, table["v(xpll.fb)"], vdd / 2)
    edges = edges[edges > FIRST_EDGE_AFTER]
    if len(edges) == 0:
        raise SimulationError(f"no feedback edge between {FIRST_EDGE_AFTER * 1e9:g} and {FIRST_EDGE_SEARCH * 1e9:g} ns")
    first = float(edges[0]) - lock_error - period
    gap = np.interp(first, time, table["v(xpll.vmid)"]) - np.interp(first, time, table["v(xpll.vctrl)"])
    vstart = vlock + gap * math.exp(first / relax)

    stop = first + 1.25 * period
    table, more = start_run(folder, "cycles_align", band, vlock, vmid, vstart, first - DRIVER_DELAY, stop)
    cpu += more
    ref = clock.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    feedback = clock.rising_edges(table["time"], table["v(xpll.fb)"], vdd / 2)
    if len(ref) < 2:
        raise SimulationError("the alignment run holds fewer than two reference edges")
    error = float(clock.nearest_offsets(feedback, ref[1:2])[0])
    return {"tref": first - DRIVER_DELAY + error - lock_error, "vstart": vstart, "raise_mv": (vstart - vlock) * 1e3,
            "align_ps": (error - lock_error) * 1e12, "cpu": cpu}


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


def cycles(folder, vdd, band, vlock, vmid, lock_error):
    """Ten cycles judged after the first two reference edges, started in lock."""
    on_control, on_middle = filter_capacitors(os.environ["SIGNOFF_NETLIST"])
    scale = corner_parameter(os.environ["SIGNOFF_HEADER"], "cscale") * corner_parameter(os.environ["SIGNOFF_HEADER"],
                                                                                         "rscale")
    relax = filter_resistor(os.environ["SIGNOFF_NETLIST"]) * on_control * on_middle / (on_control + on_middle) * scale
    start = start_in_lock(folder, vdd, band, vlock, vmid, lock_error, relax)
    stop = start["tref"] + (CYCLES_BEFORE + CYCLES + 0.25) / REFERENCE_HZ
    table, cpu = start_run(folder, "cycles", band, vlock, vmid, start["vstart"], start["tref"], stop)
    figures = lock_figures.cycle_figures(table, vdd, DIVIDE, CYCLES, CORRECTION_THRESHOLD, lock_error,
                                         (on_control, on_middle), CYCLES_BEFORE, hold=lock_figures.PHASE_LIMIT)
    figures["start_raise_mv"] = start["raise_mv"]
    figures["start_align_ps"] = start["align_ps"]
    figures["cpu_s"] = cpu + start["cpu"]
    figures["sim_time_ns"] = table["time"][-1] * 1e9
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"lock_bench: the environment lacks {error}", file=sys.stderr)
        return 1
    try:
        band, at_tap, frequency, conductance, ring_cpu = fit_ring(folder)
        for one, (hertz, _, _) in at_tap.items():
            print(f"ring_b{one}_ghz = {hertz / 1e9:.4f}")
        print(f"band = {band}")
        print(f"trim = {TRIM}")
        print(f"ring_kvco_ghz_per_v = {frequency[1] / 1e9:.3f}")
        print(f"ring_current_ma = {conductance[0] * TAP_VOLTS * 1e3:.4f}")
        print(f"ring_cpu_s = {ring_cpu:.1f}")

        current, pump_cpu = pump_current(folder)
        print(f"pump_current_ua = {current * 1e6:.3f}")
        print(f"pump_cpu_s = {pump_cpu:.1f}")

        count, constant = settle_cycles(frequency, current, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
        print(f"settle_time_constant_ns = {constant * 1e9:.2f}")
        print(f"settle_cycles = {count}")
        settled = settle(folder, vdd, band, frequency, conductance, count)
        for name, value in settled.items():
            print(f"settle_{name} = {value:.6g}")

        start = lock_point(folder, vdd, band, frequency, settled)
        for name, value in start.items():
            print(f"lockpoint_{name} = {value:.6g}")

        vmid = start["vctrl_v"] + settled["vmid_v"] - settled["vctrl_v"]
        transistor = cycles(folder, vdd, band, start["vctrl_v"], vmid, settled["phase_error_ps"] * 1e-12)
        for name, value in transistor.items():
            print(f"cycles_{name} = {value:.6g}")
    except (SimulationError, clock.InputError) as error:
        print(f"lock_bench: {os.environ.get('SIGNOFF_CORNER', '')}: {error}", file=sys.stderr)
        return 1

    locked = (settled["locked"] == 1 and transistor["count_ok"] == 1 and transistor["correction_ok"] == 1
              and transistor["hold_ok"] == 1)
    print(f"locked = {int(locked)}")
    print(f"spur_dbc = {transistor['spur_dbc']:.2f}")
    print(f"power_mw = {transistor['power_mw']:.4f}")
    total = ring_cpu + pump_cpu + settled["cpu_s"] + start["cpu_s"] + transistor["cpu_s"]
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
