import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ossel  # noqa: E402
from measure import MeasureError, check_leads, run_folder, settled_tone, show  # noqa: E402
from ossel.ports import IF_FREQUENCY, PORT_OHMS  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
RF_FREQUENCY = 18e9
LO_FREQUENCY = RF_FREQUENCY - IF_FREQUENCY
FROZEN_POINTS = 16
HELD_NODES = ("d1", "d2", "d3", "d4", "g1", "g2", "g3", "g4")
HELD_TOLERANCE = 1e-3

# dsb noise figure, an estimate from frozen points of the lo cycle: F = 1 + N / (2 G k T0 R)
# N is the mean over the phases of the IF noise density (V^2/Hz across the load) from .noise with
# the cells held at each phase, taken as quasi-static; the deck makes the load and the RF source's
# resistor noiseless, and the LO source's 50 ohm stays noisy, as in use. Noise reaching the cells
# at 16 and 18 GHz through the high-pass sections is not seen at 1 GHz.
# G is IF power into the load over available RF power, from the transient; the 16 GHz image is
# taken to convert with the same G, so an RF source at T0 puts 2 G k T0 per Hz into the load.


def conversion_gain(plot):
    # available power of a source of open-circuit amplitude a behind R: a^2 / (8 R)
    source = settled_tone(plot, "v(rfs)", RF_FREQUENCY, 2, 0.1)
    output = settled_tone(plot, "v(if)", IF_FREQUENCY, 2, 0.1)
    available = abs(source) ** 2 / (8 * PORT_OHMS)
    delivered = abs(output) ** 2 / (2 * PORT_OHMS)
    return delivered / available


def check_held(plot, transient, k, path):
    # the held voltages are the transient's at phase k of the last lo period; ngspice passes the
    # phase and the voltages on in 6 digits, within 0.3 mV
    time = transient["time"]
    period = 1 / LO_FREQUENCY
    at = time[-1] - period + k * period / FROZEN_POINTS
    for node in HELD_NODES:
        wanted = float(np.interp(at, time, transient[f"v(xdut.{node})"]))
        held = float(np.real(plot[f"held_{node}"][0]))
        if not abs(held - wanted) <= HELD_TOLERANCE:
            raise MeasureError(f"{path} holds {node} at {held:.6g} V, but the transient has {wanted:.6g} V "
                               f"at phase {k} ({at * 1e9:.6g} ns)")


def frozen_noise(folder, transient):
    found = {}
    for path in folder.iterdir():
        match = re.fullmatch(r"noise_(\d+)", path.name)
        if match:
            found[int(match.group(1))] = path
    expected = set(range(FROZEN_POINTS))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise MeasureError(f"frozen points in {folder}: missing {missing}, unexpected {extra}; "
                           f"the deck writes noise_0 to noise_{FROZEN_POINTS - 1}")
    densities = []
    for k in range(FROZEN_POINTS):
        plot = ossel.read_plot(found[k])
        if plot.npoints != 1:
            raise MeasureError(f"{found[k]} holds {plot.npoints} frequencies, not one")
        frequency = float(np.real(plot["frequency"][0]))
        if abs(frequency - IF_FREQUENCY) > 1e-6 * IF_FREQUENCY:
            raise MeasureError(f"{found[k]} is at {frequency:g} Hz, not at the IF")
        # onoise_spectrum is in V/sqrt(Hz)
        density = float(np.real(plot["onoise_spectrum"][0])) ** 2
        if not (np.isfinite(density) and density > 0):
            raise MeasureError(f"{found[k]} holds no usable output noise: {density!r}")
        check_held(plot, transient, k, found[k])
        densities.append(density)
    return np.array(densities)


def noise_figure_db(gain, densities):
    if not (np.isfinite(gain) and gain > 0):
        raise MeasureError(f"conversion gain {gain!r} is not a positive number")
    source = 2 * gain * BOLTZMANN * REFERENCE_KELVIN * PORT_OHMS
    return 10 * np.log10(1 + np.mean(densities) / source)


def main():
    folder = run_folder()
    check_leads()
    transient = ossel.read_plot(folder / "noise_tran")
    gain = conversion_gain(transient)
    densities = frozen_noise(folder, transient)
    show("cl_db", -10 * np.log10(gain))
    show("nf_method_frozen_points", len(densities))
    show("frozen_spread_db", 10 * np.log10(densities.max() / densities.min()))
    show("nf_dsb_db", noise_figure_db(gain, densities))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ossel.RawFileError, ossel.ToneError, KeyError, OSError, ValueError) as error:
        sys.exit(f"noise_post.py: {error}")
