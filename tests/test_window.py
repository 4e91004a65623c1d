import numpy as np
import pytest

from damtap import window
from damtap.measure import MeasureError

VDD = 0.7
VTUNE = np.array([0.07, 0.21, 0.35, 0.49, 0.63])
# band 6 at tt, and bands 12 % apart
BAND_6 = np.array([327.0, 281.0, 248.0, 233.0, 232.0])


def family(bands=range(8), step=0.12):
    return {band: (VTUNE, BAND_6 * (1 + step) ** (band - 6)) for band in bands}


def test_duty_share_is_the_vtune_share_for_equal_reservoirs():
    shares = np.array([0.1, 0.3, 0.55])
    assert window.duty_share(shares, 1.0) == pytest.approx(shares)


def test_duty_share_rises_with_a_larger_down_reservoir():
    # 4 x 0.1 / (0.9 + 0.4)
    assert window.duty_share(0.1, 4.0) == pytest.approx(0.4 / 1.3)
    assert window.duty_share(0.1, 0.25) == pytest.approx(0.025 / 0.925)


def test_vtune_share_inverts_duty_share():
    for ratio in (0.5, 1.0, 3.0):
        shares = np.array([0.05, 0.2, 0.7])
        assert window.vtune_share(window.duty_share(shares, ratio), ratio) == pytest.approx(shares)


def test_shares_reject_bad_inputs():
    with pytest.raises(MeasureError):
        window.duty_share(0.2, 0.0)
    with pytest.raises(MeasureError):
        window.duty_share(1.2, 1.0)
    with pytest.raises(MeasureError):
        window.vtune_share(-0.1, 1.0)


def test_lock_vtune_interpolates_and_misses_outside():
    assert window.lock_vtune(VTUNE, BAND_6, 250.0) == pytest.approx(0.21 + 31 / 33 * 0.14)
    assert window.lock_vtune(VTUNE, BAND_6, 200.0) is None
    assert window.lock_vtune(VTUNE, BAND_6, 400.0) is None


def test_lock_vtune_rejects_a_rising_or_garbled_curve():
    with pytest.raises(MeasureError):
        window.lock_vtune(VTUNE, BAND_6[::-1], 250.0)
    with pytest.raises(MeasureError):
        window.lock_vtune(VTUNE, BAND_6[:3], 250.0)
    with pytest.raises(MeasureError):
        window.lock_vtune(VTUNE[::-1], BAND_6, 250.0)


def test_window_bands_keeps_only_lock_points_inside():
    curves = family()
    # band 6 locks at 0.3 of vdd for 281 ps, band 5 far above, band 7 below 0.1
    found = window.window_bands(curves, VDD, (0.2, 0.4), 0.5e12 / 281.0)
    assert list(found) == [6]
    assert found[6] == pytest.approx(0.21)


def test_coverage_gaps_finds_the_frequencies_between_narrow_windows():
    curves = family()
    frequencies = np.linspace(1.8e9, 2.1e9, 31)
    # 0.1 to 0.4 of vdd spans 327 to 268 ps, 22 %, more than the 12 % band step
    assert window.coverage_gaps(curves, VDD, (0.1, 0.4), frequencies) == []
    # 0.3 to 0.5 of vdd spans 281 to 245 ps, 15 %: still covered
    assert window.coverage_gaps(curves, VDD, (0.3, 0.5), frequencies) == []
    # 0.3 to 0.4 spans 4.6 % only
    gaps = window.coverage_gaps(curves, VDD, (0.3, 0.4), frequencies)
    assert gaps and all(1.8e9 <= f <= 2.1e9 for f in gaps)


def test_heating_room_from_the_lock_point():
    # 281 to 232 ps
    assert window.heating_room_pct(VTUNE, BAND_6, 0.21) == pytest.approx(100 * 49 / 281)
    assert window.heating_room_pct(VTUNE, BAND_6, 0.21, top_v=0.35) == pytest.approx(100 * 33 / 281)
    with pytest.raises(MeasureError):
        window.heating_room_pct(VTUNE, BAND_6, 0.5, top_v=0.35)


def test_reservoir_ratio_counts_the_parasitic_on_both():
    assert window.reservoir_ratio(2e-15, 2e-15) == pytest.approx(1.0)
    assert window.reservoir_ratio(1.5e-15, 3.5e-15) == pytest.approx(4.0 / 2.0)
    assert window.reservoir_ratio(3.5e-15, 1.5e-15) == pytest.approx(2.0 / 4.0)
    assert window.reservoir_ratio(1e-15, 3e-15, parasitic=0.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        window.reservoir_ratio(0.0, 2e-15)


def test_curves_at_interpolates_between_temperatures():
    cold = {"vtune_v": list(VTUNE), "bands": {6: {"d16_ps": list(BAND_6)}}}
    hot = {"vtune_v": list(VTUNE), "bands": {6: {"d16_ps": list(BAND_6 * 1.1)}}}
    vtune, d16 = window.curves_at([cold, hot], [27.0, 125.0], 76.0)[6]
    assert d16 == pytest.approx(BAND_6 * 1.05)
    with pytest.raises(MeasureError):
        window.curves_at([hot, cold], [125.0, 27.0], 76.0)
    with pytest.raises(MeasureError):
        window.curves_at([cold, {"vtune_v": list(VTUNE), "bands": {}}], [27.0, 125.0], 76.0)


def test_ramp_room_heating_and_cooling():
    before = {6: (VTUNE, BAND_6)}
    hot = {6: (VTUNE, BAND_6 * 1.1)}
    cold = {6: (VTUNE, BAND_6 / 1.1)}
    # lock at 281 ps (0.21 V); heated, the top of reach gives 232 x 1.1 = 255.2 ps
    frequency = 0.5e12 / 281.0
    point, room, end = window.ramp_room(before, hot, VDD, (0.2, 0.4), frequency, reach=(0.1, 0.9))[6]
    assert point == pytest.approx(0.21)
    assert room == pytest.approx(100 * (281.0 - 232.0 * 1.1) / 281.0)
    assert end is not None and end > 0.21
    # cooled, the bottom of reach at 0.07 V gives 327 / 1.1 = 297.3 ps
    point, room, end = window.ramp_room(before, cold, VDD, (0.2, 0.4), frequency, reach=(0.1, 0.9))[6]
    assert room == pytest.approx(100 * (327.0 / 1.1 - 281.0) / 281.0)
    assert end < 0.21
    # a ramp past reach leaves negative room and no lock point
    far = {6: (VTUNE, BAND_6 * 1.3)}
    _, room, end = window.ramp_room(before, far, VDD, (0.2, 0.4), frequency, reach=(0.1, 0.9))[6]
    assert room < 0 and end is None
