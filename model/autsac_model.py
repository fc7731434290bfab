"""Error model of the Autsac channel's staggered auto-zero."""

import math
import os
import sys

import numpy as np
from scipy import optimize, signal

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


def difference(frame, base, name):
    if len(frame["time"]) != len(base["time"]) or np.any(np.abs(frame["time"] - base["time"]) > 1e-15):
        raise ModelError("frames on different time points cannot be subtracted")
    return frame[name] - base[name]


# Stages and their fits

NS = 1e-9
FIT_RMS = 0.02
FIT_POINTS = 20


class Stage:
    """One gain stage released, its output o driven by its input g:

        tau do/dt = A g - o + tau (f dg/dt + c dg_next/dt)

    A is the stage's gain and tau its pole. f is the feedthrough of the pair's gate-drain
    capacitance and c the share of the output's capacitance that is Cc to the next stage's input, so
    the next input's motion loads the output (eq. 2.91 with its settling).
    """

    def __init__(self, gain, tau, feedthrough=0.0, coupling=0.0):
        self.gain, self.tau, self.feedthrough, self.coupling = gain, tau, feedthrough, coupling

    def output(self, time, g, g_next):
        return first_order(time, g, self.gain, self.feedthrough, self.tau) + \
            first_order(time, g_next, 0.0, self.coupling, self.tau)


class AutoZero:
    """The input g of a stage in auto-zero, moved by the output o before it through Cc and pulled
    back by its own switch:

        dg/dt = k do/dt - g / tau
    """

    def __init__(self, gain, tau):
        self.gain, self.tau = gain, tau

    def input(self, time, o):
        return first_order(time, o, 0.0, self.gain, self.tau)


def first_order(time, u, gain, feedthrough, tau):
    """y of tau dy/dt = gain u - y + tau feedthrough du/dt, from rest."""
    system = signal.StateSpace([[-1.0 / tau]], [[1.0 / tau]], [[gain - feedthrough]], [[feedthrough]])
    return signal.lsim(system, u, time)[1]


def check_record(time, *columns):
    if len(time) < FIT_POINTS:
        raise ModelError(f"a fit needs at least {FIT_POINTS} points, the record has {len(time)}")
    for column in columns:
        if not np.all(np.isfinite(column)):
            raise ModelError("a fit record holds a value that is not a number")


def fitted(result, what):
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > FIT_RMS:
        raise ModelError(f"{what}: the fit did not converge (rms {rms * 100:.2f} % of the record's peak)")
    return rms


def fit_stage(records, start_tau=5 * NS):
    """Gain, pole, feedthrough and coupling of a stage from records of (time, g, g_next, o), each
    from its own start and at rest there. Every record weighs by its own peak."""
    for record in records:
        check_record(*record)

    def error(p):
        stage = Stage(p[0], math.exp(p[1]) * NS, p[3], p[2])
        return np.concatenate([(stage.output(time, g, g_next) - o) / np.max(np.abs(o))
                               for time, g, g_next, o in records])

    result = optimize.least_squares(error, [5.0, math.log(start_tau / NS), 0.5, 0.0],
                                    bounds=([0.0, math.log(0.01), 0.0, -1.0], [100.0, math.log(1000.0), 1.0, 1.0]))
    rms = fitted(result, "stage")
    gain, log_tau, coupling, feedthrough = result.x
    return Stage(gain, math.exp(log_tau) * NS, feedthrough, coupling), rms


def fit_autozero(time, o, g, start_tau=2 * NS):
    """Gain and pole of an auto-zero loop from its input g under the output o before it."""
    check_record(time, o, g)

    def error(p):
        return (AutoZero(p[0], math.exp(p[1]) * NS).input(time, o) - g) / np.max(np.abs(g))

    result = optimize.least_squares(error, [0.5, math.log(start_tau / NS)],
                                    bounds=([0.0, math.log(0.01)], [2.0, math.log(1000.0)]))
    rms = fitted(result, "auto-zero loop")
    return AutoZero(result.x[0], math.exp(result.x[1]) * NS), rms


def fit_coupling(o_before, o_after, g):
    """kc and m of a floating input, g = kc o_before + m o_after, from charge conservation."""
    check_record(g, o_before, o_after, g)
    (kc, miller), *_ = np.linalg.lstsq(np.column_stack([o_before, o_after]), g, rcond=None)
    return float(kc), float(miller)


def release_push(stage, time, g, o, g_next, at, span):
    """The push on a stage's output per unit of that output when the next stage is released at
    time at: what the stage's own equation leaves unexplained, tau do/dt - A g + o - tau (f dg/dt +
    c dg_next/dt), over o(at), from at on for span."""
    keep = (time >= at) & (time <= at + span)
    check_record(time[keep], g[keep], o[keep], g_next[keep])
    time, g, o, g_next = time[keep], g[keep], o[keep], g_next[keep]
    if abs(o[0]) < 1e-4:
        raise ModelError(f"the stage output at the release is {o[0] * 1e3:.3f} mV, too small to scale by")
    rate = lambda value: np.gradient(value, time)
    unexplained = stage.tau * rate(o) - stage.gain * g + o - stage.tau * (stage.feedthrough * rate(g) + stage.coupling * rate(g_next))
    return time - at, unexplained / o[0]


# The cascade through its releases

class Chain:
    """Stages 1 and 2, the auto-zero loops of stages 2 and 3 and the couplings between them at one
    corner, with the static gains near balance from the slow sweep.

    Stage 1 is released before the error reaches it. Until TZ2 stage 2 is in auto-zero and takes up
    stage 1's response on its switch. From TZ2 its input floats, g2 = held + kc1 o1 + m2 o2, and
    stage 2 amplifies what stage 1 has still to do, carried on from the state of o1 and g2 at TZ2,
    while stage 3's auto-zero takes up stage 2's response. What stage 3 holds at TZ3, and what
    stage 2 has still to do then, stay on its input (eq. 2.99, settling longer than the delay).
    release is the push on o1, per unit of o1, that the block run shows when stage 2 is released and
    that stage 1's own equation does not explain, from the time of the release on.
    """

    def __init__(self, stage1, autozero2, coupling, stage2, autozero3, release, gains, step_shape, step):
        self.stage1, self.autozero2, self.stage2, self.autozero3 = stage1, autozero2, stage2, autozero3
        self.kc1_floating, self.m2 = coupling
        self.release = release
        self.a1, self.kc1, self.a2, self.kc2, self.alpha = gains
        self.step_shape = step_shape
        if abs(step) < 1e-4:
            raise ModelError(f"the test step moved the stage-1 input by {step * 1e3:.3f} mV")
        self.step = step

    @property
    def gain(self):
        """Stage-1 input to stage-3 input, all stages released."""
        return self.a1 * self.kc1 * self.a2 * self.kc2

    def before_release(self, duration, dt, start=(0.0, 0.0), g1=None):
        """o1, g2 and g1 at TZ2, duration after a start with stage 2 in auto-zero: from rest under a
        unit test step on g1 (step_shape) by default, or from start with g1 held.

        States o1 and g2 under inputs g1 and dg1/dt:
            tau1 do1/dt - tau1 c1 dg2/dt = A1 g1 - o1 + tau1 f1 dg1/dt
            dg2/dt - kz2 do1/dt = -g2 / tauz2
        """
        s1, z2 = self.stage1, self.autozero2
        time = np.arange(int(round(max(duration, 0.0) / dt)) + 1) * dt
        held = np.interp(time, *self.step_shape) if g1 is None else np.full_like(time, g1)
        if len(time) < 2:
            return start[0], start[1], float(held[0])
        mass = np.array([[s1.tau, -s1.tau * s1.coupling], [-z2.gain, 1.0]])
        drive = np.array([[-1.0, 0.0], [0.0, -1.0 / z2.tau]])
        inputs = np.array([[s1.gain, s1.tau * s1.feedthrough], [0.0, 0.0]])
        states = simulate(mass, drive, inputs, time, np.column_stack([held, np.gradient(held, time)]), list(start))
        return float(states[-1, 0]), float(states[-1, 1]), float(held[-1])

    def after_release(self, start, g1, duration, dt, pushed=0.0):
        """o1, g2, o2 and g3 duration after start (their values as stage 2 is released), g1 held,
        stage 3 in auto-zero, with the release push on o1 scaled by pushed.

        States o1, g2, o2 and g3:
            tau1 do1/dt - tau1 c1 dg2/dt = A1 g1 - o1 + r(t) o1(TZ2)
            dg2/dt - kc1 do1/dt - m2 do2/dt = 0
            tau2 do2/dt - tau2 f2 dg2/dt - tau2 c2 dg3/dt = A2 g2 - o2
            dg3/dt - kz3 do2/dt = -g3 / tauz3
        """
        s1, s2, z3 = self.stage1, self.stage2, self.autozero3
        time = np.arange(int(round(max(duration, 0.0) / dt)) + 1) * dt
        if len(time) < 2:
            return np.array(start, dtype=float)
        mass = np.array([[s1.tau, -s1.tau * s1.coupling, 0.0, 0.0],
                         [-self.kc1_floating, 1.0, -self.m2, 0.0],
                         [0.0, -s2.tau * s2.feedthrough, s2.tau, -s2.tau * s2.coupling],
                         [0.0, 0.0, -z3.gain, 1.0]])
        drive = np.array([[-1.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0],
                          [0.0, s2.gain, -1.0, 0.0], [0.0, 0.0, 0.0, -1.0 / z3.tau]])
        inputs = np.array([[s1.gain, 1.0], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]])
        push = pushed * np.interp(time, *self.release, left=0.0, right=0.0)
        states = simulate(mass, drive, inputs, time, np.column_stack([np.full_like(time, g1), push]), list(start))
        return states[-1]

    def kept(self, state, g1):
        """What stage 3 keeps on its input once released with state = o1, g2, o2, g3.

        Stage 2's final output follows from what its floating input conserves,
        o2(end) = A2 (g2 - kc1 o1 - m2 o2 + kc1 A1 g1) / (1 - A2 m2), and stage 3 keeps
        g3 + kc2 (o2(end) - o2).
        """
        o1, g2, o2, g3 = state
        held = g2 - self.kc1_floating * o1 - self.m2 * o2
        o2_end = self.stage2.gain * (held + self.kc1_floating * self.stage1.gain * g1) / (1 - self.stage2.gain * self.m2)
        return g3 + self.kc2 * (o2_end - o2)

    def stage3_error(self, held_delay, passed_delay, dt=0.02 * NS):
        """Stage-3 input error for a unit step on g1, stage 2 released held_delay after it and stage 3
        passed_delay after stage 2."""
        o1, g2, g1 = self.before_release(held_delay, dt)
        state = self.after_release((o1, g2, 0.0, 0.0), g1, passed_delay, dt, pushed=o1)
        return self.kept(state, g1)

    def input_referred(self, stage3_error):
        """A stage-3 input error referred to the pixel input."""
        return -stage3_error / (self.gain * self.alpha)


def simulate(mass, drive, inputs, time, values, start):
    """States x of mass dx/dt = drive x + inputs u over time, from start."""
    solve = np.linalg.solve(mass, np.hstack([drive, inputs]))
    size = len(mass)
    system = signal.StateSpace(solve[:, :size], solve[:, size:], np.eye(size), np.zeros((size, inputs.shape[1])))
    return signal.lsim(system, values, time, X0=start)[2]


# Residual offset against the delay code

def test_step_residue(chain, test_step, times, lag):
    """Threshold shift of the test step on TZ1, referred to the pixel input.

    times are TZ1, TZ2 and TZ3 of the code, lag the start of the test step's record after TZ1.
    """
    tz1, tz2, tz3 = times
    error = chain.stage3_error(tz2 - tz1 - lag, tz3 - tz2)
    return chain.input_referred(test_step * error)


class Injection:
    """What the switches' edges leave on the chain at the default code, with no test step.

    Each release steps its own stage input (E1 to E3, eq. 2.90 to 2.93) and, through the switch
    lines, kicks the outputs around it. after_tz1 is o1 and g2 once stage 1's switch is off, g1 the
    input that it holds, at_tz2 the jumps of o1, g2, o2 and g3 over stage 2's release, and e3 what
    stage 3's release leaves on its input, g3 less kc2 times its kick on o2.
    """

    def __init__(self, after_tz1, g1, at_tz2, e3):
        self.after_tz1, self.g1, self.at_tz2, self.e3 = after_tz1, g1, at_tz2, e3


EDGE_BEFORE = 0.3 * NS
EDGE_AFTER = 1.0 * NS


def injection_residue(chain, injection, times, dt=0.02 * NS):
    """Offset from the switch charge of each stage, referred to the pixel input.

    The state after stage 1's edge settles until stage 2's edge, takes its jumps, and settles until
    stage 3's edge. What stage 2 has not cancelled by then stays (eq. 2.99), and stage 3's own step
    is only divided by the gain ahead of it (eq. 2.95).
    """
    tz1, tz2, tz3 = times
    o1, g2, g1 = chain.before_release(tz2 - EDGE_BEFORE - tz1 - EDGE_AFTER, dt, injection.after_tz1, injection.g1)
    jump_o1, jump_g2, jump_o2, jump_g3 = injection.at_tz2
    state = (o1 + jump_o1, g2 + jump_g2, jump_o2, jump_g3)
    state = chain.after_release(state, g1, tz3 - EDGE_BEFORE - tz2 - EDGE_AFTER, dt)
    return chain.input_referred(chain.kept(state, g1) + injection.e3)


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
