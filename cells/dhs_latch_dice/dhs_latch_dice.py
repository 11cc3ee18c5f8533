"""dhs_latch_dice generator"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhs.slice import Slice, generate         # noqa: E402
from dhs.tech import um                       # noqa: E402

NAME = "dhs_latch_dice"
COLUMNS = 15

# Finger widths in um, as in the CDL
RING_N, RING_P = 0.30, 0.30
ACCESS_N, ACCESS_P = 0.70, 0.50
OUT_N, OUT_P = 0.50, 0.74

# Devices per row: (first column, template, parameters, name). Lower half: the DICE ring, node i's
# NMOS and PMOS in band i, bands 0..3 left to right. Upper half: the access gates beside X0 and X2,
# the output inverters beside X1 and X3.
LOWER_N = [(2, "mos_nf1", {"gate": "left"}, "MN0"), (4, "mos_local_boundary", {}, None),
           (6, "mos_nf1", {"gate": "right"}, "MN1"), (8, "mos_nf1", {"gate": "left"}, "MN2"),
           (10, "mos_local_boundary", {}, None), (12, "mos_nf1", {"gate": "right"}, "MN3")]
LOWER_P = [(3, "mos_nf1", {"gate": "right"}, "MP0"), (5, "mos_nf1", {"gate": "left"}, "MP1"),
           (7, "mos_local_boundary", {}, None),
           (9, "mos_nf1", {"gate": "right"}, "MP2"), (11, "mos_nf1", {"gate": "left"}, "MP3")]
UPPER_P = [(1, "mos_nf1", {"gate": "left", "reach": 2, "w": ACCESS_P}, "MT0P"),
           (6, "mos_nf1", {"gate": "left", "w": OUT_P}, "MQ0P"),
           (9, "mos_nf1", {"gate": "right", "reach": 2, "w": ACCESS_P}, "MT1P"),
           (12, "mos_nf1", {"gate": "left", "w": OUT_P}, "MQ1P")]
UPPER_N = [(2, "mos_nf1", {"gate": "right", "reach": 2, "w": ACCESS_N}, "MT0N"),
           (6, "mos_nf1", {"gate": "left", "w": OUT_N}, "MQ0N"),
           (8, "mos_nf1", {"gate": "left", "reach": 2, "w": ACCESS_N}, "MT1N"),
           (12, "mos_nf1", {"gate": "left", "w": OUT_N}, "MQ1N")]

# Cross-coupled nets on Metal3 tracks of the lower half; D on a Metal3 track of the upper half
NET_TRACK = {"X0": 7, "X1": 5, "X2": 4, "X3": 6, "D": 15}

# Lower-half Metal2 columns: (column, net, Metal1 track of its Via1), gate contacts and drains.
# Each drain column carries its node on up to the upper half's device that it feeds.
LOWER_M2 = [(2, "X1", 4), (3, "X0", 7), (4, "X3", 6), (5, "X0", 6), (6, "X1", 5), (7, "X2", 4),
            (8, "X3", 4), (9, "X2", 4), (10, "X1", 6), (11, "X2", 6), (12, "X3", 6), (13, "X0", 4)]
LINKS = {3: 11, 6: 13, 9: 11, 12: 13}    # drain column -> upper Via1 track (access strap or output gate)

PINS_M2 = [("G0_N", 1, 12), ("G0", 4, 14), ("Q0", 7, 12), ("G1", 8, 14), ("G1_N", 11, 12), ("Q1", 13, 12)]
D_COLUMNS = (2, 10)                       # access gates' D, joined on the D track
ACCESS_X = tuple(col for col, track in LINKS.items() if track == 11)
OUTPUT_GATES = tuple(col for col, track in LINKS.items() if track == 13)
OUTPUTS = tuple(col for name, col, _ in PINS_M2 if name.startswith("Q"))


def source_columns(devices):
    """The columns of a ring row's fingers that are not a node's drain."""
    return [c for col, _, _, device in devices if device for c in (col, col + 1) if c not in LINKS]
SUPPLY_COLUMNS = (0, COLUMNS - 1)


class Latch:
    def __init__(self):
        self.s = Slice(NAME, COLUMNS)
        self.b = self.s.b
        self.t = self.s.tech
        self.x, self.y = self.s.x, self.s.y

    def rows(self):
        s = self.s
        self.s.mos_row("nmos", RING_N, LOWER_N, 0, False)
        self.s.mos_row("pmos", RING_P, LOWER_P, s.mid, True)
        self.s.mos_row("pmos", ACCESS_P, UPPER_P, s.mid, False)
        self.s.mos_row("nmos", ACCESS_N, UPPER_N, s.height, True)

    # ---- wiring
    def sources(self):
        """Source straps to the rails: the lower ring's, the output inverters'."""
        s = self.s
        vss, half_vdd = um(s.t.vss_rail), um(s.t.vdd_rail) // 2
        (lo, _), _ = self.s.finger("nmos", RING_N, "lower")
        for col in source_columns(LOWER_N):
            self.s.m1(col, vss, lo + 50)
        (_, hi), _ = self.s.finger("pmos", RING_P, "lower")
        for col in source_columns(LOWER_P):
            self.s.m1(col, s.mid - half_vdd, hi - 50)
        (lo, _), _ = self.s.finger("pmos", OUT_P, "upper")
        (_, hi), _ = self.s.finger("nmos", OUT_N, "upper")
        for col in OUTPUT_GATES:
            self.s.m1(col, s.mid + half_vdd, lo + 50)
            self.s.m1(col, s.height - vss, hi - 50)

    def straps(self):
        """Drain straps from NMOS to PMOS: the ring's nodes, the access gates' X side, the outputs."""
        (n_lo, _), _ = self.s.finger("nmos", RING_N, "lower")
        (_, p_hi), _ = self.s.finger("pmos", RING_P, "lower")
        for col in LINKS:
            self.s.m1(col, n_lo - 50, p_hi + 50)
        (p_lo, _), _ = self.s.finger("pmos", ACCESS_P, "upper")
        (_, n_hi), _ = self.s.finger("nmos", ACCESS_N, "upper")
        for col in ACCESS_X:
            self.s.m1(col, p_lo - 50, n_hi + 50)
        (p_lo, _), _ = self.s.finger("pmos", OUT_P, "upper")
        (_, n_hi), _ = self.s.finger("nmos", OUT_N, "upper")
        for col in OUTPUTS:
            self.s.m1(col, p_lo - 50, n_hi + 50)

    def output_gates(self):
        """Each output inverter's two gate contacts, joined on GatPoly and Metal1."""
        s = self.s
        ph = self.t.rule_dbu("Cnt.a") // 2 + self.t.rule_dbu("Cnt.d")
        _, p_pad = self.s.finger("pmos", OUT_P, "upper")
        _, n_pad = self.s.finger("nmos", OUT_N, "upper")
        gate_half = self.t.rule_dbu("Gat.a") // 2
        for col in OUTPUT_GATES:
            cx = s.column_x(col)
            self.b.rect("GatPoly.drawing", cx - ph, p_pad - ph, (col + 1) * self.x + gate_half, n_pad + ph)
            self.s.m1(col, p_pad, n_pad)

    def ring(self):
        """Gate contacts and drains of the lower half up to their Metal3 tracks."""
        for col, net, track in LOWER_M2:
            if col in LINKS:
                self.s.via1(col, track)
                self.s.via1(col, LINKS[col])
                self.s.m2(col, self.s.track_y(NET_TRACK[net]), self.s.track_y(LINKS[col]))
            else:
                self.s.gate_pad(col, track)
                self.s.m2(col, self.s.track_y(track), self.s.track_y(NET_TRACK[net]))
            self.s.via2(col, NET_TRACK[net])
        for net in ("X0", "X1", "X2", "X3"):
            cols = [col for col, n, _ in LOWER_M2 if n == net]
            self.s.m3(NET_TRACK[net], min(cols), max(cols))

    def access(self):
        """The access gates' D on Metal3, their gate contacts up to the pins."""
        d = NET_TRACK["D"]
        for col in D_COLUMNS:
            self.s.gate_pad(col, 11)
            self.s.via1(col, 16)
            self.s.m2(col, self.s.track_y(11), self.s.track_y(16))
            self.s.via2(col, d)
        self.s.m3(d, D_COLUMNS[0], D_COLUMNS[1], pin="D")
        for name, col, track in PINS_M2:
            if name.startswith("Q"):
                self.s.via1(col, track)
            else:
                self.s.gate_pad(col, track)
            lo, hi = self.s.m2(col, self.s.track_y(track), self.s.track_y(16))
            cx = self.s.column_x(col)
            self.b.pin("Metal2", name, cx - 100, lo, cx + 100, hi)

    def build(self):
        s = self.s
        s.frame(SUPPLY_COLUMNS)
        self.rows()
        self.sources()
        self.straps()
        self.output_gates()
        self.ring()
        self.access()
        return s.finish()


def build():
    return Latch().build()


if __name__ == "__main__":
    generate(NAME, build, sys.argv)
