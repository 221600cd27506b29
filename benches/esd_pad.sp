* esd_pad: the rfin pad's ESD diodes through their sidewall's transition, and against the kit's
* whole devices. ngspice 45 steps a junction's sidewall charge where the junction crosses
* fcs * php forward (0.1 V for the kit's pw2nd), and a transient that crosses it stops with
* "timestep too small"; the pad therefore writes each diode's sidewall as a diode of its own
* (circuits/bistack_lna.spice, doc/failures.md 43).
*  A: the pad from 50 ohm, a 0.5 V ramp under vss and back in 20 ns each way, 2 ps steps: the
*     pw2nd crosses 0.1 V forward twice. t_end_ns is where the run ended (41 ns when it runs
*     through), cross_v the farthest the pad went under vss (0.1 if it stopped at the first).
*  B: the pad's two diodes against a copy built of the kit's whole devices (area 20, perim 24,
*     as in rfpad): C at 2.44 GHz from 0.3 V under vss to 0.3 V over vdd (the biases scaled
*     with the corner's vdd), and the DC current 0.6 V forward of each diode less the two
*     sidewall diodes' gmin (the sidewall beside the kit's 1.11 ohm rather than behind it
*     moves it by under 1 %).
.include $ROOT/circuits/bistack_lna.spice
Vdd vdd 0 {vdd}

* ---- A: the transient ------------------------------------------------------------------------
Vra ea 0 PWL(0 0 1n 0 21n -0.5 41n 0)
Rsa ea pada 50
Xpada pada vdd 0 rfpad

* ---- B: the pad's diodes and the kit's whole devices, each pad driven by its own source --------
Vb  eb 0 DC 0 AC 1
Vbs eb padb 0
Xpadb padb vdd 0 rfpad
Vbk eb padk 0
Cpadk padk 0 32f
XDnk 0 padk sky130_fd_pr__diode_pw2nd_05v5_esd area=20 perim=24
XDpk padk vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=20 perim=24

.control
set num_threads=1
tran 2p 41n 0 2p
let cross = -vecmin(v(pada))
let t_end_ns = time[length(time) - 1] * 1e9
let vdd_v = v(vdd)[0]
set vddv = "$&vdd_v"
echo "cross_v = $&cross"
echo "t_end_ns = $&t_end_ns"
set cerr = 0
foreach vb -0.3 0 0.5 0.9 1.8 2.1
  let vbias = $vb * $vddv / 1.8
  alter vb dc = $&vbias
  ac lin 1 2.44e9 2.44e9
  let e = abs(imag(i(vbs)) - imag(i(vbk))) / abs(imag(i(vbk))) * 1e6
  if e > $cerr
    set cerr = "$&e"
  end
end
echo "c_err_ppm = $cerr"
set ierr = 0
foreach vb -0.6 0.6
  let vbias = $vb
  if $vb > 0
    let vbias = $vddv + $vb
  end
  set vbv = "$&vbias"
  alter vb dc = $vbv
  op
* less the 1 pS gmin that ngspice puts across each of the two sidewall diodes
  let e = abs(i(vbs) - i(vbk) - 1e-12 * (2 * $vbv - $vddv)) / abs(i(vbk)) * 100
  if e > $ierr
    set ierr = "$&e"
  end
end
echo "i_err_pct = $ierr"
.endc
.end
