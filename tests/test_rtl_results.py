"""Known-answer tests for the logic bench's results reader and the reset test's figure."""

import pathlib

import pytest

from slitau import rtl_bench, rtl_reset

CASES = pathlib.Path(__file__).parent / "cases"

FOUR = ["lock/corner=typ/sensor_pf=10", "clip", "dead_band_edges", "diff_change/moment=division"]
TWO = ["clip", "glitches"]
MISS = {"diff_change/moment=division": "valid after a change of diff in the division"}


# Counting

def test_one_failure_and_one_listed_miss():
    verdict = rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR, MISS)
    assert verdict.failures == 1
    assert verdict.failed == ["dead_band_edges"]
    assert verdict.missed == ["diff_change/moment=division"]
    assert verdict.passed == ["lock/corner=typ/sensor_pf=10", "clip"]


def test_without_the_miss_list_both_count():
    verdict = rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR, {})
    assert verdict.failures == 2
    assert verdict.missed == []


def test_report_lines():
    verdict = rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR, MISS)
    lines = rtl_bench.report(verdict, MISS)
    assert lines[-1] == "failures = 1"
    assert "failed: dead_band_edges" in lines
    assert "known miss: diff_change/moment=division  valid after a change of diff in the division" in lines
    # only the last line may read as a figure
    assert [line for line in lines if " = " in line] == ["failures = 1"]


# Results that can't be judged

@pytest.mark.parametrize("name", ["rtl_cut_short.xml", "rtl_not_junit.xml", "no_such_results.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.judge(CASES / name, FOUR, MISS)


def test_garbled_bytes_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_bytes(b"<?xml version='1.0' encoding='utf-8'?>\n<testsuites>\xff\xfe\x00</testsuites>")
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.judge(path, TWO, {})


@pytest.mark.parametrize("name, reason", [
    ("rtl_sim_failure.xml", "SimFailure"),
    ("rtl_bench_fault.xml", "ValueError"),
    ("rtl_skipped.xml", "skipped"),
    ("rtl_init_error.xml", "error"),
    ("rtl_repeated_case.xml", "twice"),
])
def test_cases_that_did_not_end_properly_fail(name, reason):
    with pytest.raises(rtl_bench.BenchError, match=reason):
        rtl_bench.judge(CASES / name, TWO, {})


def test_case_that_did_not_run_fails():
    with pytest.raises(rtl_bench.BenchError, match="glitches did not run"):
        rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR + ["glitches"], MISS)


def test_case_outside_the_list_fails():
    with pytest.raises(rtl_bench.BenchError, match="not in the case list"):
        rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR[:3], {})


def test_listed_miss_that_passes_fails():
    with pytest.raises(rtl_bench.BenchError, match="passed"):
        rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR, {"clip": "old fault"})


def test_listed_miss_that_is_no_case_fails():
    with pytest.raises(rtl_bench.BenchError, match="not a case"):
        rtl_bench.judge(CASES / "rtl_one_failure_one_miss.xml", FOUR, {"open_sensor/corner=hot": "x"})


# Case and miss lists

def test_miss_without_reason_fails(tmp_path):
    path = tmp_path / "known_misses.txt"
    path.write_text("# header\nclip\thalves twice\nglitches\n")
    with pytest.raises(rtl_bench.BenchError, match="no reason"):
        rtl_bench.read_list(path, with_reason=True)


def test_lists_read_names_and_reasons(tmp_path):
    path = tmp_path / "known_misses.txt"
    path.write_text("# header\n\nclip   halves twice  # comment\n")
    assert rtl_bench.read_list(path, with_reason=True) == {"clip": "halves twice"}


def test_bench_lists_agree():
    cases = rtl_bench.read_list(rtl_bench.CASES, with_reason=False)
    misses = rtl_bench.read_list(rtl_bench.MISSES, with_reason=True)
    assert len(cases) >= 20
    assert set(misses) <= set(cases)


# Reset figure

def test_reset_figure_clean():
    assert rtl_reset.figure((CASES / "rtl_reset_clean.log").read_text()) == 0


def test_reset_figure_counts_bits():
    assert rtl_reset.figure((CASES / "rtl_reset_two_unknown.log").read_text()) == 2


@pytest.mark.parametrize("name", ["rtl_reset_no_figure.log", "rtl_reset_two_figures.log", "rtl_reset_garbled.log"])
def test_reset_figure_missing_or_garbled_fails(name):
    with pytest.raises(rtl_reset.ResetError):
        rtl_reset.figure((CASES / name).read_text())
