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
        monitor_offset_ps=offset,
        word_lag=lag,
        preset_tau_ns=13.5,
        preset_level_v=VDD / 2,
    )
    values.update(changes)
    return Tables(**values)
