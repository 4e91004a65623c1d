"""Behavioural stand-in of the line and its control buffers, fitted to the transistor line bench.

Each element is an RC stage driven through a sharp comparator, so its delay
from input crossing to output crossing is R*C*ln2. R follows vtune through a
polynomial fitted to the measured element delay of the band in use. The
control buffers are one more such stage with the measured buffer delay, and
their outputs are redrawn with a real edge rate.
"""

import math

import numpy as np

from damtap.measure import MeasureError

LN2 = math.log(2.0)
STAGE_CAP = 1e-15
SHARPNESS = 0.005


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


def line_standin_spice(fits, edge_ps=8.0, input_cap=0.3e-15, name="line_standin"):
    """Subcircuit text with the ports of the transistor line."""
    if not fits:
        raise MeasureError("no band fits for the stand-in")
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
        f"cvtune vtune vss {input_cap:.4e}",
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
        lines += stage(f"buf_{port}", tap, "buffer")
        lines.append(
            f"bout_{port} {port} vss v = v(vdd,vss)/(1+exp(-(v(buf_{port},vss)-v(vdd,vss)/2)/{spread:.4e}))"
        )
    for j in range(32):
        port = f"cp{j + 1}" if j < 16 else f"cn{j - 15}"
        lines.append(f"bph{j} ph{j} vss v = v({port},vss)")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
