import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lock_figures  # noqa: E402
from synthetic_lock import LOG, write_run  # noqa: E402

COLUMNS = ["time", "v(ref)", "v(xpll.fb)", "v(clkp)", "v(xpll.vctrl)", "i(vsup)"]


def run_figures(folder, capsys, vdd="0.7", args=()):
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd, "SIGNOFF_CORNER": "tt_0p70v_25c"}
    code = lock_figures.main(list(args), environ)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def window_offsets(cycles, values):
    offsets = np.zeros(cycles + 1)
    offsets[cycles - 32:cycles] = values
    return offsets


# phase error and its sign

def test_static_error_fb_lagging(tmp_path, capsys):
    write_run(tmp_path, phase_error=12e-12)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(12.0, abs=0.01)
    assert figures["phase_drift_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["count_min"] == figures["count_max"] == 8


def test_swapped_ref_and_fb(tmp_path, capsys):
    names = ["time", "v(xpll.fb)", "v(ref)", "v(clkp)", "v(xpll.vctrl)", "i(vsup)"]
    write_run(tmp_path, phase_error=12e-12, names=names)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["phase_error_ps"] == pytest.approx(-12.0, abs=0.01)


def test_columns_found_by_name(tmp_path, capsys):
    names = ["time", "V(REF)", "V(XPLL.FB)", "V(CLKP)", "V(XPLL.VCTRL)", "I(VSUP)"]
    write_run(tmp_path, phase_error=-7e-12, names=names)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["phase_error_ps"] == pytest.approx(-7.0, abs=0.01)


@pytest.mark.parametrize("error_ps, locked", [(24, 1), (-24, 1), (26, 0), (-26, 0)])
def test_phase_error_limit(tmp_path, capsys, error_ps, locked):
    write_run(tmp_path, phase_error=error_ps * 1e-12)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == locked
    assert figures["phase_error_ps"] == pytest.approx(error_ps, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_late_edge_unlocks(tmp_path, capsys, sign):
    offsets = np.zeros(41)
    offsets[30] = sign * 30e-12
    write_run(tmp_path, fb_offsets=offsets)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == 0
    assert figures["phase_error_ps"] == pytest.approx(sign * 30 / 32, abs=0.01)


def test_settling_before_window_ignored(tmp_path, capsys):
    offsets = np.zeros(41)
    offsets[:8] = np.linspace(200e-12, 40e-12, 8)
    run = write_run(tmp_path, phase_error=5e-12, fb_offsets=offsets)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["window_start_ns"] == pytest.approx(run.start * 1e9, abs=1e-3)
    assert figures["window_start_ns"] == pytest.approx(21.0, abs=1e-3)


# drift: last 8 cycles' mean minus first 8 cycles' mean

@pytest.mark.parametrize("total_ps, locked", [(10, 0), (-10, 0), (4, 1), (-4, 1)])
def test_drift(tmp_path, capsys, total_ps, locked):
    ramp = np.linspace(0, total_ps * 1e-12, 32)
    write_run(tmp_path, fb_offsets=window_offsets(40, ramp))
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["phase_drift_ps"] == pytest.approx(total_ps * 24 / 31, abs=0.01)
    assert figures["locked"] == locked


# output edges per reference cycle

def test_missing_output_edge(tmp_path, capsys):
    write_run(tmp_path, phase_error=12e-12, drop=[(30, 3)])
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == 0
    assert (figures["count_min"], figures["count_max"]) == (7, 8)
    assert figures["phase_error_ps"] == pytest.approx(12.0, abs=0.01)


def test_extra_output_edge(tmp_path, capsys):
    write_run(tmp_path, extra=[(20, 5)])
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == 0
    assert (figures["count_min"], figures["count_max"]) == (8, 9)


@pytest.mark.parametrize("drop, extra", [((12, 2), (35, 4)), ((35, 4), (12, 2))])
def test_count_extremes_either_order(tmp_path, capsys, drop, extra):
    write_run(tmp_path, drop=[drop], extra=[extra])
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert (figures["count_min"], figures["count_max"]) == (7, 9)
    assert figures["locked"] == 0


@pytest.mark.parametrize("cycle, locked", [(3, 1), (7, 1), (8, 0), (39, 0)])
def test_missing_edge_at_window_ends(tmp_path, capsys, cycle, locked):
    write_run(tmp_path, drop=[(cycle, 3)])
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["locked"] == locked
    assert figures["count_min"] == 7 + locked


def test_divide_option(tmp_path, capsys):
    write_run(tmp_path, divide=4)
    assert run_figures(tmp_path, capsys)[1]["locked"] == 0
    code, figures, _ = run_figures(tmp_path, capsys, args=["--divide", "4"])
    assert code == 0
    assert figures["locked"] == 1
    assert figures["count_min"] == figures["count_max"] == 4


# reference spur from the output edge times

def test_spur_known_beta(tmp_path, capsys):
    write_run(tmp_path, beta=0.02)
    code, single, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert single["spur_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.5)

    write_run(tmp_path, beta=0.04)
    double = run_figures(tmp_path, capsys)[1]
    assert double["spur_dbc"] - single["spur_dbc"] == pytest.approx(6.02, abs=0.1)


def test_spur_known_beta_other_reference(tmp_path, capsys):
    write_run(tmp_path, fref=375e6, beta=0.05, phase_error=3e-12)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.025), abs=0.5)


@pytest.mark.parametrize("modulation", [2.0, 0.5])
def test_spur_ignores_other_frequencies(tmp_path, capsys, modulation):
    write_run(tmp_path, beta=0.05, modulation=modulation)
    figures = run_figures(tmp_path, capsys)[1]
    assert figures["spur_dbc"] < -80


def test_clean_clock_has_no_spur(tmp_path, capsys):
    write_run(tmp_path, phase_error=12e-12)
    assert run_figures(tmp_path, capsys)[1]["spur_dbc"] < -150


# supply power and control ripple over the window

@pytest.mark.parametrize("vdd, milliwatts", [("0.7", 3.5), ("0.665", 3.325), ("0.735", 3.675)])
def test_power_constant_current(tmp_path, capsys, vdd, milliwatts):
    write_run(tmp_path, vdd=float(vdd))
    code, figures, _ = run_figures(tmp_path, capsys, vdd=vdd)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["power_mw"] == pytest.approx(milliwatts, abs=1e-4)


def test_power_over_window_only(tmp_path, capsys):
    def current(t):
        settling = np.where(t < 15e-9, -40e-3, 0.0)
        return settling - 2e-3 - 4e-3 * (t - 20e-9) / 80e-9

    run = write_run(tmp_path, current=current)
    code, figures, _ = run_figures(tmp_path, capsys)
    middle = (run.start + run.stop) / 2
    expected = (2e-3 + 4e-3 * (middle - 20e-9) / 80e-9) * 0.7 * 1e3
    assert code == 0
    assert figures["power_mw"] == pytest.approx(expected, abs=1e-4)


def test_ripple(tmp_path, capsys):
    def vctrl(t):
        bump = np.where(t < 15e-9, 0.05, 0.0)
        return 0.4 + bump + 0.002 * np.sin(2 * math.pi * 400e6 * t)

    write_run(tmp_path, vctrl=vctrl)
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=0.02)


def test_times(tmp_path, capsys):
    run = write_run(tmp_path, log="Total analysis time (seconds) = 3.25\nTotal analysis time (seconds) = 187.4\n")
    code, figures, _ = run_figures(tmp_path, capsys)
    assert code == 0
    assert figures["sim_time_ns"] == pytest.approx(run.end * 1e9, abs=1e-3)
    assert figures["cpu_s"] == pytest.approx(187.4)


# missing or garbled input

def assert_fails(folder, capsys, text, vdd="0.7"):
    code, _, error = run_figures(folder, capsys, vdd=vdd)
    assert code != 0
    assert text in error


def test_missing_data(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert_fails(tmp_path, capsys, "cannot read")


def test_missing_log(tmp_path, capsys):
    write_run(tmp_path, log=None)
    assert_fails(tmp_path, capsys, "run.log")


def test_log_without_cpu_time(tmp_path, capsys):
    write_run(tmp_path, log="Total elapsed time (seconds) = 13.1\n")
    assert_fails(tmp_path, capsys, "Total analysis time")


def test_log_of_aborted_run(tmp_path, capsys):
    write_run(tmp_path, log="doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n" + LOG)
    assert_fails(tmp_path, capsys, "aborted")


@pytest.mark.parametrize("column", COLUMNS)
def test_header_without_column(tmp_path, capsys, column):
    names = [name if name != column else "v(other)" for name in COLUMNS]
    write_run(tmp_path, names=names)
    assert_fails(tmp_path, capsys, column)


def test_too_few_cycles(tmp_path, capsys):
    write_run(tmp_path, cycles=20)
    assert_fails(tmp_path, capsys, "20 full reference cycles")


def test_cut_off_row(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "lock.dat"
    text = path.read_text()
    path.write_text(text[: len(text) - 60])
    assert_fails(tmp_path, capsys, "fields")


@pytest.mark.parametrize("garble", ["abc", "1.0e-3x", "nan", "inf", ""])
def test_non_numeric_row(tmp_path, capsys, garble):
    write_run(tmp_path)
    path = tmp_path / "lock.dat"
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[3] = garble
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys, "line 2001")


def test_empty_data(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "lock.dat").write_text("")
    assert_fails(tmp_path, capsys, "empty")


def test_time_backwards(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "lock.dat"
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys, "backwards")


@pytest.mark.parametrize("vdd", ["", "0.7V", "-0.7", "nan"])
def test_bad_supply(tmp_path, capsys, vdd):
    write_run(tmp_path)
    assert_fails(tmp_path, capsys, "SIGNOFF_VDD", vdd=vdd)


def test_missing_folder_variable(capsys):
    code = lock_figures.main([], {"SIGNOFF_VDD": "0.7"})
    assert code != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_dead_feedback(tmp_path, capsys):
    write_run(tmp_path, fb_stuck=True)
    code, figures, error = run_figures(tmp_path, capsys)
    assert code != 0
    assert figures["locked"] == 0
    assert "phase_error_ps" not in figures
    assert "v(xpll.fb)" in error


def test_dead_output(tmp_path, capsys):
    write_run(tmp_path, clkp_stuck=True)
    code, figures, error = run_figures(tmp_path, capsys)
    assert code != 0
    assert figures["locked"] == 0
    assert figures["count_max"] == 0
    assert "spur_dbc" not in figures
    assert "v(clkp)" in error


# the script as signoff runs it

def test_command_line(tmp_path):
    write_run(tmp_path, phase_error=12e-12)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt_0p70v_25c", "PATH": "/usr/bin:/bin"}
    result = subprocess.run(
        [sys.executable, "scripts/lock_figures.py"], cwd=ROOT, env=environ, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "locked = 1"
    assert "phase_error_ps = 12.000" in lines
    names = [line.split(" = ")[0] for line in lines]
    assert names == [
        "locked", "count_min", "count_max", "phase_error_ps", "phase_drift_ps", "spur_dbc",
        "ripple_mv", "power_mw", "sim_time_ns", "cpu_s", "window_start_ns",
    ]


def test_command_line_missing_folder(tmp_path):
    environ = {"SIGNOFF_DIR": str(tmp_path / "none"), "SIGNOFF_VDD": "0.7", "PATH": "/usr/bin:/bin"}
    result = subprocess.run(
        [sys.executable, "scripts/lock_figures.py"], cwd=ROOT, env=environ, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "lock.dat" in result.stderr
    assert result.stdout == ""
