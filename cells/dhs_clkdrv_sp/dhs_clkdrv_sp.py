"""dhs_clkdrv_sp generator"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhs.primitives import row_band          # noqa: E402
from dhs.slice import Slice, generate         # noqa: E402
from dhs.tech import um                       # noqa: E402

NAME = "dhs_clkdrv_sp"

# Copy 0 takes columns 1 to HALF, copy 1 is its mirror image about the middle column. The three
# columns between the copies hold no diffusion, so every copy net lies at least six columns from
# its twin.
HALF = 37
COLUMNS = 2 * HALF + 5
MIDDLE = HALF + 2

# Finger widths in um (w / ng of the CDL)
DRIVER_P, DRIVER_N, SWITCH_N = 0.97, 0.50, 0.70
LOGIC_P, LOGIC_N = 0.74, 0.50
CEL_P, CEL_N = 0.30, 0.30

# Offset of the switch combs' pads from the switch's outer gate lines, in nm
SWAP_PAD = 400

# Rows: MOS kind, origin y in Y, mirrored, track of the drain Via1
ROWS = {"n": ("nmos", 0, False, 2), "p": ("pmos", 9, True, 7),
        "up": ("pmos", 9, False, 11), "un": ("nmos", 18, True, 16)}
LOWER, UPPER = ("n", "p"), ("up", "un")

# Devices of copy 0: (row, form, first column, finger width). Every gate is bare; the cell joins
# gates with GatPoly bridges across the gap, combs beside a row and pads of its own.
#   A  two contact columns, the gate between them
#   L  one contact column, the gate on its left side, sharing the column to the left
#   R  one contact column, the gate on its right side, sharing the column to the right
DRIVER = (
    [("up", "A", 1, DRIVER_P)] + [("up", "L", c, DRIVER_P) for c in range(3, 8)]
    + [("up", "A", 8, DRIVER_P), ("up", "L", 10, DRIVER_P), ("up", "L", 11, DRIVER_P)]
    + [("up", "R", c, DRIVER_P) for c in range(12, 18)]
    + [("un", "A", 1, DRIVER_N)] + [("un", "L", c, DRIVER_N) for c in range(3, 8)]
    + [("un", "A", 8, SWITCH_N), ("un", "L", 10, SWITCH_N), ("un", "L", 11, SWITCH_N)]
    + [("un", "R", c, DRIVER_N) for c in range(12, 18)]
)
WINDOW = [(row, form, col, w) for row, w in (("up", LOGIC_P), ("un", LOGIC_N))
          for form, col in (("A", 18), ("L", 20), ("L", 21), ("L", 22),
                            ("A", 24), ("L", 26), ("L", 27), ("L", 28))]


def chain(first, count, rows=LOWER, widths=(LOGIC_N, LOGIC_P)):
    """One chain in both rows of a half: A at first, L on each column after it."""
    out = []
    for row, w in zip(rows, widths):
        out.append((row, "A", first, w))
        out += [(row, "L", first + 1 + k, w) for k in range(1, count)]
    return out


LOWER_DEVICES = (chain(2, 3)        # X and D10 inverters: VSS X VSS D10
                 + chain(7, 3)      # S and D00 inverters: VSS S VSS D00
                 + chain(13, 2)     # G0 and G0_N inverters: G0 VSS G0N
                 + chain(17, 2)     # AD inverter: VSS AD VSS
                 + chain(21, 3)     # NAND and A inverter: N0/VDD NA/N0 VSS/VDD A0
                 + chain(28, 1))    # ADN inverter: VSS ADN
# C-element and E inverter in the upper half: E0 VSS CB VSS CA EB CB
CELEMENT = chain(30, 6, rows=UPPER, widths=(CEL_P, CEL_N))
DEVICES = DRIVER + WINDOW + LOWER_DEVICES + CELEMENT


class Copy:
    """Coordinates of one copy: copy 1 is copy 0 mirrored about the cell's middle column."""

    def __init__(self, index: int, width_nm: int):
        self.index, self.width = index, width_nm

    def col(self, c: int) -> int:
        return COLUMNS - 1 - c if self.index else c

    def x(self, x: int) -> int:
        return self.width - x if self.index else x

    def span(self, x0: int, x1: int) -> tuple[int, int]:
        a, b = self.x(x0), self.x(x1)
        return min(a, b), max(a, b)

    def form(self, form: str, col: int) -> tuple[str, int]:
        """Template form and first column in this copy."""
        if not self.index:
            return form, col
        if form == "A":
            return "A", COLUMNS - 2 - col
        return {"L": "R", "R": "L"}[form], COLUMNS - 1 - col


class Driver:
    def __init__(self):
        self.s = Slice(NAME, COLUMNS)
        self.b = self.s.b
        self.t = self.s.tech
        self.X = self.s.x
        self.half_gate = self.t.rule_dbu("Gat.a") // 2
        self.endcap = self.t.rule_dbu("Gat.c")
        self.widths = {}
        for row, form, col, w in DEVICES:
            for c in ((col, col + 1) if form == "A" else (col,)):
                self.widths[(row, c)] = w

    # ---- geometry
    def ty(self, track: int) -> int:
        return self.s.track_y(track)

    def near(self, row: str, w: float) -> tuple[int, int]:
        """Activ edge of a row that faces the gap, and the direction towards the gap."""
        kind, origin, mirror, _ = ROWS[row]
        sense = -1 if mirror else 1
        return origin * self.s.y + sense * (row_band(kind)[0] + um(w)), sense

    def gate_end(self, row: str, w: float) -> int:
        edge, sense = self.near(row, w)
        return edge + sense * self.endcap

    def contacts(self, row: str, w: float) -> tuple[int, int]:
        kind = ROWS[row][0]
        half = "lower" if row in LOWER else "upper"
        return self.s.finger(kind, w, half)[0]

    # ---- devices
    def place(self, devices, cp: Copy):
        rows = {}
        for row, form, col, w in devices:
            f, c = cp.form(form, col)
            params = {"gate": "none", "w": w}
            if f == "L":
                params["left"] = "shared"
            elif f == "R":
                params["right"] = "shared"
            rows.setdefault(row, []).append((c, "mos_nf1", params))
        return rows

    def rows(self, devices):
        s = self.s
        for row, (kind, origin, mirror, _) in ROWS.items():
            s.mos_row(kind, 0.3, devices.get(row, []), origin * s.y, mirror)

    # ---- wiring of one copy
    def poly(self, cp, x0, y0, x1, y1):
        a, b = cp.span(x0, x1)
        self.b.rect("GatPoly.drawing", a, min(y0, y1), b, max(y0, y1))

    def bridge(self, cp, gate, half, wn, wp):
        """GatPoly across the gap joining the NMOS and PMOS gates on one gate line."""
        x = gate * self.X
        if half == "lower":
            y0, y1 = self.gate_end("n", wn), self.gate_end("p", wp)
        else:
            y0, y1 = self.gate_end("up", wp), self.gate_end("un", wn)
        self.poly(cp, x - self.half_gate, y0, x + self.half_gate, y1)

    def comb(self, cp, row, w, first, last, x0=None, x1=None):
        """GatPoly beside a row joining the gates first..last (gate lines), 0.10 to 0.23 um off
        its Activ."""
        edge, sense = self.near(row, w)
        a = first * self.X - self.half_gate if x0 is None else x0
        b = last * self.X + self.half_gate if x1 is None else x1
        self.poly(cp, a, edge + sense * 100, b, edge + sense * 230)

    def pad(self, cp, x, track, reach=None):
        """Gate contact at (x, track): GatPoly 0.30 square, Cont and Metal1; reach extends the
        GatPoly to a comb or gate end at that y."""
        y = self.ty(track)
        ph, ch = 150, self.t.rule_dbu("Cnt.a") // 2
        self.poly(cp, x - ph, y - ph, x + ph, y + ph)
        if reach is not None and not y - ph <= reach <= y + ph:
            self.poly(cp, x - ph, y, x + ph, reach)
        a, b = cp.span(x - ch, x + ch)
        self.b.rect("Cont.drawing", a, y - ch, b, y + ch)
        a, b = cp.span(x - ch - 50, x + ch + 50)
        self.b.rect("Metal1.drawing", a, y - ch, b, y + ch)

    def hline(self, cp, track, x0, x1):
        """Metal1 along a track from x0 to x1 (nm, copy 0)."""
        y = self.ty(track)
        a, b = cp.span(x0, x1)
        self.b.rect("Metal1.drawing", a, y - 80, b, y + 80)

    def cx(self, col):
        return col * self.X + self.X // 2

    def gx(self, gate):
        return gate * self.X

    def via1(self, cp, col, track):
        self.s.via1(cp.col(col), track)

    def via2(self, cp, col, track):
        self.s.via2(cp.col(col), track)

    def m2(self, cp, col, t0, t1):
        self.s.m2(cp.col(col), self.ty(t0), self.ty(t1))

    def m3(self, cp, track, c0, c1):
        a, b = sorted((cp.col(c0), cp.col(c1)))
        self.s.m3(track, a, b)

    def stack(self, cp, col, track):
        self.s.stack(cp.col(col), (track,))

    def cap(self, cp, row, col):
        """Metal1 over a contact column that nothing joins, grown to M1.d."""
        lo, hi = self.contacts(row, self.widths[(row, col)])
        half = max(hi - lo + 100, 320) // 2
        mid, x = (lo + hi) // 2, self.s.column_x(cp.col(col))
        self.b.rect("Metal1.drawing", x - 145, mid - half, x + 145, mid + half)

    def source(self, cp, row, col, w=None):
        """Metal1 from a source column's contacts to its rail."""
        w = w or self.widths[(row, col)]
        lo, hi = self.contacts(row, w)
        s = self.s
        vss, half_vdd = um(s.t.vss_rail), um(s.t.vdd_rail) // 2
        rail = {"n": vss, "p": s.mid - half_vdd, "up": s.mid + half_vdd, "un": s.height - vss}[row]
        s.m1(cp.col(col), rail, lo + 50 if row in ("n", "up") else hi - 50)

    def drain(self, cp, row, col, w=None):
        """Via1 on a drain column's Metal1 strap, the two grown together to M1.d."""
        track = ROWS[row][3]
        self.via1(cp, col, track)
        w = w or self.widths[(row, col)]
        lo, hi = self.contacts(row, w)
        y = self.ty(track)
        x = self.s.column_x(cp.col(col))
        y0, y1 = min(lo - 50, y - 105), max(hi + 50, y + 105)
        if y1 - y0 < 320:
            if row in ("n", "up"):
                y1 = y0 + 320
            else:
                y0 = y1 - 320
        self.b.rect("Metal1.drawing", x - 145, y0, x + 145, y1)

    def upper_drain(self, cp, col, via2_track, rows=("up", "un")):
        """A drain column joined in both upper rows on Metal2, with a Via2 to a Metal3 track."""
        for row in rows:
            self.drain(cp, row, col)
        tracks = [ROWS[r][3] for r in rows] + [via2_track]
        self.m2(cp, col, min(tracks), max(tracks))
        self.via2(cp, col, via2_track)

    # ---- upper half: phase drivers and window gate
    def driver(self, cp):
        g, c = self.gx, self.cx

        # Sources
        for col in (1, 3, 16):
            self.source(cp, "up", col, DRIVER_P)
            self.source(cp, "un", col, DRIVER_N)

        # X and AD gates bridged across the gap, each contacted on track 13
        for gate in (2, 3, 4, 16, 17, 18):
            self.bridge(cp, gate, "upper", DRIVER_N, DRIVER_P)
        for gate in (2, 3, 4, 16, 17, 18):
            self.pad(cp, g(gate), 13)
        self.hline(cp, 13, g(2) - 130, g(4) + 130)
        self.via1(cp, 3, 13)
        self.via1(cp, 18, 13)

        # S on Metal1 track 13, SB on track 14. The switch's gates swap rows, so its combs take
        # their pads onto the other track 0.40 um outside the switch, beside the doubled CK and
        # CK_N columns, where they keep Gat.b from the other row's comb.
        n_comb = self.near("un", DRIVER_N)[0] - 165
        sw_comb = self.near("un", SWITCH_N)[0] - 165
        p_comb = self.near("up", DRIVER_P)[0] + 165
        sb_pad, s_pad = g(9) - SWAP_PAD, g(11) + SWAP_PAD
        self.comb(cp, "up", DRIVER_P, 5, 7)
        self.comb(cp, "un", DRIVER_N, 5, 7)
        self.comb(cp, "up", DRIVER_P, 9, 11, x0=sb_pad - 150)
        self.comb(cp, "un", SWITCH_N, 9, 11, x1=s_pad + 150)
        self.comb(cp, "up", DRIVER_P, 13, 15)
        self.comb(cp, "un", DRIVER_N, 13, 15)
        self.pad(cp, g(5), 13)
        self.pad(cp, s_pad, 13, reach=sw_comb)
        self.pad(cp, g(15), 13)
        self.pad(cp, g(7), 14, reach=n_comb)
        self.pad(cp, sb_pad, 14, reach=p_comb)
        self.pad(cp, g(13), 14, reach=n_comb)
        self.hline(cp, 13, g(5) - 130, g(15) + 130)
        self.hline(cp, 14, g(7) - 130, g(13) + 130)
        self.via1(cp, 8, 13)
        self.via1(cp, 12, 14)
        self.via2(cp, 12, 13)

        # CK and CK_N drains, the stack nodes
        for col in (5, 7, 10):
            self.upper_drain(cp, col, 13)
        for col in (9, 11, 14):
            self.upper_drain(cp, col, 14)
        for col in (2, 4, 6, 13, 15, 17):
            self.drain(cp, "up", col)
            self.stack(cp, col, 11)
            self.drain(cp, "un", col)
            self.m2(cp, col, 15, 16)
            self.via2(cp, col, 15)
        self.cap(cp, "un", 12)
        self.m3(cp, 13, 1, 10)
        self.m3(cp, 14, 9, 16)
        for first, last in ((2, 6), (13, 17)):
            self.m3(cp, 11, first, last)
            self.m3(cp, 15, first, last)

    def window(self, cp):
        g, c = self.gx, self.cx
        for col in (18, 20, 22):
            self.source(cp, "up", col, LOGIC_P)
        for col in (18, 22, 24, 28):
            self.source(cp, "un", col, LOGIC_N)
        for gate in (19, 20, 21, 22, 25, 26, 27, 28):
            self.bridge(cp, gate, "upper", LOGIC_N, LOGIC_P)

        # AD on the driver's AD line; N0 from below on column 22
        for gate in (19, 22):
            self.pad(cp, g(gate), 13)
        self.hline(cp, 13, g(16) - 130, g(22) + 130)
        self.comb(cp, "up", LOGIC_P, 20, 21)
        self.pad(cp, g(21), 14)
        self.hline(cp, 14, g(21) - 130, c(22) + 145)
        self.via1(cp, 22, 14)

        # ADN from below on column 29, A0 from below on column 23
        for gate in (25, 28):
            self.pad(cp, g(gate), 13)
        self.hline(cp, 13, g(25) - 130, c(29) + 145)
        self.via1(cp, 29, 13)
        self.comb(cp, "up", LOGIC_P, 26, 27)
        self.pad(cp, g(26), 14)
        self.hline(cp, 14, c(23) - 145, g(26) + 130)
        self.via1(cp, 23, 14)

        # WC, WA and WB on Metal3 tracks 11 and 15; SB on track 13
        for col in (19, 21, 24, 26, 28):
            self.drain(cp, "up", col)
            self.stack(cp, col, 11)
        for col in (19, 21, 25, 27):
            self.drain(cp, "un", col)
            self.m2(cp, col, 15, 16)
            self.via2(cp, col, 15)
        for col in (25, 27):
            self.upper_drain(cp, col, 13, rows=("up",))
        for col in (20, 26):
            self.upper_drain(cp, col, 13, rows=("un",))
        self.m3(cp, 11, 19, 28)
        self.m3(cp, 15, 19, 21)
        self.m3(cp, 15, 25, 27)
        self.m3(cp, 13, 12, 27)

    # ---- lower half: delay chain, inverters, NAND
    def logic(self, cp):
        g, c = self.gx, self.cx
        wn, wp = LOGIC_N, LOGIC_P
        for col in (2, 4, 7, 9, 14, 17, 19, 23, 28):
            self.source(cp, "n", col, wn)
        for col in (2, 4, 7, 9, 14, 17, 19, 21, 23, 28):
            self.source(cp, "p", col, wp)
        for gate in (3, 4, 5, 8, 9, 10, 14, 15, 18, 19, 22, 23, 24, 29):
            self.bridge(cp, gate, "lower", wn, wp)
        for col in (3, 5, 8, 10, 13, 15, 18, 24, 29):
            self.drain(cp, "n", col)
            self.drain(cp, "p", col)

        # X inverter's gates from D10; D10 inverter's gate from D00 on Metal3 track 7
        self.comb(cp, "p", wp, 3, 4)
        p_comb = self.near("p", wp)[0] - 165
        self.pad(cp, g(4), 5, reach=p_comb)
        self.hline(cp, 5, g(4) - 130, c(5) + 145)
        self.m2(cp, 5, 2, 7)
        self.via1(cp, 5, 5)
        self.pad(cp, g(5), 4)
        self.hline(cp, 4, c(4) - 145, g(5) + 130)
        self.via1(cp, 4, 4)
        self.m2(cp, 4, 4, 7)
        self.via2(cp, 4, 7)
        self.m2(cp, 10, 2, 7)
        self.via2(cp, 10, 7)
        self.m3(cp, 7, 4, 10)

        # S inverter's gates from SB on column 12; D00 inverter's gate from A0 on track 3
        self.comb(cp, "p", wp, 8, 9)
        self.pad(cp, g(9), 4)
        self.hline(cp, 4, g(9) - 130, c(12) + 145)
        self.via1(cp, 12, 4)
        self.pad(cp, g(10), 5)
        self.hline(cp, 5, c(9) - 145, g(10) + 130)
        self.via1(cp, 9, 5)
        self.m2(cp, 9, 3, 5)
        self.via2(cp, 9, 3)

        # G0 and G0_N inverters: CLK from Metal3 track 7, G0 and G0_N down to the bottom edge
        self.pad(cp, g(14), 4)
        self.hline(cp, 4, g(14) - 130, c(14) + 145)
        self.via1(cp, 14, 4)
        self.m2(cp, 14, 4, 7)
        self.via2(cp, 14, 7)
        self.pad(cp, g(15), 5)
        self.hline(cp, 5, c(13) - 145, g(15) + 130)
        self.via1(cp, 13, 5)
        self.via1(cp, 15, 4)

        # AD inverter's gates from X on track 6, taken down on column 17 to leave the track's
        # right part to AD
        self.comb(cp, "p", wp, 18, 19)
        self.pad(cp, g(18), 5, reach=p_comb)
        self.hline(cp, 5, c(17) - 145, g(18) + 130)
        self.via1(cp, 17, 5)
        self.m2(cp, 17, 5, 6)
        self.via2(cp, 17, 6)
        self.via2(cp, 3, 6)
        self.m3(cp, 6, 3, 17)

        # ADN inverter's gate from AD on track 6, down on column 28
        self.via2(cp, 18, 6)
        self.m3(cp, 6, 18, 28)
        self.via2(cp, 28, 6)
        self.m2(cp, 28, 5, 6)
        self.via1(cp, 28, 5)
        self.hline(cp, 5, c(28) - 145, g(29) + 130)
        self.pad(cp, g(29), 5)

        # NAND: G0_N on track 4 from column 15, E0 on track 4 from the right, N0 on track 5
        self.pad(cp, g(22), 4)
        self.hline(cp, 4, c(15) - 145, g(22) + 130)
        self.pad(cp, g(23), 4)
        self.drain(cp, "n", 21)
        self.m2(cp, 21, 2, 5)
        self.via1(cp, 21, 5)
        self.drain(cp, "p", 22)
        self.via1(cp, 22, 5)
        self.pad(cp, g(24), 5)
        self.hline(cp, 5, c(21) - 145, g(24) + 130)

        self.cap(cp, "n", 22)

        # A0 to the D00 inverter and up to the window on column 23
        self.m2(cp, 24, 2, 7)
        self.via2(cp, 24, 3)
        self.via2(cp, 23, 3)
        self.m3(cp, 3, 9, 24)

    def celement(self, cp):
        g, c = self.gx, self.cx
        for col in (31, 33):
            self.source(cp, "up", col)
            self.source(cp, "un", col)
        for gate in range(31, 37):
            self.bridge(cp, gate, "upper", CEL_N, CEL_P)

        # EB from its drain on column 35 over Metal3 track 12 to the E inverter's gate
        self.upper_drain(cp, 35, 12)
        self.m3(cp, 12, 31, 35)
        self.via2(cp, 31, 12)
        self.m2(cp, 31, 12, 13)
        self.via1(cp, 31, 13)
        self.pad(cp, g(31), 13)
        self.hline(cp, 13, g(31) - 130, c(31) + 145)

        # EN0 on Metal1 track 14 to Metal3 track 14; EN1 combed, to Metal3 track 11
        for gate in (32, 35):
            self.pad(cp, g(gate), 14)
        self.hline(cp, 14, g(32) - 130, g(35) + 130)
        self.via1(cp, 34, 14)
        self.stack(cp, 34, 14)
        self.comb(cp, "up", CEL_P, 33, 34)
        self.pad(cp, g(33), 13)
        self.hline(cp, 13, g(33) - 130, c(33) + 145)
        self.via1(cp, 33, 13)
        self.m2(cp, 33, 11, 13)
        self.via2(cp, 33, 11)

        # E from E0 through the lower half's Metal3 track 3 and column 37
        self.pad(cp, g(36), 13)
        self.hline(cp, 13, g(36) - 130, c(37) + 145)
        self.via1(cp, 37, 13)
        self.m2(cp, 37, 3, 13)
        self.via2(cp, 37, 3)
        self.m3(cp, 3, 30, 37)
        self.via2(cp, 30, 3)

        # E0 down to the NAND's gate on the lower half's Metal1 track 4
        self.drain(cp, "up", 30)
        self.drain(cp, "un", 30)
        self.m2(cp, 30, 3, 16)
        self.via1(cp, 30, 4)
        self.hline(cp, 4, g(23) - 130, c(30) + 145)

        # CB and CD
        for col in (32, 36):
            self.drain(cp, "up", col)
            self.m2(cp, col, 11, 13)
            self.via2(cp, col, 13)
            self.drain(cp, "un", col)
            self.m2(cp, col, 15, 16)
            self.via2(cp, col, 15)
        self.m3(cp, 13, 32, 36)
        self.m3(cp, 15, 32, 36)
        self.cap(cp, "up", 34)
        self.cap(cp, "un", 34)

    def crossings(self, cp):
        """Metal2 columns that join the halves."""
        for col, top, bottom in ((3, 13, 2), (8, 13, 2), (12, 14, 4), (18, 13, 2), (22, 14, 5),
                                 (23, 14, 3), (29, 13, 2)):
            self.m2(cp, col, bottom, top)

    # ---- outputs and inputs
    def pin_m2(self, name, col, y0, y1):
        x = self.s.column_x(col)
        self.b.pin("Metal2", name, x - 100, y0, x + 100, y1)

    def pin_m3(self, name, track, x0, x1):
        y = self.ty(track)
        self.b.pin("Metal3", name, x0, y - 100, x1, y + 100)

    def outputs(self):
        s, c = self.s, self.cx
        width = s.width

        # Copy 0's phases drop from its driver to Metal3 tracks 5 and 4 of the lower half
        c0 = Copy(0, width)
        self.via2(c0, 1, 13)
        self.m2(c0, 1, 5, 13)
        self.via2(c0, 1, 5)
        self.pin_m3("CK0", 5, c(1) - 145, width)
        self.via2(c0, 16, 14)
        self.m2(c0, 16, 4, 14)
        self.via2(c0, 16, 4)
        self.pin_m3("CK0_N", 4, c(16) - 145, width)

        # Copy 1's stay on tracks 13 and 14 and run on to the right edge
        self.pin_m3("CK1", 13, s.column_x(COLUMNS - 11) - 145, width)
        self.pin_m3("CK1_N", 14, s.column_x(COLUMNS - 17) - 145, width)

        # G and G_N of each copy to the bottom edge
        top = self.ty(7) + 145
        for index, names in ((0, ("G0", "G0_N")), (1, ("G1", "G1_N"))):
            cp = Copy(index, width)
            for name, col in zip(names, (13, 15)):
                self.pin_m2(name, cp.col(col), 0, top)

    def inputs(self):
        """CLK on the lower half's Metal3 track 7, EN0 and EN1 on the upper half's tracks 14
        and 11, each joining both copies across the middle and taken to an edge on Metal2."""
        s = self.s
        c0, c1 = Copy(0, s.width), Copy(1, s.width)
        s.m3(7, c0.col(14), c1.col(14))
        s.via2(MIDDLE, 7)
        self.pin_m2("CLK", MIDDLE, 0, self.ty(7) + 145)
        s.m3(14, c0.col(34), c1.col(34))
        s.via2(MIDDLE - 1, 14)
        self.pin_m2("EN0", MIDDLE - 1, self.ty(14) - 145, s.height)
        s.m3(11, c0.col(33), c1.col(33))
        s.via2(MIDDLE + 1, 11)
        self.pin_m2("EN1", MIDDLE + 1, self.ty(11) - 145, s.height)

    def build(self):
        s = self.s
        s.frame((0, COLUMNS - 1))
        devices = {}
        for index in (0, 1):
            cp = Copy(index, s.width)
            for row, items in self.place(DEVICES, cp).items():
                devices.setdefault(row, []).extend(items)
        self.rows(devices)
        for index in (0, 1):
            cp = Copy(index, s.width)
            self.driver(cp)
            self.window(cp)
            self.logic(cp)
            self.celement(cp)
            self.crossings(cp)
        self.outputs()
        self.inputs()
        return s.finish()


def build():
    return Driver().build()


if __name__ == "__main__":
    generate(NAME, build, sys.argv)
