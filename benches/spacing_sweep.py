"""Inner spacing sigma of the line mismatch deck at a held vtune, over a few seeds, for each setting of line parameters.

Runs by hand with the signoff header of a corner, for example
SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_TEMP=27 \
  python benches/spacing_sweep.py --band 4 --vtune 0.238 --gain 285 --seeds 1-6 --set none --set ring_r=2000
"""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

from damtap import line_mismatch, mismatch, spice
from damtap.measure import MeasureError, crossings
from damtap.pump import paired_delay, transition_time, window_mean

PERIOD = 0.5e-9
DELAY = 20e-12
EDGE = 12e-12
MAX_STEP = 1e-12
SPACING_MARGIN = 250e-12
EXPECTED_FLIP_PS = -0.35
# tap and phase buffer input of phase 7, where the single-device runs were made
EXTRA_PROBES = ["i(vdd)", "v(xline.p8)", "v(xline.tpp8)", "v(ph7)", "v(ph31)", "v(cn16)"]


def run_once(folder, setting, seed, sigma, band, vtune, vdd, settle=0):
    text, kept = line_mismatch.netlist()
    text = line_mismatch.with_line_parameters(text, setting)
    circuit, _ = mismatch.apply(text, seed, sigma)
    stop = DELAY + (1.5 + settle) * PERIOD + SPACING_MARGIN
    deck = line_mismatch.deck(kept, circuit, band, vtune, stop, MAX_STEP, PERIOD, DELAY, EDGE)
    deck = deck.replace("wrdata waves.txt ", "wrdata waves.txt " + " ".join(EXTRA_PROBES) + " ")
    spice.run_with_smaller_step(lambda step: deck, MAX_STEP, folder, "sweep")
    waves = spice.read_wrdata(folder / "waves.txt")
    t = waves["time"]
    refx = crossings(t, waves["v(refx)"], vdd / 2, "rise")
    starts = refx[refx > DELAY + (0.5 + settle) * PERIOD][:1]
    if starts.size < 1:
        raise MeasureError("refx does not rise after the first falling source edge")
    gaps = line_mismatch.cycle_spacings(waves, vdd, PERIOD, starts, first=17)[0]
    error, _, _ = line_mismatch.balance_point(waves, vdd, PERIOD)
    # the supply is read over the last whole period of the run
    current = -window_mean(t, waves["i(vdd)"], t[-1] - PERIOD, t[-1])
    settled = starts[0]
    return {
        "gaps": gaps,
        "error_ps": error * 1e12,
        "supply_ua": current * 1e6,
        "tap_rise_ps": transition_time(t[t > settled], waves["v(xline.p8)"][t > settled], vdd) * 1e12,
        "buffer_in_rise_ps": transition_time(t[t > settled], waves["v(xline.tpp8)"][t > settled], vdd) * 1e12,
        "phase_rise_ps": transition_time(t[t > settled], waves["v(ph7)"][t > settled], vdd) * 1e12,
        "ph31_after_cn16_ps": paired_delay(t, waves["v(cn16)"], waves["v(ph31)"], vdd / 2, after=settled) * 1e12,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True, help="first vtune of every setting (V)")
    parser.add_argument("--gain", type=float, required=True, help="delay gain of the nominal deck (ps/V)")
    parser.add_argument("--seeds", default="1-6")
    parser.add_argument("--set", action="append", required=True, dest="settings")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--settle", type=int, default=0, help="whole periods run before the cycle that is read")
    parser.add_argument("--out", default="build/runs/spacing_sweep")
    options = parser.parse_args()
    first, last = (int(value) for value in options.seeds.split("-"))
    seeds = list(range(first, last + 1))
    vdd = spice.corner_params()["vdd"]
    base = pathlib.Path(options.out)

    print("setting  vtune_mV  nominal_error_ps  supply_uA  tap_rise_ps  buffer_in_rise_ps  phase_rise_ps  "
          "ph31_after_cn16_ps  inner_sigma_mean_ps  inner_sigma_max_ps", flush=True)
    settings = {text: line_mismatch.line_setting(text) for text in options.settings}
    folders = {text: base / re.sub(r"[^\w.=-]", "_", text) for text in settings}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        # one step of the deck's gain brings each nominal deck near its balance, as the bench's first probe does
        firsts = {text: pool.submit(run_once, folders[text] / "nominal0", setting, 0, 0.0, options.band,
                                    options.vtune, vdd, options.settle) for text, setting in settings.items()}
        vtunes = {text: options.vtune + (job.result()["error_ps"] - EXPECTED_FLIP_PS) / options.gain
                  for text, job in firsts.items()}
        jobs = {text: [pool.submit(run_once, folders[text] / (f"seed_{seed}" if seed else "nominal"), setting,
                                   seed, mismatch.SIGMA_V if seed else 0.0, options.band, vtunes[text], vdd, options.settle)
                       for seed in [0, *seeds]]
                for text, setting in settings.items()}
        for text in settings:
            nominal, *results = [job.result() for job in jobs[text]]
            gaps = np.array([result["gaps"] for result in results])
            mean_sigma, max_sigma = (value * 1e12 for value in line_mismatch.inner_sigma(gaps, PERIOD))
            print(f"{text}  {vtunes[text] * 1e3:.2f}  {nominal['error_ps']:.3f}  {nominal['supply_ua']:.1f}  "
                  f"{nominal['tap_rise_ps']:.2f}  {nominal['buffer_in_rise_ps']:.2f}  {nominal['phase_rise_ps']:.2f}  "
                  f"{nominal['ph31_after_cn16_ps']:.3f}  {mean_sigma:.3f}  {max_sigma:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, mismatch.MismatchError) as failure:
        print(f"spacing sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
