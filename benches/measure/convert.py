"""Codes, supply current and release-phase margin of the convert bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure

CLOCK = measure.CLOCK
AUTOZERO_CYCLES = 32
PRESET_CYCLES = 4
FULL_COUNT = 1024 * CLOCK
COUNTING_WINDOW = 14 * CLOCK


def main(folder):
    log = os.path.join(folder, "run.log")
    setup = measure.setup_lines(log, "setup")[0]
    cases = measure.setup_lines(log, "conversion")
    if len(cases) != 4:
        raise measure.MeasureError(f"{len(cases)} conversions in the log, expected 4")
    vdd, period, first = setup["vdd"], setup["period"], setup["first"]
    if "release" not in setup:
        raise measure.MeasureError("the setup line gives no release phase")
    release_phase = setup["release"] * CLOCK
    preset = AUTOZERO_CYCLES * CLOCK + release_phase
    path = os.path.join(folder, "conversions.txt")

    # The deck's release phase must be the logic's: en rises at the falling edge before strobe 0.
    az_rise, en_rise = measure.phase_edges(path, vdd, first, first + period)
    setup_time = en_rise - az_rise
    expected = preset + (PRESET_CYCLES - 0.5) * CLOCK
    if abs(setup_time - expected) > CLOCK / 4:
        raise measure.MeasureError(f"strobe 0 came {setup_time * 1e9:.0f} ns after az rose, the deck's release "
                                   f"phase of {setup['release']:.0f} clocks puts it at {expected * 1e9:.0f} ns")

    for number, case in enumerate(cases):
        start = first + number * period
        first_code = measure.window_start(case["ideal"])
        value = measure.window_code(path, vdd, start + preset, start + period, first_code)
        code, half = divmod(value, 2)
        if case["ideal"] < measure.LAST_CODE:
            print(f"code = {code}")
            print(f"half = {half}")
            print(f"code_err_lsb = {code - case['ideal']:.2f}")
            print(f"value11 = {value}")
            print(f"value11_err_counts = {value - 2 * case['ideal']:.2f}")
        else:
            print(f"window_start = {first_code}")
            print(f"sat_code = {code}")
            print(f"sat_half = {half}")

    # A whole conversion is the first case's set-up, from az rising to en rising, and 1024 counts at
    # its counting current before the chain flips, in the 14 counts of the window that lie wholly above
    # the input. The channel draws about 2 uA more there than after the flip, so this is the figure of
    # code 1023. The bench's 2 uA reference current is drawn from vdd, so the column already holds it.
    setup_current = measure.mean_current(path, az_rise, en_rise)
    counting = measure.mean_current(path, en_rise, en_rise + COUNTING_WINDOW)
    whole = (setup_current * setup_time + counting * FULL_COUNT) / (setup_time + FULL_COUNT)
    print(f"idd_ua = {whole * 1e6:.2f}")

    # Fourth conversion, delay code 7: az falling to bpp settled at the ramp, before the preset move
    start = first + 3 * period
    used = measure.release_time(path, vdd, start, start + preset, 0.1e-3)
    print(f"release_used_ns = {used * 1e9:.1f}")
    print(f"release_margin = {release_phase / used:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
