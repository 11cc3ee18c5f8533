"""End/tap slice generator"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhs.primitives import band_rows    # noqa: E402
from dhs.slice import Slice, generate  # noqa: E402
from dhs.tech import um                # noqa: E402

NAME = "dhs_endtap"
COLUMNS = 2
COLUMN_ACTIV_UM = 0.30     # tap column Activ width: Cont 0.16 + 2 x Cnt.c 0.07


def build():
    s = Slice(NAME, COLUMNS)
    t, b = s.tech, s.b
    s.bands([("tap_boundary", {"end": "left"}), ("tap_boundary", {"end": "right"})])
    s.rails()
    s.straps()

    # Join straps and rails, both VSS stacks on one Metal2 spine
    s.vdd_stack(0)
    s.vss_stack(1)

    # Tap columns, centred on the cell (x = 1 X), where no band contact is within Cnt.b.
    cx = s.x
    half = um(COLUMN_ACTIV_UM) // 2
    cnt, cnt_b, cnt_c = t.rule_dbu("Cnt.a"), t.rule_dbu("Cnt.b"), t.rule_dbu("Cnt.c")
    cap = t.rule_dbu("M1.c1")
    pitch = cnt + cnt_b
    nwell = um(s.t.nwell_edge)
    (ptap_lo, _), ptap_cy = band_rows("ptap")     # the bottom ptap band, as the primitive draws it
    _, ntap_cy = band_rows("ntap")                  # the ntap band, in its primitive's frame
    ptap_cont_top = ptap_cy + cnt // 2
    ntap_cont_lo = s.ntap_y + ntap_cy - cnt // 2

    def activ(y0, y1, implant):
        b.rect("Activ.drawing", cx - half, y0, cx + half, y1)
        if implant:  # pSD.c1 beyond the Activ, except at the slice edge where the band's pSD is
            enc = t.rule_dbu("pSD.c1")
            b.rect("pSD.drawing", cx - half - enc, max(0, y0 - enc), cx + half + enc,
                   min(s.height, y1 + enc))

    def fit(lo, hi):
        """Contacts' lower edges: as many as fit from lo up to hi at Cnt.a + Cnt.b pitch."""
        return [lo + i * pitch for i in range((hi - lo - cnt) // pitch + 1)]

    def contacts(ys, rail_edge):
        """Contacts at ys and their mirror images about the middle, each set under a Metal1
        column that runs on to the rail edge given (the lower set's; the upper's is mirrored)."""
        for group, edge in ((ys, rail_edge), (sorted(s.height - y - cnt for y in ys), s.height - rail_edge)):
            for y in group:
                b.rect("Cont.drawing", cx - cnt // 2, y, cx + cnt // 2, y + cnt)
            lo, hi = min(group[0] - cap, edge), max(group[-1] + cnt + cap, edge)
            b.rect("Metal1.drawing", cx - half, lo, cx + half, hi)

    # ptap columns: from each VSS band up to NW.f short of the NWell, the upper one mirrored
    top = nwell - t.rule_dbu("NW.f")
    activ(ptap_lo, top, implant=True)
    activ(s.height - top, s.height - ptap_lo, implant=True)
    contacts(fit(ptap_cont_top + cnt_b, top - cnt_c), um(s.t.vss_rail))
    # ntap column: inside the NWell by NW.e; contacts Cnt.b clear of the ntap band's contacts
    lo = nwell + t.rule_dbu("NW.e")
    activ(lo, s.height - lo, implant=False)
    contacts(fit(lo + cnt_c, ntap_cont_lo - cnt_b), s.mid - um(s.t.vdd_rail) // 2)
    return s.finish()


if __name__ == "__main__":
    generate(NAME, build, sys.argv)
