* lna_rg: NF and S11 with and without M1's gate resistance Rg (finding B2)
.param code=8
.include $ROOT/circuits/coils.spice

Vdd vdd 0 {vdd}
* bench reference, fed from vdd, into the pin (4.5 mA in M1 at tt)
Iref vdd iref dc 100u
Vpd pd 0 0
Vb3 b3 0 {vdd*floor(code/8)}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}

* 50 ohm source: EMF 1 V AC (available voltage 0.5 V); noise at 290 K whatever the corner
Vsrc emf 0 dc 0 ac 1
Rs emf src 50 temp=16.85
Xlg src rfin gate_coil
* estimated wire load: pad and ESD on rfin
Cpad rfin 0 100f
Xbias vdd 0 iref pd rfin vbn bias
* M1's gate resistance from the planned fingers (lna.spice): 48.2 x 5 / 0.15 / 12 / 120 = 1.12 ohm
Rg rfin g 1.12
Xlna vdd 0 g s d lna
Xls s 0 src_coil
Xbank vdd 0 d b3 b2 b1 b0 capbank
* estimated load: peak detector follower gate
Cdet d 0 20f
* primary d -> vdd through a 0 V probe for M1/M2's DC current
Vim vdd ptop 0
Xt d ptop outp vct outn 0 xfmr
Vct vct 0 0.8
* mixer gate loads
Cmp outp 0 100f
Cmn outn 0 100f

.control
set num_threads=1
* with Rg (1.12 ohm, 120 fingers of 5 um contacted on both ends)
ac lin 81 2.40e9 2.48e9
let s11db = db(mag(2*v(src)-1))
meas ac s11_db_rg max s11db
noise v(outp,outn) vsrc lin 1 2.44e9 2.44e9
setplot noise1
let nf_db_rg = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db_rg = $&nf_db_rg"
set nfrg = "$&nf_db_rg"
* without Rg, as an rgatemod = 0 model and a C-only extraction would see it
alter rg 1e-3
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
