"""Ten reference cycles of the whole transistor deck, started next to the detectors' balance point."""

import sys
import time

import numpy as np

from damtap import loop, spice, top
from damtap.balance import flip_bracket, next_target, vtune_for_error, vtune_toward
from damtap.measure import MeasureError, cpu_seconds, crossings

FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
CYCLES = 10
SEARCH_CYCLES = 1.6
SEARCH_PROBES = 8
SEARCH_RESOLUTION_PS = 0.5
# early_a flipped at -0.46, -0.05 and -0.52 ps at tt, ss and ff (cycles bench, schematic, CI run of 99a554a)
EXPECTED_FLIP_PS = -0.35
# later probes end this long after the decision that the first one read
SEARCH_MARGIN = 30e-12
SEARCH_MAX_STEP = 2e-12
START_OFFSET_PS = 1.5
STEP = 0.25e-12
MAX_STEP = 1e-12
DELAY = 20e-12
EDGE = 12e-12


def deck(values, corner, vtune0, pump_en, cycles, max_step=MAX_STEP, stop=None):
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
            "tstop": f"{DELAY + cycles * PERIOD if stop is None else stop:.4e}",
        },
    )


def balance_point(folder, vdd):
    """Phase error, early_a decision and decision time of the last whole cycle of a balance run."""
    waves = spice.read_wrdata(folder / "waves.txt")
    t = waves["time"]
    times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves[f"v({top.RAW_N16})"], vdd)
    when = times[-1] + PERIOD / 4
    if when > t[-1]:
        raise MeasureError("balance run ends before its last decision settles")
    decision = loop.sample(t, waves["v(xdut.early_a)"], [when])[0] > vdd / 2
    return errors[-1], bool(decision), when


def balance(folder, values, corner, guess, gain_ps_per_v):
    """Error where early_a flips with the pump held off, and the probes that placed it.

    Probes run one at a time. The first is aimed by the line table at the
    expected flip, and each later one through the probes measured so far at
    the error that balance.next_target asks for, until the flip is bracketed
    within SEARCH_RESOLUTION_PS. The table gain only places the second probe,
    and the first probe's decision time sets where the later ones end.
    """
    vdd = corner["vdd"]
    # At -40 C probes at 2 ps lost their time step and ran again at 1 ps, and read the error about 0.3 ps
    # away from the probes that did not, so every probe there runs at the ten cycles' own step.
    max_step = MAX_STEP if corner["temp"] < 0 else SEARCH_MAX_STEP
    probes = []
    stop = None
    # error falls as vtune rises, and the table puts zero error at guess
    vtune = guess - EXPECTED_FLIP_PS / gain_ps_per_v
    for number in range(SEARCH_PROBES):
        run_folder = folder / f"balance_{number}"
        top.write_setup(run_folder, top.TRANSISTOR_BLOCKS)
        spice.run_with_smaller_step(
            lambda step: deck(values, corner, vtune, False, SEARCH_CYCLES, step, stop), max_step, run_folder,
            "balance",
        )
        error, fast, when = balance_point(run_folder, vdd)
        probes.append((vtune, error * 1e12, fast))
        if stop is None:
            stop = when + SEARCH_MARGIN
        low, high = flip_bracket(probes)
        target = next_target(low, high, SEARCH_RESOLUTION_PS, EXPECTED_FLIP_PS)
        if target is None:
            break
        if len(probes) == 1:
            vtune = vtune_toward(probes[0], target, gain_ps_per_v)
        else:
            vtune = vtune_for_error(probes, target)
    else:
        raise MeasureError(f"the balance search did not close within {SEARCH_PROBES} probes: {probes}")
    return (low + high) / 2, high - low, probes


def main():
    started = time.time()
    spice.lower_priority()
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
    balance_error, resolution, probes = balance(folder, values, corner, guess, gain_at_guess)
    balance_vtune = vtune_for_error(probes, balance_error)
    balance_seconds = time.time() - balance_started

    # ten cycles from a slow start, so the loop must cross the balance point
    vtune0 = vtune_for_error(probes, balance_error + START_OFFSET_PS)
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
    # step an event at the middle of the centre window, where the settling run states its own
    events = loop.share_events(t, named["vtune"], named["upx"], named["dn"], vdd, first=first)
    common = loop.common_step(events, vdd, sum(top.centre_window()) / 2 * vdd, curves[band]["vtune"],
                              curves[band]["d16_ps"])

    print("# balance probes (vtune mV, error ps, early_a): "
          + ", ".join(f"{vtune * 1e3:.2f} {error:.3f} {int(fast)}" for vtune, error, fast in probes), file=sys.stderr)
    print(f"# band {band}, balance at {balance_error:.3f} ps within {resolution:.3f} ps, vtune {balance_vtune * 1e3:.2f} mV, "
          f"start {vtune0 * 1e3:.2f} mV", file=sys.stderr)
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
    for text in loop.common_step_lines(common):
        print(text, file=sys.stderr if text.startswith("#") else sys.stdout)
    print(f"band = {band}")
    print(f"balance_vtune_mv = {balance_vtune * 1e3:.2f}")
    print(f"balance_error_ps = {balance_error:.3f}")
    print(f"balance_bracket_ps = {resolution:.3f}")
    print(f"balance_probes = {len(probes)}")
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
