* tone_gain: the whole bistack-lna at a fixed code with one 2.44 GHz tone, for the transient's gain
* Template filled in by benches/calbench.py tone_gain() (its at-sign markers): the solver's
* settings are the run's, so that benches/step_study.py and benches/tran_gain.py can hold one
* setting against another on the same circuit and tone.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/coils.spice
.include @ROOT@/circuits/bistack_lna.spice
.param code = @CODE@
.param amp = @AMP@
.include @ROOT@/benches/rf_fixture.sp
.options reltol=@RELTOL@ method=trap

.control
set num_threads=1
save v(outp) v(outn)
* 150 ns for the gate's bias RC (about 50 ns) to settle any rectified shift; the gain is read over
* the last 49 cycles, on the solver's own time points
tran @STEP@ @T_END@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(outp) v(outn)
echo "tone_gain_finished = 1"
.endc
.end
