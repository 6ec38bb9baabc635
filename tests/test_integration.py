import math
import os

import numpy as np
import pytest

from nutclk import integration, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "integration")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def leaves():
    return integration.flatten(read("top.spice"), "top")


def cells():
    return integration.liberty(os.path.join(CASES, "cells.lib"), ["sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__inv_1"])


def test_numbers_with_suffixes():
    assert integration.number("30.13") == 30.13
    assert integration.number("2f") == pytest.approx(2e-15)
    assert integration.number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        integration.number("w")


def test_flatten_names_each_leaf_by_its_top_level_block():
    found = leaves()
    assert [(leaf.block, leaf.path) for leaf in found] == [
        ("inner", "xi1.xn"), ("inner", "xi1.xp"), ("inner", "xi1.xbuf"), ("inner", "xi1.xc"), ("inner", "xi1.xr"),
        ("inner", "xi2.xn"), ("inner", "xi2.xp"), ("inner", "xi2.xbuf"), ("inner", "xi2.xc"), ("inner", "xi2.xr"),
        ("top", "xinv")]
    assert found[0].nodes == ["o1", "a", "vss", "vss"]
    assert found[4].nodes == ["xi1.bb", "o1", "vss"]
    assert found[0].params == {"w": 2.0, "l": 0.5, "m": 3.0}
    with pytest.raises(ValueError, match="no subcircuit"):
        integration.flatten(read("top.spice"), "nutclk")
    with pytest.raises(ValueError, match="ports"):
        integration.flatten(read("top.spice").replace("xi1 a b o1 vdd vss inner", "xi1 a b vdd vss inner"), "top")


def test_liberty_area_and_input_pins():
    found = cells()
    assert found["sky130_fd_sc_hd__clkbuf_1"] == (3.7536, {"A": pytest.approx(2.098e-15, rel=1e-9, abs=0)})
    assert list(found["sky130_fd_sc_hd__inv_1"][1]) == ["A"]
    with pytest.raises(ValueError, match="no cell"):
        integration.liberty(os.path.join(CASES, "cells.lib"), ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(ValueError, match="no area"):
        integration.liberty(os.path.join(CASES, "cells.lib"), ["sky130_fd_sc_hd__noarea_1"])


def test_input_loads_name_cells_and_gates():
    cell_ports = integration.ports(read("cells.spice"))
    on_b = integration.input_loads(leaves(), "b", cell_ports)
    assert [(load[1], load[3]) for load in on_b] == [("xi1.xbuf", "A"), ("xi2.xbuf", "A")]
    on_a = integration.input_loads(leaves(), "a", cell_ports)
    # three nfet units of 2 by 0.5 and one pfet of 4 by 0.5
    assert [load[4] for load in on_a] == [3.0, 2.0]
    on_c = integration.input_loads(leaves(), "c", cell_ports)
    assert [load[3] for load in on_c] == ["gate", "gate", "A"]


def test_input_loads_refuse_a_channel_and_an_unknown_cell():
    with pytest.raises(ValueError, match="channel"):
        integration.input_loads(leaves(), "out", integration.ports(read("cells.spice")))
    with pytest.raises(ValueError, match="ports of sky130_fd_sc_hd__inv_1"):
        integration.input_loads(leaves(), "c", {})
    with pytest.raises(ValueError, match="drives nothing"):
        integration.input_loads(leaves(), "nothing", {})


def test_footprints_by_kind():
    areas = integration.block_areas(leaves(), cells())
    mim = 2 * (10 + 1.48) * (20 + 1.48)
    resistor = 2 * (0.69 + 1.0) * (24 + 2.08 + 1.0)
    transistor = 2 * (3 * (2 + 0.4) * (0.5 + 1.0) + (4 + 0.4) * (0.5 + 1.0))
    assert areas["inner"]["mim"] == pytest.approx(mim)
    assert areas["inner"]["resistor"] == pytest.approx(resistor)
    assert areas["inner"]["transistor"] == pytest.approx(transistor)
    assert areas["inner"]["cell"] == pytest.approx(2 * 3.7536)
    assert areas["top"] == {"cell": pytest.approx(3.7536)}
    with pytest.raises(ValueError, match="no area"):
        integration.block_areas(leaves(), {})


def test_mim_capacitance_at_the_kit_figures():
    found = integration.mim_capacitance(leaves(), 2.0e-15, 0.19e-15)
    assert found == {"inner": pytest.approx(2 * (2.0e-15 * 200 + 0.19e-15 * 60), rel=1e-9, abs=0)}


def test_drift_held_both_ways():
    # 0.1 V to the bottom of the window and 0.2 V to its top, the lock voltage moving 3 V a volt of supply
    down, up = integration.drift_held(0.4, (0.3, 0.6), -300e6, 900e6)
    assert down == pytest.approx(0.1 / (3 - 1 / 6))
    assert up == pytest.approx(0.2 / (3 - 0.361))
    swapped = integration.drift_held(0.5, (0.3, 0.6), -300e6, 900e6)
    assert swapped[0] > down and swapped[1] < up


def test_drift_held_refuses_bad_inputs():
    with pytest.raises(ValueError, match="outside the window"):
        integration.drift_held(0.7, (0.3, 0.6), -300e6, 900e6)
    with pytest.raises(ValueError, match="negative"):
        integration.drift_held(0.4, (0.3, 0.6), 300e6, 900e6)
    with pytest.raises(ValueError, match="faster"):
        integration.drift_held(0.4, (0.3, 0.6), -300e6, 100e6)


def test_supply_transfer_open_loop_and_ripple():
    # with no loop the ring's frequency swing integrates: 1 mV at 1 MHz and 1 GHz/V swings it by 1 MHz,
    # so the timing swings by 1e6 / (800e6 2 pi 1e6) s
    transfer = integration.supply_transfer(np.ones(1), 1e9, 800e6, np.array([1e6]))
    assert transfer[0] * 1e-3 == pytest.approx(1e6 / (800e6 * 2 * math.pi * 1e6), rel=1e-9, abs=0)
    amplitude = integration.allowed_ripple(transfer, 1e-12)
    assert amplitude[0] * transfer[0] == pytest.approx(math.sqrt(2) * 1e-12, rel=1e-9, abs=0)


def test_allowed_density_over_a_flat_transfer():
    f = np.linspace(1e4, 1e6, 101)
    density = integration.allowed_density(f, np.full(f.size, 2e-9), 1e-12)
    assert density == pytest.approx(1e-12 / (2e-9 * math.sqrt(f[-1] - f[0])), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        integration.allowed_density(f[::-1], np.full(f.size, 2e-9), 1e-12)


def test_loop_rejects_supply_ripple_below_its_bandwidth():
    p = model.LoopParameters(f_ref=50e6, n=16, kvi=-352e6, kvp=-352e6, i_int_up=3.3e-6, i_int_dn=3.3e-6,
                             i_prop_up=24.4e-6, i_prop_dn=24.4e-6, ci=11.2e-12, cp=1.3e-12, rp=12e3, r_vref=280,
                             overlap=0.6e-9, divider_delay=1e-9)
    f = np.array([1e4, 1e5, 2e7])
    closed = integration.supply_transfer(model.transfers(p, f)["vco"], 1e9, model.f_out(p), f)
    opened = integration.supply_transfer(np.ones(3), 1e9, model.f_out(p), f)
    assert closed[0] < 0.01 * opened[0]
    assert closed[1] < 0.2 * opened[1]
    assert closed[2] == pytest.approx(opened[2], rel=0.1)
