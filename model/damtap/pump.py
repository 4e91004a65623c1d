"""Measurements for the pump, its pulse generator and the reference buffer."""

import numpy as np

from damtap.measure import MeasureError, _checked, crossings


def ideal_up_step(vdd, v, cup, cint):
    """Rise of vtune from one share of a reservoir precharged to vdd."""
    if cup <= 0 or cint <= 0:
        raise MeasureError("capacitances must be positive")
    return (vdd - v) * cup / (cup + cint)


def ideal_dn_step(v, cdn, cint):
    """Fall of vtune from one share of a reservoir discharged to vss."""
    if cdn <= 0 or cint <= 0:
        raise MeasureError("capacitances must be positive")
    return v * cdn / (cdn + cint)


def value_at(t, v, when):
    """Linearly interpolated value of v at time when, inside the record."""
    t, v = _checked(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record")
    return float(np.interp(when, t, v))


def share_time_constant(t, reservoir, vtune, start):
    """Time constant of the reservoir-to-vtune difference after start.

    Taken between the 1/e and 1/e**3 points of the decay, so the turn-on
    edge of the switch and its coupling do not enter.
    """
    t, reservoir = _checked(t, reservoir)
    _, vtune = _checked(t, vtune)
    initial = value_at(t, reservoir, start) - value_at(t, vtune, start)
    if initial == 0:
        raise MeasureError("reservoir and vtune are equal when the share starts")
    later = t >= start
    ratio = (reservoir[later] - vtune[later]) / initial
    times = t[later]
    one = crossings(times, ratio, np.exp(-1.0), "fall")
    three = crossings(times, ratio, np.exp(-3.0), "fall")
    if one.size == 0 or three.size == 0:
        raise MeasureError("the share does not decay to 1/e**3 in the record")
    return float((three[0] - one[0]) / 2.0)


def drift_rate(t, v, start, end):
    """Least-squares slope of v over [start, end] in V/s."""
    t, v = _checked(t, v)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three samples in the drift window")
    slope, _ = np.polyfit(t[inside], v[inside], 1)
    return float(slope)


def pulses(t, v, level, active="high"):
    """(start, end) of every complete pulse where v is beyond level."""
    if active not in ("high", "low"):
        raise MeasureError(f"unknown pulse polarity {active!r}")
    leading, trailing = ("rise", "fall") if active == "high" else ("fall", "rise")
    starts = crossings(t, v, level, leading)
    ends = crossings(t, v, level, trailing)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append((float(start), float(later[0])))
    return found


def half_period_slots(events, start, half_period):
    """Half-period index and offset within it for each pulse start."""
    if half_period <= 0:
        raise MeasureError("half period must be positive")
    placed = []
    for begin, end in events:
        index = int(np.floor((begin - start) / half_period))
        placed.append((index, begin - start - index * half_period, end - begin))
    return placed


def duty_cycle(t, v, level):
    """Mean high time over mean period, from complete cycles."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("need at least two rising edges for a duty cycle")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("clock has no single falling edge inside a cycle")
        highs.append((fall[0] - first) / (second - first))
    return float(np.mean(highs))


def differential_duty(t, true, complement):
    """Duty cycle of the pair, from the crossings of true and complement."""
    t, true = _checked(t, true)
    _, complement = _checked(t, complement)
    return duty_cycle(t, true - complement, 0.0)


def transition_time(t, v, vdd, edge="rise"):
    """Mean 20 to 80 % transition time of the rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    first, last = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    starts = crossings(t, v, first, edge)
    ends = crossings(t, v, last, edge)
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no complete {edge} edge")
    return float(np.mean(times))


def paired_delay(t, source, target, level, source_edge="rise", target_edge="rise", after=0.0):
    """Mean time from each source edge after a given time to the next target edge."""
    launches = crossings(t, source, level, source_edge)
    arrivals = crossings(t, target, level, target_edge)
    launches = launches[launches >= after]
    if launches.size == 0:
        raise MeasureError("no source edge in the window")
    delays = []
    for launch in launches:
        later = arrivals[arrivals >= launch]
        if later.size == 0:
            continue
        delays.append(later[0] - launch)
    if not delays:
        raise MeasureError("no target edge follows a source edge")
    return float(np.mean(delays))


def crossing_skew(t, true, complement, level, after=0.0):
    """Worst mean offset between a true edge and the opposite complement edge.

    The sign is that of the complement edge minus the true edge, for the
    rising and the falling true edge separately; the larger magnitude is
    returned.
    """
    rising = paired_delay(t, true, complement, level, "rise", "fall", after)
    falling = paired_delay(t, true, complement, level, "fall", "rise", after)
    early_rising = -paired_delay(t, complement, true, level, "fall", "rise", after)
    early_falling = -paired_delay(t, complement, true, level, "rise", "fall", after)
    # Each edge pair is found from whichever side leads, so a small negative
    # skew is not read as nearly a whole half period.
    rising = rising if abs(rising) < abs(early_rising) else early_rising
    falling = falling if abs(falling) < abs(early_falling) else early_falling
    return rising if abs(rising) >= abs(falling) else falling
