"""Refresh grants through pulse_gen at a swept delay from clk_logic."""

import re

import numpy as np

from damtap import spice
from damtap.measure import MeasureError, _checked, crossings
from damtap.pump import (HALF, LOGIC_RAMP, MODE_DELAY, OPTIONS, PERIOD, TAP_RAMP, TAU, all_taps, driven,
                         pulse_gen_deck, pwl, ref, refx, settled_pulses, supplies, value_at, waves)

# A precharge counts once the reservoir has gone a quarter of the way from
# vtune to its rail, over twice what the share edges couple in at rest
# (0.11 at ff), and as full from nine tenths on.
PARTIAL = 0.25
FULL = 0.9
EDGE_GUARD = 2 * TAU
DELAY_BOUND = 250e-12
DELAYS_PS = (0, 150, 250, 290, 310, 330, 350, 380)
LOGIC_PERIODS = 4
GRANT_PERIODS = LOGIC_PERIODS + 1
FIRST_SLOT = 1
MAX_STEP = 1e-12


# Counting
def precharge_events(t, reservoir, rest, rail, start, end, partial=PARTIAL):
    """Peak of every precharge of a reservoir that starts in [start, end).

    Each peak is a share of the swing from rest (vtune, the level a share
    leaves) to rail (vdd for cup, vss for cdn), so a full precharge reads
    about 1. The reservoir must be at rest at both ends of the span. Also
    returns the largest share seen outside the precharges.
    """
    t, reservoir = _checked(t, reservoir)
    rest = np.broadcast_to(np.asarray(rest, dtype=float), t.shape)
    _, rest = _checked(t, rest)
    rail = float(rail)
    if not 0 < partial < 1:
        raise MeasureError(f"partial threshold {partial} must lie between 0 and 1")
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"span {start:g} to {end:g} s lies outside the record")
    swing = rail - rest
    if np.any(np.abs(swing) < 0.05 * max(abs(rail), 1e-3)):
        raise MeasureError("rest level lies at the rail, so no precharge can be read")
    share = (reservoir - rest) / swing
    inside = (t >= start) & (t <= end)
    times, values = t[inside], share[inside]
    if times.size < 3:
        raise MeasureError("fewer than three samples in the span")
    if values[0] >= partial or values[-1] >= partial:
        raise MeasureError("reservoir is not at rest at the edge of the span")
    rises = crossings(times, values, partial, "rise")
    falls = crossings(times, values, partial, "fall")
    peaks = []
    outside = np.ones(times.size, dtype=bool)
    for rise in rises:
        fall = falls[falls > rise][0]
        during = (times >= rise) & (times <= fall)
        peaks.append(float(values[during].max()) if during.any() else partial)
        # the edges of a precharge and of the share that ends it are no rest
        outside &= ~((times >= rise - EDGE_GUARD) & (times <= fall + EDGE_GUARD))
    rest_peak = float(np.max(np.abs(values[outside]))) if outside.any() else 0.0
    return peaks, rest_peak


def count_precharges(peaks, full=FULL, partial=PARTIAL):
    """(full, partial) count of precharge peaks."""
    try:
        values = np.asarray(list(peaks), dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"garbled precharge peaks {peaks!r}") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("precharge peaks must be finite numbers")
    if np.any(values < partial):
        raise MeasureError("a precharge peak lies under the partial threshold")
    return int(np.count_nonzero(values >= full)), int(np.count_nonzero(values < full))


def single(counts):
    return tuple(counts) == (1, 0)


def worse(first, second):
    """The (full, partial) count further from one full precharge; the first on a tie."""
    def badness(counts):
        full, partial = counts
        return (not single(counts), full + partial, partial)
    return second if badness(second) > badness(first) else first


def refresh_figures(grants, bound=DELAY_BOUND):
    """Delay figures from {delay: (full, partial)} of one grant each.

    single_max is the largest delay up to which every grant gives exactly
    one full precharge, or -1 when the shortest delay already fails.
    """
    if not grants:
        raise MeasureError("no grants to judge")
    try:
        rows = sorted((float(delay), (int(counts[0]), int(counts[1]))) for delay, counts in grants.items())
    except (TypeError, ValueError, IndexError, AttributeError):
        raise MeasureError(f"garbled grant counts {grants!r}") from None
    if any(not np.isfinite(delay) or delay < 0 for delay, _ in rows):
        raise MeasureError("delays must be finite and not negative")
    if any(full < 0 or partial < 0 for _, (full, partial) in rows):
        raise MeasureError("precharge counts must not be negative")
    if not any(delay <= bound for delay, _ in rows):
        raise MeasureError("no swept delay lies at or below the bound")
    single_max = -1.0
    for delay, counts in rows:
        if not single(counts):
            break
        single_max = delay
    return {
        "single_max_delay": single_max,
        "double_count": sum(1 for _, (full, partial) in rows if full + partial >= 2 or partial > 0),
        "missed_count": sum(1 for _, (full, partial) in rows if full + partial == 0),
        "delay_ok": int(all(single(counts) for delay, counts in rows if delay <= bound)),
    }


# Logic clock timing
TIMING_PERIODS = 7


def refxl_driver():
    """The two devices of refbuf's refxl driver, taken from its netlist."""
    text = (spice.ROOT / "spice" / "refbuf.sp").read_text()
    lines = re.findall(r"^Nrefxl_[pn]\s.*$", text, re.MULTILINE)
    if len(lines) != 2:
        raise spice.SpiceError("refbuf.sp has no refxl driver of two devices")
    return lines


def timing_deck(vdd):
    """div4 clocked as refbuf clocks it, with the clock pins of the top deck as loads.

    refbuf's stage 3 output (s3n) comes from a source shaped as a tap. Its
    tap buffer, the inverter behind it and the refxl driver are as in
    refbuf, and the tap buffer's output stands for a control tap one element
    ahead of refx.
    """
    stop = ref(TIMING_PERIODS)
    edges = []
    for cycle in range(TIMING_PERIODS):
        edges += [(refx(cycle) - TAU, True), (refx(cycle) - TAU + HALF, False)]
    lines = ["* logic clock timing", spice.includes(["div4"]), OPTIONS, supplies(vdd),
             driven("s3n", pwl(False, [edge for edge in edges if edge[0] > 0], vdd, TAP_RAMP)),
             "xs3n_a s3n s3n_a vdd vss tap_buffer",
             "xs3n_a_load s3n_a refxl_b vdd vss inv",
             *refxl_driver(),
             "xdiv4 refxl clk_logic slot vdd vss div4"]
    # clock pins of deser_a's shift register on refxl
    for index in range(4):
        lines.append(f"xshift{index} vss refxl shift{index} shift{index}_n vdd vss dff")
    # on clk_logic: each deser4's load inverter, the monitor's two flops and
    # and2, and the logic interface
    lines += ["xdeser_a clk_logic deser_a_sink vdd vss inv",
              "xdeser_b clk_logic deser_b_sink vdd vss inv",
              "xseen vss clk_logic seen seen_n vdd vss dff",
              "xcollect vss clk_logic collect collect_n vdd vss dff",
              "xclear clk_logic vss clear vdd vss and2",
              "xlogic clk_logic logic_sink vdd vss inv",
              "xslot slot slot_sink vdd vss inv"]
    nets = ["s3n_a", "refxl_b", "refxl", "clk_logic", "slot", "deser_a_sink", "deser_b_sink", "seen", "seen_n",
            "collect", "collect_n", "clear", "logic_sink", "slot_sink"]
    nets += [f"shift{index}{suffix}" for index in range(4) for suffix in ("", "_n")]
    lines += [f"Cw_{net} {net} vss {{wire_cap}}" for net in nets]
    lines += [f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.3e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata waves.dat v(s3n_a) v(clk_logic) v(slot)", ".endc", ".end"]
    return "\n".join(lines), stop


def last_before(edges, when):
    earlier = edges[edges < when]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {when:g} s")
    return float(earlier[-1])


def clock_timing(t, ahead, clk_logic, slot, vdd, after):
    """clk_logic and slot edges after the control tap of refx, from the last whole slot after a time.

    ahead is a tap one element ahead of refx, as refbuf's stage 3 is, so
    refx's control tap comes TAU after it in lock.
    """
    level = vdd / 2
    taps = crossings(t, ahead, level, "rise")
    logic = crossings(t, clk_logic, level, "rise")
    logic = logic[(logic >= after) & (logic + PERIOD + 100e-12 <= t[-1])]
    if logic.size == 0:
        raise MeasureError("no whole slot after a settled clk_logic edge")
    start = float(logic[-1])
    tap = last_before(taps, start) + TAU
    rises = crossings(t, slot, level, "rise")
    falls = crossings(t, slot, level, "fall")
    rise = rises[(rises >= tap - HALF) & (rises < tap + HALF)]
    fall = falls[(falls >= tap + HALF) & (falls < tap + PERIOD + HALF)]
    if rise.size != 1 or fall.size != 1:
        raise MeasureError("slot does not open and close once around the logic edge")
    return {
        "clk_logic": start - tap,
        "slot_rise": float(rise[0]) - tap,
        "slot_fall": float(fall[0]) - tap - PERIOD,
    }


def logic_clock_timing(folder, corner):
    vdd = corner["vdd"]
    deck, stop = timing_deck(vdd)
    spice.run(deck, folder, "timing")
    data = waves(folder, stop)
    return clock_timing(data["time"], data["v(s3n_a)"], data["v(clk_logic)"], data["v(slot)"], vdd, ref(2))


# Grant sweep
def with_max_step(deck, stop, max_step=MAX_STEP):
    """The deck with its .tran line given a time step limit."""
    line = f".tran 0.5p {stop:.4e} uic"
    if deck.count(line) != 1:
        raise spice.SpiceError("pulse_gen deck has no single .tran line to limit")
    return deck.replace(line, f".tran 0.5p {stop:.4e} 0 {max_step:.3e} uic")


def grant_start(index):
    return FIRST_SLOT + GRANT_PERIODS * index


def grant_modes(delays, timing, side="up"):
    """Mode waveforms: fine mode from the first period, then one grant every GRANT_PERIODS.

    Grant k is raised at its delay after the clk_logic edge of period
    grant_start(k) and held one logic cycle, so it meets the slot of that
    logic cycle and the next. The logic cycle that div4 would put between
    grants is left out, because pulse_gen keeps no state from one grant to
    the next but the reservoirs and vtune.
    """
    if side not in ("up", "dn"):
        raise MeasureError(f"unknown refresh side {side!r}")
    # A grant's second slot runs straight into the next grant's first, so
    # the two become one pulse of two periods.
    opened = []
    for index in range(len(delays)):
        for cycle in (grant_start(index), grant_start(index) + LOGIC_PERIODS):
            begin, end = refx(cycle) + timing["slot_rise"], refx(cycle + 1) + timing["slot_fall"]
            if opened and begin <= opened[-1][1] + 2 * LOGIC_RAMP:
                opened[-1] = (opened[-1][0], end)
            else:
                opened.append((begin, end))
    slot = [edge for begin, end in opened for edge in ((begin, True), (end, False))]
    request = []
    for index, delay in enumerate(delays):
        edge = refx(grant_start(index)) + timing["clk_logic"] + delay
        request += [(edge, True), (edge + LOGIC_PERIODS * PERIOD, False)]
    # one-sided decisions: all up (0) for an up refresh, all down (1) for a down one
    decision = side == "dn"
    return {
        "pump_en": (False, [(refx(0) + MODE_DELAY, True)]),
        "frz": (False, [(refx(0) + MODE_DELAY, True)]),
        "early_a": (decision, []),
        "early_b": (decision, []),
        "slot": (False, slot),
        f"refresh_{side}": (False, request),
    }


def grant_sweep(folder, corner, delays, timing, side="up", vtune=None):
    """Precharges and vtune step of every grant, one grant every GRANT_PERIODS in one run."""
    vdd = corner["vdd"]
    vtune = 0.425 * vdd if vtune is None else vtune
    stop = refx(grant_start(len(delays))) + 4 * TAU
    reservoir, switch, active = ("v(xpump.cup)", "v(up_b)", "low") if side == "up" else \
        ("v(xpump.cdn)", "v(dnx)", "high")
    outputs = ["v(vtune)", reservoir, switch]
    deck = pulse_gen_deck(f"refresh grants, {side}", vdd, all_taps(stop), grant_modes(delays, timing, side),
                          stop, {"vtune": vtune}, outputs)
    deck = with_max_step(deck, stop)
    spice.run(deck, folder, f"grants_{side}")
    data = waves(folder, stop)
    t = data["time"]
    rail = vdd if side == "up" else 0.0
    switch_pulses = settled_pulses(t, data[switch], vdd / 2, active)
    results = []
    for index, delay in enumerate(delays):
        start = refx(grant_start(index)) + 2 * TAU
        end = refx(grant_start(index + 1)) + 2 * TAU
        peaks, rest_peak = precharge_events(t, data[reservoir], data["v(vtune)"], rail, start, end)
        full, partial = count_precharges(peaks)
        step = value_at(t, data["v(vtune)"], end) - value_at(t, data["v(vtune)"], start)
        results.append({
            "delay": delay,
            "full": full,
            "partial": partial,
            "peaks": peaks,
            "rest_peak": rest_peak,
            "step": step,
            "switch_pulses": sum(1 for begin, _ in switch_pulses if start <= begin < end),
        })
    return results
