import numpy as np

SPUR_FLOOR_DBC = -200.0


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-d array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: values that are not finite")
    return array


def _times(values, name, least=1):
    array = _series(values, name)
    if array.size < least:
        raise ValueError(f"{name}: {array.size} values, at least {least} needed")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: times not strictly increasing")
    return array


def _number(value, name, positive=False):
    number = float(value)
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name}: {value} is not a finite{' positive' if positive else ''} number")
    return number


def _pair(t, v):
    t = _times(t, "t", 2)
    v = _series(v, "v")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length: {t.size} and {v.size}")
    return t, v


def edge_times(t, v, level, rising=True):
    """Times at which v crosses level upward (rising) or downward, interpolated linearly.
    Samples exactly at the level take no side, so a touch is no edge and a record that
    starts at the level gives no edge at its first sample."""
    t, v = _pair(t, v)
    level = _number(level, "level")
    side = np.sign(v - level) * (1 if rising else -1)
    decided = np.flatnonzero(side)
    before = decided[:-1][(side[decided[:-1]] < 0) & (side[decided[1:]] > 0)]
    if before.size == 0:
        raise ValueError(f"v never crosses {level} {'rising' if rising else 'falling'}")
    after = before + 1
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def frequency(edges):
    """Mean frequency of a clock from its edge times, first to last edge."""
    edges = _times(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _errors(ref_edges, div_edges, period):
    nearest = np.clip(np.searchsorted(div_edges, ref_edges), 1, max(div_edges.size - 1, 1))
    later = div_edges[np.minimum(nearest, div_edges.size - 1)] - ref_edges
    earlier = div_edges[nearest - 1] - ref_edges
    error = np.where(np.abs(earlier) <= np.abs(later), earlier, later)
    missing = np.flatnonzero(np.abs(error) >= period / 2)
    if missing.size:
        raise ValueError(f"no divider edge within half a period of the reference edge at "
                         f"{ref_edges[missing[0]]:.6g} s ({missing.size} such edges)")
    return error


def counts_between(edges, marks):
    """Number of edges in each interval [marks[k], marks[k+1]) of consecutive marks."""
    edges = _times(edges, "edges")
    marks = _times(marks, "marks", 2)
    if edges[0] > marks[0] or edges[-1] < marks[-1]:
        raise ValueError("the edges do not span the marks")
    return np.diff(np.searchsorted(edges, marks, side="left"))


def phase_errors(ref_edges, div_edges):
    """For each reference edge, the nearest divider edge minus the reference edge
    (positive when the divider lags). Returns (ref_time, error) in seconds."""
    ref_edges = _times(ref_edges, "ref_edges", 2)
    div_edges = _times(div_edges, "div_edges")
    period = (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)
    return ref_edges.copy(), _errors(ref_edges, div_edges, period)


def lock_error(ref_edges, div_edges, last):
    """Largest absolute phase error over the last `last` reference edges, in seconds.
    Only those edges need a divider partner; the period comes from all reference edges."""
    ref_edges = _times(ref_edges, "ref_edges", 2)
    div_edges = _times(div_edges, "div_edges")
    if int(last) != last or last < 1:
        raise ValueError(f"last: {last} is not a positive whole number")
    if ref_edges.size < last:
        raise ValueError(f"{ref_edges.size} reference edges, fewer than last = {last}")
    period = (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)
    return float(np.max(np.abs(_errors(ref_edges[-int(last):], div_edges, period))))


def spur_dbc(edges, f_ref):
    """Reference spur of a clock from its edge times, in dBc.

    The record is trimmed to its last whole number M of reference periods (N edges,
    N = M f_clk / f_ref). The time-interval error is tie_k = t_k - (a + b k), with a and b a
    least-squares line through (k, t_k); its amplitude at f_ref is the direct sum
    A = 2 |sum_k tie_k exp(-j 2 pi f_ref t_k)| / N. Then beta = 2 pi f_clk A (peak phase
    deviation, f_clk = 1/b) and the spur is 20 log10(beta / 2) dBc (narrow-band FM, one
    sideband against the carrier), never below SPUR_FLOOR_DBC. The line absorbs a little of a
    modulation in phase with it: the level may read low by up to 6/(pi^2 M^2)
    (0.34 dB at M = 4, under 0.03 dB past 15 periods)."""
    edges = _times(edges, "edges", 2)
    f_ref = _number(f_ref, "f_ref", positive=True)
    ratio = frequency(edges) / f_ref
    if ratio < 2:
        raise ValueError(f"clock at {ratio:.3g} times f_ref: the spur aliases, need at least 2")
    periods = int(np.floor((edges.size + 0.5) / ratio))
    if periods < 4:
        raise ValueError(f"edges span {edges.size / ratio:.2f} reference periods, at least 4 needed")
    count = min(edges.size, int(round(periods * ratio)))
    kept = edges[-count:] - edges[-count]
    index = np.arange(count)
    slope, offset = np.polyfit(index, kept, 1)
    error = kept - (offset + slope * index)
    amplitude = 2 * abs(np.sum(error * np.exp(-2j * np.pi * f_ref * kept))) / count
    beta = 2 * np.pi * amplitude / slope
    return float(max(20 * np.log10(max(beta / 2, 1e-300)), SPUR_FLOOR_DBC))


def average_power(t, current, vdd, t_start, t_stop):
    """Mean power delivered by a supply source over [t_start, t_stop], in watts:
    vdd times minus the source's branch current (ngspice counts current into the
    positive terminal), integrated by trapezoids with the ends interpolated."""
    t, current = _pair(t, current)
    vdd = _number(vdd, "vdd", positive=True)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window [{t_start}, {t_stop}] is not inside the record [{t[0]}, {t[-1]}]")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = -vdd * np.interp(times, t, current)
    span = t_stop - t_start
    mean = np.trapezoid(power, times) / span
    magnitude = np.trapezoid(np.abs(power), times) / span
    if mean < -(1e-12 + 1e-6 * magnitude):
        raise ValueError(f"mean power {mean:.4g} W is negative: the source absorbs power "
                         f"(is the current sign or the source wrong?)")
    return float(mean)


def worst(values, key=abs):
    """The entry of values with the largest key (first one on a tie)."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    keys = np.asarray([key(value) for value in values], dtype=float)
    if not np.all(np.isfinite(keys)):
        raise ValueError("values whose key is not finite")
    return values[int(np.argmax(keys))]


def band_overlap(curves):
    """Smallest overlap of adjacent bands in percent of the lower band's span. Each curve holds
    one band's frequencies over the integral window; bands are in rising order."""
    if len(curves) < 2:
        raise ValueError("band_overlap needs at least two bands")
    shares = []
    for lower, upper in zip(curves[:-1], curves[1:]):
        lower, upper = _series(lower, "lower band"), _series(upper, "upper band")
        span = np.max(lower) - np.min(lower)
        if span <= 0:
            raise ValueError("a band with no span")
        shares.append(100 * (np.max(lower) - np.min(upper)) / span)
    return float(min(shares))


def load_regions(vgs, vds, vth):
    """Region of a pfet at each sample (0 linear, 1 saturation, 2 cutoff) and its linear margin,
    the smallest (Vsg - |Vt|) - Vsd, from its operating-point vectors as ngspice reports them."""
    vgs, vds, vth = (_series(vector, name) for vector, name in ((vgs, "vgs"), (vds, "vds"), (vth, "vth")))
    if not len(vgs) == len(vds) == len(vth):
        raise ValueError("operating-point vectors of unequal length")
    sign = 1.0 if np.median(vgs) >= 0 else -1.0
    overdrive = sign * vgs - np.abs(vth)
    source_drain = sign * vds
    regions = np.where(overdrive <= 0, 2, np.where(source_drain < overdrive, 0, 1))
    return regions, float(np.min(overdrive - source_drain))


def saturation_margin(vds, vdsat):
    """Smallest |Vdsat| - |Vds| of a device over its samples: how far it stays below the saturation
    voltage that its model reports, which for a short channel lies below the overdrive."""
    vds, vdsat = _series(vds, "vds"), _series(vdsat, "vdsat")
    if len(vds) != len(vdsat):
        raise ValueError("operating-point vectors of unequal length")
    return float(np.min(np.abs(vdsat) - np.abs(vds)))


def window_means(t, v, starts, stops):
    """Mean of v over each window [starts[k], stops[k]], by trapezoids with the ends interpolated."""
    t, v = _pair(t, v)
    starts, stops = _series(starts, "starts"), _series(stops, "stops")
    if starts.size != stops.size:
        raise ValueError(f"{starts.size} window starts and {stops.size} stops")
    means = np.empty(starts.size)
    for k, (start, stop) in enumerate(zip(starts, stops)):
        if not t[0] <= start < stop <= t[-1]:
            raise ValueError(f"window [{start}, {stop}] is not inside the record [{t[0]}, {t[-1]}]")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        means[k] = np.trapezoid(np.interp(times, t, v), times) / (stop - start)
    return means


def zero_charge_error(errors, charges):
    """Phase error at which the net charge per reference cycle is zero (the static phase offset),
    by linear interpolation between the two cycles, in order of phase error, whose charges bracket
    zero. The charge must change sign exactly once along the errors."""
    errors, charges = _series(errors, "errors"), _series(charges, "charges")
    if errors.size != charges.size:
        raise ValueError(f"{errors.size} errors and {charges.size} charges")
    if errors.size < 2:
        raise ValueError(f"{errors.size} cycles, at least 2 needed")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two cycles with the same phase error")
    sign = np.sign(charges)
    turns = np.count_nonzero(np.diff(sign[sign != 0]))
    if turns == 0:
        raise ValueError("the charge keeps one sign over the errors: the offset is outside them")
    if turns > 1:
        raise ValueError("the charge changes sign more than once along the errors")
    exact = np.flatnonzero(sign == 0)
    if exact.size:
        return float(errors[exact[0]])
    k = np.flatnonzero(sign[:-1] != sign[1:])[0]
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))


def step_agreement(errors, model, step):
    """Largest |errors[k] - model[k]| as a percentage of the step magnitude."""
    errors, model = _series(errors, "errors"), _series(model, "model")
    step = _number(step, "step")
    if errors.size != model.size:
        raise ValueError(f"{errors.size} measured cycles and {model.size} model cycles")
    if step == 0:
        raise ValueError("step: zero")
    return float(100 * np.max(np.abs(errors - model)) / abs(step))


def settling(edges, t_step, t_final, t_stop, tolerance=0.005):
    """Time from t_step until every ring period stays within tolerance of the mean period over
    [t_final, t_stop], and that final frequency. The cycle that holds t_step counts as unsettled
    only when it is out of tolerance."""
    edges = _times(edges, "edges", least=2)
    periods = np.diff(edges)
    starts, ends = edges[:-1], edges[1:]
    final = periods[(starts >= t_final) & (ends <= t_stop)]
    if final.size < 6:
        raise ValueError(f"{final.size} ring periods in the final window, at least 6 needed")
    final_period = float(np.mean(final))
    half = final.size // 2
    drift = abs(np.mean(final[half:]) - np.mean(final[:half])) / final_period
    if drift > tolerance / 5:
        raise ValueError(f"the ring period still drifts by {drift * 100:.2f}% across the final window")
    after = (ends > t_step) & (ends <= t_stop)
    if not np.any(after & (starts < t_final)):
        raise ValueError("no ring period between the band edge and the final window")
    outside = after & (np.abs(periods / final_period - 1) > tolerance)
    if not np.any(outside):
        return 0.0, 1 / final_period
    last = float(np.max(ends[outside]))
    if last > t_final:
        raise ValueError("the ring period is still outside the tolerance in the final window")
    return last - t_step, 1 / final_period


def phase_spacings(trains):
    """Mean spacing of adjacent phases over whole cycles, in seconds: trains holds the rising edge
    times of clk0 to clk(n-1) in phase order; entry k is clk(k+1) - clk(k), the last the next clk0 -
    clk(n-1). A cycle runs from one clk0 edge to the next, and each other phase must rise exactly
    once inside it; edges of other phases before the first or after the last clk0 edge are left
    out. A phase that rises out of order gives a negative spacing, not an error."""
    trains = [_times(train, f"clk{k}") for k, train in enumerate(trains)]
    if len(trains) < 2:
        raise ValueError(f"{len(trains)} phases, at least 2 needed")
    first = trains[0]
    if first.size < 2:
        raise ValueError("clk0 rises fewer than twice: no whole cycle")
    spacings = []
    for start, stop in zip(first[:-1], first[1:]):
        times = [start]
        for k, train in enumerate(trains[1:], 1):
            inside = train[(train > start) & (train < stop)]
            if inside.size != 1:
                raise ValueError(f"clk{k} rises {inside.size} times in the cycle of clk0 from {start:.6g} s")
            times.append(inside[0])
        times.append(stop)
        spacings.append(np.diff(times))
    return np.mean(spacings, axis=0)


def spacing_errors(spacings, period):
    """Distance of each adjacent-phase spacing from period/n, with the spacings scaled so that
    they add up to period (the loop holds the period; the scaling assumes every spacing moves in
    proportion to it)."""
    spacings = _series(spacings, "spacings")
    period = _number(period, "period", positive=True)
    total = float(np.sum(spacings))
    if total <= 0:
        raise ValueError(f"spacings add up to {total:.4g} s, not a positive period")
    return spacings * period / total - period / spacings.size


def duty_cycle(rising, falling):
    """Mean share of each whole cycle, from one rising edge to the next, that an output is high;
    exactly one falling edge must lie inside each cycle."""
    rising, falling = _times(rising, "rising edges", 2), _times(falling, "falling edges")
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise ValueError(f"the output falls {fall.size} times in the cycle from {start:.6g} s")
        shares.append((fall[0] - start) / (stop - start))
    return float(np.mean(shares))


def full_swing_cycles(t, v, level, low, high):
    """Cycles of v, from one rising crossing of level to the next, in which v goes below low and
    above high; 0 where v crosses level upward fewer than twice."""
    t, v = _pair(t, v)
    if not low < level < high:
        raise ValueError(f"levels {low}, {level} and {high} are not in rising order")
    side = np.sign(v - level)
    decided = np.flatnonzero(side)
    rises = decided[1:][(side[decided[:-1]] < 0) & (side[decided[1:]] > 0)]
    return sum(1 for start, stop in zip(rises[:-1], rises[1:])
               if np.min(v[start:stop]) < low and np.max(v[start:stop]) > high)


def window_edges(offsets, inside):
    """Early and late edges of a phase window from trials: each divider offset from the reference edge
    (later positive) and whether the detector found it inside. Each edge lies halfway between the last
    offset inside and the first outside, going out from zero through an unbroken run of trials inside;
    the early edge is returned as the divider's lead, a positive number."""
    offsets = _series(offsets, "offsets")
    inside = np.asarray(inside)
    if inside.shape != offsets.shape or inside.dtype != bool:
        raise ValueError("inside must be one boolean a trial")
    order = np.argsort(offsets, kind="stable")
    offsets, inside = offsets[order], inside[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("offsets repeat")
    if offsets[0] >= 0 or offsets[-1] <= 0:
        raise ValueError("offsets do not reach both sides of zero")
    centre = int(np.argmin(np.abs(offsets)))
    if not inside[centre]:
        raise ValueError(f"the trial nearest zero ({offsets[centre]:g}) is outside the window")
    low = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    high = centre
    while high < offsets.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == offsets.size - 1:
        raise ValueError("no trial outside the window on one side")
    early = (offsets[low] + offsets[low - 1]) / 2
    late = (offsets[high] + offsets[high + 1]) / 2
    return float(-early), float(late)


def settled_spacings(trains, period, cycles, tolerance):
    """Spacing errors (as spacing_errors) of the first window of `cycles` whole cycles of clk0 whose
    errors lie within `tolerance` of the window just before it, every one of them; the windows follow
    each other from the first clk0 edge. Returns the errors and the window's first clk0 edge time.
    A record in which no two successive windows agree has not settled and fails."""
    trains = [_times(train, f"clk{k}") for k, train in enumerate(trains)]
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError(f"{cycles} cycles a window, at least 1 needed")
    tolerance = _number(tolerance, "tolerance", positive=True)
    first = trains[0]
    windows = (first.size - 1) // cycles
    if windows < 2:
        raise ValueError(f"clk0 rises {first.size} times: fewer than two windows of {cycles} cycles")
    previous = None
    for index in range(windows):
        start, stop = first[index * cycles], first[(index + 1) * cycles]
        inside = [first[index * cycles:(index + 1) * cycles + 1]]
        inside += [train[(train > start) & (train < stop)] for train in trains[1:]]
        errors = spacing_errors(phase_spacings(inside), period)
        if previous is not None and np.max(np.abs(errors - previous)) <= tolerance:
            return errors, float(start)
        previous = errors
    raise ValueError(f"no two successive windows of {cycles} cycles agree within {tolerance:.3g} s "
                     f"over {windows} windows")
