"""Synthetic bench outputs with known answers, written in the benches' own file formats."""

import numpy as np

VDD = 1.8
CLOCK = 20e-9
STEP = 0.1e-9


def clock(time):
    """50 MHz clock, rising at 10 ns + k x 20 ns, with 0.1 ns edges."""
    phase = np.mod(time - 10e-9, CLOCK)
    return np.where(phase < 10e-9, VDD, 0.0)


def conversion(start, top, slope, threshold, decision=3e-9, strobe0=1150e-9, stop=None, code=None, half=None):
    """One bench conversion: en from the falling edge before strobe 0, the ramp falling slope volts a
    clock from top, a strobe at each clock edge from strobe 0, and dout rising decision seconds after
    the first strobe at which the ramp lies below threshold. valid rises two clocks later with the code
    and half bits (the strobe's clock count and edge, unless code or half is given). Returns the time,
    the columns and that strobe's index in half clocks."""
    stop = stop if stop is not None else start + 3000e-9
    time = np.arange(start, stop, STEP)
    first = start + strobe0
    en = np.where(time >= first - 10e-9, VDD, 0.0)
    ramp = np.where(time < first, top, top - slope * (time - first) / CLOCK)
    strobe_levels = top - slope * np.arange(0, 8000) / 2
    below = np.nonzero(strobe_levels < threshold)[0]
    index = int(below[0])
    decided = first + index * CLOCK / 2 + decision
    dout = np.where(time >= decided, VDD, 0.0)
    valid = np.where(time >= first + (index // 2 + 2) * CLOCK + 1e-9, VDD, 0.0)
    stored = index // 2 if code is None else code
    stored_half = index % 2 if half is None else half
    bits = [np.full_like(time, VDD * ((stored >> bit) & 1)) for bit in range(9, -1, -1)]
    columns = {"clk": clock(time), "en": en, "dout": dout, "ramp": ramp, "valid": valid,
               "half": np.full_like(time, VDD * stored_half)}
    columns.update({f"c{bit}": values for bit, values in zip(range(9, -1, -1), bits)})
    return time, columns, index


def write(path, time, columns, names):
    """A wrdata file with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in range(len(time)):
            handle.write(" ".join(f"{value:.9e}" for value in [time[row]] + [columns[name][row] for name in names]))
            handle.write("\n")
