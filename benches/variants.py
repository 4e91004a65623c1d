#!/usr/bin/env python3
"""Generates the sign-off configurations of the runs outside CI from signoff/damtap.toml and its locked limits.

    python benches/variants.py doubled-wire build/variants/damtap_doubled_wire.toml
    python benches/variants.py crossings build/variants/damtap_crossings.toml
    python benches/variants.py mismatch-seeds build/variants/damtap_mismatch_seeds.toml
"""

import copy
import json
import pathlib
import re
import sys
import tomllib

from damtap import mismatch

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/damtap.toml"
DOUBLED_WIRE_CAP = 0.30e-15

# Each block and the shortest bench that runs it at a crossing. The digital
# bench is not a bench of the sign-off run, so its entry is made here, and it
# exits 0 when a block fails, so each of its checks is a row.
CROSSING_BENCHES = {
    "line": "line, delay elements and tap buffers",
    "skew": "refbuf, bbpd and the monitor's clocks",
    "refresh": "pulse_gen and pump",
    "digital": "div4 and deser4",
    "monitor": "monitor",
}
DIGITAL_BENCH = {"name": "digital", "command": "python benches/digital.py", "minutes": 20}
DIGITAL_ROWS = [
    {"name": "div4_crossing", "figure": "digital.div4_ok", "min": 1,
     "about": "div4 divides by four and marks its slot (transistor div4, crossings)"},
    {"name": "deser4_crossing", "figure": "digital.deser4_ok", "min": 1,
     "about": "deser4 words match the bits shifted in on both clock phases (transistor div4 and deser4, crossings)"},
    {"name": "bbpd_sign_crossing", "figure": "digital.bbpd_sign_ok", "min": 1,
     "about": "Detector decisions take the sign of data 5 ps before and after the clock (transistor bbpd, crossings)"},
    {"name": "monitor_deck_crossing", "figure": "digital.monitor_ok", "min": 1,
     "about": "Monitor trips at errors of 25 ps and not at 5 ps, short deck (transistor monitor, crossings)"},
]


# The sign-off run gives its mismatch benches the first of their fixed seeds. This run gives them
# all, with their time-outs grown in proportion.
SEED_BENCHES = ("line_mismatch", "monitor")
ALL_SEEDS = len(mismatch.SEEDS)
SIGNOFF_SEEDS = mismatch.SIGNOFF_SEEDS


class VariantError(RuntimeError):
    pass


# Reading

def merge(into, other, where="configuration"):
    """Adds other to into as signoff adds included files: arrays of tables join, and nothing is overridden."""
    for key, value in other.items():
        if key not in into:
            into[key] = copy.deepcopy(value)
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, f"{where}.{key}")
        elif isinstance(into[key], list) and isinstance(value, list) and all(
                isinstance(item, dict) for item in into[key] + value):
            into[key] += copy.deepcopy(value)
        elif into[key] != value:
            raise VariantError(f"{where}.{key} is set twice, to {into[key]!r} and {value!r}")
    return into


def load(path, root=ROOT, seen=()):
    """A configuration with every file that it includes merged in."""
    path = pathlib.Path(root) / path
    if path.resolve() in seen:
        raise VariantError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise VariantError(f"missing configuration {path}") from None
    except tomllib.TOMLDecodeError as bad:
        raise VariantError(f"garbled configuration {path}: {bad}") from None
    included = config.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        merge(merged, load(name, root, (*seen, path.resolve())), str(name))
    return merge(merged, config, str(path))


# Variants

def corners_by_name(config):
    corners = {corner.get("name"): corner for corner in config.get("corner", [])}
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise VariantError(f"the configuration has no {name} corner")
    return corners


def doubled_wire(config, wire_cap=DOUBLED_WIRE_CAP):
    """Every corner, bench and row of the configuration, with wire_cap at every corner set to wire_cap."""
    variant = copy.deepcopy(config)
    corners_by_name(variant)
    for corner in variant["corner"]:
        params = dict(corner.get("params", {}))
        if "wire_cap" in params:
            raise VariantError(f"corner {corner['name']} already sets wire_cap")
        params["wire_cap"] = wire_cap
        corner["params"] = params
    # faults rerun rows in a copy of the project and belong to the CI run alone
    variant.pop("fault", None)
    variant["name"] = "damtap_doubled_wire"
    return variant


def crossing_corners(config):
    """The crossings that the specification's ranges allow, made from the locked corners."""
    corners = corners_by_name(config)
    ss, ff = corners["ss"], corners["ff"]
    temps = [corner["temp"] for corner in corners.values()]
    supplies = [corner["vdd"] for corner in corners.values()]
    cold, hot, low = min(temps), max(temps), min(supplies)

    def crossing(name, base, vdd, temp, params):
        return {"name": name, "process": base["process"], "vdd": vdd, "temp": temp, "params": dict(params)}

    return [
        crossing("ss_cold", ss, ss["vdd"], cold, ss.get("params", {})),
        crossing("ff_hot", ff, low, hot, ff.get("params", {})),
        crossing("ss_low_passives", ss, ss["vdd"], ss["temp"], ff.get("params", {})),
        crossing("ff_high_passives", ff, ff["vdd"], ff["temp"], ss.get("params", {})),
    ]


def crossings(config):
    """The shortest bench of each block at every crossing, with the rows that those benches print.

    Returns the configuration and the blocks whose bench is not in the sign-off configuration.
    """
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if "line" not in benches:
        raise VariantError("the configuration has no line bench")
    if "digital" not in benches:
        benches["digital"] = dict(DIGITAL_BENCH, cell=list(benches["line"]["cell"]))
    chosen = [benches[name] for name in CROSSING_BENCHES if name in benches]
    missing = [name for name in CROSSING_BENCHES if name not in benches]
    names = {bench["name"] for bench in chosen}
    rows = [row for row in config.get("spec", []) + DIGITAL_ROWS
            if row["figure"].split(".")[0] in names and "corners" not in row]

    variant = {key: copy.deepcopy(value) for key, value in config.items()
               if key not in ("corner", "bench", "spec", "fault", "goal")}
    variant["name"] = "damtap_crossings"
    variant["corner"] = crossing_corners(config)
    variant["bench"] = copy.deepcopy(chosen)
    variant["spec"] = copy.deepcopy(rows)
    return variant, missing


def mismatch_seeds(config, seeds=ALL_SEEDS):
    """The mismatch benches and their rows at every corner, each bench given the first seeds of its fixed list.

    Returns the configuration and the mismatch benches that the sign-off configuration lacks.
    """
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in SEED_BENCHES if name not in benches]
    chosen = []
    for name in SEED_BENCHES:
        if name in missing:
            continue
        bench = copy.deepcopy(benches[name])
        if "--seeds" in bench["command"]:
            raise VariantError(f"the {name} bench already sets its seeds")
        bench["command"] += f" --seeds {seeds}"
        bench["minutes"] = int(bench.get("minutes", 30) * seeds / SIGNOFF_SEEDS)
        chosen.append(bench)
    if not chosen:
        raise VariantError("the configuration has no mismatch bench")
    names = {bench["name"] for bench in chosen}
    variant = {key: copy.deepcopy(value) for key, value in config.items() if key not in ("bench", "spec", "fault", "goal")}
    corners_by_name(variant)
    variant["name"] = "damtap_mismatch_seeds"
    variant["bench"] = chosen
    variant["spec"] = [copy.deepcopy(row) for row in config.get("spec", []) if row["figure"].split(".")[0] in names]
    return variant, missing


# Writing

BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def key_text(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if value != value or value in (float("inf"), float("-inf")):
            raise VariantError(f"{value} has no TOML form")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key_text(key)} = {value_text(item)}" for key, item in value.items()) + "}"
    raise VariantError(f"{value!r} has no TOML form")


def dumps(config, title):
    lines = [f"# {line}" for line in title.splitlines()] + [""]
    tables, arrays = [], []
    for key, value in config.items():
        if isinstance(value, dict):
            tables.append(key)
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            arrays.append(key)
        else:
            lines.append(f"{key_text(key)} = {value_text(value)}")
    for key in tables:
        lines += ["", f"[{key_text(key)}]"]
        lines += [f"{key_text(name)} = {value_text(item)}" for name, item in config[key].items()]
    for key in arrays:
        for entry in config[key]:
            lines += ["", f"[[{key_text(key)}]]"]
            lines += [f"{key_text(name)} = {value_text(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def write(kind, out, root=ROOT):
    config = load(CONFIG, root)
    origin = f"Generated by benches/variants.py from {CONFIG} and the files that it includes; do not edit."
    if kind == "doubled-wire":
        variant = doubled_wire(config)
        title = (f"{origin}\nEvery bench and row of the sign-off run at every corner, with wire_cap "
                 f"at {DOUBLED_WIRE_CAP * 1e15:.2f} fF on every net.")
        missing = []
    elif kind == "crossings":
        variant, missing = crossings(config)
        title = f"{origin}\nThe shortest bench of each block at the crossings of the specification's ranges."
    elif kind == "mismatch-seeds":
        variant, missing = mismatch_seeds(config)
        title = f"{origin}\nThe mismatch benches at every corner over all {ALL_SEEDS} of their fixed seeds."
    else:
        raise VariantError(f"unknown variant {kind!r}: doubled-wire, crossings or mismatch-seeds")
    text = dumps(variant, title)
    if tomllib.loads(text) != {key: value for key, value in variant.items()}:
        raise VariantError("the written configuration reads back differently")
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return variant, missing


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    kind, out = arguments
    try:
        variant, missing = write(kind, out)
    except VariantError as failure:
        print(f"variants: {failure}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(variant['corner'])} corners, {len(variant['bench'])} benches, "
          f"{len(variant['spec'])} rows")
    for name in missing:
        where = f"at the crossings: {CROSSING_BENCHES[name]}" if kind == "crossings" else f"over all seeds: {name}"
        print(f"not run {where}, since signoff/damtap.toml has no {name} bench")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
