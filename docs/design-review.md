# Design review: findings and what covers them

The project's table of the design review's findings (D1–D11, as the shared design review names
them) and of the cases from the second review of the plan (issue 4, R1–R3). Each row names the
test or run that covers it now, or the part of the plan (architecture section 14, item N) that it
waits for; a row that waits also stands in `signoff/pending`.

## First review (D1–D11)

| # | finding, in short | covered by | state |
|---|---|---|---|
| D1 | enable latch open while CLK is high lets WE cut CK into a runt | bank bench rows `bank_function`, `bank_clock_runts` at tt/ss/ff | waits for item 6 (`dhs_bank8`) |
| D2 | the kit's `.spiceinit` loads models from `$PDK_ROOT/$PDK`, and `$PDK` is sky130A here | `tests/test_spice.py`: a one-transistor deck through our `.spiceinit` with `PDK=sky130A` and with PDK unset; `reports/spice-header.md`: our header beside the one `signoff` writes | covered |
| D3 | the stream map lacks front-end layers and lists Metal1 PIN on 8/0 and 8/2 | `tests/test_tech.py`: `Metal9.drawing` refused by name, garbled `.lyp` refused, kit `nokit` refused, `Metal1.pin` is 8/2 | covered |
| D4 | two grounds both tap the one p-substrate and short in LVS | the rule in `docs/slice-template.md` (Quiet supply): VSS one net, its own metal path; integration block LVS | rule written; LVS waits for item 12 |
| D5 | mirrored PMOS rows 0.72–0.9 um apart; pair list had no source | `*_pair_spacing` (min 2.0 um) and `*_unlisted_pairs` (max 0) rows; column budget in `docs/slice-template.md`; `dhs_endtap` is 2 X (7.7112 um², `signoff run signoff/dhs.toml`) | budget met by `dhs_endtap`; rows wait for items 2, 3 and 5 |
| D6 | fault 3 off grid crashed instead of being caught | grid check on outlines and origins: `tests/test_grid.py`, and fault 4 (`template_off_grid`, caught by `signoff`'s faults check); fault 3 itself | fault 4 covered; fault 3 waits for item 2 (MOS primitives) |
| D7 | the landing ran 105–115 min on 2 cores against 60 | `reports/ci-time.md`, measured under `taskset -c 0,1` | table for this landing; characterisation waits for item 4 |
| D8 | the strike study as written: 2,760 transients a landing | strike bench times in the CI table; the 1 ps comparison in the hardening report | waits for item 5 |
| D9 | a characterised Liberty for `dhs_bank8` costs ~225 CPU-min | `signoff/dhs_bank.toml` (analog kind), OpenSTA timing report | waits for item 6 |
| D10 | the first layout issue held ~30 PCells | this landing ends at `dhs_endtap` and the CI skeleton, through `signoff run signoff/dhs.toml` in CI | covered for item 1 |
| D11 | TMR noise limits looser than the row limits times three | locked rows `noise_peak_vs_tmr` 0.33, `noise_charge_vs_tmr` 0.5 | waits for item 7 |

## Second review (issue 4): cases read from the plan

Nothing was simulated for these: the parts they concern are not built yet. Each held for the plan
as written, by reading the circuits it describes. Each fix below is binding on the issue that
builds the part, and its case is a row in `signoff/pending` until that issue's run shows it.

**R1. A strike on the held enable latch pulses CK.** With WE = 0 latched, CLK = 1 and D ≠ Q, a
1000 fC strike on the latch node that drives its output holds that node wrong for about 0.2 ns
before the DICE feedback restores it. During that time EN = 1 with CLK = 1, so CK = CLK & EN
pulses and the slaves take D. DICE keeps the stored state, not the output during recovery, so
`latch_single_upsets` stays 0 while the bank is overwritten.
Rule for `dhs_latch_dice` and `dhs_clkdrv_sp`: the latch brings out two like-valued storage nodes
(X0 and X2), and the clock driver combines them in a C-element ahead of the clock AND, so that EN
changes only when both nodes agree. Check: the bank bench strikes each latch node at CLK = 1 with
D ≠ Q, at 1000 fC, and allows no changed bit (row `dhs_bank:spec:strike_enable_latch`, max 0).

**R2. One strike on a shared clock or reset net loses the whole word.** A 1000 fC strike on the CK
drain of `dhs_clkdrv_sp` while the bank idles raises CK for about 0.15 ns; every slave opens onto a
master that holds D. A low pulse on RESET_B acts on two nodes of every latch at once, which clears
a DICE cell. The plan only reports such exposures; the bank must keep its state.
Rule for `dhs_clkdrv_sp`, the DICE flops and `dhs_bank8`: two independently driven copies of CK/CKB
and of RESET_B (two reset pins on the bank), each copy reaching one node of each like-valued pair,
so that a write or a clear needs both copies and a glitch on one copy disturbs only nodes that the
others restore. Check: the bank bench strikes each copy's driver and allows no changed bit (row
`dhs_bank:spec:strike_shared_nets`, max 0).

**R3. A master strike just before CK falls is stored in the slave.** With CK = 1 the slave is open
and takes one master data net and its complement onto all four of its nodes. A strike on the
master node driving that net, 0.1 ns before CK falls, drives two like-valued slave nodes wrong
together (a sensitive pair); CK falls before the master recovers, and Q stays wrong. The strike
bench as planned strikes at each clock level, never at a closing edge, and would count no upset.
Rule for `dhs_dffr_dice` (and the enable and scan flops): each master node Xi feeds slave node Xi
through its own transmission gate, so one struck master node disturbs one slave node. Check: the
strike bench adds strikes 0.1 ns before each closing clock edge, at 1000 fC, on every master node
(a row `dffr_edge_strike_upsets`, max 0, of `signoff/dhs.toml` when the strike bench comes; pending as `plan:spec:dffr_edge_strike_upsets`).
