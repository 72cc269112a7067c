"""The RF decks at the configuration's tolerances (tight) and at bench/rf_options.inc's (loose).

Each RF transient deck of the sign-off runs both ways at this corner, every frequency it lists, on
the same netlist: conversion (mix18 is its 18 GHz run with fewer nodes saved), match, pump, and the
point transients of the model and trim benches at the ends and the middle of the code range
and at the top of the power sweep. bench/measure.py and the trim procedure's measurement read
both. Printed: every figure both ways, and the largest difference of a dB figure. A deck keeps the
loose setting only where its figures hold, so the conversion deck, whose IF leakage figures move,
runs tight in the sign-off.
"""
import contextlib
import io
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import mixer_runs as mr  # noqa: E402
from mixer_runs import RunError, show  # noqa: E402

DECKS = {name: mr.ROOT / "bench" / f"{name}.sp" for name in ("conversion", "match", "pump")}
LOOPS = {"conversion": "rf", "match": "rf", "pump": "lo"}
SETTINGS = ("tight", "loose")


def parts(name):
    """deck_parts for a deck whose loop variable may be rf or lo."""
    text = DECKS[name].read_text()
    control = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    loop = re.search(rf"^foreach {LOOPS[name]} ([\d ]+)$", text, re.MULTILINE)
    param = re.search(r"^\.param code=.*$", text, re.MULTILINE)
    if control is None or loop is None or param is None:
        raise RunError(f"{DECKS[name]} has no .param line or .control block with a foreach loop")
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    return param.group(0), saves, control.group(1), [int(f) for f in loop.group(1).split()]


def deck_runs(folder, name, setting):
    param, saves, control, frequencies = parts(name)
    prf = float(re.search(r"prf=(\S+)", param).group(1))
    body = "\n".join([mr.ports(8, 18e9, prf=prf)] + saves)
    jobs, rawfiles = [], []
    for f in frequencies:
        one = re.sub(rf"^foreach {LOOPS[name]} [\d ]+$", f"foreach {LOOPS[name]} {f}", control, flags=re.MULTILINE)
        deck = mr.transistor_deck(f"{name} at {f} GHz, {setting} tolerances", body, one, rf=setting == "loose")
        where = folder / setting / f"{name}_{f}"
        jobs.append((mr.run, (where, deck, [f"{name}_{f}"])))
        rawfiles.append(where / f"{name}_{f}")
    return jobs, rawfiles


def measured(folder, rawfiles, reader):
    """The figures that a bench/measure.py reader prints for these rawfiles, as a dict."""
    gathered = folder / "measured"
    gathered.mkdir(parents=True, exist_ok=True)
    for path in rawfiles:
        target = gathered / path.name
        if target.exists():
            target.unlink()
        target.hardlink_to(path)
    saved = measure.os.environ.get("SIGNOFF_DIR")
    measure.os.environ["SIGNOFF_DIR"] = str(gathered)
    text = io.StringIO()
    try:
        with contextlib.redirect_stdout(text):
            reader()
    finally:
        measure.os.environ["SIGNOFF_DIR"] = saved
    return mr.figures(text.getvalue())


def point_jobs(folder, setting, voltages):
    jobs = []
    for name, vb, prf in (("code0", voltages[0], mr.RF_DBM), ("code8", voltages[8], mr.RF_DBM),
                          ("code15", voltages[15], mr.RF_DBM), ("sweep_top", None, 3.0)):
        deck = mr.point_deck(18e9, vb, 8, prf)
        if setting == "tight":
            deck = deck.replace(mr.RF_OPTIONS.read_text(), "")
        jobs.append((name, prf, folder / setting / f"point_{name}", deck))
    return jobs


def main():
    folder = mr.run_folder()
    voltages = mr.rising_code_voltages(folder / "codes")
    jobs, rawfiles, points = [], {}, {}
    for setting in SETTINGS:
        for name in DECKS:
            more, files = deck_runs(folder, name, setting)
            jobs += more
            rawfiles[setting, name] = files
        points[setting] = point_jobs(folder, setting, voltages)
        jobs += [(mr.run, (where, deck, ["point"])) for _, _, where, deck in points[setting]]
    mr.run_all(jobs)

    results = {}
    for setting in SETTINGS:
        found = {}
        for name in DECKS:
            sub = folder / setting / f"read_{name}"
            found.update({f"{name}.{key}": value for key, value in
                          measured(sub, rawfiles[setting, name], getattr(measure, name)).items()})
        for name, prf, where, _ in points[setting]:
            found[f"point.{name}_cl_db"] = mr.if_loss(where / "point", prf)
        results[setting] = found

    worst, where = 0.0, ""
    for key in sorted(results["tight"]):
        tight, loose = results["tight"][key], results["loose"].get(key)
        if loose is None:
            raise RunError(f"{key} was measured at the tight setting only")
        label = key.replace(".", "_")
        show(f"tight_{label}", tight)
        show(f"loose_{label}", loose)
        if key.endswith("_db") and abs(loose - tight) > worst:
            worst, where = abs(loose - tight), key
    show("worst_difference_db", worst)
    print(f"largest difference of a dB figure: {where}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, ValueError, OSError, KeyError) as error:
        sys.exit(f"tolerances: {error}")
