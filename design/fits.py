import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mixer_runs  # noqa: E402
from mixer_runs import RunError, show  # noqa: E402

import ossel.model  # noqa: E402

FREQUENCIES_GHZ = (6, 12, 18, 24, 30)
FULL_SWEEP_DBM = (-30, -18, -12, -8, -6, -5, -3, -2, 0, 3)
FIRST_SWEEP_DBM = (-30, -18, -12, -8, -5, -2, 0, 3)
LEAN_SWEEP_DBM = (-30, -6, -3, 0, 3)
# lean fits of the trim bench's 18 GHz curve: the axis points each uses
TRIM_FITS = {"p0234": (0, 2, 3, 4), "p0134": (0, 1, 3, 4), "p0124": (0, 1, 2, 4), "p024": (0, 2, 4)}


def polynomial_through(axis, points, cl, vc):
    """The polynomial in u = vb - vc through the given axis points, lowest order first."""
    u = np.array([axis[k] for k in points]) - vc
    return np.linalg.solve(np.vander(u, len(points), increasing=True), np.array(cl))


def evaluate(coefficients, u):
    return np.polyval(np.asarray(coefficients)[::-1], u)


def grid():
    folder = mixer_runs.run_folder()
    voltages = mixer_runs.rising_code_voltages(folder / "codes")
    axis = mixer_runs.fit_axis(voltages)
    vc = float(axis[2])
    jobs = [(mixer_runs.point_loss, (folder / f"fit_{ghz}g_{k}", ghz * 1e9, vb))
            for ghz in FREQUENCIES_GHZ for k, vb in enumerate(axis)]
    losses = mixer_runs.run_all(jobs)
    table = {ghz: losses[5 * i:5 * i + 5] for i, ghz in enumerate(FREQUENCIES_GHZ)}
    for ghz, cl in table.items():
        for k, value in enumerate(cl):
            show(f"cl_{ghz}g_vb{k}_db", value)

    # each other frequency as 18 GHz's quartic plus a polynomial through two to four of its points
    # (two: a level and a tilt), or as its own polynomial through three or four; the worst error at
    # the points left out, over the four frequencies, for the best choice of points
    base = ossel.model.fit_quartic(axis, table[18], vc)
    u = np.array(axis) - vc
    for name, shaped, counts in (("corrected", True, (2, 3, 4)), ("own", False, (3, 4))):
        for count in counts:
            best = None
            for points in itertools.combinations(range(5), count):
                worst = 0.0
                for ghz in FREQUENCIES_GHZ:
                    if ghz == 18:
                        continue
                    target = np.array(table[ghz]) - (evaluate(base, u) if shaped else 0.0)
                    fit = polynomial_through(axis, points, target[list(points)], vc)
                    worst = max(worst, float(np.max(np.abs(evaluate(fit, u) - target))))
                if best is None or worst < best[0]:
                    best = (worst, points)
            show(f"{name}{count}_worst_error_db", best[0])
            print(f"{name}{count}: best points {best[1]}")


def sweep():
    folder = mixer_runs.run_folder()
    jobs = [(mixer_runs.point_loss, (folder / f"sweep_{k}", 18e9, None, 8, prf)) for k, prf in enumerate(FULL_SWEEP_DBM)]
    sweep = mixer_runs.run_all(jobs)
    for k, (prf, cl) in enumerate(zip(FULL_SWEEP_DBM, sweep)):
        show(f"sweep{k}_pin_dbm", prf)
        show(f"sweep{k}_cl_db", cl)
    for name, powers in (("full", FULL_SWEEP_DBM), ("first", FIRST_SWEEP_DBM), ("lean", LEAN_SWEEP_DBM)):
        values = [sweep[FULL_SWEEP_DBM.index(prf)] for prf in powers]
        limiter = ossel.model.fit_rapp(powers, values)
        show(f"{name}_vsat_v", limiter[0])
        show(f"{name}_smoothness", limiter[1])
        p1db = ossel.model.p1db_dbm(powers, values)
        if p1db is not None:
            show(f"{name}_p1db_transistor_dbm", p1db)
        show(f"{name}_p1db_limiter_dbm", ossel.model.rapp_p1db_dbm(*limiter))


def trimgrid():
    folder = mixer_runs.run_folder()
    voltages = mixer_runs.rising_code_voltages(folder / "codes")
    axis = mixer_runs.fit_axis(voltages)
    vc = float(axis[2])
    cl = mixer_runs.run_all([(mixer_runs.point_loss, (folder / f"fit_18g_{k}", 18e9, vb)) for k, vb in enumerate(axis)])
    for k, value in enumerate(cl):
        show(f"cl_18g_vb{k}_db", value)
    codes = np.array(voltages) - vc
    quartic = polynomial_through(axis, range(5), cl, vc)
    on_quartic = evaluate(quartic, codes)
    pick = int(np.argmin(on_quartic))
    show("quartic_code", pick)
    agree = 1
    for name, points in TRIM_FITS.items():
        lean = polynomial_through(axis, points, [cl[k] for k in points], vc)
        code = int(np.argmin(evaluate(lean, codes)))
        show(f"{name}_code", code)
        show(f"{name}_cost_db", on_quartic[code] - on_quartic[pick])
        if name == "p0234" and code != pick:
            agree = 0
    show("p0234_agrees", agree)


if __name__ == "__main__":
    try:
        {"grid": grid, "sweep": sweep, "trimgrid": trimgrid}[sys.argv[1]]()
    except (RunError, ValueError, OSError, KeyError, IndexError) as error:
        sys.exit(f"fits: {error}")
