* peakdet: source-follower peak detector on the tank node, with a two-pole RC filter
* The follower runs class C: it recharges pk near the crest and the sink drains pk between
* crests, so pk rides the crest less a subthreshold Vgs. Its gate takes in's swing through Cc
* on vdb's DC level, and its body sits on its source, so no terminal pair sees vdd plus the swing.
.subckt peakdet vdd vss in out vbn vdb
* tap: Cc over Cc + Csh + the gate's ~40 fF keeps 0.8 of in's swing, the least that keeps
* det's slope at -35 dBm; two MIMs, so the ratio holds over the corners; bottom plate on in
XCC g in sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSH g vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* gate bias: 20 kohm x 0.6 pF = 12 ns, so det's bias follows a change of the follower's duty at
* once; 20 kohm / 0.8^2 across the tank's ~180 ohm costs 0.05 dB
XRG g vdb vss sky130_fd_pr__res_high_po_0p35 l=20.1
* follower: crest current in weak inversion, where det moves most per dB; L minimum for speed;
* body on pk in an isolated p-well (deep n-well on vdd)
XMF vdd g pk pk sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=23.6 ps=23.6
* power-down clamp: with vdb at vss it pulls pk down to a threshold, so det settles from below
* after the release, where the follower charges it at once; off while vdb stands over pk
XMCL vss vdb pk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: two units of the bias diode's 2/1, 20 uA
XMS1 pk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 pk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* peak hold: 2 pF, keeps the sawtooth and the crest's feedthrough to a few mV
XCPK pk vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* filter pole 1: small, so it adds little to the hold's settling
XR1 pk n1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
* filter pole 2: Cf equal to trackhold's Chold, so the comparator's inputs see the same load
XR2 n1 out vss sky130_fd_pr__res_high_po_0p69 l=1.0
XCF out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* det's run to the comparator and the hold, equal to held's
Cw_out out vss 3f   ; estimated wire load
.ends peakdet
