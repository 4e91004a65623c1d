"""Delay line bench: element delay, tap delays and band coverage."""

import json
import os
import pathlib

import numpy as np

from damtap import measure, spice

TAPS = 16
BANDS = range(8)
WINDOW = (0.1, 0.9)
GRID_POINTS = 5

# stimulus
PERIOD = 500e-12
EDGE = 12e-12
DRIVER_COPIES = 3
POWER_UP = 100e-12
FIRST_EDGE = 170e-12
BAND_SETTLE = 40e-12
STEP = 5e-12
STAIR = 70e-12
HOLD_ELEMENTS = 5
FINAL_SETTLE = 30e-12
# aligned holds: begin this long before a launch and last until that edge has crossed this many elements
LAUNCH_LEAD = 5e-12
COVER_ELEMENTS = 6
# ngspice loses its time step at -40 C with a 2 or 3 ps limit, not with 1.5 ps
MAX_STEP = "3p"
COLD_STEP = "1.5p"
# At ss and -40 C a band switch lost its time step at 1.5 ps and ran at 0.75 ps
RETRY_STEPS = (COLD_STEP, "0.75p")

# Time from the line input to the last control tap at the low end of vtune,
# a little over the longest seen at each process: band 0 and the growth a
# band. A run that proves any of them short is repeated once with more time.
CROSSING = {"ff": (270e-12, 0.045), "tt": (325e-12, 0.045), "ss": (420e-12, 0.04)}
RETRY_FACTOR = 1.5

# inner grid points
SETTLE_ELEMENTS = 2
MIN_HOLD_SAMPLES = 2
MIN_SPAN_SHARE = 0.3


class LineError(ValueError):
    pass


class ScheduleError(LineError):
    """A run too short for its edges: an end edge met a vtune step or a band switch."""


# Stimulus

def next_launch(time, period=PERIOD):
    """First edge launch at or after time; ref and refx rise in turn every half period."""
    half = period / 2
    count = max(0, int(np.ceil((time - FIRST_EDGE) / half - 1e-9)))
    return FIRST_EDGE + count * half


def schedule(bands, crossings, grid=None, period=PERIOD, aligned=False):
    """Band slots of one run.

    In each slot the band bits are steady. vtune holds one end of the window
    while the first edge crosses the whole line, then steps through the
    inner grid points, holding each while later edges cross some elements,
    and reaches the other end shortly before the last edge is launched,
    holding there while that edge crosses. The staircase climbs in every other slot, so
    vtune never jumps between slots. Grid points are shares of vdd.

    The holds are spread evenly over the staircase, which finds crossings
    only while some edge is in the line. A line faster than half the period
    lies idle between edges, so a half period longer than a band's crossing
    time fails here. With aligned every hold starts just before an edge
    launch and lasts until that edge has crossed COVER_ELEMENTS elements at
    the band's crossing time, which finds crossings at any half period.
    """
    grid = np.linspace(WINDOW[0], WINDOW[1], GRID_POINTS) if grid is None else np.asarray(grid, dtype=float)
    bands = [int(band) for band in bands]
    if not bands or any(band not in BANDS for band in bands):
        raise LineError(f"bands must be codes 0 to 7, not {bands}")
    if len(crossings) != len(bands) or min(crossings) <= 0:
        raise LineError("need a positive crossing time for every band")
    if not period > 0:
        raise LineError(f"the period must be positive, not {period!r}")
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] < 0 or grid[-1] > 1:
        raise LineError("the vtune grid must rise through two or more shares of vdd within 0 to 1")
    slots = []
    start = 0.0
    for index, (band, crossing) in enumerate(zip(bands, crossings)):
        levels = [float(level) for level in (grid if index % 2 == 0 else grid[::-1])]
        first = next_launch(start + BAND_SETTLE if index else FIRST_EDGE, period)
        stair = first + crossing
        inner = levels[1:-1]
        hold = max(STAIR, HOLD_ELEMENTS * crossing / (TAPS + 1))
        if aligned:
            holds, steps, end = _aligned_holds(stair, inner, hold, crossing, period)
            last = next_launch(end + STEP + FINAL_SETTLE, period)
            final = last - FINAL_SETTLE - STEP
            if holds:
                holds[-1] = (holds[-1][0], final, holds[-1][2])
        else:
            if inner and period / 2 > crossing:
                raise ScheduleError(f"band {band}: the half period of {period / 2 * 1e12:.0f} ps is longer than "
                                    f"its {crossing * 1e12:.0f} ps crossing, so a hold can fall between edges")
            last = next_launch(stair + hold * len(inner) + STEP + FINAL_SETTLE, period)
            final = last - FINAL_SETTLE - STEP
            width = (final - stair) / max(len(inner), 1)
            holds = [(stair + number * width + STEP, stair + (number + 1) * width, level)
                     for number, level in enumerate(inner)]
            steps = [(stair + number * width, level) for number, level in enumerate(inner)]
        steps.append((final, levels[-1]))
        slots.append({
            "band": band,
            "start": start,
            "end": last + crossing,
            "first": first,
            "last": last,
            "stair": (stair, last),
            "steps": steps,
            "holds": holds,
            "from": levels[0],
            "to": levels[-1],
        })
        start = last + crossing
    return slots


def _aligned_holds(stair, levels, hold, crossing, period):
    """Holds that each begin just before an edge launch; returns holds, vtune steps and the end of the last hold."""
    holds, steps = [], []
    time = stair
    for level in levels:
        launch = next_launch(time + STEP + LAUNCH_LEAD, period)
        begin = launch - LAUNCH_LEAD
        end = max(begin + hold, launch + COVER_ELEMENTS * crossing / (TAPS + 1))
        steps.append((begin - STEP, level))
        holds.append((begin, end, level))
        time = end
    return holds, steps, time


def _pwl(points):
    return "pwl(" + " ".join(f"{time * 1e12:.4f}p {value}" for time, value in points) + ")"


def clock_points(stop, rising_first, period=PERIOD):
    """PWL points of a 50 % clock with its first 50 % crossing near FIRST_EDGE."""
    low, high = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
    points = [(0.0, "0"), (POWER_UP, low)]
    level = low
    crossing = FIRST_EDGE
    while crossing - EDGE / 2 < stop:
        other = high if level == low else low
        points.append((crossing - EDGE / 2, level))
        points.append((crossing + EDGE / 2, other))
        level = other
        crossing += period / 2
    return points


def vtune_points(slots):
    points = [(0.0, "0"), (POWER_UP, f"{{{slots[0]['from']}*vdd}}")]
    level = slots[0]["from"]
    for slot in slots:
        for time, target in slot["steps"]:
            points.append((time, f"{{{level}*vdd}}"))
            points.append((time + STEP, f"{{{target}*vdd}}"))
            level = target
    return points


def bit_points(slots, bit):
    """Band bit levels, switched with real edges at the slot boundaries."""
    def level(band):
        return "{vdd}" if (band >> bit) & 1 else "0"
    points = [(0.0, "0"), (POWER_UP, level(slots[0]["band"]))]
    for before, after in zip(slots, slots[1:]):
        points.append((after["start"], level(before["band"])))
        points.append((after["start"] + EDGE, level(after["band"])))
    return points


def deck(slots, max_step=MAX_STEP, vtune=None, bits=None, probes=None, stop=None, done="line_done", period=PERIOD):
    """One run over every band: the line driven through a source resistance, every output loaded.

    vtune and bits (PWL points) and probes replace those of the table run when given.
    """
    stop = slots[-1]["end"] if stop is None else stop
    vtune = vtune_points(slots) if vtune is None else vtune
    bits = [bit_points(slots, bit) for bit in range(3)] if bits is None else bits
    ph = " ".join(f"ph{j}" for j in range(2 * TAPS))
    cp = " ".join(f"cp{k}" for k in range(1, TAPS + 1))
    cn = " ".join(f"cn{k}" for k in range(1, TAPS + 1))
    lines = ["* Damtap line bench", spice.includes(["delay_line", "line"]), ""]
    lines.append("* every source starts at 0 V and the supply ramps up, so the run needs no operating point")
    lines.append(f"vdd vdd 0 {_pwl([(0.0, '0'), (POWER_UP, '{vdd}')])}")
    lines.append("")
    lines.append("* band bits and vtune are bench inputs")
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 {_pwl(bits[bit])}")
    lines.append(f"vtune vtune 0 {_pwl(vtune)}")
    lines.append("")
    lines.append("* reference pair with real edges through two inverter stages, the last three inverters wide")
    lines.append(f"vsrc src 0 {_pwl(clock_points(stop, True, period))}")
    lines.append(f"vsrcx srcx 0 {_pwl(clock_points(stop, False, period))}")
    for net, source in (("ref", "src"), ("refx", "srcx")):
        lines.append(f"xd_{net} {source} d_{net} vdd 0 inv")
        for copy in range(DRIVER_COPIES):
            lines.append(f"xd_{net}_{copy} d_{net} {net} vdd 0 inv")
    lines.append("")
    lines.append(f"xl ref refx vtune b0 b1 b2 {ph} {cp} {cn} cd17n vdd 0 line")
    lines.append("")
    lines.append("* next stages: a sampler clock input on every phase, an inverter on every control tap")
    for j in range(2 * TAPS):
        lines.append(f"xs{j} ph{j} vdd 0 sampler_load")
    controls = [f"cp{k}" for k in range(1, TAPS + 1)] + [f"cn{k}" for k in range(1, TAPS + 1)] + ["cd17n"]
    for net in controls:
        lines.append(f"xc_{net} {net} y_{net} vdd 0 inv")
    lines.append("")
    lines.append("* wire load of the bench nets")
    nets = ["ref", "refx", "d_ref", "d_refx", "vtune", "b0", "b1", "b2"] + [f"ph{j}" for j in range(2 * TAPS)]
    nets += controls + [f"y_{net}" for net in controls]
    for net in nets:
        lines.append(f"cw_{net} {net} 0 {{wire_cap}}")
    if probes is None:
        probes = ["v(ref)", "v(refx)", "v(vtune)"]
        probes += [f"v(xl.p{k})" for k in range(1, TAPS + 1)] + [f"v(xl.n{k})" for k in range(1, TAPS + 1)]
        probes += ["v(xl.d17p)", "v(xl.d17n)", "v(xl.cd17p)"]
        probes += [f"v({net})" for net in controls]
    lines += [
        "",
        ".options method=trap",
        f".tran 1p {stop * 1e12:.1f}p 0 {max_step} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {done.split('_')[0]}.txt " + " ".join(probes),
        f"echo {done} = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# vtune capacitance run
CAP_RAMP = 2e-9
CAP_SPAN = (-0.05, 1.05)
# The capacitance at a vtune comes from the half periods on either side of it, so the ramp must
# pass each end of the window by a half period and this much more. CAP_SPAN alone gives that for
# half periods up to 252 ps (2.0 GHz and above), and beyond that the span widens at the same rate.
CAP_GUARD = 20e-12
CAP_START = 600e-12
CAP_SETTLE = 250e-12
CAP_POINTS = 9
# the run goes on a little past the last ramp, so the record holds all of it
CAP_TAIL = 20e-12


def cap_span(period=PERIOD):
    """Ends of the capacitance ramp (shares of vdd) and its length, at the rate of CAP_SPAN over CAP_RAMP.

    The ramp reaches past each end of WINDOW by half a period and CAP_GUARD,
    and never less far than CAP_SPAN.
    """
    if not period > 0:
        raise LineError(f"the period must be positive, not {period}")
    rate = (CAP_SPAN[1] - CAP_SPAN[0]) / CAP_RAMP
    reach = rate * (period / 2 + CAP_GUARD)
    low = min(CAP_SPAN[0], WINDOW[0] - reach)
    high = max(CAP_SPAN[1], WINDOW[1] + reach)
    return (low, high), (high - low) / rate


def cap_schedule(bands, period=PERIOD):
    """Band slots of the capacitance run: after a band switch and a settling time, vtune ramps across the window.

    The ramp rises in every other slot, so vtune never jumps.
    """
    bands = [int(band) for band in bands]
    if not bands or any(band not in BANDS for band in bands):
        raise LineError(f"bands must be codes 0 to 7, not {bands}")
    span, length = cap_span(period)
    slots = []
    start = 0.0
    for index, band in enumerate(bands):
        low, high = span if index % 2 == 0 else span[::-1]
        ramp = (CAP_START if index == 0 else start + CAP_SETTLE)
        slots.append({"band": band, "start": start, "ramp": (ramp, ramp + length), "from": low, "to": high})
        start = ramp + length
    return slots


def cap_deck(slots, max_step=MAX_STEP, period=PERIOD):
    vtune = [(0.0, "0"), (POWER_UP, f"{{{slots[0]['from']}*vdd}}")]
    for slot in slots:
        vtune.append((slot["ramp"][0], f"{{{slot['from']}*vdd}}"))
        vtune.append((slot["ramp"][1], f"{{{slot['to']}*vdd}}"))
    bits = []
    for bit in range(3):
        def level(band):
            return "{vdd}" if (band >> bit) & 1 else "0"
        points = [(0.0, "0"), (POWER_UP, level(slots[0]["band"]))]
        for before, after in zip(slots, slots[1:]):
            points.append((after["start"], level(before["band"])))
            points.append((after["start"] + EDGE, level(after["band"])))
        bits.append(points)
    return deck(slots, max_step, vtune, bits, ["v(vtune)", "i(vtune)"], slots[-1]["ramp"][1] + CAP_TAIL, "cap_done",
                period)


def vtune_capacitance(t, vtune, current, start, end, window, points):
    """Capacitance that vtune sees, averaged over the line's cycle, at the given vtune points.

    vtune ramps between start and end while the line runs, and current is the
    current of the vtune source (ngspice sign, so charge into the line is its
    negative integral). The line's charge repeats every window (half a
    reference period), so the charge averaged over one window, differenced
    over the next window and divided by the same difference of vtune, is the
    cycle-averaged capacitance at the vtune between them.
    """
    t = np.asarray(t, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    current = np.asarray(current, dtype=float)
    points = np.asarray(points, dtype=float)
    if t.ndim != 1 or t.shape != vtune.shape or t.shape != current.shape or t.size < 3:
        raise LineError("time, vtune and current differ in shape")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(current))):
        raise LineError("vtune or current holds non-finite values")
    if window <= 0 or start < t[0] or end > t[-1] or end - start < 3 * window:
        raise LineError("the ramp must lie inside the record and last three windows or more")
    charge = -np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    count = 200
    step = window / count
    grid = np.arange(start, end + step / 2, step)
    q = np.interp(grid, t, charge)
    v = np.interp(grid, t, vtune)
    kernel = np.ones(count) / count
    q_mean = np.convolve(q, kernel, "valid")
    v_mean = np.convolve(v, kernel, "valid")
    dq = q_mean[count:] - q_mean[:-count]
    dv = v_mean[count:] - v_mean[:-count]
    if np.any(np.abs(dv) < 1e-6):
        raise LineError("vtune does not ramp")
    centre = v[count: count + dq.size]
    capacitance = dq / dv
    order = np.argsort(centre)
    centre, capacitance = centre[order], capacitance[order]
    if points.size == 0 or points.min() < centre[0] or points.max() > centre[-1]:
        raise LineError(f"vtune points outside the measured span {centre[0]:.3f} to {centre[-1]:.3f} V")
    values = np.interp(points, centre, capacitance)
    if np.any(values <= 0):
        raise LineError("the line gives charge back as vtune rises")
    return values


def measure_vtune_cap(folder, bands=range(8), points=None, period=PERIOD):
    """Cycle-averaged vtune capacitance of the line in every band, in fF, with the bench's wire taken off.

    The line runs at the reference period. Returns the vtune points (V) and a
    map from band to capacitances there.
    """
    corner = spice.corner_params()
    vdd = corner["vdd"]
    points = np.linspace(WINDOW[0], WINDOW[1], CAP_POINTS) * vdd if points is None else np.asarray(points)
    slots = cap_schedule(bands, period)
    max_step = COLD_STEP if corner["temp"] < 0 else MAX_STEP
    folder = pathlib.Path(folder)
    spice.run(cap_deck(slots, max_step, period), folder, "cap", ["cap_done"])
    waves = spice.read_wrdata(folder / "cap.txt")
    for name in ("time", "v(vtune)", "i(vtune)"):
        if name not in waves:
            raise LineError(f"missing waveform {name}")
    wire = spice.wire_cap()
    caps = {}
    for slot in slots:
        values = vtune_capacitance(waves["time"], waves["v(vtune)"], waves["i(vtune)"], *slot["ramp"],
                                   period / 2, points)
        caps[slot["band"]] = ((values - wire) * 1e15).tolist()
    return points.tolist(), caps


# Measurements

def launch_edge(t, wave, near, level, period=PERIOD):
    """The rising crossing of a line input closest to its scheduled time."""
    edges = measure.crossings(t, wave, level, "rise")
    if edges.size == 0:
        raise LineError("line input never rises")
    nearest = edges[np.argmin(np.abs(edges - near))]
    if abs(nearest - near) > period / 4:
        raise LineError(f"no line input edge near {near * 1e12:.1f} ps")
    return nearest


def family_of(launch, period=PERIOD):
    """Edges launched by ref run through the p taps, those launched by refx through the n taps."""
    index = int(round((launch - FIRST_EDGE) / (period / 2)))
    return "p" if index % 2 == 0 else "n"


def edge_sample(t, waves, launch, vdd, until, period=PERIOD):
    """Crossing times of one launched edge at every tap and control tap.

    Crossings after until are left out (nan), as are the rest of the chain.
    """
    level = vdd / 2
    if family_of(launch, period) == "p":
        source = "v(ref)"
        taps = [f"v(xl.p{k})" for k in range(1, TAPS + 1)] + ["v(xl.d17p)"]
        controls = [f"v(cp{k})" for k in range(1, TAPS + 1)] + ["v(xl.cd17p)"]
    else:
        source = "v(refx)"
        taps = [f"v(xl.n{k})" for k in range(1, TAPS + 1)] + ["v(xl.d17n)"]
        controls = [f"v(cn{k})" for k in range(1, TAPS + 1)] + ["v(cd17n)"]
    for name in [source] + taps + controls:
        if name not in waves:
            raise LineError(f"missing waveform {name}")
    start = launch_edge(t, waves[source], launch, level, period)
    tap_times = np.full(TAPS + 1, np.nan)
    control_times = np.full(TAPS + 1, np.nan)
    previous = start
    for index, (tap, control) in enumerate(zip(taps, controls)):
        edges = measure.crossings(t, waves[tap], level, "rise")
        later = edges[(edges > previous) & (edges <= until)]
        if later.size == 0:
            break
        tap_times[index] = previous = later[0]
        edges = measure.crossings(t, waves[control], level, "rise")
        later = edges[(edges > previous) & (edges <= until)]
        if later.size:
            control_times[index] = later[0]
    return {"start": start, "tap": tap_times, "control": control_times}


def end_delays(sample, name):
    """Tap and control tap delays of an edge that crossed the whole line, in ps."""
    tap, control = sample["tap"], sample["control"]
    if not (np.all(np.isfinite(tap)) and np.all(np.isfinite(control))):
        raise ScheduleError(f"the {name} edge did not reach every tap and control tap in its slot")
    return (tap - sample["start"]) * 1e12, (control - sample["start"]) * 1e12


def element_delays(sample):
    """Delays of elements 1 to 17 of one edge, in ps (nan where the edge was not followed)."""
    times = np.concatenate([[sample["start"]], sample["tap"]])
    return np.diff(times) * 1e12


def hold_shares(samples, holds, low_delays, high_delays):
    """Share of the full tuning reached at each inner grid point.

    Every element crossing that falls inside a vtune hold is scaled between
    that element's own delays at the two ends of the window, so the small
    differences between elements (the first ones see the input edge, odd and
    even ones pass opposite edges) drop out. The shares of one hold are
    averaged. An edge that is in the line at a vtune step keeps the shape it
    had for about two more elements, so those crossings are left out.
    Element 1, whose delay is set mostly by the source edge, tunes too
    little to scale and is left out by MIN_SPAN_SHARE.
    """
    low_delays = np.asarray(low_delays, dtype=float)
    high_delays = np.asarray(high_delays, dtype=float)
    if low_delays.shape != (TAPS + 1,) or high_delays.shape != (TAPS + 1,):
        raise LineError("need the delays of all seventeen elements at both ends")
    if not (np.all(np.isfinite(low_delays)) and np.all(np.isfinite(high_delays))):
        raise LineError("end delays hold non-finite values")
    span = high_delays - low_delays
    usable = np.abs(span) >= MIN_SPAN_SHARE * np.median(np.abs(span))
    shares = []
    for hold_start, hold_end, level in holds:
        found = []
        for sample in samples:
            times = np.concatenate([[sample["start"]], sample["tap"]])
            delays = np.diff(times) * 1e12
            after = np.nonzero(times >= hold_start)[0]
            if after.size == 0:
                continue
            settled = after[0] if after[0] == 0 else after[0] + SETTLE_ELEMENTS
            for index in range(settled, TAPS + 1):
                if usable[index] and np.isfinite(times[index + 1]) and times[index + 1] <= hold_end:
                    found.append((delays[index] - low_delays[index]) / span[index])
        if len(found) < MIN_HOLD_SAMPLES:
            raise ScheduleError(f"only {len(found)} element crossings in the hold at {level:.2f} of vdd")
        shares.append(float(np.mean(found)))
    return shares


def band_table(slot, samples, grid, vdd):
    """Per-vtune delays of one band.

    The first and last edges of the slot cross the whole line at the two ends
    of the window and give every tap delay there exactly. At each inner grid
    point every delay is taken at the share of its full tuning that the
    elements crossing during that hold show.
    """
    grid = np.asarray(grid, dtype=float)
    ends = [samples[0], samples[-1]]
    if slot["from"] > slot["to"]:
        ends.reverse()
    (taps_low, controls_low), (taps_high, controls_high) = (end_delays(edge, name) for edge, name in
                                                             zip(ends, ("low end", "high end")))
    inner = hold_shares(samples, slot["holds"], element_delays(ends[0]), element_delays(ends[1]))
    by_level = dict(zip((hold[2] for hold in slot["holds"]), inner))
    share = np.array([0.0] + [by_level[float(level)] for level in grid[1:-1]] + [1.0])
    taps = taps_low + np.outer(share, taps_high - taps_low)
    controls = controls_low + np.outer(share, controls_high - controls_low)
    tau = (taps[:, TAPS - 1] - taps[:, 0]) / (TAPS - 1)
    return {
        "tau_ps": tau.tolist(),
        "tau_gain_ps_per_v": np.gradient(tau, grid * vdd).tolist(),
        "d16_ps": taps[:, TAPS - 1].tolist(),
        "cp_ps": controls[:, :TAPS].tolist(),
        "cn_ps": controls[:, :TAPS].tolist(),
        "cd17n_ps": controls[:, TAPS].tolist(),
        "control_buffer_ps": (controls - taps).mean(axis=1).tolist(),
    }


def band_range_ghz(d16_ps):
    """Reference range of one band from d16 at the two ends of the vtune window."""
    try:
        d16 = np.asarray(d16_ps, dtype=float)
    except (TypeError, ValueError):
        raise LineError(f"garbled d16 {d16_ps!r}") from None
    if d16.ndim != 1 or d16.size < 2 or not np.all(np.isfinite(d16)) or np.any(d16 <= 0):
        raise LineError("need positive d16 at both ends of the window")
    frequencies = 1.0 / (2.0 * d16[[0, -1]] * 1e-12) / 1e9
    return float(frequencies.min()), float(frequencies.max())


def _checked_ranges(ranges):
    checked = []
    for entry in ranges:
        try:
            low, high = (float(value) for value in entry)
        except (TypeError, ValueError):
            raise LineError(f"garbled band range {entry!r}") from None
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= low:
            raise LineError(f"band range {entry!r} is not a positive interval")
        checked.append((low, high))
    if not checked:
        raise LineError("no band ranges")
    return checked


def covered_interval(ranges, target=2.0):
    """Ends of the contiguous union of band ranges that contains target."""
    pieces = sorted(_checked_ranges(ranges))
    merged = [list(pieces[0])]
    for low, high in pieces[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    raise LineError(f"no band covers {target} GHz")


def least_overlap_pct(ranges):
    """Least overlap of adjacent bands, as a share of the narrower band's range.

    Bands are taken in code order. A gap between two adjacent bands gives a
    negative share.
    """
    checked = _checked_ranges(ranges)
    if len(checked) < 2:
        raise LineError("need two bands for an overlap")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(checked, checked[1:]):
        overlap = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        shares.append(100.0 * overlap / narrower)
    return float(min(shares))


# Runs

def slot_samples(t, waves, slot, vdd, period=PERIOD):
    launches = []
    launch = slot["first"]
    while launch <= slot["last"] + 1e-15:
        launches.append(launch)
        launch += period / 2
    return [edge_sample(t, waves, launch, vdd, slot["end"], period) for launch in launches]


def run_line(folder, bands, grid_share, crossings, vdd, max_step=MAX_STEP, period=PERIOD, aligned=False):
    """One transient over the bands; returns the tables and the longest crossing of each band.

    A run that loses its time step is repeated with each smaller step of RETRY_STEPS.
    """
    slots = schedule(bands, crossings, grid_share, period, aligned)
    first = folder = pathlib.Path(folder)
    steps = [step for step in RETRY_STEPS if spice.spice_number(step) < spice.spice_number(max_step)]
    while True:
        try:
            spice.run(deck(slots, max_step, period=period), folder, "line", ["line_done"])
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or not steps:
                raise
            max_step = steps.pop(0)
            folder = first.parent / f"{first.name}_step_{max_step}"
    waves = spice.read_wrdata(folder / "line.txt")
    if "time" not in waves:
        raise LineError("missing waveform time")
    t = waves["time"]
    if t[-1] < slots[-1]["end"] - 10e-12:
        raise LineError(f"the run stopped at {t[-1] * 1e12:.0f} ps")

    tables, longest = {}, {}
    for slot in slots:
        samples = slot_samples(t, waves, slot, vdd, period)
        if samples[0]["control"][-1] > slot["stair"][0] or samples[-1]["start"] < slot["stair"][1]:
            raise ScheduleError(f"band {slot['band']}: an end edge overlaps the vtune steps")
        tables[slot["band"]] = band_table(slot, samples, grid_share, vdd)
        longest[slot["band"]] = max(np.nanmax(s["control"]) - s["start"] for s in (samples[0], samples[-1]))
    return tables, longest


def first_crossings(bands, process):
    base, growth = CROSSING.get(process, CROSSING["ss"])
    return [base * (1 + growth * int(band)) for band in bands]


def measure_table(folder, bands=range(8), vtunes=None, period=PERIOD):
    """Line table at the corner that signoff sets: per band and vtune, tau, d16 and tap delays.

    vtunes are in volts, by default five points across the usable window. Tap
    delays are from the rising line input (ref for p and cp taps, refx for n
    and cn taps and cd17n), in ps. The line runs at the reference period.
    A run whose schedule proves too short is repeated once with longer
    crossings and holds aligned to the edges.
    """
    corner = spice.corner_params()
    vdd = corner["vdd"]
    if vtunes is None:
        share = np.linspace(WINDOW[0], WINDOW[1], GRID_POINTS)
    else:
        share = np.asarray(list(vtunes), dtype=float) / vdd
        if share.size < 2 or np.any(share < 0) or np.any(share > 1) or np.any(np.diff(share) <= 0):
            raise LineError("vtunes must rise through two or more values between 0 and vdd")
    bands = [int(band) for band in bands]
    crossings = first_crossings(bands, os.environ.get("SIGNOFF_PROCESS", ""))
    max_step = COLD_STEP if corner["temp"] < 0 else MAX_STEP
    folder = pathlib.Path(folder)
    try:
        tables, _ = run_line(folder / "run1", bands, share, crossings, vdd, max_step, period)
    except ScheduleError:
        crossings = [RETRY_FACTOR * crossing for crossing in crossings]
        tables, _ = run_line(folder / "run2", bands, share, crossings, vdd, max_step, period, aligned=True)
    return {
        "corner": corner["corner"],
        "vdd": vdd,
        "temp": corner["temp"],
        "vtune_v": (share * vdd).tolist(),
        "window": [float(share[0]), float(share[-1])],
        "bands": {band: tables[band] for band in bands},
    }


def save_table(table, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")


# Tuning curves of every band, for the datasheet
TUNING_COLUMNS = ("corner", "vdd_v", "temp_c", "wire_cap_ff", "band", "vtune_v", "vtune_share", "tau_ps", "d16_ps",
                  "fref_ghz")


def tuning_rows(table, wire_ff):
    """One row a band and vtune point: element delay, d16 and the reference at which 16 elements lock."""
    rows = []
    vdd = float(table["vdd"])
    for band in sorted(table["bands"]):
        figures = table["bands"][band]
        for vtune, tau, d16 in zip(table["vtune_v"], figures["tau_ps"], figures["d16_ps"]):
            rows.append({
                "corner": table["corner"],
                "vdd_v": f"{vdd:.4g}",
                "temp_c": f"{float(table['temp']):g}",
                "wire_cap_ff": f"{wire_ff:.4g}",
                "band": str(int(band)),
                "vtune_v": f"{vtune:.5f}",
                "vtune_share": f"{vtune / vdd:.4f}",
                "tau_ps": f"{tau:.4f}",
                "d16_ps": f"{d16:.4f}",
                "fref_ghz": f"{1e3 / (2 * d16):.5f}",
            })
    return rows


def save_tuning(table, path, wire_ff=None):
    path = pathlib.Path(path)
    wire_ff = spice.wire_cap() * 1e15 if wire_ff is None else wire_ff
    lines = [",".join(TUNING_COLUMNS)]
    lines += [",".join(row[name] for name in TUNING_COLUMNS) for row in tuning_rows(table, wire_ff)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def load_tuning(path):
    """Rows of a tuning table, numbers as floats and the band as an int; a garbled or short table fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LineError(f"missing tuning table {path}")
    text = path.read_text().splitlines()
    if not text or tuple(text[0].strip().split(",")) != TUNING_COLUMNS:
        raise LineError(f"tuning table {path}: the header is not {','.join(TUNING_COLUMNS)}")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != len(TUNING_COLUMNS):
            raise LineError(f"tuning table {path}, line {number}: {len(fields)} fields, not {len(TUNING_COLUMNS)}")
        row = dict(zip(TUNING_COLUMNS, fields))
        try:
            for name in TUNING_COLUMNS[1:]:
                row[name] = float(row[name])
        except ValueError:
            raise LineError(f"tuning table {path}, line {number}: garbled number in {line.strip()!r}") from None
        if not all(np.isfinite(row[name]) for name in TUNING_COLUMNS[1:]) or row["d16_ps"] <= 0:
            raise LineError(f"tuning table {path}, line {number}: a value is not finite or d16 is not positive")
        if row["band"] not in BANDS or row["band"] != int(row["band"]):
            raise LineError(f"tuning table {path}, line {number}: band {row['band']:g} is not a code 0 to 7")
        row["band"] = int(row["band"])
        rows.append(row)
    if not rows:
        raise LineError(f"tuning table {path} holds no rows")
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise LineError(f"tuning table {path} mixes corners {sorted(corners)}")
    bands = {row["band"] for row in rows}
    if bands != set(BANDS):
        raise LineError(f"tuning table {path} lacks bands {sorted(set(BANDS) - bands)}")
    for band in BANDS:
        points = [row["vtune_v"] for row in rows if row["band"] == band]
        if len(points) < 2 or np.any(np.diff(points) <= 0):
            raise LineError(f"tuning table {path}: band {band} needs two or more rising vtune points")
    return rows


def load_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LineError(f"missing line table {path}")
    try:
        table = json.loads(path.read_text())
        table["bands"] = {int(band): figures for band, figures in table["bands"].items()}
        width = len(table["vtune_v"])
        for band, figures in table["bands"].items():
            for name in ("tau_ps", "d16_ps", "cd17n_ps", "control_buffer_ps", "cp_ps", "cn_ps"):
                if len(figures[name]) != width:
                    raise LineError(f"line table {path}: band {band} {name} does not match the vtune grid")
    except (ValueError, KeyError, TypeError, AttributeError) as bad:
        raise LineError(f"garbled line table {path}: {bad}") from None
    return table
