OTA unit open-loop DC gain with each output 0.4 V from the common mode

.option num_threads=1

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref ib 0 5u
vcmi cmi 0 0.3

* DIFFERENTIAL INPUT FROM THE SERVO
ein_p inp cmi diff 0 0.5
ein_n inn cmi diff 0 -0.5

* CELL WITH AN IDEAL COMMON-MODE LOOP
* The loop gain of 10 holds the output common mode within a few mV of 0.57 V.
xdut inp inn outp outn cmfb ib vbias 0 0 vdd 0 ota
bcm cmfb 0 v = v(vbias) + 10*(0.5*(v(outp)+v(outn)) - 0.57)

* OUTPUT SERVO
* A gain of 100 on the output error sets the input difference, so the output difference
* follows vtarget within a few uV while the cell's own gain is read from the sweep.
vtarget target 0 0
bservo diff 0 v = 100*(v(target) - v(outp) + v(outn))

.control
* each sweep starts from the balanced point, where the operating point is easy to find
dc vtarget 0 0.81 0.005
let gain = deriv(v(outp) - v(outn)) / deriv(v(inp) - v(inn))
meas dc gain_mid find gain at=0.005
meas dc gain_hi find gain at=0.8
dc vtarget 0 -0.81 -0.005
let gain = deriv(v(outp) - v(outn)) / deriv(v(inp) - v(inn))
meas dc gain_lo find gain at=-0.8
let gain_db = db(min(dc1.gain_hi, dc2.gain_lo))
let hi_db = db(dc1.gain_hi)
let lo_db = db(dc2.gain_lo)
let mid_db = db(dc1.gain_mid)
echo "gain_db = $&gain_db"
echo "gain_hi_db = $&hi_db"
echo "gain_lo_db = $&lo_db"
echo "gain_mid_db = $&mid_db"
.endc

.end
