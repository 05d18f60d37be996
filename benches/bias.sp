bias start-up and power-down bench

* SUPPLIES AND POWER-DOWN
Vramp vddr 0 PWL(0 0 10u {vdd})
Vfix vddf 0 {vdd}
Vlogic vddl 0 {vdd}
Rpdr pdr 0 1k
Vpd pdin 0 PWL(0 {vdd} 3u {vdd} 3.001u 0)
Xpdbuf pdf pdin vddl 0 sg13g2_buf_1

* RAMP INSTANCE
Xramp pdr ar br cr dr er fr gr hr cmr vddr 0 bias
Vir vddr sr 0
XLra ar ar sr sr sg13_lv_pmos w=16u l=1u
XLrb br br vddr vddr sg13_lv_pmos w=8u l=1u
XLrc cr cr vddr vddr sg13_lv_pmos w=8u l=1u
XLrd dr dr vddr vddr sg13_lv_pmos w=4u l=1u
XLre er er vddr vddr sg13_lv_pmos w=4u l=1u
XLrf fr fr vddr vddr sg13_lv_pmos w=4u l=1u
XLrg gr gr vddr vddr sg13_lv_pmos w=4u l=1u
XLrh hr hr vddr vddr sg13_lv_pmos w=4u l=1u
XCr cmr 0 cparasitic c=2p

* RELEASE INSTANCE
Xfix pdf af bf cf df ef ff gf hf cmf vddf 0 bias
Vif vddf sf 0
XLfa af af sf sf sg13_lv_pmos w=16u l=1u
XLfb bf bf vddf vddf sg13_lv_pmos w=8u l=1u
XLfc cf cf vddf vddf sg13_lv_pmos w=8u l=1u
XLfd df df vddf vddf sg13_lv_pmos w=4u l=1u
XLfe ef ef vddf vddf sg13_lv_pmos w=4u l=1u
XLff ff ff vddf vddf sg13_lv_pmos w=4u l=1u
XLfg gf gf vddf vddf sg13_lv_pmos w=4u l=1u
XLfh hf hf vddf vddf sg13_lv_pmos w=4u l=1u
XCf cmf 0 cparasitic c=2p

* EXPECTED CURRENT
* The core current is a drop over rsil, so ib1 follows the kit's rsil sheet
* resistance from corner to corner (7.0 ohm/sq typical).
Vexp iexp 0 {20e-6*7.0/rsh_rsil}

.control
option num_threads=1
save i(vir) i(vif) i(vfix) v(pdf) v(iexp) v(cmf) v(xramp.su) v(xfix.su)
tran 0.5n 14u

meas tran iend_r avg i(vir) from=13.5u to=14u
meas tran iend_f avg i(vif) from=13.5u to=14u
meas tran iexp avg v(iexp) from=13.5u to=14u
meas tran ipd avg i(vfix) from=2u to=2.9u
meas tran vcmi avg v(cmf) from=13.5u to=14u
meas tran su_r avg v(xramp.su) from=13.5u to=14u
meas tran su_f avg v(xfix.su) from=13.5u to=14u
meas tran tpd when v(pdf)=0.6 fall=1

let err_r = abs(i(vir)/iend_r - 1)
let err_f = abs(i(vif)/iend_f - 1)
meas tran tin_r when err_r=0.1 cross=last
meas tran tin_f when err_f=0.1 cross=last from=3u

let start_r = tin_r - 10u
if start_r lt 0
  let start_r = 0
end
let start_f = tin_f - tpd
let start = start_r
if start_f gt start_r
  let start = start_f
end
let start_ns = start*1e9
let dev_r = abs(iend_r/iexp - 1)
let dev_f = abs(iend_f/iexp - 1)
let ib1_ua = iend_f*1e6
let vcmi_v = vcmi
let pd_current_na = -ipd*1e9
let ramp_ns = start_r*1e9
let release_ns = start_f*1e9
let ib1_expected_ua = iexp*1e6

if dev_r gt 0.1 or dev_f gt 0.1 or su_r gt 0.2 or su_f gt 0.2
  echo "start_ns = never"
else
  echo "start_ns = $&start_ns"
end
echo "ramp_ns = $&ramp_ns"
echo "release_ns = $&release_ns"
echo "ib1_ua = $&ib1_ua"
echo "ib1_expected_ua = $&ib1_expected_ua"
echo "vcmi_v = $&vcmi_v"
echo "pd_current_na = $&pd_current_na"
.endc
.end
