"""Benches and measurements of the detector, divider, deserializer and monitor."""

import re

import numpy as np

from damtap import spice
from damtap.measure import MeasureError, crossings

PERIOD = 500e-12
SOURCE_EDGE = 15e-12
SOURCE_OHMS = 1000
STEP = 0.2e-12
MAX_STEP = 1e-12
WORD_BITS = 4
SUPPLY_RAMP = 30e-12
START = 2 * SUPPLY_RAMP


# waveform measurements

def _check_pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ in shape or hold under two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite samples")
    return t, v


def _check_vdd(vdd):
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"bad supply {vdd!r}")


def logic_levels(t, v, vdd, times):
    """Logic value of v at each of times; a level between 20 and 80 % of vdd is an error."""
    t, v = _check_pair(t, v)
    _check_vdd(vdd)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise MeasureError("no sampling times")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("sampling time outside the waveform")
    values = np.interp(times, t, v)
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(undecided):
        where = times[undecided][0]
        raise MeasureError(f"undecided level {values[undecided][0]:.3f} V at {where * 1e12:.1f} ps")
    return (values > vdd / 2).astype(int)


def clock_to_output(t, clock, output, vdd, edge="both", clock_edge="rise"):
    """Delay of each output crossing after the latest clock crossing, both at vdd/2."""
    t, clock = _check_pair(t, clock)
    _, output = _check_pair(t, output)
    _check_vdd(vdd)
    clocks = crossings(t, clock, vdd / 2, clock_edge)
    outputs = crossings(t, output, vdd / 2, edge)
    if clocks.size == 0 or outputs.size == 0:
        raise MeasureError("no clock or no output edge")
    index = np.searchsorted(clocks, outputs) - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no output edge after a clock edge")
    return outputs[keep] - clocks[index[keep]]


def transition_times(t, waves, vdd):
    """Mean 20 to 80 % rise time and mean 80 to 20 % fall time over one wave or a list of waves."""
    if isinstance(waves, np.ndarray) and waves.ndim == 1:
        waves = [waves]
    _check_vdd(vdd)
    low, high = 0.2 * vdd, 0.8 * vdd
    result = []
    for start_level, end_level, edge in ((low, high, "rise"), (high, low, "fall")):
        spans = []
        for v in waves:
            t, v = _check_pair(t, v)
            starts = crossings(t, v, start_level, edge)
            for end in crossings(t, v, end_level, edge):
                before = starts[starts < end]
                if before.size:
                    spans.append(end - before[-1])
        if not spans:
            raise MeasureError(f"no complete {edge} edge")
        result.append(float(np.mean(spans)))
    return tuple(result)


def high_widths(t, v, vdd):
    """Width of every complete high pulse at vdd/2."""
    t, v = _check_pair(t, v)
    _check_vdd(vdd)
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no complete high pulse")
    return np.array(widths)


def division_ratios(t, clock, output, vdd):
    """Clock rising edges within each output period, one entry per complete period."""
    t, clock = _check_pair(t, clock)
    _, output = _check_pair(t, output)
    _check_vdd(vdd)
    clocks = crossings(t, clock, vdd / 2, "rise")
    outputs = crossings(t, output, vdd / 2, "rise")
    if outputs.size < 2:
        raise MeasureError("fewer than two output edges")
    return np.array([np.count_nonzero((clocks >= a) & (clocks < b)) for a, b in zip(outputs[:-1], outputs[1:])])


def worst_slot_error(t, clock, slot, vdd):
    """Largest deviation of a slot width from one clock period, in periods, with its sign."""
    t, clock = _check_pair(t, clock)
    clocks = crossings(t, clock, vdd / 2, "rise")
    if clocks.size < 2:
        raise MeasureError("fewer than two clock edges")
    period = float(np.median(np.diff(clocks)))
    errors = high_widths(t, slot, vdd) / period - 1
    return float(errors[np.argmax(np.abs(errors))])


def expected_words(bits, shift_times, load_times):
    """Word (oldest bit first) held after each load: the last four bits shifted before it."""
    bits = np.asarray(bits, dtype=int)
    shift_times = np.asarray(shift_times, dtype=float)
    if bits.shape != shift_times.shape:
        raise MeasureError("one bit is needed for every shift edge")
    if np.any(np.diff(shift_times) <= 0):
        raise MeasureError("shift edges are not in order")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("bits must be 0 or 1")
    words = []
    for load in np.atleast_1d(load_times):
        count = np.count_nonzero(shift_times < load)
        if count < WORD_BITS:
            raise MeasureError(f"fewer than {WORD_BITS} shifts before the load at {load * 1e12:.1f} ps")
        words.append(tuple(int(b) for b in bits[count - WORD_BITS:count]))
    return words


def flip_point(decide, early, late, resolution):
    """Bisect decide(x) between early and late to the point where its answer changes."""
    if not resolution > 0 or not late > early:
        raise MeasureError("bisection needs early < late and a positive resolution")
    first, last = decide(early), decide(late)
    if first not in (0, 1) or last not in (0, 1):
        raise MeasureError(f"decisions must be 0 or 1, got {first!r} and {last!r}")
    if first == last:
        raise MeasureError(f"no flip between {early} and {late}: both read {first}")
    while late - early > resolution:
        middle = (early + late) / 2
        if decide(middle) == first:
            early = middle
        else:
            late = middle
    return (early + late) / 2, first


def worst_edge_error(reference, model):
    """Largest time difference between matched edges of two runs, with its sign (model - reference)."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.size == 0:
        raise MeasureError("no reference edges")
    if reference.size != model.size:
        raise MeasureError(f"edge counts differ: {reference.size} against {model.size}")
    difference = model - reference
    return float(difference[np.argmax(np.abs(difference))])


def input_capacitance(t, current, vdd, start, stop):
    """Charge drawn through a pin over one full swing, over vdd."""
    t, current = _check_pair(t, current)
    _check_vdd(vdd)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("integration window outside the waveform")
    keep = (t >= start) & (t <= stop)
    charge = np.trapezoid(current[keep], t[keep])
    return abs(charge) / vdd


def pin_capacitance(t, pin, current, vdd, after=200e-12, window=60e-12):
    """Input capacitance from the charge of the first rising pin edge after the start-up."""
    edges = crossings(t, pin, vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no rising pin edge after {after * 1e12:.0f} ps")
    return input_capacitance(t, current, vdd, edges[0] - window, edges[0] + window)


# stimulus

def edge_list(period, count, delay, skews=None):
    """Rising edge times of a clock, optionally moved edge by edge."""
    edges = delay + period * np.arange(count)
    if skews is not None:
        edges = edges + np.asarray(skews, dtype=float)
    return edges


def pwl(rises, falls, start_high, edge=SOURCE_EDGE):
    """PWL points in {vdd} units for a wave with the given rising and falling edges."""
    events = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 1 if start_high else 0
    points = [(0.0, level)]
    for time, value in events:
        if value == level:
            raise MeasureError("edges of a source do not alternate")
        points.append((time - edge / 2, level))
        points.append((time + edge / 2, value))
        level = value
    times = [p[0] for p in points]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("source edges overlap")
    return " ".join(f"{time:.4e} {'{vdd}' if value else '0'}" for time, value in points)


def driver(name, node, rises, falls, start_high=False):
    """Ideal PWL source, series resistance and an inverter driving node with the given edges.

    The inverter turns the source edges around, so the source carries the inverse
    wave and node sees real CMOS edges about one gate delay after the given times.
    """
    wave = pwl(falls, rises, not start_high)
    return [
        f"V{name} {name}_source 0 pwl({wave})",
        f"R{name} {name}_source {name}_drive {SOURCE_OHMS}",
        f"x{name} {name}_drive {node} vdd vss inv",
        f"C{name}_drive {name}_drive vss {{wire_cap}}",
    ]


def clock_driver(name, node, period, count, delay, start_high=False):
    """Square wave rising at delay + k period; with start_high it falls half a period before each rise."""
    rises = edge_list(period, count, delay)
    falls = rises - period / 2 if start_high else rises + period / 2
    return driver(name, node, rises, falls, start_high)


def deck(title, blocks, body, nets, probes, stop):
    # vss is the ground node itself: a 0 V source on it made ngspice stop with a
    # tiny time step at some source breakpoints
    body = [re.sub(r"\bvss\b", "0", line) for line in body]
    # The supply ramps up and the run starts from zero (uic): the operating point of
    # the flip-flop loops failed at ff, -40 C, and every block here has a known
    # state after its first few clock edges.
    lines = [f"* {title}", spice.includes(blocks), f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})"]
    lines += body
    lines += [f"C{net} {net} 0 {{wire_cap}}" for net in nets]
    lines += [
        ".options method=trap",
        f".tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def waves(folder):
    return spice.read_wrdata(folder / "waves.txt")


def clock_edges(t, clock, vdd):
    """Rising clock edges after the supply ramp; a clock that starts high crosses during the ramp."""
    edges = crossings(t, clock, vdd / 2, "rise")
    return edges[edges > START]


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.run(text, folder, "bench")
    return values, waves(folder)


# div4

DIV4_CYCLES = 14
DIV4_SETTLE_CYCLES = 4


def div4_deck(block="div4", period=PERIOD):
    body = clock_driver("clk", "clk", period, DIV4_CYCLES + 1, 100e-12)
    body += [
        "Vsense clk clk_pin 0",
        f"xdut clk_pin clk_logic slot vdd vss {block}",
        "xload_logic clk_logic clk_logic_load vdd vss inv",
        "xload_slot slot slot_load vdd vss inv",
    ]
    nets = ["clk", "clk_logic", "slot", "clk_logic_load", "slot_load"]
    probes = ["v(clk_pin)", "v(clk_logic)", "v(slot)", "i(Vsense)"]
    blocks = ["div4"] if block == "div4" else ["div4_standin"]
    return deck(f"{block} bench", blocks, body, nets, probes, 100e-12 + DIV4_CYCLES * period)


def div4_figures(data, vdd, period=PERIOD):
    t = data["time"]
    start = 100e-12 + DIV4_SETTLE_CYCLES * period
    keep = t >= start
    t, clk = t[keep], data["v(clk_pin)"][keep]
    logic, slot = data["v(clk_logic)"][keep], data["v(slot)"][keep]
    ratios = division_ratios(t, clk, logic, vdd)
    slot_ratios = division_ratios(t, clk, slot, vdd)
    slot_error = worst_slot_error(t, clk, slot, vdd)
    slot_pulses = crossings(t, slot, vdd / 2, "rise").size
    logic_pulses = crossings(t, logic, vdd / 2, "rise").size
    ok = (
        np.all(ratios == 4)
        and np.all(slot_ratios == 4)
        and abs(slot_error) < 0.05
        and slot_pulses == logic_pulses
    )
    logic_delay = clock_to_output(t, clk, logic, vdd)
    slot_delay = clock_to_output(t, clk, slot, vdd)
    cin = pin_capacitance(data["time"], data["v(clk_pin)"], data["i(Vsense)"], vdd)
    return {
        "ok": int(ok),
        "ratio": float(np.mean(ratios)),
        "slot_error": slot_error,
        "logic_delay": float(np.mean(logic_delay)),
        "slot_delay": float(np.mean(slot_delay)),
        "logic_edges": transition_times(t, logic, vdd),
        "slot_edges": transition_times(t, slot, vdd),
        "cin_clk": cin,
        "logic_times": crossings(t, logic, vdd / 2, "both"),
        "slot_times": crossings(t, slot, vdd / 2, "both"),
    }


# deser4

DESER4_CYCLES = 15
BITS_A = (1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1)
BITS_B = (0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1)


def data_edges(bits, shift_edges, period):
    """Rising and falling edges of a data wave holding bit k around shift edge k."""
    rises, falls = [], []
    level = bits[0]
    for bit, edge in zip(bits[1:], shift_edges[1:]):
        if bit != level:
            (rises if bit else falls).append(edge - period / 2)
            level = bit
    return rises, falls, bool(bits[0])


def deser4_deck(block="deser4", period=PERIOD, cycles=DESER4_CYCLES):
    if not WORD_BITS <= int(cycles) < len(BITS_A):
        raise MeasureError(f"the deser4 bench runs {WORD_BITS} to {len(BITS_A) - 1} cycles, not {cycles}")
    cycles = int(cycles)
    count = cycles + 1
    delay = 100e-12
    clock_edges = edge_list(period, count, delay)
    body = clock_driver("clk", "clk", period, count, delay)
    body += clock_driver("clkx", "clkx", period, count, delay + period / 2, start_high=True)
    body += driver("early_a", "early_a", *data_edges(BITS_A, clock_edges, period))
    body += driver("early_b", "early_b", *data_edges(BITS_B, clock_edges + period / 2, period))
    body += [
        "Vsense_early early_a early_a_pin 0",
        "Vsense_clk clk clk_a_pin 0",
        "Vsense_logic clk_logic clk_logic_a_pin 0",
        "xdivider clk clk_logic slot vdd vss div4",
        "xslot_load slot slot_load vdd vss inv",
        f"xa early_a_pin clk_a_pin clk_logic_a_pin a0 a1 a2 a3 vdd vss {block}",
        f"xb early_b clkx clk_logic b0 b1 b2 b3 vdd vss {block}",
    ]
    words = [f"{side}{index}" for side in "ab" for index in range(WORD_BITS)]
    body += [f"x{word}_load {word} {word}_load vdd vss inv" for word in words]
    nets = ["clk", "clkx", "early_a", "early_b", "clk_logic", "slot", "slot_load"]
    nets += words + [f"{word}_load" for word in words]
    probes = ["v(clk)", "v(clkx)", "v(clk_logic)", "v(early_a)", "v(early_b)"]
    probes += [f"v({word})" for word in words]
    probes += ["i(Vsense_early)", "i(Vsense_clk)", "i(Vsense_logic)"]
    if block == "deser4":
        probes += [f"v(xa.s{i})" for i in range(WORD_BITS)] + ["v(xa.load)"]
    blocks = ["div4", block]
    return deck(f"{block} bench", blocks, body, nets, probes, delay + cycles * period)


def load_margin(t, shift_waves, load, vdd, period):
    """Smallest time from a shift-register change to the next load edge within half a period."""
    loads = crossings(t, load, vdd / 2, "rise")
    changes = np.sort(np.concatenate([crossings(t, v, vdd / 2, "both") for v in shift_waves]))
    margins = []
    for edge in loads:
        before = changes[(changes < edge) & (changes > edge - period / 2)]
        if before.size:
            margins.append(edge - before[-1])
    if not margins:
        raise MeasureError("no shift-register change near a load edge")
    return float(min(margins))


def read_words(t, waves_by_bit, vdd, times):
    levels = [logic_levels(t, v, vdd, times) for v in waves_by_bit]
    return [tuple(int(level[i]) for level in levels) for i in range(len(times))]


def deser4_figures(data, vdd, period=PERIOD, least_words=4):
    """Words, word delays, pin loads and load margin of a deser4 run; ok needs least_words right words, both sides."""
    t = data["time"]
    logic = data["v(clk_logic)"]
    reads = crossings(t, logic, vdd / 2, "rise")
    loads = crossings(t, logic, vdd / 2, "fall")
    reads = reads[reads > loads[0]]
    loads = np.array([loads[loads < read][-1] for read in reads])
    ok = True
    counts = 0
    for side, clock in (("a", "v(clk)"), ("b", "v(clkx)")):
        shifts = clock_edges(t, data[clock], vdd)
        shifts = shifts[shifts < t[-1] - period / 4]
        bits = logic_levels(t, data[f"v(early_{side})"], vdd, shifts)
        usable = np.count_nonzero(shifts[:, None] < loads[None, :], axis=0) >= WORD_BITS
        expected = expected_words(bits, shifts, loads[usable])
        seen = read_words(t, [data[f"v({side}{i})"] for i in range(WORD_BITS)], vdd, reads[usable])
        ok = ok and expected == seen
        counts += len(seen)
    word_times = [crossings(t, data[f"v(a{i})"], vdd / 2, "both") for i in range(WORD_BITS)]
    toggling = [i for i in range(WORD_BITS) if word_times[i].size]
    if not toggling:
        raise MeasureError("no word bit changed")
    word_delays = {}
    for edge in ("rise", "fall"):
        bits = [i for i in toggling if crossings(t, data[f"v(a{i})"], vdd / 2, edge).size]
        if not bits:
            raise MeasureError(f"no word bit has a {edge} edge")
        word_delays[edge] = np.concatenate(
            [clock_to_output(t, logic, data[f"v(a{i})"], vdd, edge, clock_edge="fall") for i in bits]
        )
    edges = transition_times(t, [data[f"v(a{i})"] for i in toggling], vdd)
    figures = {
        "ok": int(ok and counts >= least_words),
        "words": counts,
        "word_delay": float(np.mean(np.concatenate(list(word_delays.values())))),
        "word_delay_rise": float(np.mean(word_delays["rise"])),
        "word_delay_fall": float(np.mean(word_delays["fall"])),
        "word_edges": edges,
        "word_times": word_times,
        "cin_early": pin_capacitance(t, data["v(early_a)"], data["i(Vsense_early)"], vdd),
        "cin_clk": pin_capacitance(t, data["v(clk)"], data["i(Vsense_clk)"], vdd),
        "cin_logic": pin_capacitance(t, data["v(clk_logic)"], data["i(Vsense_logic)"], vdd),
    }
    if "v(xa.s0)" in data:
        figures["shift_delay"] = float(np.mean(clock_to_output(t, data["v(clk)"], data["v(xa.s0)"], vdd)))
        figures["load_margin"] = load_margin(
            t, [data[f"v(xa.s{i})"] for i in range(WORD_BITS)], data["v(xa.load)"], vdd, period
        )
    return figures


# bbpd

BBPD_SKEWS = (-5e-12, -5e-12, -5e-12, 5e-12, 5e-12, 5e-12, 5e-12)
APERTURE_MAX_STEP = 0.2e-12


def bbpd_deck(skews, period=PERIOD, stop=None, max_step=MAX_STEP, delay=100e-12):
    """bbpd with n16 and p16 moved against their clocks edge by edge (data minus clock)."""
    count = len(skews)
    ref = edge_list(period, count, delay)
    refx = ref + period / 2
    body = clock_driver("ref", "ref_ra", period, count, delay)
    body += clock_driver("refx", "refx_rb", period, count, delay + period / 2, start_high=True)
    for name, clock in (("n16", ref), ("p16", refx)):
        moved = clock + np.asarray(skews, dtype=float)
        body += driver(name, name, moved, moved + period / 2)
    body += [
        "xdut ref_ra refx_rb n16 p16 early_a early_b vdd vss bbpd",
        "xload_a early_a early_a_load vdd vss inv",
        "xload_b early_b early_b_load vdd vss inv",
    ]
    nets = ["ref_ra", "refx_rb", "n16", "p16", "early_a", "early_b", "early_a_load", "early_b_load"]
    probes = ["v(ref_ra)", "v(refx_rb)", "v(n16)", "v(p16)", "v(early_a)", "v(early_b)"]
    stop = stop if stop is not None else delay + count * period
    text = deck("bbpd bench", ["bbpd"], body, nets, probes, stop)
    return text.replace(f"0 {MAX_STEP:.3e} uic\n", f"0 {max_step:.3e} uic\n")


def bbpd_decisions(data, vdd, period=PERIOD):
    """early_a and early_b half a period after each of their clock edges."""
    t = data["time"]
    result = {}
    for output, clock in (("early_a", "v(ref_ra)"), ("early_b", "v(refx_rb)")):
        edges = clock_edges(t, data[clock], vdd)
        edges = edges[edges + period / 2 < t[-1]]
        result[output] = logic_levels(t, data[f"v({output})"], vdd, edges + period / 2)
    return result


def pin_skew(data, vdd, clock, signal, after):
    """Rising data minus rising clock time at the pins, for the first clock edge after a given time."""
    t = data["time"]
    clocks = crossings(t, data[clock], vdd / 2, "rise")
    signals = crossings(t, data[signal], vdd / 2, "rise")
    clock_time = clocks[clocks > after]
    if clock_time.size == 0:
        raise MeasureError(f"no clock edge after {after * 1e12:.1f} ps")
    near = signals[np.argmin(np.abs(signals - clock_time[0]))]
    return float(near - clock_time[0])


def bbpd_offset(folder, vdd, prior=0, span=8e-12, resolution=0.05e-12, period=PERIOD):
    """Time from the clock to the rising data at the pins where early_a flips, found by bisection.

    A first clock edge with the data a quarter period late (prior 0) or early
    (prior 1) sets the output before the edge under test.
    """
    skews = {}
    delay = 200e-12
    settle = period / 4 if prior == 0 else -period / 4

    def decide(skew):
        run = folder / f"aperture_{len(skews):02d}"
        text = bbpd_deck([settle, skew], period, stop=delay + 1.45 * period,
                         max_step=APERTURE_MAX_STEP, delay=delay)
        _, data = run_deck(text, run)
        t = data["time"]
        edges = crossings(t, data["v(ref_ra)"], vdd / 2, "rise")
        if edges.size < 2:
            raise MeasureError(f"no test edge in {run}")
        before = np.interp(edges[0] + 0.4 * period, t, data["v(early_a)"])
        if int(before > vdd / 2) != prior:
            raise MeasureError(f"the first edge did not set early_a to {prior} in {run}")
        level = np.interp(edges[1] + 0.4 * period, t, data["v(early_a)"])
        skews[skew] = pin_skew(data, vdd, "v(ref_ra)", "v(n16)", edges[1] - period / 4)
        return int(level > vdd / 2)

    middle, before = flip_point(decide, -span, span, resolution)
    nearest = min(skews, key=lambda skew: abs(skew - middle))
    return skews[nearest] + (middle - nearest), before


# monitor

MONITOR_EDGES = 20
TAU = PERIOD / 32
MONITOR_ERRORS = {6: 25e-12, 9: 5e-12, 10: -5e-12, 13: -25e-12}
MONITOR_EXPECTED = (0, 1, 0, 1)
LOGIC_DELAY = 40e-12
# local, the sticky clock, must rise near ref; with refx_rs in ref's sense it rises half a period away
LOCAL_LAG_MAX = 30e-12


def monitor_deck(errors=None, period=PERIOD):
    errors = MONITOR_ERRORS if errors is None else errors
    delay = 100e-12
    ref = edge_list(period, MONITOR_EDGES, delay)
    moved = ref + np.array([errors.get(k, 0.0) for k in range(MONITOR_EDGES)])
    body = clock_driver("ref", "ref_rm", period, MONITOR_EDGES, delay)
    body += clock_driver("refx", "refx_rs", period, MONITOR_EDGES, delay + period / 2, start_high=True)
    body += driver("n15", "n15", moved - TAU, moved - TAU + period / 2)
    body += driver("d17n", "d17n", moved + TAU, moved + TAU + period / 2)
    body += clock_driver("logic", "clk_logic", 4 * period, MONITOR_EDGES // 4, delay + period / 2 + LOGIC_DELAY)
    body += [
        "xdut ref_rm ref_rm refx_rs n15 d17n clk_logic lol_hit vdd vss monitor",
        "xload lol_hit lol_hit_load vdd vss inv",
    ]
    nets = ["ref_rm", "refx_rs", "n15", "d17n", "clk_logic", "lol_hit", "lol_hit_load"]
    probes = ["v(ref_rm)", "v(n15)", "v(d17n)", "v(clk_logic)", "v(lol_hit)", "v(xdut.local)"]
    return deck("monitor bench", ["monitor"], body, nets, probes, delay + MONITOR_EDGES * period)


def local_lag(data, vdd, limit=LOCAL_LAG_MAX):
    """Median delay of the monitor's local clock after ref_rm, rising edges; a rise far from ref fails."""
    t = data["time"]
    clocks = clock_edges(t, data["v(ref_rm)"], vdd)
    locals_ = crossings(t, data["v(xdut.local)"], vdd / 2, "rise")
    locals_ = locals_[locals_ > clocks[0]] if clocks.size else locals_
    if clocks.size == 0 or locals_.size == 0:
        raise MeasureError("no ref_rm or no local edge")
    lags = np.array([local - clocks[clocks <= local][-1] for local in locals_])
    if np.any(lags < 0) or np.any(lags > limit):
        raise MeasureError(f"local rises {lags.max() * 1e12:.1f} ps after ref_rm, over {limit * 1e12:.0f} ps")
    return float(np.median(lags))


def monitor_hits(data, vdd, period=PERIOD):
    """lol_hit one reference period after each rising clk_logic edge but the first."""
    t = data["time"]
    collects = crossings(t, data["v(clk_logic)"], vdd / 2, "rise")[1:]
    collects = collects[collects + period < t[-1]]
    return tuple(int(x) for x in logic_levels(t, data["v(lol_hit)"], vdd, collects + period))


# stand-ins for the settling run

RAMP_SHARE = 0.6
BRIDGE_DELAY = 0.1e-12


def standin_params_spice(params):
    """.param lines that set the stand-ins to a fit."""
    if not params:
        raise MeasureError("no stand-in parameters")
    lines = []
    for name in sorted(params):
        value = params[name]
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"stand-in parameter {name} = {value!r} must be positive")
        lines.append(f".param {name}={value:.5e}")
    return "\n".join(lines) + "\n"


def _steady(data, period, cycles=DIV4_SETTLE_CYCLES):
    keep = data["time"] >= 100e-12 + cycles * period
    return {name: values[keep] for name, values in data.items()}


def _div4_delays(data, vdd, period):
    steady = _steady(data, period)
    t, clk = steady["time"], steady["v(clk_pin)"]
    return {
        (output, edge): clock_to_output(t, clk, steady[f"v({output})"], vdd, edge)
        for output in ("clk_logic", "slot")
        for edge in ("rise", "fall")
    }


def div4_standin_guess(measured):
    """Stand-in values from the transistor div4 figures: delays split around the ramps."""
    delays, edges = measured["delays"], measured["edges"]
    params = {"div4_cin": measured["cin_clk"], "div4_bridge_delay": BRIDGE_DELAY}
    flop = 0.5 * min(float(np.mean(d)) for d in delays.values())
    params["div4_flop_delay"] = flop
    for output, prefix in (("clk_logic", "div4_logic"), ("slot", "div4_slot")):
        rise, fall = edges[output]
        params[f"{prefix}_rise"] = rise / RAMP_SHARE
        params[f"{prefix}_fall"] = fall / RAMP_SHARE
        for edge, ramp in (("rise", rise), ("fall", fall)):
            gate = float(np.mean(delays[(output, edge)])) - flop - ramp / RAMP_SHARE / 2 - 2 * BRIDGE_DELAY
            params[f"{prefix}_{edge}_delay"] = max(gate, BRIDGE_DELAY)
    return params


def div4_measured(data, vdd, period=PERIOD):
    figures = div4_figures(data, vdd, period=period)
    steady = _steady(data, period)
    return {
        "delays": _div4_delays(data, vdd, period),
        "edges": {
            output: transition_times(steady["time"], steady[f"v({output})"], vdd)
            for output in ("clk_logic", "slot")
        },
        "cin_clk": figures["cin_clk"],
    }


def _div4_error(reference, model):
    worst = 0.0
    for key, delays in reference["delays"].items():
        count = min(delays.size, model["delays"][key].size)
        error = worst_edge_error(delays[-count:], model["delays"][key][-count:])
        worst = error if abs(error) > abs(worst) else worst
    return worst


def _run_div4_standin(params, folder, vdd, period):
    text = div4_deck("div4_standin", period)
    text = text.replace(".options", standin_params_spice(params) + ".options", 1)
    _, data = run_deck(text, folder)
    return div4_measured(data, vdd, period)


def _word_times(data, vdd, after, edge="both"):
    times = []
    for side in "ab":
        for index in range(WORD_BITS):
            crossing = crossings(data["time"], data[f"v({side}{index})"], vdd / 2, edge)
            times.append(crossing[crossing > after])
    return times


def _mean_shift(reference, model):
    """Mean of reference minus model over matched edges of every word bit."""
    differences = [ours - theirs for ours, theirs in zip(reference, model) if ours.size and ours.size == theirs.size]
    if not differences:
        raise MeasureError("no matched word edges")
    return float(np.mean(np.concatenate(differences)))


def first_full_load(data, vdd):
    """The first load with four shifts behind it on both clocks; the words it loads hold no start state."""
    t = data["time"]
    loads = crossings(t, data["v(clk_logic)"], vdd / 2, "fall")
    shifts = [clock_edges(t, data[clock], vdd) for clock in ("v(clk)", "v(clkx)")]
    for load in loads:
        if all(np.count_nonzero(times < load) >= WORD_BITS for times in shifts):
            return load
    raise MeasureError("no load with four shifts before it")


def deser4_measured(data, vdd, period=PERIOD, least_words=4):
    """Word edges after the first full load: the edges at that load still depend on the start state."""
    figures = deser4_figures(data, vdd, period=period, least_words=least_words)
    result = dict(figures)
    result["after"] = first_full_load(data, vdd) + period / 2
    result["times"] = _word_times(data, vdd, result["after"])
    result["rise_times"] = _word_times(data, vdd, result["after"], "rise")
    result["fall_times"] = _word_times(data, vdd, result["after"], "fall")
    if "v(xa.load)" in data:
        result["load_delay"] = float(
            np.mean(clock_to_output(data["time"], data["v(clk_logic)"], data["v(xa.load)"], vdd,
                                    edge="rise", clock_edge="fall"))
        )
    return result


def deser4_standin_guess(measured):
    rise, fall = measured["word_edges"]
    params = {
        "deser4_cin_early": measured["cin_early"],
        "deser4_cin_clk": measured["cin_clk"],
        "deser4_cin_logic": measured["cin_logic"],
        "deser4_shift_delay": measured["shift_delay"] - 2 * BRIDGE_DELAY,
        "deser4_load_delay": measured["load_delay"] - BRIDGE_DELAY,
        "deser4_word_rise": rise / RAMP_SHARE,
        "deser4_word_fall": fall / RAMP_SHARE,
        "deser4_bridge_delay": BRIDGE_DELAY,
    }
    # the word flip-flop's clock delay takes the common part, its output delays the rest
    common = min(measured["word_delay_rise"] - rise / RAMP_SHARE / 2, measured["word_delay_fall"] - fall / RAMP_SHARE / 2)
    params["deser4_word_delay"] = max(common - measured["load_delay"] - BRIDGE_DELAY, BRIDGE_DELAY)
    for edge, ramp in (("rise", rise), ("fall", fall)):
        rest = measured[f"word_delay_{edge}"] - ramp / RAMP_SHARE / 2 - measured["load_delay"]
        params[f"deser4_word_{edge}_delay"] = max(rest - params["deser4_word_delay"] - BRIDGE_DELAY, BRIDGE_DELAY)
    return params


def _deser4_error(reference, model):
    worst = None
    for ours, theirs in zip(reference["times"], model["times"]):
        if ours.size == 0 and theirs.size == 0:
            continue
        error = worst_edge_error(ours, theirs)
        worst = error if worst is None or abs(error) > abs(worst) else worst
    if worst is None:
        raise MeasureError("no word edge to compare after the first full load")
    return worst


def _run_deser4_standin(params, folder, vdd, after, period=PERIOD):
    text = deser4_deck("deser4_standin", period)
    text = text.replace(".options", standin_params_spice(params) + ".options", 1)
    _, data = run_deck(text, folder)
    figures = deser4_figures(data, vdd, period=period)
    if not figures["ok"]:
        raise MeasureError(f"deserializer stand-in words are wrong in {folder}")
    figures["times"] = _word_times(data, vdd, after)
    figures["rise_times"] = _word_times(data, vdd, after, "rise")
    figures["fall_times"] = _word_times(data, vdd, after, "fall")
    return figures


def fit_standins(folder, measured=None, period=PERIOD):
    """Fit div4_standin and deser4_standin to the transistor blocks at the signoff corner.

    Returns the parameter values and the worst edge error of each stand-in in ps.
    measured may hold the transistor results of div4_measured and deser4_measured
    (keys div4 and deser4) to save their runs, measured at the same period.
    """
    vdd = spice.corner_params()["vdd"]
    measured = dict(measured or {})
    if "div4" not in measured:
        _, data = run_deck(div4_deck(period=period), folder / "div4")
        measured["div4"] = div4_measured(data, vdd, period)
    if "deser4" not in measured:
        _, data = run_deck(deser4_deck(period=period), folder / "deser4")
        measured["deser4"] = deser4_measured(data, vdd, period)

    # div4: first guess, then one correction by the residual delay of each edge
    params = div4_standin_guess(measured["div4"])
    first = _run_div4_standin(params, folder / "div4_standin_guess", vdd, period)
    for output, prefix in (("clk_logic", "div4_logic"), ("slot", "div4_slot")):
        for edge in ("rise", "fall"):
            residual = np.mean(measured["div4"]["delays"][(output, edge)]) - np.mean(first["delays"][(output, edge)])
            name = f"{prefix}_{edge}_delay"
            params[name] = max(params[name] + float(residual), BRIDGE_DELAY)
    final = _run_div4_standin(params, folder / "div4_standin", vdd, period)
    div4_error = _div4_error(measured["div4"], final)

    # deser4: same, one correction on each word edge
    reference = measured["deser4"]
    deser = deser4_standin_guess(reference)
    first = _run_deser4_standin(deser, folder / "deser4_standin_guess", vdd, reference["after"], period)
    residual = {edge: _mean_shift(reference[f"{edge}_times"], first[f"{edge}_times"]) for edge in ("rise", "fall")}
    common = min(residual.values())
    deser["deser4_word_delay"] = max(deser["deser4_word_delay"] + common, BRIDGE_DELAY)
    for edge in ("rise", "fall"):
        deser[f"deser4_word_{edge}_delay"] += residual[edge] - common
    final = _run_deser4_standin(deser, folder / "deser4_standin", vdd, reference["after"], period)
    deser_error = _deser4_error(reference, final)

    params.update(deser)
    return {
        "params": params,
        "div4_standin_error_ps": div4_error * 1e12,
        "deser4_standin_error_ps": deser_error * 1e12,
    }
