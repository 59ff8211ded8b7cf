# ----------------------------------------------------------------------------
# gain_pick.py  best gain code's conversion gain
# ----------------------------------------------------------------------------
import re
import sys

from post.figures import FigureError, read_figures, run_log

TARGET_V = 0.5
CODE = re.compile(r"^run_code(\d+)$")
VOUT = re.compile(r"^run_vout(\d+)$")


def best_code(gains, target=TARGET_V):
    """Code whose output lies nearest the target; a tie keeps the lower code."""
    if not gains:
        raise FigureError("no gain code was measured")
    return min(sorted(gains), key=lambda code: abs(gains[code] - target))


def pair_runs(figures):
    """Gain code to output, from the run_codeN and run_voutN lines of one log."""
    codes, outputs = {}, {}
    for name, value in figures.items():
        if match := CODE.match(name):
            codes[int(match.group(1))] = value
        elif match := VOUT.match(name):
            outputs[int(match.group(1))] = value
        else:
            raise FigureError(f"unexpected figure {name}")
    if codes.keys() != outputs.keys():
        raise FigureError("a run has a code without an output, or an output without a code")
    gains = {}
    for run, code in codes.items():
        if code != int(code) or not 0 <= code <= 15:
            raise FigureError(f"run {run} has no gain code: {code}")
        gains[int(code)] = outputs[run]
    return gains


def main(argv):
    gains = pair_runs(read_figures(run_log(argv), "run_"))
    code = best_code(gains)
    print(f"best_code = {code}")
    print(f"vout_v = {gains[code]:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as problem:
        print(f"gain_pick: {problem}", file=sys.stderr)
        sys.exit(1)
