arrpipe stage-1 residue settling
.option num_threads=1
* A 1 Tohm shunt on every node gives the capacitor-only nodes a DC path, without which the operating
* point fails at ss and -20 C and falls back to a transient one.
.option rshunt=1e12
.include $ROOT/circuits/stage1.spice
.include $ROOT/circuits/stage_cal.spice

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vvrefp vrefp_source 0 0.97
rvrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 0.17
rvrefn vrefn_source vrefn 5
vvcm vcm_source 0 0.57
rvcm vcm_source vcm 20
xdrp vrefp 0 cap_cmim w=60u l=60u m=2
xdrn vrefn 0 cap_cmim w=60u l=60u m=2
xdcm vcm 0 cap_cmim w=60u l=60u
vhalf half 0 {vdd/2}

* INPUT
* After five periods for the phases to start, two full-scale inputs with the dither off, then two near the thresholds whose dithered
* residues reach 0.7 Vr. Each is converted once at 10 MS/s and once with a 1 us amplification.
vinp inp_source 0 pwl(
+ 0 0.9500
+ 1370.00n 0.9500
+ 1371.00n 0.1900
+ 2520.00n 0.1900
+ 2521.00n 0.6600
+ 3670.00n 0.6600
+ 3671.00n 0.4800)
rinp inp_source inp 25
vinn inn_source 0 pwl(
+ 0 0.1900
+ 1370.00n 0.1900
+ 1371.00n 0.9500
+ 2520.00n 0.9500
+ 2521.00n 0.4800
+ 3670.00n 0.4800
+ 3671.00n 0.6600)
rinn inn_source inn 25

* CLOCK
vclk clk_source 0 pwl(
+ 0 0
+ 19.95n 0
+ 20.05n {vdd}
+ 69.95n {vdd}
+ 70.05n 0
+ 119.95n 0
+ 120.05n {vdd}
+ 169.95n {vdd}
+ 170.05n 0
+ 219.95n 0
+ 220.05n {vdd}
+ 269.95n {vdd}
+ 270.05n 0
+ 319.95n 0
+ 320.05n {vdd}
+ 369.95n {vdd}
+ 370.05n 0
+ 419.95n 0
+ 420.05n {vdd}
+ 469.95n {vdd}
+ 470.05n 0
+ 519.95n 0
+ 520.05n {vdd}
+ 569.95n {vdd}
+ 570.05n 0
+ 619.95n 0
+ 620.05n {vdd}
+ 669.95n {vdd}
+ 670.05n 0
+ 1669.95n 0
+ 1670.05n {vdd}
+ 1719.95n {vdd}
+ 1720.05n 0
+ 1769.95n 0
+ 1770.05n {vdd}
+ 1819.95n {vdd}
+ 1820.05n 0
+ 2819.95n 0
+ 2820.05n {vdd}
+ 2869.95n {vdd}
+ 2870.05n 0
+ 2919.95n 0
+ 2920.05n {vdd}
+ 2969.95n {vdd}
+ 2970.05n 0
+ 3969.95n 0
+ 3970.05n {vdd}
+ 4019.95n {vdd}
+ 4020.05n 0
+ 4069.95n 0
+ 4070.05n {vdd}
+ 4119.95n {vdd}
+ 4120.05n 0)
rclk clk_source clk 50
* The operating point is taken with PD high, every phase gated and the bias off, and PD is released at 5 ns.
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_source pd 50

* DITHER PINS
* q moves on the CLK edge that starts the stage-1 sampling phase, as the logic drives it.
vq q_drive 0 pwl(
+ 0 0
+ 2820.00n 0
+ 2820.10n {vdd})
vsel0 sel0_drive 0 pwl(
+ 0 0
+ 2820.00n 0
+ 2820.10n {vdd}
+ 3970.00n {vdd}
+ 3970.10n 0)
vsel1 sel1_drive 0 pwl(
+ 0 0
+ 3970.00n 0
+ 3970.10n {vdd})
vpol pol_drive 0 pwl(
+ 0 0
+ 2820.00n 0
+ 2820.10n {vdd}
+ 3970.00n {vdd}
+ 3970.10n 0)
xbq q q_drive vdd 0 sg13g2_buf_1
xbs0 sel0 sel0_drive vdd 0 sg13g2_buf_1
xbs1 sel1 sel1_drive vdd 0 sg13g2_buf_1
xbpol pol pol_drive vdd 0 sg13g2_buf_1

* TIMING AND BIAS
xphases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 pdk pdkb vdd 0 phases
xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdd 0 bias

* STAGE 1, LOADED BY STAGE 2 AND ITS COMPARATORS
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi ib1 d1h d1l q sel0 sel1 pol
+ p1 p1b p1e p1eb p2 p2b pdk pd vdd 0 stage1
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi ib2 d2h d2l 0 0 0 0
+ p2 p2b p2e p2eb p1 p1b pdk pd vdd 0 stage_cal wc=6.40 sw=0.5 scale=2 wboot=4

.control
save v(o1p) v(o1n) v(p2) v(half) v(d1h) v(d1l)
tran 1n 5125.00n 0 5n
meas tran tamp1 when v(p2)=v(half) rise=1 from=568.00n
let tfast1 = tamp1 + 45n
meas tran fastp1 find v(o1p) at=$&tfast1
meas tran fastn1 find v(o1n) at=$&tfast1
meas tran longp1 find v(o1p) at=1665.00n
meas tran longn1 find v(o1n) at=1665.00n
let error1 = abs((fastp1 - fastn1) - (longp1 - longn1)) * 1000
meas tran tamp2 when v(p2)=v(half) rise=1 from=1718.00n
let tfast2 = tamp2 + 45n
meas tran fastp2 find v(o1p) at=$&tfast2
meas tran fastn2 find v(o1n) at=$&tfast2
meas tran longp2 find v(o1p) at=2815.00n
meas tran longn2 find v(o1n) at=2815.00n
let error2 = abs((fastp2 - fastn2) - (longp2 - longn2)) * 1000
meas tran tamp3 when v(p2)=v(half) rise=1 from=2868.00n
let tfast3 = tamp3 + 45n
meas tran fastp3 find v(o1p) at=$&tfast3
meas tran fastn3 find v(o1n) at=$&tfast3
meas tran longp3 find v(o1p) at=3965.00n
meas tran longn3 find v(o1n) at=3965.00n
let error3 = abs((fastp3 - fastn3) - (longp3 - longn3)) * 1000
meas tran tamp4 when v(p2)=v(half) rise=1 from=4018.00n
let tfast4 = tamp4 + 45n
meas tran fastp4 find v(o1p) at=$&tfast4
meas tran fastn4 find v(o1n) at=$&tfast4
meas tran longp4 find v(o1p) at=5115.00n
meas tran longn4 find v(o1n) at=5115.00n
let error4 = abs((fastp4 - fastn4) - (longp4 - longn4)) * 1000
let error_mv = max(max(error1, error2), max(error3, error4))
echo "residue_a_mv = $&error1"
echo "residue_b_mv = $&error2"
echo "residue_c_mv = $&error3"
echo "residue_d_mv = $&error4"
echo "error_mv = $&error_mv"
.endc
.end
