* cmp_noise: the comparator's amplifying stages' noise, referred to the input, at the corner's temperature
* Both inputs at 1.0 V, clk low (the StrongARM in reset), az low (the stored gates floating). The
* output is the StrongARM's gate difference; the band runs from 100 kHz, below which auto-zero
* cancels the noise over the search's 1.3 us, to 10 GHz, past both stages' poles.
Vdd vdd 0 {vdd}
Vin inp 0 dc 1.0 ac 1
Vinn inn 0 1.0
Xc vdd 0 inp inn 0 0 0 out comparator
* The floating gates have no DC path with az low, so the operating point would leave them where
* the off switches' junctions pull them (near vdd). The bench returns each to the cell's own level
* through 1 GOhm: its noise lies below 1 kHz, under the band.
Rdc1 xc.g2p xc.vl 1g
Rdc2 xc.g2n xc.vl 1g
Rdc3 xc.g3p xc.vl 1g
Rdc4 xc.g3n xc.vl 1g

.control
set num_threads=1
* gain at 1 MHz and the equivalent noise bandwidth over the band, from an .ac
ac dec 50 100k 10g
let h2 = mag(v(xc.g3p) - v(xc.g3n))^2
let f = real(frequency)
let n = length(f)
let a0 = sqrt(h2[50])
let fa = f[0,n-2]
let fb = f[1,n-1]
let ha = h2[0,n-2]
let hb = h2[1,n-1]
let enbw = mean((fb - fa)*(ha + hb)/2)*(n - 1)/h2[50]
* output noise over the band (onoise_total is in V rms), referred to the input by the gain at 1 MHz
noise v(xc.g3p, xc.g3n) Vin dec 50 100k 10g
setplot noise2
let vn_in_uv = onoise_total/ac1.a0*1e6
* the kit's poly loads make noise: stage 1's two loads' share of the output noise power at 1 MHz
noise v(xc.g3p, xc.g3n) Vin dec 1 1meg 1meg 1
setplot noise3
let rl_noise_pct = 2*onoise_r.xc.xrl1.x0.rbody^2/onoise_spectrum^2*100
let enbw_mhz = ac1.enbw/1e6
let a0_db = 20*log10(ac1.a0)
echo "vn_in_uv = $&noise2.vn_in_uv"
echo "enbw_mhz = $&enbw_mhz"
echo "a0_db = $&a0_db"
echo "rl_noise_pct = $&rl_noise_pct"
.endc
.end
