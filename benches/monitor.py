"""Monitor bench: trips of the loss-of-lock monitor read from short holds, with mismatch seeds and fixed-error runs."""

import argparse
import concurrent.futures
import sys
import time

import numpy as np

from damtap import line, mismatch, monitor, skew, spice, top
from damtap.measure import MeasureError, cpu_seconds, crossings

# Each case holds the error at the ideal trip of the side that sets a limit there: the slow side at
# 1.8 GHz (ceiling) and the fast side at 2.1 GHz (floor). Both sides are read from each hold.
HOLDS = ((1.8e9, 1), (2.1e9, -1))
SIGNS = {1: "slow", -1: "fast"}
FLOOR_PS = 10.0
CEILING_PS = 22.0

# The line reads its first whole cycle 1.5 periods after the supply ramp, so a hold of three
# periods gives two readings, which must agree.
HOLD_CYCLES = 3
HOLD_SETTLE = 1.0
HOLD_TOLERANCE_PS = 0.05
# The nominal case's flops are bisected on a bracket around the margins of the ideal window, and
# every other case's around the margins at which its pin times put the nominal flip points. A
# bracket without a flip is widened once.
FLIP_BRACKET = 6.4e-12
CASE_BRACKET = 2.5e-12
FLIP_WIDE_BRACKET = 40e-12
FLIP_RESOLUTION = 0.05e-12
# a prediction this close to a fixed run's error agrees with either reading
AGREE_BOUND_PS = FLIP_RESOLUTION * 1e12 + HOLD_TOLERANCE_PS

# Fixed-error runs on the worst cases, each at least three whole collections after the line
# settles; an error more than 0.2 ps off is corrected once by secant.
FIXED = ((2.1e9, -1, -10.0), (1.8e9, 1, 22.0))
FIXED_CYCLES = 21
FIXED_COLLECTIONS = 3
FIXED_OFF_PS = 0.2
FIXED_SPREAD_PS = 0.5

# The quiet holds of R2 run at 2.0 GHz at tt only, each 64 reference cycles of whole collections.
# They test the window's polarity, which no corner bears on.
QUIET_CORNERS = ("tt",)
QUIET_FREQUENCY = 2.0e9
QUIET_ERRORS_PS = (0.0, 5.0, -5.0)
QUIET_CYCLES = 64
QUIET_TOLERANCE_PS = 1.0
# a window opens 1.5 cycles into its replay and the first whole collection may start 4 cycles later
QUIET_HOLD_CYCLES = QUIET_CYCLES + 6.5
# The 64 cycles replay one settled period of a short hold on the monitor and div4. The held deck
# has no noise and repeats exactly once settled, so the replay sees the monitor's inputs that a
# long hold would.
QUIET_REPEATS = int(np.ceil(QUIET_HOLD_CYCLES)) + 1

# Seed 11 as drawn before the draws were keyed on the instance path. It moved the slow side at
# 1.8 GHz past the ceiling at ss (design note on the monitor under mismatch at ss).
DRAWS = (("seed 11 in netlist order", "tests/cases/monitor_draw_seed11_netlist_order.txt"),)

# At ff (-40 C) the whole deck lost its time step at 2 ps at 2.1 GHz (calibration hold of revision
# bf68b08, 97 s before it failed, then a clean rerun at 1 ps). Holds there start at 1 ps, which spares
# the lost run and keeps the calibration and the case holds of a corner on one step.
START_STEPS = {"ff": 1e-12}

# vtune map of the chosen band, from the line table at the frequency
MAP_POINTS = 7
MAP_MARGIN_PS = 6.0
MAP_SHARES = (0.02, 0.98)
WORKERS = 4


def label(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p") + "ghz"


def case_label(case):
    if case is None:
        return "nominal"
    return f"draw {case}" if isinstance(case, monitor.Draw) else f"seed {case}"


def case_folder(case):
    if case is None:
        return "nominal"
    return case.slug if isinstance(case, monitor.Draw) else f"seed{case}"


def band_and_map(folder, frequency, vdd):
    """Band that the logic settles on at this frequency, and the line's error against vtune there."""
    period = 1 / frequency
    half_ps = period / 2 * 1e12
    band, lock, curves = top.find_band(top.line_band_measurer(folder / "bands", period), half_ps, vdd)
    coarse = curves[band]
    error = np.asarray(coarse["d16_ps"]) - half_ps
    vtune = np.asarray(coarse["vtune"])
    wanted = (monitor.expected_trip_ps(period, -1) - MAP_MARGIN_PS, monitor.expected_trip_ps(period, 1) + MAP_MARGIN_PS)
    ends = []
    for target, fallback in zip(wanted, (MAP_SHARES[1] * vdd, MAP_SHARES[0] * vdd)):
        try:
            ends.append(monitor.vtune_for_error(vtune, error, target))
        except MeasureError:
            ends.append(fallback)
    low, high = sorted(ends)
    low = max(MAP_SHARES[0] * vdd, low - 0.1 * (high - low))
    high = min(MAP_SHARES[1] * vdd, high + 0.1 * (high - low))
    grid = np.linspace(low, high, MAP_POINTS)
    table = line.measure_table(folder / "map", bands=[band], vtunes=grid, period=period)
    entry = table["bands"][band]
    return {"band": band, "lock": lock, "vtune": grid, "error_ps": np.asarray(entry["d16_ps"]) - half_ps}


def run_record(folder, frequency, band, segments, vdd, case, stop_after=0.5):
    """One run of the bench deck on a vtune schedule; its waves, the segments' windows and the end."""
    period = 1 / frequency
    points, windows, stop = monitor.schedule(period, segments)
    first_step = START_STEPS.get(spice.corner_params()["corner"], monitor.MAX_STEP)
    spice.run_with_smaller_step(
        lambda step: monitor.deck(period, stop + stop_after * period, band, points, step, seed=case),
        first_step, folder, "monitor", ["monitor_done"], smallest=0.5e-12,
    )
    waves = spice.read_wrdata(folder / "waves.txt")
    for name in ["time"] + monitor.HOLD_PROBES:
        if name not in waves:
            raise MeasureError(f"missing waveform {name} in {folder}")
    if waves["time"][-1] < stop:
        raise MeasureError(f"the run in {folder} stopped at {waves['time'][-1] * 1e9:.3f} ns")
    return waves, windows, stop


def hold(folder, frequency, band, vtune, vdd, case):
    """A short hold at one vtune: the settled terms of its last edge and the waves."""
    period = 1 / frequency
    waves, _, _ = run_record(folder, frequency, band, [("hold", vtune, vtune, HOLD_CYCLES)], vdd, case, 0.45)
    readings = monitor.hold_readings(waves, vdd, period, monitor.POWER_UP + monitor.DELAY + HOLD_SETTLE * period)
    return monitor.settled(readings, HOLD_TOLERANCE_PS), waves


def flip_margins(folder, waves, reading, period, vdd, case, nominal=None):
    """Margins (ps) of xearly and xlate at the hold's last edge, bisected on copies of its waves.

    nominal is the nominal case's reading and margins at this frequency, which centre the bracket.
    """
    copies, cuts, clocks, length = monitor.flip_window(waves, reading, period)
    if nominal is None:
        expected = monitor.expected_margins_ps(reading["e"], reading["tau16"], reading["tau17"], period * 1e12)
        width = FLIP_BRACKET
    else:
        expected = monitor.predicted_margins_ps(reading, nominal["reading"], nominal["margins"])
        width = CASE_BRACKET
    # a shift moves the data later; both flops catch at the early end of their bracket
    centres = {"early": expected["early"] * 1e-12, "late": -expected["late"] * 1e-12}
    runs = []
    started = time.time()

    def decide(points):
        run_folder = folder / f"run_{len(runs):02d}"
        runs.append(run_folder)
        spice.run_with_smaller_step(
            lambda step: monitor.flip_deck(copies, points, cuts, length, step, seed=case), monitor.FLIP_MAX_STEP,
            run_folder, "flip", ["flip_done"], smallest=0.25e-12)
        return monitor.flip_decisions(spice.read_wrdata(run_folder / "waves.txt"), vdd, clocks, period)

    def bracketed(width):
        return {flop: (centre - width, centre + width) for flop, centre in centres.items()}

    try:
        flips = skew.parallel_flips(decide, bracketed(width), FLIP_RESOLUTION)
    except MeasureError as failure:
        if not str(failure).startswith("no flip"):
            raise
        flips = skew.parallel_flips(decide, bracketed(FLIP_WIDE_BRACKET), FLIP_RESOLUTION)
    return {"slow": flips["early"] * 1e12, "fast": -flips["late"] * 1e12, "runs": len(runs),
            "seconds": (time.time() - started) / len(runs)}


def calibrate(folder, frequency, mapping, vdd, targets):
    """The map moved onto the bench deck by holds at the vtunes where the table puts the targets."""
    points = [monitor.vtune_for_error(mapping["vtune"], mapping["error_ps"], target) for target in targets]
    offsets = []
    for index, v in enumerate(points):
        reading, _ = hold(folder / f"point{index}", frequency, mapping["band"], v, vdd, None)
        offsets.append(reading["e"] - float(np.interp(v, mapping["vtune"], mapping["error_ps"])))
    moved = monitor.corrected_map(mapping["vtune"], mapping["error_ps"], points, offsets)
    return dict(mapping, error_ps=moved, offsets=list(zip(points, offsets)))


def case_job(folder, frequency, sign, mapping, vdd, case, nominal=None):
    """One case's hold at the ideal trip of this side, its flip margins and the trips of both sides.

    nominal is the nominal case's job at this frequency, awaited once the hold has run.
    """
    period = 1 / frequency
    vtune = monitor.vtune_for_error(mapping["vtune"], mapping["error_ps"], monitor.expected_trip_ps(period, sign))
    reading, waves = hold(folder / "hold", frequency, mapping["band"], vtune, vdd, case)
    margins = flip_margins(folder / "flips", waves, reading, period, vdd, case,
                           None if nominal is None else nominal.result())
    period_ps = period * 1e12
    trips = {1: monitor.slow_trip_ps(reading["e"], margins["slow"], reading["tau16"], period_ps),
             -1: monitor.fast_trip_ps(reading["e"], margins["fast"], reading["tau17"], period_ps)}
    return {"vtune": vtune, "reading": reading, "margins": margins, "trips": trips}


def held_collections(waves, windows, stop, period, vdd):
    """Edges, errors and the whole collections of a held run."""
    t = waves["time"]
    times, errors = monitor.edge_errors(t, waves["v(ref)"], waves[f"v({monitor.RAW_N16})"], vdd)
    collect, hits = monitor.collections(t, waves["v(clk_logic)"], waves["v(lol_hit)"], vdd, period,
                                        monitor.POWER_UP + monitor.DELAY + period / 2)
    opens, _ = windows["hold"]
    chosen = monitor._windows(times, collect, opens, stop)
    return times, errors, collect, hits, chosen


def fixed_run(folder, frequency, band, vtune, vdd, case):
    period = 1 / frequency
    waves, windows, stop = run_record(folder, frequency, band, [("hold", vtune, vtune, FIXED_CYCLES)], vdd, case)
    _, errors, _, hits, chosen = held_collections(waves, windows, stop, period, vdd)
    if len(chosen) < FIXED_COLLECTIONS:
        raise MeasureError(f"{len(chosen)} whole collections in {folder}, not {FIXED_COLLECTIONS}")
    held = errors[np.concatenate([inside for _, inside in chosen])]
    if np.ptp(held) > FIXED_SPREAD_PS:
        raise MeasureError(f"the error in {folder} moves over {held.min():+.2f} to {held.max():+.2f} ps")
    return {"vtune": vtune, "error": float(np.median(held)), "low": float(held.min()), "high": float(held.max()),
            "hits": [int(hits[index]) for index, _ in chosen]}


def fixed_job(folder, frequency, target, mapping, case_result, vdd, case):
    """A run held at exactly target ps, placed from the case's own hold and the map's slope."""
    anchor_v, anchor_e = case_result["vtune"], case_result["reading"]["e"]
    vtune, error = mapping["vtune"], mapping["error_ps"]
    slope = float(np.interp(anchor_v, (vtune[1:] + vtune[:-1]) / 2, np.diff(error) / np.diff(vtune)))
    if not slope < 0:
        raise MeasureError(f"the map does not fall at {anchor_v:.3f} V")
    first_v = anchor_v + (target - anchor_e) / slope
    run = fixed_run(folder / "run0", frequency, mapping["band"], first_v, vdd, case)
    runs = 1
    if abs(run["error"] - target) > FIXED_OFF_PS:
        if run["error"] == anchor_e:
            raise MeasureError(f"the run in {folder} reads the hold's own error, so no secant")
        second_v = first_v + (target - run["error"]) * (first_v - anchor_v) / (run["error"] - anchor_e)
        run = fixed_run(folder / "run1", frequency, mapping["band"], second_v, vdd, case)
        runs = 2
    run["runs"] = runs
    return run


def quiet_job(folder, frequency, mapping, vdd, target):
    """A short hold at the target error, and 64 cycles or more of its settled period replayed on the monitor and div4."""
    period = 1 / frequency
    v = monitor.vtune_for_error(mapping["vtune"], mapping["error_ps"], target)
    reading, waves = hold(folder / "hold", frequency, mapping["band"], v, vdd, None)
    copies = monitor.settled_period(waves, vdd, period, monitor.POWER_UP + monitor.DELAY + HOLD_SETTLE * period,
                                    HOLD_TOLERANCE_PS)
    opens = monitor.REPLAY_LEAD + monitor.FIRST_VALID * period
    stop = monitor.REPLAY_LEAD + QUIET_HOLD_CYCLES * period
    spice.run_with_smaller_step(
        lambda step: monitor.replay_deck(copies, QUIET_REPEATS, period, stop + period, step), monitor.MAX_STEP,
        folder / "replay", "replay", ["replay_done"], smallest=0.25e-12)
    replay = spice.read_wrdata(folder / "replay" / "waves.txt")
    for name in ("time", "v(ref_re)", "v(clk_logic)", "v(lol_hit)"):
        if name not in replay:
            raise MeasureError(f"missing waveform {name} in {folder / 'replay'}")
    t = replay["time"]
    edges = crossings(t, replay["v(ref_re)"], vdd / 2, "rise")
    collect, hits = monitor.collections(t, replay["v(clk_logic)"], replay["v(lol_hit)"], vdd, period,
                                        monitor.REPLAY_LEAD + period / 2)
    # every replayed edge carries the error read from the hold
    errors = np.full(edges.size, reading["e"])
    return monitor.quiet(edges, errors, collect, hits, opens, stop, target, QUIET_CYCLES, QUIET_TOLERANCE_PS)


def trip_name(frequency, sign):
    return f"trip_{label(frequency)}_{SIGNS[sign]}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=mismatch.SIGNOFF_SEEDS,
                        help=f"run the first N mismatch seeds (default {mismatch.SIGNOFF_SEEDS}, at most "
                             f"{len(mismatch.SEEDS)})")
    parser.add_argument("--draws", type=int, default=len(DRAWS),
                        help=f"run the first N kept mismatch draws (default all {len(DRAWS)})")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    options = parser.parse_args(arguments)
    if not 0 <= options.seeds <= len(mismatch.SEEDS):
        parser.error(f"--seeds must lie between 0 and {len(mismatch.SEEDS)}")
    if not 0 <= options.draws <= len(DRAWS):
        parser.error(f"--draws must lie between 0 and {len(DRAWS)}")
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    seeds = list(mismatch.SEEDS[:options.seeds])
    draws = [monitor.read_draw(spice.ROOT / path, name) for name, path in DRAWS[:options.draws]]
    cases = [None] + seeds + draws
    started = time.time()
    spice.lower_priority()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    quiet_here = corner["corner"] in QUIET_CORNERS
    folder = spice.work_folder("monitor")
    print("# monitor: refbuf from a 100 ohm source, the whole transistor line with its tap and phase loads, bbpd, "
          "div4 and the monitor; each case holds vtune where the calibrated map puts the ideal trip, reads "
          "e = t(n16) - t(ref), element delays and pin times at its last edge, and bisects the window flip-flops "
          "on copies of its waves")

    frequencies = [frequency for frequency, _ in HOLDS] + ([QUIET_FREQUENCY] if quiet_here else [])
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        maps = {frequency: pool.submit(band_and_map, folder / label(frequency), frequency, vdd)
                for frequency in frequencies}
        targets = {frequency: [monitor.expected_trip_ps(1 / frequency, sign)] for frequency, sign in HOLDS}
        targets[QUIET_FREQUENCY] = list(QUIET_ERRORS_PS[1:])
        maps = {frequency: pool.submit(calibrate, folder / label(frequency) / "calibration", frequency, job.result(),
                                       vdd, targets[frequency]) for frequency, job in maps.items()}
        maps = {frequency: job.result() for frequency, job in maps.items()}

        # The nominal case goes first, since the other cases centre their bisections on its flip points
        # and wait for it after their holds.
        jobs = {}
        for case in cases:
            for frequency, sign in HOLDS:
                nominal = None if case is None else jobs[(frequency, "nominal")]
                jobs[(frequency, case_folder(case))] = pool.submit(
                    case_job, folder / case_folder(case) / label(frequency), frequency, sign, maps[frequency], vdd,
                    case, nominal)
        quiet = {}
        if quiet_here:
            for target in QUIET_ERRORS_PS:
                quiet[target] = pool.submit(quiet_job, folder / label(QUIET_FREQUENCY) / f"quiet{target:+.0f}",
                                            QUIET_FREQUENCY, maps[QUIET_FREQUENCY], vdd, target)
        results = {key: job.result() for key, job in jobs.items()}

        # worst cases for the fixed-error runs
        fixed = {}
        for frequency, sign, target in FIXED:
            pick = min if sign < 0 else max
            case = pick(cases, key=lambda case: abs(results[(frequency, case_folder(case))]["trips"][sign]))
            fixed[(frequency, sign, target)] = (case, pool.submit(
                fixed_job, folder / "fixed" / f"{label(frequency)}_{target:+.0f}ps", frequency, target,
                maps[frequency], results[(frequency, case_folder(case))], vdd, case))
        fixed = {key: (case, job.result()) for key, (case, job) in fixed.items()}
        quiet = {target: job.result() for target, job in quiet.items()}

    for frequency, mapping in maps.items():
        print(f"# {label(frequency)}: band {mapping['band']}, lock vtune {mapping['lock']:.3f} V (line table); "
              "bench deck against the table " + ", ".join(f"{offset:+.2f} ps at {v:.3f} V"
                                                           for v, offset in mapping["offsets"]))
    for case in cases:
        for frequency, sign in HOLDS:
            result = results[(frequency, case_folder(case))]
            reading, margins = result["reading"], result["margins"]
            print(f"# {case_label(case)} {label(frequency)} hold at {result['vtune']:.4f} V: e {reading['e']:+.3f}, "
                  f"tau16 {reading['tau16']:.3f}, tau17 {reading['tau17']:.3f}, ref_re {reading['ref_re']:.3f}, "
                  f"ref_rl {reading['ref_rl']:.3f}, cn15 {reading['cn15']:+.3f}, cd17n {reading['cd17n']:+.3f} ps; "
                  f"m_slow {margins['slow']:+.3f}, m_fast {margins['fast']:+.3f} ps ({margins['runs']} flip runs, "
                  f"{margins['seconds']:.1f} s each)")

    if len(cases) > 1:
        print(f"# mismatch: DELVTRAND of sigma {mismatch.SIGMA_V * 1e3:g} mV on every transistor instance, "
              + ", ".join(case_label(case) for case in cases[1:]))
    for draw in draws:
        print(f"# draw {draw}: {draw.replaced} devices of the last deck from {dict(DRAWS)[draw.name]}, the rest drawn "
              f"from seed {draw.seed} by instance path")
    print(f"mismatch_seeds = {len(seeds)}")
    print(f"mismatch_draws = {len(draws)}")
    print(f"mismatch_sigma_mv = {mismatch.SIGMA_V * 1e3:g}")

    every = []
    for frequency, _ in HOLDS:
        for sign in SIGNS:
            name = trip_name(frequency, sign)
            trips = {case_folder(case): results[(frequency, case_folder(case))]["trips"][sign] for case in cases}
            every += list(trips.values())
            held = dict(HOLDS)[frequency] == sign
            distance = abs(trips["nominal"] - results[(frequency, "nominal")]["reading"]["e"])
            print(f"# {name}: " + ("read at its own hold" if held else
                                   f"extrapolated {distance:.1f} ps from the hold on the other side"))
            print(f"{name}_ps = {trips['nominal']:.3f}")
            for case in cases[1:]:
                print(f"# {name} {case_label(case)}: {trips[case_folder(case)]:+.3f} ps")
            if len(seeds) >= 2:
                figures = monitor.statistics([trips[f"seed{seed}"] for seed in seeds])
                worst = monitor.worst_case({seed: trips[f"seed{seed}"] for seed in seeds}, FLOOR_PS, CEILING_PS)
                print(f"{name}_mean_ps = {figures['mean']:.3f}")
                print(f"{name}_sigma_ps = {figures['sigma']:.3f}")
                print(f"{name}_mean_plus_3sigma_ps = {figures['high']:.3f}")
                print(f"{name}_mean_minus_3sigma_ps = {figures['low']:.3f}")
                print(f"{name}_worst_seed = {worst}")
                print(f"{name}_worst_seed_ps = {trips[f'seed{worst}']:.3f}")
            else:
                print(f"# {name}: no statistics with {len(seeds)} seed(s)")

    agree = []
    for (frequency, sign, target), (case, run) in fixed.items():
        predicted = results[(frequency, case_folder(case))]["trips"][sign]
        tripped = int(any(run["hits"]))
        ok = monitor.fixed_agrees(predicted, run["error"], tripped, AGREE_BOUND_PS)
        agree.append(ok)
        name = f"fixed_{label(frequency)}_{SIGNS[sign]}"
        print(f"# {name}: {case_label(case)} at {run['vtune']:.4f} V after {run['runs']} run(s), error "
              f"{run['low']:+.3f} to {run['high']:+.3f} ps, lol_hit {''.join(str(hit) for hit in run['hits'])} "
              f"over {len(run['hits'])} collections, predicted trip {predicted:+.3f} ps, "
              f"{'agrees' if ok else 'disagrees'}")
        print(f"{name}_error_ps = {run['error']:.3f}")
        print(f"{name}_collections = {len(run['hits'])}")
        print(f"{name}_lol_hit = {tripped}")
    print(f"fixed_runs_agree = {int(all(agree))}")

    if quiet_here:
        print(f"# quiet holds: each holds the whole deck for {HOLD_CYCLES} periods and replays its last settled "
              "period, checked against the period before, on the monitor and div4; the held deck is noiseless and "
              "repeats once settled, so the replayed cycles are those of a long hold")
        for target, entry in quiet.items():
            print(f"# quiet hold at {target:+.0f} ps: {entry['cycles']} replayed cycles at {entry['low']:+.2f} to "
                  f"{entry['high']:+.2f} ps, lol_hit {'never' if entry['ok'] else 'once or more'} set")
        print(f"quiet_ok = {int(all(entry['ok'] for entry in quiet.values()))}")
    else:
        print(f"# no quiet holds at {corner['corner']}: they run at {', '.join(QUIET_CORNERS)}")

    floor, ceiling = monitor.floor_ceiling(every)
    print(f"trip_floor_ps = {floor:.3f}")
    print(f"trip_ceiling_ps = {ceiling:.3f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, line.LineError, mismatch.MismatchError) as failure:
        print(f"monitor bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
