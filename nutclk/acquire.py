import math

import numpy as np

from nutclk import model

# phase lock: the error at the pfd stays within this from a reference edge on
PHASE_LIMIT = 50e-12
# edges after the last one outside the limit that must stay inside for the record to show lock
HELD_EDGES = 50


def acquisition(p, frequency_error, error, cycles):
    """Phase error at the pfd at each reference edge after loop closure, seconds, positive with the
    reference ahead, by the sampled loop model (nutclk.model) of loop parameters p. The loop starts with
    the ring `frequency_error` Hz off N f_ref (vint off its lock value by frequency_error / kvi, the
    proportional node at vref) and `error` seconds of phase error at the first edge. Raises
    ValueError where the error leaves no room in a reference period (a cycle slip)."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles: {cycles} is not a positive whole number")
    for name, value in (("frequency_error", frequency_error), ("error", error)):
        if not math.isfinite(value):
            raise ValueError(f"{name}: {value} is not finite")
    state = np.array([frequency_error / p.kvi, 0.0, float(error)])
    errors = np.empty(int(cycles))
    for k in range(int(cycles)):
        errors[k] = state[2]
        transition, offset = model._cycle(p, state[2])
        state = transition @ state + offset
    return errors


def settled_edge(errors, limit=PHASE_LIMIT, held=HELD_EDGES):
    """Index of the first edge from which every error is within `limit`, or None where the errors
    end outside it or fewer than `held` edges stay inside at the end of the record."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty 1-d array of finite values")
    outside = np.flatnonzero(np.abs(errors) > limit)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - first < held:
        return None
    return first


def slow_tail(errors, period, start, stop):
    """Time constant of the error's decay between edges `start` and `stop`, seconds, from a
    straight line through log |error| (the slow pole once the fast one has died)."""
    part = np.abs(np.asarray(errors, dtype=float)[start:stop])
    if part.size < 3 or np.any(part <= 0):
        raise ValueError("the tail needs three or more nonzero errors")
    slope = np.polyfit(np.arange(part.size) * period, np.log(part), 1)[0]
    if slope >= 0:
        raise ValueError("the error does not decay over the tail")
    return -1 / slope


def plane_points(points, least_area=0.05):
    """Indices of the points (code, vint) at which to measure a quantity that is a plane in both:
    all distinct points where there are three or fewer, else the three whose triangle, in code and
    vint each scaled to its range, has the largest area. Returns (indices, keys), keys giving for
    every point the index of an equal point among them or None. Raises ValueError where the points
    lie near one line (largest scaled area under `least_area`), since a plane through them is not
    defined."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] == 0 or not np.all(np.isfinite(points)):
        raise ValueError("points must be a non-empty list of finite (code, vint) pairs")
    distinct = []
    for k, point in enumerate(points):
        if not any(np.allclose(point, points[j], rtol=0, atol=1e-6) for j in distinct):
            distinct.append(k)
    if len(distinct) <= 3:
        chosen = distinct
    else:
        span = np.ptp(points, axis=0)
        scaled = (points - points.min(axis=0)) / np.where(span > 0, span, 1)
        best, chosen = -1.0, None
        for a in range(len(distinct)):
            for b in range(a + 1, len(distinct)):
                for c in range(b + 1, len(distinct)):
                    i, j, k = distinct[a], distinct[b], distinct[c]
                    u, v = scaled[j] - scaled[i], scaled[k] - scaled[i]
                    area = abs(u[0] * v[1] - u[1] * v[0]) / 2
                    if area > best:
                        best, chosen = area, [i, j, k]
        if best < least_area:
            raise ValueError(f"the points lie near one line (largest scaled triangle {best:.3f})")
    keys = [next((j for j in chosen if np.allclose(point, points[j], rtol=0, atol=1e-6)), None)
            for point in points]
    return chosen, keys


def plane_values(known, values, points):
    """Values at `points` (code, vint) of the plane through three `known` points and their `values`;
    with one or two known points, only points equal to one of them are allowed."""
    known, values = np.asarray(known, dtype=float), np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    if known.shape[0] != values.size:
        raise ValueError(f"{known.shape[0]} points and {values.size} values")
    found = []
    for point in points:
        equal = [k for k in range(known.shape[0]) if np.allclose(point, known[k], rtol=0, atol=1e-6)]
        if equal:
            found.append(float(values[equal[0]]))
            continue
        if known.shape[0] != 3:
            raise ValueError(f"no plane through {known.shape[0]} points for {tuple(point)}")
        coefficients = np.linalg.solve(np.column_stack([np.ones(3), known]), values)
        found.append(float(coefficients[0] + coefficients[1:] @ point))
    return found
