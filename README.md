# shift-lens

shift-lens estimates the nMOS and pMOS threshold shifts of a die from the delays of monitor paths
built of standard cells, following *On-die parameter extraction from path-delay measurements*
(Takahashi et al., sections II and III). It characterises each monitor cell with ngspice at injected
threshold shifts, fits the quadratic response surface of the reference to the stage delay, and
solves the surfaces of a pair of paths for the shifts that explain a die's delays. It runs the same
way on sky130 (sky130_fd_sc_hd) and IHP SG13G2 (sg13g2_stdcell), and every number it reports comes
from its own ngspice runs.

This release covers the reference's seven cells on both kits at the typical corner: inv_1, nand2_1,
nand4_1, nor2_1 and nor3_1 of the kit, and the project's own nnmos and ppmos, whose delay is set
mainly by one device type. It ranks every pair of them on scaled paths and sweeps each pair with the
reference's tester error, as the reference does, and gates two pairs, (nand4_1, nor3_1) and (nnmos, ppmos), as chains and as full rings closed through the
kit's nand2_1 enable stage. It reads path delays of either form and ring frequencies. It also writes
each kit's monitor library at the typical corner as NLDM Liberty, which OpenSTA and Yosys read and
signoff holds to ngspice and to the kit's own tables. The library holds the kit's five cells. nnmos
and ppmos are characterised as well but left out of it, because their transition tables miss
ngspice between grid points (below). What the architecture plans beyond it is listed in
`signoff/pending`.

## Setting up a machine

You need Debian 13 with ngspice 45, Yosys, OpenSTA (`sta`) and Magic 8.3 on the PATH, `$PDK_ROOT`
holding `sky130A` and `ihp-sg13g2`, and the `signoff` command, which is the project's sign-off tool. Both commands below install the
Debian packages they use (CMake, ccache, Eigen, toml++, CLI11, nlohmann-json, fmt, Catch2, OpenSSL
and gnuplot), all of which Debian serves under the names the design gives. gnuplot comes as
`gnuplot-nox`, the build without a display.

Run the main job, which characterises the reference's seven cells (inv_1, nand2_1, nand4_1, nor2_1,
nor3_1, nnmos and ppmos) on both kits, ranks and sweeps their pairs, writes each kit's monitor library as
Liberty, simulates the zero-shift rings of length 21 of both gated pairs and a (nand4_1, nor3_1) die
of such rings at (30, -20) mV, which `shift-lens estimate` reads to accept that length, simulates a die on each
kit at dVtn = +17 mV and dVtp = -23 mV as 160-stage chains of each pair and as rings of length 21 of
(nand4_1, nor3_1) read out as frequencies, and estimates its shifts from each:

    bash scripts/main.sh

Run the tests, the accuracy gates and sign-off:

    bash scripts/test.sh

The main job leaves its tables, ring reports, rankings and estimates in `build/main`. On commit
6a3a148 (2026-12-21) it took 144 s on 8 cores with the cache of the day's earlier runs, so most of
its decks were read from the cache. Before nnmos and ppmos were added it took 269 s with an empty
cache. From the (nand4_1, nor3_1) chains it estimated (16.85, -22.84) mV on sky130 and
(16.84, -22.76) mV on SG13G2, from the (nnmos, ppmos) chains (16.91, -23.05) mV and
(16.91, -22.62) mV, and from the ring frequencies, simulated at the reference setting,
(17.14, -23.16) mV and (16.90, -22.90) mV.

The test command installs the packages, builds the project, runs the unit tests, builds them again
with AddressSanitizer and UBSan in `build/sanitize` and runs them there, beside the gates and the
sign-off, printing their log in a last step (any sanitizer report fails that step, even from a test
that expects a failure), checks that the
committed tables still come from the present decks, runs the recovery gate of both gated pairs on
both kits, side by side, with a fresh sample and each pair's ring gate, ranks and sweeps every pair again and
compares the result with `reports/rank-KIT.md`, `reports/sweep-KIT.md` and `reports/sweep/`, fails
unless `signoff/pending` lists exactly the pairs that miss the sweep's bound, writes both kits'
monitor libraries into `build/lib` from the committed arc tables and simulates each table's sample
afresh (below), runs both kits' wire gates and Magic extractions and compares their reports and
tables with the committed ones, runs `signoff run` on both kits' configurations side by side and
prints `signoff/pending`. Each command run side by side writes its own log, which the step prints
in kit order when both have ended. Each
step prints its wall time and the CPU time of its processes. The unit tests run with `TMPDIR` at an
empty folder (`build/test-tmp`, and `build/sanitize/test-tmp` for the sanitizer run), and the step
fails when they leave anything there: each test process keeps its folders in one folder of its own,
which a Catch2 listener removes when the process's tests end, failed or passed. Among the unit tests,
`tests/cli/map_and_time.sh` maps a 4-bit adder (`tests/designs/adder4.v`) with Yosys onto each
committed library alone, proves the mapped netlist equal to the RTL, fails on any cell outside the
library, and times it in OpenSTA with `sta/read_library.tcl`, failing on any warning or error line.
ABC's default mapper crashes on a library without a buffer cell, so the script ends ABC's script
with the older `map` command. It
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
a single ngspice process with `alterparam` and `reset`. The inner off-grid points form one deck
(`offgrid`) and the edge points another (`edge`), so the inner deck kept its text and cache key when
the edge points were added.

| points | dVtn and dVtp (mV) | use |
|---|---|---|
| fit grid | every pair of -50, -40, -20, 0, 20, 40, 50 (49 points) | the surface fit |
| sweep grid | every pair of -40, -20, 0, 20, 40 (25 points, part of the fit grid) | recovery |
| off-grid, inner | (-30, 10), (10, 30), (30, -30), (-10, -30), (25, 15), (-15, 25), (35, 35), (-35, -5) | recovery and the fit residual; no fit sees them |
| off-grid, edge | (45, 45), (-45, -45), (45, -45), (-45, 45), near the corners of the fitted range | as the inner off-grid points |
| CI sample | every pair of -40, 0, 40, and the first two inner off-grid points | re-simulated in CI |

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

## How a ring is simulated

A ring of length N holds N - 1 monitor cells and the kit's nand2_1 as its enable stage, all
gate-shifted, so every stage sees the die's shift. The enable stage takes the last monitor cell's
output on its ring pin and the enable on the input that the kit ties to the supply. The monitor
cells keep the ties of the kit file. While the enable is low the operating point holds every node
at a rail, and its rising edge launches the first lap. An inverting cell needs an odd N, because
the ring must hold an odd number of inversions (one a monitor cell that inverts, plus the enable).
A ring of even inversions is refused by name before any deck is written.

The ring deck (`decks/ring.sp`) measures the period at the enable stage's output on rising and on
falling edges, over a fixed count of periods after a fixed count of settling periods, and the lap
is half their mean. The simulated time is sized from the chain model of the ring at its shift,
with a 10 % margin, so a ring that runs much slower than its model leaves a measurement unset and
fails. The counts were chosen by `shift-lens rings --study`
(`reports/ring-study-KIT.md`, run "ring period study of 2026-12-20 (ngspice-45)"). It compared one
to four settling periods and one to eight measured periods on the 21-stage rings of nand4_1 and
nor3_1 at zero shift and at (30, -20) mV, against eight measured periods at tight tolerances and a
1 ps step. One settling and one measured period moved the zero-shift laps by at most 0.011 mV
through the ring pair's S and the gate's estimate by at most 0.024 mV, well within each kit's noise
bound, so every ring deck uses them.

The zero-shift rings run at the study's reference setting (tight tolerances and a 1 ps step), not
at the kept one, because their laps are absolute delays that a measured die is read against.
Against the reference the kept step biases the zero-shift laps by up to 0.10 ps on sky130
(0.43 mV through S) and 0.70 ps on SG13G2 (0.88 mV). That bias is common to the zero-shift and the
shifted rings of one setting, so it cancels in a die simulated at the kept setting, but not in a
die measured on silicon or simulated elsewhere. The dies that stand in for silicon, `shift-lens
chip --form ring` and the ring gate's, therefore run at the reference setting too, while the
chain tables that give the surfaces stay at the kept one. The 21-stage zero-shift rings at the
reference setting, simulated as a die and read with the kept setting's rings as td_typ, read
(-0.114, +0.015) mV for (nand4_1, nor3_1) and (+0.001, +0.005) mV for (nnmos, ppmos) on sky130,
and (-0.007, -0.298) mV and (-0.279, -0.043) mV on SG13G2. Read with the reference setting's own
rings they read zero, and the ring gate holds a fresh zero-shift die to within the noise bound of
zero. Their laps equal those of the ring study's reference row, which ran four settling and eight
measured periods, to the table's three decimals (1140.938 and 1812.707 ps on sky130, 1483.464 and
1670.946 ps on SG13G2).

A ring deck keeps only the enable stage's output (`.save v(n0)`). A 161-stage ring at a 1 ps step
held 2 to 5 GB when every node was kept, and eight such runs at once exhausted the 23 GB machine
and were killed; the laps are the same either way (1140.938000 ps for the sky130 nand4_1 ring of
21 at the reference setting).

A ring's surface is N - 1 times the monitor cell's chain stage surface plus the nand2_1 stage
surface, unless the ring grid (`results/KIT/tt/ring-grid.csv`) holds the cell at that length. The
grid holds the rings of 21 of nnmos and ppmos on both kits, each simulated whole at the reference
setting at 25 points (-50, -25, 0, 25 and 50 mV in each threshold), and the quadratic fitted over
their laps is their surface. The chain model gave these rings a larger sensitivity than their own,
because the stages next to the enable see edges and loads that no chain gives them, and a boost
cell's delay depends on how long its input rested (2 ns in the chain deck, about 4 ns in the ring
of 21). Read by the chain model, their rings of 21 missed 2 mV at sweep points on both kits. The
grid's levels miss every sweep level but zero, so the sweep points test the fit at shifts that it
never saw. Every ring estimate needs the grid file, a missing one is an error, and the grid's
zero-shift laps must be the ring table's. Either way td_typ is not the surface's constant but the
lap of the zero-shift ring of the same cell and length, so a constant offset between the model and
the ring cancels.

## How nnmos and ppmos are chosen

nnmos is an inverter whose output is charged and discharged through nMOS devices, with a small
pMOS restoring the high level, and ppmos is its dual (section III-B of the reference). Each kit has
three candidates of each in `cells/KIT/`, one subcircuit a file, listed in `kits/KIT.toml` with their
topology and the instances that restore the level.

| candidate | form |
|---|---|
| `nnmos_ref`, `ppmos_ref` | the reference's form: the load device's gate is tied to a rail |
| `nnmos_pushpull`, `ppmos_pushpull` | the load device is driven by the complement of A from a small internal inverter |
| `nnmos_boost`, `ppmos_boost` | the load device's gate is driven beyond the rail, so it carries the edge to the far rail |

The devices that set the delay are of the types the kit's standard cells use (sky130:
`nfet_01v8` and `pfet_01v8_hvt`; SG13G2: `sg13_lv_nmos` and `sg13_lv_pmos`), so each cell measures
the standard cells' shift. The kit loader refuses an own cell holding any other device, or any
element that is not a transistor, and names the instance and its type. The nMOS devices that set
the delay are twice the minimum length on both kits (0.30 um on sky130, 0.26 um on SG13G2), as the
reference advises, because a longer channel moves the current less for a given length error. The
SG13G2 pMOS devices that set the delay are also 0.26 um. The sky130 ppmos devices stay at the
minimum 0.15 um: this pMOS's threshold rises with length (0.79 V at 0.15 um, 0.88 V at 0.30 um at
the slow corner), and at 0.18 um the ppmos_boost headroom fell from 0.217 V to 0.117 V in a trial.
The restorers are long and narrow, so they stay weak.

A load device keeps conducting below threshold, so a DC sweep overstates its reach. Each candidate
is therefore judged in a transient run (`shift-lens headroom`, `decks/headroom.sp`) at the kit's
slow corner (the slow Liberty corner's section, supply and temperature) with its own type's
threshold raised by 50 mV. A chain of seven candidates is driven from a ramp, and stage 5 has its
restoring devices removed, so its own-type edge is carried by the own-type devices alone. The
headroom is how far that output has passed the whole candidate's DC switching point Vm one stage
delay after it crossed Vm. A candidate needs 0.2 V. The figures come from the run "headroom run of
2026-12-20 (ngspice-45)" (`reports/headroom-KIT.md`). The ratio is the own type's sensitivity over
the other type's, |cn/cp| or |cp/cn| of the stage surface's gradient at zero shift, from the grid rows
of the run "candidate run of 2026-12-20 (ngspice-45)" (`reports/rank-KIT.md`), which the tables
keep unchanged (see Results).

| kit | candidate | headroom (V) | ratio | tt stage delay (ps) |
|---|---|---|---|---|
| sky130 | nnmos_ref | +0.037 | 12.2 | 161.2 |
| sky130 | nnmos_pushpull | +0.044 | 6.7 | 179.9 |
| sky130 | nnmos_boost | +0.308 | 7.5 | 192.3 |
| sky130 | ppmos_ref | -0.029 (never crosses Vm) | 2.2 | 277.4 |
| sky130 | ppmos_pushpull | +0.005 | 3.4 | 256.2 |
| sky130 | ppmos_boost | +0.207 | 4.7 | 218.3 |
| sg13g2 | nnmos_ref | +0.059 | 12.5 | 81.4 |
| sg13g2 | nnmos_pushpull | +0.084 | 4.9 | 87.2 |
| sg13g2 | nnmos_boost | +0.293 | 17.9 | 48.7 |
| sg13g2 | ppmos_ref | +0.026 | 3.5 | 224.0 |
| sg13g2 | ppmos_pushpull | +0.036 | 3.7 | 203.8 |
| sg13g2 | ppmos_boost | +0.261 | 1138 | 123.7 |

Only the boost forms meet the headroom, on both kits. Of the pairs of candidates that meet it, the
one with the lowest condition number on scaled paths is kept, and it is accepted when it ranks
lowest of all 21 pairs of the kit's seven cells. On both kits that is (nnmos_boost, ppmos_boost),
kept in `kits/KIT.toml` as `[chosen]`, and it ranks first (below).

The boost cells work as follows. In the sky130 nnmos_boost the pull-up's gate is charged to VPWR
through two pMOS devices while A is high, and a slow internal inverter cuts it off after A falls, so
the rising output lifts the gate above VPWR through the pull-up's own gate capacitance. The SG13G2
nnmos_boost holds the gate at VDD through a pMOS while A is high, and when A falls the internal
inverter kicks it above VDD through a MOS capacitor, and a second one couples it further as the
output rises. Each ppmos_boost is the dual. Their high ratios rest partly on cancellation: in the
SG13G2 cells the internal inverter slows the cell and the device that holds the gate speeds it, so
the other type's two terms nearly cancel, and in the sky130 ppmos_boost the nMOS sensitivity is
negative. The boosted node goes beyond the rails at every corner and forward-biases the junctions on
it. The models include that current, but a layout must deal with it, and substrate injection and
latch-up were not studied. On sky130 the device that discharges the boosted node (XD0) then holds
more than 1.95 V from drain to source and from drain to gate on every lap, at every corner, tt
included, and at a 1.95 V supply other devices of both cells exceed it too. The kit rates its 1.8 V
devices, and states their models valid, up to 1.95 V (SkyWater SKY130 PDK documentation, Device
Details, "1.8V NMOS FET"). Their reliability under this stress was not studied. On SG13G2 the
devices' voltages were not compared with the kit's ratings. In the SG13G2 boost cells the load
device stays on while the other device holds the output, so the levels are ratioed: the nnmos_boost
low level sits 75.6 mV above VSS and the ppmos_boost high level 88.9 mV below VDD at tt, within the
10 % that the leakage deck and signoff's logic check allow (the test "every cell of both kits gives
its function's levels at DC"). The restorers finish each edge slowly, so the arc deck gives these
cells four times the usual settling time.

## How pairs are ranked

Before pairs are compared, each path's ring length N is scaled so that every path of the set reaches
the same largest delay change over the 25 sweep points, as section II-B of the reference does
(`shift-lens rank`, `reports/rank-KIT.md`). A path is N - 1 stages of its cell as a chain, until full
rings exist for every cell. The target is the change of the least sensitive cell at N = 161, and N
is the nearest odd count (every cell here inverts) that meets it, never below 21. A path more than
5 % off the target after rounding is listed as a miss with its error. The largest change is taken
from the simulated rows of each table, not from the fitted surface. Each row of the scaled S is
N - 1 times the gradient of the cell's stage surface at zero shift, and pairs are ranked by its
infinity-norm condition number.

## How pairs are swept with tester error

`shift-lens rank` then sweeps every pair at its scaled lengths with the tester error of section
II-B of the reference and writes `reports/sweep-KIT.md` with its data in `reports/sweep/`. The delay
of a path at each of the 25 grid points is N - 1 times the simulated stage delay there, and
+/-31.25 ps is added to each path before the quadratic solve. The worst case takes every sign
combination, and the random case takes 200 uniform draws a point from the seed 20261221, the same
draws for every pair. A point's error is the larger of its two threshold errors. It misses above
10 mV or without an estimate, and an estimate outside the fitted range of +/-50 mV is no estimate.
Each pair gets its worst case, the mean and nearest-rank 95th percentile of its 5000 draws, and its
misses.

A path that the scaling could not bring to the target change (the sky130 boost cells, held at the
floor of 21) carries more signal than the others. The report therefore also gives each pair's worst
case at equal change, with each path's tester error multiplied by its change over the target, and
the plot and the rank correlation compare that figure. Misses are judged at the scaled lengths.
Many pairs have no estimate at some point, so the plot and a second correlation count the solve's
converged estimates outside the fitted range too. Those extrapolate the surfaces, and no
simulation backs them. The draws' 95th percentile is also given over the seed and the next four,
as a score. The best pair, (nnmos, ppmos) and (nand4_1, nor3_1) are swept once more with both stage
counts multiplied until the longer path has 160 stages. `bash scripts/sweep-plots.sh KIT` draws the error against condition number and
the draws' histograms with gnuplot from the CSV files, and each plot names its script and data. The
test command sweeps again, compares the reports and CSV files with the committed ones, and fails
unless `signoff/pending` holds a `plan:sweep:KIT:FIRST+SECOND` row that states the figure of each
pair that misses, and no row for a pair that meets the bound.

## How a library is characterised

`shift-lens liberty` writes the monitor library of a kit at a corner as NLDM Liberty: the cells
that `library` lists in `kits/KIT.toml`, by their full names (inv_1, nand2_1, nor2_1, nand4_1 and
nor3_1 on both kits), and a Verilog model of each own cell beside it when an own cell is listed. Each
cell's inputs and function are given in the kit file, where the kit loader checks that the
function reads, that its sense on the ring pin agrees with `inverting`, and that the ties let the
output follow the ring pin. Area comes from SIZE in the kit's cell LEF, or for an own cell, which
has no layout yet, from the kit file. Every number comes from ngspice runs of the cell's own
netlist, the kit's or the project's, with the kit's models, at the corner's section, supply and
temperature.

The thresholds, the derate and the units are read from the kit's own Liberty of that corner when
the command runs, so delays are measured at 50 % and transitions between 20 % and 80 % with
`slew_derate_from_library` 1 on both kits. The written header is read back and compared with the
kit's, and any difference fails the command (design review R3).

| deck | measures |
|---|---|
| `decks/arc.sp` | one input pin on a straight ramp whose 20-80 % time is the index value, the other inputs at the level that lets the output follow it, and a load capacitor on the output: the delay and transition of the output edge, the supply charge over the edge, the input charge, and the settled supply current |
| `decks/leakage.sp` | every input state at DC: the power drawn from the supply and from each input held high, and the output level |

Each table point is two runs, the input rising and the input falling, and each starts from the
operating point. The inner nodes of a series stack that has idled at DC are the slowest start, so
a table holds the slowest history of its edge. On the SG13G2 nor3_1 an output rise from A was
202.4 ps from DC and 191.9 ps when A had risen 2.35 ns before it fell (0.42 ns input transition,
4.6 fF, the test "the rise delay of SG13G2 nor3_1 A from the arc deck is that of a fall from DC,
not of a recent toggle"). A run whose output ends more than 1 % of the swing away from its end state's DC level, which the
leakage deck gives and which lies within 10 % of the rail, fails the command, naming the deck, the
point and the run. For the kit's cells that level is the rail. The SG13G2 boost cells settle at
ratioed levels, so a check against the rail would fail a settled run. The own cells' weak
restorers finish each edge slowly, so the kit file gives them four times the usual settling time
(`settle_factor`). From the same runs come the energies, the supply's energy
over the edge less its leakage and, where the output rises, less the load's CV2, and the pin
capacitances, the charge into the pin over the swing. Charge over a full swing depends only on the end states, so the
written capacitance is the median over the grid. Leakage is taken at a gmin of 1e-15 S, because
ngspice's default of 1e-12 S adds about 2 pW a node, more than some sky130 states leak. The SG13G2
devices draw gate current from an input held high, and that power counts as leakage too. The
leakage deck also checks every output level against the function, within 10 % of the swing.

Each deck sweeps all its points in one ngspice process with `alterparam` and `reset`, so sky130's
model loading is paid once a deck. A table's grid starts as seven points per axis, spread evenly in
log over the range of the kit's own tables for that cell. Every midpoint between grid points
(along each axis and at the centre of each grid cell) is then simulated and compared with bilinear
interpolation of the grid. A midpoint misses when it is off by more than 2.5 % and more than 1 ps,
half of signoff's arc bound, and the interval it lies in gains that midpoint. Rounds repeat until
nothing misses, for at most five rounds and 20 points per axis. A cell with a midpoint still
missing after that is left out of the written library, and the command lists it with every
missing midpoint's pin, table, point and values, so that it can stand in `signoff/pending` with
its error. The SG13G2 ppmos_boost, which the arcs check of signoff had passed at its own points, is
left out this way: 77 midpoints of its 20 x 20 grid still missed after four rounds, 75 of them in
rise_transition, the worst by 5.85 % (30.50 ps simulated against 32.28 ps interpolated at
48.77 ps and 5.56 fF).

Each cell refines on its own. A cell's next round starts as soon as its own round ends, and the
waiting decks start earliest round first, then costliest first. The cost of a first-round deck is
its runs times the cell's transistor count. A later round's deck costs its runs times its pin's
measured time a run in the round before, plus the model load, which the cell's leakage deck gives.
A deck whose cost exceeds its share of the round (the round's cost over the job count) is split
into pieces of whole points, and no piece holds fewer runs than 20 model loads take, so a split
adds at most 5 % of ngspice time. sky130's model load of about 5 s keeps its decks whole, while
SG13G2's decks split. A split gives bit-identical values (the test "an SG13G2 nor3_1 arc split into
pieces measures every point as the whole deck does", and its sky130 nand2_1 twin), and because it is decided from the cached times, a rerun
splits the same way and reads every piece from the cache.

### Arc tables and their sample

A characterisation writes, beside the library, one arc table a cell
(`FOLDER/KIT/CORNER/liberty/CELL.csv`): every pin's delays, transitions, energies and pin charges
at every point of its final grid, in seconds, joules and farads to seven digits, with the grid's
rounds and midpoints and whether the cell was written or left out. Its leakage states go to
`CELL-leakage.csv`. The library is always written from these tables as they read back, so a
library written from committed tables equals the one its characterisation wrote. The committed
tables in `results/KIT/tt/liberty/` come from the run "Liberty arc-table run of 2026-12-21" of
`shift-lens liberty` (every deck afresh, four jobs), which took 3764 ngspice-seconds on sky130 and
685 on SG13G2. To renew them, run the main job and copy `build/main/lib/KIT/tt/liberty/` and the
library into `results/` and `lib/`.

The test command does not characterise. `shift-lens liberty --from-tables --sample` writes each
library from the committed tables and simulates a fixed sample of each table again: on every pin
the grid's first point, its middle point and its last, and every leakage state. Each table names
its sample's decks with their cache keys, so a table made by other decks fails by name, as a chain
table does. Every fresh value must equal the committed one within 0.1 %, or within a floor for
values near zero (1 fs, 0.1 aJ, 0.1 aF, 0.01 fW, 0.1 mV). ngspice gives the same values for the
same deck, so in the run that made the tables the fresh sample differed from them only by their
rounding to seven digits (the worst 4.8e-5 % on both kits). A change that moves a value by more
than 0.1 % therefore fails the step, while signoff's arcs check still simulates the written
library on its own. The sample is 17 decks of 106 runs a kit: 140 ngspice-seconds on sky130, where
every deck loads the models, and 8 on SG13G2. The test "the sample of SG13G2 inv_1 simulated again
equals its committed table, and a swapped or doubled value misses" holds one table to a second
simulation and plants a swapped rise and fall and a doubled transition.


## How a wire is modelled

A wire segment is a layer, a width and a length, driven by a saturated ramp behind a resistance
into a load. Its resistance and capacitance come from the kit's typical tech files, named in the
`[wires]` table of `kits/KIT.toml` and read where they lie under `$PDK_ROOT`. Per unit length, R is
the sheet resistance over the width and C is CPERSQDIST times the width plus twice EDGECAPACITANCE.
Capacitance and the layer's minimum width come from the tech LEF on both kits. Sheet resistance
comes from the nominal tech LEF's RESISTANCE RPERSQ on sky130, and from the typical ITF's RPSQ on
SG13G2, because SG13G2's tech LEF holds the high-resistance values (0.135 against 0.110 ohm/sq on
Metal1). The reader refuses a missing file or layer, a layer without one of those keywords, a
garbled number and a LEF unit other than picofarads and ohms with a factor of 1, naming the file and
line. The routing layers are sky130's met1 to met5 and SG13G2's Metal1 to TopMetal2.

`wires/KIT.toml` lists the segments by name with their layer, width (by default the layer's
minimum), length, driver and load, and names its drivers once in a `[drivers]` table. Each
segment's RC ladder has N pi sections, where N is the least count up to 40 whose far-end 50 % delay
and 20-80 % slew are within 0.5 % of the 1000-section ladder's at a step with no driver resistance
and no load. That case is the hardest, and it depends only on time over the wire's RC product, so
every wire of both kits gets the same N of 8 (7 sections miss by +0.518 % on the slew and 8 pass at
+0.396 %). The sizing is still run for every wire, in one deck of all 40 candidates beside the
reference (`decks/wire.sp`). Each deck's time step and stop time follow from the Elmore time of the
ladder values it writes.

The reduced models are computed from the segment's own R, C, driver resistance and load, and never
read back from a deck. They are the Elmore time and the D2M metric of the transfer function's
moments (both step-input metrics), a two-pole Pade model from the first four moments whose ramp
response gives the far-end delay and slew (one pole at the Elmore time where a pole is not real and
negative), and the O'Brien-Savarino pi from the first three moments of the driving-point admittance.
The pi is the load a driver sees only where the wire's resistance is at most the driver's, and the
written ladder elsewhere: on 2 mm of 0.14 um met1 behind 100 ohm the pi's delay at the driver's
output is 20.6 % off the ladder's.

`shift-lens wires` runs every segment of the file with its written ladder, the 1000-section ladder
and the pi, each behind its own copy of the driver, and prints the wire gate's figures. It writes
the report, the segment table, one SPEF of the written ladders and one of the pi models (IEEE 1481,
one `*D_NET` a segment, the wire's capacitance only, since the receiver's pin capacitance comes
from the Liberty), and a Verilog netlist that places each segment between two inverters of the
kit's monitor library. `tests/cli/spef_in_sta.sh` reads a SPEF with its netlist and library in
OpenSTA (`sta/wires.tcl`), fails on any warning or error line, and holds each net's wire
capacitance to the segment's within 0.1 %. It also holds each net's Elmore delay, as OpenSTA's
`dmp_ceff_elmore` calculator reduces the SPEF network, within 0.1 % to the closed form of the form
it was told: Rw (Cw/2 + Cpin) for a ladder, whatever its N, and 12/25 Rw (5/6 Cw + Cpin) for the
pi, with the receiver's Liberty pin capacitance as Cpin. So a wrong `*R_UNIT` or a pi with the
whole wire resistance fails. The calculator's own wire arc delay is a one-pole response to the
driver's waveform and falls short of the Elmore delay; it is printed, not checked.

## How a wired stage is checked against layout

The wire models are only as good as the tech files' per-unit figures, so wired stages are drawn,
extracted by Magic and fitted. `wires/KIT.extracted.toml` names the driver and the receiver cell
(inv_1 on both kits), the input transition, and per layer and width the fit lengths, the unseen
lengths and any listed lengths. Magic draws each stage as it sits in a ring (`magic/stage.tcl`
with the kit's `magic/KIT.tcl`): the driver cell, a straight wire on the layer with the via stack
that its pins need, and the receiver cell, with the wire's length between the two via centres. On
sky130 the cells come from the kit's `.mag` views, and on SG13G2 Magic reads the kit's cell GDS with
the kit's Magic tech file. Magic runs in batch mode from the kit's own magicrc, in a run folder of
its own for each stage, as many at once as the pool runs decks. The script flattens the stage,
replaces the cells' labels by its own (input, output, the rails and wells of each cell, and one
label `WIRE` at the wire's midpoint), extracts it with resistance on the wire's net and writes a
SPICE netlist. A crash or a non-zero exit, a missing or empty netlist, a line the reader cannot
parse, a node without a DC path to the input, a supply or the substrate, and a wire label without
exactly two resistors each fail the stage by name. Nothing is retried. Netlists are cached under
the SHA-256 of the stage's parameters, Magic's version, the project's Tcl, every file of the kit's
Magic folder and the cells' layouts, and the test command starts from an empty cache, so it
extracts every stage once a run.

Three behaviours of Magic 8.3.629 shape the script. The cells' own pin labels survive flattening as
names of the wire's net, and ext2spice then wrote several resistor nodes under one name, which put
a 6.7 ohm contact in parallel with a 903 ohm wire, so the script replaces them. extresist does not
spread a net's capacitance over its resistors: it puts all of it on the node of the net's label and
breaks the wire there, so the extracted wire is a T of its two halves. Eight labels along the wire
shorted all but about one eighth of it, and cutting the wire into eight nets with resistor-marked joints
crashed extresist on both kits. On SG13G2, extresist over every net crashed (signal 11) whatever
the label, so it is limited to the wire's net on both kits.

The wire's extracted R is the sum of the two resistors at `WIRE`, vias and the pins' own paths
included, and its C is every capacitor at `WIRE`. Both are fitted by least squares as straight
lines in the length over the fit lengths, and the slopes are reported beside the typical tech
files' figures. One deck at tt holds every stage of an unseen length in three copies side by side:
Magic's netlist as written, the same with the wire's resistors and capacitors replaced by the ladder
of the fitted lines at that length (sized as in the wire gate and written by the same ladder
writer), and Magic's netlist with its own R and C spread over a ladder of 64 sections. Delay runs
from the driver input's 50 % to the receiver nMOS gate's 50 %, and slew is that gate's 20-80 %
time, on both edges. The bench's figures are the largest errors of the second copy against the
first. The third copy shows how much of each error is the lumping of Magic's netlist, which reached
6 to 8 % at 2 mm of the first metal. The fitted R and C must also meet the extracted ones within
1 %, the written ladder's bound in the wire gate, at every unseen length. That check sees a wrong
per-unit R where the delay hardly does, because an inverter's output resistance dwarfs a short
wire's. A listed length is run and reported but left out of the figures. It must miss a limit of
`signoff/KIT.extracted.limits.toml` and stand in `signoff/pending` as `plan:magic:KIT:STAGE`, and
the test command fails when either is untrue.

## Commands

| command | does |
|---|---|
| `shift-lens characterise --kit K [--cells a,b] [--results DIR]` | runs the fit-grid and off-grid decks and writes one table a cell |
| `shift-lens chip --kit K --dvtn N --dvtp P -o FILE [--form ring] [--stages N] [--frequencies]` | simulates a die at those shifts as chains (160 stages by default, at the kept setting) or rings (length 21 by default, at the reference setting) and writes its path delays, or its ring frequencies, under the header line `# setting: NAME` |
| `shift-lens rings --kit K [--cells a,b --lengths 21,41 --long-cells c,d -o FILE]` | simulates zero-shift rings at the reference setting (21, 41 and 81 stages, and 161 for the gated pairs' cells or the `--long-cells`) and writes `results/KIT/CORNER/rings.csv` and `reports/rings-KIT.md`; a part of the rings needs `-o`, so the committed table never loses rows by accident |
| `shift-lens rings --grid --kit K --cells a,b [--lengths 21]` | simulates the rings of those cells over the ring grid at the reference setting and writes `results/KIT/CORNER/ring-grid.csv` and `reports/ring-grid-KIT.md`, with each fit's residuals and its gradient against the chain model's |
| `shift-lens ring-estimates --kit K --cells a,b --lengths 21,161 [--points 30,-20] [--append]` | simulates rings of those lengths at each shift at the reference setting, estimates them with the committed zero-shift rings, and writes `results/KIT/CORNER/ring-estimates.csv` and `reports/ring-estimates-KIT.md`; `--append` adds the dies to the table's rows, refusing a die it holds already |
| `shift-lens rings --study --kit K` | compares settling and measured periods and writes `reports/ring-study-KIT.md` |
| `shift-lens estimate --kit K FILE [--typical simulated\|die-average]` | writes each die's shifts, first-order shifts, residuals and condition number, and names each path's zero-shift delay |
| `shift-lens tolerance --kit K` | runs the tolerance study and writes the chosen tables, settings and report |
| `shift-lens recovery --kit K [--sample] [--gate]` | the recovery gate of (nand4_1, nor3_1) and (nnmos, ppmos) on the committed tables, with a fresh CI sample, every chain table's zero-shift point and each pair's ring gate |
| `shift-lens headroom --kit K` | runs every nnmos and ppmos candidate of the kit at the slow corner and +50 mV and writes `reports/headroom-KIT.md` |
| `shift-lens rank --kit K [--sweep DIR] [--pending FILE]` | scales every path of the kit's seven cells, ranks all their pairs and the candidates' pairs by condition number, sweeps every pair with tester error, and writes `reports/rank-KIT.md`, `DIR/sweep-KIT.md` and `DIR/sweep/KIT-*.csv` (default DIR `reports`); with `--pending` it exits 1 unless FILE lists exactly the pairs that miss the sweep's bound |
| `shift-lens tables --kit K` | renders the decks of the committed chain tables, ring table, ring grid and ring estimates and compares their keys |
| `shift-lens liberty --kit K [--corner tt] [-o DIR] [--tables DIR] [--per-point]` | characterises the kit's monitor library and writes `DIR/KIT/CORNER/shift_lens_KIT_CORNER.lib` (default `build/lib`) and its arc tables under `--tables` (default the same folder); `--per-point` runs one ngspice process a point, as a per-point characteriser does |
| `shift-lens liberty --kit K --from-tables [--sample] [--results DIR]` | writes the library from the committed arc tables and compares their sample decks' keys with the present decks; `--sample` also simulates each table's sample and fails on a value that misses |
| `shift-lens extracted --kit K [--stages FILE] [-o DIR] [--pending FILE] [--run NAME]` | draws and extracts every stage of `wires/KIT.extracted.toml` with Magic, fits the per-unit R and C, runs the stages at the unseen lengths, prints the figures and writes `DIR/KIT/extraction-KIT.md` and `extraction-KIT.csv` (default `build/extracted`); it exits 1 when a stage has no result, a fitted wire misses the extracted one, or `--pending` FILE does not hold exactly the listed stages |
| `shift-lens wires --kit K [--segments FILE] [-o DIR] [--run NAME]` | sizes the ladder of every segment of `wires/KIT.toml`, runs the wire gate, prints its figures and writes `DIR/KIT/wires-KIT.md`, `wires-KIT.csv`, `wires_KIT_ladder.spef`, `wires_KIT_pi.spef` and `wires_KIT.v` (default `build/wires`); it exits 1 and writes no SPEF when a segment has no result |

Every command that simulates takes `--jobs N`, and each ngspice run gets its own run folder and one
thread. A run holds its folder of run folders (`--work`, by default `build/runs`) with a lock while
its decks run, and a second run in the same folder at the same time is refused: in the first
clean-clone run that put the two kits' recovery gates side by side, both used `build/runs` and ran
decks in each other's folders, and the sky130 ppmos ring of 21 stages came out at 2400.7 ps
against its committed 4460.2 ps and was cached under its own key. By default the pool runs as many at once as the process may use CPUs: its CPU affinity,
lowered to the whole CPUs of a cgroup quota where one is set (cgroup v2 `cpu.max` or v1
`cpu.cfs_quota_us`), and never fewer than one. Under `taskset -c 0,1` it therefore runs two. A
quota file that cannot be read as one is an error that asks for `--jobs`. Uncached decks start in
the order of their expected cost, the dearest first, and the Liberty command prints the most runs
it had in flight in its `cost:` line. Results are cached in `build/cache` (or `$SHIFTLENS_CACHE`)
under a SHA-256 of the deck, its `.spiceinit`, `ngspice -v`, the ngspice program itself, the spinit
it reads with the code models that the spinit names, and every file the deck includes, OSDI files
included. The spinit is the one ngspice opens: `$SPICE_SCRIPTS/spinit`, else
`$SPICE_LIB_DIR/scripts/spinit`, else the one in the data folder compiled into the program. When
that file is missing, nothing runs. A run that exits non-zero, prints an error or leaves a
measurement unset is never cached, and whatever needs it fails with the deck's name and the tail of
its log. A cache entry whose points or measures differ from its deck's is an error, never a result.
Every output file is checked, and a failed write names its path.

Path delays are CSV with the unit in the header, and each row names the path's form, a `chain` of
N stages or a `ring` of length N with its enable. The header line `# setting: NAME` names the
simulator setting the dies ran at:

    # setting: default-2p
    die,path,form,stages,delay_ps
    die-n20,nand4_1,chain,160,8986.290000
    die-n20,nor3_1,chain,160,14424.948000

These two rows are what `shift-lens chip --kit sky130 --dvtn 20 --dvtp 0` wrote with the committed
settings on 2026-12-20, and `shift-lens estimate` read them back as dVtn = 19.89 mV and dVtp =
0.04 mV; on 2026-12-21 it wrote the same rows under the setting line and read the same. A file
without the form column is refused, because a chain of 160 stages and a ring of 161 hold the same
monitor cells but have different zero-shift delays. A file without its setting is refused too, as is
any other `# key:` line. `estimate` refuses a die whose setting is not that of its td_typ, the chain
table's for a chain path and the zero-shift rings' for a ring path, and names both, because the
step's bias cancels only within one setting (above). A die measured on silicon names the setting
`silicon`, and with simulated td_typ it is read only against td_typ at the reference setting, which
stands in for silicon. A die of both forms at one setting is therefore refused with simulated
td_typ; `--typical die-average` compares no setting. The chain tables and the zero-shift rings hold
no wiring and nothing on a measured node but the next stage, and are simulated at tt and the kit's
typical supply and temperature (1.80 V and 25 C on sky130, 1.20 V and 25 C on SG13G2), so a silicon
path's own wiring and readout load, and a supply or temperature away from those, are read as
threshold shift unless td_typ is taken from the die average (`--typical die-average`). Ring
frequencies are read as well, with their unit (`frequency_hz`, `_khz`, `_mhz` or `_ghz`) in the
header, and each becomes a lap of 1/(2f):

    die,path,stages,frequency_mhz
    ring-gate-1,nand4_1,21,434.400713807
    ring-gate-1,nor3_1,21,275.988490728
    zero-shift,nand4_1,21,438.235907648
    zero-shift,nor3_1,21,275.83049113

These are the sky130 ring gate's rings of (nand4_1, nor3_1) at dVtn = +30 mV and dVtp = -20 mV and
at zero shift, as `shift-lens recovery --kit sky130 --sample --gate` wrote them at commit e0ea2f7,
and they read back as (29.993, -19.991) mV and (0.000, 0.000) mV.

A ring path's zero-shift delay comes from the committed zero-shift ring of its cell and length,
and a chain path's from its chain table. A file of rings is read only with
`results/KIT/CORNER/ring-estimates.csv` and `ring-grid.csv` beside the ring table, and a ring length is refused when a
die of that length or a shorter one, simulated there at a known shift, was read more than 2 mV off,
because a longer ring holds each level for longer still. The error names the length, the die and
its error. The estimate names each path's zero-shift delay and the source of its surface in its
header. A ring length
with no zero-shift ring, a frequency that is not positive, a header without its unit and a path
whose form or count differs between dies are errors that name the file and line.

`--typical die-average` takes each path's zero-shift delay from the average of the dies in the file,
as section II-A of the reference does. The shifts that the dies share then cancel, so the estimates
are relative to that average, the output says so, and a file of one die is refused.

## Results

The committed tables in `results/KIT/tt/` name the run that made them, the simulator setting and
the key of every deck behind them. `results/settings.toml` holds the setting that the tolerance
study chose and its measured noise bound. The figures of the first table below come from the run
"tolerance study with edge points of 2026-12-21 (ngspice-45)" on (nand4_1, nor3_1), and the worst
recovery error from `shift-lens recovery --kit KIT --sample --gate` on the same tables that day.

| kit | condition number of S | noise bound (mV) | setting | worst recovery error (mV) |
|---|---|---|---|---|
| sky130 | 12.16 | 0.629 | default tolerances, 2 ps step | 0.242 |
| sg13g2 | 5.11 | 0.546 | default tolerances, 5 ps step | 0.284 |

The noise bound is the condition number times the largest off-grid fit residual of the pair,
divided by the infinity norm of S, and must be under 1 mV. The edge points count among the off-grid
points. At the kept setting their largest residual is about a third of the inner points' (0.392
against 1.150 ps a path on sky130, both nor3_1, and 1.204 against 3.440 ps on SG13G2, both
nand4_1), and at every setting of both kits it stays below the inner one (at most 1.071 against
1.832 ps, sky130 tight-5p). Adding them therefore left the bound of every setting on both kits as it
was in the study of 2026-12-20. The study's first run simulated the decks of the five other
settings afresh and read those of the kept setting from the cache. The reports were then written
again from the cache to add the edge residual column, so they count every deck as cached and give
the times of the runs that simulated them. The fit residual at the sweep points, which is larger
still (design review, finding F4), is not part of the bound. The study compares ngspice's default
tolerances and tight ones (reltol 1e-5) at a maximum time step of 1, 2 and 5 ps, and keeps the
setting with the fewest accepted time points whose bound is under the limit
(`reports/tolerance-*.md`). Tight tolerances moved the bound by less than 10 % on either kit,
because the residual is mostly the quadratic's own fit error. The step matters more on sky130,
where 5 ps put the bound at 1.009 mV (default) and 1.002 mV (tight), over the limit, so 2 ps was
kept. On SG13G2 every setting stayed under 0.59 mV and 5 ps was kept, with a fifth of the time
points of 1 ps. The gate recomputes the bound from the committed tables and fails unless
`results/settings.toml` gives the same figure.

The recovery gate holds two pairs on each kit, (nand4_1, nor3_1) and (nnmos, ppmos), as 160-stage
chains. The tables of the other cells come from the run "edge-point run of 2026-12-21
(ngspice-45)" at the kept setting. It simulated only the edge decks and read every other deck from
the cache under its recorded key, so their grid and inner off-grid rows are those of the runs
"reference cell set run of 2026-12-20 (ngspice-45)" (inv_1 and nor2_1), "enable-stage run of
2026-12-20 (ngspice-45)" (nand2_1) and "candidate run of 2026-12-20 (ngspice-45)" (the nnmos and
ppmos candidates), byte for byte. The (nnmos, ppmos) pair's noise bound is measured on its own
tables at that setting. On sky130 it is 0.287 mV. On SG13G2 it is 1.308 mV, over the 1 mV that the
setting was chosen by on (nand4_1, nor3_1), because the ppmos_boost surface fits less closely there
(an off-grid residual of 0.144 ps a stage, against 0.027 ps for nnmos_boost and 0.022 ps for
nand4_1). A setting for that
pair is not studied yet (`plan:tolerance:nnmos-pair` in `signoff/pending`). Figures of the test command's run on a clean
clone of commit e0ea2f7 (2026-12-21), whose ring gates ran at the reference setting (the ring gate
error is the worst of the pair's ring dies, below):

| kit | pair | condition number (160 stages each) | noise bound (mV) | worst chain error (mV) | ring gate error (mV) |
|---|---|---|---|---|---|
| sky130 | (nand4_1, nor3_1) | 12.16 | 0.629 | 0.242 | 0.009 |
| sky130 | (nnmos_boost, ppmos_boost) | 1.76 | 0.287 | 0.284 | 0.149 |
| sg13g2 | (nand4_1, nor3_1) | 5.11 | 0.546 | 0.284 | 0.170 |
| sg13g2 | (nnmos_boost, ppmos_boost) | 2.90 | 1.308 | 0.598 | 0.461 |

The worst chain error of the SG13G2 (nnmos_boost, ppmos_boost) pair is at the edge point
(45, -45) mV. In a run of `shift-lens recovery --kit KIT --sample --gate` on the same tables
(2026-12-21) the worst edge point of the other pairs was 0.100 mV (sky130 (nand4_1, nor3_1)),
0.228 mV (sky130 (nnmos_boost, ppmos_boost)) and 0.119 mV (SG13G2 (nand4_1, nor3_1)), all at
(-45, -45) mV.

The recovery gate requires every threshold shift of every sweep and off-grid point, of the fresh
CI sample and of each pair's ring gate's dies (below) to be recovered within 2 mV. `--gate` needs `--sample`,
which also simulates nnmos and ppmos at zero shift and at (30, -30) mV and the zero-shift point of
every other committed chain table of the kit afresh (nand2_1 and the candidates among them), and
every fresh value must lie within the noise bound of its committed row, taken through its pair's S
(a table outside the gated pairs through that of (nand4_1, nor3_1)). A table is read only for the kit, corner and cell that its header names, with
every fit-grid and off-grid point exactly once and each stage delay equal to the mean of its two
spans. An unknown header key, and a deck of another kit, corner, setting or cell, fail the table
naming its line. `shift-lens tables` also fails when a chain table was made at another setting than
`results/settings.toml` gives, a ring table at another than the reference setting or with other
period counts than the ring decks use, or a ring estimate table at another setting or against the
zero-shift rings of another run than the ring table's.

### Rings

The zero-shift rings of the gated pairs' cells (nand4_1, nor3_1, nnmos and ppmos) at lengths 21,
41, 81 and 161, and of inv_1, nand2_1 and nor2_1 at 21, 41 and 81, are committed in
`results/KIT/tt/rings.csv` with the key of every ring deck, all at the reference setting (run
"zero-shift ring run at the reference setting of 2026-12-20 (ngspice-45)"). The table below
compares each ring's lap with its chain model, N - 1 zero-shift stage delays of the cell's chain
table plus one of the nand2_1 chain table, both at the kept setting (`reports/rings-KIT.md`, where
the other cells' rows are).

| kit | cell | 21 | 41 | 81 | 161 |
|---|---|---|---|---|---|
| sky130 | nand4_1 | -0.238 ps (-0.021 %) | -0.176 ps (-0.008 %) | -0.050 ps (-0.001 %) | +0.201 ps (+0.002 %) |
| sky130 | nor3_1 | -4.463 ps (-0.246 %) | +13.456 ps (+0.374 %) | +61.299 ps (+0.856 %) | +176.809 ps (+1.237 %) |
| sg13g2 | nand4_1 | -0.531 ps (-0.036 %) | -0.743 ps (-0.025 %) | -1.167 ps (-0.020 %) | -2.013 ps (-0.017 %) |
| sg13g2 | nor3_1 | -5.474 ps (-0.327 %) | +6.926 ps (+0.209 %) | +43.966 ps (+0.668 %) | +142.188 ps (+1.083 %) |
| sky130 | nnmos_boost | -5.594 ps (-0.144 %) | +11.792 ps (+0.153 %) | +43.261 ps (+0.281 %) | +102.928 ps (+0.334 %) |
| sky130 | ppmos_boost | +59.748 ps (+1.358 %) | +86.445 ps (+0.986 %) | +138.536 ps (+0.792 %) | +241.213 ps (+0.690 %) |
| sg13g2 | nnmos_boost | +5.894 ps (+0.581 %) | +8.271 ps (+0.416 %) | +4.658 ps (+0.118 %) | -19.263 ps (-0.246 %) |
| sg13g2 | ppmos_boost | -6.708 ps (-0.267 %) | -2.596 ps (-0.052 %) | +0.708 ps (+0.007 %) | +0.287 ps (+0.001 %) |

The differences hold the kept step's bias as well, because the chain tables run at the kept
setting. It is small against the nor3_1 trend: the SG13G2 inv_1 ring of 81 stages moved from
+1.922 ps at the kept setting to -2.201 ps at the reference one, and the nor3_1 ring of 161 from
+147.701 ps to +142.188 ps.

The nor3_1 rings grow slower than their chain model with length. The chain deck holds each input
level for 2 ns, while a ring holds it for half its period, up to 14 ns at 161 stages. The inner
nodes of the series pMOS stack keep discharging through the stack's on devices for as long as the
output stays low, so the next rising edge has more charge to restore. An SG13G2 nor3_1 chain driven
with 13 ns pulses instead of 2 ns was 1.15 % slower, as the 161-stage ring is. Taking td_typ from
the ring removes the constant part of this offset. What it does to the shape of the surface was
measured on 161-stage rings of (nand4_1, nor3_1) at dVtn = +30 mV and dVtp = -20 mV, simulated at
the reference setting and estimated with the committed zero-shift rings as td_typ
(`shift-lens ring-estimates`, run "ring estimate run of 2026-12-20 (ngspice-45)",
`reports/ring-estimates-KIT.md`).

| kit | length | estimate (mV) | error (mV) |
|---|---|---|---|
| sky130 | 21 | (29.993, -19.991) | 0.009 |
| sky130 | 161 | (30.819, -20.926) | 0.926 |
| sg13g2 | 21 | (29.847, -19.830) | 0.170 |
| sg13g2 | 161 | (30.028, -20.210) | 0.210 |

Both 161-stage dies are within 2 mV, so `shift-lens estimate` refuses no ring length. The same
sky130 die, written by `shift-lens chip --form ring --stages 161` and read by `shift-lens estimate`
with a ring table of the same rows, gave the same (30.8193, -20.9257) mV. The 161-stage rings are
not simulated in CI. Dies of 41 and 81 stages and of (nnmos, ppmos) longer than 21 were not
simulated at a shift (`plan:rings:idle-time`).

The boost cells' rings differ from their chain model by up to 1.36 % (sky130 ppmos_boost at 21
stages), more than the standard cells at short lengths. Their internal nodes rest for half a ring
period instead of the chain's 2 ns, as nor3_1's do. The constant part of this offset cancels
through td_typ from the ring, and their rings of 21 are read by the ring grid (below).

The ring gate simulates the 21-stage rings of each gated pair at dVtn = +30 mV and
dVtp = -20 mV, a shift that no table holds, at the reference setting, and those of (nnmos, ppmos)
also at (-40, 40) and (40, -40) mV, which the ring grid's fit never saw. It writes their frequencies
to a file, each shift a die, together with the fresh 21-stage zero-shift rings as a last die, and
estimates them all with the committed zero-shift rings as td_typ. It must recover both shifts of
every shifted die within 2 mV, and the zero-shift die must read within the noise bound of zero, as
must the fresh zero-shift laps against the committed ones and the fresh laps of nnmos and ppmos at
the ring grid's point (50, -50) mV against the grid's, taken through the ring pair's S. At commit
e0ea2f7 the gate read these dies:

| kit | pair | shift (mV) | estimate (mV) | error (mV) |
|---|---|---|---|---|
| sky130 | (nand4_1, nor3_1) | (30, -20) | (29.993, -19.991) | 0.009 |
| sky130 | (nnmos_boost, ppmos_boost) | (30, -20) | (29.859, -20.149) | 0.149 |
| sky130 | (nnmos_boost, ppmos_boost) | (-40, 40) | (-39.957, 40.078) | 0.078 |
| sky130 | (nnmos_boost, ppmos_boost) | (40, -40) | (39.941, -39.906) | 0.094 |
| sg13g2 | (nand4_1, nor3_1) | (30, -20) | (29.847, -19.830) | 0.170 |
| sg13g2 | (nnmos_boost, ppmos_boost) | (30, -20) | (29.545, -19.539) | 0.461 |
| sg13g2 | (nnmos_boost, ppmos_boost) | (-40, 40) | (-40.066, 39.882) | 0.118 |
| sg13g2 | (nnmos_boost, ppmos_boost) | (40, -40) | (39.881, -40.122) | 0.122 |

Every zero-shift die read (0.000, 0.000) mV and every fresh lap equalled its committed one, because
their decks are those of the committed rings. The 41, 81 and 161-stage rows and the rest of the
ring grid are not simulated in CI. They come from the full runs above, and the gate's output says
so.

### Ring grid

The rings of 21 of nnmos and ppmos were simulated at the 25 points of the ring grid on both kits
(run "ring grid run of 2026-12-21 (ngspice-45)", `reports/ring-grid-KIT.md`). The fitted quadratic's
largest residual over the grid is 3.79 ps (nnmos_boost) and 5.09 ps (ppmos_boost) on sky130 and
1.62 ps and 5.49 ps on SG13G2, on zero-shift laps of 3876, 4460, 1020 and 2507 ps. At zero shift
the chain model's gradient exceeds the ring's own in each cell's own column:

| kit | cell | column | ring (ps per 40 mV) | chain model (ps per 40 mV) | chain over ring |
|---|---|---|---|---|---|
| sky130 | nnmos_boost | dVtn | 392.467 | 403.466 | +2.80 % |
| sky130 | ppmos_boost | dVtp | 537.536 | 548.706 | +2.08 % |
| sg13g2 | nnmos_boost | dVtn | 90.546 | 92.207 | +1.83 % |
| sg13g2 | ppmos_boost | dVtp | 255.354 | 257.198 | +0.72 % |

The other column differs by more in proportion (from -62 % to +16 % of columns of 2 to 116 ps). The
pair's rings of 21 were simulated at the 25 sweep points and the 12 off-grid points and estimated
(run "boost ring estimate run of 2026-12-21 (ngspice-45)", appended to
`results/KIT/tt/ring-estimates.csv`). Only the sweep point (0, 0) is a point of the ring grid.

| kit | worst at the sweep points (mV) | worst at the off-grid points (mV) | dies over 2 mV |
|---|---|---|---|
| sky130 | 0.306 at (-40, 0) | 0.293 at (-35, -5) | 0 of 37 |
| sg13g2 | 0.544 at (-40, 20) | 0.588 at (45, -45) | 0 of 37 |

The 50 grid rings took 1407 ngspice-seconds on sky130 and 1044 on SG13G2, one thread each with
eight runs at once on 8 cores (five of sky130 and three of SG13G2). Rings of 41, 81 and 161 of the pair are still read by the
chain model, and their error at a shift was not measured (`plan:rings:idle-time`).

A ring costs about N squared, and more at the reference setting, whose 1 ps step takes twice the
time points of the kept setting on sky130 (68614 against 34314 for the nand4_1 ring of 161) and five
times on SG13G2 (89514 against 17914). The 161-stage rings at the reference setting took 2457 s
(nand4_1) and 2589 s (nor3_1) of ngspice time on sky130 and 4138 s and 3413 s on SG13G2, and those of the boost cells 8929 s (nnmos_boost) and
11206 s (ppmos_boost) on sky130 and 5972 s and 6472 s on SG13G2, with two to eleven runs at once on
8 cores. Run the 161-stage rings first. A ring deck keeps only the enable stage's output, so such a
run no longer holds gigabytes of waveforms.

### Ranking

`shift-lens rank` on the committed tables (`reports/rank-KIT.md`) scales every path of the seven
cells to the change of inv_1, the least sensitive cell on both kits, at 161 stages: 244.96 ps on
sky130 and 436.11 ps on SG13G2.

| kit | inv_1 | nand2_1 | nand4_1 | nor2_1 | nor3_1 | nnmos | ppmos |
|---|---|---|---|---|---|---|---|
| sky130, N | 161 | 117 | 69 | 73 | 43 | 21 (+106 %) | 21 (+199 %) |
| sg13g2, N | 161 | 101 | 51 | 85 | 53 | 87 | 31 |

The sky130 boost cells change by 25.2 and 36.6 ps a stage over the sweep, so even 21 stages carry
them past the target, and both are listed as misses with their errors. Every other path lies
within 2.9 % of the target. The pairs rank as follows (condition number at 160 stages each, then
scaled):

| kit | pair | unscaled | scaled | rank of 21 |
|---|---|---|---|---|
| sky130 | (nnmos_boost, ppmos_boost) | 1.762 | 1.762 | 1 |
| sky130 | (nor3_1, nnmos_boost) | 7.969 | 4.191 | 2 |
| sky130 | (nand4_1, nor3_1) | 12.159 | 9.039 | 12 |
| sky130 | (nor2_1, nor3_1) | 102.620 | 75.348 | 21 |
| sg13g2 | (nnmos_boost, ppmos_boost) | 2.904 | 1.115 | 1 |
| sg13g2 | (nand4_1, ppmos_boost) | 3.041 | 2.147 | 2 |
| sg13g2 | (nand4_1, nor3_1) | 5.108 | 5.110 | 11 |
| sg13g2 | (nor2_1, nor3_1) | 55.525 | 42.222 | 21 |

Among the standard cells alone (nand4_1, nor3_1) ranks first on both kits, as in the reference,
and (nor2_1, nor3_1), both most sensitive to the pMOS, last. Scaling matters most for pairs with
inv_1: on sky130 (inv_1, nor3_1) falls from 49.09 to 19.81.

### Sweep with tester error

The sweep (`reports/sweep-KIT.md`) was made by `shift-lens rank` on 2026-12-21 from the committed
tables, and the test command makes it again on every run and compares. The best-ranked pair is
(nnmos, ppmos) on both kits, and it meets the 10 mV bound at its scaled lengths.

| kit | best pair at N | condition | worst case (mV) | at equal change (mV) | draw mean (mV) | draw 95th percentile (mV) | pairs that miss |
|---|---|---|---|---|---|---|---|
| sky130 | (nnmos_boost, ppmos_boost) at 21, 21 | 1.762 | 4.12 | 10.00 | 1.87 | 3.10 | 20 of 21 |
| sg13g2 | (nnmos_boost, ppmos_boost) at 87, 31 | 1.115 | 5.00 | 5.00 | 2.26 | 3.66 | 18 of 21 |

The sky130 pair meets the bound because its 21-stage paths change 2.06 and 2.99 times as much as
the target. At equal change its worst case is 9.999 mV, just within it. Every other sky130 pair
misses. The standard cells' paths change by only 245 ps over the sweep (inv_1 at 161 stages sets
the target), so the tester's 31.25 ps is an eighth of the range, and (nand4_1, nor3_1) has no
estimate at any point under the worst case. The SG13G2 target is 436 ps, and (nand4_1, ppmos_boost) at 8.47 mV and
(nand2_1, ppmos_boost) at 9.17 mV meet the bound as well. Lengthened until the longer path has
161 stages, (nnmos, ppmos) falls to 0.66 mV on sky130 and 2.73 mV on SG13G2, and (nand4_1, nor3_1)
meets the bound on SG13G2 (6.84 mV at 155, 161) but not on sky130 (no estimate at 16 points at
161, 99). Each pair that misses stands in `signoff/pending` with its figure.

As in the reference, the error follows the condition number. Spearman's rank correlation between
the condition number and the worst case at equal change is 0.771 on sky130 and 0.989 on SG13G2,
where a worst case without an estimate ranks above every error and ten sky130 pairs tie there.
Counting the estimates outside the range it is 0.922 and 0.996. (nnmos, ppmos) places first by
condition, by draw misses and by error on both kits, and among the ten pairs of standard cells alone
(nand4_1, nor3_1) has the fewest draw misses on both kits (3425 and 770 of 5000). These were the
reference's two best pairs.

![sky130: worst-case error against condition number](reports/sweep/sky130-condition.png)

![SG13G2: worst-case error against condition number](reports/sweep/sg13g2-condition.png)

The histograms of the draws of every pair are in `reports/sweep/KIT-histograms.png`.

### Liberty

The committed libraries `lib/sky130/tt/shift_lens_sky130_tt.lib` and
`lib/sg13g2/tt/shift_lens_sg13g2_tt.lib` are written from the arc tables of the run "Liberty
arc-table run of 2026-12-21". That run gave the grids and values of the earlier run "Liberty cost
study of 2026-12-21", number for number, except seven last digits of pin capacitances and mean
leakages, which are now taken from the seven-digit table values. The grids grew from 7 by 7 as below. A round splits
every interval whose midpoint missed, and when an axis has no room for all of them, the ones that
missed by most, up to 20 points an axis.

| kit | cell | grid (transition x load) | rounds | midpoints still missing |
|---|---|---|---|---|
| sky130 | inv_1 | 14 x 16 | 3 | 0 |
| sky130 | nand2_1 | 13 x 14 | 3 | 0 |
| sky130 | nor2_1 | 14 x 14 | 3 | 0 |
| sky130 | nand4_1 | 12 x 12 | 3 | 0 |
| sky130 | nor3_1 | 13 x 13 | 3 | 0 |
| sg13g2 | inv_1 | 12 x 12 | 3 | 0 |
| sg13g2 | nand2_1 | 12 x 11 | 3 | 0 |
| sg13g2 | nor2_1 | 12 x 11 | 3 | 0 |
| sg13g2 | nand4_1 | 12 x 11 | 3 | 0 |
| sg13g2 | nor3_1 | 12 x 11 | 2 | 0 |

The own cells have no table in the kit's Liberty, so their grid spans the kit inverter's input
transitions and loads up to 20 fF, about what a monitor cell drives in a ring and well past it.
Their delays bend sharply where the internal inverter's timing crosses the input's. All four boost
cells are left out of the libraries (`signoff/pending` gives each figure): the SG13G2 ppmos_boost
because 77 midpoints of its 20 by 20 grid still missed after four rounds, though signoff's arcs
check, whose bar is twice the characteriser's, had passed it at its own points, the SG13G2
nnmos_boost for its fall transition between points, and the sky130 cells for their rise tables,
whose edge depends on how long the input has rested, because a slow internal inverter cuts off
their boosted gate. They are characterised, ranked, gated and fault-tested all the same.

Signoff's arcs check simulates each table again at a grid point and between points, and its
reference check compares every entry with the kit's own tables of the corner. The figures below
come from the test command's run on a clean clone of commit b692563 pinned to 2 cores (2026-12-21,
`reports/liberty-KIT.md`, written by `scripts/liberty_figures.py` from signoff's report), whose
libraries were written from the arc tables. They equal those of the run of commit 556e002, which
characterised the libraries afresh. Every one of the 96 delay and slew items of each kit passed.
The libraries' tables equal those of the seven-cell run of 2026-12-20, whose SG13G2 ppmos_boost is
now left out.

| kit | worst arc error (%) | worst arc error (ps) | median error against the kit's tables | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| sky130 | 1.50 % (-1.35 ps, nand4_1 D to Y fall) | -7.32 ps (0.76 %, nand4_1 A to Y rise) | 8.26 % | 8.80 % | 9.46 % | 8.43 % | 6.44 % |
| sg13g2 | 1.84 % (-4.13 ps, nor2_1 B to Y fall, between points) | -14.60 ps (0.60 %, nor2_1 B to Y rise transition) | 3.93 % | 3.64 % | 4.85 % | 3.35 % | 3.97 % |

The reference check's bar on plain netlists is 25 %.

Before each edge started from DC (commit 3b2b72f), the SG13G2 nor3_1 rise from A between points
was the worst item, 6.0 % under the slower of the two ngspice values that signoff gave for it
(190.5 ps against 192.4 and 202.6 ps).

Signoff compares capacitance, leakage and energy within a factor of 1.35. In the run of commit
bef6595 every written pin capacitance lay within 1.1 % of the largest charge over swing that
signoff found for the pin (its smaller values come from side states in which the output does not
switch), every leakage state within 0.3 %, and every energy within 3.5 % (sky130 nand4_1, 13.51 fJ
against 13.05 fJ).

The cost of the library was measured by `scripts/liberty-timing.sh` with every deck run afresh and
eight jobs, by the binary of commit b58160f (before: every cell's round waited for every other
cell's, and no deck was split) and by this tree's (after), on the same cells, and on SG13G2 also
as one ngspice process a point, the way a per-point characteriser runs (`reports/liberty-timing.md`).
The overhead is the wall time times the jobs over the sum of the ngspice run times, so 1 means the
pool kept every worker busy.

| kit | way | decks | runs | wall (s) | ngspice (s) | overhead |
|---|---|---|---|---|---|---|
| sky130 | before | 41 | 15306 | 254.4 | 1702.0 | 1.196 |
| sky130 | after | 41 | 15306 | 230.6 | 1644.6 | 1.122 |
| sg13g2 | before | 38 | 11718 | 105.9 | 668.1 | 1.268 |
| sg13g2 | after | 46 | 11718 | 82.2 | 575.4 | 1.143 |
| sg13g2 | after, a process a point | 5847 | 11718 | 232.8 | 1804.1 | 1.032 |

A run is one analysis, either an input edge from DC (two a table point) or a leakage state. The
study ran while two or three 161-stage rings ran beside it on the same 8 cores, so every ngspice run
was slower than alone and the figures are not a benchmark of an idle machine. Per-cell rounds and
split decks took the overhead from 1.196 to 1.122 on sky130 and from 1.268 to 1.143 on SG13G2, and
the wall time by 9 % and 22 %, without more ngspice time. The aim of 1.10 was not reached here. In
the test command's run on a clean clone of commit 556e002, also beside ring runs, the same libraries
had overheads of 1.081 (sky130) and 1.033 (SG13G2). What is left on sky130 is mostly its last
decks, which it cannot split because a sky130 process pays about 5 s of model loading, and on both
kits the first round of a cell, which is never split because no time of it has been measured yet.
Every way wrote the same library, number for number. One process a point took 3.1 times the
ngspice time of the split decks on SG13G2, because each point loads the models again.

### Wires

`reports/wires-KIT.md` and `reports/wires/wires-KIT.csv` hold the wire gate of the run "wire gate
run of 2026-12-21 (ngspice-45)", with each layer's R and C and the file and line they came from,
and `reports/wires/wires-KIT.png` plots the moment-matched delay error against length per layer.
The SPEF samples and their netlist are `lib/KIT/tt/wires_KIT_ladder.spef`, `wires_KIT_pi.spef` and
`wires_KIT.v`. The gate segments are every routing layer at its minimum width and four times that,
50 um and 2 mm long, behind 100 ohm with a 10 ps transition and 5 kohm with 100 ps, into 2 fF, and
two segments of the first metal behind 500 ohm whose wire resistance is just under and just over
the driver's (42 segments on sky130 and 58 on SG13G2). The limits are those of
`signoff/KIT.wires.limits.toml`.

| largest error (%) | limit | sky130 | SG13G2 |
|---|---|---|---|
| written ladder against the 1000-section ladder, far-end delay and slew | 1 | 0.286 (met2, 0.14 um, 2 mm, 100 ohm) | 0.260 (Metal1, 0.16 um, 2 mm, 100 ohm) |
| moment-matched far-end delay | 2 | 0.115 (met1, 0.14 um, 2 mm, 100 ohm) | 0.110 (Metal1, 0.16 um, 2 mm, 100 ohm) |
| moment-matched far-end slew | 5 | 0.554 (met2, 0.14 um, 2 mm, 100 ohm) | 0.543 (Metal1, 0.16 um, 2 mm, 100 ohm) |
| delay at the driver's output into the pi, where it is the load | 3 | 0.401 (met4, 1.2 um, 2 mm, 100 ohm) | 0.015 (Metal1, 0.16 um, 727 um, 500 ohm) |
| segments without a result | 0 | 0 | 0 |

Every segment took 8 sections and a two-pole model. Without the cache, while other runs shared the
machine, the gate took 4.5 s on 8 cores for sky130 and 6.2 s for SG13G2 (26 and 37 CPU-seconds, 64
and 88 ngspice runs: a sizing deck a wire and a deck a segment).

### Extracted stages

`reports/extraction-KIT.md` and `reports/wires/extraction-KIT.csv` hold the run "extraction run of
2026-12-21 (ngspice-45)", and `reports/wires/extraction-KIT.png` plots each stage's delay against
its length, extracted and reduced. Each kit has an inv_1 driving inv_1 over its first metal at its
minimum width and over its third metal (sky130 met1 at 0.14 um and met3 at 0.30 um, SG13G2 Metal1
at 0.16 um and Metal3 at 0.20 um), fitted at 100, 400 and 1600 um and compared at 250, 1000 and
2000 um, with 2 mm of the first metal listed. The limits are those of
`signoff/KIT.extracted.limits.toml`.

| figure | limit | sky130 | SG13G2 |
|---|---|---|---|
| largest 50 % delay error at the unseen lengths (%) | 5 | 3.989 (met1, 1 mm, fall) | 4.450 (Metal3, 2 mm, fall) |
| largest 20-80 % slew error (%) | 5 | 1.106 (met1, 1 mm, fall) | 2.509 (Metal3, 2 mm, fall) |
| stages without a result | 0 | 0 | 0 |
| first metal: R fitted and in the tech file (ohm/um) | | 0.8929 and 0.8929 | 0.6875 and 0.6875 |
| first metal: C fitted and in the tech LEF (aF/um) | | 84.71 and 84.74 | 84.76 and 68.78 |
| third metal: R fitted and in the tech file (ohm/um) | | 0.1567 and 0.1567 | 0.4400 and 0.4400 |
| third metal: C fitted and in the tech LEF (aF/um) | | 85.62 and 85.69 | 65.06 and 92.00 |
| largest fitted R and C against the extracted ones (%) | 1 | 0.000 and 0.020 | 0.001 and 0.055 |

On sky130 Magic's extraction and the tech LEF agree within 0.1 %. On SG13G2 they agree on
resistance, but Magic's extraction gives Metal1 23 % more capacitance than the tech LEF and Metal3
29 % less. The wire gate and its SPEF take the tech LEF's figures, so on SG13G2 they stand or fall
with that file, and which of the two is closer to silicon was not studied. The two listed stages,
2 mm of the first metal, miss the delay limit: sky130 met1 by +7.760 % on the fall, and SG13G2
Metal1 by +6.751 % on the fall and +5.027 % on the rise. Magic's own wire against its 64-section
ladder is -7.157 % and -6.282 % there, so the miss is the lumping of the extracted netlist and not
the fit, which meets the extracted R and C within 0.01 %.

In the clean-clone run of commit 47af47a, which starts from an empty cache, the sky130 stages took
23 s on 8 cores (35 CPU-seconds) and the SG13G2 stages 18 s (36 CPU-seconds). Each kit took 12
Magic runs (9.6 s and 15.8 s in all), 6 sizing decks and one deck of its 18 stage circuits. Each
stage once had a deck of its own, and loading the kit's models made up most of the 10 s that each
sky130 deck took, so the stages now share one deck a kit.

## Sign-off

`signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is
signed off. `signoff/sky130.toml` and `signoff/sg13g2.toml` judge the models at the typical corner.
Each includes its kit's `signoff/KIT.limits.toml`, the specification's locked part (kind, kit,
corner and the recovery rows), which `signoff run` compares with the specification's copy. Each
gives the tt corner the library that the test command has just written into `build/lib`, and
lists its cells, so signoff's logic, liberty, arcs and reference checks judge it. nnmos and ppmos
are listed as well, by `[[cell]]` entries whose `netlist` key gives signoff the project's own
netlist. All four boost cells are left out of the libraries and stand in `signoff/pending` as
`NAME:liberty:CELL/tt/present` with their figures, so no Verilog model of them is written yet. A
`[[rebuilt]]` entry holds the committed sample in `lib/KIT/tt/` to that fresh library. Its
`[spice]` options set gmin to 1e-15 S, the value at which the library's leakage is characterised.
Signoff compares capacitance, leakage and energy only roughly and leaves a tighter bound to the
project, so three tests hold them: the pin capacitance of sky130 inv_1 against the gate charge of a
DC sweep (2.057 and 2.054 fF against 2.058 fF), the leakage of every state of SG13G2 nor3_1 and
sky130 nand2_1 against a separately written operating point (within 1 %, found equal to four
digits), and the rise energy of sky130 inv_1 into 0.1 pF against the supply's energy less CV2.

The configurations hold the recovery figures by `[[spec]]` rows
over the `recovery` bench, which runs the CI sample and the ring gate with one job. Its
`max_error_mv` is the largest error of the chain points and the ring gates' dies. The planted fault
`tests/faults/swap_s_columns.patch` swaps the nMOS and pMOS columns of S in a copy, which is also
the Jacobian of the quadratic solve, and the `estimates` row, which counts recovery points without
an estimate, must then fail. In the test command's run of 2026-12-20 the faulted copies left 44 of the
45 points without an estimate on sky130 and 43 of 45 on SG13G2. The planted fault
`tests/faults/ring_typical_from_chain.patch` takes a ring path's td_typ from the constant of its
surface instead of its zero-shift ring, which for (nand4_1, nor3_1) is the chain model's, and the
`recovery` row must then fail. The planted fault `tests/faults/ring_surface_from_chain.patch` reads
every ring by its chain model again, ignoring the ring grid, and the `recovery` row must then fail
too. In the test command's run on a clean clone of commit e0ea2f7 their copies read 6.674 and
2.286 mV on sky130 and 4.044 and 2.992 mV on SG13G2, the second at the (nnmos, ppmos) die of
(-40, 40) mV. The planted fault `tests/faults/nnmos_length_KIT.patch` makes the pull-down nMOS of the kept nnmos
twice as long, and the copy's own recovery gate (a `[[fault]]` with `command` and `says`) must then
print that a fresh nnmos value differs from its committed one by more than the pair's noise bound.
It is caught by the fresh chain sample and not only by a deck key. In the test command's run on a clean
clone of commit bef6595 the zero-shift point moved by 157.2 mV through the pair's S on sky130
(bound 0.287 mV) and 228.6 mV on SG13G2 (bound 1.308 mV), and on both kits the copy's 21-stage nnmos
rings then ran past the time sized for them and failed. The planted fault `tests/faults/transition_10_90.patch`
measures every output transition between 10 % and 90 % of the swing. Its copy writes the library
from the committed tables and simulates their sample (a `[[fault]]` with `command` and `says`), which
must print that a fresh arc value misses its table. Run by hand on SG13G2 on commit 123a809, 72 of
the 356 sample values missed, every transition and nothing else, the worst 57 % (nand4_1 rise
transition from D at 2.5074 ns and 0.3 pF), and each sample deck's key differed from its table's.
Until that commit the copy characterised the whole library again and signoff's arcs check failed
it (in the run of commit 731ac05 on inv_1's falling slew from A, 44.8 % over ngspice on sky130 and
42.6 % on SG13G2).

The configurations hold the wire gate by `[[spec]]` rows over the `wires` bench, whose limits are
those of `signoff/KIT.wires.limits.toml`. The planted fault `tests/faults/wire_capacitance.patch`
writes each ladder section's capacitance 1000 times too large. The written ladder and the
1000-section ladder share that writer, so the ladder row cannot see it, and it is a `[[fault]]` of
both configurations whose `fails` names the `wire_delay` row: the moment-matched models are
computed from the segment's own values, not from the deck. The planted fault
`tests/faults/edge_once.patch` counts the edge capacitance once in the tech-file reader, which
every wire comparison shares, so the copy's hand-value tests of both kits' files (`[tech-hand]`, a
`[[fault]]` of the sky130 configuration with `command` and `says`) must print FAILED.

The configurations hold the extracted stages by the rows of `signoff/KIT.extracted.limits.toml` over
the `extracted` bench. The `wire_capacitance` fault is a second `[[fault]]` of both configurations
whose `fails` names the `wire_extracted_delay` row, since the reduced stage's ladder takes the
writer's values and Magic's netlist does not. In the clean-clone run of commit 037de73 its copies
missed by 94860.5 % on sky130 and 89154.18 % on SG13G2. The planted fault `tests/faults/fit_resistance_doubled.patch`
makes the fit take twice each extracted wire resistance, and the copy's bench (a `[[fault]]` with
`command` and `says`) must fail the fitted wire at the first unseen length, 250 um of the first
metal, whose delay the doubled resistance moves by 1.8 % on sky130 and 1.1 % on SG13G2. Both
copies printed that line in the same run.

CI runs `.ci/run`, which installs the packages and calls `bash scripts/test.sh`, which prints each
step's wall time and the CPU time of its processes. The table gives them for clean clones run with
an empty HOME and nothing else on the machine, on 8 cores and pinned to 2 (`taskset -c 0,1`).

The figures are of commit b692563 on 2026-12-21, wall time then CPU time in seconds.

| step | 8 cores, wall | 8 cores, CPU | 2 cores, wall | 2 cores, CPU |
|---|---|---|---|---|
| installing the packages | 0 | 0 | 0 | 0 |
| build | 58 | 384 | 171 | 336 |
| unit tests | 44 | 252 | 124 | 247 |
| unit tests under AddressSanitizer and UBSan, with their build | 218 | 1354 | 564 | 1102 |
| decks of the committed sky130 tables | 4 | 4 | 4 | 5 |
| recovery gate on sky130 | 95 | 447 | 180 | 353 |
| decks of the committed SG13G2 tables | 0 | 1 | 0 | 1 |
| recovery gate on SG13G2 | 62 | 299 | 126 | 249 |
| ranking and sweep, sky130 | 5 | 6 | 5 | 4 |
| ranking and sweep, SG13G2 | 4 | 3 | 3 | 3 |
| Liberty of sky130 from its arc tables, with the fresh sample | 15 | 91 | 45 | 86 |
| Liberty of SG13G2 from its arc tables, with the fresh sample | 1 | 5 | 3 | 4 |
| signoff on sky130, faults included | 109 | 208 | 138 | 220 |
| signoff on SG13G2, faults included | 56 | 101 | 87 | 114 |
| whole run (`time`) | 672 | 3155 | 1450 | 2725 |

The whole run took 11 min 12 s on 8 cores and 24 min 10 s on 2, within the budget of 60 min on
2 cores. The CPU column counts every process of a step, so on 8 cores it holds the time that
parallel ngspice runs and compilations lost to each other.

Since commit 123a809 the test command writes the libraries from the committed arc tables and
simulates only their sample, and the planted 10-90 % fault simulates that sample on its copy
instead of characterising its library again. Before it, the clean-clone run of 90e86aa used
229 CPU-minutes, at least 119 min on 2 cores (third review, T8). A clean clone of 90e86aa run here
on 8 cores, while other work shared the machine, used 108 CPU-minutes, of which the two libraries
took 1826 CPU-seconds and the two signoff runs 2026, most of them in the 10-90 % fault's copies.
The same steps took 96 and 309 CPU-seconds in the run of b692563 on 8 cores.

On 2026-12-21 a clean clone of commit e0ea2f7, with the ring grid and the (nnmos, ppmos) ring gate
at three shifts, passed it in 5 min 32 s on 8 cores with an empty HOME and no other simulation
running, using 1828 CPU-seconds of user time and 99 of system time. Its build took 26 s, the unit
tests 14 s, the two recovery gates side by side 118 s, the two sign-offs side by side 136 s (faults
9 of 9 on sky130 and 8 of 8 on SG13G2), and the sanitized unit tests ended in the background after
178 s. It was not run pinned to 2 cores.

On 2026-12-21 a clean clone of commit a25f251, with the wire gate, passed it in 17 min 52 s on 8
cores with an empty HOME and nothing else running. Its build took 105 s, the unit tests 60 s, the
sanitizer step 293 s, the recovery gates 163 s (sky130) and 93 s (SG13G2), the libraries 19 s and
2 s, the wire gates 8 s and 10 s (46 and 61 CPU-seconds, OpenSTA's reading of both SPEF files
included), and signoff 193 s and 104 s, faults included. Its signoff runs read the same wire figures
as the committed report, and the `wire_capacitance` fault's copies missed the `wire_delay` row by
99.899 % on both kits. It was not run pinned to 2 cores; its steps used 86 CPU-minutes in all.

On 2026-12-21 a clean clone of commit 909b136, with the Magic extraction, passed it in 20 min 52 s
on 8 cores with an empty HOME and nothing else running. Its build took 125 s and the unit tests
91 s. The sanitized unit tests, with their build, then ran in the background and ended after 842 s,
while the two recovery gates side by side took 490 s, the libraries 63 s and 4 s, the wire gates
22 s and 20 s, the extractions 23 s and 25 s, and the two sign-offs side by side 350 s. Bash reaps
the background run when it ends, so its CPU time is counted in the step that was running then (the
sign-offs' 4290 CPU-seconds). Its steps used 137 CPU-minutes, so it cannot end within 25 min on 2
cores, and it was not run pinned to them. With the sanitized unit tests in their own step before
the gates, commit 066499d took 25 min 5 s and commit 47af47a 23 min 32 s, and with the kits one
after another as well, commit 037de73 took 27 min 18 s.

On 2026-12-21 a clean clone of commit 5ab7af5, with the sweep, passed it in 21 min 22 s
on 8 cores with an empty HOME and nothing else running. Its sanitizer step took 202 s, the ranking
and sweep 7 s and 5 s, the libraries 167 s (sky130) and 80 s (SG13G2), and signoff 303 s and 204 s.
It was not run pinned to 2 cores. Earlier that day a clean clone of commit 556e002, with the sanitizer step and the ring
gates at the reference setting, passed it in 29 min 40 s on 8 cores with an empty HOME, while two to
four 161-stage ring runs shared the cores, so that figure is not one of an idle machine. Its
libraries had overheads of 1.081 (sky130) and 1.033 (SG13G2). On 2026-12-20 a clean clone of commit bef6595, with the seven cells and both gated pairs, passed it in 17 min 43 s
on 8 cores with an empty HOME. Its libraries took 168 s (sky130) and 181 s (SG13G2), where the
ppmos_boost grid's fourth round ran nearly alone, and each kit's faults check took 275 s and 274 s
for its four faulted copies. Neither was run pinned to 2 cores. Before nnmos and ppmos, a
clean clone of main (commit 731ac05) passed it in 14 min 38 s on 8 cores with an empty HOME, and
commit 2c91c4f in 14 min 39 s. The two libraries took 170 s (sky130) and 76 s (SG13G2) of it, and
each kit's faults check 292 s and 195 s for its three faulted copies, of which the one with the
10-90 % fault characterises its library again because its decks differ. Pinned to 2 cores
(`taskset -c 0,1`), another clean clone of 2c91c4f passed in 45 min 52 s. The pool then counted
the machine's cores and not the cores the process may use, so it still ran eight ngspice processes
at once there, and the two libraries took 687 s and 270 s. It now runs two. Before the library was written, commit f22a4bc passed in
5 min 51 s on 8 cores and in 10 min 39 s pinned to 2 cores (`taskset -c 0,1`). The two other
faulted copies rebuild only the patched file and the file that holds the source path through
ccache. The benches and the faulted copies read the results that the gates had simulated, so no
deck that the copy does not change ran twice. The CI sample's ring decks (each cell's 21-stage ring at zero shift and at the gate's shift)
took 71 s of ngspice time on sky130 and 53 s on SG13G2, one thread a run, and its chain decks 52 s
and 26 s.

## Source layout

The sources in `src/` are split into rooms, one folder a part, and a file includes only files of
its own room or of a room below it. The table lists the rooms from the lowest up. The two files at
the top of `src/` count as rooms of their own, named without their extension. The unit tests run
`bash tests/cli/rooms.sh README.md src`, which takes the order from this table and fails on an
include that runs upward, on a room that the table does not list and on a file that it cannot read.
A new room is therefore added to the table before its first file.

| room | holds |
|---|---|
| `source_dir` | the source tree's folder, under which decks, kits and results are found |
| `table` | the fields and header reader of committed tables, and the error of a table that is malformed or lacks a point |
| `report` | output files |
| `logic` | the parser and evaluator of the cells' Boolean functions |
| `netlist` | the SPICE subcircuit reader and the gate-shift rewrite |
| `kit` | kit descriptions, monitor cells and the own-cell check |
| `pool` | the ngspice job pool, its result cache and the cache keys |
| `deck` | deck templates, chain decks and ring decks |
| `surface` | quadratic response surfaces, the sensitivity matrix and the shift solvers |
| `liberty` | Liberty and LEF reading, the arc decks, library characterisation, the arc tables and their sample, the Liberty writer and the `liberty` command |
| `study` | delay tables, characterisation, estimates, recovery, tolerances, rings, ranking, the sweep with tester error, headroom and the other commands |
| `wire` | the tech-file reader of wire layers, segment files, RC ladders and their decks, the reduced models, the wire gate, SPEF, Magic's extraction of wired stages with its fit and comparison, and the `wires` and `extracted` commands |
| `main` | the command line, which parses the options and calls a command |
