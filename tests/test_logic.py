import os
import subprocess
import sys

import pytest

from damtap import logic

ROOT = logic.ROOT
CASES = ROOT / "tests/cases/rtl"


def test_reset_test_finds_no_unknown_output_on_dll_ctrl(tmp_path):
    count, output = logic.reset_test(tmp_path)
    assert count == 0
    assert "dll_ctrl 0 unknown bits, dll_ctrl_cosim 0 unknown bits" in output


def test_reset_test_counts_unknown_bits_of_both_instances(tmp_path):
    # band (3 bits) never leaves X and error floats, in the product instance and in the wrapper
    sources = [CASES / "dll_ctrl_unreset.sv", ROOT / "rtl/dll_ctrl_cosim.sv"]
    count, output = logic.reset_test(tmp_path, sources)
    assert count == 8
    assert "dll_ctrl 4 unknown bits, dll_ctrl_cosim 4 unknown bits" in output


def test_reset_test_fails_when_the_design_does_not_compile(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path, [CASES / "broken.sv", ROOT / "rtl/dll_ctrl_cosim.sv"])


def test_reset_test_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path, [CASES / "none.sv"])


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path)


@pytest.mark.parametrize(
    "text, value",
    [("reset_unknown_outputs = 0\n", 0.0), ("x\nreset_unknown_outputs = 12\ny = 3\n", 12.0)],
)
def test_figure_reads_its_line(text, value):
    assert logic.figure(text, "reset_unknown_outputs") == value


@pytest.mark.parametrize(
    "text",
    ["", "reset_unknown_outputs = \n", "reset_unknown_outputs = many\n",
     "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n", "reset_unknown_outputs_2 = 0\n"],
)
def test_figure_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "reset_unknown_outputs")


def run_bench(path_variable, work):
    environment = dict(os.environ, PATH=path_variable, SIGNOFF_DIR=str(work))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, env=environment,
        capture_output=True, text=True,
    )


def test_logic_bench_prints_the_reset_figure_and_fails_outside_signoff(tmp_path):
    # the closed-loop part measures its tables through the corner that signoff sets
    path_variable = os.environ["PATH"]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(PATH=path_variable, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "reset_unknown_outputs = 0" in result.stdout.splitlines()
    assert "SIGNOFF_CORNER is not set" in result.stderr
    assert "failures" not in result.stdout


def test_logic_bench_exits_nonzero_without_icarus(tmp_path):
    result = run_bench(str(tmp_path), tmp_path)
    assert result.returncode != 0
    assert "reset_unknown_outputs" not in result.stdout


# Checks of the closed-loop logic bench on records written by hand

import numpy as np  # noqa: E402

import model_tables  # noqa: E402
from cosim_records import make_record  # noqa: E402
from damtap import cosim, logic_checks, top  # noqa: E402


def controls(count, band=3, state=0, **bits):
    """A controls series; each bit is given as the cycles where it is set."""
    value = np.full(count, band | (state << cosim.STATE_SHIFT), dtype=np.int64)
    for name, where in bits.items():
        position = getattr(cosim, name.upper())
        flags = np.zeros(count, dtype=np.int64)
        flags[where] = 1
        value |= flags << position
    return value


def test_context_places_the_cases_on_the_line_table():
    table = model_tables.make()
    context = logic_checks.Context(table, 27.0)
    # the cases aim at the middle of the logic's centre window
    low, high = top.centre_window()
    assert context.target_v == pytest.approx(0.5 * (low + high) * table.vdd)
    middle = model_tables.d16(context.band, context.target_v)
    assert context.band == int(np.argmin([abs(model_tables.d16(band, context.target_v) - 250.0)
                                          for band in range(8)]))
    assert context.slow_side_hz == pytest.approx(0.5e12 / (middle - 15.0))
    assert context.fast_side_hz == pytest.approx(0.5e12 / (middle + 15.0))
    assert context.inside_0_hz == pytest.approx(0.5e12 / (205.0 - 180 * (0.63 - 0.035 - 0.35)))
    assert context.outside_0_hz == pytest.approx(context.high_hz * 1.01)
    assert context.outside_7_hz == pytest.approx(context.low_hz * 0.99)
    assert context.near_0_hz == pytest.approx(context.high_hz * 0.99)
    assert context.near_7_hz == pytest.approx(context.low_hz * 1.01)
    assert context.above_hz > context.outside_0_hz > context.high_hz > context.inside_0_hz
    assert context.below_hz < context.outside_7_hz < context.low_hz < context.inside_7_hz


def error_record(folder, pump_after=False, lock_at=None, met=True):
    count = 40
    error = slice(20, None)
    pump = slice(8, 40 if pump_after else 20)
    value = controls(count, band=0, error=error, pump_en=pump, lock=lock_at if lock_at is not None else [])
    value[20:] |= cosim.STATE_ERROR << cosim.STATE_SHIFT
    return make_record(folder, "outside", value, np.zeros(count), conditions=[("error", "error", met, 21)])


def test_error_check_passes_on_a_clean_stop(tmp_path):
    [(name, passed, detail)] = logic_checks.check_error(error_record(tmp_path), "outside")
    assert passed, detail


@pytest.mark.parametrize("change", [dict(pump_after=True), dict(lock_at=[12]), dict(met=False)])
def test_error_check_fails_on_a_pump_left_on_a_lock_or_no_error(tmp_path, change):
    [(name, passed, detail)] = logic_checks.check_error(error_record(tmp_path, **change), "outside")
    assert not passed


def lock_record(folder, band=3, drop=None, error_ps=0.2):
    count = 60
    locked = np.zeros(count, dtype=bool)
    locked[30:] = True
    if drop is not None:
        locked[drop] = False
    value = controls(count, band=band, lock=np.nonzero(locked)[0], pump_en=slice(10, None))
    return make_record(folder, "lock", value, np.full(count, error_ps), conditions=[("lock", "lock", True, 31)])


def test_lock_check_passes_and_reports_the_lock_time(tmp_path):
    [(name, passed, detail)] = logic_checks.check_lock(lock_record(tmp_path), "lock", {3})
    assert passed, detail
    # released at cycle 4, locked at cycle 30
    assert "lock at 52 ns" in detail


@pytest.mark.parametrize("change", [dict(band=5), dict(drop=45), dict(error_ps=4.5), dict(error_ps=-4.5)])
def test_lock_check_fails_on_a_wrong_band_a_drop_or_a_large_error(tmp_path, change):
    [(name, passed, detail)] = logic_checks.check_lock(lock_record(tmp_path, **change), "lock", {3})
    assert not passed


def refresh_record(folder, up_at, down_at, width=1):
    count = 40
    up = [cycle + offset for cycle in up_at for offset in range(width)]
    value = controls(count, refresh_up=up, refresh_dn=down_at, frz=slice(0, None))
    refreshes = np.zeros(count)
    refreshes[up + list(down_at)] = 1
    marks = [("up_word", 5), ("up_word_end", 14), ("down_word", 14), ("down_word_end", 23)]
    return make_record(folder, "refresh", value, np.zeros(count), marks=marks,
                       arrays={"model_refreshes": refreshes})


def test_refresh_check_wants_one_pulse_of_each_sign(tmp_path):
    results = logic_checks.check_refresh(refresh_record(tmp_path, [10], [19]))
    assert [passed for _, passed, _ in results] == [True, True]


@pytest.mark.parametrize("up_at, down_at, width", [([10, 12], [19], 1), ([10], [], 1), ([10], [19], 2),
                                                   ([19], [10], 1), ([11], [19], 1)])
def test_refresh_check_fails_on_a_wrong_count_sign_width_or_cycle(tmp_path, up_at, down_at, width):
    results = logic_checks.check_refresh(refresh_record(tmp_path, up_at, down_at, width))
    assert not all(passed for _, passed, _ in results)


def register_reads(changes=None):
    values = dict(logic_checks.RESET_VALUES)
    reads = [(f"reset_{address}", address, value, 10) for address, value in values.items()]
    reads.append((f"reset_{cosim.STATUS}", cosim.STATUS, 0x300, 10))
    reads += [("duty_before", cosim.DUTY, 0xC000, 20), ("band_before", cosim.BAND, 0x303, 21)]
    back = {cosim.CTRL: 0x00A50324, cosim.BAND: 0x305, cosim.DUTY_WINDOW: 0x12345678, cosim.WINDOWS: 0x5A5A5A5A,
            cosim.ID: 0x444D0002, cosim.DUTY: 0xC000, cosim.STATUS: 0x306, cosim.LOL_COUNT: 0}
    back.update(changes or {})
    reads += [(f"back_{address}", address, value, 30) for address, value in back.items()]
    return reads


def test_register_checks_pass_on_the_documented_values(tmp_path):
    record = make_record(tmp_path, "registers", np.zeros(40), np.zeros(40), reads=register_reads())
    results = logic_checks.check_registers(record)
    assert len(results) == 15
    assert all(passed for _, passed, _ in results), results


@pytest.mark.parametrize("address, value", [(cosim.CTRL, 0xFFA5FF24), (cosim.ID, 0), (cosim.WINDOWS, 0x5A5A5A5B)])
def test_register_checks_fail_on_a_wrong_read_back(tmp_path, address, value):
    record = make_record(tmp_path, "registers", np.zeros(40), np.zeros(40),
                         reads=register_reads({address: value}))
    failed = [name for name, passed, _ in logic_checks.check_registers(record) if not passed]
    assert failed == [f"register_{address}_read_back"]


def test_evaluate_lists_every_case_and_needs_both_unreachable_references(tmp_path):
    context = logic_checks.Context(model_tables.make(), 27.0)
    names = ["lock_slow_side", "lock_fast_side", "walk_from_0", "walk_from_7", "inside_band_0", "inside_band_7", "near_band_0", "near_band_7",
             "outside_band_0", "outside_band_7", "above_every_band", "below_every_band", "refresh_after_frz",
             "registers", "loss_of_lock"]
    empty = {name: make_record(tmp_path, name, np.zeros(8), np.zeros(8)) for name in names}

    clean = error_record(tmp_path)
    for good, expected in (({"above_every_band"}, 0), ({"above_every_band", "below_every_band"}, 1)):
        records = dict(empty)
        records.update({name: clean for name in good})
        checks, unreachable_ok = logic_checks.evaluate(records, context)
        assert unreachable_ok == expected
        listed = {name for name, _, _ in checks}
        assert {"reference_above_every_band", "reference_below_every_band", "lock_from_slow_side",
                "walk_from_band_0_locks", "registers", "loss_of_lock"} <= listed
        assert sum(1 for _, passed, _ in checks if not passed) == len(checks) - len(good)


def flat_top_table(drops):
    """The synthetic line with the given bands flat above mid-vtune, falling by drop ps to the top."""
    table = model_tables.make()
    vtunes = table.line_vtunes
    for band, drop in drops.items():
        curve = model_tables.d16(band, np.minimum(vtunes, 0.35)) - drop * np.clip((vtunes - 0.35) / 0.28, 0, 1)
        for layer, scale in enumerate((1, 1, 15 / 16, 17 / 16)):
            table.line[layer, 0, band] = curve * scale
    return table


WINDOW = (77 / 256, 141 / 256)


@pytest.mark.parametrize("drops, band", [({2: 2.0, 5: 4.0}, 2), ({2: 4.0, 5: 2.0}, 5)])
def test_beyond_rail_case_takes_the_band_with_most_room(drops, band):
    found, walk_hz, beyond_hz, lock_band = logic_checks.beyond_rail_case(flat_top_table(drops), 27.0, WINDOW)
    assert found == band
    # the walk halfway between the two bands at mid-vtune, then halfway between the band's top and
    # the lighter band's lock at 0.7 of vdd
    lighter = model_tables.d16(band - 1, 0.35)
    assert walk_hz == pytest.approx(0.5e12 / (lighter + 7.5))
    ceiling = model_tables.d16(band - 1, logic_checks.LIGHTER_LOCK_CEILING * 0.7)
    beyond = (lighter + 15.0 - drops[band] + ceiling) / 2
    assert beyond_hz == pytest.approx(0.5e12 / beyond)
    assert 0.5e12 / beyond_hz < model_tables.d16(band, 0.35) - drops[band]
    # above the centre window re-centring moves one band further
    vtunes = np.linspace(0.0, 0.7, 70001)
    lock_v = vtunes[np.argmin(np.abs(model_tables.d16(band - 1, vtunes) - beyond))]
    assert lock_band == (band - 2 if lock_v > WINDOW[1] * 0.7 else band - 1)


def test_beyond_rail_case_locks_one_band_lighter_inside_a_high_window():
    found, _, _, lock_band = logic_checks.beyond_rail_case(flat_top_table({5: 4.0}), 27.0, (0.3, 0.95))
    assert found == 5 and lock_band == 4


def test_beyond_rail_case_fails_where_every_band_reaches_past_its_neighbour():
    with pytest.raises(logic_checks.MeasureError):
        logic_checks.beyond_rail_case(model_tables.make(), 27.0, WINDOW)
    context = logic_checks.Context(model_tables.make(), 27.0)
    assert context.beyond_rail is None and "no middle band" in context.beyond_rail_reason


def beyond_rail_record(folder, fast_band=5, lock_band=4):
    count = 60
    band = np.full(count, fast_band - 1)
    band[10:20] = fast_band
    band[20:] = lock_band
    state = np.zeros(count, dtype=np.int64)
    state[4:10] = cosim.STATE_WALK
    state[10:28] = cosim.STATE_FAST
    state[28:30] = cosim.STATE_FINE
    state[30:] = cosim.STATE_LOCK
    value = band | (state << cosim.STATE_SHIFT)
    value[10:] |= 1 << cosim.PUMP_EN
    value[30:] |= 1 << cosim.LOCK
    return make_record(folder, "beyond_rail", value, np.full(count, 0.2), conditions=[("lock", "lock", True, 31)])


def test_beyond_rail_check_wants_the_walk_there_and_lock_one_band_lighter(tmp_path):
    results = logic_checks.check_beyond_rail(beyond_rail_record(tmp_path), "beyond", 5)
    assert [passed for _, passed, _ in results] == [True, True], results
    assert "in band 4" in results[1][2]


def test_beyond_rail_check_takes_the_lock_band_it_is_given(tmp_path):
    record = beyond_rail_record(tmp_path, lock_band=3)
    results = logic_checks.check_beyond_rail(record, "beyond", 5, 3)
    assert [passed for _, passed, _ in results] == [True, True], results
    assert results[1][0] == "beyond_locks_2_bands_lighter"
    assert not all(passed for _, passed, _ in logic_checks.check_beyond_rail(record, "beyond", 5))


@pytest.mark.parametrize("change", [dict(fast_band=4), dict(lock_band=5), dict(lock_band=6)])
def test_beyond_rail_check_fails_on_the_wrong_bands(tmp_path, change):
    results = logic_checks.check_beyond_rail(beyond_rail_record(tmp_path, **change), "beyond", 5)
    assert not all(passed for _, passed, _ in results)


def test_beyond_rail_check_fails_without_fast_mode(tmp_path):
    value = controls(40, band=5, state=cosim.STATE_WALK)
    record = make_record(tmp_path, "beyond_rail", value, np.zeros(40))
    [(name, passed, detail)] = logic_checks.check_beyond_rail(record, "beyond", 5)
    assert not passed and "never ran" in detail


def test_beyond_rail_case_places_the_walk_at_the_preset_level():
    table = flat_top_table({5: 4.0})
    table.preset_level_v = 0.21
    found, walk_hz, _, _ = logic_checks.beyond_rail_case(table, 27.0, WINDOW)
    # halfway between bands 4 and 5 at 0.21 V, not at mid-vtune
    assert found == 5
    assert walk_hz == pytest.approx(0.5e12 / (model_tables.d16(4, 0.21) + 7.5))
