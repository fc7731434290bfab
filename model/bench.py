"""Model bench: block runs, the model's predictions and the transistor readings they are held to."""

import csv
import os
import subprocess
import sys

# one thread a run, as every bench of the sign-off
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure
import autsac_model as model

DEFAULT_CODE = 4
COMPARED_CODES = (0, 2, DEFAULT_CODE)
FRAME_COLUMNS = ["time", "azb1", "azb2", "azb3", "tstep", "bpp", "ramp", "g1", "o1", "g2", "o2", "g3", "o3"]
BASE_FRAME, TEST_STEP_FRAME, PIXEL_STEP_FRAME, SWEEP_FRAME, RAMP_FRAME = 7, 8, 9, 10, 11
SWEEP_START = 600e-9
STEP_LEAD = 0.5e-9
PIXEL_LEAD = 1e-9
RELEASE_SPAN = 60e-9
RAMP_SLOPE_RATIO = 10
RAMP_TIME = 1024 * model.CLOCK
PIXEL_CAP = ("g1p", "bpp")
COLUMNS = 128
COUPLING_CAP = ("g2p", "o1p")


class BenchError(Exception):
    pass


# Decks

def subcircuits(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def includes(path):
    """The files that a cell file includes, as paths."""
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".include":
                found.append(os.path.normpath(os.path.join(os.path.dirname(path), fields[1])))
    return found


def missing_cells(path, known):
    """Cell files to include for the subcircuits of path that the netlist lacks: path itself where
    its own subcircuits are missing, else the files that it includes, looked at in turn."""
    if subcircuits(path) - known:
        return [path]
    return [found for nested in includes(path) for found in missing_cells(nested, known)]


def deck(title, body_path, header, netlist):
    """A deck of the corner's header and cells around a bench body.

    The body's includes of the channel's cells are dropped, since the netlist holds them, except a
    file whose subcircuits the netlist lacks, such as the stage's schematic that the chain's
    schematic includes, beside an extracted chain.
    """
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    known = subcircuits(netlist)
    with open(body_path) as handle:
        body = handle.read().splitlines()[1:]
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() == ".include" and "cells/" in fields[1]:
            path = os.path.normpath(os.path.join(os.path.dirname(body_path), fields[1]))
            for found in missing_cells(path, known):
                lines.append(f".include {found}")
                known |= subcircuits(found)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def channel_subcircuit():
    with open(os.path.join(ROOT, "cells", "autsac_channel.spice")) as handle:
        return "\n".join(line for line in handle.read().splitlines() if not line.lower().startswith(".include"))


def readings_deck(header, netlist):
    with open(os.path.join(ROOT, "benches", "reading_tb.spice")) as handle:
        testbench = handle.read()
    with open(os.path.join(ROOT, "benches", "model_readings.spice")) as handle:
        control = handle.read()
    codes = [DEFAULT_CODE] + list(COMPARED_CODES)
    selects = [0] + [1] * len(COMPARED_CODES)
    fine_only = [0] + [0 if code == 0 else 1 for code in COMPARED_CODES]
    settings = ".control\nset selects = ( {} )\nset codes = ( {} )\nset fine_only = ( {} )\n.endc".format(
        " ".join(map(str, selects)), " ".join(map(str, codes)), " ".join(map(str, fine_only)))
    return "\n".join(["* Autsac model: threshold readings of the channel", f".include {header}",
                      f".include {netlist}", channel_subcircuit(), testbench, settings, control, ".end"]) + "\n"


def run(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp, see {log}")
    with open(log) as handle:
        for line in handle:
            if line.lower().startswith("error") or "simulation interrupted" in line.lower():
                raise BenchError(f"{name}.log: {line.strip()}")
    return log


# Netlist capacitors

def mim_capacitance(netlist, nets, density, growth):
    """Capacitance of the MIM capacitor between two nets of the chain, from its drawn width and length.

    The capacitor is found by its nets, which the schematic and the extracted layout name alike, where
    the extraction renumbers the devices."""
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 3 and "cap_mim" in fields[3] and set(fields[1:3]) == set(nets):
                size = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
                width, length = float(size["w"]), float(size["l"])
                return density * (width + growth) * (length + growth)
    raise BenchError(f"{netlist}: no MIM capacitor between {nets[0]} and {nets[1]}")


def kit_parameter(log, name):
    for line in open(log):
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise BenchError(f"{log}: no {name}")


# Model

def frames(folder):
    found = {}
    for number in range(RAMP_FRAME + 1):
        try:
            found[number] = measure.load(os.path.join(folder, f"frame{number}.txt"), FRAME_COLUMNS)
        except measure.MeasureError as error:
            raise BenchError(str(error))
    return found


def subtract(frame, base):
    return {name: (frame[name] if name == "time" else model.difference(frame, base, name)) for name in frame}


def window(frame, start, end, *names):
    keep = (frame["time"] >= start) & (frame["time"] <= end)
    return (frame["time"][keep] - start,) + tuple(frame[name][keep] for name in names)


def build_chain(frame, vdd):
    """The model's chain from the block runs, its release times and the test step's start after TZ1,
    with the rms error of each fit."""
    base = frame[BASE_FRAME]
    times = {code: model.release_times(frame[code], vdd) for code in range(model.CODES)}
    tz1, tz2, tz3 = times[BASE_FRAME]
    step_time = model.first_crossing(frame[TEST_STEP_FRAME]["time"], frame[TEST_STEP_FRAME]["tstep"],
                                     0.5 * frame[TEST_STEP_FRAME]["tstep"][0], -1)
    stage1_az = subtract(frame[TEST_STEP_FRAME], base)
    stage2_az = subtract(frame[PIXEL_STEP_FRAME], base)
    pixel = stage2_az["bpp"]
    pixel_step_time = model.first_crossing(stage2_az["time"], pixel, 0.5 * pixel.max(), +1)

    # block-run records, each from just before its step
    step_start = step_time - STEP_LEAD
    pixel_start = pixel_step_time - PIXEL_LEAD
    az_record = window(stage1_az, step_start, tz2 - 0.5e-9, "g1", "g2", "o1", "o2")
    released_record = window(stage2_az, pixel_start, tz3 - 0.5e-9, "g1", "g2", "o1", "o2", "g3")
    time, g1, g2, o1, _ = az_record
    _, g1_released, g2_released, o1_released, o2_released, g3_released = released_record
    time_released = released_record[0]

    # fits
    stage1, rms1 = model.fit_stage([(time, g1, g2, o1), (time_released, g1_released, g2_released, o1_released)])
    autozero2, rms_az2 = model.fit_autozero(time, o1, g2)
    coupling = model.fit_coupling(o1_released, o2_released, g2_released)
    stage2, rms2 = model.fit_stage([(time_released, g2_released, g3_released, o2_released)])
    autozero3, rms_az3 = model.fit_autozero(time_released, o2_released, g3_released)
    release = model.release_push(stage1, stage1_az["time"], stage1_az["g1"], stage1_az["o1"], stage1_az["g2"],
                                 tz2, min(RELEASE_SPAN, tz3 - tz2 - 1e-9))

    # static gains near balance
    sweep = frame[SWEEP_FRAME]
    late = sweep["time"] >= SWEEP_START
    start = {name: model.value_at(sweep["time"], sweep[name], SWEEP_START) for name in ("bpp", "g1", "o1", "g2", "o2", "g3")}
    moved = {name: sweep[name][late] - start[name] for name in start}
    alpha = model.sweep_gain(moved["bpp"], moved["g1"], 0.015)
    a1 = model.sweep_gain(moved["g1"], moved["o1"], 0.004)
    kc1 = model.sweep_gain(moved["o1"], moved["g2"], 0.03)
    a2 = model.sweep_gain(moved["g2"], moved["o2"], 0.01)
    kc2 = model.sweep_gain(moved["o2"], moved["g3"], 0.05)

    step = model.value_at(stage1_az["time"], stage1_az["g1"], tz2 - 0.5e-9)
    step_shape = (time, g1 / step)
    chain = model.Chain(stage1, autozero2, coupling, stage2, autozero3, release, (a1, kc1, a2, kc2, alpha),
                        step_shape, step)
    fits = {"stage1": rms1, "autozero2": rms_az2, "stage2": rms2, "autozero3": rms_az3}
    return chain, times, step_start - tz1, fits


def injected(frame, times, kc2):
    """The switches' edges in a frame with no test step, each read from EDGE_BEFORE before its release
    to EDGE_AFTER after it. The charge of a switch does not depend on the code, so one frame serves
    every code."""
    tz1, tz2, tz3 = times
    at = lambda name, when: model.value_at(frame["time"], frame[name], when)
    jump = lambda name, release: at(name, release + model.EDGE_AFTER) - at(name, release - model.EDGE_BEFORE)
    after_tz1 = (jump("o1", tz1), jump("g2", tz1))
    g1 = at("g1", tz2 - model.EDGE_BEFORE)
    at_tz2 = tuple(jump(name, tz2) for name in ("o1", "g2", "o2", "g3"))
    e3 = jump("g3", tz3) - kc2 * jump("o2", tz3)
    return model.Injection(after_tz1, g1, at_tz2, e3)


def sampler_lag(frame):
    """Lag of bpp behind the ramp against the level, scaled to the conversion's slope."""
    ramp = frame["ramp"]
    falling = np.concatenate([[False], np.diff(ramp) < 0])
    falling &= frame["time"] > 750e-9
    levels = ramp[falling]
    lags = (frame["bpp"][falling] - ramp[falling]) / RAMP_SLOPE_RATIO
    if len(levels) < 100:
        raise BenchError("the ramp frame has too few falling points")
    order = np.argsort(levels)
    levels, lags = levels[order], lags[order]
    return lambda level: np.interp(level, levels, lags)


def leak_current(log):
    for line in open(log):
        if line.startswith("held_leak_pa"):
            return abs(float(line.split("=")[1])) * 1e-12
    raise BenchError(f"{log}: no held_leak_pa")


def noise_parts(log):
    found = {}
    for line in open(log):
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("stage_uv", "alpha"):
            found[fields[0]] = float(fields[2])
    if len(found) != 2:
        raise BenchError(f"{log}: no stage_uv or alpha")
    return found["stage_uv"] * 1e-6


# Transistor readings

def transistor_readings(folder, vdd):
    words = measure.setup_words(os.path.join(folder, "readings.log"), "reading")
    levels = {}
    for line in words:
        number = int(float(line["number"]))
        table = measure.load(os.path.join(folder, f"reading{number}.txt"), ["time", "clk", "en", "dout", "ramp"])
        _, level = measure.threshold(table, vdd)
        stepped = float(line["step_before"]) > 0.5 * vdd and float(line["step_after"]) < 0.1 * vdd
        select = int(line["select"])
        if stepped != (select == 1):
            raise BenchError(f"reading {number}: TSTEP {'did not step' if select else 'stepped'}")
        levels[(select, int(float(line["code"])))] = (level - float(line["vpix"])) * 1e3
    if (0, DEFAULT_CODE) not in levels:
        raise BenchError("no reading without the test step")
    missing = [code for code in COMPARED_CODES if (1, code) not in levels]
    if missing:
        raise BenchError(f"no reading of the test step at codes {missing}")
    off = levels[(0, DEFAULT_CODE)]
    return {code: levels[(1, code)] - off for code in COMPARED_CODES}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # block runs
    blocks = deck("Autsac model: block runs", os.path.join(ROOT, "benches", "model_blocks.sp"), header, netlist)
    kit = "vcapdensity capdensity 0 {sw_cap_mim_ca}\nvcapgrowth capgrowth 0 {sw_cap_mim_dw*1e6}\n" \
          ".control\nop\nprint v(capdensity) v(capgrowth)\nsetplot const\n.endc"
    run(folder, "blocks", blocks.replace("\n.control\n", "\n" + kit + "\n.control\n", 1))
    run(folder, "leak", deck("Autsac model: held leakage", os.path.join(ROOT, "benches", "leak.sp"), header, netlist))
    run(folder, "noise", deck("Autsac model: stage noise", os.path.join(ROOT, "benches", "noise.sp"), header, netlist))
    run(folder, "readings", readings_deck(header, netlist))
    report(folder, netlist, vdd, temperature)


def report(folder, netlist, vdd, temperature):
    blocks_log, leak_log, noise_log = (os.path.join(folder, name + ".log") for name in ("blocks", "leak", "noise"))

    # parameters
    frame = frames(folder)
    chain, times, lag, fits = build_chain(frame, vdd)
    density = kit_parameter(blocks_log, "v(capdensity)")
    growth = kit_parameter(blocks_log, "v(capgrowth)")
    pixel_cap = mim_capacitance(netlist, PIXEL_CAP, density, growth)
    coupling_cap = mim_capacitance(netlist, COUPLING_CAP, density, growth)

    # residual offset against the code
    test_step = chain.step
    switch_charge = injected(frame[DEFAULT_CODE], times[DEFAULT_CODE], chain.kc2)
    residue = {}
    natural = {}
    for code in range(model.CODES):
        residue[code] = model.test_step_residue(chain, test_step, times[code], lag) * 1e3
        natural[code] = model.injection_residue(chain, switch_charge, times[code]) * 1e3
    predicted = {code: residue[code] + natural[code] - natural[DEFAULT_CODE] for code in range(model.CODES)}

    # droop, linearity and noise
    leak = leak_current(leak_log)
    droop = sum(model.droop(leak, RAMP_TIME, pixel_cap, coupling_cap, chain))
    lag_at = sampler_lag(frame[RAMP_FRAME])
    levels = np.linspace(1.2235, 0.2005, 10231)
    position = model.ramp_position(levels, 1.224, lag_at, droop / RAMP_TIME, 0.0)
    inl, dnl, width = model.linearity(levels, position)
    noise = model.input_noise(noise_parts(noise_log), temperature, pixel_cap, chain.alpha)

    measured = transistor_readings(folder, vdd)

    with open(os.path.join(folder, "model.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "td1_ns", "td2_ns", "model_mv", "transistors_mv"])
        for code in range(model.CODES):
            tz1, tz2, tz3 = times[code]
            writer.writerow([code, f"{(tz2 - tz1) * 1e9:.3f}", f"{(tz3 - tz2) * 1e9:.3f}", f"{predicted[code]:.4f}",
                             f"{measured[code]:.3f}" if code in measured else ""])
    np.savetxt(os.path.join(folder, "linearity.txt"), np.column_stack([np.arange(len(inl)), inl, np.append(dnl, 0.0)]),
               header="transition inl_lsb dnl_lsb")

    for code in range(model.CODES):
        print(f"tz1_model_code{code}_mv = {predicted[code]:.4f}")
    for code in COMPARED_CODES:
        print(f"tz1_transistors_code{code}_mv = {measured[code]:.3f}")
    for code in COMPARED_CODES:
        print(f"offset_err_mv = {predicted[code] - measured[code]:.4f}")
    print(f"tz3_model_mv = {-test_step / chain.alpha * 1e3:.3f}")
    print(f"gain1 = {chain.a1 * chain.kc1:.3f}")
    print(f"gain2 = {chain.a2 * chain.kc2:.3f}")
    print(f"alpha = {chain.alpha:.4f}")
    for number, stage in ((1, chain.stage1), (2, chain.stage2)):
        print(f"stage{number}_gain = {stage.gain:.3f}")
        print(f"stage{number}_tau_ns = {stage.tau * 1e9:.3f}")
        print(f"stage{number}_coupling = {stage.coupling:.3f}")
    for number, loop in ((2, chain.autozero2), (3, chain.autozero3)):
        print(f"autozero{number}_tau_ns = {loop.tau * 1e9:.3f}")
    print(f"kc1_floating = {chain.kc1_floating:.4f}")
    print(f"release_push_peak = {np.min(chain.release[1]):.4f}")
    for name, rms in fits.items():
        print(f"fit_{name}_rms_pct = {rms * 100:.3f}")
    print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"noise_uv = {noise * 1e6:.1f}")
    column = pixel_cap * (1 - chain.alpha)
    print(f"ramp_column_ff = {column * 1e15:.1f}")
    print(f"ramp_array_pf = {COLUMNS * column * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
