# ----------------------------------------------------------------------------
# cosine_fit.py  coefficient error against A cos(phase)
# ----------------------------------------------------------------------------
import math
import sys

from post.figures import FigureError, read_figures, run_log

WINDOWS = 8
PHASE_STEP_DEG = 45.0


def cosine_error(coefficients, step_deg=PHASE_STEP_DEG):
    """Least-squares A of c_k = A cos(k step), and the worst |c_k - A cos| / |A| in percent."""
    if len(coefficients) < 3:
        raise FigureError("too few coefficients for a fit")
    phases = [math.radians(k * step_deg) for k in range(len(coefficients))]
    basis = [math.cos(phase) for phase in phases]
    amplitude = sum(c * b for c, b in zip(coefficients, basis)) / sum(b * b for b in basis)
    if amplitude == 0:
        raise FigureError("fitted amplitude is zero")
    worst = max(abs(c - amplitude * b) for c, b in zip(coefficients, basis))
    return amplitude, 100.0 * worst / abs(amplitude)


def main(argv):
    figures = read_figures(run_log(argv), "coef_mv")
    names = [f"coef_mv{k}" for k in range(WINDOWS)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"missing coefficients: {', '.join(missing)}")
    amplitude, error = cosine_error([figures[name] for name in names])
    print(f"amplitude_mv = {amplitude:.4f}")
    print(f"cosine_error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as problem:
        print(f"cosine_fit: {problem}", file=sys.stderr)
        sys.exit(1)
