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
and the `signoff` command, which is the project's sign-off tool. The scripts install the Debian
packages they use (CMake, ccache, Eigen, toml++, CLI11, nlohmann-json, fmt, Catch2 and OpenSSL),
all of which Debian serves under the names the design gives.

Run the main job, which characterises nand4_1 and nor3_1 on both kits, simulates a die on each at
dVtn = +17 mV and dVtp = -23 mV, and estimates its shifts:

    bash scripts/main.sh

Run the tests, the accuracy gates and sign-off:

    bash scripts/test.sh

The main job leaves its tables and estimates in `build/main`. On 2026-12-20 it took 6 minutes on
8 cores with an empty cache and estimated (16.85, -22.84) mV on sky130 and (16.85, -22.81) mV on
SG13G2.
The test command builds the project, runs the unit tests, checks that the committed tables still
come from the present decks, runs the recovery gate on both kits with a fresh sample, runs
`signoff run` on both kits' configurations and prints `signoff/pending`. Only a sign-off whose last
line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed
stands on the pending list.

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
| `shift-lens recovery --kit K [--sample]` | the recovery gate on the committed tables, with a fresh CI sample |
| `shift-lens tables --kit K` | renders the decks of the committed tables and compares their keys |

Every command that simulates takes `--jobs N` (default: the number of cores), and each ngspice run
gets its own run folder and one thread. Results are cached in `build/cache` (or `$SHIFTLENS_CACHE`)
under a SHA-256 of the deck, its `.spiceinit`, `ngspice -v` and every file it includes, OSDI files
included. A run that exits non-zero, prints an error or leaves a measurement unset is never cached,
and whatever needs it fails with the deck's name and the tail of its log.

Path delays are CSV with the unit in the header:

    die,path,stages,delay_ps
    die-n20,nand4_1,160,8985.734000
    die-n20,nor3_1,160,14424.144000

These two lines are what `shift-lens chip --kit sky130 --dvtn 20 --dvtp 0` wrote with the committed
settings on 2026-12-20, and `shift-lens estimate` read them back as dVtn = 19.94 mV and
dVtp = 0.01 mV.

`--typical die-average` takes each path's zero-shift delay from the average of the dies in the file,
as section II-A of the reference does. The shifts that the dies share then cancel, so the estimates
are relative to that average, the output says so, and a file of one die is refused.

## Results

The committed tables in `results/KIT/tt/` name the run that made them and the key of every deck
behind them. On 2026-12-20 `shift-lens characterise --no-cache` on both kits wrote tables identical
to the committed ones, byte for byte. `results/settings.toml` holds the tolerance setting that the study chose and its
measured noise bound. All figures below come from the run "tolerance study of 2026-12-20
(ngspice-45)".

| kit | condition number of S | noise bound (mV) | tolerance | worst recovery error (mV) |
|---|---|---|---|---|
| sky130 | 12.16 | 0.656 | default | 0.172 |
| sg13g2 | 5.11 | 0.570 | default | 0.241 |

The noise bound is the condition number times the largest off-grid fit residual of the pair,
divided by the infinity norm of S, and must be under 1 mV (`reports/tolerance-*.md`). Tight
tolerances (reltol 1e-5) moved the bound by less than 2 % on either kit, because the residual is the
quadratic's own fit error rather than simulator noise. Both settings took the same number of time
points, which the 1 ps step bounds, and tight took 6 to 15 % more wall time, so the study kept
ngspice's defaults. The recovery gate requires every threshold shift of every
sweep and off-grid point, and of the fresh CI sample, to be recovered within 2 mV.

## Sign-off

`signoff/sky130.toml` and `signoff/sg13g2.toml` judge the models at the typical corner. No Liberty
is written yet, so each sets `no_liberty` and holds the recovery figure by a `[[spec]]` row over the
`recovery` bench, which re-simulates the CI sample with one job. The planted fault
`tests/faults/swap_s_columns.patch` swaps the nMOS and pMOS columns of S in a copy, which is also
the Jacobian of the quadratic solve, and the `estimates` row, which counts recovery points without
an estimate, must then fail. In the CI run of 2026-12-20 the faulted copies left 43 of the 44
points without an estimate on sky130 and 42 of 44 on SG13G2.

CI runs `.ci/run`, which installs the packages and calls `bash scripts/test.sh`. On 2026-12-20 a
clean clone of main passed it in 10 min 35 s on 8 cores with an empty HOME. Sign-off took most of
it: its spec rows ran for 66 s (sky130) and 83 s (SG13G2), and its faults for 84 s and 122 s,
because each run re-simulates its sample with one job and rebuilds the faulted copy. In that
rebuild ccache compiles only the patched file and the file that holds the source path.
