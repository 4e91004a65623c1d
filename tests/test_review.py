import numpy as np
import pytest

import model_tables
from cosim_records import make_record
from damtap import cosim, review
from damtap.measure import MeasureError


# Reference for a lock point

def test_lock_reference_puts_t_half_at_the_detector_delay_less_the_offset():
    table = model_tables.make(offset=0.5)
    band, hz = review.lock_reference(table, 0.35, 27.0)
    # band 3 crosses 250 ps at 0.35 V, so its reference is 250 - 0.5 ps of half period
    assert band == 3
    assert 0.5e12 / hz == pytest.approx(249.5, abs=1e-6)


def test_lock_reference_takes_the_band_nearest_the_frequency():
    table = model_tables.make()
    # at 0.1 V band 0 reads 250 + 45 - 45 = 250 ps, band 1 265 ps
    band, hz = review.lock_reference(table, 0.1, 27.0)
    assert band == 0 and 0.5e12 / hz == pytest.approx(model_tables.d16(0, 0.1), abs=1e-6)
    band, _ = review.lock_reference(table, 0.1, 27.0, frequency=0.5e12 / 265.0)
    assert band == 1


@pytest.mark.parametrize("vtune", [0.01, 0.69])
def test_lock_reference_fails_off_the_line_table(vtune):
    with pytest.raises(MeasureError):
        review.lock_reference(model_tables.make(), vtune, 27.0)


def test_skew_runs_cover_every_pair_and_the_defaults_at_the_ends():
    table = model_tables.make()
    runs, notes = review.skew_runs(table, 27.0)
    held = [note for note in notes if note["settings"] == "held"]
    assert len(held) == 9 and len(notes) == 15
    assert {(note["vtune_v"], note["skew_ps"]) for note in held} == {
        (v, s) for v in review.LOCK_VTUNES_V for s in review.SKEWS_PS}
    by_name = {run["name"]: run for run in runs}
    run = by_name["r1_600mv_skew_m0p4ps_held"]
    assert run["duty_error_ps"] == -0.4
    writes = [(op["address"], op["data"]) for op in run["ops"] if op["op"] == "write"]
    assert writes == [(cosim.CTRL, review.CTRL_BAND_HELD), (cosim.BAND, 6)]
    # the held CTRL turns the walk off and keeps enable, hold none, lambda 2 and 32 preset cycles
    assert review.CTRL_BAND_HELD & 0b111 == 0b001 and (review.CTRL_BAND_HELD >> 4) & 3 == 0
    assert (review.CTRL_BAND_HELD >> 8) & 3 == 2 and (review.CTRL_BAND_HELD >> 16) & 0xFF == 32
    defaults = [(op["address"], op["data"]) for op in by_name["r1_100mv_skew_p0p4ps_default"]["ops"]
                if op["op"] == "write"]
    assert defaults == [(cosim.BAND, 0)]


# Refresh counts

def test_refresh_counts_each_sign():
    up = [0, 1, 0, 0, 1, 0, 0, 0, 0, 0]
    down = [0, 0, 0, 0, 0, 0, 1, 0, 0, 1]
    assert review.refresh_counts(up, down) == (2, 2)
    assert review.refresh_counts(down, [0] * 10) == (2, 0)
    assert review.refresh_counts([0] * 10, up[:5] + [0] * 5) == (0, 2)


@pytest.mark.parametrize("up, down", [([0, 1, 2], [0, 0, 0]), ([0, 1], [0, 0, 0]), ([0, 1, 0], [0, 1, 0]),
                                      ([], []), ("garbled", [0])])
def test_refresh_counts_fail_on_garbled_series(up, down):
    with pytest.raises(MeasureError):
        review.refresh_counts(up, down)


# Figures of a run in lock

def held_record(tmp_path, hold=40, lock_at=20, errors=None, refresh_up=(), refresh_dn=(), band=3, lost_at=None,
                halves_short=False):
    total = lock_at + 4 + hold
    controls = np.full(total, band, dtype=np.int64)
    controls[lock_at:] |= 1 << cosim.LOCK
    if lost_at is not None:
        controls[lost_at:lost_at + 3] &= ~(1 << cosim.LOCK)
    for cycle in refresh_up:
        controls[cycle] |= 1 << cosim.REFRESH_UP
    for cycle in refresh_dn:
        controls[cycle] |= 1 << cosim.REFRESH_DN
    half = np.zeros(8 * total)
    if errors is not None:
        half[8 * (lock_at + 4):8 * total][1::2] = errors
    if halves_short:
        half = half[:8 * (total - 1)]
    vtune = np.linspace(0.2, 0.3, total)
    return make_record(tmp_path, "run", controls, np.zeros(total), marks=[("hold", lock_at + 4)],
                       conditions=[("lock", "lock", True, lock_at), ("held", "", True, total)],
                       halves={"error_ps": half}, reads=[("duty", cosim.DUTY, 4096, lock_at + 2)],
                       arrays={"model_vtune_v": vtune})


def test_held_figures_of_a_known_run(tmp_path):
    errors = np.tile([0.3, -0.1, 0.1, -0.5], 40)
    record = held_record(tmp_path, hold=40, errors=errors, refresh_up=[30, 40], refresh_dn=[50])
    figures = review.held_figures(record, hold_cycles=40)
    assert figures["locked"] == 1
    # lock rises at cycle 20, reset released at cycle 4, 2 ns a cycle
    assert figures["lock_ns"] == pytest.approx(32.0)
    assert figures["mean_error_ps"] == pytest.approx(-0.05)
    assert figures["ripple_pp_ps"] == pytest.approx(0.8)
    assert figures["worst_error_ps"] == pytest.approx(-0.5)
    assert (figures["refresh_up"], figures["refresh_dn"]) == (2, 1)
    assert figures["band"] == 3 and figures["band_changes"] == 0 and figures["lock_losses"] == 0
    assert figures["vtune_v"] == pytest.approx(np.mean(np.linspace(0.2, 0.3, 64)[24:64]))
    assert figures["held_ns"] == 80.0 and figures["duty"] == 4096


def test_held_figures_count_a_loss_of_lock(tmp_path):
    record = held_record(tmp_path, errors=np.zeros(160), lost_at=40)
    assert review.held_figures(record, hold_cycles=40)["lock_losses"] == 1


def test_held_figures_of_a_run_that_never_locks(tmp_path):
    controls = np.full(30, 2 | (1 << cosim.ERROR) | (cosim.STATE_ERROR << cosim.STATE_SHIFT), dtype=np.int64)
    record = make_record(tmp_path, "unlocked", controls, np.zeros(30), conditions=[("lock", "lock", False, 30)],
                         arrays={"model_vtune_v": np.full(30, 0.65)})
    figures = review.held_figures(record)
    assert figures == {"locked": 0, "error_bit": 1, "final_band": 2, "final_vtune_v": 0.65,
                       "final_state": cosim.STATE_ERROR}


def test_held_figures_fail_on_a_short_window(tmp_path):
    record = held_record(tmp_path, hold=40, errors=np.zeros(160))
    with pytest.raises(MeasureError):
        review.held_figures(record, hold_cycles=41)
    short = held_record(tmp_path, hold=40, errors=np.zeros(160), halves_short=True)
    with pytest.raises(MeasureError):
        review.held_figures(short, hold_cycles=40)


# Refresh capacity

def test_refresh_capacity_of_known_tables():
    table = model_tables.make(leak=2.0)
    capacity, drift, ratio = review.refresh_capacity(table, 27.0, (0.3, 0.5), interval_ns=8.0)
    # a linear line gains 0.18 ps/mV in every band, 2 uV/ns of leakage drifts it 0.36 fs/ns
    assert drift == pytest.approx(0.36, rel=1e-6)
    # the smallest step is the down share at 0.3 of vdd: 0.21 V x cup share x 180 ps/V
    smallest = 0.21 * model_tables.CUP_SHARE * 180.0
    assert capacity == pytest.approx(smallest / 8.0 * 1e3, rel=1e-3)
    assert ratio == pytest.approx(capacity / drift)


def test_refresh_capacity_takes_the_worst_leakage_in_both_orders():
    rising = model_tables.make(leakage_vtunes=[0.07, 0.63], droop_uv_per_ns=[[1.0, -3.0]])
    falling = model_tables.make(leakage_vtunes=[0.07, 0.63], droop_uv_per_ns=[[-3.0, 1.0]])
    window = (0.1, 0.9)
    assert review.worst_leakage_uv_per_ns(rising, 27.0, [0.07, 0.35, 0.63]) == pytest.approx(-3.0)
    assert review.worst_leakage_uv_per_ns(falling, 27.0, [0.07, 0.35, 0.63]) == pytest.approx(-3.0)
    assert review.refresh_capacity(rising, 27.0, window)[1] == pytest.approx(
        review.refresh_capacity(falling, 27.0, window)[1])


@pytest.mark.parametrize("window, interval", [((0.5, 0.3), 8.0), ((0.0, 0.5), 8.0), ((0.3, 0.5), 0.0)])
def test_refresh_capacity_fails_on_garbled_settings(window, interval):
    with pytest.raises(MeasureError):
        review.refresh_capacity(model_tables.make(), 27.0, window, interval_ns=interval)


# The line through its measured points

def line_reference(vtunes, delay, temperature=27.0, bands=range(8)):
    """A damtap.line table whose every layer follows delay(band, vtune), with no buffer delay."""
    table = {"vtune_v": list(vtunes), "temp": temperature, "bands": {}}
    for band in bands:
        d16 = np.array([delay(band, v) for v in vtunes])
        cn = np.outer(d16, np.arange(1, 17) / 16)
        table["bands"][band] = {"d16_ps": d16.tolist(), "cn_ps": cn.tolist(), "control_buffer_ps": [0.0] * len(vtunes),
                                "cd17n_ps": (d16 * 17 / 16).tolist()}
    return table


def flat_top(band, vtune):
    # falls steeply and then flattens out, as the line does at the top of vtune
    return 250.0 + 10 * band + 100 * (0.63 - vtune) ** 2 * 10


def test_monotone_line_passes_through_the_measured_points_and_never_turns_back():
    vtunes = np.linspace(0.07, 0.63, 5)
    table = model_tables.make(temperatures=(-40.0, 27.0))
    changed = review.monotone_line(table, line_reference(vtunes, flat_top))
    fine = table.line_vtunes
    for band in (0, 7):
        curve = changed.line[0, 1, band]
        assert np.interp(vtunes, fine, curve) == pytest.approx([flat_top(band, v) for v in vtunes], abs=1e-6)
        assert np.all(np.diff(curve) <= 1e-12)
    # n15 follows its own layer, the other temperature is left alone
    assert changed.line[2, 1, 3, -1] == pytest.approx(flat_top(3, 0.63) * 15 / 16)
    assert np.array_equal(changed.line[:, 0], table.line[:, 0])
    assert np.array_equal(table.line, model_tables.make(temperatures=(-40.0, 27.0)).line)


@pytest.mark.parametrize("reference", [
    line_reference(np.linspace(0.07, 0.63, 5), flat_top, temperature=125.0),
    line_reference(np.linspace(0.07, 0.63, 5), flat_top, bands=range(7)),
    line_reference(np.linspace(0.1, 0.63, 5), flat_top),
    {"vtune_v": [0.07, 0.63], "temp": 27.0, "bands": {0: {"d16_ps": "garbled"}}},
])
def test_monotone_line_fails_on_a_table_that_does_not_fit(reference):
    with pytest.raises((MeasureError, ValueError)):
        review.monotone_line(model_tables.make(), reference)


@pytest.mark.parametrize("leak", [2.0, -2.0])
def test_fine_drift_follows_the_leakage_through_the_line_gain(leak):
    # 2 uV/ns raises vtune, and the line loses 180 ps/V, so the error falls 0.36 ps/us
    drift = review.fine_drift_ps_per_us(model_tables.make(leak=leak), 3, 0.35, 27.0, cycles=2000)
    assert drift == pytest.approx(-leak * 0.18, rel=0.02)


def test_fine_drift_without_leakage_is_nil_and_fails_on_a_short_run():
    assert abs(review.fine_drift_ps_per_us(model_tables.make(), 3, 0.35, 27.0, cycles=500)) < 1e-3
    with pytest.raises(MeasureError):
        review.fine_drift_ps_per_us(model_tables.make(), 3, 0.35, 27.0, cycles=1)


@pytest.mark.parametrize("pattern, worst", [([0.5, -0.6, 0.1, 0.0], -0.6), ([-0.6, 0.5, 0.0, 0.1], -0.6),
                                            ([0.7, -0.6, 0.1, 0.0], 0.7), ([-0.6, 0.0, 0.1, 0.7], 0.7)])
def test_held_figures_take_the_worst_error_in_both_orders(tmp_path, pattern, worst):
    record = held_record(tmp_path, hold=40, errors=np.tile(pattern, 40))
    assert review.held_figures(record, hold_cycles=40)["worst_error_ps"] == pytest.approx(worst)
