* ac_curves: the whole bistack-lna over 2.2-2.7 GHz: gain at the 16 codes, NF and S11 at one
* Template filled in by benches/model.py; each curve is written to a file in the run's folder.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/coils.spice
.include @ROOT@/circuits/bistack_lna.spice
.param code = @CODE@ amp = 0
.include @ROOT@/benches/rf_fixture.sp
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddv = "$&vddv"
noise v(outp,outn) vsrc lin 101 2.2G 2.7G
setplot noise1
* input-referred noise over the 50 ohm source's at 290 K
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata @DIR@/curve_nf nf
ac lin 101 2.2G 2.7G
let s11 = db(mag(2*v(src)-1))
wrdata @DIR@/curve_s11 s11
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3v = $vddv*floor($c/8)
  let b2v = $vddv*(floor($c/4)-2*floor($c/8))
  let b1v = $vddv*(floor($c/2)-2*floor($c/4))
  let b0v = $vddv*(($c)-2*floor($c/2))
  alter vb3 dc = $&b3v
  alter vb2 dc = $&b2v
  alter vb1 dc = $&b1v
  alter vb0 dc = $&b0v
  ac lin 101 2.2G 2.7G
  let g = db(mag(v(outp)-v(outn))/0.5)
  wrdata @DIR@/curve_gain_$c g
  destroy
end
echo "ac_curves_finished = 1"
.endc
.end
