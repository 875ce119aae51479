import numpy as np
from scipy.optimize import least_squares

from .waves import MeasureError

MIN_TAU = 2e-9
MICROSECOND = 1e-6
MAX_SPREAD = 0.1


def averaged_step(time, start, tau, period):
    """First-order unit step from start, seen through a trailing one-period boxcar."""
    def area(t):
        elapsed = np.maximum(t - start, 0.0)
        return elapsed + tau * np.expm1(-elapsed / tau)

    return (area(time) - area(time - period)) / period


def fit_step(path, time, values, period, start_guess, longest):
    """Fit y0 + A * averaged_step to a moving average and return tau in seconds."""
    # work in microseconds from the first point, to keep the jacobian well scaled
    origin = time[0]
    t = (time - origin) / MICROSECOND
    window = period / MICROSECOND

    # starting point
    initial = values[0]
    size = values[-1] - values[0]
    if size == 0:
        raise MeasureError(f"{path}: no step in the moving average of vd")
    start = (start_guess - origin) / MICROSECOND
    risen = np.flatnonzero((values - initial) / size >= 1 - np.exp(-1))
    tau = max(t[risen[0]] - start - window / 2, window / 10)

    def residual(p):
        return p[0] + p[1] * averaged_step(t, p[2], p[3], window) - values

    lower = [-np.inf, -np.inf, -np.inf, 1e-6 * MIN_TAU / MICROSECOND]
    result = least_squares(residual, [initial, size, start, tau], bounds=(lower, np.inf), x_scale="jac")
    if not result.success:
        raise MeasureError(f"{path}: step fit did not converge ({result.message})")

    # a fit that only follows residual ripple or noise has a spread as large as its step
    spread = np.sqrt(np.mean(result.fun**2)) / abs(result.x[1])
    if spread > MAX_SPREAD:
        raise MeasureError(f"{path}: step fit leaves an rms residual of {spread * 100:.3g}% of the step")

    tau = result.x[3] * MICROSECOND
    if not np.isfinite(tau) or tau < MIN_TAU or tau > longest:
        raise MeasureError(
            f"{path}: fitted tau of {tau * 1e9:.3g} ns is not resolved "
            f"(must lie between {MIN_TAU * 1e9:g} ns and the step segment, {longest * 1e9:.4g} ns)"
        )
    return tau
