"""Edge-by-edge model of the Damtap loop, one logic cycle a call; the Loop model document gives its interface and equations."""

import numpy as np
from numba import njit

HALVES = 8
# the refresh precharge happens in the first p-half of the cycle, the one div4's slot covers
REFRESH_HALF = 1

# float state
VTUNE, UP_RESERVOIR, DOWN_RESERVOIR, TIME_PS, HALF_PS, TEMPERATURE, DUTY_PS, RESIDUAL_PS = range(8)
STATE_SIZE = 8

# per half period outputs
OUT_ERROR, OUT_VTUNE, OUT_EARLY, OUT_EVENT, OUT_MISS, OUT_PRECHARGE = range(6)
OUT_SIZE = 6

# vdd, detector offset, preset tau (ps), preset level
CONSTANT_SIZE = 4
CONTROL_SIZE = 6
COUNTER_SIZE = 4

# control word, packed as the logic's controls vector: band in bits 0 to 2, then one bit each
BAND_MASK = 0x7
PRESET_BIT, PUMP_EN_BIT, FRZ_BIT, REFRESH_UP_BIT, REFRESH_DN_BIT = 3, 4, 5, 6, 7

# record columns
RECORD_COLUMNS = ("time_ns", "error_ps", "vtune_v", "band", "up_events", "down_events", "refreshes")


class ModelError(ValueError):
    pass


# Interpolation

@njit(cache=False)
def _locate(grid, x):
    """Index and weight of x on a rising grid, held at the ends."""
    count = grid.size
    if count == 1 or x <= grid[0]:
        return 0, 0.0
    if x >= grid[count - 1]:
        return count - 2, 1.0
    # the last grid point below x, by bisection: np.searchsorted gives the same and takes a second to compile
    index, above = 0, count - 1
    while above - index > 1:
        middle = (index + above) // 2
        if grid[middle] < x:
            index = middle
        else:
            above = middle
    return index, (x - grid[index]) / (grid[index + 1] - grid[index])


@njit(cache=False)
def _bilinear(table, temperature_index, temperature_weight, vtune_index, vtune_weight):
    """table[temperature, vtune], linear in both."""
    upper_t = min(temperature_index + 1, table.shape[0] - 1)
    upper_v = min(vtune_index + 1, table.shape[1] - 1)
    low = table[temperature_index, vtune_index] * (1 - vtune_weight) + table[temperature_index, upper_v] * vtune_weight
    high = table[upper_t, vtune_index] * (1 - vtune_weight) + table[upper_t, upper_v] * vtune_weight
    return low * (1 - temperature_weight) + high * temperature_weight


@njit(cache=False)
def _layer_bilinear(table, layer, temperature_index, temperature_weight, vtune_index, vtune_weight):
    """_bilinear on table[layer], indexed in place."""
    upper_t = min(temperature_index + 1, table.shape[1] - 1)
    upper_v = min(vtune_index + 1, table.shape[2] - 1)
    low = (table[layer, temperature_index, vtune_index] * (1 - vtune_weight)
           + table[layer, temperature_index, upper_v] * vtune_weight)
    high = table[layer, upper_t, vtune_index] * (1 - vtune_weight) + table[layer, upper_t, upper_v] * vtune_weight
    return low * (1 - temperature_weight) + high * temperature_weight


@njit(cache=False)
def _line_bilinear(line, layer, band, temperature_index, temperature_weight, vtune_index, vtune_weight):
    """_bilinear on line[layer, :, band, :], indexed in place: a slice of the 4-D table a call cost more than the sums."""
    upper_t = min(temperature_index + 1, line.shape[1] - 1)
    upper_v = min(vtune_index + 1, line.shape[3] - 1)
    low = (line[layer, temperature_index, band, vtune_index] * (1 - vtune_weight)
           + line[layer, temperature_index, band, upper_v] * vtune_weight)
    high = line[layer, upper_t, band, vtune_index] * (1 - vtune_weight) + line[layer, upper_t, band, upper_v] * vtune_weight
    return low * (1 - temperature_weight) + high * temperature_weight


@njit(cache=False)
def line_delays(line, line_temperatures, line_vtunes, band, vtune, temperature):
    """d16, detector path, n15 and d17n control-tap delays (ps) at band, vtune and temperature."""
    ti, tw = _locate(line_temperatures, temperature)
    vi, vw = _locate(line_vtunes, vtune)
    d16 = _line_bilinear(line, 0, band, ti, tw, vi, vw)
    detector = _line_bilinear(line, 1, band, ti, tw, vi, vw)
    n15 = _line_bilinear(line, 2, band, ti, tw, vi, vw)
    d17n = _line_bilinear(line, 3, band, ti, tw, vi, vw)
    return d16, detector, n15, d17n


@njit(cache=False)
def monitor_offsets(monitor, line_temperatures, temperature):
    """Flip skews (ps) of the window flip-flops on n15 and on d17n, in the detector's frame, at a temperature."""
    ti, tw = _locate(line_temperatures, temperature)
    upper = min(ti + 1, monitor.shape[1] - 1)
    early = monitor[0, ti] * (1 - tw) + monitor[0, upper] * tw
    late = monitor[1, ti] * (1 - tw) + monitor[1, upper] * tw
    return early, late


@njit(cache=False)
def share_ratios(ratios, step_temperatures, step_vtunes, vtune, temperature):
    """Effective cup/(cup + cint) and cdn/(cdn + cint) from the measured steps."""
    ti, tw = _locate(step_temperatures, temperature)
    vi, vw = _locate(step_vtunes, vtune)
    return _layer_bilinear(ratios, 0, ti, tw, vi, vw), _layer_bilinear(ratios, 1, ti, tw, vi, vw)


@njit(cache=False)
def leakage_rate(leakage, leakage_temperatures, leakage_vtunes, vtune, temperature):
    """Signed vtune drift from leakage, V/ns."""
    ti, tw = _locate(leakage_temperatures, temperature)
    vi, vw = _locate(leakage_vtunes, vtune)
    return _bilinear(leakage, ti, tw, vi, vw) * 1e-6


# Pump

@njit(cache=False)
def share(vtune, reservoir, ratio):
    """Charge sharing of one reservoir with cint: both end at the shared voltage."""
    shared = vtune + ratio * (reservoir - vtune)
    return shared, shared


@njit(cache=False)
def preset_relax(vtune, middle, half_ps, preset_tau_ps):
    return middle + (vtune - middle) * np.exp(-half_ps / preset_tau_ps)


@njit(cache=False)
def decide(detector_error_ps, offset_ps):
    """early: the detector sees n16 (or p16) ahead of its clock, so the line is fast."""
    return 1 if detector_error_ps < offset_ps else 0


# Half periods of one logic cycle

@njit(cache=False)
def run_cycle(state, history, controls, constants,
              line, line_temperatures, line_vtunes,
              ratios, step_temperatures, step_vtunes,
              leakage, leakage_temperatures, leakage_vtunes, monitor, out):
    """Eight half periods with the controls of one logic cycle.

    controls: band, preset, pump_en, frz, refresh_up, refresh_dn.
    constants: vdd, detector offset, preset tau (ps), preset level.
    monitor holds the window flip-flops' flip skews [n15 or d17n, line temperature].
    history holds the decisions of the last and this logic cycle (16 entries).
    """
    band, preset, pump_en, frz, refresh_up, refresh_dn = (
        controls[0], controls[1], controls[2], controls[3], controls[4], controls[5])
    vdd, detector_offset, preset_tau, preset_level = constants[0], constants[1], constants[2], constants[3]
    half = state[HALF_PS]
    temperature = state[TEMPERATURE]
    # The temperature holds for the whole cycle, so its place on each grid is found once. The
    # lookups below are those of line_delays, share_ratios and leakage_rate, written out because
    # the calls with their arrays cost more than the sums.
    line_t, line_tw = _locate(line_temperatures, temperature)
    step_t, step_tw = _locate(step_temperatures, temperature)
    leak_t, leak_tw = _locate(leakage_temperatures, temperature)
    upper_t = min(line_t + 1, monitor.shape[1] - 1)
    early_offset = monitor[0, line_t] * (1 - line_tw) + monitor[0, upper_t] * line_tw
    late_offset = monitor[1, line_t] * (1 - line_tw) + monitor[1, upper_t] * line_tw
    for h in range(HALVES):
        vtune = state[VTUNE]
        p_half = h % 2 == 1

        # phase error of the edge that starts this half period
        line_v, line_vw = _locate(line_vtunes, vtune)
        d16 = _line_bilinear(line, 0, band, line_t, line_tw, line_v, line_vw)
        detector = _line_bilinear(line, 1, band, line_t, line_tw, line_v, line_vw)
        n15 = _line_bilinear(line, 2, band, line_t, line_tw, line_v, line_vw)
        d17n = _line_bilinear(line, 3, band, line_t, line_tw, line_v, line_vw)
        skew = state[DUTY_PS] if p_half else -state[DUTY_PS]
        error = d16 - half + skew
        early = decide(detector - half + skew + state[RESIDUAL_PS], detector_offset)
        history[HALVES + h] = early

        # monitor at ref: n15 must be ahead of ref and d17n behind it
        miss = 0
        if p_half:
            # the window's clock buffers are copies of the detector's, so they share its residual
            residual = state[RESIDUAL_PS]
            if n15 - half + skew + residual >= early_offset or d17n - half + skew + residual < late_offset:
                miss = 1

        # pump
        event = 0
        precharge = 0
        if preset == 1:
            vtune = preset_relax(vtune, preset_level, half, preset_tau)
        if pump_en == 1:
            step_v, step_vw = _locate(step_vtunes, vtune)
            up_ratio = _layer_bilinear(ratios, 0, step_t, step_tw, step_v, step_vw)
            down_ratio = _layer_bilinear(ratios, 1, step_t, step_tw, step_v, step_vw)
            if frz == 0:
                if early == 0:
                    state[UP_RESERVOIR] = vdd
                else:
                    state[DOWN_RESERVOIR] = 0.0
                precharge = 1
            elif h == REFRESH_HALF:
                if refresh_up == 1:
                    state[UP_RESERVOIR] = vdd
                    precharge = 1
                if refresh_dn == 1:
                    state[DOWN_RESERVOIR] = 0.0
                    precharge = 1
            if early == 0:
                vtune, state[UP_RESERVOIR] = share(vtune, state[UP_RESERVOIR], up_ratio)
                event = 1
            else:
                vtune, state[DOWN_RESERVOIR] = share(vtune, state[DOWN_RESERVOIR], down_ratio)
                event = -1

        # leakage over the half period
        leak_v, leak_vw = _locate(leakage_vtunes, vtune)
        vtune += _bilinear(leakage, leak_t, leak_tw, leak_v, leak_vw) * 1e-6 * half * 1e-3

        state[VTUNE] = vtune
        state[TIME_PS] += half
        out[h, OUT_ERROR] = error
        out[h, OUT_VTUNE] = vtune
        out[h, OUT_EARLY] = early
        out[h, OUT_EVENT] = event
        out[h, OUT_MISS] = miss
        out[h, OUT_PRECHARGE] = precharge


@njit(cache=False)
def words(history, lag):
    """pd_a and pd_b as deser4 presents them at the next clk_logic edge, bit 0 oldest.

    deser_a shifts early_a on refx and deser_b shifts early_b on ref, and both
    load at the falling clk_logic two reference periods into the cycle, so the
    words hold the p-halves 5 and 7 of the last cycle and 1 and 3 of this one
    (n-halves 4, 6, 0 and 2 for pd_b). lag counts reference periods of extra
    delay, for a word register that misses the last shift.
    """
    pd_a = 0
    pd_b = 0
    for bit in range(4):
        pd_a |= history[5 + 2 * bit - 2 * lag] << bit
        pd_b |= history[4 + 2 * bit - 2 * lag] << bit
    return pd_a, pd_b


@njit(cache=False)
def step_cycle(state, history, controls, constants,
               line, line_temperatures, line_vtunes,
               ratios, step_temperatures, step_vtunes,
               leakage, leakage_temperatures, leakage_vtunes, monitor, out, counters, rows, halves):
    """One logic cycle with its words, monitor collection and records.

    counters: word lag, last cycle's miss, record rows used, half rows used.
    Returns pd_a, pd_b and lol_hit packed as pd_a + 16 pd_b + 256 lol_hit.
    """
    start_ns = state[TIME_PS] * 1e-3
    run_cycle(state, history, controls, constants, line, line_temperatures, line_vtunes,
              ratios, step_temperatures, step_vtunes, leakage, leakage_temperatures, leakage_vtunes, monitor, out)
    pd_a, pd_b = words(history, counters[0])
    for h in range(HALVES):
        history[h] = history[HALVES + h]

    # the collector takes this cycle's misses at the next edge and holds them a cycle
    lol_hit = counters[1]
    miss = 0
    for h in range(1, HALVES, 2):
        if out[h, OUT_MISS] > 0:
            miss = 1
    counters[1] = miss

    ups = 0
    downs = 0
    precharges = 0
    for h in range(HALVES):
        if out[h, OUT_EVENT] > 0:
            ups += 1
        elif out[h, OUT_EVENT] < 0:
            downs += 1
        precharges += int(out[h, OUT_PRECHARGE])
    row = counters[2]
    if row < rows.shape[0]:
        rows[row, 0] = start_ns
        rows[row, 1] = out[HALVES - 1, OUT_ERROR]
        rows[row, 2] = out[HALVES - 1, OUT_VTUNE]
        rows[row, 3] = controls[0]
        rows[row, 4] = ups
        rows[row, 5] = downs
        rows[row, 6] = precharges if controls[3] == 1 else 0
        counters[2] = row + 1
    first = counters[3]
    if first + HALVES <= halves.shape[0]:
        for h in range(HALVES):
            halves[first + h, 0] = start_ns + h * state[HALF_PS] * 1e-3
            halves[first + h, 1] = out[h, OUT_ERROR]
            halves[first + h, 2] = out[h, OUT_VTUNE]
            halves[first + h, 3] = out[h, OUT_EARLY]
            halves[first + h, 4] = out[h, OUT_EVENT]
        counters[3] = first + HALVES
    return pd_a + 16 * pd_b + 256 * lol_hit


TABLE_ORDER = ("line", "line_temperatures", "line_vtunes", "ratios", "step_temperatures", "step_vtunes",
               "leakage", "leakage_temperatures", "leakage_vtunes", "monitor")


# Packed calls
#
# Handing numba the 18 arrays of step_cycle costs about 3 us a call, more than
# the cycle itself now takes, and a tuple of the tables as much, so the model
# keeps its state in two flat arrays (floats and integers) and its tables in a
# third, built once with a layout of where each table lies, and unpacks them
# in compiled code.

@njit(cache=False)
def packed_cycle(work, flags, tables, layout, rows, halves, code):
    """step_cycle on packed state and tables, controls packed as a control word; -1 for a band not in the tables.

    tables holds every table flat, one after the other, and layout holds each one's start, end
    and shape (four entries, unused ones 1), in TABLE_ORDER.
    """
    band = code & BAND_MASK
    if band >= layout[0, 4]:
        return -1
    state = work[:STATE_SIZE]
    constants = work[STATE_SIZE:STATE_SIZE + CONSTANT_SIZE]
    out = work[STATE_SIZE + CONSTANT_SIZE:].reshape((HALVES, OUT_SIZE))
    history = flags[:2 * HALVES]
    controls = flags[2 * HALVES:2 * HALVES + CONTROL_SIZE]
    counters = flags[2 * HALVES + CONTROL_SIZE:]
    controls[0] = band
    controls[1] = (code >> PRESET_BIT) & 1
    controls[2] = (code >> PUMP_EN_BIT) & 1
    controls[3] = (code >> FRZ_BIT) & 1
    controls[4] = (code >> REFRESH_UP_BIT) & 1
    controls[5] = (code >> REFRESH_DN_BIT) & 1
    line = tables[layout[0, 0]:layout[0, 1]].reshape((layout[0, 2], layout[0, 3], layout[0, 4], layout[0, 5]))
    ratios = tables[layout[3, 0]:layout[3, 1]].reshape((layout[3, 2], layout[3, 3], layout[3, 4]))
    leakage = tables[layout[6, 0]:layout[6, 1]].reshape((layout[6, 2], layout[6, 3]))
    monitor = tables[layout[9, 0]:layout[9, 1]].reshape((layout[9, 2], layout[9, 3]))
    return step_cycle(state, history, controls, constants, line, tables[layout[1, 0]:layout[1, 1]],
                      tables[layout[2, 0]:layout[2, 1]], ratios, tables[layout[4, 0]:layout[4, 1]],
                      tables[layout[5, 0]:layout[5, 1]], leakage, tables[layout[7, 0]:layout[7, 1]],
                      tables[layout[8, 0]:layout[8, 1]], monitor, out, counters, rows, halves)


@njit(cache=False)
def held_cycles(work, flags, tables, layout, rows, halves, code, temperatures):
    """One logic cycle a temperature with the controls held; the words of the last cycle packed."""
    packed = 0
    for temperature in temperatures:
        work[TEMPERATURE] = temperature
        packed = packed_cycle(work, flags, tables, layout, rows, halves, code)
        if packed < 0:
            return packed
    return packed


def control_word(band, preset, pump_en, frz, refresh_up, refresh_dn):
    """The six controls packed as a control word."""
    return (int(band) | (1 << PRESET_BIT if preset else 0) | (1 << PUMP_EN_BIT if pump_en else 0)
            | (1 << FRZ_BIT if frz else 0) | (1 << REFRESH_UP_BIT if refresh_up else 0)
            | (1 << REFRESH_DN_BIT if refresh_dn else 0))


class LoopModel:
    """The loop at one corner, advanced one logic cycle a call."""

    def __init__(self, tables, frequency_hz, temperature_c, band, vtune_v, duty_error_ps=0.0,
                 residual_ps=0.0, half_periods=False):
        self.tables = tables
        arrays = tables.model_arrays()
        parts = [np.ascontiguousarray(arrays[name], dtype=np.float64) for name in TABLE_ORDER]
        self._line, self._line_temperatures, self._line_vtunes = parts[:3]
        self._tables = np.concatenate([part.ravel() for part in parts])
        self._layout = np.ones((len(parts), 6), dtype=np.int64)
        start = 0
        for index, part in enumerate(parts):
            self._layout[index, :2] = start, start + part.size
            self._layout[index, 2:2 + part.ndim] = part.shape
            start += part.size
        self._lag = int(tables.word_lag)
        self._bands = self._line.shape[2]

        # state, constants and half-period outputs in one array, decisions, controls and counters in another
        self._work = np.zeros(STATE_SIZE + CONSTANT_SIZE + HALVES * OUT_SIZE)
        self._state = self._work[:STATE_SIZE]
        self._constants = self._work[STATE_SIZE:STATE_SIZE + CONSTANT_SIZE]
        self._out = self._work[STATE_SIZE + CONSTANT_SIZE:].reshape((HALVES, OUT_SIZE))
        self._flags = np.zeros(2 * HALVES + CONTROL_SIZE + COUNTER_SIZE, dtype=np.int64)
        self._history = self._flags[:2 * HALVES]
        self._controls = self._flags[2 * HALVES:2 * HALVES + CONTROL_SIZE]
        self._counters = self._flags[2 * HALVES + CONTROL_SIZE:]
        self._constants[:] = [tables.vdd, tables.detector_offset_ps, tables.preset_tau_ns * 1e3, tables.preset_level_v]

        self._state[VTUNE] = float(vtune_v)
        # reservoirs start as a share left them
        self._state[UP_RESERVOIR] = float(vtune_v)
        self._state[DOWN_RESERVOIR] = float(vtune_v)
        self._state[DUTY_PS] = float(duty_error_ps)
        self._state[RESIDUAL_PS] = float(residual_ps)
        self.set_frequency(frequency_hz)
        self.set_temperature(temperature_c)
        self._band = int(band)
        if not 0 <= self._band < self._bands:
            raise ModelError(f"band {band} is outside the table's {self._bands} bands")

        # decisions before the first cycle: the start state held
        d16, detector, _, _ = line_delays(self._line, self._line_temperatures, self._line_vtunes, self._band,
                                          self._state[VTUNE], self._state[TEMPERATURE])
        half = self._state[HALF_PS]
        for h in range(2 * HALVES):
            skew = duty_error_ps if h % 2 else -duty_error_ps
            self._history[h] = decide(detector - half + skew + residual_ps, tables.detector_offset_ps)
        self._start_error = d16 - half + duty_error_ps

        # word lag, last miss, record rows and half rows used
        self._counters[:] = [self._lag, 0, 0, 0]
        self._cycles = 0
        self._rows = np.zeros((1024, len(RECORD_COLUMNS)))
        self._keep_halves = bool(half_periods)
        self._halves = np.zeros((1024 * HALVES if half_periods else 0, 5))

    # settings between logic cycles

    def set_frequency(self, hz):
        if not hz > 0:
            raise ModelError(f"reference frequency must be positive, not {hz}")
        self._state[HALF_PS] = 0.5e12 / float(hz)

    def set_temperature(self, c):
        self._state[TEMPERATURE] = float(c)

    def shift_leakage(self, uv_per_ns):
        """Add a drift (uV/ns, positive raises vtune) to the leakage table, as a current on vtune would."""
        if not np.isfinite(uv_per_ns):
            raise ModelError(f"leakage shift must be finite, not {uv_per_ns}")
        start, end = self._layout[TABLE_ORDER.index("leakage"), :2]
        self._tables[start:end] += float(uv_per_ns)

    @property
    def error_ps(self):
        if self._counters[2] == 0:
            return float(self._start_error)
        return float(self._out[HALVES - 1, OUT_ERROR])

    @property
    def vtune_v(self):
        return float(self._state[VTUNE])

    @property
    def time_ns(self):
        return float(self._state[TIME_PS] * 1e-3)

    @property
    def temperature_c(self):
        return float(self._state[TEMPERATURE])

    @property
    def band(self):
        return self._band

    # one logic cycle

    def logic_cycle(self, band, preset, pump_en, frz, refresh_up, refresh_dn):
        band = int(band)
        if not 0 <= band < self._bands:
            raise ModelError(f"band {band} is outside the table's {self._bands} bands")
        packed = self.logic_cycle_packed(control_word(band, preset, pump_en, frz, refresh_up, refresh_dn))
        return packed & 15, (packed >> 4) & 15, packed >> 8

    def logic_cycle_packed(self, code):
        """One logic cycle with the controls as a control word; returns pd_a + 16 pd_b + 256 lol_hit."""
        if self._cycles == self._rows.shape[0]:
            self._grow(self._cycles + 1)
        packed = packed_cycle(self._work, self._flags, self._tables, self._layout, self._rows, self._halves, code)
        if packed < 0:
            raise ModelError(f"band {code & BAND_MASK} is outside the table's {self._bands} bands")
        self._band = code & BAND_MASK
        self._cycles += 1
        return packed

    def run_held(self, band, preset, pump_en, frz, refresh_up, refresh_dn, cycles, temperatures=None):
        """Logic cycles with the controls held whatever the words say, in one compiled loop.

        temperatures, if given, holds the temperature of each cycle. Returns the
        words of the last cycle as logic_cycle does.
        """
        band = int(band)
        if not 0 <= band < self._bands:
            raise ModelError(f"band {band} is outside the table's {self._bands} bands")
        if temperatures is None:
            temperatures = np.full(int(cycles), self._state[TEMPERATURE])
        temperatures = np.ascontiguousarray(temperatures, dtype=np.float64)
        if temperatures.shape != (int(cycles),):
            raise ModelError(f"{temperatures.size} temperatures for {cycles} cycles")
        self._grow(self._cycles + temperatures.size)
        code = control_word(band, preset, pump_en, frz, refresh_up, refresh_dn)
        packed = held_cycles(self._work, self._flags, self._tables, self._layout, self._rows, self._halves, code,
                             temperatures)
        self._cycles += temperatures.size
        self._band = band
        return packed & 15, (packed >> 4) & 15, packed >> 8

    def _grow(self, cycles):
        """Record rows for at least this many cycles, doubled as needed."""
        size = self._rows.shape[0]
        while size < cycles:
            size *= 2
        if size > self._rows.shape[0]:
            self._rows = np.concatenate([self._rows, np.zeros((size - self._rows.shape[0], self._rows.shape[1]))])
            if self._keep_halves:
                self._halves = np.concatenate(
                    [self._halves, np.zeros((size * HALVES - self._halves.shape[0], self._halves.shape[1]))])

    # records

    def record(self):
        rows = self._rows[:self._counters[2]]
        return {name: rows[:, index].copy() for index, name in enumerate(RECORD_COLUMNS)}

    def half_record(self):
        """time_ns (edge), error_ps, vtune_v (after the pump), early and event (+1 up share, -1 down) a half period."""
        if not self._keep_halves:
            raise ModelError("the model was built without half_periods=True")
        rows = self._halves[:self._counters[3]]
        return {name: rows[:, index].copy() for index, name in
                enumerate(("time_ns", "error_ps", "vtune_v", "early", "event"))}


def drive(model, controller, cycles, on_cycle=None):
    """Close the loop through controller for a number of logic cycles.

    controller(pd_a, pd_b, lol_hit) returns the inputs of logic_cycle (band,
    preset, pump_en, frz, refresh_up, refresh_dn), as dll_ctrl would at the
    next clk_logic edge. on_cycle(model, cycle), if given, runs before each
    cycle and may change frequency or temperature; returning True stops.
    """
    pd_a, pd_b, lol_hit = words(model._history, model._lag) + (0,)
    for cycle in range(int(cycles)):
        if on_cycle is not None and on_cycle(model, cycle):
            return cycle
        controls = controller(pd_a, pd_b, lol_hit)
        pd_a, pd_b, lol_hit = model.logic_cycle(*controls)
    return int(cycles)


# Figures from a record

def _series(times_ns, errors_ps, start_ns):
    times = np.asarray(times_ns, dtype=float)
    errors = np.asarray(errors_ps, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ModelError("times and errors differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("times or errors hold non-finite values")
    keep = times >= start_ns
    return times[keep], errors[keep]


def settling_ns(times_ns, errors_ps, start_ns, band_ps=1.0, group=4):
    """Time from start until the error, averaged over the last group reference cycles, stays within band_ps.

    The average is taken at every reference cycle and the last crossing of
    the band is interpolated, so the figure does not move in steps of a
    logic cycle.
    """
    times, errors = _series(times_ns, errors_ps, start_ns)
    if group < 1 or band_ps <= 0:
        raise ModelError("group and band must be positive")
    if errors.size < group + 2:
        raise ModelError("too few reference cycles after the start")
    average = np.convolve(errors, np.ones(group) / group, mode="valid")
    average_times = times[group - 1:]
    outside = np.nonzero(np.abs(average) > band_ps)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # a crossing read only once it has held for a whole averaging group
    if last + group >= average.size:
        raise ModelError("the error has not settled by the end of the record")
    before, after = abs(average[last]), abs(average[last + 1])
    share = (before - band_ps) / (before - after)
    return float(average_times[last] + share * (average_times[last + 1] - average_times[last]) - start_ns)


def t63_ns(times_ns, errors_ps, start_ns, step_ps):
    """Time from start until the error has fallen to 1/e of the step, interpolated between cycles."""
    times, errors = _series(times_ns, errors_ps, start_ns)
    target = abs(step_ps) * np.exp(-1.0)
    below = np.nonzero(np.abs(errors) <= target)[0]
    if below.size == 0:
        raise ModelError("the error never falls to 1/e of the step")
    index = below[0]
    if index == 0:
        return float(times[0] - start_ns)
    before, after = abs(errors[index - 1]), abs(errors[index])
    share = (before - target) / (before - after)
    return float(times[index - 1] + share * (times[index] - times[index - 1]) - start_ns)


# Figures from the tables through the model's own interpolation

def step_extremes(tables, band, temperature, window):
    """Largest and smallest fast-mode step of one band in ps of d16, both signs, over a vtune window in shares of vdd."""
    arrays = tables.model_arrays()

    def d16(vtune):
        return line_delays(arrays["line"], arrays["line_temperatures"], arrays["line_vtunes"], band, vtune,
                           temperature)[0]

    steps = []
    for vtune in np.linspace(window[0], window[1], 41) * tables.vdd:
        up_ratio, down_ratio = share_ratios(arrays["ratios"], arrays["step_temperatures"], arrays["step_vtunes"],
                                            vtune, temperature)
        steps.append(abs(d16(vtune) - d16(vtune + up_ratio * (tables.vdd - vtune))))
        steps.append(abs(d16(vtune - down_ratio * vtune) - d16(vtune)))
    return max(steps), min(steps)


def band_at(tables, temperature, frequency_hz=2.0e9):
    """The band whose d16 reaches T/2 nearest the middle of the vtune grid, at a temperature of the line table."""
    index = int(np.argmin(np.abs(tables.line_temperatures - temperature)))
    if abs(tables.line_temperatures[index] - temperature) > 1e-9:
        raise ModelError(f"the line table has no {temperature:g} C")
    half_ps = 0.5e12 / frequency_hz
    middle = tables.line_vtunes.mean()
    best = None
    for band in range(tables.bands):
        error = tables.line[0, index, band] - half_ps
        if np.all(error > 0) or np.all(error < 0):
            continue
        distance = abs(np.interp(0.0, error[::-1], tables.line_vtunes[::-1]) - middle)
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise ModelError(f"no band reaches T/2 at {temperature:g} C")
    return best[0]
