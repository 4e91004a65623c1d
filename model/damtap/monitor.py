"""Trip points of the loss-of-lock monitor: the bench deck and its measurements."""

import os
import pathlib
import re

import numpy as np

from damtap import digital, line_mismatch, loop, mismatch, spice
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


BLOCKS = ("refbuf", "delay_line", "line", "bbpd", "monitor", "div4")
FULL_BLOCKS = ("refbuf", "delay_line", "line", "bbpd", "monitor", "div4", "deser4")


def with_mismatch(includes, circuit, seed, blocks=BLOCKS):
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
    if len(bodies) != len(blocks) + 1:
        raise spice.SpiceError(f"read {len(bodies)} netlists for the mismatch pass, expected {len(blocks) + 1}")
    try:
        if isinstance(seed, Draw):
            text, values = mismatch.apply("\n".join(bodies + [circuit]), seed.seed)
            text, values = seed.applied(text, values)
        else:
            text, values = mismatch.apply("\n".join(bodies + [circuit]), seed)
    except mismatch.MismatchError as bad:
        raise spice.SpiceError(f"mismatch of {seed}: {bad}") from None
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


def full_circuit(period, band, vtune_points):
    """The whole top deck but pulse_gen and the pump, as the kept draw was drawn on (tests/cases/monitor_draw.py).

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


def circuit():
    """refbuf, the whole line with its loads, bbpd, the monitor and div4, as top-level instances with no source.

    The instance names are those of the line mismatch bench (xrefbuf, xline,
    xbbpd) and of the top deck (xmonitor, xdiv4), so a seed gives every shared
    device the same value in each. deser4 and pulse_gen are left out, and one
    inverter stands for each of their inputs.
    """
    phases = " ".join(f"ph{j}" for j in range(2 * TAPS))
    controls = [f"cp{k}" for k in range(1, TAPS + 1)] + [f"cn{k}" for k in range(1, TAPS + 1)] + ["cd17n"]
    lines = [
        f"xrefbuf {line_mismatch.REFBUF_PORTS}",
        f"xline ref refx vtune b0 b1 b2 {phases} {' '.join(controls)} vdd 0 line",
        "xbbpd ref_ra refx_rb cn16 cp16 early_a early_b vdd 0 bbpd",
        "xmonitor ref_re ref_rl refx_rs cn15 cd17n clk_logic lol_hit vdd 0 monitor",
        "xdiv4 refxl clk_logic slot vdd 0 div4",
    ]
    nets = ["refin", "ref", "refx", "vtune", "b0", "b1", "b2", "ref_ra", "refx_rb", "ref_re", "ref_rl", "refx_rs",
            "refl", "refxl", "early_a", "early_b", "clk_logic", "lol_hit", "slot"]

    # next stages
    for j in range(2 * TAPS):
        lines.append(f"xsampler{j} ph{j} vdd 0 sampler_load")
        nets.append(f"ph{j}")
    for name in controls:
        nets.append(name)
        if name not in SAMPLED_TAPS:
            lines.append(f"xload_{name} {name} sink_{name} vdd 0 inv")
            nets.append(f"sink_{name}")

    lines += next_stages(NEXT_STAGES, nets)
    lines += [f"cwire_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines) + "\n"


# inverters that stand for the inputs of deser4, pulse_gen and dll_ctrl
NEXT_STAGES = {"refl": 3, "refxl": 2, "clk_logic": 2, "early_a": 2, "early_b": 2, "slot": 1, "lol_hit": 1}


def next_stages(loads, nets):
    """Inverter loads on each net, named as in the hold deck; their output nets are added to nets."""
    lines = []
    for net, count in loads.items():
        for index in range(count):
            lines.append(f"xload_{net}{index} {net} sink_{net}{index} vdd 0 inv")
            nets.append(f"sink_{net}{index}")
    return lines


def sources(period, band, vtune_points):
    """Supply ramp, vtune, band bits and the reference behind 100 ohm; vtune_points is a list of (time, volts)."""
    lines = [
        "* supply ramp from 0 V, so the run needs no operating point",
        f"vdd vdd 0 {_pwl([(0.0, 0), (POWER_UP, '{vdd}')])}",
        f"vtune vtune 0 {_pwl([(0.0, 0)] + [(max(time, POWER_UP), f'{volts:.6f}') for time, volts in vtune_points])}",
    ]
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 {_pwl([(0.0, 0), (POWER_UP, '{vdd}' if band >> bit & 1 else 0)])}")
    lines += [
        f"vsource source 0 pulse(0 {{vdd}} {POWER_UP + DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} "
        f"{period:.4e})",
        f"rsource source refin {SOURCE_OHMS}",
    ]
    return "\n".join(lines)


HOLD_PROBES = ["v(ref)", "v(xline.n15)", f"v({RAW_N16})", "v(xline.d17n)", "v(ref_re)", "v(ref_rl)", "v(refx_rs)",
               "v(cn15)", "v(cd17n)", "v(refxl)", "v(clk_logic)", "v(lol_hit)", "v(vtune)"]


def deck(period, stop, band, vtune_points, max_step, reltol=1e-4, seed=None):
    """The bench circuit in a transient deck. With a seed or a Draw every transistor instance carries its own offset."""
    includes = spice.includes(BLOCKS)
    if seed is None:
        body = includes + "\n" + circuit()
    else:
        body, _ = with_mismatch(includes, circuit(), seed)
    lines = [
        "* Damtap monitor bench",
        body,
        sources(period, band, vtune_points),
        f".options method=trap reltol={reltol:g} abstol=1e-12 vntol=1e-6",
        f".tran {STEP:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "wrdata waves.txt " + " ".join(HOLD_PROBES),
        "echo monitor_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# flip deck

FLIP_INPUTS = ("ref_re", "ref_rl", "cn15", "cd17n")
FLIP_DATA = {"early": "cn15", "late": "cd17n"}
FLIP_CLOCKS = {"early": "ref_re", "late": "ref_rl"}
FLIP_OUTPUTS = {"early": "xmonitor.early", "late": "xmonitor.late"}
# The copies start after the supply has settled, holding their first value until then.
FLIP_LEAD = 60e-12
FLIP_STEP = 0.1e-12
FLIP_MAX_STEP = 1e-12
FLIP_READ_AFTER = 0.3
# the copies run this far past the sampled edge, beyond the read of either flop
FLIP_READ_SPAN = 0.45
FLIP_BLOCKS = ()

# the window flip-flops and the gate they drive, cut from spice/monitor.sp
WINDOW_CELLS = ("xearly", "xlate", "xmiss")
WINDOW_PORTS = ("ref_re", "ref_rl", "n15", "d17n", "vdd", "vss")


def window_subcircuit(path=None):
    """monitor_window: the window flip-flops of the monitor and the gate they drive, with their wire loads."""
    path = pathlib.Path(path or spice.ROOT / "spice" / "monitor.sp")
    if not path.is_file():
        raise spice.SpiceError(f"missing block {path}")
    body, inside = [], False
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1].lower() == "monitor":
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            body.append(tokens)
    cells = {tokens[0].lower(): tokens for tokens in body if tokens[0][:1].lower() == "x"}
    missing = [name for name in WINDOW_CELLS if name not in cells]
    if missing:
        raise spice.SpiceError(f"{path} holds no {', '.join(missing)} in subcircuit monitor")
    nets = {node for name in WINDOW_CELLS for node in cells[name][1:-1]} - set(WINDOW_PORTS)
    lines = [f".subckt monitor_window {' '.join(WINDOW_PORTS)}"]
    lines += [" ".join(cells[name]) for name in WINDOW_CELLS]
    loads = [tokens for tokens in body if tokens[0][:1].lower() == "c" and tokens[1] in nets]
    if {tokens[1] for tokens in loads} != nets:
        raise spice.SpiceError(f"the window nets {sorted(nets)} lack a wire load in {path}")
    lines += [" ".join(tokens) for tokens in loads]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def flip_circuit():
    """The window flip-flops under the hold deck's instance path (xmonitor.xearly, xmonitor.xlate).

    The devices keep their paths, so a seed gives them the values they have
    in the hold deck.
    """
    return window_subcircuit() + "xmonitor ref_re ref_rl cn15 cd17n vdd 0 monitor_window\n"


def thinned(times, volts, tolerance=0.2e-3):
    """The points of a wave that a straight line between kept neighbours misses by more than tolerance (V).

    Every PWL point is a breakpoint, so the recorded grid would hold the flip
    runs to the hold's own steps.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = volts[first] + (volts[last] - volts[first]) * (times[inner] - times[first]) / (times[last] - times[first])
        worst = int(np.argmax(np.abs(volts[inner] - line)))
        if abs(volts[inner][worst] - line[worst]) > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return times[keep], volts[keep]


def spliced(times, volts, cut, shift):
    """A recorded wave moved later by shift from cut on; cut must lie where the wave is flat."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    before = times < cut
    after = times + shift >= cut
    joined_t = np.concatenate([times[before], times[after] + shift])
    joined_v = np.concatenate([volts[before], volts[after]])
    keep = np.concatenate([[True], np.diff(joined_t) > 1e-16])
    return joined_t[keep], joined_v[keep]


def flip_deck(copies, shifts, cuts, stop, max_step=FLIP_MAX_STEP, seed=None):
    """The monitor driven by PWL copies of a hold's waves, each data wave moved by its flop's shift from its cut.

    copies maps each input to (times, volts) with time 0 at the copy's start.
    """
    includes = spice.includes(FLIP_BLOCKS)
    if seed is None:
        body = includes + "\n" + flip_circuit()
    else:
        body, _ = with_mismatch(includes, flip_circuit(), seed, FLIP_BLOCKS)
    lines = ["* Damtap monitor window flip-flops on copies of a hold", body,
             f"vdd vdd 0 {_pwl([(0.0, 0), (FLIP_LEAD / 2, '{vdd}')])}"]
    for name in FLIP_INPUTS:
        times, volts = copies[name]
        for flop, data in FLIP_DATA.items():
            if name == data:
                times, volts = spliced(times, volts, cuts[flop], shifts[flop])
        times, volts = thinned(times, volts)
        points = [(0.0, f"{volts[0]:.6f}")] + [(FLIP_LEAD + time, f"{value:.6f}") for time, value in zip(times, volts)]
        lines.append(f"vin_{name} {name} 0 {_pwl(points)}")
    lines += [
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        f".tran {FLIP_STEP:.3e} {FLIP_LEAD + stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(f"v({FLIP_OUTPUTS[flop]})" for flop in FLIP_OUTPUTS),
        "echo flip_done = 1",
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


# terms of a hold

HOLD_EDGES = ("n15", "n16", "d17n", "ref_re", "ref_rl", "cn15", "cd17n")
HOLD_WAVES = {"n15": "v(xline.n15)", "n16": f"v({RAW_N16})", "d17n": "v(xline.d17n)", "ref_re": "v(ref_re)",
              "ref_rl": "v(ref_rl)", "cn15": "v(cn15)", "cd17n": "v(cd17n)"}


def _first(edges, low, high, what):
    found = edges[(edges > low) & (edges < high)]
    if found.size != 1:
        raise MeasureError(f"{found.size} {what} edges between {low * 1e12:.1f} and {high * 1e12:.1f} ps, not one")
    return float(found[0])


def hold_readings(waves, vdd, period, after):
    """The window terms at every reference edge after a time whose n16 edge the run holds, in ps against that edge.

    e is t(n16) - t(ref), tau16 t(n16) - t(n15) and tau17 t(d17n) - t(n16).
    The clock and data times are those of the monitor's pins at the ref edge
    whose rising n15 and d17n the window flip-flops sample, from that edge.
    """
    for name in ["time", "v(ref)"] + list(HOLD_WAVES.values()):
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
    t = waves["time"]
    refs, errors = loop.phase_errors(t, waves["v(ref)"], waves[HOLD_WAVES["n16"]], vdd)
    rises = {key: crossings(t, waves[name], vdd / 2, "rise") for key, name in HOLD_WAVES.items()}
    quarter = period / 4
    readings = []
    for ref, error in zip(refs, errors):
        if ref <= after:
            continue
        n16 = ref + error
        n15 = _first(rises["n15"], n16 - quarter, n16, "n15")
        d17n = _first(rises["d17n"], n16, n16 + quarter, "d17n")
        data = {"cn15": _first(rises["cn15"], n15, n15 + quarter, "cn15"),
                "cd17n": _first(rises["cd17n"], d17n, d17n + quarter, "cd17n")}
        if data["cd17n"] + quarter > t[-1] or ref + FLIP_READ_SPAN * period > t[-1]:
            break
        clocks = {name: _first(rises[name], ref - quarter, ref + quarter, name) for name in ("ref_re", "ref_rl")}
        reading = {"ref": float(ref), "e": float(error) * 1e12, "tau16": (n16 - n15) * 1e12,
                   "tau17": (d17n - n16) * 1e12}
        reading.update({name: (value - ref) * 1e12 for name, value in {**clocks, **data}.items()})
        readings.append(reading)
    if not readings:
        raise MeasureError("no whole reading in the hold")
    return readings


READ_TERMS = ("e", "tau16", "tau17", "ref_re", "ref_rl", "cn15", "cd17n")


def settled(readings, tolerance_ps):
    """The last reading, once the last two agree in every term within tolerance_ps."""
    if len(readings) < 2:
        raise MeasureError(f"{len(readings)} readings in the hold, two are needed")
    last, before = readings[-1], readings[-2]
    for term in READ_TERMS:
        values = (float(last[term]), float(before[term]))
        if not all(np.isfinite(value) for value in values):
            raise MeasureError(f"non-finite {term} in the hold")
        if abs(values[0] - values[1]) > tolerance_ps:
            raise MeasureError(f"{term} still moves by {values[0] - values[1]:+.3f} ps between the last two edges")
    return last


def flip_window(waves, reading, period):
    """PWL copies of the monitor's inputs over the reading's edge and the one before it, and where to read.

    Returns the copies (time 0 at the window's start), each data wave's cut in
    the middle of its low phase ahead of the sampled edge, the test clock
    edge of each flop and the copy's length, all in s of the copy's time.
    """
    names = {name: f"v({name})" for name in FLIP_INPUTS}
    for name in ["time"] + list(names.values()):
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
    t = waves["time"]
    ref = reading["ref"]
    # every input is flat a quarter period ahead of the edge before
    start = ref - 1.25 * period
    stop = ref + FLIP_READ_SPAN * period
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the hold does not cover the flip window")
    inside = (t >= start) & (t <= stop)
    copies = {name: (t[inside] - start, waves[column][inside]) for name, column in names.items()}
    cuts, clocks = {}, {}
    for flop, data in FLIP_DATA.items():
        rise = ref + reading[data] * 1e-12
        falls = crossings(t, waves[names[data]], float(np.max(waves[names[data]])) / 2, "fall")
        falls = falls[(falls < rise) & (falls > rise - 0.75 * period) & (falls > start)]
        if falls.size != 1:
            raise MeasureError(f"{falls.size} falls of {data} in the cycle ahead of its sampled rise")
        cuts[flop] = (falls[0] + rise) / 2 - start
        clocks[flop] = ref + reading[FLIP_CLOCKS[flop]] * 1e-12 - start
    return copies, cuts, clocks, stop - start


def flip_decisions(waves, vdd, clocks, period):
    """Each window flop's output after its test clock edge (copy time): 1 when it caught its data as high.

    A bisection step can put the data within a few fs of the flip point, where
    the flop hangs metastable past the usual read. Such a flop is read again at
    the end of the run, and either value it settles to is a fair answer, since
    the flip point lies inside that step.
    """
    for name in ["time"] + [f"v({FLIP_OUTPUTS[flop]})" for flop in FLIP_OUTPUTS]:
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
    t = waves["time"]
    decisions = {}
    for flop in clocks:
        output = waves[f"v({FLIP_OUTPUTS[flop]})"]
        read = FLIP_LEAD + clocks[flop] + FLIP_READ_AFTER * period
        try:
            decisions[flop] = int(digital.logic_levels(t, output, vdd, [read])[0])
        except MeasureError as error:
            if "undecided" not in str(error) or t[-1] <= read:
                raise
            decisions[flop] = int(digital.logic_levels(t, output, vdd, [t[-1]])[0])
    return decisions


# trips from the terms

def _terms(error_ps, margin_ps, tau_ps, period_ps):
    values = [float(value) for value in (error_ps, margin_ps, tau_ps, period_ps)]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError(f"non-finite term in {values}")
    error, margin, tau, period = values
    if not period > 0 or not tau > 0:
        raise MeasureError(f"element delay {tau} ps and period {period} ps must be positive")
    line = period / 2 + error
    if not tau < line:
        raise MeasureError(f"element delay {tau} ps is not shorter than the line's {line} ps")
    return error, margin, tau, line


def slow_trip_ps(error_ps, margin_ps, tau16_ps, period_ps):
    """Slow-side trip from a hold: cn15 arrives later by (1 - tau16 / 16tau) for each ps of error, 16tau = T/2 + e."""
    error, margin, tau, line = _terms(error_ps, margin_ps, tau16_ps, period_ps)
    return error + margin / (1 - tau / line)


def fast_trip_ps(error_ps, margin_ps, tau17_ps, period_ps):
    """Fast-side trip from a hold: cd17n arrives earlier by (1 + tau17 / 16tau) for each ps of error taken off."""
    error, margin, tau, line = _terms(error_ps, margin_ps, tau17_ps, period_ps)
    return error - margin / (1 + tau / line)


def expected_margins_ps(error_ps, tau16_ps, tau17_ps, period_ps):
    """Margins of both flops that would put the trips at the ideal window, the centres of the bisections."""
    slow = _terms(error_ps, 0.0, tau16_ps, period_ps)
    fast = _terms(error_ps, 0.0, tau17_ps, period_ps)
    return {"early": (expected_trip_ps(period_ps * 1e-12, 1) - slow[0]) * (1 - slow[2] / slow[3]),
            "late": (fast[0] - expected_trip_ps(period_ps * 1e-12, -1)) * (1 + fast[2] / fast[3])}


def predicted_margins_ps(reading, nominal, margins):
    """Margins of both flops at a reading's pin times, if they flip where the nominal case's flops did.

    The nominal case's flip points are taken against its own clocks: xearly
    misses when cn15 reaches ref_re later than cn15 + m_slow did, and xlate
    catches when cd17n reaches ref_rl ahead of cd17n - m_fast.
    """
    terms = [reading.get(name) for name in ("ref_re", "ref_rl", "cn15", "cd17n")]
    terms += [nominal.get(name) for name in ("ref_re", "ref_rl", "cn15", "cd17n")]
    terms += [margins.get("slow"), margins.get("fast")]
    if any(term is None for term in terms):
        raise MeasureError("a pin time or a nominal margin is missing")
    values = [float(term) for term in terms]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError(f"non-finite pin time or margin in {values}")
    ref_re, ref_rl, cn15, cd17n, nominal_re, nominal_rl, nominal_cn15, nominal_cd17n, slow, fast = values
    early_setup = nominal_cn15 + slow - nominal_re
    late_setup = nominal_cd17n - fast - nominal_rl
    return {"early": ref_re + early_setup - cn15, "late": cd17n - ref_rl - late_setup}


# figures

def statistics(trips):
    """Mean and sample sigma of signed trips over the seeds, |mean| + 3 sigma and |mean| - 3 sigma."""
    values = np.asarray([float(value) for value in trips])
    if values.size < 2:
        raise MeasureError("a sigma needs two seeds or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite trip")
    if not (np.all(values > 0) or np.all(values < 0)):
        raise MeasureError("trips of both signs in one set")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "high": abs(mean) + 3 * sigma, "low": abs(mean) - 3 * sigma}


def worst_case(trips, floor, ceiling):
    """Key of the trip nearest either limit of its magnitude, the first one on a tie."""
    if not trips:
        raise MeasureError("no trips")
    room = {}
    for key, value in trips.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"non-finite trip of {key}")
        room[key] = min(abs(value) - floor, ceiling - abs(value))
    return min(room, key=room.get)


def floor_ceiling(trips):
    """Smallest and largest trip magnitude."""
    values = [float(value) for value in trips]
    if not values:
        raise MeasureError("no trips")
    if not all(np.isfinite(value) and value != 0 for value in values):
        raise MeasureError(f"garbled trips {values}")
    magnitudes = [abs(value) for value in values]
    return min(magnitudes), max(magnitudes)


def fixed_agrees(predicted_ps, achieved_ps, tripped, bound_ps):
    """Whether a fixed-error run's lol_hit matches the predicted trip of the same sign.

    The run should trip when its error reaches past the prediction. A
    prediction within bound_ps of the achieved error agrees either way.
    """
    values = [float(value) for value in (predicted_ps, achieved_ps, bound_ps)]
    if not all(np.isfinite(value) for value in values) or not bound_ps >= 0:
        raise MeasureError(f"garbled fixed run {values}")
    if predicted_ps * achieved_ps <= 0:
        raise MeasureError(f"the prediction {predicted_ps:+.2f} ps and the run {achieved_ps:+.2f} ps differ in sign")
    if tripped not in (0, 1):
        raise MeasureError(f"lol_hit must read 0 or 1, not {tripped!r}")
    if abs(abs(predicted_ps) - abs(achieved_ps)) <= bound_ps:
        return True
    return bool(tripped) == (abs(achieved_ps) > abs(predicted_ps))


# quiet replay

REPLAY_INPUTS = ("ref_re", "ref_rl", "refx_rs", "cn15", "cd17n", "refxl")
REPLAY_LEAD = FLIP_LEAD
# a period repeats when every edge moves by at most the hold's tolerance and no sample by more than this share of vdd
REPLAY_VOLTS = 0.05


def settled_period(waves, vdd, period, after, tolerance_ps):
    """One period of the monitor's and div4's input waves, checked against the period before it.

    The period starts a quarter period before the last ref edge that has a
    quarter period after it, where every input is flat. Both periods must lie
    after after. Returns the copies with time 0 at the period's start.
    """
    names = {name: f"v({name})" for name in REPLAY_INPUTS}
    for name in ["time", "v(ref)"] + list(names.values()):
        if name not in waves:
            raise MeasureError(f"missing waveform {name}")
    t = np.asarray(waves["time"], dtype=float)
    refs = crossings(t, waves["v(ref)"], vdd / 2, "rise")
    refs = refs[refs + period / 4 <= t[-1]]
    if refs.size == 0:
        raise MeasureError("no ref edge to anchor the replayed period")
    end = refs[-1] + period / 4
    start = end - period
    if start - period < after:
        raise MeasureError(f"the hold holds no two settled periods after {after * 1e9:.3f} ns")
    copies = {}
    for name, column in names.items():
        volts = np.asarray(waves[column], dtype=float)
        for direction in ("rise", "fall"):
            edges = crossings(t, volts, vdd / 2, direction)
            now = edges[(edges >= start) & (edges < end)]
            before = edges[(edges >= start - period) & (edges < start)]
            if now.size == 0 or now.size != before.size:
                raise MeasureError(f"{name} has {before.size} and then {now.size} {direction} edges in two periods")
            moved = (now - before - period) * 1e12
            if np.max(np.abs(moved)) > tolerance_ps:
                raise MeasureError(f"{name} does not repeat: a {direction} edge moves by "
                                   f"{moved[np.argmax(np.abs(moved))]:+.3f} ps from one period to the next")
        inside = (t >= start) & (t <= end)
        gap = np.abs(volts[inside] - np.interp(t[inside] - period, t, volts))
        if np.max(gap) > REPLAY_VOLTS * vdd:
            raise MeasureError(f"{name} does not repeat: it differs by {np.max(gap) * 1e3:.0f} mV from the period "
                               "before")
        copies[name] = (t[inside] - start, volts[inside])
    return copies


def replayed(times, volts, repeats, period):
    """A copy of one period (times 0 to period) laid end to end repeats times."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.size < 2 or times.shape != volts.shape or not np.all(np.diff(times) > 0):
        raise MeasureError("a replayed period needs rising times and one value for each")
    if times[0] < 0 or times[-1] > period * (1 + 1e-9) or repeats < 1:
        raise MeasureError("the copy does not fit its period or has no repeats")
    head = times < period - 1e-16
    joined_t = [times[head] + index * period for index in range(repeats)] + [[repeats * period]]
    joined_v = [volts[head]] * repeats + [[volts[-1]]]
    return np.concatenate(joined_t), np.concatenate(joined_v)


def replay_circuit():
    """The monitor and div4 with the wire and next-stage loads of the hold deck, under its instance names."""
    lines = [
        "xmonitor ref_re ref_rl refx_rs cn15 cd17n clk_logic lol_hit vdd 0 monitor",
        "xdiv4 refxl clk_logic slot vdd 0 div4",
    ]
    nets = list(REPLAY_INPUTS) + ["clk_logic", "lol_hit", "slot"]
    lines += next_stages({net: NEXT_STAGES[net] for net in ("clk_logic", "slot", "lol_hit")}, nets)
    lines += [f"cwire_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines) + "\n"


def replay_deck(copies, repeats, period, stop, max_step=MAX_STEP):
    """The monitor and div4 driven by one period of a hold's input waves, repeated, after REPLAY_LEAD."""
    missing = [name for name in REPLAY_INPUTS if name not in copies]
    if missing:
        raise MeasureError(f"no copy of {', '.join(missing)}")
    if stop > REPLAY_LEAD + repeats * period:
        raise MeasureError("the run outlasts its replayed periods")
    lines = ["* Damtap monitor and div4 on a replayed period of a hold", spice.includes(("monitor", "div4")),
             replay_circuit(), f"vdd vdd 0 {_pwl([(0.0, 0), (REPLAY_LEAD / 2, '{vdd}')])}"]
    for name in REPLAY_INPUTS:
        times, volts = thinned(*copies[name])
        times, volts = replayed(times, volts, repeats, period)
        points = [(0.0, f"{volts[0]:.6f}")] + [(REPLAY_LEAD + time, f"{value:.6f}") for time, value in zip(times, volts)]
        lines.append(f"vin_{name} {name} 0 {_pwl(points)}")
    lines += [
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        f".tran {STEP:.3e} {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "wrdata waves.txt v(ref_re) v(clk_logic) v(lol_hit)",
        "echo replay_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
