#!/usr/bin/env python3
"""Line table over the centre of the vtune window, for the pump step table."""

import sys
import time

import numpy as np

from damtap import line, spice

CENTRE_GRID = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)


def main():
    started = time.time()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_folder("line_centre")
    table = line.measure_table(folder, vtunes=np.asarray(CENTRE_GRID) * vdd)
    line.save_table(table, folder / "line_table.json")
    for band, figures in sorted(table["bands"].items()):
        print(f"band {band}: d16 " + " ".join(f"{value:.2f}" for value in figures["d16_ps"]) + " ps",
              file=sys.stderr)
    print(f"line_centre_seconds = {time.time() - started:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, line.LineError) as failure:
        print(f"line table failed: {failure}", file=sys.stderr)
        sys.exit(1)
