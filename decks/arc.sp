* shift-lens arc of @CELL@ from @PIN@ to @OUTPUT@ on @KIT@ at @CORNER@
@MODELS@
.temp @TEMP@
.param dvtn=@DVTN@ dvtp=@DVTP@
.param ramp_rise=100p ramp_fall=100p load=1f settle=1n tmax=1p
@OPTIONS@

@SUBCKT@

* Supply, and the input: a straight rising ramp at t1 and a falling one once the output has
* settled. A ramp's full time is the index's transition over the share of the swing that the
* library's slew thresholds span.
.param t1=@T1@ t2={t1+ramp_rise+settle} tend={t2+ramp_fall+settle}
Vdd vdd 0 @VDD@
Vin pin 0 PWL(0 0 {t1} 0 {t1+ramp_rise} @VDD@ {t2} @VDD@ {t2+ramp_fall} 0)

* cell with its side inputs at non-controlling levels, and its load
@DUT@
Cload out 0 {load}

.tran {tmax/10} {tend} 0 {tmax}

* delay and transition of each output edge, by the library's thresholds
.meas tran cell_rise trig v(pin) val=@IN_FOR_RISE_VAL@ @IN_FOR_RISE@=1 targ v(out) val=@OUT_RISE_VAL@ rise=1
.meas tran cell_fall trig v(pin) val=@IN_FOR_FALL_VAL@ @IN_FOR_FALL@=1 targ v(out) val=@OUT_FALL_VAL@ fall=1
.meas tran rise_transition trig v(out) val=@SLEW_LOW_RISE_VAL@ rise=1 targ v(out) val=@SLEW_HIGH_RISE_VAL@ rise=1
.meas tran fall_transition trig v(out) val=@SLEW_HIGH_FALL_VAL@ fall=1 targ v(out) val=@SLEW_LOW_FALL_VAL@ fall=1

* charge from the supply and into the input over each half, and the settled supply current
* over the last tenth of each half, which is the leakage of the state it ends in
.meas tran supply_first integ i(Vdd) from={t1} to={t2}
.meas tran supply_second integ i(Vdd) from={t2} to={tend}
.meas tran input_first integ i(Vin) from={t1} to={t2}
.meas tran input_second integ i(Vin) from={t2} to={tend}
.meas tran settled_current_first avg i(Vdd) from={t2-settle/10} to={t2}
.meas tran settled_current_second avg i(Vdd) from={tend-settle/10} to={tend}

* output levels at the end of each half, which must have settled
.meas tran level_first find v(out) at={t2-1p}
.meas tran level_second find v(out) at={tend-1p}

.control
@POINTS@
quit
.endc
.end
