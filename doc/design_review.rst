Design review
=============

The converter's plan was reviewed before design work by working concrete cases through it: headroom,
range, stability and start-up at the worst corner, the controller's sequences, and the CPU time of the
longest run. Each finding below had a failing case, and the plan was changed to remove it. A second
reading of the plan gave the cases S1 to S3. The last column names the test or run that covers each
finding today. Where that column says pending, the finding's part is not built yet and its key stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reading equal to out1 stops the discharge with a fine code of 256, which wraps to 0 and
       drops the code by one count. About one conversion in 30 hits it with an integer out1.
     - high
     - The crossing is the first reading greater than out1, and out1 keeps 4 fraction bits. The
       model, the controller and every bench use this one definition.
     - Controller testbench, case ``tie at the crossing``. An at-least comparison fails it.
   * - R2
     - At 2.2 pF and tt a TDC armed by the comparator starts only after the step before the crossing,
       so the crossing has no previous reading and the code errs by up to a count.
     - high
     - The TDC is armed at every measured edge, its start is gated by the inverted stop, and the
       comparator's decision is registered as each reading's valid bit.
     - ``make convert-2p2`` (recorded). Testbench case ``crossing without a valid previous reading``.
   * - R3
     - Without a clear between steps the last calibration reading is still held at the first
       discharge step, and half the conversions stop there with count 0.
     - high
     - The counter, correction latch, sampling flip-flops and stop flag are cleared in the low clock
       phase after each sample.
     - ``tdc`` bench (consecutive readings with the clear). ``convert`` bench.
   * - R4
     - At ss_cold and 2 pF the deciding reading is taken near 0.70 V, where the chain takes up to
       124 ns against a 90 ns deadline, and the turn counter wraps.
     - high
     - One discharge step takes two clock periods, so each chain edge has 200 ns. The edge and its
       reading must finish within 180 ns at the lowest read Vcx. The TDC range is 1.2 times the
       longest reading, with a 7-bit turn counter and a sticky overflow bit.
     - ``frontend`` bench at ss_cold, ``deadline_ns`` (``make frontend-ss-cold``, recorded).
       ``linearity`` at ss_cold.
   * - R5
     - At ss_cold a stage load reaches only 83 to 86% of Vcx before the clearing edge, so the charge
       per step depends on speed and the reference code moves by 1.4 to 2.3%.
     - high
     - 200 ns per chain edge, and every stage load settles within 0.1% of its rail before the
       opposite edge at the lowest read Vcx at ss_cold.
     - ``frontend`` bench at ss_cold, ``settled_pct`` (recorded). ``refcap`` row (pending).
   * - R6
     - With 60 uS at 85 C the Vref follower leaves 0.114, 0.075 and 0.037 counts before each
       calibration edge at 85, 27 and -40 C, which moves the trimmed reference code by 0.5%.
     - high
     - Vref follower gm of at least 100 uS at 85 C on an 8 uA tail, and the term added to the
       reference-code budget.
     - ``follower`` bench, ``gm_vref_us`` at ff_hot. ``refcap`` row (pending).
   * - R7
     - Per-edge jitter grows by about 1.29 from tt to ff_hot, so the 8 fF resolution closed at tt
       alone reaches 8.4 fF at ff_hot.
     - medium
     - The jitter allowance is set at ff_hot, and S is at least 1.25 TDC LSB per mV at every corner.
     - ``frontend`` bench, ``s_ps_per_mv`` at every corner. Resolution row of the model (pending).
   * - R8
     - 150 free-running flip-flops take 24 uW at 5 MHz, which brings the total to 53 to 58 uW.
     - medium
     - Clock gates per phase. Only the sequencer runs free.
     - ``power`` row. The logic share from OpenSTA is pending.
   * - R9
     - A conversion takes 4 to 20 CPU-minutes, so three in one run exceed a bench's time-out and CI
       exceeds its aim.
     - medium
     - One conversion per ngspice run. The linearity bench is a command of three runs. Each bench sets
       its time-out. The CPU time is measured and recorded.
     - CPU seconds printed by every whole-converter run (``cpu_seconds``). ``doc/records.rst``.
   * - R10
     - The follower residual and the interpolation ripple each exceed the 0.25% stretch INL.
     - medium
     - Larger gm and two-period steps. The code assembly may correct the curvature from r(m-2).
     - Model INL over 61 points (pending).
   * - R11
     - A shorted or open sensor gives count 0 or 1 with done.
     - medium
     - A reading without a stop edge or with the overflow bit is invalid. An invalid calibration gives
       all zeros, and an invalid discharge reading or a crossing without a valid previous reading
       gives all ones.
     - Testbench cases for invalid readings. Transistor runs of the open and shorted sensor (pending).
   * - R12
     - The 2 pF Vref decoupling capacitor sits on vcx during calibration only.
     - low
     - None in the circuit: the result is an offset nearly linear in Cx, which the trim absorbs.
     - ``linearity`` and ``refcap`` rows.
   * - S1
     - A step-clock divider that sees only clk can restart out of phase with the sequencer after a
       reset, so the chain falls where a measured edge is expected and every result is all zeros.
     - high
     - The chain input is the sequencer's own phase bit. The front end holds no divider.
     - Testbench cases ``after reset N clocks into a conversion``, at odd and even N.
   * - S2
     - In calibration the measured edge draws part of its charge from the follower and its
       decoupling capacitor, in discharge from the capacitor alone, and the difference drifts by
       about 0.4% of the reference code over temperature.
     - high
     - Still open: the follower is to be disconnected before each measured calibration edge, with
       longer calibration steps so that Vref settles.
     - ``refcap`` row (pending).
   * - S3
     - A change of ref_sel during a conversion leaves it unclear whether the next done carries the
       old input's code.
     - medium
     - A change of ref_sel aborts the conversion without done and restarts at the 24-period settle.
       The next done belongs to the new input.
     - Testbench cases ``to the reference in phase N`` and ``to the sensor in phase N``, in every
       phase.

Review of the first converter
-----------------------------

The first converter was read as a netlist, its block benches were run at the corners and at the
crossings of the ranges, its controller was run with extra cases and mutations, and the cost of its
whole-converter transient was profiled. The plan now carries the fix of each finding. R24 to R28
come from a reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - C_sw moved from 166.8 fF at ss_cold to 193.7 fF at ff_hot, and by 4% at tt over supply and
       temperature, because only 92 fF of it was cap_cmim. The trimmed reference code moved by up to
       10.5%.
     - high
     - One loaded inverter a branch driven by a sharp edge, sensed by a VDD-powered level shifter,
       with a completion switch. C_sw is at least 90% cap_cmim and moves less than 0.2% from its
       27 C, 1.2 V value at each process corner.
     - ``frontend`` bench at every corner: ``csw_drift_pct`` and ``cmim_share_pct``. Crossings run.
       ``refcap`` row (pending).
   * - R14
     - Readings next to each turn boundary came out a whole turn high (59 where 29 is due), for 3 to
       6% of readings, because the sampling latches captured rising data later than falling data.
     - high
     - Edge-triggered sampling flip-flops clocked by the stop, the clock-gating latch that corrects
       the count at the wrap, and a decoder that takes the half-turn with the counter.
     - Decoder cases typed in from the ring's state, run on the Python and the SystemVerilog
       decoder. ``tdc`` bench ``max_error_lsb``: 1 LSB at tt, ss_cold and ff_hot, so no reading a
       turn high (CI run of commit 6caacbe, whose TDC clocks its counter through a Schmitt trigger
       since a caught tap edge made it count a dip at ff_hot).
   * - R15
     - Steps of LSB/2, two points a code and dropped readings let a code 1.9 LSB wide read 0.5 LSB.
     - high
     - Steps of LSB/8, at least 8 points a code, every reading kept, and a largest-error figure.
     - The sweep script's tests with staircases of known DNL in both orders. ``tdc`` bench at LSB/8.5
       over 1.5 turns: DNL 0.176 LSB at tt and ss_cold and 0.412 at ff_hot, no step back at any of
       them (CI run of commit 6caacbe). Every reading of the sweep is kept. Each of the bench's
       eight runs opens with one extra reading before its first, which is not part of the sweep
       and not kept, so that every kept reading follows another reading as in one unbroken sweep.
   * - R16
     - The Vref follower's error moved 4.2 mV over supply and temperature at tt, with 28 to 30 dB of
       loop gain.
     - high
     - Loop gain of at least 50 dB, and the error's drift from 27 C, 1.2 V held within 0.5 mV.
     - ``follower`` bench at every corner: ``gain_vref_db`` and ``drift_vref_mv``.
   * - R17
     - At ff_hot the charge switch leaked 12 nA into vcx, 2.7% of a step's charge.
     - medium
     - Longer or stacked switch devices, and all leakage into vcx under 0.1% of a step's charge.
     - ``frontend`` bench with the mux at every corner: ``leakage_pct``.
   * - R18
     - Transparent sampling latches passed every ring edge to the controller's bridges, which cost
       550 timepoints a ring nanosecond and 848 uA while the ring ran.
     - medium
     - Sampling flip-flops whose outputs move only at the stop and the clear, and a slower ring where
       quantization allows.
     - ``timepoints_ring_ns`` of the recorded tt conversion (``make convert``), 128 against 550.
       The sampling flip-flops' outputs now rest low from the clear to the stop. ``power`` row
       (pending).
   * - R19
     - A 5 pF conversion took 124 CPU-minutes at tt.
     - high
     - Branches at rest outside calibration and discharge, 4 calibration readings, R18, one loaded
       stage a branch, fewer devices, and a budget of 8 CPU-minutes at tt and 16 at ss_cold.
     - Recorded tt conversion (``make convert``). The controller's new sequence and the budget at
       every corner are pending.
   * - R20
     - ff_hot stopped with 'timestep too small' before reset release, at the rppd thermal nodes.
     - high
     - ``rshunt=1e12`` in the configuration's spice options.
     - ``function`` row at ff_hot (pending until the linearity bench). No whole conversion at
       ff_hot has been run with the option yet.
   * - R21
     - The tap filters needed 30 us to settle after power-up, and the benches hid it by releasing
       reset at 30 us.
     - medium
     - The taps settle within the first settle phase, and the converter decks release rst_n 1 us
       after the supply ramp.
     - ``string`` bench: ``settle_us``. The recorded tt conversion releases rst_n at 2 us.
   * - R22
     - Three mutations of the controller passed its 38 testbench cases.
     - medium
     - Unequal calibration readings, a TDC model that holds until cleared, and a count of clears.
     - Pending (controller testbench).
   * - R23
     - The reference target of 8.0 counts needed k_ref = 0.718, above the trim range.
     - medium
     - The target is the nominal part's code at trim 16, at 27 C and 1.2 V.
     - Pending (production trim and ``refcap`` row).
   * - R24
     - A trim searched on a model that does not know the part left 1.5 mV of follower offset, 0.5%
       of the reference code, untrimmed.
     - high
     - Each part's model takes its parameters from the same netlist and mismatch draw, or one
       conversion at trim 16 anchors it, and one conversion confirms the code.
     - Pending (production trim and ``refcap`` row).
   * - R25
     - The follower would close and open on the same falling edge in calibration, leaving 0.47% of
       the code.
     - medium
     - Calibration steps of four clock periods, with the follower closed for 400 ns between
       measured edges.
     - Pending (controller sequence and ``refcap`` row).
   * - R26
     - The reference budget added systematic terms in quadrature and reached 1.15% before mismatch.
     - medium
     - A linear sum with tighter block rows: follower drift 0.5 mV, C_sw drift 0.2%, leakage 0.1%.
     - ``follower`` and ``frontend`` benches at every corner. ``refcap`` row (pending).
   * - R27
     - On the plan's own figures a conversion cost 23 CPU-minutes, against a budget of 8.
     - medium
     - One loaded stage a branch, a TDC of at most 400 transistors, and the budget and time-outs
       sized from the measured timepoints of the revised blocks.
     - Recorded tt conversion with its timepoints a branch-edge period and a ring nanosecond. The
       budget at every corner is pending.
   * - R28
     - A 4/0.16 um sense gate on the load moved C_sw by +0.46% and -0.62% over temperature.
     - low
     - The gate area on the load is kept to a few fF, and the C_sw drift row judges the whole
       charge.
     - ``frontend`` bench at every corner: ``csw_drift_pct``. Crossings run.
