import sys

from olosh import post, wave, wrdata
from olosh.wrdata import MeasurementError

LEAST_HOLDS = 4
EDGE_S = 0.1e-6  # the lead ends this long before smp's edge, whose own kick is no lead current


def hold_errors(time, out, level, smp, tie):
    """OUT at the end of each hold minus the source level when its sample ended."""
    threshold = 0.5 * max(tie)
    sample_ends = wave.crossings(time, smp, threshold, "fall")
    hold_ends = wave.crossings(time, tie, threshold, "fall")
    errors = []
    for start in wave.crossings(time, tie, threshold, "rise"):
        ends = [t for t in hold_ends if t > start]
        sampled = [t for t in sample_ends if t < start]
        if not ends or not sampled:
            continue
        held = wave.value_at(time, out, ends[0])
        errors.append((held - wave.value_at(time, level, sampled[-1])) * 1e3)
    if len(errors) < LEAST_HOLDS:
        raise MeasurementError(f"{len(errors)} complete holds, at least {LEAST_HOLDS} needed")
    return errors


def lead_current(time, smp, wake, current):
    """Largest source current into IN from the first wake until just before the first sample."""
    start = wave.first_crossing(time, wake, 0.5 * max(wake), "rise")
    stop = wave.first_crossing(time, smp, 0.5 * max(smp), "rise", after=start) - EDGE_S
    return wave.peak(time, current, start, stop)


def figures(path):
    time, (out, level, smp, tie, wake, current) = wrdata.read(path, 6)
    return {
        "error_mv": hold_errors(time, out, level, smp, tie),
        "lead_current_na": lead_current(time, smp, wake, current) * 1e9,
    }


if __name__ == "__main__":
    sys.exit(post.main(figures, "system.txt", sys.argv))
