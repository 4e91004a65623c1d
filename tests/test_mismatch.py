import re

import numpy as np
import pytest

from damtap.mismatch import MismatchError, apply

INV = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends
"""

# buf: two inverters and a keeper of its own, three levels with the top
BUF = """.subckt buf in out vdd vss
xi1 in mid vdd vss inv
xi2 mid out vdd vss inv
Nkeep mid out vss vss nmos_lvt
+ l=20n nfin=1
Cmid mid vss {wire_cap}
.ends buf
"""

TOP = """xb1 a b vdd 0 buf
xb2 b c vdd 0 buf
xb3 c d vdd 0 buf
xi d e vdd 0 inv
Ntop e a 0 0 nmos_lvt l=20n nfin=1
vdd vdd 0 0.7
.control
noise v(e) vdd dec 10 1 1g
.endc
"""

NETLIST = INV + BUF + TOP


def delvtrand_values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def chain(stages):
    lines = [INV, ".subckt chain in out vdd vss"]
    lines += [f"x{k} n{k} n{k + 1} vdd vss inv" for k in range(stages)]
    lines += [".ends", "xc a b vdd 0 chain"]
    return "\n".join(lines) + "\n"


def test_every_instance_of_the_expanded_hierarchy_gets_one_value():
    text, values = apply(NETLIST, 1)
    paths = [path for path, _ in values]
    # three bufs of two inverters and a keeper, one inverter, one top-level device
    assert len(paths) == 3 * (2 * 2 + 1) + 2 + 1 == 18
    assert len(set(paths)) == len(paths)
    assert "xb2.xi1.np" in paths and "xb3.nkeep" in paths and "xi.nn" in paths and "ntop" in paths
    assert len(delvtrand_values(text)) == len(values)
    assert sorted(delvtrand_values(text)) == pytest.approx(sorted(value for _, value in values), rel=1e-5)


def test_each_copy_is_instantiated_once_and_the_originals_are_gone():
    text, _ = apply(NETLIST, 1)
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert len(names) == 3 + 3 * 2 + 1 and len(set(names)) == len(names)
    assert "inv" not in names and "buf" not in names
    for name in names:
        assert len(re.findall(rf"^x\S* .* {name}$", text, re.MULTILINE | re.IGNORECASE)) == 1


def test_two_instances_of_one_leaf_differ():
    _, values = apply(NETLIST, 7)
    drawn = dict(values)
    assert drawn["xb1.xi1.np"] != drawn["xb1.xi2.np"]
    assert drawn["xb1.xi1.nn"] != drawn["xb2.xi1.nn"]


def test_the_same_seed_gives_the_same_text_and_another_seed_does_not():
    assert apply(NETLIST, 5) == apply(NETLIST, 5)
    assert apply(NETLIST, 5)[0] != apply(NETLIST, 6)[0]


def test_control_block_and_other_lines_pass_unchanged():
    text, _ = apply(NETLIST, 1)
    assert "noise v(e) vdd dec 10 1 1g" in text
    assert "vdd vdd 0 0.7" in text
    assert "Cmid mid vss {wire_cap}" in text


def test_sample_sigma_over_a_large_hierarchy():
    _, values = apply(chain(2000), 2)
    drawn = np.array([value for _, value in values])
    assert drawn.size == 4000
    # the standard error of sigma over 4000 draws is 1.1 %
    assert np.std(drawn) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(drawn)) < 0.001
    _, scaled = apply(chain(2000), 2, sigma=0.030)
    assert np.std([value for _, value in scaled]) == pytest.approx(0.030, rel=0.05)


@pytest.mark.parametrize(
    "netlist",
    [
        "",
        "   \n* only a comment\n",
        "vdd vdd 0 0.7\n",
        INV + "xa a\n",
        INV + "xa a y vdd 0 nand2\n",
        ".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt\nxa a y vdd 0 inv\n",
        INV + ".ends\nxa a y vdd 0 inv\n",
        INV + INV + "xa a y vdd 0 inv\n",
        ".subckt loop a\nxl a loop\n.ends\nxa a loop\n",
        "Nbad d g s\n",
        "Nbad d g s b resistor_model\n",
        "Ntwice d g s b nmos_lvt delvtrand=0.01\n",
        "Mold d g s b nmos_lvt\n",
        INV + "xa a y vdd 0 inv m=2\n",
        "+ l=20n\nNn d g s b nmos_lvt\n",
        ".subckt outer a\n.subckt inner b\n.ends\n.ends\n",
        "Nn d g s b nmos_lvt l={20n\n",
    ],
)
def test_garbled_or_empty_netlist_fails(netlist):
    with pytest.raises(MismatchError):
        apply(netlist, 1)
