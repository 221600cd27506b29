* bistack_lna: the top of the IP. Not a cell: decks .include it (and circuits/coils.spice), and
* signoff supplies the six leaf blocks (lna, bias, capbank, peakdet, trackhold, comparator).
*
* rfin is the pad: the off-chip gate coil (with its DC block) and the 50 ohm source are the
* bench's. The source coil and the transformer are the lumped models of circuits/coils.spice,
* reattached here to the core (lna, capbank, bias), as they will be to the extracted core.
*
* Rg, M1's gate resistance (finding B2). The kit's nfet_01v8 has rgatemod = 0 and a C-only
* extraction keeps each gate as one node, so no bench sees it unless it is written here. From the
* planned fingers of M1 (circuits/lna.spice: 120 fingers of 5 um at L 0.15 um, poly contacted at
* both ends; R_sheet 48.2 ohm/sq, the kit's magic tech file sky130A.tech, allpolynonres):
*     Rg = R_sheet * W_finger / L / (3 for one-side contact, 12 for both) / fingers
*        = 48.2 * 5 / 0.15 / 12 / 120 = 1.12 ohm
* benches/lna_rg.sp shows NF and S11 with and without it (B2).

.subckt bistack_lna vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk dec
* ---- RF path --------------------------------------------------------------------------------
Rg      rfin g      1.12                         ; M1's gate resistance, planned fingers (B2)
Xlna    vdd vss g s d            lna             ; cascode M1/M2, d = tank (primary) node
Xls     s vss                    src_coil        ; source degeneration, lumped Q 6
Xt      d vdd outp vct outn vss  xfmr            ; 1:2 stacked-spiral transformer, lumped Q 6
Xbank   vdd vss d b3 b2 b1 b0    capbank         ; 4-bit MIM bank centring the tank
Xbias   vdd vss iref pd rfin vbn bias            ; mirror; vg (through Rb) onto the pad node
* ---- calibration sensing ------------------------------------------------------------------
Xpk     vdd vss d det vbn        peakdet         ; follower peak detector on the primary
Xth     vdd vss det held trk     trackhold       ; keeps the best detector level, plus margin
Xcmp    vdd vss det held stb dec comparator      ; dec = 1 when det > held at stb's rise
.ends bistack_lna
