import sys

from olosh import post, wrdata
from olosh.wrdata import MeasurementError

# droop allowance: 2 mV over 10 ms on olosh_hold_cap at cap low
DROOP_LIMIT_V = 2e-3
HOLD_TIME_S = 10e-3
CAP_LOW_F = 8.81e-12
ALLOWANCE_A = DROOP_LIMIT_V * CAP_LOW_F / HOLD_TIME_S

FIT_SPAN_V = 1.5e-3
TOLERANCE_V = 1e-7


def conductance(offset, current, span=FIT_SPAN_V):
    """Least-squares slope dI/dVos over the points with |offset| <= span."""
    points = [(v, i) for v, i in zip(offset, current) if abs(v) <= span + TOLERANCE_V]
    if not any(v < -TOLERANCE_V for v, _ in points) or not any(v > TOLERANCE_V for v, _ in points):
        raise MeasurementError(f"conductance needs points on both sides of zero within {span} V")
    mean_v = sum(v for v, _ in points) / len(points)
    mean_i = sum(i for _, i in points) / len(points)
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    return sum((v - mean_v) * (i - mean_i) for v, i in points) / spread


def at_offset(offset, current, value):
    for v, i in zip(offset, current):
        if abs(v - value) <= TOLERANCE_V:
            return i
    raise MeasurementError(f"no point at offset {value} V")


def worst_leakage(offset, current, magnitude):
    """Larger |current| of the two offsets +magnitude and -magnitude."""
    return max(abs(at_offset(offset, current, magnitude)), abs(at_offset(offset, current, -magnitude)))


def figures(path):
    offset, (current,) = wrdata.read(path, 1)
    g_total = conductance(offset, current)
    if g_total <= 0:
        raise MeasurementError(f"conductance {g_total:.3e} S is not positive: current sign or offset sense swapped")
    return {
        "g_total_ns": g_total * 1e9,
        "leak_1mv_pa": worst_leakage(offset, current, 1e-3) * 1e12,
        "leak_5mv_pa": worst_leakage(offset, current, 5e-3) * 1e12,
        "leak_10mv_pa": worst_leakage(offset, current, 10e-3) * 1e12,
        "offset_bound_mv": ALLOWANCE_A / g_total * 1e3,
    }


def main(argv):
    return post.main(figures, "leak.txt", argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
