* cmp_kick: the comparator's kickback onto the real detector chain
* Two equal chains, peakdet -> det -> trackhold -> held, each with a comparator (inp = det,
* inn = held): chain s is strobed as in the search, chain i never is (its clk stays low), so
* (chain s - chain i) is the strobes' own effect, free of det's settling trend.
* d = vdd + 0.2 V sin(2 pi 2.44 GHz t); vbn and vdb from the bias cell on the cal bench's 100 uA,
* as in the loop.
* trk high from the start; stb high 20 ns of every 80 ns from t_s0 (det settled, ~440 ns), n_stb
* strobes; trk falls at the end of the last strobe's cycle 3 (20 ns after its fall), as when a
* winning code is kept, and nothing strobes afterwards.
.param a_rf=0.2 f_rf=2.44g
.param t_s0=440n t_per=80n t_hi=20n n_stb=10
.param t_trk={t_s0 + (n_stb-1)*t_per + t_hi + 20n}

Vdd vdd 0 {vdd}
Vd d 0 sin({vdd} {a_rf} {f_rf})
* the bias cell as at the top, powered up: vbn for both chains' sinks, vdb for both followers
Iref vdd iref 100u   ; the cal bench's reference
Vpd pd 0 0
Xbias vdd 0 iref pd vg vbn vcg vdb bias
* trk: high, falls once at t_trk; clk: n_stb strobes, then low
Vtrk trk 0 pwl(0 {vdd} {t_trk} {vdd} {t_trk+0.2n} 0)
Vclk clk 0 pulse(0 {vdd} {t_s0} 0.2n 0.2n {t_hi-0.2n} {t_per} {n_stb})
* az: both comparators store their offsets until 40 ns before the first strobe, as in WAIT
Vaz az 0 pwl(0 {vdd} {t_s0-40n} {vdd} {t_s0-39.8n} 0)

* strobed chain
Xpds vdd 0 d dets vbn vdb peakdet
Xths vdd 0 dets helds trk vbn trackhold
Xcs vdd 0 dets helds clk az 0 outs comparator
* idle chain: the same, clk held low
Xpdi vdd 0 d deti vbn vdb peakdet
Xthi vdd 0 deti heldi trk vbn trackhold
Xci vdd 0 deti heldi 0 az 0 outi comparator

.control
set num_threads=1
save dets helds deti heldi outs clk trk vdd xths.vml
tran 0.02n 1.3u
linearize
let tstep = 0.02n
let ts0 = 440n
let tper = 80n
let ttrk = ts0 + 9*tper + 40n
* the strobes' effect on each node
let ddet = dets - deti
let dheld = helds - heldi
* det's pump: the strobed det against the idle one, 1 ns before trk falls
let ipre = (ttrk - 1n)/tstep + 0.5
let det_pump_mv = ddet[ipre]*1000
* held - det as the comparator will see it: 1 ns before trk falls, and 60 ns after
let ipost = (ttrk + 60n)/tstep + 0.5
let held_minus_det_mv = (helds[ipre] - dets[ipre])*1000
let held_minus_det_60ns_mv = (helds[ipost] - dets[ipost])*1000
* the same on the idle chain: the hold's own margin step, with no comparator activity
let held_minus_det_idle_60ns_mv = (heldi[ipost] - deti[ipost])*1000
* the margin rail's swing, vdd - vml, while holding
let vm_s = v(vdd) - v(xths.vml)
let vm_mv = vm_s[ipost]*1000
* worst excursion of det and held during one decision (the 9th strobe, det settled), from
* 0.5 ns before its rise to the next strobe's rise, against their level before it, with sign
let ik0 = (ts0 + 8*tper - 0.5n)/tstep + 0.5
let ik1 = (ts0 + 9*tper - 0.5n)/tstep + 0.5
let kp = ddet[ik0,ik1] - ddet[ik0]
let kn = dheld[ik0,ik1] - dheld[ik0]
let kick_inp_mv = vecmin(kp)*1000
if abs(vecmax(kp)) gt abs(vecmin(kp))
  let kick_inp_mv = vecmax(kp)*1000
end
let kick_inn_mv = vecmin(kn)*1000
if abs(vecmax(kn)) gt abs(vecmin(kn))
  let kick_inn_mv = vecmax(kn)*1000
end
* what one decision leaves on det - held (the next strobe sees it), against before it
let kick_diff_mv = (kp[length(kp)-1] - kn[length(kn)-1])*1000
* levels, and the comparator's answer at the last strobe (det < held + 0 there: any level)
let det_mv = dets[ipre]*1000
let ilast = (ts0 + 9*tper + 15n)/tstep + 0.5
let out_last_v = outs[ilast]
echo "det_pump_mv = $&det_pump_mv"
echo "held_minus_det_mv = $&held_minus_det_mv"
echo "held_minus_det_60ns_mv = $&held_minus_det_60ns_mv"
echo "held_minus_det_idle_60ns_mv = $&held_minus_det_idle_60ns_mv"
echo "vm_mv = $&vm_mv"
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "det_mv = $&det_mv"
echo "out_last_v = $&out_last_v"
.endc
.end
