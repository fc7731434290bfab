import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import autsac_model as model
import bench

DT = 0.1e-9
TIME = np.arange(0, 400e-9, DT)


def frame(**columns):
    table = {"time": TIME}
    for name in ("azb1", "azb2", "azb3", "tstep", "bpp", "ramp", "g1", "o1", "g2", "o2", "g3", "o3"):
        table[name] = columns.get(name, np.zeros_like(TIME))
    return table


def after(start, tau):
    """1 - exp(-(t - start) / tau) from start on, 0 before."""
    return np.where(TIME >= start, 1 - np.exp(-(TIME - start) / tau), 0.0)


NS = 1e-9


def one_pole_chain(tau1=10 * NS, tau2=10 * NS, step=-5e-3, a1=8.0, kc=0.75, a2=8.0, alpha=0.25):
    """Stages of one pole each, no couplings, and auto-zero loops that cancel at once."""
    instant = model.AutoZero(kc, 0.01 * NS)
    still = (np.array([0.0, 1e-6]), np.zeros(2))
    step_shape = (TIME, np.ones_like(TIME))
    return model.Chain(model.Stage(a1, tau1), instant, (kc, 0.0), model.Stage(a2, tau2), instant, still,
                       (a1, kc, a2, kc, alpha), step_shape, step)


def cascade_residue(tau1, tau2, held, passed):
    """Residue of a unit step through two one-pole stages, per -E / alpha.

    Stage 1 has exp(-t2 / tau1) of its response to go at TZ2, which passes through both poles, and
    stage 3 keeps what the cascade still has to do at TZ3."""
    cascade = (tau1 * math.exp(-passed / tau1) - tau2 * math.exp(-passed / tau2)) / (tau1 - tau2)
    return math.exp(-held / tau1) * cascade


# Residue of the test step

@pytest.mark.parametrize("tau1, tau2", [(10 * NS, 5 * NS), (5 * NS, 10 * NS)])
def test_two_pole_cascade_has_known_residue(tau1, tau2):
    chain = one_pole_chain(tau1, tau2)
    times = (0.0, 10 * NS, 25 * NS)
    residue = model.test_step_residue(chain, chain.step, times, 0.0)
    # -step / alpha = 20 mV
    assert residue == pytest.approx(20e-3 * cascade_residue(tau1, tau2, 10 * NS, 15 * NS), rel=0.02)


def test_residue_falls_with_the_delay():
    chain = one_pole_chain()
    short = model.test_step_residue(chain, chain.step, (0.0, 10 * NS, 20 * NS), 0.0)
    long = model.test_step_residue(chain, chain.step, (0.0, 40 * NS, 80 * NS), 0.0)
    assert long < short / 100


def test_step_frozen_at_once_is_not_cancelled():
    chain = one_pole_chain()
    residue = model.test_step_residue(chain, chain.step, (0.0, 0.0, 0.0), 0.0)
    assert residue == pytest.approx(20e-3, rel=0.02)


def test_residue_keeps_the_sign_of_the_step():
    rising = one_pole_chain(step=5e-3)
    falling = one_pole_chain(step=-5e-3)
    times = (0.0, 10 * NS, 20 * NS)
    up = model.test_step_residue(rising, rising.step, times, 0.0)
    down = model.test_step_residue(falling, falling.step, times, 0.0)
    assert up == pytest.approx(-down, rel=1e-6)
    assert down > 0


def test_push_at_release_moves_the_late_part():
    chain = one_pole_chain()
    times = (0.0, 10 * NS, 25 * NS)
    plain = model.test_step_residue(chain, chain.step, times, 0.0)
    # the load steps by a tenth at the release and recovers over 5 ns
    chain.release = (TIME, -0.1 * np.exp(-TIME / (5 * NS)))
    slowed = model.test_step_residue(chain, chain.step, times, 0.0)
    chain.release = (TIME, 0.1 * np.exp(-TIME / (5 * NS)))
    hastened = model.test_step_residue(chain, chain.step, times, 0.0)
    assert slowed > plain * 1.02
    assert slowed - plain == pytest.approx(plain - hastened, rel=1e-6)


def injection(after_tz1=(0.0, 0.0), g1=0.0, at_tz2=(0.0, 0.0, 0.0, 0.0), e3=0.0):
    return model.Injection(after_tz1, g1, at_tz2, e3)


def test_no_injection_no_offset():
    chain = one_pole_chain()
    assert model.injection_residue(chain, injection(), (0.0, 10 * NS, 20 * NS)) == 0.0


def test_stage3_injection_is_divided_by_the_gain():
    chain = one_pole_chain()
    offset = model.injection_residue(chain, injection(e3=36e-3), (0.0, 10 * NS, 20 * NS))
    assert offset == pytest.approx(-36e-3 / (8 * 0.75 * 8 * 0.75 * 0.25), rel=1e-6)


def test_stage2_injection_is_cancelled_by_stage3():
    chain = one_pole_chain()
    edges = model.EDGE_BEFORE + model.EDGE_AFTER
    early = model.injection_residue(chain, injection(at_tz2=(0.0, 1e-3, 0.0, 0.0)), (0.0, 10 * NS, 10 * NS + edges))
    late = model.injection_residue(chain, injection(at_tz2=(0.0, 1e-3, 0.0, 0.0)), (0.0, 10 * NS, 40 * NS + edges))
    # frozen at once, E2 reaches the pixel divided by A1 kc alpha, and stage 2 settles with its pole
    assert early == pytest.approx(-1e-3 / (8 * 0.75 * 0.25), rel=0.02)
    assert late == pytest.approx(early * math.exp(-3.0), rel=0.03)


def test_kick_on_stage1_output_decays_before_a_late_release():
    # a kick on o1 decays with stage 1's pole, so stage 2 keeps exp(-t2 / tau1) of it
    chain = one_pole_chain()
    edges = model.EDGE_BEFORE + model.EDGE_AFTER
    times = (0.0, 20 * NS + edges, 20 * NS + 2 * edges)
    offset = model.injection_residue(chain, injection(after_tz1=(10e-3, 0.0)), times)
    held = -10e-3 * math.exp(-2.0) * 0.75 / (8 * 0.75 * 0.25)
    assert offset == pytest.approx(-held, rel=0.03)


def test_held_stage1_input_is_amplified_when_frozen():
    chain = one_pole_chain()
    edges = model.EDGE_BEFORE + model.EDGE_AFTER
    offset = model.injection_residue(chain, injection(g1=1e-3), (0.0, edges, 2 * edges))
    assert offset == pytest.approx(-1e-3 / 0.25, rel=0.02)


def test_tiny_test_step_fails():
    with pytest.raises(model.ModelError):
        one_pole_chain(step=1e-6)


# Fits

FIT_TIME = np.arange(0, 120 * NS, 0.1 * NS)


def az_record(gain, tau, kz, tau_z):
    """o1 and g2 of a one-pole stage with the next stage's auto-zero loop, for a unit step."""
    t = FIT_TIME
    o1 = gain * (1 - np.exp(-t / tau))
    g2 = kz * gain * tau_z / (tau - tau_z) * (np.exp(-t / tau) - np.exp(-t / tau_z))
    return o1, g2


@pytest.mark.parametrize("tau, tau_z", [(2 * NS, 12 * NS), (12 * NS, 2 * NS)])
def test_poles_recovered_in_either_order(tau, tau_z):
    o1, g2 = az_record(7.5, tau, 0.7, tau_z)
    stage, _ = model.fit_stage([(FIT_TIME, np.ones_like(FIT_TIME), np.zeros_like(FIT_TIME), o1)])
    loop, _ = model.fit_autozero(FIT_TIME, o1, g2)
    assert stage.tau == pytest.approx(tau, rel=0.02)
    assert stage.gain == pytest.approx(7.5, rel=0.02)
    assert loop.tau == pytest.approx(tau_z, rel=0.02)
    assert loop.gain == pytest.approx(0.7, rel=0.02)


def test_coupling_and_feedthrough_recovered():
    g = np.where(FIT_TIME > 1 * NS, 1.0, 0.0)
    g_next = 0.3 * (1 - np.exp(-FIT_TIME / (3 * NS))) * (FIT_TIME > 1 * NS)
    known = model.Stage(6.0, 8 * NS, -0.05, 0.6)
    stage, rms = model.fit_stage([(FIT_TIME, g, g_next, known.output(FIT_TIME, g, g_next))])
    assert stage.coupling == pytest.approx(0.6, abs=0.02)
    assert stage.feedthrough == pytest.approx(-0.05, abs=0.01)
    assert rms < 1e-3


def test_floating_coupling_recovered():
    o1 = 1 - np.exp(-FIT_TIME / (5 * NS))
    o2 = 8 * (1 - np.exp(-FIT_TIME / (12 * NS)))
    kc, miller = model.fit_coupling(o1, o2, 0.8 * o1 - 0.02 * o2)
    assert kc == pytest.approx(0.8, rel=1e-6)
    assert miller == pytest.approx(-0.02, rel=1e-6)


def test_fit_to_noise_does_not_converge():
    noise = np.random.default_rng(1).normal(size=len(FIT_TIME))
    with pytest.raises(model.ModelError):
        model.fit_stage([(FIT_TIME, np.ones_like(FIT_TIME), np.zeros_like(FIT_TIME), noise)])
    with pytest.raises(model.ModelError):
        model.fit_autozero(FIT_TIME, np.cumsum(noise), noise)


def test_fit_with_too_few_points_fails():
    short = FIT_TIME[:10]
    with pytest.raises(model.ModelError):
        model.fit_stage([(short, np.ones_like(short), np.zeros_like(short), 1 - np.exp(-short / NS))])
    with pytest.raises(model.ModelError):
        model.fit_autozero(short, short, short)


def test_release_push_of_a_settled_stage_is_zero():
    stage = model.Stage(7.5, 5 * NS)
    g = np.ones_like(FIT_TIME)
    o = stage.output(FIT_TIME, np.where(FIT_TIME > 0, 1.0, 0.0), np.zeros_like(FIT_TIME))
    time, push = model.release_push(stage, FIT_TIME, g, o, np.zeros_like(FIT_TIME), 60 * NS, 30 * NS)
    assert time[0] == pytest.approx(0.0, abs=0.1 * NS)
    assert np.max(np.abs(push)) < 1e-3


def test_release_push_needs_an_output():
    stage = model.Stage(7.5, 5 * NS)
    zero = np.zeros_like(FIT_TIME)
    with pytest.raises(model.ModelError):
        model.release_push(stage, FIT_TIME, zero, zero, zero, 60 * NS, 30 * NS)


# Gains from a sweep

def test_sweep_gain_cancels_lag():
    sweep = np.concatenate([np.linspace(0, -0.02, 300), np.linspace(-0.02, 0.02, 600), np.linspace(0.02, 0, 300)])
    direction = np.sign(np.gradient(sweep))
    output = 7.5 * (sweep - 0.0004 * direction)
    assert model.sweep_gain(sweep, output, 0.01) == pytest.approx(7.5, rel=0.01)


def test_sweep_gain_needs_points():
    with pytest.raises(model.ModelError):
        model.sweep_gain(np.array([0.1, 0.2]), np.array([1.0, 2.0]), 0.01)


# Droop

def test_droop_of_known_leak():
    chain = one_pole_chain()
    stage1, stage2, stage3 = model.droop(5e-12, 20e-6, 250e-15, 50e-15, chain)
    assert stage1 == pytest.approx(0.4e-3)
    assert stage2 == pytest.approx(5e-12 * 20e-6 / (50e-15 * 8 * 0.25))
    assert stage3 < stage2


# Full ramp

def test_ideal_ramp_is_linear():
    levels = np.linspace(1.0995, 0.9005, 20001)
    position = model.ramp_position(levels, 1.224, lambda level: 0 * level, 0.0, 0.0)
    inl, dnl, width = model.linearity(levels, position)
    assert width == pytest.approx(1.0, abs=0.01)
    assert np.max(np.abs(inl)) < 0.005
    assert np.max(np.abs(dnl)) < 0.005


def test_lag_step_gives_known_dnl():
    levels = np.linspace(1.0995, 0.9005, 20001)
    lag = lambda level: np.where(level < 1.0, 0.3e-3, 0.0)
    position = model.ramp_position(levels, 1.224, lag, 0.0, 0.0)
    _, dnl, _ = model.linearity(levels, position)
    # the code where the lag starts is 0.3 LSB narrow
    assert np.min(dnl) == pytest.approx(-0.3, abs=0.03)
    assert np.max(dnl) < 0.03


@pytest.mark.parametrize("first, second", [(0.2e-3, -0.4e-3), (-0.4e-3, 0.2e-3)])
def test_inl_finds_the_larger_bend_in_either_order(first, second):
    levels = np.linspace(1.0995, 0.9005, 20001)
    lag = lambda level: first * np.exp(-((level - 1.045) / 0.005) ** 2) + \
        second * np.exp(-((level - 0.955) / 0.005) ** 2)
    position = model.ramp_position(levels, 1.224, lag, 0.0, 0.0)
    inl, _, _ = model.linearity(levels, position)
    assert np.max(np.abs(inl)) == pytest.approx(0.4, abs=0.05)


def test_droop_is_a_gain_error_not_a_bend():
    levels = np.linspace(1.0995, 0.2005, 90001)
    position = model.ramp_position(levels, 1.224, lambda level: 0 * level, 0.5e-3 / 20.48e-6, 0.0)
    inl, _, width = model.linearity(levels, position)
    assert width < 1.0
    assert np.max(np.abs(inl)) < 0.05


def test_codes_must_rise_as_the_input_falls():
    with pytest.raises(model.ModelError):
        model.linearity(np.array([1.0, 0.9, 0.8, 0.7]), np.array([5.0, 4.0, 6.0, 7.0]))


def test_codes_round_up_from_strobe_zero():
    position = model.ramp_position(np.array([1.224, 1.2235, 1.223]), 1.224, lambda level: 0 * level, 0.0, 0.0)
    assert list(model.ramp_codes(position)) == [0, 1, 1]


# Noise

def test_ktc_of_known_capacitor():
    # 2 kT / (alpha C) at 300 K with alpha C = 100 fF
    expected = math.sqrt(2 * 1.380649e-23 * 300 / 100e-15)
    assert model.ktc_noise(300 - 273.15, 250e-15, 0.4) == pytest.approx(expected, rel=1e-6)


# Bench inputs

def test_release_times_of_known_edges():
    vdd = 1.8
    table = frame(azb1=vdd * after(20e-9, 0.1e-9), azb2=vdd * after(45e-9, 0.1e-9), azb3=vdd * after(70e-9, 0.1e-9))
    tz1, tz2, tz3 = model.release_times(table, vdd)
    assert (tz2 - tz1) == pytest.approx(25e-9, abs=0.2e-9)
    assert (tz3 - tz2) == pytest.approx(25e-9, abs=0.2e-9)


def test_missing_edge_fails():
    with pytest.raises(model.ModelError):
        model.release_times(frame(azb1=np.full_like(TIME, 1.8)), 1.8)


def test_frames_on_different_times_fail():
    other = frame()
    other["time"] = TIME * 1.01
    with pytest.raises(model.ModelError):
        model.difference(frame(), other, "g1")


def test_missing_frame_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.frames(str(tmp_path))


def test_garbled_frame_fails(tmp_path):
    for number in range(bench.RAMP_FRAME + 1):
        with open(tmp_path / f"frame{number}.txt", "w") as handle:
            handle.write(" ".join(bench.FRAME_COLUMNS) + "\n")
            handle.write(" ".join(["0"] * len(bench.FRAME_COLUMNS)) + "\n")
            handle.write(" ".join(["1e-10"] + ["x"] * (len(bench.FRAME_COLUMNS) - 1)) + "\n")
    with pytest.raises(bench.BenchError):
        bench.frames(str(tmp_path))


def test_missing_reading_fails(tmp_path):
    with open(tmp_path / "readings.log", "w") as handle:
        handle.write("reading number 1 select 0 code 4 vpix 0.7 vdd 1.8 step_before 1.2 step_after 1.2\n")
    with pytest.raises(Exception):
        bench.transistor_readings(str(tmp_path), 1.8)


def test_mim_capacitance_from_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("XCPIXP g1p bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11\n"
                    "X23 g2p o1p sky130_fd_pr__cap_mim_m3_1 l=4.8 w=2.4\n")
    assert bench.mim_capacitance(str(path), ("g1p", "bpp"), 2e-15, 0.15) == pytest.approx(2e-15 * 11.15 ** 2)
    assert bench.mim_capacitance(str(path), ("o1p", "g2p"), 2e-15, 0.15) == pytest.approx(2e-15 * 4.95 * 2.55)
    with pytest.raises(bench.BenchError):
        bench.mim_capacitance(str(path), ("g3p", "o2p"), 2e-15, 0.15)


def test_deck_keeps_nested_stage_beside_extracted_chain(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "stage.spice").write_text(".subckt stage a b\n.ends\n")
    (cells / "chain.spice").write_text(".include stage.spice\n.subckt chain a b\n.ends\n")
    body = tmp_path / "benches" / "body.sp"
    body.parent.mkdir()
    body.write_text("title\n.include ../cells/chain.spice\nx1 a b stage\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt chain a b\n.ends\n")
    text = bench.deck("t", str(body), "header.spice", str(extracted))
    assert f".include {cells / 'stage.spice'}" in text
    assert "chain.spice" not in text
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt stage a b\n.ends\n.subckt chain a b\n.ends\n")
    assert ".include" not in bench.deck("t", str(body), "header.spice", str(schematic)).split("\n", 3)[3]
