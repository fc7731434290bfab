"""Code error, supply current and release-phase margin of the convert bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure

IBIAS = 2e-6
STROBE0 = 1150e-9
FULL_COUNT = 1024 * 20e-9
RELEASE_PHASE = 400e-9


def main(folder):
    cases = measure.setup_lines(os.path.join(folder, "run.log"), "conversion")
    if len(cases) != 3:
        raise measure.MeasureError(f"{len(cases)} conversions in the log, expected 3")
    errors = []
    for case in cases:
        path = os.path.join(folder, f"conversion{int(case['case'])}.txt")
        result = measure.reading(path, case["vdd"])
        code = int(case["window"]) + result["strobe"]
        errors.append(code - case["ideal"])
        print(f"code = {code}")
        print(f"code_err_lsb = {code - case['ideal']:.2f}")

    # Supply current over a whole conversion: the first case's set-up and its count window stand for
    # the 56 clocks before strobe 0 and the 1024 counts that follow
    path = os.path.join(folder, "conversion1.txt")
    setup = measure.mean_current(path, 30e-9, STROBE0)
    counting = measure.mean_current(path, STROBE0, STROBE0 + 120 * 20e-9)
    whole = (setup * (STROBE0 - 30e-9) + counting * FULL_COUNT) / (STROBE0 - 30e-9 + FULL_COUNT)
    print(f"idd_ua = {(whole + IBIAS) * 1e6:.2f}")

    vdd = measure.setup_lines(os.path.join(folder, "run.log"), "release")[0]["vdd"]
    table = measure.load(os.path.join(folder, "release.txt"), ["time", "az", "bpp"])
    release = measure.crossings(table["time"], table["az"], vdd / 2, -1)
    if len(release) == 0:
        raise measure.MeasureError("az never fell")
    settled = measure.settle_time(table["time"], table["bpp"], table["time"][-1], 0.1e-3)
    used = settled - release[0]
    if used <= 0:
        raise measure.MeasureError("bpp settled before auto-zero ended")
    print(f"release_used_ns = {used * 1e9:.1f}")
    print(f"release_margin = {RELEASE_PHASE / used:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
