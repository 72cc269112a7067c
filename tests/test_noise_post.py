import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, lead_project
from ossel.rawfile import Plot, write_raw

POST = ROOT / "bench" / "noise_post.py"
KT0R = 1.380649e-23 * 290.0 * 50.0
NODES = ("d1", "d2", "d3", "d4", "g1", "g2", "g3", "g4")
LO_PERIOD = 1 / 17e9
T_END = 10e-9


def node_wave(node, t):
    # a different 17 GHz swing on each held node
    index = NODES.index(node)
    dc = 0.6 if node.startswith("g") else 0.03
    return dc + (0.1 + 0.05 * index) * np.cos(2 * np.pi * 17e9 * t - 0.7 * index)


def write_run(folder, gain=0.1, densities=None, skip=(), stale=None, frequency=1e9):
    if densities is None:
        densities = np.full(16, 1e-19)
    t = np.linspace(0.0, T_END, 20001)
    rf_source = 0.014  # open-circuit peak volts, available power a^2 / (8 * 50)
    available = rf_source ** 2 / 400
    if_peak = math.sqrt(2 * 50 * gain * available)
    columns = {
        "time": t,
        "v(if)": if_peak * np.cos(2 * np.pi * 1e9 * t + 0.4),
        "v(rfs)": rf_source * np.cos(2 * np.pi * 18e9 * t),
    }
    for node in NODES:
        columns[f"v(xdut.{node})"] = node_wave(node, t)
    write_raw(folder / "noise_tran", Plot.from_arrays("Transient Analysis", columns))
    for k, density in enumerate(densities):
        if k in skip:
            continue
        phase = k - 1 if k == stale else k
        at = T_END - LO_PERIOD + phase * LO_PERIOD / 16
        columns = {"frequency": np.array([frequency]), "onoise_spectrum": np.array([math.sqrt(density)])}
        for node in NODES:
            columns[f"held_{node}"] = np.array([round(float(node_wave(node, at)), 6)])
        write_raw(folder / f"noise_{k}", Plot.from_arrays("Noise Spectral Density Curves", columns))


def run_post(folder, stale_leads=False):
    # signoff runs the post in the project's root; here a made-up one with a lead file
    project = lead_project(folder / "project", stale=stale_leads)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, str(POST)], cwd=project, env=env, capture_output=True, text=True,
                          timeout=60)
    figures = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return proc, figures


def test_known_noise_figure(tmp_path):
    # device noise 3 times the source's dsb share: F = 4
    gain = 0.1
    write_run(tmp_path, gain=gain, densities=np.full(16, 3 * 2 * gain * KT0R))
    proc, figures = run_post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(4), abs=0.01)
    assert figures["cl_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["nf_method_frozen_points"] == 16
    assert figures["frozen_spread_db"] == pytest.approx(0.0, abs=1e-9)


def test_mean_over_phases_in_either_order(tmp_path):
    gain = 0.2
    densities = np.where(np.arange(16) < 4, 9.0, 1.0) * 2 * gain * KT0R  # mean 3: F = 4
    results = []
    for order, values in (("up", densities), ("down", densities[::-1])):
        folder = tmp_path / order
        folder.mkdir()
        write_run(folder, gain=gain, densities=values)
        proc, figures = run_post(folder)
        assert proc.returncode == 0, proc.stderr
        results.append(figures)
    for figures in results:
        assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(4), abs=0.01)
        assert figures["frozen_spread_db"] == pytest.approx(10 * math.log10(9), abs=1e-4)


@pytest.mark.parametrize(
    "fault",
    ["missing point", "stale hold", "wrong frequency", "no transient", "garbled point", "extra point"],
)
def test_faults_fail(tmp_path, fault):
    options = {
        "missing point": {"skip": (7,)},
        "stale hold": {"stale": 5},
        "wrong frequency": {"frequency": 2e9},
    }.get(fault, {})
    write_run(tmp_path, **options)
    if fault == "no transient":
        (tmp_path / "noise_tran").unlink()
    if fault == "garbled point":
        path = tmp_path / "noise_3"
        path.write_bytes(path.read_bytes()[:-20])
    if fault == "extra point":
        (tmp_path / "noise_16").write_bytes((tmp_path / "noise_0").read_bytes())
    proc, figures = run_post(tmp_path)
    assert proc.returncode != 0
    assert "nf_dsb_db" not in figures


def test_stale_lead_file_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    write_run(folder)
    proc, figures = run_post(folder, stale_leads=True)
    assert proc.returncode != 0
    assert "older than" in proc.stderr
    assert not figures


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    proc = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode != 0
    assert "SIGNOFF_DIR" in proc.stderr
