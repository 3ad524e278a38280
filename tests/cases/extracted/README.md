# Extracted stages

Magic's netlists of sky130 and SG13G2 wired stages, written by `magic/stage.tcl` with the kit's
geometry file through `shift-lens extracted` and copied from its run folders. Each file is named
KIT_LAYER_wWIDTH_LENGTH.spice. The unit tests of `test_extract.cpp` read them for the hand
calculation of the per-unit figures, the DC-path check and the comparison with the kit's inv_1.
