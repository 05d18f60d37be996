stage-1 bootstrapped switch, tracking of a full-scale 4.84 MHz sine
.option num_threads=1

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 1n 50p 50p 48.95n 100n)
Xck clk ck vdd 0 sg13g2_buf_4
Xckb clkb clk vdd 0 sg13g2_inv_4

* SINE SOURCE AND SWITCH
* 31 periods in 64 samples, so the samples spread evenly over the phase
.param fin=4.84375meg
Vsin sin 0 sin(0.57 0.4 {fin} 0 0 0)
XRs sin in 0 rsil w=2u l=12u
Xdut in out gate clk clkb vdd 0 bootstrap_s1

* STAGE-1 SAMPLING LOAD, CF ON THE OUTPUT AND FOUR FRAGMENT SWITCHES ON THE BOOSTED GATE
XCf out 0 cap_cmim w=18.16u l=18.16u
XF1 f1 gate in 0 sg13_lv_nmos w=2u l=0.13u
XF2 f2 gate in 0 sg13_lv_nmos w=2u l=0.13u
XF3 f3 gate in 0 sg13_lv_nmos w=2u l=0.13u
XF4 f4 gate in 0 sg13_lv_nmos w=2u l=0.13u
XC1 f1 0 cap_cmim w=9.08u l=9.08u
XC2 f2 0 cap_cmim w=9.08u l=9.08u
XC3 f3 0 cap_cmim w=9.08u l=9.08u
XC4 f4 0 cap_cmim w=9.08u l=9.08u

* ERROR AT THE END OF EACH SAMPLING PHASE, LESS ITS LINEAR PART
* The sine, cosine and offset fit of the error is a gain and delay, which cost no SNDR, so only the
* rest is judged. With the samples evenly spread, the fit is three sums.
.control
tran 0.2n 6.46u
let error = v(out)-v(in)
let omega = 2*pi*4.84375e6
let sum_sin = 0
let sum_cos = 0
let sum = 0
let energy = 0
let worst = 0
let k = 1
while k <= 64
  let sample = k*100e-9 + 49.7e-9
  meas tran held find error at=$&sample
  let sum_sin = sum_sin + held*sin(omega*sample)
  let sum_cos = sum_cos + held*cos(omega*sample)
  let sum = sum + held
  let energy = energy + held^2
  if abs(held) > worst
    let worst = abs(held)
  end
  let k = k + 1
end
let fitted = (sum_sin^2 + sum_cos^2)*2/64 + sum^2/64
let residue = sqrt(abs(energy - fitted)/64)*1000
let worst = worst*1000
echo "largest error including the linear part (mV): $&worst"
echo "track_residue_mv = $&residue"
.endc
.end
