Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it. A
second review of the plan and the specification followed. Each finding that held is listed below with
the fix and the test or run that covers it. Rows whose covering part is not built yet say so, and that
part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Full scale of 3Vr/4 to make room for the dither gives 768 levels, 0.60 mV rms of quantization noise and 56.1 dB with the other budget items.
     - serious
     - Full scale is +-Vr. The dither acts only where D_j = 0, so dithered residues stay within +-3Vr/4.
     - ``tests/test_encoder.py`` (1024 distinct codes from an ideal dithered pipeline) and tran64.sndr_db in CI. model.sndr_db waits for the model.
   * - 2
     - q and SEL changed on the CLK edge that ends stage j's amplification, so a fragment moved while stage j+1 still sampled.
     - serious
     - The logic changes q, SEL and polarity on the edge that starts stage j's sampling, and mdac_cal latches them (``sg13g2_dlhq_1``, transparent in sampling) when sampling ends.
     - settle bench (q moves on its edge) and tran64, with the logic in d_cosim, both in CI.
   * - 3
     - A one-pole settling budget at beta*GBW = 32 MHz and 55 degrees needs 66 ns to reach 0.4 mV.
     - serious
     - beta*GBW >= 50 MHz with PM >= 60 degrees at every corner, slew >= 60 V/us a side.
     - settle.error_mv and loop.pm_deg at every corner.
   * - 4
     - The wake row judged codes at the sampling instant, so wrong codes could pass until 1.5 us.
     - serious
     - Codes are judged when they leave the converter, at the sampling edge plus 5 periods.
     - ``arrpipe/wake.py`` and ``tests/test_wake.py``, and wake.error_lsb at every corner in CI.
   * - 5
     - With only D_1 = +-1 dithered, a small echo left both counts at zero, and an overrange input wrapped DOUT.
     - serious
     - Dither in the D_j = 0 region, update only when both counts pass 4096, encoder saturates.
     - Encoder saturation: ``tests/test_encoder.py``. The counts and the logic bench wait for the calibration logic.
   * - 6
     - M = 2^16 with a 1/8 step leaves a weight jitter of about 0.9 mV rms at the input.
     - serious
     - M = 2^18 and a 1/32 step, both parameters.
     - Waits for the model and the calibration logic.
   * - 7
     - OTA gain budgeted only to +-0.35 V a side leaves 0.81 mV rms of curvature.
     - serious
     - At least 52 dB at +-0.4 V a side at the slow corners.
     - ota_gain bench (52.8 dB at slow_hot, schematic). model.sndr_db waits for the model.
   * - 8
     - A CMFB hold of 20 mV over 1 ms at 85 C needs 10 fA against about 150 pA of switch leakage.
     - serious
     - While pdk is high (power-down and about 300 ns after release) the OTA outputs are parked at VCM and every CMFB capacitor is driven to its nominal charge, so no charge has to be held (see the design notes on the thick-oxide hold).
     - wake bench, not built yet.
   * - 9
     - The wake reference from late codes of the same run hid a slow recovery.
     - serious
     - The settled code is the median of ten codes before power-down.
     - ``arrpipe/wake.py`` and ``tests/test_wake.py``, and wake.error_lsb at every corner in CI.
   * - 10
     - PD reached the phases and the logic only on a CLK edge, so with CLK stopped stale words entered the sums.
     - serious
     - PD gates the phases without a clock (phases bench). Release is synchronised to CLK.
     - phases bench; the logic part waits for the calibration logic.
   * - 11
     - The power-down row left out the retained logic (2.3 to 11.7 uA).
     - serious
     - pd_current_ua adds the logic leakage from the synthesised cell counts.
     - Waits for the calibration logic and the wake bench.
   * - 12
     - Power-down was released in one CLK phase only.
     - minor
     - Two releases, one in each half of CLK.
     - phases bench; wake bench not built yet.
   * - 13
     - A fast supply ramp can start the bias by coupling alone, and start_ns never checked the final current.
     - minor
     - A 10 us ramp as well as PD release, and "never" when the final current is off by 10 % or the start-up leg conducts.
     - bias bench.
   * - 14
     - About 160 CPU-minutes of converter runs put CI past 30 minutes.
     - minor
     - Converter runs start from an operating point, convert uses 16 conversions, and the CPU time per simulated microsecond is printed.
     - tran64 prints its time points, iterations and CPU-minutes a microsecond in CI. convert, which prints cpu_s_per_us, is not in CI yet (design notes).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Leaving out codes within one fragment weight of the range ends biases the q = 1 mean when a threshold is 40 mV low, and the weight converges 20 mV (13 LSB) off.
     - serious
     - The exclusion is dropped. The redundancy keeps dithered residues in range, and the encoder saturates at the ends.
     - Rule for the calibration logic and the model, both not built yet. Listed in ``signoff/pending``.
   * - 2
     - With CLK running in power-down, about 500 flip-flops draw 13 to 100 uA that the row never counts.
     - serious
     - The logic clock is gated at its root in power-down by a glitch-free gate, and the remaining switching current joins pd_current_ua.
     - Rule for the calibration logic and the wake bench, both not built yet.
   * - 3
     - Dropping the first 16 words after release from DOUT puts the first good code 1.6 us after release.
     - serious
     - The 16 words are left out of the calibration sums only. DOUT continues with its 5-period latency.
     - Rule for the calibration logic; its bench must show DOUT valid 1 us after release.
   * - 4
     - A CMFB that just meets its hold budget drifts about 0.5 V over a 10 ms frame gap, and three refreshes cannot remove it.
     - serious
     - Nothing is held: while pdk is high the OTA outputs stay parked at VCM and the CMFB node is tied to vbias, until the bias has settled.
     - cmfb netlist; wake case from fully leaked hold nodes waits for the wake bench.
   * - 5
     - 32-bit sums overflow at M = 2^18 with a DC input, and the M = 2^10 logic bench never shows it.
     - serious
     - Sums of at least 35 bits, and a logic test at M = 2^18 or with preloaded sums.
     - Rule for the calibration logic, not built yet.
   * - 6
     - No signal carries the dither polarity D_c to the stages, so a -1 window drives the fragment to the wrong sign.
     - serious
     - A polarity pin a calibrated stage (POL[2:0]), latched with q and SEL in mdac_cal.
     - ``tests/test_encoder.py`` (polarity of the selected fragment), the settle bench, whose dithered cases use both polarities, and tran64 in CI, with both polarities from the logic.

Review of the first circuit and of the changed plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The first sample of a new input settled flat 20 to 23 mV from the next sample of the same input.
     - serious
     - The OTA's first-stage outputs, which set the input pair's gate-drain charge frozen on the summing nodes, are shorted for the whole sampling phase (design notes, Start-up and power-down).
     - settle.error_mv at every corner and tran64.sndr_db at typical, both in CI.
   * - 16
     - The whole converter simulated at 15 to 17 CPU-minutes a microsecond, so no converter bench was in CI.
     - serious
     - trtol 7 in spite of the XSPICE logic, leaner logic in mdac_cal, mdac, cmfb and phases: 5.9 CPU-minutes a microsecond with every stage converting (design notes, Converter runs).
     - tran64, convert and wake in CI at their corners, with each converter run's CPU printed.
   * - 17
     - The OTAs leak in power-down over the analog budget.
     - serious
     - The OTA pulls its PMOS mirror gates to VDD and x1 to ground while PD is high, and vcmi is grounded with its follower's drain opened.
     - The wake bench's analog power-down current at fast_hot in CI. wake.pd_current_ua adds the retained logic and waits for it (``signoff/pending``).
   * - 18
     - The loop bench uses resistors for the MDAC switches and a bench current mirror.
     - minor
     - The loop bench is built on mdac_s1, the OTA unit at four, the CMFB, the bootstrap switches and the bias block, with stage 2 sampling as load and the phases held in amplification (design notes, Loop bench on the stage cells). The resistor-switch deck is gone.
     - loop.pm_deg and loop.cm_pm_deg at every corner, on the extracted stage-1 cells.
   * - 19
     - The settle and thresholds operating points failed at slow corners or came from the transient fallback.
     - minor
     - The settle deck takes its operating point with PD high and puts 1 Tohm from every node to ground, so that capacitor-only nodes have a DC path. The same shunt in the thresholds deck made one slow_cold sample fail its transient fallback too, so that deck is as before and still reaches one operating point through the fallback.
     - signoff's notes on every settle and thresholds run in CI. The thresholds case stays open (design notes, Open misses).
   * - 20
     - Converter runs at the first aim of cost left CI near an hour before the other benches.
     - serious
     - Every converter bench runs at most four ngspice jobs at a time (its converter runs and its three stage runs), signoff's own workers are cut by three, the 1 ms quiet interval of the wake bench has a 1 us step limit, and the wake cycles are two runs side by side.
     - CI wall time and each bench's CPU time in the closing notes.
   * - 21
     - Averaging power-down current from its entry counts the turn-off charge.
     - serious
     - The wake bench averages the last 100 us of the 1 ms power-down and the last 1 us of the 2 us one, and prints the entry charge apart.
     - wake bench in CI (pd_current_analog_ua and entry_charge_pc of each run).
   * - 22
     - The margins of stages 2 and 4 are never judged on the drawn OTA unit.
     - serious
     - The stage-cell loop bench breaks the loops of stages 2 and 4 on their own cells as well, and prints every margin under pm_deg and cm_pm_deg.
     - loop.pm_deg and loop.cm_pm_deg of stages 1, 2 and 4 at every corner.
   * - 23
     - A 1/32 step from ideal weights needs about 66 calibration cycles, more than the model runs.
     - serious
     - The first update takes the whole difference, and the step halves down to 1/32.
     - Waits for the model.
   * - 24
     - A header over the sums, counts and LFSR loses them at every power-down, so no stage-1 window closes.
     - serious
     - All calibration state is retained.
     - Waits for the calibration logic.
   * - 25
     - A 64-sample SNDR moves by about 4 dB with the input phase alone.
     - minor
     - The model runs on tran64's own record.
     - Waits for the model.
   * - 26
     - Single-unit fragments cannot share the Cf group's centroid.
     - minor
     - One centroid for the array, P and N mirrored, every fragment calibrated (design notes, Drawn stage-1 core).
     - ``layout/mdac_s1.py``, with DRC and LVS in ``signoff/mdac_s1.toml`` in CI and its extraction in settle and loop.
   * - 27
     - The wake-up budget did not add up with phases that start at the third CLK edge.
     - minor
     - The budget counts from that edge, and the CMFB holds nothing through power-down.
     - wake.wake_us at every corner in CI.
