import argparse
import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import codes  # noqa: E402
from codes import loop  # noqa: E402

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


def loop_rows(params, calibrate):
    """Bandwidth and margin of every band at each reference whose target it reaches, with the calibrated trim."""
    rows = []
    for band in locking_bands(params):
        volts = [params[f"ring_volts_{n}"] for n in range(loop.RING_POINTS)]
        running = [v for n, v in enumerate(volts) if params[f"ring_hz_{band}_{n}"] > 0]
        for fref in REFERENCES_HZ:
            vlock = loop.lock_volts(params, band, fref, low=min(running), high=max(running))
            if vlock is None:
                continue
            trim = calibrate(band, fref)
            model = loop.Loop(params, band, trim, fref, vlock)
            rows.append({"band": band, "trim": trim, "fref": fref, "vctrl": vlock, "gain": model.gain,
                         "bw": model.bandwidth_hz(), "pm": model.phase_margin_deg()})
    if not rows:
        raise BenchError("no band reaches eight times any of the references")
    return rows


def extremes(rows):
    """The rows with the least and greatest bandwidth and the least phase margin; the first of equals."""
    if not rows:
        raise BenchError("no loop rows to judge")
    return {"bw_min": min(rows, key=lambda row: row["bw"]),
            "bw_max": max(rows, key=lambda row: row["bw"]),
            "pm_min": min(rows, key=lambda row: row["pm"])}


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
    for trim in range(loop.TRIMS):
        print(f"pump_code{trim}_ua = {params[f'pump_amps_{trim}'] * 1e6:.4f}")
    print(f"pump_mismatch_pct = {params['pump_mismatch'] * 100:.3f}")
    # half the difference of up and down, the same at every code, is a current onto vctrl from elsewhere
    print(f"pump_offset_na = {params['pump_offset_amps'] * 1e9:.2f}")
    for tap in range(3):
        print(f"tap{tap}_mv = {params[f'tap_volts_{tap}'] * 1e3:.2f}")
    print(f"preset_ohm = {params['preset_ohm']:.1f}")
    print(f"ldo_bw_mhz = {params['ldo_bw_hz'] / 1e6:.2f}")
    for n in (1, 2, 3):
        print(f"ldo_pole{n}_mhz = {params[f'ldo_pole_{n}_hz'] / 1e6:.2f}")
    print(f"ldo_gain_db = {extra['ldo_gain_db']:.3f}")
    print(f"ldo_vreg_v = {extra['ldo_vreg_v']:.4f}")
    print(f"pfd_reset_ps = {params['pfd_reset_s'] * 1e12:.2f}")
    print(f"pfd_delay_ps = {params['pfd_delay_s'] * 1e12:.2f}")
    print(f"div_delay_ps = {params['div_delay_s'] * 1e12:.2f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def print_loop(rows, worst, coldstart):
    for row in rows:
        print(f"loop_b{row['band']}_{row['fref'] / 1e6:g}mhz: trim {row['trim']}, vctrl {row['vctrl']:.4f} V, "
              f"gain {row['gain'] / 1e9:.2f} GHz/V, bandwidth {row['bw'] / 1e6:.2f} MHz, margin {row['pm']:.1f} deg")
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
        print_loop(rows, extremes(rows), coldstart)
    except (characterise.CharacterisationError, loop.ParameterError, codes.CodeError, BenchError) as error:
        print(f"model_bench: {corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
