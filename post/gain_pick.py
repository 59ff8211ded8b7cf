# ----------------------------------------------------------------------------
# gain_pick.py  best gain code's conversion gain
# ----------------------------------------------------------------------------
import re
import sys

from post.figures import FigureError, read_figures, run_log

TARGET_V = 0.5
NAME = re.compile(r"^vout_code(\d+)_v$")


def best_code(gains, target=TARGET_V):
    """Code whose output lies nearest the target; a tie keeps the lower code."""
    if not gains:
        raise FigureError("no gain code was measured")
    return min(sorted(gains), key=lambda code: abs(gains[code] - target))


def main(argv):
    gains = {}
    for name, value in read_figures(run_log(argv), "vout_code").items():
        match = NAME.match(name)
        if not match:
            raise FigureError(f"unexpected figure {name}")
        gains[int(match.group(1))] = value
    code = best_code(gains)
    print(f"best_code = {code}")
    print(f"vout_v = {gains[code]:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as problem:
        print(f"gain_pick: {problem}", file=sys.stderr)
        sys.exit(1)
