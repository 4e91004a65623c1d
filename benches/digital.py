"""Block benches of bbpd, div4, deser4 and monitor, with the fit of the settling-run stand-ins."""

import sys
import time

import numpy as np

from damtap import digital, spice


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    start = time.time()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_folder("digital")

    # div4: division and slot width
    _, data = digital.run_deck(digital.div4_deck(), folder / "div4")
    div4 = digital.div4_figures(data, vdd)
    div4_measured = digital.div4_measured(data, vdd)
    report("div4_ok", div4["ok"])
    report("div4_ratio", div4["ratio"])
    report("div4_slot_error_periods", div4["slot_error"])
    report("div4_logic_delay_ps", div4["logic_delay"] * 1e12)
    report("div4_slot_delay_ps", div4["slot_delay"] * 1e12)
    report("div4_cin_clk_ff", div4["cin_clk"] * 1e15)

    # deser4: known bit pattern on both clock phases, div4 making clk_logic
    _, data = digital.run_deck(digital.deser4_deck(), folder / "deser4")
    deser4 = digital.deser4_measured(data, vdd)
    report("deser4_ok", deser4["ok"])
    report("deser4_words_checked", deser4["words"])
    report("deser4_word_delay_ps", deser4["word_delay"] * 1e12)
    report("deser4_load_margin_ps", deser4["load_margin"] * 1e12)
    report("deser4_cin_early_ff", deser4["cin_early"] * 1e15)
    report("deser4_cin_clk_ff", deser4["cin_clk"] * 1e15)
    report("deser4_cin_logic_ff", deser4["cin_logic"] * 1e15)

    # bbpd: decision sign with data 5 ps before and after the clock
    _, data = digital.run_deck(digital.bbpd_deck(digital.BBPD_SKEWS), folder / "bbpd")
    decisions = digital.bbpd_decisions(data, vdd)
    expected = (np.array(digital.BBPD_SKEWS) < 0).astype(int)
    sign_ok = all(
        np.array_equal(decisions[name], expected[: decisions[name].size]) for name in ("early_a", "early_b")
    )
    report("bbpd_sign_ok", int(sign_ok))

    # bbpd: aperture offset after a 0 and after a 1
    offsets = {}
    for prior in (0, 1):
        offset, _ = digital.bbpd_offset(folder / f"offset_after_{prior}", vdd, prior=prior)
        offsets[prior] = offset
        report(f"bbpd_offset_after_{prior}_ps", offset * 1e12)
    worst = max(offsets.values(), key=abs)
    report("bbpd_offset_ps", worst * 1e12)
    report("bbpd_hysteresis_ps", (offsets[1] - offsets[0]) * 1e12)

    # monitor: misses at +-25 ps, none at +-5 ps
    _, data = digital.run_deck(digital.monitor_deck(), folder / "monitor")
    hits = digital.monitor_hits(data, vdd)
    print(f"monitor lol_hit per logic cycle: {hits}, expected {digital.MONITOR_EXPECTED}")
    report("monitor_ok", int(hits == digital.MONITOR_EXPECTED))
    report("monitor_local_lag_ps", digital.local_lag(data, vdd) * 1e12)

    # stand-ins for the settling run
    fit = digital.fit_standins(folder / "standins", {"div4": div4_measured, "deser4": deser4})
    report("div4_standin_error_ps", fit["div4_standin_error_ps"])
    report("deser4_standin_error_ps", fit["deser4_standin_error_ps"])
    print("stand-in parameters:")
    print(digital.standin_params_spice(fit["params"]), end="")

    report("digital_seconds", time.time() - start)
    failed = [name for name, ok in (("div4", div4["ok"]), ("deser4", deser4["ok"]), ("bbpd", sign_ok),
                                    ("monitor", hits == digital.MONITOR_EXPECTED)) if not ok]
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
