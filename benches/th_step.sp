th_step: track-and-hold settling, margin step over det's range, and droop
* The hold is driven as in the loop: an ideal source at the detector's hold node (pk, stiff on
* the 2 pF hold) through peakdet's own filter, R1 0.5 kOhm / C1 0.7 pF / R2 1 kOhm / Cf 1 pF, built
* from the same kit devices as in circuits/peakdet.spice. trk is 0 / vdd logic with 0.2 ns edges.
* Sequence (ns):
*   0-60     track at 1.0 V; trk falls at 60: the step of held is margin_mv_1p0
*   100      the source steps +10 mV while holding; 120-140 trk high for 20 ns (a code win):
*            settle_ns is from trk's rise to held within 1 mV of the new det
*   140-1480 hold: droop_mv over the search's 1.3 us, from the decision 40 ns after the fall
*   1500/1600/1700  track at 0.6 V (det's lowest: ss_cold, -35 dBm) / 1.2 / 1.4 V, trk falls
*            60 ns later: margin_mv_lo, margin_mv_1p2, margin_mv_1p4
*   1800-1900 track at 1.0 V, +10 mV step while tracking at 1850: settle_trk_ns
*   1900-2000 track at vdd - 0.2 V (det's highest at each corner, -10 dBm), trk falls at 1960:
*            margin_mv_hi
* A second hold with vbn on vss (vm = 0) on its own copy of the filter gives the pedestal alone
* at each fall (pedestal_mv_*), so the margin's vm term is margin - pedestal.

vdd vdd 0 {vdd}
vsrc pks 0 pwl(0 1.0 100n 1.0 100.1n 1.01 1500n 1.01 1500.1n 0.6 1600n 0.6 1600.1n 1.2
+ 1700n 1.2 1700.1n 1.4 1800n 1.4 1800.1n 1.0 1850n 1.0 1850.1n 1.01 1900n 1.01 1900.1n {vdd-0.2} 2000n {vdd-0.2})
* det's filter, as in peakdet
XR1 pks n1 0 sky130_fd_pr__res_high_po_1p41 l=0.96
XC1 n1 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
XR2 n1 det 0 sky130_fd_pr__res_high_po_0p69 l=1.0
XCF det 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

vtrk trk 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0
+ 1500n 0 1500.2n {vdd} 1560n {vdd} 1560.2n 0 1600n 0 1600.2n {vdd} 1660n {vdd} 1660.2n 0
+ 1700n 0 1700.2n {vdd} 1760n {vdd} 1760.2n 0 1800n 0 1800.2n {vdd} 1900n {vdd} 1960n {vdd} 1960.2n 0 2000n 0)
* vbn from the bias cell on the cal bench's 100 uA, as in the loop
Iref vdd iref 100u
Vpd pd 0 0
Xbias vdd 0 iref pd vg vbn vcg vdb bias
Xth vdd 0 det held trk vbn trackhold
* the real load on det and held: the comparator, powered up and idle (clk low, az high: its
* stages static, its inputs the preamplifier's gates), 0.14 pF
Xcmp vdd 0 det held 0 vdd 0 cmp_out comparator
* the pedestal's copy: the same filter, hold and load with no margin rail
XR1p pks n1p 0 sky130_fd_pr__res_high_po_1p41 l=0.96
XC1p n1p 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
XR2p n1p detp 0 sky130_fd_pr__res_high_po_0p69 l=1.0
XCFp detp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xthp vdd 0 detp heldp trk 0 trackhold
Xcmpp vdd 0 detp heldp 0 vdd 0 cmp_outp comparator

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13 vntol=1e-8
save v(held) v(det) v(pks) v(trk) v(vdd) v(xth.vml) v(heldp)
tran 20p 2000n 0 50p
* held just before and 25 ns after each fall of trk
meas tran h10a find v(held) at=59.5n > /dev/null
meas tran h10b find v(held) at=99n > /dev/null
meas tran h08a find v(held) at=1559.5n > /dev/null
meas tran h08b find v(held) at=1599n > /dev/null
meas tran h12a find v(held) at=1659.5n > /dev/null
meas tran h12b find v(held) at=1699n > /dev/null
meas tran h14a find v(held) at=1759.5n > /dev/null
meas tran h14b find v(held) at=1799n > /dev/null
meas tran h15a find v(held) at=1959.5n > /dev/null
meas tran h15b find v(held) at=1999n > /dev/null
meas tran vhi find v(pks) at=1959.5n > /dev/null
meas tran vdd_v find v(vdd) at=1440n > /dev/null
* droop: from the decision 40 ns after the fall at 140 ns, over 1.3 us
meas tran hd0 find v(held) at=180n > /dev/null
meas tran hd1 find v(held) at=1480n > /dev/null
meas tran vml find v(xth.vml) at=1440n > /dev/null
* the pedestal alone, before and 25 ns after the falls at 60, 1560 and 1960 ns
meas tran p10a find v(heldp) at=59.5n > /dev/null
meas tran p10b find v(heldp) at=99n > /dev/null
meas tran p08a find v(heldp) at=1559.5n > /dev/null
meas tran p08b find v(heldp) at=1599n > /dev/null
meas tran p15a find v(heldp) at=1959.5n > /dev/null
meas tran p15b find v(heldp) at=1999n > /dev/null
* code win: last time within the 20 ns track that held is more than 1 mV from the new level
let e_win = (abs(v(held) - 1.01) gt 1m) * (time gt 120n) * (time lt 140n)
let t_win = vecmax(time * e_win)
meas tran h_end find v(held) at=139.9n > /dev/null
* step while tracking
let e_trk = (abs(v(held) - 1.01) gt 1m) * (time gt 1850n) * (time lt 1900n)
let t_trk = vecmax(time * e_trk)

let margin_mv_lo = (h08b - h08a) * 1000
let margin_mv_1p0 = (h10b - h10a) * 1000
let margin_mv_1p2 = (h12b - h12a) * 1000
let margin_mv_1p4 = (h14b - h14a) * 1000
let margin_mv_hi = (h15b - h15a) * 1000
let held_err_lo_mv = (h08a - 0.6) * 1000
let held_err_1p4_mv = (h14a - 1.4) * 1000
let held_err_hi_mv = (h15a - vhi) * 1000
let droop_mv = (hd0 - hd1) * 1000
let vm_mv = ($&vdd_v - vml) * 1000
let pedestal_mv_lo = (p08b - p08a) * 1000
let pedestal_mv_1p0 = (p10b - p10a) * 1000
let pedestal_mv_hi = (p15b - p15a) * 1000
let settle_ns = (t_win - 120n) * 1e9
let win_err_mv = (h_end - 1.01) * 1000
let settle_trk_ns = (t_trk - 1850n) * 1e9
echo "margin_mv_lo = $&margin_mv_lo"
echo "margin_mv_1p0 = $&margin_mv_1p0"
echo "margin_mv_1p2 = $&margin_mv_1p2"
echo "margin_mv_1p4 = $&margin_mv_1p4"
echo "margin_mv_hi = $&margin_mv_hi"
echo "track_err_mv_lo = $&held_err_lo_mv"
echo "track_err_mv_1p4 = $&held_err_1p4_mv"
echo "track_err_mv_hi = $&held_err_hi_mv"
echo "droop_mv = $&droop_mv"
echo "vm_mv = $&vm_mv"
echo "pedestal_mv_lo = $&pedestal_mv_lo"
echo "pedestal_mv_1p0 = $&pedestal_mv_1p0"
echo "pedestal_mv_hi = $&pedestal_mv_hi"
echo "settle_ns = $&settle_ns"
echo "win_err_mv = $&win_err_mv"
echo "settle_trk_ns = $&settle_trk_ns"
.endc
.end
