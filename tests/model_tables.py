"""Synthetic block tables with known answers for the model and table tests."""

import numpy as np

from damtap.tables import Tables

VDD = 0.7
CUP_SHARE = 2e-15 / (2e-15 + 0.9e-12)
GAIN_PS_PER_V = -180.0
BAND_STEP = 0.06


def d16(band, vtune):
    return 250.0 * (1 + BAND_STEP * (band - 3)) + GAIN_PS_PER_V * (vtune - 0.35)


def make(leak=0.0, offset=0.0, lag=0, temperatures=(27.0,), line_temperature_slope=0.0, **changes):
    vtunes = np.linspace(0.07, 0.63, 5)
    line = np.zeros((4, len(temperatures), 8, vtunes.size))
    for ti, temperature in enumerate(temperatures):
        for band in range(8):
            delay = d16(band, vtunes) * (1 + line_temperature_slope * (temperature - 27.0))
            line[0, ti, band] = delay
            line[1, ti, band] = delay
            line[2, ti, band] = delay * 15 / 16
            line[3, ti, band] = delay * 17 / 16
    step_vtunes = np.linspace(0.07, 0.63, 7)
    up = (VDD - step_vtunes) * CUP_SHARE * 1e3
    down = step_vtunes * CUP_SHARE * 1e3
    values = dict(
        vdd=VDD,
        line_vtunes=vtunes,
        line_temperatures=list(temperatures),
        line=line,
        step_vtunes=step_vtunes,
        step_temperatures=[27.0],
        up_mv=[up],
        dn_mv=[down],
        leakage_vtunes=[0.07, 0.63],
        leakage_temperatures=[27.0],
        droop_uv_per_ns=[[leak, leak]],
        detector_offset_ps=offset,
        monitor_offsets_ps=np.full((2, len(temperatures)), float(offset)),
        word_lag=lag,
        preset_tau_ns=13.5,
        preset_level_v=VDD / 2,
    )
    values.update(changes)
    return Tables(**values)


# Uneven tables: every layer and grid of its own, so a lookup that takes the wrong one moves the answer

UNEVEN_LINE_TEMPERATURES = (-40.0, 27.0, 125.0)
UNEVEN_STEP_TEMPERATURES = (0.0, 100.0)
UNEVEN_LEAKAGE_TEMPERATURES = (-10.0, 70.0)
UNEVEN_LINE_SLOPE = 2e-3
DETECTOR_LEAD_PS = 8.0
# flip skews of the window flip-flops on n15 and on d17n at each line temperature
UNEVEN_MONITOR_OFFSETS_PS = ((0.5, 1.1, 2.4), (-0.3, -0.9, -1.7))


def uneven_d16(band, vtune, temperature):
    return d16(band, vtune) * (1 + UNEVEN_LINE_SLOPE * (temperature - 27.0))


def uneven_detector(band, vtune, temperature):
    return uneven_d16(band, vtune, temperature) - DETECTOR_LEAD_PS - 0.5 * band


def uneven_up_share(vtune, temperature):
    return CUP_SHARE * (1 + 0.5 * vtune / VDD) * (1 + 4e-3 * (temperature - 27.0))


def uneven_down_share(vtune, temperature):
    return 0.6 * CUP_SHARE * (1 + 0.3 * (1 - vtune / VDD)) * (1 - 3e-3 * (temperature - 27.0))


def uneven_droop(vtune, temperature):
    return (-1500.0 + 4000.0 * vtune / VDD) * (1 + 2e-2 * (temperature - 27.0))


def make_uneven(leakage=True):
    """Tables whose up and down shares, detector and d16 layers and temperature grids all differ."""
    vtunes = np.linspace(0.07, 0.63, 5)
    temperatures = np.array(UNEVEN_LINE_TEMPERATURES)
    line = np.zeros((4, temperatures.size, 8, vtunes.size))
    for ti, temperature in enumerate(temperatures):
        for band in range(8):
            delay = uneven_d16(band, vtunes, temperature)
            line[0, ti, band] = delay
            line[1, ti, band] = uneven_detector(band, vtunes, temperature)
            line[2, ti, band] = delay * 15 / 16
            line[3, ti, band] = delay * 17 / 16
    step_vtunes = np.array([0.08, 0.2, 0.33, 0.47, 0.6])
    up = [[uneven_up_share(v, t) * (VDD - v) * 1e3 for v in step_vtunes] for t in UNEVEN_STEP_TEMPERATURES]
    down = [[uneven_down_share(v, t) * v * 1e3 for v in step_vtunes] for t in UNEVEN_STEP_TEMPERATURES]
    leakage_vtunes = np.array([0.1, 0.3, 0.55])
    droop = [[uneven_droop(v, t) if leakage else 0.0 for v in leakage_vtunes] for t in UNEVEN_LEAKAGE_TEMPERATURES]
    return Tables(
        vdd=VDD,
        line_vtunes=vtunes,
        line_temperatures=temperatures,
        line=line,
        step_vtunes=step_vtunes,
        step_temperatures=list(UNEVEN_STEP_TEMPERATURES),
        up_mv=up,
        dn_mv=down,
        leakage_vtunes=leakage_vtunes,
        leakage_temperatures=list(UNEVEN_LEAKAGE_TEMPERATURES),
        droop_uv_per_ns=droop,
        detector_offset_ps=0.0,
        monitor_offsets_ps=UNEVEN_MONITOR_OFFSETS_PS,
        word_lag=0,
        preset_tau_ns=13.5,
        preset_level_v=VDD / 2,
    )
