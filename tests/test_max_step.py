import re
import sys

import pytest

from conftest import ROOT, run_ngspice

sys.path.insert(0, str(ROOT / "bench"))
import mixer_runs  # noqa: E402

DECKS = ("match", "stress")


@pytest.mark.parametrize("flo, step", [(5e9, 2e-12), (8e9, 2e-12), (11e9, 1.5e-12), (14e9, 1e-12), (17e9, 1e-12),
                                       (29e9, 1e-12), (1e9, 2e-12), (100e9, 1e-12)])
def test_max_step(flo, step):
    assert mixer_runs.max_step(flo) == pytest.approx(step, abs=1e-18)


def snippet(name):
    """The lines of a deck's loop from 'let fl' up to its transient."""
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    found = re.search(r"^  let fl = .*?\n(.*?)^  tran \S+ \S+ 0 \$&tmax$", text, re.MULTILINE | re.DOTALL)
    assert found, f"bench/{name}.sp has no 'let fl' before a transient with the computed step"
    return "\n".join(line for line in found.group(1).splitlines() if "alterparam" not in line and line.strip() != "reset"
                     and not line.strip().startswith("let fr"))


@pytest.mark.parametrize("name", DECKS)
def test_decks_compute_the_same_step(tmp_path, name):
    los = (5, 8, 11, 14, 17, 29)
    deck = "\n".join([
        f"* the largest step of bench/{name}.sp",
        "r1 a 0 1k",
        "v1 a 0 dc 1",
        ".control",
        "op",
        f"foreach lo {' '.join(map(str, los))}",
        "  let fl = $lo*1e9",
        snippet(name),
        "  echo step $lo $&tmax",
        "end",
        ".endc",
        ".end",
    ])
    proc = run_ngspice(tmp_path, deck)
    found = {int(lo): float(value) for lo, value in re.findall(r"^step (\d+) (\S+)$", proc.stdout, re.MULTILINE)}
    assert set(found) == set(los), proc.stdout
    for lo in los:
        assert found[lo] == pytest.approx(mixer_runs.max_step(lo * 1e9), abs=1e-18)

