* bistack_lna: the top, never a cell; decks .include it with circuits/coils.spice
* It adds what no cell draws: the rfin pad and its ESD diodes, M1's gate resistance, and the
* runs between the cells, whose lengths layout/core.tcl prints.

* rfin pad: 60 x 60 um of metal5, one ESD diode to each rail
* The diodes are the kit's ESD devices (its *_esd subcircuits: the junction with no internal series
* resistance, 1.11 ohm outside it). The plain pw2nd/pd2nw models put a 1e-9 ohm series resistance
* inside each junction; that node left ngspice's operating point 2.3 uA off at rfin and made the
* transient's gain at the tone move by up to 0.3 dB with the step and the tolerance
* (doc/failures.md 44).
* Each junction's 24 um of sidewall is a diode of its own (pw2nd_sw, pd2nw_sw below), the kit's
* device keeping the area: ngspice 45 continues a sidewall's depletion charge past fcs * php from
* the bottom junction's F1, so the kit's device steps its charge by 0.275 fC (pw2nd) where the
* junction crosses 0.1 V forward, and a transient whose pad swings below -0.1 V stops there with
* "timestep too small" (doc/failures.md 43). Same C (6 digits) and DC current (0.1 % to 50 uA) as
* the kit's whole device at -40 to 125 C, tt/ss/ff; one more 1 pS gmin across each diode.
.subckt rfpad pad vdd vss
Cpad pad vss 32f                                                 ; pad estimate
XDn  vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=20 perim=0   ; ESD to vss: area
DDns vss pad pw2nd_sw area=24 pj=24                              ; and its sidewall
XDp  pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=20 perim=0   ; ESD to vdd: area
DDps pad vdd pd2nw_sw area=24 pj=24                              ; and its sidewall
.ends rfpad

* the sidewall junctions of the kit's ndiode (pw2nd) and pdiode (pd2nw), each written as a junction
* of its own: the kit's cjsw, php, mjsw, ctp, tphp as cjo, vj, m, cta, tpb, and its jsw as jsw
* (no area current); the corner's sw_func_* scales C as in the kit.
.model pw2nd_sw d level=3 tlevc=1 tref=30
+ is=0 jsw=6e-016 n=1.2928 eg=1.05 xti=2
+ cjo={3.6001e-011*1e-6*sw_func_nsd_pw_cj} vj=0.2 m=0.0009 cta=1e-005 tpb=0 cjp=0
.model pd2nw_sw d level=3 tlevc=1 tref=30
+ is=0 jsw=8.04e-016 n=1.3632 eg=1.05 xti=5.2
+ cjo={9.88e-011*1e-6*sw_func_psd_nw_cj} vj=0.7418 m=0.29781 cta=0.00037357 tpb=0.001246 cjp=0

* run: a straight metal5 run over field (the kit's figures), half its capacitance at each end
.subckt run a b vss params: len=100 w=5
C1 a vss {len*(w*6.32e-18 + 2*38.85e-18)/2}
R1 a m {0.029*len/w}
L1 m b {0.2e-12*len*(ln(2*len/w) + 0.5)}
C2 b vss {len*(w*6.32e-18 + 2*38.85e-18)/2}
.ends run

.subckt bistack_lna vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk az dec
* ---- RF path --------------------------------------------------------------------------------
Xpad    rfin vdd vss             rfpad
Xr_g    rfin gr vss              run len=51.8 w=5    ; pad to M1's gates
* Rg, M1's gate resistance: the kit's nfet has rgatemod = 0 and a C-only extraction keeps the
* gate one node. The drawn M1, 120 fingers of 5 um at L 0.15, each contacted at one end:
*   Rg = R_sheet W / L / 3 / nf + R_contact / nf = 48.2 x 5 / 0.15 / 3 / 120 + 152 / 120
Rg      gr g                     5.73
Xlna    vdd vss g sl dl vcg      lna                ; cascode M1/M2
Xr_s    sl s vss                 run len=42 w=10    ; M1's sources to the source coil
Xls     s vss                    src_coil           ; source degeneration, lumped Q 6
Xr_d1   dl d vss                 run len=64.7 w=8   ; M2's drains to the bank
Xbank   vdd vss d b3 b2 b1 b0 pd capbank            ; 4-bit bank and the vdd-vss decap
Xr_d2   d p1 vss                 run len=79.9 w=8    ; bank to the primary
Xt      p1 p2 outp vct outn vss  xfmr               ; 1:2 stacked-spiral transformer, lumped Q 6
Xr_ret  p2 vdd vss               run len=86 w=10    ; the primary's return to the bank's decap
Xbias   vdd vss iref pd vg vbn vcgb vdb bias        ; mirror; vg through Rb onto the pad; vcg, vdb
Xr_vg   vg rfin vss              run len=39.6 w=1    ; bias to the pad (DC)
Xr_cg   vcgb vcg vss             run len=27.9 w=1    ; bias's vcg to the lna's Rgc (DC)
* ---- calibration sensing ------------------------------------------------------------------
Xpk     vdd vss d det vbn vdb    peakdet            ; follower peak detector on the primary
Xth     vdd vss det held trk vbn trackhold          ; keeps the best detector level, plus margin
Xcmp    vdd vss det held stb az pd dec comparator   ; dec = 1 when det > held at stb's rise; az stores its offset
.ends bistack_lna
