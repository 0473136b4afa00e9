import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_bench  # noqa: E402
import reset_mutations  # noqa: E402

SNIPPET = """
module small (input logic clk, input logic rst_n, input logic d, output logic [3:0] q);
    logic a;
    logic [1:0] b;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            a <= 1'b0;
        else
            a <= d;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            b <= '0;
            // q <= 4'd9; in a comment
            begin
                q[0] <= 1'b0;
                if (d) begin
                    q[3:1] <= '1;
                end
            end
        end else begin
            b <= {b[0], d};
            q <= q + 4'd1;
        end
    end

    // a synchronous reset is not an asynchronous one
    always_ff @(posedge clk)
        if (!rst_n)
            a <= 1'b1;
endmodule
"""


def test_finder_counts_nested_resets():
    found = reset_mutations.find_reset_assignments(SNIPPET)
    assert [(item.module, item.register) for item in found] == [("small", "a"), ("small", "b"), ("small", "q"),
                                                               ("small", "q")]
    assert found[0].text == "a <= 1'b0;"
    assert found[3].text == "q[3:1] <= '1;"
    assert SNIPPET[found[1].start:found[1].end] == "b <= '0;"


def test_finder_line_numbers():
    found = reset_mutations.find_reset_assignments(SNIPPET)
    lines = SNIPPET.splitlines()
    for item in found:
        assert item.text in lines[item.line - 1]


def test_finder_rejects_missing_end():
    garbled = SNIPPET.replace("                    q[3:1] <= '1;\n                end\n", "                    q[3:1] <= '1;\n", 1)
    assert garbled != SNIPPET
    with pytest.raises(reset_mutations.FinderError):
        reset_mutations.find_reset_assignments(garbled)


def test_finder_rejects_unclosed_reset_branch():
    garbled = SNIPPET[:SNIPPET.index("            b <= '0;")] + "            b <= '0;\n"
    with pytest.raises(reset_mutations.FinderError):
        reset_mutations.find_reset_assignments(garbled)


def test_finder_rejects_reset_branch_not_first():
    garbled = SNIPPET.replace("        if (!rst_n)\n            a <= 1'b0;", "        if (d)\n            a <= 1'b0;", 1)
    with pytest.raises(reset_mutations.FinderError):
        reset_mutations.find_reset_assignments(garbled)


def test_finder_rejects_open_comment():
    with pytest.raises(reset_mutations.FinderError):
        reset_mutations.find_reset_assignments(SNIPPET + "/* never closed")


def test_finder_rejects_empty_reset_branch():
    garbled = SNIPPET.replace("            a <= 1'b0;\n        else", "            ;\n        else", 1)
    with pytest.raises(reset_mutations.FinderError):
        reset_mutations.find_reset_assignments(garbled)


def test_reset_test_lists_every_reset_register():
    found = []
    for path in reset_mutations.RTL:
        found += reset_mutations.find_reset_assignments(path.read_text(), path)
    listed = reset_mutations.bench_registers(reset_mutations.BENCH.read_text())
    assert reset_mutations.unlisted(found, listed) == []


def test_unknown_module_fails():
    found = reset_mutations.find_reset_assignments(SNIPPET)
    with pytest.raises(reset_mutations.FinderError):
        reset_mutations.unlisted(found, [])


def test_result_needs_both_figures():
    assert reset_mutations.parse_result("reset_unknown_bits = 3\nreset_errors = 0\n") == {
        "reset_unknown_bits": 3, "reset_errors": 0}
    with pytest.raises(reset_mutations.MutationError):
        reset_mutations.parse_result("reset_unknown_bits = 3\n")
    with pytest.raises(reset_mutations.MutationError):
        reset_mutations.parse_result("reset_unknown_bits = 3\nreset_errors = x\n")


def fake_run(stdout):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=stdout, stderr="")
    return run


def test_logic_bench_reset_test_reads_unknown_bits(monkeypatch):
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_run("reset_unknown_bits = 2\nreset_errors = 0\n"))
    assert logic_bench.reset_test() == 2


@pytest.mark.parametrize("stdout", ["reset_unknown_bits = 0\nreset_errors = 1\n", "reset_unknown_bits = 0\n",
                                    "reset_errors = 0\n", ""])
def test_logic_bench_reset_test_fails(monkeypatch, stdout):
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_run(stdout))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_test()
