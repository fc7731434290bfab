"""Window and full-ramp codes of the same input, and their difference."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure

CLOCK = measure.CLOCK
PRESET = 52 * CLOCK


def main(folder):
    setup = measure.setup_lines(os.path.join(folder, "run.log"), "setup")[0]
    path = os.path.join(folder, "conversions.txt")
    vdd, ideal = setup["vdd"], setup["ideal"]
    first_code = measure.window_start(ideal)
    window_code = measure.window_code(path, vdd, setup["first"] + PRESET, setup["full"], first_code) // 2
    full_code = measure.window_code(path, vdd, setup["full"] + PRESET, math.inf, 0) // 2
    print(f"window_start = {first_code}")
    print(f"window_code = {window_code}")
    print(f"full_code = {full_code}")
    print(f"full_err_lsb = {full_code - ideal:.2f}")
    print(f"code_diff = {full_code - window_code}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
