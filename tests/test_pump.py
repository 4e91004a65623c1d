import numpy as np
import pytest

from damtap import pump
from damtap.measure import MeasureError

PS = 1e-12


def clock(t, period, duty, delay, vdd=0.7, ramp=2 * PS):
    """Trapezoid clock with 50 % points at delay + k*period and duty*period later."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / ramp + 0.5, 0, 1)
    fall = np.clip((phase - duty * period) / ramp + 0.5, 0, 1)
    wrapped = np.clip((phase - period) / ramp + 0.5, 0, 1)
    return vdd * (rise - fall + wrapped)


def test_ideal_steps():
    assert pump.ideal_up_step(0.7, 0.35, 2e-15, 0.9e-12) == pytest.approx(0.35 * 2 / 902)
    assert pump.ideal_dn_step(0.35, 2e-15, 0.9e-12) == pytest.approx(0.35 * 2 / 902)
    assert pump.ideal_up_step(0.7, 0.1, 2e-15, 0.9e-12) > pump.ideal_up_step(0.7, 0.6, 2e-15, 0.9e-12)
    with pytest.raises(MeasureError):
        pump.ideal_up_step(0.7, 0.35, 0.0, 0.9e-12)
    with pytest.raises(MeasureError):
        pump.ideal_dn_step(0.35, 2e-15, -1.0)


def test_value_at_interpolates_and_rejects_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert pump.value_at(t, v, 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        pump.value_at(t, v, 2.5)
    with pytest.raises(MeasureError):
        pump.value_at(t, v[:2], 0.5)


def test_share_time_constant_of_exponential():
    t = np.linspace(0, 100 * PS, 20001)
    start = 20 * PS
    tau = 5 * PS
    vtune = np.full_like(t, 0.35)
    reservoir = np.where(t < start, 0.7, 0.35 + 0.35 * np.exp(-(t - start) / tau))
    assert pump.share_time_constant(t, reservoir, vtune, start) == pytest.approx(tau, rel=1e-3)

    falling = np.where(t < start, 0.0, 0.35 - 0.35 * np.exp(-(t - start) / (2 * tau)))
    assert pump.share_time_constant(t, falling, vtune, start) == pytest.approx(2 * tau, rel=1e-3)


def test_share_time_constant_rejects_no_share():
    t = np.linspace(0, 100 * PS, 1001)
    vtune = np.full_like(t, 0.35)
    with pytest.raises(MeasureError):
        pump.share_time_constant(t, np.full_like(t, 0.7), vtune, 20 * PS)
    with pytest.raises(MeasureError):
        pump.share_time_constant(t, vtune.copy(), vtune, 20 * PS)


def test_drift_rate_sign_and_size():
    t = np.linspace(0, 2e-9, 401)
    v = 0.35 - 3e3 * t
    assert pump.drift_rate(t, v, 0.5e-9, 2e-9) == pytest.approx(-3e3)
    assert pump.drift_rate(t, -v, 0.5e-9, 2e-9) == pytest.approx(3e3)
    with pytest.raises(MeasureError):
        pump.drift_rate(t, v, 3e-9, 4e-9)


def test_pulses_high_and_low():
    t = np.linspace(0, 500 * PS, 50001)
    high = np.where((t > 100 * PS) & (t < 160 * PS), 0.7, 0.0)
    found = pump.pulses(t, high, 0.35, "high")
    assert len(found) == 1
    assert found[0][0] == pytest.approx(100 * PS, abs=0.02 * PS)
    assert found[0][1] - found[0][0] == pytest.approx(60 * PS, abs=0.05 * PS)

    low = 0.7 - high
    assert np.allclose(pump.pulses(t, low, 0.35, "low"), found, rtol=0, atol=0.01 * PS)
    # read with the wrong polarity, the gap between the pulses is found instead
    assert pump.pulses(t, low, 0.35, "high") == []
    with pytest.raises(MeasureError):
        pump.pulses(t, high, 0.35, "up")


def test_half_period_slots():
    half = 250 * PS
    events = [(100 * PS + 3 * 15.625 * PS, 100 * PS + 7 * 15.625 * PS),
              (100 * PS + half + 8 * 15.625 * PS, 100 * PS + half + 12 * 15.625 * PS)]
    placed = pump.half_period_slots(events, 100 * PS, half)
    assert [index for index, _, _ in placed] == [0, 1]
    assert placed[0][1] == pytest.approx(3 * 15.625 * PS)
    assert placed[1][1] == pytest.approx(8 * 15.625 * PS)
    assert placed[1][2] == pytest.approx(4 * 15.625 * PS)
    with pytest.raises(MeasureError):
        pump.half_period_slots(events, 0.0, 0.0)


def test_duty_cycle_not_inverted():
    t = np.linspace(0, 2000 * PS, 200001)
    v = clock(t, 500 * PS, 0.4, 50 * PS)
    assert pump.duty_cycle(t, v, 0.35) == pytest.approx(0.4, abs=1e-3)
    assert pump.duty_cycle(t, 0.7 - v, 0.35) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(MeasureError):
        pump.duty_cycle(t[:1000], v[:1000], 0.35)


def test_transition_time_of_ramp():
    t = np.linspace(0, 2000 * PS, 200001)
    v = clock(t, 500 * PS, 0.5, 50 * PS, ramp=10 * PS)
    assert pump.transition_time(t, v, 0.7, "rise") == pytest.approx(6 * PS, abs=0.05 * PS)
    assert pump.transition_time(t, v, 0.7, "fall") == pytest.approx(6 * PS, abs=0.05 * PS)
    with pytest.raises(MeasureError):
        pump.transition_time(t, np.zeros_like(t), 0.7)
    with pytest.raises(MeasureError):
        pump.transition_time(t, v, 0.7, "both")


def test_paired_delay():
    t = np.linspace(0, 2000 * PS, 200001)
    source = clock(t, 500 * PS, 0.5, 50 * PS)
    target = clock(t, 500 * PS, 0.5, 62 * PS)
    assert pump.paired_delay(t, source, target, 0.35) == pytest.approx(12 * PS, abs=0.05 * PS)
    assert pump.paired_delay(t, source, target, 0.35, "fall", "fall") == pytest.approx(
        12 * PS, abs=0.05 * PS
    )
    with pytest.raises(MeasureError):
        pump.paired_delay(t, source, np.zeros_like(t), 0.35)


def complementary(t, rising_skew, falling_skew, period=500 * PS):
    """ref high for half a period, refx crossing it with the given offsets."""
    true = clock(t, period, 0.5, 50 * PS)
    width = 0.5 + (rising_skew - falling_skew) / period
    complement = clock(t, period, width, 50 * PS + period / 2 + falling_skew)
    return true, complement


def test_crossing_skew_picks_worst_in_both_orders():
    t = np.linspace(0, 2000 * PS, 400001)
    true, complement = complementary(t, 0.3 * PS, -0.1 * PS)
    assert pump.crossing_skew(t, true, complement, 0.35) == pytest.approx(0.3 * PS, abs=0.02 * PS)
    true, complement = complementary(t, -0.1 * PS, 0.3 * PS)
    assert pump.crossing_skew(t, true, complement, 0.35) == pytest.approx(0.3 * PS, abs=0.02 * PS)
    true, complement = complementary(t, 0.1 * PS, -0.4 * PS)
    assert pump.crossing_skew(t, true, complement, 0.35) == pytest.approx(-0.4 * PS, abs=0.02 * PS)


def test_differential_duty_follows_crossings():
    t = np.linspace(0, 2000 * PS, 400001)
    # refx late on its rising edge by 0.4 ps: the pair's high time grows by 0.2 ps
    true, complement = complementary(t, 0.0, 0.4 * PS)
    duty = pump.differential_duty(t, true, complement)
    assert (duty - 0.5) * 500 * PS == pytest.approx(0.2 * PS, abs=0.02 * PS)
    duty = pump.differential_duty(t, complement, true)
    assert (duty - 0.5) * 500 * PS == pytest.approx(-0.2 * PS, abs=0.02 * PS)
    with pytest.raises(MeasureError):
        pump.differential_duty(t, true, complement[:-1])


def test_crossing_skew_needs_both_edges():
    t = np.linspace(0, 2000 * PS, 20001)
    true = clock(t, 500 * PS, 0.5, 50 * PS)
    with pytest.raises(MeasureError):
        pump.crossing_skew(t, true, np.zeros_like(t), 0.35)


# Table functions
CORNER_ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "27"}


def test_temperature_line_overrides_or_stays_out():
    assert pump.temperature_line(None) == ""
    assert pump.temperature_line(125) == ".temp 125"
    assert pump.temperature_line("-40") == ".temp -40"
    for bad in (300, float("nan"), "hot"):
        with pytest.raises((MeasureError, ValueError)):
            pump.temperature_line(bad)


def test_probed_pump_brings_out_reservoirs():
    text = (".param cint_value=0.9p\n.subckt pump up_b preset vtune vdd vss\n"
            "Cup cup vss 2f\nCdn cdn vss 2f\n.ends pump\n")
    probed = pump.probed_pump(text)
    assert ".subckt pump_probed up_b preset vtune vdd vss cup cdn\n" in probed
    assert probed.rstrip().endswith(".ends pump_probed")
    assert ".param cint_value=0.9p" in probed
    with pytest.raises(pump.spice.SpiceError):
        pump.probed_pump(text.replace(".ends pump", ".ends"))
    with pytest.raises(pump.spice.SpiceError):
        pump.probed_pump(text.replace("Cup cup", "Cup res"))


def test_sweeps_reject_garbled_vtunes(monkeypatch, tmp_path):
    for name, value in CORNER_ENV.items():
        monkeypatch.setenv(name, value)
    for sweep in (pump.step_sweep, pump.leakage_sweep):
        for bad in ([], [0.35, float("nan")], [0.0], [0.7], ["a"], None):
            with pytest.raises(MeasureError):
                sweep(tmp_path, bad)


def test_sweeps_need_the_corner(monkeypatch, tmp_path):
    for name in CORNER_ENV:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(pump.spice.SpiceError):
        pump.step_sweep(tmp_path, [0.35])
    with pytest.raises(pump.spice.SpiceError):
        pump.leakage_sweep(tmp_path, [0.35])


def test_window_mean_of_ramp_and_outside():
    t = np.linspace(0, 10e-9, 101)
    assert pump.window_mean(t, 3.0 * t, 2e-9, 4e-9) == pytest.approx(9e-9)
    assert pump.window_mean(t, np.full_like(t, 2.0), 2.05e-9, 2.07e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        pump.window_mean(t, t, 9e-9, 11e-9)
    with pytest.raises(MeasureError):
        pump.window_mean(t, t, 4e-9, 2e-9)


def synthetic_leak_run(vdd, vtune, leak, cup_leak, cdn_leak, cvtune, ccup, ccdn):
    """Source currents of an ideal leakage run: a held net with a leakage into it and a capacitor."""
    points, holds, ramps, stop = pump.leak_schedule(vdd, vtune)
    t = np.linspace(0, stop, 20001)
    data = {"time": t}
    for node, capacitance in (("vtune", cvtune), ("cup", ccup), ("cdn", ccdn)):
        times, levels = zip(*points[node])
        level = np.interp(t, times, levels)
        slope = np.gradient(level, t)
        if node == "vtune":
            into = np.full_like(t, leak)
        elif node == "cup":
            # the up reservoir leaks out only while it is held at vdd
            into = np.where(np.abs(level - vdd) < 1e-9, -cup_leak, 0.0)
        else:
            into = np.where(level < 1e-9, cdn_leak, 0.0)
        data[f"i(v{node})"] = into - capacitance * slope
    return data, holds, ramps


def test_leak_figures_known_answer():
    vdd, vtune = 0.7, 0.35
    data, holds, ramps = synthetic_leak_run(vdd, vtune, 2e-9, 1e-9, 0.5e-9, 1e-12, 2e-15, 4e-15)
    values = pump.leak_currents(data, holds, ramps)
    assert values["cap_vvtune_f"] == pytest.approx(1e-12, rel=1e-3)
    assert values["cap_vcup_f"] == pytest.approx(2e-15, rel=1e-3)
    assert values["cap_vcdn_f"] == pytest.approx(4e-15, rel=1e-3)
    figures = pump.leak_figures(values, vdd, vtune)
    # 2 nA into 1 pF raises vtune by 2 mV/us, that is 2 uV/ns
    assert figures["droop_uv_per_ns"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vtune_cap_ff"] == pytest.approx(1000, rel=1e-3)
    # 1 nA for 500 ps out of 2 fF at 0.35 V of headroom
    assert figures["cup_loss_pct"] == pytest.approx(100 * 1e-9 * 500e-12 / (2e-15 * 0.35), rel=5e-3)
    assert figures["cdn_loss_pct"] == pytest.approx(100 * 0.5e-9 * 500e-12 / (4e-15 * 0.35), rel=5e-3)

    falling, holds, ramps = synthetic_leak_run(vdd, vtune, -2e-9, 1e-9, 0.5e-9, 2e-12, 2e-15, 4e-15)
    figures = pump.leak_figures(pump.leak_currents(falling, holds, ramps), vdd, vtune)
    assert figures["droop_uv_per_ns"] == pytest.approx(-1.0, rel=1e-3)


def test_leak_figures_reject_missing_and_bad():
    vdd, vtune = 0.7, 0.35
    data, holds, ramps = synthetic_leak_run(vdd, vtune, 2e-9, 1e-9, 0.5e-9, 1e-12, 2e-15, 4e-15)
    values = pump.leak_currents(data, holds, ramps)
    for name in ("share_vtune_a", "cap_vcup_f"):
        broken = dict(values)
        del broken[name]
        with pytest.raises(MeasureError):
            pump.leak_figures(broken, vdd, vtune)
    with pytest.raises(MeasureError):
        pump.leak_figures(dict(values, cap_vvtune_f=-1e-12), vdd, vtune)
    with pytest.raises(MeasureError):
        pump.leak_figures(dict(values, share_vtune_a=float("nan")), vdd, vtune)
    with pytest.raises(MeasureError):
        pump.leak_figures(values, vdd, 0.8)


def test_worst_signed_in_both_orders():
    assert pump.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst_signed([2.0, -3.0, 1.0][::-1]) == -3.0
    assert pump.worst_signed([-1.0, 4.0]) == 4.0
    assert pump.worst_signed([4.0, -1.0]) == 4.0
    for bad in ([], [1.0, float("inf")], ["x"]):
        with pytest.raises(MeasureError):
            pump.worst_signed(bad)


# Step table
def linear_line(gains, vdd=0.7, points=7):
    """Line table with d16 falling linearly at each band's gain (ps/V)."""
    vtune = np.linspace(0.1 * vdd, 0.9 * vdd, points)
    return {"vdd": vdd, "vtune_v": vtune.tolist(),
            "bands": {band: {"d16_ps": (300.0 - gain * vtune).tolist()} for band, gain in enumerate(gains)}}


def flat_steps(up_mv, dn_mv, vdd=0.7):
    vtune = np.linspace(0.15 * vdd, 0.85 * vdd, 8)
    return {"vtune_v": vtune.tolist(), "up_mv": [up_mv] * 8, "dn_mv": [dn_mv] * 8, "vdd": vdd}


def test_pchip_is_exact_on_lines_and_monotone():
    x = np.array([0.0, 1.0, 2.0, 4.0])
    assert np.allclose(pump.pchip(x, 3 - 2 * x, [0.5, 3.0]), [2.0, -3.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    fine = pump.pchip(x, y, np.linspace(0, 4, 401))
    assert np.all(np.diff(fine) >= -1e-12) and fine.max() <= 1 + 1e-12
    for bad in ((x[::-1], y, [1.0]), (x, y, [5.0]), (x[:1], y[:1], [0.0]), (x, y[:3], [1.0])):
        with pytest.raises(MeasureError):
            pump.pchip(*bad)


def test_step_table_known_answer():
    # 200 ps/V and a 1 mV up step give 0.2 ps; 0.5 mV down gives 0.1 ps
    table = pump.step_table(flat_steps(1.0, 0.5), linear_line([200.0]), (0.3, 0.7))
    band = table["bands"][0]
    assert np.allclose(band["up_ps"], 0.2, rtol=1e-6)
    assert np.allclose(band["dn_ps"], 0.1, rtol=1e-6)
    assert table["largest_ps"] == pytest.approx(0.2)
    assert table["smallest_ps"] == pytest.approx(0.1)
    assert table["largest_at"]["event"] == "up" and table["smallest_at"]["event"] == "dn"
    assert table["vtune_v"][0] == pytest.approx(0.21) and table["vtune_v"][-1] == pytest.approx(0.49)


def test_step_table_sign_of_a_reversed_line():
    # a line that slows as vtune rises makes both steps negative
    line = linear_line([-100.0])
    table = pump.step_table(flat_steps(1.0, 1.0), line, (0.3, 0.7))
    assert table["largest_ps"] == pytest.approx(-0.1)


def test_step_table_picks_extremes_over_bands_in_both_orders():
    steps = flat_steps(1.0, 1.0)
    for gains in ([100.0, 300.0], [300.0, 100.0]):
        table = pump.step_table(steps, linear_line(gains), (0.3, 0.7))
        assert table["largest_ps"] == pytest.approx(0.3)
        assert table["smallest_ps"] == pytest.approx(0.1)
        assert table["largest_at"]["band"] == gains.index(300.0)
        assert table["smallest_at"]["band"] == gains.index(100.0)


def test_step_table_follows_the_vtune_of_the_step():
    vdd = 0.7
    vtune = np.linspace(0.15 * vdd, 0.85 * vdd, 8)
    steps = {"vtune_v": vtune.tolist(), "up_mv": (2.0 - vtune).tolist(), "dn_mv": (1.0 + vtune).tolist()}
    table = pump.step_table(steps, linear_line([100.0]), (0.3, 0.7))
    up = np.asarray(table["bands"][0]["up_ps"])
    assert up[0] == pytest.approx(0.1 * (2.0 - 0.21)) and up[-1] == pytest.approx(0.1 * (2.0 - 0.49))
    assert table["largest_at"]["event"] == "up" and table["largest_at"]["vtune_v"] == pytest.approx(0.21)


def test_step_table_rejects_garbled_input():
    steps, line = flat_steps(1.0, 1.0), linear_line([200.0])
    with pytest.raises(MeasureError):
        pump.step_table(steps, line, (0.7, 0.3))
    with pytest.raises(MeasureError):
        pump.step_table(steps, line, (0.05, 0.7))
    with pytest.raises(MeasureError):
        pump.step_table(dict(steps, up_mv=[1.0] * 3), line, (0.3, 0.7))
    with pytest.raises(MeasureError):
        pump.step_table({"up_mv": [1.0]}, line, (0.3, 0.7))
    with pytest.raises(MeasureError):
        pump.step_table(dict(steps, vdd=0.665), line, (0.3, 0.7))
    with pytest.raises(MeasureError):
        pump.step_table(steps, {"vdd": 0.7, "vtune_v": line["vtune_v"], "bands": {}}, (0.3, 0.7))
    broken = linear_line([200.0])
    broken["bands"][0]["d16_ps"] = broken["bands"][0]["d16_ps"][:-1]
    with pytest.raises(MeasureError):
        pump.step_table(steps, broken, (0.3, 0.7))
    with pytest.raises(MeasureError):
        pump.step_table(steps, line, "wide")


def test_gain_lock_and_drift():
    line = linear_line([100.0, 250.0])
    assert pump.line_gain_ps_per_mv(line, 1, 0.35) == pytest.approx(0.25)
    assert pump.line_gain_ps_per_mv(line, 0, 0.35) == pytest.approx(0.1)
    assert pump.lock_vtune(line, 0, 265.0) == pytest.approx(0.35, abs=1e-6)
    assert pump.lock_vtune(line, 0, 400.0) is None
    with pytest.raises(MeasureError):
        pump.line_gain_ps_per_mv(line, 5, 0.35)
    # vtune falling at 10 uV/ns on 0.25 ps/mV slows the line by 2.5 fs/ns
    assert pump.drift_ps_per_ns(-10.0, 0.25) == pytest.approx(0.0025)
    assert pump.drift_ps_per_ns(10.0, 0.25) == pytest.approx(-0.0025)
    assert pump.refresh_capacity_ps_per_ns(0.1, 8.0) == pytest.approx(0.0125)
    with pytest.raises(MeasureError):
        pump.refresh_capacity_ps_per_ns(0.1, 0.0)


def test_leak_figures_count_reservoir_refill():
    vdd, vtune = 0.7, 0.35
    data, holds, ramps = synthetic_leak_run(vdd, vtune, 2e-9, 1e-9, 0.5e-9, 1e-12, 2e-15, 4e-15)
    values = pump.leak_currents(data, holds, ramps)
    refilled = pump.leak_figures(dict(values, share_cup_a=1e-9, share_cdn_a=-3e-9), vdd, vtune)
    assert refilled["droop_uv_per_ns"] == pytest.approx(0.0, abs=2e-3)
    assert refilled["droop_direct_uv_per_ns"] == pytest.approx(2.0, rel=1e-3)
    assert refilled["reservoir_refill_na"] == pytest.approx(-2.0)


def test_lock_point_picks_the_band_nearest_the_centre_in_both_orders():
    # d16 = 300 - gain * v: 265 ps sits at 0.35 V with 100 ps/V and at 0.14 V with 250 ps/V
    for gains in ([100.0, 250.0], [250.0, 100.0]):
        band, vtune = pump.lock_point(linear_line(gains), 265.0, (0.3, 0.7))
        assert band == gains.index(100.0) and vtune == pytest.approx(0.35, abs=1e-6)
    with pytest.raises(MeasureError):
        pump.lock_point(linear_line([100.0]), 500.0, (0.3, 0.7))
    with pytest.raises(MeasureError):
        pump.lock_point({"bands": {}}, 265.0, (0.3, 0.7))
