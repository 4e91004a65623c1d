import pathlib
import re
import subprocess

import pytest

from damtap import logic, spice

ROOT = spice.ROOT
PERIOD = 2e-9
VDD = 0.7


def make(*targets):
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", "rtl/rtl.mk", *targets],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def deck_with_absolute_includes(path):
    """The deck text with its relative .include paths resolved against its own folder."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match and not pathlib.Path(match.group(1)).is_absolute():
            line = f'.include "{(path.parent / match.group(1)).resolve()}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_logic_bench_passes():
    output = make("rtl-bench")
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert tally, output
    passed, failed = map(int, tally[-1])
    assert failed == 0 and passed > 0, output
    assert output.strip().splitlines()[-1] == f"{passed} passed, 0 failed"


def test_logic_synthesizes():
    make("rtl-synth")


def test_dll_ctrl_synthesis_has_no_latch_or_undriven_output(tmp_path):
    found = logic.synthesis_check([ROOT / "rtl/dll_ctrl.sv"], tmp_path)
    assert found == {"warnings": [], "latches": [], "undriven": []}


CASES = ROOT / "tests/cases/rtl"


def test_synthesis_check_passes_a_clean_module(tmp_path):
    found = logic.synthesis_check([CASES / "clean.sv"], tmp_path)
    assert found == {"warnings": [], "latches": [], "undriven": []}


def test_synthesis_check_finds_a_latch(tmp_path):
    found = logic.synthesis_check([CASES / "latch.sv"], tmp_path)
    assert len(found["latches"]) == 1
    assert found["undriven"] == []


def test_synthesis_check_finds_a_latch_written_as_combinational_logic(tmp_path):
    found = logic.synthesis_check([CASES / "comb_latch.sv"], tmp_path)
    assert found["warnings"] or found["latches"]


def test_synthesis_check_finds_undriven_output_bits(tmp_path):
    found = logic.synthesis_check([CASES / "undriven.sv"], tmp_path)
    assert found["undriven"] == ["r[0]", "r[1]"]
    assert found["latches"] == []


def test_synthesis_check_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.synthesis_check([CASES / "none.sv"], tmp_path)


def test_synthesis_check_fails_without_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.synthesis_check([CASES / "clean.sv"], tmp_path)


@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    make("rtl")
    deck = deck_with_absolute_includes(ROOT / "tb/dll_ctrl_cosim.cir")
    assert ".param hold=0\n" in deck

    # the compiled logic is read from a folder with capitals, which ngspice lowercases in d_cosim
    logic_copy = tmp_path_factory.mktemp("Logic_With_Capitals") / spice.LOGIC.name
    logic_copy.write_bytes(spice.LOGIC.read_bytes())
    names = [
        "t_fast", "t_fine", "t_lock", "output_delay", "lock_min", "frz_min", "preset_max",
        "error_max", "state_preset", "state_fast0", "state_fast1", "state_fine0", "state_fine1",
        "state_lock0", "state_lock1", "state_lock2", "band0_level", "band1_level", "band2_level",
        "up_rise", "up_fall", "up_area", "dn_rise", "dn_fall", "dn_area",
    ]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "LOGIC", logic_copy)
        return spice.run(deck, tmp_path_factory.mktemp("dll_ctrl_cosim"), "dll_ctrl_cosim", names)


def clock_edge(index):
    """Mid-swing time of a rising clock edge in the deck, counted from 0 (at 1 ns)."""
    return 1e-9 + 5e-12 + index * PERIOD


def test_cosim_sequence(cosim):
    # Reset is released at 4 ns and two edges pass the synchronizer. The wrapper writes BAND at
    # 9 ns and CTRL at 11 ns, the controller leaves IDLE at 13 ns and FAST starts at 15 ns.
    # FINE follows two windows of two cycles later and LOCK one window after that.
    assert cosim["t_fast"] - clock_edge(7) == pytest.approx(30e-12, abs=5e-12)
    assert cosim["output_delay"] == pytest.approx(30e-12, abs=5e-12)
    assert (cosim["t_fine"] - cosim["t_fast"]) / PERIOD == pytest.approx(4, abs=0.01)
    assert (cosim["t_lock"] - cosim["t_fast"]) / PERIOD == pytest.approx(6, abs=0.01)
    assert cosim["lock_min"] > 0.95 * VDD
    assert cosim["frz_min"] > 0.95 * VDD
    assert cosim["preset_max"] < 0.05 * VDD
    assert cosim["error_max"] < 0.05 * VDD


def test_cosim_state_and_band_codes(cosim):
    high = {name: cosim[name] > VDD / 2 for name in cosim if name.startswith(("state", "band"))}
    assert not high["state_preset"]
    assert (high["state_fast1"], high["state_fast0"]) == (False, True)
    assert (high["state_fine1"], high["state_fine0"]) == (True, False)
    assert (high["state_lock2"], high["state_lock1"], high["state_lock0"]) == (False, True, True)
    assert (high["band2_level"], high["band1_level"], high["band0_level"]) == (True, False, True)


def test_cosim_refresh_pulses(cosim):
    # One all-up pair is taken at 31 ns and one all-down pair at 39 ns; with one word a grant
    # each earns its refresh at that edge.
    assert cosim["up_rise"] - clock_edge(15) == pytest.approx(30e-12, abs=5e-12)
    assert cosim["up_fall"] - cosim["up_rise"] == pytest.approx(PERIOD, abs=10e-12)
    assert cosim["dn_rise"] - clock_edge(19) == pytest.approx(30e-12, abs=5e-12)
    assert cosim["dn_fall"] - cosim["dn_rise"] == pytest.approx(PERIOD, abs=10e-12)
    # exactly one pulse each
    assert cosim["up_area"] == pytest.approx(VDD * PERIOD, rel=0.02)
    assert cosim["dn_area"] == pytest.approx(VDD * PERIOD, rel=0.02)


@pytest.fixture(scope="module")
def cosim_hold(tmp_path_factory):
    """The same deck with hold_fast high and measures that hold whether or not frz comes."""
    make("rtl")
    deck = deck_with_absolute_includes(ROOT / "tb/dll_ctrl_cosim.cir")
    deck = deck.replace(".param hold=0\n", ".param hold={vdd}\n")
    lines = [line for line in deck.splitlines() if not line.lower().startswith((".meas", ".end"))]
    lines += [
        ".meas tran t_fast when v(pump_en)={vdd/2} rise=1",
        ".meas tran frz_max max v(frz) from=0 to=50n",
        ".meas tran lock_max max v(lock) from=0 to=50n",
        ".meas tran pump_end find v(pump_en) at=49n",
        ".meas tran state_end0 find v(xctrl.state0) at=49n",
        ".meas tran state_end1 find v(xctrl.state1) at=49n",
        ".meas tran refresh_area integ v(refresh_up) from=0 to=50n",
        ".end",
    ]
    names = ["t_fast", "frz_max", "lock_max", "pump_end", "state_end0", "state_end1", "refresh_area"]
    return spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("dll_ctrl_cosim_hold"), "hold", names)


def test_cosim_hold_pin_holds_fast_mode(cosim_hold):
    assert cosim_hold["t_fast"] - clock_edge(7) == pytest.approx(30e-12, abs=5e-12)
    assert cosim_hold["frz_max"] < 0.05 * VDD
    assert cosim_hold["lock_max"] < 0.05 * VDD
    assert cosim_hold["pump_end"] > 0.95 * VDD
    assert cosim_hold["state_end0"] > 0.95 * VDD and cosim_hold["state_end1"] < 0.05 * VDD
    assert abs(cosim_hold["refresh_area"]) < 0.01 * VDD * PERIOD
