* peakdet: source-follower peak detector on the tank node, with a two-pole RC filter.
* in sits at vdd DC and swings 0.15-0.3 V at 2.44 GHz. The follower runs class C: it conducts only
* near the crest and recharges pk, the sink drains pk between crests, so pk rides the crest less a
* subthreshold Vgs. out is pk filtered by R1-C1 and R2-Cf; Cf equals the hold capacitor in
* trackhold (same MIM geometry), so the comparator's inputs see the same capacitance (O1, O2).
* vbn: gate of the bias block's diode nfet W=2 L=1 at 10 uA; each sink unit below is the same 2/1
* device and mirrors 10 uA. Power-down pulls vbn to vss and the sink is off.
* Currents: 2 units = 20 uA from vdd, inside the 0.05 mA detector budget.
.subckt peakdet vdd vss in out vbn
* follower: 20/0.15 (4 fingers of 5 um) keeps the crest current (about 5x the 20 uA mean) in weak
* inversion, where det moves most per dB of swing; minimum L for speed at 2.44 GHz; body on vss
* (substrate), so det's slope carries the body factor. Cgs (about 25 fF) is the tank's load.
XMF vdd in pk vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=23.6 ps=23.6
* sink: two 2/1 units of the bias diode's geometry, 20 uA: slews pk+C1+Cf+Chold (4.7 pF) down at
* 4.3 mV/ns from the power-down level, so det settles well within WAIT (320 ns); L=1 for mirror
* accuracy and output resistance.
XMS1 pk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 pk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* peak hold: 2 pF MIM (31.5 x 31.5 um): sawtooth I/(C f) = 20u/(2p * 2.44G) = 4.1 mV p-p, and Cgs
* feedthrough of the crest under 3 mV; large enough to keep both out of the filter's reach.
XCPK pk vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* filter pole 1: 0.5 kOhm (high_po 1.41 um, l=0.96) with 0.7 pF (18.6 x 18.6 um): tau 0.35 ns, x5.4
* at 2.44 GHz; kept small so that it adds little to the hold's settling (R1 * (C1 + Cf + Chold)).
XR1 pk n1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
* filter pole 2: 1 kOhm (high_po 0.69 um, l=1.0) with Cf = 1 pF (22.2 x 22.2 um, EQUAL to
* trackhold's Chold): tau 1 ns, x15 at 2.44 GHz, so the 4 mV sawtooth leaves 0.02-0.06 mV p-p at
* out (pd_step); with the hold on, Elmore R1*(C1+Cf+Ch) + R2*(Cf+Ch) = 3.4 ns sets a code win's
* settling. Source impedance seen by the comparator at det: Cf (1 pF) behind 1.5 kOhm.
XR2 n1 out vss sky130_fd_pr__res_high_po_0p69 l=1.0
XCF out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* estimated wire load (until drawn): det's run to the comparator and the hold, equal to held's
* (circuits/trackhold.spice), so the comparator's inputs stay matched
Cw_out out vss 3f   ; estimated wire load
.ends peakdet
