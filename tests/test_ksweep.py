import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ksweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_split_holds_the_total():
    assert ksweep.split_fins(0.4, 50) == (30, 20)
    assert ksweep.split_fins(0.4, 100) == (60, 40)
    assert ksweep.split_fins(0.1, 50) == (45, 5)
    with pytest.raises(ksweep.SweepError):
        ksweep.split_fins(0.001, 50)


def test_chosen_k_gives_the_design():
    text = (ROOT / "circuits" / "ldo.sp").read_text()
    expected = text if text.endswith("\n") else text + "\n"
    assert ksweep.ldo_with_k(text, ksweep.CHOSEN_K) == expected


def test_other_k_moves_only_the_split():
    text = (ROOT / "circuits" / "ldo.sp").read_text()
    changed = ksweep.ldo_with_k(text, 0.1).splitlines()
    fins = {line.split()[0]: line.split("nfin=")[1].split()[0] for line in changed
            if line.split() and line.split()[0] in ksweep.DEVICES}
    assert fins == {"mtail_m": "45", "mtail_r": "5", "mm_in": "90", "mm_fb": "90", "mr_in": "10", "mr_fb": "10"}
    others = [line for line in changed if not (line.split() and line.split()[0] in ksweep.DEVICES)]
    assert others == [line for line in text.splitlines() if not (line.split() and line.split()[0] in ksweep.DEVICES)]


def test_missing_device_fails():
    with pytest.raises(ksweep.SweepError):
        ksweep.ldo_with_k("mtail_m tm ibias vss vss nmos_lvt l=40n nfin=30\n", 0.4)


REAL_PZ = """No. of Data Rows : 1
pole(1) = -1.293489306e+11,0.0000000000e+00
pole(2) = -2.579268135e+10,0.0000000000e+00
pole(3) = -1.978982652e+09,0.0000000000e+00
zero(1) = -2.624726769e+10,0.0000000000e+00
Note: Simulation executed from .control section
"""

PAIR_PZ = """pole(1) = -2.53379e+09,0.000000e+00
pole(2) = -2.65244e+08,0.000000e+00
pole(3) = -1.50482e+08,1.327732e+09
pole(4) = -1.50482e+08,-1.32773e+09
"""


def test_pz_printout_in_hertz():
    poles, zeros = ksweep.parse_pz(REAL_PZ)
    assert len(poles) == 3 and len(zeros) == 1
    assert poles[2] == pytest.approx(-1.978982652e9 / (2 * np.pi))
    assert zeros[0].real == pytest.approx(-4.1774e9, rel=1e-4)
    verdict = ksweep.pole_verdict(poles)
    assert verdict["real"] and verdict["damping"] is None
    assert abs(verdict["poles"][0]) == pytest.approx(314.96e6, rel=1e-4)


def test_pz_printout_with_a_pair():
    poles, zeros = ksweep.parse_pz(PAIR_PZ)
    assert zeros == [] and len(poles) == 4
    verdict = ksweep.pole_verdict(poles)
    assert not verdict["real"]
    assert verdict["damping"] == pytest.approx(1.50482e8 / abs(complex(1.50482e8, 1.327732e9)), rel=1e-4)
    assert abs(verdict["poles"][0]) == pytest.approx(2.65244e8 / (2 * np.pi))


@pytest.mark.parametrize("text", ["", "Note: Simulation executed from .control section\n",
                                  "pole(1) = -1.2e9\n", "pole(1) = -1.2e9,abc\n", "pole(1) = nan,0\n",
                                  "pole(1) = -1e9,0\npole(3) = -2e9,0\n", "zero(1) = -1e9,0\n"])
def test_pz_printout_garbled_or_missing(text):
    with pytest.raises(ksweep.SweepError):
        ksweep.parse_pz(text)


def test_verdict_takes_the_nearest_poles():
    far_pair = [complex(-5e9, 5e9), complex(-5e9, -5e9)]
    verdict = ksweep.pole_verdict([-3e8, -1e9, -2e9] + far_pair)
    assert verdict["real"]
    assert verdict["poles"] == [-3e8, -1e9, -2e9]
    with pytest.raises(ksweep.SweepError):
        ksweep.pole_verdict([-3e8, -1e9])


def test_verdict_real_limit():
    assert ksweep.pole_verdict([-3e8, -1e9, complex(-2e9, 1e6)])["real"]
    assert not ksweep.pole_verdict([-3e8, -1e9, complex(-2e9, 4e6)])["real"]


@pytest.mark.parametrize("flip", [False, True])
def test_verdict_least_damping_in_both_orders(flip):
    weak = [complex(-1e8, 1e9), complex(-1e8, -1e9)]
    strong = [complex(-8e8, 6e8), complex(-8e8, -6e8)]
    poles = strong + weak if flip else weak + strong
    verdict = ksweep.pole_verdict(poles, count=4)
    assert not verdict["real"]
    assert verdict["damping"] == pytest.approx(0.1 / np.hypot(0.1, 1), rel=1e-6)


FREQUENCY = np.geomspace(1e6, 1e12, 121)


def test_fit_finds_real_poles():
    s = 1j * FREQUENCY
    response = 0.98 / (1 + s / 300e6) / (1 + s / 3e9) / (1 + s / 20e9) * (1 - s / 12e9)
    poles, order, error = ksweep.fitted_poles(FREQUENCY, response)
    verdict = ksweep.pole_verdict(poles)
    assert verdict["real"] and error < ksweep.FIT_ERROR
    assert [-pole.real for pole in verdict["poles"]] == pytest.approx([300e6, 3e9, 20e9], rel=1e-3)


def test_fit_finds_a_pair():
    s = 1j * FREQUENCY
    response = 1 / (1 + s / 5e9) / (1 + 2 * 0.3 * s / 500e6 + (s / 500e6) ** 2) / (1 + s / 30e9)
    verdict = ksweep.pole_verdict(ksweep.fitted_poles(FREQUENCY, response)[0])
    assert not verdict["real"]
    assert verdict["damping"] == pytest.approx(0.3, rel=1e-3)
    assert abs(verdict["poles"][0]) == pytest.approx(500e6, rel=1e-3)


def test_fit_refuses_bad_response():
    with pytest.raises(ksweep.SweepError):
        ksweep.fitted_poles(FREQUENCY[:5], np.ones(5))
    response = np.ones(len(FREQUENCY), dtype=complex)
    response[7] = np.nan
    with pytest.raises(ksweep.SweepError):
        ksweep.fitted_poles(FREQUENCY, response)


def test_ring_conductance_of_a_power_law():
    volts = [0.3, 0.4, 0.5]
    currents = [2e-3 * (v / 0.4) ** 4.5 for v in volts]
    assert ksweep.ring_conductance(volts, currents) == pytest.approx([4.5 * i / v for i, v in zip(currents, volts)])
    with pytest.raises(ksweep.SweepError):
        ksweep.ring_conductance(volts, [1e-3, 0, 2e-3])


CELLS = """.subckt ldo vin vreg en ibias vdd vss
Nmprep vrep gate vdd vdd pmos_lvt l=20n nfin=96
Nmrl_n vrep vrep vss vss nmos_lvt l=40n nfin=16
Nmrl_p vss vss vrep vrep pmos_lvt l=40n nfin=16
.ends ldo
.subckt ring vreg out vss
Nmrl_n out out vss vss nmos_lvt l=40n nfin=16
.ends
"""


def test_offset_reaches_only_the_replica_load():
    text, sigma = ksweep.offset_cells(CELLS, -1)
    assert sigma == pytest.approx(0.005)
    lines = text.splitlines()
    assert lines[2].endswith("nfin=16 delvtrand=-0.005") and lines[3].endswith("nfin=16 delvtrand=-0.005")
    assert "delvtrand" not in lines[1] and "delvtrand" not in lines[6]
    assert "delvtrand=0.005" in ksweep.offset_cells(CELLS, 1)[0]
    with pytest.raises(ksweep.SweepError):
        ksweep.offset_cells(CELLS.replace("Nmrl_p", "Nmother"), 1)


def test_bench_figures(tmp_path):
    log = tmp_path / "run.log"
    lines = []
    for point, _ in ksweep.POINTS:
        lines += [f"bw_{point}_mhz = 200", f"peak_{point}_db = 0.1", f"psr_{point}_db = -30"]
    lines += ["iring_0p30_ua = 360", "iring_0p40_ua = 1500", "iring_0p50_ua = 3500", "dc_error_0p30_mv = 1",
              "dc_error_0p40_mv = 0.5", "dc_error_0p50_mv = -4", "ibias_ua = 10.02"]
    log.write_text("\n".join(lines) + "\n")
    figures = ksweep.bench_figures(log)
    assert figures["0p30", "bw"] == 200 and figures["0p50", "psr"] == -30
    assert figures["0p50", "iring"] == 3500 and figures["ibias"] == pytest.approx(10.02e-6)
    points = ksweep.operating_points(figures)
    assert points["0p50"]["vreg"] == pytest.approx(0.496) and points["0p40"]["iring"] == pytest.approx(1.5e-3)
    assert points["0p40"]["gring"] > 3 * 1.5e-3 / 0.4005
    log.write_text("\n".join(lines).replace("iring_0p40_ua = 1500", "iring_0p40_ua = nan") + "\n")
    with pytest.raises(ksweep.SweepError):
        ksweep.bench_figures(log)
    log.write_text("bw_0p30_mhz = 200\n")
    with pytest.raises(ksweep.SweepError):
        ksweep.bench_figures(log)


def test_pz_given_up_may_lack_poles():
    text = "Warning: Pole-zero iteration limit reached; giving up after 201 trials\nzero(1) = -2.8e+10,0.0e+00\n"
    assert ksweep.parse_pz(text, need_pole=False) == ([], [complex(-2.8e10 / (2 * np.pi), 0)])
    with pytest.raises(ksweep.SweepError):
        ksweep.parse_pz(text)
    with pytest.raises(ksweep.SweepError):
        ksweep.parse_pz(text + "pole(1) = x,0\n", need_pole=False)


def test_pole_text_in_megahertz():
    assert ksweep.pole_text(ksweep.pole_verdict([-188e6, -3.76e9, -6.29e9])) == "188, 3760, 6290 (real)"
    pair = ksweep.pole_verdict([-149e6, -3.78e9, complex(-8.18e9, 4.41e9), complex(-8.18e9, -4.41e9)], count=4)
    assert ksweep.pole_text(pair) == "149, 3780, pair at 9290, damping 0.88"


@pytest.mark.parametrize("flip", [False, True])
def test_least_damping_over_corners_in_both_orders(flip):
    real = ksweep.pole_verdict([-1e8, -1e9, -2e9])
    weak = ksweep.pole_verdict([-1e8, complex(-1e9, 2e9), complex(-1e9, -2e9)])
    strong = ksweep.pole_verdict([-1e8, complex(-1e9, 0.5e9), complex(-1e9, -0.5e9)])
    poles = {(0.4, corner, point, offset): real for corner in ksweep.CORNERS for point, _ in ksweep.POINTS
             for offset in ksweep.OFFSETS}
    first, second = ksweep.CORNERS[:2]
    poles[0.4, first, "0p30", 0] = strong if flip else weak
    poles[0.4, second, "0p50", -1] = weak if flip else strong
    assert ksweep.least_damping(poles, 0.4, ksweep.OFFSETS)[0] == pytest.approx(1 / np.sqrt(5))
    expected = (second, "0p50", -1) if flip else (first, "0p30", 0)
    assert ksweep.least_damping(poles, 0.4, ksweep.OFFSETS)[1:] == expected
    assert ksweep.least_damping(poles, 0.4)[0] == pytest.approx(1 / np.sqrt(5) if not flip else 2 / np.sqrt(5))
    assert not ksweep.all_real(poles, 0.4, ksweep.OFFSETS)
