import importlib.util
import pathlib

import numpy as np
import pytest

from damtap import monitor
from damtap.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("monitor_bench", ROOT / "benches" / "monitor.py")
monitor_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(monitor_bench)

PERIOD = 500e-12
VDD = 0.7


def sloped(t, rises, width, edge=4e-12):
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - t) / edge + 0.5, 0, 1))
    return v * VDD


def hold_waves(error_ps, tau16_ps, tau17_ps, edges=5, start=120e-12):
    t = np.arange(0, start + (edges + 0.5) * PERIOD, 0.5e-12)
    refs = start + np.arange(edges) * PERIOD
    n16 = refs + error_ps * 1e-12
    rises = {"v(ref)": refs, "v(xline.n15)": n16 - tau16_ps * 1e-12, f"v({monitor.RAW_N16})": n16,
             "v(xline.d17n)": n16 + tau17_ps * 1e-12, "v(ref_re)": refs + 13e-12, "v(ref_rl)": refs + 12e-12,
             "v(refx_rs)": refs + PERIOD / 2 + 11e-12, "v(cn15)": n16 - tau16_ps * 1e-12 + 14e-12,
             "v(cd17n)": n16 + tau17_ps * 1e-12 + 15e-12, "v(refxl)": refs + PERIOD / 2 + 16e-12}
    waves = {name: sloped(t, edges_at, PERIOD / 2) for name, edges_at in rises.items()}
    waves["time"] = t
    return waves


def fake_flips(monkeypatch, slow_ps, fast_ps, drop=None):
    """ngspice stand-in for the flip deck: xearly misses past a delay of slow_ps, xlate catches ahead of fast_ps."""

    def deck(copies, points, cuts, length, step, seed=None):
        return {"points": points, "length": length}

    def run(make_deck, max_step, folder, name, measures, smallest=0.5e-12):
        made = make_deck(max_step)
        t = np.arange(0.0, monitor.FLIP_LEAD + made["length"], 1e-12)
        early = VDD if made["points"]["early"] < slow_ps * 1e-12 else 0.0
        late = VDD if made["points"]["late"] < -fast_ps * 1e-12 else 0.0
        waves = {"time": t, "v(xmonitor.early)": np.full_like(t, early), "v(xmonitor.late)": np.full_like(t, late)}
        if drop:
            del waves[drop]
        folder.mkdir(parents=True, exist_ok=True)
        names = list(waves)
        np.savetxt(folder / "waves.txt", np.column_stack([waves[key] for key in names]), header=" ".join(names),
                   comments="")

    monkeypatch.setattr(monitor_bench.monitor, "flip_deck", deck)
    monkeypatch.setattr(monitor_bench.spice, "run_with_smaller_step", run)


def reading_of(waves):
    return monitor.settled(monitor.hold_readings(waves, VDD, PERIOD, 300e-12), 0.05)


@pytest.mark.parametrize("slow, fast", [(1.3, 27.0), (-2.1, 33.5), (29.0, 0.7)])
def test_flip_margins_known_answer(tmp_path, monkeypatch, slow, fast):
    fake_flips(monkeypatch, slow, fast)
    waves = hold_waves(14.0, 16.0, 15.0)
    margins = monitor_bench.flip_margins(tmp_path, waves, reading_of(waves), PERIOD, VDD, None)
    assert margins["slow"] == pytest.approx(slow, abs=0.05)
    assert margins["fast"] == pytest.approx(fast, abs=0.05)


def test_flip_margins_fail_on_a_missing_output(tmp_path, monkeypatch):
    fake_flips(monkeypatch, 1.3, 27.0, drop="v(xmonitor.late)")
    waves = hold_waves(14.0, 16.0, 15.0)
    with pytest.raises(MeasureError):
        monitor_bench.flip_margins(tmp_path, waves, reading_of(waves), PERIOD, VDD, None)


def test_flip_margins_fail_when_no_flip_lies_in_the_wide_bracket(tmp_path, monkeypatch):
    fake_flips(monkeypatch, 80.0, 27.0)
    waves = hold_waves(14.0, 16.0, 15.0)
    with pytest.raises(MeasureError):
        monitor_bench.flip_margins(tmp_path, waves, reading_of(waves), PERIOD, VDD, None)


def test_flip_margins_centred_on_the_nominal_flip_points(tmp_path, monkeypatch):
    fake_flips(monkeypatch, -6.1, 45.13)
    waves = hold_waves(14.0, 16.0, 15.0)
    reading = reading_of(waves)
    # the nominal case flipped 0.5 ps off this case's flip points at the same pin times
    nominal = {"reading": reading, "margins": {"slow": -5.6, "fast": 44.6}}
    margins = monitor_bench.flip_margins(tmp_path / "near", waves, reading, PERIOD, VDD, 3, nominal)
    assert margins["slow"] == pytest.approx(-6.1, abs=0.05) and margins["fast"] == pytest.approx(45.13, abs=0.05)
    assert margins["runs"] == 7
    # 4 ps off, so the bracket is widened once
    nominal = {"reading": reading, "margins": {"slow": -2.1, "fast": 44.6}}
    margins = monitor_bench.flip_margins(tmp_path / "far", waves, reading, PERIOD, VDD, 3, nominal)
    assert margins["slow"] == pytest.approx(-6.1, abs=0.05) and margins["fast"] == pytest.approx(45.13, abs=0.05)
    assert margins["runs"] > 7


def fake_replay(monkeypatch, error_ps, hit_at=None, drop=None):
    """Stand-ins for the quiet hold and its replay: lol_hit set from hit_at (s) on, if given."""
    waves = hold_waves(error_ps, 16.0, 15.0)

    def hold(folder, frequency, band, vtune, vdd, case):
        return reading_of(waves), waves

    def run(make_deck, max_step, folder, name, measures, smallest=0.5e-12):
        text = make_deck(max_step)
        stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
        t = np.arange(0.0, stop, 1e-12)
        refs = monitor.REPLAY_LEAD + 13e-12 + np.arange(int(stop / PERIOD) + 1) * PERIOD
        replay = {"time": t, "v(ref_re)": sloped(t, refs, PERIOD / 2),
                  "v(clk_logic)": sloped(t, refs[2::4] + PERIOD / 2, 2 * PERIOD),
                  "v(lol_hit)": np.where(t > hit_at, VDD, 0.0) if hit_at else np.zeros_like(t)}
        if drop:
            del replay[drop]
        folder.mkdir(parents=True, exist_ok=True)
        names = list(replay)
        np.savetxt(folder / "waves.txt", np.column_stack([replay[key] for key in names]), header=" ".join(names),
                   comments="")

    monkeypatch.setattr(monitor_bench, "hold", hold)
    monkeypatch.setattr(monitor_bench.spice, "run_with_smaller_step", run)
    monkeypatch.setattr(monitor_bench.monitor, "replay_deck",
                        lambda copies, repeats, period, stop, step: f".tran 1e-13 {stop:.6e}\n")


def test_quiet_job_reads_the_replayed_collections(tmp_path, monkeypatch):
    mapping = {"band": 3, "vtune": np.linspace(0.1, 0.4, 7), "error_ps": -100.0 * (np.linspace(0.1, 0.4, 7) - 0.25)}
    fake_replay(monkeypatch, 5.0)
    entry = monitor_bench.quiet_job(tmp_path / "quiet", 2e9, mapping, VDD, 5.0)
    assert entry["ok"] == 1 and entry["cycles"] >= 64
    assert entry["low"] == pytest.approx(5.0, abs=0.1) and entry["high"] == entry["low"]
    fake_replay(monkeypatch, 5.0, hit_at=monitor.REPLAY_LEAD + 40 * PERIOD)
    assert monitor_bench.quiet_job(tmp_path / "hit", 2e9, mapping, VDD, 5.0)["ok"] == 0
    # held 2 ps off its target
    fake_replay(monkeypatch, 7.0)
    with pytest.raises(MeasureError):
        monitor_bench.quiet_job(tmp_path / "off", 2e9, mapping, VDD, 5.0)
    fake_replay(monkeypatch, 5.0, drop="v(lol_hit)")
    with pytest.raises(MeasureError):
        monitor_bench.quiet_job(tmp_path / "missing", 2e9, mapping, VDD, 5.0)


def test_fixed_run_is_corrected_once_by_secant(tmp_path, monkeypatch):
    # the map's slope is -100 ps/V but the deck's line moves by -80 ps/V, 3 ps off at the hold
    calls = []

    def run(folder, frequency, band, vtune, vdd, case):
        calls.append(vtune)
        error = 20.0 - 80.0 * (vtune - 0.2) + (0.4 if len(calls) > 1 else 0.0)
        return {"vtune": vtune, "error": error, "low": error, "high": error, "hits": [0, 0, 0]}

    monkeypatch.setattr(monitor_bench, "fixed_run", run)
    vtune = np.linspace(0.1, 0.4, 7)
    mapping = {"band": 3, "vtune": vtune, "error_ps": -100.0 * (vtune - 0.2) + 17.0}
    hold = {"vtune": 0.2, "reading": {"e": 20.0}}
    result = monitor_bench.fixed_job(tmp_path, 1.8e9, 22.0, mapping, hold, VDD, None)
    assert len(calls) == 2 and result["runs"] == 2
    assert calls[0] == pytest.approx(0.18)
    assert result["error"] == pytest.approx(22.4, abs=0.01)
    # a first run within 0.2 ps is not corrected
    calls.clear()
    mapping["error_ps"] = -80.0 * (vtune - 0.2) + 20.0
    result = monitor_bench.fixed_job(tmp_path, 1.8e9, 22.0, mapping, hold, VDD, None)
    assert len(calls) == 1 and result["error"] == pytest.approx(22.0)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    # stand-ins for every run: each case's trips sit at the ideal window moved by its seed number / 10 ps
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(monitor_bench.spice, "lower_priority", lambda: None)
    vtune = np.linspace(0.1, 0.4, 7)

    def band_and_map(folder, frequency, vdd):
        return {"band": 3, "lock": 0.25, "vtune": vtune, "error_ps": -100.0 * (vtune - 0.25)}

    def calibrate(folder, frequency, mapping, vdd, targets):
        return dict(mapping, offsets=[(0.2, 1.0)])

    def case_job(folder, frequency, sign, mapping, vdd, case, nominal=None):
        assert (nominal is None) == (case is None)
        shift = 0.0 if case is None else (case.seed if isinstance(case, monitor.Draw) else case) / 10
        period = 1 / frequency
        trips = {1: monitor.expected_trip_ps(period, 1) + shift, -1: monitor.expected_trip_ps(period, -1) + shift}
        reading = {term: 1.0 for term in monitor.READ_TERMS}
        reading["e"] = monitor.expected_trip_ps(period, sign)
        return {"vtune": 0.2, "reading": reading, "margins": {"slow": 0.0, "fast": 30.0, "runs": 8, "seconds": 4.0}, "trips": trips}

    def fixed_job(folder, frequency, target, mapping, result, vdd, case):
        return {"vtune": 0.2, "error": target, "low": target, "high": target, "hits": [0, 0, 0], "runs": 1}

    def quiet_job(folder, frequency, mapping, vdd, target):
        return {"ok": 1, "cycles": 64, "low": target, "high": target}

    for name, stand_in in (("band_and_map", band_and_map), ("calibrate", calibrate), ("case_job", case_job),
                           ("fixed_job", fixed_job), ("quiet_job", quiet_job)):
        monkeypatch.setattr(monitor_bench, name, stand_in)
    monitor_bench.main(["--seeds", "3", "--workers", "1"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert figures["mismatch_seeds"] == "3" and figures["mismatch_draws"] == "1"
    # the kept draw (seed 11) moves every trip by +1.1 ps
    assert float(figures["trip_floor_ps"]) == pytest.approx(1e12 / 2.1e9 / 34 - 1.1, abs=0.001)
    assert float(figures["trip_ceiling_ps"]) == pytest.approx(1e12 / 1.8e9 / 30 + 1.1, abs=0.001)
    assert float(figures["trip_1p8ghz_slow_mean_ps"]) == pytest.approx(1e12 / 1.8e9 / 30 + 0.2, abs=0.001)
    assert float(figures["trip_1p8ghz_slow_sigma_ps"]) == pytest.approx(0.1, abs=0.001)
    assert figures["trip_1p8ghz_slow_worst_seed"] == "3"
    assert figures["trip_2p1ghz_fast_worst_seed"] == "3"
    assert figures["quiet_ok"] == "1"
    # at -10 ps the fast trip predicted at -14.0 + 0.3 ps lies beyond, and lol_hit reads 0; at +22 ps it should trip
    assert figures["fixed_runs_agree"] == "0"
