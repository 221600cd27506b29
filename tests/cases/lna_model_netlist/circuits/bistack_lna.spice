* bistack_lna: a test snippet of circuits/bistack_lna.spice for tests/test_lna_model.py
.subckt rfpad pad vdd vss
Cpad pad vss 40f
XDn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=20 perim=24
XDp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=20 perim=24
.ends rfpad

.subckt run a b vss params: len=50 w=2
C1 a vss {len*(w*6.32e-18 + 2*38.85e-18)/2}
R1 a m {0.029*len/w}
L1 m b {0.2e-12*len*(ln(2*len/w) + 0.5)}
C2 b vss {len*(w*6.32e-18 + 2*38.85e-18)/2}
.ends run

.subckt bistack_lna vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk dec
Xpad    rfin vdd vss rfpad
Xr_g    rfin gr vss run len=40 w=5       ; a comment
Rg      gr g    3.3
Xlna    vdd vss g sl dl lna
Xr_s    sl s vss run len=30
+ w=10
Xr_d1   dl d vss run len=60 w=8
Xr_d2   d p1 vss run len=100 w=5
Xr_ret  p2 vdd vss run len=80 w=10
Xr_vg   vg rfin vss run
.ends bistack_lna
