"""Line bench: band coverage of the reference range at the corner that signoff sets."""

import concurrent.futures
import sys
import time

import numpy as np

from damtap import line, spice, tables
from damtap.measure import cpu_seconds

# The bands change the vtune load only through their edge rates, band 0 the
# highest and band 7 the lowest, so the two end bands bound the spread.
CAP_BANDS = (0, 7)

# The slow corner's models at -40 C, the slow-cold crossing, are run here too,
# since the band table lost its time step there before the line runs stepped down to 0.75 ps.
COLD_CROSSING = {"ss": -40.0}


def coverage(table):
    ranges = [line.band_range_ghz(table["bands"][band]["d16_ps"]) for band in sorted(table["bands"])]
    low, high = line.covered_interval(ranges, 2.0)
    return low, high, line.least_overlap_pct(ranges)


def main():
    started = time.time()
    spice.lower_priority()
    folder = spice.work_folder("line")
    # the table and the vtune load are two runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        table_job = pool.submit(line.measure_table, folder)
        cap_job = pool.submit(line.measure_vtune_cap, folder / "vtune_cap", CAP_BANDS)
        table = table_job.result()
        cap_points, caps = cap_job.result()
    line.save_table(table, folder / "line_table.json")
    line.save_tuning(table, folder.parent / "line_tuning.csv")

    bands = sorted(table["bands"])
    vtune = np.asarray(table["vtune_v"])
    ranges = [line.band_range_ghz(table["bands"][band]["d16_ps"]) for band in bands]
    low, high, overlap = coverage(table)

    middle = len(vtune) // 2
    band_3 = table["bands"][3]
    d16_all = np.array([table["bands"][band]["d16_ps"] for band in bands])
    tuning = [100 * (max(figures["tau_ps"]) - min(figures["tau_ps"])) / figures["tau_ps"][middle]
              for figures in (table["bands"][band] for band in bands)]

    print(f"usable vtune window {table['window'][0]:g} to {table['window'][1]:g} of vdd "
          f"({vtune[0]:.3f} to {vtune[-1]:.3f} V)", file=sys.stderr)
    for band, (band_low, band_high) in zip(bands, ranges):
        figures = table["bands"][band]
        print(f"band {band}: {band_low:.3f} to {band_high:.3f} GHz, tau "
              + " ".join(f"{value:.2f}" for value in figures["tau_ps"]) + " ps", file=sys.stderr)
    cap_all = np.array([caps[band] for band in sorted(caps)])
    print("vtune capacitance (fF) at " + " ".join(f"{value:.3f}" for value in cap_points) + " V", file=sys.stderr)
    for band in sorted(caps):
        print(f"band {band}: " + " ".join(f"{value:.2f}" for value in caps[band]), file=sys.stderr)
    figures = {
        "fref_low_ghz": low,
        "fref_high_ghz": high,
        "band_overlap_pct": overlap,
        "tau_band3_mid_ps": band_3["tau_ps"][middle],
        "tau_gain_band3_mid_ps_per_v": band_3["tau_gain_ps_per_v"][middle],
        "d16_gain_band3_mid_ps_per_v": 16 * band_3["tau_gain_ps_per_v"][middle],
        "band_spread_ratio": float(d16_all.max() / d16_all.min()),
        "tuning_least_pct": float(min(tuning)),
        "control_buffer_band3_mid_ps": band_3["control_buffer_ps"][middle],
        "vtune_cap_ff_min": float(cap_all.min()),
        "vtune_cap_ff_max": float(cap_all.max()),
        "vtune_cap_band_spread_ff": float(np.max(np.ptp(cap_all, axis=0))),
    }

    # slow-cold crossing, after the corner's runs since it changes the environment
    corner = spice.corner_params()
    if corner["corner"] in COLD_CROSSING:
        temperature = COLD_CROSSING[corner["corner"]]
        with tables.at_temperature(folder / "cold", temperature):
            cold = line.measure_table(folder / "cold" / "table")
        line.save_table(cold, folder / "line_table_cold.json")
        cold_low, cold_high, cold_overlap = coverage(cold)
        print(f"slow-cold crossing: {corner['corner']} models at {temperature:g} C and {corner['vdd']:g} V",
              file=sys.stderr)
        figures.update({"cold_fref_low_ghz": cold_low, "cold_fref_high_ghz": cold_high,
                        "cold_band_overlap_pct": cold_overlap})

    figures["bench_seconds"] = time.time() - started
    figures["bench_cpu_seconds"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
