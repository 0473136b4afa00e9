import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import loop_noise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402


# noise tables
def write_table(path, frequency, columns):
    names = ["frequency"] + list(columns)
    rows = np.column_stack([frequency] + [np.asarray(value, dtype=float) for value in columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def synthetic_table(path, frequency=loop_noise.FREQUENCY):
    # amplitude densities, as ngspice writes them: two devices, one with sources, and a resistor
    first = np.full(len(frequency), 3e-12)
    second = 4e-12 * np.sqrt(1 + 1e5 / frequency)
    resistor = np.full(len(frequency), 1e-12)
    columns = {"inoise_spectrum": first, "onoise_n.xcp.nmpup": first, "onoise_n.xcp.nmpup_1overf": 0 * first,
               "onoise_n.xcp.nmpup_id": first, "onoise_nload_amp": second, "onoise_nload_amp_id": second,
               "onoise_r.xlf.r1": resistor, "onoise_r.xlf.r1_thermal": resistor,
               "onoise_spectrum": np.sqrt(first ** 2 + second ** 2 + resistor ** 2)}
    write_table(path, frequency, columns)
    return first ** 2, second ** 2, resistor ** 2


def test_table_gives_squared_device_totals(tmp_path):
    first, second, resistor = synthetic_table(tmp_path / "noise.dat")
    frequency, total, devices = loop_noise.read_noise_table(tmp_path / "noise.dat")
    assert set(devices) == {"n.xcp.nmpup", "nload_amp", "r.xlf.r1"}
    assert devices["n.xcp.nmpup"] == pytest.approx(first, rel=1e-9)
    assert devices["nload_amp"] == pytest.approx(second, rel=1e-9)
    assert total == pytest.approx(first + second + resistor, rel=1e-9)
    loop_noise.check_sum("noise.dat", total, devices)


def test_largest_devices_in_order(tmp_path):
    synthetic_table(tmp_path / "noise.dat")
    frequency, _, devices = loop_noise.read_noise_table(tmp_path / "noise.dat")
    top = loop_noise.largest(frequency, devices, count=2)
    # 16e-24 * (1 + 0.1) above 9e-24 at 1 MHz; the flicker term is gone at 100 MHz
    assert list(top[1e6]) == ["nload_amp", "n.xcp.nmpup"]
    assert top[1e6]["nload_amp"] == pytest.approx(16e-24 * 1.1, rel=1e-6)
    assert top[1e8]["n.xcp.nmpup"] == pytest.approx(9e-24, rel=1e-6)


def test_device_names_keep_names_with_underscores():
    names = ["onoise_nload_amp", "onoise_nload_amp_id", "onoise_n.xldo.nmld_o", "onoise_n.xldo.nmld_o_1overf",
             "onoise_n.xldo.nmld_d", "onoise_spectrum"]
    assert loop_noise.device_names(names) == ["onoise_nload_amp", "onoise_n.xldo.nmld_o", "onoise_n.xldo.nmld_d"]


def test_lost_source_fails_the_sum(tmp_path):
    synthetic_table(tmp_path / "noise.dat")
    frequency, total, devices = loop_noise.read_noise_table(tmp_path / "noise.dat")
    del devices["nload_amp"]
    with pytest.raises(CharacterisationError):
        loop_noise.check_sum("noise.dat", total, devices)


def test_missing_or_garbled_table_raises(tmp_path):
    with pytest.raises(CharacterisationError):
        loop_noise.read_noise_table(tmp_path / "absent.dat")
    synthetic_table(tmp_path / "noise.dat")
    text = (tmp_path / "noise.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(text[:30]) + "\n")
    with pytest.raises(CharacterisationError):
        loop_noise.read_noise_table(tmp_path / "short.dat")
    (tmp_path / "garbled.dat").write_text("\n".join(text[:5] + [text[5].replace("e-", "x-", 1)] + text[6:]) + "\n")
    with pytest.raises(CharacterisationError):
        loop_noise.read_noise_table(tmp_path / "garbled.dat")
    write_table(tmp_path / "total.dat", loop_noise.FREQUENCY, {"onoise_n.xcp.nmpup": np.ones(71)})
    with pytest.raises(CharacterisationError):
        loop_noise.read_noise_table(tmp_path / "total.dat")
    write_table(tmp_path / "grid.dat", loop_noise.FREQUENCY * 2,
                {"onoise_spectrum": np.ones(71), "onoise_n.xcp.nmpup": np.ones(71)})
    with pytest.raises(CharacterisationError):
        loop_noise.read_noise_table(tmp_path / "grid.dat")


# filter
def test_resistor_closed_form():
    resistance, capacitance, kelvin = 2.6e3, 40e-12, 300.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    high, at_corner, low = loop_noise.resistor_norton([1e3 * corner, corner, corner / 1e3], resistance,
                                                      capacitance, kelvin)
    white = 4 * 1.380649e-23 * kelvin / resistance
    assert high == pytest.approx(white, rel=1e-5)
    # half the white level at the corner, and rising 20 dB a decade below it
    assert at_corner == pytest.approx(white / 2, rel=1e-9)
    assert low == pytest.approx(white * 1e-6, rel=1e-5)
    # a doubled resistor halves the white level and halves the corner
    assert loop_noise.resistor_norton([1e3 * corner], 2 * resistance, capacitance, kelvin)[0] == \
        pytest.approx(white / 2, rel=1e-5)
    assert loop_noise.resistor_norton([corner / 2], 2 * resistance, capacitance, kelvin)[0] == \
        pytest.approx(white / 4, rel=1e-9)


# regulator
def test_ring_capacitance_by_band():
    assert loop_noise.ring_capacitance(0, 1.0) == pytest.approx(150e-15)
    assert loop_noise.ring_capacitance(1, 1.0) == pytest.approx(225e-15)
    assert loop_noise.ring_capacitance(4, 1.0) == pytest.approx(450e-15)
    assert loop_noise.ring_capacitance(7, 1.1) == pytest.approx(1.1 * 675e-15)
    for band in (-1, 8, 2.5, None):
        with pytest.raises(CharacterisationError):
            loop_noise.ring_capacitance(band, 1.0)


def test_bad_operating_points_raise(tmp_path):
    for value in (0, -0.4, float("nan"), "x", None):
        with pytest.raises(CharacterisationError):
            loop_noise.positive("vctrl", value)
    for trim in (-1, 8, 1.5):
        with pytest.raises(CharacterisationError):
            loop_noise.trim_bits(trim)


# edges
def test_edge_variance_on_known_numbers():
    # 1e-23 A^2/Hz over 10 ps on 1 fF: 1e-23 * 1e-11 / 2e-30 = 5e-5 V^2; at 5e10 V/s, 5e-5 / 2.5e21 s^2
    assert loop_noise.edge_variance(1e-23, 10e-12, 1e-15, 5e10) == pytest.approx(2e-26, rel=1e-12)
    # twice the capacitance, a quarter; twice the slew, a quarter; twice the noise or window, twice
    assert loop_noise.edge_variance(1e-23, 10e-12, 2e-15, 5e10) == pytest.approx(0.5e-26, rel=1e-12)
    assert loop_noise.edge_variance(1e-23, 10e-12, 1e-15, 1e11) == pytest.approx(0.5e-26, rel=1e-12)
    assert loop_noise.edge_variance(2e-23, 10e-12, 1e-15, 5e10) == pytest.approx(4e-26, rel=1e-12)
    assert loop_noise.edge_variance(1e-23, 20e-12, 1e-15, 5e10) == pytest.approx(4e-26, rel=1e-12)
    # kT/C at 300 K on 20 fF is 0.455 mV rms, over 1e10 V/s
    sigma = math.sqrt(loop_noise.settled_variance(300, 20e-15, 1e10))
    assert sigma == pytest.approx(math.sqrt(1.380649e-23 * 300 / 20e-15) / 1e10, rel=1e-12)


def ramp_wave(rise, fall, period=200e-12, swing=0.7, step=0.1e-12, stop=2e-9):
    """Trapezoid with linear edges of the given 0-100 % durations."""
    time = np.arange(0, stop, step)
    phase = time % period
    high = period / 2 - rise
    wave = np.interp(phase, [0, rise, rise + high, rise + high + fall, period], [0, swing, swing, 0, 0])
    return time, wave


@pytest.mark.parametrize("rise, fall", [(10e-12, 25e-12), (25e-12, 10e-12)])
def test_edges_take_the_slowest_edge(rise, fall):
    time, wave = ramp_wave(rise, fall)
    slew, transition, swing = loop_noise.edges(time, wave, 0.5e-9, 1.8e-9)
    slowest = max(rise, fall)
    assert swing == pytest.approx(0.7, rel=1e-6)
    assert slew == pytest.approx(0.7 / slowest, rel=1e-3)
    assert transition == pytest.approx(0.8 * slowest, rel=1e-3)


def test_flat_node_raises():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(CharacterisationError):
        loop_noise.edges(time, np.full(len(time), 0.35), 0.5e-9, 1.8e-9)
    with pytest.raises(CharacterisationError):
        loop_noise.edges(time, np.where(time > 1.9e-9, 0.7, 0.0), 0.5e-9, 1.8e-9)


def test_node_capacitance(tmp_path):
    nodes = ("a", "o1")
    names = ["frequency"] + [f"i(v.xmid.v_{node})" for node in nodes for _ in (0, 1)]
    # the hold source's current is minus the node's admittance times the drive
    row = [1e9, -1e-6, -2 * math.pi * 1e9 * 20e-15, -1e-4, -2 * math.pi * 1e9 * 1e-15]
    (tmp_path / "admittance.dat").write_text(" ".join(names) + "\n" + " ".join(f"{v:.10e}" for v in row) + "\n")
    capacitance = loop_noise.node_capacitance(tmp_path / "admittance.dat", nodes)
    assert capacitance["a"] == pytest.approx(20e-15, rel=1e-9)
    assert capacitance["o1"] == pytest.approx(1e-15, rel=1e-9)
    row[2] = -row[2]
    (tmp_path / "negative.dat").write_text(" ".join(names) + "\n" + " ".join(f"{v:.10e}" for v in row) + "\n")
    with pytest.raises(CharacterisationError):
        loop_noise.node_capacitance(tmp_path / "negative.dat", nodes)
    with pytest.raises(CharacterisationError):
        loop_noise.node_capacitance(tmp_path / "admittance.dat", ("o1", "a"))
    with pytest.raises(CharacterisationError):
        loop_noise.node_capacitance(tmp_path / "absent.dat", nodes)


NETLIST = """
.subckt inv2 in out vdd vss
Nmp1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nmn1 mid in vss vss nmos_lvt l=20n nfin=2
Nmp2 out mid vdd vdd pmos_lvt l=20n nfin=2
Nmn2 out mid stack vss nmos_lvt l=20n nfin=2
Nmn3 stack en vss vss nmos_lvt l=20n nfin=2
Nmd dummy out vss vss nmos_lvt l=20n nfin=1
rfb in mid 10k
.ends
"""


def test_node_owners_follow_stacks_and_gates():
    instances = {"xinv": ("inv2", {"in": None, "mid": "mid_1", "out": "out_1"})}
    owners, _ = loop_noise.node_owners(NETLIST, instances, {})
    assert owners["xinv.nmp1"] == "mid_1"
    assert owners["xinv.nmn2"] == "out_1"
    assert owners["xinv.nmn3"] == "out_1"
    # the resistor's other end is held off the path; the dummy reaches the path by its gate alone
    assert owners["xinv.rfb"] == "mid_1"
    assert owners["xinv.nmd"] == "out_1"
    both = {"xinv": ("inv2", {"in": "in_1", "mid": "mid_1", "out": "out_1"})}
    with pytest.raises(CharacterisationError):
        loop_noise.node_owners(NETLIST, both, {})
    with pytest.raises(CharacterisationError):
        loop_noise.node_owners(NETLIST, {"xinv": ("nocell", {})}, {})


def test_node_noise_sums_by_node_and_raises_on_unplaced():
    owners = {"xinv.nmp1": "mid_1", "xinv.nmn1": "mid_1", "xinv.nmn2": "out_1"}
    total = np.array([6.0, 6.0])
    devices = {"n.xmid.xinv.nmp1": np.array([1.0, 1.0]), "n.xmid.xinv.nmn1": np.array([2.0, 2.0]),
               "n.xmid.xinv.nmn2": np.array([3.0, 3.0])}
    nodes = loop_noise.node_noise(devices, owners, {}, "xmid", total)
    assert nodes["mid_1"] == pytest.approx([3.0, 3.0])
    assert nodes["out_1"] == pytest.approx([3.0, 3.0])
    devices["n.xmid.xother.nmx"] = np.array([0.1, 0.1])
    with pytest.raises(CharacterisationError):
        loop_noise.node_noise(devices, owners, {}, "xmid", total)
