"""model: the behavioural model fitted to transistor transients of the whole mixer at this corner.

1. The 16 code voltages from operating points of the whole mixer (extracted core) set the bias axis:
   100 mV below code 0000 to 100 mV above code 1111, five equally spaced points.
2. Transistor transients with VB forced at the core's VB net (RF at -33 dBm, LO at RF - 1 GHz and
   4 dBm) at all five points of the axis at 6, 12, 18, 24 and 30 GHz, and the quartic of CL in VB
   through the five points at each frequency, which the model interpolates in frequency. No leaner
   grid holds (doc/model_note.rst, Lean fits).
3. An 18 GHz sweep of RF power on transistors at code 1000 (the bias generator running): the cubic
   term and the transistor P1dB.
4. Agreement (cl18_error_db): transistor transients at 18 GHz at three biases the fit never used,
   the fitted best bias and two codes either side of it, against the compiled model run in ngspice
   at the same biases; the worst of the three. One more pair at 21 GHz, a frequency the fit never
   used, at the best bias, is printed (cl21_error_db) and gates nothing.
5. The model's own compression curve at 18 GHz, code 1000's voltage: p1db_in_dbm.
6. The corner's trimmed code: the trim procedure (ossel.trim) on the 18 GHz quartic (no compression
   term, as in the trim bench) run in ngspice at the code voltages of this corner, which has no
   mismatch. bench/conversion.sp and bench/match.sp then run on transistors at that code, one RF
   frequency a process, and bench/measure.py reads them, so this bench prints the figures of those
   benches at the trimmed code (cl_6g_db .. iso_lo_rf_db), which project rows hold to the same
   limits. Both decks drive the mixer alike, so a frequency that both list runs once, with the
   nodes of both saved and the conversion deck's tolerances, and the match figures at 6, 12, 18, 24
   and 30 GHz are read from the conversion runs.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
import mixer_runs as mr
from mixer_runs import RunError, show

import ossel.model as om
import ossel.trim as ot

FIT_GHZ = 18
OTHER_GHZ = (6, 12, 24, 30)
SWEEP_DBM = (-30, -6, -3, 0, 3)
# the transistor sweep's range: beyond it the cubic is not fitted (its loss peaks near +6 dBm)
MODEL_SWEEP_DBM = tuple(range(-30, 4))
CHECK_CODES = (-2, 0, 2)
UNFITTED_GHZ = 21
# a check bias this close to a fitted point is moved off it, V
CHECK_CLEARANCE = 0.005
DECKS = {"conversion": mr.ROOT / "bench" / "conversion.sp", "match": mr.ROOT / "bench" / "match.sp"}


def show_sweep(prefix, p1db_name, powers, losses):
    """Print a sweep of RF power and its P1dB; a sweep that never compresses 1 dB prints no P1dB."""
    for k, (prf, cl) in enumerate(zip(powers, losses)):
        show(f"{prefix}{k}_pin_dbm", prf)
        show(f"{prefix}{k}_cl_db", cl)
    p1db = om.p1db_dbm(powers, losses)
    if p1db is None:
        print(f"no {p1db_name}: the loss rises less than 1 dB up to {powers[-1]} dBm")
    else:
        show(p1db_name, p1db)


def check_biases(best, step, axis):
    """The best bias and two codes either side, each moved off any fitted point and held to the axis."""
    biases = []
    for codes in CHECK_CODES:
        vb = min(max(best + codes * step, float(axis[0])), float(axis[-1]))
        for point in axis:
            if abs(vb - point) < CHECK_CLEARANCE:
                # off the point towards the inside of the axis, where the model is not held
                inward = vb >= point and point < float(axis[-1]) or point <= float(axis[0])
                vb = point + CHECK_CLEARANCE if inward else point - CHECK_CLEARANCE
        biases.append(vb)
    return biases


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


def measure_decks(folder, rawfiles):
    """bench/measure.py's conversion and match figures of the rawfiles, gathered in one folder as it reads them."""
    gathered = folder / "measured"
    gathered.mkdir(exist_ok=True)
    for path, name in rawfiles:
        target = gathered / name
        if target.exists():
            target.unlink()
        os.link(path, target)
    os.environ["SIGNOFF_DIR"] = str(gathered)
    try:
        sys.stdout.flush()
        measure.conversion()
        measure.match()
    finally:
        os.environ["SIGNOFF_DIR"] = str(folder)


def main():
    folder = mr.run_folder()
    voltages = mr.rising_code_voltages(folder / "codes")
    axis = mr.fit_axis(voltages)
    vc = float(axis[len(axis) // 2])
    step = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
    show("axis_lo_v", axis[0])
    show("axis_hi_v", axis[-1])
    for k, vb in enumerate(axis):
        show(f"fit_vb{k}_v", vb)

    with ThreadPoolExecutor(max_workers=mr.cores()) as pool:
        # 18 GHz first: the agreement biases wait for its fit
        fit = [pool.submit(mr.point_loss, folder / f"fit_{FIT_GHZ}g_{k}", FIT_GHZ * 1e9, vb)
               for k, vb in enumerate(axis)]
        others = {ghz: [pool.submit(mr.point_loss, folder / f"fit_{ghz}g_{k}", ghz * 1e9, vb)
                        for k, vb in enumerate(axis)] for ghz in OTHER_GHZ}
        sweep = [pool.submit(mr.point_loss, folder / f"sweep_{k}", FIT_GHZ * 1e9, None, 8, prf)
                 for k, prf in enumerate(SWEEP_DBM)]

        cl18 = [job.result() for job in fit]
        base = om.fit_quartic(axis, cl18, vc)
        best, _ = om.quartic_minimum(base, vc, axis[0], axis[-1])
        biases = check_biases(best, step, axis)
        checks = [pool.submit(mr.point_loss, folder / f"check_{k}", FIT_GHZ * 1e9, vb)
                  for k, vb in enumerate(biases)]
        unfitted = pool.submit(mr.point_loss, folder / "check_unfitted", UNFITTED_GHZ * 1e9, best)

        trimmed = ot.trim(mr.ModelSource(folder, mr.trim_card(base, vc, axis), voltages))
        rawfiles, jobs = frequency_runs(folder, trimmed.code)
        decks = [pool.submit(function, *args) for function, args in jobs]
        mr.wait_all([*fit, *sweep, *checks, unfitted, *decks, *(job for jobs in others.values() for job in jobs)])

    coefficients = {FIT_GHZ * 1e9: base}
    for k, value in enumerate(cl18):
        show(f"cl_{FIT_GHZ}g_vb{k}_db", value)
    # the plan's first fit, a least-squares quadratic, for the record (doc/design_review.rst, M1)
    show(f"fit_residual_{FIT_GHZ}g_db", max(abs(r) for r in om.fit_quadratic(axis, cl18, vc)[3]))
    for ghz, jobs in others.items():
        cl = [job.result() for job in jobs]
        for k, value in enumerate(cl):
            show(f"cl_{ghz}g_vb{k}_db", value)
        coefficients[ghz * 1e9] = om.fit_quartic(axis, cl, vc)
    for ghz in sorted(coefficients):
        for k, a in enumerate(coefficients[ghz]):
            show(f"a{k}_{ghz / 1e9:g}g", a)
    show("best_vb_v", best)

    sweep = [job.result() for job in sweep]
    show_sweep("sweep", "p1db_transistor_dbm", SWEEP_DBM, sweep)
    try:
        c3 = om.fit_cubic(SWEEP_DBM, sweep)
    except ValueError as error:
        # the model then has no compression and gives no P1dB, which leaves the stretch row without a value
        print(f"no cubic term: {error}")
        c3 = 0.0
    show("c3_per_v2", c3)
    card = om.model_card("mixm", coefficients, vc, c3, axis=(axis[0], axis[-1]))
    (folder / "ossel_mixer.model").write_text(card + "\n")

    pairs = [(f"check_{k}", FIT_GHZ, vb, job.result()) for k, (vb, job) in enumerate(zip(biases, checks))]
    pairs.append(("check_unfitted", UNFITTED_GHZ, best, unfitted.result()))
    jobs = [(mr.model_loss, (folder / f"model_{name}", card, ghz * 1e9, vb)) for name, ghz, vb, _ in pairs]
    model = mr.run_all(jobs)
    errors = []
    for (name, ghz, vb, transistor), value in zip(pairs, model):
        show(f"{name}_vb_v", vb)
        show(f"{name}_transistor_db", transistor)
        show(f"{name}_model_db", value)
        if ghz == FIT_GHZ:
            errors.append(abs(value - transistor))
        else:
            show(f"cl{ghz}_error_db", abs(value - transistor))
    show("cl18_error_db", max(errors))

    jobs = [(mr.model_loss, (folder / f"model_sweep_{k}", card, FIT_GHZ * 1e9, voltages[8], prf))
            for k, prf in enumerate(MODEL_SWEEP_DBM)]
    model_sweep = mr.run_all(jobs)
    show_sweep("model_sweep", "p1db_in_dbm", MODEL_SWEEP_DBM, model_sweep)

    for code, loss in sorted(trimmed.losses.items()):
        show(f"code{code}_cl_db", loss)
    show("code", trimmed.code)
    measure_decks(folder, rawfiles)


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
    finally:
        mr.show_cpu()
