"""Slice template numbers"""
from __future__ import annotations

from dataclasses import dataclass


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
