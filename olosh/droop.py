import sys

from olosh import post, wave, wrdata

SETTLE_S = 20e-6  # tie edge to the first reading
HOLD_S = 10e-3


def figures(path):
    time, (out, tie) = wrdata.read(path, 2)
    tie_rise = wave.first_crossing(time, tie, 0.5 * max(tie), "rise")
    start = tie_rise + SETTLE_S
    begin = wave.value_at(time, out, start)
    end = wave.value_at(time, out, start + HOLD_S)
    return {"droop_mv": abs(end - begin) * 1e3, "droop_signed_mv": (end - begin) * 1e3}


if __name__ == "__main__":
    sys.exit(post.main(figures, "droop.txt", sys.argv))
