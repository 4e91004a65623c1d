import pytest

from damtap import spice


def test_parse_measures_reads_numbers_only():
    text = "tpd                 =  2.441123e-12 targ=  3.1e-10\nnoise line = abc\nrise_ps = -4.5\n"
    values = spice.parse_measures(text)
    assert values == {"tpd": pytest.approx(2.441123e-12), "rise_ps": pytest.approx(-4.5)}


def test_run_gives_measures(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.tran 1n 10n\n.meas tran vb find v(b) at=5n\n.end\n"
    values = spice.run(deck, tmp_path, "divider", measures=["vb"])
    assert values["vb"] == pytest.approx(0.75, rel=1e-6)
    with spice.side_runs():
        values = spice.run(deck, tmp_path / "aside", "divider", measures=["vb"])
    assert values["vb"] == pytest.approx(0.75, rel=1e-6)


def test_run_fails_on_missing_measure(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="missing measures"):
        spice.run(deck, tmp_path, "divider", measures=["vb"])


def test_run_fails_on_unknown_subcircuit(tmp_path):
    deck = "broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "broken")


def test_run_fails_when_vvp_cannot_open_its_file(tmp_path):
    deck = "logic\nv1 a 0 1\n.control\necho /x/dll_ctrl_cosim.vvp: Unable to open input file.\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="unable to open input file"):
        spice.run(deck, tmp_path, "logic")


def test_run_links_the_compiled_logic(tmp_path, monkeypatch):
    logic = tmp_path / "Build_With_Capitals" / "dll_ctrl_cosim.vvp"
    logic.parent.mkdir()
    logic.write_text("#! compiled logic\n")
    monkeypatch.setattr(spice, "LOGIC", logic)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "dll_ctrl_cosim.vvp").symlink_to(tmp_path / "stale.vvp")
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n"
    spice.run(deck, folder, "divider")
    assert (folder / "dll_ctrl_cosim.vvp").resolve() == logic.resolve()


def test_run_without_compiled_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "LOGIC", tmp_path / "none" / "dll_ctrl_cosim.vvp")
    plain = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.tran 1n 10n\n.meas tran vb find v(b) at=5n\n.end\n"
    assert spice.run(plain, tmp_path / "plain", "divider", measures=["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)
    needs_logic = f'logic\n.include "{spice.ROOT / "spice/dll_ctrl_cosim.sp"}"\n.tran 1p 1n\n.end\n'
    with pytest.raises(spice.SpiceError, match="missing compiled logic"):
        spice.run(needs_logic, tmp_path / "logic", "logic")
    assert not (tmp_path / "logic" / "logic.log").exists()


def test_wrdata_round_trip_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0.1\n1e-12 0.2\n")
    data = spice.read_wrdata(good)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][1] == pytest.approx(0.2)
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 0.1 7\n1e-12\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(bad)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "absent.txt")


def test_signoff_files_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.signoff_files()


def test_corner_params_garbled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "zero point seven")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.corner_params()


def test_smaller_step_after_a_lost_time_step(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name="bench", measures=(), rawfile=None):
        tried.append(deck)
        if deck > 1e-12:
            raise spice.SpiceError("ngspice failed in x.log: Timestep too small")
        return {"ok": 1.0}

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_with_smaller_step(lambda step: step, 4e-12, tmp_path) == {"ok": 1.0}
    assert tried == [4e-12, 2e-12, 1e-12]


def test_every_try_writes_the_same_raw_file(monkeypatch, tmp_path):
    files = []

    def fake_run(deck, folder, name="bench", measures=(), rawfile=None):
        files.append(rawfile)
        if deck > 1e-12:
            raise spice.SpiceError("ngspice failed in x.log: Timestep too small")
        return {}

    monkeypatch.setattr(spice, "run", fake_run)
    spice.run_with_smaller_step(lambda step: step, 2e-12, tmp_path, rawfile="waves.raw")
    assert files == ["waves.raw", "waves.raw"]
    assert spice._command("bench.cir", "waves.raw") == ["ngspice", "-b", "-r", "waves.raw", "bench.cir"]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    def fake_run(deck, folder, name="bench", measures=(), rawfile=None):
        raise spice.SpiceError("ngspice failed in x.log: singular matrix")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError, match="singular"):
        spice.run_with_smaller_step(lambda step: step, 4e-12, tmp_path)
    monkeypatch.setattr(spice, "run", lambda *a, **k: (_ for _ in ()).throw(spice.SpiceError("Timestep too small")))
    with pytest.raises(spice.SpiceError):
        spice.run_with_smaller_step(lambda step: step, 1e-12, tmp_path)


def test_failure_names_every_fatal_message(tmp_path):
    deck = "broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.tran 1n 10n\n.end\n"
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(deck, tmp_path, "broken")
    assert "unknown subckt" in str(failure.value) or "error" in str(failure.value)


def _niceness(command):
    import subprocess
    import sys

    result = subprocess.run([*command[:-3], sys.executable, "-c", "import os; print(os.nice(0))"],
                            capture_output=True, text=True, check=True)
    return int(result.stdout)


def test_side_runs_start_behind_the_acquisition():
    import os
    import threading

    own = os.nice(0)
    assert spice._command("bench.cir") == ["ngspice", "-b", "bench.cir"]
    with spice.side_runs():
        command = spice._command("bench.cir")
        assert command[-3:] == ["ngspice", "-b", "bench.cir"]
        assert _niceness(command) == min(own + spice.BACKGROUND_NICE, 19)
        seen = []
        other = threading.Thread(target=lambda: seen.append(spice._command("bench.cir")))
        other.start()
        other.join()
        assert seen == [["ngspice", "-b", "bench.cir"]]
    assert spice._command("bench.cir") == ["ngspice", "-b", "bench.cir"]
    assert _niceness(spice._command("bench.cir")) == own


def test_table_workers_of_side_runs_start_behind_the_acquisition():
    import os

    from damtap import tables

    own = os.nice(0)
    with spice.side_runs():
        runner = tables.Runner(1)
    try:
        assert runner.pool.submit(os.nice, 0).result() == min(own + spice.BACKGROUND_NICE, 19)
    finally:
        runner.close()
    runner = tables.Runner(1)
    try:
        assert runner.pool.submit(os.nice, 0).result() == own
    finally:
        runner.close()


# wire load from the corner

def write_header(folder, wire=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = ["* tt", ".temp 27", ".param vdd=0.7", ".param cap_scale=1.0", ".param res_scale=1.0"]
    if wire is not None:
        lines.append(f".param wire_cap={wire}")
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    return header, netlist


def use_corner(monkeypatch, header, netlist, wire=None):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    if wire is None:
        monkeypatch.delenv("SIGNOFF_WIRE_CAP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_WIRE_CAP", wire)


def simulated_wire_cap(folder):
    """The wire capacitor that a deck from includes() carries, from its RC time constant."""
    deck = "\n".join([
        "wire load probe",
        spice.includes(),
        "v1 a 0 pwl(0 0 1p 1)",
        "r1 a b 1meg",
        "c1 b 0 {wire_cap}",
        ".tran 1p 3n",
        ".meas tran tau when v(b)=0.6321206 rise=1",
        ".end",
    ])
    return spice.run(deck, folder, "wire", ["tau"])["tau"] / 1e6


@pytest.mark.parametrize("text, value", [("0.3f", 0.3e-15), ("3e-16", 3e-16), ("0.15F", 0.15e-15), ("0.3fF", 0.3e-15)])
def test_wire_cap_reads_the_corner(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_WIRE_CAP", text)
    assert spice.wire_cap() == pytest.approx(value)


@pytest.mark.parametrize("text", ["lots", "", "0.3", "-0.15f", "0f", "0.3e-15e"])
def test_wire_cap_rejects_a_garbled_corner(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_WIRE_CAP", text)
    with pytest.raises(spice.SpiceError):
        spice.wire_cap()


def test_corner_wire_cap_reaches_the_deck_once(tmp_path, monkeypatch):
    header, netlist = write_header(tmp_path / "corner", "3e-16")
    use_corner(monkeypatch, header, netlist, "3e-16")
    assert ".param wire_cap" not in spice.includes()
    assert simulated_wire_cap(tmp_path / "run") == pytest.approx(0.3e-15, rel=0.02)


def test_environment_wire_cap_reaches_a_deck_whose_header_has_none(tmp_path, monkeypatch):
    header, netlist = write_header(tmp_path / "corner")
    use_corner(monkeypatch, header, netlist, "0.3f")
    assert spice.includes().count(".param wire_cap=") == 1
    assert simulated_wire_cap(tmp_path / "run") == pytest.approx(0.3e-15, rel=0.02)


def test_absent_wire_cap_gives_the_specification_load(tmp_path, monkeypatch):
    header, netlist = write_header(tmp_path / "corner")
    use_corner(monkeypatch, header, netlist)
    assert spice.wire_cap() == pytest.approx(0.15e-15)
    assert simulated_wire_cap(tmp_path / "run") == pytest.approx(0.15e-15, rel=0.02)


def test_header_and_corner_disagreeing_fail(tmp_path, monkeypatch):
    header, netlist = write_header(tmp_path / "corner", "3e-16")
    use_corner(monkeypatch, header, netlist, "1.5e-16")
    with pytest.raises(spice.SpiceError, match="wire_cap"):
        spice.includes()
    use_corner(monkeypatch, header, netlist)
    with pytest.raises(spice.SpiceError, match="wire_cap"):
        spice.includes()


def test_wire_cap_found_in_an_included_header(tmp_path, monkeypatch):
    header, netlist = write_header(tmp_path / "corner", "3e-16")
    outer = tmp_path / "header_125C.spice"
    outer.write_text(f'.include "{header}"\n.temp 125\n')
    use_corner(monkeypatch, outer, netlist, "3e-16")
    assert spice.declared_wire_caps(outer) == [pytest.approx(3e-16)]
    assert ".param wire_cap" not in spice.includes()
    use_corner(monkeypatch, outer, netlist, "0.15f")
    with pytest.raises(spice.SpiceError, match="wire_cap"):
        spice.includes()


def test_garbled_wire_cap_in_a_header_fails(tmp_path, monkeypatch):
    header, netlist = write_header(tmp_path / "corner", "plenty")
    use_corner(monkeypatch, header, netlist, "3e-16")
    with pytest.raises(spice.SpiceError):
        spice.includes()
