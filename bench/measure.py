import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ossel  # noqa: E402
from ossel.leads import LeadFileError, check_lead_file  # noqa: E402
from ossel.ports import IF_FREQUENCY, LO_DBM, PORT_OHMS, RF_DBM  # noqa: E402


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def check_leads():
    """The lead file must be fresh; signoff runs a post in the root of the project whose deck included it."""
    try:
        check_lead_file(Path.cwd())
    except LeadFileError as error:
        raise MeasureError(str(error)) from None


def load(name):
    return ossel.read_plot(run_folder() / name)


def settled_tone(plot, vector, frequency, periods, tolerance_db, reference=None):
    """The tone over the last whole IF periods, after checking that the periods before agree.

    A small leak is judged against a reference amplitude instead of itself: it has settled when its
    change is tolerance_db below the reference.
    """
    time = plot["time"]
    start, stop = ossel.last_periods(time, 2 * periods)
    middle = start + periods * ossel.IF_PERIOD
    earlier = ossel.tone_amplitude(time, plot[vector], frequency, start, middle)
    later = ossel.tone_amplitude(time, plot[vector], frequency, middle, stop)
    if reference is not None:
        if abs(later - earlier) > abs(reference) * 10 ** (-tolerance_db / 20):
            raise MeasureError(f"{vector} at {frequency / 1e9:g} GHz moves by more than {tolerance_db:g} dB below "
                               f"the reference between the last two windows of {periods} IF periods")
        return later
    if abs(later) == 0 or abs(earlier) == 0:
        raise MeasureError(f"{vector} holds no tone at {frequency / 1e9:g} GHz")
    drift = 20 * np.log10(abs(later) / abs(earlier))
    if abs(drift) > tolerance_db:
        raise MeasureError(f"{vector} at {frequency / 1e9:g} GHz is still moving by {drift:.3f} dB between "
                           f"the last two windows of {periods} IF periods, so it has not settled")
    return later


def window_mean(plot, vector, periods):
    time = plot["time"]
    start, stop = ossel.last_periods(time, periods)
    return ossel.tone_amplitude(time, plot[vector], 0.0, start, stop).real


def conversion_loss(plot):
    if_amplitude = settled_tone(plot, "v(if)", IF_FREQUENCY, 2, 0.1)
    return RF_DBM - ossel.power_dbm(if_amplitude, PORT_OHMS), if_amplitude


def show(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def mix18():
    loss, _ = conversion_loss(load("mix18"))
    show("cl_db", loss)


def conversion():
    losses = {}
    for rf in (6, 12, 18, 24, 30):
        plot = load(f"conversion_{rf}")
        loss, if_amplitude = conversion_loss(plot)
        losses[rf] = loss
        if_dbm = ossel.power_dbm(if_amplitude, PORT_OHMS)

        # IF lost in the LO source and in Rlt, relative to the IF port
        lo_port = settled_tone(plot, "v(lo)", IF_FREQUENCY, 2, 40, reference=if_amplitude)
        termination = settled_tone(plot, "v(xdut.xcore.xdrain_ltm)", IF_FREQUENCY, 2, 40, reference=if_amplitude)
        show(f"cl_{rf}g_db", loss)
        show(f"if_in_lo_source_{rf}g_db", ossel.power_dbm(lo_port, PORT_OHMS) - if_dbm)
        show(f"if_in_rlt_{rf}g_db", ossel.power_dbm(termination, PORT_OHMS) - if_dbm)
        show(f"d4_mean_{rf}g_mv", 1e3 * window_mean(plot, "v(xdut.d4)", 2))
        show(f"if_dc_{rf}g_ua", 1e6 * window_mean(plot, "v(if)", 2) / PORT_OHMS)

        if rf == 6:
            # the IF filter's own rejection of the 5 GHz LO, from d4 to the IF port
            lo_frequency = rf * 1e9 - IF_FREQUENCY
            at_d4 = settled_tone(plot, "v(xdut.d4)", lo_frequency, 2, 0.2)
            at_if = settled_tone(plot, "v(if)", lo_frequency, 2, 40, reference=at_d4)
            show("if_filter_rejection_5g_db", 20 * np.log10(abs(at_d4) / abs(at_if)))
    show("flatness_db", max(losses.values()) - min(losses.values()))
    show("cl_worst_db", ossel.worst_max(losses)[1])


def lo_drive():
    for lo in (0, 2, 4, 6, 8):
        loss, _ = conversion_loss(load(f"lo_drive_{lo}"))
        show(f"cl_lo{lo}dbm_db", loss)


def reflection(plot, frequency):
    voltage = settled_tone(plot, "v(rf)", frequency, 1, 0.2)
    current = -settled_tone(plot, "i(vrf)", frequency, 1, 0.2)
    incident = voltage + PORT_OHMS * current
    reflected = voltage - PORT_OHMS * current
    return 20 * np.log10(abs(reflected) / abs(incident))


def match():
    reflections, isolations = {}, {}
    for rf in range(6, 31, 3):
        plot = load(f"match_{rf}")
        reflections[rf] = reflection(plot, rf * 1e9)
        leak = settled_tone(plot, "v(rf)", rf * 1e9 - IF_FREQUENCY, 1, 0.2)
        isolations[rf - 1] = LO_DBM - ossel.power_dbm(leak, PORT_OHMS)
        show(f"s11_{rf}g_db", reflections[rf])
        show(f"iso_lo{rf - 1}g_db", isolations[rf - 1])
    show("s11_db", ossel.worst_max(reflections)[1])
    show("iso_lo_rf_db", ossel.worst_min(isolations)[1])


def pump():
    matches = {}
    for lo in (5, 17, 29):
        plot = load(f"pump_{lo}")
        frequency = lo * 1e9
        for cell in range(1, 5):
            swing = settled_tone(plot, f"v(xdut.d{cell})", frequency, 1, 0.2)
            show(f"lo{lo}g_d{cell}_v", abs(swing))
        voltage = settled_tone(plot, "v(lo)", frequency, 1, 0.2)
        current = -settled_tone(plot, "i(vlo)", frequency, 1, 0.2)
        gamma = (voltage - PORT_OHMS * current) / (voltage + PORT_OHMS * current)
        matches[lo] = 20 * np.log10(abs(gamma))
        show(f"lo{lo}g_match_db", matches[lo])
    show("lo_match_db", ossel.worst_max(matches)[1])


def pump_cells():
    # ids is the channel current along its conduction, never negative, so |v_ds| * ids is the
    # power each cell takes from the LO; the device names exist only in the schematic
    for lo in (5, 17, 29):
        plot = load(f"pump_cells_{lo}")
        time = plot["time"]
        start, stop = ossel.last_periods(time, 1)
        for cell in range(1, 5):
            channel = plot[f"i(@n.xdut.xcore.xcell{cell}.xm.nsg13_lv_nmos[ids])"]
            power = ossel.tone_amplitude(time, np.abs(plot[f"v(xdut.d{cell})"]) * channel, 0.0, start, stop).real
            show(f"lo{lo}g_cell{cell}_uw", 1e6 * power)


def stress():
    peaks = {}
    for lo in (5, 11, 29):
        plot = load(f"stress_{lo}")
        time = plot["time"]
        start, stop = ossel.last_periods(time, 2)
        inside = (time >= start) & (time <= stop)
        for cell in range(1, 5):
            gate = plot[f"v(xdut.g{cell})"][inside]
            drain = plot[f"v(xdut.d{cell})"][inside]
            # source and bulk are both VSS, so three pairs remain
            pairs = {"gs": gate, "ds": drain, "gd": gate - drain}
            for pair, wave in pairs.items():
                peaks[(lo, cell, pair)] = float(np.max(np.abs(wave)))
        show(f"lo{lo}g_peak_v", max(value for key, value in peaks.items() if key[0] == lo))
    for pair in ("gs", "ds", "gd"):
        show(f"v{pair}_peak_v", max(value for key, value in peaks.items() if key[2] == pair))
    show("peak_v", ossel.worst_max({f"{lo}_{cell}_{pair}": value for (lo, cell, pair), value in peaks.items()})[1])


BENCHES = {"mix18": mix18, "lo_drive": lo_drive, "conversion": conversion, "match": match, "pump": pump, "pump_cells": pump_cells,
           "stress": stress}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{','.join(BENCHES)}}}")
    try:
        run_folder()
        check_leads()
        BENCHES[sys.argv[1]]()
    except (MeasureError, ossel.RawFileError, ossel.ToneError, KeyError) as error:
        sys.exit(f"measure.py {sys.argv[1]}: {error}")
