"""Worst decision delay from the phase bisection of the delay bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import autsac_measure as measure


def worst_delay(trials):
    """Longest wait among the trials decided one strobe later than the first, with its phase.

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
    return worst["wait"], worst["phase"]


def main(folder):
    trials = measure.setup_lines(os.path.join(folder, "run.log"), "trial")
    wait, phase = worst_delay(trials)
    print(f"worst_phase_ns = {phase * 1e9:.2f}")
    print(f"td_ns = {wait * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        measure.fail(str(error))
