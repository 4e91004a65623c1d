import numpy as np
import pytest

from damtap import skew, spice
from damtap.measure import MeasureError

VDD = 0.7
STEP = 0.05e-12
PERIOD = skew.PERIOD


def wave(edges, stop, rise=10e-12, step=STEP):
    """Logic wave from 0: edges alternate rise and fall, times at vdd/2."""
    t = np.arange(0, stop, step)
    level = 0.0
    v = np.zeros_like(t)
    for edge in edges:
        target = 1.0 - level
        share = np.clip((t - (edge - rise / 2)) / rise, 0, 1)
        v = np.where(t >= edge - rise / 2, level + (target - level) * share, v)
        level = target
    return t, VDD * v


def clock(delay, stop, period=PERIOD):
    edges = []
    k = 0
    while delay + k * period < stop:
        edges += [delay + k * period, delay + k * period + period / 2]
        k += 1
    return wave(edges, stop)


def run_data(pin_delays, outputs=None, stop=1.2e-9):
    """Waves of one run: refin, each flop's clock pin delayed from it, data rising once, outputs."""
    t, refin = clock(skew.DELAY, stop)
    data = {"time": t, "v(refin)": refin}
    for flop in skew.FLOPS:
        data[f"v({skew.CLOCK_PINS[flop]})"] = clock(skew.DELAY + pin_delays[flop], stop)[1]
        data[f"v({skew.DATA_PINS[flop]})"] = wave([700e-12], stop)[1]
        edges = [] if outputs is None or not outputs[flop] else [650e-12]
        data[f"v({skew.OUTPUTS[flop]})"] = wave(edges, stop)[1]
    return data


# bisection of every flop at once

FLIPS = {"detector": 0.3e-12, "early": 3.2e-12, "late": -0.7e-12}


def deciding(flips, calls=None):
    def decide(points):
        if calls is not None:
            calls.append(dict(points))
        return {flop: int(points[flop] < flips[flop]) for flop in points}
    return decide


def test_parallel_flips_find_each_flip():
    brackets = {flop: (-4e-12, 4e-12) for flop in skew.FLOPS}
    calls = []
    found = skew.parallel_flips(deciding(FLIPS, calls), brackets, 0.05e-12)
    for flop in skew.FLOPS:
        assert found[flop] == pytest.approx(FLIPS[flop], abs=0.05e-12)
    # 8 ps down to 0.05 ps takes 8 shared runs
    assert len(calls) == 8


def test_parallel_flips_keep_each_flop_on_its_own_bracket():
    brackets = {"detector": (-1e-12, 1e-12), "early": (2e-12, 4e-12), "late": (-2e-12, 0.0)}
    found = skew.parallel_flips(deciding(FLIPS), brackets, 0.02e-12)
    assert skew.skews(found)["early"] == pytest.approx(2.9e-12, abs=0.04e-12)
    assert skew.skews(found)["late"] == pytest.approx(-1.0e-12, abs=0.04e-12)


def test_parallel_flips_check_the_end_that_was_never_read():
    # every midpoint reads 0 for the late flop, so its early end is run once more
    calls = []
    flips = dict(FLIPS, late=-3.99e-12)
    found = skew.parallel_flips(deciding(flips, calls), {flop: (-4e-12, 4e-12) for flop in skew.FLOPS}, 0.05e-12)
    assert found["late"] == pytest.approx(-3.99e-12, abs=0.05e-12)
    assert calls[-1]["late"] == -4e-12


def test_parallel_flips_fail_on_a_flip_outside_the_bracket():
    with pytest.raises(MeasureError, match="no flip of early"):
        skew.parallel_flips(deciding(FLIPS), {flop: (-1e-12, 1e-12) for flop in skew.FLOPS}, 0.05e-12)


def test_parallel_flips_fail_on_a_swapped_sense():
    def backwards(points):
        return {flop: int(points[flop] > FLIPS[flop]) for flop in points}

    with pytest.raises(MeasureError, match="no flip"):
        skew.parallel_flips(backwards, {flop: (-4e-12, 4e-12) for flop in skew.FLOPS}, 0.05e-12)


@pytest.mark.parametrize("answers", [{"detector": 2, "early": 0, "late": 1}, {"detector": 1, "early": 0}])
def test_parallel_flips_fail_on_a_garbled_decision(answers):
    with pytest.raises(MeasureError):
        skew.parallel_flips(lambda points: answers, {flop: (-1e-12, 1e-12) for flop in skew.FLOPS}, 0.1e-12)


def test_parallel_flips_reject_a_reversed_bracket():
    with pytest.raises(MeasureError, match="early < late"):
        skew.parallel_flips(deciding(FLIPS), {"detector": (1e-12, -1e-12)}, 0.1e-12)


# figures

def test_skews_are_window_less_detector():
    values = skew.skews({"detector": 10e-12, "early": 13e-12, "late": 9.5e-12})
    assert values["early"] == pytest.approx(3e-12)
    assert values["late"] == pytest.approx(-0.5e-12)


def test_skews_need_every_flop():
    with pytest.raises(MeasureError, match="detector"):
        skew.skews({"early": 1.0, "late": 2.0})
    with pytest.raises(MeasureError, match="late"):
        skew.skews({"detector": 1.0, "early": 2.0})


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.5], -0.5), ([-0.5, 0.1], -0.5), ([0.4, -0.2], 0.4), ([-0.2, 0.4], 0.4)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert skew.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("inf")]])
def test_worst_fails_on_nothing_or_non_finite(values):
    with pytest.raises(MeasureError):
        skew.worst(values)


def test_monitor_offsets_move_the_detector_offset_by_the_skew():
    # xearly trips after a 1 (flip at +0.1 ps), xlate after a 0 (-0.1 ps)
    offsets = skew.monitor_offsets(-0.1e-12, 0.1e-12, {"early": 3e-12, "late": -0.4e-12})
    assert offsets["early"] == pytest.approx(3.1e-12)
    assert offsets["late"] == pytest.approx(-0.5e-12)


def test_monitor_offsets_fail_on_a_missing_or_garbled_skew():
    with pytest.raises(MeasureError, match="late"):
        skew.monitor_offsets(0.0, 0.0, {"early": 1e-12})
    with pytest.raises((MeasureError, ValueError)):
        skew.monitor_offsets(0.0, 0.0, {"early": "slow", "late": 0.0})
    with pytest.raises(MeasureError):
        skew.monitor_offsets(float("nan"), 0.0, {"early": 0.0, "late": 0.0})
    with pytest.raises(MeasureError):
        skew.monitor_offsets(0.0, float("inf"), {"early": 0.0, "late": 0.0})


# reading a run

def test_test_clock_edges_take_each_pin_on_the_test_edge():
    delays = {"detector": 96e-12, "early": 99e-12, "late": 98.5e-12}
    edges = skew.test_clock_edges(run_data(delays), VDD)
    for flop, delay in delays.items():
        assert edges[flop] == pytest.approx(skew.DELAY + skew.TEST_EDGE * PERIOD + delay, abs=0.01e-12)


def test_test_clock_edges_fail_without_a_pin_edge():
    data = run_data({"detector": 96e-12, "early": 99e-12, "late": 99e-12})
    data["v(ref_ra)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="ref_ra"):
        skew.test_clock_edges(data, VDD)


def test_test_clock_edges_fail_on_a_short_run():
    data = run_data({"detector": 96e-12, "early": 99e-12, "late": 99e-12}, stop=300e-12)
    with pytest.raises(MeasureError, match="reference edges"):
        skew.test_clock_edges(data, VDD)


def test_decisions_read_each_output():
    data = run_data({flop: 96e-12 for flop in skew.FLOPS}, outputs={"detector": 1, "early": 0, "late": 1})
    clocks = {flop: 600e-12 for flop in skew.FLOPS}
    assert skew.decisions(data, VDD, clocks, after=100e-12) == {"detector": 1, "early": 0, "late": 1}


def test_decisions_fail_on_an_undecided_output():
    data = run_data({flop: 96e-12 for flop in skew.FLOPS})
    data["v(xmonitor.late)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(MeasureError, match="undecided"):
        skew.decisions(data, VDD, {flop: 600e-12 for flop in skew.FLOPS}, after=100e-12)


def test_data_edges_need_one_rise():
    data = run_data({flop: 96e-12 for flop in skew.FLOPS})
    assert skew.data_edges(data, VDD)["early"] == pytest.approx(700e-12, abs=0.01e-12)
    data["v(n15)"] = wave([300e-12, 400e-12, 700e-12], 1.2e-9)[1]
    with pytest.raises(MeasureError, match="n15 rises 2 times"):
        skew.data_edges(data, VDD)


# crossing header and deck

HEADER = "* ss\n.include /models/7nm_SS.pm\n.option seed=1 \n.temp 125\n.param vdd=0.665\n.param cap_scale=1.15\n"


def test_crossing_header_sets_temperature_and_supply(tmp_path):
    original = tmp_path / "header.spice"
    original.write_text(HEADER)
    path = skew.crossing_header(tmp_path / "cold", -40.0, 0.665, original)
    text = path.read_text()
    assert ".temp -40\n" in text and ".param vdd=0.665\n" in text
    assert ".include /models/7nm_SS.pm" in text and ".param cap_scale=1.15" in text
    assert ".temp 125" not in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER + ".temp 27\n",
                                  HEADER.replace(".param vdd=0.665\n", "")])
def test_crossing_header_fails_without_exactly_one_of_each(tmp_path, text):
    original = tmp_path / "header.spice"
    original.write_text(text)
    with pytest.raises(spice.SpiceError, match="not one of each"):
        skew.crossing_header(tmp_path / "cold", -40.0, 0.665, original)


def test_crossing_header_fails_without_a_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        skew.crossing_header(tmp_path, -40.0, 0.665)


def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return header


def test_deck_gives_every_net_one_wire_and_each_flop_its_data(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    text = skew.deck({flop: 500e-12 for flop in skew.FLOPS}, 1e-9, 0.665)
    wires = [line.split()[1] for line in text.splitlines() if line.startswith("cwire_")]
    assert len(wires) == len(set(wires))
    for net in ("ref", "refx", "ref_ra", "ref_re", "ref_rl", "refx_rs", "n16", "n15", "d17n", "p1", "n2"):
        assert net in wires
    assert "xbbpd ref_ra refx_rb n16 0 early_a early_b vdd 0 bbpd" in text
    assert "vtune vtune 0 0.1995" in text


def test_deck_takes_the_crossing_header(tmp_path, monkeypatch):
    header = signoff_files(tmp_path, monkeypatch)
    crossing = skew.crossing_header(tmp_path / "hot", 125.0, 0.665, header)
    text = skew.deck({flop: 500e-12 for flop in skew.FLOPS}, 1e-9, 0.665, header=crossing)
    assert f'.include "{crossing}"' in text
    assert f'.include "{header}"' not in text


def test_check_temperature_compares_the_run_with_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 125", ".temp -40"))
    skew.check_temperature({"v(temper_check)": np.full(5, -40.0)}, header)
    with pytest.raises(MeasureError, match="reports 27 C"):
        skew.check_temperature({"v(temper_check)": np.full(5, 27.0)}, header)
