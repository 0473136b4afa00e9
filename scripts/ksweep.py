import argparse
import datetime
import math
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ksweep"
OUTPUT = ROOT / "doc" / "k_sweep.rst"
PLOT = ROOT / "doc" / "k_sweep.png"

K_VALUES = (0.1, 0.2, 0.3, 0.34, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
CHOSEN_K = 0.3
POINTS = (("0p30", 0.30), ("0p40", 0.40), ("0p50", 0.50))
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")

# total fins held: tails 50, each pair 100, split as 1 - k to the main side and k to the replica side
TAIL_FINS = 50
PAIR_FINS = 100
DEVICES = {"mtail_m": ("main", TAIL_FINS), "mtail_r": ("replica", TAIL_FINS), "mm_in": ("main", PAIR_FINS),
           "mm_fb": ("main", PAIR_FINS), "mr_in": ("replica", PAIR_FINS), "mr_fb": ("replica", PAIR_FINS)}

PZ_DECKS = ROOT / "benches" / "ksweep"

# a pole counts as real when its imaginary part is under this share of its magnitude
REAL_LIMIT = 1e-3
POLE_COUNT = 3

# a pz pole matches a fitted one within this share of its magnitude
PZ_MATCH = 0.05

# the stand-in for the ring must hold vreg this close to the ldo run's mean
VREG_MATCH = 5e-3

# the ldo bench reads its top control tone where the gain never falls 3 dB
TOP_TONE_MHZ = 980

# the fit of the deck's ac response stops at the first order within FIT_ERROR, and drops poles whose
# residue moves the dc gain by less than RESIDUE_FLOOR
FIT_ORDERS = range(3, 15)
FIT_ERROR = 1e-5
RESIDUE_FLOOR = 1e-4

# replica load mismatch: threshold sigma of one fin, as in the duty bench
SIGMA_ONE_FIN_V = 0.020
REPLICA_LOAD = ("mrl_n", "mrl_p")
OFFSETS = (0, 1, -1)

# running ring on vreg: the stage capacitors of band 3 (cfix, c0, c1) of three stages, connected for half
# of each period
RING_CAPACITANCE = 0.5 * 3 * (100e-15 + 50e-15 + 100e-15)


class SweepError(Exception):
    pass


def split_fins(k, total):
    replica = int(round(k * total))
    if not 0 < replica < total:
        raise SweepError(f"k = {k} leaves no fins on one side of {total}")
    return total - replica, replica


def ldo_with_k(text, k):
    """The regulator's subcircuit with its tails and pairs split as k, every other line as it is."""
    changed = 0
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in DEVICES:
            side, total = DEVICES[name]
            main, replica = split_fins(k, total)
            line, count = re.subn(r"\bnfin=\d+", f"nfin={main if side == 'main' else replica}", line)
            if count != 1:
                raise SweepError(f"no fin count on the line of {name}")
            changed += 1
        lines.append(line)
    if changed != len(DEVICES):
        raise SweepError(f"found {changed} of the {len(DEVICES)} devices of the gain split")
    return "\n".join(lines) + "\n"


def copy_project(k):
    """A copy of the circuits, benches and sign-off configuration with the regulator split as k."""
    folder = BUILD / f"k{k:.2f}"
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("circuits", "benches", "signoff", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part)
    ldo = folder / "circuits" / "ldo.sp"
    ldo.write_text(ldo_with_k(ldo.read_text(), k))
    return folder


# pole-zero deck
def parse_pz(text, need_pole=True):
    """Poles and zeros (Hz, complex) from the `print all` after ngspice's pz, which gives rad/s."""
    found = {"pole": {}, "zero": {}}
    for line in text.splitlines():
        if not re.match(r"^\s*(pole|zero)\(", line):
            continue
        match = re.match(r"^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+?)\s*,\s*(\S+)\s*$", line)
        try:
            value = complex(float(match.group(3)), float(match.group(4))) / (2 * math.pi)
        except (AttributeError, ValueError):
            raise SweepError(f"unreadable pole-zero line: {line.strip()}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise SweepError(f"pole-zero value not finite: {line.strip()}")
        found[match.group(1)][int(match.group(2))] = value
    for kind, values in found.items():
        if sorted(values) != list(range(1, len(values) + 1)):
            raise SweepError(f"the {kind}s are not numbered 1 to {len(values)}")
    if need_pole and not found["pole"]:
        raise SweepError("the pole-zero analysis printed no pole")
    return [found["pole"][n] for n in sorted(found["pole"])], [found["zero"][n] for n in sorted(found["zero"])]


def vector_fit(frequency, response, order, iterations=30):
    """Poles and residues (Hz) of a rational fit of `order` to a sampled response, and its rms relative
    error. Vector fitting with relative weights, on the response and its mirror at negative frequency."""
    scale = math.sqrt(frequency[0] * frequency[-1])
    s = 1j * np.concatenate((frequency, -frequency)) / scale
    h = np.concatenate((response, np.conj(response)))
    weight = 1 / np.abs(h)
    imag = np.geomspace(frequency[0], frequency[-1], max(order // 2, 1)) / scale
    poles = np.concatenate((-imag / 100 + 1j * imag, -imag / 100 - 1j * imag))[:order - order % 2]
    if order % 2:
        poles = np.append(poles, -1.0)

    def solve(matrix, target):
        norms = np.linalg.norm(matrix, axis=0)
        return np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms

    for _ in range(iterations):
        basis = 1 / (s[:, None] - poles[None, :])
        matrix = np.hstack((basis, np.ones((len(s), 1)), -h[:, None] * basis)) * weight[:, None]
        sigma = solve(matrix, h * weight)[order + 1:]
        poles = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(order), sigma))
        poles = np.where(poles.real > 0, -np.conj(poles), poles)
    basis = np.hstack((1 / (s[:, None] - poles[None, :]), np.ones((len(s), 1))))
    solution = solve(basis * weight[:, None], h * weight)
    error = float(np.sqrt(np.mean(np.abs((basis @ solution - h) / h) ** 2)))
    return poles * scale, solution[:order] * scale, error


def fitted_poles(frequency, response):
    """The poles that shape a response, from the lowest fit order within FIT_ERROR."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 20 or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise SweepError("too few or unusable points of the ac response to fit")
    for order in FIT_ORDERS:
        poles, residues, error = vector_fit(frequency, response, order)
        if error < FIT_ERROR:
            kept = [complex(pole) for pole, residue in zip(poles, residues)
                    if abs(residue / pole) >= RESIDUE_FLOOR * abs(response[0])]
            return sorted(kept, key=abs), order, error
    raise SweepError(f"no fit of order {FIT_ORDERS[-1]} or less comes within {FIT_ERROR:g} of the ac response")


def pole_verdict(poles, count=POLE_COUNT):
    """The `count` poles nearest the origin, whether all are real, and the least damping of a complex pair."""
    nearest = sorted(poles, key=abs)[:count]
    if len(nearest) < count:
        raise SweepError(f"{len(nearest)} poles where {count} are needed")
    complex_poles = [pole for pole in nearest if abs(pole.imag) >= REAL_LIMIT * abs(pole)]
    damping = min((-pole.real / abs(pole) for pole in complex_poles), default=None)
    return {"poles": nearest, "real": not complex_poles, "damping": damping}


def ring_conductance(volts, currents):
    """Small-signal conductance of the running ring at each point, from a quadratic through log current over
    log supply: n I / V with n the local slope."""
    if len(volts) != 3 or len(currents) != 3 or min(volts) <= 0 or min(currents) <= 0:
        raise SweepError("three positive supply voltages and ring currents are needed")
    x = np.log(volts)
    curve = np.polyfit(x, np.log(currents), 2)
    slope = np.polyval(np.polyder(curve), x)
    return [float(n * i / v) for n, i, v in zip(slope, currents, volts)]


def offset_cells(text, offset):
    """The cells with the replica load's two devices given a threshold offset of `offset` sigmas."""
    lines = []
    changed = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ldo"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        name = words[0].lower().lstrip("n") if words and inside else ""
        if name in REPLICA_LOAD:
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise SweepError(f"no fin count on the line of {name}")
            sigma = SIGMA_ONE_FIN_V / math.sqrt(int(fins.group(1)))
            line = f"{line} delvtrand={offset * sigma:.6g}"
            changed.append(sigma)
        lines.append(line)
    if len(changed) != len(REPLICA_LOAD):
        raise SweepError(f"found {len(changed)} of the {len(REPLICA_LOAD)} replica load devices in the ldo cell")
    return "\n".join(lines) + "\n", changed[0]


def pz_run(job):
    """The pole-zero deck at one point, on the netlist and bias of one k and corner, with the replica load
    offset by `offset` sigmas."""
    k, corner, point, offset, figures, run_folder = job
    run_folder = Path(run_folder)
    folder = run_folder / f"pz_{point}_{['nominal', 'plus', 'minus'][offset]}"
    folder.mkdir(parents=True, exist_ok=True)

    # a deck bench's run holds its corner header inline, ahead of the cells
    deck = (run_folder / "run.sp").read_text().splitlines()
    ends = [n for n, line in enumerate(deck) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1:
        raise SweepError(f"{run_folder}/run.sp does not include cells.spice once")
    header = folder / "header.spice"
    header.write_text("\n".join(deck[:ends[0]]) + "\n")
    cells, sigma = offset_cells((run_folder / "cells.spice").read_text(), offset)
    (folder / "cells.spice").write_text(cells)
    startup = run_folder.parents[2] / "spice" / ".spiceinit"
    if not startup.exists():
        raise SweepError(f"no {startup} from the ldo run")
    shutil.copy(startup, folder / ".spiceinit")

    parameters = {"vin0": figures["volts"], "ibias": figures["ibias"], "iring": figures["iring"],
                  "vring": figures["vreg"], "gring": figures["gring"], "cring": RING_CAPACITANCE}
    text, seconds = characterise.simulate(folder, "ldo_pz", "ldo_pz.sp", parameters, ["ldo_ac.dat"],
                                          decks=PZ_DECKS, header=header, netlist=folder / "cells.spice",
                                          bench="ksweep pole-zero deck")
    vreg = characterise.logged(text, "vreg_op")
    if offset == 0 and abs(vreg - figures["vreg"]) > VREG_MATCH:
        raise SweepError(f"k = {k}, {corner}, {point}: the deck holds vreg at {vreg:.4f} V where the ldo run "
                         f"averaged {figures['vreg']:.4f} V")

    # pz can give up before its first pole; that is counted against pz, and the fit still decides
    limited = "iteration limit reached" in text
    pz_poles, pz_zeros = parse_pz(text, need_pole=not limited)
    frequency, real, imag = characterise.read_columns(folder / "ldo_ac.dat", 3)
    response = real + 1j * imag
    poles, order, error = fitted_poles(frequency, response)
    verdict = pole_verdict(poles)
    gain = 20 * np.log10(np.abs(response) / abs(response[0]))
    below = np.nonzero(gain < -3)[0]
    bandwidth = None
    if len(below) and below[0] > 0:
        n = below[0]
        share = (gain[n - 1] + 3) / (gain[n - 1] - gain[n])
        bandwidth = float(frequency[n - 1] * (frequency[n] / frequency[n - 1]) ** share / 1e6)
    reach = 1.01 * abs(verdict["poles"][-1])
    checked = [pole for pole in pz_poles if abs(pole) <= reach]
    dominant = bool(pz_poles) and abs(min(pz_poles, key=abs) - poles[0]) < PZ_MATCH * abs(poles[0])
    verdict.update({"pz_poles": pz_poles, "pz_zeros": pz_zeros, "pz_limit": limited, "pz_dominant": dominant,
                    "vreg": vreg, "pz_agrees": all(min(abs(pole - fitted) for fitted in poles) < PZ_MATCH * abs(pole)
                                     for pole in checked),
                    "pz_checked": len(checked), "fit_poles": poles, "order": order, "error": error,
                    "sigma": sigma, "seconds": seconds, "gain_db": float(20 * np.log10(abs(response[0]))),
                    "bw_mhz": bandwidth})
    return (k, corner, point, offset), verdict


def bench_figures(log):
    """Per-point bandwidth, peaking, supply rejection, ring current and dc error printed by the ldo bench, and
    its bias current."""
    text = Path(log).read_text(errors="replace")

    def value(name):
        try:
            return characterise.logged(text, name)
        except characterise.CharacterisationError as error:
            raise SweepError(f"{log}: {error}") from None

    figures = {"ibias": value("ibias_ua") * 1e-6}
    for point, _ in POINTS:
        for name, unit in (("bw", "mhz"), ("peak", "db"), ("psr", "db"), ("iring", "ua"), ("dc_error", "mv")):
            figures[point, name] = value(f"{name}_{point}_{unit}")
    return figures


def operating_points(figures):
    """Per point: control voltage, mean vreg, mean ring current and the ring's small-signal conductance."""
    volts = [volts + figures[point, "dc_error"] * 1e-3 for point, volts in POINTS]
    currents = [figures[point, "iring"] * 1e-6 for point, _ in POINTS]
    conductances = ring_conductance(volts, currents)
    return {point: {"volts": control, "vreg": vreg, "iring": current, "gring": conductance,
                    "ibias": figures["ibias"]}
            for (point, control), vreg, current, conductance in zip(POINTS, volts, currents, conductances)}


def run_k(k, jobs, signoff, reuse=False):
    folder = BUILD / f"k{k:.2f}"
    out = folder / "run"
    returncode = "not run, reused"
    seconds = 0.0
    if not (reuse and out.exists()):
        folder = copy_project(k)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run([signoff, "sim", str(folder / "signoff" / "pll.toml"), "ldo", "-j", str(jobs),
                               "--out", str(out)], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        returncode = done.returncode
    results = {}
    for corner in CORNERS:
        run_folder = out / "spec" / "ldo" / corner
        log = run_folder / "run.log"
        if not log.exists():
            raise SweepError(f"k = {k}: no ldo run at {corner} (signoff sim: {returncode})")
        bench = bench_figures(log)
        results[corner] = {"bench": bench, "points": operating_points(bench), "folder": run_folder}
    return results, seconds


def megahertz(hertz):
    return f"{float(f'{hertz / 1e6:.3g}'):.0f}"


def pole_text(verdict):
    """The nearest poles by magnitude in MHz, a complex pair once with its damping."""
    words = []
    for pole in verdict["poles"]:
        if abs(pole.imag) < REAL_LIMIT * abs(pole):
            words.append(megahertz(abs(pole)))
        elif pole.imag > 0 or not any(other.imag > 0 and abs(other - pole.conjugate()) < 1e-6 * abs(pole)
                                      for other in verdict["poles"]):
            words.append(f"pair at {megahertz(abs(pole))}, damping {-pole.real / abs(pole):.2f}")
    return ", ".join(words) + (" (real)" if verdict["real"] else "")


def mismatch_text(poles, k, corner):
    words = []
    for offset, sign in ((1, "+"), (-1, "-")):
        verdicts = [poles[k, corner, point, offset] for point, _ in POINTS]
        if all(verdict["real"] for verdict in verdicts):
            words.append(f"{sign}1 sigma: real")
        else:
            least = min(verdict["damping"] for verdict in verdicts if not verdict["real"])
            words.append(f"{sign}1 sigma: pair, damping {least:.2f}")
    return ", ".join(words)


def is_chosen(k):
    return abs(k - CHOSEN_K) < 1e-9


def all_real(poles, k, offsets=(0,)):
    return all(poles[k, corner, point, offset]["real"] for corner in CORNERS for point, _ in POINTS
               for offset in offsets)


def rows_met(results, k):
    return all(min(results[k][corner]["bench"][point, "bw"] for point, _ in POINTS) >= 100
               and max(results[k][corner]["bench"][point, "peak"] for point, _ in POINTS) < 1
               and max(results[k][corner]["bench"][point, "psr"] for point, _ in POINTS) <= -12
               for corner in CORNERS)


def table(results, poles, run):
    sigma = next(iter(poles.values()))["sigma"]
    parts = []
    for point, volts in POINTS:
        values = [figures["gring"] * figures["vreg"] / figures["iring"] for k in K_VALUES for corner in CORNERS
                  for figures in [results[k][corner]["points"][point]]]
        parts.append(f"{min(values):.1f} to {max(values):.1f} at {volts:.2f} V")
    slopes = ", ".join(parts)
    lines = ["Regulator over its gain split k", "===============================", "",
             "The regulator's two input pairs and their tails keep "
             f"{PAIR_FINS} and {TAIL_FINS} fins in all, and k is the replica side's share of them, so of the "
             f"input transconductance. The design uses k = {CHOSEN_K}. For each k the ldo bench runs at every "
             "corner with the ring running, and gives the bandwidth from the control input, the peaking and the "
             "largest supply rejection from DC to 1 GHz at 0.30, 0.40 and 0.50 V of control.", "",
             "The poles come from the pole-zero deck of the sweep at the same k, corner and point. It holds the "
             "regulator with its bias current as the current reference delivered it in the ldo run, and the "
             "control input at the point. The running ring is replaced by a conductance and a current source "
             "that together draw the ring's mean supply current at the mean vreg of the ldo run. The conductance "
             "is the ring's small-signal conductance, n I / V, where n is the slope of log current over log "
             f"supply through the three points ({slopes}). A plain I / V would load the output n times too "
             "lightly. The ring's capacitance on vreg is taken as half of the stage capacitors of band 3 "
             f"({RING_CAPACITANCE * 1e15:.0f} fF times the corner's capacitor scale), beside the 15 pF decap, and "
             "the devices' own capacitance is left out.", "",
             "ngspice's pole-zero analysis (pz) runs on the deck, but on this circuit it stops at its iteration "
             "limit and returns only some of the poles (see the summary). The poles in the tables are therefore "
             "those of a rational fit (vector fitting) to the deck's own small-signal response from 1 MHz to "
             "1 THz, at 20 points a decade. The fit order rises until the rms relative error is under "
             f"{FIT_ERROR:g}, and poles whose residue moves the DC gain by less than {RESIDUE_FLOOR:g} are "
             "dropped. The three poles nearest the origin are listed by magnitude, followed by \"real\" when "
             f"every imaginary part is under {REAL_LIMIT:g} of the magnitude, and a complex pair is listed once "
             "with its damping. The last column repeats the pole verdict over the three points with both replica "
             f"load devices (mrl_n, mrl_p) given a threshold offset of +{sigma * 1e3:.2f} and then "
             f"-{sigma * 1e3:.2f} mV (delvtrand, 20 mV over the root of their 13 fins), and with nothing else "
             "changed.", "",
             f"Every figure comes from {run} (schematic). It ran on the working tree that this document was "
             "committed from, so it names no hash. The file is written by ``scripts/ksweep.py``.", ""]
    for corner in CORNERS:
        lines += [corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - k", "     - Bandwidth (MHz), 0.30 / 0.40 / 0.50 V", "     - Peaking (dB)",
                  "     - Supply rejection (dB)", "     - Poles at 0.30 V (MHz)", "     - Poles at 0.40 V (MHz)",
                  "     - Poles at 0.50 V (MHz)", "     - Replica load off by one sigma"]
        for k in K_VALUES:
            bench = results[k][corner]["bench"]
            lines += [f"   * - {k:g}{' (chosen)' if is_chosen(k) else ''}",
                      "     - " + " / ".join(f"{bench[point, 'bw']:.0f}" for point, _ in POINTS),
                      "     - " + " / ".join(f"{bench[point, 'peak']:.2f}" for point, _ in POINTS),
                      "     - " + " / ".join(f"{bench[point, 'psr']:.1f}" for point, _ in POINTS)]
            lines += [f"     - {pole_text(poles[k, corner, point, 0])}" for point, _ in POINTS]
            lines.append(f"     - {mismatch_text(poles, k, corner)}")
        lines.append("")
    lines += summary(results, poles)
    lines += ["Figure", "------", "", ".. image:: k_sweep.png", "",
              f"Bandwidth and supply rejection over k at every corner and point ({run}, schematic). A cross marks "
              "a point whose three nearest poles include a complex pair, a plus one where that happens only with "
              "the replica load off by one sigma. The grey lines are the regulator's rows (100 MHz, -12 dB) and "
              "the dashed line the chosen k. A bandwidth of 980 MHz is the bench's top tone, which the gain never fell "
              "3 dB below.", ""]
    return "\n".join(lines) + "\n"


def k_list(values):
    return ", ".join(f"{k:g}" for k in values) if values else "none"


def least_damping(poles, k, offsets=(0,)):
    """The least damping of a complex pair at k over every corner and point, with where it is; None if all real."""
    found = [(poles[k, corner, point, offset]["damping"], corner, point, offset) for corner in CORNERS
             for point, _ in POINTS for offset in offsets if not poles[k, corner, point, offset]["real"]]
    return min(found) if found else None


def summary(results, poles):
    real = [k for k in K_VALUES if all_real(poles, k)]
    robust = [k for k in K_VALUES if all_real(poles, k, OFFSETS)]
    good = [k for k in K_VALUES if rows_met(results, k)]
    candidates = [k for k in robust if k in good]
    least_bw = {k: min(results[k][corner]["bench"][point, "bw"] for corner in CORNERS for point, _ in POINTS)
                for k in K_VALUES}
    worst_psr = {k: max(results[k][corner]["bench"][point, "psr"] for corner in CORNERS for point, _ in POINTS)
                 for k in K_VALUES}

    lines = ["Summary", "-------", "",
             "The table gives, for each k, whether the three poles nearest the origin are real at every corner "
             "and point (nominal, and with the replica load off by one sigma either way), the least damping of "
             "a complex pair over all of them, and whether the regulator's rows are met at every corner and point "
             "(bandwidth at least 100 MHz, peaking under 1 dB, supply rejection at most -12 dB).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - k", "     - Poles real, nominal", "     - Poles real, replica off by one sigma",
             "     - Least damping", "     - Rows met", "     - Least bandwidth (MHz)",
             "     - Worst supply rejection (dB)"]
    for k in K_VALUES:
        worst = least_damping(poles, k, OFFSETS)
        lines += [f"   * - {k:g}{' (chosen)' if is_chosen(k) else ''}",
                  f"     - {'yes' if k in real else 'no'}", f"     - {'yes' if k in robust else 'no'}",
                  f"     - {'real' if worst is None else f'{worst[0]:.2f}'}", f"     - {'yes' if k in good else 'no'}",
                  f"     - {least_bw[k]:.0f}", f"     - {worst_psr[k]:.1f}"]
    lines.append("")

    words = [f"The poles are real at every corner and point for k = {k_list(real)}, and stay so with the replica "
             f"load off by one sigma for k = {k_list(robust)}. The rows are met everywhere for k = {k_list(good)}."]
    below = [k for k in K_VALUES if k not in real and real and k < min(real)]
    above = [k for k in K_VALUES if k not in real and real and k > max(real)]
    for side, ks in (("Below", below), ("Above", above)):
        if ks:
            pairs = [verdict for (k, _, _, offset), verdict in poles.items() if k in ks and offset == 0
                     and not verdict["real"]]
            magnitudes = [abs(pole) for verdict in pairs for pole in verdict["poles"]
                          if abs(pole.imag) >= REAL_LIMIT * abs(pole)]
            words.append(f"{side} that range a complex pair appears at {megahertz(min(magnitudes))} to "
                         f"{megahertz(max(magnitudes))} MHz, with damping down to "
                         f"{min(verdict['damping'] for verdict in pairs):.2f}.")
    lines += [" ".join(words), ""]

    words = []
    chosen = [poles[CHOSEN_K, corner, point, 0] for corner in CORNERS for point, _ in POINTS]
    if CHOSEN_K in real:
        words.append(f"At k = {CHOSEN_K} every pole is real at every corner and point, the second pole lying at "
                     f"{megahertz(min(abs(verdict['poles'][1]) for verdict in chosen))} MHz or more.")
    else:
        damping, corner, point, _ = least_damping(poles, CHOSEN_K)
        words.append(f"At k = {CHOSEN_K} a complex pair with damping {damping:.2f} appears at {corner}, "
                     f"{point.replace('p', '.')} V.")
    if CHOSEN_K in real and CHOSEN_K not in robust:
        damping, corner, point, offset = least_damping(poles, CHOSEN_K, OFFSETS)
        words.append(f"With the replica load off by {'+' if offset > 0 else '-'}1 sigma, {corner} at "
                     f"{point.replace('p', '.')} V shows a pair with damping {damping:.2f}.")
    if CHOSEN_K in candidates:
        words.append(f"It keeps its poles real under the replica mismatch and meets the rows with a least "
                     f"bandwidth of {least_bw[CHOSEN_K]:.0f} MHz, so it is placed inside the range that this sweep "
                     "finds.")
        others = [k for k in candidates if k != CHOSEN_K]
        if others:
            words.append("The other k that do so give " + ", ".join(
                f"{least_bw[k]:.0f} MHz and {worst_psr[k]:.1f} dB at k = {k:g}" for k in others)
                + f", against {least_bw[CHOSEN_K]:.0f} MHz and {worst_psr[CHOSEN_K]:.1f} dB here.")
        tail_main, tail_replica = split_fins(CHOSEN_K, TAIL_FINS)
        pair_main, pair_replica = split_fins(CHOSEN_K, PAIR_FINS)
        words.append(f"It puts {tail_replica} of the {TAIL_FINS} tail fins and {pair_replica} of the {PAIR_FINS} "
                     f"fins of each pair device on the replica side, so tails and pairs split alike in whole fins.")
    elif candidates:
        best = max(candidates, key=lambda k: least_bw[k])
        words.append(f"By this sweep k = {CHOSEN_K} is not the best choice. k = {best:g} keeps every pole real "
                     f"under the replica mismatch as well and meets the rows, with a least bandwidth of "
                     f"{least_bw[best]:.0f} MHz against {least_bw[CHOSEN_K]:.0f} MHz and a worst supply rejection "
                     f"of {worst_psr[best]:.1f} against {worst_psr[CHOSEN_K]:.1f} dB.")
    else:
        words.append("No k keeps every pole real under the replica mismatch and meets the rows.")
    lines += [" ".join(words), "",
              f"The least bandwidth over the corners goes from {least_bw[K_VALUES[0]]:.0f} MHz at k = "
              f"{K_VALUES[0]:g} to {least_bw[K_VALUES[-1]]:.0f} MHz at k = {K_VALUES[-1]:g}, and the worst "
              f"supply rejection from {worst_psr[K_VALUES[0]]:.1f} to {worst_psr[K_VALUES[-1]]:.1f} dB.", ""]

    limited = sum(verdict["pz_limit"] for verdict in poles.values())
    empty = sum(not verdict["pz_poles"] for verdict in poles.values())
    agreed = sum(verdict["pz_dominant"] for verdict in poles.values())
    complete = sum(verdict["pz_checked"] >= POLE_COUNT and verdict["pz_agrees"] for verdict in poles.values())
    disagreed = sum(not verdict["pz_agrees"] for verdict in poles.values())
    ratios = [verdict["bw_mhz"] / results[k][corner]["bench"][point, "bw"]
              for (k, corner, point, offset), verdict in poles.items()
              if offset == 0 and verdict["bw_mhz"] and results[k][corner]["bench"][point, "bw"] < TOP_TONE_MHZ]
    shifts = [1e3 * (verdict["vreg"] - poles[k, corner, point, 0]["vreg"])
              for (k, corner, point, offset), verdict in poles.items() if offset != 0]
    lines += [f"With the replica load off by one sigma, the deck's vreg moves by {min(shifts):.1f} to "
              f"{max(shifts):.1f} mV from its nominal value.", ""]
    lines += [f"The pz analysis stopped at its iteration limit in {limited} of its {len(poles)} runs, in {empty} "
              f"of them before it found any pole. Its lowest pole matched the fitted dominant pole within "
              f"{PZ_MATCH:.0%} in {agreed} runs, and in {complete} runs it returned all three fitted poles, each "
              f"within {PZ_MATCH:.0%} (complex pairs included). Runs in which it returned a pole up to the third "
              f"fitted one that no fitted pole matches within that share: {disagreed}. Where the ldo bench's "
              f"bandwidth lies below its top tone ({TOP_TONE_MHZ} MHz), the deck's -3 dB bandwidth is "
              f"{min(ratios):.2f} to {max(ratios):.2f} times the bench's over {len(ratios)} nominal points.", ""]
    return lines


def plot(results, poles, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.2), sharex=True)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        for (point, _), style in zip(POINTS, (":", "-", "--")):
            for axis, name in ((top, "bw"), (bottom, "psr")):
                values = {k: results[k][corner]["bench"][point, name] for k in K_VALUES}
                axis.plot(K_VALUES, list(values.values()), style, color=colour,
                          label=f"{corner}, {point.replace('p', '.')} V" if axis is top else None)
                pair = [k for k in K_VALUES if not poles[k, corner, point, 0]["real"]]
                mismatch = [k for k in K_VALUES if k not in pair
                            and not all(poles[k, corner, point, offset]["real"] for offset in OFFSETS)]
                for marked, marker in ((pair, "x"), (mismatch, "+")):
                    if marked:
                        axis.plot(marked, [values[k] for k in marked], marker, color=colour, ms=7)
    top.axhline(100, color="grey", lw=0.8)
    bottom.axhline(-12, color="grey", lw=0.8)
    for axis in (top, bottom):
        axis.axvline(CHOSEN_K, color="black", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    top.set_ylabel("bandwidth (MHz)")
    bottom.set_ylabel("supply rejection,\nDC to 1 GHz (dB)")
    bottom.set_xlabel("k, replica share of the input transconductance")
    top.set_title("regulator over k; x: complex pole pair, +: complex with replica load off 1 sigma", fontsize=9)
    figure.legend(loc="lower center", fontsize=6, ncol=3, bbox_to_anchor=(0.5, 0.025))
    figure.text(0.01, 0.005, f"{run}, schematic; scripts/ksweep.py", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(PLOT, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="regulator rows and poles over the gain split k")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse", action="store_true", help="read the ldo runs already in build/ksweep")
    args = parser.parse_args(argv)
    run = f"make ksweep on {datetime.date.today().isoformat()}, ldo bench and pole-zero deck"
    try:
        results = {}
        for k in K_VALUES:
            results[k], seconds = run_k(k, args.jobs, args.signoff, args.reuse)
            print(f"ksweep: k = {k:g} done, ldo bench {seconds:.0f} s CPU", flush=True)
        jobs = [(k, corner, point, offset, results[k][corner]["points"][point], str(results[k][corner]["folder"]))
                for k in K_VALUES for corner in CORNERS for point, _ in POINTS for offset in OFFSETS]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            poles = dict(pool.map(pz_run, jobs))
        print(f"ksweep: {len(poles)} pole-zero runs, {sum(v['seconds'] for v in poles.values()):.0f} s CPU",
              flush=True)
        text = table(results, poles, run)
        plot(results, poles, run)
    except (SweepError, characterise.CharacterisationError, OSError) as error:
        print(f"ksweep: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
