import importlib.util
import subprocess
import sys
import time

import pytest

from damtap.spice import ROOT


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["model", "logic"])
def test_cpu_seconds_count_a_waited_child_and_not_a_sleep(name):
    cpu_seconds = bench(name).cpu_seconds
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    after_child = cpu_seconds()
    assert 0.35 < after_child - before < 2.0
    time.sleep(0.3)
    assert cpu_seconds() - after_child < 0.1
