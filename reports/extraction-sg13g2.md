# Wired stages on sg13g2 against Magic's extraction

Run: extraction run of 2026-12-21 (ngspice-45), written by `shift-lens extracted --kit sg13g2` from the stages of `wires/sg13g2.extracted.toml`.

Each stage has inv_1 as its driver and inv_1 as its receiver, with a straight wire between them, drawn by `magic/stage.tcl` and `magic/sg13g2.tcl` and extracted with resistance by Magic 8.3.629 from `ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` with the tech file `ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech`. Magic's extresist puts the net's whole capacitance on the node of the wire's one label, which sits at the wire's midpoint, so the extracted wire is a T of its two halves. The per-unit figures are fitted by least squares over the fit lengths, and the tech-file figures come from `ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` (capacitance) and `ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf` (sheet resistance).

| figure | value | where |
|---|---|---|
| largest 50 % delay error | 4.450 % | Metal3_w0.2_2000 fall |
| largest 20-80 % slew error | 2.509 % | Metal3_w0.2_2000 fall |
| stages without a result | 0 | |

## Per-unit figures

| layer | width (um) | fit lengths (um) | R fitted (ohm/um) | R tech file (ohm/um) | ratio | R at zero length (ohm) | C fitted (aF/um) | C tech file (aF/um) | ratio | C at zero length (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| Metal1 | 0.16 | 100, 400, 1600 | 0.6875 | 0.6875 | 1.000 | 14.9 | 84.76 | 68.78 | 1.232 | 1.037 |
| Metal3 | 0.2 | 100, 400, 1600 | 0.4400 | 0.4400 | 1.000 | 51.0 | 65.06 | 92.00 | 0.707 | 1.272 |

## Extracted wires

The resistance is the two resistors at the wire's label, with the vias and the pins' paths to the nodes where the cells' devices join. The capacitance is every capacitor at the label. Magic writes each stage's netlist as `stage.spice` in the stage's run folder (`WORK/magic/STAGE/`), and the cache keeps it as `magic/KEY.spice`, whose key begins as given.

| stage | use | R (ohm) | C (fF) | netlist |
|---|---|---|---|---|
| Metal1_w0.16_100 | fit | 83.62 | 9.515 | 62e7df935c97 |
| Metal1_w0.16_400 | fit | 289.87 | 34.942 | 937a7ecacdf3 |
| Metal1_w0.16_1600 | fit | 1114.87 | 136.661 | a31e143ab299 |
| Metal3_w0.2_100 | fit | 94.96 | 7.794 | 38427568cf5e |
| Metal3_w0.2_400 | fit | 226.96 | 27.276 | 73b9e3943ec3 |
| Metal3_w0.2_1600 | fit | 754.96 | 105.371 | 7070f17c5d14 |
| Metal1_w0.16_250 | unseen | 186.74 | 22.228 | ba9f248902e7 |
| Metal1_w0.16_1000 | unseen | 702.37 | 85.802 | 157432806489 |
| Metal3_w0.2_250 | unseen | 160.96 | 17.528 | 962b77082ac1 |
| Metal3_w0.2_1000 | unseen | 490.96 | 66.314 | d22070969c47 |
| Metal3_w0.2_2000 | unseen | 930.96 | 131.411 | 2b91c4023467 |
| Metal1_w0.16_2000 | listed | 1389.87 | 170.571 | b2944a691de3 |

## Stages at unseen lengths

Delay runs from the driver's input at 50 % to the receiver's nMOS gate at 50 %, and slew is that gate's 20-80 % time. The edge named is the receiver input's. Errors are the reduced stage's against the extracted one. A listed stage misses a limit, is left out of the figures and stands in `signoff/pending` with its error.

| stage | use | edge | sections | delay extracted (ps) | delay reduced (ps) | error | slew extracted (ps) | slew reduced (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| Metal1_w0.16_250 | unseen | fall | 8 | 109.87 | 110.15 | +0.251 % | 88.32 | 87.79 | -0.602 % |
| Metal1_w0.16_250 | unseen | rise | 8 | 123.66 | 123.87 | +0.166 % | 118.50 | 117.69 | -0.688 % |
| Metal1_w0.16_1000 | unseen | fall | 8 | 255.68 | 263.46 | +3.045 % | 290.54 | 285.39 | -1.774 % |
| Metal1_w0.16_1000 | unseen | rise | 8 | 307.38 | 314.49 | +2.312 % | 391.49 | 384.59 | -1.765 % |
| Metal3_w0.2_250 | unseen | fall | 8 | 99.13 | 99.26 | +0.123 % | 74.74 | 74.37 | -0.484 % |
| Metal3_w0.2_250 | unseen | rise | 8 | 110.17 | 110.23 | +0.061 % | 100.58 | 99.88 | -0.700 % |
| Metal3_w0.2_1000 | unseen | fall | 8 | 210.06 | 214.16 | +1.952 % | 224.96 | 222.29 | -1.187 % |
| Metal3_w0.2_1000 | unseen | rise | 8 | 249.81 | 253.54 | +1.494 % | 303.27 | 299.61 | -1.206 % |
| Metal3_w0.2_2000 | unseen | fall | 8 | 361.57 | 377.66 | +4.450 % | 443.63 | 432.50 | -2.509 % |
| Metal3_w0.2_2000 | unseen | rise | 8 | 441.08 | 455.80 | +3.339 % | 597.16 | 582.63 | -2.434 % |
| Metal1_w0.16_2000 | listed | fall | 8 | 459.11 | 490.10 | +6.751 % | 597.09 | 573.43 | -3.962 % |
| Metal1_w0.16_2000 | listed | rise | 8 | 564.68 | 593.06 | +5.027 % | 800.22 | 770.68 | -3.691 % |

## The fit and Magic's lumping at unseen lengths

The fitted R and C at each unseen length must meet the extracted ones within 1 %. Magic's wire is then set against the same R and C spread over a ladder of 64 sections in the same deck, which shows how much of each error above comes from the lumping of Magic's netlist.

| stage | use | R fitted (ohm) | R extracted (ohm) | error | C fitted (fF) | C extracted (fF) | error | fall delay, Magic against its ladder | rise delay, Magic against its ladder |
|---|---|---|---|---|---|---|---|---|---|
| Metal1_w0.16_250 | unseen | 186.74 | 186.74 | +0.001 % | 22.228 | 22.228 | +0.003 % | -0.246 % | -0.161 % |
| Metal1_w0.16_1000 | unseen | 702.37 | 702.37 | +0.000 % | 85.802 | 85.802 | -0.000 % | -2.933 % | -2.243 % |
| Metal3_w0.2_250 | unseen | 160.96 | 160.96 | +0.000 % | 17.537 | 17.528 | +0.055 % | -0.098 % | -0.034 % |
| Metal3_w0.2_1000 | unseen | 490.96 | 490.96 | +0.000 % | 66.331 | 66.314 | +0.026 % | -1.882 % | -1.441 % |
| Metal3_w0.2_2000 | unseen | 930.96 | 930.96 | +0.000 % | 131.390 | 131.411 | -0.015 % | -4.242 % | -3.219 % |
| Metal1_w0.16_2000 | listed | 1389.87 | 1389.87 | +0.000 % | 170.567 | 170.571 | -0.003 % | -6.282 % | -4.753 % |
