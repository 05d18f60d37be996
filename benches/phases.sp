phase generator bench

* SUPPLY AND INPUTS
* The supply ramps up in 20 ns with PD high, because the operating point
* of the latches failed at ss and -20 C.
* CLK stops low from 1.15 to 1.6 us and high from 2.0 to 2.35 us. PD is
* released with CLK high (125 ns), with CLK low (775 ns), and twice while
* CLK is stopped (1.4 and 2.3 us).
Vdd vdd 0 PWL(0 0 20n {vdd})
Vclk clks 0 PWL(
+ 0 0
+ 100.00n 0 100.15n {vdd}
+ 150.00n {vdd} 150.15n 0
+ 200.00n 0 200.15n {vdd}
+ 250.00n {vdd} 250.15n 0
+ 300.00n 0 300.15n {vdd}
+ 350.00n {vdd} 350.15n 0
+ 400.00n 0 400.15n {vdd}
+ 450.00n {vdd} 450.15n 0
+ 500.00n 0 500.15n {vdd}
+ 550.00n {vdd} 550.15n 0
+ 600.00n 0 600.15n {vdd}
+ 650.00n {vdd} 650.15n 0
+ 700.00n 0 700.15n {vdd}
+ 750.00n {vdd} 750.15n 0
+ 800.00n 0 800.15n {vdd}
+ 850.00n {vdd} 850.15n 0
+ 900.00n 0 900.15n {vdd}
+ 950.00n {vdd} 950.15n 0
+ 1000.00n 0 1000.15n {vdd}
+ 1050.00n {vdd} 1050.15n 0
+ 1100.00n 0 1100.15n {vdd}
+ 1150.00n {vdd} 1150.15n 0
+ 1600.00n 0 1600.15n {vdd}
+ 1650.00n {vdd} 1650.15n 0
+ 1700.00n 0 1700.15n {vdd}
+ 1750.00n {vdd} 1750.15n 0
+ 1800.00n 0 1800.15n {vdd}
+ 1850.00n {vdd} 1850.15n 0
+ 1900.00n 0 1900.15n {vdd}
+ 1950.00n {vdd} 1950.15n 0
+ 2400.00n 0 2400.15n {vdd}
+ 2450.00n {vdd} 2450.15n 0
+ 2500.00n 0 2500.15n {vdd}
+ 2550.00n {vdd} 2550.15n 0
+ 2600.00n 0 2600.15n {vdd}
+ 2650.00n {vdd} 2650.15n 0
+ 2700.00n 0 2700.15n {vdd}
+ 2750.00n {vdd} 2750.15n 0
+ 2800.00n 0 2800.15n {vdd}
+ 2850.00n {vdd} 2850.15n 0
+ 2900.00n 0 2900.15n {vdd}
+ 2950.00n {vdd} 2950.15n 0
+ )
Rclk clks clk 100
Vpd pds 0 PWL(0 0 20n {vdd} 125n {vdd} 125.5n 0 720n 0 720.5n {vdd} 775n {vdd} 775.5n 0
+ 1200n 0 1200.5n {vdd} 1400n {vdd} 1400.5n 0 2100n 0 2100.5n {vdd} 2300n {vdd} 2300.5n 0)
Rpd pds pd 100

Xdut clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 pdk pdkb vdd 0 phases

* LOADS
XC1 p1 0 cparasitic c=1p
XC2 p1b 0 cparasitic c=1p
XC3 p1e 0 cparasitic c=1p
XC4 p1eb 0 cparasitic c=1p
XC5 p2 0 cparasitic c=1p
XC6 p2b 0 cparasitic c=1p
XC7 p2e 0 cparasitic c=1p
XC8 p2eb 0 cparasitic c=1p
XC9 st1 0 cparasitic c=1p
XC10 st2 0 cparasitic c=1p
XC11 pdk 0 cparasitic c=1p
XC12 pdkb 0 cparasitic c=1p

.control
option num_threads=1
save vdd clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 pdk i(vdd)
tran 0.2n 2950n

let vd = vecmax(v(vdd))
let vh = vd/2
let vlo = 0.1*vd
let vhi = 0.9*vd

* CLK TO PHASE, GAPS AND EARLY PHASES
meas tran tc1 when v(clk)=$&vh rise=1 from=499n
meas tran tc2 when v(clk)=$&vh fall=1 from=499n
meas tran tc3 when v(clk)=$&vh rise=1 from=599n
meas tran tp1r when v(p1)=$&vh rise=1 from=$&tc1
meas tran tp1ef when v(p1e)=$&vh fall=1 from=$&tc2
meas tran tp1f when v(p1)=$&vh fall=1 from=$&tc2
meas tran tp1bf when v(p1b)=$&vh fall=1 from=$&tc1
meas tran tp1br when v(p1b)=$&vh rise=1 from=$&tc2
meas tran tst1 when v(st1)=$&vh rise=1 from=$&tc2
meas tran tp2r when v(p2)=$&vh rise=1 from=$&tc2
meas tran tp2ef when v(p2e)=$&vh fall=1 from=$&tc3
meas tran tp2f when v(p2)=$&vh fall=1 from=$&tc3
meas tran tst2 when v(st2)=$&vh rise=1 from=$&tc3
meas tran tp1r2 when v(p1)=$&vh rise=1 from=$&tc3
meas tran tp1l when v(p1)=$&vlo fall=1 from=$&tc2
meas tran tp2l when v(p2)=$&vlo rise=1 from=$&tc2
meas tran tp2l2 when v(p2)=$&vlo fall=1 from=$&tc3
meas tran tp1l2 when v(p1)=$&vlo rise=1 from=$&tc3

let gap_a = tp2r - tp1f
let gap_b = tp1r2 - tp2f
let gap = gap_a
if gap_b lt gap_a
  let gap = gap_b
end
let gap10_a = tp2l - tp1l
let gap10_b = tp1l2 - tp2l2
let gap10 = gap10_a
if gap10_b lt gap10_a
  let gap10 = gap10_b
end
let early_a = tp1f - tp1ef
let early_b = tp2f - tp2ef
let early = early_a
if early_b lt early_a
  let early = early_b
end
let gap_ns = gap*1e9
let gap10_ns = gap10*1e9
let early_ns = early*1e9
let clk_p1_rise_ns = (tp1r - tc1)*1e9
let clk_p1e_fall_ns = (tp1ef - tc2)*1e9
let clk_p1_fall_ns = (tp1f - tc2)*1e9
let clk_p2_rise_ns = (tp2r - tc2)*1e9
let clk_p2e_fall_ns = (tp2ef - tc3)*1e9
let clk_p2_fall_ns = (tp2f - tc3)*1e9
let strobe_skew_ns = (tst1 - tp1ef)*1e9
if (tst2 - tp2ef)*1e9 gt strobe_skew_ns
  let strobe_skew_ns = (tst2 - tp2ef)*1e9
end
let comp_skew_ns = (tp1br - tp1f)*1e9

* EDGES, 10 TO 90 %
let edge = 0
foreach sig p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2
  meas tran er trig v($sig) val=$&vlo rise=1 from=450n targ v($sig) val=$&vhi rise=1 from=450n
  meas tran ef trig v($sig) val=$&vhi fall=1 from=450n targ v($sig) val=$&vlo fall=1 from=450n
  if er gt edge
    let edge = er
  end
  if ef gt edge
    let edge = ef
  end
end
let edge_ps = edge*1e12

* RELEASE
* Every high pulse on p1, p1e, p2, p2e and both strobes that starts after a PD
* release and ends before the next PD entry is timed. Pulses cut by PD entry
* are not judged.
let wend = vector(4)
let wend[0] = 720n
let wend[1] = 1200n
let wend[2] = 2100n
let wend[3] = 2750n
let runts = 0
let pulses = 0
let shortest = 1
let rel_min = 1
let rel_max = 0
let glitch = 0
let k = 1
while k le 4
  meas tran tpd when v(pd)=$&vh fall=$&k
  meas tran tpk when v(pdk)=$&vh fall=1 from=$&tpd
  let rel = tpk - tpd
  if rel lt rel_min
    let rel_min = rel
  end
  if rel gt rel_max
    let rel_max = rel
  end
  foreach sig p1 p1e p2 p2e st1 st2
    meas tran vmax max v($sig) from=$&tpd to=$&tpk
    if vmax gt glitch
      let glitch = vmax
    end
  end
  let tb = wend[k-1]
  foreach sig p1 p1e p2 p2e st1 st2
    let t0 = tpd
    let going = 1
    let steps = 0
    while going gt 0
      let steps = steps + 1
      meas tran tr when v($sig)=$&vh rise=1 from=$&t0
      if tr ge tb or tr le t0 or steps gt 40
        let going = 0
      else
        meas tran tf when v($sig)=$&vh fall=1 from=$&tr
        if tf lt tb
          let width = tf - tr
          let pulses = pulses + 1
          if width lt 40n
            let runts = runts + 1
          end
          if width lt shortest
            let shortest = width
          end
        end
        let t0 = tf
      end
    end
  end
  let k = k + 1
end
let runt_count = runts
let shortest_ns = shortest*1e9
let pdk_release_ns = rel_min*1e9
let pdk_release_max_ns = rel_max*1e9
let glitch_v = glitch

* ENTRY AND POWER
meas tran tpdr when v(pd)=$&vh rise=2
meas tran tcut when v(p1)=$&vh fall=1 from=$&tpdr
let pd_entry_ns = (tcut - tpdr)*1e9
meas tran isup avg i(vdd) from=400n to=700n
let power_uw = -isup*vd*1e6

echo "gap_ns = $&gap_ns"
echo "gap10_ns = $&gap10_ns"
echo "early_ns = $&early_ns"
echo "runt_count = $&runt_count"
echo "pulses_timed = $&pulses"
echo "shortest_pulse_ns = $&shortest_ns"
echo "pdk_release_ns = $&pdk_release_ns"
echo "pdk_release_max_ns = $&pdk_release_max_ns"
echo "glitch_v = $&glitch_v"
echo "edge_ps = $&edge_ps"
echo "clk_p1_rise_ns = $&clk_p1_rise_ns"
echo "clk_p1e_fall_ns = $&clk_p1e_fall_ns"
echo "clk_p1_fall_ns = $&clk_p1_fall_ns"
echo "clk_p2_rise_ns = $&clk_p2_rise_ns"
echo "clk_p2e_fall_ns = $&clk_p2e_fall_ns"
echo "clk_p2_fall_ns = $&clk_p2_fall_ns"
echo "strobe_skew_ns = $&strobe_skew_ns"
echo "complement_skew_ns = $&comp_skew_ns"
echo "pd_entry_ns = $&pd_entry_ns"
echo "power_uw = $&power_uw"
.endc
.end
