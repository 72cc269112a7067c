"""trimmed: the conversion and match decks at the code that trim picks at this corner.

The corner's trimmed code is the trim procedure applied to its code voltages without mismatch
(operating points of the whole mixer, extracted core) with the model fitted in this run as the
source of IF power, as in the trim bench. bench/conversion.sp and bench/match.sp then run on
transistors at that code, one RF frequency a process, and bench/measure.py reads them, so this bench
prints the same figures as those benches, which project rows hold to the same limits.
"""
import os
import re
import sys

import mixer_runs as mr
from mixer_runs import RunError, show

import measure
import ossel.trim as ot

DECKS = {"conversion": mr.ROOT / "bench" / "conversion.sp", "match": mr.ROOT / "bench" / "match.sp"}


def deck_parts(path):
    """The .save lines, the control block and the RF frequencies of a conversion or match deck."""
    text = path.read_text()
    control = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    loop = re.search(r"^foreach rf ([\d ]+)$", text, re.MULTILINE)
    if control is None or loop is None:
        raise RunError(f"{path} has no .control block with a 'foreach rf' loop")
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    return saves, control.group(1), [int(rf) for rf in loop.group(1).split()]


def run_deck(folder, name, code):
    """Each RF frequency of the deck in a process of its own; every rawfile ends in one folder."""
    saves, control, frequencies = deck_parts(DECKS[name])
    body = "\n".join([mr.ports(code, 18e9)] + saves)
    jobs = []
    for rf in frequencies:
        one = re.sub(r"^foreach rf [\d ]+$", f"foreach rf {rf}", control, flags=re.MULTILINE)
        deck = mr.transistor_deck(f"{name} deck at code {code:04b}, RF {rf} GHz", body, one)
        jobs.append((mr.run, (folder / f"{name}_{rf}g", deck, [f"{name}_{rf}"])))
    return [(folder / f"{name}_{rf}g" / f"{name}_{rf}", f"{name}_{rf}") for rf in frequencies], jobs


def main():
    folder = mr.run_folder()
    voltages = mr.rising_code_voltages(folder / "codes")

    card, _ = mr.fitted_card(folder, voltages)
    result = ot.trim(mr.ModelSource(folder, card, voltages))
    for code, loss in sorted(result.losses.items()):
        show(f"code{code}_cl_db", loss)
    show("code", result.code)

    rawfiles, jobs = [], []
    for name in DECKS:
        files, more = run_deck(folder, name, result.code)
        rawfiles += files
        jobs += more
    mr.run_all(jobs)

    # bench/measure.py reads its rawfiles from SIGNOFF_DIR: gather them in one folder
    gathered = folder / "measured"
    gathered.mkdir(exist_ok=True)
    for path, name in rawfiles:
        target = gathered / name
        if target.exists():
            target.unlink()
        os.link(path, target)
    os.environ["SIGNOFF_DIR"] = str(gathered)
    sys.stdout.flush()
    measure.conversion()
    measure.match()


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, ValueError, OSError, KeyError) as error:
        sys.exit(f"trimmed: {error}")
