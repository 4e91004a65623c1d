import subprocess
import sys
import time

from damtap.measure import cpu_seconds


def test_cpu_seconds_count_a_waited_child_and_not_a_sleep():
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    after_child = cpu_seconds()
    assert 0.35 < after_child - before < 2.0
    time.sleep(0.3)
    assert cpu_seconds() - after_child < 0.1
