"""Short tests of the reset test runner's parsing."""

import pytest

from run_seq_reset import parse_line, summarize

RUN = """\
VCD info: nothing dumped
seq_reset case power_up half -1 outputs 0xxx10x11111110xxx at 21700.0 ns, 700.0 ns after clk, 4250.0 ns after cmp, zero_test 0, oe 1, dem 1
seq_reset unknown 21702.0 ns park x reset
seq_reset done power_up frames 3 unknown 1
seq_reset case frame_start half 0 outputs 000000111111110001 at 765450.0 ns, 450.0 ns after clk, 0.0 ns after cmp, zero_test 1, oe 1, dem 1
seq_reset done frame_start frames 3 unknown 0
seq_reset end checks 120 unknown 1 stalls 0
"""


def records(text):
    parsed = (parse_line(line) for line in text.splitlines(keepends=True))
    return [record for record in parsed if record]


def test_whole_run_counts():
    assert summarize(records(RUN)) == (1, [])


def test_other_lines_are_skipped():
    assert parse_line("tests/seq/seq_reset.sv:203: $finish called at 5591000000 (1ps)\n") is None


def test_unreadable_bench_line_raises():
    with pytest.raises(ValueError):
        parse_line("seq_reset done power_up frames three\n")


def test_missing_end_is_a_problem():
    text = RUN.replace("seq_reset end checks 120 unknown 1 stalls 0\n", "")
    unknown, problems = summarize(records(text))
    assert problems == ["the simulation did not reach its end line"]


def test_unfinished_case_is_a_problem():
    text = RUN.replace("seq_reset done frame_start frames 3 unknown 0\n", "")
    _, problems = summarize(records(text))
    assert "case frame_start did not finish" in problems


def test_totals_must_agree():
    text = RUN.replace("end checks 120 unknown 1", "end checks 120 unknown 4")
    _, problems = summarize(records(text))
    assert any("end line 4" in problem for problem in problems)


def test_no_checks_is_a_problem():
    text = RUN.replace("end checks 120", "end checks 0")
    _, problems = summarize(records(text))
    assert "no output was checked" in problems


def test_stall_and_timeout_are_problems():
    text = RUN.replace("seq_reset end", "seq_reset stall frame_start 900000.0 ns\nseq_reset timeout 20000000.0 ns\nseq_reset end")
    _, problems = summarize(records(text))
    assert "the simulation hit its time limit" in problems
    assert any("stalled" in problem for problem in problems)
