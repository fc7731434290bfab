"""Waveform readings of the Autsac channel benches."""

import math
import os
import sys

import numpy as np

LAST_CODE = 1023
WINDOW_LEAD = 16
WINDOW_COUNTS = 32
CLOCK = 20e-9

# DOUT is read this many clocks after each strobe, whichever edge: past the latch's slowest decision
# and before the next strobe half a clock later.
DECISION_READ = 0.4


class MeasureError(Exception):
    pass


def load(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    names = [name.lower() for name in header]
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column}")
        table[column] = data[:, names.index(column.lower())]
    if np.any(np.diff(table[columns[0]]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising (edge = +1) or falling (edge = -1)."""
    above = value > level
    if edge > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    return np.interp(at, time, value)


def strobes(time, clk, en, vdd):
    """Clock edges of either direction with en high, from the first rising one on.

    en moves at a falling edge, which the latch does not strobe with the new level, so a falling edge
    ahead of the first rising edge with en high is never a strobe.
    """
    rising = crossings(time, clk, vdd / 2, +1)
    falling = crossings(time, clk, vdd / 2, -1)
    rising = rising[sample(time, en, rising) > vdd / 2]
    if len(rising) == 0:
        return rising
    falling = falling[(falling > rising[0]) & (sample(time, en, falling) > vdd / 2)]
    return np.sort(np.concatenate((rising, falling)))


def first_one(time, dout, strobe_times, vdd, settle=DECISION_READ * CLOCK):
    """Index of the first strobe whose decision, read settle seconds after it, is 1."""
    if len(strobe_times) == 0:
        raise MeasureError("no strobe with en high")
    decisions = sample(time, dout, strobe_times + settle) > vdd / 2
    ones = np.nonzero(decisions)[0]
    if len(ones) == 0:
        raise MeasureError(f"no crossing in {len(strobe_times)} strobes")
    return int(ones[0])


def logic_code(time, bits, valid, vdd):
    """Word held by the control logic once valid has risen; bits are listed MSB first."""
    rises = crossings(time, valid, vdd / 2, +1)
    if len(rises) == 0:
        raise MeasureError("valid never rose")
    at = min(rises[0] + 2e-9, time[-1])
    code = 0
    for bit in bits:
        level = sample(time, bit, at)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError("code bit between levels")
        code = 2 * code + int(level > vdd / 2)
    return code


def window(table, start, stop):
    """Rows of a loaded table between two times."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("window outside the run")
    return {name: column[inside] for name, column in table.items()}


def threshold(table, vdd):
    """The ramp at the first strobe that returned 1, and that strobe's index in half counts.

    A reading whose first strobe already returns 1, or that never crosses, is an error, so that a
    window's end is never reported as a threshold.
    """
    time = table["time"]
    edges = strobes(time, table["clk"], table["en"], vdd)
    index = first_one(time, table["dout"], edges, vdd)
    if index == 0:
        raise MeasureError("first strobe already returned 1 (reading pinned at window start)")
    return index, float(sample(time, table["ramp"], edges[index]))


def window_start(ideal):
    """First code k0 of the window about an ideal code, clipped so that the window lies inside the ramp."""
    return min(max(math.floor(ideal) - WINDOW_LEAD, 0), LAST_CODE + 1 - WINDOW_COUNTS)


def window_code(path, vdd, start, stop, first_code):
    """11-bit value (2 code + half) of a conversion whose ramp starts at first_code: twice first_code
    plus the half count of the first strobe that returned 1, saturated at 2047 as the counter is.

    Strobes past the falling one of code 1023 count as no crossing. No crossing reads 2047 only when the
    strobes reach that last one, and a first strobe that already returned 1 is an error unless the ramp
    starts at VREF. Where the value lies inside the range, the code and half bit that the logic stored
    must equal the strobe count.
    """
    bits = [f"c{index}" for index in range(9, -1, -1)]
    table = window(load(path, ["time", "clk", "en", "dout", "ramp", "valid", "half"] + bits), start, stop)
    time = table["time"]
    edges = strobes(time, table["clk"], table["en"], vdd)
    last = 2 * (LAST_CODE - first_code) + 1
    if len(edges) == 0:
        raise MeasureError("no strobe with en high")
    decisions = sample(time, table["dout"], edges[:last + 1] + DECISION_READ * CLOCK) > vdd / 2
    ones = np.nonzero(decisions)[0]
    if len(ones) == 0:
        if len(edges) <= last:
            raise MeasureError(f"no crossing in {len(edges)} strobes from code {first_code}")
        return 2 * LAST_CODE + 1
    index = int(ones[0])
    if index == 0 and first_code > 0:
        raise MeasureError(f"first strobe already returned 1 (window from code {first_code} starts past the input)")
    stored = logic_code(time, [table[bit] for bit in bits + ["half"]], table["valid"], vdd)
    if stored != index:
        raise MeasureError(f"logic stored code {stored // 2} half {stored % 2}, "
                           f"latch first returned 1 at strobe {index // 2} {'falling' if index % 2 else 'rising'}")
    return 2 * first_code + index


def phase_edges(path, vdd, start, stop):
    """Times at which az and en first rise between start and stop: the start of auto-zero and strobe
    0's enable."""
    table = window(load(path, ["time", "az", "en"]), start, stop)
    found = []
    for name in ("az", "en"):
        rises = crossings(table["time"], table[name], vdd / 2, +1)
        if len(rises) == 0:
            raise MeasureError(f"{name} never rose between {start:.3g} s and {stop:.3g} s")
        found.append(float(rises[0]))
    if found[1] <= found[0]:
        raise MeasureError("en rose before az")
    return found[0], found[1]


def release_time(path, vdd, start, stop, tolerance):
    """Time from az falling after start to bpp settling within tolerance of its value at stop."""
    table = load(path, ["time", "az", "bpp"])
    time = table["time"]
    falls = crossings(time, table["az"], vdd / 2, -1)
    falls = falls[(falls > start) & (falls < stop)]
    if len(falls) == 0:
        raise MeasureError("az never fell")
    inside = time >= falls[0]
    settled = settle_time(time[inside], table["bpp"][inside], stop, tolerance)
    used = settled - falls[0]
    if used <= 0:
        raise MeasureError("bpp settled before auto-zero ended")
    return used


def mean_current(path, start, stop):
    """Mean of the supply current column between two times."""
    table = load(path, ["time", "idd"])
    time, current = table["time"], table["idd"]
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("averaging window outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points) / (stop - start))


def fail(message):
    print(f"measure error: {message}", file=sys.stderr)
    sys.exit(1)


def settle_time(time, value, final_time, tolerance):
    """Last time before final_time at which value lies further than tolerance from its value there."""
    if not (time[0] < final_time <= time[-1]):
        raise MeasureError("settling reference outside the run")
    final = sample(time, value, final_time)
    early = time < final_time
    outside = np.nonzero(early & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return float(time[0])
    return float(time[outside[-1] + 1])


def setup_words(log_path, tag):
    """Fields of the lines that the deck echoed as 'TAG key value key value ...', as strings."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    found = []
    with open(log_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] != tag:
                continue
            if len(fields) % 2 != 1:
                raise MeasureError(f"{log_path}: odd setup line {line.strip()!r}")
            found.append({fields[i]: fields[i + 1] for i in range(1, len(fields), 2)})
    if not found:
        raise MeasureError(f"{log_path}: no '{tag}' line")
    return found


def setup_lines(log_path, tag):
    """Setup lines as numbers."""
    found = []
    for words in setup_words(log_path, tag):
        try:
            found.append({key: float(value) for key, value in words.items()})
        except ValueError:
            raise MeasureError(f"{log_path}: setup value not a number in {words}")
    return found
