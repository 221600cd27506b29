* lna_ac: the RF path of bistack-lna at a fixed code (gain, S11, swing on d, NF, gain at 16 codes)
* The whole top at code 8 (benches/rf_fixture.sp).
.param code=8 amp=0
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/bistack_lna.spice

.include $ROOT/benches/rf_fixture.sp

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
let id_m1_ma = l.xtop.xls.ls#branch*1e3
let vg_v = v(rfin)
let vddv = v(vdd)
set vddv = "$&vddv"
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
echo "vg_v = $&vg_v"

ac lin 301 2.3e9 2.6e9
let gdb = db(mag(v(outp)-v(outn))/0.5)
let s11db = db(mag(2*v(src)-1))
let dmv = mag(v(xtop.d))*35.6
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
echo "gain_best_db = $gbest"
.endc
.end
