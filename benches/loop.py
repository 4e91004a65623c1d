"""Settling run: the transistor loop blocks around stand-ins of the line and dividers fitted at the corner.

With --full the line and dividers are transistors too, which is the full
transistor lock; it takes hours a corner and is run by `make full-lock`.
"""

import sys
import time

import numpy as np

from damtap import digital, loop, plots, spice, standin, top
from damtap.measure import MeasureError

FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
CYCLES = 200
START_ERROR_PS = 24.0
STEP = 0.25e-12
MAX_STEP = 2e-12
DELAY = 20e-12
EDGE = 12e-12
RELEASE = 4e-9
SETTLE_BAND_PS = 1.0
LOCK_WINDOW_PS = 10.0


def phase_loads(full):
    if full:
        return "\n".join(f"xsampler{j} ph{j} vdd 0 sampler_load\ncwire_ph{j} ph{j} 0 {{wire_cap}}" for j in range(32))
    lines = ["* The stand-in line drives its phase outputs from ideal sources, so each carries only its wire."]
    return "\n".join(lines + [f"cwire_ph{j} ph{j} 0 {{wire_cap}}" for j in range(32)])


def main(full=False):
    started = time.time()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("loop")
    half_period_ps = PERIOD / 2 * 1e12

    # line at the corner, band and start point
    band, lock_point, curves = top.find_band(top.line_band_measurer(folder / "line"), half_period_ps, vdd)
    curve = curves[band]
    vtune0, expected_error = top.start_vtune(curve["vtune"], curve["d16_ps"], lock_point, START_ERROR_PS, half_period_ps)

    # stand-ins fitted at the corner
    line_text, line_error, buffer_error = standin.calibrated_line(
        curve["vtune"], curve["tau_ps"], curve["d16_ps"], curve["buffer_ps"], band, vdd, folder / "standin"
    )
    dividers = None if full else digital.fit_standins(folder / "dividers")
    extra = "" if full else "\n".join(
        [
            line_text,
            digital.standin_params_spice(dividers["params"]),
            ".subckt div4 clk clk_logic slot vdd vss",
            "x1 clk clk_logic slot vdd vss div4_standin",
            ".ends div4",
            ".subckt deser4 early clk clk_logic word0 word1 word2 word3 vdd vss",
            "x1 early clk clk_logic word0 word1 word2 word3 vdd vss deser4_standin",
            ".ends deser4",
        ]
    )
    run_folder = folder / ("full" if full else "run")
    blocks = top.TRANSISTOR_BLOCKS + ("dll_ctrl_cosim",) if full else top.SETTLING_BLOCKS
    top.write_setup(run_folder, blocks, extra)

    def deck(max_step):
        return top.deck_from_template(
            "loop",
            {
                "delay": f"{DELAY:.4e}",
                "edge": f"{EDGE:.4e}",
                "high": f"{PERIOD / 2 - EDGE:.4e}",
                "period": f"{PERIOD:.4e}",
                "release": f"{RELEASE:.4e}",
                "release_end": f"{RELEASE + 20e-12:.4e}",
                "vtune0": f"{vtune0:.6f}",
                "band_preset0": "vdd" if band & 1 else "0",
                "band_preset1": "vdd" if band & 2 else "0",
                "band_preset2": "vdd" if band & 4 else "0",
                "step": f"{STEP:.3e}",
                "max_step": f"{max_step:.3e}",
                "tstop": f"{DELAY + CYCLES * PERIOD:.4e}",
                "phase_loads": phase_loads(full),
            },
        )

    run_started = time.time()
    spice.run_with_smaller_step(deck, MAX_STEP, run_folder, "settle")
    run_seconds = time.time() - run_started

    # figures
    waves = spice.read_wrdata(run_folder / "waves.txt")
    t = waves["time"]
    edge_times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves["v(xdut.xline.n16)"], vdd)
    keep = edge_times >= RELEASE
    edge_times, errors = edge_times[keep], errors[keep]
    start_error = errors[0] * 1e12
    if abs(start_error) < 20:
        raise MeasureError(f"the run starts {start_error:.1f} ps from lock, less than 20 ps")

    lock_at = loop.first_high(t, waves["v(lock)"], vdd / 2, RELEASE)
    frz_at = loop.first_high(t, waves["v(frz)"], vdd / 2, RELEASE)
    locked = False
    if lock_at is not None:
        in_lock = edge_times >= lock_at
        held = loop.held_high(t, waves["v(lock)"], vdd / 2, lock_at)
        trips = loop.first_high(t, waves["v(lol_hit)"], vdd / 2, lock_at + 4 * PERIOD)
        bounded = np.all(np.abs(errors[in_lock]) * 1e12 < LOCK_WINDOW_PS) if np.any(in_lock) else False
        locked = bool(held and trips is None and bounded and np.count_nonzero(in_lock) >= 16)

    plots.lock_transient(run_folder / "lock_transient.png", edge_times, errors, lock_at, frz_at, corner["corner"])

    print(f"locked = {int(locked)}")
    if lock_at is not None:
        print(f"lock_time_ns = {(lock_at - RELEASE) * 1e9:.2f}")
        if locked:
            print(f"ripple_pp_ps = {loop.ripple_pp(edge_times, errors, lock_at) * 1e12:.3f}")
            print(f"lock_error_mean_ps = {np.mean(errors[edge_times >= lock_at]) * 1e12:.3f}")
    if frz_at is not None:
        print(f"frz_time_ns = {(frz_at - RELEASE) * 1e9:.2f}")
    try:
        settle = loop.settling_time(edge_times, errors * 1e12, RELEASE, SETTLE_BAND_PS, group=4)
        print(f"settling_time_ns = {settle * 1e9:.2f}")
    except MeasureError as reason:
        print(f"# settling time not measured: {reason}", file=sys.stderr)
    print(f"start_error_ps = {start_error:.2f}")
    print(f"band = {band}")
    print(f"vtune_start_mv = {vtune0 * 1e3:.1f}")
    print(f"vtune_lock_table_mv = {lock_point * 1e3:.1f}")
    if not full:
        print(f"line_fit_error_ps = {line_error:.3f}")
        print(f"buffer_fit_error_ps = {buffer_error:.3f}")
        print(f"div4_fit_error_ps = {dividers['div4_standin_error_ps']:.3f}")
        print(f"deser4_fit_error_ps = {dividers['deser4_standin_error_ps']:.3f}")
    print(f"seconds_per_cycle = {run_seconds / CYCLES:.2f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main(full="--full" in sys.argv[1:])
    except (spice.SpiceError, MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
