import math
import re
import sys
from pathlib import Path

MU0 = 4e-7 * math.pi
# TopMetal2: 3.0 um thick, 0.011 ohm/sq (the kit's typical interconnect figures, doc/design_note.rst)
THICKNESS_UM = 3.0
SHEET_OHM = 0.011
# square spiral, current-sheet coefficients (Mohan et al., 1999)
C1, C2, C3, C4 = 1.27, 2.07, 0.18, 0.13
TURNS = 2
WIDTH_UM = 8.0
SPACE_UM = 2.0
Q_MIN = 10.0
Q_GHZ = (6.0, 18.0, 30.0)
ROOT = Path(__file__).resolve().parent.parent
# each line coil's pin pitch on the drawn core: cell pitches 71.5, 96 and 79 um less the 8 um
# that an inner node's pins sit either side of its cell (layout/ossel_core.tcl)
PITCH_UM = {"xlg12": 63.5, "xlg23": 80.0, "xlg34": 71.0, "xld12": 63.5, "xld23": 80.0, "xld34": 71.0}


def coil_values():
    """The line coils outside the core, in nH, as circuit/ossel_mixer.spice places them."""
    found = {}
    for line in (ROOT / "circuit" / "ossel_mixer.spice").read_text().splitlines():
        match = re.match(r"^(xl[gd]\d\d) .* ossel_coil l=([\d.]+)n\b", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != set(PITCH_UM):
        raise SystemExit(f"circuit/ossel_mixer.spice has line coils {sorted(found)}, not {sorted(PITCH_UM)}")
    return found


def inductance_nh(d_out_um, turns=TURNS, width=WIDTH_UM, space=SPACE_UM):
    """Current-sheet inductance of a square spiral of outer side d_out_um."""
    d_in = d_out_um - 2 * (turns * width + (turns - 1) * space)
    if d_in <= 0:
        raise ValueError(f"a {d_out_um} um coil of {turns} turns has no inside")
    d_avg = (d_out_um + d_in) / 2 * 1e-6
    rho = (d_out_um - d_in) / (d_out_um + d_in)
    return MU0 * turns ** 2 * d_avg * C1 / 2 * (math.log(C2 / rho) + C3 * rho + C4 * rho ** 2) * 1e9


def quality(d_out_um, ghz, turns=TURNS, width=WIDTH_UM, space=SPACE_UM):
    """Q from the trace's series resistance, the current in one skin depth on each face."""
    d_in = d_out_um - 2 * (turns * width + (turns - 1) * space)
    length_um = 4 * turns * (d_out_um + d_in) / 2
    resistivity = SHEET_OHM * THICKNESS_UM * 1e-6
    skin_um = math.sqrt(resistivity / (math.pi * ghz * 1e9 * MU0)) * 1e6
    carrying_um = 2 * skin_um * (1 - math.exp(-THICKNESS_UM / (2 * skin_um)))
    ohms = resistivity * length_um / (width * carrying_um * 1e-6)
    return 2 * math.pi * ghz * 1e9 * inductance_nh(d_out_um, turns, width, space) * 1e-9 / ohms


def footprint_um(nh, turns=TURNS, width=WIDTH_UM):
    """Smallest outer side, in 0.5 um steps, whose inductance reaches nh."""
    side = 2 * (turns * width + (turns - 1) * SPACE_UM) + 0.5
    while inductance_nh(side, turns, width) < nh:
        side += 0.5
    return side


def widest(nh, pitch):
    """The widest trace, in 0.5 um steps from WIDTH_UM, whose coil still fits the pitch."""
    width = WIDTH_UM
    if footprint_um(nh, TURNS, width) > pitch:
        return width
    while footprint_um(nh, TURNS, width + 0.5) <= pitch:
        width += 0.5
    return width


def main():
    print(f"square spirals on TopMetal2, {TURNS} turns {SPACE_UM:g} um apart, each as wide as its pin pitch allows")
    print("coil   L/nH    pitch/um  width/um  side/um  " + "  ".join(f"Q@{ghz:g}GHz" for ghz in Q_GHZ))
    low = False
    for name, nh in coil_values().items():
        width = widest(nh, PITCH_UM[name])
        side = footprint_um(nh, TURNS, width)
        qs = [quality(side, ghz, TURNS, width) for ghz in Q_GHZ]
        low |= min(qs) < Q_MIN or side > PITCH_UM[name]
        print(f"{name:6s} {nh:.4f}  {PITCH_UM[name]:8.1f}  {width:8.1f}  {side:7.1f}   "
              + "  ".join(f"{q:8.1f}" for q in qs))
    if low:
        sys.exit(f"a coil has Q below {Q_MIN:g} or is wider than its pitch")


if __name__ == "__main__":
    main()
