# Wired stages on sky130 against Magic's extraction

Run: extraction run of 2026-12-21 (ngspice-45), written by `shift-lens extracted --kit sky130` from the stages of `wires/sky130.extracted.toml`.

Each stage has inv_1 as its driver and inv_1 as its receiver, with a straight wire between them, drawn by `magic/stage.tcl` and `magic/sky130.tcl` and extracted with resistance by Magic 8.3.629 from `sky130A/libs.tech/magic/sky130A.magicrc` with the tech file `sky130A/libs.tech/magic/sky130A.tech`. Magic's extresist puts the net's whole capacitance on the node of the wire's one label, which sits at the wire's midpoint, so the extracted wire is a T of its two halves. The per-unit figures are fitted by least squares over the fit lengths, and the tech-file figures come from `sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`.

| figure | value | where |
|---|---|---|
| largest 50 % delay error | 3.989 % | met1_w0.14_1000 fall |
| largest 20-80 % slew error | 1.106 % | met1_w0.14_1000 fall |
| stages without a result | 0 | |

## Per-unit figures

| layer | width (um) | fit lengths (um) | R fitted (ohm/um) | R tech file (ohm/um) | ratio | R at zero length (ohm) | C fitted (aF/um) | C tech file (aF/um) | ratio | C at zero length (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| met1 | 0.14 | 100, 400, 1600 | 0.8929 | 0.8929 | 1.000 | 171.5 | 84.71 | 84.74 | 1.000 | 1.161 |
| met3 | 0.3 | 100, 400, 1600 | 0.1567 | 0.1567 | 1.000 | 187.4 | 85.62 | 85.69 | 0.999 | 1.521 |

## Extracted wires

The resistance is the two resistors at the wire's label, with the vias and the pins' paths to the nodes where the cells' devices join. The capacitance is every capacitor at the label. Magic writes each stage's netlist as `stage.spice` in the stage's run folder (`WORK/magic/STAGE/`), and the cache keeps it as `magic/KEY.spice`, whose key begins as given.

| stage | use | R (ohm) | C (fF) | netlist |
|---|---|---|---|---|
| met1_w0.14_100 | fit | 260.78 | 9.640 | 8dbe18ee873f |
| met1_w0.14_400 | fit | 528.63 | 35.034 | 0f0f80d4b0c5 |
| met1_w0.14_1600 | fit | 1600.06 | 136.695 | 892a4976799c |
| met3_w0.3_100 | fit | 203.04 | 10.094 | 4d0ea1d92367 |
| met3_w0.3_400 | fit | 250.04 | 35.754 | 35dfc0c59b13 |
| met3_w0.3_1600 | fit | 438.04 | 138.513 | 137f969e78ad |
| met1_w0.14_250 | unseen | 394.70 | 22.336 | a197d62bb4c1 |
| met1_w0.14_1000 | unseen | 1064.35 | 85.854 | ec125daa19b4 |
| met3_w0.3_250 | unseen | 226.54 | 22.922 | 22d384c91de9 |
| met3_w0.3_1000 | unseen | 344.04 | 87.122 | 9f5a584ff97b |
| met3_w0.3_2000 | unseen | 500.71 | 172.773 | f0a920bdbdef |
| met1_w0.14_2000 | listed | 1957.21 | 170.585 | 7f4cd5511e9b |

## Stages at unseen lengths

Delay runs from the driver's input at 50 % to the receiver's nMOS gate at 50 %, and slew is that gate's 20-80 % time. The edge named is the receiver input's. Errors are the reduced stage's against the extracted one. A listed stage misses a limit, is left out of the figures and stands in `signoff/pending` with its error.

| stage | use | edge | sections | delay extracted (ps) | delay reduced (ps) | error | slew extracted (ps) | slew reduced (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| met1_w0.14_250 | unseen | fall | 8 | 124.88 | 125.88 | +0.803 % | 112.50 | 112.46 | -0.042 % |
| met1_w0.14_250 | unseen | rise | 8 | 245.45 | 246.06 | +0.247 % | 277.91 | 277.39 | -0.189 % |
| met1_w0.14_1000 | unseen | fall | 8 | 335.97 | 349.37 | +3.989 % | 404.47 | 400.00 | -1.106 % |
| met1_w0.14_1000 | unseen | rise | 8 | 729.18 | 740.77 | +1.589 % | 978.86 | 972.79 | -0.620 % |
| met3_w0.3_250 | unseen | fall | 8 | 126.01 | 126.51 | +0.396 % | 113.45 | 113.68 | +0.196 % |
| met3_w0.3_250 | unseen | rise | 8 | 248.44 | 248.57 | +0.052 % | 281.79 | 281.57 | -0.077 % |
| met3_w0.3_1000 | unseen | fall | 8 | 334.91 | 339.61 | +1.403 % | 392.91 | 393.46 | +0.140 % |
| met3_w0.3_1000 | unseen | rise | 8 | 729.85 | 733.71 | +0.528 % | 970.54 | 971.10 | +0.058 % |
| met3_w0.3_2000 | unseen | fall | 8 | 614.66 | 628.29 | +2.218 % | 770.41 | 769.62 | -0.103 % |
| met3_w0.3_2000 | unseen | rise | 8 | 1371.66 | 1383.66 | +0.875 % | 1897.01 | 1895.41 | -0.084 % |
| met1_w0.14_2000 | listed | fall | 8 | 626.51 | 675.13 | +7.760 % | 837.57 | 812.03 | -3.050 % |
| met1_w0.14_2000 | listed | rise | 8 | 1386.85 | 1430.20 | +3.126 % | 1961.86 | 1931.76 | -1.534 % |

## The fit and Magic's lumping at unseen lengths

The fitted R and C at each unseen length must meet the extracted ones within 1 %. Magic's wire is then set against the same R and C spread over a ladder of 64 sections in the same deck, which shows how much of each error above comes from the lumping of Magic's netlist.

| stage | use | R fitted (ohm) | R extracted (ohm) | error | C fitted (fF) | C extracted (fF) | error | fall delay, Magic against its ladder | rise delay, Magic against its ladder |
|---|---|---|---|---|---|---|---|---|---|
| met1_w0.14_250 | unseen | 394.70 | 394.70 | -0.000 % | 22.338 | 22.336 | +0.009 % | -0.784 % | -0.237 % |
| met1_w0.14_1000 | unseen | 1064.35 | 1064.35 | -0.000 % | 85.869 | 85.854 | +0.017 % | -3.795 % | -1.538 % |
| met3_w0.3_250 | unseen | 226.54 | 226.54 | -0.000 % | 22.926 | 22.922 | +0.017 % | -0.381 % | -0.038 % |
| met3_w0.3_1000 | unseen | 344.04 | 344.04 | -0.000 % | 87.139 | 87.122 | +0.020 % | -1.358 % | -0.504 % |
| met3_w0.3_2000 | unseen | 500.71 | 500.71 | -0.000 % | 172.758 | 172.773 | -0.009 % | -2.163 % | -0.869 % |
| met1_w0.14_2000 | listed | 1957.20 | 1957.21 | -0.000 % | 170.576 | 170.585 | -0.005 % | -7.157 % | -3.014 % |
