"""Line mismatch bench: phase spacings over fixed seeds, the line balanced by its own refbuf and bbpd in each."""

import argparse
import concurrent.futures
import sys
import time

import numpy as np

from damtap import line_mismatch, mismatch, spice, top
from damtap.balance import flip_bracket, vtune_for_error, vtune_toward
from damtap.measure import MeasureError, cpu_seconds, crossings

FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
# four runs at once, so that the sign-off run does not wait on this bench alone at its end
WORKERS = 4
DELAY = 20e-12
EDGE = 12e-12
SEARCH_PROBES = 12
SEARCH_RESOLUTION_PS = 0.5
# early_a flipped at -0.46, -0.05 and -0.52 ps at tt, ss and ff (cycles bench, schematic, CI run of 99a554a)
EXPECTED_FLIP_PS = -0.35
# the nominal deck's first probe runs 1.6 periods, and every later probe ends this long after its decision
FIRST_PROBE = DELAY + 1.6 * PERIOD
SEARCH_MARGIN = 30e-12
# Probes and the spacing run share one step limit. A nominal probe at 2 ps put the error 0.27 ps
# away from the same vtune at 1 ps, and the cold corner loses its time step at 2 ps.
MAX_STEP = 1e-12
# The first ref edge out of refbuf meets a line that starts from zero, but the first refx edge
# comes a half period later. At tt a cycle read from the first n1 or n2 edge agreed with the next one
# within 3e-5 ps, so the spacing run reads that one cycle.
# refbuf and the phase path put n1 about 126 ps after the falling source edge at tt
SPACING_MARGIN = 250e-12


def run_probe(folder, kept, circuit, band, vtune, stop, max_step, name):
    spice.run_with_smaller_step(
        lambda step: line_mismatch.deck(kept, circuit, band, vtune, stop, step, PERIOD, DELAY, EDGE),
        max_step, folder, name,
    )
    return spice.read_wrdata(folder / "waves.txt")


def balance(folder, kept, circuit, band, corner, aim, gain_ps_per_v, first_stop, centre):
    """Error (ps) where early_a flips at a held vtune, its bracket, the probes (vtune, error ps, fast),
    the time of the last decision and the detector skew of the first probe.

    aim is the vtune of the first probe. centre(skew) gives the expected flip
    (ps) from the first probe's detector skew, and later probes are placed as
    in the cycles bench, with a step that doubles while the flip lies on one
    side (line_mismatch.search_target), until the flip is bracketed within
    SEARCH_RESOLUTION_PS.
    """
    vdd = corner["vdd"]
    probes = []
    stop = first_stop
    vtune = aim
    for number in range(SEARCH_PROBES):
        waves = run_probe(folder / f"probe_{number}", kept, circuit, band, vtune, stop, MAX_STEP, "probe")
        error, fast, when = line_mismatch.balance_point(waves, vdd, PERIOD)
        probes.append((vtune, error * 1e12, fast))
        if number == 0:
            stop = when + SEARCH_MARGIN
            skew = line_mismatch.detector_skew(waves, vdd, PERIOD)
            expected = centre(skew * 1e12)
        target = line_mismatch.search_target(probes, SEARCH_RESOLUTION_PS, expected)
        if target is None:
            low, high = flip_bracket(probes)
            return (low + high) / 2, high - low, probes, when, skew
        if len(probes) == 1:
            vtune = vtune_toward(probes[0], target, gain_ps_per_v)
        else:
            vtune = vtune_for_error(probes, target)
    raise MeasureError(f"the balance search did not close within {SEARCH_PROBES} probes: {probes}")


def measure(folder, kept, circuit, band, corner, vtune):
    """Spacings (s) of one cycle at a held vtune, and the error and decision of that cycle."""
    vdd = corner["vdd"]
    stop = DELAY + 1.5 * PERIOD + SPACING_MARGIN
    waves = run_probe(folder, kept, circuit, band, vtune, stop, MAX_STEP, "spacings")
    t = waves["time"]
    # refx can glitch as the supply comes up, so the cycle is counted from the first falling source edge
    refx = crossings(t, waves["v(refx)"], vdd / 2, "rise")
    starts = refx[refx > DELAY + PERIOD / 2][:1]
    if starts.size < 1:
        raise MeasureError("refx does not rise after the first falling source edge in the spacing run")
    # The cycle starts at n2, not n1, because the phase before its start must lie a sixty-fourth of a
    # period clear of it, and a seed's p16-n1 wrap can be shorter than that.
    gaps = line_mismatch.cycle_spacings(waves, vdd, PERIOD, starts, first=17)
    error, fast, _ = line_mismatch.balance_point(waves, vdd, PERIOD)
    return gaps[0], error, fast


def run_seed(folder, band, corner, aim, gain, first_stop, centre, seed, sigma=mismatch.SIGMA_V):
    started = time.time()
    kept, circuit, values = line_mismatch.mismatched(seed, sigma)
    error, bracket, probes, when, skew = balance(folder, kept, circuit, band, corner, aim, gain, first_stop, centre)
    vtune = vtune_for_error(probes, error)
    gaps, run_error, fast = measure(folder / "spacings", kept, circuit, band, corner, vtune)
    return {
        "seed": seed,
        "devices": len(values),
        "balance_error_ps": error,
        "bracket_ps": bracket,
        "probes": probes,
        "vtune": vtune,
        "when": when,
        "skew_ps": skew * 1e12,
        "run_error_ps": run_error * 1e12,
        "run_fast": fast,
        "gaps": gaps,
        "seconds": time.time() - started,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=mismatch.SIGNOFF_SEEDS,
                        help=f"run the first N of the fixed seeds (default {mismatch.SIGNOFF_SEEDS}, "
                             f"at most {len(mismatch.SEEDS)})")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    options = parser.parse_args(arguments)
    # the sigma of the spacings needs a few seeds to mean anything
    if not 3 <= options.seeds <= len(mismatch.SEEDS):
        parser.error(f"--seeds must lie between 3 and {len(mismatch.SEEDS)}")
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    seeds = mismatch.SEEDS[:options.seeds]
    started = time.time()
    spice.lower_priority()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("line_mismatch")

    # band and first aim from the transistor line, as the cycles bench takes them
    band, guess, curves = top.find_band(top.line_band_measurer(folder / "line"), PERIOD / 2 * 1e12, vdd)
    gain = abs(np.gradient(curves[band]["d16_ps"], curves[band]["vtune"]))
    gain_at_guess = float(np.interp(guess, curves[band]["vtune"], gain))
    table_aim = guess - EXPECTED_FLIP_PS / gain_at_guess

    # the deck without mismatch places the first probe of every seed
    nominal = run_seed(folder / "nominal", band, corner, table_aim, gain_at_guess, FIRST_PROBE,
                       lambda skew: EXPECTED_FLIP_PS, 0, sigma=0.0)
    aim = nominal["vtune"]
    # the table gain put the second probe of a seed about 15 % past its aim at tt, so the seeds take the deck's own
    deck_gain = line_mismatch.probe_gain(nominal["probes"])
    first_stop = nominal["when"] + SEARCH_MARGIN

    def centre(skew_ps):
        return line_mismatch.expected_flip(nominal["balance_error_ps"], nominal["skew_ps"], skew_ps)

    print(f"# seeds: {' '.join(str(seed) for seed in seeds)}", file=sys.stderr)
    print(f"# band {band}, table lock {guess * 1e3:.2f} mV, nominal balance {nominal['vtune'] * 1e3:.2f} mV "
          f"at {nominal['balance_error_ps']:.3f} ps, detector skew {nominal['skew_ps']:.3f} ps, "
          f"gain {deck_gain:.1f} ps/V against {gain_at_guess:.1f} ps/V of the table", file=sys.stderr)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        jobs = [pool.submit(run_seed, folder / f"seed_{seed}", band, corner, aim, deck_gain, first_stop,
                               centre, seed) for seed in seeds]
        try:
            results = [job.result() for job in jobs]
        except BaseException:
            # a failed seed ends the bench, so the seeds not started yet are dropped
            pool.shutdown(cancel_futures=True)
            raise

    gaps = np.array([result["gaps"] for result in results])
    statistics = line_mismatch.spacing_statistics(gaps, PERIOD)
    names = line_mismatch.pair_names()
    worst = statistics["worst"]
    wraps = [names.index("p16-n1"), names.index("n16-p1")]
    inner = [j for j in range(line_mismatch.PHASES) if j not in wraps]
    balance_errors = np.array([result["balance_error_ps"] for result in results])
    balance_vtunes = np.array([result["vtune"] for result in results])
    probe_counts = [len(result["probes"]) for result in results]

    for result in results:
        print(f"# seed {result['seed']}: balance {result['vtune'] * 1e3:.2f} mV at {result['balance_error_ps']:.3f} ps "
              f"within {result['bracket_ps']:.3f} ps after {len(result['probes'])} probes, detector skew "
              f"{result['skew_ps']:.3f} ps, expected flip {centre(result['skew_ps']):.3f} ps, run error "
              f"{result['run_error_ps']:.3f} ps, worst spacing error "
              f"{np.max(np.abs(result['gaps'] - PERIOD / 32)) * 1e12:.3f} ps, {result['seconds']:.0f} s", file=sys.stderr)
    print("# pair  mean  sigma  |mean|+3sigma (ps)", file=sys.stderr)
    for j, name in enumerate(names):
        print(f"# {name:8s} {statistics['mean'][j] * 1e12:7.3f} {statistics['sigma'][j] * 1e12:6.3f} "
              f"{statistics['figure'][j] * 1e12:6.3f}", file=sys.stderr)
    print(f"# worst pair {names[worst]}", file=sys.stderr)

    figures = {
        "mismatch_sigma_mv": mismatch.SIGMA_V * 1e3,
        "mismatch_seeds": len(seeds),
        "mismatch_seed_first": seeds[0],
        "mismatch_seed_last": seeds[-1],
        "mismatch_devices": results[0]["devices"],
        "band": band,
        "spacing_error_3sigma_ps": statistics["figure"][worst] * 1e12,
        "spacing_worst_pair": worst,
        "spacing_worst_mean_ps": statistics["mean"][worst] * 1e12,
        "spacing_worst_sigma_ps": statistics["sigma"][worst] * 1e12,
        "spacing_wrap_p16_n1_3sigma_ps": statistics["figure"][wraps[0]] * 1e12,
        "spacing_wrap_n16_p1_3sigma_ps": statistics["figure"][wraps[1]] * 1e12,
        "spacing_inner_3sigma_ps": np.max(statistics["figure"][inner]) * 1e12,
        "spacing_sigma_max_ps": np.max(statistics["sigma"]) * 1e12,
        "spacing_sigma_inner_mean_ps": np.mean(statistics["sigma"][inner]) * 1e12,
        "spacing_mean_max_ps": np.max(np.abs(statistics["mean"])) * 1e12,
        "spacing_nominal_error_max_ps": np.max(np.abs(nominal["gaps"] - PERIOD / 32)) * 1e12,
        "balance_error_mean_ps": np.mean(balance_errors),
        "balance_error_sigma_ps": np.std(balance_errors, ddof=1),
        "balance_error_nominal_ps": nominal["balance_error_ps"],
        "balance_vtune_mean_mv": np.mean(balance_vtunes) * 1e3,
        "balance_vtune_sigma_mv": np.std(balance_vtunes, ddof=1) * 1e3,
        "balance_vtune_nominal_mv": nominal["vtune"] * 1e3,
        "balance_probes_max": max(probe_counts),
        "balance_probes_total": sum(probe_counts) + len(nominal["probes"]),
        "bench_seconds": time.time() - started,
        "bench_cpu_seconds": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as failure:
        print(f"line_mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
