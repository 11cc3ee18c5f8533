# The slice template

The numbers of every slice, fixed against the kit's KLayout DRC deck (main and extra rules) for
what `dhs_endtap` draws; rule values are the deck's own (its JSON value file), read by name in
`dhs/tech.py`. Source: `dhs/slice_template.py` (`SliceTemplate`), `dhs/slice.py`, `dhs/primitives.py`, `dhs/grid.py`, `tech/sg13g2.yaml`.
`dhs_endtap`, `dhs_latch_dice`, `dhs_dffr_dice` and the template array `dhs_mos_pairs` are drawn to it
and pass the drc, lvs, pex and lef checks of `signoff run signoff/dhs.toml` (a clean-clone `.ci/run`
at commit 05bb403, 2026-12-20). `dhs_clkdrv_sp` passes the same checks (`signoff run
signoff/dhs.toml` at commit 1300b5b), and so does `dhs_latch_dice` as redrawn at 18 X (`signoff run
signoff/dhs.toml` at commit 41f73a3).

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

## MOS rows

A half of the slice holds one NMOS row next to its VSS rail and one PMOS row next to the VDD rail.
Every MOS primitive is 5 Y (2.10) tall, measured from its rail line (0 and 7.56 for NMOS, 3.78 for
PMOS) towards the gap between the rows, so the two outlines of a half overlap by 1 Y in the gap,
where the gate contacts of both rows lie. The upper half places the same primitives mirrored.

| row | Activ band, from the rail line | why | finger width |
|---|---|---|---|
| NMOS | 0.735 to 1.44 | ptap pSD top 0.435 plus pSD.j 0.30; NW.d 0.31 below the NWell edge | 0.30 to 0.70 |
| PMOS | 0.48 to 1.72 | half the ntap band 0.15, pSD.d1 0.03 and pSD.i 0.30; NW.c 0.31 inside the NWell | 0.30 to 0.97 |

- Each finger's Activ starts at the band's low edge and grows by its width (a multiple of 0.01).
  A width off that grid, or one whose Activ or gate contact leaves the band or the outline, is
  refused with an error that names the template and the width.
- Source and drain contacts lie at column centres, centred in the finger at Cnt.b spacing, under a
  0.16 Metal1 strap with M1.c1 end caps. Gates lie on column edges, so every source/drain column
  is on a Metal2 track.
- A gate contact lies on the first Y track that keeps Cnt.e (0.14) from the finger's Activ and
  M1.b (0.18) from the straps' Metal1. For the widths used so far this is 1.68 (NMOS, every width;
  PMOS from 0.57) or 1.26 (PMOS up to 0.56). The contact sits over the column beside the gate, or
  one column further (reach 2), joined to the gate by a GatPoly bar.
- The gate's far end caps the Activ by Gat.c (0.18), which keeps Gat.d from the tap bands.
- PMOS rows draw pSD from 0.18 to 2.03 from their rail line, side to side: pSD.d1 (0.03) short of
  the ntap Activ and Cnt.g1 (0.09) clear of its contacts, and out to the NWell edge.

| primitive | width | contents |
|---|---|---|
| `mos_boundary` (left, right) | 1 X | no Activ, so a row's diffusion stays 0.51 from the slice's side |
| `mos_local_boundary` | 1 X | a diffusion break with a dummy GatPoly line at its centre (Gat.e 0.09 um² at least) |
| `mos_space` | 1, 2 or 4 X | nothing but the row's implant |
| `mos_nf1` (gate left, right or centre; reach 1 or 2) | 2 or 3 X | one finger between two contact columns |
| `mos_nf1` with a shared side (left or right) | 1 X | one finger whose gate lies on the shared side, with one contact column of its own |
| `mos_nf1` with gate `none` | 2 X, or 1 X with a shared side | one finger whose gate has no contact, its GatPoly capping the Activ by Gat.c at both ends; the cell joins such gates with GatPoly of its own |
| `mos_nf2` | 3 X | two fingers, gates joined over the middle column |
| `mos_nf2_split` (pads outer or centre) | 3 X | two fingers over a shared middle contact, each gate with its own contact |
| `mos_stack` | 3 X | two fingers in series, the middle diffusion uncontacted |
| `mos_dummy` | 3 X | two fingers with gates and diffusions joined on Metal1; the joining Metal1 (1.18 wide) starts M1.e (0.22) from the row's rail, and only the one-column contact straps come nearer |
| `mos_tap` | 2 X | a body tie in the row, pSD keeping pSD.j and pSD.d from its neighbours |

A gate contact sits over the column left or right of its gate, or on the gate line itself
(`centre`). Contacts on neighbouring gate lines are 0.51 apart, which keeps Gat.b (0.18) between
their GatPoly pads and M1.b between their Metal1. `mos_tap` widens its Activ to Act.d (0.122 um²)
in a narrow row, and in an NMOS row its pSD runs down to the rail line, where it joins the ptap
band's (pSD.b, pSD.k).

### Sides and shared columns

Templates that abut on two contact columns share their diffusion, which then is one net. A local
boundary or a space between two cores breaks the diffusion. A template side is open (no diffusion),
a contact column of its own, or shared. A shared side has no column: its gate lies on the side, and
its Activ runs on into the neighbour's contact column by Act.c (0.23) beyond the gate, so two
fingers on one net take three columns where two `mos_nf1` with their own columns take four.

The builder checks every pair of abutting templates in a row before it flattens the cell and
refuses, naming both, a pair that cannot meet:

- A shared side needs a contact column of the same MOS kind beside it (not a tap, a space, a
  boundary or another shared side), and no template may leave a shared side without a neighbour.
- A shared column belongs to the narrower finger. Where the sharing finger is wider, its Activ
  beyond the gate keeps Gat.d (0.07) from the owner's GatPoly, which rules out a `centre` contact on
  the owner's first gate.
- The GatPoly and the Metal1 of the two templates' gate contacts (a dummy's Metal1 included) keep
  Gat.b and M1.b across the side.

`dhs_mos_pairs` holds every ordered pair that the builder accepts, in both kinds of row, unmirrored
and mirrored: every pair at the least and at the greatest finger width of the row, and every pair
whose diffusions meet with one finger at each width (972 pairs a kind, 5,424 devices). Its
schematic is generated with its layout from the same template sequence. `signoff` judges it as
every other cell (drc, lvs, pex, lef, original), and its bench compares the extracted array's net
currents with the schematic's, with every gate on and the source/drain nets alternately at 0 and
VDD (rows `mos_pairs_drive_low`, `mos_pairs_drive_high`, `mos_pairs_nets`).

### Wide-line spacing over a run

M1.e asks 0.22 between Metal1 lines where one is wider than 0.3 and they face each other over more
than 1.0 (Mn.e: 0.24, 0.39 and 1.0 on Metal2 to Metal5). The kit's deck, which `signoff`'s drc
runs, measures each pair of facing edges alone, so a wide line whose facing side is broken by
small steps passes it however long the whole run. `make wide-space` (`dhs/wide_space.py`) joins the
gaps under the limit across such steps and fails each cell where a joined gap beside a wide line is
longer than the run limit; `make test` runs it on every cell before `signoff`. You see each gap's
centre, run and least space:

    python3 -m dhs.wide_space build/gds/dhs_mos_pairs.gds

## Node separation and the column budget (D5)

- Every drain diffusion of one net of a sensitive pair lies at least 2.0 from every drain
  diffusion of the other, edge to edge (locked rows `*_pair_spacing`, min 2.0 um). The PMOS rows
  of the two halves face each other across the ntap band only 0.96 apart (each row's Activ starts
  0.48 from the rail line), so "different halves" is not enough. Two drain columns five columns
  apart keep at least 2.04 in every pair of rows, and four columns apart never keep 2.0, in one row
  or across the band. `dhs_latch_dice` puts its four nodes in four x bands five columns apart, one
  node a band in every row. `benches/spacing.py` measures every listed pair (`reports/spacing.md`).
- Column budget at 7.56 height (architecture section 2): `dhs_clkdrv_sp` ≤ 40 X, `dhs_latch_dice`
  ≤ 19 X, `dhs_endtap` 2 X, `dhs_dffr_dice` ≤ 24 X (92.5 um²), 255 X in all against the 259 X that
  the bank's locked 1000 um² allows. On the shared-column templates the flop (46 devices) counts to
  21 X and the first clock driver's draft device list to 59 X, unrouted (`reports/columns.md`,
  `make columns`).

| cell | width | area (signoff figure) |
|---|---|---|
| `dhs_endtap` | 2 X (1.02) | 7.7112 um² |
| `dhs_latch_dice` | 18 X (9.18) | 69.401 um² |
| `dhs_dffr_dice` | 30 X (15.30) | 115.67 um² |
| `dhs_clkdrv_sp` | 79 X (40.29) | 304.59 um² |

## The DICE latch

`dhs_latch_dice` is 18 X wide. Its lower half holds the DICE ring in four bands whose drain columns
lie five columns apart, in the order X1, X0, X2, X3 from left to right (columns 1, 6, 11 and 16).
Node i's NMOS and PMOS share their drain column, and each band keeps its gate contacts in the
columns beside it. The upper half holds the access gates of X0 and X2 and the output inverters of
X1 and X3, each over its node's band, so its Metal2 link to the ring runs straight up the drain
column. The access gates' drains on X0 and X2 lie in those nodes' own columns, because the upper
PMOS row faces the lower one across the ntap band and a drain of one node must keep five columns
from every other node's drain in both rows.

X0's and X2's pull-downs are stacks: MN0C (gate G0_N) stands between MN0 and VSS, and MN2C (gate
G1_N) between MN2 and VSS. While a copy writes its node, that node's pull-down is cut from VSS, so D
takes X0 and X2 without a fight against the ring. The cut-off sits on the VSS side, so the stack's
middle node (N0, N2) is held at VSS while the latch holds. A strike that pulls it below VSS while
the latch holds 1 turns MN0 or MN2 on and acts on X0 or X2, so N0 and N2 are struck in pairs with
the ring nodes and stand in the pair list where they flip the latch. Each stack's middle node lies
on the side of its drain column away from the other stack's node: N0 in column 5 (towards X1), N2
in column 12 (towards X3). In X1 and X3 a strap joins the NMOS and PMOS drains on Metal1; in X0 and
X2 the ring gate's contact lies over the drain column and is led on Metal1 to the column beside it,
and the NMOS drain rises on Metal2 to the PMOS strap.

| columns | lower NMOS row | lower PMOS row | upper PMOS row | upper NMOS row |
|---|---|---|---|---|
| 1 to 3 | MN1 (X1) | MP1 (X1), gate contact in 3 | MQ0P (Q0 in 2) | MQ0N (Q0 in 2) |
| 4 to 7 | MN0C (VSS in 4), MN0 (X0 in 6) | MP0 (X0) | MT0P (X0 in 6, D in 5) | MT0N (X0 in 6, D in 5) |
| 9 to 13 | MN2 (X2 in 11), MN2C (VSS in 13) | MP2 (X2) | MT1P (X2 in 11, D in 10) | MT1N (X2 in 11, D in 10) |
| 14 to 16 | MN3 (X3) | MP3 (X3), gate contact in 14 | MQ1P (Q1 in 15) | MQ1N (Q1 in 15) |

The ring's four nodes cross on Metal3 tracks 3, 5, 6 and 7 of the lower half (X3, X2, X1 and X0),
and MN2C's gate contact (column 13) reaches G1_N's column on track 4; the LEF lists them as
obstructions. Columns 0 and 17 hold the supply stacks.

| pin | layer | track or column |
|---|---|---|
| D | Metal3 | track 15, columns 5 to 10 |
| Q0, G0 | Metal2 | columns 2 and 7, upper half |
| G0_N, G1_N | Metal2 | columns 4 and 9, from track 4 of the lower half to the top of the upper half |
| G1, Q1 | Metal2 | columns 12 and 15, upper half |

A bank reaches the Metal2 pins on Metal3 tracks 11 to 14.

| drains | least edge-to-edge distance |
|---|---|
| X0 and X2 | 2.040 |
| X0 and X1 | 2.105 |
| X2 and X3 | 2.170 |
| X0 and X3, X1 and X2 | 4.655 |
| X1 and X3 | 7.270 |
| N2 and X0 | 2.615 |
| N0 and N2 | 3.190 |
| N0 and X3, N2 and X1 | 5.230 |
| Q0 and Q1 | 6.120 |

The distances come from the spacing bench (`make spacing` at commit 5d791ff, `reports/spacing.md`).
X0 and X2 lie at the least that five columns keep, because X2's stack runs from its drain column
away from X0, so X2's NMOS drain diffusion reaches towards X0.

You can drive D from `sg13g2_buf_1`, the kit's weakest buffer: the latch takes both values from it
at tt, ss and ff, each at -40, 25 and 125 C. With both copies open, D from `sg13g2_buf_1` and 5 fF and an
`sg13g2_inv_1` on each output, the extracted latch passes D to the later of Q0 and Q1 in these
times (D rising / D falling, in ps; the `latch_write` bench in `signoff run signoff/dhs.toml` at
commit 74af9bc, row `latch_write_missed`):

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt, 1.20 V | 270.4 / 426.5 | 272.0 / 416.0 | 272.9 / 427.6 |
| ss, 1.08 V | 480.2 / 852.5 | 473.8 / 764.6 | 454.1 / 725.5 |
| ff, 1.32 V | 168.0 / 270.5 | 172.1 / 275.5 | 179.2 / 299.6 |

A 0 is slower than a 1 because MP0 and MP2 stay on the ring while their copy writes: D pulls X0
and X2 down through the access gates against them.

## The DICE flip-flop

`dhs_dffr_dice` stores in two DICE latches. The master is open while both clock copies are low.
Each copy has its own data inverter and transmission gate, so copy 0 writes !D onto M0 and copy 1
writes it onto M2. The slave is open while both copies are high, and each copy writes one node
through a clocked inverter (S0 ← !M1 and S2 ← !M3). A clear needs both RESET_B copies low. Each
copy pulls one master node and one slave node high through a PMOS (M0 and S0 for copy 0, M2 and
S2 for copy 1), so the clear works with the clock at either level. Q = !S2. Because Q is taken from S2,
Q follows copy 1 alone (RESET1_B low, CK1 high, or CK1 and CK1_N alike, as after a strike on those
nets) for as long as that lasts, and returns when it ends; the stored state is kept. Copy 0 alone
leaves Q alone.

A node that its copy writes loses the ring devices that would fight the write. While the master is
open, M0 and M2 are cut off from both their ring NMOS and ring PMOS by series devices on their
copy's CK and CK_N. While the slave is open, S0 and S2 lose their pull-down through an NMOS on
their copy's CK_N. A copy that opens alone still reaches only its own node, which the other three
nodes restore (findings F1 and F4 of the design review).

| devices | NMOS | PMOS |
|---|---|---|
| master and slave rings, and their cut-off devices | 0.30 | 0.30 |
| data inverters | 0.40 | 0.50 |
| transmission gates | 0.70 | 0.50 |
| slave clocked inverters (two in series) | 0.60 | 0.50 |
| clears | | 0.50 |
| output inverter | 0.50 | 0.74 |

The widths are finger widths in um, each device one finger of length 0.13.

### Floorplan

Copy 0 is drawn in the lower half and copy 1 in the upper half. The slave occupies columns 1 to 15
and the master columns 16 to 28, so the cell is 30 X wide.

In the master the upper half is the lower half mirrored about the D column (22) with the copies
swapped, so every like-valued pair lies on opposite sides of that column. The mirror also puts a
node's drain and the gate in the other half that it drives on the same Metal2 column, so the four
ring nodes cross the middle without a horizontal wire. The master's clear for M0 sits in the upper
half and the one for M2 in the lower half, in the gaps beside the data inverters, where each is
far from its like-valued node.

The slave's halves are drawn apart, not mirrored. In the PMOS rows, which face each other across
the ntap band, S0's drains lie in columns 1 to 5 and S2's in columns 10 to 14, and S3's drain lies
in column 5 and S1's in column 13. Each clear sits beside its node's ring PMOS and writer, in its
own copy's half. The four links between the halves are Metal2 columns: S0 rises on column 6 to
MS3N's gate, S3 falls on column 3 to MS0P's gate, S1 rises on column 13 to MS2P's gate, and S2
falls on column 14 to MS1N's gate.

Each copy's clock and reset pins run as Metal3 across the cell, on the tracks that the bank uses
for them (below). D is a Metal2 pin on column 22 from the bottom edge, where all four data-inverter
gates sit, and Q is a Metal2 pin on column 1 to the top edge. Inside the cell, M1 runs on Metal3
track 3 and M3 on track 15, from the master to the slave's clocked inverters. M0 and S0 share
track 7 and M2 and S2 share track 11, each in its own latch's columns. S1 and S3 run on Metal1
along the gap between the rows (tracks 5 and 13).

| pin | layer | track or column |
|---|---|---|
| CK0_N, CK0, RESET0_B | Metal3 | tracks 4, 5, 6 |
| RESET1_B, CK1, CK1_N | Metal3 | tracks 12, 13, 14 |
| D | Metal2 | column 22, from the bottom edge |
| Q | Metal2 | column 1, to the top edge |

The two copies of each net are 6 to 10 tracks apart, at least 2.32 um edge to edge.

| drains | least edge-to-edge distance |
|---|---|
| M0 and M2 | 2.68 |
| M1 and M3 | 5.82 |
| S0 and S2 | 2.373 |
| S1 and S3 | 3.76 |
| neighbouring master nodes (M0 and M3, M1 and M2) | 1.085 |
| neighbouring slave nodes (S0 and S3, S1 and S2) | 0.960, 0.962 |
| master and slave nodes (M1 and S1, M1 and S2, M2 and S2) | 1.02, 1.087, 1.595 |
| data-inverter outputs DN0 and DN1 | 1.154 |
| a stack node and a node of its latch (G0, G2, H0, H2 and F0, F2, the 15 listed pairs) | 3.225 to 7.240 |

The pairs within each latch come from the spacing bench (`make spacing` at commit 196c2e2, and the
stack-node pairs at commit 5d791ff, `reports/spacing.md`), and the master-slave and data-inverter
distances, which the pair list does not hold, from a KLayout net extraction of the 30 X flop on 2026-12-19. S1 and S2 lie diagonally,
so their distance is measured corner to corner. At ss the slave of the extracted flop takes a 1 from a
clock pulse of both copies that lasts 500 ps, and not from one of 300 ps (`reports/dffr-transfer.md`).

## The clock driver

`dhs_clkdrv_sp` holds two copies of one circuit, copy 0 for the nets ending in 0 and copy 1 for
those ending in 1. They share only CLK, EN0 and EN1. In each copy a CLK input stage gives G_k = !CLK
and G_k_N = CLK, a C-element gives E_k, which follows EN0 and EN1 when they agree and holds while
they differ, and a NAND gives N_k = !(CLK & E_k), with A_k its complement. A delay line of three
inverters gives X_k, three stages behind N_k, and AD_k and ADN_k follow it.

The phase drivers are tri-state inverters, CK_k = !X_k and CK_k_N = !AD_k. They let go while the
window gate SB_k = !(A_k.ADN_k + N_k.AD_k) is low, that is from an edge of A_k until AD_k has
followed it, and a switch of one NMOS and one PMOS (on S_k = !SB_k and SB_k) joins CK_k and CK_k_N
meanwhile. The phase that rises then takes part of its charge from the one that falls, and the
drivers take the two apart when the window closes.

| devices | NMOS | PMOS | fingers |
|---|---|---|---|
| C-element and its output inverter | 0.30 | 0.30 | 1 |
| CLK stage, NAND, A_k, delay line, ADN_k | 0.50 | 0.74 | 1 |
| X_k, AD_k, window gate, S_k | 0.50 | 0.74 | 2 |
| phase drivers (two in series) | 0.50 | 0.97 | 3 |
| switch | 0.70 | 0.97 | 3 |

The widths are finger widths in um, every gate of length 0.13.

### Floorplan

The copies sit side by side, copy 0 in columns 1 to 37 and copy 1 its mirror image about column
39, so the cell is 79 X wide. Columns 38 to 40 hold no diffusion, only the input pins. In each copy
the upper half holds the phase drivers and the switch in one chain (columns 1 to 18), the window
gate (18 to 28) and the C-element (30 to 36). The lower half holds the delay line, the CLK stage,
the NAND and the inverters for A_k, AD_k and ADN_k. Every gate is drawn without a contact of its
own (`mos_nf1` with gate `none`), and the cell joins the gates of a row pair with GatPoly across
the gap, with combs beside a row and with pads of its own.

| pin | layer | track or column |
|---|---|---|
| CK0, CK0_N | Metal3 | tracks 5 and 4, to the right edge |
| CK1, CK1_N | Metal3 | tracks 13 and 14, to the right edge |
| G0, G0_N, G1_N, G1 | Metal2 | columns 13, 15, 63 and 65, from the bottom edge |
| CLK | Metal2 | column 39, from the bottom edge |
| EN0, EN1 | Metal2 | columns 38 and 40, to the top edge |

The CK tracks are the flop's, so a bank of flops abutted on the right takes the phases straight
on. Note that copy 0's phases cross the whole cell on Metal3 to reach the right edge, while copy
1's start near it, so the two copies do not see the same wiring.

Every copy net with diffusion and its twin are listed in `dhs_clkdrv_sp.pairs`. The least distance
between the two is 2.550 um (CB0 and CB1, CD0 and CD1, the C-element's PMOS stack nodes), and
ADN0 and ADN1 are 9.690 um apart (the spacing bench, `make spacing` at commit 196c2e2, which the
project row `clkdrv_pair_spacing` holds to 2.0 um).

## Technology and views

Every layer is named in `tech/sg13g2.yaml` as the kit names it, by layer and purpose
(`Activ.drawing`, `Metal1.pin`, `prBoundary.boundary`), and no layer number is typed in the
project. The loader (`dhs/tech.py`) reads each number at load time from the kit's layer properties
(`sg13g2.lyp`) and checks it against the stream map (`sg13g2.map`) wherever the map lists the same
layer and purpose. A name that is missing, listed twice with different numbers, or different in the
two files is an error that names it. The kit files are given under `files` in the YAML, relative to
`$PDK_ROOT/ihp-sg13g2`, and the YAML's physical resolution must equal the kit's grid.

The LEF writer (`dhs/lef.py`, run by `make lef`) makes each cell's abstract from its layout and CDL.

| LEF item | taken from |
|---|---|
| SIZE | the prBoundary |
| CLASS | BLOCK for every cell |
| PIN | each pin shape on Metal2 or Metal3, named by the one label inside it |
| DIRECTION | the cell's `*.PININFO` line in the CDL (I, O or B) |
| USE | POWER for VDD, GROUND for VSS, SIGNAL for every other pin |
| OBS | every other Metal1, Metal2 and Metal3 shape |

The writer stops with an error if a pin shape carries no label or more than one, if a port of the
subcircuit is missing from its `*.PININFO` line, or if the labelled pins and the ports differ. To write
one LEF outside make, run `python3 -m dhs.lef CELL.gds CELL.cdl OUT.lef`.
