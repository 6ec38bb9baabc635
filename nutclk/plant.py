import json
import math

BANDS = 16
# the loop filter's tap at each sel, in fourteenths of the window from vlo (7 is vmid)
TAPS = {0: 7, 1: 0, 2: 14, 3: 3, 4: 5, 5: 9, 6: 11, 7: 7}
WINDOW_STEPS = 14
# the prescaler's ratio with the modulus control low, which nsel 0 holds through the trim
PRESCALE = 4
SIMPSON_POINTS = 8
EDGE_TOLERANCE = 1e-4
CONVERGED = 1e-7

# the closed loop's poles for the planned damping of 1.5 (zero at a ninth of the crossover)
DAMPING = 1.5
POLE_RATIO = (1 + math.sqrt(1 - 1 / DAMPING ** 2)) / (1 - math.sqrt(1 - 1 / DAMPING ** 2))
EDGE_ITERATIONS = 20

# phase window detector: the largest lead and lag (s) of the divider edge over the reference edge that
# it finds inside, at the pins (window bench, branch lockflag run on commit 830794b, schematic; the
# crossings from the same bench on commit 1185032 with the configuration of benches/crossing_loop.py,
# ff_hot_1v89 from it on commit 75a4781)
DETECTOR_WINDOW_S = {"tt": (209.0e-12, 208.8e-12), "ss_hot": (251.9e-12, 212.8e-12),
                     "ff_cold": (169.2e-12, 147.6e-12), "ss_cold": (284.3e-12, 230.7e-12),
                     "ff_hot": (216.3e-12, 226.8e-12), "ff_hot_1v89": (176.3e-12, 180.3e-12)}

# ring settling after a band step, band settling bench of make crossings (schematic; reference "Corner
# crossings", table "Ring settling after a band step"): the final frequencies (Hz) of bands 7, 8, 0 and
# 15, and the times (s) from the first band bit's edge until every ring period stays within
# BAND_TOLERANCE of its final value, for the steps 7 to 8, 8 to 7, 0 to 15 and 15 to 0. Run on
# 2026-12-22 with the first-cut buffers, but ss_cold, which is from branch bandwait's runs on the
# ac-coupled converters (668.7, 511.5, 229.3 and 7.1 ns before), and ff_hot_1v89 (ff, low passives,
# 1.89 V, 125 C), run by hand with the same bench's band_case on commit 75a4781
BAND_TOLERANCE = 0.005
BAND_SETTLING = {
    "tt": ((968.1e6, 1033.4e6, 496.5e6, 1477.5e6), (12.6e-9, 7.6e-9, 14.8e-9, 2.8e-9)),
    "ss_hot": ((720.4e6, 768.2e6, 377.4e6, 1095.3e6), (31.4e-9, 15.1e-9, 32.4e-9, 4.0e-9)),
    "ff_cold": ((1308.2e6, 1396.0e6, 670.0e6, 1991.1e6), (6.4e-9, 5.0e-9, 9.1e-9, 1.7e-9)),
    "ff_hot": ((1046.2e6, 1115.5e6, 550.3e6, 1591.3e6), (12.6e-9, 10.4e-9, 19.3e-9, 3.0e-9)),
    "ss_cold": ((691.96e6, 749.35e6, 208.39e6, 1107.42e6), (121.8e-9, 391.1e-9, 298.7e-9, 28.0e-9)),
    "ff_hot_1v89": ((1244.04e6, 1318.08e6, 703.04e6, 1824.57e6), (7.5e-9, 7.6e-9, 10.8e-9, 2.0e-9)),
}


class ParameterError(ValueError):
    pass


class EdgeSearchError(RuntimeError):
    pass


def _number(params, name, low=None, high=None):
    if name not in params:
        raise ParameterError(f"parameter set has no {name}")
    value = params[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} = {value!r} is not a finite number")
    if low is not None and value <= low:
        raise ParameterError(f"{name} = {value} must be above {low}")
    if high is not None and value >= high:
        raise ParameterError(f"{name} = {value} must be below {high}")
    return float(value)


def check(params):
    """The plant parameter set with every field present, finite and in range, as plain floats."""
    if not isinstance(params, dict):
        raise ParameterError("parameter set is not a mapping")
    checked = {"corner": str(params.get("corner", ""))}
    if not checked["corner"]:
        raise ParameterError("parameter set has no corner")
    checked["vdd"] = _number(params, "vdd", 1.0, 2.5)
    checked["f_ref_hz"] = _number(params, "f_ref_hz", 1e6, 1e9)
    window = params.get("window_v")
    if not isinstance(window, (list, tuple)) or len(window) != 3:
        raise ParameterError(f"window_v = {window!r} is not [vlo, vmid, vhi]")
    window = [_number({"window_v": value}, "window_v") for value in window]
    if not 0 < window[0] < window[1] < window[2] < checked["vdd"]:
        raise ParameterError(f"window_v = {window} is not rising inside 0 to vdd")
    checked["window_v"] = window
    rows = params.get("band_hz")
    if not isinstance(rows, (list, tuple)) or len(rows) != BANDS:
        raise ParameterError(f"band_hz has {len(rows) if isinstance(rows, (list, tuple)) else 'no'} rows, "
                             f"{BANDS} expected")
    checked["band_hz"] = []
    for band, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != 3:
            raise ParameterError(f"band_hz[{band}] = {row!r} is not three frequencies")
        checked["band_hz"].append([_number({"band_hz": value}, "band_hz", 1e6, 1e11) for value in row])
    checked["kvi_hz_per_v"] = _number(params, "kvi_hz_per_v")
    checked["kvp_hz_per_v"] = _number(params, "kvp_hz_per_v")
    for name in ("force_tau_s", "acquire_tau_s"):
        checked[name] = _number(params, name, 0.0, 1e-3)
    checked["bias_settle_s"] = _number(params, "bias_settle_s", -1e-12, 1e-2)
    # a set may carry its own band settling; otherwise the band bench's figures at its corner give it
    if "band_tau_s" in params:
        checked["band_tau_s"] = _number(params, "band_tau_s", -1e-12, 1e-3)
    else:
        checked["band_tau_s"] = band_tau(checked["corner"])
    return checked


def band_tau(corner):
    """Time constant (s) of the ring's first-order approach to a new band's frequency from the old
    band's, the longest that the band bench's four steps at the corner give: a step from f_a to f_b
    within BAND_TOLERANCE after t settles with tau = t / ln(|f_b - f_a| / (BAND_TOLERANCE f_b))."""
    if corner not in BAND_SETTLING:
        raise ParameterError(f"no band settling figures for corner {corner!r}")
    (f7, f8, f0, f15), times = BAND_SETTLING[corner]
    steps = ((f7, f8), (f8, f7), (f0, f15), (f15, f0))
    return max(time / math.log(abs(after - before) / (BAND_TOLERANCE * after))
               for (before, after), time in zip(steps, times))


def detector_window(params):
    """(lead, lag) in seconds of the phase window detector at the set's corner."""
    corner = params.get("corner") if isinstance(params, dict) else None
    if corner not in DETECTOR_WINDOW_S:
        raise ParameterError(f"no phase window figures for corner {corner!r}")
    return DETECTOR_WINDOW_S[corner]


def inside_window(edge, previous, following, window):
    """Whether a divider edge at `edge` falls inside the window of the reference edge before it
    (`previous`) or after it (`following`); either may be None where there is no such edge."""
    lead, lag = window
    return any(reference is not None and -lead <= edge - reference <= lag for reference in (previous, following))


def load(path):
    with open(path) as handle:
        return check(json.load(handle))


class Curve:
    """Ring frequency of one band against vint: the quadratic through the three taps inside the
    window, continued by its end slopes outside it."""

    def __init__(self, window, frequencies):
        (x0, x1, x2), (y0, y1, y2) = window, frequencies
        self.low, self.high = x0, x2
        self.a = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
        self.b = (y1 - y0) / (x1 - x0) - self.a * (x1 + x0)
        self.c = y0 - self.a * x0 * x0 - self.b * x0

    def _quadratic(self, v):
        return (self.a * v + self.b) * v + self.c

    def slope(self, v):
        return 2 * self.a * min(max(v, self.low), self.high) + self.b

    def __call__(self, v):
        if v < self.low:
            return self._quadratic(self.low) + self.slope(self.low) * (v - self.low)
        if v > self.high:
            return self._quadratic(self.high) + self.slope(self.high) * (v - self.high)
        return self._quadratic(v)

    def solve(self, f, near):
        """vint at which the band runs at f, the root nearest `near`, or None."""
        roots = []
        for edge, outside in ((self.low, lambda v: v < self.low), (self.high, lambda v: v > self.high)):
            slope = self.slope(edge)
            if slope != 0:
                v = edge + (f - self._quadratic(edge)) / slope
                if outside(v):
                    roots.append(v)
        if self.a == 0:
            candidates = [] if self.b == 0 else [(f - self.c) / self.b]
        else:
            discriminant = self.b * self.b - 4 * self.a * (self.c - f)
            candidates = [] if discriminant < 0 else [(-self.b + sign * math.sqrt(discriminant)) / (2 * self.a)
                                                       for sign in (1, -1)]
        roots += [v for v in candidates if self.low <= v <= self.high]
        return min(roots, key=lambda v: abs(v - near)) if roots else None


class Plant:
    """Behavioural PLL around nutclk_ctrl. Times in seconds from reset release; phase in divider
    cycles, with rising div_out edges at whole cycles counted from the last divider reset."""

    def __init__(self, params, vint=0.0):
        self.params = check(params)
        p = self.params
        self.vdd = p["vdd"]
        self.f_ref = p["f_ref_hz"]
        self.vlo, self.vmid, self.vhi = p["window_v"]
        self.curves = [Curve(p["window_v"], row) for row in p["band_hz"]]
        self.kvp = p["kvp_hz_per_v"]
        self.force_tau = p["force_tau_s"]
        self.acquire_tau = p["acquire_tau_s"]
        self.bias_settle = p["bias_settle_s"]
        self.band_tau = p["band_tau_s"]
        self.controls = {"band": 8, "nsel": 4, "force": 1, "sel": 0, "pfd_en": 0, "div_rst": 0,
                         "ref_running": True, "ref_edge": 0.0, "div_stuck": False}
        self.t0 = 0.0
        self.vint0 = float(vint)
        self.phase0 = 0.0
        self.ring0 = 0.0
        # ring frequency less its band's curve at t0 (Hz), left by a band step
        self.lag0 = 0.0
        self._segment()

    # static model
    def ring_hz(self, band, vint, vprop=None):
        frequency = self.curves[band](vint)
        if vprop is not None:
            frequency += self.kvp * (vprop - self.vmid)
        return frequency

    def tap(self, sel):
        step = TAPS[sel & 7]
        if step == WINDOW_STEPS // 2:
            return self.vmid
        return self.vlo + (self.vhi - self.vlo) * step / WINDOW_STEPS

    def divide(self):
        return 12 + self.controls["nsel"]

    # segments
    def _segment(self):
        c = self.controls
        curve = self.curves[c["band"]]
        n = self.divide()
        self.kind = "hold"
        self.target = None
        if c["div_rst"]:
            self.phase0 = 0.0
        if c["force"]:
            self.kind = "forced"
            self.target = self.tap(c["sel"])
        elif c["pfd_en"] and self.t0 >= self.bias_settle:
            goal = n * self.f_ref
            held = c["div_stuck"] or c["div_rst"]
            settled = curve.solve(goal, self.vint0) if c["ref_running"] and not held else None
            if settled is not None and 0 <= settled <= self.vdd and curve.slope(settled) < 0:
                self.kind = "acquire"
                ref_phase = (self.t0 - c["ref_edge"]) * self.f_ref
                self.cycles = round(self.phase0 - ref_phase)
                self.error0 = self.phase0 - ref_phase - self.cycles
                self.rate0 = curve(self.vint0) / n - self.f_ref
                self.target = settled
            else:
                # an unreachable target, a stopped reference or a stuck or held divider drives vint to a rail
                self.kind = "runaway"
                fast = curve(self.vint0) > goal
                if not c["ref_running"]:
                    fast = True
                elif held:
                    fast = False
                self.target = self.vdd if fast else 0.0

    def _acquire_error(self, s):
        """Phase error (cycles) and its rate (Hz) s seconds into an acquisition: two real poles, the
        slow one at acquire_tau_s and the fast one set by the planned damping."""
        slow, fast = self.acquire_tau, self.acquire_tau / POLE_RATIO
        weight_slow = (self.rate0 + self.error0 / fast) / (1 / fast - 1 / slow)
        weight_fast = self.error0 - weight_slow
        decay_slow, decay_fast = math.exp(-s / slow), math.exp(-s / fast)
        error = weight_slow * decay_slow + weight_fast * decay_fast
        rate = -weight_slow / slow * decay_slow - weight_fast / fast * decay_fast
        return error, rate

    def lag(self, t):
        """Ring frequency less its band's curve (Hz) after a band step: the old band's frequency
        approaches the new one's with the band bench's time constant. An acquisition starts long after
        the last band step and holds none."""
        if self.kind == "acquire" or self.lag0 == 0.0 or self.band_tau <= 0:
            return 0.0
        return self.lag0 * math.exp(-(t - self.t0) / self.band_tau)

    def vint(self, t):
        s = t - self.t0
        if self.kind in ("forced", "runaway"):
            tau = self.force_tau if self.kind == "forced" else self.acquire_tau
            return self.target + (self.vint0 - self.target) * math.exp(-s / tau)
        if self.kind == "acquire":
            frequency = self.divide() * (self.f_ref + self._acquire_error(s)[1])
            found = self.curves[self.controls["band"]].solve(frequency, self.target)
            return self.target if found is None else found
        return self.vint0

    def frequency(self, t):
        """div_out frequency in Hz; zero while the divider is held in reset."""
        if self.controls["div_rst"]:
            return 0.0
        if self.kind == "acquire":
            return self.f_ref + self._acquire_error(t - self.t0)[1]
        return (self.curves[self.controls["band"]](self.vint(t)) + self.lag(t)) / self.divide()

    def phase(self, t):
        c = self.controls
        if c["div_rst"]:
            return 0.0
        s = t - self.t0
        if s <= 0:
            return self.phase0
        if self.kind == "acquire":
            ref_phase = (t - c["ref_edge"]) * self.f_ref
            return ref_phase + self.cycles + self._acquire_error(s)[0]
        if self.kind == "hold" and self.lag0 == 0.0:
            return self.phase0 + s * self.frequency(self.t0)
        return self.phase0 + self._integral(self.frequency, t)

    def _integral(self, rate, t):
        step = (t - self.t0) / SIMPSON_POINTS
        total = rate(self.t0) + rate(t)
        for index in range(1, SIMPSON_POINTS):
            total += (4 if index % 2 else 2) * rate(self.t0 + index * step)
        return total * step / 3

    # prescaler
    def ring_rate(self, t):
        """Ring frequency in Hz, which the divider's reset does not stop."""
        if self.kind == "acquire":
            return self.divide() * (self.f_ref + self._acquire_error(t - self.t0)[1])
        return self.curves[self.controls["band"]](self.vint(t)) + self.lag(t)

    def ring_cycles(self, t):
        """Ring cycles from reset release to t."""
        if t <= self.t0:
            return self.ring0
        if self.kind == "hold" and self.lag0 == 0.0:
            return self.ring0 + (t - self.t0) * self.ring_rate(self.t0)
        return self.ring0 + self._integral(self.ring_rate, t)

    def next_pre_edge(self, t, limit, last=None):
        """(time, level, boundary) of the next change of the prescaler output pre after t and before
        limit, or None; boundaries in prescaler cycles, rising at whole ones. Only a divider without a
        swallow count (nsel 0 or 4) holds the prescaler at divide by PRESCALE, as the trim does."""
        if self.controls["nsel"] & 3:
            raise ValueError(f"nsel {self.controls['nsel']}: the prescaler swallows, pre is not modelled")
        phase = self.ring_cycles(t) / PRESCALE
        if last is not None and phase < last + 0.75:
            goal = last + 0.5
        else:
            goal = math.floor(2 * phase + EDGE_TOLERANCE) / 2 + 0.5
        time = t
        for _ in range(EDGE_ITERATIONS):
            rate = self.ring_rate(time) / PRESCALE
            if rate <= 0:
                return None
            time = time + (goal - self.ring_cycles(time) / PRESCALE) / rate
            if time > limit:
                if self.ring_cycles(limit) / PRESCALE < goal:
                    return None
                time = limit
            if abs(self.ring_cycles(time) / PRESCALE - goal) < CONVERGED:
                return max(time, t), 1 if goal == math.floor(goal) else 0, goal
        raise EdgeSearchError(f"plant prescaler edge search did not converge after t = {t:.9g} s")

    def advance(self, t, **changes):
        """Moves the state to time t and applies control changes from then on. Without a change
        the exponential segments restart at t, which keeps their phase integrals short; an
        acquisition keeps its segment, because its phase error is counted from its start."""
        if t < self.t0:
            raise ValueError(f"plant time runs back from {self.t0} to {t}")
        unknown = set(changes) - set(self.controls)
        if unknown:
            raise KeyError(f"unknown plant controls {sorted(unknown)}")
        changed = {name: value for name, value in changes.items() if self.controls[name] != value}
        waking = self.kind == "hold" and self.controls["pfd_en"] and t >= self.bias_settle > self.t0
        if not changed and not waking and self.kind == "acquire":
            return
        # both integrals run over the old segment, so they are taken before vint0 moves
        ring, phase = self.ring_cycles(t), self.phase(t)
        rate = self.ring_rate(t)
        self.vint0 = self.vint(t)
        self.lag0 = self.lag(t)
        self.phase0 = phase
        self.ring0 = ring
        self.t0 = t
        self.controls.update(changed)
        if changed or waking:
            self._segment()
        if "band" in changed and self.kind != "acquire":
            # the ring leaves the old band's frequency at the step
            self.lag0 = rate - self.curves[self.controls["band"]](self.vint0)
        if abs(self.lag0) < CONVERGED * abs(rate):
            self.lag0 = 0.0

    def wake(self):
        """Time at which the plant changes by itself (the pumps come alive), or None."""
        c = self.controls
        if c["pfd_en"] and not c["force"] and self.t0 < self.bias_settle:
            return self.bias_settle
        return None

    def next_edge(self, t, limit, last=None):
        """(time, level, boundary) of the next div_out change after t and before limit, or None.
        `last` is the phase boundary of the change last delivered since the divider reset."""
        if self.controls["div_rst"] or self.controls["div_stuck"]:
            return None
        phase = self.phase(t)
        if last is not None and phase < last + 0.75:
            # the boundary after the last one delivered, even when it lies a rounding step back
            goal = last + 0.5
        else:
            goal = max(1.0, math.floor(2 * phase + EDGE_TOLERANCE) / 2 + 0.5)
        time = t
        for _ in range(EDGE_ITERATIONS):
            rate = self.frequency(time)
            if rate <= 0:
                return None
            time = time + (goal - self.phase(time)) / rate
            if time > limit:
                # a step past the limit ends the search only when the edge lies past it
                if self.phase(limit) < goal:
                    return None
                time = limit
            if abs(self.phase(time) - goal) < CONVERGED:
                return max(time, t), 1 if goal == math.floor(goal) else 0, goal
        raise EdgeSearchError(f"plant edge search did not converge after t = {t:.9g} s")
