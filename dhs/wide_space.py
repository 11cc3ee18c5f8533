"""Wide-line spacing over a run"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhs import tech as techmod

# Metal layers and the kit rule of each: space beside a line wider than <rule>_w over a run of
# more than <rule>_cr
RULES = (("Metal1", "M1.e"), ("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"),
         ("Metal5", "M5.e"))
SHOWN = 3


class WideSpaceError(Exception):
    """A layout or rule that cannot be measured: the message names it."""


@dataclass(frozen=True)
class Run:
    x: float        # centre of the gap, um
    y: float
    run: float      # length of the gap along the facing edges, um
    gap: float      # least space across it, um


def runs(region: db.Region, space: int, width: int, run: int) -> list[Run]:
    """Gaps narrower than `space` beside a line wider than `width`, whose facing run, joined over
    notches and steps, is longer than `run`; all in database units of 1 nm. Runs along x and
    along y are joined and measured apart."""
    merged = region.merged()
    # Lines wider than `width`: the kit deck's opening by half the width
    wide = merged.sized(-(width // 2)).sized(width // 2)
    outline = wide.edges()
    pairs = list(merged.space_check(space, False, db.Metrics.Projection).each())
    out = set()         # a gap is found again from each group whose box touches it
    for along_y in (False, True):
        same = [p for p in pairs if (p.first.dx() == 0) == along_y]
        for group in _joined(same, run, along_y):
            box = group.bbox()
            near = db.Region(box.enlarged(1, 1))
            if near.interacting(wide).is_empty():
                continue
            # Only the pieces with a facing edge on a wide line's outline
            local = outline.interacting(near)
            beside = [p for p in same if p.bbox().touches(box)
                      and any(not (db.Edges([e]) & local).is_empty() for e in (p.first, p.second))]
            for gap in _joined(beside, run, along_y):
                inside = gap.bbox()
                least = min(p.distance() for p in beside if p.bbox().touches(inside))
                centre = inside.center()
                out.add(Run(centre.x / 1000, centre.y / 1000, _length(inside, along_y) / 1000,
                            least / 1000))
    return sorted(out, key=lambda r: (r.x, r.y))


def _length(box: db.Box, along_y: bool) -> int:
    return box.height() if along_y else box.width()


def _joined(pairs: list, run: int, along_y: bool) -> list[db.Polygon]:
    """The pairs' gaps merged where they touch, those longer than `run`."""
    pieces = db.Region()
    for p in pairs:
        pieces.insert(p.polygon(0))
    return [g for g in pieces.merged().each() if _length(g.bbox(), along_y) > run]


def check(gds: Path, tech=None) -> list[str]:
    """One line for each rule that a gap breaks in the GDS's top cell; none when all are kept."""
    t = tech or techmod.load()
    if not gds.is_file():
        raise WideSpaceError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise WideSpaceError(f"{gds}: cannot be read: {exc}") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideSpaceError(f"{gds}: {len(tops)} top cells, not one")
    if abs(layout.dbu - techmod.DBU) > 1e-12:
        raise WideSpaceError(f"{gds}: database unit {layout.dbu} um, not {techmod.DBU}")
    lines = []
    for metal, rule in RULES:
        index = layout.find_layer(*t.layer(f"{metal}.drawing"))
        if index is None:
            continue
        region = db.Region(tops[0].begin_shapes_rec(index))
        space, width, length = t.rule(rule), t.rule(f"{rule}_w"), t.rule(f"{rule}_cr")
        found = runs(region, techmod.um(space), techmod.um(width), techmod.um(length))
        if not found:
            continue
        where = ", ".join(f"({r.x:.3f}, {r.y:.3f}) run {r.run:.3f} gap {r.gap:.3f}" for r in found[:SHOWN])
        more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
        lines.append(f"{tops[0].name} {rule}: {len(found)} of 'space {space} um beside a {metal} line "
                     f"wider than {width} um, over a run of more than {length} um' at {where}{more}")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    failed = False
    for gds in args.gds:
        try:
            lines = check(gds)
        except (WideSpaceError, techmod.TechError) as exc:
            print(f"wide_space: {exc}", file=sys.stderr)
            return 2
        for line in lines:
            print(line)
        failed |= bool(lines)
        if not lines:
            print(f"{gds.stem}: {', '.join(rule for _, rule in RULES)} kept over every run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
