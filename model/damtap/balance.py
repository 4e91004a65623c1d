"""Balance search of the cycles bench: the phase error where early_a flips, from measured probe runs."""

import math

import numpy as np

from damtap.measure import MeasureError


def flip_bracket(probes):
    """Errors (ps) between which early_a flips, as (low, high); an open side is -inf or inf.

    probes are (vtune, error_ps, fast) with fast = early_a read 1, the line
    fast. A fast probe lies below the flip and a slow one above it, so the
    flip lies between the largest fast error and the smallest slow error.
    """
    if not probes:
        raise MeasureError("no balance probes")
    fast = [error for _, error, is_fast in probes if is_fast]
    slow = [error for _, error, is_fast in probes if not is_fast]
    if not all(math.isfinite(error) for error in fast + slow):
        raise MeasureError(f"non-finite probe error in {probes}")
    low = max(fast) if fast else -math.inf
    high = min(slow) if slow else math.inf
    if low >= high:
        raise MeasureError(f"early_a reads fast at {low:.3f} ps and slow at {high:.3f} ps, against its order")
    return low, high


def vtune_for_error(probes, error_ps):
    """vtune at which the deck's error is error_ps, linear between the probes and beyond the end ones.

    The error must fall as vtune rises at every probe, since a higher vtune
    speeds the line.
    """
    points = sorted({(float(vtune), float(error)) for vtune, error, _ in probes})
    if len(points) < 2:
        raise MeasureError("two probes or more are needed to place a vtune")
    vtune = np.array([point[0] for point in points])
    error = np.array([point[1] for point in points])
    if np.any(np.diff(vtune) <= 0) or np.any(np.diff(error) >= 0):
        raise MeasureError(f"probe errors do not fall as vtune rises: {points}")
    # np.interp wants a rising abscissa, so walk the probes from high vtune
    vtune, error = vtune[::-1], error[::-1]
    if error_ps < error[0]:
        pair = slice(0, 2)
    elif error_ps > error[-1]:
        pair = slice(-2, None)
    else:
        return float(np.interp(error_ps, error, vtune))
    (v0, v1), (e0, e1) = vtune[pair], error[pair]
    return float(v0 + (error_ps - e0) * (v1 - v0) / (e1 - e0))


def next_target(low, high, resolution_ps, centre_ps=0.0):
    """Error (ps) for the next probe, or None when the bracket is narrow enough.

    Probes go one at a time and step 0.8 of the resolution at least, so
    that a probe landing a little off its aim still closes the bracket. With
    one side open the probe goes past the expected flip (centre_ps) or a step
    beyond the closed side, whichever lies further on. A closed bracket up to
    1.6 resolutions wide is halved. A wider one is probed at the expected
    flip, kept a step inside both sides.
    """
    if resolution_ps <= 0 or math.isnan(low) or math.isnan(high) or low >= high:
        raise MeasureError(f"bad bracket {low} to {high} or resolution {resolution_ps}")
    if math.isinf(low) and math.isinf(high):
        raise MeasureError("the bracket needs one closed side")
    if high - low <= resolution_ps:
        return None
    spacing = 0.8 * resolution_ps
    if math.isinf(low):
        return min(high - spacing, centre_ps - spacing / 2)
    if math.isinf(high):
        return max(low + spacing, centre_ps + spacing / 2)
    if high - low <= 2 * spacing:
        return (low + high) / 2
    return min(max(centre_ps, low + spacing), high - spacing)


def vtune_toward(probe, error_ps, gain_ps_per_v):
    """vtune for error_ps from one probe and a gain, where only one probe is known yet.

    The error falls as vtune rises, so the gain is the magnitude of the slope.
    """
    vtune, error, _ = probe
    if not gain_ps_per_v > 0 or not math.isfinite(gain_ps_per_v):
        raise MeasureError(f"gain {gain_ps_per_v} ps/V cannot place a probe")
    if not math.isfinite(error):
        raise MeasureError(f"non-finite probe error {error}")
    return float(vtune + (error - error_ps) / gain_ps_per_v)
