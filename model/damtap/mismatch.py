"""Threshold mismatch on every transistor instance of a netlist, from a fixed seed.

The kit has no mismatch models, so each BSIM-CMG instance gets its own
DELVTRAND. The OSDI model reads the parameter in either case, and a value x
acts exactly as x of extra gate drive on either device type, a threshold
magnitude lowered by x. In a one-device probe (TT models, 27 C, 2 fins, 0.7 V
drain) +15 mV and a gate 15 mV stronger both gave 89.41 uA against 86.56 uA
for nmos_lvt at 0.7 V of gate, 35.85 uA against 32.61 uA at 0.45 V, and
80.33 uA against 77.65 uA for pmos_lvt, to all five printed digits, and
-15 mV matched a weaker gate the same way.
"""

import hashlib
import re

import numpy as np

SIGMA_V = 0.015
PARAMETER = "delvtrand"
# Seeds of the mismatch benches. The sign-off run takes the first SIGNOFF_SEEDS of them in both
# the line mismatch and the monitor bench, so both judge the same draws; make mismatch-seeds runs all.
SEEDS = tuple(range(1, 31))
SIGNOFF_SEEDS = 10
TRANSISTOR_MODEL = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def _logical_lines(text):
    """Lines with continuations joined and whole-line comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _tokens(line):
    """Whitespace tokens, with name = value closed up and braces kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, depth, current = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise MismatchError(f"unbalanced brackets in {line!r}")
    if current:
        tokens.append(current)
    return tokens


def _split_instance(tokens, number):
    """Nodes, subcircuit name and parameters of an X line."""
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = [token for token in tokens[1:] if "=" in token]
    if len(positional) < 2:
        raise MismatchError(f"line {number}: subcircuit instance without nodes or name: {' '.join(tokens)}")
    if any(token.split("=")[0].lower() == "m" for token in parameters):
        raise MismatchError(f"line {number}: m= on a subcircuit instance would give its copies one value")
    return positional[:-1], positional[-1], parameters


def _parse(text):
    """Subcircuit definitions and the top-level lines of a netlist."""
    definitions = {}
    top = []
    current = None
    control = False
    for number, line in _logical_lines(text):
        word = line.split()[0].lower()
        if control:
            top.append((number, line, True))
            control = word != ".endc"
            continue
        if word == ".control":
            if current is not None:
                raise MismatchError(f"line {number}: .control inside subcircuit {current['name']}")
            control = True
            top.append((number, line, True))
        elif word == ".subckt":
            if current is not None:
                raise MismatchError(f"line {number}: nested .subckt inside {current['name']}")
            tokens = line.split()
            if len(tokens) < 2:
                raise MismatchError(f"line {number}: .subckt without a name")
            name = tokens[1].lower()
            if name in definitions:
                raise MismatchError(f"line {number}: subcircuit {name} defined twice")
            current = {"name": name, "header": tokens[2:], "body": [], "line": number}
        elif word == ".ends":
            if current is None:
                raise MismatchError(f"line {number}: .ends outside a subcircuit")
            definitions[current["name"]] = current
            current = None
        elif current is not None:
            current["body"].append((number, line, False))
        else:
            top.append((number, line, False))
    if current is not None:
        raise MismatchError(f"subcircuit {current['name']} from line {current['line']} has no .ends")
    if control:
        raise MismatchError(".control block without .endc")
    return definitions, top


class _Expander:
    def __init__(self, definitions, seed, sigma):
        self.definitions = definitions
        self.seed = seed
        self.sigma = sigma
        self.copies = []
        self.values = []

    def lines(self, body, path, stack):
        out = []
        for number, line, verbatim in body:
            letter = line[0].lower()
            if verbatim:
                out.append(line)
            elif letter == "x":
                out.append(self.instance(line, number, path, stack))
            elif letter == "n":
                out.append(self.device(line, number, path))
            elif letter == "m":
                raise MismatchError(f"line {number}: MOSFET line {line.split()[0]} is not an OSDI device")
            else:
                out.append(line)
        return out

    def device(self, line, number, path):
        tokens = _tokens(line)
        positional = [token for token in tokens if "=" not in token]
        if len(positional) < 6:
            raise MismatchError(f"line {number}: transistor needs four nodes and a model: {line}")
        if not TRANSISTOR_MODEL.match(positional[5]):
            raise MismatchError(f"line {number}: N line of unknown model {positional[5]}")
        if any(token.split("=")[0].lower() == PARAMETER for token in tokens):
            raise MismatchError(f"line {number}: {tokens[0]} already carries {PARAMETER}")
        where = ".".join(path + [tokens[0].lower()])
        value = float(instance_generator(self.seed, where).normal(0.0, self.sigma))
        self.values.append((where, value))
        return f"{' '.join(tokens)} {PARAMETER}={value:.6e}"

    def instance(self, line, number, path, stack):
        tokens = _tokens(line)
        nodes, name, parameters = _split_instance(tokens, number)
        key = name.lower()
        if key not in self.definitions:
            raise MismatchError(f"line {number}: unknown subcircuit {name}")
        if key in stack:
            raise MismatchError(f"line {number}: subcircuit {name} instantiates itself")
        definition = self.definitions[key]
        inner = path + [tokens[0].lower()]
        copy = f"{key}__mm{len(self.copies)}"
        self.copies.append(None)
        slot = len(self.copies) - 1
        body = self.lines(definition["body"], inner, stack | {key})
        self.copies[slot] = "\n".join(
            [f"* {'.'.join(inner)}", f".subckt {copy} {' '.join(definition['header'])}".rstrip(), *body, f".ends {copy}"]
        )
        return " ".join([tokens[0], *nodes, copy, *parameters])


def instance_generator(seed, where):
    """Generator of one instance, keyed on the seed and the instance path.

    Each value depends on its own path only, so adding or moving a device
    elsewhere in the netlist leaves every other device's value as it was.
    """
    digest = hashlib.sha256(where.encode()).digest()
    words = [int.from_bytes(digest[index:index + 4], "little") for index in range(0, 16, 4)]
    return np.random.default_rng([int(seed), *words])


def apply(text, seed, sigma=SIGMA_V):
    """Netlist text with a DELVTRAND (V) on every transistor instance, and the values by instance path.

    text holds the subcircuits and the top-level lines of one circuit, with no
    title line. Every subcircuit instance gets a copy of its subcircuit under a
    name of its own, so two instances of one leaf cell carry different values,
    and subcircuits that no instance reaches are left out. Each value is drawn
    from the seed and its instance path alone. Lines other than N and X lines pass
    unchanged, and a .control block is kept as it is.
    """
    if not isinstance(text, str) or not text.strip():
        raise MismatchError("empty netlist")
    definitions, top = _parse(text)
    expander = _Expander(definitions, seed, sigma)
    body = expander.lines(top, [], frozenset())
    if not expander.values:
        raise MismatchError("no transistor instance in the netlist")
    out = [f"* threshold mismatch: seed {seed}, sigma {sigma * 1e3:g} mV, {len(expander.values)} transistors"]
    out += expander.copies
    out += body
    return "\n".join(out) + "\n", expander.values
