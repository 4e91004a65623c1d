"""The 80 C ramps with the least tuning room, picked from the model's line tables."""

import dataclasses
import pathlib
import re

import numpy as np

from damtap.measure import MeasureError

FREQUENCIES = np.linspace(1.8e9, 2.1e9, 301)
TEMPERATURE_RANGE = (-40.0, 125.0)
SPAN_C = 80.0
START_STEP_C = 1.0
# longest walk and re-centring chain the logic can take over eight bands
MOST_STEPS = 32
# how far below and above its balance y may read at the end of fast mode, as a share of full scale
MARGIN = (-0.005, 0.03)
# the envelope must fall strictly, so flat stretches tilt by this much a grid point
TILT_PS = 1e-6


@dataclasses.dataclass(frozen=True)
class Logic:
    """dll_ctrl's reset values that place the lock point, as shares of full scale."""

    start_band: int
    duty_low: float
    duty_high: float
    centre_low: float
    centre_high: float
    window_length: int = 48

    def __post_init__(self):
        if not 0.0 <= self.duty_low < self.centre_low < self.centre_high < self.duty_high <= 1.0:
            raise MeasureError(f"duty window {self.duty_low} to {self.duty_high} and centre window "
                               f"{self.centre_low} to {self.centre_high} do not nest inside full scale")


def logic_defaults(path=None):
    """Logic from the reset values in rtl/dll_ctrl.sv."""
    from damtap import spice

    path = spice.ROOT / "rtl" / "dll_ctrl.sv" if path is None else pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing logic source {path}")
    text = path.read_text()
    values = {}
    for name in ("BAND_PRESET", "DUTY_THRESHOLD", "DUTY_DELTA", "CENTRE_LOW", "CENTRE_HIGH", "WINDOW_LENGTH"):
        match = re.search(rf"\bDEFAULT_{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if not match:
            raise MeasureError(f"{path} has no DEFAULT_{name}")
        values[name] = int(match.group(1))
    threshold, delta = values["DUTY_THRESHOLD"], values["DUTY_DELTA"]
    return Logic(start_band=values["BAND_PRESET"], duty_low=(threshold - delta) / 256,
                 duty_high=(threshold + delta) / 256, centre_low=values["CENTRE_LOW"] / 256,
                 centre_high=values["CENTRE_HIGH"] / 256, window_length=values["WINDOW_LENGTH"])


@dataclasses.dataclass
class Line:
    """Where the loop parks: delay[temperature, band, vtune] in ps, with the pump's event shares.

    delay is the detector-path delay less the detector's flip skew, so the
    loop parks where it equals T/2. ratios[0] and ratios[1] are the shares
    of the gap to vdd and to ground that an up and a down event move vtune
    by, on their own grids. reach is the vtune span in V over which the line
    tunes, beyond which the model holds it flat.
    """

    vdd: float
    vtunes: np.ndarray
    temperatures: np.ndarray
    delay: np.ndarray
    ratio_vtunes: np.ndarray
    ratio_temperatures: np.ndarray
    ratios: np.ndarray
    preset_v: float
    reach: tuple = None

    def __post_init__(self):
        self.vdd = _number(self.vdd, "vdd")
        self.preset_v = _number(self.preset_v, "preset level")
        self.vtunes = _rising(self.vtunes, "line vtunes")
        self.temperatures = _rising(self.temperatures, "line temperatures", least=1)
        self.delay = _finite(self.delay, "line delays", 3)
        if self.delay.shape[0] != self.temperatures.size or self.delay.shape[2] != self.vtunes.size:
            raise MeasureError(f"line delays of shape {self.delay.shape} do not lie on {self.temperatures.size} "
                               f"temperatures and {self.vtunes.size} vtunes")
        if np.any(self.delay <= 0):
            raise MeasureError("a line delay is not positive")
        self.ratio_vtunes = _rising(self.ratio_vtunes, "step vtunes")
        self.ratio_temperatures = _rising(self.ratio_temperatures, "step temperatures", least=1)
        self.ratios = _finite(self.ratios, "event shares", 3)
        if self.ratios.shape != (2, self.ratio_temperatures.size, self.ratio_vtunes.size) \
                or self.ratio_vtunes.size < 2:
            raise MeasureError("event shares do not lie on their grids")
        if np.any(self.ratios <= 0) or np.any(self.ratios >= 1):
            raise MeasureError("an event share lies outside 0 to 1")
        if not 0 < self.preset_v < self.vdd:
            raise MeasureError(f"preset level {self.preset_v} V lies outside the supply")
        reach = (self.vtunes[0], self.vtunes[-1]) if self.reach is None else self.reach
        low, high = (float(value) for value in reach)
        if not self.vtunes[0] <= low < high <= self.vtunes[-1]:
            raise MeasureError(f"reach {low} to {high} V lies outside the line's vtunes")
        self.reach = (low, high)

    @property
    def bands(self):
        return self.delay.shape[1]


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"garbled {name}") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive, not {value}")
    return value


def _finite(value, name, ndim):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"garbled {name}") from None
    if array.ndim != ndim or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} must be a finite array of {ndim} dimensions")
    return array


def _rising(value, name, least=2):
    array = _finite(value, name, 1)
    if array.size < least or np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must rise strictly through {least} or more points")
    return array


def line_from_tables(table):
    """Line from the model's Tables: detector layer less the flip skew, and the measured steps."""
    from damtap import tables as model_tables

    if not isinstance(table, model_tables.Tables):
        raise MeasureError(f"expected model tables, not {type(table).__name__}")
    return Line(vdd=table.vdd, vtunes=table.line_vtunes, temperatures=table.line_temperatures,
                delay=table.line[1] - table.detector_offset_ps, ratio_vtunes=table.step_vtunes,
                ratio_temperatures=table.step_temperatures, ratios=table.share_ratios(),
                preset_v=table.preset_level_v)


# Curves at one temperature

class _Curves:
    """Falling envelopes of every band and the duty share over vtune, at one temperature."""

    def __init__(self, line, temperature):
        self.line = line
        weights = _weights(line.temperatures, temperature)
        delay = np.tensordot(weights, line.delay, axes=1)
        # A fit that turns back at the top of vtune cannot be tuned past its lowest point: above it
        # a slow line raises vtune and gets slower, so the loop runs to the rail.
        envelope = np.minimum.accumulate(delay, axis=1)
        self.envelope = envelope - TILT_PS * np.arange(line.vtunes.size)
        self.preset = np.array([np.interp(line.preset_v, line.vtunes, curve) for curve in delay])
        low, high = line.reach
        self.bottom = np.array([np.interp(low, line.vtunes, curve) for curve in self.envelope])
        self.top = np.array([np.interp(high, line.vtunes, curve) for curve in self.envelope])
        step_weights = _weights(line.ratio_temperatures, temperature)
        self.up_share = step_weights @ line.ratios[0]
        self.down_share = step_weights @ line.ratios[1]

    def lock_point(self, band, half_ps):
        """vtune where the band parks at T/2, or 'slow' or 'fast' when it lies beyond the reach."""
        if self.top[band] > half_ps:
            return "slow"
        if self.bottom[band] < half_ps:
            return "fast"
        curve = self.envelope[band]
        return float(np.interp(half_ps, curve[::-1], self.line.vtunes[::-1]))

    def duty(self, vtune):
        """Share of up decisions at which fast mode balances at vtune: N_up a_up (vdd - v) = N_dn a_dn v."""
        grid = self.line.ratio_vtunes
        up = np.interp(vtune, grid, self.up_share) * (self.line.vdd - vtune)
        down = np.interp(vtune, grid, self.down_share) * vtune
        return float(down / (up + down))


def duty_at(line, temperature, vtune):
    """The balance of the step table at vtune and a temperature, as Curves.duty gives it."""
    return _Curves(line, temperature).duty(vtune)


def _weights(grid, value):
    """Linear weights on a rising grid, held at its ends, as the model interpolates temperature."""
    weights = np.zeros(grid.size)
    if grid.size == 1 or value <= grid[0]:
        weights[0] = 1.0
    elif value >= grid[-1]:
        weights[-1] = 1.0
    else:
        index = int(np.searchsorted(grid, value, side="right")) - 1
        share = (value - grid[index]) / (grid[index + 1] - grid[index])
        weights[index], weights[index + 1] = 1 - share, share
    return weights


# The logic's acquisition

@dataclasses.dataclass(frozen=True)
class Acquisition:
    band: int
    vtune: float
    walk_band: int
    steps: tuple


class AcquisitionError(MeasureError):
    """The logic would raise its error bit, so the ramp would start without lock."""


def walk(curves, logic, half_ps):
    """Band where the walk ends: votes at the preset level, one step a vote, until the vote flips or ties."""
    band, moved = logic.start_band, None
    while True:
        delay = curves.preset[band]
        if delay == half_ps:
            return band
        heavier = delay < half_ps
        if moved is not None and moved != heavier:
            return band
        if band == (curves.line.bands - 1 if heavier else 0):
            return band
        band += 1 if heavier else -1
        moved = heavier


def acquire(curves, logic, half_ps):
    """The band and vtune the logic locks in: the walk, rail steps and re-centring as dll_ctrl takes them."""
    return outcomes(curves, logic, half_ps)[0]


def outcomes(curves, logic, half_ps, margin=(0.0, 0.0)):
    """Every Acquisition the logic can end in when its y may read from margin[0] to margin[1] off the balance.

    The tracker's y at the end of fast mode reads a little above the balance
    of the step table (0.009 to 0.035 of full scale at lock in the model
    bench's acquisitions), so a lock point near an edge of the centre window
    can go either way. With no margin there is exactly
    one outcome. A path that raises the error bit is dropped, and
    AcquisitionError is raised when every path does.
    """
    below, above = (float(value) for value in margin)
    if below > 0 or above < 0:
        raise MeasureError(f"margin {margin} must hold the balance itself")
    found, errors = [], []
    start = walk(curves, logic, half_ps)
    pending = [(start, None, False, False, frozenset(), ())]
    while pending:
        band, recentred, recentred_last, blocked, rails, steps = pending.pop(0)
        if len(steps) > MOST_STEPS:
            errors.append(f"no lock after {MOST_STEPS} band steps")
            continue
        try:
            taken = _next(curves, logic, half_ps, below, above, band, recentred, recentred_last, blocked, rails)
        except AcquisitionError as failure:
            errors.append(f"{failure} (steps {steps})")
            continue
        for step in taken:
            if step is None:
                outcome = Acquisition(band=band, vtune=curves.lock_point(band, half_ps), walk_band=start,
                                      steps=steps)
                if outcome not in found:
                    found.append(outcome)
                continue
            kind, side = step
            if kind == "rail":
                back = recentred_last and recentred is not None and recentred != side
                pending.append((band + (-1 if side == "lighter" else 1), recentred, False, blocked or back,
                                rails | {side}, steps + (f"rail {side}",)))
            else:
                pending.append((band + (-1 if side == "lighter" else 1), side, True, blocked, rails,
                                steps + (f"centre {side}",)))
    if not found:
        raise AcquisitionError("; ".join(errors))
    return found


def _next(curves, logic, half_ps, below, above, band, recentred, recentred_last, blocked, rails):
    """What fast mode can do next in a band: ("rail", side), ("centre", side) or None for lock."""
    last = curves.line.bands - 1
    point = curves.lock_point(band, half_ps)
    duty = None if isinstance(point, str) else curves.duty(point)

    # a lock point beyond the duty window never ends fast mode, and y asks for a rail step
    if point == "slow" or (duty is not None and duty > logic.duty_high):
        rail = "lighter"
    elif point == "fast" or (duty is not None and duty < logic.duty_low):
        rail = "heavier"
    else:
        rail = None
    if rail is not None:
        # a rail that undoes the last re-centring step returns there and stays
        back = recentred_last and recentred is not None and recentred != rail
        gap = (band == 0 or "heavier" in rails) if rail == "lighter" else (band == last or "lighter" in rails)
        if gap and not back:
            raise AcquisitionError(f"a rail {rail} in band {band} finds a gap")
        return [("rail", rail)]

    lighter = band != 0 and recentred != "heavier" and not blocked and "heavier" not in rails
    heavier = band != last and recentred != "lighter" and not blocked and "lighter" not in rails
    taken = []
    if lighter and duty + above > logic.centre_high:
        taken.append(("centre", "lighter"))
    if heavier and duty + below < logic.centre_low:
        taken.append(("centre", "heavier"))
    if not (lighter and duty + below > logic.centre_high) and not (heavier and duty + above < logic.centre_low):
        taken.append(None)
    return taken


# Tuning room at the end of a ramp

@dataclasses.dataclass(frozen=True)
class Ramp:
    kind: str
    frequency_hz: float
    start_c: float
    end_c: float
    band: int
    start_vtune: float
    end_vtune: float
    room: float

    def describe(self, vdd):
        if not np.isfinite(self.room):
            return (f"{self.kind} {self.start_c:g} to {self.end_c:g} C at {self.frequency_hz / 1e9:.3f} GHz, "
                    f"no lock at the start")
        end = "beyond reach" if self.end_vtune is None else f"{self.end_vtune / vdd:.3f} of vdd"
        return (f"{self.kind} {self.start_c:g} to {self.end_c:g} C at {self.frequency_hz / 1e9:.3f} GHz in band "
                f"{self.band}, lock at {self.start_vtune / vdd:.3f} of vdd, end at {end}, room {100 * self.room:+.2f} %")


def room(curves, band, half_ps):
    """Tuning room of a band at T/2: how far the reach goes past the lock point, as a share of T/2.

    The line must tune toward the side the ramp pushes it, faster when the
    band is slow at the lock point it had, slower when fast. Positive while
    the new lock point lies inside the reach, negative by the share of T/2
    the line falls short when it lies beyond. Returns the room for each
    side, (faster, slower).
    """
    return (half_ps - curves.top[band]) / half_ps, (curves.bottom[band] - half_ps) / half_ps


def ramp_case(line, logic, frequency_hz, start_c, end_c, cache=None):
    """The Ramp of one reference and span, or AcquisitionError when the logic cannot lock at the start."""
    cache = {} if cache is None else cache
    acquired = acquire(_curves(line, start_c, cache), logic, 0.5e12 / frequency_hz)
    return ramp_in_band(line, frequency_hz, start_c, end_c, acquired.band, acquired.vtune, cache)


def ramp_in_band(line, frequency_hz, start_c, end_c, band, start_vtune, cache=None):
    """The Ramp of a loop locked in band at start_vtune at the start of the span."""
    half = 0.5e12 / frequency_hz
    after = _curves(line, end_c, {} if cache is None else cache)
    faster, slower = room(after, band, half)
    # the side the ramp pushes: slower at the old lock point asks for a faster line
    at_lock = float(np.interp(start_vtune, line.vtunes, after.envelope[band]))
    share = faster if at_lock > half else slower
    end = after.lock_point(band, half)
    return Ramp(kind="heating" if end_c > start_c else "cooling", frequency_hz=float(frequency_hz),
                start_c=float(start_c), end_c=float(end_c), band=int(band), start_vtune=float(start_vtune),
                end_vtune=None if isinstance(end, str) else end, room=float(share))


def _curves(line, temperature, cache):
    if temperature not in cache:
        cache[temperature] = _Curves(line, temperature)
    return cache[temperature]


@dataclasses.dataclass(frozen=True)
class Case:
    """One reference and span: the Ramp of the nominal acquisition and the least room over every outcome.

    nominal is None when the nominal acquisition cannot lock, and bound is
    -inf when no outcome locks.
    """

    kind: str
    frequency_hz: float
    start_c: float
    end_c: float
    nominal: Ramp
    bound: float
    reason: str = ""


def spans(range_c=TEMPERATURE_RANGE, span_c=SPAN_C, step_c=START_STEP_C):
    """(start, end) of every heating and every cooling span of span_c within the range, ends included."""
    low, high = (float(value) for value in range_c)
    if not (high - low >= span_c > 0 and step_c > 0):
        raise MeasureError(f"no {span_c:g} C span fits {low:g} to {high:g} C in steps of {step_c:g}")
    count = int(np.floor((high - low - span_c) / step_c + 1e-9)) + 1
    starts = low + step_c * np.arange(count)
    if starts[-1] < high - span_c - 1e-9:
        starts = np.append(starts, high - span_c)
    heating = [(float(start), float(start + span_c)) for start in starts]
    cooling = [(float(high - start + low), float(high - start + low - span_c)) for start in starts]
    return heating, cooling


def survey(line, logic, frequencies=None, range_c=TEMPERATURE_RANGE, span_c=SPAN_C, step_c=None, margin=MARGIN):
    """Every Case of every reference and span, {"heating": [...], "cooling": [...]}, least bound first.

    Ties keep the order met, lowest reference and coldest start first.
    """
    frequencies = FREQUENCIES if frequencies is None else frequencies
    step_c = START_STEP_C if step_c is None else step_c
    frequencies = np.sort(_finite(frequencies, "frequencies", 1))
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    cache, found = {}, {}
    heating, cooling = spans(range_c, span_c, step_c)
    for kind, cases in (("heating", heating), ("cooling", sorted(cooling))):
        found[kind] = []
        for frequency in frequencies:
            half = 0.5e12 / frequency
            for start, end in cases:
                curves = _curves(line, start, cache)
                try:
                    acquired = acquire(curves, logic, half)
                    nominal, reason = ramp_in_band(line, frequency, start, end, acquired.band, acquired.vtune,
                                                   cache), ""
                except AcquisitionError as failure:
                    nominal, reason = None, str(failure)
                try:
                    bound = min(ramp_in_band(line, frequency, start, end, outcome.band, outcome.vtune, cache).room
                                for outcome in outcomes(curves, logic, half, margin))
                except AcquisitionError as failure:
                    bound, reason = -np.inf, reason or str(failure)
                found[kind].append(Case(kind=kind, frequency_hz=float(frequency), start_c=start, end_c=end,
                                        nominal=nominal, bound=float(bound), reason=reason))
        found[kind].sort(key=lambda case: case.bound)
    return found


def worst_ramps(line, logic, frequencies=None, range_c=TEMPERATURE_RANGE, span_c=SPAN_C, step_c=None):
    """The heating and the cooling Ramp with the least room on paper, and the cases where the logic cannot lock.

    Ties go to the first case met, lowest reference and coldest start first.
    """
    found = survey(line, logic, frequencies, range_c, span_c, step_c, margin=(0.0, 0.0))
    worst, failures = {}, []
    for kind in ("heating", "cooling"):
        ordered = sorted(found[kind], key=lambda case: (case.frequency_hz, case.start_c))
        for case in ordered:
            if case.nominal is None:
                failures.append((case.frequency_hz, case.start_c, case.end_c, case.reason))
            elif kind not in worst or case.nominal.room < worst[kind].room:
                worst[kind] = case.nominal
        if kind not in worst:
            raise MeasureError(f"no {kind} ramp locks at its start")
    return worst["heating"], worst["cooling"], failures


def pick(table, logic=None):
    """worst_ramps over the specification's range on the model's Tables, at dll_ctrl's reset values."""
    return worst_ramps(line_from_tables(table), logic_defaults() if logic is None else logic)
