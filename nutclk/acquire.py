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
