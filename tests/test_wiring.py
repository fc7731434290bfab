import os
import subprocess
import sys

import pytest

import autsac_measure as measure
import wiring

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "measure", "wiring.py")

PORTS = ".subckt autsac_chain bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn nbias pbias vdd vss"

DEVICES = """\
X0 o1n g1p tail1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X1 o1p g1n tail1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X2 o2n g2p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X3 o2p g2n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X4 outn g3p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X5 outp g3n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X6 g3p xst3_az outn vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9
X7 g2p o1p sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X8 g1p tstep sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
"""

# Wiring with known figures. Each opposite-output pair has a larger same-side coupling beside it, and
# each held input a larger difference to a line that is not in its list.
CAPACITORS = """\
C0 o1p o1n 2f
C1 g1p o1n 0.5f
C2 g1n o1p 0.7f
C3 g1p o1p 0.9f
C4 o1p vss 3f
C5 o1n vss 1.5f
C6 g1p tstep 1.2f
C7 g1n tstep 1f
C8 g1n tstepn 30a
C9 g1p xst3_az 5a
C10 g1n azb3 15a
C11 g1p bpp 11f
C12 g2p vss 3f
C13 g2p o1p 0.5f
C14 g2p o2n 0.25f
C15 g2n vss 2f
C16 g2n o2p 0.4f
C17 o2p o2n 1.5f
C18 g2p bpp 40a
C19 g2n bpp 10a
C20 g2p xst3_az 100a
C21 g2n xst3_az 100a
C22 g2n tstep 50a
C23 g2n xst2_az 500a
C24 g3p vss 2e-15
C25 g3n vss 0.002p
C26 outp outn 0.8f
C27 g3n bpp 7a
C28 g3p azb3 300a
C29 outn vdd 4f
C30 outp vdd 3.5f
C31 o2p vss 5f
C32 o2n vss 6f
C33 g3p outn 0.2f
C34 g3n outn 0.6f
"""

EXPECTED = [
    ("output_wiring_ff", 7.1),
    ("output_coupling_ff", 2.0),
    ("input_to_opposite_output_ff", 0.7),
    ("twin_difference_af", 15.0),
    ("input_wiring_ff", 3.89),
    ("output_wiring_ff", 7.75),
    ("output_coupling_ff", 1.5),
    ("input_to_opposite_output_ff", 0.4),
    ("twin_difference_af", 50.0),
    ("input_wiring_ff", 2.607),
    ("output_wiring_ff", 5.6),
    ("output_coupling_ff", 0.8),
    ("input_to_opposite_output_ff", 0.2),
    ("twin_difference_af", 7.0),
]

# The stage nets only: the moving lines have no moving twin.
TWINS = {"g1p": "g1n", "g2p": "g2n", "g3p": "g3n", "o1p": "o1n", "o2p": "o2n", "outp": "outn"}
TWINS.update({second: first for first, second in list(TWINS.items())})


def netlist(capacitors=CAPACITORS, devices=DEVICES):
    return f"* autsac_chain, hand-written\n{PORTS}\n{devices}{capacitors}.ends autsac_chain\n"


def write(tmp_path, text):
    path = tmp_path / "autsac_chain.spice"
    path.write_text(text)
    return str(path)


def read_figures(tmp_path, text):
    nets, couplings = wiring.read(write(tmp_path, text))
    return [(name, value) for _, name, value, _ in wiring.figures(nets, couplings)]


def assert_figures(found, expected=EXPECTED):
    assert [name for name, _ in found] == [name for name, _ in expected]
    for (name, value), (_, wanted) in zip(found, expected):
        assert value == pytest.approx(wanted, rel=1e-9, abs=1e-9), name


def mirrored(text):
    """Every p net exchanged with its n twin."""
    lines = []
    for line in text.splitlines():
        lines.append(" ".join(TWINS.get(field, field) for field in line.split()))
    return "\n".join(lines) + "\n"


# Known figures

def test_known_figures(tmp_path):
    assert_figures(read_figures(tmp_path, netlist()))


def test_script_prints_each_stage(tmp_path):
    path = write(tmp_path, netlist())
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_NETLIST": path},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = [line for line in result.stdout.splitlines() if " = " in line]
    assert printed[3] == "twin_difference_af = 15.0"
    assert printed[4] == "input_wiring_ff = 3.890"
    assert printed[13] == "twin_difference_af = 7.0"
    lines = result.stdout.splitlines()
    assert lines[7] == "  stage 1, g1p and g1n to azb3"
    assert lines[15] == "  stage 2, g2n to o2p"


def test_mim_and_transistors_are_no_wiring(tmp_path):
    nets, couplings = wiring.read(write(tmp_path, netlist()))
    assert frozenset(("g2p", "o1p")) in couplings
    assert couplings[frozenset(("g2p", "o1p"))] == pytest.approx(0.5e-15)
    assert frozenset(("g1p", "tail1")) not in couplings
    assert {"tail1", "tail2", "xst3_az"} <= nets


# Twins in either order

def test_mirrored_twins_give_the_same_figures(tmp_path):
    assert_figures(read_figures(tmp_path, mirrored(netlist())))


def test_twin_order_in_the_file_does_not_matter(tmp_path):
    reversed_caps = "".join(reversed(CAPACITORS.splitlines(keepends=True)))
    assert_figures(read_figures(tmp_path, netlist(reversed_caps)))


@pytest.mark.parametrize("first, second", [("g2p", "g2n"), ("g2n", "g2p")])
def test_larger_twin_found_either_way(tmp_path, first, second):
    capacitors = CAPACITORS + f"C40 {first} azb3 300a\nC41 {second} azb3 120a\n"
    nets, couplings = wiring.read(write(tmp_path, netlist(capacitors)))
    found = {(stage, name): (value, where) for stage, name, value, where in wiring.figures(nets, couplings)}
    assert found[2, "twin_difference_af"] == (pytest.approx(180.0), "g2p and g2n to azb3")


# Net names

def test_layout_label_of_the_switch_gate(tmp_path):
    labelled = netlist().replace("xst3_az", "az3")
    assert_figures(read_figures(tmp_path, labelled))


def test_two_nets_for_one_switch_gate_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="az3 is two nets"):
        read_figures(tmp_path, netlist(CAPACITORS + "C40 az3 vss 1f\n"))


def test_parallel_capacitors_add(tmp_path):
    capacitors = CAPACITORS.replace("C4 o1p vss 3f\n", "C4 o1p vss 2f\nC40 vss o1p 1f\n")
    assert_figures(read_figures(tmp_path, netlist(capacitors)))


def test_resistance_pieces_join_their_net(tmp_path):
    capacitors = CAPACITORS.replace("C12 g2p vss 3f", "C12 g2p__2 vss 3f") + "R0 g2p g2p__2 12.5\n"
    assert_figures(read_figures(tmp_path, netlist(capacitors)))


def test_missing_net_fails(tmp_path):
    text = "".join(line + "\n" for line in netlist().splitlines() if "g3n" not in line.split())
    with pytest.raises(measure.MeasureError, match="missing from the extraction: g3n"):
        read_figures(tmp_path, text)


def test_missing_switch_gate_fails(tmp_path):
    text = "".join(line + "\n" for line in netlist().splitlines() if "xst3_az" not in line.split())
    with pytest.raises(measure.MeasureError, match="missing from the extraction: az3"):
        read_figures(tmp_path, text)


# Broken input

@pytest.mark.parametrize("line", ["C5 o1n vss\n", "C5 o1n vss 1.5x\n", "C5 o1n vss 1..5f\n", "C5 o1n vss 1.5f m=2\n",
                                  "C5 o1n vss -1.5f\n"])
def test_garbled_capacitor_fails(tmp_path, line):
    capacitors = CAPACITORS.replace("C5 o1n vss 1.5f\n", line)
    with pytest.raises(measure.MeasureError):
        read_figures(tmp_path, netlist(capacitors))


def test_unknown_line_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="line not read"):
        read_figures(tmp_path, netlist(CAPACITORS + "L0 o1n vss 1n\n"))


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no subcircuit autsac_chain"):
        wiring.read(write(tmp_path, ""))
    with pytest.raises(measure.MeasureError, match="no parasitic capacitors"):
        wiring.read(write(tmp_path, netlist("")))
    with pytest.raises(measure.MeasureError, match="no such file"):
        wiring.read(str(tmp_path / "absent.spice"))


def test_script_fails_with_a_message(tmp_path):
    text = "".join(line + "\n" for line in netlist().splitlines() if "o2p" not in line.split())
    path = write(tmp_path, text)
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_NETLIST": path},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "o2p" in result.stderr
    result = subprocess.run([sys.executable, SCRIPT], env={key: value for key, value in os.environ.items()
                                                           if key != "SIGNOFF_NETLIST"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


# Units

@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("250a", 250e-18), ("0.002p", 2e-15), ("2e-15", 2e-15),
                                         ("1.5fF", 1.5e-15), ("3.1E-16", 3.1e-16), (".5F", 0.5e-15), ("1n", 1e-9)])
def test_unit_suffixes(text, value):
    assert wiring.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2x", "1.5ff3", "e-15", "1.5 f", "meg"])
def test_unknown_unit_fails(text):
    with pytest.raises(measure.MeasureError, match="known unit"):
        wiring.farads(text)
