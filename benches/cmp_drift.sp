* cmp_drift: the comparator's stored level's drift after auto-zero, and its input capacitance
* Figures of doc/design_notes.md (the margin's budget: droop), no row's: `signoff sim
* signoff/bistack_lna.toml cmp_drift --corner tt`. The sources and timing are benches/cmpbench.sp's,
* as in cmp_trip.sp. One copy keeps det 0.5 mV under held after az, for the drift; one climbs the
* staircase at 1.0 V common mode, for the gain that refers the drift to the input; one, clk high,
* gives the input capacitance from inn.
.include $ROOT/benches/cmpbench.sp
Vdd vdd 0 {vdd}
Xcm1p0 vdd 0 clk az pd trkc out_cm1p0 cmpbench vcm=1.0
Xdr vdd 0 clk az pd trkc out_dr cmpbench vcm=1.0 stair=0 dlvl=-0.5m
* input capacitance: inn driven by an ac source, inp still, clk high, az low, at 1.0 V
Vcp cinp 0 1.0
Vcn cinn 0 dc 1.0 ac 1
Xcin vdd 0 cinp cinn vdd 0 0 out_cin comparator

.control
set num_threads=1
save vdd xcm1p0.det xcm1p0.inn xcm1p0.xc.g3p xcm1p0.xc.g3n xdr.xc.g3p xdr.xc.g3n vcn#branch
tran 0.05n 2.9u 0 0.5n
linearize
let tstep = 0.05n
let tper = 80n
let ts0 = 550n + 30n
let dv = v(xcm1p0.det) - v(xcm1p0.inn)
let g3 = v(xcm1p0.xc.g3p) - v(xcm1p0.xc.g3n)
let g3_dr = v(xdr.xc.g3p) - v(xdr.xc.g3n)
* the gain from the input to the StrongARM's gates, between the strobes at -1 and +1 mV
* (g3 read 1 ns before each clk rise, the StrongARM in reset), as cmp_trip's a_eff
let ia = (ts0 + 8*tper)/tstep + 0.5
let ib = (ts0 + 28*tper)/tstep + 0.5
let a_eff = (g3[ib - 20] - g3[ia - 20])/(dv[ib] - dv[ia])
* the stored level's drift over 1.28 us: det still, g3 before strobe 3 (269 ns after az, det's
* step settled) and before strobe 19
let i2 = (ts0 + 3*tper)/tstep + 0.5 - 20
let i3 = (ts0 + 19*tper)/tstep + 0.5 - 20
let drift_uv = (g3_dr[i3] - g3_dr[i2])/a_eff*1e6
echo "a_eff = $&a_eff"
echo "drift_uv = $&drift_uv"
* input capacitance from inn (held) with inp (det) still, clk high, at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = -imag(vcn#branch)/(2*pi*1e6)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
