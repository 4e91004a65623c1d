import numpy as np
import pytest

from damtap import spice
from damtap.measure import MeasureError, crossings
from damtap.standin import fit_line, fit_polynomial, line_standin_spice

VTUNE = np.linspace(0.07, 0.63, 6)


def synthetic_fits(band=3):
    tau = 18.0 - 6.0 * VTUNE
    d16 = 16 * tau + 1.0
    buffer = np.full_like(VTUNE, 6.0)
    return {band: fit_line(VTUNE, tau, d16, buffer)}


def test_fit_polynomial_known_answer():
    x = np.linspace(0, 1, 7)
    coefficients, residual = fit_polynomial(x, 2 * x**2 - x + 3, 2)
    assert np.allclose(coefficients, [2, -1, 3])
    assert residual < 1e-9


@pytest.mark.parametrize(
    "x, y",
    [(np.arange(3.0), np.arange(3.0)), (np.arange(6.0), np.arange(5.0)), (np.arange(6.0), np.full(6, np.nan))],
)
def test_fit_polynomial_rejects_bad_input(x, y):
    with pytest.raises(MeasureError):
        fit_polynomial(x, y, 3)


def test_fit_line_rejects_negative_first_element():
    with pytest.raises(MeasureError):
        fit_line(VTUNE, np.full(6, 16.0), np.full(6, 200.0), np.full(6, 6.0))


def test_uncalibrated_standin_is_close_and_steady(tmp_path):
    fits = synthetic_fits()
    deck = [
        "line stand-in check",
        ".param vdd=0.7",
        line_standin_spice(fits),
        "vdd vdd 0 0.7",
        "vb0 b0 0 0.7",
        "vb1 b1 0 0.7",
        "vb2 b2 0 0",
        "vtune vtune 0 0.35",
        "vref ref 0 pulse(0 0.7 100p 10p 10p 240p 500p)",
        "vrefx refx 0 pulse(0.7 0 100p 10p 10p 240p 500p)",
        "x1 ref refx vtune b0 b1 b2 " + " ".join(f"ph{j}" for j in range(32))
        + " " + " ".join(f"cp{k}" for k in range(1, 17)) + " " + " ".join(f"cn{k}" for k in range(1, 17))
        + " cd17n vdd 0 line_standin",
        ".tran 0.5p 4n 0 2p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata standin.txt v(ref) v(x1.p16) v(cp16) v(cn1)",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(deck), tmp_path, "standin")
    waves = spice.read_wrdata(tmp_path / "standin.txt")
    t = waves["time"]
    ref = crossings(t, waves["v(ref)"], 0.35, "rise")[1:7]
    p16 = crossings(t, waves["v(x1.p16)"], 0.35, "rise")[1:7]
    delays = (p16 - ref) * 1e12
    tau = 18.0 - 6.0 * 0.35
    # the smooth comparator adds a steady offset that calibration removes
    assert np.mean(delays) == pytest.approx(16 * tau + 1.0, abs=25.0)
    assert np.ptp(delays) < 0.5


from damtap.standin import calibrated_line, standin_delays


def test_calibrated_line_meets_the_table_and_tracks_a_shift(tmp_path):
    points = VTUNE[1:6]
    tau = 18.0 - 6.0 * points
    d16 = 16 * tau + 1.0
    buffer = np.full(5, 6.0)
    text, d16_error, buffer_error = calibrated_line(points, tau, d16, buffer, 3, 0.7, tmp_path / "a", "line_standin", 2)
    assert d16_error < 0.5 and buffer_error < 0.5
    text, d16_error, _ = calibrated_line(points, tau, d16 + 6.0, buffer, 3, 0.7, tmp_path / "b", "line_standin", 2)
    assert d16_error < 0.5
    measured, _ = standin_delays(text, 3, points[:1], 0.7, tmp_path / "c", "line_standin")
    assert measured[0] == pytest.approx(d16[0] + 6.0, abs=0.5)
    with pytest.raises(MeasureError):
        standin_delays(text, 3, [], 0.7, tmp_path / "d", "line_standin")


import math

from damtap.standin import (
    calibrated_bands,
    fit_vtune_cap,
    start_vtune_ic,
    vtune_cap_ff,
    vtune_charge,
    vtune_charge_expression,
)

CAP_VTUNE = np.linspace(0.07, 0.63, 9)


def falling_cap(v):
    return 10.0 + 15.0 * v + 80.0 / (1 + np.exp((v - 0.42) / 0.05))


def test_fit_vtune_cap_known_answer_and_clamp():
    fit, error = fit_vtune_cap(CAP_VTUNE, {3: falling_cap(CAP_VTUNE), 4: falling_cap(CAP_VTUNE) + 2.0})
    assert vtune_cap_ff(fit, 0.35) == pytest.approx(falling_cap(0.35) + 1.0, abs=0.5)
    assert vtune_cap_ff(fit, 0.9) == pytest.approx(vtune_cap_ff(fit, 0.63))
    assert error == pytest.approx(1.0, abs=0.3)
    assert fit["band_spread_ff"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_fit_vtune_cap_refuses_bands_that_differ(order):
    caps = {order[0]: falling_cap(CAP_VTUNE), order[1]: falling_cap(CAP_VTUNE) + 10.0}
    with pytest.raises(MeasureError, match="differs"):
        fit_vtune_cap(CAP_VTUNE, caps)


@pytest.mark.parametrize("caps", [{}, {3: [1.0, 2.0]}, {3: -falling_cap(CAP_VTUNE)}, {3: "x"}])
def test_fit_vtune_cap_rejects_bad_input(caps):
    with pytest.raises(MeasureError):
        fit_vtune_cap(CAP_VTUNE, caps)


def test_vtune_charge_is_the_integral_of_the_fit():
    fit, _ = fit_vtune_cap(CAP_VTUNE, {3: falling_cap(CAP_VTUNE)})
    text = vtune_charge_expression(fit, "x")
    names = {"min": min, "max": max, "ln": math.log, "exp": math.exp}
    for point in (0.0, 0.2, 0.45, 0.7):
        step = 1e-4
        charge = [eval(text, dict(names, x=value)) for value in (point - step, point + step)]
        slope = (charge[1] - charge[0]) / (2 * step) * 1e15
        assert slope == pytest.approx(float(vtune_cap_ff(fit, point)), rel=1e-3)
        held = (vtune_charge(fit, point + step) - vtune_charge(fit, point - step)) / (2 * step) * 1e15
        assert held == pytest.approx(slope, rel=1e-3)
    assert vtune_charge(fit, 0.0) == 0.0
    assert start_vtune_ic(fit, 0.3, 1e-12) == pytest.approx(0.3 + vtune_charge(fit, 0.3) / 1e-12)


def test_standin_presents_the_vtune_cap(tmp_path):
    fit, _ = fit_vtune_cap(CAP_VTUNE, {3: falling_cap(CAP_VTUNE)})
    text = line_standin_spice(synthetic_fits(), vtune_cap=fit)
    deck = [
        "stand-in vtune load",
        text,
        "vdd vdd 0 0.7",
        "vref ref 0 0",
        "vrefx refx 0 0.7",
        "vtune vtune 0 pwl(0 0 1n 0.7)",
        "x1 ref refx vtune 0 0 0 " + " ".join(f"ph{j}" for j in range(32))
        + " " + " ".join(f"cp{k}" for k in range(1, 17)) + " " + " ".join(f"cn{k}" for k in range(1, 17))
        + " cd17n vdd 0 line_standin",
        ".tran 1p 1n 0 5p",
        ".control",
        "run",
        "meas tran ilow find i(vtune) at=0.2n",
        "meas tran ihigh find i(vtune) at=0.8n",
        ".endc",
        ".end",
    ]
    values = spice.run("\n".join(deck), tmp_path, "cap", ["ilow", "ihigh"])
    slope = 0.7e9
    assert -values["ilow"] / slope * 1e15 == pytest.approx(float(vtune_cap_ff(fit, 0.14)), rel=0.02)
    assert -values["ihigh"] / slope * 1e15 == pytest.approx(float(vtune_cap_ff(fit, 0.56)), rel=0.02)


def test_calibrated_bands_follow_the_band_bits(tmp_path):
    points = VTUNE[1:6]
    curves = {}
    for band, offset in ((2, 0.0), (3, 30.0)):
        tau = 18.0 - 6.0 * points + offset / 16
        curves[band] = {"vtune": points, "tau_ps": tau, "d16_ps": 16 * tau + 1.0, "buffer_ps": np.full(5, 6.0)}
    text, d16_error, buffer_error, per_band = calibrated_bands(curves, 0.7, tmp_path / "a", "line_standin", 2)
    assert d16_error < 0.5 and buffer_error < 0.5 and set(per_band) == {2, 3}
    low, _ = standin_delays(text, 2, points[:1], 0.7, tmp_path / "b", "line_standin")
    high, _ = standin_delays(text, 3, points[:1], 0.7, tmp_path / "c", "line_standin")
    assert high[0] - low[0] == pytest.approx(30.0, abs=1.0)
    with pytest.raises(MeasureError):
        calibrated_bands({}, 0.7, tmp_path / "d")


def standin_edges(text, folder, probes):
    ports = " ".join(f"ph{j}" for j in range(32)) + " " + " ".join(f"cp{k}" for k in range(1, 17))
    ports += " " + " ".join(f"cn{k}" for k in range(1, 17)) + " cd17n"
    deck = [
        "line stand-in with some taps",
        text,
        "vdd vdd 0 0.7",
        "vb0 b0 0 0.7",
        "vb1 b1 0 0.7",
        "vb2 b2 0 0",
        "vtune vtune 0 0.35",
        "vref ref 0 pulse(0 0.7 100p 10p 10p 240p 500p)",
        "vrefx refx 0 pulse(0.7 0 100p 10p 10p 240p 500p)",
        f"x1 ref refx vtune b0 b1 b2 {ports} vdd 0 line_standin",
        ".tran 0.5p 2.2n 0 2p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata taps.txt " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    spice.run("\n".join(deck), folder, "taps")
    return spice.read_wrdata(folder / "taps.txt")


def test_used_taps_keep_the_read_taps_and_quiet_the_rest(tmp_path):
    fits = synthetic_fits()
    probes = ["cp16", "cn15", "cd17n", "cn1", "ph3"]
    full = standin_edges(line_standin_spice(fits), tmp_path / "full", probes)
    used = line_standin_spice(fits, used_taps={"cp16", "cn15", "cd17n"})
    assert "bbuf_cn1 " not in used and "bd17p " not in used and "bbuf_cp16 " in used
    some = standin_edges(used, tmp_path / "some", probes)
    for probe in ("cp16", "cn15", "cd17n"):
        for edge in ("rise", "fall"):
            before = crossings(full["time"], full[f"v({probe})"], 0.35, edge)
            after = crossings(some["time"], some[f"v({probe})"], 0.35, edge)
            assert before.size >= 3 and before.size == after.size
            assert np.max(np.abs(after - before)) < 0.05e-12
    assert np.max(np.abs(some["v(cn1)"])) < 1e-9 and np.max(np.abs(some["v(ph3)"])) < 1e-9
    assert np.ptp(full["v(cn1)"]) > 0.6


@pytest.mark.parametrize("taps", [set(), {"cp17"}, {"cp16", "ph3"}])
def test_used_taps_must_be_control_taps(taps):
    with pytest.raises(MeasureError):
        line_standin_spice(synthetic_fits(), used_taps=taps)


def test_standin_check_follows_the_reference_period(tmp_path):
    # the stand-in holds no state between edges, so its d16 is the same at 1.8 and 2.0 GHz;
    # a ref pulse of the wrong width would move p16 against the second ref edge
    text = line_standin_spice(synthetic_fits(), name="line")
    points = [0.2, 0.45]
    at_2 = standin_delays(text, 3, points, 0.7, tmp_path / "at_2")
    at_18 = standin_delays(text, 3, points, 0.7, tmp_path / "at_18", period=1 / 1.8e9)
    assert at_18[0] == pytest.approx(at_2[0], abs=0.3)
    assert at_18[1] == pytest.approx(at_2[1], abs=0.3)
    sources = [row for row in (tmp_path / "at_18" / "check.cir").read_text().splitlines() if row.startswith("vref")]
    assert len(sources) == 2 and all(row.endswith("265.7778p 555.5556p)") for row in sources)


@pytest.mark.parametrize("period", [0.0, 20e-12, -500e-12])
def test_standin_check_rejects_a_period_too_short_for_its_edges(tmp_path, period):
    with pytest.raises(MeasureError, match="period"):
        standin_delays(line_standin_spice(synthetic_fits(), name="line"), 3, [0.3], 0.7, tmp_path, period=period)
