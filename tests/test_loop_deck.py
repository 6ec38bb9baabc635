import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from nutclk import ngspice  # noqa: E402


def subcircuit_nodes(path, name):
    text = open(path).read()
    body = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    nodes = set()
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower().startswith("x") and "fet" in line:
            nodes.update(fields[1:5])
    return nodes


def test_loop_deck_presets_the_prescaler_loop():
    deck = loop.loop_deck("kit.spice", "cells.spice", 1.71, 8, 33, 0.475, 0.4514, 1e-9, 2e-9, None)
    found = {}
    for line in re.findall(r"^\.ic\s+(.*)$", deck, re.M):
        found.update((node, float(value)) for node, value in re.findall(r"v\((\S+?)\)=(\S+)", line))
    assert found["xdut.xpre.a1"] == 1.71
    assert found["xdut.xpre.a2"] == 0.0
    # the preset nodes are the prescaler's, and the controls are still the ones the run checks
    top = open(os.path.join(ROOT, "circuits", "nutclk.spice")).read()
    assert re.search(r"^xpre\s+clkdiv\s+mc\s+prescaled\s+vdd\s+vss\s+div_tspc", top, re.M)
    nodes = subcircuit_nodes(os.path.join(ROOT, "circuits", "div_tspc.spice"), "div_tspc")
    assert {"a1", "a2"} <= nodes
    assert ngspice.presets(deck) == {"xdut.vint": 0.475, "xdut.vprop": 0.4514}
