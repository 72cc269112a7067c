import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


def run_ngspice(folder: pathlib.Path, deck_text: str, name: str = "deck.cir", rawfile=None):
    """Run ngspice -b on a deck in folder; fail (never skip) if ngspice is missing."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the rawfile checks against real ngspice output cannot run")
    deck = folder / name
    deck.write_text(deck_text)
    cmd = [exe, "-b"]
    if rawfile is not None:
        cmd += ["-r", str(rawfile)]
    cmd.append(str(deck))
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=60)
    if proc.returncode != 0:
        pytest.fail(f"ngspice failed ({proc.returncode}):\n{proc.stdout}\n{proc.stderr}")
    return proc


def lead_project(root: pathlib.Path, stale: bool = False) -> pathlib.Path:
    """A project folder whose build/layout holds a core GDS and a lead file, the lead file newer unless stale."""
    layout = root / "build" / "layout"
    layout.mkdir(parents=True, exist_ok=True)
    gds, leads = layout / "ossel_core.gds", layout / "ossel_leads.spice"
    gds.write_bytes(b"not a real GDS")
    leads.write_text("* a lead file\n")
    os.utime(gds, ns=(2_000_000_000_000_000_000, 2_000_000_000_000_000_000))
    at = 1_000_000_000_000_000_000 if stale else 3_000_000_000_000_000_000
    os.utime(leads, ns=(at, at))
    return root
