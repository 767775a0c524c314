"""Hot trim search, then the droop and the held error at its code: one corner and sample a run.

Every deck of a run holds the same devices in the same order, so signoff's
seed gives each the same mismatch draw; only sources differ.
"""
import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import sys
from pathlib import Path

from olosh import droop, fits, wave, wrdata
from olosh.model_bench import DRIVER, KIT_CELLS, ROOT, deck, kit_subcircuit, simulate
from olosh.wrdata import MeasurementError

FULL = 31  # largest magnitude
COUNTS = 64  # the search deck's six-bit counter
READ_SHARE = 0.05  # reading this share of a code's time before its end
SAMPLE_LEAD_S = 10e-6  # droop deck's reading, ahead of SMP's fall
COLD_C = 27
SETTLE_UV = 5.0  # search at twice the time a code against once; a thirtieth of a step
AGREE_UV = 10.0  # droop deck against the search at one code; another draw moves it near 1 mV
UNTRIMMED = "xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core"
TRIMMED = "xcore vdd 0 in out smp tie trim5 trim4 trim3 trim2 trim1 trim0 olosh_core"
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
CURVE_CODES = (-31, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 31)  # droop against code, with the search's own


# CODES
def pins(code):
    """TRIM5..TRIM0 as 0 or 1: the sign, then the magnitude's bits."""
    if not isinstance(code, int) or abs(code) > FULL:
        raise MeasurementError(f"trim code {code!r} is not an integer from -{FULL} to +{FULL}")
    return [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in range(4, -1, -1)]


def counted(count):
    """The code at count 0..63 of the search deck: 0 to +31, then -0 to -31."""
    return count if count <= FULL else -(count - FULL - 1)


def scaled(code, step_cold, step_hot):
    """The cold code in hot steps, rounded half away from zero, clipped to the range."""
    value = code * step_cold / step_hot
    return max(-FULL, min(FULL, int(math.copysign(math.floor(abs(value) + 0.5), value))))


# DECKS
def at_code(text, code):
    """The deck with its trim pins on sources at CODE in place of ground."""
    if text.count(UNTRIMMED) != 1:
        raise MeasurementError(f"deck has {text.count(UNTRIMMED)} untrimmed cores, expected 1")
    sources = "".join(f"vtrim{5 - k} trim{5 - k} 0 {'{vdd}' if level else 0}\n" for k, level in enumerate(pins(code)))
    return text.replace(UNTRIMMED, sources + TRIMMED)


def code_time(seconds):
    """An edit of the search deck: each code held SECONDS."""
    line = re.compile(r"^\.param t_code=\S+$", re.MULTILINE)

    def edit(text):
        if len(line.findall(text)) != 1:
            raise MeasurementError("search deck: expected one '.param t_code=' line")
        return line.sub(f".param t_code={seconds:.6g}", text)

    return edit


def sample_reading(text):
    """An edit of the droop deck: also write OUT, IN and SMP, for the sample-phase reading."""
    save = re.compile(r"^save out tie$", re.MULTILINE)
    if len(save.findall(text)) != 1 or text.count("\n.endc") != 1:
        raise MeasurementError("droop deck: expected one 'save out tie' and one .endc")
    text = save.sub("save out tie in smp", text)
    return text.replace("\n.endc", "\nwrdata sample.txt v(out) v(in) v(smp)\n.endc")


def devices(text):
    """The deck's element lines other than independent sources, in order."""
    circuit = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return [" ".join(line.split()) for line in circuit.splitlines()
            if line.strip() and line.lstrip()[0].lower() not in "*.+vi"]


def same_devices(decks):
    """Every deck holds the first one's devices in its order: one seed, one mismatch draw."""
    (first, reference), *others = [(name, devices(text)) for name, text in decks.items()]
    for name, found in others:
        if found != reference:
            where = next(k for k in range(max(len(found), len(reference))) if found[k:k + 1] != reference[k:k + 1])
            raise MeasurementError(f"deck {name} differs from {first} at device {where + 1}: "
                                   f"{found[where:where + 1]} against {reference[where:where + 1]}")


# READINGS
def curve(path, t_code):
    """{code: OUT - IN, V} near the end of each code's time in the search's wrdata file; -0 left out."""
    time, (out, inp) = wrdata.read(path, 2)
    errors = {}
    for count in [*range(FULL + 1), *range(FULL + 2, COUNTS)]:
        at = (count + 1 - READ_SHARE) * t_code
        errors[counted(count)] = wave.value_at(time, out, at) - wave.value_at(time, inp, at)
    return errors


def pick(errors):
    """The code of least |OUT - IN|; a tie goes to the smaller |code|, then to the negative."""
    if sorted(errors) != list(range(-FULL, FULL + 1)):
        raise MeasurementError(f"search holds {len(errors)} codes, expected the {2 * FULL + 1} from -{FULL} to +{FULL}")
    return min(errors, key=lambda code: (abs(errors[code]), abs(code), code))


def search_figures(errors):
    """The code, the mean and the smallest step, the untrimmed error and the residual, V."""
    code = pick(errors)
    step = (errors[FULL] - errors[-FULL]) / (2 * FULL)
    if step <= 0:
        raise MeasurementError(f"trim step {step * 1e3:.4g} mV: a positive code lowers OUT, the sign is swapped")
    smallest = min(errors[c + 1] - errors[c] for c in range(-FULL, FULL))
    return {"code": code, "step": step, "step_min": smallest, "untrimmed": errors[0], "residual": errors[code]}


def sample_error(path):
    """OUT - IN in the droop deck's sample phase, SAMPLE_LEAD_S before SMP falls, V."""
    time, (out, inp, smp) = wrdata.read(path, 3)
    at = wave.first_crossing(time, smp, 0.5 * max(smp), "fall") - SAMPLE_LEAD_S
    return wave.value_at(time, out, at) - wave.value_at(time, inp, at)


def within(differences, bound, what):
    """Raise, naming the worst, if any |difference| is over bound."""
    name = max(differences, key=lambda key: abs(differences[key]))
    if abs(differences[name]) > bound:
        raise MeasurementError(f"{name} = {differences[name]:.3g} uV, over {bound:g} uV: {what}")


# RUNS
class Bench:
    """One corner and sample: every deck on signoff's header and netlist, in SIGNOFF_DIR."""

    def __init__(self, directory, header, netlist, temp):
        self.directory, self.header, self.netlist, self.temp = Path(directory), header, netlist, float(temp)
        self.driver = self.directory / "driver.spice"
        self.driver.write_text(kit_subcircuit(Path(os.environ["PDK_ROOT"]) / KIT_CELLS, DRIVER))
        self.decks = {}

    def run(self, name, bench, code=None, temp=None, edit=None):
        """Run a bench file, at a code and a temperature if given; return its log."""
        text = deck(ROOT / "benches" / bench, self.header, self.netlist, self.driver)
        text = at_code(text, code) if code is not None else text
        text = edit(text) if edit else text
        if temp is not None:
            include = f".include {self.driver}\n"
            text = text.replace(include, include + f".temp {temp}\n", 1)  # after the header's
        self.decks[name] = text
        same_devices(self.decks)
        log = simulate(name, text, self.directory)
        used, wanted = {float(value) for value in TEMPERATURE.findall(log)}, self.temp if temp is None else float(temp)
        if used != {wanted}:
            raise MeasurementError(f"{name}: ran at {sorted(used)} C, expected {wanted:g} C")
        return log

    def search(self, name, temp=None, t_code=None):
        """{code: OUT - IN, V} and the time a code, s."""
        log = self.run(name, "trim_search.sp", temp=temp, edit=code_time(t_code) if t_code else None)
        held = fits.printed(log, "t_code_s")
        if t_code and not math.isclose(held, t_code, rel_tol=1e-6):
            raise MeasurementError(f"{name}: each code held {held:g} s, not {t_code:g} s")
        return curve(self.directory / name / "search.txt", held), held

    def droop(self, name, code, errors):
        """Signed droop, mV, and the sample-phase reading less the search's at that code, uV."""
        self.run(name, "droop.sp", code, edit=sample_reading)
        signed = droop.figures(self.directory / name / "droop.txt")["droop_signed_mv"]
        return signed, (sample_error(self.directory / name / "sample.txt") - errors[code]) * 1e6


def main():
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"])
    errors, t_code = bench.search("search")
    twice, _ = bench.search("search_twice", t_code=2 * t_code)
    hot = search_figures(errors)
    droop_mv, agree_uv = bench.droop("droop", hot["code"], errors)
    held_mv = fits.printed(bench.run("held", "trim_held.sp", hot["code"]), "error_mv")
    cold = search_figures(bench.search("search_27c", temp=COLD_C)[0])
    code_scaled = scaled(cold["code"], cold["step"], hot["step"])
    droop_scaled_mv, agree_scaled_uv = bench.droop("droop_27c_code", code_scaled, errors)
    settle_uv = max(abs(twice[code] - errors[code]) for code in errors) * 1e6

    figures = {
        "code": hot["code"],
        "step_mv": hot["step"] * 1e3,
        "step_min_mv": hot["step_min"] * 1e3,
        "untrimmed_error_mv": hot["untrimmed"] * 1e3,
        "residual_uv": hot["residual"] * 1e6,
        "droop_mv": abs(droop_mv),
        "droop_signed_mv": droop_mv,
        "held_error_mv": held_mv,
        "code_27c": cold["code"],
        "code_27c_scaled": code_scaled,
        "step_27c_mv": cold["step"] * 1e3,
        "step_ratio": hot["step"] / cold["step"],
        "droop_27c_code_mv": abs(droop_scaled_mv),
        "droop_27c_code_signed_mv": droop_scaled_mv,
        "settle_uv": settle_uv,
        "consistency_uv": agree_uv,
        "consistency_27c_code_uv": agree_scaled_uv,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    within({"settle_uv": settle_uv}, SETTLE_UV, "the search's codes are not settled")
    within({"consistency_uv": agree_uv, "consistency_27c_code_uv": agree_scaled_uv}, AGREE_UV,
           "a droop deck and the search disagree at one code: not one mismatch draw, or a code unsettled")
    return 0


def curve_main():
    """Droop against code at this corner, for the datasheet's plot: the search, then the droop deck
    at CURVE_CODES and the chosen code, JOBS at a time; written to droop_curve.txt."""
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"])
    errors, _ = bench.search("search")
    hot = search_figures(errors)
    codes = sorted({*CURVE_CODES, hot["code"]})
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "1"))) as pool:
        results = list(pool.map(lambda code: bench.droop(f"droop_{code}", code, errors), codes))
    within({f"consistency_{code}_uv": agree for code, (_, agree) in zip(codes, results)}, AGREE_UV,
           "a droop deck and the search disagree at one code")
    lines = ["# code, OUT - IN in the sample phase (mV), signed droop over 10 ms (mV)"]
    lines += [f"{code} {errors[code] * 1e3:.6g} {signed:.6g}" for code, (signed, _) in zip(codes, results)]
    (bench.directory / "droop_curve.txt").write_text("\n".join(lines) + "\n")
    print(f"code = {hot['code']}")
    print(f"curve_points = {len(codes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(curve_main() if sys.argv[1:] == ["--curve"] else main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
