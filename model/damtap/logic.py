"""Icarus and Yosys runs on dll_ctrl: the reset test and the synthesis check."""

import json
import pathlib
import re
import shutil
import subprocess

from damtap.spice import NUMBER, ROOT


class LogicError(RuntimeError):
    pass


RTL_SOURCES = (ROOT / "rtl/dll_ctrl.sv", ROOT / "rtl/dll_ctrl_cosim.sv")
RESET_BENCH = ROOT / "tb/dll_ctrl_reset_tb.sv"
SYNTH_WARNING = re.compile(r"latch|driver|undriven|logic loop", re.IGNORECASE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def _existing(paths):
    paths = [pathlib.Path(p) for p in paths]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise LogicError(f"missing sources {missing}")
    return paths


def figure(text, name):
    """The one value printed as `name = number`; none, several or a garbled one fails."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise LogicError(f"garbled value of {name}: {values[0]!r}")
    return float(values[0])


def run_icarus(sources, top, folder, name):
    """Compile and run one Icarus bench, giving its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = _existing(sources)
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True,
    )
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top}: {compiled.stderr.strip()}")
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {top} with exit code {ran.returncode}")
    return ran.stdout


def reset_test(folder, sources=RTL_SOURCES):
    """Output bits of dll_ctrl and its wrapper left unknown by reset."""
    output = run_icarus([*sources, RESET_BENCH], "dll_ctrl_reset_tb", folder, "reset")
    count = figure(output, "reset_unknown_outputs")
    if count < 0 or count != int(count):
        raise LogicError(f"reset_unknown_outputs is not a count: {count}")
    return int(count), output


def synthesis_check(sources, folder, top="dll_ctrl"):
    """Generic Yosys synthesis: warnings on latches, drivers or loops, latch cells and undriven output bits."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = _existing(sources)
    netlist = folder / f"{top}.json"
    script = f"read_slang {' '.join(map(str, sources))}; synth -top {top}; check; write_json {netlist}"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.synth.log").write_text(log)
    if result.returncode != 0 or not netlist.is_file():
        raise LogicError(f"yosys failed on {top}, see {folder / f'{top}.synth.log'}")

    warnings = [line.strip() for line in log.splitlines()
                if "warning" in line.lower() and SYNTH_WARNING.search(line)]
    module = json.loads(netlist.read_text())["modules"].get(top)
    if module is None:
        raise LogicError(f"no module {top} in the netlist")

    latches = sorted(name for name, cell in module["cells"].items() if "latch" in cell["type"].lower())
    driven = set()
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(port) == "output":
                driven.update(bits)
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(port["bits"])
    undriven = [
        f"{name}[{index}]"
        for name, port in module["ports"].items() if port["direction"] == "output"
        for index, bit in enumerate(port["bits"])
        if bit in ("x", "z") or (not isinstance(bit, str) and bit not in driven)
    ]
    return {"warnings": warnings, "latches": latches, "undriven": undriven}
