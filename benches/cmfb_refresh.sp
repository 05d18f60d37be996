CMFB common-mode residue five clock periods after a 50 mV common-mode step, OTA as a bench model

.option num_threads=1

* SUPPLY AND REFERENCES
* vbias is the OTA replica level at typical (0.36 V fast_hot to 0.50 V slow_cold).
vsupply vdd 0 {vdd}
vvcm vcm 0 0.57
vvbias vbias 0 0.43

* PHASES
* 10 MS/s: p1 and p2 of 48 ns with 1 ns gaps, pd released at 100 ns.
vp1 p1 0 pulse(0 {vdd} 101n 0.2n 0.2n 47.8n 100n)
vp2 p2 0 pulse(0 {vdd} 150n 0.2n 0.2n 47.8n 100n)
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)

* OTA MODEL
* The output common mode falls 30 times as fast as cmfb rises above vbias, through 2 kOhm into
* 0.5 pF a side, about the stage-1 load. The outputs stand 0.4 V apart, a mid-range residue.
bcm cm_drive 0 v = max(0.1, min(1.1, 0.57 + 30*(v(vbias) - v(cmfb))))
bdrive_p drive_p 0 v = v(cm_drive) + 0.2
bdrive_n drive_n 0 v = v(cm_drive) - 0.2
routp drive_p outp 2k
routn drive_n outn 2k
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* CELL
xdut outp outn cmfb vcm vbias p1 p2 pd vdd 0 cmfb

* COMMON-MODE STEP
* 10 fC into cmfb in the middle of a p1 phase shifts the sense charge by 50 mV on 2 x 100 fF.
vstep step 0 pwl(0 0 1.025u 0 1.0252u 1)
cstep step cmfb 10f

.control
tran 0.1n 1.6u
let cm = 0.5*(v(outp) + v(outn))
meas tran cm_before find cm at=1.02u
meas tran cm_after find cm at=1.52u
meas tran cm_stepped find cm at=1.045u
let settled_mv = 1000*abs(cm_before - 0.57)
let step_mv = 1000*abs(cm_stepped - cm_before)
* The residue is taken from the settled level, which switch charge injection moves off vcm by a
* few mV (about 12 mV at the fast corners); settled_mv prints that offset.
let cm_error_mv = 1000*abs(cm_after - cm_before)
echo "settled_mv = $&settled_mv"
echo "step_mv = $&step_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
