#!/usr/bin/env python3
"""Refresh grants at swept delays from clk_logic, precharges counted at one corner."""

import os
import sys
import time

from damtap import refresh, spice
from damtap.measure import MeasureError, cpu_seconds


def sides():
    """Refresh sides to run, up unless DAMTAP_REFRESH_SIDES names others (up, dn or both)."""
    names = os.environ.get("DAMTAP_REFRESH_SIDES", "up").replace(",", " ").split()
    if not names or any(name not in ("up", "dn") for name in names):
        raise MeasureError(f"DAMTAP_REFRESH_SIDES must name up, dn or both, not {names!r}")
    return names


def main():
    began = time.monotonic()
    spice.lower_priority()
    corner = spice.corner_params()
    folder = spice.work_folder("refresh")
    delays = [value * 1e-12 for value in refresh.DELAYS_PS]

    timing = refresh.logic_clock_timing(folder, corner)
    figures = {
        "clk_logic_after_tap_ps": timing["clk_logic"] * 1e12,
        "slot_rise_after_tap_ps": timing["slot_rise"] * 1e12,
        "slot_fall_after_tap_ps": timing["slot_fall"] * 1e12,
    }

    grants = {}
    rest_peak = 0.0
    for side in sides():
        results = refresh.grant_sweep(folder, corner, delays, timing, side)
        reference = results[0]["step"]
        for result in results:
            label = f"{side}_{round(result['delay'] * 1e12)}ps"
            figures[f"full_{label}"] = result["full"]
            figures[f"partial_{label}"] = result["partial"]
            figures[f"peak_{label}"] = max(result["peaks"], default=0.0)
            figures[f"switch_pulses_{label}"] = result["switch_pulses"]
            figures[f"step_uv_{label}"] = result["step"] * 1e6
            figures[f"step_ratio_{label}"] = result["step"] / reference
            rest_peak = max(rest_peak, result["rest_peak"])
            counts = (result["full"], result["partial"])
            grants[result["delay"]] = refresh.worse(grants.get(result["delay"], counts), counts)
    judged = refresh.refresh_figures({round(delay * 1e12, 3): counts for delay, counts in grants.items()},
                                     round(refresh.DELAY_BOUND * 1e12, 3))
    if rest_peak >= refresh.PARTIAL:
        raise MeasureError(f"the reservoir moves {rest_peak:.2f} of its swing at rest, so no count holds")
    figures["rest_peak"] = rest_peak
    figures["refresh_single_max_delay_ps"] = judged["single_max_delay"]
    figures["refresh_double_count"] = judged["double_count"]
    figures["refresh_missed_count"] = judged["missed_count"]
    figures["refresh_delay_ok"] = judged["delay_ok"]
    figures["refresh_bench_seconds"] = time.monotonic() - began
    figures["refresh_bench_cpu_seconds"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError) as failure:
        print(f"refresh bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
