# Tolerance study on sg13g2

Written by `shift-lens tolerance --kit sg13g2` in run tolerance and step study of 2026-12-20 (ngspice-45).

The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of 160 stages. Each setting is a set of solver tolerances (default: ngspice's own; tight: reltol 1e-5, vntol 1e-7, abstol 1e-14) and the largest time step of the transient. The bound is the condition number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of S and scaled by the 40 mV half-range. The setting used is the cheapest one whose bound is under 1 mV, counting cost in the time points that ngspice accepted over all the pair's decks, and keeping the setting listed first where the counts are equal. The wall time of the same decks, run 8 at a time, is given for reference.

| setting | condition number | norm of S (ps) | off-grid residual (ps) | larger residual | bound (mV) | time points | ngspice time (s) |
|---|---|---|---|---|---|---|---|
| default-1p | 5.114 | 1286.981 | 3.5885 | nand4_1 | 0.5704 | 938448 | 1756 |
| default-2p | 5.114 | 1286.912 | 3.5558 | nand4_1 | 0.5652 | 471048 | 784 |
| default-5p | 5.108 | 1286.453 | 3.4403 | nand4_1 | 0.5464 | 190608 | 409 |
| tight-1p | 5.114 | 1286.981 | 3.5885 | nand4_1 | 0.5704 | 938448 | 1890 |
| tight-2p | 5.114 | 1286.911 | 3.5561 | nand4_1 | 0.5653 | 471048 | 721 |
| tight-5p | 5.112 | 1286.424 | 3.6697 | nand4_1 | 0.5834 | 192309 | 392 |

Chosen: default-5p.
