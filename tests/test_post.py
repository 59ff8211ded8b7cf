# ----------------------------------------------------------------------------
# test_post.py  tests of the bench post-processing
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

from post.cosine_fit import cosine_error
from post.figures import FigureError, read_figures
from post.flow_metrics import flow_figures
from post.gain_pick import best_code, stepped_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(module, log):
    return subprocess.run([sys.executable, "-m", module, str(log)], cwd=ROOT,
                          capture_output=True, text=True)


# cosine fit
def test_pure_cosine_has_no_error():
    amplitude, error = cosine_error([300 * math.cos(math.radians(45 * k)) for k in range(8)])
    assert amplitude == pytest.approx(300, rel=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_offset_shows_as_share_of_amplitude():
    amplitude, error = cosine_error([300 * math.cos(math.radians(45 * k)) + 6 for k in range(8)])
    assert amplitude == pytest.approx(300, rel=1e-9)
    assert error == pytest.approx(2.0, rel=1e-6)


def test_sign_of_amplitude_is_kept():
    amplitude, _ = cosine_error([-200 * math.cos(math.radians(45 * k)) for k in range(8)])
    assert amplitude == pytest.approx(-200, rel=1e-9)


def test_phase_lag_is_an_error():
    lag = math.radians(10)
    amplitude, error = cosine_error([math.cos(math.radians(45 * k) - lag) for k in range(8)])
    assert amplitude == pytest.approx(math.cos(lag), rel=1e-9)
    assert error == pytest.approx(100 * math.sin(lag) / math.cos(lag), rel=1e-6)


def test_worst_window_is_found_in_either_place():
    clean = [300 * math.cos(math.radians(45 * k)) for k in range(8)]
    first = list(clean)
    first[2] += 9
    first[6] += 3
    last = list(clean)
    last[2] += 3
    last[6] += 9
    assert cosine_error(first)[1] == pytest.approx(3.0, rel=1e-9)
    assert cosine_error(last)[1] == pytest.approx(3.0, rel=1e-9)


def test_zero_amplitude_fails():
    with pytest.raises(FigureError):
        cosine_error([0.0] * 8)


def test_cosine_fit_reads_a_log():
    result = run("post.cosine_fit", CASES / "function_good.log")
    assert result.returncode == 0, result.stderr
    assert "cosine_error_pct = 1.0000" in result.stdout


def test_cosine_fit_fails_on_missing_window():
    result = run("post.cosine_fit", CASES / "function_missing.log")
    assert result.returncode != 0


def test_cosine_fit_fails_on_garbled_line():
    result = run("post.cosine_fit", CASES / "function_garbled.log")
    assert result.returncode != 0


def test_cosine_fit_fails_on_missing_log(tmp_path):
    result = run("post.cosine_fit", tmp_path / "none.log")
    assert result.returncode != 0


# gain code choice
def test_best_code_is_nearest_target():
    assert best_code({7: 0.47, 8: 0.496, 9: 0.52}) == 8


def test_best_code_in_both_orders():
    assert best_code({3: 0.51, 4: 0.53}) == 3
    assert best_code({3: 0.47, 4: 0.505}) == 4


def test_best_code_needs_a_measure():
    with pytest.raises(FigureError):
        best_code({})


def test_gain_pick_reads_a_log():
    result = run("post.gain_pick", CASES / "gain_good.log")
    assert result.returncode == 0, result.stderr
    assert "best_code = 9" in result.stdout
    assert "vout_v = 0.50100" in result.stdout
    assert "vout_step_v = 0.49599" in result.stdout
    assert "step_error_pct = -1.0000" in result.stdout


def test_step_error_sign_in_both_directions():
    step = {"stepped_from_code": 6, "stepped_to_code": 9, "stepped_vout": 0.55}
    assert stepped_run(step, 9, 0.5)[1] == pytest.approx(10.0)
    step["stepped_vout"] = 0.45
    assert stepped_run(step, 9, 0.5)[1] == pytest.approx(-10.0)


def test_gain_pick_fails_on_step_into_another_code():
    result = run("post.gain_pick", CASES / "gain_wrong_step.log")
    assert result.returncode != 0
    assert "not the best code" in result.stderr


def test_gain_pick_fails_without_stepped_run():
    result = run("post.gain_pick", CASES / "gain_no_step.log")
    assert result.returncode != 0


def test_gain_pick_fails_on_unpaired_run():
    result = run("post.gain_pick", CASES / "gain_missing.log")
    assert result.returncode != 0


def test_gain_pick_fails_on_code_outside_the_pins():
    result = run("post.gain_pick", CASES / "gain_bad_code.log")
    assert result.returncode != 0
    assert "no gain code" in result.stderr


def test_gain_pick_fails_on_garbled_line():
    result = run("post.gain_pick", CASES / "gain_garbled.log")
    assert result.returncode != 0


# figure reader
def test_reader_rejects_nan(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("run_vout0 = nan\n")
    with pytest.raises(FigureError):
        read_figures(log, "run_")


# flow metrics
def test_flow_metrics_reads_the_flow():
    result = run("post.flow_metrics", CASES / "flow_good")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 796.7790",
        "hold_slack_ns = 0.1132",
        "violations = 0",
    ]


def test_flow_metrics_keeps_signs_and_counts():
    figures = flow_figures(CASES / "flow_negative")
    assert figures == {"setup_slack_ns": -1.25, "hold_slack_ns": -0.0375, "violations": 7}


def test_flow_metrics_fails_on_missing_report():
    result = run("post.flow_metrics", CASES / "flow_missing")
    assert result.returncode != 0
    assert "5_2_route.json" in result.stderr


def test_flow_metrics_fails_on_missing_folder(tmp_path):
    result = run("post.flow_metrics", tmp_path / "none")
    assert result.returncode != 0


def test_flow_metrics_fails_on_garbled_value():
    result = run("post.flow_metrics", CASES / "flow_garbled")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_flow_metrics_fails_on_truncated_report(tmp_path):
    for name in ("6_report.json", "5_2_route.json"):
        (tmp_path / name).write_text((CASES / "flow_good" / name).read_text())
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 796.7')
    with pytest.raises(FigureError):
        flow_figures(tmp_path)


def test_flow_metrics_fails_without_a_timed_path():
    result = run("post.flow_metrics", CASES / "flow_no_path")
    assert result.returncode != 0
    assert "nothing was timed" in result.stderr


def test_flow_metrics_fails_on_fractional_count(tmp_path):
    (tmp_path / "6_report.json").write_text((CASES / "flow_good" / "6_report.json").read_text())
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 2.5}')
    with pytest.raises(FigureError):
        flow_figures(tmp_path)
