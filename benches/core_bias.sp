core_bias: the bias cell's mirrored current into a replica of M1's finger
* 100 uA from vdd into iref; vg (through Rb, inside the cell) drives the gate of one of M1's
* fingers (5 / 0.15 um) with its drain at M1's operating point, 1.1 V, and its source at vss;
* M1 is 120 such fingers. vbn drives one 2/1 sink unit of the detector at 1 V; vcg and vdb,
* its levels for M2's gate and the detector's gate bias, against vdd.
Vdd vdd 0 {vdd}
Iref vdd iref dc 100u
Vpd pd 0 0
Xbias vdd 0 iref pd vg vbn vcg vdb bias
Vdm dm 0 1.1
XMf dm vg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
Vsk sk 0 1.0
XMsk sk vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let i_m1_ma = -i(vdm)*120*1e3
let i_sink_ua = -i(vsk)*1e6
echo "i_m1_ma = $&i_m1_ma"
echo "i_sink_ua = $&i_sink_ua"
let vcg_ratio = v(vcg)/v(vdd)
let vdb_ratio = v(vdb)/v(vdd)
echo "vcg_ratio = $&vcg_ratio"
echo "vdb_ratio = $&vdb_ratio"
.endc
.end
