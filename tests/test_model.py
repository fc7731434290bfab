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


def single_pole_chain(tau, step=-5e-3, a1=8.0, kc1=0.75, a2=8.0, kc2=0.75, alpha=0.25):
    """Stages of one pole tau, and next stages whose auto-zero cancels at once."""
    step_time, pixel_time = 20e-9, 120e-9
    stage1_az = frame(g1=np.where(TIME >= step_time, step, 0.0), o1=step * a1 * after(step_time, tau))
    pixel = 1e-3
    stage2_az = frame(g1=np.where(TIME >= pixel_time, pixel, 0.0), o1=pixel * a1 * after(pixel_time, tau),
                      o2=pixel * a1 * kc1 * a2 * after(pixel_time, tau))
    return model.Chain((a1, kc1, a2, kc2, alpha), stage1_az, stage2_az, step_time, pixel_time,
                       step_time + 99e-9, pixel_time + 99e-9)


# Residue of the test step

def test_single_pole_residue_is_step_times_two_exponentials():
    tau = 10e-9
    chain = single_pole_chain(tau)
    times = (0.0, 10e-9 + 0.5e-9, 20.5e-9)
    residue = model.test_step_residue(chain, chain.step, times, 0.5e-9)
    # -step / alpha = 20 mV, cancelled twice over 10 ns each
    assert residue == pytest.approx(20e-3 * math.exp(-2), rel=0.02)


def test_residue_falls_with_the_delay():
    chain = single_pole_chain(10e-9)
    short = model.test_step_residue(chain, chain.step, (0.0, 10e-9, 20e-9), 0.0)
    long = model.test_step_residue(chain, chain.step, (0.0, 40e-9, 80e-9), 0.0)
    assert long < short / 100


def test_step_frozen_at_once_is_not_cancelled():
    chain = single_pole_chain(10e-9)
    residue = model.test_step_residue(chain, chain.step, (0.0, 0.0, 0.0), 0.0)
    assert residue == pytest.approx(20e-3, rel=0.02)


def test_residue_keeps_the_sign_of_the_step():
    rising = single_pole_chain(10e-9, step=5e-3)
    falling = single_pole_chain(10e-9, step=-5e-3)
    times = (0.0, 10e-9, 20e-9)
    up = model.test_step_residue(rising, rising.step, times, 0.0)
    down = model.test_step_residue(falling, falling.step, times, 0.0)
    assert up == pytest.approx(-down, rel=1e-6)
    assert down > 0


def test_no_injection_no_offset():
    chain = single_pole_chain(10e-9)
    assert model.injection_residue(chain, (0.0, 0.0, 0.0), (0.0, 10e-9, 20e-9)) == 0.0


def test_stage3_injection_is_divided_by_the_gain():
    chain = single_pole_chain(10e-9)
    offset = model.injection_residue(chain, (0.0, 0.0, 36e-3), (0.0, 10e-9, 20e-9))
    assert offset == pytest.approx(-36e-3 / (8 * 0.75 * 8 * 0.75 * 0.25), rel=1e-6)


def test_tiny_test_step_fails():
    with pytest.raises(model.ModelError):
        single_pole_chain(10e-9, step=1e-6)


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
    chain = single_pole_chain(10e-9)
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
