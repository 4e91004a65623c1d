import numpy as np
import pytest

from damtap import refresh, spice
from damtap.measure import MeasureError
from damtap.pump import HALF, LOGIC_RAMP, PERIOD, TAU, refx

PS = 1e-12
VDD = 0.7


def reservoir(shares, vtune=0.3, rail=VDD, stop=3000 * PS, step=0.5 * PS, ripple=0.02):
    """Reservoir at vtune with a precharge of each given share of the swing at each time.

    Each precharge rises over 10 ps, holds 50 ps and is shared back over
    10 ps; a small ripple stands for the share edges at rest.
    """
    t = np.arange(0, stop, step)
    rest = np.full_like(t, vtune)
    level = np.zeros_like(t)
    for start, share in shares:
        rise = np.clip((t - start) / (10 * PS), 0, 1)
        fall = np.clip((t - start - 60 * PS) / (10 * PS), 0, 1)
        level += share * (rise - fall)
    level += ripple * np.sin(2 * np.pi * t / (250 * PS))
    return t, rest + level * (rail - rest), rest


def count(shares, **kwargs):
    t, v, rest = reservoir(shares, **kwargs)
    peaks, rest_peak = refresh.precharge_events(t, v, rest, kwargs.get("rail", VDD), 100 * PS, 2900 * PS)
    return refresh.count_precharges(peaks), peaks, rest_peak


def test_one_full_precharge():
    counts, peaks, rest_peak = count([(500 * PS, 1.0)])
    assert counts == (1, 0)
    assert peaks == pytest.approx([1.0], abs=0.03)
    assert rest_peak == pytest.approx(0.02, abs=0.005)


def test_two_full_precharges():
    counts, peaks, _ = count([(500 * PS, 1.0), (2000 * PS, 1.0)])
    assert counts == (2, 0)
    assert len(peaks) == 2


def test_partial_precharge_reads_its_share():
    counts, peaks, _ = count([(500 * PS, 1.0), (2000 * PS, 0.5)])
    assert counts == (1, 1)
    assert peaks[1] == pytest.approx(0.5, abs=0.03)
    # under the partial threshold a move is no precharge
    counts, peaks, _ = count([(500 * PS, 1.0), (2000 * PS, 0.15)])
    assert counts == (1, 0)


def test_half_precharge_is_not_full():
    counts, _, _ = count([(500 * PS, 0.45)])
    assert counts == (0, 1)
    counts, _, _ = count([(500 * PS, 0.95)])
    assert counts == (1, 0)


def test_down_reservoir_counts_toward_vss():
    counts, peaks, _ = count([(500 * PS, 1.0), (2000 * PS, 0.5)], rail=0.0)
    assert counts == (1, 1)
    assert peaks == pytest.approx([1.0, 0.5], abs=0.03)
    # an up move of the down reservoir is no discharge
    t, v, rest = reservoir([(500 * PS, 1.0)], rail=VDD)
    peaks, _ = refresh.precharge_events(t, v, rest, 0.0, 100 * PS, 2900 * PS)
    assert peaks == []


def test_follows_a_moving_vtune():
    t, v, rest = reservoir([(500 * PS, 1.0)])
    moving = rest + np.where(t > 1000 * PS, 0.002, 0.0)
    shifted = v + np.where(t > 1000 * PS, 0.002, 0.0)
    peaks, _ = refresh.precharge_events(t, shifted, moving, VDD, 100 * PS, 2900 * PS)
    assert refresh.count_precharges(peaks) == (1, 0)


def test_missing_or_garbled_reservoir_fails():
    t, v, rest = reservoir([(500 * PS, 1.0)])
    with pytest.raises(MeasureError):
        refresh.precharge_events(t, v[:-5], rest, VDD, 100 * PS, 2900 * PS)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        refresh.precharge_events(t, broken, rest, VDD, 100 * PS, 2900 * PS)
    with pytest.raises(MeasureError):
        refresh.precharge_events(t[:1], v[:1], rest[:1], VDD, 100 * PS, 2900 * PS)
    # a record that stops before the span ends
    with pytest.raises(MeasureError):
        refresh.precharge_events(t, v, rest, VDD, 100 * PS, 4000 * PS)
    # a span that starts inside a precharge
    with pytest.raises(MeasureError):
        refresh.precharge_events(t, v, rest, VDD, 530 * PS, 2900 * PS)
    # rest at the rail
    with pytest.raises(MeasureError):
        refresh.precharge_events(t, v, np.full_like(t, VDD), VDD, 100 * PS, 2900 * PS)
    with pytest.raises(MeasureError):
        refresh.count_precharges(["one"])
    with pytest.raises(MeasureError):
        refresh.count_precharges([1.0, np.nan])
    with pytest.raises(MeasureError):
        refresh.count_precharges([0.1])


def test_worse_picks_the_same_in_both_orders():
    pairs = [((1, 0), (1, 1)), ((1, 0), (0, 0)), ((2, 0), (1, 1)), ((0, 0), (1, 1))]
    expected = [(1, 1), (0, 0), (1, 1), (1, 1)]
    for (first, second), worst in zip(pairs, expected):
        assert refresh.worse(first, second) == worst
        assert refresh.worse(second, first) == worst
    assert refresh.worse((1, 0), (1, 0)) == (1, 0)


def test_figures_of_a_sweep_in_both_orders():
    grants = {0: (1, 0), 100: (1, 0), 200: (1, 0), 250: (1, 0), 300: (1, 1), 350: (2, 0), 400: (1, 0),
              500: (1, 0)}
    for order in (sorted(grants), sorted(grants, reverse=True)):
        figures = refresh.refresh_figures({delay: grants[delay] for delay in order}, 250)
        assert figures == {"single_max_delay": 250.0, "double_count": 2, "missed_count": 0, "delay_ok": 1}

    early = {**grants, 200: (1, 1)}
    for order in (sorted(early), sorted(early, reverse=True)):
        figures = refresh.refresh_figures({delay: early[delay] for delay in order}, 250)
        assert figures["single_max_delay"] == 100.0
        assert figures["delay_ok"] == 0
        assert figures["double_count"] == 3

    missed = {**grants, 0: (0, 0)}
    figures = refresh.refresh_figures(missed, 250)
    assert figures["single_max_delay"] == -1.0
    assert figures["missed_count"] == 1
    assert figures["delay_ok"] == 0


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        refresh.refresh_figures({}, 250)
    with pytest.raises(MeasureError):
        refresh.refresh_figures({300: (1, 0), 400: (1, 0)}, 250)
    with pytest.raises(MeasureError):
        refresh.refresh_figures({0: (1,), 250: (1, 0)}, 250)
    with pytest.raises(MeasureError):
        refresh.refresh_figures({0: (-1, 0), 250: (1, 0)}, 250)
    with pytest.raises(MeasureError):
        refresh.refresh_figures({float("nan"): (1, 0), 250: (1, 0)}, 250)


def square(t, rises, width, ramp=6 * PS):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - rise - width) / ramp + 0.5, 0, 1)
    return VDD * v


def test_clock_timing_reads_known_offsets():
    t = np.arange(0, 3200 * PS, 0.5 * PS)
    cycles = range(6)
    ahead = square(t, [refx(c) - TAU for c in cycles], HALF)
    clk_logic = square(t, [refx(1) + 20 * PS], 2 * PERIOD)
    slot = square(t, [refx(1) + 30 * PS], PERIOD - 7 * PS)
    timing = refresh.clock_timing(t, ahead, clk_logic, slot, VDD, 0.0)
    assert timing["clk_logic"] == pytest.approx(20 * PS, abs=0.1 * PS)
    assert timing["slot_rise"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert timing["slot_fall"] == pytest.approx(23 * PS, abs=0.1 * PS)

    with pytest.raises(MeasureError):
        refresh.clock_timing(t, ahead, clk_logic, np.zeros_like(t), VDD, 0.0)
    with pytest.raises(MeasureError):
        refresh.clock_timing(t, ahead, clk_logic, slot, VDD, refx(2))


def test_grant_modes_place_request_and_slots():
    timing = {"clk_logic": 20 * PS, "slot_rise": 30 * PS, "slot_fall": 23 * PS}
    modes = refresh.grant_modes([0.0, 300 * PS], timing, "up")
    initial, edges = modes["refresh_up"]
    assert not initial
    first = refx(refresh.grant_start(0)) + 20 * PS
    second = refx(refresh.grant_start(1)) + 320 * PS
    assert edges == [(first, True), (first + 4 * PERIOD, False), (second, True), (second + 4 * PERIOD, False)]
    assert modes["early_a"] == (False, []) and "refresh_dn" not in modes

    _, slot = modes["slot"]
    rises = [when for when, high in slot if high]
    falls = [when for when, high in slot if not high]
    start = refresh.grant_start(0)
    assert rises[0] == pytest.approx(refx(start) + 30 * PS)
    assert falls[0] == pytest.approx(refx(start + 1) + 23 * PS)
    # the second slot of a grant runs into the first of the next
    assert rises[1] == pytest.approx(refx(start + 4) + 30 * PS)
    assert falls[1] == pytest.approx(refx(start + 6) + 23 * PS)
    assert len(rises) == len(falls) == 3
    assert all(later - earlier > 2 * LOGIC_RAMP for earlier, later in zip(falls, rises[1:]))

    down = refresh.grant_modes([0.0], timing, "dn")
    assert down["early_a"] == (True, []) and "refresh_dn" in down
    with pytest.raises(MeasureError):
        refresh.grant_modes([0.0], timing, "sideways")


def test_max_step_needs_one_tran_line():
    deck = "* title\n.tran 0.5p 1.0000e-09 uic\n.end"
    assert ".tran 0.5p 1.0000e-09 0 1.000e-12 uic" in refresh.with_max_step(deck, 1e-9)
    with pytest.raises(spice.SpiceError):
        refresh.with_max_step("* title\n.end", 1e-9)
