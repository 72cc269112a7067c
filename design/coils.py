import math
import sys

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
# name, L in nH, turns, trace width in um; lg23 and lg34 are drawn wider, so that they span the
# 80 and 71 um pitches that ld23 and ld34 set (layout/ossel_core.tcl)
COILS = (("lg12", 0.250, 2, 8.0), ("lg23", 0.267, 2, 12.0), ("lg34", 0.250, 2, 10.0),
         ("ld12", 0.248, 2, 8.0), ("ld23", 0.398, 2, 8.0), ("ld34", 0.248, 2, 8.0))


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


def main():
    print(f"square spirals on TopMetal2, turns {SPACE_UM:g} um apart")
    print("coil  L/nH   turns  width/um  side/um  " + "  ".join(f"Q@{ghz:g}GHz" for ghz in Q_GHZ))
    low = False
    for name, nh, turns, width in COILS:
        side = footprint_um(nh, turns, width)
        qs = [quality(side, ghz, turns, width) for ghz in Q_GHZ]
        low |= min(qs) < Q_MIN
        print(f"{name:5s} {nh:.3f}  {turns:5g}  {width:8.1f}  {side:7.1f}   " + "  ".join(f"{q:8.1f}" for q in qs))
    if low:
        sys.exit(f"a coil has Q below {Q_MIN:g}")


if __name__ == "__main__":
    main()
