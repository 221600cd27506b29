* xfmr_srf: the 1:2 transformer model alone with its 100 fF mixer loads
.include $ROOT/circuits/coils.spice

* A: self-resonance of the secondary, primary open (p2 at AC ground), ct on the mixer bias,
*    driven by a differential AC current across s1-s2
XTA pa vdd s1a vcta s2a 0 xfmr
Vddx vdd 0 {vdd}
VctA vcta 0 0.8
IdrA s2a s1a dc 0 ac 1
CLpA s1a 0 100f
CLnA s2a 0 100f
RdcA pa 0 1e9

* B: voltage ratio, primary driven by 1 V AC (d to vdd), secondary on its loads
XTB pb 0 s1b vctb s2b 0 xfmr
VpB pb 0 dc 0 ac 1
VctB vctb 0 0.8
CLpB s1b 0 100f
CLnB s2b 0 100f

.control
set num_threads=1
ac lin 2001 1e9 10e9
let zsec = mag(v(s1a)-v(s2a))
let phsec = ph(v(s1a)-v(s2a))
let ratio = mag(v(s1b)-v(s2b))/mag(v(pb))
meas ac f_sr_sec_hz when phsec=0 cross=1
meas ac zsec_pk_ohm max zsec
let f_sr_sec_ghz = f_sr_sec_hz/1e9
echo "f_sr_sec_ghz = $&f_sr_sec_ghz"
ac lin 1 2.44e9 2.44e9
let ratio_f0 = mag(v(s1b)-v(s2b))/mag(v(pb))
echo "ratio_2g44 = $&ratio_f0"
.endc
.end
