* lna_rg: NF and S11 with and without M1's gate resistance Rg (finding B2)
* The whole top at code 8, as lna_ac; then Rg (the drawn gate's, in the top) set to 1 mOhm, as an
* rgatemod = 0 model and a C-only extraction would see the gate.
.param code=8
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/bistack_lna.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vct vct 0 0.8
Iref vdd iref dc 100u                             ; bench reference, fed from vdd
Vpd pd 0 0
Vstb stb 0 0
Vtrk trk 0 0
Vb3 b3 0 {vdd*floor(code/8)}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vsrc emf 0 dc 0 ac 1
Rs emf src 50 temp=16.85                          ; the source at 290 K whatever the corner
Xlg src rfin gate_coil
Xtop vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk dec bistack_lna
Cmp outp vss 100f                                 ; mixer gate loads
Cmn outn vss 100f

.control
set num_threads=1
* with the drawn gate's Rg
ac lin 81 2.40e9 2.48e9
let s11db = db(mag(2*v(src)-1))
meas ac s11_db_rg max s11db
noise v(outp,outn) vsrc lin 1 2.44e9 2.44e9
setplot noise1
let nf_db_rg = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db_rg = $&nf_db_rg"
set nfrg = "$&nf_db_rg"
* without it
alter r.xtop.rg = 1e-3
ac lin 81 2.40e9 2.48e9
let s11db = db(mag(2*v(src)-1))
meas ac s11_db_norg max s11db
noise v(outp,outn) vsrc lin 1 2.44e9 2.44e9
setplot noise2
let nf_db_norg = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db_norg = $&nf_db_norg"
let dnf_rg_db = $nfrg - nf_db_norg
echo "dnf_rg_db = $&dnf_rg_db"
.endc
.end
