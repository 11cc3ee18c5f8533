# ngspice set-up: the sign-off tool's header and ours

Design review D2 and the architecture, section 9, ask for one comparison of the header that `signoff`
writes with our own (`dhs/spice.py`). This is it. ngspice-45, IHP SG13G2 under `PDK_ROOT=/opt/pdk`.

## What was run

1. `signoff sim signoff/dhs.toml endtap --corner tt`, then `--corner ss`, with a throw-away
   `benches/endtap.py` that copied `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the `SIGNOFF_*`, `PDK*`
   and `*SPICE*` variables, and `$SPICE_USERINIT_DIR/.spiceinit`, then exited 1.
2. A one-transistor deck (`XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u`, Vgs = Vds = 1.2 V, `op`) that
   includes the tool's tt header, run by `dhs.spice.run` in a fresh folder with the tool's
   `SPICE_USERINIT_DIR` set; the deck echoes whether `ng_nomodcheck` (set only by the tool's
   `.spiceinit`) is set. The same deck was run again in a folder with no `.spiceinit`.
3. The finished bench: `signoff sim signoff/dhs.toml endtap --corner tt` and `--corner ss`.

## What each holds

| | the tool's (command bench, tt) | ours (`dhs.spice`) |
|---|---|---|
| OSDI models | not in the header; in a `.spiceinit` in `$SPICE_USERINIT_DIR` (`build/signoff/dhs.sim.endtap/spice/`): `mosvar`, `psp103`, `psp103_nqs`, `r3_cmc`, paths spelled from `/opt/pdk/ihp-sg13g2` | `.spiceinit` in the run folder: `psp103`, `psp103_nqs`, `r3_cmc`, `mosvar`, paths spelled from `$PDK_ROOT/ihp-sg13g2` |
| other `.spiceinit` lines | `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`, `setcs sourcepath = ( $sourcepath '/work/main' )` | `set num_threads=1` |
| model libraries | `.lib` of `cornerMOSlv.lib mos_tt`, `cornerMOShv.lib mos_tt`, `cornerRES.lib res_typ`, `cornerCAP.lib cap_typ`, `cornerHBT.lib hbt_typ`, `cornerDIO.lib dio_tt`; `.include sg13g2_bondpad.lib` | `.lib cornerMOSlv.lib mos_tt` only |
| other lines | `.option seed=1`, `.temp 25`, `.param vdd=1.2` (ss: `mos_ss`, `dio_ss`, `.temp 125`, `.param vdd=1.08`) | `.temp 25`, `.param vdd=1.20` (ss 125 C 1.08 V, ff -40 C 1.32 V) |
| environment of the command | `PDK=ihp-sg13g2`, `SPICE_USERINIT_DIR` as above, `SIGNOFF_SEED` empty | none needed; `PDK` is not read |

## How they differ, and how they coexist

- The tool's header loads no OSDI model; its `.spiceinit` does, through `SPICE_USERINIT_DIR`.
- ngspice reads the `.spiceinit` of its working folder in place of the one in
  `SPICE_USERINIT_DIR`: run 2 printed `tool_spiceinit_not_read` with ours in the folder, and
  `tool_spiceinit_read` without it. So our `.spiceinit` in `$SIGNOFF_DIR` replaces the tool's and each
  OSDI file loads once. Both runs gave the same drain current, 401.1 uA.
- Under the tool, the bench includes `$SIGNOFF_HEADER` and not our corner header, so each model
  library loads once. Our corner header serves our own decks (tests, characterisation), where the
  tool's header does not exist.
- Our header loads only the low-voltage MOS library. A netlist with kit resistors, capacitors,
  diodes or HBTs needs more `.lib` lines than ours gives; the tool's header has them.
- The tool sets `PDK=ihp-sg13g2` for its commands, so the D2 failure (`PDK=sky130A`) does not show
  under the tool; it shows in our own runs, where `PDK=sky130A` on these machines.
- Our `.spiceinit` drops the tool's `ng_nomodcheck`, `norefvalue`, `numdgt=10` and `sourcepath`:
  the bench gives whole paths and prints with ngspice's default 7 digits.

## The bench's result (run 3)

`supply_leak_nA = 0` at tt (1.20 V, 25 C) and at ss (1.08 V, 125 C). The extracted netlist of
`dhs_endtap` holds one capacitor (0.706 fF, VDD to VSS) and no device, so there is no DC path in it.
The NWell-to-substrate junction between the ntap (VDD) and the ptap (VSS) is not in the extracted
netlist, so its leakage is not in this figure.
