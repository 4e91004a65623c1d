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

FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
VDD = 0.7
SAMPLE = 0.5e-12
EDGE = 4e-12


def nominal_map():
    """Error falling 100 ps a volt through zero at 0.3 V, with elements 16 and 17 at the ideal window's delays."""
    vtune = np.linspace(0.1, 0.5, 9)
    return {"band": 3, "lock": 0.3, "vtune": vtune, "error_ps": -100.0 * (vtune - 0.3),
            "element16_ps": np.full(vtune.size, monitor.expected_trip_ps(PERIOD, 1)),
            "element17_ps": np.full(vtune.size, -monitor.expected_trip_ps(PERIOD, -1))}


def square(t, rises, width):
    """Logic level with a rise at each of rises lasting width, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / EDGE + 0.5, 0, 1) * np.clip((rise + width - t) / EDGE + 0.5, 0, 1))
    return v * VDD


def fake_run(line_offset_ps, threshold_ps, sign, drop=None):
    """ngspice stand-in: waves of a line whose error is the map's plus line_offset_ps, tripping at threshold_ps."""

    def deck(period, stop, band, points, max_step, reltol=1e-4, seed=None):
        return {"period": period, "stop": stop, "points": points}

    def run(make_deck, max_step, folder, name, measures, smallest=0.5e-12):
        made = make_deck(max_step)
        t = np.arange(0.0, made["stop"], SAMPLE)
        times, volts = zip(*made["points"])
        vtune = np.interp(t, times, volts)
        mapping = nominal_map()
        ref_rises = np.arange(monitor.POWER_UP + monitor.DELAY, made["stop"] - PERIOD, PERIOD)
        errors = np.interp(np.interp(ref_rises, t, vtune), mapping["vtune"], mapping["error_ps"]) + line_offset_ps
        collect = ref_rises[3::4] + PERIOD / 2
        hits = [int(np.any(sign * errors[(ref_rises < at) & (ref_rises > at - 4 * PERIOD)] >= threshold_ps))
                for at in collect]
        lol_hit = np.zeros_like(t)
        for at, hit in zip(collect, hits):
            lol_hit[(t > at + PERIOD / 4) & (t <= at + 4 * PERIOD + PERIOD / 4)] = hit * VDD
        waves = {"time": t, "v(ref)": square(t, ref_rises, PERIOD / 2),
                 f"v({monitor.RAW_N16})": square(t, ref_rises + errors * 1e-12, PERIOD / 2),
                 "v(clk_logic)": square(t, collect, 2 * PERIOD), "v(lol_hit)": lol_hit, "v(vtune)": vtune}
        if drop:
            del waves[drop]
        folder.mkdir(parents=True, exist_ok=True)
        names = list(waves)
        np.savetxt(folder / "waves.txt", np.column_stack([waves[key] for key in names]), header=" ".join(names),
                   comments="")

    return deck, run


@pytest.mark.parametrize("sign, offset", [(1, 2.0), (1, -1.5), (-1, 2.0), (-1, -1.5)])
def test_seed_trip_is_read_from_its_own_waves(tmp_path, monkeypatch, sign, offset):
    # the seed's line sits offset ps off the map, and the window trips at a known error of its own waves
    threshold = abs(monitor.expected_trip_ps(PERIOD, sign)) + 0.7
    deck, run = fake_run(offset, threshold, sign)
    monkeypatch.setattr(monitor_bench.monitor, "deck", deck)
    monkeypatch.setattr(monitor_bench.spice, "run_with_smaller_step", run)
    result, _ = monitor_bench.trip_job(tmp_path, FREQUENCY, sign, nominal_map(), VDD, seed=11, span=(3.0, 3.0))
    assert result["low"] < threshold <= result["high"]
    assert abs(result["trip"]) == pytest.approx(threshold, abs=0.6)
    assert result["trip"] * sign > 0


def test_seed_trip_fails_on_missing_waves(tmp_path, monkeypatch):
    deck, run = fake_run(2.0, 17.0, 1, drop="v(lol_hit)")
    monkeypatch.setattr(monitor_bench.monitor, "deck", deck)
    monkeypatch.setattr(monitor_bench.spice, "run_with_smaller_step", run)
    with pytest.raises(MeasureError):
        monitor_bench.trip_job(tmp_path, FREQUENCY, 1, nominal_map(), VDD, seed=11, span=(3.0, 3.0))
