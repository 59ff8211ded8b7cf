# ----------------------------------------------------------------------------
# flow_metrics.py  slack and routing violations from the flow's metrics
# ----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

from post.figures import FigureError

# figure, metrics file, key
METRICS = [
    ("setup_slack_ns", "6_report.json",  "finish__timing__setup__ws"),
    ("hold_slack_ns",  "6_report.json",  "finish__timing__hold__ws"),
    ("violations",     "5_2_route.json", "detailedroute__route__drc_errors"),
]

# OpenSTA reports 1e30 for a slack with no timed path.
NO_PATH = 1e20


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise FigureError(f"unreadable metrics file {path}: {problem}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FigureError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{key} in {path} is not a number: {value!r}")
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FigureError(f"{key} in {path} is {value}, so nothing was timed or counted")
    return value


def flow_figures(log_dir):
    figures = {}
    for name, file, key in METRICS:
        figures[name] = read_metric(Path(log_dir) / file, key)
    count = figures["violations"]
    if count != int(count) or count < 0:
        raise FigureError(f"violation count is not a count: {count}")
    figures["violations"] = int(count)
    return figures


def main(argv):
    if len(argv) != 2:
        raise FigureError("usage: python3 -m post.flow_metrics LOG_DIR")
    figures = flow_figures(argv[1])
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as problem:
        print(f"flow_metrics: {problem}", file=sys.stderr)
        sys.exit(1)
