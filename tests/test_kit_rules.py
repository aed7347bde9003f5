"""The kit rule that signoff's drc does not report on the drawn core: licon.15, npc at least 0.1 um around
every licon on poly (sky130 periphery rules).

signoff's drc runs the kit's sky130A_mr.drc in KLayout, which has no licon.15, and Magic's drc, which did not
report it either (signoff/pending, drc_licon15). This check stands in: it draws fe_sh and res1 with
layout/core.py into a folder of its own and measures, with KLayout's Python module, each poly licon's
enclosure by npc, as the kit's sky130A.lydrc states the rule (npc.enclosing(licon.and(poly), 0.1, euclidian)),
plus any part of a poly licon outside npc. The planted case (tests/cases/npc_gates_only.patch, a deliberate
test bug applied to a copy of layout/core.py) must be found.
"""
import pathlib
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("fe_sh", "res1")
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
ENCLOSURE_UM = 0.1


def draw(core_py, outdir):
    subprocess.run([sys.executable, str(core_py), str(outdir)], check=True, capture_output=True, text=True)
    return {c: outdir / f"{c}.gds" for c in CELLS}


def licon15_misses(gds):
    """Places where npc encloses a poly licon by less than 0.1 um, or leaves part of it uncovered."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))

    poly_licon = region(LICON) & region(POLY)
    npc = region(NPC)
    assert not poly_licon.is_empty(), f"{gds.name}: no licon on poly was read"
    d = round(ENCLOSURE_UM / layout.dbu)
    pairs = npc.enclosing_check(poly_licon, d, False, kdb.Region.Euclidian)
    uncovered = poly_licon - npc
    return pairs.count() + uncovered.count()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(ROOT / "layout" / "core.py", tmp_path_factory.mktemp("gds"))


@pytest.mark.parametrize("cell", CELLS)
def test_licon15_met_on_the_drawn_cell(drawn, cell):
    assert licon15_misses(drawn[cell]) == 0


def test_planted_npc_short_of_the_licon_is_found(tmp_path):
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", copy / "layout" / "core.py")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "cases" / "npc_gates_only.patch")], cwd=copy,
                   check=True, capture_output=True, text=True)
    gds = draw(copy / "layout" / "core.py", tmp_path / "gds")
    for cell in CELLS:
        assert licon15_misses(gds[cell]) > 0, cell
