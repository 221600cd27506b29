* rf_fixture: the whole top of bistack-lna (pad, runs, Rg, core, coils), powered up
* The bank at the deck's .param code, the calibration blocks idle; the source EMF is the AC input
* (available voltage 0.5) and, for a transient, a tone of EMF amplitude .param amp.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vct vct 0 0.8
Iref vdd iref dc 100u                             ; bench reference, fed from vdd
Vpd pd 0 0
Vstb stb 0 0
Vtrk trk 0 0
* az as a wake leaves it: high at a transient's operating point, so the comparator's stored nodes
* (the latch's gates behind Caz2, stage 2's behind Caz1) start at the levels az sets, and low from
* 1 ns; an .op or .ac takes the dc value, az low (a node that floats from the operating point
* drifts for tens of ns: doc/failures.md 65)
Vaz az 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vb3 b3 0 {vdd*floor(code/8)}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vsrc emf 0 dc 0 ac 1 sin(0 {amp} 2.44G)
Rs emf src 50 temp=16.85                          ; the source at 290 K whatever the corner
Xlg src rfin gate_coil
Xtop vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk az dec bistack_lna
Cmp outp vss 100f                                 ; mixer gate loads
Cmn outn vss 100f
