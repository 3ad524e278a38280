# Tolerance study on sg13g2

Written by `shift-lens tolerance --kit sg13g2` in run tolerance study of 2026-12-20 (ngspice-45).

The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of 160 stages. The bound is the condition number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of S and scaled by the 40 mV half-range. The setting used is the cheapest one whose bound is under 1 mV, counting cost in the time points that ngspice accepted over all the pair's decks, and keeping the setting listed first where the counts are equal. The wall time of the same decks, run eight at a time, is given for reference.

| setting | condition number | norm of S (ps) | off-grid residual (ps) | bound (mV) | time points | ngspice time (s) |
|---|---|---|---|---|---|---|
| default | 5.114 | 1286.981 | 3.5885 | 0.5704 | 938448 | 1386 |
| tight | 5.114 | 1286.981 | 3.5885 | 0.5704 | 938448 | 1596 |

Chosen: default.
