import math

import pytest

from damtap.balance import flip_bracket, next_targets, vtune_for_error
from damtap.measure import MeasureError


def line_probe(vtune, fast=True):
    # error falls by 200 ps/V and crosses zero at 0.5 V
    return vtune, 100.0 - 200.0 * vtune, fast


def test_flip_bracket_between_largest_fast_and_smallest_slow():
    probes = [(0.30, -3.0, True), (0.29, -1.2, True), (0.28, 0.4, False), (0.27, 2.0, False)]
    assert flip_bracket(probes) == (-1.2, 0.4)
    assert flip_bracket(probes[::-1]) == (-1.2, 0.4)


def test_flip_bracket_open_on_the_side_not_seen():
    assert flip_bracket([(0.3, -3.0, True), (0.29, -1.0, True)]) == (-1.0, math.inf)
    assert flip_bracket([(0.3, 1.0, False), (0.29, 3.0, False)]) == (-math.inf, 1.0)


def test_flip_bracket_rejects_decisions_against_their_order_and_bad_input():
    with pytest.raises(MeasureError):
        flip_bracket([(0.3, 1.0, True), (0.29, 0.5, False)])
    with pytest.raises(MeasureError):
        flip_bracket([])
    with pytest.raises(MeasureError):
        flip_bracket([(0.3, float("nan"), True), (0.29, 0.5, False)])


def test_vtune_for_error_between_and_beyond_the_probes():
    probes = [line_probe(0.30), line_probe(0.35, False)]
    assert vtune_for_error(probes, 35.0) == pytest.approx(0.325, abs=1e-12)
    assert vtune_for_error(probes, 50.0) == pytest.approx(0.25, abs=1e-12)
    assert vtune_for_error(probes, 0.0) == pytest.approx(0.5, abs=1e-12)
    assert vtune_for_error(probes[::-1], 0.0) == pytest.approx(0.5, abs=1e-12)


def test_vtune_for_error_uses_the_nearest_probes_on_a_bent_curve():
    # 100 ps/V below 0.4 V and 300 ps/V above it
    probes = [(0.3, 10.0, False), (0.4, 0.0, True), (0.5, -30.0, True)]
    assert vtune_for_error(probes, 5.0) == pytest.approx(0.35, abs=1e-12)
    assert vtune_for_error(probes, -15.0) == pytest.approx(0.45, abs=1e-12)
    assert vtune_for_error(probes, 20.0) == pytest.approx(0.2, abs=1e-12)
    assert vtune_for_error(probes, -60.0) == pytest.approx(0.6, abs=1e-12)


def test_vtune_for_error_needs_two_probes_and_a_falling_error():
    with pytest.raises(MeasureError):
        vtune_for_error([line_probe(0.3)], 0.0)
    with pytest.raises(MeasureError):
        vtune_for_error([(0.3, 1.0, False), (0.4, 2.0, False)], 0.0)


def test_next_targets_halves_a_narrow_bracket():
    assert next_targets(-1.0, -0.2, 0.5) == (pytest.approx(-0.6),)
    assert next_targets(-0.3, 0.25, 0.5) == (pytest.approx(-0.025),)
    assert next_targets(-0.3, 0.2, 0.5) is None


def test_next_targets_pairs_around_the_expected_flip_inside_a_wide_bracket():
    assert next_targets(-1.41, 0.70, 0.5, -0.25) == (pytest.approx(-0.45), pytest.approx(-0.05))
    # the expected flip near a closed side: the pair keeps 0.4 ps inside it
    assert next_targets(-1.5, 1.5, 0.5, 1.4) == (pytest.approx(0.7), pytest.approx(1.1))
    assert next_targets(-1.5, 1.5, 0.5, -1.4) == (pytest.approx(-1.1), pytest.approx(-0.7))


def test_next_targets_cuts_a_bracket_away_from_the_expected_flip_in_thirds():
    assert next_targets(0.3, 3.3, 0.5, -0.25) == (pytest.approx(1.3), pytest.approx(2.3))
    assert next_targets(-3.3, -0.3, 0.5, 0.0) == (pytest.approx(-2.3), pytest.approx(-1.3))


def test_next_targets_with_one_side_open():
    # far from the expected flip: a pair around it
    assert next_targets(-10.0, math.inf, 0.5) == (pytest.approx(-0.2), pytest.approx(0.2))
    assert next_targets(-math.inf, 10.0, 0.5) == (pytest.approx(-0.2), pytest.approx(0.2))
    # the known side already past it: a pair just beyond that side
    assert next_targets(0.3, math.inf, 0.5) == (pytest.approx(0.7), pytest.approx(1.1))
    assert next_targets(-math.inf, -0.3, 0.5) == (pytest.approx(-1.1), pytest.approx(-0.7))


def test_next_targets_rejects_a_bad_bracket():
    with pytest.raises(MeasureError):
        next_targets(-math.inf, math.inf, 0.5)
    with pytest.raises(MeasureError):
        next_targets(0.5, -0.5, 0.5)
    with pytest.raises(MeasureError):
        next_targets(-1.0, 1.0, 0.0)
