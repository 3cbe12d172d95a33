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
     - The crossing is the first reading greater than out1. out1 is kept as the sum of the readings,
       2 fraction bits with 4 readings and 3 with 8, and the divider keeps every one. The model, the
       controller and every bench use this one definition.
     - Controller testbench cases ``tie at the crossing`` and ``out1 keeps its fraction bits``, at
       4, 8 and 100 readings. An at-least comparison and the ``truncated_out1`` mutation fail them.
   * - R2
     - At 2.2 pF and tt a TDC armed by the comparator starts only after the step before the
       crossing, so the crossing has no previous reading and the code errs by up to a count.
     - high
     - The TDC is armed at every measured edge, its start is gated by the inverted stop, and the
       comparator's decision is registered as each reading's valid bit.
     - Controller testbench cases ``crossing without a valid previous reading`` and ``signal edge
       ahead between valid readings``. ``make convert-2p2`` (pending, not run with the current
       controller).
   * - R3
     - Without a clear between steps the last calibration reading is still held at the first
       discharge step, and half the conversions stop there with count 0.
     - high
     - The counter, correction latch, sampling flip-flops and stop flag are cleared in the low clock
       phase after each sample.
     - Controller testbench, whose TDC model holds each reading until it is cleared. Every
       conversion counts its clears against its measured edges, and the ``no_step_clear`` mutation
       fails 104 of 196 cases. ``tdc`` bench (consecutive readings with the clear).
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
     - A reading without a stop edge or with the overflow bit is invalid. An invalid calibration
       gives all zeros, and an invalid discharge reading or a crossing without a valid previous
       reading gives all ones.
     - Controller testbench cases for readings without a stop, overflowed, or with the signal edge
       ahead, in calibration and in discharge. ``make convert-open`` and ``make convert-short``
       (pending, not run).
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
     - The Vref follower is opened on the falling edge before each measured calibration edge and
       closed on the falling edge after its sample, in calibration steps of four periods.
     - Controller testbench monitor of the Vref switch against each measured edge and sample.
       ``refcap`` row (pending).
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
     - Each Vref pair device is two series channels under one gate (8u/0.8u under 240u/3u) with a
       256u/10u mirror, and the error's drift from 27 C, 1.2 V is a row of at most 0.5 mV.
     - ``follower`` bench at every corner: ``drift_vref_mv`` (met) and ``gain_vref_db`` (pending).
       The follower bench at the tt ends of supply and temperature, recorded: 0.290 mV at 1.32 V and
       85 C, 0.169 mV at 1.08 V and -40 C.
   * - R17
     - At ff_hot the charge switch leaked 12 nA into vcx, 2.7% of a step's charge.
     - medium
     - Longer or stacked switch devices, and all leakage into vcx under 0.1% of a step's charge.
     - ``frontend`` bench with the mux: ``leakage_conversion_pct`` over a whole conversion of Cref
       (R37).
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
     - The controller rests the branches and holds the TDC cleared outside calibration and
       discharge, with 4 calibration readings (testbench monitors). The cost table in
       ``doc/records.rst`` gives the CPU time of each conversion of the ``linearity`` bench at every
       corner. The budget is missed (pending ``conversion_cost``).
   * - R20
     - ff_hot stopped with 'timestep too small' before reset release, at the rppd thermal nodes.
     - high
     - ``rshunt=1e12`` in the configuration's spice options.
     - ``function`` row at ff_hot (``linearity`` bench, whose decks keep ``rshunt=1e12``).
   * - R21
     - The tap filters needed 30 us to settle after power-up, and the benches hid it by releasing
       reset at 30 us.
     - medium
     - The taps settle within the first settle phase, and the converter decks release rst_n 1 us
       after the supply ramp.
     - ``string`` bench: ``settle_us`` at every corner. The ``linearity`` and convert decks release
       rst_n 1 us after the supply ramp, and the controller's first settle is 24 periods.
   * - R22
     - Three mutations of the controller passed its 38 testbench cases.
     - medium
     - Unequal calibration readings, a TDC model that holds until cleared, and a count of clears.
     - ``tests/test_controller_mutations.py``: each of the three patches in
       ``tests/cases/mutations`` fails the testbench (104, 50 and 55 of 196 cases), and the
       unmutated copy passes.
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
     - Calibration steps of four clock periods, with the follower closed for 400 ns between measured
       edges.
     - Controller testbench monitors ``calibration steps of four periods`` and ``follower opened
       before each calibration edge and closed after its sample``. ``refcap`` row (pending).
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
     - The cost table in ``doc/records.rst``, with the CPU time of every whole-converter run at
       every corner, and CI's wall time. The budget is missed (pending ``conversion_cost``).
   * - R28
     - A 4/0.16 um sense gate on the load moved C_sw by +0.46% and -0.62% over temperature.
     - low
     - The gate area on the load is kept to a few fF, and the C_sw drift row judges the whole
       charge.
     - ``frontend`` bench at every corner: ``csw_drift_pct``. Crossings run.

Review of the revised blocks
----------------------------

The revised blocks were read as netlists, and the follower, front-end and whole-converter benches were
rerun on copies of the project, with the stalled conversion traced in the simulator. A later reading
of the plan gave R36 to R40, and a run of the converter at ff_hot gave T1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - Five sizings of a plain five-transistor follower gave 29 to 35 dB, and the Vref error moved
       up to 2.65 mV over supply and temperature, 0.8% of the trimmed reference code.
     - high
     - Each Vref pair device is two series channels under one gate, a short source-side channel
       under a wide drain-side one, and the five-transistor topology is kept.
     - ``follower`` bench at every corner: ``drift_vref_mv`` met (0.133 mV at ss_cold and 0.352 mV
       at ff_hot), ``gain_vref_db`` pending (46.8 dB at ff_hot). The follower bench at the tt ends
       and the other crossings, recorded.
   * - R30
     - No whole conversion finished with the edge-triggered TDC. ngspice 45 retries a failed step
       from the last Newton iterate, which had run to NaN in the TDC's regenerative nodes.
     - high
     - Every whole-converter deck holds the maximum step to 1 ns and the truncation tolerance to
       0.5, since a 1 ns step alone still stopped at the first calibration edge at ss_cold. ``make
       convert-stress`` runs before any change of step or tolerance.
     - ``function`` rows at every corner (``linearity`` bench). ``make convert-stress``, recorded in
       ``doc/records.rst``.
   * - R31
     - The printed CPU seconds were ngspice's elapsed analysis time, off by the machine's load.
     - medium
     - CPU time is taken from the ngspice process's own resource usage.
     - Test ``test_cpu_time_is_the_process_own``, in which a run that sleeps a second and works a
       third of a second must read about a third. Every whole-converter run and the tdc bench print
       ``cpu_seconds`` this way.
   * - R32
     - The revised sequence would still cost 15 to 20 CPU-minutes a conversion.
     - high
     - The bench clock's 0.2 ns edges, the rest state of R35, rst_n released in mid-phase, and runs
       that stop just after their last done.
     - The cost table in ``doc/records.rst``. The budget is missed (pending ``conversion_cost``),
       because the ring and the branch edges run under ngspice's trtol of 1 or less in a deck with
       XSPICE devices.
   * - R33
     - The tdc bench spent a third of its time outside the turn it judges.
     - medium
     - One free ring, and a sweep of at least 32 codes with a counter wrap, 608 readings over
       two turns.
     - ``tdc`` rows at every corner, and the bench's ``cpu_seconds``.
   * - R34
     - The convert deck released reset on a rising clock edge, so another option could move the
       controller's start by a period.
     - low
     - rst_n rises in mid-phase, 50 ns from either clock edge.
     - The convert deck, used by the ``linearity`` bench and the make targets.
   * - R35
     - The first armed period released the TDC with both branch outputs high.
     - medium
     - Step rests low outside calibration and discharge, and the clear is released at each measured
       edge, 200 ns after the previous clearing edge.
     - Controller testbench monitor of the clear release against both branch outputs. Timepoints of
       each period in the cost table.
   * - R36
     - CI's CPU was budgeted in wall minutes for 8 cores, and the listed runs needed about 486
       CPU-minutes before the rest.
     - high
     - CI is budgeted at 600 CPU-minutes, with each whole-converter run's CPU printed and summed in
       the records.
     - CPU of each CI bench and CI's wall time in ``doc/records.rst``.
   * - R37
     - At ff_hot the charge switch leaks 2.7% of a step's charge at Vcx = VDD, which sums to 0.15%
       to 0.5% of the Cref code over a conversion.
     - high
     - The leakage row judges the code shift over a whole conversion of Cref, from VDD down to Vref,
       at most 0.1% at ff_hot. Charging and the Vref follower share one PMOS on vcx, the Cref gate
       is 1.2 um wide, and the injection dummy is gone.
     - ``frontend`` bench ``leakage_conversion_pct`` at every corner, row
       ``frontend_conversion_leakage`` at ff_hot: 0.091% with the mux of commit b63cef5, against
       0.425% before.
   * - R38
     - Each conversion's own quantization was missing from the reference budget.
     - medium
     - The trim's confirmation is to be accepted within 0.2% (production trim pending), S at ff_hot
       stays at or above 2.2 LSB per mV, and the C_sw drift row is tightened to 0.1%.
     - ``frontend`` bench ``csw_drift_pct`` against 0.1% at every corner and ``s_ps_per_mv``.
       ``refcap`` row (pending).
   * - R39
     - With a composite pair in four trial sizings the taps settled at ss_cold in 7.08 to 9.97 us,
       or not at all.
     - medium
     - The tap filters' bottom plates were resized with the pair, and the Vearly follower keeps
       equal channels for drain headroom.
     - ``string`` bench ``settle_us`` at ss_cold (5.93 us), the follower rows, and
       ``headroom_vearly_v`` printed by the follower bench.
   * - R40
     - The tdc bench never carried the counter past one, so a carry that failed at one corner would
       shift every later reading by 60 LSB while every TDC row passed.
     - medium
     - The free ring turns until the overflow bit sets, c0 to c6 are compared with the turns counted
       on the last stage at every turn, and the range is measured.
     - ``tdc`` bench ``counter_mismatches`` (row ``tdc_counter``) and ``range_ns`` at every corner.
   * - T1
     - At ff_hot the turn counter lost c2 to c6 within 100 ns of the stop, before the controller's
       sample.
     - high
     - Weak keepers on every counter node and the overflow node.
     - ``tdc`` bench, read at the controller's sampling instant.
