* shift-lens headroom of @CELL@ (@CANDIDATE@) on @KIT@ at @CORNER@, dVtn @DVTN_MV@ mV and dVtp @DVTP_MV@ mV
@MODELS@
.temp @TEMP@
.param dvtn=@DVTN@ dvtp=@DVTP@
@OPTIONS@

* whole candidate, and its copy without the restoring devices (@RESTORER@)
@WHOLE@
@STRIPPED@

* supply, input ramp and DC sweep source
Vdd vdd 0 @VDD@
Vin n0 0 PULSE(0 @VDD@ @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vsweep sweep 0 0

* whole candidate whose switching point is swept
@SWEPT@

* chain, each stage driving the next one's input; stage @MEASURED@ is the copy without its restorer
@STAGES@

.control
echo @@point 0

* switching point: the input level at which the output equals it
dc Vsweep 0 @VDD@ @SWEEP_STEP@
meas dc vm when v(swept)=v(sweep)
set switching = $&vm

tran @STEP@ @STOP@ 0 @STEP@
let sense = @SENSE@
let vm = $switching

* stage delay of the whole stage before the measured one, second pulse
meas tran td_rise trig v(@DELAY_IN@) val=@HALF@ fall=2 targ v(@DELAY_OUT@) val=@HALF@ rise=2
meas tran td_fall trig v(@DELAY_IN@) val=@HALF@ rise=2 targ v(@DELAY_OUT@) val=@HALF@ fall=2
let td = (td_rise + td_fall) / 2

* whole stage of the measured stage's sense, two before it; it must cross
meas tran whole_launch when v(@WHOLE_IN@)=$switching @LAUNCH@=2
meas tran whole_end when v(@WHOLE_IN@)=$switching @RETURN@=1 from=$&whole_launch
meas tran whole_t_x when v(@WHOLE_OUT@)=$switching @OWN@=1 from=$&whole_launch to=$&whole_end
let whole_at = whole_t_x + td
meas tran whole_level find v(@WHOLE_OUT@) at=$&whole_at

* Measure the stage over the half period from its input's second launching edge to the input's
* return, both taken at Vm. Unequal rise and fall delays shorten or widen the pulse down the chain,
* so the return is measured, not assumed.
meas tran t_launch when v(@MEASURED_IN@)=$switching @LAUNCH@=2
meas tran t_end when v(@MEASURED_IN@)=$switching @RETURN@=1 from=$&t_launch
meas tran start_level find v(@MEASURED_OUT@) at=$&t_launch
meas tran reach @EXTREME@ v(@MEASURED_OUT@) from=$&t_launch to=$&t_end

* A search for a crossing that does not exist fails the run, so the farthest level decides first.
* On a miss there is no t_x: the end of the searched half period and the farthest level are given.
if sense * (reach - vm) > 0
  let crossed = 1
  meas tran t_x when v(@MEASURED_OUT@)=$switching @OWN@=1 from=$&t_launch to=$&t_end
  let level_at = t_x + td
  meas tran level find v(@MEASURED_OUT@) at=$&level_at
else
  let crossed = 0
  let t_x = t_end
  let level = reach
end
print sense crossed t_end t_x level
quit
.endc
.end
