* shift-lens arc of @CELL@ from @PIN@ to @OUTPUT@ on @KIT@ at @CORNER@
@MODELS@
.temp @TEMP@
.param dvtn=@DVTN@ dvtp=@DVTP@
.param from_level=0 to_level=@VDD@ ramp=100p load=1f settle=1n tmax=1p
.param input_level=@HALF@ output_level=@HALF@ slew_start=@HALF@ slew_end=@HALF@
@OPTIONS@

@SUBCKT@

* Supply, and the input: one straight ramp from the operating point, whose full time is the
* index's transition over the share of the swing that the library's slew thresholds span. Each
* edge starts from DC because the inner nodes of a series stack that has idled there are the
* slowest start. An SG13G2 nor3_1 output rise that followed a toggle of its pin 2.35 ns before ran
* 5.2 % faster.
.param t1=@T1@ tend={t1+ramp+settle}
Vdd vdd 0 @VDD@
Vin pin 0 PWL(0 {from_level} {t1} {from_level} {t1+ramp} {to_level})

* cell with its side inputs at non-controlling levels, and its load
@DUT@
Cload out 0 {load}

.tran {tmax/10} {tend} 0 {tmax}

* delay and transition of the output edge, by the library's thresholds for its direction
.meas tran delay trig v(pin) val={input_level} cross=1 targ v(out) val={output_level} cross=1
.meas tran transition trig v(out) val={slew_start} cross=1 targ v(out) val={slew_end} cross=1

* charge from the supply and into the input over the edge, and the settled supply current over
* the last tenth of the run, which is the leakage of the state it ends in
.meas tran supply integ i(Vdd) from={t1} to={tend}
.meas tran input integ i(Vin) from={t1} to={tend}
.meas tran settled_current avg i(Vdd) from={tend-settle/10} to={tend}

* output level at the end, which must have settled
.meas tran final_level find v(out) at={tend-1p}

.control
@POINTS@
quit
.endc
.end
