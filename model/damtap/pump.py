"""Measurements for the pump, its pulse generator and the reference buffer."""

import concurrent.futures
import pathlib
import re

import numpy as np

from damtap import spice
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


# Pump decks
TAU = 15.625e-12
PERIOD = 32 * TAU
HALF = PERIOD / 2
FIRST_REF = 100e-12
TAP_RAMP = 6e-12
LOGIC_RAMP = 10e-12
DECISION_DELAY = 25e-12
MODE_DELAY = 30e-12
TAPS = ("cp5", "cp9", "cp10", "cp14", "cn5", "cn9", "cn10", "cn14")
MODE_BITS = ("early_a", "early_b", "frz", "pump_en", "refresh_up", "refresh_dn", "slot")
SWITCHES = {"up_b": "low", "upx": "high", "upx_b": "low", "dnx": "high", "dn": "high", "dn_b": "low"}
OPTIONS = ".options method=trap"


def pump_parameters():
    """Capacitor values as the pump netlist sets them."""
    text = (spice.ROOT / "spice" / "pump.sp").read_text()
    values = {}
    for name in ("cint_value", "cup_value", "cdn_value"):
        match = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)([pf]?)", text)
        if not match:
            raise spice.SpiceError(f"pump.sp has no .param {name}")
        scale = {"p": 1e-12, "f": 1e-15, "": 1.0}[match.group(2)]
        values[name] = float(match.group(1)) * scale
    return values


def temperature_line(temp):
    """A .temp card that overrides the header's, placed after the includes."""
    if temp is None:
        return ""
    temp = float(temp)
    if not np.isfinite(temp) or not -60 <= temp <= 175:
        raise MeasureError(f"temperature {temp} C is outside -60 to 175 C")
    return f".temp {temp:g}"


def pwl(initial, transitions, vdd, ramp):
    """PWL text for a logic waveform; transitions are (50 % time, level)."""
    level = vdd if initial else 0.0
    points = [(0.0, level)]
    for when, high in sorted(transitions):
        target = vdd if high else 0.0
        if target == level:
            continue
        start = when - ramp / 2
        if start <= points[-1][0]:
            raise spice.SpiceError(f"edge at {when:g} s overlaps the one before")
        points += [(start, level), (start + ramp, target)]
        level = target
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def tap_edges(name, stop):
    """Initial level and edges of a line tap locked at TAU per element."""
    kind, index = name[:2], int(name[2:])
    offset = index * TAU + (HALF if kind == "cn" else 0.0)
    edges = []
    cycle = -2
    while True:
        rise = FIRST_REF + cycle * PERIOD + offset
        if rise > stop:
            break
        edges += [(rise, True), (rise + HALF, False)]
        cycle += 1
    initial = any(rise <= 0 < fall for (rise, _), (fall, _) in zip(edges[::2], edges[1::2]))
    return initial, [(t, high) for t, high in edges if t > 0]


def all_taps(stop):
    return {name: tap_edges(name, stop) for name in TAPS}


def ref(cycle):
    return FIRST_REF + cycle * PERIOD


def refx(cycle):
    return ref(cycle) + HALF


def driven(name, waveform, resistance="1k"):
    """An input net fed by a PWL source through a source resistance."""
    return (
        f"V{name} {name}_source 0 PWL({waveform})\n"
        f"R{name} {name}_source {name} {resistance}\n"
        f"C{name} {name} vss {{wire_cap}}"
    )


def supplies(vdd):
    return f"Vdd vdd 0 {vdd}\nVss vss 0 0"


def pulse_gen_deck(title, vdd, taps, modes, stop, ic, outputs, temp=None):
    """pulse_gen loaded by the pump, taps and mode bits from sources."""
    lines = [f"* {title}", spice.includes(["pulse_gen", "pump"]), temperature_line(temp), OPTIONS,
             supplies(vdd)]
    for name in TAPS:
        initial, edges = taps.get(name, (False, []))
        lines.append(driven(name, pwl(initial, edges, vdd, TAP_RAMP)))
    for name in MODE_BITS:
        initial, edges = modes.get(name, (False, []))
        lines.append(driven(name, pwl(initial, edges, vdd, LOGIC_RAMP)))
    lines.append(
        "xpulse " + " ".join(TAPS + MODE_BITS) + " " + " ".join(SWITCHES) + " vdd vss pulse_gen"
    )
    lines.append("xpump up_b upx upx_b dnx dn dn_b preset vtune vdd vss pump")
    lines.append(driven("preset", pwl(False, [], vdd, LOGIC_RAMP)))
    for name in SWITCHES:
        lines.append(f"C{name} {name} vss {{wire_cap}}")
    lines.append("Cvtune vtune vss {wire_cap}")
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in ic.items()))
    # The operating point of this deck does not converge at ff (-40 C), so the
    # run starts from vtune alone and lets the gates settle before the first
    # event, which comes one reference period later.
    lines.append(f".tran 0.5p {stop:.4e} uic")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.dat {' '.join(outputs)}",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line)


def waves(folder, stop):
    data = spice.read_wrdata(pathlib.Path(folder) / "waves.dat")
    time_axis = data.get("time")
    if time_axis is None or time_axis[-1] < 0.999 * stop:
        raise spice.SpiceError(f"run in {folder} stopped before {stop:g} s")
    return data


def settled_pulses(t, v, level, active="high"):
    """Pulses after the gates have settled from the start of the run."""
    return [pulse for pulse in pulses(t, v, level, active) if pulse[0] >= FIRST_REF]


def share_window(t, gate, gate_b, vdd):
    """From the share's 50 % turn-on to the first sign of its turn-off.

    The end is taken where either half of the transmission gate starts to
    close (10 % into its edge), because the gate edges couple into the
    small reservoir and would otherwise read as settling.
    """
    halfway = settled_pulses(t, gate, vdd / 2, "high")
    closing_n = settled_pulses(t, gate, 0.9 * vdd, "high")
    closing_p = settled_pulses(t, gate_b, 0.1 * vdd, "low")
    if not (len(halfway) == len(closing_n) == len(closing_p) == 1):
        raise spice.SpiceError(f"expected exactly one share, saw {len(halfway)}")
    return halfway[0][0], min(closing_n[0][1], closing_p[0][1])


def _checked_vtunes(vtunes, vdd):
    try:
        values = np.asarray(list(vtunes), dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"garbled vtune list {vtunes!r}") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need one or more finite vtune values")
    if np.any(values <= 0) or np.any(values >= vdd):
        raise MeasureError(f"vtune values must lie strictly between 0 and vdd ({vdd} V)")
    return values


def _parallel(jobs, workers):
    if workers < 1:
        raise MeasureError("need at least one worker")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


# Charge step
def step_event(folder, corner, vtune, temp=None):
    """One fast-mode up event, then one down event, p-half only.

    The n-half windows are held shut. vtune is read just before each
    precharge opens and once the share has closed, so leakage between the
    events stays out of the step.
    """
    vdd = corner["vdd"]
    stop = ref(3) + 2 * TAU
    taps = all_taps(stop)
    taps["cn5"] = (False, [])
    taps["cn10"] = (False, [])
    modes = {
        "pump_en": (False, [(refx(0) + MODE_DELAY, True), (refx(2) + MODE_DELAY, False)]),
        "early_a": (False, [(ref(2) + DECISION_DELAY, True)]),
    }
    outputs = ["v(vtune)", "v(xpump.cup)", "v(xpump.cdn)", "v(upx)", "v(upx_b)", "v(dn)", "v(dn_b)"]
    deck = pulse_gen_deck("pump charge step", vdd, taps, modes, stop, {"vtune": vtune}, outputs, temp)
    spice.run(deck, folder, "step")
    data = waves(folder, stop)
    t = data["time"]
    before_up = value_at(t, data["v(vtune)"], ref(1) + 2 * TAU)
    after_up = value_at(t, data["v(vtune)"], ref(1) + 19 * TAU)
    before_dn = value_at(t, data["v(vtune)"], ref(2) + 2 * TAU)
    after_dn = value_at(t, data["v(vtune)"], ref(2) + 19 * TAU)
    share_up = share_window(t, data["v(upx)"], data["v(upx_b)"], vdd)
    share_dn = share_window(t, data["v(dn)"], data["v(dn_b)"], vdd)
    # reservoirs read where the first half of their share gate is 10 % into its edge
    opening_up = min(settled_pulses(t, data["v(upx)"], 0.1 * vdd, "high")[0][0],
                     settled_pulses(t, data["v(upx_b)"], 0.9 * vdd, "low")[0][0])
    opening_dn = min(settled_pulses(t, data["v(dn)"], 0.1 * vdd, "high")[0][0],
                     settled_pulses(t, data["v(dn_b)"], 0.9 * vdd, "low")[0][0])
    shortfall = max(vdd - value_at(t, data["v(xpump.cup)"], opening_up),
                    value_at(t, data["v(xpump.cdn)"], opening_dn))
    tau_up = share_time_constant(t, data["v(xpump.cup)"], data["v(vtune)"], share_up[0])
    tau_dn = share_time_constant(t, data["v(xpump.cdn)"], data["v(vtune)"], share_dn[0])
    return {
        "before_up": before_up,
        "before_dn": before_dn,
        "up": after_up - before_up,
        "dn": before_dn - after_dn,
        "tau_up": tau_up,
        "tau_dn": tau_dn,
        "constants_up": (share_up[1] - share_up[0]) / tau_up,
        "constants_dn": (share_dn[1] - share_dn[0]) / tau_dn,
        "shortfall": shortfall,
    }


def step_sweep(folder, vtunes, temp=None, workers=1):
    """vtune move of one fast-mode up and one down event at each starting vtune.

    Runs the transistor pulse_gen and pump at the corner that signoff sets,
    at temp in C when given. Steps are magnitudes in mV, both positive for a
    working pump. share_constants is the least number of share time
    constants inside the fully-on share window at each vtune, and
    precharge_shortfall_mv how far the worse reservoir is from its rail when
    its share opens.
    """
    corner = spice.corner_params()
    values = _checked_vtunes(vtunes, corner["vdd"])
    folder = pathlib.Path(folder)
    jobs = [lambda index=index, v=v: step_event(folder / f"step_{index}", corner, v, temp)
            for index, v in enumerate(values)]
    events = _parallel(jobs, workers)
    return {
        "vtune_v": values.tolist(),
        "up_mv": [event["up"] * 1e3 for event in events],
        "dn_mv": [event["dn"] * 1e3 for event in events],
        "up_start_v": [event["before_up"] for event in events],
        "dn_start_v": [event["before_dn"] for event in events],
        "share_tau_ps": [max(event["tau_up"], event["tau_dn"]) * 1e12 for event in events],
        "share_constants": [min(event["constants_up"], event["constants_dn"]) for event in events],
        "precharge_shortfall_mv": [event["shortfall"] * 1e3 for event in events],
        "temp_c": corner["temp"] if temp is None else float(temp),
        "corner": corner["corner"],
        "vdd": corner["vdd"],
    }


# Leakage
POWER_UP = 100e-12
HOLD = 400e-12
READ = 100e-12
RAMP = 100e-12
RAMP_STEP = 0.01
EDGE = 10e-12
# reservoir states of fine mode: (name, cup, cdn) in V, or None for vtune
RESERVOIR_STATES = ("share", "refreshed_up", "refreshed_dn")


def probed_pump(text):
    """The pump netlist with its reservoirs brought out as ports cup and cdn."""
    header = re.search(r"^\.subckt\s+pump\s+([^\n]*)$", text, re.MULTILINE)
    ending = re.search(r"^\.ends\s+pump\s*$", text, re.MULTILINE)
    if not header or not ending:
        raise spice.SpiceError("pump netlist has no .subckt pump ... .ends pump")
    ports = header.group(1).split()
    if "cup" in ports or "cdn" in ports or not re.search(r"^C\w*\s+cup\s", text, re.MULTILINE | re.IGNORECASE):
        raise spice.SpiceError("pump netlist reservoirs are not the internal nets cup and cdn")
    text = text[: header.start()] + ".subckt pump_probed " + " ".join(ports + ["cup", "cdn"]) + text[header.end():]
    return re.sub(r"^\.ends\s+pump\s*$", ".ends pump_probed", text, flags=re.MULTILINE)


def leak_schedule(vdd, vtune):
    """Held levels of vtune, cup and cdn: three reservoir states, then three small ramps.

    Returns the PWL points of each source and the windows in which the
    currents are read: (name, start, end) for the holds and (name, start,
    end, slope) for the ramps.
    """
    levels = {"vtune": vtune, "cup": vtune, "cdn": vtune}
    points = {name: [(0.0, 0.0), (POWER_UP, level)] for name, level in levels.items()}
    now = POWER_UP
    holds, ramps = [], []

    def move(name, target, duration):
        points[name].append((now, levels[name]))
        points[name].append((now + duration, target))
        levels[name] = target

    for state, cup, cdn in (("share", vtune, vtune), ("refreshed_up", vdd, vtune), ("refreshed_dn", vtune, 0.0)):
        move("cup", cup, EDGE)
        move("cdn", cdn, EDGE)
        now += HOLD
        holds.append((state, now - READ, now - EDGE))
    for name in ("vtune", "cup", "cdn"):
        move(name, levels[name] + RAMP_STEP, RAMP)
        ramps.append((name, now + RAMP / 3, now + RAMP - EDGE, RAMP_STEP / RAMP))
        now += RAMP + READ / 2
    for name in points:
        points[name].append((now, levels[name]))
    return points, holds, ramps, now


def leakage_deck(vdd, vtune, band, folder, temp=None, line=True):
    """Pump idle in fine mode, with the preset switch and the line's delay elements on vtune.

    vtune and both reservoirs are held by sources and the currents through
    them are recorded. The operating point of this deck does not converge at
    ff, so every source starts at 0 V and ramps up with the supply.
    Every delay element has one output high and one low, as on average while
    the line runs.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probed = folder / "pump_probed.sp"
    probed.write_text(probed_pump((spice.ROOT / "spice" / "pump.sp").read_text()))
    points, _, _, stop = leak_schedule(vdd, vtune)

    def ramped(name, high, resistance="1k"):
        level = vdd if high else 0.0
        return driven(name, f"0 0 {POWER_UP:.4e} {level:.4f}", resistance)

    taps = [f"p{k}" for k in range(1, 17)] + [f"n{k}" for k in range(1, 17)]
    lines = ["* pump leakage", spice.includes(["pulse_gen", "delay_line"]), f'.include "{probed}"',
             temperature_line(temp), OPTIONS,
             f"Vdd vdd 0 PWL(0 0 {POWER_UP:.4e} {vdd:.4f})", "Vss vss 0 0"]
    modes = {"frz": True, "pump_en": True}
    for name in TAPS:
        lines.append(ramped(name, False))
    for name in MODE_BITS:
        lines.append(ramped(name, modes.get(name, False)))
    lines.append("xpulse " + " ".join(TAPS + MODE_BITS) + " " + " ".join(SWITCHES) + " vdd vss pulse_gen")
    lines.append("xpump up_b upx upx_b dnx dn dn_b preset vtune vdd vss cup cdn pump_probed")
    lines.append(ramped("preset", False))
    for name in SWITCHES:
        lines.append(f"C{name} {name} vss {{wire_cap}}")
    lines.append(ramped("ref", True))
    lines.append(ramped("refx", False))
    for bit in range(3):
        lines.append(ramped(f"b{bit}", bool((band >> bit) & 1)))
    if line:
        lines.append(f"xline ref refx vtune b0 b1 b2 {' '.join(taps)} d17p d17n vdd vss delay_line")
    for net in taps + ["d17p", "d17n", "vtune", "cup", "cdn"]:
        lines.append(f"C{net} {net} vss {{wire_cap}}")
    for name, wave in points.items():
        lines.append(f"V{name} {name} 0 PWL(" + " ".join(f"{t:.4e} {v:.6f}" for t, v in wave) + ")")
    # the divider floats up to about 0.61 V while preset is low (ff, 125 C,
    # 0.665 V) and would not get there from 0 V within the run
    lines.append(f".ic v(xpump.middle)={vdd:.4f}")
    lines += [f".tran 1p {stop:.4e} 0 5p uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata leak.dat i(vvtune) i(vcup) i(vcdn)", "echo leak_done = 1", ".endc", ".end"]
    return "\n".join(line for line in lines if line)


def window_mean(t, v, start, end):
    """Time average of v over [start, end], from the trapezoidal integral."""
    t, v = _checked(t, v)
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


def leak_currents(data, holds, ramps):
    """Held currents and capacitances from the source currents of a leakage run.

    A source current is the current into its positive node, which the held
    net pushes out, so a leakage current into the net reads positive and a
    rising ramp draws a negative current of C times the slope.
    """
    t = data["time"]
    values = {}
    for state, start, end in holds:
        for node in ("vtune", "cup", "cdn"):
            values[f"{state}_{node}_a"] = window_mean(t, data[f"i(v{node})"], start, end)
    last_hold = holds[-1][0]
    for node, start, end, slope in ramps:
        ramp_current = window_mean(t, data[f"i(v{node})"], start, end)
        values[f"cap_v{node}_f"] = -(ramp_current - values[f"{last_hold}_{node}_a"]) / slope
    return values


def leak_point(folder, corner, vtune, band, temp=None, line=True):
    vdd = corner["vdd"]
    _, holds, ramps, stop = leak_schedule(vdd, vtune)
    spice.run(leakage_deck(vdd, vtune, band, folder, temp, line), folder, "leak", ["leak_done"])
    data = spice.read_wrdata(pathlib.Path(folder) / "leak.dat")
    if "time" not in data or data["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"leakage run in {folder} stopped early")
    for name in ("i(vvtune)", "i(vcup)", "i(vcdn)"):
        if name not in data:
            raise spice.SpiceError(f"leakage run in {folder} lacks {name}")
    return leak_figures(leak_currents(data, holds, ramps), vdd, vtune)


LEAK_VALUES = tuple(f"{state}_{node}_a" for state in RESERVOIR_STATES for node in ("vtune", "cup", "cdn"))
LEAK_VALUES += ("cap_vvtune_f", "cap_vcup_f", "cap_vcdn_f")


def leak_figures(values, vdd, vtune, period=PERIOD):
    """Drift rates and reservoir losses from the held currents of one leakage run.

    Rates are in uV/ns, positive where vtune rises. A reservoir's loss is the
    share of the charge that its share can deliver, taken by one reference
    period of leakage right after a refresh, in %.
    """
    missing = [name for name in LEAK_VALUES if name not in values]
    if missing:
        raise MeasureError(f"leakage run lacks {missing}")
    if not all(np.isfinite(float(values[name])) for name in LEAK_VALUES):
        raise MeasureError("leakage run holds non-finite values")
    capacitance = {name: values[f"cap_v{name}_f"] for name in ("vtune", "cup", "cdn")}
    if any(value <= 0 for value in capacitance.values()):
        raise MeasureError(f"non-positive capacitance in the leakage run: {capacitance}")
    if not 0 < vtune < vdd:
        raise MeasureError("vtune must lie between 0 and vdd")
    rates = {state: values[f"{state}_vtune_a"] / capacitance["vtune"] * 1e-3 for state in RESERVOIR_STATES}
    # In fine mode every share hands vtune what leaked into the reservoir
    # since the last one, so the reservoirs' leakage counts as vtune's own.
    total = values["share_vtune_a"] + values["share_cup_a"] + values["share_cdn_a"]
    cup_loss = -values["refreshed_up_cup_a"] * period / (capacitance["cup"] * (vdd - vtune))
    cdn_loss = values["refreshed_dn_cdn_a"] * period / (capacitance["cdn"] * vtune)
    return {
        "droop_uv_per_ns": total / capacitance["vtune"] * 1e-3,
        "droop_direct_uv_per_ns": rates["share"],
        "reservoir_refill_na": (values["share_cup_a"] + values["share_cdn_a"]) * 1e9,
        "droop_refreshed_up_uv_per_ns": rates["refreshed_up"],
        "droop_refreshed_dn_uv_per_ns": rates["refreshed_dn"],
        "current_na": values["share_vtune_a"] * 1e9,
        "cup_refill_na": values["share_cup_a"] * 1e9,
        "cdn_refill_na": values["share_cdn_a"] * 1e9,
        "vtune_cap_ff": capacitance["vtune"] * 1e15,
        "cup_cap_ff": capacitance["cup"] * 1e15,
        "cdn_cap_ff": capacitance["cdn"] * 1e15,
        "cup_loss_pct": 100 * cup_loss,
        "cdn_loss_pct": 100 * cdn_loss,
    }


def worst_signed(values):
    """The value of largest magnitude, sign kept; the first on a tie."""
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"garbled values {values!r}") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError("need one or more finite values")
    return float(array[np.argmax(np.abs(array))])


def leakage_sweep(folder, vtunes, temp=None, band=0, workers=1, line=True):
    """Rate of change of vtune with the loop in fine mode and the pump idle.

    A DC operating point of the pump, its pulse generator, the preset switch
    and the delay elements of the line, with vtune and the reservoirs held
    by sources, in a short transient (the operating point does not converge
    at ff). The current into vtune is divided by the vtune capacitance taken
    from a small ramp of the same run. droop_uv_per_ns has both reservoirs
    at vtune, as a share leaves them, and adds what leaks into them, because
    the next share hands it to vtune; droop_direct_uv_per_ns leaves that
    out. The refreshed rows hold one reservoir at its rail, and
    droop_worst_uv_per_ns is the largest of the three in magnitude. Positive
    rates raise vtune. line=False leaves the delay elements out, to tell
    their share from the pump's.
    """
    corner = spice.corner_params()
    values = _checked_vtunes(vtunes, corner["vdd"])
    folder = pathlib.Path(folder)
    jobs = [lambda index=index, v=v: leak_point(folder / f"leak_{index}", corner, v, band, temp, line)
            for index, v in enumerate(values)]
    points = _parallel(jobs, workers)
    result = {"vtune_v": values.tolist()}
    for name in points[0]:
        result[name] = [point[name] for point in points]
    result["droop_worst_uv_per_ns"] = [
        worst_signed([point["droop_uv_per_ns"], point["droop_refreshed_up_uv_per_ns"],
                      point["droop_refreshed_dn_uv_per_ns"]]) for point in points]
    result["reservoir_droop_pct"] = float(max(max(result["cup_loss_pct"]), max(result["cdn_loss_pct"])))
    result["temp_c"] = corner["temp"] if temp is None else float(temp)
    result["corner"] = corner["corner"]
    result["vdd"] = corner["vdd"]
    return result


# Step table
def pchip(x, y, at):
    """Monotone cubic (Fritsch-Carlson) through (x, y), evaluated at the points at."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("need two or more matching points to interpolate")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(at))):
        raise MeasureError("interpolation input holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("interpolation points must rise")
    if np.any(at < x[0] - 1e-12) or np.any(at > x[-1] + 1e-12):
        raise MeasureError("interpolation point outside the table")
    width = np.diff(x)
    secant = np.diff(y) / width
    slope = np.zeros_like(y)
    if x.size == 2:
        slope[:] = secant[0]
    else:
        for index in range(1, x.size - 1):
            left, right = secant[index - 1], secant[index]
            if left * right > 0:
                w1 = 2 * width[index] + width[index - 1]
                w2 = width[index] + 2 * width[index - 1]
                slope[index] = (w1 + w2) / (w1 / left + w2 / right)
        for end, inner, step in ((0, 1, 0), (-1, -2, -1)):
            h0, h1 = (width[0], width[1]) if end == 0 else (width[-1], width[-2])
            s0, s1 = (secant[0], secant[1]) if end == 0 else (secant[-1], secant[-2])
            value = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
            if value * s0 <= 0:
                value = 0.0
            elif s0 * s1 <= 0 and abs(value) > 3 * abs(s0):
                value = 3 * s0
            slope[end] = value
    segment = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    h = width[segment]
    share = (at - x[segment]) / h
    h00 = (1 + 2 * share) * (1 - share) ** 2
    h10 = share * (1 - share) ** 2
    h01 = share ** 2 * (3 - 2 * share)
    h11 = share ** 2 * (share - 1)
    return (h00 * y[segment] + h10 * h * slope[segment] + h01 * y[segment + 1]
            + h11 * h * slope[segment + 1])


def _table_column(table, name, width):
    try:
        values = np.asarray(table[name], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"table lacks a usable {name}") from None
    if values.shape != (width,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} does not match the vtune points")
    return values


WINDOW_POINTS = 41


def step_table(steps, line_table, window=(0.3, 0.7)):
    """ps of line delay moved by one up and one down event, for every band over a vtune window.

    steps is a step_sweep result and line_table a line table of the same
    corner, window the shares of vdd where the loop settles. Each step is
    d16 before the event less d16 after it, so both are positive when an up
    event shortens the line and a down event lengthens it. vtune steps
    between sweep points are interpolated linearly and d16 by a monotone
    cubic, on WINDOW_POINTS points across the window.
    """
    try:
        vdd = float(line_table["vdd"])
        line_vtune = np.asarray(line_table["vtune_v"], dtype=float)
        bands = dict(line_table["bands"])
        low, high = (float(value) for value in window)
    except (KeyError, TypeError, ValueError):
        raise MeasureError("garbled line table or window") from None
    if not 0 < low < high < 1:
        raise MeasureError(f"window {window!r} must rise within 0 to 1 of vdd")
    if not bands:
        raise MeasureError("line table has no bands")
    try:
        sweep_vtune = np.asarray(steps["vtune_v"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise MeasureError("step sweep lacks vtune_v") from None
    if sweep_vtune.ndim != 1 or sweep_vtune.size < 2 or np.any(np.diff(sweep_vtune) <= 0):
        raise MeasureError("step sweep needs two or more rising vtune points")
    up_mv = _table_column(steps, "up_mv", sweep_vtune.size)
    dn_mv = _table_column(steps, "dn_mv", sweep_vtune.size)
    if "vdd" in steps and abs(float(steps["vdd"]) - vdd) > 1e-6:
        raise MeasureError(f"step sweep at {steps['vdd']} V and line table at {vdd} V")
    vtune = np.linspace(low * vdd, high * vdd, WINDOW_POINTS)
    if vtune[0] < sweep_vtune[0] - 1e-9 or vtune[-1] > sweep_vtune[-1] + 1e-9:
        raise MeasureError("the step sweep does not cover the window")
    up_v = np.interp(vtune, sweep_vtune, up_mv) * 1e-3
    dn_v = np.interp(vtune, sweep_vtune, dn_mv) * 1e-3
    if vtune[0] - dn_v[0] < line_vtune[0] or vtune[-1] + up_v[-1] > line_vtune[-1]:
        raise MeasureError("the line table does not cover the window and its steps")

    result = {"window": [low, high], "vtune_v": vtune.tolist(), "bands": {}}
    extremes = []
    for band in sorted(bands):
        d16 = _table_column(bands[band], "d16_ps", line_vtune.size)
        here = pchip(line_vtune, d16, vtune)
        up_ps = here - pchip(line_vtune, d16, vtune + up_v)
        dn_ps = pchip(line_vtune, d16, vtune - dn_v) - here
        both = np.concatenate([up_ps, dn_ps])
        result["bands"][band] = {
            "up_ps": up_ps.tolist(),
            "dn_ps": dn_ps.tolist(),
            "largest_ps": float(both.max()),
            "smallest_ps": float(both.min()),
        }
        for kind, values in (("up", up_ps), ("dn", dn_ps)):
            extremes += [(float(values.max()), band, kind, float(vtune[np.argmax(values)]), "largest"),
                         (float(values.min()), band, kind, float(vtune[np.argmin(values)]), "smallest")]
    largest = max((entry for entry in extremes if entry[4] == "largest"), key=lambda entry: entry[0])
    smallest = min((entry for entry in extremes if entry[4] == "smallest"), key=lambda entry: entry[0])
    for name, entry in (("largest", largest), ("smallest", smallest)):
        result[f"{name}_ps"] = entry[0]
        result[f"{name}_at"] = {"band": entry[1], "event": entry[2], "vtune_v": entry[3]}
    return result


def line_gain_ps_per_mv(line_table, band, vtune):
    """Magnitude of the d16 gain of one band at vtune, from the monotone cubic, in ps/mV."""
    try:
        line_vtune = np.asarray(line_table["vtune_v"], dtype=float)
        d16 = _table_column(line_table["bands"][band], "d16_ps", line_vtune.size)
    except (KeyError, TypeError):
        raise MeasureError(f"line table has no band {band!r}") from None
    delta = 1e-4
    low = max(vtune - delta, line_vtune[0])
    high = min(vtune + delta, line_vtune[-1])
    if high <= low:
        raise MeasureError("vtune outside the line table")
    values = pchip(line_vtune, d16, [low, high])
    return float(abs(values[1] - values[0]) / (high - low) * 1e-3)


def lock_vtune(line_table, band, delay_ps):
    """vtune at which band's d16 equals delay_ps, or None outside the table."""
    try:
        line_vtune = np.asarray(line_table["vtune_v"], dtype=float)
        d16 = _table_column(line_table["bands"][band], "d16_ps", line_vtune.size)
    except (KeyError, TypeError):
        raise MeasureError(f"line table has no band {band!r}") from None
    fine = np.linspace(line_vtune[0], line_vtune[-1], 2001)
    curve = pchip(line_vtune, d16, fine)
    if not min(curve[0], curve[-1]) <= delay_ps <= max(curve[0], curve[-1]):
        return None
    order = np.argsort(curve)
    return float(np.interp(delay_ps, curve[order], fine[order]))


def lock_point(line_table, delay_ps, window):
    """Band whose lock vtune lies nearest the centre of the window (shares of vdd), and that vtune."""
    try:
        centre = (float(window[0]) + float(window[1])) / 2 * float(line_table["vdd"])
        bands = sorted(line_table["bands"])
    except (KeyError, TypeError, ValueError, IndexError):
        raise MeasureError("garbled line table or window") from None
    found = []
    for band in bands:
        vtune = lock_vtune(line_table, band, delay_ps)
        if vtune is not None:
            found.append((abs(vtune - centre), band, vtune))
    if not found:
        raise MeasureError(f"no band reaches {delay_ps} ps")
    _, band, vtune = min(found)
    return band, vtune


def drift_ps_per_ns(droop_uv_per_ns, gain_ps_per_mv):
    """Drift of the line delay from a vtune drift, in ps/ns; a rising vtune shortens the line."""
    return -float(droop_uv_per_ns) * 1e-3 * float(gain_ps_per_mv)


def refresh_capacity_ps_per_ns(smallest_step_ps, interval_ns):
    """Delay that one refresh step an interval can take back, in ps/ns."""
    if interval_ns <= 0 or smallest_step_ps < 0:
        raise MeasureError("need a positive refresh interval and a non-negative step")
    return float(smallest_step_ps) / float(interval_ns)
