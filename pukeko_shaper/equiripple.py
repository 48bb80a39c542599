"""Equi-ripple SCSR pulse of Section IV-A of Anderson and Sundström, "Design and Measurement of a CT
delta-sigma ADC With Switched-Capacitor Switched-Resistor Feedback" (IEEE JSSC, February 2009),
cited below as the paper: segment time constants, switch instants, branch resistors and the
number of segments.
"""

import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import logsumexp

from pukeko_shaper.pulse import _count, _number, _positive, _sequence, noise_growth_db


# input checks

def _phase(gamma):
    gamma = _number("gamma", gamma)
    if not 0 < gamma < 1:
        raise ValueError(f"gamma must lie between 0 and 1 (a constant-current phase inside the period), got {gamma}")
    return gamma


def _ripple(ripple):
    ripple = _number("ripple", ripple)
    if not 0 < ripple < 1:
        raise ValueError(f"ripple must lie between 0 and 1, got {ripple}")
    return ripple


# equi-ripple relations

def ripple(gamma, tau_over_t, segments):
    """Equation (19) of the paper, Section IV-A, solved for the ripple by brentq.

    Equation (19) is solved in the decrement s = -ln(1 - ripple), in logs, so that many
    segments or a long constant-current phase cannot overflow.
    """
    gamma = _phase(gamma)
    x = _positive("tau_over_t", tau_over_t)
    segments = _count("segments", segments, 2)
    powers = np.arange(1, segments)
    target = math.log(gamma / x)

    def excess(decrement):
        return math.log(decrement) + logsumexp(decrement * powers) - target

    upper = 1.0
    while excess(upper) <= 0:
        upper *= 2
    lower = upper
    while excess(lower) >= 0:
        lower /= 2
    decrement = brentq(excess, lower, upper, xtol=1e-15)
    return -math.expm1(-decrement)


def time_constants(tau_over_t, ripple, segments):
    """Equations (16) and (18) of the paper, Section IV-A: tau_k = x (1 - ripple)^-(M - k), k = 1..M."""
    x = _positive("tau_over_t", tau_over_t)
    ripple = _ripple(ripple)
    segments = _count("segments", segments, 2)
    return x * np.exp(-math.log1p(-ripple) * np.arange(segments - 1, -1, -1))


def durations(tau_over_t, ripple, segments):
    """Equations (15) and (17) of the paper, Section IV-A: d_k = -tau_k ln(1 - ripple) for the M - 1 constant-current segments."""
    taus = time_constants(tau_over_t, ripple, segments)
    return -math.log1p(-ripple) * taus[:-1]


def instants(alpha, gamma, tau_over_t, segments):
    """Equations (15) to (19) of the paper, Section IV-A: switch instants t_1 = alpha to t_M = alpha + gamma.

    Returns (instants, time_constants, ripple).
    """
    alpha = _number("alpha", alpha)
    gamma = _phase(gamma)
    if alpha < 0:
        raise ValueError(f"alpha must not be negative, got {alpha}")
    if alpha + gamma >= 1:
        raise ValueError(f"alpha + gamma ({alpha + gamma}) must end the constant-current phase inside the period")
    eps = ripple(gamma, tau_over_t, segments)
    starts = alpha + np.concatenate(([0.0], np.cumsum(durations(tau_over_t, eps, segments))))
    return starts, time_constants(tau_over_t, eps, segments), eps


# branch bank

def branch_resistances(time_constants, capacitance, period):
    """Section IV of the paper: branch resistors of a parallel bank whose overall resistance in segment k is tau_k T / C.

    Branch k joins the branches before it, so the parallel of branches 1 to k is the overall
    resistance of segment k. Branches 1 to M-1 open when branch M closes, so branch M alone is
    the overall resistance of the tail. The result is in ohms when capacitance is in farads and
    period in seconds.
    """
    taus = [_positive(f"time_constants[{k}]", tau) for k, tau in enumerate(_sequence("time_constants", time_constants))]
    capacitance = _positive("capacitance", capacitance)
    period = _positive("period", period)
    if len(taus) < 2:
        raise ValueError(f"a bank needs at least 2 segments, got {len(taus)}")
    if any(later >= earlier for earlier, later in zip(taus[:-2], taus[1:-1])):
        raise ValueError(f"time constants of the constant-current segments must fall, got {taus}")

    overall = np.array(taus) * period / capacitance
    branches = overall.copy()
    branches[1:-1] = 1.0 / (1.0 / overall[1:-1] - 1.0 / overall[:-2])
    return branches


def choose_segments(gamma, tau_over_t, max_growth_db, candidates=range(3, 9), *, alpha=0.25, beta=1.0):
    """Equations (13) and (19) of the paper, Section IV-A: the fewest segments whose noise growth is within max_growth_db.

    alpha and beta default to the plan's pulse timing.
    """
    max_growth_db = _positive("max_growth_db", max_growth_db)
    counts = sorted({_count("candidates", count, 2) for count in _sequence("candidates", candidates)})
    growths = {}
    for count in counts:
        eps = ripple(gamma, tau_over_t, count)
        growths[count] = noise_growth_db(alpha, beta, gamma, tau_over_t, eps, count)
        if growths[count] <= max_growth_db:
            return count
    best = min(growths, key=growths.get)
    raise ValueError(f"no candidate keeps the noise growth within {max_growth_db} dB; "
                     f"the least is {growths[best]:.3f} dB at {best} segments")
