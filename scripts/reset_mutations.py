import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "pll_ctrl_reset.sv"
RTL = [ROOT / "rtl" / name for name in ("pll_ctrl.sv", "pll_window.sv", "pll_counter.sv", "pll_presence.sv")]
WORK = ROOT / "build" / "reset_mutations"

# hierarchical path of each module's instance in the reset test
INSTANCES = {"pll_ctrl": "dut", "pll_window": "dut.window", "pll_counter": "dut.window.counter",
             "pll_presence": "dut.presence"}

# why a deleted reset does not show at the outputs, from a reading of the RTL; only registers that were read for
# this are listed, and the report says "not analysed" for any other
SEQUENCER_LATE = "Written on every reference edge after the release; the sequencer reads it only from its third edge on."
STRAPPED = "Loaded from the straps or from warm while the release is synchronised; until then the outputs show the straps."
SEARCH_START = "Written at the start of the band search, before any window of the search reads it."
SYNCHRONISER = ("Written on every cnt_clk edge from a register with a reset, so it is known within three cnt_clk "
                "edges of the release; the quiet count that follows it reaches its limit only after 16 edges without "
                "a change of the toggle.")
LATCHED = "Latched at the start of every sequence (the warm start and the search's first step), before any window reads it."
PIPELINE = ("Loaded only in the calibration's decision step, from the counts, which have a reset, three edges before "
            "the decision reads it; nothing else reads it.")
REASONS = {
    ("pll_ctrl", "restart"): SEQUENCER_LATE,
    ("pll_ctrl", "clear_lol"): SEQUENCER_LATE,
    ("pll_ctrl", "band_forced"): "Read only while force band is set, which takes a register write; the test writes none.",
    ("pll_ctrl", "trim_forced"): "Read only while force trim is set, which takes a register write; the test writes none.",
    ("pll_ctrl", "missing_meta"): ("Written on every falling reference edge after the release, and read by the sequencer "
                                   "through missing_sync only from its third rising edge on."),
    ("pll_ctrl", "missing_sync"): SEQUENCER_LATE,
    ("pll_ctrl", "cal_step"): PIPELINE,
    ("pll_ctrl", "cal_product"): PIPELINE,
    ("pll_ctrl", "codes_above"): PIPELINE,
    ("pll_ctrl", "codes_below"): PIPELINE,
    ("pll_ctrl", "step"): "Written on every path into the states that read it (settle, window and decide).",
    ("pll_ctrl", "timer"): "Written on every path into the settle state, the only state that reads it.",
    ("pll_ctrl", "result"): SEARCH_START,
    ("pll_ctrl", "trial_bit"): SEARCH_START,
    ("pll_ctrl", "measured"): SEARCH_START,
    ("pll_ctrl", "best_error"): SEARCH_START,
    ("pll_ctrl", "best_band"): ("Read where best_valid is set, and written wherever best_valid is set; the search's "
                                  "compare ignores it while best_valid is low."),
    ("pll_ctrl", "best_valid"): ("Read in the failure state, which a warm start reaches before any search only through "
                                 "the lock timeout. The test's warm start locks, so that path is not run."),
    ("pll_ctrl", "hits"): "Cleared on both entries to the lock wait, the warm start and the end of the calibration.",
    ("pll_ctrl", "windows"): "Cleared on both entries to the lock wait, the warm start and the end of the calibration.",
    ("pll_ctrl", "slip"): "Cleared on both entries to the lock wait, the warm start and the end of the calibration.",
    ("pll_ctrl", "loss_age"): ("Read at the end of each lock-monitor window and at a loss of lock, and only a loss "
                               "writes it outright, which the test does not make. Neither a cold nor a warm start "
                               "clears it, so without its reset the first loss after a reset could set search_fail "
                               "instead of starting a search."),
    ("pll_ctrl", "missing_taken"): ("Cleared on the sequencer's first edge, because missing_sync is low. Until then the "
                                    "detector takes it only to clear missing, which a reset has cleared already."),
    ("pll_ctrl", "window_run"): LATCHED,
    ("pll_ctrl", "reference_run"): LATCHED,
    ("pll_ctrl", "count_up"): "Written by its own count before the calibration's decision reads it.",
    ("pll_ctrl", "count_down"): "Written by its own count before the calibration's decision reads it.",
    ("pll_ctrl", "count_zero"): "Written by its own count before the calibration's decision reads it.",
    ("pll_ctrl", "cal_retry"): "Cleared at the start of the calibration, before its decision reads it.",
    ("pll_ctrl", "window_cycles"): "Written with every window start, and read by pll_window only at a start.",
    ("pll_ctrl", "window_start"): ("Unknown in the two cycles between the release and the sequencer's enable, while "
                                   "pll_window samples it. RTL simulation takes an unknown if as false, so the outputs "
                                   "stay right."),
    ("pll_ctrl", "band_q"): STRAPPED,
    ("pll_ctrl", "trim_q"): STRAPPED,
    ("pll_ctrl", "preset_q"): STRAPPED,
    ("pll_ctrl", "ldo_en_q"): STRAPPED,
    ("pll_window", "gray_meta"): ("Written on every falling reference edge after the release from the Gray count; the "
                                  "first window takes its sample no earlier than the fifth rising edge."),
    ("pll_window", "gray_sync"): ("Written on every reference edge after the release; the first window takes its sample "
                                  "no earlier than the fifth rising edge."),
    ("pll_window", "done"): SEQUENCER_LATE,
    ("pll_window", "timer"): "Loaded at every start, before a running window reads it.",
    ("pll_window", "base"): "Loaded at every start, before a running window reads it.",
    ("pll_counter", "gray"): ("Written on every cnt_clk edge from the binary count, which has a reset, so it is right "
                              "from the first cnt_clk edge after the release."),
    ("pll_presence", "toggle_meta"): SYNCHRONISER,
    ("pll_presence", "toggle_sync"): SYNCHRONISER,
    ("pll_presence", "toggle_last"): SYNCHRONISER,
    ("pll_presence", "acknowledge_meta"): ("Written on every cnt_clk edge from missing_taken, which has a reset; it only "
                                           "clears missing, which a reset has cleared already."),
    ("pll_presence", "acknowledge_sync"): ("Written on every cnt_clk edge from acknowledge_meta; it only clears missing, "
                                           "which a reset has cleared already."),
    ("pll_presence", "quiet"): ("Cleared at the first change of the toggle, within 8 reference cycles and the "
                                "synchroniser after the release. Until then RTL simulation takes its unknown compare with "
                                "the limit as false, so missing stays clear."),
}


class FinderError(Exception):
    pass


class MutationError(Exception):
    pass


@dataclass
class ResetAssignment:
    path: Path
    module: str
    register: str
    line: int
    start: int
    end: int
    text: str


def blank_comments(text):
    """The text with comments turned to spaces, so that offsets and line numbers still match."""
    out = []
    index = 0
    while index < len(text):
        if text.startswith("//", index):
            stop = text.find("\n", index)
            stop = len(text) if stop < 0 else stop
        elif text.startswith("/*", index):
            stop = text.find("*/", index + 2)
            if stop < 0:
                raise FinderError("unterminated block comment")
            stop += 2
        elif text[index] == '"':
            stop = text.find('"', index + 1)
            if stop < 0:
                raise FinderError("unterminated string")
            out.append(text[index:stop + 1])
            index = stop + 1
            continue
        else:
            out.append(text[index])
            index += 1
            continue
        out.append(re.sub(r"[^\n]", " ", text[index:stop]))
        index = stop
    return "".join(out)


def skip_space(text, index):
    while index < len(text) and text[index].isspace():
        index += 1
    return index


def closing_parenthesis(text, index):
    """Offset just past the parenthesis that closes the one at index."""
    depth = 0
    for position in range(index, len(text)):
        if text[position] == "(":
            depth += 1
        elif text[position] == ")":
            depth -= 1
            if depth == 0:
                return position + 1
    raise FinderError(f"unbalanced parenthesis at offset {index}")


def statement_end(text, index):
    """Offset just past the statement that starts at index: a begin-end block or up to its semicolon."""
    if re.match(r"begin\b", text[index:]):
        depth = 0
        for word in re.finditer(r"\b(begin|end)\b", text[index:]):
            depth += 1 if word.group(1) == "begin" else -1
            if depth == 0:
                return index + word.end()
        raise FinderError(f"begin without end at line {text.count(chr(10), 0, index) + 1}")
    stop = text.find(";", index)
    if stop < 0:
        raise FinderError(f"statement without a semicolon at line {text.count(chr(10), 0, index) + 1}")
    return stop + 1


def find_reset_assignments(text, path=Path("<text>")):
    """Every nonblocking assignment in the reset branch of each always block with an asynchronous reset."""
    clean = blank_comments(text)
    found = []
    for block in re.finditer(r"\balways(?:_ff)?\s*@\s*\(", clean):
        open_at = block.end() - 1
        close_at = closing_parenthesis(clean, open_at)
        edges = re.findall(r"\b(posedge|negedge)\s+(\w+)", clean[open_at:close_at])
        if len(edges) < 2:
            continue
        if len(edges) > 2:
            raise FinderError(f"{path}: more than one asynchronous control at line {clean.count(chr(10), 0, open_at) + 1}")
        line = clean.count("\n", 0, block.start()) + 1
        module = re.findall(r"\bmodule\s+(\w+)", clean[:block.start()])
        if not module:
            raise FinderError(f"{path}:{line}: always block outside a module")
        edge, reset = edges[1]

        index = skip_space(clean, close_at)
        opened = re.match(r"begin\b", clean[index:])
        if opened:
            index = skip_space(clean, index + opened.end())
        if not re.match(r"if\s*\(", clean[index:]):
            raise FinderError(f"{path}:{line}: asynchronous reset of {reset} without an if on it first")
        condition_at = clean.index("(", index)
        condition_end = closing_parenthesis(clean, condition_at)
        condition = re.sub(r"\s+", "", clean[condition_at + 1:condition_end - 1])
        active = {"negedge": (f"!{reset}", f"~{reset}", f"{reset}==1'b0", f"{reset}==0"),
                  "posedge": (reset, f"{reset}==1'b1", f"{reset}==1")}[edge]
        if condition not in active:
            raise FinderError(f"{path}:{line}: first if tests {condition}, not the reset {reset}")

        body = skip_space(clean, condition_end)
        body_end = statement_end(clean, body)
        if not re.match(r"else\b", clean[skip_space(clean, body_end):]):
            raise FinderError(f"{path}:{line}: reset branch not followed by else")
        assignments = list(re.finditer(r"(?<![<>=!\w])([A-Za-z_]\w*)(\s*\[[^\]]*\])*\s*<=\s*[^;]*;",
                                       clean[body:body_end]))
        if not assignments:
            raise FinderError(f"{path}:{line}: empty reset branch")
        for assignment in assignments:
            start = body + assignment.start()
            found.append(ResetAssignment(path, module[-1], assignment.group(1), clean.count("\n", 0, start) + 1,
                                         start, body + assignment.end(), text[start:body + assignment.end()]))
    return found


def bench_registers(text):
    """Hierarchical paths that the reset test lists, in its order."""
    return re.findall(r"^\s*`REGISTER\(([\w.]+)\)", text, re.MULTILINE)


def unlisted(assignments, listed):
    """Registers with a reset that the reset test does not list; a module without a known instance is an error."""
    missing = []
    for assignment in assignments:
        if assignment.module not in INSTANCES:
            raise FinderError(f"module {assignment.module} has no instance path in the mutation script")
        path = f"{INSTANCES[assignment.module]}.{assignment.register}"
        if path not in listed and path not in missing:
            missing.append(path)
    return missing


def parse_result(text):
    values = {}
    for name in ("reset_unknown_bits", "reset_errors"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MutationError(f"the reset test printed {name} {len(found)} times")
        values[name] = int(found[0])
    return values


def run_test(folder, sources, gate):
    """Compile and run the reset test on the given RTL, with or without its internal register checks."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / ("gate.vvp" if gate else "rtl.vvp")
    command = ["iverilog", "-g2012", "-o", str(image)] + (["-DGATE"] if gate else []) + [str(BENCH)]
    compiled = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MutationError(f"iverilog failed in {folder}: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / ("gate.log" if gate else "rtl.log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MutationError(f"vvp exited with {done.returncode} in {folder}")
    result = parse_result(done.stdout)
    result["messages"] = re.findall(r"^reset_(?:error|unknown): (.*)$", done.stdout, re.MULTILINE)
    return result


def mutant(number, assignment):
    """A copy of the RTL with one reset assignment replaced by an empty statement."""
    folder = WORK / f"m{number:02d}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = []
    for path in RTL:
        text = path.read_text()
        if path == assignment.path:
            if text[assignment.start:assignment.end] != assignment.text:
                raise MutationError(f"{path} changed under the finder")
            text = text[:assignment.start] + ";" + text[assignment.end:]
        copy = folder / path.name
        copy.write_text(text)
        sources.append(copy)
    return folder, sources


def evaluate(number, assignment):
    folder, sources = mutant(number, assignment)
    return run_test(folder, sources, gate=False), run_test(folder, sources, gate=True)


def caught(result):
    return result["reset_unknown_bits"] > 0 or result["reset_errors"] > 0


def first_reason(result):
    errors = [message for message in result["messages"] if "," in message and "cycle" in message]
    unknown = [message for message in result["messages"] if message not in errors]
    if result["reset_errors"] > 0:
        return errors[0] if errors else "reset_errors above 0"
    return ("unknown: " + unknown[0]) if unknown else "unknown bits"


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def missed_table(assignments, results, none):
    rows = [(f"``{a.module}``", f"``{a.register}``", f"{a.path.relative_to(ROOT)}:{a.line}",
             REASONS.get((a.module, a.register), "not analysed"))
            for a, result in zip(assignments, results) if not caught(result)]
    return (table(("Module", "Register", "Line", "Reason"), rows) if rows else [none]) + [""]


def report(assignments, results):
    full = sum(caught(rtl) for rtl, _ in results)
    gate = sum(caught(gate_result) for _, gate_result in results)
    title = "Reset mutations"
    lines = [
        ".. generated by scripts/reset_mutations.py (make reset-mutations); do not edit",
        "",
        title,
        "=" * len(title),
        "",
        "Each nonblocking assignment in the reset branch of an always block with an asynchronous reset in",
        "``pll_ctrl``, ``pll_window``, ``pll_counter`` and ``pll_presence`` was replaced by an empty statement, one at a",
        "time, in a copy of the RTL, and the reset test (``benches/logic/pll_ctrl_reset.sv``) was run on each copy in",
        "Icarus. The test takes the logic through three resets: a cold start from power-up, with the reset asserted before the",
        "first clock edge and released just ahead of a ``cnt_clk`` edge, a warm start from the band search, and a",
        "cold start from lock. It checks every register with a reset for unknown bits at every sample, and the",
        "outputs, the register reads and the start sequence at every falling reference edge.",
        "",
        "A mutation is caught when the test prints ``reset_unknown_bits`` or ``reset_errors`` above 0. The test",
        "ran twice on each copy: with its checks of the internal registers, and with ``GATE`` defined, which leaves",
        "the outputs, the register reads and the behaviour, as on a gate-level netlist. The ``GATE`` runs here are",
        "still RTL simulations, which take an unknown ``if`` or ``case`` as its else or default branch.",
        "",
        f"- Mutations: {len(assignments)}",
        f"- Caught by the full test: {full}",
        f"- Caught with ``GATE`` defined: {gate}",
        "",
    ]

    lines += ["Not caught by the full test", "---------------------------", ""]
    lines += missed_table(assignments, [rtl for rtl, _ in results], "Every mutation was caught.")
    lines += ["Not caught with GATE defined", "----------------------------", "",
              "The reasons come from a reading of the RTL, and say why the register's unknown value does not reach",
              "the outputs in this test.", ""]
    lines += missed_table(assignments, [gate_result for _, gate_result in results], "Every mutation was caught.")

    lines += ["Caught by each run", "------------------", ""]
    rows = []
    for assignment, (rtl, gate_result) in zip(assignments, results):
        rows.append((f"``{assignment.module}``", f"``{assignment.register}``",
                     f"{assignment.path.relative_to(ROOT)}:{assignment.line}",
                     f"{rtl['reset_unknown_bits']}, {rtl['reset_errors']}",
                     f"{gate_result['reset_unknown_bits']}, {gate_result['reset_errors']}",
                     first_reason(gate_result) if caught(gate_result) else "not caught"))
    lines += table(("Module", "Register", "Line", "Full: unknown, errors", "GATE: unknown, errors",
                    "First finding with GATE"), rows)
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="delete each reset assignment of the RTL and run the reset test")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default=str(ROOT / "doc" / "reset_mutations.rst"))
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    try:
        assignments = []
        for path in RTL:
            assignments += find_reset_assignments(path.read_text(), path)
        missing = unlisted(assignments, bench_registers(BENCH.read_text()))
        if missing:
            raise FinderError("the reset test does not list " + ", ".join(missing))

        # the unchanged RTL must pass both ways before any mutation counts
        WORK.mkdir(parents=True, exist_ok=True)
        for gate in (False, True):
            baseline = run_test(WORK / "baseline", RTL, gate)
            if caught(baseline):
                raise MutationError(f"the unchanged RTL fails the reset test (GATE {gate}): {baseline['messages'][:3]}")

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(evaluate, range(len(assignments)), assignments))
    except (FinderError, MutationError, subprocess.TimeoutExpired) as error:
        print(f"reset mutations: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(report(assignments, results))
    full = sum(caught(rtl) for rtl, _ in results)
    gate = sum(caught(gate_result) for _, gate_result in results)
    print(f"mutations = {len(assignments)}")
    print(f"caught = {full}")
    print(f"caught_gate = {gate}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
