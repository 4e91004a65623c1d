#!/usr/bin/env python3
"""Band coverage and drift room of a centre window, from line tables at -40, 27 and 125 C of a corner.

Usage: centre_window.py LOW HIGH TABLE_-40C TABLE_27C TABLE_125C (window as vtune shares of vdd)
   or: centre_window.py LOW HIGH MODEL_TABLES (the tables.json of a model bench run)
"""

import sys

import numpy as np

from damtap import line, tables as model_tables, window
from damtap.measure import MeasureError

FREQUENCIES = np.linspace(1.8e9, 2.1e9, 61)
TEMPERATURES = (-40.0, 27.0, 125.0)
RAMPS = ((-40.0, 40.0), (40.0, -40.0), (45.0, 125.0), (125.0, 45.0), (2.5, 82.5))
# the model holds the line flat outside its table's vtunes
REACH = (0.1, 0.9)


def from_model(path):
    """Line tables at the three temperatures from the tables of a model bench run."""
    table = model_tables.load(path)
    if not np.allclose(table.line_temperatures, TEMPERATURES):
        raise MeasureError(f"model tables at {table.line_temperatures}, not {TEMPERATURES} C")
    # The cubic fit can rise by a fraction of a picosecond at the flat top, so each
    # curve is taken as its falling envelope.
    d16 = np.minimum.accumulate(table.line[0], axis=-1) - 1e-6 * np.arange(table.line_vtunes.size)
    return [{"vdd": table.vdd, "vtune_v": table.line_vtunes.tolist(),
             "bands": {band: {"d16_ps": d16[index, band].tolist()} for band in range(d16.shape[1])}}
            for index in range(len(TEMPERATURES))]


def main(low, high, paths):
    tables = from_model(paths[0]) if len(paths) == 1 else [line.load_table(path) for path in paths]
    vdd = tables[0]["vdd"]
    shares = (float(low), float(high))

    # every reference and temperature needs a band locking inside the window
    for temperature in np.arange(-40.0, 126.0, 5.0):
        curves = window.curves_at(tables, TEMPERATURES, temperature)
        gaps = window.coverage_gaps(curves, vdd, shares, FREQUENCIES)
        if gaps:
            print(f"gap at {temperature:g} C: {gaps[0] / 1e9:.3f} to {gaps[-1] / 1e9:.3f} GHz ({len(gaps)} points)")

    # room left at the end of every ramp, worst first for each kind
    worst = {"heating": (np.inf, ""), "cooling": (np.inf, "")}
    for start, end in RAMPS:
        kind = "heating" if end > start else "cooling"
        before = window.curves_at(tables, TEMPERATURES, start)
        after = window.curves_at(tables, TEMPERATURES, end)
        for frequency in FREQUENCIES:
            rooms = window.ramp_room(before, after, vdd, shares, frequency, REACH)
            for band, (point, room, lock_end) in rooms.items():
                if room < worst[kind][0]:
                    where = "beyond reach" if lock_end is None else f"{lock_end / vdd:.3f} of vdd"
                    worst[kind] = (room, f"{start:g} to {end:g} C at {frequency / 1e9:.3f} GHz, band {band} "
                                         f"from {point / vdd:.3f} of vdd, lock ends at {where}")
    for kind, (room, case) in worst.items():
        print(f"worst {kind}: {case}")
        print(f"centre_window_{kind}_room_pct = {room:.3g}")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 6):
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3:])
    except (MeasureError, line.LineError, model_tables.TableError) as failure:
        print(f"centre window check failed: {failure}", file=sys.stderr)
        sys.exit(1)
