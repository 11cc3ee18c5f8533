=============
Design review
=============

The shared design review of the architecture holds three sets of findings. The first review (findings D1 to D11) looked for faults in ordinary operation, in limits and
mode changes, and in the budgets. The second found three upset cases that the plan let through
(R1 to R3). The review of the change (findings A1 to A5) worked cases through the changed plan and
backed A1 and A2 with short ngspice runs of an ideal-driven DICE on the kit's models. Those runs
support the plan and are not sign-off. The review of the bank's budgets (findings B1 to B5 and
C1 to C5) came from probes of the landed latch and flop. Every fix is now part of the architecture,
which names each finding where it applies. Findings F1 to F5 came up while the flip-flop was built,
from its ngspice runs and from ``signoff``'s checks of its layout. Findings T1 to T3 came up with the
shared-column templates, from their template array and the column count. Findings K1 to K5 came up
with the clock driver, from its study and from its bench on the extracted cell. Finding W1 came from
writing the latch from a kit buffer, and P1 from striking stack nodes in pairs. Finding S1 came
from issue 33, a run of the kit's wide-line spacing rule outside ``signoff``.

The table gives each finding's failing case, its severity, its fix and the test or run that covers
it. Severity is high where the case loses or corrupts a stored word or fails sign-off, medium where
it breaks a time budget or a test, and low where a rule or limit had no effect. A row that waits
names the item of the architecture, section 14, that builds its test, and that part stands in
``signoff/pending`` until then. You can read that file to see what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The enable latch was open while CLK was high. A WE change just after a rising edge cut CK
       into a runt or raised it mid-phase, so D was written early.
     - high
     - The latch is transparent while CLK = 0 (G = !CLK from ``dhs_clkdrv_sp``) and holds WE for
       the whole high phase. WE has a setup and a hold against rising CLK.
     - Waits for item 6. The bank bench toggles WE 0.1 ns after every edge in both directions
       (rows ``bank_function`` and ``bank_clock_runts`` at tt, ss and ff).
   * - D2
     - The kit's ``.spiceinit`` spells its model paths from ``$PDK_ROOT/$PDK``, and ``$PDK`` is
       sky130A on these machines. No ``sg13_lv_nmos`` model loaded, so every deck failed.
     - high
     - Every run folder gets the project's own ``.spiceinit``, with the kit's OSDI paths spelled
       from ``$PDK_ROOT/ihp-sg13g2`` and one thread. ``$PDK`` is never read.
     - ``tests/test_spice.py`` runs a one-transistor deck through it with ``PDK=sky130A`` and with
       PDK unset. The report "ngspice set-up: the sign-off tool's header and ours" compares the
       header once with the one ``signoff`` writes.
   * - D3
     - The kit's stream map holds metals, vias and text only, and matches Metal1 pin on 8/0 and
       8/2. A loader that used the map alone failed on the first front-end layer or drew pins on
       the drawing layer.
     - high
     - Every layer is read by name and purpose from the kit's layer properties and checked against
       the stream map where both list it. A missing, doubled or disagreeing name is an error.
     - ``tests/test_tech.py`` refuses ``Metal9.drawing`` by name, a garbled ``.lyp`` and the kit
       ``nokit``, and reads ``Metal1.pin`` as 8/2.
   * - D4
     - Every ptap ties the one p-substrate, so two grounds for the bank extract as one net and the
       block's LVS fails.
     - high
     - VSS is one net. The quiet ground is its own metal path, star-joined to the block's VSS at
       the block's supply pin. VDD may be its own net because the NWell isolates it.
     - The rule is written in the slice template, section Rails and supply straps. The block's LVS
       waits for item 12.
   * - D5
     - Mirrored PMOS rows face each other across the ntap band only 0.72 to 0.9 um apart, so a
       pair split between the two halves could flip together at 1000 fC. The pair list had no
       source inside a ``signoff`` run.
     - high
     - Every drain of one net of a sensitive pair lies at least 2.0 um from every drain of the
       other. Each latch uses four x bands, every cell has a column budget, and each cell's pair
       list is committed beside its CDL.
     - ``dhs_latch_dice`` is drawn at 18 X in four x bands whose drain columns lie five
       columns apart. The spacing bench (``benches/spacing.py``) extracts each cell's layout with
       KLayout, compares it with the CDL and measures every pair of the cell's list: the latch's
       least is 2.105 um (X0/X1, X0/X2 and X2/X3), so ``latch_pair_spacing`` passes
       (``make spacing`` at commit 196c2e2, ``reports/spacing.md``, and ``signoff sim
       signoff/dhs.toml spacing`` at commit 816efbb).
       ``dhs_dffr_dice`` reads 0.960 um (S0/S3), so ``dffr_pair_spacing`` stands in
       ``signoff/pending`` until the flop's redraw (item 3d), and the flop is over its budget
       (F3). ``dhs_endtap`` meets its budget of 2 X (7.7112 um²). The pair lists
       ``dhs_latch_dice.pairs`` and ``dhs_dffr_dice.pairs`` are committed beside the CDL, written
       by ``make hardening``, and the rows ``latch_unlisted_pairs`` and ``dffr_unlisted_pairs``
       (max 0) of the strike bench pass at tt and ss.
   * - D6
     - Fault 3 narrowed a local boundary off the 0.51 um grid. The builder refused it, so the
       fault run crashed instead of failing a check.
     - medium
     - The fault keeps the outline on grid and moves the template's dummy GatPoly to 0.175 um from
       the next gate. The grid check covers outlines and origins.
     - ``tests/test_grid.py`` tests the grid check, and fault 4 (``template_off_grid``) is caught
       by the ``faults`` check of ``signoff``. Fault 3 is the ``[[fault]]`` ``local_boundary_gat`` in
       ``signoff/dhs.toml``. The faults check of ``signoff run signoff/dhs.toml`` (2026-12-19)
       saw its drc fail in ``dhs_latch_dice``. The latch of 18 X has no local boundary, and the
       template array ``dhs_mos_pairs``, which places every one-finger template before one, is
       the cell whose drc fails now, Gat.b among its rules (``signoff run signoff/dhs.toml`` at
       commit 41f73a3). The lvs half of fault 1 is the ``[[fault]]`` ``cut_cross_couple``, caught
       by lvs in the same runs. Its strike half,
       the ``[[fault]]`` ``cut_cross_couple_strike``, cannot be caught through ``signoff``: on a
       layout that fails lvs the tool hands the bench a netlist without the schematic's net names,
       so no storage node can be struck. It stands in ``signoff/pending`` as a ``tool:`` row, and
       ``tests/test_strike_fault.py`` strikes the latch's schematic with the same gate cut instead
       (2 single-node upsets at tt, least critical charge about 1 fC).
   * - D7
     - Characterisation alone took about 56 min on 2 cores, and a whole landing 105 to 115 min
       against a budget of 60.
     - medium
     - The budget is set on 2 cores and measured under ``taskset -c 0,1``. Each copy starts from
       ``.ic`` and runs about 2.5 ns, bisection takes 6 steps, and constraint tables shrink to
       2 × 2 if the time is still over.
     - The report "CI time, measured on 2 cores" holds the stage table, last measured with the
       strike benches (536 s in all, of which ``signoff run`` took 411 s, at commit e9e2aa5). The
       characterisation stage waits for item 4.
   * - D8
     - The strike study as written needed 2,760 transients a landing. The scan flop's deck alone
       took 69 min in one thread.
     - medium
     - Each node and pair gets one run at the 1000 fC ceiling. Bisection is kept for the kit's
       flop and the DFF-R pairs, and the PWL pulse's step cap is checked once against 1 ps.
     - ``benches/strike.py`` strikes every node and pair once at 1000 fC and bisects in 7 steps
       on a log scale only where a single node (or a flop's pair) flips. The latch bench runs 28
       transients a corner and the flop bench 248 and about 50 more for its pairs' bisection. The
       hardening report compares the step cap with a 1 ps run, and the CI time report holds the
       strike benches inside the ``signoff-dhs`` stage.
   * - D9
     - A characterised Liberty for ``dhs_bank8`` (about 370 devices) cost about 225 CPU-min, and
       ``signoff`` would have re-simulated every bit.
     - medium
     - The bank gets no characterised Liberty. Its own configuration of the analog kind runs the
       drawn checks, function and noise, and OpenSTA times its netlist from the cells' Liberty.
       ``write_timing_model`` gives the macro view.
     - Waits for item 6 (``signoff run signoff/dhs_bank.toml`` and the OpenSTA timing report).
   * - D10
     - The first layout issue held about 30 PCells, the slice, the rings and two cells, which is
       about 8 hours of work.
     - medium
     - The issues are cut as in the architecture, section 14. The first ends at ``dhs_endtap``
       and the CI skeleton.
     - Item 1 ended at ``dhs_endtap`` and the CI skeleton, and CI runs
       ``signoff run signoff/dhs.toml`` on it. Every later item lands through ``signoff run``.
   * - D11
     - The TMR noise limits (0.5 and 0.6) were looser than the row limits times three, so they
       never bound.
     - low
     - The limits are tightened to 0.33 and 0.5, consistent with the row limits.
     - Waits for item 7 (locked rows ``noise_peak_vs_tmr`` and ``noise_charge_vs_tmr``).
   * - R1
     - With WE = 0 held, CLK = 1 and D ≠ Q, a 1000 fC strike on the node that drives the enable
       latch's output holds it wrong for about 0.2 ns. CK pulses and every slave takes D, while
       the latch itself keeps its state and counts no upset.
     - high
     - The latch brings out two like-valued outputs (Q0 = !X1 and Q1 = !X3, each from its own
       inverter). Each copy of ``dhs_clkdrv_sp`` combines them in a C-element ahead of the clock
       AND, so its enable changes only when both agree.
     - ``dhs_latch_dice`` has the two outputs, and its ``logic`` check passes at tt and ss
       (``signoff run signoff/dhs.toml``, 2026-12-19). Each copy of ``dhs_clkdrv_sp`` has its
       C-element ahead of the NAND, and the extracted driver's ``logic`` check, which holds EN0
       and EN1 apart with the clock low and high, passes at tt and ss (``signoff run
       signoff/dhs.toml``, 2026-12-20). The bank strike row ``strike_enable_latch`` (max 0) waits
       for item 6.
   * - R2
     - A 1000 fC strike on the CK driver raises CK for about 0.15 ns while the bank idles, and
       every slave opens onto a master that holds D. A low pulse on one shared RESET_B clears
       every latch.
     - high
     - Clock and reset come in two independently driven copies. Each copy reaches one DICE node,
       not two (copy 0 reaches X0, copy 1 reaches X2), as A1 found. A write or a clear needs both
       copies, and a glitch on one is undone by the other three nodes.
     - ``dhs_clkdrv_sp`` holds two copies that share only the inputs CLK, EN0 and EN1, each with
       its own CLK stage, C-element, NAND, window and phase drivers (its CDL, and its ``lvs`` in
       ``signoff run signoff/dhs.toml``, 2026-12-20). ``reports/clock-driver.md`` shows no lost
       write and no race with 30 ps between the copies at tt, ss and ff on the schematic driver.
       The bank bench row ``strike_shared_nets`` (max 0, on the cut-down bank) waits for item 6.
   * - R3
     - While CK = 1 the slave is open. A strike on a master node just before CK falls drives two
       like-valued slave nodes wrong together, and the slave closes on them before the master
       recovers.
     - high
     - One master node reaches one slave node, through a clocked inverter (S0 ← !M1 on copy 0,
       S2 ← !M3 on copy 1, see A2). The strike bench also strikes every master node 0.1 ns before
       each closing clock edge.
     - The strike bench ``strike_dffr`` strikes each master node at 1000 fC 0.1 ns before CK
       rises and each slave node 0.1 ns before CK falls, both data values. Row
       ``dffr_edge_strike_upsets`` (max 0) passes at tt and ss with 0 of 16 runs upset
       (``signoff run signoff/dhs.toml``, 2026-12-20, and the hardening report).
   * - A1
     - Each copy reached two neighbouring DICE nodes (X0 and X1, X2 and X3). Forcing such a pair
       writes the cell in one data direction, so one glitching clock, G or reset copy wrote or
       cleared every bit that way.
     - high
     - Access is only through the like-valued pair, one node per copy (copy 0 reaches X0, copy 1
       reaches X2). X1 and X3 have no access device. RESET0_B forces X0 and RESET1_B forces X2.
     - The bench rows ``latch_a1_single_copy`` (0 changed states) and ``latch_a1_both_copies``
       (2 writes of 2) pass at tt and ss on the extracted latch, and its ``logic`` check passes
       (``signoff run signoff/dhs.toml``, 2026-12-19). For the flop, the bench ``dffr_a1`` counts
       0 changed states over one clock copy alone (150 ps and 1 ns) and one reset copy alone
       (1 ns), 2 of 2 writes with both clock copies and 2 of 2 clears with both resets (clock low
       and clock high), at tt and ss on the extracted flop (rows ``dffr_a1_single_copy``,
       ``dffr_a1_both_copies``, ``dffr_a1_both_resets`` of the same run). The bank strike rows wait
       for item 6.
   * - A2
     - Master node Xi fed slave node Xi through a transmission gate, so the transfer was a fight
       between two equal latches. No size that was tried wrote at tt, ss and ff alike.
     - high
     - Clocked inverters write the slave from master nodes (S0 ← !M1 on copy 0, S2 ← !M3 on
       copy 1), so each slave node is written by a driver.
     - The ``logic`` check of the extracted ``dhs_dffr_dice`` passes at tt and ss, and the bench
       ``dffr_a1`` counts both writes there (``signoff run signoff/dhs.toml``, 2026-12-19).
       ``reports/dffr-transfer.md`` gives the shortest clock pulse that transfers at ss (see F5).
       The bank function rows wait for item 6.
   * - A3
     - Nothing kept the two copies apart. CK0's drain could face CK1's across the ntap band
       0.72 um away, so one strike glitched both copies and wrote the word.
     - high
     - Copy nets are sensitive pairs, with every drain of one copy's net at least 2.0 um from the
       other copy's, and the pair lists hold them. The clock driver's copies sit side by side, and
       the block's two reset drivers are placed at least 2.0 um apart.
     - The latch's pair list holds its copy nets Q0/Q1 beside its storage pairs (``make
       hardening``). ``dhs_clkdrv_sp.pairs`` lists all 27 copy-net pairs of the driver that have
       diffusion. Its copies sit side by side with three columns between them, and the least
       distance between the diffusions of a net and its twin is 2.550 um (CB0/CB1 and CD0/CD1),
       read from ``build/gds/dhs_clkdrv_sp.gds`` by a KLayout net extraction compared with the
       CDL, on 2026-12-20. The spacing bench now measures it on every run, with the project row
       ``clkdrv_pair_spacing`` (min 2.0 um), and reads the latch's Q0/Q1 at 6.120 um
       (``make spacing`` at commit 196c2e2). The distance between the block's
       reset drivers waits for item 12.
   * - A4
     - The bank strike bench as planned needed about 170 to 180 full-bank transients, which took
       34 to 105 min on 2 cores by itself.
     - medium
     - The strikes run on a cut-down bank, about 2.5 ns a run. It holds the enable latch, the
       clock driver and the two flops nearest it, one in each data direction, and the other six
       flops as extracted load.
     - Waits for item 6. The bank strike stage is measured in the CI time report before the bank
       lands.
   * - A5
     - An enable flop built as Q ← E ? D : Q with a hold multiplexer let a strike on the slave
       node that drives Q, 0.1 ns before CK rises, reach the open master, which stored it.
       Strikes at a steady clock level miss this.
     - high
     - E gates the master's access on each copy, and no hold multiplexer feeds Q back. Every flop
       is also struck before each closing clock edge.
     - For ``dhs_dffr_dice``, row ``dffr_edge_strike_upsets`` passes at tt and ss (see R3). The
       enable and scan flops and their edge strikes come with items 8 to 10.
   * - B1
     - Two 100 fC strikes flipped each DICE latch through its like-valued pairs and through two of
       its four neighbouring pairs in each stored value, while the neighbouring pairs were drawn
       0.96 to 1.085 um apart.
     - high
     - All six pairs of each latch are held to 2.0 um, not only the like-valued ones, and each
       cell's pair list is committed beside its CDL.
     - The pair strikes of ``benches/strike.py`` at 1000 fC on the extracted cells find the same
       at tt and ss. In ``dhs_latch_dice`` X0/X2 and X1/X3 flip in both values, X0/X1 and X2/X3
       with 0 stored, X0/X3 and X1/X2 with 1 stored. In ``dhs_dffr_dice`` the six pairs of each
       latch flip in the same pattern, with the least pair charge 6.4 fC at tt and 5.2 fC at ss,
       and no pair across master and slave flips (hardening report, ``make hardening``, and
       ``signoff run signoff/dhs.toml``, 2026-12-20), and again on the 18 X latch (``make
       hardening`` at commit 196c2e2). The spacing bench reads every pair of the
       redrawn latch at 2.105 um or more, so ``latch_pair_spacing`` passes, and the flop's
       neighbouring pairs at 0.960 to 1.085 um, so ``dffr_pair_spacing`` waits for item 3d
       (``make spacing`` at commit 196c2e2, ``reports/spacing.md``).
   * - B2
     - Eight flops with stand-in drivers built from kit inverters drew 803 to 840 fC on a rising
       write edge against the kit row's 267.6 fC (ratio 3.0, locked 1.5). The phase nets alone
       took 327 fC, because each phase pin is about 13.3 fF against the kit clock pin's 3.3 fF.
     - high
     - A charge budget per edge (architecture, section 7a), phase pins of at most 9 fF, a phase
       never on the track beside its complement, and charge recycling in the clock driver.
     - Waits for item 3b (the clock driver and its charge), item 3d (the charge study of the
       bank's parts) and item 7 (the noise bench rows).
   * - B3
     - At 30 X the flop leaves the bank at no less than 277 X, against the 259 X that its locked
       1000 um² allows.
     - high
     - A column budget for the bank as a whole. The clock driver is drawn first and its width sets
       the flop's.
     - ``signoff``'s area figure of each cell. The flop's overrun of its column budget stands in
       ``signoff/pending`` (``plan:budget:dhs_dffr_dice``), and the bank's area goal waits for
       item 6.
   * - B4
     - With every MOS template keeping its own contact columns, the 46-device flop counts to at
       least 25 X with 0.97 um writers in one finger and 27 X with 1.0 um writers in two. A
       randomised placement that met every separation rule reached only 28 X and 30 X, unrouted.
     - medium
     - Templates that share a contacted source/drain column (item 2b): ``mos_nf1`` with a shared
       side (two fingers on one net in three columns, not four), ``mos_nf1`` and
       ``mos_nf2_split`` with gate contacts on the gate line, 0.51 um apart, and ``mos_nf2_split``
       (two gates of their own over one middle contact). The builder refuses a pair of templates
       that cannot meet. The latch, the driver and the flop are then drawn on them (items 3b to 3d).
     - Every ordered pair that the builder accepts stands in ``dhs_mos_pairs``, which passes
       ``signoff``'s drc, lvs, pex and lef and its drive rows (clean-clone CI run at 05bb403,
       ``reports/ci-time.md``). The count on the new templates (``reports/columns.md``,
       ``make columns``): the latch 18 X (its lower bound, so exact), the 46-device flop 21 X found
       (lower bound 18 X), both unrouted.
   * - B5
     - With both reset copies low, D = 1 and the clock low, the extracted flop drew 188 uA from VDD
       at tt, because each clear PMOS holds its master node high against the open transmission
       gate. Eight flops held in reset would burn 1.8 mW on the quiet supply.
     - high
     - The redrawn flop has no path from VDD to VSS in any reset state, and a bench row bounds the
       reset-held current against the cell's own leakage.
     - Waits for item 3d (the flop's redraw and its reset-current row).
   * - C1
     - A phase pin of 5 fF cannot be reached, because a Metal3 phase track has a neighbour on both
       sides (about 5.9 fF across 27 X before any gate). With the pins at 9.3 fF, the worst rising
       edge came to about 473 fC against 400.
     - high
     - Phase pins are budgeted at 9 fF, and the clock driver recycles charge between CK_k and
       CK_k_N at every edge.
     - ``dhs_clkdrv_sp`` recycles through a switch of one NMOS and one PMOS while its drivers let
       go. ``reports/clock-driver.md`` (``make clock-driver``) gives the charge with and without
       recycling at tt, ss and ff on the schematic driver. On the extracted driver the ``clkdrv``
       bench reads 408.7 fC on a rising edge and 443.1 fC on a falling one at tt, against the
       driver's share of 140 and 119 fC (see K3). The charge study of the bank's parts waits for
       item 3d (``reports/charge.md``), and the noise bench for item 7.
   * - C2
     - Cutting the slave's ring PMOS (F5) speeds only the write of a 1. For D = 0 the writer pulls
       S0 and S2 up against no fight, so the least clock-high width at ss stayed at 306 ps against
       the target of 172.5 ps.
     - medium
     - Both fixes: the cut-off for D = 1, and the writer's PMOS stack at 1.0 um for D = 0, with
       their gates counted in the 9 fF phase pins.
     - Waits for item 3d (the least clock-high width of the redrawn flop at ss, beside the kit's,
       on extracted netlists).
   * - C3
     - The clock driver cannot fit 20 X, because kit cell widths put one copy at 12.5 um of row at
       least. The bank came to 264 to 268 X against 259.
     - medium
     - The driver is drawn first and its width sets the flop's. The first split is 31 X for the
       driver, 19 X for the latch, 25 X for the flop and 2 × 2 X for the endtaps (254 X).
     - ``signoff``'s area figure of each cell, and the bank's column budget row in
       ``signoff/pending`` while it is over. The driver is drawn at 79 X (304.59 um², ``signoff
       run signoff/dhs.toml``, 2026-12-20), so the budget row stands (see K4).
   * - C4
     - The falling edge had no budget. Read edge by edge, the locked rows hold it to 135 fC and
       1.15 mA, and the plan's own shares gave 152 fC.
     - medium
     - The budget holds both readings (rising at most 400 fC and 1.95 mA, falling at most 135 fC
       and 1.15 mA). The noise bench prints the locked figure and each edge's own ratio beside it.
     - Waits for item 3d (the charge study) and item 7 (the noise bench).
   * - C5
     - The issue order drew the latch and the flop to widths and pin loads that the clock driver
       and the recycling decision would change afterwards.
     - low
     - The order is the hardening study with its pair lists, the clock driver with recycling, the
       spacing bench and the latch, the flop to what is left, then characterisation.
     - The architecture, section 14. The hardening study (item 5) landed first, with the pair
       lists that the redraws must keep apart.
   * - F1
     - Clocked inverters alone could not write the slave. Writing a 1 into S0 and S2 fights each
       node's ring NMOS (0.30 um) through a stack of two PMOS. On the schematic with the ring at
       0.30/0.30 um, the write of a 1 failed at tt, ss and ff with the PMOS stack at 0.74 um, and
       at tt with 0.97 um, the widest finger of the row.
     - high
     - The pull-down of S0 runs through an NMOS gated by CK0_N, and that of S2 through one gated
       by CK1_N, so a node that its copy writes has no pull-down fighting the write. A copy that
       opens alone still reaches only its own node, which the other three restore.
     - The bench ``dffr_a1`` counts both writes on the extracted flop at tt and ss
       (``signoff run signoff/dhs.toml``, 2026-12-19). ``reports/dffr-transfer.md`` shows the
       transfer at ss on the schematic and on the extracted flop (see F5).
   * - F2
     - A clear by NMOS to VSS needs an active-high clear, so each copy needed an inverter from
       RESETk_B, and its output was one more pair of copy nets to route and keep 2.0 um apart.
     - low
     - The clears are PMOS to VDD on RESETk_B itself (M0 and S0 for copy 0, M2 and S2 for
       copy 1), and the latches store D inverted. Each copy has its own data inverter ahead of its
       transmission gate, so D drives only gates, and Q = !S2.
     - The bench ``dffr_a1`` on the extracted flop at tt and ss (``signoff run
       signoff/dhs.toml``, 2026-12-19): both copies clear with the clock low and with it high
       (where the master must flip too), and one copy alone changes nothing. The same bench on the
       schematic gives the same counts at ff.
   * - F3
     - The flop does not fit its column budget. The six bank tracks leave four of the ten Metal3
       tracks clear of the supply straps (3 to 7 and 11 to 15) for the flop's own nets, and
       like-valued nodes whose PMOS face each other across the ntap band (0.96 um apart) need five
       columns between their drains. The first floorplan (copy 0 below, copy 1 above, each latch
       mirrored about its own axis) took 32 X, 123.38 um², over the area goal of 118.4 um².
     - medium
     - The slave's halves are drawn apart instead of mirrored: S0's PMOS drains lie in columns 1
       to 5 and S2's in 10 to 14, and each clear sits beside its node's ring PMOS and writer. The
       flop is 30 X (115.67 um²) and meets the area goal. It is still over the budget of 27 X,
       which stands in ``signoff/pending``.
     - ``signoff run signoff/dhs.toml`` (figure ``dhs_dffr_dice.area_um2``, 2026-12-19).
   * - F4
     - The data inverter and transmission gate could not write the master against its ring. With
       the ring at 0.30/0.30 um, M0 stopped at 0.31 V on a write of a 1 in the extracted flop at tt,
       so the flop kept its old value. The schematic bench missed this, because it starts the
       master on its new value.
     - high
     - While the master is open, M0 and M2 are cut off from both ring devices by an NMOS on their
       copy's CK and a PMOS on its CK_N, in series with the ring devices.
     - The ``logic`` check of the extracted flop at tt and ss (``signoff run signoff/dhs.toml``,
       2026-12-19), which failed 3 of 15 steps before the change.
   * - F5
     - The slave still fights its ring PMOS when it takes a 1, so at ss the extracted flop takes a
       1 from a clock pulse of both copies of 500 ps but not of 300 ps. With the clocked inverters
       at half width it fails even with 1 ns.
     - medium
     - None yet. Cutting S0 and S2 off from their ring PMOS while the slave is open, as the master
       does, would remove the fight.
     - ``reports/dffr-transfer.md``. Minimum pulse width comes with the Liberty of item 4.
   * - T1
     - The clock driver's draft device list (``benches/columns/dhs_clkdrv_sp.cdl``, drivers of about
       a kit ``inv_2``) splits into 208 fingers of at most 0.70 um (NMOS) and 0.97 um (PMOS), so it
       cannot fit its 31 X budget. Its device count alone gives at least 55 X, and the count found
       59 X.
     - medium
     - None yet. Item 3b sizes the driver for the peak. At the counted widths the bank comes to
       59 + 18 + 2 × 2 + 8 × 21 = 249 X, under the 259 X that its locked area allows, so the split
       between the cells moves before the locked goal does.
     - ``reports/columns.md``. ``plan:budget:dhs_clkdrv_sp`` stands in ``signoff/pending``.
   * - T2
     - ``mos_tap`` in a 0.30 um row drew 0.09 um² of Activ (Act.d asks 0.122), and in an NMOS row
       its pSD island was 0.13 um² (pSD.k 0.25) and 0.27 um from the ptap band's pSD (pSD.b 0.31).
       No cell used the template, so no check had judged it.
     - low
     - The tap widens its Activ to Act.d's area, and in an NMOS row its pSD runs down to the rail
       line, where it joins the band's.
     - ``signoff``'s drc of ``dhs_mos_pairs``, which holds the tap at both widths of both rows.
   * - T3
     - Where a finger shares a narrower neighbour's contact column, its Activ must run Act.c
       (0.23 um) beyond its gate. That brought it 0.065 um from the GatPoly of a gate contact on the
       neighbour's first gate line (Gat.d 0.07, Cnt.e 0.14). A dummy's Metal1 came 0.045 um from a
       gate contact on a shared side (M1.b 0.18). Both were found by the kit's DRC on the array's
       first draw.
     - medium
     - The builder refuses both pairs by name: each template side states how far its GatPoly,
       Metal1 and diffusion reach, and abutting sides keep Gat.b, M1.b and Gat.d.
     - ``tests/test_grid.py``, ``tests/test_primitives.py``, and the drc of ``dhs_mos_pairs``.
   * - K1
     - The first window gate of ``dhs_clkdrv_sp``, SB_k = !(A_k.X_k + N_k.AD_k), closed when X_k
       fell, one stage before AD_k followed. CK_k_N's driver was then enabled for one stage on its
       old input, so it pushed CK_k_N back towards its old level, drew supply charge and delayed
       the crossing. The study found it from the waveforms of S_k and the phases.
     - medium
     - SB_k = !(A_k.ADN_k + N_k.AD_k) with ADN_k = !AD_k, so the window closes only after both
       drivers' inputs have settled.
     - The ``clkdrv`` bench on the extracted driver before and after the change (``signoff run
       signoff/dhs.toml`` at d17c5fb and at 1300b5b): the rising edge's charge fell from 462.2 to 408.7 fC at tt
       and from 412.2 to 363.0 fC at ss, and the copy skew from 41 to 21 ps at tt.
   * - K2
     - With eight extracted flops as load, the 50 % crossings of CK_k and CK_k_N lie 83.8 ps
       apart at tt and 119.6 ps at ss on the extracted driver, against the locked 25 ps. The
       rising edge stays within 31 ps, but the falling edge's gap is bimodal: after the join both
       phases sit near mid-rail with little slope, so the order of the two crossings follows small
       differences. With the CK pull-down at 0.40 um instead of 0.50 um (a width change on the
       extracted netlist, a one-off run that is not kept) the two copies, alike but for their
       wiring, gave -53 and +55 ps at ss. The gap also follows the data: the eight masters all
       flip as the clock falls, and the falling edge with D = 1 gives 83 ps at tt and
       108 to 120 ps at ss, the one with D = 0 gives 27 to 34 ps and 34 to 45 ps (the
       ``clkdrv`` bench's waveforms in the run at 1300b5b).
     - high
     - None yet. A shorter window does not cure it: with the delay line cut to one inverter, the
       schematic driver with the same load still gave +42 ps at tt with the CK pull-down at
       0.50 um and -55 ps at 0.40 um (one-off runs that are not kept). That points to the flops'
       own switching as CK falls, rather than the join, as what decides the order, so the drivers
       must move the phases through mid-rail faster than the load can push back. Stronger drivers
       alone made it worse (5 and 6 fingers a stack: worst gaps of 55 to 117 ps, also one-off
       runs), because their gates slow S_k and SB_k, and S_k follows SB_k by one inverter. The
       pull-up and pull-down enables must switch together first. The driver draws 0.86 mA at its
       peak against the bank's 1.95 mA, which leaves room for stronger drivers after that.
     - Row ``clock_phase_skew`` in ``signoff/pending``, with the ``clkdrv`` bench's figures.
   * - K3
     - The driver with its load draws 408.7 fC from its supply on a rising edge and 443.1 fC on a
       falling one at tt (extracted), against its share of 140 and 119 fC. The flop's phase pins
       are about 13.3 fF each, not the 9 fF of the budget, the driver's own wiring is 134 fF
       (``signoff``'s pex figure), and the join brings the phases only part of the way to
       mid-rail before the drivers take over.
     - high
     - None yet. The flop's redraw (item 3d) lowers the pins, and a narrower driver shortens its
       wiring.
     - Rows ``clkdrv_charge_rise`` and ``clkdrv_charge_fall`` in ``signoff/pending``.
   * - K4
     - ``dhs_clkdrv_sp`` is drawn at 79 X, against the 31 X of the first split. The upper half of
       each copy is full at 37 columns, while the lower half uses 29, because the phase tracks of
       the flop (CK_k on track 5, CK_k_N on track 4) and CLK leave too few Metal3 tracks in the
       lower half to move a block down. With it the flops have 19.6 X each at the bank's 259 X.
     - high
     - None yet. Moving part of each copy into the lower half would bring it to about 65 X, and a
       driver sized for the redrawn flop's 9 fF pins needs fewer fingers.
     - ``signoff``'s area figure ``dhs_clkdrv_sp.area_um2`` (304.59 um²), and
       ``plan:budget:dhs_clkdrv_sp`` in ``signoff/pending``.
   * - K5
     - Copy 1 is the mirror image of copy 0, so copy 0's phases cross the whole cell on Metal3 to
       reach the flops on the right and copy 1's do not. CK0 and CK1 cross 20.6 ps apart at tt and
       34.9 ps at ss on the extracted driver, beyond the 30 ps between the copies that the study
       covered.
     - medium
     - None yet. Both copies' phases must see the same wiring, for example with each copy in its
       own half of the cell.
     - The ``clkdrv`` bench's ``copy_skew_ps`` (``signoff run signoff/dhs.toml`` at 1300b5b), and
       ``plan:clkdrv:copy_skew`` in ``signoff/pending``.
   * - W1
     - A 1 on D from ``sg13g2_buf_1`` stalled X0 and X2 against MN0 and MN2: never written at tt
       and ss, nor at ff below 125 C.
     - high
     - MN0C and MN2C (gates G0_N, G1_N) cut those pull-downs from VSS while their copy writes.
     - Row ``latch_write_missed``.
   * - P1
     - Stack nodes were struck alone only. G0, G2, F0, F2 pulled down or H0, H2 pushed up, with a
       node of their latch, flip the flop: 15 unlisted pairs. The latch's N0, N2 add four.
     - high
     - Struck in pairs; the pair lists hold those that flip.
     - Rows ``dffr_unlisted_pairs``, ``latch_unlisted_pairs``.
   * - S1
     - The Metal1 that joins ``mos_dummy``'s columns, 1.18 um wide, began at the Activ's low edge,
       0.195 um from the NMOS row's VSS rail, and the array's straps below it 0.18 um: 142 runs
       of 1.18 um in ``dhs_mos_pairs`` broke M1.e (0.22 um beside a line wider than 0.3 um over
       more than 1.0 um). The kit's deck in ``signoff``'s drc measures each facing edge alone, and
       the steps of 0.015 um cut the run into pieces shorter than 1.0 um, so it passed.
     - high
     - The joining Metal1 starts M1.e from the rail; only the one-column contact straps come
       nearer. No cell but the array uses the dummy.
     - ``make wide-space`` on every cell, its tests, the fault ``dummy_metal_near_rail``, and
       ``tests/test_primitives.py``. ``plan:drc:wide_space_runs`` stands in ``signoff/pending``.
