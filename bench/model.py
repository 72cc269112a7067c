import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
import mixer_runs
from mixer_runs import RunError, show

import ossel.trim
from ossel.model import (fit_quadratic, fit_quartic, fit_rapp, model_card, p1db_dbm, p1db_straddle,
                         quartic_minimum, rapp_p1db_dbm)

FIT_GHZ = 18
OTHER_GHZ = (6, 12, 24, 30)
# compression sweep at code 1000; -30 dBm is the small-signal reference
REFERENCE_DBM = -30.0
COARSE_DBM = (REFERENCE_DBM, -6.0, -3.0, 0.0)
# bracketing points: placed 0.4 dB either side of the estimated P1dB, read when within 0.5 dB
BRACKET_DB = 0.4
BRACKET_SPAN_DB = 1.0
BRACKET_ROUNDS = 2
MAX_COMPRESSION_DB = 3.0
MODEL_SWEEP_DBM = tuple(float(p) for p in range(-30, 4))
MODEL_BRACKET_DB = 0.1
CHECK_CODES = (-2, 0, 2)
UNFITTED_GHZ = 21
# a check bias this close to a fitted point is moved off it, V
CHECK_CLEARANCE = 0.005
DECKS = {"conversion": mixer_runs.ROOT / "bench" / "conversion.sp", "match": mixer_runs.ROOT / "bench" / "match.sp"}


def estimate_p1db(points):
    """The transistors' P1dB as the limiter fitted to the points so far gives it, else read linearly."""
    powers, losses = zip(*sorted(points.items()))
    try:
        return rapp_p1db_dbm(*fit_rapp(powers, losses, REFERENCE_DBM, max_compression_db=MAX_COMPRESSION_DB))
    except ValueError:
        return p1db_dbm(powers, losses)


def bracketed(points):
    """True once two points at most BRACKET_SPAN_DB apart straddle the first 1 dB rise."""
    straddle = p1db_straddle(*zip(*sorted(points.items())))
    return straddle is not None and straddle[1] - straddle[0] <= BRACKET_SPAN_DB + 1e-9


def compression_sweep(pool, folder, coarse):
    """The transistor sweep: the coarse points, then pairs either side of the estimated P1dB until one brackets it."""
    points = dict(zip(COARSE_DBM, (job.result() for job in coarse)))
    for round_number in range(BRACKET_ROUNDS):
        if bracketed(points):
            break
        estimate = estimate_p1db(points)
        if estimate is None:
            break
        powers = [round(estimate + side * BRACKET_DB, 2) for side in (-1, 1)]
        powers = [p for p in powers if all(abs(p - q) > 0.05 for q in points)]
        jobs = [pool.submit(mixer_runs.point_loss, folder / f"sweep_bracket_{round_number}_{k}", FIT_GHZ * 1e9,
                            None, 8, power) for k, power in enumerate(powers)]
        points.update(zip(powers, (job.result() for job in jobs)))
    return points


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
    body = "\n".join([mixer_runs.ports(code, 18e9)] + saves)
    jobs, rawfiles, done = [], [], {}
    for name, (_, control, frequencies, rf_options) in parts.items():
        for rf in frequencies:
            if rf in done:
                rawfiles.append((done[rf], f"{name}_{rf}"))
                continue
            one = re.sub(r"^foreach rf [\d ]+$", f"foreach rf {rf}", control, flags=re.MULTILINE)
            deck = mixer_runs.transistor_deck(f"{name} deck at code {code:04b}, RF {rf} GHz", body, one, rf=rf_options)
            where = folder / f"{name}_{rf}g"
            jobs.append((mixer_runs.run, (where, deck, [f"{name}_{rf}"])))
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
    folder = mixer_runs.run_folder()
    voltages = mixer_runs.rising_code_voltages(folder / "codes")
    axis = mixer_runs.fit_axis(voltages)
    vc = float(axis[len(axis) // 2])
    step = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
    show("axis_lo_v", axis[0])
    show("axis_hi_v", axis[-1])
    for k, vb in enumerate(axis):
        show(f"fit_vb{k}_v", vb)

    with ThreadPoolExecutor(max_workers=mixer_runs.cores()) as pool:
        # 18 GHz and the coarse sweep first: the agreement biases and the bracketing points wait for them
        fit = [pool.submit(mixer_runs.point_loss, folder / f"fit_{FIT_GHZ}g_{k}", FIT_GHZ * 1e9, vb)
               for k, vb in enumerate(axis)]
        coarse = [pool.submit(mixer_runs.point_loss, folder / f"sweep_{k}", FIT_GHZ * 1e9, None, 8, prf)
                  for k, prf in enumerate(COARSE_DBM)]
        others = {ghz: [pool.submit(mixer_runs.point_loss, folder / f"fit_{ghz}g_{k}", ghz * 1e9, vb)
                        for k, vb in enumerate(axis)] for ghz in OTHER_GHZ}

        cl18 = [job.result() for job in fit]
        base = fit_quartic(axis, cl18, vc)
        best, _ = quartic_minimum(base, vc, axis[0], axis[-1])
        biases = check_biases(best, step, axis)
        checks = [pool.submit(mixer_runs.point_loss, folder / f"check_{k}", FIT_GHZ * 1e9, vb)
                  for k, vb in enumerate(biases)]
        unfitted = pool.submit(mixer_runs.point_loss, folder / "check_unfitted", UNFITTED_GHZ * 1e9, best)

        trimmed = ossel.trim.trim(mixer_runs.ModelSource(folder, mixer_runs.trim_card(base, vc, axis), voltages))
        rawfiles, jobs = frequency_runs(folder, trimmed.code)
        decks = [pool.submit(function, *args) for function, args in jobs]
        points = compression_sweep(pool, folder, coarse)
        mixer_runs.wait_all([*fit, *checks, unfitted, *decks, *(job for jobs in others.values() for job in jobs)])

    coefficients = {FIT_GHZ * 1e9: base}
    for k, value in enumerate(cl18):
        show(f"cl_{FIT_GHZ}g_vb{k}_db", value)
    # the plan's first fit, a least-squares quadratic, for the record (doc/design_review.rst, M1)
    show(f"fit_residual_{FIT_GHZ}g_db", max(abs(r) for r in fit_quadratic(axis, cl18, vc)[3]))
    for ghz, jobs in others.items():
        cl = [job.result() for job in jobs]
        for k, value in enumerate(cl):
            show(f"cl_{ghz}g_vb{k}_db", value)
        coefficients[ghz * 1e9] = fit_quartic(axis, cl, vc)
    for ghz in sorted(coefficients):
        for k, a in enumerate(coefficients[ghz]):
            show(f"a{k}_{ghz / 1e9:g}g", a)
    show("best_vb_v", best)

    powers, losses = (list(values) for values in zip(*sorted(points.items())))
    for k, (power, loss) in enumerate(zip(powers, losses)):
        show(f"sweep{k}_pin_dbm", power)
        show(f"sweep{k}_cl_db", loss)
    transistor_p1db = p1db_dbm(powers, losses) if bracketed(points) else None
    if transistor_p1db is None:
        print("no p1db_transistor_dbm: no two sweep points within 0.5 dB either side of the estimate "
              f"bracket a 1 dB rise; rise over {REFERENCE_DBM:g} dBm: "
              f"{[round(loss - losses[0], 3) for loss in losses]} dB")
    else:
        low, high = p1db_straddle(powers, losses)
        show("p1db_bracket_low_dbm", low)
        show("p1db_bracket_high_dbm", high)
        show("p1db_transistor_dbm", transistor_p1db)
    try:
        limiter = fit_rapp(powers, losses, REFERENCE_DBM, max_compression_db=MAX_COMPRESSION_DB)
    except ValueError as error:
        # the model then has no compression and gives no P1dB, which leaves both compression rows without a value
        print(f"no limiter: {error}")
        limiter = None
    else:
        show("limiter_vsat_v", limiter[0])
        show("limiter_smoothness", limiter[1])
    card = model_card("mixm", coefficients, vc, limiter, axis=(axis[0], axis[-1]))
    (folder / "ossel_mixer.model").write_text(card + "\n")

    pairs = [(f"check_{k}", FIT_GHZ, vb, job.result()) for k, (vb, job) in enumerate(zip(biases, checks))]
    pairs.append(("check_unfitted", UNFITTED_GHZ, best, unfitted.result()))
    jobs = [(mixer_runs.model_loss, (folder / f"model_{name}", card, ghz * 1e9, vb)) for name, ghz, vb, _ in pairs]
    model = mixer_runs.run_all(jobs)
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

    # the model at the transistor points, on a 1 dB grid, and either side of its own P1dB
    model_powers = set(powers) | set(MODEL_SWEEP_DBM)
    if limiter is not None:
        estimate = rapp_p1db_dbm(*limiter)
        model_powers |= {round(estimate + side * MODEL_BRACKET_DB, 3) for side in (-1, 1)}
    model_powers = sorted(model_powers)
    jobs = [(mixer_runs.model_loss, (folder / f"model_sweep_{k}", card, FIT_GHZ * 1e9, voltages[8], prf))
            for k, prf in enumerate(model_powers)]
    model_losses = dict(zip(model_powers, mixer_runs.run_all(jobs)))
    for k, (power, loss) in enumerate(zip(powers, losses)):
        if loss - losses[0] <= MAX_COMPRESSION_DB:
            show(f"sweep{k}_model_cl_db", model_losses[power])
    for k, power in enumerate(model_powers):
        show(f"model_sweep{k}_pin_dbm", power)
        show(f"model_sweep{k}_cl_db", model_losses[power])
    model_p1db = p1db_dbm(model_powers, [model_losses[power] for power in model_powers])
    if model_p1db is None:
        print(f"no p1db_in_dbm: the model's loss rises less than 1 dB up to {model_powers[-1]:g} dBm")
    else:
        show("p1db_in_dbm", model_p1db)
        if transistor_p1db is not None:
            show("p1db_gap_db", abs(model_p1db - transistor_p1db))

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
        mixer_runs.show_cpu()
