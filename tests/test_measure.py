import math

import numpy as np
import pytest

import autsac_measure as measure
import convert
import delay
import fullramp
import reading
import waveforms

NAMES = ["clk", "en", "dout", "ramp", "valid", "half"] + [f"c{bit}" for bit in range(9, -1, -1)]


def write_conversion(path, **options):
    time, columns, index = waveforms.conversion(0.0, **options)
    waveforms.write(path, time, columns, NAMES)
    return index


# Crossings and edges

def test_crossings_known_times():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time / 2)
    assert measure.crossings(time, value, 0.5, +1) == pytest.approx([1 / 3, 4 + 1 / 3][:1], abs=1e-3)
    assert measure.crossings(time, value, 0.5, -1) == pytest.approx([5 / 3], abs=1e-3)


def test_strobes_on_both_edges_need_en():
    time = np.arange(0, 200e-9, 0.1e-9)
    en = np.where(time > 95e-9, 1.8, 0.0)
    edges = measure.strobes(time, waveforms.clock(time), en, 1.8)
    assert edges[:3] == pytest.approx([110e-9, 120e-9, 130e-9], abs=0.2e-9)
    assert len(edges) == 9


def test_falling_edge_that_raises_en_is_no_strobe():
    time = np.arange(0, 200e-9, 0.1e-9)
    en = np.where(time > 100.05e-9, 1.8, 0.0)
    edges = measure.strobes(time, waveforms.clock(time), en, 1.8)
    assert edges[0] == pytest.approx(110e-9, abs=0.2e-9)
    en = np.where(time > 99.5e-9, 1.8, 0.0)
    assert measure.strobes(time, waveforms.clock(time), en, 1.8)[0] == pytest.approx(110e-9, abs=0.2e-9)


# Threshold readings

def test_threshold_known_level(tmp_path):
    path = tmp_path / "reading.txt"
    index = write_conversion(path, top=0.732, slope=1e-3, threshold=0.7003)
    assert index == 64
    table = measure.load(path, ["time", "clk", "en", "dout", "ramp"])
    found, level = measure.threshold(table, 1.8)
    assert found == 64
    assert level == pytest.approx(0.700, abs=2e-5)


def test_threshold_on_a_falling_strobe(tmp_path):
    path = tmp_path / "reading.txt"
    index = write_conversion(path, top=0.732, slope=1e-3, threshold=0.7008)
    assert index == 63
    table = measure.load(path, ["time", "clk", "en", "dout", "ramp"])
    found, level = measure.threshold(table, 1.8)
    assert found == 63
    assert level == pytest.approx(0.7005, abs=2e-5)


def test_threshold_follows_slope(tmp_path):
    path = tmp_path / "reading.txt"
    write_conversion(path, top=0.732, slope=2e-3, threshold=0.7003)
    table = measure.load(path, ["time", "clk", "en", "dout", "ramp"])
    found, level = measure.threshold(table, 1.8)
    assert found == 32
    assert level == pytest.approx(0.700, abs=2e-5)


def test_pinned_reading_fails(tmp_path):
    path = tmp_path / "reading.txt"
    write_conversion(path, top=0.732, slope=1e-3, threshold=0.740)
    table = measure.load(path, ["time", "clk", "en", "dout", "ramp"])
    with pytest.raises(measure.MeasureError, match="pinned"):
        measure.threshold(table, 1.8)


def test_missing_crossing_fails(tmp_path):
    path = tmp_path / "reading.txt"
    time, columns, _ = waveforms.conversion(0.0, top=0.732, slope=1e-3, threshold=0.7003, stop=1500e-9)
    waveforms.write(path, time, columns, NAMES)
    table = measure.load(path, ["time", "clk", "en", "dout", "ramp"])
    with pytest.raises(measure.MeasureError, match="no crossing"):
        measure.threshold(table, 1.8)


def test_window_code_on_each_edge(tmp_path):
    path = tmp_path / "conversion.txt"
    write_conversion(path, top=0.732, slope=1e-3, threshold=0.7003)
    assert measure.window_code(path, 1.8, 0, 1, 436) == 2 * 436 + 64
    write_conversion(path, top=0.732, slope=1e-3, threshold=0.7008)
    assert measure.window_code(path, 1.8, 0, 1, 436) == 2 * 436 + 63


def test_window_code_checks_the_logic_code(tmp_path):
    path = tmp_path / "conversion.txt"
    write_conversion(path, top=0.732, slope=1e-3, threshold=0.7003, code=33)
    with pytest.raises(measure.MeasureError, match="logic stored code 33 half 0"):
        measure.window_code(path, 1.8, 0, 1, 436)


def test_window_code_checks_the_half_bit_both_ways(tmp_path):
    path = tmp_path / "conversion.txt"
    write_conversion(path, top=0.732, slope=1e-3, threshold=0.7003, half=1)
    with pytest.raises(measure.MeasureError, match="half 1, latch first returned 1 at strobe 32 rising"):
        measure.window_code(path, 1.8, 0, 1, 436)
    write_conversion(path, top=0.732, slope=1e-3, threshold=0.7008, half=0)
    with pytest.raises(measure.MeasureError, match="half 0, latch first returned 1 at strobe 31 falling"):
        measure.window_code(path, 1.8, 0, 1, 436)


def test_garbled_half_bit_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    time, columns, _ = waveforms.conversion(0.0, top=0.732, slope=1e-3, threshold=0.7008)
    columns["half"] = np.full_like(time, 0.9)
    waveforms.write(path, time, columns, NAMES)
    with pytest.raises(measure.MeasureError, match="between levels"):
        measure.window_code(path, 1.8, 0, 1, 436)
    waveforms.write(path, time, columns, [name for name in NAMES if name != "half"])
    with pytest.raises(measure.MeasureError, match="no column half"):
        measure.window_code(path, 1.8, 0, 1, 436)


# Windows at the ends of the range

def test_window_start_is_clipped():
    assert measure.window_start(500.6) == 484
    assert measure.window_start(100.3) == 84
    assert measure.window_start(10.5) == 0
    assert measure.window_start(1000.4) == 984
    assert measure.window_start(1040.4) == 992


def test_window_past_the_end_saturates(tmp_path):
    path = tmp_path / "conversion.txt"
    top = 1.2 - 0.992
    time, columns, _ = waveforms.conversion(0.0, top=top, slope=1e-3, threshold=1.2 - 1.0404, stop=1900e-9)
    waveforms.write(path, time, columns, NAMES)
    assert measure.window_code(path, 1.8, 0, 1, 992) == 2047


def test_decision_after_the_last_strobe_saturates(tmp_path):
    path = tmp_path / "conversion.txt"
    top = 1.2 - 0.992
    index = write_conversion(path, top=top, slope=1e-3, threshold=1.2 - 1.0236, stop=2000e-9)
    assert index == 64
    assert measure.window_code(path, 1.8, 0, 1, 992) == 2047


def test_decision_at_the_last_falling_strobe(tmp_path):
    path = tmp_path / "conversion.txt"
    top = 1.2 - 0.992
    index = write_conversion(path, top=top, slope=1e-3, threshold=1.2 - 1.0234, stop=2000e-9)
    assert index == 63
    assert measure.window_code(path, 1.8, 0, 1, 992) == 2047
    write_conversion(path, top=top, slope=1e-3, threshold=1.2 - 1.0234, stop=2000e-9, half=0)
    with pytest.raises(measure.MeasureError, match="logic stored code 31 half 0"):
        measure.window_code(path, 1.8, 0, 1, 992)


def test_window_short_of_the_end_without_crossing_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    time, columns, _ = waveforms.conversion(0.0, top=0.732, slope=1e-3, threshold=0.5, stop=3800e-9)
    waveforms.write(path, time, columns, NAMES)
    with pytest.raises(measure.MeasureError, match="no crossing"):
        measure.window_code(path, 1.8, 0, 1, 436)


def test_pinned_window_fails_unless_it_starts_at_vref(tmp_path):
    path = tmp_path / "conversion.txt"
    write_conversion(path, top=1.2, slope=1e-3, threshold=1.2005)
    assert measure.window_code(path, 1.8, 0, 1, 0) == 0
    with pytest.raises(measure.MeasureError, match="starts past the input"):
        measure.window_code(path, 1.8, 0, 1, 36)


# Currents and settling

def test_phase_edges_known_times(tmp_path):
    path = tmp_path / "phases.txt"
    time = np.arange(0, 2e-6, 0.1e-9)
    az = np.where((time > 50e-9) & (time < 690e-9), 1.8, 0.0)
    en = np.where(time > 1140e-9, 1.8, 0.0)
    waveforms.write(path, time, {"az": az, "en": en}, ["az", "en"])
    assert measure.phase_edges(path, 1.8, 0, 2e-6) == pytest.approx((50e-9, 1140e-9), abs=0.2e-9)
    with pytest.raises(measure.MeasureError, match="en never rose"):
        measure.phase_edges(path, 1.8, 0, 1e-6)
    waveforms.write(path, time, {"az": en, "en": az}, ["az", "en"])
    with pytest.raises(measure.MeasureError, match="en rose before az"):
        measure.phase_edges(path, 1.8, 0, 2e-6)


def test_mean_current_known_answer(tmp_path):
    path = tmp_path / "current.txt"
    time = np.linspace(0, 2e-6, 2001)
    idd = np.where(time < 1e-6, 10e-6, 30e-6)
    waveforms.write(path, time, {"idd": idd}, ["idd"])
    assert measure.mean_current(path, 0.5e-6, 1.5e-6) == pytest.approx(20e-6, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(path, 1.5e-6, 2.5e-6)


def test_release_time_known_answer(tmp_path):
    path = tmp_path / "release.txt"
    time = np.arange(0, 1100e-9, 0.1e-9)
    az = np.where(time < 670e-9, 1.8, 0.0)
    bpp = np.where(time < 700e-9, 0.7, 1.2 + 0.1 * np.exp(-(time - 700e-9) / 20e-9))
    waveforms.write(path, time, {"az": az, "bpp": bpp}, ["az", "bpp"])
    used = measure.release_time(path, 1.8, 0, 1090e-9, 0.1e-3)
    assert used == pytest.approx(30e-9 + 20e-9 * math.log(1000), abs=0.3e-9)


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.load(tmp_path / "absent.txt", ["time"])


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time idd\n0 1e-6\n1e-9 1.2x-6\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load(path, ["time", "idd"])


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time idd\n0 1e-6\n1e-9\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.load(path, ["time", "idd"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "columns.txt"
    path.write_text("time idd\n0 1e-6\n1e-9 2e-6\n")
    with pytest.raises(measure.MeasureError, match="no column dout"):
        measure.load(path, ["time", "dout"])


def test_setup_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nsetup vdd 1.8 first 3e-8\nsetup vdd 1.62\n")
    assert measure.setup_lines(log, "setup") == [{"vdd": 1.8, "first": 3e-8}, {"vdd": 1.62}]
    with pytest.raises(measure.MeasureError, match="no 'trial' line"):
        measure.setup_lines(log, "trial")
    log.write_text("setup vdd\n")
    with pytest.raises(measure.MeasureError, match="odd"):
        measure.setup_lines(log, "setup")
    log.write_text("setup vdd 1.8v\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.setup_lines(log, "setup")


# Offset figures

def reading_folder(folder, thresholds, stepped, high=1.2):
    lines = []
    for number, (condition, offset_mv) in enumerate(thresholds.items(), start=1):
        level = 0.7 + offset_mv * 1e-3
        write_conversion(folder / f"reading{number}.txt", top=level + 2e-3, slope=0.1e-3, threshold=level + 0.05e-3)
        before = high if stepped.get(condition) else 0.0
        lines.append(f"reading number {number} condition {condition} vpix 0.7 vdd 1.8 "
                     f"step_before {before} step_after 0")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_psrr_sign_in_both_orders(tmp_path, capsys):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    reading_folder(first, {"1.62": 0.3, "1.98": -0.5}, {})
    reading_folder(second, {"1.62": -0.5, "1.98": 0.3}, {})
    reading.main("psrr", first)
    assert "dvos_mv = -0.800" in capsys.readouterr().out
    reading.main("psrr", second)
    assert "dvos_mv = 0.800" in capsys.readouterr().out


def test_tempdrift_sign_in_both_orders(tmp_path, capsys):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    reading_folder(first, {"-40": 0.4, "105": -0.2}, {})
    reading_folder(second, {"-40": -0.2, "105": 0.4}, {})
    reading.main("tempdrift", first)
    out = capsys.readouterr().out
    assert "vos_cold_mv = 0.400" in out
    assert "dvos_mv = -0.600" in out
    reading.main("tempdrift", second)
    assert "dvos_mv = 0.600" in capsys.readouterr().out


def test_tztest_ratio(tmp_path, capsys):
    reading_folder(tmp_path, {"0": 0.2, "1": 1.2, "2": 20.2}, {"1": True, "2": True})
    reading.main("tztest", tmp_path)
    out = capsys.readouterr().out
    assert "tz3_shift_mv = 20.000" in out
    assert "ratio_pct = 5.00" in out


def test_tztest_needs_the_step(tmp_path):
    reading_folder(tmp_path, {"0": 0.2, "1": 1.2, "2": 20.2}, {"2": True})
    with pytest.raises(measure.MeasureError, match="did not step"):
        reading.main("tztest", tmp_path)


def test_tztest_step_that_stops_halfway_fails(tmp_path):
    reading_folder(tmp_path, {"0": 0.2, "1": 1.2, "2": 20.2}, {"1": True, "2": True}, high=0.6)
    with pytest.raises(measure.MeasureError, match="did not step"):
        reading.main("tztest", tmp_path)


def test_tztest_wrong_sign_fails(tmp_path):
    reading_folder(tmp_path, {"0": 0.2, "1": 1.2, "2": -19.8}, {"1": True, "2": True})
    with pytest.raises(measure.MeasureError, match="not up"):
        reading.main("tztest", tmp_path)


def test_missing_condition_fails(tmp_path):
    reading_folder(tmp_path, {"1.62": 0.3}, {})
    with pytest.raises(measure.MeasureError, match="no reading at 1.98"):
        reading.main("psrr", tmp_path)


# Decision delay

def bisections(rising_wait, falling_wait):
    """Trials of one clock: strobe 66 (rising) at phase 0, the slip onto 67 (falling) near 3 ns and
    the slip onto 68 (rising) near 12 ns, the two not half a clock apart."""
    return [{"index": 66, "phase": 0, "wait": 20e-9},
            {"index": 68, "phase": 10e-9, "wait": 24e-9},
            {"index": 67, "phase": 5e-9, "wait": 19e-9},
            {"index": 67, "phase": 2.5e-9, "wait": falling_wait},
            {"index": 68, "phase": 15e-9, "wait": 21e-9},
            {"index": 67, "phase": 7.5e-9, "wait": 16e-9},
            {"index": 68, "phase": 8.75e-9, "wait": rising_wait}]


def test_worst_over_slips_in_both_orders(tmp_path, capsys):
    assert delay.worst_over_slips(bisections(26e-9, 22e-9)) == {"rising": (26e-9, 8.75e-9),
                                                                 "falling": (22e-9, 2.5e-9)}
    lines = [" ".join(["trial"] + [f"{key} {value}" for key, value in trial.items()])
             for trial in bisections(22e-9, 26e-9)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    delay.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "td_rising_ns = 24.00" in out
    assert "td_falling_ns = 26.00" in out
    assert "worst_phase_falling_ns = 2.50" in out
    assert "td_ns = 26.00" in out


def test_slips_onto_odd_strobes_are_falling():
    trials = [dict(trial, index=trial["index"] + 1) for trial in bisections(26e-9, 22e-9)]
    assert delay.worst_over_slips(trials) == {"falling": (26e-9, 8.75e-9), "rising": (22e-9, 2.5e-9)}


def test_slips_that_go_wrong_fail():
    trials = bisections(26e-9, 22e-9)
    trials[4]["index"] = 69
    with pytest.raises(measure.MeasureError, match="decided at strobe 69"):
        delay.worst_over_slips(trials)
    with pytest.raises(measure.MeasureError, match="no trial slipped by 2 strobes"):
        delay.worst_over_slips([trial for trial in bisections(26e-9, 22e-9) if trial["index"] != 68])
    with pytest.raises(measure.MeasureError, match="no trial slipped by 1 strobe$"):
        delay.worst_over_slips([trial for trial in bisections(26e-9, 22e-9) if trial["index"] != 67])
    with pytest.raises(measure.MeasureError, match="no bisection trials"):
        delay.worst_over_slips([])


# Whole convert post-processing

def write_conversions(tmp_path, release_clocks=20):
    ideals = [100.3, 500.6, 900.4]
    first, period = 30e-9, 1900e-9
    parts = []
    for number, ideal in enumerate(ideals):
        window = math.floor(ideal) - 16
        top = 1.2 - window * 1e-3
        start = first + number * period
        time, columns, _ = waveforms.conversion(start, top=top, slope=1e-3, threshold=1.2 - ideal * 1e-3,
                                                strobe0=1120e-9, stop=start + period)
        parts.append((time, columns))
    start = first + 3 * period
    time, columns, _ = waveforms.conversion(start, top=1.2 - 0.992, slope=1e-3, threshold=1.2 - 1040.4e-3,
                                            strobe0=1120e-9, stop=start + 1840e-9)
    parts.append((time, columns))
    time = np.concatenate([part[0] for part in parts])
    columns = {name: np.concatenate([part[1][name] for part in parts]) for name in NAMES}
    columns["az"] = np.where(((time > first) & (time < first + 640e-9))
                             | ((time > start + 1e-9) & (time < start + 640e-9)), 1.8, 0.0)
    release = start + 640e-9
    settling = np.exp(-np.clip(time - release - 100e-9, 0, None) / 10e-9)
    columns["bpp"] = np.where(time < release + 100e-9, 0.7, 1.2 + 0.1 * settling)
    # 30 uA from az rising to en rising (1110 ns), 20 uA while counting
    columns["idd"] = np.where(time < first + 1110e-9, 30e-6, 20e-6)
    waveforms.write(tmp_path / "conversions.txt", time, columns, NAMES + ["az", "bpp", "idd"])
    setup = "setup vdd 1.8 vref 1.2 period 1.9e-6 first 3e-8"
    if release_clocks is not None:
        setup += f" release {release_clocks}"
    lines = [setup] + [f"conversion ideal {ideal}" for ideal in ideals + [1040.4]]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")


def test_convert_known_codes(tmp_path, capsys):
    write_conversions(tmp_path)
    convert.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "code = 100\nhalf = 1\ncode_err_lsb = -0.30\nvalue11 = 201\nvalue11_err_counts = 0.40" in out
    assert "code = 501\nhalf = 0\ncode_err_lsb = 0.40\nvalue11 = 1002\nvalue11_err_counts = 0.80" in out
    assert "code = 900\nhalf = 1\ncode_err_lsb = -0.40\nvalue11 = 1801\nvalue11_err_counts = 0.20" in out
    assert out.count("code_err_lsb") == 3
    assert "idd_ua = 20.51" in out
    assert "window_start = 992\nsat_code = 1023\nsat_half = 1" in out
    assert "release_used_ns = 169.1" in out
    assert "release_margin = 2.36" in out


@pytest.mark.parametrize("release_clocks", [19, 21, 24])
def test_convert_release_phase_against_the_waveform_fails(tmp_path, release_clocks):
    write_conversions(tmp_path, release_clocks)
    with pytest.raises(measure.MeasureError, match="strobe 0 came 1110 ns after az rose"):
        convert.main(str(tmp_path))


def test_convert_without_release_phase_fails(tmp_path):
    write_conversions(tmp_path, None)
    with pytest.raises(measure.MeasureError, match="no release phase"):
        convert.main(str(tmp_path))


# Window against full ramp

def test_fullramp_known_codes(tmp_path, capsys):
    ideal = 1000.4
    first, full = 30e-9, 1930e-9
    threshold = 1.2 - ideal * 1e-3
    window, window_columns, _ = waveforms.conversion(first, top=1.2 - 0.984, slope=1e-3, threshold=threshold,
                                                     strobe0=1120e-9, stop=full)
    whole, whole_columns, _ = waveforms.conversion(full, top=1.2, slope=1e-3, threshold=threshold - 2e-3,
                                                   strobe0=1120e-9, stop=full + 22000e-9)
    time = np.concatenate([window, whole])
    columns = {name: np.concatenate([window_columns[name], whole_columns[name]]) for name in NAMES}
    waveforms.write(tmp_path / "conversions.txt", time, columns, NAMES)
    (tmp_path / "run.log").write_text(f"setup vdd 1.8 ideal {ideal} first 3e-8 full 1.93e-6\n")
    fullramp.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "window_start = 984\nwindow_code = 1000\nfull_code = 1002" in out
    assert "full_err_lsb = 1.60" in out
    assert "code_diff = 2" in out


def test_fullramp_without_its_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        fullramp.main(str(tmp_path))
