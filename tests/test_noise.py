import os
import shutil
import struct
import sys

import numpy as np
import pytest

from nutclk import ngspice, noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import phase_noise_plot  # noqa: E402

F = np.geomspace(1e3, 1e8, 201)


def high_pass(corner):
    return lambda f: {"vco": 1j * f / (corner + 1j * f)}


def closed_form(level, corner, low, high):
    return level * ((high - corner * np.arctan(high / corner)) - (low - corner * np.arctan(low / corner)))


def test_white_timing_through_a_high_pass():
    level, corner = 1e-30, 2e6
    sigma, parts = noise.jitter(high_pass(corner), {"vco": (F, np.full(F.size, level))})
    expected = np.sqrt(closed_form(level, corner, 10e3, 25e6))
    assert sigma == pytest.approx(expected, rel=1e-3)
    assert parts["vco"] == pytest.approx(sigma, rel=1e-12)


def test_band_edges_are_used():
    level, corner = 1e-30, 2e6
    sigma, _ = noise.jitter(high_pass(corner), {"vco": (F, np.full(F.size, level))}, f_low=1e5, f_high=1e7)
    assert sigma == pytest.approx(np.sqrt(closed_form(level, corner, 1e5, 1e7)), rel=1e-3)


def test_sources_add_as_root_sum_square_in_either_order():
    flat = lambda f: {"vco": np.ones(f.size), "ref": 2 * np.ones(f.size)}
    first = {"vco": (F, np.full(F.size, 1e-30)), "ref": (F, np.full(F.size, 4e-30))}
    second = dict(reversed(list(first.items())))
    width = 25e6 - 10e3
    for found in (first, second):
        sigma, parts = noise.jitter(flat, found)
        assert parts["vco"] == pytest.approx(np.sqrt(1e-30 * width), rel=1e-6)
        assert parts["ref"] == pytest.approx(np.sqrt(16e-30 * width), rel=1e-6)
        assert sigma == pytest.approx(np.sqrt(17e-30 * width), rel=1e-6)


def test_transfer_forms_agree():
    corner = 2e6
    found = {"vco": (F, 1e-30 * (1 + 1e5 / F))}
    called, _ = noise.jitter(high_pass(corner), found)
    given, _ = noise.jitter({"vco": high_pass(corner)(F)["vco"]}, found)
    paired, _ = noise.jitter((F, high_pass(corner)(F)), found)
    assert given == pytest.approx(called, rel=1e-3)
    assert paired == pytest.approx(called, rel=1e-3)


def test_flicker_timing_through_a_second_order_high_pass():
    # K/f^3 through |H|^2 = f^4/(f^4 + c^4) integrates to K/(2c^2) atan(f^2/c^2)
    level, corner = 1e-20, 1e6
    transfer = lambda f: {"vco": f ** 2 / np.sqrt(corner ** 4 + f ** 4)}
    sigma, _ = noise.jitter(transfer, {"vco": (F, level / F ** 3)})
    expected = level / (2 * corner ** 2) * (np.arctan((25e6 / corner) ** 2) - np.arctan((10e3 / corner) ** 2))
    assert sigma == pytest.approx(np.sqrt(expected), rel=1e-3)


def test_missing_or_extra_source_fails():
    found = {"vco": (F, np.full(F.size, 1e-30))}
    both = lambda f: {"vco": np.ones(f.size), "ref": np.ones(f.size)}
    with pytest.raises(ValueError, match="ref"):
        noise.jitter(both, found)
    with pytest.raises(ValueError, match="ref"):
        noise.jitter(high_pass(1e6), dict(found, ref=(F, np.full(F.size, 1e-30))))


def test_bad_sources_fail():
    transfer = high_pass(1e6)
    short = F[F > 1e5]
    for bad in ((short, np.full(short.size, 1e-30)), (F, np.zeros(F.size)), (F, np.full(F.size - 1, 1e-30)),
                (F, np.full(F.size, np.nan)), (F[::-1], np.full(F.size, 1e-30)), "garbled"):
        with pytest.raises(ValueError):
            noise.jitter(transfer, {"vco": bad})
    with pytest.raises(ValueError):
        noise.jitter(lambda f: {"vco": np.full(f.size, np.inf)}, {"vco": (F, np.full(F.size, 1e-30))})


def test_phase_noise_of_a_known_timing_psd():
    timing = 2e-10 / (2 * np.pi * 800e6) ** 2
    assert noise.phase_noise_dbc(timing) == pytest.approx(-100.0, abs=1e-9)
    assert noise.phase_noise_dbc(timing, 400e6) == pytest.approx(-106.0206, abs=1e-3)


def test_flicker_corner():
    white = np.full(F.size, 2e-15)
    assert noise.flicker_corner(F, white, 2e-9 / F) == pytest.approx(1e6, rel=1e-3)
    with pytest.raises(ValueError):
        noise.flicker_corner(F, white, 1e-30 / F)


def staircase(kicks, steps, period=1.25e-9, stop=40e-9, glitch=30e-12):
    """Eight crossing series of an ideal ring and their kicked copies: each kick moves every
    later crossing by its step, and crossings within one period after a kick by a glitch."""
    base = [np.arange(0.3e-9 + k * period / 8, stop, period) for k in range(8)]
    moved = []
    for series in base:
        shift = np.zeros(series.size)
        for kick, step in zip(kicks, steps):
            shift += np.where(series > kick, step, 0.0)
            shift += np.where((series > kick) & (series < kick + period), glitch, 0.0)
        moved.append(series + shift)
    return base, moved


def test_kick_shifts_recover_each_step_and_its_sign():
    period = 1.25e-9
    kicks = np.array([5, 8.2, 11.4, 14.7]) * period
    steps = np.array([300e-15, -150e-15, 40e-15, -700e-15])
    base, moved = staircase(kicks, steps)
    assert np.allclose(noise.kick_shifts(base, moved, kicks, period), steps, atol=1e-18, rtol=0)
    assert np.allclose(noise.kick_shifts(moved, base, kicks, period), -steps, atol=1e-18, rtol=0)


def test_kick_shifts_reject_bad_records():
    period = 1.25e-9
    kicks = np.array([5, 8.2]) * period
    base, moved = staircase(kicks, [1e-13, 1e-13])
    with pytest.raises(ValueError):
        noise.kick_shifts(base, [series[:-3] for series in moved], kicks, period)
    with pytest.raises(ValueError):
        noise.kick_shifts(base, [series + 0.5e-9 for series in moved], kicks, period)
    with pytest.raises(ValueError):
        noise.kick_shifts(base, moved, [], period)
    with pytest.raises(ValueError):
        noise.kick_shifts(base, moved, np.array([5, 5.5]) * period, period)


def test_kick_phases_from_own_node():
    period = 1.0
    rising = np.arange(0, 10, period)
    falling = rising + 0.5
    phases = noise.kick_phases(rising, falling, [2.25, 3.25, 4.75], ["p0", "n0", "n0"], period)
    assert np.allclose(phases, [0.25, 0.75, 0.25])
    with pytest.raises(ValueError):
        noise.kick_phases(rising + 5, falling + 5, [2.25], ["p0"], period)


def test_fit_isf_recovers_a_fourier_series():
    coefficients = np.array([-100.0, -1400.0, 1000.0, 90.0, -240.0, -280.0, 310.0, 0, 0, 0, 0])
    phases = (np.arange(21) * 0.618) % 1
    values = noise.isf_value(coefficients, phases)
    assert np.allclose(noise.fit_isf(phases, values), coefficients, atol=1e-9)
    with pytest.raises(ValueError):
        noise.fit_isf(phases[:8], values[:8])


def test_node_phases_and_instants():
    period = 1.0
    edges = []
    for stage in range(4):
        edges.append(np.arange(stage / 8, 20, period))
        edges.append(np.arange(stage / 8 + 0.5, 20, period))
    phases = noise.node_phases(edges, 10.3, period)
    assert phases["p0"] == pytest.approx(0.3)
    assert phases["n0"] == pytest.approx(0.8)
    assert phases["p2"] == pytest.approx(0.05)
    assert phases["n3"] == pytest.approx(0.425)
    instants = noise.cycle_instants(edges, 19.9, period, 4)
    assert np.allclose(instants, [18.0, 18.25, 18.5, 18.75])


def device(flicker, other):
    return (np.array([flicker, flicker / 10]), np.array([other, other]))


def test_combine_ring_weights_each_point_with_its_sign():
    cells = {"stage0": ("p0", "n0")}
    devices = {"xvco.xc0": ("stage0", "cell.load")}
    weights = [{"p0": 2.0, "n0": -1.0}, {"p0": -1.0, "n0": 3.0}]
    transfers = [-5.0, 5.0]
    flicker_load, other_load = 4.0, 1.0
    pair = 0.5

    runs = []
    for _ in weights:
        # a load device on p0 alone (T_p = 1), a pair device pushing +pair into p0 and -pair into n0,
        # and a bias device seen through the tail bias with weighted power 9
        runs.append({
            "p": {"m.xvco.xc0.load": device(flicker_load, other_load), "m.xvco.xc0.pair": device(pair ** 2, pair ** 2),
                  "m.xbias.diode": device(0.0, 0.0)},
            "n": {"m.xvco.xc0.load": device(0.0, 0.0), "m.xvco.xc0.pair": device(pair ** 2, pair ** 2),
                  "m.xbias.diode": device(0.0, 0.0)},
            "both": {"m.xvco.xc0.load": device(flicker_load, other_load), "m.xvco.xc0.pair": device(0.0, 0.0),
                     "m.xbias.diode": device(0.0, 0.0)},
            "isf": {"m.xbias.diode": device(9.0, 1.0)}})
    for run, point in zip(runs, weights):
        weighted_load = point["p0"] ** 2
        weighted_pair = (point["p0"] - point["n0"]) ** 2 * pair ** 2
        run["isf"]["m.xvco.xc0.load"] = device(flicker_load * weighted_load, other_load * weighted_load)
        run["isf"]["m.xvco.xc0.pair"] = device(weighted_pair, weighted_pair)
    white, flicker, check, parts = noise.combine_ring(cells, devices, weights, runs, transfers)

    load_flicker = (np.mean([2.0, -1.0]) * 2) ** 2
    load_white = np.mean([4.0, 1.0]) * 1.0
    pair_flicker = (np.mean([3.0, -4.0]) * pair) ** 2
    pair_white = np.mean([9.0, 16.0]) * pair ** 2
    bias_flicker = (np.mean([-3.0, 3.0])) ** 2
    assert parts["m.xvco.xc0.load"][1][0] == pytest.approx(load_flicker)
    assert parts["m.xvco.xc0.load"][0][0] == pytest.approx(load_white)
    assert parts["m.xvco.xc0.pair"][1][0] == pytest.approx(pair_flicker)
    assert parts["m.xvco.xc0.pair"][0][0] == pytest.approx(pair_white)
    assert parts["m.xbias.diode"][1][0] == pytest.approx(bias_flicker)
    assert parts["m.xbias.diode"][0][0] == pytest.approx(1.0)
    assert flicker[0] == pytest.approx(load_flicker + pair_flicker + bias_flicker)
    assert white[0] == pytest.approx(load_white + pair_white + 1.0)
    assert check == pytest.approx(1.0)


def test_combine_ring_bias_sign_held_over_the_cycle():
    cells = {"stage0": ("p0", "n0")}
    devices = {"xvco.xd1": (None, "vco.ibias")}
    weights = [{"p0": 1.0, "n0": 1.0}] * 2
    runs = [{"p": {}, "n": {}, "both": {}, "isf": {"m.xbias.diode": device(4.0, 0.0),
                                                    "m.xvco.xd1.msky130_fd_pr__nfet_01v8": device(1.0, 0.0)}}] * 2
    _, same, _, _ = noise.combine_ring(cells, devices, weights, runs, [-1.0, -2.0])
    _, opposite, _, _ = noise.combine_ring(cells, devices, weights, runs, [-1.0, 2.0])
    assert same[0] == pytest.approx(4.0 + 1.0)
    assert opposite[0] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        noise.combine_ring(cells, devices, weights, runs, [-1.0])


def test_combine_ring_flat_devices_by_their_cell():
    # a device of the flat ring's stage 0 is weighted by the isf of p0 and n0; with its
    # instance path unknown, the same noise counts as bias noise through the tail transfer
    cells, devices = noise.ring_cells(os.path.join(CASES, "flat_ring.spice"))
    name = "m.xvco.x5.msky130_fd_pr__pfet_01v8"
    weights = [{node: 0.0 for node in noise.RING_NODES} for _ in range(2)]
    weights[0]["p0"], weights[1]["p0"] = 2.0, 1.0
    load = device(4.0, 1.0)
    runs = [{"p": {name: load}, "n": {name: device(0.0, 0.0)}, "both": {name: load},
             "isf": {name: device(4.0 * point["p0"] ** 2, point["p0"] ** 2)}} for point in weights]
    white, flicker, check, parts = noise.combine_ring(cells, devices, weights, runs, [1.0, 1.0])
    assert flicker[0] == pytest.approx((1.5 * 2.0) ** 2)
    assert white[0] == pytest.approx(2.5)
    assert check == pytest.approx(1.0)
    _, as_bias, _, _ = noise.combine_ring(cells, {}, weights, runs, [1.0, 1.0])
    assert as_bias[0] == pytest.approx(((2.0 * 2.0 + 1.0 * 2.0) / 2) ** 2)


def vectors(extra=None):
    found = {"frequency": np.array([1e3, 1e6]),
             "onoise.m.xa.m1": np.array([3.0, 1.0]), "onoise.m.xa.m1.1overf": np.array([np.sqrt(8.0), 0.0]),
             "onoise.m.xa.m1.id": np.array([1.0, 1.0]),
             "onoise_r.xb.r1": np.array([2.0, 2.0]), "onoise_r.xb.r1_1overf": np.array([0.0, 0.0]),
             "onoise_r.xb.r1_thermal": np.array([2.0, 2.0]), "onoise_spectrum": np.array([np.sqrt(13.0), np.sqrt(5.0)])}
    found.update(extra or {})
    return found


def test_device_noise_splits_flicker_from_the_rest():
    found = noise.device_noise(vectors())
    assert np.allclose(found["m.xa.m1"][0], [8.0, 0.0])
    assert np.allclose(found["m.xa.m1"][1], [1.0, 1.0])
    assert np.allclose(found["r.xb.r1"][1], [4.0, 4.0])
    with pytest.raises(ngspice.SimulationError):
        noise.device_noise(vectors({"onoise_spectrum": np.array([1.0, 1.0])}))
    with pytest.raises(ngspice.SimulationError):
        noise.device_noise({name: value for name, value in vectors().items() if name != "onoise.m.xa.m1"})


def write_raw(path, names, rows, points=None, flags="real"):
    header = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = b"".join(struct.pack("<d", value) for row in rows for value in row)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw(tmp_path):
    path = str(tmp_path / "noise.raw")
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]])
    found = noise.read_raw(path)
    assert np.allclose(found["frequency"], [1e3, 1e4])
    assert np.allclose(found["onoise_spectrum"], [2e-9, 1e-9])
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]], points=3)
    with pytest.raises(ngspice.SimulationError):
        noise.read_raw(path)
    with open(path, "wb") as handle:
        handle.write(b"Title: test\nno data here\n")
    with pytest.raises(ngspice.SimulationError):
        noise.read_raw(path)
    with pytest.raises(ngspice.SimulationError):
        noise.read_raw(str(tmp_path / "missing.raw"))


STAGES = {"stage0": ("p0", "n0"), "stage1": ("p1", "n1"), "stage2": ("p2", "n2"), "stage3": ("p3", "n3")}


def test_ring_cells_from_the_vco_schematic():
    cells, devices = noise.ring_cells(os.path.join(ROOT, "circuits", "vco.spice"))
    assert cells == STAGES
    assert devices["xvco.xc2.xia3"] == ("stage2", "cell.vint")
    assert devices["xvco.xc0.xm1"] == ("stage0", "cell.pair")
    assert devices["xvco.xc3.xt7"] == ("stage3", "cell.tail")
    assert devices["xvco.xc1.xda"] == ("stage1", "cell.diode")
    assert devices["xvco.xc1.xb3b8"] == ("stage1", "cell.band")
    assert devices["xvco.xd4"] == (None, "vco.ibias")
    assert devices["xvco.xband.xs2"][0] is None
    counts = [sum(owner == cell for owner, _ in devices.values()) for cell in STAGES]
    assert counts == [counts[0]] * 4 and counts[0] > 40
    with pytest.raises(ValueError):
        noise.ring_cells(os.path.join(CASES, "noise_three_cells.spice"))


def test_ring_cells_from_the_flat_ring():
    cells, devices = noise.ring_cells(os.path.join(CASES, "flat_ring.spice"))
    assert cells == STAGES
    # x1 and x4 have drain and source swapped, x2 and x3 reach the stage through its tail net
    assert [devices[f"xvco.x{k}"] for k in range(5)] == [("stage0", "cell.pair"), ("stage0", "cell.pair"),
                                                         ("stage0", "cell.tail"), ("stage0", "cell.tail"),
                                                         ("stage0", "cell.vint")]
    assert devices["xvco.x46"] == ("stage3", "cell.pair")
    assert devices["xvco.x60"] == (None, "vco.ibias")
    assert devices["xvco.x64"][0] is None and devices["xvco.x65"][0] is None
    assert "xvco.x14" not in devices
    assert sorted({owner for owner, _ in devices.values() if owner}) == sorted(STAGES)
    with pytest.raises(ValueError, match="shared by stages 1 and 2"):
        noise.ring_cells(os.path.join(CASES, "flat_ring_shared_tail.spice"))


def test_phase_noise_table_and_plot(tmp_path):
    transfers = lambda f: {"vco": 1j * f / (2e6 + 1j * f), "ref": 2e6 / (2e6 + 1j * f)}
    found = {"vco": (F, 1e-20 / F ** 2), "ref": (F, np.full(F.size, 1e-31))}
    offsets = np.geomspace(1e4, 25e6, 30)
    table = noise.phase_noise_table(transfers, found, offsets)
    low = noise.phase_noise_dbc(1e-31 * (2e6 / np.abs(2e6 + 1j * offsets)) ** 2)
    assert np.allclose(table["ref"], low)
    total = 10 ** (table["vco"] / 10) + 10 ** (table["ref"] / 10)
    assert np.allclose(table["total"], 10 * np.log10(total))
    for name in ("cells.spice", "header.spice"):
        shutil.copy(os.path.join(CASES, "run_view", "extracted", name), tmp_path)
    (tmp_path / "noise").mkdir()
    path = str(tmp_path / "noise" / "phase_noise.csv")
    noise.write_table(path, table)
    read = phase_noise_plot.read_table(path)
    assert np.allclose(read["ref"], table["ref"], rtol=1e-5)
    image = str(tmp_path / "phase_noise.png")
    title = phase_noise_plot.draw(path, image)
    assert title.endswith("model with extracted ring and schematic blocks, ss_hot")
    assert os.path.getsize(image) > 1000


def test_plot_rejects_garbled_tables(tmp_path):
    with pytest.raises(ValueError):
        phase_noise_plot.read_table(str(tmp_path / "missing.csv"))
    with pytest.raises(ValueError):
        phase_noise_plot.read_table(os.path.join(CASES, "phase_noise_garbled.csv"))
    with pytest.raises(ValueError):
        phase_noise_plot.read_table(os.path.join(CASES, "phase_noise_no_total.csv"))


def test_kick_schedule_leaves_a_settled_window_after_every_kick():
    period = 1 / noise.F_RING
    times, nodes, stop = noise._schedule()
    assert len(times) == 2 * noise.KICKS_PER_NODE + 1 and 20 <= len(times) <= 50
    gaps = np.diff(np.append(times, stop)) / period
    assert np.all(gaps >= noise.KICK_RECOVERY + 1.0)
    assert nodes.count("p0") == noise.KICKS_PER_NODE + 1 and nodes.count("n0") == noise.KICKS_PER_NODE
    phases = (times / period) % 1
    assert phases[-1] == pytest.approx(phases[0], abs=1e-9)
    spread = np.sort(np.concatenate((phases[0:-1:2], phases[1:-1:2] - 0.5)) % 1)
    assert np.max(np.diff(spread)) <= 1 / (2 * noise.KICKS_PER_NODE) + 1e-9


def test_kick_departure_against_the_same_kicks_moved_in_phase():
    coefficients = np.array([-100.0, -1400.0, 1000.0, 90.0, -240.0, -280.0, 310.0, 0, 0, 0, 0])
    base_phases = (0.1 + np.arange(21) * 0.618) % 1
    scatter = 40.0 * np.cos(7.3 * np.arange(21))
    base = noise.isf_value(coefficients, base_phases) + scatter
    phases = (base_phases + 0.004) % 1
    larger = 1.05 * noise.isf_value(coefficients, phases) + scatter
    grid = np.linspace(0, 1, 1000, endpoint=False)
    rms = np.sqrt(np.mean(noise.isf_value(coefficients, grid) ** 2))
    departures, _ = noise.kick_departure(base_phases, base, phases, larger, coefficients)
    assert np.allclose(departures, 0.05 * noise.isf_value(coefficients, phases) / rms, atol=1e-9)
    _, gain = noise.kick_departure(base_phases, base - scatter, phases, larger - scatter, coefficients)
    assert gain == pytest.approx(1.05, rel=1e-9)
    same, gain = noise.kick_departure(base_phases, base, base_phases, base, coefficients)
    assert np.allclose(same, 0.0) and gain == pytest.approx(1.0)


def test_kick_departure_rejects_garbled_kicks():
    coefficients = np.array([0.0, 1000.0, 0.0])
    phases = np.linspace(0, 1, 20, endpoint=False)
    values = noise.isf_value(coefficients, phases)
    with pytest.raises(ValueError):
        noise.kick_departure(phases, values, phases[:-1], values[:-1], coefficients)
    with pytest.raises(ValueError):
        noise.kick_departure(phases, values, (phases + 0.3) % 1, values, coefficients)
    with pytest.raises(ValueError):
        noise.kick_departure(phases, values, phases, np.where(phases > 0.5, np.nan, values), coefficients)
    with pytest.raises(ValueError):
        noise.kick_departure(phases, values, phases + 1.0, values, coefficients)
    with pytest.raises(ValueError):
        noise.kick_departure(phases, values, phases, values, np.zeros(3))
    with pytest.raises(ValueError):
        noise.kick_departure(phases, values, phases, values, coefficients[:2])
