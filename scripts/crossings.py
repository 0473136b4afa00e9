import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/pll.toml"

# shortest bench of each block, and the lock bench
BENCHES = [
    ("vco", "ring"),
    ("ldo", "ldo"),
    ("cp", "cp, cp_amp"),
    ("cp_cal", "cp, cp_amp"),
    ("cp_currents", "cp, cp_amp"),
    ("pfd", "pfd"),
    ("div2", "div2"),
    ("buf", "buf"),
    ("iref", "iref"),
    ("lock", "whole loop"),
]


@dataclass(frozen=True)
class Case:
    name: str
    title: str
    corner: str
    at: tuple


CASES = [
    Case("slow_cold", "ss process, 0.665 V, -40 C", "ss_0p665v_125c", ("temp=-40",)),
    Case("fast_hot_low", "ff process, 0.665 V, 125 C", "ff_0p735v_m40c", ("temp=125", "vdd=0.665")),
    Case("slow_passives_low", "ss corner, resistors and capacitors 20 % low",
         "ss_0p665v_125c", ("rscale=0.8", "cscale=0.8")),
    Case("fast_passives_high", "ff corner, resistors and capacitors 20 % high",
         "ff_0p735v_m40c", ("rscale=1.2", "cscale=1.2")),
]


# the lock bench takes about ten CPU-minutes a run, so it runs at the two temperature crossings alone
BENCH_CASES = {"lock": ("slow_cold", "fast_hot_low")}

# longest first, so that the jobs finish together
LONGEST = ("lock", "vco")


def cases_of(bench, cases=CASES):
    return [case for case in cases if bench not in BENCH_CASES or case.name in BENCH_CASES[bench]]


class OutputError(Exception):
    pass


@dataclass
class RowResult:
    name: str
    status: str
    result: str

    @property
    def met(self):
        return self.status.startswith("met")


@dataclass
class Outcome:
    bench: str
    case: str
    code: int
    fault: str = ""
    figures: int = 0
    rows: list = field(default_factory=list)
    cpu_s: float = 0.0


ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def parse_output(bench, text):
    """The run's fault, its count of figures and its rows, from what 'signoff sim' printed for one bench."""
    lines = text.rstrip().splitlines()
    if refusal := [line for line in lines if line.startswith("SIGNOFF ERROR")]:
        return refusal[0], 0, []
    if not lines or not lines[-1].startswith("Not a sign-off."):
        raise OutputError(f"the output of signoff sim for bench {bench} stops before its last line")
    summaries = []
    rows = []
    for line in lines:
        if line.startswith(f"{bench} ") and ": " in line:
            summaries.append(line.split(": ", 1)[1])
        elif match := ROW_LINE.match(line):
            rows.append(RowResult(*match.groups()))
    if not summaries:
        raise OutputError(f"no summary line for bench {bench} in the output of signoff sim")
    count = 0
    for summary in summaries:
        figures = re.findall(r"(?:^|, )[\w.]+=(?:-?[\d.]+(?:e[-+]?\d+)?|none)", summary)
        if not figures or len(figures) != summary.count("="):
            return summary, 0, rows
        more = re.search(r" and (\d+) more$", summary)
        count += len(figures) + (int(more.group(1)) if more else 0)
    return "", count, rows


def run_case(bench, case, folder, signoff="signoff"):
    """Runs one bench at one case, and leaves its output and CPU time in the folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [signoff, "sim", CONFIG, bench, "--corner", case.corner, "--out", str(folder / "run")]
    for item in case.at:
        command += ["--at", item]
    with open(folder / "sim.txt", "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    (folder / "exit.txt").write_text(f"{code} {usage.ru_utime + usage.ru_stime:.1f}\n")
    return load_case(bench, case.name, folder)


def load_case(bench, case, folder):
    code, cpu = (folder / "exit.txt").read_text().split()
    outcome = Outcome(bench, case, int(code), cpu_s=float(cpu))
    try:
        outcome.fault, outcome.figures, outcome.rows = parse_output(bench, (folder / "sim.txt").read_text())
    except OutputError as error:
        outcome.fault = str(error)
    if not outcome.fault and outcome.code and all(row.met for row in outcome.rows):
        outcome.fault = f"signoff sim exited with {outcome.code} and no missed row"
    return outcome


def collect(folder):
    """Every finished case under the folder; a case that was started and never finished is a failed run."""
    outcomes = []
    for bench, _ in BENCHES:
        for case in cases_of(bench):
            place = folder / bench / case.name
            if (place / "exit.txt").exists():
                outcomes.append(load_case(bench, case.name, place))
            elif place.exists():
                outcomes.append(Outcome(bench, case.name, -1, fault="the run did not finish"))
    return outcomes


def limit_of(result):
    match = re.search(r"\(([^)]*)\)", result)
    return match.group(1) if match else ""


def value_of(result):
    return result.split(" (")[0].strip()


def run_name():
    """The commit and date of this run, as the document names it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise SystemExit("crossings: git cannot name the commit of this run; give --run")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    changed = " with uncommitted changes" if dirty.stdout.strip() else ""
    return f"make crossings on {commit.stdout.strip()}{changed}, {time.strftime('%Y-%m-%d')}"


def render(outcomes, cases=CASES, benches=BENCHES, run="an unnamed run"):
    lines = [
        "Corner crossings",
        "================",
        "",
        "This file is generated by ``scripts/crossings.py`` (``make crossings``) and is not edited by hand.",
        f"Run: {run}.",
        "",
        "Each block's shortest testbench is run once, on the schematic, at the crossings of the",
        "specification's ranges that the three sign-off corners leave out. Every row that reads",
        "the testbench is judged by ``signoff sim`` against its own limit. These runs are not part",
        "of CI, and a row missed here does not fail it. The lock bench runs at the two temperature",
        "crossings alone, because a run takes about ten CPU-minutes.",
        "",
        ".. list-table:: Cases",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Conditions",
        "     - signoff sim options",
    ]
    for case in cases:
        options = " ".join(f"--at {item}" for item in case.at)
        lines += [f"   * - {case.name}", f"     - {case.title}", f"     - ``--corner {case.corner} {options}``"]
    lines.append("")

    by_key = {(outcome.bench, outcome.case): outcome for outcome in outcomes}
    misses = [(outcome, row) for outcome in outcomes for row in outcome.rows if not row.met]
    faults = [outcome for outcome in outcomes if outcome.fault]
    lines += ["Summary", "-------", ""]
    total = sum(len(outcome.rows) for outcome in outcomes)
    lines.append(f"Runs: {len(outcomes)}. Rows judged: {total}, of which {len(misses)} missed. "
                 f"Failed runs: {len(faults)}.")
    lines.append("")
    for outcome, row in misses:
        lines.append(f"- Missed: ``{row.name}`` in {outcome.case} ({outcome.bench}), {row.result}.")
    for outcome in faults:
        lines.append(f"- Run failed: {outcome.bench} in {outcome.case}: {outcome.fault}")
    if misses or faults:
        lines.append("")

    for bench, blocks in benches:
        title = f"{bench} ({blocks})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Case", "     - Row", "     - Figure", "     - Limit", "     - Status", "     - CPU (s)"]
        for case in cases_of(bench, cases):
            outcome = by_key.get((bench, case.name))
            if outcome is None:
                lines += [f"   * - {case.name}", "     - ", "     - not run", "     - ", "     - not run", "     - "]
                continue
            cpu = f"{outcome.cpu_s:.0f}"
            if outcome.fault:
                lines += [f"   * - {case.name}", "     - ", f"     - {outcome.fault}", "     - ",
                          "     - run failed", f"     - {cpu}"]
            if not outcome.rows and not outcome.fault:
                lines += [f"   * - {case.name}", "     - no row reads this testbench",
                          f"     - {outcome.figures} figures printed", "     - ", "     - ran", f"     - {cpu}"]
            for row in outcome.rows:
                lines += [f"   * - {case.name}", f"     - ``{row.name}``", f"     - {value_of(row.result)}",
                          f"     - {limit_of(row.result)}", f"     - {row.status}", f"     - {cpu}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="run these benches alone; the others keep their last runs")
    parser.add_argument("--render-only", action="store_true", help="write the document from the runs in the folder")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--run", help="name of the run that made the folder, for the document (default: the commit "
                                      "and date of this run)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    names = [bench for bench, _ in BENCHES]
    if unknown := set(args.bench or []) - set(names):
        parser.error(f"no bench {', '.join(sorted(unknown))}; the benches are {', '.join(names)}")

    if not args.render_only:
        chosen = args.bench or names
        if not args.bench and folder.exists():
            shutil.rmtree(folder)

        ranked = sorted(chosen, key=lambda name: LONGEST.index(name) if name in LONGEST else len(LONGEST))
        order = [(bench, case) for bench in ranked for case in cases_of(bench)]
        lock = threading.Lock()

        def worker():
            while True:
                with lock:
                    if not order:
                        return
                    bench, case = order.pop(0)
                started = time.time()
                outcome = run_case(bench, case, folder / bench / case.name, args.signoff)
                state = "failed" if outcome.fault else f"{sum(not row.met for row in outcome.rows)} missed"
                with lock:
                    print(f"{bench} {case.name}: {state}, {outcome.cpu_s:.0f} s CPU, "
                          f"{time.time() - started:.0f} s", flush=True)

        threads = [threading.Thread(target=worker) for _ in range(max(1, args.jobs))]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()

    outcomes = collect(folder)
    Path(args.output).write_text(render(outcomes, run=args.run or run_name()) + "\n")
    faults = [outcome for outcome in outcomes if outcome.fault]
    for outcome in faults:
        print(f"run failed: {outcome.bench} {outcome.case}: {outcome.fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
