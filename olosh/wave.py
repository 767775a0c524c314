import bisect

from olosh.wrdata import MeasurementError


def value_at(time, values, at):
    """Linear interpolation of values at time `at`."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    index = bisect.bisect_left(time, at)
    if time[index] == at:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def crossings(time, values, level, edge):
    """Times at which values pass through level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def first_crossing(time, values, level, edge, after=None):
    """First crossing at or after time `after`."""
    for crossing in crossings(time, values, level, edge):
        if after is None or crossing >= after:
            return crossing
    where = "" if after is None else f" after {after:.6g} s"
    raise MeasurementError(f"no {edge} through {level:.6g}{where}")


def mean(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal."""
    if stop <= start:
        raise MeasurementError(f"empty window {start:.6g} to {stop:.6g} s")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak(time, values, start, stop):
    """Largest magnitude of values from start to stop."""
    inside = [abs(v) for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise MeasurementError(f"no point from {start:.6g} to {stop:.6g} s")
    return max(inside)
