* comparator: auto-zeroed two-stage preamplifier, StrongARM latch, buffered into a NOR SR latch
* det's follower rectifies switching charge, so det and held see only the static gates of a
* differential pair: no switch touches inp or inn, and the StrongARM's kickback lands on resistive
* outputs. While az is high (clk low) each stage's output offset is stored on series MIMs.
.subckt comparator vdd vss inp inn clk az pd out
* ---- bias: reference current from vdd, off while pd is high ---------------------------------
* The preamp and its reference run from pd's release, so their turn-on charge has settled on det
* and held during the controller's WAIT, before the first decision; powered down they draw nothing.
* reference switch 2/0.15 in series with Rref (its ~1 kOhm on-resistance is nothing against
* 250 kOhm), and a pull-down that holds the mirror's gate at vss while powered down (tail off)
XMEN nsup pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Rref 250 um of high_po 0.35 (1 kOhm/um): ~250 kOhm, Iref = (vdd - Vgs) / Rref = 4.5 uA at tt;
* the same poly type and width as the loads, so the loads' drop I*RL follows (vdd - Vgs) and
* not the poly corner.
XRREF nsup nref vss sky130_fd_pr__res_high_po_0p35 l=250
* reference diode, L as the tail's
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- preamp, stage 1 ---------------------------------------------------------------------------
* tail: 2.5 x the reference, saturated down to the lowest input common mode
XMT ts nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
* input pair: lvt for the input common mode 0.6 V to vdd - 0.2 V; W*L against input capacitance
XMP1 pn inp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
XMP2 pp inn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
* loads ~80 kOhm, gain ~8; pp rises with inp
XRL1 vdd pn vss sky130_fd_pr__res_high_po_0p35 l=80
XRL2 vdd pp vss sky130_fd_pr__res_high_po_0p35 l=80
* ---- the one level the stored gates return to -------------------------------------------------
* vl = vdd - 0.5 Iref * 200 kOhm, stage 1's own output level: both stages' pairs and the StrongARM
* keep their headroom there, and the off pfet switches see 0.4-0.6 V of reverse gate drive
XRLV vdd vl vss sky130_fd_pr__res_high_po_0p35 l=200
XMLV vl nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- auto-zero: stage 1's output offset onto Caz1 -----------------------------------------------
* Caz1 300 fF (12.25 um square) against stage 2's ~25 fF gate: 0.92 of stage 1's gain passes;
* top plate on the floating gate, bottom plate (its substrate parasitic) on the driven output
XCA1P g2p pp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCA1N g2n pn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* switches: minimum pfets to vl, so off they hold vdd on the gate above a 1.1-1.5 V channel
XSA1P g2p azb1 vl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA1N g2n azb1 vl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- stage 2 ------------------------------------------------------------------------------------
* as stage 1 on a regular pair: its offset (~5 mV sigma) is stored, its output stays linear
* (3 sigma times ~12 against a 0.9 V differential swing)
XMT2 ts2 nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
XMQ1 qn g2p ts2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMQ2 qp g2n ts2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* loads ~120 kOhm, gain ~12: A_eff (both stages, through both Caz) about 55 at ss_hot
XRL3 vdd qn vss sky130_fd_pr__res_high_po_0p35 l=120
XRL4 vdd qp vss sky130_fd_pr__res_high_po_0p35 l=120
* 150 fF on each output: the StrongARM's gates see stage 2's output through Caz2, so these take
* its kickback (~17 fC at each clk edge); without them the gates rose to vdd at reset and the off
* switches leaked the stored level away. 120 kOhm x ~175 fF = 21 ns, settled in the 60 ns reset.
XCQP qp vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCQN qn vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* ---- auto-zero: stage 2's output offset onto Caz2 -----------------------------------------------
* Caz2 300 fF against the StrongARM pair's ~25 fF
XCA2P g3p qp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCA2N g3n qn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XSA2P g3p azb2 vl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA2N g3n azb2 vl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- az drive: closed while az is high and pd low; Caz1's switches open ~7 ns before Caz2's, so
* that stage 2 stores their charge and kT/C on Caz2
XIP1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* azb1 = NAND(az, pdb)
XNP1 azb1 az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNP2 azb1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNN1 azb1 az nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNN2 nx pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* delay: 100 kOhm into 98 fF, ~10 ns, then two inverters square the edge
XRD azb1 azd vss sky130_fd_pr__res_high_po_0p35 l=100
XCD azd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XIP2 az2 azd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 az2 azd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3 azb2 az2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 azb2 az2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- StrongARM ---------------------------------------------------------------------------------
* tail switch: wide and short, the pair's current comes on at once at clk's rise
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* input pair: small, for little kickback; its offset divided by both stages' gains
XM1 ap g3p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 an g3n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled pairs
XM3 op on ap vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 on op an vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches on all four internal nodes, so no decision is remembered
XM7 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 ap clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 an clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffers: one inverter on each output, a load independent of the latch's state (a NAND latch
* on op/on gave ~6 mV of hysteresis)
XM11 sp op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 sp op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 sn on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 sn on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR SR latch: sp sets q, sn resets it, both low hold; series pfets twice the nfet width
XM15 x1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 q qb x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 q sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 x2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 qb q x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output inverter from qb (out = q), and an equal dummy on q
XM24 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 qd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
