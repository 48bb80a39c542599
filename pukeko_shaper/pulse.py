"""Feedback pulses of the SCVR and SCSR DACs and the figures the sizing holds them to.

The equations are those of Sections III and IV of Anderson and Sundström, "Design and
Measurement of a CT delta-sigma ADC With Switched-Capacitor Switched-Resistor Feedback"
(IEEE JSSC, February 2009), cited below as the paper. Times are in periods, the capacitor is 1
and holds a charge of 1 when its discharge starts at alpha. An SCSR pulse is a chain of
exponential segments, so a corner point is worked out exactly from a few exponentials, with
no time grid.
"""

import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np
from scipy.optimize import brentq

DB_PER_NEPER = 20.0 / math.log(10.0)
TIE = 1e-9


# input checks

def _present(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    return value


def _real(name, value):
    _present(name, value)
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    return float(value)


def _number(name, value):
    value = _real(name, value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _count(name, value, least):
    _present(name, value)
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _sequence(name, values):
    _present(name, values)
    if isinstance(values, (str, bytes, dict)):
        raise ValueError(f"{name} must be a sequence, got {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a sequence, got {values!r}") from None
    if not items:
        raise ValueError(f"{name} is empty")
    return items


def _time_constant(name, value):
    value = _real(name, value)
    if math.isnan(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _window(alpha, beta):
    alpha = _number("alpha", alpha)
    beta = _number("beta", beta)
    if alpha < 0:
        raise ValueError(f"alpha must not be negative, got {alpha}")
    if beta > 1:
        raise ValueError(f"beta must not pass the end of the period (1), got {beta}")
    if alpha >= beta:
        raise ValueError(f"alpha ({alpha}) must come before beta ({beta})")
    return alpha, beta


def _scvr(alpha, beta, gamma, tau_over_t):
    alpha, beta = _window(alpha, beta)
    gamma = _number("gamma", gamma)
    if not 0 <= gamma <= beta - alpha:
        raise ValueError(f"gamma must lie within 0..beta-alpha ({beta - alpha}), got {gamma}")
    return alpha, beta, gamma, _positive("tau_over_t", tau_over_t)


def _segments(instants, time_constants, beta):
    starts = np.array([_number(f"instants[{k}]", t)
                       for k, t in enumerate(_sequence("instants", instants))])
    taus = np.array([_time_constant(f"time_constants[{k}]", tau)
                     for k, tau in enumerate(_sequence("time_constants", time_constants))])
    if len(starts) != len(taus):
        raise ValueError(f"{len(starts)} instants but {len(taus)} time constants")
    if starts[0] < 0:
        raise ValueError(f"the first instant must not be negative, got {starts[0]}")
    if np.any(np.diff(starts) <= 0):
        raise ValueError(f"instants must increase, got {starts.tolist()}")
    if starts[-1] >= beta:
        raise ValueError(f"the last instant ({starts[-1]}) must come before beta ({beta})")
    if np.all(np.isinf(taus)):
        raise ValueError("every time constant is infinite, so no segment conducts")
    return starts, taus


def _times(t):
    _present("t", t)
    try:
        t = np.asarray(t, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"t must be numbers, got {t!r}") from None
    if not np.all(np.isfinite(t)):
        raise ValueError("t must be finite")
    if np.any(t < 0) or np.any(t > 1):
        raise ValueError("t must lie within one period, 0..1")
    return t


# exponential segments

def _levels(starts, taus, beta):
    """Natural log of the capacitor voltage at each segment start and at beta."""
    ends = np.append(starts[1:], beta)
    decay = (ends - starts) / taus
    return np.concatenate(([0.0], -np.cumsum(decay)[:-1])), -float(np.sum(decay))


def _tail_area(tail, tau_over_t):
    return -tau_over_t * math.expm1(-tail / tau_over_t)


# SCVR pulse

def amplitude_efficiency(alpha, beta, gamma, tau_over_t):
    """Equation (8) of the paper, Section III-A: twice the area of the peak-normalised SCVR pulse.

    This is the pulse's area over that of a 50% RZ pulse of the same peak, 2 for NRZ.
    """
    alpha, beta, gamma, x = _scvr(alpha, beta, gamma, tau_over_t)
    return 2.0 * (gamma + _tail_area(beta - alpha - gamma, x))


def jitter_suppression_db(alpha, beta, gamma, tau_over_t):
    """Equation (10) of the paper, Section III-B: PW jitter suppression against a 50% SI RZ pulse of the same charge, in dB."""
    alpha, beta, gamma, x = _scvr(alpha, beta, gamma, tau_over_t)
    eta = amplitude_efficiency(alpha, beta, gamma, x)
    return DB_PER_NEPER * (math.log(eta) + (beta - alpha - gamma) / x)


def scvr_current(t, alpha, beta, gamma, tau_over_t):
    """Equations (4) to (6) of the paper, Section III: the SCVR current, 1 at its peak."""
    alpha, beta, gamma, x = _scvr(alpha, beta, gamma, tau_over_t)
    t = _times(t)
    current = np.zeros_like(t)
    flat = (t >= alpha) & (t < alpha + gamma)
    tail = (t >= alpha + gamma) & (t < beta)
    current[flat] = 1.0
    current[tail] = np.exp(-(t[tail] - alpha - gamma) / x)
    return current


# SCSR pulse

def scsr_current(t, instants, time_constants, beta):
    """Equation (11) of the paper, Section IV: the SCSR current as a sum of staggered exponential segments.

    Segment k runs from instants[k] with time constant time_constants[k], the last one to beta.
    The current is in charge per period, the capacitor starting from 1 at instants[0]. An
    infinite time constant stands for an open network and carries no current.
    """
    beta = _number("beta", beta)
    if not 0 < beta <= 1:
        raise ValueError(f"beta must lie within the period, 0..1, got {beta}")
    starts, taus = _segments(instants, time_constants, beta)
    t = _times(t)
    log_starts, _ = _levels(starts, taus, beta)
    held = np.maximum(t, starts[0])
    segment = np.searchsorted(starts, held, side="right") - 1
    current = np.exp(log_starts[segment] - (held - starts[segment]) / taus[segment]) / taus[segment]
    return np.where((t >= starts[0]) & (t < beta), current, 0.0)


@dataclass(frozen=True)
class Figures:
    """Figures of one pulse at one point; supp_db and peak_ratio as the specification rows read them."""

    charge: float
    i_reset: float
    peak: float
    t_peak: float
    supp_db: float
    peak_ratio: float | None


def evaluate(instants, time_constants, alpha, beta, rc=1.0, delay=1.0, clamp=0.5, scr_tau_over_t=None):
    """Equation (11) of the paper, Section IV, at one corner point, with the suppression of (10).

    Every time constant is scaled by rc and every instant is stretched about alpha by delay, then
    held at clamp at the latest (the rise of CK180). A tap that lands past the clamp never
    closes its branch, so its segment shrinks to nothing. The charge is what leaves the
    capacitor before beta, the rest being dumped by the next reset. peak_ratio is the peak per
    unit charge over that of the SCR of scr_tau_over_t at the same rc, None without an SCR.
    """
    alpha, beta = _window(alpha, beta)
    starts, taus = _segments(instants, time_constants, beta)
    if abs(starts[0] - alpha) > 1e-12:
        raise ValueError(f"the first instant ({starts[0]}) must be alpha ({alpha})")
    rc = _positive("rc", rc)
    delay = _positive("delay", delay)
    clamp = _number("clamp", clamp)
    if not alpha < clamp <= beta:
        raise ValueError(f"clamp must lie after alpha ({alpha}) and not past beta ({beta}), got {clamp}")
    if scr_tau_over_t is not None:
        scr_tau_over_t = _positive("scr_tau_over_t", scr_tau_over_t)

    # corner point
    starts = np.minimum(alpha + delay * (starts - alpha), clamp)
    taus = taus * rc

    # segment levels
    log_starts, log_end = _levels(starts, taus, beta)
    live = np.flatnonzero(np.append(starts[1:], beta) > starts)
    charge = -math.expm1(log_end)
    if charge <= 0:
        raise ValueError("the pulse delivers no charge at this point")

    # peak at a segment start
    currents = np.exp(log_starts[live]) / taus[live]
    peak = float(np.max(currents))
    # Equi-ripple segments all start at the same current, so rounding alone would pick the
    # peak's segment. Take the earliest start within TIE of the peak instead.
    t_peak = float(starts[live[np.argmax(currents >= peak * (1 - TIE))]])

    # reset edge
    last = taus[live[-1]]
    i_reset = math.exp(log_end) / last
    supp_db = math.inf if math.isinf(last) else DB_PER_NEPER * (math.log(2 * charge) - log_end + math.log(last))

    peak_ratio = None
    if scr_tau_over_t is not None:
        peak_ratio = peak / charge / scr_peak_per_charge(scr_tau_over_t * rc, alpha, beta)
    return Figures(charge, i_reset, peak, t_peak, supp_db, peak_ratio)


# SCR reference

def _log_growth(u):
    """ln((e^u - 1) / u), the SCR's suppression in nepers above that of a flat pulse over the window."""
    if u == 0:
        return 0.0
    if u < 30:
        return math.log(math.expm1(u) / u)
    return u + math.log1p(-math.exp(-u)) - math.log(u)


def scr_tau_over_t(supp_db, alpha, beta, rc_slowest):
    """Equation (10) of the paper, Section III-B, with gamma = 0, solved for the SCR time constant.

    The result is at nominal RC and meets supp_db exactly when scaled by rc_slowest.
    """
    supp_db = _number("supp_db", supp_db)
    alpha, beta = _window(alpha, beta)
    rc_slowest = _positive("rc_slowest", rc_slowest)
    window = beta - alpha
    target = supp_db / DB_PER_NEPER - math.log(2 * window)
    # Rounding can leave a hair of margin at the floor itself, which would ask for an endless
    # time constant. Treat anything within 1e-12 neper of the floor as the floor.
    if target <= 1e-12:
        raise ValueError(f"any SCR over this window gives more than {DB_PER_NEPER * math.log(2 * window):.2f} dB, "
                         f"so {supp_db} dB sets no time constant")

    def shortfall(u):
        return _log_growth(u) - target

    upper = 1.0
    while shortfall(upper) <= 0:
        upper *= 2
    u = brentq(shortfall, 0.0, upper, xtol=1e-14)
    return window / u / rc_slowest


def scr_peak_per_charge(tau_over_t, alpha, beta):
    """Equation (8) of the paper, Section III-A, with gamma = 0: peak current of an SCR pulse per unit of charge."""
    alpha, beta = _window(alpha, beta)
    x = _positive("tau_over_t", tau_over_t)
    return 1.0 / _tail_area(beta - alpha, x)


# ripple penalty

def coefficient_growth(alpha, beta, gamma, tau_over_t, ripple, segments):
    """Equation (12) of the paper, Section IV: feedback coefficient of the equi-ripple SCSR pulse over its SCVR's.

    The ripple must be the one that (19) gives for gamma, tau_over_t and segments.
    """
    alpha, beta, gamma, x = _scvr(alpha, beta, gamma, tau_over_t)
    ripple = _number("ripple", ripple)
    if not 0 < ripple < 1:
        raise ValueError(f"ripple must lie between 0 and 1, got {ripple}")
    segments = _count("segments", segments, 2)
    if gamma == 0:
        raise ValueError("gamma must be positive for an SCSR pulse with a constant-current phase")

    decrement = -math.log1p(-ripple)
    with np.errstate(over="ignore"):
        flat_taus = float(np.sum(x * np.exp(decrement * np.arange(1, segments))))
    if not math.isclose(decrement * flat_taus, gamma, rel_tol=1e-6):
        raise ValueError(f"ripple {ripple} with {segments} segments gives a constant-current phase of "
                         f"{decrement * flat_taus:.6g} by (19), not gamma = {gamma}")

    tail = _tail_area(beta - alpha - gamma, x)
    return (gamma + tail) / (ripple * flat_taus + tail)


def noise_growth_db(alpha, beta, gamma, tau_over_t, ripple, segments):
    """Equation (13) of the paper, Section IV: growth of the PW jitter noise power from the ripple, in dB.

    The SCSR pulse's suppression (10) is its SCVR's less this figure.
    """
    return DB_PER_NEPER * math.log(coefficient_growth(alpha, beta, gamma, tau_over_t, ripple, segments))


# corner spread

def spread(instants, time_constants, alpha, beta, rc_points, tracking_points, clamp, scr_tau_over_t):
    """Equation (11) of the paper, Section IV, over every RC point crossed with every delay-line tracking point.

    The delay-line scale at a point is rc times tracking. Returns (rc, tracking, Figures) tuples.
    """
    rcs = [_positive("rc_points", rc) for rc in _sequence("rc_points", rc_points)]
    trackings = [_positive("tracking_points", tracking) for tracking in _sequence("tracking_points", tracking_points)]
    _present("clamp", clamp)
    _present("scr_tau_over_t", scr_tau_over_t)
    return [(rc, tracking, evaluate(instants, time_constants, alpha, beta, rc=rc, delay=rc * tracking,
                                    clamp=clamp, scr_tau_over_t=scr_tau_over_t))
            for rc in rcs for tracking in trackings]


def _pick(points, name, chooser):
    values = [getattr(figures, name) for _, _, figures in points]
    if any(value is not None and math.isnan(value) for value in values):
        raise ValueError(f"{name} is NaN at some point")
    if all(value is None for value in values):
        return None
    if any(value is None for value in values):
        raise ValueError(f"{name} is missing at some points but not at others")
    index = chooser(range(len(values)), key=values.__getitem__)
    rc, tracking, _ = points[index]
    return values[index], rc, tracking


def worst(points):
    """Worst figures over (rc, tracking, Figures) points, as the specification rows read them.

    Returns a dict of (value, rc, tracking) under 'supp_db' (least), 'charge' (least) and
    'peak_ratio' (greatest, None when no point has an SCR to compare with). Ties go to the
    first point.
    """
    points = _sequence("points", points)
    for point in points:
        if not (isinstance(point, tuple) and len(point) == 3 and isinstance(point[2], Figures)):
            raise ValueError(f"a point must be (rc, tracking, Figures), got {point!r}")
    return {"supp_db": _pick(points, "supp_db", min),
            "charge": _pick(points, "charge", min),
            "peak_ratio": _pick(points, "peak_ratio", max)}
