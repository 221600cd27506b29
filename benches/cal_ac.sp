* cal_ac: small-signal runs of the whole bistack-lna, powered up, at a fixed bank code
* Template filled in by benches/calbench.py (its at-sign markers): .ac at all 16 codes, then .noise at
* the code that the transient's search chose. The source EMF is the AC input (ac 1), so the
* available voltage is 0.5 and S11 = 2 v(src) - 1.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/coils.spice
.include @TOP@
.options sparse
@SUPPLIES@
Vct   vct 0 0.8
* the source resistance at 290 K, whatever the corner, so that NF is against T0
Vsrc  emf 0 DC 0 AC 1
Rsrc  emf src 50 temp=16.85
Xlg   src rfin gate_coil
Xtop  vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk az dec bistack_lna
Cmp   outp vss 100f
Cmn   outn vss 100f
Iref  vdd iref DC @IREF@
Vpd   pd  0 0
Vstb  stb 0 0
Vtrk  trk 0 0
Vaz   az  0 0
Vb3   b3  0 0
Vb2   b2  0 0
Vb1   b1  0 0
Vb0   b0  0 0

.control
set num_threads=1
* Rb carries no DC (M1's gate draws none): a drop across it is an operating point that ngspice
* left unbalanced, and the small-signal runs would sit on a wrong bias
op
let rb_drop = (v(iref) - v(rfin))*1e3
echo "rb_drop_mv = $&rb_drop"
@CODES@
alter vb3 dc = @B3@
alter vb2 dc = @B2@
alter vb1 dc = @B1@
alter vb0 dc = @B0@
noise v(outp,outn) vsrc lin 1 2.44G 2.44G
let on0 = onoise_spectrum
echo "noise_out = $&on0"
echo "cal_ac_finished = 1"
.endc
.end
