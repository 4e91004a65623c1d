"""Phase error, lock and correction figures of the closed loop."""

import numpy as np

from damtap.measure import MeasureError, crossings


def phase_errors(t, ref, n16, vdd):
    """Error of each n16 rising edge against the nearest rising ref edge.

    Returns the ref edge times and e = t(n16) - t(ref) in seconds. A positive
    error means the line is slow.
    """
    ref_edges = crossings(t, ref, vdd / 2, "rise")
    tap_edges = crossings(t, n16, vdd / 2, "rise")
    if ref_edges.size < 2 or tap_edges.size < 1:
        raise MeasureError("too few ref or n16 edges for a phase error")
    period = np.median(np.diff(ref_edges))
    times, errors = [], []
    for edge in tap_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        error = edge - nearest
        if abs(error) < period / 2:
            times.append(nearest)
            errors.append(error)
    if not errors:
        raise MeasureError("no n16 edge lies within half a period of a ref edge")
    return np.array(times), np.array(errors)


def ripple_pp(times, errors, start, least=2):
    """Peak-to-peak of the error from start on, over at least least errors."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise MeasureError("times and errors differ in shape")
    window = errors[times >= start]
    if window.size < max(2, least):
        raise MeasureError(f"{window.size} errors after {start:g} s, fewer than {max(2, least)}")
    return float(window.max() - window.min())


def settling_time(times, errors, start, band, group=1, hold=3):
    """Time from start until the error, averaged over groups of edges, stays within band of its final value.

    At least hold groups must lie inside the band at the end of the record.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise MeasureError("times and errors differ in shape")
    if group < 1 or band <= 0:
        raise MeasureError("group and band must be positive")
    keep = times >= start
    times, errors = times[keep], errors[keep]
    count = errors.size // group
    if count < 2:
        raise MeasureError("too few edges after the start to judge settling")
    averages = errors[: count * group].reshape(count, group).mean(axis=1)
    group_times = times[: count * group].reshape(count, group)[:, 0]
    final = averages[-1]
    outside = np.nonzero(np.abs(averages - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] > count - 1 - hold:
        raise MeasureError("the error has not settled by the end of the run")
    return float(group_times[outside[-1] + 1] - start)


def first_high(t, v, level, start=0.0):
    """First time at or after start that v is above level, or None."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value arrays differ in shape")
    index = np.nonzero((v > level) & (t >= start))[0]
    return None if index.size == 0 else float(t[index[0]])


def held_high(t, v, level, start):
    """True when v stays above level from start to the end of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value arrays differ in shape")
    window = v[t >= start]
    if window.size == 0:
        raise MeasureError(f"no samples after {start:g} s")
    return bool(np.all(window > level))


def static_error(errors, decisions):
    """Mean error across observed decision flips, which must occur in both directions.

    errors[i] is the phase error at cycle i and decisions[i] the detector's
    output sampled in that cycle (1 = line fast). The loop's lock point lies
    between the errors of two cycles whose decisions differ.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape or errors.ndim != 1:
        raise MeasureError("errors and decisions differ in shape")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    change = np.nonzero(decisions[1:] != decisions[:-1])[0]
    rising = change[decisions[change + 1] == 1]
    falling = change[decisions[change + 1] == 0]
    if rising.size == 0 or falling.size == 0:
        raise MeasureError(
            f"decisions flipped {rising.size} times to fast and {falling.size} times to slow; "
            "both directions are needed"
        )
    points = (errors[change] + errors[change + 1]) / 2
    return float(points.mean())


def correction_check(decisions, up_events, down_events, vtune_steps):
    """Each decision gives one pump event of its own sign.

    decisions: per half period, 1 = line fast (vtune must fall).
    up_events, down_events: count of share pulses seen in each half period.
    vtune_steps: vtune change over each half period.
    Returns (ok, text).
    """
    decisions = np.asarray(decisions)
    up_events = np.asarray(up_events)
    down_events = np.asarray(down_events)
    vtune_steps = np.asarray(vtune_steps, dtype=float)
    shapes = {decisions.shape, up_events.shape, down_events.shape, vtune_steps.shape}
    if len(shapes) != 1 or decisions.ndim != 1 or decisions.size == 0:
        raise MeasureError("decision, event and step arrays differ in shape or are empty")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    expected_up = (decisions == 0).astype(int)
    expected_down = (decisions == 1).astype(int)
    bad_count = np.nonzero((up_events != expected_up) | (down_events != expected_down))[0]
    sign = np.where(decisions == 1, -1.0, 1.0)
    bad_sign = np.nonzero(np.sign(vtune_steps) != sign)[0]
    if bad_count.size:
        return False, f"event count differs from the decision in half periods {bad_count.tolist()}"
    if bad_sign.size:
        return False, f"vtune moved against the decision in half periods {bad_sign.tolist()}"
    return True, "every half period has one event of the decided sign"


def sample(t, v, times):
    """Values of v at the given times, by linear interpolation inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value arrays differ in shape")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(times, t, v)


def half_periods(t, ref, refx, vdd):
    """Start times of every half period: rising ref and rising refx edges, in order, with their kind."""
    starts_p = crossings(t, ref, vdd / 2, "rise")
    starts_n = crossings(t, refx, vdd / 2, "rise")
    if starts_p.size < 2 or starts_n.size < 1:
        raise MeasureError("too few ref or refx edges")
    starts = np.concatenate([starts_p, starts_n])
    kinds = np.concatenate([np.zeros(starts_p.size, int), np.ones(starts_n.size, int)])
    order = np.argsort(starts)
    return starts[order], kinds[order]


def pump_activity(t, waves, vdd, period, first=0.0):
    """Decision, share events and vtune step for every whole half period after first.

    waves holds ref, refx, early_a, early_b, upx, dn and vtune sampled at t.
    The p half follows a rising ref and uses early_a; the n half follows a
    rising refx and uses early_b.
    """
    for key in ("ref", "refx", "early_a", "early_b", "upx", "dn", "vtune"):
        if key not in waves:
            raise MeasureError(f"missing waveform {key}")
    starts, kinds = half_periods(t, waves["ref"], waves["refx"], vdd)
    keep = starts >= first
    starts, kinds = starts[keep], kinds[keep]
    ends = starts + period / 2
    whole = ends <= t[-1]
    starts, kinds, ends = starts[whole], kinds[whole], ends[whole]
    if starts.size == 0:
        raise MeasureError("no whole half period after the start")
    middle = starts + period / 4
    decision_a = sample(t, waves["early_a"], middle) > vdd / 2
    decision_b = sample(t, waves["early_b"], middle) > vdd / 2
    decisions = np.where(kinds == 0, decision_a, decision_b).astype(int)
    up_edges = crossings(t, waves["upx"], vdd / 2, "rise")
    down_edges = crossings(t, waves["dn"], vdd / 2, "rise")
    up = np.array([np.count_nonzero((up_edges >= s) & (up_edges < e)) for s, e in zip(starts, ends)])
    down = np.array([np.count_nonzero((down_edges >= s) & (down_edges < e)) for s, e in zip(starts, ends)])
    steps = sample(t, waves["vtune"], ends) - sample(t, waves["vtune"], starts)
    return {"start": starts, "kind": kinds, "decision": decisions, "up": up, "down": down, "step": steps}


def spacings(t, phases, vdd, cycle_start, period):
    """The 32 adjacent-phase spacings of one cycle, wrap included.

    phases is the list of the 32 phase waveforms in order. The cycle starts at
    the first rising edge of phase 0 after cycle_start, and every other phase
    must rise once within the period that follows (less a sixty-fourth, so
    that phase 31 is not taken for the next phase 0). Spacing j is the time from
    phase j to phase j + 1; the last one wraps to phase 0's next edge.
    """
    if len(phases) != 32:
        raise MeasureError(f"expected 32 phases, got {len(phases)}")
    if period <= 0:
        raise MeasureError("period must be positive")
    guard = period / 64
    phase0 = crossings(t, phases[0], vdd / 2, "rise")
    later = phase0[phase0 >= cycle_start]
    if later.size < 2:
        raise MeasureError(f"phase 0 has fewer than two edges after {cycle_start:g} s")
    start = later[0]
    times = [start]
    for index, wave in enumerate(phases[1:], start=1):
        edges = crossings(t, wave, vdd / 2, "rise")
        inside = edges[(edges > start - guard) & (edges < start + period - guard)]
        if inside.size != 1:
            raise MeasureError(f"phase {index} rises {inside.size} times in the cycle from {start:g} s")
        times.append(inside[0])
    times.append(later[1])
    return np.diff(np.array(times))


def spacing_error_max(gaps, period):
    """Largest |spacing - period/32| over the 32 adjacent-phase spacings, wraps included."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.shape != (32,):
        raise MeasureError(f"expected 32 spacings, got shape {gaps.shape}")
    if not np.all(np.isfinite(gaps)) or period <= 0:
        raise MeasureError("spacings must be finite and the period positive")
    return float(np.max(np.abs(gaps - period / 32)))


def share_steps(t, vtune, share, vdd, first=0.0, guard=5e-12, next_starts=None, last=None):
    """vtune change over every whole share pulse that starts after first (and before last, when given).

    vtune is read guard before the pulse rises and again guard before the
    next share of either kind rises (next_starts, default this signal's own
    rises), because in the whole deck vtune keeps moving for some 40 ps after
    a share closes while the reference edge crosses the first elements. A
    pulse with no later share is left out. Returns the steps in volts and
    vtune before each, in pulse order.
    """
    t = np.asarray(t, dtype=float)
    rises = crossings(t, share, vdd / 2, "rise")
    falls = crossings(t, share, vdd / 2, "fall")
    starts = rises if next_starts is None else np.sort(np.asarray(next_starts, dtype=float))
    steps, levels = [], []
    chosen = rises[rises >= first] if last is None else rises[(rises >= first) & (rises < last)]
    for rise in chosen:
        closing = falls[falls > rise]
        following = starts[starts > rise]
        if closing.size == 0 or following.size == 0 or following[0] - guard < closing[0] + guard:
            continue
        before, after = sample(t, vtune, [rise - guard, following[0] - guard])
        steps.append(after - before)
        levels.append(before)
    return np.array(steps), np.array(levels)


def share_events(t, vtune, upx, dn, vdd, first=0.0, last=None):
    """Every whole up and down share that opens from first on (and before last): vtune steps and vtune before each, in volts."""
    starts = np.concatenate([crossings(t, upx, vdd / 2, "rise"), crossings(t, dn, vdd / 2, "rise")])
    up, up_levels = share_steps(t, vtune, upx, vdd, first, next_starts=starts, last=last)
    down, down_levels = share_steps(t, vtune, dn, vdd, first, next_starts=starts, last=last)
    return {"up": up, "up_levels": up_levels, "down": down, "down_levels": down_levels}


def event_steps(t, vtune, upx, dn, vdd, first=0.0):
    """Mean |vtune step| of the up and of the down share events, and mean vtune before them, in volts."""
    events = share_events(t, vtune, upx, dn, vdd, first)
    up, up_levels, down, down_levels = (events[key] for key in ("up", "up_levels", "down", "down_levels"))
    if up.size == 0 or down.size == 0:
        raise MeasureError(f"{up.size} whole up and {down.size} whole down events; both kinds are needed")
    return {
        "up": float(np.mean(np.abs(up))),
        "down": float(np.mean(np.abs(down))),
        "vtune": float(np.mean(np.concatenate([up_levels, down_levels]))),
        "count_up": int(up.size),
        "count_down": int(down.size),
    }


def step_at_vtune(events, vdd, vtune):
    """Step an event of each sign at one vtune, from every event's own share ratio.

    An up share moves vtune by (vdd - v) cup/(cup + C) and a down share by
    v cdn/(cdn + C), with v the level just before it. So each event gives its
    ratio from its own v, and the mean ratio of each sign is taken back to
    vtune. Two runs whose events lie at different levels can then be compared
    at one vtune. events is what share_events returns. Steps are in volts.
    """
    if not 0 < vdd or not 0 < vtune < vdd:
        raise MeasureError(f"vtune {vtune} V must lie inside a supply of {vdd} V")
    ratios = {}
    for kind, sign in (("up", 1.0), ("down", -1.0)):
        try:
            steps = np.asarray(events[kind], dtype=float)
            levels = np.asarray(events[f"{kind}_levels"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"garbled {kind} events") from None
        if steps.ndim != 1 or steps.shape != levels.shape:
            raise MeasureError(f"{kind} steps and levels differ in shape")
        if steps.size == 0:
            raise MeasureError(f"no whole {kind} event to read the step from")
        if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(levels))):
            raise MeasureError(f"non-finite {kind} step or level")
        if np.any(levels <= 0) or np.any(levels >= vdd):
            raise MeasureError(f"a {kind} event starts outside the supply")
        if np.any(sign * steps <= 0):
            raise MeasureError(f"a {kind} share moved vtune against its sign")
        swing = vdd - levels if sign > 0 else levels
        ratios[kind] = (sign * steps / swing, levels)
    up_ratio, up_levels = ratios["up"]
    down_ratio, down_levels = ratios["down"]
    return {
        "up": float(np.mean(up_ratio) * (vdd - vtune)),
        "down": float(np.mean(down_ratio) * vtune),
        "up_ratio": float(np.mean(up_ratio)),
        "down_ratio": float(np.mean(down_ratio)),
        "count_up": int(up_ratio.size),
        "count_down": int(down_ratio.size),
        "up_levels": (float(up_levels.min()), float(up_levels.max())),
        "down_levels": (float(down_levels.min()), float(down_levels.max())),
        "vtune": float(vtune),
    }


def common_step(events, vdd, vtune, line_vtune, d16_ps):
    """step_at_vtune with each step also in ps of line delay, through the gain of one band's d16 curve at vtune.

    The gain comes from the monotone cubic through the curve, as in the
    pump's step table.
    """
    from damtap import pump

    figures = step_at_vtune(events, vdd, vtune)
    table = {"vtune_v": list(np.asarray(line_vtune, dtype=float)), "bands": {0: {"d16_ps": d16_ps}}}
    gain = pump.line_gain_ps_per_mv(table, 0, vtune)
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"the line's gain at {vtune:.3f} V reads {gain} ps/mV")
    figures["gain_ps_per_mv"] = gain
    figures["up_ps"] = figures["up"] * 1e3 * gain
    figures["down_ps"] = figures["down"] * 1e3 * gain
    return figures


def common_step_lines(figures):
    """Printed figures of common_step, the same names in every bench."""
    up_low, up_high = figures["up_levels"]
    down_low, down_high = figures["down_levels"]
    return [
        f"common_step_vtune_mv = {figures['vtune'] * 1e3:.1f}",
        f"common_step_up_mv = {figures['up'] * 1e3:.4f}",
        f"common_step_dn_mv = {figures['down'] * 1e3:.4f}",
        f"common_step_up_ps = {figures['up_ps']:.4f}",
        f"common_step_dn_ps = {figures['down_ps']:.4f}",
        f"common_step_gain_ps_per_mv = {figures['gain_ps_per_mv']:.4f}",
        f"common_step_up_events = {figures['count_up']}",
        f"common_step_dn_events = {figures['count_down']}",
        f"# common step: up events from {up_low * 1e3:.1f} to {up_high * 1e3:.1f} mV, "
        f"down events from {down_low * 1e3:.1f} to {down_high * 1e3:.1f} mV",
    ]


def chain_delays(t, source, taps, vdd, start):
    """Rising delay of every stage of a chain: the first source edge at or after start, then each tap's next edge."""
    times = []
    previous = start
    for index, wave in enumerate([source] + list(taps)):
        edges = crossings(t, wave, vdd / 2, "rise")
        later = edges[edges >= previous]
        if later.size == 0:
            raise MeasureError(f"chain input {index} has no rising edge after {previous:g} s")
        times.append(later[0])
        previous = later[0]
    return np.diff(np.array(times))


def element_errors(tau_p, tau_n, settled):
    """Each element's delay less the mean of the elements from index settled on, worst of the two sides.

    Returns the errors and that mean.
    """
    tau_p = np.asarray(tau_p, dtype=float)
    tau_n = np.asarray(tau_n, dtype=float)
    if tau_p.shape != tau_n.shape or tau_p.ndim != 1 or not 0 < settled < tau_p.size:
        raise MeasureError("element delays differ in shape or leave no settled elements")
    if not (np.all(np.isfinite(tau_p)) and np.all(np.isfinite(tau_n))):
        raise MeasureError("element delays must be finite")
    rest = float(np.concatenate([tau_p[settled:], tau_n[settled:]]).mean())
    errors = np.where(np.abs(tau_p - rest) >= np.abs(tau_n - rest), tau_p - rest, tau_n - rest)
    return errors, rest
