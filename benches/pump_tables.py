#!/usr/bin/env python3
"""Pump step table, leakage drift and refresh capacity at the corner that signoff sets."""

import json
import sys
import time

import numpy as np

from damtap import line, pump, spice, top

# The grids cover centre windows from 0.15 to 0.6 of vdd, the line's grid with
# the steps beyond it, and are dense where the line tunes steeply.
LINE_GRID = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7)
STEP_GRID = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
LEAK_GRID = (0.2, 0.35, 0.5)
LOCK_DELAY_PS = 250.0
REFRESH_INTERVAL_NS = 8.0
REFERENCE_PERIOD_NS = 0.5
PHASE_STEP_PS = 10.0
WORKERS = 2


def figures_from(table, steps, leak, window):
    """Step table, drift and refresh capacity from a line table, a step sweep and a leakage sweep."""
    steps_ps = pump.step_table(steps, table, window)
    band, vtune = pump.lock_point(table, LOCK_DELAY_PS, window)
    gain = pump.line_gain_ps_per_mv(table, band, vtune)
    droop = float(np.interp(vtune, leak["vtune_v"], leak["droop_uv_per_ns"]))
    window_gain = max(pump.line_gain_ps_per_mv(table, b, v) for b in table["bands"]
                      for v in steps_ps["vtune_v"])
    worst_droop = max(abs(value) for value in leak["droop_uv_per_ns"])
    worst_drift = worst_droop * 1e-3 * window_gain
    capacity = pump.refresh_capacity_ps_per_ns(steps_ps["smallest_ps"], REFRESH_INTERVAL_NS)
    t63_ns = PHASE_STEP_PS * 0.63 / (2 * steps_ps["largest_ps"]) * REFERENCE_PERIOD_NS
    figures = {
        "step_largest_ps": steps_ps["largest_ps"],
        "step_smallest_ps": steps_ps["smallest_ps"],
        "step_largest_band": steps_ps["largest_at"]["band"],
        "step_smallest_band": steps_ps["smallest_at"]["band"],
        "t63_ns": t63_ns,
        "bandwidth_mhz": 1e3 / (2 * np.pi * t63_ns),
        "share_constants_least": min(steps["share_constants"]),
        "precharge_shortfall_mv": max(steps["precharge_shortfall_mv"]),
        "lock_band": band,
        "lock_vtune_v": vtune,
        "lock_gain_ps_per_mv": gain,
        "leak_droop_lock_uv_per_ns": droop,
        "leak_drift_lock_ps_per_ns": pump.drift_ps_per_ns(droop, gain),
        "leak_drift_worst_ps_per_ns": worst_drift,
        "refresh_capacity_ps_per_ns": capacity,
        "capacity_over_worst_drift": capacity / worst_drift if worst_drift > 0 else float("inf"),
        "reservoir_droop_pct": leak["reservoir_droop_pct"],
    }
    return figures, steps_ps


def main():
    started = time.time()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("pump_tables")
    table = line.measure_table(folder / "line", vtunes=np.asarray(LINE_GRID) * vdd)
    steps = pump.step_sweep(folder / "steps", np.asarray(STEP_GRID) * vdd, workers=WORKERS)
    leak = pump.leakage_sweep(folder / "leak", np.asarray(LEAK_GRID) * vdd, workers=WORKERS)
    for name, result in (("line", table), ("steps", steps), ("leak", leak)):
        (folder / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")

    window = top.centre_window()
    print(f"centre window {window[0]:.3f} to {window[1]:.3f} of vdd", file=sys.stderr)
    figures, steps_ps = figures_from(table, steps, leak, window)
    for band, values in sorted(steps_ps["bands"].items()):
        print(f"band {band}: up {min(values['up_ps']):.3f} to {max(values['up_ps']):.3f} ps, "
              f"down {min(values['dn_ps']):.3f} to {max(values['dn_ps']):.3f} ps", file=sys.stderr)
    figures["pump_tables_seconds"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, pump.MeasureError, line.LineError) as failure:
        print(f"pump tables failed: {failure}", file=sys.stderr)
        sys.exit(1)
