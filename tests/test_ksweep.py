import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ksweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TONES = np.array([40, 120, 200, 280, 440, 600, 760, 1000]) * 1e6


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


def test_real_poles_read_real():
    s = 1j * TONES
    response = 1 / (1 + s / 300e6) / (1 + s / 3e9)
    assert ksweep.pole_verdict(TONES, response)["real"]


def test_pole_pair_read_as_pair():
    response = ksweep.pair_model(TONES, 1.0, 5e9, 500e6, 0.25)
    verdict = ksweep.pole_verdict(TONES, response)
    assert not verdict["real"]
    assert verdict["damping"] == pytest.approx(0.25, rel=0.05)


def test_bench_figures(tmp_path):
    log = tmp_path / "run.log"
    lines = []
    for point, _ in ksweep.POINTS:
        lines += [f"bw_{point}_mhz = 200", f"peak_{point}_db = 0.1", f"psr_{point}_db = -30"]
    log.write_text("\n".join(lines) + "\n")
    figures = ksweep.bench_figures(log)
    assert figures["0p30", "bw"] == 200 and figures["0p50", "psr"] == -30
    log.write_text("bw_0p30_mhz = 200\n")
    with pytest.raises(ksweep.SweepError):
        ksweep.bench_figures(log)
