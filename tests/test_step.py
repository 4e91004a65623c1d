import math

import numpy as np
import pytest

import model_tables
from damtap import step
from damtap.measure import MeasureError

PERIOD = 500e-12
EDGE = 12e-12
VDD = 0.7


# source of the step run

@pytest.mark.parametrize("sign", [1, -1])
def test_step_edges_change_the_period_at_the_step_rise(sign):
    half_after = PERIOD / 2 + sign * 10e-12
    rises, falls = step.step_edges(20e-12, EDGE, PERIOD, 3, half_after, 6)
    assert rises[0] == pytest.approx(26e-12)
    assert np.diff(rises)[:3] == pytest.approx([PERIOD] * 3)
    assert np.diff(rises)[3:] == pytest.approx([PERIOD + sign * 20e-12] * 2)
    assert (falls - rises)[:3] == pytest.approx([PERIOD / 2] * 3)
    assert (falls - rises)[3:] == pytest.approx([half_after] * 3)


def test_step_edges_reject_a_step_outside_or_halves_shorter_than_the_edge():
    with pytest.raises(MeasureError):
        step.step_edges(20e-12, EDGE, PERIOD, 6, PERIOD / 2, 6)
    with pytest.raises(MeasureError):
        step.step_edges(20e-12, EDGE, PERIOD, 0, PERIOD / 2, 6)
    with pytest.raises(MeasureError):
        step.step_edges(20e-12, EDGE, PERIOD, 2, EDGE / 2, 6)


def test_source_pwl_puts_each_edge_around_its_crossing():
    text = step.source_pwl([100e-12], [350e-12], 10e-12)
    assert text == "pwl(0.0000p 0 95.0000p 0 105.0000p {vdd} 345.0000p {vdd} 355.0000p 0)"
    with pytest.raises(MeasureError):
        step.source_pwl([100e-12, 105e-12], [102e-12, 110e-12], 10e-12)


@pytest.mark.parametrize("cycles, index", [(0, 3), (3, 3), (4, 7), (48, 51), (51, 51), (52, 55)])
def test_step_rise_index_lands_before_a_logic_fall(cycles, index):
    assert step.step_rise_index(cycles) == index


def test_div4_phase_counts_refx_edges_before_clk_logic():
    refx = np.arange(10) * 500e-12
    assert step.div4_phase(refx, [1535e-12, 3535e-12], 1500e-12) == 0
    assert step.div4_phase(refx, [2535e-12], 1500e-12) == 2
    with pytest.raises(MeasureError):
        step.div4_phase(refx, [1000e-12], 1500e-12)


def clock(t, rises, falls, edge=8e-12):
    """A clock from mid-swing rise and fall times, with straight edges."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v += VDD * (np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - fall) / edge + 0.5, 0, 1))
    return v


def test_transistor_record_starts_half_a_new_period_before_the_first_new_ref_edge():
    half_after = 260e-12
    rises, falls = step.step_edges(20e-12, EDGE, PERIOD, 3, half_after, 8)
    t = np.arange(0, rises[-1] + 700e-12, 1e-12)
    # ref follows the source by 30 ps, refx rises as ref falls, clk_logic 35 ps after refx rises 3 and 7
    ref = clock(t, rises + 30e-12, falls + 30e-12)
    refx = clock(t, falls + 30e-12, np.append(rises[1:], rises[-1] + PERIOD) + 30e-12)
    clk = clock(t, falls[[3, 7]] + 65e-12, falls[[3, 7]] + 65e-12 + 2 * PERIOD)
    edge_times = rises + 30e-12
    errors = np.full(rises.size, 1e-12)
    times_ns, errors_ps, start_ns, phase = step.transistor_record(
        t, ref, refx, clk, edge_times, errors, VDD, rises[4], half_after)
    assert start_ns == pytest.approx((falls[3] + 30e-12) * 1e9, abs=1e-4)
    assert phase == 0
    assert errors_ps == pytest.approx(np.ones(rises.size))
    assert times_ns == pytest.approx(edge_times * 1e9)
    # a step one refx edge later sits two edges before its clk_logic
    _, _, _, late = step.transistor_record(t, ref, refx, clk, edge_times, errors, VDD, rises[5], PERIOD / 2)
    assert late == 3


def test_transistor_record_needs_a_ref_edge_after_the_step():
    t = np.arange(0, 2e-9, 1e-12)
    ref = clock(t, [0.1e-9, 0.6e-9], [0.35e-9, 0.85e-9])
    with pytest.raises(MeasureError):
        step.transistor_record(t, ref, ref, ref, [0.1e-9], [0.0], VDD, 1.5e-9, PERIOD / 2)


# model side

def test_held_fast_holds_fast_mode_in_its_band():
    controller = step.held_fast(5)
    assert controller(0, 15, 1) == (5, 0, 1, 0, 0, 0)
    assert controller(15, 0, 0) == (5, 0, 1, 0, 0, 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_record_steps_the_error_by_ten_ps_of_the_right_sign(sign):
    tables = model_tables.make()
    times, errors, start = step.model_record(tables, 3, 0.35, 27.0, 2.0e9, sign, 20, 40)
    after = times >= start
    # 20 logic cycles of 2 ns at 2.0 GHz, then the first ref edge half a new period later
    assert start == pytest.approx(40.0)
    assert times[after][0] == pytest.approx(40.0 + 0.25 + sign * 0.01)
    assert errors[after][0] - errors[~after][-1] == pytest.approx(-sign * 10.0, abs=0.5)
    figures = step.step_figures(times, errors, start, sign)
    assert 0 < figures["t63_ns"] < figures["settling_ns"] < 80.0


# figures

def record(sign, start=10.0, slope=0.5):
    """Errors at 0.5 ns edges a quarter off start: zero before it, then -sign x (10 - slope x elapsed) down to zero."""
    times = np.arange(0.25, 60.0, 0.5)
    elapsed = times - start
    errors = np.where(elapsed > 0, -sign * np.clip(10.0 - slope * elapsed, 0.0, None), 0.0)
    return times, errors


@pytest.mark.parametrize("sign", [1, -1])
def test_step_figures_known_answer(sign):
    times, errors = record(sign)
    figures = step.step_figures(times, errors, 10.0, sign)
    # |e| = 10 - 0.5 x elapsed falls to 10/e at elapsed = 2 (10 - 10/e)
    assert figures["t63_ns"] == pytest.approx(2 * (10 - 10 / math.e))
    # the four-edge average trails by 0.75 ns and leaves 1 ps at elapsed 18.75
    assert figures["settling_ns"] == pytest.approx(18.75)
    assert figures["first_error_ps"] == pytest.approx(-sign * 9.875)


def test_step_figures_catch_a_factor_of_two_in_the_slope():
    slow = step.step_figures(*record(1, slope=0.25), 10.0, 1)
    fast = step.step_figures(*record(1), 10.0, 1)
    assert slow["settling_ns"] == pytest.approx(2 * fast["settling_ns"] - 0.75)


def test_step_figures_reject_a_swapped_sign_an_unsettled_start_and_garbled_records():
    times, errors = record(1)
    with pytest.raises(MeasureError):
        step.step_figures(times, errors, 10.0, -1)
    unsettled = errors.copy()
    unsettled[times < 10.0] = 3.0
    with pytest.raises(MeasureError):
        step.step_figures(times, unsettled, 10.0, 1)
    with pytest.raises(MeasureError):
        step.step_figures(times[:50], errors[:50], 10.0, 1)
    with pytest.raises(MeasureError):
        step.step_figures(times, errors[:-1], 10.0, 1)
    garbled = errors.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        step.step_figures(times, garbled, 10.0, 1)
    with pytest.raises(MeasureError):
        step.step_figures(times, errors, 10.0, 0)


def test_bandwidth_known_answer():
    assert step.bandwidth_mhz(1 / (2 * math.pi)) == pytest.approx(1000.0)
    assert step.bandwidth_mhz(5.0) == pytest.approx(31.83, abs=0.01)
    with pytest.raises(MeasureError):
        step.bandwidth_mhz(0.0)


@pytest.mark.parametrize("longer, shorter, label", [(5.0, 8.0, "longer"), (8.0, 5.0, "shorter")])
def test_worse_bandwidth_takes_the_shorter_t63_both_orders(longer, shorter, label):
    worse, value = step.worse_bandwidth({"longer": longer, "shorter": shorter})
    assert worse == label
    assert value == pytest.approx(1e3 / (2 * math.pi * 5.0))


@pytest.mark.parametrize("model_ns, label, pct", [
    ({"longer": 11.0, "shorter": 9.0}, "shorter", 25.0),
    ({"longer": 13.0, "shorter": 11.0}, "longer", 30.0),
])
def test_settling_mismatch_takes_the_worse_sign_both_orders(model_ns, label, pct):
    worse, value = step.settling_mismatch_pct(model_ns, {"longer": 10.0, "shorter": 12.0})
    assert worse == label
    assert value == pytest.approx(pct)


def test_comparisons_reject_missing_or_garbled_figures():
    with pytest.raises(MeasureError):
        step.settling_mismatch_pct({"longer": 10.0}, {"longer": 10.0, "shorter": 12.0})
    with pytest.raises(MeasureError):
        step.settling_mismatch_pct({"longer": 10.0, "shorter": float("nan")}, {"longer": 10.0, "shorter": 12.0})
    with pytest.raises(MeasureError):
        step.settling_mismatch_pct({}, {})
    with pytest.raises(MeasureError):
        step.worse_bandwidth({"longer": -1.0, "shorter": 5.0})
    with pytest.raises(MeasureError):
        step.worse_bandwidth({"sideways": 5.0})
    with pytest.raises(MeasureError):
        step.worse_bandwidth(None)


def test_the_settling_deck_takes_the_pulse_and_the_stepped_source():
    from damtap import top

    rises, falls = step.step_edges(20e-12, EDGE, PERIOD, 3, 260e-12, 6)
    values = {"release": "4e-9", "release_end": "4.02e-9", "vtune0": "0.3", "band_preset0": "0",
              "band_preset1": "vdd", "band_preset2": "vdd", "step": "2.5e-13", "tstop": "3e-9",
              "max_step": "2e-12", "phase_loads": ""}
    acquisition = top.deck_from_template("loop", dict(values, reference="pulse(0 {vdd} 2e-11 1.2e-11 1.2e-11 "
                                                                         "2.38e-10 5e-10)", hold_fast="0"))
    stepped = top.deck_from_template("loop", dict(values, reference=step.source_pwl(rises, falls, EDGE),
                                                  hold_fast="vdd"))
    controller = [line for line in stepped.splitlines() if line.startswith("xctrl")][0]
    assert controller.endswith(" 0 vdd vdd vdd")
    assert [line for line in acquisition.splitlines() if line.startswith("xctrl")][0].endswith(" 0 vdd vdd 0")
    assert "vsource source 0 pwl(0.0000p 0 20.0000p 0 32.0000p {vdd}" in stepped
    assert "v(xdut.refx)" in stepped
