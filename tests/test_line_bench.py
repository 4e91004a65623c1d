import importlib.util
import pathlib

import pytest

from damtap import line

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
line_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(line_bench)


def test_coverage_of_a_known_table_in_either_order():
    # band 0 spans 2.5 to 2.0 GHz, band 1 2.083 to 1.667 GHz
    bands = {0: {"d16_ps": [200.0, 250.0]}, 1: {"d16_ps": [240.0, 300.0]}}
    for order in (bands, dict(reversed(list(bands.items())))):
        low, high, overlap = line_bench.coverage({"bands": order})
        assert low == pytest.approx(1.0 / 0.6)
        assert high == pytest.approx(2.5)
        assert overlap == pytest.approx(20.0)


def test_coverage_fails_on_a_missing_or_garbled_band():
    with pytest.raises(line.LineError):
        line_bench.coverage({"bands": {0: {"d16_ps": [200.0, "slow"]}, 1: {"d16_ps": [240.0, 300.0]}}})
    with pytest.raises(line.LineError):
        line_bench.coverage({"bands": {0: {"d16_ps": [200.0, 250.0]}}})
    with pytest.raises(KeyError):
        line_bench.coverage({"bands": {0: {"tau_ps": [12.5, 15.6]}, 1: {"d16_ps": [240.0, 300.0]}}})
