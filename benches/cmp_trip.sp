* cmp_trip: the comparator's trip point after auto-zero, with the real source impedances, at three common modes
* inp = det through r_det (the peak detector's filter) with c_det to vss, and a 10 mV source of the
* bench in series (the offset that auto-zero must remove); inn = held, a floating c_hold. As in the
* search: powered down, then az high for 300 ns with held tracking (the bench's ideal switch) and
* clk low, then az falls, a strobe every 80 ns (20 ns high), held floats after strobe 0. det then
* climbs a staircase about held's level, one step 5 ns after each strobe's fall so that it has settled through
* both stages by the next: 2 mV a step from -12 to -2 mV, 0.1 mV a step from -1.1 to +1.1 mV,
* then 2 mV a step to +12 mV (held, floating, follows det through the input pair by about 8 % of
* det's move: dv is read as det - held). Common modes: 0.6 V (det's lowest), 1.0 V, and vdd - 0.2 V (det's highest). A fourth copy keeps det 0.5 mV under held
* after az, for the stored level's drift; a fifth, clk high, gives the input capacitance from inn.
.param r_det=1.5k c_det=1p c_hold=1p v_os=10m
.param t_pd=250n t_az=550n t_per=80n t_hi=20n
.param t_s0={t_az+30n}

Vpd pd 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+0.2n} 0)                  ; powered down until t_pd
Vaz az 0 pwl(0 0 {t_pd} 0 {t_pd+0.2n} {vdd} {t_az} {vdd} {t_az+0.2n} 0) ; az from pd's release
Vclk clk 0 pulse(0 {vdd} {t_s0} 0.2n 0.2n {t_hi-0.2n} {t_per})     ; strobes from t_s0
Vtrk trkc 0 pwl(0 1 {t_s0+30n} 1 {t_s0+30.1n} 0)                   ; held floats after strobe 0
.model trk_sw sw vt=0.5 vh=0 ron=1k roff=1e15

* one comparator, its source network (det at held's level until held floats, then the staircase,
* or a still level dlvl with stair=0); the staircase's index is the next strobe's
.subckt cmpbench vsup vss clk az pd trkc out params: vcm=1 stair=1 dlvl=0
Vmeas vsup vd 0
Bdet dets vss V = {vcm + (time < t_s0+31n ? 0 : dlvl + stair*pwl(max(1, floor((time - t_s0 - 25n)/t_per) + 1),
+ 1,-12m, 6,-2m, 7,-1.1m, 29,1.1m, 30,2m, 35,12m))}
Rdet dets det {r_det}
Cdet det vss {c_det}
Vos inp det {v_os}
Vheld heldsrc vss {vcm}
Sheld heldsrc inn trkc 0 trk_sw
Chold inn vss {c_hold}
Xc vd vss inp inn clk az pd out comparator
.ends cmpbench

Vdd vdd 0 {vdd}
Xcm1p0 vdd 0 clk az pd trkc out_cm1p0 cmpbench vcm=1.0
Xcmlo vdd 0 clk az pd trkc out_cmlo cmpbench vcm=0.6
Xcmhi vdd 0 clk az pd trkc out_cmhi cmpbench vcm={vdd-0.2}
Xdr vdd 0 clk az pd trkc out_dr cmpbench vcm=1.0 stair=0 dlvl=-0.5m
* input capacitance: inn driven by an ac source, inp still, clk high, az low, at 1.0 V
Vcp cinp 0 1.0
Vcn cinn 0 dc 1.0 ac 1
Xcin vdd 0 cinp cinn vdd 0 0 out_cin comparator

.control
set num_threads=1
save vdd clk out_cm1p0 out_cmlo out_cmhi out_dr
save xcm1p0.det xcm1p0.inn xcmlo.det xcmlo.inn xcmhi.det xcmhi.inn xdr.det xdr.inn
save xcm1p0.xc.g3p xcm1p0.xc.g3n xcmlo.xc.g3p xcmlo.xc.g3n xcmhi.xc.g3p xcmhi.xc.g3n xdr.xc.g3p xdr.xc.g3n
save v.xcm1p0.vmeas#branch v.xcmlo.vmeas#branch v.xcmhi.vmeas#branch vcn#branch
tran 0.05n 3.42u 0 0.5n
linearize
let tstep = 0.05n
let tper = 80n
let taz = 550n
let ts0 = taz + 30n
let tend = 3.42u
let nstb = floor((tend - ts0 - 25n)/tper) + 1
let vhalf = v(vdd)[0]/2
let dv_cm1p0 = v(xcm1p0.det) - v(xcm1p0.inn)
let dv_cmlo = v(xcmlo.det) - v(xcmlo.inn)
let dv_cmhi = v(xcmhi.det) - v(xcmhi.inn)
let ib_cm1p0 = v.xcm1p0.vmeas#branch
let ib_cmlo = v.xcmlo.vmeas#branch
let ib_cmhi = v.xcmhi.vmeas#branch
let g3_cm1p0 = v(xcm1p0.xc.g3p) - v(xcm1p0.xc.g3n)
let g3_cmlo = v(xcmlo.xc.g3p) - v(xcmlo.xc.g3n)
let g3_cmhi = v(xcmhi.xc.g3p) - v(xcmhi.xc.g3n)
let g3_dr = v(xdr.xc.g3p) - v(xdr.xc.g3n)
* per common mode (vectors on the linearized 0.05 ns grid, an index truncates): sample det - held
* at each clk rise and out 19 ns later; the trip is the mean of the last input decided 0 and the
* first decided 1; flips counts every change of out. Strobe 0, 6 ns after det's step, is not
* judged (the search's k = 0 decision is not used either).
foreach cm cm1p0 cmlo cmhi
  let trip = 1000
  let flips = 0
  let last = -1
  let prevdv = 0
  let dvv = dv_$cm
  let ovv = out_$cm
  let ivv = ib_$cm
  let k = 1
  while k lt nstb
    let tk = ts0 + k*tper
    let tq = tk + 19n
    let ik = tk/tstep + 0.5
    let iq = tq/tstep + 0.5
    let dv = dvv[ik]
    let vo = ovv[iq]
    let bit = vo gt vhalf
    if last eq 0
      if bit eq 1
        if flips eq 0
          let trip = (dv + prevdv)/2
        end
      end
    end
    if last ge 0
      if bit ne last
        let flips = flips + 1
      end
    end
    let last = bit
    let prevdv = dv
    let k = k + 1
  end
  let trip_mv_$cm = trip*1000
  let flips_$cm = flips
  let i0 = ts0/tstep + 0.5
  let i1 = tend/tstep - 0.5
  let i_ua_$cm = mean(ivv[i0,i1])*1e6
end
* the gain from the input to the StrongARM's gates, between the strobes at -1 and +1 mV
* (g3 read 1 ns before each clk rise, the StrongARM in reset)
let ia = (ts0 + 8*tper)/tstep + 0.5
let ib = (ts0 + 28*tper)/tstep + 0.5
foreach cm cm1p0 cmlo cmhi
  let gv = g3_$cm
  let dvv = dv_$cm
  let a_eff_$cm = (gv[ib - 20] - gv[ia - 20])/(dvv[ib] - dvv[ia])
end
* the stored level's drift over 1.28 us: det still, g3 before strobe 3 (269 ns after az, det's
* step settled) and before strobe 19
let i2 = (ts0 + 3*tper)/tstep + 0.5 - 20
let i3 = (ts0 + 19*tper)/tstep + 0.5 - 20
let drift_uv = (g3_dr[i3] - g3_dr[i2])/a_eff_cm1p0*1e6
* powered down: the supply current before t_pd
let ip0 = 200n/tstep + 0.5
let ip1 = 245n/tstep + 0.5
let i_pd_na = mean(ib_cm1p0[ip0,ip1])*1e9
* the worst of the three common modes, with its sign
let trip_mv_worst = trip_mv_cm1p0
if abs(trip_mv_cmlo) gt abs(trip_mv_worst)
  let trip_mv_worst = trip_mv_cmlo
end
if abs(trip_mv_cmhi) gt abs(trip_mv_worst)
  let trip_mv_worst = trip_mv_cmhi
end
* figures: the trip at a common mode of 1.0 V (trip_mv), at 0.6 V and at vdd - 0.2 V; out's changes
* over the ramp (1 for a clean trip); the supply current at 12.5 MHz decisions, and powered down
echo "trip_mv = $&trip_mv_cm1p0"
echo "trip_mv_cmlo = $&trip_mv_cmlo"
echo "trip_mv_cmhi = $&trip_mv_cmhi"
echo "trip_mv_worst = $&trip_mv_worst"
echo "trip_flips = $&flips_cm1p0"
echo "trip_flips_cmlo = $&flips_cmlo"
echo "trip_flips_cmhi = $&flips_cmhi"
echo "i_ua = $&i_ua_cm1p0"
echo "i_ua_cmlo = $&i_ua_cmlo"
echo "i_ua_cmhi = $&i_ua_cmhi"
echo "i_pd_na = $&i_pd_na"
echo "a_eff = $&a_eff_cm1p0"
echo "a_eff_cmlo = $&a_eff_cmlo"
echo "a_eff_cmhi = $&a_eff_cmhi"
echo "drift_uv = $&drift_uv"
* input capacitance from inn (held) with inp (det) still, clk high, at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = -imag(vcn#branch)/(2*pi*1e6)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
