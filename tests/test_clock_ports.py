"""Sampling clocks reach refbuf and the monitor by name, in every deck that instantiates them."""

import importlib.util
import re

import pytest

from damtap import digital, skew, spice

CLOCKS = ("ref", "refx", "ref_ra", "refx_rb", "ref_re", "ref_rl", "refx_rs", "refl", "refxl")
HEADER = "* tt\n.temp 27\n.param vdd=0.7\n"


def joined(text):
    """Deck lines with continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def ports(name, block=None):
    text = (spice.ROOT / "spice" / f"{block or name}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE)
    assert match, name
    return match.group(1).split()


def instances(text, subckt):
    return [line.split()[1:-1] for line in joined(text) if line[:1].lower() == "x" and line.split()[-1] == subckt]


def clock_nodes(nodes, subckt):
    """Node on each clock port of an instance, by the port's position."""
    names = ports(subckt)
    assert len(nodes) == len(names), f"{subckt} instance has {len(nodes)} nodes for {len(names)} ports"
    return {port: node for port, node in zip(names, nodes) if port in CLOCKS}


def check_by_name(text, subckt, expected=1):
    found = instances(text, subckt)
    assert len(found) == expected
    for nodes in found:
        for port, node in clock_nodes(nodes, subckt).items():
            assert node == port, f"{subckt} port {port} is wired to {node}"


def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", spice.ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_monitor_load_keeps_the_monitor_ports():
    assert ports("monitor_load") == ports("monitor")


def test_top_wires_every_sampling_clock_by_name():
    text = (spice.ROOT / "spice" / "damtap.sp").read_text()
    check_by_name(text, "refbuf")
    check_by_name(text, "monitor")
    check_by_name(text, "bbpd")


def test_top_gives_each_clock_one_wire():
    text = (spice.ROOT / "spice" / "damtap.sp").read_text()
    wired = [line.split()[1] for line in joined(text) if line[:1].lower() == "c"]
    for clock in CLOCKS:
        assert wired.count(clock) == 1, clock


@pytest.mark.parametrize("block", ["refbuf", "monitor", "monitor_load"])
def test_blocks_put_no_wire_on_their_ports(block):
    text = (spice.ROOT / "spice" / f"{block}.sp").read_text()
    names = set(ports(block))
    wired = [line.split()[1] for line in joined(text) if line[:1].lower() == "c"]
    assert not names & set(wired)
    assert len(wired) == len(set(wired))


def test_skew_deck_wires_every_sampling_clock_by_name(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    text = skew.deck({flop: 500e-12 for flop in skew.FLOPS}, 1e-9, 0.7)
    check_by_name(text, "refbuf")
    check_by_name(text, "monitor")
    check_by_name(text, "bbpd")
    assert set(skew.CLOCK_PINS.values()) == {"ref_ra", "ref_re", "ref_rl"}


def test_line_input_deck_wires_every_sampling_clock_by_name(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    text = bench_module("refbuf_line").deck(4, 0.2, spice.ROOT / "spice" / "refbuf.sp")
    check_by_name(text, "refbuf")
    check_by_name(text, "monitor")
    wired = [line.split()[1] for line in joined(text) if line.lower().startswith("cwire_")]
    assert len(wired) == len(set(wired))
    for clock in ("ref_re", "ref_rl", "refx_rs"):
        assert clock in wired


def test_refbuf_bench_loads_every_output(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    pump_bench = bench_module("pump")
    decks = []

    def capture(deck, folder, name="bench", measures=(), extra_init=()):
        decks.append(deck)
        raise spice.SpiceError("captured")

    monkeypatch.setattr(spice, "run", capture)
    with pytest.raises(spice.SpiceError, match="captured"):
        pump_bench.refbuf_bench({"vdd": 0.7})
    text = decks[0]
    assert instances(text, "refbuf")[0][1:10] == list(CLOCKS)
    inputs = [line.split()[1:3] for line in joined(text) if line[:1].lower() == "x"]
    # one dff_pd clock pin on each window clock, one inverter on the sticky clock
    assert sum(1 for nodes in inputs if nodes[1:2] == ["ref_re"]) == 1
    assert sum(1 for nodes in inputs if nodes[1:2] == ["ref_rl"]) == 1
    assert sum(1 for nodes in inputs if nodes[:1] == ["refx_rs"]) == 1


def test_monitor_deck_drives_the_sticky_clock_from_a_source_of_its_own(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    text = digital.monitor_deck()
    (nodes,) = instances(text, "monitor")
    wired = dict(zip(ports("monitor"), nodes))
    assert wired["ref_re"] == wired["ref_rl"] == "ref_rm"
    assert wired["refx_rs"] == "refx_rs"
    # its sense is checked in the run, where local must rise within 30 ps of ref_rm (digital.local_lag)
    assert re.search(r"^xrefx refx_drive refx_rs ", text, re.MULTILINE)
