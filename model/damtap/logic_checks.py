"""Runs and checks of the logic bench: dll_ctrl under cocotb, closed around the loop model."""

import numpy as np

from damtap import closed_loop, cosim, top
from damtap.cosim import BAND, CTRL, DUTY, DUTY_WINDOW, ID, LOL_COUNT, STATUS, WINDOWS
from damtap.measure import MeasureError

LOCK_CYCLES = 8000
HOLD_CYCLES = 2000
# counted time for a reference no band reaches: error by then, and no lock before or after
ERROR_CYCLES = 5000
AFTER_ERROR_CYCLES = 2000
SIDE_ERROR_PS = 15.0
# lock point of the just-inside cases, this share of vdd inside the end of the table's vtune window
INSIDE_SHARE = 0.05
# the just-outside cases put T/2 this far beyond the end band's delay, and two more cases as far inside
OUTSIDE_SHARE = 0.01
UNREACHABLE_SHARE = 0.2
SATURATION_TRIPS = 65540
# the beyond-rail case wants this much room on each side of T/2, in ps
BEYOND_RAIL_MARGIN_PS = 0.5
# With a_dn/a_up near 1.9, y at 0.7 of vdd is about 0.82, inside the duty window, so a lock
# point there is not taken for a rail.
LIGHTER_LOCK_CEILING = 0.7

# reset values of the register block, from the register table of dll_ctrl's document
RESET_VALUES = {CTRL: 0x00200205, BAND: 0x00000303, DUTY_WINDOW: 0x81636080, WINDOWS: 0x89810430,
                LOL_COUNT: 0, ID: 0x444D0002}
CTRL_MASK = 0x00FF0335
MIXED = (0b0101, 0b1010, 0)


def reset(cycles=4):
    return [{"op": "reset", "cycles": cycles}, {"op": "run", "cycles": 3}]


def write(address, data):
    return {"op": "write", "address": address, "data": data}


def read(address, tag):
    return {"op": "read", "address": address, "tag": tag}


def run(cycles, until=None, tag=""):
    return {"op": "run", "cycles": cycles, "until": until, "tag": tag}


def spec(name, table, frequency, temperature, ops, expected=4096, half_periods=False):
    return {"name": name, "frequency_hz": float(frequency), "temperature_c": float(temperature), "band": 3,
            "vtune_v": table.vdd / 2, "expected_cycles": int(expected), "half_periods": half_periods, "ops": ops}


class Context:
    """Frequencies and bands of the cases at the corner, from the line table."""

    def __init__(self, table, temperature):
        self.temperature = temperature
        # the walk and re-centring aim at the middle of the centre window
        window = top.centre_window()
        self.target_v = 0.5 * (window[0] + window[1]) * table.vdd
        self.band = closed_loop.operating_band(table, temperature, target=self.target_v)
        mid = closed_loop.d16_at(table, self.band, self.target_v, temperature)
        self.slow_side_hz = closed_loop.frequency_for(mid - SIDE_ERROR_PS)
        self.fast_side_hz = closed_loop.frequency_for(mid + SIDE_ERROR_PS)
        vtunes = table.line_vtunes
        inside_high = vtunes[-1] - INSIDE_SHARE * table.vdd
        inside_low = vtunes[0] + INSIDE_SHARE * table.vdd
        self.inside_0_hz = closed_loop.frequency_for(closed_loop.d16_at(table, 0, inside_high, temperature))
        self.inside_7_hz = closed_loop.frequency_for(
            closed_loop.d16_at(table, table.bands - 1, inside_low, temperature))
        self.high_hz, self.low_hz = closed_loop.band_limits_hz(table, temperature)
        self.near_0_hz = self.high_hz * (1 - OUTSIDE_SHARE)
        self.near_7_hz = self.low_hz * (1 + OUTSIDE_SHARE)
        self.outside_0_hz = self.high_hz * (1 + OUTSIDE_SHARE)
        self.outside_7_hz = self.low_hz * (1 - OUTSIDE_SHARE)
        self.above_hz = self.high_hz * (1 + UNREACHABLE_SHARE)
        self.below_hz = self.low_hz * (1 - UNREACHABLE_SHARE)
        try:
            self.beyond_rail = beyond_rail_case(table, temperature, window)
            self.beyond_rail_reason = ""
        except MeasureError as failure:
            self.beyond_rail = None
            self.beyond_rail_reason = str(failure)

    def describe(self):
        return (f"operating band {self.band} at 2 GHz; band 0 reaches {self.high_hz / 1e9:.4f} GHz and band 7 "
                f"{self.low_hz / 1e9:.4f} GHz; just inside {self.inside_0_hz / 1e9:.4f} and "
                f"{self.inside_7_hz / 1e9:.4f} GHz, 1 % inside {self.near_0_hz / 1e9:.4f} and "
                f"{self.near_7_hz / 1e9:.4f} GHz, just outside {self.outside_0_hz / 1e9:.4f} and "
                f"{self.outside_7_hz / 1e9:.4f} GHz, beyond every band {self.above_hz / 1e9:.4f} and "
                f"{self.below_hz / 1e9:.4f} GHz")


def beyond_rail_case(table, temperature, window):
    """(band, walk reference, reference beyond the rail, lock band) of the middle band with most room.

    The walk starts one band lighter with T/2 halfway between the two bands' d16 at the preset, so
    it votes fast there, slow in the band, and ends in the band. When fast mode starts, T/2 moves
    below the band's d16 at the top of the table's vtune window, out of its reach, and to where
    the lighter band locks between the bottom of the centre window (shares of vdd) and
    LIGHTER_LOCK_CEILING of vdd. Re-centring never moves the band back across a rail step, but
    it moves on in the same direction while the lock point lies above the centre window, so the
    lock band is the first lighter band whose lock point lies at or below the window's top.
    """
    top = float(table.line_vtunes[-1])
    # the walk judges every band with vtune held at the preset level
    middle = table.preset_level_v
    low = window[0] * table.vdd
    high = max(window[1], LIGHTER_LOCK_CEILING) * table.vdd
    best = None
    for band in range(1, table.bands - 1):
        lighter_middle = closed_loop.d16_at(table, band - 1, middle, temperature)
        heavier_middle = closed_loop.d16_at(table, band, middle, temperature)
        if heavier_middle <= lighter_middle:
            continue
        upper = min(closed_loop.d16_at(table, band, top, temperature),
                    closed_loop.d16_at(table, band - 1, low, temperature))
        lower = closed_loop.d16_at(table, band - 1, high, temperature)
        room = upper - lower
        if room >= 2 * BEYOND_RAIL_MARGIN_PS and (best is None or room > best[1]):
            best = (band, room, (lighter_middle + heavier_middle) / 2, (upper + lower) / 2)
    if best is None:
        raise MeasureError("no middle band has a lock point beyond its top rail that the lighter band "
                           f"reaches between the centre window's bottom and {LIGHTER_LOCK_CEILING:g} of vdd")
    band, _, walk_half, beyond_half = best
    # re-centring moves on lighter while the lock point lies above the centre window
    lock_band = band - 1
    while lock_band > 0:
        vtunes, curve = closed_loop.d16_curve(table, lock_band, temperature)
        if beyond_half > curve.max() or float(np.interp(beyond_half, curve[::-1], vtunes[::-1])) <= window[1] * table.vdd:
            break
        lock_band -= 1
    return band, closed_loop.frequency_for(walk_half), closed_loop.frequency_for(beyond_half), lock_band


def lock_ops(band=None):
    ops = reset()
    if band is not None:
        ops.append(write(BAND, band))
    return ops + [run(LOCK_CYCLES, "lock", "lock"), run(HOLD_CYCLES, None, "hold")]


def error_ops():
    return reset() + [run(ERROR_CYCLES, "error", "error"), run(AFTER_ERROR_CYCLES, None, "after")]


def plans(table, context):
    """The runs of the logic bench in two plans of about equal length."""
    t = context.temperature
    short = [
        spec("lock_slow_side", table, context.slow_side_hz, t, lock_ops(context.band)),
        spec("lock_fast_side", table, context.fast_side_hz, t, lock_ops(context.band)),
        spec("walk_from_0", table, closed_loop.FREQUENCY, t, lock_ops(0)),
        spec("walk_from_7", table, closed_loop.FREQUENCY, t, lock_ops(7)),
        spec("inside_band_0", table, context.inside_0_hz, t, lock_ops()),
        spec("inside_band_7", table, context.inside_7_hz, t, lock_ops()),
        spec("near_band_0", table, context.near_0_hz, t, lock_ops()),
        spec("near_band_7", table, context.near_7_hz, t, lock_ops()),
        spec("outside_band_0", table, context.outside_0_hz, t, error_ops()),
        spec("outside_band_7", table, context.outside_7_hz, t, error_ops()),
        spec("above_every_band", table, context.above_hz, t, error_ops()),
        spec("below_every_band", table, context.below_hz, t, error_ops()),
        spec("refresh_after_frz", table, closed_loop.FREQUENCY, t, refresh_ops(context.band)),
        spec("registers", table, closed_loop.FREQUENCY, t, register_ops()),
    ]
    if context.beyond_rail is not None:
        band, walk_hz, beyond_hz, _ = context.beyond_rail
        ops = reset() + [write(BAND, band - 1), run(LOCK_CYCLES, "pump_en", "fast"),
                         {"op": "frequency", "hz": beyond_hz}, run(LOCK_CYCLES, "lock", "lock"),
                         run(HOLD_CYCLES, None, "hold")]
        short.append(spec("beyond_rail", table, walk_hz, t, ops))
    return [short, [spec("loss_of_lock", table, closed_loop.FREQUENCY, t, loss_ops(context.band),
                         expected=2 * SATURATION_TRIPS + 20000)]]


# One-sided words after frz

def refresh_ops(band):
    mixed = [MIXED] * 4
    return reset() + [write(BAND, band), run(LOCK_CYCLES, "lock", "lock"),
                      {"op": "force", "tag": "up_word", "words": mixed + [(0, 0, 0)] + mixed},
                      {"op": "force", "tag": "down_word", "words": mixed + [(15, 15, 0)] + mixed},
                      run(200)]


def check_refresh(record):
    results = []
    for tag, wanted, other, name in (("up_word", cosim.REFRESH_UP, cosim.REFRESH_DN, "up"),
                                     ("down_word", cosim.REFRESH_DN, cosim.REFRESH_UP, "down")):
        start, end = record.mark(tag), record.mark(tag + "_end")
        # the one-sided word goes out at cycle start + 4 and is sampled at the next edge
        span = slice(start, end + 1)
        pulses = closed_loop.refresh_pulses(record.bit(wanted)[span])
        others = closed_loop.refresh_pulses(record.bit(other)[span])
        refreshes = record.arrays["model_refreshes"][span]
        expected = [(5, 1)]
        ok = pulses == expected and not others and refreshes[5] >= 1
        results.append((f"one_sided_{name}_word_after_frz_gives_one_refresh_{name}", bool(ok),
                        f"pulses (cycle, width) {pulses} against {expected}, other sign {others}, "
                        f"model precharges in that cycle {int(refreshes[5]) if refreshes.size > 5 else 'none'}"))
    return results


# Registers

def register_ops():
    ops = reset()
    ops += [read(address, f"reset_{address}") for address in range(8)]
    # idle first, so that the fields read back stay put
    ops += [write(CTRL, 0xFFA5FF24), run(4), read(DUTY, "duty_before"), read(BAND, "band_before")]
    ops += [write(BAND, 0xFFFFFFF5), write(DUTY_WINDOW, 0x12345678), write(WINDOWS, 0x5A5A5A5A),
            write(ID, 0), write(DUTY, 0xFFFFFFFF), write(STATUS, 0xFFFFFFBF)]
    ops += [read(address, f"back_{address}") for address in range(8)]
    return ops


def check_registers(record):
    results = []
    for address, value in RESET_VALUES.items():
        seen = record.read(f"reset_{address}")
        results.append((f"register_{address}_reset_value", seen == value, f"read {seen:#010x}, expected {value:#010x}"))
    status = record.read(f"reset_{STATUS}")
    results.append(("register_1_reset_value", status & ~0x7 == 0x300 and status & 0x7 in (0, 4),
                    f"read {status:#010x}, expected band 3, flags 0 and state PRESET or WALK"))
    band_before = record.read("band_before")
    expected = {CTRL: 0xFFA5FF24 & CTRL_MASK, BAND: (band_before & 0x700) | 0x5, DUTY_WINDOW: 0x12345678,
                WINDOWS: 0x5A5A5A5A, ID: RESET_VALUES[ID], DUTY: record.read("duty_before"),
                STATUS: (band_before & 0x700) | cosim.STATE_IDLE, LOL_COUNT: 0}
    for address, value in expected.items():
        seen = record.read(f"back_{address}")
        results.append((f"register_{address}_read_back", seen == value, f"read {seen:#010x}, expected {value:#010x}"))
    return results


# Loss of lock, lol_hit forced by the bench

def loss_ops(band):
    ops = reset() + [write(BAND, band), run(LOCK_CYCLES, "pump_en", "fast")]
    ops += [{"op": "force_lol", "tag": "outside_lock", "pattern": [1], "cycles": 16}, read(LOL_COUNT, "outside")]
    ops += [run(LOCK_CYCLES, "lock", "lock"), run(64)]
    ops += [{"op": "force_lol", "tag": "singles", "pattern": [1, 0], "cycles": 10}, run(8),
            read(LOL_COUNT, "singles"), read(STATUS, "singles_status")]
    ops += [{"op": "force_lol", "tag": "pair", "pattern": [1, 1], "cycles": 2},
            read(LOL_COUNT, "pair"), read(STATUS, "pair_status")]
    ops += [run(LOCK_CYCLES, "lock", "relock"), run(64), write(STATUS, 1 << 6), read(STATUS, "cleared_status"),
            write(LOL_COUNT, 0), read(LOL_COUNT, "cleared")]
    ops += [{"op": "force_lol", "tag": "saturate", "pattern": [1, 0], "cycles": 2 * SATURATION_TRIPS},
            run(4), read(LOL_COUNT, "saturated"), write(LOL_COUNT, 0), read(LOL_COUNT, "after_clear")]
    return ops


def check_loss(record):
    results = []
    lock = record.lock

    def span_of(tag):
        return slice(record.mark(tag), record.mark(tag + "_end") + 1)

    results.append(("loss_of_lock_count_ignores_trips_outside_lock", record.read("outside") == 0
                    and not lock[span_of("outside_lock")].any(),
                    f"count {record.read('outside')} after 16 trips in fast mode"))
    singles = record.read("singles")
    held = bool(lock[span_of("singles")].all())
    results.append(("loss_of_lock_single_trips_count_and_keep_lock",
                    record.conditions.get("lock", False) and singles == 5 and held
                    and not record.read("singles_status") & 0x40,
                    f"count {singles} after 5 single trips, lock held {held}, "
                    f"status {record.read('singles_status'):#06x}"))
    pair_status = record.read("pair_status")
    fell = record.mark("pair_end")
    results.append(("loss_of_lock_two_trips_in_a_row", record.read("pair") == 7 and pair_status & 0x40
                    and pair_status & 0x7 == cosim.STATE_FAST and not lock[fell],
                    f"count {record.read('pair')}, status {pair_status:#06x}, lock {int(lock[fell])}"))
    results.append(("loss_of_lock_relock_and_clear", record.conditions.get("relock", False)
                    and not record.read("cleared_status") & 0x40 and record.read("cleared") == 0,
                    f"relocked {record.conditions.get('relock', False)}, status "
                    f"{record.read('cleared_status'):#06x}, count {record.read('cleared')}"))
    saturated = record.read("saturated")
    held = bool(lock[span_of("saturate")].all())
    results.append(("loss_of_lock_count_saturates", saturated == 0xFFFF and held and record.read("after_clear") == 0,
                    f"count {saturated} after {SATURATION_TRIPS} single trips, lock held {held}, "
                    f"{record.read('after_clear')} after a clear"))
    return results


# Closed-loop lock and band cases

def check_lock(record, name, bands=None):
    locked = record.conditions.get("lock", False)
    detail = f"not locked in {LOCK_CYCLES} cycles"
    ok = False
    if locked:
        start = record.condition_cycles["lock"]
        hold = record.lock[start:]
        band = int(record.band[start])
        mean = float(np.mean(record.error_ps[start:]))
        ok = bool(hold.all()) and not record.error.any() and (bands is None or band in bands) and abs(mean) <= 4.0
        detail = (f"lock at {closed_loop.lock_time_ns(record.time_ns, record.lock, record.release_cycle * cosim.CYCLE_NS):.0f}"
                  f" ns in band {band}{'' if bands is None else f' (expected {sorted(bands)})'}, held "
                  f"{bool(hold.all())} over {hold.size} cycles, mean error {mean:+.2f} ps")
    return [(name, bool(ok), detail)]


def check_walk(record, name, start_band, context):
    results = check_lock(record, f"{name}_locks", {context.band - 1, context.band, context.band + 1})
    walking = record.state == cosim.STATE_WALK
    if not walking.any():
        return results + [(f"{name}_steps_one_band_at_a_time", False, "the walk never ran")]
    bands = record.band[np.nonzero(walking)[0][0]:np.nonzero(walking)[0][-1] + 2]
    visited, stepwise = closed_loop.walk_steps(bands)
    ok = stepwise and visited[0] == start_band and len(visited) > 1
    return results + [(f"{name}_steps_one_band_at_a_time", bool(ok), f"bands {visited}")]


def check_error(record, name):
    met = record.conditions.get("error", False)
    detail = f"no error bit in {ERROR_CYCLES} cycles"
    ok = False
    if met:
        start = record.condition_cycles["error"] - 1
        pump_off = not record.bit(cosim.PUMP_EN)[start:].any()
        stays = bool(record.error[start:].all())
        never_locked = not record.lock.any()
        ok = pump_off and stays and never_locked
        detail = (f"error at {(start - record.release_cycle) * cosim.CYCLE_NS:.0f} ns in band "
                  f"{int(record.band[start])}, pump off {pump_off}, error held {stays}, lock never set "
                  f"{never_locked} over {record.controls.size - record.release_cycle} cycles")
    return [(name, bool(ok), detail)]


def check_beyond_rail(record, name, band, lock_band=None):
    """The walk ends in the band, its rail steps lighter and the loop locks in lock_band (band - 1 by default)."""
    lock_band = band - 1 if lock_band is None else lock_band
    fast = np.nonzero(record.state == cosim.STATE_FAST)[0]
    if not fast.size:
        return [(f"{name}_walk_ends_in_that_band", False, "fast mode never ran")]
    entered = int(record.band[fast[0]])
    results = [(f"{name}_walk_ends_in_that_band", entered == band,
                f"fast mode starts in band {entered}, expected {band}")]
    return results + check_lock(record, f"{name}_locks_{band - lock_band}_bands_lighter", {lock_band})


def evaluate(records, context):
    """Every check of the bench as (name, passed, detail), and unreachable_reference_ok."""
    checks = []

    def guarded(function, *arguments, name):
        try:
            checks.extend(function(*arguments))
        except (MeasureError, cosim.CosimError, KeyError, IndexError) as failure:
            checks.append((name, False, f"could not be judged: {failure!r}"))

    guarded(check_lock, records["lock_slow_side"], "lock_from_slow_side", name="lock_from_slow_side")
    guarded(check_lock, records["lock_fast_side"], "lock_from_fast_side", name="lock_from_fast_side")
    guarded(check_walk, records["walk_from_0"], "walk_from_band_0", 0, context, name="walk_from_band_0")
    guarded(check_walk, records["walk_from_7"], "walk_from_band_7", 7, context, name="walk_from_band_7")
    guarded(check_lock, records["inside_band_0"], "reference_just_inside_band_0", {0},
            name="reference_just_inside_band_0")
    guarded(check_lock, records["inside_band_7"], "reference_just_inside_band_7", {7},
            name="reference_just_inside_band_7")
    guarded(check_lock, records["near_band_0"], "reference_1pct_inside_band_0", {0},
            name="reference_1pct_inside_band_0")
    guarded(check_lock, records["near_band_7"], "reference_1pct_inside_band_7", {7},
            name="reference_1pct_inside_band_7")
    guarded(check_error, records["outside_band_0"], "reference_just_outside_band_0",
            name="reference_just_outside_band_0")
    guarded(check_error, records["outside_band_7"], "reference_just_outside_band_7",
            name="reference_just_outside_band_7")
    unreachable = []
    for key, name in (("above_every_band", "reference_above_every_band"),
                      ("below_every_band", "reference_below_every_band")):
        before = len(checks)
        guarded(check_error, records[key], name, name=name)
        unreachable.extend(passed for _, passed, _ in checks[before:])
    guarded(check_refresh, records["refresh_after_frz"], name="one_sided_words_after_frz")
    guarded(check_registers, records["registers"], name="registers")
    guarded(check_loss, records["loss_of_lock"], name="loss_of_lock")
    if context.beyond_rail is None:
        checks.append(("lock_point_beyond_rail_in_middle_band", False,
                       f"case not built: {context.beyond_rail_reason}"))
    else:
        guarded(check_beyond_rail, records["beyond_rail"], "lock_point_beyond_rail_in_middle_band",
                context.beyond_rail[0], context.beyond_rail[3], name="lock_point_beyond_rail_in_middle_band")
    unreachable_ok = int(len(unreachable) == 2 and all(unreachable))
    return checks, unreachable_ok
