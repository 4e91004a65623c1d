#!/usr/bin/env python3
"""The ramps with the least tuning room on saved model tables, and their runs with dll_ctrl under cocotb.

Usage: least_room_ramps.py MODEL_TABLES [--run] [--window LOW HIGH]
(a centre window other than dll_ctrl's reset values, in 1/256 of full scale, written over the bus)
"""

import argparse
import dataclasses
import pathlib
import sys
import time

from damtap import closed_loop, cosim, ramps, tables


def main(path, run, window):
    table = tables.load(path)
    logic, writes = ramps.logic_defaults(), ()
    if window:
        low, high = window
        logic = dataclasses.replace(logic, centre_low=low / 256, centre_high=high / 256)
        threshold, delta = round(256 * (logic.duty_low + logic.duty_high) / 2), round(128 * (logic.duty_high
                                                                                              - logic.duty_low))
        writes = ((cosim.DUTY_WINDOW, (high << 24) | (low << 16) | (delta << 8) | threshold),)
    started = time.time()
    heating, cooling, unlockable = ramps.pick(table, logic)
    print(f"pick took {time.time() - started:.1f} s")
    for case in (heating, cooling):
        print(case.describe(table.vdd))
    print(f"{len(unlockable)} starts with no lock on paper")
    for frequency, start, end, reason in unlockable[:10]:
        print(f"  {frequency / 1e9:.3f} GHz from {start:g} C: {reason}")
    if not run:
        return

    folder = pathlib.Path(path).resolve().parent / ("least_room" + (f"_{window[0]}_{window[1]}" if window else ""))
    tables_path = cosim.save_tables(table, folder)
    build = cosim.build(folder / "sim", "verilator")
    runs, notes = [], {"ramps": []}
    closed_loop.least_room_ramps(table, runs, notes, lambda specs: cosim.run_plans(
        build, closed_loop.split(specs), folder / "acquisitions", tables_path, 2), print, logic, writes)
    for name, ramp, text in notes["least_room"]:
        print(f"{name}: {text}")
    records = cosim.run_plans(build, [[spec] for spec in runs], folder / "runs", tables_path, len(runs))
    worst, changes, losses, lines = closed_loop.ramp_figures(records, notes["ramps"])
    for line in lines:
        print(line)
    print(f"drift_error_ps = {worst:.6g}\ndrift_band_changes = {changes}\ndrift_lock_losses = {losses}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("tables")
    parser.add_argument("--run", action="store_true")
    parser.add_argument("--window", type=int, nargs=2)
    arguments = parser.parse_args()
    try:
        main(arguments.tables, arguments.run, arguments.window)
    except (tables.TableError, cosim.CosimError, closed_loop.MeasureError) as failure:
        print(f"least-room ramps failed: {failure}", file=sys.stderr)
        raise SystemExit(1)
