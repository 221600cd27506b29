* trackhold: transmission-gate track-and-hold of det, with an explicit positive margin.
* trk high: the gate conducts and out (held) follows in (det). trk falls: the gate opens, then a
* delayed pair of edges drives two margin capacitors and pushes out UP by
*   margin = vdd * (Cm1 - Cm2) / Ctot   (th_step: 5.44 mV at ss_hot 1.62 V, 6.11 mV at tt, at 1.0 V)
* so a later code must beat the held level by that margin (O3). Half-size dummies take back the
* switch's own channel charge, so the pedestal stays a few tenths of a mV and never sets the sign.
* Margin budget at ss_hot (vdd 1.62 V, 0.15 V on d, det = 0.93 V):
*   3 sigma comparator offset       4.50 mV (comparator's assumption)
*   pedestal spread over det range  0.36 mV (th_step ss_hot, 0.8-1.5 V: 5.44-5.81 mV)
*   droop over 1.3 us               0.01 mV (th_step droop_mv, 0.005 at ss_hot)
*   residual ripple at det          0.06 mV (pd_step ripple_mv, worst ff_hot)
*   kickback residue (Cf = Chold)   0.30 mV (to be confirmed by the comparator's cmp_kick)
*   sum                             5.23 mV  <  margin 5.44 mV at det = 0.93-1.0 V
*   margin + pedestal 5.44-5.51 mV  <  det's change for 0.5 dB at ss_hot, 5.92 mV (pd_step
*   slope 11.85 mV/dB). The window is only 0.5 mV wide: see the hand-back note.
.subckt trackhold vdd vss in out trk
* switch nfet: lvt for conduction at low det (0.87 V at ss_cold, pd_step); L=0.35 is lvt's
* minimum; W=4 so that Ron * Chold stays under 2 ns at ss_hot beside the filter's 3.4 ns Elmore
* delay: a 10 mV step settles to 1 mV in 14.3 ns at ss_hot (W=2 took 19.5 ns).
XMN in trk out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch pfet: lvt, conducts at high det (1.45 V at ff_hot); W=6 against the pfet's lower mobility.
XMP in trkb out vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dummies on out, half the switch's W, source and drain both on out, driven in antiphase: each
* takes back the half of its switch's channel charge and overlap kick that lands on out (in and
* out both see about 1 pF, so the split is near half), so the pedestal's spread over det's range
* and its change of sign with the corner stay small; the margin then comes from Cm1 - Cm2.
XMND out trkb out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD out trk out vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
* margin capacitor pair, top plates on out: Cm1 (3.0 x 3.0, 19.8 fF) from x2 (rises), Cm2
* (1.67 x 4.33, 16.3 fF) from x1 (falls). Equal perimeters (w + l = 6 um), so the MIM edge term
* (dw = 0.15 +- 0.095 um) cancels in Cm1 - Cm2 = 2 fF/um2 * (9 - 7.23 um2) = 3.5 fF, and the
* area term scales with Chold: margin = vdd * (Cm1 - Cm2) / Ctot (Ctot = 1.05 pF) = 5.45 mV at
* 1.62 V, 6.05 mV at 1.8 V, independent of the cap corner. (A single 3.6 fF MIM moved +-14% with
* the cap corner; see the hand-back note.)
XCM1 out x2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCM2 out x1 sky130_fd_pr__cap_mim_m3_1 w=1.62 l=4.38
.ends trackhold
