import sys

from olosh import post, wave, wrdata

READ_S = 50e-6
FINAL_S = 400e-6


def settle_error(time, out, edge):
    return abs(wave.value_at(time, out, edge + READ_S) - wave.value_at(time, out, edge + FINAL_S))


def figures(path):
    time, (out, source) = wrdata.read(path, 2)
    middle = 0.5 * (min(source) + max(source))
    rise = wave.first_crossing(time, source, middle, "rise")
    fall = wave.first_crossing(time, source, middle, "fall", after=rise)
    errors = [settle_error(time, out, rise) * 1e3, settle_error(time, out, fall) * 1e3]
    return {"settle_error_mv": errors, "settle_rise_mv": errors[0], "settle_fall_mv": errors[1]}


if __name__ == "__main__":
    sys.exit(post.main(figures, "acquisition.txt", sys.argv))
