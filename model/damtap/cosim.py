"""dll_ctrl under cocotb, closed around the loop model: builds, plans and their records."""

import concurrent.futures
import json
import pathlib
import shutil
import time

import numpy as np

from damtap import tables as table_module
from damtap.spice import ROOT

SOURCES = (ROOT / "rtl/dll_ctrl.sv", ROOT / "tb/dll_ctrl_cocotb.sv")
TOPLEVEL = "dll_ctrl_cocotb"
TEST_MODULE = "damtap.cocotb_loop"
SIMULATORS = {"icarus": "iverilog", "verilator": "verilator"}
# chosen from the timing of a thousand logic cycles in both simulators (logic bench document)
DEFAULT_SIMULATOR = "icarus"
CYCLE_NS = 2.0

# controls vector, as tb/dll_ctrl_cocotb.sv packs it
BAND_MASK = 0x7
PRESET, PUMP_EN, FRZ, REFRESH_UP, REFRESH_DN, LOCK, ERROR = 3, 4, 5, 6, 7, 8, 9
STATE_SHIFT = 10

# state codes of dll_ctrl
STATE_PRESET, STATE_FAST, STATE_FINE, STATE_LOCK, STATE_WALK, STATE_ERROR, STATE_IDLE = range(7)

# register addresses
CTRL, STATUS, BAND, DUTY_WINDOW, WINDOWS, LOL_COUNT, DUTY, ID = range(8)


class CosimError(RuntimeError):
    pass


def build(folder, simulator=DEFAULT_SIMULATOR):
    """Compile the RTL for cocotb in folder; a missing simulator or a failed build raises."""
    if simulator not in SIMULATORS:
        raise CosimError(f"unknown simulator {simulator}")
    if shutil.which(SIMULATORS[simulator]) is None:
        raise CosimError(f"{SIMULATORS[simulator]} is not on PATH")
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise CosimError(f"missing sources {missing}")
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner(simulator)
    arguments = ["--timing", "-Wno-fatal", "-O3"] if simulator == "verilator" else []
    log = folder / "build.log"
    started = time.time()
    try:
        runner.build(sources=[str(path) for path in SOURCES], hdl_toplevel=TOPLEVEL, build_dir=folder,
                     build_args=arguments, always=True, log_file=log)
    except (RuntimeError, SystemExit, ValueError) as failure:
        raise CosimError(f"{simulator} build failed ({failure}), see {log}") from None
    return {"simulator": simulator, "folder": folder, "seconds": time.time() - started}


def run_plan(build_info, plan, folder, tables_path, name="plan"):
    """Run one plan (a list of runs) in one simulator process; returns the runs' summaries."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    summary_name = f"{name}.summary.json"
    (folder / summary_name).unlink(missing_ok=True)
    plan_path = folder / f"{name}.plan.json"
    plan_path.write_text(json.dumps({"tables": str(pathlib.Path(tables_path).resolve()), "summary": summary_name, "runs": plan},
                                    indent=1) + "\n")
    runner = get_runner(build_info["simulator"])
    log = folder / f"{name}.log"
    results = folder / f"{name}.results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=build_info["folder"],
                    test_dir=folder, results_xml=str(results), log_file=log, seed=1,
                    extra_env={"DAMTAP_COSIM_PLAN": str(plan_path)})
    except (RuntimeError, SystemExit) as failure:
        raise CosimError(f"simulation of {name} failed ({failure}), see {log}") from None
    text = results.read_text() if results.is_file() else ""
    if "<testcase" not in text or "<failure" in text or "<error" in text:
        raise CosimError(f"cocotb reports no passing test for {name}, see {log}")
    summary_path = folder / summary_name
    if not summary_path.is_file():
        raise CosimError(f"{name} left no summary, see {log}")
    summaries = json.loads(summary_path.read_text())
    if [s["name"] for s in summaries] != [run["name"] for run in plan]:
        raise CosimError(f"{name} finished only {len(summaries)} of its {len(plan)} runs, see {log}")
    return summaries


def run_plans(build_info, plans, folder, tables_path, workers=2):
    """Several plans side by side, at most workers simulator processes at once; runs by name."""
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        jobs = [pool.submit(run_plan, build_info, plan, folder, tables_path, f"plan{index}")
                for index, plan in enumerate(plans) if plan]
        summaries = [summary for job in jobs for summary in job.result()]
    return {summary["name"]: Record(summary) for summary in summaries}


def save_tables(table, folder):
    path = pathlib.Path(folder) / "tables.json"
    table_module.save(table, path)
    return path


class Record:
    """The per-cycle record of one run, as the cocotb module saved it."""

    def __init__(self, summary):
        self.name = summary["name"]
        self.summary = summary
        path = pathlib.Path(summary["record"])
        if not path.is_file():
            raise CosimError(f"run {self.name} left no record {path}")
        with np.load(path) as data:
            self.arrays = {key: data[key] for key in data.files}
        self.controls = self.arrays["controls"].astype(np.int64)
        if self.controls.size != summary["cycles"] or self.arrays["model_error_ps"].size != summary["cycles"]:
            raise CosimError(f"run {self.name} has a record of the wrong length")
        self.release_cycle = int(summary["release_cycle"])
        self.marks = {tag: int(cycle) for tag, cycle in summary["marks"]}
        self.reads = [(tag, int(address), int(value), int(cycle)) for tag, address, value, cycle in summary["reads"]]
        self.conditions = {tag: bool(met) for tag, _, met, _ in summary["conditions"]}
        self.condition_cycles = {tag: int(cycle) for tag, _, _, cycle in summary["conditions"]}
        self.seconds = float(summary.get("seconds", 0.0))
        self.timings = [(kind, tag, int(cycles), float(seconds)) for kind, tag, cycles, seconds in summary["timings"]]

    def cycle_seconds(self):
        """Wall seconds a logic cycle over the longest operation of the run."""
        if not self.timings:
            raise CosimError(f"run {self.name} has no operation long enough to time")
        _, _, cycles, seconds = max(self.timings, key=lambda timing: timing[2])
        return seconds / cycles

    def bit(self, position):
        return (self.controls >> position) & 1

    @property
    def band(self):
        return self.controls & BAND_MASK

    @property
    def state(self):
        return (self.controls >> STATE_SHIFT) & 7

    @property
    def lock(self):
        return self.bit(LOCK)

    @property
    def error(self):
        return self.bit(ERROR)

    @property
    def time_ns(self):
        """Time of the rising clk_logic edge whose outputs each cycle holds, from the start of the run."""
        return np.arange(self.controls.size) * CYCLE_NS

    @property
    def error_ps(self):
        return self.arrays["model_error_ps"]

    def read(self, tag):
        values = [value for name, _, value, _ in self.reads if name == tag]
        if len(values) != 1:
            raise CosimError(f"run {self.name} holds {len(values)} reads tagged {tag}")
        return values[0]

    def mark(self, tag):
        if tag not in self.marks:
            raise CosimError(f"run {self.name} has no mark {tag}")
        return self.marks[tag]


def speed(tables_path, folder, simulator, cycles=1000, repeats=3):
    """Wall seconds a logic cycle in lock, the best of a few runs of cycles each, and the build seconds."""
    table = table_module.load(tables_path)
    build_info = build(pathlib.Path(folder) / simulator, simulator)
    plan = []
    for index in range(repeats):
        ops = [{"op": "reset", "cycles": 4}, {"op": "run", "cycles": 3},
               {"op": "run", "cycles": 20000, "until": "lock", "tag": "lock"},
               {"op": "run", "cycles": int(cycles), "tag": "timed"}]
        plan.append({"name": f"speed_{index}", "frequency_hz": 2e9, "temperature_c": float(table.line_temperatures[0]),
                     "band": 3, "vtune_v": table.vdd / 2, "expected_cycles": 8192, "ops": ops})
    records = run_plans(build_info, [plan], pathlib.Path(folder) / simulator, tables_path, workers=1)
    timed = [seconds / count for record in records.values()
             for kind, tag, count, seconds in record.timings if tag == "timed"]
    if len(timed) != repeats:
        raise CosimError("a timed run did not finish")
    return min(timed), build_info["seconds"]


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="time logic cycles of dll_ctrl under cocotb around the model")
    parser.add_argument("tables", help="tables.json of a model or logic bench run")
    parser.add_argument("--folder", default=str(ROOT / "build/cosim_speed"))
    parser.add_argument("--cycles", type=int, default=1000)
    arguments = parser.parse_args()
    for simulator in SIMULATORS:
        seconds, built = speed(arguments.tables, arguments.folder, simulator, arguments.cycles)
        print(f"{simulator}: {seconds * 1e6:.1f} us a logic cycle over {arguments.cycles} cycles in lock, "
              f"build {built:.1f} s")
