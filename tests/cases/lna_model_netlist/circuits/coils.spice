* coils: a test snippet of circuits/coils.spice for tests/test_lna_model.py (values unlike the product's)
.subckt gate_coil a b
Cdc a n1 10p
Lg n1 n2 4.7n
RLg n2 b 2.4
.ends gate_coil

.subckt src_coil a b
Ls a b 1.2n
RLs a b 110
.ends src_coil

.subckt xfmr p1 p2 s1 ct s2 sub
Lp p1 np 2.0n
RLp np p2 5.0
Ls1 s1 ns1 2.0n
RLs1 ns1 ct 5.0
Ls2 ct ns2 2.0n
RLs2 ns2 s2 5.0
Kps1 Lp Ls1 0.8
Kps2 Lp Ls2 0.8
Ks12 Ls1 Ls2 0.8
Cwp p1 sub 30f
Cws s1 s2 90f
.ends xfmr
