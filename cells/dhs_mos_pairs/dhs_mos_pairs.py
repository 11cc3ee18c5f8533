"""dhs_mos_pairs generator"""
from __future__ import annotations

import sys
from collections import deque
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhs import primitives                        # noqa: E402
from dhs.grid import GridError, junction          # noqa: E402
from dhs.slice import Slice, generate, snap       # noqa: E402
from dhs.tech import um                           # noqa: E402

NAME = "dhs_mos_pairs"

# Templates that may stand between a row's two boundaries, each variant once
CORES = [
    ("mos_local_boundary", {}),
    ("mos_space", {"n": 1}), ("mos_space", {"n": 2}), ("mos_space", {"n": 4}),
    ("mos_nf1", {"gate": "left"}), ("mos_nf1", {"gate": "right"}), ("mos_nf1", {"gate": "centre"}),
    ("mos_nf1", {"gate": "left", "reach": 2}), ("mos_nf1", {"gate": "right", "reach": 2}),
    ("mos_nf1", {"left": "shared", "gate": "right"}), ("mos_nf1", {"left": "shared", "gate": "centre"}),
    ("mos_nf1", {"right": "shared", "gate": "left"}), ("mos_nf1", {"right": "shared", "gate": "centre"}),
    ("mos_nf2", {}), ("mos_nf2_split", {"pads": "outer"}), ("mos_nf2_split", {"pads": "centre"}),
    ("mos_stack", {}), ("mos_dummy", {}), ("mos_tap", {}),
]
LEFT = ("mos_boundary", {"end": "left"})
RIGHT = ("mos_boundary", {"end": "right"})

# Rows: (kind, y of the rail line in Y, mirrored). NMOS pairs go in the left part of the slice, PMOS
# pairs in the right part, so each row's gate contacts face an empty row across the gap.
ROWS = {"nmos": ((0, False), (18, True)), "pmos": ((9, True), (9, False))}

# Finger widths in um: every ordered pair at the least and at the greatest width of the row, and
# every pair whose diffusions meet with one finger at each width
WIDTHS = {"nmos": (0.30, 0.70), "pmos": (0.30, 0.97)}


def variant(kind: str, w: float, spec) -> tuple:
    name, params = spec
    return name, tuple(sorted(dict(params, kind=kind, w=w).items()))


def edges(v):
    return primitives.edges(v[0], dict(v[1]))


def meets(a, b) -> bool:
    """Can b stand right of a in a row?"""
    try:
        junction(str(a), edges(a)[1], str(b), edges(b)[0])
    except GridError:
        return False
    return True


def pairs(kind: str) -> list[tuple]:
    """Every ordered pair of templates that a row of this kind may abut."""
    least, most = WIDTHS[kind]
    out = []
    for w in (least, most):
        cores = [variant(kind, w, c) for c in CORES]
        ends = (variant(kind, w, LEFT), variant(kind, w, RIGHT))
        out += [(ends[0], c) for c in cores if meets(ends[0], c)]
        out += [(c, ends[1]) for c in cores if meets(c, ends[1])]
        out += [(a, b) for a in cores for b in cores if meets(a, b)]
    for wa, wb in ((least, most), (most, least)):
        for a in CORES:
            for b in CORES:
                va, vb = variant(kind, wa, a), variant(kind, wb, b)
                if "open" not in (edges(va)[1].role, edges(vb)[0].role) and meets(va, vb):
                    out.append((va, vb))
    return out


def walk(kind: str) -> list[tuple]:
    """One sequence of templates, boundary to boundary, in which every pair stands side by side at
    least once. A right boundary followed by a left one starts a new stretch of the row."""
    todo = set(pairs(kind))
    least = WIDTHS[kind][0]
    start = variant(kind, least, LEFT)
    ends = {variant(kind, w, RIGHT) for w in WIDTHS[kind]}
    graph = {}
    for a, b in todo:
        graph.setdefault(a, set()).add(b)
    for w in WIDTHS[kind]:
        graph.setdefault(variant(kind, w, RIGHT), set()).update(
            {variant(kind, v, LEFT) for v in WIDTHS[kind]})

    def route(here, goal):
        """Shortest path from here to a node that goal() accepts."""
        seen, queue = {here: None}, deque([here])
        while queue:
            node = queue.popleft()
            if goal(node):
                path = []
                while node != here:
                    path.append(node)
                    node = seen[node]
                return path[::-1]
            for nxt in sorted(graph.get(node, ()), key=str):
                if nxt not in seen:
                    seen[nxt] = node
                    queue.append(nxt)
        raise GridError(f"{NAME}: no way on from {here}")

    seq = [start]
    while todo:
        here = seq[-1]
        ahead = sorted((b for a, b in todo if a == here), key=str)
        if ahead:
            nxt = ahead[0]
            todo.discard((here, nxt))
            seq.append(nxt)
            continue
        for node in route(here, lambda n: any(a == n for a, _ in todo)):
            todo.discard((seq[-1], node))
            seq.append(node)
    if seq[-1] not in ends:
        seq += route(seq[-1], lambda n: n in ends)
    return seq


def columns(v) -> int:
    return primitives.MOS_TEMPLATES[v[0]].plan(dict(v[1]))[0]


# ---- schematic: the devices each template draws, joined as the row joins them

def devices(v, left_net, new_net):
    """(devices, left edge net, right edge net) of one template. A device is (gate, a, b); a shared
    side takes the neighbour's edge net, given as left_net or asked for later as 'right'."""
    name, params = v[0], dict(v[1])
    roles = primitives.MOS_TEMPLATES[name].plan(params)[1]
    if name == "mos_nf1":
        gate = new_net()
        if roles[0] == "shared":
            col = new_net()
            return [(gate, left_net, col)], None, col
        if roles[1] == "shared":
            col = new_net()
            return [(gate, col, "right")], col, None
        a, b = new_net(), new_net()
        return [(gate, a, b)], (a if roles[0] == "contact" else None), (b if roles[1] == "contact" else None)
    if name in ("mos_nf2", "mos_nf2_split", "mos_stack"):
        a, mid, b = new_net(), new_net(), new_net()
        g0 = new_net()
        g1 = g0 if name == "mos_nf2" else new_net()
        return [(g0, a, mid), (g1, mid, b)], a, b
    if name == "mos_dummy":
        net = new_net()
        return [(net, net, net), (net, net, net)], net, net
    return [], None, None


class Nets:
    def __init__(self, prefix: str):
        self.prefix, self.count, self.parent = prefix, 0, {}

    def new(self) -> str:
        self.count += 1
        name = f"{self.prefix}{self.count}"
        self.parent[name] = name
        return name

    def find(self, net: str) -> str:
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a: str, b: str):
        self.parent[self.find(b)] = self.find(a)


def row_devices(kind: str, seq, prefix: str) -> list[tuple]:
    """The row's devices as (gate, a, b, w) on joined nets."""
    nets = Nets(prefix)
    out, waiting, before, before_role = [], [], None, "open"
    for v in seq:
        left_edge, right_edge = edges(v)
        devs, left, right = devices(v, before if left_edge.role == "shared" else None, nets.new)
        if left is not None and before is not None and before_role == left_edge.role == "contact":
            nets.join(before, left)
        for i in waiting:
            out[i] = tuple(left if n == "right" else n for n in out[i][:3]) + out[i][3:]
        waiting = []
        width = dict(v[1])["w"]
        for dev in devs:
            if "right" in dev:
                waiting.append(len(out))
            out.append(dev + (width,))
        before, before_role = right, right_edge.role
    return [tuple(nets.find(n) for n in dev[:3]) + (dev[3],) for dev in out]


def cdl() -> str:
    lines = ["* dhs_mos_pairs: every ordered pair of MOS templates in the NMOS and PMOS rows, unmirrored",
             "* and mirrored. Generated by cells/dhs_mos_pairs/dhs_mos_pairs.py --cdl from the same template",
             "* sequence as the layout; do not edit.",
             f".SUBCKT {NAME} VDD VSS", "*.PININFO VDD:B VSS:B"]
    model = {"nmos": ("sg13_lv_nmos", "VSS"), "pmos": ("sg13_lv_pmos", "VDD")}
    for kind, rows in ROWS.items():
        seq = walk(kind)
        for k, _ in enumerate(rows):
            prefix = f"{kind[0]}{k}_"
            lines.append(f"* {kind} row {k}")
            for i, (g, a, b, w) in enumerate(row_devices(kind, seq, prefix)):
                name, bulk = model[kind]
                lines.append(f"M{prefix}{i} {a} {g} {b} {bulk} {name} m=1 w={w * 1000:.2f}n l=130.00n ng=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


# ---- layout

def build():
    seqs = {kind: walk(kind) for kind in ROWS}
    widths = {kind: sum(columns(v) for v in seq) for kind, seq in seqs.items()}
    total = widths["nmos"] + widths["pmos"]
    s = Slice(NAME, total)
    s.frame((0, total - 1))
    origin = {"nmos": 0, "pmos": widths["nmos"]}
    for kind, rows in ROWS.items():
        for rail, mirror in rows:
            x = origin[kind] * s.x
            for v in seqs[kind]:
                cell = s.b.template(v[0], **dict(v[1]))
                s.b.place(cell, x, rail * s.y, mirror)
                grow_metal(s, v, x, rail * s.y, mirror)
                x += columns(v) * s.x
    return s.finish()


def grow_metal(s: Slice, v, x: int, rail: int, mirror: bool):
    """Metal1 of each source/drain column and gate contact grown to M1.d: the columns from M1.b off
    the rail to M1.b short of the lowest gate contact of the row's widths, the gate contacts away
    from the row."""
    name, params = v[0], dict(v[1])
    kind, w = params["kind"], params["w"]
    if name in ("mos_boundary", "mos_local_boundary", "mos_space"):
        return
    t = s.tech
    sense = -1 if mirror else 1
    n = um(w)
    m1b, cnt = t.rule_dbu("M1.b"), t.rule_dbu("Cnt.a")
    rail_edge = primitives.rail_edge(kind)
    py = primitives.pad_y(kind, n)
    low = rail_edge + m1b
    high = min(primitives.pad_y(kind, um(width)) for width in WIDTHS[kind]) - cnt // 2 - m1b
    span = snap(round(t.rule("M1.d") * 1e6) / (2 * (cnt // 2 + t.rule_dbu("M1.c1"))))
    _, _, gates, contacted = primitives.MOS_TEMPLATES[name].plan(params)
    strip = sorted((rail + sense * low, rail + sense * high))

    # Source/drain columns; the tap's contacts lie on its middle line
    centres = [x + s.x] if name == "mos_tap" else [x + s.column_x(col) for col in contacted]
    for cx in centres:
        s.b.rect("Metal1.drawing", cx - cnt // 2, strip[0], cx + cnt // 2, strip[1])

    # Gate contacts
    half = cnt // 2 + t.rule_dbu("M1.c1")
    for _, px in gates:
        ys = sorted((rail + sense * (py - cnt // 2), rail + sense * (py - cnt // 2 + span)))
        s.b.rect("Metal1.drawing", x + px - half, ys[0], x + px + half, ys[1])


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--cdl":
        Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
        Path(sys.argv[2]).write_text(cdl())
    else:
        generate(NAME, build, sys.argv)
