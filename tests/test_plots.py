import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_lock  # noqa: E402
import plot_phase_noise  # noqa: E402
import plot_tuning  # noqa: E402
from synthetic_lock import write_run  # noqa: E402


def write_tuning(path, scale=1.0, extra=""):
    lines = ["Circuit: vco", "No. of Data Rows : 2001"]
    for band in range(4):
        for millivolts in range(300, 501, 50):
            value = scale * (4.4 - 0.3 * band) * (0.6 + 1.6 * (millivolts / 1000 - 0.3))
            lines.append(f"f_b{band}_{millivolts}mv_ghz = {value:.4f}")
    path.write_text("\n".join(lines) + "\n" + extra)


def assert_small_png(path):
    with Image.open(path) as image:
        width, height = image.size
    assert 700 <= width <= 900 and 400 <= height <= 600
    assert path.stat().st_size < 100_000


def test_tuning_curves_read(tmp_path):
    write_tuning(tmp_path / "run.log", extra="vco.f_b7_300mv_ghz = 2.5\nTotal analysis time (seconds) = 1.2\n")
    curves = plot_tuning.read_curves(tmp_path / "run.log")
    assert sorted(curves) == [0, 1, 2, 3, 7]
    assert curves[2][0] == (0.3, pytest.approx(3.8 * 0.6, abs=1e-4))
    assert [volts for volts, _ in curves[0]] == [0.3, 0.35, 0.4, 0.45, 0.5]


@pytest.mark.parametrize("line, text", [
    ("f_b1_350mv_ghz = fast", "no number"),
    ("f_b1_350mv_ghz = nan", "not a frequency"),
    ("f_b1_350mv_ghz = -2.1", "not a frequency"),
    ("f_b1_mv_ghz = 2.1", "line 23"),
    ("f_b1_350mv_ghz = 9.9", "repeats"),
])
def test_tuning_garbled(tmp_path, line, text):
    write_tuning(tmp_path / "run.log", extra=line + "\n")
    with pytest.raises(plot_tuning.InputError, match=text):
        plot_tuning.read_curves(tmp_path / "run.log")


def test_tuning_without_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Circuit: vco\n")
    code = plot_tuning.main(["--run", "test", str(tmp_path / "run.log"), "-o", str(tmp_path / "t.png")])
    assert code != 0
    assert "no f_b" in capsys.readouterr().err
    assert not (tmp_path / "t.png").exists()


def test_tuning_plot(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss", 0.9)):
        (tmp_path / corner).mkdir()
        write_tuning(tmp_path / corner / "run.log", scale)
    output = tmp_path / "doc" / "tuning_curves.png"
    arguments = ["--run", "synthetic", f"typical={tmp_path / 'tt' / 'run.log'}", str(tmp_path / "ss" / "run.log"), "-o", str(output)]
    assert plot_tuning.main(arguments) == 0
    assert_small_png(output)


def test_lock_plot(tmp_path):
    write_run(tmp_path, phase_error=12e-12)
    output = tmp_path / "doc" / "lock_transient.png"
    assert plot_lock.main([str(tmp_path / "lock.dat"), "--vdd", "0.7", "--run", "synthetic", "-o", str(output)]) == 0
    assert_small_png(output)


def test_lock_plot_missing_data(tmp_path, capsys):
    code = plot_lock.main([str(tmp_path / "lock.dat"), "--vdd", "0.7", "--run", "synthetic", "-o", str(tmp_path / "l.png")])
    assert code != 0
    assert "cannot read" in capsys.readouterr().err


def test_settling_run_traces(tmp_path):
    names = ["time", "v(ref)", "v(fb)", "v(clkp)", "v(vctrl)", "i(vsup)"]
    write_run(tmp_path, phase_error=12e-12, names=names)
    _, _, _, errors, _ = plot_lock.lock_traces(tmp_path / "lock.dat", 0.7, 32)
    assert errors[-1] == pytest.approx(12e-12, abs=0.01e-12)


def test_lock_plot_without_feedback(tmp_path, capsys):
    write_run(tmp_path, names=["time", "v(ref)", "v(other)", "v(clkp)", "v(xpll.vctrl)", "i(vsup)"])
    code = plot_lock.main([str(tmp_path / "lock.dat"), "--vdd", "0.7", "--run", "synthetic", "-o", str(tmp_path / "l.png")])
    assert code != 0
    assert "lacks v(xpll.fb)" in capsys.readouterr().err


# phase noise by source
def phase_noise_table(path, rows=None):
    rows = rows if rows is not None else ["1e4 -100 -120 -130 -110 -99.5", "1e5 -110 -125 -135 -115 -109.0",
                                          "1e6 -115 -130 -140 -125 -114.3"]
    path.write_text("# a test table\nfrequency_hz ring resistor regulator pump total\n" + "\n".join(rows) + "\n")
    return path


def test_phase_noise_read(tmp_path):
    columns = plot_phase_noise.read_table(phase_noise_table(tmp_path / "pn.txt"))
    assert columns["frequency_hz"] == [1e4, 1e5, 1e6]
    assert columns["ring"] == [-100, -110, -115]
    assert columns["total"][2] == -114.3


@pytest.mark.parametrize("rows", [["1e4 -100 -120 -130 -110"], ["1e4 -100 -120 -130 -110 x", "1e5 1 1 1 1 1"],
                                  ["1e5 -100 -120 -130 -110 -99", "1e4 -100 -120 -130 -110 -99"],
                                  ["1e4 -100 -120 -130 nan -99", "1e5 -100 -120 -130 -110 -99"]])
def test_phase_noise_garbled(tmp_path, rows):
    with pytest.raises(plot_phase_noise.InputError):
        plot_phase_noise.read_table(phase_noise_table(tmp_path / "pn.txt", rows))


def test_phase_noise_missing(tmp_path, capsys):
    assert plot_phase_noise.main([str(tmp_path / "absent.txt"), "--run", "test", "--output",
                                  str(tmp_path / "pn.png")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_phase_noise_plot(tmp_path):
    output = tmp_path / "pn.png"
    assert plot_phase_noise.main([str(phase_noise_table(tmp_path / "pn.txt")), "--run", "test", "--output",
                                  str(output)]) == 0
    assert_small_png(output)
