* shift-lens chain of @CELL@ on @KIT@ at @CORNER@
@MODELS@
.temp @TEMP@
.param dvtn=0 dvtp=0
@OPTIONS@

@SUBCKT@

* supply and input
Vdd vdd 0 @VDD@
Vin n0 0 PULSE(0 @VDD@ @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)

* stages, each driving the next one's ring pin
@STAGES@

.tran @STEP@ @STOP@ 0 @STEP@

* Measure the second pulse. The first edge after the operating point finds the inner nodes of a
* series stack at their DC levels, which slowed a sky130 nor3_1 rising edge by 4 %.

* span of @SPAN@ stages from the input of the first measured stage
.meas tran span_rise trig v(@FROM@) val=@HALF@ rise=2 targ v(@TO@) val=@HALF@ @TO_RISE@=2
.meas tran span_fall trig v(@FROM@) val=@HALF@ fall=2 targ v(@TO@) val=@HALF@ @TO_FALL@=2

* output edges of the first measured stage
.meas tran out_rise trig v(@FROM@) val=@HALF@ @IN_FOR_RISE@=2 targ v(@NEXT@) val=@HALF@ rise=2
.meas tran out_fall trig v(@FROM@) val=@HALF@ @IN_FOR_FALL@=2 targ v(@NEXT@) val=@HALF@ fall=2

.control
@POINTS@
quit
.endc
.end
