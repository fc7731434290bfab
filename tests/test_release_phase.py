"""The release phase of the logic, its testbench and the benches that sequence the channel themselves."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PRESET_CYCLES = 4


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def one(pattern, text, path):
    found = re.findall(pattern, text)
    assert len(found) == 1, f"{path}: {len(found)} matches of {pattern!r}"
    return int(found[0])


def test_every_bench_has_the_logic_release_phase():
    logic = one(r"parameter int RELEASE_CYCLES\s*=\s*(\d+)", read("rtl/autsac_ctrl.sv"), "rtl/autsac_ctrl.sv")
    testbench = one(r"localparam int\s+RELEASE_AND_PRESET\s*=\s*(\d+)", read("benches/logic/autsac_ctrl_tb.sv"),
                    "benches/logic/autsac_ctrl_tb.sv")
    assert testbench - PRESET_CYCLES == logic
    for deck in ["benches/channel_tb.spice", "benches/reading_tb.spice", "benches/stagger.sp",
                 "benches/stagger_short.sp"]:
        assert one(r"release_clocks=(\d+)", read(deck), deck) == logic, deck


def test_logic_release_phase_within_the_architecture():
    logic = one(r"parameter int RELEASE_CYCLES\s*=\s*(\d+)", read("rtl/autsac_ctrl.sv"), "rtl/autsac_ctrl.sv")
    assert 20 <= logic <= 40
