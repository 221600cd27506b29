* cal_tran: the whole bistack-lna from power-down released, controller cosimulated
* Template filled in by benches/calbench.py (its at-sign markers). The -25 dBm 2.44 GHz tone through
* 50 ohm is on from t = 0; pd falls at t_pd and the bench reference turns on with it.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/coils.spice
.include @TOP@
.include @CELLS@

.param t_pd = @T_PD@
.param t_warm = @T_WARM@
* ---- supplies and the mixer's gate bias ----------------------------------------------------
@SUPPLIES@
Vct   vct 0 0.8
* ---- source: the tone through 50 ohm, its EMF amplitude from its available power ------------
Vsrc  emf 0 DC 0 SIN(0 @EMF@ 2.44G 0 0 0)
Rsrc  emf src 50
Xlg   src rfin gate_coil
* ---- the IP, with the mixer's 100 fF gate load on each side ------------------------------
Xtop  vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk az dec bistack_lna
Cmp   outp vss 100f
Cmn   outn vss 100f
* ---- bench reference: a current into iref from a source fed by vdd, off in power-down ------
Iref  vdd iref PWL(0 0 {t_pd} 0 {t_pd + 1n} @IREF@ {t_warm} @IREF@ {t_warm + 1n} 0 {t_warm + @T_OFF@} 0 {t_warm + @T_OFF@ + 1n} @IREF@)
* ---- logic inputs: clean 50 MHz clock, power-on reset, power-down, warm ----------------------
Vclk  clk   0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vrst  rst_n 0 PWL(0 0 5n 0 5.1n {vdd})
Vpd   pd    0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + 0.1n} 0 {t_warm} 0 {t_warm + 0.1n} {vdd} {t_warm + @T_OFF@} {vdd} {t_warm + @T_OFF@ + 0.1n} 0)
Vwarm warm  0 PWL(0 @WARM0@ {t_warm} @WARM0@ {t_warm + 0.1n} @WARM@)
* ---- the controller in d_cosim (Icarus), bridged with explicit delays ----------------------
Aadc  [clk rst_n pd warm dec] [d_clk d_rst d_pd d_warm d_dec] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Actl  [d_clk d_rst d_pd d_warm d_dec] [d_b3 d_b2 d_b1 d_b0 d_stb d_trk d_done d_az] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["@VVP@"]
Adac  [d_b3 d_b2 d_b1 d_b0 d_stb d_trk d_done d_az] [q_b3 q_b2 q_b1 q_b0 q_stb q_trk q_done q_az] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
* ---- the routed controller's output buffers as transistors ---------------------------------
* the flow puts a buf_4 on every output port (6_final.v of flow/run.py); the kit's cell netlist,
* copied by calbench.py, gives its junctions no area
Xob3   q_b3   vss vss vdd vdd b3   sky130_fd_sc_hd__buf_4
Xob2   q_b2   vss vss vdd vdd b2   sky130_fd_sc_hd__buf_4
Xob1   q_b1   vss vss vdd vdd b1   sky130_fd_sc_hd__buf_4
Xob0   q_b0   vss vss vdd vdd b0   sky130_fd_sc_hd__buf_4
Xostb  q_stb  vss vss vdd vdd stb  sky130_fd_sc_hd__buf_4
Xotrk  q_trk  vss vss vdd vdd trk  sky130_fd_sc_hd__buf_4
Xodone q_done vss vss vdd vdd done sky130_fd_sc_hd__buf_4
Xoaz   q_az   vss vss vdd vdd az   sky130_fd_sc_hd__buf_4
.ic v(xtop.held)=@HELD0@

* the solver's settings (benches/calbench.py TRAN_RELTOL, TRAN_STEP; chosen by make step-run);
* KLU takes about 10 % less time than ngspice's default sparse solver here (doc/failures.md 61)
.options reltol=@RELTOL@ method=trap klu

.control
set num_threads=1
save v(outp) v(outn) v(done) v(trk) v(stb) v(az) v(b3) v(b2) v(b1) v(b0) v(dec) v(xtop.det) v(xtop.held) v(rfin) v(xtop.d)
tran @STEP@ @T_END@ 0 @STEP@
linearize v(outp) v(outn) v(done) v(trk) v(stb) v(az) v(b3) v(b2) v(b1) v(b0) v(dec) v(xtop.det) v(xtop.held) v(rfin) v(xtop.d)
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(outp) v(outn) v(done) v(trk) v(stb) v(az) v(b3) v(b2) v(b1) v(b0) v(dec) v(xtop.det) v(xtop.held) v(rfin) v(xtop.d)
echo "cal_tran_finished = 1"
.endc
.end
