import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import loop  # noqa: E402
from nutclk import ngspice  # noqa: E402

ENABLE = 10e-9
WINDOW = loop.SETTLING_WINDOW * loop.REF_PERIOD


def run(tmp_path, vint, xph, stop=4.2e-6):
    saves = "v(vint) v(xph)"
    deck = (f"* settling rule\nvv vint 0 {vint}\nrv vint 0 1k\nvx xph 0 {xph}\nrx xph 0 1k\n"
            + loop.settling_transient(saves, 1e-9, stop, ENABLE))
    ngspice.run(deck, str(tmp_path), "loop")
    data = ngspice.read_columns(os.path.join(tmp_path, "loop.txt"), ["vint", "xph"])
    windows = np.loadtxt(os.path.join(tmp_path, "settling.txt"), ndmin=2)
    return data["scale"][-1], windows


def window_means(f, count):
    t = np.linspace(0, WINDOW, 4001)
    return np.array([np.mean(f(ENABLE + k * WINDOW + t)) for k in range(count)])


def test_settling_ends_where_vint_stops_moving(tmp_path):
    # vint rises 5 mV with a 0.5 us time constant: the mean of a window moves 25 uV or less from the
    # window before only after some microseconds, while the phase is still
    tau = 0.5e-6
    ended, windows = run(tmp_path, f"exp(0.4 0.405 0 {tau:.6g} 1 1)", 0.2)
    means = window_means(lambda t: 0.405 - 0.005 * np.exp(-t / tau), 10)
    first = next(k for k in range(2, 10) if abs(means[k] - means[k - 1]) <= loop.SETTLING_VINT_DRIFT)
    assert first > 3
    assert windows.shape[0] == first + 1
    assert abs(ended - (ENABLE + (first + 1) * WINDOW)) < 2e-9
    assert np.allclose(windows[:, 2], means[:first + 1], atol=2e-6)


def test_settling_waits_for_the_phase(tmp_path):
    # vint still, the phase state moving 2 ps a window (xph in ns) never settles: the run goes to its stop
    ended, windows = run(tmp_path, 0.45, f"pwl(0 0 5u {2e-3 * 5e-6 / WINDOW:.6g})", stop=2.0e-6)
    assert abs(ended - 2.0e-6) < 2e-9
    assert windows.shape[0] == 4


def test_settling_waits_for_three_windows(tmp_path):
    ended, windows = run(tmp_path, 0.45, 0.2)
    assert windows.shape[0] == loop.SETTLING_MIN_WINDOWS
    assert abs(ended - (ENABLE + loop.SETTLING_MIN_WINDOWS * WINDOW)) < 2e-9


def test_settled_means_of_the_last_two_windows():
    reference = np.arange(60) * loop.REF_PERIOD
    errors = np.concatenate([np.full(19, -40e-12), np.full(20, -20e-12), np.full(21, -10e-12)])
    t = np.linspace(0, reference[-1], 6001)
    vint = np.where(t < reference[39], 0.42, 0.43)
    (before, last), (vint_before, vint_last) = loop.settled(reference, errors, t, vint)
    assert before == pytest.approx(-20e-12) and last == pytest.approx(-10e-12)
    assert vint_before == pytest.approx(0.42, abs=1e-4) and vint_last == pytest.approx(0.43, abs=1e-4)
    with pytest.raises(ngspice.SimulationError):
        loop.settled(reference[:40], errors[:40], t, vint)


def test_fitted_vint_is_the_root_in_the_window():
    # f = 800 MHz - 300 MHz/V (vint - 0.42) + 0.1 GHz/V^3 (vint - 0.42)^3, vprop's parabola -290 MHz/V about vmid
    middle = loop.window(1.8)[1]
    integral = np.polyadd(np.poly1d([1e8, 0, 0, 0])(np.poly1d([1, -0.42])), np.poly1d([-3e8, 800e6 + 3e8 * 0.42]))
    proportional = np.polyfit([middle - 0.04, middle, middle + 0.04], [800e6 + 290e6 * 0.04, 800e6, 800e6 - 290e6 * 0.04], 2)
    oscillator = (np.asarray(integral.coeffs), proportional)
    assert loop.fitted_vint(1.8, oscillator, middle, 0.40) == pytest.approx(0.42, abs=1e-6)
    # vprop 2 mV low runs the ring 0.58 MHz fast, so vint rises by about 1.93 mV
    assert loop.fitted_vint(1.8, oscillator, middle - 0.002, 0.40) == pytest.approx(0.42 + 0.58e6 / 300e6, abs=2e-6)
    with pytest.raises(ngspice.SimulationError):
        loop.fitted_vint(1.8, (np.array([-3e8, 800e6 + 3e8 * 2.0]), proportional), middle, 0.4)


def test_lock_vprop_moves_rest_by_the_pump_current_at_the_offset():
    errors = np.array([30e-12, -30e-12, 0.0])
    pumped = np.array([-3e-15, 3e-15, 1e-15])
    # -15 ps lies halfway between 3 and 1 fC: 2 fC a 20 ns cycle through 12 kohm raises vprop 1.2 mV
    assert loop.lock_vprop(0.47, -15e-12, errors, pumped, 12e3) == pytest.approx(0.47 + 1.2e-3)
    assert loop.lock_vprop(0.47, 15e-12, errors, pumped, 12e3) == pytest.approx(0.47 - 0.6e-3)
