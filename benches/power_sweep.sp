* power_sweep: the whole bistack-lna at a fixed code, driven by one 2.44 GHz tone
* Template filled in by benches/power_sweep.py (its at-sign markers); one run per input power.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/coils.spice
.include @ROOT@/circuits/bistack_lna.spice
.param code = @CODE@
.param amp = @AMP@
.include @ROOT@/benches/rf_fixture.sp
* the solver's settings of the cal bench (benches/calbench.py TRAN_RELTOL, TRAN_STEP)
.options reltol=@RELTOL@ method=trap

.control
set num_threads=1
* 150 ns for the gate's bias RC (about 50 ns) to settle any rectified shift, then 150 ns kept
tran @STEP@ 300n 150n @STEP@
set filetype=ascii
write @RAW@
echo "power_sweep_finished = 1"
.endc
.end
