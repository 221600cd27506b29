pd_step: peak detector from power-down, 0.5 dB steps of the tank swing, ripple and current
* in = vdd + A(t) sin(2 pi 2.44G t). Power-down until 20 ns: vbn held at vss (sink off), A = 0
* (the LNA is off too), and det's nodes start at vdd, the upper bound of the power-down level.
* Release at 20 ns: vbn from a 10 uA ideal source into a diode-connected 2/1 nfet, as the bias
* block builds it; A = 0.15 V. trk is high from the release through WAIT (320 ns) and slot 0
* (80 ns), as the controller drives it, so held loads det while it settles; then trk falls.
* A: 0.15 -> 0.1588 (+0.5 dB) -> 0.15 -> 0.25 -> 0.2648 (+0.5 dB), 100 ns each: d's swing at the
* -25 dBm tone at the weakest and the strongest corner; then the same 10 dB under, at -35 dBm
* (architecture.md step 6a, AZ4): 0.0474 -> 0.0502 (+0.5 dB) -> 0.0791 -> 0.0837 (+0.5 dB).

vdd vdd 0 {vdd}
* separate supply for the detector, to read its current
vpdd vddpd 0 {vdd}

* vbn as the bias block builds it: 10 uA into a diode-connected nfet 2/1; pd shorts vbn to vss
iref vdd vbn 10u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 pwl(0 1 20n 1 20.1n 0)
spd vbn 0 pd 0 swpd
* vdb as the bias block builds it: its divider (3.3, 2.7 and 24 kohm) off in power-down, then
* from vdd; M2's gate (10 kohm, 1.7 pF) on the upper tap, the decap on vdb
vcs vcs 0 pwl(0 0 20n 0 20.1n {vdd})
rc1 vcs vcg 3.3k
rc2 vcg vdb 2.7k
rc3 vdb 0 24k
ccs vdb 0 0.2p
rgc vcg gc 10k
cgc gc 0 1.7p
.model swpd sw vt=0.5 vh=0.1 ron=10 roff=1e12

* the tank node: vdd DC plus the tone at an amplitude set by vamp (1 V per V)
vamp amp 0 pwl(0 0 20n 0 21n 0.15 440n 0.15 441n 0.1588 540n 0.1588 541n 0.15
+ 640n 0.15 641n 0.25 740n 0.25 741n 0.2648 840n 0.2648 841n 0.0474 940n 0.0474 941n 0.0502
+ 1040n 0.0502 1041n 0.0791 1140n 0.0791 1141n 0.0837 1300n 0.0837)
bin in 0 v = {vdd} + v(amp) * sin(6.283185307e0 * 2.44e9 * time)

Xpd vddpd 0 in det vbn vdb peakdet
* the hold on det as in the loop: trk high from the release to the end of slot 0
vtrk trk 0 pwl(0 0 20n 0 20.2n {vdd} 420n {vdd} 420.2n 0)
Xth vdd 0 det held trk vbn trackhold

.ic v(xpd.pk)={vdd} v(xpd.n1)={vdd} v(det)={vdd} v(held)={vdd}

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13 vntol=1e-8
save v(det) v(held) v(xpd.pk) i(vpdd) v(amp)
tran 10p 1240n 0 10p
* det levels, each the mean over the last 20 ns of its segment
meas tran d_wait avg v(det) from=400n to=420n > /dev/null
meas tran d_a avg v(det) from=420n to=440n > /dev/null
meas tran d_b avg v(det) from=520n to=540n > /dev/null
meas tran d_c avg v(det) from=620n to=640n > /dev/null
meas tran d_d avg v(det) from=720n to=740n > /dev/null
meas tran d_e avg v(det) from=820n to=840n > /dev/null
meas tran d_f avg v(det) from=920n to=940n > /dev/null
meas tran d_g avg v(det) from=1020n to=1040n > /dev/null
meas tran d_h avg v(det) from=1120n to=1140n > /dev/null
meas tran d_i avg v(det) from=1220n to=1240n > /dev/null
* settle from the power-down level: last time det is outside +-1 mV of its WAIT level
let out_w = (abs(v(det) - d_wait) gt 1m) * (time gt 20n) * (time lt 420n)
let settle = vecmax(time * out_w)
* decay after the -0.5 dB step at 540 ns: last time det is outside +-1 mV of its new level
let out_c = (abs(v(det) - d_c) gt 1m) * (time gt 540n) * (time lt 640n)
let decay = vecmax(time * out_c)
* ripple at det, peak to peak over the last 5 ns of the 0.15 V and 0.25 V segments
meas tran r_c pp v(det) from=635n to=640n > /dev/null
meas tran r_e pp v(det) from=835n to=840n > /dev/null
meas tran i_pd avg i(vpdd) from=620n to=640n > /dev/null
meas tran held_k0 find v(held) at=419n > /dev/null
meas tran det_k0 find v(det) at=419n > /dev/null

let slope15 = (d_b - d_c) / 0.5 * 1000
let slope25 = (d_e - d_d) / 0.5 * 1000
let slope047 = (d_g - d_f) / 0.5 * 1000
let slope079 = (d_i - d_h) / 0.5 * 1000
let ripple = r_c
if r_e > ripple
  let ripple = r_e
end
let settle_ns = (settle - 20n) * 1e9
let decay_ns = (decay - 540n) * 1e9
let ripple_mv = ripple * 1000
let i_ua = -i_pd * 1e6
let held_minus_det_mv = (held_k0 - det_k0) * 1000
echo "det_0p15_v = $&d_c"
echo "det_0p1588_v = $&d_b"
echo "det_0p25_v = $&d_d"
echo "det_0p2648_v = $&d_e"
echo "slope_mv_per_db = $&slope15"
echo "slope_mv_per_db_0p25 = $&slope25"
echo "det_0p0474_v = $&d_f"
echo "det_0p0791_v = $&d_h"
echo "slope_mv_per_db_0p0474 = $&slope047"
echo "slope_mv_per_db_0p0791 = $&slope079"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "decay_ns = $&decay_ns"
echo "i_ua = $&i_ua"
echo "held_minus_det_k0_mv = $&held_minus_det_mv"
.endc
.end
