"""Block tables of the loop model, measured at the signoff corner and at -40, 27 and 125 C."""

import concurrent.futures
import contextlib
import dataclasses
import json
import multiprocessing
import os
import pathlib
import re

import numpy as np

from damtap import skew, spice
from damtap.measure import MeasureError

TEMPERATURES = (-40.0, 27.0, 125.0)
STEP_VTUNE_SHARES = (0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9)
# Steps move by a few percent from -40 to 125 C, by nearly one ratio at every
# vtune, so the other temperatures take one point and scale the corner's table by it.
OTHER_STEP_VTUNE_SHARES = (0.5,)
LEAKAGE_VTUNE_SHARES = (0.1, 0.35, 0.6, 0.9)
LINE_LAYERS = ("d16_ps", "detector_ps", "n15_ps", "d17n_ps")
# The model reads the line on a fine grid from a cubic fit of each band, as the stand-in does.
LINE_FIT_DEGREE = 3
LINE_FINE_POINTS = 57
# bands measured at the other temperatures: the operating band and one two codes away
SECOND_BAND_DISTANCE = 2
PRESET_DIVIDER_OHMS = 15e3
# Header and footer of the preset divider, each. 2.8 kOhm puts the level of
# 30k over 30k and of a 54k over 21k trial where the pump's preset run read
# them at tt (0.5005 and 0.2949 of vdd, schematic).
PRESET_SWITCH_OHMS = 2.8e3
# The flip after a 1 lies 0.17 to 0.23 ps from the flip after a 0 on the digital
# bench. The model ignores that hysteresis and pays for one bisection.
OFFSET_PRIORS = (0,)
OFFSET_SPAN = 2e-12
OFFSET_RESOLUTION = 0.1e-12
# The flip lay within 0.22 ps of 0 at every corner, so the bisection starts on
# +-0.5 ps and widens to OFFSET_SPAN only when both ends read alike. Both
# brackets halve onto the same points, so a flip inside the narrow one is found
# exactly where the wide one finds it, in two runs fewer.
OFFSET_BRACKET = 0.5e-12
FREQUENCY = 2.0e9
# the first checked word of each side is read in the 9th cycle
DESER4_CYCLES = 9
DESER4_WORDS = 2


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Points:
    """Where measure samples the blocks: vtune shares of each sweep, offset resolution, deser4 length and words."""

    steps: tuple = STEP_VTUNE_SHARES
    other_steps: tuple = OTHER_STEP_VTUNE_SHARES
    leakage: tuple = LEAKAGE_VTUNE_SHARES
    offset_resolution_ps: float = OFFSET_RESOLUTION * 1e12
    deser4_cycles: int = DESER4_CYCLES
    deser4_words: int = DESER4_WORDS

    def __post_init__(self):
        for name in ("steps", "other_steps", "leakage"):
            shares = np.asarray(getattr(self, name), dtype=float)
            if shares.ndim != 1 or shares.size == 0 or np.any(shares <= 0) or np.any(shares >= 1) \
                    or np.any(np.diff(shares) <= 0):
                raise TableError(f"{name} shares must rise strictly between 0 and 1")
        if not set(self.other_steps) <= set(self.steps):
            raise TableError("the other temperatures' step shares must be among the corner's")
        if not 0 < self.offset_resolution_ps <= OFFSET_BRACKET * 1e12:
            raise TableError(f"offset resolution {self.offset_resolution_ps} ps is outside the bisection span")
        if int(self.deser4_words) < 2:
            raise TableError("deser4 needs a checked word of each side")


# The logic bench needs a loop that behaves like the circuit, not the corner's figures to
# 0.1 ps, so it takes three step and three leakage points and a coarser offset.
LOGIC_POINTS = Points(steps=(0.1, 0.5, 0.9), other_steps=(0.5,), leakage=(0.1, 0.6, 0.9), offset_resolution_ps=0.4)


def _array(value, name, ndim):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"garbled {name}") from None
    if array.ndim != ndim:
        raise TableError(f"{name} must have {ndim} dimensions, not {array.ndim}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise TableError(f"{name} is empty or holds non-finite values")
    return array


def _grid(value, name):
    grid = _array(value, name, 1)
    if np.any(np.diff(grid) <= 0):
        raise TableError(f"{name} must rise strictly")
    return grid


@dataclasses.dataclass
class Tables:
    """Everything the model takes from the benches at one corner.

    line[layer, temperature, band, vtune] holds, in ps, d16 (p16 against
    ref at the line input), and the detector-path delays of n16, n15 and
    d17n: the control tap from refx less the mean control buffer delay,
    which the replica buffer in front of the detector clock takes off.
    Steps are vtune moves of one fast-mode event in mV, leakage the signed
    vtune slope in uV/ns (positive rises). The detector offset is the data
    minus clock skew at which dff_pd flips (damtap.digital.bbpd_offset), so
    a decision reads early when the skew is below it. The monitor offsets
    [n15 or d17n, line temperature] are the same for the window flip-flops
    on their own clock path: the detector offset moved by their measured
    sampling skew against the detector (damtap.skew). word_lag counts
    reference periods by which the deser4 words trail the alignment of an
    on-time load.
    """

    vdd: float
    line_vtunes: np.ndarray
    line_temperatures: np.ndarray
    line: np.ndarray
    step_vtunes: np.ndarray
    step_temperatures: np.ndarray
    up_mv: np.ndarray
    dn_mv: np.ndarray
    leakage_vtunes: np.ndarray
    leakage_temperatures: np.ndarray
    droop_uv_per_ns: np.ndarray
    detector_offset_ps: float
    monitor_offsets_ps: np.ndarray
    word_lag: int
    preset_tau_ns: float
    preset_level_v: float
    notes: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        self.vdd = float(self.vdd)
        if not 0 < self.vdd < 5:
            raise TableError(f"vdd {self.vdd} V is not a supply")
        self.line_vtunes = _grid(self.line_vtunes, "line vtune grid")
        self.line_temperatures = _grid(self.line_temperatures, "line temperatures")
        self.line = _array(self.line, "line table", 4)
        shape = (len(LINE_LAYERS), self.line_temperatures.size, self.line.shape[2], self.line_vtunes.size)
        if self.line.shape != shape:
            raise TableError(f"line table has shape {self.line.shape}, the grids need {shape}")
        if np.any(self.line[0] <= 0):
            raise TableError("line table holds a d16 that is not positive")
        self.step_vtunes = _grid(self.step_vtunes, "step vtune grid")
        self.step_temperatures = _grid(self.step_temperatures, "step temperatures")
        for name in ("up_mv", "dn_mv"):
            table = _array(getattr(self, name), f"step table {name}", 2)
            if table.shape != (self.step_temperatures.size, self.step_vtunes.size):
                raise TableError(f"step table {name} does not match its grids")
            if np.any(table <= 0):
                raise TableError(f"step table {name} holds a step that is not positive")
            setattr(self, name, table)
        if self.step_vtunes[0] <= 0 or self.step_vtunes[-1] >= self.vdd:
            raise TableError("step vtunes must lie strictly between the rails")
        self.leakage_vtunes = _grid(self.leakage_vtunes, "leakage vtune grid")
        self.leakage_temperatures = _grid(self.leakage_temperatures, "leakage temperatures")
        self.droop_uv_per_ns = _array(self.droop_uv_per_ns, "leakage table", 2)
        if self.droop_uv_per_ns.shape != (self.leakage_temperatures.size, self.leakage_vtunes.size):
            raise TableError("leakage table does not match its grids")
        self.monitor_offsets_ps = _array(self.monitor_offsets_ps, "monitor offsets", 2)
        if self.monitor_offsets_ps.shape != (len(skew.WINDOW_FLOPS), self.line_temperatures.size):
            raise TableError(f"monitor offsets have shape {self.monitor_offsets_ps.shape}, "
                             f"not one row a window flip-flop and a column a line temperature")
        for name in ("detector_offset_ps", "preset_tau_ns", "preset_level_v"):
            value = getattr(self, name)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise TableError(f"garbled {name}") from None
            if not np.isfinite(value):
                raise TableError(f"{name} is not finite")
            setattr(self, name, value)
        if self.preset_tau_ns <= 0:
            raise TableError("preset time constant must be positive")
        if int(self.word_lag) not in (0, 1):
            raise TableError(f"word lag {self.word_lag} must be 0 or 1 reference period")
        self.word_lag = int(self.word_lag)
        ratios = self.share_ratios()
        if np.any(ratios <= 0) or np.any(ratios >= 0.5):
            raise TableError("a measured step implies a reservoir share outside 0 to 0.5 of cint")

    @property
    def bands(self):
        return self.line.shape[2]

    def share_ratios(self):
        """Effective c/(c + cint) of each reservoir, so a fast-mode event gives the measured step."""
        up = self.up_mv * 1e-3 / (self.vdd - self.step_vtunes)
        down = self.dn_mv * 1e-3 / self.step_vtunes
        return np.stack([up, down])

    def model_arrays(self):
        return {
            "line": np.ascontiguousarray(self.line),
            "line_temperatures": self.line_temperatures,
            "line_vtunes": self.line_vtunes,
            "ratios": np.ascontiguousarray(self.share_ratios()),
            "step_temperatures": self.step_temperatures,
            "step_vtunes": self.step_vtunes,
            "leakage": np.ascontiguousarray(self.droop_uv_per_ns),
            "leakage_temperatures": self.leakage_temperatures,
            "leakage_vtunes": self.leakage_vtunes,
            "monitor": np.ascontiguousarray(self.monitor_offsets_ps),
        }

    def to_dict(self):
        values = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values[field.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return values

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise TableError("tables must be a mapping")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(values) - {"notes"})
        if missing:
            raise TableError(f"tables miss {', '.join(missing)}")
        unknown = sorted(set(values) - names)
        if unknown:
            raise TableError(f"tables hold unknown entries {', '.join(unknown)}")
        return cls(**values)


def save(tables, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tables.to_dict(), indent=1) + "\n")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"missing tables {path}")
    try:
        values = json.loads(path.read_text())
    except ValueError as bad:
        raise TableError(f"garbled tables {path}: {bad}") from None
    return Tables.from_dict(values)


# Line tables

def line_layers(table):
    """layers[layer, band, vtune] from a damtap.line table."""
    try:
        bands = sorted(int(band) for band in table["bands"])
        width = len(table["vtune_v"])
        layers = np.zeros((len(LINE_LAYERS), len(bands), width))
        for index, band in enumerate(bands):
            figures = table["bands"][band] if band in table["bands"] else table["bands"][str(band)]
            buffer = np.asarray(figures["control_buffer_ps"], dtype=float)
            cn = np.asarray(figures["cn_ps"], dtype=float)
            layers[0, index] = figures["d16_ps"]
            layers[1, index] = cn[:, 15] - buffer
            layers[2, index] = cn[:, 14] - buffer
            layers[3, index] = np.asarray(figures["cd17n_ps"], dtype=float) - buffer
    except (KeyError, TypeError, ValueError, IndexError) as bad:
        raise TableError(f"garbled line table: {bad!r}") from None
    if not np.all(np.isfinite(layers)):
        raise TableError("line table holds non-finite delays")
    return bands, layers


def operating_band(table, frequency=FREQUENCY):
    """The band whose d16 reaches T/2 nearest mid-vtune."""
    bands, layers = line_layers(table)
    vtunes = np.asarray(table["vtune_v"], dtype=float)
    half_ps = 0.5e12 / frequency
    best = None
    for index, band in enumerate(bands):
        error = layers[0, index] - half_ps
        if np.all(error > 0) or np.all(error < 0):
            continue
        crossing = np.interp(0.0, error[::-1], vtunes[::-1])
        distance = abs(crossing - vtunes.mean())
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise TableError(f"no band reaches T/2 at {frequency / 1e9:g} GHz")
    return best[0]


def scaled_line(reference, partials):
    """All bands at every temperature from a full table and tables of a few bands.

    reference is the full line table at one temperature, partials maps other
    temperatures to tables of some bands on the same vtune grid. At each
    vtune every layer of every band is scaled by the ratio of d16 that the
    first measured band shows, and measured bands keep their own values. The
    error of the scaling is how far it misses the other measured bands.
    Returns the layers [layer, temperature, band, vtune], the temperatures and
    the worst scaling error in ps.
    """
    bands, base = line_layers(reference)
    vtunes = np.asarray(reference["vtune_v"], dtype=float)
    temperatures = sorted([float(reference["temp"])] + [float(t) for t in partials])
    layers = np.zeros((len(LINE_LAYERS), len(temperatures), len(bands), vtunes.size))
    worst = 0.0
    for index, temperature in enumerate(temperatures):
        if temperature == float(reference["temp"]):
            layers[:, index] = base
            continue
        partial = partials[temperature] if temperature in partials else partials[int(temperature)]
        if not np.allclose(np.asarray(partial["vtune_v"], dtype=float), vtunes):
            raise TableError(f"line table at {temperature:g} C is on another vtune grid")
        measured, values = line_layers(partial)
        if any(band not in bands for band in measured):
            raise TableError(f"line table at {temperature:g} C holds a band the reference lacks")
        first = bands.index(measured[0])
        ratio = values[0, 0] / base[0, first]
        layers[:, index] = base * ratio[np.newaxis, np.newaxis, :]
        for position, band in enumerate(measured[1:], start=1):
            miss = layers[0, index, bands.index(band)] - values[0, position]
            worst = max(worst, float(np.max(np.abs(miss))))
        for position, band in enumerate(measured):
            layers[:, index, bands.index(band)] = values[:, position]
    if bands != list(range(len(bands))):
        raise TableError(f"the reference line table must hold bands 0 to {len(bands) - 1}, not {bands}")
    return layers, np.array(temperatures), vtunes, worst


def smooth_line(layers, vtunes, points=LINE_FINE_POINTS, degree=LINE_FIT_DEGREE):
    """Line layers on a fine vtune grid from a cubic fit of every band, layer and temperature.

    The line table holds few vtunes, and linear interpolation between them
    changes the slope at every knot, so a loop that crosses a knot slews at the
    wrong rate. A cubic in vtune follows the line as the settling run's
    stand-in does. Returns the layers [layer, temperature, band, vtune] on the
    fine grid, the grid, and the worst residual of the fits at the measured
    points in ps.
    """
    layers = np.asarray(layers, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    if layers.ndim != 4 or vtunes.ndim != 1 or layers.shape[-1] != vtunes.size:
        raise TableError(f"line layers of shape {layers.shape} do not lie on {vtunes.size} vtunes")
    if vtunes.size <= degree:
        raise TableError(f"a fit of degree {degree} needs more than {vtunes.size} vtunes")
    if not (np.all(np.isfinite(layers)) and np.all(np.isfinite(vtunes))):
        raise TableError("the line layers hold non-finite values")
    if np.any(np.diff(vtunes) <= 0):
        raise TableError("the line's vtunes must rise")
    fine = np.linspace(vtunes[0], vtunes[-1], points)
    smooth = np.empty(layers.shape[:-1] + (points,))
    worst = 0.0
    for index in np.ndindex(layers.shape[:-1]):
        fit = np.polynomial.Polynomial.fit(vtunes, layers[index], degree)
        smooth[index] = fit(fine)
        worst = max(worst, float(np.max(np.abs(fit(vtunes) - layers[index]))))
    return smooth, fine, worst


def scaled_steps(reference, sparse):
    """Steps on the reference grid, scaled by the ratio that a sweep of fewer points shows.

    The ratio is linear between the sparse points and held beyond them, so one
    point scales the whole table by one ratio.
    """
    try:
        grid = np.asarray(reference["vtune_v"], dtype=float)
        points = np.asarray(sparse["vtune_v"], dtype=float)
        scaled = {"vtune_v": grid.tolist()}
        for name in ("up_mv", "dn_mv"):
            base = np.asarray(reference[name], dtype=float)
            measured = np.asarray(sparse[name], dtype=float)
            if base.shape != grid.shape or measured.shape != points.shape:
                raise TableError(f"step sweep {name} does not match its vtunes")
            ratio = measured / np.interp(points, grid, base)
            scaled[name] = (base * np.interp(grid, points, ratio)).tolist()
    except (KeyError, TypeError, ValueError) as bad:
        raise TableError(f"garbled step sweep: {bad!r}") from None
    if points.size < 1 or np.any(np.diff(points) <= 0) or points[0] < grid[0] - 1e-12 or points[-1] > grid[-1] + 1e-12:
        raise TableError("a sparse step sweep must rise inside the reference grid")
    return scaled


# Temperature other than the corner's

def temperature_header(folder, temperature):
    """A header that includes the corner's and then sets another temperature."""
    original = os.environ.get("SIGNOFF_HEADER")
    if not original or not pathlib.Path(original).is_file():
        raise spice.SpiceError("SIGNOFF_HEADER is not set or missing; run the bench through signoff")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{temperature:g}C.spice"
    # .temp after the corner's own .temp wins, which check_temperature confirms
    path.write_text(f'.include "{original}"\n.temp {temperature:g}\n')
    return path


@contextlib.contextmanager
def at_temperature(folder, temperature):
    """Environment of a run at another temperature; for one process at a time."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_TEMP")
    saved = {name: os.environ.get(name) for name in names}
    header = temperature_header(folder, temperature)
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_TEMP"] = f"{temperature:g}"
    try:
        yield header
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def check_temperature(folder, temperature):
    """Run a one-line deck under the header and return the circuit temperature it reports."""
    deck = "\n".join([
        "* temperature check",
        spice.includes(),
        "Btemper tcheck 0 V=temper",
        "Rtemper tcheck 0 1k",
        ".control",
        "op",
        "let temper_check = v(tcheck)",
        "print temper_check",
        ".endc",
        ".end",
    ])
    values = spice.run(deck, folder, "temperature", ["temper_check"])
    seen = values["temper_check"]
    if abs(seen - temperature) > 1e-6:
        raise spice.SpiceError(f"the run reports {seen:g} C, not {temperature:g} C")
    return seen


# Preset

def preset_time_constant(res_scale, cap_scale):
    """Preset time constant in ns: the 15 kOhm divider into cint.

    Taken from the pump netlist's values, not measured. The pump bench
    measures 12 to 25 ns over corners with the same divider and cint.
    """
    text = (spice.ROOT / "spice" / "pump.sp").read_text()
    match = re.search(r"\.param\s+cint_value\s*=\s*([0-9.eE+-]+)p", text)
    if not match:
        raise TableError("pump.sp has no .param cint_value in pF")
    cint = float(match.group(1)) * 1e-12
    return PRESET_DIVIDER_OHMS * res_scale * cint * cap_scale * 1e9


def preset_level(vdd, res_scale, path=None):
    """vtune that the preset divider settles at, in V, from the divider's resistors in the pump netlist.

    The header and the footer add PRESET_SWITCH_OHMS each and do not follow
    res_scale. The pump bench's preset run measures the level itself.
    """
    path = spice.ROOT / "spice" / "pump.sp" if path is None else pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"missing pump netlist {path}")
    text = path.read_text()
    ohms = {}
    for name in ("Rtop", "Rbottom"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.]+(?:[eE][+-]?\d+)?)([kK]?)\s*\*\s*res_scale\s*\}}",
                          text, re.MULTILINE)
        if not match:
            raise TableError(f"{path} has no {name} scaled by res_scale")
        ohms[name] = float(match.group(1)) * (1e3 if match.group(2) else 1.0)
    if min(ohms.values()) <= 0 or vdd <= 0 or res_scale <= 0:
        raise TableError("the preset divider needs positive resistors, supply and scale")
    top = ohms["Rtop"] * res_scale + PRESET_SWITCH_OHMS
    bottom = ohms["Rbottom"] * res_scale + PRESET_SWITCH_OHMS
    return vdd * bottom / (top + bottom)


# Measurements, each in its own process so that its environment is its own

def _job(kind, folder, temperature, corner_temperature, arguments):
    from damtap import digital, line

    folder = pathlib.Path(folder)
    other = temperature is not None and temperature != corner_temperature
    if kind == "pump":
        # the pump sweeps set their own temperature
        return pump_tables(folder, arguments["vtunes"], arguments["leakage_vtunes"], temperature if other else None)
    context = at_temperature(folder / f"header_{kind}", temperature) if other else contextlib.nullcontext()
    with context:
        if kind == "check":
            return check_temperature(folder / "check", temperature)
        if kind == "line":
            return line.measure_table(folder / "line", **arguments)
        if kind == "offset":
            return detector_offset(folder, arguments["prior"], arguments["resolution_ps"] * 1e-12) * 1e12
        if kind == "monitor":
            return monitor_skews(folder, arguments["resolution_ps"] * 1e-12)
        if kind == "div4":
            vdd = spice.corner_params()["vdd"]
            period = arguments.get("period", digital.PERIOD)
            _, data = digital.run_deck(digital.div4_deck(period=period), folder)
            figures = digital.div4_figures(data, vdd, period)
            return {"ok": bool(figures["ok"]), "logic_delay_ps": figures["logic_delay"] * 1e12,
                    "slot_delay_ps": figures["slot_delay"] * 1e12}
        if kind == "deser4":
            vdd = spice.corner_params()["vdd"]
            period = arguments.get("period", digital.PERIOD)
            _, data = digital.run_deck(digital.deser4_deck(period=period, cycles=arguments["cycles"]), folder)
            measured = digital.deser4_measured(data, vdd, period, least_words=arguments["words"])
            return {"ok": bool(measured["ok"]), "load_margin_ps": measured["load_margin"] * 1e12,
                    "word_delay_ps": measured["word_delay"] * 1e12}
    raise TableError(f"unknown measurement {kind}")


def detector_offset(folder, prior, resolution, narrow=OFFSET_BRACKET, wide=OFFSET_SPAN, offset=None):
    """Flip skew of dff_pd in s, bisected from +-narrow, or from +-wide when both ends of the narrow bracket read alike."""
    from damtap import digital

    offset = digital.bbpd_offset if offset is None else offset
    vdd = spice.corner_params()["vdd"]
    folder = pathlib.Path(folder)
    try:
        value, _ = offset(folder, vdd, prior=prior, span=narrow, resolution=resolution)
    except MeasureError as failure:
        if not str(failure).startswith("no flip"):
            raise
        value, _ = offset(folder / "wide", vdd, prior=prior, span=wide, resolution=resolution)
    return value


def monitor_skews(folder, resolution):
    """Sampling skew (ps) of each window flip-flop against the detector, each on its own clock path from ref."""
    vdd = spice.corner_params()["vdd"]
    result = skew.sampling_instants(pathlib.Path(folder) / "monitor", vdd, resolution=resolution)
    return {flop: value * 1e12 for flop, value in skew.skews(result["flips"]).items()}


def checked_skews(values, temperature):
    """One temperature's window skews, each flop present and finite."""
    try:
        if not isinstance(values, dict):
            raise MeasureError("not a mapping")
        return skew.skews_checked(values)
    except (MeasureError, TypeError, ValueError) as bad:
        raise TableError(f"garbled monitor skew at {temperature:g} C: {bad}") from None


def window_offsets(after_zero_ps, after_one_ps, skews_by_temperature, temperatures):
    """Monitor offsets [window flop, temperature] in ps from the detector's flip skews and each temperature's skews."""
    offsets = np.zeros((len(skew.WINDOW_FLOPS), len(temperatures)))
    for column, temperature in enumerate(temperatures):
        if temperature not in skews_by_temperature:
            raise TableError(f"no monitor skew at {temperature:g} C")
        values = checked_skews(skews_by_temperature[temperature], temperature)
        try:
            moved = skew.monitor_offsets(after_zero_ps, after_one_ps, values)
        except MeasureError as bad:
            raise TableError(f"monitor offset at {temperature:g} C: {bad}") from None
        offsets[:, column] = [moved[flop] for flop in skew.WINDOW_FLOPS]
    return offsets


def pump_tables(folder, vtunes, leakage_vtunes, temperature):
    """Step and leakage tables from damtap.pump, the one place where they are called."""
    from damtap import pump

    folder = pathlib.Path(folder)
    steps = pump.step_sweep(folder / "steps", vtunes, temp=temperature)
    leakage = pump.leakage_sweep(folder / "leakage", leakage_vtunes, temp=temperature)
    for name, table, keys in (("step", steps, ("vtune_v", "up_mv", "dn_mv")),
                              ("leakage", leakage, ("vtune_v", "droop_uv_per_ns"))):
        if not isinstance(table, dict) or any(key not in table for key in keys):
            raise TableError(f"the {name} sweep did not return {', '.join(keys)}")
    return {"steps": steps, "leakage": leakage}


class Runner:
    """Measurement jobs on a pool of processes, at most workers ngspice runs at once."""

    def __init__(self, workers=1):
        # workers started for side runs take their lower priority with them
        self.pool = concurrent.futures.ProcessPoolExecutor(
            max_workers=max(1, int(workers)), mp_context=multiprocessing.get_context("spawn"),
            initializer=spice.lower_priority if spice.in_side_runs() else None)

    def submit(self, *arguments):
        return self.pool.submit(_job, *arguments)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def measure(folder, workers=1, temperatures=TEMPERATURES, log=print, line_table=None, points=None, dividers=None,
            frequency=FREQUENCY):
    """Every table of the model at the signoff corner; returns Tables and the line table at the corner.

    The line, div4 and deser4 run at the reference frequency, which also
    picks the operating band.

    line_table may be a concurrent.futures.Future of the full line table at
    the corner that the caller measures itself, in which case no line table
    is measured here at the corner and the other jobs run while it comes.
    points (a Points) sets the sweeps, by default those of the model bench.
    dividers may likewise be a Future of the transistor div4 and deser4
    figures (keys div4 and deser4, each as the div4 and deser4 jobs return
    it) that the caller has measured with a deser4 run of at least
    points.deser4_cycles cycles, in which case neither block is run here.
    """
    points = Points() if points is None else points
    if not frequency > 0:
        raise TableError(f"the reference frequency must be positive, not {frequency!r}")
    period = 1 / frequency
    corner = spice.corner_params()
    vdd = corner["vdd"]
    own = float(corner["temp"])
    others = [float(t) for t in temperatures if float(t) != own]
    folder = pathlib.Path(folder)
    vtunes = [share * vdd for share in points.steps]
    other_vtunes = [share * vdd for share in points.other_steps]
    leakage_vtunes = [share * vdd for share in points.leakage]

    # longest first, so that the line at the corner, which the others wait for, starts at once
    runner = Runner(workers)
    try:
        reference_job = (runner.submit("line", folder / f"at_{own:g}C", None, own, {"period": period})
                         if line_table is None else line_table)
        checks = {t: runner.submit("check", folder / f"at_{t:g}C", t, own, {}) for t in others}
        pumps = {t: runner.submit("pump", folder / f"at_{t:g}C", t, own,
                                  {"vtunes": vtunes if t == own else other_vtunes, "leakage_vtunes": leakage_vtunes})
                 for t in [own] + others}
        deser = (runner.submit("deser4", folder / "deser4", None, own,
                               {"cycles": points.deser4_cycles, "words": points.deser4_words, "period": period})
                 if dividers is None else None)
        offsets = [runner.submit("offset", folder / f"offset_after_{prior}", None, own,
                                 {"prior": prior, "resolution_ps": points.offset_resolution_ps})
                   for prior in OFFSET_PRIORS]
        # xearly's trip follows a 1, so the window needs the flip after a 1 as well
        after_one = runner.submit("offset", folder / "offset_after_1", None, own,
                                  {"prior": 1, "resolution_ps": points.offset_resolution_ps})
        monitors = {t: runner.submit("monitor", folder / f"at_{t:g}C", t, own,
                                     {"resolution_ps": points.offset_resolution_ps})
                    for t in [own] + others}
        divider = runner.submit("div4", folder / "div4", None, own, {"period": period}) if dividers is None else None
        for t, job in checks.items():
            log(f"temperature override to {t:g} C reads {job.result():g} C in the run")
        reference = reference_job.result()
        band = operating_band(reference, frequency)
        second = band + SECOND_BAND_DISTANCE if band + SECOND_BAND_DISTANCE < 8 else band - SECOND_BAND_DISTANCE
        partial_jobs = {t: runner.submit("line", folder / f"at_{t:g}C", t, own, {"bands": [band, second], "period": period})
                        for t in others}
        offset_values = [job.result() for job in offsets]
        log("detector flip skew after " + ", ".join(f"a {prior}: {value:.3f} ps"
                                                    for prior, value in zip(OFFSET_PRIORS, offset_values)))
        after_one_value = after_one.result()
        log(f"detector flip skew after a 1, for the monitor's xearly: {after_one_value:.3f} ps")
        monitor_values = {t: checked_skews(job.result(), t) for t, job in monitors.items()}
        for t in sorted(monitor_values):
            log(f"monitor window at {t:g} C samples " + ", ".join(
                f"{flop} {monitor_values[t][flop]:+.3f} ps" for flop in skew.WINDOW_FLOPS) + " from the detector")
        given = None if dividers is None else dividers.result()
        deser4 = deser.result() if given is None else given["deser4"]
        log(f"deser4 load margin {deser4['load_margin_ps']:.2f} ps, word delay {deser4['word_delay_ps']:.2f} ps")
        if not deser4["ok"]:
            raise TableError("deser4 loaded wrong words on its bench")
        div4 = divider.result() if given is None else given["div4"]
        log(f"div4 clk_logic {div4['logic_delay_ps']:.2f} ps and slot {div4['slot_delay_ps']:.2f} ps after refx")
        # the model puts the refresh precharge in the first p-half of the cycle, which needs
        # a slot one reference period wide that starts with clk_logic
        if not div4["ok"]:
            raise TableError("div4 does not divide by 4 with a one-period slot on its bench")
        partials = {t: job.result() for t, job in partial_jobs.items()}
        layers, line_temperatures, line_vtunes, scaling_error = scaled_line(reference, partials)
        layers, line_vtunes, fit_error = smooth_line(layers, line_vtunes)
        log(f"line fitted by a cubic in vtune on every band, worst residual {fit_error:.3f} ps")
        if others:
            log(f"line at {', '.join(f'{t:g}' for t in others)} C: bands {band} and {second} measured, the rest "
                f"scaled by band {band}, worst scaling error on band {second} {scaling_error:.3f} ps")
        pump_results = {t: job.result() for t, job in pumps.items()}
    finally:
        runner.close()

    step_temperatures = sorted(pump_results)
    steps = [scaled_steps(pump_results[own]["steps"], pump_results[t]["steps"]) for t in step_temperatures]
    leaks = [pump_results[t]["leakage"] for t in step_temperatures]
    if any(not np.allclose(sweep["vtune_v"], leaks[0]["vtune_v"]) for sweep in leaks):
        raise TableError("the leakage sweeps of the temperatures lie on different vtune grids")
    tables = Tables(
        vdd=vdd,
        line_vtunes=line_vtunes,
        line_temperatures=line_temperatures,
        line=layers,
        step_vtunes=steps[0]["vtune_v"],
        step_temperatures=step_temperatures,
        up_mv=[s["up_mv"] for s in steps],
        dn_mv=[s["dn_mv"] for s in steps],
        leakage_vtunes=leaks[0]["vtune_v"],
        leakage_temperatures=step_temperatures,
        droop_uv_per_ns=[s["droop_uv_per_ns"] for s in leaks],
        detector_offset_ps=float(np.mean(offset_values)),
        monitor_offsets_ps=window_offsets(float(offset_values[OFFSET_PRIORS.index(0)]), after_one_value, monitor_values,
                                          line_temperatures),
        word_lag=0 if deser4["load_margin_ps"] > 0 else 1,
        preset_tau_ns=preset_time_constant(corner["res_scale"], corner["cap_scale"]),
        preset_level_v=preset_level(vdd, corner["res_scale"]),
        notes={
            "corner": corner["corner"],
            "temperature": own,
            "operating_band": band,
            "scaled_band": second,
            "line_scaling_error_ps": scaling_error,
            "line_fit_error_ps": fit_error,
            "offsets_ps": offset_values,
            "monitor_skews_ps": {f"{t:g}": monitor_values[t] for t in sorted(monitor_values)},
            "offset_after_1_ps": after_one_value,
            "deser4_load_margin_ps": deser4["load_margin_ps"],
            "deser4_word_delay_ps": deser4["word_delay_ps"],
            "div4_logic_delay_ps": div4["logic_delay_ps"],
            "div4_slot_delay_ps": div4["slot_delay_ps"],
        },
    )
    return tables, reference
