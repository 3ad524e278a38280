Design review
=============

The plan was reviewed before any design work, and a second review of the plan found six more
cases. Each finding is kept here with the failing case, its severity, the fix, and the test or run
that covers it. A finding whose part is not built yet says so, and its part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A ladder sized by Elmore delay passes with one pi section; a 2 mm, 0.14 um sky130 met1 wire
       as one section is 8.7 % low in 50 % delay and 22 % high in slew.
     - high
     - Size N on the far end's 50 % delay and 20-80 % slew within 0.5 % of a 1000-section ladder.
     - ``test_wire``: "2 mm of 0.14 um met1 on sky130 takes more than one section" (8, with 7 at
       +0.518 % on the slew), and the comparison with Magic's extraction, whose stages take the
       8-section ladder of the fitted figures (``reports/extraction-KIT.md``).
   * - R2
     - A chain-stage model never held to a real ring; at 161 stages a 0.1 % offset is about 2 mV.
     - high
     - td_typ from a full ring at zero shift or the die average, and one gated full 21-stage ring
       per kit entered as frequencies.
     - ``shift-lens estimate`` takes a ring path's td_typ from the zero-shift ring of its cell and
       length (``results/KIT/tt/rings.csv``). The ring gate in ``shift-lens recovery --sample``
       simulates the 21-stage rings of nand4_1 and nor3_1 at (30, -20) mV, enters them as
       frequencies and must recover both shifts within 2 mV (see S1 for its figures). The ring
       against the chain model is reported per cell and length in ``reports/rings-KIT.md``.
   * - R3
     - SG13G2 transitions planned as 10-90 %, while both kits' Liberty declares 20-80 % with derate 1.
     - high
     - 50 % delay and 20-80 % slew with derate 1 on both kits.
     - ``shift-lens liberty`` reads the thresholds, derate and units from the kit's own Liberty of
       the corner at run time, measures by them, reads its written header back and fails when any
       differs (``header_mismatches``). ``test_liberty``: "write_liberty: each kit's tt header is
       written unchanged" (both kits, and one changed threshold gives its line) and "read_liberty_header:
       a header without thresholds fails naming each". Signoff's arcs and reference checks judge
       the written tables by the library's thresholds (``reports/liberty-KIT.md``), and the planted
       fault ``transition_10_90.patch`` must fail the arcs check on both kits.
   * - R4
     - A nand4_1 ring of 21 cells plus the nand2_1 enable latches; scaled counts had no parity rule.
     - high
     - Ring length counts the enable, inverting cells need odd N, counts round to the cell's
       parity, an even ring is refused.
     - ``check_ring`` refuses a ring whose inversions (one a monitor cell that inverts, and the
       enable) are even, naming the cell, the length and the count, before any deck is written.
       ``test_rings``: "a ring of an inverting cell with an even number of inversions is refused"
       (nand4_1 at 20 refused, at 21 accepted, a non-inverting buf_1 at 20 accepted). Rounding of
       scaled counts rounds to the nearest odd count with a floor of 21 (``test_scaling``: "the
       parity of every rounded length").
   * - R5
     - Naive nnmos and ppmos lack headroom (0.6 V of 1.2 V on SG13G2, 1.19 V of 1.8 V on sky130).
     - high
     - Topology from a DC level sweep at the slow corner and +40 mV with 0.2 V headroom; accepted
       by the pair's condition number. The DC sweep gave way to a transient run (S6).
     - The headroom run (S6) rejected the reference's form on both kits, and the boost forms
       were kept. ``reports/rank-KIT.md``: (nnmos_boost, ppmos_boost) ranks first of the 21
       pairs on both kits. The planted fault ``tests/faults/nnmos_length_KIT.patch`` doubles
       the pull-down's length in a copy, and the fresh nnmos sample of the recovery gate must
       then miss its committed table by more than the pair's noise bound.
   * - R6
     - CI could not finish: the recovery gate over three pairs needed about 400 points a corner.
     - high
     - Gates on committed tables with a fresh fixed sample; spec rows at tt only; budgets count
       points.
     - The committed tables in ``results/`` and the sample of 11 points a kit in
       ``shift-lens recovery --sample``; the spec rows carry ``corners = ["tt"]``. The CI time is
       in the README with its run.
   * - R7
     - Benches started a full pool inside signoff; C++ faults rebuilt in a copied CMake tree.
     - medium
     - Benches run one job; C++ faults configure a fresh folder in the copy through ccache.
     - The benches in ``signoff/*.toml`` pass ``--jobs 1``; the fault's build
       (``tests/faults/build.sh``) configures ``build-fault`` through ccache with the base folder
       set to the copy's root. Signoff's faults check runs it on both kits.
   * - R8
     - Halving the time step only shows its bias; the solve amplifies jitter by the condition
       number.
     - medium
     - Options chosen by the measured bound (cond times off-grid residual over the norm of S)
       under 1 mV, for (nand4_1, nor3_1) on each kit.
     - ``shift-lens tolerance`` and its reports ``reports/tolerance-sky130.md`` and
       ``reports/tolerance-sg13g2.md``; ``test_delays`` checks the bound against a hand
       calculation and the choice with unequal costs in both orders.
   * - R9
     - A full characterisation came to 2.6 to 2.9 h on 8 cores against a stated 2.
     - medium
     - 97-point wire surfaces, 161-stage rings only for gated pairs, a 3-hour budget.
     - Not measurable until every part exists (``plan:full-run``). The tables of this step took
       the times given in the tolerance reports.
   * - R10
     - Under Slurm a node with other files stores results under the submitter's key; lost tasks
       leave no failure.
     - medium
     - Each task recomputes its key and refuses a mismatch; the submitter checks sacct.
     - Not built yet (``plan:slurm``). The local pool's key already covers the deck, the
       ``.spiceinit``, ``ngspice -v`` and every included and OSDI file (``test_cache``).
   * - R11
     - The shipped-Liberty comparison was capped at 20 %, below the kit tables' own offset.
     - medium
     - Report the shipped comparison with the kit's offset, and gate only the project's Liberty.
     - Not built yet (``plan:timing``).

Second review
-------------

The six cases were found by reading the plan. Each was checked by the shortest run that shows
it, or by arithmetic where no part exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - td_typ taken from the die average removes the shift that the dies share: dies at +20, +30
       and +40 mV read about -10, 0 and +10 mV, and a single die reads exactly zero.
     - high
     - ``shift-lens estimate`` takes the simulated zero-shift delay by default (absolute shifts).
       ``--typical die-average`` labels its output as relative shifts and refuses a file of one
       die. Liberty for an estimated die, when built, must take absolute shifts.
     - Shown on sky130 with ``shift-lens chip`` at dVtn = +20, +30 and +40 mV: against their
       average the dies read -11.4, -0.2 and +11.0 mV, against the simulated zero-shift delay
       19.9, 29.9 and 40.0 mV (runs of 2026-12-20 on the committed tables). ``test_estimate`` holds the same case on synthetic surfaces and
       the refusal of a single die.
   * - 2
     - Low-threshold devices in nnmos or ppmos measure another implant's shift, so a die whose
       standard nMOS sits at +30 mV reads near zero.
     - high
     - The devices that set the delay of nnmos and ppmos must be of the threshold types used in
       the kit's standard cells; a boosted gate drive is the candidate where headroom is short.
     - The kit loader refuses an own cell that holds a device outside the kit's ``[transistors]``
       lists (the standard cells' types) or an element that is not a transistor, naming the
       instance and its type. Every nnmos and ppmos candidate on both kits passes it, and the
       kept boost cells use only ``nfet_01v8`` and ``pfet_01v8_hvt`` (sky130) and
       ``sg13_lv_nmos`` and ``sg13_lv_pmos`` (SG13G2). ``test_kit``: "an own cell with a device
       outside the standard cells' types is refused by name"; ``test_headroom`` refuses the same
       for a headroom candidate.
   * - 3
     - In a non-inverting ring one edge's lap is not half the period; a surface fitted to one
       edge reads about twice the shift.
     - high
     - Each stage's surface is the mean of its rising-input and falling-input delays; open paths
       get a surface for each edge.
     - Already so for chains: the stage delay is the mean of a rising and a falling span of four
       stages, and the tables keep each output edge's delay as well. The gated full non-inverting
       ring waits for those cells (``plan:rings:non-inverting``).
   * - 4
     - With fits from -40 to +40 mV the sweep's edge points lie on the fitted range's edge, so a
       small fit error puts them outside it and gives no estimate.
     - high
     - Fit over levels of -50, -40, -20, 0, 20, 40 and 50 mV in each threshold (49 points) and
       set the range limit at 50 mV. An estimate of a sweep point beyond 50 mV is more than
       10 mV off, which is a miss in any case. In a trial run of 2026-12-20, fits out to 60 mV
       gave three times the off-grid residual of fits to 40 mV and put the sky130 noise bound at
       1.18 mV, over its 1 mV limit; fits out to 50 mV give 0.66 mV.
     - On the trial tables of 2026-12-20 with a 25-point fit, 14 of the 16 edge points on sky130
       and 12 of 16 on SG13G2 landed outside +-40 mV (no estimate). The recovery gate now solves
       every sweep point, edges included, on both kits.
   * - 5
     - No gate checks the estimated R and C shifts, so a swapped or unscaled dR and dC passes.
     - high
     - Gate a four-path set of full wired rings at zero shift and at an off-grid shift with
       unequal dR and dC, held to 2 mV and 1 %.
     - Not built yet; the gate stands in ``plan:wire-columns``.
   * - 6
     - A gate passes on committed delays from an older cell or deck, because nothing ties a table
       to the present deck.
     - high
     - Each table records the SHA-256 key of every deck that made it (deck text, ``.spiceinit``,
       ``ngspice -v`` and every included file). CI renders the decks without simulating them and
       fails on any mismatch.
     - ``shift-lens tables`` in the test command; ``test_estimate`` checks that a changed and a
       missing deck key are found stale.

Review of the first build's changes to the plan
-----------------------------------------------

The first build changed the plan in four places: the fit grid reaches 50 mV (second review,
case 4), the gate runs on 160-stage chain paths until full rings exist, the estimate takes a
simulated zero-shift delay unless told to use a die average (case 1), and tables carry their decks'
keys (case 6). A reviewer who got only the requirements and these changes refitted the committed
tables of 2026-12-20 and raised six findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The fitted range ends at the outer fit level, so 20 of the 24 points on the 50 mV rows on
       sky130 and 23 of 24 on SG13G2 land up to 0.33 mV outside it.
     - high
     - The 50 mV rows are fit points only. Recovery, the sweep and the CI sample take points
       within 40 mV, whose estimates stay at least 10 mV inside the range.
     - ``table_chips`` and ``sample_points`` draw from the 5 x 5 sweep grid and the off-grid
       points; the README's point table says which points serve which use.
   * - F2
     - With the columns of S swapped, Levenberg-Marquardt may stall on its step test and report
       estimates with residuals of hundreds of ps.
     - medium
     - Already handled: a square set converges only when every path residual is within 1e-10 of
       the largest delay.
     - Signoff's faults check on both kits: in the CI run of 2026-12-20 the swapped copy gave 43
       of 44 points no estimate on sky130 and 42 of 44 on SG13G2, and the ``estimates`` row
       failed.
   * - F3
     - The nor3_1 rising and falling spans differed by 10 ps (sky130) and 13 ps (SG13G2), though
       they hold the same edges; the first edge after the operating point is slower.
     - medium
     - The chain deck measures the second pulse. On sky130 nor3_1 the first rising span was
       366.6 ps and the second and third both 356.2 ps. In the committed tables the two spans now
       differ by at most 0.22 ps.
     - ``test_delays`` holds every committed row's two spans within 0.5 % of each other and its
       stage delay within 10 % of its own stage's edges.
   * - F4
     - Every off-grid point lies within 35 mV, and the residuals at the sweep points are larger
       than the off-grid ones, so the noise bound reads low. On the committed tables the bound
       from the sweep points' residual is 0.75 mV against 0.66 mV on sky130, and 0.60 against
       0.57 mV on SG13G2.
     - low
     - Four off-grid points at (45, 45), (-45, -45), (45, -45) and (-45, 45) mV, near the corners
       of the fitted range, simulated by a deck of their own (``edge``) so that the inner points'
       deck keeps its key. Every chain table holds them, and the noise bound and the recovery set
       take them in. The sweep points' residual stays out of the bound, because both kits stay
       under the 1 mV limit with it.
     - The tolerance study's rerun "tolerance study with edge points of 2026-12-21 (ngspice-45)":
       the largest edge residual is about a third of the inner points' at the kept setting, so the
       bound is unchanged at 0.629 mV on sky130 and 0.546 mV on SG13G2, as at every other setting.
       ``test_tables``: "a table lacking one edge point is refused, naming it"; ``test_gate``: "the
       noise bound takes an edge point's residual when it is the greater".
   * - F5
     - A key without ngspice's own start-up script misses a change in it.
     - low
     - The key holds the path and SHA-256 of the spinit that ngspice reads. The kits and ngspice
       are the machine's, so every CI run on it sees the same ones.
     - ``test_cache``: "the simulator's spinit is part of its fingerprint".
   * - F6
     - The gate covers fewer pairs than the plan (no nnmos and ppmos, no best-ranked pair, no full
       21-stage ring).
     - low
     - Each stands in ``signoff/pending`` until its part exists.
     - ``plan:recovery:*`` and ``plan:rings:*`` rows.

Review of the first landing
---------------------------

The first slice was run on a clean clone and its checks were probed in a copy. Each case below
passed CI while the result was wrong. The repairs hold no bound looser than before.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Rings read through the chain's td_typ miss the recovery bound. Free-running 21-stage rings
       of nand4_1 and nor3_1 read back up to 3.8 mV off on sky130 and 2.5 mV on SG13G2, and a
       zero-shift ring read (2.5, -2.4) mV, though ring and chain stages differ by only 0.01 to
       0.12 %.
     - high
     - Ring decks (``decks/ring.sp``) close N - 1 gate-shifted monitor cells through the kit's
       gate-shifted nand2_1, released by its enable. The zero-shift rings of nand4_1 and nor3_1 at
       21, 41, 81 and 161 are committed per kit, and a ring path's td_typ is the lap of its own
       zero-shift ring. Its surface is N - 1 chain stage surfaces plus the nand2_1 stage surface.
     - The ring gate of ``shift-lens recovery --sample`` on each kit. In the test command's run of
       2026-12-20 the rings at (30, -20) mV read (29.987, -19.987) mV on sky130 and
       (29.849, -19.853) mV on SG13G2. With td_typ from the chain model the same rings read 6.68
       and 3.74 mV off, and the planted fault ``ring_typical_from_chain`` that does so fails
       signoff's ``recovery`` row on both kits.
       ``test_rings``: "a ring die is recovered with the ring's td_typ, and the source of each
       td_typ is named" (the same laps read as chains miss by more than 5 mV).
   * - S2
     - Committed table rows were never checked again, only their deck keys. Every delay of the
       sky130 nor3_1 table doubled passed the gate, and its condition number moved from 12.16 to
       20.32 unnoticed. The noise bound was read from ``results/settings.toml`` and trusted, so
       ``noise_bound_mv = inf`` passed every fresh comparison.
     - high
     - ``shift-lens recovery --sample`` simulates the zero-shift point of every committed chain
       table of the kit (the CI sample's own (0, 0) point for its cell, a one-point deck for the
       others) and holds each fresh value within the noise bound of its row, through the pair's S.
       A row whose stage_ps differs from its two spans by more than their rounding is refused. The
       gate recomputes the noise bound from the committed tables and fails unless the settings
       give the same figure, and a bound that is not finite and positive is refused.
     - ``test_gate``: "a doubled committed table differs from a fresh run far past the noise
       bound", "the settings' noise bound must match the committed tables", "a settings file with
       an unusable bound or a missing field fails", "the noise bound takes the greater off-grid
       residual of the pair in either order". ``test_tables``: "a stage delay just past the
       rounding of its spans is refused". In the gate runs of 2026-12-20 the 12 fresh points a
       kit differed from their rows by at most 0.000044 mV (sky130) and 0.000013 mV (SG13G2),
       which is the rounding of the written tables.
   * - S3
     - The cache key hashed a spinit found by a guess, turned a missing spinit into a constant
       string, and did not hash the program, whose ``ngspice -v`` prints a creation date of 1970.
       With ``SPICE_LIB_DIR`` naming a spinit that changed the transient, a chip at (20, 0) mV was
       cached and later read back as 31.31 mV.
     - high
     - The simulator's fingerprint holds the program as PATH resolves it, with its SHA-256, and
       the spinit that ngspice reads (``$SPICE_SCRIPTS``, else ``$SPICE_LIB_DIR/scripts``, else the
       data folder compiled into the program), with every code model and OSDI file it names. A
       missing spinit fails before any deck runs. The pool runs the program it hashed. A cache
       entry whose point count or measures differ from its job is an error, never read and never
       run again.
     - ``test_cache``: "the spinit is found where ngspice looks for it, and a missing one fails",
       "a spinit under SPICE_LIB_DIR that changes the transient gets its own cache entry", "the
       program itself is hashed, not only its version text", "a cache entry that does not answer
       its job is an error". The lookup order was taken from the files that ngspice-45 opens
       under strace with each variable set.
   * - S4
     - The size of the injected shift, the estimate's columns, the first-order estimate, the
       limits at 1e6 and 50 mV, the tables' kit and cell, the trusted noise bound and the output
       writes could each be wrong with every test passing. A SG13G2 nor3_1 table under sky130 gave
       20.04 mV with exit 0, and ``estimate -o`` into a missing folder exited 0 with no file.
       Four mutants of a draw of sixteen (seed 20261220) survived in solve.cpp.
     - high
     - A test for each, with a case just past each limit. Tables name their kit, corner and cell
       and are refused when read for another, and a repeated, unknown or missing point is refused.
       Every output file is checked and a failed write names its path. The convergence test of
       the solve is a function of its own, so its branch for a non-finite residual can be tested.
     - ``test_shift_size`` (a chain deck at (40, -20) mV sets 0.04 and -0.02 V; an operating
       point on both kits puts the inner nMOS gate 20 mV below its gate and the inner pMOS gate
       30 mV below its gate). ``test_limits`` ("estimate columns of a synthetic die at (20, 0)
       by name", against S^-1 dT worked by hand; "default options estimate 49.5 mV and refuse
       50.5 mV in each threshold"). ``test_solve`` (condition numbers just below and just above
       1e6, unlike half-ranges, fewer paths than parameters, a residual scale of 1e7 ps, the
       convergence test at its limits). ``test_tables`` (another kit, corner or cell, repeated,
       unknown and missing points). ``test_gate`` and the tests ``estimate-into-missing-folder-fails``
       and ``recovery-into-missing-folder-fails``. Each of the four mutants, applied to a copy,
       fails at least one of these tests.
   * - S5
     - The 1 ps step bounded every run, so both tolerance settings took 938,448 time points on
       both kits and the study always kept the setting listed first.
     - medium
     - The study compares the maximum time step (1, 2 and 5 ps) with each set of solver
       tolerances, six settings a kit, and keeps the one with the fewest time points whose bound
       is under 1 mV.
     - ``reports/tolerance-sky130.md`` and ``reports/tolerance-sg13g2.md``, run "tolerance and
       step study of 2026-12-20 (ngspice-45)". It kept default tolerances at 2 ps on sky130
       (0.629 mV, 471,048 time points; 5 ps gave 1.009 mV) and at 5 ps on SG13G2 (0.546 mV,
       190,608 time points).

   * - S6
     - A DC level sweep passes the naive nMOS pull-up that R5 rejected: it reaches 1.035 V on
       SG13G2 at DC but carries the output only 0.02 to 0.09 V past the next stage's switching
       point within the edge.
     - high
     - Headroom is judged in a transient run, within one stage delay, at the slow corner and
       +50 mV.
     - ``shift-lens headroom`` (``decks/headroom.sp``), run "headroom run of 2026-12-20
       (ngspice-45)", ``reports/headroom-KIT.md``. The reference's form reached only +0.037 V
       (nnmos) and never crossed the switching point (ppmos) on sky130, and +0.059 V and
       +0.026 V on SG13G2; the push-pull forms +0.004 to +0.084 V. Only the boost forms met
       0.2 V: +0.308 and +0.207 V on sky130, +0.293 and +0.261 V on SG13G2. ``test_headroom``
       holds the figure of a small SG13G2 nnmos to a separately written deck (Vm, td and the
       level agree to four digits, held to 20 mV), refuses 0.1999 V and keeps 0.2001 V, and
       shows that removing the restorer lowers the rising level.
   * - S7
     - The nnmos step had no way out when no candidate meets the headroom: the (nnmos, ppmos) gate
       could not run, yet may not be pending.
     - high
     - The candidate with the most headroom is built, gated and fault-tested, and its headroom
       miss is listed with its figure.
     - The way out was not needed: a boost candidate of each cell met the headroom on both kits.
       The headroom command lists every candidate under 0.2 V with its figure, and the kept pair
       is gated (``shift-lens recovery``) and fault-tested (``tests/faults/nnmos_length_KIT.patch``)
       as the rule asks of a pair that misses.
   * - S8
     - Pairs were to be ranked before stage-count scaling and without nor2_1; on sky130
       (nand4_1, nor3_1) has a condition number of 12.17 at 160 stages each and 9.01 once scaled.
     - high
     - Scaling and nor2_1 come with the nnmos step, and pairs are ranked on scaled matrices.
     - ``shift-lens rank`` (``reports/rank-KIT.md``) on the committed tables. On sky130
       (nand4_1, nor3_1) has 12.159 at 160 stages each and 9.039 scaled in the set of the seven
       cells (8.999 with the pair scaled alone); on SG13G2 5.108 and 5.110. Scaling reorders the
       pairs: on sky130 (inv_1, nor3_1) falls from 49.09 to 19.81 and (nnmos_boost, ppmos_boost)
       ranks first on both kits at 1.762 (sky130) and 1.115 (SG13G2, 2.904 unscaled).
       ``test_scaling`` checks the lengths against hand calculations on two made-up surfaces,
       the floor of 21, the parity of every rounded length, and the picks of the least
       sensitive cell and of the lowest condition number in both orders.
   * - S9
     - Rings in CI would break the budget: 161-stage rows re-simulated as "every committed
       table", the ring simulated again in each signoff bench and fault copy.
     - high
     - CI simulates only the 21-stage rings, each deck once a run into the test command's cache,
       which starts empty and which the benches and fault copies read. The 41, 81 and 161-stage
       rows come from the full run, and the gate's output says so.
     - ``shift-lens recovery --sample`` simulates four ring decks a kit (each cell's 21-stage ring
       at zero shift and at the gate's shift) and prints that the other rows come from the full
       run. The signoff bench and the two fault copies of each kit run the same decks and read
       them from the test command's cache. A clean clone of commit f22a4bc passed CI in 5 min 51 s
       on 8 cores and in 10 min 39 s on 2 cores (2026-12-20). The ring decks of its sample took
       71 s of ngspice time on sky130 and 53 s on SG13G2. The Liberty is characterised once a run,
       into ``build/lib``, where the corner's ``lib`` and the ``[[rebuilt]]`` entry both read it,
       and the fault copies read its decks from the same cache. Only the copy with the 10-90 %
       transition fault characterises again, because its decks differ. Commit 731ac05 passed CI
       in 14 min 38 s on 8 cores, with 170 s (sky130) and 76 s (SG13G2) for the libraries.
   * - S10
     - A chain file's ``stages = 160`` and a ring of 161 would be taken for each other once ring
       td_typ is the default, a few mV wrong with exit 0.
     - medium
     - A delay file names each path's form (``die,path,form,stages,delay_ps`` with ``chain`` or
       ``ring``), and a file without the form is refused. A frequency file
       (``die,path,stages,frequency_mhz``) holds rings only. A ring length with no zero-shift ring,
       and a path whose form or count differs between dies, fail naming the line.
     - ``test_delays``: "a file of each form is read, and one without the form fails", "a
       frequency gives a lap of 1/(2f), as a hand calculation does", "a frequency that is not
       positive, or one without its unit, fails naming the line". ``test_rings``: "a ring length
       without a zero-shift ring fails naming the line".

The same review asked for two changes to the test command. It installs its packages as the main
job does, and it runs with a cache of its own that starts empty every run and that the gates,
the signoff benches and the fault copies share, so each deck is simulated once a run. The
specification's part of each signoff configuration is now the locked ``signoff/KIT.limits.toml``,
which each configuration includes.

Review after the third landing
------------------------------

The landed main was run on a clean clone with an empty HOME, its estimate was read back on
21-stage rings simulated apart from the project, and a random mutation draw (seed 20261221,
sixteen single-token mutants over the Liberty, ring, estimate, table and pool code) was run
against the unit tests, the deck keys, both recovery gates and both rebuilt libraries. Each case
below is repaired at its cause, and no bound is looser than before.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The pool counted the machine's cores with ``hardware_concurrency``, so a clean clone run
       under ``taskset -c 0,1`` started eight ngspice runs on two cores.
     - high
     - The default job count is the process's CPU affinity, lowered to the whole CPUs of a cgroup
       quota (``cpu.max``, or ``cpu.cfs_quota_us`` over its period), at least one. A quota file
       that does not parse is an error that asks for ``--jobs``. The pool records the most runs it
       had in flight, and the Liberty command prints it as ``in_flight`` in its ``cost:`` line.
     - The ctest ``pool-under-one-core`` runs the pool under ``taskset -c 0`` with the default job
       count and requires at most one run in flight. ``test_pool``: the quota parsers on
       ``max``, fractional and garbled texts, quota and affinity unequal in both orders, a parent
       cgroup's quota, and a missing period file. Under ``taskset -c 0,1`` the Liberty command on SG13G2
       inv_1, with the job count left to the pool, ran two jobs and had at most two runs in flight
       (``cost: ... jobs=2 ... in_flight=2``, 2026-12-20).
   * - T2
     - About a quarter of the cores idled at the tail of every Liberty run (overhead 1.293 on
       sky130 and 1.253 on SG13G2 in CI, 2.607 on SG13G2 once ppmos_boost's fourth round ran
       alone), because every cell's refinement round waited for the slowest deck of every cell.
     - medium
     - Each cell refines on its own and starts its next round when its own round ends. Waiting
       decks start earliest round first, then dearest first (``Job::cost``, which the pool sorts by
       and which never enters the cache key). A deck dearer than its share of the round is split
       into pieces of whole points, none smaller than 20 model loads.
     - The Liberty cost study (``reports/liberty-timing.md``, run
       "Liberty cost study of 2026-12-21", eight jobs, beside two or three ring runs) took the
       overhead from 1.196 to 1.122 on sky130 and from 1.268 to 1.143 on SG13G2, with less ngspice
       time and the same libraries. The aim of 1.10 was not reached there; CI's run of commit
       556e002 gave 1.081 and 1.033. ``test_liberty``: the split limits just past the share and at the 20-load cap, the
       start order in both directions, and a hand calculation of a pin's time a run.
       ``test_liberty_split``: an arc split into two and three pieces measures every point
       bit-identically to the whole deck, on SG13G2 nor3_1 and sky130 nand2_1. ``test_pool``:
       unequal costs start dearest first in both orders, and equal costs keep their order.
   * - T3
     - Three includes ran upward (``liberty/interpolate.hpp`` to ``study/table.hpp``, and
       ``kit/kit.cpp`` to ``liberty/function.hpp`` while liberty includes kit), and
       ``src/main.cpp`` held every command's body in 592 lines.
     - medium
     - The Boolean function parser moved to ``src/logic/`` and ``TableError`` to ``src/table/``,
       both below kit and liberty. The study commands' bodies moved to ``src/study/commands.cpp``
       and the Liberty command's to ``src/liberty/command.cpp``, so ``main.cpp`` keeps only the
       option parsing. The order of rooms is the table in the README's "Source layout".
     - ``tests/cli/rooms.sh`` reads that table and fails on any include that runs upward, with a
       planted upward include, an unknown room and an unparsed include line among its cases. The
       binaries before and after the move gave byte-identical standard output, error output and
       exit status on 41 calls: ``tables``, ``rank`` (and its report), ``estimate`` on four case
       files and ``recovery`` on both kits, ``--help`` of every command, and 14 failing calls.
   * - T4
     - Six mutants survived the draw. The Liberty reader's comment skip read one character past
       a text ending in ``/`` (``position_ - 1`` for ``+ 1``, and ``<=`` for ``<``), and its line
       continuation read past a final backslash and swallowed a backslash before a non-blank
       (``&&`` for ``||``). ``through_s`` took a sum for a difference. The refinement's per-axis
       limit could be made strict, and a delay row of 0 stages, nan or inf was accepted (``&&``
       for ``||``).
     - high
     - The reader refuses a text ending in a lone ``/`` or ``\`` and a backslash before a
       non-blank, naming the line. The refinement's room decision is one function, and a cell
       whose midpoint still misses at the limit is left out of the written library and listed
       with every missing midpoint (the SG13G2 ppmos_boost, 77 midpoints, now in
       ``signoff/pending``). The test command builds the unit tests with
       ``-fsanitize=address,undefined`` in ``build/sanitize`` and runs them all, failing on any
       sanitizer report.
     - ``test_liberty_reader``: the three texts, each of which fails naming its line, and each
       catches its mutant. ``test_rings``: ``through_s`` against a hand calculation (cond 10,
       ||S|| 100 ps, laps 0.25 and 0.5 ps apart give 2 mV) in both orders. ``test_liberty``: an
       axis reaching exactly 20 points and one that would pass it by one, in both orders, and a
       left-out cell absent from the written library. ``test_delays``: rows of 0 and -1 stages
       and of nan, inf and infinity delays, each refused naming its line. The sanitizer step passed in the test command's run on a clean
       clone of commit 556e002, with no report.
   * - T5
     - td_typ, an absolute delay, came from zero-shift rings at the kept step, so a die simulated
       elsewhere read the step's bias: an independently simulated SG13G2 ring at zero shift read
       (-0.00, -0.30) mV, and the bias reached 0.43 mV (sky130) and 0.88 mV (SG13G2) through S.
     - high
     - Zero-shift rings run at the study's reference setting (tight-1p), and so do the dies that
       stand in for silicon (``chip --form ring`` and the ring gate's). Chain tables stay at the
       kept setting. A ring table made at another setting than the reference fails ``tables`` and
       the gates.
     - The ring gate enters its fresh zero-shift rings as a second die, which must read within the
       noise bound of zero (``test_ring_cases``: "the ring gate's zero-shift die fails just past
       the noise bound"). The 21-stage zero-shift rings at the reference
       setting, read as a die with the kept setting's rings as td_typ, were (-0.114, +0.015) mV
       (sky130) and (-0.007, -0.298) mV (SG13G2) off for (nand4_1, nor3_1), and (+0.001, +0.005)
       and (-0.279, -0.043) mV for (nnmos, ppmos). Read with the reference setting's rings, the
       zero-shift dies of the test command's run on a clean clone of commit 556e002 read
       (0.000, 0.000) mV for both pairs on both kits, and the ring gates' errors were 0.009 and
       1.244 mV (sky130) and 0.170 and 1.501 mV (SG13G2).
   * - T6
     - The 161-stage nor3_1 ring runs 1.24 % slower than its chain model, and the error of a
       161-stage estimate was never measured, though the sweep will use rings up to 161 stages.
     - medium
     - ``shift-lens ring-estimates`` simulates rings of a length at a shift at the reference setting
       and estimates them with the committed zero-shift rings. Its table
       (``results/KIT/tt/ring-estimates.csv``) is read by ``estimate``, which refuses a ring length
       from the shortest one that missed 2 mV, naming the length and the error. The 161-stage
       rings stay out of CI.
     - In the run "ring estimate run of 2026-12-20" the 161-stage die
       at (30, -20) mV read 0.926 mV off on sky130 and 0.210 mV on SG13G2 (0.009 and 0.170 mV at
       21 stages), so no length is refused. ``test_ring_estimates``: the table's reader on twelve garbled or foreign texts, a
       miss just past 2 mV, the worst of two misses in both orders, and ``estimate``'s refusal
       naming the length and error.
   * - T7
     - The chain and ring table readers skipped an unknown header key and did not compare a deck
       line's corner with the table's, and rows of ``signoff/pending`` cited steps of the order of
       work by numbers that no longer matched it.
     - low
     - An unknown header key, and a deck of another kit, corner, setting or cell, are errors
       naming the file and line. Pending rows cite each step by its name.
     - ``test_tables`` and ``test_rings``: unknown keys, decks of another kit, corner (ss and ff),
       setting or cell, and every committed table read with the strict readers.

Review of the sweep plan
------------------------

The sweep with tester error and the edge points of finding F4 were planned together. A reviewer who
got only the requirements and the plan read the sweep's code, ran ``shift-lens rank`` on both kits
and measured the cases below with small programs linked against the core library. The reviewer
also confirmed that the four sign combinations gave the maximum of a 41 by 41 scan of the tester's
error box at all 525 pair-points of each kit, and that no solve without an estimate had a root
inside +/-50 mV from an 11 by 11 grid of starting points.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The sky130 boost cells stay at the floor of 21 stages, 106 % and 199 % over the target
       change, so (nnmos, ppmos) passes at 4.12 mV on two to three times the others' signal. With
       each path's error scaled to equal change its worst case is 9.999 mV.
     - high
     - Each pair also gets its worst case at equal change, each path's tester error multiplied by
       its change over the target. The report gives both ratios, and the plot and the rank
       correlation compare the equal-change figure. Misses stay judged at the scaled lengths.
     - ``test_sweep``: "the worst case at the origin follows a hand calculation from the simulated
       rows" (8.097 mV against 8.010 mV by hand at equal change, ratios 2.061 and 2.988).
   * - U2
     - The edge points could raise the noise bound through fit error rather than noise, and the
       same bound is the tolerance of the fresh sample and of the ring gate's zero-shift die, so
       those gates would widen.
     - high
     - Not needed as it turned out: the edge residuals are a third of the inner ones at the kept
       setting, and every bound is unchanged (sky130 0.6293 mV, SG13G2 0.5464 mV, (nnmos, ppmos)
       0.287 and 1.308 mV). No gate widened. A bound that separates noise from fit error is not
       built.
     - The tolerance study's rerun "tolerance study with edge points of 2026-12-21
       (ngspice-45)".
   * - U3
     - The bound takes S at the origin. At (+/-45, +/-45) mV the local condition number is 14.80
       against 12.16 (sky130 (nand4_1, nor3_1)), so the bound at the edge points reads up to 1.84
       times low.
     - medium
     - Not changed: the architecture defines the bound with S at the origin. A local S at each
       off-grid point is left open.
     - Open.
   * - U4
     - The figure counting estimates outside the fitted range extrapolates the surfaces up to
       735 mV, yet it carried a ranking claim, and the correlation without it tied 20 of 21 sky130
       pairs at infinity.
     - medium
     - The claim on the standard pairs rests on draw misses, which count estimates inside the
       range only. The bounded correlation ranks a worst case with more points without an estimate
       higher. The extrapolated figure stays for the plot and a second correlation, and the report
       says that no simulation backs it.
     - ``test_sweep``: Spearman's hand cases with ties and infinities; the sweep reports.
   * - U5
     - A changed seed was never reported: over six seeds the 95th percentile of sky130
       (nor2_1, nnmos_boost) ran from 9.87 to 10.16 mV.
     - medium
     - The report gives the 95th percentile's range over the seed and the next four, as a score.
     - ``test_sweep``: "the draws repeat under their seed, lie within the tester's error, and
       change with the seed".
   * - U6
     - The hand check took S from the same path models as the sweep, so a stage count off by one
       (5 % at 21 stages) would pass its 5 % margin.
     - medium
     - S comes from central differences of the simulated rows at +/-20 mV times 20 stages, through
       ``sweep_set``, within 2 %.
     - ``test_sweep``: 3.340 mV against 3.338 mV by hand at the origin.
   * - U7
     - The sweep's true points are all fit points, so the fit residual that enters is in-sample.
     - low
     - Not done: the off-grid points are not swept.
     - Open.
   * - U8
     - The pending check matched its figure as a substring, so "N = 21, 21" passed a stale
       "N = 21, 211".
     - low
     - The figure must not run on into a digit or a decimal.
     - ``test_sweep``: "the pending list must hold exactly the sweep's misses with their figures".
   * - U9
     - The CSV column ``worst_mv`` held the worst of the points with an estimate, 18.31 mV for a
       SG13G2 pair without an estimate at 16 points.
     - low
     - Renamed ``worst_estimated_mv``.
     - ``tests/cli/sweep_plots.sh``, which reads the header.
   * - U10
     - The lengthened gated pairs multiply stage counts, not lengths, and sky130 (nnmos, ppmos)
       then carries about eight times the target change.
     - low
     - The report says that stage counts are multiplied and gives each lengthened path's change
       over the target.
     - The sweep reports' "Gated pairs on longer paths".

Third review
------------

The landed main (90e86aa) was run on a clean clone with an empty HOME, the closing notes of the
last three issues were read, and a random mutation draw (seed 20261222) ran over the code they
added. The wire plan was revised and read by one reviewer, whose findings are W1 to W5. Each case
below has its test or run, and no bound is looser than before.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T8
     - CI had not been run pinned to 2 cores since it took 14 min on 8. The clean-clone run of
       90e86aa used 229 CPU-minutes, at least 119 min on 2 cores against CI's hard limit of 120
       and the architecture's 60. The planted 10-90 % fault characterised its whole library again,
       and each kit's library was characterised afresh (3290 and 1746 ngspice-seconds).
     - high
     - The libraries are written from committed arc tables (``results/KIT/tt/liberty/``), each
       naming its run and its sample's decks with their keys. CI writes each library from them,
       which ``[[rebuilt]]`` compares with the committed one, and simulates a fixed sample of each
       table again (three points a pin and every leakage state, 17 decks a kit), every value
       within 0.1 % of the table's. The 10-90 % fault is caught by that sample on its copy. Each
       step of the test command prints its wall and CPU time.
     - Clean clones of commit b692563 with an empty HOME passed the test command in 24 min 10 s
       pinned to 2 cores (``taskset -c 0,1``, 2725 CPU-seconds) and in 11 min 12 s on 8 cores; the
       README gives every step's time on both. ``test_arc_table``: the table reader's cases, the
       sample bound just inside and past 0.1 % each way, and "the sample of SG13G2 inv_1 simulated
       again equals its committed table, and a swapped or doubled value misses". The 10-90 % fault
       run by hand on SG13G2 missed 72 of 356 sample values, every transition.
   * - T9
     - ``TableHeader::read`` skipped unknown keys for a caller that did not check them, and the
       ring-estimate reader parsed its own header, so a misspelt key was read as absent.
     - medium
     - ``TableHeader::read``, now in the ``table`` room, refuses an unknown key itself, naming the
       file and line, and every table reads its header through it: chain, ring and ring-estimate
       tables, die files and the arc and leakage tables.
     - ``test_tables``: "the shared header reader refuses an unknown key and reads a known one"
       and "a chain table with a misspelt key is refused, and its known keys read";
       ``test_rings``, ``test_ring_estimates`` and ``test_delays`` the same for theirs;
       ``test_arc_table``: "arc tables: an unknown header field fails naming its line".
   * - T10
     - A ring die simulated at the kept setting was read against td_typ simulated at the reference
       setting without a word, and ``chip`` wrote the setting only in a comment.
     - medium
     - Every die file names its setting (``# setting: NAME``). ``estimate`` refuses a ring die
       whose setting differs from the zero-shift rings' and a chain die whose setting differs from
       its chain table's, naming both, and a die file without the key. A die measured on silicon
       names the setting ``silicon`` and is read only against td_typ at the reference setting.
     - ``test_estimate``: "a ring die is read only against zero-shift rings of its own setting"
       (both directions, a silicon die, and a die without a setting) and "a chain die is read only against chain
       tables of its own setting"; ``test_delays``: "a die file names its setting, and one without
       it or with a misspelt key is refused".
   * - T11
     - Nothing showed that a killed run loses no finished result.
     - medium
     - None was needed in the pool: a temporary entry is never read and a cut entry is refused
       naming its file. The test proves it.
     - ``test_resume``: "a pool run killed midway keeps what it finished, and a rerun equals an
       uninterrupted run" (six RC decks, SIGKILL once three are cached and two wait on a gate file,
       a planted half-written and an unrenamed entry, results equal to a fresh cache's) and "a
       truncated cache entry is refused naming the file, never taken as a result or run again".
   * - T12
     - Every unit-test run left about 90 ``shift-lens-*`` folders in the temporary folder.
     - low
     - Each test process keeps its folders under one folder, which a Catch2 listener removes when
       its tests end, failed or passed. The ngspice version probe makes and removes its own
       folder. The test command runs the unit tests, plain and sanitized, with ``TMPDIR`` at an
       empty folder and fails on anything left there (``tests/cli/left_folders.sh``).
     - The test command's two unit-test steps; ``test_pool``: "the ngspice version probe removes
       its folder, run or failed".
   * - T13
     - ``quoted()`` had no test of a string ending in a backslash at the end of the file.
     - low
     - Tests of every end of text inside a string, a comment or a statement. The reader needed no
       change.
     - ``test_liberty_reader``: "a file that ends inside a quoted string fails naming the string's
       line" (11 cases), "a file that ends at or inside a comment fails naming its line" (12) and
       "a file that ends after a backslash or in a statement fails naming what is missing" (7).
   * - T14
     - Five survivors of the draw: ``lengthened()`` with ``< 2`` made ``<= 2``; the refinement's
       axis choice at a cell centre with ``std::max`` made ``std::min``; the dearest-first deck
       cost with its sign changed or divided; the cost line's deck count run backwards.
     - medium
     - The axis choice, the deck costs and the deck count are free functions
       (``centre_splits_transition``, ``deck_cost``, ``leakage_cost``, ``count_deck``) that the
       refinement calls, each with a test.
     - ``test_sweep``: "lengthened takes a ring of 2 on either side and refuses one of 1";
       ``test_liberty``: "centre_splits_transition: the axis whose worse edge midpoint misses
       more, in either order", "deck_cost: the model load and two runs a point, by hand" and
       "count_deck: one deck, its runs, and ngspice time only for a deck that ran"; ``test_pool``:
       "the costliest runs start first and results keep the jobs' order", which failed on seven
       sign and divide mutants of the pool's order.
   * - in flight
     - ``LibraryCost::most_in_flight`` counted decks read from the cache as in flight
       (``in_flight=2`` for a fully cached run).
     - low
     - The refinement keeps the start and end of every deck that ran ngspice, and the most of them
       open at once is the figure. A deck read from the cache counts for nothing.
     - ``test_liberty``: "most_overlapping: the most spans open at once, touching spans apart"; a
       fully cached characterisation of both kits printed ``in_flight=0``.

Findings of the reviewer of the revised wire plan, covered since by the wire ladders step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The pi model cannot meet 3 % under resistive shielding: sky130 met1, 0.14 um by 2 mm, 2 fF,
       300 ohm driver, 20 ps ramp gives 8.38 ps at the driver's output into the ladder and 9.40 ps
       into the pi (+12.2 %).
     - high
     - The pi is the load only where the wire's resistance is at most the driver's, the written
       ladder elsewhere.
     - The wire gate's segments on both sides of the domain (``met1_min_559_middle`` and
       ``met1_min_600_middle`` on sky130, ``Metal1_min_727_middle`` and ``Metal1_min_800_middle``
       on SG13G2), and ``reports/wires-KIT.md``, whose table of the driver's output shows the pi
       20.6 % off on 2 mm of met1 behind 100 ohm, outside the domain. ``test_wire``: "a pi with its
       capacitances swapped or lumped misses the pi row at the domain's edge".
   * - W2
     - A ladder sized at one driver fails at a stronger one (N = 2 at 5 kohm, 4.9 % slew miss at
       100 ohm).
     - high
     - Size at a step with no driver resistance and no load; gate at the strongest and weakest
       drivers.
     - The ladder row over every gate segment at 100 ohm and 5 kohm (worst 0.286 % on sky130 and
       0.260 % on SG13G2, run "wire gate run of 2026-12-21 (ngspice-45)"), and ``test_wire``: "2 mm
       of 0.14 um met1 on sky130 takes more than one section".
   * - W3
     - Pade fits of three or more poles break when the driver resistance dwarfs the wire's.
     - high
     - Two poles, one when a pole is not real and negative, the order reported per segment.
     - ``test_reduce``: the fallbacks on complex poles, a positive pole and a singular system, and
       the one-pole hand solution behind a driver 1e6 times the wire's resistance. The gate's
       segments whose driver dwarfs the wire (5 kohm on 50 um of the wide upper metals, up to 2500
       times) all kept two real poles, and the report gives each segment's order.
   * - W4
     - SG13G2's tech LEF holds the high-resistance sheet values, so a typical die would read -14 to
       -24 % of resistance shift.
     - high
     - Typical sheet resistance from the typical ITF on SG13G2, capacitance from the tech LEF.
     - ``test_tech``: "SG13G2 Metal1 hand values from the typical ITF and the tech LEF" (0.6875
       ohm/um, with the LEF's 0.135 ohm/sq kept apart) and "every routing layer of both kits gives
       its hand values" (Metal2 to Metal5 at 0.088 ohm/sq, not the LEF's 0.103).
   * - W5
     - Every wire comparison shares the tech-file reader, and the 1000-times capacitance fault
       changes both ladders alike.
     - high
     - Hand values from the files' numbers in unit tests per kit, a planted edge-counted-once
       fault, and the wire fault named for the delay row.
     - The ``[tech-hand]`` tests, which the ``edge_once`` fault of ``signoff/sky130.toml`` must
       fail, and the ``wire_capacitance`` fault of both configurations, which must fail the
       ``wire_delay`` row.

Review of the wire ladders plan
-------------------------------

Before the wire ladders were built, one reviewer got the requirements and the plan, read the kits'
tech files, and checked its findings with an eigenvector solution of the ladders, a moment and Pade
script, and ngspice runs of a 1000-section ladder against the exact line. It stopped at five.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A window of ten Elmore times ends before the far end crosses 50 % where the ramp is far
       longer than the Elmore time: 50 um of sky130 met1 behind 100 ohm and 10 ps has an Elmore time
       of 0.81 ps and a 16.7 ps ramp, so every strong-driver 50 um segment (10 on sky130, 14 on
       SG13G2) would be without a result.
     - high
     - The stop time is the ramp plus six Elmore times of the written values, and the step the
       finer of a thousandth of the window and a hundredth of the Elmore time.
     - ``test_wire``: "a pi ladder's Elmore time is the distributed line's at every count" (the
       window of a long ramp), and every 50 um gate segment with a result, its delay equal to the
       model's to four digits.
   * - X2
     - At a step with no driver and no load the response depends only on time over RC, so the
       search gives N = 8 for every wire; the case just past the limit is N = 7 at +0.518 % on the
       slew. A step of a tenth of the Elmore time moves the reference's slew by 0.25 % and N = 7 to
       0.527 %.
     - high
     - Keep one sizing deck a wire as the architecture asks, say in the README that N is the same,
       and hold the step as in X1.
     - ``test_wire``: "2 mm of 0.14 um met1 on sky130 takes more than one section" (N = 8, with 7
       at +0.518 % and 8 at +0.396 % as the matrices give) and "the least ladder is the first within
       0.5 % on delay and slew".
   * - X3
     - The gate's pi and the SPEF's pi differ (with and without the load), and a pi deck that adds
       the load again counts it twice (+32 % delay on 50 um behind 100 ohm). A swapped or lumped pi
       also passes 3 % on most segments, and no gate segment lay near the domain's edge (largest
       Rw/Rd 0.78).
     - medium
     - The gate's pi holds the load in its far capacitance and its deck adds none; the SPEF's pi is
       the bare wire's, because the receiver's pin capacitance comes from the Liberty. Segments at
       Rw/Rd just under and over 1.
     - The four middle-driver gate segments of W1 (pi errors 0.013 % and 0.015 % inside the
       domain), and ``test_wire``'s swapped and lumped pi, which miss 3 % at Rw/Rd = 0.998.
   * - X4
     - The SPEF check compares only capacitance, so a wrong ``*R_UNIT`` or a pi resistance of Rw
       instead of 12 Rw/25 passes.
     - medium
     - OpenSTA's Elmore delay of each net, read from the model to which ``dmp_ceff_elmore`` reduces
       the SPEF network, is held within 0.1 % to Rw (Cw/2 + Cpin) for the ladder and
       12/25 Rw (5/6 Cw + Cpin) for the pi, with the receiver's Liberty pin capacitance as Cpin.
     - ``spef-in-sta-kilohm-unit-fails`` (ohms under ``*R_UNIT 1 KOHM``),
       ``spef-in-sta-pi-whole-resistance-fails`` (a pi with Rw, +108 %),
       ``spef-in-sta-ladder-as-pi-fails``, the cases just past 0.1 % either way, and the test
       command's reading of both committed SPEF files of both kits (every net within 0.0003 %).
   * - X5
     - Only met1 and Metal1 are held to hand values, so SG13G2 Metal2 to Metal5 read from the LEF
       (0.103 instead of 0.088 ohm/sq) would pass every comparison.
     - medium
     - A hand-value table of every routing layer of both kits from the files' numbers.
     - ``test_tech``: "every routing layer of both kits gives its hand values", part of
       ``[tech-hand]``.

The reviewer also asked that D2M be labelled a step metric (the report does, and does not gate
it), that a LEF unit factor other than 1 be refused (``test_tech``: "a unit factor other than 1 is
refused"), and that the two-pole fit fall back where the 2 by 2 system is nearly singular (the
fallback on a singular system is tested; the gate's most nearly singular segment, 50 um of wide
sky130 met5 behind 5 kohm, kept two real poles within 0.001 % of ngspice).

Review of the Magic extraction plan
-----------------------------------

Before the wired stages were extracted, one reviewer got the requirements and the plan, with what
the first Magic runs had shown, and checked its findings with ngspice runs of an inv_1 stage and
Magic runs of a bare met1 wire. It stopped at five.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Magic's extracted wire is one T, because extresist puts the net's whole capacitance on the
       label's node, so the 5 % of the comparison is partly spent on the reference's own lumping.
       Against a 16-section ladder of the same R and C, the T's delay was 0.7 % off at 250 um, 4.0 %
       at 1000 um and 15.8 % at 4000 um behind inv_1, and 13.6 % at 1000 um behind inv_8.
     - high
     - Each stage deck also runs Magic's netlist with its own R and C spread over 64 sections, and
       the report gives that copy against Magic's as the lumping of each stage. Finer extractions
       were tried and failed (eight labels shorted the wire, resistor-marked joints crashed
       extresist on both kits). The two stages that miss the delay limit, 2 mm of the first metal,
       are listed, kept out of the figures and stand in ``signoff/pending`` with their errors and
       their lumping (-7.157 % and -6.282 %).
     - The lumping column of ``reports/extraction-KIT.md`` (run "extraction run of 2026-12-21
       (ngspice-45)"), and ``test_extract``: "the pending list holds exactly the listed stages that
       miss a limit" (cases 0.01 % past and within each limit), run by the test command with
       ``--pending``.
   * - M2
     - Behind inv_1 the delay hardly sees the per-unit R: half the R moved the delay by at most
       0.95 % at 1000 um, and twice the R by 1.95 % at 250 um, so a wrong R passes the 5 %.
     - high
     - The fitted R and C must meet the extracted ones within 1 % at every unseen length, the
       written ladder's bound in the wire gate, and the bench fails otherwise. The planted fault
       ``fit_resistance_doubled`` must be caught at the first unseen stage on both kits. A stage
       behind a stronger driver was not added, because its lumping (M1) grows with the drive.
     - ``test_extract``: "a fitted wire 1 % off the extracted one at an unseen length fails, either
       way" (1.01 % and 0.99 % each way, on R and on C), and the ``fit_resistance_doubled`` fault of
       both configurations (+100 % on R at 250 um).
   * - M3
     - The fit and the reduced deck share one reader of the capacitors at ``WIRE``, so a capacitor
       the reader misses (on an alias of the node, or in another case) stays in the reduced deck and
       leaves out of the fit, and the comparison cannot see it.
     - medium
     - Node names are read in lower case, as SPICE compares them, and the reduced netlist is refused
       when a device or an element other than the replaced ones stays on the label's node. The hand
       calculation of the fitted C from the committed netlists stands beside that of R.
     - ``test_extract``: "a capacitor on the label written in another case counts, and none stays
       beside the ladder", and "the fitted per-unit R and C of sky130 met1 against a hand calculation
       from Magic's netlists" (84.70 aF/um from the 100 and 1600 um netlists).
   * - M4
     - Magic names the substrate outside every label (``VSUBS`` on sky130), so a deck that ties only
       the labelled ports leaves the wire's capacitance and the nMOS bulks on a floating node,
       which ngspice's gmin may hide.
     - high
     - The stage file names the substrate, which every copy ties to ground, and a node without a
       DC path through resistors and channels to the input, a supply or the substrate fails the
       stage by name. On SG13G2 the substrate joins the cells' VSS through their taps.
     - ``test_extract``: "a node without a DC path to a tied one fails the stage by name" (the
       committed sky130 netlist passes with ``VSUBS`` tied and fails naming ``vsubs`` without).
   * - M5
     - A content-hash cache that outlives the run could hide a Magic crash or a new kit, and a key
       without the cells' layouts and the files that the tech file includes would keep stale
       netlists.
     - medium
     - The key holds the stage's parameters, Magic's version, the project's Tcl, every file of the
       kit's Magic folder (the tech file includes its extraction rules from there) and the cells'
       layouts. The test command empties its cache first, so each run extracts every stage once and
       prints how many Magic ran and for how long.
     - ``test_extract``: "a stage's cache key follows the cells' layouts and the kit's Magic files"
       (a copy of the kit gives the same key; a changed layout or included file, length or version
       a new one).

Review of the ring grid plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Boost rings of 21, read by the chain model, missed 2 mV at (-40, 40): 2.29 (sky130), 2.99 (SG13G2).
     - high
     - A 5 x 5 ring grid of their own.
     - Ring gate dies at (-40, 40), (40, -40); fault ``ring_surface_from_chain``.
