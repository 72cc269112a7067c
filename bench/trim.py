import sys

import mixer_runs
from mixer_runs import RunError, show

import ossel.trim
from ossel.ports import RF_DBM


def main():
    folder = mixer_runs.run_folder()
    voltages = mixer_runs.code_voltages(folder / "codes")
    for k, value in enumerate(voltages):
        if value is not None:
            show(f"code{k}_vb_v", value)
    problem = mixer_runs.check_rising(voltages)
    if problem:
        # no trim figure: the row fails for want of a value
        show("rising", 0)
        print(f"no trim figure: {problem}")
        return
    show("rising", 1)

    card, axis = mixer_runs.fitted_card(folder, voltages)
    source = mixer_runs.ModelSource(folder, card, voltages)
    result = ossel.trim.trim(source)
    for code, loss in sorted(result.losses.items()):
        show(f"code{code}_cl_db", loss)
    show("code", result.code)

    def loss_at(vb):
        return RF_DBM - ossel.trim.rawfile_if_power_dbm(source.at_bias(vb))

    best_vb, best_loss, at_edge = ossel.trim.best_bias(loss_at, float(axis[0]), float(axis[-1]))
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
    show("error_db", ossel.trim.trim_error(result.losses, result.code, best_loss))
    show("pretrim_error_db", ossel.trim.trim_error(result.losses, 8, best_loss))


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, OSError, KeyError) as error:
        sys.exit(f"trim: {error}")
    finally:
        mixer_runs.show_cpu()
