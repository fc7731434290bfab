"""Worst decision delay from the phase bisections of the delay bench, one in each half clock."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure


def worst_delay(trials):
    """Longest wait among the trials decided one strobe later than the first, with its phase and the
    index of that later strobe.

    Every trial must decide at the first trial's strobe or the next one, and at least one at the next.
    """
    if not trials:
        raise measure.MeasureError("no bisection trials")
    early = trials[0]["index"]
    late = []
    for trial in trials:
        if trial["index"] == early + 1:
            late.append(trial)
        elif trial["index"] != early:
            raise measure.MeasureError(f"trial at phase {trial['phase']:.3g} decided at strobe {trial['index']:.0f}")
    if not late:
        raise measure.MeasureError("no trial slipped to the next strobe")
    worst = max(late, key=lambda trial: trial["wait"])
    return worst["wait"], worst["phase"], int(early + 1)


def worst_over_edges(trials):
    """Worst wait of the slip onto a rising strobe and of the slip onto a falling one.

    Strobes are counted in half clocks from a rising strobe 0, so an even index is a rising strobe.
    Each bisection must end on a strobe of its own edge.
    """
    bisections = {}
    for trial in trials:
        bisections.setdefault(trial["edge"], []).append(trial)
    if sorted(bisections) != [0, 1]:
        raise measure.MeasureError(f"bisections {sorted(bisections)}, expected 0 and 1")
    found = {}
    for edge in (0, 1):
        wait, phase, index = worst_delay(bisections[edge])
        name = "falling" if index % 2 else "rising"
        if name in found:
            raise measure.MeasureError(f"both bisections slipped onto a {name} strobe")
        found[name] = (wait, phase)
    return found


def main(folder):
    trials = measure.setup_lines(os.path.join(folder, "run.log"), "trial")
    found = worst_over_edges(trials)
    for name in ("rising", "falling"):
        wait, phase = found[name]
        print(f"td_{name}_ns = {wait * 1e9:.2f}")
        print(f"worst_phase_{name}_ns = {phase * 1e9:.2f}")
    print(f"td_ns = {max(wait for wait, _ in found.values()) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
