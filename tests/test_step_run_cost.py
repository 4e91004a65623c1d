import concurrent.futures
import re

import numpy as np
import pytest

import model_tables
import test_tables
from damtap import spice, step, tables, top
from damtap.measure import MeasureError
from damtap.spice import SpiceError

VDD = 0.7
STEPS = (0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9)
LEAKAGE = (0.1, 0.35, 0.6, 0.9)


# sweep points of the model's tables

def test_covering_takes_the_neighbours_around_the_window():
    assert step.covering(STEPS, 0.22, 0.38) == (0.2, 0.35, 0.5)
    assert step.covering(STEPS, 0.2, 0.35) == (0.2, 0.35)
    assert step.covering(LEAKAGE, 0.22, 0.38) == (0.1, 0.35, 0.6)
    # beyond the grid the end points stand for it
    assert step.covering(STEPS, 0.02, 0.15) == (0.1, 0.2)
    assert step.covering(STEPS, 0.85, 0.97) == (0.8, 0.9)


def test_covering_rejects_a_garbled_grid_or_window():
    with pytest.raises(MeasureError):
        step.covering((0.5, 0.2), 0.3, 0.4)
    with pytest.raises(MeasureError):
        step.covering(STEPS, 0.4, 0.3)
    with pytest.raises(MeasureError):
        step.covering((), 0.3, 0.4)


def linear_band(vtune=np.linspace(0.07, 0.63, 9)):
    # d16 falls 200 ps over 0.56 V and crosses 250 ps at 0.21 V
    return vtune, 300.0 - 200.0 * (vtune - 0.07) / 0.56


def test_step_window_known_answer_in_either_order():
    vtune, d16 = linear_band()
    low, high = step.step_window(vtune, d16, 250.0, 20.0, VDD)
    grid = 0.56 / 4000 / VDD
    assert low * VDD == pytest.approx(0.21 - 20 * 0.56 / 200, abs=grid * VDD)
    assert high * VDD == pytest.approx(0.21 + 20 * 0.56 / 200, abs=grid * VDD)
    assert step.step_window(vtune[::-1], d16[::-1], 250.0, 20.0, VDD) == pytest.approx((low, high))
    # twice the reach, twice the width
    wide = step.step_window(vtune, d16, 250.0, 40.0, VDD)
    assert wide[1] - wide[0] == pytest.approx(2 * (high - low), abs=2 * grid)


def test_step_window_is_held_to_the_sweep():
    vtune, d16 = linear_band()
    low, high = step.step_window(vtune, d16, 295.0, 20.0, VDD)
    assert low * VDD == pytest.approx(0.07)
    assert high * VDD == pytest.approx(0.07 + 25 * 0.56 / 200, abs=0.56 / 4000)


def test_step_window_takes_in_every_part_of_a_curve_that_turns():
    vtune = np.linspace(0.07, 0.63, 9)
    # falls to 240 ps at 0.35 V and rises again: both ends lie within 20 ps of 250 ps only near the middle
    d16 = 240.0 + 200.0 * np.abs(vtune - 0.35)
    low, high = step.step_window(vtune, d16, 250.0, 20.0, VDD)
    assert low * VDD == pytest.approx(0.35 - 0.15, abs=0.56 / 4000)
    assert high * VDD == pytest.approx(0.35 + 0.15, abs=0.56 / 4000)


def test_step_window_rejects_garbled_sweeps_and_a_band_that_misses_t2():
    vtune, d16 = linear_band()
    with pytest.raises(MeasureError):
        step.step_window(vtune[:-1], d16, 250.0, 20.0, VDD)
    with pytest.raises(MeasureError):
        step.step_window(vtune, np.where(vtune > 0.3, np.nan, d16), 250.0, 20.0, VDD)
    with pytest.raises(MeasureError):
        step.step_window(vtune, d16, 250.0, 0.0, VDD)
    with pytest.raises(MeasureError, match="no nearer"):
        step.step_window(vtune, d16, 400.0, 20.0, VDD)
    with pytest.raises(MeasureError, match="repeats"):
        step.step_window(np.full(9, 0.3), d16, 250.0, 20.0, VDD)


def test_model_points_and_their_range():
    points = step.model_points((0.22, 0.38), STEPS, LEAKAGE, tables.Points())
    assert points.steps == (0.2, 0.35, 0.5)
    assert points.other_steps == (0.35,)
    assert points.leakage == (0.1, 0.35, 0.6)
    assert points.offset_resolution_ps == tables.Points().offset_resolution_ps
    # the steps end at 0.2 and 0.5 of vdd, the leakage starts where the full grid does
    low, high = step.sampled_range(points, STEPS, LEAKAGE, VDD)
    assert low == pytest.approx(0.2 * VDD)
    assert high == pytest.approx(0.5 * VDD)
    whole = tables.Points(steps=STEPS, leakage=LEAKAGE)
    assert step.sampled_range(whole, STEPS, LEAKAGE, VDD) == (-np.inf, np.inf)


def test_sampled_range_rejects_points_that_skip_the_grid():
    skipping = tables.Points(steps=(0.2, 0.5), other_steps=(0.2,), leakage=LEAKAGE)
    with pytest.raises(MeasureError):
        step.sampled_range(skipping, STEPS, LEAKAGE, VDD)
    off_grid = tables.Points(steps=(0.25, 0.35), other_steps=(0.35,), leakage=LEAKAGE)
    with pytest.raises(MeasureError):
        step.sampled_range(off_grid, STEPS, LEAKAGE, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_record_fails_when_vtune_leaves_the_sampled_range(sign):
    table = model_tables.make()
    times, errors, start = step.model_record(table, 3, 0.35, 27.0, 2.0e9, sign, 20, 40,
                                             vtune_range=(0.25, 0.45))
    assert times.size == errors.size == 240
    # a 10 ps step moves vtune by about 55 mV at 180 ps/V, so a 20 mV range is left on either sign
    with pytest.raises(MeasureError, match="outside"):
        step.model_record(table, 3, 0.35, 27.0, 2.0e9, sign, 20, 40, vtune_range=(0.34, 0.36))


# tables from dividers that the caller measured

def test_measure_takes_the_dividers_that_the_caller_measured(tmp_path, monkeypatch):
    test_tables.corner(monkeypatch)
    seen = []
    original = test_tables.fake_job

    def job(kind, folder, temperature, corner_temperature, arguments):
        seen.append(kind)
        return original(kind, folder, temperature, corner_temperature, arguments)

    monkeypatch.setattr(test_tables, "fake_job", job)
    given = concurrent.futures.Future()
    given.set_result({"div4": {"ok": True, "logic_delay_ps": 21.0, "slot_delay_ps": 31.0},
                      "deser4": {"ok": True, "load_margin_ps": -3.0, "word_delay_ps": 40.0}})
    result, _ = tables.measure(tmp_path, temperatures=(27.0,), log=lambda text: None, dividers=given)
    assert "div4" not in seen and "deser4" not in seen
    assert result.notes["div4_logic_delay_ps"] == 21.0
    assert result.notes["deser4_load_margin_ps"] == -3.0
    assert result.word_lag == 1


def test_measure_fails_on_missing_or_failed_dividers(tmp_path, monkeypatch):
    test_tables.corner(monkeypatch)
    failed = concurrent.futures.Future()
    failed.set_exception(MeasureError("deser4 run failed"))
    with pytest.raises(MeasureError, match="deser4 run failed"):
        tables.measure(tmp_path, temperatures=(27.0,), log=lambda text: None, dividers=failed)
    garbled = concurrent.futures.Future()
    garbled.set_result({"div4": {"ok": True, "logic_delay_ps": 21.0, "slot_delay_ps": 31.0}})
    with pytest.raises(KeyError):
        tables.measure(tmp_path, temperatures=(27.0,), log=lambda text: None, dividers=garbled)
    wrong = concurrent.futures.Future()
    wrong.set_result({"div4": {"ok": False, "logic_delay_ps": 21.0, "slot_delay_ps": 31.0},
                      "deser4": {"ok": True, "load_margin_ps": 3.0, "word_delay_ps": 40.0}})
    with pytest.raises(tables.TableError, match="div4"):
        tables.measure(tmp_path, temperatures=(27.0,), log=lambda text: None, dividers=wrong)


# the monitor as a load in the step runs

def subckt_ports(name):
    text = (spice.ROOT / "spice" / f"{name}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE)
    assert match, name
    return match.group(1).split()


def test_monitor_load_has_the_monitor_ports_and_only_standard_gates():
    assert subckt_ports("monitor_load") == subckt_ports("monitor")
    text = (spice.ROOT / "spice" / "monitor_load.sp").read_text()
    instances = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    assert {words[-1] for words in instances} <= {"inv", "and2"}
    # one gate on each clock, one on each window tap, three on clk_logic, and lol_hit driven low
    inputs = [words[1] for words in instances]
    assert inputs.count("ref_re") == inputs.count("ref_rl") == inputs.count("refx_rs") == 1
    assert inputs.count("n15") == inputs.count("d17n") == 1
    assert inputs.count("clk_logic") == 3
    assert ["xlol_low", "vdd", "lol_hit", "vdd", "vss", "inv"] in instances


def test_settling_top_swaps_only_the_monitor_for_its_load():
    plain = top.settling_top().splitlines()
    loaded = top.settling_top(monitor_load=True).splitlines()
    changed = [(a, b) for a, b in zip(plain, loaded) if a != b]
    assert len(plain) == len(loaded) and len(changed) == 1
    before, after = changed[0]
    assert before.split()[0] == after.split()[0] == "xmonitor"
    assert before.split()[-1] == "monitor" and after.split()[-1] == "monitor_load"
    assert before.split()[1:-1] == after.split()[1:-1]
    assert "monitor_load" in top.STEP_BLOCKS and "monitor" not in top.STEP_BLOCKS
    assert set(top.STEP_BLOCKS) - {"monitor_load"} == set(top.SETTLING_BLOCKS) - {"monitor"}


def test_settling_top_needs_exactly_one_monitor(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    monkeypatch.setattr(top.spice, "ROOT", tmp_path)
    path = tmp_path / "spice" / "damtap.sp"
    path.write_text(".subckt damtap a b\nxspare_cp1 a b inv\n.ends\n")
    with pytest.raises(SpiceError, match="0 monitor"):
        top.settling_top(monitor_load=True)
    path.write_text(".subckt damtap a b\nxspare_cp1 a b inv\nxmonitor a b monitor\nxmonitor a b monitor\n.ends\n")
    with pytest.raises(SpiceError, match="2 monitor"):
        top.settling_top()
    path.write_text(".subckt damtap a b\nxspare_cp1 a b inv\nxmonitor a b other\n.ends\n")
    with pytest.raises(SpiceError, match="not a monitor"):
        top.settling_top(monitor_load=True)
