import shutil

import pytest

from damtap import datasheet, line

CASES = datasheet.ROOT / "tests" / "cases" / "datasheet"
LINE_TT = CASES / "line_tt"


@pytest.fixture(scope="module")
def config():
    return datasheet.load_config()


def rows_by_name(rows):
    return {row.name: row for row in rows}


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(LINE_TT, folder)
    return folder


# values.csv and table.md

def test_known_values_give_the_known_table_line(config):
    rows, benches = config
    run = datasheet.load_run([LINE_TT], "abc1234", rows)
    low = rows_by_name(rows)["ref_range_low"]
    assert datasheet.results_lines([low], run, benches) == [[
        "Lowest reference frequency covered by some band (transistor line bench)", "≤ 1.8 GHz",
        "1.466", "not run", "not run", "met", "line bench, schematic"]]


def test_values_are_read_with_their_corner():
    values = datasheet.read_values(LINE_TT / "spec" / "values.csv")
    assert values[("band_overlap", "tt")] == (pytest.approx(87.7572), "87.7572")
    assert len(values) == 3


def test_row_absent_from_the_run_reads_not_run(config):
    rows, benches = config
    run = datasheet.load_run([LINE_TT], "abc1234", rows)
    by_name = rows_by_name(rows)
    assert datasheet.figure(by_name["static_error"], "tt", run, benches) == datasheet.NOT_RUN
    assert datasheet.figure(by_name["monitor_floor"], "ss", run, benches) == datasheet.NOT_RUN
    assert datasheet.figure(by_name["lock_tt"], "ss", run, benches) is None
    assert datasheet.status(by_name["static_error"], run) == datasheet.NOT_RUN


def without_overlap_figure(tmp_path, config):
    rows, _ = config
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "band_overlap" not in line))
    return rows, folder


def test_bench_that_ran_without_a_row_and_without_its_log_fails(config, tmp_path):
    rows, folder = without_overlap_figure(tmp_path, config)
    run = datasheet.load_run([folder], "abc1234", rows)
    with pytest.raises(datasheet.DatasheetError, match="command.log"):
        datasheet.results_lines(rows, run, {"line"})


def test_figure_dropped_by_signoff_is_read_from_the_bench_log(config, tmp_path):
    rows, folder = without_overlap_figure(tmp_path, config)
    (folder / "spec" / "line" / "tt" / "command.log").write_text(
        "band 0: 1.2 to 1.9 GHz\nband_overlap_pct = 12.5\nband_overlap_pct = 87.25\n")
    run = datasheet.load_run([folder], "abc1234", rows)
    found = datasheet.figure(rows_by_name(rows)["band_overlap"], "tt", run, {"line"})
    assert found == (pytest.approx(87.25), "87.25")


def test_bench_log_without_the_figure_reads_no_figure(config, tmp_path):
    rows, folder = without_overlap_figure(tmp_path, config)
    (folder / "spec" / "line" / "tt" / "command.log").write_text("fref_low_ghz = 1.4\n")
    run = datasheet.load_run([folder], "abc1234", rows)
    assert datasheet.figure(rows_by_name(rows)["band_overlap"], "tt", run, {"line"}) == datasheet.NO_FIGURE


def test_garbled_figure_in_the_bench_log_fails(config, tmp_path):
    rows, folder = without_overlap_figure(tmp_path, config)
    (folder / "spec" / "line" / "tt" / "command.log").write_text("band_overlap_pct = lots\n")
    run = datasheet.load_run([folder], "abc1234", rows)
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.figure(rows_by_name(rows)["band_overlap"], "tt", run, {"line"})


def test_missing_values_file_fails(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_run([folder], "abc1234", rows)


def test_missing_table_fails(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_run([folder], "abc1234", rows)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nref_range_low,tt,1.4x,GHz,configured\n", "garbled value"),
    ("row,where,value,unit,netlist\nref_range_low,tt,1.46,GHz\n", "fields"),
    ("row,where,value,unit,netlist\nref_range_low,hot,1.46,GHz,configured\n", "unknown corner"),
    ("row,where,value,unit,netlist\nref_range_low,tt,nan,GHz,configured\n", "not finite"),
    ("row,where,value,unit,netlist\nref_range_low,tt,1.4,GHz,configured\nref_range_low,tt,1.5,GHz,configured\n",
     "twice"),
    ("row,where,figure,unit,netlist\nref_range_low,tt,1.46,GHz,configured\n", "header"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_statuses_of_one_row_are_all_kept(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    table = folder / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines + [lines[2].replace("| met |", "| missed |")]) + "\n")
    run = datasheet.load_run([folder], "abc1234", rows)
    assert datasheet.status(rows_by_name(rows)["ref_range_low"], run) == "met, missed"
    assert datasheet.status(rows_by_name(rows)["ref_range_high"], run) == "met"


@pytest.mark.parametrize("text", ["", "| Row | Limit | Status |\n|---|---|---|\n| a | b | met |\n",
                                  "| Lowest | at most 1.8 | 1.4 | GHz | tt | 1.4 | 1.4 | met |\n"])
def test_table_without_its_header_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_statuses(path)


def test_garbled_table_line_fails(tmp_path):
    path = tmp_path / "table.md"
    text = (LINE_TT / "spec" / "table.md").read_text().splitlines()
    path.write_text("\n".join(text + ["| Lowest reference | at most 1.8 | met |"]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled table line"):
        datasheet.read_statuses(path)


def test_row_outside_the_configuration_fails(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    with (folder / "spec" / "values.csv").open("a") as handle:
        handle.write("made_up_row,tt,1.0,ps,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="not in the configuration"):
        datasheet.load_run([folder], "abc1234", rows)


def test_figure_from_two_runs_fails(config):
    rows, _ = config
    with pytest.raises(datasheet.DatasheetError, match="two runs"):
        datasheet.load_run([LINE_TT, LINE_TT], "abc1234", rows)


def test_figure_of_a_later_revision_replaces_the_earlier_one(config, tmp_path):
    rows, _ = config
    later = copy_case(tmp_path)
    values = later / "spec" / "values.csv"
    values.write_text(values.read_text().replace("87.7572", "80.5"))
    run = datasheet.load_run([f"{LINE_TT}@abc1234", f"{later}@def5678"], None, rows)
    assert run.values[("band_overlap", "tt")] == (pytest.approx(80.5), "80.5")
    run = datasheet.load_run([f"{later}@def5678", f"{LINE_TT}@abc1234"], None, rows)
    assert run.values[("band_overlap", "tt")] == (pytest.approx(87.7572), "87.7572")
    text = datasheet.describe(run, 0.15, "a run")
    assert "revision def5678" in text and "revision abc1234" in text and "the later run" in text


def test_folder_names_its_own_revision(config):
    rows, _ = config
    run = datasheet.load_run([f"{LINE_TT}@def5678"], "abc1234", rows)
    assert run.revision_of(LINE_TT) == "def5678"
    run = datasheet.load_run([LINE_TT], "abc1234", rows)
    assert run.revision_of(LINE_TT) == "abc1234"


@pytest.mark.parametrize("entry", [f"{LINE_TT}@", "@abc1234"])
def test_folder_with_an_empty_revision_or_path_fails(config, entry):
    rows, _ = config
    with pytest.raises(datasheet.DatasheetError, match="needs a revision"):
        datasheet.load_run([entry], None, rows)


def test_folder_without_any_revision_fails(config):
    rows, _ = config
    with pytest.raises(datasheet.DatasheetError, match="needs a revision"):
        datasheet.load_run([LINE_TT], None, rows)


def test_monitor_rows_are_in_the_run(config):
    rows, benches = config
    quiet = rows_by_name(rows)["monitor_quiet"]
    assert quiet.own and quiet.corners == ("tt",)
    assert rows_by_name(rows)["monitor_fixed_agree"].own
    assert "monitor" in benches
    assert [row.name for row in rows].count("monitor_floor") == 1


# margins

def test_margin_move_of_a_max_row(config):
    ripple = rows_by_name(config[0])["ripple"]
    assert datasheet.margin(ripple, 0.6) == pytest.approx(0.4)
    assert datasheet.margin_move(ripple, 0.6, 0.8) == pytest.approx(-0.2)
    assert datasheet.margin_move(ripple, 0.8, 0.6) == pytest.approx(0.2)


def test_margin_move_of_a_min_row(config):
    overlap = rows_by_name(config[0])["band_overlap"]
    assert datasheet.margin(overlap, 87.0) == pytest.approx(77.0)
    assert datasheet.margin_move(overlap, 87.0, 80.0) == pytest.approx(-7.0)
    assert datasheet.margin_move(overlap, 80.0, 87.0) == pytest.approx(7.0)


def test_margin_of_a_two_sided_row_takes_the_nearer_limit(config):
    static = rows_by_name(config[0])["static_error"]
    assert datasheet.margin(static, -1.0) == pytest.approx(3.0)
    assert datasheet.margin(static, 1.5) == pytest.approx(2.5)
    assert datasheet.margin_move(static, -0.5, 1.0) == pytest.approx(-0.5)
    assert datasheet.margin(static, 4.5) == pytest.approx(-0.5)


def test_margin_line_without_the_doubled_run_reads_not_run(config):
    rows, benches = config
    run = datasheet.load_run([LINE_TT], "abc1234", rows)
    low = rows_by_name(rows)["ref_range_low"]
    lines = datasheet.margin_lines([low], run, None, benches)
    assert lines[0][2:] == ["tt", "1.466", "not run", "not run"]
    assert [entry[2] for entry in lines] == ["tt", "ss", "ff"]
    assert lines[1][:2] == ["", ""]


def test_margin_line_with_both_runs(config):
    rows, benches = config
    single = datasheet.load_run([LINE_TT], "abc1234", rows)
    doubled = datasheet.load_run([LINE_TT], "abc1234", rows)
    doubled.values[("ref_range_low", "tt")] = (1.5, "1.5")
    low = rows_by_name(rows)["ref_range_low"]
    assert datasheet.margin_lines([low], single, doubled, benches)[0][-1] == "-0.0336"


# limits

def test_limit_texts(config):
    by_name = rows_by_name(config[0])
    assert datasheet.limit_text(by_name["static_error"]) == "±4 ps"
    assert datasheet.limit_text(by_name["lock_time"]) == "≤ 2000 ns at ss"
    assert datasheet.limit_text(by_name["ripple_stretch"]) == "≤ 0.5 ps (stretch)"
    assert datasheet.limit_text(by_name["band_overlap"]) == "≥ 10 %"
    assert datasheet.limit_text(by_name["lock_corners"]) == "≥ 1"
    assert datasheet.limit_text(by_name["monitor_skew"]) == "≤ 0.3 ps (own row)"


def test_table_cells_escape_markup():
    text = datasheet.list_table(["Row"], [["|mean| + 3 sigma, *all* of vtune_cap"]], [10])
    assert "\\|mean\\| + 3 sigma, \\*all\\* of vtune\\_cap" in text


def test_configuration_holds_every_row(config):
    names = {row.name for row in config[0]}
    assert {"ref_range_low", "power", "flow_hold_fast", "spacing_nominal", "monitor_skew"} <= names


# tuning curves

def test_tuning_ranges_known_answer():
    rows = datasheet.load_tuning(LINE_TT / "spec" / "line" / "tt" / "line_tuning.csv", "tt", 0.15)
    ranges = datasheet.band_ranges(rows)
    assert ranges[0] == pytest.approx((1e3 / 600, 2.5), rel=1e-5)
    assert ranges[7] == pytest.approx((1e3 / 460, 1e3 / 260), rel=1e-5)


def test_tuning_of_another_corner_or_wire_fails():
    path = LINE_TT / "spec" / "line" / "tt" / "line_tuning.csv"
    with pytest.raises(datasheet.DatasheetError, match="not ss"):
        datasheet.load_tuning(path, "ss", 0.15)
    with pytest.raises(datasheet.DatasheetError, match="wire load"):
        datasheet.load_tuning(path, "tt", 0.30)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1] + [lines[1].replace("300.0000", "3OO")] + lines[2:],
    lambda lines: [lines[0].replace("d16_ps", "d16")] + lines[1:],
    lambda lines: [entry for entry in lines if not entry.startswith("tt,0.7,27,0.15,5,")],
    lambda lines: lines[:1],
    lambda lines: lines + ["tt,0.7,27,0.15,3,0.1"],
])
def test_garbled_tuning_table_fails(tmp_path, change):
    lines = (LINE_TT / "spec" / "line" / "tt" / "line_tuning.csv").read_text().splitlines()
    path = tmp_path / "line_tuning.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(line.LineError):
        line.load_tuning(path)


def test_line_run_without_its_tuning_table_fails(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    (folder / "spec" / "line" / "tt" / "line_tuning.csv").unlink()
    run = datasheet.load_run([folder], "abc1234", rows)
    with pytest.raises(datasheet.DatasheetError, match="left no line_tuning.csv"):
        datasheet.tuning_paths(run)


def test_tuning_table_written_by_the_line_bench_reads_back(tmp_path):
    table = {"corner": "ss", "vdd": 0.665, "temp": 125, "vtune_v": [0.0665, 0.5985],
             "bands": {band: {"tau_ps": [20.0, 15.0], "d16_ps": [320.0, 240.0]} for band in range(8)}}
    path = tmp_path / "line_tuning.csv"
    line.save_tuning(table, path, 0.30)
    rows = datasheet.load_tuning(path, "ss", 0.30)
    assert len(rows) == 16
    assert rows[1]["fref_ghz"] == pytest.approx(1e3 / 480, rel=1e-5)
    assert rows[1]["vtune_share"] == pytest.approx(0.9)


def test_tuning_table_takes_the_corner_wire_load_when_none_is_given(tmp_path, monkeypatch):
    table = {"corner": "tt", "vdd": 0.7, "temp": 27, "vtune_v": [0.07, 0.63],
             "bands": {band: {"tau_ps": [17.0, 14.0], "d16_ps": [272.0, 224.0]} for band in range(8)}}
    monkeypatch.delenv("SIGNOFF_WIRE_CAP", raising=False)
    line.save_tuning(table, tmp_path / "nominal.csv")
    assert len(datasheet.load_tuning(tmp_path / "nominal.csv", "tt", 0.15)) == 16
    monkeypatch.setenv("SIGNOFF_WIRE_CAP", "0.3f")
    line.save_tuning(table, tmp_path / "doubled.csv")
    assert len(datasheet.load_tuning(tmp_path / "doubled.csv", "tt", 0.30)) == 16


# whole generator

def test_generate_writes_tables_and_plots(tmp_path):
    lock = datasheet.ROOT / "doc" / datasheet.LOCK_TRANSIENT
    output = tmp_path / "out"
    datasheet.generate([LINE_TT], "abc1234", output=output, lock_image=lock, lock_origin="a settling run")
    results = (output / "results.rst").read_text()
    assert "revision abc1234 (bench line at tt)" in results
    assert "1.466" in results
    margins = (output / "margins.rst").read_text()
    assert "At 0.30 fF no run has been made yet" in margins
    assert (output / "tuning_tt.png").stat().st_size > 1000
    assert not (output / "tuning_ss.png").exists()
    assert "a settling run" in (output / "lock_transient.rst").read_text()
    assert (tmp_path / datasheet.LOCK_TRANSIENT).read_bytes() == lock.read_bytes()


def test_generate_draws_the_doubled_wire_curves_dashed(tmp_path):
    doubled = copy_case(tmp_path)
    tuning = doubled / "spec" / "line" / "tt" / "line_tuning.csv"
    tuning.write_text(tuning.read_text().replace("tt,0.7,27,0.15,", "tt,0.7,27,0.3,"))
    output = tmp_path / "out"
    datasheet.generate([LINE_TT], "abc1234", [doubled], "def5678", output=output,
                       lock_image=datasheet.ROOT / "doc" / datasheet.LOCK_TRANSIENT, lock_origin="a settling run")
    assert "doubled-wire run of revision def5678" in (output / "tuning.rst").read_text()
    assert "the figures come from signoff sim runs of revision def5678" in (output / "margins.rst").read_text()


def test_generate_refuses_a_doubled_run_at_the_single_wire_load(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="another wire load"):
        datasheet.generate([LINE_TT], "abc1234", [LINE_TT], "def5678", output=tmp_path / "out",
                           lock_image=datasheet.ROOT / "doc" / datasheet.LOCK_TRANSIENT, lock_origin="a run")


def test_generate_needs_the_run_of_a_lock_transient(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="needs the run"):
        datasheet.generate([LINE_TT], "abc1234", output=tmp_path / "out",
                           lock_image=datasheet.ROOT / "doc" / datasheet.LOCK_TRANSIENT)


def test_lock_transient_comes_from_the_runs_settling_run(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    plot = folder / "spec" / "loop" / "tt" / "loop" / "run" / "lock_transient.png"
    plot.parent.mkdir(parents=True)
    plot.write_bytes(b"plot of the run")
    output = tmp_path / "doc" / "datasheet"
    output.mkdir(parents=True)
    run = datasheet.load_run([folder], "abc1234", rows)
    text = datasheet.lock_transient_section(run, output)
    assert "settling run (bench loop) at tt of revision abc1234" in text
    assert (tmp_path / "doc" / datasheet.LOCK_TRANSIENT).read_bytes() == b"plot of the run"


def test_bench_outside_the_run_or_not_built_is_named_in_the_run_column(config):
    rows, benches = config
    by_name = rows_by_name(rows)
    assert datasheet.run_text(by_name["monitor_floor"], benches - {"monitor"}) == \
        "monitor bench, schematic, run outside the sign-off run"
    assert datasheet.run_text(by_name["power"], benches) == "power run, schematic and mapped logic, bench not built yet"
    assert datasheet.run_text(by_name["band_overlap"], benches) == "line bench, schematic"


def test_table_cells_keep_escaped_bars_in_their_cell():
    line = r"| Spacing, \|mean\| + 3 sigma | at most 3 |  | ps |  |  |  | not measured |"
    cells = datasheet.table_cells(line)
    assert len(cells) == 8
    assert cells[0] == "Spacing, |mean| + 3 sigma"
    assert cells[-1] == "not measured"


def test_table_cells_split_plain_lines():
    assert datasheet.table_cells("| a | b |") == ["a", "b"]


def test_doubled_run_without_tuning_tables_draws_no_dashed_curves(config, tmp_path):
    rows, _ = config
    folder = copy_case(tmp_path)
    (folder / "spec" / "line" / "tt" / "line_tuning.csv").unlink()
    run = datasheet.load_run([folder], "abc1234", rows)
    assert datasheet.tuning_paths(run, required=False) == {}
    with pytest.raises(datasheet.DatasheetError, match="left no line_tuning.csv"):
        datasheet.tuning_paths(run)


def test_margin_move_without_a_figure_reads_no_figure(config, tmp_path, monkeypatch):
    rows, _ = config
    overlap = rows_by_name(rows)["band_overlap"]
    answers = {"single": (87.0, "87"), "doubled": datasheet.NO_FIGURE}
    monkeypatch.setattr(datasheet, "figure", lambda row, corner, run, benches: answers[run])
    lines = datasheet.margin_lines([overlap], "single", "doubled", {"line"})
    assert lines[0][-3:] == ["87", datasheet.NO_FIGURE, datasheet.NO_FIGURE]
