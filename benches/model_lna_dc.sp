* model_lna_dc: the lna cell's drain current against its gate and drain voltages, for the Python model
* Template filled in by benches/model.py (its at-sign markers). One nested DC sweep, d inner and
* g outer, with s at vss; the model's large-signal law reads the grid back.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vgl gl 0 DC 0
Vsl sl 0 DC 0
Vdl dl 0 DC {vdd}
Iref vdd iref DC 100u                     ; the bias cell's vcg for M2's gate
Vpd pd 0 0
Xb vdd 0 iref pd vgb vbn vcg vdb bias
Xll vdd 0 gl sl dl vcg lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdl @VD_LO@ @VD_HI@ @VD_STEP@ vgl @VG_LO@ @VG_HI@ @VG_STEP@
let id = i(vsl)
wrdata @DIR@/model_id_grid.txt id
echo "model_lna_dc_finished = 1"
.endc
.end
