import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import clock  # noqa: E402

NAMES = ["time", "v(clkn)", "v(ref)", "v(xpll.fb)", "v(clkp)", "v(xpll.vctrl)", "i(vsup)"]


def write_table(path, rows=40, blank_every=0):
    generator = np.random.default_rng(3)
    data = generator.normal(size=(rows, len(NAMES)))
    data[:, 0] = np.cumsum(generator.uniform(1e-12, 5e-12, rows))
    lines = [" ".join(NAMES)]
    for number, row in enumerate(data, start=1):
        lines.append(" ".join(f"{value:.8e}" for value in row))
        if blank_every and number % blank_every == 0:
            lines.append("")
    path.write_text("\n".join(lines) + "\n\n")
    return data


@pytest.mark.parametrize("chunk", [1, 7, 65536])
def test_read_in_blocks(tmp_path, chunk):
    data = write_table(tmp_path / "lock.dat", blank_every=9)
    table = clock.read_table(tmp_path / "lock.dat", chunk=chunk)
    assert list(table) == list(clock.LOCK_COLUMNS)
    for name in clock.LOCK_COLUMNS:
        assert np.allclose(table[name], data[:, NAMES.index(name)], rtol=1e-7)


@pytest.mark.parametrize("chunk", [1, 7, 65536])
def test_garbled_line_number_across_blocks(tmp_path, chunk):
    write_table(tmp_path / "lock.dat")
    lines = (tmp_path / "lock.dat").read_text().splitlines()
    lines[30] = lines[30].replace("e", "q", 1)
    (tmp_path / "lock.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(clock.InputError, match="line 31 is not numeric"):
        clock.read_table(tmp_path / "lock.dat", chunk=chunk)


def test_header_repeats_column(tmp_path):
    write_table(tmp_path / "lock.dat")
    text = (tmp_path / "lock.dat").read_text().replace("v(clkn)", "v(clkp)", 1)
    (tmp_path / "lock.dat").write_text(text)
    with pytest.raises(clock.InputError, match="repeats"):
        clock.read_table(tmp_path / "lock.dat")


def test_header_only(tmp_path):
    (tmp_path / "lock.dat").write_text(" ".join(NAMES) + "\n")
    with pytest.raises(clock.InputError, match="0 data rows"):
        clock.read_table(tmp_path / "lock.dat")


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.2, 6.0, 7.0, 9.0])
    signal = np.array([0.0, 0.1, 0.2, 0.7, 0.7, 0.0, 0.6, 0.6])
    edges = clock.rising_edges(time, signal, 0.35)
    assert edges == pytest.approx([1.5 + 2.5 * 0.15 / 0.5, 6.0 + 0.35 / 0.6])


def test_nearest_offsets_both_sides():
    edges = np.array([10.0, 20.0, 30.0])
    assert clock.nearest_offsets(edges, np.array([9.0, 21.0, 26.0, 40.0])) == pytest.approx([1.0, -1.0, 4.0, -10.0])
