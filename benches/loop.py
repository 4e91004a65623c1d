"""Settling run: the transistor loop blocks around stand-ins of the line and dividers fitted at the corner.

With --full the line and dividers are transistors too, which is the full
transistor lock; it takes hours a corner and is run by `make full-lock`.
"""

import concurrent.futures
import sys
import time

import numpy as np

from damtap import digital, line, loop, plots, spice, standin, top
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


def main(full=False, cycles=CYCLES):
    started = time.time()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("loop")
    half_period_ps = PERIOD / 2 * 1e12

    # line at the corner, band and start point
    prepare_started = time.time()
    band, lock_point, curves = top.find_band(top.line_band_measurer(folder / "line"), half_period_ps, vdd)
    curve = curves[band]
    vtune0, expected_error = top.start_vtune(curve["vtune"], curve["d16_ps"], lock_point, START_ERROR_PS, half_period_ps)

    # tables of the bands the loop may move to, the vtune load and the dividers, two runs at a time
    fit_bands = [other for other in (band - 1, band, band + 1) if 0 <= other <= 7]
    measure_band = top.line_band_measurer(folder / "line")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        missing = {other: pool.submit(measure_band, other) for other in fit_bands if other not in curves}
        cap_job = pool.submit(line.measure_vtune_cap, folder / "vtune_cap", [band])
        divider_job = None if full else pool.submit(digital.fit_standins, folder / "dividers")
        for other, job in missing.items():
            curves[other] = job.result()
        cap_points, caps = cap_job.result()
        dividers = None if divider_job is None else divider_job.result()
    cap_fit, cap_fit_error = standin.fit_vtune_cap(cap_points, caps)

    # stand-ins fitted at the corner
    line_text, line_error, buffer_error, band_errors = standin.calibrated_bands(
        {other: curves[other] for other in fit_bands}, vdd, folder / "standin", vtune_cap=cap_fit, quiet_phases=True
    )
    prepare_seconds = time.time() - prepare_started
    extra = "" if full else "\n".join(
        [
            top.settling_top(),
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
    cint = top.pump_cint() * corner["cap_scale"]
    vtune_ic = vtune0 if full else standin.start_vtune_ic(cap_fit, vtune0, cint)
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
                "vtune0": f"{vtune_ic:.6f}",
                "band_preset0": "vdd" if band & 1 else "0",
                "band_preset1": "vdd" if band & 2 else "0",
                "band_preset2": "vdd" if band & 4 else "0",
                "step": f"{STEP:.3e}",
                "max_step": f"{max_step:.3e}",
                "tstop": f"{DELAY + cycles * PERIOD:.4e}",
                "phase_loads": phase_loads(full),
            },
        )

    # settling run beside the step check at the band and the middle of the fast-mode swing
    check_vtune = (vtune0 + lock_point) / 2

    def step_checks():
        # The transistor line moves vtune at power-up, so the stand-in starts where the transistor deck's shares began.
        max_step = line.COLD_STEP if corner["temp"] < 0 else line.MAX_STEP
        transistor = top.step_check(folder / "steps_line", None, band, check_vtune, vdd, max_step)
        target = transistor["first_vtune"] - top.STEP_CHECK_SKIPPED * transistor["step_up_mv"] * 1e-3
        standin_ic = standin.start_vtune_ic(cap_fit, target, cint)
        standin_only = top.step_check(folder / "steps_standin", line_text, band, standin_ic, vdd, max_step)
        return transistor, standin_only

    run_started = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(spice.run_with_smaller_step, deck, MAX_STEP, run_folder, "settle")
        check_job = None if full else pool.submit(step_checks)
        settle_job.result()
        run_seconds = time.time() - run_started
        failures = []
        checks = None
        if check_job is not None:
            try:
                checks = check_job.result()
            except (spice.SpiceError, MeasureError) as failure:
                failures.append(f"step check: {failure}")

    # figures
    waves = spice.read_wrdata(run_folder / "waves.txt")
    t = waves["time"]
    edge_times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves["v(xdut.xline.n16)"], vdd)
    in_band = top.first_in_band(t, [waves[f"v(band{bit})"] for bit in range(3)], vdd, band, RELEASE)
    # the edge in flight at the band switch crosses both bands, so the first whole one comes half a period later
    keep = edge_times >= in_band + PERIOD / 2
    edge_times, errors = edge_times[keep], errors[keep]
    start_error = errors[0] * 1e12
    if abs(start_error) < 20:
        failures.append(f"the run starts {start_error:.1f} ps from lock, less than 20 ps")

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
    # pump steps in fast mode
    fast_end = frz_at if frz_at is not None else t[-1]
    named = {"vtune": waves["v(xdut.vtune)"], "upx": waves["v(xdut.upx)"], "dn": waves["v(xdut.dn)"]}
    try:
        steps = top.step_figures(t, named, vdd, in_band, fast_end)
        bands_seen = top.band_codes(t, [waves[f"v(band{bit})"] for bit in range(3)], vdd, in_band, fast_end)
        print(f"step_up_mv = {steps['step_up_mv']:.4f}")
        print(f"step_dn_mv = {steps['step_dn_mv']:.4f}")
        print(f"step_up_events = {steps['up_events']}")
        print(f"step_dn_events = {steps['dn_events']}")
        print(f"step_vtune_mv = {steps['vtune_mv']:.1f}")
        print(f"step_band = {bands_seen[0] if len(bands_seen) == 1 else -1}")
        if len(bands_seen) != 1:
            print(f"# the band moved during fast mode: {bands_seen}", file=sys.stderr)
    except MeasureError as failure:
        failures.append(f"pump steps of the settling run: {failure}")
    if checks is not None:
        transistor, standin_only = checks
        print(f"step_check_line_vtune_mv = {transistor['vtune_mv']:.1f}")
        print(f"step_check_standin_vtune_mv = {standin_only['vtune_mv']:.1f}")
        for kind in ("up", "dn"):
            print(f"step_check_{kind}_line_mv = {transistor[f'step_{kind}_mv']:.4f}")
            print(f"step_check_{kind}_standin_mv = {standin_only[f'step_{kind}_mv']:.4f}")
        # compared as shares of the reservoir swing, which takes out the few mV between the two runs
        mismatch = max(abs(standin_only[f"{kind}_share"] / transistor[f"{kind}_share"] - 1) for kind in ("up", "dn"))
        print(f"step_check_mismatch_pct = {mismatch * 100:.2f}")
    print(f"start_error_ps = {start_error:.2f}")
    print(f"band = {band}")
    print(f"vtune_start_mv = {vtune0 * 1e3:.1f}")
    print(f"vtune_at_release_mv = {float(np.interp(RELEASE, t, waves['v(xdut.vtune)'])) * 1e3:.1f}")
    print(f"vtune_lock_table_mv = {lock_point * 1e3:.1f}")
    if not full:
        print(f"line_fit_error_ps = {line_error:.3f}")
        print(f"line_fit_band_low = {min(fit_bands)}")
        print(f"line_fit_band_high = {max(fit_bands)}")
        for other, error in band_errors.items():
            print(f"line_fit_error_band{other}_ps = {error:.3f}")
        print(f"vtune_cap_fit_error_ff = {cap_fit_error:.3f}")
        print(f"vtune_cap_mid_ff = {float(standin.vtune_cap_ff(cap_fit, check_vtune)):.2f}")
        print(f"buffer_fit_error_ps = {buffer_error:.3f}")
        print(f"div4_fit_error_ps = {dividers['div4_standin_error_ps']:.3f}")
        print(f"deser4_fit_error_ps = {dividers['deser4_standin_error_ps']:.3f}")
    print(f"seconds_per_cycle = {run_seconds / cycles:.2f}")
    print(f"prepare_seconds = {prepare_seconds:.0f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        arguments = sys.argv[1:]
        count = int(arguments[arguments.index("--cycles") + 1]) if "--cycles" in arguments else CYCLES
        main(full="--full" in arguments, cycles=count)
    except (spice.SpiceError, MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
