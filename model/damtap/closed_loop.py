"""Figures of dll_ctrl closed around the loop model: lock time, drift, ripple and step response."""

import numpy as np

from damtap import top
from damtap.measure import MeasureError

FREQUENCY = 2.0e9
LOCK_DISTANCE_PS = 80.0
RAMP_CYCLES = 1_000_000
RAMP_SPAN_C = 80.0
STEP_PS = 10.0


class UnsettledError(MeasureError):
    """The error never came back within 1/e of a step."""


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
        raise UnsettledError("the error never falls to 1/e of the step")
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
    """The bands nearest lock whose d16 at the preset vtune lies distance_ps or more from T/2, slow side first.

    The loop starts from the preset level, so the error is taken there. A side
    with no such band gives None.
    """
    half = 0.5e12 / frequency
    errors = [d16_at(table, band, table.preset_level_v, temperature) - half for band in range(table.bands)]
    slow = [band for band, error in enumerate(errors) if error >= distance_ps]
    fast = [band for band, error in enumerate(errors) if error <= -distance_ps]
    pick_slow = min(slow, key=lambda band: errors[band]) if slow else None
    pick_fast = max(fast, key=lambda band: errors[band]) if fast else None
    return pick_slow, pick_fast, errors


def operating_band(table, temperature, frequency=FREQUENCY, target=None):
    """The band whose d16 crosses T/2 nearest the target vtune (mid-vtune by default)."""
    half = 0.5e12 / frequency
    target = table.vdd / 2 if target is None else float(target)
    best = None
    for band in range(table.bands):
        vtunes, curve = d16_curve(table, band, temperature)
        error = curve - half
        if np.all(error > 0) or np.all(error < 0):
            continue
        crossing = float(np.interp(0.0, error[::-1], vtunes[::-1]))
        distance = abs(crossing - target)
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


# Runs of the model bench

LOCK_CYCLES = 20000
SETTLE_CYCLES = 256
RIPPLE_SKIP_CYCLES = 500
RIPPLE_CYCLES = 3000
RIPPLE_REFRESHES = 10
FAST_CYCLES = 2500
STEP_CYCLES = 400
# CTRL with the walk and re-centring off and fast mode held, other fields at their reset values
CTRL_FAST_HELD = 0x00200221
TEMPERATURE_RANGE = (-40.0, 125.0)
# the specification's ends of the reference range, where the bands run out
RANGE_ENDS = {"ff": 1.8e9, "ss": 2.1e9}


def ramps(corner):
    """(frequency, start, end) of every 80 C ramp at a corner."""
    low, high = TEMPERATURE_RANGE
    middle = (low + high - RAMP_SPAN_C) / 2
    spans = [(low, low + RAMP_SPAN_C), (low + RAMP_SPAN_C, low), (high - RAMP_SPAN_C, high),
             (high, high - RAMP_SPAN_C), (middle, middle + RAMP_SPAN_C)]
    frequencies = [FREQUENCY] + ([RANGE_ENDS[corner]] if corner in RANGE_ENDS else [])
    return [(frequency, start, end) for frequency in frequencies for start, end in spans]


def _spec(name, table, frequency, temperature, ops, expected, half_periods=False):
    return {"name": name, "frequency_hz": float(frequency), "temperature_c": float(temperature), "band": 3,
            "vtune_v": table.vdd / 2, "expected_cycles": int(expected), "half_periods": half_periods, "ops": ops}


def _start(writes=()):
    ops = [{"op": "reset", "cycles": 4}, {"op": "run", "cycles": 3}]
    return ops + [{"op": "write", "address": address, "data": data} for address, data in writes]


def _until_lock(tag="lock"):
    return {"op": "run", "cycles": LOCK_CYCLES, "until": "lock", "tag": tag}


def model_runs(table, corner, temperature):
    """Every cocotb run of the model bench at one corner, with what the figures need to know."""
    from damtap.cosim import BAND, CTRL

    runs, notes = [], {"lock": [], "steps": [], "ramps": []}
    slow, fast, errors = lock_time_bands(table, temperature)
    # a side with no band 80 ps away starts from the end band of that side, and the bench says so
    if slow is None and errors[-1] > 0:
        slow = table.bands - 1
    if fast is None and errors[0] < 0:
        fast = 0
    for side, band in (("slow", slow), ("fast", fast)):
        if band is None:
            notes["lock"].append((side, None, None))
            continue
        name = f"lock_from_{side}_band_{band}"
        runs.append(_spec(name, table, FREQUENCY, temperature,
                          _start([(BAND, band)]) + [_until_lock()], LOCK_CYCLES))
        notes["lock"].append((side, band, errors[band], name))

    band = operating_band(table, temperature)
    notes["band"] = band
    runs.append(_spec("ripple", table, FREQUENCY, temperature,
                      _start([(BAND, band)]) + [_until_lock(), {"op": "run", "cycles": RIPPLE_CYCLES}],
                      RIPPLE_CYCLES + 2000, half_periods=True))

    # the ends of the re-centring's centre window at dll_ctrl's reset values
    for share in top.centre_window():
        half = d16_at(table, band, share * table.vdd, temperature)
        for sign in (1, -1):
            name = f"step_{sign * STEP_PS:+.0f}ps_at_{share:.2f}_vdd"
            ops = _start([(CTRL, CTRL_FAST_HELD), (BAND, band)])
            ops += [{"op": "run", "cycles": FAST_CYCLES}, {"op": "mark", "tag": "step"},
                    {"op": "frequency", "hz": frequency_for(half + sign * STEP_PS)},
                    {"op": "run", "cycles": STEP_CYCLES}]
            runs.append(_spec(name, table, frequency_for(half), temperature, ops, FAST_CYCLES + STEP_CYCLES + 64,
                              half_periods=True))
            # a longer half period makes the line look fast, a negative error
            notes["steps"].append((name, -sign * STEP_PS))

    for frequency, start, end in ramps(corner):
        name = f"ramp_{frequency / 1e9:.1f}GHz_{start:g}C_to_{end:g}C"
        runs.append(_ramp_spec(name, table, frequency, start, end))
        notes["ramps"].append(name)
    return runs, notes


def _ramp_spec(name, table, frequency, start, end, writes=()):
    ops = _start(writes) + [_until_lock(), {"op": "run", "cycles": SETTLE_CYCLES},
                            {"op": "ramp", "from_c": start, "to_c": end, "cycles": RAMP_CYCLES, "tag": "ramp"}]
    return _spec(name, table, frequency, start, ops, RAMP_CYCLES + 4096)


# Acquisitions of the first round that finds where the logic really locks, doubled each round. A round
# costs a start of the simulator in each process, about as much as 500 acquisitions.
ACQUISITIONS = 256
ACQUISITION_ROUNDS = 5


# kept between the y offsets the acquisitions show and the survey's margin
OFFSET_ALLOWANCE = 0.005


def least_room_ramps(table, runs, notes, run_specs, log, logic=None, writes=()):
    """Adds the heating and the cooling ramp with the least tuning room over the whole range.

    The survey on the line tables gives each case the least room of every
    band the logic could lock in with y off its balance within a margin.
    The cases are taken least room first, and the logic's own acquisition
    under cocotb (run_specs) tells the band it really locks in, until no
    case left could have less room than the worst one seen. Each acquisition
    also reads y at lock, and when its offset from the balance comes within
    OFFSET_ALLOWANCE of the margin's ends, the margin is widened and the
    survey taken again. A trial of other settings passes its logic and the
    bus writes that set them after reset.
    """
    from damtap import ramps as least_room
    from damtap.cosim import DUTY

    line = least_room.line_from_tables(table)
    logic = least_room.logic_defaults() if logic is None else logic
    margin = least_room.MARGIN
    found = least_room.survey(line, logic, margin=margin)
    notes["least_room"] = []
    worst = {kind: None for kind in found}
    confirmed, offsets = set(), []
    for round_ in range(ACQUISITION_ROUNDS + 1):
        batch = []
        for kind, cases in found.items():
            waiting = [case for case in cases if (kind, case.frequency_hz, case.start_c) not in confirmed]
            if waiting and (worst[kind] is None or worst[kind].room > waiting[0].bound):
                batch += waiting[:ACQUISITIONS << round_]
        if not batch:
            break
        if round_ == ACQUISITION_ROUNDS:
            raise MeasureError(f"the least-room search did not close in {ACQUISITION_ROUNDS} rounds")
        specs = [_spec(f"acquire_{case.kind}_{round_}_{index}", table, case.frequency_hz, case.start_c,
                       _start(writes) + [_until_lock(), {"op": "read", "address": DUTY, "tag": "duty"}],
                       LOCK_CYCLES) for index, case in enumerate(batch)]
        records = run_specs(specs)
        for case, spec in zip(batch, specs):
            record = records[spec["name"]]
            ramp = _acquired_ramp(line, case, record)
            confirmed.add((case.kind, case.frequency_hz, case.start_c))
            if worst[case.kind] is None or ramp.room < worst[case.kind].room:
                worst[case.kind] = ramp
            if np.isfinite(ramp.room):
                balance = least_room.duty_at(line, case.start_c, ramp.start_vtune)
                offsets.append(record.read("duty") / (2048 * logic.window_length) - balance)
        if offsets and (min(offsets) - OFFSET_ALLOWANCE < margin[0] or max(offsets) + OFFSET_ALLOWANCE > margin[1]):
            margin = (min(margin[0], min(offsets) - OFFSET_ALLOWANCE), max(margin[1], max(offsets) + OFFSET_ALLOWANCE))
            log(f"y read {min(offsets):+.4f} to {max(offsets):+.4f} off its balance at lock, survey again with "
                f"a margin of {margin[0]:+.4f} to {margin[1]:+.4f}")
            found = least_room.survey(line, logic, margin=margin)

    notes["y_offsets"] = (min(offsets), max(offsets)) if offsets else None
    notes["margin"] = margin
    for kind, ramp in worst.items():
        locked = [case.nominal for case in found[kind] if case.nominal is not None]
        paper = min(locked, key=lambda nominal: nominal.room).describe(table.vdd) if locked else "no case locks"
        count = sum(1 for key in confirmed if key[0] == kind)
        log(f"least room on paper: {paper}; {count} acquisitions with dll_ctrl")
        name = f"least_room_{kind}_{ramp.frequency_hz / 1e9:.3f}GHz_{ramp.start_c:g}C_to_{ramp.end_c:g}C"
        runs.append(_ramp_spec(name, table, ramp.frequency_hz, ramp.start_c, ramp.end_c, writes))
        notes["ramps"].append(name)
        notes["least_room"].append((name, ramp, ramp.describe(table.vdd)))
    if offsets:
        log(f"y read {min(offsets):+.4f} to {max(offsets):+.4f} off its balance at lock in {len(offsets)} "
            f"acquisitions, survey margin {margin[0]:+.4f} to {margin[1]:+.4f}")
    notes["unlockable_starts"] = [(case.frequency_hz, case.start_c, case.end_c, case.reason)
                                  for cases in found.values() for case in cases if case.nominal is None]


def _acquired_ramp(line, case, record):
    """The Ramp of a case in the band and at the vtune where the logic locked; no lock gives no room at all."""
    from damtap import ramps as least_room

    if not record.conditions.get("lock", False):
        return least_room.Ramp(kind=case.kind, frequency_hz=case.frequency_hz, start_c=case.start_c,
                               end_c=case.end_c, band=int(record.band[-1]), start_vtune=float("nan"),
                               end_vtune=None, room=-np.inf)
    cycle = record.condition_cycles["lock"] - 1
    return least_room.ramp_in_band(line, case.frequency_hz, case.start_c, case.end_c, int(record.band[cycle]),
                                   float(record.arrays["model_vtune_v"][cycle]))


def split(runs, plans=2):
    """Runs in plans of about equal cycle count, longest first."""
    groups = [[] for _ in range(plans)]
    loads = [0] * plans
    for run in sorted(runs, key=lambda item: -item["expected_cycles"]):
        index = loads.index(min(loads))
        groups[index].append(run)
        loads[index] += run["expected_cycles"]
    return groups


def ripple_figure(record):
    """Peak-to-peak error at the ref edges in lock, over ten refresh grants or more."""
    from damtap import cosim

    if not record.conditions.get("lock", False):
        raise MeasureError("the ripple run never locks")
    first = record.condition_cycles["lock"] + RIPPLE_SKIP_CYCLES
    refreshes = record.bit(cosim.REFRESH_UP)[first:] + record.bit(cosim.REFRESH_DN)[first:]
    grants = len(refresh_pulses(np.minimum(refreshes, 1)))
    if grants < RIPPLE_REFRESHES:
        raise MeasureError(f"the ripple window holds {grants} refresh grants, fewer than {RIPPLE_REFRESHES}")
    errors = record.arrays["half_error_ps"][8 * first:][1::2]
    return ripple_pp_ps(errors), grants, record.controls.size - first


def step_figure(record, step_ps):
    cycle = record.mark("step")
    times = record.arrays["half_time_ns"][1::2]
    errors = record.arrays["half_error_ps"][1::2]
    step_ns = record.arrays["half_time_ns"][8 * cycle]
    return t63_ns(times, errors, step_ns, step_ps)


def ramp_figures(records, names):
    """Worst error, band changes and lock losses over the ramps; a ramp that starts unlocked counts a loss."""
    errors, changes, losses, lines = [], 0, 0, []
    for name in names:
        record = records[name]
        first, last = record.mark("ramp_start"), record.mark("ramp_end")
        if last - first != RAMP_CYCLES:
            raise MeasureError(f"{name} ran {last - first} ramp cycles, not {RAMP_CYCLES}")
        span = slice(first, last)
        worst = worst_error_ps(record.error_ps[span])
        band_changes = count_changes(record.band[span])
        lost = count_losses(record.lock[span]) + (0 if record.lock[first] else 1)
        errors.append(worst)
        changes += band_changes
        losses += lost
        unlocked = (f" (lock lost {first - record.condition_cycles['lock']} cycles or less before the ramp)"
                    if record.conditions.get("lock") else f" (never locked in {LOCK_CYCLES} cycles)")
        vtune = record.arrays.get("model_vtune_v")
        moved = "" if vtune is None else f", vtune {vtune[first]:.3f} to {vtune[last - 1]:.3f} V"
        lines.append(f"{name}: worst error {worst:+.3f} ps, band {int(record.band[first])} to "
                     f"{int(record.band[last - 1])}{moved}, {band_changes} band changes, {lost} lock losses"
                     f"{'' if record.lock[first] else unlocked}")
    return worst_error_ps(errors), changes, losses, lines


def model_bench_figures(table, corner, temperature, folder, report, log, simulator="verilator", workers=2):
    """Lock time, drift, ripple and bandwidth of dll_ctrl closed around the model, printed through report."""
    import time

    from damtap import cosim

    started = time.time()
    runs, notes = model_runs(table, corner, temperature)
    tables_path = cosim.save_tables(table, folder)
    build = cosim.build(folder / "sim", simulator)
    log(f"{simulator} build of dll_ctrl for cocotb took {build['seconds']:.0f} s")
    least_room_ramps(table, runs, notes, lambda specs: cosim.run_plans(build, split(specs, workers),
                                                                      folder / "acquisitions", tables_path, workers),
                     log)
    records = cosim.run_plans(build, split(runs, workers), folder / "runs", tables_path, workers)
    cycles = sum(record.controls.size for record in records.values())
    log(f"{len(records)} cocotb runs in {simulator}, {cycles} logic cycles, {time.time() - started:.0f} s "
        f"in {workers} processes")

    failures = []

    def figure(part, *arguments):
        try:
            part(*arguments)
        except MeasureError as failure:
            log(f"{part.__name__.strip('_')} failed: {failure}")
            failures.append(str(failure))

    figure(_lock_figures, records, notes, report, log)
    figure(_ripple_figures, records, notes, report, log)
    figure(_step_figures, records, notes, report, log)
    figure(_ramp_figures, records, notes, report, log)
    report("closed_loop_seconds", time.time() - started)
    if failures:
        raise MeasureError("; ".join(failures))


def _lock_figures(records, notes, report, log):
    from damtap import cosim

    times, starts = [], []
    for entry in notes["lock"]:
        if entry[1] is None:
            log(f"no band lies on the {entry[0]} side of T/2 at mid-vtune")
            continue
        side, band, error, name = entry
        record = records[name]
        value = lock_time_ns(record.time_ns, record.lock, record.release_cycle * cosim.CYCLE_NS)
        times.append(value)
        starts.append(abs(error))
        short = "" if abs(error) >= LOCK_DISTANCE_PS else f", less than {LOCK_DISTANCE_PS:g} ps: no band lies farther"
        log(f"lock from band {band} ({side} side, d16 - T/2 = {error:+.1f} ps at mid-vtune{short}): {value:.0f} ns, "
            f"locked in band {int(record.band[record.condition_cycles['lock'] - 1])}")
    # at ff every band is fast at 2.0 GHz, so the slow side has no run
    if not times:
        raise MeasureError("no band lies on either side of T/2")
    report("lock_time_ns", max(times))
    report("lock_time_runs", len(times))
    report("lock_time_least_start_error_ps", min(starts))


def _ripple_figures(records, notes, report, log):
    ripple, grants, window = ripple_figure(records["ripple"])
    log(f"ripple in band {notes['band']} over {window} logic cycles holding {grants} refresh grants")
    report("model_ripple_pp_ps", ripple)


def _step_figures(records, notes, report, log):
    """The worst bandwidth of the steps that settle; a step the band cannot follow is counted apart."""
    bandwidths, unsettled = [], 0
    for name, step_ps in notes["steps"]:
        try:
            t63 = step_figure(records[name], step_ps)
        except UnsettledError as failure:
            unsettled += 1
            errors = records[name].arrays["half_error_ps"][1::2]
            log(f"{name}: {failure}, error {errors[-1]:+.2f} ps at the end")
            continue
        bandwidths.append(bandwidth_mhz(t63))
        log(f"{name}: t63 {t63:.2f} ns, {bandwidths[-1]:.1f} MHz")
    report("model_steps_unsettled", unsettled)
    if not bandwidths:
        raise MeasureError("no step settled")
    report("model_bandwidth_mhz", max(bandwidths))


def _ramp_figures(records, notes, report, log):
    for name, case, text in notes.get("least_room", []):
        log(f"{name}: least tuning room with dll_ctrl's acquisition, {text}")
        report(f"drift_{case.kind}_room_pct", max(100 * case.room, -100.0))
    if "unlockable_starts" in notes:
        for frequency, start, end, reason in notes["unlockable_starts"][:5]:
            log(f"no lock on paper at {frequency / 1e9:.3f} GHz and {start:g} C: {reason}")
        report("drift_unlockable_starts", len(notes["unlockable_starts"]))
    worst, changes, losses, lines = ramp_figures(records, notes["ramps"])
    for line in lines:
        log(line)
    report("drift_error_ps", worst)
    report("drift_band_changes", changes)
    report("drift_lock_losses", losses)
