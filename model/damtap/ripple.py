"""Ripple in lock over refresh grants of both signs: the transistor ripple run and the model beside it."""

import pathlib
import re

import numpy as np

from damtap import closed_loop, loop, model, spice, step, top
from damtap.measure import MeasureError, crossings

# Bench current on vtune at tt, standing in for leakage, scaled by cap_scale at the other corners.
# The first part of the run sinks it (vtune falls, the line slows, refresh_up grants), the rest
# sources it (refresh_dn grants). 80 nA is about 56 uV/ns at tt, 62 % of what one down grant
# every three logic cycles answers (design note on the ripple run's current).
CURRENT_NA = 80.0
# Lock comes near 24 ns. At ss the first up grant came only at 46 ns, because fine mode starts
# from mid dead zone, 0.4 ps short of its up edge, and the grants then come every 10 to 12 ns.
# After the switch the error takes 20 to 30 ns to cross the dead zone, and the down grants come
# every 8 to 10 ns (design note on the ripple run's current).
SWITCH = 70e-9
CYCLES = 264
LEAST_GRANTS = 3
MODEL_LEAST_GRANTS = 10
# the model runs each sign long enough for some twenty grants
MODEL_SIGN_CYCLES = 160
# vtune read this long after a grant, when its share has closed, for the drift between grants
DRIFT_GUARD = 2.5e-9


class RippleRefused(MeasureError):
    """The run held too few grants, or lost lock, so it gives no ripple figure; the run itself stands."""


def refresh_rule(path=None):
    """REFRESH_WORDS and REFRESH_HOLD at dll_ctrl's reset values, read from the RTL."""
    path = spice.ROOT / "rtl" / "dll_ctrl.sv" if path is None else pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing logic source {path}")
    text = path.read_text()
    values = []
    for name in ("DEFAULT_REFRESH_WORDS", "DEFAULT_REFRESH_HOLD"):
        match = re.search(rf"\b{name}\s*=\s*2'd(\d+)\s*;", text)
        if not match:
            raise MeasureError(f"{path} has no {name}")
        # a field of 0 acts as 1 in dll_ctrl
        values.append(max(1, int(match.group(1))))
    return tuple(values)


# Bench current

def current_source(current_na, switch, edge=20e-12):
    """The bench current as a top-level source on vtune: sunk up to switch, sourced after it."""
    if not current_na > 0 or not switch > edge:
        raise MeasureError("the bench current needs a positive size and a switch after its edge")
    amps = current_na * 1e-9
    return ("* bench current on vtune standing in for leakage: sunk, then sourced from the switch on\n"
            f"iripple 0 xdut.vtune pwl(0 {-amps:.4e} {switch:.4e} {-amps:.4e} {switch + edge:.4e} {amps:.4e})\n")


def drift_uv_per_ns(current_na, capacitance_f):
    """vtune drift that a current into vtune gives on its capacitance, signed, in uV/ns."""
    if not capacitance_f > 0:
        raise MeasureError(f"vtune capacitance must be positive, not {capacitance_f}")
    return current_na * 1e-9 / capacitance_f * 1e-3


# Waveform figures

def grant_times(t, refresh, vdd):
    """Rising edges of a refresh request, one a grant."""
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    return crossings(t, refresh, vdd / 2, "rise")


def grants_in(times, start, end):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("grant times must be a finite series")
    if not end > start:
        raise MeasureError("the window must end after it starts")
    return int(np.count_nonzero((times >= start) & (times < end)))


def ripple_window(times, errors, up_grants, down_grants, start, end, least=LEAST_GRANTS):
    """Peak to peak error over the window [start, end), which must hold least grants or more of each sign.

    times and errors are the ref edges and their errors, up_grants and
    down_grants the times of refresh_up and refresh_dn grants.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("ripple times and errors differ in shape or hold non-finite values")
    ups = grants_in(up_grants, start, end)
    downs = grants_in(down_grants, start, end)
    if ups < least or downs < least:
        raise RippleRefused(f"the ripple window holds {ups} up and {downs} down refresh grants, "
                            f"fewer than {least} of each sign")
    inside = errors[(times >= start) & (times < end)]
    if inside.size < 2:
        raise MeasureError("the ripple window holds fewer than two errors")
    return {"pp": float(inside.max() - inside.min()), "mean": float(inside.mean()), "ups": ups, "downs": downs,
            "edges": int(inside.size)}


def drift_between_grants(t, vtune, grants, start, end, guard=DRIFT_GUARD):
    """Median vtune slope (V/s) from guard after one grant to the next, over the gaps inside [start, end).

    grants holds the grants of both signs. Between grants only the bench
    current and the small fine-mode shares move vtune.
    """
    grants = np.sort(np.asarray(grants, dtype=float))
    inside = grants[(grants >= start) & (grants < end)]
    slopes = []
    for first, second in zip(inside[:-1], inside[1:]):
        if second - first <= guard:
            continue
        before, after = loop.sample(t, vtune, [first + guard, second])
        slopes.append((after - before) / (second - first - guard))
    if not slopes:
        raise MeasureError("no gap between two grants to read the drift from")
    return float(np.median(slopes))


# Transistor run

def transistor_run(folder, values, setup, vdd, max_step, current_na=CURRENT_NA, switch=SWITCH, cycles=CYCLES,
                   delay=0.0, period=0.5e-9):
    """The settling run's deck from values, free to lock, with the bench current on vtune; returns its record.

    values fills benches/loop.cir as for the step runs (vtune at the lock
    point), setup is the text that follows the blocks in setup.spice.
    """
    folder = pathlib.Path(folder)
    top.write_setup(folder, top.SETTLING_BLOCKS, setup.rstrip("\n") + "\n" + current_source(current_na, switch))
    filled = dict(values, hold_fast="0", tstop=f"{delay + cycles * period:.4e}")

    def deck(step_limit):
        return top.deck_from_template("loop", dict(filled, max_step=f"{step_limit:.3e}"))

    spice.run_with_smaller_step(deck, max_step, folder, "ripple")
    waves = spice.read_wrdata(folder / "waves.txt")
    t = waves["time"]
    edge_times, errors = loop.phase_errors(t, waves["v(xdut.ref)"], waves["v(xdut.xline.n16)"], vdd)
    lock_at = loop.first_high(t, waves["v(lock)"], vdd / 2)
    frz_at = loop.first_high(t, waves["v(frz)"], vdd / 2)
    pump_on = loop.first_high(t, waves["v(pump_en)"], vdd / 2)
    clk_rises = crossings(t, waves["v(clk_logic)"], vdd / 2, "rise")
    fast_cycles = None
    if pump_on is not None and frz_at is not None:
        # pump_en and frz follow their clk_logic edges by about 30 ps
        fast_cycles = int(np.count_nonzero((clk_rises > pump_on - period / 4) & (clk_rises < frz_at - period / 4)))
    return {
        "t": t, "vtune": waves["v(xdut.vtune)"], "edge_times": edge_times, "errors": errors,
        "lock_at": lock_at, "frz_at": frz_at, "fast_cycles": fast_cycles, "end": float(t[-1]),
        "held": None if lock_at is None else loop.held_high(t, waves["v(lock)"], vdd / 2, lock_at),
        "trips": None if lock_at is None else loop.first_high(t, waves["v(lol_hit)"], vdd / 2, lock_at),
        "up_grants": grant_times(t, waves["v(refresh_up)"], vdd),
        "down_grants": grant_times(t, waves["v(refresh_dn)"], vdd),
        "switch": switch, "cycles": cycles,
    }


def transistor_figures(record, least=LEAST_GRANTS):
    """Ripple over the run from lock to its end, which must hold lock and least grants of each sign."""
    if record["lock_at"] is None:
        raise RippleRefused("the ripple run never locks")
    if not record["held"] or record["trips"] is not None:
        raise RippleRefused("the ripple run loses lock or trips the monitor after lock")
    figures = ripple_window(record["edge_times"], record["errors"], record["up_grants"], record["down_grants"],
                            record["lock_at"], record["end"], least)
    grants = np.concatenate([record["up_grants"], record["down_grants"]])
    figures["drift_sink"] = drift_between_grants(record["t"], record["vtune"], grants, record["lock_at"],
                                                 record["switch"])
    figures["drift_source"] = drift_between_grants(record["t"], record["vtune"], grants, record["switch"],
                                                   record["end"])
    return figures


# Model run

class FineHeld:
    """dll_ctrl in FINE or LOCK: frz high, a refresh for each run of one-sided word pairs, then hold cycles not counted."""

    def __init__(self, band, words=1, hold=2):
        if not (1 <= words <= 3 and 1 <= hold <= 3):
            raise MeasureError(f"refresh words {words} and hold {hold} must lie from 1 to 3")
        self.band, self.words, self.hold = int(band), int(words), int(hold)
        self.count, self.up, self.waiting = 0, False, 0
        self.refreshes, self.trips = [], 0

    def __call__(self, pd_a, pd_b, lol_hit):
        decisions = (int(pd_a) & 15) | (int(pd_b) & 15) << 4
        pair_up, pair_down = decisions == 0, decisions == 0xFF
        refresh_up = refresh_down = 0
        if self.waiting:
            self.waiting -= 1
        elif pair_up or pair_down:
            following = self.count + 1 if self.count and self.up == pair_up else 1
            self.up = pair_up
            if following >= self.words:
                refresh_up, refresh_down = int(pair_up), int(pair_down)
                self.count, self.waiting = 0, self.hold
            else:
                self.count = following
        else:
            self.count = 0
        self.trips += int(lol_hit)
        self.refreshes.append((refresh_up, refresh_down))
        return self.band, 0, 1, 1, refresh_up, refresh_down


def model_run(tables, band, vtune_v, temperature_c, frequency_hz, drift, fast_cycles,
              sign_cycles=MODEL_SIGN_CYCLES, least=MODEL_LEAST_GRANTS):
    """The model with drift (uV/ns, the sunk current's, so negative) added to its leakage, then its opposite.

    Fast mode runs fast_cycles logic cycles from vtune_v, as the transistor
    run did before frz, then fine mode with dll_ctrl's refresh rule for
    sign_cycles with the drift and sign_cycles with its opposite. The window
    is the whole of fine mode.
    """
    if fast_cycles is None or fast_cycles < 1:
        raise MeasureError("the model needs the transistor run's fast-mode cycles")
    loop_model = model.LoopModel(tables, frequency_hz, temperature_c, band, vtune_v, half_periods=True)
    loop_model.shift_leakage(drift)
    model.drive(loop_model, step.held_fast(band), fast_cycles)
    first = loop_model.time_ns
    words, hold = refresh_rule()
    controller = FineHeld(band, words, hold)
    model.drive(loop_model, controller, sign_cycles)
    loop_model.shift_leakage(-2 * drift)
    model.drive(loop_model, controller, sign_cycles)
    if controller.trips:
        raise MeasureError(f"the model trips the monitor {controller.trips} times in fine mode")
    halves = loop_model.half_record()
    after = halves["time_ns"] >= first
    errors = halves["error_ps"][after][1::2]
    refreshes = np.array(controller.refreshes)
    ups = len(closed_loop.refresh_pulses(refreshes[:, 0]))
    downs = len(closed_loop.refresh_pulses(refreshes[:, 1]))
    if ups < least or downs < least:
        raise MeasureError(f"the model's ripple window holds {ups} up and {downs} down refresh grants, "
                           f"fewer than {least} of each sign")
    return {"pp": closed_loop.ripple_pp_ps(errors), "mean": float(np.mean(errors)), "ups": ups, "downs": downs,
            "cycles": 2 * sign_cycles}
