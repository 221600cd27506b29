* trackhold: transmission-gate track-and-hold of det, with an explicit positive margin.
* trk high: the gate conducts and out (held) follows in (det). trk falls: the gate opens, then a
* delayed pair of edges drives two margin capacitors and pushes out UP by
*   margin = vm (Cm1 - Cm2) / Ctot,  vm = I Rm = 1.2 V at tt, whatever vdd
* so a later code must beat the held level by that margin. The drivers swing between vdd and
* vml = vdd - vm, where I is a copy of the bias block's 10 uA (vbn) and Rm a poly resistor: the
* margin does not scale with vdd, and is least where the poly is low (ff_hot), the corner of least
* det slope. Half-size dummies take back the switch's own channel charge, so the pedestal stays a
* few tenths of a mV and never sets the sign. The margin budget: doc/design_review.rst, D1.
.subckt trackhold vdd vss in out trk vbn
* switch nfet: lvt for conduction at low det (0.87 V at ss_cold, pd_step); L=0.35 is lvt's
* minimum; W=5 so that Ron * (Chold + the comparator's 0.14 pF) stays under 2 ns at ss_cold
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
* margin rail: vml = vdd - I Rm. Six 2/1 sink units mirror vbn's 10 uA (60 uA); Rm 20 kOhm
* (high_po 0.35, 21.3 um) gives vm = 1.2 V at tt and leaves the sink 0.25 V at ss (vdd 1.62 V,
* poly high). Rm x Cml = 10 ns: of the charge that a falling driver dumps into vml (~25 fC), 0.02
* to 0.08 mV is left on held at the decision, 40 ns after trk falls (th_step). Powered down (vbn
* at vss) no current flows.
XMSM vml vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=4.06 pd=14.9 ps=17.4
XRM vdd vml vss sky130_fd_pr__res_high_po_0p35 l=21.3
XCML vml vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* margin drivers: two more inverters, between vdd and vml, delay trk's edges past the switch's
* opening; x1 falls and x2 rises after the gate is off, so all their charge lands on Chold.
* lvt nfets: their sources sit at vml, up to 1 V above the substrate, with 1.2 V of drive.
XMI2N x1 trkb vml vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P x1 trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N x2 x1 vml vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI3P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* margin capacitor pair, top plates on out: Cm1 (4.0 x 4.0) from x2 (rises), Cm2 (2.246 x 5.754)
* from x1 (falls). Equal perimeters (w + l = 8 um), so the MIM edge term cancels: Cm1 - Cm2 =
* 2 fF/um2 x (16 - 12.92) = 6.15 fF whatever dw; with Ctot ~1.26 pF (hold, switch, dummies and
* the comparator's 0.14 pF input) and vm 1.2 V: about 5.9 mV at ff_hot and 5.25 mV at the least
* crossing (ss with poly low), over the 5.2 mV that offset, pedestal and kickback need.
XCM1 out x2 sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
XCM2 out x1 sky130_fd_pr__cap_mim_m3_1 w=2.246 l=5.754
* estimated wire load (until drawn): held's run to the comparator, equal to det's
* (circuits/peakdet.spice)
Cw_out out vss 3f   ; estimated wire load
.ends trackhold
