* trackhold: transmission-gate track-and-hold of det, with an explicit positive margin.
* trk high: the gate conducts and out (held) follows in (det). trk falls: the gate opens, then a
* delayed pair of edges drives two margin capacitors and pushes out UP by
*   margin = vdd * (Cm1 - Cm2) / Ctot   (as the comparator sees it, with its preamp's input on
*   out: cmp_kick's held_minus_det_60ns_mv; th_step has the hold alone)
* so a later code must beat the held level by that margin (O3). Half-size dummies take back the
* switch's own channel charge, so the pedestal stays a few tenths of a mV and never sets the sign.
* Margin budget at ss_hot (vdd 1.62 V, 0.15 V on d, det = 0.93 V):
*   3 sigma comparator offset       4.50 mV (budget; 4.3 mV measured over 8 seeds at tt)
*   pedestal spread over det range  0.36 mV (th_step ss_hot, 0.8-1.5 V: 5.44-5.81 mV)
*   droop over 1.3 us               0.01 mV (th_step droop_mv, 0.005 at ss_hot)
*   residual ripple at det          0.06 mV (pd_step ripple_mv, worst ff_hot)
*   kickback residue                0.30 mV (cmp_kick: the preamp leaves ~0.05 mV; 0.3 kept)
*   sum                             5.23 mV  <=  margin, 5.45 mV at ss_hot (project row
*                                                hold_margin: at least 5.2 mV at every corner)
*   upper side: margin + pedestal must stay under det's change for 0.5 dB: 5.92 mV at 0.15 V on
*   d (pd_step slope 11.85 mV/dB at ss_hot), 6.8 mV at the 0.2 V that d swings there in the whole
*   circuit (cal). The window is narrow at the weakest corner.
.subckt trackhold vdd vss in out trk
* switch nfet: lvt for conduction at low det (0.87 V at ss_cold, pd_step); L=0.35 is lvt's
* minimum; W=5 so that Ron * (Chold + the comparator's 0.17 pF) stays under 2 ns at ss_cold
* beside the filter's 3.4 ns Elmore delay (W=2 took 19.5 ns at ss_hot; W=4 took 15.4 ns at
* ss_cold once the comparator's input was on out).
XMN in trk out vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* switch pfet: lvt, conducts at high det (1.45 V at ff_hot); W=8, 1.6 x the nfet, against the
* pfet's lower mobility.
XMP in trkb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dummies on out, half the switch's W, source and drain both on out, driven in antiphase: each
* takes back the half of its switch's channel charge and overlap kick that lands on out (in and
* out both see about 1 pF, so the split is near half), so the pedestal's spread over det's range
* and its change of sign with the corner stay small; the margin then comes from Cm1 - Cm2.
XMND out trkb out vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPD out trk out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trk's complement: small inverter, it drives the pfet gate, the nfet dummy and the next inverter
* (about 25 fF): tens of ps edges, so the switch's two halves open close together.
XMIN trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIP trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold capacitor: 1 pF MIM (22.2 x 22.2 um), EQUAL to peakdet's Cf (O1); 1 pF keeps kT/C
* (64 uV) and the gate's charge small, and R2 * (Cf + Chold) = 2 ns.
XCH out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* margin drivers: two more inverters delay trk's edges past the switch's opening; x1 falls and x2
* rises after the gate is off, so all their charge lands on Chold.
XMI2N x1 trkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P x1 trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI3P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* margin capacitor pair, top plates on out: Cm1 (3.0 x 3.0) from x2 (rises), Cm2 (1.53 x 4.47)
* from x1 (falls). Equal perimeters (w + l = 6 um), so the MIM edge term (dw = 0.15 +- 0.095 um)
* cancels: Cm1 - Cm2 = 2 fF/um2 * (3.0^2 - 1.53 * 4.47) = 2 * 2.161 = 4.32 fF whatever dw, and the
* area term scales with Chold. margin = vdd * (Cm1 - Cm2) / Ctot, where Ctot is the hold (1 pF),
* the switch and dummies, and the comparator's input (0.17 pF with its wake-charge MIMs, circuits/comparator.spice).
* 1.53 x 4.47 (4.32 fF) replaces 1.62 x 4.38 (3.81 fF) since the preamp's input joined Ctot: the
* whole chain gave 4.85 mV at ss_hot and 5.38 mV at tt with 3.81 fF (cmp_kick), so 4.32 fF gives
* about 5.5 and 6.1 mV. (A single 3.6 fF MIM moved +-14% with the cap corner; docs/failures.md.)
XCM1 out x2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCM2 out x1 sky130_fd_pr__cap_mim_m3_1 w=1.53 l=4.47
* estimated wire load (until drawn): held's run to the comparator, equal to det's
* (circuits/peakdet.spice)
Cw_out out vss 3f   ; estimated wire load
.ends trackhold
