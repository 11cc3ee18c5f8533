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
    make test     # the same, then the unit tests and `signoff run signoff/dhs.toml`, whole

Both do all set-up on a fresh machine of this kind. CI runs `.ci/run`, which also installs the
Debian packages the Makefile calls, runs `make test`, prints `signoff/pending` and a stage time table.

## What the project needs on the machine

- `signoff`, the project's sign-off command (`signoff help`). It judges, it builds nothing. Its last
  line is the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
  stands in `signoff/pending` with its reason: the library is not signed off then.
- ngspice 45 with the kit's OSDI models, Magic and Netgen (used by `signoff`), KLayout.
- `$PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. `$PDK` is not read.
- The locked limits under `signoff/*.limits.toml` are equal copies of the project's lock, which
  `signoff run` compares itself.

## Layout of the repository

| path | what it holds |
|---|---|
| `tech/sg13g2.yaml` | layer names, grids and via templates; numbers are read from the kit at load time |
| `dhs/` | the framework: `tech.py` (loader), `grid.py` (grids and builder), `primitives.py` (PCells), `slice.py` (slice template), `lef.py`, `spice.py` |
| `cells/<cell>/` | each cell's generator, CDL (written as source), committed LEF |
| `benches/` | the benches that `signoff` runs |
| `signoff/` | `dhs.toml`, the locked limits, `pending` (every unmet figure and every part of the plan not built yet) |
| `docs/` | `slice-template.md` (the slice's numbers), `design-review.md` (findings and what covers each) |
| `reports/` | short generated reports, each naming the run that made it |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` deliberate test bugs |

`make publish` refreshes the committed views from `build/`; `signoff`'s `rebuilt` check compares them.
