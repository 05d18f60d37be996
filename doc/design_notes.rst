Design notes
============

Each entry is a failure met while the first converter was built, with its cause and the fix. Figures
come from schematic simulations with the kit's models unless stated otherwise.

OTA and CMFB
------------

- **Loop bench showed a phase margin of -99 degrees.** The feedback capacitor returned each output to
  the input of the same sign. Each summing node now goes to the opposite input.
- **CMFB sensing fed back positively.** Driving the first-stage loads, or the tail directly, from the
  sensed output common mode closes a positive loop through the two stages. Half of the tail is now
  controlled through an NMOS and a PMOS mirror, which adds the missing inversion.
- **The common-mode return ratio started near -180 degrees.** The output common mode also reaches the
  inputs through Cf and the tail's output resistance. The margin is taken as 180 degrees less the
  wrapped phase at the crossing.
- **Open-loop gain was 54 dB with the cascoded load in triode** (first-stage output at 0.34 V). The
  input pair went to L = 0.5 um and the second-stage device to 6/0.35 um, with cascode and load at
  gm/ID 14 to 16.
- **A load reference of unequal finger width gave 19 % extra load current.** Mirror devices now use
  matched fingers.
- **Gain at +-0.4 V a side was 52.4 dB at slow_hot** because the PMOS output load entered triode near
  0.97 V. Running the PMOS mirrors at gm/ID 13 gave 52.8 dB.
- **Thick-oxide hold switches cannot pass VCM.** A thick-oxide transmission gate measures about
  5e8 ohm um at 0.56 V at slow_cold (``sizing/tables/switch_slow_cold.csv``). The CMFB therefore holds
  no charge through power-down. While pdk is high the outputs are parked at VCM, the cmfb node is tied
  to vbias and the refresh capacitors sit on VCM and vbias, so every capacitor is at its nominal charge
  once the bias has settled, before pdk falls. This also removes the dependence on a hold time.

Comparator and bootstrap
------------------------

- **Gates floated while the input transmission gates were still on at the decision.** The tail's
  common-mode kick relaxed through gates of unequal resistance and moved decisions by about 20 mV.
  The gates are now released on the early phase, and the transmission gates open and the plates are
  grounded on the sampling phase, so kickback never reaches the input.
- **The StrongARM fired while bottom and reference plates still moved**, shifting thresholds by 5 to
  30 mV. A slow firing inverter (L = 0.25 um) and wider plate drivers fixed it.
- **A PMOS-input StrongARM took 2.1 to 2.8 ns at slow_cold** with its gates near 0.5 V. The pair is
  now NMOS, with the gates reset to VDD and the plates switched to ground.
- **Threshold hysteresis of about 25 mV** came from the SR latch loading the StrongARM outputs
  unequally. Inverters now separate them.
- **Threshold sign by .if blocks failed under signoff**, whose cell processing pulled device lines out
  of the blocks and duplicated them. The sign is now set by wiring the reference plate drive (rp, rn).
- **Swapping VREFP and VREFN for the sign failed** because the PMOS driver cannot pass VREFN nor the
  NMOS VREFP. Replaced by the rp and rn control pins.
- **Bootstrap overstress**: the boost capacitor's bottom plate dips to -0.3 V while the gate charges,
  which put 1.64 V on two thin-oxide devices at fast_cold. They are thick-oxide now.
- **The threshold bench took 272 s a run.** A coarse then fine ramp and a transmission gate in place
  of the bootstrapped MDAC load brought it to about 50 s.

Bias and phases
---------------

- **The start-up leg stayed on**, because the pull-up out-pulled a quarter-size sense device. A
  0.15/20 um pull-up and a full-unit sense device fixed it.
- **Bias current moved 7 % over 1.14 to 1.32 V** from drain-induced barrier lowering in the degenerated
  NMOS. Cascoding the pair brought it to 0.9 %.
- **Start-up took 253 ns**, from 1.7 pF of long PMOS gates settling after an overshoot. Shorter core
  devices brought it to 75 to 113 ns.
- **The output mirror gave 4.34:1** with the diode and the outputs at different drain voltages. A
  stacked-diode cascode mirror gives 3.98 to 4.01.
- **Power-down leakage of the bias was 465 nA at fast_hot**, from long low-voltage NMOS. vcmi now
  floats in power-down and the sense device opens through a short switch (238 nA).
- **adc_bridge passed an unknown level** when its two thresholds differed, and Icarus counted 0 to x
  and x to 1 as two edges. Both thresholds are now at VDD/2.
- **Icarus saw no reset when rst_n was low at time zero.** Benches drive rst_n high, low and high.
- **The operating point failed at slow_cold** in the phases bench and silently became a transient. The
  phases bench now ramps the supply with PD high.

Converter runs
--------------

- **Settling deck clock had repeated PWL points.** Times rounded to four digits merged the two points of
  an edge. Times are now written to 10 ps.
- **Two stages simulated at about 10 CPU-minutes a microsecond** with reltol = 1e-4, and their
  operating point alone took 78 s. With reltol = 1e-3 the transient ran 1.7 times faster and the
  operating point 7 times faster. Converter runs (tran64, convert, wake and the stage runs that give
  the weights) use reltol = 1e-3. The settle and loop benches keep the configuration's 1e-4.
- **Most time points came from the step limit**, not from the edges: with ``tran 0.5n`` ngspice never
  stepped more than 0.5 ns, which gave 200 of the 300 points of a period. Converter runs now limit the
  step to 20 ns and leave the rest to the truncation error.
- **Matrix factoring took half of the whole converter's time** (10451 equations, 81 s of 175 s for
  200 ns with the default solver). KLU factors it in a tenth of that, but its operating point failed
  with every gmin and source step while PD was low. With PD held high at the operating point and
  released at 5 ns, KLU converges, and the transient ran twice as fast. Every converter run starts so.
- **The converter never ran with the trtol we set.** ngspice lowers trtol to 1 for the whole circuit
  once it holds an XSPICE device, and its log says so in one line ("Reducing trtol to 1 for xspice 'A'
  devices"). Our converter decks hold the d_cosim logic and its bridges, so every run used trtol = 1,
  and about 87 % of the accepted and nearly all rejected points fell in the 5 ns after each CLK edge,
  set by truncation error in the phase generator (raising itl4 from 10 to 30 changed nothing). The
  converter decks now say ``set xtrtol=7``. A trtol of 30 stopped converter runs and a stage run with
  "timestep too small" and missed the tolerance check below, so every converter and stage deck now
  keeps SPICE's default of 7. CLK, PD and logic pin edges went from 100 ps to 300 ps.
- **Tolerance check.** A 12-period converter run at typical with reltol = 1e-3 and trtol 7 was
  compared with the same deck at the settle bench's reltol = 1e-4 (default solver, because KLU's
  operating point fails there at reltol = 1e-4). The stage-1 to stage-3 residues of samples 5 to 10
  agree within 0.12 LSB at the input, and the three decodable codes are equal. With trtol 30 the
  residues differed by 0.48 LSB and two of three codes by 1 LSB.
- **Logic inside the analog blocks** was cut where a leaner circuit does the same job: 8-device static
  latches for q, SEL and POL in place of sg13g2_dlhq_1, a pab-gated decode in mdac_cal and mdac, the
  share control of the CMFB from p2 alone (every phase is low while pd is high), 20-device
  flip-flops and 4-device delay cells in the phase generator. Every analog switch and capacitor is as
  before. The stage runs' gains agree within 0.054 % and the 24 fragment shifts within 0.22 mV, the
  decode matches the encoder's rule for all 64 input combinations at tt, ss hot, ss cold and ff cold,
  and the phase gaps moved by 4 to 60 ps at the five corners.
- **The first two-inverter delay cell ran slow.** A long NMOS in its first inverter also slowed the
  edge that sets the delay, so the cell was about 30 ps slow at typical and 16 % fast at ss and
  -20 C against the kit delay pair, which widened the gap by 56 ps. The first inverter now has a
  1.22 um PMOS and a 0.5 um NMOS, within -7 % to +10 % of the kit pair at the corners.
- **The new flip-flops load the shared ck and ckb**, which puts CLK to phase 25 to 75 ps later than
  with the kit flip-flops. We kept it rather than give each flip-flop its own clock buffers. Since
  ck lags ckb by one inverter, both PMOS pass gates conduct briefly after each rising edge; the path
  to the next flip-flop is three stages, and release timing is unchanged at the five corners, but
  that race was not stressed on its own.

- **Gear integration cost a third more iterations than the trapezoidal rule.** With convert, wake
  and tran64 at every corner, the CI run on commit 056010b took about 78 minutes. We ran the convert
  deck of that run at typical (extracted stage-1 OTA, CMFB, MDAC and bootstrap switch, with the
  1 Tohm shunt) three ways, each as one ngspice run:

  .. list-table::
     :header-rows: 1

     * - integration
       - accepted points
       - rejected points
       - Newton iterations
       - CPU seconds
       - max_error_lsb
     * - gear, reltol 1e-4 (reference)
       - 17446
       - 6718
       - 88368
       - 2299
       - 0.721
     * - gear, reltol 1e-3 (as before)
       - 7020
       - 2322
       - 38816
       - 1167
       - 0.626
     * - trapezoidal, reltol 1e-3
       - 4363
       - 1126
       - 25553
       - 767
       - 0.585

  Against the reference, gear at 1e-3 and the trapezoidal rule each give 15 of the 16 codes exactly
  and one code 1 LSB apart, a different sample in each. Gear at 1e-3 with an abstol
  of 1e-9 took 38297 iterations and gave the same codes as without it. Converter decks now integrate with the trapezoidal
  rule. The stage decks that give the weights keep gear. The wake bench at typical on the
  trapezoidal rule (run of the bench alone, same cells) gave the same figures as CI run 2 with gear:
  no code error, wake-up in 0.431 us, and 0.232 and 1.823 uA of power-down current against 0.226
  and 1.790 uA. Its two converter runs took 695 and 747 CPU-seconds against 1114 and 1217. The entry
  charge of the 1 ms run moved from 14.58 to 11.82 pC, which is now equal to the 2 us run's.
  CPU seconds moved by up to a quarter with the machine's load, so the iteration counts are the
  figures to compare.
- **CI run on commit 52f789e: two converter-bench runs stopped on "timestep too small".** The
  stage-3 deck at fast_cold stopped at 5.6 ns, as PD was released, with the trouble at vdd; the
  stage decks fed vdd and the references through their source resistances alone, while in the
  macro they carry 43 pF and 22 pF of decoupling. The stage decks now hold the macro's decoupling
  (``bench.decoupling``, checked against ``circuits/arrpipe.spice`` by a test), and that deck and the
  stage decks at typical and slow_cold then ran through. The convert deck at fast_hot stopped at
  2.7 ns with PD still high. Its operating point had warned of a singular matrix at the latch of a
  stage-1 comparator: the comparators evaluate while PD is high, so that operating point balances
  all 19 latches, and they all resolve together in the first nanoseconds. With ``.ic`` lines that
  start every latch resolved, the same deck ran past that point. A comparator held in reset during
  power-down would remove the balanced state in the circuit itself; it is not built.
- **With KLU and the 1 Tohm shunt the stage-2 deck stopped at typical.** After the comparators
  were taken from their extraction and the OTA gained its power-down pull-up (below), the stage-2
  deck warned of a singular matrix at node xphases.hold from its first time step and stopped with
  "timestep too small" at 72 ns. The same deck ran through with the schematic comparators, with the
  OTA before the pull-up, without the shunt, or without KLU, so the failure is numerical. Without
  the shunt the stage decks have no operating point at slow_cold (CI run on commit 056010b), so
  they now keep the shunt and use the default solver: the stage-2 deck at typical and the three
  stage decks at slow_cold then ran through, and the stage-2 gain agreed with the run without the
  shunt to 1e-5. The same deck on the trapezoidal rule gave a gain of 1.9826 against 1.9941, and the
  stage-1 deck on it stopped with "timestep too small" at 5.7 ns, so the stage decks stay on gear.
  These were the stage decks of a convert run alone on the files of commit 3582dc9 (extracted drawn
  cells), run by hand with one option changed at a time.
- **Every converter bench repeated the same stage runs.** tran64, convert and wake each ran the
  three stage decks at their corner, eleven sets of about 550 CPU-seconds in a CI run. The decks are
  identical apart from the paths of the models and cells, so a bench now keys each stage deck by
  what ngspice reads (every include expanded, comments dropped) and reuses a finished run of another
  bench at the same corner, or waits for it under a lock (``bench.run_shared``). Five sets remain.
- The drawn cells' own configurations took 478 s one after another (mdac_s1 189 s, the comparators
  113 and 115 s). ``make signoff`` now runs them beside the converter's configuration, whose first
  benches leave three cores idle.

Simulation cost of the whole converter at typical, from `.option acct` and `rusage all` in two runs of
12 and 20 periods of the tran64 deck (PD released at 5 ns, every stage converting in the last eight
periods, which are the ones counted):

.. list-table::
   :header-rows: 1

   * - circuit
     - MOS devices
     - accepted points a period
     - rejected points a period
     - iterations a point
     - CPU-min a simulated us
   * - first circuit, trtol 1 under XSPICE
     - 2796
     - 588
     - 242
     - 3.6
     - 14.1
   * - lean logic, trtol 7, OTA reset
     - 2468
     - 251
     - 86
     - 4.1
     - 5.9

In CI, tran64 converts four segments of 27 periods and runs the three stage decks, four ngspice runs
at a time. In two CI runs its segments took 3379 and 2935 CPU-seconds (5.2 and 4.5 CPU-minutes a
simulated microsecond over whole runs, operating point and warm-up included), its stage runs 431 and
556 CPU-seconds, and the bench about 21 minutes of wall time. The whole CI run took 31 minutes. It gave 61.1 dB SNDR and 69.0 dB SFDR at typical, with stage gains 1.989,
1.991 and 1.990.

The machine was shared with other runs during both, so the CPU figures can be a few percent off;
the point and iteration counts are exact for these decks. The OTA's power-down clamps came after
these runs and bring the converter to 2508 devices (2516 with the OTA's control pull-up), which
are static while PD is low.

Start-up and power-down
-----------------------

- **Each residue remembered about 1.7 % of the previous one.** The settle bench's first sample of a
  new input settled flat to a value 20 to 23 mV away from the next sample of the same input, while
  the first of its four cases (same input before) settled to 0.05 mV. A short deck at typical with
  zero-volt sources in the OTA input leads and in the top-plate switches showed that the summing
  nodes gain or lose no charge through the switches (below 0.3 fC), but that the charge taken by the
  OTA gates over the amplification phase differs by 3.4 fC a side between the two samples. The OTA
  is not reset in sampling, so x1p and x1n still hold about 0.18 V of the previous residue when the
  top plates open, and the input pair's gate-drain charge, which the open top plates freeze on the
  summing nodes, carries that state into the next residue. The OTA now has a reset pin, and an NMOS
  switch shorts x1p to x1n for the whole sampling phase (it opens with ps, 0.5 ns after the top
  plates). In the same short deck the memory fell from 23.2 mV to 0.04 mV, and the stage-1 gain
  measured by the stage runs went from 2.019 to 1.990, because the memory had acted as extra gain
  while the input stood still.
- **The first samples of a converter run were off by up to 66 LSB** and the error shrank by only about
  three times a period, so the second tran64 segment still had 3.5 LSB in its first judged sample.
  Saving vcmi, the CMFB node and the output common mode showed three causes. vcmi floated in
  power-down, started near 0.66 V and was pulled down by a 10 uA sink into 10.8 pF, about five
  periods. The OTA's tail leaked into x1p and x1n with the bias off, which turned the output NMOS fully
  on against the CMFB's parking switches, so the sense capacitors kept a wrong charge (and the OTAs
  drew about 8.7 mA from VCM in power-down at typical). A refresh to hold ratio of 1/2 then removed
  the common-mode error by only a third a period. Now vcmi is grounded in power-down with the
  follower's drain opened, the follower and sink run at 40 uA, the OTA pulls its PMOS mirror gates to
  VDD and x1 to ground while PD is high, and the refresh capacitors are 100 fF (ratio 1). vcmi is at
  0.305 V 150 ns after release. The outputs still leave the parking at about 0.4 V common mode,
  because the running OTA out-pulls the 2 kohm parking switches while pdk is high, and that error now
  halves each period. tran64 waits seven periods before its first judged sample.
- **Power-down current was 9.19 uA at fast_hot** (wake bench, extracted stage-1 cells), against 0.23
  to 0.51 uA at the other corners run. It is spread over many devices, and each of them leaks as
  the kit's models predict. A scratch deck of the whole converter with PD high and CLK stopped, and a
  0 V source in the supply and VCM feed of every block, gave the split below at fast_hot (operating
  point with PD high, extracted stage-1 cells, comparator supplies from the same deck with their
  latches held resolved). It adds up to 8.8 uA, while the wake bench gives 7.23 uA from VDD and
  1.96 uA from VCM over its last 100 us.

  ================================  ==========  ===========================================
  block                             current     devices
  ================================  ==========  ===========================================
  phases, from VDD                  3.82 uA     output devices of the four phase drivers and
                                                the two strobe drivers (2.84 uA)
  OTAs, from VCM                    1.72 uA     output NMOS (XN2, XN3) with the gate at 0 V
                                                and the parked output at 0.57 V
  OTAs, from VDD                    1.37 uA     XNX mirrored by XPD into XPT, output PMOS
  comparators and flash, from VDD   0.74 uA     minimum-length logic of 19 comparators
  MDACs, bias, CMFBs, bootstraps    0.85 uA     fragment logic, bias core MN2 stack (137 nA)
  comparator inputs, from VCM       0.24 uA     input transmission gates of the next stage
  ================================  ==========  ===========================================

  At ff and 85 C a 1 um lv NMOS with VDD across it and its gate at 0 V leaks 1.9 nA at L = 0.13 um
  and 13 nA at L = 0.5 um, because the threshold falls with length. A minimum-length PMOS leaks
  4.3 nA. These are 50 to 90 times the typical values and about 20 times the slow_hot ones, which
  is the ratio the wake bench shows, so nothing beyond subthreshold leakage is needed to explain it.
  Gate and junction leakage are below 0.3 uA in all.
- **The OTA tail mirror was left half on in power-down.** The CMFB ties cmfb to vbias, which sits at
  18 mV, so XNX leaks about 22 nA a unit into the diode XPD. That holds control 0.12 V below VDD, and
  XPT copies the leakage 1.5 times into the tail, from where it flows through the input pair and the
  x1 pull-downs. A 1/0.13 um PMOS from control to VDD, driven by pdb like XPU, cut the OTA supply
  from 338 to 209 nA in stage 1 and from 127 to 70 nA in a unit OTA, 0.58 uA for the converter at
  fast_hot and 0.03 uA at typical (same deck, extracted OTA netlist with the device added). The
  device (XPX) is now drawn in the free gap right of XPR, and pdb reaches its gate on Metal4 over
  the ib wire, away from the inputs. A scratch operating point at fast_hot with PD
  high, one extracted unit OTA with the extracted CMFB, inputs at 0 V and VCM at 0.57 V gave 64 nA
  from the OTA's supply against 121 nA with the cell as drawn before, with control at VDD instead
  of 0.14 V below it and the tail at 12 mV instead of 84 mV. The pdb wire puts 1.6 fF on control,
  and the loop bench at typical (extracted OTA and CMFB) gave common-mode margins of 73.98 and
  66.82 degrees for stage 1 and the unit OTA against 74.38 and 67.25 degrees before. The
  differential margins (80.98 and 69.56 degrees), the ota_gain figures at typical (62.05 dB at mid
  swing, 55.72 dB at +-0.4 V) and the unit cell's 54.8 dB at slow_hot are unchanged.
- **The remaining leakage needs power gating.** The phase and strobe drivers hold 96 um minimum-length
  PMOS off against VDD (0.34 uA each at fast_hot) and 48 um NMOS off against the high complements
  (0.11 uA each), and the OTA output NMOS hold the parked outputs against ground (66 nA a side a unit).
  Without the OTA fix the analog total is about 9 uA, and with it about 8.6 uA, so the 5 uA budget
  at ff, 1.32 V and 85 C needs a switched supply for the phase drivers (or long or thick-oxide
  output devices) and a series device under the OTA output stage. Neither is built.

Drawn stage-1 core
------------------

Each drawn cell is a gdstk script under ``layout/`` that places the kit's PCells (made one at a time
by KLayout) and kit standard cells and draws its own wires. ``make layout`` writes the GDS into
``build/gds`` and a picture into ``doc``. Each cell has a configuration of kind analog under
``signoff/`` with one row of its own, and ``signoff/arrpipe.toml`` simulates its capacitance-only
extraction wherever the cell is instantiated. Figures below are from ``signoff run`` on each cell's
configuration (extracted layout) unless stated otherwise.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - extracted wiring
     - row (limit)
     - worst corner
   * - ota (unit, stage 1 places four)
     - 54.0 x 23.1 um
     - 96 fF
     - ota.gain_db, outputs 0.4 V from the common mode (>= 52 dB)
     - 54.8 dB at slow_hot
   * - cmfb
     - 36.4 x 42.4 um
     - 90 fF
     - cmfb.cm_error_mv, rest of a 50 mV step after five periods (<= 10 mV)
     - 1.46 mV at fast_hot
   * - mdac_s1
     - 128.8 x 117.0 um
     - 42 fF a summing node
     - mdac_s1.gain with an ideal amplifier (1.92 to 2.08)
     - 1.99957 at fast_cold and fast_hot
   * - comparator (every stage)
     - 25.6 x 40.4 um
     - 161 fF
     - comparator_threshold.threshold_error_mv at +Vr/4 (<= 10 mV)
     - 3.66 mV at typical, slow_hot and fast_hot
   * - comparator_half (flash at Vr/2)
     - 25.6 x 40.4 um
     - 162 fF
     - comparator_half_threshold.threshold_error_mv (<= 10 mV)
     - 5.81 mV at fast_cold
   * - bootstrap_s1
     - 12.8 x 32.3 um
     - 31 fF
     - bootstrap_s1_tracking.track_residue_mv after a gain and delay fit (<= 0.12 mV rms)
     - 0.088 mV at slow_cold

- **OTA unit.** The cell is mirror-symmetric about its centre line. The input pair is one ten-finger
  row, dummy-A-A-B-B-B-B-A-A-dummy, so XI1 and XI2 share a centroid (the pair went from one finger to
  ``ng=4`` for that). The loads XL1, XL2 and their reference share a centroid in a row of nine
  single-finger devices, and the PMOS mirrors run 14 fingers a side with a dummy at each end. The
  load-row dummies first showed up in LVS as an extra device, because LVS drops only devices shorted
  on every terminal; their gates now go to vss. The first extraction had 2.6 fF more on x1p than on
  x1n, from inp running beside x1p and the ncasc column beside x1p only. inp now climbs over the pair
  and ncasc and nbias have twins beside x1n, which leaves 0.15 fF between x1p and x1n.
- **CMFB.** Eleven transmission-gate columns, each NMOS under its PMOS, mirrored about the cmfb
  parking switch on the centre line, with the four capacitors in a 2 x 2 array above them. The
  settled output common mode sits 11 to 13 mV above VCM at the fast corners (schematic too), most
  likely switch charge at the end of share. It is printed, not judged, because the refresh removes a
  step and the OTA and MDAC benches take the level as it is.
- **Stage-1 MDAC.** The 16 active units sit in two rows of eight inside a ring of 24 dummies, P row
  below N row, mirrored about the summing-node channel. Each row reads fragment, Cf, fragment, Cf, Cf,
  fragment, Cf, fragment, so the four Cf units and the four fragments of a side share one centroid
  and a linear gradient leaves the stage gain unchanged. The summing nodes run on TopMetal1 over a
  grounded Metal5 shield with a grounded track between them and leave next to the top-plate switches.
  The first extraction had 32 fF between cfp and cfn, 33 fF between outp and outn and 9.3 fF between
  the summing nodes, from long port tracks packed side by side. The long analog tracks now run at
  double pitch with grounded tracks between P and N, which brought these to 12, below 1 and 0.15 fF.
  The first LVS found 237 nets against 129, because no Via1 was drawn on the kit cells' Metal1 pins
  and a missing fill cell cut a vdd rail.
- **Comparator.** Four device rows, mirror-symmetric about the centre line, with the tail and the
  firing inverter on it and the input and reference capacitors above. comparator_half is the same
  drawing with two reference units. The first extraction put the +Vr/4 threshold at 224 mV, because
  a threshold of Vr/4 is a capacitor ratio of 1/8 and each fF between gp and the reference plate
  moves it by about 68 mV; the reference trunk ran 0.3 um from gp (2.8 fF). The reference units moved
  to the outer end, the top plate reaches them over their own width only, and fixed tracks separate
  nets that swing apart on the sampling edge, which leaves 0.23 fF and a 203.7 mV threshold. The
  first extraction also had 8.4 mV of offset from a latch cross-over on two tracks with different
  neighbours and a one-finger firing inverter; the cross-over has its own band and the firing
  devices are folded about a centre strip (offset now -0.6 to -1.1 mV). Decision time at 1 mV grew
  from 0.70 ns in the schematic to 1.05 ns at typical and 1.60 ns at slow_cold, within the 3 ns that
  the timing plan gives the decision.
- **The extracted comparator seemed to collapse the loop margins of stages 1 and 2.** With it in the
  sampling stage-2 load, the stage-1 loop of the stage-cell loop bench at typical crossed at 135 MHz
  with 40.5 degrees, against 61 MHz and 71.4 degrees with the schematic comparator, and stage 2 fell
  from 65.6 to 50.5 degrees. The comparator itself is not the cause. The kit's cap_cmim declares no
  ``m`` parameter, and ngspice then passes a subcircuit multiplier into a nested cap_cmim only when
  some line of the deck, even inside a subcircuit that is never instantiated, calls cap_cmim with
  ``m``. In that bench the only such line was the comparator schematic's input capacitor (m=8). The
  extraction lists the eight units one by one, so with it the Miller capacitors of the stage-1 OTA
  (m=4) and of the load's OTA (m=2) stayed at one unit, 110 fF instead of 439 and 219 fF, as the
  device listing of the run shows. A deck with one cap_cmim in a subcircuit called with m=4 gives
  110 fF alone and 439 fF once any cap_cmim line with ``m`` is read. MOS devices and rppd declare
  ``m`` and scale in both cases.
- The extracted comparator loads the stage-1 output slightly more, not less: 724 fF a side at 1 MHz
  against 701 fF with the schematic (load current through zero-volt probes in the loop deck). With a
  never-instantiated cap_cmim line with ``m`` added to the deck, the extracted comparator gives 71.2
  degrees at 61.2 MHz in stage 1 (common mode 71.6 degrees), against 71.4 degrees at 61.3 MHz with
  the schematic comparator (typical, the bench's cells with the extracted OTA, CMFB, stage-1 MDAC
  and stage-1 bootstrap switch). The stage-2 deck gave no margin, because its operating point was
  not found at typical (see Loop bench on the stage cells), but its device listing shows the same
  fault: both OTAs (m=2) reach their Miller capacitors with m=2 when the comparator schematic or the
  added line is read, and with m=1 otherwise.
- The converter decks read ``circuits/arrpipe.spice``, whose decoupling capacitors carry ``m``, and
  the loop, OTA gain and settling benches have capacitor lines with ``m`` of their own, so only the
  stage-cell loop bench depended on the comparator schematic. Its deck now reads the converter's top
  level as the converter decks do, and the converter configuration simulates both comparators from
  their extraction. The thresholds bench at typical gave 9.4 to 14.4 mV with the extracted
  comparator against 5.4 to 13.4 mV from the schematic (runs of the bench alone, three and four
  mismatch samples).
- **Stage-1 bootstrap switch.** Four 2 um fingers in a thin-oxide row, the thick-oxide devices under
  one ThickGateOx shape, and the 11.3 um boost capacitor above. The first layout doubled the tracking
  residue at slow_cold (0.057 to 0.106 mV rms), because the boosted gate had 1.9 fF to a vdd trunk
  and 0.9 fF to clkb; the gate and boost trunks now run beside nets that follow the input (0.088 mV).
- **The schematic wire loads were two to three times low.** The MDAC extraction gives 42 fF on a
  summing node (16 fF estimated), about 20 fF on a fragment bottom plate (8 fF), 83 fF on the Cf
  group (32 fF) and 45 to 51 fF on the outputs (20 fF). Stages 2 and 3 still use the estimates.
- **Two planted faults guard the drawing.** ``tests/faults/ota_small_miller.patch`` shrinks the
  Miller capacitors in the schematic and the layout script alike, and the loop bench's phase margin
  catches it on the extraction. ``tests/faults/mdac_s1_reference_gate.patch`` drives every N-plate
  reference switch from the down level, a copied line, and LVS in ``signoff/mdac_s1.toml`` catches it.

Loop bench on the stage cells
-----------------------------

The loop bench of the converter configuration (``arrpipe/loop_bench.py``) breaks the loops of stages 1, 2
and 4 on their own cells: the MDAC (mdac_s1, mdac_cal and mdac), the bootstrap switches, the OTA at
four, two and one units, the CMFB and the bias block, with the next stage sampling as load and the
phases held in amplification. Each stage is its own deck, and the three run one after another. The
bench prints each margin under pm_deg and cm_pm_deg, and stage 4 gives the unit OTA's margins.

With the phases held, several nodes are left to capacitors or to a latch. The bench gives each its
level in operation through a 1 GH choke from a bench source. The chokes close at DC only, so the
margins do not see them.

.. list-table::
   :header-rows: 1

   * - node
     - level at DC
   * - summing nodes of the stage
     - vcmi less or plus a quarter of the output difference
   * - cmfb node of the stage and of the load
     - vbias plus the output common mode less vcm, the refresh's steady state
   * - sampling plates of each fragment (shorted by the zero level)
     - vcm, the sampled common mode
   * - boost nodes of the load's bootstrap switches
     - input plus VDD
   * - q, SEL and polarity latches of mdac_s1 and mdac_cal
     - low, as sampled
   * - decisions of the load's comparators (dh, dl)
     - low

Each stage runs two decks. The first finds the operating point at 85 C, or at the first whole 5 C
step above it, where gmin stepping converges at every corner, and follows it down to the corner's
temperature with a DC sweep of temperature in 5 C steps. Its first Newton attempt never converged,
so it goes straight to gmin stepping (``noopiter``). The second deck holds the AC analyses, with a
``.nodeset`` on every node from the sweep's last point. Every analysis repeats the operating point,
and from these nodesets each one converges by Newton iterations alone. The AC analyses run at 20
points a decade. A deck that is not done in 300 s is stopped, and an operating point from the
transient fallback in either deck fails the bench.

Margins from the extracted OTA, CMFB, mdac_s1 and bootstrap_s1, the other cells from their
schematics (``signoff sim`` of the bench, then named loop_cells in a configuration of its own, one
corner a run):

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 pm / cm_pm (deg)
     - stage 2 pm / cm_pm (deg)
     - stage 4 pm / cm_pm (deg)
     - CPU-s (stages 1, 2, 4)
   * - typical
     - 69.85 / 70.96
     - 63.18 / 64.68
     - 60.67 / 62.12
     - 33, 11, 6
   * - fast_cold
     - 70.38 / 68.92
     - 63.61 / 61.90
     - 60.97 / 58.70
     - 34, 15, 7
   * - fast_hot
     - 66.94 / 68.75
     - 60.32 / 61.59
     - 57.90 / 58.37
     - 28, 11, 7
   * - slow_hot
     - 69.05 / 72.31
     - 62.48 / 66.53
     - 60.05 / 64.40
     - 33, 12, 7
   * - slow_cold
     - 71.59 / 72.76
     - 65.38 / 67.42
     - 62.62 / 65.46
     - 36, 15, 7

The bench reads the converter's top level and simulates the comparators from their extraction. At
slow_hot, the bench with gmin stepping in every analysis, as before the temperature sweep, gave the
same margins to 0.01 degree. The figures above are 0.2 to 1.1 degree below those of the earlier
table, which was run with the comparator schematics and without the top level. With every choke at
10 GH the margins were the same to 0.01 degree, and so was the low-frequency loop gain, at typical
in the earlier run and at slow_cold with the temperature sweep.

- **The three loops in one deck had no operating point.** The chokes had tied the summing nodes to
  vcmi, which left the OTA open-loop at DC with about 60 dB of gain. The summing nodes now follow the
  output difference as above, and each stage is its own deck.
- **The operating point was not defined with the phases held.** Besides the summing nodes and the
  stage's cmfb node, which had chokes, the load's cmfb node, the load's boost nodes and the stage's
  sampling plates had no DC path. We found them by comparing the operating point with and without a
  1 Gohm shunt on every node (stage 1, typical): the load's outputs sat at 8 mV, its boosted gates
  at 1.17 V instead of 1.74 V, and the plates at 0.63 V. Only nodes inside series stacks of off
  devices moved besides these, and those have a path through the off channels. The chokes in the
  table fix the levels, and the retry from a start-up transient with its ``.nodeset`` is removed.
  The margins at typical moved from 71.4, 65.6 and 63.0 degrees to the figures above.
- **At slow_cold gmin and source stepping found no operating point.** Dynamic and true gmin
  stepping failed in the stage-1 deck, then source stepping, and the transient fallback gave a state
  that breaks the chokes (summing nodes at 0.54 V). Taking parts out of the deck located two causes.
  The four latches of the MDAC made gmin stepping fail on their own, and holding them converged the
  stage with its cmfb node tied to vbias in 1.7 CPU-seconds. With the latches held, the
  refresh-level servo on the cmfb node still made gmin stepping fail, also at half its gain or
  limited by a tanh. A DC sweep of the cmfb node shows why: with the summing nodes at vcmi, the
  output common mode falls from 1.14 V to 7 mV while the cmfb node rises from 0.44 to 0.47 V, and
  the servo closes that characteristic with unity gain. A 1 Tohm shunt on every node, KLU,
  reltol=1e-3 and larger iteration limits did not help. Source stepping with ``gshunt=1e-12`` found
  the operating point of the bias block, OTA and CMFB alone (outputs at 0.542 V, cmfb node at
  0.452 V) but not of the whole deck. With the deck as it now stands (converter top level read,
  comparators from their extraction), the stage-1 deck also failed with its cmfb node servoed to
  vbias alone, and was stopped after 300 s.

  The operating point itself is well behaved. A DC sweep of temperature on the slow_cold models,
  from gmin stepping at 125 C down to -20 C in 5 C steps, stays on one smooth branch. The outputs go
  from 0.550 to 0.542 V, the cmfb node from 0.419 to 0.452 V and vbias from 0.439 to 0.480 V, and
  the bias core runs at every point (stage 1, 19 CPU-seconds for the sweep). Only the homotopies at
  -20 C lose it, and we did not find which part they lose. The bench now takes every stage's
  operating point from such a sweep, as described above. With the sweep started at 125 C instead of
  85 C, the stage-1 margins at slow_cold were the same to 0.01 degree.

Converter benches at every corner
---------------------------------

tran64, convert and wake are command benches of ``signoff/arrpipe.toml``. Each runs its converter
decks and the three stage runs that give its weights at most four at a time, longest first, and
takes a stage run that another bench at the same corner has made instead of repeating it.

- **convert missed 2 LSB by a fixed sampling delay.** Its first run at typical gave 6.0 LSB against
  a sine fitted in gain and offset at the p1e crossings, but 0.61 LSB against a three-parameter fit
  (amplitude, phase and offset at the known frequency). The fitted sampling instant lies 0.60 ns
  before the p1e crossing, because the top-plate switches open when pse passes about 0.75 V on its
  way down, not at mid-supply. A constant delay is not a code error, so max_error_lsb takes the
  three-parameter fit and the bench prints the delay and the fixed-phase figure beside it. convert
  now waits seven periods before its first judged sample, as tran64 does. Power at typical was
  1.85 mW (pin buffers 0.6 uW of it).
- **The wake bench's 1 ms run stopped with "timestep too small" just after release.** PWL times were
  written with six significant digits, which is 1 ns at 1 ms, so the 300 ps CLK and PD edges after
  the quiet interval collapsed to steps. Times are now written with ten digits.
- **The 2 us power-down judged only three codes.** The run converts 1.4 us after release, and the
  bench kept codes only up to 5.5 periods before the end, while the flash decides a sample 4.25
  periods after its edge. The bench now reads codes up to 4.5 periods before the end, which gives four
  or more judged codes after each release.
- At typical (schematic, first run of the bench alone) the woken codes were within 0.25 LSB of the
  settled code after both releases, the circuit woke in 0.33 us (long) and 0.28 us (short), and the
  analog power-down current was 0.23 uA over the last 100 us of the 1 ms power-down and 1.77 uA over
  the last 1 us of the 2 us one, with 14.2 pC and 11.5 pC drawn at entry. The quiet interval took
  almost no time points (8042 accepted points for the whole 1 ms run against about 251 a converting
  period), and each run took about 15 CPU-minutes.
- **The extraction slows the converter by about a quarter.** In the CI run on commit 056010b each
  32-period wake run took 1114 to 1287 CPU-seconds (5.8 to 6.7 CPU-minutes a simulated microsecond)
  with the OTA, CMFB, stage-1 MDAC and bootstrap switch extracted, against 894 to 970 CPU-seconds
  from the schematic at typical; the stage runs took 521 to 548 CPU-seconds a corner. With convert
  and wake at five corners the CI run took longer than 75 minutes.
- **The whole converter had no operating point at slow_cold with the extracted stage-1 cells.** In
  the CI run on commit 056010b the convert and wake decks at slow_cold failed every homotopy with PD
  high and KLU, and the transient fallback stopped with "timestep too small", so both benches gave no
  value there. An operating-point deck made from that convert deck failed the same way, and converged
  by dynamic gmin stepping in 13 s once ``.option rshunt=1e12`` was added, as in the settle deck. The
  converter and stage decks now carry the shunt. convert at slow_cold then gave 0.518 LSB and 1.42 mW
  (run of the bench alone on commit 3656b7e, extracted stage-1 OTA, CMFB, MDAC and bootstrap switch,
  the rest from schematics), 6.23 CPU-minutes a simulated microsecond.
- **The analog power-down current misses at fast_hot.** The same run gave 9.19 uA over the last
  100 us of the 1 ms power-down and 10.64 uA over the last 1 us of the 2 us one at fast_hot, against
  0.23 to 0.51 uA (1 ms) at typical, slow_hot and fast_cold. The leaking devices are not found yet.
- The comparators sit in their evaluation state while PD is high, and at the whole converter's
  PD-high operating point every latch is metastable with both outputs near 0.52 V, which draws about
  1.5 mA. In the wake runs they enter power-down from a resolved decision, and a resolved StrongARM
  has no static path, so the power-down current above holds no current of theirs. They are not held
  in reset, which leaves the metastable operating point to the benches that start with PD high.

- **CI run on commit 96499f3.** Green, with SIGNOFF OPEN for the converter and SIGNOFF PASS for every
  drawn cell, in 4140 s for ``make check`` (69 minutes with the installs, 31600 CPU-seconds on 8
  cores). The deck benches and the drawn cells' configurations took the first 19 minutes; the eleven
  converter-bench runs then ran side by side, 19 ngspice runs at once at the peak.

  .. list-table::
     :header-rows: 1

     * - bench, corner
       - converter runs (CPU-s)
       - stage runs (CPU-s)
     * - wake, five corners
       - 965 to 1013 (1 ms run), 1020 to 1084 (2 us run)
       - 533 to 588
     * - convert, five corners
       - 876 to 920
       - 203 to 232 (the rest taken from wake)
     * - tran64, typical
       - 3254 for four segments (5.0 CPU-minutes a simulated microsecond)
       - 0 (taken from wake)

  tran64 gave 59.43 dB SNDR and 65.5 dB SFDR, against 60.95 and 69.0 dB in the CI run on commit
  056010b. Between the two the converter decks moved to the trapezoidal rule and the comparators
  and the OTA's power-down pull-up came in from their extraction; the runs do not separate which
  change cost the 1.5 dB. convert gave 0.35 to 0.66 LSB and wake 0 to 0.25 LSB over the five
  corners.
- **The entry charge of the 1 ms run is not reliable on the trapezoidal rule.** It came out between
  -29.5 and 137.3 pC over the five corners, against 7.9 to 11.2 pC for the 2 us run and 14.6 pC for
  the 1 ms run on gear (CI run on 056010b, typical). The bench takes it over the whole 0.9 ms
  between entry and the averaging window, where 0.1 uA of error in the mean current is 90 pC, and
  on the trapezoidal rule the supply current rings from point to point through the quiet interval
  (-0.40 and +0.10 uA on alternate 1 us points at typical, saved waveform of that run). The
  power-down current over the last 100 us (0.05 to 8.5 uA) agrees with the gear run, less the OTA
  pull-up's share. The entry charge is printed only, and is not used by any row.

Mismatch of the fragment weights
--------------------------------

``make mismatch`` runs the three stage decks that give the weights at typical with five fixed mismatch
seeds (``benches/mismatch.toml``, the weights bench). It ran once with the OTA, CMFB, stage-1 MDAC
and stage-1 bootstrap switch extracted and the comparators from their schematics. Weights are in
units of the stage's reference span, so a fragment is nominally 0.25, and 0.001 of it is about
0.5 LSB of the converter for stage 1.

.. list-table::
   :header-rows: 1

   * - stage
     - gain (range over five seeds)
     - gain sigma
     - fragment weight sigma (eight weights)
     - widest fragment range
   * - 1
     - 1.9916 to 1.9931
     - 0.00060
     - 0.00019 to 0.00046
     - 0.00105 (fragment 3, -1 level)
   * - 2
     - 1.9925 to 1.9950
     - 0.00101
     - 0.00013 to 0.00064
     - 0.00135 (fragment 1, -1 level)
   * - 3
     - 1.9912 to 1.9933
     - 0.00089
     - 0.00010 to 0.00055
     - 0.00122 (fragment 1, -1 level)

The weights sit 0.4 to 1.3 % below 0.25 and the gains 0.3 to 0.4 % below 2, which the calibration
removes; the spread from mismatch is a tenth of that. Each stage deck took 590 to 610 CPU-seconds.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once, outside CI, at four corners that the
specification's ranges allow but the locked corners leave out (``benches/crossed.toml``): slow
transistors at -20 C on 1.32 V (slow_cold_high), fast ones at 85 C on 1.14 V (fast_hot_low), and the
passives at the corner opposite to the transistors at both extremes (slow_cold_fast_passives,
fast_hot_slow_passives). It ran once, with the OTA, CMFB and stage-1 MDAC extracted and the
comparators and bootstrap switches from their schematics, and the loop bench as it was before its
retry from a start-up transient.

.. list-table::
   :header-rows: 1

   * - bench
     - slow_cold_high
     - fast_hot_low
     - slow_cold_fast_passives
     - fast_hot_slow_passives
   * - bias start_ns
     - 94.7
     - 44.9
     - 73.8
     - 101.2
   * - thresholds error_mv (nominal sample)
     - 1.58
     - 0.58
     - 3.63
     - 0.57
   * - bootstrap track_error_mv
     - 0.092
     - 0.107
     - 0.125
     - 0.097
   * - ota_gain gain_edge_db (stage 1)
     - 57.3
     - 50.4
     - 57.8
     - 50.3
   * - loop pm_deg, stages 1, 2 and 4
     - none, 69.7, 67.3
     - 68.0, 62.3, 59.9
     - none, 71.1, 67.5
     - 70.4, 63.3, 61.0
   * - settle error_mv
     - no operating point
     - 0.039
     - 0.039
     - 0.067

What failed:

- **The stage-1 loop deck had no operating point at the two slow crossings** in the first run, which
  used gmin stepping at the corner's temperature. With the loop bench of the converter configuration
  (operating point found at 85 C and followed down in temperature) the crossings were run again on
  commit 75c2e5c, extracted drawn cells: stages 1, 2 and 4 gave 73.3, 66.2 and 63.6 degrees at
  slow_cold_high, 66.4, 60.1 and 57.8 at fast_hot_low and 69.8, 62.6 and 60.2 at
  fast_hot_slow_passives (common mode 59.0 degrees or more). At slow_cold_fast_passives stage 1 gave
  68.2 degrees, but the temperature sweep of the stage-2 deck was stopped at the bench's 300 s, so
  stage 2 has no figure there. It is listed in ``signoff/pending``.
- **The settle deck's operating point failed at slow_cold_high** even with PD high and the 1 Tohm
  shunt that carries it at slow_cold. It is not mended and is listed in ``signoff/pending``.
- **The OTA's gain with the outputs 0.4 V from the common mode is 50.3 to 50.4 dB at the fast, hot
  crossings**, against the 52 dB that the gain budget takes at the slow corners. The curvature it
  causes is calibrated with the stage gain only to first order, so the model will carry it.

Open misses
-----------

- **The settle bench's operating point failed at slow_cold and slow_hot**, so those runs measured
  nothing. Operating-point decks at slow_cold showed that the bias and the phase generator converge
  alone but not together with PD low, that with PD high stage 1 still failed with or without its
  comparators, bootstrap switches or MDAC, and that KLU made it worse. PD high together with
  ``.option rshunt=1e12`` (1 Tohm from every node to ground, so that capacitor-only nodes have a DC
  path) converges, and the settle deck now takes its operating point so and releases PD at 5 ns. It
  settles to 0.030 to 0.132 mV at the five corners in CI.
- **One thresholds sample at slow_cold reaches its operating point only through the transient
  fallback.** The same shunt in that deck made the fallback fail as well ("timestep too small" at
  slow_cold sample 2), so the deck was put back as it was. Its comparators start with symmetric
  latches, which is the likely cause; it is still open.
