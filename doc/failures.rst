Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic simulation, by each
block's bench under ``signoff sim`` while the block was designed, and by the whole-converter runs
of the convert bench.

Reference path
--------------

Operating point hung at ss_cold
   A string of 1033 single-step rppd units stopped ngspice for over 10 minutes at ss_cold: a
   singular matrix at the resistors' internal nodes, then dynamic gmin stepping. Units of 8 steps
   (193 instances) converged in seconds. The string now has 66 instances, each tap step one
   multiplied unit and each long segment one serpentine.

Follower tail currents 11% high
   Mirror units of w=2u l=4u gave 8.9 and 5.7 uA, because the diode's drain voltage differs from
   the tails'. Units of w=1u l=16u in strong inversion give 7.95 to 8.18 uA.

Follower gain of 24 dB
   An input pair of L = 0.5 um had gm/gds near 16. A 160u/4u pair gave 25 to 31 dB.

Follower gain capped near 30 to 35 dB
   The output-side pair device of a five-transistor follower works with its drain tied to its
   gate, so Vds = Vgs (0.1 to 0.35 V). There the kit's lv NMOS reaches gm/gds of only about 30 at
   L = 4 um, 45 at 16 um and 65 at 64 um, and the loop gain cannot exceed that. Four sizings gave
   28.5 to 35.5 dB (``doc/records.rst``). The gain and drift rows stay open.

Composite pair gain capped near 47 dB when hot
   With each Vref pair device drawn as two series channels, the loop gain reached 49.6 dB at tt,
   51.3 dB at ss_cold and 46.8 dB at ff_hot. The output-side device has its drain at its gate, so
   the whole stack has only its Vgs, about 0.3 V at 85 C. The middle node takes 0.13 to 0.16 V,
   which leaves the drain-side channel just above its saturation voltage with gm/gds near 17. A
   16 uA tail gave the same gain, and a narrower source-side channel drops gm below 100 uS at 85 C.
   The gain row stays open. The drift row, which the gain serves, is met at every corner.

Finger width moves the headroom
   In the kit's model the finger width shifts the threshold. A drain-side channel of 240u/4u cut
   the Vref pair's headroom at ss_cold from 0.049 to 0.031 V as ng went from 32 to 16, and to
   0.012 V at ng=8. A 256u mirror at ng=8 took it to 0.016 V. The fingers are now 7.5 um on the
   drain-side channel and 16 um on the mirror.

Taps slower at code 0 with the composite follower
   With the old tap-filter split the Vref tap at code 0 settled at ss_cold in 6.55 us against
   3.85 us at code 31. Larger bottom plates (39.7u and 32.3u) balance the two codes, and the taps
   settle in 5.93 us.

Loop gain misread by a voltage break
   Breaking the follower loop with a voltage source alone found no unity crossing once the pair's
   gate capacitance was comparable to the load, and it overstated the old design's margin (94
   degrees against 82). The follower bench now combines voltage and current injection,
   T = (Tv Ti - 1)/(Tv + Ti + 2).

Vref follower gm short at ff_hot
   Holding 100 uS on 8 uA needed gm/Id = 25, which put the pair in deep weak inversion with Vgs near
   0.11 V, so the output device was nearly in triode and the gain fell to 25 dB. The Vref tail is
   now 12 uA.

Vearly pair in triode at ss_cold
   With a narrow mirror (W/L of 8) the pair had 0.02 to 0.05 V of drain headroom and the Vearly
   offset reached -20 mV. A wide mirror in weak inversion leaves 0.12 V and gives -4.2 mV.

Tap noise of 34 uV at ff_hot
   A 6.5 pF tap filter left the noise over budget, because cap_cmim is 10% low at bcs and the
   switches add noise. The filters are now about 10 pF a tap.

Tree switches stuck during the supply ramp
   With their wells at VDD, body effect kept the tap switches nearly off while the supply ramped at
   ss_cold, and the taps were not settled 12 us later. Each tree's well is now tied to its own tap.

Taps settled 30 us after power-up
   The string's source resistance charged both filters from the ramp, with a time constant of
   about 2.7 us. Each filter is now split between vdd and vss in about its tap's ratio, so a tap
   follows the ramp, and the string carries 6.9 uA in place of 2 uA. The taps settle 4.3 to 6.5 us
   after the ramp starts.

Tap overshoot after the split
   Sizing the split with the follower's input capacitance gave 53 mV of overshoot, because that
   capacitance is small until the follower is biased. The bottom capacitors are sized for about
   1 pF of load.

Tap ratio drift of 0.08% at ff_hot
   Gate leakage of 1 um2 PMOS switches was drawn from the string. Minimum-size switches bring the
   spread of k_ref over corners to 0.007%.

.noise stopped with no data
   A ``save`` list hid the noise vectors. The string bench saves ``onoise_spectrum`` and
   ``onoise_total`` by name.

Mux and front end
-----------------

Initial condition lost at ss_cold
   The frontend bench's operating point failed and fell back to a transient one, which dropped the
   ``.ic`` on Vcx. Vcx started at 0 V and ``sig`` never rose. The bench now precharges Vcx through a
   switch that opens at 11 ns.

Comparator decision lost on clearing
   A plain NAND latch flipped when ``early`` cleared before ``sig``. Each latch gate now holds its
   low state while the other input is still high.

Charge per step over budget
   In the six-stage chain, stage loads of 18 to 24 fF drew 210 to 220 fF a step at ff_hot.

Charge per step not a capacitance
   The six-stage chain drew 166.8 to 193.7 fF a step across corners and moved 4% over supply and
   temperature at tt, because only 92 fF of it was cap_cmim and the rest was gate charge and
   crowbar current of stages with slow inputs. Each branch is now one loaded inverter with a
   168 fF cap_cmim load, driven by a sharp edge and sensed through about 1 fF of gate.

Late trip at ss_cold
   In the first loaded-inverter cut the trip level was a third of VDD, the sense pair 0.3 um wide
   and the charging PMOS 0.15/1 um. The pair sat deep in weak inversion at -40 C and tripped at
   0.54 V, 78% of a 0.69 V rail, for a deadline of 180.8 ns and loads settled to 96.3%. A trip at
   half of VDD, a 0.6 um pair and a 0.6 um PMOS give 134.3 ns and 99.985%.

Gate leakage out of vcx at ff_hot
   The closed 16 um sensor-gate PMOS and the 6 um injection dummy drew 0.164% of a step's charge
   from vcx. Gates of 8 um and a 3 um dummy bring it to 0.073%.

Shifter standing current
   The level shifter's tail ran for the whole measured half, 3.4 uA on average at tt. Its mirror is
   now cut from VDD after the trip, for 0.90 uA. The sense device then loses its channel charge at
   every step, which moves C_sw by up to 0.08% over supply and temperature.

Frontend bench slow
   A 50 ps maximum step made the frontend bench take over 4 minutes. A 0.5 ns step with the rail
   charge integrated on a meter capacitor gives the same C_sw (169.462 against 169.467 fF at tt) in
   about 70 s.

Values lost after reset
   ngspice's ``reset`` drops the vectors of the earlier analysis, and ``set`` stores an
   expression unevaluated. The frontend bench carries values across with ``set x = $&vector``.

Sense switch too resistive
   A 6 um PMOS gave 2.2 kOhm at 0.7 V at ss_cold, because its body sits at VDD. A 16 um PMOS
   gave 0.94 kOhm. The gate is now 8 um again, against gate leakage out of vcx, and the sensor
   still charges to within 0.001 mV in one period at ss_cold (``mux`` bench).

Charge-switch injection
   The charge switch injected 2.5 to 5 fC when it opened. A 3 um dummy PMOS switched in opposite
   phase brought it to -4.7 to +0.8 fC. The switch is now a series pair with a grounded middle
   node, against leakage, and injects 10 to 14 fC into 8.5 pF, an offset of about 0.01 count at
   5 pF.

Charge switch leaking 2.7% of a step
   At ff_hot a single 8 um PMOS leaked 12 nA into vcx at 0.70 VDD. Two PMOS in series, whose
   middle node is grounded while open, leave 0.073% of a step's charge from all off devices.

Leakage over a whole conversion at ff_hot
   Summed over the steps of a Cref conversion from VDD down to Vref, the leakage into vcx was
   0.425% of the code at ff_hot against 0.1% (frontend bench). The charge switch took 0.128%, the
   gate current of the closed Cref gate 0.114%, the open Vref gate 0.084%, the injection dummy's
   gate current 0.069% and the front end 0.028%. At equal on-resistance a longer or stacked switch
   device leaks about as much, because at the first step every off PMOS on vcx has no gate drive.
   A gate beyond the rail earns nothing in a held-Vcx figure either. Charging and the Vref follower
   now reach vcx through one shared 4u/0.3u PMOS from a bus that sits at Vref outside charge, the
   Cref gate is 1.2 um wide and the dummy is gone, which gives 0.091%.

Time step lost in the frontend bench at ss_cold
   With a 2 fF wire estimate on the mux's bus the frontend bench stopped with 'timestep too small'
   at 70.4 ns on vearly_c, in a branch without the mux, and then ran to its 12-minute time-out,
   since its leakage loop waits for a C_sw figure that never came. With 3 fF it runs through, so
   the stop is the simulator's retry fault and not the circuit. The bench still hangs rather than
   fails on such a stop.

TDC
---

Plain NAND ring too slow
   A ring of plain two-input NAND gates reached only about 41 ps a stage at tt and 60 ps at ss_cold
   when loaded by itself. Fingered signal devices, a minimum-size off PMOS and a wide always-on
   bottom NMOS bring it to 28.3 ps at tt and 44.2 ps at ss_cold.

Operating point failed at ss_cold
   The TDC bench's operating point gave NaN at ss_cold. The bench now ramps its supplies from 0 V
   in the first period.

Counter one turn high
   A gating latch with a delayed turn clock let a partial pulse clock the counter while the
   correction bit ended at 1, so one reading at tt came out 30 LSB high. The counter is now clocked
   from the last stage's sampling latch, so its count agrees with q14 and the correction bit stays 0.

Sampling latch lagging the ring
   With the latch input loaded by its output inverter, the latch lagged the ring tap by 90 to 110 ps,
   by different amounts for rising and falling data. Only a small inverter now loads the input node,
   and the output is taken after the hold loop.

Codes lost next to a turn boundary
   In each sampling latch of the first TDC the inverted gate rose about 60 ps before the gate fell,
   so the input and hold switches conducted together and the captured value depended on the data.
   Codes 1, 29 and 31 were lost, which gave a DNL of 1.00 LSB and 4 steps back at tt and ss_cold.
   The latches are now edge-triggered flip-flops clocked by the stop edge, and the counter is
   clocked from stage 6 through a latch whose level corrects the count.

Stop flag never cleared
   The sampling clock was stop or hit, so it stayed high and the clear device lost to the
   flip-flop's driven output, and the ring never ran after the first reading. Clear now also pulls
   the sampling clock low.

Counter never counted
   A keeper from the toggle stage's output back to its storage node fought every toggle, and the
   sampling flip-flop's wide input devices loaded the counter's feedback. Each counter stage now has
   its own small devices and only a weak PMOS keeper (0.15/2 um).

Flip-flop capture skew
   The sampling flip-flop captured rising data later than falling data. Adjacent ring stages move in
   opposite directions, so alternate codes grow and shrink by the skew. The ``tdc_flipflop`` deck,
   which drives the flip-flops from ring stages and clocks them from the TDC's own sampling line,
   gave +44 and +11 ps at tt, +228 and +161 ps at ss_cold and -37 and -58 ps at ff_hot for the two
   kinds. One gate drove the sampling line of 17 flip-flops, so it rose over about 200 ps, and each
   data direction was decided at another point of that edge. The flip-flops now sample on a sharp
   clock pair of their own, built from one node with a pass gate matching the inverter's delay, and
   their input stage is a clocked inverter cut on both sides. The skew is now +3 and -1 ps at tt,
   +21 and +15 ps at ss_cold and -10 and -13 ps at ff_hot, at most 0.34 LSB.

Metastable sample left between the rails
   In the sign-off run of commit 9b3c5d2 the sweep stopped at tt, with q11 at 0.86 V at the read-out
   of the reading at 608 ps, and at ss_cold, with q11 at 0.81 V at 1015 ps. An earlier run at tt
   left q0 at 0.57 V at a turn boundary. The read-out came about 2.5 ns after the stop edge, and
   the flip-flop's output node was dynamic and did not regenerate, so a capture that landed on a
   ring transition could stay between the rails until the clear. Weak keepers from a static output
   back to the precharged node did not help: the frozen input node discharges the precharged node
   slowly, and the output still sat at mid-rail for nanoseconds. While the clock is high the input
   node and the precharged node are now a latch, with a pull-up and a clocked pull-down on each,
   which in scratch runs of an earlier sizing settled a capture 1e-15 s from the capture instant
   within about 0.8 ns at tt. To stay
   within 400 transistors the output buffer went, so q is the inverse of the sampled stage level
   and rests low while the clock is low, and both decoders take the inverse. The tdc bench then read
   out at least 8 ns after the stop.

Latch flip-flop capture skew
   With the latch, rising data were captured 61 ps later than falling data at tt: the latch
   decides the input node near mid-rail, where the dynamic stage had decided it near the data
   device's threshold, and the input stage's PMOS cut-off comes early in the clock edge. A wider
   input-stage PMOS than NMOS, a wider latch data device and a long input-node pull-down brought it
   to -0.9 ps at tt. With the faster input stage of the next entry the skew is +1.1 ps at tt,
   +12.8 ps at ss_cold and -6.9 ps at ff_hot (``tdc_flipflop`` deck), at most 0.18 LSB.

First code half as wide
   With the latch flip-flops, the tdc bench at tt gave code 1 four points where the others had
   eight. The ring enable was cut by the sampling line, which rises two gate delays before the
   capture pair, and a stop one LSB after the start reset the first stage before the flip-flops
   sampled it. The ring enable is now cut by the capture clock, after the sampling.

Steps back near code edges
   The tdc bench at tt and ss_cold then gave 2 steps back each: one flip-flop read a stage that had
   switched 110 ps before the capture edge as not yet switched, between two readings that read it
   right. Its input node fell over about 100 ps through a stacked 0.8 um pull-down, so the latch
   took its decision from a node still between the rails. The input stage's clock devices are now
   wider than its data devices (2.8 and 1.2 um against 1.8 and 0.8 um), so the input node follows
   the data faster without more load on the ring, and the latch's data device is 0.5 um. The whole
   sweep still gave 1 step back at tt (at 6 ps) and 2 at ss_cold (at 937 and 2812 ps).

First reading of each run late
   Every one of those steps back was the first reading of one of the bench's eight runs. A scratch
   rerun of the tdc bench's deck over four readings at ss_cold put the ring 26 ps later against the
   capture edge in its first reading, while the other three moved by the sweep step within 0.5 ps.
   Three causes added up. The ring enable's pull-up had its start device at the supply, with inner
   nodes at levels set by how long the TDC had rested, and the ring started 31 ps late. The sampling
   line's pull-up had its stop device at the supply in the same way, and the capture came 12 ps late.
   The sampling flip-flops' inner nodes float while the ring rests and drift for microseconds, so
   every stage ran about 0.7 ps slower after the operating point, 7 ps at stage 10. Both pull-ups now
   have their clear device at the supply and their late input next to the output, and the first ring
   stage's inner node is held at VDD while the ring rests. That left the ring starting 12.7 ps late,
   because the bench released the clear only three buffer delays before the start and the inner nodes
   were still charging from it, from 0.16 V after the operating point and from 0.70 V after a
   reading. The bench now releases the clear 0.9 ns before the start (the controller releases it a
   whole discharge before the early edge), and the enable and the capture then came within 1 ps in
   every reading. Each run now starts with one reading that is not kept, so that every kept reading
   follows a reading 10 ns earlier, as in one unbroken sweep. The flip-flops' drift stays: a reading
   after a long rest runs about 0.9% slower at ss_cold than one 10 ns after another reading.

Counter jump at ff_hot
   In the same run at ff_hot one reading at position 11 came with a count of 14 where 0 was due (c1,
   c2 and c3 set, c2 at 1.23 V), a largest error of 420 LSB, and in the next run one reading at
   917 ps came with the sticky overflow set and a count of 18. A scratch rerun of the tdc bench's
   deck over the readings from 912 to 922 ps in 1 ps steps repeated it and showed the cause: the
   gating latch's minimum-size clocked inverter lagged stage 6 by about 90 ps, so the sampling edge
   found its output between the rails long after stage 6 had risen, the keeper pulled it back, and
   turn made a pulse to 0.6 V that upset the counter's first stage. The latch now takes stage 5
   through a 0.6/0.3 um inverter, which loads stage 5 about as the old latch input loaded stage 6,
   and its clocked inverter and keeper are 1.2/0.6 um. The LSB at ff_hot stayed 39.22 ps.

Counter clocked by a dip of turn
   With the faster latch the ff_hot sweep gave one reading at 1504 ps with a count of 2 where 1 was
   due (30 LSB high). The sampling edge had caught stage 5 as it switched, near position 7: turn
   dipped to between 0.69 and 0.84 V in nine readings 0.5 ps apart and came back, and the counter's
   first stage took one of those dips for a clock edge. The counter is now clocked through a Schmitt
   trigger on turn, switching near 0.46 and 0.96 V at ff_hot and 0.23 and 0.89 V at ss_cold (DC sweep
   of the trigger alone), which passes every whole edge of turn and none of the dips. A scratch
   rerun of the same 18 readings gave the right count in each.

LSB over 40 ps at ff_hot
   The flip-flops' input gates on the ring nodes grew from 2.15 to 2.4 um with the capture clock
   pair, and the LSB at ff_hot grew from 39.2 to 41.55 ps. The ring stages are now 1.4 um wide
   where they were 1.2 um, so they drive the fixed flip-flop and wire load faster.

TDC sweep too slow for CI
   The start-to-stop sweep of 384 readings in steps of LSB/8 costs about 230 timepoints a reading
   even with the ring idle, at about 14 ms a timepoint, and did not finish within 40 minutes at tt
   or ss_cold. The tdc bench now runs the sweep as eight segments side by side, each a separate
   ngspice run that finds the same LSB from the free ring first.

Counter read while its carry ripples
   The free ring's first counter check read c0 to c6 at the last stage's fall in each turn, 23
   stage delays after the counter clock, and gave 5 mismatches at tt. At turns 32, 64, 96 and 128 a
   carry bit sat at 0.86 or 0.92 V, and the overflow bit set after 128 whole turns. The counter
   ripples. c0 moves about 10 stage delays after its clock and each further bit about 3.3 later,
   so the carry into c6 at the wrap arrives about a turn (1.6 ns at tt) after its clock, and the
   overflow bit follows it. A reading was read out at least 8 ns after its stop, so the TDC was not
   at fault there. The check now gives a bit that the last counter clock toggled one more turn to reach
   its new level, and a rerun at tt gave no mismatch.

Counter bits lost after the stop at ff_hot
   The 5 pF conversion at ff_hot in the CI run of commit b63cef5 ended with all zeros, the code of
   a calibration without a valid reading, though each calibration edge's ring ran 6.1 ns as at
   2 pF. A rerun of the same deck to 10.4 us that saved the TDC's outputs showed the symptom. The
   ring stopped at 7.378 us with c0 to c6 at 0000101. At 7.4495 us, about 70 ns after the stop and
   at the falling clock edge, c6 and the overflow bit began to toggle many times a nanosecond, and
   the first reading was sampled with the overflow set and the counter at 0010101. The run spent
   about 15,000 timepoints in the 200 ns after each stop, against 850 at 2 pF. The tdc bench read
   its outputs 8 ns after the stop, so it never held a count for the 170 ns that the converter
   waits before its sample. At ff, 1.08 V and 85 C the linearity bench gave 6.914 at 2 pF and all
   zeros at 5 and 8 pF.

   The cause is the counter's toggle stage, whose nodes were dynamic except for a weak keeper on
   the precharge node. Once the ring stops, every stage's clock rests, and in three of a stage's
   four resting states a node floated: the precharge node low with the clock high, carry with the
   clock low, and the input node low with the clock high. A scratch copy of the tdc bench's deck
   with stops at 0.5 to 126.5 turns, read for 300 ns at ff_hot, showed the chain. Stage 0, with its
   clock low, left carry floating at 0.115 V. That is stage 1's clock, whose clocked pull-down
   then leaked about 30 times more, so stage 1's floating carry drooped 0.4 V in 200 ns. That is
   stage 2's clock, and it half opened stage 2's precharge device, which pulled the floating
   precharge node up until stage 2 toggled about 100 ns after the stop. Even with a clock at its
   rail the precharge device leaked 2.4 nA into a floating low precharge node (scratch operating
   point), 0.6 to 1 mV a nanosecond. The overflow node, precharged by the clear, fell from 1.32 to
   0.83 V within 300 ns.

   The tdc bench read at the controller's sampling instant alone still gave a DNL of 0.407 LSB and
   no step back at ff_hot over its sweep of 0 to 36 LSB. A count of 1 holds while the ring stops
   in the first stages of its second turn, because the counter's clock then rests high and stage
   0's carry is driven. Over two turns (608 readings) the sweep at ff_hot read c6 to c0 as 1001101
   with the overflow set where 0000001 was due from about 39 LSB on, and four of its sixteen runs
   stopped with 'timestep too small' at node clr as the counter toggled.

   Three sets of keepers failed before the kept one, each in a scratch copy of the tdc bench's
   decks. An NMOS from the precharge node to the evaluation node under carry, with a weak PMOS on
   carry under q, broke the count at ff_hot. While the clock was low the keeper charged the
   evaluation node from the precharge node, and at the next rising edge the precharge node sagged
   to 0.65 V as carry, bootstrapped to 1.5 V, began to fall, so carry stuck near mid-rail. Keepers
   from q to the precharge node under the clock and from the input node to the evaluation node
   under the precharge node held every node at ff_hot, but the free ring at ss_cold gave 225
   counter mismatches, from a missed toggle of c1 at the second turn on. At each rising clock edge
   the first keeper pulled the precharge node toward q while carry was still falling. With the
   input node's pull-down gated by clockb, the previous stage's q, and a PMOS keeper under the
   precharge node, the input node became a latch while the clock is high. Its NMOS keeper, still
   gated by the precharge node, pulled it down as the stage evaluated, so at ss_cold a falling q
   took 1.1 ns to reach the next stage and stage 3 missed a toggle at the eighth turn, and at tt
   the overflow bit set a turn late. The kept stage gates that keeper by the input node's own
   inverse, so that no keeper is on against a node that the stage is changing. A stage of the
   ripple then takes 0.31 to 0.33 ns at ss_cold against 0.30 ns with no keepers, and the free ring
   counts every turn at tt, ss_cold and ff_hot with an LSB of 39.23 ps at ff_hot.

   With stops at 0.5 to 85.5 turns and 300 ns of hold, every counter and overflow node then stayed
   within 7 mV of its rail at ff_hot, and no reading moved at ff_hot or ss_cold. With stops from
   0.7 to 120 ns after the start, every node stayed within 11 mV of its rail and no reading moved
   at tt, 1.32 V and 85 C, at ff, 1.08 V and 85 C and at ff_hot with worst-case passives.

   The CI run of commit 876adbf, with that stage, converted at every corner but gave 54.96 uW of
   analog power at tt against 36.7 uW before. The TDC drew 33 uA while cleared, against 0.02 uA
   with the dynamic counter (scratch copy of the tdc bench's deck at tt, 300 ns after the clear).
   Clear holds the precharge node low, and a stage whose input node was low kept it low through
   its latch while the PMOS keeper under the precharge node pulled it up, so the input node sat at
   0.27 V with both keepers on. Clear now also sets the input node high, which leaves every node of
   a cleared stage in agreement, and the TDC draws 0.02 uA while cleared. The TDC now has 446
   transistors, 58 of them for the keepers and the clear, over the plan's 400.

   With the keepers the tdc bench's operating point failed at tt and ss_cold, and it converged when
   any one kind of keeper was left out, so the DC solution of the TDC's latches had no margin even
   before. The TDC's supply in the bench now ramps up from 0 V under the clear. A ramp of the
   stimulus buffers' supply as well made the start buffer's output rise during the ramp, and the
   free-ring check took that for the start.

Whole converter
---------------

Conversion stopped in calibration with the latch flip-flops
   A 5 pF conversion at tt with the TDC of commit e464edf (``make convert``, 10 ns maximum step)
   stopped with 'timestep too small' at 8.229 us, 27 to 29 ns after a branch step's edge, as the
   early branch's shifter tripped and the early edge began to rise. Later runs stopped the same way
   at 10.229 and 11.029 us, and restarts from saved node voltages could not repeat it faithfully.

   The cause is in ngspice 45, not in a block. A trace in a rebuilt ngspice 45, made for design
   review case R30 and not repeated in this project, showed it. The step control proposes a step
   of about 1.25 ns across the shifter's trip and the ring's start, Newton does not converge in it,
   and the TDC's latch, counter and Schmitt-trigger nodes run away to kilovolts and then NaN,
   because the PSP models have no voltage limiting. ngspice then retries the step from that last
   Newton iterate, not from the last accepted solution, so every retry down to 1e-20 s starts from
   NaN. At the last accepted solution every node lies within 0.14 V of the rails. A stress run (``make
   convert-stress`` with the controller of commit 92c3e61 built for 2 settle periods and 100
   calibration readings) repeats it at the same time in every run, 3.37885 us with a 10 ns
   maximum step, after 284 CPU seconds. With ``set ngdebug`` the same run reports only
   'timestep too small ... cause unrecorded' at the stop and no node.

   Every whole-converter deck now runs with a 1 ns maximum step, which keeps each step short
   enough for Newton to converge at the trip. A larger step is used only where the stress run
   goes through to its end with it (``doc/records.rst``).

Conversion stopped in discharge
   The first conversion with the revised blocks stopped at 18.63 us with 'timestep too small', 27 ns
   after the twelfth measured discharge edge, while both branch loads were charging, after 3670 CPU
   seconds and 106,025 timepoints. Every earlier step had converted normally. With a 10 ns maximum
   step in place of 20 ns the same conversion ran to its end (code 12.449), and the convert deck
   now uses it.

Whole-converter run far too slow
   The first conversion at tt ran 15 CPU-minutes without reaching calibration. Each timepoint cost
   about 38 ms, since about 960 PSP transistors and 193 rppd resistors are evaluated at every
   Newton iteration, and the 692 transistors of the TDC's master-slave flip-flops took most of
   it. The converter decks now use KLU and the leaner TDC, and the controller rests the branches
   outside calibration and discharge with 4 calibration readings. The cost is still over budget
   (``doc/records.rst``, conversion cost).

Reference taps unsettled at the first conversion
   The tap filters settle with a time constant of about 2.7 us, and reach 0.1 mV only 30 us after
   a 1 us supply ramp, while the first conversion started 2 us after the ramp. The tap filters are
   now split between the rails, the taps settle within the controller's 24-period first settle, and
   the converter decks release reset 1 us after the ramp.

Timestep too small at ff_hot during reset
   The conversion at ff_hot stopped at 6.4 us, in the quiet stretch before reset release, with
   'timestep too small' after singular-matrix warnings on vref and a TDC gate node. Nothing was
   switching then. A 1 TOhm shunt from every node (``.option rshunt=1e12``) or a 10 ns maximum step
   each carried a copy of the deck past that point. The configuration's spice options now carry
   ``rshunt=1e12``.

Retry fault at ss_cold under the 1 ns step
   The 2 pF conversion at ss_cold (``linearity`` bench of commit 95b44a8) stopped with 'timestep too
   small' at 7.40126 us, 50 ns after the first calibration edge, after 11,234 timepoints. The steps
   had grown from 173 to 420 ps while the early output rose from 15 to 289 mV, so the 1 ns maximum
   step did not bound them, and the ring's start fell into the next step. Two XSPICE threshold
   watches on the early and signal outputs, at 5% and 12% of VDD, changed nothing (the same stop at
   the same timepoint), because an analog input crossing sets no breakpoint. Backward Euler
   (``maxord=1``) was tried the same way. A truncation tolerance of 0.5 (``.option trtol=0.5``)
   carried the same deck through its first two calibration readings. ngspice sets trtol to 1 in any
   deck with XSPICE devices, and ``set xtrtol=7`` stopped a copy of the tt stress deck at its
   first calibration edge, 2.98 us. The convert deck now sets trtol to 0.5.
