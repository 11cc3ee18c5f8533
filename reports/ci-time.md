<!-- Copied from build/ci-time.md, which .ci/run generates; this run: a clean clone of main with ../shared beside it, HOME empty, CI=true, under taskset -c 0,1 (two cores of eight, D7). The strike table below is counted from the same run's folders. -->
# CI time, measured on 2 cores

Command: `d=$(mktemp -d); cp -r ../shared $d/shared; git clone -q . $d/p; (cd $d/p && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run)`.
Run at commit 4268e4e on 2026-12-24. Budget: 60 minutes on 2 cores (D7). Verdict of that run: SIGNOFF OPEN (every failing item pending), exit 0. Only short scripts ran on the other cores meanwhile.

| stage | seconds | exit |
|---|---:|---:|
| unit-tests | 131 | 0 |
| build-views | 8 | 0 |
| wide-space | 5 | 0 |
| signoff-dhs | 689 | 0 |
| ci total (with installs) | 834 | 0 |

Stages: unit-tests is `pytest tests` (612 tests); build-views is `make all` (GDS and LEF of dhs_endtap, dhs_latch_dice, dhs_dffr_dice, dhs_clkdrv_sp and the template array dhs_mos_pairs, and the array's generated schematic); wide-space is `make wide-space` on the five GDS; signoff-dhs is `signoff run signoff/dhs.toml`, whole, with its six fault runs. Since the run at e1975a1 (654 s in all, 565 s in signoff-dhs), `signoff/dhs.toml` runs every row at a third corner, ff (1.32 V, -40 C), the `latch_write` bench runs at three temperatures a corner, and the strike bench strikes stack nodes in pairs. A run at fe9f966, with the ff corner and before the stack pairs, took 1377 s in all and 1188 s in signoff-dhs; one at fcc772b, with both, 1527 s and 1332 s, with the same strike decks and transients as below.

## Strike benches inside signoff-dhs

Counted from the run's folders `build/signoff/dhs/spec/<bench>/<corner>`: decks are the deck folders, transients the runs that the bench's log names, and seconds run from the first deck's file to the last file written. `signoff` runs each bench once a corner, two at a time on 2 cores.

| bench | corner | decks | transients | seconds |
|---|---|---:|---:|---:|
| strike_latch | tt | 4 | 54 | 8 |
| strike_latch | ss | 4 | 54 | 7 |
| strike_latch | ff | 4 | 54 | 11 |
| strike_dffr | tt | 31 | 438 | 237 |
| strike_dffr | ss | 29 | 387 | 214 |
| strike_dffr | ff | 30 | 420 | 164 |
| strike_kit | tt | 8 | 40 | 11 |
| strike_kit | ss | 8 | 43 | 11 |
| strike_kit | ff | 8 | 32 | 8 |

The flop's 310 ceiling runs take 20 decks. The rest are its pairs' bisection, which stops refining a bracket that can no longer hold the least charge. The fault run `cut_cross_couple_strike` runs strike_latch alone and stops before its first deck (see `signoff/pending`).
