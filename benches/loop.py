"""Settling run: the transistor loop blocks around stand-ins of the line and dividers fitted at the corner.

With --full the line and dividers are transistors too, which is the full
transistor lock; it takes hours a corner and is run by `make full-lock`.
With --acquisition only the settling run and what it needs are run, with
its progress written to progress.txt in the bench's folder (`make settle`).
--runs N sets how many ngspice runs go at once (3), and --cycles the length
of the settling run. --frequency sets the reference (2.0 GHz by default),
which every run and table of the bench follows; `make settle-range` runs
1.8 GHz at ff and 2.1 GHz at ss.
"""

import concurrent.futures
import sys
import threading
import time

import numpy as np

from damtap import digital, line, loop, model, plots, progress, ripple, spice, standin, step, tables, top
from damtap.measure import MeasureError, cpu_seconds

FREQUENCY = 2.0e9
RIPPLE_EDGES = 32
START_ERROR_PS = 24.0
STEP = 0.25e-12
MAX_STEP = 2e-12
DELAY = 20e-12
EDGE = 12e-12
# div4 makes a clk_logic edge at power-up and the next at about 1.9 ns, so a release at 1 ns
# still has one edge inside the reset
RELEASE = 1e-9
SETTLE_BAND_PS = 1.0
LOCK_WINDOW_PS = 10.0
# step runs: fast mode from about 12 ns, five logic cycles of it before the step near 22 ns,
# then 30 ns, half again the longest settling seen (19.3 ns). At ss the stand-in starts 2.3 ps
# from lock and slews for 4 ns, so three cycles were too few.
STEP_SETTLE_CYCLES = 40
STEP_AFTER_CYCLES = 60
# the model's step and leakage sweeps cover the vtune over which d16 lies this near T/2
MODEL_REACH_PS = 2 * step.STEP_PS
RUNS = 3
RAW_FILE = "waves.raw"


def phase_loads(full):
    if full:
        return "\n".join(f"xsampler{j} ph{j} vdd 0 sampler_load\ncwire_ph{j} ph{j} 0 {{wire_cap}}" for j in range(32))
    lines = ["* The stand-in line drives its phase outputs from ideal sources, so each carries only its wire."]
    return "\n".join(lines + [f"cwire_ph{j} ph{j} 0 {{wire_cap}}" for j in range(32)])


def step_report(records, table, band, vtune, temperature, vtune_range, frequency):
    """Figures of both transistor steps and, when the tables are there, the same steps in the model.

    table is the model's Tables or the failure that stopped their
    measurement, which fails the bench. vtune_range is where those tables
    read as full sweeps would. Returns the failures.
    """
    failures = []
    if isinstance(table, Exception):
        failures.append(f"model tables: {table!r}")
        table = None
    settling, model_settling, t63 = {}, {}, {}
    for name, sign in step.SIGNS:
        record = records[name]
        if isinstance(record, Exception):
            failures.append(f"{name} step run: {record}")
            continue
        print(f"step_{name}_div4_phase = {record['div4_phase']}")
        print(f"step_{name}_fast_cycles = {record['fast_cycles']}")
        print(f"step_{name}_seconds_per_cycle = {record['seconds'] / record['cycles']:.2f}")
        if record["div4_phase"] != 0:
            failures.append(f"the {name} step came {record['div4_phase']} refx edges after its logic cycle began")
            continue
        try:
            figures = step.step_figures(record["times_ns"], record["errors_ps"], record["start_ns"], sign)
        except MeasureError as failure:
            failures.append(f"{name} step: {failure}")
            continue
        settling[name], t63[name] = figures["settling_ns"], figures["t63_ns"]
        print(f"step_{name}_first_error_ps = {figures['first_error_ps']:.2f}")
        print(f"step_{name}_settling_ns = {figures['settling_ns']:.3f}")
        print(f"step_{name}_t63_ns = {figures['t63_ns']:.3f}")
        print(f"step_{name}_bandwidth_mhz = {step.bandwidth_mhz(figures['t63_ns']):.2f}")
        if table is None:
            continue
        try:
            times, errors, start = step.model_record(table, band, vtune, temperature, frequency, sign,
                                                     record["fast_cycles"], record["after_logic_cycles"],
                                                     vtune_range=vtune_range)
            model_figures = step.step_figures(times, errors, start, sign)
        except (MeasureError, model.ModelError) as failure:
            failures.append(f"{name} step in the model: {failure}")
            continue
        model_settling[name] = model_figures["settling_ns"]
        print(f"model_step_{name}_first_error_ps = {model_figures['first_error_ps']:.2f}")
        print(f"model_step_{name}_settling_ns = {model_figures['settling_ns']:.3f}")
        print(f"model_step_{name}_t63_ns = {model_figures['t63_ns']:.3f}")
    if len(t63) == len(step.SIGNS):
        worse, bandwidth = step.worse_bandwidth(t63)
        print(f"bandwidth_mhz = {bandwidth:.2f}")
        print(f"# bandwidth_mhz is the {worse} step's", file=sys.stderr)
    if len(model_settling) == len(step.SIGNS):
        worse, mismatch = step.settling_mismatch_pct(model_settling, settling)
        print(f"settling_mismatch_pct = {mismatch:.2f}")
        print(f"# settling_mismatch_pct is the {worse} step's", file=sys.stderr)
    print(f"step_run_band = {band}")
    print(f"step_run_vtune_mv = {vtune * 1e3:.1f}")
    return failures


def ripple_run(folder, values, setup, vdd, current_na, period):
    began = time.time()
    record = ripple.transistor_run(folder, values, setup, vdd, MAX_STEP, current_na, ripple.SWITCH,
                                   ripple.CYCLES, DELAY, period)
    record["seconds"] = time.time() - began
    return record


def ripple_report(record, table, band, vtune, temperature, capacitance, current_na, frequency):
    """Figures of the transistor ripple run and of the model with the same current. Returns the failures.

    record is the run's record or the failure that stopped it, table the
    model's Tables or the failure that stopped their measurement, and
    capacitance (F) what the current sees on vtune.
    """
    failures = []
    drift = ripple.drift_uv_per_ns(-current_na, capacitance)
    print(f"ripple_current_first_na = {-current_na:.1f}")
    print(f"ripple_current_second_na = {current_na:.1f}")
    print(f"ripple_switch_ns = {ripple.SWITCH * 1e9:.1f}")
    print(f"ripple_vtune_cap_ff = {capacitance * 1e15:.1f}")
    print(f"ripple_drift_first_uv_per_ns = {drift:.2f}")
    if isinstance(record, Exception):
        failures.append(f"ripple run: {record}")
    else:
        print(f"ripple_seconds_per_cycle = {record['seconds'] / record['cycles']:.2f}")
        if record["lock_at"] is not None:
            print(f"ripple_lock_time_ns = {(record['lock_at'] - RELEASE) * 1e9:.2f}")
        print(f"ripple_grants_up_total = {record['up_grants'].size}")
        print(f"ripple_grants_dn_total = {record['down_grants'].size}")
        try:
            figures = ripple.transistor_figures(record)
            print(f"ripple_grants_up = {figures['ups']}")
            print(f"ripple_grants_dn = {figures['downs']}")
            print(f"ripple_window_ns = {(record['end'] - record['lock_at']) * 1e9:.1f}")
            print(f"ripple_drift_first_measured_uv_per_ns = {figures['drift_sink'] * 1e-3:.2f}")
            print(f"ripple_drift_second_measured_uv_per_ns = {figures['drift_source'] * 1e-3:.2f}")
            print(f"ripple_mean_ps = {figures['mean'] * 1e12:.3f}")
            print(f"ripple_pp_ps = {figures['pp'] * 1e12:.3f}")
        except ripple.RippleRefused as refusal:
            # the ripple rows fail on the missing figure, and the bench's other rows still stand
            print(f"# ripple_pp_ps not printed: {refusal}", file=sys.stderr)
        except MeasureError as failure:
            failures.append(f"ripple: {failure}")
    if isinstance(table, Exception) or isinstance(record, Exception):
        return failures
    try:
        figures = ripple.model_run(table, band, vtune, temperature, frequency, drift, record["fast_cycles"])
        print(f"ripple_model_grants_up = {figures['ups']}")
        print(f"ripple_model_grants_dn = {figures['downs']}")
        print(f"ripple_model_mean_ps = {figures['mean']:.3f}")
        print(f"ripple_model_pp_ps = {figures['pp']:.3f}")
    except (MeasureError, model.ModelError) as failure:
        failures.append(f"ripple in the model: {failure}")
    return failures


def measure_dividers(folder, vdd, period):
    """Transistor div4 and deser4 runs for digital.fit_standins, and the figures that the model's tables take from them.

    The deser4 run is the stand-in fit's, two cycles longer than the one
    damtap.tables makes, so its load margin is the least over two more loads.
    """
    if digital.DESER4_CYCLES < tables.DESER4_CYCLES:
        raise MeasureError(f"the deser4 fit runs {digital.DESER4_CYCLES} cycles, the tables need {tables.DESER4_CYCLES}")
    _, data = digital.run_deck(digital.div4_deck(period=period), folder / "div4")
    div4 = digital.div4_measured(data, vdd, period)
    div4_figures = digital.div4_figures(data, vdd, period)
    _, data = digital.run_deck(digital.deser4_deck(period=period), folder / "deser4")
    deser4 = digital.deser4_measured(data, vdd, period)
    figures = {
        "div4": {"ok": bool(div4_figures["ok"]), "logic_delay_ps": div4_figures["logic_delay"] * 1e12,
                 "slot_delay_ps": div4_figures["slot_delay"] * 1e12},
        "deser4": {"ok": bool(deser4["ok"]), "load_margin_ps": deser4["load_margin"] * 1e12,
                   "word_delay_ps": deser4["word_delay"] * 1e12},
    }
    return {"div4": div4, "deser4": deser4}, figures


def progress_path():
    return spice.work_folder("loop") / "progress.txt"


def settling_alone(deck, folder, vdd, cycles, period):
    """The settling run with its progress followed in the raw file that ngspice writes as it runs."""
    stop = DELAY + cycles * period
    progress.announce(progress_path(), f"settling run: {cycles} reference cycles, {stop * 1e9:.1f} ns")
    follower = progress.Follower(folder / RAW_FILE, progress_path(), vdd, period, stop)

    def streamed(max_step):
        follower.restart()
        return progress.streamed_deck(deck(max_step))

    with follower:
        spice.run_with_smaller_step(streamed, MAX_STEP, folder, "settle", rawfile=RAW_FILE)
    progress.announce(progress_path(), f"settling run ended, reading its waves "
                                       f"({follower.seconds:.1f} s of CPU to follow it)")
    print(f"progress_lines = {follower.lines}")
    print(f"progress_cpu_seconds = {follower.seconds:.2f}")


def settling_waves(folder, acquisition):
    if acquisition:
        return progress.as_wrdata(progress.read_raw(folder / RAW_FILE))
    return spice.read_wrdata(folder / "waves.txt")


def main(full=False, cycles=None, frequency=FREQUENCY, acquisition=False, runs=RUNS):
    started = time.time()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("loop")
    period = 1 / frequency
    half_period_ps = period / 2 * 1e12
    slots = threading.BoundedSemaphore(runs)
    # the acquisition alone skips the step runs, step checks and model tables
    alone = full or acquisition

    def in_slot(function, *arguments, **keywords):
        with slots:
            return function(*arguments, **keywords)

    # The transistor step check and the model's line run wait until the stand-in's calibration has its
    # slot, which the settling run then keeps, so neither can hold up the path to the settling run.
    calibrating = threading.Event()
    unprepared = threading.Event()

    def aside(function, *arguments):
        # off the path to the settling run, so behind it in the machine's queue too
        with spice.side_runs():
            return function(*arguments)

    def after_calibration(function, *arguments):
        calibrating.wait()
        if unprepared.is_set():
            raise MeasureError("the preparation failed before the calibration")
        return in_slot(function, *arguments)

    jobs = concurrent.futures.ThreadPoolExecutor(max_workers=10)
    line_table = concurrent.futures.Future()
    table_dividers = concurrent.futures.Future()
    settle_slot = False
    try:
        def model_tables(points):
            # one worker, which waits for the line table and the dividers
            with slots:
                began = time.time()
                measured, _ = tables.measure(folder / "tables", 1, temperatures=(corner["temp"],),
                                             log=lambda text: print(f"# {text}", file=sys.stderr),
                                             line_table=line_table, points=points, dividers=table_dividers,
                                             frequency=frequency)
                return measured, time.time() - began

        def dividers_fitted():
            # the transistor div4 and deser4 runs serve the stand-in fits and the model's tables
            with slots:
                try:
                    measured, figures = measure_dividers(folder / "dividers", vdd, period)
                except BaseException as failure:
                    table_dividers.set_exception(failure)
                    raise
                table_dividers.set_result(figures)
                return digital.fit_standins(folder / "dividers", measured=measured, period=period)

        divider_job = None if full else jobs.submit(dividers_fitted)

        # line at the corner, band and start point
        prepare_started = time.time()
        window = top.centre_window()
        measure_band = top.line_band_measurer(folder / "line", period)
        band, lock_point, curves = top.find_band(lambda other: in_slot(measure_band, other), half_period_ps, vdd,
                                                 window=window)
        inside = top.in_window(lock_point, vdd, window)
        if not inside:
            print(f"# no band locks inside the centre window {window[0]:.2f} to {window[1]:.2f} of vdd; "
                  f"band {band} locks nearest it, at {lock_point / vdd:.3f} of vdd", file=sys.stderr)
        curve = curves[band]
        vtune0, expected_error = top.start_vtune(curve["vtune"], curve["d16_ps"], lock_point, START_ERROR_PS,
                                                 half_period_ps)
        check_vtune = (vtune0 + lock_point) / 2
        step_max_step = line.COLD_STEP if corner["temp"] < 0 else line.MAX_STEP

        # the model's step and leakage sweeps where its step runs can take vtune
        model_window = step.step_window(curve["vtune"], curve["d16_ps"], half_period_ps, MODEL_REACH_PS, vdd)
        model_points = step.model_points(model_window, tables.STEP_VTUNE_SHARES, tables.LEAKAGE_VTUNE_SHARES,
                                         tables.Points())
        model_range = step.sampled_range(model_points, tables.STEP_VTUNE_SHARES, tables.LEAKAGE_VTUNE_SHARES, vdd)
        table_job = None if alone else jobs.submit(aside, model_tables, model_points)

        # bands the loop may move to, the vtune load, the rest of the model's line table and the transistor step check
        fit_bands = [other for other in (band - 1, band, band + 1) if 0 <= other <= 7]
        missing = {other: jobs.submit(in_slot, measure_band, other) for other in fit_bands if other not in curves}
        cap_job = jobs.submit(in_slot, line.measure_vtune_cap, folder / "vtune_cap", [band], None, period)
        model_bands = [other for other in range(8) if other not in curves and other not in fit_bands]
        model_band_job = None
        check_job = None
        if not alone:
            if model_bands:
                model_band_job = jobs.submit(aside, after_calibration, line.measure_table,
                                             folder / "line" / "model_bands", model_bands, None, period)
            check_job = jobs.submit(aside, after_calibration, top.step_check, folder / "steps_line", None, band,
                                    check_vtune, vdd, step_max_step, period)
        for other, job in missing.items():
            curves[other] = job.result()
        measured_curves = dict(curves)

        def put_line_table():
            # the model's line table: the bands measured above and the rest from one more run
            try:
                if model_band_job is not None:
                    measured_curves.update(top.kept_curves(model_band_job.result()))
                line_table.set_result(top.line_table_from_curves(measured_curves, vdd, corner["temp"],
                                                                 corner["corner"]))
            except BaseException as failure:
                line_table.set_exception(failure)

        if not alone:
            jobs.submit(put_line_table)
        cap_points, caps = cap_job.result()
        dividers = None if divider_job is None else divider_job.result()
        cap_fit, cap_fit_error = standin.fit_vtune_cap(cap_points, caps)
        # The acquisition runs as long as the expected slew needs. At 1.8 GHz at ff the run starts fast
        # at low vtune, where down events are small, and slews nearly twice as many events as at 2.0 GHz.
        cint = top.pump_cint() * corner["cap_scale"]
        slew = top.slew_events(curve["vtune"], curve["d16_ps"], vtune0, half_period_ps, vdd,
                               *top.event_shares(cint, corner["cap_scale"], standin.vtune_cap_ff(
                                   cap_fit, np.linspace(min(vtune0, lock_point), max(vtune0, lock_point), 9))))
        cycles = top.acquisition_cycles(slew, RIPPLE_EDGES) if cycles is None else cycles

        # Stand-ins fitted at the corner. The settling run takes over the calibration's slot, so that
        # nothing else starts before it.
        used_taps = None if full else top.read_taps(top.settling_top())
        slots.acquire()
        settle_slot = True
        calibrating.set()
        line_text, line_error, buffer_error, band_errors = standin.calibrated_bands(
            {other: curves[other] for other in fit_bands}, vdd, folder / "standin", vtune_cap=cap_fit,
            quiet_phases=True, used_taps=used_taps, period=period)
        prepare_seconds = time.time() - prepare_started
    except BaseException as failure:
        unprepared.set()
        calibrating.set()
        if settle_slot:
            slots.release()
        for future, name in ((line_table, "line table"), (table_dividers, "divider figures")):
            try:
                future.set_exception(MeasureError(f"the {name} was not measured: {failure!r}"))
            except concurrent.futures.InvalidStateError:
                pass
        jobs.shutdown(wait=True)
        raise
    def setup_text(monitor_load):
        return "" if full else "\n".join(
            [
                top.settling_top(monitor_load=monitor_load),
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
    try:
        vtune_ic = vtune0 if full else standin.start_vtune_ic(cap_fit, vtune0, cint)
        top.write_setup(run_folder, blocks, setup_text(False))
        step_extra = None if full else setup_text(True)
    except BaseException:
        unprepared.set()
        slots.release()
        jobs.shutdown(wait=True)
        raise

    values = {
        "reference": f"pulse(0 {{vdd}} {DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
        "hold_fast": "0",
        "release": f"{RELEASE:.4e}",
        "release_end": f"{RELEASE + 20e-12:.4e}",
        "vtune0": f"{vtune_ic:.6f}",
        "band_preset0": "vdd" if band & 1 else "0",
        "band_preset1": "vdd" if band & 2 else "0",
        "band_preset2": "vdd" if band & 4 else "0",
        "step": f"{STEP:.3e}",
        "tstop": f"{DELAY + cycles * period:.4e}",
        "phase_loads": phase_loads(full),
    }

    def deck(max_step):
        return top.deck_from_template("loop", dict(values, max_step=f"{max_step:.3e}"))

    # the step runs start at the stand-in's lock point in the same band, with fast mode held
    step_ic = None if full else standin.start_vtune_ic(cap_fit, lock_point, cint)
    step_values = None if full else dict(values, vtune0=f"{step_ic:.6f}")

    def step_run(name, sign):
        # fast mode is held and lock never comes, so the monitor is only a load (see monitor_load)
        step_folder = folder / f"step_{name}"
        top.write_setup(step_folder, top.STEP_BLOCKS, step_extra)
        with slots:
            started_at = time.time()
            record = step.transistor_step(step_folder, step_values, vdd, sign, DELAY, EDGE, period, MAX_STEP,
                                          STEP_SETTLE_CYCLES, STEP_AFTER_CYCLES)
        record["seconds"] = time.time() - started_at
        return record

    def standin_check(transistor):
        # The transistor line moves vtune at power-up, so the stand-in starts where the transistor deck's shares began.
        target = transistor["first_vtune"] - top.STEP_CHECK_SKIPPED * transistor["step_up_mv"] * 1e-3
        standin_ic = standin.start_vtune_ic(cap_fit, target, cint)
        return in_slot(top.step_check, folder / "steps_standin", line_text, band, standin_ic, vdd, step_max_step,
                       period)

    def beside_settling():
        # Both steps, then the stand-in's step check, with the settling run beside them: three ngspice runs
        # at most, which the slots also hold against the model's tables. Each stage keeps its own failure.
        outcome = {"records": {}}
        runs = {name: jobs.submit(aside, step_run, name, sign) for name, sign in step.SIGNS}
        for name, job in runs.items():
            try:
                outcome["records"][name] = job.result()
            except (spice.SpiceError, ValueError) as failure:
                outcome["records"][name] = failure
        try:
            transistor = check_job.result()
            outcome["checks"] = transistor, standin_check(transistor)
        except (spice.SpiceError, ValueError) as failure:
            outcome["checks"] = failure
        try:
            outcome["table"], outcome["table_seconds"] = table_job.result()
        except Exception as failure:
            # Whatever stops a table job is kept, so the bench still prints every figure and then fails.
            outcome["table"], outcome["table_seconds"] = failure, None
        return outcome

    def settling_run():
        # in the slot that the calibration took
        try:
            if acquisition:
                return settling_alone(deck, run_folder, vdd, cycles, period)
            return spice.run_with_smaller_step(deck, MAX_STEP, run_folder, "settle")
        finally:
            slots.release()

    run_started = time.time()
    try:
        settle_job = jobs.submit(settling_run)
        # the ripple run, the longest beside the acquisition, takes its slot ahead of the step runs
        ripple_current = ripple.CURRENT_NA * corner["cap_scale"]
        ripple_job = None if alone else jobs.submit(aside, in_slot, ripple_run, folder / "ripple", step_values,
                                                   setup_text(False), vdd, ripple_current, period)
        beside_job = None if alone else jobs.submit(aside, beside_settling)
        settle_job.result()
        run_seconds = time.time() - run_started
        failures = []
        beside = None if beside_job is None else beside_job.result()
    finally:
        jobs.shutdown(wait=True)
    checks = None
    if beside is not None:
        if isinstance(beside["checks"], Exception):
            failures.append(f"step check: {beside['checks']}")
        else:
            checks = beside["checks"]

    # figures
    waves = settling_waves(run_folder, acquisition)
    t = waves["time"]
    edge_times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves["v(xdut.xline.n16)"], vdd)
    bits = [waves[f"v(band{bit})"] for bit in range(3)]
    in_band = top.first_in_band(t, bits, vdd, band, RELEASE)
    # the edge in flight at the band switch crosses both bands, so the first whole one comes half a period later
    keep = edge_times >= in_band + period / 2
    edge_times, errors = edge_times[keep], errors[keep]
    start_at, start_error = top.start_point(t, waves["v(pump_en)"], bits, vdd, band, RELEASE, edge_times, errors)
    start_error *= 1e12
    if abs(start_error) < 20:
        failures.append(f"the loop starts {start_error:.1f} ps from lock, less than 20 ps")

    lock_at = loop.first_high(t, waves["v(lock)"], vdd / 2, RELEASE)
    frz_at = loop.first_high(t, waves["v(frz)"], vdd / 2, RELEASE)
    locked = False
    if lock_at is not None:
        in_lock = edge_times >= lock_at
        held = loop.held_high(t, waves["v(lock)"], vdd / 2, lock_at)
        trips = loop.first_high(t, waves["v(lol_hit)"], vdd / 2, lock_at + 4 * period)
        bounded = np.all(np.abs(errors[in_lock]) * 1e12 < LOCK_WINDOW_PS) if np.any(in_lock) else False
        locked = bool(held and trips is None and bounded and np.count_nonzero(in_lock) >= 16)

    plots.lock_transient(run_folder / "lock_transient.png", edge_times, errors, lock_at, frz_at, corner["corner"])

    print(f"locked = {int(locked)}")
    if lock_at is not None:
        print(f"lock_time_ns = {(lock_at - RELEASE) * 1e9:.2f}")
        if locked:
            try:
                print(f"lock_residual_pp_ps = {loop.ripple_pp(edge_times, errors, lock_at, RIPPLE_EDGES) * 1e12:.3f}")
            except MeasureError as failure:
                failures.append(f"lock residual: {failure}")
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
    # step an event at the middle of the centre window, in ps through the run's own line curve of the band
    try:
        events = loop.share_events(t, named["vtune"], named["upx"], named["dn"], vdd, first=in_band, last=fast_end)
        grid = curves[band]["vtune"]
        d16 = curves[band]["d16_ps"] if full else standin.standin_delays(line_text, band, grid, vdd,
                                                                         folder / "standin_curve", period=period)[0]
        common = loop.common_step(events, vdd, (window[0] + window[1]) / 2 * vdd, grid, d16)
        for text in loop.common_step_lines(common):
            print(text, file=sys.stderr if text.startswith("#") else sys.stdout)
    except (MeasureError, spice.SpiceError) as failure:
        failures.append(f"common step of the settling run: {failure}")
    if beside is not None:
        failures += step_report(beside["records"], beside["table"], band, lock_point, corner["temp"], model_range,
                                frequency)
        print(f"model_step_shares = {' '.join(f'{share:g}' for share in model_points.steps)}")
        print(f"model_leakage_shares = {' '.join(f'{share:g}' for share in model_points.leakage)}")
        if beside["table_seconds"] is not None:
            print(f"model_table_seconds = {beside['table_seconds']:.0f}")
        print(f"model_line_bands_measured = {len(model_bands)}")
    if ripple_job is not None:
        try:
            ripple_record = ripple_job.result()
        except (spice.SpiceError, ValueError) as failure:
            ripple_record = failure
        ripple_cap = cint + standin.vtune_cap_ff(cap_fit, lock_point) * 1e-15
        failures += ripple_report(ripple_record, beside["table"], band, lock_point, corner["temp"], ripple_cap,
                                  ripple_current, frequency)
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
    print(f"frequency_ghz = {frequency / 1e9:.3f}")
    print(f"cycles = {cycles}")
    print(f"slew_events_expected = {slew}")
    print(f"start_error_ps = {start_error:.2f}")
    print(f"start_time_ns = {(start_at - RELEASE) * 1e9:.2f}")
    print(f"band = {band}")
    print(f"band_in_centre_window = {int(inside)}")
    print(f"vtune_lock_share = {lock_point / vdd:.3f}")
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
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        arguments = sys.argv[1:]
        count = int(arguments[arguments.index("--cycles") + 1]) if "--cycles" in arguments else None
        runs = int(arguments[arguments.index("--runs") + 1]) if "--runs" in arguments else RUNS
        reference = float(arguments[arguments.index("--frequency") + 1]) if "--frequency" in arguments else FREQUENCY
        if "--acquisition" in arguments:
            progress.announce(progress_path(), "loop bench: measuring the line bands, the vtune load and the "
                                               "dividers, then fitting the stand-ins (some minutes)")
        main(full="--full" in arguments, cycles=count, frequency=reference, acquisition="--acquisition" in arguments,
             runs=runs)
    except (spice.SpiceError, MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
