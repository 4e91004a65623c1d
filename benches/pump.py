#!/usr/bin/env python3
"""Pump, pulse generator and reference buffer benches at one corner."""

import concurrent.futures
import sys
import time

import numpy as np

from damtap import pump as measure
from damtap import spice
from damtap.tables import preset_level
from damtap.measure import crossings
from damtap.pump import (FIRST_REF, HALF, LOGIC_RAMP, MODE_DELAY, DECISION_DELAY, OPTIONS, PERIOD,
                         SWITCHES, TAU, all_taps, driven, pulse_gen_deck, pump_parameters, pwl,
                         ref, refx, settled_pulses, share_window, supplies, waves)

VTUNE_POINTS = (0.1, 0.35, 0.6)


# Charge step
def step_bench(corner, parameters, vtune):
    """One fast-mode up event and one dn event, n-half windows held shut."""
    vdd = corner["vdd"]
    stop = ref(3) + 2 * TAU
    taps = all_taps(stop)
    taps["cn5"] = (False, [])
    taps["cn10"] = (False, [])
    modes = {
        "pump_en": (False, [(refx(0) + MODE_DELAY, True), (refx(2) + MODE_DELAY, False)]),
        "early_a": (False, [(ref(2) + DECISION_DELAY, True)]),
    }
    ic = {"vtune": vtune}
    outputs = ["v(vtune)", "v(xpump.cup)", "v(xpump.cdn)", "v(upx)", "v(upx_b)", "v(dn)", "v(dn_b)"]
    folder = spice.work_folder(f"pump_step_{round(vtune * 1000)}mv")
    deck = pulse_gen_deck("pump charge step", vdd, taps, modes, stop, ic, outputs)
    spice.run(deck, folder, "step")
    data = waves(folder, stop)
    t = data["time"]

    cup = parameters["cup_value"] * corner["cap_scale"]
    cdn = parameters["cdn_value"] * corner["cap_scale"]
    cint = parameters["cint_value"] * corner["cap_scale"]
    # vtune is read just before each precharge opens and once the share has
    # closed, so leakage between the events stays out of the step
    before_up = measure.value_at(t, data["v(vtune)"], ref(1) + 2 * TAU)
    after_up = measure.value_at(t, data["v(vtune)"], ref(1) + 19 * TAU)
    before_dn = measure.value_at(t, data["v(vtune)"], ref(2) + 2 * TAU)
    after_dn = measure.value_at(t, data["v(vtune)"], ref(2) + 19 * TAU)
    share_up = share_window(t, data["v(upx)"], data["v(upx_b)"], vdd)
    share_dn = share_window(t, data["v(dn)"], data["v(dn_b)"], vdd)
    tau_up = measure.share_time_constant(t, data["v(xpump.cup)"], data["v(vtune)"], share_up[0])
    tau_dn = measure.share_time_constant(t, data["v(xpump.cdn)"], data["v(vtune)"], share_dn[0])
    label = f"{round(vtune * 1000)}mv"
    up = after_up - before_up
    down = before_dn - after_dn
    return {
        f"step_up_uv_{label}": up * 1e6,
        f"step_dn_uv_{label}": down * 1e6,
        f"step_up_ratio_{label}": up / measure.ideal_up_step(vdd, before_up, cup, cint),
        f"step_dn_ratio_{label}": down / measure.ideal_dn_step(before_dn, cdn, cint),
        f"share_tau_up_ps_{label}": tau_up * 1e12,
        f"share_tau_dn_ps_{label}": tau_dn * 1e12,
        f"share_constants_up_{label}": (share_up[1] - share_up[0]) / tau_up,
        f"share_constants_dn_{label}": (share_dn[1] - share_dn[0]) / tau_dn,
        f"share_width_ps_{label}": (share_up[1] - share_up[0]) * 1e12,
    }


# Fine mode
def fine_bench(corner, vtune=0.35):
    """One refresh precharge, then upx shares in both halves without precharge.

    The share in the n-half before the refresh moves whatever the reservoir
    held at the start, so steps are counted from the refresh on.
    """
    vdd = corner["vdd"]
    stop = ref(4)
    modes = {
        "pump_en": (False, [(refx(0) + MODE_DELAY, True)]),
        "frz": (False, [(refx(0) + MODE_DELAY, True)]),
        "refresh_up": (False, [(refx(0) + MODE_DELAY, True)]),
        "slot": (False, [(refx(0) + MODE_DELAY, True), (refx(1) + MODE_DELAY, False)]),
    }
    ic = {"vtune": vtune}
    outputs = ["v(vtune)", "v(upx)", "v(up_b)", "v(dnx)", "v(dn)"]
    folder = spice.work_folder("pump_fine")
    deck = pulse_gen_deck("pump fine mode", vdd, all_taps(stop), modes, stop, ic, outputs)
    spice.run(deck, folder, "fine")
    data = waves(folder, stop)
    t = data["time"]

    precharges = settled_pulses(t, data["v(up_b)"], vdd / 2, "low")
    shares = settled_pulses(t, data["v(upx)"], vdd / 2, "high")
    if len(precharges) != 1:
        raise spice.SpiceError(f"fine mode saw {len(precharges)} precharges, expected one")
    shares = [share for share in shares if share[0] > precharges[0][1]]
    if len(shares) < 3:
        raise spice.SpiceError(f"fine mode saw {len(shares)} shares after the refresh")
    if settled_pulses(t, data["v(dnx)"], vdd / 2) or settled_pulses(t, data["v(dn)"], vdd / 2):
        raise spice.SpiceError("fine mode moved the down reservoir")
    steps = []
    for start, end in shares[:3]:
        settle = end + 2 * TAU
        steps.append(
            measure.value_at(t, data["v(vtune)"], settle)
            - measure.value_at(t, data["v(vtune)"], start - TAU)
        )
    return {
        "fine_step1_uv": steps[0] * 1e6,
        "fine_step2_uv": steps[1] * 1e6,
        "fine_step3_uv": steps[2] * 1e6,
        "fine_step_ratio": steps[1] / steps[0],
    }


# Leakage
def leak_bench(corner, vtune):
    """Reservoirs precharged and discharged once, then every switch off."""
    vdd = corner["vdd"]
    stop = ref(5)
    taps = all_taps(stop)
    taps["cp10"] = (False, [])
    taps["cn10"] = (False, [])
    modes = {
        "pump_en": (False, [(refx(0) + MODE_DELAY, True), (refx(1) - 3 * TAU, False)]),
        "early_b": (False, [(refx(0) + DECISION_DELAY, True)]),
    }
    ic = {"vtune": vtune}
    outputs = ["v(vtune)", "v(xpump.cup)", "v(xpump.cdn)"]
    folder = spice.work_folder(f"pump_leak_{round(vtune * 1000)}mv")
    deck = pulse_gen_deck("pump leakage", vdd, taps, modes, stop, ic, outputs)
    spice.run(deck, folder, "leak")
    data = waves(folder, stop)
    t = data["time"]
    label = f"{round(vtune * 1000)}mv"
    quiet = ref(2)
    drift = measure.drift_rate(t, data["v(vtune)"], quiet, stop)
    cup_drift = measure.drift_rate(t, data["v(xpump.cup)"], quiet, stop)
    cdn_drift = measure.drift_rate(t, data["v(xpump.cdn)"], quiet, stop)
    return {
        f"leak_drift_uv_per_ns_{label}": drift * 1e6 * 1e-9,
        f"leak_cup_loss_pct_{label}": 100 * -cup_drift * PERIOD / (vdd - vtune),
        f"leak_cdn_loss_pct_{label}": 100 * cdn_drift * PERIOD / vtune,
    }


# Preset
def preset_bench(corner, vtune=0.1):
    """vtune pulled from 0.1 V to the preset divider's level, switches held off."""
    vdd = corner["vdd"]
    stop = 150e-9
    held = {"up_b": True, "upx": False, "upx_b": True, "dnx": False, "dn": False, "dn_b": True}
    lines = ["* pump preset", spice.includes(["pump"]), OPTIONS, supplies(vdd)]
    for name, high in held.items():
        lines.append(driven(name, pwl(high, [], vdd, LOGIC_RAMP)))
    lines.append(driven("preset", pwl(False, [(1e-9, True)], vdd, LOGIC_RAMP)))
    lines.append("xpump up_b upx upx_b dnx dn dn_b preset vtune vdd vss pump")
    lines.append("Cvtune vtune vss {wire_cap}")
    lines.append(f".ic v(vtune)={vtune}")
    # a slow RC, so a 20 ps step is ample
    lines += [f".tran 20p {stop:.4e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata waves.dat v(vtune)", ".endc", ".end"]
    folder = spice.work_folder("pump_preset")
    spice.run("\n".join(lines), folder, "preset")
    data = waves(folder, stop)
    t = data["time"]
    final = measure.value_at(t, data["v(vtune)"], stop)
    target = vtune + (1 - np.exp(-1.0)) * (final - vtune)
    rise = crossings(t, data["v(vtune)"], target, "rise")
    if rise.size == 0:
        raise spice.SpiceError("preset did not move vtune")
    return {
        "preset_vtune_mv": final * 1e3,
        "preset_error_mv": (final - preset_level(vdd, corner["res_scale"])) * 1e3,
        "preset_tau_ns": (rise[0] - 1e-9) * 1e9,
    }


# Pulse generator
FRAMES = [
    # pump_en, frz, refresh_up, refresh_dn, slot, early_b (n-half), early_a (p-half)
    (0, 0, 0, 0, 0, 0, 0),
    (1, 0, 0, 0, 0, 0, 1),
    (1, 0, 0, 0, 0, 1, 0),
    (1, 1, 0, 0, 0, 0, 1),
    (1, 1, 1, 0, 1, 1, 0),
    (1, 1, 1, 0, 0, 0, 1),
    (1, 1, 0, 1, 1, 1, 1),
    (0, 0, 0, 0, 0, 0, 1),
]


def expected_pulses():
    """Half-period indices at which each switch must act."""
    expected = {name: [] for name in SWITCHES}
    for frame, (enable, frz, refresh_up, refresh_dn, slot, early_b, early_a) in enumerate(FRAMES):
        for half, decision, refresh_ok in ((2 * frame - 1, early_b, False), (2 * frame, early_a, True)):
            if half < 0 or not enable:
                continue
            precharge_up = (not frz and not decision) or (frz and refresh_ok and refresh_up and slot)
            precharge_dn = (not frz and decision) or (frz and refresh_ok and refresh_dn and slot)
            if precharge_up:
                expected["up_b"].append(half)
            if precharge_dn:
                expected["dnx"].append(half)
            for name in ("upx", "upx_b") if not decision else ("dn", "dn_b"):
                expected[name].append(half)
    return expected


def frame_modes():
    modes = {}
    columns = ("pump_en", "frz", "refresh_up", "refresh_dn", "slot")
    for column, name in enumerate(columns):
        edges = [(refx(frame - 1) + MODE_DELAY, bool(row[column])) for frame, row in enumerate(FRAMES)]
        modes[name] = (bool(FRAMES[0][column]), edges[1:])
    modes["early_b"] = (
        bool(FRAMES[0][5]),
        [(refx(frame - 1) + DECISION_DELAY, bool(row[5])) for frame, row in enumerate(FRAMES)][1:],
    )
    modes["early_a"] = (
        bool(FRAMES[0][6]),
        [(ref(frame) + DECISION_DELAY, bool(row[6])) for frame, row in enumerate(FRAMES)][1:],
    )
    return modes


def pulse_gen_bench(corner):
    vdd = corner["vdd"]
    stop = ref(len(FRAMES) - 1) + HALF
    ic = {"vtune": 0.35}
    outputs = [f"v({name})" for name in SWITCHES]
    folder = spice.work_folder("pulse_gen")
    deck = pulse_gen_deck("pulse generator", vdd, all_taps(stop), frame_modes(), stop, ic, outputs)
    spice.run(deck, folder, "pulse_gen")
    data = waves(folder, stop)
    t = data["time"]

    expected = expected_pulses()
    widths = {"precharge": [], "share": []}
    starts = {"precharge": [], "share": []}
    found = {}
    correct = True
    for name, active in SWITCHES.items():
        events = settled_pulses(t, data[f"v({name})"], vdd / 2, active)
        placed = measure.half_period_slots(events, FIRST_REF, HALF)
        found[name] = placed
        if [half for half, _, _ in placed] != expected[name]:
            print(f"pulse_gen: {name} acted in halves {[h for h, _, _ in placed]}, "
                  f"expected {expected[name]}", file=sys.stderr)
            correct = False
        kind = "precharge" if name in ("up_b", "dnx") else "share"
        widths[kind] += [width for _, _, width in placed]
        starts[kind] += [offset for _, offset, _ in placed]

    gaps = []
    for precharge in ("up_b", "dnx"):
        for half, offset, width in found[precharge]:
            for share in ("upx", "upx_b", "dn", "dn_b"):
                for other_half, other_offset, _ in found[share]:
                    if other_half == half:
                        gaps.append(other_offset - offset - width)
    # Gate delay only postpones a pulse. Each pulse must still open after its
    # window, stay 3 to 5 tau wide, keep half a tau from the other pulse and
    # end inside its own half period.
    for kind, earliest in (("precharge", 5 * TAU), ("share", 10 * TAU)):
        for start, width in zip(starts[kind], widths[kind]):
            if not (earliest <= start and 3 * TAU <= width <= 5 * TAU and start + width <= HALF):
                correct = False
    if not gaps or min(gaps) < 0.5 * TAU:
        correct = False
    return {
        "pulse_gen_ok": int(correct),
        "pulse_precharge_width_min_ps": min(widths["precharge"]) * 1e12,
        "pulse_precharge_width_max_ps": max(widths["precharge"]) * 1e12,
        "pulse_share_width_min_ps": min(widths["share"]) * 1e12,
        "pulse_share_width_max_ps": max(widths["share"]) * 1e12,
        "pulse_precharge_start_ps": float(np.mean(starts["precharge"])) * 1e12,
        "pulse_share_start_ps": float(np.mean(starts["share"])) * 1e12,
        "pulse_gap_min_ps": min(gaps) * 1e12,
    }


# Reference buffer
REFBUF_OUTPUTS = ("ref", "refx", "ref_ra", "refx_rb", "ref_re", "ref_rl", "refx_rs", "refl", "refxl")
INPUT_RAMP = 10e-12


def gate_loads(net, count, prefix):
    """count standard gate inputs (2-fin inverters) hung on net."""
    lines = []
    for index in range(count):
        lines.append(f"x{prefix}{index} {net} {prefix}{index}_out vdd vss inv")
        lines.append(f"C{prefix}{index}_out {prefix}{index}_out vss {{wire_cap}}")
    return lines


def clock_loads(net, count, prefix):
    """count dff_pd clock pins hung on net, data held low."""
    lines = []
    for index in range(count):
        name = f"{prefix}{index}"
        lines.append(f"x{name} vss {net} {name}_q {name}_qb vdd vss dff_pd")
        lines += [f"C{name}_q {name}_q vss {{wire_cap}}", f"C{name}_qb {name}_qb vss {{wire_cap}}"]
    return lines


def clock_edges(stop, delay=FIRST_REF):
    edges = []
    cycle = 0
    while delay + cycle * PERIOD < stop:
        edges += [(delay + cycle * PERIOD, True), (delay + cycle * PERIOD + HALF, False)]
        cycle += 1
    return edges


def refbuf_bench(corner):
    vdd = corner["vdd"]
    stop = ref(6)
    lines = ["* reference buffer", spice.includes(["refbuf"]), OPTIONS, supplies(vdd)]
    lines.append(driven("refin", pwl(False, clock_edges(stop), vdd, INPUT_RAMP)))
    # element stages at band 3 and mid-supply vtune
    lines.append(f"Vtune vtune vss {vdd / 2:.4f}")
    lines.append("xrefbuf refin " + " ".join(REFBUF_OUTPUTS) + " vtune vdd vdd vss vdd vss refbuf")
    for name in REFBUF_OUTPUTS:
        lines.append(f"C{name} {name} vss {{wire_cap}}")
    # stand-in for one delay element input: two inverter inputs
    lines += gate_loads("ref", 2, "line_p")
    lines += gate_loads("refx", 2, "line_n")
    lines += clock_loads("ref_ra", 1, "bbpd_a")
    lines += clock_loads("refx_rb", 1, "bbpd_b")
    lines += clock_loads("ref_re", 1, "monitor_early")
    lines += clock_loads("ref_rl", 1, "monitor_late")
    lines += gate_loads("refx_rs", 1, "sticky")
    lines += gate_loads("refl", 3, "deser")
    lines += gate_loads("refxl", 6, "divider")
    # The band varactors of the element stages leave the operating point
    # singular, so the run starts from zero like the line bench.
    lines += [f".tran 0.5p {stop:.4e} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata waves.dat v(refin) " + " ".join(f"v({n})" for n in REFBUF_OUTPUTS),
              ".endc", ".end"]
    folder = spice.work_folder("refbuf")
    spice.run("\n".join(lines), folder, "refbuf")
    data = waves(folder, stop)
    t = data["time"]
    settled = ref(2)
    level = vdd / 2

    def delay(source, target, edge="rise"):
        return measure.paired_delay(t, data[f"v({source})"], data[f"v({target})"], level,
                                    edge, edge, settled)

    rise = measure.transition_time(t, data["v(ref)"], vdd, "rise")
    replica = delay("ref", "ref_ra")
    reference = reference_tap_buffer(corner, rise)
    return {
        "refbuf_skew_ps": measure.crossing_skew(t, data["v(ref)"], data["v(refx)"], level, settled) * 1e12,
        "refbuf_delta_ps": (measure.differential_duty(t[t >= settled], data["v(ref)"][t >= settled],
                                                      data["v(refx)"][t >= settled]) - 0.5) * PERIOD * 1e12,
        "refbuf_duty_pct": 100 * measure.duty_cycle(t[t >= settled], data["v(ref)"][t >= settled], level),
        "refbuf_delay_ps": delay("refin", "ref") * 1e12,
        "ref_rise_ps": rise * 1e12,
        "replica_delay_ps": replica * 1e12,
        "replica_b_delay_ps": delay("refx", "refx_rb") * 1e12,
        "replica_monitor_delay_ps": delay("ref", "ref_re") * 1e12,
        "replica_monitor_late_delay_ps": delay("ref", "ref_rl") * 1e12,
        "tap_buffer_delay_ps": reference * 1e12,
        "replica_error_ps": (replica - reference) * 1e12,
        "refl_delay_ps": delay("ref", "refl") * 1e12,
        "refxl_delay_ps": delay("refx", "refxl") * 1e12,
    }


def reference_tap_buffer(corner, rise):
    """Delay of a lone tap_buffer fed with the edge rate of ref, same load as ref_ra."""
    vdd = corner["vdd"]
    stop = ref(3)
    ramp = rise / 0.6
    lines = ["* tap buffer reference", spice.includes(), OPTIONS, supplies(vdd)]
    lines.append(driven("tap", pwl(False, clock_edges(stop), vdd, ramp), "100"))
    lines.append("xbuffer tap out vdd vss tap_buffer")
    lines.append("Cout out vss {wire_cap}")
    lines += clock_loads("out", 1, "bbpd")
    lines += [f".tran 0.5p {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata waves.dat v(tap) v(out)", ".endc", ".end"]
    folder = spice.work_folder("tap_buffer_reference")
    spice.run("\n".join(lines), folder, "reference")
    data = waves(folder, stop)
    return measure.paired_delay(data["time"], data["v(tap)"], data["v(out)"], vdd / 2, after=ref(1))


def main():
    began = time.monotonic()
    corner = spice.corner_params()
    parameters = pump_parameters()
    jobs = [lambda v=v: step_bench(corner, parameters, v) for v in VTUNE_POINTS]
    jobs += [lambda: fine_bench(corner), lambda: pulse_gen_bench(corner)]
    jobs += [lambda v=v: leak_bench(corner, v) for v in (0.1, 0.6)]
    jobs += [lambda: refbuf_bench(corner), lambda: preset_bench(corner)]
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for result in pool.map(lambda job: job(), jobs):
            figures |= result
    figures["pump_bench_seconds"] = time.monotonic() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
