# ============================================================================
# test_run_rtl.py : known-answer tests of the rtl bench's log reading
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "rtl"))

from run_rtl import BENCH, CASES, BenchError, parse_case, parse_reset, total_failures  # noqa: E402

CASE_LOG = """cold_start: lock at cycle 1819
FAIL cold_start at cycle 2000: lock lost
result cold_start checks=372 failures=2 cycles=2843
- Verilator: $finish at 22us
"""


# ----------------------------------------------------------------------------
# Case logs
# ----------------------------------------------------------------------------
def test_case_result_is_read_field_by_field():
    assert parse_case(CASE_LOG, "cold_start") == (372, 2, 2843)


def test_case_result_of_another_case_fails():
    with pytest.raises(BenchError, match="names case cold_start"):
        parse_case(CASE_LOG, "fb_jitter")


def test_case_without_result_fails():
    with pytest.raises(BenchError, match="one result line"):
        parse_case("cold_start: lock at cycle 1819\n", "cold_start")


def test_case_with_two_results_fails():
    with pytest.raises(BenchError, match="one result line"):
        parse_case(CASE_LOG + CASE_LOG, "cold_start")


def test_garbled_case_result_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_case("result cold_start checks=372 failures=two cycles=2843\n", "cold_start")


# ----------------------------------------------------------------------------
# Reset test log
# ----------------------------------------------------------------------------
def test_reset_count_is_read():
    assert parse_reset("unknown output bits 00000003\nreset_unknown = 2\n") == 2


def test_reset_without_count_fails():
    with pytest.raises(BenchError, match="one reset_unknown line"):
        parse_reset("register 7 reads unknown bits ffff\n")


def test_garbled_reset_count_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_reset("reset_unknown = x\n")


# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------
def test_failures_add_up_over_cases():
    outcomes = [("cold_start", (10, 3, 100)), ("no_target", (4, 0, 50)), ("registers", (8, 1, 20))]
    assert total_failures(outcomes) == (4, [])


def test_case_that_did_not_run_counts_as_a_failure():
    outcomes = [("cold_start", (10, 0, 100)), ("fb_jitter", None)]
    assert total_failures(outcomes) == (1, ["fb_jitter"])


def test_case_without_checks_counts_as_a_failure():
    assert total_failures([("cold_start", (0, 0, 100))]) == (1, [])


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------
def test_every_listed_case_is_dispatched_by_the_bench_and_back():
    dispatched = set(re.findall(r'^\s*"(\w+)":\s*case_\w+\(\);', BENCH.read_text(), re.M))
    names = [name for name, _ in CASES]
    assert len(names) == len(set(names))
    assert dispatched == set(names)


# ----------------------------------------------------------------------------
# Reset test against a stand-in with known unknowns
# ----------------------------------------------------------------------------
def test_reset_test_counts_every_unknown_bit(tmp_path):
    root = Path(__file__).resolve().parent.parent
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(root / "tests" / "cases" / "rtl" / "bc_top_unknown.sv"),
                    str(root / "bench" / "rtl" / "bc_reset_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    assert parse_reset(result.stdout) == 12
