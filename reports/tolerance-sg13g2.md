# Tolerance study on sg13g2

Written by `shift-lens tolerance --kit sg13g2` in run tolerance study with edge points of 2026-12-21 (ngspice-45).

The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of 160 stages. Each setting is a set of solver tolerances (default: ngspice's own; tight: reltol 1e-5, vntol 1e-7, abstol 1e-14) and the largest time step of the transient. The bound is the condition number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of S and scaled by the 40 mV half-range. The off-grid points include the four edge points at 45 mV, whose largest residual is also given alone. The setting used is the cheapest one whose bound is under 1 mV, counting cost in the time points that ngspice accepted over all the pair's decks, and keeping the setting listed first where the counts are equal. The ngspice wall time of the same decks is given for reference. The decks that this run simulated ran 5 at a time. A deck read from the cache counts the time points and wall time of the run that simulated it, under that run's load, so the times of decks simulated in different runs are not comparable.

| setting | condition number | norm of S (ps) | off-grid residual (ps) | larger residual | edge residual (ps) | bound (mV) | time points | ngspice time (s) | decks from the cache |
|---|---|---|---|---|---|---|---|---|---|
| default-1p | 5.114 | 1286.981 | 3.5885 | nand4_1 | 1.1812 | 0.5704 | 1004304 | 694 | 18 of 18 |
| default-2p | 5.114 | 1286.912 | 3.5558 | nand4_1 | 1.1857 | 0.5652 | 504104 | 363 | 18 of 18 |
| default-5p | 5.108 | 1286.453 | 3.4403 | nand4_1 | 1.2039 | 0.5464 | 203984 | 227 | 18 of 18 |
| tight-1p | 5.114 | 1286.981 | 3.5885 | nand4_1 | 1.1812 | 0.5704 | 1004304 | 1075 | 18 of 18 |
| tight-2p | 5.114 | 1286.911 | 3.5561 | nand4_1 | 1.1863 | 0.5653 | 504104 | 385 | 18 of 18 |
| tight-5p | 5.112 | 1286.424 | 3.6697 | nand4_1 | 1.2522 | 0.5834 | 205798 | 216 | 18 of 18 |

Chosen: default-5p.
