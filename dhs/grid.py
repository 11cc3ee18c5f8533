"""Placement and routing grids"""
from __future__ import annotations

from dataclasses import dataclass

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


class Builder:
    """The design database of one cell: templates placed on the placement grid, wires and vias on
    the routing grids, pins labelled on their metal. `finish` flattens it into one cell."""

    def __init__(self, tech: Tech, grids: Grids, name: str, placement: str = "placement_basic"):
        import klayout.db as db
        from dhs import primitives
        self.db, self.primitives = db, primitives
        primitives.library()
        self.tech, self.grids, self.name = tech, grids, name
        self.grid = grids.placement[placement]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)

    def layer(self, name: str) -> int:
        return self.layout.layer(*self.tech.layer(name))

    def outline(self, cell) -> tuple[int, int]:
        box = cell.bbox_per_layer(self.layer("prBoundary.boundary"))
        if box.empty():
            raise GridError(f"template {cell.name}: no prBoundary outline")
        if box.left or box.bottom:
            raise GridError(f"template {cell.name}: outline starts at ({_um(box.left)}, {_um(box.bottom)}), not at its origin")
        return box.width(), box.height()

    def template(self, pcell: str, **params):
        """A primitive's variant; refused if its parameters or its outline are off the grid."""
        self.primitives.check(pcell, params)
        cell = self.layout.create_cell(pcell, self.primitives.LIBRARY, params)
        if cell is None:
            raise GridError(f"template {pcell}: no such primitive")
        label = pcell + "(" + ", ".join(f"{k}={v}" for k, v in sorted(params.items())) + ")"
        self.grid.check_outline(label, *self.outline(cell))
        return cell

    def place(self, cell, x: int, y: int, mirror: bool = False):
        """Place a template with its origin at (x, y); mirror flips it about its own x axis."""
        self.grid.check_origin(cell.name, x, y)
        db = self.db
        rot = db.Trans.M0 if mirror else db.Trans.R0
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, x, y)))

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        if x1 <= x0 or y1 <= y0:
            raise GridError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        self.top.shapes(self.layer(layer)).insert(self.db.Box(x0, y0, x1, y1))

    def via(self, routing: str, x: int, y: int):
        for layer, box in self.grids.routing[routing].via_shapes(x, y):
            self.rect(layer, *box)

    def pin(self, metal: str, name: str, x0: int, y0: int, x1: int, y1: int):
        """A pin: the metal, its pin purpose over it, and its name on the metal's text purpose."""
        self.rect(f"{metal}.drawing", x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        text = self.db.Text(name, self.db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.top.shapes(self.layer(f"{metal}.text")).insert(text)

    def finish(self, width: int, height: int):
        """Flatten into one cell with one prBoundary; refused if the outline is off the grid."""
        self.grid.check_outline(self.name, width, height)
        self.top.flatten(True)
        pr = self.layer("prBoundary.boundary")
        self.top.shapes(pr).clear()
        self.top.shapes(pr).insert(self.db.Box(0, 0, width, height))
        return self.layout
