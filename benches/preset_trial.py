#!/usr/bin/env python3
"""Lock time of dll_ctrl around the model with another preset level and centre window, on saved model tables.

Usage: preset_trial.py MODEL_TABLES CORNER DUTY_WINDOW PRESET_SHARE [PRESET_SHARE ...]
(DUTY_WINDOW as a hexadecimal register value, preset levels as shares of vdd)
"""

import dataclasses
import pathlib
import sys

from damtap import closed_loop, cosim, tables

TEMPERATURES = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


def lock_runs(table, corner, duty_window, tag):
    """The model bench's lock-time runs, with the centre window written before the start band."""
    temperature = TEMPERATURES[corner]
    slow, fast, errors = closed_loop.lock_time_bands(table, temperature)
    if slow is None and errors[-1] > 0:
        slow = table.bands - 1
    if fast is None and errors[0] < 0:
        fast = 0
    runs = []
    for side, band in (("slow", slow), ("fast", fast)):
        if band is None:
            continue
        ops = closed_loop._start([(cosim.DUTY_WINDOW, duty_window), (cosim.BAND, band)])
        runs.append(closed_loop._spec(f"{tag}_from_{side}_band_{band}", table, closed_loop.FREQUENCY, temperature,
                                      ops + [closed_loop._until_lock()], closed_loop.LOCK_CYCLES))
    return runs


def main(path, corner, duty_window, shares):
    saved = tables.load(path)
    folder = pathlib.Path(path).resolve().parent / "preset_trial"
    build = cosim.build(folder / "sim", "verilator")
    for share in shares:
        table = dataclasses.replace(saved, preset_level_v=share * saved.vdd)
        tag = f"preset_{share:g}"
        tables_path = folder / tag / "tables.json"
        tables.save(table, tables_path)
        runs = lock_runs(table, corner, duty_window, tag)
        records = cosim.run_plans(build, [[run] for run in runs], folder / tag / "runs", tables_path, len(runs))
        for name, record in records.items():
            value = closed_loop.lock_time_ns(record.time_ns, record.lock, record.release_cycle * cosim.CYCLE_NS)
            band = int(record.band[record.condition_cycles["lock"] - 1])
            vtune = record.arrays["model_vtune_v"][record.condition_cycles["lock"] - 1]
            print(f"{name}: lock after {value:.0f} ns in band {band} at {vtune / saved.vdd:.3f} of vdd")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2], int(sys.argv[3], 16), [float(value) for value in sys.argv[4:]])
    except (tables.TableError, cosim.CosimError, closed_loop.MeasureError) as failure:
        print(f"preset trial failed: {failure}", file=sys.stderr)
        sys.exit(1)
