comparator threshold at +Vr/4 and decision time at 1 mV overdrive
.option num_threads=1

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrefp 0 0.97
Vrn vrefn 0 0.17

* PHASES, 10 MHz, SHAPED BY KIT BUFFERS
Vp1 p1i 0 pulse(0 {vdd} 1n 50p 50p 48.95n 100n)
Vp1b p1bi 0 pulse({vdd} 0 1n 50p 50p 48.95n 100n)
Vp1eb p1ebi 0 pulse({vdd} 0 1n 50p 50p 48.45n 100n)
Xb1 p1 p1i vdd 0 sg13g2_buf_4
Xb2 p1b p1bi vdd 0 sg13g2_buf_4
Xb4 p1eb p1ebi vdd 0 sg13g2_buf_4

* DIFFERENTIAL INPUT AT THE TRIP POINT, THEN 1 mV BELOW, ABOVE AND BELOW IT
* Each decision must flip the SR latch, so the sign alternates. The input moves while p1 is low.
.param trip=0.2 over=0
Vinp inp 0 pwl(0 {0.57+(trip-over)/2} 80n {0.57+(trip-over)/2} 81n {0.57+(trip+over)/2}
+ 180n {0.57+(trip+over)/2} 181n {0.57+(trip-over)/2})
Vinn inn 0 pwl(0 {0.57-(trip-over)/2} 80n {0.57-(trip-over)/2} 81n {0.57-(trip+over)/2}
+ 180n {0.57-(trip+over)/2} 181n {0.57-(trip-over)/2})

* DEVICE UNDER TEST, PLATE CONTROLS OF THE UPPER STAGE COMPARATOR
Xdut inp inn vrefp vrefn p1 p1b p1eb p1 p1b outp outn vdd 0 comparator
Clp outp 0 30f
Cln outn 0 30f

* TRIP POINT BY BISECTION OVER 150 TO 250 mV, ONE DECISION A RUN
.control
set low = 0.15
set high = 0.25
repeat 10
  let mid = ($low + $high)/2
  set middle = "$&mid"
  alterparam trip = $middle
  reset
  tran 20p 56n
  meas tran decided find v(outp) at=55n
  meas tran supply find v(vdd) at=55n
  if decided > supply/2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let mid = ($low + $high)/2
set middle = "$&mid"
alterparam trip = $middle
alterparam over = 1m
reset
tran 10p 300n
let od = v(outp)-v(outn)
let phase = v(p1)-v(vdd)/2
meas tran rise trig phase val=0 fall=2 targ od val=0 td=100n cross=1
meas tran fall trig phase val=0 fall=3 targ od val=0 td=200n cross=1
let decision = max(rise, fall)*1e9
let error = abs(mid - 0.2)*1e3
let threshold = mid*1e3
echo "threshold_mv = $&threshold"
echo "threshold_error_mv = $&error"
echo "decision_ns = $&decision"
.endc
.end
