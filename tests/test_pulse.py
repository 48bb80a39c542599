import functools
import itertools
import math

import numpy as np
import pytest

from pukeko_shaper import equiripple, pulse

ALPHA, BETA, CLAMP = 0.25, 1.0, 0.5
RC_SPREAD = (0.59, 1.0, 1.54)
TRACKING = (0.85, 1.0, 1.15)
SUPP_MIN_DB, CHARGE_TOLERANCE, PEAK_MAX = 30.0, 0.02, 0.6


@functools.cache
def scr_tau():
    return pulse.scr_tau_over_t(SUPP_MIN_DB, ALPHA, BETA, max(RC_SPREAD))


def design_spread(gamma, tau_over_t, segments, tail_scale=1.0):
    starts, taus, _ = equiripple.instants(ALPHA, gamma, tau_over_t, segments)
    taus = taus.copy()
    taus[-1] *= tail_scale
    return pulse.spread(starts, taus, ALPHA, BETA, RC_SPREAD, TRACKING, CLAMP, scr_tau())


def failing_rows(figures):
    rows = set()
    if figures.supp_db < SUPP_MIN_DB:
        rows.add("suppression")
    if abs(figures.charge - 1) > CHARGE_TOLERANCE:
        rows.add("charge")
    if figures.peak_ratio > PEAK_MAX:
        rows.add("peak_vs_scr")
    return rows


# SCVR hand cases

def test_amplitude_efficiency_hand_case():
    assert pulse.amplitude_efficiency(0.25, 1.0, 0.25, 0.1) == pytest.approx(0.6987, abs=5e-4)


def test_amplitude_efficiency_of_nrz_is_two():
    assert pulse.amplitude_efficiency(0.0, 1.0, 1.0, 0.1) == pytest.approx(2.0)


def test_pulse_without_tail():
    assert pulse.amplitude_efficiency(0.25, 1.0, 0.75, 0.1) == pytest.approx(1.5)
    assert pulse.jitter_suppression_db(0.25, 1.0, 0.75, 0.1) == pytest.approx(20 * math.log10(1.5))


def test_jitter_suppression_hand_cases():
    assert pulse.jitter_suppression_db(0.25, 1.0, 0.25, 0.1) == pytest.approx(40.3, abs=0.05)
    assert pulse.jitter_suppression_db(0.25, 1.0, 0.0, 0.163) == pytest.approx(30.1, abs=0.05)


def test_scvr_current_shape():
    t = np.array([0.0, 0.249, 0.25, 0.4, 0.5, 0.6, 0.999, 1.0])
    expected = [0, 0, 1, 1, 1, math.exp(-1), math.exp(-4.99), 0]
    assert pulse.scvr_current(t, 0.25, 1.0, 0.25, 0.1) == pytest.approx(expected)


def test_scvr_without_constant_phase_is_the_scr():
    t = np.linspace(0, 1, 101)
    scvr = pulse.scvr_current(t, ALPHA, BETA, 0.0, 0.163)
    scr = np.where((t >= ALPHA) & (t < BETA), np.exp(-(t - ALPHA) / 0.163), 0.0)
    assert scvr == pytest.approx(scr)
    assert 0.163 * pulse.scsr_current(t, [ALPHA], [0.163], BETA) == pytest.approx(scvr)


# SCR reference

def test_scr_time_constant_meets_its_suppression_at_the_slowest_point():
    x = pulse.scr_tau_over_t(30.0, ALPHA, BETA, 1.54)
    assert x * 1.54 == pytest.approx(0.163, abs=1e-3)
    assert pulse.jitter_suppression_db(ALPHA, BETA, 0.0, x * 1.54) == pytest.approx(30.0, abs=1e-9)


def test_scr_peak_per_charge_hand_case():
    assert pulse.scr_peak_per_charge(0.1, ALPHA, BETA) == pytest.approx(10.00553, abs=1e-5)


def test_scr_against_itself():
    figures = pulse.evaluate([ALPHA], [0.12], ALPHA, BETA, rc=1.3, scr_tau_over_t=0.12)
    assert figures.peak_ratio == pytest.approx(1.0)
    assert figures.supp_db == pytest.approx(pulse.jitter_suppression_db(ALPHA, BETA, 0.0, 0.12 * 1.3))


# SCSR segments

def test_two_segment_hand_case():
    figures = pulse.evaluate([0.25, 0.5], [0.5, 0.1], ALPHA, BETA)
    assert figures.charge == pytest.approx(0.995913, abs=1e-6)
    assert figures.i_reset == pytest.approx(0.0408677, abs=1e-7)
    assert figures.peak == pytest.approx(6.065307, abs=1e-6)
    assert figures.t_peak == 0.5
    assert figures.supp_db == pytest.approx(33.7574, abs=1e-4)
    assert figures.peak_ratio is None


def test_scsr_current_hand_points():
    t = np.array([0.2, 0.25, 0.3, 0.75, 1.0])
    expected = [0, 2, 2 * math.exp(-0.1), 6.065307 * math.exp(-2.5), 0]
    assert pulse.scsr_current(t, [0.25, 0.5], [0.5, 0.1], 1.0) == pytest.approx(expected, rel=1e-6)


def test_charge_matches_the_integrated_current():
    starts, taus, _ = equiripple.instants(ALPHA, 0.16, 0.075, 5)
    t = np.linspace(0, 1, 400001)
    integral = np.trapezoid(pulse.scsr_current(t, starts, taus, BETA), t)
    assert integral == pytest.approx(pulse.evaluate(starts, taus, ALPHA, BETA).charge, abs=1e-5)


def test_open_tail_keeps_its_charge():
    figures = pulse.evaluate([0.25, 0.5], [0.5, math.inf], ALPHA, BETA)
    assert figures.charge == pytest.approx(1 - math.exp(-0.5))
    assert figures.i_reset == 0
    assert figures.supp_db == math.inf


def test_tap_past_the_clamp_never_closes():
    late = pulse.evaluate([0.25, 0.4, 0.45], [0.3, 0.2, 0.1], ALPHA, BETA, delay=2.0)
    direct = pulse.evaluate([0.25, 0.5], [0.3, 0.1], ALPHA, BETA)
    assert late == direct


# ripple penalty

def test_equiripple_figures_follow_equations_12_and_13():
    gamma, x, segments = 0.16, 0.075, 5
    starts, taus, eps = equiripple.instants(ALPHA, gamma, x, segments)
    figures = pulse.evaluate(starts, taus, ALPHA, BETA)
    growth = pulse.coefficient_growth(ALPHA, BETA, gamma, x, eps, segments)
    scvr_area = pulse.amplitude_efficiency(ALPHA, BETA, gamma, x) / 2
    assert figures.charge * taus[0] == pytest.approx(scvr_area / growth)
    assert figures.supp_db == pytest.approx(pulse.jitter_suppression_db(ALPHA, BETA, gamma, x)
                                            - pulse.noise_growth_db(ALPHA, BETA, gamma, x, eps, segments))
    assert pulse.noise_growth_db(ALPHA, BETA, gamma, x, eps, segments) == pytest.approx(20 * math.log10(growth))


def test_equiripple_approaches_its_scvr():
    growths = [pulse.coefficient_growth(ALPHA, BETA, 0.16, 0.075, equiripple.ripple(0.16, 0.075, m), m)
               for m in (3, 5, 8, 16)]
    assert all(g > 1 for g in growths)
    assert growths == sorted(growths, reverse=True)
    assert growths[-1] < 1.03


def test_ripple_must_match_gamma():
    eps = equiripple.ripple(0.16, 0.075, 5)
    with pytest.raises(ValueError, match="constant-current phase"):
        pulse.coefficient_growth(ALPHA, BETA, 0.16, 0.075, eps * 1.01, 5)


# worst point

def fake(supp_db, charge, peak_ratio):
    return pulse.Figures(charge, 1e-3, 5.0, 0.25, supp_db, peak_ratio)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_picks_the_same_points_in_any_order(order):
    points = [(0.59, 0.85, fake(40.0, 0.999, 0.59)),
              (1.00, 1.00, fake(35.0, 0.990, 0.50)),
              (1.54, 1.15, fake(31.0, 0.995, 0.55))]
    result = pulse.worst([points[k] for k in order])
    assert result["supp_db"] == (31.0, 1.54, 1.15)
    assert result["charge"] == (0.990, 1.00, 1.00)
    assert result["peak_ratio"] == (0.59, 0.59, 0.85)


def test_worst_without_an_scr():
    points = [(1.0, 1.0, fake(40.0, 0.99, None)), (1.54, 1.0, fake(33.0, 0.995, None))]
    assert pulse.worst(points)["peak_ratio"] is None


# the plan's design over the spread

def test_plan_design_passes_every_row():
    points = design_spread(0.16, 0.075, 5)
    assert len(points) == 9
    for rc, tracking, figures in points:
        assert not failing_rows(figures), (rc, tracking, figures)


def test_plan_design_agrees_with_the_plan_study():
    result = pulse.worst(design_spread(0.16, 0.075, 5))
    assert result["supp_db"][0] == pytest.approx(33.5, abs=0.2)
    assert result["charge"][0] == pytest.approx(0.995, abs=1e-3)
    assert result["peak_ratio"][0] == pytest.approx(0.58, abs=0.005)


def test_doubled_tail_fails_suppression_at_the_worst_point():
    supp_db, rc, tracking = pulse.worst(design_spread(0.16, 0.075, 5, tail_scale=2.0))["supp_db"]
    assert supp_db < SUPP_MIN_DB
    assert (rc, tracking) == (1.54, 1.15)


def test_open_branch_m_fails_charge_everywhere():
    for rc, tracking, figures in design_spread(0.16, 0.075, 5, tail_scale=math.inf):
        assert "charge" in failing_rows(figures), (rc, tracking, figures)


def test_review_design_fails_the_peak_row():
    rows = set().union(*(failing_rows(figures) for _, _, figures in design_spread(0.15, 0.07, 5)))
    assert rows == {"peak_vs_scr"}


# input checks

SCVR_GOOD = dict(alpha=0.25, beta=1.0, gamma=0.16, tau_over_t=0.075)


@pytest.mark.parametrize("change", [
    dict(gamma=0.75 + 1e-9), dict(gamma=-1e-9), dict(tau_over_t=0.0), dict(tau_over_t=-1e-9),
    dict(alpha=1.0), dict(alpha=-1e-9), dict(beta=1 + 1e-9), dict(gamma=math.nan),
    dict(tau_over_t=math.inf), dict(alpha=None), dict(gamma="0.16"), dict(beta=True),
])
@pytest.mark.parametrize("function", [pulse.amplitude_efficiency, pulse.jitter_suppression_db])
def test_scvr_inputs_rejected(function, change):
    with pytest.raises(ValueError):
        function(**{**SCVR_GOOD, **change})


def test_scvr_limits_themselves_pass():
    assert pulse.amplitude_efficiency(0.25, 1.0, 0.0, 0.075) > 0
    assert pulse.amplitude_efficiency(0.25, 1.0, 0.75, 0.075) == pytest.approx(1.5)


@pytest.mark.parametrize("t", [[-1e-9], [1 + 1e-9], [math.nan], None, "soon", [[0.3, "x"]]])
def test_times_rejected(t):
    with pytest.raises(ValueError):
        pulse.scvr_current(t, **SCVR_GOOD)


@pytest.mark.parametrize("instants, time_constants", [
    ([0.25, 0.25], [0.2, 0.1]), ([0.25, 0.5, 0.4], [0.3, 0.2, 0.1]), ([0.25, 0.5], [0.2]),
    ([0.25, 1.0], [0.2, 0.1]), ([-1e-9, 0.5], [0.2, 0.1]), ([0.25, 0.5], [0.2, math.nan]),
    ([0.25, 0.5], [0.2, -math.inf]), ([0.25, 0.5], [0.2, 0.0]), ([0.25, 0.5], [math.inf, math.inf]),
    ([], []), (None, [0.1]), ("0.25", [0.1]), ([0.25, "0.5"], [0.2, 0.1]),
])
def test_segments_rejected(instants, time_constants):
    with pytest.raises(ValueError):
        pulse.scsr_current([0.5], instants, time_constants, 1.0)


@pytest.mark.parametrize("change", [
    dict(instants=[0.25 + 1e-9, 0.5]), dict(rc=0.0), dict(delay=-1.0), dict(clamp=0.25),
    dict(clamp=1 + 1e-9), dict(scr_tau_over_t=0.0), dict(rc=None), dict(beta=0.5),
])
def test_evaluate_inputs_rejected(change):
    arguments = dict(instants=[0.25, 0.5], time_constants=[0.2, 0.1], alpha=0.25, beta=1.0)
    with pytest.raises(ValueError):
        pulse.evaluate(**{**arguments, **change})


def test_scr_time_constant_needs_more_than_a_flat_pulse():
    floor = 20 * math.log10(1.5)
    assert pulse.scr_tau_over_t(floor + 0.01, ALPHA, BETA, 1.0) > 1
    with pytest.raises(ValueError):
        pulse.scr_tau_over_t(floor, ALPHA, BETA, 1.0)
    with pytest.raises(ValueError):
        pulse.scr_tau_over_t(30.0, ALPHA, BETA, 0.0)


@pytest.mark.parametrize("ripple, segments", [(0.0, 5), (1.0, 5), (0.232, 1), (0.232, 5.0), (0.232, None)])
def test_coefficient_growth_inputs_rejected(ripple, segments):
    with pytest.raises(ValueError):
        pulse.coefficient_growth(ALPHA, BETA, 0.16, 0.075, ripple, segments)


def test_coefficient_growth_needs_a_constant_phase():
    with pytest.raises(ValueError, match="gamma"):
        pulse.coefficient_growth(ALPHA, BETA, 0.0, 0.075, 0.2, 5)


@pytest.mark.parametrize("change", [dict(rc_points=[]), dict(rc_points=[1.0, 0.0]),
                                    dict(tracking_points=None), dict(clamp=None), dict(scr_tau_over_t=None)])
def test_spread_inputs_rejected(change):
    arguments = dict(instants=[0.25, 0.5], time_constants=[0.2, 0.1], alpha=0.25, beta=1.0,
                     rc_points=[1.0], tracking_points=[1.0], clamp=0.5, scr_tau_over_t=0.1)
    with pytest.raises(ValueError):
        pulse.spread(**{**arguments, **change})


@pytest.mark.parametrize("points", [
    [], None, [(1.0, 1.0)], [(1.0, 1.0, {"supp_db": 40})],
    [(1.0, 1.0, fake(math.nan, 0.99, 0.5))],
    [(1.0, 1.0, fake(40.0, 0.99, 0.5)), (1.54, 1.0, fake(33.0, 0.99, None))],
])
def test_worst_inputs_rejected(points):
    with pytest.raises(ValueError):
        pulse.worst(points)
