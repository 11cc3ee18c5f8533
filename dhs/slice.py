"""Slice template"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from dhs import grid as gridmod
from dhs import tech as techmod
from dhs.tech import um


@dataclass(frozen=True)
class SliceTemplate:
    """Numbers of the slice, in um (doc/slice-template.md)."""
    height_y: int = 18               # 7.56 um
    vss_rail: float = 0.54           # Metal1 [0, 0.54] and [7.02, 7.56]: covers the Via1 pad on track 1
    vdd_rail: float = 0.30           # Metal1 centred on track 9; M1.b (not M1.e) to tracks 8 and 10
    vss_strap: float = 0.92          # Metal3 [0, 0.92]: M3.e clear of Metal3 track 3
    vdd_strap: float = 1.00          # Metal3 centred on track 9: M3.e clear of tracks 7 and 11
    nwell_edge: float = 1.75         # NWell from 1.75 to 5.81 um, across both PMOS rows
    supply_routing: str = "route_M1_M2_thin"
    strap_routing: str = "route_M2_M3"
    vss_tracks: tuple[int, int] = (1, 17)   # Metal1/Metal3 tracks of the VSS vias (y = 0.42, 7.14 um)
    vdd_tracks: tuple[int, ...] = (9,)      # track of the VDD vias (y = 3.78 um)


TEMPLATE = SliceTemplate()


class Slice:
    """One slice being built: the template's bands, rails, straps and supply stacks."""

    def __init__(self, name: str, columns: int, template: SliceTemplate = TEMPLATE, tech=None):
        self.tech = tech or techmod.load()
        self.grids = gridmod.load_grids(self.tech)
        self.t = template
        self.b = gridmod.Builder(self.tech, self.grids, name)
        self.columns = columns
        self.x = self.b.grid.x
        self.y = self.b.grid.y
        self.width = columns * self.x
        self.height = template.height_y * self.y
        self.mid = self.height // 2
        self.ntap_y = self.mid - self.y   # origin of the 2 Y ntap row, centred on the middle

    # -- bands ---------------------------------------------------------------------------------
    def tap_row(self, kind: str, parts: list[tuple[str, dict]], y: int, mirror: bool = False):
        """A tap row from left to right: (primitive, params) pairs placed edge to edge at y."""
        x = 0
        for pcell, params in parts:
            cell = self.b.template(pcell, kind=kind, **params)
            self.b.place(cell, x, y, mirror)
            x += self.b.outline(cell)[0]
        if x != self.width:
            raise gridmod.GridError(f"{self.b.name}: {kind} row is {x} nm wide, the slice {self.width} nm")

    def bands(self, parts: list[tuple[str, dict]]):
        """The three tap bands: ptap at the bottom and (mirrored) top edges, ntap in the middle."""
        self.tap_row("ptap", parts, 0)
        self.tap_row("ptap", parts, self.height, mirror=True)   # M0 mirrors about the x axis
        self.tap_row("ntap", parts, self.ntap_y)
        edge = um(self.t.nwell_edge)
        self.b.rect("NWell.drawing", 0, edge, self.width, self.height - edge)

    # -- rails, straps, stacks -----------------------------------------------------------------
    def rails(self):
        b, w, h = self.b, self.width, self.height
        vss, half_vdd = um(self.t.vss_rail), um(self.t.vdd_rail) // 2
        b.rect("Metal1.drawing", 0, 0, w, vss)
        b.rect("Metal1.drawing", 0, h - vss, w, h)
        b.rect("Metal1.drawing", 0, self.mid - half_vdd, w, self.mid + half_vdd)

    def straps(self):
        """Metal3 supply straps over the rails: the slice's supply pins."""
        b, w, h = self.b, self.width, self.height
        vss, half_vdd = um(self.t.vss_strap), um(self.t.vdd_strap) // 2
        b.pin("Metal3", "VSS", 0, 0, w, vss)
        b.pin("Metal3", "VSS", 0, h - vss, w, h)
        b.pin("Metal3", "VDD", 0, self.mid - half_vdd, w, self.mid + half_vdd)

    def track_y(self, track: int) -> int:
        return self.grids.routing[self.t.supply_routing].horizontal.center(track)

    def column_x(self, column: int) -> int:
        return self.grids.routing[self.t.supply_routing].vertical.center(column)

    def stack(self, column: int, tracks: tuple[int, ...]):
        """Via1 and Via2 at each track of one Metal2 column, and the Metal2 between them."""
        b = self.b
        x = self.column_x(column)
        ys = [self.track_y(k) for k in tracks]
        for y in ys:
            b.via(self.t.supply_routing, x, y)
            b.via(self.t.strap_routing, x, y)
        # Metal2 from the first via's pad to the last, at least M2.d in area
        v2 = self.grids.routing[self.t.supply_routing].vertical
        half = v2.width // 2
        pad = self.grids.routing[self.t.supply_routing].via.shapes(False, True)[-1][1]
        lo, hi = min(ys) + pad[1], max(ys) + pad[3]
        area_nm2 = round(self.tech.rule("M2.d") * 1e6)
        need = -(-area_nm2 // v2.width)                            # least length for M2.d, in nm
        grow = max(0, need - (hi - lo))
        lo, hi = lo - (grow + 1) // 2, hi + (grow + 1) // 2
        b.rect("Metal2.drawing", x - half, lo, x + half, hi)

    def vss_stack(self, column: int, joined: bool = True):
        """VSS stacks at both edges of one column; `joined` runs one Metal2 spine between them."""
        if joined:
            self.stack(column, self.t.vss_tracks)
        else:
            for k in self.t.vss_tracks:
                self.stack(column, (k,))

    def vdd_stack(self, column: int):
        self.stack(column, self.t.vdd_tracks)

    def finish(self):
        return self.b.finish(self.width, self.height)


def generate(name: str, build, argv: list[str]) -> None:
    """A cell generator's command line: build the layout and write OUT.gds, or say why it was refused."""
    from dhs.primitives import TemplateError
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUT.gds")
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        layout = build()
    except (gridmod.GridError, techmod.TechError, TemplateError) as exc:   # a refusal, in one line
        sys.exit(f"{name}: refused: {exc}")
    layout.write(str(out))
