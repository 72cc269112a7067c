"""trimmed: the conversion and match decks at the code that trim picks at this corner.

The corner's trimmed code is the trim procedure applied to its code voltages without mismatch
(operating points of the whole mixer, extracted core) with the model fitted in this run as the
source of IF power, as in the trim bench. bench/conversion.sp and bench/match.sp then run on
transistors at that code, one RF frequency a process, and bench/measure.py reads them, so this bench
prints the same figures as those benches, which project rows hold to the same limits. Both decks
drive the mixer alike, so a frequency that both list runs once, with the nodes of both saved and
the conversion deck's tolerances, and the match figures at 6, 12, 18, 24 and 30 GHz are read from
the conversion runs.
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
    """The .save lines, the control block, the RF frequencies and the tolerances of a conversion or match deck.

    The last is True where the deck includes bench/rf_options.inc.
    """
    text = path.read_text()
    control = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    loop = re.search(r"^foreach rf ([\d ]+)$", text, re.MULTILINE)
    if control is None or loop is None:
        raise RunError(f"{path} has no .control block with a 'foreach rf' loop")
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    loose = re.search(r"^\.include rf_options\.inc\s*$", text, re.MULTILINE) is not None
    return saves, control.group(1), [int(rf) for rf in loop.group(1).split()], loose


def frequency_runs(folder, code):
    """One transient a frequency of either deck, conversion's where both list it; every rawfile under its deck's name."""
    parts = {name: deck_parts(path) for name, path in DECKS.items()}
    saves = sorted({line for deck_saves, _, _, _ in parts.values() for line in deck_saves})
    body = "\n".join([mr.ports(code, 18e9)] + saves)
    jobs, rawfiles, done = [], [], {}
    for name, (_, control, frequencies, rf_options) in parts.items():
        for rf in frequencies:
            if rf in done:
                rawfiles.append((done[rf], f"{name}_{rf}"))
                continue
            one = re.sub(r"^foreach rf [\d ]+$", f"foreach rf {rf}", control, flags=re.MULTILINE)
            deck = mr.transistor_deck(f"{name} deck at code {code:04b}, RF {rf} GHz", body, one, rf=rf_options)
            where = folder / f"{name}_{rf}g"
            jobs.append((mr.run, (where, deck, [f"{name}_{rf}"])))
            done[rf] = where / f"{name}_{rf}"
            rawfiles.append((done[rf], f"{name}_{rf}"))
    return rawfiles, jobs


def main():
    folder = mr.run_folder()
    voltages = mr.rising_code_voltages(folder / "codes")

    card, _ = mr.fitted_card(folder, voltages)
    result = ot.trim(mr.ModelSource(folder, card, voltages))
    for code, loss in sorted(result.losses.items()):
        show(f"code{code}_cl_db", loss)
    show("code", result.code)

    rawfiles, jobs = frequency_runs(folder, result.code)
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
    finally:
        mr.show_cpu()
