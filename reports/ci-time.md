<!-- Copied from build/ci-time.md, which .ci/run generates; this run: a clean clone of main with ../shared beside it, HOME empty, CI=true, under taskset -c 0,1 (D7). -->
# CI time, measured on 2 cores

Command: `d=$(mktemp -d); cp -r ../shared $d/shared; git clone -q . $d/p; (cd $d/p && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run)`.
Run at commit 91ffc00 on 2026-12-19. Budget: 60 minutes on 2 cores (D7). Verdict of that run: SIGNOFF OPEN (every failing item pending), exit 0.

| stage | seconds | exit |
|---|---:|---:|
| unit-tests | 42 | 0 |
| build-views | 4 | 0 |
| signoff-dhs | 75 | 0 |
| ci total (with installs) | 122 | 0 |

Stages: unit-tests is `pytest tests` (238 tests, among them the flip-flop bench on its schematic); build-views is `make all` (GDS and LEF of dhs_endtap, dhs_latch_dice and dhs_dffr_dice); signoff-dhs is `signoff run signoff/dhs.toml`, whole, with its four fault runs.
