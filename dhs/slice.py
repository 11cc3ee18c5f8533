"""Slice template"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from dhs import grid as gridmod
from dhs import primitives
from dhs import tech as techmod
from dhs.primitives import TemplateError, contact_rows, pad_y
from dhs.slice_template import TEMPLATE, SliceTemplate
from dhs.tech import um




class Slice:
    """One slice being built: the template's bands, rails, straps and supply stacks."""

    def __init__(self, name: str, columns: int, template: SliceTemplate = TEMPLATE, tech=None):
        self.tech = tech or techmod.load()
        self.grids = gridmod.load_grids(self.tech)
        self.t = template
        self.b = gridmod.Builder(self.tech, self.grids, name, primitives.library())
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

    def tap_bands(self):
        """The bands as a row of 2 X cores between the two boundaries, an odd column taken by a
        second 1 X local boundary."""
        inner = self.columns - 3
        self.bands([("tap_boundary", {"end": "left"})] + [("tap_core", {})] * (inner // 2)
                   + [("tap_local_boundary", {})] * (inner % 2 + 1) + [("tap_boundary", {"end": "right"})])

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

    def frame(self, supply_columns):
        """What every logic slice has: tap bands, rails, supply straps and the listed supply stacks."""
        self.tap_bands()
        self.rails()
        self.straps()
        self.supply_stacks(supply_columns)

    def supply_stacks(self, columns):
        """VSS stacks at both edges and a VDD stack in the middle of each listed column."""
        for column in columns:
            self.vss_stack(column, joined=False)
            self.vdd_stack(column)

    # -- MOS rows and wiring -------------------------------------------------------------------
    def mos_row(self, kind: str, w: float, devices, y: int, mirror: bool):
        """Boundaries at both ends, the devices (first column, template, parameters), 1 X spaces
        between them."""
        b = self.b
        filled = {0: ("mos_boundary", {"end": "left"}), self.columns - 1: ("mos_boundary", {"end": "right"})}
        for device in devices:
            filled[device[0]] = (device[1], device[2])
        col = 0
        while col < self.columns:
            if col in filled:
                name, params = filled[col]
                params = dict({"kind": kind, "w": w}, **params)
            else:
                name, params = "mos_space", {"kind": kind, "w": w, "n": 1}
            cell = b.template(name, **params)
            b.place(cell, col * self.x, y, mirror)
            col += b.outline(cell)[0] // self.x

    def finger(self, kind: str, w: float, half: str):
        """(contacts' y range, gate contact y) of a finger of width w (um), in slice coordinates."""
        n = um(w)
        c0, c1 = contact_rows(kind, n)
        py = pad_y(kind, n)
        origin, sense = {("nmos", "lower"): (0, 1), ("pmos", "lower"): (self.mid, -1),
                         ("pmos", "upper"): (self.mid, 1), ("nmos", "upper"): (self.height, -1)}[(kind, half)]
        ys = sorted((origin + sense * c0, origin + sense * c1))
        return (ys[0], ys[1]), origin + sense * py

    def m1(self, col: int, y0: int, y1: int):
        half = self.tech.rule_dbu("Cnt.a") // 2
        cx = self.column_x(col)
        self.b.rect("Metal1.drawing", cx - half, min(y0, y1), cx + half, max(y0, y1))

    def m2(self, col: int, y0: int, y1: int):
        """Metal2 on a column between two heights, long enough for M2.d."""
        v = self.grids.routing[self.t.supply_routing].vertical
        cx, half = self.column_x(col), v.width // 2
        lo, hi = min(y0, y1) - 145, max(y0, y1) + 145
        need = -(-round(self.tech.rule("M2.d") * 1e6) // v.width)
        grow = snap(max(0, need - (hi - lo)) / 2)
        lo, hi = lo - grow, hi + grow
        self.b.rect("Metal2.drawing", cx - half, lo, cx + half, hi)
        return lo, hi

    def via1(self, col: int, track: int):
        self.b.via(self.t.supply_routing, self.column_x(col), self.track_y(track))

    def via2(self, col: int, track: int):
        self.b.via(self.t.strap_routing, self.column_x(col), self.track_y(track))

    def gate_pad(self, col: int, track: int, grow: int = 0):
        """A Via1 on a short piece of Metal1: the pad grown to M1.d about the track, or from the
        Via1's own pad upwards (grow 1) or downwards (grow -1), away from a finger's contacts."""
        cx, y = self.column_x(col), self.track_y(track)
        half_w = 145
        half_h = snap(-(-round(self.tech.rule("M1.d") * 1e6) // (2 * half_w)) / 2)
        if grow > 0:
            y0, y1 = y - 105, y - 105 + 2 * half_h
        elif grow < 0:
            y0, y1 = y + 105 - 2 * half_h, y + 105
        else:
            y0, y1 = y - half_h, y + half_h
        self.b.rect("Metal1.drawing", cx - half_w, y0, cx + half_w, y1)
        self.via1(col, track)

    def m3(self, track: int, first: int, last: int, pin: str | None = None):
        h = self.grids.routing[self.t.strap_routing].horizontal
        y, half = self.track_y(track), h.width // 2
        x0, x1 = self.column_x(first) - 145, self.column_x(last) + 145
        if pin:
            self.b.pin("Metal3", pin, x0, y - half, x1, y + half)
        else:
            self.b.rect("Metal3.drawing", x0, y - half, x1, y + half)

    def finish(self):
        return self.b.finish(self.width, self.height)


def snap(value: float) -> int:
    """Up to the kit's 5 nm grid."""
    return 5 * math.ceil(value / 5)


def generate(name: str, build, argv: list[str]) -> None:
    """A cell generator's command line: build the layout and write OUT.gds, or say why it was refused."""
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUT.gds")
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        layout = build()
    except (gridmod.GridError, techmod.TechError, TemplateError) as exc:   # a refusal, in one line
        sys.exit(f"{name}: refused: {exc}")
    layout.write(str(out))
