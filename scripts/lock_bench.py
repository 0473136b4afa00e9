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
FIT_VOLTS = (0.34, 0.40, 0.46)
TRIM = 3

START_ERROR = 100e-12
SETTLE_START = 3e-9
SETTLE_CYCLES = 320
WINDOW_CYCLES = 32

CYCLES = 10
CYCLES_BEFORE = 10
LEAD = 50e-12
DRIVER_DELAY = 30e-12
FIRST_EDGE_AFTER = 2e-9
FIRST_EDGE_SEARCH = 5e-9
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


def logged_value(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise SimulationError(f"the log has no value for {name}") from None
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def ring_point(folder, band, volts):
    text = simulate(folder, f"ringfit_b{band}_{round(volts * 1000)}mv", "ringfit.sp", {"band": band, "vring": volts})
    return logged_value(text, "fit_f_hz"), -logged_value(text, "fit_i_a")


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
    return band, at_tap, frequency, conductance


def settle(folder, vdd, band, frequency, conductance):
    stop = (SETTLE_CYCLES + 0.5) / REFERENCE_HZ
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": TRIM, "vstart": TAP_VOLTS, "error0": START_ERROR, "tref": SETTLE_START,
                  "tstop": stop, "vfit": TAP_VOLTS,
                  "f0": frequency[0], "f1": frequency[1], "f2": frequency[2],
                  "g0": conductance[0], "g1": conductance[1], "g2": conductance[2]}
    text = simulate(folder, "settle", "settle.sp", parameters, "settle.dat", stop)
    columns = ("time", "v(ref)", "v(fb)", "v(vctrl)", "v(vmid)", "i(vsup)")
    table = clock.read_table(folder / "settle.dat", columns)
    figures, problems, (start, stop_window) = lock_figures.window_figures(
        table["time"], table["v(ref)"], table["v(fb)"], table["v(fb)"], vdd, 1, WINDOW_CYCLES
    )
    if problems:
        raise SimulationError(f"settle: {problems[0]}")
    figures["vctrl_v"] = clock.mean_value(table["time"], table["v(vctrl)"], start, stop_window)
    figures["vmid_v"] = clock.mean_value(table["time"], table["v(vmid)"], start, stop_window)
    figures["cpu_s"] = clock.read_cpu_seconds(folder / "settle.log")
    figures["sim_time_ns"] = table["time"][-1] * 1e9
    return figures


def first_feedback_edge(folder, vdd, band, vlock, vmid):
    """With the reference held low, the feedback edges are the same as in the run that follows until it starts.

    The first edge after the supply ramp is taken, so that the reference starts more than half a period into the run.
    """
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": TRIM, "vlock": vlock, "vmidlock": vmid,
                  "tref": 1.0, "tstop": FIRST_EDGE_SEARCH}
    simulate(folder, "cycles_start", "cycles.sp", parameters, "cycles.dat", FIRST_EDGE_SEARCH)
    table = clock.read_table(folder / "cycles.dat", CYCLE_COLUMNS)
    edges = clock.rising_edges(table["time"], table["v(xpll.fb)"], vdd / 2)
    edges = edges[edges > FIRST_EDGE_AFTER]
    if len(edges) == 0:
        raise SimulationError(f"no feedback edge between {FIRST_EDGE_AFTER * 1e9:g} and {FIRST_EDGE_SEARCH * 1e9:g} ns")
    (folder / "cycles.dat").rename(folder / "cycles_start.dat")
    return float(edges[0])


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def filter_capacitors(netlist):
    """Capacitance from vctrl and from vmid to ground in the lf cell, without the corner's common scale factor."""
    text = Path(netlist).read_text(errors="replace")
    found = re.search(r"(?ims)^\.subckt\s+lf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not found:
        raise SimulationError("the netlist has no lf cell")
    control, middle, ground, body = found.groups()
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
    """Ten cycles judged after ten more that let the start-up of the supply and the dividers die out."""
    first = first_feedback_edge(folder, vdd, band, vlock, vmid)
    tref = first - LEAD - DRIVER_DELAY
    stop = tref + (CYCLES_BEFORE + CYCLES + 0.25) / REFERENCE_HZ
    parameters = {"fref": REFERENCE_HZ, "band": band, "trim": TRIM, "vlock": vlock, "vmidlock": vmid,
                  "tref": tref, "tstop": stop}
    simulate(folder, "cycles", "cycles.sp", parameters, "cycles.dat", stop)
    table = clock.read_table(folder / "cycles.dat", CYCLE_COLUMNS)
    capacitors = filter_capacitors(os.environ["SIGNOFF_NETLIST"])
    figures = lock_figures.cycle_figures(table, vdd, DIVIDE, CYCLES, CORRECTION_THRESHOLD, lock_error, capacitors,
                                         CYCLES_BEFORE)
    figures["cpu_s"] = clock.read_cpu_seconds(folder / "cycles.log")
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
        band, at_tap, frequency, conductance = fit_ring(folder)
        for one, (hertz, _) in at_tap.items():
            print(f"ring_b{one}_ghz = {hertz / 1e9:.4f}")
        print(f"band = {band}")
        print(f"trim = {TRIM}")
        print(f"ring_kvco_ghz_per_v = {frequency[1] / 1e9:.3f}")
        print(f"ring_current_ma = {conductance[0] * TAP_VOLTS * 1e3:.4f}")

        settled = settle(folder, vdd, band, frequency, conductance)
        for name, value in settled.items():
            print(f"settle_{name} = {value:.6g}")

        transistor = cycles(folder, vdd, band, settled["vctrl_v"], settled["vmid_v"], settled["phase_error_ps"] * 1e-12)
        for name, value in transistor.items():
            print(f"cycles_{name} = {value:.6g}")
    except (SimulationError, clock.InputError) as error:
        print(f"lock_bench: {os.environ.get('SIGNOFF_CORNER', '')}: {error}", file=sys.stderr)
        return 1

    locked = settled["locked"] == 1 and transistor["count_ok"] == 1 and transistor["correction_ok"] == 1
    print(f"locked = {int(locked)}")
    print(f"spur_dbc = {transistor['spur_dbc']:.2f}")
    print(f"power_mw = {transistor['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
