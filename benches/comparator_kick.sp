* cmp_kick: kickback of one decision onto the comparator's source impedances (finding O1)
* inp = det + 5 mV through r_det with c_det to vss; inn = held, a floating c_hold, both at 1.0 V
* common mode. One clk (stb) pulse of 20 ns at t_0; the next decision would come 80 ns later.
.param r_det=2k c_det=1p c_hold=1p
.param vcm=1.0 vin=5m t_0=40n t_hi=20n t_per=80n

Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 {t_0} 0 {t_0+0.2n} {vdd} {t_0+t_hi} {vdd} {t_0+t_hi+0.2n} 0)
Vdet det 0 {vcm+vin}
Rdet det inp {r_det}
Cdet inp 0 {c_det}
Vheld heldsrc 0 {vcm}
* 100 GOhm only sets held's operating point; its time constant is 0.1 s
Rheld heldsrc inn 100G
Chold inn 0 {c_hold}
Xc vdd 0 inp inn clk out comparator

.control
set num_threads=1
save inp inn out
tran 0.02n 130n
linearize
let tstep = 0.02n
let t0 = 40n
let tnext = 120n
let i0 = t0/tstep - 25
let i1 = tnext/tstep + 0.5
let ip0 = inp[i0]
let in0 = inn[i0]
* worst excursion of each input from its level before the decision, from clk's rise to the
* next decision, with its sign
let dp = inp[i0,i1] - ip0
let dn = inn[i0,i1] - in0
let kp_lo = vecmin(dp)
let kp_hi = vecmax(dp)
let kn_lo = vecmin(dn)
let kn_hi = vecmax(dn)
let kick_inp_mv = kp_lo*1000
if abs(kp_hi) gt abs(kp_lo)
  let kick_inp_mv = kp_hi*1000
end
let kick_inn_mv = kn_lo*1000
if abs(kn_hi) gt abs(kn_lo)
  let kick_inn_mv = kn_hi*1000
end
* what remains of inp - inn at the next decision, against its value before this one
let kick_diff_mv = ((inp[i1] - inn[i1]) - (ip0 - in0))*1000
let out_hi_v = out[(t0 + 15n)/tstep]
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "out_high_v = $&out_hi_v"
.endc
.end
