# The slice template

The numbers of every slice, fixed against the kit's KLayout DRC deck (main and extra rules) for
what `dhs_endtap` draws; rule values are the deck's own (its JSON value file), read by name in
`dhs/tech.py`. Numbers for the MOS rows stay *proposed* until the MOS primitives are drawn
(architecture section 14, item 2). Source: `dhs/slice.py` (`SliceTemplate`), `dhs/primitives.py`,
`tech/sg13g2.yaml`. The first cell drawn to it, `dhs_endtap`, passed `signoff run signoff/dhs.toml`'s
drc, lvs, pex and lef checks (run of 2026-12-19; see the closing note of that issue).

All figures in um. Y is measured from the slice's bottom edge.

## Size

- Height: 18 Y = 7.56 (Y = 0.42, the kit's Metal1 track pitch).
- Width: a whole number of X (X = 0.51, the contacted poly pitch: GatPoly 0.13 + 2 × Cnt.f 0.11 +
  Cont 0.16). The builder refuses an outline or an instance origin off these grids and snaps nothing.
- Every shape lies inside the prBoundary (189/4, `prBoundary.boundary`). Each slice is a block
  (LEF CLASS BLOCK) and passes the kit's DRC alone.

## Tracks

| layer | direction | width | centres | use |
|---|---|---|---|---|
| Metal1 | horizontal | 0.16 | k × 0.42, k = 0 … 18 | cell wiring; free tracks 2–8 and 10–16 |
| Metal2 | vertical | 0.20 | (k + ½) × 0.51 | signal pins (D at the bottom edge, Q at the top), supply stacks |
| Metal2 (thick) | vertical | 0.62 | 0.51 + k × 1.02 | power straps where a slice needs them |
| Metal3 | horizontal | 0.20 | k × 0.42 | bank nets (CK, CKB, G, GB, RESET_B, WE): free tracks 3–7 and 11–15 |

No vertical track lies on a slice's side. Via1 and Via2 are placed only at a crossing of their
grid's two track sets (route_M1_M2_thin, route_M1_M2_thick, route_M2_M3).

## Rails and supply straps (D4)

| net | Metal1 rail | Metal3 strap | vias (Metal1/Metal3 track) |
|---|---|---|---|
| VSS, bottom | 0 – 0.54 | 0 – 0.92 | track 1 (y = 0.42) |
| VDD, middle | 3.63 – 3.93 (0.30) | 3.28 – 4.28 (1.00) | track 9 (y = 3.78) |
| VSS, top | 7.02 – 7.56 | 6.64 – 7.56 | track 17 (y = 7.14) |

- Rails and straps run from side to side, so abutted slices join them.
- The VSS rail covers the Via1 pad on track 1 (0.315–0.525, V1.c1 end cap) and keeps M1.e (0.22,
  a line over 0.3 wide) to Metal1 track 2. The VDD rail is 0.30 wide, so M1.b (0.18) applies to
  tracks 8 and 10, which stay free (0.19 clear).
- The straps are as wide as M3.e (0.24) to the nearest free Metal3 track allows: VSS to track 3,
  VDD to tracks 7 and 11.
- Each slice joins strap and rail by Via1 + Via2 stacks on one Metal2 column, with at least
  M2.d (0.144 um²) of Metal2 (0.20 × 0.72 at a lone stack).
- The LEF's supply pins are the Metal3 straps; the Metal1 rails are OBS and are never shared with
  rows outside the bank.
- Quiet supply: VSS is one net with the substrate. Every ptap in the die ties the one p-substrate,
  which the kit's LVS and Magic extract as one net, so a second ground would short to it. The
  bank's quiet ground is its own metal path (straps, stacks, rails), star-joined to the block's VSS
  at the block's supply pin. VDD may be its own net: the NWell isolates it.

## Wells, implants and tap bands

- NWell: 1.75 – 5.81, side to side, one well across both PMOS rows.
- ptap bands (ptap1 regions) under each VSS rail: Activ 0.105 – 0.405 (half of Act.b from the
  edge, so a block may abut above or below), contacts 0.175 – 0.335 at each X column's centre,
  pSD 0 – 0.435 side to side (pSD.c1 0.03 beyond the Activ). Mirrored at the top.
- ntap band (ntap1 region) under the VDD rail: Activ 3.63 – 3.93, contacts 3.70 – 3.86, no pSD.
- At a slice's sides (the tap rows' left and right boundaries) the band Activ stops short: a ptap
  band by 0.105 (half of Act.b; pSD runs on to the edge), an ntap band by NW.e 0.24 (the NWell ends
  at the slice's side). Each slice passes DRC alone, and abutted bands keep Act.b between them.
  The rails join across the gap. The kit's DRC found NW.e and pSD.c1 errors in a first draw with
  bands to the very edge, which is why.
- Tap policy: every slice has all three bands, so every MOS row's Activ (below) is within 1.6 of a
  tie band (LU.a and LU.b allow 20). `dhs_endtap` adds vertical tap columns: a ptap column from each VSS band up to
  NW.f (0.24) short of the NWell, and an ntap column through the NWell, NW.e inside it, each with
  contacts under a Metal1 column joined to its rail.
- Nothing but bands (NWell, pSD), rails and straps comes nearer than half a spacing rule to a side
  edge; no Activ nearer than half of Act.b to the top or bottom edge.

## MOS rows (*proposed*)

- NMOS row, lower half: Activ between 0.615 (pSD.d 0.18 above the ptap pSD) and 1.44 (NW.d 0.31
  below the NWell). PMOS row, lower half: Activ between 2.06 (NW.c 0.31 inside the NWell) and 3.42
  (Act.b 0.21 below the ntap band). The upper half mirrors both.
- PMOS pSD bands: 1.75 – 3.60 and 3.96 – 5.81 (pSD.d1 0.03 and Cnt.g1 0.09 from the ntap band).

## Node separation and the column budget (D5)

- Every drain diffusion of one net of a sensitive pair lies at least 2.0 from every drain
  diffusion of the other, edge to edge (locked rows `*_pair_spacing`, min 2.0 um). Mirrored PMOS
  rows face each other across the ntap band only 0.72 – 0.9 apart, so "different halves" is not
  enough: each DICE latch uses four x bands, node i's NMOS and PMOS in band i, at least 2.0 between
  bands, with inverters, access devices and dummies in the gaps.
- Column budget at 7.56 height: `dhs_dffr_dice` ≤ 26 X (13.26 wide, 100.2 um²), `dhs_latch_dice`
  ≤ 19 X, `dhs_clkdrv_sp` ≤ 8 X, `dhs_endtap` ≤ 2 X; `dhs_bank8` 239 X = 121.89 × 7.56 = 921 um².
- `dhs_endtap` is 2 X: 1.02 × 7.56 = 7.71 um² (signoff figure `dhs_endtap.area_um2` = 7.7112).
