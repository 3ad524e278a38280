* shift-lens ring of @CELL@ on @KIT@ at @CORNER@, length @LENGTH@ with the enable
@MODELS@
.temp @TEMP@
.param dvtn=@DVTN@ dvtp=@DVTP@
@OPTIONS@

@SUBCKT@

* supply, and the enable released after the operating point
Vdd vdd 0 @VDD@
Ven en 0 PWL(0 0 @RELEASE@ 0 @RELEASE_END@ @VDD@)

* enable stage: ring pin on the last monitor cell, enable pin on en, output n0
@ENABLE@

* monitor cells, each driving the next one's ring pin
@STAGES@

* Keep only the enable stage's output: a 161-stage ring at a 1 ps step holds 2 to 5 GB when every
* node is kept, and a few such runs at once exhaust the machine's memory.
.save v(n0)
.tran @STEP@ @STOP@ 0 @STEP@

* While the enable is low n0 sits high, so the release launches a falling edge at n0 and the first
* rise comes one lap later. The periods before the measured ones are settling: they still carry
* the series-stack nodes' DC levels.
@MEASURES@

.control
echo @@point 0
run
quit
.endc
.end
