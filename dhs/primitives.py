"""Row primitives as klayout.db PCells (architecture section 5).

Tap rows, as in "Laygo setup for new technologies", sections Mosfet templates (ptap_fast and
ntap_fast family cells): a row is a left boundary, cores separated by local boundaries or spaces,
and a right boundary. Here the rows are the slices' guard bands: a ptap band under each VSS rail,
an ntap band under the VDD rail, from side to side, broken only by the row boundaries at each slice's sides.

Every primitive is two Y (0.84 um) tall and a whole number of X wide. Its band is the kit's
substrate or well tie: Activ, with pSD over it for a ptap (a ptap1 region), without for an ntap
(an ntap1 region inside the slice's NWell). A ptap band lies at the outline's bottom (under the VSS
rail at the slice edge); an ntap band is centred in its outline (under the VDD rail).

- boundary:       1 X at a row's end (left or right): the Activ stops short of the slice side,
                  a contact where it fits.
- local_boundary: 1 X between cores, no contact: the band runs on under a column of other metal.
- core:           nf2, 2 X, a contact in each column.
- space:          1, 2 or 4 X of band with no contact.

Contacts sit at column centres, so abutted primitives and slices keep Cnt.b between them.
Metal1 over the contacts is the slice's rail, not the primitive's.
"""
from __future__ import annotations

import klayout.db as db

from dhs import tech as techmod
from dhs.tech import um

LIBRARY = "dhs_primitives"
TAP_KINDS = ("ptap", "ntap")
HEIGHT_Y = 2            # outline height in Y
# Bands keep half of Act.b from the slice's top and bottom edges, so a block above or below may
# abut. The ptap contact row lies on Cnt.c inside that; the ntap band is centred on its rail.
NTAP_ACTIV_UM = 0.30    # ntap band Activ height: Cont 0.16 + 2 x Cnt.c 0.07

_tech = None


def tech():
    global _tech
    if _tech is None:
        _tech = techmod.load()
    return _tech


def band_rows(kind: str) -> tuple[tuple[int, int], int]:
    """A tap band's Activ (bottom, top) and its contact row's centre, in nm from the primitive's
    origin. Cells that join columns to the bands read them here."""
    t = tech()
    y = um(t.config["placement_grids"]["placement_basic"]["y"])
    cnt, cnt_enc = t.rule_dbu("Cnt.a"), t.rule_dbu("Cnt.c")
    if kind == "ptap":
        bottom = t.rule_dbu("Act.b") // 2
        activ = (bottom, bottom + 2 * cnt_enc + cnt)
    elif kind == "ntap":
        mid = HEIGHT_Y * y // 2
        activ = (mid - um(NTAP_ACTIV_UM) // 2, mid + um(NTAP_ACTIV_UM) // 2)
    else:
        raise ValueError(f"tap kind {kind!r} is not one of {TAP_KINDS}")
    return activ, (activ[0] + activ[1]) // 2


def draw_tap_band(cell: db.Cell, kind: str, columns: int, contacts: list[int], end: str = "") -> None:
    """Draw a tap band `columns` X wide into `cell`, with a contact in each listed column.

    `end` ("left" or "right") makes it a row boundary: there the Activ stops short of the outline,
    by half of Act.b for a ptap (pSD runs on to the edge and joins the neighbour's) and by NW.e for
    an ntap (the NWell ends at the edge), so that the slice alone passes the kit's DRC and abutted
    slices keep Act.b between their bands. A contact the shortened Activ cannot enclose by Cnt.c
    is left out.
    """
    t = tech()
    layout = cell.layout()
    grid = t.config["placement_grids"]["placement_basic"]
    x, y = um(grid["x"]), um(grid["y"])
    width, height = columns * x, HEIGHT_Y * y
    if kind not in TAP_KINDS:
        raise ValueError(f"tap kind {kind!r} is not one of {TAP_KINDS}")
    if end not in ("", "left", "right"):
        raise ValueError(f"tap band end {end!r} is not left or right")
    cnt = t.rule_dbu("Cnt.a")
    cnt_enc = t.rule_dbu("Cnt.c")
    edge_gap = t.rule_dbu("Act.b") // 2 if kind == "ptap" else t.rule_dbu("NW.e")
    activ, cy = band_rows(kind)
    x0 = edge_gap if end == "left" else 0
    x1 = width - edge_gap if end == "right" else width

    def box(name, a, b, c, d):
        cell.shapes(layout.layer(*t.layer(name))).insert(db.Box(a, b, c, d))

    box("Activ.drawing", x0, activ[0], x1, activ[1])
    if kind == "ptap":
        # pSD from the slice edge over the band, pSD.c1 beyond the Activ, at least pSD.a wide
        top = max(activ[1] + t.rule_dbu("pSD.c1"), t.rule_dbu("pSD.a"))
        box("pSD.drawing", 0, 0, width, top)
    for col in contacts:
        if not 0 <= col < columns:
            raise ValueError(f"contact column {col} outside a {columns}-column tap band")
        cx = col * x + x // 2
        if cx - cnt // 2 - cnt_enc < x0 or cx + cnt // 2 + cnt_enc > x1:
            continue
        box("Cont.drawing", cx - cnt // 2, cy - cnt // 2, cx + cnt // 2, cy + cnt // 2)
    box("prBoundary.boundary", 0, 0, width, height)


class _TapPrimitive(db.PCellDeclarationHelper):
    part = ""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ptap or ntap", default="ptap", choices=[["ptap", "ptap"], ["ntap", "ntap"]])

    def display_text_impl(self):
        return f"{self.kind}_{self.part}"


class TapBoundary(_TapPrimitive):
    part = "boundary"

    def __init__(self):
        super().__init__()
        self.param("end", self.TypeString, "row end", default="left", choices=[["left", "left"], ["right", "right"]])

    def produce_impl(self):
        draw_tap_band(self.cell, self.kind, 1, [0], self.end)


class TapLocalBoundary(_TapPrimitive):
    part = "local_boundary"

    def produce_impl(self):
        draw_tap_band(self.cell, self.kind, 1, [])


class TapCore(_TapPrimitive):
    part = "core"

    def produce_impl(self):
        draw_tap_band(self.cell, self.kind, 2, [0, 1])


class TapSpace(_TapPrimitive):
    part = "space"

    def __init__(self):
        super().__init__()
        self.param("n", self.TypeInt, "width in X: 1, 2 or 4", default=1)

    def coerce_parameters_impl(self):
        if self.n not in (1, 2, 4):
            raise ValueError(f"tap space of {self.n} X: only 1, 2 and 4 are templates")

    def produce_impl(self):
        if self.n not in (1, 2, 4):
            raise ValueError(f"tap space of {self.n} X: only 1, 2 and 4 are templates")
        draw_tap_band(self.cell, self.kind, self.n, [])


class Primitives(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "dataholdslice row primitives"
        for name, cls in (("tap_boundary", TapBoundary), ("tap_local_boundary", TapLocalBoundary),
                          ("tap_core", TapCore), ("tap_space", TapSpace)):
            self.layout().register_pcell(name, cls())
        self.register(LIBRARY)


_library = None


def library() -> Primitives:
    global _library
    if _library is None:
        _library = Primitives()
    return _library
