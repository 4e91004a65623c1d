"""Sampling instants of the detector and of the monitor's window flip-flops, each on its own clock path."""

import math
import os
import pathlib
import re

import numpy as np

from damtap import digital, spice
from damtap.measure import MeasureError, crossings

PERIOD = 500e-12
DELAY = 20e-12
EDGE = 12e-12
SOURCE_OHMS = 100
# The flops decide on the second reference edge, after the first has set them
# to 0. The clock pins cross within 0.001 ps of each other's place on the second
# and third edges at tt.
TEST_EDGE = 1
# the first line elements behind ref, so ref carries its real load
ELEMENTS = 2
VTUNE_SHARE = 0.30
BAND = 4
STEP = 0.1e-12
# The flip points at 1 ps and 0.5 ps steps agree within 0.003 ps at tt. A deck
# that loses its time step runs again at half the step.
MAX_STEP = 1e-12
# The detector flips -0.64 to +0.23 ps from its clock-pin crossing over the
# corners and crossings, so +-1 ps holds it. A clock edge slowed by extra load
# moved the window flip-flops' flips past 1 ps at ss, hence the wide bracket.
BRACKET = 1e-12
WIDE_BRACKET = 4e-12
RESOLUTION = 0.05e-12
# data that rises this long after the clock reads 0 at every corner
LATE_DATA = 100e-12
READ_AFTER = 0.3 * PERIOD

FLOPS = ("detector", "early", "late")
WINDOW_FLOPS = ("early", "late")
DATA_PINS = {"detector": "n16", "early": "n15", "late": "d17n"}
CLOCK_PINS = {"detector": "ref_ra", "early": "ref_re", "late": "ref_rl"}
OUTPUTS = {"detector": "early_a", "early": "xmonitor.early", "late": "xmonitor.late"}


# header of a crossing

def crossing_header(folder, temperature, vdd, original=None):
    """The corner's header with its temperature and supply replaced: the same models at another point."""
    original = original or os.environ.get("SIGNOFF_HEADER")
    if not original or not pathlib.Path(original).is_file():
        raise spice.SpiceError("SIGNOFF_HEADER is not set or missing; run the bench through signoff")
    text = pathlib.Path(original).read_text()
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise spice.SpiceError(f"{original} holds {temps} .temp and {supplies} vdd lines, not one of each")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{temperature:g}C_{vdd * 1e3:.0f}mV.spice"
    path.write_text(text)
    return path


# deck

def deck(data_times, stop, vdd, header=None, band=None, vtune_share=None, max_step=MAX_STEP):
    """refbuf with a piece of line, the detector and the monitor; each flop's data rises once at its source time."""
    band = BAND if band is None else int(band)
    vtune_share = VTUNE_SHARE if vtune_share is None else float(vtune_share)
    includes = spice.includes(["refbuf", "bbpd", "monitor"])
    if header is not None:
        corner = os.environ.get("SIGNOFF_HEADER", "")
        includes = includes.replace(f'.include "{corner}"', f'.include "{header}"', 1)
        if str(header) not in includes:
            raise spice.SpiceError("the crossing header did not replace the corner's")
    lines = [
        "* sampling instants of the detector and the monitor window",
        includes,
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        "vdd vdd 0 {vdd}",
        f"vtune vtune 0 {vtune_share * vdd:.4f}",
    ]
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}")
    nets = ["vtune", "b0", "b1", "b2"]

    # reference behind 100 ohm, as in the cycles run
    lines += [
        f"vsource source 0 pulse(0 {{vdd}} {DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        f"rsource source refin {SOURCE_OHMS}",
        "xrefbuf refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune b0 b1 b2 vdd 0 refbuf",
    ]
    nets += ["refin", "ref", "refx", "ref_ra", "refx_rb", "ref_re", "ref_rl", "refx_rs", "refl", "refxl"]

    # first elements of the line, each tap with its two tap buffers
    inputs = ("ref", "refx")
    for k in range(1, ELEMENTS + 1):
        outputs = (f"p{k}", f"n{k}")
        lines.append(f"xe{k} {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} vtune b0 b1 b2 vdd 0 delay_element")
        for tap in outputs:
            for side in "ab":
                lines += [f"xt{tap}{side} {tap} t{tap}{side} vdd 0 tap_buffer",
                          f"xs{tap}{side} t{tap}{side} s{tap}{side} vdd 0 inv"]
                nets += [f"t{tap}{side}", f"s{tap}{side}"]
        nets += list(outputs)
        inputs = outputs

    # detector and monitor; p16 is held low, clk_logic too
    lines += [
        "xbbpd ref_ra refx_rb n16 0 early_a early_b vdd 0 bbpd",
        "xmonitor ref_re ref_rl refx_rs n15 d17n 0 lol_hit vdd 0 monitor",
        "xload_lol lol_hit lol_hit_sink vdd 0 inv",
    ]
    nets += ["early_a", "early_b", "lol_hit", "lol_hit_sink"]
    # each decision drives pulse_gen's inverter and deser4's first flip-flop, whose clock is held here
    for side in ("a", "b"):
        lines += [f"xload_{side} early_{side} early_{side}_sink vdd 0 inv",
                  f"xdeser_{side} early_{side} 0 shift_{side} shift_{side}_n vdd 0 dff"]
        nets += [f"early_{side}_sink", f"shift_{side}", f"shift_{side}_n"]
    for clock in ("refl", "refxl"):
        for index in range(3):
            lines.append(f"xload_{clock}{index} {clock} {clock}_sink{index} vdd 0 inv")
            nets.append(f"{clock}_sink{index}")

    # data: a source behind 1 kOhm, an inverter and a control tap buffer, the same for each flop
    for flop in FLOPS:
        pin = DATA_PINS[flop]
        body = digital.driver(pin, f"{pin}_tap", [data_times[flop]], [])
        lines += [re.sub(r"\bvss\b", "0", line) for line in body]
        lines.append(f"xtap_{pin} {pin}_tap {pin} vdd 0 tap_buffer")
        nets += [f"{pin}_tap", pin]

    lines += [f"cwire_{net} {net} 0 {{wire_cap}}" for net in nets]
    probes = ["v(refin)"] + [f"v({CLOCK_PINS[flop]})" for flop in FLOPS] + [f"v({DATA_PINS[flop]})" for flop in FLOPS]
    probes += [f"v({OUTPUTS[flop]})" for flop in FLOPS]
    probes += ["v(ref)", "v(xrefbuf.s3p)", "v(temper_check)"]
    lines += [
        "btemper temper_check 0 v=temper",
        "rtemper temper_check 0 1k",
        f".tran {STEP:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(dict.fromkeys(probes)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# reading a run

def test_clock_edges(data, vdd, edge=TEST_EDGE, period=PERIOD):
    """Rising clock-pin crossing of each flop on the reference edge under test."""
    t = data["time"]
    sources = crossings(t, data["v(refin)"], vdd / 2, "rise")
    if sources.size <= edge:
        raise MeasureError(f"only {sources.size} reference edges, the test needs {edge + 1}")
    start = sources[edge]
    edges = {}
    for flop in FLOPS:
        pins = crossings(t, data[f"v({CLOCK_PINS[flop]})"], vdd / 2, "rise")
        later = pins[(pins > start) & (pins < start + period / 2)]
        if later.size == 0:
            raise MeasureError(f"no {CLOCK_PINS[flop]} edge within half a period of reference edge {edge}")
        edges[flop] = float(later[0])
    return edges


def decisions(data, vdd, clock_edges, after=READ_AFTER):
    """Each flop's output after its test edge: 1 when it took the data as already high."""
    t = data["time"]
    return {flop: int(digital.logic_levels(t, data[f"v({OUTPUTS[flop]})"], vdd, [clock_edges[flop] + after])[0])
            for flop in FLOPS}


def data_edges(data, vdd):
    """Rising crossing of each flop's data pin."""
    t = data["time"]
    result = {}
    for flop in FLOPS:
        rises = crossings(t, data[f"v({DATA_PINS[flop]})"], vdd / 2, "rise")
        if rises.size != 1:
            raise MeasureError(f"{DATA_PINS[flop]} rises {rises.size} times, not once")
        result[flop] = float(rises[0])
    return result


def parallel_flips(decide, brackets, resolution):
    """Bisect every flop at once: decide(points) answers 1 for data ahead of the flip, 0 behind it.

    brackets maps each flop to (early, late) with 1 expected at early and 0 at
    late. All flops share each run, so the run count is set by the widest
    bracket. A flop that read one value throughout is checked at the end it
    never reached. Returns each flop's flip point.
    """
    if not resolution > 0:
        raise MeasureError("bisection needs a positive resolution")
    if not brackets:
        raise MeasureError("no flops to bisect")
    low = {}
    high = {}
    for flop, pair in brackets.items():
        early, late = (float(value) for value in pair)
        if not late > early:
            raise MeasureError(f"bracket of {flop} is not early < late")
        low[flop], high[flop] = early, late
    ends = dict(brackets)
    seen = {flop: set() for flop in brackets}

    def ask(points):
        answers = decide(points)
        if set(answers) != set(points):
            raise MeasureError(f"decisions for {sorted(answers)}, asked for {sorted(points)}")
        for flop, answer in answers.items():
            if answer not in (0, 1):
                raise MeasureError(f"decision of {flop} must be 0 or 1, got {answer!r}")
        return answers

    widest = max(high[flop] - low[flop] for flop in brackets)
    runs = max(1, math.ceil(math.log2(widest / resolution)))
    for _ in range(runs):
        points = {flop: (low[flop] + high[flop]) / 2 for flop in brackets}
        answers = ask(points)
        for flop, answer in answers.items():
            seen[flop].add(answer)
            if answer == 1:
                low[flop] = points[flop]
            else:
                high[flop] = points[flop]

    unchecked = {flop: (ends[flop][0] if 1 not in seen[flop] else ends[flop][1])
                 for flop in brackets if len(seen[flop]) < 2}
    if unchecked:
        points = {flop: unchecked.get(flop, (low[flop] + high[flop]) / 2) for flop in brackets}
        answers = ask(points)
        for flop, end in unchecked.items():
            expected = 1 if end == ends[flop][0] else 0
            if answers[flop] != expected:
                raise MeasureError(f"no flip of {flop} between {ends[flop][0]:.4g} and {ends[flop][1]:.4g}")
    return {flop: (low[flop] + high[flop]) / 2 for flop in brackets}


# figures

def skews(instants):
    """Sampling instant of each window flop less the detector's."""
    if "detector" not in instants:
        raise MeasureError("no detector instant to measure against")
    missing = [flop for flop in WINDOW_FLOPS if flop not in instants]
    if missing:
        raise MeasureError(f"no instant for {', '.join(missing)}")
    values = {flop: float(instants[flop]) - float(instants["detector"]) for flop in WINDOW_FLOPS}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("non-finite sampling instant")
    return values


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst of")
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("non-finite value")
    return max(values, key=abs)


def monitor_offsets(after_zero, after_one, skew_values):
    """The window flops' flip skew in the model's frame: the detector's flip skew moved by their sampling skew.

    In lock xearly reads 1 at every edge, so its trip is a decision after a
    1, and xlate's after a 0; each takes the detector's flip skew after the
    same prior.
    """
    bases = {"early": after_one, "late": after_zero}
    if not all(np.isfinite(float(value)) for value in bases.values()):
        raise MeasureError("non-finite detector offset")
    return {flop: float(bases[flop]) + value for flop, value in skews_checked(skew_values).items()}


def skews_checked(skew_values):
    """Each window flop's skew as a finite float."""
    missing = [flop for flop in WINDOW_FLOPS if flop not in skew_values]
    if missing:
        raise MeasureError(f"no skew for {', '.join(missing)}")
    values = {flop: float(skew_values[flop]) for flop in WINDOW_FLOPS}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("non-finite skew")
    return values


# a point: one probe run and the bisection

def sampling_instants(folder, vdd, header=None, bracket=BRACKET, resolution=RESOLUTION, log=None):
    """Data-pin time at which each flop's decision flips on the test edge, and its clock-pin crossing.

    The first run puts every data edge well behind its clock, reads the
    clock-pin crossings and the delay of each data driver, and every later run
    places each flop's data around its own clock-pin crossing.
    """
    folder = pathlib.Path(folder)
    runs = []

    def run(points, stop):
        run_folder = folder / f"run_{len(runs):02d}"
        spice.run_with_smaller_step(lambda step: deck(points, stop, vdd, header=header, max_step=step), MAX_STEP,
                                    run_folder, "skew", smallest=0.25e-12)
        data = spice.read_wrdata(run_folder / "waves.txt")
        runs.append(run_folder)
        return data

    # probe: data late, so every flop reads 0
    source_test = DELAY + TEST_EDGE * PERIOD
    late = {flop: source_test + PERIOD / 2 - LATE_DATA for flop in FLOPS}
    data = run(late, source_test + PERIOD / 2 + 100e-12)
    if header is not None:
        check_temperature(data, header)
    clocks = test_clock_edges(data, vdd)
    pins = data_edges(data, vdd)
    lags = {flop: pins[flop] - late[flop] for flop in FLOPS}
    probe = decisions(data, vdd, clocks)
    if any(probe.values()):
        raise MeasureError(f"data {LATE_DATA * 1e12:.0f} ps behind the clock read 1: {probe}")
    stop = max(clocks.values()) + READ_AFTER + 20e-12

    def decide(points):
        # points are data-pin times; each source leads its pin by the driver's delay
        data = run({flop: points[flop] - lags[flop] for flop in points}, stop)
        return decisions(data, vdd, test_clock_edges(data, vdd))

    def bracketed(width):
        return {flop: (clocks[flop] - width, clocks[flop] + width) for flop in FLOPS}

    try:
        flips = parallel_flips(decide, bracketed(bracket), resolution)
    except MeasureError as failure:
        if not str(failure).startswith("no flip"):
            raise
        if log:
            log(f"# a flip lay outside +-{bracket * 1e12:.1f} ps; bisecting on +-{WIDE_BRACKET * 1e12:.1f} ps")
        flips = parallel_flips(decide, bracketed(WIDE_BRACKET), resolution)
    stage = stage_delay(data, vdd)
    return {"flips": flips, "clocks": clocks, "runs": len(runs), "stage_ps": stage * 1e12}


def stage_delay(data, vdd):
    """Delay of refbuf's last element stage (s3p to ref), rising edges, over the run."""
    t = data["time"]
    inputs = crossings(t, data["v(xrefbuf.s3p)"], vdd / 2, "rise")
    outputs = crossings(t, data["v(ref)"], vdd / 2, "rise")
    delays = [outputs[outputs > edge][0] - edge for edge in inputs[1:] if np.any(outputs > edge)]
    if not delays:
        raise MeasureError("no stage edge to time")
    return float(np.median(delays))


def check_temperature(data, header):
    """The run's temperature against the one its header sets."""
    match = re.search(r"(?im)^\.temp\s+(\S+)\s*$", pathlib.Path(header).read_text())
    if not match:
        raise MeasureError(f"{header} sets no temperature")
    seen = float(np.median(data["v(temper_check)"]))
    if abs(seen - float(match.group(1))) > 1e-6:
        raise MeasureError(f"the run reports {seen:g} C, its header sets {match.group(1)} C")
