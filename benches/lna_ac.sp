* lna_ac: the RF path of bistack-lna (gain, S11, swing on d, NF, gain at all 16 codes)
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
op
let idd_ma = -i(vdd)*1e3
let id_m1_ma = i(vim)*1e3
let vg_v = v(rfin)
let vddv = v(vdd)
set vddv = "$&vddv"
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
echo "vg_v = $&vg_v"

ac lin 301 2.3e9 2.6e9
let gdb = db(mag(v(outp)-v(outn))/0.5)
let s11db = db(mag(2*v(src)-1))
let dmv = mag(v(d))*35.6
meas ac gain_db find gdb at=2.44e9
meas ac s11_db max s11db from=2.40e9 to=2.48e9
meas ac d_amp_mv find dmv at=2.44e9
meas ac gain_pk_db max gdb
let zin = 50*v(src)/(1-v(src))
let zre = real(zin)
let zim = imag(zin)
meas ac zin_re_ohm find zre at=2.44e9
meas ac zin_im_ohm find zim at=2.44e9

noise v(outp,outn) vsrc lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"

* all 16 codes
set gbest = -1000
set cbest = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3v = $vddv*floor($c/8)
  let b2v = $vddv*(floor($c/4)-2*floor($c/8))
  let b1v = $vddv*(floor($c/2)-2*floor($c/4))
  let b0v = $vddv*(($c)-2*floor($c/2))
  alter vb3 dc = $&b3v
  alter vb2 dc = $&b2v
  alter vb1 dc = $&b1v
  alter vb0 dc = $&b0v
  ac lin 1 2.44e9 2.44e9
  let gc = db(mag(v(outp)-v(outn))/0.5)
  echo "gain_db_c$c = $&gc"
  if gc > $gbest
    set gbest = "$&gc"
    set cbest = $c
  end
  destroy
end
echo "best_code = $cbest"
.endc
.end
