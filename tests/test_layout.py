import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import mdac  # noqa: E402

LICON_15 = 0.1  # um of npc round a poly contact, the kit's rule licon.15
CELLS = {"ota": mdac.draw_ota, "cmfb": mdac.draw_cmfb, "mdac_caps": mdac.draw_mdac_caps}


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def poly_contacts(cell):
    poly = shapes(cell, mdac.POLY)
    return [cut for cut in shapes(cell, mdac.LICON) if gdstk.boolean(cut, poly, "and")]


def poly_contacts_short_of_npc(cell):
    """Poly contacts whose npc enclosure is under licon.15's 0.1 um, as their centres."""
    npc = gdstk.boolean(shapes(cell, mdac.NPC), [], "or")
    short = []
    for cut in poly_contacts(cell):
        # contact grown by the rule, within half a grid step
        grown = gdstk.offset(cut, LICON_15 - mdac.GRID / 2, join="miter")
        if gdstk.boolean(grown, npc, "not"):
            (x0, y0), (x1, y1) = cut.bounding_box()
            short.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return short


@pytest.mark.parametrize("name", CELLS)
def test_npc_encloses_every_poly_contact(name):
    cell = CELLS[name]().cell
    assert poly_contacts(cell)
    assert poly_contacts_short_of_npc(cell) == []


def test_npc_short_of_a_poly_contact_is_found():
    lay = mdac.Layout("case")
    lay.box(mdac.POLY, 0, 0, 0.27, 0.33)
    lay.box(mdac.LICON, 0.05, 0.08, 0.22, 0.25)
    lay.box(mdac.NPC, -0.02, -0.02, 0.29, 0.35)
    assert poly_contacts_short_of_npc(lay.cell) == [(0.135, 0.165)]
