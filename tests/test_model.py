import numpy as np
import pytest

import model_tables
from model_tables import CUP_SHARE, VDD, d16
from damtap import model
from damtap.model import LoopModel

HALF_PS = 250.0
FAST = (0, 1, 0, 0, 0)
FINE = (0, 1, 1, 0, 0)
IDLE = (0, 0, 0, 0, 0)


def vtune_for(error_ps, band=3):
    """vtune at which the synthetic line sits error_ps from T/2 at 2 GHz."""
    return 0.35 + (d16(band, 0.35) - HALF_PS - error_ps) / -model_tables.GAIN_PS_PER_V


def build(error_ps=0.0, band=3, tables=None, **options):
    tables = model_tables.make() if tables is None else tables
    return LoopModel(tables, 2.0e9, 27.0, band, vtune_for(error_ps, band), **options)


# share equation

def test_share_against_hand_arithmetic():
    # cint 0.9 pF at 0.3 V and 2 fF at 0.7 V: (0.9 * 0.3 + 0.002 * 0.7) / 0.902
    vtune, reservoir = model.share(0.3, 0.7, 2e-15 / (2e-15 + 0.9e-12))
    assert vtune == pytest.approx(0.27140 / 0.902, abs=1e-12)
    assert reservoir == vtune


def test_share_ratio_reproduces_the_measured_step():
    tables = model_tables.make()
    up, down = model.share_ratios(tables.share_ratios(), tables.step_temperatures, tables.step_vtunes,
                                  tables.step_vtunes[2], 27.0)
    assert up * (VDD - tables.step_vtunes[2]) * 1e3 == pytest.approx(tables.up_mv[0, 2])
    assert down * tables.step_vtunes[2] * 1e3 == pytest.approx(tables.dn_mv[0, 2])


# fast mode

def test_fast_mode_slew_of_a_slow_line_counts_up_events():
    loop = build(error_ps=40.0, half_periods=True)
    start = loop.vtune_v
    for _ in range(5):
        loop.logic_cycle(3, *FAST)
    record = loop.record()
    assert record["up_events"].tolist() == [8] * 5
    assert record["down_events"].tolist() == [0] * 5
    # forty precharged shares: vdd - v shrinks by (1 - a) each
    expected = VDD - (VDD - start) * (1 - CUP_SHARE) ** 40
    assert loop.vtune_v == pytest.approx(expected, abs=1e-12)


def test_fast_mode_slew_of_a_fast_line_counts_down_events():
    loop = build(error_ps=-40.0)
    start = loop.vtune_v
    for _ in range(3):
        loop.logic_cycle(3, *FAST)
    record = loop.record()
    assert record["down_events"].tolist() == [8] * 3
    assert record["up_events"].tolist() == [0] * 3
    assert loop.vtune_v == pytest.approx(start * (1 - CUP_SHARE) ** 24, abs=1e-12)


def test_pump_disabled_moves_nothing():
    loop = build(error_ps=40.0)
    start = loop.vtune_v
    loop.logic_cycle(3, *IDLE)
    assert loop.vtune_v == start
    assert loop.record()["up_events"][0] == 0


# fine mode

def test_fine_mode_shares_shrink_by_the_reservoir_share_when_decisions_alternate():
    # a 5 ps duty error makes the p-halves read slow and the n-halves fast near lock
    loop = build(error_ps=0.0, duty_error_ps=5.0, half_periods=True)
    loop._state[model.UP_RESERVOIR] = VDD
    loop._state[model.DOWN_RESERVOIR] = 0.0
    start = loop.vtune_v
    loop.logic_cycle(3, *FINE)
    halves = loop.half_record()
    steps = np.diff(np.concatenate([[start], halves["vtune_v"]]))
    assert halves["early"].tolist() == [1, 0] * 4
    assert steps[0] == pytest.approx(-CUP_SHARE * start, rel=1e-9)
    # later steps fall below the rounding of vtune itself
    for before, after in zip(steps[1:4], steps[2:4]):
        assert after / before == pytest.approx(-CUP_SHARE, rel=1e-6)


def test_refresh_steps_shrink_by_cint_over_cint_plus_c():
    loop = build(error_ps=40.0)
    steps = []
    for _ in range(4):
        before = loop.vtune_v
        loop.logic_cycle(3, 0, 1, 1, 1, 0)
        steps.append(loop.vtune_v - before)
    assert all(step > 0 for step in steps)
    for before, after in zip(steps, steps[1:]):
        assert after / before == pytest.approx(1 - CUP_SHARE, rel=1e-9)


@pytest.mark.parametrize("error_ps, refresh, sign", [(40.0, (1, 0), 1), (-40.0, (0, 1), -1)])
def test_one_refresh_is_one_step_of_its_sign_in_the_slot(error_ps, refresh, sign):
    loop = build(error_ps=error_ps, half_periods=True)
    start = loop.vtune_v
    loop.logic_cycle(3, 0, 1, 1, *refresh)
    loop.logic_cycle(3, *FINE)
    vtunes = np.concatenate([[start], loop.half_record()["vtune_v"]])
    moves = np.nonzero(np.abs(np.diff(vtunes)) > 1e-9)[0]
    assert moves.tolist() == [model.REFRESH_HALF]
    step = vtunes[model.REFRESH_HALF + 1] - vtunes[model.REFRESH_HALF]
    expected = CUP_SHARE * (VDD - start) if sign > 0 else -CUP_SHARE * start
    assert step == pytest.approx(expected, rel=1e-9)
    assert loop.record()["refreshes"].tolist() == [1, 0]


def test_refresh_against_the_decision_waits_for_its_share():
    # cup precharged while the line reads fast: nothing moves up until a slow decision
    loop = build(error_ps=-40.0, half_periods=True)
    start = loop.vtune_v
    loop.logic_cycle(3, 0, 1, 1, 1, 0)
    assert loop.vtune_v == pytest.approx(start, abs=1e-12)
    assert loop._state[model.UP_RESERVOIR] == VDD


# leakage and preset

@pytest.mark.parametrize("rate", [10.0, -4.0])
def test_leakage_integrates_over_known_time(rate):
    loop = build(error_ps=0.0, tables=model_tables.make(leak=rate))
    start = loop.vtune_v
    for _ in range(100):
        loop.logic_cycle(3, *IDLE)
    # 100 logic cycles of 2 ns
    assert loop.time_ns == pytest.approx(200.0)
    assert loop.vtune_v - start == pytest.approx(rate * 1e-6 * 200.0, rel=1e-9)


def test_preset_relaxes_to_mid_supply_with_its_time_constant():
    tables = model_tables.make()
    loop = LoopModel(tables, 2.0e9, 27.0, 3, 0.1)
    cycles = 27  # 54 ns, four time constants of 13.5 ns
    for _ in range(cycles):
        loop.logic_cycle(3, 1, 0, 0, 0, 0)
    expected = VDD / 2 + (0.1 - VDD / 2) * np.exp(-2 * cycles / 13.5)
    assert loop.vtune_v == pytest.approx(expected, abs=1e-9)


# detector

def test_decision_sign():
    slow = build(error_ps=3.0)
    fast = build(error_ps=-3.0)
    assert slow.logic_cycle(3, *IDLE)[:2] == (0, 0)
    assert fast.logic_cycle(3, *IDLE)[:2] == (15, 15)
    slow.logic_cycle(3, *FAST)
    fast.logic_cycle(3, *FAST)
    assert slow.vtune_v > vtune_for(3.0)
    assert fast.vtune_v < vtune_for(-3.0)


def test_detector_offset_moves_the_flip():
    # the flip skew is +1 ps, so a line 0.5 ps slow already reads early
    loop = build(error_ps=0.5, tables=model_tables.make(offset=1.0))
    assert loop.logic_cycle(3, *IDLE)[:2] == (15, 15)
    loop = build(error_ps=1.5, tables=model_tables.make(offset=1.0))
    assert loop.logic_cycle(3, *IDLE)[:2] == (0, 0)


def test_words_take_the_deserialiser_alignment():
    history = np.zeros(16, dtype=np.int64)
    for index in (5, 9):
        history[index] = 1
    for index in (6, 10):
        history[index] = 1
    pd_a, pd_b = model.words(history, 0)
    assert pd_a == 0b0101
    assert pd_b == 0b1010
    pd_a, pd_b = model.words(history, 1)
    assert pd_a == 0b1010
    assert pd_b == 0b0100


def test_words_lag_the_decisions_by_half_a_cycle():
    loop = build(error_ps=3.0)
    assert loop.logic_cycle(3, *IDLE)[:2] == (0, 0)
    loop.set_frequency(0.5e12 / (HALF_PS + 6.0))
    # the line now reads fast: the first word holds two old and two new decisions
    assert loop.logic_cycle(3, *IDLE)[:2] == (0b1100, 0b1100)
    assert loop.logic_cycle(3, *IDLE)[:2] == (15, 15)


# monitor

@pytest.mark.parametrize("error_ps, trips", [(16.0, 0), (17.5, 1), (-14.0, 0), (-15.5, 1)])
def test_monitor_window(error_ps, trips):
    loop = build(error_ps=error_ps)
    assert loop.logic_cycle(3, *IDLE)[2] == 0
    assert loop.logic_cycle(3, *IDLE)[2] == trips


# line interpolation

def test_line_interpolation_at_and_between_grid_points():
    tables = model_tables.make(temperatures=(-40.0, 125.0), line_temperature_slope=1e-3)
    arrays = tables.model_arrays()
    grid = tables.line_vtunes

    def delay(vtune, temperature):
        return model.line_delays(arrays["line"], arrays["line_temperatures"], grid, 2, vtune, temperature)[0]

    assert delay(grid[1], -40.0) == pytest.approx(tables.line[0, 0, 2, 1])
    middle = (grid[1] + grid[2]) / 2
    assert delay(middle, 125.0) == pytest.approx((tables.line[0, 1, 2, 1] + tables.line[0, 1, 2, 2]) / 2)
    assert delay(grid[1], 42.5) == pytest.approx((tables.line[0, 0, 2, 1] + tables.line[0, 1, 2, 1]) / 2)
    # held at the ends of the grids
    assert delay(0.0, 200.0) == pytest.approx(tables.line[0, 1, 2, 0])


def test_band_outside_the_table_fails():
    loop = build()
    with pytest.raises(model.ModelError):
        loop.logic_cycle(8, *FAST)
    with pytest.raises(model.ModelError):
        loop.set_frequency(0.0)


# closed loop

def test_closed_loop_fast_mode_reaches_a_bounded_ripple():
    """Preset, then fast mode from a controller that releases the pump once vtune is mid-supply."""
    tables = model_tables.make()
    loop = LoopModel(tables, 2.0e9, 27.0, 4, 0.12)
    cycles = {"count": 0}

    def controller(pd_a, pd_b, lol_hit):
        cycles["count"] += 1
        preset = cycles["count"] <= 20
        return 4, int(preset), int(not preset), 0, 0, 0

    model.drive(loop, controller, 400)
    errors = loop.record()["error_ps"]
    # settles from about +25 ps, then dithers within two of its largest steps
    largest = CUP_SHARE * VDD * -model_tables.GAIN_PS_PER_V * 1e0
    assert abs(errors[20]) > 10
    assert np.ptp(errors[-100:]) <= 2 * largest
    assert abs(np.mean(errors[-100:])) < largest


# settling figures

def ramp(sign):
    times = np.arange(0, 20.0, 0.5)
    return times, sign * np.clip(10.0 - times, -0.5, None)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_ramp_is_interpolated(sign):
    # a four-cycle average of 10 - t reads 10.75 - t, which passes 1 ps at 9.75 ns
    times, errors = ramp(sign)
    assert model.settling_ns(times, errors, 0.0) == pytest.approx(9.75)
    assert model.settling_ns(times, errors, 2.0) == pytest.approx(7.75)


def test_settling_takes_the_last_exit_from_the_band():
    times, errors = ramp(1)
    errors[30] = 8.0
    assert model.settling_ns(times, errors, 0.0) > 15.0


def test_settling_fails_when_the_record_ends_outside():
    times, errors = ramp(1)
    with pytest.raises(model.ModelError):
        model.settling_ns(times[:18], errors[:18], 0.0)


def test_t63_of_a_ramp():
    times, errors = ramp(-1)
    assert model.t63_ns(times, errors, 0.0, 10.0) == pytest.approx(10.0 - 10.0 * np.exp(-1.0))
    with pytest.raises(model.ModelError):
        model.t63_ns(times[:5], errors[:5], 0.0, 10.0)


def test_settling_rejects_garbled_records():
    with pytest.raises(model.ModelError):
        model.settling_ns([0.0, 1.0], [1.0], 0.0)
    with pytest.raises(model.ModelError):
        model.settling_ns([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [1.0, np.nan, 1, 1, 1, 1], 0.0)


# figures from the tables

def test_step_extremes_against_the_linear_line():
    # 180 ps/V and a = 2/902: up steps shrink and down steps grow with vtune
    tables = model_tables.make()
    largest, smallest = model.step_extremes(tables, 3, 27.0, (1 / 8, 7 / 8))
    gain = -model_tables.GAIN_PS_PER_V
    assert largest == pytest.approx(gain * CUP_SHARE * 0.6125, rel=1e-6)
    assert smallest == pytest.approx(gain * CUP_SHARE * 0.0875, rel=1e-6)


def test_band_at_picks_the_band_locking_nearest_mid_vtune():
    tables = model_tables.make(temperatures=(27.0, 125.0))
    assert model.band_at(tables, 27.0, 2.0e9) == 3
    # T/2 = 263.2 ps: band 4 reaches it at 0.36 V, band 3 at 0.28 V
    assert model.band_at(tables, 125.0, 1.9e9) == 4
    with pytest.raises(model.ModelError):
        model.band_at(tables, 60.0)
    with pytest.raises(model.ModelError):
        model.band_at(tables, 27.0, 1.0e9)


def test_fine_mode_held_by_single_refreshes_against_leakage():
    """A word of one sign earns one refresh of the opposite correction, as the drift tracking does."""
    tables = model_tables.make(leak=20.0)
    held = LoopModel(tables, 2.0e9, 27.0, 3, 0.35)
    drifting = LoopModel(tables, 2.0e9, 27.0, 3, 0.35)
    for loop in (held, drifting):
        for _ in range(50):
            loop.logic_cycle(3, *FAST)

    def tracking(pd_a, pd_b, lol_hit):
        return 3, 0, 1, 1, int(pd_a == 0 and pd_b == 0), int(pd_a == 15 and pd_b == 15)

    model.drive(held, tracking, 3000)
    model.drive(drifting, lambda pd_a, pd_b, lol_hit: (3, 0, 1, 1, 0, 0), 3000)
    step = -model_tables.GAIN_PS_PER_V * CUP_SHARE * 0.35
    errors = held.record()["error_ps"][550:]
    assert held.record()["refreshes"][50:].sum() >= 10
    assert np.ptp(errors) <= 3 * step
    assert abs(np.mean(errors)) < step
    # 20 uV/ns over 6 us moves vtune far more than the refreshes allow for
    assert drifting.error_ps < -5.0


# packed calls

def _cycles_by_call(loop, controls, temperatures):
    words = None
    for temperature in temperatures:
        loop.set_temperature(temperature)
        words = loop.logic_cycle(*controls)
    return words


@pytest.mark.parametrize("controls", [(3, *FAST), (3, *FINE), (3, 1, 0, 0, 0, 0), (3, 0, 1, 1, 1, 0)])
def test_held_run_matches_cycle_by_cycle_calls(controls):
    temperatures = 27.0 + 60.0 * np.arange(300) / 300
    tables = model_tables.make(temperatures=(-40.0, 27.0, 125.0), line_temperature_slope=1e-3, leak=-2.0)
    by_call = build(error_ps=12.0, tables=tables, half_periods=True)
    held = build(error_ps=12.0, tables=tables, half_periods=True)
    words = _cycles_by_call(by_call, controls, temperatures)
    assert held.run_held(*controls, 300, temperatures) == words
    for name, values in by_call.record().items():
        assert np.array_equal(held.record()[name], values), name
    for name, values in by_call.half_record().items():
        assert np.array_equal(held.half_record()[name], values), name
    assert held.vtune_v == by_call.vtune_v and held.error_ps == by_call.error_ps


def test_held_run_grows_its_record_past_the_first_rows():
    loop = build(error_ps=-5.0, half_periods=True)
    loop.run_held(3, *FAST, 1500)
    loop.run_held(3, *FAST, 1000)
    assert loop.record()["time_ns"].size == 2500
    assert loop.half_record()["time_ns"].size == 2500 * model.HALVES
    assert np.all(np.diff(loop.record()["time_ns"]) > 0)


def test_held_run_rejects_a_temperature_list_of_the_wrong_length():
    with pytest.raises(model.ModelError):
        build().run_held(3, *FAST, 10, np.full(9, 27.0))


def test_packed_call_matches_the_six_controls():
    by_controls = build(error_ps=8.0)
    packed = build(error_ps=8.0)
    sequence = [(3, *FAST)] * 5 + [(3, 0, 1, 1, 1, 0), (3, 0, 1, 1, 0, 1), (2, *FINE), (4, 1, 0, 0, 0, 0)]
    for controls in sequence:
        pd_a, pd_b, lol_hit = by_controls.logic_cycle(*controls)
        code = model.control_word(*controls)
        assert packed.logic_cycle_packed(code) == pd_a + 16 * pd_b + 256 * lol_hit
    assert packed.band == 4 and packed.vtune_v == by_controls.vtune_v


def test_control_word_takes_the_bits_of_the_controls_vector():
    from damtap import cosim

    assert model.BAND_MASK == cosim.BAND_MASK
    assert (model.PRESET_BIT, model.PUMP_EN_BIT, model.FRZ_BIT, model.REFRESH_UP_BIT, model.REFRESH_DN_BIT) == (
        cosim.PRESET, cosim.PUMP_EN, cosim.FRZ, cosim.REFRESH_UP, cosim.REFRESH_DN)
    assert model.control_word(5, 1, 0, 0, 0, 0) == 5 | 8
    assert model.control_word(0, 0, 0, 1, 0, 1) == 32 | 128
    assert model.control_word(7, 0, 1, 0, 1, 0) == 7 | 16 | 64


def test_packed_call_with_a_band_outside_the_table_fails():
    full = model_tables.make()
    loop = build(tables=model_tables.make(line=full.line[:, :, :4, :]))
    with pytest.raises(model.ModelError):
        loop.logic_cycle_packed(model.control_word(5, *FAST))


def test_settling_needs_a_whole_group_in_the_band():
    # the average crosses 1 ps between 9.5 and 10 ns, so it must hold through 11.5 ns
    times, errors = ramp(1)
    keep = int(np.searchsorted(times, 11.5)) + 1
    assert model.settling_ns(times[:keep], errors[:keep], 0.0) == pytest.approx(9.75)
    with pytest.raises(model.ModelError):
        model.settling_ns(times[:keep - 1], errors[:keep - 1], 0.0)


# packed tables against the standalone lookups

UNEVEN_TEMPERATURE = 50.0


def uneven_vtune(band, delay_ps, temperature=UNEVEN_TEMPERATURE):
    """vtune at which the uneven tables' d16 is delay_ps."""
    scaled = delay_ps / (1 + model_tables.UNEVEN_LINE_SLOPE * (temperature - 27.0))
    return 0.35 + (scaled - d16(band, 0.35)) / model_tables.GAIN_PS_PER_V


def uneven_arrays(leakage=True):
    tables = model_tables.make_uneven(leakage=leakage)
    return tables, tables.model_arrays()


def one_cycle(loop, band, controls, path):
    if path == "call":
        loop.logic_cycle(band, *controls)
    elif path == "packed":
        loop.logic_cycle_packed(model.control_word(band, *controls))
    else:
        loop.run_held(band, *controls, 1, np.array([UNEVEN_TEMPERATURE]))
    return loop.half_record()


@pytest.mark.parametrize("vtune, direction", [(0.15, 1), (0.55, -1)])
def test_one_share_takes_the_ratio_of_its_own_direction(vtune, direction):
    tables, arrays = uneven_arrays(leakage=False)
    band = 2
    d16_ps, detector_ps, _, _ = model.line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"],
                                                  band, vtune, UNEVEN_TEMPERATURE)
    assert np.sign(d16_ps - HALF_PS) == np.sign(detector_ps - HALF_PS) == direction
    up, down = model.share_ratios(arrays["ratios"], arrays["step_temperatures"], arrays["step_vtunes"], vtune,
                                  UNEVEN_TEMPERATURE)
    assert up == pytest.approx(model_tables.uneven_up_share(vtune, UNEVEN_TEMPERATURE), rel=0.02)
    assert down == pytest.approx(model_tables.uneven_down_share(vtune, UNEVEN_TEMPERATURE), rel=0.02)
    if direction > 0:
        expected, _ = model.share(vtune, VDD, up)
    else:
        expected, _ = model.share(vtune, 0.0, down)

    loop = LoopModel(tables, 2.0e9, UNEVEN_TEMPERATURE, band, vtune, half_periods=True)
    halves = one_cycle(loop, band, FAST, "packed")
    assert halves["event"][0] == direction
    assert halves["vtune_v"][0] == pytest.approx(expected, abs=1e-13)


@pytest.mark.parametrize("path", ["call", "packed", "held"])
def test_error_follows_the_d16_layer_at_the_state(path):
    tables, arrays = uneven_arrays()
    band = 5
    start = uneven_vtune(band, HALF_PS + 12.0)
    loop = LoopModel(tables, 2.0e9, UNEVEN_TEMPERATURE, band, start, half_periods=True)
    halves = one_cycle(loop, band, IDLE, path)
    before = np.concatenate([[start], halves["vtune_v"][:-1]])
    expected = [model.line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"], band, vtune,
                                  UNEVEN_TEMPERATURE)[0] - HALF_PS for vtune in before]
    assert np.allclose(halves["error_ps"], expected, rtol=0, atol=1e-9)
    assert loop.error_ps == pytest.approx(expected[-1], abs=1e-9)
    assert expected[0] == pytest.approx(12.0, abs=1e-9)


def test_decision_follows_the_detector_layer_where_it_parts_from_d16():
    tables, arrays = uneven_arrays()
    band = 5
    # d16 reads 5 ps slow while the detector path, 10.5 ps ahead of it, reads fast
    start = uneven_vtune(band, HALF_PS + 5.0)
    d16_ps, detector_ps, _, _ = model.line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"],
                                                  band, start, UNEVEN_TEMPERATURE)
    assert d16_ps > HALF_PS + 4.0 and detector_ps < HALF_PS - 4.0
    loop = LoopModel(tables, 2.0e9, UNEVEN_TEMPERATURE, band, start, half_periods=True)
    assert loop.logic_cycle(band, *IDLE)[:2] == (15, 15)
    assert loop.half_record()["early"].tolist() == [1] * model.HALVES


@pytest.mark.parametrize("path", ["call", "packed", "held"])
def test_leakage_drift_with_the_pump_off_follows_the_leakage_table(path):
    tables, arrays = uneven_arrays()
    band = 5
    start = uneven_vtune(band, HALF_PS + 30.0)
    assert arrays["leakage_vtunes"][0] < start < arrays["leakage_vtunes"][-1]
    loop = LoopModel(tables, 2.0e9, UNEVEN_TEMPERATURE, band, start, half_periods=True)
    halves = one_cycle(loop, band, IDLE, path)
    expected = []
    vtune = start
    for _ in range(model.HALVES):
        vtune += model.leakage_rate(arrays["leakage"], arrays["leakage_temperatures"], arrays["leakage_vtunes"],
                                    vtune, UNEVEN_TEMPERATURE) * HALF_PS * 1e-3
        expected.append(vtune)
    assert np.allclose(halves["vtune_v"], expected, rtol=0, atol=1e-14)
    # about 2.6 mV over the cycle (3.3 mV from the 70 C row), far above the tolerance
    assert expected[-1] - start == pytest.approx(
        model_tables.uneven_droop(start, UNEVEN_TEMPERATURE) * 1e-6 * 2.0, rel=0.05)


# monitor offsets of their own

def test_monitor_offsets_interpolate_each_flop_on_the_line_temperatures():
    tables, arrays = uneven_arrays()
    early, late = model.monitor_offsets(arrays["monitor"], arrays["line_temperatures"], UNEVEN_TEMPERATURE)
    share = (UNEVEN_TEMPERATURE - 27.0) / (125.0 - 27.0)
    (early_row, late_row) = model_tables.UNEVEN_MONITOR_OFFSETS_PS
    assert early == pytest.approx(early_row[1] + share * (early_row[2] - early_row[1]))
    assert late == pytest.approx(late_row[1] + share * (late_row[2] - late_row[1]))
    assert model.monitor_offsets(arrays["monitor"], arrays["line_temperatures"], -40.0) == pytest.approx(
        (early_row[0], late_row[0]))


def two_cycles(loop, band, path):
    if path == "call":
        loop.logic_cycle(band, *IDLE)
        return loop.logic_cycle(band, *IDLE)[2]
    if path == "packed":
        loop.logic_cycle_packed(model.control_word(band, *IDLE))
        return loop.logic_cycle_packed(model.control_word(band, *IDLE)) >> 8
    return loop.run_held(band, *IDLE, 2, np.full(2, UNEVEN_TEMPERATURE))[2]


@pytest.mark.parametrize("path", ["call", "packed", "held"])
@pytest.mark.parametrize("side, margin_ps, trips", [
    ("early", 0.05, 1), ("early", -0.05, 0), ("late", -0.05, 1), ("late", 0.05, 0)])
def test_monitor_trips_at_each_flops_own_offset(path, side, margin_ps, trips):
    # n15 lies 15/16 and d17n 17/16 of d16 on the uneven tables, and no leakage moves vtune
    tables, arrays = uneven_arrays(leakage=False)
    band = 4
    early, late = model.monitor_offsets(arrays["monitor"], arrays["line_temperatures"], UNEVEN_TEMPERATURE)
    if side == "early":
        delay = (HALF_PS + early + margin_ps) * 16 / 15
    else:
        delay = (HALF_PS + late + margin_ps) * 16 / 17
    loop = LoopModel(tables, 2.0e9, UNEVEN_TEMPERATURE, band, uneven_vtune(band, delay))
    _, _, n15, d17n = model.line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"], band,
                                        loop.vtune_v, UNEVEN_TEMPERATURE)
    offset, value = (early, n15) if side == "early" else (late, d17n)
    assert value - HALF_PS - offset == pytest.approx(margin_ps, abs=1e-6)
    assert two_cycles(loop, band, path) == trips


@pytest.mark.parametrize("residual_ps, error_ps, trips", [(0.0, 15.5, 0), (1.5, 15.5, 1), (0.0, 16.8, 1),
                                                           (-1.5, 16.8, 0)])
def test_monitor_takes_the_replica_residual_as_the_detector_does(residual_ps, error_ps, trips):
    # n15 trips at e = (15.625 - residual) 16/15 on the even tables: 16.67 ps, or 15.07 ps with 1.5 ps
    loop = build(error_ps=error_ps, residual_ps=residual_ps)
    assert loop.logic_cycle(3, *IDLE)[2] == 0
    assert loop.logic_cycle(3, *IDLE)[2] == trips
