# shift-lens

shift-lens estimates the nMOS and pMOS threshold shifts of a die from the delays of monitor paths
built of standard cells, following *On-die parameter extraction from path-delay measurements*
(Takahashi et al., sections II and III). It characterises each monitor cell with ngspice at injected
threshold shifts, fits the quadratic response surface of the reference to the stage delay, and
solves the surfaces of a pair of paths for the shifts that explain a die's delays. It runs the same
way on sky130 (sky130_fd_sc_hd) and IHP SG13G2 (sg13g2_stdcell), and every number it reports comes
from its own ngspice runs.

This release covers the first cell pair of the reference, nand4_1 and nor3_1, on both kits at the
typical corner. What the architecture plans beyond it is listed in `signoff/pending`.

## Setting up a machine

You need Debian 13 with ngspice 45 on the PATH, `$PDK_ROOT` holding `sky130A` and `ihp-sg13g2`,
and the `signoff` command, which is the project's sign-off tool. Both commands below install the
Debian packages they use (CMake, ccache, Eigen, toml++, CLI11, nlohmann-json, fmt, Catch2 and
OpenSSL), all of which Debian serves under the names the design gives.

Run the main job, which characterises nand4_1 and nor3_1 on both kits, simulates a die on each at
dVtn = +17 mV and dVtp = -23 mV, and estimates its shifts:

    bash scripts/main.sh

Run the tests, the accuracy gates and sign-off:

    bash scripts/test.sh

The main job leaves its tables and estimates in `build/main`. On 2026-12-20 it took 2 min on 8 cores with an empty
cache, wrote tables equal to the committed ones in every row, and estimated (16.85, -22.84) mV on
sky130 and (16.84, -22.76) mV on SG13G2.

The test command installs the packages, builds the project, runs the unit tests, checks that the
committed tables still come from the present decks, runs the recovery gate on both kits with a
fresh sample, runs `signoff run` on both kits' configurations and prints `signoff/pending`. It
empties its own cache (`build/test-cache`) first, and the gates, the signoff benches and the fault
copies share it, so every figure comes from this run and each deck is simulated once. Only a
sign-off whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
everything that failed stands on the pending list.

## How a cell is characterised

Every transistor gate of the cell is fed through a DC source in a rewritten copy of its kit
subcircuit, so an nMOS inner gate sits at V(gate) - dVtn and a pMOS one at V(gate) + dVtp. A
positive shift raises the threshold magnitude and slows the cell. The rewrite touches only the
netlist, so it serves sky130's BSIM4 models and SG13G2's compiled PSP models alike.

The chain deck (`decks/chain.sp`) holds eight identical stages driven from a ramp, with the ring pin
of each stage driven by the one before it and the other inputs tied to their non-controlling
levels. The measured span runs over stages 3 to 6, so the stages before it shape the input slew and
the ones after it load the output. The stage delay is the mean of the rising and the falling span,
divided by four, which is the stage's share of a ring's lap. The input carries two pulses and the
second one is measured, because the first edge after the operating point finds the inner nodes of a
series stack at their DC levels (it was 4 % slow on sky130 nor3_1). One deck sweeps one row of the grid in
a single ngspice process with `alterparam` and `reset`.

| points | dVtn and dVtp (mV) | use |
|---|---|---|
| fit grid | every pair of -50, -40, -20, 0, 20, 40, 50 (49 points) | the surface fit |
| sweep grid | every pair of -40, -20, 0, 20, 40 (25 points, part of the fit grid) | recovery |
| off-grid | (-30, 10), (10, 30), (30, -30), (-10, -30), (25, 15), (-15, 25), (35, 35), (-35, -5) | recovery and the fit residual; no fit sees them |
| CI sample | every pair of -40, 0, 40, and the first two off-grid points | re-simulated in CI |

The surface is td = c0 + cn n + cp p + cnn n² + cnp n p + cpp p², fitted by column-pivoting QR with
the shifts divided by the 40 mV sweep half-range, so each column of S is in picoseconds per
full-range shift. The fit reaches 10 mV past the sweep so that no estimate of a sweep point falls
just outside the fitted range, which ends at 50 mV.

A path is a chain of 160 stages of one cell, as in a 161-stage ring without its enable. Its
zero-shift delay is the simulated one, never the fitted constant. The first-order estimate is
dP = S⁻¹ dT, and the quadratic estimate starts there and runs Levenberg-Marquardt for at most 50
iterations. A singular set (rank below two, or a condition number over 1e6) is reported by the
names of its paths, and a solve that does not converge or lands outside the fitted range gives no
estimate.

## Commands

| command | does |
|---|---|
| `shift-lens characterise --kit K [--cells a,b] [--results DIR]` | runs the fit-grid and off-grid decks and writes one table a cell |
| `shift-lens chip --kit K --dvtn N --dvtp P -o FILE` | simulates a die at those shifts and writes its path delays |
| `shift-lens estimate --kit K FILE [--typical simulated\|die-average]` | writes each die's shifts, first-order shifts, residuals and condition number |
| `shift-lens tolerance --kit K` | runs the tolerance study and writes the chosen tables, settings and report |
| `shift-lens recovery --kit K [--sample] [--gate]` | the recovery gate on the committed tables, with a fresh CI sample and every table's zero-shift point |
| `shift-lens tables --kit K` | renders the decks of the committed tables and compares their keys |

Every command that simulates takes `--jobs N` (default: the number of cores), and each ngspice run
gets its own run folder and one thread. Results are cached in `build/cache` (or `$SHIFTLENS_CACHE`)
under a SHA-256 of the deck, its `.spiceinit`, `ngspice -v`, the ngspice program itself, the spinit
it reads with the code models that the spinit names, and every file the deck includes, OSDI files
included. The spinit is the one ngspice opens: `$SPICE_SCRIPTS/spinit`, else
`$SPICE_LIB_DIR/scripts/spinit`, else the one in the data folder compiled into the program. When
that file is missing, nothing runs. A run that exits non-zero, prints an error or leaves a
measurement unset is never cached, and whatever needs it fails with the deck's name and the tail of
its log. A cache entry whose points or measures differ from its deck's is an error, never a result.
Every output file is checked, and a failed write names its path.

Path delays are CSV with the unit in the header:

    die,path,stages,delay_ps
    die-n20,nand4_1,160,8986.290000
    die-n20,nor3_1,160,14424.948000

These two lines are what `shift-lens chip --kit sky130 --dvtn 20 --dvtp 0` wrote with the committed
settings on 2026-12-20, and `shift-lens estimate` read them back as dVtn = 19.89 mV and
dVtp = 0.04 mV.

`--typical die-average` takes each path's zero-shift delay from the average of the dies in the file,
as section II-A of the reference does. The shifts that the dies share then cancel, so the estimates
are relative to that average, the output says so, and a file of one die is refused.

## Results

The committed tables in `results/KIT/tt/` name the run that made them, the simulator setting and
the key of every deck behind them. `results/settings.toml` holds the setting that the tolerance
study chose and its measured noise bound. All figures below come from the run "tolerance and step
study of 2026-12-20 (ngspice-45)", and the worst recovery error from the gate runs of the same day.

| kit | condition number of S | noise bound (mV) | setting | worst recovery error (mV) |
|---|---|---|---|---|
| sky130 | 12.16 | 0.629 | default tolerances, 2 ps step | 0.242 |
| sg13g2 | 5.11 | 0.546 | default tolerances, 5 ps step | 0.284 |

The noise bound is the condition number times the largest off-grid fit residual of the pair,
divided by the infinity norm of S, and must be under 1 mV. The study compares ngspice's default
tolerances and tight ones (reltol 1e-5) at a maximum time step of 1, 2 and 5 ps, and keeps the
setting with the fewest accepted time points whose bound is under the limit
(`reports/tolerance-*.md`). Tight tolerances moved the bound by less than 10 % on either kit,
because the residual is mostly the quadratic's own fit error. The step matters more on sky130,
where 5 ps put the bound at 1.009 mV (default) and 1.002 mV (tight), over the limit, so 2 ps was
kept. On SG13G2 every setting stayed under 0.59 mV and 5 ps was kept, with a fifth of the time
points of 1 ps. The gate recomputes the bound from the committed tables and fails unless
`results/settings.toml` gives the same figure.

The recovery gate requires every threshold shift of every sweep and off-grid point, and of the
fresh CI sample, to be recovered within 2 mV. With `--sample` it also simulates the zero-shift
point of every committed table of the kit afresh, and every fresh value must lie within the noise
bound of its committed row, taken through the pair's S. A table is read only for the kit, corner
and cell that its header names, with every fit-grid and off-grid point exactly once and each stage
delay equal to the mean of its two spans.

## Sign-off

`signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is
signed off. `signoff/sky130.toml` and `signoff/sg13g2.toml` judge the models at the typical corner.
Each includes its kit's `signoff/KIT.limits.toml`, the specification's locked part (kind, kit,
corner and the recovery rows), which `signoff run` compares with the specification's copy. No
Liberty is written yet, so each sets `no_liberty` and holds the recovery figures by `[[spec]]` rows
over the `recovery` bench, which runs the CI sample with one job. The planted fault
`tests/faults/swap_s_columns.patch` swaps the nMOS and pMOS columns of S in a copy, which is also
the Jacobian of the quadratic solve, and the `estimates` row, which counts recovery points without
an estimate, must then fail. In the CI run of 2026-12-20 the faulted copies left 43 of the 44
points without an estimate on sky130 and 42 of 44 on SG13G2.

CI runs `.ci/run`, which installs the packages and calls `bash scripts/test.sh`. On 2026-12-20 a
clean clone of main (commit 8e3c350) passed it in 5 min 2 s on 8 cores with an empty HOME. Each
kit's faults check took 86 to 89 s, most of it the rebuild of the faulted copy, in which ccache
compiles only the patched file and the file that holds the source path. The benches and the
faulted copies read the results that the gates had simulated, so no deck ran twice.
