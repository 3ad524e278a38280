* shift-lens leakage and DC levels of @CELL@ on @KIT@ at @CORNER@
@MODELS@
.temp @TEMP@
.param @LEVELS@
@OPTIONS@

@SUBCKT@

* supply, and each input at its state's level
Vdd vdd 0 @VDD@
@INPUTS@

* cell, unloaded
@DUT@

.control
@POINTS@
quit
.endc
.end
