import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import wide_space  # noqa: E402

SCRIPT = ROOT / "layout" / "wide_space.py"
M2 = (10, 0)
TM2 = (134, 0)
IND = (27, 0)

# the kit's values, typed in from its rule file: Mn.e 0.24 um beside a line wider than 0.39 um
# over a run of more than 1.0 um; TM2.bR 5.0 um beside a line wider than 5.0 um over 50 um
VALUES = {"M1_e": (0.22, 0.3, 1.0), "M1_f": (0.6, 10.0, 10.0), "Mn_e": (0.24, 0.39, 1.0),
          "Mn_f": (0.6, 10.0, 10.0), "TM2_bR": (5.0, 5.0, 50.0)}


def layout_with(boxes):
    """A layout with one cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nokit_case")
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def count(boxes, layer=M2, key="Mn_e", exclude=None):
    layout, cell = layout_with(boxes)
    return wide_space.violations(layout, cell, layer, *VALUES[key], exclude).count()


def test_kit_values():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert wide_space.rule_values(pdk_root) == VALUES


@pytest.mark.parametrize("boxes, expected", [
    # two wide lines 0.21 um apart over 8 um: the cell's old gate strap beside its source bar
    ([(M2, 0, 0, 8, 0.84), (M2, 0, 1.05, 8, 3.2)], 2),
    ([(M2, 0, 0, 8, 0.84), (M2, 0, 1.08, 8, 3.2)], 0),
    # a narrow line beside a wide one
    ([(M2, 0, 0, 8, 0.3), (M2, 0, 0.51, 8, 3.2)], 1),
    # two narrow lines
    ([(M2, 0, 0, 8, 0.3), (M2, 0, 0.51, 8, 0.81)], 0),
    # a run of 0.9 um
    ([(M2, 0, 0, 0.9, 0.84), (M2, 0, 1.05, 8, 3.2)], 0),
    # a notch in one wide line
    ([(M2, 0, 0, 8, 0.84), (M2, 0, 1.05, 8, 3.2), (M2, 7, 0, 8, 3.2)], 2),
])
def test_wide_line_space(boxes, expected):
    assert count(boxes) == expected


def test_coils_left_out_of_tm2_br():
    lines = [(TM2, 0, 0, 6, 60), (TM2, 9, 0, 15, 60)]
    assert count(lines, TM2, "TM2_bR", IND) == 2
    assert count(lines + [(IND, -1, -1, 16, 61)], TM2, "TM2_bR", IND) == 0
    # a coil's turn beside a wide line outside the coil: the kit takes only the wide line's side
    assert count(lines + [(IND, 8, -1, 16, 61)], TM2, "TM2_bR", IND) == 1


def test_layers_are_the_kits():
    """Each rule's metal and the coil marker as the kit's deck defines them (layers_def.drc)."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc").read_text()
    defined = {name: (int(layer), int(datatype))
               for name, layer, datatype in re.findall(r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)", text, re.M)}
    names = {"M1": "metal1", "M2": "metal2", "M3": "metal3", "M4": "metal4", "M5": "metal5", "TM2": "topmetal2"}
    for rule, layer, _ in wide_space.RULES:
        assert defined[names[rule.split(".")[0]]] == layer, rule
    assert defined["ind"] == wide_space.IND


def write_case(tmp_path, boxes):
    layout, _ = layout_with(boxes)
    path = tmp_path / "nokit_case.gds"
    layout.write(str(path))
    return path


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=60)


def test_script_fails_and_names_the_place(tmp_path):
    proc = run_script(write_case(tmp_path, [(M2, 0, 0, 8, 0.84), (M2, 0, 1.05, 8, 3.2)]))
    assert proc.returncode == 1
    assert "nokit_case: M2.e: 1 spaces under 0.24 um" in proc.stdout
    assert "(4.0, 0.945)" in proc.stdout
    assert proc.stdout.strip().endswith("nokit_case: FAIL (11 wide-line space rules)")


def test_script_passes_a_clean_layout(tmp_path):
    proc = run_script(write_case(tmp_path, [(M2, 0, 0, 8, 0.84), (M2, 0, 1.08, 8, 3.2)]))
    assert proc.returncode == 0
    assert proc.stdout.strip() == "nokit_case: pass (11 wide-line space rules)"


@pytest.mark.parametrize("args", [[], ["no_such.gds"]])
def test_script_that_cannot_run_fails(tmp_path, args):
    proc = run_script(*[tmp_path / a for a in args])
    assert proc.returncode != 0


# the cells drawn by their scripts, as they are and with the planted slip

CELLS = {"ossel_cell_end": "(7.06, 4.39)", "ossel_cell_inner": "(13.18, 11.09)"}
PLANTED = ROOT / "tests" / "cases" / "layout" / "gate_strap_low.patch"


def draw_cells(tmp_path, patch=None):
    for tool in ("magic", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the cells cannot be drawn")
    magicrc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not magicrc.is_file():
        pytest.fail(f"{magicrc} is missing: the cells cannot be drawn")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True, timeout=60)
    build = tmp_path / "build"
    build.mkdir()
    paths = []
    for cell in CELLS:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), f"../layout/{cell}.tcl"],
                       cwd=build, stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
        paths.append(build / f"{cell}.gds")
        if not paths[-1].is_file():
            pytest.fail(f"magic wrote no {cell}.gds")
    return paths


def test_cells_as_drawn_pass(tmp_path):
    proc = run_script(*draw_cells(tmp_path))
    assert proc.returncode == 0, proc.stdout + proc.stderr


def test_planted_gate_strap_fails(tmp_path):
    proc = run_script(*draw_cells(tmp_path, PLANTED))
    assert proc.returncode == 1
    for cell, place in CELLS.items():
        for rule in ("M2.e", "M3.e"):
            assert f"{cell}: {rule}: 1 spaces under 0.24 um" in proc.stdout
            assert place in proc.stdout
