"""Placement and routing grids"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from dhs.tech import DBU, Tech, TechError, um


class GridError(Exception):
    """Something placed off its grid; the message names the template and the value."""


def _um(n: int) -> str:
    return f"{n * DBU:.3f} um"


@dataclass(frozen=True)
class PlacementGrid:
    name: str
    x: int
    y: int

    def check_outline(self, template: str, width: int, height: int) -> None:
        for what, value, step in (("width", width, self.x), ("height", height, self.y)):
            if value <= 0 or value % step:
                raise GridError(f"template {template}: outline {what} {_um(value)} is not a whole "
                                f"multiple of {self.name}'s {_um(step)}")

    def check_origin(self, template: str, x: int, y: int) -> None:
        for what, value, step in (("x", x, self.x), ("y", y, self.y)):
            if value % step:
                raise GridError(f"instance of {template}: origin {what} = {_um(value)} is off "
                                f"{self.name}'s {_um(step)} grid")


@dataclass(frozen=True)
class TrackSet:
    layer: str          # e.g. "Metal2"
    width: int
    pitch: int
    offset: int
    vertical: bool      # vertical tracks sit at x = offset + k * pitch

    def center(self, k: int) -> int:
        return self.offset + k * self.pitch

    def index(self, coord: int) -> int | None:
        """Track number whose centre is coord, or None."""
        k, rest = divmod(coord - self.offset, self.pitch)
        return None if rest else k


@dataclass(frozen=True)
class ViaTemplate:
    """A via: a cut array and a pad on each metal, each pad long along its own track direction."""
    name: str
    cut_layer: str
    size: int
    space: int
    cuts: tuple[int, int]
    below: tuple[str, int, int]   # metal, enclosure, end-cap enclosure
    above: tuple[str, int, int]

    def shapes(self, below_vertical: bool, above_vertical: bool):
        """(layer, (x0, y0, x1, y1)) about the via's centre."""
        nx, ny = self.cuts
        w = nx * self.size + (nx - 1) * self.space
        h = ny * self.size + (ny - 1) * self.space
        out = []
        for i in range(nx):
            for j in range(ny):
                x0 = -w // 2 + i * (self.size + self.space)
                y0 = -h // 2 + j * (self.size + self.space)
                out.append((f"{self.cut_layer}.drawing", (x0, y0, x0 + self.size, y0 + self.size)))
        for (metal, enc, cap), vertical in ((self.below, below_vertical), (self.above, above_vertical)):
            ex, ey = (enc, cap) if vertical else (cap, enc)
            out.append((f"{metal}.drawing", (-w // 2 - ex, -h // 2 - ey, w // 2 + ex, h // 2 + ey)))
        return out


@dataclass(frozen=True)
class RoutingGrid:
    name: str
    horizontal: TrackSet
    vertical: TrackSet
    via: ViaTemplate

    def via_shapes(self, x: int, y: int):
        """The via template's shapes at the crossing (x, y); refused anywhere else."""
        if self.vertical.index(x) is None or self.horizontal.index(y) is None:
            raise GridError(f"via {self.via.name} on {self.name}: ({_um(x)}, {_um(y)}) is not a crossing "
                            f"of its tracks ({self.vertical.layer} x = {_um(self.vertical.offset)} + k * "
                            f"{_um(self.vertical.pitch)}, {self.horizontal.layer} y = "
                            f"{_um(self.horizontal.offset)} + k * {_um(self.horizontal.pitch)})")
        metals = [self.via.below[0], self.via.above[0]]
        vert = {self.vertical.layer: True, self.horizontal.layer: False}
        if set(metals) != set(vert):
            raise GridError(f"via {self.via.name} joins {metals}, but {self.name} has {sorted(vert)}")
        return [(layer, (x + a, y + b, x + c, y + d))
                for layer, (a, b, c, d) in self.via.shapes(vert[metals[0]], vert[metals[1]])]


@dataclass(frozen=True)
class Grids:
    placement: dict[str, PlacementGrid]
    routing: dict[str, RoutingGrid]


def load_grids(tech: Tech) -> Grids:
    cfg = tech.config
    try:
        placement = {name: PlacementGrid(name, um(g["x"]), um(g["y"]))
                     for name, g in cfg["placement_grids"].items()}
        vias = {}
        for name, v in cfg["via_templates"].items():
            vias[name] = ViaTemplate(
                name=name, cut_layer=v["cut"], size=tech.value_dbu(v["size"]),
                space=tech.value_dbu(v["space"]), cuts=tuple(v["cuts"]),
                below=(v["below"][0], tech.value_dbu(v["below"][1]), tech.value_dbu(v["below"][2])),
                above=(v["above"][0], tech.value_dbu(v["above"][1]), tech.value_dbu(v["above"][2])))
        routing = {}
        for name, g in cfg["routing_grids"].items():
            sets = {}
            for direction in ("horizontal", "vertical"):
                t = g[direction]
                tech.layer(f"{t['layer']}.drawing")
                sets[direction] = TrackSet(t["layer"], um(t["width"]), um(t["pitch"]), um(t["offset"]),
                                           direction == "vertical")
            routing[name] = RoutingGrid(name, sets["horizontal"], sets["vertical"], vias[g["via"]])
    except (KeyError, TypeError, ValueError) as exc:
        raise TechError(f"grids in the technology file: {exc!r}") from exc
    return Grids(placement, routing)


@dataclass(frozen=True)
class Edge:
    """What a template shows its neighbour at one side.

    `role` is "open" (no diffusion reaches the side), "contact" (a contacted source/drain column of
    its own ends there) or "shared" (a gate lies on the side, and its diffusion runs on by `reach`
    into the neighbour's contact column). `poly` and `metal` are the distances from the side inwards
    to the template's nearest GatPoly and Metal1 at its gate contacts' height, negative where they
    reach beyond it. The spaces are the rules that the two neighbours keep between them.
    """
    role: str = "open"
    kind: str = ""
    width: int = 0
    poly: int = 10 ** 6
    metal: int = 10 ** 6
    reach: int = 0
    poly_space: int = 0
    metal_space: int = 0
    activ_space: int = 0


def junction(left: str, a: Edge, right: str, b: Edge) -> None:
    """Refuse two abutting templates whose sides cannot meet; the message names both."""
    where = f"{left} beside {right}"
    for shared, owner, side in ((a, b, left), (b, a, right)):
        if shared.role != "shared":
            continue
        if owner.role != "contact" or owner.kind != shared.kind:
            raise GridError(f"{where}: {side} shares its edge column, but its neighbour has no "
                            f"{shared.kind} contact column there to share")
        if owner.width > shared.width:
            raise GridError(f"{where}: a shared column belongs to the narrower finger, but the owner is "
                            f"{_um(owner.width)} wide and the sharing finger {_um(shared.width)}")
        if owner.width < shared.width and owner.poly - shared.reach < shared.activ_space:
            raise GridError(f"{where}: the wider finger's diffusion would lie "
                            f"{_um(owner.poly - shared.reach)} from the narrower one's GatPoly, under "
                            f"{_um(shared.activ_space)}")
    for what, gap, need in (("GatPoly", a.poly + b.poly, max(a.poly_space, b.poly_space)),
                            ("Metal1", a.metal + b.metal, max(a.metal_space, b.metal_space))):
        if gap < need:
            raise GridError(f"{where}: their gate contacts' {what} would lie {_um(gap)} apart, "
                            f"under {_um(need)}")


class Builder:
    """The design database of one cell: templates placed on the placement grid, wires and vias on
    the routing grids, pins labelled on their metal. `finish` flattens it into one cell.

    `library` is a registered KLayout library of templates that also answers `check(name, params)`
    (refusing parameters it cannot draw) and `edges(name, params)` (the two Edges)."""

    def __init__(self, tech: Tech, grids: Grids, name: str, library, placement: str = "placement_basic"):
        self.library = library
        self.tech, self.grids, self.name = tech, grids, name
        self.grid = grids.placement[placement]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.edges = {}       # cell index -> (label, left Edge, right Edge, row kind)
        self.placed = []      # (y, mirror, row kind, x0, x1, cell index)
        self.outlines = {}    # cell index -> (width, height)

    def layer(self, name: str) -> int:
        return self.layout.layer(*self.tech.layer(name))

    def outline(self, cell) -> tuple[int, int]:
        if cell.cell_index() in self.outlines:
            return self.outlines[cell.cell_index()]
        box = cell.bbox_per_layer(self.layer("prBoundary.boundary"))
        if box.empty():
            raise GridError(f"template {cell.name}: no prBoundary outline")
        if box.left or box.bottom:
            raise GridError(f"template {cell.name}: outline starts at ({_um(box.left)}, {_um(box.bottom)}), not at its origin")
        self.outlines[cell.cell_index()] = box.width(), box.height()
        return box.width(), box.height()

    def template(self, pcell: str, **params):
        """A template's variant; refused if its parameters or its outline are off the grid."""
        self.library.check(pcell, params)
        cell = self.layout.create_cell(pcell, self.library.name(), params)
        if cell is None:
            raise GridError(f"template {pcell}: no such template in {self.library.name()}")
        label = pcell + "(" + ", ".join(f"{k}={v}" for k, v in sorted(params.items())) + ")"
        self.grid.check_outline(label, *self.outline(cell))
        self.edges[cell.cell_index()] = (label, *self.library.edges(pcell, params), params.get("kind", ""))
        return cell

    def place(self, cell, x: int, y: int, mirror: bool = False):
        """Place a template with its origin at (x, y); mirror flips it about its own x axis."""
        self.grid.check_origin(cell.name, x, y)
        rot = db.Trans.M0 if mirror else db.Trans.R0
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, x, y)))
        if cell.cell_index() in self.edges:
            kind = self.edges[cell.cell_index()][3]
            self.placed.append((y, mirror, kind, x, x + self.outline(cell)[0], cell.cell_index()))

    def check_rows(self):
        """Every pair of abutting templates in a row meets; a shared side has a neighbour."""
        rows = {}
        for y, mirror, kind, x0, x1, index in self.placed:
            rows.setdefault((y, mirror, kind), []).append((x0, x1, index))
        for row in rows.values():
            row.sort()
            for k, (x0, x1, index) in enumerate(row):
                label, left, right, _ = self.edges[index]
                before = row[k - 1] if k and row[k - 1][1] == x0 else None
                after = row[k + 1] if k + 1 < len(row) and row[k + 1][0] == x1 else None
                if before is None and left.role == "shared":
                    raise GridError(f"{label} at x = {_um(x0)}: its left edge column is shared, and no "
                                    f"template abuts it there")
                if after is None and right.role == "shared":
                    raise GridError(f"{label} at x = {_um(x0)}: its right edge column is shared, and no "
                                    f"template abuts it there")
                if after is not None:
                    other, other_left, _, _ = self.edges[after[2]]
                    junction(f"{label} at x = {_um(x0)}", right, other, other_left)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        if x1 <= x0 or y1 <= y0:
            raise GridError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        self.top.shapes(self.layer(layer)).insert(db.Box(x0, y0, x1, y1))

    def via(self, routing: str, x: int, y: int):
        for layer, box in self.grids.routing[routing].via_shapes(x, y):
            self.rect(layer, *box)

    def pin(self, metal: str, name: str, x0: int, y0: int, x1: int, y1: int):
        """A pin: the metal, its pin purpose over it, and its name on the metal's text purpose."""
        self.rect(f"{metal}.drawing", x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        text = db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.top.shapes(self.layer(f"{metal}.text")).insert(text)

    def finish(self, width: int, height: int):
        """Flatten into one cell with one prBoundary; refused if the outline is off the grid or two
        abutting templates cannot meet."""
        self.grid.check_outline(self.name, width, height)
        self.check_rows()
        self.top.flatten(True)
        pr = self.layer("prBoundary.boundary")
        self.top.shapes(pr).clear()
        self.top.shapes(pr).insert(db.Box(0, 0, width, height))
        return self.layout
