import contextlib
import io
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import mixer_runs  # noqa: E402
from mixer_runs import RunError, show  # noqa: E402

from ossel.ports import RF_DBM  # noqa: E402

DECKS = {name: mixer_runs.ROOT / "bench" / f"{name}.sp" for name in ("match", "pump", "stress")}
LOOPS = {"match": "rf", "pump": "lo", "stress": "lo"}
SETTINGS = ("tight", "signoff")
TRAN = re.compile(r"^(\s*tran \S+ \S+ 0) \S+$", re.MULTILINE)


def one_ps(control):
    """A control block or deck with every transient's largest step at 1 ps."""
    changed, count = TRAN.subn(r"\1 1p", control)
    if count == 0:
        raise RunError("no transient with a largest step to set")
    return changed


def parts(name):
    """deck_parts for a deck whose loop variable may be rf or lo."""
    text = DECKS[name].read_text()
    control = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    loop = re.search(rf"^foreach {LOOPS[name]} ([\d ]+)$", text, re.MULTILINE)
    param = re.search(r"^\.param code=.*$", text, re.MULTILINE)
    if control is None or loop is None or param is None:
        raise RunError(f"{DECKS[name]} has no .param line or .control block with a foreach loop")
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    loose = re.search(r"^\.include rf_options\.inc\s*$", text, re.MULTILINE) is not None
    return param.group(0), saves, control.group(1), [int(f) for f in loop.group(1).split()], loose


def deck_runs(folder, name, setting):
    param, saves, control, frequencies, loose = parts(name)
    prf = float(re.search(r"prf=(\S+)", param).group(1))
    plo = float(re.search(r"plo=(\S+)", param).group(1))
    body = "\n".join([mixer_runs.ports(8, 18e9, prf=prf, plo=plo)] + saves)
    if setting == "tight":
        control = one_ps(control)
    jobs, rawfiles = [], []
    for f in frequencies:
        one = re.sub(rf"^foreach {LOOPS[name]} [\d ]+$", f"foreach {LOOPS[name]} {f}", control, flags=re.MULTILINE)
        deck = mixer_runs.transistor_deck(f"{name} at {f} GHz, {setting} setting", body, one,
                                  rf=setting == "signoff" and loose)
        where = folder / setting / f"{name}_{f}"
        jobs.append((mixer_runs.run, (where, deck, [f"{name}_{f}"])))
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
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(gathered)
    text = io.StringIO()
    try:
        with contextlib.redirect_stdout(text):
            reader()
    finally:
        os.environ["SIGNOFF_DIR"] = saved
    return mixer_runs.figures(text.getvalue())


def point_jobs(folder, setting, voltages):
    jobs = []
    points = [(f"code{k}_{ghz}g", ghz, voltages[k], RF_DBM) for ghz in (6, 12, 18) for k in (0, 8, 15)]
    for name, ghz, vb, prf in points + [("sweep_top", 18, None, 3.0)]:
        deck = mixer_runs.point_deck(ghz * 1e9, vb, 8, prf)
        if setting == "tight":
            deck = one_ps(deck.replace(mixer_runs.RF_OPTIONS.read_text(), ""))
        jobs.append((name, prf, folder / setting / f"point_{name}", deck))
    return jobs


def main():
    folder = mixer_runs.run_folder()
    voltages = mixer_runs.rising_code_voltages(folder / "codes")
    jobs, rawfiles, points = [], {}, {}
    for setting in SETTINGS:
        for name in DECKS:
            more, files = deck_runs(folder, name, setting)
            jobs += more
            rawfiles[setting, name] = files
        points[setting] = point_jobs(folder, setting, voltages)
        jobs += [(mixer_runs.run, (where, deck, ["point"])) for _, _, where, deck in points[setting]]
    mixer_runs.run_all(jobs)

    results = {}
    for setting in SETTINGS:
        found = {}
        for name in DECKS:
            sub = folder / setting / f"read_{name}"
            found.update({f"{name}.{key}": value for key, value in
                          measured(sub, rawfiles[setting, name], getattr(measure, name)).items()})
        for name, prf, where, _ in points[setting]:
            found[f"point.{name}_cl_db"] = mixer_runs.if_loss(where / "point", prf)
        results[setting] = found

    worst, where = 0.0, ""
    worst_v, where_v = 0.0, ""
    for key in sorted(results["tight"]):
        tight, signoff = results["tight"][key], results["signoff"].get(key)
        if signoff is None:
            raise RunError(f"{key} was measured at the tight setting only")
        label = key.replace(".", "_")
        show(f"tight_{label}", tight)
        show(f"signoff_{label}", signoff)
        if key.endswith("_db") and abs(signoff - tight) > worst:
            worst, where = abs(signoff - tight), key
        if key.endswith("_v") and abs(signoff - tight) > worst_v:
            worst_v, where_v = abs(signoff - tight), key
    show("worst_difference_db", worst)
    print(f"largest difference of a dB figure: {where}")
    show("worst_difference_v", worst_v)
    print(f"largest difference of a voltage figure: {where_v}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, ValueError, OSError, KeyError) as error:
        sys.exit(f"tolerances: {error}")
