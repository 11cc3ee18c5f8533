"""Row primitives"""
from __future__ import annotations

from functools import cache

import klayout.db as db

from dhs import tech as techmod
from dhs.grid import Edge
from dhs.slice_template import TEMPLATE
from dhs.tech import um

LIBRARY = "dhs_primitives"
TAP_KINDS = ("ptap", "ntap")
HEIGHT_Y = 2            # outline height in Y
# Bands keep half of Act.b from the slice's top and bottom edges, so a block above or below may
# abut. The ptap contact row lies on Cnt.c inside that; the ntap band is centred on its rail.
NTAP_ACTIV_UM = 0.30    # ntap band Activ height: Cont 0.16 + 2 x Cnt.c 0.07

_tech = None


class TemplateError(ValueError):
    """A template asked for with parameters it cannot draw; the message names both."""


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
    choices = {}

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ptap or ntap", default="ptap", choices=[["ptap", "ptap"], ["ntap", "ntap"]])

    @classmethod
    def check(cls, name: str, params: dict) -> None:
        for key, allowed in dict({"kind": TAP_KINDS}, **cls.choices).items():
            if key in params and params[key] not in allowed:
                raise TemplateError(f"template {name}: {key} = {params[key]!r}; only "
                                    f"{', '.join(map(str, allowed))} are templates")

    def display_text_impl(self):
        return f"{self.kind}_{self.part}"


class TapBoundary(_TapPrimitive):
    part = "boundary"
    choices = {"end": ("left", "right")}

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
    choices = {"n": (1, 2, 4)}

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


# ---- MOS rows

MOS_KINDS = ("nmos", "pmos")
MOS_HEIGHT_Y = 5        # outline height in Y, from the row's rail line towards the slice's middle gap


def _xy():
    grid = tech().config["placement_grids"]["placement_basic"]
    return um(grid["x"]), um(grid["y"])


@cache
def row_band(kind: str) -> tuple[int, int]:
    """Lowest and highest Activ edge of a MOS row, in nm from the template's origin (its rail line).

    NMOS: the ptap implant's top plus pSD.j, up to NW.d below the NWell. PMOS: the ntap band's half
    height plus pSD.d1 and pSD.i (the pSD band stops short of the ntap Activ), up to NW.c inside the
    NWell. A finger must also leave room for its gate contact inside the outline (check_width).
    """
    t = tech()
    _, y = _xy()
    nwell = um(TEMPLATE.nwell_edge)
    mid = TEMPLATE.height_y * y // 2
    if kind == "nmos":
        (_, ptap_top), _ = band_rows("ptap")
        low = ptap_top + t.rule_dbu("pSD.c1") + t.rule_dbu("pSD.j")
        return low, nwell - t.rule_dbu("NW.d")
    if kind == "pmos":
        low = um(NTAP_ACTIV_UM) // 2 + t.rule_dbu("pSD.d1") + t.rule_dbu("pSD.i")
        return low, mid - nwell - t.rule_dbu("NW.c")
    raise TemplateError(f"MOS kind {kind!r} is not one of {MOS_KINDS}")


def psd_band() -> tuple[int, int]:
    """The PMOS rows' pSD band, from the ntap band (pSD.d1) to the NWell edge, from the rail line."""
    t = tech()
    _, y = _xy()
    return (um(NTAP_ACTIV_UM) // 2 + t.rule_dbu("pSD.d1"),
            TEMPLATE.height_y * y // 2 - um(TEMPLATE.nwell_edge))


def _pad_half() -> int:
    t = tech()
    return t.rule_dbu("Cnt.a") // 2 + t.rule_dbu("Cnt.d")


def check_width(template: str, kind: str, w: float) -> int:
    """Finger width in nm; refused off the 0.01 um grid or outside the row's Activ band."""
    if kind not in MOS_KINDS:
        raise TemplateError(f"template {template}: kind {kind!r} is not one of {MOS_KINDS}")
    n = round(w * 1000)
    if abs(n - w * 1000) > 1e-6 or n % 10:
        raise TemplateError(f"template {template}: finger width {w} um is not on the 0.01 um grid")
    least, most = width_range(kind)
    if not least <= n <= most:
        raise TemplateError(f"template {template}: finger width {w} um is outside the {kind} row's "
                            f"band ({least / 1000:.2f} to {most / 1000:.2f} um)")
    return n


@cache
def width_range(kind: str) -> tuple[int, int]:
    """Least and greatest finger width of a row, in nm: Activ inside the row band and the gate
    contact inside the outline."""
    low, high = row_band(kind)
    least = max(tech().rule_dbu("Act.a"), 300)
    most = high - low
    while most >= least and pad_y(kind, most) + _pad_half() > MOS_HEIGHT_Y * _xy()[1]:
        most -= 10
    return least, most - most % 10


@cache
def contact_rows(kind: str, w: int) -> tuple[int, int]:
    """First and last edge of the contact column in a finger, contacts centred, on the kit's grid."""
    t = tech()
    low, _ = row_band(kind)
    cnt, space, enc = t.rule_dbu("Cnt.a"), t.rule_dbu("Cnt.b"), t.rule_dbu("Cnt.c")
    n = (w - 2 * enc - cnt) // (cnt + space) + 1
    span = n * cnt + (n - 1) * space
    y0 = low + (w - span) // 2
    y0 -= y0 % 5
    return y0, y0 + span


@cache
def pad_y(kind: str, w: int) -> int:
    """Centre of a gate's contact: the first Y track that keeps Cnt.e from the finger's Activ and
    M1.b from the Metal1 over its source and drain contacts."""
    t = tech()
    _, y = _xy()
    low, _ = row_band(kind)
    half = t.rule_dbu("Cnt.a") // 2
    least = max(low + w + t.rule_dbu("Cnt.e"),
                contact_rows(kind, w)[1] + t.rule_dbu("M1.c1") + t.rule_dbu("M1.b")) + half
    return -(-least // y) * y


class _Mos:
    """Shapes of one MOS template, in its own frame: columns of X, Activ from the row band's low edge."""

    def __init__(self, cell: db.Cell, kind: str, w: int, columns: int):
        self.cell, self.kind, self.w, self.columns = cell, kind, w, columns
        self.t = tech()
        self.x, self.y = _xy()
        self.low = row_band(kind)[0]
        self.top = self.low + w
        self.layout = cell.layout()

    def box(self, name, a, b, c, d):
        self.cell.shapes(self.layout.layer(*self.t.layer(name))).insert(db.Box(a, b, c, d))

    def centre(self, col: int) -> int:
        return col * self.x + self.x // 2

    def outline(self):
        self.box("prBoundary.boundary", 0, 0, self.columns * self.x, MOS_HEIGHT_Y * self.y)
        if self.kind == "pmos":
            lo, hi = psd_band()
            self.box("pSD.drawing", 0, lo, self.columns * self.x, hi)

    def activ_x(self, x0: int, x1: int):
        self.box("Activ.drawing", x0, self.low, x1, self.top)

    def contacts(self, col: int):
        """Contacts centred in the finger at a column's centre, under a Metal1 strap."""
        t = self.t
        cnt, pitch = t.rule_dbu("Cnt.a"), t.rule_dbu("Cnt.a") + t.rule_dbu("Cnt.b")
        y0, y1 = contact_rows(self.kind, self.w)
        cx = self.centre(col)
        for yb in range(y0, y1, pitch):
            self.box("Cont.drawing", cx - cnt // 2, yb, cx + cnt // 2, yb + cnt)
        cap = t.rule_dbu("M1.c1")
        self.box("Metal1.drawing", cx - cnt // 2, y0 - cap, cx + cnt // 2, y1 + cap)

    def core(self, roles: tuple[str, str], gates, contacted: list[int]):
        """Activ from the first contact column to the last, on past a shared side; the contacts;
        each gate and its contact pad."""
        x0 = -shared_reach() if roles[0] == "shared" else contacted[0] * self.x
        x1 = (self.columns * self.x + shared_reach() if roles[1] == "shared"
              else (contacted[-1] + 1) * self.x)
        self.activ_x(x0, x1)
        for col in contacted:
            self.contacts(col)
        for gx, px in gates:
            if px is None:
                self.bare_gate(gx)
            else:
                self.gate_at(gx, px)

    def bare_gate(self, gx: int):
        """A gate on the line x = gx without a contact: GatPoly capping the Activ by Gat.c on both
        sides, for a cell that joins its gates with GatPoly of its own."""
        half, cap = self.t.rule_dbu("Gat.a") // 2, self.t.rule_dbu("Gat.c")
        self.box("GatPoly.drawing", gx - half, self.low - cap, gx + half, self.top + cap)

    def gate_at(self, gx: int, px: int):
        """A gate on the line x = gx, its contact pad centred at x = px."""
        t = self.t
        half = t.rule_dbu("Gat.a") // 2
        bottom = self.low - t.rule_dbu("Gat.c")
        py, ph = pad_y(self.kind, self.w), _pad_half()
        self.box("GatPoly.drawing", gx - half, bottom, gx + half, py + ph)
        self.box("GatPoly.drawing", min(gx - half, px - ph), py - ph, max(gx + half, px + ph), py + ph)
        cnt, cap = t.rule_dbu("Cnt.a"), t.rule_dbu("M1.c1")
        self.box("Cont.drawing", px - cnt // 2, py - cnt // 2, px + cnt // 2, py + cnt // 2)
        self.box("Metal1.drawing", px - cnt // 2 - cap, py - cnt // 2, px + cnt // 2 + cap, py + cnt // 2)


def rail_edge(kind: str) -> int:
    """Edge of the row's Metal1 rail, in nm from the template's origin (its rail line)."""
    return um(TEMPLATE.vss_rail) if kind == "nmos" else um(TEMPLATE.vdd_rail) // 2


def shared_reach() -> int:
    """How far a shared side's Activ runs beyond its gate line: half a gate and Act.c."""
    return tech().rule_dbu("Gat.a") // 2 + tech().rule_dbu("Act.c")


def poly_span(gx: int, px: int) -> tuple[int, int]:
    """x range of a gate's GatPoly at its contact's height."""
    half, ph = tech().rule_dbu("Gat.a") // 2, _pad_half()
    return min(gx - half, px - ph), max(gx + half, px + ph)


def side_edges(kind: str, w: int, columns: int, roles: tuple[str, str], gates,
               metal: tuple[int, int] | None = None) -> tuple[Edge, Edge]:
    """The two Edges of a MOS template from its side roles, its (gate x, pad x) list and any
    Metal1 span of its own that rises to the gate contacts' height."""
    t = tech()
    x = _xy()[0]
    width = columns * x
    half = t.rule_dbu("Gat.a") // 2
    polys = [poly_span(gx, px) if px is not None else (gx - half, gx + half) for gx, px in gates]
    pad = t.rule_dbu("Cnt.a") // 2 + t.rule_dbu("M1.c1")
    metals = [(px - pad, px + pad) for _, px in gates if px is not None] + ([metal] if metal else [])
    reach = shared_reach()
    rules = dict(poly_space=t.rule_dbu("Gat.b"), metal_space=t.rule_dbu("M1.b"),
                 activ_space=t.rule_dbu("Gat.d"))

    def side(role, poly, metal_gap):
        return Edge(role, kind, w, poly, metal_gap, reach if role == "shared" else 0, **rules)

    return (side(roles[0], min((a for a, _ in polys), default=10 ** 6),
                 min((a for a, _ in metals), default=10 ** 6)),
            side(roles[1], width - max((b for _, b in polys), default=-10 ** 6),
                 width - max((b for _, b in metals), default=-10 ** 6)))


class _MosPrimitive(db.PCellDeclarationHelper):
    part = ""
    choices = {}          # parameter -> allowed values, besides kind and w

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "nmos or pmos", default="nmos",
                   choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("w", self.TypeDouble, "finger width (um)", default=0.3)

    def display_text_impl(self):
        return f"{self.kind}_{self.part}(w={self.w})"

    def shapes(self, columns: int) -> _Mos:
        m = _Mos(self.cell, self.kind, check_width(f"{self.kind}_{self.part}", self.kind, self.w), columns)
        m.outline()
        return m

    @classmethod
    def check(cls, name: str, params: dict) -> None:
        """Refuse, before KLayout draws it, a variant that this template does not draw."""
        kind = params.get("kind", "nmos")
        check_width(name, kind, params.get("w", 0.3))
        for key, allowed in cls.choices.items():
            if key in params and params[key] not in allowed:
                raise TemplateError(f"template {name}: {key} = {params[key]!r}; only "
                                    f"{', '.join(map(str, allowed))} are templates")

    @classmethod
    def plan(cls, params: dict) -> tuple[int, tuple[str, str], list[tuple[int, int]], list[int]]:
        """Columns, side roles, (gate x, pad x) of each gate, and the contacted columns."""
        return 1, ("open", "open"), [], []

    @classmethod
    def metal_span(cls, params: dict) -> tuple[int, int] | None:
        """x range of Metal1 of its own, besides the gate contacts, that rises to their height."""
        return None

    @classmethod
    def edges(cls, params: dict) -> tuple[Edge, Edge]:
        kind, w = params.get("kind", "nmos"), round(params.get("w", 0.3) * 1000)
        columns, roles, gates, _ = cls.plan(params)
        return side_edges(kind, w, columns, roles, gates, cls.metal_span(params))

    def draw_plan(self, params: dict) -> _Mos:
        columns, roles, gates, contacted = self.plan(dict(params, kind=self.kind, w=self.w))
        m = self.shapes(columns)
        m.core(roles, gates, contacted)
        return m


class MosBoundary(_MosPrimitive):
    """Row end, 1 X: no Activ, so a row's diffusion stays clear of the slice's side."""
    part = "boundary"
    choices = {"end": ("left", "right")}

    def __init__(self):
        super().__init__()
        self.param("end", self.TypeString, "row end", default="left", choices=[["left", "left"], ["right", "right"]])

    def produce_impl(self):
        self.shapes(1)


class MosLocalBoundary(_MosPrimitive):
    """Diffusion break between cores, 1 X, with a dummy GatPoly line at its centre."""
    part = "local_boundary"

    @classmethod
    def edges(cls, params):
        x = _xy()[0]
        gap = x // 2 - tech().rule_dbu("Gat.a") // 2
        side = Edge(poly=gap, poly_space=tech().rule_dbu("Gat.b"))
        return side, side

    def produce_impl(self):
        m = self.shapes(1)
        t = m.t
        half = t.rule_dbu("Gat.a") // 2
        cx = m.centre(0)
        length = max(m.w + 2 * t.rule_dbu("Gat.c"), -(-round(t.rule("Gat.e") * 1e6) // (2 * half)))
        length += -length % 10
        mid = (m.low + m.top) // 2
        m.box("GatPoly.drawing", cx - half, mid - length // 2, cx + half, mid + length // 2)


class MosSpace(_MosPrimitive):
    part = "space"
    choices = {"n": (1, 2, 4)}

    def __init__(self):
        super().__init__()
        self.param("n", self.TypeInt, "width in X: 1, 2 or 4", default=1)

    @classmethod
    def plan(cls, params):
        return params.get("n", 1), ("open", "open"), [], []

    def produce_impl(self):
        self.shapes(self.n)


class MosNf1(_MosPrimitive):
    """One finger. Its gate contact sits over the source/drain column on the gate's side (reach 1),
    over an extra empty column beyond it (reach 2), or on the gate line itself (centre). A shared
    side has no column of its own: the gate lies on that side, and the diffusion runs on into the
    neighbour's contact column by Act.c beyond the gate, so that a step between two finger widths
    in that column keeps Act.c from this gate. A gate "none" has no contact: the cell joins it
    with GatPoly of its own."""
    part = "nf1"
    choices = {"gate": ("left", "right", "centre", "none"), "reach": (1, 2),
               "left": ("contact", "shared"), "right": ("contact", "shared")}

    def __init__(self):
        super().__init__()
        self.param("gate", self.TypeString, "gate contact: left, right, centre or none", default="left",
                   choices=[["left", "left"], ["right", "right"], ["centre", "centre"], ["none", "none"]])
        self.param("reach", self.TypeInt, "gate contact 1 or 2 columns from the gate", default=1)
        self.param("left", self.TypeString, "left side: contact or shared", default="contact",
                   choices=[["contact", "contact"], ["shared", "shared"]])
        self.param("right", self.TypeString, "right side: contact or shared", default="contact",
                   choices=[["contact", "contact"], ["shared", "shared"]])

    @classmethod
    def check(cls, name, params):
        super().check(name, params)
        gate, reach = params.get("gate", "left"), params.get("reach", 1)
        left, right = params.get("left", "contact"), params.get("right", "contact")
        if left == right == "shared":
            raise TemplateError(f"template {name}: one finger cannot share both its edge columns")
        if reach == 2 and (gate in ("centre", "none") or "shared" in (left, right)):
            raise TemplateError(f"template {name}: reach 2 takes a left or right gate contact and "
                                f"no shared edge")
        if (left == "shared" and gate == "left") or (right == "shared" and gate == "right"):
            raise TemplateError(f"template {name}: the gate contact of a finger with a shared {gate} "
                                f"edge would lie over its neighbour's column")

    @classmethod
    def plan(cls, params):
        x = _xy()[0]
        gate, reach = params.get("gate", "left"), params.get("reach", 1)
        left, right = params.get("left", "contact"), params.get("right", "contact")
        if left == "shared":
            pad = None if gate == "none" else x // 2 if gate == "right" else 0
            return 1, ("shared", "contact"), [(0, pad)], [0]
        if right == "shared":
            pad = None if gate == "none" else x // 2 if gate == "left" else x
            return 1, ("contact", "shared"), [(x, pad)], [0]
        if reach == 2:
            if gate == "left":
                return 3, ("open", "contact"), [(2 * x, x // 2)], [1, 2]
            return 3, ("contact", "open"), [(x, 5 * x // 2)], [0, 1]
        pad = {"left": x // 2, "right": 3 * x // 2, "centre": x, "none": None}[gate]
        return 2, ("contact", "contact"), [(x, pad)], [0, 1]

    def produce_impl(self):
        self.draw_plan({"gate": self.gate, "reach": self.reach, "left": self.left, "right": self.right})


class MosNf2(_MosPrimitive):
    """Two fingers, gates joined over the middle column."""
    part = "nf2"

    @classmethod
    def plan(cls, params):
        x = _xy()[0]
        return 3, ("contact", "contact"), [(x, 3 * x // 2), (2 * x, 3 * x // 2)], [0, 1, 2]

    def produce_impl(self):
        self.draw_plan({})


class MosNf2Split(_MosPrimitive):
    """Two fingers over a shared middle contact, each gate its own: the gate contacts lie on the
    outer columns (outer) or on the gate lines, 0.51 um apart (centre)."""
    part = "nf2_split"
    choices = {"pads": ("outer", "centre")}

    def __init__(self):
        super().__init__()
        self.param("pads", self.TypeString, "gate contacts: outer or centre", default="outer",
                   choices=[["outer", "outer"], ["centre", "centre"]])

    @classmethod
    def plan(cls, params):
        x = _xy()[0]
        if params.get("pads", "outer") == "outer":
            return 3, ("contact", "contact"), [(x, x // 2), (2 * x, 5 * x // 2)], [0, 1, 2]
        return 3, ("contact", "contact"), [(x, x), (2 * x, 2 * x)], [0, 1, 2]

    def produce_impl(self):
        self.draw_plan({"pads": self.pads})


class MosStack(_MosPrimitive):
    """Two fingers in series, the middle diffusion uncontacted; each gate's contact on its outer side."""
    part = "stack"

    @classmethod
    def plan(cls, params):
        x = _xy()[0]
        return 3, ("contact", "contact"), [(x, x // 2), (2 * x, 5 * x // 2)], [0, 2]

    def produce_impl(self):
        self.draw_plan({})


class MosDummy(_MosPrimitive):
    """Two fingers with gates and every source/drain joined on Metal1: a shorted dummy. The joining
    Metal1, wider than M1.e_w, keeps M1.e from the row's rail; only the contact straps, one column
    wide each, come nearer."""
    part = "dummy"

    @classmethod
    def plan(cls, params):
        return MosNf2.plan(params)

    @classmethod
    def metal_span(cls, params):
        x, half = _xy()[0], tech().rule_dbu("Cnt.a") // 2
        return x // 2 - half, 5 * x // 2 + half

    def produce_impl(self):
        m = self.draw_plan({})
        x0, x1 = self.metal_span({})
        half = m.t.rule_dbu("Cnt.a") // 2
        bottom = max(m.low, rail_edge(self.kind) + m.t.rule_dbu("M1.e"))
        m.box("Metal1.drawing", x0, bottom, x1, pad_y(self.kind, m.w) + half)


class MosTap(_MosPrimitive):
    """Body tie in a MOS row, 2 X: a ptap (pSD) in an NMOS row, an ntap (a hole in the pSD band)
    in a PMOS row; pSD keeps pSD.j and pSD.d from the neighbours' gates and diffusion. The Activ
    is widened to Act.d's area in a narrow row."""
    part = "tap"

    @classmethod
    def plan(cls, params):
        return 2, ("open", "open"), [], []

    def produce_impl(self):
        m = _Mos(self.cell, self.kind, check_width(f"{self.kind}_tap", self.kind, self.w), 2)
        t = m.t
        m.box("prBoundary.boundary", 0, 0, 2 * m.x, MOS_HEIGHT_Y * m.y)
        half = max(um(NTAP_ACTIV_UM), -(-round(t.rule("Act.d") * 1e6) // m.w)) // 2
        half += -half % 5
        m.box("Activ.drawing", m.x - half, m.low, m.x + half, m.top)
        if self.kind == "nmos":
            # pSD down to the row's rail line, where it joins the ptap band's (pSD.b, pSD.k)
            enc = t.rule_dbu("pSD.c1")
            m.box("pSD.drawing", m.x - half - enc, 0, m.x + half + enc, m.top + enc)
        else:
            lo, hi = psd_band()
            gap = half + t.rule_dbu("pSD.d1")
            m.box("pSD.drawing", 0, lo, m.x - gap, hi)
            m.box("pSD.drawing", m.x + gap, lo, 2 * m.x, hi)
        cnt, pitch = t.rule_dbu("Cnt.a"), t.rule_dbu("Cnt.a") + t.rule_dbu("Cnt.b")
        y0, y1 = contact_rows(self.kind, m.w)
        for yb in range(y0, y1, pitch):
            m.box("Cont.drawing", m.x - cnt // 2, yb, m.x + cnt // 2, yb + cnt)
        m.box("Metal1.drawing", m.x - cnt // 2, y0 - t.rule_dbu("M1.c1"), m.x + cnt // 2,
              y1 + t.rule_dbu("M1.c1"))


MOS_TEMPLATES = {
    "mos_boundary": MosBoundary, "mos_local_boundary": MosLocalBoundary, "mos_space": MosSpace,
    "mos_nf1": MosNf1, "mos_nf2": MosNf2, "mos_nf2_split": MosNf2Split, "mos_stack": MosStack,
    "mos_dummy": MosDummy, "mos_tap": MosTap,
}
TAP_TEMPLATES = {"tap_boundary": TapBoundary, "tap_local_boundary": TapLocalBoundary,
                 "tap_core": TapCore, "tap_space": TapSpace}


def check(template: str, params: dict) -> None:
    """Refuse, before KLayout draws it, a template or parameter that no primitive draws."""
    if template in TAP_TEMPLATES:
        TAP_TEMPLATES[template].check(template, params)
    elif template in MOS_TEMPLATES:
        MOS_TEMPLATES[template].check(template, params)
    else:
        raise TemplateError(f"template {template}: no such primitive")


def edges(template: str, params: dict) -> tuple[Edge, Edge]:
    check(template, params)
    if template in TAP_TEMPLATES:
        return Edge(), Edge()
    return MOS_TEMPLATES[template].edges(params)


class Primitives(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "dataholdslice row primitives"
        for name, cls in {**TAP_TEMPLATES, **MOS_TEMPLATES}.items():
            self.layout().register_pcell(name, cls())
        self.register(LIBRARY)

    def check(self, template: str, params: dict) -> None:
        check(template, params)

    def edges(self, template: str, params: dict) -> tuple[Edge, Edge]:
        return edges(template, params)


_library = None


def library() -> Primitives:
    global _library
    if _library is None:
        _library = Primitives()
    return _library
