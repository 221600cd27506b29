* tone_tran: the whole bistack-lna at a fixed code, driven by one 2.44 GHz tone
* Template filled in by benches/calbench.py tone_tran() (its at-sign markers), one run a tone:
* SAVE and WRITE say what the run keeps, every vector in a raw file (power_sweep, vstress) or
* v(outp) and v(outn) as wrdata (tone_gain: step_study, tran_gain).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/coils.spice
.include @ROOT@/circuits/bistack_lna.spice
.param code = @CODE@
.param amp = @AMP@
.include @ROOT@/benches/rf_fixture.sp
* the run's solver settings (the cal bench's: benches/calbench.py TRAN_RELTOL, TRAN_STEP)
.options reltol=@RELTOL@ method=trap klu

.control
set num_threads=1
@SAVE@
* kept from T_START; the gate's bias RC (about 50 ns) settles any rectified shift before it
tran @STEP@ @T_END@ @T_START@ @STEP@
@WRITE@
echo "tone_tran_finished = 1"
.endc
.end
