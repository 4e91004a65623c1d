"""Figures of dll_ctrl closed around the loop model: lock time, drift, ripple and step response."""

import numpy as np

from damtap.measure import MeasureError

FREQUENCY = 2.0e9
LOCK_DISTANCE_PS = 80.0
RAMP_CYCLES = 1_000_000
RAMP_SPAN_C = 80.0
STEP_PS = 10.0
# centre window of the re-centring, 77/256 and 179/256 of vdd at the reset values
CENTRE_SHARES = (77 / 256, 179 / 256)


# Checked inputs

def _series(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"garbled {name}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty series")
    if dtype is float and not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _flags(values, name):
    array = _series(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _times(values, name="time"):
    times = _series(values, name)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return times


# Measurements

def lock_time_ns(time_ns, lock, release_ns):
    """Time from the release of reset to the first cycle with lock set."""
    times = _times(time_ns)
    flags = _flags(lock, "lock")
    if flags.size != times.size:
        raise MeasureError("time and lock differ in length")
    after = times >= release_ns
    if not np.any(after):
        raise MeasureError("the record ends before the release of reset")
    if np.any(flags[~after] == 1):
        raise MeasureError("lock is set before the release of reset")
    locked = np.nonzero(flags[after] == 1)[0]
    if locked.size == 0:
        raise MeasureError("the run never locks")
    return float(times[after][locked[0]] - release_ns)


def worst_error_ps(errors):
    """The error of largest magnitude, with its sign, over one or several series."""
    if isinstance(errors, (list, tuple)) and errors and np.ndim(errors[0]) == 1:
        series = [_series(values, "error") for values in errors]
        errors = np.concatenate(series)
    errors = _series(errors, "error")
    return float(errors[np.argmax(np.abs(errors))])


def count_changes(values):
    """How many times a code changes from one cycle to the next."""
    codes = _series(values, "code")
    return int(np.count_nonzero(np.diff(codes) != 0))


def count_losses(lock):
    """Falls of lock, each a loss of lock."""
    flags = _flags(lock, "lock")
    return int(np.count_nonzero((flags[:-1] == 1) & (flags[1:] == 0)))


def ripple_pp_ps(errors, minimum=16):
    errors = _series(errors, "error")
    if errors.size < minimum:
        raise MeasureError(f"ripple needs {minimum} or more samples, not {errors.size}")
    return float(np.ptp(errors))


def t63_ns(time_ns, error_ps, step_ns, step_ps):
    """Time from a step until the error falls to 1/e of the step about its level before the step.

    step_ps is the error step that the loop sees, with its sign. The first
    sample after the step must show at least half of it, so a swapped sign or
    a step that never arrived fails. The crossing is interpolated.
    """
    times = _times(time_ns)
    errors = _series(error_ps, "error")
    if errors.size != times.size:
        raise MeasureError("time and error differ in length")
    if not step_ps:
        raise MeasureError("the step must not be zero")
    before = errors[times < step_ns]
    after = times >= step_ns
    if before.size == 0 or np.count_nonzero(after) < 2:
        raise MeasureError("the record must hold samples on both sides of the step")
    level = float(np.mean(before[-min(before.size, 16):]))
    deviation = (errors[after] - level) / step_ps
    moments = times[after]
    if deviation[0] < 0.5:
        raise MeasureError(f"the error after the step shows {deviation[0] * step_ps:+.2f} ps, not {step_ps:+.2f}")
    inside = np.nonzero(deviation <= np.exp(-1.0))[0]
    if inside.size == 0:
        raise MeasureError("the error never falls to 1/e of the step")
    index = inside[0]
    if index == 0:
        return float(moments[0] - step_ns)
    high, low = deviation[index - 1], deviation[index]
    crossing = moments[index - 1] + (high - np.exp(-1.0)) / (high - low) * (moments[index] - moments[index - 1])
    return float(crossing - step_ns)


def bandwidth_mhz(t63):
    if not t63 > 0:
        raise MeasureError(f"t63 must be positive, not {t63}")
    return 1e3 / (2 * np.pi * t63)


def refresh_pulses(flags):
    """Start cycles and widths of the pulses in a 0/1 series."""
    flags = _flags(flags, "refresh")
    padded = np.concatenate([[0], flags, [0]])
    starts = np.nonzero((padded[1:-1] == 1) & (padded[:-2] == 0))[0]
    ends = np.nonzero((padded[1:-1] == 1) & (padded[2:] == 0))[0]
    return [(int(start), int(end - start + 1)) for start, end in zip(starts, ends)]


def walk_steps(bands):
    """Band codes visited, in order; each change must be one step in one direction."""
    codes = _series(bands, "band", dtype=int)
    visited = [int(codes[0])]
    for code in codes[1:]:
        if code != visited[-1]:
            visited.append(int(code))
    moves = np.diff(visited)
    single = bool(np.all(np.abs(moves) == 1))
    one_way = bool(np.all(moves > 0) or np.all(moves < 0))
    return visited, single and one_way


# Line table at the corner

def d16_curve(table, band, temperature):
    """vtune grid and d16 (ps) of one band at a temperature, linear between the table's temperatures."""
    temperatures = table.line_temperatures
    layer = table.line[0, :, band, :]
    curve = np.array([np.interp(temperature, temperatures, layer[:, point]) for point in range(layer.shape[1])])
    return table.line_vtunes, curve


def d16_at(table, band, vtune, temperature):
    vtunes, curve = d16_curve(table, band, temperature)
    return float(np.interp(vtune, vtunes, curve))


def frequency_for(delay_ps):
    """Reference whose half period is the given delay."""
    if not delay_ps > 0:
        raise MeasureError(f"delay must be positive, not {delay_ps}")
    return 0.5e12 / delay_ps


def lock_time_bands(table, temperature, frequency=FREQUENCY, distance_ps=LOCK_DISTANCE_PS):
    """The bands nearest lock whose d16 at mid-vtune lies distance_ps or more from T/2, slow side first.

    A side with no such band gives None.
    """
    half = 0.5e12 / frequency
    errors = [d16_at(table, band, table.vdd / 2, temperature) - half for band in range(table.bands)]
    slow = [band for band, error in enumerate(errors) if error >= distance_ps]
    fast = [band for band, error in enumerate(errors) if error <= -distance_ps]
    pick_slow = min(slow, key=lambda band: errors[band]) if slow else None
    pick_fast = max(fast, key=lambda band: errors[band]) if fast else None
    return pick_slow, pick_fast, errors


def operating_band(table, temperature, frequency=FREQUENCY):
    """The band whose d16 crosses T/2 nearest mid-vtune."""
    half = 0.5e12 / frequency
    best = None
    for band in range(table.bands):
        vtunes, curve = d16_curve(table, band, temperature)
        error = curve - half
        if np.all(error > 0) or np.all(error < 0):
            continue
        crossing = float(np.interp(0.0, error[::-1], vtunes[::-1]))
        distance = abs(crossing - table.vdd / 2)
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise MeasureError(f"no band reaches T/2 at {frequency / 1e9:g} GHz")
    return best[0]


def band_limits_hz(table, temperature):
    """Highest reference band 0 covers and lowest band 7 covers, over the table's vtune window."""
    _, fastest = d16_curve(table, 0, temperature)
    _, slowest = d16_curve(table, table.bands - 1, temperature)
    return frequency_for(float(np.min(fastest))), frequency_for(float(np.max(slowest)))
