import pathlib
import re
import subprocess

import pytest

from damtap import spice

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


@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    make("rtl")
    deck = deck_with_absolute_includes(ROOT / "tb/dll_ctrl_cosim.cir")
    names = [
        "t_fast", "t_fine", "t_lock", "output_delay", "lock_min", "frz_min", "preset_max",
        "error_max", "state_preset", "state_fast0", "state_fast1", "state_fine0", "state_fine1",
        "state_lock0", "state_lock1", "state_lock2", "band0_level", "band1_level", "band2_level",
        "up_rise", "up_fall", "up_area", "dn_rise", "dn_fall", "dn_area",
    ]
    return spice.run(deck, tmp_path_factory.mktemp("dll_ctrl_cosim"), "dll_ctrl_cosim", names)


def clock_edge(index):
    """Mid-swing time of a rising clock edge in the deck, counted from 0 (at 1 ns)."""
    return 1e-9 + 5e-12 + index * PERIOD


def test_cosim_sequence(cosim):
    # Reset is released at 4 ns. Two edges pass the synchronizer, so FAST starts at the
    # edge at 9 ns, FINE after two windows of two cycles and LOCK one window later.
    assert cosim["t_fast"] - clock_edge(4) == pytest.approx(30e-12, abs=5e-12)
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
    # Words go all up at 24 ns and all down at 36 ns. Each side earns its refresh at the end
    # of its second whole one-sided window: the edges at 33 ns and 45 ns.
    assert cosim["up_rise"] - clock_edge(16) == pytest.approx(30e-12, abs=5e-12)
    assert cosim["up_fall"] - cosim["up_rise"] == pytest.approx(PERIOD, abs=10e-12)
    assert cosim["dn_rise"] - clock_edge(22) == pytest.approx(30e-12, abs=5e-12)
    assert cosim["dn_fall"] - cosim["dn_rise"] == pytest.approx(PERIOD, abs=10e-12)
    # exactly one pulse each
    assert cosim["up_area"] == pytest.approx(VDD * PERIOD, rel=0.02)
    assert cosim["dn_area"] == pytest.approx(VDD * PERIOD, rel=0.02)
