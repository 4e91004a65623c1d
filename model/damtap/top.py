"""Decks of the whole loop: the settling run and the transistor cycles run."""

import math
import pathlib

import numpy as np

from damtap import spice

TRANSISTOR_BLOCKS = ("refbuf", "delay_line", "line", "bbpd", "pulse_gen", "pump", "div4", "deser4", "monitor", "damtap")
SETTLING_BLOCKS = (
    "refbuf", "bbpd", "pulse_gen", "pump", "monitor", "div4_standin", "deser4_standin", "dll_ctrl_cosim",
)
# the step runs hold fast mode, where lol_hit cannot act, so the monitor is only a load there
STEP_BLOCKS = tuple("monitor_load" if block == "monitor" else block for block in SETTLING_BLOCKS)


def settling_top(monitor_load=False):
    """damtap as the settling run uses it: the spare gates on unused control taps left out.

    The stand-in drives its control outputs from ideal sources, so those
    gates load nothing that the run can see, and they cost 44 transistor
    evaluations every iteration. With monitor_load the monitor instance
    becomes monitor_load, which keeps the monitor's input gates and holds
    lol_hit low, for runs in which dll_ctrl never reaches lock.
    """
    path = spice.ROOT / "spice" / "damtap.sp"
    if not path.is_file():
        raise spice.SpiceError(f"missing block {path}")
    kept, dropped, monitors = [], 0, 0
    for text in path.read_text().splitlines():
        words = text.split()
        name = words[0].lower() if words else ""
        if name.startswith(("xspare_", "cws_")):
            dropped += 1
            continue
        if name == "xmonitor":
            monitors += 1
            if words[-1] != "monitor":
                raise spice.SpiceError(f"xmonitor in damtap.sp is a {words[-1]}, not a monitor")
            if monitor_load:
                text = " ".join(words[:-1] + ["monitor_load"])
        kept.append(text)
    if dropped == 0:
        raise spice.SpiceError("damtap.sp has no spare gates to leave out; check the settling top")
    if monitors != 1:
        raise spice.SpiceError(f"damtap.sp holds {monitors} monitor instances, the settling top needs one")
    return "\n".join(kept) + "\n"


def phase_ports():
    return " ".join(f"ph{j}" for j in range(32))


def write_setup(folder, blocks, extra=""):
    """setup.spice: signoff header, leaf cells, wire load and the hand blocks."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = "* written by the bench: corner header, cells and blocks\n" + spice.includes(blocks) + "\n" + extra
    (folder / "setup.spice").write_text(text)
    return folder / "setup.spice"


def deck_from_template(name, values):
    """A bench deck from benches/NAME.cir with {{key}} fields filled."""
    path = spice.ROOT / "benches" / f"{name}.cir"
    if not path.is_file():
        raise spice.SpiceError(f"missing deck {path}")
    text = path.read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    if "{{" in text:
        start = text.index("{{")
        raise spice.SpiceError(f"unfilled field {text[start:text.index('}}', start) + 2]} in {path}")
    return text


def lock_vtune(vtune, d16_ps, half_period_ps):
    """vtune where the line delay d16 equals half the reference period, or None outside the sweep."""
    import numpy as np

    vtune = np.asarray(vtune, dtype=float)
    error = np.asarray(d16_ps, dtype=float) - half_period_ps
    if vtune.shape != error.shape or vtune.size < 2:
        raise spice.SpiceError("lock vtune needs matching sweeps of two points or more")
    order = np.argsort(vtune)
    vtune, error = vtune[order], error[order]
    sign = np.sign(error)
    change = np.nonzero(sign[:-1] != sign[1:])[0]
    if change.size == 0:
        return None
    i = change[0]
    return float(vtune[i] - error[i] * (vtune[i + 1] - vtune[i]) / (error[i + 1] - error[i]))


def choose_band(curves, half_period_ps, vdd):
    """The band whose lock vtune lies nearest mid-supply, with that vtune.

    curves maps a band to (vtune, d16_ps) sweeps.
    """
    best = None
    for band, (vtune, d16) in sorted(curves.items()):
        point = lock_vtune(vtune, d16, half_period_ps)
        if point is None:
            continue
        distance = abs(point - vdd / 2)
        if best is None or distance < best[2]:
            best = (band, point, distance)
    if best is None:
        raise spice.SpiceError("no band reaches half the reference period inside its vtune sweep")
    return best[0], best[1]


RAW_N16 = "xdut.xline.n16"
RAW_P16 = "xdut.xline.p16"


def line_curves(table):
    """Per-band sweeps of the line table as arrays: vtune, tau_ps, d16_ps, buffer_ps."""
    import numpy as np

    try:
        vtune = np.asarray(table["vtune_v"], dtype=float)
        bands = table["bands"]
        curves = {}
        for band, figures in bands.items():
            curves[int(band)] = {
                "vtune": vtune,
                "tau_ps": np.asarray(figures["tau_ps"], dtype=float),
                "d16_ps": np.asarray(figures["d16_ps"], dtype=float),
                "buffer_ps": np.asarray(figures["control_buffer_ps"], dtype=float),
            }
    except (KeyError, TypeError, ValueError) as bad:
        raise spice.SpiceError(f"garbled line table: {bad}") from None
    for band, curve in curves.items():
        if any(curve[key].shape != vtune.shape for key in ("tau_ps", "d16_ps", "buffer_ps")):
            raise spice.SpiceError(f"line table band {band} does not match its vtune sweep")
    if not curves:
        raise spice.SpiceError("line table holds no band")
    return curves


def centre_window(path=None, ratio=None):
    """dll_ctrl's reset centre window (centre low, centre high) as vtune shares of vdd, read from the RTL.

    The logic compares the share of up decisions with the window, and fast
    mode balances that share at a vtune set by the reservoirs, so the RTL's
    values are turned into vtune through the pump's a_dn/a_up (ratio), taken
    from its reservoir values.
    """
    import re

    from damtap import pump, window

    if ratio is None:
        values = pump.pump_parameters()
        ratio = window.reservoir_ratio(values["cup_value"], values["cdn_value"])
    path = spice.ROOT / "rtl" / "dll_ctrl.sv" if path is None else pathlib.Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"missing logic source {path}")
    text = path.read_text()
    shares = []
    for name in ("DEFAULT_CENTRE_LOW", "DEFAULT_CENTRE_HIGH"):
        match = re.search(rf"\b{name}\s*=\s*8'd(\d+)\s*;", text)
        if not match:
            raise spice.SpiceError(f"{path} has no {name}")
        shares.append(int(match.group(1)) / 256)
    if not 0 < shares[0] < shares[1] < 1:
        raise spice.SpiceError(f"centre window {shares} does not lie inside the supply")
    return tuple(float(window.vtune_share(share, ratio)) for share in shares)


def find_band(measure_band, half_period_ps, vdd, start=3, bands=range(8), window=None):
    """The band and lock vtune that the logic settles on: the walk, then re-centring into the window.

    The walk goes from start to the first band that reaches T/2. From there
    the band steps towards the middle of the centre window (shares of vdd)
    for as long as the next band's lock vtune lies nearer that middle.
    A higher band needs a higher vtune for the same delay, so the bands
    inside the window are neighbours and the nearest one is found this way.
    measure_band(band) returns that band's curve (vtune and d16_ps arrays),
    and only the bands on the way and one beyond are measured. When no band
    locks inside the window the one nearest its middle is returned
    (in_window tells). The window defaults to dll_ctrl's own.
    Returns band, lock vtune and the curves.
    """
    low, high = centre_window() if window is None else window
    if not 0 < low < high < 1:
        raise spice.SpiceError(f"centre window {low} to {high} does not lie inside the supply")
    middle = (low + high) / 2 * vdd
    curves = {}

    def lock_point(band):
        if band not in curves:
            curves[band] = measure_band(band)
        return lock_vtune(curves[band]["vtune"], curves[band]["d16_ps"], half_period_ps)

    # walk
    band = start
    direction = None
    while True:
        if band not in bands:
            raise spice.SpiceError(f"no band reaches half the reference period (the walk left the bands at {band})")
        point = lock_point(band)
        if point is not None:
            break
        # slow over the whole window: a lower code has less load
        step = -1 if min(curves[band]["d16_ps"]) > half_period_ps else 1
        if direction is not None and step != direction:
            raise spice.SpiceError(f"bands {band - step} and {band} leave a gap at half the reference period")
        direction = step
        band += step

    # re-centring
    while True:
        neighbour = band - 1 if point > middle else band + 1
        if neighbour not in bands:
            break
        other = lock_point(neighbour)
        if other is None or abs(other - middle) >= abs(point - middle):
            break
        band, point = neighbour, other
    return band, point, curves


def in_window(vtune, vdd, window=None):
    low, high = centre_window() if window is None else window
    return bool(low * vdd <= vtune <= high * vdd)


def line_band_measurer(folder, period=None):
    """measure_band for find_band: one transistor line run per band at the reference period, kept in folder.

    Each curve also keeps the band's whole line table entry under figures.
    """
    from damtap import line

    period = line.PERIOD if period is None else period

    def measure(band):
        table = line.measure_table(pathlib.Path(folder) / f"band{band}", bands=[band], period=period)
        return kept_curves(table)[band]

    return measure


def kept_curves(table):
    """line_curves of a line table, each with the band's own entry of the table under figures."""
    curves = line_curves(table)
    for band, curve in curves.items():
        curve["figures"] = table["bands"][band] if band in table["bands"] else table["bands"][str(band)]
    return curves


def line_table_from_curves(curves, vdd, temperature, corner, bands=range(8)):
    """A line table (damtap.line.measure_table's form) put together from curves of kept_curves.

    Every band must be there, measured on one vtune grid at this corner, so
    the table holds exactly what one run over all bands would have measured.
    """
    bands = [int(band) for band in bands]
    missing = [band for band in bands if band not in curves or "figures" not in curves[band]]
    if missing:
        raise spice.SpiceError(f"no line table entry for bands {missing}")
    grid = np.asarray(curves[bands[0]]["vtune"], dtype=float)
    for band in bands:
        vtune = np.asarray(curves[band]["vtune"], dtype=float)
        if vtune.shape != grid.shape or not np.allclose(vtune, grid, rtol=0, atol=1e-9):
            raise spice.SpiceError(f"band {band} was measured on another vtune grid")
    if not 0 < vdd:
        raise spice.SpiceError(f"vdd {vdd} V is not a supply")
    return {
        "corner": corner,
        "vdd": vdd,
        "temp": temperature,
        "vtune_v": grid.tolist(),
        "window": [float(grid[0] / vdd), float(grid[-1] / vdd)],
        "bands": {band: curves[band]["figures"] for band in bands},
    }


def read_taps(text):
    """Control taps of the line (cp1 to cp16, cn1 to cn16, cd17n) that some other instance of a netlist reads."""
    import re

    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    tap = re.compile(r"^(cp([1-9]|1[0-6])|cn([1-9]|1[0-6])|cd17n)$")
    taps = set()
    for line in joined:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[0].lower() == "xline":
            continue
        taps.update(word for word in words[1:] if tap.match(word))
    if not taps:
        raise spice.SpiceError("no instance reads a control tap of the line")
    return taps


def start_vtune(vtune, d16_ps, lock_point, start_error_ps, half_period_ps):
    """A vtune whose phase error d16 - T/2 is start_error_ps: slow (positive) where the sweep reaches it, else fast."""
    import numpy as np

    vtune = np.asarray(vtune, dtype=float)
    error = np.asarray(d16_ps, dtype=float) - half_period_ps
    order = np.argsort(vtune)
    vtune, error = vtune[order], error[order]
    for sign in (1, -1):
        target = sign * start_error_ps
        # error falls as vtune rises
        side = vtune < lock_point if sign > 0 else vtune > lock_point
        if np.any(side) and np.max(np.abs(error[side])) >= start_error_ps:
            candidates = np.linspace(vtune[0], vtune[-1], 2001)
            values = np.interp(candidates, vtune, error)
            pick = np.argmin(np.abs(values - target) + 1e3 * ((candidates < lock_point) != (sign > 0)))
            return float(candidates[pick]), float(values[pick])
    raise spice.SpiceError(f"the band's sweep holds no point {start_error_ps} ps away from lock")


# Pump steps

def share_steps(t, vtune, share, vdd, lead=20e-12, lag=100e-12, start=0.0, stop=None, half_period=None):
    """vtune change over every share pulse between start and stop, in V.

    vtune is read lead before the share switch turns on and lag after it
    turns off. The switches kick vtune by about 0.8 mV as they open, which
    settles within some 60 ps, so the lag must outlast that kick and still
    end before the next share, a half period later. With half_period, vtune
    is read again one half period after the first reading instead, at the
    same point of the line's cycle, so the charge that a transistor line's
    own edges put on vtune within the half period drops out.
    Returns the share start times, the steps and vtune before each share.
    """
    from damtap import pump
    from damtap.loop import sample
    from damtap.measure import MeasureError

    t = np.asarray(t, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if t.shape != vtune.shape or t.shape != np.asarray(share).shape:
        raise MeasureError("time, vtune and share pulse differ in shape")
    stop = t[-1] if stop is None else stop
    if half_period is not None and not half_period > lead:
        raise MeasureError(f"a half period of {half_period!r} s leaves no room for the cycles before pump_en")

    def read_at(on, off):
        return off + lag if half_period is None else on - lead + half_period

    pulses = [(on, off) for on, off in pump.pulses(t, share, vdd / 2, "high")
              if on - lead >= max(start, t[0]) and read_at(on, off) <= min(stop, t[-1])]
    if not pulses:
        return np.zeros(0), np.zeros(0), np.zeros(0)
    on = np.array([pulse[0] for pulse in pulses])
    off = np.array([pulse[1] for pulse in pulses])
    before = sample(t, vtune, on - lead)
    after = sample(t, vtune, read_at(on, off))
    return on, after - before, before


def step_figures(t, waves, vdd, start, stop, half_period=None):
    """Pump steps of the up and down shares between start and stop.

    Gives the mean |dvtune| of each kind in mV, their counts, the mean vtune
    before them and vtune before the first share, and each kind's step as a
    share of the reservoir's swing (vdd - vtune for up, vtune for down), which
    lets two runs at slightly different vtune be compared.
    """
    from damtap.measure import MeasureError

    for key in ("vtune", "upx", "dn"):
        if key not in waves:
            raise MeasureError(f"missing waveform {key}")
    up_on, up, up_before = share_steps(t, waves["vtune"], waves["upx"], vdd, start=start, stop=stop,
                                       half_period=half_period)
    down_on, down, down_before = share_steps(t, waves["vtune"], waves["dn"], vdd, start=start, stop=stop,
                                             half_period=half_period)
    if up.size == 0 or down.size == 0:
        raise MeasureError(f"{up.size} up and {down.size} down shares, both kinds are needed")
    if np.any(up <= 0) or np.any(down >= 0):
        raise MeasureError("a share moved vtune against its sign")
    first = up_before[0] if up_on[0] < down_on[0] else down_before[0]
    return {
        "step_up_mv": float(np.mean(up) * 1e3),
        "step_dn_mv": float(np.mean(-down) * 1e3),
        "up_events": int(up.size),
        "dn_events": int(down.size),
        "vtune_mv": float(np.mean(np.concatenate([up_before, down_before])) * 1e3),
        "first_vtune": float(first),
        "up_share": float(np.mean(up / (vdd - up_before))),
        "dn_share": float(np.mean(-down / down_before)),
    }


STEP_CHECK_SKIPPED = 2
PULSE_TAPS = ("cp5", "cp9", "cp10", "cp14", "cn5", "cn9", "cn10", "cn14")
PULSE_MODES = ("early_a", "early_b", "frz", "pump_en", "refresh_up", "refresh_dn", "slot")
PUMP_SWITCHES = ("up_b", "upx", "upx_b", "dnx", "dn", "dn_b")


def step_check_deck(standin_text, band, vtune0, up_periods=3, down_periods=3, max_step="3p", period=None):
    """Line, pulse_gen and pump at one band and vtune: up shares, then down shares.

    With standin_text None the line is the transistor line, else the text
    must define a subcircuit named line. Everything else is the same
    transistor pulse_gen and pump, fed by the line's own control taps.
    """
    from damtap import line

    period = line.PERIOD if period is None else period
    switch = line.FIRST_EDGE + (1 + up_periods) * period + 20e-12
    stop = line.FIRST_EDGE + (1 + up_periods + down_periods) * period + period / 2
    blocks = ["delay_line", "line", "pulse_gen", "pump"] if standin_text is None else ["pulse_gen", "pump"]
    ph = " ".join(f"ph{j}" for j in range(32))
    cp = " ".join(f"cp{k}" for k in range(1, 17))
    cn = " ".join(f"cn{k}" for k in range(1, 17))
    lines = ["* Damtap pump step against the line's vtune load", spice.includes(blocks)]
    if standin_text is not None:
        lines.append(standin_text)
    lines += ["", f"vdd vdd 0 {line._pwl([(0.0, '0'), (line.POWER_UP, '{vdd}')])}"]
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}")
    lines.append(f"vsrc src 0 {line._pwl(line.clock_points(stop, True, period))}")
    lines.append(f"vsrcx srcx 0 {line._pwl(line.clock_points(stop, False, period))}")
    for net, source in (("ref", "src"), ("refx", "srcx")):
        lines.append(f"xd_{net} {source} d_{net} vdd 0 inv")
        for copy in range(line.DRIVER_COPIES):
            lines.append(f"xd_{net}_{copy} d_{net} {net} vdd 0 inv")
    lines.append(f"xl ref refx vtune b0 b1 b2 {ph} {cp} {cn} cd17n vdd 0 line")

    # mode bits through a source resistance
    levels = {"early_a": None, "early_b": None, "frz": "0", "pump_en": "{vdd}", "refresh_up": "0",
              "refresh_dn": "0", "slot": "0", "preset": "0"}
    for name, level in levels.items():
        if level is None:
            wave = line._pwl([(0.0, "0"), (switch, "0"), (switch + line.EDGE, "{vdd}")])
        else:
            wave = line._pwl([(0.0, "0"), (line.POWER_UP, level)]) if level != "0" else "0"
        lines.append(f"v{name} {name}_source 0 {wave}")
        lines.append(f"r{name} {name}_source {name} {{1k*res_scale}}")
    lines.append("xpulse " + " ".join(PULSE_TAPS + PULSE_MODES + PUMP_SWITCHES) + " vdd 0 pulse_gen")
    lines.append("xpump " + " ".join(PUMP_SWITCHES) + " preset vtune vdd 0 pump")

    # next stages
    for j in range(32):
        lines.append(f"xs{j} ph{j} vdd 0 sampler_load")
    controls = [f"cp{k}" for k in range(1, 17)] + [f"cn{k}" for k in range(1, 17)] + ["cd17n"]
    for net in controls:
        if net not in PULSE_TAPS:
            lines.append(f"xc_{net} {net} y_{net} vdd 0 inv")
    nets = ["ref", "refx", "d_ref", "d_refx", "vtune", "b0", "b1", "b2"] + [f"ph{j}" for j in range(32)]
    nets += controls + [f"y_{net}" for net in controls if net not in PULSE_TAPS]
    nets += list(levels) + list(PUMP_SWITCHES)
    for net in nets:
        lines.append(f"cw_{net} {net} 0 {{wire_cap}}")
    lines += [
        f".ic v(vtune)={vtune0:.6f}",
        ".options method=trap",
        f".tran 0.5p {stop * 1e12:.1f}p 0 {max_step} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata steps.txt v(vtune) v(upx) v(dn)",
        "echo steps_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", line.FIRST_EDGE + period, stop


def step_check(folder, standin_text, band, vtune0, vdd, max_step="3p", period=None):
    """Step figures (step_figures) of one step check run, each step read over a whole half period.

    The transistor line's edges put charge on vtune within every half period
    and the stand-in's do not, so a step read a fixed time after the share
    holds a part of that charge that depends on the period (design note on
    the step check at 1.8 GHz).
    """
    from damtap import line

    period = line.PERIOD if period is None else period
    deck, start, stop = step_check_deck(standin_text, band, vtune0, max_step=max_step, period=period)
    folder = pathlib.Path(folder)
    spice.run(deck, folder, "steps", ["steps_done"])
    waves = spice.read_wrdata(folder / "steps.txt")
    named = {"vtune": waves["v(vtune)"], "upx": waves["v(upx)"], "dn": waves["v(dn)"]}
    return step_figures(waves["time"], named, vdd, start, stop, half_period=period / 2)


def band_codes(t, bits, vdd, start, stop):
    """Band codes that the three band bits hold between start and stop, in order of first appearance."""
    from damtap.measure import MeasureError

    t = np.asarray(t, dtype=float)
    if len(bits) != 3 or any(np.asarray(bit).shape != t.shape for bit in bits):
        raise MeasureError("need three band bits sampled with time")
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError("no samples between start and stop")
    code = sum((np.asarray(bit)[inside] > vdd / 2).astype(int) << index for index, bit in enumerate(bits))
    values, first = np.unique(code, return_index=True)
    return [int(value) for value in values[np.argsort(first)]]


def first_in_band(t, bits, vdd, band, start):
    """First time at or after start when the band bits read band."""
    from damtap.measure import MeasureError

    t = np.asarray(t, dtype=float)
    if len(bits) != 3 or any(np.asarray(bit).shape != t.shape for bit in bits):
        raise MeasureError("need three band bits sampled with time")
    code = sum((np.asarray(bit) > vdd / 2).astype(int) << index for index, bit in enumerate(bits))
    found = np.nonzero((t >= start) & (code == band))[0]
    if found.size == 0:
        raise MeasureError(f"the band bits never read {band} after {start:g} s")
    return float(t[found[0]])


def pump_cint():
    """Integration capacitor of the pump as its netlist sets it, before cap_scale, in F."""
    import re

    text = (spice.ROOT / "spice" / "pump.sp").read_text()
    match = re.search(r"\.param\s+cint_value\s*=\s*([0-9.eE+-]+)([pfn]?)", text)
    if not match:
        raise spice.SpiceError("pump.sp has no .param cint_value")
    return float(match.group(1)) * {"p": 1e-12, "f": 1e-15, "n": 1e-9, "": 1.0}[match.group(2)]


def start_point(t, pump_en, bits, vdd, band, release, edge_times, errors):
    """Time and error of the first ref edge from which the loop runs: pump_en high and the band bits at band.

    Before pump_en rises the loop is in reset or preset, and dll_ctrl may
    still hold its reset band, so an error read there is not the one the
    loop starts from.
    """
    from damtap.loop import first_high
    from damtap.measure import MeasureError

    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edge_times.shape != errors.shape or edge_times.ndim != 1:
        raise MeasureError("edge times and errors differ in shape")
    pump_on = first_high(t, pump_en, vdd / 2, release)
    if pump_on is None:
        raise MeasureError("pump_en never rises after the release")
    in_band = first_in_band(t, bits, vdd, band, release)
    later = np.nonzero(edge_times >= max(pump_on, in_band))[0]
    if later.size == 0:
        raise MeasureError("no ref edge after pump_en rises in the band")
    return float(edge_times[later[0]]), float(errors[later[0]])


# Acquisition length

# Fast mode acts on both detectors, so while the decisions are one-sided each reference cycle
# makes two pump events.
EVENTS_PER_CYCLE = 2
# pump_en rises about 24 reference cycles into the settling run (12 ns at 2.0 GHz), after the
# release, the reset synchronizer and the co-simulation wrapper's start-up
ACQUISITION_LEAD_CYCLES = 24
# The runs at 2.0 GHz locked 1.34 (tt) and 1.38 (ff) times the estimated slew after pump_en, with
# the approach to lock, the dither and fast and fine mode's windows on top of the slew. The run
# at 1.8 GHz at ff that ran out of cycles reached frz 1.16 times its estimate after pump_en.
SLEW_MARGIN = 1.4
ACQUISITION_SPARE_CYCLES = 8


def event_shares(cint, cap_scale, line_ff, cup=None, cdn=None, parasitic=None):
    """Shares a_up and a_dn of the gap to its rail that one up and one down event move vtune by.

    cint is the scaled integration capacitor in F and line_ff the line's vtune
    load in fF; the largest of several values is taken, which gives the
    smallest shares and so the longest slew. The reservoirs scale with the
    passives, their switch and wire load does not.
    """
    from damtap import pump, window
    from damtap.measure import MeasureError

    if cup is None or cdn is None:
        values = pump.pump_parameters()
        cup = values["cup_value"] if cup is None else cup
        cdn = values["cdn_value"] if cdn is None else cdn
    parasitic = window.RESERVOIR_PARASITIC if parasitic is None else parasitic
    line = np.atleast_1d(np.asarray(line_ff, dtype=float))
    if line.size == 0 or not np.all(np.isfinite(line)) or np.any(line < 0):
        raise MeasureError(f"garbled line load {line_ff!r}")
    if not (cint > 0 and cap_scale > 0 and cup > 0 and cdn > 0 and parasitic >= 0):
        raise MeasureError("capacitors and their scale must be positive")
    total = cint + np.max(line) * 1e-15
    return (cup * cap_scale + parasitic) / total, (cdn * cap_scale + parasitic) / total


def slew_events(vtune, d16_ps, start, half_period_ps, vdd, share_up, share_down, limit=20000):
    """Fast-mode events that take vtune from start to where the band's d16 reaches T/2.

    A slow line (d16 above T/2) takes up events, each moving vtune by
    share_up of its gap to vdd, and a fast one down events, each moving it
    by share_down of its gap to ground. d16 is read from a cubic fit of the
    sweep, as the stand-in and the model read it, and linearly between the
    points of a sweep too short for a cubic.
    """
    from damtap.measure import MeasureError

    vtune = np.asarray(vtune, dtype=float)
    d16 = np.asarray(d16_ps, dtype=float)
    if vtune.ndim != 1 or vtune.size < 2 or d16.shape != vtune.shape \
            or not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(d16))):
        raise MeasureError("the band's sweep must hold two or more finite points")
    if not (0 < share_up < 0.5 and 0 < share_down < 0.5 and vdd > 0 and half_period_ps > 0):
        raise MeasureError("event shares must lie between 0 and 0.5, vdd and T/2 must be positive")
    order = np.argsort(vtune)
    vtune, d16 = vtune[order], d16[order]
    low, high = vtune[0], vtune[-1]
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("the band's sweep repeats a vtune")
    if not low <= start <= high:
        raise MeasureError(f"the start at {start * 1e3:.1f} mV lies outside the sweep")
    fit = np.polyfit(vtune, d16, 3) if vtune.size > 3 else None

    def error(value):
        delay = np.polyval(fit, value) if fit is not None else np.interp(value, vtune, d16)
        return float(delay) - half_period_ps

    slow = error(start) > 0
    if (error(high if slow else low) > 0) == slow:
        raise MeasureError(f"d16 does not reach T/2 between the start at {start * 1e3:.1f} mV and the end of the sweep")
    value, events = float(start), 0
    while (error(value) > 0) == slow:
        value = value + share_up * (vdd - value) if slow else value - share_down * value
        events += 1
        if not low <= value <= high:
            raise MeasureError(f"vtune leaves the sweep at {value * 1e3:.1f} mV before d16 reaches T/2")
        if events > limit:
            raise MeasureError(f"no lock within {limit} events")
    return events


def acquisition_cycles(events, ripple_cycles, lead=ACQUISITION_LEAD_CYCLES, margin=SLEW_MARGIN,
                       spare=ACQUISITION_SPARE_CYCLES):
    """Reference cycles of the settling run: the cycles up to pump_en, the slew to lock with its margin, the ripple and a spare."""
    from damtap.measure import MeasureError

    if not (isinstance(events, (int, np.integer)) and events >= 0):
        raise MeasureError(f"the slew needs a whole number of events, not {events!r}")
    if not (ripple_cycles > 0 and lead >= 0 and margin >= 1 and spare >= 0):
        raise MeasureError("ripple cycles must be positive, the margin 1 or more")
    return int(lead + math.ceil(margin * events / EVENTS_PER_CYCLE) + ripple_cycles + spare)
