import pytest

from beaconkeyer import rtl
from beaconkeyer.measure import MeasureError

BENCH_OUTPUT = f"""\
pattern 00000000, all zeros
FAIL at 84500 ns: all ones, bit slot, PAT = ffffffff, CLK rise 2 after EN, expected KEY = 0, got 1
checks = {rtl.BENCH_CHECKS}
failures = 3
bk_seq_tb.sv:130: $finish called at 984750 (1ns)
"""

RESET_OUTPUT = f"""\
unknown KEY = x at 101 ns, EN low, CLK x, CLK = x, EN = 0
samples = {rtl.RESET_SAMPLES}
reset_unknowns = 1
"""


def test_bench_counts():
    assert rtl.bench_result(BENCH_OUTPUT) == (rtl.BENCH_CHECKS, 3)


def test_reset_counts():
    assert rtl.reset_result(RESET_OUTPUT) == (rtl.RESET_SAMPLES, 1)


def test_failure_lines_are_not_the_summary():
    # the FAIL line holds "KEY = 0" and must not be read as a figure
    assert rtl.summary(BENCH_OUTPUT, ("failures",)) == {"failures": 3}


@pytest.mark.parametrize("line", ["failures = 3\n", "checks = "])
def test_missing_summary_line(line):
    with pytest.raises(MeasureError):
        rtl.bench_result(BENCH_OUTPUT.replace(line, ""))


@pytest.mark.parametrize("garbled", ["failures = three", "failures = -1", "failures = 2.5", "failures ="])
def test_garbled_summary_line(garbled):
    with pytest.raises(MeasureError):
        rtl.bench_result(BENCH_OUTPUT.replace("failures = 3", garbled))


def test_repeated_summary_line():
    with pytest.raises(MeasureError):
        rtl.bench_result(BENCH_OUTPUT + "failures = 0\n")


def test_too_few_checks():
    short = BENCH_OUTPUT.replace(f"checks = {rtl.BENCH_CHECKS}", f"checks = {rtl.BENCH_CHECKS - 1}")
    with pytest.raises(MeasureError):
        rtl.bench_result(short)


def test_too_few_reset_samples():
    with pytest.raises(MeasureError):
        rtl.reset_result(RESET_OUTPUT.replace(f"samples = {rtl.RESET_SAMPLES}", "samples = 0"))


def test_empty_output():
    with pytest.raises(MeasureError):
        rtl.reset_result("")
