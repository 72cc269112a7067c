import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("coils", ROOT / "design" / "coils.py")
coils = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coils)


def test_inductance_rises_with_side():
    sides = (60.0, 70.0, 80.0)
    values = [coils.inductance_nh(side) for side in sides]
    assert values == sorted(values)


def test_two_turn_coil_by_hand():
    # current sheet by hand: d_out 80, d_in 44, d_avg 62 um, rho 0.290: 0.4012 nH
    assert coils.inductance_nh(80.0) == pytest.approx(0.4012, rel=1e-3)


def test_coil_with_no_inside_is_refused():
    with pytest.raises(ValueError):
        coils.inductance_nh(30.0)


def test_every_line_coil_fits_its_pitch_at_q_10():
    for name, nh in coils.coil_values().items():
        width = coils.widest(nh, coils.PITCH_UM[name])
        side = coils.footprint_um(nh, coils.TURNS, width)
        assert side <= coils.PITCH_UM[name], name
        assert min(coils.quality(side, ghz, coils.TURNS, width) for ghz in coils.Q_GHZ) >= coils.Q_MIN, name
