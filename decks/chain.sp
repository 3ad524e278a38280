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

.tran @STEP@ @STOP@

* span of @SPAN@ stages from the input of the first measured stage
.meas tran span_rise trig v(@FROM@) val=@HALF@ rise=1 targ v(@TO@) val=@HALF@ @TO_RISE@=1
.meas tran span_fall trig v(@FROM@) val=@HALF@ fall=1 targ v(@TO@) val=@HALF@ @TO_FALL@=1

* output edges of the first measured stage
.meas tran out_rise trig v(@FROM@) val=@HALF@ @IN_FOR_RISE@=1 targ v(@NEXT@) val=@HALF@ rise=1
.meas tran out_fall trig v(@FROM@) val=@HALF@ @IN_FOR_FALL@=1 targ v(@NEXT@) val=@HALF@ fall=1

.control
@POINTS@
quit
.endc
.end
