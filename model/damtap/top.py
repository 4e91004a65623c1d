"""Decks of the whole loop: the settling run and the transistor cycles run."""

import pathlib

from damtap import spice

TRANSISTOR_BLOCKS = ("refbuf", "delay_line", "line", "bbpd", "pulse_gen", "pump", "div4", "deser4", "monitor", "damtap")
SETTLING_BLOCKS = (
    "refbuf", "bbpd", "pulse_gen", "pump", "monitor", "damtap", "div4_standin", "deser4_standin", "dll_ctrl_cosim",
)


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


def find_band(measure_band, half_period_ps, vdd, start=3, bands=range(8)):
    """Walk the band from start, as the logic does, to the band whose lock vtune lies nearest mid-supply.

    measure_band(band) returns that band's curve (vtune and d16_ps arrays).
    Only the bands on the way and one neighbour are measured.
    """
    curves = {}

    def curve(band):
        if band not in curves:
            curves[band] = measure_band(band)
        return curves[band]

    band = start
    direction = None
    while True:
        if band not in bands:
            raise spice.SpiceError(f"no band reaches half the reference period (the walk left the bands at {band})")
        data = curve(band)
        point = lock_vtune(data["vtune"], data["d16_ps"], half_period_ps)
        if point is not None:
            break
        # slow over the whole window: a lower code has less load
        step = -1 if min(data["d16_ps"]) > half_period_ps else 1
        if direction is not None and step != direction:
            raise spice.SpiceError(f"bands {band - step} and {band} leave a gap at half the reference period")
        direction = step
        band += step
    neighbour = band - 1 if point > vdd / 2 else band + 1
    best = (band, point)
    if neighbour in bands:
        data = curve(neighbour)
        other = lock_vtune(data["vtune"], data["d16_ps"], half_period_ps)
        if other is not None and abs(other - vdd / 2) < abs(point - vdd / 2):
            best = (neighbour, other)
    return best[0], best[1], curves


def line_band_measurer(folder):
    """measure_band for find_band: one transistor line run per band, kept in folder."""
    from damtap import line

    def measure(band):
        table = line.measure_table(pathlib.Path(folder) / f"band{band}", bands=[band])
        return line_curves(table)[band]

    return measure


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
