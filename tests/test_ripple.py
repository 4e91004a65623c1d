import numpy as np
import pytest

import model_tables
from damtap import model, ripple
from damtap.measure import MeasureError

VDD = 0.7


def pulses(t, starts, width=2e-9, edge=10e-12, high=VDD):
    """Flag pulses of one width with straight edges, crossing mid-swing at each start."""
    v = np.zeros_like(t)
    for start in starts:
        v += high * np.clip((t - start + edge / 2) / edge, 0, 1) * np.clip((start + width + edge / 2 - t) / edge, 0, 1)
    return v


# bench current and its effect

def test_current_source_sinks_then_sources_the_stated_current():
    text = ripple.current_source(90.0, 56e-9)
    line = [row for row in text.splitlines() if row.startswith("iripple")][0]
    words = line.split()
    assert words[1:3] == ["0", "xdut.vtune"]
    values = [float(word.strip("pwl()")) for word in words[3:]]
    assert values == pytest.approx([0, -90e-9, 56e-9, -90e-9, 56.02e-9, 90e-9])
    with pytest.raises(MeasureError):
        ripple.current_source(-90.0, 56e-9)
    with pytest.raises(MeasureError):
        ripple.current_source(90.0, 0.0)


def test_drift_is_current_over_capacitance_with_its_sign():
    assert ripple.drift_uv_per_ns(90.0, 1.5e-12) == pytest.approx(60.0)
    assert ripple.drift_uv_per_ns(-90.0, 1.5e-12) == pytest.approx(-60.0)
    assert ripple.drift_uv_per_ns(90.0, 3e-12) == pytest.approx(30.0)
    with pytest.raises(MeasureError):
        ripple.drift_uv_per_ns(90.0, 0.0)


# grants and the window

def test_grant_times_are_the_rising_edges_at_mid_supply():
    t = np.linspace(0, 40e-9, 40001)
    times = ripple.grant_times(t, pulses(t, [5e-9, 17e-9, 29e-9]), VDD)
    assert times == pytest.approx([5e-9, 17e-9, 29e-9], abs=2e-12)
    # a half-height glitch is no grant
    assert ripple.grant_times(t, pulses(t, [5e-9], high=0.3), VDD).size == 0
    with pytest.raises(MeasureError):
        ripple.grant_times(t, pulses(t, [5e-9])[:-1], VDD)


def test_grants_in_counts_a_half_open_window():
    assert ripple.grants_in([1.0, 2.0, 3.0, 4.0], 2.0, 4.0) == 2
    assert ripple.grants_in([], 2.0, 4.0) == 0
    with pytest.raises(MeasureError):
        ripple.grants_in([1.0, 2.0], 4.0, 2.0)
    with pytest.raises(MeasureError):
        ripple.grants_in([1.0, np.nan], 0.0, 2.0)


def window_series():
    times = np.arange(100) * 0.5e-9
    errors = np.where(np.arange(100) % 2, 0.2e-12, -0.1e-12)
    return times, errors


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_window_reads_peak_to_peak_inside_the_window_only(order):
    times, errors = window_series()
    errors = errors.copy()
    errors[60] = order * 0.4e-12
    errors[5] = 5e-12
    ups, downs = [12e-9, 20e-9, 28e-9], [34e-9, 40e-9, 46e-9]
    figures = ripple.ripple_window(times, errors, ups, downs, 10e-9, 50e-9)
    expected = 0.5e-12 if order > 0 else 0.6e-12
    assert figures["pp"] == pytest.approx(expected)
    assert (figures["ups"], figures["downs"]) == (3, 3)
    assert figures["edges"] == 80


@pytest.mark.parametrize("ups, downs", [
    ([12e-9, 20e-9], [34e-9, 40e-9, 46e-9]),
    ([12e-9, 20e-9, 28e-9], [34e-9, 40e-9]),
    ([12e-9, 20e-9, 28e-9, 30e-9, 32e-9, 34e-9], []),
    ([5e-9, 12e-9, 20e-9], [34e-9, 40e-9, 52e-9]),
])
def test_ripple_window_fails_without_three_grants_of_each_sign(ups, downs):
    times, errors = window_series()
    with pytest.raises(ripple.RippleRefused, match="fewer than 3"):
        ripple.ripple_window(times, errors, ups, downs, 10e-9, 50e-9)


def test_ripple_window_fails_on_garbled_errors():
    times, errors = window_series()
    ups, downs = [12e-9, 20e-9, 28e-9], [34e-9, 40e-9, 46e-9]
    # a garbled record stops the bench, unlike a window with too few grants
    with pytest.raises(MeasureError) as caught:
        ripple.ripple_window(times, errors[:-1], ups, downs, 10e-9, 50e-9)
    assert not isinstance(caught.value, ripple.RippleRefused)
    with pytest.raises(MeasureError):
        ripple.ripple_window(times, errors[:-1], ups, downs, 10e-9, 50e-9)
    bad = errors.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        ripple.ripple_window(times, bad, ups, downs, 10e-9, 50e-9)


def sawtooth(slope, grants, step, t):
    """vtune that drifts at slope and steps by step at every grant, against the drift."""
    return 0.2 + slope * t + step * np.array([np.count_nonzero(np.asarray(grants) < time) for time in t])


@pytest.mark.parametrize("slope", [-60e3, 60e3])
def test_drift_between_grants_reads_the_slope_with_its_sign(slope):
    t = np.linspace(0, 60e-9, 6001)
    grants = [10e-9, 21e-9, 32e-9, 43e-9]
    vtune = sawtooth(slope, grants, -np.sign(slope) * 0.6e-3, t)
    assert ripple.drift_between_grants(t, vtune, grants, 0.0, 60e-9) == pytest.approx(slope, rel=1e-3)
    assert ripple.drift_between_grants(t, 2 * vtune, grants, 0.0, 60e-9) == pytest.approx(2 * slope, rel=1e-3)
    with pytest.raises(MeasureError):
        ripple.drift_between_grants(t, vtune, grants, 30e-9, 40e-9)


def record(**changes):
    t = np.linspace(0, 88e-9, 8801)
    ups, downs = [30e-9, 41e-9, 52e-9], [66e-9, 74e-9, 82e-9]
    vtune = 0.2 + 60e3 * np.abs(t - 56e-9)
    times = np.arange(176) * 0.5e-9
    errors = np.where(np.arange(176) % 2, 0.15e-12, -0.15e-12)
    values = {"t": t, "vtune": vtune, "edge_times": times, "errors": errors, "lock_at": 26e-9, "end": 88e-9,
              "held": True, "trips": None, "up_grants": np.array(ups), "down_grants": np.array(downs),
              "switch": 56e-9}
    values.update(changes)
    return values


def test_transistor_figures_over_lock_to_the_end():
    figures = ripple.transistor_figures(record())
    assert figures["pp"] == pytest.approx(0.3e-12)
    assert (figures["ups"], figures["downs"]) == (3, 3)
    assert figures["drift_sink"] == pytest.approx(-60e3, rel=1e-3)
    assert figures["drift_source"] == pytest.approx(60e3, rel=1e-3)


@pytest.mark.parametrize("changes", [
    {"lock_at": None},
    {"held": False},
    {"trips": 70e-9},
    {"lock_at": 45e-9},
])
def test_transistor_figures_fail_without_lock_or_grants(changes):
    with pytest.raises(MeasureError):
        ripple.transistor_figures(record(**changes))


# refresh rule in the model

def test_refresh_rule_reads_the_reset_values_of_dll_ctrl(tmp_path):
    assert ripple.refresh_rule() == (1, 2)
    source = tmp_path / "dll_ctrl.sv"
    source.write_text("localparam logic [1:0] DEFAULT_REFRESH_WORDS   = 2'd3;\n"
                      "localparam logic [1:0] DEFAULT_REFRESH_HOLD    = 2'd0;\n")
    assert ripple.refresh_rule(source) == (3, 1)
    source.write_text("localparam logic [1:0] DEFAULT_REFRESH_WORDS   = 2'd3;\n")
    with pytest.raises(MeasureError):
        ripple.refresh_rule(source)
    with pytest.raises(MeasureError):
        ripple.refresh_rule(tmp_path / "missing.sv")


def refreshes(controller, words):
    return [controller(pd_a, pd_b, 0)[4:] for pd_a, pd_b in words]


def test_fine_hold_grants_one_refresh_every_three_cycles_on_one_sided_words():
    controller = ripple.FineHeld(4)
    assert controller(0, 0, 0) == (4, 0, 1, 1, 1, 0)
    assert refreshes(controller, [(0, 0)] * 6) == [(0, 0), (0, 0), (1, 0), (0, 0), (0, 0), (1, 0)]
    controller = ripple.FineHeld(4)
    assert refreshes(controller, [(15, 15)] * 4) == [(0, 1), (0, 0), (0, 0), (0, 1)]


def test_fine_hold_grants_nothing_on_mixed_words():
    controller = ripple.FineHeld(4)
    assert refreshes(controller, [(1, 0), (15, 14), (0, 15), (8, 0)]) == [(0, 0)] * 4


def test_fine_hold_counts_words_of_one_sign_in_a_row():
    controller = ripple.FineHeld(4, words=2, hold=1)
    # a pair of the other sign restarts the count, a mixed pair clears it
    assert refreshes(controller, [(0, 0), (15, 15), (15, 15), (0, 0), (3, 0), (0, 0), (0, 0)]) == [
        (0, 0), (0, 0), (0, 1), (0, 0), (0, 0), (0, 0), (1, 0)]
    with pytest.raises(MeasureError):
        ripple.FineHeld(4, words=0)


def test_shift_leakage_adds_a_drift_to_vtune():
    tables = model_tables.make()
    loop_model = model.LoopModel(tables, 2.0e9, 27.0, 3, 0.35)
    loop_model.shift_leakage(-50.0)
    loop_model.run_held(3, 0, 0, 0, 0, 0, 100)
    assert loop_model.vtune_v == pytest.approx(0.35 - 50e-6 * 200, rel=1e-6)
    loop_model.shift_leakage(100.0)
    loop_model.run_held(3, 0, 0, 0, 0, 0, 50)
    assert loop_model.vtune_v == pytest.approx(0.35 - 50e-6 * 200 + 50e-6 * 100, rel=1e-6)
    with pytest.raises(model.ModelError):
        loop_model.shift_leakage(np.nan)


@pytest.mark.parametrize("drift", [-64.0, 64.0])
def test_model_run_grants_both_signs_over_the_window(drift):
    figures = ripple.model_run(model_tables.make(), 3, 0.35, 27.0, 2.0e9, drift, 8)
    assert figures["ups"] >= 10 and figures["downs"] >= 10
    assert figures["cycles"] == 2 * ripple.MODEL_SIGN_CYCLES
    # one refresh step of the synthetic tables is 0.77 mV, 0.14 ps, and the dither spans a few of them
    assert 0.14 < figures["pp"] < 1.0


def test_model_run_fails_with_too_few_grants_or_no_fast_cycles():
    with pytest.raises(MeasureError, match="fewer than 10"):
        ripple.model_run(model_tables.make(), 3, 0.35, 27.0, 2.0e9, -64.0, 8, sign_cycles=12)
    with pytest.raises(MeasureError):
        ripple.model_run(model_tables.make(), 3, 0.35, 27.0, 2.0e9, -64.0, None)
