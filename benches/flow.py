"""Flow bench: dll_ctrl through the stock OpenROAD flow of asap7, figures read from the flow's reports."""

import os
import pathlib
import subprocess
import sys
import tempfile
import time

from damtap import flow, spice
from damtap.measure import cpu_seconds

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
LOG_TAIL = 30


def run_flow(folder):
    log = folder / "flow.log"
    print(f"# flow: {SCRIPT.relative_to(ROOT)} in {folder}, log in {log}", flush=True)
    started = time.time()
    with open(log, "w") as channel:
        status = subprocess.run(["bash", str(SCRIPT), str(folder)], stdout=channel, stderr=subprocess.STDOUT,
                                env=dict(os.environ, FLOW_CORES="2")).returncode
    print(f"# flow: exit status {status} after {time.time() - started:.0f} s", flush=True)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        raise flow.FlowError(f"flow/run.sh exited with {status}; the end of {log}:\n" + "\n".join(tail))


def main():
    started = time.time()
    spice.lower_priority()
    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(work or scratch) / "flow"
        folder.mkdir(parents=True, exist_ok=True)
        run_flow(folder)
        figures = flow.figures(folder / "orfs")

    print("# slack from report_checks at each corner of the flow (asap7 SS and FF libraries), "
          "derate from the SDC that the flow wrote back, violations from the detailed router's log")
    print(f"router_violations = {figures['router_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    for corner in flow.CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"refresh_delay_slow_ps = {figures['refresh_delay_slow_ps']:.1f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (flow.FlowError, OSError) as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
