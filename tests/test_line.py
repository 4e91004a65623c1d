import json
import pathlib
import re

import numpy as np
import pytest

from damtap import line, spice

VDD = 0.7


# band range and coverage

def test_band_range_known_answer():
    low, high = line.band_range_ghz([250.0, 230.0, 200.0])
    assert low == pytest.approx(2.0, rel=1e-9)
    assert high == pytest.approx(2.5, rel=1e-9)


def test_band_range_either_order_of_ends():
    assert line.band_range_ghz([200.0, 250.0]) == pytest.approx((2.0, 2.5))


@pytest.mark.parametrize("d16", [[250.0], [250.0, float("nan")], [250.0, -200.0], "garbled"])
def test_band_range_rejects_bad_input(d16):
    with pytest.raises(line.LineError):
        line.band_range_ghz(d16)


def test_covered_interval_joins_overlapping_bands():
    ranges = [(2.5, 2.8), (1.7, 2.0), (1.95, 2.3)]
    assert line.covered_interval(ranges, 2.0) == pytest.approx((1.7, 2.3))


def test_covered_interval_stops_at_a_gap():
    ranges = [(1.5, 1.7), (1.75, 2.2)]
    assert line.covered_interval(ranges, 2.0) == pytest.approx((1.75, 2.2))


def test_covered_interval_needs_the_target_covered():
    with pytest.raises(line.LineError, match="no band covers"):
        line.covered_interval([(1.5, 1.9), (2.05, 2.3)], 2.0)


@pytest.mark.parametrize("ranges", [[], [(2.0, 1.8)], [(1.8, "x")], [None]])
def test_covered_interval_rejects_garbled_ranges(ranges):
    with pytest.raises(line.LineError):
        line.covered_interval(ranges, 2.0)


def test_least_overlap_known_answer():
    # overlap 0.2 GHz against the narrower range of 1.0 GHz
    assert line.least_overlap_pct([(1.0, 2.0), (1.8, 3.0)]) == pytest.approx(20.0)


def test_least_overlap_picks_the_worst_pair_in_either_order():
    wide = [(1.0, 2.0), (1.8, 2.8), (2.75, 3.75)]
    assert line.least_overlap_pct(wide) == pytest.approx(5.0)
    assert line.least_overlap_pct(list(reversed(wide))) == pytest.approx(5.0)


def test_least_overlap_is_negative_for_a_gap():
    assert line.least_overlap_pct([(1.0, 2.0), (2.1, 3.1)]) == pytest.approx(-10.0)


def test_least_overlap_needs_two_bands():
    with pytest.raises(line.LineError):
        line.least_overlap_pct([(1.0, 2.0)])


# band table from synthetic edges

def synthetic_run(tau_low, tau_high, descending=False, buffer_ps=9.0, element_1_ps=None):
    """Edges through a line whose element delay is linear in vtune, on the vtune staircase."""
    slot = line.schedule([0, 3], [360e-12, 360e-12])[1 if descending else 0]
    times = [slot["start"]] + [time + line.STEP for time, _ in slot["steps"]]
    levels = [slot["from"]] + [level for _, level in slot["steps"]]

    def delay_at(time, index):
        if index == 0 and element_1_ps is not None:
            return element_1_ps * 1e-12
        share = levels[int(np.searchsorted(times, time, side="right")) - 1]
        return (tau_low + (tau_high - tau_low) * (share - 0.1) / 0.8) * 1e-12

    samples = []
    launch = slot["first"]
    while launch <= slot["last"] + 1e-15:
        crossings = [launch]
        for index in range(line.TAPS + 1):
            crossings.append(crossings[-1] + delay_at(crossings[-1], index))
        tap = np.array(crossings[1:])
        samples.append({"start": launch, "tap": tap, "control": tap + buffer_ps * 1e-12})
        launch += line.PERIOD / 2
    return slot, samples


@pytest.mark.parametrize("descending", [False, True])
def test_band_table_known_answer(descending):
    slot, samples = synthetic_run(20.0, 12.0, descending)
    grid = np.linspace(0.1, 0.9, 5)
    table = line.band_table(slot, samples, grid, VDD)
    expected_tau = 20.0 - 8.0 * (grid - 0.1) / 0.8
    assert table["tau_ps"] == pytest.approx(expected_tau, abs=0.05)
    assert table["d16_ps"] == pytest.approx(16 * expected_tau, abs=0.5)
    assert table["cd17n_ps"] == pytest.approx(17 * expected_tau + 9.0, abs=0.5)
    assert table["cp_ps"][0][0] == pytest.approx(20.0 + 9.0, abs=0.05)
    assert table["control_buffer_ps"] == pytest.approx([9.0] * 5, abs=1e-6)
    # 8 ps over 0.8 of 0.7 V, falling
    assert table["tau_gain_ps_per_v"] == pytest.approx([-8.0 / (0.8 * VDD)] * 5, rel=0.02)


def test_hold_shares_leave_out_an_element_that_does_not_tune():
    slot, samples = synthetic_run(20.0, 12.0, element_1_ps=13.0)
    low = line.element_delays(samples[0])
    high = line.element_delays(samples[-1])
    shares = line.hold_shares(samples, slot["holds"], low, high)
    assert shares == pytest.approx([0.25, 0.5, 0.75], abs=1e-6)


def test_hold_shares_need_crossings_in_every_hold():
    slot, samples = synthetic_run(20.0, 12.0)
    low = line.element_delays(samples[0])
    high = line.element_delays(samples[-1])
    short = [(start, start + 10e-12, level) for start, _, level in slot["holds"]]
    with pytest.raises(line.ScheduleError, match="element crossings"):
        line.hold_shares(samples, short, low, high)


def test_hold_shares_reject_garbled_end_delays():
    slot, samples = synthetic_run(20.0, 12.0)
    low = line.element_delays(samples[0])
    high = line.element_delays(samples[-1])
    high[3] = np.nan
    with pytest.raises(line.LineError, match="non-finite"):
        line.hold_shares(samples, slot["holds"], low, high)
    with pytest.raises(line.LineError, match="seventeen"):
        line.hold_shares(samples, slot["holds"], low[:5], high[:5])


def test_band_table_needs_complete_end_edges():
    slot, samples = synthetic_run(20.0, 12.0)
    samples[-1]["tap"][10:] = np.nan
    with pytest.raises(line.ScheduleError, match="did not reach"):
        line.band_table(slot, samples, np.linspace(0.1, 0.9, 5), VDD)


# edges in waveforms

def step_waves(start, delays, vdd=VDD):
    t = np.arange(0, 1e-9, 0.25e-12)
    waves = {"time": t}

    def edge(at):
        return vdd * np.clip((t - at) / 10e-12 + 0.5, 0, 1)

    waves["v(ref)"] = edge(start)
    times = start + np.cumsum(delays)
    for k in range(1, line.TAPS + 1):
        waves[f"v(xl.p{k})"] = edge(times[k - 1])
        waves[f"v(cp{k})"] = edge(times[k - 1] + 9e-12)
    waves["v(xl.d17p)"] = edge(times[line.TAPS])
    waves["v(xl.cd17p)"] = edge(times[line.TAPS] + 9e-12)
    return t, waves, times


def test_edge_sample_known_answer():
    delays = np.full(line.TAPS + 1, 16e-12)
    t, waves, times = step_waves(line.FIRST_EDGE, delays)
    sample = line.edge_sample(t, waves, line.FIRST_EDGE, VDD, t[-1])
    assert sample["start"] == pytest.approx(line.FIRST_EDGE, abs=0.05e-12)
    assert sample["tap"] == pytest.approx(times, abs=0.05e-12)
    assert sample["control"] - sample["tap"] == pytest.approx(np.full(17, 9e-12), abs=0.05e-12)


def test_edge_sample_ignores_falling_edges():
    delays = np.full(line.TAPS + 1, 16e-12)
    t, waves, times = step_waves(line.FIRST_EDGE, delays)
    waves["v(xl.p5)"] = VDD - waves["v(xl.p5)"]
    sample = line.edge_sample(t, waves, line.FIRST_EDGE, VDD, t[-1])
    assert np.all(np.isnan(sample["tap"][4:]))


def test_edge_sample_rejects_a_missing_waveform():
    delays = np.full(line.TAPS + 1, 16e-12)
    t, waves, _ = step_waves(line.FIRST_EDGE, delays)
    del waves["v(cp7)"]
    with pytest.raises(line.LineError, match="cp7"):
        line.edge_sample(t, waves, line.FIRST_EDGE, VDD, t[-1])


# schedule and table files

def test_schedule_alternates_the_staircase_and_keeps_slots_apart():
    crossings = [300e-12, 320e-12, 340e-12]
    slots = line.schedule([0, 1, 2], crossings)
    assert [slot["from"] for slot in slots] == [0.1, 0.9, 0.1]
    assert [level for _, level in slots[1]["steps"]] == pytest.approx([0.7, 0.5, 0.3, 0.1])
    for slot, crossing in zip(slots, crossings):
        assert slot["stair"][0] >= slot["first"] + crossing
        assert slot["steps"][-1][0] + line.STEP + line.FINAL_SETTLE <= slot["last"] + 1e-15
        for start, end, _ in slot["holds"]:
            assert end - start >= line.STAIR - line.STEP - 1e-15
    for before, after in zip(slots, slots[1:]):
        assert after["first"] >= before["end"] + line.BAND_SETTLE


def test_schedule_rejects_unknown_bands():
    with pytest.raises(line.LineError):
        line.schedule([8], [300e-12])


def test_table_round_trip(tmp_path):
    table = {"corner": "tt", "vdd": VDD, "temp": 27, "vtune_v": [0.07, 0.63], "window": [0.1, 0.9],
             "bands": {0: {"tau_ps": [16.0, 12.0], "d16_ps": [256.0, 192.0], "cd17n_ps": [280.0, 215.0],
                           "control_buffer_ps": [9.0, 8.5], "cp_ps": [[1.0], [1.0]], "cn_ps": [[1.0], [1.0]]}}}
    path = tmp_path / "table.json"
    line.save_table(table, path)
    assert line.load_table(path) == table


def test_load_table_rejects_garbled_files(tmp_path):
    path = tmp_path / "table.json"
    path.write_text("{not json")
    with pytest.raises(line.LineError, match="garbled"):
        line.load_table(path)
    path.write_text(json.dumps({"vtune_v": [0.1, 0.2], "bands": {"0": {"tau_ps": [1.0]}}}))
    with pytest.raises(line.LineError):
        line.load_table(path)
    with pytest.raises(line.LineError, match="missing"):
        line.load_table(tmp_path / "absent.json")


# vtune capacitance

def synthetic_ramp(capacitance, slope=0.35e9, kick=5e-15, window=250e-12, start=0.0, end=2e-9):
    """vtune ramp, and the source current of a line whose charge also swings with its own cycle."""
    t = np.linspace(start, end, 40001)
    vtune = 0.0 + slope * (t - start)
    charge = np.cumsum(capacitance(vtune)) * (vtune[1] - vtune[0])
    charge = charge + kick * np.sin(2 * np.pi * t / window) * (1 + vtune)
    current = -np.gradient(charge, t)
    return t, vtune, current


def test_vtune_capacitance_known_answer():
    def capacitance(v):
        return 100e-15 - 80e-15 * v
    t, vtune, current = synthetic_ramp(capacitance)
    points = np.array([0.15, 0.35, 0.55])
    measured = line.vtune_capacitance(t, vtune, current, 0.0, 2e-9, 250e-12, points)
    assert measured == pytest.approx(capacitance(points), rel=0.03)


def test_vtune_capacitance_either_ramp_direction():
    def capacitance(v):
        return 60e-15 + 40e-15 * v
    t, vtune, current = synthetic_ramp(capacitance)
    points = np.array([0.2, 0.5])
    rising = line.vtune_capacitance(t, vtune, current, 0.0, 2e-9, 250e-12, points)
    falling = line.vtune_capacitance(t, vtune[::-1].copy(), -current[::-1].copy(), 0.0, 2e-9, 250e-12, points)
    assert rising == pytest.approx(capacitance(points), rel=0.03)
    assert falling == pytest.approx(capacitance(points), rel=0.03)


def test_vtune_capacitance_catches_a_swapped_sign():
    t, vtune, current = synthetic_ramp(lambda v: np.full_like(v, 50e-15))
    with pytest.raises(line.LineError, match="gives charge back"):
        line.vtune_capacitance(t, vtune, -current, 0.0, 2e-9, 250e-12, [0.3])


def test_vtune_capacitance_rejects_bad_input():
    t, vtune, current = synthetic_ramp(lambda v: np.full_like(v, 50e-15))
    with pytest.raises(line.LineError):
        line.vtune_capacitance(t, vtune[:-1], current, 0.0, 2e-9, 250e-12, [0.3])
    with pytest.raises(line.LineError):
        line.vtune_capacitance(t, vtune, current, 0.0, 3e-9, 250e-12, [0.3])
    with pytest.raises(line.LineError, match="outside"):
        line.vtune_capacitance(t, vtune, current, 0.0, 2e-9, 250e-12, [0.69])
    with pytest.raises(line.LineError, match="does not ramp"):
        line.vtune_capacitance(t, np.full_like(t, 0.3), current, 0.0, 2e-9, 250e-12, [0.3])
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(line.LineError):
        line.vtune_capacitance(t, vtune, bad, 0.0, 2e-9, 250e-12, [0.3])


def test_cap_schedule_alternates_the_ramp_and_keeps_slots_apart():
    slots = line.cap_schedule([0, 5, 7])
    assert [slot["band"] for slot in slots] == [0, 5, 7]
    assert slots[0]["from"] < slots[0]["to"] and slots[1]["from"] > slots[1]["to"]
    for before, after in zip(slots, slots[1:]):
        assert after["from"] == before["to"]
        assert after["ramp"][0] - before["ramp"][1] == pytest.approx(line.CAP_SETTLE)
    with pytest.raises(line.LineError):
        line.cap_schedule([8])


def test_cap_deck_ramps_vtune_and_runs_past_the_last_ramp(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* stand-in file\n")
        monkeypatch.setenv(name, str(path))
    slots = line.cap_schedule([2, 6])
    text = line.cap_deck(slots)
    tran = [row for row in text.splitlines() if row.startswith(".tran")][0]
    stop_ps = float(tran.split()[2].rstrip("p"))
    assert stop_ps == pytest.approx((slots[-1]["ramp"][1] + line.CAP_TAIL) * 1e12, abs=0.1)
    vtune = [row for row in text.splitlines() if row.startswith("vtune ")][0]
    assert "{-0.05*vdd}" in vtune and "{1.05*vdd}" in vtune
    assert "wrdata cap.txt v(vtune) i(vtune)" in text and "echo cap_done = 1" in text
    bit2 = [row for row in text.splitlines() if row.startswith("vb2 ")][0]
    assert "{vdd}" in bit2


# schedules at other reference periods

PERIOD_18 = 1 / 1.8e9


def run_on(slot, tau_low, tau_high, period):
    """Edges of a line with element delay linear in vtune through one slot at the given period."""
    times = [slot["start"]] + [time + line.STEP for time, _ in slot["steps"]]
    levels = [slot["from"]] + [level for _, level in slot["steps"]]
    low, high = sorted((slot["from"], slot["to"]))

    def delay_at(time):
        share = levels[int(np.searchsorted(times, time, side="right")) - 1]
        return (tau_low + (tau_high - tau_low) * (share - low) / (high - low)) * 1e-12

    samples = []
    launch = slot["first"]
    while launch <= slot["last"] + 1e-15:
        crossings = [launch]
        for _ in range(line.TAPS + 1):
            crossings.append(crossings[-1] + delay_at(crossings[-1]))
        tap = np.array(crossings[1:])
        samples.append({"start": launch, "tap": tap, "control": tap + 9e-12})
        launch += period / 2
    return samples


def test_next_launch_and_clock_follow_the_period():
    half = PERIOD_18 / 2
    assert line.next_launch(line.FIRST_EDGE + 1e-12, PERIOD_18) == pytest.approx(line.FIRST_EDGE + half)
    assert line.next_launch(line.FIRST_EDGE + 1e-12) == pytest.approx(line.FIRST_EDGE + 250e-12)
    points = line.clock_points(3e-9, True, PERIOD_18)
    middles = [(a[0] + b[0]) / 2 for a, b in zip(points[2::2], points[3::2])]
    assert np.diff(middles) == pytest.approx(np.full(len(middles) - 1, half), rel=1e-9)
    assert line.family_of(line.FIRST_EDGE + 3 * half, PERIOD_18) == "n"
    assert line.family_of(line.FIRST_EDGE + 4 * half, PERIOD_18) == "p"


def test_schedule_at_the_default_period_is_the_one_at_2_ghz():
    crossings = [300e-12, 320e-12]
    assert line.schedule([0, 1], crossings) == line.schedule([0, 1], crossings, period=500e-12)


def test_schedule_fails_plainly_for_a_half_period_longer_than_a_crossing():
    with pytest.raises(line.ScheduleError, match="half period of 278 ps is longer than its 270 ps crossing"):
        line.schedule([0], [270e-12], period=PERIOD_18)
    # a slot without inner points holds nothing, so it needs no check
    assert len(line.schedule([0], [270e-12], grid=[0.1, 0.9], period=PERIOD_18)) == 1
    for bad in (0.0, -500e-12, float("nan")):
        with pytest.raises(line.LineError, match="period must be positive"):
            line.schedule([0], [270e-12], period=bad, aligned=True)


@pytest.mark.parametrize("period", [PERIOD_18, 500e-12, 1 / 2.1e9])
def test_aligned_holds_each_begin_before_a_launch_and_outlast_its_crossings(period):
    crossing = 270e-12
    slots = line.schedule([0, 1], [crossing, crossing], period=period, aligned=True)
    for slot in slots:
        assert [level for _, _, level in slot["holds"]] == pytest.approx(
            [0.3, 0.5, 0.7] if slot["from"] < slot["to"] else [0.7, 0.5, 0.3])
        ends = [slot["stair"][0]] + [end for _, end, _ in slot["holds"]]
        for (begin, end, _), (step_time, _), before in zip(slot["holds"], slot["steps"], ends):
            launch = line.next_launch(begin, period)
            assert launch - begin == pytest.approx(line.LAUNCH_LEAD)
            assert end >= launch + line.COVER_ELEMENTS * crossing / 17 - 1e-15
            assert step_time == pytest.approx(begin - line.STEP)
            assert step_time >= before - 1e-15
        assert slot["steps"][-1][0] == pytest.approx(slot["holds"][-1][1])
        assert slot["steps"][-1][0] + line.STEP + line.FINAL_SETTLE <= slot["last"] + 1e-15


@pytest.mark.parametrize("tau_low, tau_high", [(9.0, 6.0), (16.0, 11.0)])
def test_aligned_schedule_measures_a_fast_band_at_1_8_ghz(tau_low, tau_high):
    # a line crossing in 100 to 160 ps is idle for over half of each 278 ps half period
    slot = line.schedule([0], [270e-12], period=PERIOD_18, aligned=True)[0]
    samples = run_on(slot, tau_low, tau_high, PERIOD_18)
    grid = np.linspace(0.1, 0.9, 5)
    table = line.band_table(slot, samples, grid, VDD)
    expected = tau_low + (tau_high - tau_low) * (grid - 0.1) / 0.8
    assert table["tau_ps"] == pytest.approx(expected, abs=0.05)


def test_spread_holds_at_1_8_ghz_can_miss_every_crossing():
    # Spread holds with the 1.8 GHz edges and a crossing bound that passes the check: a line of
    # 100 ps at the top of vtune leaves the hold at 0.7 of vdd between edges, as at ff in band 0.
    slot = line.schedule([0], [300e-12], period=PERIOD_18)[0]
    samples = run_on(slot, 6.0, 4.8, PERIOD_18)
    low, high = line.element_delays(samples[0]), line.element_delays(samples[-1])
    with pytest.raises(line.ScheduleError, match="only 0 element crossings"):
        line.hold_shares(samples, slot["holds"], low, high)


def test_cap_span_follows_the_half_period():
    assert line.cap_span() == ((-0.05, 1.05), pytest.approx(2e-9))
    assert line.cap_span(1 / 2.1e9) == ((-0.05, 1.05), pytest.approx(2e-9))
    (low, high), length = line.cap_span(PERIOD_18)
    rate = 1.1 / 2e-9
    assert low == pytest.approx(0.1 - rate * (PERIOD_18 / 2 + line.CAP_GUARD), rel=1e-9)
    assert high == pytest.approx(0.9 + rate * (PERIOD_18 / 2 + line.CAP_GUARD), rel=1e-9)
    assert length == pytest.approx((high - low) / rate, rel=1e-9)
    assert low == pytest.approx(-0.0638, abs=1e-4)
    for bad in (0.0, -500e-12):
        with pytest.raises(line.LineError, match="positive"):
            line.cap_span(bad)


def test_cap_ramp_reaches_the_window_ends_at_1_8_ghz():
    def capacitance(v):
        return 90e-15 - 60e-15 * v
    window = PERIOD_18 / 2
    ends = np.array([0.1, 0.9])
    # the fixed span of 2.0 GHz leaves the window's ends out of the measured span
    t, vtune, current = synthetic_ramp(capacitance, slope=1.1 / 2e-9, window=window, end=2e-9)
    vtune = vtune - 0.05
    with pytest.raises(line.LineError, match="outside"):
        line.vtune_capacitance(t, vtune, current, 0.0, 2e-9, window, ends)
    (low, high), length = line.cap_span(PERIOD_18)
    t, vtune, current = synthetic_ramp(capacitance, slope=(high - low) / length, window=window, end=length)
    vtune = vtune + low
    current = -np.gradient(np.cumsum(capacitance(vtune)) * (vtune[1] - vtune[0])
                           + 5e-15 * np.sin(2 * np.pi * t / window) * (1 + vtune), t)
    measured = line.vtune_capacitance(t, vtune, current, 0.0, length, window, ends)
    assert measured == pytest.approx(capacitance(ends), rel=0.03)


def test_cap_schedule_at_1_8_ghz_ramps_further():
    slots = line.cap_schedule([2, 6], PERIOD_18)
    (low, high), length = line.cap_span(PERIOD_18)
    assert (slots[0]["from"], slots[0]["to"]) == (low, high)
    assert (slots[1]["from"], slots[1]["to"]) == (high, low)
    for slot in slots:
        assert slot["ramp"][1] - slot["ramp"][0] == pytest.approx(length)


def test_run_line_steps_down_after_a_lost_time_step(tmp_path, monkeypatch):
    used = []

    def lost_until_smallest(deck, folder, name, measures):
        step = re.search(r"^\.tran \S+ \S+ 0 (\S+)", deck, re.MULTILINE).group(1)
        used.append((step, pathlib.Path(folder).name))
        if step != "0.75p":
            raise spice.SpiceError("ngspice failed in line.log: timestep too small")
        raise spice.SpiceError("ngspice failed in line.log: singular matrix")

    monkeypatch.setattr(spice, "run", lost_until_smallest)
    monkeypatch.setattr(line, "deck", lambda slots, max_step, period: f"* line\n.tran 1p 10n 0 {max_step} uic\n")
    with pytest.raises(spice.SpiceError, match="singular"):
        line.run_line(tmp_path / "run1", [0], [0.1, 0.9], [100e-12], 0.7, line.MAX_STEP)
    assert used == [("3p", "run1"), ("1.5p", "run1_step_1.5p"), ("0.75p", "run1_step_0.75p")]

    used.clear()
    with pytest.raises(spice.SpiceError, match="timestep"):
        monkeypatch.setattr(line, "RETRY_STEPS", ("1.5p",))
        line.run_line(tmp_path / "run1", [0], [0.1, 0.9], [100e-12], 0.7, line.COLD_STEP)
    assert used == [("1.5p", "run1")]
