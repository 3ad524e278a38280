# Tolerance study on sky130

Written by `shift-lens tolerance --kit sky130` in run tolerance study with edge points of 2026-12-21 (ngspice-45).

The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of 160 stages. Each setting is a set of solver tolerances (default: ngspice's own; tight: reltol 1e-5, vntol 1e-7, abstol 1e-14) and the largest time step of the transient. The bound is the condition number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of S and scaled by the 40 mV half-range. The off-grid points include the four edge points at 45 mV, whose largest residual is also given alone. The setting used is the cheapest one whose bound is under 1 mV, counting cost in the time points that ngspice accepted over all the pair's decks, and keeping the setting listed first where the counts are equal. The ngspice wall time of the same decks is given for reference. The decks that this run simulated ran 5 at a time. A deck read from the cache counts the time points and wall time of the run that simulated it, under that run's load, so the times of decks simulated in different runs are not comparable.

| setting | condition number | norm of S (ps) | off-grid residual (ps) | larger residual | edge residual (ps) | bound (mV) | time points | ngspice time (s) | decks from the cache |
|---|---|---|---|---|---|---|---|---|---|
| default-1p | 12.159 | 888.868 | 1.1983 | nor3_1 | 0.3025 | 0.6557 | 1004304 | 492 | 18 of 18 |
| default-2p | 12.159 | 888.868 | 1.1501 | nor3_1 | 0.3919 | 0.6293 | 504104 | 438 | 18 of 18 |
| default-5p | 12.151 | 888.826 | 1.8452 | nor3_1 | 0.7310 | 1.0090 | 203984 | 177 | 18 of 18 |
| tight-1p | 12.158 | 888.867 | 1.2138 | nor3_1 | 0.3126 | 0.6641 | 1004304 | 639 | 18 of 18 |
| tight-2p | 12.159 | 888.860 | 1.2612 | nor3_1 | 0.2911 | 0.6901 | 504104 | 458 | 18 of 18 |
| tight-5p | 12.160 | 889.344 | 1.8317 | nor3_1 | 1.0714 | 1.0018 | 206211 | 214 | 18 of 18 |

Chosen: default-2p.
