import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pump_mismatch  # noqa: E402

CODES = pump_mismatch.CODES
LEVELS = len(pump_mismatch.LEVELS)


def sample(up=6e-6, down=6e-6, leak=0.0, skew=0.0):
    return {"up": np.full((CODES, LEVELS), up), "down": np.full((CODES, LEVELS), down),
            "leak": np.full(LEVELS, leak), "cal": np.full((CODES, 3), 0.4), "skew": skew}


def table(path, rows):
    """A sweep table as the sample deck writes it: state, pump current, vctrl."""
    lines = ["v(v-sweep) pump volts"] + [f"{state:.6e} {pump:.6e} {volts:.6e}" for state, pump, volts in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def known_rows():
    """Up at 1 uA times (code + 1), down 10 % weaker, leak 0.1 nA, calibration 0.40 V plus and minus 10 mV."""
    rows = []
    for code in range(CODES):
        rows += [(0, (code + 1) * 1e-6, 0.3)] * LEVELS
        rows += [(0, -(code + 1) * 0.9e-6, 0.3)] * LEVELS
    rows += [(0, 0.1e-9, 0.4)] * LEVELS
    for code in range(CODES):
        rows += [(0, 0.0, 0.40), (0, 0.0, 0.41), (0, 0.0, 0.39)]
    return [(state, pump, volts) for state, (_, pump, volts) in enumerate(rows)]


# static error and mismatch
def test_static_error_from_known_currents():
    # 10 % over the weaker current for 60 ps, plus 1 nA over 2.67 ns at 5 uA, plus 2 ps aligned
    result = pump_mismatch.static_error(sample(5.5e-6, 5e-6, 1e-9), 60e-12, [2e-12] * LEVELS)
    expected = 0.1 * 60e-12 + 1e-9 * pump_mismatch.REFERENCE_PERIOD / 5e-6 + 2e-12
    assert result == pytest.approx(expected, rel=1e-9)


def test_static_error_takes_the_weaker_current_and_either_sign():
    # the same currents with up and down swapped, and the leak and aligned charge negative
    first = pump_mismatch.static_error(sample(5.5e-6, 5e-6, 1e-9), 60e-12, [2e-12] * LEVELS)
    second = pump_mismatch.static_error(sample(5e-6, 5.5e-6, -1e-9), 60e-12, [-2e-12] * LEVELS)
    assert second == pytest.approx(first, rel=1e-9)


def test_static_error_scales_with_the_pulse():
    short = pump_mismatch.static_error(sample(6e-6, 5e-6), 40e-12, [0.0] * LEVELS)
    long = pump_mismatch.static_error(sample(6e-6, 5e-6), 80e-12, [0.0] * LEVELS)
    assert long == pytest.approx(2 * short, rel=1e-9)
    assert short == pytest.approx(0.2 * 40e-12, rel=1e-9)


def test_static_error_worst_code_and_level():
    figures = sample(5e-6, 5e-6)
    figures["up"][2, 0] = 6e-6
    figures["down"][6, 2] = 4e-6
    result = pump_mismatch.static_error(figures, 50e-12, [0.0] * LEVELS)
    assert result == pytest.approx(0.25 * 50e-12, rel=1e-9)


def test_static_error_without_a_pulse_fails():
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.static_error(sample(), 0.0, [0.0] * LEVELS)


def test_updown_over_the_mean():
    figures = sample(5e-6, 5e-6)
    figures["down"][3, 1] = 4e-6
    assert pump_mismatch.updown_pct(figures) == pytest.approx(1e-6 / 4.5e-6 * 100, rel=1e-9)


def test_current_spread_from_nominal():
    nominal = sample(6e-6, 6e-6)
    figures = sample(6e-6, 6e-6)
    figures["down"][pump_mismatch.CODE_NOMINAL, pump_mismatch.MIDDLE] = 4.5e-6
    assert pump_mismatch.current_spread_pct(figures, nominal) == pytest.approx(25.0, rel=1e-9)


# worst seed
@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_in_either_order(order):
    values = {3: 12.0, 7: 14.5}
    assert pump_mismatch.worst({seed: values[seed] for seed in order}) == (14.5, 7)


def test_worst_of_nothing_fails():
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.worst({})


# sample table
def test_sample_table_read(tmp_path):
    figures = pump_mismatch.read_sample(table(tmp_path / "sample.dat", known_rows()))
    assert figures["up"][5, 2] == pytest.approx(6e-6)
    assert figures["down"][5, 0] == pytest.approx(5.4e-6)
    assert figures["leak"][1] == pytest.approx(0.1e-9)
    assert list(figures["cal"][7]) == pytest.approx([0.40, 0.41, 0.39])


def test_sample_table_missing_fails(tmp_path):
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.read_sample(tmp_path / "none.dat")


def test_sample_table_short_fails(tmp_path):
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.read_sample(table(tmp_path / "sample.dat", known_rows()[:-1]))


def test_sample_table_garbled_fails(tmp_path):
    path = table(tmp_path / "sample.dat", known_rows())
    path.write_text(path.read_text().replace("4.000000e-01", "4.0O0000e-01", 1))
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.read_sample(path)


def test_sample_table_wrong_sign_fails(tmp_path):
    rows = known_rows()
    rows[LEVELS] = (LEVELS, 1e-6, 0.3)
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.read_sample(table(tmp_path / "sample.dat", rows))


# pulse log
def test_pulse_log_read():
    text = "".join(f"both_on_{level:.2f} = {60e-12 + n * 1e-12:.6e}\naligned_charge_{level:.2f} = {-1e-17 * n:.6e}\n"
                   for n, level in enumerate(pump_mismatch.LEVELS))
    both, charge = pump_mismatch.pulse_figures(text)
    assert both == pytest.approx(62e-12)
    assert charge == pytest.approx([0.0, -1e-17, -2e-17])


def test_pulse_log_missing_or_garbled_line_fails():
    good = "both_on_0.30 = 6e-11\nboth_on_0.40 = 6e-11\nboth_on_0.50 = 6e-11\n"
    good += "aligned_charge_0.30 = 1e-17\naligned_charge_0.40 = 1e-17\n"
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.pulse_figures(good)
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.pulse_figures(good + "aligned_charge_0.50 = 1e-1x\n")


# netlist and samples file
def test_offsets_only_inside_the_named_cells():
    text = (".subckt ldo a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=2\n.ends\n"
            ".subckt cp a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=4\n.ends\n"
            ".subckt cp_amp a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=16\n.ends\n"
            ".subckt iref a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
            ".subckt pfd a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=9\n.ends\n")
    changed, count = pump_mismatch.offset_netlist(text)
    assert count == 4
    lines = changed.splitlines()
    assert "delvtrand" not in lines[1]
    assert "agauss(0, 0.01, 1)" in lines[4]
    assert "agauss(0, 0.005, 1)" in lines[7]
    assert "agauss(0, 0.02, 1)" in lines[10]
    assert "agauss(0, 0.00666667, 1)" in lines[13]


def test_offsets_reach_the_subcircuits_of_a_named_cell():
    text = (".subckt half in out vdd vss\nNm1 out in vss vss nmos_lvt l=20n nfin=4\n.ends\n"
            ".subckt other a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=4\n.ends\n"
            ".subckt pfd ref fb up dn vdd vss\nxref ref up vdd vss half\nxfb fb dn vdd vss half\n"
            "Nmr up dn vss vss nmos_lvt l=20n nfin=1\n.ends\n")
    changed, count = pump_mismatch.offset_netlist(text, cells=("pfd",))
    lines = changed.splitlines()
    assert count == 2
    assert "delvtrand" in lines[1] and "delvtrand" not in lines[4] and "delvtrand" in lines[9]
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.offset_netlist(text, cells=("pfd", "cp"))


def test_offsets_without_a_cell_fail():
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.offset_netlist(".subckt cp a b\nNm1 a b 0 0 nmos_lvt l=20n nfin=4\n.ends\n")


def test_samples_file_one_line_a_seed(tmp_path):
    figures = {5: sample(6e-6, 5e-6), 9: sample(7e-6, 7e-6)}
    pump_mismatch.write_samples(tmp_path / "pump_samples.txt", figures)
    lines = (tmp_path / "pump_samples.txt").read_text().splitlines()
    assert len(lines) == 3
    values = lines[1].split()
    assert values[0] == "5"
    assert len(values) == 1 + 2 * CODES + 3 * CODES + 1
    assert float(values[1]) == pytest.approx(6e-6)
    assert float(values[2]) == pytest.approx(5e-6)


def test_a_stopped_sweep_runs_again_at_the_higher_newton_limit(monkeypatch, tmp_path):
    calls = []

    def run(folder, name, header, netlist, lines_after=()):
        calls.append(list(lines_after))
        if not lines_after:
            raise pump_mismatch.BenchError("sample_5.dat holds 36 states, 75 expected in order")
        return {"up": 1}, 2.0

    monkeypatch.setattr(pump_mismatch, "run_sample", run)
    figures, seconds, again = pump_mismatch.run_sample_retried(tmp_path, "sample_5", "h", "n")
    # the CPU is taken around every try, the stopped one too, so the fake's own figure does not enter
    assert (figures, again) == ({"up": 1}, True) and seconds >= 0
    assert calls == [[], [".options itl2=500"]]


def test_a_sweep_that_stops_every_time_fails(monkeypatch, tmp_path):
    def run(folder, name, header, netlist, lines_after=()):
        raise pump_mismatch.BenchError("stopped")

    monkeypatch.setattr(pump_mismatch, "run_sample", run)
    with pytest.raises(pump_mismatch.BenchError, match="itl2=500: stopped"):
        pump_mismatch.run_sample_retried(tmp_path, "sample_5", "h", "n")


# spread of the code-4 current
def samples_with_code4(ups, downs):
    samples = {}
    for seed, (up, down) in enumerate(zip(ups, downs), start=1):
        one = sample()
        one["up"][pump_mismatch.CODE_NOMINAL, pump_mismatch.MIDDLE] = up
        one["down"][pump_mismatch.CODE_NOMINAL, pump_mismatch.MIDDLE] = down
        samples[seed] = one
    return samples


def test_code4_sigma_of_known_currents():
    # 9, 10 and 11 uA: mean 10, sample standard deviation 1, so 10 %
    samples = samples_with_code4([9e-6, 10e-6, 11e-6], [9e-6, 10e-6, 11e-6])
    assert pump_mismatch.code_sigma_pct(samples) == pytest.approx(10.0, rel=1e-9)
    # the other codes and levels do not enter
    samples[2]["up"][3, 0] = 1e-3
    samples[2]["down"][pump_mismatch.CODE_NOMINAL, 0] = 1e-9
    assert pump_mismatch.code_sigma_pct(samples) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_code4_sigma_takes_the_weaker_current_of_each_sample(swap):
    ups, downs = [9e-6, 12e-6, 11e-6], [10e-6, 10e-6, 14e-6]
    if swap:
        ups, downs = downs, ups
    samples = samples_with_code4(ups, downs)
    assert pump_mismatch.code_sigma_pct(samples) == pytest.approx(10.0, rel=1e-9)
    assert pump_mismatch.code_sigma_pct(samples, "up") == pytest.approx(np.std(ups, ddof=1) / np.mean(ups) * 100)
    assert pump_mismatch.code_sigma_pct(samples, "down") == pytest.approx(np.std(downs, ddof=1) / np.mean(downs) * 100)


@pytest.mark.parametrize("garble", ["one sample", "zero", "nan", "no down"])
def test_code4_sigma_of_garbled_samples_fails(garble):
    samples = samples_with_code4([9e-6, 10e-6, 11e-6], [9e-6, 10e-6, 11e-6])
    if garble == "one sample":
        samples = {1: samples[1]}
    elif garble == "zero":
        samples[3]["down"][pump_mismatch.CODE_NOMINAL, pump_mismatch.MIDDLE] = 0.0
    elif garble == "nan":
        samples[2]["up"][pump_mismatch.CODE_NOMINAL, pump_mismatch.MIDDLE] = float("nan")
    else:
        del samples[2]["down"]
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.code_sigma_pct(samples)


# phase detector in the sample
def test_a_wider_up_pulse_moves_the_aligned_charge_up():
    aligned = [1e-12, -2e-12, 0.5e-12]
    moved = pump_mismatch.sample_aligned(aligned, 3.5e-12, 0.5e-12)
    assert moved == pytest.approx([4e-12, 1e-12, 3.5e-12])
    # a narrower up pulse than the nominal's moves it the other way, and the static error sees its size
    narrow = pump_mismatch.sample_aligned(aligned, -2.5e-12, 0.5e-12)
    assert narrow == pytest.approx([-2e-12, -5e-12, -2.5e-12])
    figures = sample(5e-6, 5e-6)
    assert pump_mismatch.static_error(figures, 60e-12, narrow) == pytest.approx(5e-12)
    assert pump_mismatch.static_error(figures, 60e-12, moved) == pytest.approx(4e-12)


@pytest.mark.parametrize("up, down, expected", [(61.2e-12, 55.6e-12, 5.6e-12), (55.6e-12, 61.2e-12, -5.6e-12)])
def test_pfd_skew_from_the_log(monkeypatch, tmp_path, up, down, expected):
    def simulate(folder, name, deck, parameters, outputs, decks, header, netlist, bench):
        assert deck == "pfd_skew.sp" and header == "h" and netlist == "n"
        return f"up_width = {up:.6e}\ndn_width = {down:.6e}\n", 0.5

    monkeypatch.setattr(pump_mismatch.characterise, "simulate", simulate)
    skew, seconds = pump_mismatch.pfd_skew(tmp_path, "pfd_skew_3", "h", "n")
    assert skew == pytest.approx(expected) and seconds == 0.5


@pytest.mark.parametrize("log", ["up_width = 6e-11\n", "up_width = 6e-11\ndn_width = 5.9e-1x\n",
                                 "up_width = -1e-11\ndn_width = 6e-11\n"])
def test_pfd_skew_missing_garbled_or_backwards_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(pump_mismatch.characterise, "simulate", lambda *args: (log, 0.5))
    with pytest.raises(pump_mismatch.BenchError):
        pump_mismatch.pfd_skew(tmp_path, "pfd_skew_3", "h", "n")
