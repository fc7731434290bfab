"""Error model of the Autsac channel's staggered auto-zero."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "measure"))
import autsac_measure as measure

BOLTZMANN = 1.380649e-23
LSB = 1e-3
CLOCK = 20e-9
CODES = 8
FULL_SCALE = 1024


class ModelError(Exception):
    pass


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise ModelError(f"{at * 1e9:.2f} ns lies outside the record, {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    return float(np.interp(at, time, value))


def first_crossing(time, value, level, edge):
    found = measure.crossings(time, value, level, edge)
    if len(found) == 0:
        raise ModelError(f"no {'rising' if edge > 0 else 'falling'} crossing of {level:.4g}")
    return float(found[0])


# Release times

def release_times(frame, vdd):
    """TZ1, TZ2 and TZ3 of one frame, where azb1, azb2 and azb3 cross half of vdd."""
    return tuple(first_crossing(frame["time"], frame[name], 0.5 * vdd, +1) for name in ("azb1", "azb2", "azb3"))


# Step responses

class Response:
    """A step response per unit input, from the step's time on."""

    def __init__(self, time, value, start, final):
        keep = time >= start
        self.time = time[keep] - start
        self.value = value[keep]
        self.final = final

    def at(self, delay):
        if delay < 0:
            return 0.0
        if delay > self.time[-1]:
            return self.final
        return float(np.interp(delay, self.time, self.value))


def difference(frame, base, name):
    if len(frame["time"]) != len(base["time"]) or np.any(np.abs(frame["time"] - base["time"]) > 1e-15):
        raise ModelError("frames on different time points cannot be subtracted")
    return frame[name] - base[name]


class Chain:
    """Gains, couplings and release responses of the three stages at one corner.

    held is the stage-2 input error that stage 2 would hold if it were released a given time after a
    unit step on the stage-1 input (the test step, with stage 2 in auto-zero): the part of stage 1's
    response that stage 2's auto-zero has not yet cancelled, g2 + kc1 (A1 - o1). passed is the
    stage-3 input error that stage 3 would hold if it were released a given time after a unit step
    on the stage-1 input with stages 1 and 2 released, g3 + kc2 (o2(end) - o2).
    """

    def __init__(self, gains, stage1_az, stage2_az, step_time, pixel_step_time, stage2_end, stage3_end):
        self.a1, self.kc1, self.a2, self.kc2, self.alpha = gains
        time = stage1_az["time"]
        step = value_at(time, stage1_az["g1"], stage2_end)
        if abs(step) < 1e-4:
            raise ModelError(f"the test step moved the stage-1 input by {step * 1e3:.3f} mV")
        self.step = step
        o1 = stage1_az["o1"] / step
        g2 = stage1_az["g2"] / step
        a1 = value_at(time, o1, stage2_end)
        self.o1 = Response(time, o1, step_time, a1)
        self.g2 = Response(time, g2, step_time, 0.0)
        self.held = Response(time, g2 + self.kc1 * (a1 - o1), step_time, 0.0)

        time = stage2_az["time"]
        pixel = value_at(time, stage2_az["g1"], stage3_end)
        if abs(pixel) < 1e-4:
            raise ModelError(f"the pixel step moved the stage-1 input by {pixel * 1e3:.3f} mV")
        o2 = stage2_az["o2"] / pixel
        g3 = stage2_az["g3"] / pixel
        o2_end = value_at(time, o2, stage3_end)
        self.a1_released = value_at(time, stage2_az["o1"] / pixel, stage3_end)
        self.passed = Response(time, g3 + self.kc2 * (o2_end - o2), pixel_step_time, 0.0)
        self.passed_before = self.kc2 * o2_end

    @property
    def stage2_share(self):
        """Stage 2's gain into stage 3 over stage 1's into stage 2, for stage 2's own responses."""
        return self.a2 * self.kc2 / (self.a1 * self.kc1)

    @property
    def gain(self):
        """Stage-1 input to stage-3 input, all stages released."""
        return self.a1 * self.kc1 * self.a2 * self.kc2

    def stage3_error(self, held_delay, passed_delay):
        """Stage-3 input error per unit stage-1 input step, stage 2 released held_delay after the
        step and stage 3 passed_delay after stage 2.

        Stage 2 holds the uncancelled part of stage 1's response (eq. 2.99, settling shorter than the
        delay). What it held already, the part of g2 that its auto-zero had not yet pulled back, is a
        step on its input at its release, which stage 3's auto-zero cancels as stage 2's own response
        settles. The rest of stage 1's response reaches stage 2 after its release, with stage 2's
        input then floating, so it follows the response with stages 1 and 2 released.
        """
        held_now = self.g2.at(held_delay)
        remaining = self.o1.final - self.o1.at(held_delay)
        held_part = held_now * self.stage2_share * self.held_or_start(passed_delay)
        late_part = remaining / self.a1_released * self.passed_at(passed_delay)
        return held_part + late_part

    def held_or_start(self, delay):
        if delay < 0:
            return self.kc1 * self.o1.final
        return self.held.at(delay)

    def passed_at(self, delay):
        if delay < 0:
            return self.passed_before
        return self.passed.at(delay)

    def input_referred(self, stage3_error):
        """A stage-3 input error referred to the pixel input."""
        return -stage3_error / (self.gain * self.alpha)


# Residual offset against the delay code

def test_step_residue(chain, test_step, times, lag):
    """Threshold shift of the test step on TZ1, referred to the pixel input.

    times are TZ1, TZ2 and TZ3 of the code, lag the test step's fall after TZ1.
    """
    tz1, tz2, tz3 = times
    error = chain.stage3_error(tz2 - tz1 - lag, tz3 - tz2)
    return chain.input_referred(test_step * error)


def injection_residue(chain, injected, times):
    """Offset from the switch charge of each stage, referred to the pixel input.

    injected holds E1, E2 and E3, the step that each stage's own switch leaves on its input (eq. 2.90
    to 2.93). E1 is cancelled by stage 2 and again by stage 3, E2 by stage 3 alone, and E3 is only
    divided by the gain ahead of it (eq. 2.95).
    """
    tz1, tz2, tz3 = times
    e1, e2, e3 = injected
    error = e1 * chain.stage3_error(tz2 - tz1, tz3 - tz2)
    error += e2 * chain.stage2_share * chain.held_or_start(tz3 - tz2)
    error += e3
    return chain.input_referred(error)


# Static transfer

def sweep_gain(x, y, span):
    """Slope of y against x over |x| within span, from a sweep down and up whose lag cancels."""
    near = np.abs(x) <= span
    if np.count_nonzero(near) < 10:
        raise ModelError("too few sweep points near the balance point")
    slope, _ = np.polyfit(x[near], y[near], 1)
    return float(slope)


# Leakage droop

def droop(leak, ramp_time, pixel_cap, coupling_cap, chain):
    """Input-referred change of the held inputs over one ramp.

    A current I into a held input changes it by I t / C. Referred to the pixel, a stage-1 input
    divides by alpha = Cpix / C_g1, a stage-2 input also by A1 kc1 = A1 Cc / C_g2, so the node
    capacitances drop out and only Cpix and Cc remain.
    """
    stage1 = leak * ramp_time / pixel_cap
    stage2 = leak * ramp_time / (coupling_cap * chain.a1 * chain.alpha)
    stage3 = leak * ramp_time / (coupling_cap * chain.a1 * chain.kc1 * chain.a2 * chain.alpha)
    return stage1, stage2, stage3


# Full-ramp conversion

def ramp_position(levels, ramp_start, lag, droop_rate, delay, period=CLOCK, lsb=LSB):
    """Where each pixel level decides on a full ramp, in clock periods from strobe 0 at its start.

    The ramp falls one LSB a period. The input decides when the ramp, lagging by lag(level) through
    the sampler, crosses the pixel level moved by the droop accrued since the ramp's start
    (droop_rate in volts a second), and the decision is latched at the first strobe at least delay
    later, so the code is this position rounded up.
    """
    levels = np.asarray(levels, dtype=float)
    slope = lsb / period
    crossing = (ramp_start - levels) / slope
    crossing = crossing + lag(levels) / slope
    crossing = crossing + droop_rate * crossing / slope
    return (crossing + delay) / period


def ramp_codes(position):
    return np.clip(np.ceil(position - 1e-9), 0, FULL_SCALE - 1).astype(int)


def linearity(levels, position, lsb=LSB):
    """INL and DNL in LSB from the transition levels of a sweep of the input.

    Code k is reached where the position passes k - 1. INL is taken against the line through the
    first and last transitions, and DNL is each code's width over the mean width, less one.
    """
    levels = np.asarray(levels, dtype=float)
    position = np.asarray(position, dtype=float)
    order = np.argsort(-levels)
    levels, position = levels[order], position[order]
    if np.any(np.diff(position) < 0):
        raise ModelError("the decision moves earlier as the input falls")
    first, last = int(np.ceil(position[0])) + 1, int(np.floor(position[-1]))
    if last - first < 2:
        raise ModelError("the sweep spans fewer than three transitions")
    transitions = np.interp(np.arange(first, last + 1) - 1.0, position, levels)
    widths = -np.diff(transitions)
    mean_width = (transitions[0] - transitions[-1]) / (len(transitions) - 1)
    line = transitions[0] - mean_width * np.arange(len(transitions))
    inl = (line - transitions) / mean_width
    dnl = widths / mean_width - 1
    return inl, dnl, mean_width / lsb


# Noise estimate

def ktc_noise(temperature_c, pixel_cap, alpha):
    """kT/C of both stage-1 inputs referred to the pixel, 2 kT / (alpha Cpix)."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(2 * kt / (alpha * pixel_cap))


def input_noise(stage_noise, temperature_c, pixel_cap, alpha):
    return math.sqrt(stage_noise ** 2 + ktc_noise(temperature_c, pixel_cap, alpha) ** 2)
