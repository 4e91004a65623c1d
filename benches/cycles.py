"""Ten reference cycles of the whole transistor deck, started next to the detectors' balance point."""

import resource
import sys
import time

import numpy as np

from damtap import loop, spice, top
from damtap.measure import MeasureError, crossings

FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
CYCLES = 10
SEARCH_CYCLES = 1.6
SEARCH_STEPS = 4
SEARCH_BISECTIONS = 3
SEARCH_SPAN_PS = 4.0
SEARCH_MAX_STEP = 2e-12
START_OFFSET_PS = 1.5
STEP = 0.25e-12
MAX_STEP = 1e-12
DELAY = 20e-12
EDGE = 12e-12


def cpu_seconds():
    """User and system time of the bench and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def deck(values, corner, vtune0, pump_en, cycles, max_step=MAX_STEP):
    bits = [corner["vdd"] if values["band"] >> bit & 1 else 0 for bit in range(3)]
    return top.deck_from_template(
        "cycles",
        {
            "delay": f"{DELAY:.4e}",
            "edge": f"{EDGE:.4e}",
            "high": f"{PERIOD / 2 - EDGE:.4e}",
            "period": f"{PERIOD:.4e}",
            "band0": "vdd" if bits[0] else "0",
            "band1": "vdd" if bits[1] else "0",
            "band2": "vdd" if bits[2] else "0",
            "pump_en": "vdd" if pump_en else "0",
            "vtune0": f"{vtune0:.6f}",
            "n16": top.RAW_N16,
            "p16": top.RAW_P16,
            "step": f"{STEP:.3e}",
            "max_step": f"{max_step:.3e}",
            "tstop": f"{DELAY + cycles * PERIOD:.4e}",
        },
    )


def balance_point(folder, vdd):
    """Phase error and early_a decision of the last whole cycle of a balance run."""
    waves = spice.read_wrdata(folder / "waves.txt")
    t = waves["time"]
    times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves[f"v({top.RAW_N16})"], vdd)
    when = times[-1] + PERIOD / 4
    if when > t[-1]:
        raise MeasureError("balance run ends before its last decision settles")
    decision = loop.sample(t, waves["v(xdut.early_a)"], [when])[0] > vdd / 2
    return errors[-1], bool(decision)


def balance(folder, values, corner, guess, gain_ps_per_v):
    """vtune where early_a flips with the pump held off, from measured phase errors.

    A 1 means the line is fast, so the flip lies at a larger error. The
    search steps the error by SEARCH_SPAN_PS until the decision flips and then
    bisects. The table gain only turns a wanted error into a vtune.
    """
    vdd = corner["vdd"]
    runs = []

    def probe(vtune):
        run_folder = folder / f"balance_{len(runs)}"
        top.write_setup(run_folder, top.TRANSISTOR_BLOCKS)
        spice.run_with_smaller_step(
            lambda step: deck(values, corner, vtune, False, SEARCH_CYCLES, step), SEARCH_MAX_STEP, run_folder, "balance"
        )
        error, fast = balance_point(run_folder, vdd)
        runs.append((vtune, error, fast))
        return error, fast

    error, fast = probe(guess)
    vtune = guess
    for _ in range(SEARCH_STEPS):
        # error falls as vtune rises
        step = SEARCH_SPAN_PS / gain_ps_per_v
        vtune = vtune - step if fast else vtune + step
        next_error, next_fast = probe(vtune)
        if next_fast != fast:
            break
        error, fast = next_error, next_fast
    else:
        raise MeasureError(f"early_a did not flip over the search: {runs}")
    low, high = sorted((runs[-2][0], runs[-1][0]))
    for _ in range(SEARCH_BISECTIONS):
        middle = (low + high) / 2
        _, middle_fast = probe(middle)
        if middle_fast:
            high = middle
        else:
            low = middle
    return (low + high) / 2, high - low, runs


def main():
    started = time.time()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("cycles")

    # band walk and first guess from the transistor line bench
    band, guess, curves = top.find_band(top.line_band_measurer(folder / "line"), PERIOD / 2 * 1e12, vdd)
    gain = abs(np.gradient(curves[band]["d16_ps"], curves[band]["vtune"]))
    gain_at_guess = float(np.interp(guess, curves[band]["vtune"], gain))
    values = {"band": band}

    # detectors' balance point with refbuf and the replicas
    balance_started = time.time()
    balance_vtune, resolution, runs = balance(folder, values, corner, guess, gain_at_guess)
    balance_seconds = time.time() - balance_started

    # ten cycles from a slow start, so the loop must cross the balance point
    vtune0 = balance_vtune - START_OFFSET_PS / gain_at_guess
    run_folder = folder / "run"
    top.write_setup(run_folder, top.TRANSISTOR_BLOCKS)
    run_started = time.time()
    spice.run_with_smaller_step(lambda step: deck(values, corner, vtune0, True, CYCLES + 0.5, step), MAX_STEP, run_folder, "cycles")
    run_seconds = time.time() - run_started

    waves = spice.read_wrdata(run_folder / "waves.txt")
    t = waves["time"]
    named = {
        "ref": waves["v(xdut.ref)"],
        "refx": waves["v(xdut.refx)"],
        "early_a": waves["v(xdut.early_a)"],
        "early_b": waves["v(xdut.early_b)"],
        "upx": waves["v(xdut.upx)"],
        "dn": waves["v(xdut.dn)"],
        "vtune": waves["v(xdut.vtune)"],
    }
    # the first cycle samples a line that has not run yet
    first = DELAY + PERIOD - EDGE
    activity = loop.pump_activity(t, named, vdd, PERIOD, first=first)
    ok, reason = loop.correction_check(activity["decision"], activity["up"], activity["down"], activity["step"])

    edge_times, errors = loop.phase_errors(t, named["ref"], waves[f"v({top.RAW_N16})"], vdd)
    keep = edge_times >= first
    edge_times, errors = edge_times[keep], errors[keep]
    decisions = (loop.sample(t, named["early_a"], np.minimum(edge_times + PERIOD / 4, t[-1])) > vdd / 2).astype(int)
    static = loop.static_error(errors, decisions)

    last_cycle = DELAY + (CYCLES - 2) * PERIOD
    gaps = loop.spacings(t, [waves[f"v(ph{j})"] for j in range(32)], vdd, last_cycle, PERIOD)
    worst_gap = loop.spacing_error_max(gaps, PERIOD)
    steps = loop.event_steps(t, named["vtune"], named["upx"], named["dn"], vdd, first=first)

    print(f"# band {band}, balance vtune {balance_vtune * 1e3:.2f} mV +- {resolution * 1e3:.2f} mV, start {vtune0 * 1e3:.2f} mV", file=sys.stderr)
    print(f"# correction: {reason}", file=sys.stderr)
    print(f"correction_ok = {int(ok)}")
    print(f"static_error_ps = {static * 1e12:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"pump_events = {int(activity['up'].sum() + activity['down'].sum())}")
    print(f"half_periods = {activity['decision'].size}")
    print("# spacings of the last whole cycle (ps): " + " ".join(f"{gap * 1e12:.2f}" for gap in gaps), file=sys.stderr)
    for j, gap in enumerate(gaps):
        print(f"spacing_{j:02d}_ps = {gap * 1e12:.3f}")
    print(f"spacing_error_max_ps = {worst_gap * 1e12:.3f}")
    print(f"# {steps['count_up']} up and {steps['count_down']} down events measured for the step", file=sys.stderr)
    print(f"step_up_mv = {steps['up'] * 1e3:.4f}")
    print(f"step_dn_mv = {steps['down'] * 1e3:.4f}")
    print(f"vtune_mv = {steps['vtune'] * 1e3:.2f}")
    print(f"band = {band}")
    print(f"balance_vtune_mv = {balance_vtune * 1e3:.2f}")
    print(f"seconds_per_cycle = {run_seconds / (CYCLES + 0.5):.1f}")
    print(f"balance_seconds = {balance_seconds:.0f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as failure:
        print(f"cycles bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
