"""Recorded model runs of the design review: lock at the ends of vtune with ref/refx skew, and the fast-hot crossing."""

import copy

import numpy as np

from damtap import closed_loop, model, pump, tables
from damtap.measure import MeasureError

FREQUENCY = 2.0e9
LOCK_VTUNES_V = (0.1, 0.35, 0.6)
SKEWS_PS = (-0.4, 0.0, 0.4)
LOCK_CYCLES = 20000
# 10 us in lock, over a thousand of the longest refresh intervals
HOLD_CYCLES = 5000
# CTRL with the walk, re-centring and rail steps off, no mode held, other fields at their reset values
CTRL_BAND_HELD = 0x00200201
# longest interval between refresh grants with word-counted refresh (pump document)
REFRESH_INTERVAL_NS = 8.0
GAIN_STEP_V = 1e-3


# Reference for a lock point

def detector_delay_ps(table, band, vtune, temperature):
    """Detector-path delay of n16 (ps) through the model's own interpolation."""
    arrays = table.model_arrays()
    return float(model.line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"], band,
                                   float(vtune), float(temperature))[1])


def lock_reference(table, vtune, temperature, frequency=FREQUENCY):
    """Band and reference frequency that put the model's lock point at vtune, the band nearest frequency.

    The model's detector flips where its path delay less T/2 meets the flip
    skew, so T/2 is the detector-path delay at vtune less the offset. Among
    the bands, the one whose reference lies nearest the given frequency is
    taken.
    """
    if not table.line_vtunes[0] <= vtune <= table.line_vtunes[-1]:
        raise MeasureError(f"{vtune} V lies outside the line table's {table.line_vtunes[0]:.3f} to "
                           f"{table.line_vtunes[-1]:.3f} V")
    best = None
    for band in range(table.bands):
        half_ps = detector_delay_ps(table, band, vtune, temperature) - table.detector_offset_ps
        hz = closed_loop.frequency_for(half_ps)
        if best is None or abs(hz - frequency) < abs(best[1] - frequency):
            best = (band, hz)
    return best


# The line through its measured points

def monotone_line(table, reference):
    """A copy of the tables whose line at the reference's temperature passes through the measured points.

    The model reads the line from a cubic fit of each band, which at tt turns
    back up above about 0.55 V where the line is nearly flat (design note on
    the line fit at the top of vtune). Here every band and layer at that
    temperature is a monotone cubic (pump.pchip) through the reference line
    table on the model's fine grid, and the other temperatures are kept.
    """
    bands, layers = tables.line_layers(reference)
    try:
        vtunes = np.asarray(reference["vtune_v"], dtype=float)
        temperature = float(reference["temp"])
    except (KeyError, TypeError, ValueError) as bad:
        raise MeasureError(f"garbled line table: {bad!r}") from None
    if bands != list(range(table.bands)):
        raise MeasureError(f"the line table holds bands {bands}, the model {table.bands}")
    matches = np.nonzero(np.abs(table.line_temperatures - temperature) < 1e-9)[0]
    if matches.size != 1:
        raise MeasureError(f"the model's line has no {temperature:g} C")
    if abs(vtunes[0] - table.line_vtunes[0]) > 1e-9 or abs(vtunes[-1] - table.line_vtunes[-1]) > 1e-9:
        raise MeasureError("the line table spans other vtunes than the model's grid")
    changed = copy.deepcopy(table)
    for layer in range(layers.shape[0]):
        for band in bands:
            changed.line[layer, matches[0], band] = pump.pchip(vtunes, layers[layer, band], table.line_vtunes)
    changed.notes = dict(table.notes, line_at_corner="monotone through the measured points")
    return changed


# Runs

def _start(writes=()):
    ops = [{"op": "reset", "cycles": 4}, {"op": "run", "cycles": 3}]
    return ops + [{"op": "write", "address": address, "data": data} for address, data in writes]


def _after_lock():
    from damtap.cosim import DUTY, STATUS

    return [{"op": "run", "cycles": LOCK_CYCLES, "until": "lock", "tag": "lock"},
            {"op": "read", "address": DUTY, "tag": "duty"}, {"op": "read", "address": STATUS, "tag": "status"},
            {"op": "mark", "tag": "hold"}, {"op": "run", "cycles": HOLD_CYCLES, "tag": "held"}]


def skew_name(vtune, skew_ps, settings, prefix="r1"):
    sign = "m" if skew_ps < 0 else "p" if skew_ps > 0 else ""
    return f"{prefix}_{round(vtune * 1000)}mv_skew_{sign}{abs(skew_ps):.1f}ps_{settings}".replace(".", "p")


def skew_runs(table, temperature, vtunes=LOCK_VTUNES_V, skews=SKEWS_PS, defaults_at=(0.1, 0.6), prefix="r1"):
    """Runs with the lock point at each vtune and each ref/refx skew.

    Every pair runs with the band held by the walk bit of CTRL. The lock
    points in defaults_at also run at the product's reset settings from the
    same BAND, where the walk and re-centring may move the band.
    """
    from damtap.cosim import BAND, CTRL

    runs, notes = [], []
    for vtune in vtunes:
        band, hz = lock_reference(table, vtune, temperature)
        for skew in skews:
            variants = [("held", [(CTRL, CTRL_BAND_HELD), (BAND, band)])]
            if any(abs(vtune - value) < 1e-9 for value in defaults_at):
                variants.append(("default", [(BAND, band)]))
            for settings, writes in variants:
                name = skew_name(vtune, skew, settings, prefix)
                runs.append({"name": name, "frequency_hz": hz, "temperature_c": float(temperature), "band": band,
                             "vtune_v": table.vdd / 2, "duty_error_ps": float(skew),
                             "expected_cycles": LOCK_CYCLES + HOLD_CYCLES + 64, "half_periods": True,
                             "ops": _start(writes) + _after_lock()})
                notes.append({"name": name, "vtune_v": vtune, "skew_ps": skew, "settings": settings, "band": band,
                              "frequency_hz": hz})
    return runs, notes


def crossing_run(table, temperature, frequency=FREQUENCY):
    """The product's reset settings at the corner, to lock and then 10 us held at the temperature."""
    return {"name": "crossing", "frequency_hz": float(frequency), "temperature_c": float(temperature), "band": 3,
            "vtune_v": table.vdd / 2, "expected_cycles": LOCK_CYCLES + HOLD_CYCLES + 64, "half_periods": True,
            "ops": _start() + _after_lock()}


# Figures of a run in lock

def refresh_counts(up, down):
    """Grants of each sign in two 0/1 series; a grant that asks both ways is garbled."""
    up = closed_loop._flags(up, "refresh_up")
    down = closed_loop._flags(down, "refresh_dn")
    if up.size != down.size:
        raise MeasureError("refresh series differ in length")
    if np.any((up == 1) & (down == 1)):
        raise MeasureError("a cycle grants a refresh of both signs")
    return len(closed_loop.refresh_pulses(up)), len(closed_loop.refresh_pulses(down))


def held_figures(record, hold_cycles=HOLD_CYCLES):
    """Lock, its time and band, and the figures of the window held after lock.

    Errors are those at the ref edges (p-halves) of the window. A run that
    never locks gives locked = 0 and the state it ended in.
    """
    from damtap import cosim

    figures = {"locked": 0, "error_bit": int(record.error[-1]), "final_band": int(record.band[-1]),
               "final_vtune_v": float(record.arrays["model_vtune_v"][-1]), "final_state": int(record.state[-1])}
    if not record.conditions.get("lock", False):
        return figures
    first = record.mark("hold")
    last = first + hold_cycles
    if last > record.controls.size:
        raise MeasureError(f"{record.name} holds {record.controls.size - first} cycles after lock, not {hold_cycles}")
    span = slice(first, last)
    halves = record.arrays.get("half_error_ps")
    if halves is None or halves.size < 8 * last:
        raise MeasureError(f"{record.name} has no half-period errors over its held window")
    errors = halves[8 * first:8 * last][1::2]
    ups, downs = refresh_counts(record.bit(cosim.REFRESH_UP)[span], record.bit(cosim.REFRESH_DN)[span])
    figures.update({
        "locked": 1,
        "lock_ns": closed_loop.lock_time_ns(record.time_ns, record.lock, record.release_cycle * cosim.CYCLE_NS),
        "band": int(record.band[first]),
        "vtune_v": float(np.mean(record.arrays["model_vtune_v"][span])),
        "mean_error_ps": float(np.mean(errors)),
        "ripple_pp_ps": closed_loop.ripple_pp_ps(errors),
        "worst_error_ps": closed_loop.worst_error_ps(errors),
        "refresh_up": ups,
        "refresh_dn": downs,
        "band_changes": closed_loop.count_changes(record.band[span]),
        "lock_losses": closed_loop.count_losses(record.lock[span]) + (0 if record.lock[first] else 1),
        "held_ns": hold_cycles * cosim.CYCLE_NS,
        "duty": record.read("duty"),
    })
    return figures


# Refresh capacity from the model's tables

def d16_gain_ps_per_mv(table, band, vtune, temperature, step_v=GAIN_STEP_V):
    arrays = table.model_arrays()

    def d16(v):
        return model.line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"], band, v,
                                 float(temperature))[0]

    return abs(d16(vtune + step_v) - d16(vtune - step_v)) / (2 * step_v * 1e3)


def worst_leakage_uv_per_ns(table, temperature, vtunes):
    """Leakage slope of largest magnitude at the given vtunes, sign kept, from the model's table."""
    arrays = table.model_arrays()
    values = [float(model.leakage_rate(arrays["leakage"], arrays["leakage_temperatures"], arrays["leakage_vtunes"],
                                       float(v), float(temperature))) * 1e6 for v in vtunes]
    return closed_loop.worst_error_ps(values)


def refresh_capacity(table, temperature, window, interval_ns=REFRESH_INTERVAL_NS, points=41):
    """Refresh capacity, worst leakage drift of the line and their ratio over a vtune window (shares of vdd).

    The capacity is the smallest fast-mode step of any band over the longest
    refresh interval. The worst drift is the largest leakage slope in the
    window times the largest d16 gain of any band there, as the pump
    document takes it. Returns fs/ns, fs/ns and the ratio.
    """
    if not 0 < window[0] < window[1] < 1:
        raise MeasureError(f"window {window} is not a rising pair of shares of vdd")
    if not interval_ns > 0:
        raise MeasureError(f"refresh interval must be positive, not {interval_ns}")
    vtunes = np.linspace(window[0], window[1], points) * table.vdd
    smallest = min(model.step_extremes(table, band, temperature, window)[1] for band in range(table.bands))
    gain = max(d16_gain_ps_per_mv(table, band, v, temperature) for band in range(table.bands) for v in vtunes)
    leakage = abs(worst_leakage_uv_per_ns(table, temperature, vtunes))
    capacity = smallest / interval_ns * 1e3
    drift = leakage * 1e-3 * gain * 1e3
    return capacity, drift, capacity / drift if drift > 0 else float("inf")


def fine_drift_ps_per_us(table, band, vtune, temperature, frequency=FREQUENCY, cycles=HOLD_CYCLES):
    """Error drift of the model held in fine mode with every refresh withheld, from a start at band and vtune.

    The slope is fitted to the errors at the ref edges, so it is the drift
    that leakage alone puts on the line there, which refresh must outrun.
    """
    if int(cycles) < 2:
        raise MeasureError("the drift needs two or more logic cycles")
    loop = model.LoopModel(table, frequency, temperature, band, vtune, half_periods=True)
    controls = (int(band), 0, 1, 1, 0, 0)
    model.drive(loop, lambda pd_a, pd_b, lol_hit: controls, cycles)
    halves = loop.half_record()
    times, errors = halves["time_ns"][1::2], halves["error_ps"][1::2]
    return float(np.polyfit(times, errors, 1)[0] * 1e3)
