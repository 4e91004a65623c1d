"""Logic bench: the reset test of dll_ctrl in Icarus, then dll_ctrl under cocotb closed around the loop model."""

import os
import pathlib
import sys
import tempfile
import time

from damtap import cosim, logic, logic_checks, model, spice, tables
from damtap.measure import MeasureError, cpu_seconds

SIMULATOR = "icarus"


def log(text):
    print(text, file=sys.stderr)


def reset_part(folder):
    count, output = logic.reset_test(folder / "reset")
    for line in output.splitlines():
        if line.startswith("reset test:"):
            print(line)
    print(f"reset_unknown_outputs = {count}")


def closed_loop_part(folder):
    corner = spice.corner_params()
    started = time.time()
    # the cheapest table set: one temperature, the corner's own, and few points a sweep
    table, _ = tables.measure(folder / "tables", workers=2, temperatures=(corner["temp"],), log=log,
                              points=tables.LOGIC_POINTS)
    tables_path = cosim.save_tables(table, folder)
    log(f"model tables at {corner['corner']} {corner['temp']:g} C took {time.time() - started:.0f} s")

    context = logic_checks.Context(table, corner["temp"])
    log(context.describe())
    build = cosim.build(folder / "sim", SIMULATOR)
    started = time.time()
    records = cosim.run_plans(build, logic_checks.plans(table, context), folder / "runs", tables_path, workers=2)
    cycles = sum(record.controls.size for record in records.values())
    log(f"{len(records)} cocotb runs in {SIMULATOR}, {cycles} logic cycles in {time.time() - started:.0f} s")

    checks, unreachable_ok = logic_checks.evaluate(records, context)
    for name, passed, detail in checks:
        log(f"{'pass' if passed else 'FAIL'}  {name}: {detail}")
    print(f"checks = {len(checks)}")
    print(f"failures = {sum(1 for _, passed, _ in checks if not passed)}")
    print(f"unreachable_reference_ok = {unreachable_ok}")


def main():
    started = time.time()
    spice.lower_priority()
    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(work or scratch) / "logic"
        reset_part(folder)
        closed_loop_part(folder)
    print(f"bench_seconds = {time.time() - started:.1f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.LogicError, cosim.CosimError, tables.TableError, spice.SpiceError, model.ModelError,
            MeasureError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
