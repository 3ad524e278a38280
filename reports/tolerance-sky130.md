# Tolerance study on sky130

Written by `shift-lens tolerance --kit sky130` in run tolerance and step study of 2026-12-20 (ngspice-45).

The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of 160 stages. Each setting is a set of solver tolerances (default: ngspice's own; tight: reltol 1e-5, vntol 1e-7, abstol 1e-14) and the largest time step of the transient. The bound is the condition number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of S and scaled by the 40 mV half-range. The setting used is the cheapest one whose bound is under 1 mV, counting cost in the time points that ngspice accepted over all the pair's decks, and keeping the setting listed first where the counts are equal. The wall time of the same decks, run 8 at a time, is given for reference.

| setting | condition number | norm of S (ps) | off-grid residual (ps) | larger residual | bound (mV) | time points | ngspice time (s) |
|---|---|---|---|---|---|---|---|
| default-1p | 12.159 | 888.868 | 1.1983 | nor3_1 | 0.6557 | 938448 | 652 |
| default-2p | 12.159 | 888.868 | 1.1501 | nor3_1 | 0.6293 | 471048 | 557 |
| default-5p | 12.151 | 888.826 | 1.8452 | nor3_1 | 1.0090 | 190608 | 656 |
| tight-1p | 12.158 | 888.867 | 1.2138 | nor3_1 | 0.6641 | 938448 | 1380 |
| tight-2p | 12.159 | 888.860 | 1.2612 | nor3_1 | 0.6901 | 471048 | 991 |
| tight-5p | 12.160 | 889.344 | 1.8317 | nor3_1 | 1.0018 | 192690 | 627 |

Chosen: default-2p.
