* model_lna: the lna cell at the operating point the bias cell sets, for the Python model
* Template filled in by benches/model.py (its at-sign markers). Port admittances at f0 of the lna
* (g, s, d), the bias cell's vg and the rfin pad; the drain's short-circuit noise at s and at d.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/bistack_lna.spice
Vdd vdd 0 {vdd}
Iref vdd iref DC @IREF@                     ; bench reference, fed from vdd
Vpd pd 0 0
Xb vdd 0 iref pd vgb vbn vcg vdb bias             ; sets vg for every gate below
Cvgb vgb 0 1p                               ; the pad side of Rb, as in the top

* Y at f0: copy k drives port k (g, s, d) with 1 V AC and shorts the other two; each gate is fed
* its DC from vgb through 1 H and shorted or driven at AC through 1 F.
Lg1 vgb g1 1
Cg1 g1 cg1 1
Vg1 cg1 0 DC 0 AC 1
Vs1 s1 0 DC 0
Vd1 d1 0 DC {vdd}
Xl1 vdd 0 g1 s1 d1 vcg lna
Lg2 vgb g2 1
Cg2 g2 cg2 1
Vg2 cg2 0 DC 0
Vs2 s2 0 DC 0 AC 1
Vd2 d2 0 DC {vdd}
Xl2 vdd 0 g2 s2 d2 vcg lna
Lg3 vgb g3 1
Cg3 g3 cg3 1
Vg3 cg3 0 DC 0
Vs3 s3 0 DC 0
Vd3 d3 0 DC {vdd} AC 1
Xl3 vdd 0 g3 s3 d3 vcg lna

* short-circuit noise currents at s and d: noiseless 10 mohm to AC ground on each
Lgn vgb gn 1
Cgn gn cgn 1
Vgn cgn 0 DC 0 AC 1
Rsn sn 0 0.01 noisy=0
Rdn dn ddc 0.01 noisy=0
Vdn ddc 0 DC {vdd}
Xln vdd 0 gn sn dn vcg lna

* the bias cell's vg port and the rfin pad (with its ESD diodes), each at the gate's DC level
Ib2 vdd iref2 DC @IREF@
Xb2 vdd 0 iref2 pd vg2 vbn2 vcg2 vdb2 bias
Cv2 vg2 cv2 1
Vv2 cv2 0 DC 0 AC 1
Lp vgb pad 1
Cp pad cp 1
Vp cp 0 DC 0 AC 1
Xpad pad vdd 0 rfpad

.control
set num_threads=1
op
let vg_op = v(vgb)
let id_ma = i(vs1)*1e3
let rb_drop = (v(iref) - v(vgb))*1e3
echo "vg_v = $&vg_op"
echo "id_ma = $&id_ma"
echo "rb_drop_mv = $&rb_drop"

ac lin 1 @F0@ @F0@
* y_ij: current into port i per volt on port j (ports g, s, d)
let y_gg = -i(vg1)
let y_sg = -i(vs1)
let y_dg = -i(vd1)
let y_gs = -i(vg2)
let y_ss = -i(vs2)
let y_ds = -i(vd2)
let y_gd = -i(vg3)
let y_sd = -i(vs3)
let y_dd = -i(vd3)
let y_vg = -i(vv2)
let y_pad = -i(vp)
let re_y_gg = real(y_gg)
let im_y_gg = imag(y_gg)
echo "y_gg_re = $&re_y_gg"
echo "y_gg_im = $&im_y_gg"
let re_y_sg = real(y_sg)
let im_y_sg = imag(y_sg)
echo "y_sg_re = $&re_y_sg"
echo "y_sg_im = $&im_y_sg"
let re_y_dg = real(y_dg)
let im_y_dg = imag(y_dg)
echo "y_dg_re = $&re_y_dg"
echo "y_dg_im = $&im_y_dg"
let re_y_gs = real(y_gs)
let im_y_gs = imag(y_gs)
echo "y_gs_re = $&re_y_gs"
echo "y_gs_im = $&im_y_gs"
let re_y_ss = real(y_ss)
let im_y_ss = imag(y_ss)
echo "y_ss_re = $&re_y_ss"
echo "y_ss_im = $&im_y_ss"
let re_y_ds = real(y_ds)
let im_y_ds = imag(y_ds)
echo "y_ds_re = $&re_y_ds"
echo "y_ds_im = $&im_y_ds"
let re_y_gd = real(y_gd)
let im_y_gd = imag(y_gd)
echo "y_gd_re = $&re_y_gd"
echo "y_gd_im = $&im_y_gd"
let re_y_sd = real(y_sd)
let im_y_sd = imag(y_sd)
echo "y_sd_re = $&re_y_sd"
echo "y_sd_im = $&im_y_sd"
let re_y_dd = real(y_dd)
let im_y_dd = imag(y_dd)
echo "y_dd_re = $&re_y_dd"
echo "y_dd_im = $&im_y_dd"
let re_y_vg = real(y_vg)
let im_y_vg = imag(y_vg)
echo "y_vg_re = $&re_y_vg"
echo "y_vg_im = $&im_y_vg"
let re_y_pad = real(y_pad)
let im_y_pad = imag(y_pad)
echo "y_pad_re = $&re_y_pad"
echo "y_pad_im = $&im_y_pad"

noise v(sn) vgn lin 1 @F0@ @F0@
let sis = onoise_spectrum^2/1e-4                 ; (v / 10 mohm)^2, A^2/Hz
echo "in2_s = $&sis"
noise v(dn,ddc) vgn lin 1 @F0@ @F0@
let sid = onoise_spectrum^2/1e-4
echo "in2_d = $&sid"

echo "model_lna_finished = 1"
.endc
.end
