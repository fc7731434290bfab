"""Offset figures from the fine passes of the coarse-then-fine reading benches."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure


def offsets(folder):
    """Offset in mV of each reading, and whether TSTEP fell from high to low, keyed by condition word.

    TSTEP is high at VREF, so high is above half of vdd at every supply."""
    found = {}
    steps = {}
    for line in measure.setup_words(os.path.join(folder, "run.log"), "reading"):
        path = os.path.join(folder, f"reading{int(float(line['number']))}.txt")
        table = measure.load(path, ["time", "clk", "en", "dout", "ramp"])
        _, level = measure.threshold(table, float(line["vdd"]))
        found[line["condition"]] = (level - float(line["vpix"])) * 1e3
        vdd = float(line["vdd"])
        steps[line["condition"]] = (float(line["step_before"]) > 0.5 * vdd
                                    and float(line["step_after"]) < 0.1 * vdd)
    return found, steps


def need(found, *conditions):
    for condition in conditions:
        if condition not in found:
            raise measure.MeasureError(f"no reading at {condition}")
    return [found[condition] for condition in conditions]


def main(bench, folder):
    found, steps = offsets(folder)
    if bench == "offset":
        (vos,) = need(found, "0")
        print(f"vos_mv = {vos:.3f}")
    elif bench == "psrr":
        low, high = need(found, "1.62", "1.98")
        print(f"vos_low_mv = {low:.3f}")
        print(f"vos_high_mv = {high:.3f}")
        print(f"dvos_mv = {high - low:.3f}")
    elif bench == "tempdrift":
        cold, hot = need(found, "-40", "105")
        print(f"vos_cold_mv = {cold:.3f}")
        print(f"vos_hot_mv = {hot:.3f}")
        print(f"dvos_mv = {hot - cold:.3f}")
    elif bench == "tztest":
        off, tz1, tz3 = need(found, "0", "1", "2")
        for condition, stepped in (("0", False), ("1", True), ("2", True)):
            if steps[condition] != stepped:
                raise measure.MeasureError(f"TSTEP {'did not step' if stepped else 'stepped'} with TSEL {condition}")
        tz1_shift, tz3_shift = tz1 - off, tz3 - off
        if tz3_shift <= 0:
            raise measure.MeasureError(f"TZ3 step moved the threshold by {tz3_shift:.3f} mV, not up")
        print(f"vos_mv = {off:.3f}")
        print(f"tz1_shift_mv = {tz1_shift:.3f}")
        print(f"tz3_shift_mv = {tz3_shift:.3f}")
        print(f"ratio_pct = {100 * abs(tz1_shift) / tz3_shift:.2f}")
    else:
        raise measure.MeasureError(f"unknown bench {bench}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        measure.fail("usage: reading.py offset|psrr|tempdrift|tztest")
    try:
        main(sys.argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
