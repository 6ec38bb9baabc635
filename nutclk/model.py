import math
from dataclasses import asdict, dataclass, fields

import control
import numpy as np
from scipy import optimize

from nutclk.measure import edge_times

F_LOW = 1e3
POINTS_PER_DECADE = 200

# accepted loop parameters: n as the divider builds it, the rest wide of every corner's measured value
N_RANGE = (12, 16)
RANGES = {
    "f_ref": (10e6, 200e6, "Hz"),
    "kvi": (-10e9, -1e6, "Hz/V"),
    "kvp": (-10e9, -1e6, "Hz/V"),
    "i_int_up": (0.0, 10e-3, "A"),
    "i_int_dn": (0.0, 10e-3, "A"),
    "i_prop_up": (0.0, 10e-3, "A"),
    "i_prop_dn": (0.0, 10e-3, "A"),
    "ci": (0.1e-15, 1e-6, "F"),
    "cp": (0.1e-15, 1e-6, "F"),
    "rp": (1.0, 10e6, "ohm"),
    "r_vref": (0.0, 1e6, "ohm"),
    "overlap": (0.0, 10e-9, "s"),
    "divider_delay": (0.0, 10e-9, "s"),
}
ABOVE_LOWEST = {"i_int_up", "i_int_dn", "i_prop_up", "i_prop_dn"}


@dataclass
class LoopParameters:
    """Loop at one corner and N. Pump currents are magnitudes at the trimmed code: *_up flows
    while the PFD's up output is high (reference ahead) and lowers its node, *_dn while dn is
    high. The proportional pump's are its charge per second of PFD pulse, which is less than its
    DC current because part of each pulse's charge flows back after the pulse. The proportional
    node sees rp and the vref follower's output resistance in series."""
    f_ref: float
    n: int
    kvi: float
    kvp: float
    i_int_up: float
    i_int_dn: float
    i_prop_up: float
    i_prop_dn: float
    ci: float
    cp: float
    rp: float
    r_vref: float
    overlap: float
    divider_delay: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{field.name}: {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{field.name}: {value} is not finite")
        if int(self.n) != self.n or not N_RANGE[0] <= self.n <= N_RANGE[1]:
            raise ValueError(f"n: {self.n} is not a whole divide ratio from {N_RANGE[0]} to {N_RANGE[1]}")
        self.n = int(self.n)
        for name in ("kvi", "kvp"):
            if getattr(self, name) >= 0:
                raise ValueError(f"{name}: {getattr(self, name)} Hz/V, the ring's gains are negative")
        for name, (low, high, unit) in RANGES.items():
            value = getattr(self, name)
            if not low <= value <= high or (value == low and name in ABOVE_LOWEST):
                bound = "above" if name in ABOVE_LOWEST else "from"
                raise ValueError(f"{name}: {value:g} {unit} is outside its range, {bound} {low:g} to {high:g} {unit}")
        if self.overlap + self.divider_delay >= 1 / self.f_ref:
            raise ValueError("overlap and divider delay fill the reference period")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        missing, extra = names - set(values), set(values) - names
        if missing or extra:
            raise ValueError(f"loop parameters: missing {sorted(missing)}, unknown {sorted(extra)}")
        return cls(**values)

    def to_dict(self):
        return asdict(self)


def period(p):
    return 1 / p.f_ref


def f_out(p):
    return p.n * p.f_ref


def ripple_tau(p):
    """Time constant of the proportional node: cp against rp and the vref follower in series."""
    return (p.rp + p.r_vref) * p.cp


def static_offset(p):
    """Phase error in lock, seconds: during the reset overlap both integral pumps conduct, and
    the leading pump must make up their difference, i_up (e + overlap) = i_dn overlap."""
    if p.i_int_dn >= p.i_int_up:
        return p.overlap * (p.i_int_dn - p.i_int_up) / p.i_int_up
    return -p.overlap * (p.i_int_up - p.i_int_dn) / p.i_int_dn


def _segment(p, duration):
    """Exact transition of x = [vint, vprop - vref, e] over `duration` with constant currents u into
    vint and vprop, x' = phi x + gamma u, from Ci dvint/dt = u_int, Cp dvprop/dt = u_prop - vprop/Rs
    (Rs = rp + r_vref) and de/dt = -(kvi vint + kvp vprop) / (N f_ref), e the output's timing lag."""
    h, tau, rs, fo = duration, ripple_tau(p), p.rp + p.r_vref, f_out(p)
    decay = math.exp(-h / tau)
    area = tau * (1 - decay)
    phi = np.array([[1.0, 0.0, 0.0],
                    [0.0, decay, 0.0],
                    [-p.kvi * h / fo, -p.kvp * area / fo, 1.0]])
    gamma = np.array([[h / p.ci, 0.0],
                      [0.0, rs * (1 - decay)],
                      [-p.kvi * h ** 2 / (2 * p.ci * fo), -p.kvp * rs * (h - area) / fo]])
    return phi, gamma


def _pump_currents(p, leading):
    """Currents into vint and vprop while one pump leads and while both conduct in the overlap."""
    if leading == "up":
        single = np.array([-p.i_int_up, -p.i_prop_up])
    else:
        single = np.array([p.i_int_dn, p.i_prop_dn])
    both = np.array([p.i_int_dn - p.i_int_up, p.i_prop_dn - p.i_prop_up])
    return single, both


def _cycle(p, error):
    """Map of the state from one sampling instant (divider delay before a reference edge) to the
    next, with a pump pulse as wide as `error` and the overlap, both starting at the reference edge."""
    width = abs(error)
    rest = period(p) - p.divider_delay - width - p.overlap
    if rest <= 0:
        raise ValueError(f"phase error {error:.4g} s leaves no room in the reference period (cycle slip)")
    single, both = _pump_currents(p, "up" if error >= 0 else "dn")
    transition, offset = np.eye(3), np.zeros(3)
    for duration, current in ((p.divider_delay, np.zeros(2)), (width, single), (p.overlap, both),
                              (rest, np.zeros(2))):
        phi, gamma = _segment(p, duration)
        transition = phi @ transition
        offset = phi @ offset + gamma @ current
    return transition, offset


def locked_state(p):
    """State at a sampling instant in lock: the error at its static offset, vint and the
    proportional node where one cycle maps the state onto itself."""
    offset_error = static_offset(p)
    transition, offset = _cycle(p, offset_error)
    balance = transition - np.eye(3)
    known = offset + balance[:, 2] * offset_error
    solution, *_ = np.linalg.lstsq(balance[:, :2], -known, rcond=None)
    state = np.array([solution[0], solution[1], offset_error])
    residual = balance @ state + offset
    if np.max(np.abs(residual[2])) > 1e-6 * max(abs(offset_error), 1e-15) + 1e-18:
        raise ValueError(f"no locked state: residual {residual}")
    return state


def step_response(p, step, vint_step, cycles):
    """Phase error at the PFD after each reference edge, seconds, positive with the reference
    ahead of div_out, taken from the locked static offset. The loop starts from its locked state
    with the reference `step` ahead at edge 0 and vint `vint_step` volts above its lock value (the
    ring off by kvi * vint_step), so element 0 is `step`."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles: {cycles} is not a positive whole number")
    step, vint_step = float(step), float(vint_step)
    if not (math.isfinite(step) and math.isfinite(vint_step)):
        raise ValueError(f"step {step}, vint step {vint_step}: not finite")
    state = locked_state(p)
    offset_error = state[2]
    state[2] += step
    state[0] += vint_step
    errors = np.empty(int(cycles))
    for k in range(int(cycles)):
        errors[k] = state[2] - offset_error
        transition, offset = _cycle(p, state[2])
        state = transition @ state + offset
    return errors


def phase_step(p, step, cycles):
    """step_response from lock with the reference `step` ahead at edge 0 and vint at its lock value."""
    return step_response(p, step, 0.0, cycles)


def agreement(measured, modelled):
    """Largest difference of two phase error sequences, in percent of the largest measured error."""
    measured, modelled = _finite(measured, "measured errors"), _finite(modelled, "model errors")
    if measured.size != modelled.size:
        raise ValueError(f"{measured.size} measured cycles and {modelled.size} model cycles")
    largest = float(np.max(np.abs(measured)))
    if largest == 0:
        raise ValueError("the measured errors are all zero")
    return float(100 * np.max(np.abs(measured - modelled)) / largest)


def _gains(p):
    """Loop coefficients of the sampled model: a (integral) and b (proportional) give the
    continuous loop gain L(s) = (a / s^2 + b / (s (1 + s tau))) / T, pump gains the mean of up and dn."""
    i_int = (p.i_int_up + p.i_int_dn) / 2
    i_prop = (p.i_prop_up + p.i_prop_dn) / 2
    a = -p.kvi * i_int / (f_out(p) * p.ci)
    b = -p.kvp * i_prop * (p.rp + p.r_vref) / f_out(p)
    return a, b


def continuous_loop(p):
    """Continuous loop gain L_c(s) = (a / s^2 + b / (s (1 + s tau))) / T as a control transfer function."""
    a, b = _gains(p)
    s = control.tf("s")
    return (a / s ** 2 + b / (s * (1 + s * ripple_tau(p)))) / period(p)


def sampled_loop(p, z):
    """Sampled loop gain L_d(z), the z-transform of T l_c(kT - d), l_c the impulse response of L_c:
    L_d(z) = a (T z / (z-1)^2 - d / (z-1)) + b (1 / (z-1) - e^(d/tau) q / (z-q)), q = e^(-T/tau).
    It is evaluated term by term, because the expanded polynomials lose precision near z = 1."""
    a, b = _gains(p)
    t, d, tau = period(p), p.divider_delay, ripple_tau(p)
    pole = math.exp(-t / tau)
    return (a * (t * z / (z - 1) ** 2 - d / (z - 1))
            + b * (1 / (z - 1) - math.exp(d / tau) * pole / (z - pole)))


def _loop_response(p, f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("offset frequencies must be a non-empty 1-d array of positive numbers")
    a, b = _gains(p)
    s = 2j * np.pi * f
    l_c = (a / s ** 2 + b / (s * (1 + s * ripple_tau(p)))) / period(p)
    l_d = sampled_loop(p, np.exp(s * period(p)))
    return s, l_c, l_d


def transfers(p, f):
    """Transfers from each injection point to the output timing error over offset frequency f (Hz).
    The PFD samples the output timing d before each reference edge, so a continuous injection X
    reaches the output as X (1 - L_c e^(-sd) / (1 + L_d)), and the reference as L_c / (1 + L_d)."""
    s, l_c, l_d = _loop_response(p, f)
    tau = ripple_tau(p)
    rs = p.rp + p.r_vref
    fo = f_out(p)
    sensitivity = 1 - l_c * np.exp(-s * p.divider_delay) / (1 + l_d)
    return {
        "ref": l_c / (1 + l_d),
        "vco": sensitivity,
        "vprop": -p.kvp / (fo * s * (1 + s * tau)) * sensitivity,
        "i_prop": -p.kvp * rs / (fo * s * (1 + s * tau)) * sensitivity,
        "i_int": -p.kvi / (fo * p.ci * s ** 2) * sensitivity,
    }


def _reference_gain(p, f):
    return np.abs(transfers(p, np.atleast_1d(f))["ref"])


def _grid(p):
    decades = math.log10(p.f_ref / 2 / F_LOW)
    return np.logspace(math.log10(F_LOW), math.log10(p.f_ref / 2), int(decades * POINTS_PER_DECADE))


def peaking(p):
    """Largest gain of reference to output timing, dB (jitter peaking)."""
    f = _grid(p)
    gain = _reference_gain(p, f)
    index = int(np.argmax(gain))
    low, high = f[max(index - 1, 0)], f[min(index + 1, f.size - 1)]
    best = optimize.minimize_scalar(lambda x: -_reference_gain(p, 10 ** x)[0],
                                    bounds=(math.log10(low), math.log10(high)), method="bounded",
                                    options={"xatol": 1e-7})
    return float(20 * np.log10(max(gain[index], -best.fun)))


def bandwidth(p):
    """Closed-loop -3 dB frequency of reference to output timing, Hz: the first frequency above
    the peak at which the gain falls to 1/sqrt(2)."""
    f = _grid(p)
    excess = _reference_gain(p, f) - 1 / math.sqrt(2)
    peak = int(np.argmax(excess))
    below = np.flatnonzero(excess[peak:] < 0)
    if below.size == 0:
        raise ValueError("the closed-loop gain does not fall to -3 dB below half the reference frequency")
    upper = peak + int(below[0])
    return float(optimize.brentq(lambda x: _reference_gain(p, x)[0] - 1 / math.sqrt(2),
                                 f[upper - 1], f[upper], xtol=1e-3, rtol=1e-9))


def closed_loop_poles(p):
    """Roots of 1 + L_d(z) = 0, from (z-1)^2 (z-q) + a (T z (z-q) - d (z-1)(z-q))
    + b ((z-1)(z-q) - e^(d/tau) q (z-1)^2) = 0."""
    a, b = _gains(p)
    t, d, tau = period(p), p.divider_delay, ripple_tau(p)
    q = math.exp(-t / tau)
    one = np.poly1d([1.0, -1.0])
    pole = np.poly1d([1.0, -q])
    z = np.poly1d([1.0, 0.0])
    characteristic = (one ** 2 * pole + a * (t * z * pole - d * one * pole)
                      + b * (one * pole - math.exp(d / tau) * q * one ** 2))
    return np.roots(characteristic.coeffs)


def acquire_tau(p):
    """Slowest time constant of the closed loop's phase settling, seconds, -T / ln|z| of the
    largest closed-loop pole. Fails for a loop that does not settle."""
    largest = float(np.max(np.abs(closed_loop_poles(p))))
    if not largest < 1:
        raise ValueError(f"closed-loop pole at |z| = {largest:.6f}: the loop does not settle")
    return -period(p) / math.log(largest)


def _finite(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: expected at least {least} finite values in a 1-d array")
    return array


def search_band(middle, target):
    """Band the calibration chooses for `target` from each band's frequency at vmid, in rising
    band order: a binary search for the first band at or above the target, then the nearer of it
    and the band below."""
    middle = _finite(middle, "band frequencies at vmid", 2)
    if np.any(np.diff(middle) <= 0):
        raise ValueError("band frequencies at vmid do not rise with the band")
    first, last = 0, middle.size - 1
    while first < last:
        band = (first + last) // 2
        if middle[band] < target:
            first = band + 1
        else:
            last = band
    bands = [band for band in (first - 1, first) if 0 <= band < middle.size]
    return min(bands, key=lambda band: abs(middle[band] - target))


def lock_vint(window, curve, target):
    """Integral voltage at which a band's frequency, a quadratic through its frequencies at the
    window taps, equals `target`. Fails where the target lies outside the band's window."""
    window, curve = _finite(window, "window", 3), _finite(curve, "band frequencies", 3)
    if window.size != 3 or curve.size != 3:
        raise ValueError("window and band frequencies need three values each")
    if not curve[0] > curve[1] > curve[2]:
        raise ValueError(f"band frequencies do not fall with vint: {curve}")
    if not curve[2] <= target <= curve[0]:
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside the band's window, "
                         f"{curve[2] / 1e6:.1f} to {curve[0] / 1e6:.1f} MHz")
    fit = np.polyfit(window, curve - target, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12
             and window[0] - 1e-9 <= root.real <= window[2] + 1e-9]
    if len(roots) != 1:
        raise ValueError(f"no single crossing of {target / 1e6:.1f} MHz in the window")
    return float(roots[0])


def trim_code(curve, n, f_ref, constant, cycles=64, prescale=4, divide=16):
    """The calibration's trim law: dcount = round(cycles (f(vlo) - f(vhi)) / (prescale f_ref))
    prescaler counts, code = round(constant n / (divide dcount)) clamped to 1 to 63. Returns (dcount,
    code)."""
    curve = _finite(curve, "band frequencies", 3)
    dcount = round(cycles * (curve[0] - curve[-1]) / (prescale * f_ref))
    if dcount <= 0:
        raise ValueError(f"dcount {dcount}: the band's frequency does not fall over the window")
    return dcount, min(63, max(1, round(constant * n / (divide * dcount))))


def pulse_widths(t, v, level):
    """Width of every high pulse of v that starts and ends inside the record, seconds."""
    rising, falling = edge_times(t, v, level), edge_times(t, v, level, rising=False)
    widths = []
    for start in rising:
        later = falling[falling > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise ValueError("no whole pulse in the record")
    return np.array(widths)


def edge_delays(cause, effect):
    """For each edge of `effect`, the time since the latest edge of `cause` before it."""
    cause, effect = _finite(cause, "cause edges"), _finite(effect, "effect edges")
    index = np.searchsorted(cause, effect) - 1
    if np.any(index < 0):
        raise ValueError("an effect edge comes before every cause edge")
    return effect - cause[index]


def settle_time(t, values, start, tolerance):
    """Time after `start` from which every row of `values` stays within `tolerance` (a share)
    of its last value. Fails when a row has not settled by the end of the record."""
    t = _finite(t, "t", 2)
    rows = np.atleast_2d(np.asarray(values, dtype=float))
    if rows.shape[1] != t.size or not np.all(np.isfinite(rows)):
        raise ValueError("values do not match the time points")
    latest = start
    for row in rows:
        final = row[-1]
        if final == 0:
            raise ValueError("a row settles at zero, so a share of it means nothing")
        outside = np.flatnonzero(np.abs(row - final) > tolerance * abs(final))
        if outside.size and t[outside[-1]] >= t[int(0.9 * t.size)]:
            raise ValueError("a row is still moving in the last tenth of the record")
        if outside.size:
            latest = max(latest, t[outside[-1] + 1])
    return float(latest - start)


def time_constant(t, v, start):
    """Time from `start` until v has covered 1 - 1/e of its way to its last value."""
    t, v = _finite(t, "t", 2), _finite(v, "v", 2)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    after = t >= start
    initial, final = np.interp(start, t, v), v[-1]
    if abs(initial - final) == 0:
        raise ValueError("v does not move after the start")
    remaining = (v[after] - final) / (initial - final)
    crossing = np.flatnonzero(remaining <= math.exp(-1))
    if crossing.size == 0:
        raise ValueError("v never covers 1 - 1/e of its way")
    k = crossing[0]
    times = t[after]
    if k == 0:
        return 0.0
    fraction = (remaining[k - 1] - math.exp(-1)) / (remaining[k - 1] - remaining[k])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]) - start)


def band_slope(window, curve, vint):
    """Slope of a band's frequency at vint, Hz/V, from the quadratic through its frequencies at the
    window taps."""
    window, curve = _finite(window, "window", 3), _finite(curve, "band frequencies", 3)
    if window.size != 3 or curve.size != 3:
        raise ValueError("window and band frequencies need three values each")
    return float(np.polyval(np.polyder(np.polyfit(window, curve, 2)), vint))
