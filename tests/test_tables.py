import json
import os
import pathlib

import numpy as np
import pytest

import model_tables
from damtap import pump, spice, tables
from damtap.measure import MeasureError
from damtap.tables import TableError, Tables

VTUNES = [0.07, 0.21, 0.35, 0.49, 0.63]


def line_table(scale=1.0, bands=range(8), temperature=27.0):
    """A damtap.line table whose band b has d16 = scale x (200 + 10 b - 100 v) ps."""
    figures = {}
    vtunes = np.array(VTUNES)
    for band in bands:
        d16 = scale * (200.0 + 10 * band - 100 * vtunes)
        buffer = np.full(vtunes.size, 9.0)
        cn = np.outer(d16 / 16, np.arange(1, 17)) + 9.0
        figures[band] = {
            "tau_ps": (d16 / 16).tolist(),
            "d16_ps": d16.tolist(),
            "cp_ps": cn.tolist(),
            "cn_ps": cn.tolist(),
            "cd17n_ps": (d16 * 17 / 16 + 9.0).tolist(),
            "control_buffer_ps": buffer.tolist(),
        }
    return {"corner": "tt", "vdd": 0.7, "temp": temperature, "vtune_v": VTUNES, "window": [0.1, 0.9],
            "bands": figures}


# validation

def test_tables_round_trip(tmp_path):
    original = model_tables.make()
    tables.save(original, tmp_path / "tables.json")
    loaded = tables.load(tmp_path / "tables.json")
    assert np.array_equal(loaded.line, original.line)
    assert loaded.word_lag == original.word_lag


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text("{ not json")
    with pytest.raises(TableError, match="garbled"):
        tables.load(path)


def test_missing_entry_fails(tmp_path):
    values = model_tables.make().to_dict()
    del values["dn_mv"]
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(values))
    with pytest.raises(TableError, match="dn_mv"):
        tables.load(path)


@pytest.mark.parametrize("change", [
    {"up_mv": "garbled"},
    {"up_mv": [[1.0, 2.0]]},
    {"dn_mv": [[0.1, 0.2, -0.3, 0.4, 0.5, 0.6, 0.7]]},
    {"line_vtunes": [0.07, 0.35, 0.21, 0.49, 0.63]},
    {"line_temperatures": [27.0, 125.0]},
    {"droop_uv_per_ns": [[float("nan"), 0.0]]},
    {"word_lag": 3},
    {"preset_tau_ns": 0.0},
    {"detector_offset_ps": "x"},
    {"monitor_offsets_ps": [[0.0], [0.0], [0.0]]},
    {"monitor_offsets_ps": [[0.0, float("nan")]]},
    {"monitor_offsets_ps": [0.0, 0.0]},
    {"step_vtunes": np.linspace(0.0, 0.63, 7)},
])
def test_garbled_table_fails(change):
    with pytest.raises(TableError):
        model_tables.make(**change)


def test_share_ratios_by_hand():
    table = model_tables.make()
    ratios = table.share_ratios()
    # a 1.5 mV step at 0.07 V from a 0.7 V supply
    table.up_mv[0, 0] = 1.5
    assert table.share_ratios()[0, 0, 0] == pytest.approx(1.5e-3 / 0.63)
    assert ratios[1, 0, 3] == pytest.approx(model_tables.CUP_SHARE)


# line tables

def test_line_layers_take_the_buffer_off_the_control_taps():
    bands, layers = tables.line_layers(line_table())
    assert bands == list(range(8))
    d16 = 200.0 + 10 * 3 - 100 * 0.35
    assert layers[0, 3, 2] == pytest.approx(d16)
    assert layers[1, 3, 2] == pytest.approx(d16)
    assert layers[2, 3, 2] == pytest.approx(d16 * 15 / 16)
    assert layers[3, 3, 2] == pytest.approx(d16 * 17 / 16)


def test_line_layers_reject_a_garbled_table():
    table = line_table()
    del table["bands"][2]["cn_ps"]
    with pytest.raises(TableError):
        tables.line_layers(table)


def test_operating_band_is_nearest_mid_vtune():
    # T/2 = 250 ps: band 7 reaches it at 0.2 V, band 8 would at 0.3 V, band 6 at 0.1 V
    table = line_table(bands=range(8))
    table["bands"][7]["d16_ps"] = (250.0 - 100 * (np.array(VTUNES) - 0.35)).tolist()
    assert tables.operating_band(table) == 7
    table = line_table(bands=range(4))
    with pytest.raises(TableError, match="no band"):
        tables.operating_band(table)


def test_scaled_line_takes_the_first_band_ratio_and_reports_its_miss():
    reference = line_table()
    partial = line_table(scale=1.1, bands=[3, 5], temperature=125.0)
    # band 5 heats 2 % more than band 3, which sets the scaling
    for key in ("d16_ps",):
        partial["bands"][5][key] = (np.array(partial["bands"][5][key]) * 1.02).tolist()
    layers, temperatures, vtunes, worst = tables.scaled_line(reference, {125.0: partial})
    assert temperatures.tolist() == [27.0, 125.0]
    band0 = 200.0 - 100 * np.array(VTUNES)
    assert layers[0, 1, 0] == pytest.approx(1.1 * band0)
    assert layers[0, 1, 5] == pytest.approx(1.1 * 1.02 * (250.0 - 100 * np.array(VTUNES)))
    assert worst == pytest.approx(np.max(1.1 * 0.02 * (250.0 - 100 * np.array(VTUNES))))


def test_scaled_line_rejects_another_grid():
    partial = line_table(bands=[3, 5], temperature=125.0)
    partial["vtune_v"] = [0.1, 0.2, 0.35, 0.49, 0.63]
    with pytest.raises(TableError, match="grid"):
        tables.scaled_line(line_table(), {125.0: partial})


def test_scaled_steps_follow_the_sparse_ratio():
    reference = {"vtune_v": [0.1, 0.2, 0.3, 0.4, 0.5], "up_mv": [2.0, 1.6, 1.2, 0.8, 0.4],
                 "dn_mv": [0.4, 0.8, 1.2, 1.6, 2.0]}
    sparse = {"vtune_v": [0.1, 0.5], "up_mv": [2.2, 0.4], "dn_mv": [0.4, 2.0]}
    scaled = tables.scaled_steps(reference, sparse)
    # ratio 1.1 at 0.1 V falling to 1.0 at 0.5 V
    assert scaled["up_mv"] == pytest.approx([2.2, 1.6 * 1.075, 1.2 * 1.05, 0.8 * 1.025, 0.4])
    assert scaled["dn_mv"] == pytest.approx(reference["dn_mv"])


@pytest.mark.parametrize("sparse", [
    {"vtune_v": [0.1, 0.5], "up_mv": [2.2], "dn_mv": [0.4, 2.0]},
    {"vtune_v": [0.5, 0.1], "up_mv": [2.2, 0.4], "dn_mv": [0.4, 2.0]},
    {"vtune_v": [0.1, 0.5], "dn_mv": [0.4, 2.0]},
])
def test_scaled_steps_reject_a_garbled_sweep(sparse):
    reference = {"vtune_v": [0.1, 0.3, 0.5], "up_mv": [2.0, 1.2, 0.4], "dn_mv": [0.4, 1.2, 2.0]}
    with pytest.raises(TableError):
        tables.scaled_steps(reference, sparse)


# temperature override

def test_temperature_header_sets_the_temperature_after_the_corner(tmp_path, monkeypatch):
    header = tmp_path / "corner.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with tables.at_temperature(tmp_path / "run", -40.0) as path:
        assert os.environ["SIGNOFF_HEADER"] == str(path)
        assert os.environ["SIGNOFF_TEMP"] == "-40"
        assert path.read_text().splitlines() == [f'.include "{header}"', ".temp -40"]
    assert os.environ["SIGNOFF_HEADER"] == str(header)
    assert os.environ["SIGNOFF_TEMP"] == "27"


def test_temperature_header_needs_the_corner_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        tables.temperature_header(tmp_path, 125.0)


def test_preset_time_constant_from_the_pump_netlist():
    assert tables.preset_time_constant(1.0, 1.0) == pytest.approx(15e3 * 1.35e-12 * 1e9)
    assert tables.preset_time_constant(1.15, 1.15) == pytest.approx(20.25 * 1.15 ** 2)


def divider_netlist(folder, top, bottom):
    path = folder / "pump.sp"
    path.write_text(f"Rtop top middle {{{top}*res_scale}}\nRbottom middle bottom {{{bottom}*res_scale}}\n")
    return path


def test_preset_level_from_the_pump_netlist(tmp_path):
    # the design's divider, 54k over 21.5k: 0.30 of vdd
    assert tables.preset_level(0.7, 1.0) / 0.7 == pytest.approx(0.300, abs=2e-3)
    # two 30k halves: mid-supply at every res_scale
    (tmp_path / "halves").mkdir()
    halves = divider_netlist(tmp_path / "halves", "30k", "30k")
    assert tables.preset_level(0.7, 1.0, halves) == pytest.approx(0.35)
    assert tables.preset_level(0.7, 1.15, halves) == pytest.approx(0.35)
    # 54k over 21.5k with 2.8k switches: 24.3 / 81.1 of vdd
    trial = divider_netlist(tmp_path, "54k", "21.5k")
    assert tables.preset_level(0.7, 1.0, trial) == pytest.approx(0.7 * 24.3 / 81.1)
    assert tables.preset_level(0.7, 1.0, trial) / 0.7 == pytest.approx(0.300, abs=2e-3)
    # the resistors follow res_scale and the switches do not
    assert tables.preset_level(0.7, 1.15, trial) == pytest.approx(0.7 * (21.5e3 * 1.15 + 2.8e3) / (75.5e3 * 1.15 + 5.6e3))


def test_preset_level_follows_the_divider_both_ways(tmp_path):
    low = tables.preset_level(1.0, 1.0, divider_netlist(tmp_path, "30k", "10k"))
    assert low == pytest.approx(12.8 / 45.6)
    high = tables.preset_level(1.0, 1.0, divider_netlist(tmp_path, "10k", "30k"))
    assert high == pytest.approx(32.8 / 45.6)
    assert low + high == pytest.approx(1.0)
    assert tables.preset_level(0.7, 1.0, divider_netlist(tmp_path, "30k", "30k")) == pytest.approx(0.35)


@pytest.mark.parametrize("text", ["", "Rtop top middle {30k*res_scale}\n", "Rtop top middle 30k\nRbottom middle bottom 30k\n",
                                  "Rtop top middle {0k*res_scale}\nRbottom middle bottom {30k*res_scale}\n"])
def test_preset_level_refuses_a_garbled_divider(tmp_path, text):
    path = tmp_path / "pump.sp"
    path.write_text(text)
    with pytest.raises(TableError):
        tables.preset_level(0.7, 1.0, path)
    with pytest.raises(TableError):
        tables.preset_level(0.7, 1.0, tmp_path / "missing.sp")


# pump sweeps, through the contract of damtap.pump

def test_pump_tables_call_the_sweeps_at_the_temperature(tmp_path, monkeypatch):
    calls = []

    def step_sweep(folder, vtunes, temp=None):
        calls.append(("step", temp))
        return {"vtune_v": list(vtunes), "up_mv": [1.0] * len(vtunes), "dn_mv": [1.0] * len(vtunes)}

    def leakage_sweep(folder, vtunes, temp=None):
        calls.append(("leakage", temp))
        return {"vtune_v": list(vtunes), "droop_uv_per_ns": [0.5] * len(vtunes)}

    monkeypatch.setattr(pump, "step_sweep", step_sweep, raising=True)
    monkeypatch.setattr(pump, "leakage_sweep", leakage_sweep, raising=True)
    result = tables.pump_tables(tmp_path, [0.1, 0.3], [0.1, 0.3], -40.0)
    assert calls == [("step", -40.0), ("leakage", -40.0)]
    assert result["steps"]["up_mv"] == [1.0, 1.0]


def test_pump_tables_reject_a_sweep_without_its_keys(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "step_sweep", lambda folder, vtunes, temp=None: {"vtune_v": vtunes},
                        raising=True)
    monkeypatch.setattr(pump, "leakage_sweep", lambda folder, vtunes, temp=None: {}, raising=True)
    with pytest.raises(TableError, match="up_mv"):
        tables.pump_tables(tmp_path, [0.1], [0.1], None)


# the whole measurement, with every block bench replaced

class InlineRunner:
    def __init__(self, workers=1):
        pass

    def submit(self, *arguments):
        result = fake_job(*arguments)

        class Done:
            def result(self):
                return result

        return Done()

    def close(self):
        pass


def fake_job(kind, folder, temperature, corner_temperature, arguments):
    if kind == "check":
        return temperature
    if kind == "line":
        scale = 1.0 if temperature is None else 1 + 1e-3 * (temperature - corner_temperature)
        bands = arguments.get("bands", range(8))
        return line_table(scale, bands, corner_temperature if temperature is None else temperature)
    if kind == "offset":
        return -0.1 if arguments["prior"] == 0 else -0.3
    if kind == "monitor":
        return monitor_skews(temperature)
    if kind == "div4":
        return {"ok": True, "logic_delay_ps": 22.0, "slot_delay_ps": 32.0}
    if kind == "deser4":
        return {"ok": True, "load_margin_ps": 17.0, "word_delay_ps": 44.0}
    if kind == "pump":
        vtunes = arguments["vtunes"]
        return {"steps": {"vtune_v": vtunes, "up_mv": [1.0] * len(vtunes), "dn_mv": [0.9] * len(vtunes)},
                "leakage": {"vtune_v": arguments["leakage_vtunes"],
                            "droop_uv_per_ns": [1.0] * len(arguments["leakage_vtunes"])}}
    raise AssertionError(kind)


def monitor_skews(temperature):
    return {"early": 1.0 + 0.01 * temperature, "late": -0.5 - 0.002 * temperature}


def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(tables, "Runner", InlineRunner)


def test_measure_builds_tables_at_three_temperatures(tmp_path, monkeypatch):
    corner(monkeypatch)
    result, reference = tables.measure(tmp_path, log=lambda text: None)
    assert result.line_temperatures.tolist() == [-40.0, 27.0, 125.0]
    assert result.step_temperatures.tolist() == [-40.0, 27.0, 125.0]
    assert result.detector_offset_ps == pytest.approx(-0.1)
    # each column the detector's flip skew (after a 1 for xearly, a 0 for xlate) moved by that
    # temperature's skews, in the line's temperature order
    for column, temperature in enumerate((-40.0, 27.0, 125.0)):
        assert result.monitor_offsets_ps[0, column] == pytest.approx(-0.3 + 1.0 + 0.01 * temperature)
        assert result.monitor_offsets_ps[1, column] == pytest.approx(-0.1 - 0.5 - 0.002 * temperature)
    assert result.word_lag == 0
    assert result.notes["line_scaling_error_ps"] == pytest.approx(0.0, abs=1e-9)
    # band 7 reaches 250 ps nearest mid-vtune (at 0.2 V), and the other temperatures measure it and band 5
    assert result.notes["operating_band"] == 7
    assert result.notes["scaled_band"] == 5
    assert result.line[0, 2, 0, 0] == pytest.approx(1.098 * (200.0 - 7.0))


def test_measure_fails_on_a_wrong_word_alignment(tmp_path, monkeypatch):
    corner(monkeypatch)
    original = fake_job

    def job(kind, *rest):
        if kind == "deser4":
            return {"ok": False, "load_margin_ps": 17.0, "word_delay_ps": 44.0}
        return original(kind, *rest)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    with pytest.raises(TableError, match="deser4"):
        tables.measure(tmp_path, log=lambda text: None)


def test_measure_fails_on_a_divider_without_its_slot(tmp_path, monkeypatch):
    corner(monkeypatch)
    original = fake_job

    def job(kind, *rest):
        if kind == "div4":
            return {"ok": False, "logic_delay_ps": 22.0, "slot_delay_ps": 32.0}
        return original(kind, *rest)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    with pytest.raises(TableError, match="div4"):
        tables.measure(tmp_path, log=lambda text: None)


@pytest.mark.parametrize("garbled", [{"early": 0.2}, {"early": "slow", "late": 0.1}, None])
def test_measure_fails_on_a_garbled_monitor_skew(tmp_path, monkeypatch, garbled):
    corner(monkeypatch)
    original = fake_job

    def job(kind, folder, temperature, *rest):
        if kind == "monitor" and temperature == 125.0:
            return garbled
        return original(kind, folder, temperature, *rest)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    with pytest.raises(TableError, match="monitor skew at 125 C"):
        tables.measure(tmp_path, log=lambda text: None)


def test_window_offsets_need_every_temperature():
    with pytest.raises(TableError, match="no monitor skew at -40 C"):
        tables.window_offsets(0.0, 0.2, {27.0: {"early": 0.0, "late": 0.0}}, [-40.0, 27.0])


def test_measure_fails_without_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(spice.SpiceError):
        tables.measure(tmp_path, log=lambda text: None)


def test_runner_returns_a_worker_failure(tmp_path):
    runner = tables.Runner(1)
    try:
        job = runner.submit("nothing", tmp_path, None, 27.0, {})
        with pytest.raises(TableError, match="unknown measurement"):
            job.result()
    finally:
        runner.close()


def test_smooth_line_keeps_a_cubic_and_its_slope():
    vtunes = np.linspace(0.07, 0.63, 5)
    curve = 300 - 400 * vtunes + 300 * vtunes ** 2 - 150 * vtunes ** 3
    layers = np.broadcast_to(curve, (4, 3, 8, 5)).copy()
    smooth, fine, worst = tables.smooth_line(layers, vtunes)
    assert fine.size == tables.LINE_FINE_POINTS
    assert fine[0] == pytest.approx(0.07) and fine[-1] == pytest.approx(0.63)
    assert worst < 1e-9
    exact = 300 - 400 * fine + 300 * fine ** 2 - 150 * fine ** 3
    assert np.allclose(smooth[2, 1, 5], exact)
    # slope at 0.343 V: the fit follows the curve, where the linear table is a knot away from it
    at = np.searchsorted(fine, 0.343)
    fitted = (smooth[0, 0, 0, at] - smooth[0, 0, 0, at - 1]) / (fine[at] - fine[at - 1])
    true = -400 + 600 * 0.343 - 450 * 0.343 ** 2
    assert fitted == pytest.approx(true, rel=0.05)


def test_smooth_line_reports_its_residual_for_a_curve_a_cubic_misses():
    vtunes = np.linspace(0.07, 0.63, 5)
    curve = np.where(vtunes < 0.3, 320.0, 250.0)
    smooth, _, worst = tables.smooth_line(np.broadcast_to(curve, (4, 1, 1, 5)).copy(), vtunes)
    assert 5.0 < worst < 70.0
    assert smooth.shape == (4, 1, 1, tables.LINE_FINE_POINTS)


def test_smooth_line_rejects_garbled_tables():
    vtunes = np.linspace(0.07, 0.63, 5)
    layers = np.ones((4, 1, 1, 5))
    with pytest.raises(TableError):
        tables.smooth_line(layers[..., :4], vtunes)
    with pytest.raises(TableError):
        tables.smooth_line(layers, vtunes[::-1])
    with pytest.raises(TableError):
        tables.smooth_line(layers[..., :3], vtunes[:3])
    broken = layers.copy()
    broken[0, 0, 0, 2] = np.nan
    with pytest.raises(TableError):
        tables.smooth_line(broken, vtunes)
    with pytest.raises(TableError):
        tables.smooth_line(layers[0], vtunes)


def test_scaled_steps_from_one_point_scale_by_one_ratio():
    reference = {"vtune_v": [0.1, 0.3, 0.5], "up_mv": [2.0, 1.2, 0.4], "dn_mv": [0.4, 1.2, 2.0]}
    sparse = {"vtune_v": [0.3], "up_mv": [1.32], "dn_mv": [0.6]}
    scaled = tables.scaled_steps(reference, sparse)
    assert scaled["up_mv"] == pytest.approx([2.2, 1.32, 0.44])
    assert scaled["dn_mv"] == pytest.approx([0.2, 0.6, 1.0])


# sweep points

def test_points_default_to_the_model_bench_sweeps():
    points = tables.Points()
    assert points.steps == tables.STEP_VTUNE_SHARES
    assert points.leakage == tables.LEAKAGE_VTUNE_SHARES
    assert points.offset_resolution_ps == pytest.approx(0.1)
    assert set(tables.LOGIC_POINTS.steps) < set(points.steps)
    assert set(tables.LOGIC_POINTS.leakage) < set(points.leakage)


@pytest.mark.parametrize("change", [
    {"steps": (0.5, 0.1)},
    {"steps": (0.0, 0.5)},
    {"leakage": (0.5, 1.0)},
    {"leakage": ()},
    {"other_steps": (0.45,)},
    {"offset_resolution_ps": 0.0},
    {"offset_resolution_ps": 5.0},
    {"offset_resolution_ps": 0.6},
    {"deser4_words": 1},
])
def test_points_refuse_a_bad_sweep(change):
    with pytest.raises(TableError):
        tables.Points(**change)


def test_measure_runs_the_points_it_is_given(tmp_path, monkeypatch):
    corner(monkeypatch)
    seen = {}
    original = fake_job

    def job(kind, folder, temperature, corner_temperature, arguments):
        seen.setdefault(kind, []).append((temperature, arguments))
        return original(kind, folder, temperature, corner_temperature, arguments)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    points = tables.Points(steps=(0.1, 0.5, 0.9), other_steps=(0.5,), leakage=(0.2, 0.8),
                           offset_resolution_ps=0.4, deser4_cycles=11)
    result, _ = tables.measure(tmp_path, log=lambda text: None, points=points)
    pumps = {temperature: arguments for temperature, arguments in seen["pump"]}
    assert pumps[27.0]["vtunes"] == pytest.approx([0.07, 0.35, 0.63])
    assert pumps[-40.0]["vtunes"] == pytest.approx([0.35])
    assert pumps[125.0]["leakage_vtunes"] == pytest.approx([0.14, 0.56])
    assert seen["deser4"][0][1]["cycles"] == 11
    assert seen["deser4"][0][1]["words"] == 2
    assert seen["offset"][0][1]["resolution_ps"] == pytest.approx(0.4)
    assert sorted(temperature for temperature, _ in seen["monitor"]) == [-40.0, 27.0, 125.0]
    assert all(arguments["resolution_ps"] == pytest.approx(0.4) for _, arguments in seen["monitor"])
    # one point at the other temperatures scales the corner's three
    assert result.step_vtunes.tolist() == pytest.approx([0.07, 0.35, 0.63])
    assert result.up_mv.shape == (3, 3)
    assert result.leakage_vtunes.tolist() == pytest.approx([0.14, 0.56])


def test_measure_defaults_to_the_model_bench_points(tmp_path, monkeypatch):
    corner(monkeypatch)
    seen = {}
    original = fake_job

    def job(kind, folder, temperature, corner_temperature, arguments):
        seen.setdefault(kind, []).append((temperature, arguments))
        return original(kind, folder, temperature, corner_temperature, arguments)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    tables.measure(tmp_path, log=lambda text: None)
    pumps = {temperature: arguments for temperature, arguments in seen["pump"]}
    assert len(pumps[27.0]["vtunes"]) == len(tables.Points().steps)
    assert len(pumps[125.0]["vtunes"]) == len(tables.Points().other_steps)
    assert seen["deser4"][0][1]["cycles"] == tables.Points().deser4_cycles


def test_measure_takes_a_line_table_that_the_caller_measures(tmp_path, monkeypatch):
    import concurrent.futures

    corner(monkeypatch)
    seen = []
    original = fake_job

    def job(kind, folder, temperature, corner_temperature, arguments):
        seen.append((kind, temperature))
        return original(kind, folder, temperature, corner_temperature, arguments)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    given = concurrent.futures.Future()
    given.set_result(line_table(1.01))
    result, reference = tables.measure(tmp_path, log=lambda text: None, line_table=given)
    assert ("line", None) not in seen
    assert ("line", -40.0) in seen and ("line", 125.0) in seen
    assert reference["bands"][0]["d16_ps"][0] == pytest.approx(1.01 * (200.0 - 7.0))
    assert result.line[0, 1, 0, 0] == pytest.approx(1.01 * (200.0 - 7.0))


# detector offset bracket

def _threshold(flip_ps, calls):
    def decide(skew):
        calls.append(skew)
        return 1 if skew * 1e12 < flip_ps else 0
    return decide


@pytest.mark.parametrize("resolution_ps", [0.1, 0.4])
@pytest.mark.parametrize("flip_ps", [-0.088, 0.218, -0.159, 0.49, -0.49, 0.0317])
def test_narrow_bracket_finds_the_wide_bracket_flip_in_fewer_runs(flip_ps, resolution_ps):
    from damtap import digital

    wide, narrow = [], []
    found_wide = digital.flip_point(_threshold(flip_ps, wide), -tables.OFFSET_SPAN, tables.OFFSET_SPAN,
                                    resolution_ps * 1e-12)
    found_narrow = digital.flip_point(_threshold(flip_ps, narrow), -tables.OFFSET_BRACKET, tables.OFFSET_BRACKET,
                                      resolution_ps * 1e-12)
    assert found_narrow == found_wide
    assert abs(found_narrow[0] * 1e12 - flip_ps) <= resolution_ps
    assert len(narrow) == len(wide) - 2


def _fake_offset(flip_ps, spans):
    from damtap import digital

    def offset(folder, vdd, prior, span, resolution):
        spans.append((span, pathlib.Path(folder).name))
        return digital.flip_point(_threshold(flip_ps, []), -span, span, resolution)

    return offset


def test_detector_offset_stays_in_the_narrow_bracket(tmp_path, monkeypatch):
    corner(monkeypatch)
    spans = []
    value = tables.detector_offset(tmp_path / "offset", 0, 0.1e-12, offset=_fake_offset(0.218, spans))
    assert value * 1e12 == pytest.approx(0.218, abs=0.1)
    assert spans == [(tables.OFFSET_BRACKET, "offset")]


@pytest.mark.parametrize("flip_ps", [1.3, -0.7])
def test_detector_offset_widens_when_the_flip_lies_outside(tmp_path, monkeypatch, flip_ps):
    corner(monkeypatch)
    spans = []
    value = tables.detector_offset(tmp_path / "offset", 0, 0.1e-12, offset=_fake_offset(flip_ps, spans))
    assert value * 1e12 == pytest.approx(flip_ps, abs=0.1)
    assert spans == [(tables.OFFSET_BRACKET, "offset"), (tables.OFFSET_SPAN, "wide")]


def test_detector_offset_fails_beyond_the_wide_bracket_and_on_other_errors(tmp_path, monkeypatch):
    corner(monkeypatch)
    with pytest.raises(MeasureError, match="no flip"):
        tables.detector_offset(tmp_path / "offset", 0, 0.1e-12, offset=_fake_offset(3.0, []))

    def broken(folder, vdd, prior, span, resolution):
        raise MeasureError("the first edge did not set early_a to 0")

    with pytest.raises(MeasureError, match="first edge"):
        tables.detector_offset(tmp_path / "offset", 0, 0.1e-12, offset=broken)


def test_measure_follows_the_reference_frequency(tmp_path, monkeypatch):
    corner(monkeypatch)
    seen = {}
    original = fake_job

    def job(kind, folder, temperature, corner_temperature, arguments):
        seen.setdefault(kind, []).append((temperature, arguments))
        return original(kind, folder, temperature, corner_temperature, arguments)

    monkeypatch.setattr(__import__(__name__), "fake_job", job)
    # T/2 = 217.4 ps: band 5 reaches it at 0.33 V, nearest mid-vtune, band 6 at 0.43 V
    result, _ = tables.measure(tmp_path, log=lambda text: None, frequency=2.3e9)
    assert result.notes["operating_band"] == 5
    assert result.notes["scaled_band"] == 7
    for kind in ("div4", "deser4", "line"):
        assert all(arguments["period"] == pytest.approx(1 / 2.3e9) for _, arguments in seen[kind])
    # at 1.8 GHz (277.8 ps) no band of this line is slow enough
    with pytest.raises(TableError, match="no band reaches T/2 at 1.8 GHz"):
        tables.measure(tmp_path, log=lambda text: None, frequency=1.8e9)


@pytest.mark.parametrize("frequency", [0.0, -2e9, float("nan")])
def test_measure_rejects_a_frequency_that_is_not_positive(tmp_path, monkeypatch, frequency):
    corner(monkeypatch)
    with pytest.raises(TableError, match="positive"):
        tables.measure(tmp_path, log=lambda text: None, frequency=frequency)
