q generator cosimulation bench

* CLOCK AND RESET
Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vdd} 20n {vdd} 20.2n 0 120n 0 120.2n {vdd})
Rrst rsts rst 100

* LOGIC
* One threshold at mid-rail, so the bridge never passes an unknown level,
* which Icarus would count as a second clock edge.
abridge [clk rst] [clkd rstd] inbridge
.model inbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
adut [clkd rstd] [q3d q2d q1d s3hd s3ld s2hd s2ld s1hd s1ld p3d p2d p1d] null qgen
.model qgen d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrpipe_qgen.vvp"]
aout [q3d q2d q1d s3hd s3ld s2hd s2ld s1hd s1ld p3d p2d p1d] [q3a q2a q1a s3ha s3la s2ha s2la s1ha s1la p3a p2a p1a] outbridge
.model outbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

* OUTPUT BUFFERS
Xq1 q1 q1a vdd 0 sg13g2_buf_1
Xq2 q2 q2a vdd 0 sg13g2_buf_1
Xq3 q3 q3a vdd 0 sg13g2_buf_1
Xs1l s1l s1la vdd 0 sg13g2_buf_1
Xs1h s1h s1ha vdd 0 sg13g2_buf_1
Xs2l s2l s2la vdd 0 sg13g2_buf_1
Xs2h s2h s2ha vdd 0 sg13g2_buf_1
Xs3l s3l s3la vdd 0 sg13g2_buf_1
Xs3h s3h s3ha vdd 0 sg13g2_buf_1
Xp1 p1 p1a vdd 0 sg13g2_buf_1
Xp2 p2 p2a vdd 0 sg13g2_buf_1
Xp3 p3 p3a vdd 0 sg13g2_buf_1
XC1 q1 0 cparasitic c=5f
XC2 q2 0 cparasitic c=5f
XC3 q3 0 cparasitic c=5f

.control
option num_threads=1
save vdd clk q1 q2 q3 s1l s1h s2l s2h s3l s3h p1 p2 p3
tran 0.1n 6600n

* EDGE CHECK
* Stage 1 select moves just after a rising edge, and stage 2 select just
* after the next falling edge.
let vh = v(vdd)[0]/2
meas tran ts1 when v(s1l)=$&vh rise=1
meas tran ts2 when v(s2l)=$&vh rise=1
let t1 = ts1 - 20n
let t2 = ts2 - 20n
meas tran tck1 when v(clk)=$&vh rise=1 from=$&t1
meas tran tck2 when v(clk)=$&vh fall=1 from=$&t2
let s1_delay_ns = (ts1 - tck1)*1e9
let s2_delay_ns = (ts2 - tck2)*1e9
echo "sel1_delay_ns = $&s1_delay_ns"
echo "sel2_delay_ns = $&s2_delay_ns"

* SAMPLES
* Stage 1 and 3 bits are read 60 ns after each rising CLK edge from 150 ns on,
* stage 2 bits 60 ns after each falling edge. The waveforms are first put on
* the 0.1 ns grid so that a sample is an index.
linearize vdd q1 q2 q3 s1l s1h p1
let vd = v(vdd)[0]
let vh = vd/2
let ones1 = 0
let ones2 = 0
let ones3 = 0
let agree = 0
let sel_changes = 0
let pol_changes = 0
let unknown = 0
let last_fragment = 0
let last_polarity = 0
let k = 0
while k < 64
  let ia = 2100 + k*1000
  let ib = 2600 + k*1000
  let a1 = v(q1)[$&ia]
  let a3 = v(q3)[$&ia]
  let a2 = v(q2)[$&ib]
  let b0 = v(s1l)[$&ia]
  let b1 = v(s1h)[$&ia]
  let c1 = v(p1)[$&ia]
  let mid = (abs(a1-vh) lt 0.4*vd) + (abs(a2-vh) lt 0.4*vd) + (abs(a3-vh) lt 0.4*vd)
  let mid = mid + (abs(b0-vh) lt 0.4*vd) + (abs(b1-vh) lt 0.4*vd) + (abs(c1-vh) lt 0.4*vd)
  let unknown = unknown + mid
  let bit1 = a1 gt vh
  let bit2 = a2 gt vh
  let bit3 = a3 gt vh
  let ones1 = ones1 + bit1
  let ones2 = ones2 + bit2
  let ones3 = ones3 + bit3
  let agree = agree + (bit1 eq bit2)
  let fragment = (b0 gt vh) + 2*(b1 gt vh)
  let polarity = c1 gt vh
  if k gt 0
    let sel_changes = sel_changes + (fragment ne last_fragment)
    let pol_changes = pol_changes + (polarity ne last_polarity)
  end
  let last_fragment = fragment
  let last_polarity = polarity
  let k = k + 1
end

echo "q1_ones = $&ones1"
echo "q2_ones = $&ones2"
echo "q3_ones = $&ones3"
echo "q1_q2_agree = $&agree"
echo "sel_changes = $&sel_changes"
echo "pol_changes = $&pol_changes"
echo "unknown_samples = $&unknown"
.endc
.end
