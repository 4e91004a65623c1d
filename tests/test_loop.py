import numpy as np
import pytest

from damtap.loop import (
    correction_check,
    first_high,
    held_high,
    phase_errors,
    ripple_pp,
    settling_time,
    static_error,
)
from damtap import top
from damtap.measure import MeasureError

PERIOD = 500e-12
VDD = 0.7


def clock(delay, cycles=6, step=0.25e-12, edge=8e-12):
    t = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(t - delay, PERIOD)
    v = VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))
    return t, v


def test_phase_error_sign_and_size():
    t, ref = clock(100e-12)
    _, late = clock(103e-12)
    _, early = clock(95e-12)
    _, e_late = phase_errors(t, ref, late, VDD)
    _, e_early = phase_errors(t, ref, early, VDD)
    assert np.allclose(e_late, 3e-12, atol=0.05e-12)
    assert np.allclose(e_early, -5e-12, atol=0.05e-12)


def test_phase_error_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        phase_errors(t, np.zeros_like(t), np.zeros_like(t), VDD)


def test_ripple_after_start_only():
    times = np.arange(10.0)
    errors = np.array([9, -9, 1, 2, 1.5, 1, 2, 1, 1.5, 2.0])
    assert ripple_pp(times, errors, 2) == pytest.approx(1.0)
    assert ripple_pp(times, errors, 0) == pytest.approx(18.0)
    with pytest.raises(MeasureError):
        ripple_pp(times, errors, 9.5)
    with pytest.raises(MeasureError):
        ripple_pp(times, errors[:-1], 0)


def test_ripple_needs_its_least_count():
    times = np.arange(40.0)
    errors = np.where(times % 2 == 0, 0.25, -0.25)
    errors[30] = 2.0
    assert ripple_pp(times, errors, 8, least=32) == pytest.approx(2.25)
    with pytest.raises(MeasureError):
        ripple_pp(times, errors, 9, least=32)
    with pytest.raises(MeasureError):
        ripple_pp(times, np.full(40, np.nan)[:39], 0, least=32)


def test_settling_time_known_answer():
    times = np.arange(20.0)
    errors = np.where(times < 7, 10.0 - times, 0.5)
    assert settling_time(times, errors, 0, band=1.0) == pytest.approx(7.0)
    assert settling_time(times, errors, 2, band=1.0) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        settling_time(times, 2 * np.arange(20.0), 0, band=1.0)


def test_first_high_and_held_high():
    t = np.arange(10.0)
    v = np.array([0, 0, 0, 1, 1, 0, 1, 1, 1, 1.0])
    assert first_high(t, v, 0.5) == 3.0
    assert first_high(t, v, 0.5, start=5) == 6.0
    assert first_high(t, np.zeros(10), 0.5) is None
    assert held_high(t, v, 0.5, 6) is True
    assert held_high(t, v, 0.5, 3) is False
    with pytest.raises(MeasureError):
        held_high(t, v[:-1], 0.5, 0)


def test_static_error_across_flips_both_orders():
    errors = np.array([3.0, 2.0, 1.0, -1.0, 1.0, -1.0, 1.0])
    decisions = np.array([0, 0, 0, 1, 0, 1, 0])
    assert static_error(errors, decisions) == pytest.approx(0.0)
    shifted = errors - 8.0
    assert static_error(shifted, decisions) == pytest.approx(-8.0)
    assert static_error(errors[::-1], decisions[::-1]) == pytest.approx(0.0)


def test_static_error_fails_without_flips_both_ways():
    with pytest.raises(MeasureError):
        static_error(np.array([3.0, 2.0, 1.0]), np.array([0, 0, 0]))
    with pytest.raises(MeasureError):
        static_error(np.array([3.0, 2.0, 1.0]), np.array([0, 0, 1]))
    with pytest.raises(MeasureError):
        static_error(np.array([3.0, 2.0]), np.array([0, 2]))


def test_correction_check_catches_count_and_sign():
    decisions = np.array([0, 1, 1, 0])
    ok, _ = correction_check(decisions, [1, 0, 0, 1], [0, 1, 1, 0], [1e-4, -1e-4, -2e-4, 1e-4])
    assert ok
    ok, text = correction_check(decisions, [1, 0, 0, 1], [0, 1, 1, 0], [-1e-4, 1e-4, 2e-4, -1e-4])
    assert not ok and "against" in text
    ok, text = correction_check(decisions, [1, 1, 0, 1], [0, 1, 1, 0], [1e-4, -1e-4, -2e-4, 1e-4])
    assert not ok and "count" in text
    with pytest.raises(MeasureError):
        correction_check(decisions, [1, 0], [0, 1], [1e-4, -1e-4])


from damtap.loop import pump_activity, sample, spacings


def test_sample_inside_record_only():
    t = np.array([0.0, 1.0, 2.0])
    assert sample(t, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(MeasureError):
        sample(t, np.array([0.0, 2.0, 4.0]), [3.0])


def pulse_train(t, starts, width, edge=4e-12):
    v = np.zeros_like(t)
    for start in starts:
        v += VDD * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def test_pump_activity_known_answer():
    t = np.arange(0, 4 * PERIOD, 0.25e-12)
    _, ref = clock(50e-12, cycles=4)
    _, refx = clock(50e-12 + PERIOD / 2, cycles=4)
    # p halves decide up (0), n halves decide down (1)
    early_a = np.zeros_like(t)
    early_b = np.full_like(t, VDD)
    p_starts = 50e-12 + np.arange(4) * PERIOD
    n_starts = p_starts + PERIOD / 2
    upx = pulse_train(t, p_starts + 130e-12, 60e-12)
    dn = pulse_train(t, n_starts + 130e-12, 60e-12)
    vtune = np.full_like(t, 0.35)
    for start in p_starts:
        vtune += 1e-3 * (t > start + 160e-12)
    for start in n_starts:
        vtune -= 0.5e-3 * (t > start + 160e-12)
    waves = {"ref": ref, "refx": refx, "early_a": early_a, "early_b": early_b, "upx": upx, "dn": dn, "vtune": vtune}
    activity = pump_activity(t, waves, VDD, PERIOD)
    kinds = activity["kind"]
    assert np.all(activity["decision"][kinds == 0] == 0)
    assert np.all(activity["decision"][kinds == 1] == 1)
    assert np.all(activity["up"][kinds == 0] == 1) and np.all(activity["down"][kinds == 0] == 0)
    assert np.all(activity["down"][kinds == 1] == 1) and np.all(activity["up"][kinds == 1] == 0)
    assert np.allclose(activity["step"][kinds == 0], 1e-3)
    assert np.allclose(activity["step"][kinds == 1], -0.5e-3)
    ok, _ = correction_check(activity["decision"], activity["up"], activity["down"], activity["step"])
    assert ok
    del waves["dn"]
    with pytest.raises(MeasureError):
        pump_activity(t, waves, VDD, PERIOD)


def test_spacings_known_answer_and_wrap():
    tau = PERIOD / 32
    t = np.arange(0, 3 * PERIOD, 0.25e-12)
    offsets = np.arange(32) * tau
    offsets[5] += 2e-12
    phases = [clock(100e-12 + offset, cycles=3)[1] for offset in offsets]
    gaps = spacings(t, phases, VDD, 100e-12 + PERIOD - 1e-12, PERIOD)
    assert gaps.size == 32
    assert gaps[4] == pytest.approx(tau + 2e-12, abs=0.05e-12)
    assert gaps[5] == pytest.approx(tau - 2e-12, abs=0.05e-12)
    assert gaps[31] == pytest.approx(tau, abs=0.05e-12)
    assert gaps.sum() == pytest.approx(PERIOD, abs=0.05e-12)
    late_start = spacings(t, phases, VDD, 100e-12 + 20 * tau, PERIOD)
    assert late_start.sum() == pytest.approx(PERIOD, abs=0.05e-12)
    with pytest.raises(MeasureError):
        spacings(t, phases[:31], VDD, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        spacings(t, phases[:5] + [phases[5] * 0] + phases[6:], VDD, 0.0, PERIOD)


from damtap.spice import SpiceError
from damtap.top import choose_band, lock_vtune


def test_lock_vtune_interpolates_and_misses():
    v = np.array([0.1, 0.3, 0.5])
    assert lock_vtune(v, [270.0, 250.0, 230.0], 250.0) == pytest.approx(0.3)
    assert lock_vtune(v[::-1], [230.0, 250.0, 270.0], 240.0) == pytest.approx(0.4)
    assert lock_vtune(v, [300.0, 290.0, 280.0], 250.0) is None


def test_choose_band_nearest_mid_both_orders():
    v = np.linspace(0.07, 0.63, 5)
    near = 250 + (0.35 - v) * 100
    far = 250 + (0.15 - v) * 100
    assert choose_band({2: (v, far), 3: (v, near)}, 250.0, 0.7)[0] == 3
    assert choose_band({2: (v, near), 3: (v, far)}, 250.0, 0.7)[0] == 2
    with pytest.raises(SpiceError):
        choose_band({1: (v, near + 100)}, 250.0, 0.7)


from damtap.top import line_curves


def test_line_curves_reads_table_and_rejects_garbled():
    table = {
        "vtune_v": [0.07, 0.35, 0.63],
        "bands": {"3": {"tau_ps": [17, 16, 15], "d16_ps": [272, 256, 240], "control_buffer_ps": [6, 6, 6]}},
    }
    curves = line_curves(table)
    assert list(curves) == [3]
    assert curves[3]["d16_ps"][1] == 256
    table["bands"]["3"]["tau_ps"] = [17, 16]
    with pytest.raises(SpiceError):
        line_curves(table)
    with pytest.raises(SpiceError):
        line_curves({"bands": {}})


from damtap.top import find_band


def band_family(offsets):
    v = np.linspace(0.07, 0.63, 5)
    return {band: {"vtune": v, "d16_ps": 250 + offset + (0.35 - v) * 100} for band, offset in offsets.items()}


def test_find_band_walks_down_and_measures_few():
    family = band_family({b: (b - 6) * 20.0 for b in range(8)})
    asked = []
    band, point, curves = find_band(lambda b: asked.append(b) or family[b], 250.0, 0.7, window=(0.3, 0.55))
    assert band == 6 and point == pytest.approx(0.35)
    assert asked == [3, 4, 5, 6]


def test_find_band_prefers_neighbour_nearer_mid_both_ways():
    window = (0.3, 0.7)
    family = band_family({2: -25.0, 3: 5.0, 4: 30.0})
    band, point, _ = find_band(lambda b: family[b], 250.0, 0.7, window=window)
    assert band == 3
    family = band_family({2: -5.0, 3: 20.0, 4: 45.0})
    band, _, _ = find_band(lambda b: family[b], 250.0, 0.7, window=window)
    assert band == 2


def test_find_band_fails_outside_every_band_and_at_a_gap():
    family = band_family({b: -100.0 + b for b in range(8)})
    with pytest.raises(SpiceError):
        find_band(lambda b: family[b], 250.0, 0.7)
    family = band_family({2: -40.0, 3: 40.0})
    with pytest.raises(SpiceError, match="gap"):
        find_band(lambda b: family[b], 250.0, 0.7)


from damtap.top import start_vtune


def test_start_vtune_prefers_a_slow_start_and_falls_back():
    v = np.linspace(0.07, 0.63, 9)
    d16 = 250 + (0.35 - v) * 200
    vtune, error = start_vtune(v, d16, 0.35, 24.0, 250.0)
    assert error == pytest.approx(24.0, abs=0.2) and vtune == pytest.approx(0.23, abs=0.002)
    shifted = 250 + (0.15 - v) * 200
    vtune, error = start_vtune(v, shifted, 0.15, 24.0, 250.0)
    assert error == pytest.approx(-24.0, abs=0.2) and vtune > 0.15
    with pytest.raises(SpiceError):
        start_vtune(v, 250 + (0.35 - v) * 20, 0.35, 24.0, 250.0)


# pump steps

def share_record(steps, kind_times, vdd=0.7, width=60e-12):
    """vtune that moves by each step while its share pulse is high, with the pulse wave."""
    t = np.linspace(0, 5e-9, 50001)
    vtune = np.full_like(t, 0.3)
    share = np.zeros_like(t)
    for when, step in zip(kind_times, steps):
        on = (t >= when) & (t < when + width)
        share[on] = vdd
        vtune += step * np.clip((t - when) / width, 0, 1)
    return t, vtune, share


def test_share_steps_known_answer():
    t, vtune, share = share_record([1.2e-3, 0.8e-3], [1e-9, 2e-9])
    on, steps, before = top.share_steps(t, vtune, share, 0.7)
    assert on == pytest.approx([1e-9, 2e-9], abs=2e-12)
    assert steps == pytest.approx([1.2e-3, 0.8e-3], rel=1e-3)
    assert before == pytest.approx([0.3, 0.3012], abs=1e-6)


def test_share_steps_keeps_to_its_window():
    t, vtune, share = share_record([1e-3, 1e-3, 1e-3], [1e-9, 2e-9, 3e-9])
    on, steps, _ = top.share_steps(t, vtune, share, 0.7, start=1.5e-9, stop=2.5e-9)
    assert on == pytest.approx([2e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        top.share_steps(t, vtune[:-1], share, 0.7)


def test_step_figures_sign_and_mean():
    up_t, up_v, up_share = share_record([1.0e-3, 1.4e-3], [1e-9, 2e-9])
    _, dn_v, dn_share = share_record([-0.6e-3], [3e-9])
    waves = {"vtune": up_v + dn_v - 0.3, "upx": up_share, "dn": dn_share}
    figures = top.step_figures(up_t, waves, 0.7, 0.0, 5e-9)
    assert figures["step_up_mv"] == pytest.approx(1.2, rel=1e-3)
    assert figures["step_dn_mv"] == pytest.approx(0.6, rel=1e-3)
    assert (figures["up_events"], figures["dn_events"]) == (2, 1)
    swapped = {"vtune": waves["vtune"], "upx": dn_share, "dn": up_share}
    with pytest.raises(MeasureError, match="against its sign"):
        top.step_figures(up_t, swapped, 0.7, 0.0, 5e-9)
    with pytest.raises(MeasureError, match="both kinds"):
        top.step_figures(up_t, {"vtune": up_v, "upx": up_share, "dn": np.zeros_like(up_t)}, 0.7, 0.0, 5e-9)
    with pytest.raises(MeasureError, match="missing"):
        top.step_figures(up_t, {"vtune": up_v, "upx": up_share}, 0.7, 0.0, 5e-9)


def test_band_codes_in_order_of_appearance():
    t = np.linspace(0, 4e-9, 401)
    b0 = np.where(t < 2e-9, 0.7, 0.0)
    b1 = np.where(t < 2e-9, 0.7, 0.0)
    b2 = np.where(t < 2e-9, 0.0, 0.7)
    assert top.band_codes(t, [b0, b1, b2], 0.7, 0.0, 4e-9) == [3, 4]
    assert top.band_codes(t, [b2, b1, b0], 0.7, 0.0, 4e-9) == [6, 1]
    assert top.band_codes(t, [b0, b1, b2], 0.7, 2.5e-9, 4e-9) == [4]
    with pytest.raises(MeasureError):
        top.band_codes(t, [b0, b1], 0.7, 0.0, 4e-9)
    with pytest.raises(MeasureError):
        top.band_codes(t, [b0, b1, b2], 0.7, 5e-9, 6e-9)


def test_settling_top_leaves_out_only_the_spare_gates(tmp_path, monkeypatch):
    text = top.settling_top()
    names = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert not any(name.startswith(("xspare_", "cws_")) for name in names)
    for kept in ("xrefbuf", "xline", "xbbpd", "xmonitor", "xpulse", "xpump", "xdiv4", "cw7"):
        assert kept in names
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "damtap.sp").write_text(".subckt damtap a b\nxline a b line\n.ends\n")
    monkeypatch.setattr(top.spice, "ROOT", tmp_path)
    with pytest.raises(SpiceError, match="no spare gates"):
        top.settling_top()
    (tmp_path / "spice" / "damtap.sp").unlink()
    with pytest.raises(SpiceError, match="missing"):
        top.settling_top()


def test_pump_cint_reads_the_netlist(tmp_path, monkeypatch):
    assert top.pump_cint() > 0
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pump.sp").write_text(".param cint_value=1.2p\n")
    monkeypatch.setattr(top.spice, "ROOT", tmp_path)
    assert top.pump_cint() == pytest.approx(1.2e-12)
    (tmp_path / "spice" / "pump.sp").write_text("* nothing\n")
    with pytest.raises(SpiceError):
        top.pump_cint()


def test_first_in_band_known_answer():
    t = np.linspace(0, 4e-9, 401)
    low = np.zeros_like(t)
    b0 = np.where(t < 2e-9, 0.7, 0.0)
    b2 = np.where(t < 2e-9, 0.0, 0.7)
    assert top.first_in_band(t, [b0, low, b2], 0.7, 4, 0.0) == pytest.approx(2e-9)
    assert top.first_in_band(t, [b0, low, b2], 0.7, 1, 0.0) == 0.0
    with pytest.raises(MeasureError):
        top.first_in_band(t, [b0, low, b2], 0.7, 1, 3e-9)


def test_find_band_recentres_to_the_band_nearest_the_window_middle():
    # lock vtune is 0.35 + offset/100 V, the window 0.21 to 0.49 V around 0.35 V
    family = band_family({3: -20.0, 4: -8.0, 5: 3.0, 6: 15.0})
    asked = []
    band, point, _ = find_band(lambda b: asked.append(b) or family[b], 250.0, 0.7, window=(0.3, 0.7))
    inside = in_window(point, 0.7, (0.3, 0.7))
    assert (band, inside) == (5, True) and point == pytest.approx(0.38)
    assert asked == [3, 4, 5]
    # the same from above the middle
    family = band_family({3: 20.0, 2: 10.0, 1: -2.0, 0: -13.0})
    asked = []
    band, point, _ = find_band(lambda b: asked.append(b) or family[b], 250.0, 0.7, window=(0.3, 0.7))
    inside = in_window(point, 0.7, (0.3, 0.7))
    assert (band, inside) == (1, True) and point == pytest.approx(0.33)
    assert asked == [3, 2, 1]


def test_find_band_says_when_no_band_locks_inside_the_window():
    family = band_family({3: 25.0, 2: 23.0, 1: 21.0, 0: 19.0})
    band, point, _ = find_band(lambda b: family[b], 250.0, 0.7, window=(0.3, 0.7))
    inside = in_window(point, 0.7, (0.3, 0.7))
    assert band == 0 and point == pytest.approx(0.54) and not inside


def test_find_band_rejects_a_window_outside_the_supply():
    family = band_family({3: 0.0})
    with pytest.raises(SpiceError):
        find_band(lambda b: family[b], 250.0, 0.7, window=(0.7, 0.3))


from damtap.top import centre_window, in_window


def test_centre_window_reads_the_logic_defaults(tmp_path):
    # 1.4 and 3.1 fF plus 0.5 fF each: r = 36/19, so 99 to 129 holds vtune at 0.25 to 0.35 of vdd
    ratio = 36 / 19
    assert centre_window() == pytest.approx((99 / (ratio * 157 + 99), 129 / (ratio * 127 + 129)))
    assert centre_window() == pytest.approx((0.2497, 0.3490), abs=5e-4)
    # equal reservoirs: the shares are vtune shares
    assert centre_window(ratio=1.0) == pytest.approx((99 / 256, 129 / 256))
    # a down reservoir twice as strong balances the same share of up decisions at a lower vtune
    low, high = centre_window(ratio=2.0)
    assert low == pytest.approx(99 / (2 * 157 + 99)) and high == pytest.approx(129 / (2 * 127 + 129))
    source = tmp_path / "dll_ctrl.sv"
    source.write_text("localparam logic [7:0] DEFAULT_CENTRE_LOW = 8'd77;\n")
    with pytest.raises(SpiceError):
        centre_window(source)
    with pytest.raises(SpiceError):
        centre_window(tmp_path / "missing.sv")


from damtap.top import start_point


def test_start_point_waits_for_pump_en_and_the_band():
    t = np.linspace(0, 10e-9, 1001)
    pump_en = np.where(t >= 6e-9, VDD, 0.0)
    bits = [np.where(t >= 5e-9, VDD, 0.0), np.zeros_like(t), np.zeros_like(t)]
    edges = np.arange(0.25e-9, 10e-9, 0.5e-9)
    errors = np.where(edges < 5e-9, -1.1e-12, 22e-12)
    errors[edges >= 6e-9] = 21e-12
    when, error = start_point(t, pump_en, bits, VDD, 1, 4e-9, edges, errors)
    assert when == pytest.approx(6.25e-9) and error == pytest.approx(21e-12)
    # the band bits arriving after pump_en set the start
    late_bits = [np.where(t >= 7e-9, VDD, 0.0), np.zeros_like(t), np.zeros_like(t)]
    when, _ = start_point(t, pump_en, late_bits, VDD, 1, 4e-9, edges, errors)
    assert when == pytest.approx(7.25e-9)


def test_start_point_fails_without_pump_en_or_edges():
    t = np.linspace(0, 10e-9, 1001)
    bits = [np.full_like(t, VDD), np.zeros_like(t), np.zeros_like(t)]
    edges = np.arange(0.25e-9, 10e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        start_point(t, np.zeros_like(t), bits, VDD, 1, 4e-9, edges, np.zeros_like(edges))
    with pytest.raises(MeasureError):
        start_point(t, np.full_like(t, VDD), bits, VDD, 1, 4e-9, edges[:3], np.zeros(3))
    with pytest.raises(MeasureError):
        start_point(t, np.full_like(t, VDD), bits, VDD, 1, 4e-9, edges, np.zeros(3))


def band_entry(band, grid):
    width = len(grid)
    d16 = [250.0 + 20 * band - 100 * (v - 0.35) for v in grid]
    return {
        "tau_ps": [value / 16 for value in d16],
        "d16_ps": d16,
        "control_buffer_ps": [6.0 + band] * width,
        "cd17n_ps": [value + 40.0 for value in d16],
        "cp_ps": [[value + k for k in range(16)] for value in d16],
        "cn_ps": [[value + 2 * k + band for k in range(16)] for value in d16],
    }


def test_line_table_from_curves_matches_one_run_over_every_band():
    from damtap import tables

    grid = [0.07, 0.21, 0.35, 0.49, 0.63]
    # bands 2 and 5 from runs of their own, the rest from one run, in both orders of arrival
    single = {band: {"vtune_v": grid, "bands": {band: band_entry(band, grid)}} for band in (5, 2)}
    rest = {"vtune_v": grid, "bands": {str(band): band_entry(band, grid) for band in (7, 0, 1, 3, 4, 6)}}
    curves = {}
    for table in single.values():
        curves.update(top.kept_curves(table))
    curves.update(top.kept_curves(rest))
    table = top.line_table_from_curves(curves, 0.7, 27.0, "tt")
    assert list(table["bands"]) == list(range(8))
    assert table["window"] == pytest.approx([0.1, 0.9])
    bands, layers = tables.line_layers(table)
    assert bands == list(range(8))
    assert layers[0, 5, 2] == pytest.approx(350.0)
    assert layers[1, 2, 0] == pytest.approx(band_entry(2, grid)["d16_ps"][0] + 30 + 2 - 8)
    whole = {"vtune_v": grid, "temp": 27.0, "bands": {band: band_entry(band, grid) for band in range(8)}}
    assert np.array_equal(tables.scaled_line(table, {})[0], tables.scaled_line(whole, {})[0])


def test_line_table_from_curves_needs_every_band_on_one_grid():
    grid = [0.07, 0.21, 0.35, 0.49, 0.63]
    curves = top.kept_curves({"vtune_v": grid, "bands": {band: band_entry(band, grid) for band in range(8)}})
    with pytest.raises(SpiceError, match="bands \\[3\\]"):
        top.line_table_from_curves({band: curve for band, curve in curves.items() if band != 3}, 0.7, 27.0, "tt")
    bare = dict(curves)
    bare[4] = {key: value for key, value in curves[4].items() if key != "figures"}
    with pytest.raises(SpiceError):
        top.line_table_from_curves(bare, 0.7, 27.0, "tt")
    other = top.kept_curves({"vtune_v": [0.07, 0.2, 0.35, 0.49, 0.63], "bands": {6: band_entry(6, grid)}})
    with pytest.raises(SpiceError, match="band 6"):
        top.line_table_from_curves({**curves, **other}, 0.7, 27.0, "tt")


def test_read_taps_finds_the_readers_of_the_line_taps():
    text = "\n".join([
        ".subckt damtap a vdd vss",
        "xline ref refx vtune b0 b1 b2 cp1 cp2",
        "+ cn1 cn15 cn16 cd17n vdd vss line",
        "xbbpd ref_ra refx_rb cn16 cp16 early_a early_b vdd vss bbpd",
        "xmonitor ref_rm cn15",
        "+ cd17n clk_logic lol_hit vdd vss monitor",
        "cw17 cp1 vss {wire_cap}",
        "xother cp17 cn0 cp161 vdd vss inv",
        ".ends",
    ])
    assert top.read_taps(text) == {"cn16", "cp16", "cn15", "cd17n"}
    with pytest.raises(SpiceError):
        top.read_taps("xline cp1 cp2 line\ncw17 cp1 vss 1f\n")


# acquisition length

LINEAR_VTUNE = [0.0, 0.35, 0.7]
LINEAR_D16 = [300.0, 250.0, 200.0]


def test_slew_events_known_answer_both_ways():
    # up: 0.6 (0.99)^n reaches 0.35 V after 53.6 events; down: 0.6 (0.98)^n passes it after 26.7
    assert top.slew_events(LINEAR_VTUNE, LINEAR_D16, 0.1, 250.0, VDD, 0.01, 0.02) == 54
    assert top.slew_events(LINEAR_VTUNE, LINEAR_D16, 0.6, 250.0, VDD, 0.01, 0.02) == 27
    # shares the other way round swap the counts, so a swapped share shows
    assert top.slew_events(LINEAR_VTUNE, LINEAR_D16, 0.1, 250.0, VDD, 0.02, 0.01) == 27


def test_slew_events_follow_the_half_period_and_sweep_order():
    # at T/2 = 275 ps the lock point is 0.175 V
    events = top.slew_events(LINEAR_VTUNE, LINEAR_D16, 0.6, 275.0, VDD, 0.01, 0.02)
    assert events == int(np.ceil(np.log(0.175 / 0.6) / np.log(0.98) + 1e-9))
    assert top.slew_events(LINEAR_VTUNE[::-1], LINEAR_D16[::-1], 0.6, 275.0, VDD, 0.01, 0.02) == events


def test_slew_events_read_the_sweep_through_a_cubic():
    # d16 = 300 - 400 v + 400 v^2 on four points reaches 250 ps at v = 0.1464 V, where straight
    # lines between the points would put it at 0.1556 V
    vtune = np.array([0.0, 0.2, 0.4, 0.6])
    d16 = 300 - 400 * vtune + 400 * vtune**2
    lock = (1 - np.sqrt(0.5)) / 2
    events = top.slew_events(vtune, d16, 0.5, 250.0, VDD, 0.01, 0.02)
    assert events == int(np.ceil(np.log(lock / 0.5) / np.log(0.98)))
    assert events != int(np.ceil(np.log(0.1556 / 0.5) / np.log(0.98)))


def test_slew_events_fail_when_the_lock_point_or_start_is_outside_the_sweep():
    with pytest.raises(MeasureError, match="does not reach T/2"):
        top.slew_events(LINEAR_VTUNE, [300.0, 280.0, 260.0], 0.1, 250.0, VDD, 0.01, 0.02)
    with pytest.raises(MeasureError, match="does not reach T/2"):
        top.slew_events(LINEAR_VTUNE, [240.0, 230.0, 220.0], 0.5, 250.0, VDD, 0.01, 0.02)
    # a share that jumps past the end of the sweep in one event
    with pytest.raises(MeasureError, match="leaves the sweep"):
        top.slew_events([0.1, 0.15, 0.2], [300.0, 250.0, 200.0], 0.11, 250.0, VDD, 0.4, 0.02)
    with pytest.raises(MeasureError, match="outside the sweep"):
        top.slew_events(LINEAR_VTUNE, LINEAR_D16, 0.8, 250.0, VDD, 0.01, 0.02)


@pytest.mark.parametrize("vtune, d16, up, down", [
    (LINEAR_VTUNE, [300.0, float("nan"), 200.0], 0.01, 0.02),
    (LINEAR_VTUNE, LINEAR_D16[:2], 0.01, 0.02),
    (LINEAR_VTUNE, LINEAR_D16, 0.0, 0.02),
    (LINEAR_VTUNE, LINEAR_D16, 0.01, 0.6),
])
def test_slew_events_reject_garbled_input(vtune, d16, up, down):
    with pytest.raises(MeasureError):
        top.slew_events(vtune, d16, 0.1, 250.0, VDD, up, down)


def test_event_shares_known_answer_and_the_largest_load():
    up, down = top.event_shares(1.35e-12, 1.0, [80.0, 50.0], cup=1.4e-15, cdn=3.1e-15, parasitic=0.5e-15)
    assert up == pytest.approx(1.9 / 1430, rel=1e-9)
    assert down == pytest.approx(3.6 / 1430, rel=1e-9)
    assert top.event_shares(1.35e-12, 1.0, [50.0, 80.0], cup=1.4e-15, cdn=3.1e-15, parasitic=0.5e-15) == (up, down)
    # the passive spread scales the reservoirs and cint (given scaled), not the switches
    up, down = top.event_shares(0.85 * 1.35e-12, 0.85, [80.0], cup=1.4e-15, cdn=3.1e-15, parasitic=0.5e-15)
    assert up == pytest.approx((0.85 * 1.4 + 0.5) / (0.85 * 1350 + 80), rel=1e-9)
    assert down == pytest.approx((0.85 * 3.1 + 0.5) / (0.85 * 1350 + 80), rel=1e-9)


@pytest.mark.parametrize("line_ff", [[], [float("nan")], [-5.0]])
def test_event_shares_reject_a_garbled_line_load(line_ff):
    with pytest.raises(MeasureError):
        top.event_shares(1.35e-12, 1.0, line_ff, cup=1.4e-15, cdn=3.1e-15)


def test_acquisition_cycles_known_answer():
    # 24 + ceil(1.4 x 53.5) + 32 + 8: near the 144 cycles of the 2.0 GHz runs
    assert top.acquisition_cycles(107, 32) == 139
    assert top.acquisition_cycles(206, 32) == 24 + 145 + 32 + 8
    assert top.acquisition_cycles(0, 32, lead=10, margin=1.0, spare=0) == 42


@pytest.mark.parametrize("events, ripple", [(-1, 32), (12.5, 32), (None, 32), (100, 0)])
def test_acquisition_cycles_reject_garbled_input(events, ripple):
    with pytest.raises(MeasureError):
        top.acquisition_cycles(events, ripple)


def test_step_check_deck_follows_the_period(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* stand-in file\n")
        monkeypatch.setenv(name, str(path))
    from damtap import line

    period = 1 / 1.8e9
    text, start, stop = top.step_check_deck(None, 4, 0.2, period=period)
    assert start == pytest.approx(line.FIRST_EDGE + period)
    assert stop == pytest.approx(line.FIRST_EDGE + 7.5 * period)
    default, _, default_stop = top.step_check_deck(None, 4, 0.2)
    assert default_stop == pytest.approx(line.FIRST_EDGE + 7.5 * 500e-12)
    source = [row for row in text.splitlines() if row.startswith("vsrc ")][0]
    assert source == f"vsrc src 0 {line._pwl(line.clock_points(stop, True, period))}"


def test_share_steps_over_a_half_period_drop_the_line_s_own_charge():
    # a line's edges swing vtune by 0.1 mV within each 278 ps half period; read 100 ps after the
    # share the steps hold a part of that swing, read a half period on they are exact
    half = 0.5 / 1.8e9
    times = [1e-9 + index * half for index in range(6)]
    t, vtune, share = share_record([0.7e-3] * 6, times)
    ripple = 0.1e-3 * np.cos(2 * np.pi * (t - 1e-9) / half)
    fixed = top.share_steps(t, vtune + ripple, share, 0.7, stop=t[-1])[1]
    whole = top.share_steps(t, vtune + ripple, share, 0.7, stop=t[-1], half_period=half)[1]
    assert np.mean(fixed) < 0.6e-3
    assert whole == pytest.approx(np.full(whole.size, 0.7e-3), abs=2e-6)
    assert whole.size >= 4
    with pytest.raises(MeasureError, match="half period"):
        top.share_steps(t, vtune, share, 0.7, half_period=10e-12)
