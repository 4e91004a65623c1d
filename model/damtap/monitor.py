"""Trip points of the loss-of-lock monitor: the bench deck and its measurements."""

import os
import pathlib
import re

import numpy as np

from damtap import digital, loop, mismatch, spice
from damtap.measure import MeasureError, crossings

TAPS = 16
DELAY = 20e-12
EDGE = 12e-12
SOURCE_OHMS = 100
POWER_UP = 100e-12
STEP_TIME = 20e-12
# The first collection after power-up holds the misses of the first edges, so windows open after it.
FIRST_VALID = 1.5
SETTLE_CYCLES = 1.5
STEP = 0.25e-12
MAX_STEP = 2e-12
LOGIC_DIVIDE = 4

# pulse_gen reads these control taps; each gets the standard gate that pulse_gen puts on it
PULSE_TAPS = ("cp5", "cp9", "cp10", "cp14", "cn5", "cn9", "cn10", "cn14")
# bbpd and the monitor read these through their own flip-flops
SAMPLED_TAPS = ("cn15", "cn16", "cp16", "cd17n")

RAW_N16 = "xline.n16"


# deck

def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


BLOCKS = ("refbuf", "delay_line", "line", "bbpd", "monitor", "div4", "deser4")


def with_mismatch(includes, circuit, seed):
    """The corner's includes and the circuit, with every transistor instance given its own DELVTRAND.

    The cells and blocks are read into the netlist, since the mismatch pass
    needs every subcircuit that the circuit reaches. The model header and
    wire_cap stay as spice.includes() wrote them. seed is a seed or a Draw.
    """
    cells = os.environ.get("SIGNOFF_NETLIST", "")
    kept, bodies = [], []
    for line in includes.splitlines():
        match = re.match(r'^\.include\s+"([^"]+)"\s*$', line)
        if match and (match.group(1) == cells or match.group(1).startswith(str(spice.ROOT / "spice"))):
            bodies.append(spice.read_in(match.group(1)))
        else:
            kept.append(line)
    if len(bodies) != len(BLOCKS) + 1:
        raise spice.SpiceError(f"read {len(bodies)} netlists for the mismatch pass, expected {len(BLOCKS) + 1}")
    if isinstance(seed, Draw):
        text, values = mismatch.apply("\n".join(bodies + [circuit]), seed.seed)
        text, values = seed.applied(text, values)
    else:
        text, values = mismatch.apply("\n".join(bodies + [circuit]), seed)
    return "\n".join(kept) + "\n" + text, values


# fixed draws

DEVICE_VALUE = re.compile(rf"\b{mismatch.PARAMETER}=(\S+)$", re.IGNORECASE)


class Draw:
    """A mismatch draw kept as values by instance path, read from a file.

    The file holds a seed line and then one instance path and value (V) a
    line. Devices of the deck that the file does not name keep the seed's own
    draw by instance path, and the counts of both kinds are kept.
    """

    def __init__(self, name, seed, values):
        self.name = name
        self.seed = int(seed)
        self.values = dict(values)
        self.replaced = None
        self.unmatched = None

    def __str__(self):
        return self.name

    @property
    def slug(self):
        return re.sub(r"\W+", "_", self.name).strip("_").lower()

    def applied(self, text, values):
        """Netlist text of mismatch.apply with each named device's value replaced by the draw's."""
        out, path, pending, replaced = [], None, None, {}
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith("* ") and " " not in line[2:].strip():
                pending = line[2:].strip().lower()
            elif lowered.startswith(".subckt"):
                path, pending = pending, None
            elif lowered.startswith(".ends"):
                path = None
            elif line[:1].lower() == "n" and DEVICE_VALUE.search(line):
                where = ".".join(([path] if path else []) + [line.split()[0].lower()])
                if where in self.values:
                    line = DEVICE_VALUE.sub(f"{mismatch.PARAMETER}={self.values[where]:.6e}", line)
                    replaced[where] = self.values[where]
            out.append(line)
        known = {where for where, _ in values}
        if set(replaced) != known & set(self.values):
            raise MeasureError(f"draw {self.name}: {len(known & set(self.values))} devices named, "
                               f"{len(replaced)} found in the netlist")
        self.replaced = len(replaced)
        self.unmatched = len(set(self.values) - known)
        return "\n".join(out) + "\n", [(where, replaced.get(where, value)) for where, value in values]


def read_draw(path, name=None):
    """A Draw from its file: a line 'seed N' and then 'instance_path value' lines; # starts a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing mismatch draw {path}")
    seed, values = None, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two fields, not {raw!r}")
        if fields[0] == "seed":
            if seed is not None or values:
                raise MeasureError(f"{path}:{number}: the seed line must come once and first")
            try:
                seed = int(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: garbled seed {fields[1]!r}") from None
            continue
        if seed is None:
            raise MeasureError(f"{path}:{number}: values before the seed line")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled value {fields[1]!r}") from None
        if not np.isfinite(value) or abs(value) > 10 * mismatch.SIGMA_V:
            raise MeasureError(f"{path}:{number}: value {value!r} V lies beyond ten sigma")
        where = fields[0].lower()
        if where in values:
            raise MeasureError(f"{path}:{number}: {where} appears twice")
        values[where] = value
    if seed is None or not values:
        raise MeasureError(f"mismatch draw {path} holds no seed or no values")
    return Draw(name or path.stem, seed, values)


def circuit(period, band, vtune_points):
    """refbuf from a source behind 100 ohm, the whole line with its loads, bbpd, div4, deser4 and the monitor.

    vtune_points is a list of (time, volts) for the bench's vtune source.
    """
    control = [f"cp{k}" for k in range(1, TAPS + 1)] + [f"cn{k}" for k in range(1, TAPS + 1)] + ["cd17n"]
    phases = [f"ph{j}" for j in range(2 * TAPS)]
    lines = [
        "* supply ramp from 0 V, so the run needs no operating point",
        f"vdd vdd 0 {_pwl([(0.0, 0), (POWER_UP, '{vdd}')])}",
        f"vtune vtune 0 {_pwl([(0.0, 0)] + [(max(time, POWER_UP), f'{volts:.6f}') for time, volts in vtune_points])}",
    ]
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 {_pwl([(0.0, 0), (POWER_UP, '{vdd}' if band >> bit & 1 else 0)])}")
    nets = ["vtune", "b0", "b1", "b2"]

    # reference behind 100 ohm, as in the cycles run
    lines += [
        "",
        f"vsource source 0 pulse(0 {{vdd}} {POWER_UP + DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} "
        f"{period:.4e})",
        f"rsource source refin {SOURCE_OHMS}",
        "xrefbuf refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune b0 b1 b2 vdd 0 refbuf",
    ]
    nets += ["refin", "ref", "refx", "ref_ra", "refx_rb", "ref_re", "ref_rl", "refx_rs", "refl", "refxl"]

    # line, phase loads and control-tap users
    lines.append(f"xline ref refx vtune b0 b1 b2 {' '.join(phases)} {' '.join(control)} vdd 0 line")
    for phase in phases:
        lines.append(f"xsampler_{phase} {phase} vdd 0 sampler_load")
    for tap in control:
        if tap not in SAMPLED_TAPS:
            lines.append(f"xuser_{tap} {tap} user_{tap} vdd 0 inv")
            nets.append(f"user_{tap}")
    nets += phases + control

    # detector, monitor and the logic clock as in the top deck
    lines += [
        "xbbpd ref_ra refx_rb cn16 cp16 early_a early_b vdd 0 bbpd",
        "xmonitor ref_re ref_rl refx_rs cn15 cd17n clk_logic lol_hit vdd 0 monitor",
        "xdiv4 refxl clk_logic slot vdd 0 div4",
        "xdeser_a early_a refxl clk_logic pd_a0 pd_a1 pd_a2 pd_a3 vdd 0 deser4",
        "xdeser_b early_b refl clk_logic pd_b0 pd_b1 pd_b2 pd_b3 vdd 0 deser4",
    ]
    nets += ["early_a", "early_b", "clk_logic", "lol_hit", "slot"]
    nets += [f"pd_{side}{bit}" for side in "ab" for bit in range(4)]
    # the first gate of each user in pulse_gen and dll_ctrl
    for net in ("early_a", "early_b", "slot", "lol_hit"):
        lines.append(f"xuser_{net} {net} user_{net} vdd 0 inv")
        nets.append(f"user_{net}")

    lines += [f"cwire_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines)


def deck(period, stop, band, vtune_points, max_step, reltol=1e-4, seed=None):
    """The bench circuit in a transient deck. With a seed or a Draw every transistor instance carries its own offset."""
    includes = spice.includes(BLOCKS)
    if seed is None:
        body = includes + "\n" + circuit(period, band, vtune_points)
    else:
        body, _ = with_mismatch(includes, circuit(period, band, vtune_points), seed)
    probes = ["v(ref)", f"v({RAW_N16})", "v(clk_logic)", "v(lol_hit)", "v(vtune)"]
    lines = [
        "* Damtap monitor bench",
        body,
        f".options method=trap reltol={reltol:g} abstol=1e-12 vntol=1e-6",
        f".tran {STEP:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "wrdata waves.txt " + " ".join(probes),
        "echo monitor_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# expected trips

def expected_trip_ps(period, sign):
    """Trip of an ideal window: n15 reaches ref at e = +T/30, d17n at e = -T/34."""
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period!r}")
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign!r}")
    return period * 1e12 / 30 if sign > 0 else -period * 1e12 / 34


def vtune_for_error(vtune, error_ps, target_ps):
    """vtune at which a measured error curve reaches target_ps, by linear interpolation.

    The error must fall as vtune rises, as it does in every band.
    """
    vtune = np.asarray(vtune, dtype=float)
    error = np.asarray(error_ps, dtype=float)
    if vtune.ndim != 1 or vtune.shape != error.shape or vtune.size < 2:
        raise MeasureError("vtune and error curves differ in shape or hold under two points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(error))):
        raise MeasureError("error curve holds non-finite values")
    order = np.argsort(vtune)
    vtune, error = vtune[order], error[order]
    if np.any(np.diff(error) >= 0):
        raise MeasureError("the error does not fall as vtune rises")
    if not error[-1] <= target_ps <= error[0]:
        raise MeasureError(f"{target_ps:+.2f} ps lies outside the curve's {error[-1]:+.2f} to {error[0]:+.2f} ps")
    return float(np.interp(target_ps, error[::-1], vtune[::-1]))


def vtune_reaching(vtune, error_ps, target_ps, low, high):
    """vtune at which the error curve reaches target_ps, carried on along its end segment past either end.

    A seed's line can sit several ps off the nominal map, so a ramp end may
    lie past the map's last point. The vtune must stay within low and high.
    """
    vtune = np.asarray(vtune, dtype=float)
    error = np.asarray(error_ps, dtype=float)
    if not low < high:
        raise MeasureError(f"vtune limits {low} to {high} are not an interval")
    try:
        found = vtune_for_error(vtune, error, target_ps)
    except MeasureError:
        order = np.argsort(vtune)
        vtune, error = vtune[order], error[order]
        if vtune.size < 2 or np.any(np.diff(error) >= 0) or not np.all(np.isfinite(error)):
            raise
        ends = (0, 1) if target_ps > error[0] else (-2, -1)
        slope = (error[ends[1]] - error[ends[0]]) / (vtune[ends[1]] - vtune[ends[0]])
        anchor = ends[0] if target_ps > error[0] else ends[1]
        found = float(vtune[anchor] + (target_ps - error[anchor]) / slope)
    if not low <= found <= high:
        raise MeasureError(f"{target_ps:+.2f} ps needs a vtune of {found:.3f} V, outside {low:.3f} to {high:.3f} V")
    return found


def corrected_map(vtune, error_ps, points, offsets_ps):
    """An error curve moved by offsets measured at some of its vtunes, interpolated between them.

    The line table drives element 1 from inverters, so its errors differ from
    the bench's by a few ps; held points of the bench deck give the offset.
    Beyond the outer points the nearest offset holds.
    """
    vtune = np.asarray(vtune, dtype=float)
    error = np.asarray(error_ps, dtype=float)
    points = np.asarray(points, dtype=float)
    offsets = np.asarray(offsets_ps, dtype=float)
    if vtune.shape != error.shape or vtune.ndim != 1 or points.shape != offsets.shape or points.size == 0:
        raise MeasureError("curve or offsets differ in shape or are empty")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(offsets))):
        raise MeasureError("offsets hold non-finite values")
    order = np.argsort(points)
    if np.any(np.diff(points[order]) <= 0):
        raise MeasureError("offset points repeat")
    moved = error + np.interp(vtune, points[order], offsets[order])
    if np.any(np.diff(moved[np.argsort(vtune)]) >= 0):
        raise MeasureError("the corrected error no longer falls as vtune rises")
    return moved


# vtune schedule

def schedule(period, segments):
    """PWL points of vtune, the time window of each segment and the end of the last.

    segments is a list of (name, vtune_from, vtune_to, cycles): vtune steps to
    vtune_from at the start of the segment, in STEP_TIME, and moves linearly
    to vtune_to over its cycles. The first segment starts with the first
    reference edge. Each window opens SETTLE_CYCLES after its segment starts,
    the first FIRST_VALID after the first edge, so that the line and the
    sticky bit have left the step or the power-up behind.
    """
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period!r}")
    if not segments:
        raise MeasureError("no segments")
    points = []
    windows = {}
    time = POWER_UP + DELAY
    for index, (name, start, end, cycles) in enumerate(segments):
        if not cycles > 0:
            raise MeasureError(f"segment {name} has no length")
        if name in windows:
            raise MeasureError(f"segment {name} appears twice")
        points.append((time + STEP_TIME, start) if index else (0.0, start))
        stop = time + cycles * period
        points.append((stop, end))
        windows[name] = (time + (SETTLE_CYCLES if index else FIRST_VALID) * period, stop)
        time = stop
    return points, windows, time


# reading a run

def edge_errors(t, ref, n16, vdd):
    """Each ref edge's phase error e = t(n16) - t(ref), in ps, with the edge time in s."""
    times, errors = loop.phase_errors(t, ref, n16, vdd)
    return times, errors * 1e12


def traversal_vtune(t, vtune, edge_times, errors_ps, period):
    """vtune halfway through each edge's passage of the line, launched 16 tau = T/2 + e before its n16 rise."""
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors_ps, dtype=float) * 1e-12
    passage = period / 2 + errors
    arrivals = edge_times + errors
    return np.interp(arrivals - passage / 2, t, vtune)


def collections(t, clk_logic, lol_hit, vdd, period, after=0.0):
    """Rising clk_logic edges after a time and the lol_hit value each one collected, read one period later.

    The divider can give a short first cycle while the supply comes up, so
    edges before after are left out.
    """
    edges = crossings(t, clk_logic, vdd / 2, "rise")
    edges = edges[(edges > after) & (edges + period <= t[-1])]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} clk_logic edges with a collected value")
    steps = np.diff(edges)
    if np.any(np.abs(steps - LOGIC_DIVIDE * period) > period / 4):
        raise MeasureError("clk_logic does not rise every four reference periods")
    hits = digital.logic_levels(t, lol_hit, vdd, edges + period)
    return edges, hits


def _checked_record(edge_times, errors_ps, collect_times, hits):
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors_ps, dtype=float)
    collect_times = np.asarray(collect_times, dtype=float)
    hits = np.asarray(hits)
    if edge_times.ndim != 1 or edge_times.shape != errors.shape or edge_times.size == 0:
        raise MeasureError("edge times and errors differ in shape or are empty")
    if collect_times.ndim != 1 or collect_times.shape != hits.shape or collect_times.size == 0:
        raise MeasureError("collection times and lol_hit values differ in shape or are empty")
    if not (np.all(np.isfinite(edge_times)) and np.all(np.isfinite(errors)) and np.all(np.isfinite(collect_times))):
        raise MeasureError("record holds non-finite values")
    if np.any(np.diff(edge_times) <= 0) or np.any(np.diff(collect_times) <= 0):
        raise MeasureError("edge or collection times do not rise")
    if not np.all(np.isin(hits, (0, 1))):
        raise MeasureError("lol_hit values must be 0 or 1")
    return edge_times, errors, collect_times, hits.astype(int)


def _windows(edge_times, collect_times, start, stop):
    """Collections whose whole window (the reference edges since the collection before) lies in start to stop."""
    chosen = []
    for index in range(1, collect_times.size):
        before, at = collect_times[index - 1], collect_times[index]
        if before >= start and at <= stop:
            inside = np.nonzero((edge_times > before) & (edge_times < at))[0]
            if inside.size != LOGIC_DIVIDE:
                raise MeasureError(f"{inside.size} reference edges in the collection at {at * 1e9:.3f} ns, "
                                   f"not {LOGIC_DIVIDE}")
            chosen.append((index, inside))
    return chosen


class NotBracketed(MeasureError):
    """The ramp did not pass the trip: side is 'early' (tripped at once) or 'late' (never tripped)."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def trip(edge_times, errors_ps, collect_times, hits, start, stop, sign):
    """Trip magnitude of one outward ramp, bracketed by the edges around the first collection that read 1.

    The first miss lies among the reference edges of that collection, after
    the last edge of the collection before it, which read 0. So the trip lies
    above that edge's error magnitude (low) and at most at the largest of the
    tripping collection's (high). Collections that end between start and
    stop are read. The first of them may reach back before start, since a 0
    there also clears the settling edges, but it must read 0, and the edge
    below the bracket must lie after start.
    """
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign!r}")
    edge_times, errors, collect_times, hits = _checked_record(edge_times, errors_ps, collect_times, hits)
    read = [index for index in range(1, collect_times.size) if start < collect_times[index] <= stop]
    if len(read) < 2:
        raise MeasureError(f"only {len(read)} collections inside the ramp")
    ramp = np.nonzero((edge_times > start) & (edge_times < collect_times[read[-1]]))[0]
    if ramp.size < 2 or not sign * (errors[ramp[-1]] - errors[ramp[0]]) > 0:
        raise MeasureError("the error does not move outward over the ramp")
    for index in read[1:]:
        count = np.count_nonzero((edge_times > collect_times[index - 1]) & (edge_times < collect_times[index]))
        if count != LOGIC_DIVIDE:
            raise MeasureError(f"{count} reference edges in the collection at {collect_times[index] * 1e9:.3f} ns, "
                               f"not {LOGIC_DIVIDE}")
    values = [hits[index] for index in read]
    if values[0] == 1:
        raise NotBracketed("lol_hit reads 1 from the first collection of the ramp", "early")
    if 1 not in values:
        raise NotBracketed(f"no trip up to {errors[ramp[-1]]:+.2f} ps", "late")
    first = values.index(1)
    if 0 in values[first:]:
        raise MeasureError("lol_hit fell back to 0 after the trip while the error kept growing")
    index = read[first]
    inside = np.nonzero((edge_times > collect_times[index - 1]) & (edge_times < collect_times[index]))[0]
    previous = inside[0] - 1
    if previous < 0 or edge_times[previous] <= start:
        raise NotBracketed("the edge below the trip lies before the ramp settled", "early")
    low = sign * errors[previous]
    high = float(np.max(sign * errors[inside]))
    if not low > 0:
        raise MeasureError(f"the error before the trip is {errors[previous]:+.2f} ps, not of sign {sign:+d}")
    if high < low:
        raise MeasureError("the error fell back across the trip")
    return {
        "low": float(low),
        "high": high,
        "trip": float(sign * (low + high) / 2),
        "bound": float((high - low) / 2),
        "time": float(collect_times[index]),
    }


def quiet(edge_times, errors_ps, collect_times, hits, start, stop, target_ps, cycles, tolerance_ps):
    """Whether lol_hit stays 0 over at least cycles reference edges held within tolerance of target_ps."""
    edge_times, errors, collect_times, hits = _checked_record(edge_times, errors_ps, collect_times, hits)
    chosen = _windows(edge_times, collect_times, start, stop)
    covered = np.concatenate([inside for _, inside in chosen]) if chosen else np.array([], dtype=int)
    if covered.size < cycles:
        raise MeasureError(f"the hold covers {covered.size} reference edges, fewer than {cycles}")
    held = errors[covered]
    if np.max(np.abs(held - target_ps)) > tolerance_ps:
        raise MeasureError(f"the hold reads {held.min():+.2f} to {held.max():+.2f} ps, not {target_ps:+.1f} "
                           f"within {tolerance_ps} ps")
    return {
        "ok": int(all(hits[index] == 0 for index, _ in chosen)),
        "cycles": int(covered.size),
        "low": float(held.min()),
        "high": float(held.max()),
    }


def floor_ceiling(trips):
    """Smallest magnitude that can trip and largest that can stay quiet, over trip brackets (low, high)."""
    trips = list(trips)
    if not trips:
        raise MeasureError("no trips")
    lows, highs = [], []
    for entry in trips:
        try:
            low, high = float(entry["low"]), float(entry["high"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"garbled trip {entry!r}") from None
        if not (np.isfinite(low) and np.isfinite(high)) or not 0 < low <= high:
            raise MeasureError(f"trip bracket {low} to {high} is not a positive interval")
        lows.append(low)
        highs.append(high)
    return min(lows), max(highs)
