import numpy as np
import pytest

from damtap.loop import common_step, common_step_lines, share_events, step_at_vtune
from damtap.measure import MeasureError

VDD = 0.7
UP_RATIO = 1.3e-3
DOWN_RATIO = 2.4e-3


def events_at(up_levels, down_levels):
    up_levels = np.asarray(up_levels, dtype=float)
    down_levels = np.asarray(down_levels, dtype=float)
    return {
        "up": UP_RATIO * (VDD - up_levels),
        "up_levels": up_levels,
        "down": -DOWN_RATIO * down_levels,
        "down_levels": down_levels,
    }


def test_step_at_vtune_known_answer():
    # up events on the way in at low vtune, down events near lock
    events = events_at(np.linspace(0.15, 0.22, 30), [0.221, 0.222, 0.220])
    figures = step_at_vtune(events, VDD, 0.21)
    assert figures["up"] == pytest.approx(UP_RATIO * 0.49, rel=1e-9)
    assert figures["down"] == pytest.approx(DOWN_RATIO * 0.21, rel=1e-9)
    assert figures["up_ratio"] == pytest.approx(UP_RATIO, rel=1e-9)
    assert figures["count_up"] == 30 and figures["count_down"] == 3
    assert figures["up_levels"] == pytest.approx((0.15, 0.22))
    # the raw mean of the up steps belongs to lower vtune and reads larger
    assert np.mean(events["up"]) > 1.05 * figures["up"]


def test_step_at_vtune_same_answer_from_events_at_other_levels():
    low = step_at_vtune(events_at([0.15, 0.16], [0.18]), VDD, 0.21)
    high = step_at_vtune(events_at([0.25, 0.26], [0.24]), VDD, 0.21)
    for kind in ("up", "down"):
        assert low[kind] == pytest.approx(high[kind], rel=1e-9)


def test_step_at_vtune_rejects_swapped_or_missing_kinds():
    events = events_at([0.2, 0.21], [0.22])
    swapped = {"up": events["down"], "up_levels": events["down_levels"],
               "down": events["up"], "down_levels": events["up_levels"]}
    with pytest.raises(MeasureError, match="against its sign"):
        step_at_vtune(swapped, VDD, 0.21)
    with pytest.raises(MeasureError, match="no whole down"):
        step_at_vtune(dict(events, down=np.zeros(0), down_levels=np.zeros(0)), VDD, 0.21)
    with pytest.raises(MeasureError, match="no whole up"):
        step_at_vtune(dict(events, up=[], up_levels=[]), VDD, 0.21)


def test_step_at_vtune_rejects_garbled_records():
    events = events_at([0.2, 0.21], [0.22])
    with pytest.raises(MeasureError):
        step_at_vtune(dict(events, up_levels=[0.2]), VDD, 0.21)
    with pytest.raises(MeasureError):
        step_at_vtune(dict(events, down=[np.nan]), VDD, 0.21)
    with pytest.raises(MeasureError):
        step_at_vtune(dict(events, up_levels=[0.2, 0.8]), VDD, 0.21)
    with pytest.raises(MeasureError):
        step_at_vtune({"up": events["up"]}, VDD, 0.21)
    with pytest.raises(MeasureError):
        step_at_vtune(dict(events, up="garbled"), VDD, 0.21)
    with pytest.raises(MeasureError):
        step_at_vtune(events, VDD, 0.75)


def test_common_step_in_ps_through_the_band_gain():
    grid = np.linspace(0.07, 0.63, 5)
    # 0.2 ps/mV everywhere
    d16 = 300 - 200 * grid
    figures = common_step(events_at([0.19, 0.2], [0.22]), VDD, 0.21, grid, d16)
    assert figures["gain_ps_per_mv"] == pytest.approx(0.2, rel=1e-6)
    assert figures["up_ps"] == pytest.approx(UP_RATIO * 0.49 * 1e3 * 0.2, rel=1e-6)
    assert figures["down_ps"] == pytest.approx(DOWN_RATIO * 0.21 * 1e3 * 0.2, rel=1e-6)
    # a steeper curve gives a proportionally larger step in ps
    steeper = common_step(events_at([0.19, 0.2], [0.22]), VDD, 0.21, grid, 300 - 400 * grid)
    assert steeper["up_ps"] == pytest.approx(2 * figures["up_ps"], rel=1e-6)
    lines = common_step_lines(figures)
    assert "common_step_up_mv = 0.6370" in lines
    assert "common_step_dn_mv = 0.5040" in lines
    with pytest.raises(MeasureError):
        common_step(events_at([0.19, 0.2], [0.22]), VDD, 0.21, grid, 300 - 0 * grid)
    with pytest.raises(MeasureError):
        common_step(events_at([0.19, 0.2], [0.22]), VDD, 0.21, grid[:4], d16)


def pulses(t, starts, width=60e-12, edge=4e-12):
    v = np.zeros_like(t)
    for start in starts:
        v += VDD * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def test_share_events_keep_to_their_window_and_levels():
    t = np.arange(0, 3e-9, 0.25e-12)
    up_starts = [200e-12, 700e-12, 1200e-12]
    down_starts = [1700e-12, 2200e-12, 2700e-12]
    vtune = np.full_like(t, 0.2)
    for start, size in [(s, 1e-3) for s in up_starts] + [(s, -0.5e-3) for s in down_starts]:
        vtune += size * np.clip((t - start - 10e-12) / 20e-12, 0, 1)
    events = share_events(t, vtune, pulses(t, up_starts), pulses(t, down_starts), VDD, first=500e-12, last=2500e-12)
    assert events["up"].tolist() == pytest.approx([1e-3, 1e-3], rel=1e-3)
    assert events["up_levels"].tolist() == pytest.approx([0.201, 0.202], rel=1e-6)
    assert events["down"].tolist() == pytest.approx([-0.5e-3, -0.5e-3], rel=1e-3)
    assert events["down_levels"].tolist() == pytest.approx([0.203, 0.2025], rel=1e-6)
