bootstrapped switch, on-resistance and tracking at stage-1 size
.option num_threads=1

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 1n 50p 50p 48.95n 100n)
Xck clk ck vdd 0 sg13g2_buf_4
Xckb clkb clk vdd 0 sg13g2_inv_4

* ON-RESISTANCE, ONE INPUT LEVEL A PERIOD
Vstep step 0 pwl(0 0.17 100n 0.17 100.1n 0.27 200n 0.27 200.1n 0.37 300n 0.37 300.1n 0.47 400n 0.47 400.1n 0.57
+ 500n 0.57 500.1n 0.67 600n 0.67 600.1n 0.77 700n 0.77 700.1n 0.87 800n 0.87 800.1n 0.97)
XRs1 step ina 0 rsil w=2u l=12u
XSa ina outa gatea clk clkb vdd 0 bootstrap
XFa1 fa1 gatea ina 0 sg13_lv_nmos w=15u l=0.13u ng=3
XFa2 fa2 gatea ina 0 sg13_lv_nmos w=15u l=0.13u ng=3
XFa3 fa3 gatea ina 0 sg13_lv_nmos w=15u l=0.13u ng=3
XFa4 fa4 gatea ina 0 sg13_lv_nmos w=15u l=0.13u ng=3
XCa outa 0 cap_cmim w=18.3u l=18.3u
XCa1 fa1 0 cap_cmim w=9.1u l=9.1u
XCa2 fa2 0 cap_cmim w=9.1u l=9.1u
XCa3 fa3 0 cap_cmim w=9.1u l=9.1u
XCa4 fa4 0 cap_cmim w=9.1u l=9.1u
XRl outa meas 0 rsil w=1u l=140u
Vmeas meas 0 0

* TRACKING OF A FULL-SCALE 4.88 MHz SINE
Vsin sin 0 sin(0.57 0.4 4.8828125meg 0 0 0)
XRs2 sin inb 0 rsil w=2u l=12u
XSb inb outb gateb clk clkb vdd 0 bootstrap
XFb1 fb1 gateb inb 0 sg13_lv_nmos w=15u l=0.13u ng=3
XFb2 fb2 gateb inb 0 sg13_lv_nmos w=15u l=0.13u ng=3
XFb3 fb3 gateb inb 0 sg13_lv_nmos w=15u l=0.13u ng=3
XFb4 fb4 gateb inb 0 sg13_lv_nmos w=15u l=0.13u ng=3
XCb outb 0 cap_cmim w=18.3u l=18.3u
XCb1 fb1 0 cap_cmim w=9.1u l=9.1u
XCb2 fb2 0 cap_cmim w=9.1u l=9.1u
XCb3 fb3 0 cap_cmim w=9.1u l=9.1u
XCb4 fb4 0 cap_cmim w=9.1u l=9.1u

* SAMPLE AT THE END OF EACH PHASE
.control
tran 0.2n 2.1u
let dropa = v(ina)-v(outa)
let errb = v(outb)-v(inb)
let ron_max = 0
let ron_min = 1e9
let err_max = 0
let k = 1
while k <= 20
  let tk = k*100e-9 + 49.7e-9
  meas tran drop find dropa at=$&tk
  meas tran iload find i(Vmeas) at=$&tk
  meas tran err find errb at=$&tk
  if k <= 9
    let ron = drop/iload
    if ron > ron_max
      let ron_max = ron
    end
    if ron < ron_min
      let ron_min = ron
    end
  end
  if abs(err) > err_max
    let err_max = abs(err)
  end
  let k = k + 1
end
let track_mv = err_max*1000
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "track_error_mv = $&track_mv"
.endc
.end
