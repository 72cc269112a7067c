"""trim: the production trim procedure on the model, for one corner and mismatch sample.

1. The 16 code voltages from operating points of the whole mixer (extracted core, this sample's
   mismatch). They must rise strictly, or no trim figure is printed.
2. The model at 18 GHz, fitted in this run: transistor transients with VB forced at the core's VB
   net at five points from 100 mV below code 0000 to 100 mV above code 1111, and the quartic of CL
   in VB through them (the trim needs 18 GHz alone, so the model card carries this fit at every
   frequency and is run at 18 GHz only).
3. The trim procedure (ossel.trim) with the model in ngspice as its source of IF power: VB at each
   code's voltage, the IF read by the procedure's tone measurement, the lowest loss picked.
4. The best continuous bias: a search over VB on the same model runs, read by the same measurement
   (H4: both sides of the error are one quantity). A best bias within 10 mV of the fitted axis's
   edge gives no figure, since the code range may not reach it.
"""
import sys

import mixer_runs as mr
from mixer_runs import RunError, show

import ossel.trim as ot


def main():
    folder = mr.run_folder()
    voltages = mr.code_voltages(folder / "codes")
    for k, value in enumerate(voltages):
        if value is not None:
            show(f"code{k}_vb_v", value)
    problem = mr.check_rising(voltages)
    if problem:
        # no trim figure: the row fails for want of a value
        show("rising", 0)
        print(f"no trim figure: {problem}")
        return
    show("rising", 1)

    card, axis = mr.fitted_card(folder, voltages)
    source = mr.ModelSource(folder, card, voltages)
    result = ot.trim(source)
    for code, loss in sorted(result.losses.items()):
        show(f"code{code}_cl_db", loss)
    show("code", result.code)

    def loss_at(vb):
        return ot.TRIM_RF_DBM - ot.rawfile_if_power_dbm(source.at_bias(vb))

    best_vb, best_loss, at_edge = ot.best_bias(loss_at, float(axis[0]), float(axis[-1]))
    # the code runs are runs of the same model on the same axis: a code that beats the search
    # (by less than the search's tolerance) is the best bias found
    best_code_loss = min(result.losses.values())
    if best_code_loss < best_loss:
        best_vb, best_loss = voltages[result.code], best_code_loss
    show("best_vb_v", best_vb)
    show("best_cl_db", best_loss)
    show("model_runs", source.runs)
    if at_edge:
        print(f"no trim figure: the best bias {best_vb:.4f} V lies within 10 mV of the fitted axis "
              f"({axis[0]:.4f} to {axis[-1]:.4f} V)")
        return
    show("error_db", ot.trim_error(result.losses, result.code, best_loss))
    show("pretrim_error_db", ot.trim_error(result.losses, 8, best_loss))


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, OSError, KeyError) as error:
        sys.exit(f"trim: {error}")
    finally:
        mr.show_cpu()
