import dataclasses

import numpy as np
import pytest

from damtap import ramps
from damtap.measure import MeasureError

VDD = 0.7
VTUNES = np.linspace(0.07, 0.63, 9)
TEMPERATURES = np.array([-40.0, 27.0, 125.0])
# the reset values of dll_ctrl: DCTH 128, DELTA 96, centre 99 to 129
LOGIC = ramps.Logic(start_band=3, duty_low=32 / 256, duty_high=224 / 256, centre_low=99 / 256,
                    centre_high=129 / 256)


def line(base=100.0, spacing=20.0, gain=100.0, drift=0.002, down_ratio=1.0, preset=0.21):
    """Bands spaced by spacing ps, gain ps/V of vtune, drift a share of delay per C from 27 C."""
    bands = np.arange(8)
    delay = ((base + spacing * bands)[None, :, None] * (1 + drift * (TEMPERATURES - 27.0))[:, None, None]
             - gain * VTUNES[None, None, :])
    ratios = np.full((2, 3, 2), 2e-3)
    ratios[1] *= down_ratio
    return ramps.Line(vdd=VDD, vtunes=VTUNES, temperatures=TEMPERATURES, delay=delay,
                      ratio_vtunes=np.array([0.07, 0.63]), ratio_temperatures=TEMPERATURES, ratios=ratios,
                      preset_v=preset)


def curves(at=27.0, **settings):
    return ramps._Curves(line(**settings), at)


def frequency(half_ps):
    return 0.5e12 / half_ps


def test_walk_stops_where_the_vote_flips():
    # at 0.21 V band 4 reads 159 ps (fast) and band 5 179 ps (slow) against 168.5
    assert ramps.walk(curves(), LOGIC, 168.5) == 5
    # band 3 reads 139 ps, slow against 135, and band 2 119 ps, fast
    assert ramps.walk(curves(), LOGIC, 135.0) == 2


def test_walk_stops_at_the_end_bands():
    assert ramps.walk(curves(), LOGIC, 400.0) == 7
    assert ramps.walk(curves(), LOGIC, 50.0) == 0


def test_lock_inside_the_centre_window_stays():
    acquired = ramps.acquire(curves(), LOGIC, 168.5)
    assert (acquired.band, acquired.walk_band, acquired.steps) == (5, 5, ())
    assert acquired.vtune == pytest.approx(0.315, abs=1e-5)


def test_lock_above_the_centre_window_moves_lighter_once():
    # band 5 would lock at 0.55 of vdd, band 4 at 0.264, below the window, and may not move back
    acquired = ramps.acquire(curves(), LOGIC, 161.5)
    assert (acquired.band, acquired.walk_band, acquired.steps) == (4, 5, ("centre lighter",))
    assert acquired.vtune == pytest.approx(0.185, abs=1e-5)


def test_rail_step_then_re_centring_heavier():
    # band 2 is fast even at the bottom, band 3 locks at 0.357 of vdd and band 4 at 0.643
    acquired = ramps.acquire(curves(), LOGIC, 135.0)
    assert (acquired.band, acquired.walk_band) == (4, 2)
    assert acquired.steps == ("rail heavier", "centre heavier")
    assert acquired.vtune == pytest.approx(0.45, abs=1e-5)


def test_a_rail_that_undoes_re_centring_returns_and_stays():
    # 40 ps between bands: band 3 locks at 0.55 of vdd and band 2 is fast even at the bottom
    logic = dataclasses.replace(LOGIC, start_band=2)
    acquired = ramps.acquire(curves(spacing=40.0), logic, 181.5)
    assert (acquired.band, acquired.walk_band) == (3, 3)
    assert acquired.steps == ("centre lighter", "rail heavier")
    assert acquired.vtune == pytest.approx(0.385, abs=1e-5)


def test_a_margin_on_y_opens_both_ways_at_a_window_edge():
    # band 5 locks at 0.49 of vdd, just under the window top; one band lighter it locks at 0.204
    exact = ramps.outcomes(curves(), LOGIC, 165.7)
    assert [(found.band, round(found.vtune, 3)) for found in exact] == [(5, 0.343)]
    wide = ramps.outcomes(curves(), LOGIC, 165.7, margin=(-0.005, 0.03))
    assert sorted((found.band, round(found.vtune, 3)) for found in wide) == [(4, 0.143), (5, 0.343)]
    # a margin wholly below the balance cannot reach the top
    assert len(ramps.outcomes(curves(), LOGIC, 165.7, margin=(-0.03, 0.0))) == 1
    with pytest.raises(MeasureError):
        ramps.outcomes(curves(), LOGIC, 165.7, margin=(0.01, 0.03))


def test_the_survey_bounds_each_case_by_its_worst_outcome():
    heating = ramps.survey(line(), LOGIC, [frequency(165.7)], range_c=(27.0, 107.0))["heating"]
    (case,) = heating
    # in band 4 from 0.143 V the line at 107 C reaches 208.8 - 63 = 145.8 ps, in band 5 169 ps
    assert case.nominal.band == 5 and case.nominal.room == pytest.approx((165.7 - 169.0) / 165.7, rel=1e-3)
    assert case.bound == pytest.approx(case.nominal.room)
    # cooling to -40 C: band 5 keeps 166.2 ps at the bottom, band 4 only 148.9 ps
    (cooling,) = ramps.survey(line(), LOGIC, [frequency(165.7)], range_c=(-40.0, 27.0), span_c=67.0)["cooling"]
    assert cooling.nominal.band == 5 and cooling.nominal.room == pytest.approx(0.5 / 165.7, rel=1e-3)
    assert cooling.bound == pytest.approx((148.88 - 165.7) / 165.7, rel=1e-3)
    (exact,) = ramps.survey(line(), LOGIC, [frequency(165.7)], range_c=(-40.0, 27.0), span_c=67.0,
                            margin=(0.0, 0.0))["cooling"]
    assert exact.bound == pytest.approx(exact.nominal.room)


def test_a_gap_between_bands_fails_the_acquisition():
    # 5.6 ps of tuning a band against 20 ps between bands
    with pytest.raises(ramps.AcquisitionError):
        ramps.acquire(curves(gain=10.0), LOGIC, 150.0)


def test_duty_follows_the_event_shares():
    # y = r s / ((1 - s) + r s), with r = 2 at s = 0.3
    assert curves(down_ratio=2.0).duty(0.21) == pytest.approx(0.6 / 1.3)
    assert curves().duty(0.21) == pytest.approx(0.3)


def test_heating_room_runs_out_by_the_known_share():
    # band 5 locks at 0.315 V at 27 C; at 107 C it reads 232 - 100 v, 169 ps at the top against 168.5
    case = ramps.ramp_case(line(), LOGIC, frequency(168.5), 27.0, 107.0)
    assert (case.kind, case.band) == ("heating", 5)
    assert case.end_vtune is None
    assert case.room == pytest.approx(-0.5 / 168.5, rel=1e-3)


def test_cooling_room_runs_out_by_the_known_share():
    # at -40 C band 5 reads 173.2 - 100 v, 166.2 ps at the bottom against 168.5
    case = ramps.ramp_case(line(), LOGIC, frequency(168.5), 27.0, -40.0)
    assert (case.kind, case.band) == ("cooling", 5)
    assert case.room == pytest.approx(-2.3 / 168.5, rel=1e-3)


def test_room_is_positive_with_the_end_point_inside():
    # a smaller drift: at 47 C band 5 reads 208 - 100 v and locks at 0.395 V
    case = ramps.ramp_case(line(), LOGIC, frequency(168.5), 27.0, 47.0)
    assert case.end_vtune == pytest.approx(0.395, abs=1e-5)
    assert case.room == pytest.approx((168.5 - 145.0) / 168.5, rel=1e-3)
    assert ramps.ramp_case(line(drift=-0.002), LOGIC, frequency(168.5), 27.0, 47.0).room \
        == pytest.approx((185.0 - 168.5) / 168.5, rel=1e-3)


def test_room_reads_the_turned_back_top_at_its_lowest_point():
    bent = line()
    delay = bent.delay.copy()
    delay[:, 5, -1] += 10.0
    bent = dataclasses.replace(bent, delay=delay)
    # the last point turns back 3 ps above the one before, so the reach ends there, 176 ps at 107 C
    case = ramps.ramp_case(bent, LOGIC, frequency(168.5), 27.0, 107.0)
    assert case.room == pytest.approx((168.5 - 176.0) / 168.5, rel=1e-3)


def test_spans_cover_the_range_with_both_ends():
    heating, cooling = ramps.spans()
    assert len(heating) == len(cooling) == 86
    assert (heating[0], heating[-1]) == ((-40.0, 40.0), (45.0, 125.0))
    assert (125.0, 45.0) in cooling and (40.0, -40.0) in cooling
    heating, _ = ramps.spans(step_c=30.0)
    assert heating == [(-40.0, 40.0), (-10.0, 70.0), (20.0, 100.0), (45.0, 125.0)]
    with pytest.raises(MeasureError):
        ramps.spans(range_c=(0.0, 50.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ramps_pick_the_least_room_whatever_the_order(order):
    # 168.5 ps runs out at 107 C by 0.5 ps, 165 ps by 4 ps; both lock in band 5
    chosen = [frequency(168.5), frequency(165.0)][::order]
    heating, _, failures = ramps.worst_ramps(line(), LOGIC, chosen, range_c=(27.0, 107.0))
    assert heating.frequency_hz == pytest.approx(frequency(165.0))
    assert heating.room == pytest.approx(-4.0 / 165.0, rel=1e-3)
    assert failures == []
    chosen = [frequency(168.5), frequency(172.0)][::order]
    heating, _, _ = ramps.worst_ramps(line(), LOGIC, chosen, range_c=(27.0, 107.0))
    assert heating.frequency_hz == pytest.approx(frequency(168.5))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cooling_ramp_is_picked_whatever_the_order(order):
    # cooling from 107 C: 168.5 ps locks in band 4 at 0.42 V, 160 ps in band 4 at 0.505 V
    chosen = [frequency(168.5), frequency(160.0)][::order]
    _, cooling, _ = ramps.worst_ramps(line(), LOGIC, chosen, range_c=(27.0, 107.0))
    rooms = {round(0.5e12 / f, 1): ramps.ramp_case(line(), LOGIC, f, 107.0, 27.0).room for f in chosen}
    worst = min(rooms, key=rooms.get)
    assert rooms[168.5] != pytest.approx(rooms[160.0])
    assert cooling.frequency_hz == pytest.approx(frequency(worst))
    assert cooling.room == pytest.approx(rooms[worst])


def test_cases_that_cannot_lock_are_listed_apart():
    # with 5.6 ps of tuning a band, 150 ps falls between bands 2 and 3 at both ends, 156 ps locks
    # only at 27 C (band 3 after a rail step) and 160 ps only at 107 C (band 2)
    chosen = [frequency(150.0), frequency(156.0), frequency(160.0)]
    heating, cooling, failures = ramps.worst_ramps(line(gain=10.0), LOGIC, chosen, range_c=(27.0, 107.0))
    missed = {(round(0.5e12 / entry[0], 1), entry[1]) for entry in failures}
    assert missed == {(150.0, 27.0), (160.0, 27.0), (150.0, 107.0), (156.0, 107.0)}
    assert heating.frequency_hz == pytest.approx(frequency(156.0))
    assert cooling.frequency_hz == pytest.approx(frequency(160.0))
    acquired = ramps.acquire(curves(gain=10.0), LOGIC, 156.0)
    assert (acquired.band, acquired.walk_band, acquired.steps) == (3, 2, ("rail heavier",))


def test_no_lock_anywhere_fails():
    with pytest.raises(MeasureError):
        ramps.worst_ramps(line(gain=10.0), LOGIC, [frequency(150.0)], range_c=(27.0, 107.0))


def test_garbled_or_missing_tables_fail(tmp_path):
    good = line()
    with pytest.raises(MeasureError):
        dataclasses.replace(good, delay=good.delay[:, :, :-1])
    bad = good.delay.copy()
    bad[1, 2, 3] = np.nan
    with pytest.raises(MeasureError):
        dataclasses.replace(good, delay=bad)
    with pytest.raises(MeasureError):
        dataclasses.replace(good, delay="garbled")
    with pytest.raises(MeasureError):
        dataclasses.replace(good, vtunes=VTUNES[::-1])
    with pytest.raises(MeasureError):
        dataclasses.replace(good, ratios=good.ratios[:1])
    with pytest.raises(MeasureError):
        dataclasses.replace(good, reach=(0.0, 0.7))
    with pytest.raises(MeasureError):
        ramps.line_from_tables({"line": good.delay})
    with pytest.raises(MeasureError):
        ramps.logic_defaults(tmp_path / "missing.sv")
    source = tmp_path / "dll_ctrl.sv"
    source.write_text("localparam logic [7:0] DEFAULT_CENTRE_LOW = 8'd99;\n")
    with pytest.raises(MeasureError):
        ramps.logic_defaults(source)


def test_logic_defaults_read_the_reset_values():
    assert ramps.logic_defaults() == LOGIC


def test_line_from_tables_parks_on_the_detector_layer_less_the_flip_skew():
    import dataclasses as classes

    import model_tables

    table = classes.replace(model_tables.make_uneven(), detector_offset_ps=0.3)
    taken = ramps.line_from_tables(table)
    band, vtune, temperature = 5, 2, 2
    expected = model_tables.uneven_detector(band, table.line_vtunes[vtune], 125.0) - 0.3
    assert taken.delay[temperature, band, vtune] == pytest.approx(expected)
    assert taken.ratios[1, 1, 3] == pytest.approx(model_tables.uneven_down_share(0.47, 100.0))
    assert taken.reach == (pytest.approx(0.07), pytest.approx(0.63))
    assert taken.preset_v == pytest.approx(VDD / 2)


def test_a_missing_or_garbled_tables_file_fails_the_pick(tmp_path):
    from damtap import tables

    with pytest.raises(tables.TableError):
        ramps.pick(tables.load(tmp_path / "missing.json"))
    garbled = tmp_path / "tables.json"
    garbled.write_text('{"vdd": 0.7, "line": [[1, 2]]}\n')
    with pytest.raises(tables.TableError):
        ramps.pick(tables.load(garbled))
