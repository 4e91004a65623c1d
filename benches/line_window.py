#!/usr/bin/env python3
"""Line table on a fine vtune grid at one temperature of the corner that signoff sets."""

import contextlib
import json
import sys
import time

import numpy as np

from damtap import line, spice, tables

# dense where the lock point of the centre window lies
SHARES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.7, 0.9)


def main(temperature=None):
    started = time.time()
    corner = spice.corner_params()
    own = temperature is None or float(temperature) == corner["temp"]
    tag = f"{corner['corner']}_{corner['temp'] if own else float(temperature):g}C"
    folder = spice.work_folder(f"line_window_{tag}")
    context = contextlib.nullcontext() if own else tables.at_temperature(folder / "header", float(temperature))
    with context:
        if not own:
            tables.check_temperature(folder / "check", float(temperature))
        table = line.measure_table(folder / "line", vtunes=np.asarray(SHARES) * corner["vdd"])
    line.save_table(table, folder / "line_table.json")
    for band, figures in sorted(table["bands"].items()):
        print(f"band {band}: d16 " + " ".join(f"{value:.1f}" for value in figures["d16_ps"]) + " ps")
    print(f"line_window_seconds = {time.time() - started:.0f}")
    print(f"table = {folder / 'line_table.json'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else None)
    except (spice.SpiceError, line.LineError, tables.TableError) as failure:
        print(f"line window table failed: {failure}", file=sys.stderr)
        sys.exit(1)
