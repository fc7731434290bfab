"""Window and full-ramp codes of the same input, and their difference."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure

CLOCK = 20e-9
PRESET = 52 * CLOCK
WINDOW_LEAD = 64


def main(folder):
    setup = measure.setup_lines(os.path.join(folder, "run.log"), "setup")[0]
    path = os.path.join(folder, "conversions.txt")
    vdd, ideal = setup["vdd"], setup["ideal"]
    window = measure.reading(path, vdd, setup["first"] + PRESET, setup["full"])
    full = measure.reading(path, vdd, setup["full"] + PRESET, math.inf)
    window_code = math.floor(ideal) - WINDOW_LEAD + window["strobe"]
    print(f"window_code = {window_code}")
    print(f"full_code = {full['strobe']}")
    print(f"full_err_lsb = {full['strobe'] - ideal:.2f}")
    print(f"code_diff = {full['strobe'] - window_code}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
