"""Skew of the monitor's window flip-flops against the detector, at the corner and at its crossing."""

import concurrent.futures
import sys
import time

from damtap import skew, spice
from damtap.measure import MeasureError, cpu_seconds

# Crossings of the specification's ranges, run with the corner's own models:
# slow devices cold and fast devices hot, both at the low supply.
CROSSINGS = {"ss": ("cold", -40.0, 0.665), "ff": ("hot", 125.0, 0.665)}


def point(name, folder, vdd, header=None):
    started = time.time()
    result = skew.sampling_instants(folder / name, vdd, header=header, log=print)
    result["seconds"] = time.time() - started
    return name, result


def report(name, result, prefix):
    flips, clocks = result["flips"], result["clocks"]
    effective = skew.skews(flips)
    pins = skew.skews(clocks)
    print(f"# {name}: {result['runs']} runs in {result['seconds']:.0f} s, refbuf stage {result['stage_ps']:.2f} ps; "
          f"detector flips at {(flips['detector'] - clocks['detector']) * 1e12:+.3f} ps from its clock pin")
    for flop in skew.WINDOW_FLOPS:
        print(f"{prefix}{flop}_skew_ps = {effective[flop] * 1e12:.3f}")
        print(f"{prefix}{flop}_pin_skew_ps = {pins[flop] * 1e12:.3f}")
    return effective


def main():
    started = time.time()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.work_folder("skew")
    points = [("corner", None)]
    if corner["corner"] in CROSSINGS:
        name, temperature, crossing_vdd = CROSSINGS[corner["corner"]]
        points.append((name, (temperature, crossing_vdd)))

    print("# skew: sampling instant of each window flip-flop (xearly on n15, xlate on d17n) less the detector's "
          "(xa on n16), each on its own clock path from ref. The sampling instant is the data-pin time at which "
          f"the decision flips, bisected to {skew.RESOLUTION * 1e12:.2f} ps; the clock-pin crossing skew is printed "
          f"beside it. refbuf at band {skew.BAND} and vtune {skew.VTUNE_SHARE:.2f} of vdd, 2.0 GHz, decision on "
          f"reference edge {skew.TEST_EDGE + 1}.")
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name, where in points:
            if where is None:
                jobs.append(pool.submit(point, name, folder, vdd))
            else:
                temperature, point_vdd = where
                header = skew.crossing_header(folder / name, temperature, point_vdd)
                print(f"# {name} crossing: {corner['corner']} models at {temperature:g} C and {point_vdd:g} V")
                jobs.append(pool.submit(point, name, folder, point_vdd, header))
        results = [job.result() for job in jobs]

    values = []
    for name, result in results:
        prefix = "" if name == "corner" else f"{name}_"
        values += list(report(name, result, prefix).values())
    signed = skew.worst(values)
    print(f"monitor_skew_signed_ps = {signed * 1e12:.3f}")
    print(f"monitor_skew_ps = {abs(signed) * 1e12:.3f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as failure:
        print(f"skew bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
