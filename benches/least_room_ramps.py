#!/usr/bin/env python3
"""The ramps with the least tuning room on saved model tables, and their runs with dll_ctrl under cocotb.

Usage: least_room_ramps.py MODEL_TABLES [--run]
"""

import pathlib
import sys
import time

from damtap import closed_loop, cosim, ramps, tables


def main(path, run):
    table = tables.load(path)
    started = time.time()
    heating, cooling, unlockable = ramps.pick(table)
    print(f"pick took {time.time() - started:.1f} s")
    for case in (heating, cooling):
        print(case.describe(table.vdd))
    print(f"{len(unlockable)} starts with no lock on paper")
    for frequency, start, end, reason in unlockable[:10]:
        print(f"  {frequency / 1e9:.3f} GHz from {start:g} C: {reason}")
    if not run:
        return

    folder = pathlib.Path(path).resolve().parent / "least_room"
    tables_path = cosim.save_tables(table, folder)
    build = cosim.build(folder / "sim", "verilator")
    runs, notes = [], {"ramps": []}
    closed_loop.least_room_ramps(table, runs, notes, lambda specs: cosim.run_plans(
        build, closed_loop.split(specs), folder / "acquisitions", tables_path, 2), print)
    for name, ramp, text in notes["least_room"]:
        print(f"{name}: {text}")
    records = cosim.run_plans(build, [[spec] for spec in runs], folder / "runs", tables_path, len(runs))
    worst, changes, losses, lines = closed_loop.ramp_figures(records, notes["ramps"])
    for line in lines:
        print(line)
    print(f"drift_error_ps = {worst:.6g}\ndrift_band_changes = {changes}\ndrift_lock_losses = {losses}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] != "--run"):
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], len(sys.argv) == 3)
    except (tables.TableError, cosim.CosimError, closed_loop.MeasureError) as failure:
        print(f"least-room ramps failed: {failure}", file=sys.stderr)
        sys.exit(1)
