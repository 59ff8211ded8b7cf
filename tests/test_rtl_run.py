# ----------------------------------------------------------------------------
# test_rtl_run.py  tests of the logic bench driver
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(tmp_path, *benches, strict=False):
    command = [sys.executable, "rtl/tb/run.py", "--out", str(tmp_path)]
    if strict:
        command.append("--strict")
    command += [f"{CASES / name}:failures" for name in benches]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_counted_failures_are_printed(tmp_path):
    result = run(tmp_path, "rtl_counted_tb.sv")
    assert result.returncode == 0, result.stderr
    assert "failures = 2" in result.stdout.splitlines()


def test_strict_fails_on_a_failed_check(tmp_path):
    assert run(tmp_path, "rtl_counted_tb.sv", strict=True).returncode != 0


def test_summary_must_match_fail_lines(tmp_path):
    assert run(tmp_path, "rtl_miscounted_tb.sv").returncode != 0


def test_missing_summary_fails(tmp_path):
    assert run(tmp_path, "rtl_no_summary_tb.sv").returncode != 0


def test_compile_error_fails(tmp_path):
    assert run(tmp_path, "rtl_broken_tb.sv").returncode != 0


def test_stopped_simulation_fails(tmp_path):
    assert run(tmp_path, "rtl_fatal_tb.sv").returncode != 0


def test_missing_bench_fails(tmp_path):
    assert run(tmp_path, "rtl_none_tb.sv").returncode != 0


def test_later_bench_failure_is_not_hidden(tmp_path):
    assert run(tmp_path, "rtl_counted_tb.sv", "rtl_no_summary_tb.sv").returncode != 0
