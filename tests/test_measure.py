import numpy as np
import pytest

from damtap.measure import MeasureError, crossings, edges_after


def square(period=500e-12, delay=100e-12, cycles=4, edge=10e-12, vdd=0.7, step=0.5e-12):
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return t, vdd * (rise - fall)


def test_rising_crossings_known_times():
    t, v = square()
    times = crossings(t, v, 0.35, "rise")
    expected = 100e-12 + 5e-12 + np.arange(4) * 500e-12
    assert np.allclose(times, expected[: times.size], atol=0.05e-12)
    assert times.size == 4


def test_falling_crossings_are_half_a_period_later():
    t, v = square()
    rises = crossings(t, v, 0.35, "rise")
    falls = crossings(t, v, 0.35, "fall")
    assert np.allclose(falls[: rises.size - 1] - rises[: rises.size - 1], 250e-12, atol=0.05e-12)


def test_both_edges_interleave():
    t, v = square()
    both = crossings(t, v, 0.35, "both")
    assert both.size == crossings(t, v, 0.35, "rise").size + crossings(t, v, 0.35, "fall").size
    assert np.all(np.diff(both) > 0)


@pytest.mark.parametrize(
    "t, v",
    [
        (np.array([0.0, 1.0]), np.array([0.0])),
        (np.array([0.0]), np.array([0.0])),
        (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
        (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    ],
)
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35)


def test_unknown_edge_fails():
    t, v = square()
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35, "up")


def test_edges_after_picks_first_later_edge():
    assert edges_after([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(MeasureError):
        edges_after([1.0, 2.0], 5.0)
