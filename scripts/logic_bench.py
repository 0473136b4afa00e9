import argparse
import math
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "rtl" / "pll_model"
RESET_BENCH = ROOT / "benches" / "logic" / "pll_ctrl_reset.sv"
RTL = [ROOT / "rtl" / name for name in ("pll_ctrl.sv", "pll_window.sv", "pll_counter.sv")]
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
TYPICAL = CORNERS[0]
SLOW = CORNERS[1]

DIVIDE = 8
COLD_STARTS = ((375e6, "3p0"), (437.5e6, "3p5"), (500e6, "4p0"))
PUMP_LIMIT_VOLTS = 0.56
END_BAND_VOLTS = 0.47
CALIBRATION_BAND = 3
PRODUCT_TARGET = 157e-6 * 1e9
HOLD_WINDOWS = 100
JITTER_PS = 30
SWEEP_TARGETS = 8
SWEEP_SEED = 11
NEEDED = ([f"ring_volts_{n}" for n in range(5)] + [f"ring_hz_{b}_{n}" for b in range(8) for n in range(5)]
          + [f"pump_amps_{t}" for t in range(8)] + [f"tap_volts_{k}" for k in range(3)])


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
    return need(values, locked=1, search_fail=0)


def write_slow_ring(params_path, params, scale, folder):
    """A copy of a parameter file with every ring frequency scaled."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"slow_ring_{scale:.4f}_{Path(params_path).name}"
    lines = [f"# {Path(params_path).name} with the ring frequencies scaled by {scale:.4f} (logic bench)"]
    for key, value in params.items():
        lines.append(f"{key} {value * scale if key.startswith('ring_hz_') else value:.10g}")
    copy.write_text("\n".join(lines) + "\n")
    return copy


def unreachable(params_path, params, margin):
    # a ring slowed until the target lies the margin beyond band 0 where the pump runs out of headroom
    fref = 500e6
    scale = DIVIDE * fref / (margin * ring_frequency(params, 0, PUMP_LIMIT_VOLTS))
    slow = write_slow_ring(params_path, params, scale, ROOT / "build" / "logic_bench")
    values = run_model(slow, "coldstart", fref=fref, limit_us=60.0)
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


def reference_scale(params_path, params):
    products = []
    codes = []
    for fref in (375e6, 500e6):
        values = run_model(params_path, "calibrate", fref=fref, band=CALIBRATION_BAND)
        if "trim" not in values or "ring_gain_hz_per_v" not in values:
            return ["no trim or gain printed"]
        code = int(values["trim"])
        codes.append(code)
        products.append(params[f"pump_amps_{code}"] * values["ring_gain_hz_per_v"])
    step = params["pump_amps_4"] / params["pump_amps_3"]
    if within_one_step(products, step):
        return []
    return [f"codes {codes[0]} and {codes[1]} give products {products[0] * 1e-3:.1f} and "
            f"{products[1] * 1e-3:.1f} uA GHz/V"]


def product_in_window(product, step, code):
    """True when pump current times gain is within one trim step of the target, or past it at an end code."""
    ratio = product / PRODUCT_TARGET
    if code == 0 and ratio > 1:
        return True
    if code == 7 and ratio < 1:
        return True
    return 1 / step <= ratio <= step


def calibration_codes(paths, params):
    # the fastest band at the fast corner has the highest gain, the slowest band at the slow corner the lowest
    reasons = []
    for corner, band in ((CORNERS[2], 0), (SLOW, 7)):
        values = run_model(paths[corner], "calibrate", fref=437.5e6, band=band)
        if "trim" not in values or "ring_gain_hz_per_v" not in values:
            return ["no trim or gain printed"]
        code = int(values["trim"])
        product = params[corner][f"pump_amps_{code}"] * values["ring_gain_hz_per_v"]
        step = params[corner]["pump_amps_4"] / params[corner]["pump_amps_3"]
        if not product_in_window(product, step, code):
            reasons.append(f"band {band} at {corner}: code {code} gives {product * 1e-3:.1f} uA GHz/V")
    return reasons


def locked_jitter(params_path):
    values = run_model(params_path, "hold", fref=500e6, jitter_ps=float(JITTER_PS), seed=7, windows=HOLD_WINDOWS,
                       limit_us=60.0)
    return need(values, hold_windows=HOLD_WINDOWS, hold_off_target=0, hold_lock_drops=0, capture_violations=0,
                locked_after_hold=1)


def reference_step(params_path):
    values = run_model(params_path, "step", fref=375e6, fref_after=500e6, limit_us=40.0)
    reasons = need(values, relocked=1)
    if "lol_us" not in values:
        reasons.append("no loss of lock")
    return reasons


def warm_start(params_path, params):
    fref = 437.5e6
    band = min(range(8), key=lambda b: abs(ring_frequency(params, b, params["tap_volts_1"]) - DIVIDE * fref))
    values = run_model(params_path, "warm", fref=fref, band_reset=band, trim_reset=3, limit_us=20.0)
    return need(values, locked=1, preset_after_release=0, codes_changed=0, warm_disturbed_cycles=0, band=band, trim=3)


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
    generator = random.Random(SWEEP_SEED)
    missed = []
    for _ in range(SWEEP_TARGETS):
        target = generator.uniform(3.0e9, 4.0e9)
        values = run_model(params_path, "coldstart", fref=target / DIVIDE)
        if values.get("locked") != 1 or values.get("search_fail") != 0:
            missed.append(f"{target * 1e-9:.4f} GHz")
    return [f"no lock at {', '.join(missed)}"] if missed else []


def reset_test():
    """Icarus takes pll_ctrl through reset and counts the output bits left unknown."""
    folder = ROOT / "build" / "rtl" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_ctrl_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH)] + [str(p) for p in RTL],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr.strip().splitlines()[0])
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    values = parse_output(done.stdout)
    if done.returncode != 0 or not isinstance(values.get("reset_unknown_bits"), float):
        raise BenchError("the reset test did not report its unknown bits")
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
        ("locked_jitter", lambda: locked_jitter(typical)),
        ("reference_step", lambda: reference_step(typical)),
        ("warm_start", lambda: warm_start(typical, params[TYPICAL])),
        ("registers", lambda: registers(typical)),
        ("reset_search", lambda: reset_search(typical)),
        ("target_sweep", lambda: target_sweep(typical)),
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
