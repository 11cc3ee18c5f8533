<!-- Copied from build/ci-time.md, which .ci/run generates; this run: a clean clone of main with ../shared beside it, HOME empty, CI=true, under taskset -c 0,1 (D7). The strike table is read from the same run's folders under build/signoff/dhs/spec. -->
# CI time, measured on 2 cores

Command: `d=$(mktemp -d); cp -r ../shared $d/shared; git clone -q . $d/p; (cd $d/p && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run)`.
Run at commit e9e2aa5 on 2026-12-20. Budget: 60 minutes on 2 cores (D7). Verdict of that run: SIGNOFF OPEN (every failing item pending), exit 0.

| stage | seconds | exit |
|---|---:|---:|
| unit-tests | 118 | 0 |
| build-views | 5 | 0 |
| signoff-dhs | 411 | 0 |
| ci total (with installs) | 536 | 0 |

Stages: unit-tests is `pytest tests` (367 tests, among them the strike bench on the latch's schematic and on its weak-ring and cut-cross-couple variants); build-views is `make all` (GDS and LEF of dhs_endtap, dhs_latch_dice and dhs_dffr_dice); signoff-dhs is `signoff run signoff/dhs.toml`, whole, with its five fault runs.

## Strike benches inside signoff-dhs

`signoff` runs each bench once a corner, two at a time on 2 cores. Each row is one bench at one corner, from its first deck to its last file.

| bench | corner | decks | transients | seconds |
|---|---|---:|---:|---:|
| strike_latch | tt | 2 | 28 | 9 |
| strike_latch | ss | 2 | 28 | 9 |
| strike_dffr | tt | 23 | 317 | 307 |
| strike_dffr | ss | 23 | 290 | 277 |
| strike_kit | tt | 8 | 40 | 25 |
| strike_kit | ss | 8 | 43 | 26 |

The flop's 248 ceiling runs take 16 decks. The rest are its pairs' bisection, which stops refining a bracket that can no longer hold the least charge. The fault run `cut_cross_couple_strike` runs strike_latch alone and stops before its first deck (see `signoff/pending`).
