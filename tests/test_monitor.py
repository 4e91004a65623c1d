import pathlib

import numpy as np
import pytest

from damtap import mismatch, monitor, spice
from damtap.measure import MeasureError, crossings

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


# trips from the terms

def test_ideal_window_gives_the_ideal_trips():
    period_ps = 500.0
    tau = period_ps / 32
    assert monitor.slow_trip_ps(0.0, tau, tau, period_ps) == pytest.approx(period_ps / 30)
    assert monitor.fast_trip_ps(0.0, tau, tau, period_ps) == pytest.approx(-period_ps / 34)


def test_trips_from_a_hold_off_the_trip():
    # a hold at e = +5 ps: cn15 moves by (1 - tau16/255) for each ps of error
    period_ps = 500.0
    assert monitor.slow_trip_ps(5.0, 9.0, 15.0, period_ps) == pytest.approx(5.0 + 9.0 / (1 - 15.0 / 255.0))
    assert monitor.fast_trip_ps(5.0, 20.0, 17.0, period_ps) == pytest.approx(5.0 - 20.0 / (1 + 17.0 / 255.0))
    # a swapped sign of the scaling or a margin taken twice lands far from these
    assert monitor.slow_trip_ps(5.0, 9.0, 15.0, period_ps) > 5.0 + 9.0 / (1 + 15.0 / 255.0) + 1.0
    assert monitor.fast_trip_ps(5.0, 20.0, 17.0, period_ps) > 5.0 - 20.0 / (1 - 17.0 / 255.0) + 2.0
    assert monitor.slow_trip_ps(0.0, 2 * 15.625, 15.625, period_ps) - 500.0 / 30 == pytest.approx(500.0 / 30)


def test_negative_margin_means_the_hold_is_past_its_trip():
    assert monitor.slow_trip_ps(18.0, -0.5, 15.0, 500.0) < 18.0
    assert monitor.fast_trip_ps(-14.0, -0.5, 15.0, 500.0) > -14.0


@pytest.mark.parametrize("terms", [
    (float("nan"), 1.0, 15.0, 500.0),
    (0.0, float("inf"), 15.0, 500.0),
    (0.0, 1.0, -15.0, 500.0),
    (0.0, 1.0, 0.0, 500.0),
    (0.0, 1.0, 15.0, -500.0),
    (0.0, 1.0, 300.0, 500.0),
])
def test_trips_fail_on_garbled_terms(terms):
    with pytest.raises(MeasureError):
        monitor.slow_trip_ps(*terms)
    with pytest.raises(MeasureError):
        monitor.fast_trip_ps(*terms)


def test_expected_margins_invert_the_trips():
    margins = monitor.expected_margins_ps(3.0, 16.0, 15.0, 500.0)
    assert monitor.slow_trip_ps(3.0, margins["early"], 16.0, 500.0) == pytest.approx(500.0 / 30)
    assert monitor.fast_trip_ps(3.0, margins["late"], 15.0, 500.0) == pytest.approx(-500.0 / 34)


# figures

def test_statistics_known_answer():
    figures = monitor.statistics([-14.0, -15.0, -16.0])
    assert figures["mean"] == pytest.approx(-15.0)
    assert figures["sigma"] == pytest.approx(1.0)
    assert figures["high"] == pytest.approx(18.0) and figures["low"] == pytest.approx(12.0)


def test_statistics_fail_on_garbled_input():
    for values in ([15.0], [15.0, float("nan")], [15.0, -14.0]):
        with pytest.raises(MeasureError):
            monitor.statistics(values)


def test_worst_case_in_both_orders():
    trips = {1: 18.0, 2: 21.5, 3: -11.0}
    assert monitor.worst_case(trips, 10.0, 22.0) == 2
    assert monitor.worst_case(dict(reversed(list(trips.items()))), 10.0, 22.0) == 2
    assert monitor.worst_case({1: -10.2, 2: 21.5}, 10.0, 22.0) == 1
    with pytest.raises(MeasureError):
        monitor.worst_case({}, 10.0, 22.0)


def test_floor_and_ceiling_in_both_orders():
    trips = [18.2, -13.9, 19.1, -16.0]
    assert monitor.floor_ceiling(trips) == (13.9, 19.1)
    assert monitor.floor_ceiling(trips[::-1]) == (13.9, 19.1)
    for bad in ([], [15.0, float("nan")], [0.0]):
        with pytest.raises(MeasureError):
            monitor.floor_ceiling(bad)


def test_fixed_run_agreement():
    # fast side at -10 ps: a trip predicted at -12 ps means no trip at -10
    assert monitor.fixed_agrees(-12.0, -10.0, 0, 0.1)
    assert not monitor.fixed_agrees(-12.0, -10.0, 1, 0.1)
    assert monitor.fixed_agrees(-9.5, -10.0, 1, 0.1)
    assert not monitor.fixed_agrees(-9.5, -10.0, 0, 0.1)
    # slow side at +22 ps
    assert monitor.fixed_agrees(21.0, 22.0, 1, 0.1)
    assert not monitor.fixed_agrees(23.0, 22.0, 1, 0.1)
    # within the bound either reading agrees
    assert monitor.fixed_agrees(22.05, 22.0, 1, 0.1) and monitor.fixed_agrees(22.05, 22.0, 0, 0.1)
    for bad in ((12.0, -10.0, 0, 0.1), (float("nan"), -10.0, 0, 0.1), (-12.0, -10.0, 2, 0.1)):
        with pytest.raises(MeasureError):
            monitor.fixed_agrees(*bad)


# hold readings

def sloped(t, rises, width, edge=4e-12):
    """Logic level with a rise at each of rises lasting width, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - t) / edge + 0.5, 0, 1))
    return v * VDD


def hold_waves(error_ps, tau16_ps, tau17_ps, edges=6, period=PERIOD, start=120e-12):
    """Waves of a hold: each ref edge's n16 at e, n15 tau16 before, d17n tau17 after, fixed buffers."""
    t = np.arange(0, start + (edges + 0.5) * period, 0.5e-12)
    refs = start + np.arange(edges) * period
    n16 = refs + error_ps * 1e-12
    rises = {"v(ref)": refs, "v(xline.n15)": n16 - tau16_ps * 1e-12, f"v({monitor.RAW_N16})": n16,
             "v(xline.d17n)": n16 + tau17_ps * 1e-12, "v(ref_re)": refs + 13e-12, "v(ref_rl)": refs + 12e-12,
             "v(refx_rs)": refs + period / 2 + 11e-12, "v(cn15)": n16 - tau16_ps * 1e-12 + 14e-12,
             "v(cd17n)": n16 + tau17_ps * 1e-12 + 15e-12, "v(refxl)": refs + period / 2 + 16e-12}
    waves = {name: sloped(t, edges_at, period / 2) for name, edges_at in rises.items()}
    waves["time"] = t
    return waves


def test_hold_readings_known_answer():
    waves = hold_waves(4.0, 16.0, 15.0)
    readings = monitor.hold_readings(waves, VDD, PERIOD, 300e-12)
    last = monitor.settled(readings, 0.05)
    assert last["e"] == pytest.approx(4.0, abs=0.1)
    assert last["tau16"] == pytest.approx(16.0, abs=0.1) and last["tau17"] == pytest.approx(15.0, abs=0.1)
    assert last["ref_re"] == pytest.approx(13.0, abs=0.1) and last["ref_rl"] == pytest.approx(12.0, abs=0.1)
    assert last["cn15"] == pytest.approx(4.0 - 16.0 + 14.0, abs=0.1)
    assert last["cd17n"] == pytest.approx(4.0 + 15.0 + 15.0, abs=0.1)
    # n15 and d17n swapped read as negative element delays, which find no edge
    swapped = dict(waves, **{"v(xline.n15)": waves["v(xline.d17n)"], "v(xline.d17n)": waves["v(xline.n15)"]})
    with pytest.raises(MeasureError):
        monitor.hold_readings(swapped, VDD, PERIOD, 300e-12)


def test_hold_readings_fail_on_a_missing_wave():
    waves = hold_waves(4.0, 16.0, 15.0)
    del waves["v(cd17n)"]
    with pytest.raises(MeasureError):
        monitor.hold_readings(waves, VDD, PERIOD, 300e-12)


def test_settled_needs_two_agreeing_readings():
    reading = {term: 1.0 for term in monitor.READ_TERMS}
    assert monitor.settled([dict(reading), dict(reading)], 0.05) == reading
    moved = dict(reading, tau16=1.08)
    with pytest.raises(MeasureError):
        monitor.settled([dict(reading), moved], 0.05)
    with pytest.raises(MeasureError):
        monitor.settled([reading], 0.05)
    with pytest.raises(MeasureError):
        monitor.settled([dict(reading), dict(reading, e=float("nan"))], 0.05)


def test_flip_window_and_splice():
    waves = hold_waves(4.0, 16.0, 15.0)
    reading = monitor.settled(monitor.hold_readings(waves, VDD, PERIOD, 300e-12), 0.05)
    copies, cuts, clocks, length = monitor.flip_window(waves, reading, PERIOD)
    assert length == pytest.approx(1.7 * PERIOD)
    assert clocks["early"] == pytest.approx(1.25 * PERIOD + 13e-12, abs=0.2e-12)
    times, volts = copies["cn15"]
    moved_t, moved_v = monitor.spliced(times, volts, cuts["early"], 3e-12)
    from damtap.measure import crossings
    before, after = crossings(times, volts, VDD / 2, "rise"), crossings(moved_t, moved_v, VDD / 2, "rise")
    # the edge ahead of the cut stays, the sampled edge moves 3 ps later
    assert after[0] == pytest.approx(before[0], abs=0.05e-12)
    assert after[-1] - before[-1] == pytest.approx(3e-12, abs=0.05e-12)
    assert np.all(np.diff(moved_t) > 0)


def test_flip_decisions_fail_on_a_missing_output():
    t = np.arange(0, 1e-9, 1e-12)
    waves = {"time": t, "v(xmonitor.early)": np.full_like(t, VDD)}
    with pytest.raises(MeasureError):
        monitor.flip_decisions(waves, VDD, {"early": 100e-12, "late": 100e-12}, PERIOD)
    waves["v(xmonitor.late)"] = np.zeros_like(t)
    assert monitor.flip_decisions(waves, VDD, {"early": 100e-12, "late": 100e-12}, PERIOD) == {"early": 1, "late": 0}


def test_flip_decisions_read_a_metastable_flop_at_the_end_of_the_run():
    # early rises 300 ps after its read, late hangs at mid-supply to the end
    t = np.arange(0, 1e-9, 1e-12)
    read = monitor.FLIP_LEAD + 100e-12 + monitor.FLIP_READ_AFTER * PERIOD
    rising = np.where(t < read + 300e-12, VDD / 2, VDD)
    waves = {"time": t, "v(xmonitor.early)": rising, "v(xmonitor.late)": np.zeros_like(t)}
    assert monitor.flip_decisions(waves, VDD, {"early": 100e-12, "late": 100e-12}, PERIOD) == {"early": 1, "late": 0}
    falling = np.where(t < read + 300e-12, VDD / 2, 0.0)
    waves = {"time": t, "v(xmonitor.early)": np.full_like(t, VDD), "v(xmonitor.late)": falling}
    assert monitor.flip_decisions(waves, VDD, {"early": 100e-12, "late": 100e-12}, PERIOD) == {"early": 1, "late": 0}
    waves["v(xmonitor.late)"] = np.full_like(t, VDD / 2)
    with pytest.raises(MeasureError, match="undecided"):
        monitor.flip_decisions(waves, VDD, {"early": 100e-12, "late": 100e-12}, PERIOD)


def test_thinned_keeps_the_edges():
    t = np.arange(0, 1e-9, 0.25e-12)
    v = sloped(t, [300e-12], 250e-12)
    thin_t, thin_v = monitor.thinned(t, v)
    assert thin_t.size < 20
    assert np.max(np.abs(np.interp(t, thin_t, thin_v) - v)) <= 0.2e-3


def test_hold_readings_leave_out_an_edge_whose_flip_window_passes_the_end():
    waves = hold_waves(-4.0, 16.0, 15.0)
    last_ref = 120e-12 + 5 * PERIOD
    keep = waves["time"] <= last_ref + 0.4 * PERIOD
    cut = {name: values[keep] for name, values in waves.items()}
    readings = monitor.hold_readings(cut, VDD, PERIOD, 300e-12)
    assert readings[-1]["ref"] < last_ref - PERIOD / 2
    monitor.flip_window(cut, readings[-1], PERIOD)


def test_predicted_margins_follow_the_pin_times():
    nominal = {"ref_re": 11.0, "ref_rl": 10.5, "cn15": 10.0, "cd17n": 47.0}
    margins = {"slow": 0.6, "fast": 36.0}
    assert monitor.predicted_margins_ps(nominal, nominal, margins) == pytest.approx({"early": 0.6, "late": 36.0})
    # data 2 ps later and the early clock 0.5 ps later leave 1.5 ps less setup; a later cd17n leaves more to advance
    case = {"ref_re": 11.5, "ref_rl": 10.0, "cn15": 12.0, "cd17n": 50.0}
    predicted = monitor.predicted_margins_ps(case, nominal, margins)
    assert predicted["early"] == pytest.approx(0.6 - 1.5) and predicted["late"] == pytest.approx(36.0 + 3.5)
    with pytest.raises(MeasureError):
        monitor.predicted_margins_ps({"ref_re": 11.0, "cn15": 10.0, "cd17n": 47.0}, nominal, margins)
    with pytest.raises(MeasureError):
        monitor.predicted_margins_ps(dict(case, cn15=float("nan")), nominal, margins)


# flip deck

CELLS = """* stand-in cells, one transistor each
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt and2 a b y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt or2 a b y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt nor2 a b y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt dff d clk q qn vdd vss
Nn q d vss vss nmos_lvt l=20n nfin=1
.ends
.subckt sampler_load a vdd vss
Nn a a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt tap_buffer a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt phase_buffer a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt delay_element a y vtune b0 b1 b2 vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt dff_pd d clk q qn vdd vss
Nn q d vss vss nmos_lvt l=20n nfin=1
Np qn d vdd vdd pmos_lvt l=20n nfin=1
.ends
"""


def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param wire_cap=1.5e-16\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))


def test_window_subcircuit_holds_the_window_flops_and_their_loads():
    text = monitor.window_subcircuit()
    cells = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert cells == ["xearly", "xlate", "xmiss"]
    loads = {line.split()[1] for line in text.splitlines() if line.startswith("C")}
    assert loads == {"early", "early_n", "late", "late_n", "miss"}
    assert "xmonitor ref_re ref_rl cn15 cd17n vdd 0 monitor_window" in monitor.flip_circuit()


def test_window_subcircuit_fails_without_a_flop(tmp_path):
    block = tmp_path / "monitor.sp"
    text = (ROOT / "spice" / "monitor.sp").read_text()
    block.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xlate")))
    with pytest.raises(Exception, match="xlate"):
        monitor.window_subcircuit(block)


def test_window_flops_keep_their_hold_deck_values(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    _, whole = monitor.with_mismatch(spice.includes(monitor.BLOCKS), monitor.circuit(), 3)
    _, window = monitor.with_mismatch(spice.includes(monitor.FLIP_BLOCKS), monitor.flip_circuit(), 3,
                                      monitor.FLIP_BLOCKS)
    whole, window = dict(whole), dict(window)
    assert set(window) == {path for path in whole if path.split(".")[:2] in
                           (["xmonitor", "xearly"], ["xmonitor", "xlate"], ["xmonitor", "xmiss"])}
    assert {path: whole[path] for path in window} == window
    assert window["xmonitor.xearly.np"] != window["xmonitor.xlate.np"]
    _, other = monitor.with_mismatch(spice.includes(monitor.FLIP_BLOCKS), monitor.flip_circuit(), 4,
                                     monitor.FLIP_BLOCKS)
    assert dict(other)["xmonitor.xearly.np"] != window["xmonitor.xearly.np"]


# quiet replay

def test_replay_of_a_settled_period_reproduces_the_hold():
    waves = hold_waves(5.0, 16.0, 15.0)
    copies = monitor.settled_period(waves, VDD, PERIOD, 300e-12, 0.05)
    assert set(copies) == set(monitor.REPLAY_INPUTS)
    times, volts = monitor.replayed(*copies["cn15"], 5, PERIOD)
    assert times[-1] == pytest.approx(5 * PERIOD)
    # the copy starts a quarter period before the last ref edge with a quarter period after it
    last_ref = 120e-12 + 5 * PERIOD
    start = last_ref - 0.75 * PERIOD
    rises = crossings(times, volts, VDD / 2, "rise")
    assert rises.size == 5
    expected = last_ref + (5.0 - 16.0 + 14.0) * 1e-12 - start + np.arange(5) * PERIOD
    assert np.max(np.abs(rises - expected)) < 0.05e-12
    falls = crossings(times, volts, VDD / 2, "fall")
    assert falls.size == 5 and np.max(np.abs(falls - (expected - PERIOD / 2))) < 0.05e-12
    clock_t, clock_v = monitor.replayed(*copies["ref_re"], 5, PERIOD)
    assert crossings(clock_t, clock_v, VDD / 2, "rise")[0] == pytest.approx(0.75 * PERIOD + 13e-12, abs=0.05e-12)


def test_replay_fails_on_a_period_that_does_not_repeat():
    waves = hold_waves(5.0, 16.0, 15.0)
    t = waves["time"]
    # the last cd17n rise 0.2 ps late
    last = 120e-12 + 5 * PERIOD + (5.0 + 15.0 + 15.0) * 1e-12
    late = sloped(t, 120e-12 + np.arange(5) * PERIOD + 35e-12, PERIOD / 2)
    waves["v(cd17n)"] = np.maximum(late, sloped(t, [last + 0.2e-12], PERIOD / 2))
    with pytest.raises(MeasureError, match="cd17n"):
        monitor.settled_period(waves, VDD, PERIOD, 300e-12, 0.05)
    # a glitch that crosses no threshold
    waves = hold_waves(5.0, 16.0, 15.0)
    glitch = (t > 120e-12 + 4.9 * PERIOD) & (t < 120e-12 + 4.9 * PERIOD + 20e-12)
    waves["v(refx_rs)"] = waves["v(refx_rs)"] + np.where(glitch, 0.2, 0.0)
    with pytest.raises(MeasureError, match="refx_rs"):
        monitor.settled_period(waves, VDD, PERIOD, 300e-12, 0.05)
    # too short a hold for two settled periods
    with pytest.raises(MeasureError):
        monitor.settled_period(hold_waves(5.0, 16.0, 15.0, edges=2), VDD, PERIOD, 300e-12, 0.05)


def test_replay_fails_on_a_missing_wave(tmp_path, monkeypatch):
    waves = hold_waves(5.0, 16.0, 15.0)
    del waves["v(refxl)"]
    with pytest.raises(MeasureError, match="refxl"):
        monitor.settled_period(waves, VDD, PERIOD, 300e-12, 0.05)
    signoff_files(tmp_path, monkeypatch)
    copies = monitor.settled_period(hold_waves(5.0, 16.0, 15.0), VDD, PERIOD, 300e-12, 0.05)
    del copies["refxl"]
    with pytest.raises(MeasureError, match="refxl"):
        monitor.replay_deck(copies, 4, PERIOD, 3 * PERIOD)


def test_replay_deck_drives_the_monitor_and_div4_with_the_hold_deck_loads(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    copies = monitor.settled_period(hold_waves(5.0, 16.0, 15.0), VDD, PERIOD, 300e-12, 0.05)
    text = monitor.replay_deck(copies, 4, PERIOD, 3 * PERIOD)
    lines = text.splitlines()
    hold = monitor.circuit().splitlines()
    for name in ("xmonitor", "xdiv4", "xload_clk_logic0", "xload_clk_logic1", "xload_slot0", "xload_lol_hit0"):
        assert [line for line in lines if line.split()[:1] == [name]] == [line for line in hold if line.split()[:1] == [name]]
    for net in ("clk_logic", "lol_hit", "slot", "sink_lol_hit0"):
        assert f"cwire_{net} {net} 0 {{wire_cap}}" in lines
    sources = [line.split()[1] for line in lines if line.startswith("vin_")]
    assert sorted(sources) == sorted(monitor.REPLAY_INPUTS)
    with pytest.raises(MeasureError):
        monitor.replay_deck(copies, 4, PERIOD, 5 * PERIOD)
