import numpy as np

from measure.slope import PILOT_HZ, FitError

SWING_LOW_V = 0.2
SWING_PERIODS = 4


def swing_margin(t, v, edge, vdd, pilot_hz=PILOT_HZ):
    """Least margin of v to 0.2 V and to vdd - 0.2 V over four pilot periods after edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    stop = edge + SWING_PERIODS / pilot_hz
    if edge < t[0] or stop > t[-1]:
        raise FitError(f"swing window {edge * 1e6:.2f}-{stop * 1e6:.2f} us is not inside the record")
    inside = (t >= edge) & (t <= stop)
    # the window's own ends, interpolated: a ramp's extreme sits there, and the
    # nearest sample may lie a whole time step inside
    seen = np.concatenate([v[inside], np.interp([edge, stop], t, v)])
    low = np.min(seen) - SWING_LOW_V
    high = (vdd - SWING_LOW_V) - np.max(seen)
    return min(low, high)


def settle_time(t, signals, tolerance=0.01):
    """Time after which every signal stays within tolerance of its final value.

    Each final value is the last sample. The time is where the signal last
    enters its band, interpolated between the last sample outside and the next
    one, so it does not depend on the simulator's time step. A signal that
    leaves its band in the last fifth of the record has not shown that it
    settled, which raises.
    """
    t = np.asarray(t, dtype=float)
    worst = t[0]
    for y in signals:
        y = np.asarray(y, dtype=float)
        final = y[-1]
        if final == 0:
            raise FitError("final value is zero: no relative band")
        excess = np.abs(y - final) - tolerance * abs(final)
        outside = np.nonzero(excess > 0)[0]
        if len(outside) == 0:
            continue
        last = outside[-1]
        if t[last] > t[0] + 0.8 * (t[-1] - t[0]):
            raise FitError("signal is still moving in the last fifth of the record")
        share = excess[last] / (excess[last] - excess[last + 1])
        worst = max(worst, t[last] + share * (t[last + 1] - t[last]))
    return worst


def edges(t, logic, vdd):
    """Times of every crossing of vdd/2, either way."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(logic, dtype=float) > vdd / 2
    indices = np.nonzero(above[1:] != above[:-1])[0]
    return [t[i] + (t[i + 1] - t[i]) / 2 for i in indices]


def step_at(t, v, edge, before=(-8e-6, -0.5e-6), after=(1.5e-6, 8e-6)):
    """Jump of v at edge: two lines fitted beside it, compared at the edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if edge + before[0] < t[0] or edge + after[1] > t[-1]:
        raise FitError(f"step windows around {edge * 1e6:.2f} us are not inside the record")
    values = []
    for start, stop in (before, after):
        keep = (t >= edge + start) & (t <= edge + stop)
        if np.count_nonzero(keep) < 5:
            raise FitError("too few samples to fit beside the step")
        slope, intercept = np.polyfit(t[keep] - edge, v[keep], 1)
        values.append(intercept)
    return values[1] - values[0]


def worst_step(t, v, logic, vdd):
    found = edges(t, logic, vdd)
    if len(found) < 2:
        raise FitError(f"{len(found)} speed toggles in the record, need both ways")
    steps = [step_at(t, v, edge) for edge in found]
    return max(steps, key=abs)
