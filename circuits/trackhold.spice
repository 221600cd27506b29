* trackhold: transmission-gate track-and-hold of det, with an explicit positive margin
* trk high: held follows det. trk falls: the gate opens, then a delayed pair of edges drives two
* margin capacitors and pushes held up, so a later code must beat the held level by that margin.
* margin = vm (Cm1 - Cm2) / Ctot with vm a fixed fraction of vdd: the loop's budget once the
* comparator's offset is auto-zeroed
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
* margin rail vml = vdd - vm, vm = vdd Rt / (Rt + Rb): a ratio of two poly resistors of one width,
* 0.39 V at 1.8 V, with no temperature term and about 1 % of mismatch (a mirror's current into one
* resistor spread vm by 11 % sigma: doc/failures.md 66); vm, and so the margin, moves with vdd
* by +-10 %, inside hold_margin's window. 28 uA at tt. Rt || Rb Cml 5 ns, so what a pass gate
* dumps into vml has settled on held by the decision, 40 ns after trk falls
XRT vdd vml vss sky130_fd_pr__res_high_po_0p35 l=14
XRB vml nsw vss sky130_fd_pr__res_high_po_0p35 l=50.6
* the divider's foot: off in power-down (vbn at vss, vml then at vdd and vm = 0); on, in triode
* (W/L 20 on vbn, five times the former 4/1 sink that sank the same 28 uA in saturation), so its
* vds is a fraction of a saturation voltage and moves vm by 0.22 of itself
XMSW nsw vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XCML vml vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* plate drive, non-overlapping: trkd follows trkb, then s rises (x1 leaves vdd, x2 leaves vml)
* and t falls (x1 onto vml, x2 onto vdd), so every plate moves after the gate is off and no
* pass pair shorts vdd to vml; on trk's rise t rises before s falls
XMI2N trkd trkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P trkd trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* s = nand(trkd, t)
XMSA s trkd ns vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSB ns t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSC s trkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD s t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t = nand(trkb, s)
XMTA t trkb nt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTB nt s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTC t trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD t s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet pass gates from 0 / vdd gates: at least vdd - vm of drive onto vml, where an inverter
* between vdd and vml would get only vm. x1: vdd tracking, vml holding; x2 the reverse
XMX1H x1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX1L x1 t vml vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX2H x2 t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX2L x2 s vml vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* margin pair on out, Cm1 from x2 (rises), Cm2 from x1 (falls): equal perimeters (w + l = 8 um),
* so the MIM edge term cancels and Cm1 - Cm2 = 6.15 fF whatever dw
XCM1 out x2 sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
XCM2 out x1 sky130_fd_pr__cap_mim_m3_1 w=2.246 l=5.754
* held's run to the comparator, equal to det's
Cw_out out vss 3f   ; estimated wire load
.ends trackhold
