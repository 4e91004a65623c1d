import math

import pytest

from damtap.balance import flip_bracket, next_target, vtune_for_error, vtune_toward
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


def test_next_target_halves_a_narrow_bracket():
    assert next_target(-1.0, -0.2, 0.5) == pytest.approx(-0.6)
    assert next_target(-0.3, 0.25, 0.5) == pytest.approx(-0.025)
    assert next_target(-0.3, 0.2, 0.5) is None


def test_next_target_probes_the_expected_flip_inside_a_wide_bracket():
    assert next_target(-1.41, 0.70, 0.5, -0.35) == pytest.approx(-0.35)
    # the expected flip near a closed side: the probe keeps a step inside it
    assert next_target(-1.5, 1.5, 0.5, 1.4) == pytest.approx(1.1)
    assert next_target(-1.5, 1.5, 0.5, -1.4) == pytest.approx(-1.1)
    assert next_target(0.3, 3.3, 0.5, -0.35) == pytest.approx(0.7)
    assert next_target(-3.3, -0.3, 0.5, 0.0) == pytest.approx(-0.7)


def test_next_target_with_one_side_open():
    # the known side far from the expected flip: just past the flip
    assert next_target(-math.inf, 0.78, 0.5, -0.35) == pytest.approx(-0.55)
    assert next_target(-1.5, math.inf, 0.5, -0.35) == pytest.approx(-0.15)
    # the known side already past it: a step beyond that side
    assert next_target(-math.inf, -0.48, 0.5, -0.35) == pytest.approx(-0.88)
    assert next_target(0.3, math.inf, 0.5, -0.35) == pytest.approx(0.7)


def test_next_target_rejects_a_bad_bracket():
    with pytest.raises(MeasureError):
        next_target(-math.inf, math.inf, 0.5)
    with pytest.raises(MeasureError):
        next_target(0.5, -0.5, 0.5)
    with pytest.raises(MeasureError):
        next_target(-1.0, 1.0, 0.0)
    with pytest.raises(MeasureError):
        next_target(float("nan"), 1.0, 0.5)


def test_vtune_toward_steps_by_the_gain_in_the_falling_direction():
    # 200 ps/V: 1 ps less error is 5 mV more vtune
    assert vtune_toward((0.22, 0.78, False), -0.22, 200.0) == pytest.approx(0.225, abs=1e-12)
    assert vtune_toward((0.22, 0.78, False), 1.78, 200.0) == pytest.approx(0.215, abs=1e-12)
    # half the gain doubles the move
    assert vtune_toward((0.22, 0.78, False), -0.22, 100.0) == pytest.approx(0.23, abs=1e-12)
    with pytest.raises(MeasureError):
        vtune_toward((0.22, 0.78, False), 0.0, 0.0)
    with pytest.raises(MeasureError):
        vtune_toward((0.22, 0.78, False), 0.0, -200.0)
    with pytest.raises(MeasureError):
        vtune_toward((0.22, float("nan"), False), 0.0, 200.0)
