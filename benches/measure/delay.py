"""Worst decision delay from the phase bisections of the delay bench, one for each slip in a clock."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure


def worst_over_slips(trials):
    """Worst wait of the slip onto a rising strobe and of the slip onto a falling one, with its phase.

    Every trial must decide at the first trial's strobe or one of the next two, and at least one trial
    at each of those two. Strobes are counted in half clocks from a rising strobe 0, so an even index
    is a rising strobe, and the two slips land on strobes of opposite edges. The wait just past a slip
    is the longest of its strobe's trials.
    """
    if not trials:
        raise measure.MeasureError("no bisection trials")
    early = trials[0]["index"]
    slipped = {1: [], 2: []}
    for trial in trials:
        step = trial["index"] - early
        if step in slipped:
            slipped[step].append(trial)
        elif step != 0:
            raise measure.MeasureError(f"trial at phase {trial['phase']:.3g} decided at strobe {trial['index']:.0f}")
    found = {}
    for step, late in slipped.items():
        if not late:
            raise measure.MeasureError(f"no trial slipped by {step} strobe{'s' if step > 1 else ''}")
        worst = max(late, key=lambda trial: trial["wait"])
        name = "falling" if int(early + step) % 2 else "rising"
        found[name] = (worst["wait"], worst["phase"])
    return found


def main(folder):
    trials = measure.setup_lines(os.path.join(folder, "run.log"), "trial")
    found = worst_over_slips(trials)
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
