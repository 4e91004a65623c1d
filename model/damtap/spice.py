"""ngspice runs for the Damtap benches."""

import contextlib
import os
import pathlib
import re
import subprocess
import threading

import numpy as np


class SpiceError(RuntimeError):
    pass


ROOT = pathlib.Path(__file__).resolve().parents[2]
BACKGROUND_NICE = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})")
FATAL = re.compile(
    r"(^\s*error\s*(?::|on\b|in\b)|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no such (?:vector|function)|could not find|unknown subckt|unable to find definition"
    r"|measure .* failed|unable to open input file|fatal)",
    re.IGNORECASE | re.MULTILINE,
)

# wire load
DEFAULT_WIRE_CAP = 0.15e-15
WIRE_CAP_CEILING = 10e-15
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(rf"^({NUMBER})(meg|[tgkmunpfa]?)f?$")
PARAM_LINE = re.compile(r"^\.param\s", re.IGNORECASE)
PARAM_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")
INCLUDE_LINE = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.IGNORECASE)

# ngspice lowercases the file name that d_cosim hands to vvp, so a path with capitals never
# reaches it. The compiled dll_ctrl is linked into every run folder and opened there by name.
LOGIC = ROOT / "build/rtl/dll_ctrl_cosim.vvp"


# The settling run's acquisition is the longest chain of the sign-off run, so every other
# ngspice run and every other bench gives way to it by a few nice steps.
_side = threading.local()


def lower_priority():
    """Whole bench behind the settling run's acquisition."""
    os.nice(BACKGROUND_NICE)


@contextlib.contextmanager
def side_runs():
    """ngspice runs started by this thread go behind the acquisition."""
    before = getattr(_side, "on", False)
    _side.on = True
    try:
        yield
    finally:
        _side.on = before


def in_side_runs():
    return getattr(_side, "on", False)


def _command(circuit, rawfile=None):
    # nice(1) rather than a pre-exec hook, since the benches start runs from several threads
    batch = ["ngspice", "-b", circuit] if rawfile is None else ["ngspice", "-b", "-r", rawfile, circuit]
    return ["nice", "-n", str(BACKGROUND_NICE), *batch] if in_side_runs() else batch


def osdi_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    path = pathlib.Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not path.is_file():
        raise SpiceError(f"missing device model library {path}")
    return path


def signoff_files():
    """Header and cell netlist that signoff hands a command bench."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set; run the bench through signoff")
        if not pathlib.Path(value).is_file():
            raise SpiceError(f"{name} names a missing file {value}")
        files.append(pathlib.Path(value))
    return files


def corner_params():
    """Corner figures from the environment that signoff sets."""
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
            "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
        }
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    except ValueError as bad:
        raise SpiceError(f"garbled corner setting: {bad}") from None


def work_folder(name):
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spice_number(text):
    """A SPICE number with an optional scale suffix (0.3f, 1e-16, 2meg), as a float."""
    match = SPICE_NUMBER.match(str(text).strip().lower())
    if not match:
        raise SpiceError(f"garbled number {text!r}")
    return float(match.group(1)) * SCALES[match.group(2)]


def wire_cap():
    """The wire capacitor on every net at this corner, in F.

    The corner's wire_cap parameter (SIGNOFF_WIRE_CAP) sets it, and a corner
    without one carries the specification's 0.15 fF.
    """
    text = os.environ.get("SIGNOFF_WIRE_CAP")
    if text is None:
        return DEFAULT_WIRE_CAP
    value = spice_number(text)
    if not 0 < value < WIRE_CAP_CEILING:
        raise SpiceError(f"SIGNOFF_WIRE_CAP={text!r} is not a wire capacitance in F")
    return value


def declared_wire_caps(path, seen=None):
    """Values of every .param wire_cap in a header and the files that it includes, in F."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise SpiceError(f"missing included file {path}")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.strip()
        if PARAM_LINE.match(words):
            for name, value in PARAM_ASSIGNMENT.findall(words):
                if name.lower() == "wire_cap":
                    values.append(spice_number(value))
        include = INCLUDE_LINE.match(words)
        if include:
            # a missing model file is left to ngspice, which fails the run on it
            child = pathlib.Path(include.group(1))
            child = child if child.is_absolute() else path.parent / child
            if child.is_file():
                values += declared_wire_caps(child, seen)
    return values


def wire_cap_line(header):
    """The deck's one .param wire_cap line, or none where the corner's header already sets it.

    ngspice takes the last of two .param lines of one name, so a second line
    after the header would silently override the corner's value.
    """
    wire = wire_cap()
    declared = declared_wire_caps(header)
    if not declared:
        return [f".param wire_cap={wire:.6g}"]
    if any(abs(value - wire) > 1e-6 * wire for value in declared):
        shown = ", ".join(f"{value:.6g}" for value in declared)
        raise SpiceError(f"{header} sets wire_cap to {shown} F, but the corner gives {wire:.6g} F")
    return []


def includes(extra=()):
    """.include lines for the signoff header, the leaf cells and hand blocks."""
    header, netlist = signoff_files()
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += wire_cap_line(header)
    for block in extra:
        path = ROOT / "spice" / f"{block}.sp"
        if not path.is_file():
            raise SpiceError(f"missing block {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def read_in(path, depth=0):
    """Text of a netlist file with its own .include lines read in, relative paths from its folder."""
    path = pathlib.Path(path)
    if depth > 8:
        raise SpiceError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise SpiceError(f"missing netlist {path}")
    lines = []
    for text in path.read_text().splitlines():
        match = INCLUDE.match(text)
        if match:
            inner = pathlib.Path(match.group(1))
            lines.append(read_in(inner if inner.is_absolute() else path.parent / inner, depth + 1))
        else:
            lines.append(text)
    return "\n".join(lines)


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def link_logic(folder, circuit):
    """The compiled dll_ctrl under the name spice/dll_ctrl_cosim.sp opens, in the run folder."""
    link = folder / LOGIC.name
    if LOGIC.is_file():
        if not (link.is_symlink() and link.resolve() == LOGIC.resolve()):
            link.unlink(missing_ok=True)
            link.symlink_to(LOGIC)
    elif "d_cosim" in read_in(circuit).lower():
        # vvp can hang ngspice when its file is missing, so the run is not started
        raise SpiceError(f"missing compiled logic {LOGIC} (make rtl)")


def run(deck, folder, name="bench", measures=(), extra_init=(), rawfile=None):
    """Run one deck in batch mode; fail on any ngspice error or missing measure.

    With rawfile, a deck without a .control block writes its waves there as it runs.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", f"osdi {osdi_path()}", *extra_init]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    circuit = folder / f"{name}.cir"
    circuit.write_text(deck if deck.endswith("\n") else deck + "\n")
    link_logic(folder, circuit)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(_command(circuit.name, rawfile), cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = sorted({match.group(0).strip().lower() for match in FATAL.finditer(text)})
    if result.returncode != 0 or fatal:
        reason = ", ".join(fatal) if fatal else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed in {log}: {reason}")
    values = parse_measures(text)
    missing = [m for m in measures if m.lower() not in values]
    if missing:
        raise SpiceError(f"missing measures {missing} in {log}")
    return values


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"missing waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as bad:
            raise SpiceError(f"garbled waveform file {path}: {bad}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SpiceError(f"garbled waveform file {path}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"non-finite samples in {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_with_smaller_step(make_deck, max_step, folder, name="bench", measures=(), smallest=0.5e-12, rawfile=None):
    """Run a deck made by make_deck(max_step); after a lost time step, run it again with half the step.

    ASAP7 decks at -40 C can lose their time step with a 2 ps limit and run
    cleanly with 1 ps. Any other failure is raised at once.
    """
    while True:
        try:
            return run(make_deck(max_step), folder, name, measures, rawfile=rawfile)
        except SpiceError as failure:
            if "timestep too small" not in str(failure).lower() or max_step / 2 < smallest:
                raise
            max_step /= 2
