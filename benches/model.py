"""Model bench: block tables at the corner and at -40, 27 and 125 C, then the loop model."""

import os
import sys
import time

import numpy as np

from damtap import closed_loop, cosim, model, spice, tables, top
from damtap.measure import MeasureError, cpu_seconds

FREQUENCY = 2.0e9
STEP_PS = 10.0
SETTLE_BAND_PS = 1.0
SETTLE_CYCLES = 400
STEP_CYCLES = 600
RIPPLE_CYCLES = 64
LEAK_CYCLES = 5000
RAMP_CYCLES = 1_000_000
RAMP_SPAN_C = 80.0
FAST = dict(preset=0, pump_en=1, frz=0, refresh_up=0, refresh_dn=0)
FINE = dict(preset=0, pump_en=1, frz=1, refresh_up=0, refresh_dn=0)


def report(name, value):
    print(f"{name} = {value:.6g}")


def held(loop, band, mode, cycles, temperatures=None):
    """The pump held in one mode whatever the words say, in the model's compiled loop."""
    loop.run_held(band, mode["preset"], mode["pump_en"], mode["frz"], mode["refresh_up"], mode["refresh_dn"], cycles,
                  temperatures)


def run_with_controller(table, controller, cycles, band, vtune_v, frequency_hz=FREQUENCY, temperature_c=None,
                        on_cycle=None, half_periods=False):
    """A model at the corner, closed through controller(pd_a, pd_b, lol_hit) for a number of logic cycles."""
    temperature = table.notes.get("temperature", 27.0) if temperature_c is None else temperature_c
    loop = model.LoopModel(table, frequency_hz, temperature, band, vtune_v, half_periods=half_periods)
    model.drive(loop, controller, cycles, on_cycle)
    return loop


# Open-loop figures: the pump held in one mode, the loop closed by detector and pump alone

def settled_loop(table, band, frequency_hz=FREQUENCY, temperature_c=None):
    """Fast mode from mid-vtune until the error dithers; returns the model."""
    temperature = table.notes.get("temperature", 27.0) if temperature_c is None else temperature_c
    loop = model.LoopModel(table, frequency_hz, temperature, band, table.vdd / 2, half_periods=True)
    held(loop, band, FAST, SETTLE_CYCLES)
    tail = loop.record()["error_ps"][-RIPPLE_CYCLES:]
    if np.max(np.abs(tail)) > 3.0:
        raise MeasureError(f"fast mode in band {band} does not settle near lock (error {tail[-1]:.2f} ps)")
    return loop


def step_response(table, band, sign):
    """Settling of a reference period step that moves T/2 by sign x 10 ps, fast mode held."""
    loop = settled_loop(table, band)
    start = loop.time_ns
    half_ps = 0.5e12 / FREQUENCY + sign * STEP_PS
    loop.set_frequency(0.5e12 / half_ps)
    held(loop, band, FAST, STEP_CYCLES)
    halves = loop.half_record()
    # rows start at a cycle boundary, so every second row from the second is a p-half
    after = halves["time_ns"] >= start
    times = halves["time_ns"][after][1::2]
    errors = halves["error_ps"][after][1::2]

    return {"settling_ns": model.settling_ns(times, errors, start, SETTLE_BAND_PS),
            "t63_ns": model.t63_ns(times, errors, start, STEP_PS)}


def ripple(table, band):
    loop = settled_loop(table, band)
    held(loop, band, FAST, RIPPLE_CYCLES)
    # p-halves only: the errors at the ref edges
    errors = loop.half_record()["error_ps"][-model.HALVES * RIPPLE_CYCLES + 1::2]
    return float(np.ptp(errors))


def leakage_drift(table, temperature):
    """Error drift (ps/us) in fine mode with no refresh, after fast mode settles at that temperature."""
    band = model.band_at(table, temperature)
    loop = settled_loop(table, band, temperature_c=temperature)
    start_ns, start_error = loop.time_ns, loop.error_ps
    held(loop, band, FINE, LEAK_CYCLES)
    return (loop.error_ps - start_error) / (loop.time_ns - start_ns) * 1e3


def ramp_run(table, band, temperature):
    """A million logic cycles in fast mode through an 80 C ramp; returns seconds and worst error."""
    low, high = tables.TEMPERATURES[0], tables.TEMPERATURES[-1]
    target = temperature + RAMP_SPAN_C if temperature + RAMP_SPAN_C <= high else temperature - RAMP_SPAN_C
    target = min(max(target, low), high)
    loop = settled_loop(table, band)
    settled_cycles = len(loop.record()["error_ps"])

    # the same sums, cycle by cycle, as set_temperature at every cycle would take
    temperatures = temperature + (target - temperature) * np.arange(RAMP_CYCLES) / RAMP_CYCLES
    started = time.time()
    held(loop, band, FAST, RAMP_CYCLES, temperatures)
    seconds = time.time() - started
    errors = loop.record()["error_ps"][settled_cycles:]
    return seconds, float(np.max(np.abs(errors))), target


def model_figures(table, own, log):
    """Figures of the model alone on tables measured at a corner whose temperature is own."""
    band = table.notes["operating_band"]

    # step table in ps of d16, every band over the centre window at each temperature
    largest, smallest = [], []
    for temperature in table.line_temperatures:
        for code in range(table.bands):
            high, low = model.step_extremes(table, code, temperature, top.centre_window())
            largest.append(high)
            smallest.append(low)
            log(f"step at {temperature:g} C, band {code}: {low:.3f} to {high:.3f} ps")
    report("model_step_largest_ps", max(largest))
    report("model_step_smallest_ps", min(smallest))

    # open-loop figures in the operating band
    for sign, name in ((1, "longer"), (-1, "shorter")):
        response = step_response(table, band, sign)
        report(f"model_step_{name}_settling_ns", response["settling_ns"])
        report(f"model_step_{name}_bandwidth_mhz", 1e3 / (2 * np.pi * response["t63_ns"]))
    report("model_fast_ripple_pp_ps", ripple(table, band))
    for temperature in sorted({own, tables.TEMPERATURES[-1]}):
        log(f"fine-mode drift at {temperature:g} C in band {model.band_at(table, temperature)}")
        report(f"model_fine_leak_drift_{temperature:g}c_ps_per_us", leakage_drift(table, temperature))
    seconds, worst, target = ramp_run(table, band, own)
    log(f"fast mode held through a ramp from {own:g} to {target:g} C over {RAMP_CYCLES} logic cycles")
    report("model_ramp_fast_worst_error_ps", worst)
    report("model_seconds_per_million_cycles", seconds * 1e6 / RAMP_CYCLES)


def main():
    started = time.time()
    spice.lower_priority()
    corner = spice.corner_params()
    folder = spice.work_folder("model")
    workers = int(os.environ.get("DAMTAP_MODEL_WORKERS", "2"))

    def log(text):
        print(text, file=sys.stderr)

    table, reference = tables.measure(folder / "tables", workers, log=log)
    tables.save(table, folder / "tables.json")
    table_seconds = time.time() - started
    table_cpu_seconds = cpu_seconds()

    # tables
    report("model_operating_band", table.notes["operating_band"])
    report("model_line_scaling_error_ps", table.notes["line_scaling_error_ps"])
    report("model_line_fit_error_ps", table.notes["line_fit_error_ps"])
    report("model_detector_offset_ps", table.detector_offset_ps)
    report("model_deser4_load_margin_ps", table.notes["deser4_load_margin_ps"])
    report("model_word_lag_periods", table.word_lag)
    report("model_div4_logic_delay_ps", table.notes["div4_logic_delay_ps"])
    report("model_preset_tau_ns", table.preset_tau_ns)

    model_figures(table, corner["temp"], log)
    closed_loop_started = cpu_seconds()
    closed_loop.model_bench_figures(table, corner["corner"], corner["temp"], folder / "closed_loop", report, log)
    report("closed_loop_cpu_seconds", cpu_seconds() - closed_loop_started)
    report("model_table_seconds", table_seconds)
    report("model_table_cpu_seconds", table_cpu_seconds)
    report("bench_seconds", time.time() - started)
    report("bench_cpu_seconds", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, tables.TableError, model.ModelError, MeasureError, cosim.CosimError, AttributeError,
            ImportError) as failure:
        print(f"model bench failed: {failure!r}", file=sys.stderr)
        sys.exit(1)
