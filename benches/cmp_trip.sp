* cmp_trip: the comparator's trip point with the real source impedances, at three common modes
* inp = det through r_det (the peak detector's 0.5 + 1 kOhm filter) with c_det to vss; inn = held,
* a floating c_hold. det ramps from vcm - span/2 to vcm + span/2 over n_dec decisions; clk (stb) is
* high 20 ns of every 80 ns. Common modes: 0.6 V (det's lowest: ss_cold, -35 dBm), 1.0 V, and
* vdd - 0.2 V (det's highest at each corner, -10 dBm).
* pd is low throughout. The first strobe (at t_0 - t_per) stands for the search's k = 0 strobe,
* whose decision is not used, and is not judged; held tracks its source until after it (trk high
* through slot 0's cycle 3 in the search) and floats from then on. A fourth comparator with clk
* held high gives the input capacitance seen from inn (held) with inp still, from an .ac.
.param r_det=1.5k c_det=1p c_hold=1p
.param span=12m n_dec=60 t_per=80n t_hi=20n t_0=120n
.param t_end={t_0 + n_dec*t_per}

Vclk clk 0 pulse(0 {vdd} {t_0 - t_per} 0.2n 0.2n {t_hi-0.2n} {t_per})
* held tracks until 30 ns before the first judged decision (ideal bench switch standing for trk)
Vtrk trkc 0 pwl(0 1 {t_0 - 30n} 1 {t_0 - 29.9n} 0)
.model trk_sw sw vt=0.5 vh=0 ron=1k roff=1e15

* one comparator, source network and supply a common mode
.subckt cmpbench vsup vss clk trkc out params: vcm=1
Vmeas vsup vd 0
Vdet det vss pwl(0 {vcm-span/2} {t_0-10n} {vcm-span/2} {t_end} {vcm+span/2})
Rdet det inp {r_det}
Cdet inp vss {c_det}
Vheld heldsrc vss {vcm}
Sheld heldsrc inn trkc 0 trk_sw
Chold inn vss {c_hold}
Xc vd vss inp inn clk vss out comparator
.ends cmpbench

Vdd vdd 0 {vdd}
Xcm1p0 vdd 0 clk trkc out_cm1p0 cmpbench vcm=1.0
Xcmlo vdd 0 clk trkc out_cmlo cmpbench vcm=0.6
Xcmhi vdd 0 clk trkc out_cmhi cmpbench vcm={vdd-0.2}
* input capacitance: inn driven by an ac source, inp and clk still, at 1.0 V
Vcp cinp 0 1.0
Vcn cinn 0 dc 1.0 ac 1
Xcin vdd 0 cinp cinn vdd 0 out_cin comparator

.control
set num_threads=1
save vdd clk out_cm1p0 out_cmlo out_cmhi xcm1p0.inp xcm1p0.inn xcmlo.inp xcmlo.inn xcmhi.inp xcmhi.inn
save v.xcm1p0.vmeas#branch v.xcmlo.vmeas#branch v.xcmhi.vmeas#branch vcn#branch
tran 0.05n 4.92u
linearize
let tstep = 0.05n
let tper = 80n
let t0 = 120n
let n = 60
let tend = t0 + n*tper
let vhalf = v(vdd)[0]/2
let dv_cm1p0 = v(xcm1p0.inp) - v(xcm1p0.inn)
let dv_cmlo = v(xcmlo.inp) - v(xcmlo.inn)
let dv_cmhi = v(xcmhi.inp) - v(xcmhi.inn)
let ib_cm1p0 = v.xcm1p0.vmeas#branch
let ib_cmlo = v.xcmlo.vmeas#branch
let ib_cmhi = v.xcmhi.vmeas#branch
* per common mode (vectors on the linearized 0.05 ns grid, an index truncates): sample
* inp - inn at each clk rise and out 19 ns later; the trip is the mean
* of the last input decided 0 and the first decided 1; flips counts every change of out
foreach cm cm1p0 cmlo cmhi
  let trip = 1000
  let flips = 0
  let last = -1
  let prevdv = 0
  let dvv = dv_$cm
  let ovv = out_$cm
  let ivv = ib_$cm
  let k = 0
  while k lt n
    let tk = t0 + k*tper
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
  let i0 = t0/tstep + 0.5
  let i1 = tend/tstep + 0.5
  let i_ua_$cm = mean(ivv[i0,i1])*1e6
end
* figures: the trip at a common mode of 1.0 V (trip_mv), at 0.6 V and at vdd - 0.2 V; out's changes
* over the ramp (1 for a clean trip); the supply current at 12.5 MHz decisions, 1.0 V
echo "trip_mv = $&trip_mv_cm1p0"
echo "trip_mv_cmlo = $&trip_mv_cmlo"
echo "trip_mv_cmhi = $&trip_mv_cmhi"
echo "trip_flips = $&flips_cm1p0"
echo "trip_flips_cmlo = $&flips_cmlo"
echo "trip_flips_cmhi = $&flips_cmhi"
echo "i_ua = $&i_ua_cm1p0"
echo "i_ua_cmlo = $&i_ua_cmlo"
echo "i_ua_cmhi = $&i_ua_cmhi"
* input capacitance from inn (held) with inp (det) still, preamp enabled (clk high), at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = -imag(vcn#branch)/(2*pi*1e6)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
