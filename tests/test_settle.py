import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import lock_bench  # noqa: E402
from synthetic_lock import clock_wave  # noqa: E402

PERIOD = 1 / 437.5e6
VDD = 0.7


def waves(errors, stop_after=0.25):
    """Reference and feedback with the feedback's rising edge errors[k] after reference edge k."""
    count = len(errors)
    ref_rises = 1e-9 + PERIOD * np.arange(count)
    ref_falls = ref_rises + PERIOD / 2
    fb_rises = ref_rises + np.asarray(errors)
    fb_falls = fb_rises + PERIOD / 2
    stop = ref_rises[-1] + stop_after * PERIOD
    grid = np.arange(0, stop, 1e-12)
    ref = np.interp(grid, *clock_wave(ref_rises, ref_falls[ref_falls < stop], VDD))
    fb = np.interp(grid, *clock_wave(fb_rises, fb_falls[fb_falls < stop], VDD))
    return grid, ref, fb


# pauses of the settling run
def test_checks_from_first_every_eight_and_the_last():
    checks = lock_bench.settle_checks(206, 331)
    assert checks[0] == 206
    assert checks[-1] == 331
    assert np.all(np.diff(checks[:-1]) == 8)
    assert 331 - checks[-2] <= 8


def test_checks_first_at_most():
    assert lock_bench.settle_checks(40, 40) == [40]


@pytest.mark.parametrize("first, most", [(0, 10), (50, 40), (-3, 40)])
def test_checks_out_of_order(first, most):
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.settle_checks(first, most)


# settling change: last 16 cycles against the 16 before them
def test_change_of_a_decaying_error():
    cycles = np.arange(80)
    errors = 10e-12 * np.exp(-cycles / 30)
    change = lock_bench.settling_change(*waves(errors), VDD)
    # the last reference edge closes the window, so the errors judged are those of edges 47 to 78
    expected = np.mean(errors[63:79]) - np.mean(errors[47:63])
    assert change == pytest.approx(expected, abs=0.02e-12)
    assert change < 0


def test_change_of_a_flat_error():
    change = lock_bench.settling_change(*waves(np.full(40, 7e-12)), VDD)
    assert change == pytest.approx(0, abs=0.02e-12)


def test_change_outside_the_lock_criterion_is_not_settled():
    errors = np.full(40, 3e-12)
    errors[30] = 26e-12
    assert lock_bench.settling_change(*waves(errors), VDD) is None


def test_change_needs_two_windows():
    assert lock_bench.settling_change(*waves(np.zeros(32)), VDD) is None
    assert lock_bench.settling_change(*waves(np.zeros(33)), VDD) == pytest.approx(0, abs=0.02e-12)


def test_change_without_feedback():
    time, ref, _ = waves(np.zeros(40))
    assert lock_bench.settling_change(time, ref, np.zeros_like(time), VDD) is None


# log of a paused run
PAUSED = """ngspice 3 -> run
1 : condition met: stop  when time > 2e-08
doAnalyses: pause requested

run simulation interrupted
ngspice 5 -> resume
2 : condition met: stop  when time > 5e-08
doAnalyses: pause requested

simulation interrupted
"""


def test_pauses_are_expected_in_a_piped_run():
    assert lock_bench.log_problems(PAUSED, paused=True) == []


def test_pauses_fail_a_batch_run():
    assert lock_bench.log_problems(PAUSED) == ["run simulation interrupted", "simulation interrupted"]


@pytest.mark.parametrize("line", ["simulation interrupted", "Error: no such vector v(x)", "Timestep too small",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9"])
def test_other_stops_fail_a_piped_run(line):
    text = PAUSED + "ngspice 7 -> resume\n" + line + "\n"
    assert lock_bench.log_problems(text, paused=True) == [line]


# codes and status as the co-simulated logic drove them
def logic_table(band=5, trim=3, stop=30e-9, points=3001, **changes):
    """Code and status nets at the straps from 1 ns on (the supply ramp before it), with changes as
    {net: (from, to, level)} holding a net at level from one time to the other."""
    time = np.linspace(0, stop, points)
    ramp = np.clip(time / 1e-9, 0, 1) * VDD
    table = {"time": time}
    for n in range(3):
        table[f"v(band{n})"] = ramp * ((band >> n) & 1)
        table[f"v(trim{n})"] = ramp * ((trim >> n) & 1)
    table["v(preset)"] = np.zeros_like(time)
    table["v(en)"] = ramp.copy()
    for name in ("v(cal)", "v(hold_ref)", "v(hold_fb)", "v(lock)", "v(lol)", "v(search_fail)"):
        table[name] = np.zeros_like(time)
    for net, (start, end, level) in changes.items():
        table[f"v({net})"] = np.where((time >= start) & (time < end), level, table[f"v({net})"])
    return table


def test_code_value_reads_the_bits():
    table = logic_table(band=6, trim=1)
    assert lock_bench.code_value(table, ("v(band0)", "v(band1)", "v(band2)"), VDD)[-1] == 6
    assert lock_bench.code_value(table, ("v(trim0)", "v(trim1)", "v(trim2)"), VDD)[-1] == 1


def test_logic_held_at_the_straps():
    figures = lock_bench.logic_figures(logic_table(), VDD, 5, 3)
    assert figures["held"] == 1
    assert figures["band_start"] == figures["band_end"] == 5
    assert figures["trim_start"] == figures["trim_end"] == 3
    assert figures["preset_start"] == 0 and figures["ldo_en_end"] == 1
    assert figures["lock_end"] == 0 and figures["lol_end"] == 0


def test_logic_other_straps_than_the_codes():
    assert lock_bench.logic_figures(logic_table(), VDD, 4, 3)["held"] == 0
    assert lock_bench.logic_figures(logic_table(), VDD, 5, 2)["held"] == 0


@pytest.mark.parametrize("net, level", [("band1", VDD), ("trim0", 0.0), ("preset", VDD), ("en", 0.0),
                                        ("cal", VDD), ("hold_ref", VDD), ("hold_fb", VDD), ("lol", VDD),
                                        ("search_fail", VDD)])
def test_logic_not_held_when_a_net_moves(net, level):
    figures = lock_bench.logic_figures(logic_table(**{net: (12e-9, 13e-9, level)}), VDD, 5, 3)
    assert figures["held"] == 0


def test_logic_supply_ramp_is_not_judged():
    # during the supply ramp the drivers follow vdd, so the codes read low
    table = logic_table(preset=(0.0, 1.0e-9, VDD))
    assert lock_bench.logic_figures(table, VDD, 5, 3)["held"] == 1


def test_logic_lock_reported_at_the_end():
    figures = lock_bench.logic_figures(logic_table(lock=(25e-9, 31e-9, VDD)), VDD, 5, 3)
    assert figures["lock_start"] == 0 and figures["lock_end"] == 1
    assert figures["held"] == 1


def test_logic_run_too_short():
    with pytest.raises(lock_bench.SimulationError):
        lock_bench.logic_figures(logic_table(stop=1e-9, points=11), VDD, 5, 3)


# the pipe driver, on a small deck
RC_DECK = """* rc
v1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 a b 1k
c1 b 0 1p
.tran 1p 12n 0 10p
.end
"""


def test_pipe_run_pauses_and_resumes(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = lock_bench.PipeRun(tmp_path, "rc", tmp_path / "rc.sp")
    try:
        for number, pause in enumerate((3e-9, 7e-9)):
            run.command("delete all")
            run.command(f"stop when time > {pause}")
            assert "condition met" in run.command("resume" if number else "run")
            run.command("set wr_singlescale")
            run.command("wrdata rc.dat v(b)")
            last = float((tmp_path / "rc.dat").read_text().split("\n")[-2].split()[0])
            assert pause <= last < pause + 20e-12
    finally:
        cpu = run.close()
    assert cpu >= 0
    assert run.close() == cpu
    text = (tmp_path / "rc.log").read_text()
    assert lock_bench.log_problems(text, paused=True) == []
    assert "Transient timepoints" in text


def test_pipe_run_that_ends_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = lock_bench.PipeRun(tmp_path, "rc", tmp_path / "rc.sp")
    with pytest.raises(lock_bench.SimulationError):
        run.command("quit")
    assert run.close() >= 0
