import math

import numpy as np

from meas.core import MeasureError, unity_crossing

# rms of the complex log error, about 0.4 dB and 3 deg
FIT_LIMIT = 0.05
LEAST_POINTS = 8


def two_pole_zero(frequency, a0, fp1, fp2, fz):
    """a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)); a negative fz is a right half-plane zero."""
    s = 2j * math.pi * np.asarray(frequency)
    zero = 0.0 if math.isinf(fz) else 1 / (2 * math.pi * fz)
    return a0 * (1 + s * zero) / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))


def checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError("frequency and response differ in shape")
    if len(frequency) < LEAST_POINTS:
        raise MeasureError(f"{len(frequency)} points, fewer than {LEAST_POINTS}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not positive and rising")
    return frequency, response


def unity_band(frequency, response):
    """Points from the start to the first one below unity gain."""
    k, _, _ = unity_crossing(frequency, np.abs(response))
    if k + 1 < LEAST_POINTS:
        raise MeasureError(f"only {k + 1} points above unity gain")
    return frequency[:k + 1], response[:k + 1]


def linear_start(s, response, passes=12):
    """Sanathanan-Koerner fit of (b0 + b1 s) / (1 + a1 s + a2 s^2) for s in units of its largest value."""
    previous = np.ones_like(s)
    terms = np.column_stack([np.ones_like(s), s, -response * s, -response * s ** 2])
    for _ in range(passes):
        weight = 1 / (response * previous)
        rows = terms * weight[:, None]
        target = response * weight
        solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        b0, b1, a1, a2 = solution
        previous = 1 + a1 * s + a2 * s ** 2
    if not (np.all(np.isfinite(solution)) and b0 != 0):
        raise MeasureError("the linear fit found no gain")
    poles = [pole for pole in np.abs(np.roots([a2, a1, 1])) if pole > 0]
    poles = sorted(poles + [10.0] * (2 - len(poles)))
    return np.array([math.log(abs(b0)), math.log(poles[0]), math.log(poles[1]), b1 / b0])


def unwrapped_log(response):
    """Complex log whose phase runs on past -180 deg."""
    return np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))


def log_error(parameters, s, target):
    """Complex log of model over response (target is the response's unwrapped log), and its derivatives."""
    if np.any(np.abs(parameters[:3]) > 100):
        return np.full(len(s), np.inf + 0j), None
    first, second = np.exp(parameters[1:3])
    zero = parameters[3]
    error = (parameters[0] + np.log(1 + s * zero) - np.log(1 + s / first) - np.log(1 + s / second)
             - target)
    slopes = np.column_stack([np.ones_like(s),
                              (s / first) / (1 + s / first),
                              (s / second) / (1 + s / second),
                              s / (1 + s * zero)])
    return error, slopes


def refine(parameters, s, response, steps=100):
    """Levenberg-Marquardt on the complex log error."""
    target = unwrapped_log(response)
    damping = 1e-3
    error, slopes = log_error(parameters, s, target)
    cost = np.sum(np.abs(error) ** 2)
    if not np.isfinite(cost):
        raise MeasureError("the first guess of the fit is not finite")
    for _ in range(steps):
        jacobian = np.vstack([slopes.real, slopes.imag])
        residual = np.concatenate([error.real, error.imag])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            except np.linalg.LinAlgError:
                return parameters, cost
            trial = parameters + step
            trial_error, trial_slopes = log_error(trial, s, target)
            trial_cost = np.sum(np.abs(trial_error) ** 2)
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                return parameters, cost
        done = cost - trial_cost < 1e-14 * (1 + cost)
        parameters, error, slopes, cost = trial, trial_error, trial_slopes, trial_cost
        damping = max(damping / 10, 1e-12)
        if done:
            break
    return parameters, cost


def fit_loop(frequency, response):
    """DC gain, two real poles and a zero of an amplifier's own transfer, fitted up to its unity gain.

    Returns a0 (V/V) and fp1 < fp2 and fz in Hz; a negative fz is a right half-plane zero, and a zero
    too far to matter comes back as plus or minus infinity.
    """
    frequency, response = checked(frequency, response)
    frequency, response = unity_band(frequency, response)
    if response[0].real <= 0:
        raise MeasureError("the low-frequency gain is not positive")
    scale = 2 * math.pi * frequency[-1]
    s = 2j * math.pi * frequency / scale

    parameters, cost = refine(linear_start(s, response), s, response)
    rms = math.sqrt(cost / len(s))
    if not rms < FIT_LIMIT:
        raise MeasureError(f"two poles and a zero miss the response by {rms:.3g} rms (log error)")

    gain, first, second = np.exp(parameters[:3])
    first, second = sorted([first * scale, second * scale])
    zero = parameters[3] / scale
    fz = math.copysign(math.inf, zero) if abs(zero) * scale < 1e-9 else 1 / (2 * math.pi * zero)
    return {"a0": float(gain), "fp1": first / (2 * math.pi), "fp2": second / (2 * math.pi), "fz": fz}


def input_capacitance(frequency, current, voltage, at):
    """Capacitance of the admittance current / voltage, read at one frequency."""
    frequency, current = checked(frequency, current)
    _, voltage = checked(frequency, voltage)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    if np.any(np.abs(voltage) == 0):
        raise MeasureError("the voltage is zero at some frequency")
    capacitance = (current / voltage).imag / (2 * math.pi * frequency)
    value = float(np.interp(math.log(at), np.log(frequency), capacitance))
    if value < 0:
        raise MeasureError(f"the input admittance is inductive at {at:.4g} Hz")
    return value


def solve_rising(run, target, start, tolerance=0.02, tries=8, ceiling=False):
    """Parameter x > 0 at which a rising figure run(x) comes within tolerance of target.

    Secant steps from a proportional first guess; a target that needs x <= 0 fails. A figure that stops moving
    fails, unless ceiling is set and it stopped below the target, where that last point is returned.
    """
    if not target > 0 or not start > 0:
        raise MeasureError("target and start must be positive")
    points = []
    x = start
    for _ in range(tries):
        y = run(x)
        points.append((x, y))
        if abs(y / target - 1) <= tolerance:
            return x, y
        if len(points) == 1:
            guess = x * target / y
        else:
            (x0, y0), (x1, y1) = points[-2:]
            if abs(y1 - y0) <= 1e-6 * abs(y1):
                if ceiling and y1 < target:
                    return x1, y1
                raise MeasureError("the figure does not move with the parameter")
            guess = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        if guess <= 0:
            if len(points) > 2 and all(p[1] > target for p in points[-3:]):
                raise MeasureError(f"the figure stays above {target:.4g} as the parameter goes to zero")
            guess = x / 4
        x = guess
    raise MeasureError(f"the figure did not reach {target:.4g} within {tries} runs")


def match_two(run, targets, start, tolerance=0.01, runs=14, step=0.05):
    """Positive parameters (x, y) at which the two figures run(x, y) come within tolerance of targets.

    Levenberg-Marquardt on the logs of parameters and figures, with a Jacobian from forward differences that is
    updated by Broyden after each accepted step. A target that the figures cannot reach does not fail: the
    point nearest to both (least squares of the log errors) is returned, with its figures and whether it met.
    """
    targets = np.asarray(targets, dtype=float)
    start = np.asarray(start, dtype=float)
    if targets.shape != (2,) or start.shape != (2,):
        raise MeasureError("two targets and two start values are needed")
    if not (np.all(targets > 0) and np.all(start > 0) and np.all(np.isfinite(targets)) and np.all(np.isfinite(start))):
        raise MeasureError("targets and start must be positive")
    goal = math.log1p(tolerance)
    count = 0

    def evaluate(point):
        nonlocal count
        count += 1
        figures = np.asarray(run(*np.exp(point)), dtype=float)
        if figures.shape != (2,) or not np.all(figures > 0) or not np.all(np.isfinite(figures)):
            raise MeasureError(f"the run gave {figures}, not two positive figures")
        return figures, np.log(figures / targets)

    def jacobian(point, error):
        columns = []
        for k in range(2):
            shifted = point.copy()
            shifted[k] += step
            columns.append((evaluate(shifted)[1] - error) / step)
        return np.column_stack(columns)

    point = np.log(start)
    figures, error = evaluate(point)
    slopes = None
    fresh = False
    damping = 1e-3
    while np.max(np.abs(error)) > goal and count < runs and damping < 1e6:
        if slopes is None:
            if count + 3 > runs:
                break
            slopes = jacobian(point, error)
            fresh = True
        normal = slopes.T @ slopes
        scale = np.diag(np.maximum(np.diag(normal), 1e-9 * (np.trace(normal) + 1e-12)))
        change = np.linalg.solve(normal + damping * scale, -slopes.T @ error)
        # at most a factor of two on either parameter in one step
        if np.any(change):
            change *= min(1.0, math.log(2) / np.max(np.abs(change)))
        trial = point + change
        trial_figures, trial_error = evaluate(trial)
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            slopes = slopes + np.outer(trial_error - error - slopes @ change, change) / (change @ change)
            point, figures, error = trial, trial_figures, trial_error
            fresh = False
            damping = max(damping / 10, 1e-6)
        elif fresh:
            damping *= 10
        else:
            slopes = None
    met = bool(np.max(np.abs(error)) <= goal)
    return tuple(float(value) for value in np.exp(point)), tuple(float(value) for value in figures), met
