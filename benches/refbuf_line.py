"""Line input bench: refbuf ahead of the transistor line, element by element, with vtune and band held.

Usage: python benches/refbuf_line.py BAND VTUNE [REFBUF_FILE], with the
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD that signoff
gives a command bench. It is a design bench and has no row.
"""

import pathlib
import sys
import time

import numpy as np

from damtap import loop, spice
from damtap.measure import MeasureError, crossings

PERIOD = 0.5e-9
CYCLES = 4
DELAY = 20e-12
EDGE = 12e-12
STEP = 0.25e-12
MAX_STEP = 1e-12
SETTLED = 5


def deck(band, vtune, refbuf_file):
    phases = " ".join(f"ph{j}" for j in range(32))
    controls = " ".join([f"cp{k}" for k in range(1, 17)] + [f"cn{k}" for k in range(1, 17)])
    lines = [
        "* refbuf ahead of the transistor line",
        spice.includes(["delay_line", "line", "bbpd", "monitor"]),
        f'.include "{refbuf_file}"',
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        "vdd vdd 0 {vdd}",
        f"vtune vtune 0 {vtune:.4f}",
    ]
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines.append(f"vb{bit} b{bit} 0 {level}")

    # reference behind 100 ohm, as in the cycles run
    lines += [
        f"vsource source 0 pulse(0 {{vdd}} {DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "rsource source refin 100",
        "xrefbuf refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune b0 b1 b2 vdd 0 refbuf",
        f"xline ref refx vtune b0 b1 b2 {phases} {controls} cd17n vdd 0 line",
        "xbbpd ref_ra refx_rb cn16 cp16 early_a early_b vdd 0 bbpd",
        "xmonitor ref_re ref_rl refx_rs cn15 cd17n 0 lol_hit vdd 0 monitor",
    ]

    # loads
    nets = ["refin", "ref", "refx", "ref_ra", "refx_rb", "ref_re", "ref_rl", "refx_rs", "refl", "refxl", "early_a", "early_b",
            "lol_hit", "cd17n"]
    for j in range(32):
        lines.append(f"xsampler{j} ph{j} vdd 0 sampler_load")
        nets.append(f"ph{j}")
    for name in controls.split():
        if name not in ("cp16", "cn16", "cn15"):
            lines.append(f"xload_{name} {name} sink_{name} vdd 0 inv")
            nets.append(f"sink_{name}")
        nets.append(name)
    for clock in ("refl", "refxl"):
        for index in range(3):
            lines.append(f"xload_{clock}{index} {clock} sink_{clock}{index} vdd 0 inv")
            nets.append(f"sink_{clock}{index}")
    lines += [f"cwire_{net} {net} 0 {{wire_cap}}" for net in nets]

    probes = ["v(ref)", "v(refx)", "v(ref_ra)", "v(refx_rb)", "v(cn16)", "v(cp16)", "v(xrefbuf.ref0)", "v(xrefbuf.refx0)"]
    probes += [f"v(xline.p{k})" for k in range(1, 17)] + [f"v(xline.n{k})" for k in range(1, 17)]
    lines += [
        f".tran {STEP:.3e} {DELAY + CYCLES * PERIOD:.4e} 0 {MAX_STEP:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage time",
        "wrdata waves.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (3, 4):
        raise MeasureError("usage: refbuf_line.py BAND VTUNE [REFBUF_FILE]")
    band, vtune = int(sys.argv[1]), float(sys.argv[2])
    refbuf_file = pathlib.Path(sys.argv[3] if len(sys.argv) == 4 else spice.ROOT / "spice" / "refbuf.sp").resolve()
    started = time.time()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_folder("refbuf_line")
    spice.run_with_smaller_step(lambda step: deck(band, vtune, refbuf_file), MAX_STEP, folder, "refbuf_line")
    waves = spice.read_wrdata(folder / "waves.txt")
    t = waves["time"]

    start = DELAY + (CYCLES - 2) * PERIOD
    p_taps = [waves[f"v(xline.p{k})"] for k in range(1, 17)]
    n_taps = [waves[f"v(xline.n{k})"] for k in range(1, 17)]
    tau_p = loop.chain_delays(t, waves["v(ref)"], p_taps, vdd, start)
    tau_n = loop.chain_delays(t, waves["v(refx)"], n_taps, vdd, start)
    errors, rest = loop.element_errors(tau_p, tau_n, SETTLED)

    def delay(source, target, anchor):
        first = crossings(t, waves[source], vdd / 2, "rise")
        first = first[first >= anchor][0]
        second = crossings(t, waves[target], vdd / 2, "rise")
        return second[second >= first][0] - first

    print("element  " + " ".join(f"{k:6d}" for k in range(1, 17)), file=sys.stderr)
    print("tau_p ps " + " ".join(f"{value * 1e12:6.2f}" for value in tau_p), file=sys.stderr)
    print("tau_n ps " + " ".join(f"{value * 1e12:6.2f}" for value in tau_n), file=sys.stderr)
    print(f"tau_rest_ps = {rest * 1e12:.3f}")
    for k in range(4):
        print(f"tau{k + 1}_error_ps = {errors[k] * 1e12:.3f}")
    print(f"d16_ps = {np.sum(tau_p) * 1e12:.3f}")
    print(f"replica_a_ps = {delay('v(ref)', 'v(ref_ra)', start) * 1e12:.3f}")
    print(f"control_n16_ps = {delay('v(xline.n16)', 'v(cn16)', start) * 1e12:.3f}")
    print(f"replica_b_ps = {delay('v(refx)', 'v(refx_rb)', start) * 1e12:.3f}")
    print(f"control_p16_ps = {delay('v(xline.p16)', 'v(cp16)', start) * 1e12:.3f}")
    print(f"stages_ps = {delay('v(xrefbuf.ref0)', 'v(ref)', start) * 1e12:.3f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as failure:
        print(f"refbuf_line bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
