import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ksweep"
OUTPUT = ROOT / "doc" / "k_sweep.rst"
PLOT = ROOT / "doc" / "k_sweep.png"

K_VALUES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
CHOSEN_K = 0.4
POINTS = (("0p30", 0.30), ("0p40", 0.40), ("0p50", 0.50))
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")

# total fins held: tails 50, each pair 100, split as 1 - k to the main side and k to the replica side
TAIL_FINS = 50
PAIR_FINS = 100
DEVICES = {"mtail_m": ("main", TAIL_FINS), "mtail_r": ("replica", TAIL_FINS), "mm_in": ("main", PAIR_FINS),
           "mm_fb": ("main", PAIR_FINS), "mr_in": ("replica", PAIR_FINS), "mr_fb": ("replica", PAIR_FINS)}

# a complex pair is reported when it fits the tones this much better than real poles do
COMPLEX_GAIN = 2.0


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


# poles
def pair_model(frequency, gain, real_pole, natural, damping):
    s = 1j * frequency
    return gain / (1 + s / real_pole) / (1 + 2 * damping * s / natural + (s / natural) ** 2)


def fit_pair(frequency, response):
    """Gain, one real pole and a pole pair (natural frequency, damping) fitted in log magnitude and phase."""
    measured = np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))
    bandwidth = characterise.bandwidth_from_tones(frequency, response)

    def residual(x):
        model = pair_model(frequency, math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), math.exp(x[3]))
        difference = np.log(np.abs(model)) + 1j * np.unwrap(np.angle(model)) - measured
        return np.concatenate((difference.real, difference.imag))

    guess = [math.log(abs(response[0])), math.log(bandwidth), math.log(3 * bandwidth), math.log(0.7)]
    fitted = least_squares(residual, guess, bounds=([-2, math.log(1e6), math.log(1e6), math.log(0.05)],
                                                    [2, math.log(1e12), math.log(1e12), math.log(20)]))
    gain, real_pole, natural, damping = np.exp(fitted.x)
    return float(gain), float(real_pole), float(natural), float(damping), float(np.sqrt(np.mean(fitted.fun ** 2)))


def pole_verdict(frequency, response):
    """Whether the tones show a complex pole pair: a pair with damping under 1 that fits COMPLEX_GAIN times
    better than the best set of real poles."""
    _, poles, real_rms = characterise.resolve_poles(frequency, response)
    _, _, natural, damping, pair_rms = fit_pair(frequency, response)
    complex_pair = damping < 1 and pair_rms * COMPLEX_GAIN < real_rms
    return {"real": not complex_pair, "damping": damping, "natural_hz": natural, "real_rms": real_rms,
            "pair_rms": pair_rms, "poles_hz": [pole for pole in poles if pole > 0]}


def pole_run(job):
    """The model bench's regulator deck at one control voltage, on the netlist of one k and corner."""
    k, corner, point, volts, run_folder = job
    folder = Path(run_folder) / f"poles_{point}"
    folder.mkdir(parents=True, exist_ok=True)
    # a deck bench's run holds its corner header inline, ahead of the cells
    deck = (Path(run_folder) / "run.sp").read_text().splitlines()
    ends = [n for n, line in enumerate(deck) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1:
        raise SweepError(f"{run_folder}/run.sp does not include cells.spice once")
    header = folder / "header.spice"
    header.write_text("\n".join(deck[:ends[0]]) + "\n")
    # the kit's device models load through the start-up file that signoff wrote for the run
    startup = Path(run_folder).parents[2] / "spice"
    if not (startup / ".spiceinit").exists():
        raise SweepError(f"no {startup}/.spiceinit from the ldo run")
    os.environ["SPICE_USERINIT_DIR"] = str(startup)
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(Path(run_folder) / "cells.spice")
    tstop = characterise.LDO_START + characterise.LDO_WINDOW
    characterise.simulate(folder, "ldo", "ldo.sp", {"tstop": tstop, "vin0": volts}, ["ldo.dat"])
    time, vin, vreg = characterise.read_columns(folder / "ldo.dat", 3)
    tones = np.array(characterise.LDO_TONES_MHZ) * 1e6
    response = characterise.tone_response(time, vin, vreg, characterise.LDO_START, characterise.LDO_WINDOW, tones)
    try:
        return (k, corner, point), pole_verdict(tones, response)
    except characterise.CharacterisationError:
        # flat to the top tone: every pole lies above the tones, and the fit cannot tell their kind
        return (k, corner, point), {"real": None}


def bench_figures(log):
    """Per-point bandwidth, peaking and supply rejection printed by the ldo bench."""
    text = Path(log).read_text(errors="replace")
    figures = {}
    for point, _ in POINTS:
        for name in ("bw", "peak", "psr"):
            unit = "mhz" if name == "bw" else "db"
            found = re.findall(rf"^{name}_{point}_{unit}\s*=\s*(\S+)", text, re.MULTILINE)
            if not found:
                raise SweepError(f"{log} prints no {name}_{point}_{unit}")
            figures[point, name] = float(found[-1])
    return figures


def run_k(k, jobs, signoff, reuse=False):
    folder = BUILD / f"k{k:.2f}"
    out = folder / "run"
    returncode = "not run, reused"
    if not (reuse and out.exists()):
        folder = copy_project(k)
        done = subprocess.run([signoff, "sim", str(folder / "signoff" / "pll.toml"), "ldo", "-j", str(jobs),
                               "--out", str(out)], cwd=folder, capture_output=True, text=True)
        returncode = done.returncode
    results = {}
    for corner in CORNERS:
        run_folder = out / "spec" / "ldo" / corner
        log = run_folder / "run.log"
        if not log.exists():
            raise SweepError(f"k = {k}: no ldo run at {corner} (signoff sim: {returncode})")
        results[corner] = {"bench": bench_figures(log), "folder": run_folder}
    return results


def pole_word(verdict):
    if verdict["real"] is None:
        return "above 1 GHz"
    return "real" if verdict["damping"] >= 1 else f"{verdict['damping']:.2f}"


def table(results, poles):
    lines = ["Regulator over its gain split k", "===============================", "",
             "Generated by ``scripts/ksweep.py`` (``make ksweep``). The regulator's two input pairs and their tails "
             f"keep {PAIR_FINS} and {TAIL_FINS} fins in all, and k is the replica side's share. For each k the ldo "
             "bench runs at every corner with the ring running (schematic), and gives the bandwidth from the "
             "control input, the peaking and the largest supply rejection from DC to 1 GHz at 0.30, 0.40 and "
             "0.50 V of control. The pole column gives the damping of the best fit of one real pole and a pole pair "
             "to the control tones of the model bench's regulator deck at the same points (\"real\" for a damping "
             "of 1 or more, \"above 1 GHz\" where the response is flat to the top tone). The tones reach 1 GHz, so "
             "the fit cannot see poles far above that, and a damping between 0.7 and 1 gives no peaking; the fit "
             "alone does not decide whether all three poles are real. The design uses "
             f"k = {CHOSEN_K}.", ""]
    for corner in CORNERS:
        lines += [corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - k", "     - Bandwidth (MHz), 0.30 / 0.40 / 0.50 V", "     - Peaking (dB)",
                  "     - Supply rejection (dB)", "     - Pole pair damping (fit)"]
        for k in K_VALUES:
            bench = results[k][corner]["bench"]
            verdicts = [poles[k, corner, point] for point, _ in POINTS]
            pole_text = " / ".join(pole_word(one) for one in verdicts)
            lines += [f"   * - {k:.1f}{' (chosen)' if abs(k - CHOSEN_K) < 1e-9 else ''}",
                      "     - " + " / ".join(f"{bench[point, 'bw']:.0f}" for point, _ in POINTS),
                      "     - " + " / ".join(f"{bench[point, 'peak']:.2f}" for point, _ in POINTS),
                      "     - " + " / ".join(f"{bench[point, 'psr']:.1f}" for point, _ in POINTS),
                      f"     - {pole_text}"]
        lines.append("")
    lines += summary(results, poles)
    return "\n".join(lines) + "\n"


def summary(results, poles):
    """Which k meet the rows of the regulator (bandwidth 100 MHz, peaking 1 dB, rejection -12 dB) everywhere, from
    the sweep's own figures."""
    good = []
    for k in K_VALUES:
        ok = all(min(results[k][corner]["bench"][point, "bw"] for point, _ in POINTS) >= 100
                 and max(results[k][corner]["bench"][point, "peak"] for point, _ in POINTS) <= 1
                 and max(results[k][corner]["bench"][point, "psr"] for point, _ in POINTS) <= -12
                 for corner in CORNERS)
        if ok:
            good.append(k)
    least_bw = {k: min(results[k][corner]["bench"][point, "bw"] for corner in CORNERS for point, _ in POINTS)
                for k in K_VALUES}
    worst_psr = {k: max(results[k][corner]["bench"][point, "psr"] for corner in CORNERS for point, _ in POINTS)
                 for k in K_VALUES}
    lines = ["Summary", "-------", ""]
    if good:
        lines.append(f"Bandwidth, peaking and supply rejection are within the regulator's rows at every corner and "
                     f"point for k = {', '.join(f'{k:.1f}' for k in good)}.")
    else:
        lines.append("No k keeps bandwidth, peaking and supply rejection within the regulator's rows at every "
                     "corner and point.")
    damped = [poles[k, corner, point]["damping"] for k in K_VALUES for corner in CORNERS for point, _ in POINTS
              if abs(k - CHOSEN_K) < 1e-9 and poles[k, corner, point]["real"] is not None]
    if damped:
        lines.append(f"At k = {CHOSEN_K} the fitted pair's damping is {min(damped):.2f} at the least.")
    lines.append(f"The least bandwidth over the corners falls from {least_bw[K_VALUES[0]]:.0f} MHz at k = "
                 f"{K_VALUES[0]:.1f} to {least_bw[K_VALUES[-1]]:.0f} MHz at k = {K_VALUES[-1]:.1f}, and the worst "
                 f"supply rejection moves from {worst_psr[K_VALUES[0]]:.1f} to {worst_psr[K_VALUES[-1]]:.1f} dB. "
                 f"At the chosen k = {CHOSEN_K} they are {least_bw[CHOSEN_K]:.0f} MHz and "
                 f"{worst_psr[CHOSEN_K]:.1f} dB.")
    lines.append("")
    return lines


def plot(results, poles):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        for (point, _), style in zip(POINTS, (":", "-", "--")):
            top.plot(K_VALUES, [results[k][corner]["bench"][point, "bw"] for k in K_VALUES], style, color=colour,
                     label=f"{corner}, {point.replace('p', '.')} V")
            bottom.plot(K_VALUES, [results[k][corner]["bench"][point, "psr"] for k in K_VALUES], style,
                        color=colour)
            complex_k = [k for k in K_VALUES if poles[k, corner, point]["real"] is not None
                         and poles[k, corner, point]["damping"] < 0.7]
            if complex_k:
                top.plot(complex_k, [results[k][corner]["bench"][point, "bw"] for k in complex_k], "x",
                         color=colour)
    top.axhline(100, color="grey", lw=0.8)
    bottom.axhline(-12, color="grey", lw=0.8)
    for axis in (top, bottom):
        axis.axvline(CHOSEN_K, color="black", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    top.set_ylabel("bandwidth (MHz)")
    bottom.set_ylabel("supply rejection,\nDC to 1 GHz (dB)")
    bottom.set_xlabel("k, replica share of the input transconductance")
    top.set_title("regulator over k (ldo bench, schematic); x: fitted pair damped under 0.7", fontsize=10)
    top.legend(fontsize=6, ncol=3)
    figure.text(0.01, 0.005, "generated by scripts/ksweep.py (make ksweep)", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(PLOT, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="regulator rows and poles over the gain split k")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse", action="store_true", help="read the ldo runs already in build/ksweep")
    args = parser.parse_args(argv)
    try:
        results = {}
        for k in K_VALUES:
            results[k] = run_k(k, args.jobs, args.signoff, args.reuse)
            print(f"ksweep: k = {k:.1f} done", flush=True)
        jobs = [(k, corner, point, volts, str(results[k][corner]["folder"]))
                for k in K_VALUES for corner in CORNERS for point, volts in POINTS]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            poles = dict(pool.map(pole_run, jobs))
        text = table(results, poles)
        plot(results, poles)
    except (SweepError, characterise.CharacterisationError, OSError) as error:
        print(f"ksweep: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
