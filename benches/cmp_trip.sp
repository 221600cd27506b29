* cmp_trip: the comparator's trip point after auto-zero, with the real source impedances, at three
* common modes: 0.6 V (det's lowest), 1.0 V, and vdd - 0.2 V (det's highest). The sources and
* timing are benches/cmpbench.sp's. The stored level's drift and the input capacitance, figures of
* the design notes and no row's, are benches/cmp_drift.sp's: two more copies of the comparator in
* this transient cost each of CI's 36 runs two fifths of its time (doc/failures.md 64).
.include $ROOT/benches/cmpbench.sp
Vdd vdd 0 {vdd}
Xcm1p0 vdd 0 clk az pd trkc out_cm1p0 cmpbench vcm=1.0
Xcmlo vdd 0 clk az pd trkc out_cmlo cmpbench vcm=0.6
Xcmhi vdd 0 clk az pd trkc out_cmhi cmpbench vcm={vdd-0.2}

.control
set num_threads=1
save vdd clk out_cm1p0 out_cmlo out_cmhi
save xcm1p0.det xcm1p0.inn xcmlo.det xcmlo.inn xcmhi.det xcmhi.inn
save xcm1p0.xc.g3p xcm1p0.xc.g3n xcmlo.xc.g3p xcmlo.xc.g3n xcmhi.xc.g3p xcmhi.xc.g3n
save v.xcm1p0.vmeas#branch v.xcmlo.vmeas#branch v.xcmhi.vmeas#branch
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
.endc
.end
