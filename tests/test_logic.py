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


def test_logic_bench_prints_the_reset_figure(tmp_path):
    result = run_bench(os.environ["PATH"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "reset_unknown_outputs = 0" in result.stdout.splitlines()


def test_logic_bench_exits_nonzero_without_icarus(tmp_path):
    result = run_bench(str(tmp_path), tmp_path)
    assert result.returncode != 0
    assert "reset_unknown_outputs" not in result.stdout
