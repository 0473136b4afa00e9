import argparse
import math
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

import codes

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "rtl" / "pll_model"
RESET_BENCH = ROOT / "benches" / "logic" / "pll_ctrl_reset.sv"
RTL = [ROOT / "rtl" / name for name in ("pll_ctrl.sv", "pll_window.sv", "pll_presence.sv", "pll_counter.sv")]
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
TYPICAL = CORNERS[0]
SLOW = CORNERS[1]

DIVIDE = 8
COLD_STARTS = ((375e6, "3p0"), (437.5e6, "3p5"), (500e6, "4p0"))
PUMP_LIMIT_VOLTS = 0.56
END_BAND_VOLTS = 0.47
CALIBRATION_BAND = 3
STRONG_PUMP = 1.6
WEAK_DOWN = 0.7
HOLD_WINDOWS = 100
JITTER_PS = 30
SWEEP_TARGETS = 8
SWEEP_SEED = 11
OFFSETS = (0.002, 0.01, 0.03)
WINDOW_SETTINGS = (0, 1, 2)
LOSS_SLIP = 2
BEYOND_BAND = 1.005
WRITE_WINDOWS = 40
REFERENCE_STOP_US = 2.0
# the reference stops 125 cycles into the second window after lock, so that the window spanning its absence ends on
# the cycle in which the presence trip is taken
REFERENCE_STOP_CYCLES = 125
SLOW_DRIFT = -0.0005
FORCED_TRIM = 2
START_TRIM = 3
FORCED_LIMIT_US = 80.0
DRIFT_LIMIT_US = 300.0
TRIP_CYCLES = 20
# a cold start takes up to about 35 us at 375 MHz, most of it in the calibration's counts
COLD_START_US = 40.0
NEEDED = ([f"ring_volts_{n}" for n in range(5)] + [f"ring_hz_{b}_{n}" for b in range(8) for n in range(5)]
          + [f"pump_amps_{t}" for t in range(8)] + [f"tap_volts_{k}" for k in range(3)] + ["r1_ohm", "cal_ohm"])


class BenchError(Exception):
    pass


class ModelError(Exception):
    pass


def read_params(path):
    """Key and value pairs of a model parameter file; a missing needed key or an unreadable line is an error."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a key and a value: {line}") from None
    missing = [key for key in NEEDED if key not in values]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing[:4])}")
    return values


def interpolate(points, values, x):
    """Linear between points, along the end segments outside them, as the model interpolates."""
    n = 0
    while n < len(points) - 2 and x > points[n + 1]:
        n += 1
    return values[n] + (values[n + 1] - values[n]) / (points[n + 1] - points[n]) * (x - points[n])


def regulator_volts(params, vctrl):
    """The regulator's dc map from vctrl to the ring's supply, as the model applies it (unity where not given)."""
    if not all(f"ldo_vreg_volts_{n}" in params for n in range(3)):
        return vctrl
    return interpolate([params[f"ldo_vin_volts_{n}"] for n in range(3)],
                       [params[f"ldo_vreg_volts_{n}"] for n in range(3)], vctrl)


def ring_frequency(params, band, volts):
    """Ring frequency as the model interpolates it: linear between points, along the end segments outside."""
    points = [params[f"ring_volts_{n}"] for n in range(5)]
    hertz = [params[f"ring_hz_{band}_{n}"] for n in range(5)]
    n = 0
    while n < len(points) - 2 and volts > points[n + 1]:
        n += 1
    slope = (hertz[n + 1] - hertz[n]) / (points[n + 1] - points[n])
    return max(0.0, hertz[n] + slope * (volts - points[n]))


def parse_output(text):
    """The model's `name = value` lines; a value that is not a number is kept as text."""
    values = {}
    for line in text.splitlines():
        found = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not found:
            continue
        name, value = found.groups()
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


def run_model(params_path, case, **options):
    command = [str(MODEL), "--params", str(params_path), "--case", case]
    for name, value in options.items():
        command += ["--" + name.replace("_", "-"), f"{value:.10g}" if isinstance(value, float) else str(value)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    values = parse_output(done.stdout)
    if done.returncode == 2 or "model error" in done.stdout:
        raise BenchError(f"model error in {case}: " + " ".join(
            line for line in done.stdout.splitlines() if "model error" in line))
    if done.returncode != 0:
        assertions = [line for line in done.stdout.splitlines() if line.startswith("assertion failed")]
        raise ModelError(f"model exit {done.returncode}" + (f" ({assertions[0]})" if assertions else ""))
    if values.get("finished") != 1:
        raise ModelError(f"{case} did not finish within its step limit")
    return values


def need(values, **expected):
    """Reasons for each named value that differs from what is expected; a missing value is a reason too."""
    reasons = []
    for name, wanted in expected.items():
        if name not in values:
            reasons.append(f"no {name}")
        elif values[name] != wanted:
            reasons.append(f"{name} = {values[name]:g}, expected {wanted:g}")
    return reasons


def within_one_step(products, step):
    """True when the largest and smallest of the products are at most one trim step apart."""
    if len(products) < 2 or min(products) <= 0:
        return False
    return max(products) / min(products) <= step * (1 + 1e-9)


# cases: each returns a list of reasons, empty when it passes
def cold_start(params_path, fref):
    values = run_model(params_path, "coldstart", fref=fref)
    return need(values, locked=1, search_fail=0, lol=0)


def write_variant(params_path, changed, name, what):
    """A copy of a parameter file with the changed values, written under build/logic_bench."""
    folder = ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{name}_{Path(params_path).name}"
    lines = [f"# {Path(params_path).name} with {what} (logic bench)"]
    lines += [f"{key} {value:.10g}" for key, value in changed.items()]
    copy.write_text("\n".join(lines) + "\n")
    return copy


def write_slow_ring(params_path, params, scale):
    """A copy of a parameter file with every ring frequency scaled."""
    changed = {key: value * scale if key.startswith("ring_hz_") else value for key, value in params.items()}
    return write_variant(params_path, changed, f"slow_ring_{scale:.4f}", f"the ring frequencies scaled by {scale:.4f}")


def write_pump(params_path, params, up_scale, down_scale, name):
    """A copy with every code's up current scaled, and its down current given as a scaled copy of the up current."""
    changed = {key: value for key, value in params.items() if not key.startswith("pump_dn_amps_")}
    for code in range(8):
        changed[f"pump_amps_{code}"] = params[f"pump_amps_{code}"] * up_scale
        changed[f"pump_dn_amps_{code}"] = changed[f"pump_amps_{code}"] * down_scale
    return write_variant(params_path, changed, name,
                         f"the up currents scaled by {up_scale:g} and the down currents {down_scale:g} of them")


def unreachable(params_path, params, margin):
    # a ring slowed until the target lies the margin beyond band 0 where the pump runs out of headroom, with the
    # ring's supply taken through the regulator's dc map as the model takes it
    fref = 500e6
    scale = DIVIDE * fref / (margin * ring_frequency(params, 0, regulator_volts(params, PUMP_LIMIT_VOLTS)))
    slow = write_slow_ring(params_path, params, scale)
    values = run_model(slow, "coldstart", fref=fref, limit_us=COLD_START_US + 20.0)
    return need(values, search_fail=1, locked=0, band=0)


def count_stop(params_path):
    values = run_model(params_path, "count_stop", fref=437.5e6, stop_count_us=1.0)
    reasons = need(values, search_fail=1, locked=0)
    if values.get("fail_after_stop_us", math.inf) > 2.0:
        reasons.append(f"search_fail {values.get('fail_after_stop_us')} us after the stop")
    return reasons


def end_band(params_path, params):
    target = ring_frequency(params, 0, END_BAND_VOLTS)
    at_tap = ring_frequency(params, 0, params["tap_volts_1"])
    values = run_model(params_path, "coldstart", fref=target / DIVIDE)
    reasons = need(values, locked=1, search_fail=0, band=0)
    if target / at_tap < 1.125:
        reasons.append(f"target only {target / at_tap:.3f} times band 0 at the middle tap")
    return reasons


def calibrate(params_path, band, fref=437.5e6):
    """Kept code and the ratio of its true Imin (R1 + Rtap) Kvco to the logic's target."""
    values = run_model(params_path, "calibrate", fref=fref, band=band)
    reasons = need(values, search_fail=0)
    for name in ("trim", "true_product", "target_product"):
        if name not in values:
            reasons.append(f"no {name} printed")
    if reasons:
        return None, None, reasons
    return int(values["trim"]), values["true_product"] / values["target_product"], []


def reference_scale(params_path, params):
    ratios = []
    codes = []
    for fref in (375e6, 500e6):
        code, ratio, reasons = calibrate(params_path, CALIBRATION_BAND, fref)
        if reasons:
            return reasons
        codes.append(code)
        ratios.append(ratio)
    step = params["pump_amps_4"] / params["pump_amps_3"]
    if within_one_step(ratios, step):
        return []
    return [f"codes {codes[0]} and {codes[1]} give {ratios[0]:.3f} and {ratios[1]:.3f} of the target"]


def product_in_window(ratio, step, code):
    """True when the loop-gain product is within one trim step of the target, or past it at an end code."""
    if code == 0 and ratio > 1:
        return True
    if code == 7 and ratio < 1:
        return True
    return 1 / step <= ratio <= step


def calibration_codes(paths, params):
    # the fastest band at the fast corner has the highest gain, the slowest band at the slow corner the lowest
    reasons = []
    for corner, band, low in ((CORNERS[2], 0, True), (SLOW, 7, False)):
        code, ratio, problems = calibrate(paths[corner], band)
        if problems:
            return problems
        step = params[corner]["pump_amps_4"] / params[corner]["pump_amps_3"]
        if not product_in_window(ratio, step, code) or (code >= 4 if low else code <= 4):
            reasons.append(f"band {band} at {corner}: code {code} gives {ratio:.3f} of the target")
    return reasons


def calibration_pump(params_path, params):
    # the same ring with a stronger and a weaker pump: the code must move against the current
    codes = {}
    reasons = []
    step = params["pump_amps_4"] / params["pump_amps_3"]
    for name, scale in (("strong", STRONG_PUMP), ("nominal", 1.0), ("weak", 1 / STRONG_PUMP)):
        path = params_path if scale == 1.0 else write_pump(params_path, params, scale, 1 - params["pump_mismatch"],
                                                           f"pump_{name}")
        code, ratio, problems = calibrate(path, CALIBRATION_BAND)
        if problems:
            return [f"{name}: {problem}" for problem in problems]
        codes[name] = code
        if not product_in_window(ratio, step, code):
            reasons.append(f"{name} pump: code {code} gives {ratio:.3f} of the target")
    if not codes["strong"] < codes["nominal"] < codes["weak"]:
        reasons.append(f"codes {codes['strong']}, {codes['nominal']} and {codes['weak']} for pump currents "
                       f"{STRONG_PUMP:g}, 1 and {1 / STRONG_PUMP:.3f} times")
    return reasons


def true_product(params, band, code, up_scale, down_scale):
    """The product that the calibration aims at, in the logic's units, for a pump whose up currents are scaled and
    whose down currents are a share of them, as the model prints it: the smaller current times R1 and cal_ohm times
    the ring gain over the span of the up and down steps."""
    resistance = params["r1_ohm"] + params["cal_ohm"]
    up_amps = params[f"pump_amps_{code}"] * up_scale
    down_amps = up_amps * down_scale
    tap = params["tap_volts_1"]
    up_volts = tap + up_amps * resistance
    down_volts = tap - down_amps * resistance
    gain = ((ring_frequency(params, band, regulator_volts(params, up_volts))
             - ring_frequency(params, band, regulator_volts(params, down_volts))) / (up_volts - down_volts))
    return min(up_amps, down_amps) * resistance * gain * codes.CAL_WINDOW / (32 * codes.REFERENCE_STEP_HZ)


def centred_scale(params, band, code, down_scale):
    """The scale of the up currents that puts the code's product at the target, found by a few fixed-point steps
    because the gain is taken over a span that grows with the current."""
    scale = 1.0
    for _ in range(8):
        scale *= codes.CAL_TARGET / true_product(params, band, code, scale, down_scale)
    return scale


def calibration_every_code(params_path, params):
    # a pump scaled so that each code in turn lies at the middle of its window must be kept at that code
    reasons = []
    step = params["pump_amps_4"] / params["pump_amps_3"]
    down_scale = 1 - params["pump_mismatch"]
    for code in range(8):
        scale = centred_scale(params, CALIBRATION_BAND, code, down_scale)
        path = write_pump(params_path, params, scale, down_scale, f"pump_code_{code}")
        kept, ratio, problems = calibrate(path, CALIBRATION_BAND)
        if problems:
            reasons += [f"code {code}: {problem}" for problem in problems]
        elif kept != code or not product_in_window(ratio, step, kept):
            reasons.append(f"pump at {scale:.3f} times for code {code}: code {kept} gives {ratio:.3f} of the target")
    return reasons


def calibration_weak_down(params_path, params):
    # down current 30 % under the up current: the loop's gain is the down current's, so the code must rise
    nominal, _, problems = calibrate(params_path, CALIBRATION_BAND)
    weak = write_pump(params_path, params, 1.0, WEAK_DOWN, "weak_down")
    code, ratio, more = calibrate(weak, CALIBRATION_BAND)
    if problems or more:
        return problems + more
    reasons = []
    step = params["pump_amps_4"] / params["pump_amps_3"]
    if code <= nominal:
        reasons.append(f"code {code} with the weak down current, {nominal} without")
    if not product_in_window(ratio, step, code):
        reasons.append(f"code {code} gives {ratio:.3f} of the target with the down current")
    return reasons


def calibration_zero_step(params_path, params):
    # no down current: the down step is zero, so the cold start must fail and keep the band it found
    fref = 437.5e6
    found = run_model(params_path, "coldstart", fref=fref)
    dead = write_pump(params_path, params, 1.0, 0.0, "no_down")
    values = run_model(dead, "coldstart", fref=fref, limit_us=30.0)
    return need(values, search_fail=1, locked=0, band=found.get("band", -1))


def window_cycles(setting):
    return 32 << setting


def offset_lol_bound_us(offset, setting, fref):
    """Latest lol after the count clock moves off by the offset: the slip of LOSS_SLIP counts that sets it, plus
    the count that the phase of the grid may take, plus the window in which it is found."""
    if offset == 0:
        raise ValueError("no offset, no bound")
    reference_cycles = (LOSS_SLIP + 0.5) * 4 / abs(offset) + window_cycles(setting)
    return reference_cycles / fref * 1e6


def middle_band(params, fref):
    """The band whose ring runs nearest eight times the reference at the middle tap."""
    return min(range(8), key=lambda b: abs(ring_frequency(params, b, params["tap_volts_1"]) - DIVIDE * fref))


def offset_after_lock(params_path, params):
    # the lock monitor alone is judged here, so each run starts with band and trim forced, without the search and
    # the calibration, which the cold-start cases cover
    fref = 437.5e6
    band = middle_band(params, fref)
    reasons = []
    for setting in WINDOW_SETTINGS:
        for offset in OFFSETS:
            for signed in (-offset, offset):
                bound = offset_lol_bound_us(signed, setting, fref)
                values = run_model(params_path, "offset", fref=fref, window=setting, offset=signed, start_band=band,
                                   start_trim=START_TRIM, limit_us=30.0 + 2 * bound)
                name = f"window {window_cycles(setting)}, {signed * 100:+g} %"
                problems = need(values, locked=1, offset_lol=1, offset_search_fail=0)
                late = values.get("lol_after_offset_us", math.inf)
                if not problems and late > bound:
                    problems.append(f"lol {late:.2f} us after the offset, bound {bound:.2f} us")
                reasons += [f"{name}: {problem}" for problem in problems]
    return reasons


def offset_beyond_band(params_path, params):
    # as unreachable, with the target only 0.5 % beyond band 0, run until search_fail: lock must never rise
    fref = 500e6
    scale = DIVIDE * fref / (BEYOND_BAND * ring_frequency(params, 0, regulator_volts(params, PUMP_LIMIT_VOLTS)))
    slow = write_slow_ring(params_path, params, scale)
    values = run_model(slow, "unreachable", fref=fref, limit_us=COLD_START_US + 20.0)
    return need(values, search_fail=1, locked=0, band=0, lock_rises=0)


def slow_drift_second_loss(params_path):
    # a count 0.05 % slow from the start locks, slips by 2 counts in about 125 windows and loses lock; the loss
    # must be remembered through the search and the next lock, so that search_fail comes at the second loss
    values = run_model(params_path, "drift", fref=500e6, drift=SLOW_DRIFT, limit_us=DRIFT_LIMIT_US)
    reasons = need(values, search_fail=1, drift_losses=2, lock_rises=2)
    late = values.get("fail_after_loss_cycles", math.inf)
    if not reasons and late > 2:
        reasons.append(f"search_fail {late:g} reference cycles after the second loss")
    return reasons


def band_forced_calibration(params_path, params):
    # calibration in band 6, band 0 written during its down count and band 3 during the zero count of the next one:
    # each write restarts the calibration, and the kept code rests on three counts of band 3 alone
    values = run_model(params_path, "force_calibration", fref=437.5e6, band=6, down_band=0, zero_band=3,
                       limit_us=FORCED_LIMIT_US)
    reasons = need(values, search_fail=0, locked=1, band=3, calibration_starts=3, mixed_decisions=0)
    if values.get("calibration_decisions", 0) < 1:
        reasons.append("no decision of the calibration")
    if not reasons:
        step = params["pump_amps_4"] / params["pump_amps_3"]
        ratio = values["true_product"] / values["target_product"]
        if not product_in_window(ratio, step, int(values["trim"])):
            reasons.append(f"code {int(values['trim'])} gives {ratio:.3f} of the target in band 3")
    return reasons


def trim_forced_calibration(params_path):
    # a trim forced during the first up count ends the calibration with that trim, without a decision
    values = run_model(params_path, "force_calibration", fref=437.5e6, band=3, forced_trim=FORCED_TRIM,
                       limit_us=FORCED_LIMIT_US)
    return need(values, search_fail=0, locked=1, band=3, trim=FORCED_TRIM, calibration_starts=2,
                calibration_decisions=0)


def window_write_locked(params_path):
    # 128 cycles at the start, 64 written in lock
    values = run_model(params_path, "window_write", fref=437.5e6, windows=WRITE_WINDOWS,
                       limit_us=COLD_START_US + 20.0)
    return need(values, locked=1, written_windows=WRITE_WINDOWS, written_lock_drops=0, written_lol=0,
                written_window_length=128)


def reference_loss(params_path):
    fref = 437.5e6
    values = run_model(params_path, "reference_loss", fref=fref, stop_ref_us=REFERENCE_STOP_US,
                       stop_ref_cycles=REFERENCE_STOP_CYCLES, limit_us=2 * COLD_START_US + 10.0)
    reasons = need(values, locked=1, preset_at_return=1, relocked=1, search_fail_after_return=0,
                   loss_remembered_after_return=0)
    for name in ("lol_cnt_cycles", "lock_low_cnt_cycles"):
        cycles = values.get(name, -1)
        if not 0 <= cycles <= TRIP_CYCLES:
            reasons.append(f"{name} = {cycles:g}, expected 0 to {TRIP_CYCLES}")
    # the ring must keep running on the preset tap, near the loop's own frequency
    least = 0.5 * REFERENCE_STOP_US * 1e-6 * fref * DIVIDE / 32
    if values.get("absent_cnt_cycles", 0) < least:
        reasons.append(f"only {values.get('absent_cnt_cycles', 0):g} cnt_clk cycles while the reference was away")
    if values.get("cold_starts_after_return", 0) < 1:
        reasons.append("no cold start after the reference returned")
    return reasons


def locked_jitter(params_path):
    values = run_model(params_path, "hold", fref=500e6, jitter_ps=float(JITTER_PS), seed=7, windows=HOLD_WINDOWS,
                       limit_us=COLD_START_US + 40.0)
    return need(values, hold_windows=HOLD_WINDOWS, hold_off_target=0, hold_lock_drops=0, capture_violations=0,
                locked_after_hold=1, lol_after_hold=0)


def reference_step(params_path):
    values = run_model(params_path, "step", fref=375e6, fref_after=500e6, limit_us=2 * COLD_START_US + 10.0)
    reasons = need(values, relocked=1)
    if "lol_us" not in values:
        reasons.append("no loss of lock")
    return reasons


def warm_start(params_path, params):
    fref = 437.5e6
    band = middle_band(params, fref)
    values = run_model(params_path, "warm", fref=fref, band_reset=band, trim_reset=START_TRIM, limit_us=20.0)
    return need(values, locked=1, preset_after_release=0, codes_changed=0, warm_disturbed_cycles=0, band=band,
                trim=START_TRIM)


def registers(params_path):
    values = run_model(params_path, "registers", fref=437.5e6)
    return need(values, register_errors=0, locked=1)


def reset_search(params_path):
    values = run_model(params_path, "reset", fref=437.5e6, reset_at_us=1.0, band_reset=6, trim_reset=1)
    reasons = need(values, reset_output_errors=0, locked=1)
    if values.get("state_before_reset") not in (1, 2, 3):
        reasons.append("the reset did not fall in the band search")
    return reasons


def target_sweep(params_path):
    # the band search and the lock are swept; the trim is forced, which skips the calibration's counts
    generator = random.Random(SWEEP_SEED)
    missed = []
    for _ in range(SWEEP_TARGETS):
        target = generator.uniform(3.0e9, 4.0e9)
        values = run_model(params_path, "coldstart", fref=target / DIVIDE, start_trim=START_TRIM)
        if values.get("locked") != 1 or values.get("search_fail") != 0:
            missed.append(f"{target * 1e-9:.4f} GHz")
    return [f"no lock at {', '.join(missed)}"] if missed else []


def reset_test():
    """Icarus takes pll_ctrl through three resets; the register and output bits left unknown, where its
    behaviour checks all passed."""
    folder = ROOT / "build" / "rtl" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_ctrl_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH)] + [str(p) for p in RTL],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + (compiled.stderr.strip().splitlines() or ["no message"])[0])
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    values = parse_output(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"the reset test exited with {done.returncode}")
    for name in ("reset_unknown_bits", "reset_errors"):
        if not isinstance(values.get(name), float):
            raise BenchError(f"the reset test did not report {name}")
    if values["reset_errors"] > 0:
        found = [line for line in done.stdout.splitlines() if line.startswith("reset_error:")]
        raise BenchError(f"the reset test found {int(values['reset_errors'])} errors: " + "; ".join(found[:3]))
    return int(values["reset_unknown_bits"])


def cases(params_dir):
    paths = {corner: Path(params_dir) / f"model_params_{corner}.txt" for corner in CORNERS}
    params = {corner: read_params(path) for corner, path in paths.items()}
    typical = paths[TYPICAL]
    found = []
    for corner in CORNERS:
        for fref, name in COLD_STARTS:
            found.append((f"coldstart_{name}ghz_{corner}", lambda p=paths[corner], f=fref: cold_start(p, f)))
    found += [
        ("unreachable_far", lambda: unreachable(typical, params[TYPICAL], 1.25)),
        # 2 % at the pump limit leaves the count one short of the target where the loop stops, a little below it
        ("unreachable_near", lambda: unreachable(typical, params[TYPICAL], 1.02)),
        ("count_stop", lambda: count_stop(typical)),
        ("end_band", lambda: end_band(paths[SLOW], params[SLOW])),
        ("reference_scale", lambda: reference_scale(typical, params[TYPICAL])),
        ("calibration_codes", lambda: calibration_codes(paths, params)),
        ("calibration_pump", lambda: calibration_pump(typical, params[TYPICAL])),
        ("calibration_every_code", lambda: calibration_every_code(typical, params[TYPICAL])),
        ("calibration_weak_down", lambda: calibration_weak_down(typical, params[TYPICAL])),
        ("calibration_zero_step", lambda: calibration_zero_step(typical, params[TYPICAL])),
        ("locked_jitter", lambda: locked_jitter(typical)),
        ("reference_step", lambda: reference_step(typical)),
        ("warm_start", lambda: warm_start(typical, params[TYPICAL])),
        ("registers", lambda: registers(typical)),
        ("reset_search", lambda: reset_search(typical)),
        ("target_sweep", lambda: target_sweep(typical)),
        ("offset_after_lock", lambda: offset_after_lock(typical, params[TYPICAL])),
        ("offset_beyond_band", lambda: offset_beyond_band(typical, params[TYPICAL])),
        ("slow_drift_second_loss", lambda: slow_drift_second_loss(typical)),
        ("band_forced_calibration", lambda: band_forced_calibration(typical, params[TYPICAL])),
        ("trim_forced_calibration", lambda: trim_forced_calibration(typical)),
        ("window_write_locked", lambda: window_write_locked(typical)),
        ("reference_loss", lambda: reference_loss(typical)),
    ]
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench of pll_ctrl around the loop model")
    parser.add_argument("--params-dir", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--only", nargs="*", help="run only the named cases")
    arguments = parser.parse_args(argv)

    try:
        built = subprocess.run(["make", "--no-print-directory", "rtl"], cwd=ROOT, capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError("make rtl failed: " + (built.stdout + built.stderr).strip()[-400:])
        selected = cases(arguments.params_dir)
        if arguments.only:
            selected = [(name, run) for name, run in selected if name in arguments.only]
        failures = 0
        for name, run in selected:
            try:
                reasons = run()
            except ModelError as error:
                reasons = [str(error)]
            if reasons:
                failures += 1
                print(f"case {name}: FAIL {'; '.join(reasons)}", flush=True)
            else:
                print(f"case {name}: pass", flush=True)
        unknown = reset_test()
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(selected)}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
