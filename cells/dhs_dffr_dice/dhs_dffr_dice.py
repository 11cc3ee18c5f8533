"""dhs_dffr_dice generator"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhs.slice import Slice, generate, snap  # noqa: E402
from dhs.slice_template import TEMPLATE           # noqa: E402
from dhs.tech import um                # noqa: E402

NAME = "dhs_dffr_dice"
COLUMNS = 30
TRACKS = TEMPLATE.height_y

# Copy 0 is drawn in the lower half and copy 1 in the upper half. The master's upper half is its
# lower half mirrored about the D column, so every like-valued pair lies on opposite sides of it and
# every node that a gate in the other half needs rises on one Metal2 column. The slave's halves are
# drawn apart: S0's PMOS drains lie in columns 1 to 5 and S2's in columns 10 to 14.
MASTER_AXIS = 22

# Copy 0 -> copy 1
RENAME = {"M0": "M2", "M1": "M3", "M2": "M0", "M3": "M1", "S0": "S2", "S1": "S3", "S2": "S0", "S3": "S1",
          "CK0": "CK1", "CK0_N": "CK1_N", "RESET0_B": "RESET1_B"}

# Bank tracks: each copy's clock and reset pins run on Metal3 across the cell, copy 0 in the lower half
PINS_M3 = {"CK0_N": 4, "CK0": 5, "RESET0_B": 6}

# Finger widths in um, as in the CDL
RING = 0.30
DATA_N, DATA_P = 0.40, 0.50
ACCESS_N, ACCESS_P = 0.70, 0.50
WRITER_N, WRITER_P = 0.60, 0.50
CLEAR_P = 0.50
OUT_N, OUT_P = 0.50, 0.74

# Devices: (row, first column, template, parameters). Row n is the NMOS row at the bottom edge,
# p the PMOS row under the VDD rail; up and un are the upper half's PMOS and NMOS rows.
SLAVE = [
    ("n", 4, "mos_stack", {"w": RING}),                       # VSS | F0 | S0: S1, then CK0_N
    ("n", 7, "mos_stack", {"w": WRITER_N}),                   # S0 | CN0 | VSS: CK0, then M1
    ("n", 13, "mos_nf1", {"gate": "right", "w": RING}),       # S1 | VSS: S2
    ("p", 1, "mos_nf1", {"gate": "right", "w": CLEAR_P}),     # S0 | VDD: RESET0_B
    ("p", 3, "mos_nf1", {"gate": "left", "w": RING}),         # VDD | S0: S3
    ("p", 5, "mos_stack", {"w": WRITER_P}),                   # S0 | CP0 | VDD: CK0_N, then M1
    ("p", 12, "mos_nf1", {"gate": "left", "w": RING}),        # VDD | S1: S0
]
SLAVE_UPPER = [
    ("un", 5, "mos_nf1", {"gate": "right", "w": RING}),       # S3 | VSS: S0
    ("un", 8, "mos_stack", {"w": WRITER_N}),                  # VSS | CN1 | S2: M3, then CK1
    ("un", 11, "mos_stack", {"w": RING}),                     # S2 | F2 | VSS: CK1_N, then S3
    ("up", 4, "mos_nf1", {"gate": "left", "w": RING}),        # VDD | S3: S2
    ("up", 8, "mos_stack", {"w": WRITER_P}),                  # VDD | CP1 | S2: M3, then CK1_N
    ("up", 11, "mos_nf1", {"gate": "right", "w": CLEAR_P}),   # S2 | VDD: RESET1_B
    ("up", 13, "mos_nf1", {"gate": "left", "w": RING}),       # VDD | S2: S1
]
MASTER = [
    ("n", 16, "mos_nf1", {"gate": "right", "reach": 2, "w": RING}),   # M1 | VSS | pad: M2
    ("n", 22, "mos_nf1", {"gate": "left", "w": DATA_N}),      # VSS | DN0: D
    ("n", 24, "mos_nf1", {"gate": "left", "w": ACCESS_N}),    # DN0 | M0: CK0_N
    ("n", 26, "mos_stack", {"w": RING}),                      # M0 | G0 | VSS: CK0, then M1
    ("p", 16, "mos_nf1", {"gate": "right", "w": RING}),       # M1 | VDD: M0
    ("p", 22, "mos_nf1", {"gate": "left", "w": DATA_P}),      # VDD | DN0: D
    ("p", 24, "mos_nf1", {"gate": "right", "w": ACCESS_P}),   # DN0 | M0: CK0
    ("p", 26, "mos_stack", {"w": RING}),                      # M0 | H0 | VDD: CK0_N, then M3
    ("up", 24, "mos_nf1", {"gate": "left", "w": CLEAR_P}),    # VDD | M0': RESET0_B, in the upper half's gap
]

# Wiring, as (kind, arguments...):
#   strap col wn wp        Metal1 from the NMOS contacts to the PMOS contacts of one node
#   strap_up col wn wp     the same in the upper half
#   source row col w       Metal1 from a source's contacts to its rail
#   cap row col w          Metal1 over a finger's contacts grown to M1.d, where no strap runs
#   pad col track [grow]   gate contact grown to M1.d, with a Via1
#   escape pad via track   a gate contact over a drain column, led on Metal1 to a Via1 beside it
#   via1 / via2 col track
#   stack col track        Via1 and Via2 at one point, on Metal2 grown to M2.d (Slice.stack)
#   m2 col track track
#   m1 track col col       Metal1 along a track
#   m1v col track track    Metal1 along a column
#   m3 track col col
SLAVE_WIRES = [
    ("source", "n", 4, RING), ("source", "n", 9, WRITER_N), ("source", "n", 14, RING),
    ("source", "p", 2, CLEAR_P), ("source", "p", 3, RING), ("source", "p", 7, WRITER_P),
    ("source", "p", 12, RING),
    ("strap", 13, RING, RING),
    ("cap", "n", 6, RING), ("cap", "n", 7, WRITER_N), ("cap", "p", 1, CLEAR_P), ("cap", "p", 5, WRITER_P),
    # S1 on Metal1 along the gap, from the S0 pull-down's gate to the S1 drains
    ("m1", 5, 4, 13), ("m1v", 4, 4, 5),
    # S0: the NMOS drains rise on Metal2 to Metal3 and on to MS3N's gate above; the PMOS drains
    # reach Metal3 at columns 1 and 4
    ("via1", 6, 2), ("via2", 6, 7), ("m2", 6, 2, 14),
    ("stack", 1, 7), ("stack", 4, 7),
    # CK0_N: both gates on one Metal2 column
    ("escape", 6, 5, 4), ("via2", 5, 4), ("pad", 5, 6), ("m2", 5, 4, 6),
    # CK0
    ("escape", 7, 8, 4), ("via2", 8, 5), ("m2", 8, 4, 5),
    # M1
    ("pad", 9, 4), ("via2", 9, 3), ("m2", 9, 3, 4),
    ("pad", 7, 6), ("via2", 7, 3), ("m2", 7, 3, 6),
    # RESET0_B
    ("pad", 2, 6), ("via2", 2, 6), ("m2", 2, 6, 6),
    # S3 from the upper half's Metal1 track 13
    ("pad", 3, 6), ("via1", 3, 13), ("m2", 3, 6, 13),
    # S0 to MS1P's gate
    ("pad", 12, 6), ("via2", 12, 7), ("m2", 12, 6, 7),
    # S1 up to MS2P's gate; S2 down from MS2P's drain to MS1N's gate
    ("via1", 13, 7), ("m2", 13, 7, 12),
    ("pad", 14, 4), ("m2", 14, 4, 11),
    ("m3", 7, 1, 12),
]
SLAVE_UPPER_WIRES = [
    ("source", "un", 6, RING), ("source", "un", 8, WRITER_N), ("source", "un", 13, RING),
    ("source", "up", 4, RING), ("source", "up", 8, WRITER_P), ("source", "up", 12, CLEAR_P),
    ("source", "up", 13, RING),
    ("strap_up", 5, RING, RING),
    ("cap", "un", 10, WRITER_N), ("cap", "un", 11, RING), ("cap", "up", 10, WRITER_P),
    ("cap", "up", 11, CLEAR_P),
    # S3 on Metal1 along the gap, from its drains to MS2F's gate and down to MS0P's gate
    ("m1", 13, 3, 13), ("m1v", 13, 13, 14),
    # S2: both rows' drains on one Metal2 column, and the Metal3 track
    ("via1", 10, 11), ("via2", 10, 11), ("via1", 10, 16), ("m2", 10, 11, 16),
    ("via1", 14, 11), ("via2", 14, 11),
    ("pad", 4, 12), ("via2", 4, 11), ("m2", 4, 11, 12),
    ("m3", 11, 2, 14),
    # M3, both gates on one Metal2 column
    ("pad", 8, 12), ("pad", 8, 14), ("via2", 8, 15), ("m2", 8, 12, 15),
    # CK1_N
    ("escape", 10, 11, 12), ("pad", 11, 14), ("via2", 11, 14), ("m2", 11, 12, 14),
    # CK1
    ("escape", 10, 9, 14), ("via2", 9, 13), ("m2", 9, 13, 14),
    # RESET1_B
    ("pad", 12, 12), ("via2", 12, 12), ("m2", 12, 12, 12),
    # S1 and S0 from below
    ("pad", 13, 12), ("pad", 6, 14),
]
MASTER_WIRES = [
    ("source", "n", 17, RING), ("source", "n", 22, DATA_N), ("source", "n", 28, RING),
    ("source", "p", 17, RING), ("source", "p", 22, DATA_P), ("source", "p", 28, RING),
    ("source", "up", 24, CLEAR_P),
    ("strap", 16, RING, RING), ("strap", 23, DATA_N, DATA_P),
    ("cap", "p", 24, ACCESS_P), ("cap", "p", 25, ACCESS_P), ("cap", "n", 26, RING), ("cap", "p", 26, RING),
    ("pad", 17, 6), ("via2", 17, 7), ("m2", 17, 6, 7),
    ("via1", 16, 3), ("via2", 16, 3), ("m2", 16, 3, 12),
    ("pad", 18, 4), ("m2", 18, 4, 11),
    ("pad", 24, 4, 1), ("via2", 24, 4), ("m2", 24, 4, 4),
    ("pad", 25, 6), ("via2", 25, 5), ("m2", 25, 4, 6), ("escape", 26, 25, 4),
    # M0: its drains joined on Metal2 under the cut-off gates' contacts, rising to M3's gate
    ("via1", 26, 2), ("via1", 26, 7), ("via2", 26, 7), ("m2", 26, 2, 14),
    ("escape", 26, 27, 6), ("via2", 27, 4), ("m2", 27, 4, 6),
    ("pad", 28, 4), ("via2", 28, 3), ("m2", 28, 3, 4),
    ("pad", 28, 6), ("m2", 28, 6, 15),
    # M0's clear sits in the upper half, on RESET0_B from below, its drain led to M0's Metal2
    ("pad", 24, 12), ("via2", 24, 6), ("m2", 24, 6, 12),
    ("escape", 25, 26, 11),
    ("m3", 7, 17, 26),
]

# Long runs of each copy, drawn once: M1 to the slave's writers on copy 0, M3 on copy 1
RUNS = [("m3", 3, 7, 28), ("m3", 15, 8, 28)]

# Data input: the four data-inverter gates on one Metal2 column, a pin from the bottom edge
D_COLUMN = MASTER_AXIS
D_PADS = (4, 6, 12, 14)

# Output inverter in the upper half, its gates on S2, Q on Metal2 to the top edge
OUTPUT = [("un", 1, "mos_nf1", {"gate": "right", "w": OUT_N}),
          ("up", 1, "mos_nf1", {"gate": "right", "w": OUT_P})]
Q_COLUMN, OUT_GATE = 1, 2

SUPPLY_COLUMNS = (0, 15, COLUMNS - 1)


OTHER_HALF = {"n": "un", "p": "up", "un": "n", "up": "p"}


def mirror_device(device, axis):
    row, col, template, params = device
    width = 3 if template == "mos_stack" or params.get("reach") == 2 else 2
    flipped = dict(params)
    if "gate" in params:
        flipped["gate"] = "left" if params["gate"] == "right" else "right"
    return OTHER_HALF[row], 2 * axis - col - width + 1, template, flipped


def mirror_wire(wire, axis):
    kind, *args = wire
    col = lambda c: 2 * axis - c          # noqa: E731
    track = lambda t: TRACKS - t           # noqa: E731
    if kind == "strap":
        return ("strap_up", col(args[0]), args[1], args[2])
    if kind in ("source", "cap"):
        return (kind, OTHER_HALF[args[0]], col(args[1]), args[2])
    if kind == "pad":
        return (kind, col(args[0]), track(args[1]), *(-grow for grow in args[2:]))
    if kind in ("via1", "via2"):
        return (kind, col(args[0]), track(args[1]))
    if kind == "escape":
        return (kind, col(args[0]), col(args[1]), track(args[2]))
    if kind == "m2":
        return (kind, col(args[0]), track(args[1]), track(args[2]))
    if kind == "m3":
        return (kind, track(args[0]), col(args[1]), col(args[2]))
    raise ValueError(f"no mirror for wire {wire}")


class Flop:
    def __init__(self):
        self.s = Slice(NAME, COLUMNS)
        self.b = self.s.b
        self.t = self.s.tech

    def devices(self):
        return SLAVE + SLAVE_UPPER + MASTER + [mirror_device(d, MASTER_AXIS) for d in MASTER] + OUTPUT

    def wires(self):
        return (SLAVE_WIRES + SLAVE_UPPER_WIRES + MASTER_WIRES
                + [mirror_wire(w, MASTER_AXIS) for w in MASTER_WIRES] + RUNS)

    # ---- rows
    def rows(self):
        s = self.s
        placed = {"n": (0, False, "nmos"), "p": (s.mid, True, "pmos"), "up": (s.mid, False, "pmos"),
                  "un": (s.height, True, "nmos")}
        for row, (y, mirror, kind) in placed.items():
            devices = [(col, template, params) for r, col, template, params in self.devices() if r == row]
            s.mos_row(kind, RING, devices, y, mirror)

    # ---- wires
    def half_of(self, row):
        return "lower" if row in ("n", "p") else "upper"

    def kind_of(self, row):
        return "nmos" if row in ("n", "un") else "pmos"

    def m1_half(self):
        return self.s.grids.routing[self.s.t.supply_routing].horizontal.width // 2

    def draw(self, wire):
        s = self.s
        kind, *args = wire
        if kind == "strap":
            col, wn, wp = args
            (n_lo, _), _ = s.finger("nmos", wn, "lower")
            (_, p_hi), _ = s.finger("pmos", wp, "lower")
            s.m1(col, n_lo - 50, p_hi + 50)
        elif kind == "strap_up":
            col, wn, wp = args
            (p_lo, _), _ = s.finger("pmos", wp, "upper")
            (_, n_hi), _ = s.finger("nmos", wn, "upper")
            s.m1(col, p_lo - 50, n_hi + 50)
        elif kind == "source":
            row, col, w = args
            (lo, hi), _ = s.finger(self.kind_of(row), w, self.half_of(row))
            vss, half_vdd = um(s.t.vss_rail), um(s.t.vdd_rail) // 2
            rail = {"n": vss, "p": s.mid - half_vdd, "up": s.mid + half_vdd, "un": s.height - vss}[row]
            s.m1(col, rail, lo + 50 if row in ("n", "up") else hi - 50)
        elif kind == "cap":
            row, col, w = args
            (lo, hi), _ = s.finger(self.kind_of(row), w, self.half_of(row))
            half = snap(-(-round(self.t.rule("M1.d") * 1e6) // 290) / 2)
            middle = (lo + hi) // 2
            self.b.rect("Metal1.drawing", s.column_x(col) - 145, middle - half, s.column_x(col) + 145, middle + half)
        elif kind == "pad":
            s.gate_pad(*args)
        elif kind == "escape":
            pad, via, track = args
            y = s.track_y(track)
            x0, x1 = sorted((s.column_x(pad), s.column_x(via)))
            self.b.rect("Metal1.drawing", x0 - 145, y - 105, x1 + 145, y + 105)
            s.via1(via, track)
        elif kind == "stack":
            col, track = args
            s.stack(col, (track,))
        elif kind == "via1":
            s.via1(*args)
        elif kind == "via2":
            s.via2(*args)
        elif kind == "m2":
            col, t0, t1 = args
            s.m2(col, s.track_y(t0), s.track_y(t1))
        elif kind == "m1v":
            col, t0, t1 = args
            half = self.m1_half()
            s.m1(col, s.track_y(min(t0, t1)) - half, s.track_y(max(t0, t1)) + half)
        elif kind == "m1":
            track, c0, c1 = args
            y = s.track_y(track)
            x0, x1 = sorted((s.column_x(c0), s.column_x(c1)))
            half = self.m1_half()
            self.b.rect("Metal1.drawing", x0 - half, y - half, x1 + half, y + half)
        elif kind == "m3":
            track, c0, c1 = args
            s.m3(track, min(c0, c1), max(c0, c1))
        else:
            raise ValueError(f"unknown wire {wire}")

    def data_and_output(self):
        s = self.s
        for track in D_PADS:
            s.gate_pad(D_COLUMN, track)
        half = self.s.grids.routing[s.t.supply_routing].vertical.width // 2
        cx = s.column_x(D_COLUMN)
        self.b.pin("Metal2", "D", cx - half, 0, cx + half, s.track_y(max(D_PADS)) + 145)

        # Output gates joined on Metal1, their net taken from S2's track
        (_, _), p_pad = s.finger("pmos", OUT_P, "upper")
        (_, _), n_pad = s.finger("nmos", OUT_N, "upper")
        s.m1(OUT_GATE, p_pad - self.m1_half(), n_pad + self.m1_half())
        pad_half = self.t.rule_dbu("Cnt.a") // 2 + self.t.rule_dbu("Cnt.d")
        gate_half = self.t.rule_dbu("Gat.a") // 2
        self.b.rect("GatPoly.drawing", OUT_GATE * s.x - gate_half, p_pad - pad_half,
                    s.column_x(OUT_GATE) + pad_half, n_pad + pad_half)
        s.via1(OUT_GATE, 14)
        s.via2(OUT_GATE, 11)
        s.m2(OUT_GATE, s.track_y(11), s.track_y(14))
        for row, w in (("up", OUT_P), ("un", OUT_N)):
            self.draw(("source", row, OUT_GATE, w))
        self.draw(("strap_up", Q_COLUMN, OUT_N, OUT_P))
        s.via1(Q_COLUMN, 16)
        cx = s.column_x(Q_COLUMN)
        self.b.pin("Metal2", "Q", cx - half, s.track_y(16) - 145, cx + half, s.height)

    def pins(self):
        s = self.s
        h = s.grids.routing[s.t.strap_routing].horizontal
        for name, track in PINS_M3.items():
            for net, y in ((name, s.track_y(track)), (RENAME[name], s.track_y(TRACKS - track))):
                self.b.pin("Metal3", net, 0, y - h.width // 2, s.width, y + h.width // 2)

    def build(self):
        s = self.s
        s.frame(SUPPLY_COLUMNS)
        self.rows()
        for wire in self.wires():
            self.draw(wire)
        self.data_and_output()
        self.pins()
        return s.finish()


def build():
    return Flop().build()


if __name__ == "__main__":
    generate(NAME, build, sys.argv)
