* lna: inductively degenerated cascode, the RF gain stage of bistack-lna.
* Ports: vdd vss g s d
*   g  M1's gate (Rg sits in the top netlist, the bias resistor Rb in bias)
*   s  M1's source, to the lumped source coil Lsrc (coils.spice src_coil)
*   d  M2's drain, the tank node (transformer primary to vdd, capbank, peak detector)
*
* M1: 120 fingers x 5 um, L 0.15 um (W 600 um) at 4.5 mA (7.5 uA/um). The wide device lowers
* the effective fT (Cgg ~0.42 pF, gm ~70 mS at tt) so that the derived gain (fT/f0) Rp n / Rs
* lands near 27 dB, keeps Q_in = 1/(2 w0 Rs (Cgs + Cpad)) ~1.4 (gate swing for P1dB, B1) and
* shortens the gate coil (5.6 nH: its loss is < 0.3 dB of NF).
* Gate resistance: the kit's generator contacts each 0.15 um finger at one end, alternating, so
*   Rg = R_sheet W_finger / L / 3 / fingers + R_contact / fingers
*      = 48.2 x 5 / 0.15 / 3 / 120 + 152 / 120 = 5.73 ohm   (in the top; tests/test_rg.py reads
*   the fingers and their contacts from the built layout). R_sheet 48.2 ohm/sq and R_contact
*   152 ohm: $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.
* Diffusion: nf even, nf/2 shared drain strips and nf/2+1 source strips of 0.29 um x 5 um;
* perimeters count the strip ends (2 x 0.29 um) and the two outer source edges.
.subckt lna vdd vss g s d
* M1, common-source input device: W for Cgs (match, Q_in ~1.4, low Rg); L minimum for gm/C
XM1 n1 g s vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120
+ ad=87.0 as=88.5 pd=34.8 ps=45.4
* M2, cascode (common gate): 48 x 5 um (W 240 um), 0.4 x M1, to keep Cdb + Cgd on the tank low
* while its Vgs (~0.65 V) leaves M1 ~1.1 V of Vds; isolates the tank from M1's Cgd
XM2 d gc n1 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.3 pd=13.9 ps=24.5
* M2's gate on vdd through 10 kohm poly, decoupled on chip: RF ground for the cascode gate,
* no DC current; 10 kohm x 1.7 pF = 17 ns, far below the band
XRgc vdd gc vss sky130_fd_pr__res_high_po_0p35 l=9.5
* decoupling MIM 29 x 29 um = 1.7 pF: 38 ohm at 2.44 GHz, well under the gate's own impedance
XCgc gc vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* Rq, tank load: 1.41 um poly, 1.6 kohm from d to vdd (no DC current: d sits at vdd). Brings the
* tank's Rp down so that d swings ~0.21 V at -25 dBm at tt (budget 0.15-0.3 V over corners) and
* the gain sits near 27 dB (B1); its noise is ~2% of the source's at the output (.noise: ~0.1 dB).
* Its +14% at the res-high (slow) corners partly offsets the slow gm.
XRq d vdd vss sky130_fd_pr__res_high_po_1p41 l=5.5
.ends lna
