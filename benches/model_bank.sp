* model_bank: the capbank cell on d per bit, and the peak detector's load on d, for the Python model
* Template filled in by benches/model.py (its at-sign markers). Each bank sits with d at vdd DC
* (where the tank holds it) and 1 V AC: all bits off, then each bit alone on. Y = -i(V) at f0.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vd0 d0 0 DC {vdd} AC 1
Xoff vdd 0 d0 0 0 0 0 0 capbank
Vd1 d1 0 DC {vdd} AC 1
Xb0 vdd 0 d1 0 0 0 vdd 0 capbank
Vd2 d2 0 DC {vdd} AC 1
Xb1 vdd 0 d2 0 0 vdd 0 0 capbank
Vd3 d3 0 DC {vdd} AC 1
Xb2 vdd 0 d3 0 vdd 0 0 0 capbank
Vd4 d4 0 DC {vdd} AC 1
Xb3 vdd 0 d4 vdd 0 0 0 0 capbank
* the peak detector's follower on d, its sink from the bias cell
Iref vdd iref DC @IREF@
Vpd pd 0 0
Xb vdd 0 iref pd vg vbn vcg vdb bias
Cvg vg 0 1p
Vdp dp 0 DC {vdd} AC 1
Xpk vdd 0 dp det vbn vdb peakdet

.control
set num_threads=1
op
ac lin 1 @F0@ @F0@
let y_off = -i(vd0)
let y_b0 = -i(vd1)
let y_b1 = -i(vd2)
let y_b2 = -i(vd3)
let y_b3 = -i(vd4)
let y_pk = -i(vdp)
let re_y_off = real(y_off)
let im_y_off = imag(y_off)
let re_y_b0 = real(y_b0)
let im_y_b0 = imag(y_b0)
let re_y_b1 = real(y_b1)
let im_y_b1 = imag(y_b1)
let re_y_b2 = real(y_b2)
let im_y_b2 = imag(y_b2)
let re_y_b3 = real(y_b3)
let im_y_b3 = imag(y_b3)
let re_y_pk = real(y_pk)
let im_y_pk = imag(y_pk)
echo "y_off_re = $&re_y_off"
echo "y_off_im = $&im_y_off"
echo "y_b0_re = $&re_y_b0"
echo "y_b0_im = $&im_y_b0"
echo "y_b1_re = $&re_y_b1"
echo "y_b1_im = $&im_y_b1"
echo "y_b2_re = $&re_y_b2"
echo "y_b2_im = $&im_y_b2"
echo "y_b3_re = $&re_y_b3"
echo "y_b3_im = $&im_y_b3"
echo "y_pk_re = $&re_y_pk"
echo "y_pk_im = $&im_y_pk"
echo "model_bank_finished = 1"
.endc
.end
