import numpy as np
import pytest

from damtap.line_mismatch import (balance_point, cycle_spacings, detector_skew, expected_flip, inner_sigma, line_setting,
                                  pair_names, probe_gain, spacing_statistics, with_line_parameters)
from damtap.measure import MeasureError

PERIOD = 500e-12
TAU = PERIOD / 32
VDD = 0.7
EDGE = 4e-12
T = np.arange(0, 3 * PERIOD, 0.1e-12)


def clock(first_rise):
    """Square wave of the period whose rising edges cross vdd/2 at first_rise + k T."""
    x = (T - first_rise + EDGE / 2) % PERIOD
    rising = np.clip(x / EDGE, 0, 1)
    falling = np.clip(1 - (x - PERIOD / 2) / EDGE, 0, 1)
    return VDD * np.where(x < PERIOD / 2, rising, falling)


def phase_waves(offsets):
    """Phase j rises at 100 ps + j tau + offsets[j]."""
    waves = {"time": T}
    for j in range(32):
        waves[f"v(ph{j})"] = clock(100e-12 + j * TAU + offsets[j])
    return waves


def seeds_with(errors_by_pair, seeds=30):
    """Rows of spacings with the given per-seed errors on some pairs, each spread back over the other 31."""
    gaps = np.full((seeds, 32), TAU)
    for pair, errors in errors_by_pair.items():
        others = [j for j in range(32) if j != pair]
        gaps[:, pair] += errors
        gaps[:, others] -= np.asarray(errors)[:, None] / 31
    return gaps


def alternating(mean, half_spread, seeds=30):
    return mean + half_spread * np.where(np.arange(seeds) % 2 == 0, 1.0, -1.0)


def test_pair_names_follow_the_spacings_with_both_wraps():
    names = pair_names()
    assert len(names) == 32
    assert names[0] == "p1-p2" and names[14] == "p15-p16"
    assert names[15] == "p16-n1" and names[16] == "n1-n2"
    assert names[31] == "n16-p1"


def test_known_mean_and_sigma():
    # pair 4: mean +0.4 ps, +-0.3 ps about it; the other pairs share the opposite
    gaps = seeds_with({4: alternating(0.4e-12, 0.3e-12)})
    statistics = spacing_statistics(gaps, PERIOD)
    sigma = 0.3e-12 * np.sqrt(30 / 29)
    assert statistics["mean"][4] == pytest.approx(0.4e-12, abs=1e-18)
    assert statistics["sigma"][4] == pytest.approx(sigma, rel=1e-9)
    assert statistics["figure"][4] == pytest.approx(0.4e-12 + 3 * sigma, rel=1e-9)
    assert statistics["mean"][5] == pytest.approx(-0.4e-12 / 31, abs=1e-18)
    assert statistics["figure"][5] == pytest.approx(statistics["figure"][4] / 31, rel=1e-9)
    assert statistics["worst"] == 4
    assert statistics["seeds"] == 30


def test_a_tie_goes_to_the_first_pair():
    spread = alternating(0.2e-12, 0.3e-12)
    assert spacing_statistics(seeds_with({6: spread, 22: spread}), PERIOD)["worst"] == 6


def test_worst_pair_in_both_orders():
    small, large = alternating(0.1e-12, 0.2e-12), alternating(0.1e-12, 0.5e-12)
    assert spacing_statistics(seeds_with({3: large, 20: small}), PERIOD)["worst"] == 3
    assert spacing_statistics(seeds_with({3: small, 20: large}), PERIOD)["worst"] == 20
    # the wraps are pairs like the rest
    assert spacing_statistics(seeds_with({31: large, 20: small}), PERIOD)["worst"] == 31
    assert spacing_statistics(seeds_with({15: large, 20: small}), PERIOD)["worst"] == 15


def test_a_negative_mean_counts_by_its_size():
    # pair 8 runs 1 ps short and pair 9 1 ps long, pair 20 0.5 ps long, all with the same spread
    gaps = seeds_with({8: alternating(-1e-12, 0.1e-12), 20: alternating(0.5e-12, 0.1e-12)})
    statistics = spacing_statistics(gaps, PERIOD)
    mean = -1e-12 - 0.5e-12 / 31
    assert statistics["mean"][8] == pytest.approx(mean, abs=1e-18)
    assert statistics["figure"][8] == pytest.approx(-mean + 3 * 0.1e-12 * np.sqrt(30 / 29), rel=1e-9)
    assert statistics["worst"] == 8


def test_bad_spacings_fail():
    good = seeds_with({4: alternating(0.4e-12, 0.3e-12)})
    with pytest.raises(MeasureError):
        spacing_statistics(good[:1], PERIOD)
    with pytest.raises(MeasureError):
        spacing_statistics(good[:, :31], PERIOD)
    with pytest.raises(MeasureError):
        spacing_statistics(good[0], PERIOD)
    with pytest.raises(MeasureError):
        spacing_statistics([], PERIOD)
    with pytest.raises(MeasureError):
        spacing_statistics(good, 0.0)
    garbled = good.copy()
    garbled[3, 7] = np.nan
    with pytest.raises(MeasureError):
        spacing_statistics(garbled, PERIOD)
    # two edges out of order give one negative spacing
    swapped = good.copy()
    swapped[2, 6], swapped[2, 7] = -2e-12, 2 * TAU + 2e-12
    with pytest.raises(MeasureError):
        spacing_statistics(swapped, PERIOD)
    # a missing edge leaves a row that does not add up to the period
    missing = good.copy()
    missing[5, 12] = 0.5 * TAU
    with pytest.raises(MeasureError):
        spacing_statistics(missing, PERIOD)
    with pytest.raises(MeasureError):
        spacing_statistics(good, 2 * PERIOD)


def test_cycle_spacings_known_edges():
    offsets = np.zeros(32)
    offsets[5] = 1.0e-12
    offsets[31] = -0.6e-12
    gaps = cycle_spacings(phase_waves(offsets), VDD, PERIOD, [50e-12, 550e-12])
    expected = np.full(32, TAU)
    expected[4] += 1.0e-12
    expected[5] -= 1.0e-12
    expected[30] -= 0.6e-12
    expected[31] += 0.6e-12
    assert gaps.shape == (2, 32)
    assert gaps[0] == pytest.approx(expected, abs=0.02e-12)
    assert gaps[1] == pytest.approx(expected, abs=0.02e-12)


def test_cycle_spacings_show_swapped_phases_as_a_negative_spacing():
    waves = phase_waves(np.zeros(32))
    waves["v(ph9)"], waves["v(ph10)"] = waves["v(ph10)"], waves["v(ph9)"]
    gaps = cycle_spacings(waves, VDD, PERIOD, [50e-12])
    assert gaps[0][9] == pytest.approx(-TAU, abs=0.02e-12)
    with pytest.raises(MeasureError):
        spacing_statistics(np.vstack([gaps, gaps]), PERIOD)


def test_cycle_spacings_missing_or_flat_phase_fails():
    waves = phase_waves(np.zeros(32))
    del waves["v(ph17)"]
    with pytest.raises(MeasureError):
        cycle_spacings(waves, VDD, PERIOD, [50e-12])
    waves = phase_waves(np.zeros(32))
    waves["v(ph17)"] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        cycle_spacings(waves, VDD, PERIOD, [50e-12])


def balance_waves(error, early_high):
    return {
        "time": T,
        "v(ref)": clock(100e-12),
        "v(xline.n16)": clock(100e-12 + error),
        "v(early_a)": np.full_like(T, VDD if early_high else 0.0),
    }


def test_balance_point_reads_the_error_and_the_decision():
    error, fast, when = balance_point(balance_waves(1.5e-12, False), VDD, PERIOD)
    assert error == pytest.approx(1.5e-12, abs=0.02e-12)
    assert fast is False
    assert when == pytest.approx(100e-12 + 2 * PERIOD + PERIOD / 4, abs=0.02e-12)
    error, fast, _ = balance_point(balance_waves(-2.0e-12, True), VDD, PERIOD)
    assert error == pytest.approx(-2.0e-12, abs=0.02e-12)
    assert fast is True


def test_balance_point_missing_waveform_or_short_run_fails():
    waves = balance_waves(1.5e-12, False)
    del waves["v(early_a)"]
    with pytest.raises(MeasureError):
        balance_point(waves, VDD, PERIOD)
    waves = balance_waves(1.5e-12, False)
    short = {key: value[T < 100e-12 + 2 * PERIOD + 50e-12] for key, value in waves.items()}
    with pytest.raises(MeasureError):
        balance_point(short, VDD, PERIOD)


def skew_waves(error, ref_delay, tap_delay):
    waves = balance_waves(error, False)
    waves["v(ref_ra)"] = clock(100e-12 + ref_delay)
    waves["v(cn16)"] = clock(100e-12 + error + tap_delay)
    return waves


def test_detector_skew_known_answer_in_both_orders():
    assert detector_skew(skew_waves(1.5e-12, 20e-12, 23e-12), VDD, PERIOD) == pytest.approx(3e-12, abs=0.02e-12)
    assert detector_skew(skew_waves(-2.0e-12, 23e-12, 20e-12), VDD, PERIOD) == pytest.approx(-3e-12, abs=0.02e-12)


def test_detector_skew_does_not_follow_the_error():
    assert detector_skew(skew_waves(8e-12, 20e-12, 20e-12), VDD, PERIOD) == pytest.approx(0.0, abs=0.02e-12)


def test_detector_skew_missing_flat_or_inverted_tap_fails():
    waves = skew_waves(1.5e-12, 20e-12, 23e-12)
    del waves["v(cn16)"]
    with pytest.raises(MeasureError):
        detector_skew(waves, VDD, PERIOD)
    waves = skew_waves(1.5e-12, 20e-12, 23e-12)
    waves["v(ref_ra)"] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        detector_skew(waves, VDD, PERIOD)
    # an inverting buffer puts the nearest rising edge half a period away
    waves = skew_waves(1.5e-12, 20e-12, 23e-12 + PERIOD / 2)
    with pytest.raises(MeasureError):
        detector_skew(waves, VDD, PERIOD)


def test_expected_flip_moves_against_the_skew():
    assert expected_flip(-0.2, 0.1, 1.6) == pytest.approx(-1.7)
    assert expected_flip(-0.2, 1.6, 0.1) == pytest.approx(1.3)
    with pytest.raises(MeasureError):
        expected_flip(-0.2, float("nan"), 0.1)


def test_probe_gain_known_slope_in_either_order():
    probes = [(0.23, 4.0, False), (0.25, 0.0, True), (0.24, 2.0, False)]
    assert probe_gain(probes) == pytest.approx(200.0)
    assert probe_gain(probes[::-1]) == pytest.approx(200.0)


def test_probe_gain_rising_error_one_vtune_or_nan_fails():
    with pytest.raises(MeasureError):
        probe_gain([(0.23, 0.0, True), (0.25, 4.0, False)])
    with pytest.raises(MeasureError):
        probe_gain([(0.23, 0.0, True), (0.23, 4.0, False)])
    with pytest.raises(MeasureError):
        probe_gain([(0.23, float("nan"), True), (0.25, 4.0, False)])


def test_cycle_spacings_from_another_first_phase_keep_their_order():
    offsets = np.zeros(32)
    offsets[16] = 2e-12
    waves = phase_waves(offsets)
    from_p1 = cycle_spacings(waves, VDD, PERIOD, [50e-12])[0]
    from_n1 = cycle_spacings(waves, VDD, PERIOD, [50e-12], first=16)[0]
    assert from_n1 == pytest.approx(from_p1, abs=0.02e-12)
    assert from_n1[15] == pytest.approx(TAU + 2e-12, abs=0.02e-12)
    assert from_n1[16] == pytest.approx(TAU - 2e-12, abs=0.02e-12)
    with pytest.raises(MeasureError):
        cycle_spacings(waves, VDD, PERIOD, [50e-12], first=32)


def test_netlist_includes_are_read_in_and_a_missing_one_fails(tmp_path):
    from damtap import spice
    from damtap.spice import read_in

    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inv.spice").write_text(".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt\n.ends\n")
    (tmp_path / "list.spice").write_text('* cells\n.include "cells/inv.spice"\n')
    text = read_in(tmp_path / "list.spice")
    assert ".subckt inv a y vdd vss" in text and ".include" not in text
    (tmp_path / "broken.spice").write_text('.include "cells/nand2.spice"\n')
    with pytest.raises(spice.SpiceError):
        read_in(tmp_path / "broken.spice")


def test_search_target_doubles_its_step_while_one_side_is_open():
    from damtap.line_mismatch import search_target

    # fast at -0.7 and 0.1 ps: steps of 0.4 and then 0.8 ps past the largest fast error
    assert search_target([(0.26, -0.7, True)], 0.5, -0.35) == pytest.approx(-0.15)
    assert search_target([(0.26, -0.7, True), (0.25, 0.1, True)], 0.5, -0.35) == pytest.approx(0.9)
    assert search_target([(0.26, -0.7, True), (0.25, 0.1, True), (0.24, 0.9, True)], 0.5, -0.35) == pytest.approx(2.5)
    # the same the other way, slow probes stepping down
    assert search_target([(0.24, 0.5, False)], 0.5, -0.35) == pytest.approx(-0.55)
    assert search_target([(0.24, 0.5, False), (0.25, -0.3, False)], 0.5, -0.35) == pytest.approx(-1.1)


def test_search_target_steps_through_a_wide_bracket_from_the_latest_side():
    from damtap.line_mismatch import search_target

    # slow far above, then fast twice in a row just below the expected flip
    probes = [(0.237, 5.65, False), (0.260, -0.68, True)]
    assert search_target(probes, 0.5, -0.35) == pytest.approx(-0.28)
    probes.append((0.259, -0.30, True))
    assert search_target(probes, 0.5, -0.35) == pytest.approx(0.5)
    probes.append((0.257, 0.48, True))
    assert search_target(probes, 0.5, -0.35) == pytest.approx(2.08)
    # a step never passes the middle of the bracket
    assert search_target([(0.237, 1.0, False), (0.260, -3.0, True), (0.25, -2.6, True), (0.24, -1.8, True)],
                         0.5, -0.35) == pytest.approx(-0.4)
    # the same from the slow side
    probes = [(0.237, -5.0, True), (0.230, 0.5, False), (0.232, 0.1, False)]
    assert search_target(probes, 0.5, -0.35) == pytest.approx(-0.7)


def test_search_target_halves_a_narrow_bracket_and_stops():
    from damtap.line_mismatch import search_target

    assert search_target([(0.26, -0.7, True), (0.25, 0.1, False)], 0.5, -0.35) == pytest.approx(-0.3)
    assert search_target([(0.26, -0.9, True), (0.25, 0.7, False)], 0.5, -0.35) == pytest.approx(-0.1)
    assert search_target([(0.26, -0.3, True), (0.25, 0.1, False)], 0.5, -0.35) is None
    with pytest.raises(MeasureError):
        search_target([(0.26, 0.3, True), (0.25, -0.1, False)], 0.5, -0.35)
    with pytest.raises(MeasureError):
        search_target([], 0.5, -0.35)


def test_inner_sigma_leaves_out_the_wraps():
    spread = np.array([1.0, -1.0] * 15) * 1e-12
    sigma = np.std(spread, ddof=1)
    names = pair_names()
    gaps = np.full((30, 32), TAU)
    gaps[:, names.index("p16-n1")] += 10 * spread
    gaps[:, names.index("n16-p1")] -= 10 * spread
    gaps[:, 5] += spread
    gaps[:, 6] -= spread
    mean, largest = inner_sigma(gaps, PERIOD)
    assert largest == pytest.approx(sigma, rel=1e-9)
    assert mean == pytest.approx(2 * sigma / 30, rel=1e-9)


def test_inner_sigma_picks_the_largest_in_both_orders():
    spread = np.array([1.0, -1.0] * 15) * 1e-12
    sigma = np.std(spread, ddof=1)
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        gaps = np.full((30, 32), TAU)
        gaps[:, 3] += first * spread
        gaps[:, 4] -= first * spread
        gaps[:, 20] += second * spread
        gaps[:, 21] -= second * spread
        assert inner_sigma(gaps, PERIOD)[1] == pytest.approx(2 * sigma, rel=1e-9)


def test_inner_sigma_bad_spacings_fail():
    with pytest.raises(MeasureError):
        inner_sigma(np.full((1, 32), TAU), PERIOD)
    with pytest.raises(MeasureError):
        inner_sigma(np.full((4, 31), TAU), PERIOD)


def test_line_setting_reads_values_and_refuses_garble():
    assert line_setting("none") == {}
    assert line_setting("ring_r=4500,buffer_ring_r=1.5k") == {"ring_r": "4500", "buffer_ring_r": "1.5k"}
    for bad in ("", "ring_r", "ring_r=", "ring_r=4k5", "4500=ring_r", "ring_r=4500;rm"):
        with pytest.raises(MeasureError):
            line_setting(bad)


def test_with_line_parameters_reaches_the_top_line_instance_only():
    text = "\n".join([
        ".subckt line ref refx vdd vss",
        "xline ref refx p1 n1 vdd vss delay_line",
        ".ends",
        "xline ref refx ph0 vdd 0 line",
        "xbbpd a b c d bbpd",
    ])
    lines = with_line_parameters(text, {"ring_r": "4500"}).splitlines()
    assert lines[1] == "xline ref refx p1 n1 vdd vss delay_line"
    assert lines[3] == "xline ref refx ph0 vdd 0 line ring_r=4500"
    assert with_line_parameters(text, {}) == text
    with pytest.raises(MeasureError):
        with_line_parameters("xbbpd a b c d bbpd", {"ring_r": "4500"})
    with pytest.raises(MeasureError):
        with_line_parameters(text + "\nxline ref refx ph0 vdd 0 line", {})


def bench_module():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "line_mismatch.py"
    spec = importlib.util.spec_from_file_location("line_mismatch_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("arguments", [["--seeds", "31"], ["--seeds", "2"], ["--seeds", "ten"], ["--workers", "0"]])
def test_bench_refuses_a_seed_count_outside_the_list_or_no_workers(arguments):
    with pytest.raises(SystemExit) as stopped:
        bench_module().main(arguments)
    assert stopped.value.code == 2
