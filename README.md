# dataholdslice

A cell library for IHP SG13G2 (the open kit under `$PDK_ROOT/ihp-sg13g2`): single-event-hardened
DICE slices and an 8-bit register bank, `dhs_bank8`, that holds a radar front end's calibration
words beside its LNA and VCO. The bank must keep its state through upsets in orbit and stay quiet
on the supply at each clock edge.

The slices are drawn in Python on `klayout.db` by our own PCells, on placement and routing grids,
after "Laygo setup for new technologies" (sections Placement grids, Routing grids and vias, Mosfet
templates). The kit's cells are references for area, delay and power; none is copied.

## Two commands

    make          # installs the Python packages the project imports, builds layouts and LEF under build/
    make test     # the same, then the unit tests, `make wide-space` and `signoff run signoff/dhs.toml`, whole

Both do all set-up on a fresh machine of this kind. CI runs `.ci/run`, which also installs the
Debian packages the Makefile calls, runs `make test`, prints `signoff/pending` and a stage time table.
Each stage of `make test` runs through `.ci/stage NAME COMMAND...`, which appends the stage's name,
seconds and exit code to `build/stage-times.txt`. The table is kept as `build/ci-time.md`. CI passes
with an empty HOME.

## What the project needs on the machine

- `signoff`, the project's sign-off command (`signoff help`). It judges, it builds nothing. Its last
  line is the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
  stands in `signoff/pending` with its reason: the library is not signed off then.
- ngspice 45 with the kit's OSDI models, Magic and Netgen (used by `signoff`), KLayout.
- `$PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. `$PDK` is never read, because on these
  machines it names sky130A, and the kit's own `.spiceinit` spells its model paths from
  `$PDK_ROOT/$PDK`, so it would load no model.
- The locked limits under `signoff/*.limits.toml` are equal copies of the project's lock, which
  `signoff run` compares itself.

## Simulation and benches

Every ngspice run of the project (`dhs/spice.py`) takes place in its own folder, which gets the
project's `.spiceinit`. It loads the kit's four OSDI models by whole path from
`$PDK_ROOT/ihp-sg13g2` and sets one thread. ngspice reads the `.spiceinit` of its working folder in
preference to one in `$SPICE_USERINIT_DIR` or `$HOME`, so no other is read and each model loads
once, also under `signoff`. The report "ngspice set-up: the sign-off tool's header and ours" compares
the two set-ups.

`signoff` runs a command bench from the project's root, once per corner, with `SIGNOFF_DIR`,
`SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_VDD` set. The corners are the specification's tt
(1.20 V, 25 C) and ss (1.08 V, 125 C), and the bank's fast corner ff (1.32 V, -40 C), which
`signoff/dhs.toml` adds so that every cell row holds wherever the bank is signed off. The header
from `signoff` brings the model libraries, `.temp` and `.param vdd`. A deck bench is a plain ngspice deck that instantiates
cells by name; `signoff` supplies their extracted netlists and runs the deck's `post` script in the
run folder afterwards.

| bench | cell | prints | what it is |
|---|---|---|---|
| `benches/endtap.py` | `dhs_endtap` | `supply_leak_nA` | DC current from VDD through the cell to VSS, in nA, with VDD at the corner's supply and VSS at 0 |
| `benches/latch_a1.py` | `dhs_latch_dice` | `single_copy_changes`, `both_copy_writes` | the latch holding against D while one G copy alone opens for 1 ns (each copy, both stored values), and while both copies open together |
| `benches/latch_write.py` | `dhs_latch_dice` | `missed_writes`, `d_to_q_w1_ps`, `d_to_q_w0_ps` | the latch open on both copies, D from the kit's `sg13g2_buf_1`, 5 fF and an `sg13g2_inv_1` on each output: a 1 written over a stored 0 and a 0 over a stored 1, each counted as missed unless every node and output ends at its new level within 20 ns; for each written case, the later of Q0 and Q1 from D's 50 % crossing. Row `latch_write_missed` runs it at -40, 25 and 125 C |
| `benches/dffr_a1.py` | `dhs_dffr_dice` | `single_copy_changes`, `both_copy_writes`, `both_reset_clears` | the idle flop with D ≠ Q while one clock copy alone pulses for 150 ps and 1 ns, or one reset copy alone is low for 1 ns (each copy, both stored values), and while both copies write or clear together |
| `benches/mos_pairs.py SCHEMATIC` | `dhs_mos_pairs` | `drive_ratio_min`, `drive_ratio_max`, `nets_compared`, `nets_missing` | every gate on and the source/drain nets alternately at 0 and VDD, one operating point of the extracted array and one of its schematic; net currents matched by rank, because Magic names the array's nets by place |
| `benches/clkdrv.sp` with `benches/clkdrv.py` | `dhs_clkdrv_sp` driving eight `dhs_dffr_dice` | `crossing_skew_ps`, `gap_ck0_rise_ps` and the other three gaps, `copy_skew_ps`, `clk_to_ck_ps`, `charge_rise_fc`, `charge_fall_fc`, `peak_rise_ma`, `peak_fall_ma` | a deck bench: the driver with 10 fF of track a phase and 10 fF on each Q, a 5 ns clock with 50 ps ramps; the post script reads the waveforms and gives, for every CLK edge after the first 2 ns, the gap between the 50 % crossings of CK_k_N and CK_k (signed, CK_k_N's less CK_k's), the largest gap between CK0 and CK1, and the driver's own supply charge and peak from 0.1 ns before each edge to 2.3 ns after it |
| `benches/strike.py CELL` | `dhs_latch_dice`, `dhs_dffr_dice`, the kit's `sg13g2_dfrbp_1` | `single_upsets`, `qcrit_single_min_fC` (the kit's: `qcrit_min_fC`), `pair_upsets`, `sensitive_pairs`, `unlisted_pairs`, `other_upsets`, and for the flop `qcrit_pair_min_fC` and `edge_strike_upsets` | single-event strikes (double exponential, rise 2 ps, fall 50 ps) at 1000 fC on every storage node, every pair of them, every pair of a stack node (G0, G2, H0, H2 and F0, F2 of the flop, N0 and N2 of the latch) with a node of the latch that holds, struck in the sense of its diffusion, the other nodes that touch a ring, and, in the flop, every storage node 0.1 ns before its latch closes; a critical charge by 7-step log bisection where a single node (or a flop's pair) flips |
| `benches/spacing.py` | `dhs_latch_dice`, `dhs_dffr_dice`, `dhs_clkdrv_sp` | `latch_pair_min_um`, `dffr_pair_min_um`, `clkdrv_pair_min_um` | no corner bears on it: each cell's GDS is extracted with KLayout and compared with its CDL, which names every layout net; for each pair of `cells/<cell>/<cell>.pairs` the least Euclidean distance between the two nets' drain diffusions (Activ less GatPoly, the pieces that touch a gate); each listed net's drain area must agree within 1 % with the Magic-extracted netlist that `signoff` hands the bench |

`make hardening` extracts the struck cells with `signoff extract`, runs the strike bench on them at tt,
ss and ff through `benches/hardening.py`, and writes the pair lists `cells/<cell>/<cell>.pairs` and
`reports/hardening.md`. Each pair list holds every pair within each DICE latch, and every pair that
flips across latches or of a stack node with a node of its latch. The strike bench counts a pair that flips and is missing from the list in
`unlisted_pairs`, so run `make hardening` again after a change to a latch or a flop and commit what
it writes.

`make spacing` extracts the three cells with `signoff extract`, runs the spacing bench on them
outside `signoff` and writes its table of every pair to `reports/spacing.md`. Under `signoff` the
bench writes the same table into its run folder.

`benches/dffr_transfer.py` is a study, not a sign-off bench. It scales the flop's clocked inverters
and shortens the clock pulse until the slave no longer takes the master's value, on the schematic
or on a netlist you name, and it wrote `reports/dffr-transfer.md`.

`benches/clock_driver_study.py` (`make clock-driver`) is the study of the clock driver that came
before its layout: the schematic driver with eight extracted flops at tt, ss and ff, with and
without recycling and with 30 ps of skew between the copies, written to `reports/clock-driver.md`.

On a missing input, an ngspice error or an output line it cannot read, the bench exits 1 and prints
no figure. Note that the extracted `dhs_endtap` holds no NWell-to-substrate junction, so
`supply_leak_nA` reads 0. The row `plan:bench:endtap_well_junction` in `signoff/pending` keeps this
open.

## Layout of the repository

| path | what it holds |
|---|---|
| `tech/sg13g2.yaml` | layer names, grids and via templates; numbers are read from the kit at load time |
| `dhs/` | the framework: `tech.py` (loader), `grid.py` (grids and builder), `primitives.py` (PCells), `slice_template.py` (the slice's numbers), `slice.py` (slice template), `lef.py`, `spice.py`, `waves.py` (wrdata waveforms, crossings, charge), `wide_space.py` (M1.e and Mn.e over joined runs, `make wide-space`) |
| `cells/<cell>/` | each cell's generator, CDL (written as source), Verilog model, committed LEF; `dhs_mos_pairs` is the MOS template array, whose schematic `make cdl` generates into `build/cdl/` |
| `benches/` | the benches that `signoff` runs |
| `signoff/` | `dhs.toml`, the locked limits, `pending` (every unmet figure and every part of the plan not built yet) |
| `doc/` | `slice-template.md` (the slice's numbers, the technology loader and the LEF writer), `design_review.rst` (each review finding, its severity, its fix and what covers it) |
| `reports/` | short generated reports, each naming the run that made it |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` deliberate test bugs |

`make publish` refreshes the committed views from `build/`; `signoff`'s `rebuilt` check compares them.
