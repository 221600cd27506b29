core_lna: the lna cell into its lumped tank, at a fixed bank capacitance
* The lna's neighbours as loads: source, gate coil, the top's pad and Rg, the source coil, the
* bias cell (100 uA reference), the transformer with its mixer loads, and 1.2 pF on d standing
* for the bank and fixed MIM at mid-code. Gain from the available source voltage (0.5 V of the
* 1 V EMF) to v(outp) - v(outn); its peak over 2.2-2.8 GHz, since a fixed capacitance does not
* follow the MIM corner.
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/bistack_lna.spice
Vdd vdd 0 {vdd}
Vct vct 0 0.8
Iref vdd iref dc 100u                     ; bench reference, fed from vdd
Vpd pd 0 0
Vsrc emf 0 dc 0 ac 1
Rs emf src 50 temp=16.85                  ; the source at 290 K whatever the corner
Xlg src rfin gate_coil
Xpad rfin vdd 0 rfpad
Rg rfin g 5.73                            ; the drawn gate's resistance, as in the top
Xbias vdd 0 iref pd rfin vbn vcg vdb bias
Xlna vdd 0 g s d vcg lna
Xls s 0 src_coil
Cbank d 0 1.2p                            ; the bank and fixed MIM at mid-code
Xt d vdd outp vct outn 0 xfmr
Cmp outp 0 100f                           ; mixer gate loads
Cmn outn 0 100f
.control
set num_threads=1
op
let id_ma = l.xls.ls#branch*1e3
echo "id_ma = $&id_ma"
ac lin 301 2.2e9 2.8e9
let gdb = db(mag(v(outp)-v(outn))/0.5)
meas ac gain_pk_db max gdb
let f_pk_ghz = vecmax(frequency*(gdb ge gain_pk_db - 1e-6))/1e9
echo "f_pk_ghz = $&f_pk_ghz"
.endc
.end
