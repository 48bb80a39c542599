import math

import numpy as np
import pytest

from pukeko_shaper import equiripple, pulse


def gamma_by_19(ripple, tau_over_t, segments):
    return -math.log(1 - ripple) * tau_over_t * sum((1 - ripple) ** -j for j in range(1, segments))


# hand cases

def test_ripple_hand_cases():
    assert equiripple.ripple(0.1 * math.log(2) * 2, 0.1, 2) == pytest.approx(0.5, abs=1e-12)
    assert equiripple.ripple(0.1 * math.log(2) * 6, 0.1, 3) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("segments", [2, 3, 5, 8, 16])
def test_ripple_reproduces_gamma(segments):
    eps = equiripple.ripple(0.16, 0.075, segments)
    assert gamma_by_19(eps, 0.075, segments) == pytest.approx(0.16, rel=1e-12)


def test_equations_16_to_18():
    eps = equiripple.ripple(0.16, 0.075, 5)
    taus = equiripple.time_constants(0.075, eps, 5)
    spans = equiripple.durations(0.075, eps, 5)
    assert taus[-1] == 0.075
    assert taus[1:] / taus[:-1] == pytest.approx(np.full(4, 1 - eps))
    assert spans[1:] / spans[:-1] == pytest.approx(np.full(3, 1 - eps))
    assert spans == pytest.approx(-taus[:-1] * math.log(1 - eps))
    assert spans.sum() == pytest.approx(0.16)


def test_instants_span_the_constant_phase():
    starts, taus, eps = equiripple.instants(0.25, 0.16, 0.075, 5)
    assert starts[0] == 0.25
    assert starts[-1] == pytest.approx(0.41)
    assert np.diff(starts) == pytest.approx(equiripple.durations(0.075, eps, 5))
    assert taus == pytest.approx(equiripple.time_constants(0.075, eps, 5))


def test_current_ripples_equally_and_returns_to_its_peak():
    starts, taus, eps = equiripple.instants(0.25, 0.16, 0.075, 5)
    peak = 1 / taus[0]
    at_starts = pulse.scsr_current(starts, starts, taus, 1.0)
    before_switch = pulse.scsr_current(starts[1:] - 1e-12, starts, taus, 1.0)
    assert at_starts == pytest.approx(np.full(5, peak))
    assert before_switch == pytest.approx(np.full(4, peak * (1 - eps)), rel=1e-9)


# branch bank

def test_branch_resistances_hand_case():
    branches = equiripple.branch_resistances([0.4, 0.2, 0.1], 1e-12, 1e-9)
    assert branches == pytest.approx([400.0, 400.0, 100.0])


def test_branches_add_up_to_each_segment():
    _, taus, _ = equiripple.instants(0.25, 0.16, 0.075, 5)
    branches = equiripple.branch_resistances(taus, 300e-15, 10e-9)
    overall = taus * 10e-9 / 300e-15
    for k in range(1, 5):
        assert 1 / np.sum(1 / branches[:k]) == pytest.approx(overall[k - 1])
    assert branches[-1] == pytest.approx(2500.0)
    assert branches[0] == pytest.approx(overall[0])


# number of segments

def test_choose_segments_takes_the_fewest():
    growth = {m: pulse.noise_growth_db(0.25, 1.0, 0.16, 0.075, equiripple.ripple(0.16, 0.075, m), m)
              for m in (3, 4, 5)}
    limit = (growth[3] + growth[4]) / 2
    assert equiripple.choose_segments(0.16, 0.075, limit) == 4
    assert equiripple.choose_segments(0.16, 0.075, limit, candidates=[8, 5, 4, 3]) == 4
    assert equiripple.choose_segments(0.16, 0.075, growth[4]) == 4


def test_choose_segments_reports_no_fit():
    with pytest.raises(ValueError, match="no candidate"):
        equiripple.choose_segments(0.16, 0.075, 0.1)


# input checks

@pytest.mark.parametrize("gamma, tau_over_t, segments", [
    (0.0, 0.075, 5), (1.0, 0.075, 5), (-1e-9, 0.075, 5), (0.16, 0.0, 5), (0.16, 0.075, 1),
    (0.16, 0.075, 5.0), (0.16, 0.075, True), (None, 0.075, 5), ("0.16", 0.075, 5), (0.16, math.nan, 5),
])
def test_ripple_inputs_rejected(gamma, tau_over_t, segments):
    with pytest.raises(ValueError):
        equiripple.ripple(gamma, tau_over_t, segments)


@pytest.mark.parametrize("ripple", [0.0, 1.0, -0.1, None, math.inf])
def test_time_constants_inputs_rejected(ripple):
    with pytest.raises(ValueError):
        equiripple.time_constants(0.075, ripple, 5)
    with pytest.raises(ValueError):
        equiripple.durations(0.075, ripple, 5)


@pytest.mark.parametrize("alpha, gamma", [(-1e-9, 0.16), (0.84, 0.16), (None, 0.16)])
def test_instants_inputs_rejected(alpha, gamma):
    with pytest.raises(ValueError):
        equiripple.instants(alpha, gamma, 0.075, 5)


@pytest.mark.parametrize("time_constants, capacitance, period", [
    ([0.1], 1e-12, 1e-9), ([0.2, 0.2, 0.1], 1e-12, 1e-9), ([0.1, 0.2, 0.05], 1e-12, 1e-9),
    ([0.2, 0.1], 0.0, 1e-9), ([0.2, 0.1], 1e-12, None), ([0.2, math.inf], 1e-12, 1e-9), ("0.2", 1e-12, 1e-9),
])
def test_branch_inputs_rejected(time_constants, capacitance, period):
    with pytest.raises(ValueError):
        equiripple.branch_resistances(time_constants, capacitance, period)


@pytest.mark.parametrize("max_growth_db, candidates", [(0.0, range(3, 9)), (1.0, []), (1.0, [1, 3]), (1.0, None)])
def test_choose_segments_inputs_rejected(max_growth_db, candidates):
    with pytest.raises(ValueError):
        equiripple.choose_segments(0.16, 0.075, max_growth_db, candidates)
