* lna_rg: NF and S11 with and without M1's gate resistance Rg
* The whole top at code 8 (benches/rf_fixture.sp); then Rg (the drawn gate's, in the top) set
* to 1 mOhm, as an rgatemod = 0 model and a C-only extraction would see the gate.
.param code=8 amp=0
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/bistack_lna.spice

.include $ROOT/benches/rf_fixture.sp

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
