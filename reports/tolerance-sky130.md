# Tolerance study on sky130

Written by `shift-lens tolerance --kit sky130` in run tolerance study of 2026-12-20 (ngspice-45).

The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of 160 stages. The bound is the condition number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of S and scaled by the 40 mV half-range. The setting used is the cheapest one whose bound is under 1 mV.

| setting | condition number | norm of S (ps) | off-grid residual (ps) | bound (mV) | ngspice time (s) |
|---|---|---|---|---|---|
| default | 11.833 | 903.479 | 1.2320 | 0.6454 | 487 |
| tight | 11.833 | 903.489 | 1.2303 | 0.6445 | 656 |

Chosen: default.
