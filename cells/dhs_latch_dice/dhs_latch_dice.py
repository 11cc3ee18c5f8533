"""dhs_latch_dice generator"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhs.slice import Slice, generate, snap   # noqa: E402
from dhs.tech import um                       # noqa: E402

NAME = "dhs_latch_dice"
COLUMNS = 18

# Finger widths in um, as in the CDL
RING_N, RING_P = 0.30, 0.30
ACCESS_N, ACCESS_P = 0.70, 0.50
OUT_N, OUT_P = 0.50, 0.74

# Devices per row: (first column, template, parameters, name). Lower half: the DICE ring in four
# bands, five columns apart, so that drains of two nodes never come within 2.0 um, in the order
# X1, X0, X2, X3 from left to right; X0's and X2's pull-downs are stacks, the cut-off gate on the
# VSS side, and each stack's middle node lies on the side away from the other one's drain, because
# a strike that pulls N0 or N2 below VSS acts on X0 or X2. Upper half: the access gates over X0 and
# X2, the output inverters over X1 and X3.
LOWER_N = [(1, "mos_nf1", {"gate": "right"}, "MN1"), (4, "mos_stack", {}, "MN0C MN0"),
           (11, "mos_stack", {}, "MN2 MN2C"), (15, "mos_nf1", {"gate": "left"}, "MN3")]
LOWER_P = [(1, "mos_nf1", {"gate": "right", "reach": 2}, "MP1"), (6, "mos_nf1", {"gate": "right"}, "MP0"),
           (11, "mos_nf1", {"gate": "right"}, "MP2"), (14, "mos_nf1", {"gate": "left", "reach": 2}, "MP3")]
UPPER_P = [(1, "mos_nf1", {"gate": "left", "w": OUT_P}, "MQ0P"),
           (4, "mos_nf1", {"gate": "left", "reach": 2, "w": ACCESS_P}, "MT0P"),
           (9, "mos_nf1", {"gate": "left", "reach": 2, "w": ACCESS_P}, "MT1P"),
           (15, "mos_nf1", {"gate": "right", "w": OUT_P}, "MQ1P")]
UPPER_N = [(1, "mos_nf1", {"gate": "left", "w": OUT_N}, "MQ0N"),
           (5, "mos_nf1", {"gate": "right", "reach": 2, "w": ACCESS_N}, "MT0N"),
           (10, "mos_nf1", {"gate": "right", "reach": 2, "w": ACCESS_N}, "MT1N"),
           (15, "mos_nf1", {"gate": "right", "w": OUT_N}, "MQ1N")]
SOURCES_N = (2, 4, 13, 15)                # ring NMOS sources, to VSS
SOURCES_P = (2, 7, 12, 15)                # ring PMOS sources, to VDD

# Cross-coupled nets on Metal3 tracks of the lower half; D on a Metal3 track of the upper half
NET_TRACK = {"X0": 7, "X1": 6, "X2": 5, "X3": 3, "D": 15}

# Lower-half Metal2 columns: (column, net, Metal1 track of its Via1), gate contacts and drains.
# Each drain column carries its node on up to the upper half's device that it feeds.
LOWER_M2 = [(1, "X1", 6), (2, "X2", 4), (3, "X0", 6), (5, "X1", 4), (6, "X0", 7), (7, "X3", 6),
            (10, "X3", 4), (11, "X2", 7), (12, "X1", 6), (14, "X2", 6), (15, "X0", 4), (16, "X3", 3)]
LINKS = {1: 13, 6: 11, 11: 11, 16: 13}   # drain column -> upper Via1 track (access strap or output gate)

# The stacks' ring gates have their contacts over the X0 and X2 drains, led on Metal1 to the Metal2
# column beside them; there the drains rise on Metal2 from the NMOS contacts to the PMOS strap.
# The cut-off gates' contacts, on track 4, reach the G0_N and G1_N pins' Metal2 columns, G1_N's on
# Metal3 along track 4.
ESCAPES = {6: 5, 11: 10}                  # drain column -> column of the gate's Via1, track 4
DRAIN_VIA = 2                             # Metal1 track of the Via1 on a stack's NMOS drain
CUTOFFS = {"G0_N": 4, "G1_N": 13}         # pin -> column of its cut-off gate's contact
CUTOFF_TRACK = 4
PINS_M2 = [("Q0", 2, 12), ("G0_N", 4, 12), ("G0", 7, 14), ("G1_N", 9, 12), ("G1", 12, 14), ("Q1", 15, 12)]
D_COLUMNS = (5, 10)                       # access gates' D, joined on the D track
ACCESS_X = tuple(col for col, track in LINKS.items() if track == 11)
OUTPUT_GATES = tuple(col for col, track in LINKS.items() if track == 13)
OUTPUTS = tuple(col for name, col, _ in PINS_M2 if name.startswith("Q"))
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
        for col in SOURCES_N:
            self.s.m1(col, vss, lo + 50)
        (_, hi), _ = self.s.finger("pmos", RING_P, "lower")
        for col in SOURCES_P:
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
            if col in ESCAPES:
                via = next(track for c, _, track in LOWER_M2 if c == col)
                self.s.m1(col, self.s.track_y(via), p_hi + 50)
            else:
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
            if col + 1 in OUTPUTS:
                x0, x1 = cx - ph, (col + 1) * self.x + gate_half
            else:
                x0, x1 = col * self.x - gate_half, cx + ph
            self.b.rect("GatPoly.drawing", x0, p_pad - ph, x1, n_pad + ph)
            self.s.m1(col, p_pad, n_pad)

    def ring(self):
        """Gate contacts and drains of the lower half up to their Metal3 tracks."""
        escaped = {via: drain for drain, via in ESCAPES.items()}
        for col, net, track in LOWER_M2:
            if col in LINKS:
                self.s.via1(col, track)
                self.s.via1(col, LINKS[col])
                low = DRAIN_VIA if col in ESCAPES else NET_TRACK[net]
                self.s.m2(col, self.s.track_y(low), self.s.track_y(LINKS[col]))
            else:
                if col in escaped:
                    self.escape(escaped[col], col, track)
                else:
                    self.s.gate_pad(col, track)
                self.s.m2(col, self.s.track_y(track), self.s.track_y(NET_TRACK[net]))
            self.s.via2(col, NET_TRACK[net])
        for net in ("X0", "X1", "X2", "X3"):
            cols = [col for col, n, _ in LOWER_M2 if n == net]
            self.s.m3(NET_TRACK[net], min(cols), max(cols))

    def escape(self, pad: int, via: int, track: int):
        """A gate contact over a drain column, led on Metal1 to a Via1 in the column beside it."""
        y = self.s.track_y(track)
        x0, x1 = sorted((self.s.column_x(pad), self.s.column_x(via)))
        self.b.rect("Metal1.drawing", x0 - 145, y - 105, x1 + 145, y + 105)
        self.s.via1(via, track)

    def stacked_drains(self):
        """The stacks' NMOS drains: Metal1 over the contacts, grown to M1.d, with a Via1 to the drain's Metal2."""
        (lo, hi), _ = self.s.finger("nmos", RING_N, "lower")
        half = snap(-(-round(self.t.rule("M1.d") * 1e6) // 290) / 2)
        middle = (lo + hi) // 2
        for col in ESCAPES:
            cx = self.s.column_x(col)
            self.b.rect("Metal1.drawing", cx - 145, middle - half, cx + 145, middle + half)
            self.s.via1(col, DRAIN_VIA)

    def cutoff(self, pad: int, pin: int):
        """A cut-off gate's contact on track 4, led on Metal3 to its pin's column where it lies elsewhere."""
        self.s.gate_pad(pad, CUTOFF_TRACK)
        if pad != pin:
            y = self.s.track_y(CUTOFF_TRACK)
            self.s.m2(pad, y, y)
            for col in (pad, pin):
                self.s.via2(col, CUTOFF_TRACK)
            self.s.m3(CUTOFF_TRACK, min(pad, pin), max(pad, pin))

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
            low = CUTOFF_TRACK if name in CUTOFFS else track
            if name in CUTOFFS:
                self.cutoff(CUTOFFS[name], col)
            lo, hi = self.s.m2(col, self.s.track_y(low), self.s.track_y(16))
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
        self.stacked_drains()
        self.access()
        return s.finish()


def build():
    return Latch().build()


if __name__ == "__main__":
    generate(NAME, build, sys.argv)
