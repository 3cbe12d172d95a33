Recorded runs
=============

These are runs that CI does not repeat, or whose time matters for planning. Every figure is from
schematic simulation and names the command that made it.

Conversion cost
---------------

Every whole-converter run prints the CPU seconds of its own ngspice process (user and system time
from the operating system, never ngspice's analysis time, which is elapsed time) and its accepted
timepoints. The figures in this section come from schematic runs of the ``linearity`` bench
(``signoff sim signoff/cdc.toml linearity --corner C``) and of ``make convert``, and the cost
breakdown from the timepoints that the convert deck writes beside each log.

.. list-table:: Runs with ngspice's trtol of 1 and no edge watches, at tt
   :header-rows: 1

   * - Run
     - Code
     - CPU s
     - Timepoints
     - ms a timepoint
   * - ``linearity`` of commit 5796bfd, 2 pF
     - 6.484
     - 1676
     - 64,328
     - 26.1
   * - the same, 5 pF converted twice, run past the second done
     - 12.621
     - 3853
     - 146,030
     - 26.4
   * - the same, 8 pF
     - 18.770
     - 2235
     - 86,970
     - 25.7
   * - ``make convert`` with the follower of commit 95b44a8, 5 pF, stopped just after done
     - 12.609
     - 1713
     - 69,721
     - 24.6

A 5 pF conversion at tt therefore costs about 29 CPU-minutes against a budget of 12. In every run
a quiet clock period takes 274 timepoints, 200 of them set by the 1 ns maximum step, a period with
a branch edge about 600, and a ring nanosecond 219. Of the 8 pF run's written timepoints, power-up,
reset and the 24-period first settle take 15%, the four calibration readings 26% (each keeps the
ring running about 13 ns at tt), discharge 45% (about 1,200 a step, more in the last steps, where
the ring runs) and assembly 5%. The linearity runs of commit 5796bfd also ran on into the next
conversion, 3 to 10% of their timepoints, so the convert deck now stops just after its last done.

The CI run of commit b63cef5 on a clean clone (``.ci/run``, 73 minutes on 8 cores) ran the
``linearity`` bench with the deck as it is now, trtol 0.5 and the edge watches:

.. list-table:: Cost of the linearity bench's runs
   :header-rows: 1

   * - Corner
     - Timepoints a quiet period
     - Timepoints a branch-edge period
     - Timepoints a ring ns
     - ms a timepoint
     - CPU s at 2 / 5 / 8 pF
     - CPU minutes of one 5 pF conversion
   * - tt
     - 292
     - 716
     - 281
     - 21.8
     - 1600 / 3455 (two conversions) / 1983
     - about 31 (53% of the run's timepoints fall before the first done)
   * - ss_cold
     - 295
     - 726
     - 198
     - 21.3
     - 1985 / 2234 / 2642
     - 37
   * - ff_hot
     - 300
     - 854 (2 pF run)
     - 350
     - 22.0
     - 1299 / 2283 / 3218
     - 38, ending after calibration with all zeros

The budget of 12 CPU-minutes at tt and 25 at ss_cold is missed by about 2.6 and 1.5 times. The
whole-converter runs took 7038, 6861 and 6800 CPU seconds at tt, ss_cold and ff_hot, and the tdc
bench 2951, 3159 and 2854, 495 CPU-minutes in all. The block benches add about 13 CPU-minutes
(follower 53 to 116 s, string 22 to 33 s, mux 38 to 45 s and frontend 107 to 115 s a corner, by
``/usr/bin/time`` on the bench runs made while the blocks were designed), so CI stays within its
600 CPU-minutes. In that run the tdc bench's segments were set to the lowest priority by hand
after 20 minutes, as the tdc bench now does itself, so that the longest conversions set the wall
time.

What was tried on the ring's cost, each on a copy of the stress deck cut at 4.2 us (tt, 2 settle
periods, first calibration reading only):

.. list-table::
   :header-rows: 1

   * - Change
     - Timepoints
     - Ring timepoints a ns
   * - none
     - 19,741
     - 220
   * - counter outputs c0 to c6 cut from the controller's bridges
     - 19,670
     - 219
   * - supply source resistance 1 mOhm in place of 1 Ohm
     - 19,737
     - 220
   * - 20 pF on the supply node
     - 19,756
     - 220
   * - ``set xtrtol=7`` (trtol 7, as in the tdc bench)
     - stopped at 2.98 us with 'timestep too small'
     -

The ring costs twice the tdc bench's timepoints a nanosecond because ngspice sets trtol to 1 in any
deck with XSPICE devices, while the tdc bench, which has none, keeps the default of 7. Nothing else
switches while the ring runs. With trtol 7 the first early edge's trip stops the run in ngspice's
NaN retry fault (``doc/failures.rst``), so this lever is closed.

Retry fault and the stress deck
-------------------------------

``make convert-stress`` converts 5 pF at tt with the controller built for 2 settle periods and 100
calibration readings. The runs so far, each at tt:

.. list-table::
   :header-rows: 1

   * - Deck and controller
     - Result
     - CPU s
   * - controller of commit 92c3e61, 10 ns maximum step
     - 'timestep too small' at 3.37885 us, the same in a second run with ``set ngdebug``
     - 284
   * - controller of commit 5796bfd, 1 ns maximum step, trtol 1
     - no fault, stopped by hand when the deck changed
     - 4,009
   * - commit cd8bce7, 1 ns and trtol 0.5
     - no fault, stopped by hand when the deck changed
     - about 1,900
   * - commit b63cef5, 1 ns, trtol 0.5 and the edge watches, at the lowest priority beside CI
     - no fault in its first 49 CPU-minutes, still running when this was written
     - 2,923 so far

The same fault stopped whole conversions at ss_cold under the 1 ns step, which the stress deck at
tt did not show: 2 pF at 7.40126 us with trtol 1 and 5 pF at 8.20102 us with trtol 0.5, each at
the early edge of a calibration reading. A threshold watch that only feeds the logic changed
nothing, and ``itl4=8`` gave the same stop at the same time. A watch whose bridge output restarts
the time step at 15% and 35% of VDD on both branch outputs carried the failing 5 pF deck through its
first two calibration readings with 34,083 timepoints to 8.6 us, about what trtol 0.5 alone takes
there. Backward Euler (``maxord=1``) ran 24 CPU-minutes on the 2 pF deck without reaching 8.6 us
and was stopped. The convert deck now holds the 1 ns step, trtol 0.5 and the watches.

Conversion with the revised blocks
----------------------------------

A 5 pF conversion at tt was run with the revised front end, mux, follower, string and TDC (the
TDC of commit ac23d52, before its sampling flip-flops were given their own clock pair) and the
controller's sequence of the first converter, which toggles both branches in every period and
calibrates with 16 readings. The run was ``signoff sim sweeps/cdc_sweeps.toml conversion --corner
tt`` (``make convert``), with rst_n released 1 us after the 1 us supply ramp. The cost figures come
from the timepoints that the convert deck writes beside its log.

.. list-table::
   :header-rows: 1

   * - Figure
     - First run, 20 ns maximum step
     - Second run, 10 ns maximum step
   * - Result
     - stopped at 18.63 us with 'timestep too small', in the twelfth discharge step
     - count 12, fine 115, code 12.449, done 19.20 us after rst_n release
   * - CPU seconds
     - 3670 to that point
     - 6062
   * - Timepoints
     - 106,025 to that point
     - 122,684
   * - Milliseconds a timepoint
     - 34.6
     - 49.4
   * - Timepoints a period with a branch edge
     - 424
     - 421
   * - Timepoints a quiet period before reset release
     - 105
     - 110
   * - Timepoints a ring nanosecond
     - 128
     - 86

The second run shared the cores with a CI run for most of its length, which raised its cost a
timepoint. The convert deck now uses the 10 ns maximum step. The code of the first converter at
the same capacitance was 11.84, with a C_sw that was not a capacitance.

Against the first converter (800 timepoints a branch-edge period, 550 a ring nanosecond) the new
blocks halve the cost of an edge and cut the ring's cost by four, but a timepoint still costs about
35 ms, and the controller's sequence keeps both branches toggling in each of the conversion's
periods. The next steps are the controller's new sequence (branches at rest outside calibration
and discharge, 4 calibration readings) and the budget of 8 CPU-minutes at tt.

A third run, with the TDC of commit e464edf (latch flip-flops whose outputs give out the inverse of
the sampled level, and the decoders that take it), was made the same way with the 10 ns maximum
step, beside the tdc bench runs and the CI run. It stopped with 'timestep too small' at 8.229 us,
at the rising edge of a branch step in calibration, after 3126 CPU seconds and 16,719 written
timepoints. Later runs, each beside tdc bench runs, stopped the same way as an early edge rose:

.. list-table::
   :header-rows: 1

   * - TDC and deck
     - Stopped at
     - CPU s
     - Timepoints
   * - Gating latch fed from stage 5, a copy of the deck that saved every node
     - 11.029 us
     - 2488
     - 58,515
   * - The same TDC, trapezoidal integration in the converter deck
     - 2.830 us
     - 229
     - 2,058
   * - The same TDC, start and stop through kit buffers in the core
     - 7.829 us
     - 1283
     - 19,460
   * - Kept TDC (Schmitt-triggered counter clock), the committed deck
     - 10.229 us
     - 3557
     - 48,421

The trapezoidal integration and the buffers were taken back (``doc/failures.rst``). No whole
conversion has finished with the latch flip-flops.

Conversion CPU time of the first converter
------------------------------------------

One 5 pF conversion from a supply ramp, measured by ``signoff run signoff/cdc.toml`` on a clean
clone of commit f882c7b (the ``convert`` bench prints ``cpu_seconds``). The tt run was let run past
the bench's time-out to its end. CI stops the same run after 30 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - What happened
   * - tt
     - 124 minutes
     - code 11.84 (count 11, fine 215), done 18.8 us after reset release
   * - ss_cold
     - over 100 minutes
     - still in the discharge phase when stopped
   * - ff_hot
     - 40 s
     - stopped with 'timestep too small' at 6.4 us, before reset release

A timepoint costs 40 to 60 ms, because about 850 PSP transistors and 193 rppd resistors are evaluated
at every Newton iteration, and the TDC holds 529 of the transistors. The ring sets the number of
timepoints: each calibration reading keeps it running for about 9 ns at tt and 23 ns at ss_cold,
at a few picoseconds a step. Reset takes about 4 CPU-minutes of the run, the 24-period settle
about 10, and calibration most of the rest.

CI wall time
------------

The CI run of commit b63cef5 on a clean clone, the first with the linearity bench, took 73
minutes on 8 cores (spec check 4337 s) and ended SIGNOFF FAIL on one item alone, a pending row for
conversion_time, which the run met at every corner (18.15, 17.75 and 17.35 us). That row has since
left ``signoff/pending``. Every other failing item was on the pending list.

The CI run (``.ci/run``) of commit 9b3c5d2 on a clean clone took about 36 minutes on 8 cores, of
which the spec check took 1949 s. The tdc bench sets that time: its eight segments took 11,558,
12,064 and 10,993 CPU seconds in all at tt, ss_cold and ff_hot, and they share the cores with the
other benches. The CI run of commit 0ed3ba2 on a clean clone gave the same figures, ended SIGNOFF
OPEN and took 2037 s.

The CI run of commit e464edf on a clean clone, with the latch flip-flops in the TDC, took 1704 s
(28.4 minutes) on 8 cores and ended SIGNOFF OPEN. The spec check took 1669 s. Its tdc bench took
10,187, 10,654 and 9,606 CPU seconds at tt, ss_cold and ff_hot, with a whole conversion and a
single-reading rerun running beside it. Its figures are those of the tdc bench runs above.

The CI run of commit 6caacbe on a clean clone, with the Schmitt-triggered counter clock in the TDC,
took 1856 s (31 minutes) on 8 cores and ended SIGNOFF OPEN. The spec check took 1826 s. Its tdc
bench took 11,373, 11,918 and 11,132 CPU seconds at tt, ss_cold and ff_hot, with a whole conversion
running beside it, and gave the figures of the kept TDC's tdc bench runs above (DNL 0.176, 0.176 and
0.412 LSB, no step back, largest error 1 LSB).

The first converter's sign-off run of commit f882c7b on a clean clone took 127 minutes, set by its
conversions and their time-out then (95 minutes), and by a pause that let the tt conversion finish.

Follower loop gain
------------------

Each Vref pair device is now two series channels under one gate, a short source-side channel under a
wide drain-side one, and the drift row is met at every corner. The loop gain row is not. Every
figure below comes from ``signoff sim signoff/cdc.toml follower --corner C`` (schematic), given as
tt / ss_cold / ff_hot. The drift is the change of the Vref follower's error from 27 C and 1.2 V.
Headroom is the Vds of the diode-side drain-side channel above the model's saturation voltage, at
trim code 31.

.. list-table::
   :header-rows: 1

   * - Sizing (source-side, drain-side, mirror)
     - Loop gain (dB)
     - Drift (mV)
     - gm (uS)
     - Headroom Vref / Vearly at ss_cold (V)
   * - 8u/0.8u ng=4 under 240u/3u ng=32, mirror 256u/10u (in use)
     - 49.6 / 51.3 / 46.8
     - 0 / 0.133 / 0.352
     - 124.6 / 148.4 / 108.6
     - 0.049 / 0.030

Phase margins are 64.7 to 67.8 degrees for Vref and 69.1 to 75.4 degrees for Vearly, into 2 and
8 pF. The Vearly pair keeps two equal 96u/4u channels and a 256u/4u mirror, which gives 34.6 / 36.8
/ 32.5 dB, since its error is the same in calibration and discharge. The bench took 62, 116 and
53 CPU seconds.

The earlier single-channel sizings, each with a 160u to 384u pair, are kept for the record:

.. list-table::
   :header-rows: 1

   * - Sizing
     - Loop gain (dB)
     - Drift (mV)
     - Note
   * - Pair 160u/4u, mirror 32u/2u, 8 uA tail (first design)
     - 29.2 / 31.1 / 25.1
     - 0 / -1.45 / +3.20
     - gm 100.8 uS at ff_hot
   * - Pair 320u/16u, mirror 64u/8u, 8 uA tail
     - 32.6 / 34.5 / 28.5
     - 0 / -0.71 / +1.87
     - gm 92.7 uS at ff_hot, below its row
   * - Pair 192u/16u, mirror 256u/4u, 12 uA tail
     - 32.6 / 34.1 / 31.1
     - 0 / -1.46 / +2.22
     - tap settling 1.5 times slower, tap noise up
   * - Pair 384u/32u, mirror 256u/4u, 12 uA tail
     - 34.1 / 35.5 / 31.8
     - 0 / -1.24 / +1.89
     - heavier still on the taps
   * - Pair 96u/8u, mirror 256u/4u, 12 uA tail (previous design)
     - 31.0 / 32.6 / 29.7
     - 0 / -1.71 / +2.65
     - gm 116 uS at ff_hot

The single-channel limit is the output-side pair device, which works at Vds = Vgs. A sweep of
the kit's lv NMOS at that bias (tt, 4 uA) gave gm/gds of about 30 at L = 4 um, 45 at 16 um and 65
at 64 um. With the composite pair the same device's drain-side channel sits near its saturation
voltage when hot, which holds the gain under 50 dB at 85 C.

The follower bench was run outside CI at the crossings of the ranges with ``signoff sim
sweeps/crossings.toml follower --corner C``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain (dB)
     - Drift (mV)
     - gm (uS)
     - Headroom Vref / Vearly (V)
   * - tt_hv_hot (1.32 V, 85 C)
     - 47.67
     - +0.290
     - 107.1
     - 0.072 / 0.069
   * - tt_lv_cold (1.08 V, -40 C)
     - 51.15
     - -0.169
     - 150.1
     - 0.061 / 0.043
   * - ss_hv_cold
     - 52.11
     - +0.080
     - 151.2
     - 0.130 / 0.096
   * - ff_lv_hot
     - 45.67
     - +0.036
     - 107.0
     - 0.007 / 0.020
   * - tt_lv_hot
     - 47.26
     - -0.058
     - 105.5
     - -0.009 / 0.003
   * - tt_hv_cold
     - 51.91
     - +0.049
     - 152.8
     - 0.141 / 0.109
   * - ss_cold_bcs
     - 51.34
     - -0.134
     - 148.4
     - 0.050 / 0.030
   * - ff_hot_wcs
     - 46.80
     - +0.352
     - 108.6
     - 0.088 / 0.086

Phase margins at the crossings run from 64.5 to 68.2 degrees (Vref) and 68.0 to 76.2 (Vearly). The
headroom is lowest at 1.08 V and 85 C, where the Vref diode-side drain-side channel sits at its
saturation edge. No row fails there, but it is the weakest point of this sizing.

The string with this follower (``signoff sim signoff/cdc.toml string --corner C``) settles in
5.39 / 5.93 / 4.81 us with 21.7 / 18.7 / 24.6 uV of tap noise. At the eight crossings
(``signoff sim sweeps/crossings.toml string``) it settles in 4.68 to 6.25 us, worst at
ff_hot_wcs, with 18.2 to 24.9 uV.

Controller testbench
--------------------

The controller runs in Icarus Verilog 13 alone, without ngspice, for each build of
``tests/rtl/tb_cdc_ctrl.sv`` with the RTL (``python3 -m pytest -q tests/test_controller*.py``).

.. list-table::
   :header-rows: 1

   * - Build
     - Result
     - CPU seconds
   * - 4 calibration readings
     - 196 passed, 0 failed
     - 0.3 to 0.6
   * - 8 calibration readings
     - 196 passed, 0 failed
     - 0.5 to 0.6
   * - 100 readings and 2 settle periods, through the co-simulation wrapper
     - 196 passed, 0 failed
     - 2.7 to 2.8

With the patches in ``tests/cases/mutations`` applied to a copy, no_step_clear fails 104 of 196
cases, truncated_out1 50 and last_reading_sum 55. A first conversion at count 17 ends 89 periods
(17.8 us) after reset release with 4 readings and 105 periods (21.0 us) with 8. ``make
logic-power`` maps the controller onto the kit's cells (119 flip-flops and 4 clock-gate latches,
13,205 um2) and puts its power at 26.1 uW from the typical Liberty at 1.2 V, with every input
toggling in one clock period of twenty. That activity is a guess, not the run's.

tdc bench with one free ring
----------------------------

The bench runs one free ring up to the counter's overflow, then 304 readings in eight segments with
its LSB. Each run was ``TDC_PARALLEL_RUNS=4 signoff sim signoff/cdc.toml tdc --corner C``
(schematic), four ngspice runs at once. CPU seconds are the processes' own.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - Steps back
     - Largest error (LSB)
     - Free-ring LSB (ps)
     - Range (ns)
     - Counter mismatches
     - CPU s (free ring)
   * - tt
     - 0.172
     - 0
     - 1
     - 53.38
     - 206.3
     - 0 of 129
     - 3199 (556)
   * - ss_cold
     - 0.176
     - 0
     - 1
     - 83.11
     - 321.7
     - 0 of 129
     - 3403 (540)
   * - ff_hot
     - 0.407
     - 0
     - 1
     - 39.22
     - 151.5
     - 0 of 129
     - 3328 (509)

Readings ran over codes 1 to 36 at tt, 0 to 35 at ss_cold and 2 to 37 at ff_hot. The free ring
takes 102, 67 and 126 timepoints a nanosecond at tt, ss_cold and ff_hot, and draws 383, 208 and
615 uA while it runs.

Leakage over a conversion of Cref
---------------------------------

Each figure comes from ``signoff sim signoff/cdc.toml BENCH --corner C`` (schematic), with the CPU
seconds of the run. The leakage is summed over the steps of a Cref conversion from VDD down to Vref
as a share of the code. The mux of commit def28c0 had a series charge switch, an always-on
injection dummy and an 8 um Cref gate.

.. list-table::
   :header-rows: 1

   * - Mux
     - Corner
     - Leakage (%)
     - Other figures
     - CPU s
   * - commit def28c0
     - tt / ss_cold / ff_hot
     - 0.036 / 0.005 / 0.425
     - C_sw drift 0.000 / 0.073 / 0.078%, mux_charge 0.001 / 0.001 / 0.008 mV
     - 93 / 109 / 106
   * - shared 3u vcx device, 2u Cref gate, 8u/0.2u Vref gate
     - ff_hot
     - 0.093
     - mux_charge 0.192 mV at ss_cold, over its row
     - 125
   * - shared 3.5u vcx device, 1.5u Cref gate, 10u/0.2u Vref gate
     - ss_cold
     - 0.092 (scratch meter)
     - mux_charge 0.099 mV at ss_cold, no margin
     - 41
   * - shared 4u vcx device, 1.2u Cref gate, 16u Vref gate, 2 fF bus
     - tt / ff_hot
     - 0.005 / 0.091
     - frontend bench stopped at ss_cold with 'timestep too small' (``doc/failures.rst``)
     - 113 / 112
   * - the same with a 3 fF bus (in use, commit b63cef5)
     - tt / ss_cold / ff_hot
     - 0.00497 / 0.00105 / 0.0910
     - mux_charge 0.040 / 0.056 / 0.028 mV, injection 6.2 / 4.9 / 6.8 fC
     - 107 / 110 / 115

With the mux in use every frontend row holds: C_sw 173.2 / 189.8 / 156.6 fF, drift 0.0001 / 0.073
/ 0.078%, capacitor share 98.2 / 98.6 / 97.7%, delay 41.2 / 80.2 / 26.5 ns, deadline 58.5 / 134.5 /
35.1 ns, settled 99.994 / 99.985 / 99.996%, S 190.7 / 628.8 / 86.9 ps/mV. Meters on each device on
vcx at ff_hot, in a copy of the held-Vcx circuit, put 0.042% of the code in the shared device,
0.017% in the Cref gate, 0.028% in the front end at rest and 0.005% in the sensor gate, against
0.128%, 0.114%, 0.028% and 0.005% with the old mux, which also had 0.079% in its Vref gate and
0.069% in its dummy.

Scratch decks outside the benches show what the new mux costs elsewhere. The off supply device
leaks about 35 nA into the Vref follower's output at ff_hot. The Vref path has 3.9 to 5.2 kOhm,
and a step's drop leaves 8.5e-4 of itself after 400 ns at ff_hot and 3.9e-3 at ss_cold, against
3.4e-4 and 2.0e-4 before (about 0.010% and 0.05% of the code). No bench judges either yet.

TDC sampling flip-flop
----------------------

The sampling flip-flop of commit 34b4fb7 held its output on a dynamic node, and a capture that froze
its input stage between the rails left that output between the rails at the read-out. These are the
flip-flops tried since, each in the ``tdc_flipflop`` deck (``signoff sim sweeps/cdc_sweeps.toml
tdc_flipflop --corner C``), which gives the capture skew, rising data less falling data, and the
number of fine-pass outputs still between 20% and 80% of the supply 1.15 ns after the clock. The
resolution times come from scratch runs, not kept in the repository, that bisected the data edge
of a copy of that deck to within 1e-17 s of the capture instant and timed the output's last
crossing of VDD/2 for data edges 1e-15, 1e-13 and 1e-11 s away.

.. list-table::
   :header-rows: 1

   * - Flip-flop
     - Skew at tt (ps)
     - Between the rails at tt
     - Resolution 1e-15 s from the capture instant, tt
   * - Static output inverter, weak keepers from its output back to the precharged node
     - +10.9
     - 1
     - over 4.3 ns (the run's end), 1.4 ns at 1e-12 s
   * - Latch of the input node and the precharged node, no pull-up on the precharged node
     - not run
     - not run
     - 3.9 ns, 0.26 ns at 1e-12 s
   * - Full latch of the input node and the precharged node, 14 transistors
     - not run
     - not run
     - 0.62 ns
   * - The same with the output buffer left out (q inverted), 13 transistors, data device 0.2 um
     - +61.0
     - 0
     - 0.53 ns (ss_cold: 1.4 ns, and 2.8 ns on the other side)
   * - Data device 0.5 um
     - +54.0
     - 0
     -
   * - Data device 0.5 um, input-node pull-down 0.15/1 um
     - +44.9
     - 0
     -
   * - Data device 1 um, input-node pull-down 0.15/1 um
     - +42.8
     - 0
     -
   * - The same with a weak 0.15/0.5 um pull-up on the precharged node
     - +41.8
     - 0
     -
   * - Input stage NMOS and data device 0.7 um, input-node pull-down 0.15/1 um
     - +11.1
     - 0
     -
   * - Input stage PMOS 1.8 um and NMOS 0.8 um, data device 0.8 um, input-node pull-down 0.15/1 um
       (the first tdc bench runs below)
     - -0.9 (ss_cold +6.6, ff_hot -7.9)
     - 0 (ss_cold 2)
     - 0.82 ns (ss_cold 1.45 ns, and 3.0 ns on the other side)
   * - The kept one with the input-node pull-up 0.5 um and pull-down 0.15/0.5 um
     - +8.1 (ss_cold +17.0)
     - 0 (ss_cold 0)
     - ss_cold 1.7 ns
   * - The kept one with feedback devices 0.6, 0.2/0.5 and 0.5 um and data device 1.2 um
     - +15.1 (ss_cold +28.1)
     - 0 (ss_cold 2)
     - ss_cold 1.5 ns
   * - Clock devices of the input stage 2.4 um (PMOS) and 1.2 um (NMOS), data device 0.5 um
     - +12.1
     - 0
     -
   * - Clock devices 3.2 and 1.2 um
     - -7.9
     - 0
     -
   * - Clock devices 3.2 and 1.0 um
     - -22.2
     - 0
     -
   * - Clock devices 2.8 and 1.2 um (kept)
     - +1.1 (ss_cold +12.8, ff_hot -6.9)
     - 0 (ss_cold 1)
     - not run
   * - The same, with the sampling line's pull-up reordered and the wider gating latch on the
       sampling line
     - +0.07 (ss_cold +12.7, ff_hot -8.1)
     - 0 (ss_cold 1)
     - not run

tdc bench runs
--------------

Each run is ``signoff sim signoff/cdc.toml tdc --corner C`` (schematic), eight segments side by side.

.. list-table::
   :header-rows: 1

   * - TDC
     - Corner
     - DNL (LSB)
     - Steps back
     - Largest error (LSB)
     - CPU s
   * - Latch flip-flops of the first kept sizing, ring enable cut by the sampling line, step LSB/8
     - tt
     - no figure: 7.89 points a code, code 1 four points wide
     -
     -
     - 3627
   * - The same with the ring enable cut by the capture clock and a step of LSB/8.5
     - tt
     - 0.183
     - 2
     - 1
     - 3924
   * -
     - ss_cold
     - 0.183
     - 2
     - 1
     - 5836
   * -
     - ff_hot
     - 0.425
     - 1
     - 420 (a count of 14 at position 11)
     - 4927
   * - Clock devices of the input stage 2.8 and 1.2 um, data device 0.5 um, gating-latch keeper
       0.8/0.5 um
     - tt
     - 0.059
     - 1 (at 6 ps)
     - 1
     - 10096
   * -
     - ss_cold
     - 0.298
     - 2 (at 937 and 2812 ps)
     - 1
     - 10591
   * -
     - ff_hot
     - no figure: overflow set at 917 ps, count 18
     -
     -
     - 9741
   * - Gating latch fed from stage 5 through a 0.6/0.3 um inverter, its clocked inverter and keeper
       1.2/0.6 um, and the enable and sampling-line pull-ups with their late input next to the output
     - tt
     - 0.173
     - 0
     - 1
     - 10882
   * -
     - ss_cold
     - 0.296
     - 2 (at 1408 and 2816 ps, each the first reading of a run)
     - 1
     - 11428
   * -
     - ff_hot
     - 0.412
     - 1
     - 30 (a count of 2 at 1504 ps)
     - 10684
   * - The same with the counter clocked through a Schmitt trigger, the first stage's inner node held
       at VDD while the ring rests, the clear released 0.9 ns before the start and one reading not
       kept at the start of each run (kept)
     - tt
     - 0.176
     - 0
     - 1
     - 12356
   * -
     - ss_cold
     - 0.176
     - 0
     - 1
     - 12914
   * -
     - ff_hot
     - 0.412
     - 0
     - 1
     - 12139

Each group of three runs went side by side, and the last nine with a whole conversion as well, so
their CPU seconds grew with that load: the same tt sweep of the first latch flip-flops took 3924 CPU
seconds with little else running. The free ring's LSB in the kept runs was 53.38 ps at tt, 83.11 ps
at ss_cold and 39.22 ps at ff_hot, and the range 319.1 ns at ss_cold.

TDC counter hold
----------------

The controller samples a reading one clock period after it releases the TDC's clear, up to 200 ns
after the stop. The tdc bench reads there, over 608 readings (two ring turns with both counter
wraps). Each run is ``signoff sim signoff/cdc.toml tdc --corner C`` (schematic), and
``signoff sim sweeps/crossings.toml tdc --corner ff_lv_hot`` at ff, 1.08 V and 85 C. The counter of
commit 98a3223 has dynamic nodes, and the kept counter has keepers on every node. The runs of the
kept counter went with ``TDC_PARALLEL_RUNS=2``, four corners side by side.

.. list-table::
   :header-rows: 1

   * - Counter
     - Corner
     - Sweep
     - DNL (LSB)
     - Steps back
     - Largest error (LSB)
     - Free-ring LSB (ps)
     - Range (ns)
     - Counter mismatches
     - CPU s
   * - Commit 98a3223
     - ff_hot
     - 304 readings, 0 to 36 LSB
     - 0.407
     - 0
     - 1
     - 39.22
     - 151.5
     - 0
     - 1375
   * -
     - ff_hot
     - 608 readings
     - no figure: wrong counts with the overflow set from about 39 LSB, four runs stopped
     -
     -
     - 39.22
     -
     -
     - 1859 until the stop
   * - Keepers and clear of the input node (kept)
     - tt
     - 608 readings, 1 to 72
     - 0.174
     - 0
     - 1
     - 53.39
     - 206.6
     - 0
     - 4262
   * -
     - ss_cold
     - 608 readings, 0 to 71
     - 0.176
     - 0
     - 1
     - 83.10
     - 321.7
     - 0
     - 4247
   * -
     - ff_hot
     - 608 readings, 2 to 73
     - 0.412
     - 0
     - 1
     - 39.22
     - 151.7
     - 0
     - 4061
   * -
     - ff_lv_hot
     - 608 readings, 1 to 72
     - 0.295
     - 0
     - 1
     - 55.13
     - 213.3
     - 0
     - 3795

The kept runs shared the cores with five scratch runs, which raised their CPU seconds. The free ring
of the kept counter draws 323, 219, 479 and 295 uA at tt, ss_cold, ff_hot and ff_lv_hot while it
runs, and takes 101, 67, 126 and 84 timepoints a nanosecond. Cleared, the TDC draws 0.02 uA at tt
and 0.46 uA at ff_hot (scratch copy of the deck, 300 ns after the clear), where the keepers without
the clear of the input node drew 33 uA at tt.

The linearity bench at ff_hot and at ff, 1.08 V and 85 C (``signoff sim signoff/cdc.toml linearity
--corner ff_hot`` and ``signoff sim sweeps/crossings.toml linearity --corner ff_lv_hot``,
schematic, three runs side by side each):

.. list-table::
   :header-rows: 1

   * - Counter
     - Corner
     - Code at 2, 5 and 8 pF
     - INL (%)
     - Time at 8 pF (us)
     - CPU s at 2, 5 and 8 pF
   * - Commit 98a3223
     - ff_lv_hot
     - 6.914, 0, 0
     - no figure (50)
     - 10.35, the time of a code of all zeros
     - 715, 1016, 881
   * - Keepers, without the clear of the input node
     - ff_hot
     - 6.910, 13.660, 20.469
     - 0.216
     - 18.95
     - 694, 842, 1039
   * -
     - ff_lv_hot
     - 6.914, 13.691, 20.504
     - 0.129
     - 18.95
     - 698, 844, 1031

The hold of every counter and overflow node was also run in a scratch copy of the tdc bench's deck,
not kept in the repository. It had nine readings with stops at 0.5 to 85.5 turns of the free ring,
each held for 300 ns, and the kept counter's nodes stayed within 7 mV of their rails at ff_hot and
ss_cold, and within 11 mV at tt with 1.32 V and 85 C, at ff_lv_hot and at ff_hot with worst-case
passives (stops from 0.7 to 120 ns there). No reading moved at any of them. The counter of commit
98a3223 in the same deck at ff_hot moved 6 of 8 readings within 300 ns.

Crossings of the ranges
-----------------------

Each redesigned block's bench was run once at the crossings of the supply, temperature and process
ranges, by ``signoff sim sweeps/crossings.toml BENCH --corner C`` (``make crossings`` runs them all),
on the schematic. Every row of the follower's and the string's bench except the follower's gain and
drift, and every row of the frontend and mux benches, is met at every crossing.

.. list-table:: Front end and mux
   :header-rows: 1

   * - Corner
     - C_sw (fF)
     - Drift (%)
     - Leakage (%)
     - Delay (ns)
     - Deadline (ns)
     - Settled (%)
     - S (ps/mV)
     - Mux error (mV)
   * - ss_hv_cold
     - 189.89
     - -0.009
     - 0.005
     - 39.1
     - 58.1
     - 99.994
     - 188
     - 0
   * - ff_lv_hot
     - 156.55
     - +0.033
     - 0.028
     - 37.2
     - 50.2
     - 99.995
     - 161
     - 0.009
   * - tt_lv_cold
     - 173.07
     - -0.073
     - 0.009
     - 48.1
     - 73.0
     - 99.993
     - 301
     - 0.001
   * - tt_hv_hot
     - 173.31
     - +0.066
     - 0.0006
     - 37.0
     - 50.6
     - 99.994
     - 137
     - 0.002
   * - tt_lv_hot
     - 173.22
     - +0.016
     - 0.013
     - 57.4
     - 81.4
     - 99.990
     - 294
     - 0.004
   * - tt_hv_cold
     - 173.18
     - -0.011
     - 0.016
     - 27.5
     - 38.9
     - 99.996
     - 113
     - 0
   * - ss_cold_bcs
     - 156.09
     - -0.084
     - 0.004
     - 65.5
     - 109.2
     - 99.991
     - 495
     - 0.001
   * - ff_hot_wcs
     - 190.31
     - +0.068
     - 0.061
     - 32.3
     - 42.9
     - 99.994
     - 109
     - 0.008

.. list-table:: Follower and string
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Drift (mV)
     - gm (uS)
     - PM Vref, 2p / 8p (deg)
     - PM Vearly, 2p / 8p (deg)
     - k_ref code 0 / 31
     - Noise (uV)
     - Settled (us)
   * - ss_hv_cold
     - 32.64
     - 0.14
     - 168.2
     - 63.6 / 70.9
     - 69.6 / 75.5
     - 0.68499 / 0.71498
     - 20.46
     - 6.21
   * - ff_lv_hot
     - 29.62
     - 0.47
     - 114.5
     - 64.2 / 72.0
     - 70.1 / 76.4
     - 0.68476 / 0.71479
     - 28.44
     - 4.42
   * - tt_lv_cold
     - 32.55
     - 1.88
     - 167.7
     - 63.3 / 70.6
     - 68.9 / 74.9
     - 0.68480 / 0.71486
     - 21.90
     - 4.92
   * - tt_hv_hot
     - 29.73
     - 2.52
     - 114.4
     - 64.6 / 72.4
     - 70.7 / 76.8
     - 0.68501 / 0.71497
     - 26.63
     - 5.09
   * - tt_lv_hot
     - 29.81
     - 0.27
     - 112.6
     - 64.8 / 72.6
     - 70.8 / 76.9
     - 0.68504 / 0.71499
     - 27.01
     - 4.96
   * - tt_hv_cold
     - 32.54
     - 0.14
     - 171.2
     - 63.0 / 70.3
     - 68.7 / 74.8
     - 0.68479 / 0.71485
     - 21.50
     - 4.89
   * - ss_cold_bcs
     - 32.64
     - 1.71
     - 164.7
     - 63.3 / 70.8
     - 68.5 / 74.7
     - 0.68460 / 0.71475
     - 23.59
     - 4.29
   * - ff_hot_wcs
     - 29.66
     - 2.65
     - 116.3
     - 64.7 / 72.4
     - 71.1 / 77.0
     - 0.68500 / 0.71488
     - 25.05
     - 5.66

The tdc bench was run at the crossings by ``signoff sim sweeps/crossings.toml tdc --corner C``
(schematic): with the TDC of commit e464edf at four of them, two at a time, and with the kept TDC
(Schmitt-triggered counter clock, commit 6caacbe) at all eight, three side by side beside a whole
conversion and then five side by side, which is why their CPU seconds are high. ss_cold_bcs and
ff_hot_wcs differ from ss_cold and ff_hot only in the resistor and capacitor corners, and the TDC
holds no resistor or capacitor of the kit, so they give the figures of ss_cold and ff_hot.

.. list-table:: TDC
   :header-rows: 1

   * - Corner
     - Free-ring LSB (ps)
     - Range (ns)
     - DNL (LSB)
     - Steps back
     - Largest error (LSB)
     - CPU s
   * - ss_hv_cold, TDC of e464edf
     - 49.59
     - 190.4
     - 0.184
     - 1
     - 1
     - 6909
   * - ff_lv_hot, TDC of e464edf
     - 55.07
     - 211.5
     - 0.298
     - 2
     - 1
     - 6455
   * - tt_lv_cold, TDC of e464edf
     - 67.68
     - 259.9
     - 0.29
     - 1
     - 1
     - 7043
   * - tt_hv_hot, TDC of e464edf
     - 46.06
     - 176.9
     - 0.298
     - 1
     - 1
     - 6651
   * - ff_lv_hot, kept TDC
     - 55.14
     - 211.7
     - 0.294
     - 0
     - 1
     - 11654
   * - tt_lv_hot, kept TDC
     - 67.48
     - 259.1
     - 0.18
     - 0
     - 1
     - 11956
   * - tt_hv_cold, kept TDC
     - 42.79
     - 164.3
     - 0.061
     - 0
     - 1
     - 12136
   * - ss_hv_cold, kept TDC
     - 49.66
     - 190.7
     - 0.059
     - 0
     - 1
     - 21499
   * - tt_lv_cold, kept TDC
     - 67.76
     - 260.2
     - 0.176
     - 0
     - 1
     - 21233
   * - tt_hv_hot, kept TDC
     - 46.1
     - 177.0
     - 0.296
     - 0
     - 1
     - 20524
   * - ss_cold_bcs, kept TDC
     - 83.11
     - 319.1
     - 0.176
     - 0
     - 1
     - 21544
   * - ff_hot_wcs, kept TDC
     - 39.22
     - 150.6
     - 0.412
     - 0
     - 1
     - 20337

With Vcx held at VDD, the off PMOS devices on vcx leak 2.7% of a step's charge per step at ff_hot
(3.0% at ff_lv_hot, 0.6% at tt and 85 C). The leakage row holds Vcx at 0.70 VDD, where it is
0.073%, but the first discharge steps start near VDD. That stays open until a conversion at ff_hot
shows its effect on the code.

Runs not made yet
-----------------

``make convert-2p2`` (a 2.2 pF conversion at tt, which would show a missing previous reading),
``make linearity``, ``make power`` and ``make refcap`` have not been run: each holds one or more
whole-converter runs of over an hour of CPU. The open and shorted sensor have no make target yet.
The ``tdc_flipflop`` deck has not been run at any crossing.
