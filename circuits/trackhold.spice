* trackhold: transmission-gate track-and-hold of det, with an explicit positive margin
* trk high: held follows det. trk falls: the gate opens, then a delayed pair of edges drives two
* margin capacitors and pushes held up, so a later code must beat the held level by that margin.
* margin = vm (Cm1 - Cm2) / Ctot with vm = I Rm, whatever vdd; over what the comparator's
* offset, the pedestal and kickback need at every corner
.subckt trackhold vdd vss in out trk vbn
* switch nfet: lvt conducts at low det; W for Ron * (Chold + the comparator's input) under 2 ns
XMN in trk out vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* switch pfet: lvt conducts at high det; 1.6 x the nfet for mobility
XMP in trkb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dummies: half the switch's W, driven in antiphase, take back its charge on out, so the
* pedestal stays a few tenths of a mV and never sets the sign
XMND out trkb out vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPD out trk out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trk's complement: fast edges, so the switch's two halves open together
XMIN trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIP trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold capacitor: equal to peakdet's Cf; small kT/C and gate charge
XCH out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* margin rail vml = vdd - I Rm: six 2/1 sink units on vbn, Rm 20 kohm, decoupled by Cml
XMSM vml vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=4.06 pd=14.9 ps=17.4
XRM vdd vml vss sky130_fd_pr__res_high_po_0p35 l=21.3
XCML vml vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* margin drivers between vdd and vml: x1 falls and x2 rises after the gate is off, so all their
* charge lands on Chold. lvt nfets: their sources sit at vml, up to 1 V above the substrate.
XMI2N x1 trkb vml vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P x1 trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N x2 x1 vml vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI3P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* margin pair on out, Cm1 from x2 (rises), Cm2 from x1 (falls): equal perimeters (w + l = 8 um),
* so the MIM edge term cancels and Cm1 - Cm2 = 6.15 fF whatever dw
XCM1 out x2 sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
XCM2 out x1 sky130_fd_pr__cap_mim_m3_1 w=2.246 l=5.754
* held's run to the comparator, equal to det's
Cw_out out vss 3f   ; estimated wire load
.ends trackhold
