import sys

from olosh import post, wave, wrdata

HOLD_S = 200e-6


def figures(path):
    time, (current, smp) = wrdata.read(path, 2)
    level = 0.5 * max(smp)
    start = wave.first_crossing(time, smp, level, "rise")
    stop = wave.first_crossing(time, smp, level, "fall", after=start) + HOLD_S
    return {"idd_ua": abs(wave.mean(time, current, start, stop)) * 1e6}


if __name__ == "__main__":
    sys.exit(post.main(figures, "supply.txt", sys.argv))
