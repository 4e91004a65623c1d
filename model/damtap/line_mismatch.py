"""Line under threshold mismatch: deck of refbuf, line and bbpd, and the spacing statistics over seeds."""

import math
import pathlib
import re

import numpy as np

from damtap import loop, mismatch, spice
from damtap.measure import MeasureError, crossings

BLOCKS = ("refbuf", "delay_line", "line", "bbpd")
PHASES = 32
# control taps that the detector reads; every other one carries one standard gate
DETECTOR_TAPS = ("cp16", "cn16")
REFBUF_PORTS = "refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune b0 b1 b2 vdd 0 refbuf"


def tap_name(phase):
    """Line tap of phase output j: p(j+1) below 16, n(j-15) above."""
    if not 0 <= phase < PHASES:
        raise MeasureError(f"no phase {phase}")
    return f"p{phase + 1}" if phase < 16 else f"n{phase - 15}"


def pair_names():
    """Names of the 32 adjacent pairs in the order of loop.spacings, wraps p16-n1 and n16-p1 included."""
    return [f"{tap_name(j)}-{tap_name((j + 1) % PHASES)}" for j in range(PHASES)]


def circuit():
    """Top-level instances and loads of the bench, with no source, for damtap.mismatch.apply."""
    phases = " ".join(f"ph{j}" for j in range(PHASES))
    controls = [f"cp{k}" for k in range(1, 17)] + [f"cn{k}" for k in range(1, 17)] + ["cd17n"]
    lines = [
        f"xrefbuf {REFBUF_PORTS}",
        f"xline ref refx vtune b0 b1 b2 {phases} {' '.join(controls)} vdd 0 line",
        "xbbpd ref_ra refx_rb cn16 cp16 early_a early_b vdd 0 bbpd",
    ]
    nets = ["refin", "ref", "refx", "vtune", "b0", "b1", "b2", "early_a", "early_b"]

    # next stages
    for j in range(PHASES):
        lines.append(f"xsampler{j} ph{j} vdd 0 sampler_load")
        nets.append(f"ph{j}")
    for name in controls:
        nets.append(name)
        if name not in DETECTOR_TAPS:
            lines.append(f"xload_{name} {name} sink_{name} vdd 0 inv")
            nets.append(f"sink_{name}")
    # The monitor's flip-flops sit behind their own tap buffers in refbuf, so one gate each stands in for them.
    for clock in ("ref_re", "ref_rl", "refx_rs"):
        lines.append(f"xload_{clock} {clock} sink_{clock} vdd 0 inv")
        nets += [clock, f"sink_{clock}"]
    for clock in ("refl", "refxl"):
        nets.append(clock)
        for index in range(3):
            lines.append(f"xload_{clock}{index} {clock} sink_{clock}{index} vdd 0 inv")
            nets.append(f"sink_{clock}{index}")
    nets += ["ref_ra", "refx_rb"]
    lines += [f"cwire_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines) + "\n"


def netlist():
    """Leaf cells, blocks and the bench circuit as one text, and the include lines that stay includes.

    spice.includes gives the signoff header, the cell netlist, the wire load
    and the blocks. The cells and blocks are read in, since every instance
    of them needs its own copy, and every other line is kept as it is.
    """
    header = {str(path) for path in spice.signoff_files()[:1]}
    kept, inline = [], []
    for text in spice.includes(BLOCKS).splitlines():
        match = spice.INCLUDE.match(text)
        if match and match.group(1) not in header:
            inline.append(spice.read_in(match.group(1)))
        else:
            kept.append(text)
    inline.append(circuit())
    return "\n".join(inline), "\n".join(kept)


def mismatched(seed, sigma=mismatch.SIGMA_V):
    """Kept include lines, the circuit with this seed's DELVTRAND values, and the values by instance path."""
    text, kept = netlist()
    try:
        circuit_text, values = mismatch.apply(text, seed, sigma)
    except mismatch.MismatchError as bad:
        raise spice.SpiceError(f"mismatch of seed {seed}: {bad}") from None
    return kept, circuit_text, values


PROBES = ["v(ref)", "v(refx)", "v(xline.n16)", "v(early_a)", "v(ref_ra)", "v(cn16)"] + [f"v(ph{j})" for j in range(PHASES)]


def deck(kept, circuit_text, band, vtune, stop, max_step, period, delay, edge, step=0.25e-12):
    """A run of one seed's circuit at a held vtune and band, from a reference behind 100 ohm."""
    bits = ["{vdd}" if band >> bit & 1 else "0" for bit in range(3)]
    lines = [
        "* Damtap line under mismatch: refbuf, line and bbpd at a held vtune",
        kept,
        circuit_text,
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        "vdd vdd 0 {vdd}",
        f"vtune vtune 0 {vtune:.6f}",
        *[f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(bits)],
        f"vsource source 0 pulse(0 {{vdd}} {delay:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        "rsource source refin 100",
        f".tran {step:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage time",
        "wrdata waves.txt " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def balance_point(waves, vdd, period):
    """Phase error of the last n16 edge against ref, the early_a decision that follows it, and its time."""
    for name in ("time", "v(ref)", "v(xline.n16)", "v(early_a)"):
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
    t = waves["time"]
    times, errors = loop.phase_errors(t, waves["v(ref)"], waves["v(xline.n16)"], vdd)
    when = times[-1] + period / 4
    if when > t[-1]:
        raise MeasureError("the run ends before its last decision settles")
    decision = loop.sample(t, waves["v(early_a)"], [when])[0] > vdd / 2
    return float(errors[-1]), bool(decision), float(when)


def detector_skew(waves, vdd, period):
    """Delay of cn16 behind n16 less that of ref_ra behind ref (s), at the last n16 edge.

    The detector flips where cn16 meets ref_ra, so a seed whose skew is larger
    by x flips at an n16 error smaller by x.
    """
    for name in ("time", "v(ref)", "v(xline.n16)", "v(ref_ra)", "v(cn16)"):
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
    t = waves["time"]
    times, errors = loop.phase_errors(t, waves["v(ref)"], waves["v(xline.n16)"], vdd)
    ref_edge = times[-1]
    n16_edge = ref_edge + errors[-1]
    delays = []
    for name, edge in (("v(cn16)", n16_edge), ("v(ref_ra)", ref_edge)):
        found = crossings(t, waves[name], vdd / 2, "rise")
        if found.size == 0:
            raise MeasureError(f"{name} never rises")
        nearest = found[np.argmin(np.abs(found - edge))]
        # a buffer delay beyond a quarter period means an edge is missing or of the wrong sense
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"{name} rises {(nearest - edge) * 1e12:.1f} ps from its source edge")
        delays.append(nearest - edge)
    return float(delays[0] - delays[1])


def probe_gain(probes):
    """Delay gain (ps/V) of a deck from its probes (vtune, error ps, fast), by least squares.

    The error must fall as vtune rises, and the gain is given as a magnitude.
    """
    vtune = np.array([probe[0] for probe in probes], dtype=float)
    error = np.array([probe[1] for probe in probes], dtype=float)
    if np.unique(vtune).size < 2:
        raise MeasureError("a gain needs probes at two vtunes or more")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(error))):
        raise MeasureError(f"non-finite probe in {probes}")
    slope = np.polyfit(vtune, error, 1)[0]
    if not slope < 0:
        raise MeasureError(f"the probe error rises with vtune ({slope:.4g} ps/V)")
    return float(-slope)


def expected_flip(nominal_flip_ps, nominal_skew_ps, skew_ps):
    """Error (ps) where a seed's early_a should flip, from its detector skew and the nominal deck's."""
    values = (nominal_flip_ps, nominal_skew_ps, skew_ps)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite flip or skew in {values}")
    return nominal_flip_ps + nominal_skew_ps - skew_ps


def cycle_spacings(waves, vdd, period, starts, first=0):
    """The 32 spacings (s) of each cycle that starts at the first edge of phase first after each of starts.

    Spacings come in the order of loop.spacings whichever phase starts the cycle.
    """
    if not 0 <= first < PHASES:
        raise MeasureError(f"no phase {first}")
    phases = []
    for j in range(PHASES):
        name = f"v(ph{(j + first) % PHASES})"
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
        phases.append(waves[name])
    gaps = [loop.spacings(waves["time"], phases, vdd, start, period) for start in starts]
    return np.roll(np.array(gaps), first, axis=1)


def spacing_statistics(gaps, period):
    """Spacing error against T/32 of every pair over the seeds: mean, sigma and |mean| + 3 sigma, in s.

    gaps holds one row of 32 spacings a seed, in the order of loop.spacings.
    sigma is the sample standard deviation over the seeds. worst is the pair
    with the largest |mean| + 3 sigma, the first one on a tie.
    """
    gaps = np.asarray(gaps, dtype=float)
    if gaps.ndim != 2 or gaps.shape[1] != PHASES:
        raise MeasureError(f"expected one row of {PHASES} spacings a seed, got shape {gaps.shape}")
    if gaps.shape[0] < 2:
        raise MeasureError("a sigma needs two seeds or more")
    if not np.all(np.isfinite(gaps)) or not (math.isfinite(period) and period > 0):
        raise MeasureError("spacings must be finite and the period positive")
    if np.any(gaps <= 0):
        raise MeasureError("a spacing is not positive, so two edges are out of order")
    # every row must add up to one period, which a swapped or missing edge breaks
    totals = gaps.sum(axis=1)
    if np.any(np.abs(totals - period) > period / 500):
        raise MeasureError(f"the spacings of a seed add up to {totals.min():.4g} to {totals.max():.4g} s, not one period")
    errors = gaps - period / PHASES
    mean = errors.mean(axis=0)
    sigma = errors.std(axis=0, ddof=1)
    figure = np.abs(mean) + 3 * sigma
    worst = int(np.argmax(figure))
    return {"mean": mean, "sigma": sigma, "figure": figure, "worst": worst, "seeds": gaps.shape[0]}


def search_target(probes, resolution_ps, centre_ps):
    """Error (ps) for the next balance probe, or None when the flip is bracketed within resolution_ps.

    probes are (vtune, error_ps, fast) in the order they ran. Under mismatch
    the flip can lie a few ps from centre_ps, so the search steps away from
    the latest probe's side and doubles the step with every probe in a row
    on that side. With one side open the first step goes past centre_ps. A
    closed bracket is never stepped past its middle, and one of four steps or
    less is halved.
    """
    from damtap.balance import flip_bracket

    low, high = flip_bracket(probes)
    if high - low <= resolution_ps:
        return None
    spacing = 0.8 * resolution_ps
    if not (math.isinf(low) or math.isinf(high)) and high - low <= 4 * spacing:
        return (low + high) / 2
    side = probes[-1][2]
    run = 0
    for _, _, fast in reversed(probes):
        if fast != side:
            break
        run += 1
    step = spacing * 2 ** (run - 1)
    middle = (low + high) / 2
    if side:
        target = max(low + step, centre_ps + spacing / 2) if math.isinf(high) else low + step
        return target if math.isinf(high) else min(target, middle)
    target = min(high - step, centre_ps - spacing / 2) if math.isinf(low) else high - step
    return target if math.isinf(low) else max(target, middle)


def inner_sigma(gaps, period):
    """Mean and largest sigma (s) over the seeds of the 30 pairs that are not wraps."""
    statistics = spacing_statistics(gaps, period)
    names = pair_names()
    inner = [j for j, name in enumerate(names) if name not in ("p16-n1", "n16-p1")]
    sigma = statistics["sigma"][inner]
    return float(np.mean(sigma)), float(np.max(sigma))


def line_setting(text):
    """Parameters of the line instance from 'none' or 'name=value,name=value'."""
    if text == "none":
        return {}
    setting = {}
    for item in text.split(","):
        match = re.fullmatch(r"([A-Za-z_]\w*)=([-+]?[0-9.]+(?:[eE][-+]?\d+)?(?:meg|[tgkmunpf])?)", item.strip())
        if not match:
            raise MeasureError(f"garbled line setting {item!r}")
        setting[match.group(1)] = match.group(2)
    return setting


def with_line_parameters(text, setting):
    """Bench netlist whose top-level line instance carries the setting's parameters."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("xline ") and line.split()[-1] == "line"]
    if len(found) != 1:
        raise MeasureError(f"expected one line instance, found {len(found)}")
    if setting:
        lines[found[0]] += " " + " ".join(f"{name}={value}" for name, value in setting.items())
    return "\n".join(lines)
