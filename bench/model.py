"""model: the behavioural model fitted to transistor transients of the whole mixer at this corner.

1. The 16 code voltages from operating points of the whole mixer (extracted core) set the bias axis:
   100 mV below code 0000 to 100 mV above code 1111, five equally spaced points.
2. Transistor transients with VB forced at the core's VB net, at each point of the axis, at 6, 12,
   18, 24 and 30 GHz (RF at -33 dBm, LO at RF - 1 GHz and 4 dBm): the quartic of CL in VB through
   the five points at each frequency, which the model interpolates in frequency. The least-squares
   quadratic that the plan first named is printed beside it for the record (fit_residual_*): it
   misses the points by up to 1.1 dB (doc/model_note.rst).
3. An 18 GHz sweep of RF power on transistors at code 1000 (the bias generator running): the cubic
   term and the transistor P1dB.
4. One more transistor transient at 18 GHz at a bias between two fitted points, and the model
   compiled and run in ngspice at that bias: cl18_error_db.
5. The model's own compression curve at 18 GHz, code 1000's voltage: p1db_in_dbm.
"""
import sys

import mixer_runs as mr
from mixer_runs import RunError, show

import ossel.model as om

FREQUENCIES_GHZ = (6, 12, 18, 24, 30)
SWEEP_DBM = (-30, -18, -12, -8, -5, -2, 0, 3)
# the transistor sweep's range: beyond it the cubic is not fitted (its loss peaks near +6 dBm)
MODEL_SWEEP_DBM = tuple(range(-30, 4))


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


def main():
    folder = mr.run_folder()
    voltages = mr.rising_code_voltages(folder / "codes")
    axis = mr.fit_axis(voltages)
    vc = float(axis[len(axis) // 2])
    # between the two fitted points that straddle code 1000's voltage
    upper = next(k for k in range(1, len(axis)) if axis[k] >= voltages[8])
    check_vb = 0.5 * (axis[upper - 1] + axis[upper])
    show("axis_lo_v", axis[0])
    show("axis_hi_v", axis[-1])
    for k, vb in enumerate(axis):
        show(f"fit_vb{k}_v", vb)
    show("check_vb_v", check_vb)

    jobs = []
    for ghz in FREQUENCIES_GHZ:
        for k, vb in enumerate(axis):
            jobs.append((mr.point_loss, (folder / f"fit_{ghz}g_{k}", ghz * 1e9, vb)))
    jobs.append((mr.point_loss, (folder / "check", 18e9, check_vb)))
    for k, prf in enumerate(SWEEP_DBM):
        jobs.append((mr.point_loss, (folder / f"sweep_{k}", 18e9, None, 8, prf)))
    losses = mr.run_all(jobs)

    coefficients, at = {}, 0
    for ghz in FREQUENCIES_GHZ:
        cl = losses[at:at + len(axis)]
        at += len(axis)
        for k, value in enumerate(cl):
            show(f"cl_{ghz}g_vb{k}_db", value)
        coefficients[ghz * 1e9] = om.fit_quartic(axis, cl, vc)
        for k, a in enumerate(coefficients[ghz * 1e9]):
            show(f"a{k}_{ghz}g", a)
        residuals = om.fit_quadratic(axis, cl, vc)[3]
        show(f"fit_residual_{ghz}g_db", max(abs(r) for r in residuals))
    cl18_transistor = losses[at]
    sweep = losses[at + 1:]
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

    cl18_model = mr.model_loss(folder / "model_check", card, 18e9, check_vb)
    show("cl18_transistor_db", cl18_transistor)
    show("cl18_model_db", cl18_model)
    show("cl18_error_db", abs(cl18_model - cl18_transistor))

    jobs = [(mr.model_loss, (folder / f"model_sweep_{k}", card, 18e9, voltages[8], prf))
            for k, prf in enumerate(MODEL_SWEEP_DBM)]
    model_sweep = mr.run_all(jobs)
    show_sweep("model_sweep", "p1db_in_dbm", MODEL_SWEEP_DBM, model_sweep)


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
