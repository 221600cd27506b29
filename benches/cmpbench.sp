* cmpbench: the comparator's source network and timing, shared by cmp_trip.sp and cmp_drift.sp
* inp = det through r_det (the peak detector's filter) with c_det to vss, and a 10 mV source of the
* bench in series (the offset that auto-zero must remove); inn = held, a floating c_hold. As in the
* search: powered down, then az high for 300 ns with held tracking (the bench's ideal switch) and
* clk low, then az falls, a strobe every 80 ns (20 ns high), held floats after strobe 0. det then
* climbs a staircase about held's level, one step 5 ns after each strobe's fall so that it has
* settled through both stages by the next: 2 mV a step from -12 to -2 mV, 0.1 mV a step from -1.1
* to +1.1 mV, then 2 mV a step to +12 mV (held, floating, follows det through the input pair by
* about 8 % of det's move: dv is read as det - held).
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

