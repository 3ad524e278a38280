* shift-lens wired stages (@NAME@) on @KIT@ at tt, as extracted and with the fitted ladder
@MODELS@
.temp @TEMP@

* stages, each with the receiver's input as a port
@CIRCUITS@

* supply and the driver's input: a rise, then a fall once the receiver's input has settled
Vdd vdd 0 @VDD@
Vin IN 0 PWL(0 0 @FIRST@ 0 {@FIRST@+@RAMP@} @VDD@ @SECOND@ @VDD@ {@SECOND@+@RAMP@} 0)

.tran @STEP@ @STOP@ 0 @STEP@

* delay to each receiver's input and its 20-80 % slew, for each edge of that input
@MEASURES@

.control
echo @@point 0
run
quit
.endc
.end
