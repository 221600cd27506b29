supply: bistack-lna supply current, powered down (bench reference off) then active (stb clocked)
* A transient, not .op (tool notes: a failed operating point leaves latches metastable).
* 0-400 ns: pd high, iref off, b at the controller's power-down code 1111, stb = trk = az = 0.
* 400 ns on: pd low, the bench reference on (100 uA from vdd into iref, counted in the supply),
* b = 8 (mid code), and the controller's search pattern on stb and trk: stb high for 20 ns and
* trk high for 20 ns in every 80 ns slot, as cycles 2 and 3 of a winning code.
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/bistack_lna.spice
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Vct   vct 0 0.8
Vsrc  emf 0 0
Rsrc  emf src 50
Xlg   src rfin gate_coil
Xtop  vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk az dec bistack_lna
Cmp   outp vss 100f
Cmn   outn vss 100f
Iref  vdd iref PWL(0 0 400n 0 401n 100u)
Vpd   pd  0 PWL(0 {vdd} 400n {vdd} 400.2n 0)
Vb3   b3  0 {vdd}
Vb2   b2  0 PWL(0 {vdd} 400n {vdd} 400.2n 0)
Vb1   b1  0 PWL(0 {vdd} 400n {vdd} 400.2n 0)
Vb0   b0  0 PWL(0 {vdd} 400n {vdd} 400.2n 0)
Vstb  stb 0 PULSE(0 {vdd} 440n 0.2n 0.2n 19.8n 80n)
Vtrk  trk 0 PULSE(0 {vdd} 460n 0.2n 0.2n 19.8n 80n)
* az low while powered down (the controller's OFF), high from pd's release to 420 ns, before the
* first strobe (a WAIT shortened to the bench's 20 ns)
Vaz   az  0 PWL(0 0 400n 0 400.2n {vdd} 420n {vdd} 420.2n 0)
.control
set num_threads=1
tran 0.2n 1.3u 0 1n
meas tran i_pd avg i(Vdd) from=250n to=390n
meas tran i_act avg i(Vdd) from=900n to=1220n
let idd_pd_ua = -i_pd * 1e6
let idd_ma = -i_act * 1e3
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_ma = $&idd_ma"
.endc
.end
