stage-1 comparator thresholds, slow differential ramps
.option num_threads=1

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrp0 0 0.97
Vrn vrn0 0 0.17
Vcm vcm0 0 0.57
Vci vci0 0 0.3
XRrp vrp0 vrefp 0 rsil w=4u l=4u
XRrn vrn0 vrefn 0 rsil w=4u l=4u
XRcm vcm0 vcm 0 rsil w=4u l=4u
XRci vci0 vcmi 0 rsil w=2u l=8u
XDrp vrefp 0 cap_cmim w=26u l=26u
XDrn vrefn 0 cap_cmim w=26u l=26u
XDcm vcm 0 cap_cmim w=26u l=26u

* PHASES, 10 MHz, SHAPED BY KIT BUFFERS
Vp1 p1i 0 pulse(0 {vdd} 1n 50p 50p 48.95n 100n)
Vp1b p1bi 0 pulse({vdd} 0 1n 50p 50p 48.95n 100n)
Vp1e p1ei 0 pulse(0 {vdd} 1n 50p 50p 48.45n 100n)
Xb1 p1 p1i vdd 0 sg13g2_buf_4
Xb2 p1b p1bi vdd 0 sg13g2_buf_4
Xb3 p1e p1ei vdd 0 sg13g2_buf_4
Vp1eb p1ebi 0 pulse({vdd} 0 1n 50p 50p 48.45n 100n)
Xb4 p1eb p1ebi vdd 0 sg13g2_buf_4

* INPUT RAMPS ACROSS EACH THRESHOLD, -Vr/4 FIRST
.param lo0=-0.248 lo1=-0.152 hi0=0.152 hi1=0.248 ramp=1.2u
Vinp srcp 0 pwl(0 {0.57+lo0/2} 100n {0.57+lo0/2} {100n+ramp} {0.57+lo1/2} {200n+ramp} {0.57+hi0/2}
+ {300n+ramp} {0.57+hi0/2} {300n+2*ramp} {0.57+hi1/2})
Vinn srcn 0 pwl(0 {0.57-lo0/2} 100n {0.57-lo0/2} {100n+ramp} {0.57-lo1/2} {200n+ramp} {0.57-hi0/2}
+ {300n+ramp} {0.57-hi0/2} {300n+2*ramp} {0.57-hi1/2})
XRsp srcp inp 0 rsil w=2u l=12u
XRsn srcn inn 0 rsil w=2u l=12u

* STAGE-1 SAMPLING LOAD, 1 pF A SIDE WITH BOTTOM-PLATE SAMPLING
XSnp inp p1 bp 0 sg13_lv_nmos w=20u l=0.3u
XSpp inp p1b bp vdd sg13_lv_pmos w=40u l=0.3u
XSnn inn p1 bn 0 sg13_lv_nmos w=20u l=0.3u
XSpn inn p1b bn vdd sg13_lv_pmos w=40u l=0.3u
XCp top_p bp cap_cmim w=25.8u l=25.8u
XCn top_n bn cap_cmim w=25.8u l=25.8u
XTp top_p p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u
XTn top_n p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u

* COMPARATORS AT +Vr/4 AND -Vr/4, SIGN SET BY THE PLATE CONTROLS
Xhi inp inn vrefp vrefn p1 p1b p1eb p1 p1b outp_hi outn_hi vdd 0 comparator
Xlo inp inn vrefp vrefn p1 p1b p1eb p1b p1 outp_lo outn_lo vdd 0 comparator
XLhp outp_hi 0 cparasitic c=30f
XLhn outn_hi 0 cparasitic c=30f
XLlp outp_lo 0 cparasitic c=30f
XLln outn_lo 0 cparasitic c=30f

* COARSE RAMPS OF 8 mV A CONVERSION, THEN 1 mV RAMPS OVER 10 mV
.control
tran 10n 2.7u
let vd = v(srcp)-v(srcn)
let dlo = v(outp_lo)-v(vdd)/2
let dhi = v(outp_hi)-v(vdd)/2
meas tran coarse_low find vd when dlo=0 rise=1 td=60n
meas tran coarse_high find vd when dhi=0 rise=1 td=1.31u
let lo0 = coarse_low-0.0095
let lo1 = coarse_low+0.0005
let hi0 = coarse_high-0.0095
let hi1 = coarse_high+0.0005
alterparam lo0 = $&lo0
alterparam lo1 = $&lo1
alterparam hi0 = $&hi0
alterparam hi1 = $&hi1
alterparam ramp = 1u
reset
tran 10n 2.3u
let vd = v(srcp)-v(srcn)
let dlo = v(outp_lo)-v(vdd)/2
let dhi = v(outp_hi)-v(vdd)/2
meas tran fine_low find vd when dlo=0 rise=1 td=60n
meas tran fine_high find vd when dhi=0 rise=1 td=1.11u
let th_low = fine_low*1000-0.5
let th_high = fine_high*1000-0.5
let error = abs(th_high-200)
if abs(th_low+200) > error
  let error = abs(th_low+200)
end
echo "th_low_mv = $&th_low"
echo "th_high_mv = $&th_high"
echo "error_mv = $&error"
.endc
.end
