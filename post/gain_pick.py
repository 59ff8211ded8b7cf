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


def stepped_run(figures, code, settled):
    """Output of the run stepped into the best code, and its error in percent."""
    for name in ("stepped_from_code", "stepped_to_code", "stepped_vout"):
        if name not in figures:
            raise FigureError(f"the stepped run printed no {name}")
    if figures["stepped_to_code"] != code:
        raise FigureError(f"the stepped run used code {figures['stepped_to_code']:g}, not the best code {code}")
    if figures["stepped_from_code"] != 15 - code:
        raise FigureError(f"the stepped run started from code {figures['stepped_from_code']:g}, not {15 - code}")
    if settled == 0:
        raise FigureError("the best code's output is zero")
    vout = figures["stepped_vout"]
    return vout, 100 * (vout / settled - 1)


def main(argv):
    log = run_log(argv)
    gains = pair_runs(read_figures(log, "run_"))
    code = best_code(gains)
    vout_step, step_error = stepped_run(read_figures(log, "stepped_"), code, gains[code])
    print(f"best_code = {code}")
    print(f"vout_v = {gains[code]:.5f}")
    print(f"vout_step_v = {vout_step:.5f}")
    print(f"step_error_pct = {step_error:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as problem:
        print(f"gain_pick: {problem}", file=sys.stderr)
        sys.exit(1)
