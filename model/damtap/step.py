"""The 10 ps reference step held in fast mode: the transistor run, the model run and their figures."""

import math
import pathlib

import numpy as np

from damtap import loop, model, spice, top
from damtap.measure import MeasureError, crossings

STEP_PS = 10.0
SETTLE_BAND_PS = 1.0
GROUP = 4
SIGNS = (("longer", 1), ("shorter", -1))
# div4 starts with both flops low and counts the refx rise at power-up as its
# first edge, so clk_logic rises just after source falls 3, 7, 11 and so on
# (counted from 0). The bench checks this on every run.
LOGIC_FALL = 3
SETTLED_CYCLES = 8
SETTLED_ERROR_PS = 1.5


def step_edges(delay, edge, period, step_rise, half_after, count):
    """Mid-swing times of the source's rises and falls, with the period changed from rise step_rise on.

    Rise 0 starts at delay with an edge as long as edge, as a pulse source
    would. Every half period before rise step_rise is period/2, from that
    rise on every half period is half_after.
    """
    if not (period > 0 and half_after > edge and period / 2 > edge and 0 < step_rise < count):
        raise MeasureError("a step needs positive halves longer than the edge and a step rise inside the record")
    rises, falls = [], []
    rise = delay + edge / 2
    for index in range(count):
        half = period / 2 if index < step_rise else half_after
        rises.append(rise)
        falls.append(rise + half)
        rise += 2 * half
    return np.array(rises), np.array(falls)


def source_pwl(rises, falls, edge, high="{vdd}"):
    """pwl(...) text of a clock with these mid-swing rises and falls and straight edges."""
    points = [(0.0, "0")]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, "0"), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, "0")]
    times = np.array([point[0] for point in points])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("clock edges overlap")
    return "pwl(" + " ".join(f"{time * 1e12:.4f}p {value}" for time, value in points) + ")"


def step_rise_index(settle_cycles):
    """First rise with the new period: the rise before a fall that clk_logic follows, at or after settle_cycles."""
    index = max(int(settle_cycles), LOGIC_FALL)
    return index + (LOGIC_FALL - index) % 4


# Transistor record

def div4_phase(refx_rises, clk_rises, first_fall):
    """refx rises after first_fall that come before the next rising clk_logic; 0 when the step starts a logic cycle."""
    refx_rises = np.asarray(refx_rises, dtype=float)
    clk_rises = np.asarray(clk_rises, dtype=float)
    later = clk_rises[clk_rises > first_fall]
    if later.size == 0:
        raise MeasureError("no rising clk_logic after the step")
    # first_fall is itself one of the refx rises, so it is passed over with a picosecond to spare
    return int(np.count_nonzero((refx_rises > first_fall + 1e-12) & (refx_rises < later[0])))


def transistor_record(t, ref, refx, clk_logic, edge_times, errors, vdd, source_rise, half_after):
    """Step record of a transistor run in ns and ps, its start and the div4 phase of the step.

    source_rise is the source's first rise after the first lengthened (or
    shortened) half period, so its ref edge carries the first error of the new
    period. The start lies half_after before that ref edge, which is where
    the model starts the logic cycle that sets the new frequency.
    """
    ref_rises = crossings(t, ref, vdd / 2, "rise")
    refx_rises = crossings(t, refx, vdd / 2, "rise")
    clk_rises = crossings(t, clk_logic, vdd / 2, "rise")
    later = ref_rises[ref_rises >= source_rise]
    if later.size == 0 or later[0] - source_rise > half_after / 2:
        raise MeasureError("no ref edge follows the step's source edge")
    start = later[0] - half_after
    first_refx = refx_rises[np.abs(refx_rises - start) < half_after / 2]
    if first_refx.size != 1:
        raise MeasureError("no single refx edge starts the step")
    phase = div4_phase(refx_rises, clk_rises, first_refx[0])
    return np.asarray(edge_times) * 1e9, np.asarray(errors) * 1e12, start * 1e9, phase


def transistor_step(folder, values, vdd, sign, delay, edge, period, max_step, settle_cycles, after_cycles,
                    step_ps=STEP_PS):
    """One step run of the settling run's deck with fast mode held from reset.

    values fills the deck as for the acquisition run. The source keeps the
    period until the rise that step_rise_index picks, then moves each half
    period by sign x step_ps, and runs after_cycles more reference cycles.
    Returns the record (ns, ps), its start, the div4 phase of the step, and
    the logic cycles of fast mode before the step, for the model.
    """
    step_rise = step_rise_index(settle_cycles)
    count = step_rise + after_cycles + 2
    half_after = period / 2 + sign * step_ps * 1e-12
    rises, falls = step_edges(delay, edge, period, step_rise, half_after, count)
    filled = dict(values, reference=source_pwl(rises, falls, edge), hold_fast="vdd",
                  tstop=f"{rises[-1] + period / 4:.4e}")

    def deck(step_limit):
        return top.deck_from_template("loop", dict(filled, max_step=f"{step_limit:.3e}"))

    folder = pathlib.Path(folder)
    spice.run_with_smaller_step(deck, max_step, folder, "step")
    waves = spice.read_wrdata(folder / "waves.txt")
    t = waves["time"]
    edge_times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves["v(xdut.xline.n16)"], vdd)
    times_ns, errors_ps, start_ns, phase = transistor_record(
        t, waves["v(xdut.ref)"], waves["v(xdut.refx)"], waves["v(clk_logic)"], edge_times, errors, vdd,
        rises[step_rise + 1], half_after)
    pump_on = loop.first_high(t, waves["v(pump_en)"], vdd / 2)
    if pump_on is None or pump_on * 1e9 >= start_ns:
        raise MeasureError("pump_en did not rise before the step")
    clk_rises = crossings(t, waves["v(clk_logic)"], vdd / 2, "rise") * 1e9
    # pump_en follows its clk_logic edge by the logic's output delay, some 30 ps
    fast_cycles = int(np.count_nonzero((clk_rises > pump_on * 1e9 - period * 1e9 / 4) & (clk_rises < start_ns)))
    return {
        "times_ns": times_ns, "errors_ps": errors_ps, "start_ns": start_ns, "div4_phase": phase,
        "fast_cycles": fast_cycles, "after_logic_cycles": after_cycles // 4, "pump_on_ns": pump_on * 1e9,
        "cycles": count,
    }


# Model

def held_fast(band):
    """dll_ctrl with CTRL.hold at FAST and the walk off: fast mode in one band, whatever the words."""
    controls = (int(band), 0, 1, 0, 0, 0)

    def controller(pd_a, pd_b, lol_hit):
        return controls

    return controller


def model_record(tables, band, vtune_v, temperature_c, frequency_hz, sign, before_cycles, after_cycles,
                 step_ps=STEP_PS, vtune_range=None):
    """The model held in fast mode, with T/2 moved by sign x step_ps after before_cycles logic cycles.

    Returns the ref edge times (ns) and errors (ps) of the record and the
    start of the logic cycle that takes the new period. vtune_range (V), when
    given, is where the tables read as the full sweeps would (sampled_range),
    and the record fails when vtune leaves it.
    """
    loop_model = model.LoopModel(tables, frequency_hz, temperature_c, band, vtune_v, half_periods=True)
    controller = held_fast(band)
    model.drive(loop_model, controller, before_cycles)
    start = loop_model.time_ns
    loop_model.set_frequency(1.0 / (1.0 / frequency_hz + 2 * sign * step_ps * 1e-12))
    model.drive(loop_model, controller, after_cycles)
    halves = loop_model.half_record()
    if vtune_range is not None:
        visited = np.concatenate([[vtune_v], halves["vtune_v"]])
        low, high = vtune_range
        if np.min(visited) < low or np.max(visited) > high:
            raise MeasureError(f"the model's vtune went from {np.min(visited) * 1e3:.1f} to {np.max(visited) * 1e3:.1f} mV, "
                               f"outside the {low * 1e3:.1f} to {high * 1e3:.1f} mV its step and leakage sweeps cover")
    # ref edges are the odd half periods of each cycle
    return halves["time_ns"][1::2], halves["error_ps"][1::2], start


# Sweep points of the model's tables

def covering(grid, low, high):
    """The run of grid points (rising shares) from the last at or below low to the first at or above high."""
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size == 0 or np.any(np.diff(grid) <= 0) or not low <= high:
        raise MeasureError("covering needs a rising grid and low at or below high")
    first = np.nonzero(grid <= low)[0]
    last = np.nonzero(grid >= high)[0]
    begin = first[-1] if first.size else 0
    end = last[0] if last.size else grid.size - 1
    return tuple(float(value) for value in grid[begin:end + 1])


def step_window(vtune, d16_ps, half_period_ps, reach_ps, vdd, points=4001):
    """Lowest and highest share of vdd at which the band's d16 lies within reach_ps of T/2.

    d16 is read linearly between the sweep's points on a fine grid, so a
    curve that is flat or not monotonic only widens the window.
    """
    vtune = np.asarray(vtune, dtype=float)
    d16 = np.asarray(d16_ps, dtype=float)
    if vtune.ndim != 1 or vtune.shape != d16.shape or vtune.size < 2 \
            or not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(d16))):
        raise MeasureError("the band's sweep must hold two or more finite points")
    if not (reach_ps > 0 and vdd > 0):
        raise MeasureError("reach and vdd must be positive")
    order = np.argsort(vtune)
    vtune, d16 = vtune[order], d16[order]
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("the band's sweep repeats a vtune")
    fine = np.linspace(vtune[0], vtune[-1], points)
    near = fine[np.abs(np.interp(fine, vtune, d16) - half_period_ps) <= reach_ps]
    if near.size == 0:
        raise MeasureError(f"the band's d16 comes no nearer than {reach_ps:g} ps to T/2")
    return float(near[0] / vdd), float(near[-1] / vdd)


def model_points(window, steps, leakage, base):
    """Points (damtap.tables) with the step and leakage shares that cover window, the rest as base."""
    import dataclasses

    chosen = covering(steps, *window)
    return dataclasses.replace(base, steps=chosen, other_steps=(chosen[len(chosen) // 2],),
                               leakage=covering(leakage, *window))


def sampled_range(points, steps, leakage, vdd):
    """vtune (V) over which tables on points read what tables on the full steps and leakage grids read.

    The model interpolates linearly between points and holds the end values,
    so a run of neighbouring grid points reads the same between its ends, and
    beyond an end that is also the full grid's.
    """
    lows, highs = [], []
    for chosen, full in ((points.steps, steps), (points.leakage, leakage)):
        chosen, full = [float(value) for value in chosen], [float(value) for value in full]
        start = full.index(chosen[0]) if chosen[0] in full else -1
        if start < 0 or full[start:start + len(chosen)] != chosen:
            raise MeasureError(f"shares {chosen} are not neighbours on the grid {full}")
        lows.append(-math.inf if start == 0 else chosen[0] * vdd)
        highs.append(math.inf if start + len(chosen) == len(full) else chosen[-1] * vdd)
    return max(lows), min(highs)


# Figures

def step_figures(times_ns, errors_ps, start_ns, sign, step_ps=STEP_PS):
    """Settling and t63 of one step record, after checking that it settled before and stepped the right way.

    A longer period (sign +1) makes the line fast against T/2, so the first
    error after the step must be near -step_ps, and near +step_ps for a
    shorter one.
    """
    times = np.asarray(times_ns, dtype=float)
    errors = np.asarray(errors_ps, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("step times and errors differ in shape or hold non-finite values")
    if sign not in (1, -1):
        raise MeasureError(f"step sign {sign} must be +1 or -1")
    before = errors[times < start_ns][-SETTLED_CYCLES:]
    if before.size < SETTLED_CYCLES or np.max(np.abs(before)) > SETTLED_ERROR_PS:
        raise MeasureError(f"the loop had not settled within {SETTLED_ERROR_PS} ps before the step")
    after = errors[times >= start_ns]
    if after.size == 0 or not -sign * after[0] > step_ps / 2:
        first = "no edge" if after.size == 0 else f"{after[0]:.2f} ps"
        raise MeasureError(f"the first error after a step of sign {sign:+d} is {first}")
    try:
        return {
            "settling_ns": model.settling_ns(times, errors, start_ns, SETTLE_BAND_PS, GROUP),
            "t63_ns": model.t63_ns(times, errors, start_ns, step_ps),
            "first_error_ps": float(after[0]),
        }
    except model.ModelError as failure:
        raise MeasureError(str(failure)) from None


def bandwidth_mhz(t63_ns):
    if not t63_ns > 0:
        raise MeasureError(f"t63 of {t63_ns} ns gives no bandwidth")
    return 1e3 / (2 * math.pi * t63_ns)


def _by_sign(values, name):
    if not isinstance(values, dict) or not values:
        raise MeasureError(f"no {name} to compare")
    unknown = set(values) - {label for label, _ in SIGNS}
    if unknown:
        raise MeasureError(f"unknown step {sorted(unknown)} in {name}")
    for label, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} of the {label} step is {value!r}")
    return values


def worse_bandwidth(t63_by_sign):
    """The sign with the higher bandwidth, the one nearer the ceiling, and that bandwidth in MHz."""
    t63 = _by_sign(t63_by_sign, "t63")
    label = min(t63, key=t63.get)
    return label, bandwidth_mhz(t63[label])


def settling_mismatch_pct(model_ns, transistor_ns):
    """The sign where model and transistors differ most, and 100 |t_model - t_transistor| / t_transistor."""
    model_ns = _by_sign(model_ns, "model settling")
    transistor_ns = _by_sign(transistor_ns, "transistor settling")
    if set(model_ns) != set(transistor_ns):
        raise MeasureError("model and transistor steps differ in sign")
    mismatch = {label: 100 * abs(model_ns[label] - transistor_ns[label]) / transistor_ns[label]
                for label in transistor_ns}
    label = max(mismatch, key=mismatch.get)
    return label, mismatch[label]
