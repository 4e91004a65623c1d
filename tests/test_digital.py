import re

import numpy as np
import pytest

from damtap import digital
from damtap.measure import MeasureError

VDD = 0.7
STEP = 0.1e-12


def wave(edges, stop, start_high=False, rise=10e-12, fall=10e-12, step=STEP):
    """Piecewise-linear logic wave: edges alternate from the starting level, times at vdd/2."""
    t = np.arange(0, stop, step)
    level = float(start_high)
    v = np.full_like(t, level)
    for edge in edges:
        target = 1.0 - level
        ramp = rise if target else fall
        share = np.clip((t - (edge - ramp / 2)) / ramp, 0, 1)
        v = np.where(t >= edge - ramp / 2, level + (target - level) * share, v)
        level = target
    return t, VDD * v


def clock(period, count, delay, stop):
    edges = []
    for k in range(count):
        edges += [delay + k * period, delay + k * period + period / 2]
    return wave(edges, stop)


# logic_levels

def test_logic_levels_read_both_values():
    t, v = wave([100e-12, 300e-12], 500e-12)
    assert list(digital.logic_levels(t, v, VDD, [50e-12, 200e-12, 400e-12])) == [0, 1, 0]


def test_logic_levels_refuse_a_mid_level():
    t, v = wave([100e-12], 500e-12, rise=40e-12)
    with pytest.raises(MeasureError, match="undecided"):
        digital.logic_levels(t, v, VDD, [100e-12])


def test_logic_levels_refuse_a_time_outside_the_wave():
    t, v = wave([100e-12], 500e-12)
    with pytest.raises(MeasureError, match="outside"):
        digital.logic_levels(t, v, VDD, [600e-12])


# clock_to_output

def test_clock_to_output_known_delay():
    t, clk = clock(500e-12, 4, 100e-12, 2100e-12)
    _, out = clock(500e-12, 4, 123e-12, 2100e-12)
    rise = digital.clock_to_output(t, clk, out, VDD, "rise")
    fall = digital.clock_to_output(t, clk, out, VDD, "fall")
    assert np.allclose(rise, 23e-12, atol=0.05e-12)
    # a falling output is timed from the latest rising clock edge
    assert np.allclose(fall, 273e-12, atol=0.05e-12)


def test_clock_to_output_on_falling_clock():
    t, clk = clock(500e-12, 4, 100e-12, 2100e-12)
    _, out = wave([380e-12], 2100e-12)
    delays = digital.clock_to_output(t, clk, out, VDD, "rise", clock_edge="fall")
    assert np.allclose(delays, 30e-12, atol=0.05e-12)


def test_clock_to_output_refuses_a_flat_output():
    t, clk = clock(500e-12, 2, 100e-12, 1100e-12)
    with pytest.raises(MeasureError):
        digital.clock_to_output(t, clk, np.zeros_like(t), VDD)


def test_clock_to_output_refuses_mismatched_arrays():
    t, clk = clock(500e-12, 2, 100e-12, 1100e-12)
    with pytest.raises(MeasureError):
        digital.clock_to_output(t, clk, clk[:-3], VDD)


# transition_times

def test_transition_times_keep_rise_and_fall_apart():
    t, v = wave([100e-12, 300e-12, 500e-12, 700e-12], 900e-12, rise=10e-12, fall=20e-12)
    rise, fall = digital.transition_times(t, v, VDD)
    assert rise == pytest.approx(6e-12, abs=0.1e-12)
    assert fall == pytest.approx(12e-12, abs=0.1e-12)


def test_transition_times_pool_several_waves():
    t, first = wave([100e-12], 500e-12, rise=10e-12, fall=10e-12)
    _, second = wave([200e-12, 300e-12], 500e-12, rise=20e-12, fall=10e-12)
    rise, fall = digital.transition_times(t, [first, second], VDD)
    assert rise == pytest.approx(9e-12, abs=0.1e-12)
    assert fall == pytest.approx(6e-12, abs=0.1e-12)


def test_transition_times_need_both_edges():
    t, v = wave([100e-12], 500e-12)
    with pytest.raises(MeasureError, match="fall"):
        digital.transition_times(t, v, VDD)


# division and slot

def test_division_ratio_of_four_and_of_two():
    t, clk = clock(500e-12, 12, 100e-12, 6100e-12)
    _, by4 = clock(2000e-12, 3, 130e-12, 6100e-12)
    _, by2 = clock(1000e-12, 6, 130e-12, 6100e-12)
    assert list(digital.division_ratios(t, clk, by4, VDD)) == [4, 4]
    assert set(digital.division_ratios(t, clk, by2, VDD)) == {2}


def test_division_ratio_needs_two_output_edges():
    t, clk = clock(500e-12, 4, 100e-12, 2100e-12)
    _, out = wave([130e-12], 2100e-12)
    with pytest.raises(MeasureError):
        digital.division_ratios(t, clk, out, VDD)


def test_high_widths_known():
    t, v = wave([100e-12, 350e-12, 600e-12, 1100e-12], 1500e-12)
    assert np.allclose(digital.high_widths(t, v, VDD), [250e-12, 500e-12], atol=0.05e-12)


@pytest.mark.parametrize("widths, worst", [((500e-12, 550e-12), 0.1), ((550e-12, 500e-12), 0.1),
                                           ((400e-12, 550e-12), -0.2), ((550e-12, 400e-12), -0.2)])
def test_worst_slot_error_in_both_orders(widths, worst):
    t, clk = clock(500e-12, 9, 100e-12, 4600e-12)
    starts = (600e-12, 2600e-12)
    edges = [edge for start, width in zip(starts, widths) for edge in (start, start + width)]
    _, slot = wave(edges, 4600e-12)
    assert digital.worst_slot_error(t, clk, slot, VDD) == pytest.approx(worst, abs=0.002)


# deserializer words

def test_expected_words_oldest_first():
    bits = [1, 0, 0, 1, 1, 0]
    shifts = np.arange(6) * 500e-12
    words = digital.expected_words(bits, shifts, [1600e-12, 2600e-12])
    assert words == [(1, 0, 0, 1), (0, 1, 1, 0)]


def test_expected_words_count_a_shift_just_before_the_load():
    shifts = np.arange(5) * 500e-12
    assert digital.expected_words([0, 0, 0, 0, 1], shifts, [2000.5e-12]) == [(0, 0, 0, 1)]
    assert digital.expected_words([0, 0, 0, 0, 1], shifts, [1999.5e-12]) == [(0, 0, 0, 0)]


@pytest.mark.parametrize("bits, shifts, loads", [
    ([1, 0, 1], [0.0, 1e-9, 2e-9], [3e-9]),
    ([1, 0, 2, 1], [0.0, 1e-9, 2e-9, 3e-9], [4e-9]),
    ([1, 0, 1, 1], [0.0, 2e-9, 1e-9, 3e-9], [4e-9]),
    ([1, 0, 1], [0.0, 1e-9, 2e-9, 3e-9], [4e-9]),
])
def test_expected_words_refuse_garbled_input(bits, shifts, loads):
    with pytest.raises(MeasureError):
        digital.expected_words(bits, shifts, loads)


def test_load_margin_is_the_closest_change():
    t, s0 = wave([130e-12], 1000e-12)
    _, s1 = wave([125e-12], 1000e-12)
    _, load = wave([150e-12, 400e-12], 1000e-12)
    assert digital.load_margin(t, [s0, s1], load, VDD, 500e-12) == pytest.approx(20e-12, abs=0.05e-12)


# bisection and errors

@pytest.mark.parametrize("threshold", [-3.21e-12, 1.234e-12])
def test_flip_point_finds_the_threshold(threshold):
    point, first = digital.flip_point(lambda x: int(x < threshold), -8e-12, 8e-12, 0.01e-12)
    assert point == pytest.approx(threshold, abs=0.01e-12)
    assert first == 1


def test_flip_point_with_the_opposite_sense():
    point, first = digital.flip_point(lambda x: int(x > 2e-12), -8e-12, 8e-12, 0.01e-12)
    assert point == pytest.approx(2e-12, abs=0.01e-12)
    assert first == 0


def test_flip_point_refuses_no_flip_and_bad_answers():
    with pytest.raises(MeasureError, match="no flip"):
        digital.flip_point(lambda x: 1, -1.0, 1.0, 0.1)
    with pytest.raises(MeasureError, match="0 or 1"):
        digital.flip_point(lambda x: 0.5, -1.0, 1.0, 0.1)
    with pytest.raises(MeasureError):
        digital.flip_point(lambda x: int(x > 0), 1.0, -1.0, 0.1)


@pytest.mark.parametrize("model, worst", [((1.0, 2.3, 3.0), 0.3), ((1.4, 2.0, 3.0), 0.4),
                                          ((1.0, 2.0, 2.5), -0.5), ((0.8, 2.1, 3.0), -0.2)])
def test_worst_edge_error_keeps_sign_in_any_order(model, worst):
    assert digital.worst_edge_error((1.0, 2.0, 3.0), model) == pytest.approx(worst)


def test_worst_edge_error_refuses_unequal_counts():
    with pytest.raises(MeasureError, match="counts"):
        digital.worst_edge_error((1.0, 2.0), (1.0,))
    with pytest.raises(MeasureError):
        digital.worst_edge_error((), ())


def test_input_capacitance_from_charge():
    t = np.arange(0, 200e-12, STEP)
    ramp = np.clip((t - 50e-12) / 20e-12, 0, 1)
    current = 2e-15 * VDD / 20e-12 * ((t >= 50e-12) & (t < 70e-12))
    assert digital.input_capacitance(t, current, VDD, 20e-12, 120e-12) == pytest.approx(2e-15, rel=0.01)
    assert ramp[-1] == 1
    with pytest.raises(MeasureError):
        digital.input_capacitance(t, current, VDD, 100e-12, 300e-12)


# stimulus and stand-in values

def test_pwl_alternates_and_refuses_overlap():
    text = digital.pwl([100e-12], [300e-12], False)
    assert text.split()[:2] == ["0.0000e+00", "0"]
    assert "{vdd}" in text
    with pytest.raises(MeasureError, match="alternate"):
        digital.pwl([100e-12, 200e-12], [], False)
    with pytest.raises(MeasureError, match="overlap"):
        digital.pwl([100e-12], [105e-12], False)


def test_data_edges_hold_each_bit_around_its_shift():
    shifts = 100e-12 + 500e-12 * np.arange(5)
    rises, falls, start_high = digital.data_edges((1, 0, 0, 1, 1), shifts, 500e-12)
    assert start_high
    assert np.allclose(falls, [350e-12])
    assert np.allclose(rises, [1350e-12])


def test_standin_params_spice_lines_and_refusals():
    text = digital.standin_params_spice({"b_delay": 2e-12, "a_cin": 0.5e-15})
    assert text.splitlines() == [".param a_cin=5.00000e-16", ".param b_delay=2.00000e-12"]
    with pytest.raises(MeasureError):
        digital.standin_params_spice({"a": -1e-12})
    with pytest.raises(MeasureError):
        digital.standin_params_spice({"a": float("nan")})
    with pytest.raises(MeasureError):
        digital.standin_params_spice({})


# detector and monitor readout

def test_bbpd_decisions_read_half_a_period_later():
    period = 500e-12
    t, ref = clock(period, 3, 100e-12, 1600e-12)
    _, refx = clock(period, 3, 350e-12, 1600e-12)
    _, early_a = wave([130e-12, 630e-12], 1600e-12)
    _, early_b = wave([380e-12], 1600e-12)
    data = {"time": t, "v(ref_ra)": ref, "v(refx_rb)": refx, "v(early_a)": early_a, "v(early_b)": early_b}
    decisions = digital.bbpd_decisions(data, VDD, period)
    assert list(decisions["early_a"]) == [1, 0, 0]
    assert list(decisions["early_b"]) == [1, 1]


def test_pin_skew_sign():
    t, ref = clock(500e-12, 2, 100e-12, 1100e-12)
    _, n16 = clock(500e-12, 2, 97e-12, 1100e-12)
    data = {"time": t, "v(ref_ra)": ref, "v(n16)": n16}
    assert digital.pin_skew(data, VDD, "v(ref_ra)", "v(n16)", 300e-12) == pytest.approx(-3e-12, abs=0.05e-12)


def test_monitor_hits_skip_the_first_collect():
    period = 500e-12
    t, logic = clock(4 * period, 3, 390e-12, 6500e-12)
    _, hit = wave([2400e-12, 4400e-12], 6500e-12)
    data = {"time": t, "v(clk_logic)": logic, "v(lol_hit)": hit}
    assert digital.monitor_hits(data, VDD, period) == (1, 0)


def test_local_lag_of_the_sticky_clock():
    t, ref = clock(500e-12, 4, 100e-12, 2100e-12)
    _, local = clock(500e-12, 4, 112e-12, 2100e-12)
    data = {"time": t, "v(ref_rm)": ref, "v(xdut.local)": local}
    assert digital.local_lag(data, VDD) == pytest.approx(12e-12, abs=0.05e-12)


def test_local_lag_fails_on_a_sticky_clock_of_the_wrong_sense():
    # refx_rs driven in ref's sense makes local rise at ref's fall
    t, ref = clock(500e-12, 4, 100e-12, 2100e-12)
    _, local = clock(500e-12, 4, 362e-12, 2100e-12)
    data = {"time": t, "v(ref_rm)": ref, "v(xdut.local)": local}
    with pytest.raises(MeasureError, match="over 30 ps"):
        digital.local_lag(data, VDD)


def test_local_lag_fails_without_a_local_edge():
    t, ref = clock(500e-12, 4, 100e-12, 2100e-12)
    data = {"time": t, "v(ref_rm)": ref, "v(xdut.local)": np.zeros_like(t)}
    with pytest.raises(MeasureError, match="no ref_rm or no local edge"):
        digital.local_lag(data, VDD)


def test_clock_edges_skip_the_supply_ramp():
    t, clk = wave([350e-12, 600e-12, 850e-12], 1000e-12, start_high=True)
    ramp = np.clip(t / digital.SUPPLY_RAMP, 0, 1)
    edges = digital.clock_edges(t, clk * ramp, VDD)
    assert np.allclose(edges, [600e-12], atol=0.05e-12)


def test_deser4_deck_stops_after_its_cycles(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* stand-in file\n")
        monkeypatch.setenv(name, str(path))
    short = digital.deser4_deck(cycles=13)
    full = digital.deser4_deck()
    assert re.search(r"\.tran \S+ 6\.6000e-09 ", short)
    assert re.search(r"\.tran \S+ 7\.6000e-09 ", full)
    # the stimulus of the short deck is the full deck's, cut at its end
    def edges(text):
        times = []
        for wave in re.findall(r"pwl\(([^)]*)\)", text):
            values = wave.split()
            times += [float(value) for value in values[::2]]
        return sorted(times)

    stop = 6.6e-9
    inside = [time for time in edges(short) if time < stop]
    assert len(inside) > 40
    assert inside == [time for time in edges(full) if time < stop]


@pytest.mark.parametrize("cycles", [3, 23, "many"])
def test_deser4_deck_refuses_a_length_the_bits_do_not_cover(cycles):
    with pytest.raises((MeasureError, ValueError)):
        digital.deser4_deck(cycles=cycles)


def deser4_record(stop, wrong_bit=None):
    """An ideal deser4 run: words loaded at each falling clk_logic from the last four shifts of each side."""
    period = digital.PERIOD
    step = 1e-12
    clk = digital.edge_list(period, 20, 100e-12)
    clkx = clk + period / 2
    logic_falls = 1135e-12 + 2 * period * 2 * np.arange(4)
    logic_rises = np.sort(np.concatenate([[135e-12], logic_falls + 2 * period]))
    data = {"time": np.arange(0, stop, step)}

    def edges(rises, falls):
        return sorted(time for time in list(rises) + list(falls) if time < stop - 20e-12)

    data["v(clk)"] = wave(edges(clk, clk + period / 2), stop, step=step)[1]
    data["v(clkx)"] = wave(edges(clkx, clk), stop, start_high=True, step=step)[1]
    data["v(clk_logic)"] = wave(edges(logic_rises, logic_falls), stop, step=step)[1]
    for side, bits, shifts in (("a", digital.BITS_A, clk), ("b", digital.BITS_B, clkx)):
        rises, falls, high = digital.data_edges(bits, shifts, period)
        data[f"v(early_{side})"] = wave(edges(rises, falls), stop, start_high=high, step=step)[1]
        counts = [np.count_nonzero(shifts < load) for load in logic_falls]
        words = [(0, 0, 0, 0)] + [(0,) * max(0, 4 - count) + tuple(bits[max(0, count - 4):count]) for count in counts]
        for index in range(4):
            levels = [word[index] for word in words]
            # the load at 3.1 ns is the first with four shifts behind it
            if wrong_bit == (side, index):
                levels[2] = 1 - levels[2]
            changes = [load + 40e-12 for load, before, after in zip(logic_falls, levels, levels[1:]) if before != after]
            data[f"v({side}{index})"] = wave(edges(changes, []), stop, start_high=bool(levels[0]), step=step)[1]
    for name in ("early", "clk", "logic"):
        data[f"i(Vsense_{name})"] = np.full(data["time"].size, 1e-6)
    return data


def test_deser4_figures_take_one_checked_word_a_side_when_asked():
    # nine cycles: the first load with four shifts of each side behind it is read at about 4.1 ns
    short = deser4_record(4.6e-9)
    figures = digital.deser4_figures(short, VDD, least_words=2)
    assert figures["ok"] == 1 and figures["words"] == 2
    assert digital.deser4_figures(short, VDD)["ok"] == 0


def test_deser4_figures_fail_a_wrong_bit_in_the_one_word():
    for side in "ab":
        figures = digital.deser4_figures(deser4_record(4.6e-9, wrong_bit=(side, 2)), VDD, least_words=2)
        assert figures["ok"] == 0


def test_divider_decks_follow_the_period(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* stand-in file\n")
        monkeypatch.setenv(name, str(path))
    period = 1 / 1.8e9
    for text, length in ((digital.div4_deck(period=period), 100e-12 + digital.DIV4_CYCLES * period),
                         (digital.deser4_deck(period=period), 100e-12 + digital.DESER4_CYCLES * period)):
        tran = [row for row in text.splitlines() if row.startswith(".tran")][0]
        assert float(tran.split()[2]) == pytest.approx(length, rel=1e-3)


def test_deser4_measured_reads_at_its_period(monkeypatch):
    seen = []

    def figures(data, vdd, period=digital.PERIOD, least_words=4):
        seen.append(period)
        return {"ok": 1}

    monkeypatch.setattr(digital, "deser4_figures", figures)
    monkeypatch.setattr(digital, "first_full_load", lambda data, vdd: 1e-9)
    monkeypatch.setattr(digital, "_word_times", lambda data, vdd, after, edge="both": [])
    result = digital.deser4_measured({"time": np.zeros(2)}, VDD, period=1 / 1.8e9)
    assert seen == [pytest.approx(1 / 1.8e9)]
    assert result["after"] == pytest.approx(1e-9 + 0.5 / 1.8e9)
