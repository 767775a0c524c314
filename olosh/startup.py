import math
import sys

from olosh import post, wrdata
from olosh.wrdata import MeasurementError

BAND = 0.02  # settled: within 2 % of the final current
START_WINDOW = 0.30  # started: final current within 30 % of n*phiT*ln(K)/R
HOLD_S = 50e-6  # the band must hold at least this long before the record ends
CONSTANT_TOLERANCE = 1e-6
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
KELVIN_RANGE = (200.0, 420.0)  # -73 to 147 C


def settle_time(time, current, band=BAND, hold=HOLD_S):
    """Time of the last exit from the band around the final value, or None if
    the band does not hold for `hold` before the record ends."""
    if len(time) < 2:
        raise MeasurementError("record has fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError("time is not increasing")
    final = current[-1]
    limit = band * abs(final)
    outside = [k for k, value in enumerate(current) if abs(value - final) > limit]
    if not outside:
        raise MeasurementError("current is within the band from the first point, so it never ramped")
    k = outside[-1]
    edge = final + limit if current[k] > final else final - limit
    settled = time[k] + (time[k + 1] - time[k]) * (current[k] - edge) / (current[k] - current[k + 1])
    if time[-1] - settled < hold:
        return None
    return settled


def expected_current(values):
    """The bench's n*phiT*ln(K)/R, which must be one positive constant."""
    first = values[0]
    if not first > 0 or any(abs(value - first) > CONSTANT_TOLERANCE * first for value in values):
        raise MeasurementError("expected current is not a positive constant: columns swapped")
    return first


def started_time(time, current, expected):
    """Settling time of a bias whose final current lies within the start window."""
    final = current[-1]
    if final < -(1 - START_WINDOW) * expected:
        raise MeasurementError(f"final current {final:.3e} A is negative: sense of the measuring source reversed")
    if abs(final / expected - 1) > START_WINDOW:
        return None
    return settle_time(time, current)


def chain_ratio(drain, kelvin):
    """Start-up chain's current over one core branch. The sense device copies
    xn1 in weak inversion, so at a drain voltage V it sinks the fraction
    1 - exp(-V/phiT) of the branch, and that is the chain's current."""
    if not KELVIN_RANGE[0] <= kelvin <= KELVIN_RANGE[1]:
        raise MeasurementError(f"temperature {kelvin:.4g} K is out of range: columns swapped")
    phit = BOLTZMANN_OVER_CHARGE * kelvin
    if drain < -phit:
        raise MeasurementError(f"sense drain at {drain:.3e} V is below VSS")
    return 1.0 - math.exp(-max(drain, 0.0) / phit)


def figures(path):
    time, (ramp, dead, expected_values, drain, drain_dead, kelvin) = wrdata.read(path, 6)
    expected = expected_current(expected_values)
    result = {}
    startup = started_time(time, ramp, expected)
    if startup is not None:
        result["startup_us"] = startup * 1e6
    result["ibias_ua"] = ramp[-1] * 1e6
    result["ibias_ratio"] = ramp[-1] / expected
    dead_start = started_time(time, dead, expected)
    if dead_start is not None:
        result["dead_start_us"] = dead_start * 1e6
    result["dead_ratio"] = dead[-1] / expected
    result["chain_ratio"] = max(chain_ratio(drain[-1], kelvin[-1]), chain_ratio(drain_dead[-1], kelvin[-1]))
    for name in ("startup_us", "dead_start_us"):
        if name not in result:
            print(f"startup: no {name}, the bias did not settle within 30 % of n*phiT*ln(K)/R", file=sys.stderr)
    return result


def main(argv):
    return post.main(figures, "startup.txt", argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
