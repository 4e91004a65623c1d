"""Monitor bench: trip points of the loss-of-lock monitor at 1.8, 2.0 and 2.1 GHz, both signs of error."""

import argparse
import concurrent.futures
import sys
import time

import numpy as np

from damtap import line, mismatch, monitor, spice, top
from damtap.measure import MeasureError, cpu_seconds

FREQUENCIES = (1.8e9, 2.0e9, 2.1e9)
# The quiet holds of R2 run at 2.0 GHz at tt, each 64 reference cycles of
# whole collections. They test the window's polarity, which no corner bears
# on, and they cost 210 reference cycles, near 47 core-minutes. Every ramp
# also starts with a quiet collection 2 ps inside its trip.
QUIET_CORNERS = ("tt",)
QUIET_FREQUENCY = 2.0e9
QUIET_ERRORS_PS = (0.0, 5.0, -5.0)
QUIET_CYCLES = 64
QUIET_TOLERANCE_PS = 1.0
# a window opens 1.5 cycles into its hold and the first whole collection may start 4 cycles later
HOLD_CYCLES = QUIET_CYCLES + 6.5

# The ramp moves the error 0.25 ps a reference cycle. A trip is read from the
# collection window of four cycles, so the bracket is about 1 ps wide and the
# trip printed is its middle, within 0.5 ps.
RAMP_PS_PER_CYCLE = 0.25
INNER_SPAN_PS = 2.0
OUTER_SPAN_PS = 2.0
# The first whole collection after a step lies up to 5.5 cycles in, so the ramp
# waits 4 cycles to leave one quiet collection ahead of the trip.
LEAD_CYCLES = 4
RETRIES = 2
RETRY_MARGIN_PS = 1.5
# A seed's ramp spans 3 ps either side of the nominal centre. A draw has moved
# the trips by up to 4.4 ps at ss, and a ramp that misses runs again.
SEED_SPAN_PS = 3.0

# Mismatch seeds run the two cases that set the floor and the ceiling of the
# ideal window: the fast side at 2.1 GHz (14.0 ps) and the slow side at
# 1.8 GHz (18.5 ps). Without mismatch at ss the fast side at 2.0 GHz lay
# 0.08 ps below the one at 2.1 GHz, so the seeds leave that case out. A seed
# costs about 70 reference cycles, near 15 core-minutes a corner, so the
# list is short.
SEEDS = (11, 12)
MISMATCH_CASES = ((2.1e9, -1), (1.8e9, 1))
# Seed 11 as drawn before the draws were keyed on the instance path. It moved
# the slow side at 1.8 GHz past the ceiling at ss (design note on the monitor
# under mismatch at ss), so the bench keeps it as a listed case.
DRAWS = (("seed 11 in netlist order", "tests/cases/monitor_draw_seed11_netlist_order.txt"),)

# vtune map of the chosen band, from the line table at the frequency
MAP_POINTS = 7
MAP_MARGIN_PS = 6.0
MAP_SHARES = (0.02, 0.98)
# two holds of the bench deck set the map's offset; an edge settles one cycle after a step
CALIBRATION_CYCLES = 3
WORKERS = 2
SIGNS = {1: "slow", -1: "fast"}


def label(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p") + "ghz"


def case_label(case):
    """A mismatch case in the log: a seed or a kept draw."""
    return f"draw {case}" if isinstance(case, monitor.Draw) else f"seed {case}"


def case_folder(case):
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
    controls = np.asarray(entry["cp_ps"])
    return {"band": band, "lock": lock, "vtune": grid, "error_ps": np.asarray(entry["d16_ps"]) - half_ps,
            "element16_ps": controls[:, 15] - controls[:, 14],
            "element17_ps": np.asarray(entry["cd17n_ps"]) - controls[:, 15]}


def expected_centre(mapping, period, sign):
    """Trip magnitude that the line table puts the window at: element 16's delay on the slow side, 17's on the fast.

    n15 leaves the window when element 16's delay is all that is left of the
    half period, and d17n enters it one element 17 delay after n16.
    """
    ideal_v = monitor.vtune_for_error(mapping["vtune"], mapping["error_ps"], monitor.expected_trip_ps(period, sign))
    delays = mapping["element16_ps"] if sign > 0 else mapping["element17_ps"]
    return float(np.interp(ideal_v, mapping["vtune"], delays))


def run_transient(folder, frequency, band, segments, vdd, seed=None):
    period = 1 / frequency
    points, windows, stop = monitor.schedule(period, segments)
    spice.run_with_smaller_step(
        lambda step: monitor.deck(period, stop + period / 2, band, points, step, seed=seed), monitor.MAX_STEP, folder,
        "monitor", ["monitor_done"], smallest=0.5e-12,
    )
    waves = spice.read_wrdata(folder / "waves.txt")
    for name in ("time", "v(ref)", f"v({monitor.RAW_N16})", "v(clk_logic)", "v(lol_hit)", "v(vtune)"):
        if name not in waves:
            raise MeasureError(f"missing waveform {name} in {folder}")
    t = waves["time"]
    if t[-1] < stop:
        raise MeasureError(f"the run in {folder} stopped at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    times, errors = monitor.edge_errors(t, waves["v(ref)"], waves[f"v({monitor.RAW_N16})"], vdd)
    # edges of the power-up are left out, since two of them can pair with one ref edge
    settled = times > min(opens for opens, _ in windows.values()) - period
    times, errors = times[settled], errors[settled]
    collect_times, hits = monitor.collections(t, waves["v(clk_logic)"], waves["v(lol_hit)"], vdd, period,
                                              monitor.POWER_UP + monitor.DELAY + period / 2)
    vtunes = monitor.traversal_vtune(t, waves["v(vtune)"], times, errors, period)
    return {"times": times, "errors": errors, "collect": collect_times, "hits": hits, "vtune": vtunes,
            "windows": windows}


def calibrate(folder, frequency, mapping, vdd, signs=tuple(SIGNS), seed=None):
    """The map moved onto the bench deck: its error held at the vtunes of the expected trips, against the table's."""
    period = 1 / frequency
    vtune, error = mapping["vtune"], mapping["error_ps"]
    points = [monitor.vtune_for_error(vtune, error, monitor.expected_trip_ps(period, sign)) for sign in signs]
    segments = [(f"point{index}", v, v, CALIBRATION_CYCLES) for index, v in enumerate(points)]
    period_points, windows, stop = monitor.schedule(period, segments)
    spice.run_with_smaller_step(
        lambda step: monitor.deck(period, stop, mapping["band"], period_points, step, seed=seed), monitor.MAX_STEP,
        folder,
        "monitor", ["monitor_done"], smallest=0.5e-12,
    )
    waves = spice.read_wrdata(folder / "waves.txt")
    times, errors = monitor.edge_errors(waves["time"], waves["v(ref)"], waves[f"v({monitor.RAW_N16})"], vdd)
    offsets = []
    for index, v in enumerate(points):
        opens, closes = windows[f"point{index}"]
        held = errors[(times > opens) & (times < closes)]
        if held.size == 0:
            raise MeasureError(f"no settled edge in calibration hold {index} of {folder}")
        offsets.append(float(np.median(held)) - float(np.interp(v, vtune, error)))
    moved = monitor.corrected_map(vtune, error, points, offsets)
    return dict(mapping, error_ps=moved, offsets=list(zip(points, offsets)))


def trip_job(folder, frequency, sign, mapping, vdd, hold_ps=None, seed=None, span=(INNER_SPAN_PS, OUTER_SPAN_PS),
             log=print):
    """One outward ramp through the trip of this sign, after a quiet hold at hold_ps when given.

    span gives how far inside and beyond the expected trip the ramp starts and ends, in ps.
    """
    period = 1 / frequency
    inner, outer = span
    vtune, error = mapping["vtune"], mapping["error_ps"]
    limits = (MAP_SHARES[0] * vdd, MAP_SHARES[1] * vdd)
    centre = expected_centre(mapping, period, sign)
    quiet = None
    for attempt in range(RETRIES + 1):
        start_ps = sign * (centre - inner)
        end_ps = sign * (centre + outer)
        ramp_cycles = (inner + outer) / RAMP_PS_PER_CYCLE
        start_v = monitor.vtune_reaching(vtune, error, start_ps, *limits)
        end_v = monitor.vtune_reaching(vtune, error, end_ps, *limits)
        segments = []
        if hold_ps is not None and attempt == 0:
            hold_v = monitor.vtune_for_error(vtune, error, hold_ps)
            segments.append(("hold", hold_v, hold_v, HOLD_CYCLES))
        segments += [("lead", start_v, start_v, LEAD_CYCLES), ("ramp", start_v, end_v, ramp_cycles)]
        record = run_transient(folder / f"attempt{attempt}", frequency, mapping["band"], segments, vdd, seed)
        windows = record["windows"]
        args = (record["times"], record["errors"], record["collect"], record["hits"])
        if "hold" in windows:
            quiet = monitor.quiet(*args, *windows["hold"], hold_ps, QUIET_CYCLES, QUIET_TOLERANCE_PS)
        try:
            result = monitor.trip(*args, windows["lead"][0], windows["ramp"][1], sign)
        except monitor.NotBracketed as missed:
            # centre the next ramp past the errors this one covered, on a line through its own errors
            inside = (record["times"] > windows["ramp"][0]) & (record["times"] < windows["ramp"][1])
            seen = record["errors"][inside]
            log(f"# {label(frequency)} {SIGNS[sign]}{'' if seed is None else f' {case_label(seed)}'}: ramp {attempt + 1}: {missed} "
                f"(errors {seen.min():+.2f} to {seen.max():+.2f} ps)")
            if missed.side == "early":
                centre = np.min(sign * seen) - RETRY_MARGIN_PS
            else:
                centre = np.max(sign * seen) + RETRY_MARGIN_PS
            slope, intercept = np.polyfit(record["vtune"][inside], seen, 1)
            if not slope < 0:
                raise MeasureError(f"the error of the ramp in {folder} does not fall as vtune rises")
            reach = np.array([-60.0, 60.0])
            vtune, error = (reach - intercept) / slope, reach
            continue
        result["attempts"] = attempt + 1
        result["expected"] = sign * expected_centre(mapping, period, sign)
        result["ramp_ps_per_cycle"] = float(np.median(np.abs(np.diff(record["errors"][
            (record["times"] > windows["ramp"][0]) & (record["times"] < windows["ramp"][1])]))))
        return result, quiet
    raise MeasureError(f"{label(frequency)} {SIGNS[sign]}{'' if seed is None else f' {case_label(seed)}'}: no trip bracketed in {RETRIES + 1} ramps")


def seed_job(folder, frequency, sign, mapping, vdd, seed):
    """One mismatch seed: the map moved onto that seed's line, then the ramp."""
    moved = calibrate(folder / "calibration", frequency, mapping, vdd, (sign,), seed)
    result, _ = trip_job(folder, frequency, sign, moved, vdd, seed=seed, span=(SEED_SPAN_PS, SEED_SPAN_PS))
    result["offset_ps"] = moved["offsets"][0][1]
    return result


def quiet_job(folder, frequency, mapping, vdd, hold_ps):
    v = monitor.vtune_for_error(mapping["vtune"], mapping["error_ps"], hold_ps)
    record = run_transient(folder, frequency, mapping["band"], [("hold", v, v, HOLD_CYCLES)], vdd)
    return monitor.quiet(record["times"], record["errors"], record["collect"], record["hits"],
                         *record["windows"]["hold"], hold_ps, QUIET_CYCLES, QUIET_TOLERANCE_PS)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help=f"run the first N mismatch seeds of the fixed list (default all {len(SEEDS)})")
    parser.add_argument("--draws", type=int, default=len(DRAWS),
                        help=f"run the first N kept mismatch draws (default all {len(DRAWS)})")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"ngspice runs at once (default {WORKERS})")
    options = parser.parse_args(arguments)
    if not 0 <= options.seeds <= len(SEEDS):
        parser.error(f"--seeds must lie between 0 and {len(SEEDS)}")
    if not 0 <= options.draws <= len(DRAWS):
        parser.error(f"--draws must lie between 0 and {len(DRAWS)}")
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    seeds = SEEDS[:options.seeds]
    draws = [monitor.read_draw(spice.ROOT / path, name) for name, path in DRAWS[:options.draws]]
    cases = list(seeds) + draws
    started = time.time()
    spice.lower_priority()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("monitor")
    print(f"# monitor: refbuf from a 100 ohm source, the whole transistor line with its tap and phase loads, "
          f"bbpd, div4, deser4 and the monitor; vtune ramps the error outward at {RAMP_PS_PER_CYCLE} ps a "
          f"reference cycle from {INNER_SPAN_PS} ps inside the trip that the line table gives to {OUTER_SPAN_PS} ps beyond it; "
          f"the error is t(n16) - t(ref) at the line input, the trip is read from lol_hit at clk_logic")

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        maps = {frequency: pool.submit(band_and_map, folder / label(frequency), frequency, vdd)
                for frequency in FREQUENCIES}
        maps = {frequency: job.result() for frequency, job in maps.items()}
        maps = {frequency: pool.submit(calibrate, folder / label(frequency) / "calibration", frequency, mapping, vdd)
                for frequency, mapping in maps.items()}
        maps = {frequency: job.result() for frequency, job in maps.items()}
        for frequency, mapping in maps.items():
            print(f"# {label(frequency)}: band {mapping['band']}, lock vtune {mapping['lock']:.3f} V (line table); "
                  "bench deck against the table " + ", ".join(f"{offset:+.2f} ps at {v:.3f} V"
                                                               for v, offset in mapping["offsets"])
                  + "; map " + " ".join(f"{v:.3f} V {e:+.1f} ps" for v, e in zip(mapping["vtune"], mapping["error_ps"])))

        # the long runs with quiet holds go first
        jobs = {}
        quiet_here = corner["corner"] in QUIET_CORNERS
        order = [QUIET_FREQUENCY] + [frequency for frequency in FREQUENCIES if frequency != QUIET_FREQUENCY]
        for frequency in order:
            for sign in SIGNS:
                hold = QUIET_ERRORS_PS[1] * sign if quiet_here and frequency == QUIET_FREQUENCY else None
                jobs[(frequency, sign)] = pool.submit(
                    trip_job, folder / label(frequency) / SIGNS[sign], frequency, sign, maps[frequency], vdd, hold)
            if quiet_here and frequency == QUIET_FREQUENCY:
                zero = pool.submit(quiet_job, folder / label(frequency) / "zero", frequency, maps[frequency], vdd,
                                   QUIET_ERRORS_PS[0])
        for case in cases:
            for frequency, sign in MISMATCH_CASES:
                jobs[(frequency, sign, case)] = pool.submit(
                    seed_job, folder / case_folder(case) / f"{label(frequency)}_{SIGNS[sign]}", frequency, sign,
                    maps[frequency], vdd, case)
        results = {key: job.result() for key, job in jobs.items()}
        quiet_zero = zero.result() if quiet_here else None

    trips = []
    nominal = {key: value for key, value in results.items() if len(key) == 2}
    for (frequency, sign), (result, _) in nominal.items():
        trips.append(result)
        name = f"trip_{label(frequency)}_{SIGNS[sign]}"
        print(f"{name}_ps = {result['trip']:.3f}")
        print(f"{name}_bound_ps = {result['bound']:.3f}")
        print(f"# {name}: between {result['low']:.3f} and {result['high']:.3f} ps in magnitude, "
              f"ramp {result['ramp_ps_per_cycle']:.3f} ps a cycle, {result['attempts']} ramp(s); ideal window "
              f"{monitor.expected_trip_ps(1 / frequency, sign):+.2f} ps, element {16 if sign > 0 else 17} of the "
              f"line table {result['expected']:+.2f} ps")
    if cases:
        print(f"# mismatch: DELVTRAND of sigma {mismatch.SIGMA_V * 1e3:g} mV on every transistor instance, "
              + ", ".join(case_label(case) for case in cases))
    for draw in draws:
        print(f"# draw {draw}: {draw.replaced} devices from {dict(DRAWS)[draw.name]}, the rest drawn from seed "
              f"{draw.seed} by instance path; {draw.unmatched} of its values name no device of the deck")
    print(f"mismatch_seeds = {len(seeds)}")
    print(f"mismatch_draws = {len(draws)}")
    print(f"mismatch_sigma_mv = {mismatch.SIGMA_V * 1e3:g}")
    for frequency, sign in MISMATCH_CASES:
        name = f"trip_{label(frequency)}_{SIGNS[sign]}"
        entries = [results[(frequency, sign, case)] for case in cases]
        for case, result in zip(cases, entries):
            trips.append(result)
            print(f"# {name} {case_label(case)}: {result['trip']:+.3f} ps within {result['bound']:.3f}, line "
                  f"{result['offset_ps']:+.2f} ps off the nominal map, {result['attempts']} ramp(s)")
        if entries:
            magnitudes = [abs(result["trip"]) for result in entries]
            print(f"{name}_seed_min_ps = {min(magnitudes):.3f}")
            print(f"{name}_seed_max_ps = {max(magnitudes):.3f}")
    if quiet_here:
        quiet = [quiet_zero] + [results[(QUIET_FREQUENCY, sign)][1] for sign in SIGNS]
        for target, entry in zip(QUIET_ERRORS_PS, quiet):
            print(f"# quiet hold at {target:+.0f} ps: {entry['cycles']} cycles at {entry['low']:+.2f} to "
                  f"{entry['high']:+.2f} ps, lol_hit {'never' if entry['ok'] else 'once or more'} set")
        print(f"quiet_ok = {int(all(entry['ok'] for entry in quiet))}")
    else:
        print(f"# no quiet holds at {corner['corner']}: they run at {', '.join(QUIET_CORNERS)}")
    floor, ceiling = monitor.floor_ceiling(trips)
    print(f"trip_floor_ps = {floor:.3f}")
    print(f"trip_ceiling_ps = {ceiling:.3f}")
    print(f"ramp_ps_per_cycle = {max(entry['ramp_ps_per_cycle'] for entry in trips):.3f}")
    print(f"readout_bound_ps = {max(entry['bound'] for entry in trips):.3f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, line.LineError, mismatch.MismatchError) as failure:
        print(f"monitor bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
