import math
import os
import re
from pathlib import Path

import numpy as np

import characterise
from characterise import CharacterisationError

FREQUENCY = np.logspace(3, 10, 71)
REPORT_HZ = (1e6, 1e8)
TOP_DEVICES = 5
BOLTZMANN = 1.380649e-23
RESISTOR_TOLERANCE = 0.05
UNPLACED = 1e-3

# ring node capacitors a band bit switches in, and the fixed one, in farad before the corner's scale
RING_FIXED = 100e-15
RING_BAND = (50e-15, 100e-15, 200e-15)

BUFFER_NODES = ("o1", "x", "p1", "n1", "p2", "n2", "clkp")
DIVIDER_NODES = ("clkdiv",) + tuple(f"{node}_{stage}" for stage in (1, 2, 3) for node in ("s2", "m", "q"))
PATH_NODES = ("a",) + BUFFER_NODES + DIVIDER_NODES
STATES = ("low", "mid", "high")
EDGE_START = 2e-9
EDGE_STOP = 4.5e-9

# held nodes of each cell instance of the held path: cell, then cell node to path node, None off the path.
# the slicer input is off the summed path, because its resistor to o1 would cancel there
INSTANCES = {"xbuf": ("buf", {"a": None, **{node: node for node in BUFFER_NODES + ("clkdiv",)}})}
for _stage in (1, 2, 3):
    INSTANCES[f"xdiv{_stage}"] = ("div2", {"clk": "clkdiv" if _stage == 1 else f"q_{_stage - 1}", "s1": None,
                                           "s2": f"s2_{_stage}", "m": f"m_{_stage}", "q": f"q_{_stage}"})
# loads of the last stage, whose gate noise lands on it
LOADS = {"xdiv4": "q_3", "xpfd": "q_3"}
SUPPLIES = {"vdd", "vss", "0"}


# noise tables
def wrdata_table(path):
    """Column names and rows of a wrdata file."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    return names, data


def read_noise_table(path, frequency=FREQUENCY):
    """wrdata table of a noise plot: frequency, then onoise vectors as amplitude densities; returns the total
    and each device's one-sided power density."""
    names, data = wrdata_table(path)
    if not names or data.ndim != 2 or data.shape[1] != len(names):
        raise CharacterisationError(f"{path}: {len(names)} names for {data.shape[-1]} columns")
    if data.shape[0] != len(frequency) or not np.allclose(data[:, 0], frequency, rtol=1e-6):
        raise CharacterisationError(f"{path}: the frequencies are not those of the sweep")
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, index)
    if "onoise_spectrum" not in columns:
        raise CharacterisationError(f"{path} has no onoise_spectrum")
    total = data[:, columns["onoise_spectrum"]] ** 2
    devices = {name[len("onoise_"):]: data[:, columns[name]] ** 2 for name in device_names(columns)}
    if not devices:
        raise CharacterisationError(f"{path} has no per-device noise")
    return data[:, 0], total, devices


def device_names(names):
    """Per-device totals among onoise vectors; a name that extends another by _<source> is one of its sources."""
    names = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = []
    for name in names:
        head, _, tail = name.rpartition("_")
        parent = False
        while head and not parent:
            parent = head in known and "." not in tail
            head, _, more = head.rpartition("_")
            tail = more + "_" + tail
        if not parent:
            totals.append(name)
    return totals


def largest(frequency, devices, count=TOP_DEVICES, points=REPORT_HZ):
    """The largest per-device densities at each report frequency, name to A^2/Hz or V^2/Hz."""
    result = {}
    for hertz in points:
        index = int(np.argmin(np.abs(np.log(frequency / hertz))))
        if abs(math.log(frequency[index] / hertz)) > 1e-6:
            raise CharacterisationError(f"the sweep has no point at {hertz:.3g} Hz")
        ranked = sorted(devices.items(), key=lambda item: -item[1][index])[:count]
        result[hertz] = {name: float(value[index]) for name, value in ranked}
    return result


def check_sum(path, total, devices):
    """The device densities must add up to the total, or a source was lost or counted twice."""
    summed = np.sum(list(devices.values()), axis=0)
    if np.max(np.abs(summed / total - 1)) > 1e-3:
        raise CharacterisationError(f"{path}: the device densities add up to {np.max(summed / total):.4g} of the total")


# filter
def resistor_norton(frequency, resistance, capacitance, kelvin):
    """One-sided current density of R1's thermal noise into a held vctrl, R1 in series with C1."""
    x = 2j * np.pi * np.asarray(frequency) * resistance * capacitance
    return 4 * BOLTZMANN * kelvin / resistance * np.abs(x / (1 + x)) ** 2


def corner_kelvin():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"the environment lacks the corner's temperature {error}") from None


def netlist_path():
    try:
        return os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise CharacterisationError("the environment lacks SIGNOFF_NETLIST") from None


def trim_bits(trim):
    if not isinstance(trim, (int, np.integer)) or not 0 <= trim < characterise.TRIMS:
        raise CharacterisationError(f"trim code {trim!r} is not one of 0 to {characterise.TRIMS - 1}")
    return int(trim)


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise CharacterisationError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CharacterisationError(f"{name} must be positive, not {value}")
    return value


def pump_noise(folder, vctrl, trim):
    """Current noise into a held vctrl from the pump with both currents on, and from R1 of the filter."""
    folder = Path(folder)
    parameters = {"control": positive("vctrl", vctrl), "trim": trim_bits(trim)}
    _, seconds = characterise.simulate(folder, "pump_noise", "pump_noise.sp", parameters,
                                       ["pump_noise.dat", "filter_noise.dat"])
    frequency, pump, devices = read_noise_table(folder / "pump_noise.dat")
    check_sum("pump_noise.dat", pump, devices)
    # the filter's hold also takes the leakage noise of the pump's off preset switches on vmid, so only
    # the lf cell's own devices count
    _, total, held = read_noise_table(folder / "filter_noise.dat")
    check_sum("filter_noise.dat", total, held)
    cell = [value for name, value in held.items() if ".xlf." in f".{name}."]
    if not cell:
        raise CharacterisationError("filter_noise.dat has no noise from the lf cell")
    resistor = np.sum(cell, axis=0)

    values = characterise.filter_values(netlist_path(), characterise.corner_scales())
    expected = resistor_norton(frequency, values["r1_ohm"], values["c1_farad"], corner_kelvin())
    error = float(np.max(np.abs(resistor / expected - 1)))
    if error > RESISTOR_TOLERANCE:
        raise CharacterisationError(f"the filter's noise departs from 4kT/R1 behind C1 by {error:.1%}")
    return {"frequency_hz": frequency, "pump_psd": pump, "resistor_psd": resistor, "resistor_error": error,
            "devices": largest(frequency, devices), "cpu_s": seconds}


# regulator
def ring_capacitance(band, cscale):
    """Ring capacitance on vreg: about half of the three nodes are high at any time, each on vreg through
    its pmos. Only the band capacitors are counted, not the devices' own, so this is an underestimate."""
    if not isinstance(band, (int, np.integer)) or not 0 <= band < characterise.BANDS:
        raise CharacterisationError(f"band {band!r} is not one of 0 to {characterise.BANDS - 1}")
    node = RING_FIXED + sum(value for bit, value in enumerate(RING_BAND) if band >> bit & 1)
    return 1.5 * node * cscale


def regulator_noise(folder, vctrl, band, ring_amps):
    """Voltage noise at vreg with vin held, the ring replaced by its running conductance."""
    folder = Path(folder)
    control = positive("vctrl", vctrl)
    parameters = {"control": control, "ring_siemens": positive("ring_amps", ring_amps) / control,
                  "ring_farad": ring_capacitance(band, characterise.corner_scales()["cscale"])}
    _, seconds = characterise.simulate(folder, "ldo_noise", "ldo_noise.sp", parameters, ["ldo_noise.dat"])
    frequency, total, devices = read_noise_table(folder / "ldo_noise.dat")
    check_sum("ldo_noise.dat", total, devices)
    return {"frequency_hz": frequency, "vreg_psd": total, "devices": largest(frequency, devices), "cpu_s": seconds}


# edges
def cell_devices(netlist, cell):
    """Devices of one cell: name to (type letter, channel or resistor nodes, gate node or None)."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist)
    if not found:
        raise CharacterisationError(f"the netlist has no {cell} cell")
    ports = found.group(1).lower().split()
    devices = {}
    for line in found.group(2).lower().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "nmr":
            continue
        if fields[0][0] == "r":
            devices[fields[0]] = ((fields[1], fields[2]), None)
        else:
            devices[fields[0]] = ((fields[1], fields[3]), fields[2])
    return ports, devices


def node_owners(netlist, instances=INSTANCES, loads=LOADS):
    """Path node of each noisy device in the held path, by instance.device. A device feeds the path node on
    its channel, or one reached through an internal node of a stack; failing that, the path node on its gate."""
    owners = {}
    for instance, (cell, binding) in instances.items():
        ports, devices = cell_devices(netlist, cell)
        internal = {}
        for name, (channel, _) in devices.items():
            for node in channel:
                internal.setdefault(node, []).append(name)
        for name, (channel, gate) in devices.items():
            reached = set()
            seen = set()
            queue = list(channel)
            while queue:
                node = queue.pop()
                if node in seen or node in SUPPLIES:
                    continue
                seen.add(node)
                if node in binding:
                    if binding[node]:
                        reached.add(binding[node])
                elif node not in ports:
                    for other in internal.get(node, []):
                        queue.extend(devices[other][0])
            if len(reached) > 1:
                raise CharacterisationError(f"{instance}.{name} feeds {', '.join(sorted(reached))}")
            if reached:
                owners[f"{instance}.{name}"] = reached.pop()
            elif binding.get(gate):
                owners[f"{instance}.{name}"] = binding[gate]
    return owners, loads


def node_noise(devices, owners, loads, copy, total):
    """Sum per-device densities of one held copy by path node. Devices that touch the path by neither
    channel nor gate (dummy loads behind an unheld node) may leave at most UNPLACED of the total."""
    nodes = {}
    unplaced = np.zeros_like(total)
    for name, value in devices.items():
        parts = name.split(".")
        if len(parts) < 3 or parts[1] != copy:
            unplaced = unplaced + value
            continue
        owner = owners.get(".".join(parts[2:4])) or loads.get(parts[2])
        if owner is None:
            unplaced = unplaced + value
            continue
        nodes[owner] = nodes.get(owner, 0) + value
    if np.max(unplaced / total) > UNPLACED:
        raise CharacterisationError(f"{np.max(unplaced / total):.2%} of the path noise has no path node")
    return nodes


def node_capacitance(path, nodes=PATH_NODES):
    """Capacitance to ground of each path node from the current of its hold source, real and imaginary
    columns after the frequency, at a single frequency."""
    names, data = wrdata_table(path)
    if data.shape != (1, 1 + 2 * len(nodes)) or len(names) != data.shape[1] or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path} does not hold one point of {len(nodes)} complex currents")
    capacitance = {}
    for n, node in enumerate(nodes):
        if names[1 + 2 * n] != f"i(v.xmid.v_{node})":
            raise CharacterisationError(f"{path}: column {names[1 + 2 * n]} where {node} was expected")
        value = -data[0, 2 + 2 * n] / (2 * np.pi * data[0, 0])
        if value <= 0:
            raise CharacterisationError(f"node {node} shows {value:.3g} F")
        capacitance[node] = float(value)
    return capacitance


def edges(time, wave, start, stop):
    """Least mid-swing slew and longest 10-90 % transition over the edges of one node in the window."""
    inside = (time >= start) & (time <= stop)
    low, high = float(np.min(wave[inside])), float(np.max(wave[inside]))
    swing = high - low
    if swing <= 0:
        raise CharacterisationError("a node does not move")
    slews = []
    transitions = []
    for rising in (True, False):
        middle = characterise.crossings(time, wave, low + swing / 2, rising)
        first = characterise.crossings(time, wave, low + (0.1 if rising else 0.9) * swing, rising)
        last = characterise.crossings(time, wave, low + (0.9 if rising else 0.1) * swing, rising)
        for t in middle[(middle > start) & (middle < stop)]:
            index = np.searchsorted(time, t)
            slews.append(abs(wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))
            before = first[first < t]
            after = last[last > t]
            if len(before) and len(after):
                transitions.append(after[0] - before[-1])
    if not slews or not transitions:
        raise CharacterisationError("a node has no whole edge in the window")
    return min(slews), max(transitions), swing


def edge_variance(white, transition, capacitance, slew):
    """Timing variance of one edge: white current noise integrated on the node over the whole transition,
    referred through the slew at mid-swing."""
    return white * transition / (2 * capacitance ** 2) / slew ** 2


def settled_variance(kelvin, capacitance, slew):
    """Timing variance from a node behind a large resistor, whose noise settles to kT/C long before an edge,
    so every edge sees that stationary variance."""
    return BOLTZMANN * kelvin / capacitance / slew ** 2


def edge_jitter(folder, vdd):
    """Upper bounds of the rms jitter the buffer adds to an output edge and the dividers to a feedback edge.
    Each node's noise is its held current density at the rail or mid level that gives the most, the least
    over 10 to 100 GHz so flicker is left out; it is taken over the whole 10-90 % transition, where the real
    noise is lower for most of it, and on the node's capacitance to ground alone, which leaves out the Miller
    share of the coupling to its neighbours. The nodes add in quadrature."""
    folder = Path(folder)
    vdd = positive("vdd", vdd)
    frequency = np.logspace(10, 11, 6)
    _, noise_seconds = characterise.simulate(folder, "edge_noise", "edge_noise.sp", {"part": 0},
                                             [f"edge_{state}.dat" for state in STATES] + ["edge_admittance.dat"])
    _, wave_seconds = characterise.simulate(folder, "edge_wave", "edge_noise.sp",
                                            {"part": 1, "tstop": EDGE_STOP}, ["edge_wave.dat"])

    try:
        netlist = Path(netlist_path()).read_text(errors="replace")
    except OSError as error:
        raise CharacterisationError(f"cannot read the netlist: {error.strerror}") from None
    owners, loads = node_owners(netlist)
    white = {}
    for state in STATES:
        path = folder / f"edge_{state}.dat"
        _, total, devices = read_noise_table(path, frequency)
        check_sum(path.name, total, devices)
        for node, value in node_noise(devices, owners, loads, f"x{state}", total).items():
            white[node] = max(white.get(node, 0.0), float(np.min(value)))

    capacitance = node_capacitance(folder / "edge_admittance.dat")

    time, *waves = characterise.read_columns(folder / "edge_wave.dat", 1 + len(PATH_NODES))
    if time[-1] < EDGE_STOP * (1 - 1e-6):
        raise CharacterisationError(f"the edge run ends at {time[-1] * 1e9:.2f} ns")
    variance = {}
    nodes = {}
    for node, wave in zip(PATH_NODES, waves):
        slew, transition, swing = edges(time, wave, EDGE_START, EDGE_STOP)
        if node == "a":
            variance[node] = settled_variance(corner_kelvin(), capacitance["a"], slew)
        else:
            if node not in white:
                raise CharacterisationError(f"no device noise reached node {node}")
            variance[node] = edge_variance(white[node], transition, capacitance[node], slew)
        nodes[node] = {"white_a2_hz": white.get(node, 0.0), "farad": capacitance[node], "slew_v_s": slew,
                       "transition_s": transition, "swing_v": swing, "sigma_s": math.sqrt(variance[node])}
    buffer = math.sqrt(sum(variance[node] for node in ("a",) + BUFFER_NODES))
    divider = math.sqrt(sum(variance[node] for node in DIVIDER_NODES))
    return {"buffer_s": buffer, "divider_s": divider, "nodes": nodes,
            "frequency_hz": FREQUENCY, "cpu_s": noise_seconds + wave_seconds}
