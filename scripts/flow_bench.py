import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "asap7" / "pll_ctrl" / "base"
REPORTS = WORK / "reports" / "asap7" / "pll_ctrl" / "base"
LOGS = WORK / "logs" / "asap7" / "pll_ctrl" / "base"
RESET_BENCH = ROOT / "benches" / "logic" / "pll_ctrl_reset.sv"
CORES = 1
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow tree")
    return Path(home)


def make(targets, log, extra=()):
    """One call of the flow's makefile with this design; its output goes to log."""
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", *extra, *targets]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make {' '.join(targets)} failed ({log}):\n" + "\n".join(tail))


def read_report(text):
    """Slack in ps at each corner and power in W from the bench's report; every line must parse."""
    pattern = re.compile(r"^(setup_slack_ps|hold_slack_ps|power_w) (\w+) = (\S+)$")
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"line {number} of the timing report is not understood: {line}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise FlowError(f"line {number} of the timing report has no number: {line}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"line {number} of the timing report is not finite: {line}")
        values[(match.group(1), match.group(2))] = value
    needed = [(kind, corner) for kind in ("setup_slack_ps", "hold_slack_ps") for corner in CORNERS]
    needed.append(("power_w", "typical"))
    missing = [f"{kind} {corner}" for kind, corner in needed if (kind, corner) not in values]
    if missing:
        raise FlowError("the timing report lacks " + ", ".join(missing))
    return values


def figures(values):
    """Slack in ns at each corner and the worst of them, and power in mW."""
    result = {}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            result[f"{kind}_slack_{corner}_ns"] = values[(f"{kind}_slack_ps", corner)] / 1000
        result[f"{kind}_slack_ns"] = min(result[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)
    result["power_mw"] = values[("power_w", "typical")] * 1000
    return result


def route_violations(text):
    """Violations left by the detailed router: the count after its last iteration."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router's log does not reach the end of routing")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break the antenna rule in the flow's final check."""
    counts = re.findall(r"Found (\d+) net violations", text)
    if not counts:
        raise FlowError("the router's log has no antenna check")
    return int(counts[-1])


def cell_models():
    folder = flow_home() / "platforms" / "asap7" / "verilog" / "stdcell"
    models = sorted(folder.glob("asap7sc7p5t_*_RVT_*.v"))
    if not models:
        raise FlowError(f"no cell models in {folder}")
    return models + [folder / "empty.v"]


def read_figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"no {name} in the reset test's output")
    return int(match.group(1))


def reset_test(netlist, folder):
    """Unknown output bits and behaviour errors of the reset test on the routed netlist with the cells' own
    models."""
    if not netlist.exists():
        raise FlowError(f"missing routed netlist {netlist}")
    image = folder / "pll_ctrl_reset_routed.vvp"
    # the cell models' specify blocks hold edge paths with ifnone, which Icarus skips with a message;
    # the test is functional, so nothing is lost
    compiled = subprocess.run(["iverilog", "-g2012", "-DGATE", "-o", str(image), str(RESET_BENCH), str(netlist),
                               *map(str, cell_models())], capture_output=True, text=True)
    errors = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
    if compiled.returncode != 0 or not image.exists():
        raise FlowError("iverilog failed on the routed netlist: " + "; ".join(errors[:3]))
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "pll_ctrl_reset_routed.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError("vvp failed on the routed netlist")
    read_figure(done.stdout, "reset_samples")
    return read_figure(done.stdout, "reset_unknown_bits"), read_figure(done.stdout, "reset_errors")


def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    make(["finish"], WORK / "flow.log")


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl through the OpenROAD flow on ASAP7")
    parser.add_argument("--reuse", action="store_true", help="read the last run under build/flow instead of a new one")
    arguments = parser.parse_args()

    try:
        if not arguments.reuse:
            run_flow()
        make(["run"], WORK / "report.log", [f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=flow_bench"])

        report = REPORTS / "flow_bench.rpt"
        if not report.exists():
            raise FlowError(f"missing {report}")
        values = read_report(report.read_text())

        route_log = LOGS / "5_2_route.log"
        if not route_log.exists():
            raise FlowError(f"missing {route_log}")
        route_text = route_log.read_text(errors="replace")
        violations = route_violations(route_text) + antenna_violations(route_text)

        unknown, errors = reset_test(RESULTS / "6_final.v", WORK)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures(values).items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"reset_unknown_bits_routed = {unknown}")
    print(f"reset_errors_routed = {errors}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
