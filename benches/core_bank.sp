core_bank: the capbank cell alone, its capacitance and Q on d at codes 0 and 15
* Two banks, one at code 0 and one at code 15, each with an AC source on d at vdd DC (where the
* tank holds it); C = Im(Y) / w and Q = Im(Y) / Re(Y) at 2.44 GHz.
* span_pct = 100 (C15 - C0) / (C15 + C0), the half-span against the mid value.
Vdd vdd 0 {vdd}
Vd0 d0 0 dc {vdd} ac 1
Vd15 d15 0 dc {vdd} ac 1
Xb0 vdd 0 d0 0 0 0 0 0 capbank
Xb15 vdd 0 d15 vdd vdd vdd vdd 0 capbank
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y0 = -i(vd0)
let y15 = -i(vd15)
let c0_pf = imag(y0)/(2*pi*2.44e9)*1e12
let c15_pf = imag(y15)/(2*pi*2.44e9)*1e12
let q0 = imag(y0)/real(y0)
let q15 = imag(y15)/real(y15)
let span_pct = 100*(c15_pf - c0_pf)/(c15_pf + c0_pf)
let q_min = q0
if q15 lt q0
  let q_min = q15
end
echo "c0_pf = $&c0_pf"
echo "c15_pf = $&c15_pf"
echo "q0 = $&q0"
echo "q15 = $&q15"
echo "span_pct = $&span_pct"
echo "q_min = $&q_min"
.endc
.end
