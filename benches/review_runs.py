"""Recorded model runs of the design review (skew at tt, crossing at the fast-hot crossing), dll_ctrl under cocotb."""

import os
import sys
import time

import numpy as np

from damtap import cosim, model, review, spice, tables, top
from damtap.measure import MeasureError, cpu_seconds

SIMULATOR = "icarus"
RUN_WORKERS = 2


def log(text):
    print(text, file=sys.stderr)


def report(name, value):
    print(f"{name} = {value:.6g}")


def measured_tables(folder):
    workers = int(os.environ.get("DAMTAP_REVIEW_WORKERS", "1"))
    started = time.time()
    table, reference = tables.measure(folder / "tables", workers, log=log)
    tables.save(table, folder / "tables.json")
    log(f"tables at {table.notes['corner']} {table.notes['temperature']:g} C took {time.time() - started:.0f} s "
        f"with {workers} ngspice process(es)")

    report("table_operating_band", table.notes["operating_band"])
    report("table_line_scaling_error_ps", table.notes["line_scaling_error_ps"])
    report("table_line_fit_error_ps", table.notes["line_fit_error_ps"])
    report("table_detector_offset_ps", table.detector_offset_ps)
    report("table_deser4_load_margin_ps", table.notes["deser4_load_margin_ps"])
    report("table_word_lag_periods", table.word_lag)
    report("table_div4_logic_delay_ps", table.notes["div4_logic_delay_ps"])
    report("table_div4_slot_delay_ps", table.notes["div4_slot_delay_ps"])
    report("table_preset_tau_ns", table.preset_tau_ns)
    report("table_preset_level_v", table.preset_level_v)
    own = table.notes["temperature"]
    largest, smallest = [], []
    for band in range(table.bands):
        high, low = model.step_extremes(table, band, own, top.centre_window())
        largest.append(high)
        smallest.append(low)
    report("table_step_largest_ps", max(largest))
    report("table_step_smallest_ps", min(smallest))
    row = list(table.leakage_temperatures).index(own)
    for vtune, slope in zip(table.leakage_vtunes, table.droop_uv_per_ns[row]):
        report(f"table_leakage_{round(vtune * 1000)}mv_uv_per_ns", slope)
    return table, reference


def cosim_records(table, runs, folder):
    tables_path = cosim.save_tables(table, folder)
    build = cosim.build(folder / "sim", SIMULATOR)
    started = time.time()
    from damtap import closed_loop

    records = cosim.run_plans(build, closed_loop.split(runs, RUN_WORKERS), folder / "runs", tables_path,
                              RUN_WORKERS)
    cycles = sum(record.controls.size for record in records.values())
    log(f"{len(records)} cocotb runs in {SIMULATOR}, {cycles} logic cycles, {time.time() - started:.0f} s")
    return records


def print_figures(prefix, figures):
    for name, value in figures.items():
        report(f"{prefix}_{name}", value)


def skew_set(table, folder, prefix):
    """The skew runs on one set of tables; returns how many held runs locked and kept lock."""
    temperature = table.notes["temperature"]
    runs, notes = review.skew_runs(table, temperature, prefix=prefix)
    records = cosim_records(table, runs, folder)
    locked = 0
    for note in notes:
        figures = review.held_figures(records[note["name"]])
        log(f"{note['name']}: lock point {note['vtune_v']:g} V in band {note['band']} at "
            f"{note['frequency_hz'] / 1e9:.4f} GHz, skew {note['skew_ps']:+.1f} ps, {note['settings']} settings: "
            + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
        report(f"{note['name']}_reference_ghz", note["frequency_hz"] / 1e9)
        report(f"{note['name']}_preset_band", note["band"])
        print_figures(note["name"], figures)
        if note["settings"] == "held" and figures["locked"] and figures["lock_losses"] == 0:
            locked += 1
    report(f"{prefix}_runs_held", sum(1 for note in notes if note["settings"] == "held"))
    return locked


def skew_part(folder):
    table, reference = measured_tables(folder)
    report("skew_runs_locked", skew_set(table, folder, "r1"))
    # the same runs with the line at the corner through its measured points
    monotone = review.monotone_line(table, reference)
    report("monotone_skew_runs_locked", skew_set(monotone, folder / "monotone", "r1m"))


def crossing_part(folder):
    table, _ = measured_tables(folder)
    temperature = table.notes["temperature"]
    capacity, drift, ratio = review.refresh_capacity(table, temperature, top.centre_window())
    report("refresh_capacity_fs_per_ns", capacity)
    report("leakage_drift_worst_fs_per_ns", drift)
    report("capacity_over_worst_drift", ratio)
    run = review.crossing_run(table, temperature)
    record = cosim_records(table, [run], folder)["crossing"]
    figures = review.held_figures(record)
    print_figures("crossing", figures)
    if not figures["locked"]:
        raise MeasureError("the crossing run never locks")
    span = slice(record.mark("hold"), record.mark("hold") + review.HOLD_CYCLES)
    report("crossing_vtune_span_mv", float(np.ptp(record.arrays["model_vtune_v"][span])) * 1e3)

    # leakage alone at the lock point, every refresh withheld; fs/ns and ps/us are one unit
    drift = review.fine_drift_ps_per_us(table, figures["band"], figures["vtune_v"], temperature)
    report("crossing_fine_drift_ps_per_us", drift)
    report("capacity_over_fine_drift", capacity / abs(drift) if drift else float("inf"))


PARTS = {"skew": skew_part, "crossing": crossing_part}


def main(argv):
    if len(argv) != 2 or argv[1] not in PARTS:
        log(f"usage: review_runs.py {'|'.join(PARTS)}")
        return 2
    started = time.time()
    corner = spice.corner_params()
    log(f"corner {corner['corner']}: vdd {corner['vdd']:g} V, {corner['temp']:g} C, "
        f"cap_scale {corner['cap_scale']:g}, res_scale {corner['res_scale']:g}, "
        f"process {os.environ.get('SIGNOFF_PROCESS', '?')}")
    PARTS[argv[1]](spice.work_folder(f"review_{argv[1]}"))
    report("bench_seconds", time.time() - started)
    report("bench_cpu_seconds", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SpiceError, tables.TableError, model.ModelError, MeasureError, cosim.CosimError) as failure:
        print(f"review runs failed: {failure!r}", file=sys.stderr)
        sys.exit(1)
