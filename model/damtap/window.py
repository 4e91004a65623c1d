"""Centre window of the re-centring: duty share against vtune, band coverage and heating room."""

import numpy as np

from damtap.measure import MeasureError


# The share switches and wire add about half a femtofarad to each reservoir: with
# 2 fF in each, an event moved vtune by 1.9e-3 (up) and 1.8e-3 (down) of its gap
# to the rail at tt (step sweep, schematic), against 1.48e-3 for 2 fF alone.
RESERVOIR_PARASITIC = 0.5e-15


def reservoir_ratio(cup, cdn, parasitic=RESERVOIR_PARASITIC):
    """a_dn / a_up of the pump from its reservoir values in F."""
    if not (cup > 0 and cdn > 0 and parasitic >= 0):
        raise MeasureError(f"reservoirs must be positive, not {cup} and {cdn}")
    return (cdn + parasitic) / (cup + parasitic)


def duty_share(vtune_share, ratio):
    """Share of up decisions at which fast mode balances at vtune_share of vdd.

    ratio is the down-event share a_dn over the up-event share a_up (about
    cdn/cup), so N_up a_up (vdd - v) = N_dn a_dn v.
    """
    s = np.asarray(vtune_share, dtype=float)
    if not ratio > 0:
        raise MeasureError(f"reservoir ratio must be positive, not {ratio}")
    if np.any((s < 0) | (s > 1)):
        raise MeasureError("vtune shares must lie between 0 and 1")
    return ratio * s / ((1 - s) + ratio * s)


def vtune_share(duty, ratio):
    """vtune (share of vdd) at which fast mode balances with the given share of up decisions."""
    y = np.asarray(duty, dtype=float)
    if not ratio > 0:
        raise MeasureError(f"reservoir ratio must be positive, not {ratio}")
    if np.any((y < 0) | (y > 1)):
        raise MeasureError("duty shares must lie between 0 and 1")
    return y / (ratio * (1 - y) + y)


def _curve(vtune, d16_ps):
    vtune = np.asarray(vtune, dtype=float)
    d16 = np.asarray(d16_ps, dtype=float)
    if vtune.ndim != 1 or vtune.size < 2 or d16.shape != vtune.shape:
        raise MeasureError("a curve needs two or more vtunes and one d16 each")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(d16))):
        raise MeasureError("a curve holds non-finite values")
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("curve vtunes must rise")
    if np.any(np.diff(d16) >= 0):
        raise MeasureError("d16 must fall as vtune rises")
    return vtune, d16


def lock_vtune(vtune, d16_ps, half_period_ps):
    """vtune at which d16 equals half the period, linear between points; None outside the curve."""
    vtune, d16 = _curve(vtune, d16_ps)
    if not d16[-1] <= half_period_ps <= d16[0]:
        return None
    return float(np.interp(half_period_ps, d16[::-1], vtune[::-1]))


def window_bands(curves, vdd, window, frequency_hz):
    """Bands whose lock point lies inside the window (shares of vdd), with those lock points in V."""
    low, high = window
    if not 0 <= low < high <= 1:
        raise MeasureError(f"window {low} to {high} does not lie inside the supply")
    half = 0.5e12 / frequency_hz
    found = {}
    for band, (vtune, d16) in sorted(curves.items()):
        point = lock_vtune(vtune, d16, half)
        if point is not None and low * vdd <= point <= high * vdd:
            found[band] = point
    return found


def coverage_gaps(curves, vdd, window, frequencies_hz):
    """Frequencies at which no band locks inside the window."""
    return [float(f) for f in frequencies_hz if not window_bands(curves, vdd, window, f)]


def heating_room_pct(vtune, d16_ps, lock_v, top_v=None):
    """How much faster (%) the line can still get from lock_v, up to top_v (the curve's end by default)."""
    vtune, d16 = _curve(vtune, d16_ps)
    top = vtune[-1] if top_v is None else top_v
    if not vtune[0] <= lock_v <= top <= vtune[-1]:
        raise MeasureError(f"lock {lock_v} and top {top} must lie inside the curve, lock first")
    at_lock = float(np.interp(lock_v, vtune, d16))
    return 100 * (at_lock - float(np.interp(top, vtune, d16))) / at_lock


def curves_at(tables, temperatures, temperature):
    """d16 curves {band: (vtune, d16)} at a temperature, linear between line tables at temperatures."""
    if len(tables) != len(temperatures) or len(tables) < 2 or np.any(np.diff(temperatures) <= 0):
        raise MeasureError("need two or more line tables at rising temperatures")
    vtune = np.asarray(tables[0]["vtune_v"], dtype=float)
    if any(not np.allclose(table["vtune_v"], vtune) for table in tables):
        raise MeasureError("the line tables lie on different vtune grids")
    curves = {}
    for band in tables[0]["bands"]:
        try:
            layer = np.array([table["bands"][band]["d16_ps"] for table in tables], dtype=float)
        except KeyError:
            raise MeasureError(f"band {band} is missing from a line table") from None
        if layer.shape != (len(tables), vtune.size):
            raise MeasureError(f"band {band} does not match the vtune grid")
        curves[band] = (vtune, np.array([np.interp(temperature, temperatures, layer[:, point])
                                         for point in range(vtune.size)]))
    return curves


def ramp_room(before, after, vdd, window, frequency_hz, reach=(0.1, 0.9)):
    """Room left at the end of a ramp for every band that locks inside the window before it.

    before and after are curves at the ramp's two temperatures. The room is
    how far (%) the line could still move the way the ramp pushes it at the
    end of reach: faster for heating (after slower than before), slower for
    cooling. Returns {band: (lock vtune before, room, lock vtune after or None)}.
    """
    half = 0.5e12 / frequency_hz
    rooms = {}
    for band, point in window_bands(before, vdd, window, frequency_hz).items():
        vtune, d16 = after[band]
        heating = float(np.interp(point, *after[band])) > half
        edge = (reach[1] if heating else reach[0]) * vdd
        end = float(np.interp(edge, vtune, d16))
        room = 100 * (half - end) / half if heating else 100 * (end - half) / half
        rooms[band] = (point, room, lock_vtune(vtune, d16, half))
    return rooms
