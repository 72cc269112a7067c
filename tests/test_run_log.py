import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import mixer_runs  # noqa: E402

SINGULAR = "Warning: singular matrix:  check node xdut.xcore.net_a\n"


def test_clean_log_passes():
    mixer_runs.check_log("Note: Simulation executed from .control section\n", "run")


def test_singular_matrix_solved_by_stepping_passes():
    log = SINGULAR + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    mixer_runs.check_log(log, "run")


def test_singular_matrix_solved_only_by_source_stepping_passes():
    log = (SINGULAR + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" + SINGULAR
           + "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    mixer_runs.check_log(log, "run")


@pytest.mark.parametrize("log", [
    SINGULAR,
    "Note: Dynamic gmin stepping completed\n" + SINGULAR,
    SINGULAR + "Warning: Dynamic gmin stepping failed\n",
])
def test_singular_matrix_left_unsolved_fails(log):
    with pytest.raises(mixer_runs.RunError, match="singular matrix"):
        mixer_runs.check_log(log, "run")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(if)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-12",
    "run simulation(s) aborted",
])
def test_error_lines_fail(line):
    with pytest.raises(mixer_runs.RunError):
        mixer_runs.check_log(SINGULAR + "Note: Source stepping completed\n" + line + "\n", "run")
