import pathlib

import numpy as np
import pytest

from damtap import mismatch, monitor
from damtap.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 500e-12
VDD = 0.7


def record(errors, threshold, sign, offset=2.5):
    """Reference edges one period apart, a window that misses at sign * e >= threshold, collections every 4 edges."""
    errors = np.asarray(errors, dtype=float)
    times = np.arange(errors.size) * PERIOD
    collect = (np.arange(errors.size // 4 + 1) * 4 + offset) * PERIOD
    hits = []
    for index, at in enumerate(collect):
        before = collect[index - 1] if index else -np.inf
        inside = (times > before) & (times < at)
        hits.append(int(np.any(sign * errors[inside] >= threshold)))
    return times, errors, collect, np.array(hits)


def ramp(start, end, cycles):
    return np.linspace(start, end, cycles)


# trip of one ramp

def test_trip_slow_side_known_answer():
    times, errors, collect, hits = record(ramp(13.0, 20.0, 29), 16.7, 1)
    result = monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 1)
    assert result["low"] < 16.7 <= result["high"]
    assert result["high"] - result["low"] == pytest.approx(1.0, abs=0.01)
    assert result["trip"] == pytest.approx(16.7, abs=0.5)
    assert result["bound"] == pytest.approx(0.5, abs=0.01)


def test_trip_fast_side_known_answer():
    times, errors, collect, hits = record(ramp(-11.7, -18.7, 29), 14.7, -1)
    result = monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, -1)
    assert result["low"] < 14.7 <= result["high"]
    assert result["trip"] == pytest.approx(-14.7, abs=0.5)


def test_trip_with_swapped_sign_fails():
    times, errors, collect, hits = record(ramp(-11.7, -18.7, 29), 14.7, -1)
    with pytest.raises(MeasureError):
        monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 1)


def test_trip_on_an_inward_ramp_fails():
    times, errors, collect, hits = record(ramp(20.0, 13.0, 29), 16.7, 1)
    with pytest.raises(MeasureError):
        monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 1)


def test_trip_not_reached_or_passed_at_once():
    times, errors, collect, hits = record(ramp(13.0, 16.0, 29), 16.7, 1)
    with pytest.raises(monitor.NotBracketed) as late:
        monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 1)
    assert late.value.side == "late"
    times, errors, collect, hits = record(ramp(17.0, 20.0, 29), 16.7, 1)
    with pytest.raises(monitor.NotBracketed) as early:
        monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 1)
    assert early.value.side == "early"


def test_trip_fails_when_lol_hit_falls_back():
    times, errors, collect, hits = record(ramp(13.0, 20.0, 29), 16.7, 1)
    hits[-2] = 0
    with pytest.raises(MeasureError):
        monitor.trip(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 1)


def test_trip_fails_on_garbled_or_missing_record():
    times, errors, collect, hits = record(ramp(13.0, 20.0, 29), 16.7, 1)
    with pytest.raises(MeasureError):
        monitor.trip(times, errors[:-1], collect, hits, 0.0, times[-1] + PERIOD, 1)
    with pytest.raises(MeasureError):
        monitor.trip([], [], collect, hits, 0.0, times[-1] + PERIOD, 1)
    bad = hits.copy()
    bad[3] = 2
    with pytest.raises(MeasureError):
        monitor.trip(times, errors, collect, bad, 0.0, times[-1] + PERIOD, 1)
    with pytest.raises(MeasureError):
        monitor.trip(times, np.where(times > 5e-9, np.nan, errors), collect, hits, 0.0, times[-1] + PERIOD, 1)
    # an edge lost from a collection window
    with pytest.raises(MeasureError):
        monitor.trip(np.delete(times, 9), np.delete(errors, 9), collect, hits, 0.0, times[-1] + PERIOD, 1)


# quiet holds

def test_quiet_hold():
    times, errors, collect, hits = record(np.full(72, 5.0), 16.7, 1)
    result = monitor.quiet(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 5.0, 64, 1.0)
    assert result["ok"] == 1
    assert result["cycles"] >= 64
    hits[5] = 1
    assert monitor.quiet(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 5.0, 64, 1.0)["ok"] == 0


def test_quiet_hold_too_short_or_off_target_fails():
    times, errors, collect, hits = record(np.full(40, 5.0), 16.7, 1)
    with pytest.raises(MeasureError):
        monitor.quiet(times, errors, collect, hits, 0.0, times[-1] + PERIOD, 5.0, 64, 1.0)
    times, errors, collect, hits = record(np.full(72, 5.0), 16.7, 1)
    with pytest.raises(MeasureError):
        monitor.quiet(times, errors, collect, hits, 0.0, times[-1] + PERIOD, -5.0, 64, 1.0)


# floor and ceiling

def test_floor_and_ceiling_in_both_orders():
    trips = [{"low": 16.2, "high": 17.1}, {"low": 13.9, "high": 14.8}, {"low": 18.0, "high": 19.2}]
    assert monitor.floor_ceiling(trips) == (13.9, 19.2)
    assert monitor.floor_ceiling(trips[::-1]) == (13.9, 19.2)


def test_floor_and_ceiling_fail_on_garbled_input():
    with pytest.raises(MeasureError):
        monitor.floor_ceiling([])
    with pytest.raises(MeasureError):
        monitor.floor_ceiling([{"low": 16.2}])
    with pytest.raises(MeasureError):
        monitor.floor_ceiling([{"low": 17.0, "high": 16.0}])
    with pytest.raises(MeasureError):
        monitor.floor_ceiling([{"low": float("nan"), "high": 16.0}])


# waves

def square(t, rises, width):
    v = np.zeros_like(t)
    for rise in rises:
        v = np.where((t >= rise) & (t < rise + width), VDD, v)
    return v


def test_edge_errors_known_answer_and_swapped_edge():
    t = np.arange(0, 4e-9, 0.1e-12)
    ref_rises = np.arange(1, 8) * PERIOD + 20e-12
    ref = square(t, ref_rises, PERIOD / 2)
    n16 = square(t, ref_rises[1:] + 3e-12, PERIOD / 2)
    times, errors = monitor.edge_errors(t, ref, n16, VDD)
    assert np.allclose(errors, 3.0, atol=0.1)
    assert np.allclose(times, ref_rises[1:], atol=0.2e-12)
    _, swapped = monitor.edge_errors(t, n16, ref, VDD)
    assert np.allclose(swapped, -3.0, atol=0.1)


def test_collections_read_lol_hit_after_each_clk_logic_edge():
    t = np.arange(0, 12e-9, 1e-12)
    clk_rises = np.array([1.25, 3.25, 5.25, 7.25, 9.25]) * 1e-9
    clk = square(t, clk_rises, 1e-9)
    lol = square(t, [clk_rises[2] + 20e-12], 4e-9)
    edges, hits = monitor.collections(t, clk, lol, VDD, PERIOD)
    assert np.allclose(edges, clk_rises, atol=2e-12)
    assert list(hits) == [0, 0, 1, 1, 0]


def test_collections_fail_on_a_wrong_divider_or_undecided_level():
    t = np.arange(0, 12e-9, 1e-12)
    clk = square(t, np.array([1.25, 3.25, 4.25, 7.25]) * 1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        monitor.collections(t, clk, np.zeros_like(t), VDD, PERIOD)
    clk = square(t, np.array([1.25, 3.25, 5.25, 7.25]) * 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        monitor.collections(t, clk, np.full_like(t, VDD / 2), VDD, PERIOD)


# set-up

def test_expected_trips():
    assert monitor.expected_trip_ps(500e-12, 1) == pytest.approx(16.667, abs=0.01)
    assert monitor.expected_trip_ps(500e-12, -1) == pytest.approx(-14.706, abs=0.01)
    assert monitor.expected_trip_ps(1 / 1.8e9, 1) == pytest.approx(18.52, abs=0.01)
    assert monitor.expected_trip_ps(1 / 2.1e9, -1) == pytest.approx(-14.0, abs=0.01)
    with pytest.raises(MeasureError):
        monitor.expected_trip_ps(500e-12, 0)


def test_vtune_for_error():
    vtune = [0.1, 0.2, 0.3, 0.4]
    error = [30.0, 10.0, 0.0, -6.0]
    assert monitor.vtune_for_error(vtune, error, 20.0) == pytest.approx(0.15)
    assert monitor.vtune_for_error(vtune[::-1], error[::-1], -3.0) == pytest.approx(0.35)
    with pytest.raises(MeasureError):
        monitor.vtune_for_error(vtune, error, 40.0)
    with pytest.raises(MeasureError):
        monitor.vtune_for_error(vtune, [30.0, 10.0, 12.0, -6.0], 0.0)


def test_schedule_windows():
    points, windows, stop = monitor.schedule(PERIOD, [("hold", 0.2, 0.2, 10), ("ramp", 0.25, 0.3, 20)])
    begin = monitor.POWER_UP + monitor.DELAY
    assert stop == pytest.approx(begin + 30 * PERIOD)
    assert windows["hold"] == pytest.approx((begin + monitor.FIRST_VALID * PERIOD, begin + 10 * PERIOD))
    assert windows["ramp"][0] == pytest.approx(begin + (10 + monitor.SETTLE_CYCLES) * PERIOD)
    assert points[0] == (0.0, 0.2)
    assert points[-1] == pytest.approx((stop, 0.3))
    with pytest.raises(MeasureError):
        monitor.schedule(PERIOD, [("hold", 0.2, 0.2, 10), ("hold", 0.2, 0.2, 10)])
    with pytest.raises(MeasureError):
        monitor.schedule(PERIOD, [])


def test_corrected_map():
    vtune = [0.1, 0.2, 0.3, 0.4]
    error = [30.0, 10.0, 0.0, -6.0]
    moved = monitor.corrected_map(vtune, error, [0.3, 0.2], [1.0, 3.0])
    assert np.allclose(moved, [33.0, 13.0, 1.0, -5.0])
    with pytest.raises(MeasureError):
        monitor.corrected_map(vtune, error, [0.2], [])
    with pytest.raises(MeasureError):
        monitor.corrected_map(vtune, error, [0.2, 0.3], [0.0, 25.0])


def test_trip_in_the_first_whole_collection_uses_the_one_before():
    # settling edges at the start, then the ramp; the first whole collection after start already trips
    errors = np.concatenate([[5.0, 5.0, 12.0], ramp(12.0, 20.0, 30)])
    times, errors, collect, hits = record(errors, 13.0, 1)
    start = 2.2 * PERIOD
    result = monitor.trip(times, errors, collect, hits, start, times[-1] + PERIOD, 1)
    assert result["low"] < 13.0 <= result["high"]
    assert result["low"] >= 12.0


def test_trip_below_an_unsettled_edge_is_not_bracketed():
    times, errors, collect, hits = record(ramp(13.0, 20.0, 29), 13.1, 1)
    with pytest.raises(monitor.NotBracketed):
        monitor.trip(times, errors, collect, hits, 2.4 * PERIOD, times[-1] + PERIOD, 1)


def test_traversal_vtune_reads_halfway_through_the_line():
    t = np.linspace(0, 10e-9, 1001)
    vtune = 0.1 + 0.01 * t / 1e-9
    edges = np.array([3e-9, 5e-9])
    errors = np.array([2.0, -2.0])
    values = monitor.traversal_vtune(t, vtune, edges, errors, PERIOD)
    halfway = edges + errors * 1e-12 - (PERIOD / 2 + errors * 1e-12) / 2
    assert np.allclose(values, 0.1 + 0.01 * halfway / 1e-9)
    assert values[0] < 0.1 + 0.01 * 3.0


# kept mismatch draws

NETLIST = """.subckt cell a b vdd vss
np1 b a vdd vdd pmos_lvt l=20n nfin=2
nn1 b a vss vss nmos_lvt l=20n nfin=2
.ends
xa in mid vdd 0 cell
xb mid out vdd 0 cell
"""


def draw_file(tmp_path, text):
    path = tmp_path / "draw.txt"
    path.write_text(text)
    return path


def test_draw_replaces_named_devices_only(tmp_path):
    draw = monitor.read_draw(draw_file(tmp_path, "# kept draw\nseed 7\nxa.np1 0.011\nxb.nn1 -0.022\n"), "test")
    assert draw.seed == 7 and str(draw) == "test"
    text, values = mismatch.apply(NETLIST, draw.seed)
    seeded = dict(values)
    text, values = draw.applied(text, values)
    applied = dict(values)
    assert applied["xa.np1"] == pytest.approx(0.011) and applied["xb.nn1"] == pytest.approx(-0.022)
    assert applied["xa.nn1"] == seeded["xa.nn1"] and applied["xb.np1"] == seeded["xb.np1"]
    assert draw.replaced == 2 and draw.unmatched == 0
    # the values land in the netlist under their own instance's copy
    copies = text.split(".ends")
    first = next(part for part in copies if "* xa\n" in part)
    second = next(part for part in copies if "* xb\n" in part)
    assert "delvtrand=1.100000e-02" in first and "delvtrand=1.100000e-02" not in second
    assert "delvtrand=-2.200000e-02" in second and "delvtrand=-2.200000e-02" not in first


def test_draw_with_swapped_paths_swaps_values(tmp_path):
    one = monitor.read_draw(draw_file(tmp_path, "seed 7\nxa.np1 0.011\nxb.np1 -0.022\n"))
    text, values = mismatch.apply(NETLIST, 7)
    _, first = one.applied(text, values)
    two = monitor.read_draw(draw_file(tmp_path, "seed 7\nxa.np1 -0.022\nxb.np1 0.011\nxc.np1 0.001\n"))
    _, second = two.applied(text, values)
    assert dict(first)["xa.np1"] == dict(second)["xb.np1"] == pytest.approx(0.011)
    assert dict(first)["xb.np1"] == dict(second)["xa.np1"] == pytest.approx(-0.022)
    assert two.unmatched == 1


@pytest.mark.parametrize("text", [
    "",
    "seed 7\n",
    "xa.np1 0.01\nseed 7\n",
    "seed 7\nseed 8\nxa.np1 0.01\n",
    "seed seven\nxa.np1 0.01\n",
    "seed 7\nxa.np1\n",
    "seed 7\nxa.np1 0.01 extra\n",
    "seed 7\nxa.np1 slow\n",
    "seed 7\nxa.np1 nan\n",
    "seed 7\nxa.np1 0.2\n",
    "seed 7\nxa.np1 0.01\nXA.NP1 0.02\n",
])
def test_draw_file_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        monitor.read_draw(draw_file(tmp_path, text))


def test_draw_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        monitor.read_draw(tmp_path / "none.txt")


def test_kept_draw_of_the_bench_reads():
    draw = monitor.read_draw(ROOT / "tests" / "cases" / "monitor_draw_seed11_netlist_order.txt")
    assert draw.seed == 11 and len(draw.values) == 1938
    assert draw.values["xrefbuf.nin_n"] == pytest.approx(0.02039621310)


def test_vtune_reaching_inside_and_past_either_end():
    vtune = [0.1, 0.2, 0.3]
    error = [10.0, 0.0, -20.0]
    assert monitor.vtune_reaching(vtune, error, 5.0, 0.0, 0.7) == pytest.approx(0.15)
    # past the high end along the last segment (-200 ps/V), and past the low end along the first (-100 ps/V)
    assert monitor.vtune_reaching(vtune, error, -30.0, 0.0, 0.7) == pytest.approx(0.35)
    assert monitor.vtune_reaching(vtune[::-1], error[::-1], -30.0, 0.0, 0.7) == pytest.approx(0.35)
    assert monitor.vtune_reaching(vtune, error, 15.0, 0.0, 0.7) == pytest.approx(0.05)


def test_vtune_reaching_beyond_its_limits_or_on_a_garbled_curve_fails():
    with pytest.raises(MeasureError):
        monitor.vtune_reaching([0.1, 0.2, 0.3], [10.0, 0.0, -20.0], -60.0, 0.0, 0.45)
    with pytest.raises(MeasureError):
        monitor.vtune_reaching([0.1, 0.2, 0.3], [10.0, 0.0, -20.0], 30.0, 0.02, 0.7)
    with pytest.raises(MeasureError):
        monitor.vtune_reaching([0.1, 0.2, 0.3], [10.0, 12.0, -20.0], -30.0, 0.0, 0.7)
    with pytest.raises(MeasureError):
        monitor.vtune_reaching([0.1, 0.2, 0.3], [10.0, float("nan"), -20.0], -30.0, 0.0, 0.7)
