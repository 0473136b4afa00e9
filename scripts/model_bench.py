import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import codes  # noqa: E402
import loop_noise  # noqa: E402
import ring_noise  # noqa: E402
from codes import loop  # noqa: E402
import jitter  # noqa: E402

REFERENCES_HZ = (375e6, 437.5e6, 500e6)
OUTPUT_LOW_HZ = 3.0e9
OUTPUT_HIGH_HZ = 4.0e9


class BenchError(Exception):
    pass


def locking_bands(params):
    """Bands whose curve reaches into the output range somewhere in the control window."""
    bands = []
    for band in range(loop.BANDS):
        points = [params[f"ring_hz_{band}_{n}"] for n in range(loop.RING_POINTS)]
        running = [hertz for hertz in points if hertz > 0]
        try:
            loop.tuning_curve(params, band)
        except loop.ParameterError:
            if any(OUTPUT_LOW_HZ <= hertz <= OUTPUT_HIGH_HZ for hertz in running):
                raise BenchError(f"band {band} runs in the output range at too few points for a curve") from None
            continue
        if running and max(running) >= OUTPUT_LOW_HZ and min(running) <= OUTPUT_HIGH_HZ:
            bands.append(band)
    return bands


def loop_rows(params, calibrate, failures=None):
    """Bandwidth and margin of every band at each reference whose target it reaches, with the calibrated trim.

    With a failures list given, a calibration that fails is listed there as (band, reference, reason) and the other
    rows go on; without it, the failure ends the run."""
    rows = []
    for band in locking_bands(params):
        volts = [params[f"ring_volts_{n}"] for n in range(loop.RING_POINTS)]
        running = [v for n, v in enumerate(volts) if params[f"ring_hz_{band}_{n}"] > 0]
        for fref in REFERENCES_HZ:
            vlock = loop.lock_volts(params, band, fref, low=min(running), high=max(running))
            if vlock is None:
                continue
            try:
                trim = calibrate(band, fref)
            except codes.CalibrationFailure as error:
                if failures is None:
                    raise
                failures.append((band, fref, str(error)))
                continue
            model = loop.Loop(params, band, trim, fref, vlock)
            rows.append({"band": band, "trim": trim, "fref": fref, "vctrl": vlock, "vreg": model.vreg,
                         "ring_gain": model.ring_gain, "regulator_gain": model.regulator_gain,
                         "bw": model.bandwidth_hz(), "pm": model.phase_margin_deg()})
    if not rows and not failures:
        raise BenchError("no band reaches eight times any of the references")
    return rows


# mismatch samples of the pump
def sample_params(params, sample):
    """The corner's parameters with one sample's pump: its up and down currents of each code at 0.40 V, and the
    control voltages that it settled at in the calibration hold with neither current, up alone and down alone."""
    changed = dict(params)
    middle = list(sample["levels"]).index(0.40)
    for code in range(loop.TRIMS):
        changed[f"pump_amps_{code}"] = float(sample["up"][code, middle])
        changed[f"pump_dn_amps_{code}"] = float(sample["down"][code, middle])
        for kind, volts in zip(("zero", "up", "down"), sample["cal"][code]):
            changed[f"cal_{kind}_volts_{code}"] = float(volts)
    return changed


def sample_rows(params, samples):
    """Loop rows of every sample with the code that the logic's rule chooses from that sample's own counts, and the
    calibrations that fail, as the logic would fail them with search_fail: seed to a list of (band, reference,
    reason)."""
    if not samples:
        raise BenchError("no pump samples")
    rows = []
    failed = {}
    for seed, sample in samples.items():
        changed = sample_params(params, sample)
        failures = []
        for row in loop_rows(changed, codes.StandIn(changed).calibrate, failures):
            row["sample"] = seed
            rows.append(row)
        if failures:
            failed[seed] = failures
    return rows, failed


def sample_extremes(rows, failed):
    """Least and greatest bandwidth and least margin over the samples, each as (value, row).

    A die whose calibration fails sets search_fail and has no loop, so the first such sample gives a least bandwidth
    and a least margin of zero. The greatest bandwidth is taken over the rows that calibrate, and is None where no
    row does, so that no figure stands for it."""
    if not rows and not failed:
        raise BenchError("no loop rows to judge")
    worst = {"bw_max": (None, None)}
    if rows:
        judged = extremes(rows)
        for name, key in (("bw_min", "bw"), ("bw_max", "bw"), ("pm_min", "pm")):
            worst[name] = (judged[name][key], judged[name])
    if failed:
        seed = min(failed)
        band, fref, _ = failed[seed][0]
        row = {"sample": seed, "band": band, "trim": None, "fref": fref}
        worst["bw_min"] = (0.0, row)
        worst["pm_min"] = (0.0, row)
    return worst


def print_samples(rows, failed):
    for seed in sorted({row["sample"] for row in rows} | set(failed)):
        own = [row for row in rows if row["sample"] == seed]
        if own:
            print(f"sample_{seed}: trims {min(row['trim'] for row in own)} to {max(row['trim'] for row in own)}, "
                  f"bandwidth {min(row['bw'] for row in own) / 1e6:.2f} to {max(row['bw'] for row in own) / 1e6:.2f} "
                  f"MHz, margin {min(row['pm'] for row in own):.1f} deg")
        for band, fref, reason in failed.get(seed, []):
            print(f"sample_{seed}: calibration fails in band {band} at {fref / 1e6:g} MHz, {reason}")
    worst = sample_extremes(rows, failed)
    for name, scale, unit in (("bw_min", 1e-6, "mhz"), ("bw_max", 1e-6, "mhz"), ("pm_min", 1.0, "deg")):
        value, row = worst[name]
        if value is None:
            print(f"samples_{name}: no sample calibrates, so no figure is given")
            continue
        print(f"samples_{name}_{unit} = {value * scale:.3f}")
        print(f"samples_{name}_seed = {row['sample']}")
        print(f"samples_{name}_band = {row['band']}")
        if row["trim"] is None:
            print(f"samples_{name}_calibration_failed = 1")
        else:
            print(f"samples_{name}_trim = {row['trim']}")
        print(f"samples_{name}_fref_mhz = {row['fref'] / 1e6:g}")
    print(f"samples_calibration_failed = {len(failed)}")


def extremes(rows):
    """The rows with the least and greatest bandwidth and the least phase margin; the first of equals."""
    if not rows:
        raise BenchError("no loop rows to judge")
    return {"bw_min": min(rows, key=lambda row: row["bw"]),
            "bw_max": max(rows, key=lambda row: row["bw"]),
            "pm_min": min(rows, key=lambda row: row["pm"])}


# random jitter, an estimate from .noise and the ring's impulse sensitivity
JITTER_GRID = np.logspace(4, 9, 101)
TABLE_GRID = np.logspace(4, 9, 51)


def ring_supply_amps(params, volts):
    """Mean ring supply current at a ring supply, interpolated over the characterised points."""
    points = [params[f"ring_volts_{n}"] for n in range(loop.RING_POINTS)]
    amps = [params[f"ring_amps_{n}"] for n in range(loop.RING_POINTS)]
    if not points[0] <= volts <= points[-1] or min(amps) <= 0:
        raise BenchError(f"no ring current for a supply of {volts:.3f} V")
    return float(np.interp(volts, points, amps))


def noise_sources(folder, params, row, vdd):
    """Every source's spectrum, measured once at the operating point of one loop row."""
    ring = ring_noise.ring_noise(folder, vdd, row["band"], row["vreg"])
    pump = loop_noise.pump_noise(folder, row["vctrl"], row["trim"])
    regulator = loop_noise.regulator_noise(folder, row["vctrl"], row["band"],
                                           ring_supply_amps(params, row["vreg"]))
    edges = loop_noise.edge_jitter(folder, vdd)
    return {"row": row, "ring": ring, "pump": pump, "regulator": regulator, "edges": edges,
            "cpu_s": ring["cpu_s"] + pump["cpu_s"] + regulator["cpu_s"] + edges["cpu_s"]}


def row_jitter(params, row, sources):
    """Jitter budget of one loop row from the sources measured at another.

    The ring keeps its timing noise, so its L(f) scales with the square of the carrier; the pump's current noise
    scales with its code's current, as in weak inversion; the regulator's and the resistor's are taken as measured.
    The pump's currents reach vctrl only for the phase detector's reset pulse in each reference period."""
    model = loop.Loop(params, row["band"], row["trim"], row["fref"], row["vctrl"])
    carrier = loop.DIVIDE * row["fref"]
    ring, pump, regulator = sources["ring"], sources["pump"], sources["regulator"]
    ring_ssb = jitter.resample(ring["frequency_hz"], ring["ssb_white"] + ring["ssb_flicker"], JITTER_GRID)
    ring_ssb = ring_ssb * (carrier / ring["f0_hz"]) ** 2
    scale = params[f"pump_amps_{row['trim']}"] / params[f"pump_amps_{sources['row']['trim']}"]
    pump_psd = jitter.gated(JITTER_GRID, scale * jitter.resample(pump["frequency_hz"], pump["pump_psd"], JITTER_GRID),
                            params["pfd_reset_s"] * row["fref"])
    resistor_psd = jitter.resample(pump["frequency_hz"], pump["resistor_psd"], JITTER_GRID)
    regulator_psd = jitter.resample(regulator["frequency_hz"], regulator["vreg_psd"], JITTER_GRID)
    edges = math.hypot(sources["edges"]["buffer_s"], sources["edges"]["divider_s"])
    return jitter.budget(model, JITTER_GRID, ring_ssb, pump_psd, resistor_psd, regulator_psd, edges)


def budget_seconds(budget, name=None):
    """The total of one row's budget, or one source's share of it, checked to be a finite figure."""
    try:
        value = budget["total_s"] if name is None else budget["jitter_s"][name]
    except (KeyError, TypeError):
        raise BenchError(f"a jitter budget lacks {'its total' if name is None else 'the ' + name + ' share'}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"a jitter budget holds {value!r} for {'its total' if name is None else 'the ' + name}")
    return float(value)


def worst_jitter(rows, budgets):
    """The row with the greatest total jitter and its budget; the first of equals."""
    if not rows or len(rows) != len(budgets):
        raise BenchError("no jitter budgets to judge")
    totals = [budget_seconds(budget) for budget in budgets]
    index = max(range(len(rows)), key=lambda n: totals[n])
    return rows[index], budgets[index]


def worst_shares(rows, budgets):
    """Each source's largest share over the rows, with its row; the first of equals.

    A source is budgeted at its own worst row, which need not be the row of the greatest total."""
    if not rows or len(rows) != len(budgets):
        raise BenchError("no jitter budgets to judge")
    shares = {}
    for name in jitter.SOURCES:
        values = [budget_seconds(budget, name) for budget in budgets]
        index = max(range(len(rows)), key=lambda n: values[n])
        shares[name] = (rows[index], values[index])
    return shares


def write_phase_noise(path, row, result, run):
    """Output phase noise of each source and their sum at the worst row, for the plot."""
    names = list(result["ssb"])
    total = sum(result["ssb"].values())
    columns = [jitter.resample(JITTER_GRID, result["ssb"][name], TABLE_GRID) for name in names]
    columns.append(jitter.resample(JITTER_GRID, total, TABLE_GRID))
    lines = [f"# {run}: generated by scripts/model_bench.py, an estimate from .noise and the ring's impulse "
             f"sensitivity",
             f"# band {row['band']}, trim {row['trim']}, reference {row['fref'] / 1e6:g} MHz, carrier "
             f"{result['carrier_hz'] / 1e9:.4f} GHz; buffer and dividers {result['jitter_s']['buffer and dividers'] * 1e12:.4f} ps "
             f"added as a bound, not in the spectra",
             "frequency_hz " + " ".join(name.replace(" ", "_") for name in names) + " total"]
    for n, frequency in enumerate(TABLE_GRID):
        lines.append(f"{frequency:.6g} " + " ".join(f"{jitter.ssb_dbc(column[n]):.3f}" for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def print_jitter(sources, worst_row, worst, measured, shares):
    ring = sources["ring"]
    row = sources["row"]
    print(f"noise_band = {row['band']}")
    print(f"noise_trim = {row['trim']}")
    print(f"noise_vctrl_v = {row['vctrl']:.4f}")
    print(f"ring_f0_ghz = {ring['f0_hz'] / 1e9:.4f}")
    one_mhz = jitter.resample(ring["frequency_hz"], ring["ssb_white"] + ring["ssb_flicker"], [1e6])[0]
    print(f"ring_free_1mhz_dbc = {float(jitter.ssb_dbc(one_mhz)):.2f}")
    print(f"edge_buffer_fs = {sources['edges']['buffer_s'] * 1e15:.1f}")
    print(f"edge_divider_fs = {sources['edges']['divider_s'] * 1e15:.1f}")
    print(f"rj_measured_row_ps = {measured['total_s'] * 1e12:.4f}")
    print(f"rj_ps = {worst['total_s'] * 1e12:.4f}")
    print(f"rj_band = {worst_row['band']}")
    print(f"rj_trim = {worst_row['trim']}")
    print(f"rj_fref_mhz = {worst_row['fref'] / 1e6:g}")
    print(f"rj_vctrl_v = {worst_row['vctrl']:.4f}")
    for name in jitter.SOURCES:
        print(f"rj_worst_row_{name.replace(' ', '_')}_ps = {worst['jitter_s'][name] * 1e12:.4f}")
    for name in jitter.SOURCES:
        row, seconds = shares[name]
        label = name.replace(" ", "_")
        print(f"rj_{label}_ps = {seconds * 1e12:.4f}")
        print(f"rj_{label}_band = {row['band']}")
        print(f"rj_{label}_trim = {row['trim']}")
        print(f"rj_{label}_fref_mhz = {row['fref'] / 1e6:g}")
    print(f"cpu_noise_s = {sources['cpu_s']:.1f}")


def longest_coldstart(results):
    """The reference whose cold start takes longest, with any failure to lock or to search reported."""
    if not results:
        raise BenchError("no cold start results")
    fref = max(results, key=lambda one: results[one]["coldstart_us"])
    return fref, results[fref], min(one["locked"] for one in results.values()), \
        max(one["search_fail"] for one in results.values())


def print_characterisation(params, extra, cpu):
    for band in range(loop.BANDS):
        print(f"ring_b{band}_ghz = {params[f'ring_hz_{band}_2'] / 1e9:.4f}")
    for band in range(loop.BANDS):
        try:
            gain = loop.tuning_curve(params, band).deriv()(0.40)
        except loop.ParameterError:
            continue
        print(f"kvco_b{band}_ghz_per_v = {gain / 1e9:.3f}")
    print(f"ring_ma = {params['ring_amps_2'] * 1e3:.4f}")
    print(f"ring_reruns = {len(extra['ring_reruns'])}")
    for band, volts, scale in extra["ring_reruns"]:
        print(f"ring_b{band}: run again at {', '.join(f'{value:.2f}' for value in volts)} V with windows up to "
              f"{scale} times as long")
    print(f"ring_stopped_points = {len(extra['ring_stopped'])}")
    for band, volts in extra["ring_stopped"]:
        print(f"ring_b{band}: stops at {volts:.2f} V, taken as 0 Hz and left out of its curve")
    for trim in range(loop.TRIMS):
        print(f"pump_code{trim}_ua = {params[f'pump_amps_{trim}'] * 1e6:.4f}")
    print(f"pump_mismatch_pct = {params['pump_mismatch'] * 100:.3f}")
    # half the difference of up and down, the same at every code, is a current onto vctrl from elsewhere
    print(f"pump_offset_na = {params['pump_offset_amps'] * 1e9:.2f}")
    for tap in range(3):
        print(f"tap{tap}_mv = {params[f'tap_volts_{tap}'] * 1e3:.2f}")
    print(f"preset_ohm = {params['preset_ohm']:.1f}")
    print(f"cal_ohm = {params['cal_ohm']:.1f}")
    print(f"ldo_bw_mhz = {params['ldo_bw_hz'] / 1e6:.2f}")
    for n in (1, 2, 3):
        print(f"ldo_pole{n}_mhz = {params[f'ldo_pole_{n}_hz'] / 1e6:.2f}")
    print(f"ldo_gain_db = {extra['ldo_gain_db']:.3f}")
    print(f"ldo_vreg_v = {extra['ldo_vreg_v']:.4f}")
    for n in range(len(characterise.LDO_VOLTS)):
        print(f"ldo_vin_v_{n} = {params[f'ldo_vin_volts_{n}']:.4f}")
        print(f"ldo_vreg_v_{n} = {params[f'ldo_vreg_volts_{n}']:.4f}")
        print(f"ldo_gain_{n} = {params[f'ldo_gain_{n}']:.4f}")
        print(f"ldo_bw_mhz_{n} = {params[f'ldo_bw_hz_{n}'] / 1e6:.2f}")
        for k in (1, 2, 3):
            print(f"ldo_pole{k}_mhz_{n} = {params[f'ldo_pole_{k}_hz_{n}'] / 1e6:.2f}")
    print(f"pfd_reset_ps = {params['pfd_reset_s'] * 1e12:.2f}")
    print(f"pfd_delay_ps = {params['pfd_delay_s'] * 1e12:.2f}")
    print(f"div_delay_ps = {params['div_delay_s'] * 1e12:.2f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def print_loop(rows, worst, coldstart):
    for row in rows:
        print(f"loop_b{row['band']}_{row['fref'] / 1e6:g}mhz: trim {row['trim']}, vctrl {row['vctrl']:.4f} V, "
              f"vreg {row['vreg']:.4f} V, ring gain {row['ring_gain'] / 1e9:.2f} GHz/V, "
              f"regulator gain {row['regulator_gain']:.3f}, bandwidth {row['bw'] / 1e6:.2f} MHz, "
              f"margin {row['pm']:.1f} deg")
    for name, key, scale, unit in (("bw_min", "bw", 1e-6, "mhz"), ("bw_max", "bw", 1e-6, "mhz"),
                                   ("pm_min", "pm", 1.0, "deg")):
        row = worst[name]
        print(f"{name}_{unit} = {row[key] * scale:.3f}")
        print(f"{name}_band = {row['band']}")
        print(f"{name}_trim = {row['trim']}")
        print(f"{name}_fref_mhz = {row['fref'] / 1e6:g}")
        print(f"{name}_vctrl_v = {row['vctrl']:.4f}")
    fref, result, locked, failed = coldstart
    print(f"coldstart_us = {result['coldstart_us']:.4f}")
    print(f"coldstart_fref_mhz = {fref / 1e6:g}")
    print(f"coldstart_band = {int(result['band'])}")
    print(f"coldstart_trim = {int(result['trim'])}")
    print(f"coldstart_locked = {int(locked)}")
    print(f"coldstart_search_fail = {int(failed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks at the corner and run the loop model")
    parser.add_argument("--stand-in", action="store_true",
                        help="choose codes with the Python calibration rule in place of build/rtl/pll_model "
                             "(development and script tests only)")
    parser.add_argument("--pll-model", default=str(codes.PLL_MODEL), help="the control logic's closed-loop model")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model_bench: the environment lacks {error}", file=sys.stderr)
        return 1

    try:
        params, extra, cpu = characterise.characterise(folder)
        path = folder / "model_params.txt"
        characterise.write_params(path, params, f"model bench at {corner}, {params['temp_c']:g} C, schematic")
        print_characterisation(params, extra, cpu)
        params = loop.read_params(path)

        if args.stand_in:
            print("codes = stand-in (Python calibration rule, not the control logic)")
            control = codes.StandIn(params)
        else:
            control = codes.ControlModel(path, args.pll_model)
        rows = loop_rows(params, control.calibrate)
        coldstart = longest_coldstart({fref: control.coldstart(fref) for fref in REFERENCES_HZ})

        nominal = extremes(rows)
        print_loop(rows, nominal, coldstart)

        # noise is measured once, at the nominal die's least bandwidth
        sources = noise_sources(folder, params, nominal["bw_min"], params["vdd_volts"])
        budgets = [row_jitter(params, row, sources) for row in rows]
        worst_row, worst_budget = worst_jitter(rows, budgets)
        write_phase_noise(folder / "phase_noise.txt", worst_row, worst_budget, f"model bench at {corner}")
        print_jitter(sources, worst_row, worst_budget, budgets[rows.index(nominal["bw_min"])],
                     worst_shares(rows, budgets))
    except (characterise.CharacterisationError, loop.ParameterError, codes.CodeError, BenchError,
            jitter.JitterError) as error:
        print(f"model_bench: {corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
