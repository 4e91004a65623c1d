import numpy as np
import pytest

from damtap.loop import event_steps, share_steps, spacing_error_max
from damtap.measure import MeasureError

PERIOD = 500e-12
VDD = 0.7
TAU = PERIOD / 32


def test_spacing_error_max_picks_worst_of_either_sign():
    gaps = np.full(32, TAU)
    gaps[3] += 0.4e-12
    gaps[31] -= 1.1e-12
    assert spacing_error_max(gaps, PERIOD) == pytest.approx(1.1e-12, abs=1e-16)
    gaps = np.full(32, TAU)
    gaps[3] -= 1.1e-12
    gaps[31] += 0.4e-12
    assert spacing_error_max(gaps, PERIOD) == pytest.approx(1.1e-12, abs=1e-16)


def test_spacing_error_max_against_the_period_given():
    gaps = np.full(32, TAU)
    assert spacing_error_max(gaps, PERIOD) == pytest.approx(0.0, abs=1e-18)
    # the same spacings read against a period twice as long are all half a tau short
    assert spacing_error_max(gaps, 2 * PERIOD) == pytest.approx(TAU, rel=1e-9)


def test_spacing_error_max_rejects_short_or_garbled():
    with pytest.raises(MeasureError):
        spacing_error_max(np.full(31, TAU), PERIOD)
    gaps = np.full(32, TAU)
    gaps[7] = np.nan
    with pytest.raises(MeasureError):
        spacing_error_max(gaps, PERIOD)
    with pytest.raises(MeasureError):
        spacing_error_max([], PERIOD)


def pulses(t, starts, width=60e-12, edge=4e-12):
    v = np.zeros_like(t)
    for start in starts:
        v += VDD * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def staircase(t, changes):
    v = np.full_like(t, 0.35)
    for when, size in changes:
        # the share moves vtune while its pulse is open
        v += size * np.clip((t - when) / 20e-12, 0, 1)
    return v


def test_event_steps_known_answer():
    t = np.arange(0, 3e-9, 0.25e-12)
    up_starts = [200e-12, 1200e-12, 2200e-12]
    down_starts = [700e-12, 1700e-12]
    changes = [(start + 10e-12, 1.2e-3) for start in up_starts] + [(start + 10e-12, -0.6e-3) for start in down_starts]
    vtune = staircase(t, changes)
    steps = event_steps(t, vtune, pulses(t, up_starts), pulses(t, down_starts), VDD)
    assert steps["up"] == pytest.approx(1.2e-3, rel=1e-3)
    assert steps["down"] == pytest.approx(0.6e-3, rel=1e-3)
    # the last up share has no share after it, so it is left out
    assert steps["count_up"] == 2 and steps["count_down"] == 2
    assert 0.35 < steps["vtune"] < 0.35 + 2 * 1.2e-3
    # swapped share signals swap the answers
    swapped = event_steps(t, vtune, pulses(t, down_starts), pulses(t, up_starts), VDD)
    assert swapped["up"] == pytest.approx(0.6e-3, rel=1e-3)
    assert swapped["down"] == pytest.approx(1.2e-3, rel=1e-3)


def test_event_steps_wait_for_vtune_to_settle():
    # each share moves vtune by +1 mV net, but 0.8 mV of it arrives 30 ps after the pulse closes
    t = np.arange(0, 2e-9, 0.25e-12)
    up_starts = [200e-12, 700e-12, 1200e-12]
    down_starts = [450e-12, 950e-12, 1450e-12]
    changes = []
    for start in up_starts:
        changes += [(start + 10e-12, 0.2e-3), (start + 90e-12, 0.8e-3)]
    for start in down_starts:
        changes += [(start + 10e-12, -1.3e-3), (start + 90e-12, 0.8e-3)]
    vtune = staircase(t, changes)
    steps = event_steps(t, vtune, pulses(t, up_starts), pulses(t, down_starts), VDD)
    assert steps["up"] == pytest.approx(1.0e-3, rel=1e-3)
    assert steps["down"] == pytest.approx(0.5e-3, rel=1e-3)


def test_share_steps_skip_early_and_unfinished_pulses():
    t = np.arange(0, 1e-9, 0.25e-12)
    starts = [100e-12, 500e-12, 900e-12]
    vtune = staircase(t, [(110e-12, 2e-3), (510e-12, 1e-3), (910e-12, 3e-3)])
    steps, levels = share_steps(t, vtune, pulses(t, starts), VDD, first=300e-12)
    assert steps.tolist() == pytest.approx([1e-3], rel=1e-3)
    assert levels.tolist() == pytest.approx([0.352], rel=1e-6)


def test_event_steps_need_both_kinds():
    t = np.arange(0, 1e-9, 0.25e-12)
    vtune = staircase(t, [(110e-12, 1e-3)])
    with pytest.raises(MeasureError):
        event_steps(t, vtune, pulses(t, [100e-12]), np.zeros_like(t), VDD)
    with pytest.raises(MeasureError):
        event_steps(t, vtune[:-1], pulses(t, [100e-12]), pulses(t, [400e-12]), VDD)


from damtap.loop import chain_delays, element_errors


def test_chain_delays_known_answer_and_missing_edge():
    t = np.arange(0, 3 * PERIOD, 0.25e-12)
    offsets = [100e-12, 115e-12, 128e-12, 144e-12]
    waves = [pulses(t, [offset, offset + PERIOD, offset + 2 * PERIOD], width=PERIOD / 2) for offset in offsets]
    delays = chain_delays(t, waves[0], waves[1:], VDD, PERIOD)
    assert delays * 1e12 == pytest.approx([15.0, 13.0, 16.0], abs=0.01)
    with pytest.raises(MeasureError):
        chain_delays(t, waves[0], [waves[1], np.zeros_like(t)], VDD, PERIOD)


def test_element_errors_worst_side_in_both_orders():
    tau_p = np.full(16, 15.0)
    tau_n = np.full(16, 15.0)
    tau_p[0], tau_n[0] = 15.2, 14.7
    errors, rest = element_errors(tau_p, tau_n, 5)
    assert rest == pytest.approx(15.0)
    assert errors[0] == pytest.approx(-0.3)
    errors, _ = element_errors(tau_n, tau_p, 5)
    assert errors[0] == pytest.approx(-0.3)
    tau_p[1] = 15.4
    errors, _ = element_errors(tau_p, tau_n, 5)
    assert errors[1] == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        element_errors(tau_p, tau_n[:15], 5)
    with pytest.raises(MeasureError):
        element_errors(tau_p, tau_n, 16)
    tau_n[3] = np.nan
    with pytest.raises(MeasureError):
        element_errors(tau_p, tau_n, 5)
