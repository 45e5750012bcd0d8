"""The loop bench's network against the resonator netlist"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESONATOR = ROOT / "circuits" / "resonator.spice"
LOOP = ROOT / "benches" / "loop.sp"

# instances that the bench adds around the core: bias, VCM divider, comparator load, wire loads
BENCH_INSTANCES = {"xbias", "xvcm", "xcmp", "xwires"}


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text)
    if not match:
        raise ValueError(f"no .subckt {name}")
    lines = [re.sub(r"\s[$;].*", "", line).strip() for line in match[1].splitlines()]
    return [line.split() for line in lines if line and line[0] not in "*."]


def joined_nodes(elements):
    """Both ends of each 0 V source that the bench splits a node with, mapped onto one name."""
    joined = {}
    for words in elements:
        if words[0][0].lower() == "v" and [word.lower() for word in words[3:5]] == ["dc", "0"]:
            ends = sorted(word.lower() for word in words[1:3])
            joined |= {end: ends[0] for end in ends}
    return joined


def instances(elements, joined=None):
    """{instance: (nodes, subcircuit)} of the subcircuit instances, node names in lower case."""
    joined = joined or {}
    found = {}
    for words in elements:
        if words[0][0].lower() == "x":
            nodes = tuple(joined.get(node.lower(), node.lower()) for node in words[1:-1])
            found[words[0].lower()] = (nodes, words[-1].lower())
    return found


def compare(resonator_text, loop_text):
    """Differences between the core's instances and the bench network's, as readable lines."""
    network_elements = subcircuit(loop_text, "network")
    joined = joined_nodes(network_elements)
    core = instances(subcircuit(resonator_text, "resonator"), joined)
    network = instances(network_elements, joined)
    network = {name: value for name, value in network.items() if name not in BENCH_INSTANCES}
    differences = [f"{name} is missing from the loop bench" for name in core if name not in network]
    differences += [f"{name} is in the loop bench only" for name in network if name not in core]
    differences += [f"{name}: core {core[name]} against bench {network[name]}"
                    for name in core if name in network and core[name] != network[name]]
    stray = [words[0] for words in network_elements if words[0][0].lower() not in "xvirbc"]
    differences += [f"{name} is a device of the bench's own inside the network" for name in stray]
    return differences


def test_loop_network_equals_the_core():
    differences = compare(RESONATOR.read_text(), LOOP.read_text())
    for line in differences:
        print(line)
    assert differences == []


def test_a_moved_connection_is_found():
    loop = LOOP.read_text().replace("XFB1P fb1p X2N P1 P1B", "XFB1P fb1p X2P P1 P1B")
    assert any(line.startswith("xfb1p") for line in compare(RESONATOR.read_text(), loop))


def test_a_missing_switch_is_found():
    loop = re.sub(r"(?m)^XTOP2NS .*\n", "", LOOP.read_text())
    assert "xtop2ns is missing from the loop bench" in compare(RESONATOR.read_text(), loop)


def test_an_added_device_is_found():
    loop = LOOP.read_text().replace(".ends network", "XEXTRA sum1p x1p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends network")
    assert "xextra is in the loop bench only" in compare(RESONATOR.read_text(), loop)


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="network"):
        compare(RESONATOR.read_text(), "* nothing\n")
