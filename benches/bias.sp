bias start-up bench
Vd1 vdd1 0 PWL(0 0 10u {vdd})
Vd2 vdd2 0 {vdd}
Rp1 pd1 0 1k
Vp2 pin2 0 PWL(0 {vdd} 3u {vdd} 3.001u 0)
Xb2 pd2 pin2 vdd2 0 sg13g2_buf_1
X1 pd1 a1 b1 c1 d1 e1 f1 g1 h1 cm1 vdd1 0 bias
X2 pd2 a2 b2 c2 d2 e2 f2 g2 h2 cm2 vdd2 0 bias
Vi1 vdd1 s1 0
Vi2 vdd2 s2 0
XL1a a1 a1 s1 s1 sg13_lv_pmos w=16u l=1u
XL1b b1 b1 vdd1 vdd1 sg13_lv_pmos w=8u l=1u
XL1c c1 c1 vdd1 vdd1 sg13_lv_pmos w=8u l=1u
XL1d d1 d1 vdd1 vdd1 sg13_lv_pmos w=4u l=1u
XL1e e1 e1 vdd1 vdd1 sg13_lv_pmos w=4u l=1u
XL1f f1 f1 vdd1 vdd1 sg13_lv_pmos w=4u l=1u
XL1g g1 g1 vdd1 vdd1 sg13_lv_pmos w=4u l=1u
XL1h h1 h1 vdd1 vdd1 sg13_lv_pmos w=4u l=1u
XL2a a2 a2 s2 s2 sg13_lv_pmos w=16u l=1u
XL2b b2 b2 vdd2 vdd2 sg13_lv_pmos w=8u l=1u
XL2c c2 c2 vdd2 vdd2 sg13_lv_pmos w=8u l=1u
XL2d d2 d2 vdd2 vdd2 sg13_lv_pmos w=4u l=1u
XL2e e2 e2 vdd2 vdd2 sg13_lv_pmos w=4u l=1u
XL2f f2 f2 vdd2 vdd2 sg13_lv_pmos w=4u l=1u
XL2g g2 g2 vdd2 vdd2 sg13_lv_pmos w=4u l=1u
XL2h h2 h2 vdd2 vdd2 sg13_lv_pmos w=4u l=1u
.control
option num_threads=1
tran 1n 14u
meas tran i1 avg i(vi1) from=13u to=14u
meas tran i2 avg i(vi2) from=13u to=14u
meas tran ipd avg i(vd2) from=2.5u to=2.9u
meas tran vcm avg v(cm2) from=13u to=14u
print i1 i2 ipd vcm
.endc
.end
