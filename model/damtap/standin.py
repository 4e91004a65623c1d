"""Behavioural stand-in of the line and its control buffers, fitted to the transistor line bench.

Each element is an RC stage driven through a smooth comparator. R follows
vtune through a polynomial fitted to the measured element delay of the band in
use, and the fit is corrected by running the stand-in against the table. The
control buffers are one more such stage with the measured buffer delay, and
their outputs are redrawn with a real edge rate.

The comparator is kept smooth (40 mV) on purpose. With a sharp one (5 mV),
the onset of every stage fell between time steps, and at a 2 ps step n16
wandered by 2.2 ps from cycle to cycle with vtune still. The smooth one gives
0.2 ps, and its steady offset is taken out by the correction.
"""

import math
import pathlib

import numpy as np

from damtap.measure import MeasureError

LN2 = math.log(2.0)
STAGE_CAP = 1e-15
SHARPNESS = 0.04
MATERIAL_FF = 9.0
# stand-in check: the reference period of the loop bench's default, its edge, and the run's length,
# which holds the second ref edge and the line's crossing after it
PERIOD = 500e-12
CHECK_EDGE = 12e-12
CHECK_START = 100e-12
CHECK_STOP = 1.5e-9


def fit_polynomial(x, y, degree=3):
    """Least-squares polynomial coefficients, highest power first, and the worst residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("fit inputs differ in shape")
    if x.size <= degree:
        raise MeasureError(f"{x.size} points cannot fit a degree {degree} polynomial")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("fit inputs hold non-finite values")
    coefficients = np.polyfit(x, y, degree)
    residual = np.max(np.abs(np.polyval(coefficients, x) - y))
    return coefficients, float(residual)


def fit_line(vtune, tau_ps, d16_ps, buffer_ps, degree=3):
    """Stand-in coefficients for one band: element delay, first-element delay and buffer delay."""
    tau_ps = np.asarray(tau_ps, dtype=float)
    d16_ps = np.asarray(d16_ps, dtype=float)
    if np.any(tau_ps <= 0) or np.any(d16_ps <= 0) or np.any(np.asarray(buffer_ps) <= 0):
        raise MeasureError("delays must be positive")
    first_ps = d16_ps - 15 * tau_ps
    if np.any(first_ps <= 0):
        raise MeasureError("the first element's delay comes out negative")
    tau, tau_error = fit_polynomial(vtune, tau_ps, degree)
    first, first_error = fit_polynomial(vtune, first_ps, degree)
    buffer, buffer_error = fit_polynomial(vtune, buffer_ps, min(degree, 2))
    return {
        "tau": tau.tolist(),
        "first": first.tolist(),
        "buffer": buffer.tolist(),
        "vtune_range": [float(np.min(vtune)), float(np.max(vtune))],
        "fit_error_ps": max(tau_error * 15 + first_error, buffer_error),
    }


def _polynomial(coefficients, variable):
    text = f"{coefficients[0]:.6e}"
    for value in coefficients[1:]:
        text = f"({text})*{variable}+({value:.6e})"
    return text


def _select(fits, key, variable):
    """Nested choice on the band code; bands with no fit fall back to the nearest one."""
    bands = sorted(fits)
    expression = _polynomial(fits[bands[-1]][key], variable)
    for band in reversed(bands[:-1]):
        expression = f"(v(code)<{band + 0.5}) ? ({_polynomial(fits[band][key], variable)}) : ({expression})"
    return expression


def _cap_basis(vtune, centre, width):
    vtune = np.asarray(vtune, dtype=float)
    return np.stack([np.ones_like(vtune), vtune, 1 / (1 + np.exp((vtune - centre) / width))], axis=1)


def fit_vtune_cap(vtune, caps_ff, material_ff=MATERIAL_FF):
    """Model of the line's vtune capacitance from its measured values per band.

    caps_ff maps a band to the capacitance (fF) at each vtune (V). The
    varactors leave inversion over a few tens of mV, which a polynomial
    follows poorly, so the model is a line plus a logistic step:
    C = a + b v + amplitude / (1 + exp((v - centre) / width)). When the
    bands differ by less than material_ff anywhere, one fit of their mean
    serves every band. 9 fF is 1 % of the 0.9 pF integration capacitor, so
    it moves a pump step by under a tenth of the 10 % to which the stand-in
    must agree. Returns the fit and the worst residual in fF.
    """
    vtune = np.asarray(vtune, dtype=float)
    if not caps_ff:
        raise MeasureError("no vtune capacitance to fit")
    try:
        table = np.array([np.asarray(caps_ff[band], dtype=float) for band in sorted(caps_ff)])
    except (TypeError, ValueError):
        raise MeasureError("garbled vtune capacitance") from None
    if table.ndim != 2 or table.shape[1] != vtune.size or vtune.size < 5:
        raise MeasureError("vtune capacitance does not match five or more vtune points")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("vtune capacitance must be positive")
    mean = table.mean(axis=0)
    spread = float(np.max(table.max(axis=0) - table.min(axis=0)))
    if spread >= material_ff:
        raise MeasureError(f"vtune capacitance differs by {spread:.2f} fF between bands, a band-dependent load is needed")
    low, high = float(vtune.min()), float(vtune.max())
    best = None
    for centre in np.linspace(low, high, 57):
        for width in np.geomspace(0.01, 0.3, 31):
            basis = _cap_basis(vtune, centre, width)
            coefficients, *_ = np.linalg.lstsq(basis, mean, rcond=None)
            residual = float(np.max(np.abs(basis @ coefficients - mean)))
            if best is None or residual < best[0]:
                best = (residual, centre, width, coefficients)
    residual, centre, width, (a, b, amplitude) = best
    worst = max(residual, float(np.max(np.abs(table - mean))))
    fit = {"a": float(a), "b": float(b), "amplitude": float(amplitude), "centre": float(centre),
           "width": float(width), "vtune_range": [low, high], "band_spread_ff": spread}
    return fit, worst


def vtune_cap_ff(fit, vtune):
    """Capacitance of the model at vtune, in fF, held at its end values outside the fitted range."""
    low, high = fit["vtune_range"]
    clipped = np.clip(np.atleast_1d(np.asarray(vtune, dtype=float)), low, high)
    values = _cap_basis(clipped, fit["centre"], fit["width"]) @ np.array([fit["a"], fit["b"], fit["amplitude"]])
    return values if np.ndim(vtune) else float(values[0])


def _model_charge_fc(fit, vtune):
    low, high = fit["vtune_range"]
    a, b, amplitude = fit["a"], fit["b"], fit["amplitude"]
    centre, width = fit["centre"], fit["width"]
    x = min(max(vtune, low), high)
    charge = a * x + b * x * x / 2 + amplitude * (x - width * np.log1p(np.exp((x - centre) / width)))
    return charge + vtune_cap_ff(fit, low) * min(vtune - low, 0) + vtune_cap_ff(fit, high) * max(vtune - high, 0)


def vtune_charge(fit, vtune):
    """Charge (C) that the stand-in's vtune load takes from 0 V to vtune."""
    return float(_model_charge_fc(fit, vtune) - _model_charge_fc(fit, 0.0)) * 1e-15


def vtune_charge_expression(fit, variable):
    """Charge (C) on vtune as an expression of variable: the integral of the fitted capacitance.

    Outside the fitted range the capacitance holds its end value, so the
    charge goes on as a straight line and stays continuous.
    """
    low, high = fit["vtune_range"]
    a, b, amplitude = (fit[key] * 1e-15 for key in ("a", "b", "amplitude"))
    centre, width = fit["centre"], fit["width"]
    x = f"min(max({variable},{low:.4f}),{high:.4f})"
    c_low, c_high = (float(vtune_cap_ff(fit, end)) * 1e-15 for end in (low, high))
    return (
        f"({a:.6e})*{x}+({b / 2:.6e})*{x}*{x}+({amplitude:.6e})*({x}-{width:.6e}*ln(1+exp(({x}-{centre:.6f})/{width:.6e})))"
        f"+({c_low:.6e})*min({variable}-{low:.4f},0)+({c_high:.6e})*max({variable}-{high:.4f},0)"
    )


def start_vtune_ic(fit, vtune, cint):
    """vtune initial condition that lands the stand-in deck at vtune.

    Under uic the stand-in's vtune load starts empty, so its charge comes
    from cint in the first time step and vtune falls by about that charge
    over cint.
    """
    if cint <= 0:
        raise MeasureError("cint must be positive")
    return vtune + vtune_charge(fit, vtune) / cint


def line_standin_spice(fits, edge_ps=8.0, input_cap=0.3e-15, name="line_standin", vtune_cap=None, quiet_phases=False,
                       used_taps=None):
    """Subcircuit text with the ports of the transistor line.

    vtune_cap is a fit of fit_vtune_cap; without it vtune sees input_cap
    only. With quiet_phases the phase outputs hold at vss, for a deck in
    which nothing reads them. used_taps, when given, names the control taps
    that the deck reads (cp1 to cp16, cn1 to cn16, cd17n): only those get
    their buffer stage, the others and the phase outputs hold at vss, and
    the p side's dummy stage, which feeds nothing, is left out.
    """
    if not fits:
        raise MeasureError("no band fits for the stand-in")
    all_taps = [f"cp{k}" for k in range(1, 17)] + [f"cn{k}" for k in range(1, 17)] + ["cd17n"]
    if used_taps is not None:
        used_taps = set(used_taps)
        unknown = sorted(used_taps - set(all_taps))
        if unknown or not used_taps:
            raise MeasureError(f"used control taps {sorted(used_taps)} are not taps of the line")
        quiet_phases = True
    low, high = (
        min(fit["vtune_range"][0] for fit in fits.values()),
        max(fit["vtune_range"][1] for fit in fits.values()),
    )
    vt = f"min(max(v(vtune,vss),{low:.4f}),{high:.4f})"
    phases = " ".join(f"ph{j}" for j in range(32))
    taps_p = " ".join(f"cp{k}" for k in range(1, 17))
    taps_n = " ".join(f"cn{k}" for k in range(1, 17))
    lines = [
        f"* Behavioural line fitted to the transistor line bench; fit error {max(f['fit_error_ps'] for f in fits.values()):.3f} ps",
        f".subckt {name} ref refx vtune b0 b1 b2 {phases} {taps_p} {taps_n} cd17n vdd vss",
        f"cref ref vss {input_cap:.4e}",
        f"crefx refx vss {input_cap:.4e}",
        f"cvtune vtune vss {input_cap:.4e}" if vtune_cap is None
        else f"cvtune vtune vss q='{vtune_charge_expression(vtune_cap, 'v(vtune,vss)')}'",
        "bcode code vss v = (v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0)",
        f"btau tau vss v = {_select(fits, 'tau', vt)}",
        f"bfirst first vss v = {_select(fits, 'first', vt)}",
        f"bbuffer buffer vss v = {_select(fits, 'buffer', vt)}",
    ]

    # Element stages: delay R*C*ln2 with R*C = delay/ln2
    gain = STAGE_CAP * LN2 * 1e12

    def stage(node, source, delay):
        drive = f"v(vdd,vss)/(1+exp(-(v({source},vss)-v(vdd,vss)/2)/{SHARPNESS}))"
        return [
            f"b{node} vss {node} i = (({drive}) - v({node},vss)) * {gain:.6e} / max(v({delay}),1)",
            f"c{node} {node} vss {STAGE_CAP:.1e}",
        ]

    for side, source in (("p", "ref"), ("n", "refx")):
        previous = source
        for k in range(1, 18):
            if k == 17 and side == "p" and used_taps is not None:
                break
            node = f"{side}{k}" if k < 17 else f"d17{side}"
            lines += stage(node, previous, "first" if k == 1 else "tau")
            previous = node

    # Control buffers and phase outputs with a real edge rate
    stage_ps = 16.0
    slope = 0.7 / 2 * LN2 / stage_ps
    spread = max(edge_ps * slope / (2 * math.log(9.0)), 1e-4)
    outputs = [(f"cp{k}", f"p{k}") for k in range(1, 17)]
    outputs += [(f"cn{k}", f"n{k}") for k in range(1, 17)]
    outputs += [("cd17n", "d17n")]
    for port, tap in outputs:
        if used_taps is not None and port not in used_taps:
            lines.append(f"bout_{port} {port} vss v = 0")
            continue
        lines += stage(f"buf_{port}", tap, "buffer")
        lines.append(
            f"bout_{port} {port} vss v = v(vdd,vss)/(1+exp(-(v(buf_{port},vss)-v(vdd,vss)/2)/{spread:.4e}))"
        )
    for j in range(32):
        port = f"cp{j + 1}" if j < 16 else f"cn{j - 15}"
        lines.append(f"bph{j} ph{j} vss v = 0" if quiet_phases else f"bph{j} ph{j} vss v = v({port},vss)")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def standin_delays(text, band, vtune, vdd, folder, name="line", period=PERIOD):
    """d16 and the cp16 buffer delay of the stand-in at each vtune of one band, in ps."""
    vtune = np.asarray(vtune, dtype=float)
    return standin_points(text, [(band, point) for point in vtune], vdd, folder, name, period)


def standin_points(text, points, vdd, folder, name="line", period=PERIOD):
    """d16 and the cp16 buffer delay of the stand-in at each (band, vtune), in ps, from one run.

    Every point is its own instance with its own band bits and vtune, driven
    at the reference period.
    """
    from damtap import spice
    from damtap.measure import crossings

    points = [(int(band), float(value)) for band, value in points]
    if not points:
        raise MeasureError("no vtune to run the stand-in at")
    if not 2 * CHECK_EDGE < period:
        raise MeasureError(f"the stand-in check needs a period over {2 * CHECK_EDGE * 1e12:.0f} ps, not {period!r}")
    high = period / 2 - CHECK_EDGE
    ports = " ".join(f"ph{j}" for j in range(32)) + " "
    ports += " ".join(f"cp{k}" for k in range(1, 17)) + " " + " ".join(f"cn{k}" for k in range(1, 17))
    deck = [
        "line stand-in against the line table",
        text,
        f"vdd vdd 0 {vdd}",
        f"vhigh high 0 {vdd}",
        f"vref ref 0 pulse(0 {vdd} 100p 12p 12p {high * 1e12:.4f}p {period * 1e12:.4f}p)",
        f"vrefx refx 0 pulse({vdd} 0 100p 12p 12p {high * 1e12:.4f}p {period * 1e12:.4f}p)",
    ]
    probes = ["v(ref)"]
    for index, (band, value) in enumerate(points):
        bits = ["high" if band >> bit & 1 else "0" for bit in range(3)]
        local = ports.replace(" ", f"_{index} ") + f"_{index}"
        deck.append(f"vtune{index} vtune{index} 0 {value:.6f}")
        deck.append(f"x{index} ref refx vtune{index} {' '.join(bits)} {local} cd17n_{index} vdd 0 {name}")
        probes += [f"v(x{index}.p16)", f"v(cp16_{index})"]
    deck += [
        f".tran 0.5p {max(CHECK_STOP, CHECK_START + 2 * period) * 1e12:.1f}p 0 2p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata check.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    folder = pathlib.Path(folder)
    spice.run("\n".join(deck), folder, "check")
    waves = spice.read_wrdata(folder / "check.txt")
    t = waves["time"]
    ref = crossings(t, waves["v(ref)"], vdd / 2, "rise")
    # the second ref edge, after the start-up from zero
    if ref.size < 2:
        raise MeasureError("stand-in check shows too few ref edges")
    d16, buffer = [], []
    for index, (band, value) in enumerate(points):
        p16 = crossings(t, waves[f"v(x{index}.p16)"], vdd / 2, "rise")
        cp16 = crossings(t, waves[f"v(cp16_{index})"], vdd / 2, "rise")
        tap = p16[p16 > ref[1]]
        if tap.size == 0:
            raise MeasureError(f"stand-in check in band {band} at {value:.3f} V shows no p16 edge after ref")
        out = cp16[cp16 > tap[0]]
        if out.size == 0:
            raise MeasureError(f"stand-in check in band {band} at {value:.3f} V shows no cp16 edge after p16")
        d16.append((tap[0] - ref[1]) * 1e12)
        buffer.append((out[0] - tap[0]) * 1e12)
    return np.array(d16), np.array(buffer)


def calibrated_line(vtune, tau_ps, d16_ps, buffer_ps, band, vdd, folder, name="line", rounds=2, vtune_cap=None,
                    period=PERIOD):
    """Stand-in text for one band whose d16 and buffer delay match the table when simulated.

    Returns the text and the worst remaining error of d16 and of the buffer
    delay, in ps, from a last run of the stand-in.
    """
    curve = {"vtune": vtune, "tau_ps": tau_ps, "d16_ps": d16_ps, "buffer_ps": buffer_ps}
    text, d16_error, buffer_error, _ = calibrated_bands({band: curve}, vdd, folder, name, rounds, vtune_cap,
                                                        period=period)
    return text, d16_error, buffer_error


def calibrated_bands(curves, vdd, folder, name="line", rounds=2, vtune_cap=None, quiet_phases=False, used_taps=None,
                     period=PERIOD):
    """Stand-in text with every band's fit, calibrated against the table in one run a round.

    curves maps a band to its vtune, tau_ps, d16_ps and buffer_ps. Returns
    the text, the worst d16 and buffer errors over all bands (ps) and the
    worst d16 error of each band. The calibration runs the whole stand-in,
    and quiet_phases and used_taps (see line_standin_spice) apply to the
    text returned.
    """
    if not curves:
        raise MeasureError("no band to calibrate")
    bands = sorted(curves)
    targets = {}
    for band in bands:
        curve = curves[band]
        targets[band] = {key: np.asarray(curve[key], dtype=float).copy()
                         for key in ("vtune", "tau_ps", "d16_ps", "buffer_ps")}
    points = [(band, value) for band in bands for value in targets[band]["vtune"]]
    for round_index in range(rounds + 1):
        fits = {band: fit_line(targets[band]["vtune"], targets[band]["tau_ps"], targets[band]["d16_ps"],
                               targets[band]["buffer_ps"]) for band in bands}
        text = line_standin_spice(fits, name=name, vtune_cap=vtune_cap)
        d16_sim, buffer_sim = standin_points(text, points, vdd, pathlib.Path(folder) / f"round{round_index}", name,
                                             period)
        errors, start = {}, 0
        for band in bands:
            count = targets[band]["vtune"].size
            d16_error = d16_sim[start:start + count] - np.asarray(curves[band]["d16_ps"], dtype=float)
            buffer_error = buffer_sim[start:start + count] - np.asarray(curves[band]["buffer_ps"], dtype=float)
            errors[band] = (d16_error, buffer_error)
            start += count
        if round_index == rounds:
            break
        for band in bands:
            d16_error, buffer_error = errors[band]
            targets[band]["tau_ps"] -= d16_error / 16
            targets[band]["d16_ps"] -= d16_error
            targets[band]["buffer_ps"] -= buffer_error
    if quiet_phases or used_taps is not None:
        text = line_standin_spice(fits, name=name, vtune_cap=vtune_cap, quiet_phases=True, used_taps=used_taps)
    worst_d16 = max(float(np.max(np.abs(errors[band][0]))) for band in bands)
    worst_buffer = max(float(np.max(np.abs(errors[band][1]))) for band in bands)
    per_band = {band: float(np.max(np.abs(errors[band][0]))) for band in bands}
    return text, worst_d16, worst_buffer, per_band
