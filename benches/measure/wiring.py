"""Wiring capacitance of the drawn gain chain, read from the parasitic capacitors of its extraction."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure

CELL = "autsac_chain"

# Inputs and outputs of each stage, positive first
STAGES = {
    1: (("g1p", "g1n"), ("o1p", "o1n")),
    2: (("g2p", "g2n"), ("o2p", "o2n")),
    3: (("g3p", "g3n"), ("outp", "outn")),
}

# Lines that move after the next stage is released, for each held input pair. tstepn and bpn are
# held (at vss and vref), and g1 takes tstep through Ct and bpp through Cpix by design, so their
# parasitic share is part of the test step and of the signal.
MOVING_LINES = {
    1: ("azb3", "az3"),
    2: ("azb3", "az3", "tstep", "bpp"),
    3: ("tstep", "bpp"),
}

# A stage's inner switch gate carries the layout's label, or else the schematic's name, which the
# extraction writes as instance_net.
ALIASES = {f"az{stage}": (f"az{stage}", f"xst{stage}_az") for stage in (1, 2, 3)}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?")

# Node count of the elements other than subcircuits and capacitors
NODES = {"m": 4, "d": 2, "q": 3, "r": 2}


def farads(text):
    """A SPICE value with its scale suffix, as ngspice reads it ("1.2f", "1.2fF" and "1.2e-15" alike)."""
    found = VALUE.fullmatch(text.lower())
    if not found:
        raise measure.MeasureError(f"capacitance {text!r}: not a number with a known unit")
    number, suffix = found.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def net(name):
    # With resistance extracted, a net's other pieces are NET__n
    return name.lower().partition("__")[0]


def cards(handle):
    """Lines of a SPICE file with their continuations joined, each with its first line number."""
    card, start = None, 0
    for number, line in enumerate(handle, start=1):
        text = line.strip()
        if text.startswith("+"):
            if card is None:
                raise measure.MeasureError(f"line {number}: continuation without a card")
            card += " " + text[1:]
            continue
        if card is not None:
            yield start, card
        card, start = text, number
    if card is not None:
        yield start, card


def read(path, cell=CELL):
    """Nets of the cell and the parasitic capacitance between each pair of them, in farads.

    Only plain capacitors count as wiring. MIM capacitors and transistors are subcircuit devices, and
    their nets are recorded but not their capacitance.
    """
    if not path or not os.path.isfile(path):
        raise measure.MeasureError(f"{path or 'SIGNOFF_NETLIST'}: no such file")
    nets = set()
    couplings = {}
    inside = found = False
    with open(path) as handle:
        for number, card in cards(handle):
            fields = card.split()
            if not fields:
                continue
            head = fields[0].lower()
            if not inside:
                if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
                    if found:
                        raise measure.MeasureError(f"{path}:{number}: subcircuit {cell} defined twice")
                    inside = found = True
                    nets.update(net(port) for port in fields[2:])
                continue
            where = f"{path}:{number}"
            if head.startswith("*"):
                continue
            if head == ".ends":
                inside = False
            elif head.startswith("c"):
                if len(fields) != 4:
                    raise measure.MeasureError(f"{where}: capacitor line not read: {card!r}")
                ends = {net(fields[1]), net(fields[2])}
                value = farads(fields[3])
                if value < 0:
                    raise measure.MeasureError(f"{where}: negative capacitance {fields[3]}")
                nets.update(ends)
                if len(ends) == 2:
                    pair = frozenset(ends)
                    couplings[pair] = couplings.get(pair, 0.0) + value
            elif head.startswith("x"):
                nodes = [field for field in fields[1:] if "=" not in field][:-1]
                if not nodes:
                    raise measure.MeasureError(f"{where}: device line not read: {card!r}")
                nets.update(net(node) for node in nodes)
            elif head[0] in NODES and len(fields) > NODES[head[0]] + 1:
                nets.update(net(node) for node in fields[1:NODES[head[0]] + 1])
            else:
                raise measure.MeasureError(f"{where}: line not read: {card!r}")
    if not found:
        raise measure.MeasureError(f"{path}: no subcircuit {cell}")
    if inside:
        raise measure.MeasureError(f"{path}: subcircuit {cell} has no .ends")
    if not couplings:
        raise measure.MeasureError(f"{path}: no parasitic capacitors in {cell}")
    return nets, couplings


def resolve(nets):
    """Each name that the figures use, mapped to the extraction's net."""
    wanted = {name for inputs, outputs in STAGES.values() for name in inputs + outputs}
    wanted.update(line for lines in MOVING_LINES.values() for line in lines)
    names, missing = {}, []
    for name in sorted(wanted):
        present = [alias for alias in ALIASES.get(name, (name,)) if alias in nets]
        if len(present) > 1:
            raise measure.MeasureError(f"{name} is two nets in the extraction: {', '.join(present)}")
        if present:
            names[name] = present[0]
        else:
            missing.append(name)
    if missing:
        raise measure.MeasureError(f"nets missing from the extraction: {', '.join(missing)}")
    return names


def figures(nets, couplings):
    """Worst figure of each stage over its twins, as (stage, name, value, where) in the order printed."""
    names = resolve(nets)

    def between(first, second):
        return couplings.get(frozenset((names[first], names[second])), 0.0)

    def total(name):
        return sum(value for pair, value in couplings.items() if names[name] in pair)

    def worst(candidates):
        return max(candidates, key=lambda candidate: candidate[0])

    found = []
    for stage, (inputs, outputs) in STAGES.items():
        (inp, inn), (outp, outn) = inputs, outputs
        picked = []
        if stage > 1:
            picked.append(("input_wiring_ff", 1e15, worst([(total(inp), inp), (total(inn), inn)])))
        picked.append(("output_wiring_ff", 1e15, worst([(total(outp), outp), (total(outn), outn)])))
        picked.append(("output_coupling_ff", 1e15, (between(outp, outn), f"{outp} to {outn}")))

        # inp drives outn through XMINP, so the stage gain multiplies inp to outn (Miller)
        picked.append(("input_to_opposite_output_ff", 1e15,
                       worst([(between(inp, outn), f"{inp} to {outn}"), (between(inn, outp), f"{inn} to {outp}")])))

        picked.append(("twin_difference_af", 1e18,
                       worst([(abs(between(inp, line) - between(inn, line)), f"{inp} and {inn} to {line}")
                              for line in MOVING_LINES[stage]])))
        found.extend((stage, name, value * scale, where) for name, scale, (value, where) in picked)
    return found


def main(path):
    nets, couplings = read(path)
    for stage, name, value, where in figures(nets, couplings):
        digits = 1 if name.endswith("_af") else 3
        print(f"{name} = {value:.{digits}f}")
        print(f"  stage {stage}, {where}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_NETLIST", ""))
    except measure.MeasureError as error:
        measure.fail(str(error))
