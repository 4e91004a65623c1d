import json

import numpy as np
import pytest

import model_tables
from cosim_records import make_record
from damtap import closed_loop, cosim
from damtap.measure import MeasureError


def cycles(count):
    return np.arange(count) * 2.0


# Lock time

def test_lock_time_counts_from_the_release_of_reset():
    lock = np.zeros(100)
    lock[50:] = 1
    assert closed_loop.lock_time_ns(cycles(100), lock, 10.0) == pytest.approx(90.0)


def test_lock_time_takes_the_first_rise():
    lock = np.zeros(100)
    lock[30:40] = 1
    lock[60:] = 1
    assert closed_loop.lock_time_ns(cycles(100), lock, 0.0) == pytest.approx(60.0)


@pytest.mark.parametrize("lock, release", [
    (np.zeros(100), 0.0),                          # never locks
    (np.r_[np.ones(10), np.zeros(90)], 40.0),      # lock before the release
    (np.r_[np.zeros(50), np.full(50, 2)], 0.0),    # not a flag
    (np.zeros(99), 0.0),                           # length differs from time
    (np.zeros(100), 500.0),                        # release after the record
])
def test_lock_time_fails_on_a_run_that_cannot_give_it(lock, release):
    with pytest.raises(MeasureError):
        closed_loop.lock_time_ns(cycles(100), lock, release)


def test_lock_time_fails_on_garbled_time():
    lock = np.r_[np.zeros(5), np.ones(5)]
    with pytest.raises(MeasureError):
        closed_loop.lock_time_ns([0, 2, 4, 4, 8, 10, 12, 14, 16, 18], lock, 0.0)
    with pytest.raises(MeasureError):
        closed_loop.lock_time_ns(["a"] * 10, lock, 0.0)


# Error extremes, band changes and lock losses

@pytest.mark.parametrize("errors, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 3.5], 3.5), ([3.5, -3.0], 3.5),
                                           ([-4.0, 3.0], -4.0), ([3.0, -4.0], -4.0)])
def test_worst_error_keeps_its_sign(errors, worst):
    assert closed_loop.worst_error_ps(errors) == worst


def test_worst_error_over_several_series_in_both_orders():
    first, second = np.array([0.5, -1.2]), np.array([2.5, -0.1])
    assert closed_loop.worst_error_ps([first, second]) == 2.5
    assert closed_loop.worst_error_ps([second, first]) == 2.5


@pytest.mark.parametrize("errors", [[], [1.0, np.nan], "many", [[1.0, 2.0], "x"]])
def test_worst_error_fails_on_garbled_errors(errors):
    with pytest.raises(MeasureError):
        closed_loop.worst_error_ps(errors)


def test_band_changes_count_every_move():
    assert closed_loop.count_changes([3, 3, 4, 4, 3, 3]) == 2
    assert closed_loop.count_changes([5]) == 0


def test_lock_losses_count_falls_only():
    assert closed_loop.count_losses([0, 1, 1, 0, 1, 0, 0]) == 2
    assert closed_loop.count_losses([0, 0, 1, 1]) == 0


@pytest.mark.parametrize("values", [[], [0, 1, 2], "lock"])
def test_lock_losses_fail_on_garbled_flags(values):
    with pytest.raises(MeasureError):
        closed_loop.count_losses(values)


def test_band_changes_fail_on_garbled_codes():
    with pytest.raises(MeasureError):
        closed_loop.count_changes(["a", "b"])


# Step response

def exponential(step_ps, tau_ns, level=0.3, step_ns=20.0, spacing=0.25, end=100.0):
    times = np.arange(0.0, end, spacing)
    errors = np.where(times >= step_ns, step_ps * np.exp(-(times - step_ns) / tau_ns), 0.0) + level
    return times, errors


@pytest.mark.parametrize("step_ps", [10.0, -10.0])
@pytest.mark.parametrize("tau_ns", [3.0, 6.0])
def test_t63_of_an_exponential(step_ps, tau_ns):
    times, errors = exponential(step_ps, tau_ns)
    assert closed_loop.t63_ns(times, errors, 20.0, step_ps) == pytest.approx(tau_ns, rel=0.02)


def test_t63_fails_on_a_swapped_sign():
    times, errors = exponential(10.0, 4.0)
    with pytest.raises(MeasureError):
        closed_loop.t63_ns(times, errors, 20.0, -10.0)


def test_t63_fails_when_the_error_never_settles():
    times = np.arange(0.0, 50.0, 0.5)
    errors = np.where(times >= 20.0, 10.0, 0.0)
    with pytest.raises(closed_loop.UnsettledError):
        closed_loop.t63_ns(times, errors, 20.0, 10.0)


@pytest.mark.parametrize("step_ns", [0.0, 200.0])
def test_t63_fails_without_samples_on_both_sides(step_ns):
    times, errors = exponential(10.0, 4.0)
    with pytest.raises(MeasureError):
        closed_loop.t63_ns(times, errors, step_ns, 10.0)


def test_bandwidth_of_t63():
    assert closed_loop.bandwidth_mhz(1e3 / (2 * np.pi * 50.0)) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        closed_loop.bandwidth_mhz(0.0)


def test_ripple_is_peak_to_peak():
    assert closed_loop.ripple_pp_ps(np.r_[np.full(10, 0.2), np.full(10, -0.3)]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        closed_loop.ripple_pp_ps([0.1, 0.2])


def test_refresh_pulses_and_widths():
    assert closed_loop.refresh_pulses([0, 1, 0, 0, 1, 1, 0, 1]) == [(1, 1), (4, 2), (7, 1)]
    with pytest.raises(MeasureError):
        closed_loop.refresh_pulses([0, 3])


def test_walk_steps():
    assert closed_loop.walk_steps([0, 0, 1, 1, 2, 3, 3]) == ([0, 1, 2, 3], True)
    assert closed_loop.walk_steps([7, 6, 5]) == ([7, 6, 5], True)
    assert closed_loop.walk_steps([0, 1, 0])[1] is False
    assert closed_loop.walk_steps([0, 2])[1] is False


# Bands from the line table: d16 = 250 (1 + 0.06 (band - 3)) - 180 (vtune - 0.35) ps

def test_lock_time_bands_from_the_line_table():
    table = model_tables.make()
    slow, fast, errors = closed_loop.lock_time_bands(table, 27.0, distance_ps=30.0)
    assert (slow, fast) == (5, 1)
    assert errors[5] == pytest.approx(30.0)
    assert closed_loop.lock_time_bands(table, 27.0)[:2] == (None, None)
    # from a preset 1/6 V lower every band reads 30 ps slower
    table.preset_level_v = 0.35 - 1 / 6
    slow, fast, errors = closed_loop.lock_time_bands(table, 27.0, distance_ps=30.0)
    assert (slow, fast) == (3, None)
    assert errors[3] == pytest.approx(30.0)


def test_operating_band_and_band_limits():
    table = model_tables.make()
    assert closed_loop.operating_band(table, 27.0) == 3
    assert closed_loop.operating_band(table, 27.0, 0.5e12 / 265.0) == 4
    # band 2 crosses 250 ps at 0.267 V and band 4 at 0.433 V
    assert closed_loop.operating_band(table, 27.0, target=0.27) == 2
    assert closed_loop.operating_band(table, 27.0, target=0.43) == 4
    high, low = closed_loop.band_limits_hz(table, 27.0)
    assert high == pytest.approx(0.5e12 / (205.0 - 180 * 0.28))
    assert low == pytest.approx(0.5e12 / (310.0 + 180 * 0.28))


def test_ramps_reach_both_ends_and_the_range_ends_of_the_corner():
    assert len(closed_loop.ramps("tt")) == 5
    ss = closed_loop.ramps("ss")
    assert {frequency for frequency, _, _ in ss} == {2.0e9, 2.1e9}
    assert {frequency for frequency, _, _ in closed_loop.ramps("ff")} == {2.0e9, 1.8e9}
    spans = [(start, end) for frequency, start, end in ss if frequency == 2.0e9]
    assert (-40.0, 40.0) in spans and (40.0, -40.0) in spans and (125.0, 45.0) in spans and (45.0, 125.0) in spans
    assert all(abs(end - start) == 80.0 for _, start, end in ss)


def test_split_balances_the_plans():
    runs = [{"name": str(n), "expected_cycles": n} for n in (10, 9, 5, 4, 1)]
    groups = closed_loop.split(runs)
    assert sorted(sum(run["expected_cycles"] for run in group) for group in groups) == [14, 15]


# Figures from records

def ramp_record(folder, name, errors, bands, locks):
    count = len(errors)
    controls = np.asarray(bands) | (np.asarray(locks) << cosim.LOCK)
    return make_record(folder, name, controls, errors, [("ramp_start", 2), ("ramp_end", count)])


def test_ramp_figures_over_ramps_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(closed_loop, "RAMP_CYCLES", 6)
    first = ramp_record(tmp_path, "up", [9.0, 0, 0.5, -1.5, 0.2, 0, 0, 0.1], [3] * 8, [0, 0, 1, 1, 1, 1, 1, 1])
    second = ramp_record(tmp_path, "down", [0, 0, 0.1, 2.0, 0, 0, -0.1, 0], [4, 4, 4, 4, 5, 5, 4, 4],
                         [1, 1, 1, 0, 1, 1, 1, 1])
    records = {"up": first, "down": second}
    for names in (["up", "down"], ["down", "up"]):
        worst, changes, losses, lines = closed_loop.ramp_figures(records, names)
        # the 9 ps before the ramp starts is not counted
        assert worst == 2.0
        assert changes == 2
        assert losses == 1
        assert len(lines) == 2


def test_ramp_figures_count_an_unlocked_start_as_a_loss(tmp_path, monkeypatch):
    monkeypatch.setattr(closed_loop, "RAMP_CYCLES", 6)
    record = ramp_record(tmp_path, "cold", [0.0] * 8, [3] * 8, [0] * 8)
    assert closed_loop.ramp_figures({"cold": record}, ["cold"])[2] == 1


def test_ramp_figures_fail_on_a_short_ramp(tmp_path):
    record = ramp_record(tmp_path, "short", [0.0] * 8, [3] * 8, [1] * 8)
    with pytest.raises(MeasureError):
        closed_loop.ramp_figures({"short": record}, ["short"])


def test_step_figure_reads_the_p_halves(tmp_path):
    tau, step_ps = 4.0, -10.0
    halves = 8 * 40
    times = np.arange(halves) * 0.25
    step_ns = times[8 * 10]
    errors = np.where(times >= step_ns, step_ps * np.exp(-(times - step_ns) / tau), 0.0)
    # n-halves carry a duty offset that must not enter the figure
    errors[0::2] += 3.0
    record = make_record(tmp_path, "step", np.zeros(40), np.zeros(40), [("step", 10)],
                         halves={"time_ns": times, "error_ps": errors})
    assert closed_loop.step_figure(record, step_ps) == pytest.approx(tau, rel=0.05)


def test_record_fails_on_a_missing_or_short_record(tmp_path):
    record = make_record(tmp_path, "run", np.zeros(8), np.zeros(8))
    summary = dict(record.summary, cycles=9)
    with pytest.raises(cosim.CosimError):
        cosim.Record(summary)
    with pytest.raises(cosim.CosimError):
        cosim.Record(dict(record.summary, record=str(tmp_path / "none.npz")))


# The simulator itself

def smoke_plan(cycles=300):
    ops = [{"op": "reset", "cycles": 4}, {"op": "run", "cycles": 3}, {"op": "read", "address": cosim.ID, "tag": "id"},
           {"op": "run", "cycles": cycles}]
    return [{"name": "smoke", "frequency_hz": 2e9, "temperature_c": 27.0, "band": 3, "vtune_v": 0.35,
             "expected_cycles": 512, "ops": ops}]


def test_cocotb_smoke_run_in_icarus(tmp_path):
    table = model_tables.make()
    tables_path = cosim.save_tables(table, tmp_path)
    build = cosim.build(tmp_path / "sim", "icarus")
    record = cosim.run_plans(build, [smoke_plan()], tmp_path / "runs", tables_path, workers=1)["smoke"]
    assert record.controls.size == 4 + 3 + 2 + 300
    assert record.read("id") == 0x444D0002
    states = set(record.state[record.release_cycle + 3:].tolist())
    # preset, then the walk and fast mode with the pump on
    assert cosim.STATE_PRESET in states and cosim.STATE_FAST in states
    assert record.bit(cosim.PUMP_EN)[:record.release_cycle].sum() == 0
    assert record.bit(cosim.PUMP_EN)[-1] == 1
    assert np.all(np.isfinite(record.error_ps))


def test_cocotb_forced_words_and_lol_hit_reach_the_logic(tmp_path):
    table = model_tables.make()
    tables_path = cosim.save_tables(table, tmp_path)
    build = cosim.build(tmp_path / "sim", "icarus")
    ops = [{"op": "reset", "cycles": 4}, {"op": "run", "cycles": 3},
           {"op": "force", "tag": "words", "words": [(5, 10, 1), (15, 0, 0)]},
           {"op": "force_lol", "tag": "lol", "pattern": [1, 0], "cycles": 4}, {"op": "run", "cycles": 2}]
    plan = [{"name": "forced", "frequency_hz": 2e9, "temperature_c": 27.0, "band": 3, "vtune_v": 0.35,
             "expected_cycles": 64, "ops": ops}]
    record = cosim.run_plans(build, [plan], tmp_path / "runs", tables_path, workers=1)["forced"]
    decisions = record.arrays["decisions"].astype(int)
    start = record.mark("words")
    assert decisions[start:start + 2].tolist() == [5 + 16 * 10 + 256, 15]
    lol = record.mark("lol")
    assert (decisions[lol:lol + 4] >> 8).tolist() == [1, 0, 1, 0]
    assert record.controls.size == 4 + 3 + 2 + 4 + 2


def test_cocotb_fails_without_the_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path / "sim", "icarus")


def test_cocotb_run_fails_on_a_crash_in_the_plan(tmp_path):
    table = model_tables.make()
    tables_path = cosim.save_tables(table, tmp_path)
    build = cosim.build(tmp_path / "sim", "icarus")
    plan = smoke_plan(10)
    plan[0]["ops"].append({"op": "dance"})
    with pytest.raises(cosim.CosimError):
        cosim.run_plans(build, [plan], tmp_path / "runs", tables_path, workers=1)


def test_model_runs_fall_back_to_the_end_bands_and_cover_every_figure():
    table = model_tables.make()
    runs, notes = closed_loop.model_runs(table, "ss", 27.0)
    # no band lies 80 ps from T/2 here, so the end bands serve, 60 and 45 ps away
    assert [(side, band, round(error)) for side, band, error, _ in notes["lock"]] == [("slow", 7, 60), ("fast", 0, -45)]
    names = {run["name"] for run in runs}
    assert len(notes["ramps"]) == 10 and set(notes["ramps"]) <= names
    assert len(notes["steps"]) == 4 and "ripple" in names
    # a longer half period reads as a negative error
    assert sorted(step for _, step in notes["steps"]) == [-10.0, -10.0, 10.0, 10.0]
    ramp = next(run for run in runs if run["name"] == notes["ramps"][0])
    assert ramp["ops"][-1]["cycles"] == closed_loop.RAMP_CYCLES


def step_record(folder, name, settles, tau=4.0, step_ps=-10.0):
    halves = 8 * 40
    times = np.arange(halves) * 0.25
    step_ns = times[8 * 10]
    decay = np.exp(-(times - step_ns) / tau) if settles else np.ones(halves)
    errors = np.where(times >= step_ns, step_ps * decay, 0.0)
    return make_record(folder, name, np.zeros(40), np.zeros(40), [("step", 10)],
                       halves={"time_ns": times, "error_ps": errors})


def test_step_figures_count_a_step_that_never_settles_apart(tmp_path):
    records = {"fast": step_record(tmp_path, "fast", True, tau=2.0), "slow": step_record(tmp_path, "slow", True),
               "stuck": step_record(tmp_path, "stuck", False)}
    for order in (["fast", "slow", "stuck"], ["stuck", "slow", "fast"]):
        printed = {}
        notes = {"steps": [(name, -10.0) for name in order]}
        closed_loop._step_figures(records, notes, printed.__setitem__, lambda text: None)
        assert printed["model_steps_unsettled"] == 1
        assert printed["model_bandwidth_mhz"] == pytest.approx(closed_loop.bandwidth_mhz(2.0), rel=0.05)
    with pytest.raises(MeasureError):
        closed_loop._step_figures({"stuck": records["stuck"]}, {"steps": [("stuck", -10.0)]},
                                  lambda name, value: None, lambda text: None)


def lock_record_for(folder, name, lock_cycle):
    controls = np.zeros(40, dtype=np.int64)
    controls[lock_cycle:] = 1 << cosim.LOCK
    return make_record(folder, name, controls, np.zeros(40), conditions=[("lock", "lock", True, lock_cycle + 1)])


def test_lock_figures_take_the_worse_side_in_both_orders(tmp_path):
    records = {"early": lock_record_for(tmp_path, "early", 10), "late": lock_record_for(tmp_path, "late", 30)}
    for order in (["early", "late"], ["late", "early"]):
        printed = {}
        notes = {"lock": [("slow" if name == "early" else "fast", 7, 90.0 if name == "early" else -85.0, name)
                          for name in order]}
        closed_loop._lock_figures(records, notes, printed.__setitem__, lambda text: None)
        # released at cycle 4, so 52 ns to the lock at cycle 30
        assert printed["lock_time_ns"] == pytest.approx(52.0)
        assert printed["lock_time_runs"] == 2
        assert printed["lock_time_least_start_error_ps"] == pytest.approx(85.0)


def test_lock_figures_from_one_side_when_the_other_has_no_band(tmp_path):
    records = {"early": lock_record_for(tmp_path, "early", 10)}
    printed = {}
    notes = {"lock": [("slow", None, None), ("fast", 3, -84.0, "early")]}
    closed_loop._lock_figures(records, notes, printed.__setitem__, lambda text: None)
    assert printed["lock_time_ns"] == pytest.approx(12.0) and printed["lock_time_runs"] == 1
    with pytest.raises(MeasureError):
        closed_loop._lock_figures({}, {"lock": [("slow", None, None), ("fast", None, None)]},
                                  printed.__setitem__, lambda text: None)


def test_records_saved_at_level_1_load_unchanged(tmp_path):
    from damtap import cocotb_loop

    arrays = {"model_error_ps": np.linspace(-3.0, 5.0, 1001), "controls": np.arange(1001, dtype=np.int16) % 7}
    path = tmp_path / "run.npz"
    cocotb_loop.save_arrays(path, arrays)
    with np.load(path) as data:
        assert sorted(data.files) == ["controls", "model_error_ps"]
        assert data["controls"].dtype == np.int16
        assert np.array_equal(data["model_error_ps"], arrays["model_error_ps"])
        assert np.array_equal(data["controls"], arrays["controls"])


def test_records_refuse_objects(tmp_path):
    from damtap import cocotb_loop

    with pytest.raises(ValueError):
        cocotb_loop.save_arrays(tmp_path / "run.npz", {"notes": np.array([{"a": 1}], dtype=object)})


# The ramps with the least tuning room

def least_room_tables():
    return model_tables.make(temperatures=(-40.0, 27.0, 125.0), line_temperature_slope=1e-3,
                             step_temperatures=[-40.0, 27.0, 125.0], up_mv=[model_tables.make().up_mv[0]] * 3,
                             dn_mv=[model_tables.make().dn_mv[0]] * 3)


def locking_runner(folder, table, band_for=None, never=(), offset=0.01):
    """run_specs that locks every acquisition where the survey expects, or in band_for(spec) when given.

    DUTY reads offset above the balance at the lock point.
    """
    from damtap import ramps

    line, logic = ramps.line_from_tables(table), ramps.logic_defaults()
    calls = []

    def run_specs(specs):
        calls.append(len(specs))
        records = {}
        for spec in specs:
            half = 0.5e12 / spec["frequency_hz"]
            curves = ramps._Curves(line, spec["temperature_c"])
            acquired = ramps.acquire(curves, logic, half)
            band = acquired.band if band_for is None else band_for(spec, acquired.band)
            vtune = curves.lock_point(band, half)
            locked = spec["frequency_hz"] not in never
            conditions = [("lock", "lock", locked, 10 if locked else 20)]
            duty = round((curves.duty(vtune) + offset) * 2048 * 48) if locked else 0
            records[spec["name"]] = make_record(folder, spec["name"], [band] * 20, [0.0] * 20, conditions=conditions,
                                                arrays={"model_vtune_v": np.full(20, vtune)},
                                                reads=[("duty", cosim.DUTY, duty, 12)])
        return records

    return run_specs, calls


@pytest.fixture
def coarse_survey(monkeypatch):
    from damtap import ramps

    monkeypatch.setattr(ramps, "FREQUENCIES", np.linspace(1.8e9, 2.1e9, 16))
    monkeypatch.setattr(ramps, "START_STEP_C", 15.0)
    monkeypatch.setattr(closed_loop, "ACQUISITIONS", 8)


def test_least_room_ramps_follow_the_bands_dll_ctrl_locks_in(tmp_path, coarse_survey):
    from damtap import ramps

    table = least_room_tables()
    paper_heating, paper_cooling, _ = ramps.pick(table)
    runs, notes = [], {"ramps": []}
    run_specs, calls = locking_runner(tmp_path, table)
    closed_loop.least_room_ramps(table, runs, notes, run_specs, lambda text: None)
    picked = {ramp.kind: ramp for _, ramp, _ in notes["least_room"]}
    assert picked["heating"].room == pytest.approx(paper_heating.room)
    assert picked["cooling"].room == pytest.approx(paper_cooling.room)
    assert [run["name"] for run in runs] == notes["ramps"] == [name for name, _, _ in notes["least_room"]]
    assert runs[0]["ops"][-1] == {"op": "ramp", "from_c": picked["heating"].start_c, "to_c": picked["heating"].end_c,
                                  "cycles": closed_loop.RAMP_CYCLES, "tag": "ramp"}
    assert calls and calls[0] <= 2 * closed_loop.ACQUISITIONS


def test_least_room_ramps_take_the_band_the_logic_really_locks_in(tmp_path, coarse_survey):
    from damtap import ramps

    table = least_room_tables()
    line, logic = ramps.line_from_tables(table), ramps.logic_defaults()
    paper, _, _ = ramps.pick(table)

    # at the paper's worst heating reference the logic locks one band lighter, lower in vtune
    def lighter(spec, band):
        return band - 1 if spec["frequency_hz"] == paper.frequency_hz else band

    expected = np.inf
    for case in ramps.survey(line, logic, margin=(0.0, 0.0))["heating"]:
        band = lighter({"frequency_hz": case.frequency_hz}, case.nominal.band)
        vtune = ramps._Curves(line, case.start_c).lock_point(band, 0.5e12 / case.frequency_hz)
        expected = min(expected, ramps.ramp_in_band(line, case.frequency_hz, case.start_c, case.end_c, band,
                                                    vtune).room)
    runs, notes = [], {"ramps": []}
    closed_loop.least_room_ramps(table, runs, notes, locking_runner(tmp_path, table, lighter)[0], lambda text: None)
    heating = notes["least_room"][0][1]
    assert heating.room == pytest.approx(expected)
    assert heating.room > paper.room + 1e-3


def test_least_room_ramps_pick_a_start_that_never_locks(tmp_path, coarse_survey):
    table = least_room_tables()
    never = {float(np.linspace(1.8e9, 2.1e9, 16)[5])}
    runs, notes = [], {"ramps": []}
    closed_loop.least_room_ramps(table, runs, notes, locking_runner(tmp_path, table, never=never)[0],
                                 lambda text: None)
    for _, ramp, text in notes["least_room"]:
        assert ramp.frequency_hz in never and ramp.room == -np.inf
        assert "no lock at the start" in text


def test_least_room_ramps_widen_the_margin_to_the_offsets_they_read(tmp_path, coarse_survey):
    from damtap import ramps

    table = least_room_tables()
    lines = []
    runs, notes = [], {"ramps": []}
    closed_loop.least_room_ramps(table, runs, notes, locking_runner(tmp_path, table, offset=0.05)[0], lines.append)
    low, high = notes["y_offsets"]
    assert low == pytest.approx(0.05, abs=1e-4) and high == pytest.approx(0.05, abs=1e-4)
    assert notes["margin"] == (ramps.MARGIN[0], pytest.approx(0.05 + closed_loop.OFFSET_ALLOWANCE, abs=1e-4))
    assert any("survey again" in line for line in lines)
    runs, notes = [], {"ramps": []}
    closed_loop.least_room_ramps(table, runs, notes, locking_runner(tmp_path, table, offset=0.01)[0], lines.append)
    assert notes["margin"] == ramps.MARGIN
